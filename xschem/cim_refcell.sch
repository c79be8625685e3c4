v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 -560 320 -490 {lab=RBL}
N 320 -560 440 -560 {lab=RBL}
N 320 -430 320 -370 {lab=RN}
N 160 -460 280 -460 {lab=VDD}
N 160 -340 280 -340 {lab=RWL}
N 320 -310 320 -260 {lab=VSS}
N 160 -260 320 -260 {lab=VSS}
N 320 -460 440 -460 {lab=VSS}
N 320 -340 440 -340 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -460 0 0 {name=MRU
W=0.42
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 -340 0 0 {name=MRL
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/iopin.sym} 440 -560 0 0 {name=p1 lab=RBL}
C {devices/ipin.sym} 160 -340 0 0 {name=p2 lab=RWL}
C {devices/iopin.sym} 160 -460 0 1 {name=p3 lab=VDD}
C {devices/iopin.sym} 160 -260 0 1 {name=p4 lab=VSS}
C {devices/lab_pin.sym} 440 -460 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 440 -340 0 1 {name=l2 lab=VSS}
C {devices/lab_wire.sym} 320 -400 0 0 {name=l3 lab=RN}
