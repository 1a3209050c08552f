import argparse
import functools
import html
import os
import re
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from uvmon.tech import LAYERS, NM_PER_UM, RULES_FILE, RuleError, Rules

KIT = "sky130A"
LIBRARY = "sky130_fd_sc_hd"
KIT_CELL = "sky130_fd_sc_hd__inv_1"
SITE = "unithd"
VIA_PAD = "M1M2_PR"
VIA_PAD_SIZE = {"m1m2_pad_length": 0, "m1m2_pad_width": 1}
SIGNOFF_VARIANT = "full"
MODEL_PREFIX = "sky130_fd_pr__"
SECTIONS = ("klayout", "klayout_full", "magic", "model", "row")


class TraceError(Exception):
    """A deck is missing or cannot be read."""


@dataclass
class Trace:
    section: str
    name: str
    value: float
    where: str = ""
    text: str = ""
    fault: str = ""


@dataclass
class Kit:
    klayout: Path
    klayout_full: Path
    magic: Path
    models: Path
    techlef: Path
    tracks: Path
    gds: Path

    @classmethod
    def find(cls, pdk_root=None, pdk=KIT):
        root = pdk_root or os.environ.get("PDK_ROOT")
        if not root:
            raise TraceError("PDK_ROOT is not set")
        folder = Path(root) / pdk
        if not folder.is_dir():
            raise TraceError(f"kit folder {folder} not found")
        tech = folder / "libs.tech"
        library = folder / "libs.ref" / LIBRARY
        return cls(
            klayout=tech / "klayout" / "drc" / f"{pdk}_mr.drc",
            klayout_full=tech / "klayout" / "drc" / f"{pdk}.lydrc",
            magic=tech / "magic" / f"{pdk}.tech",
            models=tech / "combined" / "continuous",
            techlef=library / "techlef" / f"{LIBRARY}__nom.tlef",
            tracks=tech / "openlane" / LIBRARY / "tracks.info",
            gds=library / "gds" / f"{LIBRARY}.gds",
        )


def read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise TraceError(f"deck {path} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TraceError(f"deck {path} cannot be read: {error}") from None


def micro(value):
    return round(value * 10**6)


def same(first, second):
    return micro(first) == micro(second)


def place(path, number):
    return f"{Path(path).name}:{number}"


def mismatch(name, value, found, where):
    return f"{name} = {value:g} in the table but {found:g} in {where}"


# KLAYOUT DECK

OUTPUT = re.compile(r"""\.output\(\s*(["'])(?P<name>.*?)\1\s*,\s*(["'])(?P<message>.*?)\3\s*\)""")
ASSIGNMENT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(?!=)(.*)$")
CHECK_CALL = re.compile(
    r"\.(width|space|separation|enclosing|enclosed|overlap|notch|isolated"
    r"|with_area|without_area|with_length|without_length|drc)\("
)
NUMBER = re.compile(r"(?<![\w.])\d+(?:\.\d+)?(?![\w.])")
MESSAGE_VALUE = re.compile(r"(\d+(?:\.\d+)?)\s*um")
IDENTIFIER = re.compile(r"(?<![\w.:$])([A-Za-z_]\w*)")
RESOLVE_DEPTH = 4


@dataclass
class Output:
    line: int
    text: str
    message_value: float | None
    check_values: list


def call_arguments(text, start):
    depth = 0
    for index in range(start, len(text)):
        if text[index] == "(":
            depth += 1
        elif text[index] == ")":
            depth -= 1
            if depth == 0:
                return text[start + 1 : index]
    return text[start + 1 :]


def check_values(expression):
    values = []
    for call in CHECK_CALL.finditer(expression):
        arguments = call_arguments(expression, call.end() - 1)
        arguments = re.sub(r"angle_limit\([^)]*\)", " ", arguments)
        arguments = re.sub(r"\d+\.dbu", " ", arguments).replace("..", " .. ")

        # Ranges such as with_area(0..0.083) start at zero, which is no rule value.
        values += [float(number) for number in NUMBER.findall(arguments) if float(number) != 0]
    return values


class KlayoutDeck:
    def __init__(self, path):
        self.path = Path(path)
        self.outputs = {}
        self.assignments = {}
        for number, text in enumerate(read_lines(path), 1):
            # The full deck is a KLayout macro, so its script text is XML-escaped.
            if self.path.suffix == ".lydrc":
                text = html.unescape(text)
            code = text.strip()
            if not code or code.startswith("#"):
                continue
            assignment = ASSIGNMENT.match(text)
            if assignment:
                self.assignments.setdefault(assignment.group(1), []).append((number, assignment.group(2)))
            if ".output(" not in text:
                continue
            output = OUTPUT.search(text)
            if not output:
                raise TraceError(f"{place(path, number)}: cannot read the output call: {code}")
            expression = text[: output.start()]
            values = check_values(expression) or self.resolve(expression, number, RESOLVE_DEPTH)
            found = MESSAGE_VALUE.findall(output.group("message"))
            message_value = float(found[-1]) if found else None
            self.outputs.setdefault(output.group("name"), []).append(Output(number, code, message_value, values))
        if not self.outputs:
            raise TraceError(f"deck {path} has no output calls")

    def resolve(self, expression, before, depth):
        # Some checks (li.5, m1.5) are built over several lines and output a plain
        # layer name, so each name is followed back to its latest assignment.
        if depth == 0:
            return []
        values = []
        for name in dict.fromkeys(IDENTIFIER.findall(expression)):
            earlier = [entry for entry in self.assignments.get(name, []) if entry[0] < before]
            if earlier:
                number, source = earlier[-1]
                values += check_values(source) or self.resolve(source, number, depth - 1)
        return values


def trace_klayout(values, deck, section="klayout"):
    traces = []
    for name, value in values.items():
        trace = Trace(section, name, value)
        traces.append(trace)
        outputs = deck.outputs.get(name)
        if not outputs:
            trace.fault = f"{name} is not an output of {deck.path.name}"
            continue

        # Check against message
        problems = []
        for output in outputs:
            if output.message_value is None:
                problems.append(f"line {output.line} gives no value in its message")
                continue
            for check in output.check_values:
                if not same(check, output.message_value):
                    problems.append(f"line {output.line} checks {check:g} but its message says {output.message_value:g}")
        if not any(output.check_values for output in outputs):
            problems.append("no check argument found")
        if problems:
            trace.fault = f"{name}: " + "; ".join(problems)
            continue

        # Where the deck gives one name twice with different values, the larger is
        # the conservative reading, so the table must carry that one.
        largest = max(outputs, key=lambda output: output.message_value)
        trace.where = place(deck.path, largest.line)
        trace.text = largest.text
        if not same(value, largest.message_value):
            trace.fault = mismatch(name, value, largest.message_value, trace.where)
    return traces


# MAGIC TECH FILE

MAGIC_RULE = re.compile(r'^(\w+)\s+(.*?)\s*"([^"]*)"\s*$')
MAGIC_DIRECTIVES = {"variants", "style", "scalefactor", "cifstyle"}
MAGIC_KEYWORDS = {"width", "spacing", "surround", "overhang", "extend", "area"}
RULE_NAMES = re.compile(r"\(([^()]*)\)\s*$")
OTHER_DEVICE_TYPES = {"nnfet", "npd", "npass", "ppu", "allfetscore", "nsonos"}


@dataclass
class MagicRule:
    line: int
    text: str
    keyword: str
    types: list
    distance: int | None
    variants: set


def magic_name(name):
    return name.replace("diff/tap.", "difftap.")


def magic_sections(lines, path):
    sections = {}
    current = None
    for number, text in enumerate(lines, 1):
        code = text.strip()
        if current is None:
            if code and not code.startswith("#"):
                current = sections.setdefault(code, [])
        elif code == "end":
            current = None
        else:
            current.append((number, code))
    for needed in ("cifoutput", "drc"):
        if needed not in sections:
            raise TraceError(f"{path} has no {needed} section")
    return sections


def magic_statements(lines):
    statements = []
    parts = []
    for number, code in lines:
        if not parts:
            if not code or code.startswith("#"):
                continue
            start = number
        parts.append(code.removesuffix("\\").strip())
        if not code.endswith("\\"):
            statements.append((start, " ".join(parts)))
            parts = []
    return statements


class MagicTech:
    def __init__(self, path):
        self.path = Path(path)
        sections = magic_sections(read_lines(path), path)

        # Units
        # The cifoutput scalefactor gives nm per lambda and the drc scalefactor divides
        # lambda, so one drc unit is their ratio in nm.
        cif = sorted({code.split(maxsplit=1)[1] for _, code in sections["cifoutput"] if code.startswith("scalefactor ")})
        cif_words = cif[0].split() if len(cif) == 1 else []
        if len(cif_words) != 2 or cif_words[1] != "nanometers" or not cif_words[0].isdigit():
            raise TraceError(f"{path}: the cifoutput scalefactors {cif} do not give one lambda in nm")
        drc = [code.split() for _, code in sections["drc"] if code.startswith("scalefactor ")]
        if len(drc) != 1 or len(drc[0]) != 2 or not drc[0][1].isdigit():
            raise TraceError(f"{path}: cannot read one drc scalefactor")
        self.lambda_nm = int(cif_words[0])
        self.drc_scale = int(drc[0][1])
        self.unit_nm = Fraction(self.lambda_nm, self.drc_scale)
        self.cifoutput = sections["cifoutput"]

        # Rule statements
        self.rules = {}
        self.unread = []
        variants = {"*"}
        for number, statement in magic_statements(sections["drc"]):
            words = statement.split()
            if words[0] == "variants":
                variants = set(re.findall(r"\((\w*)\)", statement)) | ({"*"} & set(words))
                continue
            rule = MAGIC_RULE.match(statement)
            if not rule:
                if words[0] not in MAGIC_DIRECTIVES:
                    self.unread.append((number, statement))
                continue
            names = RULE_NAMES.search(rule.group(3))
            if not names:
                continue
            keyword, arguments = rule.group(1), rule.group(2).split()
            numbers = [index for index, word in enumerate(arguments) if word.isdigit()]
            distance = int(arguments[numbers[0]]) if numbers else None
            types = arguments[: numbers[0]] if numbers else arguments
            entry = MagicRule(number, statement, keyword, types, distance, variants)
            for name in re.split(r"[\s,+]+", names.group(1)):
                if name:
                    self.rules.setdefault(magic_name(name), []).append(entry)

    def value(self, rule):
        """Distance in um, or area in um^2."""
        unit = self.unit_nm / NM_PER_UM
        return float(rule.distance * (unit * unit if rule.keyword == "area" else unit))


def other_device(types):
    # A statement is skipped when one of its type lists holds only MV types (mv* and the
    # 3.3 V native nnfet), SRAM core types or SONOS, because it never applies to
    # nfet_01v8/pfet_01v8. Every other statement applies and the largest value is taken.
    for group in types:
        names = [name.lstrip("*").split("/")[0] for name in group.split(",")]
        if all(name.startswith("mv") or name in OTHER_DEVICE_TYPES for name in names):
            return True
    return False


def trace_magic(values, tech, klayout):
    traces = []
    for name, value in values.items():
        trace = Trace("magic", name, value)
        traces.append(trace)
        if name in klayout.outputs:
            where = place(klayout.path, klayout.outputs[name][0].line)
            trace.fault = f"{name} is checked at {where}, so it belongs in [klayout]"
            continue
        unread = [number for number, text in tech.unread if name in map(magic_name, re.split(r'[\s,+()"]+', text))]
        rules = tech.rules.get(name, [])
        unread += [rule.line for rule in rules if rule.keyword not in MAGIC_KEYWORDS or rule.distance is None]
        if unread:
            trace.fault = f"{name}: cannot read the statement at {place(tech.path, unread[0])}"
            continue
        if not rules:
            trace.fault = f"{name} is not named by any rule of {tech.path.name}"
            continue
        rules = [
            rule for rule in rules
            if (SIGNOFF_VARIANT in rule.variants or "*" in rule.variants) and not other_device(rule.types)
        ]
        if not rules:
            trace.fault = f"{name} has no rule in {tech.path.name} that applies to 1.8 V devices"
            continue
        largest = max(rules, key=tech.value)
        trace.where = place(tech.path, largest.line)
        trace.text = largest.text
        if not same(value, tech.value(largest)):
            trace.fault = mismatch(name, value, tech.value(largest), trace.where)
    return traces


# MODEL FILES

SPICE_PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?")
SPICE_SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclass
class Bin:
    lmin: float
    lmax: float
    wmin: float
    wmax: float
    where: str


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SPICE_SUFFIXES.get(match.group(2), 1)


def spice_statements(path):
    statements = []
    for number, text in enumerate(read_lines(path), 1):
        code = text.strip()
        if not code or code.startswith("*"):
            continue
        if code.startswith("+") and statements:
            statements[-1][1] += " " + code[1:]
        else:
            statements.append([number, code])
    return statements


class ModelFiles:
    def __init__(self, folder):
        self.folder = Path(folder)
        files = sorted(self.folder.glob("*.spice"))
        if not files:
            raise TraceError(f"no model files in {self.folder}")
        self.models = {}
        self.bins = {}
        scales = set()
        for path in files:
            subckt = None
            for number, code in spice_statements(path):
                words = code.lower().split()
                if words[0] == ".subckt":
                    subckt = words[1]
                elif words[0] == ".ends":
                    subckt = None
                elif words[0].startswith("m") and subckt and subckt not in self.models and len(words) > 5:
                    self.models[subckt] = words[5]
                elif words[0] in (".option", ".options"):
                    scales.update(re.findall(r"\bscale\s*=\s*(\S+)", code.lower()))
                elif words[0] == ".model" and "." in words[1]:
                    model = words[1].rsplit(".", 1)[0]
                    parameters = dict(SPICE_PARAMETER.findall(code.lower()))
                    self.bins.setdefault(model, []).append((place(path, number), parameters))

        # Bin limits are in metres, and the files scale every instance size by their
        # .option scale, so a drawn size is a limit divided by the scale.
        if len(scales) != 1:
            raise TraceError(f"model files in {self.folder} give scales {sorted(scales)}, not one")
        self.scale = spice_number(scales.pop())

    def device_bins(self, device):
        if device not in self.models:
            raise TraceError(f"no subcircuit {device} in {self.folder}")
        model = self.models[device]
        if model not in self.bins:
            raise TraceError(f"no bins of model {model} ({device}) in {self.folder}")
        bins = []
        for where, parameters in self.bins[model]:
            try:
                limits = [spice_number(parameters[key]) / self.scale for key in ("lmin", "lmax", "wmin", "wmax")]
            except (KeyError, ValueError):
                raise TraceError(f"{where}: cannot read the bin limits of {model}") from None
            bins.append(Bin(*limits, where))
        return bins


def trace_models(values, models):
    traces = []
    bins = {}
    for device in values:
        if device == "gate_length":
            continue
        try:
            bins[device] = models.device_bins(MODEL_PREFIX + device)
        except TraceError as error:
            traces.append(Trace("model", device, values[device], fault=str(error)))
    every_bin = [entry for device_bins in bins.values() for entry in device_bins]
    if not every_bin:
        failed = {entry.name for entry in traces}
        return traces + [Trace("model", name, value, fault="no device bins to trace")
                         for name, value in values.items() if name not in failed]

    # Gate length
    shortest = min(every_bin, key=lambda entry: entry.lmin)
    length = shortest.lmin
    if "gate_length" in values:
        trace = Trace("model", "gate_length", values["gate_length"], shortest.where,
                      f"smallest lmin over {', '.join(bins)} is {length:g}")
        if not same(trace.value, length):
            trace.fault = mismatch("gate_length", trace.value, length, trace.where)
        traces.append(trace)

    # Width at that length
    for device, device_bins in bins.items():
        trace = Trace("model", device, values[device])
        traces.append(trace)
        fitting = [entry for entry in device_bins if micro(entry.lmin) <= micro(length) <= micro(entry.lmax)]
        if not fitting:
            trace.fault = f"{device} has no bin at L = {length:g}"
            continue
        narrowest = min(fitting, key=lambda entry: entry.wmin)
        trace.where = narrowest.where
        trace.text = f"{MODEL_PREFIX}{device} smallest wmin at L = {length:g} is {narrowest.wmin:g}"
        if not same(trace.value, narrowest.wmin):
            trace.fault = mismatch(device, trace.value, narrowest.wmin, trace.where)
    return traces


# CIF OUTPUT

NPC_LAYER = ["layer", "NPC", "pc"]
CIF_BLOCKS = {"style", "layer", "templayer"}
CIF_KEYS = {"npc_enclosure"}


def npc_grow(tech):
    """The first grow of the 'layer NPC pc' blocks, as (line, text, nm)."""
    blocks = []
    inside = False
    for number, code in tech.cifoutput:
        words = code.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] in CIF_BLOCKS:
            inside = words == NPC_LAYER
            if inside:
                blocks.append([number, None])
        elif inside and words[0] == "grow":
            if len(words) != 2 or not words[1].isdigit():
                raise TraceError(f"{place(tech.path, number)}: cannot read {code}")
            blocks[-1][1] = (number, code, int(words[1]))
            inside = False
    if not blocks:
        raise TraceError(f"{tech.path} has no 'layer NPC pc' block in its cifoutput section")
    missing = [start for start, grow in blocks if grow is None]
    if missing:
        raise TraceError(f"{place(tech.path, missing[0])}: the 'layer NPC pc' block has no grow")
    if len({grow[2] for _, grow in blocks}) != 1:
        raise TraceError(f"{tech.path}: the 'layer NPC pc' blocks grow by different amounts")
    return blocks[0][1]


def trace_cif(values, tech):
    # MagicTech holds the cifoutput scalefactor to nanometers, and cifoutput
    # distances are in that unit.
    number, code, grow = npc_grow(tech)
    traces = []
    for name, value in values.items():
        trace = Trace("row", name, value, place(tech.path, number), f"layer NPC pc: {code}")
        if not same(value, grow / NM_PER_UM):
            trace.fault = mismatch(name, value, grow / NM_PER_UM, trace.where)
        traces.append(trace)
    return traces


# ROW TEMPLATE

SITE_SIZE = {"site_width": 0, "height": 1}
TRACKS = {
    "track_offset_x": ("li1", "X", 0),
    "track_pitch_x": ("li1", "X", 1),
    "track_offset_y": ("met1", "Y", 0),
    "track_pitch_y": ("met1", "Y", 1),
    "met1_pitch_x": ("met1", "X", 1),
}
CELL_EDGES = {
    "nwell_bottom": ("nwell.drawing", "bottom"),
    "nsdm_top": ("nsdm.drawing", "top"),
    "psdm_bottom": ("psdm.drawing", "bottom"),
    "npc_bottom": ("npc.drawing", "bottom"),
    "npc_top": ("npc.drawing", "top"),
}
RAILS = {"rail_width": "met1.drawing", "rail_li_width": "li1.drawing"}
CELL_KEYS = set(CELL_EDGES) | set(RAILS) | {"nwell_overhang"}


def read_techlef(path):
    """The manufacturing grid, the site's size and the size of the met1 pad of VIA_PAD, each with the
    place and text of its line."""
    grid = site = pad = None
    block = layer = None
    for number, text in enumerate(read_lines(path), 1):
        words = text.split()
        try:
            if words[:1] == ["MANUFACTURINGGRID"]:
                grid = (float(words[1]), place(path, number), text.strip())
            elif words[:2] in (["SITE", SITE], ["VIA", VIA_PAD]):
                block, layer = words[1], None
            elif block and words[:1] == ["END"]:
                block = None
            elif block == SITE and words[:1] == ["SIZE"]:
                if words[2] != "BY":
                    raise ValueError
                site = ((float(words[1]), float(words[3])), place(path, number), text.strip())
            elif block == VIA_PAD and words[:1] == ["LAYER"]:
                layer = words[1]
            elif block == VIA_PAD and layer == "met1" and words[:1] == ["RECT"]:
                size = (round(float(words[3]) - float(words[1]), 6), round(float(words[4]) - float(words[2]), 6))
                pad = (size, place(path, number), text.strip())
        except (IndexError, ValueError):
            raise TraceError(f"{place(path, number)}: cannot read {text.strip()}") from None
    if grid is None:
        raise TraceError(f"{path} has no MANUFACTURINGGRID")
    if site is None:
        raise TraceError(f"{path} has no size for SITE {SITE}")
    return grid, site, pad


def read_tracks(path):
    tracks = {}
    for number, text in enumerate(read_lines(path), 1):
        words = text.split()
        if not words:
            continue
        try:
            if len(words) != 4:
                raise ValueError
            tracks[words[0], words[1]] = ((float(words[2]), float(words[3])), place(path, number), text.strip())
        except ValueError:
            raise TraceError(f"{place(path, number)}: cannot read {text.strip()}") from None
    return tracks


def cell_boxes(path):
    """Bounding boxes in nm of the kit cell's shapes, by layer."""
    try:
        import gdstk
    except ImportError:
        raise TraceError(f"gdstk is not installed, so {Path(path).name} was not read") from None
    if not Path(path).is_file():
        raise TraceError(f"library {path} not found")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise TraceError(f"{path} cannot be read: {error}") from None
    cells = {cell.name: cell for cell in library.cells}
    if KIT_CELL not in cells:
        raise TraceError(f"{path} has no cell {KIT_CELL}")
    boxes = {}
    for polygon in cells[KIT_CELL].get_polygons(include_paths=True):
        (left, bottom), (right, top) = polygon.bounding_box()
        boxes.setdefault((polygon.layer, polygon.datatype), []).append(
            tuple(round(edge * NM_PER_UM) for edge in (left, bottom, right, top))
        )
    return boxes


def layer_box(boxes, layer):
    if layer not in LAYERS:
        raise TraceError(f"{layer} is not in the layer map")
    shapes = boxes.get(LAYERS[layer])
    if not shapes:
        raise TraceError(f"{KIT_CELL} has nothing on {layer}")
    return (
        min(shape[0] for shape in shapes),
        min(shape[1] for shape in shapes),
        max(shape[2] for shape in shapes),
        max(shape[3] for shape in shapes),
    )


def box_text(layer, box):
    left, bottom, right, top = (edge / NM_PER_UM for edge in box)
    return f"{KIT_CELL} {layer} ({left:g}, {bottom:g}) to ({right:g}, {top:g})"


def trace_cell(values, boxes, gds):
    traces = []
    boundary = layer_box(boxes, "prBoundary.boundary")
    for name, value in values.items():
        trace = Trace("row", name, value, Path(gds).name)
        traces.append(trace)
        wanted = round(value * NM_PER_UM)
        try:
            if name in CELL_EDGES:
                layer, edge = CELL_EDGES[name]
                shown = [layer_box(boxes, layer)]
                found = {edge: shown[0][1 if edge == "bottom" else 3] - boundary[1]}
            elif name == "nwell_overhang":
                layer = "nwell.drawing"
                box = layer_box(boxes, layer)
                shown = [box]
                found = {"left": boundary[0] - box[0], "right": box[2] - boundary[2], "top": box[3] - boundary[3]}
            else:
                # Rails are the shapes that span the whole cell width.
                layer = RAILS[name]
                shown = [box for box in boxes.get(LAYERS[layer], []) if box[0] <= boundary[0] and box[2] >= boundary[2]]
                if len(shown) != 2:
                    raise TraceError(f"{KIT_CELL} has {len(shown)} full-width shapes on {layer}, not two rails")
                found = {f"rail at y = {box[1] / NM_PER_UM:g}": box[3] - box[1] for box in shown}
        except TraceError as error:
            trace.fault = str(error)
            continue
        trace.text = "; ".join(box_text(layer, box) for box in shown)
        wrong = [f"{found[side] / NM_PER_UM:g} ({side})" for side in found if found[side] != wanted]
        if wrong:
            trace.fault = f"{name} = {value:g} in the table but {', '.join(wrong)} in {trace.text}"
    return traces


def trace_row(values, grid, kit):
    traces = []

    # Grid and site
    (grid_value, grid_where, grid_text), (size, site_where, site_text), pad = read_techlef(kit.techlef)
    trace = Trace("grid", "grid", grid, grid_where, grid_text)
    if not same(grid, grid_value):
        trace.fault = mismatch("grid", grid, grid_value, grid_where)
    traces.append(trace)
    for name in [name for name in values if name in SITE_SIZE]:
        trace = Trace("row", name, values[name], site_where, site_text)
        if not same(values[name], size[SITE_SIZE[name]]):
            trace.fault = mismatch(name, values[name], size[SITE_SIZE[name]], site_where)
        traces.append(trace)

    # The block router's via to met2
    for name in [name for name in values if name in VIA_PAD_SIZE]:
        trace = Trace("row", name, values[name])
        traces.append(trace)
        if pad is None:
            trace.fault = f"{kit.techlef.name} has no met1 pad in VIA {VIA_PAD}"
            continue
        size, trace.where, trace.text = pad
        if not same(values[name], size[VIA_PAD_SIZE[name]]):
            trace.fault = mismatch(name, values[name], size[VIA_PAD_SIZE[name]], trace.where)

    # Routing tracks
    # Each axis is traced to the layer that routes along it (li1 vertical, met1 horizontal).
    track_names = [name for name in values if name in TRACKS]
    if track_names:
        tracks = read_tracks(kit.tracks)
        for name in track_names:
            layer, direction, index = TRACKS[name]
            trace = Trace("row", name, values[name])
            traces.append(trace)
            if (layer, direction) not in tracks:
                trace.fault = f"{kit.tracks.name} has no {layer} {direction} tracks"
                continue
            found, trace.where, trace.text = tracks[layer, direction]
            if not same(values[name], found[index]):
                trace.fault = mismatch(name, values[name], found[index], trace.where)

    return traces


# TABLE

def trace(table=RULES_FILE, kit=None, pdk_root=None, pdk=KIT):
    """Trace every value of the rule table to the kit, giving (traces, faults)."""
    try:
        rules = Rules(table)
        kit = kit or Kit.find(pdk_root, pdk)
    except (RuleError, TraceError) as error:
        return [], [str(error)]
    sections = {name: rules.section(name) for name in SECTIONS}
    traces = []
    faults = []
    cell = {name: value for name, value in sections["row"].items() if name in CELL_KEYS}

    # The magic and row sections both read Magic's tech file, which is read once.
    magic_tech = functools.cache(lambda: MagicTech(kit.magic))

    def attempt(section, values, work):
        try:
            traces.extend(work())
        except TraceError as error:
            faults.append(f"[{section}] {', '.join(values) or 'grid'} not traced: {error}")
            traces.extend(Trace(section, name, value, fault="not traced") for name, value in values.items())

    for section, deck in (("klayout", kit.klayout), ("klayout_full", kit.klayout_full)):
        if sections[section]:
            attempt(section, sections[section],
                    lambda: trace_klayout(sections[section], KlayoutDeck(deck), section))
    if sections["magic"]:
        attempt("magic", sections["magic"],
                lambda: trace_magic(sections["magic"], magic_tech(), KlayoutDeck(kit.klayout)))
    if sections["model"]:
        attempt("model", sections["model"], lambda: trace_models(sections["model"], ModelFiles(kit.models)))
    cif = {name: value for name, value in sections["row"].items() if name in CIF_KEYS}
    site = {name: value for name, value in sections["row"].items() if name not in cell and name not in cif}
    attempt("row", site, lambda: trace_row(site, rules.grid / NM_PER_UM, kit))
    if cif:
        attempt("row", cif, lambda: trace_cif(cif, magic_tech()))
    if cell:
        attempt("row", cell, lambda: trace_cell(cell, cell_boxes(kit.gds), kit.gds))

    # Coverage
    counts = {}
    for entry in traces:
        counts[entry.section, entry.name] = counts.get((entry.section, entry.name), 0) + 1
    for name, (section, _) in rules.values.items():
        if counts.get((section, name), 0) == 0:
            faults.append(f"{name} in [{section}] is not traced")
        elif counts[section, name] > 1:
            faults.append(f"{name} in [{section}] is traced {counts[section, name]} times")
    faults += [f"[{entry.section}] {entry.fault}" for entry in traces if entry.fault and entry.fault != "not traced"]
    return traces, faults


def check(table=RULES_FILE, kit=None, pdk_root=None, pdk=KIT):
    """Faults of the rule table against the kit, empty when it traces clean."""
    return trace(table, kit, pdk_root, pdk)[1]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m uvmon.trace", description="Trace the rule table to the kit's decks.")
    parser.add_argument("--table", type=Path, default=RULES_FILE)
    parser.add_argument("--pdk-root", help="default: $PDK_ROOT")
    parser.add_argument("--pdk", default=KIT)
    options = parser.parse_args(arguments)
    traces, faults = trace(options.table, pdk_root=options.pdk_root, pdk=options.pdk)
    for entry in traces:
        status = "FAULT" if entry.fault else "ok"
        source = f"{entry.where}  {entry.text}" if entry.where else f"({entry.fault})"
        print(f"{status:5}  [{entry.section}] {entry.name} = {entry.value:g}  {source}")
    for fault in faults:
        print(f"FAULT  {fault}")
    clean = sum(1 for entry in traces if not entry.fault)
    print(f"{clean} of {len(traces)} values traced clean, {len(faults)} faults")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
