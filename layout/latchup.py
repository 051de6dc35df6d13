# ==============================================================================
# latchup.py : every part of N+ Activ within reach of a substrate tie
# ==============================================================================
# usage: latchup.py FILE.gds CELL [FILE.gds CELL ...]

# The kit's deck flags an N+ shape only when no part of it comes within 20 um
# of a tie, so a long device with a tie at one end passes there. Here the ties
# are grown by 20 um and every part of N+ Activ left over is reported.

import sys

import klayout.db as db

REACH = 20.0          # um, LU.b
CIRCLE_POINTS = 256   # the grown tie is a polygon inside the true circle
SEARCH = 80.0         # um round a far part in which its nearest tie is sought

LAYERS = {"activ": (1, 0), "psd": (14, 0), "nsd_block": (7, 0), "nwell": (31, 0),
          "pwell_block": (46, 0), "cont": (6, 0)}


def grown(region, distance, dbu):
    radius = int(round(distance / dbu))
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    return region.minkowski_sum(circle).merged() if not region.is_empty() else db.Region()


def farthest(part, ties, dbu):
    """Distance in um from the nearest tie to the farthest point of part, to 5 nm."""
    near = ties.interacting(db.Region(part).sized(int(SEARCH / dbu)))
    low, high = REACH, SEARCH
    if not (db.Region(part) - grown(near, high, dbu)).is_empty():
        return None
    while high - low > 0.005:
        middle = (low + high) / 2
        if (db.Region(part) - grown(near, middle, dbu)).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_cell(path, name):
    layout = db.Layout()
    layout.read(path)
    if not layout.has_cell(name):
        raise ValueError(f"{path} has no cell {name}")
    cell = layout.cell(name)
    dbu = layout.dbu

    def region(layer):
        index = layout.find_layer(*LAYERS[layer])
        return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()

    activ = region("activ").merged()
    if activ.is_empty():
        raise ValueError(f"{name} in {path} holds no Activ")

    # substrate, N+ Activ and contacted P+ Activ as the kit derives them
    substrate = db.Region(cell.bbox().enlarged(1000, 1000)) - region("nwell") - region("pwell_block")
    n_activ = (activ - region("psd") - region("nsd_block")) & substrate
    ties = ((activ & region("psd")) & substrate).merged().interacting(region("cont"))

    far = (n_activ - grown(ties, REACH, dbu)).merged()
    print(f"{name} LU.b: {n_activ.merged().count()} N+ Activ shapes outside wells, "
          f"{ties.count()} substrate ties, {far.count()} parts beyond {REACH:g} um")
    for part in sorted(far.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        centre = part.bbox().center()
        distance = farthest(part, ties, dbu)
        reach = "no tie within %g um" % SEARCH if distance is None else "%.2f um from the nearest tie" % distance
        print(f"  part at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}), {part.area() * dbu * dbu:.3f} um2, "
              f"farthest point {reach}")
    return far.count()


def main(arguments):
    if not arguments or len(arguments) % 2:
        print("usage: latchup.py FILE.gds CELL [FILE.gds CELL ...]")
        return 2
    misses = 0
    for path, name in zip(arguments[0::2], arguments[1::2]):
        try:
            misses += check_cell(path, name)
        except Exception as error:
            print(f"ERROR {error}")
            return 2
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
