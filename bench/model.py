"""The Verilog-A model against the transistors: centre frequency on the same held V_TUNE."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from micora import measure, model
from micora.benches import Corner, cpu_seconds, filter_response
from micora.characterise import characterise

SWEEP = (0.2e6, 4.2e6, 161)


def main():
    corner = Corner.from_environment()
    found = characterise(corner)
    vtune = found.vtune

    # transistors
    (f, gain_pos), (_, gain_neg) = filter_response(corner, vtune, SWEEP, SWEEP, "filter")
    centre, ripple, _, _ = measure.centre_and_ripple(f, 20 * np.log10(np.abs(gain_pos)))
    at_f0 = np.argmin(np.abs(f - 2e6))
    rejection = 20 * np.log10(np.abs(gain_pos[at_f0]) / np.abs(gain_neg[at_f0]))

    # model, on the same V_TUNE, and locked by its own master at code 8
    parameters = model.ModelParameters(**found.parameters)
    pairs = model.Mismatch(**found.mismatch_pairs)
    folder = os.path.join(corner.folder, "model")
    held = model.held_response(parameters, vtune, pairs, folder, "held")
    locked = model.locked_response(parameters, 8, pairs, folder, "locked")

    print(f"centre_agreement_pct = {abs(held.centre_hz / centre - 1) * 100:.3f}")
    print(f"centre_model_mhz = {held.centre_hz / 1e6:.5f}")
    print(f"centre_transistor_mhz = {centre / 1e6:.5f}")
    print(f"image_rejection_model_db = {held.image_rejection_db:.2f}")
    print(f"image_rejection_transistor_db = {rejection:.2f}")
    print(f"ripple_model_db = {held.ripple_db:.3f}")
    print(f"ripple_transistor_db = {ripple:.3f}")
    print(f"vtune_v = {vtune:.4f}")
    print(f"vtune_model_mv = {(locked.vtune - vtune) * 1e3:.2f}")
    print(f"unit_fit_error_pct = {found.unit.worst_error_pct:.3f}")
    print(f"master_fit_error_pct = {found.master.worst_error_pct:.4f}")
    print(f"limit_fit_error_pct = {found.limit.worst_error_pct:.2f}")
    print(f"vl_small_signal = {found.limit.vl_small_signal:.6g}")
    for name, value in found.parameters.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
