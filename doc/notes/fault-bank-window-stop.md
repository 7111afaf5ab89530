# Fault: the bank fault was not caught at fast_cold

**Seen**: with `tb/faults/bank_msb_weight.patch` applied, the tuning bench at fast_cold printed
overlap_pct = -215 and then stopped with "N = 32 band 7: its lock window is not inside the
grid". A bench that exits non-zero is a crash to signoff, and a crash is no catch, so row
`band_overlap` did not go from pass to fail there although its figure had been printed.

**Cause**: the gap between bands 7 and 8 doubles band 7's band step, so its lock window
(centre plus and minus half a step) runs past the band's own span. The bench took this for a
measurement it could not make and exited, though it is a property of the faulty ring.

**Fix**: the bench treats a window past its band's span like a target no band holds. That N's
window figures (kvco_spread_pct_nN, the window's mean, slopes and vctrl ends) are left out with
the reason on stderr, and the bench goes on. The same condition is printed as span_steps_min
below 1. A failed simulation, a run that does not settle, a search that does not converge and a
window with fewer than two slopes still stop the bench with a non-zero exit.

The following table gives the runs of the tuning bench (`signoff sim signoff/tusring.toml
tuning --corner C`, 2026-12-23, on copies with PROCS = 1 to keep to one core).

| Tree | Corner | overlap_pct | span_steps_min | fmin_ghz | fmax_ghz | Exit |
|---|---|---|---|---|---|---|
| bank fault | fast_cold | -215.04 | 0.365 | 1.9724 | 4.6981 | 0, band_overlap missed |
| clean | fast_cold | 35.71 | 1.689 | 2.3489 | 4.8920 | 0, every row met |

On the faulty ring N = 28 has no band and N = 32's window figures are left out, each with its
reason. The clean run printed the same rows' figures as the project's recorded run and every
per-N figure, with K_vco spread 19.12 to 20.23 % over the windows.
