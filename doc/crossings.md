# Crossings

The specification's ranges allow corners beyond the three that CI signs off. We run each block's
shortest bench once at four of them with `make crossings`, outside CI, in the configuration
`flow/crossings.toml`, which includes the sign-off configuration and adds the corners below.

| Corner | Process | VDD (V) | Temp (C) | R, C |
|---|---|---|---|---|
| ss_cold_high | ss | 1.98 | -20 | high |
| ff_hot_low | ff | 1.62 | 85 | low |
| ss_cold_passives_low | ss | 1.62 | -20 | low |
| ff_hot_passives_high | ff | 1.98 | 85 | high |

## Benches

Every block is covered by one bench. Each runs once a corner, without mismatch, so the sampled rows
(ready_threshold, iq_phase_mismatch) are left out and a row of the crossings configuration judges the
single run in their place.

| Block | Bench | Rows judged |
|---|---|---|
| core, varactor, bank, coils | rneg | rneg_ratio, cm_stability |
| core, tail, varactor, bank, buffer, divider | tune | freq_low, freq_high, freq_overlap, swing |
| tail power-down, with the whole macro | pdown | pdown_current |
| peak detector, comparator | ready | ready_threshold_nominal |
| buffer, divider | divider | iq_phase_nominal |
| control logic (kit cells at transistor level) | ctrl | ctrl_sequence |

The ctrl bench drives four copies of the logic from one 48 MHz CLK, with EN rising 0.5 ns before and
after a rising edge and 0.5 ns before a falling one, and a fourth copy with EN low. Its post counts
every sequencing error: ENA and FC must follow EN, and FC must fall, CLKG start and READY rise at the
CLK edges that the stage count gives, where a short first clock pulse may count as one stage. With EN
low, no output may rise. CI runs the same bench at the three signed-off corners (row ctrl_sequence).

`make crossings` writes `build/signoff/crossings.md`, the table below, with `flow/crossings_table.py`.
The table names the commit and date of its run, takes the worst figure of each row at each corner and
marks a miss. `CROSSING_BENCHES` and `CROSSINGS` select part of the set.

## Results

The rneg bench ran on the netlists of commit 775b4b4 with the 5.5 um C1 MIMs that the next commit
adds, the divider and ctrl benches on commit 8877b3d, whose divider and logic are the final ones,
the tune bench on commit 5032103 (`make crossings CROSSING_BENCHES=tune`, folders
`build/xtune/crossings_tune`), and the ready and pdown benches on commit 74a74d7 with the final peak
detector and tail (folders `build/xrp/crossings_ready` and `build/xrp/crossings_pdown`). Since the
tune run the tail has changed only in what it does with EN low and the peak detector only in the
length of its follower switch, and the ready bench at the crossings read the same trips on 74a74d7
as on 8877b3d. Every run simulates the extracted core, tail and varactor and the other blocks from
their schematics.

| Row | Unit | Limit | ss_cold_high | ff_hot_low | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| freq_low | GHz | 2.36 or less | 2.260 | 2.314 | 2.311 | 2.262 |
| freq_high | GHz | 2.5 or more | 2.523 | 2.611 | 2.596 | 2.544 |
| freq_overlap | MHz | 0 or more | -19.96 (missed) | 65.16 | 40.13 | -7.725 (missed) |
| swing | mVpp | 400 or more | 1944 | 1494 | 1399 | 2021 |
| rneg_ratio | x | 3 or more | 3.416 | 3.157 | 3.447 | 3.157 |
| cm_stability | x | 0.5 or less | 0.2997 | 0.2951 | 0.3795 | 0.2178 |
| code_step | MHz | 0 or more | 14.48 | 12.27 | 11.89 | 15.3 |
| le_benefit | x | 1 or more | 1.003 | 0.9824 (missed) | 1.005 | 0.9833 (missed) |
| pdown_current | uA | 5 or less | 1.530 | 1.508 | 1.383 | 1.706 |
| ready_threshold_nominal | mVpp | 320 or more | 464.2 | 426.8 | 430.1 | 460.6 |
| iq_phase_nominal | deg | 85 to 95 | 90.09 | 89.82 | 89.78 | 90 |
| ctrl_sequence | count | 0 or less | 0 | 0 | 0 | 0 |

freq_overlap, a locked row, is missed at the two crossings with VDD at 1.98 V and the MIMs high. At
ss_cold_high the bands are only 17 to 44 MHz wide and leave gaps of up to 20 MHz. The higher supply
lets the tank swing further (5.4 Vppd at the gates against 4.7 at ss_cold, code 1), and the core,
running in class C, lifts the sources' mean level with it, from 1.04 V to 1.23 V. The varactor's
gate then stands at most 0.37 V above its diffusion at VTUNE 1.6 V, below the slow, cold threshold,
so each band loses its low end (code 1 reaches down to 2.440 GHz against 2.408 GHz at ss_cold).
These levels come from a scratch copy of the tune bench that saves the gate and source nodes, run at
ss_cold and ss_cold_high on the same commit. This is open in `signoff/pending`. le_benefit, our own
row, misses at the two fast and hot crossings as it does at ff_hot. The power-down current is set by
the bank's weak divider and the pull-up that holds VBG and the tail node above ground.
