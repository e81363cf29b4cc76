"""Wiring capacitances of the extracted residue stage, their terms in the charge model and their budget."""
import argparse
import glob
import os
import re
import shutil
import sys
from dataclasses import dataclass

import numpy as np

from model import charge_model as cm
from benches import measure
from model import switch_table as table

FEMTO = 1e-15
MICRO = 1e-6
BENCH_INPUT = 0.45
PERIOD = 2.2727e-6
LEAD = 40e-9

# cap_cmim of the kit: area and perimeter capacitance, and the area factor of each corner's passives.
# The extracted wiring capacitors are plain C elements, so no corner scales them.
AREA_CAPACITANCE = 1.5e-15
PERIMETER_CAPACITANCE = 40e-18
UNIT_SIDE = 12.8
TRIM_SIDE = 2.58
SENSE_SIDE = 8.0
AREA_FACTOR = {"tt": 1.0, "ss_cold": 1.1, "ff_hot": 0.9}
CORNERS = tuple(AREA_FACTOR)
GAIN = 10 ** (77 / 20)

# Residue error allocation at +0.45 V in mV, as (signed part, unsigned part). At -0.45 V every
# signed part changes sign.
ALLOCATION = {
    corner: {
        "CDS residual": (0.0, 0.05),
        "settling of S1, S2 and S4": (-0.10, 0.0),
        "hold OTA": (-0.10, 0.0) if corner == "ff_hot" else (0.0, 0.10),
        "charge injection": (0.0, 0.07),
        "leakage": (-0.05, 0.0),
        "mismatch spread": (0.0, 0.06),
    }
    for corner in CORNERS
}
TARGET = 0.4
IMBALANCE_SHARE = 0.03

# net classes
SUMMING, PLATE, OUTPUT, HOLD, CMFB, GROUND, OTHER = "summing", "plate", "output", "hold", "cmfb", "ground", "other"
TOP_PLATES = {"t1": ("C1", "top"), "t4": ("C4", "top"), "tp": ("C_pre", "top"), "r2": ("C2_pre", "top"),
              "r4": ("C4_pre", "top")}
BOTTOM_PLATES = {"b1": ("C1", "bottom"), "b2": ("C2", "bottom"), "b4": ("C4", "bottom"), "bp": ("C_pre", "bottom"),
                 "b2p": ("C2_pre", "bottom"), "b4p": ("C4_pre", "bottom")}
QUIET = {"vssa", "vdda", "vcm", "vcmi", "vrefp", "vrefn", "vbp", "vbpc", "vbn", "vbnc"}
INPUTS = {"vinp": "p", "vinn": "n"}
CMFB_NETS = {"xota_" + name: name for name in cm.CMFB_NETS}

GROUPS = [
    ("summing_plate", "bottom plates to summing nodes"),
    ("plate_output", "bottom plates to outputs"),
    ("plate_hold", "bottom plates to hold outputs"),
    ("plate_plate", "bottom plates to each other"),
    ("plate_ground", "bottom plates to ground"),
    ("summing_summing", "summing nodes to each other"),
    ("summing_ground", "summing nodes to ground"),
    ("summing_output", "summing nodes to outputs"),
    ("summing_hold", "summing nodes to hold outputs"),
    ("output_output", "output to output"),
    ("output_hold", "outputs to hold outputs"),
    ("hold_hold", "hold output to hold output"),
    ("output_ground", "outputs to ground"),
    ("hold_ground", "hold outputs to ground"),
    ("cmfb", "CMFB nets"),
    ("rest", "rest"),
]
TITLES = dict(GROUPS)
PAIRS = {frozenset(key.split("_")): key for key, _ in GROUPS if key.count("_") == 1}


class WiringError(Exception):
    pass


@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    value: float


@dataclass(frozen=True)
class Net:
    kind: str
    side: str
    item: object


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)


def spice_value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


# reader

def read(path):
    """Every capacitor element of an extracted netlist. The cap_cmim devices are X lines and stay out."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WiringError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}") from None
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise WiringError(f"{path}: no .subckt line, so this is not an extracted netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise WiringError(f"{path}: no .ends line, the netlist is cut short")
    capacitors = []
    for number, line in enumerate(lines, 1):
        if line[:1] not in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise WiringError(f"{path}:{number}: a capacitor must read 'Cname net net value': {line.strip()}")
        try:
            value = spice_value(fields[3])
        except ValueError:
            raise WiringError(f"{path}:{number}: '{fields[3]}' is not a capacitance: {line.strip()}") from None
        if value < 0:
            raise WiringError(f"{path}:{number}: negative capacitance: {line.strip()}")
        capacitors.append(Capacitor(fields[0], fields[1].lower(), fields[2].lower(), value))
    if not capacitors:
        raise WiringError(f"{path}: no capacitor elements; a C-only extraction holds thousands")
    return capacitors


def classify(net):
    """Class, side and model item of a net of the flat extraction (x1/n read as x1_n)."""
    if net in ("gp", "gn"):
        return Net(SUMMING, net[1], "g")
    if net in ("outp", "outn"):
        return Net(OUTPUT, net[-1], "out")
    if net in ("hop", "hon"):
        return Net(HOLD, net[-1], "hold")
    if net in CMFB_NETS:
        return Net(CMFB, net[-1] if net[-2] == "_" else "", CMFB_NETS[net])
    if net in QUIET:
        return Net(GROUND, "", "vcm")
    if net in INPUTS:
        return Net(GROUND, INPUTS[net], "vin")
    match = re.fullmatch(r"xnet_([a-z0-9]+)_([pn])", net)
    if match:
        plate, side = match.groups()
        if plate == "x":
            return Net(SUMMING, side, "x")
        if plate in TOP_PLATES:
            return Net(SUMMING, side, TOP_PLATES[plate])
        if plate in BOTTOM_PLATES:
            return Net(PLATE, side, BOTTOM_PLATES[plate])
    return Net(OTHER, "", None)


def group_of(capacitor):
    kinds = {classify(capacitor.first).kind, classify(capacitor.second).kind}
    if CMFB in kinds:
        return "cmfb"
    return PAIRS.get(frozenset(kinds), "rest")


def grouped(capacitors):
    groups = {key: [] for key, _ in GROUPS}
    for capacitor in capacitors:
        groups[group_of(capacitor)].append(capacitor)
    return groups


def sides(capacitor):
    """'p', 'n' or 'cross' for a capacitor on a sided net, '' for one between two side-less nets."""
    found = {classify(net).side for net in (capacitor.first, capacitor.second)} - {""}
    if len(found) == 2:
        return "cross"
    return found.pop() if found else ""


def modelled(capacitor):
    return classify(capacitor.first).item is not None and classify(capacitor.second).item is not None


def half_circuit(capacitors):
    """Wires of the differential half circuit for every capacitor between two nets that the model holds.

    The half circuit's charge at a node is Q_p - Q_n of its two nets, so every capacitor enters at
    half its value, and a p-side capacitor and its n-side twin add up to their mean. A p-side net
    coupled to an n-side net sees the negated p twin of that net (a crossed wire), so b1_p to b1_n
    acts as twice its value to ground. The p/n difference of a pair carries only the common-mode
    voltage across it, which the half circuit does not hold, so it is left out here and only sided()
    carries it. The CMFB nets, phase lines and OTA inner nodes are not half-circuit nodes.
    """
    wires = []
    for capacitor in capacitors:
        first, second = classify(capacitor.first), classify(capacitor.second)
        if first.item is None or second.item is None or CMFB in (first.kind, second.kind):
            continue
        crossed = bool(first.side and second.side and first.side != second.side)
        wires.append(cm.Wire(first.item, second.item, capacitor.value / 2, crossed))
    return wires


def sided(capacitors):
    """Couplings of the two-sided model for every capacitor between two nets that the model holds, each
    with its real p or n ends. Quiet nets and the bias lines are constant, so all of them stand in as vcm."""
    def end(found):
        if isinstance(found.item, tuple):
            return cm.plate(*found.item, found.side)
        if found.kind == CMFB or found.item == "vcm":
            return found.item
        return cm.net(found.item, found.side)

    couplings = []
    for capacitor in capacitors:
        first, second = classify(capacitor.first), classify(capacitor.second)
        if first.item is None or second.item is None:
            continue
        couplings.append(cm.Coupling(end(first), end(second), capacitor.value))
    return couplings


def scaled(capacitors, factors):
    """The capacitors with each group scaled by its factor (1 where none is given)."""
    return [Capacitor(c.name, c.first, c.second, c.value * factors.get(group_of(c), 1.0)) for c in capacitors]


MIRRORED = {"gp": "gn", "outp": "outn", "hop": "hon", "vinp": "vinn", "vrefp": "vrefn"}
MIRRORED.update({second: first for first, second in MIRRORED.items()})


def mirror(net):
    """The net's twin on the other side; a side-less net is its own twin."""
    if net in MIRRORED:
        return MIRRORED[net]
    match = re.fullmatch(r"(.*_|xota_(?:fold|top|gc|bd|bt|bm|bn))([pn])", net)
    if match:
        return match.group(1) + ("n" if match.group(2) == "p" else "p")
    return net


def symmetric(capacitors, groups=None):
    """The capacitors with every p/n pair of the given groups (all where None) set to the pair's mean."""
    chosen = [c for c in capacitors if groups is None or group_of(c) in groups]
    kept = [c for c in capacitors if not (groups is None or group_of(c) in groups)]
    values = {}
    for capacitor in chosen:
        key = frozenset((capacitor.first, capacitor.second))
        values[key] = values.get(key, 0.0) + capacitor.value
    pairs = {}
    for key, value in values.items():
        nets = sorted(key) if len(key) == 2 else [next(iter(key))] * 2
        twin = frozenset(mirror(net) for net in nets)
        pairs[key] = (nets, (value + values.get(twin, 0.0)) / 2)
        if twin not in values:
            pairs[twin] = (sorted(twin) if len(twin) == 2 else [next(iter(twin))] * 2, pairs[key][1])
    made = [Capacitor(f"Cs{index}", nets[0], nets[1], value) for index, (nets, value) in enumerate(pairs.values())]
    return kept + made


def stage_lines(source):
    """The lines of a run's netlist, and the span of its one residue_stage subcircuit."""
    try:
        with open(source) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WiringError(f"cannot read {source}: {error.strerror}") from None
    starts = [i for i, line in enumerate(lines) if line.startswith(".subckt residue_stage ")]
    ends = [i for i, line in enumerate(lines) if line.strip() in (".ends residue_stage", ".ends")
            and starts and i > starts[0]]
    if len(starts) != 1 or not ends:
        raise WiringError(f"{source}: expected one residue_stage subcircuit")
    return lines, starts[0], ends[0]


def residue_stage_netlist(source, target):
    """Write the residue_stage subcircuit of a run's netlist (cells.spice) to target, for read()."""
    lines, start, end = stage_lines(source)
    with open(target, "w") as handle:
        handle.write("\n".join(lines[start:end + 1]) + "\n")
    return target


def write_symmetric(deck, target, groups=None):
    """Copy the folder of one residue run's deck (run.sp, cells.spice) with the stage's p/n pairs made equal."""
    lines, start, end = stage_lines(os.path.join(deck, "cells.spice"))
    body = lines[start:end + 1]
    os.makedirs(target)
    stage = os.path.join(target, "residue_stage.spice")
    with open(stage, "w") as handle:
        handle.write("\n".join(body) + "\n")
    capacitors = symmetric(read(stage), groups)
    devices = [line for line in body[:-1] if line[:1] not in ("C", "c")]
    body = devices + [f"{c.name} {c.first} {c.second} {c.value:.6e}" for c in capacitors] + [body[-1]]
    lines[start:end + 1] = body
    with open(os.path.join(target, "cells.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(stage, "w") as handle:
        handle.write("\n".join(body) + "\n")
    shutil.copy(os.path.join(deck, "run.sp"), target)


# stage as the benches hold it

def unit_capacitance(corner, side=UNIT_SIDE):
    return AREA_FACTOR[corner] * AREA_CAPACITANCE * side * side + PERIMETER_CAPACITANCE * 4 * side


def stage_factory(corner="tt", wiring=(), gain=GAIN, offset=0.0, trim=True, input_start=cm.VCMI):
    """The stage of one corner in 0.25 pF units of cap_cmim. With trim, C2 is 1% high as in the residue bench."""
    unit = unit_capacitance(corner) * 1e12

    def build():
        stage = cm.Stage(gain=gain, offset=offset, hold_gain=gain, hold_offset=offset, input_start=input_start,
                         wiring=[wire for wire in wiring if isinstance(wire, cm.Wire)],
                         couplings=[wire for wire in wiring if isinstance(wire, cm.Coupling)])
        for name, value in table.CAPACITORS.items():
            stage.capacitors[name] = value * 4 * unit
        if trim:
            stage.capacitors["C2"] += unit_capacitance(corner, TRIM_SIDE)
        stage.sense_capacitance = unit_capacitance(corner, SENSE_SIDE)
        return stage
    return build


def run_states(stage, states, vin, decision=1, quiet=None):
    """Step through states; quiet, where given, yields the level of vcmi in each step."""
    for state in states:
        stage.step(state, vin=vin, decision=decision, vcmi=next(quiet) if quiet else cm.VCMI)
    return stage.voltages["out"]


def bench_errors(factory, level=BENCH_INPUT, warm_cycles=0, quiet=None):
    """Residue errors at +level and -level and the reference step, in V, as the residue bench gives them.

    After a warm-up of P1 to P4 and warm_cycles bit cycles with b = +1, four chains each sample an
    input and run one bit cycle with a forced decision: +level with b = +1, -level with b = -1,
    then 0 V with b = +1 and b = -1. The input stays on through each chain's bit cycle, as it does
    in the bench. quiet, where given, holds the level of vcmi in every step.
    """
    stage = factory()
    steps = iter(quiet) if quiet is not None else None
    run_states(stage, table.SAMPLING, level, quiet=steps)
    for _ in range(warm_cycles):
        run_states(stage, table.BIT_CYCLE, level, quiet=steps)
    levels = []
    for vin, decision in ((level, 1), (-level, -1), (0.0, 1), (0.0, -1)):
        start = run_states(stage, table.SAMPLING, vin, quiet=steps)
        end = run_states(stage, table.BIT_CYCLE, vin, decision, quiet=steps)
        levels.append((start, end))
    (up_start, up_end), (down_start, down_end) = levels[2], levels[3]
    reference = ((down_end - 2 * down_start) - (up_end - 2 * up_start)) / 2
    errors = [end - 2 * start + decision * reference for (start, end), decision in zip(levels[:2], (1, -1))]
    return errors[0], errors[1], reference


def bench_start_up(folder):
    """The common mode of gp and gn at the end of the first P1 and vcmi at the end of every step, read
    40 ns before each edge from a rerun of the residue deck that also writes v(vcmi), v(xstage.gp) and
    v(xstage.gn) to its residue.txt."""
    path = os.path.join(folder, "residue.txt")
    try:
        data = measure.read_table(path)
        vcmi = measure.column(data, "v(vcmi)")
        common = (measure.column(data, "v(xstage.gp)") + measure.column(data, "v(xstage.gn)")) / 2
    except measure.MeasureError as error:
        raise WiringError(f"{path}: {error}") from None
    moments = PERIOD * np.arange(1, 4 + 4 * 8 + 1) - LEAD
    if moments[-1] > data["time"][-1]:
        raise WiringError(f"{path}: the run ends before the last chain does")
    return float(measure.value_at(data["time"], common, moments[:1])[0]), list(measure.value_at(data["time"], vcmi, moments))


def conversion_residues(factory, vin):
    """V(1) to V(10) of one conversion from a stage with no charge, as after the converter's start-up."""
    stage = factory()
    residue, decision = stage.sample(vin)
    residues = [residue]
    for _ in range(cm.BITS - 1):
        residue, decision = stage.cycle(decision)
        residues.append(residue)
    return np.array(residues)


def reference_gain(residues):
    """g Vref from V(k+1) = 2 V(k) - b g Vref for every cycle after the first, and their mean."""
    decisions = np.where(residues > 0, 1, -1)
    steps = decisions[:-1] * (2 * residues[:-1] - residues[1:])
    return steps[1:], float(np.mean(steps[1:]))


# bench figures

def bench_residue(folder, warm_cycles=0):
    """Corner, residue errors at +-0.45 V and reference step of a residue run folder, or of a folder
    that holds residue.txt itself (a rerun of a run's deck with changed capacitors)."""
    found = glob.glob(os.path.join(folder, "spec", "residue", "*", "residue.txt"))
    if not found and os.path.exists(os.path.join(folder, "residue.txt")):
        return corner_of(folder), *bench_residue_file(os.path.join(folder, "residue.txt"), warm_cycles)
    if len(found) != 1:
        raise WiringError(f"{folder}: expected one spec/residue/CORNER/residue.txt, found {len(found)}")
    return os.path.basename(os.path.dirname(found[0])), *bench_residue_file(found[0], warm_cycles)


def bench_residue_file(path, warm_cycles=0):
    try:
        data = measure.read_table(path)
        errors, reference, _ = measure.residue_errors(data["time"], measure.column(data, "residue"), PERIOD,
                                                      [1, -1, 1, -1], first=4 + 4 * warm_cycles)
    except measure.MeasureError as error:
        raise WiringError(f"{path}: {error}") from None
    return errors[0], errors[1], reference


def corner_of(folder):
    """The corner of a run's deck, from its first line (* run at CORNER, ...)."""
    try:
        with open(os.path.join(folder, "run.sp")) as handle:
            match = re.match(r"\* run at (\w+),", handle.readline())
    except OSError as error:
        raise WiringError(f"cannot read {folder}/run.sp: {error.strerror}") from None
    if not match:
        raise WiringError(f"{folder}/run.sp does not name its corner on its first line")
    return match.group(1)


def bench_conversion(folder):
    """V(1) to V(10) of the conversion in a run folder, read 40 ns before the edges that end P4 and each S4."""
    found = glob.glob(os.path.join(folder, "spec", "conversion", "*", "conversion.txt"))
    if len(found) != 1:
        raise WiringError(f"{folder}: expected one spec/conversion/RUN/conversion.txt, found {len(found)}")
    try:
        data = measure.read_table(found[0])
        residue = measure.column(data, "v(xdut.outp)") - measure.column(data, "v(xdut.outn)")
        return measure.conversion_residues(data["time"], residue, PERIOD, cm.BITS, lead=LEAD)
    except measure.MeasureError as error:
        raise WiringError(f"{found[0]}: {error}") from None


# sensitivities and budget

def model_errors(capacitors, corner, **settings):
    return bench_errors(stage_factory(corner, sided(capacitors), **settings))


def sensitivities(capacitors, corner, step=0.05, **settings):
    """Signed change of the residue errors at +-0.45 V in uV per fF of each modelled group, scaled as drawn."""
    base = model_errors(capacitors, corner, **settings)
    found = {}
    for key, members in grouped(capacitors).items():
        total = sum(capacitor.value for capacitor in members if modelled(capacitor))
        if total < 0.01 * FEMTO:
            continue
        errors = model_errors(scaled(capacitors, {key: 1 + step}), corner, **settings)
        found[key] = tuple((errors[index] - base[index]) / MICRO / (step * total / FEMTO) for index in (0, 1))
    return found


def twins(capacitors, group):
    """Twin pairs of one group: {(p nets, n nets): (p-side fF, n-side fF)}, crossed capacitors left out."""
    found = {}
    for capacitor in grouped(capacitors)[group]:
        side = sides(capacitor)
        if side not in ("p", "n") or not modelled(capacitor):
            continue
        nets = tuple(sorted((capacitor.first, capacitor.second)))
        twin = tuple(sorted(mirror(net) for net in nets))
        key = (nets, twin) if side == "p" else (twin, nets)
        values = found.setdefault(key, [0.0, 0.0])
        values[0 if side == "p" else 1] += capacitor.value / FEMTO
    return {key: tuple(values) for key, values in found.items()}


def twin_sensitivities(capacitors, corner, groups=("summing_ground", "summing_plate", "summing_summing", "cmfb"),
                       difference=0.2 * FEMTO):
    """Signed change of the residue errors at +-0.45 V in uV per fF of difference between the two twins of
    every pair of the given groups, taken at the drawn stage: the p twin grows by half the difference and
    the n twin shrinks by as much. {(group, p nets, n nets): (p fF, n fF, +, -)}"""
    base = model_errors(capacitors, corner)
    found = {}
    for group in groups:
        for (positive, negative), values in twins(capacitors, group).items():
            extra = [Capacitor("Ct_p", *positive, difference / 2), Capacitor("Ct_n", *negative, -difference / 2)]
            errors = model_errors(capacitors + extra, corner)
            found[(group, positive, negative)] = values + tuple(
                (errors[index] - base[index]) / MICRO / (difference / FEMTO) for index in (0, 1))
    return found


def imbalance_shares(capacitors, corner):
    """What the p/n imbalance of each group adds to the residue errors at +-0.45 V, in uV: the drawn stage
    less the same stage with that group's pairs set to their mean. The key None holds all groups at once."""
    base = model_errors(capacitors, corner)
    found = {}
    for key in [key for key, _ in GROUPS] + [None]:
        errors = model_errors(symmetric(capacitors, None if key is None else {key}), corner)
        found[key] = tuple((base[index] - errors[index]) / MICRO for index in (0, 1))
    return found


def pair_sensitivities(capacitors, corner, group="summing_plate", step=0.1):
    """The same per pair of model nodes of one group, same side and crossed apart: {(a, b, crossed): (fF, +, -)}."""
    base = model_errors(capacitors, corner)
    pairs = {}
    for capacitor in grouped(capacitors)[group]:
        first, second = classify(capacitor.first), classify(capacitor.second)
        ends = sorted((str(first.item), str(second.item)))
        key = (ends[0], ends[1], first.side != second.side)
        pairs.setdefault(key, []).append(capacitor)
    found = {}
    for key, members in pairs.items():
        extra = [Capacitor(c.name, c.first, c.second, c.value * step) for c in members]
        errors = model_errors(capacitors + extra, corner)
        total = sum(c.value for c in members) / FEMTO
        found[key] = (total,) + tuple((errors[index] - base[index]) / MICRO / (step * total) for index in (0, 1))
    return found


def window(corner):
    """Range of the wiring line at +0.45 V, in mV, that keeps the worst sample within TARGET."""
    signed = sum(part for part, _ in ALLOCATION[corner].values())
    unsigned = sum(part for _, part in ALLOCATION[corner].values())
    return -TARGET - signed + unsigned, TARGET - signed - unsigned


def cases():
    return [(corner, polarity) for corner in CORNERS for polarity in (0, 1)]


def case_window(corner, polarity):
    low, high = window(corner)
    return (low, high) if polarity == 0 else (-high, -low)


def budget(capacitors, tables):
    """Common scale of the modelled groups and the tolerance each may take around it.

    tables holds the sensitivities of the stage with its pairs at their mean. Every modelled group
    is scaled by the same factor, which keeps the balance of the drawn stage, chosen so that the
    least margin over the corners and both inputs is largest once the p/n imbalance takes its
    share. The margin left is split over the groups in proportion to their share, so each group
    gets the same relative tolerance.
    """
    groups = grouped(capacitors)
    totals = {key: sum(c.value for c in members if modelled(c)) / FEMTO for key, members in groups.items()}
    keys = list(tables["tt"])
    contribution = {(corner, polarity): {key: tables[corner][key][polarity] * totals[key] * 1e-3 for key in keys}
                    for corner, polarity in cases()}

    def margin(factor):
        least = np.inf
        for case, parts in contribution.items():
            low, high = case_window(*case)
            value = factor * sum(parts.values())
            least = min(least, value - low - IMBALANCE_SHARE, high - value - IMBALANCE_SHARE)
        return least

    factors = np.linspace(0.0, 1.5, 3001)
    factor = float(factors[np.argmax([margin(f) for f in factors])])
    spread = max(factor * sum(abs(v) for v in parts.values()) for parts in contribution.values())
    tolerance = max(margin(factor), 0.0) / spread if spread > 0 else 0.0
    return factor, tolerance, totals, contribution


def checked(capacitors, factor, tolerance, corner):
    """Model errors at +-0.45 V, in mV, of the stage with its pairs at their mean and every modelled group
    at the budget's centre and at the two ends of its tolerance that push the error up and down."""
    balanced = symmetric(capacitors)
    tables = sensitivities(balanced, corner)
    results = []
    clean = bench_errors(stage_factory(corner))
    for sign in (0, 1, -1):
        for polarity in (0, 1):
            factors = {key: factor * (1 + sign * tolerance * np.sign(tables[key][polarity])) for key in tables}
            errors = model_errors(scaled(balanced, factors), corner)
            results.append((sign, polarity, (errors[polarity] - clean[polarity]) * 1e3))
    return results


# printing

def group_table(capacitors, out):
    groups = grouped(capacitors)
    total = sum(capacitor.value for capacitor in capacitors)
    print(f"{'group':32} {'count':>6} {'fF':>9} {'p':>8} {'n':>8} {'cross':>8} {'p - n':>7} {'model':>6}", file=out)
    for key, title in GROUPS:
        members = groups[key]
        by_side = {side: sum(c.value for c in members if sides(c) == side) / FEMTO for side in ("p", "n", "cross")}
        held = [modelled(c) for c in members]
        in_model = "yes" if members and all(held) else ("part" if any(held) else "no")
        print(f"{title:32} {len(members):6d} {sum(c.value for c in members) / FEMTO:9.2f} {by_side['p']:8.2f} "
              f"{by_side['n']:8.2f} {by_side['cross']:8.2f} {by_side['p'] - by_side['n']:7.2f} {in_model:>6}", file=out)
    counted = sum(len(members) for members in groups.values())
    grouped_total = sum(c.value for members in groups.values() for c in members)
    if counted != len(capacitors) or abs(grouped_total - total) > 1e-6 * total:
        raise WiringError("the groups do not add up to the netlist")
    print(f"{'all':32} {counted:6d} {total / FEMTO:9.2f}", file=out)


def print_tables(netlists, out=sys.stdout):
    capacitors = {corner: read(path) for corner, path in netlists.items()}
    balanced = {corner: symmetric(found) for corner, found in capacitors.items()}
    for corner, path in netlists.items():
        print(f"{corner}: {path}, {len(capacitors[corner])} capacitors", file=out)
    print(file=out)
    group_table(capacitors["tt"], out)

    tables = {corner: sensitivities(balanced[corner], corner) for corner in CORNERS}
    print("\nsensitivity of the residue error at +0.45 V / -0.45 V, uV per fF of the group as drawn, pairs at their mean",
          file=out)
    print(f"{'group':32} " + " ".join(f"{corner:>17}" for corner in CORNERS), file=out)
    for key in tables["tt"]:
        cells = " ".join(f"{tables[c][key][0]:+8.3f}/{tables[c][key][1]:+8.3f}" for c in CORNERS)
        print(f"{TITLES[key]:32} {cells}", file=out)

    print(file=out)
    for corner in CORNERS:
        clean = bench_errors(stage_factory(corner))
        for name, found in (("drawn", capacitors[corner]), ("pairs at their mean", balanced[corner])):
            wired = model_errors(found, corner)
            print(f"{corner}, {name}: the wiring moves the residue error by {(wired[0] - clean[0]) * 1e3:+.4f} / "
                  f"{(wired[1] - clean[1]) * 1e3:+.4f} mV and the reference step by "
                  f"{(wired[2] - clean[2]) * 1e3:+.4f} mV", file=out)

    print("\nlargest pairs of bottom plates to summing nodes at tt, uV per fF (+0.45 V / -0.45 V)", file=out)
    pairs = pair_sensitivities(capacitors["tt"], "tt")
    ranked = sorted(pairs.items(), key=lambda item: -abs(item[1][0] * item[1][1]))
    for (first, second, crossed), (total, positive, negative) in ranked[:12]:
        print(f"{first:22} {second:22} {'crossed' if crossed else 'same':8} {total:6.2f} fF "
              f"{positive:+9.1f}/{negative:+9.1f} {positive * total:+8.1f} uV", file=out)

    factor, tolerance, totals, contribution = budget(capacitors["tt"], tables)
    print("\nwiring line at +0.45 V: window and modelled groups now (pairs at their mean), mV", file=out)
    for corner in CORNERS:
        low, high = window(corner)
        now = sum(contribution[(corner, 0)].values())
        print(f"{corner:8} {low:+.3f} to {high:+.3f}, groups {now:+.3f}, p/n imbalance share +-{IMBALANCE_SHARE:.3f}",
              file=out)
    print(f"\nbudget: every modelled group at {factor:.3f} of its share now, each within +-{tolerance * 100:.0f}%; "
          "uV at +0.45 V (the share at -0.45 V is its negative)", file=out)
    print(f"{'group':32} {'now fF':>8} {'now tt':>8} {'budget tt':>17} {'ss_cold':>17} {'ff_hot':>17} {'fF as drawn':>15}",
          file=out)
    for key in tables["tt"]:
        now = contribution[("tt", 0)][key] * 1e3
        if abs(now) < 0.05:
            print(f"{TITLES[key]:32} {totals[key]:8.1f} {now:+8.1f} {'not bounded by the charge model':>51}", file=out)
            continue
        ranges = []
        for corner in CORNERS:
            centre = factor * contribution[(corner, 0)][key] * 1e3
            ends = sorted((centre * (1 - tolerance), centre * (1 + tolerance)))
            ranges.append(f"{ends[0]:+8.1f}/{ends[1]:+8.1f}")
        low, high = factor * totals[key] * (1 - tolerance), factor * totals[key] * (1 + tolerance)
        print(f"{TITLES[key]:32} {totals[key]:8.1f} {now:+8.1f} {' '.join(ranges)} {low:7.1f}-{high:7.1f}", file=out)
    for corner in CORNERS:
        results = checked(capacitors[corner], factor, tolerance, corner)
        text = ", ".join(f"{'centre' if sign == 0 else ('high' if sign > 0 else 'low')} "
                         f"{'+' if polarity == 0 else '-'}0.45 V {value:+.3f}" for sign, polarity, value in results)
        print(f"model with the groups so scaled, {corner}: {text} mV", file=out)

    shares = {corner: imbalance_shares(capacitors[corner], corner) for corner in CORNERS}
    print(f"\nimbalance share now, uV at +0.45 V / -0.45 V: drawn stage less the same with one group's pairs at "
          f"their mean (budget +-{IMBALANCE_SHARE * 1e3:.0f} uV)", file=out)
    print(f"{'group':32} " + " ".join(f"{c:>15}" for c in CORNERS), file=out)
    for key in [key for key, _ in GROUPS] + [None]:
        if max(abs(value) for corner in CORNERS for value in shares[corner][key]) < 0.5:
            continue
        cells = " ".join(f"{shares[c][key][0]:+7.1f}/{shares[c][key][1]:+7.1f}" for c in CORNERS)
        print(f"{'all groups' if key is None else TITLES[key]:32} {cells}", file=out)

    pairs = {corner: twin_sensitivities(capacitors[corner], corner) for corner in CORNERS}
    ranked = sorted(pairs["tt"], key=lambda key: -max(abs((pairs["tt"][key][0] - pairs["tt"][key][1])
                                                          * value) for value in pairs["tt"][key][2:]))
    print("\nlargest twin pairs by share, uV per fF of p - n at +0.45 V / -0.45 V, at the drawn stage", file=out)
    print(f"{'p twin':36} {'p fF':>6} {'n fF':>6} " + " ".join(f"{c:>15}" for c in CORNERS) + f" {'share tt':>15}",
          file=out)
    total = np.zeros(2)
    for key in pairs["tt"]:
        positive, negative = pairs["tt"][key][:2]
        total += (positive - negative) * np.array(pairs["tt"][key][2:])
    for key in ranked[:14]:
        positive, negative = pairs["tt"][key][:2]
        cells = " ".join(f"{pairs[c][key][2]:+7.2f}/{pairs[c][key][3]:+7.2f}" for c in CORNERS)
        share = (positive - negative) * np.array(pairs["tt"][key][2:])
        print(f"{' - '.join(key[1]):36} {positive:6.2f} {negative:6.2f} {cells} {share[0]:+7.1f}/{share[1]:+7.1f}",
              file=out)
    print(f"sum of sensitivity times p - n over all {len(pairs['tt'])} pairs at tt: {total[0]:+.1f} / {total[1]:+.1f} uV",
          file=out)


def print_reproduction(netlist, extracted, schematic, warm_cycles=0, start_up=None, out=sys.stdout):
    capacitors = read(netlist)
    corner, positive, negative, reference = bench_residue(extracted, warm_cycles)
    schematic_corner, positive_0, negative_0, reference_0 = bench_residue(schematic, warm_cycles)
    if corner != schematic_corner:
        raise WiringError(f"the runs are at {corner} and {schematic_corner}")
    bench = (positive - positive_0, negative - negative_0, reference - reference_0)
    models = [("model", {})]
    if start_up:
        if warm_cycles:
            raise WiringError("--start-up reads a run of the residue deck as it stands, without --warm-cycles")
        input_start, quiet = bench_start_up(start_up)
        models.append(("bench's start-up", {"input_start": input_start, "quiet": quiet}))
    print(f"{corner}: change of the residue bench from the schematic to the extraction, mV", file=out)
    print(f"{'':22} {'bench':>9} " + " ".join(f"{name:>18} {'gap':>9}" for name, _ in models), file=out)
    figures = []
    for _, settings in models:
        quiet = settings.get("quiet")
        start = settings.get("input_start", cm.VCMI)
        wired = bench_errors(stage_factory(corner, sided(capacitors), input_start=start), warm_cycles=warm_cycles,
                             quiet=quiet)
        clean = bench_errors(stage_factory(corner, input_start=start), warm_cycles=warm_cycles, quiet=quiet)
        figures.append([wired[index] - clean[index] for index in range(3)])
    for index, name in enumerate(("error at +0.45 V", "error at -0.45 V", "reference step")):
        cells = " ".join(f"{found[index] * 1e3:+18.4f} {(found[index] - bench[index]) * 1e3:+9.4f}" for found in figures)
        print(f"{name:22} {bench[index] * 1e3:+9.4f} {cells}", file=out)


def print_conversion(netlist, extracted, schematic=None, vin=BENCH_INPUT, out=sys.stdout):
    capacitors = read(netlist)
    rows = [("bench, extracted", bench_conversion(extracted))]
    if schematic:
        rows.append(("bench, schematic", bench_conversion(schematic)))
    rows.append(("model, wired", conversion_residues(stage_factory("tt", sided(capacitors), trim=False), vin)))
    rows.append(("model, no wiring", conversion_residues(stage_factory("tt", trim=False), vin)))
    print("g Vref from V(k+1) = 2 V(k) - b g Vref, cycles 2 to 9, mV", file=out)
    for name, residues in rows:
        steps, mean = reference_gain(residues)
        print(f"{name:18} V(1) {residues[0] * 1e3:8.3f}  g Vref {' '.join(f'{s * 1e3:.3f}' for s in steps)}  "
              f"mean {mean * 1e3:.3f} (shift {(mean - 0.5) * 1e3:+.3f})", file=out)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.wiring",
                                     description="wiring groups, sensitivities and budget of the extracted residue stage")
    parser.add_argument("netlist", help="RUNFOLDER/netlists/residue_stage.spice of a tt run")
    parser.add_argument("--corner", action="append", default=[], metavar="CORNER=NETLIST",
                        help="the netlist of a run at ss_cold or ff_hot; the tt netlist stands in where none is given")
    parser.add_argument("--residue", nargs=2, metavar=("EXTRACTED", "SCHEMATIC"),
                        help="residue run folders of one corner: compare the bench's change with the model's")
    parser.add_argument("--warm-cycles", type=int, default=0, metavar="CYCLES",
                        help="bit cycles that a rerun of the residue deck adds to the warm-up, with b = +1")
    parser.add_argument("--start-up", metavar="RUNFOLDER",
                        help="with --residue: also run the model from the bench's start-up, read from a rerun of the "
                             "same residue deck that writes v(vcmi), v(xstage.gp) and v(xstage.gn)")
    parser.add_argument("--conversion", nargs="+", metavar="RUNFOLDER",
                        help="conversion run folders at tt, extracted and optionally schematic: compare g Vref")
    parser.add_argument("--symmetric", nargs="+", metavar="FOLDER",
                        help="DECK TARGET [GROUP ...]: copy a residue run's deck folder with the p/n pairs made equal")
    arguments = parser.parse_args(argv[1:])
    try:
        if arguments.symmetric:
            if len(arguments.symmetric) < 2:
                raise WiringError("--symmetric takes a deck folder, a new folder and optionally groups")
            deck, target, *groups = arguments.symmetric
            unknown = set(groups) - set(TITLES)
            if unknown:
                raise WiringError(f"no group {', '.join(sorted(unknown))}")
            write_symmetric(deck, target, set(groups) or None)
            print(f"wrote {target}; copy the run's spice/.spiceinit there and run ngspice -b run.sp in it")
        elif arguments.residue:
            print_reproduction(arguments.netlist, *arguments.residue, arguments.warm_cycles, arguments.start_up)
        elif arguments.conversion:
            print_conversion(arguments.netlist, *arguments.conversion[:2])
        else:
            netlists = {corner: arguments.netlist for corner in CORNERS}
            for entry in arguments.corner:
                corner, _, path = entry.partition("=")
                if corner not in CORNERS or not path:
                    raise WiringError(f"--corner takes CORNER=NETLIST with a corner of {', '.join(CORNERS)}")
                netlists[corner] = path
            print_tables(netlists)
    except WiringError as error:
        sys.exit(f"wiring: {error}")


if __name__ == "__main__":
    main(sys.argv)
