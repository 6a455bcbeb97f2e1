from draw import STRIP, Canvas, span

# device sizes, um
M1_FINGERS = 45
M1_FINGER_WIDTH = 2.0
M1_LENGTH = 0.15
M2_FINGERS = 30
M2_FINGER_WIDTH = 10.0
M2_LENGTH = 0.5
M3_WIDTH = 1.0
M3_LENGTH = 0.15
DUMMY_FINGERS = 2

# segment numbers along the row, segment 1 at the centroid
ORDER = [2, 4, 1, 5, 3]

GAP = 3.0
RING = 0.6
MARGIN = 1.4

canvas = Canvas("shred_array")
box, cuts, stack, text = canvas.box, canvas.cuts, canvas.stack, canvas.text
fingers, strip = canvas.fingers, canvas.strip


# rows, bottom to top
M1_SPAN = span(M1_FINGERS, M1_LENGTH)
M2_SPAN = span(M2_FINGERS, M2_LENGTH)
SEGMENT = max(M1_SPAN, M2_SPAN)
DUMMY = max(span(DUMMY_FINGERS, M1_LENGTH), span(DUMMY_FINGERS, M2_LENGTH))

Y_M3 = 2.0
Y_PAD = Y_M3 + M3_WIDTH + 0.2
SW_BUS = (Y_PAD - 0.1, Y_PAD + 0.45)
SOURCE = (SW_BUS[1] + 0.75, SW_BUS[1] + 3.25)
Y_M1 = SOURCE[1] + 1.1
DRAIN = (Y_M1 + M1_FINGER_WIDTH + 0.6, Y_M1 + M1_FINGER_WIDTH + 2.6)
Y_M2 = DRAIN[1] + 1.4
OUT = (Y_M2 + M2_FINGER_WIDTH + 0.6, Y_M2 + M2_FINGER_WIDTH + 3.6)
# met4 and met3 are rated 6.8 mA/um DC and 14.9 mA/um rms in the kit's technology LEF, so the 4 um
# output bus carries 16 mA DC with the 25 mA peak, and a 2.5 um source strap a segment's 3.35 mA
OUT_BUS = (OUT[0] - 0.2, OUT[1] + 0.8)
HEIGHT = OUT_BUS[1] + 1.0 + RING

FIRST = RING + MARGIN + DUMMY + GAP
WIDTH = FIRST + len(ORDER) * SEGMENT + (len(ORDER) - 1) * GAP + GAP + DUMMY + MARGIN + RING


def segment(number, x):
    m1 = x + (SEGMENT - M1_SPAN) / 2
    m2 = x + (SEGMENT - M2_SPAN) / 2
    stack_left = x - GAP + 0.8

    # common source
    centres, bar = fingers(m1, Y_M1, M1_FINGERS, M1_FINGER_WIDTH, M1_LENGTH)
    split = (DRAIN[0] + DRAIN[1]) / 2
    for index, centre in enumerate(centres):
        if index % 2 == 0:
            strip(centre, SOURCE[0], Y_M1 + M1_FINGER_WIDTH, SOURCE[0] + 0.1, SOURCE[1] - 0.1)
        else:
            strip(centre, Y_M1, split - 0.1, DRAIN[0] + 0.1, split - 0.2)

    # gate to its pin
    middle = (bar[0] + bar[1]) / 2
    box("li", stack_left, bar[0], m1, bar[1])
    stack(stack_left, middle - 0.4, stack_left + 1.0, middle + 0.4, "li", "met3")
    box("met3", stack_left, 0, stack_left + 1.0, middle + 0.4)
    text("met3", f"G{number}", stack_left + 0.5, RING / 2)

    # source strap to its pin
    box("met2", m1, SOURCE[0], m1 + M1_SPAN, SOURCE[1])
    box("met3", m1, SOURCE[0], m1 + M1_SPAN, SOURCE[1])
    cuts("via2", m1 + 0.1, SOURCE[0] + 0.1, m1 + M1_SPAN - 0.1, SOURCE[1] - 0.1)
    centre = x + SEGMENT / 2
    box("met3", centre - 1.5, 0, centre + 1.5, SOURCE[0] + 0.1)
    text("met3", f"S{number}", centre, RING / 2)

    # cascode drain node
    box("met2", min(m1, m2), DRAIN[0], max(m1 + M1_SPAN, m2 + M2_SPAN), DRAIN[1])
    text("met2", f"D{number}", centre, split)

    # cascode
    centres, bar = fingers(m2, Y_M2, M2_FINGERS, M2_FINGER_WIDTH, M2_LENGTH)
    for index, centre in enumerate(centres):
        if index % 2 == 0:
            strip(centre, split + 0.1, Y_M2 + M2_FINGER_WIDTH, split + 0.2, DRAIN[1] - 0.1)
        else:
            strip(centre, Y_M2, OUT[1], OUT[0] + 0.1, OUT[1] - 0.1)
    middle = (bar[0] + bar[1]) / 2
    box("li", stack_left, bar[0], m2, bar[1])
    stack(stack_left, middle - 0.4, stack_left + 1.0, middle + 0.4, "li", "met3")

    # drain strap up to the output bus
    box("met2", m2, OUT[0], m2 + M2_SPAN, OUT[1])
    box("met3", m2, OUT[0], m2 + M2_SPAN, OUT[1])
    cuts("via2", m2 + 0.1, OUT[0] + 0.1, m2 + M2_SPAN - 0.1, OUT[1] - 0.1)
    cuts("via3", m2 + 0.1, OUT[0] + 0.1, m2 + M2_SPAN - 0.1, OUT[1] - 0.1)

    # gate switch, source at the left to the tap ring, drain at the right down to its pin
    left = x + 0.5
    gate = left + STRIP
    right = gate + M3_LENGTH + STRIP
    box("diff", left, Y_M3, right, Y_M3 + M3_WIDTH)
    box("poly", gate, Y_M3 - 0.13, gate + M3_LENGTH, Y_PAD)
    pad = (gate + M3_LENGTH / 2 - 0.165, gate + M3_LENGTH / 2 + 0.165)
    box("poly", pad[0], Y_PAD, pad[1], Y_PAD + 0.35)
    box("npc", pad[0] - 0.02, Y_PAD - 0.02, pad[1] + 0.02, Y_PAD + 0.37)
    box("li", pad[0], Y_PAD + 0.09, pad[1], Y_PAD + 0.26)
    box("met1", pad[0], Y_PAD + 0.03, pad[1], Y_PAD + 0.32)
    cuts("licon", pad[0], Y_PAD + 0.09, pad[1], Y_PAD + 0.26)
    cuts("mcon", pad[0], Y_PAD + 0.09, pad[1], Y_PAD + 0.26)
    source, drain = left + STRIP / 2, right - STRIP / 2
    for centre in (source, drain):
        cuts("licon", centre - 0.085, Y_M3 + 0.06, centre + 0.085, Y_M3 + M3_WIDTH - 0.06)
    box("li", source - 0.085, RING / 2, source + 0.085, Y_M3 + M3_WIDTH + 0.02)
    box("li", drain - 0.085, Y_M3 - 0.02, drain + 0.085, Y_M3 + M3_WIDTH + 0.02)
    cuts("mcon", drain - 0.085, Y_M3 + 0.1, drain + 0.085, Y_M3 + M3_WIDTH - 0.1)
    strip(drain, Y_M3 - 0.55, Y_M3 + M3_WIDTH, Y_M3 - 0.45, Y_M3 - 0.3)
    box("met2", drain - 0.25, 0, drain + 0.25, Y_M3 - 0.2)
    text("met2", f"B{number}", drain, RING / 2)
    if number == 1:
        # the always-on segment keeps an equal switch, held off by tying its gate to its source
        box("li", source - 0.085, Y_M3 + M3_WIDTH, source + 0.085, Y_PAD + 0.26)
        box("li", source - 0.085, Y_PAD + 0.09, pad[1], Y_PAD + 0.26)
    else:
        cuts("via", pad[0], Y_PAD + 0.03, pad[1], Y_PAD + 0.32)


def dummy(x, right_side):
    # fingers with gate, source and drain on the tap ring
    for y, width, length in ((Y_M1, M1_FINGER_WIDTH, M1_LENGTH), (Y_M2, M2_FINGER_WIDTH, M2_LENGTH)):
        start = x if right_side else x + DUMMY - span(DUMMY_FINGERS, length)
        end = start + span(DUMMY_FINGERS, length)
        _, bar = fingers(start, y, DUMMY_FINGERS, width, length, tie=True)
        if right_side:
            box("li", end, bar[0], WIDTH - RING / 2, bar[1])
        else:
            box("li", RING / 2, bar[0], start, bar[1])


# segments and dummies
for position, number in enumerate(ORDER):
    segment(number, FIRST + position * (SEGMENT + GAP))
LAST = FIRST + len(ORDER) * (SEGMENT + GAP) - GAP
dummy(RING + MARGIN, False)
dummy(LAST + GAP, True)

# implants and thick-oxide markers
row_left, row_right = RING + MARGIN, WIDTH - RING - MARGIN
box("nsdm", row_left - 0.13, Y_M1 - 0.13, row_right + 0.13, Y_M1 + M1_FINGER_WIDTH + 0.13)
box("nsdm", FIRST + 0.5 - 0.13, Y_M3 - 0.13, LAST - SEGMENT + 1.5, Y_M3 + M3_WIDTH + 0.13)
box("nsdm", row_left - 0.13, Y_M2 - 0.13, row_right + 0.13, Y_M2 + M2_FINGER_WIDTH + 0.13)
box("hvntm", row_left - 0.19, Y_M2 - 0.19, row_right + 0.19, Y_M2 + M2_FINGER_WIDTH + 0.19)
box("hvi", row_left - 0.5, Y_M2 - 0.8, row_right + 0.5, Y_M2 + M2_FINGER_WIDTH + 0.5)

# shared buses
box("met2", 0, SW_BUS[0], LAST - SEGMENT + 2.0, SW_BUS[1])
text("met2", "SW", RING / 2, (SW_BUS[0] + SW_BUS[1]) / 2)
box("met3", 0, Y_M2 - 0.725, WIDTH, Y_M2 + 0.075)
text("met3", "CASC", RING / 2, Y_M2 - 0.325)
box("met4", FIRST, OUT_BUS[0], LAST, OUT_BUS[1])
text("met4", "OUT", WIDTH / 2, (OUT_BUS[0] + OUT_BUS[1]) / 2)

# substrate tap ring
for x0, y0, x1, y1 in ((0, 0, WIDTH, RING), (0, HEIGHT - RING, WIDTH, HEIGHT),
                       (0, RING, RING, HEIGHT - RING), (WIDTH - RING, RING, WIDTH, HEIGHT - RING)):
    box("tap", x0, y0, x1, y1)
    box("li", x0, y0, x1, y1)
    box("met1", x0, y0, x1, y1)
    cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    cuts("mcon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
for x0, y0, x1, y1 in ((-0.13, -0.13, WIDTH + 0.13, RING + 0.13), (-0.13, HEIGHT - RING - 0.13, WIDTH + 0.13, HEIGHT + 0.13),
                       (-0.13, -0.13, RING + 0.13, HEIGHT + 0.13), (WIDTH - RING - 0.13, -0.13, WIDTH + 0.13, HEIGHT + 0.13)):
    box("psdm", x0, y0, x1, y1)
text("met1", "VSS", RING / 2, HEIGHT / 2)

# a tap across the row between the common sources and the cascodes keeps every diffusion within the
# kit's 15 um latch-up distance of a tap as the rows grow, and stays on li under the met1 strips
middle = (DRAIN[0] + DRAIN[1]) / 2
box("tap", RING, middle - 0.25, WIDTH - RING, middle + 0.25)
box("psdm", RING, middle - 0.38, WIDTH - RING, middle + 0.38)
box("li", RING, middle - 0.25, WIDTH - RING, middle + 0.25)
cuts("licon", RING + 0.12, middle - 0.13, WIDTH - RING - 0.12, middle + 0.13)

# ports in the schematic's order, then the cascode drain nodes as plain text for probes
ports = "G1 G2 G3 G4 G5 B1 B2 B3 B4 B5 SW CASC OUT VSS S1 S2 S3 S4 S5".split()
target = canvas.write(ports, [f"D{number}" for number in range(1, 6)])
print(f"{target}: {WIDTH:.2f} x {HEIGHT:.2f} um")
