from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvi": (75, 20), "hvntm": (125, 20),
    "rpm": (86, 20), "polyres": (66, 13), "capm": (89, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# cut size and spacing
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2)}
ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}
METALS = ["li", "met1", "met2", "met3", "met4"]

STRIP = 0.29


def nm(value):
    return int(round(value * 200)) * 5


def span(fingers, length):
    return fingers * (length + STRIP) + STRIP


class Canvas:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.labels = {}

    def box(self, layer, x0, y0, x1, y1):
        shape = db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def cuts(self, layer, x0, y0, x1, y1):
        # centred array of cuts inside the area
        size, space = CUTS[layer]
        pitch = size + space
        columns = max(1, int((x1 - x0 + space) / pitch + 1e-6))
        rows = max(1, int((y1 - y0 + space) / pitch + 1e-6))
        left = nm((x0 + x1 - columns * pitch + space) / 2) / 1000
        bottom = nm((y0 + y1 - rows * pitch + space) / 2) / 1000
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)
        return columns * rows

    def stack(self, x0, y0, x1, y1, lowest, highest):
        # plates and cuts from one conductor up to a metal
        levels = METALS[METALS.index(lowest):METALS.index(highest) + 1]
        for level in levels:
            self.box(level, x0, y0, x1, y1)
        for level in levels[:-1]:
            self.cuts(ABOVE[level], x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)

    def text(self, layer, name, x, y):
        self.labels[name] = (layer, x, y)

    def fingers(self, x, y, count, width, length, tie=False):
        # gates joined by a poly and li bar below the diffusion
        pitch = length + STRIP
        right = x + span(count, length)
        bar_top = y - 0.15
        bar_bottom = bar_top - 0.35
        bar = (bar_bottom + 0.09, bar_bottom + 0.26)
        self.box("diff", x, y, right, y + width)
        self.box("poly", x, bar_bottom, right, bar_top)
        self.box("npc", x, bar_bottom - 0.02, right, bar_top + 0.02)
        self.box("li", x, bar[0], right, bar[1])
        for index in range(count):
            gate = x + STRIP + index * pitch
            self.box("poly", gate, bar_top, gate + length, y + width + 0.13)
            self.cuts("licon", gate + length / 2 - 0.085, bar[0], gate + length / 2 + 0.085, bar[1])
        centres = [x + STRIP / 2 + index * pitch for index in range(count + 1)]
        for centre in centres:
            self.cuts("licon", centre - 0.085, y + 0.06, centre + 0.085, y + width - 0.06)
            if not tie:
                self.cuts("mcon", centre - 0.085, y + 0.1, centre + 0.085, y + width - 0.1)
            self.box("li", centre - 0.085, bar[0] if tie else y - 0.02, centre + 0.085, y + width + 0.02)
        return centres, bar

    def strip(self, centre, y0, y1, via_from, via_to):
        # one met1 strip over a source or drain, with vias into the strap it reaches
        self.box("met1", centre - 0.13, y0, centre + 0.13, y1)
        self.cuts("via", centre - 0.075, via_from, centre + 0.075, via_to)

    def write(self, ports, texts=()):
        # ports as pins in the schematic's order, inner nets as plain text for probes
        for name in list(ports) + list(texts):
            layer, x, y = self.labels[name]
            purpose = PIN if name in ports else TEXT
            self.top.shapes(self.layout.layer(*purpose[layer])).insert(db.Text(name, nm(x), nm(y)))
        target = Path(f"build/gds/{self.name}.gds")
        target.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(target))
        return target


def mim(canvas, x, y, width, length):
    # cap_mim_m3_1 with its lower left corner at x, y; the bottom plate is met3 around it and the top plate met4
    canvas.box("capm", x, y, x + width, y + length)
    canvas.box("met3", x - 0.2, y - 0.2, x + width + 0.2, y + length + 0.2)
    canvas.cuts("via3", x + 0.3, y + 0.3, x + width - 0.3, y + length - 0.3)
    canvas.box("met4", x + 0.2, y + 0.2, x + width - 0.2, y + length - 0.2)


def resistor(canvas, x, y, width, length):
    # vertical res_high_po whose body runs from y to y + length; returns the met1 heads, bottom then top
    head = 2.08
    canvas.box("poly", x, y - head, x + width, y + length + head)
    canvas.box("polyres", x, y, x + width, y + length)
    canvas.box("psdm", x - 0.11, y - head - 0.11, x + width + 0.11, y + length + head + 0.11)
    canvas.box("npc", x - 0.095, y - head - 0.095, x + width + 0.095, y + length + head + 0.095)
    # rpm at least 1.27 um wide
    grow = max(0.2, (1.27 - width) / 2)
    canvas.box("rpm", x - grow, y - head - 0.2, x + width + grow, y + length + head + 0.2)
    slots = max(1, int((width - 0.16 + 0.52) / 0.71 + 1e-6))
    left = x + (width - (slots * 0.71 - 0.52)) / 2
    heads = []
    for bottom, top in ((y - head + 0.08, y), (y + length, y + length + head - 0.08)):
        for slot in range(slots):
            slot_x = left + slot * 0.71
            canvas.box("licon", slot_x, bottom, slot_x + 0.19, top)
        pad = (x, bottom - 0.08, x + width, top + 0.08)
        canvas.box("li", *pad)
        canvas.cuts("mcon", pad[0] + 0.05, pad[1] + 0.12, pad[2] - 0.05, pad[3] - 0.12)
        heads.append((pad[0], pad[1] + 0.06, pad[2], pad[3] - 0.06))
        canvas.box("met1", *heads[-1])
    return heads
