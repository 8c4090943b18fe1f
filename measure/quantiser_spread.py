"""SNDR spread of a short coherent record through an ideal quantiser."""

import argparse
import sys

import numpy as np

from measure import spectrum


def ideal_sndr(count, cycles, span_codes, level_db, phase, offset):
    """SNDR of one record of an ideal quantiser whose full scale spans span_codes."""
    amplitude = span_codes / 2 * 10 ** (level_db / 20)
    samples = spectrum.coherent_sine(count, cycles, amplitude, offset=offset, phase=phase)
    return spectrum.analyse(np.round(samples), cycles).sndr_db


def spread(count, cycles, span_codes, level_db, draws, seed):
    """SNDR of draws records, each with its own phase and offset within one code."""
    generator = np.random.default_rng(seed)
    phases = generator.uniform(0, 2 * np.pi, draws)
    offsets = generator.uniform(-0.5, 0.5, draws)
    return np.array([ideal_sndr(count, cycles, span_codes, level_db, phase, offset)
                     for phase, offset in zip(phases, offsets)])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--count", type=int, default=64)
    parser.add_argument("--cycles", type=int, default=31)
    parser.add_argument("--span", type=float, default=974.0, help="codes across the full scale")
    parser.add_argument("--level", type=float, default=-1.0, help="dBFS")
    parser.add_argument("--draws", type=int, default=2000)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)

    print(f"quantiser_spread: {arguments.draws} records of {arguments.count} points, "
          f"{arguments.cycles} cycles, {arguments.span:g} codes, {arguments.level:g} dBFS")
    values = spread(arguments.count, arguments.cycles, arguments.span, arguments.level,
                    arguments.draws, arguments.seed)
    for percent in (1, 10, 50, 90, 99):
        print(f"sndr_p{percent}_db = {np.percentile(values, percent):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
