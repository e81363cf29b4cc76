"""Codes, code error and supply power of a converter run.

Called with no argument after the DC conversion deck (SIGNOFF_VIN gives the input), with 'small'
after the small-input deck (a full-scale conversion of the opposite sign, then SIGNOFF_VIN), or with
'typ' after the back-to-back deck, whose inputs are fixed, or with 'steady' after the deck that converts
SIGNOFF_VIN three times back to back.
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import measure  # noqa: E402
from model import charge_model, wiring  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD = 2.2727e-6
BACK_TO_BACK = [0.6, 0.45, -0.45, 0.45]
STEADY_CONVERSIONS = 3


def load(name, supply):
    table = measure.read_table(os.path.join(os.environ.get("SIGNOFF_DIR", "."), name))
    undecided, decisions = measure.undecided_edges(table, supply)
    if undecided:
        edge, level = undecided[0]
        raise measure.MeasureError(f"comparator at {level:.3f} V on the clock edge at {edge * 1e6:.3f} us")
    return table, decisions, measure.words(table, supply)


def dc(supply):
    vin = float(os.environ["SIGNOFF_VIN"])
    table, decisions, found = load("conversion.txt", supply)
    if len(found) != 1:
        raise measure.MeasureError(f"{len(found)} words in the run, one expected")
    print(f"decisions = {decisions}")
    print(f"code = {found[-1][1]}")
    print(f"code_error_lsb = {measure.code_error(found[-1][1], vin):.3f}")
    agreement(vin, found[-1][1])


def small(supply):
    vin = float(os.environ["SIGNOFF_VIN"])
    table, decisions, found = load("small_inputs.txt", supply)
    if len(found) != 2:
        raise measure.MeasureError(f"{len(found)} words in the run, two expected")
    print(f"decisions = {decisions}")
    print(f"full_scale_code = {found[0][1]}")
    print(f"code = {found[1][1]}")
    print(f"code_error_lsb = {measure.code_error(found[1][1], vin):.3f}")
    agreement(vin, found[1][1], before=[-0.5 if vin > 0 else 0.5])


def steady(supply):
    vin = float(os.environ["SIGNOFF_VIN"])
    table, decisions, found = load("small_dc.txt", supply)
    if len(found) != STEADY_CONVERSIONS:
        raise measure.MeasureError(f"{len(found)} words in the run, {STEADY_CONVERSIONS} expected")
    codes = [code for _, code in found]
    print(f"decisions = {decisions}")
    print(f"first_code = {codes[0]}")
    for index, code in enumerate(codes[1:], start=2):
        print(f"code_{index} = {code}")
    print(f"code_error_lsb = {max(measure.code_error(code, vin) for code in codes[1:]):.3f}")


def back_to_back(supply):
    table, decisions, found = load("conversion_typ.txt", supply)
    if len(found) != len(BACK_TO_BACK):
        raise measure.MeasureError(f"{len(found)} words in the run, {len(BACK_TO_BACK)} expected")
    codes = [code for _, code in found]
    errors = [measure.code_error(code, vin) for code, vin in zip(codes[1:], BACK_TO_BACK[1:])]
    conversions = 44 * len(BACK_TO_BACK) * PERIOD
    start = max(float(table["time"][0]), found[-1][0] - conversions)
    power = measure.average_power(table, float(os.environ["SIGNOFF_VDD"]), start, found[-1][0])
    print(f"decisions = {decisions}")
    print(f"overrange_code = {codes[0]}")
    for index, (code, error) in enumerate(zip(codes[1:], errors), start=1):
        print(f"code_{index} = {code}")
        print(f"code_error_{index}_lsb = {error:.3f}")
    print(f"code_error_lsb = {max(errors):.3f}")
    print(f"power_uw = {power * 1e6:.3f}")


# model's code for the same input, corner and netlist

def header_lines(deck):
    """The models, options and temperature that signoff put ahead of the deck's own lines."""
    lines = []
    for line in deck.splitlines()[1:]:
        if not line.startswith((".lib", ".include", ".option", ".temp", "*")):
            break
        lines.append(line)
    if not any(line.startswith(".temp") for line in lines):
        raise measure.MeasureError("run.sp has no .temp line ahead of the deck")
    return lines


def stage_instance(netlist):
    """xstage with every switch off: phase ports low, their _b complements high."""
    match = re.search(r"^\.subckt residue_stage (.*)$", netlist, re.MULTILINE)
    if not match:
        raise measure.MeasureError("the run's netlist has no residue_stage subcircuit")
    nets = {"vssa": "0", "hop": "hop_fixed", "hon": "hon_fixed"}
    ports = match.group(1).split()
    quiet = {"vdda", "outp", "outn", "vinp", "vinn", "vrefp", "vrefn", "vcm", "vcmi", "vbp", "vbpc", "vbn", "vbnc"}
    line = ["xstage"]
    for port in ports:
        if port in nets:
            line.append(nets[port])
        elif port in quiet:
            line.append(port)
        else:
            line.append("on" if port.endswith("b") and port[:-1].rstrip("_") in ports else "off")
    return " ".join(line + ["residue_stage"])


def stage_gain(folder, netlist_path):
    with open(os.path.join(folder, "run.sp")) as handle:
        deck = handle.read()
    with open(netlist_path) as handle:
        netlist = handle.read()
    with open(os.path.join(ROOT, "benches", "stage_gain.sp")) as handle:
        body = handle.read().split("\n", 1)[1]
    supply = os.environ["SIGNOFF_VDD"]
    lines = ["stage gain", *header_lines(deck), f".param vdd={supply}", f".include {netlist_path}",
             ".option rshunt=1e12", stage_instance(netlist), "vhop hop_fixed 0 0.55", "vhon hon_fixed 0 0.55", body]
    path = os.path.join(folder, "stage_gain.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=600)
    with open(os.path.join(folder, "stage_gain.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    names = ("main_gain_db", "hold_gain_db", "main_offset_mv", "hold_offset_mv")
    if result.returncode != 0 or any(name not in figures for name in names):
        raise measure.MeasureError(f"the stage gain run failed (exit {result.returncode}), see {folder}/stage_gain.log")
    try:
        return {name: float(figures[name]) for name in names}
    except ValueError:
        raise measure.MeasureError(f"the stage gain run printed a figure that is not a number, see {folder}/stage_gain.log")


def model_code(vin, corner, capacitors, parameters, before=()):
    """The code of vin, after conversions of the inputs in before on the same stage."""
    stage = wiring.stage_factory(corner, wiring.sided(capacitors), gain=10 ** (parameters["main_gain_db"] / 20),
                                 offset=parameters["main_offset_mv"] * 1e-3, trim=False)()
    stage.hold_gain = 10 ** (parameters["hold_gain_db"] / 20)
    stage.hold_offset = parameters["hold_offset_mv"] * 1e-3
    for earlier in before:
        charge_model.convert(stage, earlier)
    return charge_model.convert(stage, vin)


def agreement(vin, code, before=()):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    parameters = stage_gain(folder, netlist_path)
    try:
        capacitors = wiring.read(wiring.residue_stage_netlist(netlist_path, os.path.join(folder, "residue_stage.spice")))
    except wiring.WiringError as error:
        raise measure.MeasureError(str(error)) from None
    for name, value in parameters.items():
        print(f"model_{name} = {value:.4f}")
    print(f"model_wiring_capacitors = {len(capacitors)}")
    found = model_code(vin, corner, capacitors, parameters, before)
    print(f"model_code = {found}")
    print(f"model_delta_lsb = {abs(found - code)}")


def main():
    try:
        supply = float(os.environ["SIGNOFF_DVDD"])
        modes = {(): dc, ("typ",): back_to_back, ("small",): small, ("steady",): steady}
        if tuple(sys.argv[1:]) not in modes:
            sys.exit(f"conversion: unknown mode {' '.join(sys.argv[1:])}")
        modes[tuple(sys.argv[1:])](supply)
    except KeyError as error:
        sys.exit(f"conversion: {error} is not set")
    except measure.MeasureError as error:
        sys.exit(f"conversion: {error}")


if __name__ == "__main__":
    main()
