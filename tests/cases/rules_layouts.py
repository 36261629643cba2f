# ==========================================================================
# rules_layouts.py: small GDS layouts for the rule script tests
# ==========================================================================

import os
import sys

import klayout.db as db

ACTIV     = (1, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)


# --------------------------------------------------------------------------
# Drawing
# --------------------------------------------------------------------------

def write(folder, name, boxes, top="TOP", extra_top=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for spec, left, bottom, right, upper in boxes:
        index = layout.layer(*spec)
        cell.shapes(index).insert(db.DBox(left, bottom, right, upper))
    if extra_top is not None:
        other = layout.create_cell(extra_top)
        other.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(os.path.join(folder, name + ".gds"))


def nplus(left, bottom, right, upper):
    return [(ACTIV, left, bottom, right, upper)]


def tie(left, bottom, right, upper):
    return [(ACTIV, left, bottom, right, upper), (PSD, left - 0.2, bottom - 0.2, right + 0.2, upper + 0.2)]


def lines(spec, width, space, run, other_width=None, other_run=None, length=None):
    # A wide line on the left, its neighbour on the right, both from y = 0
    length = run if length is None else length
    other_width = width if other_width is None else other_width
    other_run = run if other_run is None else other_run
    return [(spec, 0, 0, width, length),
            (spec, width + space, 0, width + space + other_width, other_run)]


# --------------------------------------------------------------------------
# Cases
# --------------------------------------------------------------------------

def cases():
    strip = nplus(0, 0, 10, 1)
    yield "lu_inside",       strip + tie(19.9, 0, 20.9, 1)
    yield "lu_outside",      strip + tie(20.1, 0, 21.1, 1)
    yield "lu_diagonal_in",  nplus(0, 0, 1, 1) + tie(14.0, 14.0, 15.0, 15.0)
    yield "lu_diagonal_out", nplus(0, 0, 1, 1) + tie(14.2, 14.2, 15.2, 15.2)
    yield "lu_no_tie",       strip
    yield "lu_tie_in_nwell", strip + tie(12, 0, 13, 1) + [(NWELL, 11, -1, 14, 2)]
    yield "lu_nwell_only",   nplus(0, 0, 2, 1) + [(NWELL, -1, -1, 3, 2)]
    yield "lu_far_right",    tie(0, 0, 1, 1) + nplus(-6, 0, -5, 1) + nplus(25, 0, 26, 3)
    yield "lu_far_left",     tie(0, 0, 1, 1) + nplus(-25, 0, -24, 3) + nplus(5, 0, 6, 1)

    yield "m1_inside",       lines(METAL1, 0.5, 0.23, 2.0, other_width=0.16)
    yield "m1_outside",      lines(METAL1, 0.5, 0.21, 2.0, other_width=0.16)
    yield "m1_short_run",    lines(METAL1, 0.5, 0.21, 0.9, other_width=0.16, length=2.0)
    yield "m1_run_long",     lines(METAL1, 0.5, 0.21, 1.1, other_width=0.16, length=2.0)
    yield "m1_narrow",       lines(METAL1, 0.28, 0.21, 2.0)
    yield "m1_just_wide",    lines(METAL1, 0.32, 0.21, 2.0, other_width=0.16)
    yield "m2_narrow",       lines(METAL2, 0.38, 0.23, 2.0)
    yield "m2_wide",         lines(METAL2, 0.40, 0.23, 2.0, other_width=0.2)
    yield "m2_plate_inside", lines(METAL2, 12.0, 0.61, 12.0)
    yield "m2_plate_outside", lines(METAL2, 12.0, 0.59, 12.0)
    yield "m2_plate_close",  lines(METAL2, 12.0, 0.21, 12.0)
    yield "m2_plate_short",  lines(METAL2, 12.0, 0.59, 9.5, other_width=0.5, length=12.0)
    yield "m2_plate_narrow", lines(METAL2, 9.9, 0.59, 12.0)
    yield "m345",            (lines(METAL3, 0.5, 0.25, 2.0) + lines(METAL4, 0.5, 0.25, 2.0)
                              + lines(METAL5, 0.5, 0.23, 2.0))
    yield "m1_two_first",    (lines(METAL1, 0.5, 0.20, 2.0)
                              + [(METAL1, 10, 0, 10.5, 2.0), (METAL1, 10.71, 0, 11.21, 2.0)])
    yield "m1_two_second",   (lines(METAL1, 0.5, 0.21, 2.0)
                              + [(METAL1, 10, 0, 10.5, 2.0), (METAL1, 10.70, 0, 11.20, 2.0)])
    yield "m1_notch",        [(METAL1, 0, 0, 1.395, 3), (METAL1, 1.605, 0, 3, 3), (METAL1, 0, 0, 3, 1)]
    yield "m1_stub",         [(METAL1, 0, 0, 3, 3), (METAL1, 3, 1, 5, 1.16), (METAL1, 0, 3, 0.5, 6)]
    yield "tm2_inside",      lines(TOPMETAL2, 6.0, 5.1, 60.0)
    yield "tm2_outside",     lines(TOPMETAL2, 6.0, 4.9, 60.0)
    yield "tm2_short_run",   lines(TOPMETAL2, 6.0, 4.9, 49.0, length=60.0)
    yield "tm2_narrow",      lines(TOPMETAL2, 4.9, 4.9, 60.0)


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, boxes in cases():
        write(folder, name, boxes)

    # Failure inputs
    write(folder, "two_tops", lines(METAL1, 0.5, 0.21, 2.0), extra_top="SPARE")
    write(folder, "empty", [])
    with open(os.path.join(folder, "m1_outside.gds"), "rb") as source:
        data = source.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as target:
        target.write(data[:len(data) // 2])
    with open(os.path.join(folder, "text.gds"), "w") as target:
        target.write("not a layout\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/tests/rules")
