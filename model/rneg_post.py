"""Negative resistance over tank loss from the rneg bench's impedances."""

import os
import sys

import numpy as np

from waves import MeasureError, emit, read_wrdata

CODES = range(8)
LEVELS = ("0.2", "1.6")


def resonances(freq, core_re, core_im, branch_re, branch_im):
    """Ratio -Re(core)/Re(branch) at each zero of the summed reactance, with its frequency."""
    reactance = core_im + branch_im
    found = []
    for index in np.nonzero(np.sign(reactance[:-1]) != np.sign(reactance[1:]))[0]:
        fraction = reactance[index] / (reactance[index] - reactance[index + 1])

        def at(values):
            return values[index] + fraction * (values[index + 1] - values[index])

        loss = at(branch_re)
        if loss <= 0:
            raise MeasureError("the coil branch shows no loss")
        found.append((at(freq), -at(core_re) / loss))
    return found


def worst_mode(freq, core_re, core_im, branch_re, branch_im, required=True):
    """The resonance with the highest ratio, the one that would grow first."""
    found = resonances(freq, core_re, core_im, branch_re, branch_im)
    if found:
        return max(found, key=lambda item: item[1])
    if required:
        raise MeasureError("no resonance in the sweep")
    # no zero of the reactance: take the nearest approach instead
    index = int(np.argmin(np.abs(core_im + branch_im)))
    return freq[index], -core_re[index] / branch_re[index]


def measure(folder):
    figures = {"dm": [], "nole": [], "cm": []}
    for code in CODES:
        for level in LEVELS:
            for mode in ("dm", "cm"):
                data = read_wrdata(os.path.join(folder, f"rneg_{mode}_{code}_{level}.txt"))
                freq = data["frequency"]
                branch = (data["zb_re"], data["zb_im"])
                with_le = worst_mode(freq, data["za_re"], data["za_im"], *branch, required=mode == "dm")
                if mode == "dm":
                    without_le = worst_mode(freq, data["zc_re"], data["zc_im"], *branch)
                    figures["dm"].append((code, level, *with_le))
                    figures["nole"].append((code, level, *without_le))
                else:
                    figures["cm"].append((code, level, *with_le))
    return figures


def main():
    figures = measure(os.environ.get("SIGNOFF_DIR", "."))
    for name, rows in figures.items():
        for code, level, freq, ratio in rows:
            print(f"{name} code {code} vtune {level}: {freq / 1e9:.3f} GHz ratio {ratio:.2f}")
    emit("ratio_min", min(row[3] for row in figures["dm"]))
    emit("ratio_min_nole", min(row[3] for row in figures["nole"]))
    emit("ratio_cm_max", max(row[3] for row in figures["cm"]))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"rneg: {error}")
