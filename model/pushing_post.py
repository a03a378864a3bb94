"""Supply pushing from the pushing bench's two runs."""

import os
import sys

from waves import MeasureError, emit, frequency, read_wrdata

STEP = 0.05
# the carrier has settled in this window at tt, ss_cold and ff_hot; at ss_cold it still falls at 170 ns
WINDOW = (300e-9, 400e-9)
# an earlier window: the pushing read there must agree with the settled one
CHECK = (200e-9, 250e-9)


def pushing_between(waves, start, stop):
    """Frequencies at VDD - 50 mV and VDD + 50 mV between start and stop, and the pushing in MHz/V."""
    low = frequency(waves["-0.05"]["time"], waves["-0.05"]["vgate"], start, stop)
    high = frequency(waves["0.05"]["time"], waves["0.05"]["vgate"], start, stop)
    return low, high, abs(high - low) / (2 * STEP) / 1e6


def measure(folder):
    """Frequencies and pushing in the settled window, and the pushing's change from the earlier
    window as a share of it."""
    waves = {step: read_wrdata(os.path.join(folder, f"pushing_{step}.txt")) for step in ("-0.05", "0.05")}
    low, high, pushing = pushing_between(waves, *WINDOW)
    early = pushing_between(waves, *CHECK)[2]
    if pushing == 0:
        raise MeasureError("no pushing in the settled window, so its settling share is undefined")
    return low, high, pushing, early, abs(early - pushing) / pushing


def main():
    low, high, pushing, early, share = measure(os.environ.get("SIGNOFF_DIR", "."))
    print(f"low supply {low / 1e9:.6f} GHz, high supply {high / 1e9:.6f} GHz, 300 to 400 ns")
    print(f"pushing {early:.2f} MHz/V at 200 to 250 ns, {pushing:.2f} MHz/V at 300 to 400 ns")
    emit("mhz_per_v", pushing)
    emit("settle_share", share)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"pushing: {error}")
