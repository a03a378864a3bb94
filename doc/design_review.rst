Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. A second reading of the plan and the specification later added two cases
(S1 and S2). Each finding below was worked as a concrete failing case, and each names the test or run
that covers it, or says that none does. No limit of the specification was eased.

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
     - cm_stability (rneg bench in common mode, every code, both VTUNE ends), cm_fraction (own row on
       the top bench, common-mode swing at the gates over the differential swing)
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
       ramps at 0.2 mVppd/ns from below the trip. With the extracted tail a sample now takes 90 to
       110 s in CI, about half of it in the extracted tail (a profile of one tt sample). Elsewhere we cut what we could without
       dropping a check: the top bench runs the control logic's gate netlist in d_cosim (about 2.5
       times faster, with the kit cells judged as transistors by the ctrl bench), its READY-only runs
       stop 50 ns after READY, and the bank fault is judged on the rneg bench. The tune bench got
       slower when it was made accurate (doc/failure_tune_bench_settling.md). CI still takes well
       over 30 minutes, and the figure stands in signoff/pending.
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
     - The first cut ran the core at 2.5 mA with Lb of 20 nH. The second cut ran it at 1.33 mA in a
       150 um pair (moderate inversion) so that the amplitude falls (R22), and with every block
       extracted that gave 2.83 at ss_cold. With the AC-coupled varactor it runs at 1.4 mA, which
       gives 3.19 to 3.47 over the corners.
     - rneg_ratio at every corner, power at tt
   * - R8
     - The band plan did not add up (eight 2.5% steps with 30% overlap span 21%, not 16.5%).
     - moderate
     - The bank and varactor are sized from the tune bench, which prints every band. The bank unit is
       a 6 um x 6 um MIM pair a bit and the varactor is 80 um wide a side, coupled through a MIM. On
       the settled tune bench the smallest overlap is 67.8 MHz at ss_cold.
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
     - ctrl_sequence (ctrl bench, the kit cells as transistors with EN before and after the third
       rise and before the fall that follows, at 32.001 and 48 MHz), swing_at_ready and
       ready_delay_clk in the top bench with EN just before a falling CLK edge (en_phase 2, the logic
       in co-simulation), the logic bench
   * - R9
     - Lb of 20 nH and Le of 40 nH cannot be bought or built as ideal coils: a 40 nH part
       self-resonates below the band and a 20 nH part carries about 100 fF, against about 0.2 pF at a
       gate.
     - serious
     - Le is cut to 25 nH; larger values gain little at the top codes and cost ratio and band
       (doc/le_attempts.md). The coils are modelled with a capacitance from each end to ground
       (lb_cap, le_cap in the top level), and `make coils` finds the largest value at which every
       locked row of the tune and rneg benches still holds at tt, ss_cold and ff_hot. On this cut that
       is 3 fF at each Lb end and 20 fF at each Le end (commit e863aea), which the band's 1.3% margin
       at ss_cold sets. A real 22 nH part carries far more, so the item stays open in signoff/pending
       with the band margin.
     - `make coils` (flow/coil_sweep.py, tested on synthetic run folders)
   * - R10
     - The schematics carried no p-well to deep n-well junction and 10 fF of source wiring, so
       extraction would take the top of the band away.
     - serious
     - The core, varactor and tail are drawn, and every bench simulates their extractions. The core is
       drawn in A B B A isolated p-well islands with 10 um fingers, and its source wiring was cut from
       about 44 fF to 21 fF a side. Magic extracts only a linear share of the p-well junction, so the
       rest of the kit's diode sits beside the core in the top level (sinvio_core_wells). With the
       settled tune bench the band keeps 1.3% beyond each end at the sign-off corners and 0.5 and 0.6%
       at the crossings that bind, under the 2% we aimed for (see the datasheet). Three earlier
       attempts reached 2% at both ends with the ratio above 3, but each took the core's gate to drain
       voltage at ff_hot over 1.98 V (doc/band_margin_attempts.md).
     - freq_low, freq_high and freq_overlap on the extracted views at every corner
   * - R11
     - The power-down average covered 9.6 CLK periods, so one edge's charge was never returned and
       the figure read 0.14 nA where the operating point drew 5.2 nA.
     - serious
     - The bench averages nine whole 48 MHz periods between two points of the same phase, prints the
       VDD and IREF currents apart, and prints no i_ua for a negative sum, so that the row fails.
     - pdown_current (pdown bench, and the drawn tail's own configuration)
   * - R12
     - top_post.py and pushing_post.py had no tests, so a swapped sign in the READY lag could pass.
     - serious
     - Tests on synthetic waveforms with known answers: settling time, READY before and after it, Q
       leading and lagging, a known supply current, and missing columns or VDD that must fail.
     - tests/test_top_post.py, tests/test_posts.py
   * - R13
     - ready_delay and startup_time were judged at 48 MHz with EN before a rising edge only.
     - moderate
     - The top bench's default run is the latest READY (32.001 MHz, EN before a rising edge), and
       startup_time_clk and ready_delay_clk judge every clock and EN phase.
     - startup_time, ready_delay, startup_time_clk, ready_delay_clk
   * - R14
     - The band-overlap figure assumed descending frequency with code, so an inverted bank could
       never fail freq_overlap.
     - moderate
     - tune_post.py orders the bands by frequency before taking overlaps.
     - tests with bands in reversed and shuffled code order, expected values typed in
   * - R15
     - The 1 mV initial condition decayed long before EN at 41 ns.
     - moderate
     - EN crosses half supply at 1.5 ns in the top bench, and every transient bench says what it
       starts from.
     - startup_time from the step at turn-on
   * - R16
     - cm_fraction was named as coverage but no row judged it.
     - moderate
     - An own row, cm_fraction, at most 0.1.
     - cm_fraction (top bench)
   * - R17
     - The model-moving fault reran the slowest bench and its claim was only a comment.
     - moderate
     - The varactor fault no longer applied once the varactor was drawn. It is replaced by a bank
       fault (the top bit's switch gate labelled VSS), which lands codes 4 to 7 on codes 0 to 3 and
       changes the bank capacitance that the model reads at code 4. It is aimed at the own row
       code_step on the rneg bench (each code must lower the small-signal frequency), which takes a
       third of the tune bench's time. The model's frequency at code 4 moves from 2.438 to 2.590 GHz
       with the fault at tt, against 2.446 and 2.598 GHz from the transistors (model bench at tt on
       a9a019c, the patch applied to a copy).
     - bank_msb_switch_off fault on code_step (rneg bench)
   * - R18
     - Fast charge drove VBG through an NMOS follower to 1.88 V at ff_hot, far past its final value.
     - moderate
     - While FC is high the whole VBG replica is scaled by three, so VBG heads for its own final value
       and cannot overshoot, also with FC stuck high. Scratch transients of the extracted tail at three
       corners (not kept in the project) showed 6% at most.
     - startup_time and stress_margin (top bench, from EN on)
   * - R19
     - The tail mirror sat at the edge of triode at ss_cold and the core carried 2.84 mA.
     - moderate
     - The mirror diode is cascoded like the output, the mirror lengths are moved off the model's bin
       edge. Scratch operating points (not kept) gave MT 0.21 V against 0.09 V of Vdsat at ss_cold and
       1.21 to 1.42 mA over the corners.
     - power at tt, rneg_ratio at every corner
   * - R20
     - With EN low TAIL, SP, SN and the detector's VDF floated, IREF rose to 1.77 V and spiked every
       mirror at EN, and the negative-resistance definition was not stated.
     - moderate
     - TAIL and VDF are pulled low with EN low, the IREF spike is bounded (MR1 widened, MR2's gate
       held low behind a switch, a kick capacitor on PB), and the rneg bench prints a strict ratio
       beside the judged one (ratio_min_strict, with the passives' losses counted as tank loss). A few
       nodes (the tail's reference foot and FC nodes, the divider's tail nodes) are still held only by
       leakage with EN low, which made the operating point fail; every configuration now adds a
       1e14 Ohm shunt on each node.
     - pdown_current, the rneg bench's printed strict ratio
   * - R21
     - Le lowered the negative resistance at the top of the band, while the datasheet said it raised
       it.
     - serious
     - A fit of the rneg bench's impedances shows why (doc/le_attempts.md): at code 0 and VTUNE 0.2 V
       Le cancels only a small part of C2, while the coil's 38 Ohm of series loss costs 2 to 4%. More
       fixed C2 or coils of Q 15 still miss at ff_hot, and more C2 takes the band's top below its
       limit, so we kept the band. Le raises the least ratio over the band (2.93 to 3.19 at ss_cold)
       and the ratio at every code with VTUNE at 1.6 V, and the datasheet says so with the figures.
       The row stays open at tt and ff_hot (0.988, 0.967).
     - le_benefit (own row, rneg bench), rneg_ratio, doc/le_ratio.png
   * - R22
     - The gates swung from -0.46 to 3.02 V in steady state (4.0 and -1.1 V at start-up) on 1.8 V
       devices, and the bank's off switches see VDD plus the source swing.
     - serious
     - The core current was cut from 2.5 mA to 1.33 mA in a wider pair, and runs at 1.4 mA with the
       AC-coupled varactor, which leaves the core 0.28 V of margin at ff_hot once running. The bank's
       off plates now sit at the sources' DC level and its on plates at about 0.11 VDD
       (doc/failure_bank_plates_at_vdd.md). A follower holds the tail node near ground while FC is
       high, so the sources no longer fall below ground at enable
       (doc/failure_sources_below_ground_at_start.md), and the top bench starts with GN at ground.
       At ff_hot VDD is the 1.98 V rating itself, so in power-down every pair from VDD to ground sat
       at the rating and millivolt steps at enable took the row over. The peak detector's follower
       switch is now slower, and VBG and the tail node are held 20 to 60 mV above ground with EN low
       (doc/failure_enable_edge_stress.md), which gives 0.041 V at ff_hot. The bench judges code 4
       only. At code 0 with VTUNE 0.2 V the core's gate to drain reaches 2.35 V at ff_hot
       (doc/failure_top_code_stress.md), which needs an amplitude loop; a schematic study found
       that a tail current set by the code leaves no window (doc/amplitude_control_study.md). That
       case stays open in signoff/pending.
     - stress_margin (own row, top bench), tests/test_stress.py
   * - R23
     - The top bench's TRRANDOM noise currents put out nothing, so start-up grew from round-off.
     - serious
     - The noise stand-in is removed and no noise is claimed. The top bench starts powered down
       with no initial condition, and 0.54 fC a side is put on the gates once the core turns on,
       taken as its gates standing 0.3 V above its sources (a latch node in the bench that only
       charges). That is a differential step of 0.8 to 1.7 mV, about 9 ns after EN at ff_hot, 24 ns
       at tt and 44 ns at ss_cold. The tune bench starts from the biased operating point with a
       0.5 fC differential kick.
     - startup_time from the step at turn-on
   * - R24
     - With EN high through the supply ramp READY rose without a carrier, and EN back after 100 ns
       low overstressed the on bank switch.
     - moderate
     - Stated in the datasheet as conditions on EN.
     - no bench judges it, and the runs that found it are not kept
   * - R25
     - With 10 uA into IREF, tt at 1.98 V and -20 C left a 16.2 MHz band gap, because the varactor
       followed the sources' level.
     - serious
     - The varactor is AC-coupled, its diffusions at VVAR.
     - freq_overlap, every corner and crossing
   * - R26
     - The pushing bench read 135 to 170 ns, while the ss_cold carrier still fell: 16.8 MHz/V against
       23.2 settled.
     - moderate
     - It reads 300 to 400 ns; own row pushing_settled holds 200 to 250 ns within 5%.
     - pushing_settled (pushing bench)
