# rectifier: six cpr_stage in series, drawn with the kit's PCells
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/rectifier.py
import os

import klayout.db as db

# device sizes in um (w, l), as in cells/cpr_stage.sp and cells/rectifier.sp
PUMP = (12, 12)      # XCPA, XCPB
CAUX = (8, 8)        # XCXA, XCXB
HOLD = (10, 10)      # XH1 to XH5
NMOS = (3, 0.5)      # XMNA, XMNB
PMOS = (3, 0.5)      # XMPA, XMPB
DIODE = (0.5, 0.5)   # XMDA, XMDB
LEAKER = (0.15, 4)   # XMLA, XMLB
STAGES = 6

OUT = "build/layout/rectifier.gds"
GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
PINS = {"Metal5": (67, 2), "TopMetal1": (126, 2), "TopMetal2": (134, 2)}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
LAYER = {name: layout.layer(*ld) for name, ld in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{value:g}u"


class Canvas:
    """Draws into a cell, mirrored about x = 0 when sx is -1."""

    def __init__(self, cell, sx=1, dx=0.0, dy=0.0):
        self.cell, self.sx, self.dx, self.dy = cell, sx, dx, dy

    def rect(self, layer, x0, y0, x1, y1):
        xa, xb = sorted((self.sx * x0 + self.dx, self.sx * x1 + self.dx))
        ya, yb = sorted((y0 + self.dy, y1 + self.dy))
        self.cell.shapes(LAYER[layer]).insert(
            db.DBox(snap(xa), snap(ya), snap(xb), snap(yb)))

    def square(self, layer, x, y, size, height=None):
        h = size if height is None else height
        self.rect(layer, x - size / 2, y - h / 2, x + size / 2, y + h / 2)

    def place(self, device, x, y):
        mirror = db.DTrans.M90 if self.sx < 0 else db.DTrans.R0
        trans = db.DTrans(mirror, db.DVector(self.sx * x + self.dx, y + self.dy))
        self.cell.insert(db.DCellInstArray(device.cell_index(), trans))

    # contacts and vias, each with its landing pads
    def cont(self, x, y, lower="Activ"):
        self.square("Cont", x, y, 0.16)
        self.square(lower, x, y, 0.30)
        self.square("Metal1", x, y, 0.30)

    def via1(self, x, y):
        self.square("Via1", x, y, 0.19)
        self.square("Metal1", x, y, 0.31)
        self.square("Metal2", x, y, 0.20, 0.29)

    def via2(self, x, y):
        self.square("Via2", x, y, 0.19)
        self.square("Metal2", x, y, 0.20, 0.29)
        self.square("Metal3", x, y, 0.29, 0.29)

    def via3(self, x, y):
        self.square("Via3", x, y, 0.19)
        self.square("Metal3", x, y, 0.29)
        self.square("Metal4", x, y, 0.30)

    def via4(self, x, y):
        self.square("Via4", x, y, 0.19)
        self.square("Metal4", x, y, 0.30)
        self.square("Metal5", x, y, 0.40)

    def topvia1(self, x, y):
        self.square("TopVia1", x, y, 0.42)
        self.square("Metal5", x, y, 0.62)
        self.square("TopMetal1", x, y, 1.64)

    def topvia2(self, x, y):
        self.square("TopVia2", x, y, 0.90)
        self.square("TopMetal1", x, y, 1.90)
        self.square("TopMetal2", x, y, 2.00)

    def stack(self, x, y, low, high):
        """Vias from metal index low up to high (1 to 5)."""
        for level in range(low, high):
            getattr(self, f"via{level}")(x, y)
        # the metals in between are bare pads: minimum area 0.144 um2
        for level in range(low + 1, high):
            self.square(f"Metal{level}", x, y, 0.40)

    def vwire(self, layer, x, y0, y1, width):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    def hwire(self, layer, y, x0, x1, width):
        self.rect(layer, x0, y - width / 2, x1, y + width / 2)


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", {k: um(v) for k, v in params.items()})


def box_of(cell, layer):
    return cell.dbbox_per_layer(LAYER[layer])


def mos_geometry(cell):
    """Activ box, gate box and the centres of the two source/drain strips."""
    activ, gate = box_of(cell, "Activ"), box_of(cell, "GatPoly")
    strips = []
    shapes = cell.begin_shapes_rec(LAYER["Metal1"])
    while not shapes.at_end():
        b = shapes.shape().dbbox().transformed(shapes.dtrans())
        strips.append(b.center().x)
        shapes.next()
    return activ, gate, min(strips), max(strips)


# devices
nmos = pcell("nmos", w=NMOS[0], l=NMOS[1])
pmos = pcell("pmos", w=PMOS[0], l=PMOS[1])
diode = pcell("pmos", w=DIODE[0], l=DIODE[1])
leaker = pcell("pmos", w=LEAKER[0], l=LEAKER[1])
pump = pcell("cmim", w=PUMP[0], l=PUMP[1])
caux = pcell("cmim", w=CAUX[0], l=CAUX[1])
hold = pcell("cmim", w=HOLD[0], l=HOLD[1])

GN, GP, GD, GL = (mos_geometry(c) for c in (nmos, pmos, diode, leaker))
WN, WP, WD, WL = (g[0].width() for g in (GN, GP, GD, GL))
HN, HP, HD, HL = (g[0].height() for g in (GN, GP, GD, GL))


def cap_frame(cap):
    """Metal5 plate and TopMetal1 top plate, relative to the MIM's corner."""
    return box_of(cap, "Metal5"), box_of(cap, "TopMetal1")


PUMP_M5, PUMP_TM1 = cap_frame(pump)
CAUX_M5, CAUX_TM1 = cap_frame(caux)
HOLD_M5, HOLD_TM1 = cap_frame(hold)

# Floorplan of one stage, mirrored about x = 0: the B half on the right, the A half on
# the left. Each half keeps its own pump node local: its PMOS switch, auxiliary diode and
# leaker sit under the Caux whose bottom plate is that node, and the pump capacitor's top
# plate joins that plate on TopMetal1. Only the NMOS pair's gates and the two switch gate
# nets cross the axis. Every femtofarad on A, B and the pins detunes the board match, so
# the wiring is kept short and under the capacitors.

# device row: NMOS pair at the centre in a substrate ring, PMOS in an n-well each side
X_NMOS = 0.35
RING_GAP, RING_W = 0.5, 0.46
GATE_CONTACT = 0.22              # contact centre above the Activ
GATE_PAD_TOP = 0.37
X_RING_IN = X_NMOS + WN + RING_GAP
X_RING_OUT = X_RING_IN + RING_W
Y_RING_BOTTOM = -0.5 - RING_W / 2                   # centre lines of the ring's sides
Y_RING_TOP = HN + GATE_PAD_TOP + 0.18 + RING_W / 2 + 0.1
Y_JUMP = HN + GATE_PAD_TOP + 0.55                   # Metal2 jumper, gate of MNA to drain of MNB
Y_NODE_LINK = Y_JUMP + 0.6                          # Metal3 from the NMOS drain to its half
X_WELL_IN = X_RING_OUT + 0.6
X_NTAP = X_WELL_IN + 0.3
NTAP_W = 0.5
X_PMOS = X_NTAP + NTAP_W + 0.58
X_DIODE = X_PMOS + WP + 0.5
X_LEAKER = X_DIODE + WD + 1.5                       # its riser far from the diode's
X_WELL_OUT = X_LEAKER + WL + 0.45
TRACK_W = 0.2

# capacitors over the row: hold capacitor over the NMOS pair, Caux over the n-well
Y_CAPS = Y_RING_BOTTOM + RING_W / 2 + 0.31 + 0.6    # clear of the substrate drop's via
GAP_M5 = 1.6                                        # hold plate (OUT) to Caux plate (node)
X_CAUX = HOLD_M5.width() / 2 + GAP_M5
CAUX_TM1_RIGHT = X_CAUX - CAUX_M5.left + CAUX_TM1.right
X_BRIDGE = CAUX_TM1_RIGHT + 1.7 + 0.82                        # pump top plate to Caux bottom plate
X_PUMP = X_BRIDGE + 0.31 + 0.6
PUMP_LEDGE = 2.4                                              # bottom plate widened under the bus
X_BUS = X_PUMP + PUMP_M5.width() - PUMP_M5.right + PUMP_TM1.right + 1.64 + 0.95 + 0.05
X_GATE_EXIT = X_CAUX - CAUX_M5.left + CAUX_TM1.left + 0.82
Y_GATE_EXIT = Y_CAPS + CAUX_M5.height() + 0.5 + 0.31
TRACK = {"GB": max(max(HP, HD, HL) + GATE_PAD_TOP + 0.6, Y_NODE_LINK + 1.45)}   # above the node link
TRACK["GA"] = TRACK["GB"] + 2.0
STAGE_PITCH = snap(max(PUMP_M5.height(), HOLD_M5.height() + 1.82, CAUX_M5.height() + 2.5) + 0.6)
Y_PUMP = Y_CAPS + HOLD_M5.height() - PUMP_M5.height()
Y_LINK = Y_CAPS + HOLD_M5.height() - STAGE_PITCH - 0.3       # inside the hold plate below


def mim_origin(frame, x_left, y_bottom):
    """Position of a cmim PCell whose Metal5 plate starts at (x_left, y_bottom)."""
    return x_left - frame.left, y_bottom - frame.bottom


def gate_contact(canvas, geometry, x0):
    activ, gate = geometry[0], geometry[1]
    x = x0 + gate.center().x
    y = activ.top + GATE_CONTACT
    width = max(0.30, min(gate.width(), 0.5))
    canvas.rect("GatPoly", x - width / 2, activ.top, x + width / 2, activ.top + GATE_PAD_TOP)
    canvas.cont(x, y, lower="GatPoly")
    return x, y


def riser(canvas, x, y, track):
    canvas.vwire("Metal2", x, min(y, track) - 0.145, max(y, track) + 0.145, 0.2)
    canvas.via2(x, track)


def half(canvas, own_gate, other_gate):
    """One half stage. Its own node is the pump node of that side, own_gate the gate of
    its PMOS switch, other_gate the opposite switch's gate, driven by its Caux and leaker."""
    ends = {own_gate: [], other_gate: []}

    # n-well on OUT with its tap; one pSD over the three PMOS
    canvas.rect("NWell", X_WELL_IN, -0.6, X_WELL_OUT, HP + 0.6)
    canvas.rect("pSD", X_PMOS - 0.18, -0.3, X_LEAKER + WL + 0.18, HP + 0.3)
    tap_top = min(HP, 2.0)
    canvas.rect("Activ", X_NTAP, 0, X_NTAP + NTAP_W, tap_top)
    canvas.rect("Metal1", X_NTAP + 0.1, 0, X_NTAP + NTAP_W - 0.1, tap_top)
    y = 0.25
    while y + 0.25 <= tap_top:
        canvas.square("Cont", X_NTAP + NTAP_W / 2, y, 0.16)
        y += 0.4

    # PMOS switch: left strip OUT (with the tap) up to the hold plate, right strip the node
    canvas.place(pmos, X_PMOS, 0)
    p_left, p_right = X_PMOS + GP[2], X_PMOS + GP[3]
    canvas.rect("Metal1", X_NTAP + 0.1, 0, p_left + 0.08, 0.3)
    canvas.stack(p_left, HP / 2, 1, 5)
    gx, gy = gate_contact(canvas, GP, X_PMOS)
    canvas.via1(gx, gy)
    riser(canvas, gx, gy, TRACK[own_gate])
    ends[own_gate].append(gx)

    # auxiliary diode: left strip and gate the node, right strip own_gate
    canvas.place(diode, X_DIODE, 0)
    d_left, d_right = X_DIODE + GD[2], X_DIODE + GD[3]
    canvas.rect("Metal1", p_right - 0.08, 0, d_left + 0.08, 0.3)
    gx, gy = gate_contact(canvas, GD, X_DIODE)
    canvas.rect("Metal1", d_left - 0.08, gy - 0.15, gx + 0.15, gy + 0.15)
    canvas.rect("Metal1", d_left - 0.08, HD - 0.1, d_left + 0.08, gy + 0.15)
    canvas.via1(d_right, HD / 2)
    riser(canvas, d_right, HD / 2, TRACK[own_gate])
    ends[own_gate].append(d_right)

    # the node: NMOS drain link on Metal3, stacks up to the Caux bottom plate
    canvas.hwire("Metal3", Y_NODE_LINK, X_NMOS + GN[3] - 0.145, X_CAUX + 0.445, 0.2)
    canvas.stack(X_CAUX + 0.3, Y_NODE_LINK, 3, 5)
    canvas.stack(p_right, HP / 2, 1, 3)
    canvas.vwire("Metal3", p_right, HP / 2 - 0.145, Y_NODE_LINK + 0.1, 0.2)

    # leaker: left strip other_gate, gate and right strip the node
    canvas.place(leaker, X_LEAKER, 0)
    l_left, l_right = X_LEAKER + GL[2], X_LEAKER + GL[3]
    gx, gy = gate_contact(canvas, GL, X_LEAKER)
    canvas.rect("Metal1", gx - 0.15, gy - 0.15, l_right + 0.08, gy + 0.15)
    canvas.rect("Metal1", l_right - 0.08, 0.02, l_right + 0.08, gy + 0.15)
    canvas.stack(l_right - 0.5, gy, 1, 5)
    canvas.via1(l_left, 0.15)
    riser(canvas, l_left, 0.15, TRACK[other_gate])
    ends[other_gate].append(l_left)

    # Caux over the n-well: bottom plate the node, top plate other_gate
    ox, oy = mim_origin(CAUX_M5, X_CAUX, Y_CAPS)
    canvas.place(caux, ox, oy)
    tm1_top = oy + CAUX_TM1.top
    canvas.rect("TopMetal1", X_GATE_EXIT - 0.82, tm1_top - 0.5, X_GATE_EXIT + 0.82, Y_GATE_EXIT + 0.82)
    canvas.topvia1(X_GATE_EXIT, Y_GATE_EXIT)
    canvas.via4(X_GATE_EXIT, Y_GATE_EXIT)
    canvas.vwire("Metal4", X_GATE_EXIT, TRACK[other_gate] - 0.2, Y_GATE_EXIT + 0.2, 0.4)
    canvas.via3(X_GATE_EXIT, TRACK[other_gate])
    ends[other_gate].append(X_GATE_EXIT)

    # pump capacitor: top plate joined on TopMetal1 to the Caux bottom plate
    ox, oy = mim_origin(PUMP_M5, X_PUMP, Y_PUMP)
    canvas.place(pump, ox, oy)
    y_bridge = Y_CAPS + CAUX_M5.height() / 2
    canvas.rect("Metal5", X_CAUX + CAUX_M5.width() - 0.1, y_bridge - 0.31, X_BRIDGE + 0.31, y_bridge + 0.31)
    canvas.topvia1(X_BRIDGE, y_bridge)
    canvas.rect("TopMetal1", X_BRIDGE, y_bridge - 0.82, ox + PUMP_TM1.left + 0.5, y_bridge + 0.82)

    # RF: the bottom plate widened into a ledge under the bus
    x_ledge = X_PUMP + PUMP_M5.width()
    canvas.rect("Metal5", x_ledge - 0.1, Y_PUMP, x_ledge + PUMP_LEDGE, Y_PUMP + PUMP_M5.height())
    canvas.rect("TopMetal1", X_BUS - 0.95, Y_PUMP + 0.6, X_BUS + 0.95, Y_PUMP + PUMP_M5.height() - 0.6)
    y = Y_PUMP + 1.6
    while y + 1.55 <= Y_PUMP + PUMP_M5.height():
        canvas.topvia1(X_BUS, y)
        canvas.topvia2(X_BUS, y)
        y += 2.5
    return ends


def draw_stage(cell):
    right, left = Canvas(cell, 1), Canvas(cell, -1)
    ends_b = half(right, "GB", "GA")
    ends_a = half(left, "GA", "GB")
    centre = right

    # switch gate nets cross under the hold capacitor
    for name in ("GA", "GB"):
        xs = [x for x in ends_b[name]] + [-x for x in ends_a[name]]
        centre.hwire("Metal3", TRACK[name], min(xs) - 0.15, max(xs) + 0.15, TRACK_W)

    # NMOS pair: inner strips IN, outer strips the node of their half, gates crossed
    for canvas in (right, left):
        canvas.place(nmos, X_NMOS, 0)
    inner, gate_x, outer = X_NMOS + GN[2], X_NMOS + GN[1].center().x, X_NMOS + GN[3]
    y_gate = HN + GATE_CONTACT
    y_drain = HN - 0.35
    for canvas in (right, left):
        gate_contact(canvas, GN, X_NMOS)
        canvas.via1(outer, y_drain)
    right.vwire("Metal2", outer, y_drain - 0.145, Y_NODE_LINK + 0.145, 0.2)
    right.via2(outer, Y_NODE_LINK)
    left.vwire("Metal3", outer, y_gate, Y_NODE_LINK, 0.29)
    left.square("Metal2", outer, y_drain, 0.2, 0.74)
    # gate of MNA (left) to drain of MNB (right) on Metal2
    left.via1(gate_x, y_gate)
    left.vwire("Metal2", gate_x, y_gate - 0.145, Y_JUMP + 0.1, 0.2)
    centre.hwire("Metal2", Y_JUMP, -gate_x - 0.1, outer + 0.1, 0.2)
    # gate of MNB (right) to drain of MNA (left) on Metal3
    right.via1(gate_x, y_gate)
    right.via2(gate_x, y_gate)
    right.square("Metal2", gate_x, y_gate, 0.2, 0.74)
    centre.hwire("Metal3", y_gate, -outer - 0.145, gate_x + 0.145, 0.29)
    left.via2(outer, y_drain)
    left.vwire("Metal3", outer, y_drain, y_gate, 0.29)

    # source bar between the inner strips; the stage input comes up on Metal3
    centre.rect("Metal1", -inner - 0.08, HN / 2 - 0.15, inner + 0.08, HN / 2 + 0.15)
    centre.stack(0, HN / 2, 1, 3)
    centre.vwire("Metal3", 0, Y_LINK - 0.145, HN / 2, 0.29)
    centre.stack(0, Y_LINK, 3, 5)
    centre.square("Metal5", 0, Y_LINK, 0.62)

    # substrate ring around the NMOS pair
    xi, xo = X_RING_IN, X_RING_OUT
    yb, yt = Y_RING_BOTTOM, Y_RING_TOP
    half_w = RING_W / 2
    for x0, y0, x1, y1 in ((-xo, yb - half_w, xo, yb + half_w), (-xo, yt - half_w, xo, yt + half_w),
                           (-xo, yb - half_w, -xi, yt + half_w), (xi, yb - half_w, xo, yt + half_w)):
        centre.rect("Activ", x0, y0, x1, y1)
        centre.rect("pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    for y in (yb, yt):
        centre.hwire("Metal1", y, -xo + 0.08, xo - 0.08, 0.3)
        n = int((2 * xo - 0.5) / 0.5)
        for i in range(n + 1):
            centre.square("Cont", -xo + 0.25 + i * (2 * xo - 0.5) / n, y, 0.16)
    for x in (-xo + half_w, xo - half_w):
        centre.vwire("Metal1", x, yb - half_w + 0.08, yt + half_w - 0.08, 0.3)
        n = int((yt - yb) / 0.5)
        for i in range(1, n):
            centre.square("Cont", x, yb + i * (yt - yb) / n, 0.16)

    # substrate drops from the VSS spine, below the hold plate
    for canvas in (right, left):
        canvas.stack(xo - 0.5, Y_RING_BOTTOM, 1, 5)
        canvas.topvia1(xo - 0.5, Y_RING_BOTTOM)


def draw_rectifier():
    top = layout.create_cell("rectifier")
    stage = layout.create_cell("cpr_stage")
    draw_stage(stage)
    canvas = Canvas(top)
    pitch = STAGE_PITCH

    for k in range(STAGES):
        top.insert(db.DCellInstArray(stage.cell_index(), db.DTrans(0, k * pitch)))

    # hold capacitors over the NMOS pairs of stages 1 to 5: top plate VSS, bottom plate
    # the stage output, which reaches down to the next stage's input
    for k in range(STAGES - 1):
        ox, oy = mim_origin(HOLD_M5, -HOLD_M5.width() / 2, Y_CAPS)
        canvas.place(hold, ox, oy + k * pitch)

    # VSTORE: a Metal5 strap across the last stage's output stacks
    base = (STAGES - 1) * pitch
    x_out = X_PMOS + GP[2]
    canvas.rect("Metal5", -x_out - 0.3, base + HP / 2 - 1.0, x_out + 0.3, base + HP / 2 + 1.0)
    label(top, "VSTORE", "Metal5", 0, base + HP / 2, 2.0)

    # VSS spine on TopMetal1 through the hold capacitors' top plates; the first stage's
    # input is VSS
    x_drop = X_RING_OUT - 0.5
    y_bottom = Y_LINK - 3.0
    y_top = base + Y_RING_BOTTOM + 0.82
    canvas.rect("TopMetal1", -0.82, y_bottom, 0.82, y_top)
    # the drops' pads fill the gap between hold plates, which leaves no notch
    hold_tm1_bottom = Y_CAPS - HOLD_M5.bottom + HOLD_TM1.bottom
    hold_tm1_top = Y_CAPS - HOLD_M5.bottom + HOLD_TM1.top
    for k in range(STAGES):
        y0 = k * pitch + (Y_RING_BOTTOM - 0.82 if k == 0 else hold_tm1_top - pitch)
        y1 = k * pitch + (hold_tm1_bottom if k < STAGES - 1 else Y_RING_BOTTOM + 0.82)
        canvas.rect("TopMetal1", -x_drop - 0.82, y0, x_drop + 0.82, y1)
    canvas.topvia1(0, Y_LINK)
    canvas.rect("TopMetal1", -1.0, y_bottom, 1.0, y_bottom + 2.0)
    label(top, "VSS", "TopMetal1", 0, y_bottom + 1.0, 2.0)

    # RF buses on TopMetal2 along the pumps' ledges, fed from the bottom end
    y_bus0 = Y_LINK - 3.0
    y_bus1 = base + Y_PUMP + PUMP_M5.height()
    for sx, name in ((-1, "RFP"), (1, "RFN")):
        side = Canvas(top, sx)
        side.rect("TopMetal2", X_BUS - 1.0, y_bus0, X_BUS + 1.0, y_bus1)
        label(top, name, "TopMetal2", sx * X_BUS, y_bus0 + 1.0, 2.0)
    return top


def label(cell, text, layer, x, y, size):
    pin = LAYER.setdefault(layer + ".pin", layout.layer(*PINS[layer]))
    cell.shapes(pin).insert(db.DBox(snap(x - size / 2), snap(y - size / 2),
                                    snap(x + size / 2), snap(y + size / 2)))
    cell.shapes(pin).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


draw_rectifier()
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
