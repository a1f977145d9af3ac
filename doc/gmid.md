# gm/ID tables

The sizing reads every transistor figure from tables that Vilmar builds from its own ngspice sweeps of the kit's `sg13_lv_nmos` and `sg13_lv_pmos`. You build them with `make tables` (or `vilmar tables`), which writes one file a device and corner to `build/gmid/<device>_<corner>.npz`. The plots and a few sample rows at the typical corner are in `reports/gmid.md`.

## Grid

| Axis | Values |
|---|---|
| corner | tt, slow and fast of `signoff/lna.limits.toml`, and the crossings ss_cold (ss at -40 C) and ff_hot (ff at 85 C) |
| L | 0.13, 0.15, 0.18, 0.24, 0.36, 0.5, 1 and 2 um |
| VGS | 0 to 1.2 V in 10 mV steps |
| VDS | 0.2, 0.4, 0.6, 0.9 and 1.2 V |
| VSB | 0, 0.3 and 0.6 V |

The corners and their model libraries come from `vilmar/kit.py`. The supply of a crossing (1.14 V at ss_cold, 1.26 V at ff_hot) is recorded in the file, but the sweep is the same at every corner. Voltages of the pmos table are magnitudes, so its VGS, VDS and VSB are positive as for the nmos.

Each point is one transistor of 10 um in 2 fingers, so the figures hold for fingers of 5 um, as the LNA's transistors are drawn. A narrower finger changes the junction and overlap parts of the capacitance, so re-run the tables with another `WIDTH` and `FINGERS` in `vilmar/gmid.py` before you size such a device from them.

## Figures

Every current, conductance and capacitance is given per micrometre of width.

| Name | Meaning | Unit | How it is found |
|---|---|---|---|
| `ID_W` | drain current | A/um | operating point, current into the drain (out of it for the pmos) |
| `GM_W`, `GDS_W`, `GMB_W` | transconductances | S/um | PSP operating-point values |
| `VTH`, `VDSAT` | threshold and saturation voltage | V | PSP operating-point values `vth` and `vdss` |
| `CGG_W` | gate capacitance | F/um | Im(Ig)/omega at 100 MHz with the gate driven |
| `CGD_W`, `CGS_W` | gate-drain and gate-source capacitance | F/um | -Im(Ig)/omega at 100 MHz with the drain, then the source, driven |
| `FT` | transit frequency | Hz | gm / (2 pi Cgg) |
| `GAMMA` | drain noise factor | | channel thermal noise Sid / (4 k T gm) from `.noise` at 1 GHz |
| `GM_ID`, `GDS_ID`, `GM_GDS`, `GMB_GM`, `CGD_CGG` | ratios | | from the figures above |

The capacitances come from AC runs because the PSP operating-point `cgg` leaves out the overlap and fringe parts and reads about a third of the value. Each sweep holds three copies of the transistor at every VDS and VSB, with the gate, the drain or the source driven, so one AC run gives all three capacitances. The drain noise of the gate-driven copies flows through 0 V sources whose currents are summed by current-controlled voltage sources of 1 ohm, and `.noise` with its summary argument lists each transistor's channel noise (`idid`) at that output. GAMMA counts only this channel noise at the corner's temperature. Flicker noise and the gate resistance are left out.

## Lookup

```python
from vilmar import gmid

nmos = gmid.load("sg13_lv_nmos", "tt")
density = nmos.lookup("ID_W", L=0.13, VDS=0.6, GM_ID=12)       # A/um
ft = nmos.lookup("FT", L=0.13, VDS=0.6, VSB=0, VGS=0.62)       # Hz
vgs = nmos.lookup("VGS", L=0.13, VDS=0.6, ID_W=20e-6)          # V
ratio = nmos.gm_id_at_peak_ft(L=0.13, VDS=0.6)
```

The bias is given by exactly one of `VGS`, `GM_ID` and `ID_W`, at an L, VDS and VSB inside the grid. The lookup is linear between grid lines in each axis. A gm/ID is looked up on the branch from the peak of gm/ID towards strong inversion, and an ID/W on the branch where the current rises with VGS. A point outside the grid or outside the branch raises `TableError` with the range that the table holds, because the tables never extrapolate. An unknown device, figure or corner, a missing table and a file that cannot be read or that lacks a figure also raise `TableError`.

## Cost

`make tables` runs one ngspice deck for each device, corner and length (80 runs), each on one thread in a folder of its own under `build/gmid/runs/`, as many at once as the process has cores. Every run steps VGS over the whole grid, with an operating point, an AC run and a noise run at each step. `make bench-tables` builds the tables afresh in `build/bench/gmid` and prints the number of runs, the total time and the time a run.

At commit 2f2e850, with VSB at 0, 0.3 and 0.6 V, three fresh builds by `make bench-tables` on 2 cores (pinned with `taskset`, while other work ran on the remaining cores) took a median of 165 s (158 to 166 s), or 3.9 to 4.1 s a run, with a peak of 160 MiB in one process. The tables' budget is 4 minutes on 2 cores.
