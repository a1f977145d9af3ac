"""Spiral inductor model tests."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from vilmar.kit import Kit
from vilmar.spiral import (
    OXIDE_PERMITTIVITY,
    SKIN_LADDER_INDUCTANCE,
    SKIN_RUNGS,
    TM2_AREA_CAP,
    TM2_FRINGE_CAP,
    TM2_THICKNESS,
    TM2_TM1_AREA_CAP,
    LumpedModel,
    Spiral,
    SpiralError,
    current_sheet_inductance,
    dc_resistance,
    fit_skin_ladder,
    ladder_factor,
    skin_factor,
    skin_frequency,
    wheeler_inductance,
)

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "models" / "inductor2.lib"
GEOMETRIES = [(10, 10, 222, 2), (10, 3, 100, 3)]
ONE_TURN = (5, 2.1, 40, 1)
SHEETS = [0.011, 0.015]
SWEEP_POINTS = 101
LISTED = re.compile(r"^\s*\d+\s*:\s*([a-z])\.(x\d)\.(\w+)\s+(\S+)\s+(\S+)\s+(\S+)", re.MULTILINE)


class NgspiceFailed(Exception):
    """ngspice did not run the deck, or its output lacks what was asked for."""


# X1 is the two-port, X2 and X3 have both ends tied against SUB
INSTANCES = {"x1": ("la", "lb", "0", 1), "x2": ("t", "t", "0", 1), "x3": ("u", "u", "0", 0)}
SOURCES = ["V1 la 0 dc 0 ac 1", "V2 lb 0 dc 0", "Vt t 0 dc 0 ac 1", "Vu u 0 dc 0 ac 1"]


def topology(instance, a, b, sub, shunt):
    """Element nodes that the library must expand to for one instance."""
    mid, n1, n2, n3, ox1, ox2 = (f"{instance}.{node}" for node in ("mid", "n1", "n2", "n3", "ox1", "ox2"))
    elements = {"lseries": (a, mid), "rseries": (mid, n1), "rrung1": (n1, n2), "lrung1": (n1, n2),
                "rrung2": (n2, n3), "lrung2": (n2, n3), "rrung3": (n3, b), "lrung3": (n3, b), "cseries": (a, b)}
    if shunt:
        elements |= {"cox1": (a, ox1), "rsub1": (ox1, sub), "csub1": (ox1, sub),
                     "cox2": (b, ox2), "rsub2": (ox2, sub), "csub2": (ox2, sub)}
    return elements


def run_ngspice(deck, folder):
    """Run one deck in folder in batch mode and return its output, failing on any ngspice error."""
    if not shutil.which("ngspice"):
        raise NgspiceFailed("ngspice is not on the PATH")

    # keep a user's own .spiceinit out of the run, the model needs no kit
    environment = dict(os.environ, HOME=str(folder))
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    (folder / "run.txt").write_text(output)
    errors = [line.strip() for line in output.splitlines() if re.search(r"\berror\b|undefined", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise NgspiceFailed(f"ngspice exit {result.returncode} in {folder}: {'; '.join(errors[:3])}")
    return output


def simulate(folder, spiral, rsheet, control, names, library=LIBRARY):
    """Run one deck in its own folder and return the vectors that control prints and X1's element values."""
    folder.mkdir(parents=True)
    size = f"w={spiral.w:g}e-6 s={spiral.s:g}e-6 d={spiral.d:g}e-6 nr_r={spiral.turns}"
    instances = [f"{name} {a} {b} {sub} inductor2 {size} shunt={shunt}"
                 for name, (a, b, sub, shunt) in INSTANCES.items()]
    deck = folder / "spiral.sp"
    deck.write_text("\n".join([
        "* inductor2 against the Python model",
        f".include {library}",
        *([f".param tm2_rsheet={rsheet}"] if rsheet is not None else []),
        *instances,
        *SOURCES,
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        *control,
        "listing expand",
        ".endc",
        ".end",
        "",
    ]))
    output = run_ngspice(deck.name, folder)

    # read the printed vectors
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)
        if len(found) != 1:
            raise NgspiceFailed(f"{name} printed {len(found)} times in {folder}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise NgspiceFailed(f"{name} = {found[0]} in {folder} is not a number") from None
        if not math.isfinite(values[name]):
            raise NgspiceFailed(f"{name} = {found[0]} in {folder}")

    # check the expanded subcircuits element by element
    listed = {}
    for kind, instance, element, first, second, value in LISTED.findall(output):
        listed.setdefault(instance, {})[element] = (kind, (first, second), value)
    elements = {}
    for instance, (a, b, sub, shunt) in INSTANCES.items():
        expected = topology(instance, a, b, sub, shunt)
        found = listed.get(instance, {})
        if set(found) != set(expected):
            raise NgspiceFailed(f"{instance} expands to {sorted(found)}, not {sorted(expected)}")
        for element, (kind, nodes, value) in found.items():
            if kind != element[0] or nodes != expected[element]:
                raise NgspiceFailed(f"{instance}.{element} is {kind} on {nodes}, not on {expected[element]}")
            try:
                number = float(value)
            except ValueError:
                raise NgspiceFailed(f"{instance}.{element} has the value {value}") from None
            if instance == "x1":
                elements[element] = number
    return values, elements


def point_control():
    """L and R at 1 GHz, and the tied ends at 100 MHz."""
    return [
        "ac lin 1 1e9 1e9",
        "let l_1g = imag(1/i(v2))/(2*pi*1e9)",
        "let r_1g = real(1/i(v2))",
        "print l_1g",
        "print r_1g",
        "ac lin 1 1e8 1e8",
        "let c_tied = -imag(i(vt))/(2*pi*1e8)",
        "let c_open = -imag(i(vu))/(2*pi*1e8)",
        "print c_tied",
        "print c_open",
    ]


def sweep_control(low, high, spacing="lin", points=SWEEP_POINTS):
    """The first zero of Im(Y11) between low and high in Hz, LB and SUB grounded."""
    return [
        f"ac {spacing} {points} {low:.9e} {high:.9e}",
        "let y11i = imag(-i(v1))",
        "meas ac srf when y11i=0",
        "print srf",
    ]


def test_current_sheet_by_hand():
    # w 10 um, s 10 um, d 222 um, 2 turns (the kit symbol's default):
    #   dout = 222 + 2*2*10 + 2*1*10 = 282 um, davg = (222 + 282)/2 = 252 um
    #   rho = (282 - 222)/(282 + 222) = 60/504 = 0.119048
    #   ln(2.29/0.119048) = ln(19.236) = 2.956784, 0.19 rho^2 = 0.002693, sum 2.959476
    #   mu0 n^2 davg c1/2 = 1.256637e-6 * 4 * 252e-6 * 1.07/2 = 6.776792e-10 H
    #   L = 6.776792e-10 * 2.959476 = 2.005576 nH
    spiral = Spiral(10, 10, 222, 2)
    inductance = current_sheet_inductance(spiral)
    print(f"{spiral}: current sheet {1e9 * inductance:.6f} nH, by hand 2.005576 nH")
    assert spiral.outer_diameter == pytest.approx(282)
    assert spiral.fill_ratio == pytest.approx(60 / 504)
    assert inductance == pytest.approx(2.005576e-9, rel=1e-5)


@pytest.mark.parametrize("w, s, d, turns", [(8, 2.1, 60, 2), (10, 3, 100, 3), ONE_TURN])
def test_current_sheet_against_wheeler(w, s, d, turns):
    spiral = Spiral(w, s, d, turns)
    sheet, wheeler = current_sheet_inductance(spiral), wheeler_inductance(spiral)
    print(f"{spiral}: current sheet {1e9 * sheet:.4f} nH, modified Wheeler {1e9 * wheeler:.4f} nH, "
          f"{100 * (sheet / wheeler - 1):+.2f}%")
    assert sheet == pytest.approx(wheeler, rel=0.10)


@pytest.mark.parametrize("rsheet", SHEETS)
@pytest.mark.parametrize("geometry", GEOMETRIES + [ONE_TURN])
def test_ngspice_matches_python(tmp_path, geometry, rsheet):
    spiral = Spiral(*geometry)
    model = LumpedModel(spiral, rsheet)
    print(f"{spiral} at {rsheet} ohm/sq: models/inductor2.lib in ngspice against vilmar.spiral")

    # compare elements, L and R
    values, elements = simulate(tmp_path / "point", spiral, rsheet, point_control(), ["l_1g", "r_1g"])
    python = {"lseries": model.l0, "rseries": model.r_dc, "cseries": model.cp, "cox1": model.cox,
              "rsub1": model.rsub, "csub1": model.csub, "cox2": model.cox, "rsub2": model.rsub, "csub2": model.csub}
    for number, (resistance, inductance) in enumerate(model.rungs, start=1):
        python |= {f"rrung{number}": resistance, f"lrung{number}": inductance}
    for element, value in python.items():
        assert elements[element] == pytest.approx(value, rel=1e-9, abs=1e-30), element
    inductance, resistance = model.inductance(1e9), model.resistance(1e9)
    print(f"  1 GHz: L {1e9 * values['l_1g']:.6f} nH (Python {1e9 * inductance:.6f}), "
          f"R {values['r_1g']:.6f} ohm (Python {resistance:.6f})")
    assert values["l_1g"] == pytest.approx(inductance, rel=1e-3)
    assert values["r_1g"] == pytest.approx(resistance, rel=1e-3)

    # find the first crossing on a log sweep, then narrow a linear sweep until two passes agree to 0.002%
    values, _ = simulate(tmp_path / "srf_log", spiral, rsheet, sweep_control(1e8, 1e13, "dec", 100), ["srf"])
    centre, span, previous = values["srf"], 0.03, None
    print(f"  log sweep, 100 points a decade: SRF {centre / 1e9:.4f} GHz")
    for sweep in range(5):
        values, _ = simulate(tmp_path / f"srf{sweep}", spiral, rsheet,
                             sweep_control(centre * (1 - span), centre * (1 + span)), ["srf"])
        centre = values["srf"]
        print(f"  pass {sweep}: span +-{100 * span:g}%, step {200 * span / (SWEEP_POINTS - 1):.4g}%, "
              f"SRF {centre / 1e9:.6f} GHz")
        if previous is not None and abs(centre / previous - 1) < 2e-5:
            break
        previous, span = centre, span / 10
    else:
        pytest.fail("the SRF sweep did not settle in five passes")
    expected = model.self_resonance()
    print(f"  SRF {centre / 1e9:.6f} GHz, Python {expected / 1e9:.6f} GHz, {100 * (centre / expected - 1):+.5f}%")
    assert centre == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("geometry", GEOMETRIES)
def test_shunt_switch(tmp_path, geometry):
    spiral = Spiral(*geometry)
    model = LumpedModel(spiral, 0.011)
    values, _ = simulate(tmp_path / "point", spiral, 0.011, point_control(), ["c_tied", "c_open"])
    exact = model.tied_admittance(1e8).imag / (2 * math.pi * 1e8)
    print(f"{spiral}: ends tied at 100 MHz, shunt=1 {1e15 * values['c_tied']:.4f} fF "
          f"(Python {1e15 * exact:.4f} fF at 100 MHz, {1e15 * model.shunt_capacitance:.4f} fF as f goes to 0), "
          f"shunt=0 {1e15 * values['c_open']:.3g} fF")
    assert abs(values["c_open"]) < 1e-21
    assert values["c_tied"] == pytest.approx(exact, rel=1e-6)
    assert values["c_tied"] == pytest.approx(model.shunt_capacitance, rel=5e-3)
    assert LumpedModel(spiral, 0.011, shunt=False).tied_admittance(1e8) == 0


@pytest.mark.parametrize("size, message", [
    ((10, 10, 222, 0), "whole number of at least 1"),
    ((10, 10, 222, 1.5), "whole number of at least 1"),
    ((-1, 10, 222, 2), "w = -1 must be a positive length"),
    ((10, 0, 222, 2), "s = 0 must be a positive length"),
    ((10, 10, -222, 2), "d = -222 must be a positive length"),
])
def test_impossible_geometry(size, message):
    with pytest.raises(SpiralError, match=message) as raised:
        Spiral(*size)
    print(f"Spiral{size}: {raised.value}")


@pytest.mark.parametrize("damage", ["missing", "empty", "truncated", "formula", "node", "no sheet"])
def test_damaged_library_fails(tmp_path, damage):
    text = LIBRARY.read_text()
    lines = text.splitlines(keepends=True)
    damaged = {
        "empty": "",
        "truncated": "".join(lines[: len(lines) // 2]),
        "formula": text.replace("ln(2.29", "lnx(2.29"),
        "node": text.replace("Lseries LA mid", "Lseries LA"),
    }
    library = tmp_path / "inductor2.lib"
    if damage in damaged:
        assert damaged[damage] != text, f"the {damage} damage no longer changes the library"
        library.write_text(damaged[damage])
    elif damage == "no sheet":
        library = LIBRARY
    rsheet = None if damage == "no sheet" else 0.011
    with pytest.raises(NgspiceFailed) as raised:
        simulate(tmp_path / "run", Spiral(10, 10, 222, 2), rsheet, point_control(), ["l_1g"], library=library)
    print(f"{damage}: {raised.value}")


def test_constants_from_kit():
    kit = Kit()
    cross_section = kit.file("libs.tech/klayout/tech/xsect/sg13g2_for_EM.xs").read_text()
    thickness = re.findall(r"^t_tm2\s*=\s*([\d.]+)", cross_section, re.MULTILINE)
    print(f"t_tm2 in the EM cross-section: {thickness}")
    assert thickness and float(thickness[0]) == TM2_THICKNESS

    # take the nominal variant of the extract section
    assert "include ihp-sg13g2-extract" in kit.magic_tech.read_text()
    extract = kit.file("libs.tech/magic/ihp-sg13g2-extract.tech").read_text()
    nominal = re.search(r"^variants \(\)\n(.*?)^variants ", extract, re.MULTILINE | re.DOTALL)
    assert nominal, "no nominal capacitance variant in the Magic extract section"
    found = {}
    for key, pattern in {"area": r"defaultareacap\s+allm7\s+metal7\s+(\S+)",
                         "fringe": r"defaultperimeter\s+allm7\s+metal7\s+(\S+)",
                         "tm1": r"defaultoverlap\s+allm7\s+metal7\s+allm6\s+metal6\s+(\S+)"}.items():
        values = re.findall(rf"^\s*{pattern}\s*$", nominal.group(1), re.MULTILINE)
        assert len(values) == 1, f"{key}: {values}"
        found[key] = float(values[0])
    print(f"Magic metal7 capacitances: {found}")
    assert found == {"area": TM2_AREA_CAP, "fringe": TM2_FRINGE_CAP, "tm1": TM2_TM1_AREA_CAP}

    stack = kit.file("libs.tech/parasitics/itf/sg13g2_typ.itf").read_text()
    permittivity = re.findall(r"^DIELECTRIC\s+oxTopMetal2\s+\{.*ER=([\d.]+)", stack, re.MULTILINE)
    print(f"ER of oxTopMetal2 in the ITF stack: {permittivity}")
    assert permittivity and all(float(value) == OXIDE_PERMITTIVITY for value in permittivity)


def test_two_sided_skin_effect_by_hand():
    # TopMetal2 at 3.03e7 S/m, 3 um thick: rsheet = 1/(3.03e7 * 3e-6) = 0.0110011 ohm/sq
    #   f0 = 4 rsheet / (pi mu0 t) = 0.0440044 / (pi * 1.2566371e-6 * 3e-6) = 3.715482 GHz
    #   at 4 GHz u = sqrt(4 / 3.715482) = 1.037582, factor u / (1 - exp(-u)) = 1.037582 / 0.645690 = 1.606936
    #   the EM spiral (w 12, s 3, d 200 um, 2 turns) has 1504.424 um of track, Rdc = 0.0110011 * 1504.424 / 12 = 1.379193 ohm
    #   so R = 2.216275 ohm at 4 GHz, where one face alone gave 3.27 ohm
    rsheet = 1 / (3.03e7 * 3e-6)
    spiral = Spiral(12, 3, 200, 2)
    f0 = skin_frequency(rsheet)
    factor = float(skin_factor(4e9, rsheet))
    resistance = dc_resistance(spiral, rsheet) * factor
    print(f"f0 {f0 / 1e9:.6f} GHz (hand 3.715482), factor at 4 GHz {factor:.6f} (hand 1.606936), "
          f"R {resistance:.6f} ohm (hand 2.216275)")
    assert f0 == pytest.approx(3.715482e9, rel=1e-6)
    assert factor == pytest.approx(1.606936, rel=1e-6)
    assert resistance == pytest.approx(2.216275, rel=1e-6)
    assert float(skin_factor(0.0, rsheet)) == 1.0


def test_stored_ladder_is_the_fit():
    fitted = fit_skin_ladder()
    x = np.geomspace(1e-3, 30, 400)
    stored, again = ladder_factor(x, SKIN_RUNGS), ladder_factor(x, fitted)
    worst = np.max(np.abs(stored / again - 1))
    print(f"stored rungs {SKIN_RUNGS}, fitted {tuple((round(a, 4), round(b, 4)) for a, b in fitted)}, "
          f"largest difference of Z/Rdc {100 * worst:.4f}%")
    assert worst < 1e-3
    assert sum(b for _, b in SKIN_RUNGS) <= SKIN_LADDER_INDUCTANCE + 1e-9


@pytest.mark.parametrize("rsheet", [0.007, 0.011, 0.015])
def test_ladder_follows_the_skin_formula(rsheet):
    model = LumpedModel(Spiral(12, 3, 200, 2), rsheet)
    frequencies = np.geomspace(0.1e9, 20e9, 200)
    band = (frequencies >= 2e9) & (frequencies <= 6e9)
    error = model.branch_impedance(frequencies).real / (model.r_dc * skin_factor(frequencies, rsheet)) - 1
    inductance = model.branch_impedance(frequencies).imag / (2 * np.pi * frequencies)
    print(f"{rsheet} ohm/sq: R against the formula {100 * error.min():+.2f} to {100 * error.max():+.2f}% from "
          f"0.1 to 20 GHz, {100 * np.abs(error[band]).max():.2f}% at most from 2 to 6 GHz; L falls from "
          f"{1e9 * inductance[0]:.4f} to {1e9 * inductance[-1]:.4f} nH (Ls {1e9 * model.ls:.4f} nH)")
    assert np.abs(error[band]).max() < 0.025
    assert np.abs(error).max() < 0.11
    assert model.branch_impedance(1e-3).real == pytest.approx(model.r_dc, rel=1e-9)
    assert model.branch_impedance(1e3).imag / (2 * np.pi * 1e3) == pytest.approx(model.ls, rel=1e-6)


def test_operating_point_sees_the_dc_resistance(tmp_path):
    spiral = Spiral(10, 10, 222, 2)
    model = LumpedModel(spiral, 0.015)
    deck = tmp_path / "dc.sp"
    deck.write_text("\n".join([
        "* DC drop of one spiral",
        f".include {LIBRARY}",
        ".param tm2_rsheet=0.015",
        "X1 a 0 0 inductor2 w=10e-6 s=10e-6 d=222e-6 nr_r=2",
        "I1 0 a dc 1m",
        ".control",
        "set num_threads=1",
        "op",
        "print v(a)",
        ".endc",
        ".end",
        "",
    ]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=dict(os.environ, HOME=str(tmp_path)),
                            capture_output=True, text=True, timeout=60)
    found = re.findall(r"^v\(a\) = (\S+)$", result.stdout, re.MULTILINE)
    assert result.returncode == 0 and len(found) == 1, result.stdout + result.stderr
    print(f"{spiral} at 0.015 ohm/sq with 1 mA: {1e3 * float(found[0]):.4f} mV, Rdc {model.r_dc:.4f} ohm")
    assert float(found[0]) == pytest.approx(1e-3 * model.r_dc, rel=1e-6)


LADDER_CASE = ROOT / "tests" / "cases" / "spiral_ladder.sp"
LADDER_TOLERANCE = 5e-3
# per instance of the case, the elements of each form: nine of the series branch, six or eighteen of the shunts
FORM_ELEMENTS = {"pi": {"x1": 9, "x2": 9, "x3": 15, "x4": 15}, "ladder": {"x1": 45, "x2": 45, "x3": 63, "x4": 63}}


def run_ladder_case(folder):
    """Run the ladder case in folder; return its printed values and the elements each instance expands to."""
    folder.mkdir(parents=True)
    output = run_ngspice(str(LADDER_CASE), folder)
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}
    counts = {}
    for instance in re.findall(r"^\s*\d+\s*:\s*[lrc]\.(x\d)\.", output, re.MULTILINE):
        counts[instance] = counts.get(instance, 0) + 1
    return values, counts


def test_ladder_equals_pi_at_low_frequency(tmp_path):
    print("tests/cases/spiral_ladder.sp: the five-section ladder against the single pi, switched by alterparam")
    values, counts = run_ladder_case(tmp_path / "run")

    # compare L with the ends' shunts off and the shunt C with the ends tied
    for name, what, scale, unit in [("l1", "lna_spiral2, L at 100 MHz", 1e9, "nH"),
                                    ("l2", "default spiral, L at 100 MHz", 1e9, "nH"),
                                    ("c3", "default spiral tied, C at 100 MHz", 1e15, "fF"),
                                    ("l4", "default spiral with shunts, LB grounded, L at 100 MHz", 1e9, "nH")]:
        pi_value, ladder_value = values[f"{name}_pi"], values[f"{name}_ladder"]
        print(f"  {what}: pi {scale * pi_value:.6f} {unit}, ladder {scale * ladder_value:.6f} {unit}, "
              f"{100 * (ladder_value / pi_value - 1):+.5f}%")
        assert ladder_value == pytest.approx(pi_value, rel=LADDER_TOLERANCE)

    # the ladder spreads the substrate loss, so the switch must show at 10 GHz
    print(f"  default spiral, LB grounded, Q at 10 GHz: pi {values['q4_pi']:.3f}, ladder {values['q4_ladder']:.3f}")
    assert abs(values["q4_ladder"] / values["q4_pi"] - 1) > 0.05

    # check the expansion of the run after the switch
    print(f"  elements after alterparam and reset: {counts}")
    assert counts == FORM_ELEMENTS["ladder"]


def test_library_default_is_the_pi(tmp_path):
    print("the library without alterparam expands every spiral to the single pi")
    deck = tmp_path / "pi.sp"
    text = LADDER_CASE.read_text().replace("../../models/inductor2.lib", str(LIBRARY))
    head, _ = text.split("* ladder\n")
    deck.write_text(head + "listing expand\n.endc\n.end\n")
    folder = tmp_path / "run"
    folder.mkdir()
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=dict(os.environ, HOME=str(folder)),
                            capture_output=True, text=True, timeout=120)
    counts = {}
    for instance in re.findall(r"^\s*\d+\s*:\s*[lrc]\.(x\d)\.", result.stdout, re.MULTILINE):
        counts[instance] = counts.get(instance, 0) + 1
    print(f"  elements: {counts}")
    assert result.returncode == 0
    assert counts == FORM_ELEMENTS["pi"]
