# ------------------------------------------------------------------------------
# make_cases.py            Known-answer waveform files
# ------------------------------------------------------------------------------
"""Generates the waveform case files of this folder.

Run from anywhere with the project's Python. wrdata_case.txt is written by
ngspice from wrdata_case.sp, and the other files by the code below.
"""

import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent


def write_wrdata(name, names, columns):
    """Write columns in the layout of ngspice wrdata with wr_vecnames."""
    lines = [" " + "".join(f"{vector:<15}" for vector in names)]
    for row in np.column_stack(columns):
        lines.append("".join(f"{value: .7e} " for value in row))
    (HERE / name).write_text("\n".join(lines) + "\n")


def triangle(times):
    """0 to 1 V over 0-1 ns, back to 0 over 1-3 ns, up again from 3 ns."""
    ns = times * 1e9
    return np.where(ns <= 1, ns, np.where(ns <= 3, (3 - ns) / 2, ns - 3))


# ------------------------------------------------------------------------------
# Synthetic cases
# ------------------------------------------------------------------------------

times = np.linspace(0, 4e-9, 41)
wave = triangle(times)
current = -1e-3 * (1 + wave)
write_wrdata("triangle.txt", ["time", "v(tri)", "i(vdd)"], [times, wave, current])

good = "\n".join(
    [" time           v(a)           v(b)           ",
     " 0.0000000e+00  1.0000000e+00  2.0000000e+00 ",
     " 1.0000000e-09  1.5000000e+00  2.5000000e+00 "])
bad_rows = {
    "garbled.txt":        " 2.0000000e-09  1.5000000e+00  x.5000000e+00 ",
    "short_row.txt":      " 2.0000000e-09  1.5000000e+00 ",
    "time_backwards.txt": " 1.0000000e-09  1.6000000e+00  2.6000000e+00 ",
}
for name, row in bad_rows.items():
    (HERE / name).write_text(good + "\n" + row + "\n")
(HERE / "no_header.txt").write_text("\n".join(good.splitlines()[1:]) + "\n")
(HERE / "repeated_axis.txt").write_text(
    " time           v(a)           time           v(b)           \n"
    " 0.0000000e+00  1.0000000e+00  0.0000000e+00  2.0000000e+00 \n")
(HERE / "header_only.txt").write_text(good.splitlines()[0] + "\n")
(HERE / "empty.txt").write_text("")


# ------------------------------------------------------------------------------
# ngspice case
# ------------------------------------------------------------------------------

# ngspice writes next to its working directory, so run it in a scratch folder
with tempfile.TemporaryDirectory() as scratch:
    subprocess.run(["ngspice", "-b", str(HERE / "wrdata_case.sp")], cwd=scratch,
                   check=True, capture_output=True)
    shutil.copy(Path(scratch) / "wrdata_case.txt", HERE / "wrdata_case.txt")
