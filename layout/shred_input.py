from draw import Canvas, mim, resistor

# device sizes, um
BLOCK = 70.0
TERMINATION_WIDTH = 5.73
TERMINATION_LENGTH = 1.36
CC = 18.7
RB_WIDTH = 0.35
RB1_LENGTH = 19.1
RB2_LENGTH = 9.06
RG_WIDTH = 11.46
RG_LENGTH = 0.8

# the array's segment pitch and order, so every G and B strap to the array is straight
PITCH = 26.99
ORDER = [2, 4, 1, 5, 3]

RING = 0.6
MARGIN = 1.4

canvas = Canvas("shred_input")
box, cuts, stack, text = canvas.box, canvas.cuts, canvas.stack, canvas.text

# rows, bottom to top
Y_BLOCK = RING + 2.0
RFIN_BUS = (Y_BLOCK + BLOCK + 2.0, Y_BLOCK + BLOCK + 6.0)
Y_CC = RFIN_BUS[1] + 2.0
Y_RG = Y_CC + CC + 3.0
Y_RB1 = Y_CC + CC + 11.0
Y_TOP_BODY = Y_RB1 + RB1_LENGTH
Y_RB2 = Y_TOP_BODY - RB2_LENGTH
BIAS_BUS = (Y_RB1 - 1.9, Y_RB1 - 0.6)
HEIGHT = Y_TOP_BODY + 2.08 + 2.0 + RING

# columns, one dummy at each end of the row
FIRST = RING + MARGIN
COLUMNS = len(ORDER) + 2
WIDTH = FIRST + COLUMNS * PITCH + MARGIN + RING
CC_OFFSET = (PITCH - CC) / 2


def column(number, x):
    left = x + CC_OFFSET
    centre = left + CC / 2
    mim(canvas, left, Y_CC, CC, CC)

    # top plate down to the RFIN bus
    box("met4", centre - 2.0, RFIN_BUS[0], centre + 2.0, Y_CC + 1.0)

    # gate resistor just above the plate: the bottom plate up to its lower head, its upper head
    # across to the strap that carries the gate up to its pin
    gate = left + 0.2
    rg = left + 9.5
    lower, upper = resistor(canvas, rg, Y_RG, RG_WIDTH, RG_LENGTH)
    box("met3", rg, Y_CC + CC, rg + RG_WIDTH, lower[3])
    stack(*lower, "met1", "met3")
    stack(*upper, "met1", "met3")
    box("met3", gate, upper[1], upper[2], upper[3])
    box("met3", gate, upper[1], gate + 1.0, HEIGHT)
    text("met3", f"G{number}", gate + 0.5, HEIGHT - RING / 2)

    # bias resistors, bodies side by side with their upper heads level
    rb2 = left + 4.5
    rb1 = rb2 + 2.5
    rb2_heads = resistor(canvas, rb2, Y_RB2, RB_WIDTH, RB2_LENGTH)
    rb1_heads = resistor(canvas, rb1, Y_RB1, RB_WIDTH, RB1_LENGTH)

    # Rb2 lower head to the gate strap
    head = rb2_heads[0]
    box("met1", gate, head[1], head[2], head[1] + 1.0)
    stack(gate, head[1], gate + 1.0, head[1] + 1.0, "met1", "met3")

    # upper heads joined and carried up to the B pin, placed as the array's B strap
    bias_strap = gate + 3.03
    head = rb1_heads[1]
    box("met1", bias_strap, head[3] - 0.8, head[2], head[3])
    cuts("via", bias_strap + 0.05, head[3] - 0.75, bias_strap + 0.45, head[3] - 0.05)
    box("met2", bias_strap, head[3] - 0.8, bias_strap + 0.5, HEIGHT)
    text("met2", f"B{number}", bias_strap + 0.25, HEIGHT - RING / 2)

    # Rb1 lower head onto the BIAS bus
    head = rb1_heads[0]
    cuts("via", head[0] + 0.05, BIAS_BUS[0] + 0.1, head[2] - 0.05, BIAS_BUS[1] - 0.1)


def dummy(x, right_side):
    # both plates tied to the tap ring at the row's end
    left = x + CC_OFFSET
    mim(canvas, left, Y_CC, CC, CC)
    band = (Y_CC + 5.0, Y_CC + CC - 5.0)
    if right_side:
        box("met3", left + CC, band[0], WIDTH, band[1])
        box("met4", left + CC - 1.0, band[0], WIDTH, band[1])
        stack(WIDTH - RING, band[0], WIDTH, band[1], "met1", "met4")
    else:
        box("met3", 0, band[0], left, band[1])
        box("met4", 0, band[0], left + 1.0, band[1])
        stack(0, band[0], RING, band[1], "met1", "met4")


# coupling and bias branches
dummy(FIRST, False)
for position, number in enumerate(ORDER):
    column(number, FIRST + (position + 1) * PITCH)
dummy(FIRST + (COLUMNS - 1) * PITCH, True)

# RFIN bus under the whole row, and the BIAS bus under the Rb1 heads
box("met4", FIRST + PITCH / 2, RFIN_BUS[0], FIRST + (COLUMNS - 0.5) * PITCH, RFIN_BUS[1])
box("met2", 0, BIAS_BUS[0], WIDTH, BIAS_BUS[1])
text("met2", "BIAS", RING / 2, (BIAS_BUS[0] + BIAS_BUS[1]) / 2)

# DC block on the ground side of the termination, so its bottom plate sits on VSS and
# its 83 fF to the substrate no longer shunts the 50 ohm
block_left = FIRST + 2.0
mim(canvas, block_left, Y_BLOCK, BLOCK, BLOCK)
block_centre = block_left + BLOCK / 2
box("met3", 0, Y_BLOCK + 10.0, block_left, Y_BLOCK + BLOCK - 10.0)
stack(0, Y_BLOCK + 10.0, RING, Y_BLOCK + BLOCK - 10.0, "met1", "met3")

# termination, three resistors between two dummies, RFIN at the upper heads and T at the lower
y_termination = RING + 4.0
pitch = TERMINATION_WIDTH + 2.5
first = block_left + BLOCK + 6.0
right = first + 4 * pitch + TERMINATION_WIDTH
top_head = (y_termination + TERMINATION_LENGTH, y_termination + TERMINATION_LENGTH + 2.0)
t_bus = (RING + 0.4, RING + 1.4)
box("met3", first + pitch, top_head[0], right - pitch, top_head[1])
box("met3", first + pitch, top_head[0], first + pitch + 2.0, RFIN_BUS[1])
cuts("via3", first + pitch + 0.1, RFIN_BUS[0] + 0.1, first + pitch + 1.9, RFIN_BUS[1] - 0.1)
box("met4", block_centre - 3.0, t_bus[0], block_centre + 3.0, Y_BLOCK + 1.0)
box("met4", block_centre - 3.0, t_bus[0], right - pitch, t_bus[1])
for index in range(5):
    x = first + index * pitch
    lower, upper = resistor(canvas, x, y_termination, TERMINATION_WIDTH, TERMINATION_LENGTH)
    if index in (0, 4):
        box("met1", x, RING / 2, x + TERMINATION_WIDTH, upper[3])
    else:
        stack(x, upper[1], x + TERMINATION_WIDTH, upper[3], "met1", "met3")
        stack(x, lower[1], x + TERMINATION_WIDTH, lower[3], "met1", "met4")
        box("met4", x, t_bus[0], x + TERMINATION_WIDTH, lower[3])
text("met4", "RFIN", FIRST + PITCH / 2 + 1.0, (RFIN_BUS[0] + RFIN_BUS[1]) / 2)
text("met4", "T", block_centre, (t_bus[0] + t_bus[1]) / 2)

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

ports = "RFIN BIAS G1 G2 G3 G4 G5 B1 B2 B3 B4 B5 VSS".split()
target = canvas.write(ports, ["T"])
print(f"{target}: {WIDTH:.2f} x {HEIGHT:.2f} um")
