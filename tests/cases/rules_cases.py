# ------------------------------------------------------------
# rules_cases.py   layouts with known rule counts for rules.py
# ------------------------------------------------------------

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def tie(x, y):
    return [(ACTIV, x, y, x + 2, y + 2), (PSD, x - 0.2, y - 0.2, x + 2.2, y + 2.2)]


def n_area(x, y, length=1.0):
    return [(ACTIV, x, y, x + length, y + 1)]


def line_pair(layer, width, length, space, second_width=None):
    second = width if second_width is None else second_width
    return [(layer, 0, 0, length, width),
            (layer, 0, width + space, length, width + space + second)]


# name, boxes (layer, x1, y1, x2, y2 in um), lu_b_violations, wide_space_violations
CASES = [
    # N+ area 25 um or 15 um from a tie, tie on either side
    ("lu_far_tie_left",       tie(0, 0) + n_area(27, 0.5),                      1, 0),
    ("lu_far_tie_right",      n_area(0, 0.5) + tie(26, 0),                      1, 0),
    ("lu_near_tie_left",      tie(0, 0) + n_area(17, 0.5),                      0, 0),
    ("lu_near_tie_right",     n_area(0, 0.5) + tie(16, 0),                      0, 0),
    # a strip from 15 um to 30 um: one part beyond the reach
    ("lu_strip_partly_far",   tie(0, 0) + n_area(17, 0.5, 15.0),                1, 0),
    # N+ inside an n-well is no substrate contact, P+ inside one no tie
    ("lu_far_inside_nwell",   tie(0, 0) + n_area(27, 0.5) + [(NWELL, 25, -2, 31, 4)], 0, 0),
    ("lu_tie_inside_nwell",   tie(0, 0) + [(NWELL, -2, -2, 4, 4)] + n_area(17, 0.5), 1, 0),
    # two wide Metal2 lines over a 2 um run
    ("m2_wide_0p23",          line_pair(METAL2, 1.0, 2.0, 0.23),                0, 1),
    ("m2_wide_0p25",          line_pair(METAL2, 1.0, 2.0, 0.25),                0, 0),
    # one wide and one narrow line, in both orders
    ("m2_wide_below_narrow",  line_pair(METAL2, 1.0, 2.0, 0.23, 0.2),           0, 1),
    ("m2_narrow_below_wide",  line_pair(METAL2, 0.2, 2.0, 0.23, 1.0),           0, 1),
    # neither line wide, or a run of 0.9 um
    ("m2_narrow_0p22",        line_pair(METAL2, 0.39, 2.0, 0.22),               0, 0),
    ("m2_wide_short_run",     line_pair(METAL2, 1.0, 0.9, 0.23),                0, 0),
    # Metal1 at 0.21 um and 0.23 um, and lines of exactly 0.3 um
    ("m1_wide_0p21",          line_pair(METAL1, 0.4, 2.0, 0.21),                0, 1),
    ("m1_wide_0p23",          line_pair(METAL1, 0.4, 2.0, 0.23),                0, 0),
    ("m1_width_at_limit",     line_pair(METAL1, 0.3, 2.0, 0.21),                0, 0),
    # width and run past 10 um on Metal3
    ("m3_very_wide_0p5",      line_pair(METAL3, 12.0, 12.0, 0.5),               0, 1),
    ("m3_very_wide_0p7",      line_pair(METAL3, 12.0, 12.0, 0.7),               0, 0),
    ("m3_very_wide_short",    line_pair(METAL3, 12.0, 9.0, 0.5),                0, 0),
    # TopMetal2
    ("tm2_wide_4",            line_pair(TOPMETAL2, 6.0, 60.0, 4.0),             0, 1),
    ("tm2_wide_5p5",          line_pair(TOPMETAL2, 6.0, 60.0, 5.5),             0, 0),
    ("tm2_wide_short_run",    line_pair(TOPMETAL2, 6.0, 40.0, 4.0),             0, 0),
    # one of each rule in one layout
    ("mixed",                 tie(0, 0) + n_area(27, 0.5)
                              + [(METAL2, 0, 10, 2, 11), (METAL2, 0, 11.23, 2, 12.23)]
                              + [(TOPMETAL2, 0, 20, 60, 26), (TOPMETAL2, 0, 30, 60, 36)], 1, 2),
]


def write(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for (layer, datatype), x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(path)
