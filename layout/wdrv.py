import sys
from pathlib import Path

import gdstk

from draw import (BOUNDARY, CUT, ENDCAP, MET1, MET2, NPC, NSDM, NWELL, POLY, PSDM, TAP, VIA, Strip, box, label,
                  licon, li_line, mcon, met1_line, met2_line, poly_pad, poly_run, rect, snap, via, write)

# DEVICE SIZES (W, L in um), as in cells/inibit_wdrv.spice
SIZES = {
    "xepa": (0.84, 0.15), "xepb": (0.84, 0.15), "xena": (0.42, 0.15), "xenb": (0.42, 0.15),
    "xebp": (0.84, 0.15), "xebn": (0.42, 0.15),
    "xtgn": (0.42, 0.15), "xtgp": (0.42, 0.15), "xlip": (0.84, 0.15), "xlin": (0.42, 0.15),
    "xfpa": (0.42, 0.15), "xfpb": (0.42, 0.15), "xfna": (0.42, 0.15), "xfnb": (0.42, 0.15),
    "xblp": (1.26, 0.15), "xbln": (2.0, 0.15), "xbbp": (1.26, 0.15), "xbbn": (2.0, 0.15),
}

# Each bitline driver is folded in two fingers, so its output sits between them.
FINGERS = dict(SIZES)
for name in ("xblp", "xbln", "xbbp", "xbbn"):
    for finger in "ab":
        FINGERS[f"{name}_{finger}"] = (SIZES[name][0] / 2, SIZES[name][1])

WIDTH = 10.30
WBL_X = 5.15
WBLB_X = (1.75, 8.55)
CWL_X = (2.70, 7.60)
RBL_KEEP = ((0.115, 0.535), (9.765, 10.185))   # no met2: RBL passes over
RAIL = 0.17
END = 0.145             # diffusion beyond a strip's end contact
RAIL_CONTACT = 0.18     # rail mcons keep 0.19 um from the cwldrv's across the bottom edge
TOP_MARGIN = 0.40       # the generators above have li, contacts and p+ diffusion from 0.18 um up
PSDM_TO_PAD = 0.11      # poly licons keep out of p+ implant

# HEIGHTS, bottom to top
# The logic's n row is 0.42 um high and the drivers' 1.0 um, both hung from N_TOP; the logic's gate
# pads and crossings fill the channel under its n row.
P_EDGE = 0.19 + 0.125                   # implants keep half spacing from the cwldrv's
P_TOP = P_EDGE + 0.84
WELL_TOP = P_TOP + 0.18
PAD_A = snap(P_TOP + 0.125 + PSDM_TO_PAD + CUT / 2)     # logic gate pads over the p row
PAD_B = snap(PAD_A + 0.48)              # pads a row up, clear of the en crossing under them
LN_Y = snap(PAD_B + 0.37)               # ln from the latch to its WBLB driver
# The n row's top is set by the VSS rail clearing LN_Y, or by the drivers' 1.0 um nMOS keeping
# 0.34 um from the well.
N_TOP = snap(max(LN_Y + 0.345, WELL_TOP + 0.34 + 1.0))
HEIGHT = snap(N_TOP + ENDCAP + TOP_MARGIN)
VSS_RAIL = (snap(N_TOP + ENDCAP - 0.23), snap(N_TOP + ENDCAP))
RAILS = {"VDD": (0.0, RAIL), "VSS": VSS_RAIL}
N_LOGIC = snap(N_TOP - 0.42)
N_DRIVER = snap(N_TOP - 1.0)
DRIVER_TOP = P_EDGE + 0.63
WBLB_Y = 0.57                           # the WBLB join, over the p row
ENB_Y = snap(P_EDGE + 0.42 + 0.125 + PSDM_TO_PAD + CUT / 2)   # enb, on the latch's low pads
DRIVER_PAD = snap(DRIVER_TOP + 0.17 + 0.165)  # driver gate bars, their pads clear the fingers' contact li
JOG_Y = snap(ENB_Y + 0.45)              # en crosses in poly between the latch's first two columns
CWL1_Y = 0.30                           # CWL1 on met2, under the D column

# D and its four data tracks
D_X = 4.07
D_Y = tuple(snap(0.78 + 0.68 * k) for k in range(4))

# COLUMNS
WBLB_DRIVER_X = 0.39    # first contact of the WBLB driver
ENABLE_X = 1.87         # first contact of the latch enable, which puts the CWL0 gate on its column
LATCH_X = D_X           # first contact of the latch, the D column
WBL_DRIVER_X = 7.51     # first contact of the WBL driver, whose output lands right of CWL1
TAP_X = 9.0


def via_flat(cell, x, y):
    """via with landings long along x, for a via close over a rail contact"""
    box(cell, MET1, x, y, 0.32, 0.26)
    box(cell, VIA, x, y, 0.15, 0.15)
    box(cell, MET2, x, y, 0.32, 0.26)


def stub(cell, x, y0, y1):
    li_line(cell, x, y0, x, y1)


def driver(cell, x, out, names):
    """two fingers each way around the output, gates joined by a poly bar under a pad beside it"""
    p_name, n_name = names
    p = Strip(cell, FINGERS, ["VDD", f"{p_name}_a", out, f"{p_name}_b", "VDD"], x, P_EDGE, +1, end=END).draw()
    n = Strip(cell, FINGERS, ["VSS", f"{n_name}_a", out, f"{n_name}_b", "VSS"], x, N_TOP, -1,
              end=END).draw()
    for index in range(0, 5, 2):
        p.contact(index)
        n.contact(index)

    # rails
    for xc in (p.contacts[0], p.contacts[4]):
        stub(cell, xc, RAIL_CONTACT, P_EDGE + 0.125)
        mcon(cell, xc, RAIL_CONTACT)
    for xc in (n.contacts[0], n.contacts[4]):
        stub(cell, xc, N_TOP - 0.125, VSS_RAIL[0] + 0.115)
        mcon(cell, xc, VSS_RAIL[0] + 0.115)

    # output strap in li across the channel
    output = p.contacts[2]
    stub(cell, output, P_EDGE + 0.125, N_TOP - 0.125)

    # gates
    gates = [p.gates[f"{p_name}_a"], p.gates[f"{p_name}_b"]]
    for g in gates:
        poly_run(cell, g, DRIVER_TOP + ENDCAP, N_DRIVER - ENDCAP)
    return p, n, output, gates


def bar(cell, gates, pad_x, y):
    """poly bar joining `gates` at y, with a pad at pad_x"""
    left = min(gates + [pad_x]) - 0.075
    right = max(gates + [pad_x]) + 0.075
    rect(cell, POLY, left, y - 0.075, right, y + 0.075)
    poly_pad(cell, pad_x, y)
    box(cell, NPC, pad_x, y, CUT + 0.2, CUT + 0.2)


def wdrv():
    cell = gdstk.Cell("inibit_wdrv")

    # WBLB DRIVER
    wblb_p, wblb_n, wblb, wblb_gates = driver(cell, WBLB_DRIVER_X, "WBLB", ("xbbp", "xbbn"))
    wblb_pad = snap(wblb + 0.34)
    bar(cell, wblb_gates, wblb_pad, DRIVER_PAD)

    # LATCH ENABLE
    # The CWL0 gate lands straight on its column; the end contacts take extra room so their straps
    # clear the pads beside them.
    enable_p = Strip(cell, SIZES, ["enb", "xebp", "VDD", "xepa", "em", "xepb", "en"], ENABLE_X, P_EDGE, +1,
                     wide={0: 0.28, 6: 0.24}, end=END).draw()
    enable_n = Strip(cell, SIZES, ["enb", "xebn", "VSS", "xena", "en", "xenb", "VSS"], ENABLE_X, N_TOP, -1,
                     wide={0: 0.28, 6: 0.24}, end=END).draw()
    assert abs(enable_p.gates["xepa"] - CWL_X[0]) < 1e-6
    for index in (0, 2, 6):
        enable_p.contact(index)
    for index in (0, 2, 4, 6):
        enable_n.contact(index)
    enb_x, en_p, en_n = enable_p.contacts[0], enable_p.contacts[6], enable_n.contacts[4]
    gate_en, gate_c0, gate_c1 = (enable_p.gates[name] for name in ("xebp", "xepa", "xepb"))

    stub(cell, enable_p.contacts[2], RAIL_CONTACT, P_EDGE + 0.125)
    mcon(cell, enable_p.contacts[2], RAIL_CONTACT)
    for xc in (enable_n.contacts[2], enable_n.contacts[6]):
        stub(cell, xc, N_TOP - 0.125, VSS_RAIL[0] + 0.115)
        mcon(cell, xc, VSS_RAIL[0] + 0.115)

    # gate columns and pads
    for g in (gate_en, gate_c0, gate_c1):
        poly_run(cell, g, P_TOP + ENDCAP, N_LOGIC - ENDCAP)
    c0_pad, c1_pad = snap(gate_c0 - 0.01), snap(gate_c1 + 0.01)
    for xp in (c0_pad, c1_pad):
        poly_pad(cell, xp, PAD_A)
        mcon(cell, xp, PAD_A)
    en_pad = snap(gate_en - 0.03)
    poly_pad(cell, en_pad, PAD_B)
    rect(cell, NPC, en_pad - 0.185, PAD_A - 0.185, c1_pad + 0.185, PAD_B + 0.185)

    # enb strap; en gathers on li at PAD_B
    stub(cell, enb_x, P_EDGE + 0.125, N_TOP - 0.125)
    stub(cell, en_p, P_EDGE + 0.125, PAD_B)
    stub(cell, en_n, N_TOP - 0.125, PAD_B)
    li_line(cell, en_pad, PAD_B, en_p, PAD_B)

    # CWL0 and CWL1
    via(cell, c0_pad, PAD_A)
    via(cell, c1_pad, PAD_A)
    met2_line(cell, c1_pad, CWL1_Y, c1_pad, PAD_A)
    met2_line(cell, c1_pad, CWL1_Y, CWL_X[1], CWL1_Y)

    # LATCH
    # TG and clocked feedback share the ln contact, so their clock gates cross between the first two
    # columns: en crosses in poly, enb in met1 between a low and a high pad.
    # The n strip takes the p strip's step at the 0.84 um inverter pMOS, so the columns line up.
    latch_p = Strip(cell, SIZES, ["D", "xtgp", "ln", "xfpb", "fp", "xfpa", "VDD", "xlip", "lb"], LATCH_X, P_EDGE, +1,
                    wide={0: 0.24, 2: 0.4, 8: 0.24}, end=END).draw()
    latch_n = Strip(cell, SIZES, ["D", "xtgn", "ln", "xfna", "fn", "xfnb", "VSS", "xlin", "lb"], LATCH_X, N_TOP, -1,
                    wide={0: 0.24, 2: 0.4, 6: 2 * Strip.STEP, 8: 0.24}, end=END).draw()
    for a, b in zip(latch_p.items[1::2], latch_n.items[1::2]):
        assert abs(latch_p.gates[a] - latch_n.gates[b]) < 1e-6, (a, b)
    for index in (0, 2, 6, 8):
        latch_p.contact(index)
        latch_n.contact(index)
    d_x, ln_x, supply_x, lb_x = (latch_p.contacts[k] for k in (0, 2, 6, 8))
    col1, col2, col3, col4 = (latch_p.gates[name] for name in ("xtgp", "xfpb", "xfpa", "xlip"))

    stub(cell, supply_x, RAIL_CONTACT, P_EDGE + 0.125)
    mcon(cell, supply_x, RAIL_CONTACT)
    stub(cell, supply_x, N_TOP - 0.125, VSS_RAIL[0] + 0.115)
    mcon(cell, supply_x, VSS_RAIL[0] + 0.115)
    for xc in (d_x, ln_x, lb_x):
        stub(cell, xc, P_EDGE + 0.125, N_TOP - 0.125)

    # clock crossing
    poly_run(cell, col1, P_EDGE + 0.42 + ENDCAP, ENB_Y)
    poly_pad(cell, col1, ENB_Y)
    poly_run(cell, col2, P_EDGE + 0.42 + ENDCAP, JOG_Y + 0.075)
    rect(cell, POLY, col1 - 0.075, JOG_Y - 0.075, col2 + 0.075, JOG_Y + 0.075)
    poly_run(cell, col1, JOG_Y - 0.075, N_LOGIC - ENDCAP)
    poly_pad(cell, col1, PAD_B)
    poly_run(cell, col2, PAD_B, N_LOGIC - ENDCAP)
    poly_pad(cell, col2, PAD_B)
    assert JOG_Y - ENB_Y >= 0.45 - 1e-6 and PAD_B - JOG_Y >= 0.45 - 1e-6, "the jog must clear both pads"

    # feedback and inverter gates
    for g in (col3, col4):
        poly_run(cell, g, P_EDGE + (0.84 if g == col4 else 0.42) + ENDCAP, N_LOGIC - ENDCAP)
    poly_pad(cell, col3, PAD_A)
    poly_pad(cell, col4, PAD_B)
    li_line(cell, col3, PAD_A, lb_x, PAD_A)
    rect(cell, NPC, col1 - 0.185, ENB_Y - 0.185, col1 + 0.185, ENB_Y + 0.185)
    rect(cell, NPC, col1 - 0.185, PAD_B - 0.185, col4 + 0.185, PAD_B + 0.185)
    rect(cell, NPC, col3 - 0.185, PAD_A - 0.185, col3 + 0.185, PAD_B)

    # D
    mcon(cell, d_x, PAD_A)
    via(cell, d_x, PAD_A)
    rect(cell, MET2, D_X - 0.16, D_Y[0] - 0.185, D_X + 0.16, D_Y[-1] + 0.185)

    # en from the enable to the crossing
    mcon(cell, en_p, PAD_B)
    mcon(cell, col1, PAD_B)
    met1_line(cell, en_p, PAD_B, col1, PAD_B, 0.23)

    # enb from its strap to the low pad, then up to the high pad
    mcon(cell, enb_x, ENB_Y)
    mcon(cell, col1, ENB_Y)
    mcon(cell, col2, PAD_B)
    met1_line(cell, enb_x, ENB_Y, col2, ENB_Y, 0.23)
    met1_line(cell, col2, ENB_Y, col2, PAD_B, 0.23)

    # WBL DRIVER
    wbl_p, wbl_n, wbl, wbl_gates = driver(cell, WBL_DRIVER_X, "WBL", ("xblp", "xbln"))
    wbl_pad = snap(wbl - 0.34)
    bar(cell, wbl_gates, wbl_pad, DRIVER_PAD)

    # lb from the latch to the WBL driver's pad
    mcon(cell, lb_x, DRIVER_PAD)
    mcon(cell, wbl_pad, DRIVER_PAD)
    met1_line(cell, lb_x, DRIVER_PAD, wbl_pad, DRIVER_PAD, 0.23)

    # ln from its strap to the inverter pad and back to the WBLB driver's pad
    mcon(cell, ln_x, LN_Y)
    mcon(cell, col4, PAD_B)
    mcon(cell, wblb_pad, DRIVER_PAD)
    met1_line(cell, wblb_pad, LN_Y, col4, LN_Y, 0.23)
    met1_line(cell, col4, PAD_B, col4, LN_Y, 0.23)
    met1_line(cell, wblb_pad, DRIVER_PAD, wblb_pad, LN_Y, 0.23)

    # WBL: over CWL1 on met1, back to its column on met2
    wbl_via = snap(CWL_X[1] - 0.07 - 0.14 - 0.16)
    mcon(cell, wbl, PAD_B)
    met1_line(cell, wbl_via, PAD_B, wbl, PAD_B, 0.23)
    via(cell, wbl_via, PAD_B)
    met2_line(cell, WBL_X, PAD_B, wbl_via, PAD_B)
    rect(cell, MET2, WBL_X - 0.07, PAD_B, WBL_X + 0.07, HEIGHT)

    # WBLB: join over the p row, columns up to the top edge
    mcon(cell, wblb, WBLB_Y)
    met1_line(cell, wblb, WBLB_Y, WBLB_X[1], WBLB_Y, 0.23)
    for x in WBLB_X:
        via_flat(cell, x, WBLB_Y)
        rect(cell, MET2, x - 0.07, WBLB_Y, x + 0.07, HEIGHT)

    # TAPS
    rect(cell, TAP, TAP_X - 0.125, P_EDGE, TAP_X + 0.125, P_EDGE + 0.42)
    licon(cell, TAP_X, P_EDGE + 0.21)
    stub(cell, TAP_X, RAIL_CONTACT, P_EDGE + 0.21)
    mcon(cell, TAP_X, RAIL_CONTACT)
    rect(cell, TAP, TAP_X - 0.125, N_TOP - 0.42, TAP_X + 0.125, N_TOP)
    licon(cell, TAP_X, N_TOP - 0.21)
    stub(cell, TAP_X, N_TOP - 0.21, VSS_RAIL[0] + 0.115)
    mcon(cell, TAP_X, VSS_RAIL[0] + 0.115)

    # IMPLANTS AND WELL
    # One p+ region over the p row, raised under the 0.84 um devices, and one n+ region over the n row,
    # lowered under the drivers; each tap's implant abuts them at the tap's side.
    implant_end = TAP_X - 0.25
    bottom, top = P_EDGE - 0.125, P_TOP + 0.125
    rect(cell, PSDM, wblb_p.left - 0.125, bottom, implant_end, P_EDGE + 0.42 + 0.125)
    rect(cell, PSDM, wblb_p.left - 0.125, bottom, enable_p.left - 0.125, DRIVER_TOP + 0.125)
    rect(cell, PSDM, enable_p.left - 0.125, bottom, enable_p.right + 0.125, top)
    rect(cell, PSDM, supply_x - CUT / 2 - 0.125, bottom, wbl_p.left - 0.125, top)
    rect(cell, PSDM, wbl_p.left - 0.125, bottom, implant_end, DRIVER_TOP + 0.125)
    rect(cell, NSDM, implant_end, bottom, TAP_X + 0.25, P_EDGE + 0.42 + 0.125)
    rect(cell, NSDM, wblb_n.left - 0.125, N_LOGIC - 0.125, implant_end, N_TOP + 0.125)
    rect(cell, NSDM, wblb_n.left - 0.125, N_DRIVER - 0.125, wblb_n.right + 0.125, N_TOP + 0.125)
    rect(cell, NSDM, wbl_n.left - 0.125, N_DRIVER - 0.125, implant_end, N_TOP + 0.125)
    rect(cell, PSDM, implant_end, N_LOGIC - 0.125, TAP_X + 0.25, N_TOP + 0.125)
    rect(cell, NWELL, 0, 0, WIDTH, WELL_TOP)

    # RAILS AND CWL COLUMNS
    rect(cell, MET1, 0, 0, WIDTH, RAIL)
    rect(cell, MET1, 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
    for x in CWL_X:
        rect(cell, MET2, x - 0.07, 0, x + 0.07, HEIGHT)

    for shape in cell.polygons:
        if (shape.layer, shape.datatype) == MET2:
            (x0, _), (x1, _) = shape.bounding_box()
            assert all(x1 <= left + 1e-6 or x0 >= right - 1e-6 for left, right in RBL_KEEP), "met2 on an RBL track"

    rect(cell, BOUNDARY, 0, 0, WIDTH, HEIGHT)
    label(cell, MET2, "D", D_X, D_Y[1])
    label(cell, MET2, "CWL0", CWL_X[0], HEIGHT - 0.3)
    label(cell, MET2, "CWL1", CWL_X[1], HEIGHT - 0.3)
    label(cell, MET2, "WBL", WBL_X, HEIGHT - 0.2)
    label(cell, MET2, "WBLB", WBLB_X[0], HEIGHT - 0.3)
    label(cell, MET1, "VDD", 0.4, RAIL / 2)
    label(cell, MET1, "VSS", 0.4, sum(VSS_RAIL) / 2)
    return cell


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    write(wdrv(), out / "inibit_wdrv.gds")
    print(f"inibit_wdrv {WIDTH:.3f} x {HEIGHT:.3f} um = {WIDTH * HEIGHT:.2f} um2")
