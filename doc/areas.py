"""Device area of each block from its schematic, and the drawn stage's outline: python3 doc/areas.py [GDS]."""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCALE = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}
RESISTORS = ("rhigh", "rppd", "rsil")

# blocks of the converter as cells/jalcyc.sp and cells/control.sp hold them: (name, cell, copies)
BLOCKS = [
    ("residue stage (main OTA, residue network)", "residue_stage", 1),
    ("hold OTA", "ota_hold", 1),
    ("hold network", "hold_network", 1),
    ("comparator (preamp, latch)", "comparator", 1),
    ("bias network", "bias_gen", 1),
    ("phase drivers, fast turn-off", "phase_driver", 16),
    ("phase drivers, late turn-off", "phase_driver_late", 24),
]


class AreaError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([unpm]?)", text)
    if not match:
        raise AreaError(f"'{text}' is not a length")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def subcircuit(cell):
    path = os.path.join(ROOT, "cells", f"{cell}.sp")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise AreaError(f"cannot read {path}: {error.strerror}") from None
    match = re.search(rf"^\.subckt {cell}\b.*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise AreaError(f"{path} has no subcircuit {cell}")
    lines, joined = [], ""
    for line in match.group(0).splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+"):
            joined += " " + line[1:]
            continue
        if joined:
            lines.append(joined)
        joined = line
    return lines + [joined]


def areas(cell):
    """Gate area (W L of every MOS) and cap_cmim area of a cell and the cells it holds, in um2.
    The kit's resistors count with the gates, as device area outside the MIM layer."""
    gate = capacitor = 0.0
    for line in subcircuit(cell)[1:]:
        fields = line.split()
        if not fields or fields[0][0] not in "Xx":
            continue
        settings = dict(field.split("=", 1) for field in fields if "=" in field)
        names = [field for field in fields[1:] if "=" not in field]
        model = names[-1]
        if model.startswith("sg13_") or model in RESISTORS:
            gate += value(settings["w"]) * value(settings["l"]) * 1e12
        elif model == "cap_cmim":
            capacitor += value(settings["w"]) * value(settings["l"]) * 1e12
        else:
            inner_gate, inner_capacitor = areas(model)
            gate += inner_gate
            capacitor += inner_capacitor
    return gate, capacitor


def outline(gds):
    """Width and height of the drawn stage's top cell, in um, read with KLayout's Python module."""
    script = ("import klayout.db as db, sys\n"
              "layout = db.Layout(); layout.read(sys.argv[1])\n"
              "box = layout.top_cell().dbbox()\n"
              "print(box.width(), box.height())\n")
    python = os.environ.get("PYTHON_EXE", sys.executable)
    result = subprocess.run([python, "-c", script, gds], capture_output=True, text=True)
    if result.returncode != 0:
        raise AreaError(f"cannot read {gds}: {result.stderr.strip().splitlines()[-1] if result.stderr else ''}")
    width, height = (float(item) for item in result.stdout.split())
    return width, height


def main(argv):
    gds = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "layout", "residue_stage.gds")
    try:
        width, height = outline(gds)
        print(f"{'block':44s} {'device um2':>9s} {'MIM um2':>9s} {'drawn um2':>10s}")
        for name, cell, copies in BLOCKS:
            gate, capacitor = areas(cell)
            drawn = f"{width * height:10.0f}" if cell == "residue_stage" else f"{'':10s}"
            print(f"{name:44s} {copies * gate:11.1f} {copies * capacitor:9.0f} {drawn}")
        print(f"residue stage outline: {width:.1f} x {height:.1f} um")
    except AreaError as error:
        sys.exit(f"areas: {error}")


if __name__ == "__main__":
    main(sys.argv)
