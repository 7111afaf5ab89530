#!/usr/bin/env python3
"""sspd bench: the sub-sampling phase detector path on transistors.

iso_buf takes an ideal differential 3.2 GHz sine at ring levels (common mode vdd - 0.2 V,
0.3 V peak-to-peak on each side) and feeds ss_sampler; ss_pulser and ss_cmp read the held
sample; the pulser's output goes into vctrl held at 0.5 V by a source (the sliced varactor's
lock windows lie near 0.45 to 0.62 V at typ). clk_s is an ideal
100 MHz clock at vdd levels (50 ps edges): high 0..5 ns of each 10 ns cycle (track), falling at
5 ns (the sampling instant, 50 % point at 5.025 ns). Each ib pin gets an ideal 100 uA from
its own source, so the block supplies carry only the blocks' own currents. gm = code 4, en high.

Main run (one transient, 28 cycles): cycles 0..2 with no input (zero input: the charge per
cycle outside the pulse, and in all), cycle 3 to settle, cycles 4..27 the sweep: the input's
phase phi relative to clk_s steps by 2*pi/24 a cycle (changed 0.5 ns into the track phase).
In each cycle: the charge into vctrl, the held difference hp - hn 0.45 ns after the sampling
edge (before the pulse), and cmp near the end of the hold.
A cycle's charge is taken from 2 ns before its sampling edge to 2 ns before the next one: the
pulser's output low-pass carries the pulse's last charge up to about 3 ns past its end, beyond
the middle of the track phase at slow_hot. Every transient runs 3 ns past its last cycle.
Q(phi) and the held value are fitted with a Fourier series to the third harmonic; the stable
zero crossing is the one where Q falls as phi rises (a ring ahead of the reference then draws
current out of vctrl, and higher vctrl is faster).
vctrl sweep (review of the first cut, F6 and F7): ss_pulser alone, one run for each vctrl from
0.3 to 1.5 V in 0.1 V steps, from ideal held levels at the main run's hold common mode: a
settling cycle, a zero-input cycle, +-40 mV, then +-120 mV (full scale). At each vctrl the
pulse window is taken from the two full-scale cycles (current above 5 % of the plateau,
+-0.1 ns); the charge outside it in any cycle after the first is the leak. At vctrl 0.5 V the
two +-40 mV cycles give the charge per held millivolt (code 4).
Kick run (F8): ss_sampler, ss_pulser and ss_cmp (vctrl 0.5 V) with ideal sampler inputs held
at +-1 and +-3 mV, one a cycle: the held difference's change from 0.2 ns after the sampling
edge (before the decision) to the pulse's end (the main run's window), fitted as
c + k*dv + s*sign(dv); s is the part that follows the decision's sign. cmp must follow the
sign in every cycle (it joins cmp_ok).
Last run: AC (iso_buf's reverse isolation at 3.2 GHz: an AC voltage forced onto its
outputs, the sampler in track as the load, each input to AC ground through 500 ohm like a
ring node; and the input capacitance and track-mode delay with ideal inputs), and a
transient of loop_filter's preset from vctrl = 0.3 V.

Prints kpd_ua_per_rad, tp_ns, q_leak_fc (the vctrl sweep's worst charge outside the window in
one cycle) and q_leak_vctrl_v (where), q_fc_per_mv, cmp_kick_mv, a_s_mv, iso_db, cmp_ok,
pulser_ua, and extra figures: q_leak_zero_fc and q_zero_fc (the main run's zero-input cycle:
the charge outside the window, and in all), q_leak_full_fc, vcm_hold_v, the sweep's figures
at each vctrl (on stderr),
pulse_end_ns (last current after the sampling edge), lock_falling (1: the held value is
zero where inp - inn falls through zero), lock_delay_ps (that zero crossing to clk_s's falling
edge), a_s_slope_mv_per_rad, gm_uav (Kpd*Tref/(A_s*Tp)), cin_ff, track_delay_ps, powers, and
the loop filter's preset figures.
"""
import os
import sys

import numpy as np

import spicerun
import waves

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
T_Q0 = T_FALL - 2e-9  # a cycle's charge is taken from here to the same point of the next cycle
T_TAIL = 3e-9         # each transient runs this long past its last cycle
T_HOLD = TCYC / 2 - TEDGE   # the hold's end after the sampling edge (clk_s rising)
VCTRL = 0.5           # the lock point's vctrl at typ (loop_filter's preset, 0.29 vdd)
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
    # ~0.1 uA of leakage; itl1 = 300: with them the first Newton pass needs more than 100 steps;
    # rshunt 1 Gohm: the pulser's idle drain nodes (between an open drain switch and a cut-off
    # segment) float at the operating point (1 nA a volt: 0.01 fC a cycle, as in the loop bench)
    return ('.include "%s"\n' % HEADER) + ('.include "%s"\n' % NETLIST) + \
        ".option reltol=1e-4 abstol=1e-14 itl1=300 rshunt=1e9\n"


def gm_bits(vdd):
    return ["%g" % (vdd if (GM_CODE >> b) & 1 else 0.0) for b in (2, 1, 0)]


def main_deck(vdd, dvdd, data):
    tend = NCYC * TCYC + T_TAIL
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
    s += "let hs = (v(hp) + v(hn))/2\n"
    s += "wrdata %s i(Vctrl) hd v(cmp) i(Vddi) i(Vdds) i(Vdvd) hs\n" % data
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
    # the preset's replica reads the ring's bias node: 300 uA into three diodes as the stages have
    s += "Iibr vdd ibr 300u\nXQB ibr ibr eb 0 npn13G2 Nx=3\nXRB eb 0 0 rppd w=3u l=3.5u\n"
    s += "Xlf vddl vlf 0 preset ibr loop_filter\n"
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



VC_SWEEP = [0.3 + 0.1 * i for i in range(13)]   # vctrl sweep, 0.3 to 1.5 V
DV_SWEEP = [0.0, 0.0, 0.04, -0.04, 0.12, -0.12]  # held difference a cycle (cycle 0 settles)
DV_KICK = [0.0, 1e-3, -1e-3, 3e-3, -3e-3]        # small held differences (cycle 0 settles)
T_PRE = 0.2e-9        # held difference read this long after the sampling edge, before the decision


def sweep_deck(vdd, vcm, vcs, data):
    """ss_pulser alone at the vctrl levels vcs, each into its own source, from ideal held
    levels hp, hn = vcm +- dv/2 that step 0.5 ns into each cycle (DV_SWEEP)."""
    n = len(DV_SWEEP)
    pts = []
    for k, dv in enumerate(DV_SWEEP):
        t0 = k * TCYC + 0.5e-9
        pts.append("%.6e %.6f %.6e %.6f" % (t0, DV_SWEEP[k - 1] if k else dv, t0 + 0.1e-9, dv))
    g2, g1, g0 = gm_bits(vdd)
    s = "* sspd bench, vctrl sweep: ss_pulser alone, idle and at full-scale input\n" + header_lines(vdd)
    s += "Vdds vdds 0 {vdd}\nVbias vbias 0 {vdd}\n"
    s += "Vdv dv 0 PWL(0 0 %s)\n" % " ".join(pts)
    s += "Bp hp 0 V = %g + v(dv)/2\nBn hn 0 V = %g - v(dv)/2\n" % (vcm, vcm)
    s += "Vck clk_s 0 PULSE({vdd} 0 %g %g %g %g %g)\n" % (5e-9, TEDGE, TEDGE, 5e-9 - TEDGE, TCYC)
    s += "Ven en 0 {vdd}\nVg2 gm2 0 %s\nVg1 gm1 0 %s\nVg0 gm0 0 %s\n" % (g2, g1, g0)
    for j, vc in enumerate(vcs):
        s += "Iib%d vbias ib%d 100u\nVc%d vc%d 0 %.3f\n" % (j, j, j, j, vc)
        s += "Xp%d vdds 0 hp hn clk_s en gm2 gm1 gm0 vc%d ib%d ss_pulser\n" % (j, j, j)
    s += ".control\n"
    s += "tran 5p %.6e 0 5p\n" % (n * TCYC + T_TAIL)   # the step control resolves the edges
    s += "wrdata %s %s\n" % (data, " ".join("i(Vc%d)" % j for j in range(len(vcs))))
    s += "quit\n.endc\n.end\n"
    return s


def kick_deck(vdd, dvdd, vcm, vctrl, data):
    """ss_sampler, ss_pulser and ss_cmp with ideal sampler inputs at vcm +- dv/2 (DV_KICK, one
    value a cycle, changed 0.5 ns into the track phase): the held difference from before the
    comparator's decision to the pulse's end."""
    pts = []
    for k, dv in enumerate(DV_KICK):
        t0 = k * TCYC + 0.5e-9
        pts.append("%.6e %.6e %.6e %.6e" % (t0, DV_KICK[k - 1] if k else dv, t0 + 0.1e-9, dv))
    g2, g1, g0 = gm_bits(vdd)
    s = "* sspd bench, comparator kick: small held inputs of both signs\n" + header_lines(vdd)
    s += "Vdds vdds 0 {vdd}\nVdvd dvdd 0 {dvdd}\nVbias vbias 0 {vdd}\nIibp vbias ibp 100u\n"
    s += "Vdv dv 0 PWL(0 0 %s)\n" % " ".join(pts)
    s += "Bp inp 0 V = %g + v(dv)/2\nBn inn 0 V = %g - v(dv)/2\n" % (vcm, vcm)
    s += "Vck clk_s 0 PULSE({vdd} 0 %g %g %g %g %g)\n" % (5e-9, TEDGE, TEDGE, 5e-9 - TEDGE, TCYC)
    s += "Ven en 0 {vdd}\nVg2 gm2 0 %s\nVg1 gm1 0 %s\nVg0 gm0 0 %s\n" % (g2, g1, g0)
    s += "Vctrl vctrl 0 %g\n" % vctrl
    s += "Xsmp vdds 0 inp inn clk_s hp hn ss_sampler\n"
    s += "Xpul vdds 0 hp hn clk_s en gm2 gm1 gm0 vctrl ibp ss_pulser\n"
    s += "Xcmp vdds dvdd 0 hp hn clk_s cmp ss_cmp\nCcmp cmp 0 5f\n"
    s += ".control\n"
    s += "tran 2p %.6e 0 2p\n" % (len(DV_KICK) * TCYC)
    s += "let hd = v(hp) - v(hn)\n"
    s += "wrdata %s hd v(cmp) i(Vctrl)\n" % data
    s += "quit\n.endc\n.end\n"
    return s


def run_data(tag, deck_text, data, nvec):
    if os.path.exists(data):
        os.remove(data)
    ngspice(tag, deck_text)
    try:
        t, v, _ = waves.read_wrdata(data, nvec=nvec, min_rows=100)
    except ValueError as e:
        die("%s run: %s" % (tag, e))
    os.remove(data)                      # waveforms are not kept
    return t, v


def window(t, io, k, sgn):
    """Pulse window of cycle k (s after the sampling edge): where |i| exceeds 5 % of the
    plateau of the pulse of sign sgn, +-0.1 ns; None when no pulse is found."""
    t0 = k * TCYC + T_FALL
    m = (t >= t0) & (t <= t0 + 7.5e-9)
    tw, iw = t[m], io[m]
    big = (sgn * iw) > 0.3 * np.abs(iw).max()
    if not np.any(big):
        return None
    plateau = np.median(iw[big])
    act = np.where(np.abs(iw) > 0.05 * abs(plateau))[0]
    return tw[act[0]] - t0 - 0.1e-9, tw[act[-1]] - t0 + 0.1e-9


def sweep_figures(vdd, vcm):
    """q_leak (C) and its vctrl, q per held volt at vctrl VCTRL (C/V), and per-vctrl detail."""
    worst, worst_vc, qpv, rows = 0.0, None, None, []
    for vc in VC_SWEEP:
        # one run a level: 13 pulsers in one deck ran more than 13 times as long as one
        tag = "sweep_%02d" % round(vc * 10)
        data = os.path.join(WORK, "sspd_%s.dat" % tag)
        t, v = run_data(tag, sweep_deck(vdd, vcm, [vc], data), data, 1)
        if t[-1] < len(DV_SWEEP) * TCYC * 0.999:
            die("%s run stopped early at %.3g s" % (tag, t[-1]))
        io = v[:, 0]
        wins = [window(t, io, 4, 1), window(t, io, 5, -1)]
        if None in wins:
            die("sweep run: no pulse at full-scale input at vctrl %.1f V" % vc)
        wa, wb = min(w[0] for w in wins), max(w[1] for w in wins)
        lk = 0.0
        for k in range(1, len(DV_SWEEP)):
            qc = integ(t, io, k * TCYC + T_Q0, (k + 1) * TCYC + T_Q0)
            qw = integ(t, io, k * TCYC + T_FALL + wa, k * TCYC + T_FALL + wb)
            lk = max(lk, abs(qc - qw))
        q4 = integ(t, io, 2 * TCYC + T_Q0, 3 * TCYC + T_Q0)
        q5 = integ(t, io, 3 * TCYC + T_Q0, 4 * TCYC + T_Q0)
        rows.append((vc, lk, (q4 - q5) / (DV_SWEEP[2] - DV_SWEEP[3]), wa, wb))
        if lk >= worst:
            worst, worst_vc = lk, vc
        if abs(vc - VCTRL) < 1e-6:
            qpv = (q4 - q5) / (DV_SWEEP[2] - DV_SWEEP[3])
    return worst, worst_vc, qpv, rows


def kick_figures(vdd, dvdd, vcm, win_b):
    """The held difference's change from T_PRE to the pulse's end (win_b) in each small-input
    cycle, fitted as c + k*dv + s*sign(dv): s (V) is the part that follows the decision's
    sign; also whether cmp followed the sign in every cycle."""
    data = os.path.join(WORK, "sspd_kick.dat")
    t, v = run_data("kick", kick_deck(vdd, dvdd, vcm, VCTRL, data), data, 3)
    if t[-1] < len(DV_KICK) * TCYC * 0.999:
        die("kick run stopped early at %.3g s" % t[-1])
    hd, cm = v[:, 0], v[:, 1]
    dvs, dks, ok = [], [], True
    for k in range(1, len(DV_KICK)):
        ts = k * TCYC + T_FALL
        dks.append(np.interp(ts + win_b, t, hd) - np.interp(ts + T_PRE, t, hd))
        dvs.append(DV_KICK[k])
        bit = np.interp((k + 1) * TCYC - 0.1e-9, t, cm) > dvdd / 2
        ok = ok and (bit == (np.interp(ts + T_PRE, t, hd) > 0))
    dvs, dks = np.array(dvs), np.array(dks)
    a = np.linalg.lstsq(np.array([np.ones_like(dvs), dvs, np.sign(dvs)]).T, dks, rcond=None)[0]
    return abs(a[2]), ok, dks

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
    ivi, ivs, ivd, hsum = d[:, 7], d[:, 9], d[:, 11], d[:, 13]
    if t[-1] < NCYC * TCYC * 0.999:
        die("main run stopped early at %.3g s" % t[-1])

    q, held, cbit = [], [], []
    for k in range(NCYC):
        t0 = k * TCYC
        q.append(integ(t, io, t0 + T_Q0, t0 + TCYC + T_Q0))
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
    m = (t >= t0) & (t <= t0 + 7.5e-9)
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
    q_zero = integ(t, io, tz + T_Q0, tz + TCYC + T_Q0)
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

    # hold nodes' common mode at the held instant, over the sweep
    vcm_h = float(np.mean([np.interp(k * TCYC + T_FALL + T_HELD, t, hsum) for k in range(K0, NCYC)]))

    # ---------------- vctrl sweep (F7) and charge per held volt (F6) ----------------
    q_lk, q_lk_vc, qpv, rows = sweep_figures(vdd, vcm_h)
    # ---------------- comparator kick (F8) ----------------
    # the window's end can fall past the hold with the output low-pass's tail in it, when the
    # held difference tracks the sampler's input again: the kick is read by the hold's end at most
    kick, kick_cmp_ok, _ = kick_figures(vdd, dvdd, vcm_h, min(win_b, T_HOLD))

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
    print("q_leak_fc = %.4f" % (q_lk * 1e15))
    print("a_s_mv = %.2f" % (h1 * 1e3))
    print("iso_db = %.2f" % iso)
    print("cmp_ok = %d" % (1 if cmp_ok and kick_cmp_ok else 0))
    print("q_fc_per_mv = %.4f" % (qpv * 1e15 / 1e3))
    print("q_leak_zero_fc = %.4f" % (q_leak * 1e15))
    print("q_leak_vctrl_v = %.2f" % q_lk_vc)
    print("cmp_kick_mv = %.3f" % (kick * 1e3))
    print("pulser_ua = %.3f" % pulser_ua)
    # extra figures (not judged by any locked row)
    print("q_zero_fc = %.4f" % (q_zero * 1e15))
    for vc, lk, qv, wa, wb in rows:
        print("sspd bench: vctrl %.1f V: charge outside the window %.4f fC, %.4f fC/mV, window "
              "%.3f to %.3f ns" % (vc, lk * 1e15, qv * 1e12, wa * 1e9, wb * 1e9), file=sys.stderr)
    print("vcm_hold_v = %.4f" % vcm_h)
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
