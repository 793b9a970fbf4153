# ------------------------------------------------------------
# por.py   the drawn power-on reset
# ------------------------------------------------------------
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#   klayout -zz -r layout/por.py -rd out=build/gds/por.gds [-rd png=por.png]
#
# Floor plan, bottom up, inside a ptap guard ring (SUB), 94.5 x 50.3 um:
#   channel 0   reference gates; resistor bottoms, NS and VX
#   band 0      the reference row: dummy, MN2 a-d, MN1, MN2 e-h, dummy (MN1
#               at the centroid of the eight); to its right the rhigh bank,
#               dummy, R2 (8 units), R1 (6), R2 (7), dummy, one unit 0.5u x
#               40u, R1 at the centroid of R2, standing up to channel 5
#   channel 1   reference drains and sources, gates of band 1
#   band 1      the I/8 copies (MN3, MNC, MNH1, MNH2), MNX, MNS
#   channel 2
#   band 2      MNR, the logic's NMOS; the MIM over the channels beside it
#   channel 3
#   band 3      one NWell over bands 3 and 4: ntap, dummy, MP1a, MP2a, MP2b,
#               MP1b, dummy (A B B A), ntap, MP3, the comparator, the two
#               inverters, ntaps within 20 um of every PMOS
#   channel 4
#   band 4      MPX (32 um long), the NAND3's PMOS and the output PMOS
#   channel 5   PMOS drains; resistor tops, R2G, VSS
# Metal1 stubs run from the devices into Metal2 tracks, one a net in each
# channel (a lower row's nets below an upper row's); Metal3 columns join a
# net's tracks. Ports on Metal2 from the left edge; the cell's box starts
# at (0, 0). The drawing functions are those of layout/efuse_core.py.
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

    def __init__(self, items, x0=1.0, gap=GAP, up=None):
        self.up = up                      # the band whose channel takes the up pins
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
        return max([y for _, _, y in self.up_pins()] + [self.y + 0.3])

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


def stack(bands, chans, y0):
    """bands[i] lies between chans[i] and chans[i + 1]; a row whose `up` names
    a later band sends its up pins to the channel above that band."""
    chans[0].y0 = y0
    for i, band in enumerate(bands):
        y = chans[i].last() + 0.195 + 0.3 + max(r.bottom_reach() for r in band)
        for r in band:
            r.y = y
            r.up = i if r.up is None else r.up
        chans[i + 1].y0 = max(r.top() for b in bands[:i + 1] for r in b if r.up == i)


def wire(top, bands, chans, drops=(), fixed=None, keep_out=()):
    """Stubs, Via1 and Metal2 tracks; a Metal3 column for every net on more than one track,
    at the x that `fixed` gives it or else the nearest free one outside `keep_out`.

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
        for net, x, y in [p for b in bands for r in b if r.up == i - 1 for p in r.up_pins()]:
            ty = ch.y_of(net, True)
            box(top, "Metal1", x - 0.08, y - 0.05, x + 0.08, ty)
            via1(top, x, ty)
            tracks.setdefault((i, ty, net), []).append(x)
        for net, x, y in [p for r in (bands[i] if i < len(bands) else []) for p in r.down_pins()]:
            ty = ch.y_of(net, False)
            box(top, "Metal1", x - 0.08, ty, x + 0.08, y + 0.05)
            via1(top, x, ty)
            tracks.setdefault((i, ty, net), []).append(x)
    for net in sorted(set(k[2] for k in tracks)):
        mine = [k for k in tracks if k[2] == net]
        if len(mine) < 2 or net == "SUB":       # SUB: each track to the ring
            continue
        ys = [k[1] for k in mine]
        lo, hi = min(ys), max(ys)
        spans = [(min(tracks[k]), max(tracks[k])) for k in mine]
        centre = sum(a + b for a, b in spans) / (2 * len(spans))
        best = None
        for j in range(-120, 121):
            x = round((round(centre / COL) + j) * COL, 3)
            if (fixed or {}).get(net) is not None:
                x = fixed[net] if j == 0 else -1.0
            if x < 1.6 or any(abs(x - cx) < COL - 0.01 and not (hi + 0.7 < clo or lo - 0.7 > chi)
                              for cx, clo, chi in cols):
                continue
            if any(x1 - 0.3 < x < x2 + 0.3 and not (hi < y1 or lo > y2) for x1, y1, x2, y2 in keep_out):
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


def nwell(top, rows, margin=0.6):
    """One NWell over the PMOS rows: a box round each row's Activ, and between
    two rows over the width they share."""
    boxes = []
    for row in rows:
        b = pya.Box()
        for dv in row.devs:
            b += dv["cell"].bbox_per_layer(layer("Activ")).moved(um(dv["x"]), um(row.y))
        boxes.append((b.left * 0.001 - margin, row.y - BAR - 0.35,
                      b.right * 0.001 + margin, b.top * 0.001 + margin))
    for x1, y1, x2, y2 in boxes:
        box(top, "NWell", x1, y1, x2, y2)
    for (a1, _, a2, at), (b1, bb, b2, _) in zip(boxes, boxes[1:]):
        box(top, "NWell", max(a1, b1), at, min(a2, b2), bb)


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
    X0 = 2.0                                   # rows start inside the ring

    unit_n = nmos("2u", "4u")                  # reference unit
    n1 = [("xdn1", unit_n, "VSS", "VSS", "VSS")]
    for k in "abcd":
        n1.append(("xmn2" + k, unit_n, "PG", "NG", "NS"))
    n1.append(("xmn1", unit_n, "NG", "NG", "VX"))                            # centroid
    for k in "efgh":
        n1.append(("xmn2" + k, unit_n, "PG", "NG", "NS"))
    n1.append(("xdn2", unit_n, "VSS", "VSS", "VSS"))
    n2 = [("xmn3", unit_n, "NB3", "NB3", "VSS"),
          ("xmnc", unit_n, "N", "NB3", "VSS"),
          ("xmnh1", unit_n, "H", "NB3", "VSS"),
          ("xmnh2", unit_n, "H", "NB3", "VSS"), "|",
          ("xmnx", nmos("0.15u", "8u"), "X", "NG", "VSS"),
          ("xmns", nmos("0.15u", "20u"), "PG", "X", "VSS")]
    n3 = [("xmnr", nmos("0.5u", "2u"), "N", "X", "VSS"), "|",
          ("xi1n", nmos("0.5u", "1u"), "NB", "N", "VSS"),
          ("xi2n", nmos("0.5u", "1u"), "XB", "X", "VSS"),
          ("xi3n", nmos("1u", "0.5u"), "HB", "H", "VSS"),
          ("xg1n", nmos("0.5u", "0.13u"), "RST", "N", "MG1"),
          ("xg2n", nmos("0.5u", "0.13u"), "MG2", "XB", "MG1"),
          ("xg3n", nmos("0.5u", "0.13u"), "MG2", "HB", "VSS"),
          ("xon", nmos("1u", "0.13u"), "PORN", "RST", "VSS")]

    half = pmos("10u", "1u", 2)                # mirror halves, 5 um fingers
    tap = ("ntap1", dict(w="1u", l="2u"))
    p1 = [("nt0", tap, "VNW", None, "VNW"),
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
          ("nt2", tap, "VNW", None, "VNW"), "|",
          ("xi1p", pmos("0.5u", "1u"), "NB", "N", "VDD"),
          ("xi2p", pmos("0.5u", "1u"), "XB", "X", "VDD"),
          ("nt3", tap, "VNW", None, "VNW")]
    p2 = [("xmpx", pmos("0.15u", "32u"), "X", "NG", "VDD"), "|",       # band 3's ntaps under it
          ("xi3p", pmos("0.15u", "2u"), "HB", "H", "VDD"),
          ("xg1p", pmos("0.5u", "0.13u"), "RST", "N", "VDD"),
          ("xg2p", pmos("0.5u", "0.13u"), "RST", "XB", "VDD"),
          ("xg3p", pmos("0.5u", "0.13u"), "RST", "HB", "VDD"),
          ("xop", pmos("1u", "0.13u"), "PORN", "RST", "VDD")]

    # rhigh units: one chain NS - R1 - VX - R2 - VSS, drawn as R2 (units
    # o..h), R1 (a..f), R2 (a..g), R1 at the centroid of R2. Ends alternate
    # along each group so that NS and VX come out at the bottom, beside the
    # reference's sources, and VSS and the two R2G ends at the top.
    res = ("rhigh", dict(w="0.5u", l="40u", b="0"))
    left = ["VSS", "R2N", "R2M", "R2L", "R2K", "R2J", "R2I", "R2H", "R2G"]    # 8 units
    mid = ["NS", "R1A", "R1B", "R1C", "R1D", "R1E", "VX"]                     # 6 units
    right = ["VX", "R2A", "R2B", "R2C", "R2D", "R2E", "R2F", "R2G"]           # 7 units
    rr = [("xrd1", res, "VSS", None, "VSS")]                                # beside VSS's end
    for k, (a, b) in enumerate(zip(left, left[1:])):          # even: a on top
        rr.append(("xrl%d" % k, res, a, None, b) if k % 2 == 0 else ("xrl%d" % k, res, b, None, a))
    for g, chain in (("m", mid), ("r", right)):               # even: a at the bottom
        for k, (a, b) in enumerate(zip(chain, chain[1:])):
            rr.append(("xr%s%d" % (g, k), res, b, None, a) if k % 2 == 0 else
                      ("xr%s%d" % (g, k), res, a, None, b))
    rr.append(("xrd2", res, "SUB", None, "SUB"))                            # to the ring

    # reference units 0.6 apart, so that the row and the rhigh bank fit in 95 um
    rows = dict(n1=Row(n1, x0=X0, gap=0.6), n2=Row(n2, x0=X0), n3=Row(n3, x0=X0),
                p1=Row(p1, x0=X0), p2=Row(p2, x0=X0))
    # the rhigh bank right of the reference row, from the bottom channel to
    # the top one; the MIM over the channels right of the short logic row
    XR = max(r.right for r in rows.values()) + 1.4
    rows["r"] = Row(rr, x0=XR + 0.2, gap=0.9, up=4)
    bands = [[rows["n1"], rows["r"]], [rows["n2"]], [rows["n3"]], [rows["p1"]], [rows["p2"]]]
    bottoms = tuple(sorted(set(i[4] for i in rr) - {"SUB", "VSS", "NS", "VX"}))
    tops = tuple(sorted(set(i[2] for i in rr) - {"SUB", "VSS", "R2G"}))
    # slots bottom to top: the lower row's nets, then the upper row's; a
    # tuple shares a slot between nets that lie apart along it
    chans = [Channel([("VSS", "SUB"), ("NG",) + bottoms, "NS", "VX"]),
             Channel(["VSS", "NS", "PG", ("VX", "NB3"), "NG", "X"]),
             Channel(["VSS", "NB3", "PG", "X", "N", "H", "XB", "HB", "RST"]),
             Channel(["VSS", "MG1", "MG2", "XB", "HB", "RST", "PORN", "N", "NB",
                      "VDD", "PG", "NG", "X"]),
             Channel(["VNW", "VDD", ("PG", "NH"), "NB3", "NB", "NG", "N", "XB", "H", "HB", "RST"]),
             Channel([("VDD", "VSS") + tops, ("X", "SUB"), ("HB", "R2G"), "RST", "PORN"])]
    stack(bands, chans, RING + 0.6)
    for b in bands:
        for r in b:
            r.draw(top)
    nwell(top, [rows["p1"], rows["p2"]])

    # MIM: top plate (TopMetal1) VDD, bottom (Metal5) H; its plates lie over
    # channel tracks (Metal2 and Metal3), fed by Metal3 drops from the channels
    # below (H) and above (VDD) the logic row
    xm, ym = rows["n3"].right + 5.0, rows["n3"].y - 3.5
    place(top, pcell("cmim", w="7u", l="7u"), xm, ym)
    xh, yh = xm - 1.2, ym + 1.5               # H: Metal3 up to the Metal5 plate
    xv, yv = xm - 3.2, ym + 3.5               # VDD: Metal3 down to TopMetal1
    drops = [(2, "H", xh, yh), (3, "VDD", xv, yv)]
    nets = wire(top, bands, chans, drops=drops, fixed={"VSS": XR - 0.8},
                keep_out=[(xm - 0.6, ym - 0.6, xm + 7.6, ym + 7.6)])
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

    W = round(rows["r"].right + 1.2 + RING + 0.1, 2)
    H_ = round(chans[-1].last() + 0.195 + 0.6 + RING + 0.1, 2)
    ring(top, W, H_)
    # SUB: the rhigh dummies' tracks on to the ring's right side
    for (x1, x2, y) in nets["SUB"]:
        box(top, "Metal2", x2, y - 0.195, W - 0.4, y + 0.195)
        via1(top, W - 0.6, y)
    # ports on Metal2 from the left edge, from the lowest track of each net;
    # the edge is the ring's outer one, and the cell is then moved to (0, 0)
    edge = top.dbbox()
    for net in ("VDD", "VSS", "VNW", "PORN"):
        x1, x2, y = min(nets[net], key=lambda t: t[2])
        box(top, "Metal2", edge.left, y - 0.195, x1, y + 0.195)
        label(top, "Metal2", net, 0.3, y)
    ys = RING + 0.6 + 0.5 + SLOT * 2         # SUB from the ring: channel 0's NS slot,
                                              # whose track lies at the rhigh bank
    via1(top, 0.6, ys)
    box(top, "Metal2", edge.left, ys - 0.195, 0.8, ys + 0.195)
    label(top, "Metal2", "SUB", 0.3, ys)
    top.transform(pya.DTrans(-edge.left, -edge.bottom))
    W, H_ = top.dbbox().width(), top.dbbox().height()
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
