import math

import numpy as np
import pytest

import stress
import waves
from wavefiles import write

FREQ = 2.43e9
STEP = 10e-12


def quiet_wave(stop=20e-9, step=STEP):
    """Every node of the tables at a safe DC level, sampled like the bench's raw output."""
    time = np.arange(0.0, stop, step)
    wave = {"time": time}
    for node in stress.nodes():
        wave[f"v({node})"] = np.full(time.size, 0.9)
    wave["v(vdd)"] = np.full(time.size, 1.8)
    return wave


def sine(time, offset, amplitude, phase=0.3):
    return offset + amplitude * np.sin(2 * math.pi * FREQ * time + phase)


def test_quiet_circuit_has_its_known_margin():
    wave = quiet_wave()
    margin, *_ = stress.margins(wave)[0]
    # core gate 0.9 V under a 1.8 V drain, and every source on ground at 0.9 V
    assert margin == pytest.approx(1.98 - 0.9, abs=1e-9)


def test_gate_swing_against_the_drain_to_a_millivolt():
    wave = quiet_wave()
    time = wave["time"]
    wave["v(vdd)"] = np.full(time.size, 1.98)
    wave["v(xdut.sp)"] = np.full(time.size, 0.2)
    wave["v(xdut.gp)"] = sine(time, 1.1, 0.9)
    # gate down to 0.2 V under 1.98 V: 1.78 V gate to drain; up to 2.0 V over 0.2 V: 1.8 V gate to source
    margin, device, pair, _, worst = stress.margins(wave)[0]
    assert (device, pair) == ("core M1", "gate-source")
    assert worst == pytest.approx(1.8, abs=1e-3)
    assert margin == pytest.approx(0.18, abs=1e-3)


def test_overstress_gives_a_negative_margin():
    wave = quiet_wave()
    time = wave["time"]
    wave["v(vdd)"] = np.full(time.size, 1.98)
    wave["v(xdut.gn)"] = sine(time, 1.1, 1.8)
    margin, device, pair, _, worst = stress.margins(wave)[0]
    assert (device, pair) == ("core M2", "gate-drain")
    assert worst == pytest.approx(1.98 + 0.7, abs=1e-3)
    assert margin == pytest.approx(-0.7, abs=1e-3)


CASES = [(device, first, second) for device, terminals in stress.DEVICES.items()
         for first, second in stress.distinct_pairs(terminals)]


@pytest.mark.parametrize("device, first, second", CASES)
def test_worst_pair_is_found_whichever_device_holds_it(device, first, second):
    wave = quiet_wave()
    time = wave["time"]
    terminals = stress.DEVICES[device]
    # the two terminals swing in antiphase, so only a device that holds both sees 2 V across
    wave[f"v({terminals[first]})"] = sine(time, 0.9, 1.0)
    wave[f"v({terminals[second]})"] = sine(time, 0.9, -1.0)
    pairs = [entry for entry in stress.margins(wave) if entry[2] != "forward"]
    margin, found, pair, _, worst = pairs[0]
    assert (found, pair) == (device, f"{first}-{second}")
    assert worst == pytest.approx(2.0, abs=1e-3)
    assert margin == pytest.approx(-0.02, abs=1e-3)
    assert pairs[1][4] < 1.9


@pytest.mark.parametrize("order", ["first", "second"])
def test_unequal_devices_in_both_orders(order):
    wave = quiet_wave()
    time = wave["time"]
    wave["v(vdd)"] = np.full(time.size, 1.8)
    wave["v(xdut.xbuf.tail)"] = np.full(time.size, 0.3)
    small, large = (0.6, 0.8) if order == "first" else (0.8, 0.6)
    wave["v(xdut.dn)"] = sine(time, 1.5, small)
    wave["v(xdut.dp)"] = sine(time, 1.5, large)
    worst = [entry for entry in stress.margins(wave) if entry[1].startswith("buffer")][0]
    expected = "buffer M2" if large == 0.8 else "buffer M1"
    assert worst[1] == expected
    assert worst[2] == "drain-source"
    assert worst[4] == pytest.approx(1.5 + 0.8 - 0.3, abs=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_pair_voltage_counts_both_polarities(sign):
    wave = quiet_wave()
    time = wave["time"]
    wave["v(xdut.xbank.ap1)"] = np.full(time.size, 0.9 + sign * 1.3)
    wave["v(xdut.xbank.an1)"] = np.full(time.size, 0.9)
    wave["v(b1)"] = np.full(time.size, 0.9)
    entries = [entry for entry in stress.margins(wave) if entry[1] == "bank switch 1"]
    assert entries[0][2] in ("gate-drain", "drain-source")
    assert entries[0][4] == pytest.approx(1.3, abs=1e-6)


def test_forward_biased_junction():
    wave = quiet_wave()
    time = wave["time"]
    wave["v(vdd)"] = np.full(time.size, 1.5)
    wave["v(xdut.xvar.varn)"] = sine(time, 0.4, 0.85)
    margin, junction, what, _, worst = stress.margins(wave)[0]
    assert (junction, what) == ("varactor N diffusion", "forward")
    assert worst == pytest.approx(0.45, abs=1e-3)
    assert margin == pytest.approx(0.3 - 0.45, abs=1e-3)


def test_core_source_above_the_supply_forward_biases_its_well():
    wave = quiet_wave()
    time = wave["time"]
    wave["v(xdut.sp)"] = np.where(time > 10e-9, 2.25, 0.9)
    entries = [entry for entry in stress.margins(wave) if entry[2] == "forward"]
    assert entries[0][1].startswith("core M1")
    assert entries[0][4] == pytest.approx(0.45, abs=1e-6)


def test_stress_before_start_is_left_out():
    wave = quiet_wave()
    time = wave["time"]
    wave["v(xdut.gp)"] = np.where(time < 5e-9, -1.5, 0.9)
    early = stress.margins(wave)[0]
    late = stress.margins(wave, start=6e-9)[0]
    assert early[0] == pytest.approx(1.98 - 3.3, abs=1e-6)
    assert late[0] == pytest.approx(1.98 - 0.9, abs=1e-6)


def test_least_margin_reads_a_file(tmp_path):
    wave = quiet_wave(stop=5e-9)
    wave["v(xdut.dp)"] = np.full(wave["time"].size, -0.5)
    write(tmp_path / "stress.txt", wave)
    margin, junction, *_ = stress.least_margin(tmp_path / "stress.txt")
    assert junction == "buffer M2 drain"
    assert margin == pytest.approx(-0.2, abs=1e-6)


def test_missing_node_column_fails(tmp_path):
    wave = quiet_wave(stop=5e-9)
    del wave["v(xdut.xbank.an2)"]
    write(tmp_path / "stress.txt", wave)
    with pytest.raises(waves.MeasureError):
        stress.least_margin(tmp_path / "stress.txt")


def test_garbled_file_fails(tmp_path):
    wave = quiet_wave(stop=5e-9)
    write(tmp_path / "stress.txt", wave)
    lines = (tmp_path / "stress.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "stress.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(waves.MeasureError):
        stress.least_margin(tmp_path / "stress.txt")


def test_truncated_file_fails(tmp_path):
    write(tmp_path / "stress.txt", quiet_wave(stop=5e-9))
    text = (tmp_path / "stress.txt").read_text()
    (tmp_path / "stress.txt").write_text(text[: len(text) // 2].rsplit(" ", 1)[0] + "\n")
    with pytest.raises(waves.MeasureError):
        stress.least_margin(tmp_path / "stress.txt")


def test_no_samples_after_start_fails():
    with pytest.raises(waves.MeasureError):
        stress.margins(quiet_wave(stop=5e-9), start=6e-9)


def test_peak_between_samples_is_refined():
    wave = quiet_wave(stop=0.4e-9, step=20e-12)
    time = wave["time"]
    # the gate's crest falls 5 ps from a sample, 2.6 mV above it
    crest = 0.205e-9
    wave["v(xdut.gp)"] = 1.1 + 0.9 * np.cos(2 * math.pi * FREQ * (time - crest))
    wave["v(xdut.sp)"] = np.zeros(time.size)
    margin, device, pair, when, worst = stress.margins(wave)[0]
    assert (device, pair) == ("core M1", "gate-source")
    assert worst == pytest.approx(2.0, abs=1e-3)
    assert when == pytest.approx(0.2e-9, abs=21e-12)
