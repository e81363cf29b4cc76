"""Checks the walking-one run: every d_cosim output node of the converter carries its own bit."""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import measure  # noqa: E402
from model.switch_table import PHASES  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BIT_NAMES = [name for _, name, _ in sorted(PHASES)[:32]] + [f"dout{bit}" for bit in range(10)] + ["valid", "lat", "cm1", "cm2", "hps", "hpz", "hoz", "gz", "oz"]


def instance_line(path, model):
    text = open(path).read()
    found = re.search(r"(?m)^ASEQ (.*) (\w+)$", text)
    if not found:
        raise SystemExit(f"{path}: no ASEQ d_cosim instance")
    return found.group(1)


def expect(table, moment, position, inverted=False):
    errors = []
    for index, name in enumerate(BIT_NAMES):
        level = float(measure.value_at(table["time"], measure.column(table, f"v({name})"), moment))
        high = (index == position) != inverted
        if (level > 0.6) != high:
            errors.append(f"{moment * 1e6:.1f} us: {name} (bit {index}) is {level:.2f} V, expected {'high' if high else 'low'}")
    return errors


def main(path):
    if instance_line(os.path.join(ROOT, "cells/control.sp"), "sequencer") != instance_line(os.path.join(ROOT, "tests/cases/walking_one.sp"), "walker"):
        raise SystemExit("the walking-one deck's d_cosim node list differs from the converter's")
    try:
        table = measure.read_table(path)
    except measure.MeasureError as error:
        raise SystemExit(f"walking one: {error}")
    errors = expect(table, 0.35e-6, 0)
    last = len(BIT_NAMES) - 1
    for position in range(1, last + 1):
        errors += expect(table, position * 1e-6, position)
    errors += expect(table, 52.2e-6, last, inverted=True)
    errors += expect(table, 54.0e-6, 0)
    for moment in (55.0e-6, 56.0e-6, 57.0e-6):
        errors += expect(table, moment, 1)
    errors += expect(table, 58.0e-6, 2)
    if errors:
        raise SystemExit("walking one failed:\n" + "\n".join(errors[:20]))
    print(f"walking one: {len(BIT_NAMES)} outputs and 4 inputs in the converter's order")


if __name__ == "__main__":
    main(sys.argv[1])
