#!/usr/bin/env python3
import argparse
import math
import sys

# Ten years, in seconds
TEN_YEARS = 10 * 365.25 * 24 * 3600.0

# The receive clock runs at twice the data rate, and each stage after the first adds one clock
# period of resolution.
CLOCK_PER_DATA = 2.0

# Bisection on the logarithm of the rate, from 1 b/s to 10 Gb/s
LOWEST = 1.0
HIGHEST = 1e10
STEPS = 200


class RateError(Exception):
    pass


def mtbf(rate, tau, window, stages):
    """Seconds between failures at a data rate in b/s, with tau and the setup window in seconds."""
    if stages < 2:
        raise RateError("a synchroniser has at least two stages")
    clock = CLOCK_PER_DATA * rate
    resolution = (stages - 1) / clock
    exponent = resolution / tau
    if exponent > 700:
        return math.inf
    return math.exp(exponent) / (window * clock * rate)


def highest_rate(tau, window, stages, least=TEN_YEARS):
    """The highest data rate whose MTBF is at least least seconds."""
    if not (math.isfinite(tau) and tau > 0 and math.isfinite(window) and window > 0):
        raise RateError(f"tau {tau!r} s and window {window!r} s must be positive numbers")
    low, high = math.log(LOWEST), math.log(HIGHEST)
    if mtbf(LOWEST, tau, window, stages) < least:
        raise RateError(f"even {LOWEST:g} b/s falls short of an MTBF of {least:.3g} s")
    if mtbf(HIGHEST, tau, window, stages) >= least:
        raise RateError(f"{HIGHEST:g} b/s still meets an MTBF of {least:.3g} s; the bracket is too small")
    for _ in range(STEPS):
        middle = (low + high) / 2
        if mtbf(math.exp(middle), tau, window, stages) >= least:
            low = middle
        else:
            high = middle
    return math.exp(low)


def main(argv=None):
    parser = argparse.ArgumentParser(description="highest data rate for an MTBF of ten years")
    parser.add_argument("--tau-ns", type=float, required=True)
    parser.add_argument("--window-ns", type=float, required=True)
    parser.add_argument("--stages", type=int, nargs="+", default=[2, 3])
    args = parser.parse_args(argv)
    try:
        for stages in args.stages:
            rate = highest_rate(args.tau_ns * 1e-9, args.window_ns * 1e-9, stages)
            print(f"rate_{stages}_stages_kbps = {rate / 1e3:.6g}")
    except RateError as error:
        print(f"syncff_rates: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
