"""Converter model: the switch table's charge model with the block figures of one corner, run on a whole sine at once."""
import math
from dataclasses import dataclass, fields

import numpy as np

from model import charge_model as cm
from model import switch_table as table
from model import wiring

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
PERIOD_NS = 2272.7
DEAD_NS = 20.0
SAMPLES = 4096
CYCLES = 409
AMPLITUDE = 0.5 * 10 ** (-1 / 20)
DRAWS = 20
AMPLIFIERS = ("main", "hold")


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    """Block figures of one corner, each in the unit its name ends with."""
    temperature_c: float
    main_gain_db: float
    main_offset_mv: float
    main_tau_ns: float
    main_noise_uv: float
    hold_gain_db: float
    hold_offset_mv: float
    hold_tau_ns: float
    hold_noise_uv: float
    comparator_offset_mv: float
    comparator_noise_uv: float
    settle_ns: float = PERIOD_NS - DEAD_NS
    mismatch_percent: float = 1.0

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"parameter {item.name} is {value!r}, not a finite number")
        for name in ("main_tau_ns", "hold_tau_ns", "settle_ns"):
            if getattr(self, name) <= 0:
                raise ParameterError(f"parameter {name} must be positive, got {getattr(self, name)}")
        for name in ("main_noise_uv", "hold_noise_uv", "comparator_noise_uv", "mismatch_percent"):
            if getattr(self, name) < 0:
                raise ParameterError(f"parameter {name} must not be negative, got {getattr(self, name)}")
        if self.temperature_c <= -KELVIN:
            raise ParameterError(f"parameter temperature_c is {self.temperature_c}, below absolute zero")

    @classmethod
    def from_mapping(cls, values):
        """Parameters from name = value pairs; values may be numbers or the text of numbers."""
        known = {item.name: item for item in fields(cls)}
        unknown = sorted(set(values) - set(known))
        if unknown:
            raise ParameterError(f"unknown parameter {', '.join(unknown)}")
        required = [name for name, item in known.items() if item.default is item.default_factory]
        missing = [name for name in required if name not in values]
        if missing:
            raise ParameterError(f"missing parameter {', '.join(missing)}")
        found = {}
        for name, value in values.items():
            try:
                found[name] = float(value) if isinstance(value, str) else value
            except ValueError:
                raise ParameterError(f"parameter {name} is {value!r}, not a number") from None
        return cls(**found)

    def settling(self, amplifier):
        return math.exp(-self.settle_ns / getattr(self, f"{amplifier}_tau_ns"))


def ideal_parameters(temperature_c=27.0):
    """A converter with no block errors: 200 dB of gain, no offset, 1 ps time constants, no noise."""
    return Parameters(temperature_c=temperature_c, main_gain_db=200.0, main_offset_mv=0.0, main_tau_ns=1e-3,
                      main_noise_uv=0.0, hold_gain_db=200.0, hold_offset_mv=0.0, hold_tau_ns=1e-3,
                      hold_noise_uv=0.0, comparator_offset_mv=0.0, comparator_noise_uv=0.0, mismatch_percent=0.0)


def mismatch(draw, sigma):
    """Scale of each capacitor of each side for one draw, and the generator that then draws its noise.
    Draw d is seeded with d; draw None is the nominal stage."""
    keys = [(name, side) for side in cm.SIDES for name in table.CAPACITORS]
    if draw is None:
        return {key: 1.0 for key in keys}, None
    generator = np.random.default_rng(draw)
    factors = 1.0 + sigma * generator.standard_normal(len(keys))
    return dict(zip(keys, factors)), generator


def build_stage(parameters, couplings=(), corner="tt", scales=None):
    """Stage of one corner in cap_cmim units, with the extraction's couplings where given."""
    stage = wiring.stage_factory(corner, list(couplings), gain=10 ** (parameters.main_gain_db / 20),
                                 offset=parameters.main_offset_mv * 1e-3, trim=False)()
    stage.hold_gain = 10 ** (parameters.hold_gain_db / 20)
    stage.hold_offset = parameters.hold_offset_mv * 1e-3
    stage.comparator_offset = parameters.comparator_offset_mv * 1e-3
    if scales:
        stage.mismatch = dict(scales)
    return stage


# probing

class Steps:
    """Affine maps of every step of one stage: V_next = A V + b + vin u + noise columns.

    Every state is affine in the item voltages of the step before for a fixed decision, so each
    (state, decision) is probed once with Stage.step and cached.
    """

    def __init__(self, stage, parameters, noise=True):
        self.stage = stage
        self.parameters = parameters
        self.noise = noise
        stage.step("P1")
        self.size = len(stage.items)
        self.out = (stage.index["outp"], stage.index["outn"])
        self.settling = {name: parameters.settling(name) for name in AMPLIFIERS}
        self.temperature = parameters.temperature_c + KELVIN
        self.maps = {}
        self.events = {}

    def charges(self, values):
        return self.stage.capacitance * (values[self.stage.own] - values[self.stage.other])

    def levels(self, values):
        return {item: float(values[position]) for position, item in enumerate(self.stage.items) if isinstance(item, str)}

    def solve(self, state, decision, values, vin=0.0, offsets=(0.0, 0.0), disturb=None, held=()):
        stage = self.stage
        stage.charges = self.charges(values)
        stage.levels = self.levels(values)
        stage.offset = self.parameters.main_offset_mv * 1e-3 + offsets[0]
        stage.hold_offset = self.parameters.hold_offset_mv * 1e-3 + offsets[1]
        stage.step(state, vin=vin, decision=decision, held=held, disturb=disturb)
        return stage.values.copy()

    def settled(self, state, decision, values, **settings):
        """End of a step with each OTA's settling error blended in: x_final + (x_0+ - x_final) e^(-t/tau),
        with x_0+ the charge solution with that OTA's outputs still at their last levels. Slewing is
        left out."""
        final = self.solve(state, decision, values, **settings)
        result = final.copy()
        for name in AMPLIFIERS:
            if self.settling[name] > 1e-15:
                start = self.solve(state, decision, values, held=(name,), **settings)
                result += self.settling[name] * (start - final)
        return result

    def nodes(self, state, decision):
        """Nodes of a state as the switches join them, not counting joins to a level, each with the
        levels it is switched to."""
        stage = self.stage
        parent = list(range(self.size))

        def find(position):
            while parent[position] != position:
                parent[position] = parent[parent[position]]
                position = parent[position]
            return position

        attached = {}
        on = table.asserted(state, decision)
        for side in cm.SIDES:
            for capacitor, face, node, phase in table.SWITCHES:
                if phase is not None and phase not in on:
                    continue
                item = stage.index[cm.plate(capacitor, face, side) if face else cm.net(capacitor, side)]
                other = stage.index[cm.net(node, side)]
                if stage.items[other] in cm.LEVELS:
                    attached.setdefault(item, set()).add(stage.items[other])
                else:
                    parent[find(item)] = find(other)
        members = {}
        for position in range(self.size):
            members.setdefault(find(position), []).append(position)
        found = []
        for group in members.values():
            levels = set().union(*(attached.get(position, set()) for position in group))
            if levels:
                found.append((group, levels))
        return found

    def free(self, state, decision):
        """Plates that neither a level nor an OTA output holds in a state."""
        stage = self.stage
        roots = stage._groups(state, decision)
        held = {roots[position] for position, item in enumerate(stage.items) if item in cm.LEVELS | cm.OUTPUTS}
        return {position for position, item in enumerate(stage.items)
                if isinstance(item, tuple) and roots[position] not in held}

    def sampled(self, state, following, decision):
        """kT/C noise at the end of a state on every node that a switch holds on a level and that
        leaves at least one plate floating in the following state: the items of each node, and one
        column of node volts per independent source.

        The node voltages have the covariance k T C^-1, with C the capacitance matrix of these nodes
        and every other node taken as quiet, so a capacitor with a switch on each plate gets k T / C
        across it. The noise is applied as a level offset within the step, so the OTAs answer it as
        they would a slow noise.
        """
        floating = self.free(following, decision if following in ("S1", "S2") else 1)
        stage = self.stage
        groups = [group for group, _ in self.nodes(state, decision) if floating.intersection(group)]
        if not groups:
            return [], np.zeros((0, 0))
        where = np.full(self.size, -1)
        for number, group in enumerate(groups):
            where[group] = number
        matrix = np.zeros((len(groups), len(groups)))
        own, other = where[stage.own], where[stage.other]
        for first, second, capacitance in zip(own, other, stage.capacitance):
            if first < 0 or first == second:
                continue
            matrix[first, first] += capacitance
            if second >= 0:
                matrix[first, second] -= capacitance
        covariance = BOLTZMANN * self.temperature * np.linalg.inv(matrix)
        root = np.linalg.cholesky((covariance + covariance.T) / 2)
        return [[stage.items[position] for position in group] for group in groups], root

    def affine(self, state, decision):
        """Map of a state: matrix on the last item voltages, constant, slope on vin and one column per
        volt of each OTA's offset noise."""
        key = (state, decision)
        if key not in self.maps:
            zero = np.zeros(self.size)
            base = self.settled(state, decision, zero)
            matrix = np.empty((self.size, self.size))
            for position in range(self.size):
                unit = zero.copy()
                unit[position] = 1.0
                matrix[:, position] = self.settled(state, decision, unit) - base
            slope = self.settled(state, decision, zero, vin=1.0) - base
            columns = []
            for amplifier in range(len(AMPLIFIERS)):
                offsets = [0.0, 0.0]
                offsets[amplifier] = 1e-3
                columns.append((self.settled(state, decision, zero, offsets=tuple(offsets)) - base) / 1e-3)
            self.maps[key] = (matrix, base, slope, np.array(columns).T)
        return self.maps[key]

    def noise_columns(self, state, following, decision):
        """Columns of every noise event of a step, each scaled to its rms: one for each OTA's offset,
        which takes a fresh input-referred noise draw in every step, then the kT/C sources."""
        key = (state, following, decision)
        if key not in self.events:
            _, base, _, offsets = self.affine(state, decision)
            columns = [offsets[:, amplifier] * getattr(self.parameters, f"{name}_noise_uv") * 1e-6
                       for amplifier, name in enumerate(AMPLIFIERS)]
            zero = np.zeros(self.size)
            nodes, root = self.sampled(state, following, decision)
            for source in range(root.shape[1]):
                disturb = {item: root[number, source] for number, items in enumerate(nodes) for item in items}
                columns.append(self.settled(state, decision, zero, disturb=disturb) - base)
            self.events[key] = np.array(columns).T
        return self.events[key]


def schedule():
    """(state, following state, decides) of one conversion; decides marks the steps whose output is compared."""
    states = list(table.SAMPLING)
    for cycle in range(cm.BITS):
        states += list(table.LAST_CYCLE if cycle == cm.BITS - 1 else table.BIT_CYCLE)
    following = states[1:] + ["P1"]
    return [(state, after, state in ("P3", "S3")) for state, after in zip(states, following)]


def decisions(state):
    return (1, -1) if state in ("S1", "S2") else (1,)


def run(steps, vin, generator=None, start=None):
    """Codes of one conversion of every input in vin, all at once. start holds the item voltages
    before P1; generator, where given, draws the noise."""
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    count = vin.size
    values = np.repeat((start if start is not None else np.zeros(steps.size))[:, None], count, axis=1)
    parameters = steps.parameters
    threshold = parameters.comparator_offset_mv * 1e-3
    noisy = generator is not None and steps.noise
    upcoming = registered = np.ones(count)
    bits = []
    for state, following, decides in schedule():
        if state == "S1":
            registered = upcoming
            bits.append(registered)
        outcomes = []
        for decision in decisions(state):
            matrix, base, slope, _ = steps.affine(state, decision)
            found = matrix @ values + base[:, None] + slope[:, None] * vin[None, :]
            if noisy:
                noise = steps.noise_columns(state, following, decision)
                found += noise @ generator.standard_normal((noise.shape[1], count))
            outcomes.append(found)
        values = outcomes[0] if len(outcomes) == 1 else np.where(registered[None, :] > 0, outcomes[0], outcomes[1])
        if decides:
            out = values[steps.out[0]] - values[steps.out[1]]
            if noisy and parameters.comparator_noise_uv > 0:
                out = out + parameters.comparator_noise_uv * 1e-6 * generator.standard_normal(count)
            upcoming = np.where(out > threshold, 1.0, -1.0)
    weights = 1 << np.arange(cm.BITS - 1, -1, -1)
    return (np.array(bits).T > 0).astype(int) @ weights, values


def warm_start(steps):
    """Item voltages after a noise-free conversion of 0 V from an empty stage."""
    steps.stage.built = None
    steps.stage.step("P1")
    _, values = run(steps, 0.0, None, steps.stage.values.copy())
    return values[:, 0]


# figures

def sine(samples=SAMPLES, cycles=CYCLES, amplitude=AMPLITUDE):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)


def volts(codes):
    return (np.asarray(codes, dtype=float) - (2 ** cm.BITS - 1) / 2) * cm.LSB


def sndr_db(signal, cycles=CYCLES):
    """SNDR of a coherent record: the signal bin against every other bin but DC, no window."""
    spectrum = np.abs(np.fft.fft(np.asarray(signal, dtype=float))) ** 2
    count = len(spectrum)
    if not 0 < cycles < count / 2:
        raise ValueError(f"signal bin {cycles} outside a record of {count} samples")
    wanted = spectrum[cycles] + spectrum[count - cycles]
    rest = spectrum[1:].sum() - wanted
    if rest <= 0:
        return math.inf
    return 10 * math.log10(wanted / rest)


def draw_sndr(parameters, draw, couplings=(), corner="tt", noise=True):
    scales, generator = mismatch(draw, parameters.mismatch_percent / 100)
    steps = Steps(build_stage(parameters, couplings, corner, scales), parameters, noise=noise)
    start = warm_start(steps)
    codes, _ = run(steps, sine(), generator if noise else None, start)
    return sndr_db(volts(codes))


def worst_sndr(parameters, couplings=(), corner="tt", draws=DRAWS, noise=True):
    """SNDR of every mismatch draw 0 to draws - 1 and the worst of them."""
    found = [draw_sndr(parameters, draw, couplings, corner, noise) for draw in range(draws)]
    return min(found), found


def code(vin, parameters, couplings=(), corner="tt"):
    """Noise-free, mismatch-free code of DC inputs (a number or an array), each converted after one
    conversion of 0 V. couplings are the extraction's wiring terms (model.wiring.sided)."""
    steps = Steps(build_stage(parameters, couplings, corner), parameters, noise=False)
    codes, _ = run(steps, vin, None, warm_start(steps))
    return int(codes[0]) if np.ndim(vin) == 0 else codes
