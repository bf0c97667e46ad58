# ------------------------------------------------------------------------------
# decks.py                 Deck pieces shared by the lane benches
# ------------------------------------------------------------------------------

import re
import threading

import numpy as np

from readeq import spice
from readeq.spice import ROOT

UI = 625e-12
SOURCE_EDGE = 50e-12
SOURCE_OHM = 50
START = 1e-9

# Far-end driver calibration
DRIVER_OHM       = 34.0
PULL_DOWN_PAD    = 0.746
PULL_UP_PAD      = 1.27
REFERENCE_LEGS   = 64
CALIBRATION_SPAN = 2

# The odt deck's supply rule, which the calibrated counts replace
ODT_DECK    = ROOT / "bench" / "odt_dc.sp"
DRIVER_RULE = re.compile(r"^\.param (legs_drv|legs_up_drv)\s*=.*$", re.MULTILINE)


# ------------------------------------------------------------------------------
# Includes and supplies
# ------------------------------------------------------------------------------

def preamble(corner, title, channel=True):
    lines = [
        f"* {title}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {ROOT / 'spice' / 'dq_lane.spice'}",
        f".include {ROOT / 'bench' / 'pod_driver.spice'}",
    ]
    if channel:
        lines.append(f".include {ROOT / 'bench' / 'channel.spice'}")
    lines += [
        "",
        "vdd_ip   vdd     0 {vdd}",
        "vdd_term vdd_odt 0 {vdd}",
        "vdd_dram vddq    0 {vdd}",
        "",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

def pwl_points(bits, high, low=0.0, start=START, period=UI, edge=SOURCE_EDGE):
    """Corner points of a bit stream with straight edges centred on the boundaries."""
    bits = np.asarray(bits)
    level = [high if bit else low for bit in bits]
    points = [(0.0, level[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            boundary = start + k * period
            points.append((boundary - edge / 2, level[k - 1]))
            points.append((boundary + edge / 2, level[k]))
    points.append((start + len(bits) * period, level[-1]))
    return points


def pwl_source(name, node, points):
    body = " ".join(f"{time:.6e} {value:.5g}" for time, value in points)
    return f"v{name} {node}_src 0 PWL({body})\nr{name} {node}_src {node} {SOURCE_OHM}\n"


def bit_source(name, node, bits, high, low=0.0, start=START, period=UI):
    return pwl_source(name, node, pwl_points(bits, high, low, start, period))


# ------------------------------------------------------------------------------
# Far-end driver calibration
# ------------------------------------------------------------------------------
# A DRAM calibrates its driver to 34 ohm (ZQ), so the leg counts are found at
# the bench's own corner rather than by process letter. The pull-down is the
# pad voltage over its current with the pad forced to PULL_DOWN_PAD (data
# low), the pull-up (VDDQ - pad) over its current at PULL_UP_PAD (data high).
# The idle side of each driver has the count of the side measured.
#
# Expanding the kit's transistor subcircuits grows faster than their count
# (95 counts a side took 270 s), so one driver a side at REFERENCE_LEGS first
# predicts the count, and the operating point that decides holds only the
# counts within CALIBRATION_SPAN of it.

def calibration_deck(corner, down_counts, up_counts):
    lines = [
        "* far-end driver calibration",
        f".include {corner['header']}",
        f".include {ROOT / 'bench' / 'pod_driver.spice'}",
        "",
        "vdd_dram vddq 0 {vdd}",
        "vone     one  0 {vdd}",
        "vzero    zero 0 0",
        "",
    ]
    prints = []
    for side, data, pad, counts in (("down", "zero", PULL_DOWN_PAD, down_counts),
                                    ("up",   "one",  PULL_UP_PAD,   up_counts)):
        for count in counts:
            node = f"pad_{side}_{count}"
            lines += [f"x{side}_{count} {data} one {node} vddq 0 pod_driver legs={count} legs_up={count}",
                      f"v{side}_{count} {node} 0 {pad}"]
            # current out of the pad, positive on both sides
            sign = "-" if side == "down" else ""
            prints += [f"let {side}_{count} = {sign}i(v{side}_{count})",
                       f'echo "{side}_current_{count} = $&{side}_{count}"']
    return "\n".join(lines) + "\n" + spice.control(["op", *prints], []) + "\n.end\n"


def calibration_currents(text, down_counts, up_counts):
    """Pull-down and pull-up pad currents (A) by leg count, from the deck's log."""
    found = spice.printed_figures(text)
    currents = {"down": {}, "up": {}}
    for side, counts in (("down", down_counts), ("up", up_counts)):
        for count in counts:
            name = f"{side}_current_{count}"
            if name not in found:
                raise spice.SimulationError(f"the calibration deck printed no {name}")
            currents[side][count] = found[name]
    return currents


def driver_ohms(currents, volts):
    """Resistance (ohm, to 0.01) by leg count."""
    ohms = {}
    for count, current in currents.items():
        if not np.isfinite(current) or current <= 0:
            raise spice.SimulationError(f"the driver with {count} legs carries {current} A")
        ohms[count] = round(volts / current, 2)
    return ohms


def nearest_legs(currents, volts, target=DRIVER_OHM):
    """The leg count nearest target and its resistance (ohm, to 0.01).

    Counts are compared in tenths of an ohm, ties going to fewer legs. That
    is how the locked corners' table was chosen: at ss_125C_1v71, 91 legs
    give 34.20 ohm and 92 give 33.83, and 91 is in the table. The resistance
    must also cross target within the counts, or the nearest count would only
    be the end of the range.
    """
    ohms = driver_ohms(currents, volts)
    if not ohms or min(ohms.values()) > target or max(ohms.values()) < target:
        raise spice.SimulationError(f"no leg count reaches {target} ohm")
    tenths = {count: abs(round(10 * volts / currents[count]) - round(10 * target)) for count in ohms}
    count = min(ohms, key=lambda count: (tenths[count], count))
    return count, ohms[count]


def predicted_legs(current, volts, legs=REFERENCE_LEGS, target=DRIVER_OHM):
    """Leg count for target from one driver, the legs being in parallel."""
    ohm = driver_ohms({legs: current}, volts)[legs]
    return max(1 + CALIBRATION_SPAN, round(legs * ohm / target))


def span(centre):
    return range(centre - CALIBRATION_SPAN, centre + CALIBRATION_SPAN + 1)


# one calibration for each corner in a bench process
CALIBRATED = {}
CALIBRATED_LOCK = threading.Lock()


def driver_legs(corner, folder):
    """Pull-down and pull-up leg counts that make the far-end driver 34 ohm here.

    The first call of a bench runs the calibration decks in folder; later
    calls of the same bench process take its result, and nothing is kept on
    disk for another bench.
    """
    key = (corner["header"], corner["vdd"])
    with CALIBRATED_LOCK:
        if key in CALIBRATED:
            return CALIBRATED[key]
        down_volts, up_volts = PULL_DOWN_PAD, corner["vdd"] - PULL_UP_PAD
        # reference driver
        counts = [REFERENCE_LEGS]
        text = spice.run(calibration_deck(corner, counts, counts), folder, "driver_reference")
        reference = calibration_currents(text, counts, counts)
        down_counts = span(predicted_legs(reference["down"][REFERENCE_LEGS], down_volts))
        up_counts = span(predicted_legs(reference["up"][REFERENCE_LEGS], up_volts))
        # counts about the prediction
        text = spice.run(calibration_deck(corner, down_counts, up_counts), folder, "driver_calibration")
        currents = calibration_currents(text, down_counts, up_counts)
        down, down_ohm = nearest_legs(currents["down"], down_volts)
        up, up_ohm = nearest_legs(currents["up"], up_volts)
        print(f"driver calibration {corner['name']}: pull-down {down} legs, {down_ohm:.2f} ohm; "
              f"pull-up {up} legs, {up_ohm:.2f} ohm", flush=True)
        CALIBRATED[key] = (down, up)
        return CALIBRATED[key]


def calibrated_odt_body(text, legs, legs_up):
    """The odt deck's text with the driver's calibrated counts in place of its supply rule."""
    counts = {"legs_drv": legs, "legs_up_drv": legs_up}
    body, found = DRIVER_RULE.subn(lambda line: f".param {line[1]} = {counts[line[1]]}", text)
    if found != 2:
        raise spice.SimulationError(f"the odt deck holds {found} driver count lines, not 2")
    return body


def odt_deck(corner, folder, title):
    """The odt bench's deck at the corner under a title of its own, the driver calibrated there."""
    lines = ODT_DECK.read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    body = calibrated_odt_body(body, *driver_legs(corner, folder))
    return f"* {title}\n.include {corner['header']}\n.include {corner['netlist']}\n{body}\n"


# ------------------------------------------------------------------------------
# Far end and channel
# ------------------------------------------------------------------------------

def far_end(corner, folder, victim, aggressor1, aggressor2, strobe_bits=None, skews=(0.0, 0.0)):
    """POD drivers on the victim, the aggressors and DQS, through the channels.

    The drivers are calibrated at the corner in folder. skews delays the two
    aggressors' streams against the victim, in seconds.
    """
    down, up = driver_legs(corner, folder)
    legs = f"legs={down} legs_up={up}"
    vdd = corner["vdd"]
    lines = []
    if victim is not None:
        lines += [
            bit_source("data_v", "data_v", victim, vdd),
            bit_source("data_a1", "data_a1", aggressor1, vdd, start=START + skews[0]),
            bit_source("data_a2", "data_a2", aggressor2, vdd, start=START + skews[1]),
            f"xdrv_v  data_v  vddq dram_v  vddq 0 pod_driver {legs}",
            f"xdrv_a1 data_a1 vddq dram_a1 vddq 0 pod_driver {legs}",
            f"xdrv_a2 data_a2 vddq dram_a2 vddq 0 pod_driver {legs}",
            "xch     dram_a1 dram_v dram_a2 pad_a1 pad pad_a2 channel",
            neighbour("a1", "pad_a1"),
            neighbour("a2", "pad_a2"),
        ]
    if strobe_bits is not None:
        lines += [
            bit_source("dqs_t", "data_t", strobe_bits, vdd),
            bit_source("dqs_c", "data_c", 1 - np.asarray(strobe_bits), vdd),
            f"xdrv_t  data_t  vddq dram_t  vddq 0 pod_driver {legs}",
            f"xdrv_c  data_c  vddq dram_c  vddq 0 pod_driver {legs}",
            "xchs    dram_t dram_c dqs_t dqs_c channel_dqs",
            neighbour("t", "dqs_t"),
            neighbour("c", "dqs_c"),
        ]
    return "\n".join(lines) + "\n"


def neighbour(name, node):
    """Pad and ODT of a neighbouring pin, on the termination supply."""
    return (f"xpad_{name} {node} din_{name} vdd_odt 0 dq_pad\n"
            f"xodt_{name} {node} 0 vdd_odt 0 odt")


def strobe_pattern(bits):
    """DQS_t for a burst: high during even bits, edge-aligned with DQ."""
    return (np.arange(bits) % 2 == 0).astype(int)


# ------------------------------------------------------------------------------
# The lane
# ------------------------------------------------------------------------------

def code_nodes(code, width):
    if not 0 <= code < 2 ** width:
        raise ValueError(f"code {code} does not fit {width} bits")
    return [("vdd" if (code >> bit) & 1 else "0") for bit in reversed(range(width))]


def lane(delay, codes, *, ck="0", ck_sel="0", cal_en="0", odt_en_n="0",
         sel=("0", "0", "0", "0"), delay_nodes=None, code_nodes_given=None,
         strobe_pads=False):
    """The lane instance with its control pins tied to the rails or named nodes.

    With strobe_pads, DQS_t and DQS_c get their pads and ODT here, for decks
    in which no far end drives them.
    """
    dly = delay_nodes if delay_nodes is not None else code_nodes(delay, 7)
    pins = ["pad", "dqs_t", "dqs_c", ck, ck_sel, cal_en, odt_en_n, *sel, *dly]
    if code_nodes_given is not None:
        pins += code_nodes_given
    else:
        if len(codes) != 4:
            raise ValueError("four slicer codes are needed")
        for code in codes:
            pins += code_nodes(code, 6)
    pins += ["qe3", "qe2", "qe1", "qe0", "qo3", "qo2", "qo1", "qo0",
             "obs3", "obs2", "obs1", "obs0", "rclk200", "rclk100", "rclk200_o",
             "vdd", "vdd_odt", "0"]
    lines = ["xlane " + " ".join(pins[:7])]
    for start in range(7, len(pins), 8):
        lines.append("+ " + " ".join(pins[start:start + 8]))
    lines[-1] += " dq_lane"
    if strobe_pads:
        lines += [neighbour("t", "dqs_t"), neighbour("c", "dqs_c")]
    # gearbox flops
    for node in ("qe3", "qe2", "qe1", "qe0", "qo3", "qo2", "qo1", "qo0",
                 "obs3", "obs2", "obs1", "obs0", "rclk200", "rclk100", "rclk200_o"):
        lines.append(f"cload_{node} {node} 0 5f")
    return "\n".join(lines) + "\n"


def clock_source(name, node, period, start, cycles, vdd):
    """A CMOS clock with real edges, high in the first half of each period."""
    bits = np.tile([1, 0], cycles)
    return bit_source(name, node, bits, vdd, start=start, period=period / 2)


# ------------------------------------------------------------------------------
# Codes that a session can change
# ------------------------------------------------------------------------------

def code_sources(prefix, width, code=0):
    """DC sources on nodes PREFIX_BIT, most significant first, and their node names."""
    nodes, lines = [], []
    for bit in reversed(range(width)):
        node = f"{prefix}_{bit}"
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"v{node} {node} 0 DC {level}")
        nodes.append(node)
    return "\n".join(lines) + "\n", nodes


def code_alters(prefix, width, code, vdd):
    if not 0 <= code < 2 ** width:
        raise ValueError(f"code {code} does not fit {width} bits")
    return [f"alter v{prefix}_{bit} dc={vdd if (code >> bit) & 1 else 0}" for bit in range(width)]


def slicer_code_sources(codes=(32, 32, 32, 32)):
    text, nodes = "", []
    for index, code in enumerate(codes):
        lines, names = code_sources(f"c{index}", 6, code)
        text += lines
        nodes += names
    return text, nodes


def slicer_code_alters(codes, vdd):
    return [line for index, code in enumerate(codes)
            for line in code_alters(f"c{index}", 6, code, vdd)]


# ------------------------------------------------------------------------------
# Strobe path alone
# ------------------------------------------------------------------------------

def strobe_path(ck, ck_sel, loads="all"):
    """The lane's strobe path with its wire loads, driving the quad and both deser.

    The quad decides a fixed 100 mV input, so its clocks and the deser see
    their working load without a data path. With loads="quad" the deser are
    left out.
    """
    deser = """
xdes_e q_e s1 s0 clk_e clk_o qe3 qe2 qe1 qe0 obs1 obs0
+      rclk200 rclk100 vdd 0                                deser
xdes_o q_o s3 s2 clk_o clk_e qo3 qo2 qo1 qo0 obs3 obs2
+      rclk200_o rclk100_o vdd 0                            deser
"""
    if loads not in ("all", "quad"):
        raise ValueError(f"loads must be 'all' or 'quad', not {loads!r}")
    return f"xrx    dqs_t dqs_c {ck} {ck_sel} strobe vdd 0 dqs_rx\n" + """
xdly   strobe strobe_d dly6 dly5 dly4 dly3 dly2 dly1 dly0
+      vdd 0                                                dqs_delay
xclk   strobe_d clk_e clk_o vdd 0                           clk_gen
cw_strobe strobe   0 8f
cw_delay  strobe_d 0 8f
cw_clk_e  clk_e    0 10f
cw_clk_o  clk_o    0 10f

vmid   mid  0 DC {0.707*vdd}
vdin   din  0 DC {0.707*vdd+0.1}
xquad  din mid mid clk_e clk_o
+      inj_p3 inj_p2 inj_p1 inj_p0 inj_n3 inj_n2 inj_n1 inj_n0
+      q_e q_o s3 s2 s1 s0 vdd 0                            slicer_quad
""" + (deser if loads == "all" else "")
