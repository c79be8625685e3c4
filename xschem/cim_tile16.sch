v {xschem version=3.4.7 file_version=1.2
* written by xschem/cim_tile16.py
}
G {}
K {}
V {}
S {}
E {}
T {written by xschem/cim_tile16.py} -400 -240 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=X0}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=X1}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=X2}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=X3}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=X4}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=X5}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=X6}
C {devices/ipin.sym} -200 280 0 0 {name=p8 lab=X7}
C {devices/ipin.sym} -200 320 0 0 {name=p9 lab=X8}
C {devices/ipin.sym} -200 360 0 0 {name=p10 lab=X9}
C {devices/ipin.sym} -200 400 0 0 {name=p11 lab=X10}
C {devices/ipin.sym} -200 440 0 0 {name=p12 lab=X11}
C {devices/ipin.sym} -200 480 0 0 {name=p13 lab=X12}
C {devices/ipin.sym} -200 520 0 0 {name=p14 lab=X13}
C {devices/ipin.sym} -200 560 0 0 {name=p15 lab=X14}
C {devices/ipin.sym} -200 600 0 0 {name=p16 lab=X15}
C {devices/ipin.sym} -200 640 0 0 {name=p17 lab=WWL0}
C {devices/ipin.sym} -200 680 0 0 {name=p18 lab=WWL1}
C {devices/ipin.sym} -200 720 0 0 {name=p19 lab=WWL2}
C {devices/ipin.sym} -200 760 0 0 {name=p20 lab=WWL3}
C {devices/ipin.sym} -200 800 0 0 {name=p21 lab=WWL4}
C {devices/ipin.sym} -200 840 0 0 {name=p22 lab=WWL5}
C {devices/ipin.sym} -200 880 0 0 {name=p23 lab=WWL6}
C {devices/ipin.sym} -200 920 0 0 {name=p24 lab=WWL7}
C {devices/ipin.sym} -200 960 0 0 {name=p25 lab=WWL8}
C {devices/ipin.sym} -200 1000 0 0 {name=p26 lab=WWL9}
C {devices/ipin.sym} -200 1040 0 0 {name=p27 lab=WWL10}
C {devices/ipin.sym} -200 1080 0 0 {name=p28 lab=WWL11}
C {devices/ipin.sym} -200 1120 0 0 {name=p29 lab=WWL12}
C {devices/ipin.sym} -200 1160 0 0 {name=p30 lab=WWL13}
C {devices/ipin.sym} -200 1200 0 0 {name=p31 lab=WWL14}
C {devices/ipin.sym} -200 1240 0 0 {name=p32 lab=WWL15}
C {devices/ipin.sym} -200 1280 0 0 {name=p33 lab=EVAL}
C {devices/iopin.sym} -240 1320 0 0 {name=p34 lab=WBL}
C {devices/iopin.sym} -240 1360 0 0 {name=p35 lab=WBLB}
C {devices/iopin.sym} -240 1400 0 0 {name=p36 lab=RBL}
C {devices/iopin.sym} -240 1440 0 0 {name=p37 lab=VDD}
C {devices/iopin.sym} -240 1480 0 0 {name=p38 lab=VSS}
C {cim_rowdrv.sym} 400 0 0 0 {name=XD0}
C {cim_bitcell.sym} 800 0 0 0 {name=XC0}
N 320 -20 280 -20 {lab=X0}
C {devices/lab_pin.sym} 280 -20 0 0 {name=l1 lab=X0}
N 320 20 280 20 {lab=EVAL}
C {devices/lab_pin.sym} 280 20 0 0 {name=l2 lab=EVAL}
N 400 -60 400 -80 {lab=VDD}
C {devices/lab_pin.sym} 400 -80 0 0 {name=l3 lab=VDD}
N 400 60 400 100 {lab=VSS}
C {devices/lab_pin.sym} 400 100 0 0 {name=l4 lab=VSS}
N 480 20 720 20 {lab=RWL0}
C {devices/lab_wire.sym} 600 20 0 0 {name=l5 lab=RWL0}
N 720 -20 680 -20 {lab=WWL0}
C {devices/lab_pin.sym} 680 -20 0 0 {name=l6 lab=WWL0}
N 880 -40 920 -40 {lab=WBL}
C {devices/lab_pin.sym} 920 -40 0 1 {name=l7 lab=WBL}
N 880 0 920 0 {lab=WBLB}
C {devices/lab_pin.sym} 920 0 0 1 {name=l8 lab=WBLB}
N 880 40 920 40 {lab=RBL}
C {devices/lab_pin.sym} 920 40 0 1 {name=l9 lab=RBL}
N 800 -80 800 -100 {lab=VDD}
C {devices/lab_pin.sym} 800 -100 0 0 {name=l10 lab=VDD}
N 800 80 800 120 {lab=VSS}
C {devices/lab_pin.sym} 800 120 0 0 {name=l11 lab=VSS}
C {cim_rowdrv.sym} 400 300 0 0 {name=XD1}
C {cim_bitcell.sym} 800 300 0 0 {name=XC1}
N 320 280 280 280 {lab=X1}
C {devices/lab_pin.sym} 280 280 0 0 {name=l12 lab=X1}
N 320 320 280 320 {lab=EVAL}
C {devices/lab_pin.sym} 280 320 0 0 {name=l13 lab=EVAL}
N 400 240 400 220 {lab=VDD}
C {devices/lab_pin.sym} 400 220 0 0 {name=l14 lab=VDD}
N 400 360 400 400 {lab=VSS}
C {devices/lab_pin.sym} 400 400 0 0 {name=l15 lab=VSS}
N 480 320 720 320 {lab=RWL1}
C {devices/lab_wire.sym} 600 320 0 0 {name=l16 lab=RWL1}
N 720 280 680 280 {lab=WWL1}
C {devices/lab_pin.sym} 680 280 0 0 {name=l17 lab=WWL1}
N 880 260 920 260 {lab=WBL}
C {devices/lab_pin.sym} 920 260 0 1 {name=l18 lab=WBL}
N 880 300 920 300 {lab=WBLB}
C {devices/lab_pin.sym} 920 300 0 1 {name=l19 lab=WBLB}
N 880 340 920 340 {lab=RBL}
C {devices/lab_pin.sym} 920 340 0 1 {name=l20 lab=RBL}
N 800 220 800 200 {lab=VDD}
C {devices/lab_pin.sym} 800 200 0 0 {name=l21 lab=VDD}
N 800 380 800 420 {lab=VSS}
C {devices/lab_pin.sym} 800 420 0 0 {name=l22 lab=VSS}
C {cim_rowdrv.sym} 400 600 0 0 {name=XD2}
C {cim_bitcell.sym} 800 600 0 0 {name=XC2}
N 320 580 280 580 {lab=X2}
C {devices/lab_pin.sym} 280 580 0 0 {name=l23 lab=X2}
N 320 620 280 620 {lab=EVAL}
C {devices/lab_pin.sym} 280 620 0 0 {name=l24 lab=EVAL}
N 400 540 400 520 {lab=VDD}
C {devices/lab_pin.sym} 400 520 0 0 {name=l25 lab=VDD}
N 400 660 400 700 {lab=VSS}
C {devices/lab_pin.sym} 400 700 0 0 {name=l26 lab=VSS}
N 480 620 720 620 {lab=RWL2}
C {devices/lab_wire.sym} 600 620 0 0 {name=l27 lab=RWL2}
N 720 580 680 580 {lab=WWL2}
C {devices/lab_pin.sym} 680 580 0 0 {name=l28 lab=WWL2}
N 880 560 920 560 {lab=WBL}
C {devices/lab_pin.sym} 920 560 0 1 {name=l29 lab=WBL}
N 880 600 920 600 {lab=WBLB}
C {devices/lab_pin.sym} 920 600 0 1 {name=l30 lab=WBLB}
N 880 640 920 640 {lab=RBL}
C {devices/lab_pin.sym} 920 640 0 1 {name=l31 lab=RBL}
N 800 520 800 500 {lab=VDD}
C {devices/lab_pin.sym} 800 500 0 0 {name=l32 lab=VDD}
N 800 680 800 720 {lab=VSS}
C {devices/lab_pin.sym} 800 720 0 0 {name=l33 lab=VSS}
C {cim_rowdrv.sym} 400 900 0 0 {name=XD3}
C {cim_bitcell.sym} 800 900 0 0 {name=XC3}
N 320 880 280 880 {lab=X3}
C {devices/lab_pin.sym} 280 880 0 0 {name=l34 lab=X3}
N 320 920 280 920 {lab=EVAL}
C {devices/lab_pin.sym} 280 920 0 0 {name=l35 lab=EVAL}
N 400 840 400 820 {lab=VDD}
C {devices/lab_pin.sym} 400 820 0 0 {name=l36 lab=VDD}
N 400 960 400 1000 {lab=VSS}
C {devices/lab_pin.sym} 400 1000 0 0 {name=l37 lab=VSS}
N 480 920 720 920 {lab=RWL3}
C {devices/lab_wire.sym} 600 920 0 0 {name=l38 lab=RWL3}
N 720 880 680 880 {lab=WWL3}
C {devices/lab_pin.sym} 680 880 0 0 {name=l39 lab=WWL3}
N 880 860 920 860 {lab=WBL}
C {devices/lab_pin.sym} 920 860 0 1 {name=l40 lab=WBL}
N 880 900 920 900 {lab=WBLB}
C {devices/lab_pin.sym} 920 900 0 1 {name=l41 lab=WBLB}
N 880 940 920 940 {lab=RBL}
C {devices/lab_pin.sym} 920 940 0 1 {name=l42 lab=RBL}
N 800 820 800 800 {lab=VDD}
C {devices/lab_pin.sym} 800 800 0 0 {name=l43 lab=VDD}
N 800 980 800 1020 {lab=VSS}
C {devices/lab_pin.sym} 800 1020 0 0 {name=l44 lab=VSS}
C {cim_rowdrv.sym} 400 1200 0 0 {name=XD4}
C {cim_bitcell.sym} 800 1200 0 0 {name=XC4}
N 320 1180 280 1180 {lab=X4}
C {devices/lab_pin.sym} 280 1180 0 0 {name=l45 lab=X4}
N 320 1220 280 1220 {lab=EVAL}
C {devices/lab_pin.sym} 280 1220 0 0 {name=l46 lab=EVAL}
N 400 1140 400 1120 {lab=VDD}
C {devices/lab_pin.sym} 400 1120 0 0 {name=l47 lab=VDD}
N 400 1260 400 1300 {lab=VSS}
C {devices/lab_pin.sym} 400 1300 0 0 {name=l48 lab=VSS}
N 480 1220 720 1220 {lab=RWL4}
C {devices/lab_wire.sym} 600 1220 0 0 {name=l49 lab=RWL4}
N 720 1180 680 1180 {lab=WWL4}
C {devices/lab_pin.sym} 680 1180 0 0 {name=l50 lab=WWL4}
N 880 1160 920 1160 {lab=WBL}
C {devices/lab_pin.sym} 920 1160 0 1 {name=l51 lab=WBL}
N 880 1200 920 1200 {lab=WBLB}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l52 lab=WBLB}
N 880 1240 920 1240 {lab=RBL}
C {devices/lab_pin.sym} 920 1240 0 1 {name=l53 lab=RBL}
N 800 1120 800 1100 {lab=VDD}
C {devices/lab_pin.sym} 800 1100 0 0 {name=l54 lab=VDD}
N 800 1280 800 1320 {lab=VSS}
C {devices/lab_pin.sym} 800 1320 0 0 {name=l55 lab=VSS}
C {cim_rowdrv.sym} 400 1500 0 0 {name=XD5}
C {cim_bitcell.sym} 800 1500 0 0 {name=XC5}
N 320 1480 280 1480 {lab=X5}
C {devices/lab_pin.sym} 280 1480 0 0 {name=l56 lab=X5}
N 320 1520 280 1520 {lab=EVAL}
C {devices/lab_pin.sym} 280 1520 0 0 {name=l57 lab=EVAL}
N 400 1440 400 1420 {lab=VDD}
C {devices/lab_pin.sym} 400 1420 0 0 {name=l58 lab=VDD}
N 400 1560 400 1600 {lab=VSS}
C {devices/lab_pin.sym} 400 1600 0 0 {name=l59 lab=VSS}
N 480 1520 720 1520 {lab=RWL5}
C {devices/lab_wire.sym} 600 1520 0 0 {name=l60 lab=RWL5}
N 720 1480 680 1480 {lab=WWL5}
C {devices/lab_pin.sym} 680 1480 0 0 {name=l61 lab=WWL5}
N 880 1460 920 1460 {lab=WBL}
C {devices/lab_pin.sym} 920 1460 0 1 {name=l62 lab=WBL}
N 880 1500 920 1500 {lab=WBLB}
C {devices/lab_pin.sym} 920 1500 0 1 {name=l63 lab=WBLB}
N 880 1540 920 1540 {lab=RBL}
C {devices/lab_pin.sym} 920 1540 0 1 {name=l64 lab=RBL}
N 800 1420 800 1400 {lab=VDD}
C {devices/lab_pin.sym} 800 1400 0 0 {name=l65 lab=VDD}
N 800 1580 800 1620 {lab=VSS}
C {devices/lab_pin.sym} 800 1620 0 0 {name=l66 lab=VSS}
C {cim_rowdrv.sym} 400 1800 0 0 {name=XD6}
C {cim_bitcell.sym} 800 1800 0 0 {name=XC6}
N 320 1780 280 1780 {lab=X6}
C {devices/lab_pin.sym} 280 1780 0 0 {name=l67 lab=X6}
N 320 1820 280 1820 {lab=EVAL}
C {devices/lab_pin.sym} 280 1820 0 0 {name=l68 lab=EVAL}
N 400 1740 400 1720 {lab=VDD}
C {devices/lab_pin.sym} 400 1720 0 0 {name=l69 lab=VDD}
N 400 1860 400 1900 {lab=VSS}
C {devices/lab_pin.sym} 400 1900 0 0 {name=l70 lab=VSS}
N 480 1820 720 1820 {lab=RWL6}
C {devices/lab_wire.sym} 600 1820 0 0 {name=l71 lab=RWL6}
N 720 1780 680 1780 {lab=WWL6}
C {devices/lab_pin.sym} 680 1780 0 0 {name=l72 lab=WWL6}
N 880 1760 920 1760 {lab=WBL}
C {devices/lab_pin.sym} 920 1760 0 1 {name=l73 lab=WBL}
N 880 1800 920 1800 {lab=WBLB}
C {devices/lab_pin.sym} 920 1800 0 1 {name=l74 lab=WBLB}
N 880 1840 920 1840 {lab=RBL}
C {devices/lab_pin.sym} 920 1840 0 1 {name=l75 lab=RBL}
N 800 1720 800 1700 {lab=VDD}
C {devices/lab_pin.sym} 800 1700 0 0 {name=l76 lab=VDD}
N 800 1880 800 1920 {lab=VSS}
C {devices/lab_pin.sym} 800 1920 0 0 {name=l77 lab=VSS}
C {cim_rowdrv.sym} 400 2100 0 0 {name=XD7}
C {cim_bitcell.sym} 800 2100 0 0 {name=XC7}
N 320 2080 280 2080 {lab=X7}
C {devices/lab_pin.sym} 280 2080 0 0 {name=l78 lab=X7}
N 320 2120 280 2120 {lab=EVAL}
C {devices/lab_pin.sym} 280 2120 0 0 {name=l79 lab=EVAL}
N 400 2040 400 2020 {lab=VDD}
C {devices/lab_pin.sym} 400 2020 0 0 {name=l80 lab=VDD}
N 400 2160 400 2200 {lab=VSS}
C {devices/lab_pin.sym} 400 2200 0 0 {name=l81 lab=VSS}
N 480 2120 720 2120 {lab=RWL7}
C {devices/lab_wire.sym} 600 2120 0 0 {name=l82 lab=RWL7}
N 720 2080 680 2080 {lab=WWL7}
C {devices/lab_pin.sym} 680 2080 0 0 {name=l83 lab=WWL7}
N 880 2060 920 2060 {lab=WBL}
C {devices/lab_pin.sym} 920 2060 0 1 {name=l84 lab=WBL}
N 880 2100 920 2100 {lab=WBLB}
C {devices/lab_pin.sym} 920 2100 0 1 {name=l85 lab=WBLB}
N 880 2140 920 2140 {lab=RBL}
C {devices/lab_pin.sym} 920 2140 0 1 {name=l86 lab=RBL}
N 800 2020 800 2000 {lab=VDD}
C {devices/lab_pin.sym} 800 2000 0 0 {name=l87 lab=VDD}
N 800 2180 800 2220 {lab=VSS}
C {devices/lab_pin.sym} 800 2220 0 0 {name=l88 lab=VSS}
C {cim_rowdrv.sym} 400 2400 0 0 {name=XD8}
C {cim_bitcell.sym} 800 2400 0 0 {name=XC8}
N 320 2380 280 2380 {lab=X8}
C {devices/lab_pin.sym} 280 2380 0 0 {name=l89 lab=X8}
N 320 2420 280 2420 {lab=EVAL}
C {devices/lab_pin.sym} 280 2420 0 0 {name=l90 lab=EVAL}
N 400 2340 400 2320 {lab=VDD}
C {devices/lab_pin.sym} 400 2320 0 0 {name=l91 lab=VDD}
N 400 2460 400 2500 {lab=VSS}
C {devices/lab_pin.sym} 400 2500 0 0 {name=l92 lab=VSS}
N 480 2420 720 2420 {lab=RWL8}
C {devices/lab_wire.sym} 600 2420 0 0 {name=l93 lab=RWL8}
N 720 2380 680 2380 {lab=WWL8}
C {devices/lab_pin.sym} 680 2380 0 0 {name=l94 lab=WWL8}
N 880 2360 920 2360 {lab=WBL}
C {devices/lab_pin.sym} 920 2360 0 1 {name=l95 lab=WBL}
N 880 2400 920 2400 {lab=WBLB}
C {devices/lab_pin.sym} 920 2400 0 1 {name=l96 lab=WBLB}
N 880 2440 920 2440 {lab=RBL}
C {devices/lab_pin.sym} 920 2440 0 1 {name=l97 lab=RBL}
N 800 2320 800 2300 {lab=VDD}
C {devices/lab_pin.sym} 800 2300 0 0 {name=l98 lab=VDD}
N 800 2480 800 2520 {lab=VSS}
C {devices/lab_pin.sym} 800 2520 0 0 {name=l99 lab=VSS}
C {cim_rowdrv.sym} 400 2700 0 0 {name=XD9}
C {cim_bitcell.sym} 800 2700 0 0 {name=XC9}
N 320 2680 280 2680 {lab=X9}
C {devices/lab_pin.sym} 280 2680 0 0 {name=l100 lab=X9}
N 320 2720 280 2720 {lab=EVAL}
C {devices/lab_pin.sym} 280 2720 0 0 {name=l101 lab=EVAL}
N 400 2640 400 2620 {lab=VDD}
C {devices/lab_pin.sym} 400 2620 0 0 {name=l102 lab=VDD}
N 400 2760 400 2800 {lab=VSS}
C {devices/lab_pin.sym} 400 2800 0 0 {name=l103 lab=VSS}
N 480 2720 720 2720 {lab=RWL9}
C {devices/lab_wire.sym} 600 2720 0 0 {name=l104 lab=RWL9}
N 720 2680 680 2680 {lab=WWL9}
C {devices/lab_pin.sym} 680 2680 0 0 {name=l105 lab=WWL9}
N 880 2660 920 2660 {lab=WBL}
C {devices/lab_pin.sym} 920 2660 0 1 {name=l106 lab=WBL}
N 880 2700 920 2700 {lab=WBLB}
C {devices/lab_pin.sym} 920 2700 0 1 {name=l107 lab=WBLB}
N 880 2740 920 2740 {lab=RBL}
C {devices/lab_pin.sym} 920 2740 0 1 {name=l108 lab=RBL}
N 800 2620 800 2600 {lab=VDD}
C {devices/lab_pin.sym} 800 2600 0 0 {name=l109 lab=VDD}
N 800 2780 800 2820 {lab=VSS}
C {devices/lab_pin.sym} 800 2820 0 0 {name=l110 lab=VSS}
C {cim_rowdrv.sym} 400 3000 0 0 {name=XD10}
C {cim_bitcell.sym} 800 3000 0 0 {name=XC10}
N 320 2980 280 2980 {lab=X10}
C {devices/lab_pin.sym} 280 2980 0 0 {name=l111 lab=X10}
N 320 3020 280 3020 {lab=EVAL}
C {devices/lab_pin.sym} 280 3020 0 0 {name=l112 lab=EVAL}
N 400 2940 400 2920 {lab=VDD}
C {devices/lab_pin.sym} 400 2920 0 0 {name=l113 lab=VDD}
N 400 3060 400 3100 {lab=VSS}
C {devices/lab_pin.sym} 400 3100 0 0 {name=l114 lab=VSS}
N 480 3020 720 3020 {lab=RWL10}
C {devices/lab_wire.sym} 600 3020 0 0 {name=l115 lab=RWL10}
N 720 2980 680 2980 {lab=WWL10}
C {devices/lab_pin.sym} 680 2980 0 0 {name=l116 lab=WWL10}
N 880 2960 920 2960 {lab=WBL}
C {devices/lab_pin.sym} 920 2960 0 1 {name=l117 lab=WBL}
N 880 3000 920 3000 {lab=WBLB}
C {devices/lab_pin.sym} 920 3000 0 1 {name=l118 lab=WBLB}
N 880 3040 920 3040 {lab=RBL}
C {devices/lab_pin.sym} 920 3040 0 1 {name=l119 lab=RBL}
N 800 2920 800 2900 {lab=VDD}
C {devices/lab_pin.sym} 800 2900 0 0 {name=l120 lab=VDD}
N 800 3080 800 3120 {lab=VSS}
C {devices/lab_pin.sym} 800 3120 0 0 {name=l121 lab=VSS}
C {cim_rowdrv.sym} 400 3300 0 0 {name=XD11}
C {cim_bitcell.sym} 800 3300 0 0 {name=XC11}
N 320 3280 280 3280 {lab=X11}
C {devices/lab_pin.sym} 280 3280 0 0 {name=l122 lab=X11}
N 320 3320 280 3320 {lab=EVAL}
C {devices/lab_pin.sym} 280 3320 0 0 {name=l123 lab=EVAL}
N 400 3240 400 3220 {lab=VDD}
C {devices/lab_pin.sym} 400 3220 0 0 {name=l124 lab=VDD}
N 400 3360 400 3400 {lab=VSS}
C {devices/lab_pin.sym} 400 3400 0 0 {name=l125 lab=VSS}
N 480 3320 720 3320 {lab=RWL11}
C {devices/lab_wire.sym} 600 3320 0 0 {name=l126 lab=RWL11}
N 720 3280 680 3280 {lab=WWL11}
C {devices/lab_pin.sym} 680 3280 0 0 {name=l127 lab=WWL11}
N 880 3260 920 3260 {lab=WBL}
C {devices/lab_pin.sym} 920 3260 0 1 {name=l128 lab=WBL}
N 880 3300 920 3300 {lab=WBLB}
C {devices/lab_pin.sym} 920 3300 0 1 {name=l129 lab=WBLB}
N 880 3340 920 3340 {lab=RBL}
C {devices/lab_pin.sym} 920 3340 0 1 {name=l130 lab=RBL}
N 800 3220 800 3200 {lab=VDD}
C {devices/lab_pin.sym} 800 3200 0 0 {name=l131 lab=VDD}
N 800 3380 800 3420 {lab=VSS}
C {devices/lab_pin.sym} 800 3420 0 0 {name=l132 lab=VSS}
C {cim_rowdrv.sym} 400 3600 0 0 {name=XD12}
C {cim_bitcell.sym} 800 3600 0 0 {name=XC12}
N 320 3580 280 3580 {lab=X12}
C {devices/lab_pin.sym} 280 3580 0 0 {name=l133 lab=X12}
N 320 3620 280 3620 {lab=EVAL}
C {devices/lab_pin.sym} 280 3620 0 0 {name=l134 lab=EVAL}
N 400 3540 400 3520 {lab=VDD}
C {devices/lab_pin.sym} 400 3520 0 0 {name=l135 lab=VDD}
N 400 3660 400 3700 {lab=VSS}
C {devices/lab_pin.sym} 400 3700 0 0 {name=l136 lab=VSS}
N 480 3620 720 3620 {lab=RWL12}
C {devices/lab_wire.sym} 600 3620 0 0 {name=l137 lab=RWL12}
N 720 3580 680 3580 {lab=WWL12}
C {devices/lab_pin.sym} 680 3580 0 0 {name=l138 lab=WWL12}
N 880 3560 920 3560 {lab=WBL}
C {devices/lab_pin.sym} 920 3560 0 1 {name=l139 lab=WBL}
N 880 3600 920 3600 {lab=WBLB}
C {devices/lab_pin.sym} 920 3600 0 1 {name=l140 lab=WBLB}
N 880 3640 920 3640 {lab=RBL}
C {devices/lab_pin.sym} 920 3640 0 1 {name=l141 lab=RBL}
N 800 3520 800 3500 {lab=VDD}
C {devices/lab_pin.sym} 800 3500 0 0 {name=l142 lab=VDD}
N 800 3680 800 3720 {lab=VSS}
C {devices/lab_pin.sym} 800 3720 0 0 {name=l143 lab=VSS}
C {cim_rowdrv.sym} 400 3900 0 0 {name=XD13}
C {cim_bitcell.sym} 800 3900 0 0 {name=XC13}
N 320 3880 280 3880 {lab=X13}
C {devices/lab_pin.sym} 280 3880 0 0 {name=l144 lab=X13}
N 320 3920 280 3920 {lab=EVAL}
C {devices/lab_pin.sym} 280 3920 0 0 {name=l145 lab=EVAL}
N 400 3840 400 3820 {lab=VDD}
C {devices/lab_pin.sym} 400 3820 0 0 {name=l146 lab=VDD}
N 400 3960 400 4000 {lab=VSS}
C {devices/lab_pin.sym} 400 4000 0 0 {name=l147 lab=VSS}
N 480 3920 720 3920 {lab=RWL13}
C {devices/lab_wire.sym} 600 3920 0 0 {name=l148 lab=RWL13}
N 720 3880 680 3880 {lab=WWL13}
C {devices/lab_pin.sym} 680 3880 0 0 {name=l149 lab=WWL13}
N 880 3860 920 3860 {lab=WBL}
C {devices/lab_pin.sym} 920 3860 0 1 {name=l150 lab=WBL}
N 880 3900 920 3900 {lab=WBLB}
C {devices/lab_pin.sym} 920 3900 0 1 {name=l151 lab=WBLB}
N 880 3940 920 3940 {lab=RBL}
C {devices/lab_pin.sym} 920 3940 0 1 {name=l152 lab=RBL}
N 800 3820 800 3800 {lab=VDD}
C {devices/lab_pin.sym} 800 3800 0 0 {name=l153 lab=VDD}
N 800 3980 800 4020 {lab=VSS}
C {devices/lab_pin.sym} 800 4020 0 0 {name=l154 lab=VSS}
C {cim_rowdrv.sym} 400 4200 0 0 {name=XD14}
C {cim_bitcell.sym} 800 4200 0 0 {name=XC14}
N 320 4180 280 4180 {lab=X14}
C {devices/lab_pin.sym} 280 4180 0 0 {name=l155 lab=X14}
N 320 4220 280 4220 {lab=EVAL}
C {devices/lab_pin.sym} 280 4220 0 0 {name=l156 lab=EVAL}
N 400 4140 400 4120 {lab=VDD}
C {devices/lab_pin.sym} 400 4120 0 0 {name=l157 lab=VDD}
N 400 4260 400 4300 {lab=VSS}
C {devices/lab_pin.sym} 400 4300 0 0 {name=l158 lab=VSS}
N 480 4220 720 4220 {lab=RWL14}
C {devices/lab_wire.sym} 600 4220 0 0 {name=l159 lab=RWL14}
N 720 4180 680 4180 {lab=WWL14}
C {devices/lab_pin.sym} 680 4180 0 0 {name=l160 lab=WWL14}
N 880 4160 920 4160 {lab=WBL}
C {devices/lab_pin.sym} 920 4160 0 1 {name=l161 lab=WBL}
N 880 4200 920 4200 {lab=WBLB}
C {devices/lab_pin.sym} 920 4200 0 1 {name=l162 lab=WBLB}
N 880 4240 920 4240 {lab=RBL}
C {devices/lab_pin.sym} 920 4240 0 1 {name=l163 lab=RBL}
N 800 4120 800 4100 {lab=VDD}
C {devices/lab_pin.sym} 800 4100 0 0 {name=l164 lab=VDD}
N 800 4280 800 4320 {lab=VSS}
C {devices/lab_pin.sym} 800 4320 0 0 {name=l165 lab=VSS}
C {cim_rowdrv.sym} 400 4500 0 0 {name=XD15}
C {cim_bitcell.sym} 800 4500 0 0 {name=XC15}
N 320 4480 280 4480 {lab=X15}
C {devices/lab_pin.sym} 280 4480 0 0 {name=l166 lab=X15}
N 320 4520 280 4520 {lab=EVAL}
C {devices/lab_pin.sym} 280 4520 0 0 {name=l167 lab=EVAL}
N 400 4440 400 4420 {lab=VDD}
C {devices/lab_pin.sym} 400 4420 0 0 {name=l168 lab=VDD}
N 400 4560 400 4600 {lab=VSS}
C {devices/lab_pin.sym} 400 4600 0 0 {name=l169 lab=VSS}
N 480 4520 720 4520 {lab=RWL15}
C {devices/lab_wire.sym} 600 4520 0 0 {name=l170 lab=RWL15}
N 720 4480 680 4480 {lab=WWL15}
C {devices/lab_pin.sym} 680 4480 0 0 {name=l171 lab=WWL15}
N 880 4460 920 4460 {lab=WBL}
C {devices/lab_pin.sym} 920 4460 0 1 {name=l172 lab=WBL}
N 880 4500 920 4500 {lab=WBLB}
C {devices/lab_pin.sym} 920 4500 0 1 {name=l173 lab=WBLB}
N 880 4540 920 4540 {lab=RBL}
C {devices/lab_pin.sym} 920 4540 0 1 {name=l174 lab=RBL}
N 800 4420 800 4400 {lab=VDD}
C {devices/lab_pin.sym} 800 4400 0 0 {name=l175 lab=VDD}
N 800 4580 800 4620 {lab=VSS}
C {devices/lab_pin.sym} 800 4620 0 0 {name=l176 lab=VSS}
