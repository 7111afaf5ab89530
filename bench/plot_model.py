"""Draws the model's lock transients (doc/plots/model_lock.png) from the model bench's folder.

Usage: python3 bench/plot_model.py RUN_FOLDER PNG
RUN_FOLDER (build/model/spec/model/CORNER) holds model_lock_n24.csv, model_lock_n28.csv and
model_lock_n32.csv (time from the start of the run, output phase error against the ideal
N fref grid less its final value), written by bench/model.py: one trace for each N, from
the release of preset (the logic's preset pin falling), the +-10 ps band of the lock test
dashed. The PNG is generated: rerun `make model` to remake it; its title names the run
(command, corner, the date of the files).
"""
import datetime
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

if len(sys.argv) != 3:
    sys.exit(__doc__)
folder, png = sys.argv[1], sys.argv[2]
corner = folder.rstrip("/").split("/")[-1]
fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
day = None
for n in (24, 28, 32):
    path = os.path.join(folder, "model_lock_n%d.csv" % n)
    if not os.path.exists(path):
        sys.exit("plot_model: %s is missing (run the model bench first)" % path)
    d = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if len(d) < 2:
        sys.exit("plot_model: %s holds no transient" % path)
    day = datetime.date.fromtimestamp(os.path.getmtime(path)).isoformat()
    ax.plot(d[:, 0] - d[0, 0], np.clip(d[:, 1], -500, 500), lw=0.8, label="N = %d" % n)
for y in (-10, 10):
    ax.axhline(y, color="k", lw=0.5, ls="--")
ax.set_xlabel("time from the release of preset (us)")
ax.set_ylabel("output phase error (ps)")
ax.set_ylim(-500, 500)
ax.grid(alpha=0.3)
ax.legend(fontsize=8)
fig.suptitle("tusring model, lock from the preset band, %s\n"
             "signoff sim signoff/tusring.toml model --corner %s, %s" % (corner, corner, day), fontsize=9)
fig.tight_layout()
fig.savefig(png)
