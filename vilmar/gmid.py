"""gm/ID tables of the kit's low-voltage MOS"""

import math
import os
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vilmar import raw
from vilmar.kit import CORNERS, MOS_CORNERS, Kit, KitError, corner as kit_corner, mos_corner
from vilmar.spice import SpiceError, run_deck

# sweep grid
DEVICES = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}
TABLE_CORNERS = MOS_CORNERS
# The LNA uses 0.13 um only; 0.5 and 1 um are kept for the bias block. The
# lengths are as many as the budget of make bench-tables allows (doc/gmid.md).
LENGTHS = (0.13, 0.24, 0.5, 1.0, 2.0)
VGS_STEP = 0.01
VGS_POINTS = 121
# 50 mV from 0.1 to 0.5 V, where the LNA's M1 and M2 sit, and a few points above
VDS = (0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.8, 1.0, 1.2)
VSB = (0.0, 0.25, 0.5, 0.75)

# The tables hold 5 um fingers, as the LNA's transistors are drawn, in a device of 20 of them.
# The kit's model adds about 2 fF of gate capacitance a device whatever its size, so a device
# of two fingers reads 15% more Cgg per width than the 50 to 160 fingers of the LNA's.
WIDTH = 100.0
FINGERS = 20

# Capacitances come from Im(I)/omega at a frequency low enough that the gate
# resistance does not show, and gamma from the channel noise at 1 GHz, above
# the flicker corner.
F_AC = 100e6
F_NOISE = 1e9
BOLTZMANN = 1.380649e-23

DEFAULT_FOLDER = Path("build/gmid")
STORED = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "css", "cds", "cdg", "csg", "csd",
          "ft", "gamma")
PER_WIDTH = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "css", "cds", "cdg", "csg", "csd")
# PSP operating-point values read from each gate-driven copy
OP_VARS = ("gm", "gds", "gmb", "vth", "vdss")

# figure names of the lookup, as in the gm/ID starter kits
FIGURES = {
    "ID_W": ("id A/um", lambda t: t["id"]),
    "GM_W": ("gm S/um", lambda t: t["gm"]),
    "GDS_W": ("gds S/um", lambda t: t["gds"]),
    "GMB_W": ("gmb S/um", lambda t: t["gmb"]),
    "CGG_W": ("Cgg F/um", lambda t: t["cgg"]),
    "CGS_W": ("Cgs F/um", lambda t: t["cgs"]),
    "CGD_W": ("Cgd F/um", lambda t: t["cgd"]),
    "CDD_W": ("Cdd F/um", lambda t: t["cdd"]),
    "CSS_W": ("Css F/um", lambda t: t["css"]),
    "CDS_W": ("Cds F/um", lambda t: t["cds"]),
    "CDG_W": ("Cdg F/um", lambda t: t["cdg"]),
    "CSG_W": ("Csg F/um", lambda t: t["csg"]),
    "CSD_W": ("Csd F/um", lambda t: t["csd"]),
    "VTH": ("Vth V", lambda t: t["vth"]),
    "VDSAT": ("VDsat V", lambda t: t["vdsat"]),
    "FT": ("fT Hz", lambda t: t["ft"]),
    "GAMMA": ("gamma", lambda t: t["gamma"]),
    "GM_ID": ("gm/ID 1/V", lambda t: t["gm"] / t["id"]),
    "GDS_ID": ("gds/ID 1/V", lambda t: t["gds"] / t["id"]),
    "GM_GDS": ("gm/gds", lambda t: t["gm"] / t["gds"]),
    "GMB_GM": ("gmb/gm", lambda t: t["gmb"] / t["gm"]),
    "CGD_CGG": ("Cgd/Cgg", lambda t: t["cgd"] / t["cgg"]),
}


class TableError(Exception):
    """A table cannot be built, read or looked up as asked."""


def vgs_grid():
    return np.round(np.arange(VGS_POINTS) * VGS_STEP, 6)


def table_path(device, corner, folder=DEFAULT_FOLDER):
    return Path(folder) / f"{device}_{corner}.npz"


def _device(device):
    if device not in DEVICES:
        raise TableError(f"unknown device {device} (known: {', '.join(DEVICES)})")
    return DEVICES[device]


def _corner(name):
    if name not in TABLE_CORNERS:
        raise TableError(f"no tables at corner {name} (known: {', '.join(TABLE_CORNERS)})")
    return kit_corner(name)


def table_corner(name):
    """The corner whose table holds a corner of the kit: the one with its MOS library and temperature."""
    if name not in CORNERS:
        raise TableError(f"no tables at corner {name} (known: {', '.join(CORNERS)})")
    try:
        found = mos_corner(name)
    except KitError as error:
        raise TableError(str(error)) from None
    _corner(found)
    return found


# sweep deck
@dataclass(frozen=True)
class Run:
    """One deck: a device at a corner, one length and one VSB, every VDS of the grid."""

    device: str
    corner: str
    length: float
    vsb: float

    @property
    def name(self):
        return f"{self.device}_{self.corner}_L{self.length:g}_VSB{self.vsb:g}"

    def deck(self):
        """Three copies of the device at each VDS: one with the gate driven, one the drain, one the source.

        Every terminal but the bulk of each copy has a 0 V source of its own, so one AC run gives the gate,
        drain and source currents for each driven terminal, the nine capacitances of the three.
        """
        sign = _device(self.device)
        corner = _corner(self.corner)
        length = f"{self.length:g}u"
        instance = f"{self.device} w={WIDTH:g}u l={length} ng={FINGERS}"
        model = "n" + self.device
        lines = [
            f"* gm/ID sweep of {self.device} at {self.corner}, L = {self.length:g} um, VSB = {self.vsb:g} V",
            f".lib cornerMOSlv.lib {corner.mos}",
            f".temp {corner.temp:g}",
            "vgate gate 0 0",
            "vgateac gateac gate 0 ac 1",
            "vdrainac drainac 0 0 ac 1",
            "vsourceac sourceac 0 0 ac 1",
            f"vbulk bulk 0 {-sign * self.vsb:g}",
        ]
        total = "0"
        for d, vds in enumerate(VDS):
            lines += [
                f"vdrain{d} drain{d} 0 {sign * vds:g}",
                f"vdrainac{d} drainac{d} drainac {sign * vds:g}",
                f"vgg{d} gateac gg{d} 0",
                f"vid{d} drain{d} dg{d} 0",
                f"vsg{d} 0 sg{d} 0",
                f"xg{d} dg{d} gg{d} sg{d} bulk {instance}",
                f"hsum{d} sum{d} {total} vid{d} 1",
                f"vgd{d} gate gd{d} 0",
                f"vdd{d} drainac{d} dd{d} 0",
                f"vsdd{d} 0 sdd{d} 0",
                f"xd{d} dd{d} gd{d} sdd{d} bulk {instance}",
                f"vgs{d} gate gs{d} 0",
                f"vsd{d} drain{d} sd{d} 0",
                f"vss{d} sourceac ss{d} 0",
                f"xs{d} sd{d} gs{d} ss{d} bulk {instance}",
            ]
            total = f"sum{d}"
        drains = range(len(VDS))
        operating = [f"  let {var}{d} = @n.xg{d}.{model}[{var}]" for d in drains for var in OP_VARS]
        op_vectors = " ".join(["vgs"] + [f"i(vid{d})" for d in drains]
                              + [f"{var}{d}" for d in drains for var in OP_VARS])
        ac_sources = ("vgg", "vid", "vsg", "vgd", "vdd", "vsdd", "vgs", "vsd", "vss")
        ac_vectors = " ".join(f"i({source}{d})" for d in drains for source in ac_sources)
        noise_vectors = " ".join(f"onoise_n.xg{d}.{model}_idid" for d in drains)
        currents = " ".join(f"i({source}{d})" for d in drains for source in ac_sources)
        lines += [
            ".control",
            "set num_threads=1",
            "set filetype=ascii",
            "set appendwrite",
            # keep only what is written, which halves the run's time; noise needs its spectrum kept
            f"save {currents} onoise_spectrum {noise_vectors}",
            "let step = 0",
            f"while step < {VGS_POINTS}",
            f"  let vgate = {sign} * step * {VGS_STEP:g}",
            "  alter vgate dc = $&vgate",
            "  op",
            f"  let vgs = step * {VGS_STEP:g}",
            *operating,
            f"  write sweep.raw {op_vectors}",
            f"  ac lin 1 {F_AC:g} {F_AC:g}",
            f"  write sweep.raw {ac_vectors}",
            f"  noise v({total}) vgateac lin 1 {F_NOISE:g} {F_NOISE:g} 1",
            "  setplot noise1",
            f"  write sweep.raw {noise_vectors}",
            "  destroy all",
            "  let step = step + 1",
            "end",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def figures(self, plots):
        """Per-width figures of this run, each shaped (VDS, VGS)."""
        expected = 3 * VGS_POINTS
        if len(plots) != expected:
            raise TableError(f"run {self.name} wrote {len(plots)} plots, not {expected}")
        model = "n" + self.device
        temperature = _corner(self.corner).temp + 273.15
        shape = (len(VDS), VGS_POINTS)
        figures = {name: np.full(shape, np.nan) for name in STORED}
        grid = vgs_grid()
        omega = 2 * math.pi * F_AC
        for step in range(VGS_POINTS):
            op, ac, noise = plots[3 * step: 3 * step + 3]
            kinds = (op.name, ac.name, noise.name)
            if kinds != ("Operating Point", "AC Analysis", "Noise Spectral Density Curves"):
                raise TableError(f"run {self.name} step {step} wrote the plots {kinds}")
            vgs = op["vgs"][0]
            if abs(vgs - grid[step]) > 1e-9:
                raise TableError(f"run {self.name} step {step} is at VGS {vgs:g} V, not {grid[step]:g} V")
            for d in range(len(VDS)):
                at = (d, step)
                figures["id"][at] = DEVICES[self.device] * op[f"i(vid{d})"][0]
                for var, name in zip(OP_VARS, ("gm", "gds", "gmb", "vth", "vdsat")):
                    figures[name][at] = op[f"{var}{d}"][0]
                figures["cgg"][at] = ac[f"i(vgg{d})"][0].imag / omega
                figures["cgd"][at] = -ac[f"i(vgd{d})"][0].imag / omega
                figures["cgs"][at] = -ac[f"i(vgs{d})"][0].imag / omega
                figures["cdd"][at] = ac[f"i(vdd{d})"][0].imag / omega
                figures["css"][at] = ac[f"i(vss{d})"][0].imag / omega
                figures["cds"][at] = -ac[f"i(vsd{d})"][0].imag / omega
                figures["cdg"][at] = -ac[f"i(vid{d})"][0].imag / omega
                figures["csg"][at] = -ac[f"i(vsg{d})"][0].imag / omega
                figures["csd"][at] = -ac[f"i(vsdd{d})"][0].imag / omega
                density = noise[f"onoise_n.xg{d}.{model}_idid"][0]
                gm = op[f"gm{d}"][0]
                figures["gamma"][at] = density ** 2 / (4 * BOLTZMANN * temperature * gm) if gm > 0 else np.inf
        figures["ft"] = figures["gm"] / (2 * math.pi * figures["cgg"])
        for name in PER_WIDTH:
            figures[name] = figures[name] / WIDTH
        return figures


def runs(devices=None, corners=None):
    devices = list(devices or DEVICES)
    corners = list(corners or TABLE_CORNERS)
    for device in devices:
        _device(device)
    for name in corners:
        _corner(name)
    return [Run(device, name, length, vsb) for device in devices for name in corners for length in LENGTHS
            for vsb in VSB]


def kit_version(kit):
    """The kit's release heading and a digest of its MOS model files."""
    import hashlib

    heading = "no release heading"
    changelog = kit.root / "CHANGELOG.md"
    if changelog.exists():
        for line in changelog.read_text().splitlines():
            if line.startswith("## ["):
                heading = line[3:].strip()
                break
    digest = hashlib.sha256()
    models = kit.ngspice_models
    for name in ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib", "sg13g2_moslv_stat.lib"):
        path = models / name
        if not path.exists():
            raise KitError(f"kit {kit.name} has no {path.name}")
        digest.update(path.read_bytes())
    return f"{kit.name} {heading}, MOS models sha256 {digest.hexdigest()[:16]}"


def _run_one(run, kit, folder):
    started = time.perf_counter()
    where = Path(folder) / "runs" / run.name
    (where / "sweep.raw").unlink(missing_ok=True)
    run_deck(run.deck(), where, kit)
    figures = run.figures(raw.read(where / "sweep.raw"))
    return figures, time.perf_counter() - started


def jobs_default():
    return len(os.sched_getaffinity(0))


def build(kit, folder=DEFAULT_FOLDER, devices=None, corners=None, jobs=None, report=print):
    """Run every sweep of the grid and write a table for each device and corner."""
    planned = runs(devices, corners)
    jobs = jobs or jobs_default()
    version = kit_version(kit)
    folder = Path(folder)
    report(f"tables: {len(planned)} runs on {jobs} workers into {folder}")
    results = {}
    started = time.perf_counter()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = {pool.submit(_run_one, run, kit, folder): run for run in planned}
        failures = []
        for done in as_completed(pending):
            run = pending[done]
            try:
                figures, seconds = done.result()
            except (SpiceError, raw.RawError, TableError) as error:
                failures.append(f"{run.name}: {error}")
                report(f"tables: {run.name} failed: {error}")
                continue
            results[run] = (figures, seconds)
            report(f"tables: {run.name} {seconds:.2f} s")
    if failures:
        raise TableError(f"{len(failures)} of {len(planned)} runs failed, first {failures[0]}")
    total = time.perf_counter() - started
    written = []
    for device in dict.fromkeys(run.device for run in planned):
        for name in dict.fromkeys(run.corner for run in planned):
            # each run is (VDS, VGS): stack VSB as the third axis, then L as the first
            stacked = {figure: np.stack([np.stack([results[Run(device, name, length, vsb)][0][figure]
                                                   for vsb in VSB], axis=1) for length in LENGTHS])
                       for figure in STORED}
            path = table_path(device, name, folder)
            write(path, device, name, stacked, version)
            written.append(path)
    seconds = [entry[1] for entry in results.values()]
    report(f"tables: {len(planned)} runs in {total:.1f} s on {jobs} workers, "
           f"{sum(seconds) / len(seconds):.2f} s a run, {len(written)} tables written")
    return written, total, seconds


# table files
def write(path, device, corner, figures, version):
    info = _corner(corner)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial.npz")
    np.savez_compressed(
        partial,
        device=device, corner=corner, library=info.mos, temp_c=info.temp, vdd=info.vdd, kit=version,
        width_um=WIDTH, fingers=FINGERS, f_ac_hz=F_AC, f_noise_hz=F_NOISE,
        length_um=np.array(LENGTHS), vgs=vgs_grid(), vds=np.array(VDS), vsb=np.array(VSB),
        **figures,
    )
    partial.replace(path)


class Table:
    """One device at one corner: figures per unit width on an (L, VDS, VSB, VGS) grid."""

    def __init__(self, path):
        path = Path(path)
        self.path = path
        if not path.exists():
            raise TableError(f"no table {path}; run vilmar tables")
        try:
            with np.load(path, allow_pickle=False) as data:
                stored = {key: data[key] for key in data.files}
        except (OSError, ValueError, zipfile.BadZipFile, EOFError) as error:
            raise TableError(f"table {path} cannot be read: {error}") from None
        needed = ("device", "corner", "kit", "length_um", "vgs", "vds", "vsb") + STORED
        missing = [key for key in needed if key not in stored]
        if missing:
            raise TableError(f"table {path} has no {', '.join(missing)}; it is from another version of "
                             "vilmar/gmid.py, so build it again with vilmar tables")
        self.device = str(stored["device"])
        self.corner = str(stored["corner"])
        self.kit = str(stored["kit"])
        self.axes = tuple(np.asarray(stored[key], dtype=float) for key in ("length_um", "vds", "vsb", "vgs"))
        for name, axis in zip(("length_um", "vds", "vsb", "vgs"), self.axes):
            if axis.ndim != 1 or len(axis) < 2 or not np.all(np.diff(axis) > 0):
                raise TableError(f"table {path} has a garbled {name} axis")
        shape = tuple(len(axis) for axis in self.axes)
        self.figures = {}
        for name in STORED:
            values = np.asarray(stored[name], dtype=float)
            if values.shape != shape:
                raise TableError(f"table {path}: {name} is shaped {values.shape}, not {shape}")
            if np.isnan(values).any():
                raise TableError(f"table {path}: {name} holds NaN")
            self.figures[name] = values
        self.derived = {}

    @property
    def lengths(self):
        return self.axes[0]

    def grid(self, figure):
        """A figure of the lookup on the whole grid."""
        key = figure.upper()
        if key not in FIGURES:
            raise TableError(f"unknown figure {figure} (known: {', '.join(FIGURES)})")
        if key not in self.derived:
            with np.errstate(divide="ignore", invalid="ignore"):
                self.derived[key] = FIGURES[key][1](self.figures)
        return self.derived[key]

    def _inside(self, name, value, axis):
        low, high = axis[0], axis[-1]
        tolerance = 1e-9 * max(1.0, abs(high))
        if not (low - tolerance <= value <= high + tolerance):
            raise TableError(f"{name} {value:g} is outside the table's {low:g} to {high:g} "
                             f"({self.device} at {self.corner})")
        return min(max(value, low), high)

    def curve(self, figure, length, vds, vsb=0.0):
        """A figure against the VGS grid at one L, VDS and VSB, interpolated linearly between grid lines."""
        point = [self._inside("L", length, self.axes[0]), self._inside("VDS", vds, self.axes[1]),
                 self._inside("VSB", vsb, self.axes[2])]
        values = self.grid(figure)
        for axis, at in zip(self.axes[:3], point):
            values = _along_first(values, axis, at)
        return values

    def lookup(self, figure, L, VDS, VSB=0.0, VGS=None, GM_ID=None, ID_W=None):
        """A figure at one bias, given by exactly one of VGS, GM_ID or ID_W."""
        given = [(name, value) for name, value in (("VGS", VGS), ("GM_ID", GM_ID), ("ID_W", ID_W))
                 if value is not None]
        if len(given) != 1:
            raise TableError("give exactly one of VGS, GM_ID and ID_W")
        vgs = self.vgs_at(L, VDS, VSB, **dict(given))
        if figure.upper() == "VGS":
            return vgs
        return float(np.interp(vgs, self.axes[3], self.curve(figure, L, VDS, VSB)))

    def vgs_at(self, L, VDS, VSB=0.0, VGS=None, GM_ID=None, ID_W=None):
        if VGS is not None:
            return self._inside("VGS", VGS, self.axes[3])
        vgs = self.axes[3]
        if GM_ID is not None:
            # The branch is read from the strong-inversion end down to where gm/ID stops rising, as the
            # ID/W branch below. In deep weak inversion a leakage current near zero can give a spike of
            # gm/ID above the true peak, or the plateau can wiggle; neither cuts strong inversion off.
            ratio = self.curve("GM_ID", L, VDS, VSB)
            end = len(ratio)
            branch = _monotonic(ratio[::-1], falling=False)
            values, inputs = ratio[end - branch:][::-1], vgs[end - branch:][::-1]
            return _invert("gm/ID", GM_ID, values, inputs, self)
        density = self.curve("ID_W", L, VDS, VSB)
        end = len(density)
        branch = _monotonic(density[::-1], falling=True)
        values, inputs = density[end - branch:], vgs[end - branch:]
        return _invert("ID/W", ID_W, values, inputs, self)

    def peak(self, figure, L, VDS, VSB=0.0):
        """The VGS on the grid where a figure is greatest, and its value there."""
        values = self.curve(figure, L, VDS, VSB)
        index = greatest(values)
        return float(self.axes[3][index]), float(values[index])

    def gm_id_at_peak_ft(self, L, VDS, VSB=0.0):
        vgs, _ = self.peak("FT", L, VDS, VSB)
        return self.lookup("GM_ID", L, VDS, VSB, VGS=vgs)


def greatest(values):
    """Index of the greatest finite value, the first one on a tie."""
    values = np.asarray(values, dtype=float)
    finite = np.isfinite(values)
    if not finite.any():
        raise TableError("no finite value to pick the greatest from")
    return int(np.argmax(np.where(finite, values, -np.inf)))


def least(values):
    """Index of the least finite value, the first one on a tie."""
    values = np.asarray(values, dtype=float)
    finite = np.isfinite(values)
    if not finite.any():
        raise TableError("no finite value to pick the least from")
    return int(np.argmin(np.where(finite, values, np.inf)))


def _monotonic(values, falling):
    """How many leading values keep falling (or rising) strictly."""
    steps = np.diff(values)
    bad = np.nonzero(~(steps < 0) if falling else ~(steps > 0))[0]
    return int(bad[0]) + 1 if len(bad) else len(values)


def _invert(name, target, values, inputs, table):
    if len(values) < 2:
        raise TableError(f"{name} has no monotonic branch to look up ({table.device} at {table.corner})")
    low, high = float(values[0]), float(values[-1])
    if not (low <= target <= high):
        raise TableError(f"{name} {target:g} is outside the table's {low:.4g} to {high:.4g} at this L, VDS and VSB "
                         f"({table.device} at {table.corner})")
    return float(np.interp(target, values, inputs))


def _along_first(values, axis, at):
    """Linear interpolation along the first axis of an array."""
    upper = int(np.searchsorted(axis, at))
    if upper == 0:
        return values[0]
    if upper >= len(axis):
        return values[-1]
    if axis[upper] == at:
        # on a grid line, so that an infinite gamma (gm <= 0) on the line below gives no NaN
        return values[upper]
    lower = upper - 1
    fraction = (at - axis[lower]) / (axis[upper] - axis[lower])
    return values[lower] * (1 - fraction) + values[upper] * fraction


_LOADED = {}


def load(device, corner, folder=DEFAULT_FOLDER):
    """The table of a device at any corner of the kit, read once.

    A corner without a table of its own (ss_bcs, ff_wcs) gets the table of the corner
    with its MOS library and temperature.
    """
    _device(device)
    held = table_corner(corner)
    path = table_path(device, held, folder)
    key = str(path.resolve())
    stamp = path.stat().st_mtime_ns if path.exists() else None
    if key not in _LOADED or _LOADED[key][0] != stamp:
        table = Table(path)
        if table.device != device or table.corner != held:
            raise TableError(f"table {path} holds {table.device} at {table.corner}, not {device} at {held}")
        _LOADED[key] = (stamp, table)
    return _LOADED[key][1]
