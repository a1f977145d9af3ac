"""Sizes in xschem schematics."""

import bisect
import math
import numbers
import os
import tempfile
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

from vilmar.netlist import NUMBER

BLANK = b" \t\r\n"
SAME_LINE = b" \t\r"
FIELD_END = BLANK + b"{}"
# xschem splits attributes on these, the semicolon included (token.c)
SEPARATORS = b" \t\n;\0"
OPEN, CLOSE, BACKSLASH, QUOTE, EQUALS, RETURN, NEWLINE = b"{}\\\"=\r\n"
HEADERS = "vGKVSE"
SHAPE_FIELDS = {"L": 5, "B": 5, "A": 6, "N": 4}


class SchematicError(ValueError):
    """A schematic that is missing or garbled, or sizes that cannot be written into it."""


@dataclass(frozen=True)
class Attribute:
    """An attribute as xschem reads it, with the byte span [start, end) of its value in the file."""

    key: str
    value: str
    start: int
    end: int


@dataclass
class Instance:
    name: str
    symbol: str
    attributes: dict
    line: int

    def values(self):
        return {key: attribute.value for key, attribute in self.attributes.items()}


@dataclass
class _Block:
    text: bytes
    starts: list
    ends: list
    line: int


class _Reader:
    """xschem's record reader (read_xschem_file in save.c), strict where xschem would guess."""

    def __init__(self, data, source):
        self.data = data
        self.source = source
        self.position = 0
        self.tags = set()
        self.newlines = [index for index, byte in enumerate(data) if byte == NEWLINE]

    def line(self, position=None):
        return bisect.bisect_left(self.newlines, self.position if position is None else position) + 1

    def fail(self, message, position=None):
        raise SchematicError(f"{self.source} line {self.line(position)}: {message}")

    def peek(self):
        return self.data[self.position] if self.position < len(self.data) else None

    def skip(self, characters):
        while self.position < len(self.data) and self.data[self.position] in characters:
            self.position += 1

    def number(self, what):
        self.skip(SAME_LINE)
        start = self.position
        while self.position < len(self.data) and self.data[self.position] not in FIELD_END:
            self.position += 1
        word = self.data[start:self.position]
        try:
            return float(word)
        except ValueError:
            found = repr(word.decode("utf-8", "replace")) if word else "nothing"
            self.fail(f"{what} has {found} where a number belongs", start)

    def block(self, what):
        self.skip(SAME_LINE)
        if self.peek() != OPEN:
            self.fail(f"{what} has no {{...}} block")
        opening = self.position
        self.position += 1
        text = bytearray()
        starts, ends = [], []
        escape = None
        while True:
            byte = self.peek()
            if byte is None:
                self.fail(f"{what} opens a brace that is never closed", opening)

            # drop carriage returns before escapes, as xschem does
            if byte == RETURN:
                self.position += 1
                continue
            if escape is None:
                if byte == CLOSE:
                    self.position += 1
                    return _Block(bytes(text), starts, ends, self.line(opening))
                if byte == BACKSLASH:
                    escape = self.position
                    self.position += 1
                    continue

                # xschem escapes every brace it saves, so a bare one means a lost closing brace
                if byte == OPEN:
                    self.fail(f"{what} holds an unescaped {{, so a closing brace is missing before it")
                starts.append(self.position)
            else:
                starts.append(escape)
                escape = None
            text.append(byte)
            ends.append(self.position + 1)
            self.position += 1

    def end_of_line(self, what):
        self.skip(SAME_LINE)
        if self.peek() not in (None, NEWLINE):
            self.fail(f"unexpected text after {what}")

    def skip_line(self):
        end = self.data.find(b"\n", self.position)
        self.position = len(self.data) if end < 0 else end

    def records(self, instances, embedded=False):
        opening = self.position
        previous = None
        while True:
            self.skip(BLANK)
            start = self.position
            byte = self.peek()
            if byte is None:
                if embedded:
                    self.fail("embedded symbol has no closing ]", opening)
                if "v" not in self.tags:
                    raise SchematicError(f"{self.source}: no xschem version record v {{...}}, so not a schematic")
                return
            tag = chr(byte)
            self.position += 1
            what = f"{tag} record"

            # read one record
            if tag == "]" and embedded:
                self.end_of_line("embedded symbol")
                return
            if tag in "#F":
                self.skip_line()
            elif tag in HEADERS:
                self.block(what)
            elif tag in SHAPE_FIELDS:
                for _ in range(SHAPE_FIELDS[tag]):
                    self.number(what)
                self.block(what)
            elif tag == "P":
                self.number(what)
                points = self.number(what)
                if not points.is_integer() or points < 0:
                    self.fail(f"P record has {points:g} points")
                for _ in range(2 * int(points)):
                    self.number(what)
                self.block(what)
            elif tag == "T":
                self.block(what)
                for _ in range(6):
                    self.number(what)
                self.block(what)
            elif tag == "C":
                self.instance(instances, start)
            elif tag == "[" and previous == "C" and not embedded:
                self.skip_line()
                self.records(None, embedded=True)
            else:
                self.position = start
                self.skip_line()
                text = self.data[start:self.position].decode("utf-8", "replace")
                hint = ", an attribute outside its block, so a brace closes too early" if "=" in text else ""
                self.fail(f"cannot parse {text[:60]!r}{hint}", start)
            previous = tag
            if not embedded:
                self.tags.add(tag)
            if tag != "[":
                self.end_of_line(what)

    def instance(self, instances, start):
        line = self.line(start)
        symbol = self.block(f"instance at line {line}")
        for _ in range(4):
            self.number(f"instance at line {line}")
        self.skip(SAME_LINE)
        if self.peek() != OPEN:
            self.fail(f"instance of {_text(symbol.text)} has no attribute block on its line", start)
        block = self.block(f"instance of {_text(symbol.text)}")
        if instances is None:
            return
        attributes = _attributes(block, self.source)
        name = _plain(attributes["name"].value) if "name" in attributes else ""
        instances.append(Instance(name, _text(symbol.text), attributes, line))


def _text(data):
    return data.decode("utf-8", "surrogateescape")


def _plain(value):
    """A value as xschem hands it to the netlist, unescaped quotes and backslashes dropped."""
    kept = []
    escape = False
    for character in value:
        if not escape and character in '\\"':
            escape = character == "\\"
            continue
        kept.append(character)
        escape = False
    return "".join(kept)


def _attributes(block, source):
    """The key=value pairs of an attribute block, read with the states of xschem's get_tok_value."""
    text = block.text + b"\0"
    attributes = {}

    # record a key, with an empty span where a key has no value
    def add(key, start, end, span):
        name = _text(key)
        if name not in attributes:
            attributes[name] = Attribute(name, _text(text[start:end]), *span)
        elif start < end or attributes[name].value:
            raise SchematicError(f"{source} line {block.line}: attribute {name} is given twice on one instance")

    state = "begin"
    quote = escape = False
    key_start = key_end = value_start = 0
    for index, byte in enumerate(text):
        space = byte in SEPARATORS
        if state in ("begin", "after key") and not space and byte != EQUALS:
            if state == "after key":
                add(text[key_start:key_end], 0, 0, (block.ends[key_end - 1],) * 2)
            state = "key"
            key_start = index
        elif state == "key" and space and not quote and not escape:
            state = "after key"
            key_end = index
        elif state in ("key", "after key") and byte == EQUALS:
            if state == "key":
                key_end = index
            state = "equals"
        elif state == "equals" and not space:
            state = "value"
            value_start = index
        elif state == "value" and space and not quote and not escape:
            state = "begin"
            add(text[key_start:key_end], value_start, index, (block.starts[value_start], block.ends[index - 1]))
        if byte == QUOTE and not escape:
            quote = not quote
        escape = byte == BACKSLASH and not escape
    if state == "value":
        raise SchematicError(f"{source} line {block.line}: the value of attribute {_text(text[key_start:key_end])} "
                             f"never ends (an unclosed double quote or a trailing backslash)")
    if state in ("after key", "equals"):
        add(text[key_start:key_end], 0, 0, (block.ends[-1],) * 2)
    return attributes


def _bytes(text):
    return text.encode("utf-8", "surrogateescape") if isinstance(text, str) else bytes(text)


def parse(text, source="<text>"):
    """Every instance of a schematic given as its text (str or bytes), spans in bytes of its UTF-8 form."""
    instances = []
    _Reader(_bytes(text), source).records(instances)

    # check names as SPICE does, without case
    seen = {}
    for instance in instances:
        if not instance.name:
            continue
        other = seen.setdefault(instance.name.lower(), instance)
        if other is not instance:
            names = (f"both named {other.name}" if other.name == instance.name
                     else f"named {other.name} and {instance.name}, one name to SPICE")
            raise SchematicError(f"{source}: instances at lines {other.line} and {instance.line} are {names}")
    return instances


def read_instances(path):
    """Every instance of the schematic at PATH."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise SchematicError(f"cannot read schematic {path}: {error.strerror}") from None
    return parse(data, str(path))


def spice_text(value):
    """A size as SPICE text, from a string such as 5u or from a Python number."""
    if isinstance(value, bool):
        text = None
    elif isinstance(value, numbers.Integral):
        text = str(int(value))
    elif isinstance(value, numbers.Real):
        text = f"{float(value):.6g}" if math.isfinite(value) else None
    elif isinstance(value, str):
        text = value
    else:
        text = None
    if text is None or not NUMBER.fullmatch(text):
        raise SchematicError(f"new value {value!r} is not a SPICE number")
    return text


def _edits(instances, sizes, source):
    if not isinstance(sizes, Mapping):
        raise SchematicError(f"{source}: sizes must map instance names to attributes, not {type(sizes).__name__}")
    named = {instance.name: instance for instance in instances if instance.name}

    # collect every wrong request into one error
    problems = []
    edits = []
    for name, wanted in sizes.items():
        instance = named.get(name)
        if instance is None:
            near = [other for other in named if other.lower() == str(name).lower()]
            hint = f" (it has {near[0]})" if near else ""
            problems.append(f"instance {name}: not in the schematic{hint}")
            continue
        if not isinstance(wanted, Mapping):
            problems.append(f"instance {name}: sizes must map attribute names to values, not {type(wanted).__name__}")
            continue
        for key, value in wanted.items():
            where = f"instance {name}, attribute {key}"
            attribute = instance.attributes.get(key)
            if attribute is None:
                problems.append(f"{where}: no such attribute on line {instance.line}")
                continue
            if not NUMBER.fullmatch(attribute.value):
                problems.append(f"{where}: current value {attribute.value!r} is not a SPICE number")
                continue
            try:
                text = spice_text(value)
            except SchematicError as error:
                problems.append(f"{where}: {error}")
                continue
            edits.append((attribute.start, attribute.end, text.encode()))
    if problems:
        raise SchematicError("\n".join(f"{source}: {problem}" for problem in problems))
    return sorted(edits)


def render(text, sizes, source="<text>"):
    """TEXT (str or bytes) with the SIZES written in, as the same type, for sizes like {"M1": {"w": "5u"}}."""
    data = _bytes(text)
    edits = _edits(parse(data, source), sizes, source)

    # splice from the end to keep the earlier spans in place
    new = bytearray(data)
    for start, end, value in reversed(edits):
        new[start:end] = value
    new = bytes(new)

    # read the result back before anyone writes it
    written = {(instance.name, key): attribute.value
               for instance in parse(new, source) for key, attribute in instance.attributes.items()}
    for name, wanted in sizes.items():
        for key, value in wanted.items():
            if written.get((name, key)) != spice_text(value):
                raise SchematicError(f"{source}: instance {name}, attribute {key}: reads back as "
                                     f"{written.get((name, key))!r} after writing {spice_text(value)!r}")
    return _text(new) if isinstance(text, str) else new


def write_sizes(path, sizes):
    """Write SIZES into the schematic at PATH in place, and say whether its text changed."""
    path = Path(path)
    try:
        old = path.read_bytes()
    except OSError as error:
        raise SchematicError(f"cannot read schematic {path}: {error.strerror}") from None
    new = render(old, sizes, str(path))
    if new == old:
        return False

    # write beside the file and rename it over the original
    target = path.resolve()
    handle, temporary = tempfile.mkstemp(prefix=f".{target.name}.", suffix=".tmp", dir=target.parent)
    try:
        with os.fdopen(handle, "wb") as stream:
            stream.write(new)
            stream.flush()
            os.fsync(stream.fileno())
        os.chmod(temporary, target.stat().st_mode & 0o7777)

        # refuse to replace a save made meanwhile, because the schematic is drawn by hand at the same time
        if target.read_bytes() != old:
            raise SchematicError(f"{path} changed while the sizes were being written, so nothing was written")
        os.replace(temporary, target)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return True
