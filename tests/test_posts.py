import math

import numpy as np
import pytest

import pushing_post
import rneg_post
import tune_post
import waves


def write_wave(path, names, columns):
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def write_tune(folder, bands, swings=None):
    time = np.arange(70e-9, 90e-9, 4e-12)
    for code, (low, high) in bands.items():
        for level, freq in (("0.2", high), ("1.6", low)):
            swing = (swings or {}).get((code, level), 1.0)
            signal = swing / 2 * np.sin(2 * math.pi * freq * time + 0.1)
            write_wave(folder / f"tune_{code}_{level}.txt", ["time", "vdiff"], [time, signal])


def even_bands(top=2.66e9, step=0.02, width=0.028):
    return {code: (top * (1 - step) ** code * (1 - width), top * (1 - step) ** code) for code in range(8)}


def test_tune_range_and_overlap(tmp_path):
    bands = even_bands()
    write_tune(tmp_path, bands)
    found, swing = tune_post.measure(tmp_path)
    assert found[0][1] == pytest.approx(2.66e9, rel=1e-4)
    assert found[7][0] == pytest.approx(bands[7][0], rel=1e-4)
    overlap = min(tune_post.overlaps(found))
    expected = min(bands[code + 1][1] - bands[code][0] for code in range(7))
    assert overlap == pytest.approx(expected, rel=1e-3)
    assert overlap > 0
    assert swing == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("gap_at", [1, 5])
def test_tune_finds_a_gap_wherever_it_is(tmp_path, gap_at):
    bands = even_bands()
    low, high = bands[gap_at]
    bands[gap_at] = (low * 1.03, high * 1.03)
    write_tune(tmp_path, bands)
    found, _ = tune_post.measure(tmp_path)
    assert min(tune_post.overlaps(found)) < 0


# Bands in GHz with code 0 the lowest, the reverse of the design's order. Adjacent overlaps are
# 10, 15, 6, 9, 12, 8 and 10 MHz, so the least is 6 MHz between codes 2 and 3.
REVERSED_BANDS = {0: (2.300e9, 2.360e9), 1: (2.350e9, 2.410e9), 2: (2.395e9, 2.455e9),
                  3: (2.449e9, 2.509e9), 4: (2.500e9, 2.560e9), 5: (2.548e9, 2.608e9),
                  6: (2.600e9, 2.660e9), 7: (2.650e9, 2.710e9)}


def test_tune_overlap_with_bands_in_reversed_code_order(tmp_path):
    write_tune(tmp_path, REVERSED_BANDS)
    found, _ = tune_post.measure(tmp_path)
    assert min(tune_post.overlaps(found)) == pytest.approx(6e6, abs=0.2e6)
    assert sorted(tune_post.overlaps(found)) == pytest.approx(
        [6e6, 8e6, 9e6, 10e6, 10e6, 12e6, 15e6], abs=0.2e6)


def test_tune_gap_in_a_shuffled_bank(tmp_path):
    # codes 5 and 2 swap places in frequency, and the band above code 6 starts 4 MHz above its top
    bands = dict(REVERSED_BANDS)
    bands[2], bands[5] = REVERSED_BANDS[5], REVERSED_BANDS[2]
    bands[7] = (2.664e9, 2.724e9)
    write_tune(tmp_path, bands)
    found, _ = tune_post.measure(tmp_path)
    assert min(tune_post.overlaps(found)) == pytest.approx(-4e6, abs=0.2e6)


@pytest.mark.parametrize("where", [(0, "0.2"), (7, "1.6")])
def test_tune_swing_is_the_least(tmp_path, where):
    write_tune(tmp_path, even_bands(), swings={where: 0.45})
    _, swing = tune_post.measure(tmp_path)
    assert swing == pytest.approx(0.45, rel=1e-3)


def test_tune_fails_on_a_missing_run(tmp_path):
    write_tune(tmp_path, even_bands())
    (tmp_path / "tune_3_1.6.txt").unlink()
    with pytest.raises(waves.MeasureError):
        tune_post.measure(tmp_path)


def impedances(freq, r_neg, c_core, r_coil, l_coil):
    omega = 2 * math.pi * freq
    return -r_neg + 0 * freq, -1 / (omega * c_core), r_coil + 0 * freq, omega * l_coil


def test_rneg_ratio_and_resonance():
    freq = np.logspace(np.log10(0.3e9), np.log10(10e9), 1400)
    core_re, core_im, coil_re, coil_im = impedances(freq, 120.0, 0.2e-12, 30.0, 20e-9)
    f0, ratio, strict = rneg_post.worst_mode(freq, core_re, core_im, coil_re, coil_im)
    assert f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(20e-9 * 0.2e-12)), rel=1e-3)
    assert ratio == pytest.approx(4.0, rel=1e-3)
    assert strict is None


def test_rneg_positive_resistance_gives_a_negative_ratio():
    freq = np.logspace(np.log10(0.3e9), np.log10(10e9), 1400)
    core_re, core_im, coil_re, coil_im = impedances(freq, -60.0, 0.2e-12, 30.0, 20e-9)
    assert rneg_post.worst_mode(freq, core_re, core_im, coil_re, coil_im)[1] == pytest.approx(-2.0, rel=1e-3)


def write_rneg(folder, dm_ratio, cm_ratio):
    freq = np.logspace(np.log10(0.3e9), np.log10(10e9), 1400)
    names = ["frequency", "za_re", "za_im", "zc_re", "zc_im", "zb_re", "zb_im", "zp_re", "zp_im"]
    for code in range(8):
        for level in ("0.2", "1.6"):
            for mode, ratios in (("dm", dm_ratio), ("cm", cm_ratio)):
                ratio = ratios.get((code, level), ratios["else"])
                core_re, core_im, coil_re, coil_im = impedances(freq, 30.0 * ratio, 0.2e-12, 30.0, 20e-9)
                write_wave(folder / f"rneg_{mode}_{code}_{level}.txt", names,
                           [freq, core_re, core_im, core_re * 0.9, core_im, coil_re, coil_im, 0 * freq, core_im])


@pytest.mark.parametrize("where", [(0, "0.2"), (7, "1.6")])
def test_rneg_picks_the_worst_of_each_mode(tmp_path, where):
    write_rneg(tmp_path, {where: 3.1, "else": 4.5}, {where: 0.4, "else": -1.0})
    figures = rneg_post.measure(tmp_path)
    assert min(row[3] for row in figures["dm"]) == pytest.approx(3.1, rel=1e-3)
    assert min(row[3] for row in figures["nole"]) == pytest.approx(3.1 * 0.9, rel=1e-3)
    assert max(row[3] for row in figures["cm"]) == pytest.approx(0.4, rel=1e-3)


def test_rneg_without_a_resonance_fails():
    freq = np.logspace(np.log10(0.3e9), np.log10(1e9), 100)
    core_re, core_im, coil_re, coil_im = impedances(freq, 120.0, 0.2e-12, 30.0, 20e-9)
    with pytest.raises(waves.MeasureError):
        rneg_post.worst_mode(freq, core_re, core_im, coil_re, coil_im)


PUSHING_TIME = np.arange(195e-9, 400e-9, 5e-12)


def write_pushing(folder, low_supply, high_supply, skip=None, drift=(0.0, 0.0), tau=28e-9):
    """Both runs' gate voltage. Each carrier falls by drift[i] * exp(-(t - 150 ns) / tau) Hz onto
    its settled frequency, an exponential stand-in for the fall seen at ss_cold."""
    time = PUSHING_TIME
    for step, freq, fall in (("-0.05", low_supply, drift[0]), ("0.05", high_supply, drift[1])):
        if step != skip:
            cycles = freq * time - fall * tau * np.exp(-(time - 150e-9) / tau)
            write_wave(folder / f"pushing_{step}.txt", ["time", "vgate"],
                       [time, 0.8 * np.sin(2 * math.pi * cycles + 0.4)])


@pytest.mark.parametrize("low, high", [(2.400e9, 2.403e9), (2.403e9, 2.400e9)])
def test_pushing_in_both_directions(tmp_path, low, high):
    # 3 MHz over the 100 mV between the two supplies is 30 MHz/V
    write_pushing(tmp_path, low, high)
    low_found, high_found, pushing, early, share = pushing_post.measure(tmp_path)
    assert (low_found, high_found) == pytest.approx((low, high), rel=1e-5)
    assert pushing == pytest.approx(30.0, abs=0.5)
    assert share < 0.01


def test_pushing_settling_as_at_ss_cold_is_within_the_share(tmp_path):
    # the carrier falls 1.6 MHz more at the lower supply than 0.95 MHz at the upper, with 28 ns
    write_pushing(tmp_path, 2.35289e9, 2.35521e9, drift=(1.6e6, 0.95e6))
    low_found, high_found, pushing, early, share = pushing_post.measure(tmp_path)
    assert pushing == pytest.approx(23.2, abs=0.3)
    assert early < pushing
    assert 0.01 < share < 0.05


def test_pushing_still_settling_exceeds_the_share(tmp_path):
    # the same fall with 60 ns: the early window reads about 7% low
    write_pushing(tmp_path, 2.35289e9, 2.35521e9, drift=(1.6e6, 0.95e6), tau=60e-9)
    share = pushing_post.measure(tmp_path)[4]
    assert share > 0.05


def test_pushing_without_a_difference_fails(tmp_path):
    write_pushing(tmp_path, 2.400e9, 2.400e9)
    with pytest.raises(waves.MeasureError):
        pushing_post.measure(tmp_path)


def test_pushing_fails_on_a_missing_run(tmp_path):
    write_pushing(tmp_path, 2.400e9, 2.403e9, skip="0.05")
    with pytest.raises(waves.MeasureError):
        pushing_post.measure(tmp_path)


def test_pushing_fails_on_a_missing_column(tmp_path):
    time = PUSHING_TIME
    for step in ("-0.05", "0.05"):
        write_wave(tmp_path / f"pushing_{step}.txt", ["time", "vout"], [time, np.sin(2 * math.pi * 2.4e9 * time)])
    with pytest.raises(waves.MeasureError):
        pushing_post.measure(tmp_path)


def test_pushing_fails_with_too_few_cycles_in_the_window(tmp_path):
    # a run that stopped at 302 ns holds the early window but under six crossings of the settled one
    time = np.arange(195e-9, 302e-9, 5e-12)
    for step in ("-0.05", "0.05"):
        write_wave(tmp_path / f"pushing_{step}.txt", ["time", "vgate"], [time, np.sin(2 * math.pi * 2.4e9 * time)])
    with pytest.raises(waves.MeasureError):
        pushing_post.measure(tmp_path)
