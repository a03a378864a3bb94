# Source inductance Le at the top codes

The analysis and the first three attempts were made on the DC-coupled varactor of commits cf97a3e
to c44773a, and the last section on the AC-coupled varactor of commit e863aea. The datasheet gives
the figures of the present design.

Each source of the core returns to TAIL through Le (25 nH, Q of 10 at 2.43 GHz, so 38.2 Ohm in
series). Near resonance Le cancels part of C2, the capacitance on SP and SN made of the varactor, the
bank, the fixed MIM CF, the p-well junction and the wiring. The core then sees a smaller effective
C2 and gives more negative resistance for the same gm. The own row le_benefit asks for this at the
top codes. The least ratio with Le over the ratio without Le, codes 0 to 2 at both VTUNE ends, must be
at least 1 at tt, ss_cold and ff_hot.

On cf97a3e the row reads 1.021 at ss_cold, 1.003 at tt and 0.981 at ff_hot (whole circuit, with the
core, varactor and tail extracted). The worst case is code 0 at VTUNE 0.2 V at every corner, where
C2 is smallest. At VTUNE 1.6 V the same three codes gain 8.5 to 9.5% from Le.

The tune bench on cf97a3e reads 2.364 GHz as the lowest frequency at ff_hot, so freq_low (2.36 GHz
or less) already failed by 4 MHz before any change below. The datasheet's 2.351 GHz was measured on
178c463.

## Analysis

We fitted a lumped half circuit to the rneg bench's gate impedances. It has C1 from gate to source,
C2 and a conductance at the source, gm, and the gate node's own capacitance Cg and conductance. The
copy with Le and the copy without are fitted together from 1.8 to 3.2 GHz, which separates C1 from
C2. With the fitted values the circuit gives each of the 96 resonances that the bench printed on
cf97a3e (16 cases with and without Le at three corners) within 1 MHz, and each ratio within 0.01.

| Code 0, VTUNE 0.2 V, cf97a3e | ss_cold | tt | ff_hot |
|---|---|---|---|
| C1 (fF) | 193 | 181 | 170 |
| C2 (fF) | 463 | 424 | 387 |
| Cg (fF) | 80 | 80 | 79 |
| gm (mS) | 11.2 | 11.0 | 11.0 |
| Resonance with Le (GHz) | 2.712 | 2.797 | 2.892 |
| C2 cancelled by Le, 1/(w^2 Le) (fF) | 138 | 130 | 121 |
| Ratio with Le over ratio without, Q of 10 | 1.021 | 1.004 | 0.981 |
| The same with a lossless Le | 1.064 | 1.046 | 1.022 |

What the fitted circuit shows:
- Le helps most where C2 is large. At VTUNE 1.6 V (C2 of 870 to 970 fF at code 0) the gain is 1.085
  to 1.092, and at code 7 Le lifts ratio_min from 2.61 to 2.84 at ss_cold.
- The coil's series resistance costs 2 to 4% everywhere. At ff_hot a lossless Le would give 1.107
  instead of 1.088 at code 7, VTUNE 1.6 V, and 1.022 instead of 0.981 at code 0, VTUNE 0.2 V. At code
  0 the cancellation itself is worth only 2 to 6%, so the coil's loss decides the sign there.
- C1 does not set the gain. Moving C1 by 20 fF either way changes the ff_hot figure by 0.001, while
  each fF of C1 moves both band edges by 3.5 MHz on the tune bench. C2/C1 is at least 2.28 in every
  case, so the rule that C1 must sit below C2 holds and is not enough.
- Le alone cannot do it. At ff_hot, 30, 40 and 60 nH give 0.990, 0.998 and 1.002, and 40 nH lowers
  ratio_min to 2.75 at ss_cold, the top of the band by 2.6% and its bottom by 0.6%. A coil of Q 20
  would reach 1.001 with the capacitors unchanged.
- With 25 nH at Q 10, ff_hot needs about 424 fF of C2 at code 0 (37 fF a side more, C2/C1 near 2.5).
  That capacitance also lowers the top of the band, and the tune bench leaves 62 MHz above the
  2.50 GHz limit at ss_cold (2.562 GHz on cf97a3e).
- More gm lowers the figure. 10% more gm, about what the planned 14% more core current gives, takes
  0.012 off it at ff_hot.

The extra C2 is therefore wanted at code 0 and not at code 7, where it would lower ratio_min and the
bottom of the band. We grow CF, which every code sees, and shrink the bank's unit by a seventh of what
CF gains, so that code 7 keeps its capacitance. CF sits between SP and SN, so in the differential mode
each side sees twice its value. A MIM gives 2 fF/um2 on (W + 0.15 um) x (L + 0.15 um) at nominal
capacitance.

## Attempts

Every run used `signoff sim signoff/sinvio.toml BENCH --corner ... -j 2` with no `--at` values, on
copies of cf97a3e with the changes below. The run folders were scratch and are not kept.

- Attempt 1: CF from 5 to 6 um square (53.0 to 75.6 fF, 45 fF a side more), each bank unit from 6 to
  5.75 um square (75.6 to 69.6 fF, 42 fF less at code 7). Only blocks/sinvio_bank.sch changes. The
  fitted circuit predicted 1.004 at ff_hot, and the bench gave 0.99996, so the row still missed.
- Attempt 2: CF 6.3 um square (83.2 fF, 60 fF a side more), bank units 5.65 um square (67.3 fF, 59 fF
  less at code 7). The row passes at tt and ff_hot. On the tune bench the top of the band at ss_cold
  fell from 2.562 to 2.510 GHz, and the bottom at ff_hot stayed at 2.364 GHz, still over the limit.
- Attempt 3: attempt 2 with the core's MIMs (C1 and C2 in sinvio_core, schematic and
  layout/sinvio_core.tcl) from 5 to 5.1 um square (53.0 to 55.1 fF). This moves the whole band down by
  about 7 MHz, between the two limits, and leaves the Le gain as it is.

| Figure | cf97a3e | Attempt 1 | Attempt 2 | Attempt 3 | Limit |
|---|---|---|---|---|---|
| le_gain_top, ss_cold | 1.021 | | | 1.042 | 1 or more |
| le_gain_top, tt | 1.003 | 1.021 | 1.026 | 1.026 | 1 or more |
| le_gain_top, ff_hot | 0.981 | 0.99996 | 1.006 | 1.005 | 1 or more |
| ratio_min, ss_cold | 2.842 | | | 2.861 | 3 or more |
| ratio_min, tt | 2.960 | 2.966 | 2.972 | 2.978 | 3 or more |
| ratio_min, ff_hot | 3.109 | 3.114 | 3.119 | 3.125 | 3 or more |
| ratio_cm_max, worst corner run | 0.269 | 0.269 | 0.269 | 0.267 | 0.5 or less |
| code_step_min_mhz, worst corner run | 12.32 | 11.38 | 10.97 | 10.79 | 0 or more |
| Code 0 resonance with Le at ff_hot, small signal (GHz) | 2.892 | 2.830 | 2.811 | 2.805 | |
| f_low_ghz, ff_hot | 2.3641 | | 2.3639 | 2.3563 | 2.36 or less |
| f_low_ghz, ss_cold | 2.2475 | | 2.2472 | 2.2385 | 2.36 or less |
| f_high_ghz, ss_cold | 2.5621 | | 2.5104 | 2.5031 | 2.50 or more |
| f_high_ghz, ff_hot | 2.6589 | | 2.6031 | 2.5979 | 2.50 or more |
| overlap_min_mhz, ss_cold | 14.4 | | 20.9 | 21.5 | 0 or more |
| overlap_min_mhz, ff_hot | 26.3 | | 28.1 | 28.9 | 0 or more |

On attempt 3 the fitted C2 at code 0, VTUNE 0.2 V is 440 fF at ff_hot (387 fF before), and at code 7,
VTUNE 1.6 V it is unchanged. The core's own configuration passes DRC, LVS, pex and its fault with the
5.1 um MIMs (area 1149 um2). Its rneg_ratio stays open at 2.938 at ss_cold, as `signoff/pending`
allows. That configuration simulates the varactor and the tail as schematics, so SP and SN carry less
wiring, and there le_gain_top is 1.026, 1.009 and 0.988 at ss_cold, tt and ff_hot. The row is judged
in the whole circuit only, but the figure shows how little the margin is.

![Ratio against frequency with and without Le](le_ratio.png)

The ratio against the small-signal resonance for the design of commit e863aea (AC-coupled
varactor, 1.4 mA), each point a coarse code at one VTUNE end, from the rneg bench of its
clean-clone CI run. Read against frequency, as in Figure 5 of the InP paper, the curve
without Le lies above the one with Le at every corner. The row compares each code with the same
capacitors, where Le moves the resonance up by 1.5 to 7% and raises the ratio at the low codes. A
tank without Le that reached the same frequency through less C2 would give more.

## Conclusion

With Le kept at 25 nH and Q 10, Le now raises the ratio at the top codes at every corner (1.042,
1.026 and 1.005 at ss_cold, tt and ff_hot). The price is the tuning range. Code 0 now carries about
440 fF of C2 a side at ff_hot (387 fF before), and attempt 3 keeps only 3.1 MHz above freq_high at
ss_cold and 3.7 MHz below freq_low at ff_hot. ratio_min rises by 0.016 to 0.019, and the band
overlaps grow.

So a coil of Q 10 at 2.4 GHz can do it, but only just, and not with the changes that are planned.
The fitted circuit puts the ff_hot figure at 0.993 once gm is 10% higher, which the 14% current
increase brings, and the larger swing is likely to move band edges that have 3 to 4 MHz left.
Keeping the row then needs one of these:
- more C2 at code 0, with a wider tuning range to keep freq_high at ss_cold
- a coil of Q 15 or more (1.018 at ff_hot on attempt 3 with gm as now, 1.005 with 10% more gm)

We did not keep attempt 3. The bank's stress repair widened the switches and took 15 MHz off the top
of the band at ss_cold, the current rose by 14%, and the band was then moved down to hold freq_low at
ff_hot, so the design of that time kept the bank and CF as they were and read le_gain_top 1.013, 0.996
and 0.974 at ss_cold, tt and ff_hot (ratio_min 3.16, 3.28 and 3.42). The row stayed open, and the
datasheet gave these figures rather than saying that Le raises the negative resistance at the top of
the band without a condition.

## Attempts on the AC-coupled varactor

On the design of commit e863aea, where le_gain_top is 1.006, 0.988 and 0.967 at ss_cold, tt and
ff_hot in its CI run, two changes were run in scratch copies of the rneg bench (and of the tune bench
at ss_hot_low, where the top of the band binds), with nothing else changed. Their folders were not
kept.

| Change | le_gain_top ss_cold | tt | ff_hot | ratio_min ss_cold | freq_high at ss_hot_low (GHz) |
|---|---|---|---|---|---|
| none (CI run, make crossings) | 1.006 | 0.988 | 0.967 | 3.19 | 2.514 |
| CF 6.5 um instead of 5.5 um | 1.025 | 1.009 | 0.988 | 3.10 | 2.473 |
| every coil at Q 15 (coil_q) | not run | 1.002 | 0.980 | not run | not run |

Neither meets the row at ff_hot. The larger CF also takes the top of the band 1.1% below its limit
at ss_hot_low and lowers the ratio. The row stays open on this design.
