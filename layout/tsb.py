import sys
from pathlib import Path

import gdstk

from draw import (BOUNDARY, CUT, DIFF_END, ENDCAP, LVTN, MET1, MET2, NPC, NSDM, NWELL, POLY, PSDM, TAP, Strip, box,
                  label, licon, li_line, mcon, met1_line, met2_line, rect, snap, via, write)

# DEVICE SIZES (W, L in um), as in cells/inibit_tsb.spice
SIZES = {
    "xepa": (0.42, 0.15), "xepb": (0.42, 0.15),
    "xena": (0.84, 0.15), "xenb": (0.84, 0.15),
    "xeip": (1.26, 0.15), "xein": (0.84, 0.15),
    "xipa": (1.0, 0.35), "xipb": (1.68, 0.15),
    "xina": (3.0, 0.15), "xinb": (3.0, 0.15),
    "xopb": (3.0, 0.15), "xopa": (4.0, 0.35),
    "xona": (1.0, 0.15), "xonb": (1.0, 0.15),
}

# Both pull-ups fold in two about their op contact; the enable pair's fingers stand side by side, so
# one hvtp rectangle can cover both.
FINGERS = dict(SIZES)
for name in ("xopa", "xopb"):
    FINGERS[f"{name}_a"] = FINGERS[f"{name}_b"] = (SIZES[name][0] / 2, SIZES[name][1])

WIDTH = 5.15
RAIL = 0.17
RAIL_CONTACT = 0.18     # rail mcons keep 0.19 um from the neighbour's across the edge
HALF_IMPLANT = 0.19     # implants, lvtn and hvtp keep half their spacing from the top and bottom edges
P_EDGE_X = 0.18         # p diffusion keeps the well's enclosure inside the cell
SPACE = 0.27
INSET = 0.145           # contacts stand 0.06 um inside the diffusion's ends (Magic licon.5c)
LVT_STEP = 0.105        # a contact between low-Vt and standard-Vt gates is widened to 0.415 um (Magic lvtn.3b)
LVT_ENCLOSURE = 0.18    # lvtn and hvtp beyond their gates
SEL_SPREAD = 0.07       # the SEL gate keeps 0.21 um of poly from the RDEN pad
EN_SPREAD = 0.13        # the inverter's pad keeps 0.21 um of poly from the SEL pad and 0.17 um of li from en
PAD_N = 0.275           # poly licon centre to n diffusion
PAD_P = 0.32            # poly licon centre to p diffusion, which the psdm enclosure sets

# HEIGHTS
# The n devices hang from the top: the enable NAND and inverter on the left, the output and input
# nMOS on one diffusion on the right. The enable pMOS hang under their nMOS and share their gates;
# the pull-ups and the input pMOS stand on the VDD rail, the input pMOS under the input nMOS.
HEIGHT = 6.25
N_TOP = snap(HEIGHT - HALF_IMPLANT - 0.125)
INPUT_TOP = snap(HEIGHT - HALF_IMPLANT - LVT_ENCLOSURE)
INPUT_EDGE = snap(INPUT_TOP - SIZES["xina"][0])
OUTPUT_EDGE = snap(INPUT_TOP - SIZES["xona"][0])
ENABLE_N_EDGE = snap(N_TOP - SIZES["xena"][0])
ENABLE_PAD = snap(ENABLE_N_EDGE - PAD_N)                       # RDEN and SEL
INVERTER_PAD = snap(ENABLE_PAD - 0.165 - 0.17 - 0.085)          # enb's li runs along it, 0.17 um under them
ENABLE_P_TOP = snap(INVERTER_PAD - PAD_P)
P_EDGE = snap(HALF_IMPLANT + LVT_ENCLOSURE)
OUTPUT_PAD = snap(OUTPUT_EDGE - PAD_N)
INPUT_PAD = snap(INPUT_EDGE - PAD_N)
DATA_PAD = snap(P_EDGE + FINGERS["xopa_a"][0] + PAD_P)
ENABLE_UP_PAD = snap(P_EDGE + FINGERS["xopb_a"][0] + PAD_P)
N_TAP_Y = snap(ENABLE_P_TOP - SIZES["xepa"][0] - SPACE - 0.21)
XONB_PAD = snap(OUTPUT_PAD - 0.54)                              # under xona's pad and clear of its gate

# ROWS OF CONTACTS
ENABLE_ROW = snap(N_TOP - 0.485)            # the enable nMOS' lower contacts
OUTPUT_ROW = snap(INPUT_TOP - 0.485)        # the output nMOS' lower contacts
ENABLE_P_ROW = snap(ENABLE_P_TOP - 0.21)    # the enable pMOS' single row
RN_ROW = snap(P_EDGE + INSET + 2 * 0.34)    # the input pMOS' rn strap, clear of the rail contacts
DL_ROW = snap(P_EDGE + INSET + 0.34)        # the data pull-ups' DL strap
OP_ROW = snap(P_EDGE + INSET + 3 * 0.34)    # op joins the two pull-up pairs

# ACROSS, left to right
ENABLE_X = P_EDGE_X + DIFF_END              # the enable rows' first contact
EN_X = snap(ENABLE_X + 3 * 0.46 + SEL_SPREAD + EN_SPREAD + 2 * Strip.STEP)

# TRACKS AND LANDINGS
# Six tracks 0.68 um apart from 0.2 um inside the top edge: the four SEL tracks, then RDEN and DL.
RBL_X = 0.325
SEL_X = 1.30
SEL_Y = [round(HEIGHT - 0.37 - 0.68 * k, 3) for k in range(4)]
RDEN_X = 0.70                               # between the RBL and SEL lines
RDEN_Y = round(HEIGHT - 0.37 - 0.68 * 4, 3)
DL_X = round(EN_X + 0.16 + 0.14 + 0.07, 3)  # clear of en's via
DL_Y = round(HEIGHT - 0.37 - 0.68 * 5, 3)
RBL_Y = snap(HEIGHT - 0.6)                  # RBL turns east under the rail's contacts
RAILS = {"VDD": (0.0, RAIL), "VSS": (round(HEIGHT - RAIL, 3), HEIGHT)}
XOPB_GATES = (ENABLE_X + 0.23, ENABLE_X + 0.69)     # the enable pull-ups' gates
XOPB_HVTP = tuple(round(v, 3) for v in (XOPB_GATES[0] - 0.075 - LVT_ENCLOSURE, P_EDGE - LVT_ENCLOSURE,
                                        XOPB_GATES[1] + 0.075 + LVT_ENCLOSURE,
                                        P_EDGE + FINGERS["xopb_a"][0] + LVT_ENCLOSURE))


def rows(bottom, top):
    """contact rows inset from both ends of a diffusion, 0.34 um apart"""
    count = int((top - bottom - 2 * INSET) / 0.34 + 1e-6) + 1
    return [snap(bottom + INSET + 0.34 * k) for k in range(count)]


def strips(cell):
    s = FINGERS
    enable_n = Strip(cell, s, ["enb", "xena", "em", "xenb", "VSS", "xein", "en"], ENABLE_X, N_TOP, -1,
                     wide={2: SEL_SPREAD, 4: EN_SPREAD + 2 * Strip.STEP})
    enable_p = Strip(cell, s, ["VDD", "xepb", "enb", "xepa", "VDD", "xeip", "en"], ENABLE_X, ENABLE_P_TOP, -1,
                     wide={2: SEL_SPREAD, 4: EN_SPREAD})

    # the input pair's two gate columns line up across the gap between its rows
    lvt_wide = LVT_STEP - 2 * Strip.STEP
    probe = Strip(None, s, ["rn", "xipb", "VDD", "xipa", "rn"], 0, 0, 1, wide={2: lvt_wide})
    input_p = Strip(cell, s, ["rn", "xipb", "VDD", "xipa", "rn"], WIDTH - P_EDGE_X - DIFF_END - probe.contacts[4],
                    P_EDGE, +1, wide={2: lvt_wide})
    im_wide = probe.gates["xipa"] - probe.gates["xipb"] - 0.46
    probe = Strip(None, s, ["DL", "xona", "on", "xonb", "VSS", "xinb", "im", "xina", "rn"], 0, 0, -1,
                  wide={6: im_wide})
    output_n = Strip(cell, s, ["DL", "xona", "on", "xonb", "VSS", "xinb", "im", "xina", "rn"],
                     input_p.gates["xipb"] - probe.gates["xinb"], INPUT_TOP, -1, wide={6: im_wide})

    enable_up = Strip(cell, s, ["VDD", "xopb_a", "op", "xopb_b", "VDD"], ENABLE_X, P_EDGE, +1)
    length = 2 * DIFF_END + 4 * 0.155 + 2 * SIZES["xopa"][1]
    data_up = Strip(cell, s, ["DL", "xopa_a", "op", "xopa_b", "DL"], input_p.left - SPACE - length + DIFF_END,
                    P_EDGE, +1)
    for strip in (enable_n, enable_p, output_n, input_p, enable_up, data_up):
        strip.draw()
    assert abs(output_n.gates["xina"] - input_p.gates["xipa"]) < 1e-6 and abs(enable_n.contacts[6] - EN_X) < 1e-6
    assert enable_n.right + SPACE <= output_n.left and enable_up.right + SPACE <= data_up.left + 1e-6
    assert all(abs(enable_up.gates[name] - x) < 1e-6 for name, x in zip(("xopb_a", "xopb_b"), XOPB_GATES))
    return enable_n, enable_p, output_n, input_p, enable_up, data_up


def implant(cell, layer, x0, y0, x1, y1):
    rect(cell, layer, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)


def tap(cell, layer, x, y):
    rect(cell, TAP, x - 0.125, y - 0.21, x + 0.125, y + 0.21)
    rect(cell, layer, x - 0.25, y - 0.335, x + 0.25, y + 0.335)
    licon(cell, x, y)


def pad(cell, x, y, gate, length=0.15, horizontal=False):
    """gate pad at (x, y) joined to the gate column at x = gate; npc is drawn per row"""
    if horizontal:
        box(cell, POLY, x, y, CUT + 0.16, CUT + 0.1)
    else:
        box(cell, POLY, x, y, CUT + 0.1, CUT + 0.16)
    licon(cell, x, y, vertical=not horizontal)
    rect(cell, POLY, min(x, gate - length / 2), y - 0.075, max(x, gate + length / 2), y + 0.075)


def npc(cell, x0, x1, y):
    """npc over a row of pads"""
    rect(cell, NPC, x0 - 0.185, y - 0.185, x1 + 0.185, y + 0.185)


def stack(cell, x, y):
    """mcon and via on li at (x, y)"""
    mcon(cell, x, y, vertical=True)
    via(cell, x, y)


def landing(cell, x, y):
    rect(cell, MET2, x - 0.16, y - 0.185, x + 0.16, y + 0.185)


def tsb():
    cell = gdstk.Cell("inibit_tsb")
    enable_n, enable_p, output_n, input_p, enable_up, data_up = strips(cell)
    s = FINGERS

    # DIFFUSION CONTACTS
    # The rows over gate pads keep their contacts clear of the pads' li.
    for index in range(0, 7, 2):
        enable_n.contact(index, rows=[INSET, 0.485])
    for index in range(0, 6, 2):
        enable_p.contact(index, rows=[0.21])
    enable_p.contact(6, rows=[0.21, 0.55, 0.89])
    for index in range(0, 9, 2):
        ys = rows(INPUT_EDGE, INPUT_TOP)[1:] if index >= 6 else [INPUT_TOP - INSET, INPUT_TOP - 0.485]
        output_n.contact(index, rows=[INPUT_TOP - y for y in ys])
    for strip in (input_p, enable_up, data_up):
        for index in range(0, 5, 2):
            near = [strip.items[k] for k in (index - 1, index + 1) if 0 < k < len(strip.items)]
            height = min(s[name][0] for name in near)
            strip.contact(index, rows=[y - P_EDGE for y in rows(P_EDGE, P_EDGE + height)])

    # IMPLANTS AND WELLS
    rect(cell, NSDM, 0, ENABLE_N_EDGE - 0.125, enable_n.right + 0.125, N_TOP + 0.125)
    rect(cell, NSDM, enable_n.right, OUTPUT_EDGE - 0.125, output_n.left, N_TOP + 0.125)
    implant(cell, NSDM, output_n.left, OUTPUT_EDGE, output_n.right, INPUT_TOP)
    tall = snap(output_n.contacts[4] - CUT / 2)
    rect(cell, NSDM, tall - 0.125, INPUT_EDGE - 0.125, WIDTH, INPUT_TOP + 0.125)
    short_p = enable_p.contacts[4] - CUT / 2
    rect(cell, PSDM, 0, ENABLE_P_TOP - 0.42 - 0.125, short_p, ENABLE_P_TOP + 0.125)
    rect(cell, PSDM, short_p - 0.125, P_EDGE + 1.68, enable_p.right + 0.125, ENABLE_P_TOP + 0.125)
    rect(cell, PSDM, 0, P_EDGE - 0.125, WIDTH, P_EDGE + 1.68 + 0.125)
    implant(cell, PSDM, data_up.left, P_EDGE, data_up.right, P_EDGE + 2.0)
    enable_well = snap(enable_p.right + 0.18)
    data_well = snap(P_EDGE + 2.0 + 0.18)
    input_well = snap(P_EDGE + 1.68 + 0.18)
    cell.add(gdstk.Polygon([(0, 0), (WIDTH, 0), (WIDTH, input_well), (data_up.right + 0.18, input_well),
                            (data_up.right + 0.18, data_well), (enable_well, data_well),
                            (enable_well, ENABLE_P_TOP + 0.18), (0, ENABLE_P_TOP + 0.18)],
                           layer=NWELL[0], datatype=NWELL[1]))
    lvt = LVT_ENCLOSURE
    rect(cell, LVTN, data_up.gates["xopa_a"] - 0.175 - lvt, P_EDGE - lvt, data_up.gates["xopa_b"] + 0.175 + lvt,
         P_EDGE + 2.0 + lvt)
    rect(cell, LVTN, input_p.gates["xipa"] - 0.175 - lvt, P_EDGE - lvt, input_p.gates["xipa"] + 0.175 + lvt,
         INPUT_TOP + lvt)

    # RAILS
    rect(cell, MET1, 0, 0, WIDTH, RAIL)
    rect(cell, MET1, 0, HEIGHT - RAIL, WIDTH, HEIGHT)
    for strip, top in ((enable_n, N_TOP), (output_n, INPUT_TOP)):
        for x in strip.x_of("VSS"):
            li_line(cell, x, top - INSET, x, HEIGHT - RAIL_CONTACT)
            mcon(cell, x, HEIGHT - RAIL_CONTACT)
    for strip in (enable_up, input_p):
        for x in strip.x_of("VDD"):
            li_line(cell, x, P_EDGE + INSET, x, RAIL_CONTACT)
            mcon(cell, x, RAIL_CONTACT)

    # substrate tap
    # It stands free in the substrate under the output nMOS: a tap butted to VSS diffusion would need
    # 0.3 um from the nMOS gates. Its li climbs over the input nMOS' VSS diffusion to a contact.
    vss = output_n.contacts[4]
    substrate_x = snap(tall - 0.125 - 0.25 - 0.125)
    substrate_y = snap(INPUT_EDGE + 0.6)
    tap(cell, PSDM, substrate_x, substrate_y)
    li_line(cell, substrate_x, substrate_y, vss, substrate_y)
    li_line(cell, vss, substrate_y, vss, OUTPUT_ROW)

    # enable pMOS VDD down to the enable pull-ups' contacts, past the well tap
    for top, bottom in zip(enable_p.x_of("VDD"), enable_up.x_of("VDD")):
        turn = snap(ENABLE_P_TOP - 0.6)
        li_line(cell, top, ENABLE_P_ROW, top, turn)
        li_line(cell, top, turn, bottom, turn)
        li_line(cell, bottom, turn, bottom, P_EDGE + 1.5 - INSET)
    tap(cell, NSDM, enable_p.contacts[0], N_TAP_Y)
    rect(cell, NSDM, 0, N_TAP_Y - 0.335, enable_p.contacts[0], N_TAP_Y + 0.335)

    # ENABLE GATES
    # RDEN, SEL and enb run as poly columns from the n row to the p row, with their pads between the rows.
    rden, sel, inverter = enable_n.gates["xena"], enable_n.gates["xenb"], enable_n.gates["xein"]
    for x in (rden, sel, inverter):
        rect(cell, POLY, x - 0.075, ENABLE_P_TOP + ENDCAP, x + 0.075, ENABLE_N_EDGE - ENDCAP)
    rden_pad = snap(enable_n.contacts[0] + 0.34)
    sel_pad = snap(rden_pad + 0.135 + 0.21 + 0.135)
    inverter_pad = snap(sel_pad + 0.135 + 0.21 + 0.135)
    pad(cell, rden_pad, ENABLE_PAD, rden)
    pad(cell, sel_pad, ENABLE_PAD, sel)
    pad(cell, inverter_pad, INVERTER_PAD, inverter)
    rect(cell, NPC, rden_pad - 0.185, INVERTER_PAD - 0.185, inverter_pad + 0.185, ENABLE_PAD + 0.185)
    stack(cell, RDEN_X, ENABLE_PAD)
    met2_line(cell, RDEN_X, RDEN_Y, RDEN_X, ENABLE_PAD)
    landing(cell, RDEN_X, RDEN_Y)
    mcon(cell, sel_pad, ENABLE_PAD, vertical=True)
    met1_line(cell, sel_pad, ENABLE_PAD, SEL_X, ENABLE_PAD, 0.23)
    via(cell, SEL_X, ENABLE_PAD)
    rect(cell, MET2, SEL_X - 0.16, SEL_Y[3] - 0.185, SEL_X + 0.16, HEIGHT)

    # enb on li, from both rows' contacts to the inverter's pad and down to the enable pull-ups' pad
    enb_n, enb_p = enable_n.contacts[0], enable_p.contacts[2]
    li_line(cell, enb_n, ENABLE_ROW, enb_n, INVERTER_PAD)
    li_line(cell, enb_n, INVERTER_PAD, inverter_pad, INVERTER_PAD)
    up_a, up_b = enable_up.gates["xopb_a"], enable_up.gates["xopb_b"]
    up_top = P_EDGE + 1.5
    up_pad = enable_up.contacts[2]
    rect(cell, POLY, up_a - 0.075, up_top, up_a + 0.075, up_top + 0.225)
    rect(cell, POLY, up_b - 0.075, up_top, up_b + 0.075, up_top + 0.225)
    rect(cell, POLY, up_a - 0.075, up_top + 0.075, up_b + 0.075, up_top + 0.225)
    pad(cell, up_pad, ENABLE_UP_PAD, up_pad, horizontal=True)
    rect(cell, NPC, up_pad - 0.185, ENABLE_UP_PAD - 0.185, up_pad + 0.185, ENABLE_UP_PAD + 0.185)
    li_line(cell, enb_p, INVERTER_PAD, enb_p, ENABLE_UP_PAD)

    # en on li between the rows, then on met2 under the output nMOS
    en = enable_n.contacts[6]
    li_line(cell, en, ENABLE_ROW, en, ENABLE_P_ROW)
    stack(cell, en, ENABLE_PAD)

    # OUTPUT AND INPUT nMOS
    xona, xonb = output_n.gates["xona"], output_n.gates["xonb"]
    rect(cell, POLY, xona - 0.075, OUTPUT_PAD, xona + 0.075, OUTPUT_EDGE - ENDCAP)
    rect(cell, POLY, xonb - 0.075, XONB_PAD, xonb + 0.075, OUTPUT_EDGE - ENDCAP)
    xonb_pad = snap(tall - 0.19 - CUT / 2)
    xona_pad = snap(xona - 0.075 - 0.065)
    pad(cell, xona_pad, OUTPUT_PAD, xona)
    pad(cell, xonb_pad, XONB_PAD, xonb)
    rect(cell, NPC, xona_pad - 0.185, XONB_PAD - 0.185, xonb_pad + 0.185, OUTPUT_PAD + 0.185)
    stack(cell, xona_pad, OUTPUT_PAD)
    met2_line(cell, en, ENABLE_PAD, output_n.gates["xinb"], ENABLE_PAD)
    met2_line(cell, xona_pad, ENABLE_PAD, xona_pad, OUTPUT_PAD)

    # input pair's gate columns and pads
    en_gate, rbl_gate = output_n.gates["xinb"], output_n.gates["xina"]
    rect(cell, POLY, en_gate - 0.075, P_EDGE + 1.68 + ENDCAP, en_gate + 0.075, INPUT_EDGE - ENDCAP)
    rect(cell, POLY, rbl_gate - 0.075, P_EDGE + 1.0 + ENDCAP, rbl_gate + 0.075, INPUT_EDGE - ENDCAP)
    rect(cell, POLY, rbl_gate - 0.175, P_EDGE + 1.0, rbl_gate + 0.175, P_EDGE + 1.0 + ENDCAP)
    rn_n, rn_p = output_n.contacts[8], input_p.contacts[4]
    rbl_pad = snap(rn_n - 0.085 - 0.17 - 0.085)
    en_pad = en_gate
    pad(cell, en_pad, INPUT_PAD, en_gate)
    pad(cell, rbl_pad, INPUT_PAD, rbl_gate)
    npc(cell, en_pad, rbl_pad, INPUT_PAD)
    stack(cell, en_pad, INPUT_PAD)
    stack(cell, rbl_pad, INPUT_PAD)
    met2_line(cell, en_pad, INPUT_PAD, en_pad, ENABLE_PAD)

    # RBL crosses under the SEL line on met1
    rbl_cross = snap(SEL_X + 0.16 + 0.14 + 0.16)
    rect(cell, MET2, RBL_X - 0.07, RBL_Y, RBL_X + 0.07, HEIGHT)
    via(cell, RBL_X, RBL_Y)
    met1_line(cell, RBL_X, RBL_Y, rbl_cross, RBL_Y)
    via(cell, rbl_cross, RBL_Y)
    met2_line(cell, rbl_cross, RBL_Y, rbl_pad, RBL_Y)
    met2_line(cell, rbl_pad, INPUT_PAD, rbl_pad, RBL_Y)

    # rn to the output nMOS' pad and the data pull-ups' pad
    jog = snap(INPUT_EDGE - 0.1)
    li_line(cell, rn_n, rows(INPUT_EDGE, INPUT_TOP)[1], rn_n, jog)
    li_line(cell, rn_n, jog, rn_p, jog)
    li_line(cell, rn_p, jog, rn_p, P_EDGE + 1.0 - INSET)
    mcon(cell, rn_n, XONB_PAD, vertical=True)
    mcon(cell, xonb_pad, XONB_PAD, vertical=True)
    met1_line(cell, xonb_pad, XONB_PAD, rn_n, XONB_PAD, 0.23)
    rn_left = input_p.contacts[0]
    for x in (rn_left, rn_p):
        mcon(cell, x, RN_ROW)
    met1_line(cell, rn_left, RN_ROW, rn_p, RN_ROW, 0.23)
    rn_rise = snap(data_up.contacts[4] + 0.145 + 0.14 + 0.07)
    met1_line(cell, rn_left, RN_ROW, rn_rise, RN_ROW, 0.23)
    met1_line(cell, rn_rise, RN_ROW, rn_rise, DATA_PAD)

    # PULL-UPS
    # The data pair's gates join under the row, clear of the inverter's gate end above.
    data_a, data_b = data_up.gates["xopa_a"], data_up.gates["xopa_b"]
    bar = snap(P_EDGE - 0.075 - 0.15)
    for x in (data_a, data_b):
        rect(cell, POLY, x - 0.175, bar, x + 0.175, P_EDGE)
    rect(cell, POLY, data_a - 0.175, bar, data_b + 0.175, bar + 0.15)
    rect(cell, POLY, data_b - 0.175, P_EDGE + 2.0, data_b + 0.175, DATA_PAD)
    data_pad = data_b
    pad(cell, data_pad, DATA_PAD, data_pad, horizontal=True)
    npc(cell, data_pad, data_pad, DATA_PAD)
    mcon(cell, data_pad, DATA_PAD)
    rect(cell, MET1, data_pad - 0.115, DATA_PAD - 0.115, rn_rise + 0.07, DATA_PAD + 0.115)

    # op and DL straps
    ops = enable_up.x_of("op") + data_up.x_of("op")
    for x in ops:
        mcon(cell, x, OP_ROW)
    met1_line(cell, ops[0], OP_ROW, ops[-1], OP_ROW, 0.23)
    for x in data_up.x_of("DL"):
        mcon(cell, x, DL_ROW)
    met1_line(cell, data_up.contacts[0], DL_ROW, data_up.contacts[4], DL_ROW, 0.23)

    # DL down to the pull-ups, with its landing
    dl_n, dl_up = output_n.contacts[0], data_up.contacts[0]
    dl_x = DL_X
    dl_low = rows(P_EDGE, P_EDGE + 2.0)[-1]
    mcon(cell, dl_n, OUTPUT_ROW)
    met1_line(cell, dl_x, OUTPUT_ROW, dl_n, OUTPUT_ROW, 0.23)
    met1_line(cell, dl_x, OUTPUT_ROW, dl_x, dl_low)
    mcon(cell, dl_up, dl_low)
    met1_line(cell, dl_up, dl_low, dl_x, dl_low, 0.23)
    via(cell, dl_x, DL_Y)
    landing(cell, dl_x, DL_Y)

    # LABELS
    rect(cell, BOUNDARY, 0, 0, WIDTH, HEIGHT)
    label(cell, MET2, "RBL", RBL_X, HEIGHT - 0.3)
    label(cell, MET2, "SEL", SEL_X, SEL_Y[0])
    label(cell, MET2, "RDEN", RDEN_X, RDEN_Y)
    label(cell, MET2, "DL", DL_X, DL_Y)
    label(cell, MET1, "VDD", 2.6, RAIL / 2)
    label(cell, MET1, "VSS", 2.6, HEIGHT - RAIL / 2)
    return cell


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    write(tsb(), out / "inibit_tsb.gds")
    print(f"inibit_tsb {WIDTH:.3f} x {HEIGHT:.3f} um = {WIDTH * HEIGHT:.2f} um2")
