# ------------------------------------------------------------------------------
# standin.py               Small DQ model for bringing up the logic
# ------------------------------------------------------------------------------

import numpy as np

UI = 625e-12
MARKER = 0xB38D


def prbs7_bits(length, state):
    bits = np.empty(length, dtype=np.uint8)
    for i in range(length):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[i] = new
    return bits, state


class Dq:
    def __init__(self, blocks, seed, offset_mv=(0, 0, 0, 0), skew_ps=0.0,
                 step_scale=(1, 1, 1, 1), divider_phase=0):
        self.blocks = blocks
        self.grid = np.asarray(blocks["grid"])
        self.responses = {name: np.asarray(value) for name, value in blocks["responses"].items()}
        self.offset = np.asarray(offset_mv, dtype=float) * 1e-3
        self.skew = skew_ps * 1e-12
        self.scale = np.asarray(step_scale, dtype=float)
        self.rng = np.random.default_rng(seed)
        self.state = int(self.rng.integers(1, 128))
        self.aggressor_states = [int(self.rng.integers(1, 128)) for _ in range(2)]
        self.shift = 2 * (divider_phase & 3)
        self.history = np.zeros((3, 40))
        self.position = 0
        self.last_decision = 0
        self.strobe_active = False
        self.cursors = {}
        self.tables = {kind: np.asarray(table) for kind, table in blocks["thresholds"].items()}

    def _cursors(self, dly):
        if dly not in self.cursors:
            table = np.asarray(self.blocks["table"])
            aperture = self.blocks["aperture"]
            result = []
            for column, half in ((1, 0), (2, 1)):
                instant = table[dly, column] + aperture[half] + self.skew
                k = np.arange(-2, 38)
                times = instant + k * UI
                valid = (times >= self.grid[0]) & (times <= self.grid[-1])
                rows = []
                for name in ("victim", "aggressor1", "aggressor2"):
                    values = np.where(valid, np.interp(times, self.grid, self.responses[name]), 0.0)
                    rows.append(values)
                result.append((k, np.array(rows)))
            self.cursors[dly] = result
        return self.cursors[dly]

    def _threshold(self, kind, slicer, code):
        value = self.tables[kind][slicer, code]
        if np.isnan(value):
            raise ValueError(f"code {code} of slicer {slicer} was not measured")
        return value * self.scale[slicer]

    def words(self, controls, count):
        pattern = controls["pattern"]
        self.strobe_active = not (pattern == "idle" and not controls["ck_sel"])
        if not self.strobe_active:
            return np.zeros((0, 8), dtype=np.uint8), np.zeros((0, 4), dtype=np.uint8)

        bits_needed = 8 * count
        if pattern == "prbs7":
            victim, self.state = prbs7_bits(bits_needed, self.state)
        elif pattern == "marker":
            index = self.position + np.arange(bits_needed) - self.shift
            frame = np.zeros(64, dtype=np.uint8)
            frame[:16] = [(MARKER >> (15 - i)) & 1 for i in range(16)]
            victim = frame[index % 64]
        else:
            victim = np.ones(bits_needed, dtype=np.uint8)
        aggressors = []
        for a in range(2):
            bits, self.aggressor_states[a] = prbs7_bits(bits_needed, self.aggressor_states[a] ^ 0x55 | 1)
            aggressors.append(bits)
        streams = np.vstack([victim, *aggressors]).astype(float)
        full = np.hstack([self.history, streams])
        self.history = full[:, -40:]
        self.position += bits_needed

        cursors = self._cursors(int(controls["dly"]))
        codes = controls["codes"]
        references = [self.blocks["vref"], self.blocks["vref_hi"], self.blocks["vref_lo"]]
        selects = (int(controls["sel_e"]), int(controls["sel_o"]))
        thresholds = []
        for slicer in range(4):
            half = slicer // 2
            kind = "mission" if selects[half] == 0 else "training"
            thresholds.append(references[selects[half]] + self._threshold(kind, slicer, int(codes[slicer]))
                              + self.offset[slicer])

        # decisions run two UI behind the newest bit to leave room for pre-cursors
        base = 38
        slots = base + np.arange(8 * count)
        levels = np.empty(8 * count)
        for half in range(2):
            k, weights = cursors[half]
            chosen = slots[half::2]
            if controls["cal_en"]:
                levels[half::2] = self.blocks["vref"]
            else:
                gathered = full[:, chosen[None, :] - k[:, None]]
                levels[half::2] = self.blocks["low"] + np.einsum("ak,akn->n", weights, gathered)
        levels += self.rng.normal(0.0, 1e-3, levels.size)
        upper_even = levels[0::2] > thresholds[0]
        lower_even = levels[0::2] > thresholds[1]
        upper_odd = levels[1::2] > thresholds[2]
        lower_odd = levels[1::2] > thresholds[3]

        q = np.zeros((count, 8), dtype=np.uint8)
        obs = np.zeros((count, 4), dtype=np.uint8)
        last = self.last_decision
        for pair in range(4 * count):
            even = upper_even[pair] if last else lower_even[pair]
            odd = upper_odd[pair] if even else lower_odd[pair]
            last = odd
            w, slot = divmod(pair, 4)
            q[w, slot] = even
            q[w, 4 + slot] = odd
        self.last_decision = int(last)
        obs[:, 0] = upper_even[3::4]
        obs[:, 1] = lower_even[3::4]
        obs[:, 2] = upper_odd[3::4]
        obs[:, 3] = lower_odd[3::4]
        return q, obs
