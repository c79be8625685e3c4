Design review
=============

This page lists the faults found in the architecture before the design was
built. Each finding gives the case that fails, its severity, the fix that the
architecture now carries, the test or sign-off run that covers it, and its
state in this repository. A finding is covered when the test or run that
covers it is part of the repository. It is open while that test or run is
still to be built, and the part of the project that brings it is named.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 8 60 16 16

   * - id
     - finding
     - severity
     - state
   * - R1
     - The fT form used Cgd where the H21 crossing needs Cdg.
     - high
     - covered
   * - R2
     - The drop-Cp fault could not fail a row that failed already.
     - high
     - covered
   * - R3
     - The Rg intercept window was too low in frequency.
     - medium
     - partly covered
   * - R4
     - Magic's extracted Rg already holds the channel term.
     - medium
     - covered
   * - R5
     - The replica stacks were always on.
     - high
     - open
   * - R6
     - A half cell does not give half a step.
     - high
     - open
   * - R7
     - The reference groups shared drivers.
     - high
     - open
   * - R8
     - The comparator offset budget left out the latch.
     - high
     - covered
   * - R9
     - The energy came to over 1 pJ as budgeted.
     - high
     - partly covered
   * - R10
     - The evaluation budget used the wrong corner extremes.
     - medium
     - open
   * - R11
     - LIENS could not size the devices of the column.
     - medium
     - partly covered
   * - R12
     - CI took over 60 minutes on 2 cores.
     - high on 2 cores
     - covered
   * - O1
     - The comparator's offset at vdd - 20 mV, with CLK from a driver of column devices, was over 5 mV at ss_hot
       and ff_hot. Low-Vt latch n devices and a weaker tail hold it under 3.6 mV.
     - high
     - covered

The primitives (``liens/primitives.py``) and the Magic extraction
(``liens/extract.py``) exist. The three test structures liens_sweep_nlvt,
liens_sweep_plvt and liens_sweep_nnvt pass DRC, LVS and PEX in
``signoff run signoff/liens_devices.toml``, whose benches run the fT check.
The column's bitcell, reference cell, row driver and 16-row tile pass DRC,
LVS and PEX in ``signoff run signoff/cim_column.toml``, and the column's own
benches are not built yet. The Case figures come from the reviews'
schematic-level ngspice runs on the kit's models and one small Magic
extraction, and each State says which run of this repository made its
figures.

R1. fT form used Cgd where H21 needs Cdg
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: For nlvt, 16 x 1.2 um, tt, Vgs = Vds = 1.2 V, the device has gm
   9.22 mS, Cgg 23.6 fF, Cgd 4.34 fF and Cdg 9.97 fF. The unity crossing of
   H21 is at 68.0 GHz. The form with Cgd gives 63.4 GHz, which is 6.8 % low,
   and equation 1 of the reference study is 8.4 % low. Every width of all
   three devices fell outside the 3 % row at every corner. The kit's BSIM4
   charge model is not reciprocal, and h21 = y21/y11 carries Cdg, not Cgd.
:Fix: fT is computed as ``gm / (2 pi sqrt(Cgg^2 - Cdg^2))``, with Cdg taken
   from Y21 after Rg has been removed from Z11. The error against the H21
   crossing is then +0.2 to +1.2 % for nlvt and nnvt and -1.7 to +2.1 % for
   plvt.
:Covered by: A test that the schematic-level device comes within 1.5 % of
   fT_H21, and the spec rows ft_nlvt, ft_plvt and ft_nnvt.
:State: Covered. On the structures extracted without resistance the worst
   error over the 11 widths was 1.18 to 1.47 % for nlvt, 1.83 to 2.13 % for
   plvt and 0.89 to 0.92 % for nnvt at tt, ss_hot and ff_cold
   (``signoff sim signoff/liens_devices.toml DEVICE --corner CORNER``). At
   schematic level ``tests/test_finger.py`` holds nlvt and nnvt within 1.5 %.
   plvt reads -1.69 % at 1.2 um there, a listed miss, because the straight
   line of Cgg against unit width misses its narrowest point by 1 fF.

R2. drop-Cp fault could not fail a row that already failed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: With the Cgd form, the clean design already failed ft_nlvt, so the
   fault had no passing row to turn into a failing one. Dropping Cp even
   moved the error at 1.2 um from -5.5 % to -0.3 %. With the form of R1 and
   2.5 fF of drawn parasitic, the honest model reads 0.9 % and the fault
   7.2 % at 1.2 um. The fitted intercept is the drawn parasitic less about
   1.2 fF from the width offset of the model, so the fault escapes when less
   than about 1.7 fF is drawn.
:Fix: The drawn parasitic is reported as the difference of the extracted
   and the schematic-level intercepts. The margin of the fault is confirmed
   at every corner before its ``[[fault]]`` entry is added. The primitive is
   never enlarged to catch the fault. If the fault stays under 3 % on the
   drawn primitive, the miss is listed.
:Covered by: The ``[[fault]]`` entry drop_cp, and a test of the margin at
   Wu = 1.2 um.
:State: Covered. The drawn parasitic of nlvt at tt is 3.11 fF, the
   difference of the extracted intercept 1.93 fF and the schematic-level
   intercept -1.18 fF. At 1.2 um the honest error was 0.47 to 0.85 % and the
   fault's 9.7 to 9.8 % at the three corners, so the entry drop_cp was added,
   and signoff catches it. ``test_drop_cp_margin_at_the_narrowest_width``
   holds the margin at tt.

R3. Rg intercept window too low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: A device with no gate resistance at all, at Wu = 1.2 um, fitted from
   20 to 200 GHz as Re(Z11 - Z12) against omega^-2, gives an intercept of
   10.2 ohm for nlvt and -4.9 ohm for nnvt. The false term falls as 1/Wu and
   so imitates a trend with width. A negative Rg leaves fmax undefined.
:Fix: The sweep runs to 2 THz and the fit uses 0.2 to 2 THz, which leaves
   0.57 ohm at 1.2 um. A second run with the gate resistors shorted must
   give under 1 ohm, and the method's Rg must agree with the difference of
   the two runs within 5 %. An Rg of zero or below is an error.
:Covered by: Tests of a device with no gate resistance, of Rg against the
   shorted-gate difference within 5 %, and of a negative intercept.
:State: Partly covered. The sweep runs to 2 THz and the fit uses 0.2 to
   2 THz. The schematic-level device stays under 1 ohm at every width, and a
   negative intercept is an error. On the netlists with resistance the
   intercept fails in a way this finding did not foresee (F1 below), and the
   shorted-gate intercept reaches 2.78 ohm at 1.2 um, so the 1 ohm and 5 %
   checks are listed misses in ``tests/test_finger.py``.

R4. Magic's extracted Rg already holds the channel term
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: Magic 8.3.629 ``extresist`` on two fingers of L = 0.15 um gave
   477 ohm at W = 2 um and 799 ohm at W = 4 um. This is
   Rsh (extension + W/2) / L per finger, since Magic ties each finger at its
   middle. The separate distributed-gate column of the first plan would have
   counted the channel term twice. With G as a plain label, the gate got no
   resistor at all.
:Fix: There is no separate distributed-gate column. The study states the
   mid-finger convention beside the distributed value Rsh W / (3 L). G is a
   pin-purpose port, and a gate net without a resistor is an error.
:Covered by: ``tests/test_extract.py::test_gate_resistance_against_hand_calculation``
   compares the extracted gate resistance of a primitive with
   Rsh_poly (extension + Wu/2) / (L Nf) plus the contacts.
   ``tests/test_extract.py::test_primitive_without_gate_port_fails`` checks
   that a primitive drawn without a G port fails extraction.
:State: Covered by these two tests and by
   ``test_network_gate_resistance_against_hand_calculation`` on the study's
   16-finger points. ``doc/finger_study.rst`` gives the mid-finger network
   value beside the distributed Rsh W / (3 L).

R5. Replica stacks always on
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: Four replica stacks with their gates on VDD, against a precharge
   device of 1 um, held the replica line at 0.36 V at tt and 0.11 V at ss,
   -40 C. Both are below the 0.6 V trip, so EVAL never opened. With a strong
   precharge device, 55 uA flowed while CLK was low, and the energy then
   depended on the clock period.
:Fix: The replica stacks are gated by EVAL through row drivers and the
   replica line precharges to vdd. The trip is held until CLK falls. Energy
   is measured over a fixed period of 20 ns.
:Covered by: The column bench at every corner (step_min_mv, errors and
   energy_pj), and a start-up case in which the first operation follows
   power-up.
:State: Open. It comes with the column's cells.

R6. Half cell is not half a step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: An upper device of twice the length gave 0.52 to 0.58 of the current
   of a full stack at the 1.2 V corners, 0.62 at fs, -40 C, 1.14 V, and 0.85
   at ss, -40 C, 0.9 V. The last leaves count T + 1 a margin of only 0.15
   step. Doubling the capacitance of RBLR with 2T + 1 stacks is exact, but
   it adds about 0.3 pJ, which is past the energy row.
:Fix: The half step is a capacitor kick on RBLR. Its ratio to the step must
   stay within 0.4 to 0.6 at every corner and crossing.
:Covered by: A column-bench figure of the half-step ratio at every corner,
   and the crossing runs.
:State: Open. It comes with the comparator and column benches.

R7. Reference groups on shared drivers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: A group of 8 reference stacks on a single enable of row size (40 fF)
   rose to only 0.8 V within a 0.5 ns window. It delivered 5.7 % of the
   charge of eight rows at tt, so every decision with T >= 8 failed.
:Fix: Each reference stack has its own row driver, which is the same cell
   in the same layout context as a row.
:Covered by: The errors of the column bench at every corner, at T = 7, 8
   and 15.
:State: Open. The cells that the fix asks for exist. cim_refcell is the
   bitcell's read stack drawn with the same primitives, shared diffusion,
   tap and tracks, and cim_rowdrv abuts it as it abuts a bitcell, so each
   reference stack can have its own driver in a row of the bitcell's pitch
   (``doc/cells.rst``). Both read 13.7 uA at tt after extraction. The
   column bench that covers the case is not built yet.

R8. Comparator offset budget left out the latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: A StrongARM latch with an input pair of W = 8 um, L = 1 um and
   minimum-length latch devices had a latch share of 9.0 mV and a total
   offset sigma of 9.4 mV, against 5 mV. The best of nine sizings passed by
   8 %. Near a common mode of 1.2 V the latch share grew 2.5 to 4 times.
:Fix: The input pair has W L of about 16 um^2. The latch is sized by
   simulation with regular-Vt or longer devices, and a preamplifier is the
   fallback. The offset is measured and locked at common modes of 1.18 V,
   1.0 V and 0.8 V.
:Covered by: The rows offset_sigma, offset_sigma_hi and offset_sigma_lo, 40
   samples each.
:State: Covered. The latch devices were sized by simulation with
   ``benches/comparator/latch_share.spice`` and
   ``benches/comparator/offset_top.spice``, and low-Vt latch n devices with a
   3 um tail meet the rows without a preamplifier (``doc/comparator.rst``).
   On the extracted cell the offset sigma over 40 samples at tt is 2.76,
   2.32 and 2.24 mV at 1.18, 1.0 and 0.8 V, with mean offsets of 1.82, 1.74
   and 1.98 mV (``signoff sim signoff/cim_column.toml offset --corner tt``).

R9. Energy over 1 pJ as budgeted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: Simulated minimal AND2 drivers with 1.5 fF of wire, at tt, count 16
   and T = 15, gave 0.18 pJ for the rows, 0.17 pJ for the reference enables,
   0.11 pJ for the EVAL fan-out, 0.23 to 0.27 pJ for the lines and 0.22 pJ
   for the comparator and timing. The total is 0.91 to 0.95 pJ, and 1.25 pJ
   with a 10 ns period and the replica always on.
:Fix: The replica is gated as in R5. The budget was rebuilt from simulated
   drivers and comes to about 0.82 pJ. Energy is named the tightest row of
   the specification, and its levers are the gate load of the upper read
   device, the driver sizes and the comparator input capacitance.
:Covered by: The energy row at tt, and a test that compares the calculated
   energy of one driver with its simulation.
:State: Partly covered. ``tests/test_cells.py`` compares the energy of one
   extracted row driver in cim_tile16, 12.6 fJ at tt, with C V^2 of the
   7.5 fF that one operation charges on RWL0 and XEB, 10.8 fJ, and a hand
   figure doubled or halved fails the same comparison. The driver takes
   more than the architecture's estimate, as ``doc/cells.rst`` says. The
   extracted comparator takes 415 fJ a decision at tt against the 0.15 pJ of
   the budget (``doc/comparator.rst``), which puts the column's estimate
   past 1 pJ. The energy row needs the column bench.

R10. Evaluation budget used the wrong corner extremes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: The extremes of the stack current are ss, 125 C (8.35 uA) and ff,
   -40 C (22.7 uA), a spread of 2.7 to 1, and not ss cold and ff hot as
   first assumed. A C_rep of 47 fF gives a step of 35 to 39 mV at tt, not
   30 mV. At count 16, RBL falls to 0.49 to 0.60 V, not to above 0.7 V.
:Fix: The budget was redone with these extremes for a step of about 32 mV
   at tt. The compression of the top steps is counted in the step budget.
:Covered by: step_min_mv at every corner, which includes the step from
   count 15 to 16.
:State: Open. It comes with the column's cells and with the comparator and
   column benches.

R11. LIENS could not size the column's devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: The read stack, the latch and the drivers use nfet_01v8 and
   pfet_01v8, which the study did not cover. The input pair at
   W L = 8 um^2 and L = 1 um has a Cgg of 50.7 fF, while the table at
   L = 0.15 um would predict 10.2 fF, five times too low, and the sizing
   test would still pass.
:Fix: The nsvt and psvt primitives are added. ``liens size`` characterises
   each device at its own L and bias and refuses anything it has not
   characterised. Every device of the column is in
   ``sizing/cim_column.toml`` with a pick or a stated rule.
:Covered by: A test that an uncharacterised L is refused, and the sizing
   report comparing the predictions with the extracted column.
:State: Partly covered. The nsvt and psvt primitives and ``liens size``
   are built. ``tests/test_sizing.py`` refuses an L outside the model's
   bins, a width no finger count reaches and a bias outside the device's
   rating, and holds the Cgg of nsvt at L = 1 um within 10 % of the kit's
   operating point plus Magic's gate wiring for 1, 2 and 4 fingers.
   ``sizing/cim_column.toml`` records every device of the bitcell, the
   reference cell and the row driver, with a ``liens size`` pick and its
   predicted figures for the read stack and the driver's output devices
   and a stated rule for the rest, and ``tests/test_cellsizes.py`` holds
   the schematics and the generator to it. The comparator's input pair is
   the best of ``liens size``'s fingerings that can be drawn as a common
   centroid, 4 x 4 um, 2.8 % under its pick in gm per input capacitance.
   The sizing report against the extracted column comes with the column.

R12. CI time over 60 minutes on 2 cores
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: Loading the kit's models takes 5.1 to 6.0 s per ngspice process.
   The 297 processes of the study benches spent 27 CPU-minutes on loading,
   the drop-Cp fault 9 more, and the column benches 31 to 98 CPU-minutes.
   This is about 104 minutes on 2 cores.
:Fix: One ngspice process runs per device and corner, with all widths and
   analyses in a ``.control`` loop. Stretch rows run at four corners and the
   bench lengths are trimmed. CI is timed once under ``taskset -c 0,1``.
:Covered by: The wall time in the CI log, and the recorded 2-core timing.
:State: Covered. The test structures take one ngspice process per device and
   corner, three AC runs each on the netlist without resistance, since its
   devices share only ideal source and body nodes. The study's points take
   one process per device for all of their forms. The comparator's offset
   rows take 40 samples, one process each. On a clean clone of dcb609b with
   an empty HOME, ``.ci/run`` took 1414 s on two cores (``taskset -c 0,1``),
   with 395 s of pytest, 26 s for liens_devices and its fault, and 925 s for
   the four offset rows. The timing is made again whenever benches are added.

Findings of the finger study
----------------------------

Running the method on the extracted primitives gave two cases that the
reviews had not simulated, since they used schematic-level devices.

.. list-table::
   :header-rows: 1
   :widths: 8 60 32

   * - id
     - finding
     - state
   * - F1
     - The THz intercept misses the extracted gate resistance.
     - covered for the study
   * - F2
     - The resistive netlist cannot carry the fT check.
     - covered

F1. The THz intercept misses the extracted gate resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: SKY130 gate poly is not silicided (48.2 ohm per square), so the
   16-finger nlvt devices have 25.6 ohm of extracted gate network at 1.2 um
   and 114 ohm at 10 um. Part of the gate wiring (3.5 fF in all at 1.2 um),
   the strap and the poly bar, lies on the port side of that resistance and shunt it above about
   1 / (2 pi Rg C), which falls inside the 0.2 to 2 THz window. The
   intercept of Re(Z11 - Z12) against omega^-2 then reads 13.3 ohm at
   1.2 um and 1.6 ohm at 10 um, and it falls with width as the reference
   study's Rg does, for another reason. Taking it out of Z11 leaves most of
   gm Rg Cgg in Cdg. In a first run with the intercept taken out, Cdg at
   10 um read 1565 fF against a Cgg of 220 fF, and the model fT was
   undefined.
:Fix: Rg for fmax and for Y^i is the extracted network from port G to all
   gate terminals tied. The intercept is reported beside it.
:Covered by: ``test_network_gate_resistance_against_hand_calculation``,
   and the listed miss ``test_intercept_gives_the_extracted_gate_resistance``.
:State: Covered for the study. The figures are in ``doc/finger_study.rst``.

F2. The resistive netlist cannot carry the fT check
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: On the netlists with resistance, with the network Rg taken out, the
   fT check reads +6.4 % at 1.2 um for nlvt and +6.8 % for nnvt at tt. Two
   causes are visible in the study's tables. Magic's ``extresist`` adds node
   capacitance on top of the lumped figure (the README's known miss), which
   scatters Cgg about its fitted line by about 1 fF. And omega_T Rg Cgg
   exceeds 1 on the wider devices, where one series Rg no longer describes a
   gate with wiring capacitance on both sides of it. The test structures
   also bring their sources to one metal2 bus of 0.4 um across a 91 um
   structure. At 0.125 ohm per square that is up to about 28 ohm of source
   resistance on the devices furthest from the S label in a resistive
   extraction, and in a first run on signoff's resistive netlist the nnvt gm at
   10 um had fallen to 40 % of its schematic-level value.
:Fix: The sign-off configuration extracts the structures with capacitance
   only, where the worst error is 0.9 to 2.1 % over the corners. The study
   characterises the resistive forms beside it and reports their errors.
:Covered by: The spec rows ft_nlvt, ft_plvt and ft_nnvt, and the table of
   ``doc/finger_study.rst``.
:State: Covered.

Review of the landed primitives
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 60 32

   * - id
     - finding
     - state
   * - P1
     - Cells built of ringed primitives exceed the area.
     - covered for the cells

P1. Cells built of ringed primitives exceed the area
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: A single nlvt finger of 0.42 x 0.15 um drawn with its tap ring
   measures 8.2 um^2. An 8T cell of eight such devices is over 60 um^2, and
   the 16 rows alone would use 1000 um^2 of the 2500 um^2 limit.
:Fix: The drawer also draws a device without its ring (``body="none"``),
   and ``draw_tap`` places a tap beside it. The cells share diffusion and
   take their body from one tap per row or per pair of cells.
:Covered by: The test structures liens_ringless_nlvt, liens_ringless_plvt,
   liens_ringless_nnvt, liens_ringless_nsvt and liens_ringless_psvt in
   ``signoff/liens_devices.toml``, each 4 fingers of 0.42 um with a tap,
   which pass drc, lvs and pex at 5.2 to 8.1 um^2, and the ringless tests of
   ``tests/test_primitives.py`` and ``tests/test_structures.py``. The area
   row of the column and the cells' extracted sizes come with the cells.
:State: Covered for the cells. cim_bitcell takes 38.4 um^2, cim_refcell
   16.7 um^2 and cim_rowdrv 18.8 um^2, each with one tap per row, and the
   16-row tile 988.5 um^2, all clean in drc, lvs and pex. The bitcell is
   three times the architecture's estimate of 12 um^2, and ``doc/cells.rst``
   and ``doc/comparator.rst`` put the column at about 2400 um^2 before its
   own wiring, with the comparator at 586 um^2. The area row
   needs the column's layout.

Second review
-------------

Three further cases were filed from a reading of the architecture alone,
with no simulation, and their figures are estimates from the values of the
architecture. S1 and S3 were then simulated at schematic level with the
decks in ``benches/review``, as their Run fields say, and both hold. S2
needs the timing block and the column bench, which are not built yet. Each
case gives a rule that the column must follow.

.. list-table::
   :header-rows: 1
   :widths: 8 60 32

   * - id
     - finding
     - state
   * - S1
     - Active rows that store 0 draw charge from RBL and can give a false 1.
     - cells built; on the pending list
   * - S2
     - The decisions bench can skip count = T, the only case that needs the
       half step.
     - not built yet; on the pending list
   * - S3
     - Decisions are never checked with mismatch, and the permitted errors
       use up the half step.
     - budgeted, under 3 sigma; on the pending list

S1. Rows storing 0 draw charge from RBL
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: All ones are written, so the node between the two read devices of
   every cell sits at 0 V. All zeros are then written, and an operation runs
   with every X = 1 and T = 0, for a count of 0. The upper device of each
   cell, gated by RWL, turns on and charges the internal node from RBL to
   about 0.55 V. Two separately drawn contacted diffusions and their wire
   come to about 0.8 fF. Each row takes about 0.3 fC, or 1.6 mV on 200 fF,
   and sixteen rows take about 26 mV. This is more than the half step of
   16 mV, so DOUT is 1 where it should be 0. The column bench may set its
   counts by switching X over weights that are all ones, and rw reads one
   row at a time, so every row of the sign-off table would pass.
:Rule: The upper device of the read stack, with its drain on RBL, is gated
   by Q and the lower device by RWL. The reference and replica stacks are
   drawn to match. The column bench adds an operation with every X high
   directly after the rows that do not count have been rewritten from 1
   to 0.
:Run: ``sh benches/review/run.sh charge_share CORNER`` simulates 16
   schematic-level read stacks on 190 fF with ideal precharge, all ones
   written and then all zeros, and two operations of every row. In the
   first operation RBL falls by 22.7 mV at tt, 22.1 mV at ss (-40 C,
   1.14 V) and 19.4 mV at ff (-40 C, 1.26 V), sampled 0.3 ns after RWL
   falls. With the upper device gated by Q and the lower by RWL the same
   operation moves RBL by less than 1.4 mV at each of the three corners.
   The long device stays at RBL, since the same stack with the long device
   below moves RBL by 21 to 28 mV at tt and ff. The case holds for the
   plan.
:State: The bitcell follows the rule, and ``tests/test_cells.py`` tells the
   two gate orders apart by the read current at RWL = vdd/2. The disturb
   bench of ``benches/cells`` runs the case on the extracted cim_tile16 with
   200 fF on RBL, and RBL moves by 1.5 to 2.2 mV at the lock's corners, by
   coupling at the RWL edges rather than by charge sharing
   (``doc/cells.rst``). The column bench's operation is not built yet, and
   the case stays on the pending list with the decisions row.

S2. Decisions bench skips count = T
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: The column bench checks each count at the thresholds just below and
   just above, which for count 8 reads as T = 7 and T = 9. T = 8, which must
   give 0, is never run, although it is the only case that depends on the
   half step. If the kick capacitor is driven by the inverse of EVAL, its
   bottom plate returns to vdd when EVAL ends, before the comparator
   decides, and the half step is cancelled. T = 7 and T = 9 still pass by a
   full step, while T = 8 is decided by the offset of the comparator.
:Rule: The decisions bench runs T = count - 1, T = count and T = count + 1
   for every count at which that code exists. The bottom plate of the kick
   capacitor stays low until CLK falls.
:State: Not built yet, and on the pending list.

S3. Decisions never checked with mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: With a step of 20 mV, a comparator offset sigma of 5 mV and a
   half-step ratio of 0.4, 8 mV of margin remains. That is 1.6 sigma, so
   about 5 % of columns decide wrongly at that boundary from the comparator
   alone. The mismatch of the read stacks has no budget. With the Vt
   coefficient quoted in the architecture, the 0.42 x 1 um device has a
   sigma of 8.4 mV, which is about 3 % of its current. Count 16 against
   T = 15 adds about 5 mV sigma at tt, for about 7 mV in all against a half
   step of 16 mV.
:Rule: The mismatch of the comparator and of the read stacks is budgeted
   together against the half step for a stated yield. Mismatch samples of
   the whole column at T = 15 with counts 15 and 16 confirm the budget, and
   the stacks and the comparator are sized to meet it.
:Run: ``sh benches/review/run.sh read_mismatch tt_mm`` draws 40 read stacks
   with the kit's mismatch switch on and ngspice seed 1, each at RBL = vdd
   with both gates high. Their current is 13.8 uA with a sigma of 4.0 %,
   more than the 3 % estimated. Sixteen stacks then spread a 0.5 V swing by
   about 5 mV sigma, and fifteen reference stacks add as much on RBLR. The
   case holds for the plan.
:State: The budget is in ``doc/comparator.rst``. With the extracted
   comparator's sigma and the stacks' schematic-level sigma, the half step
   is 2.2, 1.7 and 1.0 sigma at tt, ss_hot and ss_cold, and 1.9, 1.4 and
   0.8 sigma once the comparator's mean offset is taken off it, all under
   the 3 sigma goal. The stacks set the margin, and a stack of 0.84/2 over
   0.84/0.15 would bring it to about 3.3 sigma or more at the three corners
   at a cost in area and RWL energy that the document gives. The column's
   own mismatch run is not built yet, and the case stays on the pending
   list with the decisions row.
