.. Written by make study (python -m liens study --doc doc). Do not edit by hand.

Finger study
============

This file is written by ``make study`` (``python -m liens study --doc doc``) and must not be edited by hand.
Every figure and table in it comes from the one run below. The study reproduces the method of "Analysis of fT
and fmax Dependence on Unit Gate Finger Width for RF Performance Optimization of MOSFETs", section II, on
SKY130 devices that LIENS draws and extracts.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - item
     - value
   * - command
     - ``python -m liens study --doc doc``
   * - started
     - 2026-12-25 07:18 UTC
   * - commit
     - 06b2604
   * - uncommitted changes
     - no

The devices and the sweep
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 10 8 36

   * - device
     - model
     - L (um)
     - Vgs = Vds (V)
     - fingers
     - unit widths (um)
   * - nlvt
     - ``sky130_fd_pr__nfet_01v8_lvt``
     - 0.15
     - 1.2
     - 16
     - 1.2, 1.5, 2, 2.5, 3, 4, 5, 6, 7, 8, 10
   * - plvt
     - ``sky130_fd_pr__pfet_01v8_lvt``
     - 0.35
     - -1.2
     - 16
     - 1.2, 1.5, 2, 2.5, 3, 4, 5, 6, 7, 8, 10
   * - nnvt
     - ``sky130_fd_pr__nfet_03v3_nvt``
     - 0.5
     - 3.3
     - 16
     - 1.2, 1.5, 2, 2.5, 3, 4, 5, 6, 7, 8, 10

Each point is drawn by ``liens.primitives.draw`` with the poly bar and gate strap on one side, at the device's
minimum L, and extracted twice by Magic. The extraction with ``extresist`` gives the gate resistor network,
and the extraction without resistance gives the lumped wiring capacitance, the same form that signoff checks.
All unit widths of one device are simulated in one ngspice process, in three forms side by side: the netlist
without resistance, the netlist with resistance, and that netlist with its gate resistors shorted. A second
process per device runs the committed schematic-level test structure with no extraction.

The AC analyses run from 10 MHz to 2 THz at 20 points a decade, source and body grounded, with Vgs = Vds at
the supply. The run covers tt, 27 C only; no other corner, temperature or bias is part of the study.

Results per device
------------------

Capacitances and gm are means over 10 MHz to 100 MHz. The netlist without resistance gives every figure except
Cgd, fmax and fmax from U, which come from the netlist with resistance.

.. list-table::
   :header-rows: 1
   :widths: 14 22 64

   * - quantity
     - table key
     - definition
   * - gm
     - gm_ms
     - abs(Y21 - Y12)
   * - Cgg
     - cgg_ff
     - Im(Y11) / omega
   * - Cgg model
     - cgg_model_ff
     - Cp + c_w Wu, the least-squares line of Cgg against unit width Wu
   * - Cdg
     - cdg_ff
     - -Im(Y21) / omega
   * - Cgd
     - cgd_ff
     - -Im(Y12) / omega of the intrinsic Y, after the extracted Rg is taken out of Z11
   * - fT
     - ft_ghz
     - gm / (2 pi sqrt(Cgg_model^2 - Cdg^2))
   * - fT eq. 1
     - ft_eq1_ghz
     - gm / (2 pi Cgg_model), equation 1 of the reference study
   * - fT_H21
     - ft_h21_ghz
     - unity crossing of abs(i_d / i_g) with an AC current driving the gate
   * - error
     - ft_err_pct
     - 100 (fT / fT_H21 - 1)
   * - Rg
     - rg_network_ohm
     - extracted gate network from port G to all gate terminals tied
   * - fmax
     - fmax_ghz
     - sqrt(fT / (8 pi Rg Cgd)), with fT and Cgd of the netlist with resistance
   * - fmax U
     - fmax_u_ghz
     - unity crossing of Mason's unilateral gain U

nlvt, sky130_fd_pr__nfet_01v8_lvt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Wu (um)
     - gm (mS)
     - Cgg (fF)
     - Cgg model (fF)
     - Cdg (fF)
     - Cgd (fF)
     - fT (GHz)
     - fT eq. 1 (GHz)
     - fT_H21 (GHz)
     - error (%)
     - Rg (ohm)
     - fmax (GHz)
     - fmax U (GHz)
   * - 1.2
     - 9.22
     - 27.1
     - 27.1
     - 10.6
     - 5.05
     - 58.7
     - 54.1
     - 58.4
     - +0.61
     - 25.6
     - 129
     - 95.9
   * - 1.5
     - 11.5
     - 33.5
     - 33.4
     - 13.3
     - 6.21
     - 59.9
     - 54.9
     - 59.4
     - +0.79
     - 28.6
     - 110
     - 83.1
   * - 2
     - 15.4
     - 44.2
     - 44.0
     - 17.8
     - 8.21
     - 61.0
     - 55.8
     - 60.2
     - +1.34
     - 34.2
     - 87.8
     - 67.4
   * - 2.5
     - 19.2
     - 54.5
     - 54.5
     - 22.1
     - 10.0
     - 61.6
     - 56.2
     - 61.0
     - +0.93
     - 38.7
     - 74.6
     - 57.2
   * - 3
     - 23.1
     - 64.9
     - 65.0
     - 26.5
     - 11.9
     - 61.9
     - 56.5
     - 61.5
     - +0.69
     - 43.7
     - 63.7
     - 49.2
   * - 4
     - 31.4
     - 85.9
     - 86.0
     - 35.3
     - 16.0
     - 63.8
     - 58.1
     - 63.3
     - +0.68
     - 53.8
     - 49.9
     - 38.7
   * - 5
     - 39.7
     - 107
     - 107
     - 44.1
     - 20.3
     - 64.8
     - 59.0
     - 64.3
     - +0.67
     - 63.8
     - 40.1
     - 31.6
   * - 6
     - 47.0
     - 128
     - 128
     - 53.0
     - 23.7
     - 64.1
     - 58.4
     - 63.7
     - +0.74
     - 73.8
     - 34.3
     - 26.6
   * - 7
     - 54.1
     - 149
     - 149
     - 61.8
     - 27.4
     - 63.5
     - 57.8
     - 63.0
     - +0.78
     - 83.9
     - 29.1
     - 22.8
   * - 8
     - 61.9
     - 170
     - 170
     - 70.6
     - 31.0
     - 63.7
     - 57.9
     - 63.2
     - +0.80
     - 93.9
     - 26.0
     - 20.0
   * - 10
     - 77.4
     - 212
     - 212
     - 88.1
     - 38.5
     - 63.9
     - 58.1
     - 63.4
     - +0.76
     - 114
     - 20.6
     - 15.7

plvt, sky130_fd_pr__pfet_01v8_lvt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Wu (um)
     - gm (mS)
     - Cgg (fF)
     - Cgg model (fF)
     - Cdg (fF)
     - Cgd (fF)
     - fT (GHz)
     - fT eq. 1 (GHz)
     - fT_H21 (GHz)
     - error (%)
     - Rg (ohm)
     - fmax (GHz)
     - fmax U (GHz)
   * - 1.2
     - 2.52
     - 48.6
     - 49.6
     - 16.1
     - 1.67
     - 8.55
     - 8.09
     - 8.70
     - -1.69
     - 16.5
     - 101
     - 76.6
   * - 1.5
     - 3.17
     - 60.0
     - 60.6
     - 20.0
     - 2.04
     - 8.82
     - 8.32
     - 8.85
     - -0.36
     - 17.8
     - 90.7
     - 67.5
   * - 2
     - 4.25
     - 79.2
     - 78.9
     - 26.7
     - 2.72
     - 9.12
     - 8.58
     - 9.01
     - +1.19
     - 20.0
     - 76.3
     - 54.9
   * - 2.5
     - 5.34
     - 98.0
     - 97.2
     - 33.0
     - 3.18
     - 9.30
     - 8.75
     - 9.16
     - +1.58
     - 22.1
     - 68.0
     - 44.5
   * - 3
     - 6.43
     - 117
     - 115
     - 39.5
     - 3.73
     - 9.43
     - 8.86
     - 9.26
     - +1.85
     - 24.3
     - 60.2
     - 36.6
   * - 4
     - 8.80
     - 152
     - 152
     - 52.4
     - 4.77
     - 9.81
     - 9.21
     - 9.72
     - +0.92
     - 28.6
     - 50.3
     - 28.5
   * - 5
     - 11.1
     - 188
     - 189
     - 65.4
     - 6.05
     - 10.0
     - 9.38
     - 9.97
     - +0.36
     - 32.9
     - 41.7
     - 22.9
   * - 6
     - 13.4
     - 225
     - 225
     - 78.4
     - 7.12
     - 10.1
     - 9.50
     - 10.1
     - +0.46
     - 37.2
     - 36.7
     - 19.1
   * - 7
     - 15.8
     - 261
     - 262
     - 91.4
     - 8.70
     - 10.2
     - 9.59
     - 10.2
     - +0.52
     - 41.5
     - 31.1
     - 16.0
   * - 8
     - 18.0
     - 298
     - 298
     - 104
     - 9.59
     - 10.3
     - 9.62
     - 10.2
     - +0.62
     - 45.8
     - 28.5
     - 14.2
   * - 10
     - 22.5
     - 372
     - 371
     - 130
     - 12.1
     - 10.3
     - 9.66
     - 10.2
     - +0.74
     - 54.4
     - 23.1
     - 11.4

nnvt, sky130_fd_pr__nfet_03v3_nvt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Wu (um)
     - gm (mS)
     - Cgg (fF)
     - Cgg model (fF)
     - Cdg (fF)
     - Cgd (fF)
     - fT (GHz)
     - fT eq. 1 (GHz)
     - fT_H21 (GHz)
     - error (%)
     - Rg (ohm)
     - fmax (GHz)
     - fmax U (GHz)
   * - 1.2
     - 3.68
     - 34.5
     - 34.5
     - 12.9
     - 6.82
     - 18.3
     - 17.0
     - 18.3
     - +0.06
     - 15.1
     - 81.8
     - 72.9
   * - 1.5
     - 4.55
     - 41.9
     - 41.9
     - 16.0
     - 8.46
     - 18.7
     - 17.3
     - 18.7
     - +0.23
     - 16.0
     - 71.5
     - 63.6
   * - 2
     - 5.99
     - 54.5
     - 54.2
     - 21.3
     - 11.3
     - 19.1
     - 17.6
     - 19.0
     - +0.90
     - 17.5
     - 59.3
     - 52.5
   * - 2.5
     - 7.43
     - 66.5
     - 66.4
     - 26.4
     - 13.8
     - 19.4
     - 17.8
     - 19.3
     - +0.34
     - 19.0
     - 51.4
     - 44.8
   * - 3
     - 8.87
     - 78.5
     - 78.7
     - 31.4
     - 16.5
     - 19.6
     - 17.9
     - 19.6
     - +0.01
     - 20.5
     - 45.2
     - 38.9
   * - 4
     - 11.7
     - 103
     - 103
     - 41.7
     - 21.8
     - 19.8
     - 18.1
     - 19.8
     - +0.06
     - 23.5
     - 36.6
     - 31.2
   * - 5
     - 14.5
     - 128
     - 128
     - 52.0
     - 27.4
     - 19.9
     - 18.1
     - 19.8
     - +0.14
     - 26.6
     - 30.4
     - 25.8
   * - 6
     - 17.4
     - 152
     - 152
     - 62.3
     - 33.1
     - 19.9
     - 18.1
     - 19.8
     - +0.19
     - 29.6
     - 26.3
     - 22.0
   * - 7
     - 20.2
     - 177
     - 177
     - 72.6
     - 39.3
     - 19.9
     - 18.2
     - 19.9
     - +0.23
     - 32.6
     - 22.7
     - 18.9
   * - 8
     - 23.0
     - 201
     - 201
     - 82.9
     - 46.1
     - 19.9
     - 18.2
     - 19.9
     - +0.27
     - 35.6
     - 20.1
     - 16.5
   * - 10
     - 28.6
     - 250
     - 250
     - 103
     - 64.7
     - 20.0
     - 18.2
     - 19.9
     - +0.29
     - 41.6
     - 15.6
     - 12.3

The gate parasitic Cp
~~~~~~~~~~~~~~~~~~~~~

Cp and c_w are the intercept and slope of the least-squares line of Cgg against Wu at 16 fingers. The same fit
on the schematic-level devices gives the intercept that the model holds by itself, and the drawn parasitic is
the difference of the two intercepts.

.. list-table::
   :header-rows: 1

   * - device
     - Cp (fF)
     - c_w (fF/um)
     - Cp, schematic level (fF)
     - drawn parasitic (fF)
   * - nlvt
     - 1.93
     - 21.0
     - -1.18
     - 3.11
   * - plvt
     - 5.74
     - 36.6
     - +1.42
     - 4.32
   * - nnvt
     - 5.11
     - 24.5
     - -0.04
     - 5.15

.. figure:: finger_study/cgg.png
   :alt: Cgg against unit width: the extracted points, their fit line and the schematic-level points

   Cgg against unit width: the extracted points, their fit line and the schematic-level points. From the run of 2026-12-25 07:18 UTC at commit 06b2604, from a clean tree.

.. figure:: finger_study/gm.png
   :alt: gm and gm per unit width against unit width, with the kit's bin edges dotted

   gm and gm per unit width against unit width, with the kit's bin edges dotted. From the run of 2026-12-25 07:18 UTC at commit 06b2604, from a clean tree.

Where fT and fmax peak
----------------------

.. list-table::
   :header-rows: 1

   * - device
     - fT_H21 largest at (um)
     - fT_H21 (GHz)
     - fmax U largest at (um)
     - fmax U (GHz)
     - fmax largest at (um)
     - fmax (GHz)
   * - nlvt
     - 5
     - 64.3
     - 1.2 (narrowest)
     - 95.9
     - 1.2 (narrowest)
     - 129
   * - plvt
     - 10 (widest)
     - 10.2
     - 1.2 (narrowest)
     - 76.6
     - 1.2 (narrowest)
     - 101
   * - nnvt
     - 10 (widest)
     - 19.9
     - 1.2 (narrowest)
     - 72.9
     - 1.2 (narrowest)
     - 81.8

For nlvt, fT_H21 is largest at 5 um (64.3 GHz), inside the sweep; it reads 58.4 GHz at 1.2 um and 63.4 GHz at
10 um. The largest value sits on a bin edge of the model at 5 um (see Bin edges). fmax from U is largest at
1.2 um (95.9 GHz), the narrowest width of the sweep, so it has no peak inside the sweep. fmax by the formula
is largest at the same width.

For plvt, fT_H21 is largest at 10 um (10.2 GHz), the widest width of the sweep, so it has no peak inside the
sweep; it reads 8.70 GHz at 1.2 um and 10.2 GHz at 10 um. fmax from U is largest at 1.2 um (76.6 GHz), the
narrowest width of the sweep, so it has no peak inside the sweep. fmax by the formula is largest at the same
width.

For nnvt, fT_H21 is largest at 10 um (19.9 GHz), the widest width of the sweep, so it has no peak inside the
sweep; it reads 18.3 GHz at 1.2 um and 19.9 GHz at 10 um. fmax from U is largest at 1.2 um (72.9 GHz), the
narrowest width of the sweep, so it has no peak inside the sweep. fmax by the formula is largest at the same
width.

The reference study found fT largest at 5 um and fmax, from the unity crossing of the maximum available gain,
largest at 2.5 um, on a 0.13 um process measured with de-embedded S-parameters. This study computes no maximum
available gain; its fmax comes from Mason's U and from the formula. fT_H21 of nlvt is largest at the same unit
width as the reference study's fT. For nlvt that width is also a bin edge of the model. fmax from U has no
peak inside the sweep for any device, where the reference study's does.

The formula reads above the unity crossing of U at every point, by 12 to 104 %.

.. figure:: finger_study/ft.png
   :alt: fT against unit width: the H21 crossing, the Cdg form and equation 1

   fT against unit width: the H21 crossing, the Cdg form and equation 1. From the run of 2026-12-25 07:18 UTC at commit 06b2604, from a clean tree.

.. figure:: finger_study/fmax.png
   :alt: fmax against unit width: the unity crossing of U and the formula

   fmax against unit width: the unity crossing of U and the formula. From the run of 2026-12-25 07:18 UTC at commit 06b2604, from a clean tree.

Why SKY130 differs from the reference study
-------------------------------------------

No non-quasi-static gate term
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's BSIM4 cards set rgatemod = 0 and acnqsmod = 0, so the model has neither a gate resistance of its own
nor a non-quasi-static term. The Rg that the method sees is the extracted poly and contacts only. The
reference study explains its fmax peak and its Rg falling with unit width by the non-quasi-static effect,
which these devices cannot show. Rg rises at every step of the sweep for nlvt, plvt and nnvt, and fmax from U
falls at every step for nlvt, plvt and nnvt.

The model's width offset
~~~~~~~~~~~~~~~~~~~~~~~~

The schematic-level devices have no layout, yet the fit of their Cgg against Wu has an intercept of its own.
The nlvt cards narrow the capacitive width of each finger by 2 dwc (dwc = 26 nm), which at the fitted c_w
gives -1.09 fF against a schematic-level intercept of -1.18 fF. The cards of plvt and nnvt set dwc = 0, and
their schematic-level intercepts are +1.42 fF and -0.04 fF. For nlvt and nnvt the schematic-level intercept is
negative, so the extracted intercept is the drawn parasitic less that term; for plvt it is positive and adds
to the drawn parasitic. The drawn parasitic, the difference of the two intercepts, is 3.11 fF (nlvt), 4.32 fF
(plvt) and 5.15 fF (nnvt).

Mid-finger gate resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic ties each finger's gate at its middle, so the extracted network carries about Rsh (extension + Wu/2) / L
per finger and one poly contact, and the 16 fingers are in parallel. A gate fed from one side behaves as a
distributed line of Rsh Wu / (3 L) per finger, the column rg_distributed. The study uses the extracted network
as it stands. The slope of a line through the network values is set beside the two conventions below, and the
intercept holds the poly extension and the contacts.

.. list-table::
   :header-rows: 1

   * - device
     - Rg slope (ohm/um)
     - Rsh / (2 L Nf) (ohm/um)
     - Rsh / (3 L Nf) (ohm/um)
     - Rg intercept (ohm)
     - network / distributed
   * - nlvt
     - 10.0
     - 10.0
     - 6.69
     - 13.7
     - 1.7 to 3.2
   * - plvt
     - 4.31
     - 4.30
     - 2.87
     - 11.3
     - 1.9 to 4.8
   * - nnvt
     - 3.02
     - 3.01
     - 2.01
     - 11.5
     - 2.1 to 6.3

Unsilicided gate poly
~~~~~~~~~~~~~~~~~~~~~

SKY130 gate poly is not silicided. The sheet resistance in the tables is 48.2 ohm per square, so Rg lies
between 15.1 and 114 ohm over the points and grows with Wu for every one of them. The reference study's Rg
falls with Wu (its Figure 8).

The gate resistance by the intercept
------------------------------------

The reference study reads Rg as the intercept of Re(Z11 - Z12) against omega^-2. The study fits that line over
200 GHz to 2 THz on the netlist with resistance (rg_intercept) and on the same netlist with its gate resistors
shorted (rg_intercept_shorted). It also takes the mean over 10 MHz to 100 MHz of the difference of Re(Z11 -
Z12) between the two (rg_difference).

For nlvt the intercept falls from 13.3 ohm at 1.2 um to 1.60 ohm at 10 um, while the extracted network rises
from 25.6 ohm at 1.2 um to 114 ohm at 10 um; the network is 1.9 to 71 times the intercept.

For plvt the intercept falls from 6.82 ohm at 1.2 um to 1.02 ohm at 10 um, while the extracted network rises
from 16.5 ohm at 1.2 um to 54.4 ohm at 10 um; the network is 2.4 to 53 times the intercept.

For nnvt the intercept falls from 6.99 ohm at 1.2 um to 0.803 ohm at 10 um, while the extracted network rises
from 15.1 ohm at 1.2 um to 41.6 ohm at 10 um; the network is 2.2 to 52 times the intercept.

The shorted-gate intercept lies between 0.717 and 2.78 ohm. The method asks for it to be under 1 ohm, which 5
of the 33 points meet.

The cause is the gate wiring capacitance. The capacitance of the gate strap and poly bar sits on the port side
of the gate resistance, and with Rg of tens of ohm it shunts Rg above about 1 / (2 pi Rg C_wire). With the
extracted Rg and the lumped gate wiring capacitance C_wire, that frequency lies between 195 GHz and 1.8 THz
over the points, inside the 200 GHz to 2 THz window at 32 of the 33 points, and it falls as Wu grows. Re(Z11 -
Z12) rolls off inside the window, and the straight line extrapolated to omega^-2 = 0 reads low. The falling
intercept looks like the trend of the reference study's Figure 8, but here it is that artefact. The study
therefore takes Rg from the extracted resistor network, for fmax and for removing Rg from Z11, and reports the
intercept beside it.

The low-frequency difference sits below the network value at every point, because part of the gate capacitance
lies on the port side of Rg. A series Rg feeding Cgg - C_wire, with C_wire across the port, gives Rg (1 -
C_wire / Cgg)^2 at low frequency; that estimate and the difference agree within 16 % at every point.

nlvt gate resistance
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Wu (um)
     - network (ohm)
     - distributed (ohm)
     - intercept (ohm)
     - intercept, shorted (ohm)
     - difference (ohm)
     - Rg (1 - C_wire/Cgg)^2 (ohm)
     - 1 / (2 pi Rg C_wire) (GHz)
   * - 1.2
     - 25.6
     - 8.03
     - 13.3
     - 2.78
     - 21.1
     - 19.4
     - 1749
   * - 1.5
     - 28.6
     - 10.0
     - 13.7
     - 2.48
     - 24.1
     - 22.6
     - 1498
   * - 2
     - 34.2
     - 13.4
     - 13.3
     - 2.05
     - 29.2
     - 28.1
     - 1134
   * - 2.5
     - 38.7
     - 16.7
     - 13.6
     - 1.84
     - 33.9
     - 33.0
     - 988
   * - 3
     - 43.7
     - 20.1
     - 13.4
     - 1.81
     - 39.0
     - 38.2
     - 860
   * - 4
     - 53.8
     - 26.8
     - 11.4
     - 1.51
     - 48.8
     - 48.1
     - 641
   * - 5
     - 63.8
     - 33.5
     - 8.94
     - 1.45
     - 58.5
     - 57.9
     - 495
   * - 6
     - 73.8
     - 40.2
     - 6.65
     - 1.24
     - 67.9
     - 67.7
     - 394
   * - 7
     - 83.9
     - 46.9
     - 4.76
     - 1.24
     - 77.4
     - 77.4
     - 322
   * - 8
     - 93.9
     - 53.6
     - 3.32
     - 1.08
     - 86.9
     - 87.0
     - 267
   * - 10
     - 114
     - 66.9
     - 1.60
     - 0.969
     - 106
     - 106
     - 195

plvt gate resistance
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Wu (um)
     - network (ohm)
     - distributed (ohm)
     - intercept (ohm)
     - intercept, shorted (ohm)
     - difference (ohm)
     - Rg (1 - C_wire/Cgg)^2 (ohm)
     - 1 / (2 pi Rg C_wire) (GHz)
   * - 1.2
     - 16.5
     - 3.44
     - 6.82
     - 1.99
     - 11.2
     - 13.1
     - 1819
   * - 1.5
     - 17.8
     - 4.30
     - 7.10
     - 2.02
     - 12.6
     - 14.6
     - 1593
   * - 2
     - 20.0
     - 5.74
     - 6.96
     - 1.95
     - 14.6
     - 16.9
     - 1265
   * - 2.5
     - 22.1
     - 7.17
     - 7.09
     - 1.93
     - 16.9
     - 19.3
     - 1100
   * - 3
     - 24.3
     - 8.61
     - 6.97
     - 1.93
     - 19.1
     - 21.5
     - 963
   * - 4
     - 28.6
     - 11.5
     - 6.01
     - 1.75
     - 23.0
     - 25.8
     - 726
   * - 5
     - 32.9
     - 14.3
     - 4.82
     - 1.66
     - 26.7
     - 30.0
     - 565
   * - 6
     - 37.2
     - 17.2
     - 3.71
     - 1.49
     - 30.7
     - 34.1
     - 452
   * - 7
     - 41.5
     - 20.1
     - 2.75
     - 1.45
     - 34.5
     - 38.3
     - 370
   * - 8
     - 45.8
     - 23.0
     - 1.99
     - 1.30
     - 38.3
     - 42.4
     - 308
   * - 10
     - 54.4
     - 28.7
     - 1.02
     - 1.15
     - 45.9
     - 50.7
     - 224

nnvt gate resistance
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Wu (um)
     - network (ohm)
     - distributed (ohm)
     - intercept (ohm)
     - intercept, shorted (ohm)
     - difference (ohm)
     - Rg (1 - C_wire/Cgg)^2 (ohm)
     - 1 / (2 pi Rg C_wire) (GHz)
   * - 1.2
     - 15.1
     - 2.41
     - 6.99
     - 2.05
     - 11.5
     - 9.96
     - 1635
   * - 1.5
     - 16.0
     - 3.01
     - 7.02
     - 1.80
     - 12.5
     - 11.2
     - 1453
   * - 2
     - 17.5
     - 4.02
     - 6.64
     - 1.48
     - 14.0
     - 12.9
     - 1176
   * - 2.5
     - 19.0
     - 5.02
     - 6.66
     - 1.33
     - 15.6
     - 14.7
     - 1040
   * - 3
     - 20.5
     - 6.03
     - 6.49
     - 1.30
     - 17.2
     - 16.4
     - 923
   * - 4
     - 23.5
     - 8.03
     - 5.54
     - 1.08
     - 20.0
     - 19.4
     - 710
   * - 5
     - 26.6
     - 10.0
     - 4.41
     - 1.03
     - 22.8
     - 22.3
     - 560
   * - 6
     - 29.6
     - 12.1
     - 3.38
     - 0.890
     - 25.6
     - 25.1
     - 453
   * - 7
     - 32.6
     - 14.1
     - 2.48
     - 0.887
     - 28.3
     - 27.9
     - 374
   * - 8
     - 35.6
     - 16.1
     - 1.75
     - 0.785
     - 31.2
     - 30.7
     - 314
   * - 10
     - 41.6
     - 20.1
     - 0.803
     - 0.717
     - 37.0
     - 36.3
     - 231

.. figure:: finger_study/rg.png
   :alt: Re(Z11 - Z12) against omega^-2 for the narrowest and widest device, with and without gate resistors; the fit window 200 GHz to 2 THz is shaded and each fit line is drawn to omega^-2 = 0

   Re(Z11 - Z12) against omega^-2 for the narrowest and widest device, with and without gate resistors; the fit window 200 GHz to 2 THz is shaded and each fit line is drawn to omega^-2 = 0. From the run of 2026-12-25 07:18 UTC at commit 06b2604, from a clean tree.

The fT check
------------

Signoff holds the worst fT error over the unit widths on the netlist without resistance to 3 % in the rows
ft_nlvt, ft_plvt and ft_nnvt. In this run every device meets it.

.. list-table::
   :header-rows: 1

   * - device
     - worst error, no R (% at um)
     - worst error, with R (% at um)
     - equation 1 error (%)
     - Cp, no R (fF)
     - Cp, with R (fF)
   * - nlvt
     - +1.34 at 2
     - +6.37 at 1.2
     - -8.4 to -7.3
     - 1.93
     - 0.407
   * - plvt
     - +1.85 at 3
     - +2.68 at 2.5
     - -7.0 to -4.3
     - 5.74
     - 10.8
   * - nnvt
     - +0.90 at 2
     - +6.82 at 1.2
     - -8.7 to -7.2
     - 5.11
     - 2.67

On the netlist with resistance the same check compares the model fT of that netlist with its own fT_H21
(ft_err_rc_pct). Its worst error is larger than without resistance for nlvt, plvt and nnvt. Two causes are
visible in the data.

Magic 8.3.629's ``extresist`` writes a capacitance to substrate for every node it makes, on top of the lumped
capacitance of the net (README, Known misses). The Cgg line fitted on that netlist has an intercept of 0.407
fF against 1.93 fF (nlvt), 10.8 fF against 5.74 fF (plvt) and 2.67 fF against 5.11 fF (nnvt) without
resistance, so that fit, and the model fT that rests on it, carry the miscount.

Where the product omega_T Rg Cgg exceeds 1, a single series Rg no longer describes the gate at fT. With Rg of
tens of ohm it exceeds 1 from 4 um for nlvt, from 10 um for plvt and from 10 um for nnvt. At the narrowest
width the product is below 0.3 for nlvt, plvt and nnvt, where Rg hardly acts at fT, and the error there is
+6.37 % with resistance against +0.61 % without (nlvt), -1.71 % with resistance against -1.69 % without (plvt)
and +6.82 % with resistance against +0.06 % without (nnvt); where the two differ, the difference comes from
the capacitance of the netlist. The error does not simply follow the product: where the product is largest,
the error is -1.35 % (nlvt, 10 um, product 7.2), -0.17 % (plvt, 10 um, product 1.1) and +1.63 % (nnvt, 10 um,
product 1.1).

Equation 1 leaves out Cdg and reads low against fT_H21 at every point, as the column above shows, which is why
the check uses the Cdg form.

nlvt fT check
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Wu (um)
     - error, no R (%)
     - equation 1 error (%)
     - fT_H21 with R (GHz)
     - error, with R (%)
     - omega_T Rg Cgg
   * - 1.2
     - +0.61
     - -7.37
     - 50.9
     - +6.37
     - 0.22
   * - 1.5
     - +0.79
     - -7.48
     - 52.1
     - +4.13
     - 0.31
   * - 2
     - +1.34
     - -7.33
     - 53.1
     - +2.32
     - 0.50
   * - 2.5
     - +0.93
     - -7.78
     - 54.0
     - +0.34
     - 0.72
   * - 3
     - +0.69
     - -8.06
     - 54.1
     - -2.02
     - 0.97
   * - 4
     - +0.68
     - -8.20
     - 55.3
     - -2.56
     - 1.6
   * - 5
     - +0.67
     - -8.30
     - 54.8
     - -4.48
     - 2.3
   * - 6
     - +0.74
     - -8.29
     - 53.7
     - -3.44
     - 3.2
   * - 7
     - +0.78
     - -8.28
     - 51.8
     - -5.20
     - 4.1
   * - 8
     - +0.80
     - -8.29
     - 50.8
     - -2.90
     - 5.1
   * - 10
     - +0.76
     - -8.35
     - 47.7
     - -1.35
     - 7.2

plvt fT check
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Wu (um)
     - error, no R (%)
     - equation 1 error (%)
     - fT_H21 with R (GHz)
     - error, with R (%)
     - omega_T Rg Cgg
   * - 1.2
     - -1.69
     - -6.99
     - 7.24
     - -1.71
     - 0.036
   * - 1.5
     - -0.36
     - -5.94
     - 7.50
     - -0.00
     - 0.050
   * - 2
     - +1.19
     - -4.76
     - 7.76
     - +2.38
     - 0.077
   * - 2.5
     - +1.58
     - -4.48
     - 7.97
     - +2.68
     - 0.11
   * - 3
     - +1.85
     - -4.29
     - 8.05
     - +2.26
     - 0.14
   * - 4
     - +0.92
     - -5.28
     - 8.54
     - +1.82
     - 0.23
   * - 5
     - +0.36
     - -5.88
     - 8.68
     - +0.34
     - 0.34
   * - 6
     - +0.46
     - -5.84
     - 8.86
     - +1.06
     - 0.47
   * - 7
     - +0.52
     - -5.81
     - 8.79
     - -0.45
     - 0.60
   * - 8
     - +0.62
     - -5.73
     - 8.90
     - +0.54
     - 0.76
   * - 10
     - +0.74
     - -5.67
     - 8.85
     - -0.17
     - 1.1

nnvt fT check
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Wu (um)
     - error, no R (%)
     - equation 1 error (%)
     - fT_H21 with R (GHz)
     - error, with R (%)
     - omega_T Rg Cgg
   * - 1.2
     - +0.06
     - -7.15
     - 16.2
     - +6.82
     - 0.053
   * - 1.5
     - +0.23
     - -7.37
     - 16.6
     - +4.85
     - 0.070
   * - 2
     - +0.90
     - -7.25
     - 16.9
     - +3.64
     - 0.10
   * - 2.5
     - +0.34
     - -7.90
     - 17.2
     - +1.26
     - 0.14
   * - 3
     - +0.01
     - -8.30
     - 17.4
     - -0.65
     - 0.18
   * - 4
     - +0.06
     - -8.47
     - 17.6
     - -1.61
     - 0.27
   * - 5
     - +0.14
     - -8.54
     - 17.4
     - -2.68
     - 0.37
   * - 6
     - +0.19
     - -8.59
     - 17.4
     - -2.44
     - 0.49
   * - 7
     - +0.23
     - -8.61
     - 17.1
     - -3.10
     - 0.62
   * - 8
     - +0.27
     - -8.63
     - 16.9
     - -1.82
     - 0.76
   * - 10
     - +0.29
     - -8.67
     - 16.1
     - +1.63
     - 1.1

The product uses fT_H21 of the netlist with resistance and Cgg of the netlist without.

Bin edges
---------

The kit's model changes bin at the unit widths below, inside the sweep, at each device's L
(libs.tech/combined/continuous). gm per unit width is nearly flat against Wu, so a bin change shows in it most
clearly. For each edge the table gives its change over the intervals that touch the edge, with fT_H21 of the
extracted and of the schematic-level device over the same intervals. A change next to an edge is called
visible when it is more than 2 times the largest change of gm per unit width between neighbours whose interval
touches no edge. Every edge falls on a point of the sweep, and that point takes one of the two bins; the data
do not say which. The nearest points off an edge lie 0.5 um or more from it, so the sweep cannot tell a step
at the edge from a change of slope inside the bin.

.. list-table::
   :header-rows: 1

   * - device
     - edge (um)
     - interval (um)
     - gm per Wu change (%)
     - fT_H21 change (%)
     - fT_H21 schematic change (%)
   * - nlvt
     - 3
     - 2.5 to 3
     - -0.06
     - +0.83
     - -0.45
   * - nlvt
     - 3
     - 3 to 4
     - +2.05
     - +2.97
     - +1.62
   * - nlvt
     - 5
     - 4 to 5
     - +1.02
     - +1.58
     - +0.76
   * - nlvt
     - 5
     - 5 to 6
     - -1.35
     - -1.06
     - -1.56
   * - nlvt
     - 7
     - 6 to 7
     - -1.18
     - -0.98
     - -1.34
   * - nlvt
     - 7
     - 7 to 8
     - +0.06
     - +0.23
     - -0.03
   * - plvt
     - 3
     - 2.5 to 3
     - +0.34
     - +1.12
     - +0.17
   * - plvt
     - 3
     - 3 to 4
     - +2.65
     - +5.02
     - +4.08
   * - plvt
     - 5
     - 4 to 5
     - +1.11
     - +2.54
     - +2.01
   * - plvt
     - 5
     - 5 to 6
     - +0.75
     - +1.21
     - +0.81
   * - plvt
     - 7
     - 6 to 7
     - +0.51
     - +0.85
     - +0.56
   * - plvt
     - 7
     - 7 to 8
     - +0.03
     - +0.23
     - +0.03
   * - nnvt
     - 4
     - 3 to 4
     - -0.67
     - +1.16
     - -0.68
   * - nnvt
     - 4
     - 4 to 5
     - -0.88
     - +0.19
     - -0.88

For nlvt the sweep crosses the edges at 3, 5 and 7 um. Away from them gm per unit width changes by at most
0.19 % between neighbours. gm per unit width shows a step or a change of slope at 3, 5 and 7 um.

For plvt the sweep crosses the edges at 3, 5 and 7 um. Away from them gm per unit width changes by at most
0.64 % between neighbours. gm per unit width shows a step or a change of slope at 3 um. At 5 and 7 um the
change is no larger than elsewhere in the sweep.

For nnvt the sweep crosses the edge at 4 um. Away from it gm per unit width changes by at most 1.25 % between
neighbours. At 4 um the change is no larger than elsewhere in the sweep.

Run time
--------

On 8 workers, extraction and the simulation of the extracted netlists of 33 points took 32.0 s of wall time.
The same points at schematic level took 7.5 s, so the extracted flow took 4.28 times as long. These are
benchmark figures of that run on that machine and that many workers, not a limit.
