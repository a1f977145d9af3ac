"""The amplifier model at a corner"""

from vilmar import gmid
from vilmar.gmid import TableError
from vilmar.kit import CORNERS
from vilmar.lna import dcplan, passives
from vilmar.lna.dcplan import NMOS, PlanError, Sizes
from vilmar.lna.model import AmplifierModel, SmallSignal


def at_corner(circuit, corner, ibias, tables=gmid.DEFAULT_FOLDER, vdd=None):
    """The small-signal model of a circuit at a corner and IBIAS, and its DC operating point."""
    info = CORNERS[corner]
    point = dcplan.solve(Sizes.from_circuit(circuit), corner, ibias, vdd, tables)
    try:
        table = gmid.load(NMOS, corner, tables)
        mos = {}
        for name in circuit.names("mos"):
            figures = dcplan.small_signal(table, point.devices[name])
            mos[name] = SmallSignal(**figures, temperature=info.temp)
    except (KeyError, TableError) as error:
        raise PlanError(f"no small-signal figures at {corner}: {error}") from None
    resistors = {name: passives.resistance(corner, *_micrometres(circuit, name)) for name in circuit.names("resistor")}
    capacitors = {name: passives.capacitance(corner, *_micrometres(circuit, name))
                  for name in circuit.names("capacitor")}
    model = AmplifierModel(circuit, mos, resistors, capacitors, info.tm2_rsheet, info.temp)
    return model, point


def _micrometres(circuit, name):
    sizes = circuit.element(name).sizes
    return sizes["w"] * 1e6, sizes["l"] * 1e6
