"""Draws the transistor loop's lock transient (doc/plots/lock.png) from the loop bench's folder.

Usage: python3 bench/plot_lock.py RUN_FOLDER PNG
RUN_FOLDER holds lock.csv and vctrl.csv, written by bench/loop.py. The PNG is generated: rerun
`make loop` to remake it.
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

folder, png = sys.argv[1], sys.argv[2]
edges = np.loadtxt(f"{folder}/lock.csv", delimiter=",", skiprows=1)
vctrl = np.loadtxt(f"{folder}/vctrl.csv", delimiter=",", skiprows=1)
fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, dpi=100)
top.plot(vctrl[:, 0], vctrl[:, 1], lw=0.8)
top.set_ylabel("vctrl (V)")
top.grid(alpha=0.3)
bottom.plot(edges[:, 0], np.clip(edges[:, 1], -400, 400), lw=0.6)
bottom.axhline(10, color="k", lw=0.5, ls="--")
bottom.axhline(-10, color="k", lw=0.5, ls="--")
bottom.set_ylabel("output phase error (ps)")
bottom.set_xlabel("time (us)")
bottom.grid(alpha=0.3)
fig.suptitle(f"tusring transistor loop, N = 32 ({folder.rstrip('/').split('/')[-1]})", fontsize=10)
fig.tight_layout()
fig.savefig(png)
