* liens_ringless_nnvt: 4 fingers of 0.42 um with a tap beside them, written by structures/liens_sweep.py
.subckt liens_ringless_nnvt G D S B
XM1 D G S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=0.42 nf=1 ad=0.0588 as=0.1176 pd=0.7 ps=1.4
XM2 D G S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=0.42 nf=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM3 D G S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=0.42 nf=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM4 D G S B sky130_fd_pr__nfet_03v3_nvt L=0.5 W=0.42 nf=1 ad=0.0588 as=0.1176 pd=0.7 ps=1.4
.ends
