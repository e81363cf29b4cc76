"""Residue error of the residue deck's chains."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import measure  # noqa: E402

PERIOD = 2.2727e-6
WARM_UP = 4
DECISIONS = [1, -1, 1, -1]
NAMES = ["pos", "neg"]


def main():
    try:
        table = measure.read_table(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "residue.txt"))
        time = measure.column(table, "time")
        errors, reference, starts = measure.residue_errors(time, measure.column(table, "residue"), PERIOD, DECISIONS, first=WARM_UP)
        moments = PERIOD * np.arange(WARM_UP + 1, WARM_UP + 4 * 8 + 1) - 40e-9
        hold_cm = measure.value_at(time, measure.column(table, "hold_cm"), moments)
    except measure.MeasureError as error:
        sys.exit(f"residue: {error}")
    for name, start in zip(NAMES + ["zero_up", "zero_down"], starts):
        print(f"start_{name}_mv = {start * 1e3:.3f}")
    print(f"ref_step_v = {reference:.6f}")
    for name, error in zip(NAMES, errors):
        print(f"error_{name}_mv = {error * 1e3:.4f}")
    print(f"hold_input_cm_v = {np.max(hold_cm):.4f}")
    print(f"error_mv = {max(abs(error) for error in errors) * 1e3:.4f}")


if __name__ == "__main__":
    main()
