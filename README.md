# Sinvio

Sinvio is a 2.4 GHz VCO macro in SKY130 for the duty-cycled radio of a wearable ECG patch. It covers
2.36 to 2.50 GHz at every corner and reaches full amplitude within 0.5 us of EN, so the radio can sleep
between packets. The core is a balanced Colpitts pair on nfet_01v8 with an added inductance Le in each
source path, tuned by MOS varactors and a 3-bit MIM bank. A common-source buffer drives a CML
divide-by-2 that gives quadrature, and a peak detector with a StrongARM comparator raises READY once the
carrier at the divider input is large enough.

```
 IREF ─► sinvio_tail ── TAIL, VBG ──► sinvio_core + Lb, Le ◄── sinvio_varactor (VTUNE)
 EN, CLK ─► sinvio_ctrl                     │ GP, GN          ◄── sinvio_bank (B2..B0)
   ENA, FC, CLKG, READY                     ▼
                               sinvio_buffer ── DP, DN ──► sinvio_divider ──► IP IN QP QN
                                                   └─────► sinvio_peakdet ──► sinvio_comparator ─► CMP
```

## Results

RESULTS_TABLE

## Use

| Command | What it does |
|---|---|
| `make` | builds every netlist from source (xschem leaves, the control logic through yosys) and runs the whole circuit at typical (the top bench at tt) |
| `make test` | runs the pytest tests and `signoff run signoff/sinvio.toml`, which is what CI runs |

`make sim BENCH=tune CORNER=ss_cold` runs one bench at one corner while designing.

The project needs `signoff`, the sign-off tool installed on the design machines, beside ngspice, xschem,
yosys, Icarus Verilog and the SKY130 PDK under `PDK_ROOT`. Only the last line of `signoff run`,
`SIGNOFF PASS`, is a sign-off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`, which `.ci/run` prints with its reasons.

## Files

| Folder | Contents |
|---|---|
| `blocks/` | xschem leaf cells |
| `top/` | `sinvio.spice`, the top level with the coils |
| `rtl/` | `sinvio_ctrl.sv` and its testbench |
| `benches/` | ngspice testbenches, one for each row group |
| `model/` | waveform measurements run after the benches, and the Python model |
| `flow/` | synthesis of the control logic, its testbench script and its OpenROAD flow |
| `signoff/` | `sinvio.toml`, the locked limits copy, `pending` |
| `tests/` | pytest tests, `cases/`, `fixtures/`, `faults/` |
| `doc/` | datasheet, design review, notes on design failures |
