# Sinvio

Sinvio is a 2.4 GHz VCO macro in SKY130 for the duty-cycled radio of a wearable ECG patch. It covers
2.36 to 2.50 GHz with no gap between bands at its three sign-off corners and at every crossing of
the supply and temperature ranges, and reaches full amplitude within 0.5 us of EN, so the radio can
sleep between packets. The core is a balanced Colpitts pair on nfet_01v8 with an added inductance Le
in each source path, tuned by MOS varactors and a 3-bit MIM bank. A common-source buffer drives a
CML divide-by-2 that gives quadrature, and a peak detector with a StrongARM comparator raises READY
once the carrier at the divider input is large enough.

```
 IREF ─► sinvio_tail ── TAIL, VBG ──► sinvio_core + Lb, Le ◄── sinvio_varactor (VTUNE, VVAR)
 EN, CLK ─► sinvio_ctrl                     │ GP, GN          ◄── sinvio_bank (B2..B0)
   ENA, FC, CLKG, READY                     ▼
                               sinvio_buffer ── DP, DN ──► sinvio_divider ──► IP IN QP QN
                                                   └─────► sinvio_peakdet ──► sinvio_comparator ─► CMP
```

## Results

This is the second cut. The core, the varactor pair and the tail are drawn by Magic scripts in
`layout/`, pass DRC (Magic and KLayout) and LVS, and every bench simulates their extractions. The
tank was redesigned for a lower swing on its 1.8 V devices and then for the ratio and the band: a
150 um pair at 1.4 mA, C1 MIMs of 5.5 um, Lb 22.3 nH, Le 25 nH, a coarse bank whose plates are biased
inside the switches' rating, and a varactor pair (80 um, 1 um) coupled to the sources through MIMs,
with its diffusions on their own bias VVAR so that the bands do not follow the swing.

The clean-clone `.ci/run` of commit f4ce59b (3339 s, empty HOME) ended `SIGNOFF OPEN` for `sinvio`,
whose one failing row (the Le benefit at the top codes at tt and ff_hot) stands in
`signoff/pending`, and `SIGNOFF PASS` for `sinvio_core`, `sinvio_varactor` and `sinvio_tail`, whose
line it prints last. The second cut is not closed. `signoff/pending`, which `.ci/run` prints, also
holds what no row gates: the core is overstressed at the top codes at ff_hot, where nothing limits
the swing, the band keeps 0.5 to 1.3% beyond each limit against the 2% aimed at, each Lb end
tolerates only 3 fF, supply pushing at ss_cold is 23.2 MHz/V against the 20 of the stretch row, and
CI takes longer than the 30 minutes it aims at. The figures and the runs behind them are in the
datasheet (`doc/datasheet.md`), the crossings in `doc/crossings.md`, and each review finding's state
is in `doc/design_review.rst`.

## Use

| Command | What it does |
|---|---|
| `make` | builds every netlist from source (xschem leaves, the control logic through yosys) and runs the whole circuit at typical (the top bench at tt) |
| `make test` | runs the pytest tests and `signoff run` on every configuration in `signoff/` (the whole circuit, and each drawn block alone), which is what CI runs |

`make sim BENCH=tune CORNER=ss_cold` runs one bench at one corner while designing. Outside CI,
`make crossings` runs every block's shortest bench at the crossing corners, `make coils` finds the
largest capacitance each coil may carry from each end, and `make ctrl` runs the ctrl bench (the
control logic's kit cells as transistors) alone. The top bench runs the same gate netlist in Icarus
through ngspice's d_cosim, so the whole circuit simulates about 2.5 times faster.

The project needs `signoff`, the sign-off tool installed on the design machines, beside ngspice, xschem,
Magic, netgen, KLayout, yosys, Icarus Verilog and the SKY130 PDK under `PDK_ROOT`. Only the last line
of `signoff run`, `SIGNOFF PASS`, is a sign-off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`, which `.ci/run` prints with its reasons.

## Files

| Folder | Contents |
|---|---|
| `blocks/` | xschem leaf cells |
| `top/` | `sinvio.spice`, the top level with the coils |
| `rtl/` | `sinvio_ctrl.sv` and its testbench |
| `benches/` | ngspice testbenches, one for each row group |
| `model/` | waveform measurements run after the benches, and the Python model |
| `layout/` | one Magic script for each drawn block (core, varactor, tail) |
| `flow/` | synthesis of the control logic, its testbench script, its OpenROAD flow, the crossings and coil sweeps |
| `signoff/` | `sinvio.toml` and one configuration for each drawn block, the locked limits copies, `pending` |
| `tests/` | pytest tests, `cases/`, `fixtures/`, `faults/` |
| `doc/` | datasheet, design review, notes on design failures |
