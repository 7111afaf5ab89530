# tusring: the two commands of the README, and the design benches behind them.
# Every target sets itself up on a fresh machine (Python packages from requirements.txt);
# ngspice, the kit ($PDK_ROOT) and signoff are the machine's.
PY      ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/tusring.toml
CORNER  ?= typ

.PHONY: setup loop test tuning ring divider pfd sspd bias ideal plots clean

setup:
	$(PY) -m pip install -q -r requirements.txt

# The main job: the transistor loop at typical, N = 32, and its lock transient as a PNG.
loop: setup
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) --out build/loop
	$(PY) bench/plot_lock.py build/loop/spec/loop/$(CORNER) doc/plots/lock.png

# The tests: the project's sign-off. Only a last line SIGNOFF PASS is signed off.
test: setup
	$(SIGNOFF) run $(CONFIG)

# One design bench at one corner while working (CORNER=slow_hot etc.).
ring tuning divider pfd sspd bias: setup
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --out build/$@

# The tuning curves, drawn from the tuning bench's table.
plots: tuning
	$(PY) bench/plot_tuning.py build/tuning/spec/tuning/$(CORNER)/tuning.csv doc/plots/tuning.png

# The loop with ideal blocks (the behavioural start of the design).
ideal:
	cd model && ngspice -b loop_ideal.sp

clean:
	rm -rf build
