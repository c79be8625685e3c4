v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 440 -540 720 -540 {lab=VDD}
N 480 -540 480 -510 {lab=VDD}
N 720 -540 720 -510 {lab=VDD}
N 100 -260 1320 -260 {lab=VSS}
N 480 -290 480 -260 {lab=VSS}
N 720 -290 720 -260 {lab=VSS}
N 480 -450 480 -350 {lab=Q}
N 720 -450 720 -350 {lab=QB}
N 520 -480 520 -320 {lab=QB}
N 680 -480 680 -320 {lab=Q}
N 270 -420 480 -420 {lab=Q}
N 480 -420 680 -420 {lab=Q}
N 720 -380 520 -380 {lab=QB}
N 720 -420 930 -420 {lab=QB}
N 360 -480 480 -480 {lab=VDD}
N 360 -320 480 -320 {lab=VSS}
N 720 -480 840 -480 {lab=VDD}
N 720 -320 840 -320 {lab=VSS}
N 100 -420 210 -420 {lab=WBL}
N 990 -420 1100 -420 {lab=WBLB}
N 100 -620 960 -620 {lab=WWL}
N 240 -620 240 -460 {lab=WWL}
N 960 -620 960 -460 {lab=WWL}
N 240 -420 240 -260 {lab=VSS}
N 960 -420 960 -260 {lab=VSS}
N 1320 -560 1440 -560 {lab=RBL}
N 1320 -560 1320 -490 {lab=RBL}
N 1320 -430 1320 -370 {lab=RN}
N 1200 -460 1280 -460 {lab=Q}
N 1200 -340 1280 -340 {lab=RWL}
N 1320 -460 1440 -460 {lab=VSS}
N 1320 -340 1440 -340 {lab=VSS}
N 1320 -310 1320 -260 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -480 0 1 {name=MPL
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 -320 0 1 {name=MNL
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 700 -480 0 0 {name=MPR
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 -320 0 0 {name=MNR
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 240 -440 3 1 {name=MAL
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 960 -440 1 0 {name=MAR
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -460 0 0 {name=MRU
W=0.42
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -340 0 0 {name=MRL
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/iopin.sym} 100 -420 0 1 {name=p1 lab=WBL}
C {devices/iopin.sym} 1100 -420 0 0 {name=p2 lab=WBLB}
C {devices/iopin.sym} 1440 -560 0 0 {name=p3 lab=RBL}
C {devices/ipin.sym} 100 -620 0 0 {name=p4 lab=WWL}
C {devices/ipin.sym} 1200 -340 0 0 {name=p5 lab=RWL}
C {devices/iopin.sym} 440 -540 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} 100 -260 0 1 {name=p7 lab=VSS}
C {devices/lab_pin.sym} 360 -480 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 360 -320 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 840 -480 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 840 -320 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 1200 -460 0 0 {name=l7 lab=Q}
C {devices/lab_pin.sym} 1440 -460 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 1440 -340 0 1 {name=l9 lab=VSS}
C {devices/lab_wire.sym} 400 -420 0 0 {name=l11 lab=Q}
C {devices/lab_wire.sym} 840 -420 0 0 {name=l12 lab=QB}
C {devices/lab_wire.sym} 1320 -400 0 0 {name=l13 lab=RN}
