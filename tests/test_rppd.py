"""rppd resistor layout tests."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from vilmar.kit import Kit, corner
from vilmar.layout.rppd import Rppd
from vilmar.layout.tech import LayoutError

ROOT = Path(__file__).resolve().parents[1]
LONE = ROOT / "tests" / "cases" / "rppd_lone.sch"
SIZES = [(0.5, 10, 2), (2, 2.6, 1)]
SI = {"u": 1.0, "m": 1e3, "n": 1e-3}


def um(value):
    return round(value, 6)


def kit_length(tech, name):
    """A length limit from the raw tech JSON in um, where '1m' is a millimetre."""
    text = str(tech.params[name]).strip()
    if text[-1:] in SI:
        return float(text[:-1]) * SI[text[-1:]]
    return float(text)


@pytest.mark.parametrize("w, l, segments", SIZES)
def test_resistance_from_drawn_shapes(tech, rules, draw, w, l, segments):
    rspec, rzspec, offset = rules["rppdG2_rspec"], rules["rppd_rzspec"], rules["rppdG2_lwd"]
    print(f"Rppd(w={w}, l={l}, segments={segments}): resistance against a hand count of the drawn bodies and heads")
    resistor = Rppd(tech, w, l, segments)
    region = draw(resistor)

    # find bodies as Magic does
    poly = region("GatPoly") + region("PolyRes")
    bodies = poly & region("SalBlock") & region("EXTBlock") & region("pSD")
    bodies = sorted((polygon.bbox() for polygon in bodies.merged().each()), key=lambda box: box.left)
    print(f"  {len(bodies)} bodies, {[(box.width(), box.height()) for box in bodies]} nm")
    assert len(bodies) == segments
    assert all(box.width() == round(w * 1000) for box in bodies)
    assert sum(box.height() for box in bodies) == round(l * 1000)
    assert (region("PolyRes") ^ (region("SalBlock") & region("GatPoly"))).is_empty()

    # count heads and their contacts
    heads = (region("GatPoly") - region("SalBlock")).merged()
    contacts = region("Cont")
    per_head = int((w - 2 * rules["Cnt_d"] + rules["Cnt_b"] + 1e-9) // (rules["Cnt_a"] + rules["Cnt_b"]))
    counts = [contacts.interacting(kdb.Region(head)).count() for head in heads.each()]
    widths = [head.bbox().width() / 1000 for head in heads.each()]
    print(f"  {heads.count()} heads, widths {widths} um, contacts {counts} (expect {per_head} each)")
    assert heads.count() == 2 * segments
    assert counts == [per_head] * (2 * segments)
    assert (contacts - region("Metal1")).is_empty()
    assert (contacts & region("SalBlock")).is_empty()

    # sum bodies and heads by hand
    hand = sum(rspec * box.height() / 1000 / (box.width() / 1000 + offset) for box in bodies)
    hand += sum(rzspec / (width * 1e-6) for width in widths)
    print(f"  hand {hand:.3f} ohm, generator {resistor.resistance:.3f} ohm, "
          f"without drawing {Rppd.resistance_of(tech, w, l, segments):.3f} ohm")
    assert resistor.resistance == pytest.approx(hand, rel=1e-9)
    assert Rppd.resistance_of(tech, w, l, segments) == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize("w, l, segments", SIZES + [(0.5, 9, 3)])
def test_series_joins_and_ports(tech, draw, w, l, segments):
    print(f"Rppd(w={w}, l={l}, segments={segments}): Metal1 pieces, joins and ports")
    resistor = Rppd(tech, w, l, segments)
    region = draw(resistor)
    metal = region("Metal1").merged()
    bodies = (region("PolyRes") & region("SalBlock")).merged()
    poly = region("GatPoly").merged()
    touched = [poly.interacting(kdb.Region(piece)).count() for piece in metal.each()]
    print(f"  {metal.count()} Metal1 pieces touching {sorted(touched)} segments, {bodies.count()} bodies")
    assert metal.count() == segments + 1
    assert sorted(touched) == [1, 1] + [2] * (segments - 1)

    # check ports sit on the free heads
    for name in ("P", "M"):
        layer, box = resistor.ports[name]
        print(f"  port {name} on {layer} {box}")
        assert layer == "Metal1"
        assert poly.interacting(kdb.Region(box)).count() == 1
        assert metal.interacting(kdb.Region(box)).count() == 1
    plus, minus = resistor.ports["P"][1], resistor.ports["M"][1]
    assert metal.interacting(kdb.Region(plus)).interacting(kdb.Region(minus)).is_empty()


def limits(tech, rules):
    """Grid, least w and l and greatest w and l in um."""
    return (rules["grid"], rules["rppd_minW"], rules["rppd_minL"],
            kit_length(tech, "rppd_maxW"), kit_length(tech, "rppd_maxL"))


REFUSED = {
    "w below rppd_minW": lambda grid, min_w, min_l, max_w, max_l: ((um(min_w - grid), 2.0, 1), "below"),
    "w above rppd_maxW": lambda grid, min_w, min_l, max_w, max_l: ((um(max_w + grid), 2.0, 1), "above"),
    "l below rppd_minL": lambda grid, min_w, min_l, max_w, max_l: ((1.0, um(min_l - grid), 1), "below"),
    "l above rppd_maxL": lambda grid, min_w, min_l, max_w, max_l: ((1.0, um(max_l + grid), 1), "above"),
    "w off the grid": lambda grid, min_w, min_l, max_w, max_l: ((um(min_w + grid / 2), 2.0, 1), "grid"),
    "l off the grid": lambda grid, min_w, min_l, max_w, max_l: ((1.0, um(2.0 + grid / 2), 1), "grid"),
    "segment below rppd_minL": lambda grid, min_w, min_l, max_w, max_l: (
        (1.0, um(2 * min_l - 2 * grid), 2), "segment length"),
    "segment off the grid": lambda grid, min_w, min_l, max_w, max_l: ((1.0, 10.0, 3), "segment length"),
    "no segments": lambda grid, min_w, min_l, max_w, max_l: ((1.0, 2.0, 0), "segment count"),
    "segments not whole": lambda grid, min_w, min_l, max_w, max_l: ((1.0, 2.0, 1.5), "segment count"),
    "segments a bool": lambda grid, min_w, min_l, max_w, max_l: ((1.0, 2.0, True), "segment count"),
    "w is None": lambda grid, min_w, min_l, max_w, max_l: ((None, 2.0, 1), "not a number"),
    "w a string": lambda grid, min_w, min_l, max_w, max_l: (("0.5u", 2.0, 1), "not a number"),
    "l is nan": lambda grid, min_w, min_l, max_w, max_l: ((1.0, float("nan"), 1), "not a number"),
    "l a bool": lambda grid, min_w, min_l, max_w, max_l: ((1.0, True, 1), "not a number"),
}


@pytest.mark.parametrize("case", REFUSED)
def test_refuses(tech, rules, case):
    (w, l, segments), message = REFUSED[case](*limits(tech, rules))
    print(f"{case}: Rppd(w={w!r}, l={l!r}, segments={segments!r}) refused naming {message!r}")
    with pytest.raises(LayoutError, match=re.escape(message)) as error:
        Rppd(tech, w, l, segments)
    print(f"  raised: {error.value}")
    with pytest.raises(LayoutError, match=re.escape(message)):
        Rppd.resistance_of(tech, w, l, segments)


def test_accepts_the_limits(tech, rules):
    grid, min_w, min_l, max_w, max_l = limits(tech, rules)
    for w, l, segments in ((min_w, min_l, 1), (min_w, um(2 * min_l), 2), (um(min_w + grid), 3.0, 3)):
        resistor = Rppd(tech, w, l, segments)
        print(f"Rppd(w={w}, l={l}, segments={segments}) is drawn, {resistor.resistance:.2f} ohm")
        assert resistor.shapes.on("Cont")
    resistance = Rppd.resistance_of(tech, max_w, max_l, 1)
    print(f"w = {max_w} um and l = {max_l} um at the maxima give {resistance:.2f} ohm without drawing")
    assert resistance > 0


def netlist_lone(tmp_path, w, l):
    """Write the lone schematic at one size and netlist it with xschem in simulation form."""
    for tool in ("xschem", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on the PATH"
    text = LONE.read_text()
    text, found_w = re.subn(r"^w=\S+$", f"w={w}e-6", text, flags=re.MULTILINE)
    text, found_l = re.subn(r"^l=\S+$", f"l={l}e-6", text, flags=re.MULTILINE)
    assert (found_w, found_l) == (1, 1), f"{LONE.name} must hold exactly one w= and one l= line"
    schematic = tmp_path / "rppd_lone.sch"
    schematic.write_text(text)
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    kit = Kit()
    env = dict(os.environ, HOME=str(home), PDK=kit.name)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(kit.xschemrc), "--tcl", "set undo_type memory",
               "-o", str(tmp_path), schematic.name]
    result = subprocess.run(command, cwd=tmp_path, env=env, capture_output=True, text=True, timeout=120)
    netlist = tmp_path / "rppd_lone.spice"
    assert result.returncode == 0 and netlist.is_file(), f"xschem failed: {result.stdout}{result.stderr}"
    return netlist.read_text()


@pytest.mark.parametrize("w, l", [(0.5, 5), (2, 2.6)])
def test_ngspice_matches_generator(tmp_path, tech, w, l):
    typical = corner("tt")
    resistor = Rppd(tech, w, l)
    print(f"lone rppd w={w} um l={l} um: ngspice .op at {typical.res}, {typical.temp} C "
          f"against the generator's {resistor.resistance:.2f} ohm")
    lines = [line for line in netlist_lone(tmp_path, w, l).splitlines() if line.strip().lower() != ".end"]
    instances = [line for line in lines if line.upper().startswith("XR1 ")]
    print(f"  netlist: {instances}")
    assert len(instances) == 1 and " B rppd " in instances[0]

    # bias the resistor with a small DC voltage
    volts = 0.1
    deck = tmp_path / "rppd_lone_op.sp"
    deck.write_text("\n".join([
        "* lone rppd operating point",
        f".lib cornerRES.lib {typical.res}",
        f".temp {typical.temp}",
        *lines,
        f"Vp P 0 dc {volts}",
        "Vm M 0 dc 0",
        "Vb B 0 dc 0",
        ".control",
        "set num_threads=1",
        "op",
        "print i(vm)",
        ".endc",
        ".end",
        "",
    ]))
    shutil.copy(Kit().spiceinit, tmp_path / ".spiceinit")
    env = dict(os.environ, PDK=Kit().name)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    match = re.search(r"^i\(vm\)\s*=\s*(\S+)", output, re.MULTILINE)
    assert result.returncode == 0 and match, f"ngspice failed:\n{output}"

    simulated = volts / float(match.group(1))
    error = simulated / resistor.resistance - 1
    print(f"  ngspice {simulated:.2f} ohm, generator {resistor.resistance:.2f} ohm, {100 * error:+.2f}%")
    assert math.isfinite(simulated)
    assert abs(error) < 0.02
