"""Prints the charge model's residue and code errors for the review case of the switch table."""
import numpy as np

from model import charge_model as cm


def review_case(c2=1.01):
    def build():
        stage = cm.Stage(gain=1e3, offset=5e-3, hold_gain=1e3, hold_offset=5e-3)
        stage.capacitors["C2"] = c2 * 1e-12
        return stage
    return build


def main():
    for c2 in (1.01, 1.0):
        for vin in (0.45, -0.45):
            error = cm.residue_error(review_case(c2), vin)
            print(f"C2/C1 = {c2:.2f}, vin = {vin:+.2f} V: residue error {error * 1e3:.4f} mV")
    worst = 0.0
    for vin in np.linspace(-0.4995, 0.4995, 401):
        stage = review_case()()
        cm.convert(stage, 0.0)
        worst = max(worst, abs(cm.convert(stage, vin) - cm.ideal_code(vin)))
    print(f"worst code error over 401 inputs: {worst:.3f} LSB")


if __name__ == "__main__":
    main()
