#!/usr/bin/env python3
# ==========================================================================================
# bias.py  Bias bench: bias_cgm, out_buf and worst VCE
# ==========================================================================================
"""bias bench: the constant-swing bias cell (bias_cgm) and the output buffer (out_buf).

Run 1, bias_cgm (four instances in two decks, Xd and Xo in one, the ramped Xr1 and Xr2 in the
other: doc/notes/bias-op-unpowered-hbt.md; each output into an npn13G2 diode with an rppd
emitter resistor, about 0.9 V, plus 20 fF of route):
  Xd  vdd and en at the corner's {vdd}: operating point, a supply sweep of vdd-20 mV, vdd,
      vdd+20 mV and a temperature sweep of T-10, T, T+10 C (T the corner's temperature);
  Xr1 vdd and en ramped from 0 over 1 us;  Xr2 the same over 10 ns;
  Xo  en low at the operating point (every output must be off), then en rising at 0.2 us
      with vdd steady: en_start_ok, en_start_ns (into the 10% band).
  Prints ib_ua (ib1 at the corner), ib0_ua, ib_tc_ppm (d ib1/dT over +-10 C, per kelvin,
  relative), ib_push_pct_per_v (the seven outputs' total current against vdd, from the supply
  sweep, in percent of the current per volt), bias_mw (the cell's own supply power: vdd
  current less the seven outputs),
  startup_ok (1 when all seven outputs of both ramped instances sit within 10% of Xd's
  currents from 0.2 us before (ramp end + 2 us) to the end of the run, else 0), and extra
  figures (startup_1us_ns, startup_10ns_ns: when ib1 enters that band for good).
Run 2, out_buf: ib from an ideal 100 uA source, inputs an ideal differential sine at ring
  levels (common mode vdd - 0.2 V, 0.15 V amplitude per side), 200 fF per output side; vdd,
  ib and the input common mode ramp up over 1 ns (an operating point with the pair's bases
  at vdd - 0.2 V failed at fast_cold: doc/notes/outbuf-op-cold.md), then 6 ns settle and 16
  cycles measured; outbuf_cin_ff is the fundamental of the inp current in quadrature. A second instance runs at 5.6 GHz (1.1 x the ring's top at fast_cold).
  Prints swing_mvpp (differential peak-to-peak at 3.2 GHz), duty_pct (high time of the
  differential output over the period, at its zero crossing), delay_ps (input differential
  crossing to output differential crossing, mean of both edges), outbuf_mw (vdd current plus
  ib, times vdd), and extra figures.
Run 3, worst VCE of every npn13G2 (the kit's model holds VCE <= 1.6 V), from operating
  points at the corner, each block in its own deck:
  bias_cgm  instance Xd of run 1 (its op, read from the same run);
  iso_buf   ib from an ideal 100 uA, inputs at the ring's common mode (vdd - 0.25 V);
  ring      ring_vco (ring_stage, cap_bank) with an ideal 300 uA into ib, band 8, vctrl 0.5 V,
            at its balanced DC point (no kick).
  Prints vce_max_v_bias_cgm, vce_max_v_iso_buf, vce_max_v_ring (and vce_max_dev_BLOCK, the
  device, on stderr) and iso_buf_mw, ring_mw (vdd power of the block, ib included). The
  bench's netlist must hold iso_buf, ring_stage and cap_bank (its cells in
  signoff/tusring.toml); it fails with the reason when one is missing.
Time step: 200 points a 3.2 GHz cycle (1.5625 ps).
"""
import sys
import os
import re

import numpy as np

import spicerun
import waves

TRAPZ = getattr(np, "trapezoid", None) or np.trapz

HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
WORK = os.environ.get("SIGNOFF_DIR")
NUM = r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?"

F_OUT = 3.2e9         # output frequency judged
F_HI = 5.6e9          # 1.1 x the ring's top at fast_cold
VA = 0.15             # ring swing: 0.3 V peak-to-peak per side
CM_DROP = 0.2         # ring common mode below vdd
CLOAD = "200f"        # the link's clock driver, per side
T_RAMP_OB = 1e-9
T_SETTLE_OB = 7e-9    # measure from here (ramp + 6 ns)
N_CYC = 16
DT_OB = 1.0 / F_OUT / 200
T_SU = (1e-6, 10e-9)  # vdd ramps for start-up
T_HOLD = 2e-6         # after each ramp
T_EN = 0.2e-6         # en rises (1 ns edge) with vdd steady, instance Xo
T_EN_HOLD = 1e-6
DV_PUSH = 0.02        # supply step each side for ib_push_pct_per_v


def die(msg):
    spicerun.fail("bias", msg)


def ngspice(name, lines):
    """Run the deck of these lines as WORK/name.sp (log WORK/name.log); return the log."""
    return spicerun.ngspice("bias", WORK, name, "\n".join(lines) + "\n")


def grab(text, name):
    m = re.findall(r"^%s\s*=\s*(%s)" % (re.escape(name), NUM), text, re.M)
    if not m:
        die("measurement %s missing" % name)
    v = float(m[-1])
    if not np.isfinite(v):
        die("measurement %s not finite" % name)
    return v


def push_pct_per_v(volts, amps):
    """Supply pushing of a current in percent per volt: three operating points at vdd - dv,
    vdd and vdd + dv (volts rising), the current at each (amps)."""
    if len(volts) != 3 or len(amps) != 3:
        raise ValueError("three operating points needed, got %d and %d" % (len(volts), len(amps)))
    if not all(np.isfinite(x) for x in list(volts) + list(amps)):
        raise ValueError("a point is not finite")
    lo, mid, hi = volts
    if not lo < mid < hi:
        raise ValueError("supply points not rising: %r" % (list(volts),))
    if amps[1] <= 0:
        raise ValueError("no current at the nominal supply")
    return 100.0 * (amps[2] - amps[0]) / (hi - lo) / amps[1]


# ------------------------------------------------------------------ run 1: bias_cgm
LOADS = [  # (output, npn units, rppd width): about 100 uA per unit, 1 kohm per unit width
    ("ib0", 3, "3u"), ("ib1", 1, "1u"), ("ib2", 1, "1u"), ("ib3", 1, "1u"),
    ("ib4", 1, "1u"), ("ib5", 1, "1u"), ("ib6", 1, "1u")]


def bias_instance(tag, vsup, ven):
    """One bias_cgm with its seven loads; output currents through 0 V sources vm_<tag>_<k>."""
    s = []
    outs = " ".join("%s_%s" % (o, tag) for o, _, _ in LOADS)
    s.append("X%s %s 0 %s %s bias_cgm" % (tag, vsup, ven, outs))
    for o, n, w in LOADS:
        s.append("vm_%s_%s %s_%s l_%s_%s 0" % (tag, o, o, tag, tag, o))
        s.append("Cr_%s_%s %s_%s 0 20f" % (tag, o, o, tag))   # about 200 um of route to its block
        s.append("XQl_%s_%s l_%s_%s l_%s_%s e_%s_%s 0 npn13G2 Nx=1 m=%d"
                 % (tag, o, tag, o, tag, o, tag, o, n))
        s.append("XRl_%s_%s e_%s_%s 0 0 rppd w=%s l=3.8u" % (tag, o, tag, o, w))
    return s


def run_bias(temp, vdd):
    """Two decks: the powered instances (operating point, temperature sweep), then the ramps.
    In one deck the op failed at fast_cold: npn13G2 at 0 V bias (an instance whose supply
    ramp starts at 0) sends NaN into its self-heating node (doc/notes/bias-op-unpowered-hbt.md)."""
    t1, t2 = T_SU
    tend = t1 + T_HOLD
    head = [".include \"%s\"" % HEADER, ".include \"%s\"" % NETLIST]
    L = ["* bias bench run 1a: bias_cgm operating point"] + head + ["Vd sd 0 {vdd}", "Vo so 0 {vdd}"]
    L += bias_instance("d", "sd", "sd")
    L += bias_instance("o", "so", "eno")
    L.append("Veno eno 0 pwl(0 0 %g 0 %g {vdd})" % (T_EN, T_EN + 1e-9))
    L.append(".control")
    L.append("op")
    for o, _, _ in LOADS:
        L.append("let op_%s = i(vm_d_%s)" % (o, o))
    L.append("let op_idd = -i(Vd)")
    L.append("let op_vdd = v(sd)")
    L.append("let op_vib1 = v(ib1_d)")
    L.append("let op_vib0 = v(ib0_d)")
    L.append("let off_idd = -i(Vo)")
    L.append("let off_ib = " + " + ".join("i(vm_o_%s)" % o for o, _, _ in LOADS))
    L.append("print " + " ".join("op_%s" % o for o, _, _ in LOADS)
             + " op_idd op_vdd op_vib1 op_vib0 off_idd off_ib")
    L.append("dc Vd %.6g %.6g %.6g" % (vdd - DV_PUSH, vdd + DV_PUSH, DV_PUSH))
    L.append("let push_v = v(sd)")
    L.append("let push_i = " + " + ".join("i(vm_d_%s)" % o for o, _, _ in LOADS))
    L.append("let push_n = length(push_i)")
    for k, tag in enumerate(("lo", "mid", "hi")):
        L.append("let push_v_%s = push_v[%d]" % (tag, k))
        L.append("let push_i_%s = push_i[%d]" % (tag, k))
    L.append("print push_n push_v_lo push_v_mid push_v_hi push_i_lo push_i_mid push_i_hi")
    L.append("dc temp %g %g 10" % (temp - 10, temp + 10))
    L.append("let tc_i = i(vm_d_ib1)")
    L.append("let tc_lo = tc_i[0]")
    L.append("let tc_mid = tc_i[1]")
    L.append("let tc_hi = tc_i[2]")
    L.append("print tc_lo tc_mid tc_hi")
    L.append("tran 0.5n %g 0 2n" % (T_EN + T_EN_HOLD))
    L.append("wrdata %s i(vm_o_ib1) i(vm_o_ib0)" % os.path.join(WORK, "bias_en.dat"))
    L.append(".endc")
    L.append(".end")
    text = ngspice("bias_dc", L)
    L = ["* bias bench run 1b: bias_cgm start-up from vdd ramps (en follows vdd)"] + head + [
        "Vr1 sr1 0 pwl(0 0 %g {vdd})" % t1,
        "Vr2 sr2 0 pwl(0 0 %g {vdd})" % t2]
    L += bias_instance("r1", "sr1", "sr1")
    L += bias_instance("r2", "sr2", "sr2")
    L.append(".control")
    L.append("tran 0.5n %g 0 2n" % tend)
    L.append("wrdata %s %s" % (os.path.join(WORK, "bias_su.dat"),
                               " ".join("i(vm_r1_%s) i(vm_r2_%s)" % (o, o) for o, _, _ in LOADS)))
    L.append(".endc")
    L.append(".end")
    ngspice("bias_su", L)
    return text, tend


def bias_figures(temp, vdd):
    text, tend = run_bias(temp, vdd)
    op = {o: grab(text, "op_" + o) for o, _, _ in LOADS}
    idd, vdd = grab(text, "op_idd"), grab(text, "op_vdd")
    lo, mid, hi = grab(text, "tc_lo"), grab(text, "tc_mid"), grab(text, "tc_hi")
    off_ib, off_idd = grab(text, "off_ib"), grab(text, "off_idd")
    if min(op.values()) <= 0 or mid <= 0:
        die("bias_cgm gives no current at the operating point")
    out_sum = sum(op.values())
    if grab(text, "push_n") != 3:
        die("supply sweep gave %g points, not 3" % grab(text, "push_n"))
    if abs(grab(text, "push_v_mid") - vdd) > 1e-6:
        die("supply sweep centred at %g V, the operating point at %g V"
            % (grab(text, "push_v_mid"), vdd))
    try:
        push = push_pct_per_v([grab(text, "push_v_" + k) for k in ("lo", "mid", "hi")],
                              [grab(text, "push_i_" + k) for k in ("lo", "mid", "hi")])
    except ValueError as e:
        die("ib_push_pct_per_v: %s" % e)
    d = np.loadtxt(os.path.join(WORK, "bias_su.dat"))
    t = d[:, 0]
    ok = 1
    t_in = {}
    for k, (o, _, _) in enumerate(LOADS):
        for j, (tr, tag) in enumerate(zip(T_SU, ("r1", "r2"))):
            i = d[:, 2 * (2 * k + j) + 1]
            bad = np.abs(i / op[o] - 1.0) > 0.10
            # in the 10% band over the last 0.2 us before (ramp end + 2 us), and on to the end
            if np.any(bad[t >= tr + T_HOLD - 0.2e-6]):
                ok = 0
            if o == "ib1":
                nb = np.nonzero(bad)[0]
                t_in[tag] = t[0] if not len(nb) else \
                    (t[nb[-1] + 1] if nb[-1] + 1 < len(t) else float("nan"))
    e = np.loadtxt(os.path.join(WORK, "bias_en.dat"))
    te, ie1, ie0 = e[:, 0], e[:, 1], e[:, 3]
    bad_e = (np.abs(ie1 / op["ib1"] - 1.0) > 0.10) | (np.abs(ie0 / op["ib0"] - 1.0) > 0.10)
    en_ok = int(not np.any(bad_e[te >= T_EN + T_EN_HOLD - 0.2e-6]))
    nb = np.nonzero(bad_e)[0]
    t_en = te[nb[-1] + 1] - T_EN if len(nb) and nb[-1] + 1 < len(te) else float("nan")
    print("ib_ua = %.3f" % (op["ib1"] * 1e6))
    print("ib0_ua = %.3f" % (op["ib0"] * 1e6))
    print("ib_tc_ppm = %.1f" % ((hi - lo) / 20.0 / mid * 1e6))
    print("ib_push_pct_per_v = %.3f" % push)
    print("bias_mw = %.4f" % ((idd - out_sum) * vdd * 1e3))
    print("startup_ok = %d" % ok)
    # extra figures
    for o in ("ib2", "ib3", "ib4", "ib5", "ib6"):
        print("%s_ua = %.3f" % (o, op[o] * 1e6))
    print("bias_total_mw = %.4f" % (idd * vdd * 1e3))
    print("ib1_pin_v = %.4f" % grab(text, "op_vib1"))
    print("ib0_pin_v = %.4f" % grab(text, "op_vib0"))
    print("ib_off_na = %.3f" % (off_ib * 1e9))
    print("bias_off_uw = %.4f" % (off_idd * vdd * 1e6))
    print("en_start_ok = %d" % en_ok)
    if np.isfinite(t_en):
        print("en_start_ns = %.1f" % (t_en * 1e9))
    for tag, tr in zip(("r1", "r2"), T_SU):
        if np.isfinite(t_in.get(tag, float("nan"))):
            print("startup_%s_ns = %.1f" % ("1us" if tag == "r1" else "10ns", t_in[tag] * 1e9))


# ------------------------------------------------------------------ run 2: out_buf
def run_outbuf():
    dat = os.path.join(WORK, "out_buf.dat")
    tend = T_SETTLE_OB + N_CYC / F_OUT
    L = ["* bias bench run 2: out_buf", '.include "%s"' % HEADER, '.include "%s"' % NETLIST,
         "Vdd vdd 0 pwl(0 0 %g {vdd})" % T_RAMP_OB,
         "Vcm cm 0 pwl(0 0 %g {vdd-%g})" % (T_RAMP_OB, CM_DROP)]
    for tag, f in (("a", F_OUT), ("b", F_HI)):
        L += ["Iib_%s vdd ib_%s pwl(0 0 %g 100u)" % (tag, tag, T_RAMP_OB),
              "Vip_%s inp_%s cm sin(0 %g %g 0 0 0)" % (tag, tag, VA, f),
              "Vin_%s inn_%s cm sin(0 %g %g 0 0 0)" % (tag, tag, -VA, f),
              "Vs_%s vdd vdd_%s 0" % (tag, tag),
              "X%s vdd_%s 0 inp_%s inn_%s outp_%s outn_%s ib_%s out_buf"
              % (tag, tag, tag, tag, tag, tag, tag),
              "Clp_%s outp_%s 0 %s" % (tag, tag, CLOAD),
              "Cln_%s outn_%s 0 %s" % (tag, tag, CLOAD)]
    L += [".control",
          "tran %g %g 0 %g" % (DT_OB, tend, DT_OB),
          "let vo_a = v(outp_a)-v(outn_a)",
          "let vi_a = v(inp_a)-v(inn_a)",
          "let vo_b = v(outp_b)-v(outn_b)",
          "let ia = i(Vip_a)",
          "let isup = i(Vs_a)",
          "meas tran idd_a avg isup from=%g to=%g" % (T_SETTLE_OB, tend),
          "meas tran vdd_a avg v(vdd) from=%g to=%g" % (T_SETTLE_OB, tend),
          "meas tran vib_a avg v(ib_a) from=%g to=%g" % (T_SETTLE_OB, tend),
          "wrdata %s vo_a vi_a vo_b ia" % dat,
          ".endc", ".end"]
    text = ngspice("out_buf", L)
    return text, dat, tend


def outbuf_figures():
    text, dat, tend = run_outbuf()
    d = np.loadtxt(dat)
    t = d[:, 0]
    vo, vi, vob, ia = d[:, 1], d[:, 3], d[:, 5], d[:, 7]
    sel = t >= T_SETTLE_OB
    if sel.sum() < N_CYC * 100:
        die("out_buf transient too short")
    ts, vos, vis, vobs, ias = t[sel], vo[sel], vi[sel], vob[sel], ia[sel]
    swing = vos.max() - vos.min()
    ro, fo = waves.crossings(ts, vos), waves.crossings(ts, vos, rising=False)
    ri, fi = waves.crossings(ts, vis), waves.crossings(ts, vis, rising=False)
    if len(ro) < N_CYC - 2 or len(fo) < N_CYC - 2 or len(ri) < N_CYC - 2:
        die("out_buf output does not toggle at 3.2 GHz (%d crossings)" % len(ro))
    per = np.mean(np.diff(ro))
    # high time: each rising crossing to the next falling crossing
    highs = [f - r for r in ro for f in fo[fo > r][:1]]
    duty = 100.0 * np.mean(highs) / per
    # delay: each input crossing to the next output crossing of the same direction
    dl = [o - x for x in ri for o in ro[ro > x][:1]] + [o - x for x in fi for o in fo[fo > x][:1]]
    delay = np.mean(dl)
    if delay > 0.75 * per:  # an input crossing just after an output one: wrap
        delay -= per
    idd = grab(text, "idd_a")   # i(Vs_a): vdd into the buffer
    vdd = grab(text, "vdd_a")
    # input capacitance: the fundamental of i(Vip) in quadrature with v = VA sin(wt)
    w = 2 * np.pi * F_OUT
    span = (ts[-1] - ts[0])
    ncyc = np.floor(span * F_OUT)
    m = ts <= ts[0] + ncyc / F_OUT
    # i(Vip) flows into the source's + node, so the current into the buffer is -ia
    iq = 2.0 * TRAPZ(-ias[m] * np.cos(w * ts[m]), ts[m]) / (ncyc / F_OUT)
    cin = iq / (VA * w)
    selb = t >= T_SETTLE_OB
    swing_b = vob[selb].max() - vob[selb].min()
    rb = waves.crossings(t[selb], vob[selb])
    print("swing_mvpp = %.1f" % (swing * 1e3))
    print("duty_pct = %.3f" % duty)
    print("delay_ps = %.2f" % (delay * 1e12))
    print("outbuf_mw = %.4f" % ((idd + 100e-6) * vdd * 1e3))
    print("outbuf_freq_ghz = %.4f" % (1e-9 / per))
    print("outbuf_cin_ff = %.2f" % (cin * 1e15))
    print("swing_5g6_mvpp = %.1f" % (swing_b * 1e3))
    print("toggles_5g6 = %d" % len(rb))
    print("outbuf_ib_v = %.4f" % grab(text, "vib_a"))


# ------------------------------------------------------------------ run 3: worst VCE
def subckt_text(name):
    """The text of .subckt name .. .ends from the corner's netlist; fail when it is not there."""
    with open(NETLIST) as fh:
        text = fh.read()
    m = re.search(r"^\s*\.subckt\s+%s\b.*?^\s*\.ends" % re.escape(name), text, re.I | re.M | re.S)
    if not m:
        die("%s is not in the corner's netlist: list it among the bias bench's cells in "
            "signoff/tusring.toml (its worst VCE is measured here)" % name)
    return m.group(0)


def npn_terminals(name):
    """[(device, c, e)] of every npn13G2 in subckt name (ports as in the subckt)."""
    text = subckt_text(name)
    lines, devs = [], []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    ports = lines[0].split()[2:]
    for line in lines[1:]:
        tok = line.split()
        if len(tok) >= 6 and tok[0][0] in "xX" and tok[5].lower() == "npn13g2":
            devs.append((tok[0], tok[1], tok[3]))
    if not devs:
        die("no npn13G2 found in %s" % name)
    return ports, devs


def node_expr(path, ports, conn, node):
    """ngspice vector of subckt node `node` of instance path (e.g. xi or xr.xs1), whose ports
    connect to conn (the instance's nets at the level above, already expressions)."""
    if node in ports:
        return conn[ports.index(node)]
    if node in ("0", "gnd"):
        return "0"
    return "v(%s.%s)" % (path, node)


def vce_prints(block, path, conn):
    """(let lines, names): one vector vce_<k> a device of block at instance path."""
    ports, devs = npn_terminals(block)
    lets, names = [], []
    for k, (dev, c, e) in enumerate(devs):
        vc = node_expr(path, ports, conn, c)
        ve = node_expr(path, ports, conn, e)
        nm = "vce_%s_%d" % (path.replace(".", "_"), k)
        lets.append("let %s = %s - %s" % (nm, vc, ve))
        names.append((nm, "%s.%s" % (path, dev)))
    return lets, names


def worst(text, names, block):
    vals = [(grab(text, nm), dev) for nm, dev in names]
    v, dev = max(vals)
    print("vce_max_v_%s = %.4f" % (block, v))
    print("bias bench: worst VCE of %s: %.4f V at %s" % (block, v, dev), file=sys.stderr)


def vce_figures(text_bias):
    # bias_cgm: instance Xd of run 1 (supply sd, outputs ib*_d); its op is re-run here
    head = [".include \"%s\"" % HEADER, ".include \"%s\"" % NETLIST]
    L = ["* bias bench run 3a: bias_cgm operating point, worst VCE"] + head + ["Vd sd 0 {vdd}"]
    L += bias_instance("d", "sd", "sd")
    outs = ["v(%s_d)" % o for o, _, _ in LOADS]
    lets, names = vce_prints("bias_cgm", "xd", ["v(sd)", "0", "v(sd)"] + outs)
    L += [".control", "op"] + lets + ["print " + " ".join(n for n, _ in names), ".endc", ".end"]
    worst(ngspice("vce_bias", L), names, "bias_cgm")

    # iso_buf alone: ideal 100 uA, inputs at the ring's common mode
    L = ["* bias bench run 3b: iso_buf operating point, worst VCE"] + head + [
        "Vdd vdd 0 {vdd}", "Vcm inp 0 {vdd-0.25}", "Vcn inn 0 {vdd-0.25}",
        "Iib vdd ib 100u", "Vs vdd vsi 0",
        "Xi vsi 0 inp inn outp outn ib iso_buf", "Cop outp 0 90f", "Con outn 0 90f"]
    lets, names = vce_prints("iso_buf", "xi", ["v(vsi)", "0", "v(inp)", "v(inn)", "v(outp)",
                                               "v(outn)", "v(ib)"])
    L += [".control", "op"] + lets + ["let iso_mw = (i(Vs) + 100e-6) * v(vdd) * 1e3",
                                       "print " + " ".join(n for n, _ in names) + " iso_mw",
                                       ".endc", ".end"]
    t = ngspice("vce_iso", L)
    worst(t, names, "iso_buf")
    print("iso_buf_mw = %.4f" % grab(t, "iso_mw"))

    # the ring (ring_vco: ring_stage and cap_bank) at its balanced DC point
    subckt_text("cap_bank")
    L = ["* bias bench run 3c: ring_vco operating point, worst VCE"] + head + [
        '.include "%s"' % os.path.abspath("spice/ring_vco.sp"),
        "Vdd vdd 0 {vdd}", "Vs vdd vsr 0", "Ibr vdd ib 300u", "Vc vctrl 0 0.5",
        "Vb0 b0 0 0", "Vb1 b1 0 0", "Vb2 b2 0 0", "Vb3 b3 0 {vdd}", "Vbh bh 0 0",
        "XR vsr 0 vctrl b0 b1 b2 b3 bh ib o1p o1n o2p o2n o3p o3n ring_vco"]
    lets, names = [], []
    nodes = {1: ("o3p", "o3n", "o1p", "o1n"), 2: ("o1p", "o1n", "o2p", "o2n"),
             3: ("o2p", "o2n", "o3p", "o3n")}
    for k in (1, 2, 3):
        conn = ["v(vsr)", "0"] + ["v(%s)" % n for n in nodes[k]] + ["v(vctrl)", "v(ib)"]
        a, b = vce_prints("ring_stage", "xr.xs%d" % k, conn)
        lets += a
        names += b
    L += [".control", "op"] + lets + ["let ring_mw = (i(Vs) + 300e-6) * v(vdd) * 1e3",
                                       "print " + " ".join(n for n, _ in names) + " ring_mw",
                                       ".endc", ".end"]
    t = ngspice("vce_ring", L)
    worst(t, names, "ring")
    print("ring_mw = %.4f" % grab(t, "ring_mw"))


def corner_value(name, header_pattern, what):
    """The corner's value from environment variable name, else from the header's line."""
    value = os.environ.get(name)
    if value is not None:
        return value
    m = re.search(r"^\s*%s(%s)" % (header_pattern, NUM), open(HEADER).read(), re.M | re.I)
    if not m:
        die("corner %s unknown (no %s, and the header does not give it)" % (what, name))
    return m.group(1)


def main():
    if not (HEADER and NETLIST and WORK):
        die("run under signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR unset)")
    temp = corner_value("SIGNOFF_TEMP", r"\.temp\s+", "temperature")
    vdd = corner_value("SIGNOFF_VDD", r"\.param\s+vdd\s*=\s*", "supply")
    bias_figures(float(temp), float(vdd))
    outbuf_figures()
    vce_figures(None)


if __name__ == "__main__":
    main()
