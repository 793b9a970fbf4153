# ------------------------------------------------------------
# por.py   the drawn power-on reset
# ------------------------------------------------------------
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#   klayout -zz -r layout/por.py -rd out=build/gds/por.gds [-rd png=por.png]
#
# Floor plan, bottom up, inside a ptap guard ring (SUB):
#   substrate tap row
#   channel 0   NMOS gates
#   NMOS row    dummy, MN2 a-d, MN1, MN2 e-h, dummy (MN1 at the centroid of
#               the eight), the I/8 copies, start-up, logic
#   channel 1   NMOS drains and sources, PMOS gates
#   PMOS row    one NWell: dummy, MP1a, MP2a, MP2b, MP1b, dummy (A B B A),
#               MP3, the comparator, the logic; ntaps within 20 um
#   channel 2   PMOS drains and sources, resistor bottoms
#   rhigh row   dummy, R2 (8 units), R1 (6), R2 (7), dummy: one unit
#               0.5u x 40u, R1 at the centroid of R2; the MIM to its right
#   channel 3   resistor tops
# Metal1 stubs run from the devices into Metal2 tracks, one a net in each
# channel; Metal3 columns join a net's tracks. Ports on Metal2 at the left
# edge. The drawing functions are those of layout/efuse_core.py.
import os
import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "Metal2.text": (10, 25), "Metal3": (30, 0), "Metal3.text": (30, 25),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "NWell": (31, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001


def layer(name):
    return layout.layer(*LAYERS[name])


def um(v):
    return int(round(v * 1000))


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)),
                                            um(max(x1, x2)), um(max(y1, y2))))


_cells = {}


def pcell(name, **p):
    # IHP's PCells take their parameters as strings ('2u'); one cell a size
    key = (name,) + tuple(sorted(p.items()))
    if key not in _cells:
        _cells[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in p.items()})
    return _cells[key]


def place(parent, child, x, y):
    parent.insert(pya.CellInstArray(child.cell_index(), pya.Trans(um(x), um(y))))


def label(cell, metal, text, x, y):
    cell.shapes(layer(metal + ".text")).insert(pya.Text(text, pya.Trans(um(x), um(y))))


def via(cell, cut, lower, upper, x, y, pad=0.39):
    box(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for m in (lower, upper):
        box(cell, m, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def via1(cell, x, y):
    via(cell, "Via1", "Metal1", "Metal2", x, y)


def via2(cell, x, y):
    via(cell, "Via2", "Metal2", "Metal3", x, y)


def poly_contact(cell, x, y):
    box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(cell, "Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


GAP = 0.8       # device to device in a row
GROUP = 1.6     # between device groups
SLOT = 0.64     # track pitch: 0.39 pad + 0.25 space
COL = 0.64      # Metal3 column pitch
BAR = 0.55      # gate poly bar bottom below the Activ


def nmos(w, l, ng=1):
    return ("nmos", dict(model="sg13_lv_nmos", w=w, l=l, ng=ng))


def pmos(w, l, ng=1):
    return ("pmos", dict(model="sg13_lv_pmos", w=w, l=l, ng=ng))


def shapes_of(cell, name):
    boxes = [p.bbox() for p in pya.Region(cell.begin_shapes_rec(layer(name))).merged().each()]
    return sorted(boxes, key=lambda b: (b.left, b.bottom))


class Row:
    """One row of devices: (name, pcell, D or top, G, S or bottom); '|' opens a group."""

    def __init__(self, items, x0=1.0, gap=GAP):
        self.devs = []
        x = x0
        for item in items:
            if item == "|":
                x += GROUP - GAP
                continue
            name, (kind, params), d, g, s = item
            c = pcell(kind, **params)
            act = c.bbox_per_layer(layer("GatPoly" if kind == "rhigh" else "Activ"))
            self.devs.append(dict(name=name, kind=kind, cell=c, d=d, g=g, s=s,
                                  x=x - act.left * 0.001))
            x += act.width() * 0.001 + gap
        self.right = x - gap
        self.y = 0.0

    def up_pins(self):
        pins = []
        for dv in self.devs:
            c, x0, y0 = dv["cell"], dv["x"], self.y
            m1 = shapes_of(c, "Metal1")
            if dv["kind"] == "rhigh":
                t = max(m1, key=lambda b: b.top)
                pins.append((dv["d"], x0 + t.center().x * 0.001, y0 + t.top * 0.001))
                continue
            for i, b in enumerate(m1):
                pins.append((dv["s"] if i % 2 == 0 else dv["d"], x0 + b.center().x * 0.001,
                             y0 + b.top * 0.001))
        return pins

    def down_pins(self):
        pins = []
        for dv in self.devs:
            c, x0, y0 = dv["cell"], dv["x"], self.y
            if dv["kind"] == "rhigh":
                b = min(shapes_of(c, "Metal1"), key=lambda b: b.bottom)
                pins.append((dv["s"], x0 + b.center().x * 0.001, y0 + b.bottom * 0.001))
            elif dv["g"] is not None:
                gates = shapes_of(c, "GatPoly")
                pins.append((dv["g"], x0 + gates[len(gates) // 2].center().x * 0.001, y0 - BAR))
        return pins

    def top(self):
        return max(y for _, _, y in self.up_pins())

    def bottom_reach(self):
        return max([self.y - y for _, _, y in self.down_pins()] + [0.0])

    def draw(self, top):
        for dv in self.devs:
            place(top, dv["cell"], dv["x"], self.y)
            if dv["kind"] in ("nmos", "pmos"):
                gates = shapes_of(dv["cell"], "GatPoly")
                x1 = dv["x"] + gates[0].left * 0.001
                x2 = dv["x"] + gates[-1].right * 0.001
                box(top, "GatPoly", x1, self.y - BAR, x2, self.y - BAR + 0.3)      # gate bar
                for gb in gates:
                    box(top, "GatPoly", dv["x"] + gb.left * 0.001, self.y - BAR + 0.2,
                        dv["x"] + gb.right * 0.001, self.y + gb.bottom * 0.001 + 0.05)
                gx = dv["x"] + gates[len(gates) // 2].center().x * 0.001
                poly_contact(top, gx, self.y - BAR + 0.15)


class Channel:
    """Horizontal Metal2 tracks between two rows; slots listed bottom to top."""

    def __init__(self, slots):
        self.slots = [s if isinstance(s, tuple) else (s,) for s in slots]
        self.y0 = 0.0

    def y_of(self, net, from_below):
        hits = [i for i, s in enumerate(self.slots) if net in s]
        assert hits, "no slot for %s" % net
        return self.y0 + 0.5 + SLOT * (min(hits) if from_below else max(hits))

    def last(self):
        return self.y0 + 0.5 + SLOT * (len(self.slots) - 1)


def stack(rows, chans, y0=0.0):
    rows[0].y = y0
    for i, ch in enumerate(chans):
        ch.y0 = rows[i].top()
        rows[i + 1].y = ch.last() + 0.195 + 0.3 + rows[i + 1].bottom_reach()


def wire(top, rows, chans, drops=()):
    """Stubs, Via1 and Metal2 tracks; a Metal3 column for every net on more than one track.

    Returns {net: [(x_lo, x_hi, y) of its tracks]}."""
    tracks = {}
    cols = []
    for i, net, x, y in drops:            # Metal3 from a track up to a via stack
        ty = chans[i].y_of(net, True)
        box(top, "Metal3", x - 0.1, ty, x + 0.1, y)
        via2(top, x, ty)
        tracks.setdefault((i, ty, net), []).append(x)
        cols.append((x, ty, y))
    for i, ch in enumerate(chans):
        for net, x, y in rows[i].up_pins():
            ty = ch.y_of(net, True)
            box(top, "Metal1", x - 0.08, y - 0.05, x + 0.08, ty)
            via1(top, x, ty)
            tracks.setdefault((i, ty, net), []).append(x)
        for net, x, y in rows[i + 1].down_pins():
            ty = ch.y_of(net, False)
            box(top, "Metal1", x - 0.08, ty, x + 0.08, y + 0.05)
            via1(top, x, ty)
            tracks.setdefault((i, ty, net), []).append(x)
    for net in sorted(set(k[2] for k in tracks)):
        mine = [k for k in tracks if k[2] == net]
        if len(mine) < 2:
            continue
        ys = [k[1] for k in mine]
        lo, hi = min(ys), max(ys)
        spans = [(min(tracks[k]), max(tracks[k])) for k in mine]
        centre = sum(a + b for a, b in spans) / (2 * len(spans))
        best = None
        for j in range(-120, 121):
            x = round((round(centre / COL) + j) * COL, 3)
            if x < 1.6 or any(abs(x - cx) < COL - 0.01 and not (hi + 0.7 < clo or lo - 0.7 > chi)
                              for cx, clo, chi in cols):
                continue
            ok = True
            for k in mine:                # a shared slot must stay disjoint
                a, b = min(tracks[k] + [x]), max(tracks[k] + [x])
                for k2 in tracks:
                    if k2[:2] == k[:2] and k2[2] != net and \
                            not (b + 0.8 < min(tracks[k2]) or a - 0.8 > max(tracks[k2])):
                        ok = False
            if not ok:
                continue
            cost = sum(max(0, a - x) + max(0, x - b) for a, b in spans) + abs(x - centre) * 0.01
            if best is None or cost < best[0]:
                best = (cost, x)
        assert best, "no column for %s" % net
        x = best[1]
        cols.append((x, lo, hi))
        box(top, "Metal3", x - 0.1, lo, x + 0.1, hi)
        for k in mine:
            tracks[k].append(x)
            via2(top, x, k[1])
    out = {}
    for (i, ty, net), xs in tracks.items():
        for (i2, ty2, net2), xs2 in tracks.items():
            if (i2, ty2) == (i, ty) and net2 != net and min(xs) < min(xs2) and max(xs) + 0.8 > min(xs2):
                print("shared slot too close: %s %s at y=%.2f" % (net, net2, ty))
        box(top, "Metal2", min(xs) - 0.195, ty - 0.195, max(xs) + 0.195, ty + 0.195)
        out.setdefault(net, []).append((min(xs), max(xs), ty))
    return out


def nwell(top, row, margin=0.6):
    b = pya.Box()
    for dv in row.devs:
        b += dv["cell"].bbox_per_layer(layer("Activ")).moved(um(dv["x"]), um(row.y))
    box(top, "NWell", b.left * 0.001 - margin, row.y - BAR - 0.35,
        b.right * 0.001 + margin, b.top * 0.001 + margin)


RING = 1.0      # ptap guard ring, Activ width


def ring(cell, w, h):
    """ptap guard ring (SUB) in 0..w x 0..h, Activ 0.1 inside the edge."""
    g5 = lambda v: round(v / 0.005) * 0.005
    seg_h = pcell("ptap1", w=f"{g5(w - 0.2):g}u", l=f"{RING:g}u")
    seg_v = pcell("ptap1", w=f"{RING:g}u", l=f"{g5(h - 0.2 - 2 * RING):g}u")
    place(cell, seg_h, 0.1, 0.1)
    place(cell, seg_h, 0.1, h - 0.1 - RING)
    place(cell, seg_v, 0.1, 0.1 + RING)
    place(cell, seg_v, w - 0.1 - RING, 0.1 + RING)
    e1, e2 = 0.18, 0.1 + RING - 0.08
    for x1, y1, x2, y2 in ((e1, e1, w - e1, e2), (e1, h - e2, w - e1, h - e1),
                           (e1, e1, e2, h - e1), (w - e2, e1, w - e1, h - e1)):
        box(cell, "Metal1", x1, y1, x2, y2)


# ------------------------------------------------------------
# the block
# ------------------------------------------------------------
def draw_por():
    top = layout.create_cell("por")
    X0 = 2.4                                   # rows start inside the ring

    unit_n = nmos("2u", "4u")                  # reference unit
    nrow = [("xdn1", unit_n, "VSS", "VSS", "VSS")]
    for k in "abcd":
        nrow.append(("xmn2" + k, unit_n, "PG", "NG", "NS"))
    nrow.append(("xmn1", unit_n, "NG", "NG", "VX"))                          # centroid
    for k in "efgh":
        nrow.append(("xmn2" + k, unit_n, "PG", "NG", "NS"))
    nrow += [("xdn2", unit_n, "VSS", "VSS", "VSS"), "|",
             ("xmn3", unit_n, "NB3", "NB3", "VSS"),
             ("xmnc", unit_n, "N", "NB3", "VSS"),
             ("xmnh1", unit_n, "H", "NB3", "VSS"),
             ("xmnh2", unit_n, "H", "NB3", "VSS"), "|",
             ("xmnx", nmos("0.15u", "8u"), "X", "NG", "VSS"),
             ("xmns", nmos("0.15u", "20u"), "PG", "X", "VSS"),
             ("xmnr", nmos("0.5u", "2u"), "N", "X", "VSS"), "|",
             ("xi1n", nmos("0.5u", "1u"), "NB", "N", "VSS"),
             ("xi2n", nmos("0.5u", "1u"), "XB", "X", "VSS"),
             ("xi3n", nmos("1u", "0.5u"), "HB", "H", "VSS"),
             ("xg1n", nmos("0.5u", "0.13u"), "RST", "N", "MG1"),
             ("xg2n", nmos("0.5u", "0.13u"), "MG2", "XB", "MG1"),
             ("xg3n", nmos("0.5u", "0.13u"), "MG2", "HB", "VSS"),
             ("xon", nmos("1u", "0.13u"), "PORN", "RST", "VSS")]

    half = pmos("10u", "1u", 2)                # mirror halves, 5 um fingers
    tap = ("ntap1", dict(w="1u", l="2u"))
    prow = [("nt0", tap, "VNW", None, "VNW"),
            ("xdp1", half, "VDD", "VDD", "VDD"),
            ("xmp1a", half, "NG", "PG", "VDD"),
            ("xmp2a", half, "PG", "PG", "VDD"),
            ("xmp2b", half, "PG", "PG", "VDD"),
            ("xmp1b", half, "NG", "PG", "VDD"),
            ("xdp2", half, "VDD", "VDD", "VDD"),
            ("nt1", tap, "VNW", None, "VNW"), "|",
            ("xmp3", pmos("2.5u", "1u"), "NB3", "PG", "VDD"),
            ("xmpc", pmos("0.8u", "4u"), "N", "NG", "VDD"),
            ("xmph", pmos("0.8u", "4u"), "NH", "NG", "VDD"),
            ("xmps", pmos("0.5u", "0.5u"), "N", "NB", "NH"),
            ("nt2", tap, "VNW", None, "VNW"),
            ("xmpx", pmos("0.15u", "32u"), "X", "NG", "VDD"),          # ntaps 17 um from its middle
            ("nt3", tap, "VNW", None, "VNW"),
            ("xi1p", pmos("0.5u", "1u"), "NB", "N", "VDD"),
            ("xi2p", pmos("0.5u", "1u"), "XB", "X", "VDD"),
            ("xi3p", pmos("0.15u", "2u"), "HB", "H", "VDD"),
            ("xg1p", pmos("0.5u", "0.13u"), "RST", "N", "VDD"),
            ("xg2p", pmos("0.5u", "0.13u"), "RST", "XB", "VDD"),
            ("xg3p", pmos("0.5u", "0.13u"), "RST", "HB", "VDD"),
            ("xop", pmos("1u", "0.13u"), "PORN", "RST", "VDD"),
            ("nt4", tap, "VNW", None, "VNW")]

    # rhigh units: one chain NS - R1 - VX - R2 - VSS, drawn as R2 (units
    # o..h), R1 (f..a, its ends NS and VX), R2 (g..a, VX at R1's side);
    # top and bottom of each unit alternate along the row
    res = ("rhigh", dict(w="0.5u", l="40u", b="0"))
    left = ["VSS", "R2N", "R2M", "R2L", "R2K", "R2J", "R2I", "R2H", "R2G"]    # 8 units
    mid = ["R2G", "NS", "R1A", "R1B", "R1C", "R1D", "R1E", "VX"]              # jump, then R1
    right = ["VX", "R2A", "R2B", "R2C", "R2D", "R2E", "R2F", "R2G"]           # 7 units
    units = list(zip(left, left[1:])) + list(zip(mid[1:], mid[2:])) + list(zip(right, right[1:]))
    rrow = [("xrd1", res, "SUB", None, "SUB")]
    for k, (a, b) in enumerate(units):        # even: a on top
        rrow.append(("xr%d" % k, res, a, None, b) if k % 2 == 0 else ("xr%d" % k, res, b, None, a))
    ends = ("VSS", "NS", "VX", "R2G")         # nets that leave the row
    bottoms = tuple(sorted(set(d["s"] for d in [dict(s=i[4]) for i in rrow]) - set(ends) - {"SUB"}))
    tops = tuple(sorted(set(d["d"] for d in [dict(d=i[2]) for i in rrow]) - set(ends) - {"SUB"}))
    rrow.append(("xrd2", res, "SUB", None, "SUB"))

    rows = [None, Row(nrow, x0=X0), Row(prow, x0=X0), Row(rrow, x0=X0 + 1.0, gap=0.9), Row([])]
    width = max(r.right for r in rows[1:4]) + 1.0
    rows[0] = Row([("sub", ("ptap1", dict(w="%.2fu" % (width - X0), l="0.6u")), "SUB", None, "SUB")],
                  x0=X0)
    chans = [Channel(["SUB", "VSS", "NG", "NB3", "X", "N", "H", "XB", "HB", "RST"]),
             Channel(["VSS", "VX", "NS", "NG", "PG", "NB3", "N", "H", "X", ("NB", "MG1"),
                      ("XB", "MG2"), "HB", "RST", "PORN", "NB", "XB", "X", "H", "N",
                      "NG", "PG", "VDD"]),
             Channel(["VNW", "VDD", "NG", "PG", "NB3", "N", "NH", "X", "NB", "XB", "HB",
                      "RST", "PORN", "H",
                      bottoms, "R2G", "NS", "VX", "VSS", "SUB"]),
             Channel([tops, "R2G", "NS", "VX", "VSS", "SUB"])]
    stack(rows[:4], chans[:3], y0=RING + 0.6)
    chans[3].y0 = rows[3].top()
    rows[4].y = chans[3].last() + 0.7

    # MIM right of the rhigh row: top plate (TopMetal1) VDD, bottom (Metal5) H
    xm = rows[3].right + 4.0
    ym = rows[3].y + 8.0
    place(top, pcell("cmim", w="7u", l="7u"), xm, ym)
    xh, yh = xm - 1.2, ym + 1.5               # H: Metal3 up to the Metal5 plate
    xv, yv = xm - 3.2, ym + 3.5               # VDD: Metal3 up to TopMetal1
    drops = [(2, "H", xh, yh), (2, "VDD", xv, yv)]

    for r in rows[:4]:
        r.draw(top)
    nwell(top, rows[2])
    nets = wire(top, rows, chans, drops=drops)

    via(top, "Via3", "Metal3", "Metal4", xh, yh)
    box(top, "Metal4", xh - 0.195, yh - 0.195, xm + 0.7, yh + 0.195)
    via(top, "Via4", "Metal4", "Metal5", xm + 0.5, yh)
    xt = xm - 2.1                             # TopVia1 1.5 off the Metal5 plate
    via(top, "Via3", "Metal3", "Metal4", xv, yv)
    box(top, "Metal4", xv - 0.195, yv - 0.195, xt + 0.195, yv + 0.195)
    via(top, "Via4", "Metal4", "Metal5", xt, yv)
    box(top, "TopVia1", xt - 0.21, yv - 0.21, xt + 0.21, yv + 0.21)
    box(top, "Metal5", xt - 0.31, yv - 0.31, xt + 0.31, yv + 0.31)
    box(top, "TopMetal1", xt - 0.82, yv - 0.82, xm + 1.0, yv + 0.82)
    W = round(max(xm + 7.6, width) + 1.2 + 0.1 + RING, 2)
    H_ = round(rows[4].y + 1.2 + RING, 2)
    ring(top, W, H_)
    # SUB: the tap row's track to the ring
    for (x1, x2, y) in nets["SUB"]:
        via1(top, 0.6, y)
        box(top, "Metal2", 0.4, y - 0.195, x1, y + 0.195)
    # ports on Metal2 at the left edge, from the lowest track of each net
    for net in ("VDD", "VSS", "VNW", "PORN", "SUB"):
        x1, x2, y = min(nets[net], key=lambda t: t[2])
        box(top, "Metal2", 0.2, y - 0.195, x1, y + 0.195)
        label(top, "Metal2", net, 0.3, y)
    print("por %.2f x %.2f um" % (W, H_))
    return top


def write_png(gds, path, width=900):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    b = view.active_cellview().cell.dbbox()
    view.save_image(path, width, int(width * b.height() / b.width()))


if __name__ == "__main__":
    out_path = globals().get("out") or "build/gds/por.gds"
    cell = draw_por()
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    opt = pya.SaveLayoutOptions()
    opt.select_cell(cell.cell_index())
    layout.write(out_path, opt)
    if globals().get("png"):
        write_png(out_path, png)
