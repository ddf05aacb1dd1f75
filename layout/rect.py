"""rect: the bootstrap rectifier, its two halves mirrored about x = 0."""

from core import LI, MET1, MET2, MET3, MET4, PSDM, Drawing, Mirror, mim, mos, resistor, ring, tap

FINGER = 5.0
LENGTH = 0.15
PITCH = 0.48                           # finger pitch of a row
POLY_CONTACT = 0.17                    # a lone bar's licons 0.235 from p diffusion

# rows and their rings
PMOS_Y = 21.6
NMOS_Y = 12.0
PMOS_RING = (-18.0, PMOS_Y - 1.3, 18.0, PMOS_Y + 6.3)
NMOS_RING = (-15.2, NMOS_Y - 1.6, 15.2, NMOS_Y + 6.6)
RING = 0.34

# met2 tracks over a row, from its diffusion's lower edge
LOW, MIDDLE, HIGH = (0.1, 1.5), (1.8, 3.2), (3.5, 4.9)

# left half
BUS = (-20.3, -19.0)                   # pin bus
SPINE = (-12.35, -12.12)               # gate node on met1
STACK = (-12.485, -11.985)             # the gate node's stack to met4
GATE_RUN = PMOS_Y + 3.9                # met4 from RN's end to the stack
OPPOSITE = (-5.0, -4.3)                # the feed-gate MIM's plate from the opposite pin
PIN_BAR = (-4.46, -4.14)               # the pin's own gate bar on the pair, to its track

# capacitors
MIM_Y = PMOS_Y + 8.0
UNITS = (-11.5, -24.3, -36.8)          # baseline unit, then two coupling units
FEED_MIM = (-9.0, 2.3)

# resistors
RESISTOR_Y = 3.96
SEGMENT = 21.54
FEED_X = -25.75                        # RN, 5 segments, reflected so that its feed end faces M10
BLEED_X = -36.86                       # RBN, 10 segments

# feed device
SWITCH = (-19.9, 2.2)
RFGATE_STACK = (-11.1, 5.9, -10.6, 6.5)


def units(pattern):
    """Fingers and source/drain columns of a row of two-finger units, one around each drain."""
    gates, columns = [], ["S"]
    for unit in pattern:
        gates += [unit, unit]
        columns += ["D" + unit, "S"]
    return gates, columns


def row(d, kind, y, pattern):
    gates, columns = units(pattern)
    width = 2 * 0.31 + LENGTH + (len(gates) - 1) * PITCH
    return mos(d, kind, -width / 2, y, FINGER, LENGTH, gates, columns, bars={"A": "top", "B": "bottom"})


def track(d, devices, net, y0, y1, x0=None, x1=None):
    """A met2 track over a row, with a via on every column of its net."""
    columns = [box for name, box in devices["columns"] if name == net]
    for column in columns:
        d.via(MET1, MET2, column[0], y0, column[2], y1)
    left = columns[0][0] - 0.1 if x0 is None else x0
    right = columns[-1][2] + 0.1 if x1 is None else x1
    return d.box(MET2, left, y0, right, y1)


def flip(box, axis=0.0):
    """A box reflected about x = axis, such as a right-half box in the left half's coordinates."""
    x0, y0, x1, y1 = box
    return (2 * axis - x1, y0, 2 * axis - x0, y1)


def draw(layout):
    d = Drawing(layout, "rect")

    # pass devices M3 (A) and M4 (B), common source VRECT
    pmos = row(d, "p", PMOS_Y, "ABBA" * 6)
    ring(d, "n", *PMOS_RING)
    left, right = PMOS_RING[0] - RING, PMOS_RING[2] + RING
    level = {net: (PMOS_Y + a, PMOS_Y + b) for net, (a, b) in (("RFN", LOW), ("VRECT", MIDDLE), ("RFP", HIGH))}
    pmos_tracks = {
        "RFP": track(d, pmos, "DA", *level["RFP"], x0=BUS[1]),
        "RFN": track(d, pmos, "DB", *level["RFN"], x1=-BUS[1]),
        "VRECT": track(d, pmos, "S", *level["VRECT"], x0=left, x1=right),
    }
    for x0, x1 in ((left, PMOS_RING[0]), (PMOS_RING[2], right)):
        d.via(MET1, MET2, x0, level["VRECT"][0], x1, level["VRECT"][1])
    d.label(MET2, "VRECT", *pmos_tracks["VRECT"])

    # cross-coupled pair M1 (A) and M2 (B), common source VSS
    nmos = row(d, "n", NMOS_Y, "ABBA" * 2)
    outer = ring(d, "p", *NMOS_RING)
    level = {net: (NMOS_Y + a, NMOS_Y + b) for net, (a, b) in (("RFP", LOW), ("VSS", MIDDLE), ("RFN", HIGH))}
    nmos_tracks = {
        "RFP": track(d, nmos, "DA", *level["RFP"], x0=BUS[1], x1=-OPPOSITE[0]),
        "RFN": track(d, nmos, "DB", *level["RFN"], x0=OPPOSITE[0], x1=-BUS[1]),
        "VSS": track(d, nmos, "S", *level["VSS"], x0=outer[0], x1=outer[2]),
    }
    for x0, x1 in ((outer[0], NMOS_RING[0]), (NMOS_RING[2], outer[2])):
        d.via(MET1, MET2, x0, level["VSS"][0], x1, level["VSS"][1])
    d.label(MET1, "VSS", outer[0], outer[1], outer[2], NMOS_RING[1])

    # baseline units' VSS plate, down to the pair's ring
    d.box(MET3, -0.5, NMOS_RING[3], 0.5, MIM_Y + 10.2)
    d.via(MET1, MET3, -0.5, NMOS_RING[3], 0.5, outer[3])

    # substrate tie along the bottom
    bottom = tap(d, "p", -37.3, -0.4, 37.3, -0.06)
    d.box(MET1, -0.3, bottom[3], 0.3, outer[1])

    # halves: RFP's pin devices with CN's network, mirrored by RFN's with CP's
    half(d, {"pin": "RFP", "gate": "CN", "feed": "FEEDN", "rfgate": "RFGATEN"}, pmos["bars"]["B"],
         nmos["bars"]["B"], pmos_tracks["RFP"], nmos_tracks["RFP"], nmos_tracks["RFN"], bottom)
    half(Mirror(d), {"pin": "RFN", "gate": "CP", "feed": "FEEDP", "rfgate": "RFGATEP"}, flip(pmos["bars"]["A"]),
         flip(nmos["bars"]["A"]), flip(pmos_tracks["RFN"]), flip(nmos_tracks["RFN"]), flip(nmos_tracks["RFP"]),
         bottom)
    return d.cell


def half(side, nets, gate_bar, pin_bar, pmos_pin, nmos_pin, nmos_opposite, bottom):
    """One bootstrap network with the pin devices of its side, in the left half's coordinates."""
    pin, gate, feed, rfgate = nets["pin"], nets["gate"], nets["feed"], nets["rfgate"]

    # gate node: spine from the pass gate's bar, stack to met4
    spine_top = PMOS_RING[3] - 0.2
    side.box(MET1, SPINE[0], PMOS_Y - 0.62, SPINE[1], spine_top)
    side.box(MET1, SPINE[0], gate_bar[1], gate_bar[0], gate_bar[3])
    side.box(MET1, STACK[0], PMOS_Y + 5.39, STACK[1], spine_top)
    side.via(MET1, MET4, STACK[0], spine_top - 0.6, STACK[1], spine_top)

    # keeper M14, gate at VSS from the pair's ring
    keeper = mos(side, "p", -17.4, PMOS_Y - 0.52, 0.42, 4.0, ["A"], ["VRECT", gate], bars="bottom",
                 gap=POLY_CONTACT)
    source, drain = [box for _, box in keeper["columns"]]
    side.box(MET1, PMOS_RING[0], source[1], source[2], source[3])
    side.box(MET1, drain[0], drain[1], SPINE[1], drain[3])
    bar = keeper["bars"]["A"]
    side.via(MET1, MET2, -15.4, bar[1], -15.0, bar[3])
    side.box(MET2, -15.4, NMOS_RING[3], -15.0, bar[3])
    side.via(MET1, MET2, -15.4, NMOS_RING[3], -15.0, NMOS_RING[3] + RING)

    # diode M8
    diode = mos(side, "p", -13.55, PMOS_Y + 0.6, 1.0, LENGTH, ["A"], ["VRECT", gate], bars="top",
                gap=POLY_CONTACT)
    source, drain = [box for _, box in diode["columns"]]
    side.box(MET1, PMOS_RING[0], source[1] + 0.2, source[2], source[1] + 0.5)
    side.box(MET1, drain[0], drain[1] + 0.2, SPINE[1], drain[1] + 0.5)
    bar = diode["bars"]["A"]
    side.box(MET1, bar[0], bar[1], drain[2], bar[3])
    side.box(MET1, drain[0], drain[3], drain[2], bar[1])

    # start-up device M5, gate and drain at VRECT
    startup = mos(side, "p", -13.55, PMOS_Y + 3.6, 1.0, LENGTH, ["A"], ["VRECT", pin], bars="bottom",
                  gap=POLY_CONTACT)
    source, drain = [box for _, box in startup["columns"]]
    side.box(MET1, PMOS_RING[0], source[1] + 0.2, source[2], source[1] + 0.5)
    bar = startup["bars"]["A"]
    side.box(MET1, source[0], bar[1], bar[2], bar[3])
    side.box(MET1, source[0], bar[3], source[2], source[1])
    side.via(MET1, MET2, drain[0], drain[1] + 0.1, drain[2], drain[3] - 0.1)
    side.box(MET2, BUS[1], PMOS_Y + HIGH[0], drain[2], PMOS_Y + HIGH[1])

    # pin level M11, gate at VRECT from the pass devices' ring
    pin_level = mos(side, "n", -14.6, NMOS_Y + 5.2, 0.42, 8.0, ["A"], [pin, "VSS"], bars="top")
    drain, source = [box for _, box in pin_level["columns"]]
    side.via(MET1, MET2, *drain)
    side.box(MET2, BUS[1], drain[1], drain[2], drain[3])
    side.box(MET1, source[0], NMOS_Y + 2.5, source[2], source[1])
    side.via(MET1, MET2, source[0], NMOS_Y + 2.5, source[2], NMOS_Y + 3.0)
    bar = pin_level["bars"]["A"]
    side.via(MET1, MET2, -8.0, bar[1], -7.6, bar[3])
    side.box(MET2, -8.0, bar[1], -7.6, PMOS_RING[1])
    side.via(MET1, MET2, -8.0, PMOS_RING[1] - RING, -7.6, PMOS_RING[1])

    # the pin's gate bar on the pair, to the pin's track
    side.box(MET1, -4.5, pin_bar[1], pin_bar[0], pin_bar[3])
    side.via(MET1, MET2, PIN_BAR[0], pin_bar[1], PIN_BAR[1], pin_bar[3])
    side.box(MET2, PIN_BAR[0], min(pin_bar[1], nmos_pin[1]), PIN_BAR[1], max(pin_bar[3], nmos_pin[3]))

    # pin bus, up to the coupling units' plate
    bus_low = min(nmos_pin[1], pmos_pin[1])
    side.box(MET2, BUS[0], bus_low, BUS[1], MIM_Y - 0.3)
    side.label(MET2, pin, BUS[0], bus_low, BUS[1], MIM_Y - 0.3)
    side.box(MET3, BUS[0], MIM_Y - 0.9, BUS[1], MIM_Y - 0.2)
    side.via(MET2, MET3, BUS[0], MIM_Y - 0.9, BUS[1], MIM_Y - 0.3)

    # baseline unit on the VSS plate, two coupling units on the pin's plate
    tops = [mim(side, x, MIM_Y, 10, 10)[0] for x in UNITS]
    side.box(MET3, UNITS[0] + 10.2, MIM_Y - 0.2, 0.0, MIM_Y + 10.2)
    side.box(MET3, UNITS[2] + 10, MIM_Y - 0.2, UNITS[1], MIM_Y + 10.2)

    # gate node on met4
    reach = MIM_Y + 5.0
    side.box(MET4, STACK[0], GATE_RUN, STACK[1], reach + 0.4)
    side.box(MET4, STACK[1], reach, tops[0][0], reach + 0.4)
    side.box(MET4, tops[1][2], reach, STACK[0], reach + 0.4)
    side.box(MET4, tops[2][2], reach, tops[1][0], reach + 0.4)

    # feed RN and bleed RBN, on one select implant
    axis = FEED_X + 2.175
    ends = resistor(Mirror(side, axis), FEED_X, RESISTOR_Y, 5 * SEGMENT, segments=5)
    feed_end, gate_end = [flip(box, axis) for box in ends]
    vss_end, rfgate_end = resistor(side, BLEED_X, RESISTOR_Y, 10 * SEGMENT, segments=10)
    side.box(PSDM, BLEED_X + 10.0, RESISTOR_Y - 2.9, FEED_X, RESISTOR_Y + SEGMENT + 2.9)
    side.via(LI, MET4, gate_end[0], GATE_RUN, gate_end[2], GATE_RUN + 0.7)
    side.box(MET4, gate_end[0], GATE_RUN, STACK[1], GATE_RUN + 0.4)
    side.via(LI, MET1, vss_end[0], 2.2, vss_end[2], 2.6)
    side.box(MET1, vss_end[0], bottom[3], vss_end[2], 2.6)

    # feed device M10 with its substrate tie
    switch = mos(side, "n", *SWITCH, 2.0, LENGTH, ["A"], [feed, "VSS"], bars="bottom")
    drain, source = [box for _, box in switch["columns"]]
    tie = tap(side, "p", source[2] + 0.66, SWITCH[1], source[2] + 1.0, SWITCH[1] + 2.0)
    side.box(MET1, source[0], SWITCH[1] + 1.3, tie[0], SWITCH[1] + 1.7)
    side.box(MET1, tie[0], bottom[3], tie[2], tie[1])

    # FEEDN kept short: every cycle M10 empties its capacitance, a current that drags the gate's baseline down
    side.via(LI, MET1, feed_end[0], SWITCH[1] + 0.6, feed_end[2], SWITCH[1] + 1.0)
    side.box(MET1, feed_end[0], SWITCH[1] + 0.6, drain[2], SWITCH[1] + 1.0)

    # RFGATEN: RBN's end, M10's gate and the feed-gate MIM
    feed_top = mim(side, *FEED_MIM, 7, 7)[0]
    side.via(LI, MET2, rfgate_end[0], 2.2, rfgate_end[2], 2.6)
    side.box(MET2, rfgate_end[0], 0.2, rfgate_end[2], 2.6)
    side.box(MET2, rfgate_end[0], 0.2, RFGATE_STACK[2], 0.6)
    side.box(MET2, RFGATE_STACK[0], 0.2, RFGATE_STACK[2], RFGATE_STACK[3])
    side.via(MET1, MET4, *RFGATE_STACK)
    side.box(MET4, RFGATE_STACK[0], RFGATE_STACK[1], feed_top[0], RFGATE_STACK[3])
    bar = switch["bars"]["A"]
    side.via(MET1, MET2, bar[0], bar[1] - 0.21, bar[2], bar[3])
    side.box(MET2, bar[0], 0.2, bar[2], bar[3])

    # the feed-gate MIM's plate from the opposite pin's track
    side.box(MET3, OPPOSITE[0], FEED_MIM[1] + 7.2, OPPOSITE[1], nmos_opposite[3])
    side.via(MET2, MET3, OPPOSITE[0], nmos_opposite[1], OPPOSITE[1], nmos_opposite[3])
