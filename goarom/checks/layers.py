"""Two layer rules that signoff's KLayout deck does not run: lvtn encloses every gate by lvtn.4b, and every pin shape lies on the drawn metal of its layer."""

import argparse
import sys
from pathlib import Path

from goarom import tech
from goarom.checks import flat, open_layout, um

SHOWN = 5


class LayerError(Exception):
    pass


def lvtn_faults(top):
    """lvtn.4b: every gate lies in lvtn, at least the rule's distance from its edge."""
    gates = flat(top, tech.LAYERS["poly"]) & flat(top, tech.LAYERS["diff"])
    lvtn = flat(top, tech.LAYERS["lvtn"])
    limit = tech.RULES["lvtn.4b"]
    faults = [(piece.bbox(), f"gate at {um(piece.bbox())} is not under lvtn") for piece in (gates - lvtn).each()]
    for pair in lvtn.enclosing_check(gates, limit).each():
        box = pair.second.bbox()
        faults.append((box, f"lvtn encloses the gate edge at {um(box)} by {pair.distance() / 1000:g} um, "
                            f"under lvtn.4b's {limit / 1000:g} um"))
    return faults


def pin_faults(top):
    """Every pin shape lies inside the drawn shapes of its metal."""
    faults = []
    for metal, spec in tech.PINS.items():
        past = flat(top, spec) - flat(top, tech.LAYERS[metal])
        faults += [(piece.bbox(), f"{metal} pin reaches past the drawn {metal} at {um(piece.bbox())}")
                   for piece in past.each()]
    return faults


def judge(top):
    """Every fault of one cell, as lines; none when all is well."""
    problems = []
    for rule, found in (("lvtn.4b", lvtn_faults(top)), ("pins", pin_faults(top))):
        found.sort(key=lambda item: (item[0].bottom, item[0].left, item[1]))
        problems += [f"{top.name}: {rule}: {line}" for _, line in found[:SHOWN]]
        if len(found) > SHOWN:
            problems.append(f"{top.name}: {rule}: and {len(found) - SHOWN} more")
    return problems


def check_file(gds):
    """Judges the cell named as the file."""
    path = Path(gds)
    try:
        _, top = open_layout(path, path.stem, LayerError)
    except LayerError as error:
        return [f"{path.stem}: {error}"]
    return judge(top)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layouts", nargs="+", type=Path, help="GDS files, each holding the cell of its name")
    args = parser.parse_args(argv)
    failed = 0
    for gds in args.layouts:
        problems = check_file(gds)
        for line in problems:
            print(f"FAIL {line}")
        if not problems:
            print(f"ok   {gds.stem}: lvtn encloses every gate by lvtn.4b, every pin lies on its metal")
        failed += bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
