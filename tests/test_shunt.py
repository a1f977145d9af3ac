"""Shunt check tests."""

from pathlib import Path

import pytest

from vilmar.cli import main
from vilmar.extract import shunt_names
from vilmar.netlist import read_subckt
from vilmar.shunt import TOLERANCE, Comparison, ShuntError, carve, compare, compare_each
from vilmar.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "models" / "inductor2.lib"
CASE = ROOT / "tests" / "cases" / "lna_spiral2_pex.spice"
TWO = ROOT / "tests" / "cases" / "shunt_two_spirals.spice"


def variant(tmp_path, name, change):
    path = tmp_path / f"{name}.spice"
    path.write_text(change(CASE.read_text()))
    return path


def verdicts(results):
    for result in results:
        print("  " + result.line())
    return {result.what: result.passed for result in results}


def test_own_netlist_passes(tmp_path):
    results = compare(CASE, LIBRARY, "lna_spiral2", tmp_path)
    assert all(verdicts(results).values())


def test_shunt_counted_twice_fails(tmp_path):
    twice = variant(tmp_path, "twice", lambda text: text.replace("shunt=0", "shunt=1"))
    passed = verdicts(compare(twice, LIBRARY, "lna_spiral2", tmp_path / "run"))
    assert not passed["C at 100 MHz against the model's total (F)"]


def test_plain_capacitor_fails_in_band_only(tmp_path):
    # one capacitor per end in place of the oxide, substrate R and substrate C
    def plain(text):
        kept = [line for line in text.splitlines() if not line.startswith(("RL1sub", "CL1sub"))]
        return "\n".join(line.replace("L1_suba", "VSS").replace("L1_subb", "VSS") for line in kept) + "\n"

    passed = verdicts(compare(variant(tmp_path, "plain", plain), LIBRARY, "lna_spiral2", tmp_path / "run"))
    assert passed["C at 100 MHz against the model's total (F)"]
    assert not passed["Re Y at 4 GHz (S)"]


def test_shunt_left_out_fails(tmp_path):
    bare = variant(tmp_path, "bare", lambda text: "\n".join(
        line for line in text.splitlines() if not line.startswith(("CL1", "RL1"))) + "\n")
    passed = verdicts(compare(bare, LIBRARY, "lna_spiral2", tmp_path / "run"))
    assert not passed["C at 100 MHz against the model's total (F)"]


@pytest.mark.parametrize("ratio, passed", [(1 + TOLERANCE * 1.02, False), (1 + TOLERANCE * 0.98, True),
                                           (1 - TOLERANCE * 1.02, False), (1 - TOLERANCE * 0.98, True)])
def test_limit_on_both_sides(ratio, passed):
    result = Comparison("C", ratio * 2e-14, 2e-14)
    print(result.line())
    assert result.passed is passed


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ShuntError, match="cannot read netlist"):
        compare(tmp_path / "none.spice", LIBRARY, "lna_spiral2", tmp_path / "run")


def test_garbled_netlist_fails(tmp_path):
    garbled = variant(tmp_path, "garbled", lambda text: text.replace(".ends", ""))
    with pytest.raises(ShuntError, match="no .ends"):
        compare(garbled, LIBRARY, "lna_spiral2", tmp_path / "run")


def test_netlist_without_a_spiral_fails(tmp_path):
    openly = variant(tmp_path, "open", lambda text: text.replace("XL1 ", "* XL1 "))
    with pytest.raises(ShuntError, match="holds no spiral"):
        compare(openly, LIBRARY, "lna_spiral2", tmp_path / "run")


def test_missing_library_fails(tmp_path):
    with pytest.raises(SpiceError):
        compare(CASE, tmp_path / "none.lib", "lna_spiral2", tmp_path / "run")


def spiral_lines(lines, name):
    own = {f"X{name}", *(element for trio in shunt_names(name) for element in trio)}
    return [line for line in lines if line.split()[0] in own]


def block(tmp_path, order, scaled=None, ratio=1.0, dropped=()):
    """The two-spiral case with its spirals in ORDER, one oxide C of SCALED times RATIO, DROPPED lines left out."""
    lines = [line for line in TWO.read_text().splitlines() if line.split()[0] not in dropped]
    spirals = {name: spiral_lines(lines, name) for name in order}
    head = [line for line in lines[:-1] if not any(line in own for own in spirals.values())]
    body = []
    for name in order:
        for line in spirals[name]:
            words = line.split()
            if name == scaled and words[0] == f"C{name}oxa":
                line = " ".join([*words[:3], f"{float(words[3]) * ratio:.6g}"])
            body.append(line)
    path = tmp_path / f"{'_'.join(order)}.spice"
    path.write_text("\n".join(head + body + [".ends"]) + "\n")
    return path


def check_block(tmp_path, netlist, capsys):
    """Run vilmar check-shunt lna on NETLIST; return its exit code and the verdict lines it printed."""
    code = main(["check-shunt", "lna", "--netlist", str(netlist), "--library", str(LIBRARY),
                 "--folder", str(tmp_path / "run")])
    printed = capsys.readouterr().out
    lines = [line for line in printed.splitlines() if line.startswith("shunt check")]
    with capsys.disabled():
        print("\n  " + "\n  ".join(lines))
    return code, lines


def test_two_spirals_carved_apart():
    subckt = read_subckt(TWO, "lna")
    carved = {}
    for name in ("XL1", "XL2"):
        title, text = carve(subckt, subckt.instances[name])
        print(text)
        carved[name] = [line.split() for line in text.splitlines() if not line.startswith(("*", "."))]
        assert title == f"lna_{name}"
        assert text.splitlines()[1] == f".subckt lna_{name} LA LB SUB"
    assert [words[0] for words in carved["XL1"]] == ["XL1", "CL1oxa", "RL1suba", "CL1suba", "CL1oxb", "RL1subb", "CL1subb"]
    assert [words[0] for words in carved["XL2"]] == ["XL2", "CL2oxa", "RL2suba", "CL2suba", "CL2oxb", "RL2subb", "CL2subb"]

    # L2 ends on VSS, which is its substrate too: the carving keeps them apart
    assert carved["XL2"][0][1:4] == ["LA", "LB", "SUB"]
    assert carved["XL2"][4][1:3] == ["LB", "L2_subb"]
    assert carved["XL2"][5][1:3] == ["L2_subb", "SUB"]


def test_lone_check_still_refuses_two_spirals(tmp_path):
    with pytest.raises(ShuntError, match="needs a lone one"):
        compare(TWO, LIBRARY, "lna", tmp_path / "run")


@pytest.mark.parametrize("order", [("L1", "L2"), ("L2", "L1")])
@pytest.mark.parametrize("scaled", ["L1", "L2"])
def test_spiral_past_limit_is_named(tmp_path, capsys, order, scaled):
    # one oxide C 5.3% up puts Re Y at 100 MHz about 5.2% up, just past the limit
    code, lines = check_block(tmp_path, block(tmp_path, order, scaled, 1.053), capsys)
    other = next(name for name in order if name != scaled)
    assert code == 1
    assert f"shunt check lna X{scaled}: fail" in lines
    assert f"shunt check lna X{other}: pass" in lines
    assert lines[-1] == "shunt check lna: fail"


def test_spiral_within_limit_passes(tmp_path, capsys):
    code, lines = check_block(tmp_path, block(tmp_path, ("L1", "L2"), "L2", 1.047), capsys)
    assert code == 0
    assert lines == ["shunt check lna XL1: pass", "shunt check lna XL2: pass", "shunt check lna: pass"]


@pytest.mark.parametrize("dropped", [("CL2oxb",), ("RL1suba",), shunt_names("L2")[0] + shunt_names("L2")[1]])
def test_missing_shunt_elements_fail(tmp_path, capsys, dropped):
    code, lines = check_block(tmp_path, block(tmp_path, ("L1", "L2"), dropped=dropped), capsys)
    spiral = "XL2" if "L2" in dropped[0] else "XL1"
    assert code == 1
    assert f"shunt check lna {spiral}: fail" in lines
    assert lines[-1] == "shunt check lna: fail"


def test_shunt_element_on_a_wrong_net_fails(tmp_path):
    wrong = block(tmp_path, ("L1", "L2"))
    wrong.write_text(wrong.read_text().replace("RL1subb L1_subb VSS", "RL1subb L1_subb vilmar_L1_LA"))
    carvings = compare_each(wrong, LIBRARY, "lna", tmp_path / "run")
    print("\n".join(f"  {carving.instance}: {carving.problem or 'compared'}" for carving in carvings))
    assert [carving.passed for carving in carvings] == [False, True]
    assert "RL1subb joins" in carvings[0].problem


def test_shunt_node_reaching_out_fails(tmp_path):
    reaching = block(tmp_path, ("L1", "L2"))
    reaching.write_text(reaching.read_text().replace(".ends", "C999 L2_suba RFOUT 1f\n.ends"))
    carvings = compare_each(reaching, LIBRARY, "lna", tmp_path / "run")
    print("\n".join(f"  {carving.instance}: {carving.problem or 'compared'}" for carving in carvings))
    assert [carving.passed for carving in carvings] == [True, False]
    assert "also reaches C999" in carvings[1].problem


def test_missing_block_netlist_fails(tmp_path, capsys):
    code, lines = check_block(tmp_path, tmp_path / "none.spice", capsys)
    assert code == 1
    assert lines == ["shunt check lna: fail"]


def test_garbled_block_netlist_fails(tmp_path, capsys):
    garbled = block(tmp_path, ("L1", "L2"))
    garbled.write_text(garbled.read_text().replace(".ends", ""))
    code, lines = check_block(tmp_path, garbled, capsys)
    assert code == 1
    assert lines == ["shunt check lna: fail"]
