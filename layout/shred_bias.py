from draw import STRIP, Canvas, mim, resistor, span

# device sizes, um
MIRROR_N_LENGTH = 4.0
MIRROR_N_WIDTH = 4.0
MIRROR_P_LENGTH = 2.0
MIRROR_P_WIDTH = 5.0
M1_FINGERS = 3
M1_FINGER_WIDTH = 2.0
M1_LENGTH = 0.15
M2_FINGERS = 2
M2_FINGER_WIDTH = 10.0
M2_LENGTH = 0.5
DUMMY_FINGERS = 2
RCASC_WIDTH = 0.35
RCASC_LENGTH = 1.85
CASC_CAP = 100.0
VREF_CAP = 22.0

# drains of the nmos mirror by strip, xmn0 on IREF (A) and xmn1 on PG (B), two fingers a strip
MIRROR_N = "ABAABA"
# drains of the pmos mirror by strip in each of its two rows, xmp0 on PG (A), xmp1 on VREF (B), xmp2 on IDET (C)
MIRROR_P = "BBBBABBBCBBBBBCBBBABBBB"

GAP = 3.0
RING = 0.6
MARGIN = 1.4

canvas = Canvas("shred_bias")
box, cuts, stack, text = canvas.box, canvas.cuts, canvas.stack, canvas.text
fingers, strip = canvas.fingers, canvas.strip


def tap(kind, x0, y0, x1, y1, top="li"):
    # p or n tap strip with li, and metal up to top
    box("tap", x0, y0, x1, y1)
    box("psdm" if kind == "p" else "nsdm", x0 - 0.13, y0 - 0.13, x1 + 0.13, y1 + 0.13)
    box("li", x0, y0, x1, y1)
    cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    if top != "li":
        stack(x0, y0, x1, y1, "li", top)


# replica rows as the array's, bottom to top
SOURCE = (2.0, 4.5)
Y_M1 = SOURCE[1] + 1.1
DRAIN = (Y_M1 + M1_FINGER_WIDTH + 0.6, Y_M1 + M1_FINGER_WIDTH + 2.6)
Y_M2 = DRAIN[1] + 1.4
OUT = (Y_M2 + M2_FINGER_WIDTH + 0.6, Y_M2 + M2_FINGER_WIDTH + 3.6)
M1_SPAN = span(M1_FINGERS, M1_LENGTH)
M2_SPAN = span(M2_FINGERS, M2_LENGTH)
SEGMENT = max(M1_SPAN, M2_SPAN)
DUMMY = max(span(DUMMY_FINGERS, M1_LENGTH), span(DUMMY_FINGERS, M2_LENGTH))

# nmos mirror row
Y_N = 4.0
N_SPAN = span(len(MIRROR_N) * 2, MIRROR_N_LENGTH)
N_VSS = (Y_N - 2.3, Y_N - 1.3)
N_PG = (Y_N + MIRROR_N_WIDTH + 0.6, Y_N + MIRROR_N_WIDTH + 1.4)
N_IREF = (Y_N + MIRROR_N_WIDTH + 2.0, Y_N + MIRROR_N_WIDTH + 2.8)
X_N = RING + MARGIN + 2.5

# pmos mirror rows in one n-well
P_SPAN = span(len(MIRROR_P) * 2, MIRROR_P_LENGTH)
WELL_BOTTOM = OUT[1] + 2.5
ROW_PITCH = MIRROR_P_WIDTH + 7.1
Y_P = [WELL_BOTTOM + 2.8, WELL_BOTTOM + 2.8 + ROW_PITCH]
WELL_TOP = Y_P[1] + MIRROR_P_WIDTH + 5.2
X_P = RING + MARGIN + 5.0
P_END = X_P + P_SPAN
WELL = (X_P - 4.0, P_END + 4.0)

WIDTH = WELL[1] + MARGIN + 0.6 + RING
Y_CAP = WELL_TOP + 2.5
HEIGHT = Y_CAP + CASC_CAP + 0.2 + MARGIN + RING

# replica at the right end of the mirror band
X_R = WIDTH - RING - MARGIN - DUMMY - GAP - SEGMENT
COLUMN = X_R - GAP - DUMMY - MARGIN - RING
VREF_RISER = (X_R + SEGMENT + 1.2, X_R + SEGMENT + 2.2)
IDET_RISER = (VREF_RISER[1] + 0.6, VREF_RISER[1] + 1.6)
CASC_RISER = (COLUMN - 3.0, COLUMN - 1.5)


def replica():
    m1 = X_R + (SEGMENT - M1_SPAN) / 2
    m2 = X_R + (SEGMENT - M2_SPAN) / 2
    split = (DRAIN[0] + DRAIN[1]) / 2

    # common source, gate on VREF at the right
    centres, bar = fingers(m1, Y_M1, M1_FINGERS, M1_FINGER_WIDTH, M1_LENGTH)
    for index, centre in enumerate(centres):
        if index % 2 == 0:
            strip(centre, SOURCE[0], Y_M1 + M1_FINGER_WIDTH, SOURCE[0] + 0.1, SOURCE[1] - 0.1)
        else:
            strip(centre, Y_M1, split - 0.1, DRAIN[0] + 0.1, split - 0.2)
    middle = (bar[0] + bar[1]) / 2
    box("li", m1 + M1_SPAN, bar[0], VREF_RISER[1], bar[1])
    stack(VREF_RISER[0], middle - 0.4, VREF_RISER[1], middle + 0.4, "li", "met3")

    # source strap to the SR pin
    box("met2", m1, SOURCE[0], m1 + M1_SPAN, SOURCE[1])
    box("met3", m1, SOURCE[0], m1 + M1_SPAN, SOURCE[1])
    cuts("via2", m1 + 0.1, SOURCE[0] + 0.1, m1 + M1_SPAN - 0.1, SOURCE[1] - 0.1)
    centre = X_R + SEGMENT / 2
    box("met3", centre - 1.5, 0, centre + 1.5, SOURCE[0] + 0.1)
    text("met3", "SR", centre, RING / 2)

    # cascode drain node
    box("met2", min(m1, m2), DRAIN[0], max(m1 + M1_SPAN, m2 + M2_SPAN), DRAIN[1])

    # cascode, gate on CASC at the left
    centres, bar = fingers(m2, Y_M2, M2_FINGERS, M2_FINGER_WIDTH, M2_LENGTH)
    for index, centre in enumerate(centres):
        if index % 2 == 0:
            strip(centre, split + 0.1, Y_M2 + M2_FINGER_WIDTH, split + 0.2, DRAIN[1] - 0.1)
        else:
            strip(centre, Y_M2, OUT[1], OUT[0] + 0.1, OUT[1] - 0.1)
    middle = (bar[0] + bar[1]) / 2
    gate_left = X_R - GAP + 0.8
    box("li", gate_left, bar[0], m2, bar[1])
    stack(gate_left, middle - 0.4, gate_left + 1.0, middle + 0.4, "li", "met3")
    box("met3", CASC_RISER[0], Y_M2 - 0.725, gate_left + 1.0, Y_M2 + 0.075)
    stack(CASC_RISER[0], Y_M2 - 0.725, CASC_RISER[1], Y_M2 + 0.075, "met3", "met4")

    # drain strap to the VREF riser
    box("met2", m2, OUT[0], m2 + M2_SPAN, OUT[1])
    box("met3", m2, OUT[0], VREF_RISER[1], OUT[1])
    cuts("via2", m2 + 0.1, OUT[0] + 0.1, m2 + M2_SPAN - 0.1, OUT[1] - 0.1)

    # dummies, tied to the substrate taps at either side
    for start_x, right_side in ((X_R - GAP - DUMMY, False), (X_R + SEGMENT + GAP, True)):
        for y, width, length in ((Y_M1, M1_FINGER_WIDTH, M1_LENGTH), (Y_M2, M2_FINGER_WIDTH, M2_LENGTH)):
            start = start_x if right_side else start_x + DUMMY - span(DUMMY_FINGERS, length)
            end = start + span(DUMMY_FINGERS, length)
            _, bar = fingers(start, y, DUMMY_FINGERS, width, length, tie=True)
            if right_side:
                box("li", end, bar[0], WIDTH - RING / 2, bar[1])
            else:
                box("li", COLUMN + RING / 2, bar[0], start, bar[1])

    # implants and thick-oxide markers
    row_left, row_right = X_R - GAP - DUMMY, X_R + SEGMENT + GAP + DUMMY
    box("nsdm", row_left - 0.13, Y_M1 - 0.13, row_right + 0.13, Y_M1 + M1_FINGER_WIDTH + 0.13)
    box("nsdm", row_left - 0.13, Y_M2 - 0.13, row_right + 0.13, Y_M2 + M2_FINGER_WIDTH + 0.13)
    box("hvntm", row_left - 0.19, Y_M2 - 0.19, row_right + 0.19, Y_M2 + M2_FINGER_WIDTH + 0.19)
    box("hvi", row_left - 0.5, Y_M2 - 0.8, row_right + 0.5, Y_M2 + M2_FINGER_WIDTH + 0.5)

    # substrate tap at the left, joined to the ring below and across the row on li
    tap("p", COLUMN, RING, COLUMN + RING, OUT[1])
    box("tap", COLUMN, split - 0.25, WIDTH - RING, split + 0.25)
    box("psdm", COLUMN, split - 0.38, WIDTH - RING, split + 0.38)
    box("li", COLUMN, split - 0.25, WIDTH - RING, split + 0.25)
    cuts("licon", COLUMN + RING + 0.12, split - 0.13, WIDTH - RING - 0.12, split + 0.13)


def mirror_n():
    centres, bar = fingers(X_N, Y_N, len(MIRROR_N) * 2, MIRROR_N_WIDTH, MIRROR_N_LENGTH)
    for index, centre in enumerate(centres):
        if index % 2 == 0:
            strip(centre, N_VSS[0], Y_N + MIRROR_N_WIDTH, N_VSS[0] + 0.1, N_VSS[1] - 0.1)
        else:
            strap = N_IREF if MIRROR_N[index // 2] == "A" else N_PG
            strip(centre, Y_N, strap[1], strap[0] + 0.1, strap[1] - 0.1)

    # sources on a tap strip that reaches the ring
    tap("p", RING, N_VSS[0], X_N + N_SPAN, N_VSS[1], "met1")
    box("met2", X_N, N_VSS[0], X_N + N_SPAN, N_VSS[1])

    # gate bar up to the IREF strap at the left
    middle = (bar[0] + bar[1]) / 2
    gate_left = X_N - 2.2
    box("li", gate_left, bar[0], X_N, bar[1])
    stack(gate_left, middle - 0.4, gate_left + 1.0, middle + 0.4, "li", "met2")
    box("met2", gate_left, middle - 0.4, gate_left + 1.0, N_IREF[1])
    box("met2", 0, N_IREF[0], X_N + N_SPAN, N_IREF[1])
    text("met2", "IREF", RING / 2, (N_IREF[0] + N_IREF[1]) / 2)

    # PG strap and its riser to the pmos rows
    riser = X_N + N_SPAN + 0.5
    box("met2", X_N, N_PG[0], riser + 1.0, N_PG[1])
    cuts("via2", riser + 0.1, N_PG[0] + 0.1, riser + 0.9, N_PG[1] - 0.1)
    pg = (Y_P[0] + MIRROR_P_WIDTH + 1.8, Y_P[0] + MIRROR_P_WIDTH + 2.6)
    box("met3", riser, N_PG[0], riser + 1.0, pg[1])
    cuts("via2", riser + 0.1, pg[0] + 0.1, riser + 0.9, pg[1] - 0.1)

    box("nsdm", X_N - 0.13, Y_N - 0.13, X_N + N_SPAN + 0.13, Y_N + MIRROR_N_WIDTH + 0.13)


def mirror_p():
    gate_left = X_P - 2.2
    for y in Y_P:
        vdd = (y - 2.3, y - 1.3)
        vref = (y + MIRROR_P_WIDTH + 0.6, y + MIRROR_P_WIDTH + 1.4)
        pg = (vref[0] + 1.2, vref[1] + 1.2)
        idet = (pg[0] + 1.2, pg[1] + 1.2)
        straps = {"A": pg, "B": vref, "C": idet}

        centres, bar = fingers(X_P, y, len(MIRROR_P) * 2, MIRROR_P_WIDTH, MIRROR_P_LENGTH)
        for index, centre in enumerate(centres):
            if index % 2 == 0:
                strip(centre, vdd[0], y + MIRROR_P_WIDTH, vdd[0] + 0.1, vdd[1] - 0.1)
            else:
                strap = straps[MIRROR_P[index // 2]]
                strip(centre, y, strap[1], strap[0] + 0.1, strap[1] - 0.1)

        # sources on an n-tap strip across the well
        tap("n", WELL[0] + 0.5, vdd[0], WELL[1] - 0.5, vdd[1], "met1")
        box("met2", X_P, vdd[0], P_END, vdd[1])

        # gate bar to the PG column at the left
        middle = (bar[0] + bar[1]) / 2
        box("li", gate_left, bar[0], X_P, bar[1])
        stack(gate_left, middle - 0.4, gate_left + 1.0, middle + 0.4, "li", "met2")

        # drain straps, VREF and IDET to their risers at the right
        box("met2", gate_left, pg[0], P_END, pg[1])
        box("met2", X_P, vref[0], VREF_RISER[1], vref[1])
        cuts("via2", VREF_RISER[0] + 0.1, vref[0] + 0.1, VREF_RISER[1] - 0.1, vref[1] - 0.1)
        box("met2", X_P, idet[0], IDET_RISER[1], idet[1])
        cuts("via2", IDET_RISER[0] + 0.1, idet[0] + 0.1, IDET_RISER[1] - 0.1, idet[1] - 0.1)

        box("psdm", X_P - 0.13, y - 0.13, P_END + 0.13, y + MIRROR_P_WIDTH + 0.13)

    # both source strips joined at the well's ends, so no source is fed through the well alone
    for x0 in (WELL[0] + 0.5, WELL[1] - 1.1):
        tap("n", x0, Y_P[0] - 1.3, x0 + 0.6, Y_P[1] - 2.3, "met1")

    top = Y_P[1] + MIRROR_P_WIDTH + 2.6
    box("met2", gate_left, Y_P[0] - 0.725, gate_left + 1.0, top)
    box("met3", VREF_RISER[0], Y_M1 - 0.725, VREF_RISER[1], top)
    text("met3", "VREF", (VREF_RISER[0] + VREF_RISER[1]) / 2, top - 0.4)
    box("met3", IDET_RISER[0], Y_P[0] + MIRROR_P_WIDTH + 3.0, IDET_RISER[1], top + 1.2)
    text("met3", "IDET", (IDET_RISER[0] + IDET_RISER[1]) / 2, top + 0.8)
    text("met2", "VDD", X_P + 1.0, Y_P[1] - 1.8)
    box("nwell", WELL[0], WELL_BOTTOM, WELL[1], WELL_TOP)


replica()
mirror_n()
mirror_p()

# VREF decoupling between the two mirrors, top plate to the lower VREF strap
cap_left = X_N + N_SPAN + 5.0
mim(canvas, cap_left, RING + 2.0, VREF_CAP, VREF_CAP)
cap_centre = cap_left + VREF_CAP / 2
vref = (Y_P[0] + MIRROR_P_WIDTH + 0.6, Y_P[0] + MIRROR_P_WIDTH + 1.4)
box("met4", cap_centre - 1.0, RING + 2.0 + VREF_CAP - 1.0, cap_centre + 1.0, vref[1])
stack(cap_centre - 1.0, vref[0], cap_centre + 1.0, vref[1], "met2", "met4")
box("met3", cap_left, 0, cap_left + VREF_CAP, RING + 2.0)
stack(cap_left, 0, cap_left + VREF_CAP, RING, "met1", "met3")

# CASC decoupling, bottom plate to the ring at the left
mim(canvas, RING + MARGIN + 1.0, Y_CAP, CASC_CAP, CASC_CAP)
box("met3", 0, Y_CAP, RING + MARGIN + 1.0, Y_CAP + CASC_CAP)
stack(0, Y_CAP, RING, Y_CAP + CASC_CAP, "met1", "met3")
box("met4", CASC_RISER[0], Y_M2 - 0.725, CASC_RISER[1], Y_CAP + 1.0)
text("met4", "CASC", (CASC_RISER[0] + CASC_RISER[1]) / 2, Y_CAP - 1.0)

# CASC resistor from VDD, beside the capacitor
x = RING + MARGIN + 1.0 + CASC_CAP + 4.0
lower, upper = resistor(canvas, x, Y_CAP + 3.0, RCASC_WIDTH, RCASC_LENGTH)
stack(x - 0.3, lower[1], x + 0.65, lower[3], "met1", "met3")
box("met3", x - 0.3, Y_P[1] - 2.3, x + 0.65, lower[3])
cuts("via2", x - 0.2, Y_P[1] - 2.2, x + 0.55, Y_P[1] - 1.4)
stack(x - 0.3, upper[1], x + 0.65, upper[3], "met1", "met4")
box("met4", RING + MARGIN + CASC_CAP, upper[1], x + 0.65, upper[3])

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

ports = "IREF VREF CASC IDET SR VDD VSS".split()
target = canvas.write(ports)
print(f"{target}: {WIDTH:.2f} x {HEIGHT:.2f} um")
