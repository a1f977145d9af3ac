"""gm/ID report with plots"""

import subprocess
from pathlib import Path

import numpy as np

from vilmar.gmid import DEVICES, FINGERS, TABLE_CORNERS, WIDTH, TableError, load

REPORT_VDS = 0.6
REPORT_VSB = 0.0
SAMPLE_GM_ID = (8.0, 12.0, 16.0)


def _commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        raise TableError("the report needs the git commit it is made from") from None
    commit = head.stdout.strip()
    return commit + (" with uncommitted changes" if dirty.stdout.strip() else "")


def _plots(table, folder, report):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    names = []
    figure, axes = pyplot.subplots(1, 3, figsize=(12, 3.6), dpi=80)
    for length in table.lengths:
        ratio = table.curve("GM_ID", length, REPORT_VDS, REPORT_VSB)
        density = table.curve("ID_W", length, REPORT_VDS, REPORT_VSB)
        ft = table.curve("FT", length, REPORT_VDS, REPORT_VSB)
        gamma = table.curve("GAMMA", length, REPORT_VDS, REPORT_VSB)
        # keep the strong-inversion side of the gm/ID peak, where the sizing looks
        start = int(np.argmax(ratio))
        label = f"L {length:g} um"
        axes[0].semilogx(density[start:] * 1e6, ratio[start:], label=label)
        axes[1].plot(ratio[start:], ft[start:] / 1e9, label=label)
        axes[2].plot(ratio[start:], gamma[start:], label=label)
    axes[0].set_xlabel("ID/W (uA/um)")
    axes[0].set_ylabel("gm/ID (1/V)")
    axes[1].set_xlabel("gm/ID (1/V)")
    axes[1].set_ylabel("fT (GHz)")
    axes[2].set_xlabel("gm/ID (1/V)")
    axes[2].set_ylabel("gamma")
    axes[2].set_ylim(0, 2)
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.suptitle(f"{table.device} at {table.corner}, VDS {REPORT_VDS:g} V, VSB {REPORT_VSB:g} V", fontsize=10)
    figure.tight_layout()
    path = folder / f"{table.device}_{table.corner}.png"
    figure.savefig(path)
    pyplot.close(figure)
    report(f"gmid-report: {path}")
    names.append(path)
    return names


def _rows(table):
    rows = []
    for length in table.lengths:
        vgs_peak, ft_peak = table.peak("FT", length, REPORT_VDS, REPORT_VSB)
        ratio_peak = table.lookup("GM_ID", length, REPORT_VDS, REPORT_VSB, VGS=vgs_peak)
        cells = [f"{length:g}", f"{ft_peak / 1e9:.1f}", f"{ratio_peak:.1f}"]
        for ratio in SAMPLE_GM_ID:
            try:
                density = table.lookup("ID_W", length, REPORT_VDS, REPORT_VSB, GM_ID=ratio)
                ft = table.lookup("FT", length, REPORT_VDS, REPORT_VSB, GM_ID=ratio)
                gamma = table.lookup("GAMMA", length, REPORT_VDS, REPORT_VSB, GM_ID=ratio)
                cells.append(f"{density * 1e6:.2f} / {ft / 1e9:.1f} / {gamma:.2f}")
            except TableError:
                cells.append("out of range")
        rows.append("| " + " | ".join(cells) + " |")
    return rows


def write_report(folder, output, command, report=print):
    commit = _commit()
    output = Path(output)
    plots = output.parent / "gmid"
    plots.mkdir(parents=True, exist_ok=True)
    tables = [load(device, "tt", folder) for device in DEVICES]
    lines = [
        "# gm/ID tables",
        "",
        f"The tables hold `sg13_lv_nmos` and `sg13_lv_pmos` per micrometre of width, swept as one {WIDTH:g} um "
        f"transistor of {FINGERS} fingers ({WIDTH / FINGERS:g} um each) at each corner whose MOS library and "
        f"temperature differ ({', '.join(TABLE_CORNERS)}); the other corners of the kit read the table of the one "
        "with their MOS library and temperature. The sweep and the lookup are described in "
        "[gm/ID tables](../doc/gmid.md). "
        f"This page shows the typical corner at VDS {REPORT_VDS:g} V and VSB {REPORT_VSB:g} V.",
        "",
        f"Made at commit {commit} by `{command}`, from tables of {tables[0].kit}.",
        "",
        "Each plot keeps the strong-inversion side of the gm/ID peak. Each table row gives the peak fT at one L, "
        "the gm/ID where it lies, and the current density, fT and gamma at three values of gm/ID.",
        "",
    ]
    for table in tables:
        image = _plots(table, plots, report)[0]
        header = " | ".join(f"gm/ID {ratio:g}: ID/W uA/um / fT GHz / gamma" for ratio in SAMPLE_GM_ID)
        lines += [
            f"## {table.device}",
            "",
            f"![{table.device} at tt]({image.relative_to(output.parent).as_posix()})",
            "",
            f"| L um | peak fT GHz | gm/ID at peak fT 1/V | {header} |",
            "|---" * (3 + len(SAMPLE_GM_ID)) + "|",
            *_rows(table),
            "",
        ]
    output.write_text("\n".join(lines))
    report(f"gmid-report: {output}")
    return output
