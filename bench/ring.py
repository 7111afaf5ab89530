#!/usr/bin/env python3
"""Ring bench: fit one loaded ring stage and predict the ring (tusring).

Fits at the points where the loop runs (the review of the first cut, F5): for N = 24, 28
and 32, the band the tuning bench chooses for N * fref (bench/tuning.py: among the bands that
hold it between 0.3 and 1.5 V, the one nearest it at the preset vctrl; from transients of the
ring at 0.3 V, the preset and 1.5 V in every band, made here), once at the corner's preset
vctrl (loop_filter's preset level, measured in this bench's own run: its operating point
with preset high) and once at that band's lock point (the vctrl at which it holds N * fref,
found as the tuning bench finds it). Six fits, each one ngspice run at the corner
($SIGNOFF_HEADER, cells ring_stage and cap_bank from $SIGNOFF_NETLIST, parent
spice/ring_vco.sp):
  op   the closed ring (ring_vco with the IP's taps, as spice/tusring.sp: iso_buf and
       cml_div2 on pair 1, out_buf and a ring_tap dummy on pair 2, ring_tap dummies of both
       taps on pair 3; the review of the first cut, F10) settles at its balanced DC point;
  ac   a broken-out chain of four ring_stage, each output pair with its cap_bank and the
       dummies of pair 3 (ring_tap), the first stage's input held at the ring's common mode
       (a B source on the ring's node pair 3) plus a differential AC test signal. The first
       stage is loaded as in the ring: the next stage's input, its bank and varactor, the taps.
  tran the closed ring, started by an initial condition on pair 1.
The bench's netlist must hold iso_buf, cml_div2, out_buf and ring_tap (its cells).

From the AC run: A0 = |H| at 1 MHz, f3dB where |H| = A0/sqrt(2), and the three-stage
analysis ("Oscillators", section 14.2): f_pred = sqrt(3) f3dB, start-up loop gain over its
minimum (A0/2)^3. From the transient: frequency over the last 10 cycles of node pair 1 and
the phase between adjacent node pairs (differential zero crossings, rising and falling
averaged; the lag of pair k+1 after pair k is 240 deg, printed folded to the 120 deg between
neighbours).

Prints vctrl_preset_v, then for each fit fit_n, fit_band, fit_vctrl_v (its point) and
stage_gain, startup_margin, phase_deg (one per adjacent pair), predict_err_pct, f_pred_ghz,
f_tran_ghz, bw_ghz, amp_v (differential amplitude of pair 1) and f_phase60_ghz (where the
stage's phase has turned 60 deg past inversion): every row's figure once a fit. Exits non-zero
with the reason when a simulation fails, a target no band holds, or a figure is missing.
"""
import os

import numpy as np

import spicerun
import tuning
import waves

tuning.BENCH = "ring"

TSTEP = 5e-12   # at most 5 ps: >= 60 points a cycle at band 8 up to 3.3 GHz (fast_cold)
TSTOP = 14e-9   # start-up (a few ns) plus >= 20 cycles
NCYC = 10       # cycles measured at the end


def fail(msg):
    spicerun.fail("ring", msg)


def env(name):
    return spicerun.env("ring", name)


def deck(vdd, band, vctrl, tag):
    ring_vco = os.path.abspath("spice/ring_vco.sp")
    bits = [vdd * ((band >> k) & 1) for k in range(4)]
    chain = []
    nodes = ["ai", "a", "b", "c", "d"]
    for k in range(1, 5):
        i, o = nodes[k - 1], nodes[k]
        chain.append("Ib%d vdd ibc%d dc 100u" % (k, k))
        chain.append("XC%d vdd 0 %sp %sn %sp %sn vctrl ibc%d ring_stage" % (k, i, i, o, o, k))
        chain.append("XK%d vdd 0 %sp %sn b0 b1 b2 b3 cap_bank" % (k, o, o))
        chain.append("XD%d vdd 0 %sp %sn ring_tap iso=1 div=1" % (k, o, o))
    return "\n".join([
        "* ring bench: broken-out loaded stage (ac) and the ring (tran), band %d, vctrl %.4f V"
        % (band, vctrl),
        '.include "%s"' % env("SIGNOFF_HEADER"),
        '.include "%s"' % env("SIGNOFF_NETLIST"),
        '.include "%s"' % ring_vco,
        "* 1 Gohm from every node to ground: the operating point with the IP's taps failed at",
        "* fast_cold without it (the model bench's ring deck); 1 nA at 1 V moves no figure",
        ".option rshunt=1e9",
        "Vdd vdd 0 dc {vdd}",
        "Vc vctrl 0 dc %.6f" % vctrl,
    ] + ["Vb%d b%d 0 dc %g" % (k, k, bits[k]) for k in range(4)] + [
        "* the ring: 300 uA into ring_vco's ib (three stage pins of 100 uA), loaded as in",
        "* spice/tusring.sp: iso_buf and cml_div2 on pair 1, out_buf and a follower dummy on",
        "* pair 2, both dummies on pair 3 (ring_tap); each tap's ib an ideal 100 uA, iso_buf's",
        "* outputs into 90 fF (the sampler's switches), cml_div2's into 10 fF (the next",
        "* divider's followers), out_buf's into 200 fF a side (the link's clock driver)",
        "Ibr vdd ib dc 300u",
        "XR vdd 0 vctrl b0 b1 b2 b3 ib o1p o1n o2p o2n o3p o3n ring_vco",
        "Iiso vdd ibi 100u",
        "Xiso vdd 0 o1p o1n isop ison ibi iso_buf",
        "Cisp isop 0 90f",
        "Cisn ison 0 90f",
        "Idv vdd ibd 100u",
        "Xdv vdd 0 o1n o1p d1p d1n ibd cml_div2",
        "Cdvp d1p 0 10f",
        "Cdvn d1n 0 10f",
        "Iob vdd ibo 100u",
        "Xob vdd 0 o2p o2n ckp ckn ibo out_buf",
        "Cop ckp 0 200f",
        "Con ckn 0 200f",
        "Xt2 vdd 0 o2p o2n ring_tap iso=0 div=1",
        "Xt3 vdd 0 o3p o3n ring_tap iso=1 div=1",
        "* broken-out chain: stage 1 driven at the ring's common mode, each output pair loaded",
        "* as ring pair 3 (its bank and both dummy taps: the ring's pairs carry equal loads)",
        "Bcm cm 0 v=(v(o3p)+v(o3n))/2",
        "Vtp aip cm dc 0 ac 0.5",
        "Etn ain cm aip cm -1",
    ] + chain + [
        ".ic v(o1p)={vdd-0.05} v(o1n)={vdd-0.45}",
        ".control",
        "set wr_singlescale",
        "op",
        "let cm_ring = (v(o3p)+v(o3n))/2",
        "let dcoff = v(ap)-v(an)",
        "echo \"cm_ring $&cm_ring dc_offset $&dcoff\"",
        "ac dec 40 1e6 100e9",
        "let hm = mag(v(ap)-v(an))",
        "let hp = 180/pi*cph(v(ap)-v(an))",
        "wrdata %s_ac.txt hm hp" % tag,
        "tran %g %g 0 %g" % (TSTEP, TSTOP, TSTEP),
        "wrdata %s_tran.txt v(o1p)-v(o1n) v(o2p)-v(o2n) v(o3p)-v(o3n)" % tag,
        ".endc",
        ".end",
    ]) + "\n"


def fit_points(out, vdd):
    """The preset vctrl and the fits' points [(N, band, vctrl)]: each N's band at the preset
    and at its lock point (bench/tuning.py's rule)."""
    vpre = round(tuning.preset_vctrl("ring", out), 6)
    runs = [(b, vc) for b in range(16) for vc in (0.3, vpre, 1.5)]
    f = {k: v[0] for k, v in tuning.simulate(runs, vdd, out, "ends").items()}
    chosen = tuning.choose_bands(f, vpre)
    for n in tuning.RATIOS:
        if n not in chosen:
            fail("no band holds %.2f GHz (N = %d): no fit at its lock point" % (n * tuning.FREF / 1e9, n))
    vlock = tuning.lock_points(chosen, f, vdd, out, "lock")
    pts = []
    for n in tuning.RATIOS:
        pts += [(n, chosen[n], vpre), (n, chosen[n], vlock[n])]
    return vpre, pts


def main():
    out = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    os.makedirs(out, exist_ok=True)
    vpre, pts = fit_points(out, vdd)
    print("vctrl_preset_v = %.4f" % vpre)
    for k, (n, band, vc) in enumerate(pts):
        print("fit_n = %d" % n)
        print("fit_band = %d" % band)
        print("fit_vctrl_v = %.4f" % vc)
        fit(out, vdd, band, vc, "ring%d" % k)


def fit(out, vdd, band, vctrl, tag):
    """One fit (op, ac, tran) of band at vctrl; prints its figures."""
    for f in ("%s_ac.txt" % tag, "%s_tran.txt" % tag):
        p = os.path.join(out, f)
        if os.path.exists(p):
            os.remove(p)
    spicerun.ngspice("ring", out, tag, deck(vdd, band, vctrl, tag))
    try:
        fa, ac, _ = waves.read_wrdata(os.path.join(out, "%s_ac.txt" % tag), nvec=2, min_rows=10)
        t, d, _ = waves.read_wrdata(os.path.join(out, "%s_tran.txt" % tag), nvec=3, min_rows=10)
    except ValueError as e:
        fail(str(e))

    # ---- AC fit of the loaded stage ----
    f, hm, hp = fa, ac[:, 0], ac[:, 1]
    a0 = hm[0]
    if not a0 > 0:
        fail("no AC gain")
    below = np.where(hm < a0 / np.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        fail("no 3 dB point in the AC sweep")
    j = below[0]
    x0, x1 = np.log(f[j - 1]), np.log(f[j])
    y0, y1 = 20 * np.log10(hm[j - 1]), 20 * np.log10(hm[j])
    yt = 20 * np.log10(a0 / np.sqrt(2))
    bw = float(np.exp(x0 + (yt - y0) * (x1 - x0) / (y1 - y0)))
    # phase past inversion: hp starts near +-180; lag relative to the DC phase
    lag = hp[0] - hp
    k = np.where(lag >= 60)[0]
    f60 = None
    if len(k) and k[0] > 0:
        i = k[0]
        f60 = float(np.exp(np.log(f[i - 1]) + (60 - lag[i - 1]) * (np.log(f[i]) - np.log(f[i - 1]))
                           / (lag[i] - lag[i - 1])))
    f_pred = np.sqrt(3) * bw

    # ---- transient of the ring ----
    v = [d[:, 0], d[:, 1], d[:, 2]]
    c = [waves.crossings(t, x) for x in v]
    if len(c[0]) < NCYC + 5:
        fail("the ring did not oscillate (%d rising crossings on pair 1)" % len(c[0]))
    last = c[0][-(NCYC + 1):]
    period = (last[-1] - last[0]) / NCYC
    f_tran = 1.0 / period
    # settled? the period over the previous NCYC cycles must agree within 0.5%
    prev = c[0][-(2 * NCYC + 1):-NCYC]
    if len(prev) == NCYC + 1:
        p2 = (prev[-1] - prev[0]) / NCYC
        if abs(p2 - period) / period > 0.005:
            fail("the ring had not settled: period %.4g s then %.4g s" % (p2, period))
    # lag of pair b after pair a from rising and from falling crossings, averaged: a small
    # differential offset (thermal memory of the start-up kick) moves the two oppositely
    falls = [waves.crossings(t, x, rising=False) for x in v]
    phases = []
    for a, b in ((0, 1), (1, 2), (2, 0)):
        lags = []
        for cr in (c, falls):
            for x in cr[a][-(NCYC + 1):-1]:
                nxt = cr[b][cr[b] > x]
                if len(nxt):
                    lags.append((nxt[0] - x) / period * 360.0)
        if not lags:
            fail("no phase between pairs %d and %d" % (a + 1, b + 1))
        lagm = float(np.mean(lags)) % 360.0
        phases.append(min(lagm, 360.0 - lagm))
    sel = t >= last[0]
    amp = (v[0][sel].max() - v[0][sel].min()) / 2

    print("stage_gain = %.4f" % a0)
    print("startup_margin = %.4f" % ((a0 / 2) ** 3))
    for p in phases:
        print("phase_deg = %.2f" % p)
    print("predict_err_pct = %.3f" % (abs(f_pred - f_tran) / f_tran * 100))
    print("f_pred_ghz = %.4f" % (f_pred / 1e9))
    print("f_tran_ghz = %.4f" % (f_tran / 1e9))
    print("bw_ghz = %.4f" % (bw / 1e9))
    if f60 is not None:
        print("f_phase60_ghz = %.4f" % (f60 / 1e9))
    print("amp_v = %.4f" % amp)


if __name__ == "__main__":
    main()
