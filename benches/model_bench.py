"""Model bench: block figures at the run's corner, then the converter model's SNDR from them."""
import os

# One BLAS thread: the model's products are small, and threads only contend with the simulations.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import math  # noqa: E402
import re  # noqa: E402
import subprocess  # noqa: E402
import sys  # noqa: E402

import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import converter, switch_table, wiring  # noqa: E402

BOLTZMANN = 1.380649e-23
STEP_PERIOD = 2.2727e-6
# CDS stores each OTA's error one step before it is used, so slower noise cancels and the
# integration starts at half the step rate.
NOISE_START = 1 / (2 * STEP_PERIOD)
COMPARATOR_INPUT_CAPACITANCE = 0.6e-12
TIMEOUT = 1200
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run this through signoff")
    return {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names}


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None


def ports(netlist, cell):
    match = re.search(rf"^\.subckt {cell} ((?:.*\n\+.*)*.*)$", netlist, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError(f"the netlist has no {cell} subcircuit")
    return match.group(1).replace("\n+", " ").split()


def instance(name, cell, pins, nets, state):
    """Instance line with every phase held as in a state (b = +1) and the CMFB's bank A sensing."""
    on = switch_table.asserted(state, 1) | {"cm1"}
    line = [name]
    for pin in pins:
        stem = pin[:-1].rstrip("_") if pin.endswith("b") else None
        if pin in nets:
            line.append(nets[pin])
        elif stem and stem in pins:
            line.append("off" if stem in on else "on")
        else:
            line.append("on" if pin in on else "off")
    return " ".join(line + [cell])


def write_deck(folder, name, template, settings, extra=()):
    text = read_text(os.path.join(ROOT, "benches", template))
    title, body = text.split("\n", 1)
    lines = [title, f".include {settings['header']}", f".include {settings['netlist']}", *extra, body]
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return path


def start(path, folder):
    log = open(path[:-3] + ".log", "w")
    try:
        process = subprocess.Popen(["ngspice", "-b", os.path.basename(path)], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        log.close()
        raise BenchError(f"cannot start ngspice: {error.strerror}") from None
    return process, log, path


def finish(running, wanted):
    process, log, path = running
    try:
        code = process.wait(timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        process.kill()
        raise BenchError(f"{os.path.basename(path)} did not finish in {TIMEOUT} s") from None
    finally:
        log.close()
    output = read_text(log.name)
    figures = {}
    for key, value in FIGURE.findall(output):
        try:
            figures[key] = float(value)
        except ValueError:
            raise BenchError(f"{os.path.basename(path)} printed {key} = {value}, not a number") from None
    missing = [key for key in wanted if key not in figures]
    if code != 0 or missing or re.search(r"^\s*error", output, re.MULTILINE | re.IGNORECASE):
        detail = f"missing {', '.join(missing)}" if missing else f"exit status {code}"
        raise BenchError(f"{os.path.basename(path)} failed ({detail}), see {log.name}")
    return figures


def spectrum(path):
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the noise spectrum {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] < 3 or len(data) < 10 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} does not hold a frequency, input and output noise column")
    return data[:, 0], data[:, 1], data[:, 2]


def ota_noise(path, tau_ns):
    """Input-referred rms over the closed loop's single-pole band, from NOISE_START up."""
    frequency, density, _ = spectrum(path)
    corner = 1 / (2 * math.pi * tau_ns * 1e-9)
    kept = frequency >= NOISE_START
    power = density[kept] ** 2 / (1 + (frequency[kept] / corner) ** 2)
    return math.sqrt(np.trapezoid(power, frequency[kept]))


def comparator_noise(path, temperature):
    """Preamplifier output noise over its whole band referred through its low-frequency gain, with the
    kT/C of the input capacitors that each auto-zero leaves."""
    frequency, density, output = spectrum(path)
    gain = output[0] / density[0]
    if not gain > 1:
        raise BenchError(f"{path}: the preamplifier gain is {gain}")
    preamp = np.trapezoid(output ** 2, frequency) / gain ** 2
    sampled = 2 * BOLTZMANN * temperature / COMPARATOR_INPUT_CAPACITANCE
    return math.sqrt(preamp + sampled), math.sqrt(preamp)


def couplings(settings):
    """The extraction's wiring terms, or none when the netlist holds the stage's schematic."""
    netlist = read_text(settings["netlist"])
    if re.search(r"^XOTA .* ota_main\s*$", netlist, re.MULTILINE | re.IGNORECASE):
        return []
    target = os.path.join(settings["dir"], "residue_stage.spice")
    try:
        return wiring.sided(wiring.read(wiring.residue_stage_netlist(settings["netlist"], target)))
    except wiring.WiringError as error:
        raise BenchError(str(error)) from None


def main():
    settings = environment()
    folder = settings["dir"]
    corner = settings["corner"]
    if corner not in wiring.AREA_FACTOR:
        raise BenchError(f"corner {corner} has no capacitor scale in the model")
    netlist = read_text(settings["netlist"])
    comparator = f".include {os.path.join(ROOT, 'cells', 'comparator.sp')}"

    # decks
    stage_nets = {"vdda": "vdda", "vssa": "0", "outp": "outp", "outn": "outn", "hop": "hxp", "hon": "hxn"}
    stage_nets.update({net: net for net in ("vinp", "vinn", "vrefp", "vrefn", "vcm", "vcmi", "vbp", "vbpc", "vbn", "vbnc")})
    hold_nets = {"vdda": "vdda", "vssa": "0", "ghp": "ghp", "ghn": "ghn", "hop": "hop", "hon": "hon",
                 "outp": "hnetp", "outn": "hnetn", "vcm": "vcm", "vcmi": "vcmi"}
    stage = write_deck(folder, "model_stage.sp", "model_stage.sp", settings, [
        comparator,
        instance("xstage", "residue_stage", ports(netlist, "residue_stage"), stage_nets, "S2"),
        instance("xholdnet", "hold_network", ports(netlist, "hold_network"), hold_nets, "S3")])
    template = read_text(os.path.join(ROOT, "benches", "comparator.sp"))
    if ".include cells/comparator.sp\n" not in template:
        raise BenchError("benches/comparator.sp no longer includes cells/comparator.sp")
    offset_deck = os.path.join(folder, "model_comparator.sp")
    title, body = template.replace(".include cells/comparator.sp\n", comparator + "\n").split("\n", 1)
    with open(offset_deck, "w") as handle:
        handle.write("\n".join([title, f".include {settings['header']}", f".include {settings['netlist']}", body]))
    noise = write_deck(folder, "model_noise.sp", "model_noise.sp", settings)

    # simulations, two at a time
    running = []
    try:
        running += [start(stage, folder), start(offset_deck, folder)]
        block = finish(running[0], ("main_gain_db", "hold_gain_db", "main_offset_mv", "hold_offset_mv",
                                    "main_tau_ns", "hold_tau_ns"))
        running.append(start(noise, folder))
        search = finish(running[1], ("trip_mv", "outside_range"))
        # The search reports a trip point outside its +-0.5 mV range as its end, which is no measure.
        if search["outside_range"] != 0:
            raise BenchError("the comparator's trip point is outside the search range, see model_comparator.log")
        block["comparator_offset_mv"] = search["trip_mv"]
        finish(running[2], ("noise_done",))
    finally:
        for process, log, _ in running:
            if process.poll() is None:
                process.kill()
                process.wait()
            log.close()

    temperature = float(settings["temp"]) + converter.KELVIN
    main_noise = ota_noise(os.path.join(folder, "main_noise.txt"), block["main_tau_ns"])
    hold_noise = ota_noise(os.path.join(folder, "hold_noise.txt"), block["hold_tau_ns"])
    comparator_total, preamp = comparator_noise(os.path.join(folder, "preamp_noise.txt"), temperature)

    wires = couplings(settings)
    parameters = converter.Parameters(
        temperature_c=float(settings["temp"]), main_gain_db=block["main_gain_db"],
        main_offset_mv=block["main_offset_mv"], main_tau_ns=block["main_tau_ns"], main_noise_uv=main_noise * 1e6,
        hold_gain_db=block["hold_gain_db"], hold_offset_mv=block["hold_offset_mv"],
        hold_tau_ns=block["hold_tau_ns"], hold_noise_uv=hold_noise * 1e6,
        comparator_offset_mv=block["comparator_offset_mv"], comparator_noise_uv=comparator_total * 1e6)

    for name in ("main_gain_db", "main_offset_mv", "main_tau_ns", "hold_gain_db", "hold_offset_mv", "hold_tau_ns",
                 "comparator_offset_mv", "temperature_c", "settle_ns", "mismatch_percent"):
        print(f"{name} = {getattr(parameters, name):.6g}")
    print(f"main_noise_uv_estimate = {parameters.main_noise_uv:.4g}")
    print(f"hold_noise_uv_estimate = {parameters.hold_noise_uv:.4g}")
    print(f"preamp_noise_uv_estimate = {preamp * 1e6:.4g}")
    print(f"comparator_noise_uv_estimate = {parameters.comparator_noise_uv:.4g}")
    print(f"wiring_capacitors = {len(wires)}")

    worst, found = converter.worst_sndr(parameters, wires, corner)
    print(f"sndr_best_db = {max(found):.3f}")
    print(f"sndr_worst_draw = {int(np.argmin(found))}")
    print(f"sndr_db = {worst:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, converter.ParameterError) as error:
        sys.exit(f"model bench: {error}")
