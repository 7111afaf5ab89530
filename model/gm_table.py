#!/usr/bin/env python3
# ============================================================================
# gm_table.py   Pulser gm code table from the corners' figures
# ============================================================================
"""Generate rtl/gm_table.sv, the pulser's gm code for each N and band, from the model bench's
block figures at the corners.

    python3 model/gm_table.py CORNER=PATH [CORNER=PATH ...]

Each PATH is a block_figures.csv that bench/model.py wrote at that corner (signoff sim
signoff/tusring.toml model --corner CORNER --out build/model_CORNER puts it in
build/model_CORNER/spec/model/CORNER/). The script copies each into model/figures/CORNER.csv
(committed, marked generated) and writes rtl/gm_table.sv, which names the figures it used.

The rule, from the bandwidth and peaking rows: for each N and
band, at every corner whose figures have the band holding N fref, the loop's sampled linear
transfer (model/loop_lin.py) is evaluated at both ends of the band's lock window (K_vco there,
kvco_win_lo and kvco_win_hi, with the held difference's slope S at the sampler's lock point,
the pulser's charge per held volt q(code) = the sum of its segments' for the code's bits,
R1, C1, C2 and the pulse's centre as its delay). The candidates are the mid-range codes:
those whose charge steps to both neighbouring codes by 15 to 25 % of its own at every corner
given (with binary segments, codes 5 and 6; code 4 steps by 25 % each way, so it falls
in or out on its segments' error). The entry is the candidate that keeps every such
bandwidth within 3 to 8 MHz with at most 2 dB of peaking, and among those the one whose
worst bandwidth lies nearest 5 MHz on a log scale; where no candidate holds them all, the
code 1..7 that does, and where none does, the code (mid-range first) whose worst bandwidth
lies nearest 5 MHz (the report says which). A band
that holds N fref at no corner takes the entry of the nearest band that does. nsel = 2'b11
(refused by the logic) reads N = 32. Prints, for each N and band, the bandwidths and peaking
each corner gives with the chosen code.
"""
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_lin  # noqa: E402
NS = (24, 28, 32)
TARGET = 5e6


def load(path):
    rows = []
    with open(path) as fh:
        head = None
        for line in fh:
            if line.startswith("#") or not line.strip():
                continue
            parts = line.strip().split(",")
            if head is None:
                head = parts
                continue
            rows.append(dict(zip(head, parts)))
    if head is None or not rows:
        sys.exit("gm_table: %s holds no figures" % path)
    return rows


def figures(rows):
    one = {}
    per = {}
    for r in rows:
        key = (r["quantity"], r["n"], r["band"], r["code"])
        per[key] = float(r["value"])
        if not (r["n"] or r["band"] or r["code"]):
            one[r["quantity"]] = float(r["value"])
    return one, per


def loops(one, per, n, band, code):
    """The loop's parameters at both ends of band's lock window for N = n at one corner, or
    None when the band does not hold N fref there."""
    ends = [per.get(("kvco_win_%s" % e, str(n), str(band), "")) for e in ("lo", "hi")]
    if ends[0] is None or ends[1] is None:
        return None
    q = charge(per, code)
    s = per[("held_slope", str(n), "", "")]
    td = one["pulse_start"] + one["pulse_width"] / 2
    return [loop_lin.params(s, q, kv, one["r1"], one["c1"], one["c2"], td, 1 / one["tref"])
            for kv in ends]


def charge(per, code):
    """The pulser's charge per held volt at a code, the sum of its segments'."""
    return sum(per[("pulser_charge_per_volt", "", "", str(s))] for s in (1, 2, 4) if code & s)


def step_pcts(per, code):
    """The charge's steps to the codes below and above code, in per cent of code's own charge
    (None where no such code is)."""
    q = charge(per, code)
    return [(charge(per, other) / q - 1) * 100 if 1 <= other <= 7 else None
            for other in (code - 1, code + 1)]


def mid_range(per, code):
    """True when both of code's steps lie within 15 to 25 % of its charge."""
    return all(s is not None and 15.0 <= abs(s) <= 25.0 for s in step_pcts(per, code))


def steps(per, code):
    """The charge's steps to the codes below and above code, as text."""
    return "%s down, %s up" % tuple("none" if s is None else "%+.1f %%" % s
                                    for s in step_pcts(per, code))


def read_table(path=os.path.join(ROOT, "rtl", "gm_table.sv")):
    """The generated table as a dict {(n, band): code} (read back from rtl/gm_table.sv)."""
    table = {}
    with open(path) as fh:
        for line in fh:
            m = re.match(r"\s*6'b([01]{6}): gm = 3'd(\d);", line)
            if m:
                ns_code, band = int(m.group(1)[:2], 2), int(m.group(1)[2:], 2)
                if ns_code < 3:
                    table[(NS[ns_code], band)] = int(m.group(2))
    if len(table) != 48:
        raise ValueError("%s holds %d of the 48 entries (N = 24, 28, 32 by 16 bands)" % (path, len(table)))
    return table


def main():
    args = sys.argv[1:]
    if not args:
        sys.exit(__doc__)
    corners = {}
    for a in args:
        if "=" not in a:
            sys.exit("gm_table: expected CORNER=PATH, got %r" % a)
        name, path = a.split("=", 1)
        if not os.path.exists(path):
            sys.exit("gm_table: %s does not exist" % path)
        corners[name] = load(path)
    figdir = os.path.join(ROOT, "model", "figures")
    os.makedirs(figdir, exist_ok=True)
    for name, path in (a.split("=", 1) for a in args):
        text = open(path).read()
        with open(os.path.join(figdir, name + ".csv"), "w") as fh:
            fh.write("# generated: a copy of the model bench's block_figures.csv at %s, made by "
                     "model/gm_table.py for rtl/gm_table.sv\n" % name)
            fh.write(text)
    figs = {c: figures(rows) for c, rows in corners.items()}
    table = {}
    report = []
    for n in NS:
        chosen = {}
        for band in range(16):
            cands = []
            for code in range(1, 8):
                res = {}
                for c, (one, per) in figs.items():
                    ps = loops(one, per, n, band, code)
                    if ps is not None:
                        res[c] = [(loop_lin.bandwidth(p), loop_lin.peaking(p)) for p in ps]
                if not res:
                    break
                bws = [bw for r in res.values() for bw, _ in r]
                ok = all(bw is not None and 3e6 <= bw <= 8e6 for bw in bws) and \
                    all(pk <= 2.0 for r in res.values() for _, pk in r)
                worst = max(abs(math.log(bw / TARGET)) if bw else 99.0 for bw in bws)
                mid = all(mid_range(per, code) for _, per in figs.values())
                cands.append((not ok, not mid, worst, code, res))
            if cands:
                best_mid = min((c for c in cands if not c[1]), default=None)
                chosen[band] = best_mid if best_mid is not None and not best_mid[0] else min(cands)
        if not chosen:
            sys.exit("gm_table: no band holds N = %d at any corner given" % n)
        for band in range(16):
            if band in chosen:
                bad, off_mid, _, code, res = chosen[band]
                table[(n, band)] = code
                report.append("N = %d band %2d: code %d: %s%s" % (
                    n, band, code,
                    "; ".join("%s %s" % (c, ", ".join("%.2f MHz %.2f dB" % (bw / 1e6 if bw else float("nan"), pk)
                                                      for bw, pk in r)) for c, r in sorted(res.items())),
                    "  (no code holds 3 to 8 MHz and 2 dB at both ends of the window here)" if bad else
                    "  (no mid-range code holds 3 to 8 MHz and 2 dB here)" if off_mid else ""))
                report.append("    steps: %s" % "; ".join(
                    "%s %s" % (c, steps(figs[c][1], code)) for c in sorted(res)))
            else:
                near = min(chosen, key=lambda b: (abs(b - band), b))
                table[(n, band)] = chosen[near][3]
    lines = ["`timescale 1ns/1ps",
             "// gm_table: the pulser's gm code from N (nsel) and the band in use.",
             "// GENERATED by model/gm_table.py from the model bench's block figures at " +
             ", ".join(sorted(corners)) + "",
             "// (model/figures/" + ", model/figures/".join("%s.csv" % c for c in sorted(corners)) +
             "): do not edit; run the",
             "// script again. Each entry is a mid-range code (its charge steps by 15 to 25 % to both",
             "// neighbours) that keeps the loop's bandwidth (model/loop_lin.py) within 3 to 8 MHz",
             "// with at most 2 dB of peaking at both ends of the band's lock window at every corner",
             "// where the band holds N fref, nearest 5 MHz; a band that holds it at no corner takes",
             "// its nearest such band's entry.",
             "// nsel = 2'b11 (refused by the logic) reads as N = 32.",
             "module gm_table (input logic [1:0] nsel, input logic [3:0] band, output logic [2:0] gm);",
             "  always_comb begin",
             "    case ({nsel, band})"]
    for ns_code, n in ((0, 24), (1, 28), (2, 32), (3, 32)):
        for band in range(16):
            lines.append("      6'b%s: gm = 3'd%d;%s" % (format(ns_code << 4 | band, "06b"),
                                                      table[(n, band)],
                                                      "   // N = %d, band %d" % (n, band)))
    lines += ["      default: gm = 3'd0;", "    endcase", "  end", "endmodule", ""]
    with open(os.path.join(ROOT, "rtl", "gm_table.sv"), "w") as fh:
        fh.write("\n".join(lines))
    print("\n".join(report))
    used = sorted(set(table.values()))
    print("codes in the table: %s" % ", ".join(str(c) for c in used))
    for c, (one, per) in sorted(figs.items()):
        rel = [abs(s) for k in used for s in step_pcts(per, k) if s is not None]
        print("%s: charge per held mV %s fC (codes 1 to 7); the entries' steps to their "
              "neighbours %.1f to %.1f %% of the entry's charge%s"
              % (c, " ".join("%.4f" % (abs(charge(per, k)) * 1e12) for k in range(1, 8)),
                 min(rel), max(rel),
                 "" if all(mid_range(per, k) for k in used) else " (outside 15 to 25 %)"))


if __name__ == "__main__":
    main()
