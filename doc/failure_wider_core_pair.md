# Wider core pair did not raise the ratio

The whole circuit's ratio was 2.83 at ss_cold against 3, least at code 7 and VTUNE 1.6 V. We tried a
200 um pair in 20 fingers, with the C1 MIM cut from 5 to 3 um to hold C1, to gain gm at the same
current. The added Cgs and Cgd lowered every band by 2 to 3% (code 0 at VTUNE 0.2 V fell from 2.705
to 2.617 GHz in the small signal), and the ratio fell to 2.81. Doubling the bank switches, to cut
their loss at the low codes, gave 2.87 and took 1.2% off the top of the band.

We kept the 150 um pair and raised the current instead: eight tail fingers in place of seven give
1.5 mA, and the ratio at ss_cold rose to 3.12.

The AC-coupled varactor later took enough capacitance off the sources at the low codes to go back to
seven fingers (1.4 mA at tt) with a ratio of 3.19 at ss_cold (doc/failure_bands_at_high_supply.md).

The figures are rneg runs at ss_cold on scratch copies of commits 8d4b3b4 (pair and switches) and
8877b3d (current).
