"""clamp: rows of devices on the left, a channel of met3 spines, MIMs on the right and over the rows."""

from core import LI, MET1, MET2, MET3, MET4, NWELL, WELL, Drawing, mim, mos, resistor, tap

# one met3 spine a net; VRECT first, so that its bus from the shunt meets it without crossing another
NETS = ["VRECT", "VSS", "gate", "tail", "pullup", "refleg", "pulldown", "sense", "spare", "nobias", "hold",
        "NB", "VREF", "tap1", "tap2", "quiet", "lead"]
CHANNEL = 23.5
PITCH = 0.8
SPINE = 0.4
SPACE = {MET1: 0.14, MET2: 0.14, MET4: 0.3}
LAND = 0.37                            # via2 landing
STACK = 0.65                           # li to met4 on a resistor's end, tall enough for met3's least area

TIE = 0.34                             # tie strip height
RAIL = (-1.5, -1.0)                    # substrate tie up the left side
BUS = (14.2, 16.2)                     # VRECT on met3, 1.34 clear of Cc's plate (Magic's capm rule)
MIM_X = 38.6
MIM_GAP = 2.0                          # capm to capm: 1.34 to the other plate's met3, which overhangs 0.2


class Channel:
    """The met3 spines and the wires that reach them, checked for shorts as they are drawn."""

    def __init__(self, d, x0, nets):
        self.d = d
        self.x = {net: x0 + i * PITCH for i, net in enumerate(nets)}
        self.span = {}
        self.wires = {MET1: [], MET2: [], MET4: []}

    def clear(self, layer, net, box):
        x0, y0, x1, y1 = box
        space = SPACE[layer]
        for other, (a0, b0, a1, b1) in self.wires[layer]:
            if other != net and x0 < a1 + space and a0 < x1 + space and y0 < b1 + space and b0 < y1 + space:
                return False
        return True

    def note(self, layer, net, box):
        x0, y0, x1, y1 = box
        box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        if not self.clear(layer, net, box):
            raise ValueError(f"{net} on layer {layer} at {box} comes too near another net")
        self.wires[layer].append((net, box))

    def grown(self, net, y0, y1, x):
        sx = self.x[net]
        middle, height = (y0 + y1) / 2, max(y1 - y0, LAND)
        return (min(x, sx), middle - height / 2, max(x, sx + SPINE), middle + height / 2)

    def extend(self, net, y0, y1):
        low, high = self.span.get(net, (y0, y1))
        self.span[net] = (min(low, y0), max(high, y1))

    def reach(self, net, y0, y1, x, layer=MET2):
        """A wire on met1, met2 or met4 from x to the net's spine at y0..y1, and its via to the spine."""
        sx = self.x[net]
        box = self.grown(net, y0, y1, x)
        self.note(layer, net, box)
        if layer == MET1:
            self.note(MET2, net, (sx, box[1], sx + SPINE, box[3]))
        self.d.box(layer, min(x, sx), y0, max(x, sx + SPINE), y1)
        if layer == MET4:
            self.d.via(MET3, MET4, sx, y0, sx + SPINE, y1)
        else:
            self.d.via(layer, MET3, sx, y0, sx + SPINE, y1)
        self.extend(net, y0, y1)

    def free(self, net, low, high, x, layer=MET2, height=0.4, stack=None):
        """The lowest y0 from `low` at which a wire of `height` from x to the spine stays clear, below `high`;
        with `stack` (x0, x1), also room there for a via stack from li."""
        y = low
        while y + max(height, STACK if stack else 0) <= high + 1e-6:
            fits = self.clear(layer, net, self.grown(net, y, y + height, x))
            if stack is not None:
                for level in (MET1, MET2):
                    fits = fits and self.clear(level, None, (stack[0], y, stack[1], y + STACK))
                fits = fits and self.clear(MET4, net, (stack[0], y, stack[1], y + STACK))
            if fits:
                return y
            y += 0.05
        raise ValueError(f"no room for {net} between {low} and {high}")

    def head(self, net, end, low=None):
        """A resistor's end: a via stack from its li up to met4, at a free height, and met4 to the spine."""
        x0, y0, x1, y1 = end
        y = self.free(net, low or y0, y1, x0, layer=MET4, stack=(x0 - 0.05, x1 + 0.05))
        self.d.via(LI, MET4, x0, y, x1, y + STACK)
        for level in (MET1, MET2, MET4):
            self.note(level, net, (x0 - 0.05, y, x1 + 0.05, y + STACK))
        self.reach(net, y, y + 0.4, x0, layer=MET4)

    def draw(self):
        for net, (low, high) in self.span.items():
            high = max(high, low + 0.7)
            self.span[net] = (low, high)
            self.d.box(MET3, self.x[net], low, self.x[net] + SPINE, high)


def cap(d, ch, x, y, size, top_net, bottom_net):
    """A MIM whose bottom plate reaches its spine on met2 and top plate on met4, each at a free height."""
    top, strip = mim(d, x, y, size, size)
    ch.note(MET4, top_net, top)
    low = ch.free(bottom_net, y, y + size, strip[0])
    d.via(MET2, MET3, strip[0], low, strip[2], low + 0.4)
    ch.reach(bottom_net, low, low + 0.4, strip[0])
    high = ch.free(top_net, top[1], top[3], top[2] - 0.5, layer=MET4, height=0.6)
    ch.reach(top_net, high, high + 0.6, top[2] - 0.5, layer=MET4)
    return top


# ---- rows ----------------------------------------------------------------------------------------------

def rail(d, row, net, y):
    """Every column of `net` on met1 to height y, such as a tie strip's edge."""
    for name, (x0, y0, x1, y1) in row["columns"]:
        if name == net:
            d.box(MET1, x0, min(y, y0), x1, max(y, y1))


def join(d, row, net, bar):
    """Every column of `net` up or down to a gate bar, as a diode or a dummy's outer column."""
    for name, (x0, y0, x1, y1) in row["columns"]:
        if name == net:
            if bar[1] > y1:
                d.box(MET1, x0, y1, x1, bar[3])
            else:
                d.box(MET1, x0, bar[1], x1, y0)
            d.box(MET1, min(x0, bar[0]), bar[1], max(x1, bar[2]), bar[3])


def track(d, ch, row, net, y0, y1):
    """A met2 track at y0..y1 over the row, on every column of `net`, to the net's spine."""
    columns = [box for name, box in row["columns"] if name == net]
    for x0, _, x1, _ in columns:
        d.via(MET1, MET2, x0, y0, x1, y1)
    ch.reach(net, y0, y1, columns[0][0] - 0.045)


def gate(d, ch, row, label, net):
    """The label's gate bar run out past the row's right end on met1, then to the net's spine on met2."""
    x0, y0, x1, y1 = row["bars"][label]
    end = row["diff"][2] + 0.7
    d.box(MET1, x0, y0, end, y1)
    low, high = (y0, y0 + 0.4) if y0 > row["diff"][3] else (y1 - 0.4, y1)
    d.via(MET1, MET2, end - 0.4, low, end, high)
    ch.reach(net, low, high, end - 0.4)


def nrow(d, ch, y, w, l, gates, columns, bars="top", dummies=(None, None), tie=0.75, reach=None):
    """An NMOS row at y whose VSS columns run down to a tie strip on the rail; returns the row."""
    row = mos(d, "n", 0.0, y, w, l, gates, columns, bars=bars, dummies=dummies)
    strip = tap(d, "p", RAIL[1], y - tie - TIE, reach or row["diff"][2] + 0.3, y - tie)
    rail(d, row, "VSS", strip[3])
    return row


def prow(d, ch, y, w, l, gates, columns, dummies=(None, None)):
    """A PMOS row at y in the VRECT well, bar on top, VRECT columns down to a well tie strip."""
    row = mos(d, "p", 0.0, y, w, l, gates, columns, bars="top", gap=0.17, dummies=dummies)
    strip = tap(d, "n", -0.5, y - 0.8 - TIE, row["diff"][2] + 0.3, y - 0.8)
    ch.reach("VRECT", strip[1], strip[3], strip[2], layer=MET1)
    rail(d, row, "VRECT", strip[3])
    return row


def draw(layout):
    d = Drawing(layout, "clamp")
    ch = Channel(d, CHANNEL, NETS)

    # VSS bus under the shunt, on the substrate rail
    bus = tap(d, "p", RAIL[0], 0.0, 4.0, 0.6)
    d.box(MET1, RAIL[0], 0.0, 4.0, 1.0)
    d.via(MET1, MET2, RAIL[0], 0.0, 4.0, 1.0)
    ch.reach("VSS", 0.0, 1.0, RAIL[0])
    d.label(MET1, "VSS", *bus)

    # shunt: six 10 um fingers, every column strapped on met2 to its bus
    shunt = mos(d, "n", 0.0, 1.4, 10.0, 0.15, ["S"] * 6, ["VSS", "VRECT"] * 3 + ["VSS"])
    for net, (x0, y0, x1, y1) in shunt["columns"]:
        d.via(MET1, MET2, x0, y0 + 0.06, x1, y1 - 0.06)
        if net == "VSS":
            d.box(MET1, x0, bus[3], x1, y0)
            d.box(MET2, x0 - 0.045, 0.0, x1 + 0.045, y1 - 0.06)
        else:
            d.box(MET2, x0 - 0.045, y0 + 0.06, x1 + 0.045, BUS[1])
            d.via(MET2, MET3, x0 - 0.045, BUS[0], x1 + 0.045, BUS[1])
    gate(d, ch, shunt, "S", "gate")
    d.box(MET3, 0.0, BUS[0], ch.x["VRECT"], BUS[1])
    ch.extend("VRECT", *BUS)
    d.label(MET3, "VRECT", 0.0, BUS[0], 3.0, BUS[1])

    # Cc beside the shunt, its top plate up to the bus
    top, strip = mim(d, 5.0, 0.5, 12.25, 12.25)
    ch.note(MET4, "VRECT", top)
    low = ch.free("gate", 0.5, 12.75, strip[0])
    d.via(MET2, MET3, strip[0], low, strip[2], low + 0.4)
    ch.reach("gate", low, low + 0.4, strip[0])
    d.box(MET4, 6.0, top[3] - 0.5, 7.0, BUS[1])
    d.via(MET3, MET4, 6.0, BUS[0], 7.0, BUS[1])
    y = BUS[1] + 1.5

    floor = y

    # pair: VREF's device beside the two sense devices, one tail column between them
    pair = nrow(d, ch, y + 1.0 + TIE, 4.0, 0.18, ["V", "C", "C"], ["refleg", "tail", "pullup", "tail"],
                bars={"V": "bottom", "C": "top"}, dummies=("refleg", "tail"), tie=1.0)
    py = pair["diff"][1]
    track(d, ch, pair, "refleg", py + 0.4, py + 0.77)
    track(d, ch, pair, "tail", py + 1.8, py + 2.17)
    track(d, ch, pair, "pullup", py + 3.2, py + 3.57)
    gate(d, ch, pair, "V", "VREF")
    gate(d, ch, pair, "C", "sense")
    y = pair["diff"][3] + 2.0

    # tail on the tap
    tail = nrow(d, ch, y + 0.75 + TIE, 1.0, 1.0, ["T"] * 4, ["VSS", "tail", "VSS", "tail", "VSS"],
                dummies=("VSS", "VSS"))
    ty = tail["diff"][1]
    track(d, ch, tail, "tail", ty + 0.3, ty + 0.67)
    gate(d, ch, tail, "T", "sense")
    y = ty + 2.3

    # pull-down mirror of the gate, diode at the right
    mirror = nrow(d, ch, y + 0.75 + TIE, 1.0, 1.0, ["M"] * 7, ["VSS", "gate"] * 3 + ["VSS", "pulldown"],
                  dummies=("VSS", "pulldown"))
    my = mirror["diff"][1]
    track(d, ch, mirror, "gate", my + 0.3, my + 0.67)
    join(d, mirror, "pulldown", mirror["bars"]["M"])
    gate(d, ch, mirror, "M", "pulldown")
    y = my + 2.3

    # NB units: the release tail's two and the flag's one
    units = nrow(d, ch, y + 0.75 + TIE, 1.0, 4.0, ["N"] * 3, ["VSS", "spare", "VSS", "nobias"],
                 dummies=("VSS", "nobias"))
    uy = units["diff"][1]
    track(d, ch, units, "spare", uy + 0.03, uy + 0.4)
    track(d, ch, units, "nobias", uy + 0.58, uy + 0.95)
    gate(d, ch, units, "N", "NB")
    y = uy + 2.3

    # release switch
    switch = nrow(d, ch, y + 0.75 + TIE, 1.0, 0.15, ["W"], ["tail", "spare"])
    sy = switch["diff"][1]
    track(d, ch, switch, "tail", sy + 0.03, sy + 0.4)
    track(d, ch, switch, "spare", sy + 0.58, sy + 0.95)
    gate(d, ch, switch, "W", "gate")
    y = sy + 2.3

    # start-up hold and the flag's pull-down, both on the gate
    hold = nrow(d, ch, y + 0.75 + TIE, 2.0, 0.15, ["H"], ["gate", "VSS"], reach=4.9)
    hy = hold["diff"][1]
    flag = mos(d, "n", 3.0, hy, 0.42, 1.0, ["F"], ["gate", "VSS"])
    rail(d, flag, "VSS", hy - 0.75)
    for row in (hold, flag):
        x0, _, x1, _ = row["columns"][0][1]
        d.via(MET1, MET2, x0, hy + 0.03, x1, hy + 0.4)
    ch.reach("gate", hy + 0.03, hy + 0.4, hold["columns"][0][1][0] - 0.045)
    gate(d, ch, flag, "F", "nobias")
    gate(d, ch, hold, "H", "hold")
    y = hold["diff"][3] + 1.3

    # start-up detector on tap2
    detector = nrow(d, ch, y + 0.75 + TIE, 1.0, 1.0, ["D"], ["hold", "VSS"])
    dy = detector["diff"][1]
    track(d, ch, detector, "hold", dy + 0.3, dy + 0.67)
    gate(d, ch, detector, "D", "tap2")
    tap(d, "p", RAIL[0], bus[3], RAIL[1], dy - 0.75, inset=0.25)

    # the ladder's bottom MIM over the NMOS rows, its VSS plate down
    cap(d, ch, 0.5, floor + 0.2, 18.1, "tap1", "VSS")
    y = dy + 2.3

    # PMOS mirrors in one VRECT well
    well = y + 0.5
    down = prow(d, ch, well + 1.0 + TIE + 0.8, 1.0, 0.5, ["R"] * 5,
                ["refleg", "VRECT", "pulldown", "VRECT", "pulldown", "VRECT"], dummies=("refleg", "VRECT"))
    ry = down["diff"][1]
    track(d, ch, down, "pulldown", ry + 0.3, ry + 0.67)
    join(d, down, "refleg", down["bars"]["R"])
    gate(d, ch, down, "R", "refleg")

    up = prow(d, ch, ry + 2.3 + TIE + 0.8, 1.0, 0.5, ["U"] * 3, ["VRECT", "gate", "VRECT", "pullup"],
              dummies=("VRECT", "pullup"))
    uy = up["diff"][1]
    track(d, ch, up, "gate", uy + 0.3, uy + 0.67)
    join(d, up, "pullup", up["bars"]["U"])
    gate(d, ch, up, "U", "pullup")

    # the flag's leak from VRECT
    leak = prow(d, ch, uy + 2.3 + TIE + 0.8, 0.42, 0.15, ["L"], ["nobias", "VRECT"])
    ly = leak["diff"][1]
    track(d, ch, leak, "nobias", ly + 0.025, ly + 0.395)
    join(d, leak, "VRECT", leak["bars"]["L"])
    d.box(NWELL, -0.5 - WELL, well, down["diff"][2] + 0.3 + WELL, leak["bars"]["L"][3] + 0.5)
    y = leak["bars"]["L"][3] + 0.5 + WELL + 1.5

    ladder(d, ch, y)
    resistors(d, ch, 39.8)

    # the other MIMs right of the channel, bottom to top
    y = 0.5
    for size, top_net, bottom_net in ((12.25, "tap2", "tap1"), (12.25, "quiet", "tap2"), (10.0, "lead", "sense"),
                                      (3.16, "VRECT", "hold"), (2.0, "VRECT", "nobias")):
        cap(d, ch, MIM_X, y, size, top_net, bottom_net)
        y += size + MIM_GAP

    ch.draw()
    for port in ("NB", "VREF"):
        low, high = ch.span[port]
        d.label(MET3, port, ch.x[port], low, ch.x[port] + SPINE, high)
    return d.cell


def ladder(d, ch, y):
    """xs1 to xs3 side by side in their own wells, dummies at both ends; each net climbs to its own level."""
    units = [("quiet", "tap2", ("quiet", None)), ("tap2", "tap1", (None, None)), ("tap1", "VSS", (None, "VSS"))]
    levels = {net: y + 2.6 + 0.7 * i for i, net in enumerate(["quiet", "tap2", "tap1", "VSS"])}
    climbs = []
    for i, (source, drain, dummies) in enumerate(units):
        x = 1.0 + 4.0 * i
        unit = mos(d, "p", x, y + 1.3, 0.42, 0.15, ["S"], [source, drain], gap=0.17, dummies=dummies)
        x0, _, x1, _ = unit["diff"]
        strip = tap(d, "n", x0 - 0.3, y, x1 + 0.3, y + TIE)
        rail(d, unit, source, strip[3])
        bar = unit["bars"]["S"]
        join(d, unit, drain, bar)
        d.box(NWELL, strip[0] - WELL, strip[1] - WELL, strip[2] + WELL, bar[3] + 0.3)
        climbs.append((drain, (bar[0], bar[1], bar[0] + 0.3)))
        # the source's tie reaches out left of its well and climbs there
        d.box(MET1, x0 - 1.5, y, strip[0], y + TIE)
        climbs.append((source, (x0 - 1.5, y, x0 - 1.2)))
    for net, (x0, y0, x1) in climbs:
        top = levels[net]
        d.box(MET1, x0, y0, x1, top + 0.4)
        d.via(MET1, MET2, x0, top, x1, top + 0.4)
    for net, top in levels.items():
        start = min(x0 for name, (x0, _, _) in climbs if name == net)
        ch.reach(net, top, top + 0.4, start)


def resistors(d, ch, base):
    """The lead's sense resistor as one meander of equal segments, and the two filters, right of the rows."""
    sense_end, tap_end = resistor(d, 12.5, base, 200.0, segments=10)
    ch.head("sense", sense_end)
    ch.head("tap1", tap_end)
    for x, length, bottom in ((8.5, 11.0, "quiet"), (9.5, 9.0, "lead")):
        y = base + settle(ch, x, base, length, bottom)
        low, high = resistor(d, x, y, length)
        ch.head(bottom, low)
        ch.head("VRECT", high)


def settle(ch, x, base, length, bottom):
    """The lowest lift from base at which both ends of a straight resistor find room for their stacks."""
    for step in range(60):
        y = base + 0.1 * step
        try:
            for net, y0 in ((bottom, y - 2.08), ("VRECT", y + length - 0.08)):
                ch.free(net, y0, y0 + 2.16, x, layer=MET4, stack=(x - 0.05, x + 0.4))
        except ValueError:
            continue
        return 0.1 * step
    raise ValueError(f"no height for the resistor at x = {x}")
