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

The table is `spec/table.md` from `.ci/run` on a clean clone of commit 303ed25 (34 minutes on 8
cores), with every figure from the schematic netlists: no block is drawn yet, so the rows that name the
extracted core are met on the schematic only. Stretch rows gate nothing. That run ended in
`SIGNOFF PASS` with the three planted faults caught, while `signoff/pending` still lists the layouts,
the layout fault, the remaining crossings and the missed pushing stretch row.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency over tuning voltage and coarse bits (extracted core) | at most 2.36 | 2.3481 | GHz | ff_hot | 2.1581 | 2.3481 | met on the schematic |
| Highest frequency over tuning voltage and coarse bits (extracted core) | at least 2.5 | 2.5522 | GHz | ss_cold | 2.5522 | 2.7673 | met on the schematic |
| Smallest overlap of adjacent coarse bands; negative is a gap (extracted core) | at least 0 | 19.269 | MHz | ss_cold | 19.269 | 34.873 | met on the schematic |
| EN rising to differential amplitude at the divider input within 10% of final | at most 0.5 | 0.040722 | us | ff_hot | 0.036814 | 0.040722 | met on the schematic |
| READY rising after the amplitude is within 10% of final (negative: READY came first) | at most 0.2 | 0.079246 | us | ss_cold | 0.074918 | 0.079246 | met on the schematic |
| Swing at the divider input at the first decision above threshold, which READY follows, mean - 3 sigma | at least 320 | 381.7 | mVpp | ss_cold, 3sigma of 30 samples | 381.7 | 518.16 | met on the schematic |
| Small-signal negative resistance over tank loss, worst over the band (extracted core) | at least 3 | 5.0456 | x | ff_hot | 5.0456 | 5.4704 | met on the schematic |
| Common-mode negative resistance over tank loss, worst over the band: the core's unwanted mode is damped | at most 0.5 | 0.36053 | x | ff_hot | 0.30833 | 0.36053 | met on the schematic |
| Differential swing at the divider input, worst over the band | at least 400 | 1866.3 | mVpp | ff_hot | 1866.3 | 1946.8 | met on the schematic |
| Supply power, running at mid-band | at most 12 | 8.5457 | mW | tt | 8.5457 | 8.5457 | met on the schematic |
| Current drawn from VDD and from IREF with EN low | at most 5 | 0.00014239 | uA | ff_hot | 0.00014239 | 0.00014239 | met on the schematic |
| Whole circuit from EN: carrier over divider output frequency | at least 1.99, at most 2.01 | 2 | x | tt | 2 | 2 | met on the schematic |
| Whole circuit from EN, mid-band: I leads Q by a quarter period | at least 85, at most 95 | 90.014 | deg | tt | 90.014 | 90.014 | met on the schematic |
| Model frequency against the transistors, same corner | at most 2 | 0.17222 | % | ss_cold | 0.084247 | 0.17222 | met on the schematic |
| logic_bench | at most 0 | 0 | count | tt | 0 | 0 | met |
| logic_routed | at most 0 | 0 | count | tt | 0 | 0 | met |
| logic_slack | at least 0 | 0.105 | ns | tt | 0.105 | 0.105 | met |
| Phase noise at 1 MHz offset: Leeson estimate by the model from .noise (an estimate) | at most -105 | -118.52 | dBc/Hz | ss_cold | -118.91 | -118.52 | met on the schematic (stretch) |
| Supply pushing at mid-band | at most 20 | 60.161 | MHz/V | tt | 57.509 | 60.161 | missed on the schematic (stretch) |
| Swing at the divider input when READY rises, CLK at both ends, EN just before and after a rising edge and just before a falling one | at least 320 | 1911.1 | mVpp | ff_hot clk_mhz=32.001 en_phase=2 settle=0 | 1911.1 | 1999.1 | met on the schematic |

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
