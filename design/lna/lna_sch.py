"""Type out the LNA schematic lna.sch

The sizes it writes are placeholders; `vilmar size lna` writes the real ones.
Each pin is joined to its net by a label placed on it.
"""

from pathlib import Path

HEADER = """v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2 to 6 GHz current-reuse LNA. Typed out by lna_sch.py; the sizes are written by vilmar size lna.} -200 -560 0 0 0.4 0.4 {}
"""

# symbol, pins as (name, x, y), attribute template
NMOS = ("sg13g2_pr/sg13_lv_nmos.sym", (("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)),
        "l=0.13u\nw=5u\nng=1\nm=1\nmodel=sg13_lv_nmos\nspiceprefix=X")
RPPD = ("sg13g2_pr/rppd.sym", (("P", 0, -30), ("M", 0, 30)),
        "w=1e-6\nl=1e-6\nmodel=rppd\nbody=VSS\nspiceprefix=X\nb=0\nm=1")
CMIM = ("sg13g2_pr/cap_cmim.sym", (("c0", 0, -30), ("c1", 0, 30)),
        "model=cap_cmim\nw=10e-6\nl=10e-6\nm=1\nspiceprefix=X")
SPIRAL = ("sg13g2_pr/inductor.sym", (("p", 0, -30), ("m", 0, 30), ("sub", 30, 30)),
          "w=8e-6\ns=2e-6\nd=80e-6\nnr_r=2\nm=1\ndevice=inductor\nspiceprefix=X")

# name, kind, nets in pin order
DEVICES = (
    ("Cin1", CMIM, ("a", "RFIN")),
    ("Cin2", CMIM, ("a", "RFIN")),
    ("Lg", SPIRAL, ("a", "g", "VSS")),
    ("M1", NMOS, ("x", "g", "s1", "VSS")),
    ("Ls", SPIRAL, ("s1", "VSS", "VSS")),
    ("Cfb", CMIM, ("x", "fb")),
    ("Rfb", RPPD, ("fb", "g")),
    ("Ld", SPIRAL, ("x", "y", "VSS")),
    ("Cbyp1", CMIM, ("y", "VSS")),
    ("Cbyp2", CMIM, ("y", "VSS")),
    ("Cd1", CMIM, ("x", "g2")),
    ("Cd2", CMIM, ("x", "g2")),
    ("M2", NMOS, ("z", "g2", "y", "VSS")),
    ("M3", NMOS, ("o", "g3", "z", "VSS")),
    ("Rg3", RPPD, ("VDD", "g3")),
    ("Cdec", CMIM, ("g3", "VSS")),
    ("LL", SPIRAL, ("VDD", "o", "VSS")),
    ("RL", RPPD, ("VDD", "o")),
    ("Cout1", CMIM, ("o", "o2")),
    ("Cout2", CMIM, ("o", "o2")),
    ("Lout", SPIRAL, ("o2", "RFOUT", "VSS")),
    ("Mref", NMOS, ("r", "IBIAS", "VSS", "VSS")),
    ("Mrep", NMOS, ("IBIAS", "vdiv", "r", "VSS")),
    ("Rb1", RPPD, ("IBIAS", "g")),
    ("Rdiv1", RPPD, ("VDD", "vdiv")),
    ("Rdiv2", RPPD, ("vdiv", "VSS")),
    ("Cdiv", CMIM, ("vdiv", "VSS")),
    ("Rb2", RPPD, ("vdiv", "g2")),
)
PORTS = (("RFIN", "ipin"), ("RFOUT", "opin"), ("IBIAS", "ipin"), ("VDD", "iopin"), ("VSS", "iopin"))


def main():
    lines = [HEADER.rstrip("\n")]
    label = 0
    for index, (name, (symbol, pins, attributes), nets) in enumerate(DEVICES):
        x, y = 200 * (index % 6), 200 * (index // 6)
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name}\n{attributes}\n}}")
        for (pin, dx, dy), net in zip(pins, nets):
            label += 1
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{label} sig_type=std_logic lab={net}}}")
    for index, (port, kind) in enumerate(PORTS):
        lines.append(f"C {{{kind}.sym}} {-200} {100 * index} 0 0 {{name=p{index + 1} lab={port}}}")
    Path(__file__).with_name("lna.sch").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
