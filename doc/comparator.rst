Clocked comparator cim_comparator
=================================

cim_comparator decides whether the read bitline RBL is below the reference
bitline RBLR at the end of an evaluation. It is a StrongARM latch with an
NMOS input pair, followed by a NAND set-reset latch that holds DOUT from one
decision to the next. Its schematic and symbol are
``xschem/cim_comparator.sch`` and ``.sym``.

Its layout is drawn by ``layout/cim_cells.py``, and it passes drc, lvs and
pex in ``signoff run signoff/cim_column.toml``, which also holds its offset
rows. Each figure names the command that made it. Figures are from the
extracted cell unless they are marked as schematic level.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - port
     - direction
     - function
   * - INP
     - in
     - RBL
   * - INN
     - in
     - RBLR
   * - CLK
     - in
     - low: reset; rising edge: decide
   * - DOUT
     - out
     - 1 when V(INP) < V(INN), that is when the count exceeds T; held
       until the next decision
   * - VDD, VSS
     - supply
     - 1.2 V nominal

Operation
---------

While CLK is low the tail device MT is off, and MRP, MRN, MRXP and MRXN hold
the outputs OP and ON and the internal nodes XP and XN at VDD. With both
OP and ON high, each NAND of the set-reset latch acts as an inverter, and
the two hold DOUT.

When CLK rises, MT pulls TAIL down and the input pair discharges XP and XN.
The input that is higher discharges its side faster. Once XP or XN has
fallen about a threshold below OP and ON, the cross-coupled latch n devices
MNP and MNN conduct, OP and ON fall and split, and the latch p devices MPP
and MPN restore the output that loses. With INP above INN, OP falls first,
DOUTB goes high and DOUT goes low.

Two effects of the kit's models shape the first 0.3 ns. The input pair's
channel forms as TAIL falls, and the 40/60 charge partition of the model
(xpart = 0) puts part of that charge on the drains, which lifts XP and XN to
about 1.75 V before they fall. CLK rising also couples through the wide
output reset devices and lifts OP and ON to about 1.57 V with a 20 ps edge,
and less with the slower edge of a real driver.

The latch n devices are low-Vt devices, so that they conduct while XP and
XN are still near 0.8 V and the input pair is still in saturation, and the
offset depends far less on the lift that the CLK edge gives OP and ON than
with regular-Vt devices. The tail is weak for the same reason: it
holds TAIL near 0.2 V at 1.0 V common mode, so that the pair works at a
lower gate drive and a higher gm/Id than a strong tail would give it. Both
keep the latch's share of the offset low near the supply (see Sizing).

In each NAND the set-reset input (DOUTB or DOUT) drives the upper series
device and OP or ON drives the lower one, whose source is on VSS. The gate
load that OP and ON see then does not depend on the stored state. With the
inputs the other way round, a 4 mV input was decided the wrong way after a
decision of the opposite sign.

Devices
-------

W is the total width of an instance, and every finger is at least 0.84 um
wide. n bodies are on VSS and p bodies on VDD.

.. list-table::
   :header-rows: 1
   :widths: 12 18 30 10 10 8 12

   * - instance
     - model
     - drain, gate, source
     - W um
     - L um
     - nf
     - role
   * - MT
     - nfet_01v8
     - TAIL, CLK, VSS
     - 3
     - 0.15
     - 2
     - tail
   * - MIP, MIN
     - nfet_01v8_lvt
     - XP, INP, TAIL and XN, INN, TAIL
     - 16
     - 1
     - 4
     - input pair
   * - MNP, MNN
     - nfet_01v8_lvt
     - OP, ON, XP and ON, OP, XN
     - 16
     - 0.15
     - 4
     - latch n
   * - MPP, MPN
     - pfet_01v8
     - OP, ON, VDD and ON, OP, VDD
     - 2
     - 0.15
     - 1
     - latch p
   * - MRP, MRN
     - pfet_01v8
     - OP, CLK, VDD and ON, CLK, VDD
     - 24
     - 0.15
     - 6
     - output reset
   * - MRXP, MRXN
     - pfet_01v8
     - XP, CLK, VDD and XN, CLK, VDD
     - 8
     - 0.15
     - 2
     - internal reset
   * - MSA1, MSA2
     - pfet_01v8
     - DOUT, ON, VDD and DOUT, DOUTB, VDD
     - 0.84
     - 0.15
     - 1
     - NAND for DOUT
   * - MSA3, MSA4
     - nfet_01v8
     - DOUT, DOUTB, SA and SA, ON, VSS
     - 0.84
     - 0.15
     - 1
     - NAND for DOUT
   * - MSB1, MSB2
     - pfet_01v8
     - DOUTB, OP, VDD and DOUTB, DOUT, VDD
     - 0.84
     - 0.15
     - 1
     - NAND for DOUTB
   * - MSB3, MSB4
     - nfet_01v8
     - DOUTB, DOUT, SB and SB, OP, VSS
     - 0.84
     - 0.15
     - 1
     - NAND for DOUTB

``tests/test_schematics.py`` checks the netlist against this table, and
``tests/test_cellsizes.py`` holds the schematic and the layout to
``sizing/cim_column.toml``.

Layout
------

The input pair lies under a row that holds every other device. Its 8
fingers of 4 um form a common centroid of two-finger units, AABBBBAA, on one
diffusion whose end stripes are the source TAIL, with a dummy finger on a
diffusion of its own at each end. The dummies have every terminal on VSS,
which LVS drops, and a ptap lies beyond each. The gates leave downwards to
INN on metal1 and INP on metal2. The drains rise to two metal2 buses of
nearly equal length, XN between the risers of the outer drains and XP over
it. The tail MT stands over the pair's middle.

The row is mirrored about MT: the n devices in the middle, with the set-reset
NANDs outside the latch n devices, and the p devices of each side in an
nwell of their own, each with an ntap at its outer end. Every terminal
leaves on a metal1 stub, gates downwards and sources and drains upwards, to
metal2 tracks in a channel below and above the row, with a via1 at each
track. A net that needs both channels crosses the row in a gap of its own,
and the pair's buses and VSS rise through gaps beside MT. In the channel
below the row, OP and ON lie on either side of CLK, and each has DOUTB or
DOUT as its other neighbour, because CLK's edge lifts OP and ON through the
output reset devices and any difference in their coupling to CLK appears at
the input. Where a VSS riser passes a dummy of the pair, the dummy's metal1
is filled in as one plate, so that the riser leaves no slot under metal1
spacing beside the dummy's stripes.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure, ``signoff run signoff/cim_column.toml``
     - value
     - net
     - value
   * - area
     - 586 um^2
     - wiring, all nets
     - 105.5 fF
   * - XP
     - 16.4 fF
     - XN
     - 15.9 fF
   * - OP
     - 22.0 fF
     - ON
     - 22.4 fF

The net figures are the sums of the extracted wiring capacitors of each
net. The cell is more than twice the 250 um^2 of the architecture's area
estimate. The pair's bounding box leaves empty corners under the row, and
the output reset devices alone hold 48 um of gate width, so a folded row is the first
lever if the column's area row needs it. A first layout with the pair beside the row and tracks in the order
that they were found put up to 1.1 fF more on one side of CLK than the
other and 3.4 fF more on XP than on XN. Its mean offset over 40 samples
was between -24 and +9 mV, depending on the common mode and on which
asymmetry prevailed, which is why the row is mirrored and the channel order
is fixed.

Sizing
------

Input pair
~~~~~~~~~~

The pair is W L = 16 um^2 for its own offset, 1.36 mV of sigma_Vt a device.
Its bias when the latch n devices begin to conduct, taken as the moment
MNP's channel carries 10 uA, is Vgs = 0.78 V, Vds = 0.58 V at 1.0 V common
mode (TAIL 0.22 V, XP 0.80 V, 0.29 ns after CLK crosses 50 %) and
Vgs = 0.69 V, Vds = 0.69 V at 0.8 V, at schematic level and tt:

::

   benches/comparator/run benches/comparator/pair_bias.spice build/comparator/pair_bias --cells build/xschem/cim_comparator.spice
   build/venv/bin/python -m liens size nlvt --l 1 --width 16 --bias 0.78,0.58 --objective gm_per_cin --jobs 2

The pick is one finger of 16 um: gm 1.179 mS with the extracted source and
drain resistance (1.200 mS without), Cgg 99.59 fF, gm/Cgg 11.84 mS/pF.
A single finger cannot be laid out as a common centroid with its partner,
and the pair's units of two fingers with the source at both ends need 4
fingers or more. Of those, 4 fingers of 4 um have the best gm/Cgg: gm
1.144 mS (1.165 mS without resistance), Cgg 99.93 fF (96.28 fF device,
3.65 fF drawn), gm/Cgg 11.45 mS/pF, 3.3 % under the pick, Rs 8.1 ohm,
Rg 65 ohm, 31.2 um^2. ``sizing/cim_column.toml`` records
that choice, written by ``make sizing`` from the same request with the
default cache.

Mismatch terms of the kit
~~~~~~~~~~~~~~~~~~~~~~~~~

The kit switches mismatch on with MC_MM_SWITCH = 1, which the sections
tt_mm, ss_mm and so on of ``libs.tech/combined/sky130.lib.spice`` set, and
each device draws AGAUSS(0, 1, 1) once per instance. With ``.option seed=N``
the draws repeat from run to run and survive ``reset`` and ``alterparam``.
The own runs here use ``benches/comparator/run DECK FOLDER --seed N``, which
loads the section PROCESS_mm with that seed; signoff sets MC_MM_SWITCH and
the seed itself for its samples. The constants are in
``continuous/models_global.spice`` and their use in
``continuous/models_fet.spice``, W and L in um:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - model
     - sigma_Vt of one device
   * - nfet_01v8_lvt
     - 5.456 mV / sqrt(W L)
   * - pfet_01v8
     - 5.856 mV / sqrt(W L)
   * - nfet_01v8
     - 3.356 mV / sqrt(W L) times (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W L) + 0.999),
       because the model multiplies its whole threshold term, mismatch
       included, by that geometry factor. It is 4.15 for a 0.42/0.15
       device.

Latch share
~~~~~~~~~~~

``benches/comparator/latch_share.spice`` holds a copy of the comparator
with a DC source in series with every gate but the tail's and the NANDs'.
For each device in turn it raises the threshold magnitude by 10 mV and finds
the input offset by bisection to 0.05 mV, at 1.18, 1.0 and 0.8 V common
mode. It prints each share and the estimate of the offset sigma from the
shares and the kit's terms.

::

   benches/comparator/run benches/comparator/latch_share.spice build/comparator/latch_share

Input offset in mV per mV of threshold shift, with CLK from an ideal source
with a 20 ps edge, and sigma_Vt of each device:

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 30

   * - device
     - 1.18 V
     - 1.0 V
     - 0.8 V
     - sigma_Vt mV
   * - MIP
     - 0.999
     - 0.999
     - 0.999
     - 1.36
   * - MNP, MNN
     - 0.328
     - 0.223 to 0.226
     - 0.146
     - 3.52
   * - MPP, MPN
     - under 0.003
     - under 0.003
     - under 0.003
     - 10.69
   * - MRP, MRN
     - 0.032 to 0.035
     - 0.021 to 0.023
     - 0.015
     - 3.09
   * - MRXP, MRXN
     - 0.006 to 0.009
     - 0.006 to 0.009
     - 0.003
     - 5.35

The estimate is the root sum of squares of share times sigma_Vt over the
ten devices, MIN taken as MIP. The Monte Carlo row is 40 samples of the
schematic with the kit's mismatch, and lies 1 to 2 % above the estimate.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - offset sigma, mV
     - 1.18 V
     - 1.0 V
     - 0.8 V
   * - latch devices alone, estimate
     - 1.64
     - 1.12
     - 0.73
   * - input pair and latch, estimate
     - 2.53
     - 2.23
     - 2.06
   * - Monte Carlo, tt
     - 2.59
     - 2.27
     - 2.08

The Monte Carlo row comes from
``signoff sim signoff/cim_column.toml offset --schematic --corner tt -j 8``.
Its mean offsets were -0.04, -0.01 and 0.11 mV at 1.18, 1.0 and 0.8 V.

The latch n devices and the tail were sized with the pair as drawn, 4
fingers of 4 um, and checked at vdd - 20 mV with CLK through the driver of
``benches/comparator/offset_top.spice``, where the latch n share is largest
because the pair's gate drive is highest and the pair leaves saturation
soonest. A low threshold lets the latch n devices conduct before XP and XN
have fallen far, and the weaker tail lowers the pair's gate drive. With
regular-Vt latch n devices of 12/0.15 um, 8 um of tail and the same pair,
the latch n share at 1.18 V was 0.54 in this deck, and the offset sigma of
the extracted cell at the top level was 5.15, 5.94 and 5.60 mV at tt,
ss_hot and ff_hot (``signoff sim signoff/cim_column.toml offset_top`` on
that cell). The weaker tail slows the decision (Decision time).

``doc/comparator/latch_runs.md`` holds the runs of the first sizing, with
regular-Vt latch n devices and output reset devices of 1 to 32 um. There,
with the output reset devices at 1 um, no sizing brought the latch n share
at 1.18 V below 1.19 mV per mV, and latch n devices of L = 0.5 um and above
stalled the latch with OP and ON near 0.6 V.

Offset after extraction
~~~~~~~~~~~~~~~~~~~~~~~

The locked rows offset_sigma, offset_sigma_hi and offset_sigma_lo run
``benches/offset.spice`` on the extracted cell, 40 mismatch samples at tt,
with CLK from an ideal source with a 20 ps edge and the common mode at 1.18,
1.0 and 0.8 V. signoff runs these rows at tt only.
``signoff sim signoff/cim_column.toml offset --corner tt``:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - 40 samples, extracted, tt
     - 1.18 V
     - 1.0 V
     - 0.8 V
   * - offset sigma, mV (limit 5)
     - 2.76
     - 2.32
     - 2.24
   * - mean offset, mV
     - 1.82
     - 1.74
     - 1.98

The architecture's comparator budget asks for at most 3 mV at 1.18 and
1.0 V, at most 2.5 mV at 0.8 V and a mean under 0.5 mV, at tt. The sigmas
meet it, and the means of 1.74 to 1.98 mV miss it.

The specification's offset row binds at every corner. The lowest threshold
lies 20 mV under a line precharged to the supply, so the project's own row
offset_sigma_top runs ``benches/comparator/offset_top.spice`` with the
common mode at vdd - 20 mV: 1.12 V at a 1.14 V supply, 1.18 V at 1.2 V and
1.24 V at 1.26 V. CLK is low for 3 ns and high for 10 ns, from a 100 ps edge
through two inverters of the column's devices, nfet_01v8 3 um and pfet_01v8
6 um, then nfet_01v8 12 um and pfet_01v8 24 um, all L = 0.15 um and in
fingers of at most 4 um, which stand in for cim_timing's driver. Into the
comparator's CLK load that driver gives a 10 to 90 % edge of 117 ps at tt,
132 to 138 ps at ss_hot, 86 to 89 ps at ff_hot and 311 ps at ss_cold, the
bench's clk_rise_ps in the runs below and in a run of two samples at tt and
ss_cold (``--corner tt,ss_cold --samples 2``). DOUT drives a
sky130_fd_sc_hd__inv_2 and 5 fF. The offset figures of this section hold
with that driver. The row runs at tt, ss_hot and ff_hot, 40 samples each
(``signoff sim signoff/cim_column.toml offset_top``). The 200-sample runs
and the crossing at ff, 1.14 V and 125 C are outside CI, with
``--corner ss_hot,ff_hot --samples 200`` and
``--corner ff_hot --at vdd=1.14``:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - extracted, vdd - 20 mV, CLK from the driver
     - samples
     - offset sigma, mV (limit 5)
     - mean offset, mV
   * - tt, 1.18 V
     - 40
     - 3.05
     - 1.41
   * - ss_hot, 1.12 V
     - 40
     - 3.50
     - 1.06
   * - ff_hot, 1.24 V
     - 40
     - 3.59
     - 2.04
   * - ss_hot, 1.12 V
     - 200
     - 3.48
     - 0.99
   * - ff_hot, 1.24 V
     - 200
     - 3.53
     - 1.90
   * - ff, 1.14 V, 125 C, 1.12 V
     - 40
     - 3.44
     - 1.73

The same 40 samples with CLK from an ideal source with a 20 ps edge, a copy
of the deck in a copy of the configuration, gave 2.95 mV at ss_hot and
3.33 mV at ff_hot, 0.26 and 0.55 mV under the figures with the driver. At
schematic level the row reads 3.17, 3.61 and 3.97 mV at tt, ss_hot and
ff_hot (``signoff sim signoff/cim_column.toml offset_top --schematic``).

The offset sigma at the top level has not been run at ss_cold, ff_cold, sf
and fs, and the T = 15 level with inputs floating on the lines is not built
yet.

Hand estimate of the latch share
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pair integrates on equal capacitances at XP and XN. By the time XP has
fallen by the latch n threshold Vt_n and MNP conducts, the differential at
XP and XN is (gm/Id) Vt_n vin. A shift dVt of the latch n threshold moves
that point by dVt, so it counts at the input as::

   share = dVt / ((gm/Id) Vt_n),   gm/Id = 2 / (Vgs - Vt_pair)

At 0.8 V the pair's bias when MNP conducts is Vgs = 0.69 V, Vds = 0.69 V
(Input pair). ngspice's op gives Vt_pair = 0.485 V for the 16/1 device
there and Vt_n = 0.577 V for the 16/0.15 latch n device at 0.6 V. That
gives gm/Id = 9.7 /V and 1.78 mV for a 10 mV shift, against 1.46 mV
simulated. ``tests/test_comparator.py`` holds the two within 20 % and
checks the sign. The band comes from the same formula at 1.0 V, where the
pair is also still saturated when MNP conducts (Vgs = 0.78 V): 2.56 mV
estimated against 2.23 mV simulated.

Decision time
-------------

CLK rising at 50 % to DOUT at 50 %, 5 mV input, the slower sign, each
decision after one of the opposite sign. The common modes sit 0.02, 0.2
and 0.4 V below vdd, which are 1.18, 1.0 and 0.8 V at 1.2 V. Command:
``signoff sim signoff/cim_column.toml decide --corner CORNER``.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - corner
     - vdd - 0.02 V, ns
     - vdd - 0.2 V, ns
     - vdd - 0.4 V, ns
   * - tt
     - 1.81
     - 1.87
     - 2.26
   * - ss_cold
     - 3.53
     - 3.58
     - 4.60
   * - ss_hot
     - 2.53
     - 2.59
     - 3.16
   * - ff_cold
     - 1.28
     - 1.32
     - 1.54
   * - ff_hot
     - 1.31
     - 1.33
     - 1.48
   * - sf
     - 1.87
     - 1.93
     - 2.24
   * - fs
     - 1.90
     - 1.95
     - 2.43

The wiring of the routed row, 22 fF on each of OP and ON, and the weak
tail, which the offset near the supply needs, set these times. The
architecture's budget for the comparator and latch is 0.5 ns at tt and
1.2 ns at ss_cold at the worst level, and every figure above misses it. The
specification's decide_time row, 10 ns at ss from the start of the
evaluation for the whole column, keeps a margin.

Input capacitance
-----------------

AC at 100 MHz into INP, with INN at the same level. Command:
``signoff sim signoff/cim_column.toml cin --corner tt``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - state
     - 1.18 V, fF
     - 1.0 V, fF
     - 0.8 V, fF
   * - reset, CLK low
     - 30.7
     - 31.3
     - 32.2
   * - after the decision, CLK high
     - 129.1
     - 127.5
     - 123.6

The reset figure is the comparator's load on RBL, since the comparator is
in reset while RBL evaluates, and it meets the architecture's 35 fF. At
schematic level it is 25.4 to 27.1 fF, so the layout adds about 5 fF, most of it
the INP bus and its gate wiring.
After the decision the pair is in triode with XP, XN and TAIL near VSS, and
INP sees nearly the whole gate, Cox W L = 133 fF.

``liens size`` predicts 99.93 fF for the pair's 4 x 4 um fingering at its
bias when the latch n devices begin to conduct, Vgs = 0.78 V and
Vds = 0.58 V. The command bench ``benches/comparator/cin_bias.py`` holds
the extracted pair at that bias: it copies the cell with TAIL, XP and XN as
ports, holds TAIL at the common mode less 0.78 V and XP and XN 0.58 V above
it with sources, sets CLK high so that the reset devices are off, and takes
the capacitance of INP at 100 MHz. Command:
``signoff sim signoff/cim_column.toml cin_bias --corner tt``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - pair at its decision bias
     - 1.18 V
     - 1.0 V
     - 0.8 V
   * - extracted INP, fF
     - 95.8
     - 98.0
     - 100.4
   * - ``liens size`` prediction, fF
     -
     - 99.93
     -

At 1.0 V the extracted input is 2.0 % under the prediction, with the INP
wiring of the layout included and the pair's source 0.22 V above its body,
which the prediction's source at 0 V does not have.
``tests/test_comparator.py`` holds the two within 10 %. The CLK load is
98.4 fF in reset, most of it the output reset devices, which cim_timing
drives.

Energy
------

VDD energy over one 20 ns CLK period at tt, 5 mV at 1.0 V common mode, in a
period whose decision is opposite to the one before. Command:
``signoff sim signoff/cim_column.toml energy --corner tt``.

e_decision_fj = 415.4 fJ, from 346 fC net over the period, against
325 fJ at schematic level. It is drawn when CLK falls and the reset
devices recharge XP, XN and the output that fell. About two fifths of the
charge is the input pair's channel: after the decision the pair is in triode with its
source at VSS and holds Cox W L (1.0 V - Vt) = 133 fF x 0.52 V = 69 fC a
device, drawn from VDD through XP and XN at every decision. The rest is
the row's devices and wiring. The architecture's budget for the comparator
with its CLK load is 0.15 pJ, and this figure misses it by 0.27 pJ before
the CLK load is counted.

Memory of the last decision
---------------------------

``benches/comparator/memory.spice`` searches the offset after a 30 mV
decision each way, without mismatch. Command:
``signoff sim signoff/cim_column.toml memory --corner tt``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - offset, mV
     - 1.18 V
     - 1.0 V
     - 0.8 V
   * - after DOUT = 1
     - 1.01
     - 0.98
     - 1.19
   * - after DOUT = 0
     - 0.34
     - 0.40
     - 0.04
   * - difference
     - 0.67
     - 0.59
     - 1.14

At schematic level the difference is 0.06 to 0.23 mV. The architecture's budget
is under 0.5 mV, which the extracted cell misses at all three levels.

Decision margin (S3)
--------------------

At T = 15, RBLR has fallen by 15 steps and half a step, and RBL by 15 steps
at count 15 or 16 at count 16. The margin is the half step against the
comparator's offset and the read stacks' mismatch. Each stack's current
varies with sigma s, so RBL at count n carries sqrt(n) s step of sigma and
RBLR sqrt(15) s step. At count 16 the four replica stacks add s / 2 of one
step through the evaluation time. The comparator term is its sigma at
0.8 V.

The stack's current sigma comes from 40 stacks (nfet_01v8 0.42/1 over
0.42/0.15, both gates and the drain at vdd) with the kit's mismatch, three
seeds:

::

   benches/comparator/run benches/comparator/stack_mismatch.spice build/comparator_helper/runs/stack_final_seed1 --seed 1

The other columns take ``--seed 2`` and ``--seed 3``, and the other rows
``--corner ss_hot`` or ``--corner ss_cold``.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - corner
     - seed 1 %
     - seed 2 %
     - seed 3 %
   * - tt
     - 4.02
     - 3.70
     - 4.13
   * - ss_hot
     - 4.62
     - 4.35
     - 5.17
   * - ss_cold
     - 7.69
     - 8.17
     - 10.74

The margin below takes s as the root mean square of the three seeds, the
step from the architecture (32 mV at tt, 20 mV at the worst corner, used
here for both ss corners) and the half step at its nominal ratio of 0.5.
The comparator term is the extracted offset sigma at 0.8 V and tt,
2.24 mV, at every corner, since the lock's offset rows run at tt only. The
last column also takes the extracted mean offset at 0.8 V, 1.98 mV, off the
half step.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 14 14 19 19

   * - corner
     - s %
     - step mV
     - stacks at 16, mV
     - total mV
     - margin, sigma
     - margin with the mean, sigma
   * - tt
     - 3.95
     - 32
     - 7.04
     - 7.39
     - 2.2
     - 1.9
   * - ss_hot
     - 4.72
     - 20
     - 5.26
     - 5.72
     - 1.7
     - 1.4
   * - ss_cold
     - 8.97
     - 20
     - 9.99
     - 10.24
     - 1.0
     - 0.8

At count 15 the stacks give sqrt(30) instead of sqrt(31) and no replica
term, which changes the margin by under 0.1 sigma. With a half-step ratio
of 0.4 each margin falls by a fifth.

The margin is under 3 sigma at every corner, and the stacks, not the
comparator, set it. Even a perfect comparator would leave 2.3 sigma at tt.
The stack figures are schematic level, from the runs below, and the
column's own mismatch run, which is on the pending list, is to confirm
them.
The stack's sigma falls with the area of both of its devices. The upper
device alone at 0.84/2 um (4 times the area) gives 2.74 % at tt, seed 1. Both
devices at twice the width and the upper at twice the length (0.84/2 over
0.84/0.15) give 1.30 % at tt, 1.30 % at ss_hot and 1.78 % at ss_cold
(seed 1), which puts the margin at about 4.8, 3.4 and 3.3 sigma. That
costs about 1.3 um^2 of gate a stack, some 45 um^2 over the 35 stacks
before wiring. It doubles the RWL gate load of each stack, about 2 fJ more
for each of the 35 drivers by the architecture's figures, some 70 fJ an
operation with every row on, and the stack current rises by 13 %, which the
replica line tracks.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - deck
     - prints
   * - ``benches/offset.spice``
     - offset_hi_mv, offset_mv, offset_lo_mv: the differential input at
       which DOUT flips at 1.18, 1.0 and 0.8 V, by bisection to 0.05 mV
       with alterparam, reset and tran. A bracket of plus and minus 60 mV
       that does not flip, or a measure that fails, ends the run with
       ``quit 1`` and no figure for that level.
   * - ``benches/comparator/offset_top.spice``
     - offset_top_mv: the differential input at which DOUT flips at
       vdd - 20 mV, with CLK from two inverters of the column's devices
       and DOUT on a kit inverter, by the same search as offset.spice, and
       clk_rise_ps, the 10 to 90 % CLK edge of the first trial
   * - ``benches/comparator/decide.spice``
     - t_decide_hi_ns, t_decide_ns, t_decide_lo_ns
   * - ``benches/comparator/energy.spice``
     - e_decision_fj
   * - ``benches/comparator/cin.spice``
     - cin_reset_ff and cin_decided_ff with _hi and _lo, cclk_ff
   * - ``benches/comparator/cin_bias.py``
     - cin_bias_ff with _hi and _lo, a command bench
   * - ``benches/comparator/memory.spice``
     - offset_after_one_mv, offset_after_zero_mv and memory_mv, with _hi
       and _lo
   * - ``benches/comparator/latch_share.spice``
     - the latch shares and estimates above. The deck carries its own
       copy of the comparator, with sizes as parameters for the sizing
       runs; a test holds them equal to the schematic's. With
       ``--shifted``, ``benches/comparator/run`` builds the copy from the
       cell's netlist instead, which is how signoff runs it as a command
       bench. An extracted netlist has lost the instance names, and the
       bench then stops with an error.
   * - ``benches/comparator/pair_bias.spice``
     - pair_vgs_v and pair_vds_v with _lo, the input pair's bias when
       MNP's channel first carries 10 uA at 1.0 and 0.8 V, and
       latch_after_clock_ns. It probes MNP by its schematic name, so it
       runs on the xschem netlist only.
   * - ``benches/comparator/stack_mismatch.spice``
     - stack_mean_ua, stack_sigma_ua, stack_sigma_pct

``benches/comparator/run`` runs one of these decks in ngspice outside
signoff, with the kit's section for a corner of the limits file, an
optional mismatch seed, the cell netlists and parameter overrides. With
``--signoff`` it takes signoff's header, folder and supply, as a command
bench. Every bench above but pair_bias.spice and stack_mismatch.spice is a
``[[bench]]`` of ``signoff/cim_column.toml``. Only offset and offset_top
have rows, so ``signoff run`` runs only those two, and the others are run
with ``signoff sim``.

Tests
-----

``tests/test_comparator.py`` runs ngspice on the schematic netlist, one
thread, about a minute in all, and one ``signoff sim`` on the extracted
cell.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - test
     - checks
   * - planted offset
     - a source of 3 mV and of -3 mV in series with INP is found as such
       within 0.3 mV at 1.0 V
   * - tied inputs
     - a bracket that never flips ends the run with no figure
   * - garbled measure
     - a measure line ngspice cannot read ends the run with no figure
   * - missing netlist
     - the run stops before ngspice
   * - top level
     - offset_top.spice finds a planted 3 mV and -3 mV within 0.3 mV, and
       tied inputs and a garbled measure end its run with no figure
   * - top-level deck
     - CLK in offset_top.spice comes only from the driver of kit devices,
       and the inputs sit at vdd - 20 mV
   * - hand estimate
     - the MNP share at 0.8 V lies within 20 % of the hand
       estimate above, and is positive
   * - pair bias
     - pair_bias.spice gives the bias of ``sizing/cim_column.toml``,
       ``cin_bias.py`` and the hand estimate within 10 mV, and stops on a
       netlist without MNP's schematic name
   * - deck sizes
     - the latch share deck's parameters and models equal the schematic's
   * - instance names
     - a netlist without the schematic's instance names stops the shifted
       copy
   * - inner ports
     - the copy that ``cin_bias.py`` and ``benches/cells/load.py`` make
       adds the inner nets to the ports, and refuses a net that is missing
       or already a port, a cell without .ends and a cell defined twice
   * - input capacitance
     - ``signoff sim`` of cin_bias on the extracted cell at tt lies within
       10 % of the pair's Cgg in ``sizing/cim_column.toml``

On all three levels, in runs outside the tests, the planted offsets read 3.06, 3.09 and
3.15 mV, and -2.92, -2.92 and -2.86 mV.
