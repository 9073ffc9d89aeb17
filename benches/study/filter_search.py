#!/usr/bin/env python3
"""Ladder search on the lines of a chain run"""

import argparse
import json
import sys

import numpy as np

import spectrum


def filter_mim_f(ladder):
    """Every MIM farad of the filter, the notch's 4C included."""
    total = sum(ladder["series"]) + sum(ladder.get("shunt_f", []))
    if "notch" in ladder:
        total += 4 * ladder["notch"]["c"]
    return total


def aim(target_margin_db, target_peak_dbm):
    """The smaller of the margin and the peak, each measured from its aim."""
    def objective(figures):
        if figures.get("mim_f", 0.0) > figures.get("mim_limit_f", float("inf")):
            return -1e9
        return min(figures["margin_db"] - target_margin_db, figures["peak_dbm"] - target_peak_dbm)
    return objective


def climb(references, ladder, source_ohm, count, seed, mim_limit_f, objective, step=0.15):
    """Hill-climb one ladder, refusing any point over the MIM bound."""
    def figures_of(trial):
        figures = spectrum.ladder_figures(references, trial, source_ohm)
        return {"ladder": trial, **figures, "mim_f": filter_mim_f(trial), "mim_limit_f": mim_limit_f}

    if filter_mim_f(ladder) > mim_limit_f:
        raise spectrum.ModelError(f"the starting ladder holds {filter_mim_f(ladder) * 1e12:.2f} pF, "
                                  f"over the bound of {mim_limit_f * 1e12:.2f} pF")
    generator = np.random.default_rng(seed)
    best = figures_of(ladder)
    tried = 1
    while tried < count:
        trial = {"series": [value * float(np.exp(generator.normal(0, step))) for value in best["ladder"]["series"]],
                 "shunt": [value * float(np.exp(generator.normal(0, step))) for value in best["ladder"]["shunt"]]}
        if "notch" in best["ladder"]:
            trial["notch"] = {key: value * float(np.exp(generator.normal(0, step)))
                              for key, value in best["ladder"]["notch"].items()}
        if filter_mim_f(trial) > mim_limit_f or min(trial["shunt"], default=100.0) < 80.0:
            continue
        point = figures_of(trial)
        tried += 1
        if objective(point) > objective(best):
            best = point
    return best


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", help="chain record (build/study/chain/NAME.json)")
    parser.add_argument("ladder", help="starting ladder as JSON")
    parser.add_argument("--source", type=float, default=500.0, help="source resistance of the last stage, ohm")
    parser.add_argument("--points", type=int, default=2000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--mim", type=float, default=3.0, help="bound on the filter's MIM, pF")
    parser.add_argument("--margin", type=float, default=1.0, help="aim for the mask margin, dB")
    parser.add_argument("--peak", type=float, default=-49.0, help="aim for the peak, dBm/MHz")
    options = parser.parse_args(arguments)
    try:
        references = spectrum.load_reference(options.reference)
        ladder = json.loads(options.ladder)
        start = spectrum.ladder_figures(references, ladder, options.source)
        print(f"filter_search: start margin {start['margin_db']:.2f} dB, peak {start['peak_dbm']:.2f} dBm, "
              f"MIM {filter_mim_f(ladder) * 1e12:.2f} pF")
        best = climb(references, ladder, options.source, options.points, options.seed, options.mim * 1e-12,
                     aim(options.margin, options.peak))
    except (spectrum.ModelError, json.JSONDecodeError, KeyError, OSError) as error:
        print(f"filter_search: {error}", file=sys.stderr)
        return 1
    print(f"filter_search: best margin {best['margin_db']:.2f} dB, peak {best['peak_dbm']:.2f} dBm, "
          f"bw10 {best['bw10_mhz']:.0f} MHz, MIM {best['mim_f'] * 1e12:.2f} pF, worst {best['worst']}")
    print(json.dumps(best["ladder"]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
