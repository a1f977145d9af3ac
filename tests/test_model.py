"""Small-signal model of the LNA"""

import math
import time
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

from vilmar import raw
from vilmar.bench import DECKS, run_bench
from vilmar.lna.model import NOISE_SWEEP, SP_SWEEP, AmplifierModel, Circuit, ModelError, SmallSignal
from vilmar.measure import noise as noise_measure
from vilmar.measure import sparams

CASES = Path("tests/cases")
DEVICES = CASES / "model_devices.sp"
LADDER = CASES / "model_ladder.spice"
STAGE = CASES / "model_stage.spice"
STAGE_LVS = CASES / "model_stage_lvs.spice"
COMMON_SOURCE = CASES / "model_common_source.spice"
LIBRARY = Path("models/inductor2.lib")
BUILT = Path("build/lna/lna.spice")
SUPPLY = {"vdd": 1.2, "ibias": 1e-4}

# stand-in values a metre of width, or a square of rppd and cmim, shared by model_devices.sp and the model
STAND_IN = {"gm_w": 350.0, "gmb_w": 50.0, "gds_w": 30.0, "cgs_w": 1.0e-9, "cgd_w": 0.35e-9, "cgb_w": 0.02e-9,
            "cdb_w": 0.4e-9, "csb_w": 0.3e-9, "gamma": 1.2, "rsq": 260.0, "carea": 1.5e-3}
CAPACITANCES = ("cgs", "cgd", "cgb", "cdb", "csb")

DB_TOLERANCE = 0.1
DEGREE_TOLERANCE = 1.0
MU_TOLERANCE = 0.001
PARAMETERS = {"S11": (0, 0), "S21": (1, 0), "S12": (0, 1), "S22": (1, 1)}


def stand_in_values(circuit, celsius, values=STAND_IN):
    """The element values of model_devices.sp for every device of a circuit."""
    mos = {}
    for name in circuit.names("mos"):
        width = circuit.element(name).sizes["w"]
        record = {key: values[f"{key}_w"] * width for key in ("gm", "gmb", "gds", *CAPACITANCES)}
        mos[name] = SmallSignal(**record, gamma=values["gamma"], temperature=celsius)
    resistors = {name: values["rsq"] * circuit.element(name).sizes["l"] / circuit.element(name).sizes["w"]
                 for name in circuit.names("resistor")}
    capacitors = {name: values["carea"] * circuit.element(name).sizes["l"] * circuit.element(name).sizes["w"]
                  for name in circuit.names("capacitor")}
    return mos, resistors, capacitors


def stand_in_model(circuit, celsius, rsheet):
    return AmplifierModel(circuit, *stand_in_values(circuit, celsius), rsheet=rsheet, temperature=celsius)


def simulate(folder, netlist, celsius, rsheet):
    """Run the sp and noise benches on a netlist with the stand-ins; return what they printed and wrote."""
    includes = [DEVICES, netlist, LIBRARY]
    params = dict(SUPPLY, tm2_rsheet=rsheet, **STAND_IN)
    printed = run_bench("sp", folder / "sp", includes=includes, params=params, temp=celsius)
    printed.update(run_bench("noise", folder / "noise", includes=includes, params=params, temp=celsius))
    frequencies, s = sparams.read(folder / "sp" / "sparams.s2p")
    _, noise_frequencies, densities = noise_measure.read(folder / "noise" / "noise.raw")
    spectrum = raw.read(folder / "noise" / "noise.raw")[1]
    return {"printed": printed, "f": frequencies, "s": s, "noise_f": noise_frequencies, "densities": densities,
            "spectrum": spectrum}


def compare_s(model, run, names=("S11", "S21", "S12", "S22")):
    """Largest dB and degree differences of each parameter against ngspice, checked and printed."""
    got = model.s_parameters(run["f"])
    for name in names:
        row, column = PARAMETERS[name]
        decibels = np.abs(sparams.decibels(got[:, row, column]) - sparams.decibels(run["s"][:, row, column]))
        degrees = np.abs(np.degrees(np.angle(got[:, row, column] / run["s"][:, row, column])))
        span = np.ptp(sparams.decibels(run["s"][:, row, column]))
        print(f"  {name}: largest difference {decibels.max():.2e} dB and {degrees.max():.2e} degrees "
              f"over {run['f'].size} points, a {span:.1f} dB swing")
        assert decibels.max() < DB_TOLERANCE
        assert degrees.max() < DEGREE_TOLERANCE


def compare_nf(model, run):
    total, source, load = run["densities"]
    expected = 10 * np.log10(noise_measure.noise_factor(total, source, load, model.kelvin))
    got = model.noise_figure_db(run["noise_f"])
    print(f"  NF: largest difference {np.abs(got - expected).max():.2e} dB over {expected.size} points, "
          f"ngspice {expected.min():.3f} to {expected.max():.3f} dB")
    assert np.abs(got - expected).max() < DB_TOLERANCE
    return expected


def compare_figures(model, printed):
    for name, value in model.figures().items():
        tolerance = MU_TOLERANCE if name == "mu_min" else DB_TOLERANCE
        print(f"  {name} = {value:.6f}, the bench prints {printed[name]:.6f}")
        assert value == pytest.approx(printed[name], abs=tolerance)


def ngspice_part(spectrum, element):
    """Output noise density of one element of the block, its internal resistors summed."""
    prefix = f"onoise_r.xdut.x{element.lower()}."
    names = [name for name in spectrum.vectors
             if name.startswith(prefix) and not name.endswith(("_1overf", "_thermal"))]
    assert names, f"ngspice lists no noise of {element}"
    return sum(np.asarray(spectrum[name]) ** 2 for name in names)


# ladder of passives

@pytest.mark.parametrize("celsius, rsheet", [(85, 0.015), (-40, 0.007)])
def test_ladder_against_ngspice(tmp_path, celsius, rsheet):
    print(f"RLC ladder at {celsius} C and {rsheet} ohm/sq: model against ngspice .sp and .noise")
    model = stand_in_model(Circuit.from_netlist(LADDER), celsius, rsheet)
    run = simulate(tmp_path, LADDER, celsius, rsheet)
    compare_s(model, run)
    nf = compare_nf(model, run)
    assert nf.max() > 1
    compare_figures(model, run["printed"])


def test_spiral_options_against_ngspice(tmp_path):
    print("the ladder with L1 at shunt=0 and L2 on another substrate: model against ngspice .sp and .noise")
    netlist = tmp_path / "ladder.spice"
    netlist.write_text(LADDER.read_text().replace("nr_r=2 m=1", "nr_r=2 shunt=0 m=1")
                       .replace("nr_r=3 m=1", "nr_r=3 rho_sub=0.05 h_sub=100e-6 rho_epi=0.5 h_epi=2e-6 m=1"))
    circuit = Circuit.from_netlist(netlist)
    print(f"  L1 {circuit.element('L1').options}, L2 {circuit.element('L2').options}")
    model = stand_in_model(circuit, 27, 0.011)
    assert not model.spirals["L1"].shunt
    assert model.spirals["L2"].substrate_depth == pytest.approx(100)
    run = simulate(tmp_path, netlist, 27, 0.011)
    compare_s(model, run)
    compare_nf(model, run)


# one-transistor stage

@pytest.fixture(scope="module")
def stage_run(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("stage"), STAGE, 27, 0.011)


@pytest.fixture(scope="module")
def stage_model():
    return stand_in_model(Circuit.from_netlist(STAGE), 27, 0.011)


def test_stage_s_parameters_against_ngspice(stage_run, stage_model):
    print("common-source stage of linear elements: model S-parameters against ngspice .sp from 0.1 to 20 GHz")
    compare_s(stage_model, stage_run)


def test_stage_noise_against_ngspice(stage_run, stage_model):
    print("common-source stage: each element's output noise and NF against ngspice .noise from 2 to 6 GHz")
    got = stage_model.output_noise(stage_run["noise_f"])
    total, source, load = stage_run["densities"]
    for name, model_part, expected in (("total", got.total, total), ("Rsrc", got.source, source),
                                       ("Rload", got.load, load)):
        error = np.abs(model_part / expected - 1).max()
        print(f"  {name}: largest relative difference {error:.2e}")
        assert error < 1e-3
    for name in ("Rfb", "RL", "Ls", "M1"):
        expected = ngspice_part(stage_run["spectrum"], name)
        error = np.abs(got.parts[name] / expected - 1).max()
        print(f"  {name}: largest relative difference {error:.2e}, {np.mean(expected / total):.1%} of the total")
        assert error < 1e-3
    compare_nf(stage_model, stage_run)


def test_stage_mu_against_ngspice(stage_run, stage_model):
    print("common-source stage: mu of the model against mu of ngspice's S-parameters at every point")
    expected = sparams.stability(stage_run["s"])
    got = stage_model.mu(stage_run["f"])
    print(f"  largest difference {np.abs(got - expected).max():.2e}, mu from {expected.min():.4f} "
          f"to {expected.max():.4f}")
    assert np.abs(got - expected).max() < MU_TOLERANCE
    assert expected.min() < 1.1
    compare_figures(stage_model, stage_run["printed"])


def test_channel_noise_against_hand_calculation():
    print("common-source stage with a resistive load at 1 MHz: output noise of M1 against 4 k T gamma gm Rout^2")
    celsius, gm, gds, gamma, load = 27.0, 40e-3, 2e-3, 1.3, 300.0
    record = SmallSignal(gm=gm, gds=gds, gmb=0.0, cgs=0.0, cgd=0.0, cgb=0.0, cdb=0.0, csb=0.0, gamma=gamma,
                         temperature=celsius)
    model = AmplifierModel(Circuit.from_netlist(COMMON_SOURCE), {"M1": record}, {"RL": load}, {}, 0.011, celsius)
    kelvin = celsius + 273.15
    output = 1 / (1 / load + 1 / 50 + gds)
    noise = model.output_noise([1e6])

    # channel and load parts
    hand = 4 * BOLTZMANN * kelvin * gamma * gm * output**2
    print(f"  M1: {noise.parts['M1'][0]:.6e} V^2/Hz, hand {hand:.6e} V^2/Hz")
    assert noise.parts["M1"][0] == pytest.approx(hand, rel=1e-9)
    assert noise.parts["RL"][0] == pytest.approx(4 * BOLTZMANN * kelvin / load * output**2, rel=1e-9)

    # the gate sees the 50 ohm source alone and gds is noiseless, so F = 1 + (gamma gm + 1/RL) / (50 gm^2) T / 290
    hand_factor = 1 + (gamma * gm + 1 / load) / (50 * gm**2) * kelvin / 290
    print(f"  F = {model.noise_factor([1e6])[0]:.6f}, hand {hand_factor:.6f}")
    assert model.noise_factor([1e6])[0] == pytest.approx(hand_factor, rel=1e-9)

    # an open gate reflects all, and the drain current inverts
    s = model.s_parameters([1e6])[0]
    print(f"  S11 = {s[0, 0]:.4f}, S21 = {s[1, 0]:.4f}, hand S21 = {-2 * gm * output:.4f}")
    assert s[0, 0] == pytest.approx(1, abs=1e-12)
    assert s[1, 0] == pytest.approx(-2 * gm * output, rel=1e-9)


def test_diode_connected_device_solves(tmp_path):
    print("a diode-connected device names its net twice and must still give one node")
    netlist = tmp_path / "diode.spice"
    netlist.write_text(COMMON_SOURCE.read_text().replace(
        ".ends", "XM2 IBIAS IBIAS VSS VSS sg13_lv_nmos w=5e-6 l=0.13e-6 ng=1 m=1\n.ends"))
    celsius = 27.0
    records = {name: SmallSignal(gm=gm, gds=1e-5, gmb=0.0, cgs=1e-15, cgd=1e-16, cgb=0.0, cdb=0.0, csb=0.0,
                                 gamma=0.7, temperature=celsius)
               for name, gm in (("M1", 40e-3), ("M2", 1e-3))}
    alone = AmplifierModel(Circuit.from_netlist(COMMON_SOURCE), {"M1": records["M1"]}, {"RL": 300.0}, {}, 0.011,
                           celsius)
    with_diode = AmplifierModel(Circuit.from_netlist(netlist), records, {"RL": 300.0}, {}, 0.011, celsius)
    assert len(with_diode.nodes) == len(alone.nodes) + 1
    assert np.allclose(with_diode.s_parameters([1e9]), alone.s_parameters([1e9]), atol=1e-12)


def test_capacitance_matrix_is_closed_and_takes_the_driven_entries():
    print("each row and column of the 4 x 4 matrix sums to zero, and cdg replaces the drain's entry to the gate")
    plain = SmallSignal(gm=0.05, gds=1e-3, gmb=0.0, cgs=100e-15, cgd=30e-15, cgb=5e-15, cdb=20e-15, csb=25e-15,
                        gamma=0.7, temperature=27.0, cds=3e-15)
    matrix = plain.capacitances()
    assert np.allclose(matrix.sum(axis=0), 0, atol=1e-30) and np.allclose(matrix.sum(axis=1), 0, atol=1e-30)
    assert np.allclose(matrix, matrix.T)
    assert matrix[0, 0] == pytest.approx(135e-15) and matrix[1, 0] == pytest.approx(-30e-15)
    driven = SmallSignal(**{**plain.__dict__, "cdg": 80e-15, "csg": 70e-15, "csd": 1e-15}).capacitances()
    print(f"  drain row to the gate {driven[1, 0]:.3g} F, bulk row to the gate {driven[3, 0]:.3g} F")
    assert driven[1, 0] == pytest.approx(-80e-15) and driven[0, 1] == pytest.approx(-30e-15)
    assert driven[2, 0] == pytest.approx(-70e-15) and driven[2, 1] == pytest.approx(-1e-15)
    assert np.allclose(driven.sum(axis=0), 0, atol=1e-30) and np.allclose(driven.sum(axis=1), 0, atol=1e-30)


# the whole amplifier

def lna_from_bench_deck(folder):
    """The lna subcircuit that xschem wrote into the sp bench deck, in simulation form."""
    deck = DECKS / "sp.spice"
    lines = deck.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt lna "))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    path = folder / "lna.spice"
    path.write_text("\n".join(lines[start:end + 1]) + "\n")
    return path


def test_whole_lna_against_ngspice(tmp_path):
    print("the LNA of the bench decks with linear stand-ins at 85 C: model against ngspice .sp and .noise")
    netlist = lna_from_bench_deck(tmp_path)
    circuit = Circuit.from_netlist(netlist)
    print(f"  {len(circuit.elements)} elements: " + ", ".join(e.name for e in circuit.elements))
    model = stand_in_model(circuit, 85, 0.015)
    run = simulate(tmp_path, netlist, 85, 0.015)
    compare_s(model, run)
    compare_nf(model, run)
    compare_figures(model, run["printed"])


def test_built_lvs_netlist(tmp_path):
    print(f"{BUILT} in the LVS form of make netlists: the devices of the bench decks' copy, one corner solved")
    circuit = Circuit.from_netlist(BUILT)
    simulation = Circuit.from_netlist(lna_from_bench_deck(tmp_path))
    counts = {kind: len(circuit.names(kind)) for kind in ("mos", "resistor", "capacitor", "spiral")}
    print(f"  {counts}")
    assert all(counts.values())
    assert sorted(circuit.names("mos")) == sorted(simulation.names("mos"))
    for element in simulation.elements:
        other = circuit.element(element.name)
        assert (other.model, other.nets) == (element.model, element.nets), element.name
    assert len(circuit.elements) == len(simulation.elements)
    assert circuit.element("MM1") is circuit.element("M1")

    model = stand_in_model(circuit, 27, 0.011)
    model.figures()
    start = time.perf_counter()
    figures = model.figures()
    elapsed = time.perf_counter() - start
    print(f"  {len(SP_SWEEP)} sp and {len(NOISE_SWEEP)} noise points in {1e3 * elapsed:.1f} ms: "
          + ", ".join(f"{name} {value:.3f}" for name, value in figures.items()))
    assert all(math.isfinite(value) for value in figures.values())


def test_lvs_and_simulation_forms_agree():
    print("the same stage in LVS and simulation form gives the same elements and S-parameters")
    simulation, lvs = Circuit.from_netlist(STAGE), Circuit.from_netlist(STAGE_LVS)
    for element in simulation.elements:
        other = lvs.element(element.name)
        print(f"  {element.instance} and {other.instance}: {element.model} {' '.join(element.nets)}")
        assert (other.model, other.nets) == (element.model, element.nets)
        assert other.sizes == pytest.approx(element.sizes, rel=1e-12)
    assert len(lvs.elements) == len(simulation.elements)
    first = stand_in_model(simulation, 27, 0.011).s_parameters(SP_SWEEP)
    second = stand_in_model(lvs, 27, 0.011).s_parameters(SP_SWEEP)
    assert np.abs(first - second).max() < 1e-12


# the library

def test_touchstone_reads_back(tmp_path):
    print("a written .s2p read by the sp bench's reader gives the model's figures")
    model = stand_in_model(Circuit.from_netlist(STAGE), 27, 0.011)
    path = model.write_touchstone(tmp_path / "tt.s2p")
    measured = sparams.measure(path)
    expected = model.figures()
    for name, value in measured.items():
        print(f"  {name}: file {value:.9f}, model {expected[name]:.9f}")
        assert value == pytest.approx(expected[name], abs=1e-9)
    network = model.network(SP_SWEEP)
    assert network.nports == 2 and np.allclose(network.z0, 50)
    with pytest.raises(ModelError, match="not named .s2p"):
        model.write_touchstone(tmp_path / "tt.txt")


def test_resized_matches_an_edited_netlist(tmp_path):
    print("Ls and M1 resized in memory against a netlist with the same sizes written out")
    circuit = Circuit.from_netlist(STAGE)
    resized = circuit.resized({"Ls": {"d": 150e-6, "nr_r": 2}, "M1": {"w": 60e-6}})
    edited = tmp_path / "edited.spice"
    edited.write_text(STAGE.read_text().replace("d=100e-6 nr_r=1", "d=150e-6 nr_r=2")
                      .replace("w=100e-6 l=0.13e-6", "w=60e-6 l=0.13e-6"))
    written = Circuit.from_netlist(edited)
    first = stand_in_model(resized, 27, 0.011)
    second = stand_in_model(written, 27, 0.011)
    before = stand_in_model(circuit, 27, 0.011)
    difference = np.abs(first.s_parameters(SP_SWEEP) - second.s_parameters(SP_SWEEP)).max()
    change = np.abs(first.s_parameters(SP_SWEEP) - before.s_parameters(SP_SWEEP)).max()
    print(f"  resized against written {difference:.1e}, against the original {change:.3f}")
    assert difference < 1e-12 and change > 0.05
    assert circuit.element("Ls").sizes["d"] == pytest.approx(100e-6)


@pytest.mark.parametrize("sizes, message", [
    ({"Ls": {"l": 1e-6}}, "no size l"),
    ({"M1": {"w": -1e-6}}, "not a positive number"),
    ({"M9": {"w": 1e-6}}, "no device M9"),
])
def test_resized_refuses(sizes, message):
    print(f"resizing with {sizes} fails")
    with pytest.raises(ModelError, match=message):
        Circuit.from_netlist(STAGE).resized(sizes)


# netlists that fail

GARBLES = {
    "unknown model": (lambda text: text.replace("sg13_lv_nmos", "sg13_hv_nmos"), "XM1 is of model sg13_hv_nmos"),
    "plain resistor": (lambda text: text.replace("XRL VDD d VSS rppd", "XRL VDD d VSS rhigh"), "XRL is of model rhigh"),
    "no nr_r": (lambda text: text.replace("d=100e-6 nr_r=1", "d=100e-6"), "XLs has no parameter nr_r"),
    "no ng": (lambda text: text.replace(" ng=20", ""), "XM1 has no parameter ng"),
    "no capacitor length": (lambda text: text.replace("XCout d RFOUT cap_cmim w=40e-6 l=40e-6",
                                                      "XCout d RFOUT cap_cmim w=40e-6"), "XCout has no parameter l"),
    "m of 2": (lambda text: text.replace("nr_r=1 m=1", "nr_r=1 m=2"), "XLs has m=2"),
    "size not a number": (lambda text: text.replace("w=100e-6", "w=1o0e-6"), "w=1o0e-6 of instance XM1"),
    "net missing": (lambda text: text.replace("XM1 d g s VSS", "XM1 d g s"), "XM1 of sg13_lv_nmos has 3 nets"),
    "no .ends": (lambda text: text.replace(".ends", ""), "has no .ends"),
    "no subcircuit lna": (lambda text: text.replace(".subckt lna", ".subckt amp"), "no subcircuit lna"),
    "port missing": (lambda text: text.replace(" IBIAS VDD VSS", " VDD VSS"), "not RFIN RFOUT IBIAS VDD VSS"),
    "leading continuation": (lambda text: "+ w=1\n" + text, "continuation line opens"),
    "empty": (lambda text: "", "no subcircuit lna"),
}


@pytest.mark.parametrize("garble", list(GARBLES))
def test_garbled_netlist_fails(tmp_path, garble):
    change, message = GARBLES[garble]
    print(f"netlist with {garble}: ModelError with '{message}'")
    path = tmp_path / "garbled.spice"
    path.write_text(change(STAGE.read_text()))
    with pytest.raises(ModelError, match=message) as error:
        Circuit.from_netlist(path)
    print(f"  raised: {error.value}")


def test_missing_netlist_fails(tmp_path):
    print("a netlist that was never written")
    with pytest.raises(ModelError, match="cannot read netlist"):
        Circuit.from_netlist(tmp_path / "lna.spice")


def values_without(kind, name):
    mos, resistors, capacitors = stand_in_values(Circuit.from_netlist(STAGE), 27)
    values = {"mos": mos, "resistors": resistors, "capacitors": capacitors}
    del values[kind][name]
    return values


def record_with(**changes):
    mos, resistors, capacitors = stand_in_values(Circuit.from_netlist(STAGE), 27)
    fields = {key: getattr(mos["M1"], key) for key in ("gm", "gds", "gmb", *CAPACITANCES, "gamma", "temperature")}
    fields.update(changes)
    return {"mos": {"M1": {key: value for key, value in fields.items() if value is not None}},
            "resistors": resistors, "capacitors": capacitors}


def with_extra(kind, name, value):
    mos, resistors, capacitors = stand_in_values(Circuit.from_netlist(STAGE), 27)
    values = {"mos": mos, "resistors": resistors, "capacitors": capacitors}
    values[kind][name] = value
    return values


VALUE_FAULTS = {
    "no figures for M1": (values_without("mos", "M1"), "no MOS value for M1"),
    "no resistance for Rfb": (values_without("resistors", "Rfb"), "no resistor value for Rfb"),
    "no capacitance for Cout": (values_without("capacitors", "Cout"), "no capacitor value for Cout"),
    "figures for a MOS the netlist lacks": (with_extra("mos", "M2", {}), "no device M2"),
    "a resistance given for a capacitor": (with_extra("resistors", "Cin", 100.0), "Cin is a cap_cmim"),
    "no gamma": (record_with(gamma=None), "gamma"),
    "gm not a number": (record_with(gm=math.nan), "gm = nan of M1"),
    "negative gm": (record_with(gm=-1e-3), "gm = -0.001 of M1 is negative"),
    "figures at another temperature": (record_with(temperature=85.0), "at 85 C, not at the corner's 27 C"),
    "negative resistance": (with_extra("resistors", "RL", -10.0), "resistance of RL"),
}


@pytest.mark.parametrize("fault", list(VALUE_FAULTS))
def test_bad_values_fail(fault):
    values, message = VALUE_FAULTS[fault]
    print(f"element values with {fault}: ModelError with '{message}'")
    with pytest.raises(ModelError, match=message) as error:
        AmplifierModel(Circuit.from_netlist(STAGE), values["mos"], values["resistors"], values["capacitors"],
                       0.011, 27)
    print(f"  raised: {error.value}")


@pytest.mark.parametrize("rsheet, celsius, message", [
    (0.0, 27, "TM2 sheet resistance"),
    (0.011, -300, "not a temperature"),
])
def test_bad_corner_fails(rsheet, celsius, message):
    print(f"a corner of {rsheet} ohm/sq at {celsius} C fails")
    circuit = Circuit.from_netlist(STAGE)
    mos, resistors, capacitors = stand_in_values(circuit, celsius)
    with pytest.raises(ModelError, match=message):
        AmplifierModel(circuit, mos, resistors, capacitors, rsheet, celsius)


@pytest.mark.parametrize("frequencies", [[0.0, 1e9], [-1e9], [], [math.nan]])
def test_bad_frequencies_fail(frequencies):
    print(f"frequencies {frequencies} fail")
    model = stand_in_model(Circuit.from_netlist(STAGE), 27, 0.011)
    with pytest.raises(ModelError, match="positive numbers"):
        model.s_parameters(frequencies)


def test_floating_node_fails(tmp_path):
    print("a gate that nothing but a MOS without capacitance reaches makes the matrix singular")
    path = tmp_path / "floating.spice"
    path.write_text(COMMON_SOURCE.read_text().replace(
        ".ends", "XM2 RFOUT gate VSS VSS sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1\n.ends"))
    circuit = Circuit.from_netlist(path)
    record = {"gm": 1e-3, "gds": 0.0, "gmb": 0.0, "cgs": 0.0, "cgd": 0.0, "cgb": 0.0, "cdb": 0.0, "csb": 0.0,
              "gamma": 1.0, "temperature": 27.0}
    model = AmplifierModel(circuit, {"M1": record, "M2": record}, {"RL": 300.0}, {}, 0.011, 27)
    with pytest.raises(ModelError, match="singular"):
        model.s_parameters([1e9])
