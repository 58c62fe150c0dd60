"""Writes the capture files of tests/test_inldnl.py (run: python3 tests/cases/make_cases.py).

Each is a code-against-vin sweep of a made-up 8-bit converter with a known answer:
    ideal.csv          transitions at (k - 0.5) LSB
    missing_code.csv   as ideal, but code 100 never appears (99 goes straight to 101)
    offset.csv         as ideal, every transition 0.25 LSB early (reads 0.25 LSB high)
    truncated.csv      ideal.csv cut off in the middle of a row
    garbled.csv        ideal.csv with one row's code replaced by text
"""

import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "model"))
import inldnl  # noqa: E402

LSB = inldnl.LSB
# four points a step, at odd eighths of an LSB: every transition used here (a multiple of a
# quarter LSB) falls halfway between two points, where the reader puts it
VIN = (np.arange(-8, 4 * 256 + 8) + 0.5) * LSB / 4
SOURCE = "tests/cases/make_cases.py"


def codes(t):
    return np.searchsorted(t, VIN, side="right")


def main():
    t_ideal = inldnl.ideal_transitions()
    inldnl.write_capture(os.path.join(HERE, "ideal.csv"), VIN, codes(t_ideal), SOURCE)
    c = codes(t_ideal)
    c = np.where(c == 100, 101, c)                  # code 100 missing
    inldnl.write_capture(os.path.join(HERE, "missing_code.csv"), VIN, c, SOURCE)
    inldnl.write_capture(os.path.join(HERE, "offset.csv"), VIN, codes(t_ideal - 0.25 * LSB),
                         SOURCE)
    text = open(os.path.join(HERE, "ideal.csv")).read()
    cut = text.index("\n", len(text) // 2) + 5      # five characters into a row
    with open(os.path.join(HERE, "truncated.csv"), "w") as f:
        f.write(text[:cut])
    lines = text.split("\n")
    lines[300] = lines[300].split(",")[0] + ",1o7"
    with open(os.path.join(HERE, "garbled.csv"), "w") as f:
        f.write("\n".join(lines))


if __name__ == "__main__":
    main()
