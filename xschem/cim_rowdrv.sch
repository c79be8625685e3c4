v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 160 -560 1040 -560 {lab=VDD}
N 320 -560 320 -530 {lab=VDD}
N 720 -560 720 -530 {lab=VDD}
N 1040 -560 1040 -530 {lab=VDD}
N 160 -220 1040 -220 {lab=VSS}
N 720 -250 720 -220 {lab=VSS}
N 1040 -310 1040 -220 {lab=VSS}
N 160 -500 280 -500 {lab=X}
N 580 -500 680 -500 {lab=EVAL}
N 160 -380 680 -380 {lab=EVAL}
N 580 -280 680 -280 {lab=X}
N 320 -470 320 -440 {lab=XEB}
N 320 -440 720 -440 {lab=XEB}
N 720 -470 720 -410 {lab=XEB}
N 720 -440 1000 -440 {lab=XEB}
N 720 -350 720 -310 {lab=MID}
N 1000 -500 1000 -340 {lab=XEB}
N 1040 -470 1040 -370 {lab=RWL}
N 1040 -420 1200 -420 {lab=RWL}
N 320 -500 440 -500 {lab=VDD}
N 720 -500 840 -500 {lab=VDD}
N 720 -380 840 -380 {lab=VSS}
N 720 -280 840 -280 {lab=VSS}
N 1040 -500 1160 -500 {lab=VDD}
N 1040 -340 1160 -340 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=MPX
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=MPE
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 -380 0 0 {name=MNE
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 -280 0 0 {name=MNX
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -500 0 0 {name=MPO
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -340 0 0 {name=MNO
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/ipin.sym} 160 -500 0 0 {name=p1 lab=X}
C {devices/ipin.sym} 160 -380 0 0 {name=p2 lab=EVAL}
C {devices/opin.sym} 1200 -420 0 0 {name=p3 lab=RWL}
C {devices/iopin.sym} 160 -560 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} 160 -220 0 1 {name=p5 lab=VSS}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l1 lab=EVAL}
C {devices/lab_pin.sym} 580 -280 0 0 {name=l2 lab=X}
C {devices/lab_pin.sym} 440 -500 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 840 -500 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 840 -380 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 840 -280 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 1160 -500 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 1160 -340 0 1 {name=l8 lab=VSS}
C {devices/lab_wire.sym} 880 -440 0 0 {name=l9 lab=XEB}
C {devices/lab_wire.sym} 720 -330 0 0 {name=l10 lab=MID}
