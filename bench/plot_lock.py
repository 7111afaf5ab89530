"""Draws the transistor loop's lock transient and its reference phase step (doc/plots/lock.png)
from the loop bench's folder.

Usage: python3 bench/plot_lock.py RUN_FOLDER PNG
RUN_FOLDER (build/loop/spec/loop/CORNER) holds lock.csv and vctrl.csv, written by
bench/loop.py, and step.csv when the run made the step; the phase error is drawn against the
final window's mean, the window (the last SETTLE_US before T_END_US, where lock is judged:
bench/lockmeas.py) shaded; a third panel draws the step response of the transistor loop and
of the model against the time from the step. The PNG is generated: rerun `make loop` to remake
it; its title names the run (command, corner, the date of lock.csv).
"""
import datetime
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402  (the run's constants: N, T_END_US, SETTLE_US, LOCK_PS)

folder, png = sys.argv[1], sys.argv[2]
corner = folder.rstrip("/").split("/")[-1]
edges = np.loadtxt(f"{folder}/lock.csv", delimiter=",", skiprows=1)
vctrl = np.loadtxt(f"{folder}/vctrl.csv", delimiter=",", skiprows=1)
day = datetime.date.fromtimestamp(os.path.getmtime(f"{folder}/lock.csv")).isoformat()
step = np.loadtxt(f"{folder}/step.csv", delimiter=",", skiprows=1) if os.path.exists(f"{folder}/step.csv") else None
if step is None:
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, dpi=100)
else:
    fig = plt.figure(figsize=(6.4, 7.2), dpi=100)
    top = fig.add_subplot(3, 1, 1)
    bottom = fig.add_subplot(3, 1, 2, sharex=top)
    third = fig.add_subplot(3, 1, 3)
    third.plot(step[:, 0], step[:, 1], lw=0.6, label="transistors")
    third.plot(step[:, 0], step[:, 2], lw=0.9, label="model")
    third.set_xlabel("time from the reference phase step (us)")
    third.set_ylabel("output phase step (ps)")
    third.legend(fontsize=8, loc="lower right")
    third.grid(alpha=0.3)
top.plot(vctrl[:, 0], vctrl[:, 1], lw=0.8)
top.set_ylabel("vctrl (V)")
top.grid(alpha=0.3)
bottom.plot(edges[:, 0], np.clip(edges[:, 1], -400, 400), lw=0.6)
bottom.axhline(loop.LOCK_PS, color="k", lw=0.5, ls="--")
bottom.axhline(-loop.LOCK_PS, color="k", lw=0.5, ls="--")
if corner not in loop.T_END_US:
    sys.exit(f"plot_lock: {folder} is not a loop bench run of a known corner (T_END_US names "
             f"{', '.join(loop.T_END_US)})")
t_end = loop.T_END_US[corner]
for ax in (top, bottom):
    ax.axvspan(t_end - loop.SETTLE_US, t_end, color="0.9", zorder=0)
bottom.set_ylabel("output phase error (ps)")
bottom.set_xlabel("time (us); shaded: the final window where lock is judged")
bottom.set_xlim(0, None)
bottom.grid(alpha=0.3)
fig.suptitle(f"tusring transistor loop, N = {loop.N}, {corner}\n"
             f"signoff sim signoff/tusring.toml loop --corner {corner}, {day}", fontsize=9)
fig.tight_layout()
fig.savefig(png)
