Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. A second reading of the plan and the specification later added two cases
(S1 and S2). Each finding below was worked as a concrete failing case, and each has a test or run
that covers it. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A detector on DP, DN sees a quarter of the differential swing per line at most, so a 4 mV
       comparator sigma becomes 16 to 20 mVppd at the divider input and mean - 3 sigma of the READY
       threshold fell to 308 to 318 mVppd.
     - serious
     - The window is budgeted in mVppd at the divider input: detector gain 0.2 or more, comparator
       sigma 1.5 mV or less, detector mismatch sigma 8 mVppd or less, threshold 450 mVppd with 40 over
       PVT, least final swing 650 mVppd. The first cut misses two of these budgets (gain 0.145 to 0.185,
       detector sigma 11.9 mVppd at tt), but the trip spans 382 to 518 mVppd at mean and 3 sigma over
       the corners, inside 320 and 650.
     - ready_threshold (ready bench, 30 samples a corner), swing_at_ready (top bench)
   * - R2
     - The core's common mode was undamped. Its ratio was 0.9 to 1.3 times the differential one, so
       EN rising could start a common-mode oscillation with DP - DN near zero.
     - serious
     - A kit poly resistor (200 Ohm) joins the Lb common node to VBG's 1 pF decoupling. It carries
       neither DC nor differential current.
     - cm_stability (rneg bench in common mode, every code, both VTUNE ends), cm_fraction (top bench,
       independent noise on each side)
   * - R3
     - CLK kept clocking the control flops with EN low, 4 to 8 uA at ff_hot against the 5 uA limit.
     - serious
     - CLK is gated by EN in one kit AND cell ahead of every flop.
     - pdown_current (pdown bench, CLK at 48 MHz)
   * - R4
     - Sequencing counted CLK periods over a 3 to 1 clock range, so blanking could end before the bias
       and threshold had settled.
     - serious
     - CLK is 32 to 48 MHz, and the bias settles before blanking ends at both ends.
     - swing_at_ready and ready_delay (top bench at 32 and 48 MHz, EN phases before and after a rising
       edge)
   * - R5
     - The ready bench alone could take 37 to 108 minutes of CI.
     - serious
     - The ready bench stops at the comparator's first decision above threshold, runs CLK at 48 MHz and
       ramps at 0.2 mVppd/ns from below the trip. One sample takes 38 to 49 s of CPU.
     - the ready bench's run time and the CI run time that `.ci/run` prints
   * - R6
     - IREF had no safe state with EN low. Pulling it low sinks 10 uA through sleep, and leaving it open
       lets the source's 1 pF dump charge at EN.
     - serious
     - The reference diode and its mirror have footer switches driven by ENA, so the pin draws nothing
       with EN low and the pin charge is absorbed by the diode at EN.
     - pdown_current (current from VDD and IREF), top bench start-up
   * - R7
     - The planned 1.5 mA core could not give the planned gm margin with Lb near 20 nH.
     - moderate
     - The core runs at 2.5 mA with Lb of 20 nH, and the gate node's own capacitance is counted.
     - rneg_ratio at every corner, power at tt
   * - R8
     - The band plan did not add up (eight 2.5% steps with 30% overlap span 21%, not 16.5%).
     - moderate
     - The bank and varactor are sized from the tune bench, which prints every band. The bank unit is
       a 5 um x 5 um MIM pair a bit and the varactor is 52 um wide, so the bands overlap at every corner
       and at the crossings (see the Crossings note).
     - freq_overlap, freq_low and freq_high (tune bench, every corner)
   * - S1
     - The ready bench started its ramp at 370 mVppd, so a threshold 40 mV low, or CMP stuck high,
       made every sample trip at the first decision and print about 370 with no spread.
     - serious
     - The bench holds its starting amplitude until the detector has settled and fails the sample
       unless at least two decisions there come out below threshold.
     - ready_threshold (ready bench)
   * - S2
     - With EN rising just before CLK falls, the gated clock rises at once. If FC fell at the second
       gated rise it would last only half a period (10.4 ns at 48 MHz).
     - moderate
     - FC falls at the third gated rise, 1.5 periods or more after EN (31 ns at 48 MHz).
     - swing_at_ready and ready_delay in the top bench with EN just before a falling CLK edge
       (en_phase 2), the logic bench
