# Large swing compressing the varactor range

With 2.5 mA in a W = 50 um pair, the gates swung 3 to 6 Vppd differential. The source nodes then swept
most of the varactor's C-V step in every cycle, so the large-signal VTUNE range was only 1 to 3% a band
while the small-signal sweep promised twice that, and bands near the bottom of the range left gaps.

We moved the pair to W = 100 um (moderate inversion, more gm for the same current) and doubled the
varactor to W = 28 um. The tune bench at tt now gives bands of 2.8 to 7% with overlaps of 39 MHz or
more. Note that the small-signal resonance still sits 5 to 10% above the large-signal frequency, which
is why the tuning plan is read from the tune bench and never from an AC sweep.
