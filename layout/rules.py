#!/usr/bin/env python3
"""Latch-up and wide-metal spacing rules"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# Kit layers (layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_DISTANCE = 20.0
SEARCH = 2.0
CIRCLE_POINTS = 128


@dataclass
class SpacingRule:
    name: str
    layer: str
    width: float
    run: float
    space: float


SPACING_RULES = [
    SpacingRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *(rule for n in range(2, 6) for rule in (
        SpacingRule(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24),
        SpacingRule(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6))),
    SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


@dataclass
class Result:
    name: str
    text: str
    limit: float
    markers: db.Region
    worst: float | None
    label: str
    search: float = 0.0
    present: bool = True

    @property
    def count(self):
        return self.markers.count()

    def line(self):
        if not self.present:
            return f"{self.name} {self.text}: no shapes on the layer"
        if self.worst is None:
            figure = f"{self.label} none below {self.search:g} um"
        elif math.isinf(self.worst):
            figure = f"{self.label} unbounded, no substrate tie"
        else:
            figure = f"{self.label} {self.worst:.3f} um"
        return f"{self.name} {self.text}: {self.count} violations, {figure} (limit {self.limit:g} um)"


class LayoutError(Exception):
    pass


def load(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read ({error})") from None

    # Pick the top cell
    if top:
        cell = layout.cell(top)
        if cell is None:
            raise LayoutError(f"{path}: no cell {top}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells, name one with --top")
        cell = tops[0]
    return layout, cell


def shapes(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def circle(radius):
    # Vertices lie on the circle, so the polygon is slightly inside it and the
    # reach is underestimated by at most 0.03 %, on the safe side.
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)])


def uncovered(nplus, ties, radius):
    if ties.is_empty():
        return nplus.dup()
    return nplus - ties.minkowski_sum(circle(radius))


def check_latchup(path, top=None):
    layout, cell = load(path, top)
    dbu = layout.dbu

    def layer(spec):
        return shapes(layout, cell, spec)

    activ = layer(ACTIV)
    if activ.is_empty():
        raise LayoutError(f"{path}: no Activ")

    # Derive PWell, N+ and ties as the kit's deck does
    digisub = layer(DIGISUB)
    pwell = db.Region(cell.bbox()) - layer(PWELL_BLOCK) - layer(NWELL)
    pwell -= digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    psd = layer(PSD)
    nplus = (activ - (psd + layer(NSD_BLOCK))) & pwell

    # Count a tie only where it has a contact. The kit's deck takes every P+
    # Activ in PWell, but an island without a contact ties nothing.
    ties = (activ & psd & pwell).interacting(layer(CONT))

    # Measure the farthest N+ point by bisection on the reach. The kit's deck
    # flags only N+ shapes that lie wholly beyond 20 um, so a long N+ strip
    # with one end near a tie passes there and fails here.
    markers = uncovered(nplus, ties, round(TIE_DISTANCE / dbu))
    if nplus.is_empty():
        worst = 0.0
    elif ties.is_empty():
        worst = math.inf
    else:
        box = (nplus + ties).bbox()
        low, high = 0, math.ceil(math.hypot(box.width(), box.height()))
        while high - low > 1:
            middle = (low + high) // 2
            if uncovered(nplus, ties, middle).is_empty():
                high = middle
            else:
                low = middle
        worst = high * dbu
    return Result("LU.b", "N+ area to substrate tie", TIE_DISTANCE, markers, worst,
                  "farthest point")


def check_spacing(path, top=None):
    layout, cell = load(path, top)
    dbu = layout.dbu
    metals = {name: shapes(layout, cell, spec) for name, spec in METALS.items()}
    if all(metal.is_empty() for metal in metals.values()):
        raise LayoutError(f"{path}: no metal")

    results = []
    for rule in SPACING_RULES:
        text = (f"{rule.layer} space beside lines wider than {rule.width:g} um "
                f"over runs above {rule.run:g} um")
        metal = metals[rule.layer]
        if metal.is_empty():
            results.append(Result(rule.name, text, rule.space, db.Region(), None, "", 0.0, False))
            continue

        # Keep the parts wider than the rule's width
        half = round(rule.width / 2 / dbu)
        wide = metal - shapes(layout, cell, IND) if rule.layer == "TopMetal2" else metal
        wide = wide.sized(-half).sized(half)

        # Search beyond the limit so that the smallest space is reported too.
        # Shielding stays off because a line's own edges, which coincide with its
        # wide part, would shield every space between two wide lines.
        limit = round(rule.space / dbu)
        search = max(2 * limit, round(SEARCH / dbu))
        pairs = metal.separation_check(wide, search, False, db.Metrics.Projection,
                                       None, round(rule.run / dbu) + 1, None, False)
        distances = [pair.distance() for pair in pairs.each()]
        markers = db.Region([pair.polygon(0) for pair in pairs.each()
                             if pair.distance() < limit]).merged()
        worst = min(distances) * dbu if distances else None
        results.append(Result(rule.name, text, rule.space, markers, worst, "smallest space",
                              search * dbu))
    return results


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules.")
    parser.add_argument("gds")
    parser.add_argument("--top")
    args = parser.parse_args()

    failed = False
    for name, check in (("LU.b", check_latchup), ("wide-metal spacing", check_spacing)):
        print(f"rules: measuring {name} on {args.gds}", file=sys.stderr, flush=True)
        try:
            found = check(args.gds, args.top)
        except LayoutError as error:
            print(f"{name}: cannot run: {error}", flush=True)
            failed = True
            continue
        for result in found if isinstance(found, list) else [found]:
            print(result.line(), flush=True)
            failed |= result.count > 0
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
