#!/usr/bin/env python3
"""Command bench: supply current of the converter and of the synthesized logic, converting and powered down."""

import sys

from command import folder, simulate_all

from kowhai.bench import read_figures

SLEEP_US = 21.0
# absolute part of the settling check, far below the pd budget of the logic
SETTLE_UA = 0.001
SETTLE_FRACTION = 0.1


def main():
    where = folder()
    converter, logic = simulate_all([("converter", "supply.sp", ""), ("logic", "logic_supply.sp", "")], where)
    try:
        parts = read_figures(converter, ["idd_active_ua", "idd_pd_ua"])
        gates = read_figures(logic, ["logic_active_ua", "logic_pd_ua", "logic_pd_early_ua", "valid_us",
                                     "busy_low_us"])
    except ValueError as error:
        sys.exit(f"supply: {error}")

    print(f"converter_active_ua = {parts['idd_active_ua']:.4f}")
    print(f"converter_pd_ua = {parts['idd_pd_ua']:.6f}")
    print(f"logic_active_ua = {gates['logic_active_ua']:.4f}")
    print(f"logic_pd_ua = {gates['logic_pd_ua']:.6f}")
    print(f"idd_active_ua = {parts['idd_active_ua'] + gates['logic_active_ua']:.4f}")
    print(f"idd_pd_ua = {parts['idd_pd_ua'] + gates['logic_pd_ua']:.6f}")

    if gates["busy_low_us"] >= SLEEP_US:
        sys.exit(f"supply: busy falls at {gates['busy_low_us']:.3f} us, after the logic deck's sleep at {SLEEP_US} us")
    drift = abs(gates["logic_pd_ua"] - gates["logic_pd_early_ua"])
    if drift > SETTLE_UA + SETTLE_FRACTION * abs(gates["logic_pd_ua"]):
        sys.exit(f"supply: the logic's pd current has not settled ({gates['logic_pd_early_ua']:.6f} then "
                 f"{gates['logic_pd_ua']:.6f} uA)")


if __name__ == "__main__":
    main()
