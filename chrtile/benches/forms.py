# ----------------------------------------------------------------------
# forms.py   bands forms and extraction modes against each other
# ----------------------------------------------------------------------

import argparse
import dataclasses
import math
import sys
from pathlib import Path

from chrtile.benches.timing import FORMS, TimingError, ci_form, command_inputs, run

CODES     = (0, 7, 8, 15)
TOLERANCE = 0.05            # %, a shortened or merged form against the full one
ENDS      = ("vtune_0", "vtune_1v2")


class FormsError(ValueError):
    pass


def worst_difference(reference: dict, candidate: dict) -> tuple[float, tuple]:
    """Largest |candidate / reference - 1| in % over the reference's points, and its point.

    Both are {(code, end): Hz}; a point missing from either, or a frequency that is not
    positive and finite, is refused."""
    if not reference:
        raise FormsError("the reference holds no frequency")
    if set(reference) != set(candidate):
        missing = sorted(set(reference) ^ set(candidate))
        raise FormsError(f"the forms differ in their points: {missing}")
    worst, where = None, None
    for point in sorted(reference):
        for value in (reference[point], candidate[point]):
            if not (math.isfinite(value) and value > 0):
                raise FormsError(f"point {point} has frequency {value}")
        error = abs(candidate[point] / reference[point] - 1) * 100
        if worst is None or error > worst:
            worst, where = error, point
    return worst, where


def falls(table: dict) -> dict:
    """Frequency fall from each measured code to the next measured one, at each VTUNE end."""
    codes = sorted({code for code, _ in table})
    return {(first, second, end): table[(first, end)] - table[(second, end)]
            for first, second in zip(codes, codes[1:]) for end in ENDS}


def sweep(folder: Path, form, header_text: str, netlist: Path, deck_text: str, codes=CODES) -> dict:
    table = {}
    for code in codes:
        _, _, low, high = run(folder / f"{form.name}_code{code}", form, header_text, netlist, deck_text, code)
        table[(code, "vtune_0")], table[(code, "vtune_1v2")] = low, high
    return table


def print_table(name: str, table: dict) -> None:
    for (code, end), value in sorted(table.items()):
        print(f"forms_{name}_code{code}_{end}_ghz = {value / 1e9:.6f}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m chrtile.benches.forms")
    parser.add_argument("check", choices=("forms", "modes"),
                        help="forms: the sign-off form against the full form on Magic's netlist; "
                             "modes: vco_core (\"rc\") against vco_core_c (\"c\") in the sign-off form")
    args = parser.parse_args(argv)
    inputs = command_inputs("forms")
    if inputs is None:
        return 2
    folder, netlist, header_text, deck_text = inputs
    full = {form.name: form for form in FORMS}
    try:
        ci = ci_form(deck_text)
        if args.check == "forms":
            reference = sweep(folder, full["c"], header_text, netlist, deck_text)
            candidate = sweep(folder, ci, header_text, netlist, deck_text)
            print_table("full", reference)
            print_table("ci", candidate)
            worst, where = worst_difference(reference, candidate)
            print(f"forms: worst difference at code {where[0]}, {where[1]}")
            print(f"forms_worst_difference_pct = {worst:.5f}")
            if worst > TOLERANCE:
                print(f"forms: the sign-off form differs from the full form by {worst:.4f} %, "
                      f"over {TOLERANCE} %", file=sys.stderr)
                return 1
        else:
            wired = sweep(folder, dataclasses.replace(ci, name="ci_rc", cell="vco_core"),
                          header_text, netlist, deck_text)
            plain = sweep(folder, ci, header_text, netlist, deck_text)
            print_table("rc", wired)
            print_table("c", plain)
            for point in sorted(wired):
                gap = (plain[point] / wired[point] - 1) * 100
                print(f"forms_gap_code{point[0]}_{point[1]}_pct = {gap:.4f}")
            for key, value in falls(plain).items():
                gap = value - falls(wired)[key]
                print(f"forms_fall_gap_code{key[0]}_to_{key[1]}_{key[2]}_mhz = {gap / 1e6:.3f}")
            worst, where = worst_difference(wired, plain)
            print(f"forms_worst_gap_pct = {worst:.4f}")
    except (TimingError, FormsError) as error:
        print(f"forms: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
