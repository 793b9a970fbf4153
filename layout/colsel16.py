# ------------------------------------------------------------
# colsel16.py   the drawn column select: 16 switches, DIS, Kelvin gate
# ------------------------------------------------------------
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#   klayout -zz -r colsel16.py -rd out=build/gds/colsel16.gds
#
# Floor plan, bottom up (the analog macro places the block by it):
#   F0..F15      Metal3 pins on the bottom edge, one a channel, on the pitch
#   switches     channel i at X0 + i P, all drawn alike, gate fingers along y
#                as the ladder's dummy switches in the core; DIS at the right
#   BL bus       Metal2 and Metal3 strapped, 3.5 um, over the switches' drains
#   Kelvin gate  xkn and xkp at the middle of the bus; BLS on its own track
#   drivers      per channel two starved inverters, NMOS over the VSS rail,
#                PMOS in one NWell under the VDD rail and the ntap row (VNW)
#   S bus        one Metal2 track a select from the left edge, dropping on
#                Metal3 to its channel's first inverter
#   BLS, BL      Metal3 pins on the top edge at the left end, BLS on the left
#   a ptap guard ring (SUB) round the block; rails labelled on the left edge
# Metal2 runs along x, Metal3 along y, except in the strapped bus.
# 110.5 x 25.8 um (2855 um2).
#
# BL enters the bus at its left end, so no current flows between a switch
# left of the Kelvin tap and the tap; the worst channel is 15, 45.6 um of
# bus right of xkn's tap: 13 squares of Metal2 beside Metal3, 0.57 ohm at the
# kit's typical 88 mohm/sq (0.67 at 103), with its ten drain Via1 (9 ohm
# each, 20 at the high end) and drain strips 1.6 ohm (2.8), under the 3 ohm
# that the sensed path allows this wire, which has no copy on the
# reference side. Extraction is capacitance only, so no bench sees it.
import os
import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Metal1.text": (8, 25),
    "Metal2": (10, 0), "Metal2.text": (10, 25),
    "Via1": (19, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.text": (30, 25), "NWell": (31, 0),
}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001


def layer(name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def um(value):
    return int(round(value * 1000))


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)),
                                            um(max(x1, x2)), um(max(y1, y2))))


_cells = {}


def pcell(name, **parameters):
    # IHP's PCells take their parameters as strings ('2u'); one cell a size
    key = (name,) + tuple(sorted(parameters.items()))
    if key not in _cells:
        _cells[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in parameters.items()})
    return _cells[key]


def mos(kind, w, l, ng=1):
    return pcell(kind, model="sg13_lv_" + kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)


def place(parent, child, x, y):
    parent.insert(pya.CellInstArray(child.cell_index(), pya.Trans(um(x), um(y))))


def label(cell, metal, text, x, y):
    cell.shapes(layer(metal + ".text")).insert(pya.Text(text, pya.Trans(um(x), um(y))))


def g5(v):
    return round(v / 0.005) * 0.005


def via(cell, cut, lower, upper, x, y, pad=0.39):
    # square cut 0.19, square pads (0.39: enclosure and M2.d area)
    box(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for m in (lower, upper):
        box(cell, m, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def via1(cell, x, y):
    via(cell, "Via1", "Metal1", "Metal2", x, y)


def via2(cell, x, y):
    via(cell, "Via2", "Metal2", "Metal3", x, y)


def poly_contact(cell, x, y):
    # Cont 0.16, GatPoly enclosure 0.07, Metal1 pad 0.30 (M1.d area)
    box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(cell, "Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def m1v(cell, x, y1, y2, w=0.16):
    box(cell, "Metal1", x - w / 2, y1, x + w / 2, y2)


def m3v(cell, x, y1, y2, w=0.2):
    box(cell, "Metal3", x - w / 2, y1, x + w / 2, y2)


def m2h(cell, y, x1, x2, w=0.39):
    box(cell, "Metal2", x1, y - w / 2, x2, y + w / 2)


# ------------------------------------------------------------
# plan (um)
# ------------------------------------------------------------
P = 6.0                 # channel pitch
X0 = 4.5                # channel 0's switch; BLS and BL rise left of it
X = [X0 + i * P for i in range(16)] + [X0 + 16 * P + 0.6]   # 16 channels, then DIS
RING = 1.0              # ptap guard ring, Activ width
Y_SW = 2.3              # switch Activ bottom (2 um fingers)
BUS = (Y_SW - 0.1, Y_SW + 3.4)          # BL bus, 3.5 um: drains and gate bars under it
X_BLS, X_BL = 2.0, 3.0  # Metal3 risers to the top edge; BL 1 um wide
Y_BLS = BUS[1] + 0.5    # BLS track over the bus
Y_K = BUS[1] + 1.2      # Kelvin gate Activ bottom
Y_VSS = Y_K + 2.1       # VSS rail
Y_N = Y_VSS + 0.6       # driver NMOS row
Y_P = Y_N + 2.0         # driver PMOS row
Y_C = Y_N + 0.75        # gate contacts between the rows
Y_DROP = Y_N + 1.35     # select drops land here
Y_VDD = Y_P + 0.9       # VDD rail
Y_NT = Y_N + 3.5        # ntap row (VNW)
Y_VNW = Y_NT + 0.5      # VNW rail over it
Y_S = [Y_N + 4.7 + 0.64 * k for k in range(17)]     # S0..S15, DIS
H = g5(Y_S[-1] + 0.15 + 0.24 + 0.85 + 0.05)
K = X[7] + 2.9          # Kelvin xkn; xkp, its well and tie to the right

# drivers: (second-stage NMOS L, PMOS L); the first stage is 1u and 0.5u
SECOND = [(2.6, 0.9)] * 16 + [(4.0, 1.6)]


def act_w(l):
    # Activ width of a one-finger 0.15 um PCell of length l
    return 0.74 + l


def b_x(i):
    # second stage's left edge: its drain strip on the switch's gate contact
    return X[i] + (0.915 if i < 16 else 0.405) - 0.15


def a_x(i):
    # first stage's left edge
    return b_x(i) + act_w(SECOND[i][0]) + 0.5


W = g5(a_x(16) + act_w(1.0) + 0.6 + 0.5 + RING + 0.1)


# ------------------------------------------------------------
# switch row: 16 column switches and DIS, gate bars up, F pins down
# ------------------------------------------------------------
def switch_row(top):
    sw = mos("nmos", 6.0, 0.13, 3)          # matched to the ladder's dummy switches
    dis = mos("nmos", 2.0, 0.13)
    for i, x in enumerate(X):
        y = Y_SW
        cell, fingers, drains = (sw, [0.405, 0.915, 1.425], [0.66, 1.68]) if i < 16 else \
                                (dis, [0.405], [0.15])
        place(top, cell, x, y)
        # gate bar 0.25 over the Activ, contact at the middle finger
        xg = fingers[len(fingers) // 2]
        for f in fingers:
            box(top, "GatPoly", x + f - 0.065, y + 2.1, x + f + 0.065, y + 2.3)
        box(top, "GatPoly", x + fingers[0] - 0.065, y + 2.25, x + fingers[-1] + 0.065, y + 2.55)
        poly_contact(top, x + xg, y + 2.4)
        # drains: strips widened for Via1 (0.41 pitch) into the bus's Metal2
        for d in drains:
            box(top, "Metal1", x + d - 0.11, y, x + d + 0.11, y + 2.0)
            for k in range(5):
                box(top, "Via1", x + d - 0.095, y + 0.05 + 0.41 * k, x + d + 0.095, y + 0.24 + 0.41 * k)
        if i < 16:
            # sources: strips down to a bar, three Via1 and Via2 to the F pin
            for s in (0.15, 1.17):
                m1v(top, x + s, y - 0.5, y)
            for m in ("Metal1", "Metal2", "Metal3"):
                box(top, m, x + 0.07, y - 0.95, x + 1.25, y - 0.45)
            for xv in (0.25, 0.66, 1.07):
                for cut in ("Via1", "Via2"):
                    box(top, cut, x + xv - 0.095, y - 0.795, x + xv + 0.095, y - 0.605)
            box(top, "Metal3", x + 0.07, 0.0, x + 1.25, y - 0.45)
            label(top, "Metal3", "F%d" % i, x + 0.66, 0.1)
        else:
            # DIS's source: Metal1 down, right and up past the bus to VSS
            m1v(top, x + 0.66, y - 0.75, y)
            box(top, "Metal1", x + 0.58, y - 0.75, x + 1.75, y - 0.45)
            box(top, "Metal1", x + 1.45, y - 0.75, x + 1.75, Y_VSS)
            via1(top, x + 1.6, Y_VSS)


# ------------------------------------------------------------
# BL bus: Metal2 and Metal3 strapped by a Via2 grid; BL rises at the left
# ------------------------------------------------------------
def bl_bus(top):
    x1, x2 = X_BL - 0.5, X[16] + 1.0
    for m in ("Metal2", "Metal3"):
        box(top, m, x1, BUS[0], x2, BUS[1])
    nx = int((x2 - x1 - 0.4) / 0.6)
    for ix in range(nx + 1):
        for iy in range(6):
            xv, yv = x1 + 0.3 + 0.6 * ix, BUS[0] + 0.25 + 0.6 * iy
            box(top, "Via2", xv - 0.095, yv - 0.095, xv + 0.095, yv + 0.095)
    box(top, "Metal3", X_BL - 0.5, BUS[0], X_BL + 0.5, H)
    label(top, "Metal3", "BL", X_BL, H - 0.1)


# ------------------------------------------------------------
# Kelvin gate: xkn (gate VDD) and xkp (gate VSS, own NWell and tie) from the
# bus's middle to BLS, which runs on its own track to the left end
# ------------------------------------------------------------
def kelvin(top):
    xn, xp, xt = K, K + 1.5, K + 2.75
    place(top, mos("nmos", 1.0, 0.13), xn, Y_K)
    place(top, mos("pmos", 1.0, 0.13), xp, Y_K)
    place(top, pcell("ntap1", w="1u", l="1u"), xt, Y_K)
    box(top, "NWell", xp - 0.31, Y_K - 0.31, xt + 1.24, Y_K + 1.31)
    for x in (xn, xp):
        # drain strip down to the bus (BL)
        m1v(top, x + 0.15, BUS[1] - 0.5, Y_K)
        via1(top, x + 0.15, BUS[1] - 0.3)
        # source strip to BLS
        via1(top, x + 0.66, Y_K + 0.5)
        # gate pad over the Activ
        box(top, "GatPoly", x + 0.34, Y_K + 1.0, x + 0.47, Y_K + 1.2)
        poly_contact(top, x + 0.405, Y_K + 1.35)
    box(top, "Metal2", xn + 0.465, Y_BLS - 0.195, xp + 0.855, Y_K + 0.695)
    m2h(top, Y_BLS, X_BLS - 0.15, xp + 0.855)
    via2(top, X_BLS, Y_BLS)
    box(top, "Metal3", X_BLS - 0.15, Y_BLS - 0.195, X_BLS + 0.15, H)
    label(top, "Metal3", "BLS", X_BLS, H - 0.1)
    # xkn's gate to VDD: Metal1 left, then Metal3 up to the VDD rail
    xv = xn - 0.3
    box(top, "Metal1", xv - 0.195, Y_K + 1.2, xn + 0.555, Y_K + 1.5)
    via1(top, xv, Y_K + 1.35)
    via2(top, xv, Y_K + 1.35)
    m3v(top, xv, Y_K + 1.35, Y_VDD)
    via2(top, xv, Y_VDD)
    # xkp's gate to VSS on the first-stage NMOS's VSS drop of channel 7
    xs = a_x(7) + act_w(1.0) - 0.15
    box(top, "Metal1", xp + 0.255, Y_K + 1.2, xs + 0.15, Y_K + 1.5)
    box(top, "Metal1", xs - 0.15, Y_K + 1.2, xs + 0.15, Y_VSS)
    # the well's tie up to the VNW rail on Metal3
    xw = xt + 0.5
    via1(top, xw, Y_K + 0.5)
    via2(top, xw, Y_K + 0.5)
    m3v(top, xw, Y_K + 0.5, Y_VNW)
    via2(top, xw, Y_VNW)


# ------------------------------------------------------------
# driver rows: per channel two starved inverters, second stage (B) over the
# switch's gate contact, first stage (A) to its right; gates joined in poly
# across the rows, outputs on Metal1 strips
# ------------------------------------------------------------
def driver_rows(top):
    for i in range(17):
        lb, lpb = SECOND[i]
        xb, xa = b_x(i), a_x(i)
        place(top, mos("nmos", 0.15, lb), xb, Y_N)
        place(top, mos("pmos", 0.15, lpb), xb, Y_P)
        place(top, mos("nmos", 0.15, 1.0), xa, Y_N)
        place(top, mos("pmos", 0.15, 0.5), xa, Y_P)
        for x in (xb, xa):
            # gates of a stage joined across the rows, contacted between them
            box(top, "GatPoly", x + 0.37, Y_N + 0.35, x + 0.87, Y_P - 0.05)
            poly_contact(top, x + 0.62, Y_C)
            # drains (left strips) joined on Metal1
            m1v(top, x + 0.15, Y_N + 0.02, Y_P + 0.28)
        # G: from the switch's gate contact up through B's drains
        m1v(top, xb + 0.15, Y_SW + 2.25, Y_N + 0.02)
        label(top, "Metal1", "G%d" % i if i < 16 else "GDIS", xb + 0.15, Y_VSS + 0.45)
        # SB: A's drains to B's gate contact
        box(top, "Metal1", xb + 0.62, Y_C - 0.1, xa + 0.23, Y_C + 0.1)
        # the select lands on A's gate contact
        box(top, "Metal1", xa + 0.47, Y_C, xa + 0.77, Y_DROP)
        via1(top, xa + 0.62, Y_DROP)
        via2(top, xa + 0.62, Y_DROP)
        # sources: NMOS down to VSS, PMOS up to VDD
        for xs in (xb + act_w(lb) - 0.15, xa + act_w(1.0) - 0.15):
            m1v(top, xs, Y_VSS, Y_N + 0.02)
            via1(top, xs, Y_VSS)
        for xs in (xb + act_w(lpb) - 0.15, xa + act_w(0.5) - 0.15):
            m1v(top, xs, Y_P + 0.28, Y_VDD)
            via1(top, xs, Y_VDD)

    # one NWell over the PMOS row and the ntap row
    x1, x2 = b_x(0) - 0.5, a_x(16) + act_w(1.0) + 0.5
    box(top, "NWell", x1, Y_P - 0.4, x2, Y_NT + 1.34)
    tw = g5(x2 - x1 - 1.0)
    place(top, pcell("ntap1", w=f"{tw:g}u", l="1u"), x1 + 0.5, Y_NT)
    n = int(tw / 2.0)
    for k in range(n + 1):
        via1(top, g5(x1 + 0.8 + k * (tw - 0.6) / n), Y_VNW)

    # rails from the left edge, labelled there
    for net, y in (("VSS", Y_VSS), ("VDD", Y_VDD), ("VNW", Y_VNW)):
        m2h(top, y, 0.0, x2, w=0.5)
        label(top, "Metal2", net, 0.2, y)


# ------------------------------------------------------------
# S bus: S0..S15 and DIS from the left edge, each dropping to its channel
# ------------------------------------------------------------
def select_bus(top):
    for i in range(17):
        net = "S%d" % i if i < 16 else "DIS"
        xd, y = a_x(i) + 0.62, Y_S[i]
        m2h(top, y, 0.0, xd + 0.195, w=0.3)
        via2(top, xd, y)
        m3v(top, xd, Y_DROP, y)
        label(top, "Metal2", net, 0.2, y)


# ------------------------------------------------------------
# ptap guard ring (SUB), its Metal2 rail along the top edge
# ------------------------------------------------------------
def ring(top):
    seg_h = pcell("ptap1", w=f"{g5(W - 0.2):g}u", l=f"{RING:g}u")
    seg_v = pcell("ptap1", w=f"{RING:g}u", l=f"{g5(H - 0.2 - 2 * RING):g}u")
    place(top, seg_h, 0.1, 0.1)
    place(top, seg_h, 0.1, H - 0.1 - RING)
    place(top, seg_v, 0.1, 0.1 + RING)
    place(top, seg_v, W - 0.1 - RING, 0.1 + RING)
    e1, e2 = 0.18, 0.1 + RING - 0.08                    # Metal1 over the corners (M1.b notch)
    for x1, y1, x2, y2 in ((e1, e1, W - e1, e2), (e1, H - e2, W - e1, H - e1),
                           (e1, e1, e2, H - e1), (W - e2, e1, W - e1, H - e1)):
        box(top, "Metal1", x1, y1, x2, y2)
    y = H - 0.6
    m2h(top, y, 0.0, W, w=0.5)
    n = int((W - 1.2) / 2.0)
    for k in range(n + 1):
        via1(top, g5(0.6 + k * (W - 1.2) / n), y)
    label(top, "Metal2", "SUB", 0.2, y)


def draw():
    top = layout.create_cell("colsel16")
    switch_row(top)
    bl_bus(top)
    kelvin(top)
    driver_rows(top)
    select_bus(top)
    ring(top)
    print("colsel16 %.2f x %.2f um" % (W, H))
    return top


if __name__ == "__main__":
    here = os.path.dirname(os.path.abspath(__file__))
    out_path = globals().get("out") or os.path.join(here, "../build/gds/colsel16.gds")
    top = draw()
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    opt = pya.SaveLayoutOptions()
    opt.select_cell(top.cell_index())
    layout.write(out_path, opt)
