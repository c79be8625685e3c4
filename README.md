# LIENS

LIENS sizes MOS devices on SKY130 from their extracted layout. It draws multi-finger primitives with klayout.db, extracts them with Magic and, in the finger study, simulates the extracted two-port in ngspice to derive gm, Cgg, Cp, Rg, fT and fmax against unit finger width. The method follows "Analysis of fT and fmax Dependence on Unit Gate Finger Width for RF Performance Optimization of MOSFETs", section II. The tool is to be proven on a 16-row compute-in-memory column of 8T cells at 1.2 V.

This stage holds the primitives, their extraction, the test structures, the finger study with its method, its independent H21 check and its sign-off benches, the sizing command `liens size`, and the first cells of the column: the 8T bitcell, the reference cell, the row driver, a 16-row tile of bitcells and drivers, and the clocked comparator. The timing, the write driver and the column itself follow.

## Commands

Each command sets up a fresh machine of the project's kind first: Debian packages, then a Python virtual environment in `build/venv` with the packages of `pyproject.toml`. The environment needs Python 3.11 or later. `tools/setup` takes the first `python3.11` or `python3` on PATH that is recent enough.

| command | what it does |
|---|---|
| `make study` | runs the finger study on its embedded default (nlvt, plvt and nnvt, 11 unit widths each, 16 fingers, tt): draws and extracts every point, simulates them, applies the method, writes the tables under `build/study/` and rewrites `doc/finger_study.rst` with its figures in `doc/finger_study/` |
| `make check` | the test command: writes the xschem netlists of the column's cells, builds the GDS of the test structures and of the column's cells, runs pytest, prints `signoff/pending`, then runs `signoff lock`, `signoff run signoff/liens_devices.toml` and `signoff run signoff/cim_column.toml` |

`.ci/run` calls `make check`. Its output comes in this order.

1. The netlists that `xschem/netlist` wrote.
2. The GDS files that `layout/liens_sweep.py` and `layout/cim_cells.py` wrote, which some tests simulate after extraction.
3. The pytest summary.
4. The pending list, headed `signoff/pending:`.
5. `signoff lock`, which compares the limits files and the pending list under `signoff/` with the locked copies of the specification. A limits file that differs, or a pending row that the lock does not allow, fails here.
6. `signoff run signoff/liens_devices.toml`, ending in its verdict.
7. `signoff run signoff/cim_column.toml`, whose verdict is the last line of `make check`. It is `SIGNOFF OPEN` while rows of the column stand in `signoff/pending`.

On a clean clone of dcb609b with an empty HOME, `.ci/run` took 1414 s of wall time on two cores (`taskset -c 0,1`), set-up of the virtual environment included: 395 s of pytest, 26 s for the benches of liens_devices with 8 s for the drop_cp fault, and 925 s for the comparator's four offset rows, the three locked rows over 40 mismatch samples at tt and offset_sigma_top over 40 samples at each of tt, ss_hot and ff_hot, with drc, lvs and pex of the column's cells in seconds. `make study` took 31 s on eight cores.

### The study command

`make study` runs `python -m liens study --doc doc`.

| option | meaning | default |
|---|---|---|
| `DEVICE ...` | the devices to run, each named once, from nlvt, plvt and nnvt | all three |
| `--out FOLDER` | the output folder; neither it nor a folder above it may be a file | `build/study` |
| `--jobs N` | worker processes, at least 1 | one a core that the process may use |
| `--doc FOLDER` | where `finger_study.rst` and its figures are written; neither it nor a folder above it may be a file | none written |

Each point is drawn and extracted in its own run folder, `FOLDER/extract/DEVICE/wWIDTH`, once with resistance and once without. Each device then takes one ngspice process at tt in `FOLDER/sim/DEVICE`, which holds all its points in three forms side by side: the netlist without resistance, the netlist with resistance, and the same with its gate resistors shorted. A second process per device, in `FOLDER/sim/DEVICE_schematic`, runs the committed schematic of the test structure. The study writes `DEVICE.json` for each device, which records the bin edges and the dwc of the kit's cards that hold the study's L and unit widths, `timing.json` with the wall time of the extracted and the schematic-level parts, and the extraction table.

A run first checks that magic and ngspice are on PATH, that the kit under `$PDK_ROOT` holds the magicrc, Magic's technology file, the model library and the model cards that give each device's bins and dwc, and that the output and document folders can be written. It refuses with exit status 2 and one line before anything is removed. It then removes the tables and run folders of an earlier run in the same output folder. If a point or a simulation fails, the run stops with one line that names the device, and the unit width where there is one, and gives the error. It then exits 1 and writes no table.

The table `extraction.txt` has a row a point.

| column | meaning |
|---|---|
| W um, L um, Nf | unit width, gate length and finger count as Magic extracted them |
| Rg ohm | gate resistance from the G port to all gate terminals tied together, from the extraction with resistance |
| Cwire fF | wiring capacitance of the gate net to every other net, from the extraction without resistance |
| Cwire B fF | the part of Cwire that goes to the body, the figure held to the drawn poly and metal1 areas in the tests |
| Cwire rc fF | the same total as Cwire, from the extraction with resistance; it reads high, as Known misses says |

## Method

`liens.simulate` writes one deck per sweep. Every device of the sweep has its own gate feed, drain source and AC current source, and the `.control` block switches the AC sources with `alter`, so the kit's models load once per process. The analyses are AC on the gate with the drain AC-grounded, AC on the drain with the gate AC-grounded, and the H21 run, in which an AC current source drives the gate, a 1 GOhm resistor from the bias source sets its DC level and a DC source holds the drain. The sweep runs from 10 MHz to 2 THz at 20 points a decade. Devices that share only the common source and body node are driven together, three AC runs in all. The devices of one test structure share a body ring in an extraction with resistance, so they are driven one at a time there. ngspice runs in batch mode on one thread in a folder of its own, and spicelib reads the raw files. Every ngspice run outside signoff goes through `liens/ngspice.py`, which writes signoff's start-up file (ngbehavior=hsa, ng_nomodcheck, norefvalue, numdgt=10, one thread) and runs ngspice under `stdbuf -oL`, so that a seed draws the same mismatch as in `signoff sim` and a multi-finger device is binned by its finger width. A missing ngspice, a non-zero exit, an error line in the log, a time-out and a raw file that is missing, unreadable or short are errors.

`liens.method` follows the architecture's Method table, with one departure in where Rg comes from.

| figure | how it is found |
|---|---|
| Y | from the measured port voltages and currents of the two excitations |
| gm, Cgg | abs(Y21 - Y12) and Im(Y11)/omega, mean over 10 to 100 MHz |
| Cgd, Cdg | -Im(Y12^i)/omega and -Im(Y21^i)/omega, where Y^i is Y with Rg taken out of Z11 |
| Cp, c_w | intercept and slope of the least-squares line of Cgg against unit width, three widths at least |
| fT | gm / (2 pi sqrt(Cgg_model^2 - Cdg^2)), Cgg_model = Cp + c_w Wu, with equation 1, gm / (2 pi Cgg_model), beside it |
| fT_H21 | where abs(i_d / i_g) of the H21 run falls through 1, by log-log interpolation |
| Rg | the extracted gate network from port G to all gate terminals tied; the reference study's intercept of Re(Z11 - Z12) against omega^-2 over 0.2 to 2 THz is reported beside it |
| fmax | sqrt(fT / (8 pi Rg Cgd)), with the unity crossing of Mason's U beside it |

The intercept is not used for Rg because the gate strap and poly bar wiring lies on the port side of the gate resistance. With the tens of ohm of SKY130's unsilicided gate poly it shunts Rg inside the 0.2 to 2 THz window, and the intercept reads far low, as `doc/finger_study.rst` shows. A negative gate resistance, a window with fewer than two points, an H21 or U that never falls through 1 in the band, a fit over fewer than three widths and a model Cgg that is not above Cdg are errors.

## Sign-off of the test structures

`signoff/liens_devices.toml` lists the three test structures and three command benches, nlvt, plvt and nnvt. Each runs `python -m liens bench DEVICE`, which characterises the structure that signoff hands over in `$SIGNOFF_NETLIST` at the corner of `$SIGNOFF_HEADER` and prints `ft_err_pct`, the largest magnitude of the difference between the model fT and fT_H21 over the 11 unit widths, with the width where it occurs and Cp. The structures are extracted with capacitance only (`parasitics = "c"`). The bench refuses, with exit status 1 and one line, a netlist that lacks the structure's subcircuit or carries no extracted wiring capacitance on a gate port, such as the committed schematic of the structure. Magic's resistive extraction overstates the gate capacitance by a width-dependent amount (Known misses), which makes the Cgg fit of the model noisy, and its tens of ohm of gate resistance fall outside what a single series Rg describes near fT. The resistive forms are characterised in the finger study instead.

The fault `drop_cp` (`tests/faults/drop_cp.patch`) is a deliberate test bug that drops Cp from the model's Cgg. Its `[[fault]]` entry expects the row ft_nlvt to fail. On the structure extracted without resistance, the honest error at 1.2 um was 0.47 to 0.85 % and the fault's 9.7 to 9.8 % at tt, ss_hot and ff_cold, from `signoff sim signoff/liens_devices.toml nlvt --corner CORNER` on this stage's tree.

## Sizing

`python -m liens size DEVICE --l L --width W --bias VGS,VDS [--objective ft|fmax|cin|gm_per_cin]` draws, extracts and simulates every legal fingering of a device at its own L and bias, prints a row for each with the pick marked, and keeps the result in `build/size`. `sizing/README.rst` describes the candidates, the figures, the objectives and the cache, with a worked example at the read stack's lower device and one at the comparator's input pair. A request outside what can be characterised is refused with exit status 2 and writes nothing: an unknown device, objective or kit, an L outside the model's bins, a width that no finger count reaches, a bias of the wrong sign for the device or over the rating in its model's name. A request wider than 160 um is refused too, and no fingering of more than 64 fingers is drawn.

gm, fT and gm/Cgg come from the extraction with resistance, so the source and drain resistance of the drawn fingers reaches them, while Cgg and Cdg come from the extraction without resistance, for the reason that Known misses gives. The table prints both forms of gm and fT and the extracted source resistance. The cache key covers the LIENS sources that characterisation loads, the kit's model library at tt with every file that it reads, and Magic's magicrc and technology file. An interrupt or SIGTERM ends every Magic and ngspice that the run started and leaves no cache entry, and the command then exits 130 or 143.

## The column's cells

`doc/cells.rst` describes the cells of the column that exist so far, with their figures after extraction.

| cell | schematic | layout | function |
|---|---|---|---|
| cim_bitcell | `xschem/cim_bitcell.sch` | `layout/cim_cells.py` | 6T latch written through WBL and WBLB, and a read stack on RBL whose upper device is gated by Q and lower device by RWL |
| cim_refcell | `xschem/cim_refcell.sch` | `layout/cim_cells.py` | the bitcell's read stack with its upper gate on VDD |
| cim_rowdrv | `xschem/cim_rowdrv.sch` | `layout/cim_cells.py` | RWL = X AND EVAL, for rows, reference cells and replica stacks |
| cim_tile16 | `xschem/cim_tile16.sch`, typed by `xschem/cim_tile16.py` | `layout/cim_cells.py` | sixteen rows of a row driver and a bitcell |
| cim_comparator | `xschem/cim_comparator.sch` | `layout/cim_cells.py` | StrongARM latch and NAND set-reset latch; DOUT = 1 when INP (RBL) is below INN (RBLR) |

`make schematics` runs `xschem/netlist build/xschem`, which netlists each schematic with xschem in batch and the kit's xschemrc and checks each subcircuit's ports. It first removes the netlists of an earlier run from its folder, writes the new set in a temporary folder inside it, and moves the set in only when every cell has passed, so a failed run leaves no netlist of the set behind. `make gds` writes the cells' GDS into `build/gds` beside the test structures, and `python layout/cim_cells.py --out FOLDER [CELL ...]` writes some of them. Both generators refuse an empty or blank `--out` with exit status 2 and write nothing. Every device is a ringless primitive of one 0.42 um finger. The cells share one vertical plan of rails, rows and channel tracks, so that a row driver abuts a bitcell or a reference cell, and flipped rows share their rails.

`signoff/cim_column.toml` lists the five cells. drc, lvs and pex pass for all of them, the comparator's offset rows are met at the corners where they run, and the other spec rows of the column stay in `signoff/pending` until the timing, the write driver and the column exist. The configuration also holds the characterisation benches of `benches/cells/`, which no spec row uses, so `signoff run` does not run them. `benches/cells/run` runs them with `signoff sim` at every corner of the lock and collects their figures. It runs `signoff validate` on its configuration and checks that the configuration holds its benches before it starts any run.

The comparator cim_comparator (`xschem/cim_comparator.sch`, `layout/cim_cells.py`) is a StrongARM latch with an NMOS input pair of W L = 16 um^2 a device, drawn as a common centroid with dummies, low-Vt latch n devices and a NAND set-reset latch that holds DOUT. `doc/comparator.rst` gives its sizing by simulation, its layout, its offset, decision time, input capacitance and energy after extraction, and the decision-margin budget of S3. The locked rows offset_sigma, offset_sigma_hi and offset_sigma_lo run `benches/offset.spice` on the extracted cell over 40 mismatch samples at tt in `signoff run signoff/cim_column.toml`, with CLK from an ideal 20 ps edge, and are met at tt. The project's row offset_sigma_top runs `benches/comparator/offset_top.spice` at the level of the lowest threshold, vdd - 20 mV, with CLK through two inverters of the column's devices, over 40 samples at tt, ss_hot and ff_hot, and is met at those three corners. The offset at the other corners is not a row, and `doc/comparator.rst` says which of them were run. The other benches of `benches/comparator/` have no rows and run with `signoff sim`. `benches/comparator/run` runs one of these decks outside signoff, or as a command bench with `--signoff`. It refuses a missing deck or netlist, a run folder that is a file, a supply that is not above 0 V or is over the least rating in the names of the kit devices that the deck and its cells use, and a kit path with a space, which ngspice cannot read in a `.lib` line.

`sizing/cim_column.toml` records every device of the four cells, with its `liens size` pick and predicted figures or the rule that fixes it. `make sizing` rewrites it with `sizing/cim_column.py`, which sizes the requests one after another, and `sizing/cim_column.py --out FILE` writes elsewhere than the committed file. `tests/test_cellsizes.py` holds the xschem netlists and the generator's devices to it. `liens/cellsizes.py` refuses an entry whose device is unknown or whose model is not that device's, and a pick whose request `liens size` would refuse, such as an unknown objective or a bias over the model's rating.

## Tools

The machine carries Magic, ngspice, KLayout, xschem and the sky130A kit under `$PDK_ROOT`. Each tool is required where it is used: extraction fails with a clear message when `magic` is not on PATH or the kit's magicrc is not under `$PDK_ROOT`, and `make signoff` when `signoff` is not on PATH. `tools/setup` needs none of them.

The project also needs the sign-off command `signoff`, which judges DRC, LVS, extraction and the specification rows. Its verdict is its last line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`. Every Python package that the project imports (numpy, scipy, klayout, spicelib, matplotlib, pytest) is installed from PyPI under its own name.

## Repository

| path | contents |
|---|---|
| `liens/primitives.py` | the drawer, `draw(device, l, unit_width, fingers, gate)` |
| `liens/tech/sky130.toml` | layer numbers and rule values of the drawer, each with the kit's rule name |
| `liens/extract.py` | Magic extraction with gate resistance, and the netlist reader |
| `liens/ngspice.py` | the ngspice runner with signoff's settings, and the rated supply in the kit's model names |
| `liens/simulate.py`, `liens/method.py` | the ngspice two-port sweep and its reader, and the method |
| `liens/structures.py`, `liens/study.py` | the test structures, and the study's parameter table and runs |
| `liens/report.py` | writes `doc/finger_study.rst` and its figures from the study's tables |
| `liens/sizing.py` | `liens size`: every fingering of a device characterised from extracted primitives, and the pick |
| `sizing/` | how the sizing picks are made, with worked examples, and the column's sizing with its writer |
| `layout/liens_sweep.py` | writes the GDS of the test structures into `build/gds` |
| `layout/cim_cells.py` | writes the GDS of the column's cells into `build/gds` |
| `xschem/` | schematics and symbols of the column's cells, and `netlist`, which writes their netlists |
| `liens/cellsizes.py` | reads `sizing/cim_column.toml` and compares a cell's devices with it |
| `benches/cells/` | characterisation benches of the column's cells, and `run` |
| `benches/offset.spice`, `benches/comparator/` | the comparator's offset deck, its other benches, and `run`, which runs a deck outside signoff |
| `structures/` | schematic netlists of the test structures, written by `structures/liens_sweep.py` (`make netlists`) |
| `signoff/` | sign-off configuration, copies of the locked limits files, and `pending` |
| `doc/` | the design review table, the finger study with its figures, written by `make study`, and the column's cells |
| `benches/review/` | schematic-level decks that test the cases of the second design review, run by `run.sh DECK CORNER` into `build/review` |
| `tests/` | pytest suites; `tests/faults/` holds the planted fault of the sign-off configuration |

Everything under `build/` is generated. GDS, extracted netlists and logs are never committed.

## Primitives

`liens.primitives.draw(device, l, unit_width, fingers, gate="one_side", body="ring")` returns a klayout.db cell. Fingers share their diffusion, alternating source and drain from a source at the left, so an even finger count has a source at both ends. Every diffusion stripe carries a contact column, a local-interconnect stripe and a metal1 stripe. The poly fingers join a poly bar below the diffusion, contacted once per finger to a metal1 gate strap. With `gate="both_sides"` a second bar above the diffusion is contacted at both ends and fed by metal1 rails from the gate strap. The source stripes rise to a metal1 strap at the top, and the drain stripes meet a metal2 strap through via1 just below it. With `body="ring"`, the default, a tap ring holds the body.

| device | model | minimum L |
|---|---|---|
| nlvt | sky130_fd_pr__nfet_01v8_lvt | 0.15 um |
| plvt | sky130_fd_pr__pfet_01v8_lvt | 0.35 um |
| nnvt | sky130_fd_pr__nfet_03v3_nvt | 0.5 um |
| nsvt | sky130_fd_pr__nfet_01v8 | 0.15 um |
| psvt | sky130_fd_pr__pfet_01v8 | 0.15 um |

nsvt and psvt are thin-oxide regular-Vt devices without an lvtn marker. Magic's sky130A technology file extracts them as nfet_01v8 and pfet_01v8 from the diffusion under nsdm, and under psdm inside the nwell.

| port | placed on |
|---|---|
| G | the metal1 gate strap |
| D | the middle drain stripe |
| S | the metal1 source strap |
| B | the bottom side of the tap ring, or the metal1 of the tap that `draw_tap` draws |

Ports are text on the metal1 pin layer (68/16) over a pin shape, which Magic reads as ports. Cell names are written in fixed point from whole database units, such as `liens_nlvt_l0p15_w1p2_nf16`.

### Ringless form

With `body="none"` the device is drawn without its ring and no B port is labelled, for cells that share diffusion and take their body from one tap per row or per pair of cells. The name ends in `_ringless`, so a ringed and a ringless device of one size can share a layout, and apart from the ring and its implants both forms are the same shapes. The device's implant encloses the diffusion by nsd.5a above and below and by nsd.7 at both ends, where a tap's opposite implant may abut it. A p device keeps an nwell that encloses its diffusion by difftap.8 and is at least nwell.1 wide, and plvt's lvtn coincides with that nwell, which lvtn.10 allows in place of its 0.38 um enclosure. nnvt keeps its lvtn and native markers, and its thick oxide covers the whole device with difftap.22 around the diffusion.

The record that `described(cell)` returns tells the caller where the body tap goes.

| field | ringless device |
|---|---|
| `body` | `"none"`, against `"ring"` for a ringed device |
| `implant` | the device's nsdm or psdm box |
| `well` | the nwell box of a p device, None for an n device |
| `oxide` | the hvi box of nnvt, None for a thin-oxide device |
| `tap_edges` | for `"left"` and `"right"`, the x nearest the device at which a tap diffusion may end |
| `ring_outer`, `ring_inner`, `ring_pin` | None |

A tap diffusion at or beyond `tap_edges` keeps the device's tap rule from its diffusion (difftap.3, and difftap.15b for nnvt), nsd.7 from its implant, and poly.5, li.3 and m1.2 from its poly, local interconnect and metal1, provided that the tap's own local interconnect and metal1 lie inside its diffusion across. The tap of a p device must lie inside an nwell joined to the device's, and the tap of nnvt inside its thick oxide.

`draw_tap(cell, side="left")` draws such a tap into the cell of a ringless device and returns its metal1 box. It is a ptap for an n device and an ntap for a p device, as tall as the diffusion, with one contact column. Its implant abuts the device's, the nwell or thick oxide grows over device and tap as one region, and B is labelled on its metal1 unless `ports=False`. A ringed device, a side other than left or right, and a `ports` that is not True or False are refused.

### Sizes

The L and unit width of a request must lie inside the range that the bins of the device's model cover in the kit's `libs.tech/combined/continuous/models_fet.spice`, as `liens/tech/sky130.toml` records them, with the top edge of each range left out. The bins of each of these models fill their range without holes, but with ngbehavior=hsa, as the kit and signoff run ngspice, a size on the top edge falls in no bin and ngspice finds no model for it.

| device | L range, um | unit width range, um |
|---|---|---|
| nlvt | 0.15 to 20.2 | 0.42 to 1010 |
| plvt | 0.35 to 20.2 | 0.42 to 1010 |
| nnvt | 0.5 to 0.908 | 0.42 to 101 |
| nsvt | 0.15 to 20.2 | 0.42 to 1010 |
| psvt | 0.15 to 20.2 | 0.42 to 1010 |

Inside these ranges, the kit's cards of three models give a negative pclm in a few windows of L and unit width at one process corner or more. ngspice stops on its parameter check there, unless the check is turned off with ng_nomodcheck, as the kit's own start-up file and signoff do, in which case it simulates on with the negative value. The drawer refuses every size in such a window. `liens/tech/sky130.toml` records each window with the corner that sets its extent and a size that fails there. The windows were found with ngbehavior=hsa, as the kit runs ngspice, and the parameter check on, by operating points at every bin corner at tt, ss, ff, sf and fs, bounded by halving along the bin edges and rounded outwards to the 5 nm grid. Every other size in the ranges simulates at those five corners, which the tests confirm at the corners of each range and just outside each window.

| device | L, um | unit width, um | fails at |
|---|---|---|---|
| plvt | 0.89 to 20.2 | 0.54 to 0.55 | ff |
| nsvt | 18.8 to 20.2 | 0.42 to 0.43 | ss |
| psvt | 19.965 to 20.2 | 0.42 to 0.55 | all five corners, widest at ss |
| psvt | 6.31 to 19.555 | 0.505 to 0.55 | ff |
| psvt | 5.555 to 20.2 | 1.0 to 1.04 | ss |
| psvt | 7.98 to 20.2 | 6.97 to 7 | ff |

### Refusals

A request that the drawer cannot honour is refused with `DrawError` before anything is drawn: an L or unit width outside its range (an L typed in nm among them) or inside a refused window, a length off the 5 nm grid, a finger count that is not a whole number of at least 1, an unknown device, gate style, body style or kit (the kit is a name that `liens.tech.kits()` lists, never a path), and a cell name that the layout already holds. Drawing the same request twice into one layout is refused for that reason: place the existing cell again, or pass another `name=`. Numbers of numpy types are accepted and kept as plain Python numbers.

## Extraction

`liens.extract.extract(gds, top, folder)` runs `magic -dnull -noconsole` with the kit's magicrc in the given folder, which it makes if needed. It extracts with `extract all`, adds resistance with `extresist`, and writes the netlist with `ext2spice` at cthresh 0 and rthresh 0. Paths and names in Magic's Tcl script are quoted, so a folder name with a space or a Tcl character is safe. Magic's log is kept in `magic.out` in the run folder.

Magic 8.3.629 exits 0 after most failures, so the log is read as well as the exit status. Each of these raises `ExtractError` with one line that names the cause.

| case | message begins |
|---|---|
| `magic` not on PATH, or it cannot start | `magic is not on PATH`, `magic could not be started` |
| `PDK_ROOT` unset, or no magicrc under it | `PDK_ROOT is not set`, `the kit's magicrc is missing` |
| no GDS at the path, or a GDS that Magic cannot read | `no GDS at`, `magic could not read PATH at byte N` |
| a top cell that the GDS does not hold | `cell TOP is not in PATH, which holds ...` |
| an extraction folder that is a file | `the extraction folder ... is a file` |
| Magic exits non-zero, is killed, stops on its script, or runs past the time-out (900 s by default, `timeout=`) | `magic exited`, `magic was killed`, `magic stopped on extract.tcl`, `magic did not finish` |
| a netlist without the top cell's subcircuit | `the extracted netlist has no subcircuit TOP; it holds ...` |
| an empty netlist, a netlist without a device, a line that the reader does not know | `magic wrote no netlist`, `holds no device`, `unparsed line` |
| a missing port, or a gate not joined to its gate port by extracted resistors | `port ... missing`, `has no extracted resistor` |

`gate_resistance` gives the resistance from the G port to all gate terminals tied together. A network that cannot be solved, or whose result is not a finite positive resistance, is an error rather than a number. `net_capacitance` gives the wiring capacitance of a net to every other net, and `capacitance_between` the part between two nets. A net with no capacitance at all is an error.

Magic ties each finger's gate at its middle, so one finger adds Rsh_poly (extension + Wu/2) / L and one poly contact.

`make study` extracts each point twice. The run with resistance gives Rg. The run without it gives the gate wiring capacitance, because Magic 8.3.629 miscounts capacitance on nets that `extresist` splits, as the next section says.

## Known misses

| test | what fails | what follows |
|---|---|---|
| `tests/test_extract.py::test_resistive_netlist_keeps_the_gate_wiring` | `extresist` in Magic 8.3.629 writes a capacitance to substrate for every node it makes, on top of the lumped capacitance of the whole net, and on the gate it counts the poly over the channel as wiring. In the two extractions that `make study` makes of liens_nlvt_l0p15_w10_nf16, the gate net has 7.2 fF to the body with `extresist` and 2.3 fF without it. | The resistive netlist overstates Cgb, by an amount that grows with unit width. The gate wiring figure of the study comes from the extraction without resistance, and Cp and the fT check are taken from the netlists without resistance. |
| `tests/test_finger.py::test_schematic_device_lands_within_1p5_percent_of_h21[plvt]` | At schematic level, plvt's model fT reads -1.69 % at 1.2 um and +2.15 % at 3 um against fT_H21, outside the 1.5 % of R1. | The row ft_plvt holds with 3 % at every corner. The error comes from the fit of Cgg against unit width, not from the Cdg form. |
| `tests/test_finger.py::test_intercept_gives_the_extracted_gate_resistance` | On the netlists with resistance, the reference study's 0.2 to 2 THz intercept reads 13.3 ohm at 1.2 um and 1.6 ohm at 10 um for nlvt, against 25.6 and 114 ohm of extracted network. The port-side gate wiring shunts Rg inside the window. | Rg for fmax and for Y^i comes from the extracted network. |
| `tests/test_finger.py::test_shorted_gate_intercept_is_under_1_ohm` | With the gate resistors shorted, the intercept is 2.78 ohm at 1.2 um, over the 1 ohm of R3, because source and drain resistance stay in the netlist. | The schematic-level device, with no resistance at all, stays under 1 ohm at every width, as `test_device_without_gate_resistance_has_an_intercept_under_1_ohm` checks. |
| `tests/test_finger.py::test_gate_resistance_agrees_with_the_shorted_difference` | Re(Z11 - Z12) with and without gate resistors differs by 21.1 ohm at 1.2 um, 18 % under the 25.6 ohm network, because part of the gate capacitance lies on the port side of Rg. | The network value is checked against the hand figure Rsh_poly (extension + Wu/2) / (L Nf) instead. |

Each test stays in as an expected failure (strict), so CI passes while the miss stands and fails once it is mended. The figures are from the tt runs of `make study` and of the tests on this stage's tree.

## Test structures

`liens_sweep_nlvt`, `liens_sweep_plvt` and `liens_sweep_nnvt` each hold the 11 devices of the study, 16 fingers at the minimum L, unit widths 1.2, 1.5, 2, 2.5, 3, 4, 5, 6, 7, 8 and 10 um. Neighbouring devices share one side of their tap rings, so the body B is one net, and each source strap rises on metal2 to one bus S. Device k has its own ports Gk and Dk.

Each ringless structure holds one ringless primitive of 4 fingers of 0.42 um at its device's minimum L, drawn straight into the top cell, with the tap of `draw_tap` on its left. The top cell carries the ports G, D, S and B. The structures show that a ringless device with a tap beside it is clean and extracts to its model. `layout/liens_sweep.py` writes all five at every run, beside the sweeps that it is asked for.

| cell | model | L, um | area, um^2 |
|---|---|---|---|
| liens_ringless_nlvt | sky130_fd_pr__nfet_01v8_lvt | 0.15 | 5.27 |
| liens_ringless_plvt | sky130_fd_pr__pfet_01v8_lvt | 0.35 | 7.01 |
| liens_ringless_nnvt | sky130_fd_pr__nfet_03v3_nvt | 0.5 | 8.13 |
| liens_ringless_nsvt | sky130_fd_pr__nfet_01v8 | 0.15 | 5.18 |
| liens_ringless_psvt | sky130_fd_pr__pfet_01v8 | 0.15 | 5.50 |

The areas are those that `signoff run signoff/liens_devices.toml --only drc,lvs,pex` reported on this stage's tree, where all five structures passed drc, lvs and pex. A single ringed finger of 0.42 by 0.15 um takes 8.2 um^2.

The schematic netlists of all the structures are typed from the same parameters and the rule values, not from the layout, by `structures/liens_sweep.py`.
