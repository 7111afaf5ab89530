#!/usr/bin/env python3
"""Generate rtl/gm_table.sv, the pulser's gm code for each N and band (the second review, case
3), from the model bench's block figures at the corners.

    python3 model/gm_table.py CORNER=PATH [CORNER=PATH ...]

Each PATH is a block_figures.csv that bench/model.py wrote at that corner (signoff sim
signoff/tusring.toml model --corner CORNER --out build/model_CORNER puts it in
build/model_CORNER/spec/model/CORNER/). The script copies each into model/figures/CORNER.csv
(committed, marked generated) and writes rtl/gm_table.sv, which names the figures it used.

The rule (the plan, "Loop gain"): with the loop's gain above the filter's zero
    f_c = K_vco * R1 * q(code) * S / (2 pi Tref)
with K_vco (Hz/V) the ring's gain at the lock point of the band (where it runs at N fref),
R1 the filter's resistor, q(code) the pulser's charge per held volt (the sum of its segments'
for the code's bits) and S the held difference's slope at the sampler's lock point (V per
ring cycle), each code's crossover f_c is known; the entry for (N, band) is the code 1..7
whose f_c lies nearest the design point, 5 MHz, on a log scale, taken over every corner at
which the band holds N fref (the worst of them). A band that holds N fref at no corner takes
the entry of the nearest band that does. nsel = 2'b11 (refused by the logic) reads N = 32.
Prints, for each N and band, the crossover each corner gives with the chosen code, and says
where one code can't hold every corner within 3 to 8 MHz.
"""
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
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


def crossover(one, per, n, band, code):
    kv = per.get(("kvco_lock", str(n), str(band), ""))
    if kv is None:
        return None
    q = sum(per[("pulser_charge_per_volt", "", "", str(s))] for s in (1, 2, 4) if code & s)
    s = per[("held_slope", str(n), "", "")]
    return kv * one["r1"] * q * s / (2 * math.pi * one["tref"])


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
            best = None
            for code in range(1, 8):
                fcs = {c: crossover(one, per, n, band, code) for c, (one, per) in figs.items()}
                fcs = {c: f for c, f in fcs.items() if f is not None}
                if not fcs:
                    break
                worst = max(abs(math.log(f / TARGET)) for f in fcs.values())
                if best is None or worst < best[0]:
                    best = (worst, code, fcs)
            if best is not None:
                chosen[band] = best
        if not chosen:
            sys.exit("gm_table: no band holds N = %d at any corner given" % n)
        for band in range(16):
            if band in chosen:
                table[(n, band)] = chosen[band][1]
                fcs = chosen[band][2]
                spread = all(3e6 <= f <= 8e6 for f in fcs.values())
                report.append("N = %d band %2d: code %d: %s%s" % (
                    n, band, chosen[band][1],
                    ", ".join("%s %.2f MHz" % (c, f / 1e6) for c, f in sorted(fcs.items())),
                    "" if spread else "  (one code can't hold 3 to 8 MHz here)"))
            else:
                near = min(chosen, key=lambda b: (abs(b - band), b))
                table[(n, band)] = chosen[near][1]
    lines = ["`timescale 1ns/1ps",
             "// gm_table: the pulser's gm code from N (nsel) and the band in use (the second review,",
             "// case 3). GENERATED by model/gm_table.py from the model bench's block figures at " +
             ", ".join(sorted(corners)) + "",
             "// (model/figures/" + ", model/figures/".join("%s.csv" % c for c in sorted(corners)) +
             "): do not edit; run the",
             "// script again. Each entry puts the loop's crossover K_vco R1 q(code) S / (2 pi Tref)",
             "// nearest 5 MHz (the plan's design point) at the worst corner where the band holds",
             "// N fref; a band that holds it at no corner takes its nearest such band's entry.",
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


if __name__ == "__main__":
    main()
