#!/usr/bin/env python3
"""Writes the loop bench's test inputs in this folder (pfd_four_slices.txt, pfd_no_dn3.txt, pfd_garbled.txt):
waveform files in ngspice's wrdata format (wr_singlescale, wr_vecnames), which holds no comment line, so this
generator and README.md say what they are. Run: python3 tests/cases/loop/make_cases.py

The rows are the breakpoints of piecewise-linear signals (60 ps edges, 0 and 1.8 V). Around a reference edge at
20 ns, every slice's UP crosses 0.9 V rising at 20.2 ns and falling at 21.4 ns; DN of slices 0..2 rises at 21.2 ns
and DN of slice 3 at 20.8 ns, and every DN falls with UP at 21.4 ns."""
from pathlib import Path

HERE = Path(__file__).resolve().parent
T_NS = [0, 20.17, 20.23, 20.77, 20.83, 21.17, 21.23, 21.37, 21.43, 40]
UP = [0, 0, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 0, 0]
DN = [0, 0, 0, 0, 0, 0, 1.8, 1.8, 0, 0]
DN3 = [0, 0, 0, 0, 1.8, 1.8, 1.8, 1.8, 0, 0]
NAMES = ["time"] + [f"v(xcore.up{i})" for i in range(4)] + [f"v(xcore.dn{i})" for i in range(4)]


def text(names, cols):
    rows = [" " + " ".join(f"{c[k]:.8e}" for c in cols) for k in range(len(T_NS))]
    return " " + " ".join(names) + "\n" + "\n".join(rows) + "\n"


def main():
    cols = [[t * 1e-9 for t in T_NS], UP, UP, UP, UP, DN, DN, DN, DN3]
    good = text(NAMES, cols)
    (HERE / "pfd_four_slices.txt").write_text(good)
    (HERE / "pfd_no_dn3.txt").write_text(text(NAMES[:-1], cols[:-1]))
    lines = good.splitlines()
    lines[5] = lines[5].replace("1.80000000e+00", "1.8O000000e+00", 1)      # a letter O for a zero in row 5
    (HERE / "pfd_garbled.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
