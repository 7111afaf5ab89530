# Model: the lock window sits on the varactor's step, so the loop's gain is too high there

**Seen** (`signoff sim signoff/tusring.toml model --corner typ`, 2026-12-23): the band nearest
each N fref has its lock window (half a band step either side of its span's middle) at
vctrl 0.73 to 0.83 V, on the first-cut varactor's steep step: K_vco there is 874 / 1224 /
1637 MHz/V (N = 24 / 28 / 32), and with the gm table's code 1 the model's bandwidth is 6.7 to
10.2 MHz, over the 8 MHz the bandwidth row allows at N = 28 and 32 (peaking 1.04 to 1.24 dB).
The drift case (the second review, case 4) loses lock 0.59 % into a downward drift from the
window's high end (vctrl 0.825 V: the curve flattens above the step), and from the low end
the loop was not locked when the drift began.

**Cause**: the review of the first cut, F14: the varactor's curve is a step, so a band's
frequency span is mostly crossed within 0.1 V, and the gm code's smallest step (code 1) is
too strong there.

**Fix**: the distributed-bias varactor (F14); a first attempt (six bias-laddered slices,
K_vco 203 to 1074 MHz/V and within 0.4 to 3.3 % across the windows at typ and slow_hot, 20 %
at fast_cold) was taken into the main line in commit 86fd29f. The model
now fits any such curve: its varactor is 25 slices every 50 mV (model/ring_phase.va).
