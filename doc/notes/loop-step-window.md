# Loop: the reference phase step's window and run time

**Asked** (the plan, "Model and benches"): a reference phase step at 2 us, compared with the
model over 1 us (RMS of the difference), and the loop bench within 35 minutes a corner on one
core. Row `agreement`: loop.step_err_pct at most 20 %.

**Seen**: the loop bench ran 26 / 33 / 34 minutes at typ / slow_hot / fast_cold for a 1.2 /
1.6 / 1.2 us run (2026-12-22), about 22 minutes a microsecond at typ on an idle core and 27 on
the shared machine (a 0.7 us run of the same deck took 18.7 minutes, 2026-12-23). A step at 2 us
compared over 1 us is a 3 us run: over an hour a corner.

**Choice** (bench/loop.py, step 4 of its docstring):
- The step comes in the same run, at the first reference edge after T_END_US, the end of the
  lock test's final window. Lock, helper pulses, power and the dead-zone margin are judged
  over the 0.4 us before it, as before; the step adds only its own window to the run.
- The comparison window is 0.4 us (T_STEP_US), not 1 us. The model's response at typ (blocks
  of this cut, gm code 1, band 3; `model_step` of bench/loop.py on the blocks of the dev run
  below, 2026-12-23) rises in 60 ns, peaks at 24.4 ps (22 % over) at 80 ns, and is within
  1.4 ps of the step by 0.2 us and 0.8 ps by 0.4 us, on the filter zero's tail. Beyond
  0.4 us both responses sit at the step, and every further microsecond only lowers the RMS
  (it divides by the window), so the shorter window is the stricter comparison of the
  part where the two can differ.
- The step is 20 ps: 0.064 of a ring cycle at 3.2 GHz, where the sampler's held difference
  (sine-like in the phase) is within 3 % of linear; with the peak of 24 ps and the residual
  (under 1 ps) it stays far inside the pfd's dead zone (59 to 103 ps over corners), so the
  helper stays out (helper_pulses_after_step) and the sampling loop alone answers. It is
  about 20 times the phase the settling tail still moves in the window.
- The model's blocks (bench/model.py's measure(), about 5.5 minutes alone) are measured in a
  second process beside the transistor run, in $SIGNOFF_DIR/model; the model's lock run and
  its step run (about 1 minute on the shared machine) follow the transistor run. run_min is the
  transistor run, run_min_total the bench.

**Figures.** Development run, typ, `--start=0` (the ring held at N fref, so it locks fast),
0.3 us to the step and a final window of 0.1 us (constants set by a scaffolding script
outside the repository; HEAD's spice/, 2026-12-23): the transistor loop read not locked
(-11.9 ppm in that 0.1 us, still settling), so the bench printed no step_err_pct, as it should;
computed by hand from the same data against the model run above, the RMS difference over
0.4 us is 5.9 % of the step (peaks 24.2 and 24.4 ps at 80 ns; at 0.4 us 22.1 and 20.8 ps, the
transistor loop's pre-step drift of about 2 ps a 0.1 us included).

Full run, typ (`signoff sim signoff/tusring.toml loop --corner typ --out /tmp/w_D/loop_typ`,
run from a copy of the tree with HEAD's spice/ while spice/ was being reworked, T_END_US 1.2,
2026-12-23): gm_code 1, band 3, the step at 1.2021 us; the transistor loop read not locked
(24.1 ppm in the final 0.4 us: the design note "Loop: the gm table's code leaves typ settling
past 1.2 us"), so step_err_pct was not printed; run_min 32.8, run_min_total 35.3 (the machine
shared). By hand from the same run against the model (its blocks from that run, the step
0.585 us after its lock: at 0.48 us, the transistors' time, the model's own lock test still
failed at -15.0 ppm, hence the bench's 0.1 us steps), the RMS difference over 0.4 us is 3.7 %
of the step (peaks 23.2 and 24.4 ps; at 0.36 us 19.9 and 20.9 ps, the transistor loop's tail
included), not a sign-off figure.

**Cost.** The step adds T_STEP_US = 0.4 us to every corner's run, about 8 to 11 minutes:
with typ now at 1.5 us (the note above) the runs are typ 1.9 us, slow_hot 2.0 us, fast_cold
1.6 us, about 39 / 40 / 44 minutes at the rates measured (20.5 minutes a microsecond at typ on
the shared machine, 2026-12-23; 18.5 at slow_hot and 27.4 at fast_cold on 2026-12-22): over
the plan's 35 minutes a corner (R8). Not yet run at those lengths. What would bring them
back: a loop that settles sooner after its last helper pulse (the settling-tail notes), so
that T_END_US can shrink; the step's own 0.4 us is the least the comparison needs.

**Met on the way** (loop bench, fast_cold, run by hand in a folder made as signoff makes it,
2026-12-23, the sliced varactor): the transistor loop locked at 0.574 us, but the bench stopped
with "the model's step response does not span the transistor loop's window": each response
holds the output edges within the 0.4 us after the step, and the model's first edge fell a
fraction of a ring period after the transistors' first. The two are now compared over the
edges where both exist (at most one edge lost at each end of about 1280); the bench still fails
when more are missing. Not rerun at fast_cold before the CI run.
