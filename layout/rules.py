#!/usr/bin/env python3
import argparse
import math
import sys

import klayout.db as db

# kit layers (layer, datatype) as in libs.tech/klayout/tech/drc/rule_decks/layers_def.drc
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0
TIE_STEP = 0.005
SIDES = 128

# rule, layer, space, line wider than, parallel run above (um)
WIDE_SPACING = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    WIDE_SPACING.append(("Mn.e", f"Metal{number}", 0.24, 0.39, 1.0))
    WIDE_SPACING.append(("Mn.f", f"Metal{number}", 0.6, 10.0, 10.0))
WIDE_SPACING.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))


class RuleError(Exception):
    pass


def plural(count, noun="violation"):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


class Layout:
    def __init__(self, path, top_name):
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except Exception as error:
            raise RuleError(f"cannot read {path}: {error}") from None
        self.top = self.layout.cell(top_name)
        if self.top is None:
            names = ", ".join(sorted(cell.name for cell in self.layout.top_cells()))
            raise RuleError(f"no cell {top_name} in {path} (top cells: {names or 'none'})")
        self.dbu = self.layout.dbu
        self.regions = {}

    def region(self, spec):
        if spec not in self.regions:
            index = self.layout.find_layer(db.LayerInfo(*spec))
            if index is None:
                self.regions[spec] = db.Region()
            else:
                try:
                    self.regions[spec] = db.Region(self.top.begin_shapes_rec(index)).merged()
                except Exception as error:
                    raise RuleError(f"cannot read layer {spec[0]}/{spec[1]}: {error}") from None
        return self.regions[spec]

    def units(self, microns):
        return round(microns / self.dbu)

    def place(self, box):
        centre = box.center()
        return f"({centre.x * self.dbu:.3f}, {centre.y * self.dbu:.3f})"


# latch-up reach

def tie_cover(ties, radius):
    # the disc is inscribed and its points are truncated towards the centre, so
    # the cover never reaches beyond the radius and a marginal case fails
    points = [
        db.Point(int(radius * math.cos(2 * math.pi * k / SIDES)), int(radius * math.sin(2 * math.pi * k / SIDES)))
        for k in range(SIDES)
    ]
    return ties.minkowski_sum(db.Polygon(points)).merged()


def latch_up(layout):
    activ = layout.region(ACTIV)
    psd = layout.region(PSD)
    nwell = layout.region(NWELL)
    nplus = (activ - psd - layout.region(NSD_BLOCK)) - nwell
    ties = (activ & psd) - nwell - layout.region(PWELL_BLOCK)
    label = f"LU.b    N+ outside NWell within {TIE_REACH:g} um of a substrate tie:"

    if nplus.is_empty():
        return 0, f"{label} nothing to judge, no N+ outside NWell"
    areas = nplus.count()
    if ties.is_empty():
        first = next(nplus.each()).bbox()
        return areas, f"{label} {plural(areas)}, no substrate tie at all, first at {layout.place(first)}"

    far = nplus - tie_cover(ties, layout.units(TIE_REACH))
    if far.is_empty():
        return 0, f"{label} 0 violations ({plural(areas, 'N+ area')}, {plural(ties.count(), 'tie')})"
    violations = nplus.interacting(far).count()

    # worst distance by bisection on the radius, with only the ties in reach of the far parts
    def beyond_cover(radius):
        return far - tie_cover(ties.interacting(far.sized(radius + 1)), radius)

    near = beyond = layout.units(TIE_REACH)
    while not beyond_cover(beyond).is_empty():
        near, beyond = beyond, beyond * 2
    while beyond - near > layout.units(TIE_STEP):
        middle = (near + beyond) // 2
        if beyond_cover(middle).is_empty():
            beyond = middle
        else:
            near = middle
    worst = beyond_cover(near)
    return violations, (
        f"{label} {plural(violations)}, worst {beyond * layout.dbu:.2f} um from a tie "
        f"at {layout.place(worst.bbox())}"
    )


# wide-line spacing

def wide_spacing(layout, rule, name, space, width, run):
    metal = layout.region(METALS[name])
    label = f"{rule:7} {name} space {space:g} um beside lines wider than {width:g} um, run above {run:g} um:"
    if metal.is_empty():
        return 0, f"{label} nothing to judge, {name} is empty"

    half = layout.units(width / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0, f"{label} 0 violations, no line wider than {width:g} um"

    # shielding off because the wide lines coincide with the metal they came from,
    # and with it on two wide lines hide each other and a close pair passes
    pairs = metal.separation_check(
        wide, layout.units(space), False, db.Region.Projection, None, layout.units(run) + 1, None, False
    )
    if pairs.is_empty():
        return 0, f"{label} 0 violations ({plural(wide.count(), 'wide line')})"

    # both lines of a wide pair report the same gap, so count merged markers
    violations = pairs.polygons().merged().count()
    worst = min(pairs.each(), key=lambda pair: pair.distance())
    return violations, (
        f"{label} {plural(violations)}, worst {worst.distance() * layout.dbu:.3f} um "
        f"at {layout.place(worst.bbox())}"
    )


def check(path, top_name):
    layout = Layout(path, top_name)
    expected = [ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK, *METALS.values()]
    if all(layout.region(spec).is_empty() for spec in expected):
        raise RuleError(f"{top_name} holds no shape on any kit layer that these rules read")

    results = [latch_up(layout)]
    for rule in WIDE_SPACING:
        results.append(wide_spacing(layout, *rule))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("top")
    arguments = parser.parse_args(argv)

    try:
        results = check(arguments.gds, arguments.top)
    except RuleError as error:
        print(f"rules: FAIL, {error}")
        return 2
    except Exception as error:
        print(f"rules: FAIL, check could not run: {type(error).__name__}: {error}")
        return 2

    for _, line in results:
        print(line)
    total = sum(count for count, _ in results)
    print(f"rules: {'FAIL' if total else 'PASS'}, {plural(total)} in {arguments.top}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
