# ============================================================================================
# preset.py: bench `preset`, loop_filter's preset from C1 at 0 V
# ============================================================================================
"""Run by signoff as a command bench (cells bias_cgm and loop_filter) at one corner.

bench/preset.sp switches bias_cgm and the preset on together with C1 and vctrl at 0 V, as a
power-up does. A second filter and bias, on from the start, give the preset level at the
corner. The release comes PRESET_CYC reference cycles after the switch-on (read from
rtl/tusring_seq.sv), the release with the preset band. Prints preset_level_v, the shortfall of
C1 (preset_c1_mv) and of vctrl (preset_vctrl_mv) at that release, and preset_settle_ns, the
time after the switch-on from which both stay within SETTLE_MV of the level, with
preset_margin_ns from then to the release. The preset
falls again at TOFF: preset_release_mv is vctrl's largest excursion from its value there over
the next 5 ns, and preset_release_net_mv its change 100 ns on (the charge the two switches
leave on C2 and C1).
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun  # noqa: E402
import waves  # noqa: E402

BENCH = "preset"
TREF = 10e-9
TON = 2e-9
TOFF = 2e-6
TSTOP = 2.2e-6
TSTEP = 1e-9
SETTLE_MV = 5.0


def fail(msg):
    spicerun.fail(BENCH, msg)


def preset_cycles():
    """PRESET_CYC of rtl/tusring_seq.sv."""
    with open(os.path.join("rtl", "tusring_seq.sv")) as fh:
        m = re.search(r"localparam\s+int\s+PRESET_CYC\s*=\s*(\d+)\s*;", fh.read())
    if not m:
        fail("PRESET_CYC not found in rtl/tusring_seq.sv")
    return int(m.group(1))


def main():
    folder = os.path.abspath(spicerun.env(BENCH, "SIGNOFF_DIR"))
    vdd = float(spicerun.env(BENCH, "SIGNOFF_VDD"))
    with open(os.path.join("bench", "preset.sp")) as fh:
        body = fh.read().split("\n", 1)[1]
    deck = "\n".join([
        "* preset bench: loop_filter's preset from C1 at 0 V",
        '.include "%s"' % spicerun.env(BENCH, "SIGNOFF_HEADER"),
        '.include "%s"' % spicerun.env(BENCH, "SIGNOFF_NETLIST"),
        body,
        ".param vdd = %g ton = %g toff = %g tstop = %g tstep = %g" % (vdd, TON, TOFF, TSTOP, TSTEP),
    ]) + "\n"
    deck = deck.replace("\n.end\n", "\n") + ".end\n"
    spicerun.ngspice(BENCH, folder, "preset", deck)
    try:
        t, v, names = waves.read_wrdata(os.path.join(folder, "preset.dat"), nvec=None, min_rows=100)
    except ValueError as e:
        fail(str(e))
    col = {n: i for i, n in enumerate(names or [])}
    for n in ("v(vctrl)", "v(xlf.n1)", "v(vref)"):
        if n not in col:
            fail("preset.dat holds no %s" % n)
    vc, n1, level = v[:, col["v(vctrl)"]], v[:, col["v(xlf.n1)"]], v[:, col["v(vref)"]]
    lvl = float(level[0])
    if np.ptp(level) > 1e-3:
        fail("the reference filter's level moved by %.2f mV over the run" % (np.ptp(level) * 1e3))

    cyc = preset_cycles()
    t_rel = TON + cyc * TREF
    print("preset_cyc = %d" % cyc)
    print("preset_level_v = %.4f" % lvl)
    print("preset_c1_mv = %.2f" % ((lvl - np.interp(t_rel, t, n1)) * 1e3))
    print("preset_vctrl_mv = %.2f" % ((lvl - np.interp(t_rel, t, vc)) * 1e3))
    on = t <= TOFF
    out = (np.abs(vc[on] - lvl) > SETTLE_MV * 1e-3) | (np.abs(n1[on] - lvl) > SETTLE_MV * 1e-3)
    if out[-1]:
        fail("C1 or vctrl still %.1f / %.1f mV from the level %.2f us after the switch-on"
             % ((lvl - n1[on][-1]) * 1e3, (lvl - vc[on][-1]) * 1e3, (TOFF - TON) * 1e6))
    last = np.nonzero(out)[0]
    t_in = t[last[-1] + 1] if len(last) else t[0]
    print("preset_settle_ns = %.1f" % ((t_in - TON) * 1e9))
    print("preset_margin_ns = %.1f" % ((t_rel - t_in) * 1e9))

    # release
    v0 = float(np.interp(TOFF, t, vc))
    win = (t >= TOFF) & (t <= TOFF + 5e-9)
    dv = vc[win] - v0
    print("preset_release_mv = %.3f" % (dv[np.argmax(np.abs(dv))] * 1e3))
    print("preset_release_net_mv = %.3f" % ((np.interp(TOFF + 100e-9, t, vc) - v0) * 1e3))


if __name__ == "__main__":
    main()
