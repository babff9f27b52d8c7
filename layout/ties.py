#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

# LAYERS (layer, datatype) of the kit
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

LIMIT = 20.0            # um, rule LU.b
STEP = 0.5              # um of each growth step, as in the kit's deck
REACH = 200.0           # um; a part farther than this from any tie is reported as untied


class TieError(Exception):
    pass


def regions(path):
    if not Path(path).is_file():
        raise TieError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TieError(f"{path} is unreadable: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise TieError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]

    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    # PWell is wherever NWell, the PWell block and the edge of a DigiSub region are not.
    digisub = region(DIGISUB)
    pwell = db.Region(top.bbox()) - region(PWELL_BLOCK) - region(NWELL) - (digisub - digisub.sized(-1))
    activ = region(ACTIV)
    n_active = (activ - (region(PSD) + region(NSD_BLOCK))) & pwell
    ties = (activ & region(PSD)) & pwell
    return top.name, layout.dbu, n_active, ties


def farthest(n_active, ties, dbu):
    """Distance in STEP from every part of n_active to the ties, and the parts beyond LIMIT."""
    if n_active.is_empty():
        raise TieError("no N+ active in PWell")
    if ties.is_empty():
        raise TieError("no substrate tie")
    # Octagonal growth in steps, as the kit grows ties for LU.b
    step = round(STEP / dbu)
    grown = ties.dup()
    distance = 0.0
    beyond = None
    while True:
        left = n_active - grown
        if distance >= LIMIT - 1e-9 and beyond is None:
            beyond = left.dup()
        if left.is_empty():
            return distance, beyond if beyond is not None else db.Region()
        if distance >= REACH:
            raise TieError(f"N+ active farther than {REACH:g} um from any substrate tie")
        grown = grown.sized(step, step, 1)
        distance += STEP


def check(path):
    name, dbu, n_active, ties = regions(path)
    distance, beyond = farthest(n_active, ties, dbu)
    lines = []
    for polygon in beyond.each():
        box = polygon.bbox()
        lines.append(f"  {name}: N+ active beyond {LIMIT:g} um of a substrate tie at "
                     f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})")
    verdict = "FAIL" if lines else "pass"
    return [f"{verdict} {name}: every part of N+ active in PWell within {distance:.1f} um of a substrate tie "
            f"(at most {LIMIT:g} um)"] + lines, not lines


def main(paths):
    if not paths:
        print("usage: ties.py GDS ...", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            lines, ok = check(path)
        except TieError as error:
            lines, ok = [f"FAIL {path}: {error}"], False
        print("\n".join(lines))
        status |= 0 if ok else 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
