"""Datasheet plots from a sign-off run's bench folders.

Usage: python3 doc/plots.py build/signoff/sinvio/spec
Writes doc/tuning.png and doc/startup.png, which are committed with the run they came from named in
the datasheet.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import tune_post  # noqa: E402
from waves import envelope, read_wrdata  # noqa: E402

CORNERS = ("ss_cold", "tt", "ff_hot")


def tuning(spec, out):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for offset, corner, color in zip((-0.2, 0.0, 0.2), CORNERS, ("tab:blue", "tab:green", "tab:red")):
        bands, _ = tune_post.measure(os.path.join(spec, "tune", corner))
        codes = np.array(list(bands)) + offset
        low = np.array([band[0] for band in bands.values()]) / 1e9
        high = np.array([band[1] for band in bands.values()]) / 1e9
        axes.vlines(codes, low, high, linewidth=5, color=color, label=corner)
    axes.axhspan(2.36, 2.50, color="0.85", zorder=0, label="2.36 to 2.50 GHz")
    axes.set_xlabel("coarse code (B2 B1 B0)")
    axes.set_ylabel("frequency, VTUNE 0.2 to 1.6 V (GHz)")
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(out)


def startup(spec, out):
    wave = read_wrdata(os.path.join(spec, "top", "tt", "top.txt"))
    time = wave["time"]
    en_rise = time[np.nonzero(wave["ven"] > 0.9)[0][0]]
    ends, swings = envelope(time, wave["vdiv"])
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot((ends - en_rise) * 1e9, swings * 1e3, label="DP - DN swing (mVppd)")
    axes.plot((time - en_rise) * 1e9, wave["vready"] * 1e3, label="READY (mV)")
    axes.set_xlim(-20, 300)
    axes.set_xlabel("time after EN (ns)")
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    spec = sys.argv[1]
    folder = os.path.dirname(os.path.abspath(__file__))
    tuning(spec, os.path.join(folder, "tuning.png"))
    startup(spec, os.path.join(folder, "startup.png"))
