"""In-cell wiring on li1: diffusion straps, rail drops, the channel between the rows, input pads and pin growth."""

from collections import defaultdict

from .devices import poly_contact


class RoutingError(Exception):
    """The wiring does not fit the cell."""


def spaced(first, second, space):
    """True when two rectangles are at least space apart in x or in y."""
    return (second.x0 - first.x1 >= space or first.x0 - second.x1 >= space
            or second.y0 - first.y1 >= space or first.y0 - second.y1 >= space)


def clear_of(drawing, rect, space):
    """True when rect keeps space from every shape of another net on its layer."""
    return all(spaced(rect, other, space) for other in drawing.on(rect.layer) if other.net != rect.net)


def straps(rules, drawing, columns, rails, height):
    """One li1 strap over each licon column; rail columns run on to their rail."""
    ground, power = rails
    end = rules.nm("li.5")
    result = []
    for column in columns:
        y0, y1 = column.cuts[0] - end, column.cuts[1] + end
        if column.net == ground:
            y0 = 0
        elif column.net == power:
            y1 = height
        result.append(drawing.add("li1.drawing", column.x, y0, column.x + rules.nm("licon.3"), y1, column.net))
    return result


def channel(rules, drawing, strap_list, rails):
    """Join the straps of each signal net through horizontal li1 tracks between the rows.

    Returns the floor and ceiling of the channel, the nearest strap ends below and above it.
    """
    if not strap_list:
        raise RoutingError("no diffusion strap to route")
    space, width = rules.nm("li.3"), rules.nm("li.1")
    signal = defaultdict(list)
    for strap in strap_list:
        if strap.net not in rails:
            signal[strap.net].append(strap)
    row_split = (min(s.y1 for s in strap_list) + max(s.y0 for s in strap_list)) // 2
    lower = max(s.y1 for s in strap_list if s.y1 <= row_split)
    upper = min(s.y0 for s in strap_list if s.y0 >= row_split)
    bottom = lower + space
    tracks = []  # per track, the spans taken
    added = []
    for net in sorted(signal, key=lambda name: min(s.x0 for s in signal[name])):
        pieces = signal[net]
        columns = sorted({(s.x0, s.x1) for s in pieces})
        low, high = min(s.y0 for s in pieces), max(s.y1 for s in pieces)
        if len(columns) == 1 and low < row_split < high:
            added.append(drawing.add("li1.drawing", columns[0][0], low, columns[0][1], high, net))
            continue
        if len(columns) == 1:
            continue
        left, right = columns[0][0], columns[-1][1]
        for index in range(len(tracks) + 1):
            if index == len(tracks):
                tracks.append([])
            if all(right + space <= start or end + space <= left for start, end in tracks[index]):
                break
        tracks[index].append((left, right))
        y0 = bottom + index * (width + space)
        bar = drawing.add("li1.drawing", left, y0, right, y0 + width, net)
        added.append(bar)
        if bar.y1 + space > upper:
            raise RoutingError(f"channel between the rows is full at net {net}")
        for start, end in columns:
            low_piece = [s for s in pieces if s.x0 == start and s.y1 <= row_split]
            high_piece = [s for s in pieces if s.x0 == start and s.y0 >= row_split]
            if low_piece:
                added.append(drawing.add("li1.drawing", start, low_piece[0].y1, end, bar.y0, net))
            if high_piece:
                added.append(drawing.add("li1.drawing", start, bar.y1, end, high_piece[0].y0, net))
    for piece in added:
        for shape in drawing.on("li1.drawing"):
            if shape.net != piece.net and not spaced(shape, piece, space):
                raise RoutingError(f"channel wire of {piece.net} runs into {shape.net}")
    return lower, upper


def input_pad(rules, drawing, net, x, y, channel_low, gates, bar):
    """Poly contact for an input at (x, y), its li1 pad down to the channel floor, and the poly bar to its gates.

    The bar is as tall as the pad, so that no notch is left between the pad and the first gate.
    """
    if not gates:
        raise RoutingError(f"input {net} drives no gate")
    size = rules.nm("licon.3")
    pad = poly_contact(rules, drawing, x, y, net)
    end = rules.nm("li.5")
    li = drawing.add("li1.drawing", x, min(channel_low, y - end), x + size, y + size + end, net)
    right = max(gate.x1 for gate in gates)
    if right <= pad.x1:
        raise RoutingError(f"input {net} has no gate to the right of its pad")
    drawing.add("poly.drawing", pad.x0, bar[0], right, bar[1], net)
    return li


def track_patch(rules, drawing, net, tracks_x, tracks_y):
    """Widen a pin's li1 to the nearest routing track crossing where there is room."""
    pieces = drawing.on("li1.drawing", net)
    for piece in pieces:
        for x in tracks_x:
            for y in tracks_y:
                if piece.x0 <= x <= piece.x1 and piece.y0 <= y <= piece.y1:
                    return (x, y)
    space, half = rules.nm("li.3"), rules.nm("li.1") // 2
    candidates = []
    for piece in pieces:
        for x in tracks_x:
            for y in tracks_y:
                if piece.y0 + half <= y <= piece.y1 - half:
                    distance = min(abs(x - piece.x0), abs(x - piece.x1))
                    candidates.append((distance, x, y, piece))
    for distance, x, y, piece in sorted(candidates, key=lambda item: item[:3]):
        x0, x1 = (min(piece.x0, x - half), max(piece.x1, x + half))
        trial = type(piece)("li1.drawing", x0, y - half, x1, y + half, net)
        if clear_of(drawing, trial, space):
            drawing.add("li1.drawing", x0, y - half, x1, y + half, net)
            return (x, y)
    return None


def maximal_rectangles(boxes):
    """The rectangles inside the union of boxes (x0, y0, x1, y1) that cannot grow inside it."""
    xs = sorted({box[0] for box in boxes} | {box[2] for box in boxes})
    ys = sorted({box[1] for box in boxes} | {box[3] for box in boxes})
    filled = [[any(b[0] <= xs[i] and xs[i + 1] <= b[2] and b[1] <= ys[j] and ys[j + 1] <= b[3] for b in boxes)
               for i in range(len(xs) - 1)] for j in range(len(ys) - 1)]
    found = set()
    for bottom in range(len(ys) - 1):
        run = [True] * (len(xs) - 1)
        for top in range(bottom, len(ys) - 1):
            run = [both and cell for both, cell in zip(run, filled[top])]
            start = 0
            while start < len(run):
                if not run[start]:
                    start += 1
                    continue
                end = start
                while end < len(run) and run[end]:
                    end += 1
                below = bottom > 0 and all(filled[bottom - 1][start:end])
                above = top + 2 < len(ys) and all(filled[top + 1][start:end])
                if not below and not above:
                    found.add((xs[start], ys[bottom], xs[end], ys[top + 1]))
                start = end
    return sorted(found)


def covered(box, boxes):
    """True when the union of boxes covers box."""
    x0, y0, x1, y1 = box
    xs = sorted({x0, x1} | {b[i] for b in boxes for i in (0, 2) if x0 < b[i] < x1})
    ys = sorted({y0, y1} | {b[i] for b in boxes for i in (1, 3) if y0 < b[i] < y1})
    return all(any(b[0] <= left and right <= b[2] and b[1] <= bottom and top <= b[3] for b in boxes)
               for left, right in zip(xs, xs[1:]) for bottom, top in zip(ys, ys[1:]))


def _gap(first, second):
    """The rectangle between two boxes that neither overlap nor touch, or None."""
    x0, x1 = sorted((max(first[0], second[0]), min(first[2], second[2])))
    y0, y1 = sorted((max(first[1], second[1]), min(first[3], second[3])))
    overlap_x = min(first[2], second[2]) >= max(first[0], second[0])
    overlap_y = min(first[3], second[3]) >= max(first[1], second[1])
    if overlap_x and overlap_y and (x1 > x0 or y1 > y0):
        return None
    return (x0, y0, x1, y1)


def _filled(gap, boxes):
    """True when metal of the net fills a gap; a gap of no area, where two boxes meet at a corner, never is."""
    return gap[2] > gap[0] and gap[3] > gap[1] and covered(gap, boxes)


def _spaced(first, second, space):
    """spaced() for boxes (x0, y0, x1, y1)."""
    return (second[0] - first[2] >= space or first[0] - second[2] >= space
            or second[1] - first[3] >= space or first[1] - second[3] >= space)


def pad_access(rules, drawing, net, tracks_x, tracks_y, width):
    """Grow a pin's li1 until it holds the via pad around every track crossing that it covers.

    The pad is an mcon, which li1 encloses by nothing. A router may place a via at any
    crossing that the pin covers, so no such pad may hang over the pin's edge. Each step grows
    one of the pin's largest rectangles over one pad, taking the smallest growth that keeps
    li.3 to other nets, leaves no gap under li.3 inside the net and keeps half of li.3 from
    the cell's sides. Returns the crossings whose pad does not fit.
    """
    half, space = rules.nm("ct.1_a") // 2, rules.nm("li.3")
    margin = space // 2
    others = [(r.x0, r.y0, r.x1, r.y1) for r in drawing.on("li1.drawing") if r.net != net]
    refused = []
    while True:
        own = [(r.x0, r.y0, r.x1, r.y1) for r in drawing.on("li1.drawing", net)]
        rectangles = maximal_rectangles(own)
        crossings = sorted({(x, y) for box in rectangles for x in tracks_x for y in tracks_y
                            if box[0] <= x <= box[2] and box[1] <= y <= box[3]} - set(refused))
        pending = [(x, y) for x, y in crossings if not covered((x - half, y - half, x + half, y + half), own)]
        if not pending:
            return refused
        x, y = pending[0]
        pad = (x - half, y - half, x + half, y + half)
        choices = []
        for box in rectangles:
            if not (box[0] <= x <= box[2] and box[1] <= y <= box[3]):
                continue
            grown = (min(box[0], pad[0]), min(box[1], pad[1]), max(box[2], pad[2]), max(box[3], pad[3]))
            trial = own + [grown]
            gaps = [_gap(grown, other) for other in own]
            if (grown[0] >= margin and grown[2] <= width - margin
                    and all(_spaced(grown, other, space) for other in others)
                    and all(gap is None or _spaced(grown, other, space) or _filled(gap, trial)
                            for gap, other in zip(gaps, own))):
                added = (grown[2] - grown[0]) * (grown[3] - grown[1]) - (box[2] - box[0]) * (box[3] - box[1])
                choices.append((added, grown))
        if choices:
            drawing.add("li1.drawing", *min(choices)[1], net)
        else:
            refused.append((x, y))
