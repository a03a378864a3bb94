# Sinvio datasheet

Sinvio is a 2.4 GHz VCO macro in SKY130 for the duty-cycled radio of a wearable ECG patch. It covers
2.36 to 2.50 GHz at every corner, reaches its final amplitude well within 0.5 us of EN, and gives
quadrature at half the carrier from a CML divide-by-2. READY tells the radio when the carrier at the
divider input is large enough to use.

All figures here are from schematic simulation (the core is not drawn yet). Each names the run that made it.

## Operation

The core is a balanced Colpitts pair of nfet_01v8 devices (100 um / 0.15 um each, body on source in an
isolated p-well) with their drains at VDD. Each gate sees Lb (20 nH, Q of 10) to the bias VBG, each
source sees Le (40 nH, Q of 10) to the tail, and C1 is the device's Cgs with an 11 um x 11 um MIM beside
it. C2 at the source is the varactor, the coarse bank, a fixed MIM and the junctions. Le lowers the
effective C2 and so raises the negative resistance, most where C2 is smallest, at the top of each band.
The two halves share one tail node, which is a virtual ground for the differential mode. The common
mode is damped by a 200 Ohm kit poly resistor between the Lb centre tap and VBG's 1 pF decoupling.

The tail block mirrors the 10 uA reference into a 2.5 mA cascode tail, sets VBG from a replica of the
core device on a poly resistor (so that the sources sit near 0.45 V), and biases the buffer through
VCMD. A common-source pair with poly loads buffers the gates into the divider and the peak detector.

When EN rises, ENA follows at once and FC pre-charges VBG until the third gated CLK rise. The comparator
is clocked from the fifth gated rise, and READY rises after two consecutive decisions above threshold.
With EN low every bias node is pulled to its off rail, the reference diode's foot switch is open, and
CLK is stopped in one kit AND cell ahead of every flop.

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

RESULTS

## Against the InP DHBT Colpitts

Sinvio's core follows the balanced Colpitts with an added emitter inductance of the W-band InP DHBT VCO
(Fundamental W-band InP DHBT-based voltage-controlled oscillator with wide tuning range and high output
power, section 2). The differences are these:
- The active device is an nfet_01v8 MOSFET instead of a 0.8 um InP DHBT. C1 is Cgs with a MIM beside
  it, where the paper relies on Cbe alone, and the device's body effect had to be removed by tying
  the body to the source.
- The supply is a single 1.62 to 1.98 V rail instead of -4 V, so the core runs with its drains at VDD
  and its sources near 0.45 V above a cascode tail, with only a few hundred mV of headroom.
- Lb and Le are lumped coils of Q 10 at 2.4 GHz, where the paper uses short coplanar lines at 81 to
  97 GHz.
- The varactor is an inversion-mode nfet_01v8 pair tuned from the gate, with a 3-bit MIM bank for
  coarse steps, instead of the DHBT base-collector junction with one continuous tuning voltage.
