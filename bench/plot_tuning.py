#!/usr/bin/env python3
"""Draw the ring oscillator's tuning curves from the tuning bench's CSV (tusring).

Usage: python3 bench/plot_tuning.py TUNING_CSV PNG
Generates doc/plots/tuning.png from the typical corner's tuning.csv (written by
bench/tuning.py into $SIGNOFF_DIR): frequency against vctrl for each band 0..15, with the
2.4 to 3.2 GHz output range and the 0.9 V preset marked.
"""
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_tuning.py TUNING_CSV PNG")
    rows = {}
    with open(sys.argv[1]) as fh:
        for r in csv.DictReader(fh):
            rows.setdefault(int(r["band"]), []).append((float(r["vctrl_v"]), float(r["f_ghz"])))
    if len(rows) != 16:
        sys.exit("plot_tuning.py: expected 16 bands, found %d" % len(rows))
    fig, ax = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    cmap = plt.get_cmap("viridis")
    for b in sorted(rows):
        pts = sorted(rows[b])
        ax.plot([p[0] for p in pts], [p[1] for p in pts], "o-", ms=2.5, lw=1,
                color=cmap(b / 15.0), label="%d" % b if b in (0, 5, 10, 15) else None)
    ax.axhspan(2.4, 3.2, color="0.9", zorder=0)
    ax.axvline(0.9, color="0.5", lw=0.8, ls="--")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title("Ring tuning per band (grey: 2.4-3.2 GHz)", fontsize=9)
    ax.legend(title="band", fontsize=7, title_fontsize=7, loc="upper left")
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
