# READY threshold followed the buffer's tail current

The first replica took its gate from the common mode of DP and DN, lifted by a fixed share of the
buffer's load drop (VDD - CM). That drop tracks the poly corner the way the detector needs, but it
also carries every mismatch between IREF and the buffer tail. At tt the drop varied by about 6%
sigma between samples, which moved the trip by about 18 mVppd sigma on its own.

The offset is now a fixed share (about 8%) of the Vgs of a diode in the detector's own gate-bias
chain, less a PTAT part from a narrower replica. It no longer depends on the tail, the trip moves
by 56 mVppd over the three corners, and the detector's own devices set its mismatch.
