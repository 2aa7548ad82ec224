import gdstk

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
LVTN = (125, 44)
NPC = (95, 20)
TEXT = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
BOUNDARY = (235, 4)

# RULES WITH MARGIN
CUT = 0.17          # licon and mcon
GATE_CUT = 0.155    # contact centre to gate edge
DIFF_END = 0.125    # contact centre to diffusion end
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
def licon(cell, x, y, vertical=True):
    """licon with its li landing, the li long along y or along x"""
    box(cell, LICON, x, y, CUT, CUT)
    if vertical:
        box(cell, LI, x, y, CUT, CUT + 0.16)
    else:
        box(cell, LI, x, y, CUT + 0.16, CUT)


def poly_contact(cell, x, y, vertical=False):
    """poly pad, licon and its npc; the pad is long along x unless vertical"""
    if vertical:
        box(cell, POLY, x, y, CUT + 0.1, CUT + 0.16)
    else:
        box(cell, POLY, x, y, CUT + 0.16, CUT + 0.1)
    licon(cell, x, y, vertical)
    box(cell, NPC, x, y, CUT + 0.2, CUT + 0.2)


def poly_pad(cell, x, y, vertical_li=True):
    """poly pad long along y, with its licon and li landing"""
    box(cell, POLY, x, y, CUT + 0.1, CUT + 0.16)
    licon(cell, x, y, vertical_li)


def poly_run(cell, x, y0, y1, width=0.15):
    """vertical poly with square ends, for joining a gate to its pad or bar"""
    rect(cell, POLY, x - width / 2, y0, x + width / 2, y1)


def mcon(cell, x, y, vertical=False):
    box(cell, LI, x, y, CUT, CUT)
    box(cell, MCON, x, y, CUT, CUT)
    if vertical:
        box(cell, MET1, x, y, CUT + 0.06, CUT + 0.12)
    else:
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


def li_line(cell, x0, y0, x1, y1, width=CUT):
    """li path between two points on a horizontal or vertical line"""
    half = width / 2
    rect(cell, LI, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def met1_line(cell, x0, y0, x1, y1, width=0.14):
    half = width / 2
    rect(cell, MET1, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def met2_line(cell, x0, y0, x1, y1, width=0.14):
    half = width / 2
    rect(cell, MET2, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def contact_rows(width):
    """offsets from the diffusion edge of the contacts that fit across a device of `width`"""
    count = max(1, int((width - 0.12 + CUT) / 0.34 + 1e-6))
    return [DIFF_END + 0.34 * k for k in range(count)]


# STRIP OF DEVICES
class Strip:
    """Transistors in a line along x on one diffusion, gates vertical, every device grown from the
    same diffusion edge.

    `items` alternates contact nets and device names, starting and ending with a contact:
    ["VSS", "xpdl", "Q", "xaxl", "X"]. Each device's W and L come from `sizes`. `edge` is the shared
    diffusion edge and `sign` is +1 when the devices grow upward from it. `wide` gives a contact
    (by its index in items) extra length of diffusion, split evenly on its two sides."""

    STEP = 0.03     # extra room beside a contact shared by devices of unequal width

    def __init__(self, cell, sizes, items, x, edge, sign, wide=None, end=DIFF_END):
        self.cell, self.sizes, self.items = cell, sizes, items
        self.end = end
        wide = wide or {}
        self.edge, self.sign = edge, sign
        self.contacts = {}      # index of the contact in items -> x
        self.gates = {}         # device name -> x
        devices = items[1::2]
        position = x
        self.contacts[0] = snap(position)
        for k, name in enumerate(devices):
            left_extra = self._step(k - 1, k)
            right_extra = self._step(k, k + 1)
            length = sizes[name][1]
            gate = position + GATE_CUT + left_extra + wide.get(2 * k, 0) / 2 + length / 2
            position = gate + length / 2 + GATE_CUT + right_extra + wide.get(2 * k + 2, 0) / 2
            self.gates[name] = snap(gate)
            self.contacts[2 * k + 2] = snap(position)
        self.left = self.contacts[0] - end
        self.right = self.contacts[len(items) - 1] + end

    def _step(self, a, b):
        devices = self.items[1::2]
        if a < 0 or b >= len(devices):
            return 0.0
        return self.STEP if self.sizes[devices[a]][0] != self.sizes[devices[b]][0] else 0.0

    def width(self, name):
        return self.sizes[name][0]

    def y(self, offset):
        return self.edge + self.sign * offset

    def draw(self):
        devices = self.items[1::2]
        for k, name in enumerate(devices):
            width, length = self.sizes[name]
            left, right = self.contacts[2 * k], self.contacts[2 * k + 2]
            # where a neighbour is narrower, this device's diffusion stops at the shared contact's edge
            ends = []
            for xc, other, away in ((left, k - 1, -1), (right, k + 1, 1)):
                inside = 0 <= other < len(devices)
                narrower = inside and self.sizes[devices[other]][0] < width
                ends.append(xc + away * (CUT / 2 if narrower else DIFF_END if inside else self.end))
            rect(self.cell, DIFF, ends[0], self.y(0), ends[1], self.y(width))
            gate = self.gates[name]
            rect(self.cell, POLY, gate - length / 2, self.y(-ENDCAP), gate + length / 2, self.y(width + ENDCAP))
        return self

    def contact(self, index, count=None, rows=None):
        """licons on contact `index`, joined by li; returns the y of the one nearest the edge and
        of the farthest. `rows` gives the licons' offsets from the edge instead of the default."""
        devices = self.items[1::2]
        near = [devices[k] for k in (index // 2 - 1, index // 2) if 0 <= k < len(devices)]
        width = min(self.sizes[name][0] for name in near)
        offsets = rows or (contact_rows(width)[:count] if count else contact_rows(width))
        ys = [self.y(offset) for offset in offsets]
        x = self.contacts[index]
        for y in ys:
            licon(self.cell, x, y)
        li_line(self.cell, x, ys[0], x, ys[-1])
        return ys[0], ys[-1]

    def x_of(self, net):
        """x of every contact on `net`"""
        return [self.contacts[k] for k in range(0, len(self.items), 2) if self.items[k] == net]

    def top(self, name):
        """y of the far diffusion edge of a device"""
        return self.y(self.sizes[name][0])


# TAPS
def tap_block(cell, x0, y0, x1, y1, implant):
    """tap diffusion with one licon at its centre and the implant around it"""
    rect(cell, TAP, x0, y0, x1, y1)
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    licon(cell, (x0 + x1) / 2, (y0 + y1) / 2)


def write(cell, path):
    cell.flatten()
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(path)
