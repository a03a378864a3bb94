import math
import os
import subprocess
import sys

import numpy as np
import pytest

import model_bench
import sinvio_model as model
from waves import MeasureError

OMEGA = 2 * math.pi * 2.4e9
ROOT = os.path.join(os.path.dirname(__file__), "..")


# SOURCE PATH AND GATE

def test_c2_effective_subtracts_the_coil():
    # 400 fF less 1 / (w^2 40 nH) = 109.94 fF at 2.4 GHz
    assert model.c2_effective(OMEGA, 400e-15, 40e-9) == pytest.approx(290.06e-15, rel=1e-4)
    assert model.c2_effective(OMEGA, 400e-15) == pytest.approx(400e-15)


def test_c2_effective_with_coil_loss():
    # a series R lowers the coil's susceptance by 1 / (1 + 1/Q^2)
    q = 10
    r_le = OMEGA * 40e-9 / q
    lossless = 1 / (OMEGA ** 2 * 40e-9)
    expected = 400e-15 - lossless / (1 + 1 / q ** 2)
    assert model.c2_effective(OMEGA, 400e-15, 40e-9, r_le) == pytest.approx(expected, rel=1e-9)


def test_source_impedance_with_and_without_le():
    without = model.source_impedance(OMEGA, 400e-15)
    with_le = model.source_impedance(OMEGA, 400e-15, le=40e-9)
    assert without.imag == pytest.approx(-165.79, rel=1e-4)
    # Le cancels part of C2, so the source looks like 290 fF
    assert with_le.imag == pytest.approx(-228.62, rel=1e-4)
    assert without.real == pytest.approx(0, abs=1e-12)


def test_input_impedance_of_an_ideal_colpitts():
    # gm = 8 mS, C1 = C2 = 400 fF at 2.4 GHz: -gm/(w^2 C1 C2) = -219.88 Ohm,
    # -(1/w)(1/C1 + 1/C2) = -331.57 Ohm
    y2 = model.source_admittance(OMEGA, 400e-15)
    z = model.input_impedance(OMEGA, 400e-15, y2, 8e-3)
    assert z.real == pytest.approx(-219.88, rel=1e-4)
    assert z.imag == pytest.approx(-331.57, rel=1e-4)


def test_le_raises_the_negative_resistance_by_c2_over_c2eff():
    c1, c2, le = 400e-15, 400e-15, 40e-9
    plain = model.input_impedance(OMEGA, c1, model.source_admittance(OMEGA, c2), 8e-3)
    with_le = model.input_impedance(OMEGA, c1, model.source_admittance(OMEGA, c2, le=le), 8e-3)
    assert with_le.real < plain.real < 0
    assert with_le.real / plain.real == pytest.approx(c2 / model.c2_effective(OMEGA, c2, le))


def test_gate_capacitance_sits_in_parallel():
    y2 = model.source_admittance(OMEGA, 400e-15)
    alone = model.input_impedance(OMEGA, 400e-15, y2, 0.0)
    loaded = model.gate_impedance(OMEGA, 400e-15, y2, 0.0, 1j * OMEGA * 50e-15)
    # a lossless 200 fF in parallel with 50 fF
    assert alone.imag == pytest.approx(-1 / (OMEGA * 200e-15))
    assert loaded.imag == pytest.approx(-1 / (OMEGA * 250e-15))


def test_source_follows_the_gate_through_c1_and_gm():
    y2 = model.source_admittance(OMEGA, 400e-15)
    # without gm the source sits on the capacitive divider C1 / (C1 + C2)
    assert model.source_to_gate(OMEGA, 300e-15, y2, 0.0) == pytest.approx(300 / 700)
    assert abs(model.source_to_gate(OMEGA, 300e-15, y2, 10e-3)) > 300 / 700


# FREQUENCY

def test_colpitts_frequency_without_le():
    # 20 nH with series(400 fF, 400 fF) + 50 fF = 250 fF
    carrier = model.colpitts_frequency(20e-9, 400e-15, 400e-15, None, 50e-15)
    assert carrier == pytest.approx(2.25079e9, rel=1e-5)


def test_colpitts_frequency_with_le_matches_the_quadratic():
    lb, le, c1, c2, c_gate = 20e-9, 40e-9, 400e-15, 400e-15, 50e-15
    # w^4 Lb Le (C1 C2 + Cg (C1 + C2)) - w^2 (Lb C1 + Lb Cg + (C1 + C2) Le) + 1 = 0
    a = lb * le * (c1 * c2 + c_gate * (c1 + c2))
    b = lb * c1 + lb * c_gate + (c1 + c2) * le
    root = (b + math.sqrt(b * b - 4 * a)) / (2 * a)
    expected = math.sqrt(root) / (2 * math.pi)
    carrier = model.colpitts_frequency(lb, c1, c2, le, c_gate)
    assert carrier == pytest.approx(expected, rel=1e-8)
    assert carrier == pytest.approx(2.40820e9, rel=1e-5)


def test_colpitts_frequency_refuses_a_negative_c2eff():
    with pytest.raises(model.ModelError):
        model.colpitts_frequency(20e-9, 400e-15, 50e-15, 10e-9, 50e-15, start=1e9)


def test_loop_resonance_of_a_series_rlc():
    def loop(omega):
        return 30 + 1j * omega * 20e-9 + 1 / (1j * omega * 250e-15)

    assert model.loop_resonance(loop, 2.0e9) == pytest.approx(2.25079e9, rel=1e-6)


def test_resistance_ratio_sign():
    assert model.resistance_ratio(-150 - 300j, 30) == pytest.approx(5)
    assert model.resistance_ratio(60 - 300j, 30) == pytest.approx(-2)


# START-UP

def test_growth_rate_of_a_series_rlc():
    # net -100 Ohm in a loop of 20 nH: the reactance slope is 2L, the rate R/2L
    assert model.growth_rate(-100, 2 * 20e-9) == pytest.approx(2.5e9)
    assert model.growth_rate(100, 2 * 20e-9) < 0


def test_envelope_grows_exponentially_then_settles():
    rate, start, final = 1e9, 1e-4, 1.0
    early = model.envelope([0.0, 2e-9], rate, start, final)
    assert early[0] == pytest.approx(start)
    assert early[1] == pytest.approx(start * math.exp(2), rel=1e-6)
    # ln((1e8 - 1) / (1/0.81 - 1)) / 2e9 = 9.935 ns
    settle = model.settling_time(rate, start, final)
    assert settle == pytest.approx(9.9353e-9, rel=1e-4)
    assert model.envelope([settle], rate, start, final)[0] == pytest.approx(0.9)
    assert model.settling_time(2 * rate, start, final) == pytest.approx(settle / 2)


def test_settling_time_refuses_a_decaying_loop():
    with pytest.raises(model.ModelError):
        model.settling_time(-1e9, 1e-4, 1.0)
    with pytest.raises(model.ModelError):
        model.settling_time(1e9, 2.0, 1.0)


def test_thermal_amplitude():
    # sqrt(kT/C) at 300 K on 250 fF
    assert model.thermal_amplitude(250e-15, 300) == pytest.approx(128.72e-6, rel=1e-4)


# PHASE NOISE

def test_leeson_worked_case():
    # F = 2, 300 K, 1 mW, Q = 10, 2.4 GHz at 1 MHz: 10 log10(1.6568e-17 * 14401) = -126.22
    assert model.leeson(1e6, 2.4e9, 10, 1e-3, 2, 300) == pytest.approx(-126.22, abs=0.01)


def test_leeson_scales_with_power_and_q():
    base = model.leeson(1e6, 2.4e9, 10, 1e-3, 2, 300)
    assert model.leeson(1e6, 2.4e9, 10, 2e-3, 2, 300) == pytest.approx(base - 3.01, abs=0.01)
    assert model.leeson(1e6, 2.4e9, 20, 1e-3, 2, 300) == pytest.approx(base - 6.02, abs=0.01)


def test_noise_factor_of_a_noiseless_core():
    tank = model.Tank.from_coils(20e-9, 40e-9, 10, 2.43e9)
    frequency = np.array([2.0e9, 2.5e9, 3.0e9])
    silent = np.zeros(3)
    impedance = np.full(3, 100 + 0j)
    # with only the coil's own loss and noise, F = 1
    assert model.noise_factor(frequency, silent, impedance, 2.4e9, tank, tank.rb, 300) == pytest.approx(1)
    assert model.noise_factor(frequency, silent, impedance, 2.4e9, tank, 2 * tank.rb, 300) == pytest.approx(0.5)
    with pytest.raises(model.ModelError):
        model.noise_factor(frequency, silent, impedance, 3.5e9, tank, tank.rb, 300)


# DESCRIBING FUNCTIONS

def test_describing_average_of_a_square_law_capacitor():
    # C = C0 + k v^2 driven by A cos: the fundamental sees C0 + k A^2 / 4
    amplitude = 0.8
    swing = amplitude * np.cos(model.PHASES)
    assert model.describing_average(np.full(model.PHASES.size, 3.0)) == pytest.approx(3.0)
    assert model.describing_average(1.0 + 2.0 * swing ** 2) == pytest.approx(1.0 + 0.32)
    # an odd term averages out
    assert model.describing_average(1.0 + 2.0 * swing) == pytest.approx(1.0)


def test_fundamental_average_carries_the_port_phase():
    # a cubic conductance i = v^3 on v = 0.3 + 0.5 cos(theta + phase)
    phase = 0.7
    voltage = 0.3 + 0.5 * np.cos(model.PHASES + phase)
    current = voltage ** 3
    phasor = 2 * np.mean(current * np.exp(-1j * model.PHASES))
    expected = model.fundamental_average(3 * voltage ** 2, phase) * 0.5 * np.exp(1j * phase)
    assert expected == pytest.approx(phasor, rel=1e-9)
    assert model.fundamental_average(3 * voltage ** 2, 0.0) != pytest.approx(
        model.fundamental_average(3 * voltage ** 2, phase))


# BLOCK TABLES

def test_curve_interpolates_and_guards_its_range():
    curve = model.Curve([0.0, 1.0, 2.0], [1j, 2j, 4j], OMEGA)
    assert curve(1.5) == pytest.approx(3j)
    assert curve.capacitance(0.5) == pytest.approx(1.5 / OMEGA)
    with pytest.raises(model.ModelError):
        curve(2.5)


@pytest.mark.parametrize("voltage, admittance", [
    ([0.0, 2.0, 1.0], [1j, 2j, 3j]),
    ([0.0, 1.0, 2.0], [1j, np.nan, 3j]),
    ([0.0, 1.0, 2.0], [1j, 2j]),
    ([0.0, 1.0], [1j, 2j]),
])
def test_curve_refuses_garbled_input(voltage, admittance):
    with pytest.raises(model.ModelError):
        model.Curve(voltage, admittance, OMEGA)


def linear_core(gm=10e-3, c1=300e-15, gate_bias=1.2, source_bias=0.6, current=1e-3):
    """A core half with a constant C1 and a drain current linear in Vgs."""
    gate = np.linspace(-2.0, 4.4, 33)
    source = np.linspace(-1.0, 2.6, 19)
    vg, vs = np.meshgrid(gate, source)
    drain = current + gm * ((vg - vs) - (gate_bias - source_bias))
    ones = np.ones_like(vg)
    y11 = 1j * OMEGA * c1 * ones
    y12 = -1j * OMEGA * c1 * ones
    y21 = (-1j * OMEGA * c1 - gm) * ones
    y22 = (1j * OMEGA * c1 + gm) * ones
    return model.CoreGrid(gate, source, drain, y11, y12, y21, y22, OMEGA)


def test_core_grid_dc_balance_and_average():
    core = linear_core()
    # mean current 1 mA with the bias difference of 0.6 V, at any swing
    assert core.source_bias(1.2, 0.0, 0j, 1e-3) == pytest.approx(0.6, abs=1e-9)
    assert core.source_bias(1.2, 1.0, 0.4 - 0.1j, 1.5e-3) == pytest.approx(0.55, abs=1e-9)
    conductance, capacitance = core.average(1.2, 0.6, 1.0, 0.5 - 0.05j)
    assert capacitance[0, 1] == pytest.approx(-300e-15)
    assert conductance[1, 0] - conductance[0, 1] == pytest.approx(-10e-3)


def test_core_grid_refuses_a_swing_off_the_table():
    core = linear_core()
    with pytest.raises(model.ModelError):
        core.mean_current(1.2, 0.6, 3.5, 0.5)
    with pytest.raises(model.ModelError):
        model.CoreGrid(core.gate, core.source, core.drain[:-1], *core.y, OMEGA)


# VARACTOR BRANCH

def branch(capacitance, coupling=2e-12, voltage=np.linspace(-0.4, 2.0, 241)):
    """A lossless branch of a MIM and a varactor whose capacitance is a function of its voltage."""
    varactor = model.Curve(voltage, 1j * OMEGA * capacitance(voltage), OMEGA)
    return model.VaractorBranch(1j * OMEGA * coupling, varactor)


def constant(value):
    return lambda voltage: np.full(np.shape(voltage), value)


def test_divider_ratio():
    assert model.divider_ratio(2e-12, 0.5e-12) == pytest.approx(0.8)
    assert model.divider_ratio(2e-12, 2e-12) == pytest.approx(0.5)


def test_branch_from_measurement_splits_mim_and_varactor():
    voltage = np.linspace(0.0, 1.0, 5)
    coupling = 1j * OMEGA * 2e-12
    varactor = 50e-6 + 1j * OMEGA * (100e-15 + 200e-15 * voltage)
    admittance = model.series(coupling, varactor)
    ratio = model.divider_ratio(coupling, varactor)
    found = model.VaractorBranch.from_measurement(voltage, admittance, ratio, OMEGA)
    assert found.coupling_capacitance == pytest.approx(2e-12, rel=1e-9)
    assert found.varactor.capacitance(0.5) == pytest.approx(200e-15, rel=1e-9)
    assert found.varactor.capacitance(1.0) == pytest.approx(300e-15, rel=1e-9)
    assert found.varactor(0.25).real == pytest.approx(50e-6, rel=1e-9)


def test_branch_from_measurement_keeps_the_source_wiring_apart():
    voltage = np.linspace(0.0, 1.0, 5)
    coupling = 1j * OMEGA * 2e-12
    varactor = 1j * OMEGA * (100e-15 + 200e-15 * voltage)
    wiring = 1j * OMEGA * 3e-15
    admittance = wiring + model.series(coupling, varactor)
    ratio = model.divider_ratio(coupling, varactor)
    found = model.VaractorBranch.from_measurement(voltage, admittance, ratio, OMEGA)
    assert found.coupling_capacitance == pytest.approx(2e-12, rel=1e-9)
    assert found.shunt.imag / OMEGA == pytest.approx(3e-15, rel=1e-6)
    assert found.varactor.capacitance(1.0) == pytest.approx(300e-15, rel=1e-9)
    assert found.capacitance(np.array([1.0]))[0] == pytest.approx(3e-15 + 2e-12 * 300e-15 / 2.3e-12)


@pytest.mark.parametrize("garble", ["swapped", "unit ratio", "varying mim", "nan"])
def test_branch_from_measurement_refuses_garbled_input(garble):
    voltage = np.linspace(0.0, 1.0, 5)
    coupling, varactor = 2e-12, 100e-15 + 200e-15 * voltage
    admittance = 1j * OMEGA * model.series(coupling, varactor)
    ratio = model.divider_ratio(coupling, varactor)
    if garble == "swapped":
        admittance, ratio = ratio, admittance
    elif garble == "unit ratio":
        ratio = np.ones(5)
    elif garble == "varying mim":
        coupling = 2e-12 * (1 + 0.2 * voltage)
        admittance = 1j * OMEGA * model.series(coupling, varactor)
        ratio = model.divider_ratio(coupling, varactor)
    else:
        admittance = admittance.copy()
        admittance[2] = np.nan
    with pytest.raises(model.ModelError):
        model.VaractorBranch.from_measurement(voltage, admittance, ratio, OMEGA)


def test_branch_refuses_a_negative_varactor():
    with pytest.raises(model.ModelError):
        branch(constant(-100e-15))
    with pytest.raises(model.ModelError):
        model.VaractorBranch(-1j * OMEGA * 2e-12, branch(constant(100e-15)).varactor)


def test_branch_with_a_constant_varactor_is_two_capacitors_in_series():
    fixed = branch(constant(500e-15))
    # 2 pF in series with 500 fF is 400 fF, and the diffusion takes 0.8 of the swing
    assert fixed.average(0.5, 0.3) == pytest.approx(1j * OMEGA * 400e-15)
    assert fixed.diffusion_swing(0.5, 0.3) == pytest.approx(0.24)
    assert fixed.capacitance(np.array([0.1, 1.5])) == pytest.approx([400e-15, 400e-15])


def test_diffusion_swing_uses_the_averaged_varactor():
    # C = C0 + s (v - 0.5)^2 averages to C0 + s a^2 / 4 over a diffusion swing a
    c0, slope, coupling = 200e-15, 800e-15, 2e-12
    quadratic = branch(lambda voltage: c0 + slope * (voltage - 0.5) ** 2, coupling)
    swing = 0.4
    averaged = c0 + slope * swing ** 2 / 4
    source = swing * (coupling + averaged) / coupling
    assert quadratic.diffusion_swing(0.5, source) == pytest.approx(swing, rel=1e-3)
    expected = 1j * OMEGA * model.series(coupling, averaged)
    assert quadratic.average(0.5, source) == pytest.approx(expected, rel=1e-3)


def test_diffusion_follows_the_source_through_the_divider():
    source = 1.0 + 0.3 * np.cos(2 * np.pi * np.arange(128) / 128)
    fixed = branch(constant(500e-15))
    # the diffusion keeps the VVAR level whatever the source level, and takes 0.8 of the swing
    assert fixed.diffusion(0.5, source) == pytest.approx(0.5 + 0.8 * (source - 1.0), abs=1e-9)


def test_diffusion_conserves_the_branch_charge():
    def capacitance(voltage):
        return 100e-15 + 400e-15 / (1 + np.exp((voltage - 0.4) / 0.08))

    step = branch(capacitance)
    source = 1.0 + 0.35 * np.cos(2 * np.pi * np.arange(128) / 128)
    diffusion = step.diffusion(0.5, source)
    assert np.mean(diffusion) == pytest.approx(0.5, abs=1e-9)
    # source - diffusion - Q(diffusion) / Ccouple stays the same through the cycle
    fine = np.linspace(-0.4, 2.0, 24001)
    charge = np.concatenate([[0], np.cumsum(np.diff(fine) * capacitance(fine[1:]))])
    left = source - diffusion - np.interp(diffusion, fine, charge) / 2e-12
    assert np.ptp(left) < 1e-4
    # the swing is smaller where the varactor is large, at the low end
    assert 0.5 - diffusion.min() < diffusion.max() - 0.5


def test_diffusion_refuses_a_swing_off_the_sweep():
    fixed = branch(constant(500e-15))
    with pytest.raises(model.ModelError):
        fixed.diffusion(0.5, 1.0 + 1.5 * np.cos(np.linspace(0, 2 * np.pi, 64)))
    with pytest.raises(model.ModelError):
        fixed.average(0.5, 1.5)


# HARMONIC BALANCE

def linear_blocks(frequency, gm, c1, c2, le, lb, rb, varactor, gate_bias=1.2, source_bias=0.6,
                  current=1e-3):
    omega = 2 * np.pi * frequency
    gate = rb + 1j * omega * lb
    coil = 1j * omega * le
    bank = 1 / (1j * omega * c2)
    network = model.Network(frequency, {"dm": gate, "cm": gate}, {"dm": coil, "cm": coil},
                            {"dm": bank, "cm": bank})
    silent = model.Curve([-6.0, 0.0, 6.0], [0j, 0j, 0j], OMEGA)
    return model.Blocks(linear_core(gm, c1, gate_bias, source_bias, current), varactor, silent,
                        network, gate_bias, current, source_bias, 0.5)


def test_harmonic_balance_holds_a_linear_colpitts_at_its_equations():
    gm, c1, bank, le, lb = 10e-3, 300e-15, 300e-15, 40e-9, 20e-9
    # 2 pF in series with a fixed 125 fF varactor adds 117.6 fF to the bank
    varactor = branch(constant(125e-15))
    c2 = bank + model.series(2e-12, 125e-15)
    carrier = model.colpitts_frequency(lb, c1, c2, le, 0.0)
    omega = 2 * math.pi * carrier
    # the coil loss that gm just cancels
    rb = gm / (omega ** 2 * c1 * model.c2_effective(omega, c2, le))
    # the network is tabled at the harmonics themselves, so nothing is interpolated
    harmonics = np.arange(1, 4)
    frequency = np.sort(np.concatenate([harmonics * carrier, harmonics * 1.02 * carrier]))
    blocks = linear_blocks(frequency, gm, c1, bank, le, lb, rb, varactor)
    balance = model.HarmonicBalance(blocks, harmonics=3)

    amplitude = 0.5
    y2 = model.source_admittance(omega, c2, le=le)
    gate = np.array([amplitude, 0, 0], dtype=complex)
    source = np.array([amplitude * model.source_to_gate(omega, c1, y2, gm), 0, 0])
    steady = balance.pack(gate, source, 0.6, carrier)
    assert np.max(np.abs(balance.residual(steady))) < 1e-9

    # off frequency, or with the wrong sign of gm, the currents no longer balance
    detuned = balance.pack(gate, source, 0.6, 1.02 * carrier)
    assert np.max(np.abs(balance.residual(detuned))) > 0.02
    flipped = balance.pack(gate, np.conj(source), 0.6, carrier)
    assert np.max(np.abs(balance.residual(flipped))) > 0.02


# TANK

def test_spice_numbers():
    assert model.spice_number("20n") == pytest.approx(20e-9)
    assert model.spice_number("2.43g") == pytest.approx(2.43e9)
    assert model.spice_number("1meg") == pytest.approx(1e6)
    assert model.spice_number("10") == pytest.approx(10)
    with pytest.raises(model.ModelError):
        model.spice_number("ten")


def test_tank_from_netlist(tmp_path):
    netlist = tmp_path / "top.spice"
    netlist.write_text("* top\n.param lb_henry=20n le_henry=40n coil_q=10 coil_fq=2.43g\n")
    tank = model.Tank.from_netlist(netlist)
    # R = 2 pi 2.43 GHz L / 10
    assert tank.rb == pytest.approx(30.536, rel=1e-4)
    assert tank.r_le == pytest.approx(2 * tank.rb)
    netlist.write_text("* top\n.param lb_henry=20n coil_q=10 coil_fq=2.43g\n")
    with pytest.raises(model.ModelError):
        model.Tank.from_netlist(netlist)


def test_network_picks_the_mode_by_harmonic():
    frequency = np.array([1e9, 1e10, 4e10])
    dm = np.array([100 + 0j, 100 + 0j, 100 + 0j])
    cm = np.array([400 + 0j, 400 + 0j, 400 + 0j])
    network = model.Network(frequency, {"dm": dm, "cm": cm}, {"dm": dm, "cm": cm},
                            {"dm": dm, "cm": cm})
    assert network.gate(2.4e9, 1) == pytest.approx(0.01)
    assert network.gate(2.4e9, 2) == pytest.approx(0.0025)
    assert network.source(2.4e9, 3) == pytest.approx(0.02)
    with pytest.raises(model.ModelError):
        network.gate(2.4e9, 20)
    with pytest.raises(model.ModelError):
        model.Network(frequency, {"dm": dm}, {"dm": dm, "cm": cm}, {"dm": dm, "cm": cm})


# BENCH INPUTS

def test_rows_reads_echoed_values():
    text = "noise\nvaractor 0.1 2e-06 0.0012\nvaractor 0.2 3e-06 0.0013\n"
    table = model_bench.rows(text, "varactor", 3, 2)
    assert table[1, 2] == pytest.approx(0.0013)


@pytest.mark.parametrize("text", [
    "varactor 0.1 2e-06 x\n",
    "varactor 0.1 2e-06\n",
    "varactor 0.1 nan 0.0012\n",
    "buffer 0.1 2e-06 0.0012\n",
    "",
])
def test_rows_refuses_garbled_or_missing_runs(text):
    with pytest.raises(MeasureError):
        model_bench.rows(text, "varactor", 3)


def test_rows_refuses_a_short_run():
    text = "varactor 0.1 2e-06 0.0012\n"
    with pytest.raises(MeasureError):
        model_bench.rows(text, "varactor", 3, 2)


def core_text(monkeypatch, skip=None):
    monkeypatch.setattr(model_bench, "GATE_SWEEP", (0.0, 0.2, 0.1))
    monkeypatch.setattr(model_bench, "SOURCE_SWEEP", (0.0, 0.2, 0.1))
    lines = []
    for vs in (0.1, 0.2, 0.0):
        for vg in (0.2, 0.0, 0.1):
            if (vg, vs) == skip:
                continue
            drain = 1e-3 * vg - 2e-3 * vs
            lines.append(f"core {vg} {vs} {drain} 0 {vg} 0 {vs} 0 -1 0 1")
    return "\n".join(lines)


def test_read_core_places_rows_by_voltage(monkeypatch):
    core = model_bench.read_core(core_text(monkeypatch))
    assert list(core.gate) == pytest.approx([0.0, 0.1, 0.2])
    assert core.at(core.drain, 0.2, 0.1) == pytest.approx(0.0)
    assert core.at(core.drain, 0.2, 0.0) == pytest.approx(0.2e-3)
    assert core.at(core.y[0], 0.1, 0.0).imag == pytest.approx(0.1)
    assert core.at(core.y[2], 0.1, 0.1).imag == pytest.approx(0.1)


def test_read_core_refuses_a_hole(monkeypatch):
    with pytest.raises(MeasureError):
        model_bench.read_core(core_text(monkeypatch, skip=(0.1, 0.0)))


def gate_rows():
    count = model_bench.NOISE_SWEEP[2]
    return "".join(f"gate {2e9 + 1e8 * index} 1e-8 40 -300\n" for index in range(count))


def test_read_bias_reads_the_diffusion_level():
    bias = model_bench.read_bias("bias 1.22 0.48 0.50 0.00248 0.553\n" + gate_rows())
    assert bias["varactor_level"] == pytest.approx(0.553)
    assert bias["source_bias"] == pytest.approx(0.49)
    assert bias["side_current"] == pytest.approx(1.24e-3)


@pytest.mark.parametrize("text", [
    "bias 1.22 0.48 0.48 0.00248 0.553\n",
    "bias 1.22 0.48 0.48 0.00248\n" + gate_rows(),
])
def test_read_bias_needs_its_noise_rows_and_the_diffusion_level(text):
    with pytest.raises(MeasureError):
        model_bench.read_bias(text)


def varactor_text(monkeypatch, ratio=None):
    monkeypatch.setattr(model_bench, "VARACTOR_SWEEP", (0.0, 1.0, 0.25))
    lines = []
    for level in (0.0, 0.25, 0.5, 0.75, 1.0):
        varactor = 100e-15 + 200e-15 * level
        admittance = 1j * OMEGA * model.series(2e-12, varactor)
        found = model.divider_ratio(2e-12, varactor) if ratio is None else ratio
        lines.append(f"varactor {level} {admittance.real} {admittance.imag} {found} 0")
    return "\n".join(lines)


def test_read_varactor_splits_the_branch(monkeypatch):
    found = model_bench.read_varactor(varactor_text(monkeypatch))
    assert found.coupling_capacitance == pytest.approx(2e-12, rel=1e-6)
    assert found.varactor.capacitance(0.75) == pytest.approx(250e-15, rel=1e-6)


def test_read_varactor_refuses_a_garbled_run(monkeypatch):
    text = varactor_text(monkeypatch)
    with pytest.raises(MeasureError):
        model_bench.read_varactor("\n".join(text.splitlines()[:-1]))
    with pytest.raises(MeasureError):
        model_bench.read_varactor(text.replace(" 0\n", "\n", 1))
    with pytest.raises(model.ModelError):
        model_bench.read_varactor(varactor_text(monkeypatch, ratio=1.2))


def test_varactor_deck_recovers_ideal_parts(tmp_path, monkeypatch):
    # a stand-in branch of ideal parts whose values the deck must give back
    header = tmp_path / "header.spice"
    header.write_text("* no kit\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join([
        ".subckt sinvio_varactor SP SN VTUNE VVAR VSS",
        "CCP SP VARP 2p",
        "CCN SN VARN 2p",
        "CVP VARP VSS Q = {250f * V(VARP, VSS) + 100f * V(VARP, VSS) ** 2}",
        "CVN VARN VSS 250f",
        "RBP VARP VVAR 20k",
        "RBN VARN VVAR 20k",
        ".ends",
    ]) + "\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    text = model_bench.run_deck("varactor", str(tmp_path), model_bench.varactor_deck(str(tmp_path)))
    found = model_bench.read_varactor(text)
    assert found.coupling_capacitance == pytest.approx(2e-12, rel=1e-4)
    # dQ/dV = 250 fF + 200 fF V at the diffusion level the deck set
    assert found.varactor.capacitance(0.5) == pytest.approx(350e-15, rel=1e-3)
    assert found.varactor.capacitance(1.5) == pytest.approx(550e-15, rel=1e-3)
    assert found.varactor(0.5).real == pytest.approx(50e-6, rel=1e-3)


def test_fundamental_amplitude_ignores_harmonics():
    carrier = 2.4e9
    time = np.arange(0, 40e-9, 2e-12)
    signal = 0.7 * np.cos(2 * math.pi * carrier * time + 0.3) + 0.1 * np.cos(6 * math.pi * carrier * time)
    amplitude = model_bench.fundamental_amplitude(time, signal, carrier, 10e-9, 40e-9)
    assert amplitude == pytest.approx(0.7, rel=1e-3)
    with pytest.raises(MeasureError):
        model_bench.fundamental_amplitude(time, signal, carrier, 39e-9, 40e-9)


def test_a_failing_run_raises(tmp_path):
    deck = ["Deck with an error", "R1 a 0 1k", ".control", "op", "let y = v(nosuch)", ".endc", ".end"]
    with pytest.raises(model_bench.BenchError):
        model_bench.run_deck("broken", str(tmp_path), deck)


def test_the_bench_exits_nonzero_without_its_corner(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "model_bench.py")],
                            cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
