# IREF switch nearly off at ss_cold

The IREF switch was first an NMOS in series with the pin, gated by ENA. The reference diode holds the
pin near 0.8 V, so at ss_cold (ENA at 1.62 V, threshold near 0.75 V with body effect) the switch had
less than 0.1 V of overdrive. The pin rose until the bench's PMOS source ran out of headroom, and the
reference fell to 60% of its value. VBG dropped to 1.06 V and the core tail lost its compliance.

We replaced it with footer switches under the reference diode and under its mirror, both driven by ENA
with their sources at VSS. They see the full gate drive at every corner, and with ENA low the pin still
draws no current.
