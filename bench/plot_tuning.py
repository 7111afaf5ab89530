#!/usr/bin/env python3
"""Draw the ring oscillator's tuning curves from the tuning bench's CSV files (tusring).

Usage: python3 bench/plot_tuning.py TUNING_CSV WINDOW_CSV PNG
Generates doc/plots/tuning.png from one corner's tuning.csv and tuning_window.csv (written by
bench/tuning.py into $SIGNOFF_DIR). Left: frequency against vctrl for each band 0..15, every
point measured, the 2.4 to 3.2 GHz output range shaded and each N's lock window (its band's
centre plus and minus half a band step) drawn as a bar on its band. Right: K_vco, the slope
between adjacent points of the 0.05 V grid, for each band, with each N's window marked.
"""
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_tuning.py TUNING_CSV WINDOW_CSV PNG")
    rows = {}
    with open(sys.argv[1]) as fh:
        for r in csv.DictReader(fh):
            rows.setdefault(int(r["band"]), []).append((float(r["vctrl_v"]), float(r["f_ghz"])))
    if len(rows) != 16:
        sys.exit("plot_tuning.py: expected 16 bands, found %d" % len(rows))
    with open(sys.argv[2]) as fh:
        wins = [(int(r["n"]), int(r["band"]), float(r["f_lo_ghz"]), float(r["f_hi_ghz"]))
                for r in csv.DictReader(fh)]
    fig, (ax, ak) = plt.subplots(1, 2, figsize=(8.4, 3.6), dpi=100)
    cmap = plt.get_cmap("viridis")
    for b in sorted(rows):
        # the 0.05 V grid (the lock and K_vco runs at other points are drawn as points only)
        pts = sorted(rows[b])
        grid = [p for p in pts if abs(p[0] * 20 - round(p[0] * 20)) < 1e-6]
        col = cmap(b / 15.0)
        ax.plot([p[0] for p in grid], [p[1] for p in grid], "o-", ms=2.0, lw=0.8, color=col,
                label="%d" % b if b in (0, 5, 10, 15) else None)
        ax.plot([p[0] for p in pts], [p[1] for p in pts], "o", ms=1.5, color=col)
        mids = [(a[0] + c[0]) / 2 for a, c in zip(grid[:-1], grid[1:])]
        ks = [(c[1] - a[1]) / (c[0] - a[0]) for a, c in zip(grid[:-1], grid[1:])]
        ak.plot(mids, ks, "o-", ms=2.0, lw=0.8, color=col)
    for n, b, lo, hi in wins:
        grid = sorted(p for p in rows[b] if abs(p[0] * 20 - round(p[0] * 20)) < 1e-6)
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
    ax.set_title("Ring tuning per band (grey: 2.4-3.2 GHz; red: lock windows)", fontsize=8)
    ax.legend(title="band", fontsize=6, title_fontsize=6, loc="lower right")
    ax.grid(True, lw=0.3)
    ak.set_xlabel("vctrl (V)")
    ak.set_ylabel("K_vco (GHz/V)")
    ak.set_title("Slope between 0.05 V points (shaded: lock windows' vctrl)", fontsize=8)
    ak.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(sys.argv[3])


if __name__ == "__main__":
    main()
