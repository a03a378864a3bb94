# Lowest band above 2.36 GHz at ff_hot

Once the tune bench read settled bands, and with the core at 1.5 mA and the bank's wider switches,
the lowest frequency at ff_hot was 2.381 GHz against 2.36, while the top at ss_cold kept 52 MHz above
2.50 GHz. The larger swing compresses the varactor, so every band narrowed, and the bands had been
read too low before (doc/failure_tune_bench_settling.md).

We grew the core's C1 MIMs from 5 to 5.5 um, which moves both ends of the band down by about 35 MHz
because C1 counts almost fully in the gate tank. The band then read 2.343 GHz at ff_hot and
2.518 GHz at ss_cold, 0.7% inside each limit. We did not try C2: through the C1, C2 divider it counts
least at the low codes, where the band had to move.

The figures are the tune bench at three corners on a clean clone of 775b4b4 (before) and c44773a
(after).
