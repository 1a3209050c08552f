"""Line plots written as SVG text, the same bytes for the same data."""

import math
from dataclasses import dataclass
from xml.sax.saxutils import escape, quoteattr

# PAGE AND FRAME, px
WIDTH, HEIGHT = 640, 360
LEFT, TOP, RIGHT, BOTTOM = 64, 36, 456, 304
LEGEND_LEFT = 472
LEGEND_STEP = 18
TICK_LENGTH = 5
FONT_SIZE = 12
MARKER_RADIUS = 2.5

TICK_TARGET = 5  # ticks wanted on a linear axis
NICE_STEPS = (1, 2, 5, 10)
LOG_MANTISSAS = (1, 2, 5)
SLACK = 1e-9  # share of an axis span that a point may stray past its ends
DASH = "6 4"
GRID_COLOUR = "#d9d9d9"


class PlotError(Exception):
    """A plot cannot be drawn from its data."""


# AXES

@dataclass
class Axis:
    label: str
    low: float
    high: float
    ticks: list
    log: bool = False

    def __post_init__(self):
        if not (_finite(self.low) and _finite(self.high)):
            raise PlotError(f"axis {self.label!r} runs from {self.low!r} to {self.high!r}")
        if not self.low < self.high:
            raise PlotError(f"axis {self.label!r} runs from {self.low:g} to {self.high:g}, not upwards")
        if self.log and self.low <= 0:
            raise PlotError(f"log axis {self.label!r} starts at {self.low:g}, not above zero")
        for tick in self.ticks:
            self.fraction(tick)

    def fraction(self, value):
        """Share of the way from the axis' low end to its high end."""
        if not _finite(value):
            raise PlotError(f"axis {self.label!r} cannot place {value!r}")
        slack = SLACK * (self.high - self.low)
        if not self.low - slack <= value <= self.high + slack:
            raise PlotError(f"{value:g} lies outside axis {self.label!r}, {self.low:g} to {self.high:g}")
        if self.log:
            if value <= 0:
                raise PlotError(f"log axis {self.label!r} cannot place {value:g}")
            return math.log(value / self.low) / math.log(self.high / self.low)
        return (value - self.low) / (self.high - self.low)


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _checked(values, label):
    values = list(values)
    if not values:
        raise PlotError(f"axis {label!r} has no values")
    for value in values:
        if not _finite(value):
            raise PlotError(f"axis {label!r} has the value {value!r}")
    return values


def linear_axis(label, values, zero=False):
    """An axis rounded outwards to a step of 1, 2 or 5 times a power of ten."""
    values = _checked(values, label) + ([0.0] if zero else [])
    low, high = min(values), max(values)
    if low == high:
        raise PlotError(f"axis {label!r} has every value at {low:g}")
    rough = (high - low) / TICK_TARGET
    power = 10 ** math.floor(math.log10(rough))
    step = next(nice * power for nice in NICE_STEPS if nice * power >= rough)
    first, last = math.floor(low / step + SLACK), math.ceil(high / step - SLACK)
    ticks = [round(number * step, 12) for number in range(first, last + 1)]
    return Axis(label, ticks[0], ticks[-1], ticks)


def log_axis(label, values):
    """A log axis rounded outwards to 1, 2 or 5 times a power of ten, and ticked at each of them."""
    values = _checked(values, label)
    low, high = min(values), max(values)
    if low <= 0:
        raise PlotError(f"log axis {label!r} has the value {low:g}, not above zero")
    if low == high:
        raise PlotError(f"axis {label!r} has every value at {low:g}")
    candidates = [round(mantissa * 10.0 ** power, 12)
                  for power in range(math.floor(math.log10(low)) - 1, math.ceil(math.log10(high)) + 1)
                  for mantissa in LOG_MANTISSAS]
    first = max(tick for tick in candidates if tick <= low * (1 + SLACK))
    last = min(tick for tick in candidates if tick >= high * (1 - SLACK))
    ticks = [tick for tick in candidates if first <= tick <= last]
    return Axis(label, first, last, ticks, log=True)


# SERIES

@dataclass
class Series:
    label: str
    points: list  # (x, y)
    colour: str
    dashed: bool = False
    markers: bool = False


# DRAWING

def _number(value):
    text = f"{value:.2f}"
    return "0.00" if text == "-0.00" else text


def _tick_label(value):
    return f"{value:g}"


def position(x_axis, y_axis, x, y):
    """Page coordinates of a data point."""
    return (LEFT + (RIGHT - LEFT) * x_axis.fraction(x),
            BOTTOM - (BOTTOM - TOP) * y_axis.fraction(y))


def plot(title, x_axis, y_axis, series):
    if not series:
        raise PlotError(f"plot {title!r} has no series")
    width, height = RIGHT - LEFT, BOTTOM - TOP
    lines = [
        '<?xml version="1.0" encoding="UTF-8"?>',
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" '
        f'viewBox="0 0 {WIDTH} {HEIGHT}" font-family="sans-serif" font-size="{FONT_SIZE}">',
        f"<title>{escape(title)}</title>",
        f'<rect x="0" y="0" width="{WIDTH}" height="{HEIGHT}" fill="white"/>',
    ]

    # grid and ticks
    for tick in x_axis.ticks:
        x = _number(LEFT + width * x_axis.fraction(tick))
        lines += [f'<line x1="{x}" y1="{TOP}" x2="{x}" y2="{BOTTOM}" stroke="{GRID_COLOUR}"/>',
                  f'<line x1="{x}" y1="{BOTTOM}" x2="{x}" y2="{BOTTOM + TICK_LENGTH}" stroke="black"/>',
                  f'<text x="{x}" y="{BOTTOM + TICK_LENGTH + FONT_SIZE + 2}" '
                  f'text-anchor="middle">{escape(_tick_label(tick))}</text>']
    for tick in y_axis.ticks:
        y = _number(BOTTOM - height * y_axis.fraction(tick))
        lines += [f'<line x1="{LEFT}" y1="{y}" x2="{RIGHT}" y2="{y}" stroke="{GRID_COLOUR}"/>',
                  f'<line x1="{LEFT - TICK_LENGTH}" y1="{y}" x2="{LEFT}" y2="{y}" stroke="black"/>',
                  f'<text x="{LEFT - TICK_LENGTH - 3}" y="{y}" text-anchor="end" '
                  f'dominant-baseline="middle">{escape(_tick_label(tick))}</text>']
    lines.append(f'<rect class="frame" x="{LEFT}" y="{TOP}" width="{width}" height="{height}" '
                 f'fill="none" stroke="black"/>')

    # curves
    for each in series:
        if not each.points:
            raise PlotError(f"series {each.label!r} of plot {title!r} has no points")
        placed = [position(x_axis, y_axis, x, y) for x, y in each.points]
        points = " ".join(f"{_number(x)},{_number(y)}" for x, y in placed)
        dash = f' stroke-dasharray="{DASH}"' if each.dashed else ""
        lines.append(f'<polyline class="series" points="{points}" fill="none" stroke="{each.colour}" '
                     f'stroke-width="1.5"{dash}><title>{escape(each.label)}</title></polyline>')
        if each.markers:
            lines += [f'<circle cx="{_number(x)}" cy="{_number(y)}" r="{MARKER_RADIUS}" fill="{each.colour}"/>'
                      for x, y in placed]

    # legend
    for number, each in enumerate(series):
        y = TOP + 6 + number * LEGEND_STEP
        dash = f' stroke-dasharray="{DASH}"' if each.dashed else ""
        lines += [f'<line x1="{LEGEND_LEFT}" y1="{y}" x2="{LEGEND_LEFT + 24}" y2="{y}" stroke="{each.colour}" '
                  f'stroke-width="1.5"{dash}/>',
                  f'<text x="{LEGEND_LEFT + 30}" y="{y}" dominant-baseline="middle">{escape(each.label)}</text>']

    # titles
    middle_x, middle_y = (LEFT + RIGHT) / 2, (TOP + BOTTOM) / 2
    lines += [
        f'<text x="{_number(middle_x)}" y="{TOP - 14}" text-anchor="middle" font-weight="bold">{escape(title)}</text>',
        f'<text x="{_number(middle_x)}" y="{HEIGHT - 10}" text-anchor="middle">{escape(x_axis.label)}</text>',
        f'<text x="16" y="{_number(middle_y)}" text-anchor="middle" '
        f'transform={quoteattr(f"rotate(-90 16 {_number(middle_y)})")}>{escape(y_axis.label)}</text>',
        "</svg>",
    ]
    return "\n".join(lines) + "\n"
