# Loop: the start-phase runs do not settle in 0.8 us

**Seen** (`make starts N=24 CORNER=typ`, `N=28` and `N=32`, 2026-12-24, six runs side by side,
each the lock run alone for 0.8 us judged over its last 0.4 us): three runs of eighteen were
locked, N = 28 from −DZ (0.226 us, 9.58 ppm) and N = 32 from +DZ and −DZ (0.247 us, −7.26 ppm
and 0.236 us, 6.71 ppm). Every other run ended short of lock by its frequency error, with no
slipped cycle. The mean output phase error over each 0.1 us is given below in ps, from the
release.

| N  | start  | 0.0  | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 | 0.7 | final window      |
|----|--------|------|-----|-----|-----|-----|-----|-----|-----|-------------------|
| 24 | +DZ    | 47   | −7  | −13 | −8  | −2  | 1   | 2   | 2   | −18.0 ppm         |
| 24 | −DZ    | −36  | 5   | 10  | 5   | 2   | −1  | −1  | −1  | 13.3 ppm          |
| 24 | +0.7 T | 158  | −43 | −54 | −44 | −18 | 4   | 14  | 15  | −135.9 ppm        |
| 24 | −0.7 T | −121 | 47  | 51  | 24  | 5   | −1  | −5  | −6  | 49.0 ppm          |
| 24 | +T     | 247  | −31 | −44 | −42 | −23 | 1   | 17  | 23  | −174.5 ppm        |
| 24 | −T     | −218 | 51  | 59  | 47  | 13  | −5  | −11 | −12 | 113.7 ppm         |
| 28 | +DZ    | 37   | −11 | −11 | −6  | −2  | 1   | 1   | 1   | −13.2 ppm         |
| 28 | −DZ    | −26  | 8   | 8   | 4   | 1   | 0   | −1  | −1  | locked, 9.58 ppm  |
| 28 | +0.7 T | 134  | −36 | −55 | −38 | −11 | 5   | 9   | 9   | −91.0 ppm         |
| 28 | −0.7 T | −78  | 45  | 37  | 15  | 3   | −1  | −3  | −3  | 30.1 ppm          |
| 28 | +T     | 196  | −47 | −47 | −41 | −18 | 4   | 14  | 15  | −134.8 ppm        |
| 28 | −T     | −150 | 62  | 64  | 36  | 7   | −5  | −6  | −7  | 66.5 ppm          |
| 32 | +DZ    | 45   | −8  | −8  | −3  | −1  | 0   | 1   | 1   | locked, −7.26 ppm |
| 32 | −DZ    | −23  | 11  | 8   | 3   | 1   | 0   | −1  | −1  | locked, 6.71 ppm  |
| 32 | +0.7 T | 82   | −45 | −37 | −15 | −3  | 1   | 2   | 3   | −26.7 ppm         |
| 32 | −0.7 T | −47  | 39  | 21  | 8   | 3   | −1  | −2  | −2  | 21.0 ppm          |
| 32 | +T     | 125  | −55 | −43 | −24 | −6  | 2   | 5   | 5   | −49.3 ppm         |
| 32 | −T     | −100 | 57  | 52  | 18  | 3   | −1  | −3  | −3  | 30.3 ppm          |

**Cause**: the helper pulls every start onto the right edge within 0.1 us, and then lets go
with the filter's slow node away from its lock value. The integral path then rings back over
about 0.6 us, overshooting by up to 25 ps from the larger starts, so the final 0.4 us still
holds a slope of 13 to 175 ppm in the runs that were not locked, largest at N = 24. This is the
slow settling after the helper lets go, which is worse on transistors than in the model (the
model locks from +0.7 T in 0.31 to 0.49 us).

**Fix**: not made. No start slipped a cycle in its final window, and every run ended with
divclk within 32 ps of clk_d at the pfd (residual −31.3 to +4.6 ps, against a ring period of
417 ps at N = 24, 357 ps at N = 28 and 313 ps at N = 32), so none settled on a wrong ring edge,
which is what this case tests. None of the ±0.7 T and ±T starts met the bench's lock rule
within 0.8 us. The circuits' settling stays open.
