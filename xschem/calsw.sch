v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=cpout}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=vctrl}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=vc1}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=vmid}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=cal}
C {iopin.sym} -200 -250 0 0 {name=p6 lab=calb}
C {iopin.sym} -200 -220 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 -190 0 0 {name=p8 lab=vss}
T {SW1 from pump to filter, closed while cal = 0} 0 -90 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=Nsw1n model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=cpout}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=calb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vctrl}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {nfin=32   170 ohm at vmid at tt, with Nsw1p} -40 50 0 0 0.2 0.2 {}
C {pfet.sym} 520 0 0 0 {name=Nsw1p model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=cpout}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=cal}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=vctrl}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vdd}
T {nfin=32   PMOS half of SW1} 480 50 0 0 0.2 0.2 {}
T {cal buffers} 0 330 0 0 0.3 0.3 {}
C {pfet.sym} 0 420 0 0 {name=Ncip model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 390 0 1 {name=l9 lab=calinv}
C {lab_pin.sym} -20 420 0 0 {name=l10 lab=cal}
C {lab_pin.sym} 20 450 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 420 0 1 {name=l12 lab=vdd}
T {nfin=2   cal inverter} -40 470 0 0 0.2 0.2 {}
C {nfet.sym} 520 420 0 0 {name=Ncin model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 390 0 1 {name=l13 lab=calinv}
C {lab_pin.sym} 500 420 0 0 {name=l14 lab=cal}
C {lab_pin.sym} 540 450 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 540 420 0 1 {name=l16 lab=vss}
T {nfin=2   cal inverter} 480 470 0 0 0.2 0.2 {}
C {pfet.sym} 1040 420 0 0 {name=Ncbp model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1060 390 0 1 {name=l17 lab=calbuf}
C {lab_pin.sym} 1020 420 0 0 {name=l18 lab=calinv}
C {lab_pin.sym} 1060 450 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1060 420 0 1 {name=l20 lab=vdd}
T {nfin=4   drives both delays and four gates} 1000 470 0 0 0.2 0.2 {}
C {nfet.sym} 1560 420 0 0 {name=Ncbn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1580 390 0 1 {name=l21 lab=calbuf}
C {lab_pin.sym} 1540 420 0 0 {name=l22 lab=calinv}
C {lab_pin.sym} 1580 450 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1580 420 0 1 {name=l24 lab=vss}
T {nfin=4   drives both delays and four gates} 1520 470 0 0 0.2 0.2 {}
T {First delay: ends the fast clamp and the offset sampling of the nulling loop} 0 750 0 0 0.3 0.3 {}
C {res.sym} 0 840 0 0 {name=Rd value="'55k*res_scale'" m=1}
C {lab_pin.sym} 0 810 0 0 {name=l25 lab=calbuf}
C {lab_pin.sym} 0 870 0 0 {name=l26 lab=delay}
T {55k with Cd: fast clamp of 7.8 ns at tt, 11.6 at ss, 4.9 at ff} -40 890 0 0 0.2 0.2 {}
C {capa.sym} 520 840 0 0 {name=Cd value="'0.2p*cap_scale'" m=1}
C {lab_pin.sym} 520 810 0 0 {name=l27 lab=delay}
C {lab_pin.sym} 520 870 0 0 {name=l28 lab=vss}
T {0.2p   delay capacitor} 480 890 0 0 0.2 0.2 {}
C {nfet.sym} 1040 840 0 0 {name=Nrst model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1060 810 0 1 {name=l29 lab=delay}
C {lab_pin.sym} 1020 840 0 0 {name=l30 lab=calinv}
C {lab_pin.sym} 1060 870 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1060 840 0 1 {name=l32 lab=vss}
T {nfin=8   empties Cd within 0.1 ns when cal falls, so a new cal gets the whole pulse} 1000 890 0 0 0.2 0.2 {}
C {pfet.sym} 1560 840 0 0 {name=Nd1p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 810 0 1 {name=l33 lab=delay1}
C {lab_pin.sym} 1540 840 0 0 {name=l34 lab=delay}
C {lab_pin.sym} 1580 870 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1580 840 0 1 {name=l36 lab=vdd}
T {nfin=1   first of three stages that square the RC ramp} 1520 890 0 0 0.2 0.2 {}
C {nfet.sym} 2080 840 0 0 {name=Nd1n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2100 810 0 1 {name=l37 lab=delay1}
C {lab_pin.sym} 2060 840 0 0 {name=l38 lab=delay}
C {lab_pin.sym} 2100 870 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2100 840 0 1 {name=l40 lab=vss}
T {nfin=1   first squaring stage} 2040 890 0 0 0.2 0.2 {}
C {pfet.sym} 2600 840 0 0 {name=Nd2p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2620 810 0 1 {name=l41 lab=delay2}
C {lab_pin.sym} 2580 840 0 0 {name=l42 lab=delay1}
C {lab_pin.sym} 2620 870 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2620 840 0 1 {name=l44 lab=vdd}
T {nfin=2   second squaring stage} 2560 890 0 0 0.2 0.2 {}
C {nfet.sym} 3120 840 0 0 {name=Nd2n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3140 810 0 1 {name=l45 lab=delay2}
C {lab_pin.sym} 3100 840 0 0 {name=l46 lab=delay1}
C {lab_pin.sym} 3140 870 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 3140 840 0 1 {name=l48 lab=vss}
T {nfin=2   second squaring stage} 3080 890 0 0 0.2 0.2 {}
C {pfet.sym} 3640 840 0 0 {name=Nd3p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3660 810 0 1 {name=l49 lab=delayinv}
C {lab_pin.sym} 3620 840 0 0 {name=l50 lab=delay2}
C {lab_pin.sym} 3660 870 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 3660 840 0 1 {name=l52 lab=vdd}
T {nfin=4   third squaring stage} 3600 890 0 0 0.2 0.2 {}
C {nfet.sym} 0 1080 0 0 {name=Nd3n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 1050 0 1 {name=l53 lab=delayinv}
C {lab_pin.sym} -20 1080 0 0 {name=l54 lab=delay2}
C {lab_pin.sym} 20 1110 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 20 1080 0 1 {name=l56 lab=vss}
T {nfin=4   third squaring stage} -40 1130 0 0 0.2 0.2 {}
T {Second delay: ends the nulling loop and closes the vmid tie} 0 1410 0 0 0.3 0.3 {}
C {res.sym} 0 1500 0 0 {name=Rl value="'150k*res_scale'" m=1}
C {lab_pin.sym} 0 1470 0 0 {name=l57 lab=calbuf}
C {lab_pin.sym} 0 1530 0 0 {name=l58 lab=late}
T {150k with Cl: loop off and tie closed 21 ns after cal rises at tt, 31 at ss, 13 at ff} -40 1550 0 0 0.2 0.2 {}
C {capa.sym} 520 1500 0 0 {name=Cl value="'0.2p*cap_scale'" m=1}
C {lab_pin.sym} 520 1470 0 0 {name=l59 lab=late}
C {lab_pin.sym} 520 1530 0 0 {name=l60 lab=vss}
T {0.2p   delay capacitor} 480 1550 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1500 0 0 {name=Nlrst model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1060 1470 0 1 {name=l61 lab=late}
C {lab_pin.sym} 1020 1500 0 0 {name=l62 lab=calinv}
C {lab_pin.sym} 1060 1530 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1060 1500 0 1 {name=l64 lab=vss}
T {nfin=8   empties Cl within 0.1 ns when cal falls} 1000 1550 0 0 0.2 0.2 {}
C {pfet.sym} 1560 1500 0 0 {name=Nm1p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 1470 0 1 {name=l65 lab=late1}
C {lab_pin.sym} 1540 1500 0 0 {name=l66 lab=late}
C {lab_pin.sym} 1580 1530 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1580 1500 0 1 {name=l68 lab=vdd}
T {nfin=1   first squaring stage} 1520 1550 0 0 0.2 0.2 {}
C {nfet.sym} 2080 1500 0 0 {name=Nm1n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2100 1470 0 1 {name=l69 lab=late1}
C {lab_pin.sym} 2060 1500 0 0 {name=l70 lab=late}
C {lab_pin.sym} 2100 1530 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2100 1500 0 1 {name=l72 lab=vss}
T {nfin=1   first squaring stage} 2040 1550 0 0 0.2 0.2 {}
C {pfet.sym} 2600 1500 0 0 {name=Nm2p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2620 1470 0 1 {name=l73 lab=late2}
C {lab_pin.sym} 2580 1500 0 0 {name=l74 lab=late1}
C {lab_pin.sym} 2620 1530 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2620 1500 0 1 {name=l76 lab=vdd}
T {nfin=2   second squaring stage} 2560 1550 0 0 0.2 0.2 {}
C {nfet.sym} 3120 1500 0 0 {name=Nm2n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3140 1470 0 1 {name=l77 lab=late2}
C {lab_pin.sym} 3100 1500 0 0 {name=l78 lab=late1}
C {lab_pin.sym} 3140 1530 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 3140 1500 0 1 {name=l80 lab=vss}
T {nfin=2   second squaring stage} 3080 1550 0 0 0.2 0.2 {}
C {pfet.sym} 3640 1500 0 0 {name=Nm3p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3660 1470 0 1 {name=l81 lab=lateinv}
C {lab_pin.sym} 3620 1500 0 0 {name=l82 lab=late2}
C {lab_pin.sym} 3660 1530 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 3660 1500 0 1 {name=l84 lab=vdd}
T {nfin=4   third squaring stage} 3600 1550 0 0 0.2 0.2 {}
C {nfet.sym} 0 1740 0 0 {name=Nm3n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 1710 0 1 {name=l85 lab=lateinv}
C {lab_pin.sym} -20 1740 0 0 {name=l86 lab=late2}
C {lab_pin.sym} 20 1770 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 20 1740 0 1 {name=l88 lab=vss}
T {nfin=4   third squaring stage} -40 1790 0 0 0.2 0.2 {}
T {Fast clamp pulse: the divider stops two stages before its isolation gate opens, so that its turn-off lands on C1 while the nulling loop can still remove it} 0 2070 0 0 0.3 0.3 {}
C {pfet.sym} 0 2160 0 0 {name=Nfap model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 2130 0 1 {name=l89 lab=fastb}
C {lab_pin.sym} -20 2160 0 0 {name=l90 lab=calbuf}
C {lab_pin.sym} 20 2190 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 20 2160 0 1 {name=l92 lab=vdd}
T {nfin=16   NAND, drives the 1872 fins of Nk2} -40 2210 0 0 0.2 0.2 {}
C {pfet.sym} 520 2160 0 0 {name=Nfbp model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 540 2130 0 1 {name=l93 lab=fastb}
C {lab_pin.sym} 500 2160 0 0 {name=l94 lab=delayinv}
C {lab_pin.sym} 540 2190 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 540 2160 0 1 {name=l96 lab=vdd}
T {nfin=16   NAND pull-up} 480 2210 0 0 0.2 0.2 {}
C {nfet.sym} 1040 2160 0 0 {name=Nfan model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1060 2130 0 1 {name=l97 lab=fastb}
C {lab_pin.sym} 1020 2160 0 0 {name=l98 lab=calbuf}
C {lab_pin.sym} 1060 2190 0 1 {name=l99 lab=fastx}
C {lab_pin.sym} 1060 2160 0 1 {name=l100 lab=vss}
T {nfin=16   NAND series pair} 1000 2210 0 0 0.2 0.2 {}
C {nfet.sym} 1560 2160 0 0 {name=Nfbn model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1580 2130 0 1 {name=l101 lab=fastx}
C {lab_pin.sym} 1540 2160 0 0 {name=l102 lab=delayinv}
C {lab_pin.sym} 1580 2190 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1580 2160 0 1 {name=l104 lab=vss}
T {nfin=16   NAND series pair} 1520 2210 0 0 0.2 0.2 {}
C {pfet.sym} 2080 2160 0 0 {name=Nfip model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2100 2130 0 1 {name=l105 lab=fast}
C {lab_pin.sym} 2060 2160 0 0 {name=l106 lab=fastb}
C {lab_pin.sym} 2100 2190 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 2100 2160 0 1 {name=l108 lab=vdd}
T {nfin=16   drives the 1248 fins of Nk1} 2040 2210 0 0 0.2 0.2 {}
C {nfet.sym} 2600 2160 0 0 {name=Nfin model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2620 2130 0 1 {name=l109 lab=fast}
C {lab_pin.sym} 2580 2160 0 0 {name=l110 lab=fastb}
C {lab_pin.sym} 2620 2190 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2620 2160 0 1 {name=l112 lab=vss}
T {nfin=16   drives the 1248 fins of Nk1} 2560 2210 0 0 0.2 0.2 {}
C {pfet.sym} 3120 2160 0 0 {name=Nfdp model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 3140 2130 0 1 {name=l113 lab=fastdb}
C {lab_pin.sym} 3100 2160 0 0 {name=l114 lab=fast}
C {lab_pin.sym} 3140 2190 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 3140 2160 0 1 {name=l116 lab=vdd}
T {nfin=16   drives the PMOS of the isolation gate} 3080 2210 0 0 0.2 0.2 {}
C {nfet.sym} 3640 2160 0 0 {name=Nfdn model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 3660 2130 0 1 {name=l117 lab=fastdb}
C {lab_pin.sym} 3620 2160 0 0 {name=l118 lab=fast}
C {lab_pin.sym} 3660 2190 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 3660 2160 0 1 {name=l120 lab=vss}
T {nfin=16   drives the PMOS of the isolation gate} 3600 2210 0 0 0.2 0.2 {}
C {pfet.sym} 0 2400 0 0 {name=Nfep model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 2370 0 1 {name=l121 lab=fastd}
C {lab_pin.sym} -20 2400 0 0 {name=l122 lab=fastdb}
C {lab_pin.sym} 20 2430 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 20 2400 0 1 {name=l124 lab=vdd}
T {nfin=16   drives the NMOS of the isolation gate} -40 2450 0 0 0.2 0.2 {}
C {nfet.sym} 520 2400 0 0 {name=Nfen model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 540 2370 0 1 {name=l125 lab=fastd}
C {lab_pin.sym} 500 2400 0 0 {name=l126 lab=fastdb}
C {lab_pin.sym} 540 2430 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 540 2400 0 1 {name=l128 lab=vss}
T {nfin=16   drives the NMOS of the isolation gate} 480 2450 0 0 0.2 0.2 {}
T {Loop phases: powered from the rise of cal to the second delay, driving vc1 once the fast clamp is off} 0 2730 0 0 0.3 0.3 {}
C {pfet.sym} 0 2820 0 0 {name=Nea model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2790 0 1 {name=l129 lab=enb}
C {lab_pin.sym} -20 2820 0 0 {name=l130 lab=calbuf}
C {lab_pin.sym} 20 2850 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 20 2820 0 1 {name=l132 lab=vdd}
T {nfin=2   NAND of cal and the second delay} -40 2870 0 0 0.2 0.2 {}
C {pfet.sym} 520 2820 0 0 {name=Neb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 2790 0 1 {name=l133 lab=enb}
C {lab_pin.sym} 500 2820 0 0 {name=l134 lab=lateinv}
C {lab_pin.sym} 540 2850 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 540 2820 0 1 {name=l136 lab=vdd}
T {nfin=2   NAND pull-up} 480 2870 0 0 0.2 0.2 {}
C {nfet.sym} 1040 2820 0 0 {name=Nec model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 2790 0 1 {name=l137 lab=enb}
C {lab_pin.sym} 1020 2820 0 0 {name=l138 lab=calbuf}
C {lab_pin.sym} 1060 2850 0 1 {name=l139 lab=enx}
C {lab_pin.sym} 1060 2820 0 1 {name=l140 lab=vss}
T {nfin=2   NAND series pair} 1000 2870 0 0 0.2 0.2 {}
C {nfet.sym} 1560 2820 0 0 {name=Ned model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 2790 0 1 {name=l141 lab=enx}
C {lab_pin.sym} 1540 2820 0 0 {name=l142 lab=lateinv}
C {lab_pin.sym} 1580 2850 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1580 2820 0 1 {name=l144 lab=vss}
T {nfin=2   NAND series pair} 1520 2870 0 0 0.2 0.2 {}
C {pfet.sym} 2080 2820 0 0 {name=Neip model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2100 2790 0 1 {name=l145 lab=en}
C {lab_pin.sym} 2060 2820 0 0 {name=l146 lab=enb}
C {lab_pin.sym} 2100 2850 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 2100 2820 0 1 {name=l148 lab=vdd}
T {nfin=2   en for the output switch and its hold} 2040 2870 0 0 0.2 0.2 {}
C {nfet.sym} 2600 2820 0 0 {name=Nein model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2620 2790 0 1 {name=l149 lab=en}
C {lab_pin.sym} 2580 2820 0 0 {name=l150 lab=enb}
C {lab_pin.sym} 2620 2850 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2620 2820 0 1 {name=l152 lab=vss}
T {nfin=2   en for the output switch and its hold} 2560 2870 0 0 0.2 0.2 {}
C {pfet.sym} 3120 2820 0 0 {name=Nsa model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3140 2790 0 1 {name=l153 lab=fastd1}
C {lab_pin.sym} 3100 2820 0 0 {name=l154 lab=fastd}
C {lab_pin.sym} 3140 2850 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 3140 2820 0 1 {name=l156 lab=vdd}
T {nfin=1   fastd1, rises once the isolation gate has opened} 3080 2870 0 0 0.2 0.2 {}
C {nfet.sym} 3640 2820 0 0 {name=Nsb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3660 2790 0 1 {name=l157 lab=fastd1}
C {lab_pin.sym} 3620 2820 0 0 {name=l158 lab=fastd}
C {lab_pin.sym} 3660 2850 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 3660 2820 0 1 {name=l160 lab=vss}
T {nfin=1   fastd1, rises once the isolation gate has opened} 3600 2870 0 0 0.2 0.2 {}
C {pfet.sym} 0 3060 0 0 {name=Naa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 3030 0 1 {name=l161 lab=driveb}
C {lab_pin.sym} -20 3060 0 0 {name=l162 lab=fastd1}
C {lab_pin.sym} 20 3090 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 20 3060 0 1 {name=l164 lab=vdd}
T {nfin=2   NAND of fastd1, delay2, late1 and cal} -40 3110 0 0 0.2 0.2 {}
C {pfet.sym} 520 3060 0 0 {name=Nab model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 3030 0 1 {name=l165 lab=driveb}
C {lab_pin.sym} 500 3060 0 0 {name=l166 lab=delay2}
C {lab_pin.sym} 540 3090 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 540 3060 0 1 {name=l168 lab=vdd}
T {nfin=2   NAND pull-up} 480 3110 0 0 0.2 0.2 {}
C {pfet.sym} 1040 3060 0 0 {name=Nac model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 3030 0 1 {name=l169 lab=driveb}
C {lab_pin.sym} 1020 3060 0 0 {name=l170 lab=late1}
C {lab_pin.sym} 1060 3090 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1060 3060 0 1 {name=l172 lab=vdd}
T {nfin=2   NAND pull-up} 1000 3110 0 0 0.2 0.2 {}
C {nfet.sym} 1560 3060 0 0 {name=Nad model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1580 3030 0 1 {name=l173 lab=driveb}
C {lab_pin.sym} 1540 3060 0 0 {name=l174 lab=fastd1}
C {lab_pin.sym} 1580 3090 0 1 {name=l175 lab=drivex}
C {lab_pin.sym} 1580 3060 0 1 {name=l176 lab=vss}
T {nfin=3   NAND series stack} 1520 3110 0 0 0.2 0.2 {}
C {nfet.sym} 2080 3060 0 0 {name=Nae model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2100 3030 0 1 {name=l177 lab=drivex}
C {lab_pin.sym} 2060 3060 0 0 {name=l178 lab=delay2}
C {lab_pin.sym} 2100 3090 0 1 {name=l179 lab=drivey}
C {lab_pin.sym} 2100 3060 0 1 {name=l180 lab=vss}
T {nfin=3   NAND series stack} 2040 3110 0 0 0.2 0.2 {}
C {nfet.sym} 2600 3060 0 0 {name=Naf model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2620 3030 0 1 {name=l181 lab=drivey}
C {lab_pin.sym} 2580 3060 0 0 {name=l182 lab=late1}
C {lab_pin.sym} 2620 3090 0 1 {name=l183 lab=drivez}
C {lab_pin.sym} 2620 3060 0 1 {name=l184 lab=vss}
T {nfin=3   NAND series stack} 2560 3110 0 0 0.2 0.2 {}
C {nfet.sym} 3120 3060 0 0 {name=Nag model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 3140 3030 0 1 {name=l185 lab=drivez}
C {lab_pin.sym} 3100 3060 0 0 {name=l186 lab=calbuf}
C {lab_pin.sym} 3140 3090 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 3140 3060 0 1 {name=l188 lab=vss}
T {nfin=3   NAND series stack, cal keeps the resets at the fall of cal from opening a window} 3080 3110 0 0 0.2 0.2 {}
C {pfet.sym} 3640 3060 0 0 {name=Nah model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3660 3030 0 1 {name=l189 lab=driveb}
C {lab_pin.sym} 3620 3060 0 0 {name=l190 lab=calbuf}
C {lab_pin.sym} 3660 3090 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 3660 3060 0 1 {name=l192 lab=vdd}
T {nfin=2   NAND pull-up} 3600 3110 0 0 0.2 0.2 {}
C {pfet.sym} 0 3300 0 0 {name=Naip model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 3270 0 1 {name=l193 lab=drive}
C {lab_pin.sym} -20 3300 0 0 {name=l194 lab=driveb}
C {lab_pin.sym} 20 3330 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 20 3300 0 1 {name=l196 lab=vdd}
T {nfin=2   opens the sampling switches} -40 3350 0 0 0.2 0.2 {}
C {nfet.sym} 520 3300 0 0 {name=Nain model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 3270 0 1 {name=l197 lab=drive}
C {lab_pin.sym} 500 3300 0 0 {name=l198 lab=driveb}
C {lab_pin.sym} 540 3330 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 540 3300 0 1 {name=l200 lab=vss}
T {nfin=2   opens the sampling switches} 480 3350 0 0 0.2 0.2 {}
C {pfet.sym} 1040 3300 0 0 {name=Nadp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 3270 0 1 {name=l201 lab=drivedb}
C {lab_pin.sym} 1020 3300 0 0 {name=l202 lab=drive}
C {lab_pin.sym} 1060 3330 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1060 3300 0 1 {name=l204 lab=vdd}
T {nfin=2   connects the loop two stages after sampling ends} 1000 3350 0 0 0.2 0.2 {}
C {nfet.sym} 1560 3300 0 0 {name=Nadn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 3270 0 1 {name=l205 lab=drivedb}
C {lab_pin.sym} 1540 3300 0 0 {name=l206 lab=drive}
C {lab_pin.sym} 1580 3330 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1580 3300 0 1 {name=l208 lab=vss}
T {nfin=2   delayed drive} 1520 3350 0 0 0.2 0.2 {}
C {pfet.sym} 2080 3300 0 0 {name=Naep model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2100 3270 0 1 {name=l209 lab=drived}
C {lab_pin.sym} 2060 3300 0 0 {name=l210 lab=drivedb}
C {lab_pin.sym} 2100 3330 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 2100 3300 0 1 {name=l212 lab=vdd}
T {nfin=2   delayed drive} 2040 3350 0 0 0.2 0.2 {}
C {nfet.sym} 2600 3300 0 0 {name=Naen model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2620 3270 0 1 {name=l213 lab=drived}
C {lab_pin.sym} 2580 3300 0 0 {name=l214 lab=drivedb}
C {lab_pin.sym} 2620 3330 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 2620 3300 0 1 {name=l216 lab=vss}
T {nfin=2   delayed drive} 2560 3350 0 0 0.2 0.2 {}
C {pfet.sym} 3120 3300 0 0 {name=Nta model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3140 3270 0 1 {name=l217 lab=tieb}
C {lab_pin.sym} 3100 3300 0 0 {name=l218 lab=calbuf}
C {lab_pin.sym} 3140 3330 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 3140 3300 0 1 {name=l220 lab=vdd}
T {nfin=2   NAND of cal and the second delay's end} 3080 3350 0 0 0.2 0.2 {}
C {pfet.sym} 3640 3300 0 0 {name=Ntb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3660 3270 0 1 {name=l221 lab=tieb}
C {lab_pin.sym} 3620 3300 0 0 {name=l222 lab=late2}
C {lab_pin.sym} 3660 3330 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 3660 3300 0 1 {name=l224 lab=vdd}
T {nfin=2   NAND pull-up} 3600 3350 0 0 0.2 0.2 {}
C {nfet.sym} 0 3540 0 0 {name=Ntc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 3510 0 1 {name=l225 lab=tieb}
C {lab_pin.sym} -20 3540 0 0 {name=l226 lab=calbuf}
C {lab_pin.sym} 20 3570 0 1 {name=l227 lab=tiex}
C {lab_pin.sym} 20 3540 0 1 {name=l228 lab=vss}
T {nfin=2   NAND series pair} -40 3590 0 0 0.2 0.2 {}
C {nfet.sym} 520 3540 0 0 {name=Ntd model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 3510 0 1 {name=l229 lab=tiex}
C {lab_pin.sym} 500 3540 0 0 {name=l230 lab=late2}
C {lab_pin.sym} 540 3570 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 540 3540 0 1 {name=l232 lab=vss}
T {nfin=2   NAND series pair} 480 3590 0 0 0.2 0.2 {}
C {pfet.sym} 1040 3540 0 0 {name=Ntip model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1060 3510 0 1 {name=l233 lab=tie}
C {lab_pin.sym} 1020 3540 0 0 {name=l234 lab=tieb}
C {lab_pin.sym} 1060 3570 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 1060 3540 0 1 {name=l236 lab=vdd}
T {nfin=4   drives the vmid tie} 1000 3590 0 0 0.2 0.2 {}
C {nfet.sym} 1560 3540 0 0 {name=Ntin model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1580 3510 0 1 {name=l237 lab=tie}
C {lab_pin.sym} 1540 3540 0 0 {name=l238 lab=tieb}
C {lab_pin.sym} 1580 3570 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1580 3540 0 1 {name=l240 lab=vss}
T {nfin=4   drives the vmid tie} 1520 3590 0 0 0.2 0.2 {}
T {Fast clamp: 624 times the bias vmid divider, so that it lands within about 11 mV of vmid (seed 1) before the nulling loop takes over} 0 3870 0 0 0.3 0.3 {}
C {res.sym} 0 3960 0 0 {name=Rk1 value="'64.1*res_scale'" m=1}
C {lab_pin.sym} 0 3930 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 0 3990 0 0 {name=l242 lab=ht}
T {64.1 ohm   40k of the bias divider over 624} -40 4010 0 0 0.2 0.2 {}
C {nfet.sym} 520 3960 0 0 {name=Nk1a model=nmos_lvt l=20n nfin=312}
C {lab_pin.sym} 540 3930 0 1 {name=l451 lab=ht}
C {lab_pin.sym} 500 3960 0 0 {name=l452 lab=fast}
C {lab_pin.sym} 540 3990 0 1 {name=l453 lab=k1m}
C {lab_pin.sym} 540 3960 0 1 {name=l454 lab=vss}
T {nfin=312   quarter of 624 x the bias NMOS switch pair, drain half} 480 4010 0 0 0.2 0.2 {}
C {nfet.sym} 1040 3960 0 0 {name=Nk1b model=nmos_lvt l=20n nfin=312}
C {lab_pin.sym} 1060 3930 0 1 {name=l455 lab=ht}
C {lab_pin.sym} 1020 3960 0 0 {name=l456 lab=fast}
C {lab_pin.sym} 1060 3990 0 1 {name=l457 lab=k1m}
C {lab_pin.sym} 1060 3960 0 1 {name=l458 lab=vss}
T {nfin=312   repeated to average the mismatch} 1000 4010 0 0 0.2 0.2 {}
C {nfet.sym} 1560 3960 0 0 {name=Nk1c model=nmos_lvt l=20n nfin=312}
C {lab_pin.sym} 1580 3930 0 1 {name=l459 lab=ht}
C {lab_pin.sym} 1540 3960 0 0 {name=l460 lab=fast}
C {lab_pin.sym} 1580 3990 0 1 {name=l461 lab=k1m}
C {lab_pin.sym} 1580 3960 0 1 {name=l462 lab=vss}
T {nfin=312   repeated to average the mismatch} 1520 4010 0 0 0.2 0.2 {}
C {nfet.sym} 2080 3960 0 0 {name=Nk1d model=nmos_lvt l=20n nfin=312}
C {lab_pin.sym} 2100 3930 0 1 {name=l463 lab=ht}
C {lab_pin.sym} 2060 3960 0 0 {name=l464 lab=fast}
C {lab_pin.sym} 2100 3990 0 1 {name=l465 lab=k1m}
C {lab_pin.sym} 2100 3960 0 1 {name=l466 lab=vss}
T {nfin=312   repeated to average the mismatch} 2040 4010 0 0 0.2 0.2 {}
C {nfet.sym} 2600 3960 0 0 {name=Nk1e model=nmos_lvt l=20n nfin=312}
C {lab_pin.sym} 2620 3930 0 1 {name=l467 lab=k1m}
C {lab_pin.sym} 2580 3960 0 0 {name=l468 lab=fast}
C {lab_pin.sym} 2620 3990 0 1 {name=l469 lab=mid}
C {lab_pin.sym} 2620 3960 0 1 {name=l470 lab=vss}
T {nfin=312   source half, one midpoint for the four pairs} 2560 4010 0 0 0.2 0.2 {}
C {nfet.sym} 3120 3960 0 0 {name=Nk1f model=nmos_lvt l=20n nfin=312}
C {lab_pin.sym} 3140 3930 0 1 {name=l471 lab=k1m}
C {lab_pin.sym} 3100 3960 0 0 {name=l472 lab=fast}
C {lab_pin.sym} 3140 3990 0 1 {name=l473 lab=mid}
C {lab_pin.sym} 3140 3960 0 1 {name=l474 lab=vss}
T {nfin=312   repeated to average the mismatch} 3080 4010 0 0 0.2 0.2 {}
C {nfet.sym} 3640 3960 0 0 {name=Nk1g model=nmos_lvt l=20n nfin=312}
C {lab_pin.sym} 3660 3930 0 1 {name=l475 lab=k1m}
C {lab_pin.sym} 3620 3960 0 0 {name=l476 lab=fast}
C {lab_pin.sym} 3660 3990 0 1 {name=l477 lab=mid}
C {lab_pin.sym} 3660 3960 0 1 {name=l478 lab=vss}
T {nfin=312   repeated to average the mismatch} 3600 4010 0 0 0.2 0.2 {}
C {nfet.sym} 0 4200 0 0 {name=Nk1h model=nmos_lvt l=20n nfin=312}
C {lab_pin.sym} 20 4170 0 1 {name=l479 lab=k1m}
C {lab_pin.sym} -20 4200 0 0 {name=l480 lab=fast}
C {lab_pin.sym} 20 4230 0 1 {name=l481 lab=mid}
C {lab_pin.sym} 20 4200 0 1 {name=l482 lab=vss}
T {nfin=312   repeated to average the mismatch} -40 4250 0 0 0.2 0.2 {}
C {nfet.sym} 520 4200 0 0 {name=Nkm1n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 4170 0 1 {name=l483 lab=k1m}
C {lab_pin.sym} 500 4200 0 0 {name=l484 lab=fastb}
C {lab_pin.sym} 540 4230 0 1 {name=l485 lab=mid}
C {lab_pin.sym} 540 4200 0 1 {name=l486 lab=vss}
T {nfin=1   holds the NMOS midpoint on mid while the clamp is off} 480 4250 0 0 0.2 0.2 {}
C {pfet.sym} 1040 4200 0 0 {name=Nkm1p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 4170 0 1 {name=l487 lab=k1m}
C {lab_pin.sym} 1020 4200 0 0 {name=l488 lab=fast}
C {lab_pin.sym} 1060 4230 0 1 {name=l489 lab=mid}
C {lab_pin.sym} 1060 4200 0 1 {name=l490 lab=vdd}
T {nfin=1   PMOS half} 1000 4250 0 0 0.2 0.2 {}
C {pfet.sym} 1560 4200 0 0 {name=Nk2a model=pmos_lvt l=20n nfin=468}
C {lab_pin.sym} 1580 4170 0 1 {name=l491 lab=mid}
C {lab_pin.sym} 1540 4200 0 0 {name=l492 lab=fastb}
C {lab_pin.sym} 1580 4230 0 1 {name=l493 lab=k2m}
C {lab_pin.sym} 1580 4200 0 1 {name=l494 lab=vdd}
T {nfin=468   quarter of 624 x the bias PMOS switch pair, drain half} 1520 4250 0 0 0.2 0.2 {}
C {pfet.sym} 2080 4200 0 0 {name=Nk2b model=pmos_lvt l=20n nfin=468}
C {lab_pin.sym} 2100 4170 0 1 {name=l495 lab=mid}
C {lab_pin.sym} 2060 4200 0 0 {name=l496 lab=fastb}
C {lab_pin.sym} 2100 4230 0 1 {name=l497 lab=k2m}
C {lab_pin.sym} 2100 4200 0 1 {name=l498 lab=vdd}
T {nfin=468   repeated to average the mismatch} 2040 4250 0 0 0.2 0.2 {}
C {pfet.sym} 2600 4200 0 0 {name=Nk2c model=pmos_lvt l=20n nfin=468}
C {lab_pin.sym} 2620 4170 0 1 {name=l499 lab=mid}
C {lab_pin.sym} 2580 4200 0 0 {name=l500 lab=fastb}
C {lab_pin.sym} 2620 4230 0 1 {name=l501 lab=k2m}
C {lab_pin.sym} 2620 4200 0 1 {name=l502 lab=vdd}
T {nfin=468   repeated to average the mismatch} 2560 4250 0 0 0.2 0.2 {}
C {pfet.sym} 3120 4200 0 0 {name=Nk2d model=pmos_lvt l=20n nfin=468}
C {lab_pin.sym} 3140 4170 0 1 {name=l503 lab=mid}
C {lab_pin.sym} 3100 4200 0 0 {name=l504 lab=fastb}
C {lab_pin.sym} 3140 4230 0 1 {name=l505 lab=k2m}
C {lab_pin.sym} 3140 4200 0 1 {name=l506 lab=vdd}
T {nfin=468   repeated to average the mismatch} 3080 4250 0 0 0.2 0.2 {}
C {pfet.sym} 3640 4200 0 0 {name=Nk2e model=pmos_lvt l=20n nfin=468}
C {lab_pin.sym} 3660 4170 0 1 {name=l507 lab=k2m}
C {lab_pin.sym} 3620 4200 0 0 {name=l508 lab=fastb}
C {lab_pin.sym} 3660 4230 0 1 {name=l509 lab=lt}
C {lab_pin.sym} 3660 4200 0 1 {name=l510 lab=vdd}
T {nfin=468   source half, one midpoint for the four pairs} 3600 4250 0 0 0.2 0.2 {}
C {pfet.sym} 0 4440 0 0 {name=Nk2f model=pmos_lvt l=20n nfin=468}
C {lab_pin.sym} 20 4410 0 1 {name=l511 lab=k2m}
C {lab_pin.sym} -20 4440 0 0 {name=l512 lab=fastb}
C {lab_pin.sym} 20 4470 0 1 {name=l513 lab=lt}
C {lab_pin.sym} 20 4440 0 1 {name=l514 lab=vdd}
T {nfin=468   repeated to average the mismatch} -40 4490 0 0 0.2 0.2 {}
C {pfet.sym} 520 4440 0 0 {name=Nk2g model=pmos_lvt l=20n nfin=468}
C {lab_pin.sym} 540 4410 0 1 {name=l515 lab=k2m}
C {lab_pin.sym} 500 4440 0 0 {name=l516 lab=fastb}
C {lab_pin.sym} 540 4470 0 1 {name=l517 lab=lt}
C {lab_pin.sym} 540 4440 0 1 {name=l518 lab=vdd}
T {nfin=468   repeated to average the mismatch} 480 4490 0 0 0.2 0.2 {}
C {pfet.sym} 1040 4440 0 0 {name=Nk2h model=pmos_lvt l=20n nfin=468}
C {lab_pin.sym} 1060 4410 0 1 {name=l519 lab=k2m}
C {lab_pin.sym} 1020 4440 0 0 {name=l520 lab=fastb}
C {lab_pin.sym} 1060 4470 0 1 {name=l521 lab=lt}
C {lab_pin.sym} 1060 4440 0 1 {name=l522 lab=vdd}
T {nfin=468   repeated to average the mismatch} 1000 4490 0 0 0.2 0.2 {}
C {res.sym} 1560 4440 0 0 {name=Rk2 value="'64.1*res_scale'" m=1}
C {lab_pin.sym} 1560 4410 0 0 {name=l275 lab=lt}
C {lab_pin.sym} 1560 4470 0 0 {name=l276 lab=vss}
T {64.1 ohm   matched to Rk1} 1520 4490 0 0 0.2 0.2 {}
C {nfet.sym} 2080 4440 0 0 {name=Nkm2n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2100 4410 0 1 {name=l523 lab=k2m}
C {lab_pin.sym} 2060 4440 0 0 {name=l524 lab=fastb}
C {lab_pin.sym} 2100 4470 0 1 {name=l525 lab=mid}
C {lab_pin.sym} 2100 4440 0 1 {name=l526 lab=vss}
T {nfin=1   holds the PMOS midpoint on mid while the clamp is off} 2040 4490 0 0 0.2 0.2 {}
C {pfet.sym} 2600 4440 0 0 {name=Nkm2p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 4410 0 1 {name=l527 lab=k2m}
C {lab_pin.sym} 2580 4440 0 0 {name=l528 lab=fast}
C {lab_pin.sym} 2620 4470 0 1 {name=l529 lab=mid}
C {lab_pin.sym} 2620 4440 0 1 {name=l530 lab=vdd}
T {nfin=1   PMOS half} 2560 4490 0 0 0.2 0.2 {}
C {nfet.sym} 3120 4440 0 0 {name=Ngn model=nmos_lvt l=20n nfin=400}
C {lab_pin.sym} 3140 4410 0 1 {name=l531 lab=mid}
C {lab_pin.sym} 3100 4440 0 0 {name=l532 lab=fastd}
C {lab_pin.sym} 3140 4470 0 1 {name=l533 lab=vc1}
C {lab_pin.sym} 3140 4440 0 1 {name=l534 lab=vss}
T {nfin=400   isolation gate, leaks about half as much into the open filter as 800 fins at 40 nm did} 3080 4490 0 0 0.2 0.2 {}
C {pfet.sym} 3640 4440 0 0 {name=Ngp model=pmos_lvt l=20n nfin=400}
C {lab_pin.sym} 3660 4410 0 1 {name=l535 lab=mid}
C {lab_pin.sym} 3620 4440 0 0 {name=l536 lab=fastdb}
C {lab_pin.sym} 3660 4470 0 1 {name=l537 lab=vc1}
C {lab_pin.sym} 3660 4440 0 1 {name=l538 lab=vdd}
T {nfin=400   PMOS half of the isolation gate} 3600 4490 0 0 0.2 0.2 {}
C {nfet.sym} 0 4680 0 0 {name=Nhn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 4650 0 1 {name=l539 lab=mid}
C {lab_pin.sym} -20 4680 0 0 {name=l540 lab=calinv}
C {lab_pin.sym} 20 4710 0 1 {name=l541 lab=keep}
C {lab_pin.sym} 20 4680 0 1 {name=l542 lab=vss}
T {nfin=1   holds the idle divider node on the keeper, so the open gate and the divider see a negative Vgs} -40 4730 0 0 0.2 0.2 {}
C {pfet.sym} 520 4680 0 0 {name=Nhp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 4650 0 1 {name=l543 lab=mid}
C {lab_pin.sym} 500 4680 0 0 {name=l544 lab=calbuf}
C {lab_pin.sym} 540 4710 0 1 {name=l545 lab=keep}
C {lab_pin.sym} 540 4680 0 1 {name=l546 lab=vdd}
T {nfin=1   PMOS half of the idle hold} 480 4730 0 0 0.2 0.2 {}
C {pfet.sym} 1040 4680 0 0 {name=Nqp model=pmos_sram l=20n nfin=1}
C {lab_pin.sym} 1060 4650 0 1 {name=l547 lab=keep}
C {lab_pin.sym} 1020 4680 0 0 {name=l548 lab=keep}
C {lab_pin.sym} 1060 4710 0 1 {name=l549 lab=vdd}
C {lab_pin.sym} 1060 4680 0 1 {name=l550 lab=vdd}
T {nfin=1   keeper: self-biased inverter 17 to 34 mV above mid-rail, 0.34 to 0.62 uA at ff, tt and ss, takes the idle leakage that would otherwise load vmid} 1000 4730 0 0 0.2 0.2 {}
C {nfet.sym} 1560 4680 0 0 {name=Nqn model=nmos_sram l=20n nfin=1}
C {lab_pin.sym} 1580 4650 0 1 {name=l551 lab=keep}
C {lab_pin.sym} 1540 4680 0 0 {name=l552 lab=keep}
C {lab_pin.sym} 1580 4710 0 1 {name=l553 lab=vss}
C {lab_pin.sym} 1580 4680 0 1 {name=l554 lab=vss}
T {nfin=1   keeper NMOS} 1520 4730 0 0 0.2 0.2 {}
C {nfet.sym} 2080 4680 0 0 {name=Nvn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2100 4650 0 1 {name=l555 lab=mid}
C {lab_pin.sym} 2060 4680 0 0 {name=l556 lab=delay2}
C {lab_pin.sym} 2100 4710 0 1 {name=l557 lab=vc1}
C {lab_pin.sym} 2100 4680 0 1 {name=l558 lab=vss}
T {nfin=1   holds the divider node on vc1 from the end of the fast clamp until cal falls} 2040 4730 0 0 0.2 0.2 {}
C {pfet.sym} 2600 4680 0 0 {name=Nvp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 4650 0 1 {name=l559 lab=mid}
C {lab_pin.sym} 2580 4680 0 0 {name=l560 lab=delayinv}
C {lab_pin.sym} 2620 4710 0 1 {name=l561 lab=vc1}
C {lab_pin.sym} 2620 4680 0 1 {name=l562 lab=vdd}
T {nfin=1   PMOS half} 2560 4730 0 0 0.2 0.2 {}
T {Nulling loop: a pair compares vc1 with vmid and two inverters follow. Each stage stores its own offset while drive is low, so the loop settles vc1 on vmid without the mismatch of its devices} 0 5010 0 0 0.3 0.3 {}
C {pfet.sym} 0 5100 0 0 {name=Npw model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 5070 0 1 {name=l309 lab=avdd}
C {lab_pin.sym} -20 5100 0 0 {name=l310 lab=enb}
C {lab_pin.sym} 20 5130 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 20 5100 0 1 {name=l312 lab=vdd}
T {nfin=8   header of the pair and the second stage} -40 5150 0 0 0.2 0.2 {}
C {pfet.sym} 520 5100 0 0 {name=Npo model=pmos_lvt l=20n nfin=96}
C {lab_pin.sym} 540 5070 0 1 {name=l313 lab=ovdd}
C {lab_pin.sym} 500 5100 0 0 {name=l314 lab=enb}
C {lab_pin.sym} 540 5130 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 540 5100 0 1 {name=l316 lab=vdd}
T {nfin=96   header of the output stage, for its peak current} 480 5150 0 0 0.2 0.2 {}
C {nfet.sym} 1040 5100 0 0 {name=Nfo model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 1060 5070 0 1 {name=l317 lab=ovss}
C {lab_pin.sym} 1020 5100 0 0 {name=l318 lab=en}
C {lab_pin.sym} 1060 5130 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 1060 5100 0 1 {name=l320 lab=vss}
T {nfin=96   footer of the output stage} 1000 5150 0 0 0.2 0.2 {}
C {nfet.sym} 1560 5100 0 0 {name=Nia1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 5070 0 1 {name=l321 lab=pa}
C {lab_pin.sym} 1540 5100 0 0 {name=l322 lab=vmid}
C {lab_pin.sym} 1580 5130 0 1 {name=l323 lab=tail}
C {lab_pin.sym} 1580 5100 0 1 {name=l324 lab=vss}
T {nfin=2   reference side: gain about 3 with 20k loads, on vmid by its gate only} 1520 5150 0 0 0.2 0.2 {}
C {nfet.sym} 2080 5100 0 0 {name=Nia2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2100 5070 0 1 {name=l325 lab=pa}
C {lab_pin.sym} 2060 5100 0 0 {name=l326 lab=vmid}
C {lab_pin.sym} 2100 5130 0 1 {name=l327 lab=tail}
C {lab_pin.sym} 2100 5100 0 1 {name=l328 lab=vss}
T {nfin=2   repeated to average the offset, which sets the pair's output level} 2040 5150 0 0 0.2 0.2 {}
C {nfet.sym} 2600 5100 0 0 {name=Nia3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2620 5070 0 1 {name=l329 lab=pa}
C {lab_pin.sym} 2580 5100 0 0 {name=l330 lab=vmid}
C {lab_pin.sym} 2620 5130 0 1 {name=l331 lab=tail}
C {lab_pin.sym} 2620 5100 0 1 {name=l332 lab=vss}
T {nfin=2   repeated to average the offset, which sets the pair's output level} 2560 5150 0 0 0.2 0.2 {}
C {nfet.sym} 3120 5100 0 0 {name=Nia4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3140 5070 0 1 {name=l333 lab=pa}
C {lab_pin.sym} 3100 5100 0 0 {name=l334 lab=vmid}
C {lab_pin.sym} 3140 5130 0 1 {name=l335 lab=tail}
C {lab_pin.sym} 3140 5100 0 1 {name=l336 lab=vss}
T {nfin=2   repeated to average the offset, which sets the pair's output level} 3080 5150 0 0 0.2 0.2 {}
C {nfet.sym} 3640 5100 0 0 {name=Nib1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3660 5070 0 1 {name=l337 lab=pb}
C {lab_pin.sym} 3620 5100 0 0 {name=l338 lab=sense}
C {lab_pin.sym} 3660 5130 0 1 {name=l339 lab=tail}
C {lab_pin.sym} 3660 5100 0 1 {name=l340 lab=vss}
T {nfin=2   sense side} 3600 5150 0 0 0.2 0.2 {}
C {nfet.sym} 0 5340 0 0 {name=Nib2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 5310 0 1 {name=l341 lab=pb}
C {lab_pin.sym} -20 5340 0 0 {name=l342 lab=sense}
C {lab_pin.sym} 20 5370 0 1 {name=l343 lab=tail}
C {lab_pin.sym} 20 5340 0 1 {name=l344 lab=vss}
T {nfin=2   repeated to average the offset} -40 5390 0 0 0.2 0.2 {}
C {nfet.sym} 520 5340 0 0 {name=Nib3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 5310 0 1 {name=l345 lab=pb}
C {lab_pin.sym} 500 5340 0 0 {name=l346 lab=sense}
C {lab_pin.sym} 540 5370 0 1 {name=l347 lab=tail}
C {lab_pin.sym} 540 5340 0 1 {name=l348 lab=vss}
T {nfin=2   repeated to average the offset} 480 5390 0 0 0.2 0.2 {}
C {nfet.sym} 1040 5340 0 0 {name=Nib4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 5310 0 1 {name=l349 lab=pb}
C {lab_pin.sym} 1020 5340 0 0 {name=l350 lab=sense}
C {lab_pin.sym} 1060 5370 0 1 {name=l351 lab=tail}
C {lab_pin.sym} 1060 5340 0 1 {name=l352 lab=vss}
T {nfin=2   repeated to average the offset} 1000 5390 0 0 0.2 0.2 {}
C {res.sym} 1560 5340 0 0 {name=Rpa value="'20k*res_scale'" m=1}
C {lab_pin.sym} 1560 5310 0 0 {name=l353 lab=avdd}
C {lab_pin.sym} 1560 5370 0 0 {name=l354 lab=pa}
T {20k   load, about 11 uA a side} 1520 5390 0 0 0.2 0.2 {}
C {res.sym} 2080 5340 0 0 {name=Rpb value="'20k*res_scale'" m=1}
C {lab_pin.sym} 2080 5310 0 0 {name=l355 lab=avdd}
C {lab_pin.sym} 2080 5370 0 0 {name=l356 lab=pb}
T {20k   load, about 11 uA a side} 2040 5390 0 0 0.2 0.2 {}
C {res.sym} 2600 5340 0 0 {name=Rtail value="'5k*res_scale'" m=1}
C {lab_pin.sym} 2600 5310 0 0 {name=l357 lab=tail}
C {lab_pin.sym} 2600 5370 0 0 {name=l358 lab=vss}
T {5k   tail} 2560 5390 0 0 0.2 0.2 {}
C {capa.sym} 3120 5340 0 0 {name=Cb value="'50f*cap_scale'" m=1}
C {lab_pin.sym} 3120 5310 0 0 {name=l359 lab=pb}
C {lab_pin.sym} 3120 5370 0 0 {name=l360 lab=gb}
T {50f   stores the pair's offset, far above the next gate} 3080 5390 0 0 0.2 0.2 {}
C {pfet.sym} 3640 5340 0 0 {name=Nbp model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 3660 5310 0 1 {name=l361 lab=ob}
C {lab_pin.sym} 3620 5340 0 0 {name=l362 lab=gb}
C {lab_pin.sym} 3660 5370 0 1 {name=l363 lab=avdd}
C {lab_pin.sym} 3660 5340 0 1 {name=l364 lab=vdd}
T {nfin=2   second stage, gain 13 to 17} 3600 5390 0 0 0.2 0.2 {}
C {nfet.sym} 0 5580 0 0 {name=Nbn model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 5550 0 1 {name=l365 lab=ob}
C {lab_pin.sym} -20 5580 0 0 {name=l366 lab=gb}
C {lab_pin.sym} 20 5610 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 20 5580 0 1 {name=l368 lab=vss}
T {nfin=2   second stage, gain 13 to 17} -40 5630 0 0 0.2 0.2 {}
C {nfet.sym} 520 5580 0 0 {name=Nzbn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 5550 0 1 {name=l369 lab=gb}
C {lab_pin.sym} 500 5580 0 0 {name=l370 lab=driveb}
C {lab_pin.sym} 540 5610 0 1 {name=l371 lab=ob}
C {lab_pin.sym} 540 5580 0 1 {name=l372 lab=vss}
T {nfin=1   holds the second stage at its trip point while drive is low, one fin for little charge} 480 5630 0 0 0.2 0.2 {}
C {pfet.sym} 1040 5580 0 0 {name=Nzbp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 5550 0 1 {name=l373 lab=gb}
C {lab_pin.sym} 1020 5580 0 0 {name=l374 lab=drive}
C {lab_pin.sym} 1060 5610 0 1 {name=l375 lab=ob}
C {lab_pin.sym} 1060 5580 0 1 {name=l376 lab=vdd}
T {nfin=1   PMOS half} 1000 5630 0 0 0.2 0.2 {}
C {capa.sym} 1560 5580 0 0 {name=Cc value="'50f*cap_scale'" m=1}
C {lab_pin.sym} 1560 5550 0 0 {name=l377 lab=ob}
C {lab_pin.sym} 1560 5610 0 0 {name=l378 lab=gc}
T {50f   stores the second stage's offset} 1520 5630 0 0 0.2 0.2 {}
C {pfet.sym} 2080 5580 0 0 {name=Ncp model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 2100 5550 0 1 {name=l379 lab=oc}
C {lab_pin.sym} 2060 5580 0 0 {name=l380 lab=gc}
C {lab_pin.sym} 2100 5610 0 1 {name=l381 lab=ovdd}
C {lab_pin.sym} 2100 5580 0 1 {name=l382 lab=vdd}
T {nfin=48   output stage, sized for the slew of C1 after the fast clamp, lvt for a small trip current} 2040 5630 0 0 0.2 0.2 {}
C {nfet.sym} 2600 5580 0 0 {name=Ncn model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 2620 5550 0 1 {name=l383 lab=oc}
C {lab_pin.sym} 2580 5580 0 0 {name=l384 lab=gc}
C {lab_pin.sym} 2620 5610 0 1 {name=l385 lab=ovss}
C {lab_pin.sym} 2620 5580 0 1 {name=l386 lab=vss}
T {nfin=48   output stage, sized for the slew of C1 after the fast clamp, lvt for a small trip current} 2560 5630 0 0 0.2 0.2 {}
C {nfet.sym} 3120 5580 0 0 {name=Nzcn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3140 5550 0 1 {name=l387 lab=gc}
C {lab_pin.sym} 3100 5580 0 0 {name=l388 lab=driveb}
C {lab_pin.sym} 3140 5610 0 1 {name=l389 lab=oc}
C {lab_pin.sym} 3140 5580 0 1 {name=l390 lab=vss}
T {nfin=1   holds the output stage at its trip point while drive is low} 3080 5630 0 0 0.2 0.2 {}
C {pfet.sym} 3640 5580 0 0 {name=Nzcp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3660 5550 0 1 {name=l391 lab=gc}
C {lab_pin.sym} 3620 5580 0 0 {name=l392 lab=drive}
C {lab_pin.sym} 3660 5610 0 1 {name=l393 lab=oc}
C {lab_pin.sym} 3660 5580 0 1 {name=l394 lab=vdd}
T {nfin=1   PMOS half} 3600 5630 0 0 0.2 0.2 {}
C {nfet.sym} 0 5820 0 0 {name=Non model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 20 5790 0 1 {name=l395 lab=oc}
C {lab_pin.sym} -20 5820 0 0 {name=l396 lab=en}
C {lab_pin.sym} 20 5850 0 1 {name=l397 lab=oy}
C {lab_pin.sym} 20 5820 0 1 {name=l398 lab=vss}
T {nfin=48   output switch, about 240 ohm with its PMOS half at ss, closed while the loop is powered} -40 5870 0 0 0.2 0.2 {}
C {pfet.sym} 520 5820 0 0 {name=Nop model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 540 5790 0 1 {name=l399 lab=oc}
C {lab_pin.sym} 500 5820 0 0 {name=l400 lab=enb}
C {lab_pin.sym} 540 5850 0 1 {name=l401 lab=oy}
C {lab_pin.sym} 540 5820 0 1 {name=l402 lab=vdd}
T {nfin=48   PMOS half} 480 5870 0 0 0.2 0.2 {}
C {nfet.sym} 1040 5820 0 0 {name=Nwn model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 1060 5790 0 1 {name=l403 lab=oy}
C {lab_pin.sym} 1020 5820 0 0 {name=l404 lab=drived}
C {lab_pin.sym} 1060 5850 0 1 {name=l405 lab=vc1}
C {lab_pin.sym} 1060 5820 0 1 {name=l406 lab=vss}
T {nfin=48   output switch to vc1, closed while driving, between two mid-rail nodes while open} 1000 5870 0 0 0.2 0.2 {}
C {pfet.sym} 1560 5820 0 0 {name=Nwp model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 1580 5790 0 1 {name=l407 lab=oy}
C {lab_pin.sym} 1540 5820 0 0 {name=l408 lab=drivedb}
C {lab_pin.sym} 1580 5850 0 1 {name=l409 lab=vc1}
C {lab_pin.sym} 1580 5820 0 1 {name=l410 lab=vdd}
T {nfin=48   PMOS half} 1520 5870 0 0 0.2 0.2 {}
C {nfet.sym} 2080 5820 0 0 {name=Nyn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2100 5790 0 1 {name=l563 lab=oy}
C {lab_pin.sym} 2060 5820 0 0 {name=l564 lab=enb}
C {lab_pin.sym} 2100 5850 0 1 {name=l565 lab=keep}
C {lab_pin.sym} 2100 5820 0 1 {name=l566 lab=vss}
T {nfin=1   holds the switch midpoint on the keeper while the loop is off} 2040 5870 0 0 0.2 0.2 {}
C {pfet.sym} 2600 5820 0 0 {name=Nyp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 5790 0 1 {name=l567 lab=oy}
C {lab_pin.sym} 2580 5820 0 0 {name=l568 lab=en}
C {lab_pin.sym} 2620 5850 0 1 {name=l569 lab=keep}
C {lab_pin.sym} 2620 5820 0 1 {name=l570 lab=vdd}
T {nfin=1   PMOS half} 2560 5870 0 0 0.2 0.2 {}
C {nfet.sym} 3120 5820 0 0 {name=Nr1n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3140 5790 0 1 {name=l419 lab=sense}
C {lab_pin.sym} 3100 5820 0 0 {name=l420 lab=drivedb}
C {lab_pin.sym} 3140 5850 0 1 {name=l421 lab=vmid}
C {lab_pin.sym} 3140 5820 0 1 {name=l422 lab=vss}
T {nfin=1   sense input on vmid while not driving, so both gates sample vmid} 3080 5870 0 0 0.2 0.2 {}
C {pfet.sym} 3640 5820 0 0 {name=Nr1p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3660 5790 0 1 {name=l423 lab=sense}
C {lab_pin.sym} 3620 5820 0 0 {name=l424 lab=drived}
C {lab_pin.sym} 3660 5850 0 1 {name=l425 lab=vmid}
C {lab_pin.sym} 3660 5820 0 1 {name=l426 lab=vdd}
T {nfin=1   PMOS half} 3600 5870 0 0 0.2 0.2 {}
C {nfet.sym} 0 6060 0 0 {name=Nr2n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 6030 0 1 {name=l427 lab=sense}
C {lab_pin.sym} -20 6060 0 0 {name=l428 lab=drived}
C {lab_pin.sym} 20 6090 0 1 {name=l429 lab=vc1}
C {lab_pin.sym} 20 6060 0 1 {name=l430 lab=vss}
T {nfin=1   sense input on vc1 while driving} -40 6110 0 0 0.2 0.2 {}
C {pfet.sym} 520 6060 0 0 {name=Nr2p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 6030 0 1 {name=l431 lab=sense}
C {lab_pin.sym} 500 6060 0 0 {name=l432 lab=drivedb}
C {lab_pin.sym} 540 6090 0 1 {name=l433 lab=vc1}
C {lab_pin.sym} 540 6060 0 1 {name=l434 lab=vdd}
T {nfin=1   PMOS half} 480 6110 0 0 0.2 0.2 {}
T {SW2 ties vctrl to vc1 while cal = 1, and vc1 to the bias vmid after the nulling loop} 0 6390 0 0 0.3 0.3 {}
C {nfet.sym} 0 6480 0 0 {name=Nl1 model=nmos_lvt l=20n nfin=54}
C {lab_pin.sym} 20 6450 0 1 {name=l571 lab=vctrl}
C {lab_pin.sym} -20 6480 0 0 {name=l572 lab=cal}
C {lab_pin.sym} 20 6510 0 1 {name=l573 lab=vc1}
C {lab_pin.sym} 20 6480 0 1 {name=l574 lab=vss}
T {nfin=54   vctrl follows vc1 within 1 ns} -40 6530 0 0 0.2 0.2 {}
C {pfet.sym} 520 6480 0 0 {name=Nl2 model=pmos_lvt l=20n nfin=54}
C {lab_pin.sym} 540 6450 0 1 {name=l575 lab=vctrl}
C {lab_pin.sym} 500 6480 0 0 {name=l576 lab=calb}
C {lab_pin.sym} 540 6510 0 1 {name=l577 lab=vc1}
C {lab_pin.sym} 540 6480 0 1 {name=l578 lab=vdd}
T {nfin=54   PMOS half of the vctrl link} 480 6530 0 0 0.2 0.2 {}
C {nfet.sym} 1040 6480 0 0 {name=Nt1 model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 1060 6450 0 1 {name=l579 lab=vmid}
C {lab_pin.sym} 1020 6480 0 0 {name=l580 lab=tie}
C {lab_pin.sym} 1060 6510 0 1 {name=l581 lab=vc1}
C {lab_pin.sym} 1060 6480 0 1 {name=l582 lab=vss}
T {nfin=5   holds vc1 on the bias vmid for the rest of cal, small so that its release barely moves vmid} 1000 6530 0 0 0.2 0.2 {}
C {pfet.sym} 1560 6480 0 0 {name=Nt2 model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 1580 6450 0 1 {name=l583 lab=vmid}
C {lab_pin.sym} 1540 6480 0 0 {name=l584 lab=tieb}
C {lab_pin.sym} 1580 6510 0 1 {name=l585 lab=vc1}
C {lab_pin.sym} 1580 6480 0 1 {name=l586 lab=vdd}
T {nfin=5   PMOS half of the vmid tie} 1520 6530 0 0 0.2 0.2 {}
C {nfet.sym} 1040 6060 0 0 {name=Nhon model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 6030 0 1 {name=l587 lab=oc}
C {lab_pin.sym} 1020 6060 0 0 {name=l588 lab=enb}
C {lab_pin.sym} 1060 6090 0 1 {name=l589 lab=oy}
C {lab_pin.sym} 1060 6060 0 1 {name=l590 lab=vss}
T {nfin=1   ties the unpowered output stage to the switch midpoint while the loop is off, so that the stage has a DC path} 1000 6110 0 0 0.2 0.2 {}
C {pfet.sym} 1560 6060 0 0 {name=Nhop model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 6030 0 1 {name=l591 lab=oc}
C {lab_pin.sym} 1540 6060 0 0 {name=l592 lab=en}
C {lab_pin.sym} 1580 6090 0 1 {name=l593 lab=oy}
C {lab_pin.sym} 1580 6060 0 1 {name=l594 lab=vdd}
T {nfin=1   PMOS half} 1520 6110 0 0 0.2 0.2 {}
C {pfet.sym} 2080 6060 0 0 {name=Nhdp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2100 6030 0 1 {name=l595 lab=ovdd}
C {lab_pin.sym} 2060 6060 0 0 {name=l596 lab=en}
C {lab_pin.sym} 2100 6090 0 1 {name=l597 lab=oc}
C {lab_pin.sym} 2100 6060 0 1 {name=l598 lab=vdd}
T {nfin=1   ties the open header node to the output while the loop is off} 2040 6110 0 0 0.2 0.2 {}
C {nfet.sym} 2600 6060 0 0 {name=Nhsn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 6030 0 1 {name=l599 lab=ovss}
C {lab_pin.sym} 2580 6060 0 0 {name=l600 lab=enb}
C {lab_pin.sym} 2620 6090 0 1 {name=l601 lab=oc}
C {lab_pin.sym} 2620 6060 0 1 {name=l602 lab=vss}
T {nfin=1   ties the open footer node to the output while the loop is off} 2560 6110 0 0 0.2 0.2 {}
T {At the end of the first delay the divider stops, the isolation gate opens two stages later, the loop's holds open three stages after that, and the sense input and output switch move to vc1 two stages later again.} 0 6810 0 0 0.25 0.25 {}
T {The loop stores its offsets with both pair gates on the bias vmid and reaches vmid by gates only, so vc1 settles on the live bias output. The tie stays open while the loop runs, because a closed tie drags the 20 kOhm vmid onto C1.} 0 6850 0 0 0.25 0.25 {}
T {The idle holds of the divider node and of the output switch go to the keeper, not to vmid. Their leakage of tens of nA at 125 C would otherwise lift the idle vmid by tenths of a mV, which then relaxes while cal is high.} 0 6890 0 0 0.25 0.25 {}
T {Every switch on vc1 and vctrl sits between two mid-rail nodes while open, so an open NMOS (gate at vss) and an open PMOS (gate at vdd) both see a negative Vgs. The clamp bench reads 5.5 nA into the filter at ss with mismatch seed 1.} 0 6930 0 0 0.25 0.25 {}
T {The switches on mid, vc1 and vctrl and the keeper are single 20 nm devices. A stack of two between mid-rail nodes leaves a midpoint that neither open half holds at ff, and a keeper drawn as a stacked pair left the pump and loop decks at ff without an operating point. The fast clamp keeps its pairs, which share one midpoint a side, held on mid while the clamp is off. While the loop is off, 1-fin holds tie the output stage's header, footer and output to the switch midpoint, so that the unpowered stage has a DC path.} 0 6970 0 0 0.25 0.25 {}
