"""Datasheet plots from runs of the conversion, ota_dc and model benches at tt (made by make plots)."""
import os
import re
import sys

import matplotlib
import numpy as np

PERIOD = 2.2727e-6
RATE = 1 / (44 * PERIOD)

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import measure  # noqa: E402
from model import converter, wiring  # noqa: E402
from model import switch_table as table  # noqa: E402

# phases drawn in the timing diagram, grouped by network
TIMING_ROWS = [
    ("main", ["bin", "t4x", "b4p", "b4n", "t1x", "b1h", "b1o", "b2o", "tpg", "bph", "rg", "b4pp", "b4pn", "xz"]),
    ("hold", ["h1t", "h2t", "h1b", "h2b", "hps"]),
    ("comparator", ["az", "trk", "lat"]),
]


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


def block_power(conversion_path, ota_log, target, supply=1.2):
    """Supply power of the OTAs and the bias from ota_dc, and of the rest (comparator, phase drivers)
    as what the conversion draws beyond them, averaged over its 44 periods."""
    table_ = measure.read_table(conversion_path)
    found = measure.words(table_, supply)
    if len(found) != 1:
        raise measure.MeasureError(f"{conversion_path}: {len(found)} words, one expected")
    end = found[-1][0]
    total = measure.average_power(table_, supply, end - 44 * PERIOD, end) * 1e6
    with open(ota_log) as handle:
        figures = dict(line.split(" = ", 1) for line in handle.read().splitlines() if re.match(r"^\w+ = ", line))
    try:
        blocks = {"main OTA": float(figures["main_supply_ua"]) * supply,
                  "hold OTA": float(figures["hold_supply_ua"]) * supply,
                  "bias (1 uA bench current included)": float(figures["bias_supply_ua"]) * supply}
    except (KeyError, ValueError) as error:
        raise measure.MeasureError(f"{ota_log}: no figure {error}") from None
    blocks["comparator and phase drivers (rest)"] = total - sum(blocks.values())
    figure, axis = plt.subplots(figsize=(7, 3))
    names = list(blocks)
    axis.barh(names, [blocks[name] for name in names], color=["C0", "C1", "C2", "C3"])
    for position, name in enumerate(names):
        axis.text(blocks[name] + 0.2, position, f"{blocks[name]:.2f} uW", va="center", fontsize=8)
    axis.invert_yaxis()
    axis.set_xlabel("supply power at tt, 10 kS/s (uW)")
    axis.set_xlim(0, max(blocks.values()) * 1.3)
    axis.set_title(f"Analog power by block, {total:.2f} uW in all")
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    return total, blocks


def model_run(folder):
    """Parameters and wiring terms of one model bench run (RUN/spec/model/CORNER)."""
    with open(os.path.join(folder, "command.log")) as handle:
        printed = dict(line.split(" = ", 1) for line in handle.read().splitlines() if re.match(r"^\w+ = ", line))
    names = {"temperature_c", "main_gain_db", "main_offset_mv", "main_tau_ns", "hold_gain_db", "hold_offset_mv",
             "hold_tau_ns", "comparator_offset_mv", "settle_ns", "mismatch_percent"}
    values = {name: printed[name] for name in names if name in printed}
    for block in ("main", "hold", "comparator"):
        if f"{block}_noise_uv_estimate" in printed:
            values[f"{block}_noise_uv"] = printed[f"{block}_noise_uv_estimate"]
    parameters = converter.Parameters.from_mapping(values)
    couplings = wiring.sided(wiring.read(os.path.join(folder, "residue_stage.spice")))
    return parameters, couplings, float(printed["sndr_worst_draw"])


def spectrum(folder, target, corner="tt"):
    """Spectrum of the -1 dBFS sine in the model's worst draw, noise included."""
    parameters, couplings, draw = model_run(folder)
    scales, generator = converter.mismatch(int(draw), parameters.mismatch_percent / 100)
    steps = converter.Steps(converter.build_stage(parameters, couplings, corner, scales), parameters)
    codes, _ = converter.run(steps, converter.sine(), generator, converter.warm_start(steps))
    record = converter.volts(codes)
    found = converter.sndr_db(record)
    power = np.abs(np.fft.rfft(record)) ** 2
    power_db = 10 * np.log10(np.maximum(power / power.max(), 1e-20))
    frequency = np.arange(len(power)) * RATE / len(record)
    figure, axis = plt.subplots(figsize=(8, 3.5))
    axis.plot(frequency[1:] / 1e3, power_db[1:], linewidth=0.6)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dB relative to the signal")
    axis.set_ylim(-120, 5)
    axis.set_xlim(0, RATE / 2e3)
    axis.grid(alpha=0.3)
    axis.set_title(f"Model, {corner}, draw {int(draw)}: -1 dBFS sine at 998.5 Hz, 4096 samples, SNDR {found:.2f} dB")
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    return found


def linearity(folder, target, corner="tt", per_code=64):
    """Transfer, DNL and INL of a fine noise-free ramp through the model's worst draw."""
    parameters, couplings, draw = model_run(folder)
    scales, _ = converter.mismatch(int(draw), parameters.mismatch_percent / 100)
    steps = converter.Steps(converter.build_stage(parameters, couplings, corner, scales), parameters, noise=False)
    ramp = np.linspace(-0.5, 0.5, 1024 * per_code, endpoint=False) + 0.5 / (1024 * per_code)
    codes, _ = converter.run(steps, ramp, None, converter.warm_start(steps))
    counts = np.bincount(codes, minlength=1024)[1:-1]
    dnl = counts / per_code - 1
    inl = np.cumsum(dnl)
    inl -= np.linspace(inl[0], inl[-1], len(inl))
    figure, axes = plt.subplots(3, 1, figsize=(8, 6.5), sharex=False)
    axes[0].plot(ramp, codes, linewidth=0.8)
    axes[0].set_xlabel("differential input (V)")
    axes[0].set_ylabel("code")
    axes[1].plot(np.arange(1, 1023), dnl, linewidth=0.6)
    axes[1].set_ylabel("DNL (LSB)")
    axes[2].plot(np.arange(1, 1023), inl, linewidth=0.6)
    axes[2].set_ylabel("INL (LSB)")
    axes[2].set_xlabel("code")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle(f"Model, {corner}, draw {int(draw)}, no noise: {per_code} inputs a code; "
                    f"DNL {dnl.min():+.2f}/{dnl.max():+.2f}, INL {inl.min():+.2f}/{inl.max():+.2f} LSB")
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    return dnl, inl


def conversion_states():
    states = list(table.SAMPLING)
    for cycle in range(10):
        states += list(table.LAST_CYCLE if cycle == 9 else table.BIT_CYCLE)
    return states + ["P1"]


def timing(target, decisions=(1, -1, 1, 1, -1, 1, -1, -1, 1, 1)):
    """Clock, phases and outputs over one conversion and the next P1, for a made-up set of decisions."""
    states = conversion_states()
    held = [1] * 4
    for decision in decisions:
        held += [decision] * 4
    held.append(1)
    rows = [(group, name) for group, names in TIMING_ROWS for name in names]
    figure, axis = plt.subplots(figsize=(10, 6.2))
    level = 0
    labels = []
    for group, name in reversed(rows):
        wave = [1 if name in table.asserted(state, decision) else 0 for state, decision in zip(states, held)]
        axis.step(range(len(wave) + 1), [level + 0.7 * value for value in wave + wave[-1:]], where="post",
                  color={"main": "C0", "hold": "C1", "comparator": "C2"}[group], linewidth=1)
        labels.append((level + 0.35, name))
        level += 1
    valid = [1 if index == len(states) - 1 else 0 for index in range(len(states))]
    axis.step(range(len(valid) + 1), [level + 0.7 * value for value in valid + valid[-1:]], where="post",
              color="k", linewidth=1)
    labels.append((level + 0.35, "valid"))
    level += 1
    clock = [level + 0.7 * ((step % 2) == 0) for step in range(2 * len(states) + 1)]
    axis.step([step / 2 for step in range(len(clock))], clock, where="post", color="k", linewidth=0.8)
    labels.append((level + 0.35, "clk"))
    axis.set_yticks([position for position, _ in labels], [name for _, name in labels], fontsize=7)
    axis.set_xticks([index + 0.5 for index in range(len(states))], states, fontsize=6)
    for index in range(0, len(states) + 1, 4):
        axis.axvline(index, color="0.8", linewidth=0.6, zorder=0)
    axis.set_xlim(0, len(states))
    axis.set_xlabel("clock period (2.273 us each); b4p, b4n, b4pp and b4pn follow the registered decision")
    axis.set_title("Phases of one conversion and the next P1")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("plots: python3 doc/plots.py CONVERSION_RUN OTA_DC_RUN MODEL_RUN (signoff sim output folders at tt)")
    conversion_run, ota_run, model_folder = sys.argv[1:]
    try:
        timing("doc/img/timing.png")
        trace = os.path.join(conversion_run, "spec/conversion/tt_vin_0.2/conversion.txt")
        conversion(trace, "doc/img/conversion_tt.png")
        total, blocks = block_power(trace, os.path.join(ota_run, "spec/ota_dc/tt/run.log"), "doc/img/power.png")
        print(f"power: {total:.3f} uW in all, " + ", ".join(f"{name} {value:.3f}" for name, value in blocks.items()))
        model_folder = os.path.join(model_folder, "spec/model/tt")
        print(f"spectrum: SNDR {spectrum(model_folder, 'doc/img/spectrum.png'):.3f} dB")
        dnl, inl = linearity(model_folder, "doc/img/linearity.png")
        print(f"linearity: DNL {dnl.min():+.3f} to {dnl.max():+.3f} LSB, INL {inl.min():+.3f} to {inl.max():+.3f} LSB")
    except (OSError, KeyError, ValueError, measure.MeasureError, wiring.WiringError) as error:
        sys.exit(f"plots: {error}")
