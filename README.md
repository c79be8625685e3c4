# LIENS

LIENS sizes MOS devices on SKY130 from their extracted layout. It draws multi-finger primitives with klayout.db, extracts them with Magic and, in the finger study, simulates the extracted two-port in ngspice to derive gm, Cgg, Cp, Rg, fT and fmax against unit finger width. The method follows "Analysis of fT and fmax Dependence on Unit Gate Finger Width for RF Performance Optimization of MOSFETs", section II. The tool is to be proven on a 16-row compute-in-memory column of 8T cells at 1.2 V.

This stage holds the primitives, their extraction and the three test structures of the finger study. The method, the benches and the column follow.

## Commands

Each command sets up a fresh machine of the project's kind first: Debian packages, then a Python virtual environment in `build/venv` with the packages of `pyproject.toml`.

| command | what it does |
|---|---|
| `make study` | draws and extracts every device of the finger study (nlvt, plvt, nnvt, 11 unit widths each, 16 fingers) in parallel, one worker a core, and writes `build/study/extraction.txt` and `extraction.json` |
| `make check` | runs pytest, builds the GDS of the test structures, runs `signoff run signoff/liens_devices.toml` and prints `signoff/pending` |

`make check` is the test command, and `.ci/run` calls it.

On a clean clone with an empty HOME, `.ci/run` took 38 s on two cores (`taskset -c 0,1`), set-up of the virtual environment included, and `make study` then took 5 s on eight cores.

## Tools

The machine carries Magic, ngspice, KLayout and the sky130A kit under `$PDK_ROOT`. The project also needs the sign-off command `signoff`, which judges DRC, LVS, extraction and the specification rows. Its verdict is its last line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`. Every Python package that the project imports (numpy, scipy, klayout, spicelib, matplotlib, pytest) is installed from PyPI under its own name.

## Repository

| path | contents |
|---|---|
| `liens/primitives.py` | the drawer, `draw(device, l, unit_width, fingers, gate)` |
| `liens/tech/sky130.toml` | layer numbers and rule values of the drawer, each with the kit's rule name |
| `liens/extract.py` | Magic extraction with gate resistance, and the netlist reader |
| `liens/structures.py`, `liens/study.py` | the test structures and the study's parameter table |
| `layout/liens_sweep.py` | writes the GDS of the test structures into `build/gds` |
| `structures/` | schematic netlists of the test structures, written by `structures/liens_sweep.py` (`make netlists`) |
| `signoff/` | sign-off configuration, copies of the locked limits files, and `pending` |
| `doc/` | the design review table |
| `benches/review/` | schematic-level decks that test the cases of the second design review, run by `run.sh DECK CORNER` into `build/review` |
| `tests/` | pytest suites |

Everything under `build/` is generated. GDS, extracted netlists and logs are never committed.

## Primitives

`liens.primitives.draw` returns a klayout.db cell. Fingers share their diffusion, alternating source and drain from a source at the left, so an even finger count has a source at both ends. Every diffusion stripe carries a contact column, a local-interconnect stripe and a metal1 stripe. The poly fingers join a poly bar below the diffusion, contacted once per finger to a metal1 gate strap. With `gate="both_sides"` a second bar above the diffusion is contacted at both ends and fed by metal1 rails from the gate strap. The source stripes rise to a metal1 strap at the top, and the drain stripes meet a metal2 strap through via1 just below it. A tap ring holds the body.

| device | model | minimum L |
|---|---|---|
| nlvt | sky130_fd_pr__nfet_01v8_lvt | 0.15 um |
| plvt | sky130_fd_pr__pfet_01v8_lvt | 0.35 um |
| nnvt | sky130_fd_pr__nfet_03v3_nvt | 0.5 um |

| port | placed on |
|---|---|
| G | the metal1 gate strap |
| D | the middle drain stripe |
| S | the metal1 source strap |
| B | the bottom side of the tap ring |

Ports are text on the metal1 pin layer (68/16) over a pin shape, which Magic reads as ports. A request under a rule is refused with `DrawError` before anything is drawn: an L under the device minimum, a unit width under 0.42 um, fewer than one finger, a length off the 5 nm grid, an unknown device, gate style or kit.

## Extraction

`liens.extract.extract(gds, top, folder)` runs `magic -dnull -noconsole` with the kit's magicrc in the given folder. It extracts with `extract all`, adds resistance with `extresist`, and writes the netlist with `ext2spice` at cthresh 0 and rthresh 0. A missing magic binary or GDS, a GDS that Magic cannot read, a netlist without a device, a missing port, and a gate net with no resistor to a gate each raise `ExtractError`. `gate_resistance` gives the resistance from the G port to all gate terminals tied together, and `net_capacitance` the wiring capacitance of a net.

Magic ties each finger's gate at its middle, so one finger adds Rsh_poly (extension + Wu/2) / L and one poly contact.

`make study` extracts each point twice. The run with resistance gives Rg. The run without it gives the gate wiring capacitance, because Magic 8.3.629 miscounts capacitance on nets that `extresist` splits, as the next section says.

## Known misses

| test | what fails | what follows |
|---|---|---|
| `tests/test_extract.py::test_resistive_netlist_keeps_the_gate_wiring` | `extresist` in Magic 8.3.629 writes a capacitance to substrate for every node it makes, on top of the lumped capacitance of the whole net, and on the gate it counts the poly over the channel as wiring. In the two extractions that `make study` makes of liens_nlvt_l0p15_w10_nf16, the gate net has 7.2 fF to the body with `extresist` and 2.3 fF without it. | The resistive netlist overstates Cgb, by an amount that grows with unit width. The gate wiring figure of the study comes from the extraction without resistance. The finger study must take this into account before it fits Cp. |

The test stays in as an expected failure (strict), so CI passes while the miss stands and fails once Magic is mended.

## Test structures

`liens_sweep_nlvt`, `liens_sweep_plvt` and `liens_sweep_nnvt` each hold the 11 devices of the study, 16 fingers at the minimum L, unit widths 1.2, 1.5, 2, 2.5, 3, 4, 5, 6, 7, 8 and 10 um. Neighbouring devices share one side of their tap rings, so the body B is one net, and each source strap rises on metal2 to one bus S. Device k has its own ports Gk and Dk. The schematic netlists are typed from the same parameter table and the rule values, not from the layout.
