import math
import pathlib
import sys

import gdstk

# DEVICE SIZES (W, L in um)
# Each must equal its device line in cells/, which LVS compares within 1%.
SIZES = {
    "xpul": (0.42, 0.25), "xpur": (0.42, 0.25),
    "xpdl": (0.42, 0.15), "xpdr": (0.42, 0.15),
    "xaxl": (0.42, 0.15), "xaxr": (0.42, 0.15),
    "xrdp": (2.0, 0.18), "xrdn": (0.42, 0.15),
    "xrgn": (0.42, 0.15), "xrgp": (1.0, 0.15),
    "xwal": (1.0, 0.15), "xwar": (1.0, 0.15),
    "xn1pa": (0.42, 0.15), "xn1pb": (0.42, 0.15),
    "xn1na": (0.42, 0.5), "xn1nb": (0.42, 0.15),
    "xa1p": (0.84, 0.15), "xa1n": (0.42, 0.15),
    "xs1p": (1.0, 0.15), "xs1n": (0.42, 0.15),
    "xk1": (0.42, 4.0),
    "xn2pa": (0.42, 0.15), "xn2pb": (0.42, 0.15),
    "xn2na": (0.42, 0.5), "xn2nb": (0.42, 0.15),
    "xa2p": (0.84, 0.15), "xa2n": (0.42, 0.15),
    "xs2p": (1.0, 0.15), "xs2n": (0.42, 0.15),
    "xk2": (0.42, 4.0),
}

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
HVTP = (78, 44)
NPC = (95, 20)
TEXT = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
BOUNDARY = (235, 4)

# RULES WITH MARGIN
CUT = 0.17          # licon and mcon
GATE_CUT = 0.16     # gate edge to contact centre
DIFF_END = 0.145    # contact centre to diffusion end
DIFF_GAP = 0.30
ENDCAP = 0.14
PAD = 0.32          # met1 and met2 landing pads
LINE2 = 0.26        # met2 column lines
LINE3 = 0.34        # met3 row lines
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def box(cell, layer, x, y, width, height):
    x, y = snap(x), snap(y)
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(cell, layer, text, x, y):
    layer = TEXT[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


# CONTACTS AND VIAS
def licon(cell, x, y):
    box(cell, LICON, x, y, CUT, CUT)
    box(cell, LI, x, y, CUT, CUT + 0.18)


def poly_contact(cell, x, y):
    box(cell, POLY, x, y, CUT + 0.16, CUT + 0.1)
    licon(cell, x, y)


def mcon(cell, x, y):
    box(cell, LI, x, y, CUT, CUT + 0.18)
    box(cell, MCON, x, y, CUT, CUT)
    box(cell, MET1, x, y, CUT + 0.12, CUT + 0.06)


def via(cell, x, y):
    box(cell, MET1, x, y, PAD, PAD)
    box(cell, VIA, x, y, 0.15, 0.15)
    box(cell, MET2, x, y, PAD, PAD)


def via2(cell, x, y):
    box(cell, MET2, x, y, PAD, PAD + 0.05)
    box(cell, VIA2, x, y, 0.2, 0.2)
    box(cell, MET3, x, y, LINE3, LINE3)


def li_to_met2(cell, x, y):
    mcon(cell, x, y)
    via(cell, x, y)


def li_line(cell, x0, y0, x1, y1):
    """li path of one contact width between two points on a horizontal or vertical line"""
    half = CUT / 2
    rect(cell, LI, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def contact_rows(bottom, width):
    count = max(1, int((width - 0.12 + CUT) / 0.34 + 1e-6))
    return [bottom + DIFF_END + 0.34 * k for k in range(count)]


# TRANSISTOR ROWS
class Row:
    """A strip of transistors on one diffusion edge, gates vertical.

    `edge` is the diffusion edge shared by every device; `sign` is +1 when the
    devices grow upward from it and -1 when they grow downward."""

    def __init__(self, cell, edge, sign):
        self.cell = cell
        self.edge = edge
        self.sign = sign

    def span(self, width):
        return sorted((self.edge, self.edge + self.sign * width))

    def device(self, name, left, gate, right, left_next=None, right_next=None):
        """one transistor between contacts `left` and `right`; where the device shares a
        contact with a narrower one (`*_next`), its diffusion stops at the contact's edge
        so that the narrower gate's end cap keeps its distance"""
        width, length = SIZES[name]
        y0, y1 = self.span(width)
        direction = 1 if right > left else -1
        ends = []
        for xc, other, away in ((left, left_next, -direction), (right, right_next, direction)):
            trimmed = other is not None and SIZES[other][0] < width
            ends.append(xc + away * (CUT / 2 if trimmed else DIFF_END))
        rect(self.cell, DIFF, ends[0], y0, ends[1], y1)
        rect(self.cell, POLY, gate - length / 2, y0 - ENDCAP, gate + length / 2, y1 + ENDCAP)

    def contact(self, x, width):
        """contacts across a diffusion of `width`; returns the y of the one nearest the edge
        and of the one farthest from it"""
        ys = contact_rows(0, width)
        ys = [self.edge + self.sign * y for y in ys]
        for y in ys:
            licon(self.cell, x, y)
        li_line(self.cell, x, ys[0], x, ys[-1])
        return ys[0], ys[-1]


def step(*names):
    """extra room on each side of a contact shared by devices of unequal width"""
    return 0.03 if len({SIZES[name][0] for name in names}) > 1 else 0.0


def gate_after(x, length, extra=0.0):
    return x + GATE_CUT + extra + length / 2


def contact_after(x, length, extra=0.0):
    return x + length / 2 + GATE_CUT + extra


def widest(*names):
    return max(SIZES[name][0] for name in names)


def longest(*names):
    return max(SIZES[name][1] for name in names)


def narrowest(*names):
    return min(SIZES[name][0] for name in names)


# PAIR OF BITCELLS
VSS_RAIL = (0.14, 0.52)
TAP_Y = 0.33
N_EDGE = 1.0
LOW_Y = 0.775                   # met1 track under the n row
CONTACT_Y = N_EDGE + DIFF_END   # met1 track over the n row contacts


def pair_heights():
    n_top = N_EDGE + widest("xpdl", "xaxl", "xrdn", "xrgn", "xwal")
    pad_a = n_top + 0.3
    pad_b = pad_a + 0.55
    p_edge = pad_b + 0.4
    p_top = p_edge + widest("xpul", "xrdp", "xrgp")
    pad_top = p_top + 0.25
    rail_y = pad_top + 0.5
    well_top = snap(rail_y + 0.205 + 0.18)
    return dict(n_top=n_top, a=pad_a, b=pad_b, p_edge=p_edge, p_top=p_top,
                pad=pad_top, rail=rail_y, well_top=well_top, height=snap(well_top + 0.1))


def bitcell_x():
    """contact and gate centres of one bitcell, left to right"""
    x = {}
    x["X"] = 0.3
    x["g_ax"] = gate_after(x["X"], longest("xaxl"))
    x["Q"] = contact_after(x["g_ax"], longest("xaxl"), step("xaxl", "xpdl"))
    length = longest("xpdl", "xpul")
    x["g_l"] = gate_after(x["Q"], length, step("xaxl", "xpdl"))
    x["VDDM1"] = contact_after(x["g_l"], length)
    x["VDDM2"] = x["VDDM1"] + 2 * DIFF_END + DIFF_GAP
    x["g_r"] = gate_after(x["VDDM2"], length)
    x["VSS"] = (x["g_l"] + x["g_r"]) / 2
    x["QB"] = contact_after(x["g_r"], length, step("xaxr", "xpdr"))
    x["g_axr"] = gate_after(x["QB"], longest("xaxr"), step("xaxr", "xpdr"))
    x["XB"] = contact_after(x["g_axr"], longest("xaxr"))
    x["VSS2"] = x["XB"] + 2 * DIFF_END + DIFF_GAP
    length = longest("xrdn", "xrdp")
    x["g_rd"] = gate_after(x["VSS2"], length)
    extra = max(step("xrdn", "xrgn"), step("xrdp", "xrgp"))
    x["rbi"] = contact_after(x["g_rd"], length, extra)
    length = longest("xrgn", "xrgp")
    x["g_rg"] = gate_after(x["rbi"], length, extra)
    x["rg_pad"] = x["g_rg"] + length / 2 + 0.125
    x["RBL"] = x["rg_pad"] + 0.5
    x["CWL"] = x["g_ax"] - 0.15
    x["right"] = x["RBL"] + DIFF_END
    return {key: snap(value) for key, value in x.items()}


def draw_bitcell(cell, h):
    x = bitcell_x()
    n = Row(cell, N_EDGE, +1)
    p = Row(cell, h["p_edge"], +1)

    # core, both halves mirrored about the VSS contact
    n.device("xaxl", x["X"], x["g_ax"], x["Q"], right_next="xpdl")
    n.device("xpdl", x["Q"], x["g_l"], x["VSS"], left_next="xaxl")
    n.device("xpdr", x["VSS"], x["g_r"], x["QB"], right_next="xaxr")
    n.device("xaxr", x["QB"], x["g_axr"], x["XB"], left_next="xpdr")
    p.device("xpul", x["Q"], x["g_l"], x["VDDM1"])
    p.device("xpur", x["VDDM2"], x["g_r"], x["QB"])

    # read port
    n.device("xrdn", x["VSS2"], x["g_rd"], x["rbi"], right_next="xrgn")
    n.device("xrgn", x["rbi"], x["g_rg"], x["RBL"], left_next="xrdn")
    p.device("xrdp", x["VSS2"], x["g_rd"], x["rbi"], right_next="xrgp")
    p.device("xrgp", x["rbi"], x["g_rg"], x["RBL"], left_next="xrdp")

    # gate columns through the gap, clear of the diffusions where wider than a device's own gate
    def column(key, n_name, bottom_y=None, top_y=None, length=None):
        length = length or SIZES[n_name][1]
        bottom_y = bottom_y or N_EDGE + SIZES[n_name][0] + 0.1
        rect(cell, POLY, x[key] - length / 2, bottom_y, x[key] + length / 2, top_y)

    for key, names in (("g_l", ("xpdl", "xpul")), ("g_r", ("xpdr", "xpur")), ("g_rd", ("xrdn", "xrdp"))):
        column(key, names[0], top_y=h["p_edge"] - 0.1, length=longest(*names))
    for key, name in (("g_ax", "xaxl"), ("g_axr", "xaxr"), ("g_rg", "xrgn")):
        column(key, name, top_y=h["a"])
    column("g_rg", "xrgp", bottom_y=h["b"], top_y=h["p_edge"] - 0.1)

    # gate contacts, each pad pulled toward a contact that does not cross the gap
    pads = {
        "ax": (x["CWL"], h["a"], x["g_ax"]),
        "axr": (x["g_axr"] + 0.15, h["a"], x["g_axr"]),
        "l": (x["g_l"] + 0.25, h["b"], x["g_l"]),
        "r": (x["g_r"] - 0.25, h["a"], x["g_r"]),
        "rd": (x["g_rd"] - 0.25, h["b"], x["g_rd"]),
        "rgn": (x["rg_pad"], h["a"], x["g_rg"]),
        "rgp": (x["rg_pad"], h["b"], x["g_rg"]),
    }
    for px, py, gx in pads.values():
        poly_contact(cell, px, py)
        rect(cell, POLY, min(px, gx), py - 0.135, max(px, gx), py + 0.135)

    # diffusion contacts
    n_width = narrowest("xpdl")
    for key in ("X", "Q", "VSS", "QB", "XB", "VSS2", "rbi", "RBL"):
        n.contact(x[key], n_width)
    p_width = narrowest("xpul")
    for key in ("Q", "VDDM1", "VDDM2", "QB"):
        p.contact(x[key], p_width)
    for key in ("VSS2", "rbi", "RBL"):
        p.contact(x[key], narrowest("xrdp", "xrgp"))
    p_low = h["p_edge"] + DIFF_END
    p_high = h["p_edge"] + DIFF_END + 0.34 * (len(contact_rows(0, narrowest("xrdp", "xrgp"))) - 1)

    # storage nodes across the gap, and the cross-coupling
    for key in ("Q", "QB", "rbi", "RBL"):
        li_line(cell, x[key], CONTACT_Y, x[key], p_low)
    li_line(cell, x["Q"], h["a"], pads["r"][0], h["a"])
    li_line(cell, pads["l"][0], h["b"], x["QB"], h["b"])
    li_line(cell, x["QB"], h["b"], pads["rd"][0], h["b"])

    # supplies and column lines
    li_line(cell, x["VSS"], CONTACT_Y, x["VSS"], TAP_Y)
    li_line(cell, x["VSS2"], CONTACT_Y, x["VSS2"], TAP_Y)
    li_line(cell, x["VSS2"], p_low, x["VSS2"], h["rail"])
    for key in ("VDDM1", "VDDM2", "RBL"):
        li_line(cell, x[key], p_low, x[key], h["pad"])
        li_to_met2(cell, x[key], h["pad"])
        rect(cell, MET2, x[key] - LINE2 / 2, 0, x[key] + LINE2 / 2, h["height"])
    li_line(cell, x["RBL"], p_low, x["RBL"], p_high)

    # column select: both access gates on one met1 strap
    li_to_met2(cell, x["CWL"], h["a"])
    mcon(cell, pads["axr"][0], h["a"])
    rect(cell, MET1, x["CWL"] - PAD / 2, h["a"] - PAD / 2, pads["axr"][0] + PAD / 2, h["a"] + PAD / 2)
    rect(cell, MET2, x["CWL"] - LINE2 / 2, 0, x["CWL"] + LINE2 / 2, h["height"])

    # write nodes: XB on the met1 line over the n row, X down to the line below it
    mcon(cell, x["XB"], CONTACT_Y)
    li_line(cell, x["X"], CONTACT_Y, x["X"], LOW_Y)
    mcon(cell, x["X"], LOW_Y)

    # read word lines up to met3
    for key, track in (("rgn", h["rwl"]), ("rgp", h["rwlb"])):
        px, py, _ = pads[key]
        mcon(cell, px, py)
        via(cell, px, py)
        rect(cell, MET2, px - PAD / 2, min(py, track) - PAD / 2, px + PAD / 2, max(py, track) + PAD / 2)
        via2(cell, px, track)

    # hvt pull-ups
    width = widest("xpul", "xpur")
    rect(cell, HVTP, x["Q"] - DIFF_END - 0.2, h["p_edge"] - 0.2, x["QB"] + DIFF_END + 0.2, h["p_edge"] + width + 0.2)
    return x


def draw_pair():
    h = pair_heights()
    h["rwl"] = snap(h["a"] - 0.45)
    h["rwlb"] = snap(h["b"] + 0.45)
    h["wwl"] = 0.6
    bit = gdstk.Cell("inibit_pair_bit")
    x = draw_bitcell(bit, h)

    # Each cell has its X end toward the write access pair in the middle, which keeps the
    # shared X line short. XB, at the far end of each core, runs over the n row contacts,
    # where its only met1 neighbour is the short X line.
    body = gdstk.Cell("inibit_pair_body")
    cell_width = snap(x["right"] + 0.2)
    wbl = snap(cell_width - x["X"] + DIFF_END + DIFF_GAP + DIFF_END)
    g_wal = snap(gate_after(wbl, longest("xwal")))
    x_mid = snap(contact_after(g_wal, longest("xwal")))
    centre = snap(x_mid + DIFF_END + DIFF_GAP / 2)
    width = 2 * centre
    n = Row(body, N_EDGE, +1)
    n.device("xwal", wbl, g_wal, x_mid)
    n.device("xwar", width - x_mid, width - g_wal, width - wbl)
    length = longest("xwal")
    for gate in (g_wal, width - g_wal):
        rect(body, POLY, gate - length / 2, N_EDGE + narrowest("xwal", "xwar") + 0.1, gate + length / 2, h["a"])
    rect(body, POLY, g_wal - length / 2, h["a"] - 0.135, width - g_wal + length / 2, h["a"] + 0.135)
    poly_contact(body, centre, h["a"])
    li_to_met2(body, centre, h["a"])
    rect(body, MET2, centre - PAD / 2, h["wwl"] - PAD / 2, centre + PAD / 2, h["a"] + PAD / 2)
    via2(body, centre, h["wwl"])

    for xc in (wbl, x_mid, width - x_mid, width - wbl):
        n.contact(xc, narrowest("xwal"))
    li_line(body, x_mid, CONTACT_Y, x_mid, LOW_Y)
    mcon(body, x_mid, LOW_Y)
    mcon(body, width - x_mid, CONTACT_Y)
    for xc in (wbl, width - wbl):
        li_line(body, xc, CONTACT_Y, xc, h["b"])
        li_to_met2(body, xc, h["b"])
        rect(body, MET2, xc - LINE2 / 2, 0, xc + LINE2 / 2, h["height"])

    body.add(gdstk.Reference(bit, origin=(cell_width, 0), rotation=math.pi, x_reflection=True))
    body.add(gdstk.Reference(bit, origin=(width - cell_width, 0)))

    # lines along the pair
    def across(key):
        return cell_width - x[key], width - cell_width + x[key]

    x_ends, xb_ends = across("X"), across("XB")
    rect(body, MET1, x_ends[0] - PAD / 2, LOW_Y - 0.115, x_ends[1] + PAD / 2, LOW_Y + 0.115)
    rect(body, MET1, xb_ends[0] - PAD / 2, CONTACT_Y - 0.115, xb_ends[1] + PAD / 2, CONTACT_Y + 0.115)
    for track in (h["wwl"], h["rwl"], h["rwlb"]):
        rect(body, MET3, 0, track - LINE3 / 2, width, track + LINE3 / 2)
    draw_rails(body, width, h)

    # implants, well and poly contact cut
    rect(body, NSDM, 0, N_EDGE - 0.125, width, h["n_top"] + 0.125)
    rect(body, PSDM, 0, h["p_edge"] - 0.125, width, h["p_top"] + 0.125)
    rect(body, NWELL, 0, h["p_edge"] - 0.18, width, h["well_top"])
    rect(body, NPC, 0, h["a"] - 0.2, width, h["b"] + 0.2)

    cols = dict(WBL=wbl, WBLB=width - wbl)
    for net, key in (("CWL", "CWL"), ("RBL", "RBL"), ("VDDM1_", "VDDM1"), ("VDDM2_", "VDDM2")):
        cols[net + "0"], cols[net + "1"] = across(key)
    return body, width, h, cols


def tap_rail(cell, x0, x1, y, implant, rail):
    """tap strip under a met1 rail of half-height `rail`, contacted every 0.5 um"""
    rect(cell, TAP, x0 + 0.2, y - 0.205, x1 - 0.2, y + 0.205)
    rect(cell, implant, x0, y - 0.33, x1, y + 0.33)
    rect(cell, LI, x0, y - 0.085, x1, y + 0.085)
    count = max(1, int((x1 - x0 - 0.8) / 0.5))
    for k in range(count + 1):
        xc = x0 + 0.4 + k * (x1 - x0 - 0.8) / count
        box(cell, LICON, xc, y, CUT, CUT)
        box(cell, MCON, xc, y, CUT, CUT)
    rect(cell, MET1, x0, y - rail, x1, y + rail)


def draw_rails(cell, width, h):
    """VSS rail and substrate tap at the bottom, VDDA rail and well tap at the top"""
    tap_rail(cell, 0, width, TAP_Y, PSDM, 0.19)
    tap_rail(cell, 0, width, h["rail"], NSDM, 0.17)
    rect(cell, BOUNDARY, 0, 0, width, h["height"])


# DIFFERENTIAL-VDD GENERATOR
def dvdd_tracks():
    """met2 tracks in the frame of the right-hand cell of a pair; CWL and the rails sit on
    the cell's columns, so each generator lies under its own column"""
    _, width, _, cols = draw_pair()
    offset = width / 2
    tracks = dict(CWL=cols["CWL1"] - offset, VDDM1=cols["VDDM1_1"] - offset, VDDM2=cols["VDDM2_1"] - offset)
    tracks["sw1"] = tracks["VDDM2"] + 0.6
    tracks["sw2"] = tracks["sw1"] + 0.5
    tracks["WBLB"] = tracks["sw2"] + 0.6
    tracks["WBL"] = tracks["WBLB"] + 0.6
    return {key: snap(value) for key, value in tracks.items()}


def dvdd_heights(n_names, p_names):
    n_top = 0.5 + widest(*n_names)
    pad_a = n_top + 0.3
    pad_b = pad_a + 0.55
    p_edge = pad_b + 0.4
    p_top = p_edge + widest(*p_names)
    return dict(n_edge=0.5, n_contact=0.5 + DIFF_END, n_top=n_top, a=pad_a, b=pad_b,
                p_edge=p_edge, p_top=p_top, pad=p_top + 0.25, rail=snap(p_top + 0.75))


def split_gate(cell, gate, y_of, h, n_name, p_name, pad_y):
    """gate column through the gap, each half as long as its own device"""
    length = SIZES[n_name][1]
    rect(cell, POLY, gate - length / 2, y_of(h["n_edge"] + SIZES[n_name][0]), gate + length / 2, y_of(pad_y))
    length = SIZES[p_name][1]
    rect(cell, POLY, gate - length / 2, y_of(pad_y), gate + length / 2, y_of(h["p_edge"]))
    poly_contact(cell, gate, y_of(pad_y))


def draw_logic_side(cell, base, sign, side, write_line):
    """NAND of CWL and the opposite write line, then the switch driver"""
    names = {role: f"x{role[0]}{side}{role[1:]}" for role in ("npa", "npb", "nna", "nnb", "ap", "an")}
    # both sides get the same heights, so that they share the VDD rail
    both = [f"x{role[0]}{k}{role[1:]}" for k in (1, 2) for role in ("nna", "nnb", "an", "npa", "npb", "ap")]
    h = dvdd_heights(both[:3] + both[6:9], both[3:6] + both[9:])

    def y_of(value):
        return base + sign * value

    length_a = longest(names["nna"], names["npa"])
    length_b = longest(names["nnb"], names["npb"])
    length_c = longest(names["an"], names["ap"])
    extra_1 = max(step(names["nna"], names["nnb"]), step(names["npa"], names["npb"]))
    extra_2 = max(step(names["nnb"], names["an"]), step(names["npb"], names["ap"]))
    c0 = DV_TRACKS["CWL"] + 0.3
    g1 = snap(gate_after(c0, length_a))
    c1 = snap(contact_after(g1, length_a, extra_1))
    g2 = snap(gate_after(c1, length_b, extra_1))
    c2 = snap(contact_after(g2, length_b, extra_2))
    g3 = snap(gate_after(c2, length_c, extra_2))
    c3 = snap(contact_after(g3, length_c) + 0.2)

    n = Row(cell, y_of(h["n_edge"]), sign)
    p = Row(cell, y_of(h["p_edge"]), sign)
    n.device(names["nna"], c0, g1, c1, right_next=names["nnb"])
    n.device(names["nnb"], c1, g2, c2, names["nna"], names["an"])
    n.device(names["an"], c2, g3, c3, left_next=names["nnb"])
    p.device(names["npa"], c0, g1, c1, right_next=names["npb"])
    p.device(names["npb"], c1, g2, c2, names["npa"], names["ap"])
    p.device(names["ap"], c2, g3, c3, left_next=names["npb"])
    split_gate(cell, g1, y_of, h, names["nna"], names["npa"], h["a"])
    split_gate(cell, g2, y_of, h, names["nnb"], names["npb"], h["a"])
    split_gate(cell, g3, y_of, h, names["an"], names["ap"], h["b"])

    n_low, _ = n.contact(c0, SIZES[names["nna"]][0])
    n.contact(c1, narrowest(names["nna"], names["nnb"]))
    n.contact(c2, narrowest(names["nnb"], names["an"]))
    n.contact(c3, SIZES[names["an"]][0])
    p.contact(c0, SIZES[names["npa"]][0])
    p_low, _ = p.contact(c1, narrowest(names["npa"], names["npb"]))
    p.contact(c2, narrowest(names["npb"], names["ap"]))
    p.contact(c3, SIZES[names["ap"]][0])

    # NAND output to the driver gate, driver output across the gap
    li_line(cell, c0, n_low, c0, y_of(h["b"]))
    li_line(cell, c1, p_low, c1, y_of(h["b"]))
    li_line(cell, c0, y_of(h["b"]), g3, y_of(h["b"]))
    li_line(cell, c3, n_low, c3, p_low)

    # supplies
    li_line(cell, c2, n_low, c2, y_of(0))
    for xc in (c0, c2):
        li_line(cell, xc, p_low, xc, y_of(h["rail"]))

    # inputs and output to their met2 tracks
    strap(cell, g1, DV_TRACKS["CWL"], y_of(h["a"]))
    strap(cell, g2, DV_TRACKS[write_line], y_of(h["a"]))
    strap(cell, c3, DV_TRACKS[f"sw{side}"], y_of(h["b"]))
    rect(cell, NSDM, 0, y_of(h["n_edge"] - 0.125), DV_WIDTH, y_of(h["n_top"] + 0.125))
    rect(cell, PSDM, 0, y_of(h["p_edge"] - 0.125), DV_WIDTH, y_of(h["p_top"] + 0.125))
    rect(cell, NPC, 0, y_of(h["a"] - 0.2), DV_WIDTH, y_of(h["b"] + 0.2))
    return h


def strap(cell, x_from, x_to, y):
    """mcon at x_from, met1 along y, via to the met2 track at x_to"""
    mcon(cell, x_from, y)
    rect(cell, MET1, x_from, y - 0.115, x_to, y + 0.115)
    via(cell, x_to, y)


def draw_keeper(cell, name, x, bottom, sign):
    """pMOS across a vertical strip, so that a longer keeper adds height and not width;
    returns the y of its drain contact, gate pad and source contact"""
    width, length = SIZES[name]
    drain = bottom + DIFF_END
    gate = drain + GATE_CUT + length / 2
    source = gate + length / 2 + GATE_CUT
    rect(cell, DIFF, x - width / 2, bottom, x + width / 2, source + DIFF_END)
    rect(cell, POLY, x - width / 2 - ENDCAP, gate - length / 2, x + width / 2 + ENDCAP, gate + length / 2)
    for y in (drain, source):
        licon(cell, x, y)

    # gate pad beside the strip, at the drain end
    pad_x = x + sign * (width / 2 + KEEPER_PAD)
    pad_y = gate - length / 2 + 0.135
    rect(cell, POLY, x, pad_y - 0.135, pad_x, pad_y + 0.135)
    poly_contact(cell, pad_x, pad_y)
    box(cell, NPC, pad_x, pad_y, 0.4, 0.4)
    return drain, pad_x, pad_y, source


KEEPER_PAD = 0.39       # strip edge to gate pad centre, which keeps the pad's npc clear of the gate
KEEPER_BOTTOM = 0.58    # strip bottom over the VSS rail, whose tap the strip's well clears
KEEPER_WELL = 0.45      # half-width of the well around the strip


def draw_switch_row(cell, base):
    """power switches and keepers of both rails, side 2 mirrored"""
    h = dvdd_heights(["xs1n", "xs2n"], ["xs1p", "xs2p"])
    keeper_top = KEEPER_BOTTOM + 2 * (DIFF_END + GATE_CUT) + longest("xk1", "xk2")
    h["p_top"] = max(h["p_top"], keeper_top)
    h["rail"] = snap(h["p_top"] + 0.75)
    tracks = {}
    for side in (1, 2):
        def x_of(value, side=side):
            return snap(value if side == 1 else DV_WIDTH - value)

        sp, sn, keeper = f"xs{side}p", f"xs{side}n", f"xk{side}"
        length = longest(sp, sn)
        c_a = 0.6
        g_s = gate_after(c_a, length)
        c_m = contact_after(g_s, length)
        # The keeper strip starts beside the switch nMOS, so its well keeps 0.34 um from that diffusion.
        x_k = c_m + DIFF_END + 0.36 + KEEPER_WELL
        if x_k + SIZES[keeper][0] / 2 + KEEPER_PAD + 0.5 > DV_WIDTH / 2:
            sys.exit(f"{keeper}: the switch row no longer fits in half the column pitch")
        n = Row(cell, base + h["n_edge"], +1)
        p = Row(cell, base + h["p_edge"], +1)
        n.device(sn, x_of(c_a), x_of(g_s), x_of(c_m))
        p.device(sp, x_of(c_a), x_of(g_s), x_of(c_m))

        # switch gate: pad pulled toward the rail contact, which does not cross the gap
        pad = x_of(g_s + 0.2)
        length = SIZES[sn][1]
        rect(cell, POLY, x_of(g_s) - length / 2, base + h["n_edge"] + SIZES[sn][0], x_of(g_s) + length / 2, base + h["a"])
        length = SIZES[sp][1]
        rect(cell, POLY, x_of(g_s) - length / 2, base + h["a"], x_of(g_s) + length / 2, base + h["p_edge"])
        poly_contact(cell, pad, base + h["a"])
        rect(cell, POLY, min(pad, x_of(g_s)), base + h["a"] - 0.135, max(pad, x_of(g_s)), base + h["a"] + 0.135)
        strap(cell, pad, DV_TRACKS[f"sw{side}"], base + h["a"])

        # keeper from the VDDM contact up to the VDDA rail, gate down to VSS
        drain, pad_x, pad_y, source = draw_keeper(cell, keeper, x_of(x_k), base + KEEPER_BOTTOM, 1 if side == 1 else -1)
        li_line(cell, pad_x, pad_y, pad_x, base)
        li_line(cell, x_of(x_k), source, x_of(x_k), base + h["rail"])
        rect(cell, NWELL, x_of(x_k) - KEEPER_WELL, base + KEEPER_BOTTOM - 0.18, x_of(x_k) + KEEPER_WELL, base + h["p_edge"])
        width = SIZES[keeper][0] / 2 + 0.125
        rect(cell, PSDM, x_of(x_k) - width, base, x_of(x_k) + width, base + h["p_edge"])

        # implant and npc of the switch nMOS stop short of the keeper
        rect(cell, NSDM, x_of(0), base + h["n_edge"] - 0.125, x_of(c_m + DIFF_END + 0.2), base + h["n_top"] + 0.125)
        rect(cell, NPC, x_of(0), base + h["a"] - 0.2, x_of(c_m + 0.3), base + h["b"] + 0.2)

        n_low, _ = n.contact(x_of(c_a), SIZES[sn][0])
        n.contact(x_of(c_m), SIZES[sn][0])
        p_low, _ = p.contact(x_of(c_a), SIZES[sp][0])
        p.contact(x_of(c_m), SIZES[sp][0])
        li_line(cell, x_of(c_a), n_low, x_of(c_a), base + h["rail"])
        li_line(cell, x_of(c_m), p_low, x_of(c_m), base + h["pad"])
        li_line(cell, x_of(c_m), drain, x_of(x_k), drain)
        li_line(cell, x_of(c_m), n_low, x_of(c_m), drain)

        # rail taps on the VDDM column
        rail = DV_TRACKS[f"VDDM{side}"]
        for y in (base + h["n_contact"], base + h["pad"]):
            mcon(cell, x_of(c_m), y)
            rect(cell, MET1, min(rail, x_of(c_m)) - 0.145, y - 0.115, max(rail, x_of(c_m)) + 0.145, y + 0.115)
            via(cell, rail, y)
        tracks[side] = base + h["n_contact"]
    rect(cell, PSDM, 0, base + h["p_edge"] - 0.125, DV_WIDTH, base + h["p_top"] + 0.125)
    return h, tracks


DV_WIDTH = None
DV_TRACKS = {}


def draw_dvdd(width):
    global DV_WIDTH, DV_TRACKS
    DV_WIDTH = width
    DV_TRACKS = dvdd_tracks()
    cell = gdstk.Cell("inibit_dvdd_body")
    offset = 0.4
    h1 = draw_logic_side(cell, offset, +1, 1, "WBLB")
    middle = offset + 2 * h1["rail"]
    h2 = draw_logic_side(cell, middle, -1, 2, "WBL")
    h3, low = draw_switch_row(cell, middle)
    top_rail = middle + h3["rail"]
    height = snap(top_rail + 0.385)

    tap_rail(cell, 0, width, offset, PSDM, 0.19)
    tap_rail(cell, 0, width, offset + h1["rail"], NSDM, 0.19)
    tap_rail(cell, 0, width, middle, PSDM, 0.19)
    tap_rail(cell, 0, width, top_rail, NSDM, 0.19)
    rect(cell, NWELL, 0, offset + h1["p_edge"] - 0.18, width, middle - h2["p_edge"] + 0.18)
    rect(cell, NWELL, 0, middle + h3["p_edge"] - 0.18, width, height)

    # met2 tracks
    ends = dict(CWL=offset + h1["a"], WBLB=offset + h1["a"], WBL=middle - h2["a"],
                VDDM1=low[1], VDDM2=low[2])
    for net, bottom in ends.items():
        xc = DV_TRACKS[net]
        rect(cell, MET2, xc - LINE2 / 2, bottom, xc + LINE2 / 2, height)
    for side, bottom in ((1, offset + h1["b"]), (2, middle - h2["b"])):
        xc = DV_TRACKS[f"sw{side}"]
        rect(cell, MET2, xc - LINE2 / 2, bottom, xc + LINE2 / 2, middle + h3["a"])
    xc = snap(width - 0.35)
    via(cell, xc, offset)
    via(cell, xc, middle)
    rect(cell, MET2, xc - LINE2 / 2, offset, xc + LINE2 / 2, middle)
    rect(cell, BOUNDARY, 0, 0, width, height)
    rails = dict(VSS=offset, VDD=offset + h1["rail"], VDDA=top_rail)
    return cell, height, rails


def dvdd_top(width):
    body, height, rails = draw_dvdd(width)
    top = gdstk.Cell("inibit_dvdd")
    top.add(gdstk.Reference(body))
    for net in ("CWL", "WBL", "WBLB", "VDDM1", "VDDM2"):
        label(top, MET2, net, DV_TRACKS[net], height - 0.2)
    for net, y in rails.items():
        label(top, MET1, net, 0.4, y)
    return top


def pair_top():
    body, width, h, cols = draw_pair()
    top = gdstk.Cell("inibit_pair")
    top.add(gdstk.Reference(body))
    for name, xc in cols.items():
        label(top, MET2, name, xc, h["height"] / 2)
    label(top, MET3, "WWL", width / 2, h["wwl"])
    label(top, MET3, "RWL", 0.4, h["rwl"])
    label(top, MET3, "RWLB", 0.4, h["rwlb"])
    label(top, MET1, "VSS", 0.4, sum(VSS_RAIL) / 2)
    label(top, MET1, "VDDA", 0.4, h["rail"])
    return top


# TILE: two rows of two pairs, a generator under every column
def tile_top():
    pair, pair_width, h, cols = draw_pair()
    dvdd, dvdd_height, dvdd_rails = draw_dvdd(pair_width / 2)
    top = gdstk.Cell("inibit_tile")

    # write lines cross to both generators of their pair on met1 just above the generators
    track_wbl = dvdd_height + 0.25
    track_wblb = dvdd_height + 0.75
    row_base = snap(dvdd_height + 1.1)
    rows = [row_base, row_base + h["height"]]
    for k in range(2):
        left = k * pair_width
        middle = left + pair_width / 2
        top.add(gdstk.Reference(dvdd, origin=(middle, 0), rotation=math.pi, x_reflection=True))
        top.add(gdstk.Reference(dvdd, origin=(middle, 0)))
        for row in rows:
            top.add(gdstk.Reference(pair, origin=(left, row)))

        for net, track in (("WBL", track_wbl), ("WBLB", track_wblb)):
            ports = (middle - DV_TRACKS[net], middle + DV_TRACKS[net])
            line = left + cols[net]
            rect(top, MET1, ports[0], track - 0.115, ports[1], track + 0.115)
            for xc in ports:
                via(top, xc, track)
                rect(top, MET2, xc - LINE2 / 2, dvdd_height, xc + LINE2 / 2, track)
            via(top, line, track)
            rect(top, MET2, line - LINE2 / 2, track, line + LINE2 / 2, row_base)
        for net in ("CWL0", "CWL1", "VDDM1_0", "VDDM2_0", "VDDM1_1", "VDDM2_1"):
            xc = left + cols[net]
            rect(top, MET2, xc - LINE2 / 2, dvdd_height, xc + LINE2 / 2, row_base)

    # supply spines at the left edge
    width = 2 * pair_width
    spines = dict(VSS=-0.4, VDDA=-1.0)
    rails = dict(VSS=[dvdd_rails["VSS"]] + [row + sum(VSS_RAIL) / 2 for row in rows],
                 VDDA=[dvdd_rails["VDDA"]] + [row + h["rail"] for row in rows])
    for net, xc in spines.items():
        for y in rails[net]:
            rect(top, MET1, -1.35, y - 0.17, 0, y + 0.17)
            via(top, xc, y)
        rect(top, MET2, xc - 0.2, min(rails[net]), xc + 0.2, max(rails[net]))
    rect(top, MET1, -1.35, dvdd_rails["VDD"] - 0.17, 0, dvdd_rails["VDD"] + 0.17)
    rect(top, BOUNDARY, -1.35, 0, width, rows[1] + h["height"])

    # ports
    for k in range(2):
        left = k * pair_width
        middle = rows[0] + h["height"] / 2
        label(top, MET2, f"WBL{k}", left + cols["WBL"], middle)
        label(top, MET2, f"WBLB{k}", left + cols["WBLB"], middle)
        for half in range(2):
            column = 2 * k + half
            for net in ("CWL", "RBL", "VDDM1", "VDDM2"):
                key = f"{net}{half}" if net in ("CWL", "RBL") else f"{net}_{half}"
                label(top, MET2, f"{net}{column}" if net in ("CWL", "RBL") else f"{net}_{column}",
                      left + cols[key], middle)
    for r, row in enumerate(rows):
        for net in ("WWL", "RWL", "RWLB"):
            label(top, MET3, f"{net}{r}", 0.4, row + h[net.lower()])
    label(top, MET2, "VSS", spines["VSS"], rails["VSS"][0])
    label(top, MET2, "VDDA", spines["VDDA"], rails["VDDA"][0])
    label(top, MET1, "VDD", 0.4, dvdd_rails["VDD"])
    return top


def write(cell, path):
    cell.flatten()
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(path)


def main(out):
    out = pathlib.Path(out)
    write(pair_top(), out / "inibit_pair.gds")
    width = draw_pair()[1]
    write(dvdd_top(width / 2), out / "inibit_dvdd.gds")
    write(tile_top(), out / "inibit_tile.gds")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
