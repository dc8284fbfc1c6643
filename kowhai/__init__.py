from .converter import VREF, convert
from .correct import correct, n0
from .estimate import RadixEstimate, estimate_radix
from .linearity import RampScan, scan_ramp, transition_step
from .reconstruct import (
    exact_weights,
    exact_words,
    from_word,
    full_scale_sum,
    logic_codes,
    logic_n0,
    logic_values,
    multipliers,
    product_weights,
    reconstruct,
    requantize,
    run_length,
    to_codes,
    to_word,
)
from .words import WIDTH, check_words, pack_word, unpack_bits

__all__ = [
    "VREF",
    "WIDTH",
    "RadixEstimate",
    "RampScan",
    "check_words",
    "convert",
    "correct",
    "estimate_radix",
    "exact_weights",
    "exact_words",
    "from_word",
    "full_scale_sum",
    "logic_codes",
    "logic_n0",
    "logic_values",
    "multipliers",
    "n0",
    "pack_word",
    "product_weights",
    "reconstruct",
    "requantize",
    "run_length",
    "scan_ramp",
    "to_codes",
    "to_word",
    "transition_step",
    "unpack_bits",
]
