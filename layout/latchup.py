# ==============================================================================
# latchup.py   Substrate-tie distance of a layout, part by part
# ==============================================================================
# The kit's latch-up rule LU.b (layout rules, section 7.2) asks that every part
# of N+Activ in PWell lie within 20 um of a substrate tie. The kit's KLayout
# deck flags an N+Activ shape only when no part of it is within reach, so a
# long device with a tie near one end passes that deck. This script reports
# the parts that are out of reach. It derives the layers as the deck does and
# grows the ties as the deck does, in 0.5 um steps with octagon corners.
#
#   usage: python3 layout/latchup.py FILE.gds

import sys

import klayout.db as db

REACH_UM = 20.0                     # LU.b, as in the kit's rule table
STEP_UM  = 0.5                      # the deck's sizing step
OCTAGON  = 1                        # Region.sized corner mode of octagon_limit


def far_parts(path):
    """Boxes, in um, of the parts of N+Activ in PWell out of a tie's reach."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(layer, datatype=0):
        return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))

    activ, psd, nsd_block = region(1), region(14), region(7, 21)
    nwell, pwell_block = region(31), region(46, 21)
    pwell = db.Region(top.bbox()).sized(1000) - pwell_block - nwell
    n_activ = (activ - (psd + nsd_block)) & pwell
    reach = (activ & psd) & pwell
    step = int(round(STEP_UM / layout.dbu))
    for _ in range(int(round(REACH_UM / STEP_UM))):
        reach = reach.sized(step, step, OCTAGON)
    far = (n_activ - reach).merged()
    return [tuple(round(v * layout.dbu, 3) for v in (b.left, b.bottom, b.right, b.top))
            for b in (polygon.bbox() for polygon in far.each())]


def main(argv):
    if len(argv) != 2:
        print("usage: latchup.py FILE.gds", file=sys.stderr)
        return 2
    parts = far_parts(argv[1])
    for box in parts:
        print("LU.b: N+Activ over %.1f um from a substrate tie in %s" % (REACH_UM, box))
    print("%s: %d parts of N+Activ out of a tie's reach" % (argv[1], len(parts)))
    return 1 if parts else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
