# ------------------------------------------------------------
# efuse_core.py   the drawn read core: mirror, ladder, preamp, amp2, latch
# ------------------------------------------------------------
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#   klayout -zz -r efuse_core.py -rd out=build/gds/efuse_core.gds
#
# Floor plan of the core, bottom up:
#   ptap guard ring (SUB) around everything
#   channel B     VSS, BEN under the mirror
#   mirror        IOF, IOR on one centroid at the middle of its top edge
#   channel H     horizontal Metal2 tracks, one a net
#   row 2         ladder (flipped: FORCE, SENSE face the mirror; TS, DIS the top)
#                 | preamp (inputs left) | amp2 and latch (raised: OUTP, OUTN and
#                 LINP, LINN run straight)
# Block ports on Metal2 stubs join Metal3 columns in the gaps beside each
# block; columns meet the channel tracks with Via2.  M2 horizontal, M3 vertical.
import os
import pya

# layers (IHP SG13G2 GDS numbers)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "NWell": (31, 0), "MIM": (36, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
    "Via4": (66, 0), "Metal5": (67, 0), "EXTBlock": (111, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "Vmim": (129, 0),
}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
PORTS = {}      # block -> its ports: (x, y, edge) or, for mirror and ladder, (x, y_lo, y_hi) of M3


def layer(name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def um(value):
    return int(round(value * 1000))


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)),
                                            um(max(x1, x2)), um(max(y1, y2))))


def pcell(name, **parameters):
    # IHP's PCells take their parameters as strings ('2u')
    return layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in parameters.items()})


def place(parent, child, x, y, rotation=0, mirror=False):
    trans = pya.Trans(rotation, mirror, um(x), um(y))
    parent.insert(pya.CellInstArray(child.cell_index(), trans))
    return trans


def label(cell, metal, text, x, y):
    # a port label on drawn metal in the top cell
    cell.shapes(layer(metal + ".text")).insert(pya.Text(text, pya.Trans(um(x), um(y))))


def g5(v):
    return round(v / 0.005) * 0.005


# ---- via stacks
def via(cell, cut, lower, upper, x, y, pad=0.39):
    # square cut 0.19, square pads (0.39: enclosure and M2.d area)
    box(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for m in (lower, upper):
        box(cell, m, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def via1(cell, x, y):
    via(cell, "Via1", "Metal1", "Metal2", x, y)


def via2(cell, x, y):
    via(cell, "Via2", "Metal2", "Metal3", x, y)


def via3(cell, x, y):
    via(cell, "Via3", "Metal3", "Metal4", x, y)


def via4(cell, x, y):
    via(cell, "Via4", "Metal4", "Metal5", x, y)


def topvia1(cell, x, y):
    # TopVia1 0.42; Metal5 0.1 and TopMetal1 0.42 around it, TopMetal1 1.64 wide
    box(cell, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box(cell, "Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    box(cell, "TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)


def poly_contact(cell, x, y):
    # Cont 0.16, GatPoly enclosure 0.07, Metal1 pad 0.30 (M1.d area)
    box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(cell, "Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


# ---- narrow vias and wires for 0.5 um pitches (preamp, latch)
M2W = 0.26      # horizontal track width (M2)
M3W = 0.20      # vertical riser width (M3)


def via1n(cell, x, y):
    # Via1 0.19; M1 0.22 x 0.29 (V1.c 0.01, V1.c1 0.05 top and bottom)
    box(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, "Metal1", x - 0.11, y - 0.145, x + 0.11, y + 0.145)
    box(cell, "Metal2", x - 0.145, y - M2W / 2, x + 0.145, y + M2W / 2)


def via2n(cell, x, y):
    # Via2 0.19; M2 along the track, M3 0.20 x 0.29
    box(cell, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, "Metal2", x - 0.145, y - M2W / 2, x + 0.145, y + M2W / 2)
    box(cell, "Metal3", x - M3W / 2, y - 0.145, x + M3W / 2, y + 0.145)


def m1v(cell, x, y1, y2, w=0.16):
    box(cell, "Metal1", x - w / 2, min(y1, y2), x + w / 2, max(y1, y2))


def m2h(cell, y, x1, x2):
    box(cell, "Metal2", min(x1, x2), y - M2W / 2, max(x1, x2), y + M2W / 2)


def m3v(cell, x, y1, y2):
    box(cell, "Metal3", x - M3W / 2, min(y1, y2) - 0.145, x + M3W / 2, max(y1, y2) + 0.145)


# ---- devices drawn by hand (preamp, latch)
_dev = {}


def dev(kind, **p):
    key = (kind,) + tuple(sorted(p.items()))
    if key not in _dev:
        _dev[key] = pcell(kind, **p)
    return _dev[key]


def mos(kind, w, l, ng=1):
    return dev(kind, model="sg13_lv_" + kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)


def rppd_cell(w, l, b):
    return dev("rppd", w=f"{w:g}u", l=f"{round(l, 3):g}u", b=b)


def act_w(l, ng=1):
    return 0.68 + ng * l + (ng - 1) * 0.38


def strips(l, ng=1):
    return [0.15 + k * (l + 0.38) for k in range(ng + 1)]


def gates(l, ng=1):
    return [0.34 + l / 2 + k * (l + 0.38) for k in range(ng)]


def gate_pad(cell, xg, l, ye, d):
    # poly contact 0.2 um off the Activ edge ye, towards d (+1 up, -1 down)
    y1, y2 = ye + d * 0.2, ye + d * 0.5
    hw = max(l, 0.3) / 2
    box(cell, "GatPoly", xg - l / 2, ye, xg + l / 2, y1)
    box(cell, "GatPoly", xg - hw, y1, xg + hw, y2)
    yc = ye + d * 0.35
    box(cell, "Cont", xg - 0.08, yc - 0.08, xg + 0.08, yc + 0.08)
    box(cell, "Metal1", xg - 0.15, y1, xg + 0.15, y2)
    return yc


def multi_gate(cell, gx, l, ye, d):
    # all fingers of one device joined on poly and M1
    y1, y2 = ye + d * 0.2, ye + d * 0.5
    for xg in gx:
        box(cell, "GatPoly", xg - l / 2, ye, xg + l / 2, y1)
        yc = ye + d * 0.35
        box(cell, "Cont", xg - 0.08, yc - 0.08, xg + 0.08, yc + 0.08)
    box(cell, "GatPoly", gx[0] - l / 2, y1, gx[-1] + l / 2, y2)
    box(cell, "Metal1", gx[0] - 0.15, y1, gx[-1] + 0.15, y2)


def tap_strip(cell, y, xa, xb, x1, x2):
    # M2 strip over a tap row from x1 to x2, vias along the tap xa..xb
    box(cell, "Metal2", x1, y - 0.195, x2, y + 0.195)
    n = max(int((xb - xa - 0.6) / 2.0), 1)
    for k in range(n + 1):
        via1(cell, g5(xa + 0.3 + k * (xb - xa - 0.6) / n), y)


# ---- rows of PCells and Metal2 track channels (mirror, ladder)
GAP = 0.8       # device to device in a row
GROUP = 1.6     # between device groups
GI = 0.6        # between input-pair devices
SLOT = 0.64     # track pitch: 0.39 pad + 0.21 M2 space, rounded up
COL = 0.64      # Metal3 column pitch, the same for Via2 pads
BAR = 0.55      # gate poly bar bottom below the Activ


def nmos(w, l, ng=1):
    return ("nmos", dict(model="sg13_lv_nmos", w=w, l=l, ng=ng))


def pmos(w, l, ng=1):
    return ("pmos", dict(model="sg13_lv_pmos", w=w, l=l, ng=ng))


def rppd(w, l):
    return ("rppd", dict(w=w, l=l, b=0))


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
            act = c.bbox_per_layer(layer("Activ"))
            if kind == "rppd":
                act = c.bbox_per_layer(layer("GatPoly"))
            self.devs.append(dict(name=name, kind=kind, cell=c, d=d, g=g, s=s,
                                  x=x - act.left * 0.001))
            x += act.width() * 0.001 + gap
        self.right = x - gap
        self.y = 0.0

    def up_pins(self):
        """(net, x, y_from) for every terminal that rises into the channel above."""
        pins = []
        for dv in self.devs:
            c, x0, y0 = dv["cell"], dv["x"], self.y
            m1 = shapes_of(c, "Metal1")
            if dv["kind"] == "rppd":
                top = max(m1, key=lambda b: b.top)
                pins.append((dv["d"], x0 + top.center().x * 0.001, y0 + top.top * 0.001))
                continue
            for i, b in enumerate(m1):
                net = dv["s"] if i % 2 == 0 else dv["d"]
                pins.append((net, x0 + b.center().x * 0.001, y0 + b.top * 0.001))
        return pins

    def down_pins(self):
        """(net, x, y_from) for every terminal that drops into the channel below."""
        pins = []
        for dv in self.devs:
            c, x0, y0 = dv["cell"], dv["x"], self.y
            if dv["kind"] == "rppd":
                bot = min(shapes_of(c, "Metal1"), key=lambda b: b.bottom)
                pins.append((dv["s"], x0 + bot.center().x * 0.001, y0 + bot.bottom * 0.001))
            elif dv["g"] is not None:
                gates = shapes_of(c, "GatPoly")
                gx = x0 + gates[len(gates) // 2].center().x * 0.001
                pins.append((dv["g"], gx, y0 - BAR))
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
                box(top, "GatPoly", x1, self.y - BAR, x2, self.y - BAR + 0.3)   # gate bar
                for gb in gates:                                              # bar to gate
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
        i = min(hits) if from_below else max(hits)
        return self.y0 + 0.5 + SLOT * i

    def last(self):
        return self.y0 + 0.5 + SLOT * (len(self.slots) - 1)


def stack(rows, chans):
    """Row and channel heights, bottom up: rows[i] / chans[i] / rows[i+1] ..."""
    rows[0].y = 0.0
    for i, ch in enumerate(chans):
        ch.y0 = rows[i].top()
        up = rows[i + 1]
        up.y = ch.last() + 0.195 + 0.3 + up.bottom_reach()


def wire(top, rows, chans, ports, edge_lo, edge_hi, drops=(), near={}):
    """Stubs, Via1 and Metal2 tracks; Metal3 columns and the port labels.

    Returns {net: (x, y_lo, y_hi)} of the Metal3 columns."""
    placed = {}
    tracks = {}     # (channel, y, net) -> [x]
    cols = []       # (x, y_lo, y_hi) of every Metal3 column
    for i, net, x, y in drops:      # Metal3 from a track up to a via stack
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

    # one Metal3 column per net with more than one track or a port
    nets = sorted(set(k[2] for k in tracks))
    for net in nets:
        mine = [k for k in tracks if k[2] == net]
        if len(mine) < 2 and net not in ports:
            continue
        ys = [k[1] for k in mine]
        lo, hi = min(ys), max(ys)
        if ports.get(net) == "bottom":
            lo = edge_lo
        if ports.get(net) == "top":
            hi = edge_hi
        spans = [(min(tracks[k]), max(tracks[k])) for k in mine]
        centre = near.get(net, sum(a + b for a, b in spans) / (2 * len(spans)))
        best = None
        for j in range(-80, 81):
            x = round((round(centre / COL) + j) * COL, 3)
            if any(abs(x - cx) < COL - 0.01 and not (hi + 0.7 < clo or lo - 0.7 > chi)
                   for cx, clo, chi in cols):
                continue
            ok = True
            for k in mine:          # a shared slot must stay disjoint
                a, b = min(tracks[k] + [x]), max(tracks[k] + [x])
                for k2 in tracks:
                    if k2[:2] == k[:2] and k2[2] != net:
                        if not (b + 0.8 < min(tracks[k2]) or a - 0.8 > max(tracks[k2])):
                            ok = False
            if not ok:
                continue
            cost = sum(max(0, a - x) + max(0, x - b) for a, b in spans) + abs(x - centre) * 0.01
            if best is None or cost < best[0]:
                best = (cost, x)
        x = best[1]
        cols.append((x, lo, hi))
        placed[net] = (x, lo, hi)
        box(top, "Metal3", x - 0.1, lo, x + 0.1, hi)
        for k in mine:
            tracks[k].append(x)
            via2(top, x, k[1])
        if net in ports:
            ly = lo + 0.1 if ports[net] == "bottom" else hi - 0.1
            label(top, "Metal3", net, x, ly)

    for (i, ty, net), xs in tracks.items():
        for (i2, ty2, net2), xs2 in tracks.items():      # guard on shared slots
            if (i2, ty2) == (i, ty) and net2 != net and min(xs) < min(xs2) and max(xs) + 0.8 > min(xs2):
                print("shared slot too close: %s %s at y=%.2f" % (net, net2, ty))
        box(top, "Metal2", min(xs) - 0.195, ty - 0.195, max(xs) + 0.195, ty + 0.195)  # pad high, no notch
    return placed


def nwell(top, row, margin=0.6):
    """One NWell over the PMOS row and its ntap."""
    b = pya.Box()
    for dv in row.devs:
        b += dv["cell"].bbox_per_layer(layer("Activ")).moved(um(dv["x"]), um(row.y))
    box(top, "NWell", b.left * 0.001 - margin, row.y - BAR - 0.35,
        b.right * 0.001 + margin, b.top * 0.001 + margin)


def rstack(top, items, x0, y0, pitch=2.0):      # pitch 2.0: Sal.b 0.42
    """rppd units turned along x, one above the other; (name, unit, right, left).

    Each end runs out on Metal1 to its own Via1/Via2 stack, staggered so
    that every end drops to the channel below on a Metal3 column of its own.
    Returns the drops (net, x, y) and the stack's top.
    """
    drops = []
    for k, (name, (kind, params), right, left) in enumerate(items):
        c = pcell(kind, **params)
        yk = y0 + k * pitch
        place(top, c, x0, yk + 1.0, rotation=3)        # body x0..x0+l, yk..yk+1
        length = float(params["l"].rstrip("u"))
        for net, pad, xc in ((left, x0 - 0.13, x0 - 1.0 - COL * k),
                             (right, x0 + length + 0.13, x0 + length + 1.0 + COL * k)):
            box(top, "Metal1", min(pad, xc - 0.195), yk + 0.3, max(pad, xc + 0.195), yk + 0.7)
            via1(top, xc, yk + 0.5)
            via2(top, xc, yk + 0.5)
            drops.append((net, xc, yk + 0.5))
    return drops, y0 + (len(items) - 1) * pitch + 1.0 + 0.61


# ------------------------------------------------------------
# mirror: rows, bottom to top: substrate tap, NMOS input mirror with the
# enable parts and the cascode bias sink, the PMOS unit row and the cascode
# row in one NWell (dummy M F R R M F F R M dummy in both, each cascode over
# its unit), the rppd units along x.
def align(row, ref, pairs):
    """Place row's devices on the Activ centres of ref's; pairs: {name: ref name}."""
    def centre(dv):
        return dv["cell"].bbox_per_layer(layer("Activ")).center().x * 0.001
    at = {dv["name"]: dv["x"] + centre(dv) for dv in ref.devs}
    for dv in row.devs:
        if dv["name"] in pairs:
            dv["x"] = at[pairs[dv["name"]]] - centre(dv)
    row.right = max(dv["x"] + dv["cell"].bbox_per_layer(layer("Activ")).right * 0.001
                    for dv in row.devs)


def draw_mirror():
    top = layout.create_cell("mirror")

    # NMOS: enable inverter, input short, the L=8u input mirror side by side,
    # the cascode bias sink and its switches
    nrow = [("xinvn", nmos("0.5u", "0.13u"), "BENB", "BEN", "VSS"),
            ("xoffn", nmos("1u", "0.13u"), "IREF", "BENB", "VSS"),     # shorts the input diode
            ("xoffc", nmos("0.5u", "0.13u"), "PCAS", "BENB", "VSS"),   # cascodes on with BEN low
            ("xswc", nmos("1u", "0.13u"), "DB", "BEN", "PCAS"),        # closes the bias diode
            "|",
            ("xnpb", nmos("4u", "8u", 2), "PBIAS", "IREF", "VSS"),     # 10 uA to the PBIAS unit
            ("xnin", nmos("4u", "8u", 2), "IREF", "IREF", "VSS"),      # 10 uA input diode
            ("xnm", nmos("6u", "8u", 3), "PM", "IREF", "VSS"),         # 15 uA to the master
            ("xnb", nmos("2u", "8u"), "DB", "IREF", "VSS")]            # 5 uA to the cascode bias

    # PMOS units, 16u/2u in four 4 um fingers; an ntap between every two
    # units keeps P+ within 20 um of a tie (LU.a) and each unit's surround alike.
    # M, F and R on one centroid, F and R mirror images of each other.
    unit = pmos("16u", "2u", 4)
    cas = pmos("16u", "0.5u", 4)
    tap = ("ntap1", dict(w="1u", l="4u"))
    order = [("dl", "VDD", "VDD", "VDD"), ("m1", "PM", "DM", "SM"), ("f1", "IOF", "DF", "SF"),
             ("r1", "IOR", "DR", "SR"), ("r2", "IOR", "DR", "SR"),
             ("m2", "PM", "DM", "SM"),                                  # centre
             ("f2", "IOF", "DF", "SF"), ("f3", "IOF", "DF", "SF"),
             ("r3", "IOR", "DR", "SR"), ("m3", "PM", "DM", "SM"),
             ("dr", "VDD", "VDD", "VDD")]                               # F 2,6,7 R 3,4,8 M 1,5,9
    prow = [("nt0", tap, "VNW", None, "VNW")]
    crow = [("ct0", tap, "VNW", None, "VNW")]
    pairs = {"ct0": "nt0"}
    for k, (name, out, d, s) in enumerate(order):
        g = "VDD" if name[0] == "d" else "PM"
        prow += [("xp" + name, unit, d, g, s), ("nt%d" % (k + 1), tap, "VNW", None, "VNW")]
        if name[0] == "d":                                              # dummy cascode, off
            crow += [("xc" + name, cas, "VDD", "VDD", "VDD")]
        else:
            crow += [("xc" + name, cas, out, "PCAS", d)]
        crow += [("ct%d" % (k + 1), tap, "VNW", None, "VNW")]
        pairs.update({"xc" + name: "xp" + name, "ct%d" % (k + 1): "nt%d" % (k + 1)})
    prow += ["|",
             ("xpb", pmos("8u", "4u"), "PBIAS", "PBIAS", "VDD"),      # unit shared with the preamp tail
             ("xoffb", pmos("1u", "0.13u"), "PBIAS", "BEN", "VDD"),
             ("xoffm", pmos("1u", "0.13u"), "PM", "BEN", "VDD"),
             ("xinvp", pmos("1u", "0.13u"), "BENB", "BEN", "VDD"),
             ("nt12", tap, "VNW", None, "VNW")]
    bias = [("xpcb", cas, "DB", "PCAS", "SB"),                         # cascode copy at 5 uA
            ("xdec", pmos("16u", "4u", 4), "VDD", "PCAS", "VDD"),      # PCAS decap to VDD
            ("ct12", tap, "VNW", None, "VNW")]

    rows = [None, Row(nrow, x0=30.0), Row(prow, x0=1.0), Row(crow, x0=1.0), Row([])]
    align(rows[3], rows[2], pairs)
    rest = Row(bias, x0=rows[3].right + GROUP)
    rows[3].devs += rest.devs
    rows[3].right = rest.right
    width = max(r.right for r in rows[1:4]) + 1.0
    rows[0] = Row([("sub", ("ptap1", dict(w="%.2fu" % width, l="0.6u")), "SUB", None, "SUB")], x0=0.0)
    # BL's track and column stay off PM and FORCE's (VDD between IOF and IOR),
    # and '-' keeps PM a slot away from the n-well tie's track
    chans = [Channel(["SUB", "BEN", "BENB", "IREF"]),
             Channel(["VSS", "BENB", "IREF", "DB", "PCAS", "PBIAS", "PM", "PBIAS", "BEN", "VDD"]),
             Channel(["VNW", "SM", "SR", "SF", "DF", "VDD", "DR", "DM", "PM", "BENB", "PBIAS",
                      "PCAS", "VDD"]),
             Channel(["VNW", "-", "PM", "DM", "DF", "IOF", "VDD", "IOR", "DR", "SR", "SF", "SM",
                      "VDD", "DB", "SB", ("SB1", "SB2"), ("SB3", "SB4"), ("SB5",), "SUB"])]
    stack(rows[:4], chans[:3])
    chans[3].y0 = rows[3].top()

    # rppd units, 13.3 kohm each: dummy, bias 1-3, f, m, r, bias 4-6, dummy
    # (right, left); the bias chain turns at alternate ends
    res = rppd("1u", "51u")
    rrow = [("xrdb", res, "SUB", "SUB"),
            ("xrb1", res, "VDD", "SB1"),
            ("xrb2", res, "SB2", "SB1"),
            ("xrb3", res, "SB2", "SB3"),
            ("xrf", res, "VDD", "SF"),
            ("xrm", res, "VDD", "SM"),                 # f and r on either side of m
            ("xrr", res, "VDD", "SR"),
            ("xrb4", res, "SB4", "SB3"),
            ("xrb5", res, "SB4", "SB5"),
            ("xrb6", res, "SB", "SB5"),
            ("xrdt", res, "SUB", "SUB")]
    units = [dv for dv in rows[2].devs if dv["name"] in ("xpdl", "xpdr")]
    xmid = (units[0]["x"] + units[1]["x"] + 9.82) / 2
    ystack = chans[3].last() + 1.2
    drops, ytop = rstack(top, rrow, xmid - 25.5, ystack)
    rows[4].y = ytop

    for r in rows[:4]:
        r.draw(top)
    nwell(top, rows[2])                                 # one well over both PMOS rows
    nwell(top, rows[3])
    box(top, "NWell", 0.4, rows[2].y, max(rows[2].right, rows[3].right) + 0.6, rows[3].y)
    ports = {"IREF": "bottom", "BEN": "bottom", "VSS": "bottom", "SUB": "bottom",
             "IOF": "top", "IOR": "top", "PBIAS": "top", "VDD": "top", "VNW": "top"}
    PORTS["mirror"] = wire(top, rows, chans, ports, top.bbox().bottom * 0.001, ytop,
         drops=[(3, net, x, y) for net, x, y in drops],
         near={"IOF": xmid, "VDD": xmid + COL, "IOR": xmid + 2 * COL})   # top centre, VDD between
    return top


# ------------------------------------------------------------
# ladder: rows, bottom to top: substrate tap, 17 replica drains, NMOS tap
# groups, PMOS in one NWell, the ladder rppd row; the BL-load MIM top right.
def draw_ladder():
    top = layout.create_cell("ladder")

    # 17 replica drains, off, drain on SENSE: the load BL sees from the column select
    rep = [("xm_r%d" % i, nmos("6u", "0.13u", 3), "SENSE", "VSS", "VSS") for i in range(1, 17)]
    rep.append(("xm_r17", nmos("2u", "0.13u"), "SENSE", "VSS", "VSS"))     # as the DIS switch

    # tap groups: inverter, force gate, dummy switch beside it, sense gate
    nrow, prow = [], [("ntap", ("ntap1", dict(w="1u", l="2u")), "VNW", None, "VNW")]
    for k in ("1", "2", "5"):
        nrow += [("xm_i%sn" % k, nmos("0.5u", "0.13u"), "ts%sb" % k, "TS" + k, "VSS"),
                 ("xm_f%sn" % k, nmos("2u", "0.13u"), "FORCE", "TS" + k, "d" + k),
                 ("xm_d" + k, nmos("6u", "0.13u", 3), "d" + k, "BEN", "tap" + k),  # column switch W/L
                 ("xm_s%sn" % k, nmos("1u", "0.13u"), "d" + k, "TS" + k, "SENSE"), "|"]
        prow += [("xm_i%sp" % k, pmos("1u", "0.13u"), "ts%sb" % k, "TS" + k, "VDD"),
                 ("xm_f%sp" % k, pmos("2u", "0.13u"), "FORCE", "ts%sb" % k, "d" + k),
                 ("xm_s%sp" % k, pmos("1u", "0.13u"), "d" + k, "ts%sb" % k, "SENSE"), "|"]
    nrow += [("xm_ibn", nmos("0.5u", "0.13u"), "benb", "BEN", "VSS"),
             ("xm_fo", nmos("0.5u", "0.13u"), "FORCE", "benb", "VSS"),
             ("xm_so", nmos("0.5u", "0.13u"), "SENSE", "benb", "VSS"),
             ("xm_db", nmos("0.15u", "1u"), "disb", "DIS", "VSS"),
             ("xm_dd", nmos("0.15u", "2.2u"), "gdis", "disb", "VSS"),
             ("xm_ds", nmos("2u", "0.13u"), "FORCE", "gdis", "VSS")]
    prow += [("xm_ibp", pmos("1u", "0.13u"), "benb", "BEN", "VDD"),
             ("xm_da", pmos("0.15u", "0.5u"), "disb", "DIS", "VDD"),
             ("xm_dc", pmos("0.15u", "0.8u"), "gdis", "disb", "VDD"),
             ("ntap", ("ntap1", dict(w="1u", l="2u")), "VNW", None, "VNW")]    # LU.a: both ends

    # ladder: dummy, 1a, 2a, 5c, 5b, 5a, dummy (top net, bottom net)
    unit = rppd("2u", "7.5u")                        # 1 kohm, 15 um2
    rrow = [("xr_dl", unit, "SUB", None, "SUB"),
            ("xr_1a", unit, "tap1", None, "VSS"),
            ("xr_2a", unit, "tap1", None, "tap2"),
            ("xr_5c", unit, "n5c", None, "tap2"),
            ("xr_5b", unit, "n5c", None, "n5b"),
            ("xr_5a", unit, "tap5", None, "n5b"),
            ("xr_dr", unit, "SUB", None, "SUB")]

    rows = [None, Row(rep), Row(nrow), Row(prow, x0=0.8),
            Row(rrow, x0=10.0, gap=1.0), None]              # rppd gap 1.0: Sal.b 0.42
    width = max(r.right for r in rows[1:5]) + 1.0
    rows[0] = Row([("sub", ("ptap1", dict(w="%.2fu" % width, l="0.6u")), "SUB", None, "SUB")], x0=0.0)
    rows[5] = Row([])                                # the top edge
    chans = [Channel(["SUB", "VSS"]),
             Channel(["VSS", "SENSE", ("TS1", "TS2", "TS5"), "BEN", "benb", "DIS", "disb", "gdis"]),
             Channel(["VSS", "FORCE", "SENSE", "tap1", "tap2", "tap5", ("d1", "d2", "d5"),
                      "benb", "gdis", ("ts1b", "ts2b", "ts5b"), "disb", ("ts1b", "ts2b", "ts5b"),
                      ("TS1", "TS2", "TS5"), "BEN", "DIS"]),
             Channel(["VDD", "VNW", "FORCE", "SENSE", ("d1", "d2", "d5"), "benb", "gdis", "disb",
                      ("ts1b", "ts2b", "ts5b"), "VSS", "tap2", "n5b", "SUB"]),
             Channel(["tap1", "n5c", "tap5", "SUB"])]
    stack(rows[:5], chans[:4])
    chans[4].y0 = rows[4].top()
    rows[5].y = chans[4].last() + 0.5

    for r in rows[:5]:
        r.draw(top)
    nwell(top, rows[3])
    ports = {"TS1": "bottom", "TS2": "bottom", "TS5": "bottom", "BEN": "bottom",
             "DIS": "bottom", "VSS": "bottom", "SUB": "bottom",
             "FORCE": "top", "SENSE": "top", "VDD": "top", "VNW": "top"}
    cols = wire(top, rows, chans, ports, top.bbox().bottom * 0.001, rows[5].y)
    PORTS["ladder"] = cols

    # BL's wire load: cap_cmim 5 x 5 right of the rppd row, on M5/TopMetal1
    xm, ym = 33.0, 32.0                                  # MIM corner
    place(top, pcell("cmim", w="5u", l="5u"), xm, ym)
    xf, yf = cols["FORCE"][0], ym + 3.5                  # FORCE: M3 -> TopMetal1
    xt = xm - 2.1                                        # TopVia1 1.5 off the M5 plate
    via3(top, xf, yf)
    box(top, "Metal4", xf, yf - 0.195, xt, yf + 0.195)
    via4(top, xt, yf)
    topvia1(top, xt, yf)
    box(top, "TopMetal1", xt - 0.82, yf - 0.82, xm + 1.0, yf + 0.82)
    xs, ys = cols["SUB"][0], ym + 1.0                    # SUB: M3 -> M5 plate
    via3(top, xs, ys)
    box(top, "Metal4", xs, ys - 0.195, xm + 0.5, ys + 0.195)
    via4(top, xm + 0.5, ys)
    return top


# ------------------------------------------------------------
# enable and tail of a PMOS-pair stage (preamp, amp2): xmbenn and xmcsoff on
# the NMOS row at y_nb, xmbenp and the tail units (8u/4u) on the PMOS row at
# y_tb, the BENB riser at x_bb; returns the tail row's right end. Both
# stages share the rows' y plan: tracks under the NMOS (yA), between the
# rows (yB) and over the tail (yT).
BIAS_YA = {"VSS": 1.6, "BENB": 2.1, "CS": 2.6}
BIAS_Y_NB = 3.1                                  # NMOS bottoms
BIAS_YB = {"BEN": 4.6, "BENB": 5.1, "PBIAS": 5.6}
BIAS_Y_TB = 6.6                                  # tail bottoms
BIAS_YT = {"VDD": BIAS_Y_TB + 2.0, "BENB": BIAS_Y_TB + 3.0, "CS": BIAS_Y_TB + 4.0}


def enable_and_tail(top, x_bp, x_t0, x_bb, tails):
    yA, y_nb, yB, y_tb, yT = BIAS_YA, BIAS_Y_NB, BIAS_YB, BIAS_Y_TB, BIAS_YT
    nmos_ = mos("nmos", 0.5, 0.13)
    for xd, s0, s1 in ((x_bp, "VSS", "BENB"), (x_t0, "VSS", "CS")):
        place(top, nmos_, xd, y_nb)
        for xs, net in zip(strips(0.13), (s0, s1)):
            m1v(top, xd + xs, y_nb, yA[net])
            via1n(top, xd + xs, yA[net])
    xg_b = x_bp + gates(0.13)[0]
    yg_n = gate_pad(top, xg_b, 0.13, y_nb + 0.5, +1)
    xg_c = x_t0 + gates(0.13)[0]
    gate_pad(top, xg_c, 0.13, y_nb + 0.5, +1)
    m1v(top, xg_c, yg_n, yB["BENB"], w=0.2)
    via1n(top, xg_c, yB["BENB"])

    # PMOS row: xmbenp, then the tail units
    place(top, mos("pmos", 1.0, 0.13), x_bp, y_tb)
    yg_p = gate_pad(top, xg_b, 0.13, y_tb, -1)
    m1v(top, xg_b, yg_n, yg_p, w=0.2)
    via1n(top, xg_b, yB["BEN"])
    m2h(top, yB["BEN"], 0.0, xg_b + 0.2)                 # BEN port, left edge
    for xs, net in zip(strips(0.13), ("VDD", "BENB")):
        m1v(top, x_bp + xs, y_tb + 1.0, yT[net])
        via1n(top, x_bp + xs, yT[net])
    m3v(top, x_bb, yA["BENB"], yT["BENB"])
    for y in (yA["BENB"], yB["BENB"], yT["BENB"]):
        via2n(top, x_bb, y)
    m2h(top, yA["BENB"], x_bp + strips(0.13)[1] - 0.2, x_bb + 0.2)
    m2h(top, yB["BENB"], x_bb - 0.2, xg_c + 0.2)
    m2h(top, yT["BENB"], x_bp + strips(0.13)[1] - 0.2, x_bb + 0.2)
    tail = mos("pmos", 8.0, 4.0)
    for k in range(tails):
        xd = x_t0 + k * (act_w(4.0) + GT)
        place(top, tail, xd, y_tb)
        xg = xd + gates(4.0)[0]
        yg = gate_pad(top, xg, 4.0, y_tb, -1)
        m1v(top, xg, yg, yB["PBIAS"], w=0.2)
        via1n(top, xg, yB["PBIAS"])
        for xs, net in zip(strips(4.0), ("VDD", "CS")):
            via1n(top, xd + xs, yT[net])
    x_t1 = xd + act_w(4.0)
    box(top, "pSD", x_bp - 0.18, y_tb - 0.3, x_t1 + 0.18, y_tb + 8.3)
    return x_t1


# ------------------------------------------------------------
# preamp: input risers | core column (NMOS, tail well, NWIN well with
# the pair DBAABBAABD under DABBAABBAD) | risers | loads; ports on the left edge.
GT = 0.6        # between tail devices
RG = 1.0        # between resistor bodies
PS = 0.18       # rppd stripe space (PCell default)
FH = 4.0        # pair finger: 24u in 6; rows keep their 8 um slots, gates on the GP/GN side

# bent rppd: Magic reads 2 l + 2 w + ps; this l gives the netlist's length
L_LOAD = (66.0 - 2 * 2.0 - PS) / 2          # 30.91

def head_stack(cell, x, y):
    # resistor head to M3; M2 pad 0.6 long for M2.d area
    via1n(cell, x, y)
    via2n(cell, x, y)
    box(cell, "Metal2", x - 0.3, y - 0.13, x + 0.3, y + 0.13)


def draw_preamp():
    top = layout.create_cell("preamp")

    # ---- y plan
    yA, y_nb, yB, y_tb, yT = BIAS_YA, BIAS_Y_NB, BIAS_YB, BIAS_Y_TB, BIAS_YT
    y_vt = y_tb + 8.6                            # VNW ntap row
    y_nw1 = y_vt + 1.3                           # top of VNW well
    y_ring = y_vt + 4.7                          # NWIN ring: nBuLay 3.2 apart (NBL.c)
    y_r1 = y_ring + 1.8
    y_r1t = y_r1 + 8.0
    yD = {"GP": y_r1t + 0.95, "GN": y_r1t + 1.45}
    y_r2 = y_r1t + 2.4
    y_p1 = y_r1t - FH                            # R1 devices, gates up
    yR1 = {"OUTN": y_p1 + 1.0, "CS": y_p1 + 2.0, "OUTP": y_p1 + 3.0}
    yR2 = {"OUTN": y_r2 + 1.0, "CS": y_r2 + 2.0, "OUTP": y_r2 + 3.0}
    y_ringt = y_r2 + 8.0 + 0.8                   # ring top bar
    y_top = g5(y_ringt + 1.0 + 0.6)
    yIN = {"INP": yD["GN"] + 1.0, "INN": yD["GN"] + 1.5}     # ports, over the gate tracks
    y_hl = y_r2 + 7.5                            # load heads, as with 8 um fingers: ports stay
    yO = {"OUTP": y_hl + 0.5, "OUTN": y_hl + 1.0}

    # ---- x plan
    xin = {"INP": 0.7, "INN": 1.2}               # input risers to the gate tracks
    x_ring = 3.2                                 # ring Activ left
    row_w = 2 * act_w(0.54) + 8 * act_w(0.54, 6) + 9 * GI
    row_x0 = x_ring + 1.8
    x_ringr = g5(row_x0 + row_w + 0.8)           # ring right bar
    xr = {"OUTP": x_ringr + 1.8, "CS": x_ringr + 2.3, "OUTN": x_ringr + 2.8}     # CS between the outputs
    x_ld = xr["OUTN"] + 1.1                      # load column
    xs_ld = [x_ld, x_ld + 2.0 + RG]
    xs_ld += [xs_ld[1] + 4.18 + RG, xs_ld[1] + 2 * (4.18 + RG)]
    x_right = g5(xs_ld[3] + 2.0 + 0.8)

    # ---- inputs: M3 from each port down to its gate track
    for net, gate in (("INP", "GP"), ("INN", "GN")):
        m2h(top, yIN[net], 0.0, xin[net] + 0.2)
        m3v(top, xin[net], yD[gate], yIN[net])
        via2n(top, xin[net], yIN[net])
        via2n(top, xin[net], yD[gate])
    x_g0 = xin["INP"] - 0.2

    # ---- enable and tail: xmbenn under xmbenp, xmcsoff beside; VNW well
    x_bp = row_x0
    x_t0 = g5(x_bp + act_w(0.13) + 0.9)
    x_bb = g5(x_bp + act_w(0.13) + 0.45)         # BENB riser
    x_t1 = enable_and_tail(top, x_bp, x_t0, x_bb, 5)   # tail xmt1..5
    tw = g5(x_t1 - x_bp)
    place(top, pcell("ntap1", w=f"{tw:g}u", l="1u"), x_bp, y_vt)
    box(top, "NWell", x_bp - 0.6, y_tb - 0.4, x_bp + tw + 0.6, y_nw1)

    # ---- NWIN well: ring and pair, DBAABBAABD under DABBAABBAD
    rw = g5(x_ringr + 1.0 - x_ring)
    rh = g5(y_ringt - y_ring - 1.0)
    nt_h = pcell("ntap1", w=f"{rw:g}u", l="1u")
    nt_v = pcell("ntap1", w="1u", l=f"{rh:g}u")
    place(top, nt_h, x_ring, y_ring)
    place(top, nt_h, x_ring, y_ringt)
    place(top, nt_v, x_ring, y_ring + 1.0)
    place(top, nt_v, x_ringr, y_ring + 1.0)
    box(top, "NWell", x_ring - 0.3, y_ring - 0.3, x_ring + rw + 0.3, y_ringt + 1.3)

    gstub = {}
    for Y, y0, d, order, stub in ((yR1, y_p1, +1, "DBAABBAABD", 2), (yR2, y_r2, -1, "DABBAABBAD", 3)):
        ye = y0 + FH if d > 0 else y0
        xd = row_x0
        for kind in order:
            if kind == "D":
                # dummy: gate, source and drain on CS
                place(top, mos("pmos", FH, 0.54), xd, y0)
                gate_pad(top, xd + gates(0.54)[0], 0.54, ye, d)
                box(top, "Metal1", xd + 0.07, ye + d * 0.2, xd + 1.15, ye + d * 0.5)
                for xs in strips(0.54):
                    m1v(top, xd + xs, ye, ye + d * 0.5)
                    via1n(top, xd + xs, Y["CS"])
                xd += act_w(0.54) + GI
                continue
            place(top, mos("pmos", 6 * FH, 0.54, 6), xd, y0)
            gx = [xd + g for g in gates(0.54, 6)]
            multi_gate(top, gx, 0.54, ye, d)
            net_g, net_d = ("GP", "OUTN") if kind == "A" else ("GN", "OUTP")
            m1v(top, gx[stub], ye + d * 0.35, yD[net_g], w=0.2)
            via1n(top, gx[stub], yD[net_g])
            gstub.setdefault(net_g, []).append(gx[stub])
            for k, xs in enumerate(strips(0.54, 6)):
                via1n(top, xd + xs, Y["CS" if k % 2 == 0 else net_d])
            xd += act_w(0.54, 6) + GI
        box(top, "pSD", row_x0 - 0.18, y0 - 0.3, row_x0 + row_w + 0.18, y0 + FH + 0.3)
    x_g1 = max(max(v) for v in gstub.values()) + 0.2
    for net in ("GP", "GN"):                     # equally long
        m2h(top, yD[net], x_g0, x_g1)

    # ---- risers: CS, OUTP, OUTN
    for Y in (yR1, yR2):
        for net in ("CS", "OUTP", "OUTN"):
            m2h(top, Y[net], row_x0 - 0.2, xr[net] + 0.2)
            via2n(top, xr[net], Y[net])
    m2h(top, yT["CS"], x_t0 + strips(4.0)[1] - 0.2, xr["CS"] + 0.2)
    m2h(top, yA["CS"], 0.0, xr["CS"] + 0.2)
    for y in (yT["CS"], yA["CS"]):
        via2n(top, xr["CS"], y)
    m3v(top, xr["CS"], yA["CS"], yR2["CS"])
    for net in ("OUTP", "OUTN"):                 # both from R1's lower track: equal beside CS
        m3v(top, xr[net], min(yR1.values()), yO[net])
        via2n(top, xr[net], yO[net])

    # ---- loads: bent once, turned over, heads on top, RLN mirrors RLP
    y_bl = y_hl - 0.28
    lheads = {}
    for xa, nets in ((xs_ld[1], ("OUTP", "VSSP")), (xs_ld[2], ("VSSN", "OUTN"))):
        place(top, rppd_cell(2.0, L_LOAD, 1), xa + 4.18, y_bl, rotation=2)
        lheads[nets[0]] = xa + 1.0
        lheads[nets[1]] = xa + 3.18
    for net in ("OUTP", "OUTN"):
        head_stack(top, lheads[net], y_hl)
        m3v(top, lheads[net], y_hl, yO[net])
        via2n(top, lheads[net], yO[net])
        m2h(top, yO[net], xr[net] - 0.2, x_right)
    for net in ("VSSP", "VSSN"):
        via1n(top, lheads[net], y_hl)
    x_vss = g5((lheads["VSSP"] + lheads["VSSN"]) / 2)
    m2h(top, y_hl, lheads["VSSP"] - 0.2, lheads["VSSN"] + 0.2)
    m2h(top, yO["OUTN"] + 0.5, lheads["VSSP"] - 0.2, lheads["VSSN"] + 0.2)   # its mirror over OUTN
    m3v(top, x_vss, yA["VSS"], yO["OUTN"] + 0.5)
    via2n(top, x_vss, yO["OUTN"] + 0.5)
    via2n(top, x_vss, y_hl)
    via2n(top, x_vss, yA["VSS"])
    m2h(top, yA["VSS"], 0.0, x_vss + 0.2)
    for xa in (xs_ld[0], xs_ld[3]):
        dummy_res(top, xa, 2.0, y_bl - (L_LOAD + 2.0), y_bl)

    # ---- ports on the left edge, M2
    m2h(top, yB["PBIAS"], 0.0, x_t1 - 2.34 + 0.2)
    m2h(top, yT["VDD"], 0.0, x_t1 - 4.53 + 0.2)
    tap_strip(top, y_vt + 0.5, x_bp, x_bp + tw, 0.0, x_bp + tw)
    tap_strip(top, y_ring + 0.5, x_ring, x_ring + rw, 0.0, x_ring + rw)

    # ---- ptap row (SUB) under core and loads, M2 to both edges
    x_pt = g5(x_ring - 0.2)
    pw = g5(x_right - 0.5 - x_pt)
    place(top, pcell("ptap1", w=f"{pw:g}u", l="1u"), x_pt, 0.05)   # pSD inside y = 0
    tap_strip(top, 0.55, x_pt, x_pt + pw, 0.0, x_right)

    ports = {"SUB": (0.55, "L+R"), "VSS": (yA["VSS"], "L"), "CS": (yA["CS"], "L"),
             "BEN": (yB["BEN"], "L"), "PBIAS": (yB["PBIAS"], "L"), "VDD": (yT["VDD"], "L"),
             "VNW": (y_vt + 0.5, "L"), "NWIN": (y_ring + 0.5, "L"),
             "INP": (yIN["INP"], "L"), "INN": (yIN["INN"], "L"),
             "OUTP": (yO["OUTP"], "R"), "OUTN": (yO["OUTN"], "R")}
    PORTS["preamp"] = {}
    for net, (y, edge) in ports.items():
        x = x_right if edge == "R" else 0.0
        label(top, "Metal2", net, x_right - 0.1 if edge == "R" else 0.1, y)
        PORTS["preamp"][net] = (x, round(y, 3), edge)
    return top


def dummy_res(cell, xa, w, yb, yt, via=False):
    # straight rppd over the same body span, both heads tied to SUB
    place(cell, rppd_cell(w, yt - yb, 0), xa, yb)
    xc = xa + w / 2
    box(cell, "Metal1", xc - 0.25, 0.3, xc + 0.25, yt + 0.43)
    if via:                                      # else it lands on the ptap
        via1(cell, xc, 0.55)


# ------------------------------------------------------------
# amp2: ptap row, NMOS, tail row, ntap, the pair DABBAD over DBAABD,
# ntap; risers and the loads on the right. Inputs enter on the left edge at
# the gate tracks, outputs leave on the right edge at the same heights.
L2 = 1.08                                    # pair length
F2 = 2.0                                     # pair finger: 4u in 2
L_HALF = (38.5 - 2 * 1.0 - PS) / 2           # 18.16: each load is two 10 kohm halves


def draw_amp2():
    top = layout.create_cell("amp2")

    # ---- y plan
    yA, y_nb, yB, y_tb, yT = BIAS_YA, BIAS_Y_NB, BIAS_YB, BIAS_Y_TB, BIAS_YT
    y_vt = y_tb + 8.6                            # lower ntap row
    y_p1 = y_vt + 2.0                            # R1, gates up
    y_r1t = y_p1 + F2
    yD = {"INP": y_r1t + 0.95, "INN": y_r1t + 1.45}
    y_r2 = y_r1t + 2.4                           # R2, gates down
    yR1 = {"OUTN": y_p1 + F2 / 2 - 0.5, "CS": y_p1 + F2 / 2, "OUTP": y_p1 + F2 / 2 + 0.5}
    yR2 = {"OUTN": y_r2 + F2 / 2 - 0.5, "CS": y_r2 + F2 / 2, "OUTP": y_r2 + F2 / 2 + 0.5}
    y_vt2 = y_r2 + F2 + 1.0                      # upper ntap row
    y_hl = y_vt2 + 0.5                           # load heads
    yH = {"OUTP": y_hl + 0.6, "OUTN": y_hl + 1.1, "MP": y_hl + 1.6, "VSS": y_hl + 2.1}

    # ---- x plan
    x_bp = 1.2                                   # BEN inverter column
    x_t0 = g5(x_bp + act_w(0.13) + 0.9)          # tail row, CS pull-down under it
    x_bb = g5(x_bp + act_w(0.13) + 0.45)         # BENB riser
    x_t1 = x_t0 + 2 * act_w(4.0) + GT            # tail row right end
    row_x0 = x_bp
    row_w = 2 * act_w(L2) + 4 * act_w(L2, 2) + 5 * GI
    x_nw = g5(max(x_t1, row_x0 + row_w) + 0.6)   # NWell right edge
    xr = {"OUTP": x_nw + 1.2, "CS": x_nw + 1.7, "OUTN": x_nw + 2.2}    # CS between the outputs
    x_ld = xr["OUTN"] + 1.1                      # load row: D P1 N1 N2 P2 D
    xs_ld = [x_ld] + [x_ld + 1.0 + RG + k * (2.18 + RG) for k in range(5)]
    x_right = g5(xs_ld[5] + 1.0 + 0.8)

    # ---- enable and tail: xmbenn under xmbenp, xmcsoff beside
    enable_and_tail(top, x_bp, x_t0, x_bb, 2)          # tail xmt1, xmt2

    # ---- pair: DABBAD over DBAABD, dummies on CS
    # Each side is four devices on one centroid; the gate stubs of the two
    # rows fall on different fingers, so that they never meet.
    gstub = []
    for Y, y0, d, order, stub in ((yR1, y_p1, +1, "DABBAD", 0), (yR2, y_r2, -1, "DBAABD", 1)):
        ye = y0 + F2 if d > 0 else y0
        xd = row_x0
        for kind in order:
            if kind == "D":
                place(top, mos("pmos", F2, L2), xd, y0)
                gate_pad(top, xd + gates(L2)[0], L2, ye, d)
                box(top, "Metal1", xd + 0.07, ye + d * 0.2, xd + act_w(L2) - 0.07, ye + d * 0.5)
                for xs in strips(L2):
                    m1v(top, xd + xs, ye, ye + d * 0.5)
                    via1n(top, xd + xs, Y["CS"])
                xd += act_w(L2) + GI
                continue
            place(top, mos("pmos", 2 * F2, L2, 2), xd, y0)
            gx = [xd + g for g in gates(L2, 2)]
            multi_gate(top, gx, L2, ye, d)
            net_g, net_d = ("INP", "OUTN") if kind == "A" else ("INN", "OUTP")
            m1v(top, gx[stub], ye + d * 0.35, yD[net_g], w=0.2)
            via1n(top, gx[stub], yD[net_g])
            gstub.append(gx[stub])
            for k, xs in enumerate(strips(L2, 2)):
                via1n(top, xd + xs, Y["CS" if k % 2 == 0 else net_d])
            xd += act_w(L2, 2) + GI
        box(top, "pSD", row_x0 - 0.18, y0 - 0.3, row_x0 + row_w + 0.18, y0 + F2 + 0.3)
    x_g1 = max(gstub) + 0.2
    for net in ("INP", "INN"):                   # equally long, from the left edge
        m2h(top, yD[net], 0.0, x_g1)

    # ---- one NWell over tail and pair, an ntap row under and over the pair
    nw_x1 = x_bp - 0.6
    box(top, "NWell", nw_x1, y_tb - 0.4, x_nw, y_vt2 + 1.3)
    tw = g5(x_nw - 0.6 - x_bp)
    for y in (y_vt, y_vt2):
        place(top, pcell("ntap1", w=f"{tw:g}u", l="1u"), x_bp, y)
        tap_strip(top, y + 0.5, x_bp, x_bp + tw, 0.0 if y == y_vt else x_bp, x_bp + tw)
    x_vnw = x_bp + tw - 0.4                      # the two rows joined at the right
    m3v(top, x_vnw, y_vt + 0.5, y_vt2 + 0.5)
    for y in (y_vt + 0.5, y_vt2 + 0.5):
        via2(top, x_vnw, y)

    # ---- risers: CS, OUTP, OUTN
    for Y in (yR1, yR2):
        for net in ("CS", "OUTP", "OUTN"):
            m2h(top, Y[net], row_x0 - 0.2, xr[net] + 0.2)
            via2n(top, xr[net], Y[net])
    m2h(top, yT["CS"], x_t0 + strips(4.0)[1] - 0.2, xr["CS"] + 0.2)
    m2h(top, yA["CS"], x_t0 + strips(0.13)[1] - 0.2, xr["CS"] + 0.2)
    for y in (yT["CS"], yA["CS"]):
        via2n(top, xr["CS"], y)
    m3v(top, xr["CS"], yA["CS"], yR2["CS"])
    for net in ("OUTP", "OUTN"):
        m3v(top, xr[net], yR1["OUTN"], yH[net])
        via2n(top, xr[net], yH[net])
    for net, y in (("OUTP", yD["INP"]), ("OUTN", yD["INN"])):    # out at the inputs' heights
        via2n(top, xr[net], y)
        m2h(top, y, xr[net] - 0.2, x_right)

    # ---- loads: two 10 kohm halves a side, bent once, heads on top
    # P1 N1 N2 P2 between dummies: each side's centroid in the middle
    y_bi = y_hl - 0.28                           # body top
    heads = {}
    for k, nets in ((1, ("OUTP", "MP1")), (2, ("OUTN", "MN")), (3, ("MN", "VSSN")), (4, ("MP2", "VSSP"))):
        xa = xs_ld[k]
        place(top, rppd_cell(1.0, L_HALF, 1), xa + 2.18, y_bi, rotation=2)
        for net, x in zip(nets, (xa + 0.5, xa + 1.68)):
            heads.setdefault(net, []).append(x)
            if net == "MN":                      # joined on M2 at the heads
                via1n(top, x, y_hl)
            else:
                head_stack(top, x, y_hl)
    for net, track in (("OUTP", "OUTP"), ("OUTN", "OUTN"), ("MP1", "MP"), ("MP2", "MP"),
                       ("VSSN", "VSS"), ("VSSP", "VSS")):
        x = heads[net][0]
        m3v(top, x, y_hl, yH[track])
        via2n(top, x, yH[track])
    m2h(top, yH["OUTP"], xr["OUTP"] - 0.2, heads["OUTP"][0] + 0.2)
    m2h(top, yH["OUTN"], xr["OUTN"] - 0.2, heads["OUTN"][0] + 0.2)
    m2h(top, yH["MP"], heads["MP1"][0] - 0.2, heads["MP2"][0] + 0.2)
    m2h(top, y_hl, heads["MN"][0] - 0.2, heads["MN"][1] + 0.2)
    x_vss = g5(xs_ld[3] + 2.18 + RG / 2)         # between N2 and P2, down to VSS
    m2h(top, yH["VSS"], heads["VSSN"][0] - 0.2, heads["VSSP"][0] + 0.2)
    m3v(top, x_vss, yA["VSS"], yH["VSS"])
    via2n(top, x_vss, yH["VSS"])
    via2n(top, x_vss, yA["VSS"])
    m2h(top, yA["VSS"], 0.0, x_vss + 0.2)
    for xa in (xs_ld[0], xs_ld[5]):
        dummy_res(top, xa, 1.0, y_bi - (L_HALF + 1.0), y_bi)

    # ---- ports on the left edge, M2
    m2h(top, yB["PBIAS"], 0.0, x_t1 - 2.34 + 0.2)
    m2h(top, yT["VDD"], 0.0, x_t1 - 4.53 + 0.2)

    # ---- ptap row (SUB) under everything, M2 to both edges
    pw = g5(x_right - 1.0)
    place(top, pcell("ptap1", w=f"{pw:g}u", l="1u"), 0.5, 0.05)
    tap_strip(top, 0.55, 0.5, 0.5 + pw, 0.0, x_right)

    ports = {"SUB": (0.55, "L"), "VSS": (yA["VSS"], "L"), "BEN": (yB["BEN"], "L"),
             "PBIAS": (yB["PBIAS"], "L"), "VDD": (yT["VDD"], "L"), "VNW": (y_vt + 0.5, "L"),
             "INP": (yD["INP"], "L"), "INN": (yD["INN"], "L"),
             "OUTP": (yD["INP"], "R"), "OUTN": (yD["INN"], "R")}
    PORTS["amp2"] = {}
    for net, (y, edge) in ports.items():
        x = x_right if edge == "R" else 0.0
        label(top, "Metal2", net, x_right - 0.1 if edge == "R" else 0.1, y)
        PORTS["amp2"][net] = (x, round(y, 3), edge)
    return top


# ------------------------------------------------------------
# latch: ptap row, NMOS row, gate channel, PMOS row, input rows
# DABBAD over DBAABD, ntap row; ports on Metal2 at the left and right edges.
PITCH = 0.5     # M2 track pitch: 0.26 line, 0.24 space

# columns: name, gate net, NMOS (w, l, left strip, right strip), PMOS (same)
LCOLS = [
    ("rdp",  "CLKB", (1.0, 0.13, "DP", "VSS"),  (1.5, 0.5, "TAIL", "VDD")),   # tail above
    ("rop",  "CLKB", (1.0, 0.13, "OP", "VSS"),  None),
    ("cp1",  "OP",   (3.0, 1.0, "VSS", "ON2"),  (4.0, 0.5, "DP", "ON2")),     # matched pair
    ("cp2",  "ON",   (3.0, 1.0, "OP2", "VSS"),  (4.0, 0.5, "OP2", "DN")),     # mirror of cp1
    ("ron",  "CLKB", (1.0, 0.13, "VSS", "ON"),  None),
    ("rdn",  "CLKB", (1.0, 0.13, "VSS", "DN"),  None),
    ("b2",   "OPB",  (0.5, 0.13, "VSS", "SET"), (1.0, 0.13, "VDD", "SET")),   # b2 b1 | b3 b4: OP, ON
    ("b1",   "OP",   (0.5, 0.13, "OPB", "VSS"), (1.0, 0.13, "OPB", "VDD")),   # each between its own
    ("b3",   "ON",   (0.5, 0.13, "VSS", "ONB"), (1.0, 0.13, "VDD", "ONB")),   # buffer's output and
    ("b4",   "ONB",  (0.5, 0.13, "VSS", "RST"), (1.0, 0.13, "VDD", "RST")),   # the other input
    ("q13",  "RST",  (0.5, 0.13, "VSS", "Q"),   (2.0, 0.13, "VDD", "Q1")),
    ("q24",  "QB",   (0.5, 0.13, "Q", "VSS"),   (2.0, 0.13, "Q1", "Q")),
    ("qb13", "SET",  (0.5, 0.13, "VSS", "QB"),  (2.0, 0.13, "VDD", "QB1")),
    ("qb24", "Q",    (0.5, 0.13, "QB", "VSS"),  (2.0, 0.13, "QB1", "QB")),
    ("ck",   "CLK",  (0.3, 0.5, "VSS", "CLKB"), (0.3, 0.5, "VDD", "CLKB")),
]

# channel tracks, bottom up; nets sharing a track do not overlap in x
# OP2, ON2: the pair's own drains, on risers of their own, so that OP and ON
# share one row in A and in C, each as far from VSS and VDD as the other
LTRACKS = {
    "A": [["VSS"], ["DP", "DN", "OPB", "ONB", "RST", "CLKB"], ["OP", "ON2", "OP2", "ON", "Q"], ["SET", "QB"]],
    "B": [["OP", "RST", "Q", "CLK"], ["CLKB"], ["ON", "QB"], ["SET"]],   # CLKB between OP and ON; CLK stays put
    "C": [["VDD"], ["TAIL", "DP", "DN", "OPB", "ONB", "RST", "Q1", "QB1", "CLKB"],
          ["ON2", "OP2", "Q", "QB"], ["SET"]],        # SET in A and C one row off ONB's
}
# OPB, ONB: local rows 1.0 below B and 1.0 above it, over the buffers only;
# their risers stop there, so no track of B (OP, ON) crosses them
LLOCAL = {"L": {"OPB": -1.0, "ONB": -1.0}, "H": {"OPB": 1.0, "ONB": 1.0}}
LGATES = {"b2": ("L", "H"), "b4": ("L", "H")}     # gates tapped on the local rows
# ports leaving on M2: channel, net -> edge
LEXITS = {("A", "VSS"): "L", ("C", "VDD"): "L", ("D", "INP"): "L", ("D", "INN"): "L",
         ("B", "CLK"): "R", ("A", "Q"): "R", ("A", "QB"): "R"}

_dev = {}


def draw_latch():
    top = layout.create_cell("latch")
    taps = {}        # (channel, net) -> x of each via on that track

    def tap(ch, net, x):
        taps.setdefault((ch, net), []).append(x)

    # x: columns, then the input rows centred on the cross-coupled pair
    cols, x = [], 0.0
    for name, g, n, p in LCOLS:
        devs = [d for d in (n, p) if d]
        xg = x + max(0.34 + d[1] / 2 for d in devs)
        right = max(xg - 0.34 - d[1] / 2 + act_w(d[1]) for d in devs)
        cols.append(dict(name=name, gate=g, n=n, p=p, xg=xg, left=x, right=right))
        x = right + GAP
    col = {c["name"]: c for c in cols}
    row_w = 2 * act_w(0.5) + 4 * act_w(0.5, 4) + 5 * GI
    xc = (col["cp1"]["xg"] + col["cp2"]["xg"]) / 2
    row_x0 = g5(xc - row_w / 2)
    shift = g5(1.5 - min(0.0, row_x0))
    for c in cols:
        for k in ("xg", "left", "right"):
            c[k] = g5(c[k] + shift)
    row_x0 += shift
    x_right = g5(max(cols[-1]["right"], row_x0 + row_w) + 1.2)

    def gap_r(name):
        return g5(col[name]["right"] + GAP / 2)

    # M3 risers: net, x, channels joined (None: all it taps); DP, DN, OP, ON
    # mirrored about the pair's axis, TAIL's long part on it, VDD's at the row end
    x_ax = g5((col["cp1"]["xg"] + col["cp2"]["xg"]) / 2)
    RISER = [
        ("TAIL", g5(col["rdp"]["left"] - 0.4), ("C", "R1")), ("TAIL", x_ax, ("R1", "R2")),
        ("DP", gap_r("rdp"), None), ("DN", gap_r("ron"), None),
        ("OP", g5(col["cp1"]["left"] + 0.3), None), ("ON", g5(col["cp2"]["right"] - 0.3), None),
        ("VDD", g5(row_x0 - 0.4), ("C", "R1", "R2")), ("SET", g5(gap_r("b4") - 0.31), None), ("RST", g5(gap_r("b4") + 0.31), None),
        ("OPB", gap_r("b2"), ("A", "L")), ("OPB", gap_r("b2"), ("C", "H")),
        ("ONB", g5(gap_r("b3") + 0.31), ("A", "L")), ("ONB", g5(gap_r("b3") + 0.31), ("C", "H")),
        ("Q", gap_r("q13"), None), ("QB", gap_r("qb13"), None), ("CLKB", gap_r("qb24"), None),
    ]

    # y: channels and rows
    yA = {net: 1.5 + PITCH * k for k, row in enumerate(LTRACKS["A"]) for net in row}
    y_nb = 1.5 + PITCH * len(LTRACKS["A"])                 # NMOS bottoms
    yB = {net: y_nb + 3.85 + PITCH * k for k, row in enumerate(LTRACKS["B"]) for net in row}
    yb_last = y_nb + 3.85 + PITCH * (len(LTRACKS["B"]) - 1)
    y_pt = yb_last + 4.85                                 # PMOS tops
    yC = {net: y_pt + 0.45 + PITCH * k for k, row in enumerate(LTRACKS["C"]) for net in row}
    y_r1 = y_pt + 0.45 + PITCH * (len(LTRACKS["C"]) - 1) + 0.45
    y_r1t = y_r1 + 5.0
    yD = {"INP": y_r1t + 0.95, "INN": y_r1t + 1.45}
    y_r2 = y_r1t + 2.4
    y_r2t = y_r2 + 5.0
    yR1 = {"TAIL": y_r1 + 1.0, "DP": y_r1 + 2.0, "DN": y_r1 + 3.0, "VDD": y_r1 + 4.0}
    yR2 = {"VDD": y_r2 + 1.0, "DP": y_r2 + 2.0, "DN": y_r2 + 3.0, "TAIL": y_r2 + 4.0}   # DP by TAIL in R1, by VDD here
    Y = {"A": yA, "B": yB, "C": yC, "D": yD, "R1": yR1, "R2": yR2,
         "L": {n: yB["OP"] + d for n, d in LLOCAL["L"].items()},
         "H": {n: yB["SET"] + d for n, d in LLOCAL["H"].items()}}

    # VSS strip left of rdp: the mirror of b2's beside rdn, so DP sees the substrate as DN does
    xv = g5(2 * x_ax - (col["b2"]["xg"] - 0.34 - 0.065 + strips(0.13)[0]))
    m1v(top, xv, yA["VSS"], y_nb + 0.5)
    via1n(top, xv, yA["VSS"])
    tap("A", "VSS", xv)

    # small-device columns
    for c in cols:
        ygn = ygp = None
        if c["n"]:
            w, l, s0, s1 = c["n"]
            xd = c["xg"] - 0.34 - l / 2
            place(top, mos("nmos", w, l), xd, y_nb)
            for xs, net in zip(strips(l), (s0, s1)):
                m1v(top, xd + xs, y_nb, yA[net])
                via1n(top, xd + xs, yA[net])
                tap("A", net, xd + xs)
            ygn = gate_pad(top, c["xg"], l, y_nb + w, +1)
        if c["p"]:
            w, l, s0, s1 = c["p"]
            xd = c["xg"] - 0.34 - l / 2
            place(top, mos("pmos", w, l), xd, y_pt - w)
            for xs, net in zip(strips(l), (s0, s1)):
                m1v(top, xd + xs, y_pt, yC[net])
                via1n(top, xd + xs, yC[net])
                tap("C", net, xd + xs)
            ygp = gate_pad(top, c["xg"], l, y_pt - w, -1)
        if c["name"] in LGATES:
            m1v(top, c["xg"], ygn, ygp, w=0.2)
            for ch in LGATES[c["name"]]:
                via1n(top, c["xg"], Y[ch][c["gate"]])
                tap(ch, c["gate"], c["xg"])
            continue
        yg = yB[c["gate"]]
        m1v(top, c["xg"], ygn if ygn else yg, ygp if ygp else yg, w=0.2)
        via1n(top, c["xg"], yg)
        tap("B", c["gate"], c["xg"])

    # input pair: ABBA over BAAB, dummy at each row end
    for ch, y0, d, order, stub in (("R1", y_r1, +1, "DABBAD", 1), ("R2", y_r2, -1, "DBAABD", 2)):
        ye = y0 + 5.0 if d > 0 else y0
        xd = row_x0
        for kind in order:
            if kind == "D":
                place(top, mos("pmos", 5.0, 0.5), xd, y0)
                xg = xd + gates(0.5)[0]
                gate_pad(top, xg, 0.5, ye, d)
                box(top, "Metal1", xd + 0.07, ye + d * 0.2, xd + 1.11, ye + d * 0.5)
                for xs in strips(0.5):
                    m1v(top, xd + xs, ye, ye + d * 0.5)
                    via1n(top, xd + xs, Y[ch]["VDD"])
                    tap(ch, "VDD", xd + xs)
                xd += act_w(0.5) + GI
                continue
            place(top, mos("pmos", 20.0, 0.5, 4), xd, y0)
            gx = [xd + g for g in gates(0.5, 4)]
            y1, y2 = ye + d * 0.2, ye + d * 0.5
            for xg in gx:
                box(top, "GatPoly", xg - 0.25, ye, xg + 0.25, y1)
                box(top, "Cont", xg - 0.08, ye + d * 0.35 - 0.08, xg + 0.08, ye + d * 0.35 + 0.08)
            box(top, "GatPoly", gx[0] - 0.25, y1, gx[-1] + 0.25, y2)
            box(top, "Metal1", gx[0] - 0.15, y1, gx[-1] + 0.15, y2)
            net_g, net_d = ("INP", "DP") if kind == "A" else ("INN", "DN")
            m1v(top, gx[stub], ye + d * 0.35, yD[net_g], w=0.2)
            via1n(top, gx[stub], yD[net_g])
            tap("D", net_g, gx[stub])
            for k, xs in enumerate(strips(0.5, 4)):
                net = "TAIL" if k % 2 == 0 else net_d
                via1n(top, xd + xs, Y[ch][net])
                tap(ch, net, xd + xs)
            xd += act_w(0.5, 4) + GI

    # risers
    for net, xr, chs in RISER:
        chs = [ch for ch in Y if (ch, net) in taps and (chs is None or ch in chs)]
        ys = [Y[ch][net] for ch in chs]
        assert len(ys) > 1, net
        if net in ("DP", "DN"):                 # equally long: both up to R2's higher
            ys.append(max(yR2["DP"], yR2["DN"]))
        if net in ("OP", "ON"):                 # both across B's CLKB row
            ys.append(max(yB["OP"], yB["ON"]))
        m3v(top, xr, min(ys), max(ys))
        for ch in chs:
            via2n(top, xr, Y[ch][net])
            tap(ch, net, xr)
    for net, xr in (("ON", g5(x_ax - 0.78)), ("OP", g5(x_ax + 0.78))):     # the pair's drains
        seg = net + "2"
        m3v(top, xr, yA[seg], yC[seg])
        for ch, n in (("A", seg), ("B", net), ("C", seg)):
            via2n(top, xr, Y[ch][n])
            tap(ch, n, xr)

    # tracks
    spans = {}
    for (ch, net), xs in taps.items():
        x1, x2 = min(xs) - 0.2, max(xs) + 0.2
        if ch == "D":                           # INP and INN equally long
            x2 = max(max(taps[("D", n)]) for n in ("INP", "INN")) + 0.2
        if (ch, net) == ("B", "OP"):            # as long as ON beside CLKB
            x1 = x2 - (max(taps[("B", "ON")]) - min(taps[("B", "ON")]) + 0.4) + 0.5   # 0.5 less: rop's CLKB stub crosses it
        if x2 - x1 < 0.6:                       # M2.d area, grown about the centre
            x1, x2 = (x1 + x2) / 2 - 0.3, (x1 + x2) / 2 + 0.3
        edge = LEXITS.get((ch, net))
        if edge == "L":
            x1 = 0.0
        if edge == "R":
            x2 = x_right
        spans[(ch, net)] = (x1, x2)
        m2h(top, Y[ch][net], x1, x2)
    for ch, rows in LTRACKS.items():            # a check, no router
        for row in rows:
            s = sorted(spans[(ch, n)] + (n,) for n in row if (ch, n) in spans)
            for a, b in zip(s, s[1:]):
                assert a[1] + 0.21 <= b[0], (ch, a, b)
            for n in row:
                assert (ch, n) in taps, (ch, n)
    for (ch, net) in taps:
        assert ch not in LTRACKS or any(net in r for r in LTRACKS[ch]), (ch, net)
        if net not in set(r[0] for r in RISER) | {"OP2", "ON2"}:
            assert all(c2 == ch for (c2, n2) in taps if n2 == net), net

    # one NWell over all PMOS and the ntap row
    y_nt = y_r2t + 1.0
    nw_x1 = min(row_x0, min(c["left"] for c in cols if c["p"])) - 0.5
    nw_x2 = max(row_x0 + row_w, max(c["right"] for c in cols if c["p"])) + 0.5
    box(top, "NWell", nw_x1, y_pt - 4.0 - 0.31, nw_x2, y_nt + 1.24)

    # one pSD over each PMOS row: the PCells' own boxes leave notches (pSD.b)
    px1 = min(c["xg"] - 0.34 - c["p"][1] / 2 for c in cols if c["p"]) - 0.18
    px2 = max(c["right"] for c in cols if c["p"]) + 0.18
    box(top, "pSD", px1, y_pt - 4.3, px2, y_pt + 0.3)
    for y0 in (y_r1, y_r2):
        box(top, "pSD", row_x0 - 0.18, y0 - 0.3, row_x0 + row_w + 0.18, y0 + 5.3)

    # ntap row (VNW) and ptap row (SUB), each with an M2 strip to both edges
    tw = g5(row_w)
    place(top, pcell("ntap1", w=f"{tw:g}u", l="1u"), row_x0, y_nt)
    place(top, pcell("ptap1", w=f"{g5(x_right - 1.0):g}u", l="1u"), 0.5, 0.0)
    for y, xa, xb in ((y_nt + 0.5, row_x0, row_x0 + tw), (0.5, 0.5, x_right - 0.5)):
        box(top, "Metal2", 0.0, y - 0.195, x_right, y + 0.195)
        n = int((xb - xa - 0.6) / 2.0)
        for k in range(n + 1):
            via1(top, g5(xa + 0.3 + k * (xb - xa - 0.6) / max(n, 1)), y)

    # labels at the block edges
    for (ch, net), edge in LEXITS.items():
        label(top, "Metal2", net, 0.2 if edge == "L" else x_right - 0.2, Y[ch][net])
    label(top, "Metal2", "VNW", 0.2, y_nt + 0.5)
    label(top, "Metal2", "SUB", 0.2, 0.5)

    ports = {net: (0.0 if e == "L" else x_right, round(Y[ch][net], 3), e) for (ch, net), e in LEXITS.items()}
    ports["VNW"] = (0.0, round(y_nt + 0.5, 3), "L+R")
    ports["SUB"] = (0.0, 0.5, "L+R")
    PORTS["latch"] = ports
    return top


# ------------------------------------------------------------
# core: the five blocks, their wiring, the SUB guard ring
# ------------------------------------------------------------
RING = 1.0      # ptap guard ring, Activ width
TP = 0.64       # channel track pitch: 0.39 pad + 0.25 M2 space
CP = 0.64       # Metal3 column pitch in the gaps
# channel H, bottom up; the preamp's inputs SENSE and BLS run as a pair of
# equal length between two VSS tracks (VSSH is the upper one), and up the
# gap to the preamp between VSS columns, so each sees the other and VSS
# alike and neither runs beside VNW or SUB
H_NETS = ["BEN", "PBIAS", "BL", "VDD", "FORCE", "VNW", "SUB", "VSS", "SENSE", "BLS", "VSSH"]
V1_NETS = ["BEN", "PBIAS", "VDD", "VNW", "SUB", "VSS", "BLS", "SENSE", "VSSH"]   # ladder | preamp
V2_NETS = ["PBIAS", "BEN", "VDD", "VNW", "VSS", "SUB"]                  # preamp | amp2
V3_NETS = ["VDD", "VNW", "VSS", "SUB"]                                  # amp2 | latch


def m2_track(cell, y, x1, x2):
    box(cell, "Metal2", min(x1, x2) - 0.195, y - 0.195, max(x1, x2) + 0.195, y + 0.195)


def m3_col(cell, x, y1, y2):
    box(cell, "Metal3", x - 0.1, min(y1, y2), x + 0.1, max(y1, y2))


def ring(cell, w, h):
    """ptap guard ring (SUB) in 0..w x 0..h, Activ 0.1 inside the edge."""
    seg_h = pcell("ptap1", w=f"{g5(w - 0.2):g}u", l=f"{RING:g}u")
    seg_v = pcell("ptap1", w=f"{RING:g}u", l=f"{g5(h - 0.2 - 2 * RING):g}u")
    place(cell, seg_h, 0.1, 0.1)
    place(cell, seg_h, 0.1, h - 0.1 - RING)
    place(cell, seg_v, 0.1, 0.1 + RING)
    place(cell, seg_v, w - 0.1 - RING, 0.1 + RING)
    e1, e2 = 0.18, 0.1 + RING - 0.08                    # Metal1 over the corners (M1.b notch)
    for x1, y1, x2, y2 in ((e1, e1, w - e1, e2), (e1, h - e2, w - e1, h - e1),
                           (e1, e1, e2, h - e1), (w - e2, e1, w - e1, h - e1)):
        box(cell, "Metal1", x1, y1, x2, y2)


def draw_core():
    blocks = {f.__name__[5:]: f() for f in (draw_mirror, draw_ladder, draw_preamp, draw_amp2, draw_latch)}
    for c in blocks.values():               # block labels would name the core's nets twice
        for m in ("Metal1", "Metal2", "Metal3"):
            c.shapes(layer(m + ".text")).clear()
    top = layout.create_cell("efuse_core")
    mir, lad, pre, amp, lat = (PORTS[k] for k in ("mirror", "ladder", "preamp", "amp2", "latch"))
    bb = {k: c.dbbox() for k, c in blocks.items()}

    # ---- floor plan
    r_in = 0.1 + RING                       # ring inner edge
    xl = 3.2                                # L columns VSS, BEN at 1.8, 2.44
    x_l = {"VSS": 1.8, "BEN": 2.44}
    y_b = {"VSS": 1.9, "BEN": 2.54}         # channel B under the mirror
    xm, ym = 3.2, 3.4                       # mirror
    y_h0 = ym + bb["mirror"].top + 0.7      # channel H
    y_h = {n: y_h0 + TP * k for k, n in enumerate(H_NETS)}
    yp = y_h[H_NETS[-1]] + 0.7              # row 2 bottom
    x_v1 = xl + bb["ladder"].right + 0.8
    x1 = {n: x_v1 + CP * k for k, n in enumerate(V1_NETS)}
    xp = x1[V1_NETS[-1]] + 0.8              # preamp
    x_v2 = xp + bb["preamp"].right + 0.8
    x2 = {n: x_v2 + CP * k for k, n in enumerate(V2_NETS)}
    xa = x2[V2_NETS[-1]] + 0.8              # amp2
    ya = yp + pre["OUTP"][1] - amp["INP"][1]            # OUTP, OUTN straight across
    x_v3 = xa + bb["amp2"].right + 0.8
    x3 = {n: x_v3 + CP * k for k, n in enumerate(V3_NETS)}
    xq = x3[V3_NETS[-1]] + 0.8              # latch
    yq = ya + amp["OUTP"][1] - lat["INP"][1]            # LINP, LINN straight across
    y_lt = yp + bb["ladder"].height()                   # ladder top (flipped)
    y_t = {"BEN": y_lt + 0.7, "VSS": y_lt + 0.7 + TP}   # channel T over the ladder
    W = g5(xq + bb["latch"].right + 1.2 + r_in)
    H = g5(max(yq + bb["latch"].top, y_t["VSS"]) + 1.2 + r_in)

    place(top, blocks["mirror"], xm, ym)
    place(top, blocks["ladder"], xl, yp + bb["ladder"].top, mirror=True)   # FORCE, SENSE face down
    place(top, blocks["preamp"], xp, yp)
    place(top, blocks["amp2"], xa, ya)
    place(top, blocks["latch"], xq, yq)
    ring(top, W, H)

    def col_h(net, x, y_from):              # M3 from a block edge to its H track
        m3_col(top, x, y_from, y_h[net])
        via2(top, x, y_h[net])
        return x

    # ---- channel H: tracks and the columns that meet them
    taps = {n: [] for n in H_NETS}
    for net in ("BL", "FORCE", "VDD", "VNW", "PBIAS"):  # mirror top
        name = {"BL": "IOF", "FORCE": "IOR"}.get(net, net)
        taps[net].append(col_h(net, xm + mir[name][0], ym + mir[name][2]))
    for net in ("VDD", "VNW", "FORCE", "SENSE"):        # ladder bottom
        taps[net].append(col_h(net, xl + lad[net][0], yp))
    for net in ("VSS", "BEN"):                          # L column from channel B
        taps[net].append(col_h(net, x_l[net], y_b[net]))
    taps["VSSH"].append(col_h("VSSH", x_l["VSS"], y_b["VSS"]))
    for net in V1_NETS:                                 # preamp side
        taps[net].append(col_h(net, x1[net], yp))
    via2(top, x1["VSS"], y_h["VSSH"])                   # the VSS column crosses VSSH
    for net in V2_NETS:                                 # amp2 side
        taps[net].append(col_h(net, x2[net], ya))
    for net in V3_NETS:                                 # latch side
        taps[net].append(col_h(net, x3[net], yq))
    for net, xs in taps.items():
        left = {"SENSE": r_in + 0.4, "PBIAS": min(xs), "FORCE": min(xs)}.get(net, 0.0)
        m2_track(top, y_h[net], max(left, 0.195), max(xs))
    via1(top, 0.6, y_h["SUB"])                          # SUB track to the ring

    # ---- V1: preamp ports to their columns; NWIN joins VNW here
    stubs = {"VSS": "VSS", "BEN": "BEN", "SUB": "SUB", "PBIAS": "PBIAS", "VDD": "VDD",
             "VNW": "VNW", "NWIN": "VNW", "INP": "BLS", "INN": "SENSE"}
    for port, net in stubs.items():
        y = yp + pre[port][1]
        m2h(top, y, x1[net] - 0.145, xp)
        via2n(top, x1[net], y)
        m3_col(top, x1[net], yp, y)
    m3_col(top, x1["VSSH"], yp, max(yp + pre[p][1] for p in ("INP", "INN")) + 0.5)  # shield beside SENSE
    for net in ("VSS", "BEN"):                          # up to channel T
        m3_col(top, x1[net], yp, y_t[net])
        via2(top, x1[net], y_t[net])

    # ---- ladder top: VSS, BEN to channel T; SUB to the ring; TS, DIS out
    for net in ("VSS", "BEN"):
        x = xl + lad[net][0]
        m3_col(top, x, y_lt, y_t[net])
        via2(top, x, y_t[net])
        m2_track(top, y_t[net], x, x1[net])
    x = xl + lad["SUB"][0]
    m3_col(top, x, y_lt, H - 0.6)
    via2(top, x, H - 0.6)
    via1(top, x, H - 0.6)
    for net in ("TS1", "TS2", "TS5", "DIS"):
        x = xl + lad[net][0]
        m3_col(top, x, y_lt, H)
        label(top, "Metal3", net, x, H - 0.1)

    # ---- mirror bottom: IREF out, SUB to the ring, VSS and BEN along channel B
    x = xm + mir["IREF"][0]
    m3_col(top, x, 0.0, ym)
    label(top, "Metal3", "IREF", x, 0.1)
    x = xm + mir["SUB"][0]
    m3_col(top, x, 0.6, ym)
    via2(top, x, 0.6)
    via1(top, x, 0.6)
    for net in ("VSS", "BEN"):
        x = xm + mir[net][0]
        m3_col(top, x, y_b[net], ym)
        via2(top, x, y_b[net])
        via2(top, x_l[net], y_b[net])
        m2_track(top, y_b[net], x_l[net], x)

    # ---- V2, V3: amp2 and latch ports to their columns
    for cols, x_block, y_block, ports in ((x2, xa, ya, amp), (x3, xq, yq, lat)):
        for net, x in cols.items():
            y = y_block + ports[net][1]
            if net in ("SUB", "VNW"):
                box(top, "Metal2", x - 0.195, y - 0.195, x_block, y + 0.195)
                via2(top, x, y)
            else:
                m2h(top, y, x - 0.145, x_block)
                via2n(top, x, y)
            m3_col(top, x, y_block, y)

    # ---- OUTP, OUTN and LINP, LINN straight across
    for net in ("OUTP", "OUTN"):
        y = yp + pre[net][1]
        m2h(top, y, xp + bb["preamp"].right, xa)
        label(top, "Metal2", net, xa - 0.4, y)
    for port, net in (("OUTP", "LINP"), ("OUTN", "LINN")):
        y = ya + amp[port][1]
        m2h(top, y, xa + bb["amp2"].right, xq)
        label(top, "Metal2", net, xq - 0.4, y)

    # ---- latch outputs and clock to the right edge
    for port, net in (("CLK", "LCLK"), ("Q", "Q"), ("QB", "QB")):
        y = yq + lat[port][1]
        m2h(top, y, xq + bb["latch"].right, W)
        label(top, "Metal2", net, W - 0.1, y)

    # ---- left-edge ports and probe labels
    for net in ("VDD", "VNW", "VSS", "BEN", "SUB", "BL", "BLS"):
        label(top, "Metal2", net, 0.1, y_h[net])
    label(top, "Metal2", "SENSE", r_in + 0.5, y_h["SENSE"])
    label(top, "Metal2", "FORCE", min(taps["FORCE"]) + 0.5, y_h["FORCE"])
    print("efuse_core %.2f x %.2f um" % (W, H))
    return top


def write_png(gds, path, width=800):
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
    here = os.path.dirname(os.path.abspath(__file__))
    name = globals().get("cell") or "efuse_core"      # -rd cell=ladder: one block alone
    out_path = globals().get("out") or os.path.join(here, "build/gds/%s.gds" % name)
    core = draw_core() if name == "efuse_core" else globals()["draw_" + name]()
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    opt = pya.SaveLayoutOptions()
    opt.select_cell(core.cell_index())     # the cell, its blocks and PCells only
    layout.write(out_path, opt)
    if globals().get("png"):               # -rd png=efuse_core.png
        write_png(out_path, png)
