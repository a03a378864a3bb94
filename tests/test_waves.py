import math

import numpy as np
import pytest

import waves


def sine(freq, amplitude, stop, step=2e-12, phase=0.0):
    time = np.arange(0.0, stop, step)
    return time, amplitude * np.sin(2 * math.pi * freq * time + phase)


def test_frequency_of_a_known_sine():
    time, signal = sine(2.43e9, 0.3, 40e-9)
    assert waves.frequency(time, signal, 5e-9, 40e-9) == pytest.approx(2.43e9, rel=1e-4)


def test_frequency_does_not_count_both_edges():
    time, signal = sine(1.2e9, 0.3, 40e-9)
    assert waves.frequency(time, signal, 0, 40e-9) < 1.3e9


def test_frequency_needs_cycles_in_the_window():
    time, signal = sine(1e9, 0.3, 10e-9)
    with pytest.raises(waves.MeasureError):
        waves.frequency(time, signal, 9e-9, 10e-9)


def test_peak_to_peak_is_twice_the_amplitude():
    time, signal = sine(2e9, 0.25, 20e-9)
    assert waves.peak_to_peak(time, signal, 5e-9, 20e-9) == pytest.approx(0.5, rel=1e-3)


def test_rising_and_falling_crossings_differ_by_half_a_period():
    time, signal = sine(1e9, 1.0, 5e-9, phase=-0.3)
    rise = waves.crossings(time, signal, edge="rise")
    fall = waves.crossings(time, signal, edge="fall")
    assert fall[0] - rise[0] == pytest.approx(0.5e-9, rel=1e-3)


def test_phase_lead_has_its_sign():
    time, i_wave = sine(1.2e9, 0.2, 20e-9)
    _, q_wave = sine(1.2e9, 0.2, 20e-9, phase=-math.pi / 2)
    assert waves.phase_lead_deg(time, i_wave, q_wave, 2e-9, 18e-9) == pytest.approx(90, abs=0.5)
    assert waves.phase_lead_deg(time, q_wave, i_wave, 2e-9, 18e-9) == pytest.approx(-90, abs=0.5)


def growing(stop=400e-9, settle=100e-9, freq=2.4e9, final=0.8):
    time = np.arange(0.0, stop, 4e-12)
    amplitude = final * np.where(time < settle, time / settle, 1.0)
    return time, amplitude * np.sin(2 * math.pi * freq * time)


def test_settling_time_of_a_ramped_envelope():
    time, signal = growing()
    # within 10% of final once the ramp passes 90%
    settle, final = waves.settling_time(time, signal, 0.0, 150e-9)
    assert settle == pytest.approx(90e-9, abs=1e-9)
    assert final == pytest.approx(1.6, rel=0.01)


def test_settling_time_counts_from_the_start():
    time, signal = growing()
    settle, _ = waves.settling_time(time, signal, 20e-9, 150e-9)
    assert settle == pytest.approx(70e-9, abs=1e-9)


def test_settling_time_fails_when_still_growing():
    time, signal = growing(settle=390e-9)
    with pytest.raises(waves.MeasureError):
        waves.settling_time(time, signal, 0.0, 150e-9)


def test_first_time_above():
    time = np.linspace(0, 10e-9, 1001)
    assert waves.first_time_above(time, time / 10e-9, 0.5) == pytest.approx(5e-9, abs=2e-11)
    with pytest.raises(waves.MeasureError):
        waves.first_time_above(time, time / 10e-9, 2.0)


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time vdiff\n0 0.1\n1e-12 0.2\n")
    data = waves.read_wrdata(path)
    assert list(data) == ["time", "vdiff"]
    assert data["vdiff"][1] == pytest.approx(0.2)


@pytest.mark.parametrize("text", ["", "time vdiff\n", "time vdiff\n0 0.1\n1e-12 oops\n",
                                  "time vdiff\n0 0.1 0.3\n", "time vdiff\n0 nan\n"])
def test_read_wrdata_refuses_bad_files(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(waves.MeasureError):
        waves.read_wrdata(path)


def test_read_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(waves.MeasureError):
        waves.read_wrdata(tmp_path / "absent.txt")


def test_emit_refuses_nan(capsys):
    with pytest.raises(waves.MeasureError):
        waves.emit("x", float("nan"))
    waves.emit("x", 1.5)
    assert capsys.readouterr().out == "x = 1.5\n"
