from draw import STRIP, Canvas, mim, resistor, span

RING = 0.6
LEFT = 2.0

# sensing device and reference pair, one row of 2-finger units; S is xms, A xmrp, B xmrm
SENSE_WIDTH = 6.665
SENSE_LENGTH = 2.0
HALF = "ASBSASBSASBS"
PATTERN = HALF + HALF[::-1]
SENSE_GATES = {"S": "SG", "A": "RP", "B": "RM"}
SENSE_DRAINS = {"S": "SD", "A": "RD", "B": "RD"}

# diode and tail source, 50 fingers on one gate with the tail's two in the middle
DIODE_FINGERS = 50
DIODE_WIDTH = 10.0
DIODE_LENGTH = 2.0
TAIL_STRIP = 25

# pmos mirror, 2-finger units of xmpd (D) and xmpo (O)
MIRROR_PATTERN = "DOODDOODDOODDOOD"
MIRROR_WIDTH = 5.0
MIRROR_LENGTH = 4.0

# reference string, units of 2.85 x 3.3 with a dummy at each end
STRING_WIDTH = 2.85
STRING_LENGTH = 3.3
STRING_PITCH = 4.15
GATE_RESISTOR = (0.35, 5.1)
# xrc in six straight pieces, each 9.95 um so that six heads and 59.7 um of body give the 65 kohm of one 64.5 um piece
LOAD_PIECES = 6
LOAD_WIDTH = 0.35
LOAD_LENGTH = 9.95
LOAD_PITCH = 2.2

# tap and decoupling capacitors, nine units in one row, the string's last
UNIT_CAP = 16.0
CAP_PITCH = 18.0
CAP_UNITS = 9

# small devices: name, drain, gate, source, width, length, lvt
# the comparison stage and the output sit where the two rows meet, for short OA and CMP tracks
NMOS = [
    ("xne", "ENB", "EN", "VSS", 0.5, 0.15, False),
    ("xnm", "MODEB", "MODE", "VSS", 0.5, 0.15, False),
    ("xni", "TOP", "ENB", "VSS", 0.42, 0.15, False),
    ("xnc", "RC", "EN", "SD", 1.0, 0.15, False),
    ("xnrd", "RD", "ENB", "VSS", 0.42, 0.15, False),
    ("xnlp", "RP", "MODEB", "TOP", 2.0, 0.35, True),
    ("xnhp", "RP", "MODE", "AH", 2.0, 0.35, True),
    ("xnlm", "RM", "MODEB", "BOT", 2.0, 0.35, True),
    ("xnhm", "RM", "MODE", "BH", 2.0, 0.35, True),
    ("xma", "OA", "SD", "TAIL", 4.0, 1.0, True),
    ("xmb", "CMP", "RD", "TAIL", 4.0, 1.0, True),
    ("xno1", "DET", "CMP", "VSS", 0.5, 0.15, False),
    ("xno2", "DET", "ENB", "VSS", 0.5, 0.15, False),
]
# xpi's two fingers drawn as two devices side by side
PMOS = [
    ("xmla", "OA", "OA", "VDD", 2.0, 1.0, False),
    ("xmlb", "CMP", "OA", "VDD", 2.0, 1.0, False),
    ("xpo2", "DET", "CMP", "NO", 2.0, 0.15, False),
    ("xpo1", "NO", "ENB", "VDD", 2.0, 0.15, False),
    ("xpe", "ENB", "EN", "VDD", 1.0, 0.15, False),
    ("xpm", "MODEB", "MODE", "VDD", 1.0, 0.15, False),
    ("xpi", "IDET", "ENB", "TOP", 2.0, 0.15, False),
    ("xpi", "IDET", "ENB", "TOP", 2.0, 0.15, False),
    ("xpc", "RC", "ENB", "SD", 1.0, 0.15, False),
    ("xpsd", "SD", "EN", "VDD", 0.42, 0.15, False),
    ("xplp", "RP", "MODE", "TOP", 4.0, 0.35, True),
    ("xphp", "RP", "MODEB", "AH", 4.0, 0.35, True),
    ("xplm", "RM", "MODE", "BOT", 4.0, 0.35, True),
    ("xphm", "RM", "MODEB", "BH", 4.0, 0.35, True),
]
# CMP and DET take the two outer slots, because the output stage's gain multiplies any coupling
# between them; RD keeps a free slot on each side, since it settles through xrc
TRACKS = ["CMP", None, "RD", None, "EN", "ENB", "MODE", "MODEB", "IDET", "TOP", "AH", "BH", "BOT", "RP", "RM",
          "SD", "RC", "TAIL", "OA", "NO", "DET"]
TRACK_PITCH = 0.7
DEVICE_GAP = 0.6

# vertical met3 spines at the right, one a net, joining the rows' met2 buses
# free slots on each side of RD's spine as on its track
SPINES = ["SG", "VB", "RP", "RM", "SD", "TOP", None, "RD", None, "AH", "RC", "BH", "BOT", "TAIL",
          "IDET", "EN", "MODE", "DET", "VDD"]
SPINE_PITCH = 1.2

CORE_RIGHT = LEFT + 2 * span(1, MIRROR_LENGTH) + 2.0 + span(2 * len(MIRROR_PATTERN), MIRROR_LENGTH)

canvas = Canvas("shred_detect")
box, cuts, stack, text, fingers = canvas.box, canvas.cuts, canvas.stack, canvas.text, canvas.fingers


# x of every via, by the y of its bus
reach = {}


def via(x, y):
    box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    reach.setdefault(y, []).append(x)


def drop(x, start, end):
    # met1 from start to a met2 bus at end, with its via
    box("met1", x - 0.13, min(start, end - 0.16), x + 0.13, max(start, end + 0.16))
    via(x, end)


def tap_rail(y, x0, x1, implant="psdm"):
    box("tap", x0, y - 0.25, x1, y + 0.25)
    box("li", x0, y - 0.25, x1, y + 0.25)
    box(implant, x0 - 0.125, y - 0.375, x1 + 0.125, y + 0.375)
    cuts("licon", x0 + 0.12, y - 0.13, x1 - 0.12, y + 0.13)
    cuts("mcon", x0 + 0.12, y - 0.13, x1 - 0.12, y + 0.13)
    box("met1", x0, y - 0.3, x1, y + 0.3)


def tie_down(x, y, count, width, length, target):
    # dummy fingers with gate, source and drain on one li net, taken by met1 to a rail
    centres, bar = fingers(x, y, count, width, length, tie=True)
    middle = centres[len(centres) // 2]
    cuts("mcon", middle - 0.085, bar[0], middle + 0.085, bar[1])
    box("met1", middle - 0.13, min(target, bar[0]), middle + 0.13, max(target, bar[1] + 0.06))


def strips(x, y, count, width, length):
    # source and drain contacts of a row whose gates are drawn apart
    centres = [x + STRIP / 2 + index * (length + STRIP) for index in range(count + 1)]
    for centre in centres:
        cuts("licon", centre - 0.085, y + 0.06, centre + 0.085, y + width - 0.06)
        cuts("mcon", centre - 0.085, y + 0.1, centre + 0.085, y + width - 0.1)
        box("li", centre - 0.085, y - 0.02, centre + 0.085, y + width + 0.02)
    return centres


# reference string, gate resistor and comparison load
# the resistors sit at the right, so that the SG, RD and RC tracks to the spines stay short
string_left = CORE_RIGHT - 66.0
string_x = [string_left + index * STRING_PITCH for index in range(12)]
STRING_BODY = 8.42
BOTTOM_TRACKS = {"SG": 1.5, "TOP": 2.2, "BOT": 2.9, "RC": 3.6, "RD": 5.0}
TOP_TRACKS = {"AH": 13.2, "VB": 13.9, "BH": 14.6}
tracks = {}


def bus(net, y):
    # from the first via on it to the net's spine
    tracks.setdefault(net, []).append((min(reach[y]) - 0.3, y))

def drain_row(x, y, count, width, length, rail, buses, diode, drain_net):
    # sources down to the rail, each drain to its bus; the diode's drains also join the gate bar on li
    centres, bar = fingers(x, y, count, width, length)
    for index, centre in enumerate(centres):
        if index % 2 == 0:
            box("met1", centre - 0.13, rail, centre + 0.13, y + width)
        else:
            net = drain_net(index)
            drop(centre, y, buses[net])
            if net == diode:
                box("li", centre - 0.085, bar[0], centre + 0.085, y)
    for net, level in buses.items():
        bus(net, level)


heads = [resistor(canvas, x, STRING_BODY, STRING_WIDTH, STRING_LENGTH) for x in string_x]
for dummy in (heads[0], heads[-1]):
    bottom, top = dummy
    box("met1", bottom[0], bottom[1], top[2], top[3])
    middle = (bottom[0] + bottom[2]) / 2
    box("met1", middle - 0.3, 0.3, middle + 0.3, bottom[1] + 0.1)
units = heads[1:-1]
for index in range(len(units) - 1):
    side = 1 if index % 2 == 0 else 0
    first, second = units[index][side], units[index + 1][side]
    box("met1", first[0], first[1], second[2], first[3])


def centre(head):
    return (head[0] + head[2]) / 2, (head[1] + head[3]) / 2


def between(first, second):
    return (first[2] + second[0]) / 2, (first[1] + first[3]) / 2


x, y = centre(units[0][0])
drop(x, y, BOTTOM_TRACKS["TOP"])
bus("TOP", BOTTOM_TRACKS["TOP"])
x, y = centre(units[9][0])
drop(x, y, BOTTOM_TRACKS["BOT"])
bus("BOT", BOTTOM_TRACKS["BOT"])
for net, pair in (("AH", 0), ("VB", 4), ("BH", 8)):
    x, y = between(units[pair][1], units[pair + 1][1])
    drop(x, y, TOP_TRACKS[net])
    bus(net, TOP_TRACKS[net])

load_x = [string_x[-1] + 5.0 + index * LOAD_PITCH for index in range(LOAD_PIECES)]
gate_x = load_x[-1] + 3.0
bottom, top = resistor(canvas, gate_x, STRING_BODY, *GATE_RESISTOR)
x, y = centre(bottom)
drop(x, y, BOTTOM_TRACKS["SG"])
bus("SG", BOTTOM_TRACKS["SG"])
x, y = centre(top)
drop(x, y, TOP_TRACKS["VB"])

pieces = [resistor(canvas, x, STRING_BODY, LOAD_WIDTH, LOAD_LENGTH) for x in load_x]
for index in range(LOAD_PIECES - 1):
    side = 1 if index % 2 == 0 else 0
    first, second = pieces[index][side], pieces[index + 1][side]
    box("met1", first[0], first[1], second[2], first[3])
for net, piece in (("RD", pieces[0]), ("RC", pieces[-1])):
    x, y = centre(piece[0])
    drop(x, y, BOTTOM_TRACKS[net])
    bus(net, BOTTOM_TRACKS[net])
RESISTOR_TOP = STRING_BODY + LOAD_LENGTH + 2.02


# diode xmd with the tail source xmt in its middle
diode_y = RESISTOR_TOP + 2.7
diode_rail = diode_y - 1.6
diode_x = LEFT + span(2, DIODE_LENGTH) + 1.0
diode_right = diode_x + span(DIODE_FINGERS, DIODE_LENGTH)
diode_bus = {"BOT": diode_y + DIODE_WIDTH + 0.75, "TAIL": diode_y + DIODE_WIDTH + 1.45}
drain_row(diode_x, diode_y, DIODE_FINGERS, DIODE_WIDTH, DIODE_LENGTH, diode_rail, diode_bus, "BOT",
          lambda index: "TAIL" if index == TAIL_STRIP else "BOT")
tie_down(LEFT, diode_y, 2, DIODE_WIDTH, DIODE_LENGTH, diode_rail)
tie_down(diode_right + 1.0, diode_y, 2, DIODE_WIDTH, DIODE_LENGTH, diode_rail)
diode_end = diode_right + 1.0 + span(2, DIODE_LENGTH)
box("nsdm", LEFT - 0.13, diode_y - 0.13, diode_end + 0.13, diode_y + DIODE_WIDTH + 0.13)
box("hvntm", LEFT - 0.19, diode_y - 0.19, diode_end + 0.19, diode_y + DIODE_WIDTH + 0.19)
box("hvi", LEFT - 0.5, diode_y - 0.8, diode_end + 0.5, diode_y + DIODE_WIDTH + 0.5)


# logic, switches, decision stage and output: nmos row, met2 tracks, pmos row
nmos_top = diode_y + DIODE_WIDTH + 1.6 + 0.6 + 5.3
nmos_rail = nmos_top - 4.9
track_y = {net: nmos_top + 1.2 + index * TRACK_PITCH for index, net in enumerate(TRACKS) if net}
pmos_bottom = nmos_top + 1.2 + len(TRACKS) * TRACK_PITCH + 0.8
supply_rail = pmos_bottom + 4.9


def small(x, y, device, pmos):
    # one finger with its gate contact on the track side; returns the diffusion's edges
    _, drain, gate, source, width, length, _ = device
    offset = max(0.6, length / 2 + 0.3)
    sign = 1 if pmos else -1
    near = y
    far = y + sign * width
    low, high = min(near, far), max(near, far)
    box("diff", x - offset - 0.145, low, x + offset + 0.145, high)
    pad = max(length, 0.33)
    pad_near = near - sign * 0.2
    pad_far = near - sign * 0.55
    box("poly", x - length / 2, min(far + sign * 0.13, pad_near), x + length / 2, max(far + sign * 0.13, pad_near))
    box("poly", x - pad / 2, min(pad_near, pad_far), x + pad / 2, max(pad_near, pad_far))
    box("npc", x - pad / 2 - 0.02, min(pad_near, pad_far) - 0.02, x + pad / 2 + 0.02, max(pad_near, pad_far) + 0.02)
    contact = (min(pad_near, pad_far) + 0.09, min(pad_near, pad_far) + 0.26)
    cuts("licon", x - 0.085, contact[0], x + 0.085, contact[1])
    box("li", x - 0.165, contact[0], x + 0.165, contact[1])
    cuts("mcon", x - 0.085, contact[0], x + 0.085, contact[1])
    box("met1", x - 0.165, contact[0] - 0.06, x + 0.165, contact[1] + 0.06)
    drop(x, (contact[0] + contact[1]) / 2, track_y[gate])
    rail = supply_rail - 0.3 if pmos else nmos_rail + 0.3
    supply = "VDD" if pmos else "VSS"
    for column, net in ((x - offset, source), (x + offset, drain)):
        cuts("licon", column - 0.085, low + 0.06, column + 0.085, high - 0.06)
        cuts("mcon", column - 0.085, low + 0.1, column + 0.085, high - 0.1)
        box("li", column - 0.085, low - 0.02, column + 0.085, high + 0.02)
        if net == supply:
            box("met1", column - 0.13, min(near, rail), column + 0.13, max(near, rail))
        else:
            drop(column, far, track_y[net])
    return x - offset - 0.145, x + offset + 0.145


def small_row(devices, x, y, pmos):
    lvt = []
    for device in devices:
        offset = max(0.6, device[5] / 2 + 0.3)
        left, right = small(x + offset + 0.145, y, device, pmos)
        if device[6]:
            lvt.append((left, right, device[4]))
        x = right + DEVICE_GAP
    if lvt:
        deepest = max(width for _, _, width in lvt)
        edge = y + deepest + 0.2 if pmos else y - deepest - 0.2
        box("lvtn", lvt[0][0] - 0.2, y - 0.2 if pmos else y + 0.2, lvt[-1][1] + 0.2, edge)
    return x - DEVICE_GAP


def row_width(devices):
    return sum(2 * max(0.6, device[5] / 2 + 0.3) + 0.29 for device in devices) + DEVICE_GAP * (len(devices) - 1)


# the logic sits at the right too, for short tracks
nmos_x = CORE_RIGHT - row_width(PMOS) - 1.0 - row_width(NMOS)
nmos_end = small_row(NMOS, nmos_x, nmos_top, False)
pmos_x = nmos_end + 1.0
pmos_end = small_row(PMOS, pmos_x, pmos_bottom, True)
box("nsdm", nmos_x - 0.125, nmos_top - 4.125, nmos_end + 0.125, nmos_top + 0.125)
box("psdm", pmos_x - 0.125, pmos_bottom - 0.125, pmos_end + 0.125, pmos_bottom + 4.125)
# each track only as long as its vias need, then to its spine
for net in filter(None, TRACKS):
    y = track_y[net]
    if net in SPINES:
        bus(net, y)
    else:
        box("met2", min(reach[y]) - 0.3, y - 0.15, max(reach[y]) + 0.3, y + 0.15)


# pmos mirror, sources down to the supply rail that it shares with the pmos row
mirror_y = supply_rail + 1.6
mirror_x = LEFT + span(1, MIRROR_LENGTH) + 1.0
mirror_right = mirror_x + span(2 * len(MIRROR_PATTERN), MIRROR_LENGTH)
mirror_bus = {"SD": mirror_y + MIRROR_WIDTH + 0.75, "RD": mirror_y + MIRROR_WIDTH + 2.15}
drain_row(mirror_x, mirror_y, 2 * len(MIRROR_PATTERN), MIRROR_WIDTH, MIRROR_LENGTH, supply_rail, mirror_bus, "SD",
          lambda index: "SD" if MIRROR_PATTERN[index // 2] == "D" else "RD")
tie_down(LEFT, mirror_y, 1, MIRROR_WIDTH, MIRROR_LENGTH, supply_rail)
tie_down(mirror_right + 1.0, mirror_y, 1, MIRROR_WIDTH, MIRROR_LENGTH, supply_rail)
mirror_end = mirror_right + 1.0 + span(1, MIRROR_LENGTH)
box("psdm", LEFT - 0.125, mirror_y - 0.125, mirror_end + 0.125, mirror_y + MIRROR_WIDTH + 0.125)
box("lvtn", LEFT - 0.3, mirror_y - 0.3, mirror_end + 0.3, mirror_y + MIRROR_WIDTH + 0.3)
box("nwell", LEFT - 0.6, pmos_bottom - 0.9, CORE_RIGHT + 0.6, mirror_y + MIRROR_WIDTH + 0.5)


# sensing device and reference pair, common centroid
sense_y = mirror_y + 11.7
sense_rail = sense_y - 3.3
sense_x = LEFT + span(2, SENSE_LENGTH) + 1.0
fingers_count = 2 * len(PATTERN)
sense_right = sense_x + span(fingers_count, SENSE_LENGTH)
gate_bus = {"SG": sense_y - 0.95, "RP": sense_y - 1.65, "RM": sense_y - 2.35}
drain_bus = {"RD": sense_y + SENSE_WIDTH + 0.75, "SD": sense_y + SENSE_WIDTH + 2.15}
pitch = SENSE_LENGTH + STRIP
box("diff", sense_x, sense_y, sense_right, sense_y + SENSE_WIDTH)
box("npc", sense_x, sense_y - 0.52, sense_right, sense_y - 0.13)
for unit, owner in enumerate(PATTERN):
    first = sense_x + STRIP + 2 * unit * pitch
    last = first + 2 * SENSE_LENGTH + STRIP
    box("poly", first, sense_y - 0.5, last, sense_y - 0.15)
    box("li", first, sense_y - 0.41, last, sense_y - 0.24)
    for gate in (first, first + pitch):
        box("poly", gate, sense_y - 0.15, gate + SENSE_LENGTH, sense_y + SENSE_WIDTH + 0.13)
        middle = gate + SENSE_LENGTH / 2
        cuts("licon", middle - 0.085, sense_y - 0.41, middle + 0.085, sense_y - 0.24)
    middle = first + SENSE_LENGTH + STRIP / 2
    cuts("mcon", middle - 0.085, sense_y - 0.41, middle + 0.085, sense_y - 0.24)
    box("met1", middle - 0.13, sense_y - 0.47, middle + 0.13, sense_y - 0.18)
    drop(middle, sense_y - 0.3, gate_bus[SENSE_GATES[owner]])
for index, x in enumerate(strips(sense_x, sense_y, fingers_count, SENSE_WIDTH, SENSE_LENGTH)):
    if index % 2 == 0:
        box("met1", x - 0.13, sense_rail, x + 0.13, sense_y + SENSE_WIDTH)
    else:
        drop(x, sense_y, drain_bus[SENSE_DRAINS[PATTERN[index // 2]]])
for net, y in list(gate_bus.items()) + list(drain_bus.items()):
    bus(net, y)
tie_down(LEFT, sense_y, 2, SENSE_WIDTH, SENSE_LENGTH, sense_rail)
tie_down(sense_right + 1.0, sense_y, 2, SENSE_WIDTH, SENSE_LENGTH, sense_rail)
sense_end = sense_right + 1.0 + span(2, SENSE_LENGTH)
box("nsdm", LEFT - 0.13, sense_y - 0.13, sense_end + 0.13, sense_y + SENSE_WIDTH + 0.13)
box("hvntm", LEFT - 0.19, sense_y - 0.19, sense_end + 0.19, sense_y + SENSE_WIDTH + 0.19)
box("hvi", LEFT - 0.5, sense_y - 0.8, sense_end + 0.5, sense_y + SENSE_WIDTH + 0.5)


# spines and block outline
# far enough right that the capacitor row, centred on VB's spine at its right end, starts inside the ring
spine_left = max(CORE_RIGHT + 1.5, LEFT + 151.0)
spine_x = {net: spine_left + 0.3 + index * SPINE_PITCH for index, net in enumerate(SPINES) if net}
cap_y = sense_y + SENSE_WIDTH + 7.5
cap_x = [spine_x["VB"] - 8.0 - (CAP_UNITS - 1 - index) * CAP_PITCH for index in range(CAP_UNITS)]
WIDTH = max(spine_left + len(SPINES) * SPINE_PITCH, cap_x[-1] + UNIT_CAP + 0.2) + 1.0 + RING
HEIGHT = cap_y + UNIT_CAP + 0.2 + 1.4 + RING
spine_top = {net: cap_y - 4.6 for net in spine_x}
spine_top["SG"] = cap_y - 3.4
spine_top["VB"] = cap_y - 1.6
for net, x in spine_x.items():
    box("met3", x - 0.3, 0.8, x + 0.3, spine_top[net])
for net, places in tracks.items():
    x = spine_x[net]
    for start, y in places:
        box("met2", start, y - 0.15, x + 0.25, y + 0.15)
        box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

# supply rails across the block
for y in (diode_rail, nmos_rail, sense_rail):
    tap_rail(y, RING, WIDTH - RING)
    box("met1", 0, y - 0.3, WIDTH, y + 0.3)
tap_rail(supply_rail, LEFT - 0.2, CORE_RIGHT + 0.2, implant="nsdm")
x = spine_x["VDD"]
box("met1", LEFT - 0.2, supply_rail - 0.3, x + 0.3, supply_rail + 0.3)
stack(x - 0.3, supply_rail - 0.3, x + 0.3, supply_rail + 0.3, "met1", "met3")


# capacitor row: eight tap units from RFOUT to SG, then the string's decoupling from VB to VSS
for x in cap_x:
    mim(canvas, x, cap_y, UNIT_CAP, UNIT_CAP)
for index in range(CAP_UNITS - 2):
    x0, x1 = cap_x[index] + UNIT_CAP, cap_x[index + 1]
    box("met3", x0, cap_y + 1.0, x1, cap_y + 5.0)
    box("met4", x0 - 0.2, cap_y + 11.0, x1 + 0.2, cap_y + 15.0)
tap_unit = cap_x[CAP_UNITS - 2] + UNIT_CAP / 2
box("met3", tap_unit - 0.3, cap_y - 4.0, spine_x["SG"] + 0.3, cap_y - 3.4)
box("met3", tap_unit - 0.3, cap_y - 4.0, tap_unit + 0.3, cap_y)
decoupling = cap_x[-1]
# the pad under the top plate's tab keeps 1.4 um from the capm, as Magic's capm.11 asks
box("met4", decoupling + 6.0, cap_y - 2.8, decoupling + 10.0, cap_y + 0.7)
box("met3", decoupling + 6.0, cap_y - 2.8, decoupling + 10.0, cap_y - 1.6)
cuts("via3", decoupling + 6.1, cap_y - 2.7, decoupling + 9.9, cap_y - 1.7)
box("met3", decoupling + 6.0, cap_y + UNIT_CAP, decoupling + 10.0, HEIGHT - 0.1)
stack(decoupling + 6.0, HEIGHT - RING, decoupling + 10.0, HEIGHT, "met1", "met3")


# substrate tap ring
for x0, y0, x1, y1 in ((0, 0, WIDTH, RING), (0, HEIGHT - RING, WIDTH, HEIGHT),
                       (0, RING, RING, HEIGHT - RING), (WIDTH - RING, RING, WIDTH, HEIGHT - RING)):
    box("tap", x0, y0, x1, y1)
    box("li", x0, y0, x1, y1)
    box("met1", x0, y0, x1, y1)
    box("psdm", x0 - 0.13, y0 - 0.13, x1 + 0.13, y1 + 0.13)
    cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    cuts("mcon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)


# pins on the spines, the tap's top plate and the ring; SG, SD and RD as probes
for net in ("MODE", "EN", "IDET", "DET", "VDD"):
    text("met3", net, spine_x[net], 1.2)
text("met4", "RFOUT", cap_x[0] + UNIT_CAP / 2, cap_y + UNIT_CAP / 2)
text("met1", "VSS", RING / 2, HEIGHT / 2)
text("met3", "SG", spine_x["SG"], 1.2)
text("met3", "SD", spine_x["SD"], 1.2)
text("met3", "RD", spine_x["RD"], 1.2)
target = canvas.write("RFOUT MODE EN IDET DET VDD VSS".split(), ["SG", "SD", "RD"])
print(f"{target}: {WIDTH:.2f} x {HEIGHT:.2f} um")
