"""Own S11 check"""

import math
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from vilmar.cli import main
from vilmar.lna import evaluate
from vilmar.s11check import LIMIT, CheckError, simulation_form, worst

CASES = Path("tests/cases")
SCHEMATIC = Path("build/lna/lna.spice")
LIMITS = Path("signoff/lna.limits.toml")
DB_TOLERANCE = 0.01

# |S11| = |R - 50| / (R + 50) of a resistor R to ground, and |X| / |100 + jX| of 50 ohm and 1 nH at 6 GHz
HAND = {
    "s11_r97.spice": (-9.9044, False),
    "s11_r95.spice": (-10.1631, True),
    "s11_r26.spice": (-10.0120, True),
    "s11_r25p5.spice": (-9.7756, False),
    "s11_series_rl.spice": (-9.0505, False),
}


def say(capsys, line):
    with capsys.disabled():
        print(line)


def check(netlist, folder):
    return main(["check-s11", str(netlist), "--folder", str(folder)])


def printed_worst(output):
    line = next(line for line in output.splitlines() if line.startswith("vilmar: check-s11: worst S11"))
    words = line.split()
    return float(words[words.index("S11") + 1]), float(words[words.index("at") + 1]) * 1e9


def test_limit_is_the_spec_row():
    print(f"check-s11 judges against {LIMIT:g} dB, the s11 row's max in {LIMITS}")
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    assert [row["max"] for row in rows if row["name"] == "s11"] == [LIMIT]


def test_hand_values():
    print("hand values of the one-port cases, from the reflection coefficient of each load")
    for resistance, name in ((97, "s11_r97.spice"), (95, "s11_r95.spice"), (26, "s11_r26.spice"),
                             (25.5, "s11_r25p5.spice")):
        assert 20 * math.log10(abs(resistance - 50) / (resistance + 50)) == pytest.approx(HAND[name][0], abs=1e-4)
    reactance = 2 * math.pi * 6e9 * 1e-9
    assert 20 * math.log10(reactance / abs(complex(100, reactance))) == pytest.approx(HAND["s11_series_rl.spice"][0],
                                                                                      abs=1e-4)


@pytest.mark.parametrize("case", list(HAND))
def test_case_against_hand_value(tmp_path, capsys, case):
    expected, passes = HAND[case]
    code = check(CASES / case, tmp_path / "run")
    output = capsys.readouterr().out
    value, frequency = printed_worst(output)
    with capsys.disabled():
        print(f"{case}: {value:.3f} dB at {frequency / 1e9:.3f} GHz against {expected:.4f} dB by hand, "
              f"{'inside' if passes else 'past'} {LIMIT:g} dB, exit {code}")
    assert value == pytest.approx(expected, abs=DB_TOLERANCE)
    assert code == (0 if passes else 1)
    assert f"s11 check: {'pass' if passes else 'fail'}" in output


def test_worst_at_top_of_band(tmp_path, capsys):
    say(capsys, "50 ohm and 1 nH: the worst S11 lies at 6 GHz, the last point of the band")
    check(CASES / "s11_series_rl.spice", tmp_path / "run")
    _, frequency = printed_worst(capsys.readouterr().out)
    assert frequency == pytest.approx(6e9, rel=1e-6)


@pytest.mark.parametrize("case, message", [
    ("s11_absent.spice", "no netlist"),
    ("s11_no_ends.spice", "has no .ends"),
    ("s11_one_net.spice", "fewer than two nets"),
    ("s11_other_block.spice", "has no subcircuit lna"),
    ("s11_port_order.spice", "not RFIN RFOUT IBIAS VDD VSS"),
    ("s11_empty_block.spice", "holds no instance"),
    ("s11_duplicate.spice", "two instances named RLOAD"),
    ("s11_name_taken.spice", "which is taken"),
    ("s11_source.spice", "Vbias is neither"),
    ("s11_unknown_model.spice", "ngspice failed"),
])
def test_bad_netlist_gives_no_verdict(tmp_path, capsys, case, message):
    say(capsys, f"{case}: exit 2 with a message that names the fault")
    code = check(CASES / case, tmp_path / "run")
    captured = capsys.readouterr()
    with capsys.disabled():
        print(f"  exit {code}: {captured.err.strip()}")
    assert code == 2
    assert message in captured.err
    assert "s11 check: error" in captured.out
    assert "pass" not in captured.out


def test_unreadable_netlist(tmp_path, capsys):
    say(capsys, "a netlist that is not text: exit 2")
    netlist = tmp_path / "lna.spice"
    netlist.write_bytes(b"\xff\xfe\x00.subckt lna\x80\x81")
    assert check(netlist, tmp_path / "run") == 2
    assert "cannot read netlist" in capsys.readouterr().err


def test_missing_bench_deck(tmp_path, capsys, monkeypatch):
    say(capsys, "no sp bench deck: exit 2")
    monkeypatch.setattr(evaluate, "DECKS", tmp_path / "benches")
    assert check(CASES / "s11_r95.spice", tmp_path / "run") == 2
    assert "run make benches" in capsys.readouterr().err


@pytest.mark.parametrize("case, point, touchstone, message", [
    ("a Touchstone file from 7 to 8 GHz", "op_bench.raw", "s11_out_of_band.s2p", "no frequency point from 2e"),
    ("an operating point outside the rails", "op_false.raw", "sp_small.s2p", "pi spirals"),
    ("a pi result without its ladder run", "op_bench.raw", "sp_small.s2p", "ladder spirals"),
])
def test_unusable_run_gives_no_verdict(tmp_path, case, point, touchstone, message):
    print(f"{case}: no verdict")
    shutil.copyfile(CASES / point, tmp_path / "op.raw")
    shutil.copyfile(CASES / touchstone, tmp_path / "sparams.s2p")
    with pytest.raises(CheckError, match=message):
        worst(tmp_path)


def scaled_reflection(source, factor):
    """A Touchstone text with S11 of every point scaled by factor."""
    lines = []
    for line in source.read_text().splitlines():
        words = line.split()
        if words and not line.lstrip().startswith(("!", "#")):
            words[1:3] = [f"{float(word) * factor:.6e}" for word in words[1:3]]
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("ladder_worse", [False, True])
def test_worse_of_pi_and_ladder(tmp_path, ladder_worse):
    print(f"the {'ladder' if ladder_worse else 'pi'} run with S11 1.58 dB higher gives the verdict")
    for raw in ("op.raw", "op_ladder.raw"):
        shutil.copyfile(CASES / "op_bench.raw", tmp_path / raw)
    plain = CASES / "sp_small.s2p"
    files = ("sparams_ladder.s2p", "sparams.s2p") if ladder_worse else ("sparams.s2p", "sparams_ladder.s2p")
    (tmp_path / files[0]).write_text(scaled_reflection(plain, 1.2))
    shutil.copyfile(plain, tmp_path / files[1])
    result = worst(tmp_path)
    assert result.model == ("ladder" if ladder_worse else "pi")

    # the plain file's worst, by hand, is |S11| at the band's top
    hand = 20 * math.log10(math.hypot(4.470610e-02, -7.229907e-01) * 1.2)
    assert result.decibels == pytest.approx(hand, abs=1e-3)
    assert result.frequency == pytest.approx(6e9)


def test_missing_touchstone(tmp_path):
    print("a run that wrote no Touchstone file: no verdict")
    shutil.copyfile(CASES / "op_bench.raw", tmp_path / "op.raw")
    with pytest.raises(CheckError, match="no Touchstone file"):
        worst(tmp_path)


def test_lvs_form_is_written_with_x():
    print("the LVS form of the kit's devices is written as subcircuit calls, and plain values stay")
    lines = simulation_form(CASES / "model_stage_lvs.spice").splitlines()
    assert "XRRfb d g VSS rppd w=2e-6 l=4e-6 b=0 m=1" in lines
    assert "XMM1 d g s VSS sg13_lv_nmos w=100u l=0.13u ng=20 m=1" in lines
    assert "XLLs s VSS VSS inductor w=12e-6 s=2e-6 d=100e-6 nr_r=1 m=1" in lines
    assert "Rload RFIN VSS 97" in simulation_form(CASES / "s11_r97.spice").splitlines()


def test_lvs_and_simulation_forms_agree(tmp_path, capsys):
    say(capsys, "the same stage in LVS and in simulation form: the same worst S11")
    values = []
    for case in ("model_stage_lvs.spice", "model_stage.spice"):
        check(CASES / case, tmp_path / case)
        values.append(printed_worst(capsys.readouterr().out))
    with capsys.disabled():
        print(f"  LVS form {values[0][0]:.4f} dB, simulation form {values[1][0]:.4f} dB")
    assert values[0][0] == pytest.approx(values[1][0], abs=1e-3)
    assert values[0][1] == values[1][1]


def test_schematic_meets_and_shorted_rfb_fails(tmp_path, capsys):
    say(capsys, f"{SCHEMATIC} meets -10 dB at tt, and the same netlist with Rfb as 1 milliohm does not")
    shorted, count = re.subn(r"^RRfb fb g .*?\n(\+.*\n)*", "RRfb fb g 1m\n", SCHEMATIC.read_text(), flags=re.M)
    assert count == 1
    (tmp_path / "shorted.spice").write_text(shorted)

    codes = {}
    for label, netlist in (("schematic", SCHEMATIC), ("Rfb shorted", tmp_path / "shorted.spice")):
        codes[label] = check(netlist, tmp_path / label.replace(" ", "_"))
        value, frequency = printed_worst(capsys.readouterr().out)
        with capsys.disabled():
            print(f"  {label}: {value:.3f} dB at {frequency / 1e9:.3f} GHz, exit {codes[label]}")
    assert codes == {"schematic": 0, "Rfb shorted": 1}
