# Core overstressed at the top codes

The stress row is judged on the top bench, which runs at mid-band (code 4, VTUNE 0.9 V), and there
the core keeps 0.28 V of margin at ff_hot once the tank runs. The tank's swing is not the same over
the band, though. At code 0 with VTUNE 0.2 V the tank impedance and C1 / (C1 + C2) are both at their
highest, and the gates swing furthest. A scratch copy of the top bench with B2 low and VTUNE at
0.2 V gave these least margins:

| Corner | Least margin (V) | Pair | Run |
|---|---|---|---|
| tt | -0.092 | core M2 gate to drain, 2.072 V at 77 ns | commit 74a74d7, eight tail fingers, DC-coupled varactor |
| ff_hot | -0.532 | core M2 gate to drain, 2.512 V at 77 ns | the same |
| tt | 0.031 | core M2 gate to drain, 1.949 V at 46 ns | commit e863aea, seven tail fingers, AC-coupled varactor (scratch run, folder not kept) |
| ff_hot | -0.368 | core M2 gate to drain, 2.348 V at 31 ns | the same |

On e863aea tt is inside the rating, but ff_hot is still 0.37 V over it.

The core current sets the amplitude at every code, since nothing regulates it. The current must be
high enough for a ratio of 3 at code 7 and ss_cold, so the top codes run far above what the buffer
and divider need. The repair is an amplitude that does not follow the tank impedance, either a loop
from the peak detector onto the tail or a tail current set by the coarse code. A study on the
schematics (`doc/amplitude_control_study.md`) found that a current set by the code leaves no window
between the stress at ff_hot and the ratio at ss_cold, that the peak detector cannot see the tank's
swing through the saturated buffer, and that a loop which senses the lower core gate and takes
current from the tail's mirror held code 0 at ff_hot with 22 mV of margin and the ratio unchanged.
That loop is not in the design yet, and the case stays open in `signoff/pending`. The same control
would narrow the spread of the band between corners, which sets the band's margin
(doc/band_margin_attempts.md).
