# ============================================================================================
# loop_lin.py: the loop's sampled linear transfer
# ============================================================================================
"""The loop's linear transfer at a lock point, from the fitted model's parameters.

In lock the model (model/tusring_model.sp) is a sampled loop: at each reference edge t_k the
sampler holds H(theta(t_k)), theta the ring's phase in cycles against N fref, and near the
lock point H falls with slope S (V a cycle); the pulser delivers a charge Qv held (C) as one
short pulse td after t_k; the filter (R1 + 1/(s C1)) || 1/(s C2) turns it into vctrl; the ring
integrates K_vco vctrl into theta. Linearised about the lock point, with e_k = theta(t_k) less
the reference's phase (N phi_ref, ring cycles), one sample's charge -K e_k, K = S Qv, moves the
ring's phase by -K e_k g(t - t_k), with

    g(t) = Kv / Ct [ (t - td) + c (1 - exp(-(t - td)/tau2)) ]  for t > td, 0 before,
    Ct = C1 + C2,  tau2 = R1 C1 C2 / Ct,  c = R1 C1^2 / Ct

(the filter's impulse response (1/Ct)(1 + (C1/C2) exp(-t/tau2)), integrated once by the ring).
Sampled at the reference edges (td < Tref), the open loop is the z-transform of g(k Tref):

    G(z) = K Kv / Ct [ T z^-1 / (1 - z^-1)^2 - td z^-1 / (1 - z^-1)
                       + c ( z^-1 / (1 - z^-1) - exp(td/tau2) r z^-1 / (1 - r z^-1) ) ],
    r = exp(-T/tau2),

and the closed loop from the reference's phase to the output's phase (both in ring cycles, so
1 at low frequency) is H = G / (1 + G), evaluated on z = exp(j 2 pi f T) for f below fref / 2.
bandwidth(): the lowest f at which |H| falls to 1/sqrt(2) (-3 dB); peaking(): the largest
20 log10 |H| (0 dB when |H| never exceeds 1). The continuous-time form (G ~ K fref Z(s) Kv / s
exp(-s td)) gives the same figures within a few per cent while the bandwidth is well below
fref; the sampled form keeps the sampler's own delay.

Imported by bench/model.py (bandwidth, peaking, the gm table's check) and model/noise.py (the
noise budget's transfers); importing runs nothing.
"""
import numpy as np

FREF = 100e6


def params(slope_v, qv, kv, r1, c1, c2, td, fref=FREF):
    """The loop's parameters as a dict (SI units: V a cycle, C/V, Hz/V, ohm, F, F, s, Hz)."""
    return {"slope_v": float(slope_v), "qv": float(qv), "kv": float(kv), "r1": float(r1),
            "c1": float(c1), "c2": float(c2), "td": float(td), "fref": float(fref)}


def check(p):
    """Raises ValueError unless every parameter is finite, the filter's parts and the loop
    gain's factors positive and the delay at least 0."""
    for k in ("slope_v", "qv", "kv", "r1", "c1", "c2", "fref"):
        if not (np.isfinite(p[k]) and p[k] > 0):
            raise ValueError("loop parameter %s = %r is not positive" % (k, p[k]))
    if not (np.isfinite(p["td"]) and p["td"] >= 0):
        raise ValueError("loop delay td = %r is not 0 or more" % (p["td"],))


def open_loop(p, f):
    """G(exp(j 2 pi f T)): the sampled open loop (dimensionless) at the frequencies f (Hz)."""
    t = 1.0 / p["fref"]
    ct = p["c1"] + p["c2"]
    tau2 = p["r1"] * p["c1"] * p["c2"] / ct
    c = p["r1"] * p["c1"] ** 2 / ct
    r = np.exp(-t / tau2)
    zi = np.exp(-2j * np.pi * np.asarray(f, dtype=float) * t)       # z^-1
    k = p["slope_v"] * p["qv"] * p["kv"] / ct
    return k * (t * zi / (1 - zi) ** 2 - p["td"] * zi / (1 - zi)
                + c * (zi / (1 - zi) - np.exp(p["td"] / tau2) * r * zi / (1 - r * zi)))


def closed_loop(p, f):
    """H = G / (1 + G): reference phase to output phase (ring cycles to ring cycles)."""
    g = open_loop(p, f)
    return g / (1 + g)


def error_transfer(p, f):
    """1 - H = 1 / (1 + G): what the loop leaves of the ring's own phase noise."""
    return 1 / (1 + open_loop(p, f))


def grid(p, n=4000):
    """A log grid from 10 kHz to just below fref / 2."""
    return np.logspace(4, np.log10(0.499 * p["fref"]), n)


def bandwidth(p):
    """The -3 dB frequency of |H| (Hz), or None when |H| stays above -3 dB up to fref / 2."""
    check(p)
    f = grid(p)
    h = np.abs(closed_loop(p, f))
    below = np.nonzero(h < 1 / np.sqrt(2))[0]
    if not len(below):
        return None
    i = below[0]
    if i == 0:
        return float(f[0])
    # interpolate on log f between the last point above and the first below
    x0, x1 = np.log(f[i - 1]), np.log(f[i])
    y0, y1 = h[i - 1] - 1 / np.sqrt(2), h[i] - 1 / np.sqrt(2)
    return float(np.exp(x0 + (x1 - x0) * y0 / (y0 - y1)))


def peaking(p):
    """The largest 20 log10 |H| (dB), at least 0."""
    check(p)
    f = grid(p)
    return max(0.0, float(20 * np.log10(np.abs(closed_loop(p, f)).max())))


def poles(p):
    """The sampled closed loop's poles in z (the roots of 1 + G)."""
    t = 1.0 / p["fref"]
    ct = p["c1"] + p["c2"]
    tau2 = p["r1"] * p["c1"] * p["c2"] / ct
    c = p["r1"] * p["c1"] ** 2 / ct
    r = np.exp(-t / tau2)
    k = p["slope_v"] * p["qv"] * p["kv"] / ct
    # G(z) as a ratio of polynomials in w = z^-1, over (1 - w)^2 (1 - r w)
    den = np.polymul(np.polymul([-1.0, 1.0], [-1.0, 1.0]), [-r, 1.0])   # highest power first
    a = np.polymul([t, 0.0], [-r, 1.0])                                  # T w (1 - r w)
    b = np.polymul(np.polymul([-p["td"], 0.0], [-1.0, 1.0]), [-r, 1.0])  # -td w (1 - w)(1 - r w)
    cc = c * np.polysub(np.polymul([1.0, 0.0], np.polymul([-1.0, 1.0], [-r, 1.0])),
                        np.exp(p["td"] / tau2) * r * np.polymul([1.0, 0.0], np.polymul([-1.0, 1.0], [-1.0, 1.0])))
    num = k * np.polyadd(np.polyadd(a, b), cc)
    char = np.polyadd(den, num)                       # 1 + G = 0 in w
    # a vanishing leading coefficient is a pole at z = 0 (a filter pole far above fref): drop it
    big = np.max(np.abs(char))
    while len(char) > 1 and abs(char[0]) < 1e-12 * big:
        char = char[1:]
    roots_w = np.roots(char) if len(np.trim_zeros(char, "f")) > 1 else np.array([])
    return 1 / roots_w


def stable(p):
    """True when every pole of the sampled closed loop lies inside the unit circle."""
    return bool(np.all(np.abs(poles(p)) < 1.0))


def slow_tau(p):
    """The time constant (s) of the slowest closed-loop pole: the settling tail's."""
    return float(-1 / (p["fref"] * np.log(np.abs(poles(p)).max())))
