# ==========================================================================
# lockplot_settle.py : settling run folder for the lock plot's tests
# ==========================================================================
# Waveforms are never committed, so the case is this script. It writes a run
# folder in the layout the loop bench leaves (command.log, a binary
# settle.raw of time and v(vctl), and settle.vcd of d_vco as eprvcd writes
# it) with the oscillator 100 ppm above the printed target:
#   python3 tests/cases/lockplot_settle.py FOLDER

import pathlib
import sys

import numpy as np

TARGET_HZ  = 1.1995e9
OFFSET_PPM = 100.0
EDGES      = 240
STOP_S     = 200e-9
POINTS     = 201


def write_raw(path, time_s, vctl):
    header = ("Title: lock plot case\n"
              "Date: Mon Dec 21 12:00:00  2026\n"
              "Plotname: Transient Analysis\n"
              "Flags: real\n"
              "No. Variables: 2\n"
              f"No. Points: {time_s.size}\n"
              "Variables:\n"
              "\t0\ttime\ttime\n"
              "\t1\tv(vctl)\tvoltage\n"
              "Binary:\n")
    data = np.column_stack([time_s, vctl]).astype("<f8").tobytes()
    path.write_bytes(header.encode("ascii") + data)


def write_vcd(path, period_s):
    lines = ["$date Mon Dec 21 12:00:00 2026 $end", "$version lock plot case $end",
             "$timescale 1 fs $end", "$var wire 1 ! d_vco $end", "$enddefinitions $end",
             "$dumpvars", "0!", "$end"]
    for index in range(1, 2 * EDGES + 1):
        lines += [f"#{round(index * period_s / 2 * 1e15)}", f"{index % 2}!"]
    path.write_text("\n".join(lines) + "\n")


def write_case(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    time_s = np.linspace(0.0, STOP_S, POINTS)
    vctl = 0.9 + 0.05 * np.exp(-time_s / 50e-9)
    write_raw(folder / "settle.raw", time_s, vctl)
    write_vcd(folder / "settle.vcd", 1.0 / (TARGET_HZ * (1 + OFFSET_PPM * 1e-6)))
    (folder / "command.log").write_text(f"target_ghz = {TARGET_HZ / 1e9:.6f}\nband = 28\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 tests/cases/lockplot_settle.py FOLDER")
    write_case(sys.argv[1])
