# Core tail left in triode

The cascode bias (VCASC, 0.81 V from a 2/1 diode) was below what the 125 um cascode needed at 2.5 mA,
so the node under the cascode sat at 50 mV and the mirror device ran in triode. The core drew 0.9 mA
instead of 2.5 mA and the ratio fell below 3.

We raised VCASC to about 1.0 V (a 0.7/1 diode) and widened the cascode to 250 um, which leaves about
0.19 V across the mirror device at tt and 0.17 V at ss_cold.
