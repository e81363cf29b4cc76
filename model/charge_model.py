"""Ideal-switch charge model of the Jalcyc residue and hold networks.

Every state of the switch table is solved as a linear charge problem on the differential half
circuit: each isolated group of plates keeps its charge, each OTA obeys out = -A (v_in - v_os),
and the driven levels are vin, +-Vref and the quiet common modes (zero differentially).
"""
from dataclasses import dataclass, field

import numpy as np

from model import switch_table as table

VREF = 0.5
LSB = 1.0 / 1024
BITS = 10
DRIVEN = {"vcm", "vcmi", "vin", "ref_hi", "ref_lo", "out", "hold", "hold_x"}


@dataclass
class Stage:
    """The residue stage, hold amplifier and comparator as the model sees them."""
    gain: float = 1e3
    offset: float = 0.0
    hold_gain: float = 1e3
    hold_offset: float = 0.0
    comparator_offset: float = 0.0
    capacitors: dict = field(default_factory=lambda: dict(table.CAPACITORS))
    plate_parasitic: float = 1e-18
    charges: dict = field(default_factory=dict)
    voltages: dict = field(default_factory=dict)

    def __post_init__(self):
        self.plates = [(name, plate) for name in self.capacitors for plate in ("top", "bottom")]
        self.charges = {plate: 0.0 for plate in self.plates}

    def _groups(self, state, decision):
        """Union of plates and nodes joined by wires and asserted switches."""
        parent = {}

        def find(item):
            parent.setdefault(item, item)
            while parent[item] != item:
                parent[item] = parent[parent[item]]
                item = parent[item]
            return item

        on = table.asserted(state, decision)
        for capacitor, plate, node, phase in table.SWITCHES:
            if phase is None or phase in on:
                first = (capacitor, plate) if plate else capacitor
                parent[find(first)] = find(node)
        groups = {}
        for item in list(self.plates) + sorted(DRIVEN | {"g", "x", "gh", "xh"}):
            groups.setdefault(find(item), []).append(item)
        return list(groups.values())

    def step(self, state, vin=0.0, decision=1):
        """Settle one state and return the node voltages."""
        groups = self._groups(state, decision)
        unknowns = {}
        level = {}
        clamped = set()
        for index, group in enumerate(groups):
            driven = [item for item in group if isinstance(item, str) and item in DRIVEN]
            # A reset switch holds an amplifier output on its quiet level, overriding the amplifier
            if {"out", "vcm"} <= set(driven) or {"hold", "vcm"} <= set(driven):
                clamped.update(item for item in driven if item in ("out", "hold"))
                driven = [item for item in driven if item not in ("out", "hold")]
            if len(driven) > 1:
                raise ValueError(f"{state}: switches short {' and '.join(driven)}")
            level[index] = driven[0] if driven else None
            if not driven:
                unknowns[index] = len(unknowns)
        size = len(unknowns) + 2
        out, hold = size - 2, size - 1
        fixed = {"vcm": 0.0, "vcmi": 0.0, "vin": vin, "ref_hi": VREF, "ref_lo": -VREF}

        def form(index):
            """Voltage of a group as (coefficients, constant)."""
            coefficients = np.zeros(size)
            name = level[index]
            if name is None:
                coefficients[unknowns[index]] = 1.0
                return coefficients, 0.0
            if name == "out":
                coefficients[out] = 1.0
                return coefficients, 0.0
            if name in ("hold", "hold_x"):
                coefficients[hold] = 1.0 if name == "hold" else -1.0
                return coefficients, 0.0
            return coefficients, fixed[name]

        where = {item: index for index, group in enumerate(groups) for item in group}
        matrix = np.zeros((size, size))
        rhs = np.zeros(size)

        # Charge of every isolated group
        for index, row in unknowns.items():
            held = 0.0
            for item in groups[index]:
                if not isinstance(item, tuple):
                    continue
                name, plate = item
                capacitance = self.capacitors[name]
                top, top_constant = form(where[(name, "top")])
                bottom, bottom_constant = form(where[(name, "bottom")])
                sign = 1.0 if plate == "top" else -1.0
                own, own_constant = (top, top_constant) if plate == "top" else (bottom, bottom_constant)
                matrix[row] += sign * capacitance * (top - bottom) + self.plate_parasitic * own
                rhs[row] -= sign * capacitance * (top_constant - bottom_constant) + self.plate_parasitic * own_constant
                held += self.charges[item]
            rhs[row] += held

        # Amplifiers
        for row, node, gain, offset, name in ((out, "g", self.gain, self.offset, "out"),
                                              (hold, "gh", self.hold_gain, self.hold_offset, "hold")):
            matrix[row, row] += 1.0
            if name in clamped:
                continue
            coefficients, constant = form(where[node])
            matrix[row] += gain * coefficients
            rhs[row] += gain * (offset - constant)

        solution = np.linalg.solve(matrix, rhs)

        def value(index):
            coefficients, constant = form(index)
            return float(coefficients @ solution + constant)

        for name, plate in self.plates:
            top = value(where[(name, "top")])
            bottom = value(where[(name, "bottom")])
            own = top if plate == "top" else bottom
            sign = 1.0 if plate == "top" else -1.0
            self.charges[(name, plate)] = sign * self.capacitors[name] * (top - bottom) + self.plate_parasitic * own
        self.voltages = {node: value(where[node]) for node in ("g", "x", "gh", "xh", "out", "hold")}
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
