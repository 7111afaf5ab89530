# Noise: the first source deck ran no .noise

**Seen** (bench/noise_src.sp, first form, ngspice by hand at typ, 2026-12-23): every `noise`
command stopped with "Noise input source vc has no AC value" and "doAnalyses: ac input not
found", and the outputs' files were never written; the log still ended normally.

**Cause**: .noise needs an input source with an AC value, even where its input-referred
figures are not used; and in the control loop `noise_src_$nd.dat` read a variable `nd.dat`.

**Fix**: a unit AC current into ib (the stages' shared bias line) is the input; the same
source gives, in an AC run at 1 kHz, the signed phase-rate response to bias noise that the
budget needs (model/noise.py, rho). The outputs are written one by one, unrolled (now in
bench/noise_src.sp). The bench reads every file it expects and fails when one is missing or
not positive.
