#!/usr/bin/env python3
# ============================================================================================
# settling.py: the integral path's reach against bandwidth and peaking
# ============================================================================================
"""For each corner's block figures (model/figures/CORNER.csv, or block_figures.csv files of
model bench runs given as CORNER=PATH), each N and both ends of the lock window of the band
nearest N fref, with the gm code of rtl/gm_table.sv: the sampled loop's bandwidth, peaking and
the time constant of its slowest pole (model/loop_lin.py), with C1 and R1 scaled.

    python3 model/settling.py [CORNER=PATH ...]

Prints one line a (C1 scale, R1 scale) pair: the worst bandwidths and peaking over every
corner, N and end, the slowest pole, and whether the pair keeps 3 to 8 MHz and 2 dB.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gm_table  # noqa: E402
import loop_lin  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
C1_SCALES = (1.0, 0.9, 0.8, 0.7, 0.6, 0.5)
R1_SCALES = (1.0, 1.05, 1.1, 1.2, 1.3)


def nearest_band(per, n):
    """The band whose span's middle lies nearest N fref (as bench/model.py picks it)."""
    def centre(b):
        return (per[("f_0v3", "", str(b), "")] + per[("f_1v5", "", str(b), "")]) / 2
    return min(range(16), key=lambda b: abs(math.log(centre(b) / (n * 100e6))))


def main():
    args = sys.argv[1:] or ["%s=%s" % (c, os.path.join(ROOT, "model", "figures", c + ".csv"))
                            for c in ("typ", "slow_hot", "fast_cold")]
    table = gm_table.read_table()
    loops = []
    for a in args:
        name, path = a.split("=", 1)
        one, per = gm_table.figures(gm_table.load(path))
        for n in gm_table.NS:
            band = nearest_band(per, n)
            ps = gm_table.loops(one, per, n, band, table[(n, band)])
            if ps is None:
                sys.exit("settling: band %d does not hold N = %d at %s" % (band, n, name))
            loops += [(name, n, end, p) for end, p in zip(("lo", "hi"), ps)]

    print("c1_scale r1_scale  bw_min  bw_max  peak_max  tau_ns_max  r1c1_ns  ok")
    for c1s in C1_SCALES:
        for r1s in R1_SCALES:
            bws, pks, taus = [], [], []
            for _, _, _, p in loops:
                q = dict(p, c1=p["c1"] * c1s, r1=p["r1"] * r1s)
                bws.append(loop_lin.bandwidth(q) or float("nan"))
                pks.append(loop_lin.peaking(q))
                taus.append(loop_lin.slow_tau(q) if loop_lin.stable(q) else float("inf"))
            ok = all(3e6 <= b <= 8e6 for b in bws) and max(pks) <= 2.0
            r1c1 = loops[0][3]["r1"] * r1s * loops[0][3]["c1"] * c1s
            print("%8.2f %8.2f %7.2f %7.2f %9.2f %11.1f %8.0f  %s"
                  % (c1s, r1s, min(bws) / 1e6, max(bws) / 1e6, max(pks), max(taus) * 1e9,
                     r1c1 * 1e9, "yes" if ok else "no"))


if __name__ == "__main__":
    main()
