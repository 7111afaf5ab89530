# Loop bench: the model's step read the preset band as a half-step code

**Seen** (`signoff sim signoff/tusring.toml loop --corner typ`, 2026-12-25, on the half-step
band code with the regenerated gm table): the bench stopped after its two transistor runs with
"model_steplock: the model's gm code is 6, the transistor loop's 5", and no loop row was
measured.

**Cause**: the preset registers hold half-step codes (2 band<3:0> + bandh) since the bank's
fifth bit, but the loop bench still wrote the coarse band (3) into them. The model then ran in
code 3, which is band 1 with the half bit set, and the gm table gave band 1's entry. With every
entry at code 1 before, the two had agreed by chance.

**Fix**: the model's step writes 2 band (bandh low, as the transistor loop drives it) and checks
that the model ends in that code (bench/loop.py, `model_step`).

**Later** (commit 94373d2): the loop bench now picks its preset among the 32 half-step codes
and drives bandh as the IP does, so the model's step writes that five-bit code itself; the gm
code comes from band<3:0>, as in tusring_ctrl. At typ the pick is still code 6 (band 3, bandh
low), and every figure of the loop bench read as before (`signoff sim signoff/tusring.toml loop
--corner typ --out build/l5_typ`, 2026-12-25, on the old varactor).
