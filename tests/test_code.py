# ------------------------------------------------------------------------------------------
# test_code.py  preset code pick, bank bits and gm lookup
# ------------------------------------------------------------------------------------------
import math
import os
import re
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "bench"))
import loop  # noqa: E402
from test_settle import fails  # noqa: E402

TOP  = os.path.join(ROOT, "bench", "loop_top.sp")
DUT  = os.path.join(ROOT, "spice", "tusring.sp")
DVDD = 1.2


def raises(name, fun, *args):
    try:
        fun(*args)
    except ValueError:
        return
    raise AssertionError(f"{name}: no ValueError")


# ---- the pick ------------------------------------------------------------------------------

# 3.9 GHz falling to about 2.0 GHz, the steps growing toward the slow end so that the gaps
# are unequal
TABLE = 3.9e9 / (1 + 0.018 * np.arange(32) + 0.0004 * np.arange(32) ** 2)


def pick(target, table=TABLE):
    runs = []

    def run(code):
        runs.append(code)
        return float(table[code]), 0.5 + 0.01 * code
    code, seen = loop.pick_code(run, target)
    if sorted(seen) != sorted(set(runs)) or len(runs) != len(set(runs)):
        raise AssertionError(f"seen {sorted(seen)} against runs {runs}")
    for k, (f, v) in seen.items():
        if f != table[k] or v != 0.5 + 0.01 * k:
            raise AssertionError(f"seen[{k}] = {(f, v)}, not code {k}'s run")
    return code, runs


def between(lo, share):
    """A frequency share of the way from code lo's down to code lo + 1's."""
    return TABLE[lo] + share * (TABLE[lo + 1] - TABLE[lo])


def test_pick_every_code():
    for want in range(32):
        got, runs = pick(TABLE[want])
        if got != want:
            raise AssertionError(f"target at code {want}'s frequency picks code {got}")
        if len(runs) > 6:
            raise AssertionError(f"code {want}: {len(runs)} runs, more than a bisection's 6")


def test_pick_known_answer():
    got, _ = pick(3.2e9)
    want = int(np.argmin(np.abs(TABLE - 3.2e9)))
    if got != want or not TABLE[want + 1] < 3.2e9 < TABLE[want - 1]:
        raise AssertionError(f"3.2 GHz picks code {got}, the nearest is {want}")


def test_pick_nearer_of_two():
    for lo in (0, 6, 13, 21, 30):
        for share, want in ((0.3, lo), (0.7, lo + 1)):
            got, _ = pick(between(lo, share))
            if got != want:
                raise AssertionError(f"{share:.0%} of the way from code {lo} to {lo + 1} "
                                     f"picks {got}, not {want}")


def test_pick_near_ties():
    for lo in (3, 17, 28):
        for share, want in ((0.499, lo), (0.501, lo + 1)):
            got, _ = pick(between(lo, share))
            if got != want:
                raise AssertionError(f"{share} of the way from code {lo} to {lo + 1} "
                                     f"picks {got}, not {want}")


def test_pick_outside_range():
    for target, want in ((TABLE[0] * 1.2, 0), (TABLE[0] * 1.0001, 0),
                         (TABLE[31] * 0.8, 31), (TABLE[31] * 0.9999, 31)):
        got, _ = pick(target)
        if got != want:
            raise AssertionError(f"{target / 1e9:.4f} GHz picks code {got}, not {want}")


# ---- code to bits --------------------------------------------------------------------------

BITS = {0: (0, 0), 1: (0, 1), 17: (8, 1), 31: (15, 1), 6: (3, 0), 13: (6, 1)}


def test_code_bits():
    for code, want in BITS.items():
        if loop.code_bits(code) != want:
            raise AssertionError(f"code {code}: {loop.code_bits(code)}, not {want}")
    for bad in (-1, 32, 3.0, True, "7", None):
        raises(f"code {bad!r}", loop.code_bits, bad)


def deck_sources():
    """loop_top.sp's bank bit sources: {name: (node, expression)}."""
    with open(TOP) as fh:
        text = fh.read()
    found = re.findall(r"^(Vb[h0-3])\s+(\S+)\s+0\s+\{(.+)\}\s*$", text, re.M)
    if len(found) != 5 or len({f[0] for f in found}) != 5:
        raise AssertionError(f"loop_top.sp holds {len(found)} bank bit sources, not 5")
    if not re.search(r"^\.param\s+code\s*=", text, re.M) or re.search(r"^\.param\s+band\b", text, re.M):
        raise AssertionError("loop_top.sp must define .param code and no .param band")
    return {name: (node, expr) for name, node, expr in found}


def deck_bits(code):
    """The deck's drive of band3..band0 and bandh at the tusring instance for this code,
    through the instance's port order."""
    sources = deck_sources()
    with open(TOP) as fh:
        top = re.sub(r"\n\+", " ", fh.read())
    with open(DUT) as fh:
        sub = re.search(r"^\.subckt\s+tusring\s+(.+)$", fh.read(), re.M)
    inst = re.search(r"^xdut\s+(.+)$", top, re.M)
    if not sub or not inst:
        raise AssertionError("no tusring instance in loop_top.sp or no .subckt tusring")
    ports = dict(zip(sub.group(1).split(), inst.group(1).split()[:-1]))
    level = {}
    for node, expr in sources.values():
        value = eval(expr, {"__builtins__": {}}, {"floor": math.floor, "code": code, "dvdd": DVDD})
        level[node] = value / DVDD
    want = ("band3", "band2", "band1", "band0", "bandh")
    if any(ports.get(p) not in level for p in want):
        raise AssertionError(f"tusring's bank ports {[ports.get(p) for p in want]} are not "
                             f"the deck's bit nodes {sorted(level)}")
    bits = [level[ports[p]] for p in want]
    band = int(sum(b * 2 ** (3 - k) for k, b in enumerate(bits[:4])))
    return band, int(bits[4]), bits


def test_deck_bits():
    for code, want in BITS.items():
        band, bandh, bits = deck_bits(code)
        if any(b not in (0, 1) for b in bits) or (band, bandh) != want:
            raise AssertionError(f"code {code}: the deck drives band {band}, bandh {bandh} "
                                 f"({bits}), not {want}")


# ---- gm lookup -----------------------------------------------------------------------------

def table_text(entry=lambda nsel, band: (band + 3 * nsel) % 8):
    rows = [f"      6'b{nsel:02b}{band:04b}: gm = 3'd{entry(nsel, band)};   // entry"
            for nsel in range(4) for band in range(16)]
    return ("module gm_table (input logic [1:0] nsel, input logic [3:0] band, "
            "output logic [2:0] gm);\n  always_comb begin\n    case ({nsel, band})\n"
            + "\n".join(rows) + "\n      default: gm = 3'd0;\n    endcase\n  end\nendmodule\n")


def with_table(text, fun):
    with tempfile.TemporaryDirectory() as d:
        path = os.path.join(d, "gm_table.sv")
        if text is not None:
            with open(path, "w") as fh:
                fh.write(text)
        return fun(path)


def test_gm_by_code():
    cases = {(32, 13): (6 + 6) % 8, (32, 12): (6 + 6) % 8, (24, 13): 6, (28, 13): (6 + 3) % 8,
             (28, 31): (15 + 3) % 8, (24, 0): 0, (24, 1): 0, (32, 17): (8 + 6) % 8}
    for (n, code), want in cases.items():
        got = with_table(table_text(), lambda p: loop.gm_code(n, code, p))
        if got != want:
            raise AssertionError(f"N = {n}, code {code}: gm {got}, not band {code >> 1}'s {want}")


def test_gm_rtl_table_reads():
    for n in (24, 28, 32):
        for code in range(32):
            gm = loop.gm_code(n, code)
            if not 0 <= gm <= 7 or gm != loop.gm_code(n, code ^ 1):
                raise AssertionError(f"N = {n}, code {code}: gm {gm}, its pair reads "
                                     f"{loop.gm_code(n, code ^ 1)}")


def test_gm_table_missing_or_garbled():
    fails("no table", with_table, None, lambda p: loop.gm_code(32, 13, p))
    key = "6'b100110"
    good = table_text()
    garbled = {
        "entry removed": "\n".join(x for x in good.splitlines() if key not in x),
        "entry twice": good.replace(f"      {key}:", f"      {key}: gm = 3'd1;\n      {key}:"),
        "no width": good.replace(f"{key}: gm = 3'd", f"{key}: gm = "),
        "digit out of range": re.sub(rf"{key}: gm = 3'd\d", f"{key}: gm = 3'd9", good),
        "empty file": "",
    }
    for name, text in garbled.items():
        fails(name, with_table, text, lambda p: loop.gm_code(32, 13, p))
    for n, code in ((32, 32), (32, -1), (30, 13), (32, 6.0)):
        fails(f"N = {n}, code {code}", with_table, good, lambda p: loop.gm_code(n, code, p))
