#!/usr/bin/env python3
"""Command bench: block decks at the corner, their figures as model parameters, then the model's own records."""

import sys

import numpy as np
from command import folder, simulate_all

from kowhai import estimate_radix, exact_words, scan_ramp, to_codes, to_word
from kowhai.bench import read_figures
from kowhai.model import build, run
from kowhai.parameters import input_noise_uv, model_parameters
from kowhai.spectrum import sine_levels, sndr_db, with_noise_db

FULL_SCALE = 0.8
RADIX_POINTS = 4096
# 40 uV steps across the whole range, ends included
FINE_STEP = 40e-6
SINE_POINTS = 4096
SINE_CYCLES = 1021
SINE_AMPLITUDE = 0.78
# the radix pins take the measured gains themselves, the specification's product form
MODE = "product"
# the offset deck's servo reaches 3m / (1 - 0.85) = 20 mV by default, less than a faulty comparator may need
OFFSET_REACH = ".param firststep=12m"
OFFSET_LIMIT = 0.9 * 12e-3 / (1 - 0.85)
SETTLE_NAMES = [f"{name}{index}_{unit}" for index in (1, 2, 3, 5, 6, 7) for name, unit in (("error", "mv"), ("residue", "v"))]
GAIN_NAMES = ["gain_a", "gain_b", "dac_a", "dac_b", "offset_a_mv", "offset_b_mv"]


BLOCK_RUNS = [("gain", "gain.sp", ""), ("settle", "settle.sp", ""), ("offset", "offset.sp", OFFSET_REACH)]


def parameters_from_logs(gain, settle, offset):
    """Model parameters from the logs of the gain, settle and offset decks."""
    gain_figures = read_figures(gain, [name.lower() for name in GAIN_NAMES])
    parameters = model_parameters(gain_figures, read_figures(settle, SETTLE_NAMES),
                                  read_figures(offset, ["offset_residue_mv", "offset_vin_mv"]))
    for path, value in (("residue", parameters.comparator_residue_v), ("vin", parameters.comparator_vin_v)):
        if abs(value) > OFFSET_LIMIT:
            sys.exit(f"model: the {path} path's threshold {1e3 * value:.1f} mV is at the edge of the offset servo's reach")
    return parameters


def block_parameters(where):
    """Block decks side by side, their figures as model parameters, and the .noise estimate (uV rms)."""
    gain, settle, offset, noise = simulate_all([*BLOCK_RUNS, ("noise", "noise.sp", "")], where)
    parameters = parameters_from_logs(gain, settle, offset)
    noise_figures = read_figures(noise, ["sample_uv", "amplify_uv", "bias_resistor_nv"])
    if noise_figures["bias_resistor_nv"] <= 0:
        sys.exit("model: the bias resistors show no noise in .noise, so the estimate would be low")
    noise_uv = input_noise_uv(noise_figures["sample_uv"], noise_figures["amplify_uv"],
                              parameters.bank_a.gain, parameters.bank_b.gain)
    return parameters, noise_figures, noise_uv


def print_parameters(parameters):
    for name, bank in (("a", parameters.bank_a), ("b", parameters.bank_b)):
        print(f"param_gain_{name} = {bank.gain:.6f}")
        print(f"param_dac_{name} = {bank.dac:.6f}")
        print(f"param_offset_{name}_mv = {1e3 * bank.offset_v:.4f}")
        print(f"param_settling_{name}_ppm = {1e6 * bank.settling:.3f}")
    print(f"param_comparator_residue_mv = {1e3 * parameters.comparator_residue_v:.4f}")
    print(f"param_comparator_vin_mv = {1e3 * parameters.comparator_vin_v:.4f}")


def run_model(program, where, name, levels, parameters, pins):
    """Raw words and codes of the model; its offsets are input-referred, the gain deck's are at the output."""
    params = {"ga": to_word(pins[0]), "gb": to_word(pins[1]),
              "cmp_res": parameters.comparator_residue_v, "cmp_in": parameters.comparator_vin_v}
    for suffix, bank in (("a", parameters.bank_a), ("b", parameters.bank_b)):
        params.update({f"gain_{suffix}": bank.gain, f"dac_{suffix}": bank.dac,
                       f"offset_{suffix}": bank.offset_v / bank.gain, f"eps_{suffix}": bank.settling})
    result = run(program, levels, params, where, name)
    return result.words, result.codes


def linearity_of(codes):
    scan = scan_ramp(np.asarray(codes, dtype=np.int64))
    return codes, scan.nonmonotonic, float(np.nanmax(np.abs(scan.dnl)))


def linearity(words, gain_a, gain_b, mode):
    return linearity_of(to_codes(words, gain_a, gain_b, mode=mode))


def main():
    where = folder()
    program = build(where / "model")
    parameters, noise_figures, noise_uv = block_parameters(where)
    print_parameters(parameters)

    # radix from a ramp with the ideal pins, as a wake-up estimation would see it
    ramp = np.linspace(-0.99 * FULL_SCALE, 0.99 * FULL_SCALE, RADIX_POINTS)
    words, _ = run_model(program, where, "radix", ramp, parameters, (1.95, 1.95))
    estimate = estimate_radix(ramp, words)
    print(f"estimated_gain_a = {estimate.ga:.6f}")
    print(f"estimated_gain_b = {estimate.gb:.6f}")
    print(f"estimate_error_a = {estimate.ga - parameters.bank_a.gain:+.6f}")
    print(f"estimate_error_b = {estimate.gb - parameters.bank_b.gain:+.6f}")
    print(f"estimate_residual_lsb = {estimate.residual_lsb:.4f}")

    # fine ramp and sine with the estimated words on the pins
    fine = np.arange(-FULL_SCALE, FULL_SCALE + FINE_STEP / 2, FINE_STEP)
    sine = sine_levels(SINE_POINTS, SINE_CYCLES, SINE_AMPLITUDE)
    pins = (estimate.ga, estimate.gb) if MODE == "product" else exact_words(estimate.ga, estimate.gb)
    fine_words, fine_codes = run_model(program, where, "fine", fine, parameters, pins)
    sine_words, sine_codes = run_model(program, where, "sine", sine, parameters, pins)

    # both reconstruction modes on the same words
    for mode in ("product", "exact"):
        _, nonmono, dnl = linearity(fine_words, estimate.ga, estimate.gb, mode)
        sndr = sndr_db(to_codes(sine_words, estimate.ga, estimate.gb, mode=mode), SINE_CYCLES)
        print(f"{mode}_nonmono_codes = {nonmono}")
        print(f"{mode}_dnl_lsb = {dnl:.4f}")
        print(f"{mode}_sndr_quantization_db = {sndr:.3f}")

    # the shipped mode's figures come from the logic's own codes; python's reconstruction only compares
    _, nonmono, dnl = linearity_of(fine_codes)
    sndr = sndr_db(sine_codes, SINE_CYCLES)
    print(f"logic_code_differences = {int(np.count_nonzero(fine_codes != to_codes(fine_words, estimate.ga, estimate.gb, mode=MODE)))}")
    print(f"noise_sample_uv = {noise_figures['sample_uv']:.2f}")
    print(f"noise_amplify_uv = {noise_figures['amplify_uv']:.2f}")
    print(f"bias_resistor_nv = {noise_figures['bias_resistor_nv']:.1f}")
    # input-referred noise is a .noise estimate of the two static phases, not a transient figure
    print(f"noise_uv = {noise_uv:.2f}")
    print(f"sndr_quantization_db = {sndr:.3f}")
    print(f"sndr_db = {with_noise_db(sndr, SINE_AMPLITUDE, noise_uv * 1e-6):.3f}")
    print(f"nonmono_codes = {nonmono}")
    print(f"dnl_lsb = {dnl:.4f}")


if __name__ == "__main__":
    main()
