# ============================================================================
# noise.py   Ring phase noise and loop jitter budget
# ============================================================================
"""The noise budget: the ring's measured impulse sensitivity and sources into its free-running
phase noise, the loop's in-band sources, both through the closed loop, integrated into jitter.

budget(meas, loop_params, extra) takes the ring's measurement (bench/noise_ring.py's
measure()), the loop's parameters for N = 32 at the lock point (model/loop_lin.py's params())
and extra, a dict with every key below (none has a default):
  n           the division ratio (32)
  cmp_kick_v  the comparator's bang-bang kick on the hold nodes, V a cycle (0 once removed)
  tp          the pulser's pulse width Tp (s, the model bench's pulse_width)
  folder      where phase_noise.csv is written
  run         the run that made the figures (command, corner, date), for the CSV's header
It returns a dict: jitter_ps (10 kHz to 100 MHz at the ring's frequency), jitter_no_ladder_ps
(the same without the varactor ladders), share_ps (each source's own jitter, ps), l1m_free_dbc
(the free ring's L at 1 MHz), l1m_white_dbc (its white part alone), l1m_bound_dbc and
jitter_bound_ps (the same with the slow noise at its bound), rho, corner_hz (the free ring's
1/f^3 corner, None when its slow part stays below the white floor from 10 kHz up), gamma_rms,
gamma_dc (normalised by q_max), f_ring, l1m_ladder_dbc (the varactor ladders' L at 1 MHz on
the free ring), ladder_hz_rthz (their frequency noise at 100 kHz); and writes phase_noise.csv
(f, then L of each source and the total, dBc/Hz).

The free ring. At each bias point x of the cycle, .noise gave S_ug(x, f), the one-sided
density of sum_j Gamma_j(x) i_j (rad/s): the phase's rate there, each node's short-circuit
current weighted by its impulse sensitivity (Hajimiri and Lee: phi' = sum_j Gamma_j i_j for
small currents). Its white part is flat from about 300 MHz to 10 GHz, where the cycle's
harmonics take it up: W = mean over x of S_ug(x, fvco), the cyclostationary average (white
noise over the cycle: Gamma times the source's envelope, averaged in power). Below that the
density rises (the 1/f of the HBTs and rppd, and the bias line's noise, whose decoupling
passes it below ~80 MHz): that excess E(x, f) = S_ug(x, f) - S_ug(x, fvco) is slow against
the cycle, so it moves the phase through its cycle average, which powers alone can't sign.
For a source shaped like the bias line's (the tails and their mirror: the slow excess's
makers), E(x) = G(x)^2 S_n with G(x) the phase's rate per ampere into ib at phase x (an AC run
of the frozen ring), while the ring's frequency moves by df/dib per ampere (measured in a
transient: the noise bench's pre-run, ib 3% up); so the acting share of mean_x E is
rho = (2 pi df/dib)^2 / mean_x G^2. The transient counts what the frozen ring can't: slow
bias moves the varactors' bias and the nodes' common mode, and so their capacitance (at typ
the frozen ring alone says df/f = +0.28 dI/I, the transient -0.10). S_phi'(f) = W + rho
mean_x E(x, f); rho = 1 is a bound for sources the frozen ring sees whole (by Cauchy-Schwarz
no slow source of those exceeds mean_x E), given beside it as l1m_bound_dbc and
jitter_bound_ps. S_phi = S_phi' / (2 pi f)^2, L = S_phi / 2.
Not in it: bias_cgm's noise on ib (the bench's ib is an ideal 300 uA, as the model bench's
ring). vctrl's noise (R1) is below, through K_vco, and the ladders' below as a source of its own.

The varactor ladders. Each stage's slices take their gate bias from the taps of an rppd ladder
fed by a PMOS mirror. The frozen ring can't see its noise, which moves the slices' steps and
not a node's current. A ladder's current noise, its own devices' .noise on its taps' mean over
that mean's response to a current into its top (S_v / Z^2), moves the ring by df/dI_L, a third
of the slope measured with the three ladders stepped together. The three are independent, so
S_f = 3 (df/dI_L / 3)^2 S_v / Z^2 (Hz^2/Hz), L = S_f / f^2 / 2, through 1 - H as the ring.

In-band sources, as the loop's linear model has them (model/loop_lin.py: e_k in ring cycles):
  kT/C      the two 74 fF hold capacitors: 2 kT / C_h on the held difference
  iso_buf   its own output noise, integrated (the measurement's iso_var): an upper bound,
            the switch's filtering not taken
  pulser    4 kT gm NF over Tp: charge variance 2 kT gm NF Tp, gm = Qv / Tp, referred to the
            held difference by Qv
  cmp       the comparator's kick, a random sign each cycle: variance cmp_kick_v^2
each a white sequence of variance s^2 (V^2) a sample, referred to the ring's phase by the held
slope (cycles: s / slope_v), whose density is 2 (s / slope_v)^2 / fref (cycles^2/Hz) and
which reaches the output through H. The reference: L_ref + 20 log N through |H|^2. R1: 4 kT R1
in series with C1, on vctrl through C2's share, Kv / (j 2 pi f) into the ring's phase, through
1 - H. The ring's own noise through |1 - H|^2. H = G_c / (1 + G_z): loop_lin's sampled open
loop G_z in the denominator, its continuous-time form G_c = S Qv fref Z(s) Kv / s exp(-s td)
on top (the output phase between samples; loop_lin's closed_loop below the bandwidth).

Imported by bench/model.py; python3 model/noise.py FOLDER runs the budget on FOLDER's
noise_meas.json with the block figures at typ of model/figures/typ.csv (the trial before the
model bench passes its own).
"""
import csv
import json
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_lin  # noqa: E402

KB = 1.380649e-23
C_HOLD = 74e-15       # F, each of ss_sampler's two hold capacitors
L_REF_DBC = -150.0    # dBc/Hz, the 100 MHz reference's phase noise, taken as flat
PULSER_NF = 4.0       # the pulser's output noise over 4 kT gm: R_deg (1) and the follower and
                      # mirror copies that carry its current to iout (about 3 more): estimated,
                      # not measured (a .noise of ss_pulser needs its pulse state held at DC)
F_LO, F_HI = 1e4, 1e8  # the integration band
SOURCES = ("ring", "ladder", "kTC", "iso_buf", "pulser", "R1", "cmp", "ref")


def _interp_loglog(fq, s, f):
    """s(f) by straight lines on log-log axes between the sweep's points fq."""
    return np.exp(np.interp(np.log(f), np.log(fq), np.log(s)))


def free_ring(meas, f, rho=None):
    """The free ring: (L(f) linear, W ((rad/s)^2/Hz), slow(f) ((rad/s)^2/Hz), rho); rho, the
    slow excess's acting share, from the bias line's signed response unless given."""
    fq = np.array(meas["freq"])
    s_ug = np.array(meas["s_ug"])                       # bias points x frequencies
    fc = meas["f"]
    if not fq[0] <= min(F_LO, f.min()) or fq[-1] < fc:
        raise ValueError("the .noise sweep (%.3g to %.3g Hz) does not cover %.3g Hz to the carrier"
                         % (fq[0], fq[-1], f.min()))
    at_c = np.array([_interp_loglog(fq, row, fc) for row in s_ug])
    w = float(at_c.mean())
    exc = np.array([np.maximum(_interp_loglog(fq, row, f) - c, 0.0) for row, c in zip(s_ug, at_c)])
    if rho is None:
        g = np.array(meas["g_ib"])
        rho = float((2 * np.pi * meas["dfdi_ib"]) ** 2 / np.mean(g ** 2))
    slow = rho * exc.mean(axis=0)
    l = (w + slow) / (2 * np.pi * f) ** 2 / 2
    return l, w, slow, rho


def ladder_free(meas, f):
    """The three ladders' phase noise at the free ring (L(f) linear) and their frequency noise
    (Hz^2/Hz)."""
    fq = np.array(meas["ladder_freq"])
    sv = np.array(meas["ladder_sv"])
    if not fq[0] <= f.min() or fq[-1] < f.max():
        raise ValueError("the ladder's .noise sweep (%.3g to %.3g Hz) does not cover %.3g to %.3g Hz"
                         % (fq[0], fq[-1], f.min(), f.max()))
    if not meas["ladder_z"] > 0:
        raise ValueError("the ladder's taps respond %r ohm to its current" % meas["ladder_z"])
    s_i = _interp_loglog(fq, sv, f) / meas["ladder_z"] ** 2
    s_f = 3 * (meas["dfdi_ladder"] / 3) ** 2 * s_i
    return s_f / f ** 2 / 2, s_f


def transfers(p, f):
    """(H, 1 - H) at f for the continuous output phase of the sampled loop: H = G_c / (1 + G_z),
    G_z loop_lin's sampled open loop (periodic in fref), G_c its continuous-time form S Qv fref
    Z(s) Kv / s exp(-s td) (one sample's correction as it reaches the ring between samples).
    Below the bandwidth G_c = G_z and H is loop_lin's closed_loop; it stays continuous through
    fref / 2, where loop_lin's H, a function of z, folds back. Aliasing is left out."""
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    z = 1 / (s * p["c2"] + 1 / (p["r1"] + 1 / (s * p["c1"])))
    g_c = p["slope_v"] * p["qv"] * p["fref"] * z * p["kv"] / s * np.exp(-s * p["td"])
    with np.errstate(divide="ignore", invalid="ignore"):
        h = g_c / (1 + loop_lin.open_loop(p, f))
    h = np.where(np.isfinite(h), h, 0.0)        # at a multiple of fref G_z is infinite: H = 0
    return h, 1 - h


def jitter_ps(l, f, f0):
    """rms jitter (ps) of L(f) (linear, one-sided in f) over the grid f at carrier f0."""
    l, f = np.asarray(l, dtype=float), np.asarray(f, dtype=float)
    if l.ndim != 1 or l.shape != f.shape or len(f) < 2:
        raise ValueError("L(f) %s and f %s are not two vectors of one length" % (l.shape, f.shape))
    if not (np.all(np.isfinite(l)) and np.all(np.isfinite(f))):
        raise ValueError("L(f) or f holds a value that is not finite")
    if np.any(np.diff(f) <= 0) or f[0] < 0:
        raise ValueError("the frequencies do not rise from zero or above")
    if np.any(l < 0):
        raise ValueError("L(f) is negative")
    if not (np.isfinite(f0) and f0 > 0):
        raise ValueError("carrier %r is not positive" % (f0,))
    return float(np.sqrt(2 * np.trapezoid(l, f)) / (2 * np.pi * f0) * 1e12)


def budget(meas, p, extra):
    for k in ("n", "cmp_kick_v", "tp", "folder", "run"):
        if k not in extra:
            raise KeyError("noise budget: extra lacks %r" % k)
    f = np.logspace(np.log10(F_LO), np.log10(F_HI), 801)
    f0 = meas["f"]
    kt = KB * (meas["temp"] + 273.15)
    h, e = transfers(p, f)
    h2, e2 = np.abs(h) ** 2, np.abs(e) ** 2
    fref = p["fref"]
    l_free, w, slow, rho = free_ring(meas, f)
    l_bound = free_ring(meas, f, 1.0)[0]

    def sampled(var_v):
        """L at the output of a white sequence of var_v (V^2) a sample on the held difference."""
        s_cyc = 2 * var_v / p["slope_v"] ** 2 / fref             # cycles^2/Hz, one-sided
        return (2 * np.pi) ** 2 * s_cyc * h2 / 2

    gm = p["qv"] / extra["tp"]
    var_pul = 2 * kt * gm * PULSER_NF * extra["tp"] / p["qv"] ** 2  # held-difference V^2
    s = 2j * np.pi * f
    div = (1 / (s * p["c2"])) / (p["r1"] + 1 / (s * p["c1"]) + 1 / (s * p["c2"]))
    th_r1 = p["kv"] * div / (2j * np.pi * f)                   # ring cycles per volt of R1
    l_ladder, sf_ladder = ladder_free(meas, f)
    lsrc = {
        "ring": l_free * e2,
        "ladder": l_ladder * e2,
        "kTC": sampled(2 * kt / C_HOLD),
        "iso_buf": sampled(meas["iso_var"]),
        "pulser": sampled(var_pul),
        "R1": (2 * np.pi) ** 2 * np.abs(th_r1) ** 2 * 4 * kt * p["r1"] * e2 / 2,
        "cmp": sampled(extra["cmp_kick_v"] ** 2),
        "ref": 10 ** (L_REF_DBC / 10) * extra["n"] ** 2 * h2,
    }
    total = sum(lsrc.values())
    share = {k: jitter_ps(v, f, f0) for k, v in lsrc.items()}
    jit = jitter_ps(total, f, f0)
    jit_no_ladder = jitter_ps(total - lsrc["ladder"], f, f0)
    jit_bound = jitter_ps(total - lsrc["ring"] + l_bound * e2, f, f0)
    # the free ring's 1/f^3 corner: where its slow part reaches the white floor
    above = np.nonzero(slow >= w)[0]
    corner = float(f[above[-1]]) if len(above) else None
    i1m = np.argmin(np.abs(f - 1e6))
    out = {"jitter_ps": jit, "jitter_no_ladder_ps": jit_no_ladder, "share_ps": share,
           "l1m_free_dbc": float(10 * np.log10(l_free[i1m])),
           "l1m_white_dbc": float(10 * np.log10(w / (2 * np.pi * 1e6) ** 2 / 2)),
           "l1m_bound_dbc": float(10 * np.log10(l_bound[i1m])), "jitter_bound_ps": jit_bound,
           "rho": rho, "rho_frozen": float(np.mean(meas["g_ib"]) ** 2 / np.mean(np.array(meas["g_ib"]) ** 2)),
           "dfdi_rel": meas["dfdi_ib"] * 300e-6 / f0, "corner_hz": corner, "gamma_rms": meas["gamma_rms"],
           "gamma_dc": meas["gamma_dc"], "f_ring": f0, "w_rad2": w,
           "l1m_ladder_dbc": float(10 * np.log10(l_ladder[i1m])),
           "ladder_hz_rthz": float(np.sqrt(sf_ladder[np.argmin(np.abs(f - 1e5))]))}
    path = os.path.join(extra["folder"], "phase_noise.csv")
    with open(path, "w", newline="") as fh:
        fh.write("# generated by model/noise.py from %s: L(f) at %.4g GHz, dBc/Hz; the ring's "
                 "noise free (ring_free) and through the loop (ring), the varactor ladders' "
                 "likewise (ladder_free, ladder), each in-band source through its transfer, "
                 "total\n" % (extra["run"], f0 / 1e9))
        wr = csv.writer(fh)
        wr.writerow(["f_hz", "ring_free", "ladder_free"] + list(SOURCES) + ["total"])
        for i in range(len(f)):
            row = [l_free[i], l_ladder[i]] + [lsrc[k][i] for k in SOURCES] + [total[i]]
            wr.writerow(["%.6g" % f[i]] + ["%.3f" % (10 * np.log10(max(v, 1e-300))) for v in row])
    return out


def ring_at_bandwidth(meas, p, bw):
    """The ring's own jitter (ps) through a loop like p with its gain scaled to bandwidth bw
    (Hz), as the ring's share is quoted at 3, 5 and 8 MHz."""
    q = dict(p)
    lo, hi = p["qv"] / 100, p["qv"] * 100
    for _ in range(60):
        q["qv"] = np.sqrt(lo * hi)
        b = loop_lin.bandwidth(q)
        if b is not None and b < bw:
            lo = q["qv"]
        else:
            hi = q["qv"]
    f = np.logspace(np.log10(F_LO), np.log10(F_HI), 801)
    e2 = np.abs(transfers(q, f)[1]) ** 2
    return jitter_ps(free_ring(meas, f)[0] * e2, f, meas["f"])


def _typ_figures(path):
    """The loop's parameters for N = 32 and Tp from a block-figures CSV (model bench format)."""
    rows = {}
    with open(path) as fh:
        for line in fh:
            if line.startswith("#") or line.startswith("quantity"):
                continue
            q, n, band, code, v, _ = line.strip().split(",")
            rows[(q, n, band, code)] = float(v)
    # N = 32's lock band: the one the model locks in (its vctrl_lock in the lock window)
    kv = [v for (q, n, b, c), v in rows.items() if q == "kvco_lock" and n == "32"]
    bands = [b for (q, n, b, c) in rows if q == "kvco_lock" and n == "32"]
    i = bands.index("3") if "3" in bands else 0
    # gm code nearest 5 MHz
    best = None
    for code in range(1, 8):
        qv = sum(rows[("pulser_charge_per_volt", "", "", str(sg))] for sg in (1, 2, 4) if code & sg)
        p = loop_lin.params(rows[("held_slope", "32", "", "")], qv, kv[i], rows[("r1", "", "", "")],
                            rows[("c1", "", "", "")], rows[("c2", "", "", "")],
                            rows[("pulse_start", "", "", "")] + rows[("pulse_width", "", "", "")] / 2)
        bw = loop_lin.bandwidth(p)
        if bw and (best is None or abs(np.log(bw / 5e6)) < abs(np.log(best[0] / 5e6))):
            best = (bw, p)
    p = best[1]
    return p, rows[("pulse_width", "", "", "")]


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: noise.py FOLDER (holding noise_meas.json from bench/noise_ring.py)")
    folder = sys.argv[1]
    with open(os.path.join(folder, "noise_meas.json")) as fh:
        meas = json.load(fh)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    p, tp = _typ_figures(os.path.join(root, "model", "figures", "typ.csv"))
    res = budget(meas, p, {"n": 32, "cmp_kick_v": 0.0, "tp": tp, "folder": folder,
                           "run": "python3 bench/noise_ring.py %d %.4f %.3g at %s, then python3 "
                                  "model/noise.py (loop of model/figures/typ.csv), %s"
                                  % (meas["band"], meas["vctrl"], meas["fvco"], meas["corner"],
                                     time.strftime("%Y-%m-%d"))})
    print("bw_mhz = %.3f" % (loop_lin.bandwidth(p) / 1e6))
    for bw in (3e6, 5e6, 8e6):
        print("ring_ps_at_%dmhz = %.3f" % (bw / 1e6, ring_at_bandwidth(meas, p, bw)))
    print("jitter_ps = %.3f" % res["jitter_ps"])
    for k, v in res["share_ps"].items():
        print("jitter_ps_%s = %.3f" % (k, v))
    for k in ("l1m_free_dbc", "l1m_ladder_dbc", "ladder_hz_rthz", "l1m_white_dbc", "l1m_bound_dbc", "jitter_bound_ps", "rho",
              "rho_frozen", "dfdi_rel",
              "corner_hz", "gamma_rms", "gamma_dc", "f_ring"):
        print("%s = %s" % (k, res[k]))
