#!/usr/bin/env python3
"""Plots of the staircase and noise runs"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def columns(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2:
        raise SystemExit(f"plot: {path} holds fewer than two rows")
    return data


def staircase(folder, png):
    data = columns(os.path.join(folder, "staircase.dat"))
    time_us = data[:, 0] * 1e6
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    axis.plot(time_us, data[:, 3], label="dac (buffer input)", linewidth=1)
    axis.plot(time_us, data[:, 1], label="vcap (50 pF through 1 kohm)", linewidth=1)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("Code staircase 0, 128 .. 896, 1023; fast mode, typical corner")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(png)
    print(f"plot: wrote {png}")


def noise(folder, png):
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    for mode in ("quiet", "fast"):
        data = columns(os.path.join(folder, f"noise_{mode}.dat"))
        axis.loglog(data[:, 0], data[:, 1] * 1e9, label=f"{mode} mode")
    axis.axhline(60, color="grey", linestyle="--", linewidth=0.8, label="60 nV/rtHz")
    axis.axvline(1e5, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise at vcap (nV/rtHz)")
    axis.set_title("Output noise, code 512, 50 pF, typical corner")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)
    print(f"plot: wrote {png}")


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in ("staircase", "noisecurve"):
        raise SystemExit("usage: plot.py staircase|noisecurve RUN_FOLDER PNG")
    kind, folder, png = sys.argv[1:]
    (staircase if kind == "staircase" else noise)(folder, png)


if __name__ == "__main__":
    main()
