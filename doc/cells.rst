Cells of the column
===================

The column is built from three cells: the 8T bitcell cim_bitcell, the
reference cell cim_refcell and the row driver cim_rowdrv. Each has an xschem
schematic and symbol in ``xschem/`` and a KLayout Python generator in
``layout/cim_cells.py``, which also draws cim_tile16, sixteen rows of a
driver and a bitcell. Every device is a ringless LIENS primitive with one
finger of 0.42 um, drawn under the kit's logic rules with no SRAM rule
relaxation. The sizes are recorded in ``sizing/cim_column.toml``.

All four cells pass drc, lvs and pex in
``signoff run signoff/cim_column.toml``. The schematic netlists that LVS
compares against are written by ``xschem/netlist build/xschem`` (``make
schematics``), and the GDS by ``layout/cim_cells.py`` (``make gds``).

Cells
-----

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - cell
     - function
     - ports
   * - cim_bitcell
     - 6T latch written through WBL and WBLB while WWL is high, and a read
       stack that discharges RBL while RWL is high and Q is 1
     - WBL, WBLB, RBL, WWL, RWL, VDD, VSS
   * - cim_refcell
     - the read stack of the bitcell with its upper gate on VDD
     - RBL, RWL, VDD, VSS
   * - cim_rowdrv
     - RWL = X AND EVAL, a NAND2 and an inverter
     - X, EVAL, RWL, VDD, VSS
   * - cim_tile16
     - rows 0 to 15, each a cim_rowdrv driving the RWL of a cim_bitcell
     - X0 to X15, WWL0 to WWL15, EVAL, WBL, WBLB, RBL, VDD, VSS

cim_bitcell
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 12 30 14 14 30

   * - device
     - model
     - W um
     - L um
     - drain, gate, source
   * - MPL, MPR
     - sky130_fd_pr__pfet_01v8
     - 0.42
     - 0.15
     - Q, QB, VDD and QB, Q, VDD
   * - MNL, MNR
     - sky130_fd_pr__nfet_01v8
     - 0.42
     - 0.15
     - Q, QB, VSS and QB, Q, VSS
   * - MAL, MAR
     - sky130_fd_pr__nfet_01v8
     - 0.42
     - 0.15
     - WBL, WWL, Q and WBLB, WWL, QB
   * - MRU
     - sky130_fd_pr__nfet_01v8
     - 0.42
     - 1
     - RBL, Q, RN
   * - MRL
     - sky130_fd_pr__nfet_01v8
     - 0.42
     - 0.15
     - RN, RWL, VSS

The read stack follows S1 of the design review. The long upper device MRU
keeps its drain on RBL and is gated by Q, and the short lower device MRL is
gated by RWL. A row that stores 0 therefore holds MRU off, and its internal
node RN cannot take charge from RBL when RWL rises.

The n devices lie in one row below the p devices. MNL shares its drain
diffusion with MAL at Q, MAR shares its source diffusion with MNR at QB, and
MRU shares RN with MRL. A shared stripe carries two contact columns, one from
each primitive, because the gate contact of a 0.15 um finger is wider than
its gate, and with a single stripe the two poly bars would come within
0.19 um of each other, under poly.2. The n row is mirrored so that its gate
straps face the p gate straps across a channel. The channel holds two metal1
tracks, QB below and Q above, and two local-interconnect tracks, WWL below
and RWL above. The gate columns of the two inverters cross the channel in
metal1. Q and QB rise from the n drains to the p drains in metal2. WBL, WBLB
and RBL run in metal2 through the cell's full height, and VSS and VDD are
metal1 rails along its bottom and top edges. The n row takes its body from a
ptap to the right of MRL, and the p row from an ntap to the right of MPR.

cim_refcell
~~~~~~~~~~~

The reference cell holds MRU and MRL of the bitcell, drawn by the same
primitives with the same shared RN diffusion, the same ptap to the right of
MRL, the same RBL line and the same RWL track and rails, so that a reference
row is a row driver and a reference cell at the pitch of a bitcell row
(R7). The gate of MRU is a metal1 column to the VDD rail. The cell has no p
devices and no nwell. Unlike the bitcell's stack, its MRU has no
diffusion of MNR to its left.

cim_rowdrv
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 12 30 14 14 30

   * - device
     - model
     - W um
     - L um
     - drain, gate, source
   * - MPX, MPE
     - sky130_fd_pr__pfet_01v8
     - 0.42
     - 0.15
     - XEB, X, VDD and XEB, EVAL, VDD
   * - MNE
     - sky130_fd_pr__nfet_01v8
     - 0.42
     - 0.15
     - XEB, EVAL, MID
   * - MNX
     - sky130_fd_pr__nfet_01v8
     - 0.42
     - 0.15
     - MID, X, VSS
   * - MPO, MNO
     - pfet_01v8 and nfet_01v8
     - 0.42
     - 0.15
     - RWL, XEB, VDD and RWL, XEB, VSS

EVAL, which arrives last, drives the stack device next to the NAND output,
so that MID is already discharged when X is 1 and EVAL rises. The same cell
serves the rows, the reference cells and the replica stacks. Its frame is
the bitcell's: the same rails, row heights and channel tracks, so that a
driver abuts a bitcell or a reference cell on its right and RWL continues on
the upper local-interconnect track. EVAL runs in metal2 through the cell's
full height at its left edge, so that the drivers of a column share one
EVAL line. X is the metal1 gate column of MNX and MPX.

cim_tile16
~~~~~~~~~~

The tile stacks sixteen rows of a driver and a bitcell. Every other row is
flipped, so that neighbouring rows share a VSS or a VDD rail and their
nwells merge. WBL, WBLB, RBL and EVAL run through all rows. A metal2 strap
for each supply beyond the bitcells joins the rails of all rows with a via1
to each rail of its net. Only the tile's top cell carries labels. The tile
checks that drivers and bitcells abut cleanly in both orientations.

Areas
-----

The areas are the ``CELL.area_um2`` figures of
``signoff run signoff/cim_column.toml`` (bounding boxes).

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - cell
     - width um
     - height um
     - area um2
   * - cim_bitcell
     - 7.38
     - 5.205
     - 38.4
   * - cim_refcell
     - 3.21
     - 5.205
     - 16.7
   * - cim_rowdrv
     - 3.615
     - 5.205
     - 18.8
   * - cim_tile16
     - 11.87
     - 83.28
     - 988.5

The bitcell is three times the 12 um2 of the architecture's area estimate.
Each primitive keeps its own gate strap and source strap, and the channel
between the rows needs two metal1 tracks, so a row of the column takes
57.2 um2 with its driver. A column of 16 such rows, 19 reference and
replica rows of driver and reference cell, the comparator of 586 um2
(``doc/comparator.rst``) and 150 um2 of timing and write driver comes to
about 2400 um2 against the 2500 um2 of the area row, before the column's
own wiring.

Open points
-----------

The figures below raise four points that the column's benches must settle.
None of them is a row of the specification by itself.

* The row driver is slow at ss_cold. RWL0 reaches 50 % 884 ps after EVAL
  rises, against an evaluation window of about 0.8 ns at ss in the
  architecture's timing, and 330 ps at tt. The replica stacks are driven by
  the same cell, so the evaluation time tracks the drivers, but the step and
  the decision time at ss_cold must be confirmed by the column bench. A wider
  output device MPO is the lever, at a cost in energy.
* One row driver takes 12.6 fJ at tt with its extracted load, more than the
  architecture's estimate for the drivers (about 10 fJ with RWL on the upper
  device, and a fifth of that gate load now). Of the 7.5 fF that the hand
  check of ``tests/test_cells.py`` counts, 4.3 fF is wiring on RWL0 and XEB.
  The energy row of the column is the tightest (R9).
* A write at fs and 0.9 V takes 7.8 ns, near the 10 ns for which WWL may be
  high while CLK is low. At the lock's corners a write takes 75 to 241 ps.
* In the S1 case the extracted tile moves RBL by 1.5 to 2.2 mV at every
  corner, more than the 1.4 mV of the schematic-level review run. The move
  comes from coupling at the RWL edges and from QB settling after the write,
  not from charge sharing, and it is a tenth of the half step.

Figures
-------

The figures below come from the benches in ``benches/cells/``, run on
the extracted cells with ``benches/cells/run``. The script calls ``signoff sim``
once for each bench, corner and supply and collects every figure in
``build/cells/figures.csv``. The command beside each row made its figures.
The run script adds ``-j 1`` and ``--out build/cells/runs/RUN``, which do not
change them. This section is written by ``doc/cells_figures.py`` from that
table. The corners are those of ``signoff/cim_column.limits.toml``, and the
read and write benches also run at 0.9 V at each corner.

Read currents
~~~~~~~~~~~~~

The read bench holds the RBL of each cell at vdd with a source and takes the
current into it at the operating point. WWL is 0, WBL and WBLB are at vdd,
and the stored bit is set by a nodeset on Q and QB. i_read is a bitcell
storing 1 with RWL at vdd, and i_read_half the same cell with RWL at vdd/2,
where the short lower device sets the current. i_ref is the reference cell
with RWL at vdd, and i_off a bitcell storing 0 with RWL at vdd. A stack with
its gates swapped reads the same i_read but an i_read_half 1.8 times higher
at tt, which ``tests/test_cells.py`` checks. The schematic reads about 3 %
less than the extracted cell, because xschem gives each device nrd and nrs
of 0.29 um / W and the extracted netlist gives none.

.. list-table::
   :header-rows: 1

   * - corner
     - vdd V
     - i_read uA
     - i_read_half uA
     - i_ref uA
     - i_off nA
     - command
   * - tt
     - 1.2
     - 13.7
     - 0.0910
     - 13.7
     - 0.00129
     - ``signoff sim signoff/cim_column.toml read --corner tt``
   * - ss_cold
     - 1.14
     - 10.0
     - 4.04e-04
     - 10.0
     - 0.00114
     - ``signoff sim signoff/cim_column.toml read --corner ss_cold``
   * - ss_hot
     - 1.14
     - 8.35
     - 0.0665
     - 8.35
     - 0.0163
     - ``signoff sim signoff/cim_column.toml read --corner ss_hot``
   * - ff_cold
     - 1.26
     - 22.7
     - 0.170
     - 22.7
     - 0.00126
     - ``signoff sim signoff/cim_column.toml read --corner ff_cold``
   * - ff_hot
     - 1.26
     - 16.7
     - 1.73
     - 16.7
     - 0.0247
     - ``signoff sim signoff/cim_column.toml read --corner ff_hot``
   * - sf
     - 1.2
     - 16.4
     - 0.869
     - 16.4
     - 0.00151
     - ``signoff sim signoff/cim_column.toml read --corner sf``
   * - fs
     - 1.2
     - 11.0
     - 0.00558
     - 11.0
     - 0.00123
     - ``signoff sim signoff/cim_column.toml read --corner fs``
   * - tt
     - 0.9
     - 3.51
     - 0.00167
     - 3.51
     - 9.83e-04
     - ``signoff sim signoff/cim_column.toml read --corner tt --at vdd=0.9``
   * - ss_cold
     - 0.9
     - 1.30
     - 4.77e-06
     - 1.30
     - 9.00e-04
     - ``signoff sim signoff/cim_column.toml read --corner ss_cold --at vdd=0.9``
   * - ss_hot
     - 0.9
     - 2.86
     - 0.00452
     - 2.86
     - 0.0157
     - ``signoff sim signoff/cim_column.toml read --corner ss_hot --at vdd=0.9``
   * - ff_cold
     - 0.9
     - 4.31
     - 5.34e-04
     - 4.31
     - 9.01e-04
     - ``signoff sim signoff/cim_column.toml read --corner ff_cold --at vdd=0.9``
   * - ff_hot
     - 0.9
     - 5.06
     - 0.0798
     - 5.06
     - 0.0234
     - ``signoff sim signoff/cim_column.toml read --corner ff_hot --at vdd=0.9``
   * - sf
     - 0.9
     - 5.25
     - 0.0298
     - 5.25
     - 0.00119
     - ``signoff sim signoff/cim_column.toml read --corner sf --at vdd=0.9``
   * - fs
     - 0.9
     - 1.49
     - 8.10e-05
     - 1.49
     - 9.24e-04
     - ``signoff sim signoff/cim_column.toml read --corner fs --at vdd=0.9``

Loads of the read stack
~~~~~~~~~~~~~~~~~~~~~~~

The load bench is the command ``benches/cells/load.py``. RN is an inner net,
which a deck may probe but not drive, so the script copies the extracted
bitcell with RN added to its ports and drives it in its own ngspice deck. A
charge measured through RBL would miss the share of RN's charge that goes to
Q through the gate of MRU, and RN settles through a subthreshold current, so
each capacitance is taken instead as the imaginary part of the source current
at 100 MHz, at an operating point. c_rwl is the capacitance of the RWL pin
with RWL, Q and RBL at vdd, as in a read, where RN is near 0. c_rn is the
capacitance of RN with RWL at 0 and Q and RBL at vdd, with RN held at the
level that it settles to in that state, given as RN.

.. list-table::
   :header-rows: 1

   * - corner
     - vdd V
     - c_rwl fF
     - c_rn fF
     - RN mV
     - command
   * - tt
     - 1.2
     - 1.94
     - 1.13
     - 871
     - ``signoff sim signoff/cim_column.toml load --corner tt``
   * - ss_cold
     - 1.14
     - 1.95
     - 1.23
     - 693
     - ``signoff sim signoff/cim_column.toml load --corner ss_cold``
   * - ss_hot
     - 1.14
     - 1.93
     - 1.27
     - 885
     - ``signoff sim signoff/cim_column.toml load --corner ss_hot``
   * - ff_cold
     - 1.26
     - 1.95
     - 1.07
     - 836
     - ``signoff sim signoff/cim_column.toml load --corner ff_cold``
   * - ff_hot
     - 1.26
     - 1.93
     - 1.17
     - 978
     - ``signoff sim signoff/cim_column.toml load --corner ff_hot``
   * - sf
     - 1.2
     - 1.93
     - 1.04
     - 907
     - ``signoff sim signoff/cim_column.toml load --corner sf``
   * - fs
     - 1.2
     - 1.95
     - 1.23
     - 831
     - ``signoff sim signoff/cim_column.toml load --corner fs``

Row driver
~~~~~~~~~~

The drive bench runs two tiles on VDD sources of their own, one with X0 = 1
and one with every X at 0, under one EVAL pulse of 1 ns at 50 % with 20 ps
edges. Every row stores 1, and RBL is held at vdd. e_rowdrv is the difference
of the two VDD energies from 0.5 ns to 6 ns, so that what EVAL costs in the
drivers whose X is 0 cancels. t_rwl runs from EVAL rising at 50 % to RWL0
rising at 50 %. At ss_cold RWL0 is still rising when EVAL falls, and it
peaks at 1.11 V about 0.7 ns later.

.. list-table::
   :header-rows: 1

   * - corner
     - vdd V
     - e_rowdrv fJ
     - t_rwl ps
     - command
   * - tt
     - 1.2
     - 12.6
     - 330
     - ``signoff sim signoff/cim_column.toml drive --corner tt``
   * - ss_cold
     - 1.14
     - 10.4
     - 884
     - ``signoff sim signoff/cim_column.toml drive --corner ss_cold``
   * - ss_hot
     - 1.14
     - 11.5
     - 494
     - ``signoff sim signoff/cim_column.toml drive --corner ss_hot``
   * - ff_cold
     - 1.26
     - 13.6
     - 223
     - ``signoff sim signoff/cim_column.toml drive --corner ff_cold``
   * - ff_hot
     - 1.26
     - 13.9
     - 181
     - ``signoff sim signoff/cim_column.toml drive --corner ff_hot``
   * - sf
     - 1.2
     - 12.4
     - 404
     - ``signoff sim signoff/cim_column.toml drive --corner sf``
   * - fs
     - 1.2
     - 12.7
     - 377
     - ``signoff sim signoff/cim_column.toml drive --corner fs``

Write time
~~~~~~~~~~

The write bench writes two bitcells through ideal sources on WBL and WBLB.
WWL rises with a 20 ps edge and stays high for the low half of the 20 ns
clock period, and a write that takes longer fails the run. t_write_zero
writes 0 over a stored 1, t_write_one writes 1 over a stored 0, each from WWL
at 50 % to the crossing of Q and QB, and t_write is the slower of the two.
RWL is 0 and RBL is at vdd.

.. list-table::
   :header-rows: 1

   * - corner
     - vdd V
     - t_write ps
     - t_write_zero ps
     - t_write_one ps
     - command
   * - tt
     - 1.2
     - 124
     - 124
     - 108
     - ``signoff sim signoff/cim_column.toml write --corner tt``
   * - ss_cold
     - 1.14
     - 231
     - 231
     - 192
     - ``signoff sim signoff/cim_column.toml write --corner ss_cold``
   * - ss_hot
     - 1.14
     - 239
     - 239
     - 209
     - ``signoff sim signoff/cim_column.toml write --corner ss_hot``
   * - ff_cold
     - 1.26
     - 75.0
     - 75.0
     - 65.4
     - ``signoff sim signoff/cim_column.toml write --corner ff_cold``
   * - ff_hot
     - 1.26
     - 85.9
     - 85.9
     - 77.1
     - ``signoff sim signoff/cim_column.toml write --corner ff_hot``
   * - sf
     - 1.2
     - 80.8
     - 80.8
     - 70.6
     - ``signoff sim signoff/cim_column.toml write --corner sf``
   * - fs
     - 1.2
     - 241
     - 241
     - 212
     - ``signoff sim signoff/cim_column.toml write --corner fs``
   * - tt
     - 0.9
     - 497
     - 497
     - 416
     - ``signoff sim signoff/cim_column.toml write --corner tt --at vdd=0.9``
   * - ss_cold
     - 0.9
     - 2111
     - 2111
     - 1695
     - ``signoff sim signoff/cim_column.toml write --corner ss_cold --at vdd=0.9``
   * - ss_hot
     - 0.9
     - 845
     - 845
     - 735
     - ``signoff sim signoff/cim_column.toml write --corner ss_hot --at vdd=0.9``
   * - ff_cold
     - 0.9
     - 332
     - 332
     - 273
     - ``signoff sim signoff/cim_column.toml write --corner ff_cold --at vdd=0.9``
   * - ff_hot
     - 0.9
     - 242
     - 242
     - 213
     - ``signoff sim signoff/cim_column.toml write --corner ff_hot --at vdd=0.9``
   * - sf
     - 0.9
     - 192
     - 192
     - 161
     - ``signoff sim signoff/cim_column.toml write --corner sf --at vdd=0.9``
   * - fs
     - 0.9
     - 7766
     - 7378
     - 7766
     - ``signoff sim signoff/cim_column.toml write --corner fs --at vdd=0.9``

Read bitline disturb
~~~~~~~~~~~~~~~~~~~~

The disturb bench runs case S1 of the design review on two tiles, each with
a 200 fF capacitor on RBL and a switch that precharges RBL to vdd. All rows
of both tiles are written 1 and read once with every X at 1. The rows of one
tile are then rewritten to 0 and those of the other to 1, RBL is precharged
again and left floating, and one more operation runs with every X at 1. Each
EVAL pulse lasts 2 ns, so that RWL rises fully even at ss_cold. disturb is
the largest departure of the first tile's RBL, either way, from its level
just before EVAL rises until 1.4 ns after EVAL falls. rbl_fall_ones is the
fall of the second tile's RBL over the same window, where every row
discharges it.

.. list-table::
   :header-rows: 1

   * - corner
     - vdd V
     - disturb mV
     - rbl_fall_ones mV
     - command
   * - tt
     - 1.2
     - 1.61
     - 1171
     - ``signoff sim signoff/cim_column.toml disturb --corner tt``
   * - ss_cold
     - 1.14
     - 1.62
     - 1002
     - ``signoff sim signoff/cim_column.toml disturb --corner ss_cold``
   * - ss_hot
     - 1.14
     - 2.10
     - 908
     - ``signoff sim signoff/cim_column.toml disturb --corner ss_hot``
   * - ff_cold
     - 1.26
     - 1.68
     - 1269
     - ``signoff sim signoff/cim_column.toml disturb --corner ff_cold``
   * - ff_hot
     - 1.26
     - 2.18
     - 1246
     - ``signoff sim signoff/cim_column.toml disturb --corner ff_hot``
   * - sf
     - 1.2
     - 1.53
     - 1192
     - ``signoff sim signoff/cim_column.toml disturb --corner sf``
   * - fs
     - 1.2
     - 1.88
     - 1103
     - ``signoff sim signoff/cim_column.toml disturb --corner fs``
