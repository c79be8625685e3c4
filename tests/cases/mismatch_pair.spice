.subckt mismatch_pair da db g s b
XMA da g s b sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XMB db g s b sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
.ends
