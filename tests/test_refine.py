"""Refinement of the LNA on schematic simulations"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from vilmar.lna import mapping
from vilmar.lna import refine as refining
from vilmar.lna.evaluate import EvaluationError, Result, evaluate, margin, normalised, worst
from vilmar.lna.mapping import KNOBS, candidate_values
from vilmar.lna.size import SizingError, load_targets, size
from vilmar.lna.spacemap import MappingError

SCHEMATIC = Path("design/lna/lna.sch")


def test_row_just_past_its_limit_is_a_miss():
    print("S11 at -9.99 dB misses, at -10.01 dB meets; NF at 4.01 dB misses")
    assert margin("s11", -9.99) < 0 < margin("s11", -10.01)
    assert margin("nf", 4.01) < 0 < margin("nf", 3.99)
    assert margin("s21", 11.99) < 0 < margin("s21", 12.01)
    assert normalised("s21", 13.2) == pytest.approx(0.1)
    rows = {row.name: row for row in mapping.rows(load_targets())}
    assert rows["s21"].normalised(13.0001) > 0 > rows["s21"].normalised(12.9999)
    assert rows["s21_x"].normalised(12.0001) > 0 > rows["s21_x"].normalised(11.9999)
    assert rows["idd"].normalised(9.6999) > 0 > rows["idd"].normalised(9.7001)


def test_failed_run_is_an_error():
    print("a run with an error is never a pass or a zero")
    failed = Result(error="ngspice failed")
    assert not failed.feasible
    with pytest.raises(EvaluationError):
        worst({"s11@tt": math.nan})


def test_garbled_schematic_evaluates_as_infeasible(tmp_path):
    print("a garbled candidate schematic gives an evaluation error")
    broken = tmp_path / "lna.sch"
    broken.write_text(SCHEMATIC.read_text()[:200])
    outcome = evaluate(broken, tmp_path / "runs", jobs=1, corners=("tt",), two_tone=False)
    assert outcome.error and not outcome.feasible


@pytest.fixture(scope="module")
def first_cut(tech):
    targets = dict(load_targets(), **{"first_cut.evaluations": 12, "first_cut.rounds": 1})
    return size(targets, tech, report=lambda line: None, damping=False)


def test_zero_knobs_give_the_first_cut(first_cut):
    print("the refinement starts exactly at the first cut")
    values = candidate_values(first_cut.values, np.zeros(len(KNOBS)))
    for key in ("gm_id1", "fingers2", "ratio", "Ls_inductance", "Lg_inductance", "rfb", "cd", "rl", "rdiv1"):
        assert values[key] == pytest.approx(first_cut.values[key], rel=1e-12), key


def test_failed_simulation_stops_the_refinement_and_leaves_the_schematic(tech, first_cut, tmp_path, monkeypatch):
    print("a candidate whose ngspice run fails stops the refinement with a clear error and writes nothing")
    targets = dict(load_targets(), **{"refinement.evaluations": 3})

    def failing(self, vector):
        raise MappingError("candidate 1: ngspice failed in runs/sp_tt_90u: Error: singular matrix")

    monkeypatch.setattr(mapping.SimulatedRows, "__call__", failing)
    before = SCHEMATIC.read_bytes()
    with pytest.raises(SizingError, match="singular matrix"):
        refining.size_refined(first_cut, tech, targets, SCHEMATIC, tmp_path, report=lambda line: None)
    assert SCHEMATIC.read_bytes() == before


@pytest.mark.parametrize("change, message", [
    (lambda text: re.sub(r"(?m)^radius = .*$", "radius = -0.1", text), "not a positive number"),
    (lambda text: re.sub(r"(?m)^inner = .*$", "", text), "no refinement.inner"),
    (lambda text: re.sub(r"(?m)^s21_mismatch = .*$", "s21_mismatch = \"one\"", text), "not a positive number"),
])
def test_garbled_refinement_targets_fail(tmp_path, change, message):
    print(f"garbled refinement targets: {message}")
    path = tmp_path / "targets.toml"
    path.write_text(change(Path("design/lna/targets.toml").read_text()))
    with pytest.raises(SizingError, match=message):
        load_targets(path)


def test_headroom_against_a_hand_calculation(tmp_path):
    print("M1's VDS - VDsat at slow: VDS from its node voltages, less PSP's VDsat")
    outcome = evaluate(SCHEMATIC, tmp_path, jobs=2, corners=("slow",), two_tone=False)
    assert not outcome.error, outcome.error
    log = (tmp_path / "noise_headroom_slow_90u" / "run.log").read_text()
    printed = {name: float(value) for name, value in re.findall(r"^(m1_\w+) = ([-+0-9.eE]+)$", log, re.M)}
    vds = printed["m1_drain"] - printed["m1_source"]
    print(f"  VDS {vds:.4f} V (PSP {printed['m1_vds']:.4f}), VDsat {printed['m1_vdss']:.4f} V")
    assert printed["m1_vds"] == pytest.approx(vds, abs=1e-3)
    assert outcome.headroom["M1@slow"] == pytest.approx(vds - printed["m1_vdss"], abs=1e-3)


def test_sizing_runs_agree_with_signoff_sim(tmp_path):
    print("the sizing's own ngspice runs against signoff sim at tt and 100 uA")
    from vilmar.lna.report import agreement

    pairs = agreement(tmp_path, report=print)
    for name in ("sp.s21_min_db", "sp.s11_max_db", "noise.nf_max_db"):
        own, theirs = pairs[name]
        assert own == pytest.approx(theirs, abs=0.1), name
    own, theirs = pairs["dc.idd_ma"]
    assert own == pytest.approx(theirs, rel=0.01)


def test_a_candidate_that_cannot_be_drawn_is_a_clear_error(tech, first_cut, tmp_path):
    print("knobs that ask for a spiral no primitive can draw stop the simulation with a clear error")
    targets = load_targets()
    _, _, simulate, _, _ = refining.problem(first_cut, tech, targets, SCHEMATIC, tmp_path, 1, lambda line: None)
    vector = np.zeros(len(KNOBS))
    vector[KNOBS.index("ls")] = -3.0
    with pytest.raises(MappingError, match="cannot be drawn"):
        simulate(vector)


def step(merit, complete, simulated=None):
    from vilmar.lna.spacemap import Step

    return Step(7, (0.0,) * len(KNOBS), simulated or {}, merit, merit >= 0 and complete, 0.0, 0.1, True, complete)


ROWS_OF_TWO = (mapping.Row("s11", "max", -10.0, 0.5), mapping.Row("s21", "min", 12.0, 0.5))
MET = {"s11": {"tt/90u": -10.6}, "s21": {"tt/90u": 12.6}}


@pytest.mark.parametrize("merit_value, complete, short", [
    (0.0, True, False),
    (-1e-4, True, True),
    (0.1, False, True),
])
def test_shortfall_just_past_the_targets(merit_value, complete, short):
    print(f"best candidate {merit_value:+g} past the targets, every row simulated {complete}: short {short}")
    simulated = MET if complete else {"s11": MET["s11"]}
    found = refining.shortfall(ROWS_OF_TWO, step(merit_value, complete, simulated))
    assert (found is not None) == short
    if not complete:
        assert "never simulated for s21" in found


@pytest.mark.parametrize("s11, s21, worst", [(-10.45, 12.55, "s11"), (-10.55, 12.45, "s21")])
def test_shortfall_names_the_worst_row_in_both_orders(s11, s21, worst):
    simulated = {"s11": {"tt/90u": s11}, "s21": {"tt/90u": s21}}
    found = refining.shortfall(ROWS_OF_TWO, step(-0.0045, True, simulated))
    print(f"S11 {s11} dB, S21 {s21} dB: {found}")
    assert found.endswith(f"worst at {worst}")


def short_outcome(merit_value):
    from vilmar.lna.spacemap import Outcome

    best = step(merit_value, True, {"s11_x": {"ss_cold/110u": -9.9}})
    return Outcome(evaluations=10, best=best, steps=[best], stopped="the count of 10 evaluations is used")


def test_short_refinement_is_an_error_with_its_best_candidate(tech, first_cut, tmp_path, monkeypatch):
    print("a refinement that ends 0.0166 short raises with the best candidate's sizes and writes no schematic")
    monkeypatch.setattr(refining.SpaceMapping, "run", lambda self, start: short_outcome(-0.0166))
    before = SCHEMATIC.read_bytes()
    with pytest.raises(refining.ShortOfTargets, match="ended short of its targets") as caught:
        refining.size_refined(first_cut, tech, load_targets(), SCHEMATIC, tmp_path, report=lambda line: None)
    assert "worst at s11_x" in str(caught.value)
    assert set(caught.value.sizes) >= {"M1", "M2", "M3", "Lg", "Ls"}
    assert caught.value.record["best"]["merit"] == pytest.approx(-0.0166)
    assert SCHEMATIC.read_bytes() == before


def test_short_sizing_exits_with_an_error_on_its_last_line(first_cut, tmp_path, monkeypatch, capsys):
    print("vilmar size lna ends with status 1, says so last and writes only the file named short of targets")
    import copy

    from vilmar import cli
    from vilmar.lna import size as sizing

    monkeypatch.setattr(sizing, "size", lambda *args, **kwargs: copy.deepcopy(first_cut))
    monkeypatch.setattr(refining.SpaceMapping, "run", lambda self, start: short_outcome(-1.671))
    output = tmp_path / "lna_sized.sch"
    folder = tmp_path / "refine"
    status = cli.main(["size", "lna", "--output", str(output), "--folder", str(folder)])
    captured = capsys.readouterr()
    last = (captured.out + captured.err).strip().splitlines()[-1]
    print(f"  exit {status}: {last}")
    assert status == 1
    assert "ended short of its targets" in last and "lna_sized_short_of_targets.sch" in last
    assert not output.exists()
    assert (folder / "lna_sized_short_of_targets.sch").exists()
    assert (tmp_path / "lna_sized_first_cut.sch").exists()
