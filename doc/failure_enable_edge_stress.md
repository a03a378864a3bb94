# Buffer drains above VDD at enable

At ff_hot VDD is 1.98 V, the rating itself. In power-down the buffer pair's gates sit on VBG at
ground and its drains sit at VDD through the loads, so gate to drain is exactly at the rating. In
the default top run at ff_hot, DP and DN rose 12.5 mV above VDD at 1.83 ns, about 0.15 ns after ENA,
while the gates were still within a few millivolts of ground. Buffer M1 gate to drain reached
1.989 V and the stress margin read -0.009 V.

The step came from the peak detector. Its follower supply VDF is held at VSS by MNDF in power-down
and switched to VDD by MPSW when ENA rises. MPSW (2 um by 0.15 um) charged VDF in 0.1 ns (10 to
90%). MD1 and MD2 are off at that moment, with gate and source at ground, so their gate-to-drain
overlap carried the step onto GD1 and GD2, and the 288 fF coupling MIMs carried it on to DP and DN,
which only the 620 Ohm loads hold. We checked this in a scratch copy of the ff_hot deck, run for the
first 8 ns. With the peak detector's inputs moved onto their own 620 Ohm loads, DP rose only 1.8 mV
above VDD. With the divider's inputs moved instead, DP still rose 16.5 mV.

We lengthened MPSW to 1 um. VDF now takes 0.42 ns to rise (10 to 90%), which the loads absorb, and
from 1.75 ns on, when ENA is high, buffer gate to drain stays at or below 1.977 V. In the scratch
deck three other repairs worked about as well: MD1 and MD2 drains on VDD, a 20 um by 20 um MIM on
VDF, and a switch 0.5 um wide and 2 um long. We kept the longer switch because it adds no area and
keeps both followers on one switched supply.

Least stress margin from EN on in the default top run (CLK 32.001 MHz, EN phase 0):

| Corner | Before (V) | After (V) | Least pair after |
|---|---|---|---|
| ff_hot | -0.009 | -0.0013 | core M2 gate to drain, 1.981 V at 1.58 ns |
| tt | 0.172 | 0.179 | core M2 gate to drain, 1.801 V at 1.60 ns |
| ss_cold | 0.298 | 0.298 | buffer tail junction, 2 mV forward at 5.48 ns |

The other top rows hardly moved. At ff_hot, t_amp went from 0.0661 to 0.0664 us, ready_lag from
0.1064 to 0.1061 us and swing_at_ready from 1786 to 1787 mVpp. In the ready bench at ff_hot the
READY trip, mean - 3 sigma of 4 samples, is 456.4 mVpp before and 456.3 mVpp after.

## What remains

At ff_hot the margin is still -1.3 mV, and the bench's start condition sets it. The 1 mV
differential seed at t = 0 rings the gate tank at up to 4 mV, and about 1.5 mV is left at EN. At
1.58 ns, after EN but before ENA has risen, GN is 1.3 mV below ground while the core drains sit at
VDD. With the seed removed from the scratch deck the least margin is -0.08 mV, because DP and DN
still move 0.2 mV above VDD at ENA's edge while the gates have risen only 0.12 mV. A repair on DP
and DN alone therefore cannot give the row any room. Power-down holds the core and the buffer pair
at exactly 1.98 V, so margin needs either a gate bias above ground in power-down (VBG, in the drawn
tail) or a seed applied once the gates are biased. We tried neither.

The figures are `signoff sim` runs on the schematics of 5032103, before and after this change: top
at ff_hot before, top at each corner after, and ready at ff_hot with 4 samples before and after. The
before figures at tt and ss_cold are the datasheet's.
