from draw import STRIP, Canvas, span

# stages from MODE to SW: nmos finger width, pmos finger width, pmos fingers
STAGES = [(0.5, 1.0, 1), (1.0, 2.0, 1), (2.0, 2.0, 2)]
LENGTH = 0.15

RAIL = 0.6
Y_N = 1.6
Y_P = 5.0
MIDDLE = (4.0, 4.3)
WELL_BOTTOM = 4.0
GAP = 1.4
SPINE = (0.65, 0.42)

canvas = Canvas("shred_driver")
box, cuts, text = canvas.box, canvas.cuts, canvas.text

FIRST = 1.0
starts = []
x = FIRST
for _, _, count in STAGES:
    starts.append(x)
    x += span(count, LENGTH) + GAP
WIDTH = x - GAP + 1.0
TOP_RAIL = max(Y_P + p for _, p, _ in STAGES) + 0.6
HEIGHT = TOP_RAIL + RAIL


def tap_strip(y0, y1, implant):
    box("tap", 0, y0, WIDTH, y1)
    box("li", 0, y0, WIDTH, y1)
    box("met1", 0, y0, WIDTH, y1)
    cuts("licon", 0.12, y0 + 0.12, WIDTH - 0.12, y1 - 0.12)
    cuts("mcon", 0.12, y0 + 0.12, WIDTH - 0.12, y1 - 0.12)
    box(implant, -0.13, y0 - 0.13, WIDTH + 0.13, y1 + 0.13)


def inverter(x, n_width, p_width, p_count):
    n_centres, n_bar = canvas.fingers(x, Y_N, 1, n_width, LENGTH)
    p_centres, p_bar = canvas.fingers(x, Y_P, p_count, p_width, LENGTH)
    box("nsdm", x - 0.125, Y_N - 0.125, x + span(1, LENGTH) + 0.125, Y_N + n_width + 0.125)
    box("psdm", x - 0.125, Y_P - 0.125, x + span(p_count, LENGTH) + 0.125, Y_P + p_width + 0.125)

    # gate spine on li with its met1 pad between the rows
    left, right = x - SPINE[0], x - SPINE[1]
    box("li", left, n_bar[0], right, p_bar[1])
    box("li", left, n_bar[0], x, n_bar[1])
    box("li", left, p_bar[0], x, p_bar[1])
    box("met1", left - 0.03, MIDDLE[0], right + 0.03, MIDDLE[1])
    cuts("mcon", left, MIDDLE[0] + 0.06, right, MIDDLE[1] - 0.06)

    # sources to the rails
    for centre in n_centres[0::2]:
        box("met1", centre - 0.13, RAIL - 0.1, centre + 0.13, Y_N + n_width)
    for centre in p_centres[0::2]:
        box("met1", centre - 0.13, Y_P, centre + 0.13, TOP_RAIL + 0.1)

    # shared drain
    drain = n_centres[1]
    box("met1", drain - 0.13, Y_N, drain + 0.13, Y_P + p_width)
    return drain, left - 0.03


outputs = []
inputs = []
for x, (n_width, p_width, p_count) in zip(starts, STAGES):
    drain, gate = inverter(x, n_width, p_width, p_count)
    outputs.append(drain)
    inputs.append(gate)

# stage to stage
for drain, gate in zip(outputs, inputs[1:]):
    box("met1", drain - 0.13, MIDDLE[0], gate, MIDDLE[1])
box("met1", 0, MIDDLE[0], inputs[0], MIDDLE[1])
text("met1", "MODE", 0.2, sum(MIDDLE) / 2)
box("met1", outputs[-1] - 0.13, MIDDLE[0], WIDTH, MIDDLE[1])
text("met1", "SW", WIDTH - 0.2, sum(MIDDLE) / 2)

# substrate tap on VSS, n-well and its tap on VDD
tap_strip(0, RAIL, "psdm")
tap_strip(TOP_RAIL, HEIGHT, "nsdm")
box("nwell", -0.2, WELL_BOTTOM, WIDTH + 0.2, HEIGHT + 0.2)
text("met1", "VSS", WIDTH / 2, RAIL / 2)
text("met1", "VDD", WIDTH / 2, HEIGHT - RAIL / 2)

target = canvas.write("MODE SW VDD VSS".split())
print(f"{target}: {WIDTH:.2f} x {HEIGHT:.2f} um")
