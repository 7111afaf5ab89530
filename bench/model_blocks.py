# ============================================================================================
# model_blocks.py: the model bench's block measurements
# ============================================================================================
"""The model bench's block measurements (bench/model.py imports this file; importing runs nothing).

Each function runs one plain deck of this folder (bench/model_*.sp) at the corner, given the
corner's header and netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) and its own .param lines, and
returns the figures that the behavioural model (model/) takes:
  ring_fit() K_vco of every band: the ring's period T(band, vctrl) = pb[band] + pv(vctrl),
             pv(vctrl) = - sum over k = 0..24 of ak/2 (1 + tanh((vctrl - vk)/w)), slices
             centred every 50 mV from 0.3 to 1.5 V (model/ring_phase.va), fitted to bands 0
             and 15 with the IP's own taps and bias (bias_cgm) under a slow vctrl ramp from
             0.3 to 1.5 V over RING_TRAMP, 60 ns (ring_ramp, one run a band; 20 mV/ns gives 4
             to 9 cycles a 50 mV slice), and pb from all 16 bands at 1.5 V with the taps'
             estimate (16 fF a node) and an ideal 300 uA (ring_band, one band a run),
             shifted by the taps' and the bias's own period shift (the mean of the two ramped
             bands'; band_ps is their difference); ph, the periods with the half-LSB bit
             set, from its period shift measured in HALF_BANDS (ring_band with bh = 1) and
             fitted over the band. The 22 runs are independent, so the bench can run two at
             once; ring() runs them one after another. codes() lists the 32 codes' periods.
  sampler()  iso_buf and ss_sampler: the held difference against the ring's phase at the
             sampling instant, for each N's frequency (Fourier series to the third harmonic),
             its falling zero (the lock point), slope there and peak (its saturation)
  pulser()   ss_pulser: charge into vctrl a cycle against the held difference, for its three
             output segments (codes 1, 2, 4): slope and offset, and the pulse's timing
  pump()     fll_cp: up and dn currents and the stretch E (Q = I (w + E)); loop_filter: R1,
             C1, C2 from its impedance, the preset's level, its two switches and pm's source
             resistance, and the level's start-up from power-up (preset_start, from the
             transistor filter's own preset run, bench/preset.sp)
  divider()  cml_div2, cml_div2, lvl_shift, tspc_div678: the delay from the counted ring
             crossing to divclk; ref_buf: clk_d's delay after the sampling instant
  ring_temp() the ring with the IP's own taps and bias (as ring_ramp) at one band code and a
             static vctrl, at one temperature: its frequency (the ring's drift over
             temperature at a lock point)
Every function fails the bench (spicerun.fail, with the reason) when a run fails or a figure
can't be read from it.
"""
import os

import numpy as np

import model_meas
import spicerun
import waves

BENCH_DIR = os.path.dirname(os.path.abspath(__file__))
FREF = 100e6
NS = (24, 28, 32)
RING_TSET = 4e-9         # the ramp run's start-up at 0.3 V before the ramp
RING_TRAMP = 60e-9       # the ramp from 0.3 to 1.5 V (100 ns gave the same fit to 0.03 ps, in 30 s more)


def fail(msg):
    spicerun.fail("model", msg)


def corner():
    """(folder, header, netlist, vdd, dvdd) of the corner, from signoff's environment."""
    return (spicerun.env("model", "SIGNOFF_DIR"), spicerun.env("model", "SIGNOFF_HEADER"),
            spicerun.env("model", "SIGNOFF_NETLIST"), float(spicerun.env("model", "SIGNOFF_VDD")),
            float(spicerun.env("model", "SIGNOFF_DVDD")))


def run(name, deck, params=None, sub="", extra=()):
    """Run bench/<deck>.sp at the corner under the name `name` with .param overrides and the
    lines extra after them, in the run folder or its subfolder sub (a deck whose wrdata file is
    named in the deck itself runs in a subfolder of its own when two runs of it may go at
    once); returns the ngspice log."""
    folder, header, netlist, _, _ = corner()
    if sub:
        folder = os.path.join(folder, sub)
        os.makedirs(folder, exist_ok=True)
    lines = ["* model bench: %s (bench/%s.sp) at the corner" % (name, deck),
             '.include "%s"' % header, '.include "%s"' % netlist,
             '.include "%s"' % os.path.join(BENCH_DIR, deck + ".sp")]
    for k, v in (params or {}).items():
        lines.append(".param %s = %s" % (k, v))
    lines += list(extra)
    return spicerun.ngspice("model", folder, name, "\n".join(lines) + "\n")


def read(name, nvec, sub=""):
    folder = os.path.join(corner()[0], sub)
    try:
        t, v, _ = waves.read_wrdata(os.path.join(folder, name), nvec=nvec, min_rows=10)
    except ValueError as e:
        fail(str(e))
    return t, v


def lm(fun, p, x, y, iters=300):
    """Least squares of y against fun(x, p) by Levenberg-Marquardt (numerical Jacobian)."""
    p = np.array(p, dtype=float)
    lam = 1e-3
    r = y - fun(x, p)
    s = float(r @ r)
    for _ in range(iters):
        jac = np.empty((len(y), len(p)))
        for j in range(len(p)):
            dp = np.zeros(len(p))
            dp[j] = 1e-6 * max(abs(p[j]), 1e-3)
            jac[:, j] = (fun(x, p + dp) - fun(x, p - dp)) / (2 * dp[j])
        a, g = jac.T @ jac, jac.T @ r
        while True:
            step = np.linalg.solve(a + lam * np.diag(np.diag(a)) + 1e-30 * np.eye(len(p)), g)
            pn = p + step
            rn = y - fun(x, pn)
            sn = float(rn @ rn)
            if np.isfinite(sn) and sn < s:
                p, r, s_old, s = pn, rn, s, sn
                lam /= 3
                break
            lam *= 4
            if lam > 1e12:
                return p
        if s_old - s < 1e-12 * s_old:
            return p
    return p


SLICE_V = 0.3 + 0.05 * np.arange(25)     # the varactor's slices: centres (V), as model/ring_phase.va
SLICE_W = 0.05                             # and their width (V)
SLICE_SMOOTH = 0.1                         # weight on the slices' second differences in the fit


def slices(v):
    """The slices' unit steps at v (array): -1/2 (1 + tanh((v - vk)/w)), one column a slice."""
    v = np.asarray(v, dtype=float)
    return -0.5 * (1 + np.tanh((v[..., None] - SLICE_V) / SLICE_W))


def pv(v, steps):
    """The varactor's part of the period (ps): steps = the 25 slice depths (ps)."""
    return slices(v) @ np.asarray(steps, dtype=float)


def periods(t, v, vc, t0):
    """Periods (ps) of v's rising crossings after t0, and vctrl at each period's middle."""
    e = waves.crossings(t, v)
    e = e[e > t0]
    if len(e) < 20:
        fail("the ring did not oscillate in the ramp run (%d crossings)" % len(e))
    p = np.diff(e)
    return p * 1e12, np.interp(e[1:] - p / 2, t, vc)


RAMP_BANDS = (0, 15)      # the bands ramped with the IP's taps and bias


def ring_ramp(band):
    """The ramp run of one band (bench/model_ring.sp, in its own subfolder): (periods in ps,
    vctrl at each period's middle) from 0.3 to 1.5 V."""
    sub = "ring_b%d" % band
    run("model_ring", "model_ring", {"band": band, "tset": "%gn" % (RING_TSET * 1e9),
                                     "tramp": "%gn" % (RING_TRAMP * 1e9)}, sub)
    t, v = read("model_ring.dat", 2, sub)
    p, vc = periods(t, v[:, 0], v[:, 1], RING_TSET)
    keep = (vc >= 0.3) & (vc <= 1.5)
    return p[keep], vc[keep]


BANDS_START = 2e-9        # the static run's start-up, left out (periods within 0.2 ps of their end value after it)


HALF_BANDS = (0, 5, 10, 15)   # bands measured with the half-LSB bit set too


def ring_band(band, vstat=1.5, bh=0):
    """The static run of one band at vctrl vstat (bench/model_bands.sp, in its own subfolder),
    with the half-LSB bit bh: its period (ps), the mean of its last six."""
    sub = "band_%d%s" % (band, "h" if bh else "")
    run("model_bands", "model_bands", {"band": band, "bh": bh, "vstat": vstat}, sub)
    t, v = read("model_bands.dat", 1, sub)
    e = waves.crossings(t, v[:, 0])
    e = e[e > BANDS_START]
    if len(e) < 10:
        fail("band %d did not oscillate in the static run (%d crossings)" % (band, len(e)))
    last = np.diff(e[-7:]).mean() * 1e12
    prev = np.diff(e[-10:-3]).mean() * 1e12
    if abs(last - prev) > 0.005 * last:
        fail("band %d not settled in the static run: %.2f ps then %.2f ps" % (band, prev, last))
    return last


def nonnegative_steps(a, y, free):
    """Least squares of a q = y with q[free:] (the slices' depths) held at zero or above: the
    slices whose depth comes out below zero are fixed at zero and the rest solved again, until
    none is. On the varactor's flat top the depths are a few hundredths of a ps, and a free fit
    put some of them below zero."""
    fixed = np.zeros(a.shape[1], dtype=bool)
    for _ in range(a.shape[1]):
        q = np.zeros(a.shape[1])
        q[~fixed] = np.linalg.lstsq(a[:, ~fixed], y, rcond=None)[0]
        neg = (q < 0) & (np.arange(a.shape[1]) >= free)
        if not neg.any():
            return q
        fixed |= neg
    fail("ring fit: no solution with every slice depth at zero or above")


RING_TEMPS = (-40.0, 125.0)   # the temperature range's ends (C)
RING_TEMP_STOP = 14e-9        # the run's length: at -40 C (code 19 at 0.487 V, typ) its mean
                              # period over 10 to 14 ns was 394.67 ps, and 394.62 to 394.64 ps
                              # from 14 to 40 ns of a longer run (2026-12-25)
RING_TEMP_WIN = 4e-9          # its frequency: the mean period over the last 4 ns
RING_TEMP_SETTLED = 5e-4      # the last two 2 ns halves of that window agree within this share


def ring_temp(name, code, vctrl, temp):
    """The ring as it runs in the IP (rtap: taps and bias_cgm) at band code `code` (half steps,
    2 band + bh) and a static vctrl at temp (C), in a subfolder of its own (bench/
    model_ring_temp.sp): its frequency (Hz) over the run's last RING_TEMP_WIN. Fails when the
    run's temperature is not temp or its period has not settled."""
    sub = "ring_temp_%s" % name
    run("model_ring_temp", "model_ring_temp",
        {"band": code // 2, "bh": code % 2, "vstat": "%.6f" % vctrl,
         "tstop": "%gn" % (RING_TEMP_STOP * 1e9)}, sub, [".temp %g" % temp])
    t, v = read("model_ring_temp.dat", 2, sub)
    if np.max(np.abs(v[:, 1] - temp)) > 1e-6:
        fail("ring drift run %s: it ran at %.2f C, not %.2f C" % (name, float(v[0, 1]), temp))
    try:
        return model_meas.settled_frequency(t, v[:, 0], RING_TEMP_STOP, RING_TEMP_WIN,
                                            RING_TEMP_SETTLED)
    except ValueError as e:
        fail("ring drift run %s: %s" % (name, e))


def ring_fit(ramps, static, half, vstat=1.5):
    """The ring's fit from the two ramps (ring_ramp of RAMP_BANDS), the 16 static periods
    (ring_band) and those of HALF_BANDS with the half-LSB bit set (half): dict with pb (16
    periods, ps, at the slow end of vctrl, half bit low), ph (the same with it set), steps (the
    25 slice depths, ps), fit_ps (largest residual of the two ramps), tap_ps (the taps' period
    shift), band_ps (its difference between the two ramped bands), half_ps (the half bit's
    measured period shifts) and half_fit_ps (their largest residual)."""
    x = np.concatenate([ramps[k][1] for k in range(2)])
    y = np.concatenate([ramps[k][0] for k in range(2)])
    b = np.concatenate([np.full(len(ramps[k][0]), k) for k in range(2)])

    # linear least squares: y = pb(band) + the slices' depths times their unit steps, with a
    # light penalty on the depths' second differences (neighbouring slices alike: no ringing
    # where the ramp's points are sparse)
    a = np.column_stack([(b == 0).astype(float), (b == 1).astype(float), slices(x)])
    d2 = np.zeros((len(SLICE_V) - 2, 2 + len(SLICE_V)))
    for i in range(len(SLICE_V) - 2):
        d2[i, 2 + i:2 + i + 3] = [SLICE_SMOOTH, -2 * SLICE_SMOOTH, SLICE_SMOOTH]
    q = nonnegative_steps(np.vstack([a, d2]), np.concatenate([y, np.zeros(len(d2))]), 2)
    res = y - a @ q
    steps = q[2:]
    grid = np.linspace(0.3, 1.5, 121)
    if np.any(np.diff(pv(grid, steps)) > 0):
        fail("ring fit: the fitted period rises with vctrl somewhere between 0.3 and 1.5 V "
             "(the varactor's slices do not all take capacitance off as vctrl rises)")
    pb = np.array(static) - float(pv(np.array([vstat]), steps)[0])

    # The half bit adds a fixed capacitance, so its period shift changes slowly over the
    # bands: a quadratic through the measured shifts gives every band's.
    shift = np.array(half) - np.array(static)[list(HALF_BANDS)]
    poly = np.polyfit(HALF_BANDS, shift, min(2, len(HALF_BANDS) - 1))
    half_fit = float(np.abs(np.polyval(poly, HALF_BANDS) - shift).max())
    dh = np.polyval(poly, np.arange(len(pb)))

    # the ramps ran with the IP's own taps, the static runs with the tap estimate (16 fF a
    # node): the taps add capacitance, so a period shift common to every band
    off0, off15 = q[0] - pb[RAMP_BANDS[0]], q[1] - pb[RAMP_BANDS[1]]
    pb = pb + (off0 + off15) / 2
    return {"pb": pb, "ph": pb + dh, "steps": steps, "fit_ps": float(np.abs(res).max()),
            "band_ps": float(abs(off0 - off15)), "tap_ps": float((off0 + off15) / 2),
            "half_ps": [float(x) for x in shift], "half_fit_ps": half_fit}


def ring():
    """The ring's fit (ring_fit), its 22 runs one after another."""
    return ring_fit([ring_ramp(b) for b in RAMP_BANDS], [ring_band(b) for b in range(16)],
                    [ring_band(b, bh=1) for b in HALF_BANDS])


def codes(ring):
    """The periods (ps) of the 32 band codes, code = 2 band + bh: the ladder of the search."""
    pc = np.empty(2 * len(ring["pb"]))
    pc[0::2], pc[1::2] = ring["pb"], ring["ph"]
    return pc


def freq(pb, steps, band, v, scale=1.0):
    """The fitted ring's frequency (Hz) in band at vctrl v (array), times the process factor."""
    return scale / ((pb[band] + pv(np.asarray(v, dtype=float), steps)) * 1e-12)


def kvco(pb, steps, band, v, scale=1.0):
    """df/dvctrl (Hz/V) of the fitted ring."""
    h = 1e-4
    return (freq(pb, steps, band, v + h, scale) - freq(pb, steps, band, v - h, scale)) / (2 * h)


def vctrl_at(pb, steps, band, f, scale=1.0):
    """The vctrl (V) at which band runs at f, by bisection between 0.3 and 1.5 V; None when
    the band does not hold f there."""
    lo, hi = 0.3, 1.5
    flo, fhi = freq(pb, steps, band, lo, scale), freq(pb, steps, band, hi, scale)
    if not flo <= f <= fhi:
        return None
    for _ in range(60):
        mid = (lo + hi) / 2
        if freq(pb, steps, band, mid, scale) < f:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def fourier(x, y, nh=3):
    """Coefficients [h0, c1, s1, c2, s2, c3, s3] of y(x), x in cycles."""
    cols = [np.ones_like(x)]
    for h in range(1, nh + 1):
        cols += [np.cos(2 * np.pi * h * x), np.sin(2 * np.pi * h * x)]
    return np.linalg.lstsq(np.array(cols).T, y, rcond=None)[0]


def fseries(c, x):
    x = np.asarray(x, dtype=float)
    r = c[0] * np.ones_like(x)
    for h in range(1, (len(c) - 1) // 2 + 1):
        r = r + c[2 * h - 1] * np.cos(2 * np.pi * h * x) + c[2 * h] * np.sin(2 * np.pi * h * x)
    return r


def sampler():
    """Per N: dict with coef (held difference H(theta), V, theta the ring's phase in cycles at
    the sampling instant, 0 at a rising crossing of o1p - o1n), theta0 (falling zero: the lock
    point), slope_v (-dH/dtheta there, V a cycle), slope_mv_ps, peak_mv, td_ps (the held ring
    crossing's lead on the sampling instant), fit_mv (largest residual); and vcm (V)."""
    _, _, _, vdd, _ = corner()
    nph, tcyc = 16, 4e-9
    run("model_sspd", "model_sspd", {"nph": nph, "tcyc": "%gn" % (tcyc * 1e9)})
    t, v = read("model_sspd.dat", 7)
    ts = waves.crossings(t, v[:, 6], 2.0 / 3.0 * vdd, rising=False)
    if len(ts) < nph + 1:
        fail("sampler run: clk_s fell %d times, not %d" % (len(ts), nph + 1))
    ts = ts[:nph + 1]
    out, vcm = {}, []
    for i, n in enumerate(NS):
        f = n * FREF
        hd = v[:, 2 * i] - v[:, 2 * i + 1]
        cm = (v[:, 2 * i] + v[:, 2 * i + 1]) / 2
        j = np.arange(1, nph + 1)
        held = np.interp(ts[j] + 0.45e-9, t, hd)
        vcm.append(np.interp(ts[j] + 0.45e-9, t, cm).mean())
        theta = np.mod(f * ts[j] + j / nph, 1.0)
        c = fourier(theta, held)
        fit = float(np.abs(held - fseries(c, theta)).max())
        grid = np.linspace(0, 1, 20001)
        hg = fseries(c, grid)
        falls = [k for k in range(len(grid) - 1) if hg[k] > 0 >= hg[k + 1]]
        if not falls:
            fail("sampler, N = %d: the held difference has no falling zero" % n)
        best = None
        for k in falls:
            x0 = grid[k] + (grid[k + 1] - grid[k]) * hg[k] / (hg[k] - hg[k + 1])
            sl = -(fseries(c, x0 + 1e-5) - fseries(c, x0 - 1e-5)) / 2e-5
            if best is None or sl > best[1]:
                best = (x0, float(sl))
        th0, sl = best
        out[n] = {"coef": c, "theta0": th0, "slope_v": sl, "slope_mv_ps": sl * f * 1e-9,
                  "peak_mv": float(np.abs(hg).max() * 1e3), "fit_mv": fit * 1e3,
                  "td_ps": float(np.mod(th0 - 0.5, 1.0) / f * 1e12)}
    out["vcm"] = float(np.mean(vcm))
    return out


Q_FROM = 3e-9    # a cycle's pulser charge counted from 2 ns before its sampling edge: the
                 # output low-pass carries the pulse's tail up to ~3 ns past its end


def pulser(vcm):
    """dict: qo, qv per segment code 1, 2, 4 (C; C/V), lin_pct (largest departure from the
    line, as a share of the largest charge), ton, tpw (s: the code-4 pulse's start after the
    sampling instant and its width, at half its peak)."""
    _, _, _, vdd, _ = corner()
    nst, vmax, tcyc = 7, 0.12, 10e-9
    run("model_pulser", "model_pulser", {"vcm": "%.4f" % vcm, "nst": nst, "vmax": vmax})
    t, v = read("model_pulser.dat", 4)
    out = {"qo": {}, "qv": {}}
    worst = 0.0
    for i, code in enumerate((1, 2, 4)):
        qs, dvs = [], []
        for k in range(nst):
            m = (t >= k * tcyc + Q_FROM) & (t < (k + 1) * tcyc + Q_FROM)
            qs.append(np.trapezoid(v[m, i], t[m]))
            dvs.append(np.interp(k * tcyc + 6e-9, t, v[:, 3]))
        qs, dvs = np.array(qs), np.array(dvs)
        a, b = np.polyfit(dvs, qs, 1)
        worst = max(worst, float(np.abs(qs - (a * dvs + b)).max() / np.abs(qs).max() * 100))
        out["qv"][code], out["qo"][code] = float(a), float(b)
    out["lin_pct"] = worst
    # the code-4 pulse at the largest level: half-peak window after the sampling instant
    k = nst - 1
    t_s = k * tcyc + 5e-9 + 50e-12 / 3          # clk_s through 2/3 vdd
    m = (t >= t_s) & (t < (k + 1) * tcyc)
    i4 = v[m, 2]
    big = np.nonzero(np.abs(i4) > 0.5 * np.abs(i4).max())[0]
    if len(big) < 2:
        fail("pulser run: no pulse found at code 4")
    out["ton"] = float(t[m][big[0]] - t_s)
    out["tpw"] = float(t[m][big[-1]] - t[m][big[0]])
    return out


def pump():
    """dict: icup, icdn (A), eup, edn (s); r1, c1, c2 (ohm, F) with fit_pct; vpre (V), rpm,
    rsc (ohm), tsu (s) with preset_fit_mv."""
    folder = corner()[0]
    w1, w2, tcyc = 0.3e-9, 1.0e-9, 10e-9
    log = run("model_cp", "model_cp", {"w1": "%gn" % (w1 * 1e9), "w2": "%gn" % (w2 * 1e9)})
    t, v = read("model_cp.dat", 1)
    q = [np.trapezoid(v[(t >= k * tcyc) & (t < (k + 1) * tcyc), 0],
                      t[(t >= k * tcyc) & (t < (k + 1) * tcyc)]) for k in range(4)]
    icup = (q[1] - q[0]) / (w2 - w1)
    icdn = (q[2] - q[3]) / (w2 - w1)
    if not (icup > 0 and icdn > 0):
        fail("charge pump: up %.3g C, %.3g C and dn %.3g C, %.3g C do not grow with the width"
             % tuple(q))
    out = {"icup": icup, "icdn": icdn, "eup": q[0] / icup - w1, "edn": -q[2] / icdn - w1}
    # filter impedance
    try:
        f, z, _ = waves.read_wrdata(os.path.join(folder, "model_lf_ac.dat"), nvec=2, min_rows=10)
    except ValueError as e:
        fail(str(e))
    keep = f <= 1e9
    s = 2j * np.pi * f[keep]
    y = 1.0 / (z[keep, 0] + 1j * z[keep, 1])

    def yfit(ss, p):
        r1, c1, c2 = p[0] * 1e3, p[1] * 1e-12, p[2] * 1e-12
        return ss * c2 + ss * c1 / (1 + ss * r1 * c1)

    def resid(ss, p):
        e = (yfit(ss, p) - y) / np.abs(y)
        return np.concatenate([e.real, e.imag])
    p = lm(resid, [5.4, 40.0, 2.0], s, np.zeros(2 * len(s)))
    err = float(np.abs((yfit(s, p) - y) / y).max() * 100)
    out.update(r1=p[0] * 1e3, c1=p[1] * 1e-12, c2=p[2] * 1e-12, lf_fit_pct=err)
    # preset: current out of the filter into the forcing source, vctrl and n1 from 0.3 to 1.5 V
    cur = []
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0].isdigit():
            try:
                cur.append((float(parts[1]), float(parts[2])))
            except ValueError:
                pass
    if len(cur) != 25:
        fail("loop filter preset: %d of 25 currents read from model_cp.log" % len(cur))
    vs, cs = np.array(cur).T
    k = np.nonzero((cs[:-1] > 0) & (cs[1:] <= 0))[0]
    if len(k) != 1:
        fail("loop filter preset: its current crosses zero %d times from 0.3 to 1.5 V" % len(k))
    k = k[0]
    vpre = vs[k] + cs[k] * (vs[k + 1] - vs[k]) / (cs[k] - cs[k + 1])
    lo, hi = max(k - 1, 0), min(k + 2, len(vs) - 1)

    # C1's switch and pm's source, from the sweep's current into n1 and pm about the level
    vd, x = read("model_pre_dc.dat", 3)
    if len(vd) != len(vs) or np.max(np.abs(vd - vs)) > 1e-6:
        fail("loop filter preset: model_pre_dc.dat does not hold the sweep's 25 points")
    sel = slice(lo, hi + 1)
    ic, pm = x[sel, 1], x[sel, 2]
    rsc = np.polyfit(ic, vd[sel] - pm, 1)[0]
    rpm = np.polyfit(ic, pm, 1)[0]
    if min(rsc, rpm) <= 0:
        fail("loop filter preset: rsc %.4g, rpm %.4g ohm, not both positive" % (rsc, rpm))
    out.update(vpre=float(vpre), rpm=float(rpm), rsc=float(rsc))
    out.update(preset_start(out))
    return out


PRESET_TON = 2e-9        # bench/preset.sp's switch-on
PRESET_FIT_US = 1.2      # the start-up fit's span after it


def preset_path(p, t, tsu):
    """C1's node and vctrl (V) at times t (uniform steps from PRESET_TON) from 0 V, with the
    preset level rising to vpre with tsu: model/loop_filter.va's network, by backward Euler."""
    dt = t[1] - t[0]
    g1, gc, gm = 1 / p["r1"], 1 / p["rsc"], 1 / p["rpm"]
    gsum = gm + gc
    # states x = [vctrl, n1]; pm is eliminated: pm = (gm ps + gc n1) / gsum
    a = np.array([[-g1, g1],
                  [g1, -g1 - gc + gc * gc / gsum]])
    a /= np.array([[p["c2"]], [p["c1"]]])
    b = np.array([0.0, gc * gm / gsum / p["c1"]])
    step = np.linalg.inv(np.eye(2) - dt * a)
    ps = p["vpre"] * (1 - np.exp(-(t - t[0]) / tsu))
    x = np.zeros(2)
    res = np.empty((len(t), 2))
    res[0] = x
    for i in range(1, len(t)):
        x = step @ (x + dt * b * ps[i])
        res[i] = x
    return res


def preset_start(p):
    """tsu (s): the preset level's start-up, fitted so that the network of preset_path follows
    the transistor filter's C1 and vctrl from 0 V in bench/preset.sp (bias_cgm and the preset
    switched on together); preset_fit_mv, the fit's RMS error over PRESET_FIT_US."""
    run("model_preset", "preset", sub="preset")
    try:
        tt, v, names = waves.read_wrdata(os.path.join(corner()[0], "preset", "preset.dat"),
                                         nvec=None, min_rows=100)
    except ValueError as e:
        fail(str(e))
    col = {n: i for i, n in enumerate(names or [])}
    for n in ("v(vctrl)", "v(xlf.n1)"):
        if n not in col:
            fail("loop filter preset: preset.dat holds no %s" % n)
    t = PRESET_TON + np.arange(0, PRESET_FIT_US * 1e-6, 0.2e-9)
    ref = np.column_stack([np.interp(t, tt, v[:, col["v(vctrl)"]]), np.interp(t, tt, v[:, col["v(xlf.n1)"]])])

    def err(tsu):
        return float(np.sqrt(np.mean((preset_path(p, t, tsu) - ref) ** 2)))
    lo, hi = np.log(1e-9), np.log(1e-6)
    g = (np.sqrt(5) - 1) / 2
    a, b = hi - g * (hi - lo), lo + g * (hi - lo)
    ea, eb = err(np.exp(a)), err(np.exp(b))
    for _ in range(40):
        if ea < eb:
            hi, b, eb = b, a, ea
            a = hi - g * (hi - lo)
            ea = err(np.exp(a))
        else:
            lo, a, ea = a, b, eb
            b = lo + g * (hi - lo)
            eb = err(np.exp(b))
    tsu = float(np.exp((lo + hi) / 2))
    return {"tsu": tsu, "preset_fit_mv": err(tsu) * 1e3}


def divider():
    """dict: dpath (s, the counted ring crossing to divclk rising, N = 32 at 3.2 GHz), clks, clkd
    (s, ref to clk_s at 2/3 vdd and to clk_d at dvdd/2), dcd = clkd - clks."""
    _, _, _, vdd, dvdd = corner()
    run("model_div", "model_div", {"fin": 3.2e9, "ratio": 32})
    t, v = read("model_div.dat", 8)
    ring, d1, d2, dck, dv, ref, cks, ckd = v.T
    t4s = waves.crossings(t, dv, dvdd / 2)
    t4s = t4s[t4s > 8e-9]
    if not len(t4s):
        fail("divider run: divclk did not rise after 8 ns")
    t4 = t4s[-1]

    def last(x, before, level=0.0, rising=None):
        c = np.concatenate([waves.crossings(t, x, level, True), waves.crossings(t, x, level, False)]) \
            if rising is None else waves.crossings(t, x, level, rising)
        c = c[c < before]
        if not len(c):
            fail("divider run: no crossing before %.4g s in the stage-by-stage trace" % before)
        return c.max()
    t3 = last(dck, t4, dvdd / 2, True)
    t2 = last(d2, t3)
    t1 = last(d1, t2)
    t0 = last(ring, t1, 0.0, False)
    r = waves.crossings(t, ref, dvdd / 2)
    r = r[(r > 1e-9) & (r < 20e-9)]
    if not len(r):
        fail("divider run: ref did not rise")
    cs = waves.crossings(t, cks, 2.0 / 3.0 * vdd, rising=False)
    cd = waves.crossings(t, ckd, dvdd / 2)
    cs, cd = cs[cs > r[0]], cd[cd > r[0]]
    if not len(cs) or not len(cd):
        fail("divider run: clk_s or clk_d did not move after ref rose")
    return {"dpath": t4 - t0, "clks": cs[0] - r[0], "clkd": cd[0] - r[0], "dcd": cd[0] - cs[0]}


def centre(pb, steps, band):
    """The middle of band's frequency span (Hz): (f(0.3 V) + f(1.5 V)) / 2."""
    return float(freq(pb, steps, band, 0.3) + freq(pb, steps, band, 1.5)) / 2


def window(pb, steps, band):
    """The band's lock window: the lock point half a band step
    either side of the band's centre, the step being the ratio between neighbouring bands'
    centres (the mean of the two sides; one side at the ladder's ends). pb is the ladder, the
    16 coarse bands or the 32 codes (codes()). Returns a list of two
    (f_end, vctrl_end) in Hz and V for the low and the high end, vctrl_end None when the band
    does not reach that end between 0.3 and 1.5 V."""
    fc = centre(pb, steps, band)
    sides = []
    if band > 0:
        sides.append(centre(pb, steps, band - 1) / fc)
    if band < len(pb) - 1:
        sides.append(fc / centre(pb, steps, band + 1))
    half = float(np.sqrt(np.mean(sides)))
    return [(fc / half, vctrl_at(pb, steps, band, fc / half)),
            (fc * half, vctrl_at(pb, steps, band, fc * half))]


def kvco_at_end(pb, steps, band, f_end, v_end, f_target):
    """K_vco (Hz/V) where a ring whose process moved band's f_end onto f_target locks: the
    process factor f_target / f_end times the band's slope at v_end."""
    return float(f_target / f_end * kvco(pb, steps, band, v_end))


def crossover(pb, steps, code, f_target):
    """The process factor at which f_target lies equally far from the centres of the spans
    (0.3 to 1.5 V) of code and code + 1, below the first's centre and above the second's:
    positions p and 1 - p. Linear in f_target over the factor, so solved directly."""
    lo = [float(freq(pb, steps, c, 0.3)) for c in (code, code + 1)]
    hi = [float(freq(pb, steps, c, 1.5)) for c in (code, code + 1)]
    w = [h - l for l, h in zip(lo, hi)]
    u = (1 + lo[0] / w[0] + lo[1] / w[1]) / (1 / w[0] + 1 / w[1])
    return f_target / u
