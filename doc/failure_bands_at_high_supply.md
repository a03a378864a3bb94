# Band gaps at 1.98 V with slow, cold devices

The tune bench at the crossings (commit 5032103) left gaps between adjacent bands at ss_cold_high
(ss, 1.98 V, -20 C, passives high), up to 20 MHz, and at ff_hot_passives_high (ff, 1.98 V, 85 C,
passives high), up to 7.7 MHz, while the three signed-off corners keep 8.6 MHz or more of overlap.
The bands at ss_cold_high are only 17 to 44 MHz wide.

The higher supply lets the tank swing further. At code 1 the gates swing 5.4 Vppd at ss_cold_high
against 4.7 Vppd at ss_cold, and the core pair, which conducts only near the top of each cycle,
lifts the sources' mean level with the swing, from 1.04 V to 1.23 V. The varactor is an nfet with
its gate on VTUNE and its diffusion on the source node, so at VTUNE 1.6 V its gate stands only 0.37 V
above the diffusion's mean, under the slow, cold threshold, and it never reaches its inverted
capacitance. Each band loses its low end: code 1 reaches down to 2.440 GHz against 2.408 GHz at
ss_cold. The levels come from a scratch copy of the tune bench that saves the gate and source nodes,
run at ss_cold and ss_cold_high on the same commit.

The swing sets the sources' level, so the repair is either a varactor whose threshold sits lower
(the kit's low-threshold nfet) or an amplitude that does not grow with the supply. Neither is in the
design yet, and the row stays open under the crossings item of `signoff/pending`.
