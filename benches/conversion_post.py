"""Codes, code error and supply power of a converter run.

Called with no argument after the DC conversion deck (SIGNOFF_VIN gives the input), with 'small'
after the small-input deck (a full-scale conversion of the opposite sign, then SIGNOFF_VIN), or with
'typ' after the back-to-back deck, whose inputs are fixed.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import measure  # noqa: E402

PERIOD = 2.2727e-6
BACK_TO_BACK = [0.6, 0.45, -0.45, 0.45]


def load(name, supply):
    table = measure.read_table(os.path.join(os.environ.get("SIGNOFF_DIR", "."), name))
    undecided, decisions = measure.undecided_edges(table, supply)
    if undecided:
        edge, level = undecided[0]
        raise measure.MeasureError(f"comparator at {level:.3f} V on the clock edge at {edge * 1e6:.3f} us")
    return table, decisions, measure.words(table, supply)


def dc(supply):
    vin = float(os.environ["SIGNOFF_VIN"])
    table, decisions, found = load("conversion.txt", supply)
    if len(found) != 1:
        raise measure.MeasureError(f"{len(found)} words in the run, one expected")
    print(f"decisions = {decisions}")
    print(f"code = {found[-1][1]}")
    print(f"code_error_lsb = {measure.code_error(found[-1][1], vin):.3f}")


def small(supply):
    vin = float(os.environ["SIGNOFF_VIN"])
    table, decisions, found = load("small_inputs.txt", supply)
    if len(found) != 2:
        raise measure.MeasureError(f"{len(found)} words in the run, two expected")
    print(f"decisions = {decisions}")
    print(f"full_scale_code = {found[0][1]}")
    print(f"code = {found[1][1]}")
    print(f"code_error_lsb = {measure.code_error(found[1][1], vin):.3f}")


def back_to_back(supply):
    table, decisions, found = load("conversion_typ.txt", supply)
    if len(found) != len(BACK_TO_BACK):
        raise measure.MeasureError(f"{len(found)} words in the run, {len(BACK_TO_BACK)} expected")
    codes = [code for _, code in found]
    errors = [measure.code_error(code, vin) for code, vin in zip(codes[1:], BACK_TO_BACK[1:])]
    conversions = 44 * len(BACK_TO_BACK) * PERIOD
    start = max(float(table["time"][0]), found[-1][0] - conversions)
    power = measure.average_power(table, float(os.environ["SIGNOFF_VDD"]), start, found[-1][0])
    print(f"decisions = {decisions}")
    print(f"overrange_code = {codes[0]}")
    for index, (code, error) in enumerate(zip(codes[1:], errors), start=1):
        print(f"code_{index} = {code}")
        print(f"code_error_{index}_lsb = {error:.3f}")
    print(f"code_error_lsb = {max(errors):.3f}")
    print(f"power_uw = {power * 1e6:.3f}")


def main():
    try:
        supply = float(os.environ["SIGNOFF_DVDD"])
        modes = {(): dc, ("typ",): back_to_back, ("small",): small}
        if tuple(sys.argv[1:]) not in modes:
            sys.exit(f"conversion: unknown mode {' '.join(sys.argv[1:])}")
        modes[tuple(sys.argv[1:])](supply)
    except KeyError as error:
        sys.exit(f"conversion: {error} is not set")
    except measure.MeasureError as error:
        sys.exit(f"conversion: {error}")


if __name__ == "__main__":
    main()
