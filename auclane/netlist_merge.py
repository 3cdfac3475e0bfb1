# ---------------------------------------------------------------------------
# netlist_merge.py   Parallel MOS fingers of an extracted netlist merged
# ---------------------------------------------------------------------------
import re
from dataclasses import dataclass

KIT_MOS = frozenset({"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"})
SUMMED = ("w", "ng", "as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}

# Fewest tokens after the name (nodes, model or value) for each element letter
ELEMENT_MINIMUM = {
    "c": 3, "d": 3, "e": 3, "f": 3, "g": 3, "h": 3, "i": 3, "k": 3,
    "l": 3, "m": 5, "q": 4, "r": 3, "v": 3, "x": 2,
}
WITH_VALUE = frozenset("clr")

SCALE = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
UNITS = frozenset({"", "m", "s", "f", "h", "v", "a", "ohm", "hz"})
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?([a-z]*)$")
PARAMETER = re.compile(r"^([a-z_][a-z0-9_]*)=(\S+)$")
PREFIXES = ((1e12, "t"), (1e9, "g"), (1e6, "meg"), (1e3, "k"), (1.0, ""),
            (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"))
DIGITS = 9


class NetlistError(ValueError):
    pass


# ---- numbers ---------------------------------------------------------------
def parse_value(text):
    """A SPICE number with an optional scale factor and unit (1u, 0.34p, 3.6e-13, 10pF)."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    mantissa, scale, unit = match.groups()
    if unit not in UNITS:
        raise NetlistError(f"not a number: {text!r}")
    return float(mantissa) * SCALE.get(scale or "", 1.0)


def format_value(value):
    if value == 0:
        return "0"
    magnitude = abs(value)
    for factor, suffix in PREFIXES:
        if magnitude >= factor * (1 - 1e-12):
            return f"{value / factor:.{DIGITS}g}{suffix}"
    return f"{value:.{DIGITS}g}"


def rounded(value):
    return float(f"{value:.{DIGITS}g}")


# ---- lines -----------------------------------------------------------------
@dataclass
class Line:
    number: int
    text: str
    raw: list


def logical_lines(text):
    """Join continuation lines, keeping the raw lines of every logical line."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines or lines[-1].text.startswith("*") or not lines[-1].text:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1].text += " " + stripped[1:].strip()
            lines[-1].raw.append(raw)
        else:
            lines.append(Line(number, stripped, [raw]))
    return lines


def split_element(text):
    """Positional tokens and parameters of one element line, comments removed."""
    body = re.split(r"\s[$;]", " " + text)[0].strip()
    body = re.sub(r"\s*=\s*", "=", body)
    tokens = body.split()
    positional, parameters = [], {}
    for token in tokens:
        if "=" in token:
            match = PARAMETER.match(token.lower())
            if not match or "=" in match.group(2):
                raise NetlistError(f"bad parameter {token!r}")
            name = match.group(1)
            if name in parameters:
                raise NetlistError(f"parameter {name} given twice")
            parameters[name] = token.split("=", 1)[1]
        elif parameters:
            raise NetlistError(f"{token!r} follows the parameters")
        else:
            positional.append(token)
    return positional, parameters


# ---- devices ---------------------------------------------------------------
@dataclass
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: dict
    line: Line

    @property
    def shorted(self):
        return len({node.lower() for node in (self.drain, self.gate, self.source, self.bulk)}) == 1

    def value(self, name):
        if name == "ng" and name not in self.parameters:
            return 1.0
        return parse_value(self.parameters[name])

    def key(self, scope):
        others = []
        for name, text in sorted(self.parameters.items()):
            if name in SUMMED:
                continue
            try:
                others.append((name, rounded(parse_value(text))))
            except NetlistError:
                others.append((name, text.lower()))
        summed = frozenset(name for name in self.parameters if name in SUMMED)
        ends = frozenset((self.drain.lower(), self.source.lower()))
        return (scope, self.model.lower(), self.gate.lower(), self.bulk.lower(), ends,
                tuple(others), summed)


def parse_element(line):
    """The line's Mos for a kit MOS, None for any other valid element; raises otherwise."""
    letter = line.text[0].lower()
    if letter not in ELEMENT_MINIMUM:
        raise NetlistError(f"line {line.number}: unknown element {line.text.split()[0]!r}")
    try:
        positional, parameters = split_element(line.text)
    except NetlistError as error:
        raise NetlistError(f"line {line.number}: {error}") from None
    if len(positional) - 1 < ELEMENT_MINIMUM[letter]:
        raise NetlistError(f"line {line.number}: too few nodes or values in {line.text!r}")

    # Two-node elements with a plain value
    if letter in WITH_VALUE:
        value = positional[3]
        if value[0].isdigit() or value[0] in ".+-":
            try:
                parse_value(value)
            except NetlistError as error:
                raise NetlistError(f"line {line.number}: {error}") from None
        return None

    if letter != "x" or positional[-1].lower() not in KIT_MOS:
        return None

    # Kit MOS
    if len(positional) != 6:
        raise NetlistError(f"line {line.number}: a MOS needs four nodes, in {line.text!r}")
    name, drain, gate, source, bulk, model = positional
    for required in ("w", "l"):
        if required not in parameters:
            raise NetlistError(f"line {line.number}: MOS {name} has no {required}")
    mos = Mos(name, drain, gate, source, bulk, model, parameters, line)
    try:
        for summed in SUMMED:
            if summed in parameters:
                mos.value(summed)
        parse_value(parameters["l"])
    except NetlistError as error:
        raise NetlistError(f"line {line.number}: {error}") from None
    return mos


def group_totals(group):
    """w, ng and the junction figures of a group summed, in the first finger's orientation."""
    first = group[0]
    totals = dict.fromkeys(SUMMED, 0.0)
    for finger in group:
        swapped = finger.drain.lower() != first.drain.lower()
        for name in SUMMED:
            if name in finger.parameters or name == "ng":
                target = SWAPPED.get(name, name) if swapped else name
                totals[target] += finger.value(name)
    return totals


def copies_line(group):
    """One finger with m copies: the first finger's w and ng, the group's mean junctions.

    The kit's model gives a device of several fingers (ng) less gate capacitance than the
    same fingers apart, so a group whose capacitance reaches a delay is written this way.
    """
    first = group[0]
    if "m" in first.parameters:
        raise NetlistError(f"{first.name} already has m, so its group can't be written as copies")
    for name in ("w", "ng"):
        if len({rounded(finger.value(name)) for finger in group}) != 1:
            raise NetlistError(f"the fingers parallel to {first.name} differ in {name}")
    totals = group_totals(group)
    parameters = []
    for name, text in first.parameters.items():
        if name in ("as", "ad", "ps", "pd"):
            parameters.append(f"{name}={format_value(totals[name] / len(group))}")
        else:
            parameters.append(f"{name}={text}")
    parameters.append(f"m={len(group)}")
    nodes = [first.name, first.drain, first.gate, first.source, first.bulk, first.model]
    return " ".join(nodes + parameters)


def merged_line(group):
    """One instance line for a group of parallel fingers, in the first finger's orientation."""
    first = group[0]
    totals = group_totals(group)

    parameters = []
    for name, text in first.parameters.items():
        if name in SUMMED:
            parameters.append(f"{name}={format_value(totals[name])}")
        else:
            parameters.append(f"{name}={text}")
        if name == "w" and "ng" not in first.parameters:
            parameters.append(f"ng={format_value(totals['ng'])}")
    nodes = [first.name, first.drain, first.gate, first.source, first.bulk, first.model]
    return " ".join(nodes + parameters)


# ---- netlist ---------------------------------------------------------------
@dataclass
class MergeResult:
    text: str
    mos_in: int
    mos_out: int
    dummies: int
    others: int

    def summary(self):
        return (f"{self.mos_in} MOS in, {self.mos_out} out, {self.dummies} shorted dummies "
                f"dropped, {self.others} other elements kept")


def merge_netlist(text, source, generator, copies=False):
    """Merge the parallel MOS fingers of a flat netlist and drop its shorted dummies.

    source and generator name the input file and the script in the header comments. With
    copies, each group becomes one finger with m copies instead of one device of summed w
    and ng.
    """
    lines = logical_lines(text)
    scope = None
    entries = []
    groups = {}
    mos_in = dummies = others = 0

    for line in lines:
        head = line.text[:1]
        if not line.text or head == "*":
            entries.append(line)
            continue
        if head == ".":
            words = line.text.lower().split()
            if words[0] == ".subckt":
                if scope is not None or len(words) < 2:
                    raise NetlistError(f"line {line.number}: a .subckt inside another or with no name")
                scope = words[1]
            elif words[0] == ".ends":
                scope = None
            entries.append(line)
            continue

        mos = parse_element(line)
        if mos is None:
            others += 1
            entries.append(line)
            continue
        mos_in += 1
        if mos.shorted:
            dummies += 1
            continue
        key = mos.key(scope)
        if key in groups:
            groups[key].append(mos)
        else:
            groups[key] = [mos]
            entries.append(groups[key])

    body = []
    for entry in entries:
        if isinstance(entry, Line):
            body.extend(entry.raw)
        elif len(entry) == 1:
            body.extend(entry[0].line.raw)
        else:
            body.append(copies_line(entry) if copies else merged_line(entry))

    result = MergeResult("", mos_in, len(groups), dummies, others)
    form = "one finger with m copies" if copies else "w and ng summed"
    header = [
        f"* Generated by {generator} from {source}. Do not edit.",
        f"* Parallel MOS fingers merged ({form}): {result.summary()}.",
    ]
    result.text = "\n".join(header + body) + "\n"
    return result
