"""First recharging cycle of a DC conversion, read as the residue deck reads its chains."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import measure  # noqa: E402

PERIOD = 2.2727e-6
LEAD = 40e-9
CONVERSION = 44

# The sequencer leaves reset in P1, so P4 ends on the fourth rising edge and the first S4 on the eighth.
P4_END = 4
S4_END = 8


def first_cycle(time, residue, conversion=1):
    """V(1) and V(2) of the given conversion of a run that starts in P1."""
    edges = np.array([P4_END, S4_END]) + (conversion - 1) * CONVERSION
    if edges[-1] * PERIOD > time[-1]:
        raise measure.MeasureError(f"the run ends before conversion {conversion} does its first cycle")
    return measure.value_at(time, residue, edges * PERIOD - LEAD)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--reference", type=float)
    parser.add_argument("--conversion", type=int, default=1)
    args = parser.parse_args()
    try:
        table = measure.read_table(os.path.join(args.folder, "conversion.txt"))
        residue = measure.column(table, "v(xdut.outp)") - measure.column(table, "v(xdut.outn)")
        first, second = first_cycle(measure.column(table, "time"), residue, args.conversion)
    except measure.MeasureError as error:
        sys.exit(f"first_cycle: {error}")
    print(f"v1_mv = {first * 1e3:.3f}")
    print(f"v2_mv = {second * 1e3:.3f}")
    if args.reference is not None:
        decision = 1 if first > 0 else -1
        print(f"error_mv = {(second - 2 * first + decision * args.reference) * 1e3:.4f}")


if __name__ == "__main__":
    main()
