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

## Power-down level

At ff_hot the margin is still -1.3 mV, and the bench's start condition sets it. The 1 mV
differential seed at t = 0 rings the gate tank at up to 4 mV, and about 1.5 mV is left at EN. At
1.58 ns, after EN but before ENA has risen, GN is 1.3 mV below ground while the core drains sit at
VDD. With the seed removed from the scratch deck the least margin is -0.08 mV, because DP and DN
still move 0.2 mV above VDD at ENA's edge while the gates have risen only 0.12 mV. A repair on DP
and DN alone therefore cannot give the row any room. Power-down holds the core and the buffer pair
at exactly 1.98 V, so margin needs either a gate bias above ground in power-down (VBG, in the drawn
tail) or a seed applied once the gates are biased. Both are now in the design, as below.

The figures are `signoff sim` runs on commit 5032103, before and after this change: top
at ff_hot before, top at each corner after, and ready at ff_hot with 4 samples before and after. The
before figures at tt and ss_cold are the datasheet's.

The top bench now gives its start step once the core turns on (7889d1e). The default run at ff_hot
then read -0.08 mV, buffer gate to drain 1.98008 V at 1.67 ns, because MDVBG held VBG and MDTAIL
held TAIL at ground while every drain sat at VDD. We now hold both some tens of millivolts above
ground with EN low. A weak pull-up into VBG (MPVBG1 and MPVBG2, 0.5 um by 20 um with their gates on
VSS, and the switch MPVBG on ENA) drives 0.17 to 0.48 uA into MNOFF, a 0.42 um by 12 um NMOS with its
gate on VDD, to which MDVBG and MDTAIL now return. The pull-up is a saturated PMOS and the pull-down a
triode NMOS, so mobility and temperature largely cancel and the level follows VDD less a threshold.
The long devices sit behind the short switches, so that ENA's edge takes little charge from VBG.
With VBG alone raised, the core's drain to source stayed at the rating (1.979997 V at ff_hot, and
1.800001 V at tt where the sources sat 1 uV below ground), which is why TAIL shares the level. TAIL
draws almost no current in power-down, but it is now held through about 120 kOhm, so a bank code
change with EN low moves TAIL and VBG for about a microsecond (B2 rising in the pdown bench lifted
VBG from 37 to 62 mV at tt).

| Corner | VBG, EN low (mV) | TAIL, EN low (mV) |
|---|---|---|
| ss_cold | 21.6 | 21.4 |
| tt | 37.2 | 36.9 |
| ff_hot | 59.0 | 58.6 |

| Top bench, default run | ff_hot before | ff_hot after | tt before | tt after |
|---|---|---|---|---|
| stress_margin_v | -0.00008 | 0.0290 | 0.1800 | 0.1986 |
| t_amp_us | 0.06613 | 0.06611 | 0.06631 | 0.06649 |
| ready_lag_us | 0.10641 | 0.10644 | 0.10623 | 0.10605 |
| swing_at_ready_mvpp | 1786.2 | 1785.7 | 1782.7 | 1779.9 |
| cm_fraction | 0.05614 | 0.05609 | 0.05774 | 0.05776 |
| power_mw | 9.729 | 9.728 | 7.856 | 7.856 |

At ff_hot the least pair is now core M2 gate to drain, 1.951 V at 78 ns in the running tank. Through
enable the core pairs and the buffer gate to drain keep at least 58.6 mV, and the buffer drain to
source 34.7 mV at 3.05 ns (6.9 mV before). The least of the six READY-only runs at ff_hot is
0.0289 V (32.001 MHz, EN phase 1). The power-down current at ff_hot rose from 1.59 to 2.08 uA. With
EN high, VBG of the tail alone (TAIL held at 0.5 V) is within 0.03 mV of its old value at every
corner, and the tail block grew by 4% (20057 to 20852 um2).

The VBG and TAIL levels are operating points of the whole macro with EN low, with the extracted tail.
The top and pdown figures are `signoff sim` runs at 7889d1e before and with this change, and
`signoff run signoff/sinvio_tail.toml` passes with the new layout. We did not run ss_cold or the
other benches.
