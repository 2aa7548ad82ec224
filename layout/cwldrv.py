import sys
from pathlib import Path

import gdstk

from draw import (BOUNDARY, CUT, DIFF_END, ENDCAP, GATE_CUT, LI, MET1, MET2, NPC, NSDM, NWELL, POLY, PSDM, TAP,
                  Strip, label, licon, li_line, mcon, met1_line, poly_contact, rect, snap, via, write)

# DEVICE SIZES (W, L in um), as in cells/inibit_cwldrv.spice
SIZES = {
    "xnpa": (0.42, 0.15), "xnpb": (0.42, 0.15),
    "xnna": (0.84, 0.15), "xnnb": (0.84, 0.15),
    "xop": (1.68, 0.15), "xon": (0.84, 0.15),
}

# The inverter is folded to the NAND's pMOS width, which keeps the p row 0.42 um high.
FINGERS = dict(SIZES)
for name, count in (("xop", 4), ("xon", 2)):
    for k in range(count):
        FINGERS[f"{name}_{k}"] = (SIZES[name][0] / count, SIZES[name][1])

WIDTH = 5.15
CWL_X = 2.70
SEL_X = 1.30
RAIL = 0.17
RAIL_CONTACT = 0.18     # rail mcons keep 0.19 um from the neighbour's across the edge
END = 0.145
SPACE = 0.27
HALF_IMPLANT = 0.19     # implants keep half their spacing from every edge
LENGTH = 0.15

# HEIGHTS, bottom to top
N_EDGE = snap(HALF_IMPLANT + 0.125)
N_TOP = N_EDGE + 0.84
PAD_Y = N_TOP + 0.19 + CUT / 2          # gate pads between the rows
P_EDGE = PAD_Y + CUT / 2 + 0.235        # a poly licon keeps 0.11 um from psdm
P_TOP = P_EDGE + 0.42
P_CONTACT = P_EDGE + DIFF_END           # low in the row, so the met1 links clear the VDD rail's contacts
HEIGHT = snap(P_TOP + 0.125 + HALF_IMPLANT)
WELL_Y = snap(N_TOP + 0.38)
CWL_VIA_Y = snap(RAIL_CONTACT + 0.115 + 0.14 + 0.16)    # clear of the VSS rail contacts' met1
RAILS = {"VDD": (snap(HEIGHT - RAIL), HEIGHT), "VSS": (0.0, RAIL)}

# ACROSS, left to right
# SEL's pad sits on its met2 column, left of its gate; WREN's pad stands off SEL's gate by the poly
# spacing, and the cn contact stands off WREN's pad by the li spacing, which the spread at cm pays for.
SEL_GATE = SEL_X + 0.09
WREN_X = snap(SEL_GATE + 0.46)
WREN_Y = snap(PAD_Y)
SPREAD = 0.2
NAND_X = snap(SEL_GATE - LENGTH / 2 - GATE_CUT)
TAP_X = snap(HALF_IMPLANT + 0.25)


def tap(cell, layer, x, y):
    rect(cell, TAP, x - 0.125, y - 0.21, x + 0.125, y + 0.21)
    rect(cell, layer, x - 0.25, y - 0.335, x + 0.25, y + 0.335)
    licon(cell, x, y)


def rail_contact(cell, x, y, top):
    """li from a contact at y to a rail mcon"""
    rail_y = HEIGHT - RAIL_CONTACT if top else RAIL_CONTACT
    li_line(cell, x, y, x, rail_y)
    mcon(cell, x, rail_y)


def cwldrv():
    cell = gdstk.Cell("inibit_cwldrv")
    s = FINGERS

    # DEVICES
    nand_n = Strip(cell, s, ["VSS", "xnnb", "cm", "xnna", "cn"], NAND_X, N_EDGE, +1, wide={2: SPREAD}, end=END)
    nand_p = Strip(cell, s, ["cn", "xnpa", "VDD", "xnpb", "cn"], NAND_X, P_EDGE, +1, wide={2: SPREAD}, end=END)
    inverter_x = snap(nand_n.right + SPACE + END)
    inverter_n = Strip(cell, s, ["VSS", "xon_0", "CWL", "xon_1", "VSS"], inverter_x, N_EDGE, +1, end=END)
    inverter_p = Strip(cell, s, ["VDD", "xop_0", "CWL", "xop_1", "VDD", "xop_2", "CWL", "xop_3", "VDD"],
                       inverter_x, P_EDGE, +1, end=END)
    for strip in (nand_n, nand_p, inverter_n, inverter_p):
        strip.draw()
    for strip in (nand_n, inverter_n):
        for index in range(0, len(strip.items), 2):
            strip.contact(index)
    for strip in (nand_p, inverter_p):
        for index in range(0, len(strip.items), 2):
            strip.contact(index, rows=[DIFF_END])
    assert inverter_p.right <= WIDTH - SPACE / 2 + 1e-6

    # implants and well
    rect(cell, NSDM, nand_n.left - 0.125, N_EDGE - 0.125, inverter_n.right + 0.125, N_TOP + 0.125)
    rect(cell, PSDM, nand_p.left - 0.125, P_EDGE - 0.125, inverter_p.right + 0.125, P_TOP + 0.125)
    rect(cell, NWELL, 0, WELL_Y, WIDTH, HEIGHT)

    # taps beside the NAND
    tap(cell, PSDM, TAP_X, N_EDGE + 0.21)
    rail_contact(cell, TAP_X, N_EDGE + 0.21, top=False)
    tap(cell, NSDM, TAP_X, P_EDGE + 0.21)
    rail_contact(cell, TAP_X, P_EDGE + 0.21, top=True)

    # RAILS
    rect(cell, MET1, 0, 0, WIDTH, RAIL)
    rect(cell, MET1, 0, HEIGHT - RAIL, WIDTH, HEIGHT)
    for strip in (nand_n, inverter_n):
        for x in strip.x_of("VSS"):
            rail_contact(cell, x, N_EDGE + DIFF_END, top=False)
    for strip in (nand_p, inverter_p):
        for x in strip.x_of("VDD"):
            rail_contact(cell, x, P_CONTACT, top=True)

    # INPUT GATES
    # Both gates run straight from row to row; their pads hang off them between the rows.
    sel_gate, wren_gate = nand_n.gates["xnnb"], nand_n.gates["xnna"]
    assert abs(sel_gate - SEL_GATE) < 1e-6
    for x in (sel_gate, wren_gate):
        rect(cell, POLY, x - LENGTH / 2, N_TOP + ENDCAP, x + LENGTH / 2, P_EDGE - ENDCAP)
    for x, gate in ((SEL_X, sel_gate), (WREN_X, wren_gate)):
        poly_contact(cell, x, PAD_Y)
        rect(cell, POLY, min(x, gate), PAD_Y - 0.075, max(x, gate), PAD_Y + 0.075)
        mcon(cell, x, PAD_Y)
        via(cell, x, PAD_Y)
    rect(cell, MET2, SEL_X - 0.07, 0, SEL_X + 0.07, PAD_Y)
    rect(cell, MET2, WREN_X - 0.16, WREN_Y - 0.185, WREN_X + 0.16, WREN_Y + 0.185)

    # NAND OUTPUT
    # cn joins its two p contacts on met1 over the p row, and its n contact and the inverter's pad on li.
    cn_n, cn_p = nand_n.contacts[4], nand_p.contacts[0]
    assert cn_n - WREN_X >= 0.165 + 0.17 + CUT / 2 - 1e-6
    li_line(cell, cn_n, N_EDGE + DIFF_END, cn_n, P_CONTACT)
    for x in (cn_p, cn_n):
        mcon(cell, x, P_CONTACT)
    met1_line(cell, cn_p, P_CONTACT, cn_n, P_CONTACT, 0.23)

    # INVERTER
    # Its four gates hang from one poly bar between the rows, which the CWL strap crosses on li.
    cwl_n = inverter_n.contacts[2]
    inverter_pad = snap(cwl_n - 0.43)
    gates = [inverter_p.gates[f"xop_{k}"] for k in range(4)]
    poly_contact(cell, inverter_pad, PAD_Y)
    rect(cell, POLY, inverter_pad, PAD_Y - 0.075, gates[-1] + LENGTH / 2, PAD_Y + 0.075)
    for name in ("xon_0", "xon_1"):
        x = inverter_n.gates[name]
        rect(cell, POLY, x - LENGTH / 2, N_EDGE + s[name][0] + ENDCAP, x + LENGTH / 2, PAD_Y)
    for x in gates:
        rect(cell, POLY, x - LENGTH / 2, PAD_Y, x + LENGTH / 2, P_EDGE - ENDCAP)
    li_line(cell, cn_n, PAD_Y, inverter_pad, PAD_Y)
    rect(cell, NPC, SEL_X - 0.185, PAD_Y - 0.185, inverter_pad + 0.185, PAD_Y + 0.185)

    # output: the n and p rows meet on li, the p contacts on met1, and CWL leaves on met2
    cwl_p = inverter_p.x_of("CWL")
    li_line(cell, cwl_n, N_EDGE + DIFF_END, cwl_n, P_CONTACT)
    for x in cwl_p:
        mcon(cell, x, P_CONTACT)
    met1_line(cell, cwl_p[0], P_CONTACT, cwl_p[-1], P_CONTACT, 0.23)
    mcon(cell, cwl_n, CWL_VIA_Y)
    met1_line(cell, CWL_X, CWL_VIA_Y, cwl_n, CWL_VIA_Y, 0.23)
    via(cell, CWL_X, CWL_VIA_Y)
    rect(cell, MET2, CWL_X - 0.07, CWL_VIA_Y, CWL_X + 0.07, HEIGHT)

    # LABELS
    rect(cell, BOUNDARY, 0, 0, WIDTH, HEIGHT)
    label(cell, MET2, "SEL", SEL_X, RAIL_CONTACT)
    label(cell, MET2, "WREN", WREN_X, WREN_Y)
    label(cell, MET2, "CWL", CWL_X, HEIGHT - 0.3)
    label(cell, MET1, "VDD", 4.6, HEIGHT - RAIL / 2)
    label(cell, MET1, "VSS", 4.6, RAIL / 2)
    return cell


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    write(cwldrv(), out / "inibit_cwldrv.gds")
    print(f"inibit_cwldrv {WIDTH:.3f} x {HEIGHT:.3f} um = {WIDTH * HEIGHT:.2f} um2")
