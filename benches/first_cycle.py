"""First recharging cycle of a DC conversion, read as the residue deck reads its chains."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import measure  # noqa: E402

PERIOD = 2.2727e-6


def first_cycle(time, residue, conversion=1):
    """V(1) and V(2) of the given conversion."""
    return measure.conversion_residues(time, residue, PERIOD, 2, conversion)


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
