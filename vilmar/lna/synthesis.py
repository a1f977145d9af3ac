"""Spiral synthesis for a target inductance."""

import math
import numbers
from collections import Counter
from dataclasses import dataclass

from vilmar.kit import corner
from vilmar.layout.spiral import Spiral as DrawnSpiral
from vilmar.layout.tech import LayoutError
from vilmar.spiral import LumpedModel, Spiral, current_sheet_inductance

MAX_OUTER = 250.0
FREQUENCY = 4e9
WIDTHS = tuple(4 + 0.5 * step for step in range(17))
TURNS = range(1, 7)
TOLERANCE = 0.01

# Keep the self-resonance at least twice the top of the 2 to 6 GHz band
LEAST_RESONANCE = 2 * 6e9

# Reasons a spiral of the grid is left out, in the order the refusal lists them
REASONS = {
    "budget": "cannot reach it within the budget",
    "small": "overshoot it at their least drawable diameter",
    "grid": "miss it by more than the tolerance on the diameter grid",
    "drawing": "are refused by the spiral primitive",
    "resonance": "resonate too low",
}


class SynthesisError(ValueError):
    """An inductance that no spiral of the search grid can realise, or a garbled request."""


@dataclass(frozen=True)
class Candidate:
    """One spiral of the search grid with its model figures.

    Lengths are in um, inductance is the current-sheet Ls in H, quality is Q at the
    synthesis frequency and resonance the self-resonant frequency in Hz.
    """

    w: float
    s: float
    d: float
    turns: int
    inductance: float
    quality: float
    resonance: float
    outer_diameter: float

    @property
    def spiral(self):
        return Spiral(self.w, self.s, self.d, self.turns)


def pick(candidates):
    """The candidate of highest Q, then of least outer diameter, then of least width and fewest turns."""
    candidates = list(candidates)
    if not candidates:
        raise SynthesisError("there is no candidate to pick from")
    for candidate in candidates:
        if not math.isfinite(candidate.quality):
            raise SynthesisError(f"candidate {candidate} has no finite Q")
    return min(candidates, key=lambda c: (-c.quality, c.outer_diameter, c.w, c.turns, c.d, c.s))


def least_spacing(tech):
    """The least TopMetal2 spacing of the spiral primitive, on the grid that its halves need."""
    step = 2 * tech.grid
    least = max(tech.rule("TM2_b"), tech.rule("TM1_b"))
    return round(math.ceil(least / step - 1e-6) * step, 6)


def _real(name, value, unit, least=0.0, strict=True):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise SynthesisError(f"{name} = {value!r} is not a number")
    value = float(value)
    low = value <= least if strict else value < least
    if not math.isfinite(value) or low:
        bound = "above" if strict else "at least"
        raise SynthesisError(f"{name} = {value!r} {unit} must be a finite number {bound} {least:g}")
    return value


def _on_grid(name, value, step):
    steps = value / step
    if abs(steps - round(steps)) > 1e-6:
        raise SynthesisError(f"{name} = {value:g} um is not a multiple of {step:g} um")
    return round(round(steps) * step, 6)


def _grid(tech, widths, spacing, turns):
    """Checked and sorted widths, spacing and turns."""
    step = 2 * tech.grid
    least = least_spacing(tech)
    if spacing is None:
        spacing = least
    else:
        spacing = _on_grid("spacing", _real("spacing", spacing, "um"), step)
        if spacing < least - 1e-9:
            raise SynthesisError(f"spacing = {spacing:g} um is below {least:g} um, the least TopMetal2 spacing")

    widths = list(widths)
    turns = list(turns)
    if not widths or not turns:
        raise SynthesisError("the search grid needs at least one width and one number of turns")
    widths = sorted({_on_grid("width", _real("width", width, "um"), step) for width in widths})
    whole = set()
    for count in turns:
        _real("turns", count, "", least=1.0, strict=False)
        if count != int(count):
            raise SynthesisError(f"turns = {count!r} is not a whole number")
        whole.add(int(count))
    return widths, spacing, sorted(whole)


def _solve(target, w, s, turns, low, high, step, tolerance):
    """The diameter index in [low, high] whose Ls is nearest the target, or the reason there is none.

    Ls grows with d at fixed w, s and turns, so a bisection over the grid indices finds
    the first index at or above the target.
    """

    def inductance(index):
        return current_sheet_inductance(Spiral(w, s, index * step, turns))

    if high < low:
        return None, "budget"
    if inductance(high) < target * (1 - tolerance):
        return None, "budget"
    if inductance(low) > target * (1 + tolerance):
        return None, "small"

    # bisect to the first index at or above the target
    below, above = low - 1, high
    while above - below > 1:
        middle = (below + above) // 2
        if inductance(middle) >= target:
            above = middle
        else:
            below = middle

    # take the nearer of the two neighbours
    options = [index for index in (below, above) if low <= index <= high]
    index = min(options, key=lambda option: (abs(inductance(option) - target), option))
    if abs(inductance(index) - target) > tolerance * target:
        return None, "grid"
    return index, None


def _candidate(tech, target, w, s, turns, max_outer, frequency, rsheet, tolerance, least_resonance):
    """The spiral of one width and number of turns that realises the target, or the reason it is left out."""
    step = 2 * tech.grid

    # bound the diameter by the drawing rules and the budget
    low = math.ceil(DrawnSpiral.least_diameter(tech, w, s, turns) / step - 1e-6)
    high = math.floor((max_outer - 2 * turns * w - 2 * (turns - 1) * s) / step + 1e-6)
    index, reason = _solve(target, w, s, turns, low, high, step, tolerance)
    if reason:
        return None, reason
    d = round(index * step, 6)

    # confirm with the primitive and the budget
    try:
        DrawnSpiral.check(tech, w, s, d, turns)
    except LayoutError:
        return None, "drawing"
    spiral = Spiral(w, s, d, turns)
    if spiral.outer_diameter > max_outer + 1e-9:
        return None, "budget"

    # rate at the synthesis frequency
    model = LumpedModel(spiral, rsheet)
    resonance = model.self_resonance()
    if resonance < least_resonance:
        return None, "resonance"
    candidate = Candidate(w, s, d, turns, model.ls, float(model.quality(frequency)), resonance,
                          round(spiral.outer_diameter, 6))
    return candidate, None


def candidates(inductance, tech, max_outer=MAX_OUTER, frequency=FREQUENCY, rsheet=corner("tt").tm2_rsheet,
               widths=WIDTHS, spacing=None, turns=TURNS, tolerance=TOLERANCE, least_resonance=LEAST_RESONANCE):
    """Every spiral of the search grid that realises the inductance, and a count of those left out by reason.

    The arguments are those of synthesize.
    """
    target = _real("inductance", inductance, "H")
    max_outer = _real("max_outer", max_outer, "um")
    frequency = _real("frequency", frequency, "Hz")
    rsheet = _real("rsheet", rsheet, "ohm/sq")
    tolerance = _real("tolerance", tolerance, "")
    least_resonance = _real("least_resonance", least_resonance, "Hz", strict=False)
    widths, spacing, turns = _grid(tech, widths, spacing, turns)

    found, left_out = [], Counter()
    for w in widths:
        for count in turns:
            candidate, reason = _candidate(tech, target, w, spacing, count, max_outer, frequency, rsheet,
                                           tolerance, least_resonance)
            if candidate:
                found.append(candidate)
            else:
                left_out[reason] += 1
    return found, left_out


def synthesize(inductance, tech, max_outer=MAX_OUTER, frequency=FREQUENCY, rsheet=corner("tt").tm2_rsheet,
               widths=WIDTHS, spacing=None, turns=TURNS, tolerance=TOLERANCE, least_resonance=LEAST_RESONANCE):
    """The TopMetal2 spiral of highest Q at frequency whose Ls is within tolerance of inductance.

    inductance is in H, max_outer is the largest outer diameter in um, rsheet the TM2 sheet
    resistance in ohm/sq and least_resonance the lowest self-resonance accepted, in Hz. The
    search covers every width in widths and every number of turns in turns, at the least
    TopMetal2 spacing of the kit unless spacing is given, and solves d on the grid of the
    spiral primitive for each. Raises SynthesisError when no spiral of the grid qualifies.
    """
    widths, turns = tuple(widths), tuple(turns)
    found, left_out = candidates(inductance, tech, max_outer, frequency, rsheet, widths, spacing, turns,
                                 tolerance, least_resonance)
    if found:
        return pick(found)

    # name the inductance, the budget and what ruled each spiral out
    widths, spacing, turns = _grid(tech, widths, spacing, turns)
    grid = (f"w {widths[0]:g} to {widths[-1]:g} um, s {spacing:g} um, {turns[0]} to {turns[-1]} turns, "
            f"self-resonance at least {least_resonance / 1e9:g} GHz")
    reasons = ", ".join(f"{left_out[key]} {text}" for key, text in REASONS.items() if left_out[key])
    raise SynthesisError(
        f"no spiral realises {inductance * 1e9:g} nH within an outer diameter of {max_outer:g} um "
        f"({grid}). Spirals left out of {sum(left_out.values())}: {reasons}"
    )
