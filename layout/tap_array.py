# Maksin tap array on sky130: 33 slices in one row between two dummy columns
import math
import sys

import klayout.db as db

# delay stage (vcdl_stage.sp), um
PS_W, PS_L = 12.0, 0.25  # starving pmos, the slowest part of the stack on ss_cold
NS_W, NS_L = 3.0, 0.25  # starving nmos, the slice has room for 8
PI_W, PI_L = 2.0, 0.15  # inverter pmos
NI_W, NI_L = 1.0, 0.15  # inverter nmos

# tap gate (tap_gate.sp, tap_shaper.sp)
LOGIC_L = 0.15
TAP_P_W, TAP_N_W = 0.84, 0.42  # first inverter, the tap's only load
TAPD_P_W, TAPD_N_W = 2.94, 1.47  # second inverter, 3.5 times the first
SHAPE_P_W, SHAPE_N_W = 1.0, 0.5  # first inverter of same
PASS_P_W, PASS_N_W = 1.2, 0.6  # pass gate of inverse
DRIVE_P_W, DRIVE_N_W = 1.6, 0.64  # output inverters

# tap buffer (tap_buffer.sp)
BUF1_P_W, BUF1_N_W = 0.84, 0.42  # near minimum, every tap carries one
BUF2_P_W, BUF2_N_W = 2.8, 1.0  # drives the detector wire
MIM_SIDE = 1.3  # in place of the output stage: about its gate charge, Miller part included
REF_P_W, REF_N_W = 2.8, 1.0  # ref driver

# unit cell (current_cell.sp)
SW_W, SW_L = 4.0, 0.15  # select switch
SRC_W, SRC_L = 10.0, 1.5  # source, 15 um2 for matching
CAS_W, CAS_L = 4.0, 0.5  # cascode
STEER_W, STEER_L = 2.0, 0.15  # steering pair
DUMMY_W = 1.0  # overlap dummies, half the pair

# Largest finger heights. The kit's models are binned in width, so fingers don't simulate as one
# device: at the line's currents three 2 um fingers of the starving pmos carry 12% to 30% more than
# one 6 um, and two 5 um fingers of the source 8% to 11% less than one 10 um, so both stay whole.
# Two fingers of the stage nmos at w=3 lose 1% to 5%, but four of an 8 um one would lose about 29%:
# at w=8 it is drawn whole (NS_FINGER = 8) or the schematic lists its fingers.
PS_FINGER = 12.0
NS_FINGER = 2.0
SRC_FINGER = 10.0
NMOS_ROOM = NS_FINGER  # room for the stage nmos at w=8

SLICES = 33
PITCH = 13.6
SD = 0.29  # source or drain strip: contact and its clearance to the gates
ENDCAP = 0.13

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
          "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20)}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# rows, from the bottom edge up
OUTN_STRAP = (0.4, 2.4)
OUT_STRAP = (2.9, 4.9)
Y_SHIELD, Y_VBIAS = 5.8, 6.8  # a vss line keeps the out strap from coupling into vbias
Y_CELL = 7.9  # bottom of the unit cell's devices
Y_SW = Y_CELL - 0.5  # the switch's gate contact, below it
CELL_TOP = Y_CELL + max(SRC_FINGER, SW_W, CAS_W, STEER_W)
Y_VCAS = CELL_TOP - CAS_W - 0.5  # the cascode and steering pair hang from the top, near the gates
Y_PTAP = CELL_TOP + 0.505
Y_N = Y_PTAP + 0.505 + NMOS_ROOM + 0.045  # top of the logic nmos
Y_P = Y_N + 3.2  # bottom of the logic pmos
L1, L2, LT, L4, L5 = Y_N + 0.495, Y_N + 1.05, Y_N + 1.6, Y_N + 2.15, Y_P - 0.495  # channel levels
# A vss line runs beside vbn, where the tri rail's shield was. Without it vbn lost a quarter of
# its capacitance to quiet nets, and the switching nodes' share of it moved the stage delays.
Y_VBN_SHIELD = Y_PTAP + 2.1
P_TOP = Y_P + max(PS_FINGER, PI_W, BUF2_P_W, DRIVE_P_W)
Y_NTAP = P_TOP + 0.505
HEIGHT = Y_NTAP + 0.6
Y_TRACK = HEIGHT + 0.6  # ref and fb run along the top edge


def snap(value):
    return round(value / 0.005) * 0.005


def fingers(width, most):
    count = math.ceil(width / most - 1e-9)
    return count, snap(width / count)


class Pen:
    """Draws boxes into one cell, in um."""

    def __init__(self, layout, cell):
        self.layout, self.cell, self.npc = layout, cell, db.Region()

    def box(self, layer, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)
        return box

    def at(self, layer, x, y, width, height):
        return self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def hline(self, layer, x0, x1, y, width):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def vline(self, layer, x, y0, y1, width):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)

    def licons(self, x, y0, y1):
        count = int((y1 - y0 - 0.16 - 0.17) / 0.34 + 1e-6) + 1
        first = (y0 + y1) / 2 - (count - 1) * 0.17
        for n in range(count):
            self.at("licon", x, first + 0.34 * n, 0.17, 0.17)

    def mcon(self, x, y):
        self.at("mcon", x, y, 0.17, 0.17)
        self.at("met1", x, y, 0.26, 0.32)

    def via1(self, x, y):
        self.at("via1", x, y, 0.15, 0.15)
        self.at("met1", x, y, 0.26, 0.32)
        self.at("met2", x, y, 0.26, 0.32)

    def via2(self, x, y):
        self.at("via2", x, y, 0.2, 0.2)
        self.at("met2", x, y, 0.28, 0.37)

    def contact(self, x, y, width=0.27, up=None):
        """Poly contact, up to met1, met2 or met3 when asked."""
        self.at("poly", x, y, max(width, 0.27), 0.33)
        self.at("licon", x, y, 0.17, 0.17)
        self.at("li", x, y, 0.17, 0.35)
        self.npc.insert(db.DBox(x - 0.185, y - 0.185, x + 0.185, y + 0.185).to_itype(0.001))
        if up:
            self.mcon(x, y)
        if up in ("met2", "met3"):
            self.via1(x, y)
        if up == "met3":
            self.via2(x, y)

    def mos(self, x, y, width, lengths, nets):
        """Gates in a row on one diffusion from (x, y), width tall; nets names each strip, None leaves it bare."""
        strips, gates, left = [], [], x
        for n, net in enumerate(nets):
            strips.append(left + SD / 2)
            if net:
                self.licons(left + SD / 2, y, y + width)
                self.box("li", left + SD / 2 - 0.085, y, left + SD / 2 + 0.085, y + width)
            left += SD
            if n < len(lengths):
                gates.append((left, left + lengths[n]))
                self.box("poly", left, y - ENDCAP, left + lengths[n], y + width + ENDCAP)
                left += lengths[n]
        self.box("diff", x, y, left, y + width)
        return strips, gates, left

    def finish(self):
        # Contacts closer than the npc spacing share one opening, the box around them all.
        for group in self.npc.sized(135).each_merged():
            self.cell.shapes(self.layout.layer(*LAYERS["npc"])).insert(group.bbox().enlarged(-135, -135))


def centre(gate):
    return (gate[0] + gate[1]) / 2


def column(pen, gate, y0, y1):
    pen.box("poly", gate[0], y0, gate[1], y1)


def jog(pen, gate, x, y):
    """Poly from a gate column sideways to a contact at (x, y)."""
    pen.box("poly", min(x, gate[0]), y - 0.1, max(x, gate[1]), y + 0.1)


def to_vdd(pen, x, y):
    pen.box("li", x - 0.085, y, x + 0.085, Y_NTAP)


def to_vss(pen, x, y):
    pen.box("li", x - 0.085, Y_PTAP, x + 0.085, y)


def li_bridge(pen, x0, x1, y, height=0.17):
    pen.box("li", x0 - 0.085, y - height / 2, x1 + 0.085, y + height / 2)


def rails(pen, end=False):
    """Taps, supply rails, wells and implants of one column of the row; at an end the taps stay inside the well."""
    inset = 0.3 if end else 0
    x_taps = [x for x in (0.25 + 0.5 * n for n in range(int(PITCH / 0.5))) if inset + 0.2 <= x <= PITCH - inset - 0.2]
    for y, implant in ((Y_NTAP, "nsdm"), (Y_PTAP, "psdm")):
        pen.box("tap", inset, y - 0.205, PITCH - inset, y + 0.205)
        pen.box(implant, 0, y - 0.33, PITCH, y + 0.33)
        pen.box("li", 0, y - 0.17, PITCH, y + 0.17)
        pen.box("met1", 0, y - 0.24, PITCH, y + 0.24)
        for x in x_taps:
            pen.at("licon", x, y, 0.17, 0.17)
            pen.at("mcon", x, y, 0.17, 0.17)
    pen.box("nwell", 0, Y_P - 0.18, PITCH, Y_NTAP + 0.385)
    pen.box("psdm", 0, Y_P - 0.125, PITCH, P_TOP + 0.125)
    pen.box("nsdm", 0, Y_N - NMOS_ROOM - 0.125, PITCH, Y_N + 0.125)
    pen.box("nsdm", 0, Y_CELL - 0.125, PITCH, CELL_TOP + 0.125)

    # rail ties up to met3
    for x in (3.0, 8.5):
        pen.via1(x, Y_NTAP)
        pen.via2(x, Y_NTAP)
    for x in (3.0, 5.0):
        pen.via1(x, Y_PTAP)
        pen.via2(x, Y_PTAP)
    pen.vline("met2", 3.0, Y_PTAP, Y_VBN_SHIELD, 0.2)
    pen.via2(3.0, Y_VBN_SHIELD)


# columns of the slice, from its left edge
X_IN = 3.285  # the stage's input
X_BIAS = 2.0  # vbp and vbn drop to their gates
X_BUF1, X_BUF2 = 4.235, 5.235
X_BUF = X_BUF2 + 2 * SD + LOGIC_L - SD / 2  # buffer output, up to the top edge
X_TAPB, X_TAPD = 6.27, 7.27
X_SHAPE, X_SAME, X_PASS, X_INVERSE = 8.31, 9.31, 10.31, 11.31
X_SAME_DROP = X_SAME + 2 * SD + LOGIC_L - SD / 2  # the shaper's outputs down to the steering pair
X_INVERSE_DROP = X_INVERSE + 2 * SD + LOGIC_L - SD / 2
X_SEL = 12.455  # sel, up from the bottom edge to the switch's gate
X_SOURCE = 5.28
X_STEER = X_PASS  # steering pair between the two drops
X_OFF_DUMMY = X_STEER - 1.1  # outn's dummy, left of the pair
X_ON_DUMMY = X_STEER + 3 * SD + 2 * STEER_L + 0.3  # out's dummy, right of it
X_SWITCH = X_ON_DUMMY + 0.35  # its vss strip rises past that dummy
X_OUTN, X_OUT = 8.95, 9.45  # the steering pair's wires down to the straps
X_SHIELD = 5.0  # ties the shield line to the vss rail
Y_TAPD = Y_P + 0.3  # tapd along the pmos, to the shaper


def stage(pen):
    """Starved inverter; its input wire starts at the left edge, its tap wire ends at the right edge."""
    pi_left = X_IN - PI_L / 2 - SD
    strips, _, _ = pen.mos(pi_left, Y_P, PI_W, [PI_L], ["psn", "tap"])
    psn, x_tap = [strips[0]], strips[1]
    count, finger = fingers(PS_W, PS_FINGER)
    width = (count + 1) * SD + count * PS_L
    nets = ["psn" if (count - n) % 2 == 0 else "vdd" for n in range(count + 1)]
    strips, gates, _ = pen.mos(pi_left - 0.27 - width, Y_P, finger, [PS_L] * count, nets)
    for strip, net in zip(strips, nets):
        if net == "vdd":
            to_vdd(pen, strip, Y_P + finger)
        else:
            psn.append(strip)
    for strip in psn:
        pen.mcon(strip, Y_P + PI_W / 2)
    pen.hline("met1", min(psn) - 0.13, max(psn) + 0.13, Y_P + PI_W / 2, 0.23)
    pen.box("poly", min(gates[0][0], X_BIAS - 0.135), Y_P - 0.33, gates[-1][1], Y_P - 0.13)
    pen.contact(X_BIAS, L5, up="met3")

    # nmos: starving fingers, then the inverter under its pmos
    ni_left = X_IN - NI_L / 2 - SD
    strips, gates, _ = pen.mos(ni_left, Y_N - NI_W, NI_W, [NI_L], ["nsn", "tap"])
    nsn, x_tap_n = [strips[0]], strips[1]
    count, finger = fingers(NS_W, NS_FINGER)
    width = (count + 1) * SD + count * NS_L
    x = ni_left - 0.27 - width
    assert x + PITCH - (X_INVERSE + 2 * SD + LOGIC_L) > 0.269, "the starving nmos outgrows its room"
    nets = ["nsn" if n % 2 == 0 else "vss" for n in range(count + 1)]
    strips, gates, _ = pen.mos(x, Y_N - finger, finger, [NS_L] * count, nets)
    for strip, net in zip(strips, nets):
        if net == "vss":
            to_vss(pen, strip, Y_N - finger)
        else:
            nsn.append(strip)
    for strip in nsn:
        pen.mcon(strip, Y_N - NI_W / 2)
    pen.hline("met1", min(nsn) - 0.13, max(nsn) + 0.13, Y_N - NI_W / 2, 0.23)
    pen.box("poly", min(gates[0][0], X_BIAS - 0.135), Y_N + 0.13, gates[-1][1], Y_N + 0.33)
    pen.contact(X_BIAS, L1, up="met3")

    # input column and its contact left of it, output down to the tap wire
    column(pen, (X_IN - PI_L / 2, X_IN + PI_L / 2), Y_N, Y_P)
    jog(pen, (X_IN - PI_L / 2, X_IN + PI_L / 2), 2.85, LT)
    pen.contact(2.85, LT, up="met1")
    pen.hline("met1", 0, 2.85 + 0.13, LT, 0.23)
    pen.box("li", x_tap - 0.085, Y_N + 0.3, x_tap + 0.085, Y_P)
    pen.box("li", x_tap_n - 0.085, Y_N - NI_W, x_tap_n + 0.085, Y_N + 0.47)
    li_bridge(pen, x_tap, x_tap_n, Y_N + 0.385)
    pen.mcon(x_tap, LT)
    pen.hline("met1", x_tap - 0.13, PITCH, LT, 0.23)


def inverter(pen, x, p_width, n_width, supply_left):
    """One gate column with its pmos above and nmos below the channel; returns its output strip and gate."""
    nets = ["s", "o"] if supply_left else ["o", "s"]
    strips, gates, _ = pen.mos(x, Y_P, p_width, [LOGIC_L], nets)
    pen.mos(x, Y_N - n_width, n_width, [LOGIC_L], nets)
    supply = strips[nets.index("s")]
    to_vdd(pen, supply, Y_P + p_width)
    to_vss(pen, supply, Y_N - n_width)
    column(pen, gates[0], Y_N, Y_P)
    output = strips[nets.index("o")]
    return output, gates[0]


def buffer(pen, drives):
    """Tap buffer: a light input stage, then the driver of the detector wire or a MIM load on b1."""
    b1, gate = inverter(pen, X_BUF1, BUF1_P_W, BUF1_N_W, True)
    jog(pen, gate, X_BUF1 - 0.085, LT)
    pen.contact(X_BUF1 - 0.085, LT, up="met1")
    pen.box("li", b1 - 0.085, Y_N - BUF1_N_W, b1 + 0.085, Y_P)
    if not drives:
        # The output stage's gate wiring stays without its diffusions, so b1 couples to the
        # tap as in a buffer: without it the tap lost 0.13 fF of Miller-doubled coupling.
        column(pen, (X_BUF2 + SD, X_BUF2 + SD + LOGIC_L), Y_N, Y_P)
        jog(pen, (X_BUF2 + SD, X_BUF2 + SD + LOGIC_L), X_BUF2 - 0.085, LT)
        pen.contact(X_BUF2 - 0.085, LT)
        li_bridge(pen, b1, X_BUF2 - 0.085, LT, 0.35)
        mim_load(pen, b1)
        return
    out, gate = inverter(pen, X_BUF2, BUF2_P_W, BUF2_N_W, True)
    jog(pen, gate, X_BUF2 - 0.085, LT)
    pen.contact(X_BUF2 - 0.085, LT)
    li_bridge(pen, b1, X_BUF2 - 0.085, LT, 0.35)
    pen.box("li", out - 0.085, Y_N - BUF2_N_W, out + 0.085, Y_P)
    pen.mcon(out, L4)
    pen.via1(out, L4)
    pen.vline("met2", out, L4, HEIGHT, 0.2)


def mim_load(pen, b1):
    """MIM from b1 to vdd above the input stage's pmos, where nothing crosses it.

    Its plate hangs from the vdd rail, and the capm keeps 1.34 um from every other met3
    (capm.11), so b1 climbs to met3 just above the vbp rail and reaches the capm on met4.
    """
    y_stack = Y_P + BUF1_P_W / 2
    x_via3 = b1 + 0.48
    pen.mcon(b1, y_stack)
    pen.via1(b1, y_stack)
    pen.via2(b1, y_stack)
    pen.box("met3", b1 - 0.165, y_stack - 0.165, x_via3 + 0.19, y_stack + 0.165)
    pen.at("via3", x_via3, y_stack, 0.2, 0.2)
    assert y_stack - 0.165 - (L5 + 0.2) >= 0.3, "b1's met3 meets the vbp rail"

    left, bottom = b1 - 0.07, y_stack + 0.165 + 1.4
    cap = pen.box("capm", left, bottom, left + MIM_SIDE, bottom + MIM_SIDE)
    pen.box("met3", cap.left - 0.14, cap.bottom - 0.14, cap.right + 0.14, Y_NTAP)
    middle_x, middle_y = (cap.left + cap.right) / 2, (cap.bottom + cap.top) / 2
    for dx in (-0.2, 0.2):
        for dy in (-0.2, 0.2):
            pen.at("via3", middle_x + dx, middle_y + dy, 0.2, 0.2)
    pen.box("met4", middle_x - 0.4, middle_y - 0.4, middle_x + 0.4, middle_y + 0.4)
    pen.box("met4", x_via3 - 0.17, y_stack - 0.17, x_via3 + 0.17, middle_y)


def follower(pen, x, p_width, n_width, source):
    """Inverter fed by li from the output strip at its left; returns its output strip."""
    out, gate = inverter(pen, x, p_width, n_width, True)
    jog(pen, gate, x - 0.085, LT)
    pen.contact(x - 0.085, LT)
    li_bridge(pen, source, x - 0.085, LT, 0.35)
    pen.box("li", out - 0.085, Y_N - n_width, out + 0.085, Y_P)
    return out


def tap_gate(pen):
    """Two inverters from the tap and the shaper; drops to the unit cell."""
    # tap inverters; tapd runs on met1 to the shaper
    tapb, gate = inverter(pen, X_TAPB, TAP_P_W, TAP_N_W, True)
    jog(pen, gate, X_TAPB - 0.085, LT)
    pen.contact(X_TAPB - 0.085, LT, up="met1")
    pen.box("li", tapb - 0.085, Y_N - TAP_N_W, tapb + 0.085, Y_P)
    tapd = follower(pen, X_TAPD, TAPD_P_W, TAPD_N_W, tapb)
    pen.mcon(tapd, Y_TAPD)

    # shaper: two inverters give same
    a, gate = inverter(pen, X_SHAPE, SHAPE_P_W, SHAPE_N_W, True)
    pen.box("li", a - 0.085, Y_N - SHAPE_N_W, a + 0.085, Y_P)
    jog(pen, gate, X_SHAPE - 0.085, L5)
    pen.contact(X_SHAPE - 0.085, L5, up="met1")
    pen.vline("met1", X_SHAPE - 0.085, L5, Y_TAPD, 0.23)
    same = follower(pen, X_SAME, DRIVE_P_W, DRIVE_N_W, a)

    # pass gate and one inverter give inverse
    strips, (p_gate,), _ = pen.mos(X_PASS, Y_P, PASS_P_W, [LOGIC_L], ["tapd", "b"])
    _, (n_gate,), _ = pen.mos(X_PASS, Y_N - PASS_N_W, PASS_N_W, [LOGIC_L], ["tapd", "b"])
    pass_in, b = strips
    for strip in (pass_in, b):
        pen.box("li", strip - 0.085, Y_N - PASS_N_W, strip + 0.085, Y_P)
    pen.mcon(pass_in, Y_TAPD)
    pen.hline("met1", tapd - 0.13, pass_in + 0.13, Y_TAPD, 0.32)
    inverse = follower(pen, X_INVERSE, DRIVE_P_W, DRIVE_N_W, b)

    # The pass gate's two gates part in the channel and step right past b, pmos to vss and nmos to vdd.
    tie = b + 0.345
    column(pen, p_gate, L5, Y_P)
    jog(pen, p_gate, tie, L5)
    pen.contact(tie, L5, up="met2")
    pen.vline("met2", tie, Y_PTAP, L5, 0.2)
    pen.via1(tie, Y_PTAP)
    column(pen, n_gate, Y_N, L1)
    jog(pen, n_gate, tie, L1)
    pen.contact(tie, L1, up="met1")
    pen.hline("met1", centre(n_gate), tie, L1, 0.23)
    pen.via1(centre(n_gate), L1)
    pen.vline("met2", centre(n_gate), L1, Y_NTAP, 0.2)
    pen.via1(centre(n_gate), Y_NTAP)

    # same and inverse down to the unit cell
    for x in (same, inverse):
        pen.mcon(x, L4)
        pen.via1(x, L4)

    # sel up from the bottom edge; the top cell ties the last slice's to the shield line
    pen.vline("met2", X_SEL, 0, Y_SW, 0.2)


def source_and_switch(pen):
    """Source and select switch, joined by s1; returns the source's drain strips, its right edge and the switch's gate."""
    count, finger = fingers(SRC_W, SRC_FINGER)
    nets = ["drain" if n % 2 == 0 else "s1" for n in range(count + 1)]
    src, src_gates, right = pen.mos(X_SOURCE, Y_CELL, finger, [SRC_L] * count, nets)
    sw, (sw_gate,), _ = pen.mos(X_SWITCH, Y_CELL, SW_W, [SW_L], ["s1", "vss"])
    to_vss(pen, sw[1], Y_CELL + SW_W)
    s1 = [strip for strip, net in zip(src, nets) if net == "s1"] + [sw[0]]
    for strip in s1:
        pen.mcon(strip, Y_CELL + 3.5)
    pen.hline("met1", min(s1) - 0.13, max(s1) + 0.13, Y_CELL + 3.5, 0.23)

    # source gate up from the vbias rail, switch gate to a contact below it
    pen.box("poly", src_gates[0][0], Y_CELL - 0.33, src_gates[-1][1], Y_CELL - 0.13)
    riser = centre(src_gates[0])
    column(pen, (riser - 0.075, riser + 0.075), Y_VBIAS, Y_CELL - 0.13)
    pen.contact(riser, Y_VBIAS, up="met3")
    column(pen, sw_gate, Y_SW, Y_CELL)
    jog(pen, sw_gate, X_SEL, Y_SW)
    pen.contact(X_SEL, Y_SW, up="met2")
    drains = [strip for strip, net in zip(src, nets) if net == "drain"]
    return drains, right, riser


def unit_cell(pen, odd):
    """Source, cascode, steering pair and its dummies, and switch; on and onb arrive on met2 from the gate above."""
    gap = 0.4
    drains, right, _ = source_and_switch(pen)
    cas, cas_gates, right = pen.mos(right + gap, CELL_TOP - CAS_W, CAS_W, [CAS_L], ["s2", "s3"])
    assert right + 0.27 <= X_STEER, "the source and cascode reach into the steering pair"
    y_steer = CELL_TOP - STEER_W
    steer, gates, _ = pen.mos(X_STEER, y_steer, STEER_W, [STEER_L] * 2, ["outn", "s3", "out"])
    off_gate, on_gate = gates

    # inner nodes on met1 across the devices
    for y, strips in ((CELL_TOP - 3.0, drains + [cas[0]]), (y_steer + 0.4, [cas[1], steer[1]])):
        for strip in strips:
            pen.mcon(strip, y)
        pen.hline("met1", min(strips) - 0.13, max(strips) + 0.13, y, 0.23)

    # overlap dummies, outn's left of the pair and out's right
    off_dummy, (off_dummy_gate,), _ = pen.mos(X_OFF_DUMMY, CELL_TOP - DUMMY_W, DUMMY_W, [STEER_L], ["outn", "outn"])
    on_dummy, (on_dummy_gate,), _ = pen.mos(X_ON_DUMMY, y_steer + 0.5, DUMMY_W, [STEER_L], ["out", "out"])
    sw_vss = X_SWITCH + 2 * SD + SW_L - SD / 2
    assert sw_vss - max(on_dummy) > 0.339, "the switch's vss strip meets out's dummy"

    # outn and out step left, then down to their straps
    for strips, x, y, strap in ((off_dummy + [steer[0]], X_OUTN, y_steer + 1.6, OUTN_STRAP),
                                ([steer[2]] + on_dummy, X_OUT, y_steer + 1.0, OUT_STRAP)):
        for strip in strips:
            pen.mcon(strip, y)
        pen.hline("met1", x, max(strips), y, 0.23)
        pen.via1(x, y)
        pen.vline("met2", x, sum(strap) / 2, y, 0.2)
        pen.via2(x, sum(strap) / 2)

    # steering and dummy gates below the pair: on near, onb far
    near, far = y_steer - 0.5, y_steer - 1.05
    assert far > Y_CELL + 4.2, "the steering gates need room above the source's inner wire"
    for gate, y, top in ((off_gate, far, y_steer), (on_gate, near, y_steer),
                         (off_dummy_gate, near, CELL_TOP - DUMMY_W), (on_dummy_gate, far, y_steer + 0.5)):
        column(pen, gate, y, top)
        pen.contact(centre(gate), y, up="met1")

    # We draw the gate lines as tall as the contacts' pads: a dummy's contact sits close enough to
    # a drop's via to leave a met1 notch between the two pads.
    onb_drop, on_drop = (X_SAME_DROP, X_INVERSE_DROP) if odd else (X_INVERSE_DROP, X_SAME_DROP)
    for drop, gates, y in ((onb_drop, (off_gate, on_dummy_gate), far), (on_drop, (on_gate, off_dummy_gate), near)):
        ends = [drop] + [centre(gate) for gate in gates]
        pen.hline("met1", min(ends), max(ends), y, 0.32)
        pen.via1(drop, y)
        pen.vline("met2", drop, y, L4, 0.2)

    # cascode gate from its met3 rail; the shield line to vss
    gate = cas_gates[0]
    column(pen, gate, Y_VCAS, CELL_TOP - CAS_W)
    pen.contact(centre(gate), Y_VCAS, width=CAS_L, up="met3")
    pen.via2(X_SHIELD, Y_SHIELD)
    pen.vline("met2", X_SHIELD, Y_SHIELD, Y_PTAP, 0.2)


def cell_reference(pen):
    """Reference diode of the unit sources: their switch and source where a cell has them, switch on, drain to vbias."""
    drains, _, riser = source_and_switch(pen)
    for strip in drains:
        pen.mcon(strip, Y_CELL + 0.2)
        pen.vline("met1", strip, Y_VBIAS, Y_CELL + 0.2, 0.23)
    pen.hline("met1", min(drains), riser, Y_VBIAS, 0.23)
    pen.vline("met2", X_SEL, Y_SW, Y_NTAP, 0.2)
    pen.via1(X_SEL, Y_NTAP)


def ref_driver(pen):
    """Inverter from slice 0's buffer to ref, where a slice has its buffer's output stage; the top cell brings b0 in at L2."""
    out, gate = inverter(pen, X_BUF2, REF_P_W, REF_N_W, True)
    jog(pen, gate, X_BUF2 - 0.085, L2)
    pen.contact(X_BUF2 - 0.085, L2, up="met1")
    pen.box("li", out - 0.085, Y_N - REF_N_W, out + 0.085, Y_P)
    pen.mcon(out, L4)
    pen.via1(out, L4)
    pen.vline("met2", out, L4, HEIGHT, 0.2)


def slice_cell(layout, name, odd, drives=False):
    cell = layout.create_cell(name)
    pen = Pen(layout, cell)
    rails(pen)
    stage(pen)
    buffer(pen, drives)
    tap_gate(pen)
    unit_cell(pen, odd)
    pen.finish()
    return cell


def dummy_cell(layout, name, front):
    cell = layout.create_cell(name)
    pen = Pen(layout, cell)
    rails(pen, end=True)
    stage(pen)
    cell_reference(pen)
    if front:
        ref_driver(pen)
    pen.finish()
    return cell


def label(layout, cell, layer, text, x, y):
    cell.shapes(layout.layer(*TEXT[layer])).insert(db.DText(text, db.DTrans(x, y)))


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tap_array")
    even, odd = slice_cell(layout, "tap_slice_even", False), slice_cell(layout, "tap_slice_odd", True)
    detector = slice_cell(layout, "tap_slice_detector", False, drives=True)
    front, end = dummy_cell(layout, "tap_array_front", True), dummy_cell(layout, "tap_array_end", False)

    # one row, all in one orientation
    origins = [PITCH * (k + 1) for k in range(SLICES)]
    top.insert(db.DCellInstArray(front.cell_index(), db.DTrans(0, 0)))
    for k, x in enumerate(origins):
        cell = detector if k in (0, SLICES - 1) else odd if k % 2 else even
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, 0)))
    top.insert(db.DCellInstArray(end.cell_index(), db.DTrans(PITCH * (SLICES + 1), 0)))
    pen = Pen(layout, top)
    width = PITCH * (SLICES + 2)

    # rails along the array, fed from both ends
    rails_at = {"vdd": (Y_NTAP, 0.8), "vbp": (L5, 0.4), "vbn": (L1, 0.4),
                "vss": (Y_PTAP, 0.8), "vcas": (Y_VCAS, 0.4), "vbias": (Y_VBIAS, 0.4)}
    for name, (y, size) in rails_at.items():
        pen.hline("met3", 0, width, y, size)
        label(layout, top, "met3", name, 0.5, y)
        label(layout, top, "met3", name, width - 0.5, y)
    for name, strap in (("out", OUT_STRAP), ("outn", OUTN_STRAP)):
        pen.box("met3", 0, strap[0], width, strap[1])
        label(layout, top, "met3", name, 0.5, sum(strap) / 2)
    pen.hline("met3", 0, width, Y_SHIELD, 0.4)
    pen.hline("met3", 0, width, Y_VBN_SHIELD, 0.4)

    # sel to each slice; the last slice's is tied to vss
    for k, x in enumerate(origins[:-1]):
        label(layout, top, "met2", f"sel{k}", x + X_SEL, 0.2)
    pen.via2(origins[-1] + X_SEL, Y_SHIELD)

    # b0 from slice 0's buffer to the ref driver in the front dummy
    pen.hline("met1", X_BUF2 - 0.085, origins[0] + X_BUF, L2, 0.23)
    pen.mcon(origins[0] + X_BUF, L2)

    # ref and fb: equal wires from the ref driver and slice 32's buffer to the middle of the top edge
    ref, fb = X_BUF, origins[-1] + X_BUF
    middle = (ref + fb) / 2
    for x, end in ((ref, middle - 0.5), (fb, middle + 0.5)):
        pen.vline("met2", x, HEIGHT - 0.2, Y_TRACK + 0.2, 0.2)
        pen.via2(x, Y_TRACK)
        pen.hline("met3", min(x, end) - 0.2, max(x, end) + 0.2, Y_TRACK, 0.4)
        pen.vline("met3", end, Y_TRACK, Y_TRACK + 1.0, 0.4)
    label(layout, top, "met3", "ref", middle - 0.5, Y_TRACK + 0.9)
    label(layout, top, "met3", "fb", middle + 0.5, Y_TRACK + 0.9)

    # input and taps
    label(layout, top, "met1", "clk0", 0.3, LT)
    for k, x in enumerate(origins):
        label(layout, top, "met1", f"tap{k}", x + PITCH - 0.4, LT)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
