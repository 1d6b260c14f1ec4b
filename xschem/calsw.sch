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
T {Fast clamp pulse: high from the rise of cal until the RC delay has passed, lvt to keep the idle leakage low} 0 270 0 0 0.3 0.3 {}
C {pfet.sym} 0 360 0 0 {name=Ncip model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 330 0 1 {name=l9 lab=calinv}
C {lab_pin.sym} -20 360 0 0 {name=l10 lab=cal}
C {lab_pin.sym} 20 390 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 360 0 1 {name=l12 lab=vdd}
T {nfin=2   cal inverter} -40 410 0 0 0.2 0.2 {}
C {nfet.sym} 520 360 0 0 {name=Ncin model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 330 0 1 {name=l13 lab=calinv}
C {lab_pin.sym} 500 360 0 0 {name=l14 lab=cal}
C {lab_pin.sym} 540 390 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 540 360 0 1 {name=l16 lab=vss}
T {nfin=2   cal inverter} 480 410 0 0 0.2 0.2 {}
C {pfet.sym} 1040 360 0 0 {name=Ncbp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 330 0 1 {name=l17 lab=calbuf}
C {lab_pin.sym} 1020 360 0 0 {name=l18 lab=calinv}
C {lab_pin.sym} 1060 390 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1060 360 0 1 {name=l20 lab=vdd}
T {nfin=2   buffer that drives the delay} 1000 410 0 0 0.2 0.2 {}
C {nfet.sym} 1560 360 0 0 {name=Ncbn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 330 0 1 {name=l21 lab=calbuf}
C {lab_pin.sym} 1540 360 0 0 {name=l22 lab=calinv}
C {lab_pin.sym} 1580 390 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1580 360 0 1 {name=l24 lab=vss}
T {nfin=2   buffer that drives the delay} 1520 410 0 0 0.2 0.2 {}
C {res.sym} 2080 360 0 0 {name=Rd value="'150k*res_scale'" m=1}
C {lab_pin.sym} 2080 330 0 0 {name=l25 lab=calbuf}
C {lab_pin.sym} 2080 390 0 0 {name=l26 lab=delay}
T {150k with Cd: 21 ns pulse at tt, 31 ns at ss, 13 ns at ff} 2040 410 0 0 0.2 0.2 {}
C {capa.sym} 2600 360 0 0 {name=Cd value="'0.2p*cap_scale'" m=1}
C {lab_pin.sym} 2600 330 0 0 {name=l27 lab=delay}
C {lab_pin.sym} 2600 390 0 0 {name=l28 lab=vss}
T {0.2p   delay capacitor} 2560 410 0 0 0.2 0.2 {}
C {nfet.sym} 3120 360 0 0 {name=Nrst model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 3140 330 0 1 {name=l29 lab=delay}
C {lab_pin.sym} 3100 360 0 0 {name=l30 lab=calinv}
C {lab_pin.sym} 3140 390 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 3140 360 0 1 {name=l32 lab=vss}
T {nfin=8   empties Cd within 0.1 ns when cal falls, so a new cal gets the whole pulse} 3080 410 0 0 0.2 0.2 {}
C {pfet.sym} 3640 360 0 0 {name=Nd1p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3660 330 0 1 {name=l33 lab=delay1}
C {lab_pin.sym} 3620 360 0 0 {name=l34 lab=delay}
C {lab_pin.sym} 3660 390 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 3660 360 0 1 {name=l36 lab=vdd}
T {nfin=1   first of three stages that square the RC ramp} 3600 410 0 0 0.2 0.2 {}
C {nfet.sym} 0 600 0 0 {name=Nd1n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 1 {name=l37 lab=delay1}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=delay}
C {lab_pin.sym} 20 630 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l40 lab=vss}
T {nfin=1   first squaring stage} -40 650 0 0 0.2 0.2 {}
C {pfet.sym} 520 600 0 0 {name=Nd2p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 570 0 1 {name=l41 lab=delay2}
C {lab_pin.sym} 500 600 0 0 {name=l42 lab=delay1}
C {lab_pin.sym} 540 630 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 540 600 0 1 {name=l44 lab=vdd}
T {nfin=2   second squaring stage} 480 650 0 0 0.2 0.2 {}
C {nfet.sym} 1040 600 0 0 {name=Nd2n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 570 0 1 {name=l45 lab=delay2}
C {lab_pin.sym} 1020 600 0 0 {name=l46 lab=delay1}
C {lab_pin.sym} 1060 630 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1060 600 0 1 {name=l48 lab=vss}
T {nfin=2   second squaring stage} 1000 650 0 0 0.2 0.2 {}
C {pfet.sym} 1560 600 0 0 {name=Nd3p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1580 570 0 1 {name=l49 lab=delayinv}
C {lab_pin.sym} 1540 600 0 0 {name=l50 lab=delay2}
C {lab_pin.sym} 1580 630 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1580 600 0 1 {name=l52 lab=vdd}
T {nfin=4   third squaring stage} 1520 650 0 0 0.2 0.2 {}
C {nfet.sym} 2080 600 0 0 {name=Nd3n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2100 570 0 1 {name=l53 lab=delayinv}
C {lab_pin.sym} 2060 600 0 0 {name=l54 lab=delay2}
C {lab_pin.sym} 2100 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2100 600 0 1 {name=l56 lab=vss}
T {nfin=4   third squaring stage} 2040 650 0 0 0.2 0.2 {}
C {pfet.sym} 2600 600 0 0 {name=Nfap model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2620 570 0 1 {name=l57 lab=fastb}
C {lab_pin.sym} 2580 600 0 0 {name=l58 lab=calbuf}
C {lab_pin.sym} 2620 630 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2620 600 0 1 {name=l60 lab=vdd}
T {nfin=8   NAND, drives the PMOS of the isolation gate} 2560 650 0 0 0.2 0.2 {}
C {pfet.sym} 3120 600 0 0 {name=Nfbp model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 3140 570 0 1 {name=l61 lab=fastb}
C {lab_pin.sym} 3100 600 0 0 {name=l62 lab=delayinv}
C {lab_pin.sym} 3140 630 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 3140 600 0 1 {name=l64 lab=vdd}
T {nfin=8   NAND pull-up} 3080 650 0 0 0.2 0.2 {}
C {nfet.sym} 3640 600 0 0 {name=Nfan model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 3660 570 0 1 {name=l65 lab=fastb}
C {lab_pin.sym} 3620 600 0 0 {name=l66 lab=calbuf}
C {lab_pin.sym} 3660 630 0 1 {name=l67 lab=fastx}
C {lab_pin.sym} 3660 600 0 1 {name=l68 lab=vss}
T {nfin=8   NAND series pair} 3600 650 0 0 0.2 0.2 {}
C {nfet.sym} 0 840 0 0 {name=Nfbn model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 810 0 1 {name=l69 lab=fastx}
C {lab_pin.sym} -20 840 0 0 {name=l70 lab=delayinv}
C {lab_pin.sym} 20 870 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 20 840 0 1 {name=l72 lab=vss}
T {nfin=8   NAND series pair} -40 890 0 0 0.2 0.2 {}
C {pfet.sym} 520 840 0 0 {name=Nfip model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 540 810 0 1 {name=l73 lab=fast}
C {lab_pin.sym} 500 840 0 0 {name=l74 lab=fastb}
C {lab_pin.sym} 540 870 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 540 840 0 1 {name=l76 lab=vdd}
T {nfin=8   drives the NMOS of the isolation gate} 480 890 0 0 0.2 0.2 {}
C {nfet.sym} 1040 840 0 0 {name=Nfin model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1060 810 0 1 {name=l77 lab=fast}
C {lab_pin.sym} 1020 840 0 0 {name=l78 lab=fastb}
C {lab_pin.sym} 1060 870 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1060 840 0 1 {name=l80 lab=vss}
T {nfin=8   drives the NMOS of the isolation gate} 1000 890 0 0 0.2 0.2 {}
C {pfet.sym} 1560 840 0 0 {name=Nfdp model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1580 810 0 1 {name=l81 lab=fastdb}
C {lab_pin.sym} 1540 840 0 0 {name=l82 lab=fast}
C {lab_pin.sym} 1580 870 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1580 840 0 1 {name=l84 lab=vdd}
T {nfin=16   drives the 1872 fins of Nk2, one stage after the gate opens} 1520 890 0 0 0.2 0.2 {}
C {nfet.sym} 2080 840 0 0 {name=Nfdn model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2100 810 0 1 {name=l85 lab=fastdb}
C {lab_pin.sym} 2060 840 0 0 {name=l86 lab=fast}
C {lab_pin.sym} 2100 870 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2100 840 0 1 {name=l88 lab=vss}
T {nfin=16   drives the 1872 fins of Nk2} 2040 890 0 0 0.2 0.2 {}
C {pfet.sym} 2600 840 0 0 {name=Nfep model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2620 810 0 1 {name=l89 lab=fastd}
C {lab_pin.sym} 2580 840 0 0 {name=l90 lab=fastdb}
C {lab_pin.sym} 2620 870 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2620 840 0 1 {name=l92 lab=vdd}
T {nfin=16   drives the 1248 fins of Nk1, two stages after the gate opens} 2560 890 0 0 0.2 0.2 {}
C {nfet.sym} 3120 840 0 0 {name=Nfen model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 3140 810 0 1 {name=l93 lab=fastd}
C {lab_pin.sym} 3100 840 0 0 {name=l94 lab=fastdb}
C {lab_pin.sym} 3140 870 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 3140 840 0 1 {name=l96 lab=vss}
T {nfin=16   drives the 1248 fins of Nk1} 3080 890 0 0 0.2 0.2 {}
T {Fast clamp: 624 times the bias vmid divider, so that its midpoint follows the idle vmid over corners} 0 1110 0 0 0.3 0.3 {}
C {res.sym} 0 1200 0 0 {name=Rk1 value="'64.1*res_scale'" m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 0 1230 0 0 {name=l98 lab=ht}
T {64.1 ohm   40k of the bias divider over 624} -40 1250 0 0 0.2 0.2 {}
C {nfet.sym} 520 1200 0 0 {name=Nk1a model=nmos_lvt l=40n nfin=312}
C {lab_pin.sym} 540 1170 0 1 {name=l99 lab=ht}
C {lab_pin.sym} 500 1200 0 0 {name=l100 lab=fastd}
C {lab_pin.sym} 540 1230 0 1 {name=l101 lab=mid}
C {lab_pin.sym} 540 1200 0 1 {name=l102 lab=vss}
T {nfin=312 l=40n   quarter of 624 x the bias NMOS switch} 480 1250 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1200 0 0 {name=Nk1b model=nmos_lvt l=40n nfin=312}
C {lab_pin.sym} 1060 1170 0 1 {name=l103 lab=ht}
C {lab_pin.sym} 1020 1200 0 0 {name=l104 lab=fastd}
C {lab_pin.sym} 1060 1230 0 1 {name=l105 lab=mid}
C {lab_pin.sym} 1060 1200 0 1 {name=l106 lab=vss}
T {nfin=312 l=40n   repeated to average the mismatch} 1000 1250 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1200 0 0 {name=Nk1c model=nmos_lvt l=40n nfin=312}
C {lab_pin.sym} 1580 1170 0 1 {name=l107 lab=ht}
C {lab_pin.sym} 1540 1200 0 0 {name=l108 lab=fastd}
C {lab_pin.sym} 1580 1230 0 1 {name=l109 lab=mid}
C {lab_pin.sym} 1580 1200 0 1 {name=l110 lab=vss}
T {nfin=312 l=40n   repeated to average the mismatch} 1520 1250 0 0 0.2 0.2 {}
C {nfet.sym} 2080 1200 0 0 {name=Nk1d model=nmos_lvt l=40n nfin=312}
C {lab_pin.sym} 2100 1170 0 1 {name=l111 lab=ht}
C {lab_pin.sym} 2060 1200 0 0 {name=l112 lab=fastd}
C {lab_pin.sym} 2100 1230 0 1 {name=l113 lab=mid}
C {lab_pin.sym} 2100 1200 0 1 {name=l114 lab=vss}
T {nfin=312 l=40n   repeated to average the mismatch} 2040 1250 0 0 0.2 0.2 {}
C {pfet.sym} 2600 1200 0 0 {name=Nk2a model=pmos_lvt l=40n nfin=468}
C {lab_pin.sym} 2620 1170 0 1 {name=l115 lab=mid}
C {lab_pin.sym} 2580 1200 0 0 {name=l116 lab=fastdb}
C {lab_pin.sym} 2620 1230 0 1 {name=l117 lab=lt}
C {lab_pin.sym} 2620 1200 0 1 {name=l118 lab=vdd}
T {nfin=468 l=40n   quarter of 624 x the bias PMOS switch} 2560 1250 0 0 0.2 0.2 {}
C {pfet.sym} 3120 1200 0 0 {name=Nk2b model=pmos_lvt l=40n nfin=468}
C {lab_pin.sym} 3140 1170 0 1 {name=l119 lab=mid}
C {lab_pin.sym} 3100 1200 0 0 {name=l120 lab=fastdb}
C {lab_pin.sym} 3140 1230 0 1 {name=l121 lab=lt}
C {lab_pin.sym} 3140 1200 0 1 {name=l122 lab=vdd}
T {nfin=468 l=40n   repeated to average the mismatch} 3080 1250 0 0 0.2 0.2 {}
C {pfet.sym} 3640 1200 0 0 {name=Nk2c model=pmos_lvt l=40n nfin=468}
C {lab_pin.sym} 3660 1170 0 1 {name=l123 lab=mid}
C {lab_pin.sym} 3620 1200 0 0 {name=l124 lab=fastdb}
C {lab_pin.sym} 3660 1230 0 1 {name=l125 lab=lt}
C {lab_pin.sym} 3660 1200 0 1 {name=l126 lab=vdd}
T {nfin=468 l=40n   repeated to average the mismatch} 3600 1250 0 0 0.2 0.2 {}
C {pfet.sym} 0 1440 0 0 {name=Nk2d model=pmos_lvt l=40n nfin=468}
C {lab_pin.sym} 20 1410 0 1 {name=l127 lab=mid}
C {lab_pin.sym} -20 1440 0 0 {name=l128 lab=fastdb}
C {lab_pin.sym} 20 1470 0 1 {name=l129 lab=lt}
C {lab_pin.sym} 20 1440 0 1 {name=l130 lab=vdd}
T {nfin=468 l=40n   repeated to average the mismatch} -40 1490 0 0 0.2 0.2 {}
C {res.sym} 520 1440 0 0 {name=Rk2 value="'64.1*res_scale'" m=1}
C {lab_pin.sym} 520 1410 0 0 {name=l131 lab=lt}
C {lab_pin.sym} 520 1470 0 0 {name=l132 lab=vss}
T {64.1 ohm   matched to Rk1} 480 1490 0 0 0.2 0.2 {}
T {The fast clamp reaches vc1 through an isolation gate, which opens before the divider stops, so that the divider's turn-off never kicks C1} 0 1710 0 0 0.3 0.3 {}
C {nfet.sym} 0 1800 0 0 {name=Ngn model=nmos_lvt l=20n nfin=800}
C {lab_pin.sym} 20 1770 0 1 {name=l133 lab=mid}
C {lab_pin.sym} -20 1800 0 0 {name=l134 lab=fast}
C {lab_pin.sym} 20 1830 0 1 {name=l135 lab=vc1}
C {lab_pin.sym} 20 1800 0 1 {name=l136 lab=vss}
T {nfin=800   isolation gate: 12 to 18 ohm with Ngp over vmid +-0.13 V at ss} -40 1850 0 0 0.2 0.2 {}
C {pfet.sym} 520 1800 0 0 {name=Ngp model=pmos_lvt l=20n nfin=800}
C {lab_pin.sym} 540 1770 0 1 {name=l137 lab=mid}
C {lab_pin.sym} 500 1800 0 0 {name=l138 lab=fastb}
C {lab_pin.sym} 540 1830 0 1 {name=l139 lab=vc1}
C {lab_pin.sym} 540 1800 0 1 {name=l140 lab=vdd}
T {nfin=800   PMOS half of the isolation gate} 480 1850 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1800 0 0 {name=Nhn model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1060 1770 0 1 {name=l141 lab=mid}
C {lab_pin.sym} 1020 1800 0 0 {name=l142 lab=fastb}
C {lab_pin.sym} 1060 1830 0 1 {name=l143 lab=vmid}
C {lab_pin.sym} 1060 1800 0 1 {name=l144 lab=vss}
T {nfin=1 l=40n   holds the idle divider node at vmid, so the open gate sees a negative Vgs} 1000 1850 0 0 0.2 0.2 {}
C {pfet.sym} 1560 1800 0 0 {name=Nhp model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1580 1770 0 1 {name=l145 lab=mid}
C {lab_pin.sym} 1540 1800 0 0 {name=l146 lab=fast}
C {lab_pin.sym} 1580 1830 0 1 {name=l147 lab=vmid}
C {lab_pin.sym} 1580 1800 0 1 {name=l148 lab=vdd}
T {nfin=1 l=40n   PMOS half of the hold} 1520 1850 0 0 0.2 0.2 {}
T {SW2 ties vctrl and vmid to vc1 while cal = 1} 0 2070 0 0 0.3 0.3 {}
C {nfet.sym} 0 2160 0 0 {name=Nl1 model=nmos_lvt l=40n nfin=80}
C {lab_pin.sym} 20 2130 0 1 {name=l149 lab=vctrl}
C {lab_pin.sym} -20 2160 0 0 {name=l150 lab=cal}
C {lab_pin.sym} 20 2190 0 1 {name=l151 lab=vc1}
C {lab_pin.sym} 20 2160 0 1 {name=l152 lab=vss}
T {nfin=80 l=40n   vctrl follows vc1 within 1 ns} -40 2210 0 0 0.2 0.2 {}
C {pfet.sym} 520 2160 0 0 {name=Nl2 model=pmos_lvt l=40n nfin=80}
C {lab_pin.sym} 540 2130 0 1 {name=l153 lab=vctrl}
C {lab_pin.sym} 500 2160 0 0 {name=l154 lab=calb}
C {lab_pin.sym} 540 2190 0 1 {name=l155 lab=vc1}
C {lab_pin.sym} 540 2160 0 1 {name=l156 lab=vdd}
T {nfin=80 l=40n   PMOS half of the vctrl link} 480 2210 0 0 0.2 0.2 {}
C {nfet.sym} 1040 2160 0 0 {name=Nt1 model=nmos_lvt l=40n nfin=100}
C {lab_pin.sym} 1060 2130 0 1 {name=l157 lab=vmid}
C {lab_pin.sym} 1020 2160 0 0 {name=l158 lab=cal}
C {lab_pin.sym} 1060 2190 0 1 {name=l159 lab=vc1}
C {lab_pin.sym} 1060 2160 0 1 {name=l160 lab=vss}
T {nfin=100 l=40n   pulls vc1 to the idle vmid once the fast clamp stops} 1000 2210 0 0 0.2 0.2 {}
C {pfet.sym} 1560 2160 0 0 {name=Nt2 model=pmos_lvt l=40n nfin=100}
C {lab_pin.sym} 1580 2130 0 1 {name=l161 lab=vmid}
C {lab_pin.sym} 1540 2160 0 0 {name=l162 lab=calb}
C {lab_pin.sym} 1580 2190 0 1 {name=l163 lab=vc1}
C {lab_pin.sym} 1580 2160 0 1 {name=l164 lab=vdd}
T {nfin=100 l=40n   PMOS half of the vmid tie} 1520 2210 0 0 0.2 0.2 {}
T {Every switch on vc1 and vctrl sits between two mid-rail nodes, so an open NMOS (gate at vss) and an open PMOS (gate at vdd) both see a negative Vgs and leak less than 12 nA at 125 C.} 0 2400 0 0 0.25 0.25 {}
