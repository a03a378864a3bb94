# Band margin at both ends

These attempts were made on the DC-coupled varactor of commit c44773a. The datasheet gives the
margin of the present design, which is set by the spread between corners.

The band is judged on the tune bench, which reads the running frequency of every coarse code at both
VTUNE ends. The two figures that bind are the top of code 0 at VTUNE 0.2 V at ss_cold and the bottom
of code 7 at VTUNE 1.6 V at ff_hot. We aimed for 2% beyond each limit at every corner, which is
f_high of 2.55 GHz or more and f_low of 2.3137 GHz or less. The ratio of those two binding figures
must therefore reach 1.102. On c44773a it is 2.518 / 2.343 = 1.075 (clean-clone CI run), so the span
had to grow by about 2.5% at every corner while ratio_min, cm_stability, code_step, the swing, the
power and the device stress still held.

We reached the 2% at both ends with three designs, but each of them took the core's gate-to-drain
voltage at ff_hot over the 1.98 V rating in the top bench. None was kept, and the design of that time
stayed as it was.

## Analysis

The running frequency is far from the small-signal one. At ss_cold the rneg bench puts the
resonances at 2.172 to 2.691 GHz (24% span), while the tune bench reads 2.219 to 2.518 GHz (13.5%).
At code 0 the negative resistance is 5.4 times the loss, and in the small signal it turns part of
the series C1, C2 into resistance and lifts the resonance. In steady state the effective gm is much
lower. Every knob was therefore screened in transient.

For the screening we used a scratch deck (in build/, not kept) that runs the tune bench's transient
(same kick, 5 ps step, 75 to 90 ns window) at chosen codes on the corner header and netlists of a
signoff run, with the core, varactor and tail extracted and the edits applied to that netlist. It
reads the same frequencies as the tune bench within 1 MHz (2.5171 against 2.518 GHz on c44773a,
2.5850 against 2.5854 GHz and 2.2868 against 2.2875 GHz on attempt C).

Where the capacitance sits:
- At the gate, the fixed part is the pair's Cgd, the buffer's input pair and the wiring. C1 is the
  pair's Cgs and the MIM beside it.
- At the source, the fixed part is CF (53 fF between SP and SN, so 106 fF a side in the differential
  mode), the p-well junction (43 fF in the top level and Magic's share), the bank's 8 fF wire load,
  the varactor's junctions and overlap and the bank's off bits.
- A lumped half circuit fitted to the rneg impedances puts C2 at about six times C1 at code 7,
  VTUNE 1.6 V, and at about 2.4 times C1 at code 0, VTUNE 0.2 V. C2 then counts about 2% in the
  series pair at the bottom of the band, which is set by C1 and the gate node, and about 9% at the
  top.

What moves between ss_cold and ff_hot is the MIM (12%) and the amplitude. At code 7, VTUNE 1.6 V the
gates swing 1.68 Vppd at ss_cold and 2.61 Vppd at ff_hot (1.62 V against 1.98 V supply). The pair
then conducts for a shorter part of the cycle, and we read the rise at the bottom as its mean Cgs,
a large part of C1, falling. The bottom of the band moves 5.6% between the corners while the top
moves 4.0%, and more tail current raises the bottom at ff_hot in the same way.

The screening results are in the table, with M the top at ss_cold over the bottom at ff_hot. The
tail current was scaled through IREF, which also moves VBG and the buffer's bias.

| Change from c44773a | Top at ss_cold (GHz) | Bottom at ff_hot (GHz) | M |
|---|---|---|---|
| none | 2.5171 | 2.3423 | 1.0746 |
| CF removed | 2.6363 | 2.3723 | 1.1113 |
| CF 3.4 um square | 2.5732 | 2.3572 | 1.0916 |
| CF 6 um square | 2.4782 | 2.3318 | 1.0628 |
| C1 MIMs 6.5 um | 2.4541 | 2.2697 | 1.0812 |
| C1 MIMs 4.5 um | 2.5813 | 2.4118 | 1.0703 |
| CF removed, C1 MIMs 6.5 um | 2.5814 | 2.3015 | 1.1216 |
| bank units 6.5 um | 2.5167 | 2.3225 | 1.0836 |
| varactor 150 um | 2.4986 | 2.3139 | 1.0798 |
| varactor L of 0.8 um | 2.5171 | 2.2853 | 1.1014 |
| varactor on nfet_01v8_lvt | 2.5316 | 2.3270 | 1.0879 |
| Le 15 nH | 2.6177 | 2.3806 | 1.0996 |
| Le 20 nH | 2.5526 | 2.3558 | 1.0835 |
| Le 30 nH | 2.4949 | 2.3340 | 1.0689 |
| Lb 20 nH | 2.6446 | 2.4705 | 1.0705 |
| tail current 20% higher | 2.5083 | 2.3807 | 1.0536 |
| tail current 20% lower | 2.5138 | 2.3109 | 1.0878 |
| buffer pair 6 um | 2.5528 | 2.3873 | 1.0693 |
| p-well junction 30 fF | 2.5280 | 2.3464 | 1.0774 |
| C1 MIM, bank, CF and varactor 20% larger, Lb 18.67 nH | 2.6474 | 2.4565 | 1.0777 |
| the same with 20% more tail current | 2.6425 | 2.5028 | 1.0558 |

What the table shows:
- Fixed capacitance at the source costs most at the top. CF is the largest part of it and only sets
  the band centre, which a larger C1 can set instead.
- A larger C1 moves both ends down, the bottom more, so it widens the band while it re-centres it.
- More tail current narrows the band, because the larger swing at ff_hot lifts the bottom. Spending
  power on gm does not help here. Scaling every tank capacitor at the same current and lowering Lb
  widens the band a little and lowers the ratio in proportion.
- The longer varactor widens the band but its channel loss takes ratio_min to 2.72 at ss_cold. The
  lvt varactor widens it and raises ratio_min to 3.22, but the specification names nfet_01v8
  varactors, so we did not use it.
- A smaller Le widens the band and raises ratio_min, but it lowers le_gain_top and raises the swing
  more than the ratio.
- A smaller buffer pair raises both ends, the bottom more, because the swing at code 7 grows.

## Attempts

Each attempt was run with `signoff sim signoff/sinvio.toml BENCH --corner X -j 1 --out FOLDER` (-j 2 for
the top bench of B) after
`make netlists layouts`, and DRC and LVS of the changed drawn blocks were clean with `signoff run
signoff/sinvio_core.toml --only drc,lvs` (and `signoff/sinvio_varactor.toml` for B and C). The
folders are under build/h2/, which is not kept.

- Attempt A: CF removed from sinvio_bank, C1 MIMs from 5.5 to 6.6 um (schematic and
  layout/sinvio_core.tcl). Tune runs candA_tune_ss and candA_tune_ff. Its rneg figures come from
  the screening deck with 6.5 um MIMs.
- Attempt B: A, with every tank capacitor 15% larger at the same current (C1 MIMs 7.1 um, varactor
  138 um in 20 fingers, bank units 6.45 um) and Lb of 21 nH. Runs candB_tune_ss, candB_tune_ff,
  candB_rneg_ss, candB_rneg_ff, candB_top_ff.
- Attempt C: halfway between, with the capacitors 7.5% larger than A (C1 MIMs 6.85 um, varactor 129
  um, bank units 6.25 um) and Lb of 21.5 nH. Runs candC_tune_ss, candC_tune_tt, candC_tune_ff,
  candC_rneg_ss_cold, candC_rneg_tt, candC_rneg_ff_hot, candC_top_tt, candC_top_ff.

| Figure | c44773a | A | B | C | Limit |
|---|---|---|---|---|---|
| f_high at ss_cold (GHz) | 2.518 | 2.5732 | 2.5798 | 2.5854 | 2.55 or more (2% aim) |
| f_low at ff_hot (GHz) | 2.343 | 2.2904 | 2.2703 | 2.2875 | 2.3137 or less (2% aim) |
| f_low, f_high at tt (GHz) | 2.284, 2.569 | | | 2.2190, 2.6406 | |
| f_low at ss_cold, f_high at ff_hot (GHz) | 2.219, 2.620 | 2.1487, 2.6816 | 2.1291, 2.6941 | 2.1452, 2.6970 | |
| overlap_min_mhz at ss_cold, tt, ff_hot | 8.6, 9.7, 17.3 | 23.8, , 29.5 | 35.0, , 38.4 | 29.1, 23.9, 33.7 | 0 or more |
| swing_min_mvpp, least of the runs | 1667 | 1682 | 1680 | 1679 | 400 or more |
| ratio_min at ss_cold, tt, ff_hot | 3.16, 3.28, 3.42 | 3.39, , 3.64 | 3.105, , 3.375 | 3.238, 3.358, 3.503 | 3 or more |
| ratio_cm_max, worst corner run | 0.32 | 0.30 | 0.298 | 0.301 | 0.5 or less |
| code_step_min_mhz, worst corner run | 13.1 | 16.3 | 14.7 | 15.4 | 0 or more |
| le_gain_top at ss_cold, tt, ff_hot | 1.013, 0.996, 0.974 | 0.951, , 0.910 | 0.971, , 0.937 | 0.963, 0.947, 0.926 | 1 or more (own row) |
| Core gate to drain at ff_hot, steady state (V) | 1.952 | about 2.13 | 2.010 | 2.066 | 1.98 or less |
| stress_margin_v at ff_hot (V) | -0.009 | | -0.039 | -0.095 | 0 or more |
| power_mw at tt, ff_hot | 7.86, 9.73 | | , 9.73 | 7.87, 9.74 | 12 or less at tt |
| t_amp_us at tt, ff_hot, worst of the top runs | 0.066, 0.066 | | , 0.066 | 0.066, 0.066 | 0.5 or less |

The c44773a column is the clean-clone CI run of that commit, except code_step, which comes
from our rneg runs of c44773a (base_rneg_ss, base_rneg_ff), and the core's gate to drain, which is
that run's largest terminal pair of the core while the tank runs. The A
stress figure is from the screening deck at code 4, VTUNE 0.9 V, where the gate reaches -0.137 V.
At tt attempt C keeps stress_margin_v at 0.171 V (0.172 V on c44773a), and its core stays at 1.644 V
gate to drain.

Each attempt reaches the 2% aim at both ends with the ratio above 3 and wider overlaps, and each
fails the device stress at ff_hot, so none was kept. The stress is in the running tank, not at
enable: at code 4, VTUNE 0.9 V the gates of attempt C swing from -0.067 to 2.556 V under drains at
1.98 V. Removing CF and growing C1 raise C1 / (C1 + C2), so the gates swing more for the same ratio.
The ratio binds at ss_cold and the swing at ff_hot, and the design had little margin on either.
Scaling the tank at a fixed C1 / (C1 + C2), as B does, lowers the ratio and the swing together.

Two repairs were screened on attempt C but not run on the tune bench, since they would be a fourth
design:
- Core current 8% lower (MT and MK fingers of 29.5 um, MNT unchanged): ratio_min 3.064 at ss_cold,
  the gate low at ff_hot rises to 0.023 V (M1 at 1.957 V, and M2, which ran 17 to 19 mV higher than
  M1 in every top run, near 1.975 V), and the band reads 2.5886 GHz at ss_cold and 2.2721 GHz at
  ff_hot. Every row would hold, with about 2% margin on the ratio and 5 mV on the stress.
- VBG 0.1 V higher, as a DC source in the Lb centre feed: the gate low at ff_hot rises to 0.038 V,
  but the sources rise with it, the varactor sees less inversion at VTUNE 1.6 V and the bottom at
  ff_hot rises to 2.3178 GHz.

## Swing at the top codes

The top bench judges the stress at code 4 only. The screening deck shows that the committed design
swings much more at code 0, VTUNE 0.2 V. At ff_hot its gates run from -0.49 to 2.88 V (6.78 Vppd),
which puts about 2.47 V from gate to drain, and attempt A reaches -0.66 V. The swing at code 0 is
2.6 to 3 times that at code 7, because the tank impedance and C1 / (C1 + C2) are both highest
there. An amplitude limit, such as the loop from the peak detector that design review R22 names,
would lower the swing at the top codes, free the stress margin and widen the band at ff_hot in one
step.

## Coil capacitance

With 10 fF added at each Lb end (lb_cap) the screening deck moves the top at ss_cold by -2.19% and
the bottom at ff_hot by -2.42% on c44773a, and by -1.97% and -2.27% on attempt C. At each Le end
(le_cap) the same 10 fF moves them by -0.33% and -0.13%. The gate end therefore counts, at about
0.2% a femtofarad, and a tank that is 7.5% larger lowers that by only a tenth. The tolerated
capacitance is set by the margin. The 3.4% that attempt C keeps above 2.50 GHz at ss_cold would
take about 17 fF at each Lb end, where the committed design takes about 3 fF. These are estimates
from the screening deck, not a `make coils` run.

## Le benefit

The attempts lower le_gain_top at every corner (0.926 to 0.971 against 0.974 to 1.013). Removing CF
takes C2 away at code 0, and Le helps least where C2 is small (doc/le_attempts.md). The row stays
open in `signoff/pending`.
