# Crossings

The specification's ranges allow corners beyond the three that CI signs off. We run each block's
shortest bench once at five of them with `make crossings`, outside CI, and the tune bench at seven
more, so that the band is judged at every crossing of the supply and temperature ranges for tt, ss
and ff. The configuration `flow/crossings.toml` includes the sign-off configuration and adds the
corners below.

| Corner | Process | VDD (V) | Temp (C) | R, C |
|---|---|---|---|---|
| ss_cold_high | ss | 1.98 | -20 | high |
| ff_hot_low | ff | 1.62 | 85 | low |
| ss_cold_passives_low | ss | 1.62 | -20 | low |
| ff_hot_passives_high | ff | 1.98 | 85 | high |
| tt_cold_high | tt | 1.98 | -20 | typical |
| tt_cold_low (tune only) | tt | 1.62 | -20 | typical |
| tt_hot_high (tune only) | tt | 1.98 | 85 | typical |
| tt_hot_low (tune only) | tt | 1.62 | 85 | typical |
| ss_hot_low (tune only) | ss | 1.62 | 85 | high |
| ss_hot_high (tune only) | ss | 1.98 | 85 | high |
| ff_cold_low (tune only) | ff | 1.62 | -20 | low |
| ff_cold_high (tune only) | ff | 1.98 | -20 | low |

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
marks a miss. `CROSSING_BENCHES`, `CROSSINGS` and `TUNE_CROSSINGS` select part of the set.

## Results

Every bench ran with `make crossings CROSSING_JOBS=6` on commit e863aea, whose local changes then
touched only documents and comments (folders `build/signoff/crossings_*`). Every run simulates the
extracted core, tail and varactor and the other blocks from their schematics, with 10 uA into IREF.

| Row | Unit | Limit | ss_cold_high | ff_hot_low | ss_cold_passives_low | ff_hot_passives_high | tt_cold_high | tt_cold_low | tt_hot_high | tt_hot_low | ss_hot_low | ss_hot_high | ff_cold_low | ff_cold_high |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| freq_low | GHz | 2.36 or less | 2.229 | 2.32 | 2.33 | 2.222 | 2.285 | 2.274 | 2.274 | 2.265 | 2.209 | 2.218 | 2.337 | 2.346 |
| freq_high | GHz | 2.5 or more | 2.533 | 2.621 | 2.622 | 2.537 | 2.588 | 2.587 | 2.57 | 2.567 | 2.514 | 2.519 | 2.65 | 2.65 |
| freq_overlap | MHz | 0 or more | 66.36 | 76.06 | 76.45 | 65.93 | 69.67 | 72.18 | 69.64 | 71.1 | 66.17 | 65.92 | 73.71 | 70.03 |
| swing | mVpp | 400 or more | 1983 | 1548 | 1489 | 2046 | 1845 | 1635 | 1923 | 1710 | 1789 | 2058 | 1521 | 1702 |
| rneg_ratio | x | 3 or more | 3.426 | 3.222 | 3.637 | 3.036 | 3.625 | not run | not run | not run | not run | not run | not run | not run |
| cm_stability | x | 0.5 or less | 0.2647 | 0.2455 | 0.3432 | 0.1706 | 0.2971 | not run | not run | not run | not run | not run | not run | not run |
| code_step | MHz | 0 or more | 16.44 | 15.18 | 15.8 | 15.49 | 17.27 | not run | not run | not run | not run | not run | not run | not run |
| le_benefit | x | 1 or more | 0.997 (missed) | 0.9732 (missed) | 0.99 (missed) | 0.9843 (missed) | 0.9753 (missed) | not run | not run | not run | not run | not run | not run | not run |
| pdown_current | uA | 5 or less | 1.533 | 1.51 | 1.385 | 1.708 | 1.74 | not run | not run | not run | not run | not run | not run | not run |
| ready_threshold_nominal | mVpp | 320 or more | 464.5 | 422.8 | 423.5 | 461 | 468.5 | not run | not run | not run | not run | not run | not run | not run |
| iq_phase_nominal | deg | 85 to 95 | 89.95 | 89.82 | 89.79 | 89.99 | 90.08 | not run | not run | not run | not run | not run | not run | not run |
| ctrl_sequence | count | 0 or less | 0 | 0 | 0 | 0 | 0 | not run | not run | not run | not run | not run | not run | not run |

Every locked row holds at every crossing. The band is tightest at ss_hot_low, whose highest
frequency is 2.5135 GHz, and at ff_cold_high, whose lowest is 2.3457 GHz, 0.5% and 0.6% inside the
limits, and the bands overlap by 65.9 MHz or more everywhere. The varactor's diffusions sit at VVAR
whatever the swing, so the bands no longer narrow at 1.98 V (doc/failure_bands_at_high_supply.md).
le_benefit, our own row, misses at each crossing where the bench ran, as it does at tt and ff_hot.
The power-down current is set by the bank's weak divider and the pull-up that holds VBG and the tail
node above ground.
