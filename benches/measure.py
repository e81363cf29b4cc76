"""Figures from transient waveforms: output words, code error, comparator levels and supply power."""
import numpy as np

LSB = 1.0 / 1024
MID_CODE = 511.5


class MeasureError(Exception):
    pass


def read_table(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: the first line must name the columns, starting with time")
    if not rows:
        raise MeasureError(f"{path}: no samples")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a row holds something that is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the {len(header)} named columns")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    return {name: data[:, index] for index, name in enumerate(header)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name} (have {', '.join(sorted(table))})")
    return table[name]


def rising_edges(time, signal, threshold):
    """Times at which the signal crosses the threshold upward, interpolated."""
    above = signal >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, moments):
    return np.interp(moments, time, signal)


def words(table, supply, bits=10, delay=200e-9):
    """Output words read shortly after each rising edge of valid. A bit between 30% and 70% of the
    supply is an error, never a guess."""
    time = column(table, "time")
    valid = column(table, "v(valid)")
    found = []
    for edge in rising_edges(time, valid, supply / 2):
        moment = edge + delay
        if moment > time[-1]:
            raise MeasureError(f"the run ends before the word at {edge * 1e6:.2f} us can be read")
        code = 0
        for bit in range(bits - 1, -1, -1):
            level = float(value_at(time, column(table, f"v(dout{bit})"), moment))
            if 0.3 * supply < level < 0.7 * supply:
                raise MeasureError(f"dout{bit} is {level:.3f} V at {moment * 1e6:.2f} us, between logic levels")
            code = code << 1 | (level >= 0.5 * supply)
        found.append((edge, code))
    return found


def undecided_edges(table, supply, clock="v(clk)", output="v(xdut.q)", strobe="v(xdut.xctrl.s_lat)", lead=50e-9):
    """Clock edges that register a comparator decision while its output is between logic levels."""
    time = column(table, "time")
    edges = rising_edges(time, column(table, clock), supply / 2)
    latched = value_at(time, column(table, strobe), edges - lead) > supply / 2
    levels = value_at(time, column(table, output), edges)
    bad = latched & (levels > 0.3 * supply) & (levels < 0.7 * supply)
    return [(float(edge), float(level)) for edge, level in zip(edges[bad], levels[bad])], int(latched.sum())


def ideal_code(vin):
    return vin / LSB + MID_CODE


def code_error(code, vin):
    return abs(code - ideal_code(vin))


def average_power(table, supply, start, stop, current="i(vdda)"):
    """Mean power drawn from a supply source between two moments, in W. ngspice gives a source's
    current flowing into its positive node, so the drawn current is its negative."""
    time = column(table, "time")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run")
    drawn = -column(table, current)
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, drawn)
    return supply * np.trapezoid(values, grid) / (stop - start)


def settle_time(table, supply, window=10e-3, hold=0.0):
    """From the supply at 90% until both OTA output common modes stay within the window of vcm,
    sampled 50 ns before each rising clock edge, away from switching. They must then stay there for
    at least hold seconds before the run ends."""
    time = column(table, "time")
    supply_node = column(table, "v(vdda)")
    ready = rising_edges(time, supply_node, 0.9 * supply)
    if len(ready) == 0:
        raise MeasureError("the supply never reaches 90%")
    moments = rising_edges(time, column(table, "v(clk)"), supply / 2) - 50e-9
    moments = moments[moments > ready[0]]
    if len(moments) < 2:
        raise MeasureError("no clock edges after the supply ramp")
    reference = value_at(time, column(table, "v(vcm)"), moments)
    worst = np.zeros(len(moments))
    for positive, negative in (("v(xdut.outp)", "v(xdut.outn)"), ("v(xdut.hop)", "v(xdut.hon)")):
        common = (value_at(time, column(table, positive), moments)
                  + value_at(time, column(table, negative), moments)) / 2
        worst = np.maximum(worst, np.abs(common - reference))
    outside = np.nonzero(worst > window)[0]
    if len(outside) and outside[-1] == len(moments) - 1:
        raise MeasureError(f"an output common mode is still {worst[-1] * 1e3:.1f} mV from vcm at the end of the run")
    settled = moments[outside[-1] + 1] if len(outside) else moments[0]
    if moments[-1] - settled < hold:
        raise MeasureError(f"the output common modes held for only {(moments[-1] - settled) * 1e6:.1f} us before the run ended")
    return settled - ready[0], worst[-1]


def conversion_residues(time, residue, period, count, conversion=1, lead=40e-9, length=44):
    """V(1) to V(count) of a conversion in a run whose sequencer leaves reset in P1: V(1) is read
    lead before the edge that ends P4 (the fourth) and each later V(k) before the edge that ends an S4,
    every four edges. conversion counts the conversions of the run from 1, length periods each."""
    moments = period * ((conversion - 1) * length + 4 * np.arange(1, count + 1)) - lead
    if moments[-1] > time[-1]:
        raise MeasureError(f"the run ends before V({count}) of conversion {conversion}")
    return value_at(time, residue, moments)


def residue_errors(time, residue, period, chains, first=8, lead=40e-9, chain_periods=8):
    """Residue error of each chain under test, in V, from a run of back-to-back chains of P1 to P4
    and S1 to S4, the first starting after first periods. chains gives the decision b of each
    chain; the last two must be
    the reference chains from V(k) = 0 with b = +1 and b = -1. V(k) is read at the end of P4 and
    V(k+1) at the end of S4. The reference step is [V'(b = -1) - V'(b = +1)]/2, each taken less 2V(k),
    so a gain error of the recharge cancels from it and shows in full in the chains under test."""
    def levels(chain):
        start = (first + chain * chain_periods) * period
        moments = np.array([start + 4 * period, start + 8 * period]) - lead
        if moments[-1] > time[-1]:
            raise MeasureError(f"the run ends before chain {chain + 1} does")
        return value_at(time, residue, moments)

    if len(chains) < 3 or list(chains[-2:]) != [1, -1] or any(b not in (1, -1) for b in chains):
        raise MeasureError("decisions must be +1 or -1 and end with the reference chains +1, -1")
    steps = [levels(chain) for chain in range(len(chains))]
    (start_up, end_up), (start_down, end_down) = steps[-2], steps[-1]
    reference = ((end_down - 2 * start_down) - (end_up - 2 * start_up)) / 2
    errors = [end - 2 * start + b * reference for (start, end), b in zip(steps[:-2], chains[:-2])]
    return errors, reference, [start for start, _ in steps]
