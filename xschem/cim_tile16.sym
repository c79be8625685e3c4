v {xschem version=3.4.7 file_version=1.2
* written by xschem/cim_tile16.py
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -350 100 -350 {}
L 4 100 -350 100 350 {}
L 4 100 350 -100 350 {}
L 4 -100 350 -100 -350 {}
L 4 -120 -320 -100 -320 {}
L 4 -120 -300 -100 -300 {}
L 4 -120 -280 -100 -280 {}
L 4 -120 -260 -100 -260 {}
L 4 -120 -240 -100 -240 {}
L 4 -120 -220 -100 -220 {}
L 4 -120 -200 -100 -200 {}
L 4 -120 -180 -100 -180 {}
L 4 -120 -160 -100 -160 {}
L 4 -120 -140 -100 -140 {}
L 4 -120 -120 -100 -120 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 -120 100 -100 100 {}
L 4 -120 120 -100 120 {}
L 4 -120 140 -100 140 {}
L 4 -120 160 -100 160 {}
L 4 -120 180 -100 180 {}
L 4 -120 200 -100 200 {}
L 4 -120 220 -100 220 {}
L 4 -120 240 -100 240 {}
L 4 -120 260 -100 260 {}
L 4 -120 280 -100 280 {}
L 4 -120 300 -100 300 {}
L 4 -120 320 -100 320 {}
L 4 120 -20 100 -20 {}
L 4 120 0 100 0 {}
L 4 120 20 100 20 {}
L 4 0 -370 0 -350 {}
L 4 0 370 0 350 {}
B 5 -122.5 -322.5 -117.5 -317.5 {name=X0 dir=in}
B 5 -122.5 -302.5 -117.5 -297.5 {name=X1 dir=in}
B 5 -122.5 -282.5 -117.5 -277.5 {name=X2 dir=in}
B 5 -122.5 -262.5 -117.5 -257.5 {name=X3 dir=in}
B 5 -122.5 -242.5 -117.5 -237.5 {name=X4 dir=in}
B 5 -122.5 -222.5 -117.5 -217.5 {name=X5 dir=in}
B 5 -122.5 -202.5 -117.5 -197.5 {name=X6 dir=in}
B 5 -122.5 -182.5 -117.5 -177.5 {name=X7 dir=in}
B 5 -122.5 -162.5 -117.5 -157.5 {name=X8 dir=in}
B 5 -122.5 -142.5 -117.5 -137.5 {name=X9 dir=in}
B 5 -122.5 -122.5 -117.5 -117.5 {name=X10 dir=in}
B 5 -122.5 -102.5 -117.5 -97.5 {name=X11 dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=X12 dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=X13 dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=X14 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=X15 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=WWL0 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=WWL1 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=WWL2 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=WWL3 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=WWL4 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=WWL5 dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=WWL6 dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=WWL7 dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=WWL8 dir=in}
B 5 -122.5 177.5 -117.5 182.5 {name=WWL9 dir=in}
B 5 -122.5 197.5 -117.5 202.5 {name=WWL10 dir=in}
B 5 -122.5 217.5 -117.5 222.5 {name=WWL11 dir=in}
B 5 -122.5 237.5 -117.5 242.5 {name=WWL12 dir=in}
B 5 -122.5 257.5 -117.5 262.5 {name=WWL13 dir=in}
B 5 -122.5 277.5 -117.5 282.5 {name=WWL14 dir=in}
B 5 -122.5 297.5 -117.5 302.5 {name=WWL15 dir=in}
B 5 -122.5 317.5 -117.5 322.5 {name=EVAL dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=WBL dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=WBLB dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=RBL dir=inout}
B 5 -2.5 -372.5 2.5 -367.5 {name=VDD dir=inout}
B 5 -2.5 367.5 2.5 372.5 {name=VSS dir=inout}
T {X0} -95 -326 0 0 0.2 0.2 {}
T {X1} -95 -306 0 0 0.2 0.2 {}
T {X2} -95 -286 0 0 0.2 0.2 {}
T {X3} -95 -266 0 0 0.2 0.2 {}
T {X4} -95 -246 0 0 0.2 0.2 {}
T {X5} -95 -226 0 0 0.2 0.2 {}
T {X6} -95 -206 0 0 0.2 0.2 {}
T {X7} -95 -186 0 0 0.2 0.2 {}
T {X8} -95 -166 0 0 0.2 0.2 {}
T {X9} -95 -146 0 0 0.2 0.2 {}
T {X10} -95 -126 0 0 0.2 0.2 {}
T {X11} -95 -106 0 0 0.2 0.2 {}
T {X12} -95 -86 0 0 0.2 0.2 {}
T {X13} -95 -66 0 0 0.2 0.2 {}
T {X14} -95 -46 0 0 0.2 0.2 {}
T {X15} -95 -26 0 0 0.2 0.2 {}
T {WWL0} -95 -6 0 0 0.2 0.2 {}
T {WWL1} -95 14 0 0 0.2 0.2 {}
T {WWL2} -95 34 0 0 0.2 0.2 {}
T {WWL3} -95 54 0 0 0.2 0.2 {}
T {WWL4} -95 74 0 0 0.2 0.2 {}
T {WWL5} -95 94 0 0 0.2 0.2 {}
T {WWL6} -95 114 0 0 0.2 0.2 {}
T {WWL7} -95 134 0 0 0.2 0.2 {}
T {WWL8} -95 154 0 0 0.2 0.2 {}
T {WWL9} -95 174 0 0 0.2 0.2 {}
T {WWL10} -95 194 0 0 0.2 0.2 {}
T {WWL11} -95 214 0 0 0.2 0.2 {}
T {WWL12} -95 234 0 0 0.2 0.2 {}
T {WWL13} -95 254 0 0 0.2 0.2 {}
T {WWL14} -95 274 0 0 0.2 0.2 {}
T {WWL15} -95 294 0 0 0.2 0.2 {}
T {EVAL} -95 314 0 0 0.2 0.2 {}
T {WBL} 95 -26 0 1 0.2 0.2 {}
T {WBLB} 95 -6 0 1 0.2 0.2 {}
T {RBL} 95 14 0 1 0.2 0.2 {}
T {VDD} 0 -346 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 334 0 0 0.2 0.2 {hcenter=true}
T {@name} -100 -370 0 0 0.25 0.25 {}
T {@symname} -100 354 0 0 0.2 0.2 {}
