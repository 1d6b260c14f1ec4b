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
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_slvt l=40n nfin=29}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iin}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iin}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {nfin=29 l=40n   input diode: 1.8 mA at 0.2 V overdrive for noise} -40 50 0 0 0.2 0.2 {}
C {pfet.sym} 360 0 0 0 {name=N2 model=pmos_slvt l=40n nfin=29}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=iin}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=iin}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
T {nfin=29 l=40n   input diode: 1.8 mA at 0.2 V overdrive for noise} 320 50 0 0 0.2 0.2 {}
C {pfet.sym} 720 0 0 0 {name=N3 model=pmos_slvt l=40n nfin=29}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=iin}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=iin}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
T {nfin=29 l=40n   input diode: 1.8 mA at 0.2 V overdrive for noise} 680 50 0 0 0.2 0.2 {}
C {pfet.sym} 1080 0 0 0 {name=N4 model=pmos_slvt l=40n nfin=29}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=iin}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=iin}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vdd}
T {nfin=29 l=40n   input diode: 1.8 mA at 0.2 V overdrive for noise} 1040 50 0 0 0.2 0.2 {}
C {pfet.sym} 1440 0 0 0 {name=N5 model=pmos_slvt l=40n nfin=29}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=iin}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=iin}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vdd}
T {nfin=29 l=40n   input diode: 1.8 mA at 0.2 V overdrive for noise} 1400 50 0 0 0.2 0.2 {}
C {pfet.sym} 1800 0 0 0 {name=N6 model=pmos_slvt l=40n nfin=29}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=iin}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=iin}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vdd}
T {nfin=29 l=40n   input diode: 1.8 mA at 0.2 V overdrive for noise} 1760 50 0 0 0.2 0.2 {}
C {pfet.sym} 2160 0 0 0 {name=N7 model=pmos_slvt l=40n nfin=29}
C {lab_pin.sym} 2180 -30 0 1 {name=l25 lab=iin}
C {lab_pin.sym} 2140 0 0 0 {name=l26 lab=iin}
C {lab_pin.sym} 2180 30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 2180 0 0 1 {name=l28 lab=vdd}
T {nfin=29 l=40n   input diode: 1.8 mA at 0.2 V overdrive for noise} 2120 50 0 0 0.2 0.2 {}
C {pfet.sym} 2520 0 0 0 {name=N8 model=pmos_slvt l=40n nfin=29}
C {lab_pin.sym} 2540 -30 0 1 {name=l29 lab=iin}
C {lab_pin.sym} 2500 0 0 0 {name=l30 lab=iin}
C {lab_pin.sym} 2540 30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2540 0 0 1 {name=l32 lab=vdd}
T {nfin=29 l=40n   input diode: 1.8 mA at 0.2 V overdrive for noise} 2480 50 0 0 0.2 0.2 {}
C {pfet.sym} 2880 0 0 0 {name=N9 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 2900 -30 0 1 {name=l33 lab=on}
C {lab_pin.sym} 2860 0 0 0 {name=l34 lab=iin}
C {lab_pin.sym} 2900 30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 2900 0 0 1 {name=l36 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 2840 50 0 0 0.2 0.2 {}
C {pfet.sym} 3240 0 0 0 {name=N10 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 3260 -30 0 1 {name=l37 lab=on}
C {lab_pin.sym} 3220 0 0 0 {name=l38 lab=iin}
C {lab_pin.sym} 3260 30 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 3260 0 0 1 {name=l40 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 3200 50 0 0 0.2 0.2 {}
C {pfet.sym} 0 260 0 0 {name=N11 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 20 230 0 1 {name=l41 lab=on}
C {lab_pin.sym} -20 260 0 0 {name=l42 lab=iin}
C {lab_pin.sym} 20 290 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l44 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} -40 310 0 0 0.2 0.2 {}
C {pfet.sym} 360 260 0 0 {name=N12 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 380 230 0 1 {name=l45 lab=on}
C {lab_pin.sym} 340 260 0 0 {name=l46 lab=iin}
C {lab_pin.sym} 380 290 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 380 260 0 1 {name=l48 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 320 310 0 0 0.2 0.2 {}
C {pfet.sym} 720 260 0 0 {name=N13 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 740 230 0 1 {name=l49 lab=on}
C {lab_pin.sym} 700 260 0 0 {name=l50 lab=iin}
C {lab_pin.sym} 740 290 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 740 260 0 1 {name=l52 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 680 310 0 0 0.2 0.2 {}
C {pfet.sym} 1080 260 0 0 {name=N14 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1100 230 0 1 {name=l53 lab=on}
C {lab_pin.sym} 1060 260 0 0 {name=l54 lab=iin}
C {lab_pin.sym} 1100 290 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1100 260 0 1 {name=l56 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 1040 310 0 0 0.2 0.2 {}
C {pfet.sym} 1440 260 0 0 {name=N15 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1460 230 0 1 {name=l57 lab=on}
C {lab_pin.sym} 1420 260 0 0 {name=l58 lab=iin}
C {lab_pin.sym} 1460 290 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1460 260 0 1 {name=l60 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 1400 310 0 0 0.2 0.2 {}
C {pfet.sym} 1800 260 0 0 {name=N16 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1820 230 0 1 {name=l61 lab=on}
C {lab_pin.sym} 1780 260 0 0 {name=l62 lab=iin}
C {lab_pin.sym} 1820 290 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1820 260 0 1 {name=l64 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 1760 310 0 0 0.2 0.2 {}
C {pfet.sym} 2160 260 0 0 {name=N17 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 2180 230 0 1 {name=l65 lab=iout}
C {lab_pin.sym} 2140 260 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 2180 290 0 1 {name=l67 lab=on}
C {lab_pin.sym} 2180 260 0 1 {name=l68 lab=vdd}
T {nfin=16   switch: always on, matches the switched groups} 2120 310 0 0 0.2 0.2 {}
C {pfet.sym} 2520 260 0 0 {name=N18 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 2540 230 0 1 {name=l69 lab=g0}
C {lab_pin.sym} 2500 260 0 0 {name=l70 lab=iin}
C {lab_pin.sym} 2540 290 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2540 260 0 1 {name=l72 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 2480 310 0 0 0.2 0.2 {}
C {pfet.sym} 2880 260 0 0 {name=N19 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2900 230 0 1 {name=l73 lab=iout}
C {lab_pin.sym} 2860 260 0 0 {name=l74 lab=bandb0}
C {lab_pin.sym} 2900 290 0 1 {name=l75 lab=g0}
C {lab_pin.sym} 2900 260 0 1 {name=l76 lab=vdd}
T {nfin=2   switch: 20 mV drop at full group current} 2840 310 0 0 0.2 0.2 {}
C {pfet.sym} 3240 260 0 0 {name=N20 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 3260 230 0 1 {name=l77 lab=g1}
C {lab_pin.sym} 3220 260 0 0 {name=l78 lab=iin}
C {lab_pin.sym} 3260 290 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 3260 260 0 1 {name=l80 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 3200 310 0 0 0.2 0.2 {}
C {pfet.sym} 0 520 0 0 {name=N21 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 20 490 0 1 {name=l81 lab=g1}
C {lab_pin.sym} -20 520 0 0 {name=l82 lab=iin}
C {lab_pin.sym} 20 550 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l84 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} -40 570 0 0 0.2 0.2 {}
C {pfet.sym} 360 520 0 0 {name=N22 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 380 490 0 1 {name=l85 lab=iout}
C {lab_pin.sym} 340 520 0 0 {name=l86 lab=bandb1}
C {lab_pin.sym} 380 550 0 1 {name=l87 lab=g1}
C {lab_pin.sym} 380 520 0 1 {name=l88 lab=vdd}
T {nfin=4   switch: 20 mV drop at full group current} 320 570 0 0 0.2 0.2 {}
C {pfet.sym} 720 520 0 0 {name=N23 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 740 490 0 1 {name=l89 lab=g2}
C {lab_pin.sym} 700 520 0 0 {name=l90 lab=iin}
C {lab_pin.sym} 740 550 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 740 520 0 1 {name=l92 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 680 570 0 0 0.2 0.2 {}
C {pfet.sym} 1080 520 0 0 {name=N24 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1100 490 0 1 {name=l93 lab=g2}
C {lab_pin.sym} 1060 520 0 0 {name=l94 lab=iin}
C {lab_pin.sym} 1100 550 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1100 520 0 1 {name=l96 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 1040 570 0 0 0.2 0.2 {}
C {pfet.sym} 1440 520 0 0 {name=N25 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1460 490 0 1 {name=l97 lab=g2}
C {lab_pin.sym} 1420 520 0 0 {name=l98 lab=iin}
C {lab_pin.sym} 1460 550 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1460 520 0 1 {name=l100 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 1400 570 0 0 0.2 0.2 {}
C {pfet.sym} 1800 520 0 0 {name=N26 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1820 490 0 1 {name=l101 lab=g2}
C {lab_pin.sym} 1780 520 0 0 {name=l102 lab=iin}
C {lab_pin.sym} 1820 550 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1820 520 0 1 {name=l104 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 1760 570 0 0 0.2 0.2 {}
C {pfet.sym} 2160 520 0 0 {name=N27 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 2180 490 0 1 {name=l105 lab=iout}
C {lab_pin.sym} 2140 520 0 0 {name=l106 lab=bandb2}
C {lab_pin.sym} 2180 550 0 1 {name=l107 lab=g2}
C {lab_pin.sym} 2180 520 0 1 {name=l108 lab=vdd}
T {nfin=8   switch: 20 mV drop at full group current} 2120 570 0 0 0.2 0.2 {}
C {pfet.sym} 2520 520 0 0 {name=N28 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 2540 490 0 1 {name=l109 lab=g3}
C {lab_pin.sym} 2500 520 0 0 {name=l110 lab=iin}
C {lab_pin.sym} 2540 550 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2540 520 0 1 {name=l112 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 2480 570 0 0 0.2 0.2 {}
C {pfet.sym} 2880 520 0 0 {name=N29 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 2900 490 0 1 {name=l113 lab=g3}
C {lab_pin.sym} 2860 520 0 0 {name=l114 lab=iin}
C {lab_pin.sym} 2900 550 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 2900 520 0 1 {name=l116 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 2840 570 0 0 0.2 0.2 {}
C {pfet.sym} 3240 520 0 0 {name=N30 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 3260 490 0 1 {name=l117 lab=g3}
C {lab_pin.sym} 3220 520 0 0 {name=l118 lab=iin}
C {lab_pin.sym} 3260 550 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 3260 520 0 1 {name=l120 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 3200 570 0 0 0.2 0.2 {}
C {pfet.sym} 0 780 0 0 {name=N31 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 20 750 0 1 {name=l121 lab=g3}
C {lab_pin.sym} -20 780 0 0 {name=l122 lab=iin}
C {lab_pin.sym} 20 810 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 20 780 0 1 {name=l124 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} -40 830 0 0 0.2 0.2 {}
C {pfet.sym} 360 780 0 0 {name=N32 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 380 750 0 1 {name=l125 lab=g3}
C {lab_pin.sym} 340 780 0 0 {name=l126 lab=iin}
C {lab_pin.sym} 380 810 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 380 780 0 1 {name=l128 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 320 830 0 0 0.2 0.2 {}
C {pfet.sym} 720 780 0 0 {name=N33 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 740 750 0 1 {name=l129 lab=g3}
C {lab_pin.sym} 700 780 0 0 {name=l130 lab=iin}
C {lab_pin.sym} 740 810 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 740 780 0 1 {name=l132 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 680 830 0 0 0.2 0.2 {}
C {pfet.sym} 1080 780 0 0 {name=N34 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1100 750 0 1 {name=l133 lab=g3}
C {lab_pin.sym} 1060 780 0 0 {name=l134 lab=iin}
C {lab_pin.sym} 1100 810 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1100 780 0 1 {name=l136 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 1040 830 0 0 0.2 0.2 {}
C {pfet.sym} 1440 780 0 0 {name=N35 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1460 750 0 1 {name=l137 lab=g3}
C {lab_pin.sym} 1420 780 0 0 {name=l138 lab=iin}
C {lab_pin.sym} 1460 810 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1460 780 0 1 {name=l140 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 1400 830 0 0 0.2 0.2 {}
C {pfet.sym} 1800 780 0 0 {name=N36 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1820 750 0 1 {name=l141 lab=iout}
C {lab_pin.sym} 1780 780 0 0 {name=l142 lab=bandb3}
C {lab_pin.sym} 1820 810 0 1 {name=l143 lab=g3}
C {lab_pin.sym} 1820 780 0 1 {name=l144 lab=vdd}
T {nfin=16   switch: 20 mV drop at full group current} 1760 830 0 0 0.2 0.2 {}
C {pfet.sym} 2160 780 0 0 {name=N37 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 2180 750 0 1 {name=l145 lab=g4}
C {lab_pin.sym} 2140 780 0 0 {name=l146 lab=iin}
C {lab_pin.sym} 2180 810 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 2180 780 0 1 {name=l148 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 2120 830 0 0 0.2 0.2 {}
C {pfet.sym} 2520 780 0 0 {name=N38 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 2540 750 0 1 {name=l149 lab=g4}
C {lab_pin.sym} 2500 780 0 0 {name=l150 lab=iin}
C {lab_pin.sym} 2540 810 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 2540 780 0 1 {name=l152 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 2480 830 0 0 0.2 0.2 {}
C {pfet.sym} 2880 780 0 0 {name=N39 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 2900 750 0 1 {name=l153 lab=g4}
C {lab_pin.sym} 2860 780 0 0 {name=l154 lab=iin}
C {lab_pin.sym} 2900 810 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 2900 780 0 1 {name=l156 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 2840 830 0 0 0.2 0.2 {}
C {pfet.sym} 3240 780 0 0 {name=N40 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 3260 750 0 1 {name=l157 lab=g4}
C {lab_pin.sym} 3220 780 0 0 {name=l158 lab=iin}
C {lab_pin.sym} 3260 810 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 3260 780 0 1 {name=l160 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 3200 830 0 0 0.2 0.2 {}
C {pfet.sym} 0 1040 0 0 {name=N41 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 20 1010 0 1 {name=l161 lab=g4}
C {lab_pin.sym} -20 1040 0 0 {name=l162 lab=iin}
C {lab_pin.sym} 20 1070 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 20 1040 0 1 {name=l164 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} -40 1090 0 0 0.2 0.2 {}
C {pfet.sym} 360 1040 0 0 {name=N42 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 380 1010 0 1 {name=l165 lab=g4}
C {lab_pin.sym} 340 1040 0 0 {name=l166 lab=iin}
C {lab_pin.sym} 380 1070 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 380 1040 0 1 {name=l168 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 320 1090 0 0 0.2 0.2 {}
C {pfet.sym} 720 1040 0 0 {name=N43 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 740 1010 0 1 {name=l169 lab=g4}
C {lab_pin.sym} 700 1040 0 0 {name=l170 lab=iin}
C {lab_pin.sym} 740 1070 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 740 1040 0 1 {name=l172 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 680 1090 0 0 0.2 0.2 {}
C {pfet.sym} 1080 1040 0 0 {name=N44 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1100 1010 0 1 {name=l173 lab=g4}
C {lab_pin.sym} 1060 1040 0 0 {name=l174 lab=iin}
C {lab_pin.sym} 1100 1070 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1100 1040 0 1 {name=l176 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 1040 1090 0 0 0.2 0.2 {}
C {pfet.sym} 1440 1040 0 0 {name=N45 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1460 1010 0 1 {name=l177 lab=g4}
C {lab_pin.sym} 1420 1040 0 0 {name=l178 lab=iin}
C {lab_pin.sym} 1460 1070 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1460 1040 0 1 {name=l180 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 1400 1090 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1040 0 0 {name=N46 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1820 1010 0 1 {name=l181 lab=g4}
C {lab_pin.sym} 1780 1040 0 0 {name=l182 lab=iin}
C {lab_pin.sym} 1820 1070 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 1820 1040 0 1 {name=l184 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 1760 1090 0 0 0.2 0.2 {}
C {pfet.sym} 2160 1040 0 0 {name=N47 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 2180 1010 0 1 {name=l185 lab=g4}
C {lab_pin.sym} 2140 1040 0 0 {name=l186 lab=iin}
C {lab_pin.sym} 2180 1070 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 2180 1040 0 1 {name=l188 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 2120 1090 0 0 0.2 0.2 {}
C {pfet.sym} 2520 1040 0 0 {name=N48 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 2540 1010 0 1 {name=l189 lab=g4}
C {lab_pin.sym} 2500 1040 0 0 {name=l190 lab=iin}
C {lab_pin.sym} 2540 1070 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 2540 1040 0 1 {name=l192 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 2480 1090 0 0 0.2 0.2 {}
C {pfet.sym} 2880 1040 0 0 {name=N49 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 2900 1010 0 1 {name=l193 lab=g4}
C {lab_pin.sym} 2860 1040 0 0 {name=l194 lab=iin}
C {lab_pin.sym} 2900 1070 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 2900 1040 0 1 {name=l196 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 2840 1090 0 0 0.2 0.2 {}
C {pfet.sym} 3240 1040 0 0 {name=N50 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 3260 1010 0 1 {name=l197 lab=g4}
C {lab_pin.sym} 3220 1040 0 0 {name=l198 lab=iin}
C {lab_pin.sym} 3260 1070 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 3260 1040 0 1 {name=l200 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 3200 1090 0 0 0.2 0.2 {}
C {pfet.sym} 0 1300 0 0 {name=N51 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 20 1270 0 1 {name=l201 lab=g4}
C {lab_pin.sym} -20 1300 0 0 {name=l202 lab=iin}
C {lab_pin.sym} 20 1330 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=l204 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} -40 1350 0 0 0.2 0.2 {}
C {pfet.sym} 360 1300 0 0 {name=N52 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 380 1270 0 1 {name=l205 lab=g4}
C {lab_pin.sym} 340 1300 0 0 {name=l206 lab=iin}
C {lab_pin.sym} 380 1330 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 380 1300 0 1 {name=l208 lab=vdd}
T {nfin=1 l=40n   unit: repeated, not widened, to average offsets} 320 1350 0 0 0.2 0.2 {}
C {pfet.sym} 720 1300 0 0 {name=N53 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 740 1270 0 1 {name=l209 lab=iout}
C {lab_pin.sym} 700 1300 0 0 {name=l210 lab=bandb4}
C {lab_pin.sym} 740 1330 0 1 {name=l211 lab=g4}
C {lab_pin.sym} 740 1300 0 1 {name=l212 lab=vdd}
T {nfin=32   switch: 20 mV drop at full group current} 680 1350 0 0 0.2 0.2 {}
C {pfet.sym} 1080 1300 0 0 {name=N54 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1100 1270 0 1 {name=l213 lab=bandb0}
C {lab_pin.sym} 1060 1300 0 0 {name=l214 lab=band0}
C {lab_pin.sym} 1100 1330 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1100 1300 0 1 {name=l216 lab=vdd}
T {nfin=1   band inverter} 1040 1350 0 0 0.2 0.2 {}
C {nfet.sym} 1440 1300 0 0 {name=N55 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1460 1270 0 1 {name=l217 lab=bandb0}
C {lab_pin.sym} 1420 1300 0 0 {name=l218 lab=band0}
C {lab_pin.sym} 1460 1330 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1460 1300 0 1 {name=l220 lab=vss}
T {nfin=1   band inverter} 1400 1350 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1300 0 0 {name=N56 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1820 1270 0 1 {name=l221 lab=bandb1}
C {lab_pin.sym} 1780 1300 0 0 {name=l222 lab=band1}
C {lab_pin.sym} 1820 1330 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 1820 1300 0 1 {name=l224 lab=vdd}
T {nfin=1   band inverter} 1760 1350 0 0 0.2 0.2 {}
C {nfet.sym} 2160 1300 0 0 {name=N57 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2180 1270 0 1 {name=l225 lab=bandb1}
C {lab_pin.sym} 2140 1300 0 0 {name=l226 lab=band1}
C {lab_pin.sym} 2180 1330 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 2180 1300 0 1 {name=l228 lab=vss}
T {nfin=1   band inverter} 2120 1350 0 0 0.2 0.2 {}
C {pfet.sym} 2520 1300 0 0 {name=N58 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2540 1270 0 1 {name=l229 lab=bandb2}
C {lab_pin.sym} 2500 1300 0 0 {name=l230 lab=band2}
C {lab_pin.sym} 2540 1330 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 2540 1300 0 1 {name=l232 lab=vdd}
T {nfin=1   band inverter} 2480 1350 0 0 0.2 0.2 {}
C {nfet.sym} 2880 1300 0 0 {name=N59 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2900 1270 0 1 {name=l233 lab=bandb2}
C {lab_pin.sym} 2860 1300 0 0 {name=l234 lab=band2}
C {lab_pin.sym} 2900 1330 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 2900 1300 0 1 {name=l236 lab=vss}
T {nfin=1   band inverter} 2840 1350 0 0 0.2 0.2 {}
C {pfet.sym} 3240 1300 0 0 {name=N60 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3260 1270 0 1 {name=l237 lab=bandb3}
C {lab_pin.sym} 3220 1300 0 0 {name=l238 lab=band3}
C {lab_pin.sym} 3260 1330 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 3260 1300 0 1 {name=l240 lab=vdd}
T {nfin=1   band inverter} 3200 1350 0 0 0.2 0.2 {}
C {nfet.sym} 0 1560 0 0 {name=N61 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 1530 0 1 {name=l241 lab=bandb3}
C {lab_pin.sym} -20 1560 0 0 {name=l242 lab=band3}
C {lab_pin.sym} 20 1590 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l244 lab=vss}
T {nfin=1   band inverter} -40 1610 0 0 0.2 0.2 {}
C {pfet.sym} 360 1560 0 0 {name=N62 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 380 1530 0 1 {name=l245 lab=bandb4}
C {lab_pin.sym} 340 1560 0 0 {name=l246 lab=band4}
C {lab_pin.sym} 380 1590 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 380 1560 0 1 {name=l248 lab=vdd}
T {nfin=1   band inverter} 320 1610 0 0 0.2 0.2 {}
C {nfet.sym} 720 1560 0 0 {name=N63 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 740 1530 0 1 {name=l249 lab=bandb4}
C {lab_pin.sym} 700 1560 0 0 {name=l250 lab=band4}
C {lab_pin.sym} 740 1590 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 740 1560 0 1 {name=l252 lab=vss}
T {nfin=1   band inverter} 680 1610 0 0 0.2 0.2 {}
