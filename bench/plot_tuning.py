#!/usr/bin/env python3
"""Draw the ring oscillator's tuning curves from the tuning bench's CSV files (tusring).

Usage: python3 bench/plot_tuning.py TUNING_CSV CODES_CSV WINDOW_CSV PNG
Generates doc/plots/tuning.png from one corner's tuning.csv, tuning_codes.csv and
tuning_window.csv (written by bench/tuning.py into $SIGNOFF_DIR). Left: frequency against vctrl
for each band code 0..31 (half steps), every point measured, each code's linear span drawn
bold, the 2.4 to 3.2 GHz output range shaded and each N's lock window (its code's centre plus
and minus half a code step) drawn as a bar on its code. Right: K_vco, the slope between
adjacent points of the 0.05 V grid, for the even codes, with each N's window marked.
"""
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CODES = 32


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: plot_tuning.py TUNING_CSV CODES_CSV WINDOW_CSV PNG")
    rows = {}
    with open(sys.argv[1]) as fh:
        for r in csv.DictReader(fh):
            rows.setdefault(int(r["code"]), []).append((float(r["vctrl_v"]), float(r["f_ghz"])))
    if len(rows) != CODES:
        sys.exit("plot_tuning.py: expected %d codes, found %d" % (CODES, len(rows)))
    with open(sys.argv[2]) as fh:
        lin = {int(r["code"]): (float(r["vlin_lo_v"]), float(r["vlin_hi_v"]))
               for r in csv.DictReader(fh)}
    if len(lin) != CODES:
        sys.exit("plot_tuning.py: expected %d linear spans, found %d" % (CODES, len(lin)))
    with open(sys.argv[3]) as fh:
        wins = [(int(r["n"]), int(r["code"]), float(r["f_lo_ghz"]), float(r["f_hi_ghz"]))
                for r in csv.DictReader(fh)]
    fig, (ax, ak) = plt.subplots(1, 2, figsize=(8.4, 3.6), dpi=100)
    cmap = plt.get_cmap("viridis")
    for c in sorted(rows):
        # the 0.05 V grid (the lock and K_vco runs at other points are drawn as points only)
        pts = sorted(rows[c])
        grid = [p for p in pts if abs(p[0] * 20 - round(p[0] * 20)) < 1e-6]
        col = cmap(c / (CODES - 1.0))
        ax.plot([p[0] for p in grid], [p[1] for p in grid], "-", lw=0.5, color=col,
                label="%d" % c if c in (0, 10, 20, 31) else None)
        span = [p for p in grid if lin[c][0] - 1e-6 <= p[0] <= lin[c][1] + 1e-6]
        ax.plot([p[0] for p in span], [p[1] for p in span], "o-", ms=1.5, lw=1.2, color=col)
        ax.plot([p[0] for p in pts], [p[1] for p in pts], "o", ms=1.0, color=col)
        if c % 2 == 0:
            mids = [(a[0] + b[0]) / 2 for a, b in zip(grid[:-1], grid[1:])]
            ks = [(b[1] - a[1]) / (b[0] - a[0]) for a, b in zip(grid[:-1], grid[1:])]
            ak.plot(mids, ks, "o-", ms=1.5, lw=0.7, color=col)
    for n, c, lo, hi in wins:
        grid = sorted(p for p in rows[c] if abs(p[0] * 20 - round(p[0] * 20)) < 1e-6)
        inwin = [p for p in grid if lo <= p[1] <= hi]
        if inwin:
            ax.plot([inwin[0][0], inwin[-1][0]], [inwin[0][1], inwin[-1][1]], "-", lw=3,
                    color="tab:red", alpha=0.6)
            ax.annotate("N=%d" % n, (inwin[-1][0], inwin[-1][1]), fontsize=6,
                        xytext=(3, -3), textcoords="offset points")
            ak.axvspan(inwin[0][0], inwin[-1][0], color="tab:red", alpha=0.08)
    ax.axhspan(2.4, 3.2, color="0.9", zorder=0)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title("Ring tuning per code (bold: linear span; red: lock windows)", fontsize=8)
    ax.legend(title="code", fontsize=6, title_fontsize=6, loc="lower right")
    ax.grid(True, lw=0.3)
    ak.set_xlabel("vctrl (V)")
    ak.set_ylabel("K_vco (GHz/V)")
    ak.set_title("Slope between 0.05 V points, even codes (shaded: lock windows)", fontsize=8)
    ak.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(sys.argv[4])


if __name__ == "__main__":
    main()
