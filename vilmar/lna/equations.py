"""Design equations of the current-reuse LNA

The forms follow the small-signal models of Hung et al., "A 2-6GHz Broadband CMOS
Low-Noise Amplifier with Current Reuse Topology Utilizing a Noise-Shaping Technique",
section II: Fig. 2 for the input and Fig. 4 for the whole amplifier. The printed
equations are garbled in the extracted text, so each one is derived here by nodal
analysis of the model that the text describes, and the printed form is kept beside
it where the sizing or the tests need it.
"""

import math

import numpy as np
import sympy

s = sympy.Symbol("s")

# input stage of Fig. 2 with Ls kept
Rs, Lg, Ls, Cgs, Cgd, gm, gds, Rfb, Rpar = sympy.symbols("Rs Lg Ls Cgs Cgd gm gds Rfb Rpar", positive=True)
ZL = sympy.Symbol("ZL")

# second stage of Fig. 4
Cd, Cgs2, gm2 = sympy.symbols("Cd Cgs2 gm2", positive=True)
ZX = sympy.Symbol("ZX")
Zout, Rload = sympy.symbols("Zout Rload")

# maximally flat input quality factor
QIN_FLAT = 1 / math.sqrt(2)

# nodes of the input stage: A (after Rs, before Lg), G, S (source of M1), X (drain)
NODES = ("A", "G", "S", "X")


def _input_admittance(source=True):
    """Nodal admittance matrix of Fig. 2 with Ls, Cgd and gds kept.

    Rpar, the parasitic resistance of the gate path, is put in series with Lg. With
    source, the source resistance Rs is tied from A to ground.
    """
    index = {name: number for number, name in enumerate(NODES)}
    matrix = sympy.zeros(len(NODES))

    def branch(a, b, admittance):
        for one, other in ((a, b), (b, a)):
            if one is not None:
                matrix[index[one], index[one]] += admittance
                if other is not None:
                    matrix[index[one], index[other]] -= admittance

    def transconductance(out, into, plus, minus, value):
        # the current value (V(plus) - V(minus)) leaves node out and enters node into
        for node, sign in ((out, 1), (into, -1)):
            if node is None:
                continue
            for control, weight in ((plus, 1), (minus, -1)):
                matrix[index[node], index[control]] += sign * weight * value

    if source:
        branch("A", None, 1 / Rs)
    branch("A", "G", 1 / (s * Lg + Rpar))
    branch("G", "S", s * Cgs)
    branch("S", None, 1 / (s * Ls))
    branch("G", "X", 1 / Rfb + s * Cgd)
    branch("X", "S", gds)
    branch("X", None, 1 / ZL)
    transconductance("X", "S", "G", "S", gm)
    return matrix


def _impedances(source):
    return _input_admittance(source).inv(method="LU")


def input_impedance():
    """Equation (1), derived: the impedance looking into Lg, with Ls, Cgd and gds kept.

    The printed form drops Ls and Cgd. With Ls = Cgd = gds = Rpar = 0 and ZL = RL this
    reduces to input_impedance_printed().
    """
    return sympy.simplify(_impedances(False)[0, 0])


def input_impedance_printed(RL=ZL):
    """Equation (1) as printed: sLg + ((Rfb + RL) / (1 + gm RL)) parallel 1/(sCgs)."""
    feedback = feedback_resistance(RL)
    return s * Lg + feedback / (1 + s * feedback * Cgs)


def feedback_resistance(RL=ZL):
    """The resistance that Rfb presents at the gate, (Rfb + RL) / (1 + gm RL)."""
    return (Rfb + RL) / (1 + gm * RL)


def matching_condition(RL=ZL):
    """Equation (2): the feedback resistance equals the source resistance."""
    return sympy.Eq(feedback_resistance(RL), Rs)


def input_q(resistance, inductance, capacitance, source=Rs):
    """Qin of the second-order Vgs/Vs response of Rs, L and R' parallel C.

    The denominator is s^2 L R' C + s (L + Rs R' C) + (Rs + R'). With R' = Rs its
    natural frequency is sqrt(2 / (L C)), where the paper prints 1 / sqrt(L C), and
    Qin = 0.707 holds exactly when L = Rs^2 C.
    """
    return sympy.sqrt((source + resistance) * inductance * resistance * capacitance) / (
        inductance + source * resistance * capacitance)


def input_natural_frequency(resistance, inductance, capacitance, source=Rs):
    return sympy.sqrt((source + resistance) / (inductance * resistance * capacitance))


def first_stage_gain():
    """V(X) over the source EMF Vs, from Fig. 2 with the source resistance in place."""
    return sympy.simplify(_impedances(True)[3, 0] / Rs)


def transfer():
    """Equation (3), derived: Vload / Vs of Fig. 4.

    The first stage is first_stage_gain() with ZL the whole load at X. Cd and Cgs2
    divide V(X) onto the gate of M2, whose drain current the cascode passes to the
    output node unchanged (the current buffer of Fig. 4). Zout is the output node's own
    impedance (LL parallel RL and its capacitance), and Rload the load reached through
    the series branch of Cout and Lout, whose impedance is Zseries.
    """
    zseries = sympy.Symbol("Zseries")
    divider = Cd / (Cd + Cgs2)
    node = -gm2 / (1 / Zout + 1 / (zseries + Rload))
    return first_stage_gain() * divider * node * Rload / (zseries + Rload)


def noise_factor():
    """Equation (4), derived: the transimpedances to X from which the input stage's noise factor is built.

    It returns gamma and the transimpedances from the source, the feedback resistor and the
    drain; Numeric.noise_factor forms F from them with every source at 290 K.

    Sources: Rs, Rpar (in series with Rs, so it adds Rpar / Rs), Rfb between G and X,
    and M1's drain current 4 k T gamma gm between X and S. The printed form leaves out
    Rfb and writes the drain part as gamma / (gm Rs Qin^2) times the shaping of the
    input network. The second stage is left out, as in the paper.
    """
    gamma = sympy.Symbol("gamma", positive=True)
    impedances = _impedances(True)
    from_source = impedances[3, 0]
    from_feedback = impedances[3, 1] - impedances[3, 3]
    from_drain = impedances[3, 3] - impedances[3, 2]
    return gamma, from_source, from_feedback, from_drain


class Numeric:
    """The derived equations as numpy functions of frequency and element values."""

    def __init__(self):
        names = (Rs, Lg, Ls, Cgs, Cgd, gm, gds, Rfb, Rpar, ZL)
        self.names = [str(name) for name in names]
        impedances = _impedances(True)
        self._open = sympy.lambdify((s, *names), _impedances(False)[0, 0], "numpy")
        self._to_x = [sympy.lambdify((s, *names), impedances[3, column], "numpy") for column in range(4)]

    def _arguments(self, values):
        missing = [name for name in self.names if name not in values]
        if missing:
            raise KeyError(f"missing element values {', '.join(missing)}")
        return [values[name] for name in self.names]

    def zin(self, frequency, values):
        point = 2j * np.pi * np.asarray(frequency, dtype=float)
        load = values["ZL"](frequency) if callable(values["ZL"]) else values["ZL"]
        return self._open(point, *self._arguments(dict(values, ZL=load)))

    def transimpedances(self, frequency, values):
        point = 2j * np.pi * np.asarray(frequency, dtype=float)
        load = values["ZL"](frequency) if callable(values["ZL"]) else values["ZL"]
        arguments = self._arguments(dict(values, ZL=load))
        return [function(point, *arguments) for function in self._to_x]

    def first_stage_gain(self, frequency, values):
        return self.transimpedances(frequency, values)[0] / values["Rs"]

    def noise_factor(self, frequency, values, gamma):
        """F of the input stage; 4kT cancels, so each part is a resistance or conductance."""
        source, gate, drain_source, drain = self.transimpedances(frequency, values)
        from_source = np.abs(source) ** 2 / values["Rs"]
        from_parasitic = np.abs(source) ** 2 * values["Rpar"] / values["Rs"] ** 2
        from_feedback = np.abs(gate - drain) ** 2 / values["Rfb"]
        from_drain = np.abs(drain - drain_source) ** 2 * gamma * values["gm"]
        return 1 + (from_parasitic + from_feedback + from_drain) / from_source


def output_transfer(frequency, cd, cgs2, gm2_value, zout, zseries, rload):
    """V(load) / V(X) of the second stage for numbers, as in transfer()."""
    divider = cd / (cd + cgs2)
    node = -gm2_value / (1 / zout + 1 / (zseries + rload))
    return divider * node * rload / (zseries + rload)
