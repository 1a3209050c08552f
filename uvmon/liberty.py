"""Liberty files: boolean functions, table lookup, and a writer and reader for our libraries."""

import bisect
import math
import re
from dataclasses import dataclass, field

SUPPLIES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
BIAS_OF = {"VPWR": "VPB", "VGND": "VNB"}


class LibertyError(Exception):
    """A Liberty file or function cannot be read, or a lookup falls outside a table."""


# FUNCTIONS

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def _tokens(text):
    tokens = []
    for name, constant, symbol in TOKEN.findall(text.strip()):
        if symbol and symbol not in "!&|^()":
            raise LibertyError(f"function {text!r} holds {symbol!r}")
        tokens.append(name or constant or symbol)
    return tokens


@dataclass
class Function:
    """A Liberty function of !, &, ^ and |, in falling order of precedence."""

    text: str
    tree: tuple = field(init=False, repr=False)
    inputs: list = field(init=False)

    def __post_init__(self):
        tokens = _tokens(self.text)
        if not tokens:
            raise LibertyError("empty function")
        self._tokens, self._at = tokens, 0
        self.tree = self._or()
        if self._at != len(tokens):
            raise LibertyError(f"function {self.text!r} has more after {' '.join(tokens[:self._at])!r}")
        names = [token for token in tokens if token[0].isalpha() or token[0] == "_"]
        self.inputs = sorted(set(names))

    def _peek(self):
        return self._tokens[self._at] if self._at < len(self._tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            raise LibertyError(f"function {self.text!r} ends too early")
        self._at += 1
        return token

    def _binary(self, symbol, lower):
        tree = lower()
        while self._peek() == symbol:
            self._take()
            tree = (symbol, tree, lower())
        return tree

    def _or(self):
        return self._binary("|", self._xor)

    def _xor(self):
        return self._binary("^", self._and)

    def _and(self):
        return self._binary("&", self._unary)

    def _unary(self):
        token = self._take()
        if token == "!":
            return ("!", self._unary())
        if token == "(":
            tree = self._or()
            if self._take() != ")":
                raise LibertyError(f"function {self.text!r} has an unclosed parenthesis")
            return tree
        if token in "&|^)":
            raise LibertyError(f"function {self.text!r} has {token!r} where an operand belongs")
        return token

    def value(self, state):
        """The function's value (0 or 1) for a dictionary of input values."""
        def evaluate(tree):
            if isinstance(tree, str):
                return int(tree) if tree in "01" else int(bool(state[tree]))
            if tree[0] == "!":
                return 1 - evaluate(tree[1])
            left, right = evaluate(tree[1]), evaluate(tree[2])
            return {"&": left & right, "|": left | right, "^": left ^ right}[tree[0]]
        return evaluate(self.tree)

    def verilog(self):
        def render(tree, outer):
            if isinstance(tree, str):
                return f"1'b{tree}" if tree in "01" else tree
            if tree[0] == "!":
                return "~" + render(tree[1], "!")
            text = f"{render(tree[1], tree[0])} {tree[0]} {render(tree[2], tree[0])}"
            return f"({text})" if outer is not None and outer != tree[0] else text
        return render(self.tree, None)

    def liberty(self):
        def render(tree):
            if isinstance(tree, str):
                return tree
            if tree[0] == "!":
                return "!" + render(tree[1])
            return f"({render(tree[1])}{tree[0]}{render(tree[2])})"
        text = render(self.tree)
        return text if text.startswith("(") else f"({text})"


def arcs(function, pin):
    """Side states of other inputs under which pin switches the output, and the arc's sense."""
    others = [name for name in function.inputs if name != pin]
    states, senses = [], set()
    for number in range(2 ** len(others)):
        state = {name: (number >> index) & 1 for index, name in enumerate(others)}
        low, high = function.value({**state, pin: 0}), function.value({**state, pin: 1})
        if low != high:
            states.append(state)
            senses.add("positive_unate" if high > low else "negative_unate")
    sense = senses.pop() if len(senses) == 1 else "non_unate"
    return states, sense


# TABLES

@dataclass
class Table:
    """A table over input slew (index_1, ns) and output load (index_2, pF)."""

    slews: list
    loads: list
    values: list  # one row a slew

    def at(self, slew, load):
        """Bilinear interpolation inside the grid; a point outside it is refused."""
        row, next_row, s = _bracket(self.slews, slew, "slew")
        column, next_column, c = _bracket(self.loads, load, "load")
        values = self.values
        return ((1 - s) * (1 - c) * values[row][column] + (1 - s) * c * values[row][next_column]
                + s * (1 - c) * values[next_row][column] + s * c * values[next_row][next_column])

    def largest(self):
        return max(max(row) for row in self.values)


def _bracket(index, point, what):
    """The positions either side of a point in an index, and its share of the way between them."""
    if not index[0] <= point <= index[-1]:
        raise LibertyError(f"{what} {point:g} lies outside the table's {index[0]:g} to {index[-1]:g}")
    if len(index) == 1:
        return 0, 0, 0.0
    low = min(bisect.bisect_right(index, point) - 1, len(index) - 2)
    return low, low + 1, (point - index[low]) / (index[low + 1] - index[low])


def nearest(index, point):
    """Position of the index value nearest the point on a log scale."""
    if point <= 0:
        raise LibertyError(f"no index value is nearest {point:g}")
    return min(range(len(index)), key=lambda position: (abs(math.log(index[position] / point)), position))


# WRITER

def number(value):
    if not math.isfinite(value):
        raise LibertyError(f"figure {value} is not finite")
    text = f"{value:.10f}"
    return "0.0000000000" if text == "-0.0000000000" else text


def _index(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def _table(kind, template, table, indent):
    pad = " " * indent
    rows = [f'{pad}    "' + ", ".join(number(value) for value in row) + '"' for row in table.values]
    return [f'{pad}{kind} ("{template}") {{',
            f"{pad}    index_1({_index(table.slews)});",
            f"{pad}    index_2({_index(table.loads)});",
            f"{pad}    values(" + rows[0].lstrip() + (", \\" if len(rows) > 1 else ");"),
            *[row + (", \\" if position < len(rows) - 2 else ");") for position, row in enumerate(rows[1:])],
            f"{pad}}}"]


def template_name(kind, table):
    return f"{kind}_{len(table.slews)}x{len(table.loads)}"


def write_library(name, corner, cells, comment):
    """Text of one library: a corner, with cells as the characteriser gives them."""
    templates = set()
    body = []
    for cell in cells:
        body += ["", *_cell(cell, templates)]
    lines = [
        f'library ("{name}") {{',
        f"    /* {comment} */",
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        '    bus_naming_style : "%s[%d]";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    current_unit : "1mA";',
        '    leakage_power_unit : "1nW";',
        '    pulling_resistance_unit : "1kohm";',
        '    capacitive_load_unit (1.0000000000, "pf");',
        "    default_cell_leakage_power : 0.0000000000;",
        "    default_fanout_load : 1.0000000000;",
        "    default_inout_pin_cap : 0.0000000000;",
        "    default_input_pin_cap : 0.0000000000;",
        "    default_output_pin_cap : 0.0000000000;",
        f"    default_max_transition : {number(max(cell.max_slew for cell in cells))};",
        f'    default_operating_conditions : "{corner.name}";',
        f"    nom_process : 1.0000000000;",
        f"    nom_temperature : {number(corner.temp)};",
        f"    nom_voltage : {number(corner.vdd)};",
        f'    operating_conditions ("{corner.name}") {{',
        f"        process : 1.0000000000;",
        f"        temperature : {number(corner.temp)};",
        f"        voltage : {number(corner.vdd)};",
        '        tree_type : "balanced_tree";',
        "    }",
        *[f'    voltage_map ("{supply}", {number(corner.vdd if supply in ("VPWR", "VPB") else 0.0)});'
          for supply in SUPPLIES],
        "    input_threshold_pct_fall : 50.0000000000;",
        "    input_threshold_pct_rise : 50.0000000000;",
        "    output_threshold_pct_fall : 50.0000000000;",
        "    output_threshold_pct_rise : 50.0000000000;",
        "    slew_lower_threshold_pct_fall : 20.0000000000;",
        "    slew_lower_threshold_pct_rise : 20.0000000000;",
        "    slew_upper_threshold_pct_fall : 80.0000000000;",
        "    slew_upper_threshold_pct_rise : 80.0000000000;",
        "    slew_derate_from_library : 1.0000000000;",
    ]
    for kind, size in sorted(templates):
        rows, columns = size
        group = "lu_table_template" if kind == "delay" else "power_lut_template"
        lines += [f'    {group} ("{kind}_{rows}x{columns}") {{',
                  '        variable_1 : "input_net_transition";' if kind == "delay"
                  else '        variable_1 : "input_transition_time";',
                  '        variable_2 : "total_output_net_capacitance";',
                  f'        index_1 ("{", ".join(str(n + 1) for n in range(rows))}");',
                  f'        index_2 ("{", ".join(str(n + 1) for n in range(columns))}");',
                  "    }"]
    return "\n".join(lines + body + ["}", ""])


def _cell(cell, templates):
    lines = [f'    cell ("{cell.name}") {{', f"        area : {number(cell.area)};"]
    for when, value in cell.leakage:
        lines += ["        leakage_power () {", f"            value : {number(value)};",
                  f'            when : "{when}";', "        }"]
    lines.append(f"        cell_leakage_power : {number(cell.cell_leakage)};")
    for supply, kind in SUPPLIES.items():
        lines += [f'        pg_pin ("{supply}") {{', f'            pg_type : "{kind}";',
                  f'            voltage_name : "{supply}";']
        if supply in BIAS_OF:
            lines.append(f'            related_bias_pin : "{BIAS_OF[supply]}";')
        else:
            lines.append('            physical_connection : "device_layer";')
        lines.append("        }")
    for pin in cell.inputs:
        lines += [f'        pin ("{pin.name}") {{', '            direction : "input";',
                  f"            capacitance : {number(pin.capacitance)};",
                  f"            rise_capacitance : {number(pin.rise_capacitance)};",
                  f"            fall_capacitance : {number(pin.fall_capacitance)};",
                  f"            max_transition : {number(pin.max_transition)};",
                  '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";',
                  "        }"]
    for pin in cell.outputs:
        lines += [f'        pin ("{pin.name}") {{', '            direction : "output";',
                  f'            function : "{pin.function.liberty()}";',
                  f"            max_capacitance : {number(pin.max_capacitance)};",
                  f"            max_transition : {number(pin.max_transition)};",
                  '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";']
        for arc in pin.arcs:
            lines += ["            timing () {", f'                related_pin : "{arc.related_pin}";',
                      f'                timing_sense : "{arc.sense}";', '                timing_type : "combinational";']
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                table = arc.tables[kind]
                templates.add(("delay", (len(table.slews), len(table.loads))))
                lines += _table(kind, template_name("delay", table), table, 16)
            lines.append("            }")
            lines += ["            internal_power () {", f'                related_pin : "{arc.related_pin}";']
            for kind in ("rise_power", "fall_power"):
                table = arc.tables[kind]
                templates.add(("energy", (len(table.slews), len(table.loads))))
                lines += _table(kind, template_name("energy", table), table, 16)
            lines.append("            }")
        lines.append("        }")
    lines.append("    }")
    return lines


# READER

LEXEME = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[A-Za-z0-9_.+\-!&|^\']+|[(){}:;,]', re.DOTALL)


@dataclass
class Group:
    kind: str
    arguments: list
    attributes: dict = field(default_factory=dict)  # simple attributes
    complex: dict = field(default_factory=dict)  # name -> list of argument lists
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.arguments[:1] == [name])]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind} ({name})" if name else kind
            raise LibertyError(f"{self.kind} {' '.join(self.arguments)} has {len(found)} {label} groups, not one")
        return found[0]

    def attribute(self, name):
        if name not in self.attributes:
            raise LibertyError(f"{self.kind} {' '.join(self.arguments)} has no {name}")
        return self.attributes[name]

    def table(self, kind):
        group = self.one(kind)
        try:
            slews = _numbers(group.complex["index_1"][0][0])
            loads = _numbers(group.complex["index_2"][0][0])
            values = [_numbers(row) for row in group.complex["values"][0]]
        except (KeyError, IndexError):
            raise LibertyError(f"table {kind} lacks an index or its values") from None
        if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
            raise LibertyError(f"table {kind} is {len(values)} rows for {len(slews)} slews and {len(loads)} loads")
        return Table(slews, loads, values)


def _numbers(text):
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise LibertyError(f"cannot read numbers from {text!r}") from None


def _unquote(word):
    return word[1:-1] if word.startswith('"') else word


def read_library(text):
    """The library group of a Liberty text; attributes keep their words, unquoted."""
    position, lexemes = 0, []
    while position < len(text):
        match = LEXEME.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"line {line}: cannot read {text[position:position + 20]!r}")
        word = match.group()
        position = match.end()
        if not (word.isspace() or word.startswith("/*") or word == "\\\n"):
            lexemes.append(word)
    (groups, _, _), _ = _statements(lexemes, 0, top=True)
    if len(groups) != 1 or groups[0].kind != "library":
        raise LibertyError("the text holds no single library group")
    return groups[0]


def _statements(lexemes, at, top=False):
    groups, attributes, complex_ = [], {}, {}
    while at < len(lexemes):
        word = lexemes[at]
        if word == "}":
            if top:
                raise LibertyError("a '}' closes nothing")
            return (groups, attributes, complex_), at + 1
        following = lexemes[at + 1] if at + 1 < len(lexemes) else None
        if following == ":":
            end = _expect(lexemes, at + 2, ";")
            if end != at + 3:
                raise LibertyError(f"attribute {word} has {end - at - 2} words before its ';', not one")
            attributes[word] = _unquote(lexemes[at + 2])
            at = end + 1
        elif following == "(":
            close = _expect(lexemes, at + 2, ")")
            arguments = [_unquote(item) for item in lexemes[at + 2:close] if item != ","]
            after = lexemes[close + 1] if close + 1 < len(lexemes) else None
            if after == "{":
                (inner, inner_attributes, inner_complex), at = _statements(lexemes, close + 2)
                groups.append(Group(word, arguments, inner_attributes, inner_complex, inner))
            elif after == ";":
                complex_.setdefault(word, []).append(arguments)
                at = close + 2
            else:
                raise LibertyError(f"{word} (...) is followed by {after!r}")
        else:
            raise LibertyError(f"cannot read a statement at {word!r}")
    if not top:
        raise LibertyError("a group is not closed")
    return (groups, attributes, complex_), at


def _expect(lexemes, at, symbol):
    for position in range(at, len(lexemes)):
        if lexemes[position] == symbol:
            return position
        if lexemes[position] in "{}":
            break
    raise LibertyError(f"no {symbol!r} after {' '.join(lexemes[max(0, at - 2):at + 3])!r}")
