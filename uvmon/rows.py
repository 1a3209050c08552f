"""Diffusion, contacts and gate poly of the placed columns, and the pads that reach the gates."""

from dataclasses import dataclass, field

from . import devices, frame
from .devices import Rect
from .router import spaced

RAILS = ("VGND", "VPWR")
PAD_OFFSETS = (0, -1, 1, -2, 2)  # half-steps from a gate
WIDENINGS = 400                  # placements tried before a pad is given up


class RowError(Exception):
    """The columns cannot be drawn."""


def half_step(rules):
    """Distance from a contact centre to the next gate centre, in nm."""
    return (rules.nm("licon.3") + rules.nm("gate_length")) // 2 + rules.nm("licon.11")


@dataclass
class Contact:
    kind: str
    step: int        # position in half-steps
    net: str
    widths: list     # widths of the devices that it serves, nm


@dataclass
class Plan:
    steps: list                                  # gate positions in half-steps
    contacts: list
    ends: dict = field(default_factory=dict)     # (kind, column) -> (left contact, right contact)


def plan(columns, extra):
    """Gate and contact positions, in half-steps from the first contact.

    Gates of a contacted pair stand two half-steps apart. A contact that joins devices of
    different widths sits next to the wider one, and the narrower gate moves one half-step
    further, so that the step in the diffusion keeps poly.4 from it and the wider device
    keeps poly.7 of diffusion. Where a row breaks, the end contacts stand three half-steps
    apart, which leaves more than difftap.3 of field between the diffusions.
    """
    steps, contacts, ends = [], [], {}
    last = {"n": None, "p": None}          # (column, device, contact) at the right end of each row

    def joined(first, second, kind):
        return second == first + 1 or (second == first + 2 and columns[first + 1].device(kind) is None)

    for index, column in enumerate(columns):
        position = 1 + extra[index] if index == 0 else steps[-1] + 2 + extra[index]
        for kind in "np":
            device = column.device(kind)
            previous = last[kind]
            if device is None or previous is None:
                continue
            if joined(previous[0], index, kind) and previous[1].right == device.left:
                if previous[1].width != device.width:
                    position = max(position, steps[-1] + 3 + extra[index])
            else:
                position = max(position, previous[2].step + 4)
        steps.append(position)

        for kind in "np":
            device = column.device(kind)
            if device is None:
                continue
            previous = last[kind]
            if previous is not None and joined(previous[0], index, kind) and previous[1].right == device.left:
                contact = previous[2]
                contact.widths.append(device.width)
                if device.width > previous[1].width:
                    contact.step = position - 1
                left = contact
            else:
                left = Contact(kind, position - 1, device.left, [device.width])
                contacts.append(left)
            right = Contact(kind, position + 1, device.right, [device.width])
            contacts.append(right)
            ends[kind, index] = (left, right)
            last[kind] = (index, device, right)
    return Plan(steps, contacts, ends)


def row_span(rules, kind, width):
    (n_bottom, _), (_, p_top) = frame.diffusion_spans(rules)
    return (n_bottom, n_bottom + width) if kind == "n" else (p_top - width, p_top)


@dataclass
class Rows:
    x0: int                                     # nm of the first contact centre
    half: int
    plan: Plan
    columns: list
    diffusion: list = field(default_factory=list)
    contact_licons: list = field(default_factory=list)
    straps: list = field(default_factory=list)
    gate_polys: dict = field(default_factory=dict)   # (column, kind) -> Rect of the fixed gate poly

    def x(self, step):
        return self.x0 + step * self.half


def draw(rules, drawing, columns, extra):
    """Diffusion, contact columns with their li1 straps and fixed gate poly of every column."""
    layout = plan(columns, extra)
    half = half_step(rules)
    size, enclosure = rules.nm("licon.3"), rules.nm("licon.5a")
    first = max(rules.nm("difftap.3") // 2 + enclosure, rules.nm("hvtp.4") - rules.nm("licon.11") - size)
    rows = Rows(first + size // 2, half, layout, columns)
    height = rules.nm("height")
    ground, power = RAILS

    # Signal columns keep their li1 clear of the rail li1; rail columns push their cuts to the rail.
    rail_half = rules.nm("rail_li_width") // 2
    keep = rail_half + rules.nm("li.3") + rules.nm("li.5") - rules.nm("licon.5c")

    # DIFFUSION
    for (kind, index), (left, right) in sorted(layout.ends.items(), key=lambda item: (item[0][1], item[0][0])):
        device = columns[index].device(kind)
        bottom, top = row_span(rules, kind, device.width)
        rect = drawing.add("diff.drawing", rows.x(left.step) - size // 2 - enclosure, bottom,
                           rows.x(right.step) + size // 2 + enclosure, top)
        rows.diffusion.append(rect)

    # CONTACTS
    end = rules.nm("li.5")
    for contact in layout.contacts:
        low, high = row_span(rules, contact.kind, max(contact.widths))
        align = "centre"
        if contact.net == ground and contact.kind == "n":
            align = "low"
        elif contact.net == power and contact.kind == "p":
            align = "high"
        elif contact.kind == "n":
            low = max(low, keep)
        else:
            high = min(high, height - keep)
        x = rows.x(contact.step) - size // 2
        count = len(drawing.rects)
        cuts = devices.contact_column(rules, drawing, x, low, high, contact.net, align)
        rows.contact_licons += drawing.rects[count:]
        y0, y1 = cuts[0] - end, cuts[1] + end
        if contact.net == ground and contact.kind == "n":
            y0 = 0
        elif contact.net == power and contact.kind == "p":
            y1 = height
        elif contact.net in RAILS:
            raise RowError(f"{contact.net} on a {contact.kind} contact: rails reach only their own row")
        rows.straps.append(drawing.add("li1.drawing", x, y0, x + size, y1, contact.net))

    # GATES
    cap, length = rules.nm("poly.8"), rules.nm("gate_length")
    for index, column in enumerate(columns):
        x = rows.x(layout.steps[index]) - length // 2
        spans = {kind: row_span(rules, kind, column.device(kind).width)
                 for kind in "np" if column.device(kind) is not None}
        if len(spans) == 2 and not column.split:
            rows.gate_polys[index, "np"] = drawing.add("poly.drawing", x, spans["n"][0] - cap, x + length,
                                                       spans["p"][1] + cap, column.nmos.gate)
            continue
        for kind, (bottom, top) in spans.items():
            rows.gate_polys[index, kind] = drawing.add("poly.drawing", x, bottom - cap, x + length, top + cap,
                                                       column.device(kind).gate)
    return rows


# PADS

@dataclass
class Group:
    net: str
    members: list    # (column, kind) of the fixed gate polys that it joins


def groups(columns):
    """Poly groups: runs of neighbouring unsplit columns of one gate net, and each half of a split column."""
    result = []
    for index, column in enumerate(columns):
        if column.split:
            result.append(Group(column.nmos.gate, [(index, "n")]))
            result.append(Group(column.pmos.gate, [(index, "p")]))
            continue
        kind = "np" if column.nmos is not None and column.pmos is not None else ("n" if column.nmos else "p")
        net = next(iter(column.gates))
        previous = result[-1] if result else None
        if (previous is not None and previous.net == net and previous.members[-1][0] == index - 1
                and not columns[index - 1].split):
            previous.members.append((index, kind))
        else:
            result.append(Group(net, [(index, kind)]))
    return result


@dataclass
class Pad:
    net: str
    licon: Rect
    poly: list
    li1: Rect
    npc: Rect


class Blocked(Exception):
    """No pad fits a poly group; carries the group's first column."""

    def __init__(self, group):
        super().__init__(group.net)
        self.group = group


def route_rows(rules):
    """y of the router's rows, one li1 width apart."""
    pitch = rules.nm("li.1")
    return [pitch // 2 + index * pitch for index in range(rules.nm("height") // pitch)]


def pad_rows(rules):
    """Candidate y centres of pad licons: the npc band's centre, then the router's rows between the
    diffusion rows, nearest the band first."""
    (n_bottom, _), (_, p_top) = frame.diffusion_spans(rules)
    centre = (rules.nm("npc_bottom") + rules.nm("npc_top")) // 2
    centre -= centre % rules.grid
    rows = route_rows(rules)
    return [centre] + sorted((y for y in rows if n_bottom < y < p_top), key=lambda y: (abs(y - centre), y))


def place_pads(rules, drawing, rows):
    """One pad per poly group; raises Blocked for the first group that no candidate fits."""
    size = rules.nm("licon.3")
    side, end = rules.nm("licon.8"), rules.nm("licon.8a")
    li_end = rules.nm("li.5")
    poly_space, poly_width = rules.nm("poly.2"), rules.nm("poly.1a")
    field_space = rules.nm("poly.4")
    to_diffusion, to_p_diffusion = rules.nm("licon.14"), rules.nm("licon.9")
    npc_grow, npc_to_licon = rules.nm("npc_enclosure"), rules.nm("licon.4")
    li_space = rules.nm("li.3")
    half_poly = poly_space // 2
    length = rules.nm("gate_length")
    p_diffusion = [rect for rect in rows.diffusion if rect.y0 >= rules.nm("nwell_bottom")]
    y_rows = pad_rows(rules)
    height = rules.nm("height")
    rail_keep = rules.nm("rail_li_width") // 2 + li_space
    signal_straps = [strap for strap in rows.straps if strap.net not in RAILS]

    placed_poly = []
    pads = []
    for group in groups(rows.columns):
        own = [rows.gate_polys[member] for member in group.members]
        others = [rect for key, rect in rows.gate_polys.items() if key not in group.members] + placed_poly
        gate_xs = [rows.x(rows.plan.steps[index]) for index, _ in group.members]
        # Pads that leave the signal straps a free way through the channel are tried first.
        split = _split_half(group, rows)
        candidates = []
        for y in y_rows:
            for index, _ in group.members:
                for offset in PAD_OFFSETS:
                    x = rows.x(rows.plan.steps[index] + offset)
                    blocked = sum(1 for strap in signal_straps if abs((strap.x0 + strap.x1) // 2 - x) < 2 * li_space)
                    # The halves of a split column take pads on opposite sides of their gate, as far
                    # out as they fit, the nfet's low and the pfet's high, so that their poly keeps
                    # poly.2 apart.
                    rank, reach = y_rows.index(y), abs(offset)
                    wrong_side = False
                    if split:
                        low_half = group.members[0][1] == "n"
                        wrong_side = offset >= 0 if low_half else offset <= 0
                        rank, reach = (y if low_half else -y), -abs(offset)
                    candidates.append((wrong_side, blocked, rank, reach, x, y))
        found = None
        for *_, x, y, flat in sorted(candidate + (flat,) for candidate in candidates for flat in (False, True)):
            candidate = _pad_shapes(rules, group, rows, own, gate_xs, x, y, flat)
            if candidate is None:
                continue
            licon, shapes, li1, npc = candidate
            if min(rect.x0 for rect in shapes) < half_poly or li1.x0 < li_space // 2:
                continue
            if min(rect.y0 for rect in shapes) < half_poly or max(rect.y1 for rect in shapes) > height - half_poly:
                continue
            if li1.y0 < rail_keep or li1.y1 > height - rail_keep:
                continue
            if not all(spaced(rect, other, poly_space) for rect in shapes for other in others):
                continue
            fixed = [rect for rect in shapes if rect not in own]
            if not all(spaced(rect, diff, field_space) for rect in fixed for diff in rows.diffusion):
                continue
            if not all(spaced(licon, diff, to_diffusion) for diff in rows.diffusion):
                continue
            if not all(spaced(licon, diff, to_p_diffusion) for diff in p_diffusion):
                continue
            if not all(spaced(npc, cut, npc_to_licon) for cut in rows.contact_licons):
                continue
            outside_band = npc.y0 < rules.nm("npc_bottom") or npc.y1 > rules.nm("npc_top")
            if outside_band and npc.x0 < rules.nm("npc.2") // 2:
                continue
            li_others = drawing.on("li1.drawing") + [pad.li1 for pad in pads]
            if not all(spaced(li1, other, li_space) for other in li_others):
                continue
            found = Pad(group.net, licon, fixed, li1, npc)
            break
        if found is None:
            raise Blocked(group)
        pads.append(found)
        placed_poly += found.poly + own

    for pad in pads:
        drawing.add("licon1.drawing", pad.licon.x0, pad.licon.y0, pad.licon.x1, pad.licon.y1, pad.net)
        for rect in pad.poly:
            drawing.add("poly.drawing", rect.x0, rect.y0, rect.x1, rect.y1, pad.net)
        drawing.add("li1.drawing", pad.li1.x0, pad.li1.y0, pad.li1.x1, pad.li1.y1, pad.net)
    return pads


def _pad_shapes(rules, group, rows, own, gate_xs, x, y, flat=False):
    """Licon, new poly, li1 and npc of a pad centred at (x, y), or None when it cannot reach the group.

    The li1 takes its li.5 ends at top and bottom, or at the sides when flat.
    """
    size = rules.nm("licon.3")
    side, end = rules.nm("licon.8"), rules.nm("licon.8a")
    poly_width, length = rules.nm("poly.1a"), rules.nm("gate_length")
    grow = rules.nm("npc_enclosure")
    li_end = rules.nm("li.5")
    licon = Rect("licon1.drawing", x - size // 2, y - size // 2, x + size // 2 + size % 2, y + size // 2 + size % 2,
                 group.net)
    pad = Rect("poly.drawing", licon.x0 - side, licon.y0 - end, licon.x1 + side, licon.y1 + end, group.net)
    shapes = [pad]

    # The pad must sit between the rows of every gate it joins: above an nfet, below a pfet.
    for rect, (index, kind) in zip(own, group.members):
        if kind == "n" and pad.y0 < rect.y1 - length:
            return None
        if kind == "p" and pad.y1 > rect.y0 + length:
            return None

    # Bar across the group, at the pad's height
    left, right = min(gate_xs) - length // 2, max(gate_xs) + length // 2
    if len(gate_xs) > 1 or not (left <= pad.x0 and pad.x1 <= right) and not (pad.x0 <= left and right <= pad.x1):
        left, right = min(left, pad.x0), max(right, pad.x1)
        low, high = pad.y0, pad.y1
        if _split_half(group, rows):
            # The two halves of a split column cross each other's x on their way to the pads,
            # so each jog keeps to the pad's far edge, poly.2 apart from the other half's.
            kind = group.members[0][1]
            low, high = (pad.y0, pad.y0 + poly_width) if kind == "n" else (pad.y1 - poly_width, pad.y1)
        shapes.append(Rect("poly.drawing", left, low, right, high, group.net))

    # Gate extensions up or down to the bar
    for rect, (index, kind) in zip(own, group.members):
        if kind == "n" and rect.y1 < pad.y0 + poly_width:
            shapes.append(Rect("poly.drawing", rect.x0, rect.y1, rect.x1, pad.y0 + poly_width, group.net))
        if kind == "p" and rect.y0 > pad.y1 - poly_width:
            shapes.append(Rect("poly.drawing", rect.x0, pad.y1 - poly_width, rect.x1, rect.y0, group.net))
    shapes += own
    if flat:
        li1 = Rect("li1.drawing", licon.x0 - li_end, licon.y0, licon.x1 + li_end, licon.y1, group.net)
    else:
        li1 = Rect("li1.drawing", licon.x0, licon.y0 - li_end, licon.x1, licon.y1 + li_end, group.net)
    npc = Rect("npc.drawing", licon.x0 - grow, licon.y0 - grow, licon.x1 + grow, licon.y1 + grow)
    return licon, shapes, li1, npc


def _split_half(group, rows):
    index, kind = group.members[0]
    return kind in ("n", "p") and rows.columns[index].split


def with_pads(rules, build_rows, columns):
    """Draw the rows, widening the gap left of a blocked group one half-step at a time until every pad fits.

    build_rows(extra) draws into a fresh drawing and returns (drawing, rows).
    """
    extra = [0] * len(columns)
    for _ in range(WIDENINGS):
        drawing, rows = build_rows(extra)
        try:
            return drawing, rows, place_pads(rules, drawing, rows)
        except Blocked as blocked:
            first = blocked.group.members[0][0]
            last = blocked.group.members[-1][0]
            if extra[first] < 4:
                extra[first] += 1
            elif last + 1 < len(columns) and extra[last + 1] < 4:
                extra[last + 1] += 1
            else:
                raise RowError(f"no pad fits the gate of net {blocked.group.net} at column {first}") from None
    raise RowError(f"pads still blocked after {WIDENINGS} placements")


def add_npc(rules, drawing, pads, rows):
    """npc round each pad licon, with gaps under npc.2 to the band or to each other filled."""
    space = rules.nm("npc.2")
    to_licon = rules.nm("licon.4")
    band = drawing.on("npc.drawing")
    shapes = list(band)
    for pad in pads:
        shapes.append(drawing.add("npc.drawing", pad.npc.x0, pad.npc.y0, pad.npc.x1, pad.npc.y1))
    for _ in range(len(shapes)):
        fills = []
        for index, first in enumerate(shapes):
            for second in shapes[index + 1:]:
                if spaced(first, second, space) or _touch(first, second):
                    continue
                fills.append(_fill(first, second))
        fills = [fill for fill in fills if not any(_holds(shape, fill) for shape in shapes)]
        if not fills:
            break
        for fill in fills:
            if not all(spaced(fill, cut, to_licon) for cut in rows.contact_licons):
                raise RowError(f"npc between pads at ({fill.x0 / 1000}, {fill.y0 / 1000}) "
                               "comes within licon.4 of a diffusion contact")
            shapes.append(drawing.add("npc.drawing", fill.x0, fill.y0, fill.x1, fill.y1))


def _touch(first, second):
    return (min(first.x1, second.x1) >= max(first.x0, second.x0)
            and min(first.y1, second.y1) >= max(first.y0, second.y0))


def _holds(outer, inner):
    return outer.x0 <= inner.x0 and outer.y0 <= inner.y0 and inner.x1 <= outer.x1 and inner.y1 <= outer.y1


def _fill(first, second):
    """The rectangle that spans the gap between two npc shapes over both of their extents."""
    x0, x1 = min(first.x1, second.x1), max(first.x0, second.x0)
    y0, y1 = min(first.y1, second.y1), max(first.y0, second.y0)
    if x1 <= x0:
        x0, x1 = max(first.x0, second.x0), min(first.x1, second.x1)
    if y1 <= y0:
        y0, y1 = max(first.y0, second.y0), min(first.y1, second.y1)
    return Rect("npc.drawing", min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
