# Divider ran free at ff_hot

The first divider had track and latch pairs of equal width (10 um) and 8 um clock pairs. At ff_hot
the latches were fast enough that, with less than about 380 mVppd at DP, DN, the divider oscillated on
its own near the carrier frequency instead of locking to half of it. The divider bench printed a
div_ratio between 0.8 and 1.2 at 2.2 and 2.7 GHz, so the 400 mVppd requirement was missed at that corner.

We doubled the latch pairs to 20 um, which holds the state against the free-running mode, and widened
the clock pairs to 16 um, so that a smaller clock steers the whole tail. The divider now divides by 2
at 2.2 and 2.7 GHz at tt, ss_cold and ff_hot with the smallest clock we ran (230 to 300 mVppd at DP, DN,
depending on the corner).
