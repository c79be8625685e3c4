* liens_sweep_nnvt: 16 fingers of each unit width, written by structures/liens_sweep.py
.subckt liens_sweep_nnvt G1 D1 G2 D2 G3 D3 G4 D4 G5 D5 G6 D6 G7 D7 G8 D8 G9 D9 G10 D10 G11 D11 S B
XM1_1 D1 G1 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.2 nf=1 ad=0.168 as=0.336 pd=1.48 ps=2.96
XM1_2 D1 G1 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.2 nf=1 ad=0.168 as=0.168 pd=1.48 ps=1.48
XM1_3 D1 G1 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.2 nf=1 ad=0.168 as=0.168 pd=1.48 ps=1.48
XM1_4 D1 G1 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.2 nf=1 ad=0.168 as=0.168 pd=1.48 ps=1.48
XM1_5 D1 G1 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.2 nf=1 ad=0.168 as=0.168 pd=1.48 ps=1.48
XM1_6 D1 G1 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.2 nf=1 ad=0.168 as=0.168 pd=1.48 ps=1.48
XM1_7 D1 G1 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.2 nf=1 ad=0.168 as=0.168 pd=1.48 ps=1.48
XM1_8 D1 G1 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.2 nf=1 ad=0.168 as=0.168 pd=1.48 ps=1.48
XM1_9 D1 G1 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.2 nf=1 ad=0.168 as=0.168 pd=1.48 ps=1.48
XM1_10 D1 G1 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.2 nf=1 ad=0.168 as=0.168 pd=1.48 ps=1.48
XM1_11 D1 G1 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.2 nf=1 ad=0.168 as=0.168 pd=1.48 ps=1.48
XM1_12 D1 G1 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.2 nf=1 ad=0.168 as=0.168 pd=1.48 ps=1.48
XM1_13 D1 G1 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.2 nf=1 ad=0.168 as=0.168 pd=1.48 ps=1.48
XM1_14 D1 G1 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.2 nf=1 ad=0.168 as=0.168 pd=1.48 ps=1.48
XM1_15 D1 G1 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.2 nf=1 ad=0.168 as=0.168 pd=1.48 ps=1.48
XM1_16 D1 G1 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.2 nf=1 ad=0.168 as=0.336 pd=1.48 ps=2.96
XM2_1 D2 G2 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.5 nf=1 ad=0.21 as=0.42 pd=1.78 ps=3.56
XM2_2 D2 G2 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.5 nf=1 ad=0.21 as=0.21 pd=1.78 ps=1.78
XM2_3 D2 G2 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.5 nf=1 ad=0.21 as=0.21 pd=1.78 ps=1.78
XM2_4 D2 G2 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.5 nf=1 ad=0.21 as=0.21 pd=1.78 ps=1.78
XM2_5 D2 G2 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.5 nf=1 ad=0.21 as=0.21 pd=1.78 ps=1.78
XM2_6 D2 G2 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.5 nf=1 ad=0.21 as=0.21 pd=1.78 ps=1.78
XM2_7 D2 G2 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.5 nf=1 ad=0.21 as=0.21 pd=1.78 ps=1.78
XM2_8 D2 G2 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.5 nf=1 ad=0.21 as=0.21 pd=1.78 ps=1.78
XM2_9 D2 G2 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.5 nf=1 ad=0.21 as=0.21 pd=1.78 ps=1.78
XM2_10 D2 G2 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.5 nf=1 ad=0.21 as=0.21 pd=1.78 ps=1.78
XM2_11 D2 G2 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.5 nf=1 ad=0.21 as=0.21 pd=1.78 ps=1.78
XM2_12 D2 G2 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.5 nf=1 ad=0.21 as=0.21 pd=1.78 ps=1.78
XM2_13 D2 G2 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.5 nf=1 ad=0.21 as=0.21 pd=1.78 ps=1.78
XM2_14 D2 G2 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.5 nf=1 ad=0.21 as=0.21 pd=1.78 ps=1.78
XM2_15 D2 G2 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.5 nf=1 ad=0.21 as=0.21 pd=1.78 ps=1.78
XM2_16 D2 G2 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.5 nf=1 ad=0.21 as=0.42 pd=1.78 ps=3.56
XM3_1 D3 G3 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2 nf=1 ad=0.28 as=0.56 pd=2.28 ps=4.56
XM3_2 D3 G3 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
XM3_3 D3 G3 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
XM3_4 D3 G3 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
XM3_5 D3 G3 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
XM3_6 D3 G3 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
XM3_7 D3 G3 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
XM3_8 D3 G3 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
XM3_9 D3 G3 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
XM3_10 D3 G3 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
XM3_11 D3 G3 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
XM3_12 D3 G3 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
XM3_13 D3 G3 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
XM3_14 D3 G3 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
XM3_15 D3 G3 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
XM3_16 D3 G3 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2 nf=1 ad=0.28 as=0.56 pd=2.28 ps=4.56
XM4_1 D4 G4 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2.5 nf=1 ad=0.35 as=0.7 pd=2.78 ps=5.56
XM4_2 D4 G4 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2.5 nf=1 ad=0.35 as=0.35 pd=2.78 ps=2.78
XM4_3 D4 G4 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2.5 nf=1 ad=0.35 as=0.35 pd=2.78 ps=2.78
XM4_4 D4 G4 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2.5 nf=1 ad=0.35 as=0.35 pd=2.78 ps=2.78
XM4_5 D4 G4 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2.5 nf=1 ad=0.35 as=0.35 pd=2.78 ps=2.78
XM4_6 D4 G4 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2.5 nf=1 ad=0.35 as=0.35 pd=2.78 ps=2.78
XM4_7 D4 G4 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2.5 nf=1 ad=0.35 as=0.35 pd=2.78 ps=2.78
XM4_8 D4 G4 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2.5 nf=1 ad=0.35 as=0.35 pd=2.78 ps=2.78
XM4_9 D4 G4 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2.5 nf=1 ad=0.35 as=0.35 pd=2.78 ps=2.78
XM4_10 D4 G4 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2.5 nf=1 ad=0.35 as=0.35 pd=2.78 ps=2.78
XM4_11 D4 G4 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2.5 nf=1 ad=0.35 as=0.35 pd=2.78 ps=2.78
XM4_12 D4 G4 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2.5 nf=1 ad=0.35 as=0.35 pd=2.78 ps=2.78
XM4_13 D4 G4 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2.5 nf=1 ad=0.35 as=0.35 pd=2.78 ps=2.78
XM4_14 D4 G4 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2.5 nf=1 ad=0.35 as=0.35 pd=2.78 ps=2.78
XM4_15 D4 G4 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2.5 nf=1 ad=0.35 as=0.35 pd=2.78 ps=2.78
XM4_16 D4 G4 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2.5 nf=1 ad=0.35 as=0.7 pd=2.78 ps=5.56
XM5_1 D5 G5 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=3 nf=1 ad=0.42 as=0.84 pd=3.28 ps=6.56
XM5_2 D5 G5 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=3 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
XM5_3 D5 G5 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=3 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
XM5_4 D5 G5 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=3 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
XM5_5 D5 G5 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=3 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
XM5_6 D5 G5 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=3 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
XM5_7 D5 G5 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=3 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
XM5_8 D5 G5 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=3 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
XM5_9 D5 G5 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=3 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
XM5_10 D5 G5 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=3 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
XM5_11 D5 G5 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=3 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
XM5_12 D5 G5 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=3 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
XM5_13 D5 G5 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=3 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
XM5_14 D5 G5 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=3 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
XM5_15 D5 G5 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=3 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
XM5_16 D5 G5 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=3 nf=1 ad=0.42 as=0.84 pd=3.28 ps=6.56
XM6_1 D6 G6 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 nf=1 ad=0.56 as=1.12 pd=4.28 ps=8.56
XM6_2 D6 G6 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
XM6_3 D6 G6 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
XM6_4 D6 G6 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
XM6_5 D6 G6 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
XM6_6 D6 G6 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
XM6_7 D6 G6 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
XM6_8 D6 G6 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
XM6_9 D6 G6 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
XM6_10 D6 G6 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
XM6_11 D6 G6 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
XM6_12 D6 G6 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
XM6_13 D6 G6 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
XM6_14 D6 G6 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
XM6_15 D6 G6 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
XM6_16 D6 G6 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 nf=1 ad=0.56 as=1.12 pd=4.28 ps=8.56
XM7_1 D7 G7 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=5 nf=1 ad=0.7 as=1.4 pd=5.28 ps=10.56
XM7_2 D7 G7 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=5 nf=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XM7_3 D7 G7 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=5 nf=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XM7_4 D7 G7 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=5 nf=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XM7_5 D7 G7 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=5 nf=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XM7_6 D7 G7 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=5 nf=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XM7_7 D7 G7 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=5 nf=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XM7_8 D7 G7 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=5 nf=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XM7_9 D7 G7 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=5 nf=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XM7_10 D7 G7 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=5 nf=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XM7_11 D7 G7 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=5 nf=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XM7_12 D7 G7 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=5 nf=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XM7_13 D7 G7 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=5 nf=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XM7_14 D7 G7 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=5 nf=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XM7_15 D7 G7 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=5 nf=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XM7_16 D7 G7 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=5 nf=1 ad=0.7 as=1.4 pd=5.28 ps=10.56
XM8_1 D8 G8 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=6 nf=1 ad=0.84 as=1.68 pd=6.28 ps=12.56
XM8_2 D8 G8 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=6 nf=1 ad=0.84 as=0.84 pd=6.28 ps=6.28
XM8_3 D8 G8 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=6 nf=1 ad=0.84 as=0.84 pd=6.28 ps=6.28
XM8_4 D8 G8 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=6 nf=1 ad=0.84 as=0.84 pd=6.28 ps=6.28
XM8_5 D8 G8 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=6 nf=1 ad=0.84 as=0.84 pd=6.28 ps=6.28
XM8_6 D8 G8 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=6 nf=1 ad=0.84 as=0.84 pd=6.28 ps=6.28
XM8_7 D8 G8 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=6 nf=1 ad=0.84 as=0.84 pd=6.28 ps=6.28
XM8_8 D8 G8 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=6 nf=1 ad=0.84 as=0.84 pd=6.28 ps=6.28
XM8_9 D8 G8 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=6 nf=1 ad=0.84 as=0.84 pd=6.28 ps=6.28
XM8_10 D8 G8 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=6 nf=1 ad=0.84 as=0.84 pd=6.28 ps=6.28
XM8_11 D8 G8 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=6 nf=1 ad=0.84 as=0.84 pd=6.28 ps=6.28
XM8_12 D8 G8 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=6 nf=1 ad=0.84 as=0.84 pd=6.28 ps=6.28
XM8_13 D8 G8 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=6 nf=1 ad=0.84 as=0.84 pd=6.28 ps=6.28
XM8_14 D8 G8 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=6 nf=1 ad=0.84 as=0.84 pd=6.28 ps=6.28
XM8_15 D8 G8 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=6 nf=1 ad=0.84 as=0.84 pd=6.28 ps=6.28
XM8_16 D8 G8 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=6 nf=1 ad=0.84 as=1.68 pd=6.28 ps=12.56
XM9_1 D9 G9 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=7 nf=1 ad=0.98 as=1.96 pd=7.28 ps=14.56
XM9_2 D9 G9 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=7 nf=1 ad=0.98 as=0.98 pd=7.28 ps=7.28
XM9_3 D9 G9 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=7 nf=1 ad=0.98 as=0.98 pd=7.28 ps=7.28
XM9_4 D9 G9 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=7 nf=1 ad=0.98 as=0.98 pd=7.28 ps=7.28
XM9_5 D9 G9 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=7 nf=1 ad=0.98 as=0.98 pd=7.28 ps=7.28
XM9_6 D9 G9 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=7 nf=1 ad=0.98 as=0.98 pd=7.28 ps=7.28
XM9_7 D9 G9 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=7 nf=1 ad=0.98 as=0.98 pd=7.28 ps=7.28
XM9_8 D9 G9 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=7 nf=1 ad=0.98 as=0.98 pd=7.28 ps=7.28
XM9_9 D9 G9 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=7 nf=1 ad=0.98 as=0.98 pd=7.28 ps=7.28
XM9_10 D9 G9 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=7 nf=1 ad=0.98 as=0.98 pd=7.28 ps=7.28
XM9_11 D9 G9 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=7 nf=1 ad=0.98 as=0.98 pd=7.28 ps=7.28
XM9_12 D9 G9 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=7 nf=1 ad=0.98 as=0.98 pd=7.28 ps=7.28
XM9_13 D9 G9 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=7 nf=1 ad=0.98 as=0.98 pd=7.28 ps=7.28
XM9_14 D9 G9 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=7 nf=1 ad=0.98 as=0.98 pd=7.28 ps=7.28
XM9_15 D9 G9 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=7 nf=1 ad=0.98 as=0.98 pd=7.28 ps=7.28
XM9_16 D9 G9 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=7 nf=1 ad=0.98 as=1.96 pd=7.28 ps=14.56
XM10_1 D10 G10 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=8 nf=1 ad=1.12 as=2.24 pd=8.28 ps=16.56
XM10_2 D10 G10 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=8 nf=1 ad=1.12 as=1.12 pd=8.28 ps=8.28
XM10_3 D10 G10 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=8 nf=1 ad=1.12 as=1.12 pd=8.28 ps=8.28
XM10_4 D10 G10 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=8 nf=1 ad=1.12 as=1.12 pd=8.28 ps=8.28
XM10_5 D10 G10 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=8 nf=1 ad=1.12 as=1.12 pd=8.28 ps=8.28
XM10_6 D10 G10 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=8 nf=1 ad=1.12 as=1.12 pd=8.28 ps=8.28
XM10_7 D10 G10 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=8 nf=1 ad=1.12 as=1.12 pd=8.28 ps=8.28
XM10_8 D10 G10 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=8 nf=1 ad=1.12 as=1.12 pd=8.28 ps=8.28
XM10_9 D10 G10 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=8 nf=1 ad=1.12 as=1.12 pd=8.28 ps=8.28
XM10_10 D10 G10 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=8 nf=1 ad=1.12 as=1.12 pd=8.28 ps=8.28
XM10_11 D10 G10 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=8 nf=1 ad=1.12 as=1.12 pd=8.28 ps=8.28
XM10_12 D10 G10 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=8 nf=1 ad=1.12 as=1.12 pd=8.28 ps=8.28
XM10_13 D10 G10 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=8 nf=1 ad=1.12 as=1.12 pd=8.28 ps=8.28
XM10_14 D10 G10 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=8 nf=1 ad=1.12 as=1.12 pd=8.28 ps=8.28
XM10_15 D10 G10 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=8 nf=1 ad=1.12 as=1.12 pd=8.28 ps=8.28
XM10_16 D10 G10 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=8 nf=1 ad=1.12 as=2.24 pd=8.28 ps=16.56
XM11_1 D11 G11 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=10 nf=1 ad=1.4 as=2.8 pd=10.28 ps=20.56
XM11_2 D11 G11 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=10 nf=1 ad=1.4 as=1.4 pd=10.28 ps=10.28
XM11_3 D11 G11 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=10 nf=1 ad=1.4 as=1.4 pd=10.28 ps=10.28
XM11_4 D11 G11 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=10 nf=1 ad=1.4 as=1.4 pd=10.28 ps=10.28
XM11_5 D11 G11 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=10 nf=1 ad=1.4 as=1.4 pd=10.28 ps=10.28
XM11_6 D11 G11 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=10 nf=1 ad=1.4 as=1.4 pd=10.28 ps=10.28
XM11_7 D11 G11 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=10 nf=1 ad=1.4 as=1.4 pd=10.28 ps=10.28
XM11_8 D11 G11 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=10 nf=1 ad=1.4 as=1.4 pd=10.28 ps=10.28
XM11_9 D11 G11 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=10 nf=1 ad=1.4 as=1.4 pd=10.28 ps=10.28
XM11_10 D11 G11 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=10 nf=1 ad=1.4 as=1.4 pd=10.28 ps=10.28
XM11_11 D11 G11 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=10 nf=1 ad=1.4 as=1.4 pd=10.28 ps=10.28
XM11_12 D11 G11 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=10 nf=1 ad=1.4 as=1.4 pd=10.28 ps=10.28
XM11_13 D11 G11 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=10 nf=1 ad=1.4 as=1.4 pd=10.28 ps=10.28
XM11_14 D11 G11 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=10 nf=1 ad=1.4 as=1.4 pd=10.28 ps=10.28
XM11_15 D11 G11 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=10 nf=1 ad=1.4 as=1.4 pd=10.28 ps=10.28
XM11_16 D11 G11 S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=10 nf=1 ad=1.4 as=2.8 pd=10.28 ps=20.56
.ends
