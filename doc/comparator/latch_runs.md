# Latch sizing runs

Every run is `benches/comparator/latch_share.spice` at tt, schematic level, through
`benches/comparator/run benches/comparator/latch_share.spice build/comparator_helper/runs/LABEL --param NAME=VALUE ...`
(`build/comparator_helper/sweep.sh LABEL NAME=VALUE ...` types that command). Sizes are W/L in um, with /nf where nf is not 1. A share is the input offset in mV that a 10 mV rise of one device's threshold magnitude causes, found by bisection to 0.05 mV. The estimate is the root sum of squares of share / 10 times the kit's sigma_Vt over MIP, MIN (taken equal to MIP), MNP, MNN, MPP, MPN, MRP, MRN, MRXP and MRXN, in mV. Kit sigma_Vt per device, W and L in um: nfet_01v8_lvt 5.456 mV / sqrt(W L); pfet_01v8 5.856 mV / sqrt(W L); nfet_01v8 3.356 mV / sqrt(W L) times (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W L) + 0.999), the geometry factor that models_fet.spice puts on the whole threshold term of that device (continuous/models_global.spice and continuous/models_fet.spice of libs.tech/combined).

The deck changed during the runs. The four earliest runs had no source and drain areas on the devices. From A on the devices carry the diffusion of xschem's kit symbols. Runs before FINAL had the NAND inputs the other way round in the series stacks (OP and ON on the upper device) and nf = 1 everywhere; FINAL and H1 have the schematic's NAND and fingering.

## Early runs, no diffusion areas

The NAND was 0.84/0.15 throughout; MRP, MRN, MRXP and MRXN 1/0.15.

| run | MT | MNP, MNN | MPP, MPN | MRP, MRN | MRXP, MRXN | MIP, MIN | mnp 1.18 | mnp 1.0 | mnp 0.8 | mrp 1.18 |
|---|---|---|---|---|---|---|---|---|---|---|
| share_first | 4/0.15 | 2/0.3 | 2/0.3 | 1/0.15 | 1/0.15 | 16/1 | 22.73 | 9.96 | 3.49 | -1.46 |
| share_p015 | 4/0.15 | 2/0.3 | 1/0.15 | 1/0.15 | 1/0.15 | 16/1 | 24.11 | 10.61 | 3.72 | -1.82 |
| share_p015_t1 | 1/0.15 | 2/0.3 | 1/0.15 | 1/0.15 | 1/0.15 | 16/1 | 29.71 | 6.83 | 2.11 | -2.14 |
| share_p015_n4 | 4/0.15 | 4/0.5 | 1/0.15 | 1/0.15 | 1/0.15 | 16/1 | - | - | - | - |

share_first had pfet_01v8 latch p devices at L = 0.3 um. At that length the device's threshold is 0.88 V (1 um wide, 0.6 V gate drive, ngspice op), against 0.66 V at 0.15 um, and the latch left DOUT undecided 2.9 ns after CLK for inputs near the offset, which biased the found offset by 1 to 4 mV. Every later run has the latch p devices at 0.15 um. share_p015_n4 (latch n 4/0.5) did not flip within plus and minus 60 mV at 1.18 V: the latch stalled with OP and ON both near 0.6 V.

## Runs at 1.18 V only, MIP, MNP and MRP shifted (two_ also 1.0 V, with MRXP)

These were quick comparisons at the hardest common mode. Their estimates cover only the shifted devices and are left out.

| run | MT | MNP, MNN | MPP, MPN | MRP, MRN | MRXP, MRXN | MIP, MIN | mnp 1.18 | mnp 1.0 | mrp 1.18 |
|---|---|---|---|---|---|---|---|---|---|
| hi_t8n1 | 8/0.15 | 1/0.5 | 1/0.15 | 1/0.15 | 1/0.15 | 16/1 | 22.41 | - | -1.96 |
| hi_t16 | 16/0.15 | 2/0.3 | 1/0.15 | 1/0.15 | 1/0.15 | 16/1 | 18.66 | - | -1.26 |
| hi_t8 | 8/0.15 | 2/0.3 | 1/0.15 | 1/0.15 | 1/0.15 | 16/1 | 17.49 | - | -1.17 |
| hi_n1l1 | 8/0.15 | 1/1 | 1/0.15 | 1/0.15 | 1/0.15 | 16/1 | - | - | - |
| hi_n2l1 | 8/0.15 | 2/1 | 2/0.15 | 1/0.15 | 1/0.15 | 16/1 | - | - | - |
| hi_n2l015 | 8/0.15 | 2/0.15 | 1/0.15 | 1/0.15 | 1/0.15 | 16/1 | 11.89 | - | -0.79 |
| hi_edge100 | 8/0.15 | 2/0.15 | 1/0.15 | 1/0.15 | 1/0.15 | 16/1 | 12.28 | - | -0.44 |
| hi_pair05 | 8/0.15 | 2/0.15 | 1/0.15 | 1/0.15 | 1/0.15 | 32/0.5 | 14.50 | - | -0.97 |
| hi_pair2 | 8/0.15 | 2/0.15 | 1/0.15 | 1/0.15 | 1/0.15 | 8/2 | 16.52 | - | -1.11 |
| hi_n8l015p2 | 8/0.15 | 8/0.15 | 2/0.15 | 1/0.15 | 1/0.15 | 16/1 | 15.73 | - | -0.38 |
| hi_n8l015 | 8/0.15 | 8/0.15 | 1/0.15 | 1/0.15 | 1/0.15 | 16/1 | 16.49 | - | -0.44 |
| hi_n4l015 | 8/0.15 | 4/0.15 | 1/0.15 | 1/0.15 | 1/0.15 | 16/1 | 14.21 | - | -0.64 |
| two_rx8 | 8/0.15 | 8/0.15 | 2/0.15 | 1/0.15 | 8/0.15 | 16/1 | 13.92 | 6.80 | -0.32 |
| two_rx16 | 8/0.15 | 8/0.15 | 2/0.15 | 1/0.15 | 16/0.15 | 16/1 | 12.42 | 5.98 | -0.29 |
| two_rx4 | 8/0.15 | 8/0.15 | 2/0.15 | 1/0.15 | 4/0.15 | 16/1 | 14.85 | 7.32 | -0.38 |
| hi_r4p4 | 8/0.15 | 8/0.15 | 4/0.15 | 4/0.15 | 8/0.15 | 16/1 | 9.61 | - | -0.67 |
| hi_p4 | 8/0.15 | 8/0.15 | 4/0.15 | 1/0.15 | 8/0.15 | 16/1 | 13.04 | - | -0.29 |
| hi_r4 | 8/0.15 | 8/0.15 | 2/0.15 | 4/0.15 | 8/0.15 | 16/1 | 9.52 | - | -0.73 |
| hi_r16 | 8/0.15 | 8/0.15 | 2/0.15 | 16/0.15 | 8/0.15 | 16/1 | 5.54 | - | -0.91 |
| hi_r8 | 8/0.15 | 8/0.15 | 2/0.15 | 8/0.15 | 8/0.15 | 16/1 | 7.18 | - | -0.88 |
| hi_r8l03 | 8/0.15 | 8/0.15 | 2/0.15 | 8/0.3 | 8/0.15 | 16/1 | 6.01 | - | -1.73 |

hi_edge100 had a CLK edge of 100 ps instead of 20 ps. hi_n1l1 and hi_n2l1 (latch n at L = 1 um) did not flip within plus and minus 60 mV at 1.18 V.

## Runs at all three common modes

| run | MT | MNP, MNN | MPP, MPN | MRP, MRN | MRXP, MRXN | MIP, MIN | mnp 1.18 | mnp 1.0 | mnp 0.8 | mrp 1.18 | estimate 1.18 | estimate 1.0 | estimate 0.8 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| C | 2/0.15 | 4/1 | 2/0.15 | 1/0.15 | 1/0.15 | 16/1 | - | - | - | - | - | - | - |
| B | 2/0.15 | 2/0.5 | 2/0.15 | 1/0.15 | 1/0.15 | 16/1 | 28.95 | 8.38 | 2.64 | -1.58 | 17.90 | 5.51 | 2.52 |
| A | 4/0.15 | 2/0.3 | 1/0.15 | 1/0.15 | 1/0.15 | 16/1 | 17.90 | 7.29 | 2.52 | -1.17 | 15.98 | 6.76 | 2.96 |
| S2 | 8/0.15 | 4/0.15 | 1/0.15 | 1/0.15 | 1/0.15 | 16/1 | 14.21 | 7.06 | 2.61 | -0.64 | 14.04 | 7.17 | 3.20 |
| S1 | 8/0.15 | 8/0.15 | 2/0.15 | 1/0.15 | 1/0.15 | 16/1 | 15.73 | 7.79 | 2.96 | -0.38 | 10.24 | 5.35 | 2.70 |
| S3 | 8/0.15 | 16/0.15 | 2/0.15 | 1/0.15 | 1/0.15 | 16/1 | 18.87 | 9.23 | 3.52 | -0.26 | 8.39 | 4.43 | 2.46 |
| F3 | 8/0.15 | 12/0.15 | 2/0.15 | 1/0.15 | 16/0.15 | 16/1 | 14.15 | 6.77 | 2.55 | -0.23 | 7.43 | 3.94 | 2.32 |
| F1 | 8/0.15 | 8/0.15 | 2/0.15 | 1/0.15 | 8/0.15 | 16/1 | 13.92 | 6.80 | 2.55 | -0.32 | 9.10 | 4.76 | 2.53 |
| F2 | 8/0.15 | 16/0.15 | 2/0.15 | 1/0.15 | 8/0.15 | 16/1 | 16.99 | 8.17 | 3.11 | -0.23 | 7.60 | 4.03 | 2.35 |
| G2 | 8/0.15 | 8/0.15 | 2/0.15 | 32/0.15 | 8/0.15 | 16/1 | 4.89 | 2.87 | 1.55 | -0.85 | 3.70 | 2.68 | 2.17 |
| G3 | 8/0.15 | 4/0.15 | 2/0.15 | 16/0.15 | 8/0.15 | 16/1 | 5.13 | 2.78 | 1.38 | -0.94 | 5.38 | 3.34 | 2.35 |
| G1 | 8/0.15 | 8/0.15 | 2/0.15 | 16/0.15 | 8/0.15 | 16/1 | 5.54 | 3.08 | 1.58 | -0.91 | 4.07 | 2.77 | 2.18 |
| G4 | 8/0.15 | 12/0.15 | 2/0.15 | 24/0.15 | 8/0.15 | 16/1 | 5.62 | 3.25 | 1.73 | -0.88 | 3.47 | 2.55 | 2.12 |
| G5 | 8/0.15 | 16/0.15 | 2/0.15 | 16/0.15 | 8/0.15 | 16/1 | 7.18 | 3.96 | 1.99 | -0.88 | 3.70 | 2.59 | 2.12 |
| FINAL | 8/0.15/2 | 12/0.15/3 | 2/0.15 | 24/0.15/6 | 8/0.15/2 | 16/1 | 5.19 | 3.05 | 1.67 | -0.70 | 3.29 | 2.48 | 2.11 |
| FINAL2 | 8/0.15/2 | 12/0.15/3 | 2/0.15 | 24/0.15/6 | 8/0.15/2 | 16/1/2 | 5.42 | 3.16 | 1.76 | -0.70 | 3.38 | 2.53 | 2.13 |
| H1 | 8/0.15/2 | 16/0.15/4.0 | 2/0.15 | 32/0.15/8.0 | 8/0.15/2 | 16/1 | 5.16 | 3.13 | 1.76 | -0.62 | 2.97 | 2.37 | 2.08 |

C (latch n 4/1) did not flip within plus and minus 60 mV at 1.18 V.

## Reading the runs

- At 1.18 V the input pair leaves saturation (XP below INP - Vt) before the latch n devices turn on, and the XP-XN differential collapses in triode. With MRP and MRN at 1 um the latch n share there stayed between 1.2 and 3 mV per mV of shift for every tail (1 to 16 um), latch n length (0.15 to 1 um), input pair shape (16/1, 32/0.5, 8/2) and CLK edge tried.
- Longer latch n devices made it worse: their gate capacitance couples the faster falling X node onto the opposite output, and at L = 0.5 um and above the latch stalled.
- Wider internal reset devices (MRXP, MRXN) add capacitance at XP and XN against the charge that the input pair's channel pumps into them as CLK rises (XP reaches about 1.8 V). 8 um cut the latch n share by about 10 %.
- Wider output reset devices (MRP, MRN) lift OP and ON further above VDD as CLK rises, so that the latch n devices turn on earlier, while the pair is still near saturation. This was the lever: 1, 4, 8, 16 and 32 um gave 13.9, 9.5, 7.2, 5.5 and 4.9 mV of share per 10 mV at 1.18 V.
- The latch p devices' share is under 0.03 mV per 10 mV, and the internal reset devices' under 0.3.
- FINAL2 is the table of devices.md: FINAL with the input pair in two fingers of 8 um, as layout/cim_cells.py draws it (`benches/comparator/run benches/comparator/latch_share.spice build/comparator_helper/runs/FINAL2`, the deck's defaults). The pair's smaller drain diffusion raised the shares by 3 to 5 %. H1 (latch n 16/0.15/4, output reset 32/0.15/8) would take the 1.18 V estimate from 3.29 to 2.97 mV for 27 fJ more a decision (359 against 332 fJ, `build/comparator_helper/variant.py H1 energy MRP,MRN=32:8 MNP,MNN=16:4`) and 12 to 19 % more decision time.

## Check by Monte Carlo

`signoff sim build/comparator_helper/cim_column.toml offset --schematic --corner tt -j 2`, 40 samples with the kit's mismatch, on the schematic of FINAL2: sigma 4.06 mV at 1.18 V, 2.96 mV at 1.0 V and 2.36 mV at 0.8 V, against the estimates 3.38, 2.53 and 2.13 mV. The same on FINAL (pair in one finger, `-j 1`) gave 3.94, 2.90 and 2.34 mV, with a mean offset of 0.03 mV at 1.0 V.
