# Fault: the planted fault on a model row patched the model, not a circuit

**Seen**: the fault aimed at row `lock_time` turned the behavioural pulser's current around in
`model/tusring_model.sp`. It moved a model row, but through a slip in the model's own deck,
which no designer of the circuits could make. The model bench fits every block from its own
transistor runs, so a slip in a circuit reaches the model rows only through that fit.

**Cause**: the fault was written against the model before the fit of the pulser's codes
existed.

**Fix**: `tb/faults/pulser_gm_bits_reversed.patch` writes the gm bits of `ss_pulser` LSB first
in its port list, so code 1 switches the 4-unit output segment. The model bench measures each
code's charge per held volt on that circuit and reads the gm table's code (1 in every entry),
so the loop gain comes out about four times too high. Row `bandwidth` catches it. The model
bench ran to its end at every corner on a patched copy.

The following table gives the figures on a patched copy (`signoff sim signoff/tusring.toml
model --corner C`, 2026-12-23, 21.8 / 21.5 / 23.1 minutes). The clean figures are the
project's recorded runs of the same circuits (code 1's charge from `model/figures/`), not rerun
here.

| Corner | code 1 (fC/mV), clean | code 1 (fC/mV), faulty | bw_mhz, clean | bw_mhz, faulty | peaking_db, faulty |
|---|---|---|---|---|---|
| typ | 0.0507 | 0.1964 | 3.85–5.97 | 15.11–20.78 | 1.62–3.36 |
| slow_hot | 0.0592 | 0.2442 | 3.80–5.43 | 14.61–18.21 | 2.70–4.52 |
| fast_cold | 0.0557 | 0.1898 | 4.33–7.03 | 15.71–23.68 | 1.13–2.59 |

Row peaking missed too. The other model rows kept the verdicts of the recorded runs
(lock_time, jitter, monitor_detect and monitor_quiet met, band_search met at typ only).
