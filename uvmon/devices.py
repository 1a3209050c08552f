"""Fingered transistors, contact stacks and taps, drawn from the rule table."""

from dataclasses import dataclass, field

# DEVICES
# kind, threshold implant
DEVICES = {
    "nfet_01v8": ("n", None),
    "nfet_01v8_lvt": ("n", "lvtn.drawing"),
    "pfet_01v8": ("p", None),
}


class DeviceError(Exception):
    """A device the generator cannot draw."""


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = None

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


@dataclass
class Drawing:
    """Rectangles in integer nm, with the net that each conductor carries."""

    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1, net=None):
        if x1 <= x0 or y1 <= y0:
            raise DeviceError(f"empty {layer} rectangle ({x0}, {y0}, {x1}, {y1})")
        rect = Rect(layer, x0, y0, x1, y1, net)
        self.rects.append(rect)
        return rect

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))

    def on(self, layer, net=None):
        return [rect for rect in self.rects if rect.layer == layer and (net is None or rect.net == net)]


def check_device(rules, name, model, width, length):
    """Refuse a device that is off the grid or has no model at the drawn size."""
    if model not in DEVICES:
        raise DeviceError(f"{name}: unknown device {model}; the generator draws {', '.join(sorted(DEVICES))}")
    for quantity, value in (("width", width), ("length", length)):
        nm = value * 1000
        if abs(nm - round(nm)) > 1e-6 or round(nm) % rules.grid:
            raise DeviceError(f"{name}: {model} of {quantity} {value} um is off the {rules.grid / 1000:g} um grid")
    smallest = rules.min_width(model)
    if round(width * 1000) < smallest:
        raise DeviceError(f"{name}: {model} of width {width} um is under its model limit of {smallest / 1000} um")
    if round(length * 1000) != rules.nm("gate_length"):
        raise DeviceError(f"{name}: {model} of length {length} um; "
                          f"the generator draws L = {rules.um('gate_length')} um only")
    return DEVICES[model]


def contact_count(rules, span):
    """Number of licons that fit a diffusion span, with the one-direction enclosure at both ends."""
    size, space, enclosure = rules.nm("licon.3"), rules.nm("licon.2"), rules.nm("licon.5c")
    return max(0, (span - 2 * enclosure + space) // (size + space))


def contact_column(rules, drawing, x, y0, y1, net, align="centre"):
    """Licons on diffusion between y0 and y1; returns the span of the cuts.

    align is "centre", "low" or "high": rail columns push their cuts towards the rail.
    """
    size, space = rules.nm("licon.3"), rules.nm("licon.2")
    count = contact_count(rules, y1 - y0)
    if count == 0:
        raise DeviceError(f"no licon fits diffusion {(y1 - y0) / 1000} um wide")
    height = count * size + (count - 1) * space
    enclosure = rules.nm("licon.5c")
    if align == "low":
        bottom = y0 + enclosure
    elif align == "high":
        bottom = y1 - enclosure - height
    else:
        bottom = y0 + (y1 - y0 - height) // 2
        bottom -= bottom % rules.grid
    for index in range(count):
        y = bottom + index * (size + space)
        drawing.add("licon1.drawing", x, y, x + size, y + size, net)
    return bottom, bottom + height


def poly_contact(rules, drawing, x, y, net):
    """Licon on a poly pad, with the longer poly enclosure in y; returns the pad."""
    size = rules.nm("licon.3")
    side, end = rules.nm("licon.8"), rules.nm("licon.8a")
    drawing.add("licon1.drawing", x, y, x + size, y + size, net)
    return drawing.add("poly.drawing", x - side, y - end, x + size + side, y + size + end, net)


def mcon_stack(rules, drawing, x, y, net, direction="x"):
    """Mcon on li1 with met1 enclosing it, the wider enclosure along direction."""
    size = rules.nm("ct.1_a")
    side, end = rules.nm("791_m1.4"), rules.nm("m1.5")
    drawing.add("mcon.drawing", x, y, x + size, y + size, net)
    if direction == "x":
        return drawing.add("met1.drawing", x - end, y - side, x + size + end, y + size + side, net)
    return drawing.add("met1.drawing", x - side, y - end, x + size + side, y + size + end, net)


def tap(rules, drawing, kind, x0, y0, x1, y1, net):
    """A substrate (kind n: in p-well, p+) or well (kind p: in nwell, n+) tap with its licons and li1."""
    implant = "psdm.drawing" if kind == "n" else "nsdm.drawing"
    enclosure = rules.nm("licon.7")
    size = rules.nm("licon.3")
    drawing.add("tap.drawing", x0, y0, x1, y1, net)
    drawing.add(implant, x0, y0, x1, y1)
    if x1 - x0 < size + 2 * rules.nm("licon.5a") or y1 - y0 < size + 2 * enclosure:
        raise DeviceError(f"tap ({x0}, {y0}, {x1}, {y1}) is too small for a licon")
    x = x0 + (x1 - x0 - size) // 2
    x -= x % rules.grid
    bottom, top = contact_column(rules, drawing, x, y0 + enclosure - rules.nm("licon.5c"),
                                 y1 - enclosure + rules.nm("licon.5c"), net)
    li_end = rules.nm("li.5")
    return drawing.add("li1.drawing", x, bottom - li_end, x + size, top + li_end, net)


def gate(rules, drawing, x, y0, y1, net):
    """Gate poly over the rows from y0 to y1, with the end caps."""
    cap = rules.nm("poly.8")
    return drawing.add("poly.drawing", x, y0 - cap, x + rules.nm("gate_length"), y1 + cap, net)
