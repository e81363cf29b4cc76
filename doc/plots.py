"""Datasheet plots from converter runs: python3 doc/plots.py RUN_FOLDER (made by make plots)."""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import measure  # noqa: E402


def conversion(path, target):
    table = measure.read_table(path)
    time = table["time"] * 1e6
    main = table["v(xdut.outp)"] - table["v(xdut.outn)"]
    hold = table["v(xdut.hop)"] - table["v(xdut.hon)"]
    figure, axes = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    axes[0].plot(time, main, label="main OTA output")
    axes[0].plot(time, hold, label="hold OTA output", alpha=0.7)
    axes[0].set_ylabel("differential (V)")
    axes[0].legend(loc="lower right")
    axes[0].grid(alpha=0.3)
    axes[1].plot(time, table["v(xdut.q)"], label="comparator q")
    axes[1].plot(time, table["v(valid)"], label="valid")
    axes[1].set_xlabel("time (us)")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="upper left")
    axes[1].grid(alpha=0.3)
    figure.suptitle("A conversion of vin = 0.2 V at tt (residue stage extracted)")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    folder = sys.argv[1]
    conversion(os.path.join(folder, "spec/conversion/tt_vin_0.2/conversion.txt"), "doc/img/conversion_tt.png")
