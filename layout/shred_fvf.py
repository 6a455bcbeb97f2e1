from draw import Canvas, mim, resistor, span

RING = 0.6
BUS = 0.5
BUS_PITCH = 0.8
GAP = 0.8
TRUNK = 0.5
TRUNK_PITCH = 1.0

# vertical met3 trunks in the channel at the left, pins at the bottom edge
TRUNKS = "VREF BIAS LOOPA LOOPB VDD PB NB FG R1 R2 CG X OFF".split()
CHANNEL = RING + 1.0
ROW_LEFT = CHANNEL + len(TRUNKS) * TRUNK_PITCH + 1.0

canvas = Canvas("shred_fvf")
box, cuts, stack, text = canvas.box, canvas.cuts, canvas.stack, canvas.text


def trunk_x(net):
    return CHANNEL + TRUNKS.index(net) * TRUNK_PITCH


def device(name, count, drain, gate, source, width=None, length=None):
    return {"name": name, "count": count, "nets": (drain, gate, source), "width": width, "length": length}


def dummy(count=2):
    return {"name": None, "count": count}


# matched rows: (type, finger width, length, lvt, buses nearest first, islands)
SINK = ("n", 2.5, 0.5, False, "X NB FG R2", [
    dummy(),
    device("xmn", 30, "X", "NB", "VSS"),
    device("xms1", 2, "FG", "NB", "VSS"),
    device("xmnd", 2, "NB", "NB", "VSS"),
    device("xms2", 1, "R2", "NB", "VSS"),
    device("xmn", 30, "X", "NB", "VSS"),
    dummy(),
])
SINK_MIRRORED = ("n", 2.5, 0.5, False, "X NB FG R2", [
    dummy(),
    device("xmn", 30, "X", "NB", "VSS"),
    device("xms2", 2, "R2", "NB", "VSS"),
    device("xmnd", 2, "NB", "NB", "VSS"),
    device("xms1", 1, "FG", "NB", "VSS"),
    device("xmn", 30, "X", "NB", "VSS"),
    dummy(),
])
CASCODE = ("n", 2.5, 0.25, True, "LOOPA X CG R1 FG R2 PB VREF OFF BIAS", [
    dummy(),
    device("xmc", 20, "LOOPA", "CG", "X"),
    device("xmc1", 1, "R1", "R1", "FG"),
    device("xmc2", 1, "CG", "CG", "R2"),
    device("xmc", 20, "LOOPA", "CG", "X"),
    dummy(),
    None,
    device("xmb", 1, "PB", "VREF", "VSS", 1.0, 1.0),
    device("xmkn", 1, "OFF", "VREF", "VSS", 1.0, 1.0),
    device("xmk", 1, "BIAS", "OFF", "VSS", 1.0, 0.5),
])
PULLUP = ("p", 2.5, 1.0, False, "LOOPA PB NB R1 CG", [
    dummy(),
    device("xmu", 10, "LOOPA", "PB", "VDD"),
    device("xmpd", 2, "PB", "PB", "VDD"),
    device("xmu1", 1, "R1", "PB", "VDD"),
    device("xmpn", 2, "NB", "PB", "VDD"),
    device("xmu", 10, "LOOPA", "PB", "VDD"),
    dummy(),
])
PULLUP_MIRRORED = ("p", 2.5, 1.0, False, "LOOPA PB NB R1 CG", [
    dummy(),
    device("xmu", 10, "LOOPA", "PB", "VDD"),
    device("xmpn", 2, "NB", "PB", "VDD"),
    device("xmu2", 1, "CG", "PB", "VDD"),
    device("xmpd", 2, "PB", "PB", "VDD"),
    device("xmu", 10, "LOOPA", "PB", "VDD"),
    dummy(),
])
FOLLOWER = ("p", 5.0, 0.35, True, "X BIAS FG VREF R2", [
    dummy(),
    device("xmf", 20, "X", "FG", "BIAS"),
    device("xml1", 1, "FG", "FG", "VREF"),
    device("xml2", 1, "R2", "R2", "VREF"),
    device("xmf", 20, "X", "FG", "BIAS"),
    dummy(),
])
FOLLOWER_MIRRORED = ("p", 5.0, 0.35, True, "X BIAS FG VREF R2", [
    dummy(),
    device("xmf", 20, "X", "FG", "BIAS"),
    device("xml2", 1, "R2", "R2", "VREF"),
    device("xml1", 1, "FG", "FG", "VREF"),
    device("xmf", 20, "X", "FG", "BIAS"),
    dummy(),
])
SHUNT = ("p", 5.0, 0.5, True, "BIAS LOOPB LOOPA VREF OFF", [
    device("xms", 20, "BIAS", "LOOPB", "VDD"),
    None,
    device("xmh", 1, "LOOPA", "VREF", "VDD", 0.42, 2.0),
    device("xmkp", 1, "OFF", "VREF", "VDD", 0.42, 4.0),
])

trunk_spans = {net: [] for net in TRUNKS}


def bus_y(row_base, count, index):
    top = row_base + (count - index) * BUS_PITCH - 0.3
    return top - BUS, top


def row(base, spec):
    # one row of islands over its own buses, with its tap strip on top; returns its top, right edge and buses
    kind, finger_width, finger_length, lvt, bus_names, islands = spec
    buses = bus_names.split()
    y = base + len(buses) * BUS_PITCH - 0.3 + 0.9
    rail = "VSS" if kind == "n" else "VDD"
    tallest = max(island.get("width") or finger_width for island in islands if island)
    tap = (y + tallest + 0.45, y + tallest + 1.05)

    # islands, left to right; None marks a break between threshold flavours
    x = ROW_LEFT + GAP
    lvt_right = None
    used = set()
    for island in islands:
        if island is None:
            lvt_right = x - GAP
            x += 1.0
            continue
        width = island.get("width") or finger_width
        length = island.get("length") or finger_length
        count = island["count"]
        right = x + span(count, length)
        if island["name"] is None:
            # dummy tied to the rail through li into the tap strip
            centres, bar = canvas.fingers(x, y, count, width, length, tie=True)
            for centre in centres:
                box("li", centre - 0.085, y + width, centre + 0.085, tap[0] + 0.2)
        else:
            drain, gate, source = island["nets"]
            centres, bar = canvas.fingers(x, y, count, width, length)
            for index, centre in enumerate(centres):
                net = source if index % 2 == 0 else drain
                if net == rail:
                    box("met1", centre - 0.13, y, centre + 0.13, tap[1])
                else:
                    bottom, top = bus_y(base, len(buses), buses.index(net))
                    box("met1", centre - 0.13, bottom, centre + 0.13, y + width)
                    cuts("via", centre - 0.075, bottom + 0.1, centre + 0.075, top - 0.1)
                    used.add(net)

            # gate stub in the gap to the left
            stub = x - GAP / 2
            box("li", stub - 0.085, bar[0], x, bar[1])
            cuts("mcon", stub - 0.085, bar[0], stub + 0.085, bar[1])
            bottom, top = bus_y(base, len(buses), buses.index(gate))
            box("met1", stub - 0.145, bottom, stub + 0.145, bar[1] + 0.06)
            cuts("via", stub - 0.075, bottom + 0.1, stub + 0.075, top - 0.1)
            used.add(gate)
        x = right + GAP
    right = x - GAP
    if lvt_right is None:
        lvt_right = right

    # implants and threshold marker
    implant = "nsdm" if kind == "n" else "psdm"
    box(implant, ROW_LEFT + GAP - 0.125, y - 0.125, right + 0.125, y + tallest + 0.125)
    if lvt:
        box("lvtn", ROW_LEFT + GAP - 0.2, y - 0.7, lvt_right + 0.2, y + finger_width + 0.33)

    # tap strip on the rail
    box("tap", ROW_LEFT + 0.3, tap[0], right, tap[1])
    cuts("licon", ROW_LEFT + 0.42, tap[0] + 0.12, right - 0.12, tap[1] - 0.12)
    box("psdm" if kind == "n" else "nsdm", ROW_LEFT + 0.3 - 0.125, tap[0] - 0.125, right + 0.125, tap[1] + 0.125)
    strap_left = 0 if kind == "n" else trunk_x("VDD")
    box("li", ROW_LEFT + 0.3, tap[0], right, tap[1])
    box("met1", strap_left, tap[0], right, tap[1])
    cuts("mcon", ROW_LEFT + 0.42, tap[0] + 0.12, right - 0.12, tap[1] - 0.12)
    if kind == "p":
        stack(strap_left, tap[0], strap_left + TRUNK, tap[1], "met1", "met3")
        trunk_spans["VDD"].append(tap[1])

    # buses to their trunks
    for net in buses:
        if net not in used:
            continue
        bottom, top = bus_y(base, len(buses), buses.index(net))
        left = trunk_x(net)
        box("met2", left, bottom, right, top)
        cuts("via2", left, bottom, left + TRUNK, top)
        trunk_spans[net] += [bottom, top]
    return tap[1], right, {net: bus_y(base, len(buses), buses.index(net)) for net in buses}


# nmos rows, then the pmos rows in one n-well
top = RING + 1.0
rows = {}
for name, spec in (("sink", SINK), ("sink_mirrored", SINK_MIRRORED), ("cascode", CASCODE)):
    rows[name] = row(top, spec)
    top = rows[name][0] + 0.5
WELL_BOTTOM = top + 0.3
top += 1.0
for name, spec in (("pullup", PULLUP), ("pullup_mirrored", PULLUP_MIRRORED), ("follower", FOLLOWER),
                   ("follower_mirrored", FOLLOWER_MIRRORED), ("shunt", SHUNT)):
    rows[name] = row(top, spec)
    top = rows[name][0] + 0.5
WELL_TOP = top - 0.5 + 0.2
WELL_RIGHT = max(rows[name][1] for name in ("pullup", "pullup_mirrored", "follower", "follower_mirrored", "shunt")) + 0.4
box("nwell", ROW_LEFT, WELL_BOTTOM, WELL_RIGHT, WELL_TOP)

WIDTH = max(rows[name][1] for name in rows) + 1.4 + RING
HEIGHT = top + 1.0 + RING

# passives in a column right of the n-well, clear of it so that their bodies sit on the substrate
COLUMN = WELL_RIGHT + 2.0
PIECES = 4
PIECE = 24.0
PIECE_PITCH = 2.2
RES_WIDTH = 0.35

# 100 kohm in series pieces, BIAS end and VSS end at the bottom
body = rows["cascode"][0] + 4.5
heads = [resistor(canvas, COLUMN + 0.5 + index * PIECE_PITCH, body, RES_WIDTH, PIECE) for index in range(PIECES)]
for index in range(PIECES - 1):
    end = 1 if index % 2 == 0 else 0
    left, right = heads[index][end], heads[index + 1][end]
    box("met1", left[0], left[1], right[2], left[3])
bias_bottom, bias_top = rows["cascode"][2]["BIAS"]
first = heads[0][0]
box("met1", first[0], bias_bottom, first[2], first[3])
cuts("via", first[0], bias_bottom + 0.1, first[2], bias_top - 0.1)
box("met2", rows["cascode"][1], bias_bottom, first[2], bias_top)
last = heads[-1][0]
box("met1", last[0], last[1], WIDTH - RING / 2, last[3])

# compensation capacitor, LOOPA on the top plate
loop_bottom, loop_top = rows["shunt"][2]["LOOPA"]
cap_x = COLUMN + 0.5
cap_y = (loop_bottom + loop_top) / 2 - 5.0
assert cap_y > body + PIECE + 2.5
mim(canvas, cap_x, cap_y, 10.0, 10.0)
pad = COLUMN - 2.5
box("met2", rows["shunt"][1], loop_bottom, pad + TRUNK, loop_top)
box("met3", pad, loop_bottom, pad + TRUNK, loop_top)
cuts("via2", pad, loop_bottom, pad + TRUNK, loop_top)
cuts("via3", pad, loop_bottom, pad + TRUNK, loop_top)
box("met4", pad, loop_bottom, cap_x + 1.0, loop_top)

# zero resistor from the bottom plate to VDD
zero_x = cap_x + 11.0
zero_y = cap_y + 4.0
lower, upper = resistor(canvas, zero_x, zero_y, RES_WIDTH, 1.2)
stack(lower[0], lower[1], lower[2], lower[3], "met1", "met3")
box("met3", cap_x + 9.0, lower[1], lower[2], lower[3])
shunt_tap = rows["shunt"][0]
box("met1", upper[0], upper[1], upper[2], shunt_tap)
box("met1", rows["shunt"][1], shunt_tap - 0.6, upper[2], shunt_tap)

# trunks, the pin nets down to the bottom edge
for net in TRUNKS:
    low, high = min(trunk_spans[net]), max(trunk_spans[net])
    if net in ("VREF", "BIAS", "LOOPA", "LOOPB", "VDD"):
        low = 0
        text("met3", net, trunk_x(net) + TRUNK / 2, RING / 2)
    box("met3", trunk_x(net), low, trunk_x(net) + TRUNK, high)

# substrate tap ring
for x0, y0, x1, y1 in ((0, 0, WIDTH, RING), (0, HEIGHT - RING, WIDTH, HEIGHT),
                       (0, RING, RING, HEIGHT - RING), (WIDTH - RING, RING, WIDTH, HEIGHT - RING)):
    box("tap", x0, y0, x1, y1)
    box("li", x0, y0, x1, y1)
    box("met1", x0, y0, x1, y1)
    cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    cuts("mcon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    box("psdm", x0 - 0.13, y0 - 0.13, x1 + 0.13, y1 + 0.13)
text("met1", "VSS", RING / 2, HEIGHT / 2)

target = canvas.write("VREF BIAS LOOPA LOOPB VDD VSS".split())
print(f"{target}: {WIDTH:.2f} x {HEIGHT:.2f} um")
