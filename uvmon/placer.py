"""Orders the transistors of a schematic into an N row and a P row with shared diffusion."""

import random
from dataclasses import dataclass

TRIALS = 60   # greedy chains tried when the recipe gives no order
SEED = 1
RAILS = ("VGND", "VPWR")

# A row that ends on a signal net gives it the end contact's extra diffusion, so a turn that
# ends a row on a rail wins a tie.
END_COST = 0.1


class PlacementError(Exception):
    """The recipe and the schematic disagree."""


@dataclass(frozen=True)
class Device:
    name: str
    gate: str
    left: str      # net of the diffusion on the left of the gate
    right: str
    width: int     # nm


@dataclass(frozen=True)
class Column:
    nmos: Device   # or None
    pmos: Device

    def device(self, kind):
        return self.nmos if kind == "n" else self.pmos

    @property
    def split(self):
        return self.nmos is not None and self.pmos is not None and self.nmos.gate != self.pmos.gate

    @property
    def gates(self):
        return {device.gate for device in (self.nmos, self.pmos) if device is not None}


def pair(schematic, kinds, trials=TRIALS, seed=SEED):
    """An order of (nfet, pfet) columns for a schematic whose recipe gives none.

    Each trial chains the devices greedily: the next column takes devices that share diffusion
    with the right end of their rows, one gate net for both rows where it can, with a seeded
    random tie-break. The trial with the smallest cost wins, so the result is the same on every
    run.
    """
    generator = random.Random(seed)
    best = None
    for _ in range(trials):
        order = _chain(schematic, kinds, generator)
        cost = order_cost(schematic, kinds, order)
        if best is None or cost < best[0]:
            best = (cost, order)
    return best[1]


def _chain(schematic, kinds, generator):
    remaining = {"n": [], "p": []}
    for transistor in schematic.transistors:
        remaining[kinds(transistor.model)].append(transistor)
    ends = {"n": None, "p": None}
    recent = []
    order = []
    while remaining["n"] or remaining["p"]:
        choices = []
        for nmos in remaining["n"] + [None]:
            for pmos in remaining["p"] + [None]:
                if nmos is None and pmos is None:
                    continue
                score = 0.0
                for kind, device in (("n", nmos), ("p", pmos)):
                    if device is None:
                        score -= 2
                    elif ends[kind] in (device.source, device.drain):
                        score += 3
                    if device is not None and {device.source, device.drain} & set(recent):
                        score += 0.5
                if nmos is not None and pmos is not None:
                    score += 2 if nmos.gate == pmos.gate else -3
                choices.append((score + generator.random() * 1.5, nmos, pmos))
        _, nmos, pmos = max(choices, key=lambda choice: choice[0])
        order.append((nmos.name if nmos else None, pmos.name if pmos else None))
        for kind, device in (("n", nmos), ("p", pmos)):
            if device is None:
                ends[kind] = None
                continue
            remaining[kind].remove(device)
            ends[kind] = device.drain if ends[kind] == device.source else device.source
            recent = (recent + [device.source, device.drain, device.gate])[-12:]
    return order


def order_cost(schematic, kinds, order):
    """Width of the rows in half-steps, with a half-step for each split column, plus a fifth of the
    summed spans of the nets, which keeps the router's wires short."""
    from .rows import plan

    columns = place(schematic, order, kinds)
    layout = plan(columns, [0] * len(columns))
    spans = {}
    for contact in layout.contacts:
        spans.setdefault(contact.net, []).append(contact.step)
    for step, column in zip(layout.steps, columns):
        for net in column.gates:
            spans.setdefault(net, []).append(step)
    length = sum(max(steps) - min(steps) for net, steps in spans.items() if net not in ("VGND", "VPWR"))
    splits = sum(1 for column in columns if column.split)
    return layout.steps[-1] + 2 + splits + length / 5


def place(schematic, order, kinds):
    """The columns of the recipe's order (or of pair() without one), each device turned so that
    its row breaks as seldom as the nets allow.

    Each entry of order names the nfet and the pfet under one gate column (None where a row has
    no device there). Two devices of a row share diffusion when they stand in neighbouring
    columns, or with one column between them that has no device in their row, and meet on
    one net.
    """
    if order is None:
        order = pair(schematic, kinds)
    seen = set()
    rows = {"n": [], "p": []}
    for index, entry in enumerate(order):
        if not isinstance(entry, (tuple, list)) or len(entry) != 2:
            raise PlacementError(f"column {index} of the order is not an (nfet, pfet) pair: {entry!r}")
        if entry[0] is None and entry[1] is None:
            raise PlacementError(f"gate column {index} has no device")
        for kind, name in zip("np", entry):
            if name is None:
                continue
            transistor = schematic.transistor(name)
            if kinds(transistor.model) != kind:
                raise PlacementError(f"{name} ({transistor.model}) is placed in the {kind} row")
            if name in seen:
                raise PlacementError(f"{name} is placed twice")
            seen.add(name)
            rows[kind].append((index, transistor))
    missing = {t.name for t in schematic.transistors} - seen
    if missing:
        raise PlacementError(f"recipe leaves out {', '.join(sorted(missing))}")

    turned = {}
    for kind, devices in rows.items():
        for (index, transistor), (left, right) in zip(devices, _orient(devices, order, kind)):
            turned[index, kind] = Device(transistor.name, transistor.gate, left, right,
                                         round(transistor.width * 1000))
    return [Column(turned.get((index, "n")), turned.get((index, "p"))) for index in range(len(order))]


def neighbours_in_row(order, kind, first, second):
    """True when two devices of a row at columns first < second may share diffusion."""
    slot = 0 if kind == "n" else 1
    return second == first + 1 or (second == first + 2 and order[first + 1][slot] is None)


def _orient(devices, order, kind):
    """(left, right) nets of each device, by a shortest path over both turns of every device."""
    if not devices:
        return []
    states = [{}]
    for position, (index, transistor) in enumerate(devices):
        options = [(transistor.source, transistor.drain), (transistor.drain, transistor.source)]
        current = {}
        for turn, (left, right) in enumerate(options):
            best = None
            if position == 0:
                best = (END_COST * (left not in RAILS), turn, None)
            else:
                previous_index = devices[position - 1][0]
                joined = neighbours_in_row(order, kind, previous_index, index)
                for previous_turn, (cost, _, _) in states[-1].items():
                    previous_right = _options(devices[position - 1][1])[previous_turn][1]
                    if joined and previous_right == left:
                        step = 0
                    else:
                        step = 1 + END_COST * ((previous_right not in RAILS) + (left not in RAILS))
                    candidate = (cost + step, turn, previous_turn)
                    if best is None or candidate[0] < best[0]:
                        best = candidate
            current[turn] = best
        states.append(current)

    last = devices[-1][1]
    turn = min(states[-1], key=lambda key: (states[-1][key][0] + END_COST * (_options(last)[key][1] not in RAILS), key))
    turns = []
    for position in range(len(devices), 0, -1):
        turns.append(turn)
        turn = states[position][turn][2]
    turns.reverse()
    return [_options(transistor)[turn] for (_, transistor), turn in zip(devices, turns)]


def _options(transistor):
    return [(transistor.source, transistor.drain), (transistor.drain, transistor.source)]
