#!/usr/bin/env python3
# ==========================================================================================
# ring.py  Ring bench: loaded stage fit and ring prediction
# ==========================================================================================
"""Ring bench (tusring).

The ring runs where each of its three stages lags 60 deg past inversion. The bench reads that
frequency from the AC response of one loaded stage (f_pred_ghz) and compares it with the
transient ring (f_tran_ghz, predict_err_pct). For a single-pole stage it equals sqrt(3) f3dB,
which is printed as f_onepole_ghz but is not the prediction. Each varactor slice hangs on its
node through a coupling capacitor held by a 68 kohm bias resistor, so above about 100 MHz the
slices add a loss of 3 to 5 % of the load's conductance that A0, read at 1 MHz, does not see.
The 3 dB point then reads low, the 60 deg point high, and sqrt(3) f3dB falls 9 to 10 % short
of the ring. The ring still runs 2 to 5 % above the phase condition, and about 5 % above it
with no varactor. That rest is the large swing: driven at the ring's amplitude and frequency,
a stage lags 1 to 1.5 deg less than its AC response says, and near 60 deg the lag moves only
about 0.23 deg per percent of frequency.

Each fit is two ngspice runs of spice/ring_vco.sp with the IP's taps: op and AC of a
broken-out chain of four stages loaded as a ring pair, and a transient of the ring. Fits are
made for N = 24, 28 and 32 in the band code (half steps, 0 to 31) chosen as bench/tuning.py
chooses it, at the preset vctrl and at the lock point. A failed simulation, a target no code
holds and a missing figure all exit non-zero with the reason. Importing this file runs nothing.
"""
import os

import numpy as np

import spicerun
import tuning
import waves

# ---- Run settings ----
TSTEP  = 5e-12    # >= 60 points a cycle up to 3.3 GHz
TSTOP  = 14e-9    # start-up plus >= 20 cycles
NCYC   = 10       # cycles measured at the end
STAGES = 3
SETTLE = 0.005    # period change allowed between the last two NCYC windows


def fail(msg):
    spicerun.fail("ring", msg)


def env(name):
    return spicerun.env("ring", name)


# ==========================================================================================
# Stage fit and prediction
# ==========================================================================================
def _sweep(f, *columns):
    """f and columns as float arrays of one length; ValueError on a bad sweep."""
    f = np.asarray(f, dtype=float)
    cols = [np.asarray(c, dtype=float) for c in columns]
    if f.ndim != 1 or len(f) < 3:
        raise ValueError("the AC sweep holds fewer than 3 points")
    for c in cols:
        if c.shape != f.shape:
            raise ValueError("the AC sweep's columns differ in length (%d, %d)" % (len(f), len(c)))
    if not all(np.all(np.isfinite(x)) for x in [f] + cols):
        raise ValueError("the AC sweep holds a value that is not finite")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError("the AC sweep's frequencies do not rise from above 0")
    return [f] + cols


def _log_interp(f, y, i, target):
    """The frequency between points i-1 and i where y reaches target, linear in log f."""
    x0, x1 = np.log(f[i - 1]), np.log(f[i])
    return float(np.exp(x0 + (target - y[i - 1]) * (x1 - x0) / (y[i] - y[i - 1])))


def stage_gain_bandwidth(f, mag):
    """A0 (|H| at the sweep's first point) and f3dB (the first fall to A0/sqrt(2), linear in
    log f and dB)."""
    f, mag = _sweep(f, mag)
    if np.any(mag <= 0):
        raise ValueError("the AC magnitude is not positive")
    a0 = float(mag[0])
    below = np.nonzero(mag < a0 / np.sqrt(2))[0]
    if len(below) == 0:
        raise ValueError("no 3 dB point in the AC sweep")
    db = 20 * np.log10(mag)
    return a0, _log_interp(f, db, below[0], 20 * np.log10(a0 / np.sqrt(2)))


def phase_lag(phase_deg):
    """Lag past inversion, deg: the phase's fall from its first point, unwrapped."""
    p = np.degrees(np.unwrap(np.radians(np.asarray(phase_deg, dtype=float))))
    return p[0] - p


def ring_frequency(f, phase_deg, stages=STAGES):
    """The frequency at which an inverting stage lags 180/stages deg past inversion, so that
    the ring of identical stages closes its phase."""
    f, phase = _sweep(f, phase_deg)
    if stages < 3 or stages % 2 == 0:
        raise ValueError("a ring needs an odd number of stages, at least 3 (%r)" % stages)
    target = 180.0 / stages
    lag = phase_lag(phase)
    past = np.nonzero(lag >= target)[0]
    if len(past) == 0:
        raise ValueError("the stage never lags %.0f deg past inversion" % target)
    if past[0] == 0:
        raise ValueError("the stage lags %.0f deg at the sweep's first point" % target)
    return _log_interp(f, lag, past[0], target)


def stage_gain_at(f, mag, f_at):
    """|H| at f_at, linear in log f and dB."""
    f, mag = _sweep(f, mag)
    if not f[0] <= f_at <= f[-1]:
        raise ValueError("%.4g Hz lies outside the AC sweep" % f_at)
    return float(10 ** (np.interp(np.log(f_at), np.log(f), 20 * np.log10(mag)) / 20))


def predict(f, mag, phase_deg, stages=STAGES):
    """Fit of the loaded stage and the ring it predicts, as a dict: a0, f3db, f_onepole
    (sqrt(3) f3dB), f_pred (ring_frequency), gain_at_pred (|H| there), startup ((A0/2)^3)."""
    a0, f3db = stage_gain_bandwidth(f, mag)
    f_pred = ring_frequency(f, phase_deg, stages)
    return {"a0": a0, "f3db": f3db, "f_onepole": np.sqrt(3) * f3db, "f_pred": f_pred,
            "gain_at_pred": stage_gain_at(f, mag, f_pred), "startup": (a0 / 2) ** 3}


def error_pct(f_pred, f_tran):
    """|f_pred - f_tran| in % of f_tran."""
    if not (np.isfinite(f_pred) and np.isfinite(f_tran) and f_pred > 0 and f_tran > 0):
        raise ValueError("frequencies must be finite and positive (%r, %r)" % (f_pred, f_tran))
    return abs(f_pred - f_tran) / f_tran * 100.0


# ==========================================================================================
# Transient of the ring
# ==========================================================================================
def fold_phase(lag_deg):
    """A lag between neighbours folded to 0..180 deg (240 after reads 120 before)."""
    lag = float(lag_deg) % 360.0
    return min(lag, 360.0 - lag)


def ring_transient(t, pairs, ncyc=NCYC, settle=SETTLE):
    """Frequency, node phases and amplitude of a ring from its node pairs' differential
    voltages (pairs[k] is pair k+1). The period is taken over the last ncyc rising crossings
    of pair 1 and must agree within settle with the ncyc cycles before. Each phase is the lag
    of the next pair's crossing after a pair's, rising and falling averaged, folded to 0..180
    deg. A differential offset moves the rising and falling crossings oppositely, so the
    average cancels it. Returns (f_tran, [phase 1-2, 2-3, 3-1], amplitude of pair 1)."""
    t = np.asarray(t, dtype=float)
    v = [np.asarray(x, dtype=float) for x in pairs]
    if len(v) < 2 or any(x.shape != t.shape for x in v):
        raise ValueError("the transient needs at least two node pairs as long as its time")
    if not all(np.all(np.isfinite(x)) for x in [t] + v) or np.any(np.diff(t) <= 0):
        raise ValueError("the transient's time does not rise or holds a value that is not finite")
    rise = [waves.crossings(t, x) for x in v]
    fall = [waves.crossings(t, x, rising=False) for x in v]
    if len(rise[0]) < 2 * ncyc + 1:
        raise ValueError("the ring did not oscillate (%d rising crossings on pair 1, %d needed)"
                         % (len(rise[0]), 2 * ncyc + 1))

    # period, settled
    last = rise[0][-(ncyc + 1):]
    prev = rise[0][-(2 * ncyc + 1):-ncyc]
    period = (last[-1] - last[0]) / ncyc
    before = (prev[-1] - prev[0]) / ncyc
    if abs(before - period) / period > settle:
        raise ValueError("the ring had not settled: period %.4g s then %.4g s" % (before, period))

    # lag of each pair after the one before
    phases = []
    for a in range(len(v)):
        b = (a + 1) % len(v)
        lags = []
        for cross in (rise, fall):
            for x in cross[a][-(ncyc + 1):-1]:
                later = cross[b][cross[b] > x]
                if len(later):
                    lags.append((later[0] - x) / period * 360.0)
        if len(lags) < ncyc:
            raise ValueError("no phase between pairs %d and %d" % (a + 1, b + 1))
        phases.append(fold_phase(np.mean(lags)))

    window = t >= last[0]
    amp = (v[0][window].max() - v[0][window].min()) / 2
    return 1.0 / period, phases, float(amp)


# ==========================================================================================
# Bench
# ==========================================================================================
def deck(vdd, code, vctrl, tag, analysis):
    """The ring with the IP's taps, band code (in half steps) and vctrl set; analysis "ac" adds
    the broken-out chain and runs op and AC, "tran" runs the ring's transient. The chain only reads the
    ring (a B source on pair 3), so the transient leaves it out, which takes about two thirds
    off each fit's time."""
    ring_vco = os.path.abspath("spice/ring_vco.sp")
    bits = [vdd * b for b in tuning.code_bits(code)]
    chain = []
    nodes = ["ai", "a", "b", "c", "d"]
    for k in range(1, 5):
        i, o = nodes[k - 1], nodes[k]
        chain.append("Ib%d vdd ibc%d dc 100u" % (k, k))
        chain.append("XC%d vdd 0 %sp %sn %sp %sn vctrl ibc%d ring_stage" % (k, i, i, o, o, k))
        chain.append("XK%d vdd 0 %sp %sn b0 b1 b2 b3 bh cap_bank" % (k, o, o))
        chain.append("XD%d vdd 0 %sp %sn ring_tap iso=1 div=1" % (k, o, o))
    lines = [
        "* ring bench: %s, code %d, vctrl %.4f V" % (
            "broken-out loaded stage (ac)" if analysis == "ac" else "the ring (tran)", code, vctrl),
        '.include "%s"' % env("SIGNOFF_HEADER"),
        '.include "%s"' % env("SIGNOFF_NETLIST"),
        '.include "%s"' % ring_vco,
        "* 1 Gohm from every node to ground: the operating point with the IP's taps failed at",
        "* fast_cold without it (the model bench's ring deck); 1 nA at 1 V moves no figure",
        ".option rshunt=1e9",
        "Vdd vdd 0 dc {vdd}",
        "Vc vctrl 0 dc %.6f" % vctrl,
    ] + ["Vb%d b%d 0 dc %g" % (k, k, bits[k]) for k in range(4)] + ["Vbh bh 0 dc %g" % bits[4]] + [
        "* the ring: 300 uA into ring_vco's ib (three stage pins of 100 uA), loaded as in",
        "* spice/tusring.sp: iso_buf and cml_div2 on pair 1, out_buf and a follower dummy on",
        "* pair 2, both dummies on pair 3 (ring_tap); each tap's ib an ideal 100 uA, iso_buf's",
        "* outputs into 90 fF (the sampler's switches), cml_div2's into 10 fF (the next",
        "* divider's followers), out_buf's into 200 fF a side (the link's clock driver)",
        "Ibr vdd ib dc 300u",
        "XR vdd 0 vctrl b0 b1 b2 b3 bh ib o1p o1n o2p o2n o3p o3n ring_vco",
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
    ]
    if analysis == "ac":
        lines += [
            "* broken-out chain: stage 1 driven at the ring's common mode, each output pair loaded",
            "* as ring pair 3 (its bank and both dummy taps: the ring's pairs carry equal loads)",
            "Bcm cm 0 v=(v(o3p)+v(o3n))/2",
            "Vtp aip cm dc 0 ac 0.5",
            "Etn ain cm aip cm -1",
        ] + chain + [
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
        ]
    elif analysis == "tran":
        lines += [
            ".ic v(o1p)={vdd-0.05} v(o1n)={vdd-0.45}",
            ".control",
            "set wr_singlescale",
            "tran %g %g 0 %g" % (TSTEP, TSTOP, TSTEP),
            "wrdata %s_tran.txt v(o1p)-v(o1n) v(o2p)-v(o2n) v(o3p)-v(o3n)" % tag,
        ]
    else:
        raise ValueError("analysis %r is neither ac nor tran" % analysis)
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def fit_points(out, vdd):
    """The preset vctrl and the fits' points [(N, code, vctrl)]: each N's code at the preset
    and at its lock point. The code is the one nearest N * fref at the preset among the 32
    (bench/tuning.py's rule, which also asks that the code's linear span hold the target): the
    even codes first, then for each N the odd code beside the nearest even one on the target's
    side. Each code's ends and preset come from one staircase a code, the preset first so
    that it settles from the operating point."""
    vpre = round(tuning.preset_vctrl("ring", out), 6)
    levels = (vpre, 0.3, 1.5)
    f = {k: v[0] for k, v in tuning.sweep(list(range(0, tuning.CODES, 2)), levels, vdd, out,
                                          "ends").items()}
    odd = set()
    for n, c in tuning.choose_bands(f, vpre).items():
        side = 1 if f[(c, vpre)] > n * tuning.FREF else -1
        if 0 <= c + side < tuning.CODES:
            odd.add(c + side)
    if odd:
        f.update({k: v[0] for k, v in tuning.sweep(sorted(odd), levels, vdd, out,
                                                   "ends").items()})
    chosen = tuning.choose_bands(f, vpre)
    for n in tuning.RATIOS:
        c = chosen.get(n)
        if c is None or not f[(c, 0.3)] <= n * tuning.FREF <= f[(c, 1.5)]:
            fail("no code holds %.2f GHz (N = %d): no fit at its lock point"
                 % (n * tuning.FREF / 1e9, n))
    vlock = tuning.lock_points(chosen, f, vdd, out, "lock")
    pts = []
    for n in tuning.RATIOS:
        pts += [(n, chosen[n], vpre), (n, chosen[n], vlock[n])]
    return vpre, pts


def fit(out, vdd, code, vctrl, tag):
    """One fit (op and ac, then tran) of a code at vctrl; prints its figures."""
    for name in ("%s_ac.txt" % tag, "%s_tran.txt" % tag):
        path = os.path.join(out, name)
        if os.path.exists(path):
            os.remove(path)
    spicerun.ngspice("ring", out, tag + "_ac", deck(vdd, code, vctrl, tag, "ac"))
    spicerun.ngspice("ring", out, tag, deck(vdd, code, vctrl, tag, "tran"))
    try:
        f, ac, _ = waves.read_wrdata(os.path.join(out, "%s_ac.txt" % tag), nvec=2, min_rows=10)
        t, d, _ = waves.read_wrdata(os.path.join(out, "%s_tran.txt" % tag), nvec=3, min_rows=10)
        stage = predict(f, ac[:, 0], ac[:, 1])
        f_tran, phases, amp = ring_transient(t, [d[:, 0], d[:, 1], d[:, 2]])
        err = error_pct(stage["f_pred"], f_tran)
    except ValueError as e:
        fail("%s: %s" % (tag, e))

    print("stage_gain = %.4f" % stage["a0"])
    print("startup_margin = %.4f" % stage["startup"])
    for p in phases:
        print("phase_deg = %.2f" % p)
    print("predict_err_pct = %.3f" % err)
    print("f_pred_ghz = %.4f" % (stage["f_pred"] / 1e9))
    print("f_tran_ghz = %.4f" % (f_tran / 1e9))
    print("f_onepole_ghz = %.4f" % (stage["f_onepole"] / 1e9))
    print("bw_ghz = %.4f" % (stage["f3db"] / 1e9))
    print("gain_at_pred = %.4f" % stage["gain_at_pred"])
    print("amp_v = %.4f" % amp)


def main():
    tuning.BENCH = "ring"
    tuning.RING_BIAS = "ideal"
    out = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    os.makedirs(out, exist_ok=True)
    tuning.measure_top(vdd, out)
    vpre, pts = fit_points(out, vdd)
    print("vctrl_preset_v = %.4f" % vpre)
    for k, (n, code, vc) in enumerate(pts):
        print("fit_n = %d" % n)
        print("fit_band = %d" % code)
        print("fit_vctrl_v = %.4f" % vc)
        fit(out, vdd, code, vc, "ring%d" % k)


if __name__ == "__main__":
    main()
