# READY threshold followed the buffer's tail current

The first replica took its gate from the common mode of DP and DN, lifted by a fixed share of the
buffer's load drop (VDD - CM). That drop tracks the poly corner the way the detector needs, but it
also carries every mismatch between IREF and the buffer tail. At tt the drop varied by about 6%
sigma between samples, which moved the trip by about 18 mVppd sigma on its own.

The offset is now about 9% of the Vgs of a diode in the detector's own gate-bias chain, less a PTAT
part from a narrower replica. It no longer depends on the tail or the buffer, and the trip moves by
46 mVppd over the three corners (427, 450 and 473 mVppd at ss_cold, tt and ff_hot).
