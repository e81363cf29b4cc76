"""Sequencer bench: the RTL against the charge model's decisions, and a reset test of its gate netlist."""
import os
import re
import shutil
import subprocess
import sys
from collections import namedtuple

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import charge_model  # noqa: E402
from model import switch_table as table  # noqa: E402

SEED = 2273
RANDOM_INPUTS = 1024
CYCLES = charge_model.BITS
LSB = charge_model.LSB
FULL_SCALE = charge_model.VREF
OVERRANGE = 0.6
SPECIAL_INPUTS = (0.0, FULL_SCALE, -FULL_SCALE, OVERRANGE, -OVERRANGE,
                  0.5 * LSB, -0.5 * LSB, 1.5 * LSB, -1.5 * LSB)

CONVERSION = table.SAMPLING + table.BIT_CYCLE * (CYCLES - 1) + table.LAST_CYCLE
POSITION = {name: position for position, name, _ in table.PHASES}
CM1, CM2 = 33, 34
IDLE_GAPS = 40
LONGEST_GAP = 7
TAIL = 4
RESET_TRIALS = {"conversion": 12, "idle": 6}

LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"
PRIMITIVES = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"

Row = namedtuple("Row", "state conversion start comp phases dout valid")


class BenchError(Exception):
    pass


# Source of decisions

def model_decisions(inputs):
    """Decisions b1 to b10 (+1 or -1) and the code of each input, converted back to back on one stage."""
    stage = charge_model.Stage()
    decisions = np.zeros((len(inputs), CYCLES), dtype=int)
    for row, vin in enumerate(inputs):
        _, decision = stage.sample(float(vin))
        for index in range(CYCLES):
            decisions[row, index] = decision
            states = table.LAST_CYCLE if index == CYCLES - 1 else table.BIT_CYCLE
            _, decision = stage.cycle(decision, states)
    weights = 1 << np.arange(CYCLES - 1, -1, -1)
    codes = ((decisions > 0) * weights).sum(axis=1)
    return decisions, codes


def bench_inputs(rng):
    return np.concatenate([SPECIAL_INPUTS, rng.uniform(-FULL_SCALE, FULL_SCALE, RANDOM_INPUTS)])


# Expected words

def phase_word(state, decision, row):
    """Phase bits of a state from the switch table, with cm1 and cm2 alternating every period from
    cm2 in the period that reset leaves.

    The charge model puts cm2 in every P1, which holds only for a P1 an even number of periods after
    reset, so conversions_from_cm1 counts the conversions that start otherwise.
    """
    word = 0
    for name in table.asserted("P1" if state == "idle" else state, decision):
        word |= 1 << POSITION[name]
    return word | 1 << (CM1 if row % 2 else CM2)


def starts(count, rng):
    """Idle periods before each conversion and whether start is held high through it."""
    gaps = np.zeros(count, dtype=int)
    gaps[0] = 3
    chosen = rng.choice(np.arange(1, count), size=min(IDLE_GAPS, count - 1), replace=False)
    gaps[chosen] = rng.integers(1, LONGEST_GAP + 1, size=len(chosen))
    held = rng.random(count) < 0.5
    return gaps, held


def expected_rows(decisions, codes, gaps, held, rng):
    """One row a clock period from reset: the inputs driven in it and the words expected in it.

    The sequencer idles in P1. A conversion's P1 is the period in which start is seen. comp is
    sampled on the edge that leaves P4, each S4 and R4, so it carries b1 in P4 and b(k+1) in the S4
    of cycle k. In R4 and every other period comp gets seeded noise, as does start after P1 of a
    conversion that does not hold it, and the sequencer must ignore both.
    """
    rows = []
    dout, valid = 0, 0

    def add(state, conversion, start, comp, decision=1):
        nonlocal valid
        rows.append(Row(state, conversion, int(start), int(comp), phase_word(state, decision, len(rows)),
                        dout, valid))
        valid = 0

    for conversion, code in enumerate(codes):
        for _ in range(gaps[conversion]):
            add("idle", conversion, 0, rng.integers(2))
        decision = 1
        for position, state in enumerate(CONVERSION):
            cycle, step = divmod(position, 4)
            if position == 0 or held[conversion]:
                start = 1
            else:
                start = rng.integers(2)
            if step == 3 and cycle < CYCLES:
                comp = decisions[conversion, cycle] > 0
            else:
                comp = rng.integers(2)
            if cycle > 0:
                decision = decisions[conversion, cycle - 1]
            add(state, conversion, start, comp, decision)
        dout, valid = int(code), 1
    for _ in range(TAIL):
        add("idle", len(codes), 0, rng.integers(2))
    return rows


def conversions_from_cm1(rows):
    """Conversions whose P1 has cm1 asserted, which follow an odd number of periods since reset."""
    return sum(1 for row in rows if row.state == "P1" and row.phases >> CM1 & 1)


def vector(row):
    return row.start << 52 | row.comp << 51 | row.valid << 50 | row.dout << 40 | row.phases


def write_vectors(rows, path):
    with open(path, "w") as file:
        for row in rows:
            file.write(f"{vector(row):014x}\n")


# Simulator output

def parse_figures(text, names):
    """The integer figures named, each printed once as 'name = N' before a final 'done'."""
    lines = text.splitlines()
    errors = [line for line in lines if line.startswith("error")]
    if errors:
        raise BenchError(errors[0])
    if "done" not in (line.strip() for line in lines):
        raise BenchError("the simulation stopped before its summary")
    figures = {}
    for line in lines:
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in figures:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} = {value} is not a count")
        figures[name] = int(value)
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the simulation output")
    return figures


def mismatches(text, rows, limit=10):
    """The first mismatched rows, each with its conversion, state and the expected and simulated words."""
    found = []
    for match in re.finditer(r"^mismatch (\d+) ([01xz]{40}) ([01xz]{10}) ([01xz])$", text, re.M):
        index = int(match.group(1))
        row = rows[index]
        want = f"{row.phases:040b} {row.dout:010b} {row.valid}"
        got = " ".join(match.groups()[1:])
        found.append(f"row {index}, conversion {row.conversion}, {row.state}: expected {want}, got {got}")
        if len(found) == limit:
            break
    return found


# Tools

def run(command, folder, log, env=None):
    with open(os.path.join(folder, log), "w") as file:
        result = subprocess.run(command, cwd=folder, stdout=file, stderr=subprocess.STDOUT, env=env)
    with open(os.path.join(folder, log)) as file:
        text = file.read()
    if result.returncode != 0:
        tail = text.strip().splitlines()[-1:] or ["no output"]
        raise BenchError(f"{command[0]} exited with {result.returncode} ({log}: {tail[0]})")
    return text


def require(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"{', '.join(missing)} not found on PATH")


def kit_file(relative):
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set")
    path = os.path.join(os.environ["PDK_ROOT"], relative)
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing")
    return path


# RTL against the model

def check_rtl(folder, rows):
    write_vectors(rows, os.path.join(folder, "vectors.hex"))
    run(["iverilog", "-g2012", "-o", "rtl.vvp", os.path.join(ROOT, "rtl/sequencer.sv"),
         os.path.join(ROOT, "benches/sequencer_tb.sv")], folder, "rtl_compile.log")
    text = run(["vvp", "-n", "rtl.vvp", "+vectors=vectors.hex", f"+rows={len(rows)}"], folder, "rtl_sim.log")
    figures = parse_figures(text, ("failures", "words_checked", "phase_words_checked"))
    if figures["phase_words_checked"] != len(rows):
        raise BenchError(f"{figures['phase_words_checked']} of {len(rows)} periods were checked")
    published = sum(row.valid for row in rows)
    if figures["words_checked"] != published:
        raise BenchError(f"{figures['words_checked']} of {published} output words were checked")
    return figures, mismatches(text, rows)


# Gate netlist and reset

def functional_cells(text):
    """The kit's cell models without their specify blocks, which Icarus cannot compile.

    The blocks hold zero delays and timing checks, and their $setuphold lines also drive the
    delayed_* copies of the inputs that the primitives read. Each copy is wired to its input instead.
    """
    modules = re.findall(r"\bmodule\b.*?\bendmodule\b", text, flags=re.S)
    if not modules:
        raise BenchError("no modules in the kit's cell models")

    def rewrite(match):
        body = re.sub(r"\bspecify\b.*?\bendspecify\b", "", match.group(0), flags=re.S)
        copies = sorted(set(re.findall(r"\bdelayed_(\w+)", body)))
        wires = "".join(f"\tassign delayed_{name} = {name};\n" for name in copies)
        return body[:-len("endmodule")] + wires + "endmodule"

    return re.sub(r"\bmodule\b.*?\bendmodule\b", rewrite, text, flags=re.S)


def synthesise(folder):
    liberty = kit_file(LIBERTY)
    script = "; ".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {os.path.join(ROOT, 'rtl/sequencer.sv')} --top sequencer",
        "synth -top sequencer -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean -purge",
        "hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "check -assert",
        "write_verilog -noattr -noexpr gates.v",
    ])
    env = dict(os.environ, TMPDIR="/tmp")
    run(["yosys", "-q", "-p", script], folder, "synth.log", env=env)
    with open(os.path.join(folder, "gates.v")) as file:
        netlist = file.read()
    cells = re.findall(r"^\s*(\S+)\s+\S+\s*\($", netlist, re.M)
    if not cells or any(not cell.startswith("sg13g2_") for cell in cells):
        raise BenchError("the gate netlist holds cells outside the kit's library")
    if "sg13g2_dfrbpq_1" not in cells and "sg13g2_dfrbp_1" not in cells:
        raise BenchError("the gate netlist has no flops with reset")
    return len(cells)


def reset_trials(rng):
    """Lines of the reset test: kind, edges before the reset, its delay after the last edge in ns,
    periods held, periods idle after release and a pattern for start and comp."""
    lines = [("power_up", 0, int(rng.integers(1, 1100)))]
    lines += [("conversion", int(rng.integers(1, len(CONVERSION))), int(rng.integers(1, 2200)))
              for _ in range(RESET_TRIALS["conversion"])]
    lines += [("idle", int(rng.integers(1, 6)), int(rng.integers(1, 2200)))
              for _ in range(RESET_TRIALS["idle"])]
    order = [lines[0]] + [lines[index] for index in rng.permutation(np.arange(1, len(lines)))]
    return [(kind, periods, offset, int(rng.integers(1, 4)), int(rng.integers(2, 6)), int(rng.integers(0, 1 << 31)))
            for kind, periods, offset in order]


def prepare_gates(folder):
    """Gate netlist and functional cell models in the run folder, as Icarus sources."""
    synthesise(folder)
    with open(kit_file(CELL_MODELS)) as file:
        cells = functional_cells(file.read())
    with open(os.path.join(folder, "cells.v"), "w") as file:
        file.write(cells)
    with open(os.path.join(folder, "gates.v")) as file:
        netlist = file.read()
    with open(os.path.join(folder, "gates_timed.v"), "w") as file:
        file.write("`timescale 1ns / 1ps\n" + netlist)
    return ["gates_timed.v", "cells.v", kit_file(PRIMITIVES)]


def check_gates(folder, rows, sources):
    """The same vectors on the gate netlist, so the netlist under the reset test is known to match."""
    write_vectors(rows, os.path.join(folder, "vectors.hex"))
    run(["iverilog", "-g2012", "-o", "gates.vvp", os.path.join(ROOT, "benches/sequencer_tb.sv")] + sources,
        folder, "gates_compile.log")
    text = run(["vvp", "-n", "gates.vvp", "+vectors=vectors.hex", f"+rows={len(rows)}"], folder, "gates_sim.log")
    figures = parse_figures(text, ("failures", "words_checked", "phase_words_checked"))
    if figures["phase_words_checked"] != len(rows):
        raise BenchError(f"{figures['phase_words_checked']} of {len(rows)} periods were checked on gates")
    return figures["failures"]


def check_reset(folder, rng, sources):
    trials = reset_trials(rng)
    with open(os.path.join(folder, "reset_trials.txt"), "w") as file:
        for trial in trials:
            file.write(" ".join(str(item) for item in trial) + "\n")

    run(["iverilog", "-g2012", "-o", "reset.vvp", os.path.join(ROOT, "benches/sequencer_reset_tb.sv")] + sources,
        folder, "reset_compile.log")
    text = run(["vvp", "-n", "reset.vvp", "+trials=reset_trials.txt"], folder, "reset_sim.log")
    figures = parse_figures(text, ("power_up_unknowns", "reset_trials", "reset_checks", "reset_unknowns"))
    if figures["reset_trials"] != len(trials):
        raise BenchError(f"{figures['reset_trials']} of {len(trials)} reset trials ran")
    # Flops that start known would make the test vacuous.
    if figures["power_up_unknowns"] == 0:
        raise BenchError("the gate netlist showed no unknown output before its first reset")
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("no run folder: set SIGNOFF_DIR or give one")
    os.makedirs(folder, exist_ok=True)
    folder = os.path.abspath(folder)
    require("iverilog", "vvp", "yosys")
    for relative in (LIBERTY, CELL_MODELS, PRIMITIVES):
        kit_file(relative)

    rng = np.random.default_rng(SEED)
    inputs = bench_inputs(rng)
    decisions, codes = model_decisions(inputs)
    gaps, held = starts(len(inputs), rng)
    rows = expected_rows(decisions, codes, gaps, held, rng)

    figures, found = check_rtl(folder, rows)
    for line in found:
        print(f"mismatch: {line}")
    sources = prepare_gates(folder)
    gate_failures = check_gates(folder, rows, sources)
    reset = check_reset(folder, np.random.default_rng(SEED + 1), sources)

    print(f"conversions = {len(codes)}")
    print(f"idle_gaps = {int(np.count_nonzero(gaps))}")
    print(f"conversions_from_cm1 = {conversions_from_cm1(rows)}")
    for name in ("failures", "words_checked", "phase_words_checked"):
        print(f"{name} = {figures[name]}")
    print(f"gate_failures = {gate_failures}")
    for name in ("reset_trials", "reset_checks", "reset_unknowns"):
        print(f"{name} = {reset[name]}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BenchError as error:
        print(f"sequencer bench: {error}", file=sys.stderr)
        sys.exit(1)
