"""Start-up time of the converter run."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import measure  # noqa: E402


def main():
    try:
        table = measure.read_table(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.txt"))
        settle, last = measure.settle_time(table, float(os.environ["SIGNOFF_VDD"]), hold=15e-6)
    except KeyError as error:
        sys.exit(f"startup: {error} is not set")
    except measure.MeasureError as error:
        sys.exit(f"startup: {error}")
    print(f"final_cm_error_mv = {last * 1e3:.2f}")
    print(f"settle_us = {settle * 1e6:.2f}")


if __name__ == "__main__":
    main()
