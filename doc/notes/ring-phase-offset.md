# ring bench: node phase read from rising crossings alone

**Seen** (ring bench, exploration): 121.2, 119.1 and 119.7 deg between the three adjacent
node pairs from rising zero crossings; falling crossings gave the mirror image.

**Cause.** A small differential offset left on the nodes after the start-up kick (the pair's
self-heating, time constant about 5 ns, still unequal when the last cycles are measured)
moves the rising crossings one way and the falling ones the other.

**Fix.** The bench averages the lags of rising and falling crossings: 119.98 deg for each pair
(typ), the mean of the two sets exactly as before.
