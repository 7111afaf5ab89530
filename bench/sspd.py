#!/usr/bin/env python3
"""sspd bench: the sub-sampling phase detector path on transistors.

iso_buf takes an ideal differential 3.2 GHz sine at ring levels (common mode vdd - 0.2 V,
0.3 V peak-to-peak on each side) and feeds ss_sampler; ss_pulser and ss_cmp read the held
sample; the pulser's output goes into vctrl held at 0.9 V by a source. clk_s is an ideal
100 MHz clock at vdd levels (50 ps edges): high 0..5 ns of each 10 ns cycle (track), falling at
5 ns (the sampling instant, 50 % point at 5.025 ns). Each ib pin gets an ideal 100 uA from
its own source, so the block supplies carry only the blocks' own currents. gm = code 4, en high.

Main run (one transient, 28 cycles): cycles 0..2 with no input (zero input: the charge per
cycle outside the pulse, and in all), cycle 3 to settle, cycles 4..27 the sweep: the input's
phase phi relative to clk_s steps by 2*pi/24 a cycle (changed 0.5 ns into the track phase).
In each cycle: the charge into vctrl, the held difference hp - hn 0.45 ns after the sampling
edge (after the comparator's decision, before the pulse), and cmp near the end of the hold.
Q(phi) and the held value are fitted with a Fourier series to the third harmonic; the stable
zero crossing is the one where Q falls as phi rises (a ring ahead of the reference then draws
current out of vctrl, and higher vctrl is faster).
Second run: AC (iso_buf's reverse isolation at 3.2 GHz: an AC voltage forced onto its
outputs, the sampler in track as the load, each input to AC ground through 500 ohm like a
ring node; and the input capacitance and track-mode delay with ideal inputs), and a
transient of loop_filter's preset from vctrl = 0.3 V.

Prints kpd_ua_per_rad, tp_ns, q_leak_fc, a_s_mv, iso_db, cmp_ok, pulser_ua, and extra
figures: q_zero_fc (all charge in a zero-input cycle; q_leak_fc is the part outside the pulse
window, which spans the full-input cycle's current above 5 % of its plateau, +-0.1 ns),
pulse_end_ns (last current after the sampling edge), lock_falling (1: the held value is
zero where inp - inn falls through zero), lock_delay_ps (that zero crossing to clk_s's falling
edge), a_s_slope_mv_per_rad, gm_uav (Kpd*Tref/(A_s*Tp)), cin_ff, track_delay_ps, powers, and
the loop filter's preset figures.
"""
import os

import numpy as np

import spicerun

F_IN = 3.2e9          # ring frequency (N = 32)
TCYC = 10e-9          # reference period
TEDGE = 50e-12        # clk_s edges
T_FALL = 5e-9 + TEDGE / 2   # sampling edge (50 %) in each cycle
N_ZERO = 3            # zero-input cycles
N_PH = 24             # phase points
K0 = N_ZERO + 1       # first sweep cycle
NCYC = K0 + N_PH
VAMP = 0.15           # amplitude on each side (0.3 V peak to peak)
T_HELD = 0.45e-9      # held value read this long after the sampling edge
T_CMP = 4.5e-9        # cmp read this long after the sampling edge
VCTRL = 0.9
RS_RING = 500         # ring node source resistance for the isolation measurement
GM_CODE = 4

ROOT = os.getcwd()
HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
WORK = os.environ.get("SIGNOFF_DIR", ".")


def die(msg):
    spicerun.fail("sspd", msg)


def supplies():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    dvdd = float(os.environ.get("SIGNOFF_DVDD", "1.2"))
    return vdd, dvdd


def ngspice(tag, text):
    return spicerun.ngspice("sspd", WORK, "sspd_" + tag, text)


def meas(log, name, tag):
    for line in log.splitlines():
        s = line.strip()
        if s.startswith(name + " ") or s.startswith(name + "="):
            try:
                return float(s.split("=")[1].split()[0])
            except (IndexError, ValueError):
                break
    die("%s run: measurement %s is missing" % (tag, name))


def header_lines(vdd):
    # tight tolerances: at the defaults the integration error of the idle output devices reads as
    # ~0.1 uA of leakage; itl1 = 300: with them the first Newton pass needs more than 100 steps
    return ('.include "%s"\n' % HEADER) + ('.include "%s"\n' % NETLIST) + \
        ".option reltol=1e-4 abstol=1e-14 itl1=300\n"


def gm_bits(vdd):
    return ["%g" % (vdd if (GM_CODE >> b) & 1 else 0.0) for b in (2, 1, 0)]


def main_deck(vdd, dvdd, data):
    tend = NCYC * TCYC
    phis = [0.0] * K0 + [2 * np.pi * i / N_PH for i in range(N_PH)]
    pts = ["0 0"]
    for k in range(1, NCYC):
        t0 = k * TCYC + 0.5e-9
        pts.append("%.6e %.6f" % (t0, phis[k - 1]))
        pts.append("%.6e %.6f" % (t0 + 0.2e-9, phis[k]))
    tamp = N_ZERO * TCYC + 0.5e-9
    g2, g1, g0 = gm_bits(vdd)
    vcm = vdd - 0.2
    w = 2 * np.pi * F_IN
    s = "* sspd bench, main run: phase sweep of the sub-sampling path\n" + header_lines(vdd)
    s += "Vddi vddi 0 {vdd}\nVdds vdds 0 {vdd}\nVdvd dvdd 0 {dvdd}\nVbias vbias 0 {vdd}\n"
    s += "Iibi vbias ibi 100u\nIibp vbias ibp 100u\n"
    s += "Vphi phi 0 PWL(%s)\n" % " ".join(pts)
    s += "Vamp amp 0 PWL(0 0 %.6e 0 %.6e %g)\n" % (tamp, tamp + 0.2e-9, VAMP)
    s += "Bp inp 0 V = %g + v(amp)*sin(%.9e*time + v(phi))\n" % (vcm, w)
    s += "Bn inn 0 V = %g - v(amp)*sin(%.9e*time + v(phi))\n" % (vcm, w)
    # clk_s starts high (track), so the hold nodes are driven at the operating point
    s += "Vck clk_s 0 PULSE({vdd} 0 %g %g %g %g %g)\n" % (5e-9, TEDGE, TEDGE, 5e-9 - TEDGE, TCYC)
    s += "Ven en 0 {vdd}\nVg2 gm2 0 %s\nVg1 gm1 0 %s\nVg0 gm0 0 %s\n" % (g2, g1, g0)
    s += "Vctrl vctrl 0 %g\n" % VCTRL
    s += "Xiso vddi 0 inp inn isop ison ibi iso_buf\n"
    s += "Xsmp vdds 0 isop ison clk_s hp hn ss_sampler\n"
    s += "Xpul vdds 0 hp hn clk_s en gm2 gm1 gm0 vctrl ibp ss_pulser\n"
    s += "Xcmp vdds dvdd 0 hp hn clk_s cmp ss_cmp\n"
    s += "Ccmp cmp 0 5f\n"
    s += ".control\n"
    s += "tran 1p %.6e 0 1.5p\n" % tend
    s += "let hd = v(hp) - v(hn)\n"
    s += "wrdata %s i(Vctrl) hd v(cmp) i(Vddi) i(Vdds) i(Vdvd)\n" % data
    s += "quit\n.endc\n.end\n"
    return s


def ac_lf_deck(vdd, dvdd):
    vcm = vdd - 0.2
    s = "* sspd bench, second run: iso_buf AC (isolation, input C, track delay), loop_filter preset\n"
    s += header_lines(vdd)
    s += "Vdd vdd 0 {vdd}\nVbias vbias 0 {vdd}\nVck clk_s 0 {vdd}\n"
    # reverse isolation: inputs to AC ground through the ring's source resistance
    s += "Vcm cm 0 %g\n" % vcm
    s += "Rsp cm in9p %g\nRsn cm in9n %g\n" % (RS_RING, RS_RING)
    s += "Iib9 vbias ib9 100u\n"
    s += "X9 vdd 0 in9p in9n o9p o9n ib9 iso_buf\n"
    s += "X9s vdd 0 o9p o9n clk_s h9p h9n ss_sampler\n"
    s += "Vap ap 0 dc 0 ac 0.5\nVan an 0 dc 0 ac 0.5 180\n"
    s += "Cap ap o9p 10p\nCan an o9n 10p\n"
    # forward: ideal inputs, input current and track-mode delay to the hold nodes
    s += "Vfp in10p 0 dc %g ac 0.5\nVfn in10n 0 dc %g ac 0.5 180\n" % (vcm, vcm)
    s += "Iib10 vbias ib10 100u\n"
    s += "X10 vdd 0 in10p in10n o10p o10n ib10 iso_buf\n"
    s += "X10s vdd 0 o10p o10n clk_s h10p h10n ss_sampler\n"
    # loop filter: vctrl starts at 0.3 V (switch opens at 5 ns), preset high 10 ns .. 2 us
    s += "Vpr preset 0 PWL(0 0 10n 0 10.1n {vdd} 2u {vdd} 2.0001u 0)\n"
    s += "Vini vini 0 0.3\nVsw swc 0 PWL(0 1 5n 1 5.1n 0)\n"
    s += ".model swini sw vt=0.5 vh=0.01 ron=10 roff=1e12\n"
    s += "Sini vini vlf swc 0 swini\n"
    s += "Vddl vddl 0 {vdd}\n"
    s += "Xlf vddl vlf 0 preset loop_filter\n"
    s += ".control\n"
    s += "ac lin 1 %g %g\n" % (F_IN, F_IN)
    s += "let iso = vdb(o9p,o9n) - vdb(in9p,in9n)\n"
    s += "let cin = -imag(i(Vfp))/(2*pi*%g*0.5)\n" % F_IN
    s += "let ph = vp(h10p,h10n)\n"
    s += "let gtr = vdb(h10p,h10n)\n"
    s += "print iso cin ph gtr\n"
    s += "tran 2n 3u\n"
    s += "meas tran vpre find v(vlf) at=1.99u\n"
    s += "meas tran v1u find v(vlf) at=1u\n"
    s += "meas tran ipre avg i(Vddl) from=1.5u to=1.99u\n"
    s += "meas tran ioff avg i(Vddl) from=2.5u to=3u\n"
    s += "meas tran vhold find v(vlf) at=3u\n"
    s += "quit\n.endc\n.end\n"
    return s


def printed(log, name, tag):
    for line in log.splitlines():
        s = line.strip()
        if s.startswith(name + " =") or s.startswith(name + "="):
            try:
                return float(s.split("=")[1].split()[0].rstrip(","))
            except (IndexError, ValueError):
                break
    die("%s run: %s is missing" % (tag, name))


def fourier_fit(phi, y, nh=3):
    cols = [np.ones_like(phi)]
    for h in range(1, nh + 1):
        cols += [np.cos(h * phi), np.sin(h * phi)]
    a = np.linalg.lstsq(np.array(cols).T, y, rcond=None)[0]

    def f(p):
        r = a[0] * np.ones_like(p)
        for h in range(1, nh + 1):
            r = r + a[2 * h - 1] * np.cos(h * p) + a[2 * h] * np.sin(h * p)
        return r

    def df(p):
        r = np.zeros_like(p)
        for h in range(1, nh + 1):
            r = r - h * a[2 * h - 1] * np.sin(h * p) + h * a[2 * h] * np.cos(h * p)
        return r
    return f, df, np.hypot(a[1], a[2])


def integ(t, y, a, b):
    m = (t >= a) & (t <= b)
    tt = np.concatenate(([a], t[m], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[m], [np.interp(b, t, y)]))
    return np.trapezoid(yy, tt)


def main():
    if not HEADER or not NETLIST:
        die("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
    vdd, dvdd = supplies()

    # ---------------- main run ----------------
    data = os.path.join(WORK, "sspd_main.dat")
    if os.path.exists(data):
        os.remove(data)
    ngspice("main", main_deck(vdd, dvdd, data))
    if not os.path.exists(data):
        die("main run wrote no data")
    d = np.loadtxt(data)
    os.remove(data)                      # waveforms are not kept
    t, io, hd, cmp = d[:, 0], d[:, 1], d[:, 3], d[:, 5]
    ivi, ivs, ivd = d[:, 7], d[:, 9], d[:, 11]
    if t[-1] < NCYC * TCYC * 0.999:
        die("main run stopped early at %.3g s" % t[-1])

    q, held, cbit = [], [], []
    for k in range(NCYC):
        t0 = k * TCYC
        q.append(integ(t, io, t0, t0 + TCYC))
        held.append(np.interp(t0 + T_FALL + T_HELD, t, hd))
        cbit.append(np.interp(t0 + T_FALL + T_CMP, t, cmp) > dvdd / 2)
    q, held = np.array(q), np.array(held)
    phi = 2 * np.pi * np.arange(N_PH) / N_PH
    qs, hs = q[K0:], held[K0:]

    fq, dfq, _ = fourier_fit(phi, qs)
    fh, dfh, h1 = fourier_fit(phi, hs)
    grid = np.linspace(0, 2 * np.pi, 7201)
    qg = fq(grid)
    zc = [i for i in range(len(grid) - 1) if qg[i] > 0 >= qg[i + 1]]
    if not zc:
        die("Q(phi) has no falling zero crossing: no stable lock point")
    # the stable crossing with the steepest slope
    best = None
    for i in zc:
        p0 = grid[i] + (grid[i + 1] - grid[i]) * qg[i] / (qg[i] - qg[i + 1])
        sl = dfq(np.array([p0]))[0]
        if best is None or sl < best[1]:
            best = (p0, sl)
    phi0, slope = best
    kpd = -slope / TCYC                       # A per rad
    a_s_slope = dfh(np.array([phi0]))[0]      # V per rad at the lock point
    held_at_lock = fh(np.array([phi0]))[0]

    # lock point: phase of the input at the sampling edge, last falling zero crossing before it
    theta = (2 * np.pi * F_IN * T_FALL + phi0) % (2 * np.pi)
    lock_delay = ((theta - np.pi) % (2 * np.pi)) / (2 * np.pi * F_IN)
    lock_falling = 1 if a_s_slope < 0 else 0

    # pulse: the sweep cycle with the largest held value
    kmax = K0 + int(np.argmax(np.abs(hs)))
    t0 = kmax * TCYC + T_FALL
    m = (t >= t0) & (t <= t0 + 4.5e-9)
    tw, iw = t[m], io[m]
    sgn = np.sign(held[kmax])
    big = np.abs(iw) > 0.3 * np.abs(iw).max()
    plateau = np.median(iw[big & (np.sign(iw) == sgn)]) if np.any(big & (np.sign(iw) == sgn)) else 0.0
    if plateau == 0.0:
        die("no pulse current found at full input")
    above = np.where(sgn * iw > 0.5 * abs(plateau))[0]
    t_on, t_off = tw[above[0]], tw[above[-1]]
    tp = t_off - t_on
    # plateau over the middle 60 % of the pulse
    mm = (tw > t_on + 0.2 * tp) & (tw < t_off - 0.2 * tp)
    pulser_ua = abs(np.mean(iw[mm])) * 1e6
    # pulse window: where |i| exceeds 5 % of the plateau (edge slivers included), +-0.1 ns
    act = np.where(np.abs(iw) > 0.05 * abs(plateau))[0]
    win_a, win_b = tw[act[0]] - t0 - 0.1e-9, tw[act[-1]] - t0 + 0.1e-9

    # zero input: the last zero-input cycle
    kz = N_ZERO - 1
    tz = kz * TCYC
    q_zero = integ(t, io, tz, tz + TCYC)
    q_in = integ(t, io, tz + T_FALL + win_a, tz + T_FALL + win_b)
    q_leak = q_zero - q_in
    # outside the pulse at full input, worst sweep cycle
    q_out_full = max(abs(q[k] - integ(t, io, k * TCYC + T_FALL + win_a, k * TCYC + T_FALL + win_b))
                     for k in range(K0, NCYC))

    # comparator: every cycle from the last zero-input one on, |held| > 1 mV
    tested = [k for k in range(kz, NCYC) if abs(held[k]) > 1e-3]
    cmp_ok = 1 if all(cbit[k] == (held[k] > 0) for k in tested) else 0
    n_bad = sum(1 for k in tested if cbit[k] != (held[k] > 0))

    # power over the sweep (block pins only; the two ib inputs draw 2 x 100 uA from bias_cgm)
    ta, tb = K0 * TCYC, NCYC * TCYC
    p_iso = -integ(t, ivi, ta, tb) / (tb - ta) * vdd
    p_ss = (-integ(t, ivs, ta, tb) * vdd - integ(t, ivd, ta, tb) * dvdd) / (tb - ta)

    # ---------------- AC and loop filter ----------------
    log2 = ngspice("aclf", ac_lf_deck(vdd, dvdd))
    iso = printed(log2, "iso", "aclf")
    cin = printed(log2, "cin", "aclf")
    ph = printed(log2, "ph", "aclf")
    track_delay = ((-ph) % (2 * np.pi)) / (2 * np.pi * F_IN)
    vpre = meas(log2, "vpre", "aclf")
    v1u = meas(log2, "v1u", "aclf")
    ipre = meas(log2, "ipre", "aclf")
    ioff = meas(log2, "ioff", "aclf")
    vhold = meas(log2, "vhold", "aclf")

    gm = kpd * TCYC / (abs(a_s_slope) * tp) if a_s_slope != 0 and tp > 0 else float("nan")
    print("kpd_ua_per_rad = %.4f" % (kpd * 1e6))
    print("tp_ns = %.4f" % (tp * 1e9))
    print("q_leak_fc = %.4f" % (q_leak * 1e15))
    print("a_s_mv = %.2f" % (h1 * 1e3))
    print("iso_db = %.2f" % iso)
    print("cmp_ok = %d" % cmp_ok)
    print("pulser_ua = %.3f" % pulser_ua)
    # extra figures (not judged by any locked row)
    print("q_zero_fc = %.4f" % (q_zero * 1e15))
    print("q_leak_full_fc = %.4f" % (q_out_full * 1e15))
    print("a_s_slope_mv_per_rad = %.2f" % (abs(a_s_slope) * 1e3))
    print("held_at_lock_mv = %.3f" % (held_at_lock * 1e3))
    print("lock_falling = %d" % lock_falling)
    print("lock_delay_ps = %.2f" % (lock_delay * 1e12))
    print("lock_phase_deg = %.2f" % np.degrees(phi0))
    print("gm_uav = %.2f" % (gm * 1e6))
    print("tp_start_ns = %.4f" % ((t_on - t0) * 1e9))
    print("pulse_end_ns = %.4f" % (win_b * 1e9 - 0.1))
    print("cmp_cycles = %d" % len(tested))
    print("cmp_errors = %d" % n_bad)
    print("cin_ff = %.3f" % (cin * 1e15))
    print("track_delay_ps = %.2f" % (track_delay * 1e12))
    print("p_iso_mw = %.4f" % (p_iso * 1e3))
    print("p_ss_mw = %.4f" % (p_ss * 1e3))
    print("lf_preset_v = %.4f" % vpre)
    print("lf_preset_1us_v = %.4f" % v1u)
    print("lf_preset_ua = %.2f" % (-ipre * 1e6))
    print("lf_idle_na = %.3f" % (-ioff * 1e9))
    print("lf_hold_v = %.4f" % vhold)


if __name__ == "__main__":
    main()
