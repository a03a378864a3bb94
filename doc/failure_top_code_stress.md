# Core overstressed at the top codes

The stress row is judged on the top bench, which runs at mid-band (code 4, VTUNE 0.9 V), and there
the core keeps about 0.03 V of margin at ff_hot. The tank's swing is not the same over the band, though.
At code 0 with VTUNE 0.2 V the tank impedance and C1 / (C1 + C2) are both at their highest, and the
gates swing 2.6 to 3 times as far as at code 7. A scratch copy of the top bench with B2 low and
VTUNE at 0.2 V (commit 74a74d7, folders build/scratch/topc0) gave these least margins:

| Corner | Least margin (V) | Pair |
|---|---|---|
| tt | -0.092 | core M2 gate to drain, 2.072 V at 77 ns |
| ff_hot | -0.532 | core M2 gate to drain, 2.512 V at 77 ns |

The core current sets the amplitude at every code, since nothing regulates it. The current must be
high enough for a ratio of 3 at code 7 and ss_cold, so the top codes run far above what the buffer
and divider need. The repair is an amplitude that does not follow the tank impedance, either a loop
from the peak detector onto the tail or a tail current set by the coarse code. A study on the
schematics (`doc/amplitude_control_study.md`) found that a current set by the code leaves no window
between the stress at ff_hot and the ratio at ss_cold, that the peak detector cannot see the tank's
swing through the saturated buffer, and that a loop which senses the lower core gate and takes
current from the tail's mirror held code 0 at ff_hot with 22 mV of margin and the ratio unchanged.
That loop is not in the design yet, and the case stays open in `signoff/pending`. The same control would free the margin that the
band attempts (doc/band_margin_attempts.md) ran out of, and would keep the sources' mean level from
rising with the supply (doc/failure_bands_at_high_supply.md).
