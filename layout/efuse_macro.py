# ------------------------------------------------------------
# efuse_macro.py   the analog macro efuse_analog: core, column select, power-on reset
# ------------------------------------------------------------
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#   klayout -zz -r efuse_macro.py -rd out=build/gds/efuse_analog.gds [-rd png=PATH]
#
# Places the three drawn blocks from their GDS (build/gds/efuse_core.gds,
# colsel16.gds, por.gds) and draws what joins them. Floor plan, bottom up:
#   ptap guard ring (SUB) round the macro
#   colsel16 at the bottom left: F0..F15 on the bottom edge, S0..S15 and DIS
#     on the left; BL and BLS leave the column select's top
#   por beside it, fed from Metal3 columns in the gap on its left
#   channel G   horizontal Metal2: IREF to the left edge, the supplies to por,
#     PORN to the right edge
#   efuse_core above, its left-edge ports fed from the left strip
#   left strip  Metal3 columns: VDD, VNW, SUB, VSS from the bottom rails to the
#     top edge; BLS, with a VSS shield on its other side, and BL beside it,
#     straight up from the column select to the core's BL and BLS tracks
# BL carries the read current; BLS carries none, so its route stays outside
# the sensed path (Kelvin), and it runs between BL and a grounded shield as
# SENSE does in the core. Metal2 runs horizontal, Metal3 vertical.
import os
import pya

LAYERS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal2.text": (10, 25),
    "Metal3": (30, 0), "Metal3.text": (30, 25), "Via1": (19, 0), "Via2": (29, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
BLOCKS = ("efuse_core", "colsel16", "por")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001


def layer(name):
    return layout.layer(*LAYERS[name])


def um(v):
    return int(round(v * 1000))


def g5(v):
    return round(v / 0.005) * 0.005


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)),
                                            um(max(x1, x2)), um(max(y1, y2))))


def label(cell, metal, text, x, y):
    cell.shapes(layer(metal + ".text")).insert(pya.Text(text, pya.Trans(um(x), um(y))))


def via(cell, cut, lower, upper, x, y, pad=0.39):
    # square cut 0.19 with square pads, as in the core
    box(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for m in (lower, upper):
        box(cell, m, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def via2(cell, x, y):
    via(cell, "Via2", "Metal2", "Metal3", x, y)


def via1(cell, x, y):
    via(cell, "Via1", "Metal1", "Metal2", x, y)


def via3(cell, x, y):
    via(cell, "Via3", "Metal3", "Metal4", x, y)


def via4(cell, x, y):
    via(cell, "Via4", "Metal4", "Metal5", x, y)


def topvia1(cell, x, y):
    # TopVia1 0.42; Metal5 0.1 and TopMetal1 0.42 around it, as in the core
    box(cell, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box(cell, "Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    box(cell, "TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)


def pcell(name, **parameters):
    return layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in parameters.items()})


def place(parent, child, x, y):
    parent.insert(pya.CellInstArray(child.cell_index(), pya.Trans(um(x), um(y))))


# ---- blocks from their GDS, with their port labels and pin shapes
class Block:
    def __init__(self, name, path):
        source = pya.Layout()
        source.read(path)
        top = source.cell(name)
        if top is None:
            raise RuntimeError("%s holds no cell %s" % (path, name))
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(top)               # subcells copied under new names
        box_ = top.dbbox()
        if not (0 <= box_.left < 0.5 and 0 <= box_.bottom < 0.5):
            raise RuntimeError("%s does not start at the origin" % name)
        self.w, self.h = box_.right, box_.top
        self.pins = {}                         # name -> (metal, x1, y1, x2, y2)
        for metal in ("Metal2", "Metal3"):
            text = source.find_layer(LAYERS[metal + ".text"][0], LAYERS[metal + ".text"][1])
            drawn = source.find_layer(*LAYERS[metal])
            if text is None or drawn is None:
                continue
            region = pya.Region(top.begin_shapes_rec(drawn))
            for shape in top.shapes(text).each():
                if not shape.is_text():
                    continue
                t = shape.text
                probe = pya.Region(pya.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1))
                under = region.interacting(probe).merged()
                if under.is_empty():
                    raise RuntimeError("%s: label %s on no %s" % (name, t.string, metal))
                # the pin's end: its shape within 0.5 um of the label's edge
                edge = pya.Box(t.x - 500, t.y - 500, t.x + 500, t.y + 500)
                b = (under & pya.Region(edge)).bbox()
                self.pins[t.string] = (metal, b.left / 1000, b.bottom / 1000,
                                       b.right / 1000, b.top / 1000, t.x / 1000, t.y / 1000)
        self.x = self.y = 0.0

    def at(self, x, y):
        self.x, self.y = x, y
        return self

    def pin(self, name):
        """the pin's metal, its label point and its shape's extent, in macro um"""
        metal, x1, y1, x2, y2, lx, ly = self.pins[name]
        return metal, self.x + lx, self.y + ly, (self.x + x1, self.y + y1, self.x + x2, self.y + y2)

    def edge(self, name):
        _, lx, ly, _ = self.pin(name)
        for side, d in (("left", lx - self.x), ("right", self.x + self.w - lx),
                        ("bottom", ly - self.y), ("top", self.y + self.h - ly)):
            if d < 0.5:
                return side
        raise RuntimeError("pin %s is on no edge" % name)


# ---- wires
W2 = 0.26       # signal track, Metal2
W3 = 0.30       # signal column, Metal3
WS = 1.0        # supply column, Metal3


def m2h(cell, y, x1, x2, w=W2):
    box(cell, "Metal2", x1, y - w / 2, x2, y + w / 2)


def m3v(cell, x, y1, y2, w=W3):
    box(cell, "Metal3", x - w / 2, y1, x + w / 2, y2)


def to_edge(cell, block, name, x_edge=None, y_edge=None):
    """a block's pin carried straight out to the macro's edge, on the pin's own metal"""
    metal, lx, ly, (x1, y1, x2, y2) = block.pin(name)
    side = block.edge(name)
    if side in ("left", "right"):
        box(cell, metal, x_edge, y1, x1 if side == "left" else x2, y2)
    else:
        box(cell, metal, x1, y_edge, x2, y1 if side == "bottom" else y2)


RING = 1.0      # ptap guard ring, Activ width


def ring(cell, w, h):
    """ptap guard ring (SUB) in 0..w x 0..h, Activ 0.1 inside the edge (as the core's)"""
    seg_h = pcell("ptap1", w=f"{g5(w - 0.2):g}u", l=f"{RING:g}u")
    seg_v = pcell("ptap1", w=f"{RING:g}u", l=f"{g5(h - 0.2 - 2 * RING):g}u")
    place(cell, seg_h, 0.1, 0.1)
    place(cell, seg_h, 0.1, h - 0.1 - RING)
    place(cell, seg_v, 0.1, 0.1 + RING)
    place(cell, seg_v, w - 0.1 - RING, 0.1 + RING)
    e1, e2 = 0.18, 0.1 + RING - 0.08                    # Metal1 over the corners
    for x1, y1, x2, y2 in ((e1, e1, w - e1, e2), (e1, h - e2, w - e1, h - e1),
                           (e1, e1, e2, h - e1), (w - e2, e1, w - e1, h - e1)):
        box(cell, "Metal1", x1, y1, x2, y2)


SUPPLIES = ("VDD", "VNW", "SUB", "VSS")
BL_MIM = 8.0    # um square, about 100 fF: BL's load matched to FORCE's


def draw_macro(gds_dir):
    core, colsel, por = (Block(n, os.path.join(gds_dir, n + ".gds")) for n in BLOCKS)
    top = layout.create_cell("efuse_analog")

    # ---- left strip: supply columns
    x_sup = {net: 2.6 + 1.5 * k for k, net in enumerate(SUPPLIES)}
    x_c = g5(x_sup["VSS"] + WS / 2 + 1.4)              # column select's left edge
    y_c = 3.0                                           # above the ring, room for F stubs
    colsel.at(x_c, y_c)
    bl_x = colsel.pin("BL")[1]
    bls_x = colsel.pin("BLS")[1]
    x_shield = g5(bls_x - (bl_x - bls_x))              # VSS on BLS's other side, BL's pitch
    if x_shield - W3 / 2 < x_sup["VSS"] + WS / 2 + 0.4:
        raise RuntimeError("no room for the BLS shield beside the supply columns")

    # ---- channel G between the column select and the core
    y_g0 = y_c + max(colsel.h, por.h) + 1.2
    G_TRACKS = ("SHIELD", "IREF", "VDD", "VNW", "SUB", "VSS", "PORN")
    y_g = {net: g5(y_g0 + 0.8 * k) for k, net in enumerate(G_TRACKS)}
    x_core = g5(max(bl_x, bls_x) + 2.0)
    y_core = g5(y_g[G_TRACKS[-1]] + 1.4)
    core.at(x_core, y_core)
    # por's pins on its left edge, fed by Metal3 columns in the gap beside it
    POR_NETS = SUPPLIES + ("PORN",)
    x_pc = {net: g5(x_c + colsel.w + 1.2 + 0.8 * k) for k, net in enumerate(POR_NETS)}
    x_por = g5(x_pc["PORN"] + 1.2)
    por.at(x_por, y_c)

    W = g5(max(x_core + core.w, por.x + por.w) + 1.2 + RING)
    H = g5(y_core + core.h + 1.2 + RING)
    for b in (core, colsel, por):
        place(top, b.cell, b.x, b.y)
    ring(top, W, H)

    # supply columns from the bottom rails to the top edge, pins there
    y_low = min(colsel.pin(n)[2] for n in SUPPLIES) - 0.6
    for net, x in x_sup.items():
        box(top, "Metal3", x - WS / 2, y_low, x + WS / 2, H)
        label(top, "Metal3", net, x, H - 0.1)
        # column select rails, from their left-edge labels
        metal, lx, ly, (x1, y1, x2, y2) = colsel.pin(net)
        box(top, metal, x - 0.3, y1, x1 + 0.3, y2)
        via2(top, x, ly)
        # core tracks on its left edge
        metal, lx, ly, (x1, y1, x2, y2) = core.pin(net)
        box(top, metal, x - 0.3, y1, x1 + 0.3, y2)
        via2(top, x, ly)
        # channel G track to por
        via2(top, x, y_g[net])
    via2(top, x_sup["SUB"], H - 0.6)                    # the ring joins SUB at the top
    via1(top, x_sup["SUB"], H - 0.6)

    # ---- BL and BLS up the strip to the core's tracks, BLS shielded
    for net, x in (("BL", bl_x), ("BLS", bls_x)):
        metal, lx, ly, (x1, y1, x2, y2) = core.pin(net)
        m3v(top, x, colsel.pin(net)[3][3] - 0.3, ly + 0.3)
        via2(top, x, ly)
        box(top, metal, x - 0.2, y1, x1 + 0.3, y2)
    # BL's load: the reference side carries FORCE's MIM and the replica
    # junctions, sized for BL's load; the drawn BL is some 100 fF lighter
    # than the estimate they were sized on, so SENSE lagged BLS at the
    # decision. A MIM on BL, over the free room above the column select,
    # restores the balance (notes/macro-bl-load.md). Top plate BL: Metal3 ->
    # Metal4 -> Metal5 island -> TopMetal1; bottom plate SUB from its column.
    xm, ym = g5(bl_x + 4.0), g5(y_c + colsel.h + 3.0)
    place(top, pcell("cmim", w=f"{BL_MIM:g}u", l=f"{BL_MIM:g}u"), xm, ym)
    yf, xt = ym + BL_MIM - 1.5, xm - 2.1
    via3(top, bl_x, yf)
    box(top, "Metal4", bl_x, yf - 0.195, xt, yf + 0.195)
    via4(top, xt, yf)
    topvia1(top, xt, yf)
    box(top, "TopMetal1", xt - 0.82, yf - 0.82, xm + 1.0, yf + 0.82)
    ys = ym + 1.0
    via3(top, x_sup["SUB"], ys)
    box(top, "Metal4", x_sup["SUB"], ys - 0.195, xm + 0.5, ys + 0.195)
    via4(top, xm + 0.5, ys)
    m3v(top, x_shield, y_g["SHIELD"] - 0.3, core.pin("BLS")[2] + 0.6)
    via2(top, x_shield, y_g["SHIELD"])
    via2(top, x_sup["VSS"], y_g["SHIELD"])
    m2h(top, y_g["SHIELD"], x_sup["VSS"], x_shield)

    # ---- channel G: supplies to por and PORN out, IREF to the left edge
    for net in POR_NETS:
        if por.edge(net) != "left":
            raise RuntimeError("por's %s is not on its left edge" % net)
        metal, lx, ly, (x1, y1, x2, y2) = por.pin(net)
        x = x_pc[net]
        m3v(top, x, ly - 0.3, y_g[net] + 0.3)
        via2(top, x, ly)
        box(top, metal, x - 0.2, y1, x1 + 0.3, y2)
        via2(top, x, y_g[net])
        if net == "PORN":
            m2h(top, y_g[net], x, W)
            label(top, "Metal2", "PORN", W - 0.1, y_g[net])
        else:
            m2h(top, y_g[net], x_sup[net], x)
    metal, lx, ly, (x1, y1, x2, y2) = core.pin("IREF")
    m3v(top, lx, y_g["IREF"] - 0.3, y1 + 0.3)
    via2(top, lx, y_g["IREF"])
    m2h(top, y_g["IREF"], 0.0, lx)
    label(top, "Metal2", "IREF", 0.1, y_g["IREF"])

    # ---- pins carried to the outline
    for k in range(16):
        to_edge(top, colsel, "F%d" % k, y_edge=0.0)
        label(top, colsel.pins["F%d" % k][0], "F%d" % k, colsel.pin("F%d" % k)[1], 0.1)
        to_edge(top, colsel, "S%d" % k, x_edge=0.0)
        label(top, "Metal2", "S%d" % k, 0.1, colsel.pin("S%d" % k)[2])
    to_edge(top, colsel, "DIS", x_edge=0.0)
    label(top, "Metal2", "DIS", 0.1, colsel.pin("DIS")[2])
    to_edge(top, core, "BEN", x_edge=0.0)
    label(top, "Metal2", "BEN", 0.1, core.pin("BEN")[2])
    for port, net in (("TS1", "TS1"), ("TS2", "TS2"), ("TS5", "TS5"), ("DIS", "DISR")):
        to_edge(top, core, port, y_edge=H)
        label(top, "Metal3", net, core.pin(port)[1], H - 0.1)
    for net in ("LCLK", "Q", "QB"):
        to_edge(top, core, net, x_edge=W)
        label(top, "Metal2", net, W - 0.1, core.pin(net)[2])
    print("efuse_analog %.2f x %.2f um" % (W, H))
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
    out_path = globals().get("out") or "build/gds/efuse_analog.gds"
    macro = draw_macro(os.path.dirname(os.path.abspath(out_path)))
    opt = pya.SaveLayoutOptions()
    opt.select_cell(macro.cell_index())
    layout.write(out_path, opt)
    if globals().get("png"):
        write_png(out_path, png)
