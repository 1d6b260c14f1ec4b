v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=iin}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=band4}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=band3}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=band2}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=band1}
C {iopin.sym} -200 -250 0 0 {name=p6 lab=band0}
C {iopin.sym} -200 -220 0 0 {name=p7 lab=iout}
C {iopin.sym} -200 -190 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 -160 0 0 {name=p9 lab=vss}
T {input} 0 -90 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=Nd1 model=pmos_slvt l=40n nfin=100}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iin}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iin}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {nfin=100 x9   input diode: Vsg 0.28 V at ss and 2.2 mA} -40 50 0 0 0.2 0.2 {}
C {pfet.sym} 360 0 0 0 {name=Nd2 model=pmos_slvt l=40n nfin=100}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=iin}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=iin}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
T {nfin=100 x9   input diode: Vsg 0.28 V at ss and 2.2 mA} 320 50 0 0 0.2 0.2 {}
C {pfet.sym} 720 0 0 0 {name=Nd3 model=pmos_slvt l=40n nfin=100}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=iin}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=iin}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
T {nfin=100 x9   input diode: Vsg 0.28 V at ss and 2.2 mA} 680 50 0 0 0.2 0.2 {}
C {pfet.sym} 1080 0 0 0 {name=Nd4 model=pmos_slvt l=40n nfin=100}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=iin}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=iin}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vdd}
T {nfin=100 x9   input diode: Vsg 0.28 V at ss and 2.2 mA} 1040 50 0 0 0.2 0.2 {}
C {pfet.sym} 1440 0 0 0 {name=Nd5 model=pmos_slvt l=40n nfin=100}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=iin}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=iin}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vdd}
T {nfin=100 x9   input diode: Vsg 0.28 V at ss and 2.2 mA} 1400 50 0 0 0.2 0.2 {}
C {pfet.sym} 1800 0 0 0 {name=Nd6 model=pmos_slvt l=40n nfin=100}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=iin}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=iin}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vdd}
T {nfin=100 x9   input diode: Vsg 0.28 V at ss and 2.2 mA} 1760 50 0 0 0.2 0.2 {}
C {pfet.sym} 2160 0 0 0 {name=Nd7 model=pmos_slvt l=40n nfin=100}
C {lab_pin.sym} 2180 -30 0 1 {name=l25 lab=iin}
C {lab_pin.sym} 2140 0 0 0 {name=l26 lab=iin}
C {lab_pin.sym} 2180 30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 2180 0 0 1 {name=l28 lab=vdd}
T {nfin=100 x9   input diode: Vsg 0.28 V at ss and 2.2 mA} 2120 50 0 0 0.2 0.2 {}
C {pfet.sym} 2520 0 0 0 {name=Nd8 model=pmos_slvt l=40n nfin=100}
C {lab_pin.sym} 2540 -30 0 1 {name=l29 lab=iin}
C {lab_pin.sym} 2500 0 0 0 {name=l30 lab=iin}
C {lab_pin.sym} 2540 30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2540 0 0 1 {name=l32 lab=vdd}
T {nfin=100 x9   input diode: Vsg 0.28 V at ss and 2.2 mA} 2480 50 0 0 0.2 0.2 {}
C {pfet.sym} 0 260 0 0 {name=Nd9 model=pmos_slvt l=40n nfin=100}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=iin}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=iin}
C {lab_pin.sym} 20 290 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l36 lab=vdd}
T {nfin=100 x9   input diode: Vsg 0.28 V at ss and 2.2 mA} -40 310 0 0 0.2 0.2 {}
T {eight units, always on} 0 430 0 0 0.3 0.3 {}
C {pfet.sym} 0 520 0 0 {name=Nu1 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 20 490 0 1 {name=l37 lab=iout}
C {lab_pin.sym} -20 520 0 0 {name=l38 lab=iin}
C {lab_pin.sym} 20 550 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l40 lab=vdd}
T {nfin=24   half unit: two instances a unit average their offsets} -40 570 0 0 0.2 0.2 {}
C {pfet.sym} 360 520 0 0 {name=Nu2 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 380 490 0 1 {name=l41 lab=iout}
C {lab_pin.sym} 340 520 0 0 {name=l42 lab=iin}
C {lab_pin.sym} 380 550 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 380 520 0 1 {name=l44 lab=vdd}
T {nfin=24   half unit: two instances a unit average their offsets} 320 570 0 0 0.2 0.2 {}
C {pfet.sym} 720 520 0 0 {name=Nu3 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 740 490 0 1 {name=l45 lab=iout}
C {lab_pin.sym} 700 520 0 0 {name=l46 lab=iin}
C {lab_pin.sym} 740 550 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 740 520 0 1 {name=l48 lab=vdd}
T {nfin=24   half unit: two instances a unit average their offsets} 680 570 0 0 0.2 0.2 {}
C {pfet.sym} 1080 520 0 0 {name=Nu4 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 1100 490 0 1 {name=l49 lab=iout}
C {lab_pin.sym} 1060 520 0 0 {name=l50 lab=iin}
C {lab_pin.sym} 1100 550 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1100 520 0 1 {name=l52 lab=vdd}
T {nfin=24   half unit: two instances a unit average their offsets} 1040 570 0 0 0.2 0.2 {}
C {pfet.sym} 1440 520 0 0 {name=Nu5 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 1460 490 0 1 {name=l53 lab=iout}
C {lab_pin.sym} 1420 520 0 0 {name=l54 lab=iin}
C {lab_pin.sym} 1460 550 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1460 520 0 1 {name=l56 lab=vdd}
T {nfin=24   half unit: two instances a unit average their offsets} 1400 570 0 0 0.2 0.2 {}
C {pfet.sym} 1800 520 0 0 {name=Nu6 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 1820 490 0 1 {name=l57 lab=iout}
C {lab_pin.sym} 1780 520 0 0 {name=l58 lab=iin}
C {lab_pin.sym} 1820 550 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1820 520 0 1 {name=l60 lab=vdd}
T {nfin=24   half unit: two instances a unit average their offsets} 1760 570 0 0 0.2 0.2 {}
C {pfet.sym} 2160 520 0 0 {name=Nu7 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 2180 490 0 1 {name=l61 lab=iout}
C {lab_pin.sym} 2140 520 0 0 {name=l62 lab=iin}
C {lab_pin.sym} 2180 550 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2180 520 0 1 {name=l64 lab=vdd}
T {nfin=24   half unit: two instances a unit average their offsets} 2120 570 0 0 0.2 0.2 {}
C {pfet.sym} 2520 520 0 0 {name=Nu8 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 2540 490 0 1 {name=l65 lab=iout}
C {lab_pin.sym} 2500 520 0 0 {name=l66 lab=iin}
C {lab_pin.sym} 2540 550 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2540 520 0 1 {name=l68 lab=vdd}
T {nfin=24   half unit: two instances a unit average their offsets} 2480 570 0 0 0.2 0.2 {}
C {pfet.sym} 0 780 0 0 {name=Nu9 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 20 750 0 1 {name=l69 lab=iout}
C {lab_pin.sym} -20 780 0 0 {name=l70 lab=iin}
C {lab_pin.sym} 20 810 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 20 780 0 1 {name=l72 lab=vdd}
T {nfin=24   half unit: two instances a unit average their offsets} -40 830 0 0 0.2 0.2 {}
C {pfet.sym} 360 780 0 0 {name=Nu10 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 380 750 0 1 {name=l73 lab=iout}
C {lab_pin.sym} 340 780 0 0 {name=l74 lab=iin}
C {lab_pin.sym} 380 810 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 380 780 0 1 {name=l76 lab=vdd}
T {nfin=24   half unit: two instances a unit average their offsets} 320 830 0 0 0.2 0.2 {}
C {pfet.sym} 720 780 0 0 {name=Nu11 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 740 750 0 1 {name=l77 lab=iout}
C {lab_pin.sym} 700 780 0 0 {name=l78 lab=iin}
C {lab_pin.sym} 740 810 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 740 780 0 1 {name=l80 lab=vdd}
T {nfin=24   half unit: two instances a unit average their offsets} 680 830 0 0 0.2 0.2 {}
C {pfet.sym} 1080 780 0 0 {name=Nu12 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 1100 750 0 1 {name=l81 lab=iout}
C {lab_pin.sym} 1060 780 0 0 {name=l82 lab=iin}
C {lab_pin.sym} 1100 810 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1100 780 0 1 {name=l84 lab=vdd}
T {nfin=24   half unit: two instances a unit average their offsets} 1040 830 0 0 0.2 0.2 {}
C {pfet.sym} 1440 780 0 0 {name=Nu13 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 1460 750 0 1 {name=l85 lab=iout}
C {lab_pin.sym} 1420 780 0 0 {name=l86 lab=iin}
C {lab_pin.sym} 1460 810 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1460 780 0 1 {name=l88 lab=vdd}
T {nfin=24   half unit: two instances a unit average their offsets} 1400 830 0 0 0.2 0.2 {}
C {pfet.sym} 1800 780 0 0 {name=Nu14 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 1820 750 0 1 {name=l89 lab=iout}
C {lab_pin.sym} 1780 780 0 0 {name=l90 lab=iin}
C {lab_pin.sym} 1820 810 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1820 780 0 1 {name=l92 lab=vdd}
T {nfin=24   half unit: two instances a unit average their offsets} 1760 830 0 0 0.2 0.2 {}
C {pfet.sym} 2160 780 0 0 {name=Nu15 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 2180 750 0 1 {name=l93 lab=iout}
C {lab_pin.sym} 2140 780 0 0 {name=l94 lab=iin}
C {lab_pin.sym} 2180 810 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2180 780 0 1 {name=l96 lab=vdd}
T {nfin=24   half unit: two instances a unit average their offsets} 2120 830 0 0 0.2 0.2 {}
C {pfet.sym} 2520 780 0 0 {name=Nu16 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 2540 750 0 1 {name=l97 lab=iout}
C {lab_pin.sym} 2500 780 0 0 {name=l98 lab=iin}
C {lab_pin.sym} 2540 810 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2540 780 0 1 {name=l100 lab=vdd}
T {nfin=24   half unit: two instances a unit average their offsets} 2480 830 0 0 0.2 0.2 {}
T {band bit 0} 0 950 0 0 0.3 0.3 {}
C {pfet.sym} 0 1040 0 0 {name=Nu17 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 20 1010 0 1 {name=l101 lab=iout}
C {lab_pin.sym} -20 1040 0 0 {name=l102 lab=g0}
C {lab_pin.sym} 20 1070 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 20 1040 0 1 {name=l104 lab=vdd}
T {nfin=24   half unit, gate switched} -40 1090 0 0 0.2 0.2 {}
C {pfet.sym} 360 1040 0 0 {name=Nu18 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 380 1010 0 1 {name=l105 lab=iout}
C {lab_pin.sym} 340 1040 0 0 {name=l106 lab=g0}
C {lab_pin.sym} 380 1070 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 380 1040 0 1 {name=l108 lab=vdd}
T {nfin=24   half unit, gate switched} 320 1090 0 0 0.2 0.2 {}
C {pfet.sym} 720 1040 0 0 {name=Npp0 model=pmos_slvt l=20n nfin=512}
C {lab_pin.sym} 740 1010 0 1 {name=l109 lab=g0}
C {lab_pin.sym} 700 1040 0 0 {name=l110 lab=bandb0}
C {lab_pin.sym} 740 1070 0 1 {name=l111 lab=iin}
C {lab_pin.sym} 740 1040 0 1 {name=l112 lab=vdd}
T {nfin=512   gate switch: its channel noise lands on the unit gates, so it is wide} 680 1090 0 0 0.2 0.2 {}
C {nfet.sym} 1080 1040 0 0 {name=Npn0 model=nmos_slvt l=20n nfin=512}
C {lab_pin.sym} 1100 1010 0 1 {name=l113 lab=g0}
C {lab_pin.sym} 1060 1040 0 0 {name=l114 lab=band0}
C {lab_pin.sym} 1100 1070 0 1 {name=l115 lab=iin}
C {lab_pin.sym} 1100 1040 0 1 {name=l116 lab=vss}
T {nfin=512   gate switch, NMOS half} 1040 1090 0 0 0.2 0.2 {}
C {pfet.sym} 1440 1040 0 0 {name=Nup0 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1460 1010 0 1 {name=l117 lab=g0}
C {lab_pin.sym} 1420 1040 0 0 {name=l118 lab=band0}
C {lab_pin.sym} 1460 1070 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1460 1040 0 1 {name=l120 lab=vdd}
T {nfin=8   holds the group off, pulls the wide switch node up within a band step} 1400 1090 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1040 0 0 {name=Nip0 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1820 1010 0 1 {name=l121 lab=bandb0}
C {lab_pin.sym} 1780 1040 0 0 {name=l122 lab=band0}
C {lab_pin.sym} 1820 1070 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1820 1040 0 1 {name=l124 lab=vdd}
T {nfin=8   inverter, drives the wide switch} 1760 1090 0 0 0.2 0.2 {}
C {nfet.sym} 2160 1040 0 0 {name=Nin0 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 2180 1010 0 1 {name=l125 lab=bandb0}
C {lab_pin.sym} 2140 1040 0 0 {name=l126 lab=band0}
C {lab_pin.sym} 2180 1070 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2180 1040 0 1 {name=l128 lab=vss}
T {nfin=8   inverter, drives the wide switch} 2120 1090 0 0 0.2 0.2 {}
T {band bit 1} 0 1210 0 0 0.3 0.3 {}
C {pfet.sym} 0 1300 0 0 {name=Nu19 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 20 1270 0 1 {name=l129 lab=iout}
C {lab_pin.sym} -20 1300 0 0 {name=l130 lab=g1}
C {lab_pin.sym} 20 1330 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=l132 lab=vdd}
T {nfin=24   half unit, gate switched} -40 1350 0 0 0.2 0.2 {}
C {pfet.sym} 360 1300 0 0 {name=Nu20 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 380 1270 0 1 {name=l133 lab=iout}
C {lab_pin.sym} 340 1300 0 0 {name=l134 lab=g1}
C {lab_pin.sym} 380 1330 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 380 1300 0 1 {name=l136 lab=vdd}
T {nfin=24   half unit, gate switched} 320 1350 0 0 0.2 0.2 {}
C {pfet.sym} 720 1300 0 0 {name=Nu21 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 740 1270 0 1 {name=l137 lab=iout}
C {lab_pin.sym} 700 1300 0 0 {name=l138 lab=g1}
C {lab_pin.sym} 740 1330 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 740 1300 0 1 {name=l140 lab=vdd}
T {nfin=24   half unit, gate switched} 680 1350 0 0 0.2 0.2 {}
C {pfet.sym} 1080 1300 0 0 {name=Nu22 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 1100 1270 0 1 {name=l141 lab=iout}
C {lab_pin.sym} 1060 1300 0 0 {name=l142 lab=g1}
C {lab_pin.sym} 1100 1330 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1100 1300 0 1 {name=l144 lab=vdd}
T {nfin=24   half unit, gate switched} 1040 1350 0 0 0.2 0.2 {}
C {pfet.sym} 1440 1300 0 0 {name=Npp1 model=pmos_slvt l=20n nfin=512}
C {lab_pin.sym} 1460 1270 0 1 {name=l145 lab=g1}
C {lab_pin.sym} 1420 1300 0 0 {name=l146 lab=bandb1}
C {lab_pin.sym} 1460 1330 0 1 {name=l147 lab=iin}
C {lab_pin.sym} 1460 1300 0 1 {name=l148 lab=vdd}
T {nfin=512   gate switch: its channel noise lands on the unit gates, so it is wide} 1400 1350 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1300 0 0 {name=Npn1 model=nmos_slvt l=20n nfin=512}
C {lab_pin.sym} 1820 1270 0 1 {name=l149 lab=g1}
C {lab_pin.sym} 1780 1300 0 0 {name=l150 lab=band1}
C {lab_pin.sym} 1820 1330 0 1 {name=l151 lab=iin}
C {lab_pin.sym} 1820 1300 0 1 {name=l152 lab=vss}
T {nfin=512   gate switch, NMOS half} 1760 1350 0 0 0.2 0.2 {}
C {pfet.sym} 2160 1300 0 0 {name=Nup1 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 2180 1270 0 1 {name=l153 lab=g1}
C {lab_pin.sym} 2140 1300 0 0 {name=l154 lab=band1}
C {lab_pin.sym} 2180 1330 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 2180 1300 0 1 {name=l156 lab=vdd}
T {nfin=8   holds the group off, pulls the wide switch node up within a band step} 2120 1350 0 0 0.2 0.2 {}
C {pfet.sym} 2520 1300 0 0 {name=Nip1 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 2540 1270 0 1 {name=l157 lab=bandb1}
C {lab_pin.sym} 2500 1300 0 0 {name=l158 lab=band1}
C {lab_pin.sym} 2540 1330 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 2540 1300 0 1 {name=l160 lab=vdd}
T {nfin=8   inverter, drives the wide switch} 2480 1350 0 0 0.2 0.2 {}
C {nfet.sym} 0 1560 0 0 {name=Nin1 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 20 1530 0 1 {name=l161 lab=bandb1}
C {lab_pin.sym} -20 1560 0 0 {name=l162 lab=band1}
C {lab_pin.sym} 20 1590 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l164 lab=vss}
T {nfin=8   inverter, drives the wide switch} -40 1610 0 0 0.2 0.2 {}
T {band bit 2} 0 1730 0 0 0.3 0.3 {}
C {pfet.sym} 0 1820 0 0 {name=Nu23 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 20 1790 0 1 {name=l165 lab=iout}
C {lab_pin.sym} -20 1820 0 0 {name=l166 lab=g2}
C {lab_pin.sym} 20 1850 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 20 1820 0 1 {name=l168 lab=vdd}
T {nfin=24   half unit, gate switched} -40 1870 0 0 0.2 0.2 {}
C {pfet.sym} 360 1820 0 0 {name=Nu24 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 380 1790 0 1 {name=l169 lab=iout}
C {lab_pin.sym} 340 1820 0 0 {name=l170 lab=g2}
C {lab_pin.sym} 380 1850 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 380 1820 0 1 {name=l172 lab=vdd}
T {nfin=24   half unit, gate switched} 320 1870 0 0 0.2 0.2 {}
C {pfet.sym} 720 1820 0 0 {name=Nu25 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 740 1790 0 1 {name=l173 lab=iout}
C {lab_pin.sym} 700 1820 0 0 {name=l174 lab=g2}
C {lab_pin.sym} 740 1850 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 740 1820 0 1 {name=l176 lab=vdd}
T {nfin=24   half unit, gate switched} 680 1870 0 0 0.2 0.2 {}
C {pfet.sym} 1080 1820 0 0 {name=Nu26 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 1100 1790 0 1 {name=l177 lab=iout}
C {lab_pin.sym} 1060 1820 0 0 {name=l178 lab=g2}
C {lab_pin.sym} 1100 1850 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1100 1820 0 1 {name=l180 lab=vdd}
T {nfin=24   half unit, gate switched} 1040 1870 0 0 0.2 0.2 {}
C {pfet.sym} 1440 1820 0 0 {name=Nu27 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 1460 1790 0 1 {name=l181 lab=iout}
C {lab_pin.sym} 1420 1820 0 0 {name=l182 lab=g2}
C {lab_pin.sym} 1460 1850 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 1460 1820 0 1 {name=l184 lab=vdd}
T {nfin=24   half unit, gate switched} 1400 1870 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1820 0 0 {name=Nu28 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 1820 1790 0 1 {name=l185 lab=iout}
C {lab_pin.sym} 1780 1820 0 0 {name=l186 lab=g2}
C {lab_pin.sym} 1820 1850 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1820 1820 0 1 {name=l188 lab=vdd}
T {nfin=24   half unit, gate switched} 1760 1870 0 0 0.2 0.2 {}
C {pfet.sym} 2160 1820 0 0 {name=Nu29 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 2180 1790 0 1 {name=l189 lab=iout}
C {lab_pin.sym} 2140 1820 0 0 {name=l190 lab=g2}
C {lab_pin.sym} 2180 1850 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 2180 1820 0 1 {name=l192 lab=vdd}
T {nfin=24   half unit, gate switched} 2120 1870 0 0 0.2 0.2 {}
C {pfet.sym} 2520 1820 0 0 {name=Nu30 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 2540 1790 0 1 {name=l193 lab=iout}
C {lab_pin.sym} 2500 1820 0 0 {name=l194 lab=g2}
C {lab_pin.sym} 2540 1850 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 2540 1820 0 1 {name=l196 lab=vdd}
T {nfin=24   half unit, gate switched} 2480 1870 0 0 0.2 0.2 {}
C {pfet.sym} 0 2080 0 0 {name=Npp2 model=pmos_slvt l=20n nfin=512}
C {lab_pin.sym} 20 2050 0 1 {name=l197 lab=g2}
C {lab_pin.sym} -20 2080 0 0 {name=l198 lab=bandb2}
C {lab_pin.sym} 20 2110 0 1 {name=l199 lab=iin}
C {lab_pin.sym} 20 2080 0 1 {name=l200 lab=vdd}
T {nfin=512   gate switch: its channel noise lands on the unit gates, so it is wide} -40 2130 0 0 0.2 0.2 {}
C {nfet.sym} 360 2080 0 0 {name=Npn2 model=nmos_slvt l=20n nfin=512}
C {lab_pin.sym} 380 2050 0 1 {name=l201 lab=g2}
C {lab_pin.sym} 340 2080 0 0 {name=l202 lab=band2}
C {lab_pin.sym} 380 2110 0 1 {name=l203 lab=iin}
C {lab_pin.sym} 380 2080 0 1 {name=l204 lab=vss}
T {nfin=512   gate switch, NMOS half} 320 2130 0 0 0.2 0.2 {}
C {pfet.sym} 720 2080 0 0 {name=Nup2 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 740 2050 0 1 {name=l205 lab=g2}
C {lab_pin.sym} 700 2080 0 0 {name=l206 lab=band2}
C {lab_pin.sym} 740 2110 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 740 2080 0 1 {name=l208 lab=vdd}
T {nfin=8   holds the group off, pulls the wide switch node up within a band step} 680 2130 0 0 0.2 0.2 {}
C {pfet.sym} 1080 2080 0 0 {name=Nip2 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1100 2050 0 1 {name=l209 lab=bandb2}
C {lab_pin.sym} 1060 2080 0 0 {name=l210 lab=band2}
C {lab_pin.sym} 1100 2110 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1100 2080 0 1 {name=l212 lab=vdd}
T {nfin=8   inverter, drives the wide switch} 1040 2130 0 0 0.2 0.2 {}
C {nfet.sym} 1440 2080 0 0 {name=Nin2 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1460 2050 0 1 {name=l213 lab=bandb2}
C {lab_pin.sym} 1420 2080 0 0 {name=l214 lab=band2}
C {lab_pin.sym} 1460 2110 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1460 2080 0 1 {name=l216 lab=vss}
T {nfin=8   inverter, drives the wide switch} 1400 2130 0 0 0.2 0.2 {}
T {band bit 3} 0 2250 0 0 0.3 0.3 {}
C {pfet.sym} 0 2340 0 0 {name=Nu31 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 20 2310 0 1 {name=l217 lab=iout}
C {lab_pin.sym} -20 2340 0 0 {name=l218 lab=g3}
C {lab_pin.sym} 20 2370 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 20 2340 0 1 {name=l220 lab=vdd}
T {nfin=24   half unit, gate switched} -40 2390 0 0 0.2 0.2 {}
C {pfet.sym} 360 2340 0 0 {name=Nu32 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 380 2310 0 1 {name=l221 lab=iout}
C {lab_pin.sym} 340 2340 0 0 {name=l222 lab=g3}
C {lab_pin.sym} 380 2370 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 380 2340 0 1 {name=l224 lab=vdd}
T {nfin=24   half unit, gate switched} 320 2390 0 0 0.2 0.2 {}
C {pfet.sym} 720 2340 0 0 {name=Nu33 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 740 2310 0 1 {name=l225 lab=iout}
C {lab_pin.sym} 700 2340 0 0 {name=l226 lab=g3}
C {lab_pin.sym} 740 2370 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 740 2340 0 1 {name=l228 lab=vdd}
T {nfin=24   half unit, gate switched} 680 2390 0 0 0.2 0.2 {}
C {pfet.sym} 1080 2340 0 0 {name=Nu34 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 1100 2310 0 1 {name=l229 lab=iout}
C {lab_pin.sym} 1060 2340 0 0 {name=l230 lab=g3}
C {lab_pin.sym} 1100 2370 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 1100 2340 0 1 {name=l232 lab=vdd}
T {nfin=24   half unit, gate switched} 1040 2390 0 0 0.2 0.2 {}
C {pfet.sym} 1440 2340 0 0 {name=Nu35 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 1460 2310 0 1 {name=l233 lab=iout}
C {lab_pin.sym} 1420 2340 0 0 {name=l234 lab=g3}
C {lab_pin.sym} 1460 2370 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 1460 2340 0 1 {name=l236 lab=vdd}
T {nfin=24   half unit, gate switched} 1400 2390 0 0 0.2 0.2 {}
C {pfet.sym} 1800 2340 0 0 {name=Nu36 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 1820 2310 0 1 {name=l237 lab=iout}
C {lab_pin.sym} 1780 2340 0 0 {name=l238 lab=g3}
C {lab_pin.sym} 1820 2370 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 1820 2340 0 1 {name=l240 lab=vdd}
T {nfin=24   half unit, gate switched} 1760 2390 0 0 0.2 0.2 {}
C {pfet.sym} 2160 2340 0 0 {name=Nu37 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 2180 2310 0 1 {name=l241 lab=iout}
C {lab_pin.sym} 2140 2340 0 0 {name=l242 lab=g3}
C {lab_pin.sym} 2180 2370 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 2180 2340 0 1 {name=l244 lab=vdd}
T {nfin=24   half unit, gate switched} 2120 2390 0 0 0.2 0.2 {}
C {pfet.sym} 2520 2340 0 0 {name=Nu38 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 2540 2310 0 1 {name=l245 lab=iout}
C {lab_pin.sym} 2500 2340 0 0 {name=l246 lab=g3}
C {lab_pin.sym} 2540 2370 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 2540 2340 0 1 {name=l248 lab=vdd}
T {nfin=24   half unit, gate switched} 2480 2390 0 0 0.2 0.2 {}
C {pfet.sym} 0 2600 0 0 {name=Nu39 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 20 2570 0 1 {name=l249 lab=iout}
C {lab_pin.sym} -20 2600 0 0 {name=l250 lab=g3}
C {lab_pin.sym} 20 2630 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 20 2600 0 1 {name=l252 lab=vdd}
T {nfin=24   half unit, gate switched} -40 2650 0 0 0.2 0.2 {}
C {pfet.sym} 360 2600 0 0 {name=Nu40 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 380 2570 0 1 {name=l253 lab=iout}
C {lab_pin.sym} 340 2600 0 0 {name=l254 lab=g3}
C {lab_pin.sym} 380 2630 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 380 2600 0 1 {name=l256 lab=vdd}
T {nfin=24   half unit, gate switched} 320 2650 0 0 0.2 0.2 {}
C {pfet.sym} 720 2600 0 0 {name=Nu41 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 740 2570 0 1 {name=l257 lab=iout}
C {lab_pin.sym} 700 2600 0 0 {name=l258 lab=g3}
C {lab_pin.sym} 740 2630 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 740 2600 0 1 {name=l260 lab=vdd}
T {nfin=24   half unit, gate switched} 680 2650 0 0 0.2 0.2 {}
C {pfet.sym} 1080 2600 0 0 {name=Nu42 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 1100 2570 0 1 {name=l261 lab=iout}
C {lab_pin.sym} 1060 2600 0 0 {name=l262 lab=g3}
C {lab_pin.sym} 1100 2630 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 1100 2600 0 1 {name=l264 lab=vdd}
T {nfin=24   half unit, gate switched} 1040 2650 0 0 0.2 0.2 {}
C {pfet.sym} 1440 2600 0 0 {name=Nu43 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 1460 2570 0 1 {name=l265 lab=iout}
C {lab_pin.sym} 1420 2600 0 0 {name=l266 lab=g3}
C {lab_pin.sym} 1460 2630 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 1460 2600 0 1 {name=l268 lab=vdd}
T {nfin=24   half unit, gate switched} 1400 2650 0 0 0.2 0.2 {}
C {pfet.sym} 1800 2600 0 0 {name=Nu44 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 1820 2570 0 1 {name=l269 lab=iout}
C {lab_pin.sym} 1780 2600 0 0 {name=l270 lab=g3}
C {lab_pin.sym} 1820 2630 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 1820 2600 0 1 {name=l272 lab=vdd}
T {nfin=24   half unit, gate switched} 1760 2650 0 0 0.2 0.2 {}
C {pfet.sym} 2160 2600 0 0 {name=Nu45 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 2180 2570 0 1 {name=l273 lab=iout}
C {lab_pin.sym} 2140 2600 0 0 {name=l274 lab=g3}
C {lab_pin.sym} 2180 2630 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 2180 2600 0 1 {name=l276 lab=vdd}
T {nfin=24   half unit, gate switched} 2120 2650 0 0 0.2 0.2 {}
C {pfet.sym} 2520 2600 0 0 {name=Nu46 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 2540 2570 0 1 {name=l277 lab=iout}
C {lab_pin.sym} 2500 2600 0 0 {name=l278 lab=g3}
C {lab_pin.sym} 2540 2630 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 2540 2600 0 1 {name=l280 lab=vdd}
T {nfin=24   half unit, gate switched} 2480 2650 0 0 0.2 0.2 {}
C {pfet.sym} 0 2860 0 0 {name=Npp3 model=pmos_slvt l=20n nfin=512}
C {lab_pin.sym} 20 2830 0 1 {name=l281 lab=g3}
C {lab_pin.sym} -20 2860 0 0 {name=l282 lab=bandb3}
C {lab_pin.sym} 20 2890 0 1 {name=l283 lab=iin}
C {lab_pin.sym} 20 2860 0 1 {name=l284 lab=vdd}
T {nfin=512   gate switch: its channel noise lands on the unit gates, so it is wide} -40 2910 0 0 0.2 0.2 {}
C {nfet.sym} 360 2860 0 0 {name=Npn3 model=nmos_slvt l=20n nfin=512}
C {lab_pin.sym} 380 2830 0 1 {name=l285 lab=g3}
C {lab_pin.sym} 340 2860 0 0 {name=l286 lab=band3}
C {lab_pin.sym} 380 2890 0 1 {name=l287 lab=iin}
C {lab_pin.sym} 380 2860 0 1 {name=l288 lab=vss}
T {nfin=512   gate switch, NMOS half} 320 2910 0 0 0.2 0.2 {}
C {pfet.sym} 720 2860 0 0 {name=Nup3 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 740 2830 0 1 {name=l289 lab=g3}
C {lab_pin.sym} 700 2860 0 0 {name=l290 lab=band3}
C {lab_pin.sym} 740 2890 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 740 2860 0 1 {name=l292 lab=vdd}
T {nfin=8   holds the group off, pulls the wide switch node up within a band step} 680 2910 0 0 0.2 0.2 {}
C {pfet.sym} 1080 2860 0 0 {name=Nip3 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1100 2830 0 1 {name=l293 lab=bandb3}
C {lab_pin.sym} 1060 2860 0 0 {name=l294 lab=band3}
C {lab_pin.sym} 1100 2890 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 1100 2860 0 1 {name=l296 lab=vdd}
T {nfin=8   inverter, drives the wide switch} 1040 2910 0 0 0.2 0.2 {}
C {nfet.sym} 1440 2860 0 0 {name=Nin3 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1460 2830 0 1 {name=l297 lab=bandb3}
C {lab_pin.sym} 1420 2860 0 0 {name=l298 lab=band3}
C {lab_pin.sym} 1460 2890 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 1460 2860 0 1 {name=l300 lab=vss}
T {nfin=8   inverter, drives the wide switch} 1400 2910 0 0 0.2 0.2 {}
T {band bit 4} 0 3030 0 0 0.3 0.3 {}
C {pfet.sym} 0 3120 0 0 {name=Nu47 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 20 3090 0 1 {name=l301 lab=iout}
C {lab_pin.sym} -20 3120 0 0 {name=l302 lab=g4}
C {lab_pin.sym} 20 3150 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 20 3120 0 1 {name=l304 lab=vdd}
T {nfin=24   half unit, gate switched} -40 3170 0 0 0.2 0.2 {}
C {pfet.sym} 360 3120 0 0 {name=Nu48 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 380 3090 0 1 {name=l305 lab=iout}
C {lab_pin.sym} 340 3120 0 0 {name=l306 lab=g4}
C {lab_pin.sym} 380 3150 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 380 3120 0 1 {name=l308 lab=vdd}
T {nfin=24   half unit, gate switched} 320 3170 0 0 0.2 0.2 {}
C {pfet.sym} 720 3120 0 0 {name=Nu49 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 740 3090 0 1 {name=l309 lab=iout}
C {lab_pin.sym} 700 3120 0 0 {name=l310 lab=g4}
C {lab_pin.sym} 740 3150 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 740 3120 0 1 {name=l312 lab=vdd}
T {nfin=24   half unit, gate switched} 680 3170 0 0 0.2 0.2 {}
C {pfet.sym} 1080 3120 0 0 {name=Nu50 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 1100 3090 0 1 {name=l313 lab=iout}
C {lab_pin.sym} 1060 3120 0 0 {name=l314 lab=g4}
C {lab_pin.sym} 1100 3150 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 1100 3120 0 1 {name=l316 lab=vdd}
T {nfin=24   half unit, gate switched} 1040 3170 0 0 0.2 0.2 {}
C {pfet.sym} 1440 3120 0 0 {name=Nu51 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 1460 3090 0 1 {name=l317 lab=iout}
C {lab_pin.sym} 1420 3120 0 0 {name=l318 lab=g4}
C {lab_pin.sym} 1460 3150 0 1 {name=l319 lab=vdd}
C {lab_pin.sym} 1460 3120 0 1 {name=l320 lab=vdd}
T {nfin=24   half unit, gate switched} 1400 3170 0 0 0.2 0.2 {}
C {pfet.sym} 1800 3120 0 0 {name=Nu52 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 1820 3090 0 1 {name=l321 lab=iout}
C {lab_pin.sym} 1780 3120 0 0 {name=l322 lab=g4}
C {lab_pin.sym} 1820 3150 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 1820 3120 0 1 {name=l324 lab=vdd}
T {nfin=24   half unit, gate switched} 1760 3170 0 0 0.2 0.2 {}
C {pfet.sym} 2160 3120 0 0 {name=Nu53 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 2180 3090 0 1 {name=l325 lab=iout}
C {lab_pin.sym} 2140 3120 0 0 {name=l326 lab=g4}
C {lab_pin.sym} 2180 3150 0 1 {name=l327 lab=vdd}
C {lab_pin.sym} 2180 3120 0 1 {name=l328 lab=vdd}
T {nfin=24   half unit, gate switched} 2120 3170 0 0 0.2 0.2 {}
C {pfet.sym} 2520 3120 0 0 {name=Nu54 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 2540 3090 0 1 {name=l329 lab=iout}
C {lab_pin.sym} 2500 3120 0 0 {name=l330 lab=g4}
C {lab_pin.sym} 2540 3150 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} 2540 3120 0 1 {name=l332 lab=vdd}
T {nfin=24   half unit, gate switched} 2480 3170 0 0 0.2 0.2 {}
C {pfet.sym} 0 3380 0 0 {name=Nu55 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 20 3350 0 1 {name=l333 lab=iout}
C {lab_pin.sym} -20 3380 0 0 {name=l334 lab=g4}
C {lab_pin.sym} 20 3410 0 1 {name=l335 lab=vdd}
C {lab_pin.sym} 20 3380 0 1 {name=l336 lab=vdd}
T {nfin=24   half unit, gate switched} -40 3430 0 0 0.2 0.2 {}
C {pfet.sym} 360 3380 0 0 {name=Nu56 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 380 3350 0 1 {name=l337 lab=iout}
C {lab_pin.sym} 340 3380 0 0 {name=l338 lab=g4}
C {lab_pin.sym} 380 3410 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 380 3380 0 1 {name=l340 lab=vdd}
T {nfin=24   half unit, gate switched} 320 3430 0 0 0.2 0.2 {}
C {pfet.sym} 720 3380 0 0 {name=Nu57 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 740 3350 0 1 {name=l341 lab=iout}
C {lab_pin.sym} 700 3380 0 0 {name=l342 lab=g4}
C {lab_pin.sym} 740 3410 0 1 {name=l343 lab=vdd}
C {lab_pin.sym} 740 3380 0 1 {name=l344 lab=vdd}
T {nfin=24   half unit, gate switched} 680 3430 0 0 0.2 0.2 {}
C {pfet.sym} 1080 3380 0 0 {name=Nu58 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 1100 3350 0 1 {name=l345 lab=iout}
C {lab_pin.sym} 1060 3380 0 0 {name=l346 lab=g4}
C {lab_pin.sym} 1100 3410 0 1 {name=l347 lab=vdd}
C {lab_pin.sym} 1100 3380 0 1 {name=l348 lab=vdd}
T {nfin=24   half unit, gate switched} 1040 3430 0 0 0.2 0.2 {}
C {pfet.sym} 1440 3380 0 0 {name=Nu59 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 1460 3350 0 1 {name=l349 lab=iout}
C {lab_pin.sym} 1420 3380 0 0 {name=l350 lab=g4}
C {lab_pin.sym} 1460 3410 0 1 {name=l351 lab=vdd}
C {lab_pin.sym} 1460 3380 0 1 {name=l352 lab=vdd}
T {nfin=24   half unit, gate switched} 1400 3430 0 0 0.2 0.2 {}
C {pfet.sym} 1800 3380 0 0 {name=Nu60 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 1820 3350 0 1 {name=l353 lab=iout}
C {lab_pin.sym} 1780 3380 0 0 {name=l354 lab=g4}
C {lab_pin.sym} 1820 3410 0 1 {name=l355 lab=vdd}
C {lab_pin.sym} 1820 3380 0 1 {name=l356 lab=vdd}
T {nfin=24   half unit, gate switched} 1760 3430 0 0 0.2 0.2 {}
C {pfet.sym} 2160 3380 0 0 {name=Nu61 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 2180 3350 0 1 {name=l357 lab=iout}
C {lab_pin.sym} 2140 3380 0 0 {name=l358 lab=g4}
C {lab_pin.sym} 2180 3410 0 1 {name=l359 lab=vdd}
C {lab_pin.sym} 2180 3380 0 1 {name=l360 lab=vdd}
T {nfin=24   half unit, gate switched} 2120 3430 0 0 0.2 0.2 {}
C {pfet.sym} 2520 3380 0 0 {name=Nu62 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 2540 3350 0 1 {name=l361 lab=iout}
C {lab_pin.sym} 2500 3380 0 0 {name=l362 lab=g4}
C {lab_pin.sym} 2540 3410 0 1 {name=l363 lab=vdd}
C {lab_pin.sym} 2540 3380 0 1 {name=l364 lab=vdd}
T {nfin=24   half unit, gate switched} 2480 3430 0 0 0.2 0.2 {}
C {pfet.sym} 0 3640 0 0 {name=Nu63 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 20 3610 0 1 {name=l365 lab=iout}
C {lab_pin.sym} -20 3640 0 0 {name=l366 lab=g4}
C {lab_pin.sym} 20 3670 0 1 {name=l367 lab=vdd}
C {lab_pin.sym} 20 3640 0 1 {name=l368 lab=vdd}
T {nfin=24   half unit, gate switched} -40 3690 0 0 0.2 0.2 {}
C {pfet.sym} 360 3640 0 0 {name=Nu64 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 380 3610 0 1 {name=l369 lab=iout}
C {lab_pin.sym} 340 3640 0 0 {name=l370 lab=g4}
C {lab_pin.sym} 380 3670 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 380 3640 0 1 {name=l372 lab=vdd}
T {nfin=24   half unit, gate switched} 320 3690 0 0 0.2 0.2 {}
C {pfet.sym} 720 3640 0 0 {name=Nu65 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 740 3610 0 1 {name=l373 lab=iout}
C {lab_pin.sym} 700 3640 0 0 {name=l374 lab=g4}
C {lab_pin.sym} 740 3670 0 1 {name=l375 lab=vdd}
C {lab_pin.sym} 740 3640 0 1 {name=l376 lab=vdd}
T {nfin=24   half unit, gate switched} 680 3690 0 0 0.2 0.2 {}
C {pfet.sym} 1080 3640 0 0 {name=Nu66 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 1100 3610 0 1 {name=l377 lab=iout}
C {lab_pin.sym} 1060 3640 0 0 {name=l378 lab=g4}
C {lab_pin.sym} 1100 3670 0 1 {name=l379 lab=vdd}
C {lab_pin.sym} 1100 3640 0 1 {name=l380 lab=vdd}
T {nfin=24   half unit, gate switched} 1040 3690 0 0 0.2 0.2 {}
C {pfet.sym} 1440 3640 0 0 {name=Nu67 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 1460 3610 0 1 {name=l381 lab=iout}
C {lab_pin.sym} 1420 3640 0 0 {name=l382 lab=g4}
C {lab_pin.sym} 1460 3670 0 1 {name=l383 lab=vdd}
C {lab_pin.sym} 1460 3640 0 1 {name=l384 lab=vdd}
T {nfin=24   half unit, gate switched} 1400 3690 0 0 0.2 0.2 {}
C {pfet.sym} 1800 3640 0 0 {name=Nu68 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 1820 3610 0 1 {name=l385 lab=iout}
C {lab_pin.sym} 1780 3640 0 0 {name=l386 lab=g4}
C {lab_pin.sym} 1820 3670 0 1 {name=l387 lab=vdd}
C {lab_pin.sym} 1820 3640 0 1 {name=l388 lab=vdd}
T {nfin=24   half unit, gate switched} 1760 3690 0 0 0.2 0.2 {}
C {pfet.sym} 2160 3640 0 0 {name=Nu69 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 2180 3610 0 1 {name=l389 lab=iout}
C {lab_pin.sym} 2140 3640 0 0 {name=l390 lab=g4}
C {lab_pin.sym} 2180 3670 0 1 {name=l391 lab=vdd}
C {lab_pin.sym} 2180 3640 0 1 {name=l392 lab=vdd}
T {nfin=24   half unit, gate switched} 2120 3690 0 0 0.2 0.2 {}
C {pfet.sym} 2520 3640 0 0 {name=Nu70 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 2540 3610 0 1 {name=l393 lab=iout}
C {lab_pin.sym} 2500 3640 0 0 {name=l394 lab=g4}
C {lab_pin.sym} 2540 3670 0 1 {name=l395 lab=vdd}
C {lab_pin.sym} 2540 3640 0 1 {name=l396 lab=vdd}
T {nfin=24   half unit, gate switched} 2480 3690 0 0 0.2 0.2 {}
C {pfet.sym} 0 3900 0 0 {name=Nu71 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 20 3870 0 1 {name=l397 lab=iout}
C {lab_pin.sym} -20 3900 0 0 {name=l398 lab=g4}
C {lab_pin.sym} 20 3930 0 1 {name=l399 lab=vdd}
C {lab_pin.sym} 20 3900 0 1 {name=l400 lab=vdd}
T {nfin=24   half unit, gate switched} -40 3950 0 0 0.2 0.2 {}
C {pfet.sym} 360 3900 0 0 {name=Nu72 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 380 3870 0 1 {name=l401 lab=iout}
C {lab_pin.sym} 340 3900 0 0 {name=l402 lab=g4}
C {lab_pin.sym} 380 3930 0 1 {name=l403 lab=vdd}
C {lab_pin.sym} 380 3900 0 1 {name=l404 lab=vdd}
T {nfin=24   half unit, gate switched} 320 3950 0 0 0.2 0.2 {}
C {pfet.sym} 720 3900 0 0 {name=Nu73 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 740 3870 0 1 {name=l405 lab=iout}
C {lab_pin.sym} 700 3900 0 0 {name=l406 lab=g4}
C {lab_pin.sym} 740 3930 0 1 {name=l407 lab=vdd}
C {lab_pin.sym} 740 3900 0 1 {name=l408 lab=vdd}
T {nfin=24   half unit, gate switched} 680 3950 0 0 0.2 0.2 {}
C {pfet.sym} 1080 3900 0 0 {name=Nu74 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 1100 3870 0 1 {name=l409 lab=iout}
C {lab_pin.sym} 1060 3900 0 0 {name=l410 lab=g4}
C {lab_pin.sym} 1100 3930 0 1 {name=l411 lab=vdd}
C {lab_pin.sym} 1100 3900 0 1 {name=l412 lab=vdd}
T {nfin=24   half unit, gate switched} 1040 3950 0 0 0.2 0.2 {}
C {pfet.sym} 1440 3900 0 0 {name=Nu75 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 1460 3870 0 1 {name=l413 lab=iout}
C {lab_pin.sym} 1420 3900 0 0 {name=l414 lab=g4}
C {lab_pin.sym} 1460 3930 0 1 {name=l415 lab=vdd}
C {lab_pin.sym} 1460 3900 0 1 {name=l416 lab=vdd}
T {nfin=24   half unit, gate switched} 1400 3950 0 0 0.2 0.2 {}
C {pfet.sym} 1800 3900 0 0 {name=Nu76 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 1820 3870 0 1 {name=l417 lab=iout}
C {lab_pin.sym} 1780 3900 0 0 {name=l418 lab=g4}
C {lab_pin.sym} 1820 3930 0 1 {name=l419 lab=vdd}
C {lab_pin.sym} 1820 3900 0 1 {name=l420 lab=vdd}
T {nfin=24   half unit, gate switched} 1760 3950 0 0 0.2 0.2 {}
C {pfet.sym} 2160 3900 0 0 {name=Nu77 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 2180 3870 0 1 {name=l421 lab=iout}
C {lab_pin.sym} 2140 3900 0 0 {name=l422 lab=g4}
C {lab_pin.sym} 2180 3930 0 1 {name=l423 lab=vdd}
C {lab_pin.sym} 2180 3900 0 1 {name=l424 lab=vdd}
T {nfin=24   half unit, gate switched} 2120 3950 0 0 0.2 0.2 {}
C {pfet.sym} 2520 3900 0 0 {name=Nu78 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 2540 3870 0 1 {name=l425 lab=iout}
C {lab_pin.sym} 2500 3900 0 0 {name=l426 lab=g4}
C {lab_pin.sym} 2540 3930 0 1 {name=l427 lab=vdd}
C {lab_pin.sym} 2540 3900 0 1 {name=l428 lab=vdd}
T {nfin=24   half unit, gate switched} 2480 3950 0 0 0.2 0.2 {}
C {pfet.sym} 0 4160 0 0 {name=Npp4 model=pmos_slvt l=20n nfin=512}
C {lab_pin.sym} 20 4130 0 1 {name=l429 lab=g4}
C {lab_pin.sym} -20 4160 0 0 {name=l430 lab=bandb4}
C {lab_pin.sym} 20 4190 0 1 {name=l431 lab=iin}
C {lab_pin.sym} 20 4160 0 1 {name=l432 lab=vdd}
T {nfin=512   gate switch: its channel noise lands on the unit gates, so it is wide} -40 4210 0 0 0.2 0.2 {}
C {nfet.sym} 360 4160 0 0 {name=Npn4 model=nmos_slvt l=20n nfin=512}
C {lab_pin.sym} 380 4130 0 1 {name=l433 lab=g4}
C {lab_pin.sym} 340 4160 0 0 {name=l434 lab=band4}
C {lab_pin.sym} 380 4190 0 1 {name=l435 lab=iin}
C {lab_pin.sym} 380 4160 0 1 {name=l436 lab=vss}
T {nfin=512   gate switch, NMOS half} 320 4210 0 0 0.2 0.2 {}
C {pfet.sym} 720 4160 0 0 {name=Nup4 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 740 4130 0 1 {name=l437 lab=g4}
C {lab_pin.sym} 700 4160 0 0 {name=l438 lab=band4}
C {lab_pin.sym} 740 4190 0 1 {name=l439 lab=vdd}
C {lab_pin.sym} 740 4160 0 1 {name=l440 lab=vdd}
T {nfin=8   holds the group off, pulls the wide switch node up within a band step} 680 4210 0 0 0.2 0.2 {}
C {pfet.sym} 1080 4160 0 0 {name=Nip4 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1100 4130 0 1 {name=l441 lab=bandb4}
C {lab_pin.sym} 1060 4160 0 0 {name=l442 lab=band4}
C {lab_pin.sym} 1100 4190 0 1 {name=l443 lab=vdd}
C {lab_pin.sym} 1100 4160 0 1 {name=l444 lab=vdd}
T {nfin=8   inverter, drives the wide switch} 1040 4210 0 0 0.2 0.2 {}
C {nfet.sym} 1440 4160 0 0 {name=Nin4 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1460 4130 0 1 {name=l445 lab=bandb4}
C {lab_pin.sym} 1420 4160 0 0 {name=l446 lab=band4}
C {lab_pin.sym} 1460 4190 0 1 {name=l447 lab=vss}
C {lab_pin.sym} 1460 4160 0 1 {name=l448 lab=vss}
T {nfin=8   inverter, drives the wide switch} 1400 4210 0 0 0.2 0.2 {}
T {Band groups are switched at the gate, so no switch sits in series with a unit and every unit keeps 0.1 V over vdssat at ss.} 0 4560 0 0 0.25 0.25 {}
