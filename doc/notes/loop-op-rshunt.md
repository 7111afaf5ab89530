# Loop bench: the whole deck's operating point failed in one band

**Seen** (loop bench, typ, 2026-12-21, with the pump at 75 uA): the band-pick run for band 1
stopped with "Transient op failed, timestep too small" after dynamic gmin, true gmin and
source stepping had failed, and "The temperature limiting function received NaN"; bands 3 and
7 had converged, and so had band 1 in an earlier run with the pump at 300 uA.

**Cause**: during source stepping an npn13G2 passes through 0 V bias, where its self-heating
node takes a NaN (doc/notes/bias-op-unpowered-hbt.md); whether the stepping recovers depends on
small differences in the deck.

**Fix**: the loop bench's decks carry `.option rshunt=1e9` (1 Gohm from every node to ground).
The same band-1 deck then converged by source stepping. At 1 nA a volt the shunts change no
measured figure (the loop filter's C1 would leak with a 40 ms time constant).
