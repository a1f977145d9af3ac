"""Schematic-level evaluation of one LNA candidate"""

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from vilmar.bench import DECKS, assemble
from vilmar.kit import CORNERS, Kit
from vilmar.measure import MeasureError
from vilmar.measure import iip3 as iip3_measure
from vilmar.measure import noise as noise_measure
from vilmar.measure import operating, sparams

EVALUATED = ("tt", "slow", "fast", "ss_cold", "ff_hot")
HEADROOM_CORNERS = ("slow", "ss_cold")
GAIN_BIAS = "90u"
SUPPLY_BIAS = "110u"
BIASES = (GAIN_BIAS, SUPPLY_BIAS)
LIBRARY = Path("models/inductor2.lib").resolve()
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")

STACK = (("M1", "xm1", "x", "s1"), ("M2", "xm2", "z", "y"), ("M3", "xm3", "o", "z"))

# limits of the binding rows, as (figure, sense, limit, unit scale for normalising)
ROWS = {
    "s11": ("s11_max_db", "max", -10.0),
    "s21": ("s21_min_db", "min", 12.0),
    "nf": ("nf_max_db", "max", 4.0),
    "idd": ("idd_ma", "max", 10.0),
    "mu": ("mu_min", "min", 1.001),
    "iip3": ("iip3_dbm", "min", -10.0),
}

# the rows judged at every corner, with their benches' figures and IBIAS values
JUDGED = (("s11", "sp.s11_max_db", BIASES), ("s21", "sp.s21_min_db", BIASES), ("nf", "noise.nf_max_db", BIASES),
          ("mu", "sp.mu_min", (SUPPLY_BIAS,)), ("idd", "dc.idd_ma", (SUPPLY_BIAS,)))

# spicelib's default compatibility mode changes how ngspice reads the kit's models
NGspiceSimulator.set_compatibility_mode(None)


class EvaluationError(RuntimeError):
    """A run of a candidate failed, so the candidate counts as infeasible."""


def margin(row, value):
    """A row's margin in its own unit, positive where it is met."""
    _, sense, limit = ROWS[row]
    return limit - value if sense == "max" else value - limit


def normalised(row, value):
    return margin(row, value) / abs(ROWS[row][2])


def worst(margins):
    """The least of a dict of margins and its key; a missing or non-finite margin is an error."""
    if not margins:
        raise EvaluationError("no margin to take the worst of")
    for key, value in margins.items():
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise EvaluationError(f"margin {key} is not a number")
    key = min(margins, key=lambda name: margins[name])
    return key, margins[key]


@dataclass
class Result:
    figures: dict = field(default_factory=dict)
    margins: dict = field(default_factory=dict)
    headroom: dict = field(default_factory=dict)
    error: str = ""

    @property
    def feasible(self):
        return not self.error


def netlist(schematic, folder):
    """The block's simulation netlist, as a subcircuit, from xschem."""
    folder = Path(folder)
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    rcfile = Kit().file("libs.tech/xschem/xschemrc")
    environment = dict(os.environ, HOME=str(home.resolve()), PDK="ihp-sg13g2")
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "-o", str(folder.resolve()),
                           Path(schematic).name], cwd=Path(schematic).parent, capture_output=True, text=True,
                          env=environment)
    path = folder / (Path(schematic).stem + ".spice")
    if done.returncode != 0 or not path.exists():
        raise EvaluationError(f"xschem could not netlist {schematic}: exit {done.returncode}")
    text = path.read_text()
    if "**.subckt lna" not in text or "**.ends" not in text:
        raise EvaluationError(f"xschem's netlist of {schematic} has no lna subcircuit")
    text = text.replace("**.subckt lna", ".subckt lna").replace("**.ends", ".ends")
    text = "\n".join(line for line in text.splitlines() if line.strip().lower() != ".end") + "\n"
    cells = folder / "lna_cells.spice"
    cells.write_text(text)
    return cells.resolve()


def deck(bench, cells, corner, ibias, vdd=None, extra="", seed=None):
    """A bench deck with the corner's models, temperature and parameters, as signoff assembles one.

    With a seed, the corner's mismatch sections are used and the seed fixes the sample.
    """
    info = CORNERS[corner]
    models = Kit().ngspice_models
    suffix = "_mismatch" if seed is not None else ""
    header = [f".lib {models / name} {section}{suffix}" for name, section in info.libraries()]
    if seed is not None:
        header.append(f".option seed={int(seed)}")
    header += [f".temp {info.temp:g}", f".include {LIBRARY}", f".include {cells}"]
    params = dict(vdd=vdd if vdd is not None else info.vdd, tm2_rsheet=info.tm2_rsheet, ibias=ibias)
    text = assemble((DECKS / f"{bench}.spice").read_text(), params=params)
    lines = text.splitlines()
    if extra:
        index = max(number for number, line in enumerate(lines) if line.strip().lower() == ".endc")
        lines[index:index] = extra.splitlines()
    return "\n".join(lines[:1] + header + lines[1:]) + "\n"


def _headroom_prints():
    lines = ["op"]
    for name, device, drain, source in STACK:
        lines.append(f"let {name.lower()}_drain = v(xdut.{drain})")
        lines.append(f"print {name.lower()}_drain")
        lines.append(f"let {name.lower()}_source = v(xdut.{source})")
        lines.append(f"print {name.lower()}_source")
        for variable in ("vds", "vdss"):
            lines.append(f"let {name.lower()}_{variable} = @n.xdut.{device}.nsg13_lv_nmos[{variable}]")
            lines.append(f"print {name.lower()}_{variable}")
    return "\n".join(lines)


def _run(text, folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(Kit().spiceinit, folder / ".spiceinit")
    path = folder / "run.sp"
    path.write_text(text)
    code = NGspiceSimulator.run(path.resolve(), cwd=folder, exe_log=True)
    log = (folder / "run.log").read_text() if (folder / "run.log").exists() else ""
    if code != 0 or re.search(r"^\s*(Error|ERROR)\b", log, re.M):
        detail = next((line for line in log.splitlines() if "rror" in line), f"exit {code}")
        raise EvaluationError(f"ngspice failed in {folder}: {detail.strip()}")
    return {match.group(1).lower(): float(match.group(2)) for match in map(PRINTED.match, log.splitlines()) if match}


def _measure(kind, folder, printed, corner):
    folder = Path(folder)
    try:
        # refuse a false operating point before any figure is taken from the run
        operating.check_rails(folder / operating.FILE)
        # size on the single pi, which the committed schematic was refined on; signoff's post takes the worse
        # of pi and ladder, and sizing on that moves the spirals, which waits for the layout in the loop
        if kind == "sp":
            return sparams.measure_models(folder)["pi"]
        if kind == "noise":
            return noise_measure.figures(folder / "noise.raw", expected_celsius=CORNERS[corner].temp)
        if kind == "iip3":
            return iip3_measure.measure(folder / "iip3.raw", folder / "tones.txt")
        if kind == "dc":
            return {"idd_ma": operating.supply_current_ma(folder / operating.FILE)}
    except MeasureError as error:
        raise EvaluationError(f"{kind} in {folder}: {error}") from None
    return printed


def _checked(folder, printed):
    """What a run printed, once its operating point lies inside the supply rails."""
    try:
        operating.check_rails(Path(folder) / operating.FILE)
    except MeasureError as error:
        raise EvaluationError(f"the run in {folder}: {error}") from None
    return printed


def evaluate(schematic, folder, jobs=2, corners=EVALUATED, two_tone=True):
    """Every binding row's figures and margins at the corners, and the stack's headroom."""
    folder = Path(folder)
    result = Result()
    # spicelib starts ngspice with this process's environment, and the kit's .spiceinit reads PDK
    os.environ["PDK"] = "ihp-sg13g2"
    try:
        cells = netlist(schematic, folder / "netlist")
    except EvaluationError as error:
        result.error = str(error)
        return result
    plan = []
    for corner in corners:
        for ibias in (GAIN_BIAS, SUPPLY_BIAS):
            plan.append(("sp", corner, ibias, None, ""))
            plan.append(("noise", corner, ibias, None, ""))
        plan.append(("dc", corner, SUPPLY_BIAS, 1.2, ""))
    for corner in HEADROOM_CORNERS:
        # the noise bench has an AC source behind Rsrc, which the swing needs
        plan.append(("noise", corner, GAIN_BIAS, None, _headroom_prints()))

    def one(item):
        bench, corner, ibias, vdd, extra = item
        name = f"{bench}{'_headroom' if extra else ''}_{corner}_{ibias}"
        where = folder / name
        printed = _run(deck(bench, cells, corner, ibias, vdd, extra), where)
        return item, (_checked(where, printed) if extra else _measure(bench, where, printed, corner))

    try:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            outcomes = list(pool.map(one, plan))
    except EvaluationError as error:
        result.error = str(error)
        return result
    for (bench, corner, ibias, vdd, extra), values in outcomes:
        if extra:
            for name, _, _, _ in STACK:
                key = name.lower()
                try:
                    room = values[f"{key}_vds"] - values[f"{key}_vdss"]
                except KeyError as error:
                    result.error = f"the headroom run at {corner} printed no {error}"
                    return result
                result.headroom[f"{name}@{corner}"] = room
            continue
        for figure, value in values.items():
            result.figures[f"{bench}.{figure}@{corner}/{ibias}"] = value
    # match, gain and noise at both ends of the bias range, the supply current and mu at its top
    for corner in corners:
        for row, figure, biases in JUDGED:
            worst_value = min(normalised(row, result.figures[f"{figure}@{corner}/{ibias}"]) for ibias in biases)
            result.margins[f"{row}@{corner}"] = worst_value
    if two_tone and "slow" in corners and result.feasible and min(result.margins.values()) >= 0:
        try:
            found = {ibias: _measure("iip3", _two_tone(cells, folder, ibias), {}, "slow") for ibias in BIASES}
        except EvaluationError as error:
            result.error = str(error)
            return result
        for ibias, values in found.items():
            result.figures[f"iip3.iip3_dbm@slow/{ibias}"] = values["iip3_dbm"]
        result.margins["iip3@slow"] = min(normalised("iip3", values["iip3_dbm"]) for values in found.values())
    return result


def _two_tone(cells, folder, ibias):
    where = Path(folder) / f"iip3_slow_{ibias}"
    _run(deck("iip3", cells, "slow", ibias), where)
    return where


def mismatch(schematic, folder, samples=10, jobs=2):
    """S21 of fixed-seed mismatch samples at tt and the low end of the bias range."""
    os.environ["PDK"] = "ihp-sg13g2"
    folder = Path(folder)
    cells = netlist(schematic, folder / "netlist")

    def one(seed):
        where = folder / f"sp_tt_{GAIN_BIAS}_sample_{seed}"
        _run(deck("sp", cells, "tt", GAIN_BIAS, seed=seed), where)
        return _measure("sp", where, {}, "tt")["s21_min_db"]

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, range(1, samples + 1)))
