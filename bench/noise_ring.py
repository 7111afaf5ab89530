#!/usr/bin/env python3
"""The noise bench's measurements at the corner: the ring's impulse sensitivity and its noise
sources, and iso_buf's noise (the model bench imports this file; importing runs nothing).

measure(folder, band, vctrl, fvco) runs the plain decks of this folder at the corner
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (model_blocks.run, into $SIGNOFF_DIR, which must
be folder) and returns a dict (model/noise.py's budget() takes it):
  df/dib   the same deck without kicks first, ring A's ib 3% above R's: the ring's own
           frequency (the kicks' spacing) and its sensitivity to the bias line, dfdi_ib (Hz/A)
  ISF      bench/noise_isf.sp: ring_vco with the IP's taps in the given band at the given
           vctrl, trap, 200 steps a cycle; NK kicks of QA (1 fC) into node o1p, each at a
           different phase, MSP cycles apart, beside an unkicked copy; two more of QB
           (0.5 fC) near the first two kicks' phases. The phase each kick leaves (its
           crossings against the copy's, once settled) over its charge is Gamma(x), rad/C,
           x the phase in cycles from a rising zero of o1p - o1n. A Fourier series of NHARM
           harmonics is fitted to the QA kicks; the QB kicks are checked against it
           (lin_pct). Gamma_rms and Gamma_dc are also given normalised, Hajimiri and Lee's
           way for rings, by q_max = C_node V_swing: C_node from the kick's own voltage step
           (QA over the peak of the kicked node less the copy's), V_swing o1p's peak-to-peak.
           The other five nodes' Gamma is o1p's shifted by the node's lag behind o1p (the
           ring's symmetry: equal stages, the taps balanced by dummies).
  sources  the frozen ring (bench/noise_frozen.sp) at NBIAS phases of the copy's last cycle:
           the six ring nodes held at their voltages there; bench/noise_src.sp: .noise (KLU
           off) of sum_j Gamma_j(x) i_j (ug: the phase's rate, every correlation between
           nodes kept) and an AC run of ug against a current into ib (the stages' shared bias
           line): the sign of the slow noise's effect over the cycle.
  iso_buf  bench/noise_iso.sp: iso_buf balanced at the ring's common mode, its differential
           output noise (into the sampler's 90 fF a side) integrated from 1 MHz to 20 GHz:
           the variance the sampler holds of it.
  ladder   each stage's varactor ladder, whose current noise moves the slices' taps, at the
           given lock point, in the subfolder ladder. The slope: bench/noise_isf.sp without kicks, DIL into the top of every
           stage's ladder in ring A and -DIL in ring R, gives dfdi_ladder (Hz/A, the three
           ladders stepped together). The noise: bench/noise_ladder.sp with the ring held at
           its common mode, .noise of the mean of one stage's taps from its ladder's own
           devices (ladder_sv, V^2/Hz; ladder_sv_all with every device), and the mean tap's
           response to a current into the ladder's top (ladder_z, ohm at 1 kHz), so that
           ladder_sv / ladder_z^2 is the ladder's current noise (A^2/Hz).
Every figure that can't be read fails the bench (spicerun.fail, through model_blocks.fail).

Stand-alone, inside a run folder made by signoff (its environment set by hand from its
command log and header): python3 bench/noise_ring.py BAND VCTRL [FVCO] prints the figures
and writes noise_meas.json into $SIGNOFF_DIR, which model/noise.py reads.
"""
import json
import os
import sys
import time

import numpy as np

import model_blocks as mb
import waves

IB = 300e-6        # the ring's bias current into ib (bench/model_ring_sub.sp)
DIB = 0.03         # ring A's larger ib in the frequency pre-run: df/dib (typ: -0.10 df/f per dI/I)
NK = 20            # kicks of QA across the cycle (20 to 50 resolve the ISF)
MSP = 4            # whole cycles between kicks: the shift settled to 0.05% of itself in 3 (typ trial)
QA = 1e-15         # C: about 7.5 mV on o1p's ~134 fF, 5% of its swing
QB = 0.5e-15       # C: the linearity check
TSET = 3e-9        # start-up before the first kick
NHARM = 6          # harmonics of the fitted Gamma (13 terms on 20 kicks)
NBIAS = 12         # bias points of the cycle for .noise of the weighted sum (the budget's)
NODES = ("1p", "1n", "2p", "2n", "3p", "3n")
SETTLE_MAX = 0.02  # largest change of a kick's shift over its last cycle before the next, as a share of the largest shift
DRIFT_MAX = 0.02e-12  # s: the two copies' crossings before the first kick (round-off: 0.003 ps at typ; a kick moves ~1 ps)
LIN_MAX = 0.05     # largest departure of the QB kicks from the QA fit, as a share of max |Gamma|
DIL = 1e-6         # A into each ladder's top, either way (about 2% of its 50 uA): the slope run
DIL_MIN_HZ = 1e5   # the slope run's two rings must be further apart than this


def fail(msg):
    mb.fail("noise: " + msg)


def fourier(x, y, nh):
    return mb.fourier(x, y, nh)


def fseries(c, x):
    return mb.fseries(c, x)


def isf(band, vctrl, fvco):
    """Run bench/noise_isf.sp and fit Gamma: returns the dict described in the docstring."""
    # the ring's own frequency first (no kicks, 10 cycles past the start-up): the kicks must
    # step through the cycle at the ring's frequency, which is fvco only within the lock
    # point's error (1.4% with the tuning bench's lock point at typ stepped them 0.006 cycle
    # a kick instead of 0.05: doc/notes/noise-isf-kick-phases.md)
    mb.run("noise_isf_f", "noise_isf", {"band": band, "vc": "%.5f" % vctrl, "fvco": "%.6g" % fvco,
                                        "qa": 0, "qb": 0, "nk": 1, "tset": "%g" % TSET,
                                        "iba": "%g" % (IB * (1 + DIB)),
                                        "tstop": "%g" % (TSET + 12 / fvco)})
    t, v = mb.read("noise_isf.dat", 9)
    fr = []
    for col in (0, 1):
        rr = waves.crossings(t, v[:, col])
        rr = rr[rr > TSET]
        if len(rr) < 8:
            fail("the ring did not oscillate after %.3g ns (%d crossings)" % (TSET * 1e9, len(rr)))
        fr.append(1.0 / float(np.mean(np.diff(rr[-6:]))))
    f_pre = fr[0]
    dfdi = (fr[1] - fr[0]) / (IB * DIB)          # Hz/A: ring A ran with ib larger by DIB
    tstep = 1.0 / (200 * f_pre)
    tsp = (MSP + 1.0 / NK) / f_pre
    mb.run("noise_isf", "noise_isf", {"band": band, "vc": "%.5f" % vctrl, "fvco": "%.6g" % f_pre,
                                      "qa": "%g" % QA, "qb": "%g" % QB, "nk": NK, "msp": MSP,
                                      "tset": "%g" % TSET})
    t, v = mb.read("noise_isf.dat", 9)
    dr, da, dar = v[:, 0], v[:, 1], v[:, 2]
    nodes = v[:, 3:9]
    rr = waves.crossings(t, dr)
    ra = waves.crossings(t, da)
    if len(rr) < (NK + 2) * 3 or len(ra) < (NK + 2) * 3:
        fail("the ring did not oscillate through the kicks (%d and %d crossings)" % (len(rr), len(ra)))
    # pair each of A's crossings with the copy's nearest
    j = np.clip(np.searchsorted(rr, ra), 1, len(rr) - 1)
    j = np.where(np.abs(rr[j - 1] - ra) < np.abs(rr[j] - ra), j - 1, j)
    dt = ra - rr[j]
    per = float(np.mean(np.diff(rr[-2 * MSP:])))
    f = 1.0 / per
    if np.abs(dt).max() > 0.25 * per:
        fail("the kicked ring's crossings wander %.1f ps from the copy's" % (np.abs(dt).max() * 1e12))
    starts = TSET + np.arange(NK + 2) * tsp               # each kick's start
    centres = starts + 2 * tstep                          # 1-step edge, 2-step flat top
    charge = np.r_[np.full(NK, QA), np.full(2, QB)]
    before = ra < starts[0]
    drift = float(np.abs(dt[before]).max())
    if drift > DRIFT_MAX:
        fail("the kicked ring left the copy before the first kick (%.3g ps)" % (np.abs(dt[before]).max() * 1e12))
    shift, settle, x = [], [], []
    prev = 0.0
    for k in range(NK + 2):
        end = starts[k + 1] if k + 1 < NK + 2 else t[-1]
        sel = np.nonzero((ra > centres[k]) & (ra < end))[0]
        if len(sel) < 3:
            fail("kick %d: %d crossings before the next, not 3" % (k, len(sel)))
        last2 = dt[sel[-2:]]
        d = float(last2.mean())
        shift.append(-2 * np.pi * f * (d - prev))              # a later crossing: phase lost
        settle.append(abs(last2[1] - last2[0]))
        prev = d
        # the kick's phase on the kicked ring's own cycle: its last crossing before the kick
        # (the copy's lags it by the phase the earlier kicks left, up to ~0.005 cycle by the
        # last kick, which moved the late kicks along the steep part of Gamma: design note
        # "Noise: the kick phases read on the copy's cycle")
        c = ra[ra < centres[k]]
        if not len(c):
            fail("kick %d: no crossing of the kicked ring before it" % k)
        x.append(np.mod((centres[k] - c[-1]) * f, 1.0))
    shift, x = np.array(shift), np.array(x)
    gam = shift / charge                                        # rad/C
    settle = np.array(settle) * 2 * np.pi * f / np.abs(shift).max()
    if settle.max() > SETTLE_MAX:
        fail("a kick's phase had not settled by the next: its last cycle moved it by %.1f%%"
             % (max(settle) * 100))
    coef = fourier(x[:NK], gam[:NK], NHARM)
    fit_pct = float(np.abs(gam[:NK] - fseries(coef, x[:NK])).max() / np.abs(gam).max() * 100)
    lin_pct = float(np.abs(gam[NK:] - fseries(coef, x[NK:])).max() / np.abs(gam).max() * 100)
    if lin_pct > LIN_MAX * 100:
        fail("the %.2g fC kicks depart %.1f%% from the %.2g fC kicks' Gamma: not linear"
             % (QB * 1e15, lin_pct, QA * 1e15))
    # node capacitance from the first kick's step, and o1p's swing over the copy's last cycle
    m = (t > starts[0]) & (t < starts[0] + 4 * tstep + 2e-12)
    dv = float(np.abs(dar[m]).max())
    cnode = QA / dv
    last = (t > rr[-2]) & (t <= rr[-1])
    vsw = float(nodes[last, 0].max() - nodes[last, 0].min())
    qmax = cnode * vsw
    grid = np.linspace(0, 1, 2000, endpoint=False)
    g = fseries(coef, grid)
    # lag of each node behind o1p (cycles): rising crossings of each node through its mean
    lag = []
    two = (t > rr[-3]) & (t <= rr[-1])
    t1 = waves.crossings(t[two], nodes[two, 0], nodes[last, 0].mean())
    for i in range(6):
        ci = waves.crossings(t[two], nodes[two, i], nodes[last, i].mean())
        if not len(t1) or not len(ci):
            fail("node o%s does not cross its mean in the copy's last two cycles" % NODES[i])
        lag.append(float(np.mod((ci[0] - t1[0]) * f, 1.0)))
    # bias points: NBIAS phases of the copy's last cycle, x from its rising zero of o1p - o1n
    xb = np.arange(NBIAS) / NBIAS
    tb = rr[-2] + xb * per
    vb = np.array([[float(np.interp(tt, t, nodes[:, i])) for i in range(6)] for tt in tb])
    if np.diff(np.sort(x[:NK])).max() > 2.5 / NK or 1 - x[:NK].max() + x[:NK].min() > 2.5 / NK:
        fail("the kicks left a gap of more than %.3f cycle in the cycle" % (2.5 / NK))
    return {"f": f, "f_pre": f_pre, "dfdi_ib": dfdi, "x_kick": x.tolist(), "gamma_kick": gam.tolist(), "q_kick": charge.tolist(),
            "coef": coef.tolist(), "fit_pct": fit_pct, "lin_pct": lin_pct,
            "settle_pct": float(max(settle) * 100), "drift_ps": drift * 1e12, "cnode": cnode, "vswing": vsw, "qmax": qmax,
            "gamma_rms_c": float(np.sqrt(np.mean(g ** 2))), "gamma_dc_c": float(coef[0]),
            "gamma_rms": float(np.sqrt(np.mean(g ** 2)) * qmax), "gamma_dc": float(coef[0] * qmax),
            "lag": lag, "x_bias": xb.tolist(), "v_bias": vb.tolist(),
            "vcm": float(nodes[last, 0:2].mean())}


def gamma_node(meas, i, x):
    """Gamma (rad/C) of node NODES[i] at phase x (cycles): o1p's shifted by the node's lag."""
    return fseries(np.array(meas["coef"]), np.asarray(x, dtype=float) - meas["lag"][i])


def spectrum(name):
    folder = mb.corner()[0]
    try:
        fr, s, _ = waves.read_wrdata(os.path.join(folder, name), nvec=1, min_rows=10)
    except ValueError as e:
        fail(str(e))
    if not np.all(np.isfinite(s)) or np.any(s[:, 0] <= 0):
        fail("%s holds a density that is not positive (a negative thermal noise?)" % name)
    return fr, s[:, 0] ** 2


def sources(band, vctrl, m):
    """.noise at the bias points: fills m with freq (Hz), s_ug (NBIAS x nf, (rad/s)^2/Hz: the
    phase rate's density at that phase), g_ib (NBIAS, rad/s per A: the phase's rate per
    current into ib at 1 kHz)."""
    gmax = float(np.abs(np.array(m["gamma_kick"])).max())
    s_ug, g_ib, freq = [], [], None
    for k, (x, v) in enumerate(zip(m["x_bias"], m["v_bias"])):
        p = {"band": band, "vc": "%.5f" % vctrl}
        for i, nd in enumerate(NODES):
            p["v" + nd] = "%.6f" % v[i]
            p["g" + nd] = "%.6f" % (float(gamma_node(m, i, x)) / gmax)
        mb.run("noise_src", "noise_src", p)
        try:
            _, gi, _ = waves.read_wrdata(os.path.join(mb.corner()[0], "noise_src_gib.dat"),
                                         nvec=2, min_rows=1)
        except ValueError as e:
            fail(str(e))
        g_ib.append(float(gi[0, 0]) * gmax)
        fr, s = spectrum("noise_src_ug.dat")
        if freq is None:
            freq = fr
        elif len(fr) != len(freq) or np.abs(fr / freq - 1).max() > 1e-6:
            fail("bias point %d: .noise swept other frequencies" % k)
        s_ug.append(s * gmax ** 2)
    m["freq"] = freq.tolist()
    m["s_ug"] = np.array(s_ug).tolist()
    m["g_ib"] = g_ib


def iso(vcm):
    """iso_buf's differential output noise: its variance from 1 MHz to 20 GHz (V^2)."""
    log = mb.run("noise_iso", "noise_iso", {"vcm": "%.4f" % vcm})
    for line in log.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) >= 2 and parts[0].lower() == "onoise_total":
            try:
                return float(parts[1]) ** 2
            except ValueError:
                break
    fail("noise_iso: onoise_total not found in its log")


def ladder_point(band, vctrl, fvco, vcm, sub):
    """The varactor ladders at the lock point, run in the subfolder sub: the frequency's slope
    with the three ladders' current (Hz/A), from rings A and R with DIL into every ladder's top
    either way, and one ladder's noise on its taps' mean with the taps' response to its current
    (the keys named in the docstring)."""
    mb.run("noise_ladder_f", "noise_isf", {"band": band, "vc": "%.5f" % vctrl, "fvco": "%.6g" % fvco,
                                           "qa": 0, "qb": 0, "nk": 1, "tset": "%g" % TSET,
                                           "dla": "%g" % DIL, "dlr": "%g" % -DIL,
                                           "tstop": "%g" % (TSET + 12 / fvco)}, sub=sub)
    t, v = mb.read("noise_isf.dat", 9, sub=sub)
    fr = []
    for col in (0, 1):
        rr = waves.crossings(t, v[:, col])
        rr = rr[rr > TSET]
        if len(rr) < 8:
            fail("ladder slope (%s): the ring did not oscillate after %.3g ns (%d crossings)"
                 % (sub, TSET * 1e9, len(rr)))
        fr.append(1.0 / float(np.mean(np.diff(rr[-6:]))))
    if abs(fr[1] - fr[0]) < DIL_MIN_HZ:
        fail("ladder slope (%s): %.3g uA either way moved the ring by %.3g Hz, below %.3g Hz"
             % (sub, DIL * 1e6, fr[1] - fr[0], DIL_MIN_HZ))
    c = "%.6f" % vcm
    mb.run("noise_ladder", "noise_ladder", {"band": band, "vc": "%.5f" % vctrl, "v1p": c, "v1n": c,
                                            "v2p": c, "v2n": c, "v3p": c, "v3n": c}, sub=sub)
    folder = os.path.join(mb.corner()[0], sub)
    try:
        _, z, _ = waves.read_wrdata(os.path.join(folder, "noise_ladder_z.dat"), nvec=2, min_rows=1)
        fq, sv, _ = waves.read_wrdata(os.path.join(folder, "noise_ladder.dat"), nvec=2, min_rows=10)
    except ValueError as e:
        fail(str(e))
    zl = float(np.hypot(z[0, 0], z[0, 1]))
    if not np.isfinite(zl) or zl <= 0:
        fail("ladder (%s): the taps' response to the ladder's current is %r ohm" % (sub, zl))
    if not np.all(np.isfinite(sv)) or np.any(sv <= 0):
        fail("ladder (%s): noise_ladder.dat holds a density that is not positive" % sub)
    return {"dfdi_ladder": (fr[1] - fr[0]) / (2 * DIL), "ladder_f": 0.5 * (fr[0] + fr[1]),
            "ladder_z": zl, "ladder_freq": fq.tolist(), "ladder_sv": sv[:, 0].tolist(),
            "ladder_sv_all": sv[:, 1].tolist()}


def measure(folder, band, vctrl, fvco):
    """The ring's ISF and sources, iso_buf's noise and the ladders at the corner (see the
    docstring)."""
    if os.path.abspath(folder) != os.path.abspath(mb.corner()[0]):
        fail("measure() runs in $SIGNOFF_DIR (%s), not %s" % (mb.corner()[0], folder))
    t0 = time.time()
    m = isf(band, vctrl, fvco)
    m["run_s_isf"] = time.time() - t0
    t1 = time.time()
    sources(band, vctrl, m)
    m["iso_var"] = iso(m["vcm"])
    t2 = time.time()
    m.update(ladder_point(band, vctrl, m["f_pre"], m["vcm"], "ladder"))
    m["run_s_src"] = time.time() - t1
    m["run_s_ladder"] = time.time() - t2
    m.update(band=int(band), vctrl=float(vctrl), fvco=float(fvco),
             corner=os.environ.get("SIGNOFF_CORNER", "?"), temp=float(mb.spicerun.env("model", "SIGNOFF_TEMP")))
    return m


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        mb.spicerun.fail("noise", "usage: noise_ring.py BAND VCTRL [FVCO]")
    fv = float(sys.argv[3]) if len(sys.argv) == 4 else 3.2e9
    d = mb.corner()[0]
    res = measure(d, int(sys.argv[1]), float(sys.argv[2]), fv)
    with open(os.path.join(d, "noise_meas.json"), "w") as fh:
        json.dump(res, fh)
    for k in ("f", "dfdi_ib", "gamma_rms", "gamma_dc", "gamma_rms_c", "cnode", "vswing", "fit_pct", "lin_pct",
              "settle_pct", "iso_var", "dfdi_ladder", "ladder_z", "run_s_isf", "run_s_src", "run_s_ladder"):
        print("%s = %.5g" % (k, res[k]))
