"""Diffusion, contacts and gate poly of the placed columns, and the pads that reach the gates."""

from dataclasses import dataclass, field

from . import devices, frame
from .devices import Drawing, Rect
from .router import spaced

RAILS = ("VGND", "VPWR")
PAD_OFFSETS = (0, -1, 1, -2, 2)  # half-steps from a gate
PAD_RANKINGS = ("rails", "forms")  # orders of pad candidates, tried in turn until one routes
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


def contact_span(rules, kind, rail):
    """(cut, strap) y spans of a source or drain contact: one licon, pushed toward the row's rail.

    A single cut at the rail side leaves the channel between the rows free for li1 whatever the
    device width. A signal strap keeps li.3 from the rail li1; a rail strap runs into it.
    """
    size, enclosure, end = rules.nm("licon.3"), rules.nm("licon.5c"), rules.nm("li.5")
    height = rules.nm("height")
    (n_bottom, _), (_, p_top) = frame.diffusion_spans(rules)
    keep = rules.nm("rail_li_width") // 2 + rules.nm("li.3") + end
    if kind == "n":
        low = n_bottom + enclosure if rail else max(n_bottom + enclosure, keep)
        cut = (low, low + size)
        return cut, (0 if rail else cut[0] - end, cut[1] + end)
    high = p_top - enclosure if rail else min(p_top - enclosure, height - keep)
    cut = (high - size, high)
    return cut, (cut[0] - end, height if rail else cut[1] + end)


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
    uses: dict = field(default_factory=dict)         # net -> contacts and gate columns that it meets

    def x(self, step):
        return self.x0 + step * self.half


def draw(rules, drawing, columns, extra, ports=()):
    """Diffusion, contact columns with their li1 straps and fixed gate poly of every column. A contact is
    drawn on every node but those inside one stack, which diffusion alone joins; ports always get one."""
    layout = plan(columns, extra)
    half = half_step(rules)
    size, enclosure = rules.nm("licon.3"), rules.nm("licon.5a")
    first = max(rules.nm("difftap.3") // 2 + enclosure, rules.nm("hvtp.4") - rules.nm("licon.11") - size)
    rows = Rows(first + size // 2, half, layout, columns)
    height = rules.nm("height")
    ground, power = RAILS

    # DIFFUSION
    for (kind, index), (left, right) in sorted(layout.ends.items(), key=lambda item: (item[0][1], item[0][0])):
        device = columns[index].device(kind)
        bottom, top = row_span(rules, kind, device.width)
        rect = drawing.add("diff.drawing", rows.x(left.step) - size // 2 - enclosure, bottom,
                           rows.x(right.step) + size // 2 + enclosure, top)
        rows.diffusion.append(rect)

    # CONTACTS
    # The node between two devices that share diffusion and meet nothing else needs no contact.
    uses = rows.uses
    for contact in layout.contacts:
        uses[contact.net] = uses.get(contact.net, 0) + 1
    for column in columns:
        for net in column.gates:
            uses[net] = uses.get(net, 0) + 1
    for contact in layout.contacts:
        if uses[contact.net] == 1 and contact.net not in RAILS and contact.net not in ports:
            continue
        if contact.net in RAILS and contact.net != (ground if contact.kind == "n" else power):
            raise RowError(f"{contact.net} on a {contact.kind} contact: rails reach only their own row")
        cut, strap = contact_span(rules, contact.kind, contact.net in RAILS)
        x = rows.x(contact.step) - size // 2
        rows.contact_licons.append(drawing.add("licon1.drawing", x, cut[0], x + size, cut[1], contact.net))
        rows.straps.append(drawing.add("li1.drawing", x, strap[0], x + size, strap[1], contact.net))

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
    metal: list = field(default_factory=list)   # met1 of a spine's via on the pad


class Blocked(Exception):
    """No pad fits a poly group; carries the group's first column."""

    def __init__(self, group):
        super().__init__(group.net)
        self.group = group


def route_rows(rules):
    """y of the router's rows: one li1 width apart and in phase with the block's y tracks, so that every
    other row is a track of the block's router."""
    pitch, track = rules.nm("li.1"), rules.nm("track_pitch_y")
    if track % pitch:
        raise RowError(f"the y track pitch of {track} nm is no multiple of li.1 ({pitch} nm)")
    first = rules.nm("track_offset_y") % pitch or pitch
    return list(range(first, rules.nm("height"), pitch))


def channel_rows(rules):
    """Router rows on which li1 passes every contact column between the diffusion rows."""
    half, space = rules.nm("li.1") // 2, rules.nm("li.3")
    n_top = max(contact_span(rules, "n", rail)[1][1] for rail in (False, True))
    p_bottom = min(contact_span(rules, "p", rail)[1][0] for rail in (False, True))
    return [y for y in route_rows(rules) if y - half - space >= n_top and y + half + space <= p_bottom]


def tracks(rules, rows):
    """The most li1 wires that fit side by side on the given rows, taken from the lowest up."""
    pitch = rules.nm("li.1") + rules.nm("li.3")
    taken = []
    for y in sorted(rows):
        if not taken or y - taken[-1] >= pitch:
            taken.append(y)
    return taken


def rows_past(rules, shape):
    """Channel rows whose li1 keeps li.3 from a shape standing in a column."""
    half, space = rules.nm("li.1") // 2, rules.nm("li.3")
    return [y for y in channel_rows(rules) if y + half + space <= shape.y0 or y - half - space >= shape.y1]


def pad_li1(rules, x, y, flat, net=None):
    """li1 of a pad whose licon is centred at (x, y), with its li.5 ends at top and bottom, or at the sides when flat."""
    size, end = rules.nm("licon.3"), rules.nm("li.5")
    x0, y0 = x - size // 2, y - size // 2
    if flat:
        return Rect("li1.drawing", x0 - end, y0, x0 + size + end, y0 + size, net)
    return Rect("li1.drawing", x0, y0 - end, x0 + size, y0 + size + end, net)


def pad_heights(rules, n_width=None, p_width=None):
    """Router rows on which a pad licon keeps licon.14 from the nfets and licon.9 from the pfets of the given
    widths (default: the narrowest that have a model)."""
    (n_bottom, _), (_, p_top) = frame.diffusion_spans(rules)
    kinds = {kind: [model for model, (each, _) in devices.DEVICES.items() if each == kind] for kind in "np"}
    n_width = n_width or min(rules.min_width(model) for model in kinds["n"])
    p_width = p_width or min(rules.min_width(model) for model in kinds["p"])
    half = rules.nm("licon.3") // 2
    return [y for y in route_rows(rules) if y - half - rules.nm("licon.14") >= n_bottom + n_width
            and y + half + rules.nm("licon.9") <= p_top - p_width]


def band_centre(rules):
    centre = (rules.nm("npc_bottom") + rules.nm("npc_top")) // 2
    return centre - centre % rules.grid


def pad_forms(rules):
    """(height, flat) of the pads to try. First the router's rows where a pad clears the narrowest devices,
    those that let most li1 tracks past them first, then those nearest the npc band's centre, upright
    before flat. Then the band's centre, where the pad's npc stays inside the band but no li1 track
    passes, and last the other rows between the diffusion rows, which fit only away from diffusion."""
    centre = band_centre(rules)
    heights = pad_heights(rules)
    forms = [(-len(tracks(rules, rows_past(rules, pad_li1(rules, 0, y, flat)))), abs(y - centre), flat, y)
             for y in heights for flat in (False, True)]
    (n_bottom, _), (_, p_top) = frame.diffusion_spans(rules)
    others = sorted((y for y in route_rows(rules) if n_bottom < y < p_top and y not in heights),
                    key=lambda y: (abs(y - centre), y))
    return ([(y, flat) for *_, flat, y in sorted(forms)] + [(centre, False), (centre, True)]
            + [(y, flat) for y in others for flat in (False, True)])


# SPINES

SPINE_PADS = 6   # pad groups that make a net a spine where the recipe names none


def spine_nets(columns, recipe):
    """Nets routed as spines: those the recipe names, or else those with at least SPINE_PADS pad groups."""
    counts = {}
    for group in groups(columns):
        counts[group.net] = counts.get(group.net, 0) + 1
    if "SPINES" in recipe:
        for net in recipe["SPINES"]:
            if counts.get(net, 0) < 2:
                raise RowError(f"spine {net} gates {counts.get(net, 0)} pad groups; a spine needs two or more")
        return list(recipe["SPINES"])
    least = recipe.get("SPINE_PADS", SPINE_PADS)
    return sorted((net for net, count in counts.items() if count >= least), key=lambda net: (-counts[net], net))


def spine_tracks(rules):
    """Channel rows on the block's met1 tracks: the lowest and the highest first, so that two trunks leave
    the pads between them free for their vias, then the others from the npc band's centre out."""
    centre = band_centre(rules)
    offset, pitch = rules.nm("track_offset_y"), rules.nm("track_pitch_y")
    rows = sorted(y for y in channel_rows(rules) if (y - offset) % pitch == 0)
    return rows[:1] + rows[-1:] + sorted(rows[1:-1], key=lambda y: (abs(y - centre), y))


def plan_spines(rules, nets):
    """{net: met1 track} of each spine, in turn."""
    free = spine_tracks(rules)
    if len(nets) > len(free):
        raise RowError(f"{len(nets)} spines ({', '.join(nets)}) but {len(free)} channel tracks for them")
    return dict(zip(nets, free))


def corridors(rules, rows):
    """li1 that each signal strap needs to leave its row: from the strap to the nearest channel row, or
    across the whole channel where the strap in the other row of its column carries the same net."""
    half = rules.nm("li.1") // 2
    channel = channel_rows(rules)
    # A strap that is the only terminal of its net, such as a port that meets nothing else in the
    # cell, needs no way out.
    straps = [strap for strap in rows.straps if strap.net not in RAILS and rows.uses[strap.net] > 1]
    ways = []
    for strap in straps:
        low = strap.y1 <= rules.nm("nwell_bottom")
        facing = [other for other in straps if other.net == strap.net and other.x0 == strap.x0
                  and (other.y1 <= rules.nm("nwell_bottom")) != low]
        if low:
            top = facing[0].y0 if facing else channel[0] + half
            ways.append(Rect("li1.drawing", strap.x0, strap.y1, strap.x1, top, strap.net))
        elif not facing:
            ways.append(Rect("li1.drawing", strap.x0, channel[-1] - half, strap.x1, strap.y0, strap.net))
    return ways


def spine_metal(rules, licon, track, net=None):
    """met1 of a spine's via on a pad's licon: the via's pad, m1.5 along the trunk and 791_m1.4 across it,
    and a stub of m1.1 down or up to the trunk where the pad does not reach it."""
    side, end, half_wire = rules.nm("791_m1.4"), rules.nm("m1.5"), rules.nm("m1.1") // 2
    x = (licon.x0 + licon.x1) // 2
    metal = [Rect("met1.drawing", licon.x0 - end, licon.y0 - side, licon.x1 + end, licon.y1 + side, net)]
    trunk = (track - half_wire, track + half_wire)
    if metal[0].y0 > trunk[1] or metal[0].y1 < trunk[0]:
        low, high = min(metal[0].y0, trunk[0]), max(metal[0].y1, trunk[1])
        metal.append(Rect("met1.drawing", x - half_wire, low, x + half_wire, high, net))
    return metal


def place_pads(rules, drawing, rows, spines=None, ranking=PAD_RANKINGS[0]):
    """One pad per poly group; a spine's pad (spines: net -> met1 track) carries the met1 of its via.
    Raises Blocked for the first group that no candidate fits.

    Candidates that block fewest ways of the straps come first, and a spine's pads nearest its track.
    Then, with the ranking "rails", those over a rail column and nearest the group's gates and the
    cell's left side, and with "forms", the pad forms in the order of pad_forms first.
    """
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
    forms = pad_forms(rules)
    height = rules.nm("height")
    rail_keep = rules.nm("rail_li_width") // 2 + li_space

    edge = frame.cell_width(rules, drawing)
    spines = spines or {}
    metal_space, half_wire = rules.nm("m1.2"), rules.nm("m1.1") // 2
    trunks = [Rect("met1.drawing", 0, track - half_wire, edge, track + half_wire, net) for net, track in spines.items()]
    ways = corridors(rules, rows)
    signal_straps = [strap for strap in rows.straps if strap.net not in RAILS]
    placed_poly = []
    pads = []
    for group in groups(rows.columns):
        own = [rows.gate_polys[member] for member in group.members]
        others = [rect for key, rect in rows.gate_polys.items() if key not in group.members] + placed_poly
        gate_xs = [rows.x(rows.plan.steps[index]) for index, _ in group.members]
        split = _split_half(group, rows)
        candidates = []
        track = spines.get(group.net)
        for rank, (y, flat) in enumerate(forms):
            for index, _ in group.members:
                for offset in PAD_OFFSETS:
                    x = rows.x(rows.plan.steps[index] + offset)
                    li1 = pad_li1(rules, x, y, flat, group.net)
                    crossed = sum(1 for way in ways if way.net != group.net and not spaced(li1, way, li_space))
                    near = sum(1 for strap in signal_straps if abs((strap.x0 + strap.x1) // 2 - x) < 2 * li_space)
                    drop = abs(y - track) if track is not None else 0
                    if ranking == "rails":
                        key = ((crossed, near, drop), abs(offset), x, rank)
                    else:
                        key = ((crossed, drop), rank, abs(offset), x)

                    # The halves of a split column take pads on opposite sides of their gate, as far
                    # out as they fit, the nfet's low and the pfet's high, so that their poly keeps
                    # poly.2 apart; that comes before the ways of the straps.
                    wrong_side = False
                    if split:
                        low_half = group.members[0][1] == "n"
                        wrong_side = offset >= 0 if low_half else offset <= 0
                        key = ((y if low_half else -y, crossed, flat), -abs(offset), x, 0)
                    candidates.append((wrong_side, *key, y, flat, x))
        # A pad that would widen the cell is taken only when no other one fits.
        found = wider = None
        for *_, y, flat, x in sorted(candidates):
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
            metal = []
            if track is not None:
                metal = spine_metal(rules, licon, track, group.net)
                if metal[0].x0 < metal_space // 2:
                    continue
                if not all(spaced(rect, other, metal_space) for rect in metal for other in trunks
                           if other.net != group.net):
                    continue
                if not all(spaced(rect, other, metal_space) for rect in metal
                           for pad in pads if pad.net != group.net for other in pad.metal):
                    continue
            li_others = drawing.on("li1.drawing") + [pad.li1 for pad in pads]
            if not all(spaced(li1, other, li_space) for other in li_others if other.net != group.net):
                continue
            pad = Pad(group.net, licon, fixed, li1, npc, metal)
            if frame.cell_width(rules, Drawing(fixed + [li1]), 0, [npc] if outside_band else ()) > edge:
                wider = wider or pad
                continue
            found = pad
            break
        found = found or wider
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


def with_pads(rules, build_rows, columns, spines=None, ranking=PAD_RANKINGS[0]):
    """Draw the rows, widening the gap left of a blocked group one half-step at a time until every pad fits.

    build_rows(extra) draws into a fresh drawing and returns (drawing, rows).
    """
    extra = [0] * len(columns)
    for _ in range(WIDENINGS):
        drawing, rows = build_rows(extra)
        try:
            return drawing, rows, place_pads(rules, drawing, rows, spines, ranking)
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
    rounds = len(shapes) + 1
    for _ in range(rounds):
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
    else:
        raise RowError(f"npc gaps under npc.2 are still open after {rounds} rounds of filling")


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
