"""Rule values and layers from the kit."""

import json
import math
import xml.etree.ElementTree as ElementTree

from vilmar.kit import Kit, KitError


class LayoutError(ValueError):
    """A size or shape that the kit cannot draw."""


class Tech:
    """Design-rule values from the kit's tech JSON and layers from its layer properties."""

    dbu = 0.001

    def __init__(self, kit=None):
        self.kit = kit if kit is not None else Kit()
        try:
            data = json.loads(self.kit.tech_json.read_text())
            self.params = data["techParams"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise KitError(f"cannot read {self.kit.tech_json}: {error}") from None
        self.layers = self._read_layers(self.kit.layer_properties)
        self.grid = self.rule("grid")

    @staticmethod
    def _read_layers(path):
        try:
            root = ElementTree.parse(path).getroot()
        except ElementTree.ParseError as error:
            raise KitError(f"cannot read {path}: {error}") from None
        layers = {}
        for properties in root.iter("properties"):
            name = properties.findtext("name")
            source = properties.findtext("source")
            if not name or not source or "/" not in source:
                continue
            layer, datatype = source.split("@")[0].split("/")
            layers[name.strip()] = (int(layer), int(datatype))
        return layers

    def rule(self, name):
        """One rule value in um, as the kit's tech JSON gives it."""
        try:
            value = self.params[name]
        except KeyError:
            raise KitError(f"the kit's tech JSON has no rule {name}") from None
        if isinstance(value, str):
            value = value.strip()
            scale = {"u": 1.0, "n": 1e-3, "m": 1e3}.get(value[-1:], None)
            try:
                value = float(value[:-1]) * scale if scale else float(value)
            except ValueError:
                raise KitError(f"rule {name} = {self.params[name]!r} is not a number") from None
        return float(value)

    def layer(self, name):
        """The (layer, datatype) pair of a layer such as 'Metal1.drawing'."""
        if "." not in name:
            name += ".drawing"
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"the kit's layer properties have no layer {name}") from None

    def to_dbu(self, value):
        return int(round(value / self.dbu))

    def on_grid(self, value):
        steps = value / self.grid
        return abs(steps - round(steps)) < 1e-6

    def snap_up(self, value):
        return math.ceil(value / self.grid - 1e-6) * self.grid

    def snap_down(self, value):
        return math.floor(value / self.grid + 1e-6) * self.grid

    def check_grid(self, what, value):
        if not self.on_grid(value):
            raise LayoutError(f"{what} = {value:g} um is off the {self.grid:g} um grid")
