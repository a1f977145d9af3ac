"""ngspice ASCII raw files"""

from dataclasses import dataclass, field
from pathlib import Path


class RawError(ValueError):
    """A raw file is missing, cut short or not in the ASCII form ngspice writes."""


@dataclass
class Plot:
    name: str
    complex: bool
    points: int
    vectors: dict = field(default_factory=dict)
    # the type ngspice gave each vector (voltage, current, ...), by lower-case name
    kinds: dict = field(default_factory=dict)

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise RawError(f"plot '{self.name}' has no vector {name}") from None


def _number(text, complex_values, where):
    try:
        if complex_values:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawError(f"{where}: '{text}' is not a number") from None


def _header(lines, position, key, where):
    if position >= len(lines) or not lines[position].startswith(key + ":"):
        found = lines[position] if position < len(lines) else "the end of the file"
        raise RawError(f"{where}: expected '{key}:' but found {found!r}")
    return lines[position][len(key) + 1:].strip()


def parse(text, where="raw file"):
    """Every plot of an ASCII raw file, in the order written."""
    lines = text.splitlines()
    plots = []
    position = 0
    while position < len(lines):
        if not lines[position].strip():
            position += 1
            continue
        _header(lines, position, "Title", where)
        heading = {}
        position += 1
        while position < len(lines) and not lines[position].startswith("Variables:"):
            key, colon, value = lines[position].partition(":")
            if not colon:
                raise RawError(f"{where}: garbled heading line {lines[position]!r}")
            heading[key.strip()] = value.strip()
            position += 1
        missing = [key for key in ("Plotname", "Flags", "No. Variables", "No. Points") if key not in heading]
        if missing:
            raise RawError(f"{where}: a plot's heading has no {', '.join(missing)}")
        name = heading["Plotname"]
        flags = heading["Flags"]
        try:
            count = int(heading["No. Variables"])
            points = int(heading["No. Points"])
        except ValueError:
            raise RawError(f"{where}: plot '{name}' has a garbled variable or point count") from None
        _header(lines, position, "Variables", where)
        names = []
        kinds = {}
        for index in range(count):
            fields = lines[position + 1 + index].split() if position + 1 + index < len(lines) else []
            if len(fields) < 3 or fields[0] != str(index):
                raise RawError(f"{where}: plot '{name}' lists variable {index} wrongly")
            names.append(fields[1].lower())
            kinds[fields[1].lower()] = fields[2].lower()
        position += 1 + count
        _header(lines, position, "Values", where)
        position += 1
        complex_values = "complex" in flags
        columns = {variable: [] for variable in names}
        for point in range(points):
            # ngspice puts a blank line between points
            while position < len(lines) and not lines[position].strip():
                position += 1
            for index, variable in enumerate(names):
                if position >= len(lines):
                    raise RawError(f"{where}: plot '{name}' ends before point {point}")
                fields = lines[position].split()
                if index == 0:
                    if len(fields) != 2 or fields[0] != str(point):
                        raise RawError(f"{where}: plot '{name}' point {point} is garbled")
                    value = fields[1]
                else:
                    if len(fields) != 1:
                        raise RawError(f"{where}: plot '{name}' point {point} is garbled")
                    value = fields[0]
                columns[variable].append(_number(value, complex_values, f"{where}: plot '{name}'"))
                position += 1
        plots.append(Plot(name, complex_values, points, columns, kinds))
    if not plots:
        raise RawError(f"{where}: holds no plot")
    return plots


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error.strerror}") from None
    return parse(text, str(path))
