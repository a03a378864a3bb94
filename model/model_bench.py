import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import sinvio_model as model
from waves import MeasureError, emit, frequency, read_wrdata

MID_CODE = 4
MID_VTUNE = 0.9
REFERENCE_HZ = 2.4e9
NOISE_SWEEP = (2.0e9, 3.2e9, 13)
NETWORK_SWEEP = (1e9, 40e9, 200)
CARRIER_WINDOW = (100e-9, 130e-9)
PARALLEL_RUNS = 2

# Bias sweeps span the whole swing of the gate and source nodes, which leave the rails by
# more than a volt in the running oscillator.
GATE_SWEEP = (-2.0, 4.4, 0.1)
SOURCE_SWEEP = (-1.0, 2.6, 0.1)
BUFFER_SWEEP = (-6.0, 6.0, 0.1)

# The diffusions sit near VVAR, about 0.5 V, and swing with the sources through the MIMs. The
# sweep stops short of -0.5 V, where their junctions to the substrate begin to conduct.
VARACTOR_SWEEP = (-0.4, 2.0, 0.025)


class BenchError(RuntimeError):
    pass


# DECK PARTS

def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this through signoff")
    return value


def preamble(title, root, with_top=False):
    lines = [title,
             f".include {setting('SIGNOFF_HEADER')}",
             f".include {setting('SIGNOFF_NETLIST')}"]
    if with_top:
        lines += [f".include {os.path.join(root, 'top', 'sinvio.spice')}",
                  f".include {os.path.join(root, 'benches', 'pins.spice')}"]
    return lines


def code_levels(code):
    return ["{vdd}" if (code >> bit) & 1 else "0" for bit in (2, 1, 0)]


def points(limits):
    start, stop, step = limits
    return round((stop - start) / step) + 1


def sweep(variable, limits, body):
    start, stop, step = limits
    lines = [f"let {variable} = {start}", f"while {variable} < {stop + step / 2}"]
    lines += ["  " + line for line in body]
    lines += [f"  let {variable} = {variable} + {step}", "end"]
    return lines


def echo_row(label, leading, admittances):
    """Print the leading values, then the real and imaginary part of each admittance."""
    lines = [f"let row = vector({2 * len(admittances)})"]
    for index, name in enumerate(admittances):
        lines.append(f"let row[{2 * index}] = real({name})")
        lines.append(f"let row[{2 * index + 1}] = imag({name})")
    lines.append(f"echo {label} {' '.join(leading)} $&row")
    return lines


def control(body):
    return [".control", "set num_threads=1", *body, ".endc", ".end"]


# BLOCK RUNS

def core_deck(root):
    # Each half is driven at one port, so one AC run gives all four Y-parameters of a half.
    lines = preamble("Sinvio model: core Y-parameters over gate and source voltage", root)
    lines += [
        "VDD vdd 0 {vdd}",
        "VGP gp 0 DC 1.2 AC 1",
        "VSP sp 0 DC 0.5 AC 0",
        "VGN gn 0 DC 1.2 AC 0",
        "VSN sn 0 DC 0.5 AC 1",
        "XCORE gp gn sp sn vdd 0 sinvio_core",
    ]
    point = [
        "alter vgp dc = $&vg",
        "alter vgn dc = $&vg",
        "op",
        "let drain = i(vsp)",
        'set drain = "$&drain"',
        f"ac lin 1 {REFERENCE_HZ} {REFERENCE_HZ}",
        "let y11 = -i(vgp)",
        "let y21 = -i(vsp)",
        "let y12 = -i(vgn)",
        "let y22 = -i(vsn)",
        *echo_row("core", ["$&vg", "$&vs", "$drain"], ["y11", "y21", "y12", "y22"]),
        "destroy all",
    ]
    body = ["alter vsp dc = $&vs", "alter vsn dc = $&vs", *sweep("vg", GATE_SWEEP, point)]
    return lines + control(sweep("vs", SOURCE_SWEEP, body))


def varactor_deck(root):
    # The MIMs block the sources' DC, so the diffusion level is swept through VVAR. Each row
    # gives the branch admittance at SP and the diffusion's swing over the source's.
    lines = preamble("Sinvio model: varactor branch at the tuning voltage over the diffusion level",
                     root)
    lines += [
        "VSP sp 0 DC 0.5 AC 1",
        "VSN sn 0 DC 0.5 AC 1 180",
        f"VVT vtune 0 DC {MID_VTUNE}",
        "VVV vvar 0 DC 0.5",
        "XVAR sp sn vtune vvar 0 sinvio_varactor",
    ]
    point = [
        "alter vvv dc = $&vd",
        "op",
        "let level = v(xvar.varp)",
        'set level = "$&level"',
        f"ac lin 1 {REFERENCE_HZ} {REFERENCE_HZ}",
        "let y = -i(vsp)",
        "let ratio = v(xvar.varp) / v(sp)",
        *echo_row("varactor", ["$level"], ["y", "ratio"]),
        "destroy all",
    ]
    return lines + control(sweep("vd", VARACTOR_SWEEP, point))


def network_deck(root, source_level):
    # The linear tank around the core, per side and in each mode: the gate coils on a live VBG,
    # the source coils on a live tail, and the bank. The source coils are fed from the resting
    # source level through feeds that are open at RF, so the tail runs at its own current.
    b2, b1, b0 = code_levels(MID_CODE)
    start, stop, points = NETWORK_SWEEP
    lines = preamble(f"Sinvio model: tank around the core at code {MID_CODE}", root, True)
    lines += [
        ".param mode_sign=-1",
        "VDD vdd 0 {vdd}",
        "VENA ena 0 {vdd}",
        "VFC fc 0 0",
        f"VB2 b2 0 {b2}",
        f"VB1 b1 0 {b1}",
        f"VB0 b0 0 {b0}",
        "XIREFG irefg 0 bench_iref",
        "XTAILG irefg ena fc tailg vbgg vcmdg vvarg vdd 0 sinvio_tail",
        "RTAILG tailg 0 500",
        "XLB gp gn vbgg sinvio_gate_coils",
        "IGP 0 gp DC 0 AC 1",
        "IGN 0 gn DC 0 AC {mode_sign}",
        "XIREFS irefs 0 bench_iref",
        "XTAILS irefs ena fc tail vbgs vcmds vvars vdd 0 sinvio_tail",
        "XLE sp sn tail sinvio_source_coils",
        "XWELL sp sn vdd sinvio_core_wells",
        f"VFEED feed 0 {source_level:.6f}",
        "LFP feed sp 1",
        "LFN feed sn 1",
        "ISP 0 sp DC 0 AC 1",
        "ISN 0 sn DC 0 AC {mode_sign}",
        "XBANK bp bn b2 b1 b0 ena vdd 0 sinvio_bank",
        "LBP bp 0 1",
        "LBN bn 0 1",
        "IBP 0 bp DC 0 AC 1",
        "IBN 0 bn DC 0 AC {mode_sign}",
    ]
    body = ["set wr_singlescale", "set wr_vecnames"]
    for mode, sign, combine in (("dm", -1, "-"), ("cm", 1, "+")):
        body += [f"alterparam mode_sign={sign}", "reset",
                 f"ac dec {points} {start} {stop}"]
        for name, (plus, minus) in (("gate", ("gp", "gn")), ("coil", ("sp", "sn")),
                                    ("bank", ("bp", "bn"))):
            body += [f"let {name} = (v({plus}) {combine} v({minus})) / 2",
                     f"let {name}_re = real({name})",
                     f"let {name}_im = imag({name})"]
        body.append(f"wrdata network_{mode}.txt gate_re gate_im coil_re coil_im bank_re bank_im")
    return lines + control(body)


def buffer_deck(root):
    # The gates sit on the tail's own VBG and the load is the divider and detector, so the
    # input admittance carries the Miller share of the real output node.
    lines = preamble("Sinvio model: buffer input over the differential gate voltage", root, True)
    lines += [
        "VDD vdd 0 {vdd}",
        "XIREF iref 0 bench_iref",
        "VENA ena 0 {vdd}",
        "VFC fc 0 0",
        "XTAIL iref ena fc tail vbg vcmd vvar vdd 0 sinvio_tail",
        "RTAIL tail 0 500",
        "VGP gp vbg DC 0 AC 0.5",
        "VGN gn vbg DC 0 AC 0.5 180",
        "XBUF gp gn dp dn ena vcmd vdd 0 sinvio_buffer",
        "XDIV dp dn ip in qp qn ena vdd 0 sinvio_divider",
        "XPK dp dn vpk vth ena vdd 0 sinvio_peakdet",
        "XLOAD ip in qp qn 0 bench_cml_load",
    ]
    point = [
        "let plus = vd / 2",
        "let minus = -vd / 2",
        "alter vgp dc = $&plus",
        "alter vgn dc = $&minus",
        f"ac lin 1 {REFERENCE_HZ} {REFERENCE_HZ}",
        "let y = -2 * i(vgp)",
        *echo_row("buffer", ["$&vd"], ["y"]),
        "destroy all",
    ]
    return lines + control(sweep("vd", BUFFER_SWEEP, point))


def bias_deck(root):
    # Lb is replaced by feeds that are open at RF, as in the rneg bench, so the gate sees the
    # rest of the half circuit. The operating point, the gate noise and the gate impedance
    # come from the same circuit.
    b2, b1, b0 = code_levels(MID_CODE)
    start, stop, count = NOISE_SWEEP
    lines = preamble(f"Sinvio model: operating point and gate noise at code {MID_CODE}", root, True)
    lines += [
        "VDD vdd 0 {vdd}",
        "XIREF iref 0 bench_iref",
        f"XVT vtune 0 bench_vtune level={MID_VTUNE}",
        "VENA ena 0 {vdd}",
        "VFC fc 0 0",
        f"VB2 b2 0 {b2}",
        f"VB1 b1 0 {b1}",
        f"VB0 b0 0 {b0}",
        "XTAIL iref ena fc tail vbg vcmd vvar vdd 0 sinvio_tail",
        "XCORE gp gn sp sn vdd 0 sinvio_core",
        "XWELL sp sn vdd sinvio_core_wells",
        "XLE sp sn tail sinvio_source_coils",
        "XVAR sp sn vtune vvar 0 sinvio_varactor",
        "XBANK sp sn b2 b1 b0 ena vdd 0 sinvio_bank",
        "XBUF gp gn dp dn ena vcmd vdd 0 sinvio_buffer",
        "XDIV dp dn ip in qp qn ena vdd 0 sinvio_divider",
        "XPK dp dn vpk vth ena vdd 0 sinvio_peakdet",
        "XLOAD ip in qp qn 0 bench_cml_load",
        "LFP vbg gp 1",
        "LFN vbg gn 1",
        "IACP 0 gp DC 0 AC 1",
        "IACN 0 gn DC 0 AC 1 180",
    ]
    body = [
        "op",
        "let row = vector(5)",
        "let row[0] = v(vbg)",
        "let row[1] = v(sp)",
        "let row[2] = v(sn)",
        "let row[3] = i(l.xle.lep) + i(l.xle.len)",
        "let row[4] = v(vvar)",
        "echo bias $&row",
        f"noise v(gp,gn) iacp lin {count} {start} {stop}",
        "setplot noise1",
        "let noise = onoise_spectrum",
        f"ac lin {count} {start} {stop}",
        "let z = (v(gp) - v(gn)) / 2",
        "let index = 0",
        f"while index < {count}",
        "  let hz = real(frequency[index])",
        "  let zrow = z[index]",
        "  let vnoise = noise1.noise[index]",
        *["  " + line for line in echo_row("gate", ["$&hz", "$&vnoise"], ["zrow"])],
        "  let index = index + 1",
        "end",
    ]
    return lines + control(body)


def carrier_deck(root):
    b2, b1, b0 = code_levels(MID_CODE)
    lines = preamble(f"Sinvio model: carrier of the transistors at code {MID_CODE}", root, True)
    lines += [
        "VDD vdd 0 {vdd}",
        "XIREF iref 0 bench_iref",
        f"XVT vtune 0 bench_vtune level={MID_VTUNE}",
        "XENA ena 0 bench_static level={vdd} delay=1n",
        "VFC fcset 0 PWL(0 0 1n 0 2n {vdd} 41n {vdd} 42n 0)",
        "RFC fcset fc 1k",
        f"XB2 b2 0 bench_static start={b2} level={b2}",
        f"XB1 b1 0 bench_static start={b1} level={b1}",
        f"XB0 b0 0 bench_static start={b0} level={b0}",
        "XTAIL iref ena fc tail vbg vcmd vvar vdd 0 sinvio_tail",
        "XCORE gp gn sp sn vdd 0 sinvio_core",
        "XWELL sp sn vdd sinvio_core_wells",
        "XLB gp gn vbg sinvio_gate_coils",
        "XLE sp sn tail sinvio_source_coils",
        "XVAR sp sn vtune vvar 0 sinvio_varactor",
        "XBANK sp sn b2 b1 b0 ena vdd 0 sinvio_bank",
        "XBUF gp gn dp dn ena vcmd vdd 0 sinvio_buffer",
        "XDIV dp dn ip in qp qn ena vdd 0 sinvio_divider",
        "XPK dp dn vpk vth ena vdd 0 sinvio_peakdet",
        "XLOAD ip in qp qn 0 bench_cml_load",
        "* 1 mV differential start, taken while everything is off",
        ".ic v(gp)=0.5m v(gn)=-0.5m",
    ]
    body = [
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(dp) v(dn) v(gp) v(gn)",
        "tran 5p 130n 95n",
        "let vdiff = v(dp) - v(dn)",
        "let vgate = v(gp) - v(gn)",
        "wrdata carrier.txt vdiff vgate",
    ]
    return lines + control(body)


# RUNNING

def run_deck(name, folder, lines):
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    failed = [line.strip() for line in text.splitlines()
              if line.lstrip().lower().startswith("error") or "aborted" in line.lower()]
    if result.returncode != 0 or failed:
        raise BenchError(f"{name} run failed ({result.returncode}): {failed[:3]}, see {log}")
    return text


def run_all(folder, root):
    # The carrier transient is the long run, so it starts first and the block runs share the
    # other slot. The network needs the resting source level from the bias run.
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        carrier = pool.submit(run_deck, "carrier", folder, carrier_deck(root))
        bias_log = run_deck("bias", folder, bias_deck(root))
        level = read_bias(bias_log)["source_bias"]
        decks = {"network": network_deck(root, level), "core": core_deck(root),
                 "varactor": varactor_deck(root), "buffer": buffer_deck(root)}
        jobs = {name: pool.submit(run_deck, name, folder, deck) for name, deck in decks.items()}
        logs = {name: job.result() for name, job in jobs.items()}
        logs["bias"] = bias_log
        logs["carrier"] = carrier.result()
    return logs


# READING

def rows(text, label, width, count=None):
    """Numeric rows that a deck echoed under its label, each of the given width."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != label:
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise MeasureError(f"{label} row is not numbers: {line.strip()}") from error
        if len(values) != width or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{label} row has a bad value or count: {line.strip()}")
        found.append(values)
    if not found or (count is not None and len(found) != count):
        raise MeasureError(f"{len(found)} {label} rows, expected {count or 'some'}")
    return np.array(found)


def admittance_columns(table, first):
    return table[:, first::2] + 1j * table[:, first + 1::2]


def read_core(text):
    table = rows(text, "core", 11, points(GATE_SWEEP) * points(SOURCE_SWEEP))
    voltages = table[:, :2].round(6)
    gate, source = np.unique(voltages[:, 0]), np.unique(voltages[:, 1])
    column = np.searchsorted(gate, voltages[:, 0])
    row = np.searchsorted(source, voltages[:, 1])
    filled = np.unique(row * gate.size + column).size
    if gate.size * source.size != len(table) or filled != len(table):
        raise MeasureError("core rows do not fill a grid")

    shape = (source.size, gate.size)
    drain = np.empty(shape)
    drain[row, column] = table[:, 2]
    admittance = np.empty((4, *shape), dtype=complex)
    admittance[:, row, column] = admittance_columns(table, 3).T
    y11, y21, y12, y22 = admittance
    return model.CoreGrid(gate, source, drain, y11, y12, y21, y22, 2 * math.pi * REFERENCE_HZ)


def read_curve(text, label, limits):
    table = rows(text, label, 3, points(limits))
    return model.Curve(table[:, 0], admittance_columns(table, 1)[:, 0], 2 * math.pi * REFERENCE_HZ)


def read_varactor(text):
    table = rows(text, "varactor", 5, points(VARACTOR_SWEEP))
    admittance, ratio = admittance_columns(table, 1).T
    return model.VaractorBranch.from_measurement(table[:, 0], admittance, ratio,
                                                 2 * math.pi * REFERENCE_HZ)


def read_network(folder):
    modes = {mode: read_wrdata(os.path.join(folder, f"network_{mode}.txt")) for mode in ("dm", "cm")}
    frequency = modes["dm"]["frequency"]
    if not np.array_equal(frequency, modes["cm"]["frequency"]):
        raise MeasureError("the network modes were swept at different frequencies")

    def impedance(name):
        return {mode: wave[f"{name}_re"] + 1j * wave[f"{name}_im"] for mode, wave in modes.items()}

    return model.Network(frequency, impedance("gate"), impedance("coil"), impedance("bank"))


def read_bias(text):
    gate_bias, source_p, source_n, tail_current, varactor_level = rows(text, "bias", 5, 1)[0]
    gate = rows(text, "gate", 4, NOISE_SWEEP[2])
    return {
        "gate_bias": gate_bias,
        "source_bias": (source_p + source_n) / 2,
        "side_current": tail_current / 2,
        "varactor_level": varactor_level,
        "noise_hz": gate[:, 0],
        "noise_v": gate[:, 1],
        "gate_impedance": gate[:, 2] + 1j * gate[:, 3],
    }


def read_blocks(folder, logs):
    bias = read_bias(logs["bias"])
    blocks = model.Blocks(
        core=read_core(logs["core"]),
        varactor=read_varactor(logs["varactor"]),
        buffer=read_curve(logs["buffer"], "buffer", BUFFER_SWEEP),
        network=read_network(folder),
        gate_bias=bias["gate_bias"],
        side_current=bias["side_current"],
        rest_source=bias["source_bias"],
        varactor_level=bias["varactor_level"],
    )
    return blocks, bias


def fundamental_amplitude(time, signal, carrier, start, stop):
    cycles = math.floor((stop - start) * carrier)
    if cycles < 5:
        raise MeasureError("too few cycles for an amplitude")
    samples = start + np.arange(cycles * 64) / (64 * carrier)
    wave = np.interp(samples, time, signal)
    return float(2 * abs(np.mean(wave * np.exp(-2j * math.pi * carrier * samples))))


def transistor_carrier(folder):
    """Carrier of the transistors as the tune bench measures it, and the fundamental at one gate."""
    wave = read_wrdata(os.path.join(folder, "carrier.txt"))
    carrier = frequency(wave["time"], wave["vdiff"], *CARRIER_WINDOW)
    gate = fundamental_amplitude(wave["time"], wave["vgate"] / 2, carrier, *CARRIER_WINDOW)
    return carrier, gate


# REPORT

def describe(blocks, tank, balance):
    """Print the elements at rest and running, and the harmonics of the steady state."""
    omega = blocks.core.omega
    rest_level = blocks.rest_source
    running_level, running_swing = balance.source_bias, balance.source[0]
    rest = model.half_circuit(blocks, 0.0, 0j, rest_level)
    running = model.half_circuit(blocks, balance.gate_amplitude, running_swing, running_level)
    bank = blocks.bank.imag / omega
    diffusion = blocks.varactor_level
    parts = {
        "C1": (rest.c1.real, running.c1.real),
        "C2": (rest.c2.real, running.c2.real),
        "varactor": (blocks.varactor.average(diffusion, 0.0).imag / omega,
                     blocks.varactor.average(diffusion, abs(running_swing)).imag / omega),
        "bank": (bank, bank),
        "gate node": (rest.c_gate.real, running.c_gate.real),
        "buffer": (blocks.buffer.average(0.0, 0.0).imag / omega,
                   blocks.buffer.average(0.0, 2 * balance.gate_amplitude).imag / omega),
    }
    colpitts = model.colpitts_frequency(tank.lb, running.c1.real, running.c2.real, tank.le,
                                        running.c_gate.real)

    print(f"gate bias {blocks.gate_bias:.4f} V, tail share {blocks.side_current * 1e3:.4f} mA")
    print(f"source level {rest_level:.4f} V at rest, {running_level:.4f} V running")
    print(f"diffusion level {diffusion:.4f} V, coupling MIM "
          f"{blocks.varactor.coupling_capacitance * 1e15:.1f} fF, diffusion swing "
          f"{blocks.varactor.diffusion_swing(diffusion, abs(running_swing)):.4f} V running")
    print("capacitance (fF)   rest  running")
    for name, (resting, swinging) in parts.items():
        print(f"{name:14s} {resting * 1e15:8.1f} {swinging * 1e15:8.1f}")
    print(f"gm (mS)        {rest.gm.real * 1e3:8.2f} {running.gm.real * 1e3:8.2f}")
    print(f"Colpitts formula on the running elements: {colpitts / 1e9:.4f} GHz")
    print("harmonic  gate (V)  source (V)")
    for order, (gate, source) in enumerate(zip(balance.gate, balance.source), start=1):
        print(f"{order:8d} {abs(gate):9.4f} {abs(source):11.4f}")


# MAIN

def main():
    folder = setting("SIGNOFF_DIR")
    root = os.getcwd()
    temperature = float(setting("SIGNOFF_TEMP")) + 273.15

    logs = run_all(folder, root)
    blocks, bias = read_blocks(folder, logs)
    tank = model.Tank.from_netlist(os.path.join(root, "top", "sinvio.spice"))

    fundamental = model.fundamental_state(blocks, tank)
    balance = model.HarmonicBalance(blocks).solve(fundamental)
    start = model.startup(blocks, tank, temperature, balance.gate_amplitude)
    resonator = model.resonator(blocks, tank, balance)
    factor = model.noise_factor(bias["noise_hz"], bias["noise_v"], bias["gate_impedance"],
                                balance.frequency, tank, resonator.loss, temperature)
    phase_noise = model.leeson(1e6, balance.frequency, resonator.q, resonator.power, factor,
                               temperature)
    carrier, gate_amplitude = transistor_carrier(folder)

    describe(blocks, tank, balance)
    print("pn_1mhz_dbc is a Leeson estimate from .noise at the resting bias, without flicker")
    emit("f_model_ghz", balance.frequency / 1e9)
    emit("f_transistor_ghz", carrier / 1e9)
    emit("f_error_pct", abs(balance.frequency / carrier - 1) * 100)
    emit("f_fundamental_ghz", fundamental.frequency / 1e9)
    emit("f_small_signal_ghz", start.frequency / 1e9)
    emit("gate_amp_model_v", balance.gate_amplitude)
    emit("gate_amp_transistor_v", gate_amplitude)
    emit("ratio_model", start.ratio)
    emit("ratio_nole_model", start.ratio_without_le)
    emit("t_amp_model_us", start.settling_time * 1e6)
    emit("q_tank", resonator.q)
    emit("noise_factor", factor)
    emit("pn_1mhz_dbc", phase_noise)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, model.ModelError, ValueError, OSError) as error:
        sys.exit(f"model: {error}")
