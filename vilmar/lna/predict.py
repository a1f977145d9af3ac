"""The amplifier model at a corner"""

from vilmar import gmid
from vilmar.gmid import TableError
from vilmar.kit import CORNERS
from vilmar.lna import dcplan, distortion, passives
from vilmar.lna.dcplan import NMOS, PlanError, Sizes
from vilmar.lna.model import AmplifierModel, SmallSignal


def at_corner(circuit, corner, ibias, tables=gmid.DEFAULT_FOLDER, vdd=None):
    """The small-signal model of a circuit at a corner and IBIAS, and its DC operating point."""
    point = dcplan.solve(Sizes.from_circuit(circuit), corner, ibias, vdd, tables)
    return model_at(circuit, corner, point.devices, tables), point


def model_at(circuit, corner, devices, tables=gmid.DEFAULT_FOLDER):
    """The small-signal model of a circuit at a corner with its MOS at the operating points of devices."""
    info = CORNERS[corner]
    try:
        table = gmid.load(NMOS, corner, tables)
        mos = {}
        for name in circuit.names("mos"):
            figures = dcplan.small_signal(table, devices[name])
            mos[name] = SmallSignal(**figures, temperature=info.temp)
    except (KeyError, TableError) as error:
        raise PlanError(f"no small-signal figures at {corner}: {error}") from None
    resistors = {name: passives.resistance(corner, *_micrometres(circuit, name)) for name in circuit.names("resistor")}
    capacitors = {name: passives.capacitance(corner, *_micrometres(circuit, name))
                  for name in circuit.names("capacitor")}
    return AmplifierModel(circuit, mos, resistors, capacitors, info.tm2_rsheet, info.temp)


def nonlinear_at(circuit, corner, devices, tables=gmid.DEFAULT_FOLDER):
    """The Taylor series of every MOS of a circuit at a corner, at the operating points of devices."""
    try:
        table = gmid.load(NMOS, corner, tables)
        return {name: dcplan.nonlinear(table, devices[name]) for name in circuit.names("mos")}
    except (KeyError, TableError) as error:
        raise PlanError(f"no Taylor series at {corner}: {error}") from None


def two_tone(circuit, corner, ibias, tables=gmid.DEFAULT_FOLDER, vdd=None):
    """The two-tone intercept of a circuit at a corner and IBIAS, with its model and DC operating point."""
    model, point = at_corner(circuit, corner, ibias, tables, vdd)
    estimate = distortion.intercept(model, nonlinear_at(circuit, corner, point.devices, tables))
    return estimate, model, point


def _micrometres(circuit, name):
    sizes = circuit.element(name).sizes
    return sizes["w"] * 1e6, sizes["l"] * 1e6
