# tusring: the two commands of the README, and the design benches behind them.
# Every target sets itself up on a fresh machine (Python packages from requirements.txt);
# ngspice, the kit ($PDK_ROOT) and signoff are the machine's.
PY      ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/tusring.toml
CORNER  ?= typ

.PHONY: setup loop corners loop-crossing tuning-crossings divider-crossings model logic starts test owntests tuning ring divider pfd sspd bias ideal plots clean

setup:
	$(PY) -m pip install -q -r requirements.txt

# The main job: the whole transistor loop at typical, N = 32, locking from the preset
# (2.4 us), and its lock transient as a PNG.
loop: setup
	$(SIGNOFF) sim $(CONFIG) loop_whole --corner $(CORNER) --out build/loop -j 1
	$(PY) bench/plot_lock.py build/loop/spec/loop_whole/$(CORNER) doc/plots/lock.png

# The whole transistor loop from the preset at every corner, three corners side by side: what
# the settling run and the transistor run of bench `loop` stand in for in the sign-off.
CORNERS := typ slow_hot fast_cold
corners: setup
	@mkdir -p build
	$(foreach c,$(CORNERS),$(SIGNOFF) sim $(CONFIG) loop_whole --corner $(c) --out build/corners_$(c) -j 1 > build/corners_$(c).log 2>&1 &) wait
	@for c in $(CORNERS); do echo "== $$c"; grep -E "preset_code|preset_band|locked|lock_us|freq_err_ppm|acq_|vctrl_|helper_pulses|power_mw|dz_margin_ps|residual_ps|run_min" build/corners_$$c.log || true; done

# The crossings of the specification's ranges, outside CI: slow devices at -40 C, and fast
# devices at 125 C on the low supply.
CROSS_SC := --corner slow_hot --at temp=-40
CROSS_FH := --corner fast_cold --at temp=125 --at vdd=1.71 --at dvdd=1.14
TUNING_FIGURES := "^(fmin_ghz|fmax_ghz|overlap_pct|step_of_span|vctrl_preset_v|fmin_vctrl_v|fmax_vctrl_v|ring_top_ghz|band_n|vctrl_lock_n|kvco_spread_pct_n|push_mhz_per_v_n|vctrl_win_n|run_min)"

# The tuning bench at both crossings, side by side.
tuning-crossings: setup
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) tuning $(CROSS_SC) --out build/tuning_sc -j 1 > build/tuning_sc.log 2>&1 & \
	$(SIGNOFF) sim $(CONFIG) tuning $(CROSS_FH) --out build/tuning_fh -j 1 > build/tuning_fh.log 2>&1 & wait
	@for x in sc fh; do echo "== $$x"; grep -hE $(TUNING_FIGURES) build/tuning_$$x/spec/tuning/*/command.log || cat build/tuning_$$x.log; done

# The whole transistor loop from the preset at N = 24 and N = 32, slow devices at -40 C, side
# by side (2.4 us each).
loop-crossing: setup
	@mkdir -p build
	$(foreach n,24 32,$(SIGNOFF) sim $(CONFIG) loop_whole -D whole_n=$(n) $(CROSS_SC) --out build/loop_sc_n$(n) -j 1 > build/loop_sc_n$(n).log 2>&1 &) wait
	@for n in 24 32; do echo "== N = $$n"; grep -E "preset_|locked|lock_us|freq_err_ppm|acq_|vctrl_|helper_pulses|power_mw|dz_margin_ps|residual_ps|run_min" build/loop_sc_n$$n.log || true; done

# The behavioural loop at typical (bench `model`: every block measured at the corner, the model
# fitted and run with the logic through d_cosim, bandwidth, peaking and the noise budget), its
# lock transient and its phase noise by source as PNGs.
model: setup
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out build/model
	$(PY) bench/plot_model.py build/model/spec/model/$(CORNER) doc/plots/model_lock.png
	$(PY) bench/plot_noise.py build/model/spec/model/$(CORNER)/phase_noise.csv doc/plots/phase_noise.png

# The control logic's bench (RTL simulation and synthesis to sg13g2_stdcell); no corner.
logic: setup
	$(SIGNOFF) sim $(CONFIG) logic --corner typ --out build/logic

# The lock run alone, started at +-dead zone, +-0.7 and +-1 ring period of phase error with
# the ring held at N * fref: six runs side by side, one core each (N = 24, 28 or 32).
N      ?= 32
STARTS := loop_dzp loop_dzn loop_t7p loop_t7n loop_tp loop_tn
starts: setup
	@mkdir -p build
	$(foreach b,$(STARTS),$(SIGNOFF) sim $(CONFIG) $(b) -D start_n=$(N) --corner $(CORNER) --out build/$(b)_n$(N) -j 1 > build/$(b)_n$(N).log 2>&1 &) wait
	@for b in $(STARTS); do echo "== $$b N = $(N)"; grep -E "start_err_ps|locked|lock_us|helper_pulses|freq_err_ppm|residual_ps|run_min" build/$${b}_n$(N).log || true; done

# The tests: the project's own tests of its measurements (tests/run.py), then the project's
# sign-off. Only a last line SIGNOFF PASS is signed off.
test: setup owntests
	$(SIGNOFF) run $(CONFIG)

owntests:
	$(PY) tests/run.py

# One design bench at one corner while working (CORNER=slow_hot etc.).
ring tuning divider pfd sspd bias: setup
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --out build/$@

# The divider bench at both crossings, side by side.
divider-crossings: setup
	@mkdir -p build
	@$(SIGNOFF) sim $(CONFIG) divider $(CROSS_SC) --out build/divider_slow_cold -j 1 > build/divider_slow_cold.log 2>&1 & a=$$!; \
	$(SIGNOFF) sim $(CONFIG) divider $(CROSS_FH) --out build/divider_fast_hot -j 1 > build/divider_fast_hot.log 2>&1 & b=$$!; \
	wait $$a; ra=$$?; wait $$b; rb=$$?; \
	for c in slow_cold fast_hot; do echo "== $$c"; grep -E "ring_top_ghz|f_in_ghz|miscounts|runs|divider_range|path_delay_ps" build/divider_$$c.log || true; done; \
	test $$ra -eq 0 -a $$rb -eq 0

# The tuning curves, drawn from the tuning bench's table.
plots: tuning
	$(PY) bench/plot_tuning.py build/tuning/spec/tuning/$(CORNER)/tuning.csv build/tuning/spec/tuning/$(CORNER)/tuning_codes.csv build/tuning/spec/tuning/$(CORNER)/tuning_window.csv doc/plots/tuning.png

# The loop with ideal blocks (the behavioural start of the design).
ideal:
	cd model && ngspice -b loop_ideal.sp

clean:
	rm -rf build
