"""Refinement of the LNA on schematic simulations"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from vilmar.lna import refine as refining
from vilmar.lna.evaluate import Result, evaluate, margin, normalised, worst, EvaluationError
from vilmar.lna.refine import INFEASIBLE, KNOBS, rows_met, score, targets_met
from vilmar.lna.size import SizingError, load_targets, size

SCHEMATIC = Path("design/lna/lna.sch")


def result(**margins):
    return Result(margins=dict(margins), headroom={"M1@slow": 0.01})


def test_score_is_the_worst_margin_in_both_orders():
    print("the worst of unequal margins, first and last")
    assert score(result(**{"s11@tt": -0.2, "s21@tt": 0.1, "nf@tt": 0.3})) == pytest.approx(-0.2)
    assert score(result(**{"nf@tt": 0.3, "s21@tt": 0.1, "s11@tt": -0.2})) == pytest.approx(-0.2)
    assert worst({"a": 1.0, "b": -1.0}) == ("b", -1.0) and worst({"b": -1.0, "a": 1.0}) == ("b", -1.0)


def test_headroom_is_reported_and_not_scored():
    print("a stack 20 mV below VDsat is reported and leaves the score to the rows")
    candidate = Result(margins={"s11@tt": 0.5}, headroom={"M1@slow": -0.02})
    assert score(candidate) == pytest.approx(0.5)
    assert candidate.feasible and candidate.headroom == {"M1@slow": -0.02}


def test_row_just_past_its_limit_is_a_miss():
    print("S11 at -9.99 dB misses, at -10.01 dB meets; NF at 4.01 dB misses")
    assert margin("s11", -9.99) < 0 < margin("s11", -10.01)
    assert margin("nf", 4.01) < 0 < margin("nf", 3.99)
    assert margin("s21", 11.99) < 0 < margin("s21", 12.01)
    assert normalised("s21", 13.2) == pytest.approx(0.1)
    met = Result(margins={"s11@tt": 0.001, "iip3@slow": 0.01}, headroom={"M1@slow": 0.0})
    missed = Result(margins={"s11@tt": -0.001, "iip3@slow": 0.01}, headroom={"M1@slow": 0.0})
    assert rows_met(met) and not rows_met(missed)


def test_failed_run_is_infeasible():
    print("a run with an error scores as infeasible, never as a pass or a zero")
    failed = Result(error="ngspice failed")
    assert score(failed) == INFEASIBLE and not failed.feasible and not rows_met(failed)
    with pytest.raises(EvaluationError):
        worst({"s11@tt": math.nan})


def test_garbled_schematic_evaluates_as_infeasible(tmp_path):
    print("a garbled candidate schematic gives an evaluation error")
    broken = tmp_path / "lna.sch"
    broken.write_text(SCHEMATIC.read_text()[:200])
    outcome = evaluate(broken, tmp_path / "runs", jobs=1, corners=("tt",), two_tone=False)
    assert outcome.error and score(outcome) == INFEASIBLE


@pytest.fixture(scope="module")
def first_cut(tech):
    targets = dict(load_targets(), **{"first_cut.evaluations": 12, "first_cut.rounds": 1})
    return size(targets, tech, report=lambda line: None, damping=False)


def fake_evaluate(calls):
    def evaluate(schematic, folder, jobs=2):
        calls.append(Path(schematic).read_text())
        widths = [float(value) for value in re.findall(r"^l=([0-9.]+)e-6", Path(schematic).read_text(), re.M)]
        value = -abs(sum(widths) % 7 - 3) / 10
        return Result(margins={"s11@tt": value, "s21@tt": 0.2}, headroom={"M1@slow": 0.1})
    return evaluate


def test_loop_stops_at_its_count(tech, first_cut, tmp_path, monkeypatch):
    print("a budget of 6 evaluations is never passed")
    calls = []
    monkeypatch.setattr(refining, "evaluate", fake_evaluate(calls))
    targets = dict(load_targets(), **{"refinement.evaluations": 6})
    run = refining.refine(first_cut.values, tech, targets, SCHEMATIC, tmp_path, report=lambda line: None)
    assert run.evaluations == 6 and len(calls) == 6


def test_same_inputs_give_the_same_choice(tech, first_cut, tmp_path, monkeypatch):
    print("two loops on the same evaluations choose the same candidate")
    monkeypatch.setattr(refining, "evaluate", fake_evaluate([]))
    targets = dict(load_targets(), **{"refinement.evaluations": 12})
    one = refining.refine(first_cut.values, tech, targets, SCHEMATIC, tmp_path / "one", report=lambda line: None)
    two = refining.refine(first_cut.values, tech, targets, SCHEMATIC, tmp_path / "two", report=lambda line: None)
    assert one.best.vector == two.best.vector and one.evaluations == two.evaluations


def test_every_evaluation_failing_stops_with_an_error(tech, first_cut, tmp_path, monkeypatch):
    print("a loop whose every run fails stops with a clear error and writes nothing")
    monkeypatch.setattr(refining, "evaluate", lambda schematic, folder, jobs=2: Result(error="ngspice failed"))
    targets = dict(load_targets(), **{"refinement.evaluations": 4})
    before = SCHEMATIC.read_bytes()
    with pytest.raises(SizingError, match="every one of 4 evaluations failed"):
        refining.refine(first_cut.values, tech, targets, SCHEMATIC, tmp_path, report=lambda line: None)
    assert SCHEMATIC.read_bytes() == before


def test_targets_need_the_two_tone_row(tech):
    print("a candidate without the IIP3 run does not stop the loop")
    targets = load_targets()
    margins = {"s11@tt": 1.0, "s21@tt": 1.0}
    assert not targets_met(Result(margins=margins, headroom={"M1@slow": 0.1}), targets)
    assert targets_met(Result(margins=dict(margins, **{"iip3@slow": 1.0}), headroom={"M1@slow": 0.1}), targets)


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


def test_repeated_candidate_is_simulated_once(tech, first_cut, tmp_path, monkeypatch):
    print("a candidate whose sizes repeat is taken from the cache, not simulated again")
    calls = []
    monkeypatch.setattr(refining, "evaluate", fake_evaluate(calls))
    targets = dict(load_targets(), **{"refinement.evaluations": 5})
    loop = refining.Loop(first_cut.values, tech, targets, SCHEMATIC, tmp_path, 1, 5, lambda line: None)
    loop.stop_at_targets = False
    vector = np.zeros(len(KNOBS))
    first, again = loop(vector), loop(vector.copy())
    nearby = loop(vector + 1e-9)
    assert len(calls) == 1 and loop.run.evaluations == 1
    assert first == again == nearby


def test_sizing_runs_agree_with_signoff_sim(tmp_path):
    print("the sizing's own ngspice runs against signoff sim at tt and 100 uA")
    from vilmar.lna.report import agreement

    pairs = agreement(tmp_path, report=print)
    for name in ("sp.s21_min_db", "sp.s11_max_db", "noise.nf_max_db"):
        own, theirs = pairs[name]
        assert own == pytest.approx(theirs, abs=0.1), name
    own, theirs = pairs["dc.idd_ma"]
    assert own == pytest.approx(theirs, rel=0.01)
