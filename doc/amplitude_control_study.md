# Amplitude control study

The study was run on the design of commit 74a74d7, before the varactor was AC-coupled and the tail
went to seven fingers.

Nothing in the core regulates the tank's amplitude, so the tail current that gives a ratio of 3 at code 7
and ss_cold drives the gates far below ground at the top codes, where the tank impedance is highest. We
compared a tail current set by the coarse code with an amplitude loop onto the tail's bias, to find one that
keeps the core inside 1.98 V at code 0 and ff_hot without costing the ratio or the start-up.

## How we ran it

Every figure here is from the schematic of every block (`--schematic`), because the tail is a drawn block
and the candidates change it. A scratch configuration `build/h4/x.toml` includes `signoff/sinvio.toml` and
adds these benches, each with `model/top_post.py` or `model/rneg_post.py` as its post:

| Bench | Deck | What differs from the committed bench |
|---|---|---|
| topc0 | `build/h4/top_code0.sp` | top bench with B2 low and VTUNE 0.2 V |
| topx | `build/h4/topx.sp` | top bench with `code` and `vtune_level` as parameters, and VPK, VTH, VBG, NT and the core current written to `study.txt` |
| topxs | `build/h4/topx_s.sp` | topx on a copy of `top/sinvio.spice` whose tail has the ports B2, B1, B0, GP and GN |
| topxl | `build/h4/topx_l.sp` | topxs that also writes the loop nodes to `loop.txt` |
| rnegs | `build/h4/rneg_s.sp` | rneg bench with the same tail ports, GP and GN of the coil-branch copy on its VBG |

Each candidate is a schematic of `sinvio_tail` drawn for the study (`build/h4/cand/*.sch`), netlisted with
`make netlists` before its runs. Every run is `signoff sim build/h4/x.toml BENCH --corner C --schematic -j 1
[--at settle=1 --at code=N --at vtune_level=V] --out build/h4/FOLDER`, named below by bench, case and
folder. A few screening runs are ngspice on a copy of a signoff run folder with one line changed, and are
marked as such. build/ is not kept, and none of this touches the layout.

## Baseline

| Case | Figure | Run |
|---|---|---|
| code 0, VTUNE 0.2 V, ff_hot | stress_margin_v -0.681 (core M2 gate to drain 2.661 V at 19.8 ns, -0.678 V from 20 ns on), gates 7.26 Vppd, core 1.63 mA, power 9.78 mW | topc0, base_c0_ff, and topx, base_x0_ff, alike |
| code 4, VTUNE 0.9 V, ff_hot | stress_margin_v -0.017 (core M1 gate to drain 1.997 V at 79.9 ns), t_amp 0.0159 us, ready_lag 0.157 us | top, base_c4_ff |
| code 7, VTUNE 1.6 V, ss_cold | t_amp 0.0685 us, ready_lag 0.104 us, gates 1.84 Vppd, stress_margin_v 0.306 | topx, base_x7_ss |
| rneg, ss_cold | ratio_min 3.381 at code 7, VTUNE 1.6 V, code_step_min 15.0 MHz, ratio_cm_max 0.183 | rneg, base_rneg_ss, and rnegs with the port stubs only, c0_rneg_ss, alike |

The recorded extracted runs give -0.532 V, +0.029 V and a ratio of 3.16 for the same cases, so the schematic
is about 0.05 to 0.15 V pessimistic on stress and 7% optimistic on the ratio. A candidate that only just
holds on the schematic therefore keeps the stress on the extracted design and may lose the ratio.

The two limits meet at code 0. We screened the core current by the finger count of MT and MK, the same in
both, on copies of the base_x0_ff and base_rneg_ss run folders (ngspice, `build/h4/scr/c0ff_nu*` and
`rneg_ss_nu*`):

| MT, MK fingers | Core current at code 0, ff_hot (mA) | Lowest gate (V) | Stress margin from 20 ns on (V) | Ratio at ss_cold, VTUNE 1.6 V, codes 0 / 1 / 2 / 3 |
|---|---|---|---|---|
| 8 | 1.63 | -0.661 | -0.678 | 4.70 / 4.47 / 4.25 / 4.05 |
| 6 | 1.22 | -0.382 | -0.390 | |
| 5 | 1.02 | -0.199 | -0.201 | 3.54 / 3.33 / 3.14 / 2.97 |
| 4 | 0.82 | +0.067 | +0.066 | 3.03 / 2.84 / 2.66 / 2.51 |

Code 0 needs four fingers or fewer for the stress at ff_hot and four or more for the ratio at ss_cold,
before the 7% that extraction takes off the ratio. A fixed current per code leaves no window, because the
two limits sit at opposite corners and opposite VTUNE ends.

## Family 1: tail current set by the code

The fingers of MT and MK are split into a part that always conducts and groups that conduct only while their
bit is high. A group's MT fingers share the mirror gate NT, and its MK fingers take their gate VK from VCASC
through a transmission gate, or from VSS when the bit is low, so a group that is off carries no current and
the mirror stays as it is. The transmission gate is needed because VCASC, near 1.04 V, is out of reach of an
NMOS pass at 1.62 V.

| Device | W / L (um) | Function |
|---|---|---|
| MT, MK | 5 x 32 / 0.3 and 0.15 (1A), 4 x 32 (1B) | fingers at every code |
| MTB*n*, MKB*n* | see the next table, L 0.3 and 0.15 | fingers of bit B*n*, MKB*n* gate on VKB*n* |
| MPIB*n*, MNIB*n* | 1 / 0.15, 0.5 / 0.15 | inverter, B*n* to B*n*B |
| MNPB*n*, MPPB*n* | 1 / 0.15, 2 / 0.15 | transmission gate, VCASC to VKB*n* |
| MNDB*n* | 1 / 0.15 | VKB*n* to VSS while B*n* is low |

| Candidate | B0 group | B1 group | B2 group | Units of 32 um at codes 0 to 7 |
|---|---|---|---|---|
| 1A | none | none | 3 x 32 um | 5, 5, 5, 5, 8, 8, 8, 8 |
| 1B | 1 x 16 um | 2 x 16 um | 5 x 16 um | 4, 4.5, 5, 5.5, 6.5, 7, 7.5, 8 |

1B weights the bits so that the ratio at ss_cold and VTUNE 1.6 V is nearly the same at every code.

| Figure | Baseline | 1A | 1B |
|---|---|---|---|
| stress_margin_v, code 0, VTUNE 0.2 V, ff_hot | -0.681 | -0.209 (core M1 gate to drain 2.189 V) | +0.041 (buffer M2 drain to source at 2.65 ns, core 0.054 from 20 ns on) |
| stress_margin_v, code 4, VTUNE 0.9 V, ff_hot | -0.017 | -0.020 | +0.041 (0.136 from 20 ns on) |
| t_amp, ready_lag, code 7, VTUNE 1.6 V, ss_cold (us) | 0.0685, 0.104 | 0.0687, 0.104 | 0.0686, 0.104 |
| t_amp, ready_lag, code 0, VTUNE 1.6 V, ss_cold (us) | | | 0.0698, 0.103 |
| ratio_min at ss_cold | 3.381 | 2.966 (code 3, VTUNE 1.6 V) | 3.031 (code 0, VTUNE 1.6 V) |
| code_step_min_mhz at ss_cold | 15.0 | -32.8 (code 4 above code 3) | 4.6 |
| power, code 0 and code 4 at ff_hot (mW) | 9.78, 9.73 | | 8.10, 9.09 |

The 1A runs are topxs c1a_x0_ff, c1a_x4_ff and c1a_x7_ss and rnegs c1a_rneg_ss. The 1B runs are topxs
c1b_x0_ff, c1b_x4_ff, c1b_x7_ss and c1b_x0_ss and rnegs c1b_rneg_ss. For 1B we also ran codes 1, 2, 3, 5, 6
and 7 at VTUNE 0.2 V and ff_hot, but not code 4 there, as shortened screening runs (0.25 us, ngspice on
copies of the c1b_x0_ff folder, `build/h4/scr/c1b_ff_c*`). Each keeps 0.041 V from EN and 0.063 to 0.088 V
from 20 ns on.

1A cannot work, because code 3 at VTUNE 1.6 V needs more current than code 0 at VTUNE 0.2 V can stand. 1B
meets both targets on the schematic in every case we ran, but only just: its ratio of 3.03 at code 0 would
be near 2.8 on the extracted core, and a smaller step from code 0 would give up the stress at ff_hot. The
small-signal frequency rises with the current, so each group that switches on moves its code up the band,
which in 1A turns the code step negative and in 1B leaves 4.6 MHz. A current set by the code also does
nothing for the swing at 1.98 V with slow devices or for the spread between corners.

## Family 2: amplitude loop

### 2A: loop from the peak detector

We did not build this loop, because the detector cannot see the amplitude that has to be limited. The buffer
pair switches fully for a few hundred mV at the gates, so its output and with it VPK stay put from well
below code 7 at ss_cold to code 0 at ff_hot (base_x7_ss is at ss_cold, the other runs at ff_hot):

| Run | Gates (Vppd) | DP, DN (Vppd) | VPK - VTH, settled (V) | VPK first above VTH after EN (ns) |
|---|---|---|---|---|
| base_x7_ss | 1.84 | 1.691 | 0.281 | 69.6 |
| c0ff_nu4 (screening) | 4.51 | 1.724 | 0.275 | 41.4 |
| c0ff_nu6 (screening) | 6.35 | 1.755 | 0.287 | 40.9 |
| base_x0_ff | 7.26 | 1.762 | 0.293 | 40.9 |

Four times the gate swing moves VPK - VTH by 12 mV. A reference above the READY threshold and inside the
range that VPK still resolves would hold DP, DN near 1.2 Vppd, which puts the gates near 1 Vppd at every
corner (during the start at ss_cold, 1.07 Vppd at the gates gave 1.23 Vppd at DP, DN). That is a fifth of
today's swing at code 4 and about 14 dB more phase noise by Leeson, against the 10.9 dB of margin on the
stretch row. The detector is also held off on purpose while the buffer bias settles, and VPK first passes
VTH 41 ns after EN, while the worst stress at code 0 comes 18 ns after EN. The start would go unregulated.

### 2B: loop on the lower gate

The loop senses the core gates directly and limits how far the lower one falls, which is the quantity that
sets the core's gate to drain voltage. Two PMOS followers on GP and GN share the node VDET, which settles
one Vgs above the lower gate minimum. A replica follower with its gate on VSET, 0.3 of VBG from a divider,
gives VREF. A wide pair compares the two and takes up to 135 uA from NT, where MP1 feeds 180 uA, so the core
current falls from 1.63 mA to as little as 0.49 mA at ff_hot. Wherever the tank would swing further, the gate
minimum then sits at a fixed share of VBG, at any code, VTUNE, corner or supply.

With EN low, VDET sits at VSS and VREF and VSET a threshold below VDD, so at enable the loop takes all it
can. VSET then falls toward its share of VBG with a time constant near 30 ns, and the amplitude that the
loop allows grows with it. The tank therefore starts after VBG has settled. The followers' drains sit on
VDR, an NMOS diode near 0.6 V, so that their gate to drain voltage stays inside the rating while the gates
swing high. With EN low PB is at VDD, VNE at VSS and the divider open, so no new device should conduct,
though we have not measured it.

| Device | W / L (um) | Function |
|---|---|---|
| MDP, MDN | pfet 1 / 0.15 | followers on GP, GN, body on VDET, about 1.5 fF on each gate |
| MRP | pfet 1 / 0.15 | replica follower, gate on VSET, body on VREF |
| MPD, MPR | pfet 2 / 0.4 | 2.8 uA pull-ups from PB into VDET and VREF |
| MDR, CDR | nfet 10 / 0.5, MIM 5 x 5 | follower drain level VDR |
| RS1, RS2 | high_po 0.35 x 420 and 0.35 x 180 | VSET = 0.3 VBG, about 2 uA |
| MSVBG, MSD | pfet 1 / 0.15, nfet 1 / 0.15 | divider off VBG and off VSS with EN low |
| CSET | MIM 10 x 10 | soft start with the divider |
| MSDET | nfet 0.5 / 0.15 | VDET to VSS with EN low |
| MSREF, MSSET | nfet 0.5 / 0.15, drain on VDD, gate on ENAB | VREF, VSET a threshold below VDD with EN low |
| MEA, MEB | nfet_01v8_lvt 20 / 0.5, 2 fingers | pair, MEA on VREF with its drain on NT, MEB on VDET with its drain on VDD |
| MES | nfet 30 / 1 | 135 uA pair tail from VNE |
| MPE, MNE | pfet 32 / 0.4, nfet 10 / 1 | 45 uA into the VNE diode |

The low-threshold pair keeps its tail in saturation with inputs near 0.9 V at ff_hot. A standard pair left
MES in triode, and the loop could then take only about 65 uA, not enough at code 0.

A DC sweep of the tail alone, with GP and GN tied together and TAIL held at 1.0 V (scratch decks
`build/h4/dc/ff6.sp` and `ss6.sp`), gives the static transfer:

| Gate level (V) | Core current at ff_hot (mA) | Core current at ss_cold (mA) |
|---|---|---|
| 1.29 | 1.629 | 1.410 |
| 0.69 | 1.613 | 1.404 |
| 0.49 | 1.343 | 1.173 |
| 0.29 | 0.741 | 0.501 |
| 0.09 | 0.502 | 0.376 |

The loop takes nothing while the gates sit at VBG, so the small-signal ratio keeps its full current. Near
the set point it moves 3 mA per volt of gate minimum, and the tank at code 0 and ff_hot moves its gate
minimum by 0.89 V per mA (from the finger screening), which makes a loop gain near 2.7. The loop is fast in
attack, since a follower pulls VDET down within the cycle in which the gate dips, and slow in release, at
2.8 uA into the pair's gate capacitance. We found no ringing in any run. When FC falls at about 63 ns after
EN, VBG steps down by 34 mV and the gate minimum dips by 0.12 V and recovers within 20 ns. A step of VTUNE
from 0.2 to 0.9 V and back, through the pin's 10 kOhm and 2 pF, in the settled loop at code 0 and ff_hot
moves the core current from 0.807 to 0.819 mA and the gate minimum from 0.060 to 0.069 V, and both settle
without overshoot (ngspice on a copy of c2b6_x0_ff with the VTUNE source stepped at 300 and 450 ns,
`build/h4/scr/c2b6_step_ff`).

| Figure | Baseline | 2B |
|---|---|---|
| stress_margin_v, code 0, VTUNE 0.2 V, ff_hot | -0.681 | +0.022 (core M1 gate to drain 1.958 V at 68.7 ns, after FC falls) |
| gates, core current, power at code 0, ff_hot | 7.26 Vppd, 1.63 mA, 9.78 mW | 4.46 Vppd, 0.81 mA, 8.28 mW |
| stress_margin_v, code 4, VTUNE 0.9 V, ff_hot | -0.017 | +0.041 (buffer M2 drain to source at 2.71 ns, 0.141 from 20 ns on), gates 3.92 Vppd |
| t_amp, ready_lag, code 0 and code 4 at ff_hot (us) | 0.0168, 0.156 and 0.0159, 0.157 | 0.0202, 0.152 and 0.0227, 0.150 |
| t_amp, ready_lag, code 7, VTUNE 1.6 V, ss_cold (us) | 0.0685, 0.104 | 0.0688, 0.104 |
| carrier, code 7, VTUNE 1.6 V, ss_cold (GHz) | 2.3222 | 2.3157 |
| power, code 7, ss_cold (mW) | 6.21 | 6.50, of which the loop's own bias is about 0.18 mA |
| ratio_min at ss_cold | 3.381 | 3.367 (code 7, VTUNE 1.6 V) |
| code_step_min_mhz, ratio_cm_max at ss_cold | 15.0, 0.183 | 15.0, 0.181 |
| stress_margin_v, code 0, VTUNE 0.2 V, tt | | +0.205, t_amp 0.0442 us, ready_lag 0.128 us |
| stress_margin_v, code 0, VTUNE 0.2 V, ss_cold | | +0.230, t_amp 0.0657 us, ready_lag 0.107 us |

Runs: topxl c2b6_x0_ff, c2b6_x4_ff, c2b6_x7_ss, c2b6_x0_tt, c2b6_x0s_ss and rnegs c2b6_rneg_ss, all with
`build/h4/cand/cand2b6.sch`. DP, DN keep 1.68 to 1.78 Vppd in every run, because the buffer still switches
fully, so the divider and READY see the same drive as today.

The loop's own devices stay inside the rating. In the code 0 run at ff_hot the followers reach 1.77 V gate
to drain and 1.44 V gate to source, MEA 1.48 V, and the followers' drains come at most 0.084 V above their
n-well at enable. These are read from `loop.txt`, because the stress row does not list these devices yet.

Five earlier versions of 2B (c2b_x0_ff and c2b2_x0_ff to c2b5_x0_ff, code 0 at ff_hot) showed what the
table's version needs. Without the soft start the tank grows at ff_hot while VBG is still charging, and the
gates fell to -0.29 to -0.57 V before the loop took hold. A follower drain level near 0.75 V clipped the
detector at the set point, and a VREF precharged to VDD put 1.986 V across MEA with EN low.

## Recommendation

We recommend the loop on the lower gate (2B) as the next design step. It is the only candidate that holds
the stress at code 0 and ff_hot with the ratio, the start-up and the code step left as they are, and it
limits the same quantity at every code, VTUNE, corner and supply, so it should also take the swing at 1.98 V
with slow devices that leaves the band gaps at ss_cold_high, which we have not run. Family 1 reaches the stress only by spending
the ratio at code 0, and the peak detector cannot serve as the sensor.

These steps come before 2B can replace the committed tail:
- Place the followers beside the core gates, in the core block or at its edge, and route VDET out. GP and GN
  must not be routed to the tail, because 10 fF at a gate moves the band by 2 to 2.7%. The followers alone
  lower the carrier by 0.3% at code 7.
- Add the followers, the replica and MEA to the stress table and the pdown bench, and give the tail and core
  their new ports in every bench.
- Raise VSET to about 0.35 of VBG for more than the 22 mV that code 0 keeps at ff_hot after FC falls, and
  check the set point's spread with mismatch between the followers and the replica.
- Run the extracted core and tail at every corner and at the crossings, with the tune bench. The running
  frequency follows the swing, so the band moves at ff_hot and at the top codes, and the phase-noise model
  must take its amplitude from the loop's set point where the loop limits it.
- Redraw the tail layout.

## Not run

The candidates were run on the schematic only, and at ff_hot, ss_cold, and for 2B also at tt. We did not run
the tune, pdown, ready, divider or pushing benches, the crossings, the other EN and CLK phases of the top
bench, mismatch, or FC stuck high, and we did not check the layout. The rneg bench ran at ss_cold only.
