# Tuning bench: a singular matrix at the slices' gates

**Seen** (`signoff sim signoff/tusring.toml tuning --corner slow_hot --out build/t1_sh`,
2026-12-25, the first threshold-replica ladder): the staircase of code 31 logged "singular
matrix: check nodes n.xr.xs3.xrg5n.nr1#i1 and xr.xs3.g2n" in its operating point, before
dynamic gmin stepping converged, and the bench stopped on that line as a failed simulation.
The other 31 codes and the other corners ran clean.

**Cause.** Each slice's gate reaches DC only through its 68 kohm rhigh bias resistor, and the
operating point's first Newton steps found a matrix that this path left singular.

**Fix** (bench/tuning.py): the ring decks carry `.option rshunt=1e9`, 1 Gohm from every node to
ground, as the loop bench's decks do (design note "Loop bench: the whole deck's operating point
failed in one band"). At 1 nA a volt it moves no tap and no gate measurably. The same corner ran
clean afterwards (build/t2_sh).
