# ------------------------------------------------------------------------------------------
# plot_lock.py  lock transient and phase step plot
# ------------------------------------------------------------------------------------------
"""Draws doc/plots/lock.png from a loop bench folder (build/.../spec/loop/CORNER, or loop_whole):
vctrl and the output phase error of the run from the preset (the settling run, or the whole
transistor lock; lock.csv, vctrl.csv), the final window shaded, and the transistor run's
response to the reference step beside the model's (step.csv, when the bench compared them). The
PNG is generated; its title names the run.

Usage: python3 bench/plot_lock.py RUN_FOLDER PNG
"""
import datetime
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402

if len(sys.argv) != 3:
    sys.exit("usage: plot_lock.py RUN_FOLDER PNG")
folder, png = sys.argv[1], sys.argv[2]
corner = os.path.basename(folder.rstrip("/"))
bench = os.path.basename(os.path.dirname(folder.rstrip("/")))
for name in ("lock.csv", "vctrl.csv"):
    if not os.path.exists(os.path.join(folder, name)):
        sys.exit(f"plot_lock: {folder} holds no {name} (not a loop bench run)")

# data
edges = np.loadtxt(os.path.join(folder, "lock.csv"), delimiter=",", skiprows=1)
vctrl = np.loadtxt(os.path.join(folder, "vctrl.csv"), delimiter=",", skiprows=1)
step_path = os.path.join(folder, "step.csv")
step = np.loadtxt(step_path, delimiter=",", skiprows=1) if os.path.exists(step_path) else None
day = datetime.date.fromtimestamp(os.path.getmtime(os.path.join(folder, "lock.csv"))).isoformat()

# lock run
rows = 2 if step is None else 3
fig = plt.figure(figsize=(6.4, 2.4 * rows), dpi=100)
top = fig.add_subplot(rows, 1, 1)
middle = fig.add_subplot(rows, 1, 2, sharex=top)
top.plot(vctrl[:, 0], vctrl[:, 1], lw=0.8)
top.set_ylabel("vctrl (V)")
middle.plot(edges[:, 0], np.clip(edges[:, 1], -60, 60), lw=0.6)
middle.set_ylim(-65, 65)
for level in (loop.LOCK_PS, -loop.LOCK_PS):
    middle.axhline(level, color="k", lw=0.5, ls="--")
t_end = vctrl[-1, 0]
for ax in (top, middle):
    ax.axvspan(t_end - loop.SETTLE_US, t_end, color="0.9", zorder=0)
    ax.grid(alpha=0.3)
middle.set_ylabel("output phase error (ps),\nclipped at 60")
middle.set_xlabel("time (us), final window shaded")
middle.set_xlim(0, t_end)

# step run
if step is not None:
    bottom = fig.add_subplot(rows, 1, 3)
    bottom.plot(step[:, 0], step[:, 1], lw=0.6, label="transistors")
    bottom.plot(step[:, 0], step[:, 2], lw=0.9, label="model")
    bottom.set_xlabel("time from the reference phase step (us)")
    bottom.set_ylabel("output phase (ps)")
    bottom.legend(fontsize=8, loc="lower right")
    bottom.grid(alpha=0.3)

run = {"loop": "settling run from the preset (behavioural ring and divider),\n"
              "transistor run started in lock with the reference step",
       "loop_whole": "whole transistor loop from the preset"}.get(bench, bench)
fig.suptitle(f"tusring {run}, N = {loop.N}, {corner}\n"
             f"signoff sim signoff/tusring.toml {bench} --corner {corner}, {day}", fontsize=9)
fig.tight_layout()
fig.savefig(png)
