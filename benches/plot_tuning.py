"""Tuning curves from the bands.csv of a vco bench run.

    build/venv/bin/python benches/plot_tuning.py BANDS_CSV PNG CORNER
"""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(table, picture, corner):
    with open(table) as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) != 32:
        raise SystemExit(f"{table}: {len(rows)} bands, expected 32")
    figure, axes = plt.subplots(figsize=(6, 4.5))
    for row in rows:
        axes.plot([0.3, 0.9], [float(row["f_low_ghz"]), float(row["f_high_ghz"])], color="tab:blue", linewidth=0.8)
    axes.axhspan(3.60, 3.75, color="tab:orange", alpha=0.2, label="output range 3.60 to 3.75 GHz")
    axes.set_xlabel("vtune (V), ends of the tuning window")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Oscillator bands 0 to 31, {corner} (vco bench, schematic, extracted prescaler as load)",
                   fontsize=10)
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(picture, dpi=100)


if __name__ == "__main__":
    main(*sys.argv[1:])
