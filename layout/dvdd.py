import sys
from pathlib import Path

import gdstk

from draw import (BOUNDARY, CUT, ENDCAP, GATE_CUT, MET1, MET2, NPC, NSDM, NWELL, POLY, PSDM, TAP, VIA, Strip,
                  box, label, licon, li_line, mcon, met1_line, poly_pad, poly_run, rect, snap, via, write)

# DEVICE SIZES (W, L in um), as in cells/inibit_dvdd.spice
SIZES = {}
for side in (1, 2):
    SIZES.update({
        f"xn{side}pa": (0.42, 0.15), f"xn{side}pb": (0.42, 0.15),
        f"xn{side}na": (0.42, 0.5), f"xn{side}nb": (0.42, 0.15),
        f"xa{side}p": (0.84, 0.15), f"xa{side}n": (0.42, 0.15),
        f"xs{side}p": (1.0, 0.15), f"xs{side}n": (0.42, 0.15),
        f"xk{side}": (0.42, 4.0),
    })

# One generator sits under each column of the pair, so it is half the pair wide. Its met2 ports sit
# under the pair's left column; the right column's generator is the mirror image.
WIDTH = 5.15
COLUMNS = dict(WBLB=1.75, CWL=2.70, VDDM2=3.44, VDDM1=3.90)
WBL_EDGE = 0.28          # WBL is a met2 strip at the right edge, which the mirrored neighbour widens
VSS_COLUMN = 1.05
LINE2 = 0.14
RAIL = 0.17
END = 0.145
SPACE = 0.27
EDGE_CONTACT = 0.18      # rail mcons keep 0.19 um from their mirror images across the box edge

# HEIGHTS, bottom to top
# The VDDA well holds the keepers and the switch pMOS, the VDD well the logic's pMOS. The switch nMOS
# sits in the 1.27 um between the two wells.
KEEPER_A = 0.32
KEEPER_B = KEEPER_A + 0.42 + SPACE
SWITCH_P = KEEPER_B + 0.42 + 0.49           # the switch gates end clear of the keepers' gate
VDDA_WELL = SWITCH_P + 1.0 + 0.18
SWITCH_N = VDDA_WELL + 0.34
VDD_WELL = VDDA_WELL + 1.27
SWITCH_PAD = SWITCH_N + 0.42 + 0.295    # switch gate pads and the VDD rail
P_EDGE = max(VDD_WELL + 0.18, SWITCH_PAD + 0.165 + 0.21 + ENDCAP)
P_TOP = P_EDGE + 0.84
PAD_A = P_TOP + 0.32                    # driver gate pads and the NAND outputs on li
PAD_B = PAD_A + 0.5                     # input gate pads
N_EDGE = PAD_B + 0.33
CWL_Y = N_EDGE + 0.21                   # n row contacts and the CWL met1 track
HEIGHT = snap(CWL_Y + 0.6)
TAP_Y = VDDA_WELL + 0.4


def implant(cell, layer, strip, bottom, top):
    rect(cell, layer, strip.left - 0.125, bottom - 0.125, strip.right + 0.125, top + 0.125)


def tap(cell, layer, x, y, width=0.25, height=0.42, left=None, right=None):
    """tap with its licon; the implant reaches out to `left` or `right` where given"""
    rect(cell, TAP, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    x0 = x - width / 2 - 0.125 if left is None else left
    x1 = x + width / 2 + 0.125 if right is None else right
    rect(cell, layer, x0, y - height / 2 - 0.125, x1, y + height / 2 + 0.125)
    licon(cell, x, y)


def via_to_edge(cell, x, y):
    """via whose landings run out to the right edge, where they merge with the mirror image's"""
    rect(cell, MET1, x - 0.13, y - 0.16, WIDTH, y + 0.16)
    rect(cell, MET2, x - 0.13, y - 0.16, WIDTH, y + 0.16)
    box(cell, VIA, x, y, 0.15, 0.15)


# LOGIC SIDE
def draw_side(cell, side, place):
    """NAND of CWL and one write line, then the switch driver. The side is drawn as the left one and
    moved through `place`; returns the x of its nets."""
    s = SIZES
    body = gdstk.Cell("side")
    n_items = ["nb", f"xn{side}na", "n", f"xn{side}nb", "VSS", f"xa{side}n", "sw"]
    p_items = ["VDD", f"xn{side}pa", "nb", f"xn{side}pb", "VDD", f"xa{side}p", "sw"]

    # strips
    # The p strip steps at the wider driver pMOS, so the n strip's VSS contact takes the same room and
    # the p strip's NAND output takes up the long nMOS gate; every gate then crosses both rows. The
    # driver output steps out 0.01 um so its li clears the driver's gate pad.
    n = Strip(body, s, n_items, 0.28, N_EDGE, +1, wide={4: 2 * Strip.STEP, 6: 0.02}, end=END)
    shift = n.gates[f"xn{side}na"] - GATE_CUT - s[f"xn{side}pa"][1] / 2
    extra = n.gates[f"xn{side}nb"] - Strip(None, s, p_items, shift, P_EDGE, +1).gates[f"xn{side}pb"]
    p = Strip(body, s, p_items, shift, P_EDGE, +1, wide={2: extra, 6: 0.02}, end=END)
    for a, b in zip(n_items[1::2], p_items[1::2]):
        assert abs(n.gates[a] - p.gates[b]) < 1e-6, (a, b)
    n.draw()
    p.draw()
    for index in range(0, 7, 2):
        n.contact(index, rows=[0.21])
        p.contact(index, rows=[0.125] if index < 6 else [0.125, 0.465])

    # gate columns: the NAND's long nMOS narrows to the pMOS length above the input pads
    cwl, write_line, driver = (n.gates[name] for name in n_items[1::2])
    poly_run(body, cwl, PAD_B, N_EDGE - ENDCAP, s[f"xn{side}na"][1])
    for x in (cwl, write_line, driver):
        poly_run(body, x, P_TOP if x == driver else P_EDGE + 0.42, N_EDGE - ENDCAP)
    for x in (cwl, write_line):
        poly_pad(body, x, PAD_B)
    driver_pad = snap(driver - 0.1)
    rect(body, POLY, driver_pad - 0.135, PAD_A - 0.165, driver, PAD_A + 0.165)
    poly_pad(body, driver_pad, PAD_A)

    # NAND output to the driver gate on li
    nb_n, nb_p = n.contacts[0], p.contacts[2]
    li_line(body, nb_n, CWL_Y, nb_n, PAD_A)
    li_line(body, nb_p, P_EDGE + 0.125, nb_p, PAD_A)
    li_line(body, nb_n, PAD_A, driver_pad, PAD_A)

    # driver output down to the switch gates
    sw = n.contacts[6]
    li_line(body, sw, CWL_Y, sw, SWITCH_PAD)

    # supplies
    vss = n.contacts[4]
    li_line(body, vss, CWL_Y, vss, HEIGHT - EDGE_CONTACT)
    mcon(body, vss, HEIGHT - EDGE_CONTACT)
    for x in (p.contacts[0], p.contacts[4]):
        li_line(body, x, P_EDGE + 0.125, x, SWITCH_PAD)
        mcon(body, x, SWITCH_PAD)

    # inputs: CWL climbs to its track over the n row, the write line takes met1 at its pad
    li_line(body, cwl, PAD_B, cwl, CWL_Y)
    mcon(body, cwl, CWL_Y)
    mcon(body, write_line, PAD_B)

    for shape in body.polygons:
        points = [(place(x), y) for x, y in shape.points]
        cell.add(gdstk.Polygon(points, layer=shape.layer, datatype=shape.datatype))
    return dict(cwl=place(cwl), write=place(write_line), sw=place(sw), left=place(n.left), right=place(n.right),
                p_left=place(p.left), p_right=place(p.right))


def dvdd():
    cell = gdstk.Cell("inibit_dvdd")
    s = SIZES

    # LOGIC
    one = draw_side(cell, 1, lambda x: x)
    axis = snap(one["right"] + SPACE / 2)
    two = draw_side(cell, 2, lambda x: 2 * axis - x)
    assert min(two["left"], two["right"]) >= one["right"] + SPACE - 1e-6
    assert max(two["left"], two["right"]) <= WIDTH - SPACE / 2 + 1e-6
    rect(cell, NPC, 0, PAD_A - 0.22, WIDTH, PAD_B + 0.22)
    rect(cell, NSDM, 0, N_EDGE - 0.125, WIDTH, N_EDGE + 0.42 + 0.125)

    # rails and wells
    rect(cell, MET1, 0, HEIGHT - RAIL, WIDTH, HEIGHT)
    rect(cell, MET1, 0, SWITCH_PAD - 0.14, WIDTH, SWITCH_PAD + 0.14)
    rect(cell, MET1, 0, 0, WIDTH, RAIL)
    rect(cell, NWELL, 0, VDD_WELL, WIDTH, P_TOP + 0.18)
    rect(cell, NWELL, 0, 0, WIDTH, VDDA_WELL)

    # VDD tap beside the p row
    p_end = max(one["p_right"], one["p_left"], two["p_right"], two["p_left"])
    vdd_tap = snap(p_end + SPACE + 0.125)
    assert vdd_tap + 0.125 <= WIDTH - SPACE / 2 + 1e-6
    tap(cell, NSDM, vdd_tap, P_EDGE + 0.21, right=WIDTH)
    rect(cell, PSDM, 0, P_EDGE - 0.125, vdd_tap - 0.25, P_TOP + 0.125)
    li_line(cell, vdd_tap, P_EDGE + 0.21, vdd_tap, SWITCH_PAD)
    mcon(cell, vdd_tap, SWITCH_PAD)

    # INPUTS
    # CWL joins both NANDs on its track over the n row; each write line takes met1 at its pad
    met1_line(cell, one["cwl"], CWL_Y, two["cwl"], CWL_Y, 0.23)
    via(cell, COLUMNS["CWL"], CWL_Y)
    met1_line(cell, one["write"], PAD_B, COLUMNS["WBLB"], PAD_B, 0.23)
    via(cell, COLUMNS["WBLB"], PAD_B)
    # The WBL via keeps 0.17 um from its mirror image across the edge.
    wbl = snap(WIDTH - 0.16)
    met1_line(cell, two["write"], PAD_B, wbl, PAD_B, 0.23)
    via_to_edge(cell, wbl, PAD_B)

    # SWITCHES
    # n and p share their gates, which line up under the drivers' outputs
    pitch = two["sw"] - one["sw"]
    middle = pitch - 2 * (GATE_CUT + 0.075)
    start = one["sw"] - GATE_CUT - 0.075
    items_p = ["VDDM1", "xs1p", "VDDA", "xs2p", "VDDM2"]
    items_n = ["VDDM1", "xs1n", "VDDA", "xs2n", "VDDM2"]
    switch_p = Strip(cell, s, items_p, start, SWITCH_P, +1, wide={2: middle}, end=END).draw()
    switch_n = Strip(cell, s, items_n, start, SWITCH_N, +1, wide={2: middle}, end=END).draw()
    for index in (0, 2, 4):
        switch_p.contact(index, rows=[0.25, 0.75])
        switch_n.contact(index, rows=[0.21])
    implant(cell, PSDM, switch_p, KEEPER_B + 0.42 + 0.25, SWITCH_P + 1.0)
    implant(cell, NSDM, switch_n, SWITCH_N, SWITCH_N + 0.42)
    for x in (one["sw"], two["sw"]):
        poly_run(cell, x, SWITCH_P - ENDCAP, SWITCH_PAD)
        poly_pad(cell, x, SWITCH_PAD)
    rect(cell, NPC, switch_p.left, SWITCH_PAD - 0.22, switch_p.right, SWITCH_PAD + 0.22)

    vddm1, vdda, vddm2 = (switch_p.contacts[k] for k in (0, 2, 4))
    for x in (vddm1, vdda, vddm2):
        li_line(cell, x, SWITCH_P + 0.25, x, SWITCH_N + 0.21)
    li_line(cell, vdda, SWITCH_P + 0.25, vdda, EDGE_CONTACT)
    mcon(cell, vdda, EDGE_CONTACT)
    link1 = snap((SWITCH_P + 1.0 + SWITCH_N) / 2)
    mcon(cell, vddm1, link1)
    met1_line(cell, vddm1, link1, COLUMNS["VDDM1"], link1, 0.23)
    via(cell, COLUMNS["VDDM1"], link1)
    link2 = SWITCH_P + 0.75
    mcon(cell, vddm2, link2)
    met1_line(cell, vddm2, link2, COLUMNS["VDDM2"], link2, 0.23)
    via(cell, COLUMNS["VDDM2"], link2)

    # KEEPERS
    # Both keepers lie along x under one 4 um gate, tied to VSS through a pad at their left.
    ka = Strip(cell, s, ["VDDA", "xk1", "VDDM1"], 0.42, KEEPER_A, +1, end=END).draw()
    kb = Strip(cell, s, ["VDDA", "xk2", "VDDM2"], 0.42, KEEPER_B, +1, end=END).draw()
    for strip in (ka, kb):
        for index in (0, 2):
            strip.contact(index, rows=[0.21])
    rect(cell, PSDM, 0, KEEPER_A - 0.125, WIDTH, KEEPER_B + 0.42 + 0.125)
    gate = ka.gates["xk1"]
    length = s["xk1"][1]
    rect(cell, POLY, gate - length / 2, KEEPER_A - ENDCAP, gate + length / 2, KEEPER_B + 0.42 + ENDCAP)
    keeper_pad = snap(KEEPER_B + 0.42 + 0.32)
    rect(cell, POLY, VSS_COLUMN - 0.135, KEEPER_B + 0.42, VSS_COLUMN + 0.135, keeper_pad)
    poly_pad(cell, VSS_COLUMN, keeper_pad)
    box(cell, NPC, VSS_COLUMN, keeper_pad, CUT + 0.2, CUT + 0.2)

    left = ka.contacts[0]
    vdda_tap = snap(keeper_pad + 0.2)
    tap(cell, NSDM, left, vdda_tap, left=0)
    li_line(cell, left, EDGE_CONTACT, left, vdda_tap)
    mcon(cell, left, EDGE_CONTACT)
    right = ka.contacts[2]
    for y, column in ((KEEPER_A + 0.21, "VDDM1"), (KEEPER_B + 0.21, "VDDM2")):
        mcon(cell, right, y)
        met1_line(cell, COLUMNS[column], y, right, y, 0.23)
        via(cell, COLUMNS[column], y)

    # SUBSTRATE TAP AND VSS COLUMN
    tap(cell, PSDM, left, TAP_Y, left=0)
    li_line(cell, left, TAP_Y, VSS_COLUMN, TAP_Y)
    li_line(cell, VSS_COLUMN, keeper_pad, VSS_COLUMN, TAP_Y)
    mcon(cell, VSS_COLUMN, TAP_Y)
    via(cell, VSS_COLUMN, TAP_Y)
    via(cell, VSS_COLUMN, HEIGHT - 0.16)
    rect(cell, MET2, VSS_COLUMN - LINE2 / 2, TAP_Y, VSS_COLUMN + LINE2 / 2, HEIGHT - 0.16)

    # PORT COLUMNS
    # CWL and the write bitlines run through to the bottom edge, where their drivers abut.
    bottoms = dict(WBLB=0, CWL=0, VDDM2=KEEPER_B + 0.21, VDDM1=KEEPER_A + 0.21)
    for net, x in COLUMNS.items():
        rect(cell, MET2, x - LINE2 / 2, bottoms[net], x + LINE2 / 2, HEIGHT)
    rect(cell, MET2, WIDTH - WBL_EDGE, 0, WIDTH, HEIGHT)

    rect(cell, BOUNDARY, 0, 0, WIDTH, HEIGHT)
    top = HEIGHT - 0.3
    for net, x in COLUMNS.items():
        label(cell, MET2, net, x, top)
    label(cell, MET2, "WBL", WIDTH - WBL_EDGE / 2, top)
    label(cell, MET1, "VSS", 0.4, HEIGHT - RAIL / 2)
    label(cell, MET1, "VDD", 0.4, SWITCH_PAD)
    label(cell, MET1, "VDDA", 0.4, RAIL / 2)
    return cell


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    write(dvdd(), out / "inibit_dvdd.gds")
    print(f"inibit_dvdd {WIDTH:.3f} x {HEIGHT:.3f} um = {WIDTH * HEIGHT:.2f} um2")
