"""Space beside a wide line, measured on a drawn GDS.

The kit's rules (IHP SG13G2 layout rules, sections 5.16, 5.17 and 5.25):

    M1.e   Metal1 wider than 0.3 um, parallel run above 1 um:      0.22 um
    M1.f   Metal1 wider than 10 um, parallel run above 10 um:      0.6 um
    Mn.e   Metal2..5 wider than 0.39 um, parallel run above 1 um:  0.24 um
    Mn.f   Metal2..5 wider than 10 um, parallel run above 10 um:   0.6 um
    TM2.bR TopMetal2 wider than 5 um, parallel run above 50 um:    5 um

On each merged metal the wide part is what survives an opening by the width
(shrink by half of it, grow back): a line of exactly that width vanishes,
one wider stays. Every space or notch of the metal under the rule's space,
whose edges face each other over more than the run, is a violation when the
part of one of its two edges that bounds a wide part still faces the other
edge over more than the run.

    python3 layout/wide_space.py CELL.gds [CELL.gds ...]

prints one line per file and rule, with the count and the first places (um),
and exits 1 on any violation, 2 on a file that can't be read.
"""

import sys

import klayout.db as db

# (rule, GDS layer, width above which a line is wide, space, run), in um.
RULES = [("M1.e", 8, 0.30, 0.22, 1.0), ("M1.f", 8, 10.0, 0.60, 10.0)]
for n, layer in ((2, 10), (3, 30), (4, 50), (5, 67)):
    RULES += [(f"M{n}.e", layer, 0.39, 0.24, 1.0), (f"M{n}.f", layer, 10.0, 0.60, 10.0)]
RULES += [("TM2.bR", 134, 5.0, 5.0, 50.0)]

SHOWN = 3


def overlap(part, other):
    """Length of `part` that faces `other`: the overlap of the two along
    part's direction, in database units (edges of a space are parallel)."""
    d = part.d()
    length = part.length()
    if length == 0:
        return 0.0
    ux, uy = d.x / length, d.y / length
    a = [p.x * ux + p.y * uy for p in (part.p1, part.p2)]
    b = [p.x * ux + p.y * uy for p in (other.p1, other.p2)]
    return min(max(a), max(b)) - max(min(a), min(b))


def violations(metal, dbu, width, space, run):
    """Centres (um) of the spaces that break the rule on the merged region."""
    half = int(round(width / dbu / 2))
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []
    wide_edges = wide.edges() & metal.edges()
    run_dbu = run / dbu
    pairs = metal.space_check(int(round(space / dbu)), False, db.Metrics.Euclidian,
                              None, int(run_dbu) + 1, None)
    found = []
    for pair in pairs.each():
        for near, far in ((pair.first, pair.second), (pair.second, pair.first)):
            parts = db.Edges([near]) & wide_edges
            if any(overlap(part, far) > run_dbu for part in parts.each()):
                box = pair.bbox()
                found.append((box.center().x * dbu, box.center().y * dbu))
                break
    return sorted(found)


def check(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{len(tops)} top cells")
    top = tops[0]
    lines = []
    total = 0
    for rule, gds, width, space, run in RULES:
        index = layout.find_layer(gds, 0)
        metal = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        metal.merge()
        found = violations(metal, layout.dbu, width, space, run)
        total += len(found)
        places = ", ".join(f"({x:g}, {y:g})" for x, y in found[:SHOWN])
        more = f" and {len(found) - SHOWN} more" if len(found) > SHOWN else ""
        lines.append(f"{path}: {top.name}/{rule}: {len(found)}" + (f" at {places}{more}" if found else ""))
    return total, lines


def main(paths):
    if not paths:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        try:
            total, lines = check(path)
        except Exception as error:  # a file that can't be read is no pass
            print(f"{path}: cannot be checked: {error}", file=sys.stderr)
            return 2
        print("\n".join(lines))
        failed = failed or total > 0
    print("WIDE SPACE " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
