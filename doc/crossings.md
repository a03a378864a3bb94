# Crossings

The specification's ranges allow corners beyond the three that CI signs off. We ran the shortest
benches of the oscillator (rneg, tune) and the power-down bench once at four of them with
`make crossings` (configuration `flow/crossings.toml`), with the oscillator as in commit aa3fabc. The
peak detector, which loads DP and DN in the tune bench, was revised after that run, and the tune and
pdown crossings were not run again. The rneg figure at ss_cold_high was run again on the final netlists
and gave the same ratio to within 0.01.

| Corner | Process | VDD (V) | Temp (C) | R, C |
|---|---|---|---|---|
| ss_cold_high | ss | 1.98 | -20 | high |
| ff_hot_low | ff | 1.62 | 85 | low |
| ss_cold_passives_low | ss | 1.62 | -20 | low |
| ff_hot_passives_high | ff | 1.98 | 85 | high |

| Figure | ss_cold_high | ff_hot_low | ss_cold_passives_low | ff_hot_passives_high | Limit |
|---|---|---|---|---|---|
| rneg.ratio_min | 5.73 | 4.74 | 5.89 | 4.97 | 3 or more |
| rneg.ratio_cm_max | 0.32 | 0.33 | 0.43 | 0.25 | 0.5 or less |
| tune.f_low_ghz | 2.179 | 2.321 | 2.332 | 2.174 | 2.36 or less |
| tune.f_high_ghz | 2.577 | 2.734 | 2.685 | 2.623 | 2.50 or more |
| tune.overlap_min_mhz | 2.2 | 55.6 | 43.6 | 8.5 | 0 or more |
| tune.swing_min_mvpp | 2238 | 1688 | 1624 | 2289 | 400 or more |
| pdown.i_ua | -0.004 | -0.0001 | -0.003 | -0.0003 | 5 or less |

Every row holds. The first run, with a 44 um varactor and a 5.6 um fixed MIM, left a 4.5 MHz gap
between bands 6 and 7 at ss_cold_high, where the larger swing at 1.98 V compresses the varactor. We
widened the varactor to 52 um and cut the fixed MIM to 5 um, which gives the figures above and also
widens the overlap at ss_cold from 10 to 19 MHz. The gap sat near 2.2 GHz, below the band the radio
uses, but the overlap row covers every pair of bands.

The power-down figures are a few nA and slightly negative at these corners. The CLK driver's
charge through the gated input returns partly through VDD, and at this level it outweighs leakage.

The top and ready benches were not run at the crossings.
