"""Reading the netlists that xschem writes."""

import re
from dataclasses import dataclass, field
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


class NetlistError(ValueError):
    """A netlist that is missing, garbled or lacks what is asked for."""


def spice_number(text):
    """A SPICE number such as 300u or 1.5meg, as a float."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"{text!r} is not a SPICE number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIXES.get(suffix, 1.0)


class Joined:
    """Names joined into classes, each class found by its root name."""

    def __init__(self):
        self.parent = {}

    def find(self, name):
        self.parent.setdefault(name, name)
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def join(self, name, into):
        """Put the class of name under the root of into's class."""
        self.parent[self.find(name)] = self.find(into)

    def names(self):
        return list(self.parent)


@dataclass
class Instance:
    name: str
    nets: list
    model: str
    params: dict = field(default_factory=dict)

    def number(self, key):
        try:
            return spice_number(self.params[key])
        except KeyError:
            raise NetlistError(f"instance {self.name} has no parameter {key}") from None


@dataclass
class Subckt:
    name: str
    ports: list
    instances: dict

    def instance(self, name):
        """An instance by its schematic name, with or without the netlister's prefix."""
        for key in (name, *(prefix + name for prefix in "XMRCL")):
            for candidate, instance in self.instances.items():
                if candidate.upper() == key.upper():
                    return instance
        raise NetlistError(f"subcircuit {self.name} has no instance {name}")


# Magic ends some lines with an inline comment ($ **FLOATING). The LVS form's $SUB= and $[model]
# are no comments, because no blank follows their dollar.
INLINE_COMMENT = re.compile(r"(^|\s)\$(\s.*)?$")


def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = INLINE_COMMENT.sub("", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("a continuation line opens the netlist")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def _lvs_resistor(path, line, words, models, params):
    """A resistor in the LVS form that xschem writes for the kit's symbols (R n1 n2 value $SUB=bulk $[model])."""
    if len(models) != 1 or len(words) < 4 or not words[0].upper().startswith("R"):
        raise NetlistError(f"{path}: cannot read instance line {line!r}")
    nets = words[1:3]
    if any("=" in net or net.startswith("$") for net in nets):
        raise NetlistError(f"{path}: resistor line {line!r} has no two nets")
    if "$SUB" in params:
        nets.append(params.pop("$SUB"))
    return Instance(words[0], nets, models[0], params)


def read_subckt(path, name):
    """The subcircuit NAME of a SPICE netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}") from None
    current = None
    # instance names seen, so that an R-extracted netlist's many lines read in linear time
    seen = set()
    for line in _lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            if current is not None:
                raise NetlistError(f"{path}: subcircuit {current.name} has no .ends before .subckt {words[1]}")
            if words[1].lower() == name.lower():
                current = Subckt(words[1], [w for w in words[2:] if "=" not in w], {})
            continue
        if keyword == ".ends":
            if current is not None:
                return current
            continue
        if current is None or keyword.startswith("."):
            continue
        if words[0].upper() in seen:
            raise NetlistError(f"{path}: subcircuit {current.name} holds two instances named {words[0]}")
        seen.add(words[0].upper())
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        models = [w[2:-1] for w in words[1:] if w.startswith("$[") and w.endswith("]")]
        if models:
            current.instances[words[0]] = _lvs_resistor(path, line, words, models, params)
            continue
        positional = [w for w in words[1:] if "=" not in w]
        if not positional:
            raise NetlistError(f"{path}: instance line {line!r} has no nets")
        current.instances[words[0]] = Instance(words[0], positional[:-1], positional[-1], params)
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {name} has no .ends")
    raise NetlistError(f"{path} has no subcircuit {name}")
