"""Ideal-switch charge model of the Jalcyc residue and hold networks.

Every state of the switch table is solved as a linear charge problem on both sides of the stage:
each isolated group of plates keeps its charge, each OTA obeys outp - outn = -A (gp - gn - v_os),
and the driven levels are the single-ended inputs, references and quiet common modes. The hold
OTA's CMFB holds hop + hon = 2 vcm. The main OTA's switched-capacitor CMFB is modelled with its
two banks, because wiring on its plates makes the output common mode follow the differential
output. The hold OTA's crossed outputs and any wiring between a p net and an n net couple the two
sides. Results are given differentially (p side minus n side), as on the differential half
circuit that the switch table is drawn for.
"""
from dataclasses import dataclass, field

import numpy as np

from model import switch_table as table

VREF = 0.5
LSB = 1.0 / 1024
BITS = 10
VCM = 0.55
VCMI = 0.306
VBN = 0.3
SENSE_CAPACITANCE = 97.3e-15
DRIVEN = {"vcm", "vcmi", "vin", "ref_hi", "ref_lo", "out", "hold", "hold_x"}
NODES = sorted(DRIVEN | {"g", "x", "gh", "xh"})
SIDES = ("p", "n")

# Net of each node of the switch table on the p side and on the n side
NETS = {
    "g": ("gp", "gn"), "x": ("x_p", "x_n"), "gh": ("ghp", "ghn"), "xh": ("xh_p", "xh_n"),
    "out": ("outp", "outn"), "hold": ("hop", "hon"), "hold_x": ("hon", "hop"),
    "vin": ("vinp", "vinn"), "ref_hi": ("vrefp", "vrefn"), "ref_lo": ("vrefn", "vrefp"),
    "vcm": ("vcm", "vcm"), "vcmi": ("vcmi", "vcmi"),
}
OUTPUTS = {"outp", "outn", "hop", "hon"}
LEVELS = {"vcm", "vcmi", "vrefp", "vrefn", "vinp", "vinn", "vbn"}

# Main OTA CMFB: bank A senses the outputs onto the sink line cmg in cm1 and is refreshed between
# vcm and vbn in cm2, bank B the other way round. The sequencer's toggle runs free from reset and
# swaps the banks every period. A conversion started an even number of periods after reset, as in
# every converter bench, has cm2 in P1, and the model takes that order.
CMFB_NETS = ("ta_p", "ta_n", "tb_p", "tb_n", "ba", "bb", "cmg")
SENSE_CAPACITORS = (("ta_p", "ba"), ("ta_n", "ba"), ("tb_p", "bb"), ("tb_n", "bb"))
CMFB_SWITCHES = {
    "cm1": (("ta_p", "outp"), ("ta_n", "outn"), ("ba", "cmg"), ("tb_p", "vcm"), ("tb_n", "vcm"), ("bb", "vbn")),
    "cm2": (("tb_p", "outp"), ("tb_n", "outn"), ("bb", "cmg"), ("ta_p", "vcm"), ("ta_n", "vcm"), ("ba", "vbn")),
}
CMFB_PHASE = {"P1": "cm2", "P2": "cm1", "P3": "cm2", "P4": "cm1",
              "S1": "cm2", "S2": "cm1", "S3": "cm2", "S4": "cm1", "R4": "cm1"}

# Main and hold OTA as (outputs, inputs)
AMPLIFIERS = {"main": (("outp", "outn"), ("gp", "gn")), "hold": (("hop", "hon"), ("ghp", "ghn"))}


def net(node, side):
    return NETS[node][SIDES.index(side)]


def plate(capacitor, face, side):
    return (capacitor, face, side)


@dataclass(frozen=True)
class Coupling:
    """A capacitor between two nets or plates of the two-sided stage.

    A net is a name from NETS (gp, x_n, hon, vcm, ...) or CMFB_NETS, a plate is (capacitor, "top" or
    "bottom", "p" or "n"). Quiet nets are constant, so every one of them can stand in as vcm.
    """
    first: object
    second: object
    capacitance: float


@dataclass(frozen=True)
class Wire:
    """A wiring capacitor of the differential half circuit between two plates or nodes.

    A plate is (capacitor, "top" or "bottom"), a node is a name from NODES, and ground is vcm. A
    crossed wire joins a net of the p side to one of the n side, whose differential voltage is the
    negative of its p twin, so each end holds C (v_own + v_other) instead of C (v_own - v_other).
    On the two-sided stage it is a p-side capacitor and its n-side twin of the same value.
    """
    first: object
    second: object
    capacitance: float
    crossed: bool = False

    def couplings(self):
        def end(item, side):
            return plate(*item, side) if isinstance(item, tuple) else net(item, side)
        found = []
        for side, twin in (("p", "n"), ("n", "p")):
            other = twin if self.crossed else side
            found.append(Coupling(end(self.first, side), end(self.second, other), self.capacitance))
        return found


@dataclass
class Stage:
    """The residue stage, hold amplifier and comparator as the model sees them.

    wiring holds Wire entries of the half circuit and couplings holds Coupling entries with their
    real p or n ends. Both may be given at once. mismatch scales single capacitors of one side,
    keyed by (capacitor, "p" or "n").
    """
    gain: float = 1e3
    offset: float = 0.0
    hold_gain: float = 1e3
    hold_offset: float = 0.0
    comparator_offset: float = 0.0
    capacitors: dict = field(default_factory=lambda: dict(table.CAPACITORS))
    plate_parasitic: float = 1e-18
    sense_capacitance: float = SENSE_CAPACITANCE
    input_start: float = VCMI
    wiring: list = field(default_factory=list)
    couplings: list = field(default_factory=list)
    voltages: dict = field(default_factory=dict)
    levels: dict = field(default_factory=dict)
    mismatch: dict = field(default_factory=dict)

    def __post_init__(self):
        nodes = set(NODES)
        for wire in self.wiring:
            for end in (wire.first, wire.second):
                if end not in nodes and not (isinstance(end, tuple) and end in self._plates()):
                    raise ValueError(f"wiring capacitor on {end}, which is neither a plate nor a node of the model")
        self.items = [plate(name, face, side) for side in SIDES for name, face in self._plates()]
        self.items += sorted({name for pair in NETS.values() for name in pair} | set(CMFB_NETS) | {"vbn"})
        self.index = {item: position for position, item in enumerate(self.items)}
        for coupling in self.couplings:
            for end in (coupling.first, coupling.second):
                if end not in self.index:
                    raise ValueError(f"coupling on {end}, which is neither a plate nor a net of the model")
        self.built = None

    def _plates(self):
        return [(name, face) for name in self.capacitors for face in ("top", "bottom")]

    def _collect_capacitors(self):
        """Every capacitor of both sides as one list of ends: own item, other item, capacitance."""
        totals = {}

        def add(first, second, capacitance):
            if first == second:
                return
            key = tuple(sorted((first, second), key=self.index.get))
            totals[key] = totals.get(key, 0.0) + capacitance

        # designed capacitors and plate parasitics
        for side in SIDES:
            for name, capacitance in self.capacitors.items():
                add(plate(name, "top", side), plate(name, "bottom", side),
                    capacitance * self.mismatch.get((name, side), 1.0))
                for face in ("top", "bottom"):
                    add(plate(name, face, side), "vcm", self.plate_parasitic)
        for first, second in SENSE_CAPACITORS:
            add(first, second, self.sense_capacitance)

        # wiring
        for wire in self.wiring:
            for coupling in wire.couplings():
                add(coupling.first, coupling.second, coupling.capacitance)
        for coupling in self.couplings:
            add(coupling.first, coupling.second, coupling.capacitance)

        pairs = list(totals.items())
        self.own = np.array([self.index[a] for (a, b), _ in pairs] + [self.index[b] for (a, b), _ in pairs], dtype=int)
        self.other = np.array([self.index[b] for (a, b), _ in pairs] + [self.index[a] for (a, b), _ in pairs], dtype=int)
        self.capacitance = np.array([c for _, c in pairs] * 2)

    def _start_charges(self, vcmi):
        """Charges of a stage at rest in its first step: the OTA inputs and every plate that switches
        to them or to vcmi on vcmi, the CMFB bottom plates on vbn, everything else on vcm.

        The differential charge is zero, as on an empty half circuit, and each floating island
        starts at its quiet common mode. The main OTA's inputs and the top plates that join them
        in P1 start at input_start instead, because nothing but R4 resets that island.
        """
        inputs = {"g", "x", "gh", "xh", "vcmi"}
        quiet = {(capacitor, face) for capacitor, face, node, _ in table.SWITCHES if face and node in inputs}
        quiet_nets = {net(node, side) for node in inputs for side in SIDES}
        on = table.asserted("P1", 1)
        starting = {net("g", side) for side in SIDES} | {
            plate(capacitor, face, side) for capacitor, face, node, phase in table.SWITCHES
            if face and node == "g" and (phase is None or phase in on) for side in SIDES}
        rest = np.full(len(self.items), VCM)
        for position, item in enumerate(self.items):
            if item in starting:
                rest[position] = self.input_start
            elif item in quiet_nets or isinstance(item, tuple) and item[:2] in quiet:
                rest[position] = vcmi
            elif item in ("ba", "bb", "cmg", "vbn"):
                rest[position] = VBN
        return self.capacitance * (rest[self.own] - rest[self.other])

    def _groups(self, state, decision):
        """Union of plates and nets joined by asserted switches, on both sides."""
        parent = list(range(len(self.items)))

        def find(position):
            while parent[position] != position:
                parent[position] = parent[parent[position]]
                position = parent[position]
            return position

        def join(first, second):
            parent[find(self.index[first])] = find(self.index[second])

        on = table.asserted(state, decision)
        for side in SIDES:
            for capacitor, face, node, phase in table.SWITCHES:
                if phase is None or phase in on:
                    join(plate(capacitor, face, side) if face else net(capacitor, side), net(node, side))
        for first, second in CMFB_SWITCHES[CMFB_PHASE[state]]:
            join(first, second)
        return [find(position) for position in range(len(self.items))]

    def step(self, state, vin=0.0, decision=1, vcmi=VCMI, held=(), disturb=None):
        """Settle one state, with vcmi at the given level, and return the differential node voltages.

        An amplifier named in held ("main", "hold") keeps its outputs at their levels of the last
        step, as right after the switches move and before it responds. disturb adds volts to single
        items that a switch holds on a level, as a noise voltage across that switch would.
        """
        # The capacitor values may be set after construction, so the capacitor list is made on the
        # first step. A change after that would leave the held charges on the old values.
        design = dict(self.capacitors, sense=self.sense_capacitance, mismatch=sorted(self.mismatch.items()))
        if self.built is None:
            self.built = design
            self._collect_capacitors()
            self.charges = self._start_charges(vcmi)
        elif self.built != design:
            raise ValueError("capacitor values changed after the first step")
        roots = self._groups(state, decision)
        members = {}
        for position, root in enumerate(roots):
            members.setdefault(root, []).append(self.items[position])

        # amplifiers held by a reset switch
        # A reset switch holds an amplifier output on its quiet level, overriding the amplifier.
        # The main OTA's CMFB then has no loop, so its sink line floats like any island.
        clamped = {item for group in members.values() if "vcm" in group for item in group if item in OUTPUTS}
        sensing = not ({"outp", "outn"} & clamped)

        # driven level or unknown of every group
        driver = {}
        for root, group in members.items():
            driven = [item for item in group if item in LEVELS or item in OUTPUTS and item not in clamped]
            if sensing and "cmg" in group:
                driven.append("cmg")
            if len(driven) > 1:
                raise ValueError(f"{state}: switches short {' and '.join(driven)}")
            driver[root] = driven[0] if driven else None
        floating = [root for root in members if driver[root] is None]
        size = len(floating) + len(OUTPUTS)
        column = {root: position for position, root in enumerate(floating)}
        column.update({name: len(floating) + position for position, name in enumerate(sorted(OUTPUTS))})
        fixed = {"vcm": VCM, "vcmi": vcmi, "vrefp": VCM + VREF / 2, "vrefn": VCM - VREF / 2,
                 "vinp": VCM + vin / 2, "vinn": VCM - vin / 2, "vbn": VBN, "cmg": VBN}

        # voltage of every item as coefficients and a constant
        forms = np.zeros((len(self.items), size))
        constants = np.zeros(len(self.items))
        for position, root in enumerate(roots):
            name = driver[root]
            if name is None:
                forms[position, column[root]] = 1.0
            elif name in OUTPUTS:
                forms[position, column[name]] = 1.0
            else:
                constants[position] = fixed[name] + (disturb or {}).get(self.items[position], 0.0)

        matrix = np.zeros((size, size))
        rhs = np.zeros(size)

        # charge rows: every floating group, and the sink line for the main OTA's common mode
        # The CMFB loop holds cmg where the sinks balance the sources, so the charge that the
        # sensing bank brings onto cmg sets outp + outn instead of a fixed 2 vcm.
        row_of = {root: column[root] for root in floating}
        if sensing:
            row_of[roots[self.index["cmg"]]] = column["outp"]
        rows = np.array([row_of.get(root, -1) for root in roots])[self.own]
        kept = rows >= 0
        capacitance = self.capacitance[kept, None]
        np.add.at(matrix, rows[kept], capacitance * (forms[self.own[kept]] - forms[self.other[kept]]))
        np.add.at(rhs, rows[kept], self.charges[kept]
                  - self.capacitance[kept] * (constants[self.own[kept]] - constants[self.other[kept]]))

        # amplifiers: differential gain, and the hold OTA's output common mode
        for name, gain, offset in (("main", self.gain, self.offset), ("hold", self.hold_gain, self.hold_offset)):
            (positive, negative), (plus, minus) = AMPLIFIERS[name]
            common, difference = column[positive], column[negative]
            if positive in clamped:
                matrix[common, common] = matrix[difference, difference] = 1.0
                rhs[common] = rhs[difference] = VCM
                continue
            if name in held:
                for output in (positive, negative):
                    row = column[output]
                    matrix[row] = 0.0
                    matrix[row, row] = 1.0
                    rhs[row] = self.levels[output]
                continue
            if name == "hold":
                matrix[common, column[positive]] += 1.0
                matrix[common, column[negative]] += 1.0
                rhs[common] = 2 * VCM
            inputs = forms[self.index[plus]] - forms[self.index[minus]]
            matrix[difference, column[positive]] += 1.0
            matrix[difference, column[negative]] -= 1.0
            matrix[difference] += gain * inputs
            rhs[difference] = gain * (offset - constants[self.index[plus]] + constants[self.index[minus]])

        solution = np.linalg.solve(matrix, rhs)
        values = forms @ solution + constants
        self.values = values
        self.charges = self.capacitance * (values[self.own] - values[self.other])
        self.levels = {item: float(values[position]) for position, item in enumerate(self.items)
                       if isinstance(item, str)}
        self.voltages = {node: self.levels[net(node, "p")] - self.levels[net(node, "n")]
                         for node in ("g", "x", "gh", "xh", "out", "hold")}
        return self.voltages

    def decide(self):
        return 1 if self.voltages["out"] > self.comparator_offset else -1

    def sample(self, vin):
        """P1 to P4: returns V(1) and the first decision."""
        for state in ("P1", "P2", "P3"):
            self.step(state, vin)
        decision = self.decide()
        self.step("P4", vin)
        return self.voltages["out"], decision

    def cycle(self, decision, states=table.BIT_CYCLE):
        """S1 to S4 with a registered decision: returns V(k+1) and the next decision."""
        for state in states[:3]:
            self.step(state, decision=decision)
        upcoming = self.decide()
        self.step(states[3], decision=decision)
        return self.voltages["out"], upcoming


def convert(stage, vin, cycles=BITS):
    """One conversion: returns the offset-binary code of b1 to b10."""
    _, decision = stage.sample(vin)
    bits = []
    for index in range(cycles):
        bits.append(decision)
        _, decision = stage.cycle(decision, table.LAST_CYCLE if index == cycles - 1 else table.BIT_CYCLE)
    return sum((1 << (BITS - 1 - k)) for k, bit in enumerate(bits[:BITS]) if bit > 0)


def ideal_code(vin):
    return vin / LSB + 511.5


def residue_error(stage_factory, vin):
    """Residue error of one recharging cycle from V(1) = vin, against the stage's own reference step.

    Each run starts after one conversion of 0 V, so the CDS capacitors hold a steady-state charge.
    """
    def one(start, decision):
        stage = stage_factory()
        convert(stage, 0.0)
        first, _ = stage.sample(start)
        second, _ = stage.cycle(decision)
        return first, second

    low, low_next = one(-0.2, -1)
    high, high_next = one(0.2, 1)
    reference_step = ((low_next - 2 * low) - (high_next - 2 * high)) / 2
    decision = 1 if vin > 0 else -1
    first, second = one(vin, decision)
    return second - 2 * first + decision * reference_step
