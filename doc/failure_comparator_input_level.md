# Comparator inputs too low at ss_cold

The first peak detector took its followers' gates straight from DP and DN, so VPK and VTH sat one
follower Vgs below the buffer's common mode. At ss_cold that is about 0.63 V, and the nfet_01v8 input
pair of the StrongARM was barely on. The decision at the trip took 7.5 ns, against 5 ns, and a sample
with a low common mode could have run past the 10 ns clock phase.

We now couple the carrier onto the follower gates through 0.29 pF MIM capacitors and bias the gates
from a small diode chain inside the detector. The gate bias sits near 1.4 V, so VPK and VTH sit between 0.75 and 0.9 V
at every corner, and the decision at the trip takes 0.9 to 1.4 ns. The coupling passes 95% of the
carrier and keeps the load on DP and DN near 12 fF.
