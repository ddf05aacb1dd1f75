"""maegate's drawn core: the device functions, and the run that writes rect and clamp."""

import importlib
import sys
from pathlib import Path

import klayout.db as db

# ---- layers (GDS layer, datatype) ----------------------------------------------------------------------

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
CAPM = (89, 44)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

GRID = 0.005

# ---- rules in use (um) ---------------------------------------------------------------------------------

# cut: size, spacing
CUTS = {LICON: (0.17, 0.17), MCON: (0.17, 0.19), VIA1: (0.15, 0.17), VIA2: (0.20, 0.20), VIA3: (0.20, 0.20)}

# metal below, cut, metal above, enclosure below, enclosure above (two-edge values, taken on all four)
STACK = [(LI, MCON, MET1, 0.0, 0.06), (MET1, VIA1, MET2, 0.085, 0.085),
         (MET2, VIA2, MET3, 0.085, 0.085), (MET3, VIA3, MET4, 0.09, 0.065)]

IMPLANT = 0.125        # nsdm/psdm beyond diff or tap
WELL = 0.18            # nwell beyond p diff and n tap
END = 0.31             # diff beyond the outer gates: licon 0.17, 0.08 to the gate, 0.06 to the edge
INNER = 0.33           # diff between two gates
CAP = 0.13             # poly end cap beyond diff
BAR = 0.33             # gate bar height: licon 0.17 with 0.08 of poly each side


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    """One cell being drawn; every coordinate in um, snapped to the 5 nm grid."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def label(self, layer, text, x0, y0, x1, y1):
        """A port: pin shape and text on the metal."""
        self.box(PIN[layer], x0, y0, x1, y1)
        centre = db.DVector(snap((x0 + x1) / 2), snap((y0 + y1) / 2))
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.DText(text, db.DTrans(centre)))

    def cuts(self, cut, x0, y0, x1, y1):
        """As many cuts as fit in the box, centred in it."""
        size, space = CUTS[cut]
        if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
            raise ValueError(f"no room for a {cut} cut in {(x0, y0, x1, y1)}")
        pitch = size + space
        nx = int((x1 - x0 - size) / pitch + 1e-6) + 1
        ny = int((y1 - y0 - size) / pitch + 1e-6) + 1
        sx = (x0 + x1 - (nx - 1) * pitch - size) / 2
        sy = (y0 + y1 - (ny - 1) * pitch - size) / 2
        for i in range(nx):
            for j in range(ny):
                x, y = snap(sx + i * pitch), snap(sy + j * pitch)
                self.box(cut, x, y, x + size, y + size)

    def via(self, bottom, top, x0, y0, x1, y1):
        """Cuts and landing metal from `bottom` up to `top` over the box, grown where a cut needs room."""
        levels = [step[0] for step in STACK] + [STACK[-1][2]]
        for below, cut, above, enc_below, enc_above in STACK[levels.index(bottom):levels.index(top)]:
            enc = max(enc_below, enc_above)
            w = max(x1 - x0, CUTS[cut][0] + 2 * enc)
            h = max(y1 - y0, CUTS[cut][0] + 2 * enc)
            cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
            land = (cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2)
            self.box(below, *land)
            self.box(above, *land)
            self.cuts(cut, land[0] + enc, land[1] + enc, land[2] - enc, land[3] - enc)


class Mirror(Drawing):
    """Draws into another drawing's cell reflected about the vertical line x = axis, so one half's code draws
    both halves. Coordinates given and boxes returned stay those of the unreflected drawing."""

    def __init__(self, drawing, axis=0.0):
        self.layout = drawing.layout
        self.cell = drawing.cell
        self.plain = drawing
        self.axis = axis

    def box(self, layer, x0, y0, x1, y1):
        self.plain.box(layer, 2 * self.axis - x1, y0, 2 * self.axis - x0, y1)
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        return (x0, y0, x1, y1)

    def label(self, layer, text, x0, y0, x1, y1):
        self.plain.label(layer, text, 2 * self.axis - x1, y0, 2 * self.axis - x0, y1)


# ---- devices -------------------------------------------------------------------------------------------

def mos(d, kind, x, y, w, l, gates, columns, bars="top", gap=None, dummies=(None, None)):
    """A row of gate fingers on one diffusion, from its lower left corner (x, y).

    gates holds a device label for each finger, left to right; columns the net of each source/drain column
    (one more than gates). bars gives the side of each label's poly gate bar, "top" or "bottom", or one side
    for all. gap, if given, sets the space from diffusion to the bars. dummies names the net of a dummy finger
    at the left and right ends, or None. A dummy's gate and outer column are joined on li, and the column
    beside it must be on the same net, so that LVS drops it as shorted. Returns {"diff": box,
    "columns": [(net, met1 box)], "bars": {label: met1 box}}, the columns including the dummies' own.
    """
    if len(columns) != len(gates) + 1:
        raise ValueError("a row needs one more source/drain column than gates")
    sides = bars if isinstance(bars, dict) else {label: bars for label in gates}
    for side in ("top", "bottom"):
        if len({label for label in gates if sides[label] == side}) > 1:
            raise ValueError(f"two gate bars on the {side} side")
    both = len(set(sides[label] for label in gates)) > 1

    left, right = dummies
    if left is not None and columns[0] != left or right is not None and columns[-1] != right:
        raise ValueError("a dummy needs the column beside it on its own net")
    gates = [None] * (left is not None) + list(gates) + [None] * (right is not None)
    columns = [left] * (left is not None) + list(columns) + [right] * (right is not None)

    starts = [x + END + i * (l + INNER) for i in range(len(gates))]
    right = starts[-1] + l + END
    d.box(DIFF, x, y, right, y + w)
    d.box(NSDM if kind == "n" else PSDM, x - IMPLANT, y - IMPLANT, right + IMPLANT, y + w + IMPLANT)

    # source and drain columns
    row = {"diff": (x, y, right, y + w), "columns": [], "bars": {}}
    centres = [x + END - 0.165] + [gx + l + INNER / 2 for gx in starts[:-1]] + [starts[-1] + l + 0.165]
    for net, cx in zip(columns, centres):
        d.cuts(LICON, cx - 0.085, y + 0.06, cx + 0.085, y + w - 0.06)
        d.box(LI, cx - 0.085, y - 0.02, cx + 0.085, y + w + 0.02)
        d.cuts(MCON, cx - 0.085, y + 0.06, cx + 0.085, y + w - 0.06)
        row["columns"].append((net, d.box(MET1, cx - 0.115, y - 0.02, cx + 0.115, y + w + 0.02)))

    # gate bars: 0.11 clears the licons of the bar from diff; 0.34 also clears the far side's end caps
    if gap is None:
        gap = 0.34 if both else 0.11
    for label in dict.fromkeys(label for label in gates if label is not None):
        fingers = [gx for gx, name in zip(starts, gates) if name == label]
        b0 = y + w + gap if sides[label] == "top" else y - gap - BAR
        bx0, bx1 = fingers[0], fingers[-1] + l
        if bx1 - bx0 < BAR:
            bx0, bx1 = (bx0 + bx1 - BAR) / 2, (bx0 + bx1 + BAR) / 2
        d.box(POLY, bx0, b0, bx1, b0 + BAR)
        d.cuts(LICON, bx0 + 0.08, b0 + 0.08, bx1 - 0.08, b0 + BAR - 0.08)
        d.box(NPC, bx0 - 0.02, b0 - 0.02, bx1 + 0.02, b0 + BAR + 0.02)
        d.box(LI, bx0, b0 + 0.08, bx1, b0 + BAR - 0.08)
        d.cuts(MCON, bx0 + 0.08, b0 + 0.08, bx1 - 0.08, b0 + BAR - 0.08)
        row["bars"][label] = d.box(MET1, bx0, b0 + 0.05, bx1, b0 + BAR - 0.05)

    # fingers: end cap on the far side, run into the bar on the near side
    for gx, label in zip(starts, gates):
        if label is not None:
            side = sides[label]
        else:
            # a dummy's pad faces away from its neighbour's bar
            first = gx == starts[0]
            side = "bottom" if sides[gates[1] if first else gates[-2]] == "top" else "top"
        if side == "top":
            d.box(POLY, gx, y - CAP, gx + l, y + w + gap)
        else:
            d.box(POLY, gx, y - gap, gx + l, y + w + CAP)
        if label is None:
            dummy(d, gx, l, y, w, gap, side, centres[0] if first else centres[-1])
    return row


def dummy(d, gx, l, y, w, gap, side, outer):
    """The gate pad of a dummy finger at gx, joined on li to its outer column, centred at x = outer."""
    b0 = y + w + gap if side == "top" else y - gap - BAR
    centre = gx + l / 2
    width = max(l, BAR)
    d.box(POLY, centre - width / 2, b0, centre + width / 2, b0 + BAR)
    d.box(LICON, centre - 0.085, b0 + 0.08, centre + 0.085, b0 + BAR - 0.08)
    d.box(NPC, centre - width / 2 - 0.02, b0 - 0.02, centre + width / 2 + 0.02, b0 + BAR + 0.02)
    reach = 0.165 if outer < centre else -0.165
    d.box(LI, outer - 0.085 * (1 if outer < centre else -1), b0 + 0.08, centre + reach, b0 + BAR - 0.08)
    if side == "top":
        d.box(LI, outer - 0.085, y + w, outer + 0.085, b0 + BAR - 0.08)
    else:
        d.box(LI, outer - 0.085, b0 + 0.08, outer + 0.085, y)


def tap(d, kind, x0, y0, x1, y1, inset=0.0):
    """A substrate tie (kind "p") or well tie (kind "n") over the box, up to met1; returns the met1 box.
    Cuts keep `inset` more from the ends of the strip, where another strip may join it."""
    d.box(TAP, x0, y0, x1, y1)
    d.box(PSDM if kind == "p" else NSDM, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    along = (1, 0) if x1 - x0 >= y1 - y0 else (0, 1)

    def inside(margin):
        mx, my = along[0] * (margin + inset), along[1] * (margin + inset)
        return x0 + mx, y0 + my, x1 - mx, y1 - my

    # licon 0.12 inside the tap along its length, centred across it; mcon 0.06 inside the met1
    d.cuts(LICON, *inside(0.12))
    d.box(LI, x0, y0, x1, y1)
    d.cuts(MCON, *inside(0.06))
    return d.box(MET1, x0, y0, x1, y1)


def ring(d, kind, x0, y0, x1, y1, width=0.34):
    """A tie ring whose inner edge is the box; for kind "n" the well covers it. Returns the outer box."""
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    tap(d, kind, outer[0], outer[1], outer[2], y0)
    tap(d, kind, outer[0], y1, outer[2], outer[3])
    tap(d, kind, outer[0], y0, x0, y1, inset=0.2)
    tap(d, kind, x1, y0, outer[2], y1, inset=0.2)
    if kind == "n":
        d.box(NWELL, outer[0] - WELL, outer[1] - WELL, outer[2] + WELL, outer[3] + WELL)
    return outer


def resistor(d, x, y, length, segments=1, pitch=1.0, w=0.35):
    """res_high_po of body `length`, as equal vertical segments from (x, y) joined in series on li.

    Returns the li boxes of its two ends. Straight segments joined on li are merged by LVS into one
    resistor, where a bent body would read about 2 w longer per bend.
    """
    part = snap(length / segments)
    head = 2.08                                   # licon 2.0 long from the body's end, 0.08 of poly past it
    ends = []
    for i in range(segments):
        cx = x + i * pitch + w / 2
        d.box(POLY, cx - w / 2, y - head, cx + w / 2, y + part + head)
        d.box(POLY_RES, cx - w / 2, y, cx + w / 2, y + part)
        pair = []
        for h0 in (y - 2.0, y + part):
            d.box(LICON, cx - 0.095, h0, cx + 0.095, h0 + 2.0)
            pair.append(d.box(LI, cx - w / 2, h0 - 0.08, cx + w / 2, h0 + 2.08))
        ends.append(pair)
    x1 = x + (segments - 1) * pitch + w
    d.box(NPC, x - 0.095, y - head - 0.095, x1 + 0.095, y + part + head + 0.095)
    d.box(RPM, x - 0.46, y - head - 0.2, x1 + 0.46, y + part + head + 0.2)
    d.box(PSDM, x - 0.775, y - head - 0.775, x1 + 0.775, y + part + head + 0.775)
    for i in range(segments - 1):
        a, b = ends[i][(i + 1) % 2], ends[i + 1][(i + 1) % 2]
        d.box(LI, a[0], a[1], b[2], a[3])
    return ends[0][0], ends[-1][segments % 2]


def mim(d, x, y, w, l):
    """cap_mim_m3_1 of w x l from (x, y). Returns the top plate (met4) and the bottom plate's free strip (met3),
    a 0.5 um strip 0.7 um right of the capm where the bottom plate can be reached."""
    d.box(CAPM, x, y, x + w, y + l)
    d.box(MET3, x - 0.2, y - 0.2, x + w + 1.4, y + l + 0.2)
    d.cuts(VIA3, x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3)
    top = d.box(MET4, x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    return top, (snap(x + w + 0.9), snap(y - 0.2), snap(x + w + 1.4), snap(y + l + 0.2))


# ---- the run -------------------------------------------------------------------------------------------

def picture(gds, png):
    """A PNG of the drawn cell in the kit's layer colours."""
    import os
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(str(png), 900, 600, 0, 0, 0, db.DBox(), False)


def main(argv):
    """core.py GDS_FOLDER PNG_FOLDER [CELL ...]: writes CELL.gds and layout-CELL.png (default: rect and clamp)."""
    if len(argv) < 3:
        raise SystemExit(main.__doc__)
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    gds_folder, png_folder = Path(argv[1]), Path(argv[2])
    gds_folder.mkdir(parents=True, exist_ok=True)
    for name in argv[3:] or ["rect", "clamp"]:
        block = importlib.import_module(name)
        layout = db.Layout()
        layout.dbu = 0.001
        block.draw(layout)
        gds = gds_folder / f"{name}.gds"
        layout.write(str(gds))
        picture(gds, png_folder / f"layout-{name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
