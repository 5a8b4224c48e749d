"""The production trim on the Verilog-A model over 200 mismatched dies, with mismatch measured on transistors."""

import dataclasses
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from micora import model
from micora.benches import Corner, cpu_seconds
from micora.characterise import characterise, monte_carlo

DIES = 200


def main():
    corner = Corner.from_environment()
    found = characterise(corner)
    spread = monte_carlo(corner, found.vtune)
    parameters = model.ModelParameters(**found.parameters)

    # each die's draw on top of the I-Q difference of the node capacitors that the netlist holds
    folder = os.path.join(corner.folder, "dies")
    results = []
    for index, drawn in enumerate(model.draw_dies(DIES, spread.unit, spread.mim)):
        die = dataclasses.replace(drawn, **{name: getattr(drawn, name) + value
                                            for name, value in found.mismatch_pairs.items()})
        results.append(model.run_die(parameters, die, folder, f"die{index:04d}"))

    codes = np.array([die.code for die in results])
    rejection = np.array([die.image_rejection_db for die in results])
    trimmed = np.array([die.centre_error_pct for die in results])
    untrimmed = np.array([die.centre_error_untrimmed_pct for die in results])
    with open(os.path.join(corner.folder, "dies.csv"), "w") as table:
        table.write("die,code,vtune_v,image_rejection_db,centre_error_pct,centre_error_untrimmed_pct,ripple_db\n")
        for index, die in enumerate(results):
            table.write(f"{index},{die.code},{die.vtune:.5f},{die.image_rejection_db:.3f},{die.centre_error_pct:.4f},"
                        f"{die.centre_error_untrimmed_pct:.4f},{die.ripple_db:.4f}\n")

    print(f"image_rejection_db = {rejection.min():.2f}")
    print(f"image_rejection_median_db = {np.median(rejection):.2f}")
    print(f"code_min = {codes.min()}")
    print(f"code_max = {codes.max()}")
    print(f"centre_error_max_pct = {np.max(np.abs(trimmed)):.3f}")
    print(f"centre_error_untrimmed_min_pct = {untrimmed.min():.3f}")
    print(f"centre_error_untrimmed_max_pct = {untrimmed.max():.3f}")
    print(f"sigma_unit_pct = {spread.unit * 100:.4f}")
    print(f"sigma_mim_pct = {spread.mim * 100:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
