# Sinvio datasheet

Sinvio is a 2.4 GHz VCO macro in SKY130 for the duty-cycled radio of a wearable ECG patch. It covers
2.36 to 2.50 GHz with no gap between bands at its three sign-off corners and at every crossing of the
supply and temperature ranges, with 10 uA into IREF, reaches its final amplitude well within 0.5 us
of EN, and gives quadrature at half the carrier from a CML divide-by-2. READY tells the radio when
the carrier at the divider input is large enough to use.

The core, the varactor pair and the tail are drawn, and every figure below comes from simulation
with their extracted netlists (capacitance only) and the other blocks as schematics, unless a
figure says otherwise. Each names the run that made it.

## Operation

The core is a balanced Colpitts pair of nfet_01v8 devices (150 um / 0.15 um each, 15 fingers of
10 um, body on source) with their drains at VDD. The pair is drawn in common centroid (A B B A) in
four isolated p-well islands over one deep n-well on VDD. Each gate sees Lb (22.3 nH, Q of 10) to the
bias VBG, each source sees Le (25 nH, Q of 10) to the tail, and C1 is the device's Cgs with a
5.5 um x 5.5 um MIM beside it. C2 at the source is the varactor branch, the coarse bank, a fixed
MIM (CF, 5.5 um x 5.5 um across SP and SN), the p-well junction and the wiring. The two
halves share one tail node, which is a virtual ground for the differential mode. The common mode is
damped by a 200 Ohm kit poly resistor between the Lb centre tap and VBG's 1 pF decoupling. The
sources rest at 0.58 V at tt, and while the core oscillates at mid-band their mean rises to about
1.04 V, because the pair conducts only near the top of each cycle (model bench of the CI run named
under Results).

Each varactor is an inversion-mode nfet_01v8 (80 um / 1 um, 8 fingers, gate on VTUNE) coupled to SP
or SN through a 1.4 pF MIM, with its source and drain held at VVAR through 9 kOhm. VVAR comes from
the tail, 0.46 V at ff_hot, 0.51 V at tt and 0.56 V at ss_cold, and does not follow the sources'
level, which rises with the swing. The C-V step therefore falls inside the VTUNE range at every
supply, temperature and swing, and each band spans the varactor's whole step. When the swing builds,
the sources' rise reaches the diffusions through the MIMs and drains back to VVAR within a few tens
of ns, so that 75 ns after the start the carrier at mid-band reads within 0.6 MHz of its value at
300 ns (scratch copy of the tune bench at tt on the netlists of the CI run).

The tail block mirrors the 10 uA reference into a cascode tail of seven 32 um fingers, 1.40 mA at tt
(1.29 mA at ss_cold, 1.49 mA at ff_hot, model bench of the CI run), sets VBG from a replica of the
core device on poly resistors, biases the buffer through VCMD, and sets VVAR with one 45 uA mirror
finger into a wide nfet_01v8_lvt diode, which moves VVAR by only 10 mV per volt of supply (scratch
operating points on e863aea with the supply 0.09 V each way at each corner). A common-source pair
with poly loads buffers the gates into the divider and the peak detector. The divider's clock pairs
are AC-coupled from the buffer (0.9 pF, biased at the DC level of DP, DN), so that the buffer's
offset cannot skew the clock's duty cycle and with it the quadrature.

Each bank bit is a MIM pair across an NMOS switch. An off bit's plates are biased at the sources'
own DC level through 1 MOhm resistors from SP and SN, so they rise with the sources at enable and
swing around 1 V. An on bit's plates sit at about 0.11 VDD from a divider that is stiff while ENA is
high and weak in power-down, so they neither step at enable nor dip below ground. Both keep the
switches within their 1.98 V rating.

When EN rises, ENA follows at once and FC speeds up the bias until the third gated CLK rise, with the
whole VBG replica scaled so that VBG cannot overshoot. While FC is high, a follower from VDD also
holds the tail node, and through Le the core sources, near ground until the tail mirror is
biased. The comparator is clocked from the fifth gated rise, and READY rises after two
consecutive decisions above threshold. With EN low, VCMD and the detector are pulled to their off
rails, while VBG and the tail node are held 20 to 60 mV above ground by a pull-up of 0.2 to 0.5 uA
into a long pull-down, so that no device of the core or buffer sits at the full supply across a
terminal pair. The reference diode's foot switch is open, and CLK is stopped in one kit AND cell
ahead of every flop. The bank's weak divider (1.6 uA) is the largest power-down current.

EN must be held low while VDD ramps up. The sequence and READY are reset only while EN is low, so
with EN high at power-up READY can come up high with no carrier. EN should also stay low long enough
for the core's sources to discharge, because a return after only 100 ns overstresses a bank switch
(see Device stress).

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, -20 to 85 C |
| EN | input | high runs the macro, low turns everything off |
| B2, B1, B0 | input | coarse band, code 0 is the highest band |
| VTUNE | analog input | 0.2 to 1.6 V, higher is lower in frequency |
| IREF | current input | 10 uA into the macro |
| CLK | clock input | 32 to 48 MHz |
| READY | output | high once the divider input swing is above threshold |
| IP, IN, QP, QN | CML output | quadrature at half the carrier, I leads Q |

## Results

The figures below come from `.ci/run` on a clean clone of commit e863aea, with an empty HOME, read
from its run folders. Corners are tt, ss_cold (ss, 1.62 V, -20 C) and ff_hot (ff, 1.98 V, 85 C). The
core, varactor and tail are their extractions and the other blocks are schematics. The top bench
runs the control logic's kit-cell netlist in Icarus through d_cosim, so its supply power leaves out
the logic's own current, and the ctrl bench judges those kit cells as transistors. The two pushing
rows come instead from `signoff sim` of the pushing bench at the three corners on commit fc1ea26
(the same circuit), which reads the carrier at 300 to 400 ns, after it has settled; the clean-clone
CI run of f4ce59b printed the same pushing figures.

| Figure | ss_cold | tt | ff_hot | Limit |
|---|---|---|---|---|
| Lowest frequency over codes and VTUNE (GHz) | 2.219 | 2.275 | 2.329 | 2.36 or less |
| Highest frequency over codes and VTUNE (GHz) | 2.532 | 2.582 | 2.620 | 2.50 or more |
| Smallest band overlap (MHz) | 67.8 | 70.8 | 73.2 | 0 or more |
| Least swing at the divider input (mVppd) | 1743 | 1779 | 1721 | 400 or more |
| EN to amplitude within 10% of final (us), 32 MHz | 0.068 | 0.067 | 0.068 | 0.5 or less |
| READY after the amplitude (us), 32 MHz | 0.105 | 0.106 | 0.105 | 0.2 or less |
| Swing when READY rises (mVppd), 32 MHz | 1784 | 1851 | 1832 | 320 or more |
| Common-mode swing over differential swing at the gates | 0.064 | 0.061 | 0.057 | 0.1 or less |
| I leads Q (deg), whole circuit | 89.99 | 90.02 | 90.06 | 85 to 95 at tt |
| Supply power at mid-band (mW) | 6.33 | 7.95 | 9.76 | 12 or less at tt |
| Least device stress margin from EN on, mid-band (V) | 0.309 | 0.205 | 0.041 | 0 or more |
| Worst over CLK 32 and 48 MHz and three EN phases: start-up, READY lag (us) | 0.068, 0.105 | 0.067, 0.106 | 0.068, 0.105 | 0.5, 0.2 or less |
| Least swing when READY rises over the same runs (mVppd) | 1784 | 1847 | 1830 | 320 or more |
| READY trip, mean - 3 sigma of 30 samples (mVppd) | 375 | 398 | 419 | 320 or more |
| I leads Q under mismatch, mean - 3 sigma to mean + 3 sigma (deg) | 88.1 to 91.2 | 88.1 to 91.3 | 87.8 to 91.7 | 85 to 95 |
| Control logic sequencing errors, kit cells, CLK 32 and 48 MHz | 0 | 0 | 0 | 0 |
| Phase noise at 1 MHz, Leeson estimate from .noise (dBc/Hz) | -115.2 | -115.6 | -115.5 | -105 or less (stretch) |
| Power-down current, VDD and IREF (uA) | | | 2.08 | 5 or less at ff_hot |
| Supply pushing at mid-band, read at 300 to 400 ns (MHz/V) | 23.2 | 17.5 | 14.5 | 20 or less (stretch) |
| Pushing read at 200 to 250 ns against that figure, change over the figure | 0.021 | 0.0004 | 0.0005 | 0.05 or less (own row) |
| Negative resistance over tank loss, whole circuit (x) | 3.19 | 3.31 | 3.47 | 3 or more |
| Strict ratio, passive losses counted as tank loss (x) | 2.82 | 2.94 | 3.10 | printed only |
| Common-mode ratio (x) | 0.24 | 0.26 | 0.27 | 0.5 or less |
| Le's least gain at codes 0 to 2 (x) | 1.006 | 0.988 | 0.967 | 1 or more (own row) |
| Model frequency against the transistors (%) | 0.69 | 0.52 | 0.50 | 2 or less |

The stretch row's 20 MHz/V of supply pushing is missed at ss_cold, where the figure is 23.2 MHz/V;
supply ripple there should be budgeted with that figure.

The phase-noise estimate is the Leeson estimate of the core's own noise. It leaves out the noise of
the varactor's bias resistors and of the VTUNE source, which modulate the varactor.

The band keeps 1.3% beyond 2.50 GHz at ss_cold and 1.3% beyond 2.36 GHz at ff_hot, and 0.5% and 0.6%
at the crossings that bind (ss_hot_low and ff_cold_high), short of the 2% we aimed for. The margin
is spent in the spread between corners: at one corner the bands span 12 to 14% and overlap by 66 MHz
or more, but the whole range sits 5.4 to 6.2% higher at ff_cold_high than at ss_hot_low.

`make crossings` (`doc/crossings.md`) ran every block's shortest bench at five crossings and the
tune bench at seven more, on commit e863aea. Every locked row holds at each of them, and the bands
overlap by 65.9 MHz or more. Our own row le_benefit misses there as it does at tt and ff_hot.

![Bands at the three corners](tuning.png)

The bands over the coarse code, each bar spanning VTUNE 0.2 to 1.6 V, from the same run. Higher
VTUNE gives more varactor capacitance and a lower frequency. The grey strip is the band the radio
uses.

![Start-up at tt](startup.png)

The differential swing at the divider input after EN at tt, mid-band, with READY, from the same run
(CLK at 32 MHz, EN just before a rising edge).

## Device stress

No terminal pair of a 1.8 V device may exceed 1.98 V and no junction may be forward biased by more
than 0.3 V at any time from EN on. The top bench measures every pair and junction of the core, the
varactor, the bank switches and the buffer pair over the whole run, start-up included. The largest
terminal-pair voltage of each device while the tank runs (from 20 ns on) at mid-band (code 4, VTUNE
0.9 V), from the CI run named under Results:

| Device | ss_cold (V) | tt (V) | ff_hot (V) | Margin at ff_hot (V) |
|---|---|---|---|---|
| Bank switch 2 (on) | 1.506 | 1.668 | 1.824 | 0.156 |
| Buffer pair | 1.614 | 1.748 | 1.770 | 0.210 |
| Core M1, M2 | 1.611 | 1.763 | 1.701 | 0.279 |
| Bank switches 0 and 1 (off) | 1.184 | 1.306 | 1.351 | 0.629 |
| Varactor | 0.854 | 0.864 | 0.754 | 1.226 |

No junction is forward biased while the tank runs. The least margin over the whole run is 0.309 V at
ss_cold, on the buffer tail's junction 3.6 ns after EN, and 0.205 V at tt and 0.041 V at ff_hot, on
the buffer pair's drain to source within 2 ns of EN. At ff_hot VDD is the rating itself, so with EN
low VBG and the tail node are held 20 to 60 mV above ground, which keeps every pair of the core and
buffer that runs from VDD to ground below the rating through enable.

These margins hold for a start out of a settled power-down. A return after EN has been low for only
100 ns fails the rating on the on bank switch at mid-band: 2.037 V gate to drain at tt and 2.125 V at
ff_hot, and at ss_cold its drain junction comes within 0.017 V of the forward limit. The core's
sources have not discharged when EN returns, and the step reaches the switch through its capacitor
(scratch copy of the top bench on commit e863aea with CLK at 48 MHz and EN low from 350 to 450 ns).
The shortest off time that keeps the rating has not been found.

The table holds at mid-band only. At code 0 with VTUNE 0.2 V, where the tank impedance is highest,
the gates swing furthest. There the core's gate to drain reaches 1.949 V at tt, inside the rating by
0.031 V, and 2.348 V at ff_hot, 0.368 V over it (scratch copy of the top bench with B2 low and VTUNE
0.2 V on commit e863aea). The top codes are therefore overstressed at ff_hot until the amplitude is
regulated, which is open in `signoff/pending` (`doc/failure_top_code_stress.md`).

## Coils

Lb and Le are outside the macro, one of each per side. The benches model each as an inductor in series
with the resistance that gives Q 10 at 2.43 GHz.

| Coil | Inductance | Series resistance | Capacitance tolerated from each end |
|---|---|---|---|
| Lb, GP or GN to the centre tap | 22.3 nH | 34.1 Ohm | 3 fF |
| Le, SP or SN to TAIL | 25 nH | 38.2 Ohm | 20 fF |

`make coils` adds one capacitance from each end of every Lb (lb_cap) or every Le (le_cap) to ground
and runs the tune and rneg benches at the three corners. Every locked row of both benches held with
3 fF at each Lb end and with 20 fF at each Le end, and the next values swept, 6 fF and 40 fF, took the
highest frequency at ss_cold to 2.4981 and 2.4978 GHz (sweep on commit e863aea, folders
`build/signoff/coils_lb_cap` and `build/signoff/coils_le_cap`). At the top of the band each
femtofarad costs about 0.23% of frequency at the gate end and 0.035% at the source end, so the
band's 1.3% margin at ss_cold sets both figures. The sweep runs at the three sign-off corners only.
At ss_hot_low, where the top keeps 0.5%, the same slopes leave about 2 fF at an Lb end and 15 fF at
an Le end (estimated, not run). A bought 22 nH part carries far more than 3 fF of its own, so the
band margin, not the coil, limits which coils the macro can use. This stays open in
`signoff/pending`.

## Source inductance Le

Le cancels part of C2 near resonance, so the core sees a smaller effective C2 and gives more
negative resistance for the same gm. The rneg bench prints the ratio with and without Le at codes 0
to 2 and judges their least ratio (own row le_benefit, at least 1). On this design Le raises the
ratio at codes 0 to 2 with VTUNE at 1.6 V, by 7 to 9%, and lifts the least ratio over the band
at ss_cold from 2.93 to 3.19. At code 0 with VTUNE at 0.2 V, where C2 is smallest, it barely does:
le_gain_top is 1.006 at ss_cold, 0.988 at tt and 0.967 at ff_hot (rneg bench of the CI run named
under Results). There Le cancels only a small part of C2, while its 38 Ohm of series loss at Q 10
costs 2 to 4%. Neither more fixed capacitance nor better coils meet the row at ff_hot. With CF of
6.5 um le_gain_top is 1.025, 1.009 and 0.988 and the top of the band falls to 2.473 GHz at
ss_hot_low, and with every coil at Q 15 it is 1.002 at tt and 0.980 at ff_hot (scratch copies of the
rneg and tune benches on commit e863aea). These runs, the analysis and three earlier attempts are in
`doc/le_attempts.md`.

![Ratio against frequency with and without Le](le_ratio.png)

The ratio against the small-signal resonance, each point a coarse code at one VTUNE end, from the
same rneg runs. Read against frequency, as in Figure 5 of the InP paper, the curve without Le lies
above the one with Le: a tank without Le that reached the same frequency through less C2 would give
more. `doc/plot_le.py` draws it from a run's rneg folders.

The judged ratio counts the varactor, bank and Le losses inside the negative resistance. The rneg
bench also prints a strict ratio (ratio_min_strict) that counts them as tank loss, from a copy of the
core network whose pair carries no current but keeps the running source bias: -(Re Zcore - Re Zoff)
/ (Re ZLb + Re Zoff) at the same resonance. Both equal 1 at the oscillation threshold, and the strict
one is the lower above it.

## Drawn blocks

| Block | Script | Area | Extracted transistors | DRC (Magic, KLayout), LVS |
|---|---|---|---|---|
| sinvio_core | layout/sinvio_core.tcl | 1163 um2 | 36 | clean, match |
| sinvio_varactor | layout/sinvio_varactor.tcl | 2301 um2 | 16 | clean, match |
| sinvio_tail | layout/sinvio_tail.tcl | 22923 um2 | 72 | clean, match |

The DRC and LVS results are from the drawn-block configurations of the CI run named under Results.
The core pair sits in A B B A isolated p-well islands (126 um2 and 69 um of edge a side) with end
dummies and its C1 MIMs below. Magic extracts 0.12 fF/um2 of the p-well junction; the rest of the
kit diode's capacitance at the running bias (43 fF a side) is kept beside the core in the top level.

The varactor pair sits between its two coupling MIMs, each device's diffusion strapped out to its
MIM's bottom plate, with the bias resistors beside the devices. The bottom plates and straps bring
about 18 fF a side to ground and 10 fF to VTUNE on the diffusion nodes, and 2.7 fF on each of SP and
SN. Magic also counts the metal4 over metal3 overlap across each MIM (60 fF beside the 1.4 pF), which
the MIM's own plate shields in silicon, so the extracted coupling is about 4% high. At the band edges
that moves the frequency by under 0.1%.

![sinvio_core](sinvio_core.png)
![sinvio_varactor](sinvio_varactor.png)
![sinvio_tail](sinvio_tail.png)

## Against the InP DHBT Colpitts

Sinvio's core follows the balanced Colpitts with an added emitter inductance of the W-band InP DHBT VCO
(Fundamental W-band InP DHBT-based voltage-controlled oscillator with wide tuning range and high output
power, section 2). The differences are these:
- The active device is an nfet_01v8 MOSFET instead of a 0.8 um InP DHBT. C1 is Cgs with a MIM beside
  it, where the paper relies on Cbe alone, and the device's body effect had to be removed by tying
  the body to the source.
- The supply is a single 1.62 to 1.98 V rail instead of -4 V, so the core runs with its drains at VDD
  and its sources about 1 V above a cascode tail while it oscillates. The swing
  must also stay within the 1.98 V rating of the thin-oxide devices, where the DHBT core has volts of
  breakdown margin.
- Lb and Le are lumped coils of Q 10 at 2.4 GHz, where the paper uses short coplanar lines at 81 to
  97 GHz.
- The varactor is an inversion-mode nfet_01v8 pair tuned from the gate and coupled to the sources
  through MIMs, with its diffusions on their own bias, and a 3-bit MIM bank for coarse steps,
  instead of the DHBT base-collector junction with one continuous tuning voltage.
