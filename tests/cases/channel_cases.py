# ------------------------------------------------------------------------------
# channel_cases.py         Writes the channel test inputs
# ------------------------------------------------------------------------------
"""Generates tests/cases/channel_*.txt, the inputs of tests/test_channel.py.

Run from the repository root: python tests/cases/channel_cases.py
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# known answer: 10.5 dB of flat loss and 1 ns of delay
LOSS_DB = 10.5
DELAY = 1e-9


def synthetic_rows():
    freq = 10e6 * np.arange(1, 9)
    s21 = 10 ** (-LOSS_DB / 20) * np.exp(-2j * np.pi * freq * DELAY)
    header = " frequency      v(thru_out)    v(thru_out)   "
    rows = [f" {f:.7e} {z.real: .7e} {z.imag: .7e} " for f, z in zip(freq, s21)]
    return header, rows


def main():
    header, rows = synthetic_rows()
    (HERE / "channel_ac_synthetic.txt").write_text("\n".join([header] + rows) + "\n")

    garbled = list(rows)
    garbled[3] = garbled[3].replace("e", "x", 1)
    (HERE / "channel_ac_garbled.txt").write_text("\n".join([header] + garbled) + "\n")

    ragged = list(rows)
    ragged[5] = " ".join(ragged[5].split()[:2])
    (HERE / "channel_ac_ragged.txt").write_text("\n".join([header] + ragged) + "\n")

    backwards = list(rows)
    backwards[2], backwards[6] = backwards[6], backwards[2]
    (HERE / "channel_ac_backwards.txt").write_text("\n".join([header] + backwards) + "\n")

    (HERE / "channel_ac_header_only.txt").write_text(header + "\n")


if __name__ == "__main__":
    main()
