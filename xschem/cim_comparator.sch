v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 160 -880 1800 -880 {lab=VDD}
N 220 -880 220 -850 {lab=VDD}
N 400 -880 400 -850 {lab=VDD}
N 800 -880 800 -850 {lab=VDD}
N 980 -880 980 -850 {lab=VDD}
N 1280 -880 1280 -850 {lab=VDD}
N 1440 -880 1440 -850 {lab=VDD}
N 1640 -880 1640 -850 {lab=VDD}
N 1800 -880 1800 -850 {lab=VDD}
N 160 -340 1640 -340 {lab=VSS}
N 600 -370 600 -340 {lab=VSS}
N 1280 -550 1280 -340 {lab=VSS}
N 1640 -550 1640 -340 {lab=VSS}
N 220 -790 220 -760 {lab=OP}
N 220 -760 400 -760 {lab=OP}
N 400 -790 400 -760 {lab=OP}
N 400 -760 400 -700 {lab=OP}
N 980 -790 980 -760 {lab=ON}
N 800 -760 980 -760 {lab=ON}
N 800 -790 800 -760 {lab=ON}
N 800 -760 800 -700 {lab=ON}
N 220 -630 220 -600 {lab=XP}
N 220 -600 400 -600 {lab=XP}
N 400 -640 400 -600 {lab=XP}
N 400 -600 400 -550 {lab=XP}
N 980 -630 980 -600 {lab=XN}
N 800 -600 980 -600 {lab=XN}
N 800 -640 800 -600 {lab=XN}
N 800 -600 800 -550 {lab=XN}
N 400 -490 400 -460 {lab=TAIL}
N 800 -490 800 -460 {lab=TAIL}
N 400 -460 600 -460 {lab=TAIL}
N 600 -460 800 -460 {lab=TAIL}
N 600 -460 600 -430 {lab=TAIL}
N 160 -520 360 -520 {lab=INP}
N 840 -520 1040 -520 {lab=INN}
N 160 -400 560 -400 {lab=CLK}
N 220 -690 220 -710 {lab=VDD}
N 980 -690 980 -710 {lab=VDD}
N 140 -820 180 -820 {lab=CLK}
N 1020 -820 1060 -820 {lab=CLK}
N 140 -660 180 -660 {lab=CLK}
N 1020 -660 1060 -660 {lab=CLK}
N 320 -820 360 -820 {lab=ON}
N 320 -670 360 -670 {lab=ON}
N 840 -820 880 -820 {lab=OP}
N 840 -670 880 -670 {lab=OP}
N 220 -820 260 -820 {lab=VDD}
N 400 -820 440 -820 {lab=VDD}
N 760 -820 800 -820 {lab=VDD}
N 940 -820 980 -820 {lab=VDD}
N 220 -660 260 -660 {lab=VDD}
N 940 -660 980 -660 {lab=VDD}
N 400 -670 440 -670 {lab=VSS}
N 760 -670 800 -670 {lab=VSS}
N 400 -520 440 -520 {lab=VSS}
N 760 -520 800 -520 {lab=VSS}
N 600 -400 640 -400 {lab=VSS}
N 1280 -790 1280 -760 {lab=DOUT}
N 1440 -790 1440 -760 {lab=DOUT}
N 1280 -760 1440 -760 {lab=DOUT}
N 1440 -760 1520 -760 {lab=DOUT}
N 1280 -760 1280 -700 {lab=DOUT}
N 1280 -640 1280 -610 {lab=SA}
N 1640 -790 1640 -760 {lab=DOUTB}
N 1800 -790 1800 -760 {lab=DOUTB}
N 1640 -760 1800 -760 {lab=DOUTB}
N 1640 -760 1640 -700 {lab=DOUTB}
N 1640 -640 1640 -610 {lab=SB}
N 1200 -820 1240 -820 {lab=ON}
N 1360 -820 1400 -820 {lab=DOUTB}
N 1200 -670 1240 -670 {lab=DOUTB}
N 1200 -580 1240 -580 {lab=ON}
N 1560 -820 1600 -820 {lab=OP}
N 1720 -820 1760 -820 {lab=DOUT}
N 1560 -670 1600 -670 {lab=DOUT}
N 1560 -580 1600 -580 {lab=OP}
N 1280 -820 1320 -820 {lab=VDD}
N 1440 -820 1480 -820 {lab=VDD}
N 1640 -820 1680 -820 {lab=VDD}
N 1800 -820 1840 -820 {lab=VDD}
N 1280 -670 1320 -670 {lab=VSS}
N 1280 -580 1320 -580 {lab=VSS}
N 1640 -670 1680 -670 {lab=VSS}
N 1640 -580 1680 -580 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 -400 0 0 {name=MT
W=3
L=0.15
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -520 0 0 {name=MIP
W=16
L=1
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -520 0 1 {name=MIN
W=16
L=1
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -670 0 0 {name=MNP
W=16
L=0.15
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -670 0 1 {name=MNN
W=16
L=0.15
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 380 -820 0 0 {name=MPP
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 820 -820 0 1 {name=MPN
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 -820 0 0 {name=MRP
W=24
L=0.15
nf=6
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -820 0 1 {name=MRN
W=24
L=0.15
nf=6
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 -660 0 0 {name=MRXP
W=8
L=0.15
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -660 0 1 {name=MRXN
W=8
L=0.15
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -820 0 0 {name=MSA1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -820 0 0 {name=MSA2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -670 0 0 {name=MSA3
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -580 0 0 {name=MSA4
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -820 0 0 {name=MSB1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -820 0 0 {name=MSB2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -670 0 0 {name=MSB3
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -580 0 0 {name=MSB4
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/ipin.sym} 160 -520 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 1040 -520 0 1 {name=p2 lab=INN}
C {devices/ipin.sym} 160 -400 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} 1520 -760 0 0 {name=p4 lab=DOUT}
C {devices/iopin.sym} 160 -880 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} 160 -340 0 1 {name=p6 lab=VSS}
C {devices/lab_pin.sym} 140 -820 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} 1060 -820 0 1 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 140 -660 0 0 {name=l3 lab=CLK}
C {devices/lab_pin.sym} 1060 -660 0 1 {name=l4 lab=CLK}
C {devices/lab_pin.sym} 320 -820 0 0 {name=l5 lab=ON}
C {devices/lab_pin.sym} 320 -670 0 0 {name=l6 lab=ON}
C {devices/lab_pin.sym} 880 -820 0 1 {name=l7 lab=OP}
C {devices/lab_pin.sym} 880 -670 0 1 {name=l8 lab=OP}
C {devices/lab_pin.sym} 220 -710 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 980 -710 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 260 -820 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 440 -820 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 760 -820 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 940 -820 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 260 -660 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 940 -660 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 440 -670 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 760 -670 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 440 -520 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 760 -520 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 640 -400 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 1200 -820 0 0 {name=l22 lab=ON}
C {devices/lab_pin.sym} 1360 -820 0 0 {name=l23 lab=DOUTB}
C {devices/lab_pin.sym} 1200 -670 0 0 {name=l24 lab=DOUTB}
C {devices/lab_pin.sym} 1200 -580 0 0 {name=l25 lab=ON}
C {devices/lab_pin.sym} 1560 -820 0 0 {name=l26 lab=OP}
C {devices/lab_pin.sym} 1720 -820 0 0 {name=l27 lab=DOUT}
C {devices/lab_pin.sym} 1560 -670 0 0 {name=l28 lab=DOUT}
C {devices/lab_pin.sym} 1560 -580 0 0 {name=l29 lab=OP}
C {devices/lab_pin.sym} 1320 -820 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 1480 -820 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1680 -820 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 1840 -820 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1320 -670 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1320 -580 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1680 -670 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 1680 -580 0 1 {name=l37 lab=VSS}
C {devices/lab_wire.sym} 310 -760 0 0 {name=l38 lab=OP}
C {devices/lab_wire.sym} 890 -760 0 0 {name=l39 lab=ON}
C {devices/lab_wire.sym} 310 -600 0 0 {name=l40 lab=XP}
C {devices/lab_wire.sym} 890 -600 0 0 {name=l41 lab=XN}
C {devices/lab_wire.sym} 500 -460 0 0 {name=l42 lab=TAIL}
C {devices/lab_wire.sym} 1280 -625 0 0 {name=l43 lab=SA}
C {devices/lab_wire.sym} 1720 -760 0 0 {name=l44 lab=DOUTB}
C {devices/lab_wire.sym} 1640 -625 0 0 {name=l45 lab=SB}
