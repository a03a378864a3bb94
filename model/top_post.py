"""Whole-circuit figures from the top bench's waveforms."""

import os
import sys

import numpy as np

from waves import (MeasureError, emit, envelope, first_time_above, frequency,
                   peak_to_peak, phase_lead_deg, read_wrdata, settling_time)

FINAL_WINDOW = 150e-9


def ready_swing(wave, vdd):
    """Swing of the last whole carrier cycle before READY rose, with the times of EN and READY."""
    time = wave["time"]
    en_rise = first_time_above(time, wave["ven"], vdd / 2)
    ready_rise = first_time_above(time, wave["vready"], vdd / 2, start=en_rise)
    cycle_end, cycle_swing = envelope(time, wave["vdiv"])
    before = np.nonzero(cycle_end <= ready_rise)[0]
    if before.size == 0:
        raise MeasureError("no carrier cycle ends before READY rose")
    return cycle_swing[before[-1]], en_rise, ready_rise


def measure(wave, vdd):
    time = wave["time"]
    end = time[-1]
    final = (end - FINAL_WINDOW, end)

    swing_at_ready, en_rise, ready_rise = ready_swing(wave, vdd)
    t_amp, _ = settling_time(time, wave["vdiv"], en_rise, FINAL_WINDOW)

    carrier = frequency(time, wave["vdiv"], *final)
    divided = frequency(time, wave["vi"], *final, min_cycles=3)
    common = wave["vgatecm"][(time >= final[0])]
    differential = peak_to_peak(time, wave["vgate"], *final)
    power = vdd * np.mean(wave["isupply"][time >= final[0]])

    return {
        "t_amp_us": t_amp * 1e6,
        "ready_lag_us": (ready_rise - en_rise - t_amp) * 1e6,
        "swing_at_ready_mvpp": swing_at_ready * 1e3,
        "cm_fraction": (common.max() - common.min()) / differential,
        "div_ratio": carrier / divided,
        "iq_phase_deg": phase_lead_deg(time, wave["vi"], wave["vq"], *final),
        "power_mw": power * 1e3,
        "carrier_ghz": carrier / 1e9,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise MeasureError("SIGNOFF_VDD is not set to a number") from error
    wave = read_wrdata(os.path.join(folder, "top.txt"))
    # runs made only for READY's timing stop before the final amplitude
    if float(os.environ.get("SIGNOFF_SETTLE", "1")) == 0:
        swing, en_rise, ready_rise = ready_swing(wave, vdd)
        emit("ready_after_en_us", (ready_rise - en_rise) * 1e6)
        emit("swing_at_ready_mvpp", swing * 1e3)
        return
    for name, value in measure(wave, vdd).items():
        emit(name, value)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"top: {error}")
