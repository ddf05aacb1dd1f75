"""clamp: rows of devices on the left, a channel of met3 spines, MIMs on the right and over the rows."""

from core import LI, MET1, MET2, MET3, MET4, NWELL, WELL, Drawing, mim, mos, resistor, tap

# one met3 spine for each net, VRECT first so that its bus from the shunt meets it without a crossing
NETS = ["VRECT", "VSS", "tail", "sense", "surge", "nobias", "hold", "NB", "local", "diode", "boost", "half", "quiet",
        "lead"]
CHANNEL = 19.4
PITCH = 0.8
SPINE = 0.4
SPACE = {MET1: 0.14, MET2: 0.14, MET4: 0.3}
LAND = 0.37                            # via2 landing
STACK = 0.65                           # li to met4 on a resistor's end, tall enough for met3's least area

TIE = 0.34                             # tie strip height
RAIL = (-1.5, -1.0)                    # substrate tie up the left side
BUS = (14.2, 16.2)                     # VRECT on met3, 1.34 clear of Cc's plate (Magic's capm rule)
MIM_X = 33.4
MIM_GAP = 2.0                          # Magic keeps capm 1.34 from another plate's met3
LEVELS = (MET1, MET2, MET4)             # the wiring levels the channel checks
RESISTOR_PITCH = 0.6                   # segments 0.25 apart
REFERENCE_X = 48.6                     # the reference's 1.5 mm resistor, right of the MIMs
PULLUP, PULLDOWN = 7.0, 11.8           # met3 straps of the loop's mirror nets, kept out of the channel
GATE = -1.3                            # the shunt gate's met3 riser, left of the rows and 1.34 clear of capm


class Channel:
    """The met3 spines and the wires that reach them, checked for shorts as they are drawn."""

    def __init__(self, d, x0, nets):
        self.d = d
        self.x = {net: x0 + i * PITCH for i, net in enumerate(nets)}
        self.span = {}
        self.wires = {MET1: [], MET2: [], MET4: []}
        self.vias = {}

    def clear(self, layer, net, box):
        x0, y0, x1, y1 = box
        space = SPACE[layer]
        for other, (a0, b0, a1, b1) in self.wires[layer]:
            near = x0 < a1 + space and a0 < x1 + space and y0 < b1 + space and b0 < y1 + space
            touching = x0 <= a1 and a0 <= x1 and y0 <= b1 and b0 <= y1
            # one net's pieces either join or keep their distance
            if near and (other != net or not touching):
                return False
        return True

    def note(self, layer, net, box):
        x0, y0, x1, y1 = box
        box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        if not self.clear(layer, net, box):
            raise ValueError(f"{net} on layer {layer} at {box} comes too near another net")
        self.wires[layer].append((net, box))

    def grown(self, net, y0, y1, x):
        spine = self.x[net]
        middle, height = (y0 + y1) / 2, max(y1 - y0, LAND)
        return (min(x, spine), middle - height / 2, max(x, spine + SPINE), middle + height / 2)

    def extend(self, net, y0, y1):
        low, high = self.span.get(net, (y0, y1))
        self.span[net] = (min(low, y0), max(high, y1))

    def reach(self, net, y0, y1, x, layer=MET2):
        """A wire on met1, met2 or met4 from x to the net's spine at y0..y1, and its via to the spine."""
        spine = self.x[net]
        box = self.grown(net, y0, y1, x)
        self.note(layer, net, box)
        if layer == MET1:
            self.note(MET2, net, (spine, box[1], spine + SPINE, box[3]))
        self.d.box(layer, min(x, spine), y0, max(x, spine + SPINE), y1)
        # a wire that lands on another's via at the spine shares it
        landed = self.vias.setdefault((net, layer), [])
        near = [(low, high) for low, high in landed if y0 < high + LAND and low < y1 + LAND]
        for low, high in near:
            self.d.box(layer, spine, min(y0, low), spine + SPINE, max(y1, high))
        if not near:
            landed.append((y0, y1))
            if layer == MET4:
                self.d.via(MET3, MET4, spine, y0, spine + SPINE, y1)
            else:
                self.d.via(layer, MET3, spine, y0, spine + SPINE, y1)
        self.extend(net, y0, y1)

    def free(self, net, low, high, x, layer=MET2, height=0.4, stack=None):
        """The lowest y0 from `low` at which a wire of `height` from x to the spine stays clear, below `high`.
        With `stack` (x0, x1) it also leaves room there for a via stack from li up to the wire."""
        y = low
        while y + max(height, STACK if stack else 0) <= high + 1e-6:
            fits = self.clear(layer, net, self.grown(net, y, y + height, x))
            if stack is not None:
                box = (stack[0], y, stack[1], y + STACK)
                for level in LEVELS[:LEVELS.index(layer) + 1]:
                    fits = fits and self.clear(level, net if level == layer else None, box)
            if fits:
                return y
            y += 0.05
        raise ValueError(f"no room for {net} between {low} and {high}")

    def head(self, net, end, layer=MET4):
        """A resistor's end: a via stack from its li up to `layer` at a free height, and a wire to the spine."""
        x0, y0, x1, y1 = end
        y = self.free(net, y0, y1, x0, layer=layer, stack=(x0 - 0.05, x1 + 0.05))
        self.d.via(LI, layer, x0, y, x1, y + STACK)
        for level in LEVELS[:LEVELS.index(layer) + 1]:
            self.note(level, net, (x0 - 0.05, y, x1 + 0.05, y + STACK))
        self.reach(net, y, y + 0.4, x0, layer=layer)

    def draw(self):
        for net, (low, high) in self.span.items():
            high = max(high, low + 0.7)
            self.span[net] = (low, high)
            self.d.box(MET3, self.x[net], low, self.x[net] + SPINE, high)


def cap(d, channel, x, y, size, top_net, bottom_net):
    """A MIM whose bottom plate reaches its spine on met2 and top plate on met4, each at a free height."""
    top, strip = mim(d, x, y, size, size)
    channel.note(MET4, top_net, top)
    low = channel.free(bottom_net, y, y + size, strip[0])
    d.via(MET2, MET3, strip[0], low, strip[2], low + 0.4)
    channel.reach(bottom_net, low, low + 0.4, strip[0])
    high = channel.free(top_net, top[1], top[3], top[2] - 0.5, layer=MET4, height=0.6)
    channel.reach(top_net, high, high + 0.6, top[2] - 0.5, layer=MET4)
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


def track(d, channel, row, net, y0, y1, strap=None):
    """A met2 track at y0..y1 over the row, on every column of `net`, to the net's spine or to a strap at x."""
    columns = [box for name, box in row["columns"] if name == net]
    for x0, _, x1, _ in columns:
        d.via(MET1, MET2, x0, y0, x1, y1)
    if strap is not None and strap < columns[0][0]:
        wire(d, channel, net, y0, y1, columns[-1][2] + 0.045, strap)
    else:
        wire(d, channel, net, y0, y1, columns[0][0] - 0.045, strap)


def gate(d, channel, row, label, net, strap=None):
    """The label's gate bar run out past the row's right end on met1, then on met2 to its spine or strap."""
    x0, y0, x1, y1 = row["bars"][label]
    end = row["diff"][2] + 0.7
    d.box(MET1, x0, y0, end, y1)
    low, high = (y0, y0 + 0.4) if y0 > row["diff"][3] else (y1 - 0.4, y1)
    d.via(MET1, MET2, end - 0.4, low, end, high)
    wire(d, channel, net, low, high, end - 0.4, strap)


def wire(d, channel, net, y0, y1, x, strap):
    if strap is None:
        channel.reach(net, y0, y1, x)
        return
    channel.note(MET2, net, (min(x, strap), y0, max(x, strap + SPINE), y1))
    d.box(MET2, min(x, strap), y0, max(x, strap + SPINE), y1)
    d.via(MET2, MET3, strap, y0, strap + SPINE, y1)


def rise(d, y0, y1, x):
    """A met2 wire from x left to the shunt gate's riser."""
    d.box(MET2, GATE, y0, x, y1)
    d.via(MET2, MET3, GATE, y0, GATE + SPINE, y1)


def nrow(d, y, w, l, gates, columns, bars="top", dummies=(None, None), tie=0.75, reach=None):
    """An NMOS row at y whose VSS columns run down to a tie strip on the rail; returns the row."""
    row = mos(d, "n", 0.0, y, w, l, gates, columns, bars=bars, dummies=dummies)
    strip = tap(d, "p", RAIL[1], y - tie - TIE, reach or row["diff"][2] + 0.3, y - tie)
    rail(d, row, "VSS", strip[3])
    return row


def prow(d, channel, y, w, l, gates, columns, dummies=(None, None), start=-0.5):
    """A PMOS row at y in the VRECT well, bar on top, VRECT columns down to a well tie strip."""
    row = mos(d, "p", 0.0, y, w, l, gates, columns, bars="top", gap=0.17, dummies=dummies)
    strip = tap(d, "n", start, y - 0.8 - TIE, row["diff"][2] + 0.3, y - 0.8)
    channel.reach("VRECT", strip[1], strip[3], strip[2], layer=MET1)
    rail(d, row, "VRECT", strip[3])
    return row


def draw(layout):
    d = Drawing(layout, "clamp")
    channel = Channel(d, CHANNEL, NETS)

    # VSS bus under the shunt, on the substrate rail
    bus = tap(d, "p", RAIL[0], 0.0, 4.0, 0.6)
    d.box(MET1, RAIL[0], 0.0, 4.0, 1.0)
    d.via(MET1, MET2, RAIL[0], 0.0, 4.0, 1.0)
    channel.reach("VSS", 0.0, 1.0, RAIL[0])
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
    # The shunt gate reaches the rows up a riser on their left, with short wires, where a spine in the
    # channel cost ~10 fF to VSS, which takes from Cc's kick on a fast edge.
    x0, y0, x1, y1 = shunt["bars"]["S"]
    end = shunt["diff"][2] + 0.7
    d.box(MET1, -0.1, y0, end, y1)
    d.via(MET1, MET2, -0.1, y0, 0.22, y0 + 0.4)
    d.via(MET1, MET2, end - 0.4, y0, end, y0 + 0.4)
    d.box(MET2, GATE, y0, 0.22, y0 + 0.4)
    d.via(MET2, MET3, GATE, y0, GATE + SPINE, y0 + 0.4)
    riser = y0
    d.box(MET3, 0.0, BUS[0], channel.x["VRECT"], BUS[1])
    channel.extend("VRECT", *BUS)
    d.label(MET3, "VRECT", 0.0, BUS[0], 3.0, BUS[1])

    # Cc beside the shunt, its top plate up to the bus
    top, strip = mim(d, 5.0, 0.5, 12.25, 12.25)
    channel.note(MET4, "VRECT", top)
    d.box(MET3, 4.0, y0 - 0.05, 5.0, y0 + 0.45)
    d.via(MET2, MET3, 4.05, y0, 4.45, y0 + 0.4)
    d.box(MET2, end - 0.4, y0, 4.45, y0 + 0.4)
    d.box(MET4, 6.0, top[3] - 0.5, 7.0, BUS[1])
    d.via(MET3, MET4, 6.0, BUS[0], 7.0, BUS[1])
    floor = BUS[1] + 1.5

    # tail from the local reference, two long devices in series joined at their left columns
    lower = nrow(d, floor + 0.75 + TIE, 0.42, 16.0, ["T"], ["stack", "VSS"])
    gate(d, channel, lower, "T", "local")
    tail = nrow(d, above(lower) + 0.75 + TIE, 0.42, 16.0, ["T"], ["stack", "tail"])
    y0 = tail["diff"][1]
    track(d, channel, tail, "tail", y0 + 0.025, y0 + 0.395)
    gate(d, channel, tail, "T", "local")
    x0, y1, x1, _ = lower["columns"][0][1]
    d.via(MET1, MET2, x0, y1 + 0.045, x1, y1 + 0.415)
    d.via(MET1, MET2, x0, y0 + 0.025, x1, y0 + 0.395)
    d.box(MET2, x0 - 0.045, y1 + 0.045, x1 + 0.045, y0 + 0.395)

    # edge boost: eight copies of the diode at the right, into the tail through the local reference's switch
    boost = nrow(d, above(tail) + 0.75 + TIE, 1.0, 0.5, ["B"] * 9, ["VSS", "surge"] * 4 + ["VSS", "boost"],
                 dummies=("VSS", "boost"))
    y0 = boost["diff"][1]
    track(d, channel, boost, "surge", y0 + 0.3, y0 + 0.67)
    join(d, boost, "boost", boost["bars"]["B"])
    gate(d, channel, boost, "B", "boost")

    # the switch, its 16 um as four fingers
    enable = nrow(d, above(boost) + 0.75 + TIE, 4.0, 0.15, ["E"] * 4, ["surge", "tail", "surge", "tail", "surge"])
    y0 = enable["diff"][1]
    track(d, channel, enable, "surge", y0 + 0.8, y0 + 1.17)
    track(d, channel, enable, "tail", y0 + 2.4, y0 + 2.77)
    gate(d, channel, enable, "E", "local")

    # the flag's NB unit
    units = nrow(d, above(enable) + 0.75 + TIE, 1.0, 4.0, ["N"], ["VSS", "nobias"], dummies=("VSS", None))
    y0 = units["diff"][1]
    track(d, channel, units, "nobias", y0 + 0.3, y0 + 0.67)
    gate(d, channel, units, "N", "NB")

    # the reference's diode
    diode = nrow(d, above(units) + 0.75 + TIE, 2.0, 2.0, ["G"], ["diode", "VSS"])
    join(d, diode, "diode", diode["bars"]["G"])
    gate(d, channel, diode, "G", "diode")

    # start-up hold and the flag's pull-down, both on the gate
    hold = nrow(d, above(diode) + 0.75 + TIE, 2.0, 0.15, ["H"], ["gate", "VSS"], reach=4.9)
    y0 = hold["diff"][1]
    flag = mos(d, "n", 3.0, y0, 0.42, 1.0, ["F"], ["gate", "VSS"])
    rail(d, flag, "VSS", y0 - 0.75)
    for row in (hold, flag):
        x0, _, x1, _ = row["columns"][0][1]
        d.via(MET1, MET2, x0, y0 + 0.03, x1, y0 + 0.4)
    rise(d, y0 + 0.03, y0 + 0.4, flag["columns"][0][1][2] + 0.045)
    gate(d, channel, flag, "F", "nobias")
    gate(d, channel, hold, "H", "hold")

    # start-up detector on the half tap
    detector = nrow(d, above(hold) + 0.75 + TIE, 1.0, 1.0, ["D"], ["hold", "VSS"])
    y0 = detector["diff"][1]
    track(d, channel, detector, "hold", y0 + 0.3, y0 + 0.67)
    gate(d, channel, detector, "D", "half")

    # The loop's mirrors sit next to the pair and the PMOS rows, with no dummy on their diode nodes and no
    # detour through the channel: 10 fF more on refleg sets the clamp relaxing at tens of uA.
    copies = nrow(d, above(detector) + 0.75 + TIE, 1.0, 1.0, ["M"] * 6, ["VSS", "gate"] * 3 + ["VSS"],
                  dummies=("VSS", "VSS"))
    y0 = copies["diff"][1]
    track(d, channel, copies, "gate", y0 + 0.3, y0 + 0.67, strap=GATE)
    gate(d, channel, copies, "M", "pulldown", strap=PULLDOWN)
    pulldown = copies["bars"]["M"][1]
    mirror = nrow(d, above(copies) + 0.75 + TIE, 1.0, 1.0, ["M"] * 7,
                  ["VSS", "gate"] * 3 + ["VSS", "pulldown"], dummies=("VSS", None))
    y0 = mirror["diff"][1]
    track(d, channel, mirror, "gate", y0 + 0.3, y0 + 0.67, strap=GATE)
    join(d, mirror, "pulldown", mirror["bars"]["M"])
    gate(d, channel, mirror, "M", "pulldown", strap=PULLDOWN)

    # pair: the local reference's device beside the two sense devices, one tail column between them
    pair = nrow(d, above(mirror) + 1.0 + TIE, 4.0, 0.18, ["V", "C", "C"], ["refleg", "tail", "pullup", "tail"],
                bars={"V": "bottom", "C": "top"}, dummies=(None, "tail"), tie=1.0)
    y0 = pair["diff"][1]
    track(d, channel, pair, "tail", y0 + 1.8, y0 + 2.17)
    track(d, channel, pair, "pullup", y0 + 3.2, y0 + 3.57, strap=PULLUP)
    gate(d, channel, pair, "V", "local")
    gate(d, channel, pair, "C", "sense")
    pullup = y0 + 3.2
    tap(d, "p", RAIL[0], bus[3], RAIL[1], y0 - 1.0, inset=0.25)

    # the ladder's bottom MIM over the NMOS rows, its VSS plate down
    cap(d, channel, 0.5, floor + 0.2, 15.3, "half", "VSS")

    # PMOS mirrors in one VRECT well, refleg straight up from the pair's left column
    well = above(pair) + 0.5
    down = prow(d, channel, well + 1.0 + TIE + 0.8, 1.0, 0.5, ["R"] * 3, ["refleg", "VRECT", "pulldown", "VRECT"],
                dummies=(None, "VRECT"), start=0.6)
    y0 = down["diff"][1]
    track(d, channel, down, "pulldown", y0 + 0.3, y0 + 0.67, strap=PULLDOWN)
    d.box(MET3, PULLDOWN, pulldown, PULLDOWN + SPINE, y0 + 0.67)
    join(d, down, "refleg", down["bars"]["R"])
    x0, _, x1, _ = pair["columns"][0][1]
    d.box(MET1, x0, pair["diff"][3], x1, y0)

    up = prow(d, channel, above(down) + 0.8 + TIE + 0.8, 1.0, 0.5, ["U"] * 3, ["VRECT", "gate", "VRECT", "pullup"],
              dummies=("VRECT", None))
    y0 = up["diff"][1]
    track(d, channel, up, "gate", y0 + 0.3, y0 + 0.67, strap=GATE)
    d.box(MET3, GATE, riser, GATE + SPINE, y0 + 0.67)
    join(d, up, "pullup", up["bars"]["U"])
    gate(d, channel, up, "U", "pullup", strap=PULLUP)
    d.box(MET3, PULLUP, pullup, PULLUP + SPINE, up["bars"]["U"][1] + 0.4)

    # the flag's leak from VRECT
    leak = prow(d, channel, above(up) + 0.8 + TIE + 0.8, 0.42, 0.15, ["L"], ["nobias", "VRECT"])
    y0 = leak["diff"][1]
    track(d, channel, leak, "nobias", y0 + 0.025, y0 + 0.395)
    join(d, leak, "VRECT", leak["bars"]["L"])

    # The reference's mirror, its NB unit just above the well and its MIM beside them: capacitance from the
    # mirror's gate to VSS works against that MIM, and the knee then wanders with every edge of VRECT.
    local = prow(d, channel, above(leak) + 0.8 + TIE + 0.8, 2.0, 2.0, ["K"] * 3, ["VRECT", "local", "VRECT", "mirror"],
                 dummies=("VRECT", None))
    y0 = local["diff"][1]
    track(d, channel, local, "local", y0 + 0.8, y0 + 1.17)
    join(d, local, "mirror", local["bars"]["K"])
    bar = local["bars"]["K"]
    top = bar[3] + 0.5
    d.box(NWELL, -0.5 - WELL, well, local["diff"][2] + 0.3 + WELL, top)

    unit = mos(d, "n", 0.0, top + 1.5 + TIE + 0.75, 1.0, 4.0, ["N"], ["VSS", "mirror"], dummies=("VSS", None))
    y0 = unit["diff"][1]
    strip = tap(d, "p", 0.0, y0 - 0.75 - TIE, unit["diff"][2] + 0.3, y0 - 0.75)
    channel.reach("VSS", strip[1], strip[3], strip[2], layer=MET1)
    rail(d, unit, "VSS", strip[3])
    gate(d, channel, unit, "N", "NB")
    column = unit["columns"][-1][1]
    riser = local["diff"][2] + 1.0
    d.box(MET1, bar[0], bar[1], riser + 0.4, bar[3])
    d.via(MET1, MET2, riser, bar[1], riser + 0.4, bar[1] + 0.4)
    d.via(MET1, MET2, column[0], y0 + 0.3, column[2], y0 + 0.67)
    d.box(MET2, riser, bar[1], riser + 0.4, y0 + 0.67)
    d.box(MET2, column[0] - 0.045, y0 + 0.3, riser + 0.4, y0 + 0.67)
    channel.note(MET2, "mirror", (column[0], bar[1], riser + 0.4, y0 + 0.67))
    plate, strip = mim(d, riser + 2.0, bar[1], 4.0, 4.0)
    d.via(MET2, MET3, strip[0], bar[1], strip[2], bar[1] + 0.4)
    d.box(MET2, riser, bar[1], strip[2], bar[1] + 0.4)
    channel.note(MET2, "mirror", (riser, bar[1], strip[2], bar[1] + 0.4))
    channel.note(MET4, "VRECT", plate)
    high = channel.free("VRECT", plate[1], plate[3], plate[2] - 0.5, layer=MET4, height=0.6)
    channel.reach("VRECT", high, high + 0.6, plate[2] - 0.5, layer=MET4)

    ladder(d, channel, above(unit) + 1.0)
    resistors(d, channel, max(above(units), floor + 15.5 + 1.34) + 2.5)

    # the other MIMs right of the channel, bottom to top
    y = 0.5
    for size, top_net, bottom_net in ((12.25, "quiet", "half"), (10.0, "lead", "sense"), (10.0, "quiet", "boost"),
                                      (3.16, "VRECT", "hold"), (2.0, "VRECT", "nobias")):
        cap(d, channel, MIM_X, y, size, top_net, bottom_net)
        y += size + MIM_GAP

    channel.draw()
    low, high = channel.span["NB"]
    d.label(MET3, "NB", channel.x["NB"], low, channel.x["NB"] + SPINE, high)
    return d.cell


def above(row):
    """The height clear of a row's gate bars and their wires, where the next row's tie strip can start."""
    return max([row["diff"][3]] + [bar[3] for bar in row["bars"].values()]) + 0.5


def ladder(d, channel, y):
    """xs1 and xs2 side by side in their own wells, with dummies at both ends. Each net climbs to its own
    level and runs from there to its spine."""
    units = [("quiet", "half", ("quiet", None)), ("half", "VSS", (None, "VSS"))]
    levels = {net: y + 2.6 + 0.7 * i for i, net in enumerate(["quiet", "half", "VSS"])}
    climbs = []
    for i, (source, drain, dummies) in enumerate(units):
        x = 1.0 + 4.5 * i
        unit = mos(d, "p", x, y + 1.3, 0.42, 0.5, ["S"], [source, drain], gap=0.17, dummies=dummies)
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
        channel.reach(net, top, top + 0.4, start)


def resistors(d, channel, base):
    """The two filters right of the rows, then the reference's resistor and the lead's at the far right,
    whose ends reach the channel on met2 under the MIMs."""
    for x, length, bottom in ((13.5, 11.0, "quiet"), (14.5, 9.0, "lead")):
        lift = settle(channel, base, [(bottom, x, 0.0), ("VRECT", x, length + 2.0)])
        low, high = resistor(d, x, base + lift, length)
        channel.head(bottom, low)
        channel.head("VRECT", high)

    # six series units of the schematic as one meander
    pitch = RESISTOR_PITCH
    ends = resistor(d, REFERENCE_X, 2.6, 1500.0, segments=22, pitch=pitch)
    for net, end in zip(("local", "diode"), ends):
        channel.head(net, end, layer=MET2)
    ends = resistor(d, REFERENCE_X + 22 * pitch + 2.0, 4.6, 200.0, segments=4, pitch=pitch)
    for net, end in zip(("half", "sense"), ends):
        channel.head(net, end, layer=MET2)


def settle(channel, base, heads):
    """The lowest lift from base at which every end (net, x, height of its li above base less 2.08) finds
    room for its via stack and its wire."""
    for step in range(80):
        lift = 0.1 * step
        try:
            for net, x, height in heads:
                y0 = base + lift + height - 2.08
                channel.free(net, y0, y0 + 2.16, x, layer=MET4, stack=(x - 0.05, x + 0.4))
        except ValueError:
            continue
        return lift
    raise ValueError(f"no height for the resistor ends {heads}")
