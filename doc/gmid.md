# gm/ID tables

The sizing reads every transistor figure from tables that Vilmar builds from its own ngspice sweeps of the kit's `sg13_lv_nmos` and `sg13_lv_pmos`. You build them with `make tables` (or `vilmar tables`), which writes one file a device and corner to `build/gmid/<device>_<corner>.npz`. The plots and a few sample rows at the typical corner are in `reports/gmid.md`.

## Grid

| Axis | Values |
|---|---|
| corner | the five corners whose MOS library and temperature differ (`MOS_CORNERS` of `vilmar/kit.py`): tt, slow and fast of `signoff/lna.limits.toml`, ss_cold (ss at -40 C) and ff_hot (ff at 85 C) |
| L | 0.13, 0.24, 0.5, 1 and 2 um |
| VGS | 0 to 1.2 V in 10 mV steps |
| VDS | 0.1 to 0.5 V in 50 mV steps, then 0.6, 0.8, 1.0 and 1.2 V |
| VSB | 0, 0.25, 0.5 and 0.75 V |

The corners and their model libraries come from `vilmar/kit.py`. Any corner of the kit can be loaded: a corner without a table of its own, such as the crossings ss_bcs and ff_wcs, reads the table of the corner with its MOS library and temperature (`mos_corner` of `vilmar/kit.py`), so ss_bcs reads slow's and ff_wcs fast's table. The loaded table's `corner` then names the table's corner. The supply of the table's corner (1.14 V at ss_cold and ff_hot) is recorded in the file, but the sweep is the same at every corner. Voltages of the pmos table are magnitudes, so its VGS, VDS and VSB are positive as for the nmos.

The fine VDS steps cover the LNA's M1 and M2, and VGS keeps its 10 mV steps, for the second and third derivatives along VGS and VDS that a later step takes. VSB reaches M2's source near 0.3 V and M3's near 0.6 to 0.72 V. The LNA uses L = 0.13 um only; 0.24, 0.5, 1 and 2 um are kept for the bias block as far as the budget allowed (see Cost). The lookup is linear between lengths, which is coarse across these wide steps, so size a device at a length of the grid.

Each point is one transistor of 100 um in 20 fingers of 5 um, as the LNA's transistors are drawn. The finger count matters more than the finger width: the kit's model adds about 2 fF of gate capacitance to a device whatever its size, so a device of 2 fingers reads 15% more Cgg per width than one of 50 to 160 fingers, while fingers of 2.1 um and of 5 um in devices of 94 fingers read within 0.5% of each other (ngspice AC runs at tt, VGS 0.644 V, VDS 0.37 V). A device of a few fingers, such as the mirror's Mref, reads its VGS up to about 20 mV off the table for the same reason.

## Figures

Every current, conductance and capacitance is given per micrometre of width.

| Name | Meaning | Unit | How it is found |
|---|---|---|---|
| `ID_W` | drain current | A/um | operating point, current into the drain (out of it for the pmos) |
| `GM_W`, `GDS_W`, `GMB_W` | transconductances | S/um | PSP operating-point values |
| `VTH`, `VDSAT` | threshold and saturation voltage | V | PSP operating-point values `vth` and `vdss` |
| `CGG_W` | gate capacitance | F/um | Im(Ig)/omega at 100 MHz with the gate driven |
| `CGD_W`, `CGS_W` | gate-drain and gate-source capacitance | F/um | -Im(Ig)/omega at 100 MHz with the drain, then the source, driven |
| `CDD_W`, `CSS_W` | the drain's and the source's own capacitance, to the other three terminals together | F/um | Im(Id)/omega with the drain driven, Im(Is)/omega with the source driven, at 100 MHz |
| `CDS_W` | drain to a driven source | F/um | -Im(Id)/omega at 100 MHz with the source driven |
| `CDG_W`, `CSG_W` | drain and source to a driven gate | F/um | -Im(Id)/omega and -Im(Is)/omega at 100 MHz with the gate driven |
| `CSD_W` | source to a driven drain | F/um | -Im(Is)/omega at 100 MHz with the drain driven |
| `FT` | transit frequency | Hz | gm / (2 pi Cgg) |
| `GAMMA` | drain noise factor | | channel thermal noise Sid / (4 k T gm) from `.noise` at 1 GHz |
| `GM_ID`, `GDS_ID`, `GM_GDS`, `GMB_GM`, `CGD_CGG` | ratios | | from the figures above |

The capacitances come from AC runs because the PSP operating-point `cgg` leaves out the overlap and fringe parts and reads about a third of the value. Each sweep holds three copies of the transistor at every VDS, with the gate, the drain or the source driven, and every terminal but the bulk of each copy has a 0 V source of its own, so one AC run gives the nine capacitances among gate, drain and source. A MOS in saturation is not reciprocal: the drain answers a driven gate (`CDG_W`) about twice as strongly as the gate answers a driven drain (`CGD_W`), and the amplifier model uses the whole matrix, closed over the bulk by charge conservation. The drain noise of the gate-driven copies flows through 0 V sources whose currents are summed by current-controlled voltage sources of 1 ohm, and `.noise` with its summary argument lists each transistor's channel noise (`idid`) at that output. GAMMA counts only this channel noise at the corner's temperature. Flicker noise and the gate resistance are left out.

## Lookup

```python
from vilmar import gmid

nmos = gmid.load("sg13_lv_nmos", "tt")
density = nmos.lookup("ID_W", L=0.13, VDS=0.6, GM_ID=12)       # A/um
ft = nmos.lookup("FT", L=0.13, VDS=0.6, VSB=0, VGS=0.62)       # Hz
vgs = nmos.lookup("VGS", L=0.13, VDS=0.6, ID_W=20e-6)          # V
ratio = nmos.gm_id_at_peak_ft(L=0.13, VDS=0.6)
cdd = nmos.lookup("CDD_W", L=0.13, VDS=0.25, VSB=0.25, GM_ID=10)  # F/um
slow = gmid.load("sg13_lv_nmos", "ss_bcs")                       # slow's table
```

The bias is given by exactly one of `VGS`, `GM_ID` and `ID_W`, at an L, VDS and VSB inside the grid. The lookup is linear between grid lines in each axis. A gm/ID is looked up on the branch where gm/ID falls with VGS without a break up to VGS 1.2 V, read down from strong inversion to the peak, and an ID/W on the branch where the current rises with VGS up to 1.2 V. Reading from strong inversion matters in deep weak inversion, where a leakage near 1e-16 A/um can outweigh the channel below a VGS of about 0.2 V. This happens for the pmos at ss_cold and fast with VDS up to 0.2 V and a VSB above 0, in 28 of the 3640 gm/ID curves of the tables. There gm/ID spikes or wiggles above its true peak, which would cut strong inversion off a branch read forward from the greatest gm/ID. Read from strong inversion, such a branch stops a little below the true peak, so a gm/ID on the weak-inversion plateau can be refused there while moderate and strong inversion stay on it. The worst point is the 2 um pmos at ss_cold, VDS 0.1 V and VSB 0.75 V, whose ID turns negative between VGS 0.11 and 0.15 V: its branch starts at a spike of 154 1/V at VGS 0.16 V, so a gm/ID above the true plateau of about 43 1/V gives a wrong VGS there. A point outside the grid or outside the branch raises `TableError` with the range that the table holds, because the tables never extrapolate. An unknown device, figure or corner, a missing table and a file that cannot be read or that lacks a figure also raise `TableError`. A table built before the drain and source capacitances were added lacks them and is refused by name; run `make tables` again.

## Cost

`make tables` runs one ngspice deck for each device, corner, length and VSB (2 x 5 x 5 x 4 = 200 runs), each on one thread (`set num_threads=1`) in a folder of its own, `build/gmid/runs/<device>_<corner>_L<length>_VSB<vsb>/`, as many at once as the process has cores. A deck holds the three copies of the transistor at each of the 13 values of VDS, 39 transistors, and steps VGS over the whole grid, with an operating point, an AC run and a noise run at each step. The runs of one device and corner are stacked into its (L, VDS, VSB, VGS) table. `make bench-tables` builds the tables afresh in `build/bench/gmid` and prints the number of runs, the total time and the time a run.

The sweep is split into one deck a VSB because ngspice's time grows faster than the number of transistors in a deck: a deck of 15 (VDS, VSB) pairs took about 3.0 s, one of 52 pairs 17.9 s and one of 13 pairs 2.3 s. Each deck also saves only the currents it writes and the noise vectors (`save`), which brings one deck of 13 pairs from 2.7 to 1.5 s on one core with the same numbers in its raw file.

The tables' budget is 4 minutes on 2 cores, and the lengths are as many as fit with a margin of about 20%. With seven lengths (0.13, 0.18, 0.24, 0.36, 0.5, 1 and 2 um, 280 runs) and the nine capacitances, one build by `taskset -c 2,3 make bench-tables` took 246 s while other work ran on four other cores, over the budget, so 0.18 and 0.36 um were dropped. With the five lengths of the grid above, three fresh builds at commit b478e3c by

```
taskset -c 6,7 make bench-tables
```

on 2 cores of an 8-core machine, while a sizing run used the other six, took a median of 185 s (183 to 197 s) as whole processes, or 1.80 to 1.94 s a run.
