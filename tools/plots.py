#!/usr/bin/env python3
"""Datasheet plots from the last signoff run."""
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import thd_post  # noqa: E402


def thd_plot(run_folder, target):
    record = thd_post.read_record(pathlib.Path(run_folder) / thd_post.RECORD)
    held = record["vout_end"]
    spectrum = thd_post.amplitudes(held)
    fundamental = spectrum[thd_post.TONE_BIN]
    dbc = [20 * math.log10(max(value, 1e-12) / fundamental) for value in spectrum]
    result = thd_post.analyse(held)

    # draw the held record and its spectrum
    figure, (time_axis, spectrum_axis) = plt.subplots(1, 2, figsize=(9, 3.2))
    time_axis.plot([index * 0.5 for index in range(len(held))], [1000 * value for value in held], "o-", markersize=3)
    time_axis.set_xlabel("time (us)")
    time_axis.set_ylabel("held outp - outn (mV)")
    time_axis.set_title("64 held samples, 218.75 kHz tone")
    spectrum_axis.bar(range(len(dbc)), [value + 140 for value in dbc], bottom=-140, width=0.6)
    for harmonic in thd_post.HARMONICS:
        spectrum_axis.axvline(thd_post.folded_bin(harmonic), color="tab:red", alpha=0.25, linewidth=3)
    spectrum_axis.set_ylim(-140, 5)
    spectrum_axis.set_xlabel("bin (2 MS/s / 64)")
    spectrum_axis.set_ylabel("dBc")
    spectrum_axis.set_title(f"THD {result['thd']:.1f} dBc (harmonic bins shaded)")
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    print(f"plots: wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py THD_RUN_FOLDER TARGET.png")
    thd_plot(*sys.argv[1:])
