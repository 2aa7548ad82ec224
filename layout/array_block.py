import math
import sys
from pathlib import Path

import gdstk

import cwldrv
import dvdd
import pair
import tsb
import wdrv
from draw import BOUNDARY, MET1, MET2, MET3, LINE3, label, rect, via, via2, write

ROWS, PAIRS, BITS, WORDS = 16, 8, 4, 4
COLUMN = dvdd.WIDTH
PITCH = 2 * COLUMN
RBL_X = 0.325

# FOOT, bottom to top
TSB_Y = 0.0
CWLDRV_Y = TSB_Y + tsb.HEIGHT
WDRV_Y = CWLDRV_Y + cwldrv.HEIGHT
DVDD_Y = WDRV_Y + wdrv.HEIGHT
ROWS_Y = DVDD_Y + dvdd.HEIGHT
TOP = ROWS_Y + ROWS * pair.HEIGHT
RIGHT = PAIRS * PITCH

# SUPPLY SPINES on met2 beside the right edge
SPINE_WIDTH = 0.6
SPINES = dict(VDD=RIGHT + 0.7, VSS=RIGHT + 1.6, VDDA=RIGHT + 2.5)
EDGE = SPINES["VDDA"] + SPINE_WIDTH / 2 + 0.3


def column_x(column, x):
    """x in the block of a point at x in a column cell's own frame; odd columns are mirror images"""
    left = (column // 2) * PITCH
    return left + x if column % 2 == 0 else left + PITCH - x


def track(cell, y, x0=0.0, x1=RIGHT):
    rect(cell, MET3, x0, y - LINE3 / 2, x1, y + LINE3 / 2)


def strap(cell, x0, x1, y):
    """met3 strap between two met2 columns"""
    for x in (x0, x1):
        via2(cell, x, y)
    track(cell, y, x0, x1)


def place(top):
    body, width, columns = pair.pair()
    assert abs(width - PITCH) < 1e-6
    for net in ("WBLB", "VDDM1", "VDDM2"):
        assert abs(columns[net] - dvdd.COLUMNS[net]) < 1e-6, net
    assert abs(columns["CWLa"] - dvdd.COLUMNS["CWL"]) < 1e-6
    assert abs(columns["RBL"] - RBL_X) < 1e-6
    generator, write_driver, line_driver, buffer = dvdd.dvdd(), wdrv.wdrv(), cwldrv.cwldrv(), tsb.tsb()

    # Rows alternate in y so that neighbours share their VSS or VDDA rail; row 0 shares VSS with the generators.
    for k in range(PAIRS):
        left = k * PITCH
        for row in range(ROWS):
            if row % 2 == 0:
                top.add(gdstk.Reference(body, origin=(left, ROWS_Y + row * pair.HEIGHT)))
            else:
                top.add(gdstk.Reference(body, origin=(left, ROWS_Y + (row + 1) * pair.HEIGHT), x_reflection=True))
        top.add(gdstk.Reference(write_driver, origin=(left, WDRV_Y)))
        for cell, y in ((generator, DVDD_Y), (line_driver, CWLDRV_Y), (buffer, TSB_Y)):
            top.add(gdstk.Reference(cell, origin=(left, y)))
            top.add(gdstk.Reference(cell, origin=(left + PITCH, y), rotation=math.pi, x_reflection=True))
    return columns


def array():
    top = gdstk.Cell("inibit_array")
    columns = place(top)
    top.flatten()
    for shape in [shape for shape in top.polygons if (shape.layer, shape.datatype) == BOUNDARY]:
        top.remove(shape)
    top.remove(*top.labels)

    # CWL PIECES
    # Each generator takes the first piece of its column's CWL; a met3 strap over the generator brings in the second.
    cwl_y = ROWS_Y - 0.28
    for column in range(2 * PAIRS):
        first, second = column_x(column, columns["CWLa"]), column_x(column, columns["CWLb"])
        strap(top, min(first, second), max(first, second), cwl_y)
        rect(top, MET2, second - 0.07, cwl_y, second + 0.07, ROWS_Y)

    # RBL over the generator and both drivers, down to the buffer
    for column in range(2 * PAIRS):
        x = column_x(column, RBL_X)
        rect(top, MET2, x - 0.07, CWLDRV_Y - 0.2, x + 0.07, ROWS_Y)

    # BUS TRACKS
    # Every track runs the whole width from the left edge, where the periphery meets it, except DL, which
    # joins only the four buffers of its bit.
    for bit in range(BITS):
        y = WDRV_Y + wdrv.D_Y[bit]
        track(top, y)
        for k in (2 * bit, 2 * bit + 1):
            via2(top, k * PITCH + wdrv.D_X, y)
        label(top, MET3, f"DQ{bit}", 0.4, y)
    y = CWLDRV_Y + cwldrv.WREN_Y
    track(top, y)
    label(top, MET3, "WREN", 0.4, y)
    for column in range(2 * PAIRS):
        via2(top, column_x(column, cwldrv.WREN_X), y)
    for word in range(WORDS):
        y = TSB_Y + tsb.SEL_Y[word]
        track(top, y)
        label(top, MET3, f"SEL{word}", 0.4, y)
        for column in range(word, 2 * PAIRS, WORDS):
            via2(top, column_x(column, tsb.SEL_X), y)
    y = TSB_Y + tsb.RDEN_Y
    track(top, y)
    label(top, MET3, "RDEN", 0.4, y)
    for column in range(2 * PAIRS):
        via2(top, column_x(column, tsb.RDEN_X), y)
    y = TSB_Y + tsb.DL_Y
    for bit in range(BITS):
        x0, x1 = bit * 2 * PITCH + 0.2, (bit + 1) * 2 * PITCH - 0.2
        track(top, y, x0, x1)
        label(top, MET3, f"DL{bit}", (x0 + x1) / 2, y)
        for column in range(WORDS * bit, WORDS * (bit + 1)):
            via2(top, column_x(column, tsb.DL_X), y)

    # SUPPLY SPINES
    rails = dict(VDD=[], VSS=[], VDDA=[])
    for name, y0, y1 in ((name, TSB_Y + y0, TSB_Y + y1) for name, (y0, y1) in tsb.RAILS.items()):
        rails[name].append((y0, y1))
    for name, (y0, y1) in cwldrv.RAILS.items():
        rails[name].append((CWLDRV_Y + y0, CWLDRV_Y + y1))
    for name, (y0, y1) in wdrv.RAILS.items():
        rails[name].append((WDRV_Y + y0, WDRV_Y + y1))
    rails["VDDA"].append((DVDD_Y, DVDD_Y + dvdd.RAIL))
    rails["VDD"].append((DVDD_Y + dvdd.SWITCH_PAD - 0.14, DVDD_Y + dvdd.SWITCH_PAD + 0.14))
    for edge in range(ROWS + 1):
        y = ROWS_Y + edge * pair.HEIGHT
        rails["VSS" if edge % 2 == 0 else "VDDA"].append((max(y - pair.RAIL, ROWS_Y - dvdd.RAIL), min(y + pair.RAIL, TOP)))
    for name, spans in rails.items():
        x = SPINES[name]
        merged = []
        for y0, y1 in sorted(spans):
            if merged and y0 <= merged[-1][1] + 1e-6:
                merged[-1] = (merged[-1][0], max(y1, merged[-1][1]))
            else:
                merged.append((y0, y1))
        for y0, y1 in merged:
            middle = min(max((y0 + y1) / 2, 0.16), TOP - 0.16)
            rect(top, MET1, RIGHT, y0, x + 0.16, y1)
            rect(top, MET1, x - 0.16, min(y0, middle - 0.16), x + 0.16, max(y1, middle + 0.16))
            via(top, x, middle)
        rect(top, MET2, x - SPINE_WIDTH / 2, 0, x + SPINE_WIDTH / 2, TOP)
        label(top, MET2, name, x, TOP / 2)

    # PORTS
    for row in range(ROWS):
        if row % 2 == 0:
            flip = lambda y, row=row: ROWS_Y + row * pair.HEIGHT + y
        else:
            flip = lambda y, row=row: ROWS_Y + (row + 1) * pair.HEIGHT - y
        label(top, MET3, f"WWL{row}", 0.4, flip(pair.PAD_Y))
        label(top, MET3, f"RWL{row}", 0.4, flip(pair.RWL_Y))
        label(top, MET3, f"RWLB{row}", 0.4, flip(pair.QB_Y))
    rect(top, BOUNDARY, 0, 0, EDGE, TOP)
    return top


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    cell = array()
    write(cell, out / "inibit_array.gds")
    print(f"inibit_array {EDGE:.3f} x {TOP:.3f} um = {EDGE * TOP:.1f} um2, {EDGE * TOP / 256:.2f} um2 a bit; "
          f"column periphery {ROWS_Y:.3f} um high")
