..
   ============================================================================
   design_review.rst   Design review findings, fixes and status
   ============================================================================

=====================
tusring design review
=====================

1  Reviews
==========

The plan of tusring was reviewed before any design work by reviewers who had no part in it
and were given only the requirements and the plan. They worked concrete cases through it at
the worst corner (headroom, range, stability and start-up with real loads, the logic's
sequences, the run time of the longest bench), recomputed its budgets and reported only faults
they could show with a failing case. The first and second cuts were reviewed for the same
kinds of fault, from their netlists, benches and logs and from short runs of the reviewers'
own. No requirement was eased in any review. The findings of the fourth review that are
answered so far (J2, J4, J8) are in section 4; J1, J3 and J5 to J7 are not answered yet.

The reviews held so far are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 26 54 20

   * - Review
     - Design under review
     - Findings
   * - Review of the plan
     - The first plan
     - R1 to R8
   * - Second review of the plan
     - The plan after R1 to R8
     - Cases 1 to 5
   * - Review of the first cut
     - The first transistor loop, locked at every corner at N = 32
     - F1 to F14
   * - Review of the second cut
     - The six-slice varactor on a bias ladder, the replica preset, real dummy taps, pulser
       drain switches and the fitted model with the logic
     - G1 to G8
   * - Review of the third cut
     - The specification's two runs in the loop bench, the measurements' tests and the faults
       in circuits
     - H1 to H4
   * - Review of the fourth cut
     - The half-step bank, the eighth-unit pulser with its gm bits as unit copies, and the
       settling run from the IP's preset, with a tuning run and a whole-loop run at the slow
       and cold crossing
     - J1 to J8

The lesser remarks that a review listed below its findings are not rows of this document.

2  Severity and status
======================

A finding is graded as its review graded it where the review did so. R1 to R8 passed that
review's bar for serious faults, and G1 to G8 and H1 to H4 carry their own grade. The other findings are
graded here by their effect. A finding is serious when a row of the specification can fail or
be judged wrongly because of it, or when a device leaves the PDK's limits. It is minor when a
margin, a budget or a test falls short while the rows still hold.

The status words have the meanings given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Status
     - Meaning
   * - Met
     - The fix is in the design and its test passes at every corner it names.
   * - Built
     - The fix is in the design, and its effect is not measured on its own.
   * - Open
     - The fix is not made, not complete, or not run at every corner. An open finding that
       a row or a cell of the specification depends on stands in the pending list that CI
       prints (``signoff/pending``) under the key given in its row.

3  Runs
=======

Every figure in the status column of section 4 names the run that made it. The figures of a
failing case are those its review gave. Figures at three corners read typ / slow_hot /
fast_cold. The runs are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Run
     - What was run
   * - *bench*, 2026-12-22
     - ``signoff sim signoff/tusring.toml BENCH --corner C`` at each corner on this machine,
       on the circuits of the first cut.
   * - *bench*, 2026-12-23
     - The same command on the circuits of the second cut. The loop bench at slow_hot and
       fast_cold was run in folders made as ``signoff`` makes them, with other runs beside it.
   * - CI run of 70d80ec
     - ``signoff run`` on every configuration at commit 70d80ec. The divider and pfd circuits
       have not changed since.
   * - CI run of ee81e14
     - ``signoff run`` on every configuration at commit ee81e14.
   * - logic bench, *date*
     - ``signoff sim signoff/tusring.toml logic --corner typ`` (``make logic``). The RTL bench
       and its synthesis are the same at every corner.
   * - tests, 2026-12-22
     - ``python3 tests/run.py``, the project's own cases in ``tests/cases/``.
   * - loop bench, commit 0b5397e
     - ``signoff sim signoff/tusring.toml loop --corner C`` at typ and slow_hot (2026-12-23),
       the lock run from −10 ps, beside the faults stage of the CI run of a8ee76f.
   * - CI run of a8ee76f
     - ``.ci/run`` on a clean clone of commit a8ee76f (2026-12-23): the project's own tests
       and ``signoff run signoff/tusring.toml``.
   * - CI run of acfdd39
     - The same on a clean clone of commit acfdd39 (2026-12-24), the lock run of 0.5 µs.
   * - ``make starts``, 2026-12-24
     - ``make starts N=24 CORNER=typ``, ``N=28`` and ``N=32``: the six start benches, 0.8 µs
       each.
   * - ``signoff sim`` of the loop bench, 2026-12-24
     - ``signoff sim signoff/tusring.toml loop --corner C`` at each corner: the settling run
       and the transistor run that stand in for the whole transistor lock.
   * - ``make corners``, 2026-12-24
     - The whole transistor lock run beside the step run (bench ``loop_whole``) at the three
       corners side by side.
   * - CI run of 83043af
     - ``.ci/run`` on a clean clone of commit 83043af (2026-12-24), the first with the two runs.
   * - CI run of eb76525
     - The same on a clean clone of commit eb76525 (2026-12-24), the shorter vctrl search.
   * - loop bench, commits bf4e209 and 947eedb
     - ``signoff sim signoff/tusring.toml loop --corner C`` (2026-12-24), the settling run from
       the preset: typ and slow_hot on bf4e209, fast_cold on 947eedb (its 1.6 µs run).
   * - ``make corners`` from the preset, commit 947eedb
     - The whole transistor lock from the preset, 2.4 µs, the three corners side by side
       (2026-12-24).
   * - CI run of 7b27b7c
     - ``.ci/run`` on a clean clone of commit 7b27b7c (2026-12-24), the settling run from the
       preset; ``make corners`` ran beside it for its first part.
   * - tuning bench, 2026-12-25 (build/t3)
     - ``signoff sim signoff/tusring.toml tuning --corner C --out build/t3_C`` at the three
       corners and, with ``--at``, at both crossings (``make tuning-crossings``), on the
       threshold-replica varactor and the regulated bias_cgm, beside other runs.
   * - divider bench, 2026-12-25
     - ``signoff sim signoff/tusring.toml divider --corner C`` at the three corners on the
       earlier varactor, and ``make divider-crossings`` on the final one.
   * - model bench, 2026-12-25 (build/m5)
     - ``signoff sim signoff/tusring.toml model --corner C --out build/m5_C``, the drift runs
       at every N, on the final circuits.
   * - ``make loop-crossing``, 2026-12-25
     - The whole transistor lock from the preset, 2.4 µs, N = 24 and N = 32 side by side, ss
       devices with wcs passives at −40 °C and 1.71 V, on the final circuits.

4  Findings
===========

The findings of the four reviews are given in the table below, with their status after
the CI run of commit acfdd39, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 21 7 22 18 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - R1
     - At slow_hot, N = 32, a 130 ps dead zone and a +50 ps residual leave the helper letting
       go 180 ps from the lock point, so the sampler pulls toward the neighbouring edge and
       the helper pulls back every cycle.
     - Serious
     - iso_buf and the divider tap one node pair, clk_d passes a replica of the divider path,
       and the dead zone is biased to 55 to 100 ps. The margin rule is
       \|ε\| + 10 ps ≤ DZ and DZ + \|ε\| + 10 ps ≤ T/2.
     - Row ``dead_zone_margin`` (loop bench), row ``dead_zone`` (pfd bench), start benches
       ``loop_dzp`` and ``loop_dzn`` (±DZ, N = 32).
     - Met. Margin 70.8 / 39.2 / 58.0 ps from −10 ps and dead zone 77 / 103 / 61 ps (CI run
       of acfdd39). The ±DZ starts locked at every corner on the first cut (start benches,
       2026-12-22); on this cut at typ they came back to the right edge at N = 24, 28 and 32,
       and N = 28 from −DZ and N = 32 from both met the lock rule in 0.8 µs (``make starts``,
       2026-12-24).
   * - R2
     - At fast_cold the PDK moves the ring by about ×1.25, so a 2.0 GHz bottom band lands
       near 2.5 GHz, and at slow_hot a 4.0 GHz top falls to 3.2 GHz.
     - Serious
     - A typical range of 1.85 to 4.1 GHz (capacitance ratio of at least 2.2).
     - Rows ``range_low``, ``range_high``, ``band_overlap`` (tuning bench).
     - Met. fmin 1.879 / 1.531 / 2.349 GHz, fmax 4.092 / 3.406 / 4.892 GHz, overlap
       49.4 / 55.4 / 35.7 % (tuning bench, 2026-12-23). The tuning bench's ring ran up to
       4.6 % faster than the same band in the loop on the first cut (tuning and loop benches,
       2026-12-22), which is not yet taken into these rows.
   * - R3
     - At typ, N = 32, the search tries bands up to 4 GHz, so the TSPC sees 1.0 GHz
       (about 1.3 GHz at fast_cold), misses edges and drives the search to the fastest band.
     - Serious
     - The divider path counts right up to 1.1 × f_top / 4 at each corner from any initial
       state.
     - Row ``divider_range`` (divider bench: top band at the fast end of vctrl, every
       initial state, nsel switched mid-count).
     - Met. 0 miscounts at every corner (CI run of 70d80ec), and since J4 at 1.1 times the
       ring's top measured in the bench's own run.
   * - R4
     - At fast_cold, N = 24, locked near a band edge, the loop gain falls to 0.15 to 0.32 of
       nominal, giving 1 to 1.7 MHz of bandwidth and 2.2 to 3 dB of peaking.
     - Serious
     - Constant-swing tails, an rppd-degenerated transconductor, a timed pulse, a
       distributed-bias varactor, lock in the band's central half, and the loop-gain product
       held within 2.2:1.
     - Rows ``bandwidth``, ``peaking`` (model bench, each N at both ends of its lock window).
     - Met. Bandwidth 3.85–5.97 / 3.80–5.43 / 4.33–7.03 MHz, peaking 1.32–1.73 / 1.26–1.55 /
       1.37–1.85 dB (model bench, 2026-12-23). The gm table's entries now sit at codes 5
       and 6, with a code either side (G6).
   * - R5
     - In lock divclk sits a fixed 100 to 200 ps after clk_l, so a clk_l sampler of it goes
       metastable, and the picosecond act pulses are missed.
     - Serious
     - Counters clocked by divclk, results crossed by synchronisers in Gray code, act sticky
       in the pfd until act_clr, and divclk an asynchronous clock in the constraints.
     - Logic bench, group ``edges`` (divclk edges at 0, ±10 and ±100 ps from clk_l, a
       100 ppm sweep); the monitor rows on the model through d_cosim.
     - Met for the RTL. 0 failures in 199 checks (logic bench, 2026-12-23). The RTL runs
       without delays, so the bench shows the Gray-code count and its one-count bound, not
       metastability.
   * - R6
     - A 4-step search on 64-cycle counts stops up to a step from the target, where a band
       with 10 % overlap reaches only about ±3 %, and drift over temperature adds 3 %.
     - Serious
     - A final step that counts the found band and its nearer neighbour over 512 cycles each,
       a varactor ΔC of about two bank LSBs, and a preset band register for each N.
     - Row ``band_search`` (model with the logic, 15 searches a corner over targets across a
       band step); logic bench, group ``search``; a model run locked at −40 °C and ramped to
       125 °C.
     - Open. 0 / 2 / 3 of 15 searches miss, each at an end of the range (model bench,
       2026-12-23). 0 misses in 81 searches of the logic bench (logic bench, 2026-12-22). The
       temperature ramp is not built. Pending ``tusring:spec:band_search``.
   * - R7
     - Lock falls inside the first monitor window, which flags, and the re-search that
       follows is shorter than a window, so every window flags again.
     - Serious
     - The window restarts at lock and at every sequencer state change, only a window begun
       in lock may flag, and the lock detector keeps its own count.
     - Row ``monitor_quiet`` (the logic on the model: lock, a 0.5 % error, re-lock, the first
       window after it); logic bench, group ``monitor``.
     - Met. No false flag at any corner, and a 0.5 % error flagged in 3.16 / 3.8 / 3.16 µs
       (model bench, 2026-12-23).
   * - R8
     - Three corners of 5 µs at 50 steps a 3.2 GHz cycle, with about 350 PSP and 60 HBT
       devices, take over two hours.
     - Serious
     - Start from a preset band and vctrl, lock within 1.5 µs, compare a reference step, at
       most 35 minutes a corner on one core, and no planted fault on the loop bench.
     - The loop and model benches' ``run_min`` at every corner; the CI log's time.
     - Open for the model bench and the whole run. In the CI run of eb76525 (57 minutes,
       2026-12-24) the loop bench, the specification's two runs, took 24.6 / 27.2 / 29.7
       minutes and the model bench 11.98 / 12.93 / 13.56, every bench at once on 8 cores. The
       loop bench carries no planted fault. Pending ``model_bench_time``, ``ci_time``.
   * - Case 1
     - The helper is too weak to pull the loop off a wrong ring edge.
     - Serious
     - A helper pulse at 0.7 T carries more charge than the sampler's peak, while one at the
       dead zone's edge moves the phase by less than the dead zone.
     - Start benches ``loop_dzp``, ``loop_dzn``, ``loop_t7p``, ``loop_t7n``, ``loop_tp``,
       ``loop_tn`` (``make starts N=24``: ±DZ, ±0.7 T and ±T, at N = 24, 28 or 32).
     - Open. Locked from every start at every corner on the first cut (start benches,
       2026-12-22). On this cut at typ (``make starts`` at N = 24, 28 and 32, 2026-12-24,
       the lock run alone for 0.8 µs) no start slipped a cycle or ended on a wrong ring edge
       (divclk within 32 ps of clk_d), but only N = 28 from −DZ and N = 32 from ±DZ met the
       lock rule: the others were still ringing back after the helper let go, 13 to 175 ppm
       in the final 0.4 µs (design note "Loop: the start-phase runs do not settle in
       0.8 us"). The other corners were not run on this cut. On the model, from vctrl and C1
       at the lock point and +0.7 T, every N locks at every corner in 0.31 to 0.49 µs (model bench, CI run of
       a8ee76f). Pending ``review2_case1_phase_sweep``.
   * - Case 2
     - A real frequency error drops lock before the monitor can flag it.
     - Serious
     - The window running when act raises loss of lock goes on and may flag, and the
       sequencer waits for its verdict before a re-search.
     - Logic bench, group ``monitor``; row ``monitor_detect`` (model).
     - Met. A 0.5 % error flagged in 3.16 / 3.8 / 3.16 µs (model bench, 2026-12-23), and in
       3.2 to 9.6 µs at three window positions and both signs (logic bench, 2026-12-22).
   * - Case 3
     - The loop-gain budget leaves out the change of K_vco over process.
     - Serious
     - A 3-bit gm code from a table indexed by N and the band in use, generated by
       ``model/gm_table.py`` from the model bench's block figures at the three corners.
     - Logic bench, group ``regs`` (gm equals the table); rows ``bandwidth``, ``peaking``
       (model bench, same table).
     - Met. Every entry holds 4.27 to 6.70 MHz and at most 1.77 dB at both ends of the lock
       window at every corner where its band holds N fref (``model/gm_table.py`` on the model
       bench's block figures, 2026-12-25, build/g7m_CORNER); every entry is code 5 or 6
       (G6).
   * - Case 4
     - At N = 24 the bands are too narrow to hold lock over drift.
     - Serious
     - A varactor ΔC of 3.5 bank LSBs, or a re-centring step in the logic.
     - Model bench, drift runs at N = 24, 28 and 32 (each locked at both ends of its lock
       window and ramped 5 % each way, ``drift_held_pct_nN``) beside the ring's own drift
       from −40 to 125 °C at each N's lock point (``ring_drift_pct_nN``,
       ``drift_margin_pct``).
     - Open (pending ``drift_margin``). Drift held 3.38 / 4.06 / 4.76 % against a ring drift
       of −5.73 / −6.44 / −7.27 % at typ (N = 24 / 28 / 32), 3.24 / 3.72 / 4.40 % against
       −6.81 / −7.97 / −9.39 % at slow_hot, 3.71 / 4.32 / 5.00 % against −5.09 / −5.57 / −6.06 % at fast_cold (model bench, build/m5_C,
       2026-12-25). The varactor no longer moves with temperature, the ring's own drift is
       left, and neither remedy is built.
   * - Case 5
     - A lost reference stops clk_l while the pfd holds its down output, and nothing reports
       it.
     - Minor
     - A divclk-domain watchdog drops the lock pin.
     - Logic bench, groups ``refloss`` and ``watchdog``.
     - Met. The lock pin falls 264 ns (clk_l stopped low) and 319 ns (stopped high) after
       the reference stops, with no false alarm for divclk from 45 to 210 MHz (logic bench,
       2026-12-22).
   * - F1
     - A steady 50 ppm error reads locked at 0.875 µs, because the error is taken against
       its own mean and only ±10 ps is asked.
     - Serious
     - In the final window a fitted error above 10 ppm, or any slip, reads as not locked.
     - Cases ``lock_*`` on synthetic edges; the lock rule of the loop and model benches.
     - Met. The 12 and 50 ppm drifts and both slips read not locked, the clean lock and the
       5 ppm drift read locked (tests, 2026-12-22).
   * - F2
     - A helper pulse moves the moment of lock past itself, so a slow limit cycle reads
       ``helper_pulses`` = 0.
     - Serious
     - Pulses are counted over the fixed final window.
     - Case ``lock_late_limit_cycle``; the loop bench's count over the final 0.4 µs.
     - Met. The case reads 1 pulse and not locked (tests, 2026-12-22). 0 pulses in the final
       window at typ and fast_cold (loop bench, 2026-12-23).
   * - F3
     - The divider bench's ``residual_ps`` adds constants from other runs and does not move
       when the sampler changes.
     - Minor
     - The figure is dropped, and the loop bench measures the residual in place.
     - Divider bench.
     - Met. Removed in commit 19fd5c2.
   * - F4
     - A pfd that passes at 70 ps, fails from 80 to 120 ps and passes again reports a 70 ps
       dead zone, and the margin takes one side for both terms.
     - Serious
     - A non-monotonic pfd fails the row. DZ − \|ε\| takes the smaller side and
       T/2 − DZ − \|ε\| the larger.
     - pfd bench (``dz_monotonic``); cases ``pfd_monotonic``, ``pfd_hole_80_120``,
       ``pfd_hole_5ps``.
     - Met. Monotonic at every corner, dead zone 77 / 103 / 61 ps (CI run of 70d80ec). A
       non-monotonic pfd prints no ``dz_ps`` (tests, 2026-12-22).
   * - F5
     - K_vco and the ring fit are taken at vctrl 0.9 V, while the filter presets to 0.78 V
       at typ.
     - Serious
     - K_vco and the fit are measured at the corner's preset and at each N's lock point.
     - Tuning bench and ring bench at the preset and the lock points; model bench, K_vco of
       every band across vctrl.
     - Met. At N = 32, K_vco at the preset and the lock point is 1688 / 1692, 1248 / 1481
       and 1487 / 1806 MHz/V (tuning bench, 2026-12-22).
   * - F6
     - The charge per held millivolt is 0.213 / 0.286 / 0.185 fC, −23 % / +50 % against the
       ±15 % the loop gain allows.
     - Serious
     - The pulse's start and end timed through one path, or the delay biased.
     - sspd bench, charge per held mV.
     - Met. The first cut read 0.200 / 0.245 / 0.194 fC at vctrl 0.5 V, +22 % at slow_hot
       (sspd bench, 2026-12-23), and two attempts with a second ramp failed. The third, the
       pulse end at an npn13G2's VBE trip on an eighth-unit pulser with an output low-pass
       of about 0.7 ns, gave 0.0387 / 0.0440 / 0.0412 fC at gm code 4, −6.3 / +6.5 / −0.2 %
       of the mean (sspd bench, 2026-12-25, branch h/pulser2, merged). Built of unit copies
       (G6) it gives 0.0439 / 0.0509 / 0.0444 fC, −5.4 / +9.7 / −4.3 % (sspd bench,
       2026-12-25, build/g7t_CORNER). Design note "Pulser: the pulse width moved with the
       gate delays over the corners".
   * - F7
     - At slow_hot the idle pulser leaks 1.84 µA into vctrl at 1.4 V, most of the dead-zone
       margin in static offset.
     - Serious
     - A drain switch on every segment, open outside the pulse.
     - sspd bench, vctrl swept from 0.3 to 1.5 V.
     - Met. At most 0.104 / 0.152 / 0.060 fC outside the pulse window (sspd bench,
       2026-12-23).
   * - F8
     - The comparator moves the hold nodes by up to 5.3 mV inside the pulse with the sign of
       its decision, about 0.5 ps of dither.
     - Minor
     - Decide after the pulse, or buffer the comparator off the hold capacitors.
     - sspd bench, ``cmp_kick_mv``.
     - Met. The comparator reads its own switched copy of the held sample (1u switches onto
       about 5 fF) and evaluates after they open (design note "sspd: the comparator kicked
       the hold nodes inside the pulse"). ``cmp_kick_mv`` 0.000 / 0.000 / 0.000 with 0 wrong
       signs of 25 at every corner (sspd bench with the main line's pulser, 2026-12-25,
       build/sspd_CORNER), where the first cut read 0.475 / 0.464 / 0.906 mV.
   * - F9
     - bias_cgm's Q3 runs at a VCE of 1.624 V at fast_cold, over the npn13G2 model's 1.6 V.
     - Serious
     - About 34 kΩ of rppd in Q3's collector, about 0.2 V of rppd drop on the collectors of
       iso_buf's followers, and each block's worst VCE printed.
     - Bias bench, worst VCE of each block.
     - Met. bias_cgm 1.017 / 0.950 / 1.071 V with its regulated VBE/R leg (bias bench,
       2026-12-25), iso_buf 1.186 / 1.145 / 1.199 V, ring 0.947 / 0.908 / 1.041 V (bias bench,
       2026-12-23).
   * - F10
     - Ideal capacitors stand in for the taps on ring node pairs 2 and 3.
     - Serious
     - Real dummy taps (``ring_tap``), and node phase measured again.
     - Ring bench, ``node_phase``.
     - Met. 119.47–120.43 / 119.41–120.56 / 119.59–120.28 deg (ring bench, 2026-12-23).
   * - F11
     - At band 4, typ, +10 mV of vdd moves the ring by −3.1 MHz, as much as +10 mV of vctrl.
     - Minor
     - Bias the varactors from the nodes' common mode or a quiet replica, and hold
       \|df/dvdd\| within 200 MHz/V.
     - Tuning bench, ``push_mhz_per_v`` at each N's lock point.
     - Met, and a row of the project's own (``supply_pushing``). With the ring biased from
       bias_cgm as in the loop and vdd moved on the ring and bias_cgm, −35.4 / −40.8 / −46.7,
       −29.7 / −31.1 / −30.3 and −34.3 / −39.8 / −45.9 MHz/V at N = 24 / 28 / 32 (typ /
       slow_hot / fast_cold), −60.9 / −76.0 / −93.7 at ss and −40 °C and −32.3 / −37.1 / −41.5
       at ff, 125 °C and 1.71 V (tuning bench, build/t3_C, 2026-12-25). The earlier −220 at
       slow_hot came from an ideal 300 µA.
   * - F12
     - One bare 1 fF node carries the tail mirror reference of all three stages.
     - Minor
     - 1 kΩ of rppd into 2 pF of cap_cmim on each stage's tail base line.
     - The ring's measured noise (F13).
     - Built. Not measured on its own.
   * - F13
     - A budget of 1.5 ps for the ring would take about 23 mW of ring, while the 5.8 mW ring
       gives 3.8 / 3.0 / 2.5 ps at 3 / 5 / 8 MHz of bandwidth (typ).
     - Minor
     - The jitter budget takes the ring at about 3 ps, and the noise budget confirms it at
       every corner.
     - Noise budget in the model bench (ISF from kicks in one transient, ``.noise`` at the
       cycle's bias points).
     - Met. 3.45 / 3.99 / 2.86 ps at 3.2 GHz, an estimate from simulated sensitivities and
       device noise (model bench, 2026-12-23). The ladder's noise is not in it (G4).
   * - F14
     - Band 0 at typ tunes as a step, so K_vco across a band varies about 10:1.
     - Serious
     - Six varactor slices biased at stepped offsets from an rppd ladder, and the tuning
       bench at 25 vctrl points a band.
     - Tuning bench, K_vco across each N's lock window.
     - Met. With each N's lock point on its code's linear span, K_vco varies 0.85–1.75 /
       1.39–2.38 / 1.03–4.59 % across each lock window against ±15 % (tuning bench on 32
       half-step codes, 2026-12-24).
   * - G1
     - At typ, N = 24, a target midway between two band centres lies 0.25 of a span from
       either, at the edge of the central half.
     - Serious
     - A band step of at most 0.4 of the span at every corner, and the search test given
       each N's target at the crossover of its two nearest bands.
     - Row ``band_search`` with the crossover targets.
     - Met. A fifth, half-LSB bank bit tried by the search's last step, and the bits trimmed
       to binary weight, make the step 0.294 / 0.309 / 0.349 of a code's linear span
       (``step_of_span``, tuning bench, 2026-12-24). The ring's fixed capacitance, cut from 16
       to 10 fF, puts 3.2 GHz on code 0's linear span at slow_hot (``fmax_ghz`` 3.3522
       there). With each N's crossover target added, the model's search misses none of 15
       or 16 at every corner (model bench, 2026-12-25, build/mod3_CORNER), and the model
       holds lock through a drift of 3.93 / 5.00 / 3.20 % each way (``drift_held_pct``, the
       second review's case 4). Design notes "Ring: the bank's carries were up to 1.5 half
       steps", "Ring: the top of the range fell below 3.2 GHz at slow_hot on the linear part"
       and "Model: at slow_hot the band search leaves the lock point high in the band".
   * - G2
     - Rows that were met stand in the pending list (``ring_prediction``, and at slow_hot
       ``tr_lock``, ``dead_zone_margin`` and ``helper_silent``).
     - Serious
     - Each is repaired in the change that broke it. The ring's pole is fitted over the band
       up to the ring's frequency, or the slices' coupling is made stiffer.
     - Ring bench, ``ring_prediction``; loop bench at slow_hot.
     - Met for ring_prediction: the slices' loss made the stage other than one-pole, and the
       ring is now predicted at the stage's 60° point, 3.73–3.83 / 1.86–2.09 / 5.01–5.10 %
       (CI run of a8ee76f). The loop's rows: the settling run from the IP's preset locked
       at 0.837 / 0.975 / 0.974 µs; the transistor run's helper was silent, its dead-zone
       margin 70.8 / 37.9 / 57.9 ps and agreement 4.29 / 11.16 / 8.37 % (loop bench,
       2026-12-24, commits bf4e209 and 947eedb).
   * - G3
     - At fast_cold, N = 24, the final window still moves 8 ps and reads 11.6 ppm, and the
       loop bench takes longer than CI allows.
     - Serious
     - A loop that settles faster after the helper lets go, the reference step in a bench of
       its own started in lock, and the specification's two runs at any corner that cannot
       fit 30 minutes.
     - Loop bench, ``run_min`` and ``tr_lock``; the CI log's time.
     - Open. The specification's two runs stand in for the whole transistor lock at every
       corner: a settling run with the behavioural ring and divider fitted at the corner,
       started from the IP's preset (H1), and the transistor run started in lock with the
       reference step, whose ten reference cycles after the step count N ring cycles each and
       move the output the step's way. The circuits' settling is unchanged: from the lock
       point at +0.7 T the model locks in 0.31 to 0.49 µs (CI run of a8ee76f), no helper
       current or filter within the bandwidth and peaking rows brings that near 0.2 µs (model
       bench, 2026-12-23), on transistors the start-phase runs at N = 24, 28 and 32 from
       ±0.7 T and ±T still ring after 0.8 µs (``make starts``, typ, 2026-12-24), and at
       fast_cold the settling run from the preset needs 1.6 µs (H1). Pending
       ``model_bench_time``, ``ci_time``, ``review3_G3_settling``.
   * - G4
     - Each stage's ladder adds about 2.0 pA/√Hz on its 8 µA, about 1.1 ps in quadrature at
       typ, left out of the jitter budget.
     - Minor
     - Count it (a ``.noise`` of one ladder times the frequency's slope with the taps), and
       decouple the taps if it must go down.
     - Noise budget with the ladder as a source; ``jitter_ps`` with ``jitter_ps_END_no_ladder``
       beside it.
     - Met. With the ladders the jitter is 3.892 / 4.832 / 3.310 ps at most over the lock
       window, the ladders' share 1.463 / 1.783 / 1.150 ps, the ring's 3.400 / 4.460 /
       2.842 ps (model bench, 2026-12-24, build/mod3_typ, build/mod3_slow_hot,
       build/mod4_fast_cold). The ring stays the largest source.
   * - G5
     - From power-up with the preset band, the 320 ns preset leaves C1 near half its level
       and vctrl near 0.22 V, and both benches start with C1 settled.
     - Minor
     - A longer preset or a stiffer preset path, and a model run from power-up with C1 at
       0 V, through the preset band and through the search.
     - Preset bench (C1 from 0 V), and the model bench's ``cold_lock_us`` from power-up
       through the preset band and through the search.
     - Met. The preset lasts 1 µs and C1 has its own preset switch, the replica ladder runs
       at 32 µA and pm's source at about 1.3 kΩ: C1 settles within 5 mV 507 / 697 / 404 ns
       after the switch-on, 493 / 303 / 596 ns before the release (preset bench,
       2026-12-24). From power-up the model locks in 2.133 / 2.230 / 1.911 µs through the
       preset band and 16.05 / 16.28 / 16.15 µs through the search (``cold_lock_us``, model
       bench, 2026-12-25, build/mod3_CORNER). Design note "Preset: C1 half charged at the release".
   * - G6
     - Every entry of the gm table is code 1, the lowest, and the next code doubles the gain.
     - Minor
     - A smaller unit gm, so that the entries sit mid-range with steps of 15 to 25 %.
     - The gm table (``model/gm_table.py``, its entries and steps at every corner); rows
       ``bandwidth``, ``peaking``.
     - Met. Each gm bit is 1, 2 or 4 copies of one unit cell with its own edge drivers, so
       codes 1, 2 and 4 deliver 1 : 1.989 : 3.932 / 1 : 1.994 : 3.961 / 1 : 1.998 : 3.973
       (the 4-unit segment had delivered 3.30 / 3.44 / 2.98 units); R_deg 23.3 kohm, and the
       table takes only codes whose charge steps by 15 to 25 % to both neighbours at every
       corner. Every entry is code 5 or 6 and the entries' steps are 16.7 to 20.3 % of the
       entry's charge (model bench's block figures, 2026-12-25, build/g7m_CORNER). Rows
       ``bandwidth`` and ``peaking`` met at every corner, and every loop row with the new
       pulser: ``release_kick`` 0.194 / 0.280 / 0.439 mV (loop bench, 2026-12-25,
       build/g7l_CORNER). Design notes "Pulser: the gm table's entries all sat at code 1" and
       "Pulser: the unit copies' charge at zero input broke release_kick".
   * - G7
     - The fault that moves a model row patches the model's deck, not a circuit, and the
       bank fault stops the tuning bench at fast_cold before it prints ``band_overlap``.
     - Serious
     - A slip in a circuit that the model bench's fit carries into a model row, and a tuning
       bench that prints its rows before it stops.
     - The ``[[fault]]`` entries in CI.
     - Met. The fault on a model row is ss_pulser's gm bits reversed in its port list
       (``pulser_gm_bits_reversed``): code 1 drives the 4-unit segment, and bw_mhz reads
       15.11–20.78 / 14.61–18.21 / 15.71–23.68 MHz against 3 to 8 (model bench on a patched
       copy, 2026-12-23); the model deck's own sign fault is gone. The tuning bench leaves out
       only a window it can't measure, with the reason, and the bank fault reads band_overlap
       −141.25 / −215.04 % at typ / fast_cold (tuning bench on a patched copy, 2026-12-23).
       All four faults were caught in the CI runs of a8ee76f and acfdd39 (faults, 4 of 4).
   * - G8
     - The reset check does not read the band code, gm or the register read port, so an
       unknown there passes.
     - Minor
     - ``$isunknown`` on every output of tusring_ctrl through reset and after its release.
     - Logic bench, group ``reset``.
     - Met. Every one of the 11 outputs is sampled at each clk_l edge from the first under
       the power-on reset to 100 cycles after lock, and through a reset asserted in lock; an
       unknown fails that port's check by name, and a port with no check fails. 213 checks,
       0 failures; a copy with the gm register left unreset failed ``reset.known_gm`` alone
       (logic bench, 2026-12-23).
   * - H1
     - The settling run and ``make corners`` start with vctrl and C1 held at the lock point,
       10 ps from the helper's alignment, so ``lock_us`` reads 0.038 / 0.116 / 0.040 µs and
       no helper pulse is needed.
     - Serious
     - The settling run from the IP's own preset path, as long as each corner's lock needs
       plus the window; the start in lock only in the transistor run.
     - Loop bench, ``tr_lock``, ``acq_travel_mv``, ``acq_start_ppm``; ``make corners``.
     - Met. The settling run starts from the preset band with vctrl and C1 where the loop
       filter's preset path puts them, the reference where it falls, and lasts 1.5 / 1.6 /
       1.6 µs. It locked at 0.837 / 0.975 / 0.974 µs from the release (2.59 / −4.92 /
       2.40 ppm), vctrl travelling −17.9 / +101.4 / −65.6 mV from a frequency error of +6256 /
       −32979 / +23295 ppm at the release (loop bench, 2026-12-24, commits bf4e209 and
       947eedb). A 1.25 µs run at fast_cold read 40 ppm and did not lock. ``make corners``
       runs the whole transistor lock from the same start.
   * - H2
     - At typ vctrl drops about 5 mV at the release of the run started in lock, against a
       first correction of about 0.7 mV.
     - Minor
     - Find the source edge by edge, mend it in the circuit, and print ``release_kick_mv``,
       at most 1 mV.
     - Loop bench, ``release_kick_mv``.
     - Met. Three sources, found edge by edge in short runs at typ: the preset gate's channel
       charge into C2, the bench's hold opening before the gate, and the first pulse after
       en_ss rose, whose idle PMOS drain node floated (design note "Loop: the release kicks
       vctrl"). The gate is 1u/4u in place of 8u/16u, each pulser segment's drain is clamped
       while idle, and the bench's hold lets go with the IP's own shifted preset.
       ``release_kick_mv`` 0.457 / 0.289 / 0.554 mV, a row of the project's at most 1 mV
       (loop bench, 2026-12-24, commits bf4e209 and 947eedb). Missed again at fast_cold in
       the CI run of d758719: 0.530 / 0.316 / 1.001 mV. Its source was the vctrl preset
       switch, which pulled C2 toward the preset level while the release edge fell after the
       bench's hold let go (49 mV apart at fast_cold). The switch is removed, and vctrl
       follows C1's node through R1 (design note "Loop: the release kick at fast_cold reached
       1.001 mV"). ``release_kick_mv`` 0.448 / 0.177 / 0.813 mV, every other loop row met
       (loop bench, 2026-12-25, build/lk2_CORNER, commit c3a3260's circuits).
   * - H3
     - The loop and model benches run several processes on one of signoff's cores, and the CI
       run needs 343 CPU minutes, more than 45 minutes on 8 cores can hold.
     - Minor
     - Fewer CPU minutes, and no more processes side by side in a bench than its own time
       needs.
     - The CI log's time and the benches' minutes.
     - Open. The tuning, divider, ring and model benches were cut to 0.6, 0.6, 0.4 and 0.8 of
       their CPU minutes at typ with every row's figure kept (design notes on each bench's CPU
       time), one ngspice run at a time in the tuning, divider and ring benches. The settling
       run from the preset (H1) is three times as long as before, at 16 points a ring cycle.
       The CI run of 7b27b7c took 57.5 minutes (spec stage 2456 s, faults 988 s, with
       ``make corners`` beside it), the loop bench 29.0 / 29.5 / 33.4 minutes and the model
       bench 12.25 / 11.07 / 11.06. The half-step code's 32 codes then took the CI run of
       d758719 to 76.5 minutes. With the tuning bench's flat tops run only where a span needs
       them, the CI run of c16c2a2 took 53.5 minutes (spec stage 2034 s, faults 1168 s), the
       loop bench 23.2 / 24.3 / 28.2 minutes (within 30) and the model bench 10.92 / 10.23 /
       9.77. Pending ``ci_time``, ``model_bench_time``.
   * - H4
     - At slow_hot, N = 32, the loop locks at vctrl 0.655 V in band 0, where the varactor's
       linear part ends, with no faster band left.
     - Serious
     - The range read on the linear part, and a finer band step.
     - Tuning bench, ``range_high`` on the linear part.
     - Met. The linear part of every code now runs from 0.30 to 0.65 V at slow_hot, and
       N = 32 locks in code 0 at vctrl 0.509 V, 0.14 V below its top (tuning bench,
       build/t3_slow_hot, 2026-12-25); range_high on the linear part reads 3.346 GHz.
   * - J2
     - Case 4 is judged on N = 32 alone, while N = 24's K_vco/f is about 0.76 of N = 32's.
     - Serious
     - Drift runs at every N, held against the ring's measured drift over the temperature
       range.
     - Model bench: ``drift_held_pct_nN``, ``ring_drift_pct_nN``, ``drift_margin_pct``.
     - Built and measured; the margin is negative at every N and corner (Case 4, pending
       ``drift_margin``).
   * - J4
     - The divider is judged at typed-in ring tops, 1.070 to 1.103 of the ring's measured top.
     - Minor
     - The divider bench measures the ring's top (code 0, vctrl at vdd, loaded and biased as in
       the IP) and counts at 1.1 times it.
     - Divider bench, ``divider_range`` with ``ring_top_ghz`` and ``f_in_ghz``.
     - Met. 0 miscounts of 30 at 4.62 / 3.77 / 5.63 GHz (typ / slow_hot / fast_cold, on the
       earlier varactor, 2026-12-25) and at 4.13 and 5.17 GHz at the crossings (ss, −40 °C; ff,
       125 °C, 1.71 V; ``make divider-crossings`` on the final circuits, 2026-12-25).
   * - J8
     - At ss devices and −40 °C the varactor's linear part shrinks to 0.30 to 0.40 V,
       ``band_overlap`` reads 8.18 %, the step is 0.95 of a span and the pushing reaches
       −389 MHz/V; the whole loop at N = 24 does not lock there.
     - Serious
     - The slice ladder stands on a diode-connected replica of the slices' device and takes a
       50 µA copy of the stage's mirror, so the taps carry the threshold; the preset's replica
       follows; bias_cgm's VBE/R leg regulates at 1.71 V and −40 °C (design notes "Ring: the
       varactor's linear part collapsed at slow devices and -40 C" and "bias_cgm: the VBE/R2 loop lost its gain at slow devices, -40 C and 1.71 V").
     - Tuning bench at the three corners and both crossings (section 5); ``make
       loop-crossing``.
     - Met on the tuning bench at every corner and crossing (section 5). The whole transistor
       loop from the preset at ss, −40 °C and 1.71 V locked at N = 24 in 0.366 µs and at
       N = 32 in 0.548 µs, −0.01 and 0.00 ppm over the final 0.3 µs, no slip, the helper
       silent in lock (``make loop-crossing``, 2026-12-25, on the circuits of ad91bfc).

5  Crossings
============

The tuning bench's figures on the final circuits at the three corners and at the two
crossings of the specification's ranges are given in the table below (tuning bench,
build/t3_C, 2026-12-25). The crossings are ss devices with wcs passives at −40 °C and 1.71 V,
and ff devices with bcs passives at 125 °C and 1.71 V.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 15 15

   * - Figure
     - typ
     - slow_hot
     - fast_cold
     - ss, −40 °C
     - ff, 125 °C
   * - ``range_low``: fmin on the linear part (GHz, at most 2.4)
     - 1.837
     - 1.521
     - 2.245
     - 1.586
     - 2.152
   * - ``range_high``: fmax on the linear part (GHz, at least 3.2)
     - 4.033
     - 3.346
     - 4.837
     - 3.667
     - 4.506
   * - ``band_overlap`` (%, at least 10)
     - 75.49
     - 60.80
     - 79.50
     - 61.10
     - 70.43
   * - ``step_of_span`` (at most 0.4)
     - 0.258
     - 0.337
     - 0.218
     - 0.333
     - 0.226
   * - code 0's linear part (V)
     - 0.30–0.65
     - 0.30–0.65
     - 0.30–0.65
     - 0.30–0.65
     - 0.30–0.70
   * - preset vctrl (V)
     - 0.493
     - 0.488
     - 0.494
     - 0.479
     - 0.501
   * - K_vco spread over each N's lock window (%)
     - 3.72 / 3.95 / 3.82
     - 1.11 / 1.68 / 3.54
     - 3.60 / 3.65 / 3.71
     - 1.53 / 2.07 / 3.56
     - 0.32 / 0.41 / 0.41
   * - supply pushing at each N's lock point (MHz/V, at most 200)
     - −35 / −41 / −47
     - −30 / −31 / −30
     - −34 / −40 / −46
     - −61 / −76 / −94
     - −32 / −37 / −42

The divider counted right at 1.1 times the ring's top at both crossings (J4). The other
blocks' benches have not been run at the crossings yet.

