v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -200 -400 0 0 {name=p1 lab=inp}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=inn}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=outp}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=outn}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=vbp}
C {iopin.sym} -200 -250 0 0 {name=p6 lab=vbn}
C {iopin.sym} -200 -220 0 0 {name=p7 lab=bandb4}
C {iopin.sym} -200 -190 0 0 {name=p8 lab=bandb3}
C {iopin.sym} -200 -160 0 0 {name=p9 lab=bandb2}
C {iopin.sym} -200 -130 0 0 {name=p10 lab=bandb1}
C {iopin.sym} -200 -100 0 0 {name=p11 lab=bandb0}
C {iopin.sym} -200 -70 0 0 {name=p12 lab=vdd}
C {iopin.sym} -200 -40 0 0 {name=p13 lab=vss}
T {pair} 0 -90 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=Npa1 model=nmos_slvt l=20n nfin=128}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {nfin=128 x4   pair, repeated for offset} -40 50 0 0 0.2 0.2 {}
C {nfet.sym} 360 0 0 0 {name=Npa2 model=nmos_slvt l=20n nfin=128}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
T {nfin=128 x4   pair, repeated for offset} 320 50 0 0 0.2 0.2 {}
C {nfet.sym} 720 0 0 0 {name=Npa3 model=nmos_slvt l=20n nfin=128}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=outn}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {nfin=128 x4   pair, repeated for offset} 680 50 0 0 0.2 0.2 {}
C {nfet.sym} 1080 0 0 0 {name=Npa4 model=nmos_slvt l=20n nfin=128}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
T {nfin=128 x4   pair, repeated for offset} 1040 50 0 0 0.2 0.2 {}
C {nfet.sym} 1440 0 0 0 {name=Npb1 model=nmos_slvt l=20n nfin=128}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vss}
T {nfin=128 x4   pair, repeated for offset} 1400 50 0 0 0.2 0.2 {}
C {nfet.sym} 1800 0 0 0 {name=Npb2 model=nmos_slvt l=20n nfin=128}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vss}
T {nfin=128 x4   pair, repeated for offset} 1760 50 0 0 0.2 0.2 {}
C {nfet.sym} 2160 0 0 0 {name=Npb3 model=nmos_slvt l=20n nfin=128}
C {lab_pin.sym} 2180 -30 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 2140 0 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 2180 30 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 2180 0 0 1 {name=l28 lab=vss}
T {nfin=128 x4   pair, repeated for offset} 2120 50 0 0 0.2 0.2 {}
C {nfet.sym} 2520 0 0 0 {name=Npb4 model=nmos_slvt l=20n nfin=128}
C {lab_pin.sym} 2540 -30 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 2500 0 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 2540 30 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 2540 0 0 1 {name=l32 lab=vss}
T {nfin=128 x4   pair, repeated for offset} 2480 50 0 0 0.2 0.2 {}
T {tail} 0 170 0 0 0.3 0.3 {}
T {loads on outn} 0 430 0 0 0.3 0.3 {}
C {pfet.sym} 0 520 0 0 {name=Nwaf1 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 20 490 0 1 {name=l65 lab=saf1}
C {lab_pin.sym} -20 520 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l68 lab=vdd}
T {nfin=32 x2   fixed group switch, 4 units: always on, for the same drop} -40 570 0 0 0.2 0.2 {}
C {pfet.sym} 360 520 0 0 {name=Ndaf1 model=pmos_slvt l=20n nfin=20}
C {lab_pin.sym} 380 490 0 1 {name=l69 lab=outn}
C {lab_pin.sym} 340 520 0 0 {name=l70 lab=outn}
C {lab_pin.sym} 380 550 0 1 {name=l71 lab=saf1}
C {lab_pin.sym} 380 520 0 1 {name=l72 lab=vdd}
T {nfin=20 x2   fixed group diode} 320 570 0 0 0.2 0.2 {}
C {pfet.sym} 720 520 0 0 {name=Nbaf1 model=pmos_slvt l=20n nfin=36}
C {lab_pin.sym} 740 490 0 1 {name=l73 lab=outn}
C {lab_pin.sym} 700 520 0 0 {name=l74 lab=vbp}
C {lab_pin.sym} 740 550 0 1 {name=l75 lab=saf1}
C {lab_pin.sym} 740 520 0 1 {name=l76 lab=vdd}
T {nfin=36 x2   fixed group load set by vbp: carries the current that the diode does not take at the replica swing} 680 570 0 0 0.2 0.2 {}
C {pfet.sym} 1080 520 0 0 {name=Nwaf2 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 1100 490 0 1 {name=l77 lab=saf2}
C {lab_pin.sym} 1060 520 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1100 550 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1100 520 0 1 {name=l80 lab=vdd}
T {nfin=32 x2   fixed group switch, 4 units: always on, for the same drop} 1040 570 0 0 0.2 0.2 {}
C {pfet.sym} 1440 520 0 0 {name=Ndaf2 model=pmos_slvt l=20n nfin=20}
C {lab_pin.sym} 1460 490 0 1 {name=l81 lab=outn}
C {lab_pin.sym} 1420 520 0 0 {name=l82 lab=outn}
C {lab_pin.sym} 1460 550 0 1 {name=l83 lab=saf2}
C {lab_pin.sym} 1460 520 0 1 {name=l84 lab=vdd}
T {nfin=20 x2   fixed group diode} 1400 570 0 0 0.2 0.2 {}
C {pfet.sym} 1800 520 0 0 {name=Nbaf2 model=pmos_slvt l=20n nfin=36}
C {lab_pin.sym} 1820 490 0 1 {name=l85 lab=outn}
C {lab_pin.sym} 1780 520 0 0 {name=l86 lab=vbp}
C {lab_pin.sym} 1820 550 0 1 {name=l87 lab=saf2}
C {lab_pin.sym} 1820 520 0 1 {name=l88 lab=vdd}
T {nfin=36 x2   fixed group load set by vbp: carries the current that the diode does not take at the replica swing} 1760 570 0 0 0.2 0.2 {}
C {pfet.sym} 2160 520 0 0 {name=Nwa0 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 2180 490 0 1 {name=l89 lab=sa0}
C {lab_pin.sym} 2140 520 0 0 {name=l90 lab=bandb0}
C {lab_pin.sym} 2180 550 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2180 520 0 1 {name=l92 lab=vdd}
T {nfin=8   band0 group switch, 1 unit} 2120 570 0 0 0.2 0.2 {}
C {pfet.sym} 2520 520 0 0 {name=Nda0 model=pmos_slvt l=20n nfin=5}
C {lab_pin.sym} 2540 490 0 1 {name=l93 lab=outn}
C {lab_pin.sym} 2500 520 0 0 {name=l94 lab=outn}
C {lab_pin.sym} 2540 550 0 1 {name=l95 lab=sa0}
C {lab_pin.sym} 2540 520 0 1 {name=l96 lab=vdd}
T {nfin=5   band0 group diode} 2480 570 0 0 0.2 0.2 {}
C {pfet.sym} 0 780 0 0 {name=Nba0 model=pmos_slvt l=20n nfin=9}
C {lab_pin.sym} 20 750 0 1 {name=l97 lab=outn}
C {lab_pin.sym} -20 780 0 0 {name=l98 lab=vbp}
C {lab_pin.sym} 20 810 0 1 {name=l99 lab=sa0}
C {lab_pin.sym} 20 780 0 1 {name=l100 lab=vdd}
T {nfin=9   band0 group load set by vbp: carries the current that the diode does not take at the replica swing} -40 830 0 0 0.2 0.2 {}
C {pfet.sym} 360 780 0 0 {name=Nwa1 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 380 750 0 1 {name=l101 lab=sa1}
C {lab_pin.sym} 340 780 0 0 {name=l102 lab=bandb1}
C {lab_pin.sym} 380 810 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 380 780 0 1 {name=l104 lab=vdd}
T {nfin=16   band1 group switch, 2 units} 320 830 0 0 0.2 0.2 {}
C {pfet.sym} 720 780 0 0 {name=Nda1 model=pmos_slvt l=20n nfin=10}
C {lab_pin.sym} 740 750 0 1 {name=l105 lab=outn}
C {lab_pin.sym} 700 780 0 0 {name=l106 lab=outn}
C {lab_pin.sym} 740 810 0 1 {name=l107 lab=sa1}
C {lab_pin.sym} 740 780 0 1 {name=l108 lab=vdd}
T {nfin=10   band1 group diode} 680 830 0 0 0.2 0.2 {}
C {pfet.sym} 1080 780 0 0 {name=Nba1 model=pmos_slvt l=20n nfin=18}
C {lab_pin.sym} 1100 750 0 1 {name=l109 lab=outn}
C {lab_pin.sym} 1060 780 0 0 {name=l110 lab=vbp}
C {lab_pin.sym} 1100 810 0 1 {name=l111 lab=sa1}
C {lab_pin.sym} 1100 780 0 1 {name=l112 lab=vdd}
T {nfin=18   band1 group load set by vbp: carries the current that the diode does not take at the replica swing} 1040 830 0 0 0.2 0.2 {}
C {pfet.sym} 1440 780 0 0 {name=Nwa2 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 1460 750 0 1 {name=l113 lab=sa2}
C {lab_pin.sym} 1420 780 0 0 {name=l114 lab=bandb2}
C {lab_pin.sym} 1460 810 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1460 780 0 1 {name=l116 lab=vdd}
T {nfin=32   band2 group switch, 4 units} 1400 830 0 0 0.2 0.2 {}
C {pfet.sym} 1800 780 0 0 {name=Nda2 model=pmos_slvt l=20n nfin=20}
C {lab_pin.sym} 1820 750 0 1 {name=l117 lab=outn}
C {lab_pin.sym} 1780 780 0 0 {name=l118 lab=outn}
C {lab_pin.sym} 1820 810 0 1 {name=l119 lab=sa2}
C {lab_pin.sym} 1820 780 0 1 {name=l120 lab=vdd}
T {nfin=20   band2 group diode} 1760 830 0 0 0.2 0.2 {}
C {pfet.sym} 2160 780 0 0 {name=Nba2 model=pmos_slvt l=20n nfin=36}
C {lab_pin.sym} 2180 750 0 1 {name=l121 lab=outn}
C {lab_pin.sym} 2140 780 0 0 {name=l122 lab=vbp}
C {lab_pin.sym} 2180 810 0 1 {name=l123 lab=sa2}
C {lab_pin.sym} 2180 780 0 1 {name=l124 lab=vdd}
T {nfin=36   band2 group load set by vbp: carries the current that the diode does not take at the replica swing} 2120 830 0 0 0.2 0.2 {}
C {pfet.sym} 2520 780 0 0 {name=Nwa3 model=pmos_slvt l=20n nfin=64}
C {lab_pin.sym} 2540 750 0 1 {name=l125 lab=sa3}
C {lab_pin.sym} 2500 780 0 0 {name=l126 lab=bandb3}
C {lab_pin.sym} 2540 810 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 2540 780 0 1 {name=l128 lab=vdd}
T {nfin=64   band3 group switch, 8 units} 2480 830 0 0 0.2 0.2 {}
C {pfet.sym} 0 1040 0 0 {name=Nda3 model=pmos_slvt l=20n nfin=40}
C {lab_pin.sym} 20 1010 0 1 {name=l129 lab=outn}
C {lab_pin.sym} -20 1040 0 0 {name=l130 lab=outn}
C {lab_pin.sym} 20 1070 0 1 {name=l131 lab=sa3}
C {lab_pin.sym} 20 1040 0 1 {name=l132 lab=vdd}
T {nfin=40   band3 group diode} -40 1090 0 0 0.2 0.2 {}
C {pfet.sym} 360 1040 0 0 {name=Nba3 model=pmos_slvt l=20n nfin=72}
C {lab_pin.sym} 380 1010 0 1 {name=l133 lab=outn}
C {lab_pin.sym} 340 1040 0 0 {name=l134 lab=vbp}
C {lab_pin.sym} 380 1070 0 1 {name=l135 lab=sa3}
C {lab_pin.sym} 380 1040 0 1 {name=l136 lab=vdd}
T {nfin=72   band3 group load set by vbp: carries the current that the diode does not take at the replica swing} 320 1090 0 0 0.2 0.2 {}
C {pfet.sym} 720 1040 0 0 {name=Nwa41 model=pmos_slvt l=20n nfin=64}
C {lab_pin.sym} 740 1010 0 1 {name=l137 lab=sa41}
C {lab_pin.sym} 700 1040 0 0 {name=l138 lab=bandb4}
C {lab_pin.sym} 740 1070 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 740 1040 0 1 {name=l140 lab=vdd}
T {nfin=64 x2   band4 group switch, 8 units} 680 1090 0 0 0.2 0.2 {}
C {pfet.sym} 1080 1040 0 0 {name=Nda41 model=pmos_slvt l=20n nfin=40}
C {lab_pin.sym} 1100 1010 0 1 {name=l141 lab=outn}
C {lab_pin.sym} 1060 1040 0 0 {name=l142 lab=outn}
C {lab_pin.sym} 1100 1070 0 1 {name=l143 lab=sa41}
C {lab_pin.sym} 1100 1040 0 1 {name=l144 lab=vdd}
T {nfin=40 x2   band4 group diode} 1040 1090 0 0 0.2 0.2 {}
C {pfet.sym} 1440 1040 0 0 {name=Nba41 model=pmos_slvt l=20n nfin=72}
C {lab_pin.sym} 1460 1010 0 1 {name=l145 lab=outn}
C {lab_pin.sym} 1420 1040 0 0 {name=l146 lab=vbp}
C {lab_pin.sym} 1460 1070 0 1 {name=l147 lab=sa41}
C {lab_pin.sym} 1460 1040 0 1 {name=l148 lab=vdd}
T {nfin=72 x2   band4 group load set by vbp: carries the current that the diode does not take at the replica swing} 1400 1090 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1040 0 0 {name=Nwa42 model=pmos_slvt l=20n nfin=64}
C {lab_pin.sym} 1820 1010 0 1 {name=l149 lab=sa42}
C {lab_pin.sym} 1780 1040 0 0 {name=l150 lab=bandb4}
C {lab_pin.sym} 1820 1070 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1820 1040 0 1 {name=l152 lab=vdd}
T {nfin=64 x2   band4 group switch, 8 units} 1760 1090 0 0 0.2 0.2 {}
C {pfet.sym} 2160 1040 0 0 {name=Nda42 model=pmos_slvt l=20n nfin=40}
C {lab_pin.sym} 2180 1010 0 1 {name=l153 lab=outn}
C {lab_pin.sym} 2140 1040 0 0 {name=l154 lab=outn}
C {lab_pin.sym} 2180 1070 0 1 {name=l155 lab=sa42}
C {lab_pin.sym} 2180 1040 0 1 {name=l156 lab=vdd}
T {nfin=40 x2   band4 group diode} 2120 1090 0 0 0.2 0.2 {}
C {pfet.sym} 2520 1040 0 0 {name=Nba42 model=pmos_slvt l=20n nfin=72}
C {lab_pin.sym} 2540 1010 0 1 {name=l157 lab=outn}
C {lab_pin.sym} 2500 1040 0 0 {name=l158 lab=vbp}
C {lab_pin.sym} 2540 1070 0 1 {name=l159 lab=sa42}
C {lab_pin.sym} 2540 1040 0 1 {name=l160 lab=vdd}
T {nfin=72 x2   band4 group load set by vbp: carries the current that the diode does not take at the replica swing} 2480 1090 0 0 0.2 0.2 {}
T {loads on outp} 0 1210 0 0 0.3 0.3 {}
C {pfet.sym} 0 1300 0 0 {name=Nwbf1 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 20 1270 0 1 {name=l161 lab=sbf1}
C {lab_pin.sym} -20 1300 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 20 1330 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=l164 lab=vdd}
T {nfin=32 x2   fixed group switch, 4 units: always on, for the same drop} -40 1350 0 0 0.2 0.2 {}
C {pfet.sym} 360 1300 0 0 {name=Ndbf1 model=pmos_slvt l=20n nfin=20}
C {lab_pin.sym} 380 1270 0 1 {name=l165 lab=outp}
C {lab_pin.sym} 340 1300 0 0 {name=l166 lab=outp}
C {lab_pin.sym} 380 1330 0 1 {name=l167 lab=sbf1}
C {lab_pin.sym} 380 1300 0 1 {name=l168 lab=vdd}
T {nfin=20 x2   fixed group diode} 320 1350 0 0 0.2 0.2 {}
C {pfet.sym} 720 1300 0 0 {name=Nbbf1 model=pmos_slvt l=20n nfin=36}
C {lab_pin.sym} 740 1270 0 1 {name=l169 lab=outp}
C {lab_pin.sym} 700 1300 0 0 {name=l170 lab=vbp}
C {lab_pin.sym} 740 1330 0 1 {name=l171 lab=sbf1}
C {lab_pin.sym} 740 1300 0 1 {name=l172 lab=vdd}
T {nfin=36 x2   fixed group load set by vbp} 680 1350 0 0 0.2 0.2 {}
C {pfet.sym} 1080 1300 0 0 {name=Nwbf2 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 1100 1270 0 1 {name=l173 lab=sbf2}
C {lab_pin.sym} 1060 1300 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 1100 1330 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1100 1300 0 1 {name=l176 lab=vdd}
T {nfin=32 x2   fixed group switch, 4 units: always on, for the same drop} 1040 1350 0 0 0.2 0.2 {}
C {pfet.sym} 1440 1300 0 0 {name=Ndbf2 model=pmos_slvt l=20n nfin=20}
C {lab_pin.sym} 1460 1270 0 1 {name=l177 lab=outp}
C {lab_pin.sym} 1420 1300 0 0 {name=l178 lab=outp}
C {lab_pin.sym} 1460 1330 0 1 {name=l179 lab=sbf2}
C {lab_pin.sym} 1460 1300 0 1 {name=l180 lab=vdd}
T {nfin=20 x2   fixed group diode} 1400 1350 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1300 0 0 {name=Nbbf2 model=pmos_slvt l=20n nfin=36}
C {lab_pin.sym} 1820 1270 0 1 {name=l181 lab=outp}
C {lab_pin.sym} 1780 1300 0 0 {name=l182 lab=vbp}
C {lab_pin.sym} 1820 1330 0 1 {name=l183 lab=sbf2}
C {lab_pin.sym} 1820 1300 0 1 {name=l184 lab=vdd}
T {nfin=36 x2   fixed group load set by vbp} 1760 1350 0 0 0.2 0.2 {}
C {pfet.sym} 2160 1300 0 0 {name=Nwb0 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 2180 1270 0 1 {name=l185 lab=sb0}
C {lab_pin.sym} 2140 1300 0 0 {name=l186 lab=bandb0}
C {lab_pin.sym} 2180 1330 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 2180 1300 0 1 {name=l188 lab=vdd}
T {nfin=8   band0 group switch, 1 unit} 2120 1350 0 0 0.2 0.2 {}
C {pfet.sym} 2520 1300 0 0 {name=Ndb0 model=pmos_slvt l=20n nfin=5}
C {lab_pin.sym} 2540 1270 0 1 {name=l189 lab=outp}
C {lab_pin.sym} 2500 1300 0 0 {name=l190 lab=outp}
C {lab_pin.sym} 2540 1330 0 1 {name=l191 lab=sb0}
C {lab_pin.sym} 2540 1300 0 1 {name=l192 lab=vdd}
T {nfin=5   band0 group diode} 2480 1350 0 0 0.2 0.2 {}
C {pfet.sym} 0 1560 0 0 {name=Nbb0 model=pmos_slvt l=20n nfin=9}
C {lab_pin.sym} 20 1530 0 1 {name=l193 lab=outp}
C {lab_pin.sym} -20 1560 0 0 {name=l194 lab=vbp}
C {lab_pin.sym} 20 1590 0 1 {name=l195 lab=sb0}
C {lab_pin.sym} 20 1560 0 1 {name=l196 lab=vdd}
T {nfin=9   band0 group load set by vbp} -40 1610 0 0 0.2 0.2 {}
C {pfet.sym} 360 1560 0 0 {name=Nwb1 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 380 1530 0 1 {name=l197 lab=sb1}
C {lab_pin.sym} 340 1560 0 0 {name=l198 lab=bandb1}
C {lab_pin.sym} 380 1590 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 380 1560 0 1 {name=l200 lab=vdd}
T {nfin=16   band1 group switch, 2 units} 320 1610 0 0 0.2 0.2 {}
C {pfet.sym} 720 1560 0 0 {name=Ndb1 model=pmos_slvt l=20n nfin=10}
C {lab_pin.sym} 740 1530 0 1 {name=l201 lab=outp}
C {lab_pin.sym} 700 1560 0 0 {name=l202 lab=outp}
C {lab_pin.sym} 740 1590 0 1 {name=l203 lab=sb1}
C {lab_pin.sym} 740 1560 0 1 {name=l204 lab=vdd}
T {nfin=10   band1 group diode} 680 1610 0 0 0.2 0.2 {}
C {pfet.sym} 1080 1560 0 0 {name=Nbb1 model=pmos_slvt l=20n nfin=18}
C {lab_pin.sym} 1100 1530 0 1 {name=l205 lab=outp}
C {lab_pin.sym} 1060 1560 0 0 {name=l206 lab=vbp}
C {lab_pin.sym} 1100 1590 0 1 {name=l207 lab=sb1}
C {lab_pin.sym} 1100 1560 0 1 {name=l208 lab=vdd}
T {nfin=18   band1 group load set by vbp} 1040 1610 0 0 0.2 0.2 {}
C {pfet.sym} 1440 1560 0 0 {name=Nwb2 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 1460 1530 0 1 {name=l209 lab=sb2}
C {lab_pin.sym} 1420 1560 0 0 {name=l210 lab=bandb2}
C {lab_pin.sym} 1460 1590 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1460 1560 0 1 {name=l212 lab=vdd}
T {nfin=32   band2 group switch, 4 units} 1400 1610 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1560 0 0 {name=Ndb2 model=pmos_slvt l=20n nfin=20}
C {lab_pin.sym} 1820 1530 0 1 {name=l213 lab=outp}
C {lab_pin.sym} 1780 1560 0 0 {name=l214 lab=outp}
C {lab_pin.sym} 1820 1590 0 1 {name=l215 lab=sb2}
C {lab_pin.sym} 1820 1560 0 1 {name=l216 lab=vdd}
T {nfin=20   band2 group diode} 1760 1610 0 0 0.2 0.2 {}
C {pfet.sym} 2160 1560 0 0 {name=Nbb2 model=pmos_slvt l=20n nfin=36}
C {lab_pin.sym} 2180 1530 0 1 {name=l217 lab=outp}
C {lab_pin.sym} 2140 1560 0 0 {name=l218 lab=vbp}
C {lab_pin.sym} 2180 1590 0 1 {name=l219 lab=sb2}
C {lab_pin.sym} 2180 1560 0 1 {name=l220 lab=vdd}
T {nfin=36   band2 group load set by vbp} 2120 1610 0 0 0.2 0.2 {}
C {pfet.sym} 2520 1560 0 0 {name=Nwb3 model=pmos_slvt l=20n nfin=64}
C {lab_pin.sym} 2540 1530 0 1 {name=l221 lab=sb3}
C {lab_pin.sym} 2500 1560 0 0 {name=l222 lab=bandb3}
C {lab_pin.sym} 2540 1590 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 2540 1560 0 1 {name=l224 lab=vdd}
T {nfin=64   band3 group switch, 8 units} 2480 1610 0 0 0.2 0.2 {}
C {pfet.sym} 0 1820 0 0 {name=Ndb3 model=pmos_slvt l=20n nfin=40}
C {lab_pin.sym} 20 1790 0 1 {name=l225 lab=outp}
C {lab_pin.sym} -20 1820 0 0 {name=l226 lab=outp}
C {lab_pin.sym} 20 1850 0 1 {name=l227 lab=sb3}
C {lab_pin.sym} 20 1820 0 1 {name=l228 lab=vdd}
T {nfin=40   band3 group diode} -40 1870 0 0 0.2 0.2 {}
C {pfet.sym} 360 1820 0 0 {name=Nbb3 model=pmos_slvt l=20n nfin=72}
C {lab_pin.sym} 380 1790 0 1 {name=l229 lab=outp}
C {lab_pin.sym} 340 1820 0 0 {name=l230 lab=vbp}
C {lab_pin.sym} 380 1850 0 1 {name=l231 lab=sb3}
C {lab_pin.sym} 380 1820 0 1 {name=l232 lab=vdd}
T {nfin=72   band3 group load set by vbp} 320 1870 0 0 0.2 0.2 {}
C {pfet.sym} 720 1820 0 0 {name=Nwb41 model=pmos_slvt l=20n nfin=64}
C {lab_pin.sym} 740 1790 0 1 {name=l233 lab=sb41}
C {lab_pin.sym} 700 1820 0 0 {name=l234 lab=bandb4}
C {lab_pin.sym} 740 1850 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 740 1820 0 1 {name=l236 lab=vdd}
T {nfin=64 x2   band4 group switch, 8 units} 680 1870 0 0 0.2 0.2 {}
C {pfet.sym} 1080 1820 0 0 {name=Ndb41 model=pmos_slvt l=20n nfin=40}
C {lab_pin.sym} 1100 1790 0 1 {name=l237 lab=outp}
C {lab_pin.sym} 1060 1820 0 0 {name=l238 lab=outp}
C {lab_pin.sym} 1100 1850 0 1 {name=l239 lab=sb41}
C {lab_pin.sym} 1100 1820 0 1 {name=l240 lab=vdd}
T {nfin=40 x2   band4 group diode} 1040 1870 0 0 0.2 0.2 {}
C {pfet.sym} 1440 1820 0 0 {name=Nbb41 model=pmos_slvt l=20n nfin=72}
C {lab_pin.sym} 1460 1790 0 1 {name=l241 lab=outp}
C {lab_pin.sym} 1420 1820 0 0 {name=l242 lab=vbp}
C {lab_pin.sym} 1460 1850 0 1 {name=l243 lab=sb41}
C {lab_pin.sym} 1460 1820 0 1 {name=l244 lab=vdd}
T {nfin=72 x2   band4 group load set by vbp} 1400 1870 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1820 0 0 {name=Nwb42 model=pmos_slvt l=20n nfin=64}
C {lab_pin.sym} 1820 1790 0 1 {name=l245 lab=sb42}
C {lab_pin.sym} 1780 1820 0 0 {name=l246 lab=bandb4}
C {lab_pin.sym} 1820 1850 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 1820 1820 0 1 {name=l248 lab=vdd}
T {nfin=64 x2   band4 group switch, 8 units} 1760 1870 0 0 0.2 0.2 {}
C {pfet.sym} 2160 1820 0 0 {name=Ndb42 model=pmos_slvt l=20n nfin=40}
C {lab_pin.sym} 2180 1790 0 1 {name=l249 lab=outp}
C {lab_pin.sym} 2140 1820 0 0 {name=l250 lab=outp}
C {lab_pin.sym} 2180 1850 0 1 {name=l251 lab=sb42}
C {lab_pin.sym} 2180 1820 0 1 {name=l252 lab=vdd}
T {nfin=40 x2   band4 group diode} 2120 1870 0 0 0.2 0.2 {}
C {pfet.sym} 2520 1820 0 0 {name=Nbb42 model=pmos_slvt l=20n nfin=72}
C {lab_pin.sym} 2540 1790 0 1 {name=l253 lab=outp}
C {lab_pin.sym} 2500 1820 0 0 {name=l254 lab=vbp}
C {lab_pin.sym} 2540 1850 0 1 {name=l255 lab=sb42}
C {lab_pin.sym} 2540 1820 0 1 {name=l256 lab=vdd}
T {nfin=72 x2   band4 group load set by vbp} 2480 1870 0 0 0.2 0.2 {}
T {load capacitors} 0 1990 0 0 0.3 0.3 {}
C {capa.sym} 0 2080 0 0 {name=C1 value="'50f*cap_scale'" m=1}
C {lab_pin.sym} 0 2050 0 0 {name=l257 lab=outp}
C {lab_pin.sym} 0 2110 0 0 {name=l258 lab=vdd}
T {50f   sets the frequency with the junctions of the loads} -40 2130 0 0 0.2 0.2 {}
C {capa.sym} 360 2080 0 0 {name=C2 value="'50f*cap_scale'" m=1}
C {lab_pin.sym} 360 2050 0 0 {name=l259 lab=outn}
C {lab_pin.sym} 360 2110 0 0 {name=l260 lab=vdd}
T {50f   as on outp} 320 2130 0 0 0.2 0.2 {}
T {Each load is a diode beside a larger vbp device. The replica sets vbp so that a whole tail current through one side gives the reference swing, and the diode's share of the current keeps the balance well below vdd. The groups follow the band bits as the multiplier units do, so the current per load fin is the same in every band. An off group keeps its source node floating and adds only capacitance.} 0 2340 0 0 0.25 0.25 {}
C {nfet.sym} 0 9000 0 0 {name=Nt1 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 20 8970 0 1 {name=l261 lab=tail}
C {lab_pin.sym} -20 9000 0 0 {name=l262 lab=vbn}
C {lab_pin.sym} 20 9030 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 20 9000 0 1 {name=l264 lab=vss}
T {nfin=8 x30   tail of a stage, one of thirty: matches the replica's tail units} -40 9050 0 0 0.2 0.2 {}
C {nfet.sym} 360 9000 0 0 {name=Nt2 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 380 8970 0 1 {name=l265 lab=tail}
C {lab_pin.sym} 340 9000 0 0 {name=l266 lab=vbn}
C {lab_pin.sym} 380 9030 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 380 9000 0 1 {name=l268 lab=vss}
T {nfin=8 x30   tail of a stage, one of thirty: matches the replica's tail units} 320 9050 0 0 0.2 0.2 {}
C {nfet.sym} 720 9000 0 0 {name=Nt3 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 740 8970 0 1 {name=l269 lab=tail}
C {lab_pin.sym} 700 9000 0 0 {name=l270 lab=vbn}
C {lab_pin.sym} 740 9030 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 740 9000 0 1 {name=l272 lab=vss}
T {nfin=8 x30   tail of a stage, one of thirty: matches the replica's tail units} 680 9050 0 0 0.2 0.2 {}
C {nfet.sym} 1080 9000 0 0 {name=Nt4 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1100 8970 0 1 {name=l273 lab=tail}
C {lab_pin.sym} 1060 9000 0 0 {name=l274 lab=vbn}
C {lab_pin.sym} 1100 9030 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 1100 9000 0 1 {name=l276 lab=vss}
T {nfin=8 x30   tail of a stage, one of thirty: matches the replica's tail units} 1040 9050 0 0 0.2 0.2 {}
C {nfet.sym} 1440 9000 0 0 {name=Nt5 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1460 8970 0 1 {name=l277 lab=tail}
C {lab_pin.sym} 1420 9000 0 0 {name=l278 lab=vbn}
C {lab_pin.sym} 1460 9030 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 1460 9000 0 1 {name=l280 lab=vss}
T {nfin=8 x30   tail of a stage, one of thirty: matches the replica's tail units} 1400 9050 0 0 0.2 0.2 {}
C {nfet.sym} 1800 9000 0 0 {name=Nt6 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1820 8970 0 1 {name=l281 lab=tail}
C {lab_pin.sym} 1780 9000 0 0 {name=l282 lab=vbn}
C {lab_pin.sym} 1820 9030 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 1820 9000 0 1 {name=l284 lab=vss}
T {nfin=8 x30   tail of a stage, one of thirty: matches the replica's tail units} 1760 9050 0 0 0.2 0.2 {}
C {nfet.sym} 2160 9000 0 0 {name=Nt7 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 2180 8970 0 1 {name=l285 lab=tail}
C {lab_pin.sym} 2140 9000 0 0 {name=l286 lab=vbn}
C {lab_pin.sym} 2180 9030 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 2180 9000 0 1 {name=l288 lab=vss}
T {nfin=8 x30   tail of a stage, one of thirty: matches the replica's tail units} 2120 9050 0 0 0.2 0.2 {}
C {nfet.sym} 2520 9000 0 0 {name=Nt8 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 2540 8970 0 1 {name=l289 lab=tail}
C {lab_pin.sym} 2500 9000 0 0 {name=l290 lab=vbn}
C {lab_pin.sym} 2540 9030 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 2540 9000 0 1 {name=l292 lab=vss}
T {nfin=8 x30   tail of a stage, one of thirty: matches the replica's tail units} 2480 9050 0 0 0.2 0.2 {}
C {nfet.sym} 2880 9000 0 0 {name=Nt9 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 2900 8970 0 1 {name=l293 lab=tail}
C {lab_pin.sym} 2860 9000 0 0 {name=l294 lab=vbn}
C {lab_pin.sym} 2900 9030 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 2900 9000 0 1 {name=l296 lab=vss}
T {nfin=8 x30   tail of a stage, one of thirty: matches the replica's tail units} 2840 9050 0 0 0.2 0.2 {}
C {nfet.sym} 3240 9000 0 0 {name=Nt10 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 3260 8970 0 1 {name=l297 lab=tail}
C {lab_pin.sym} 3220 9000 0 0 {name=l298 lab=vbn}
C {lab_pin.sym} 3260 9030 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 3260 9000 0 1 {name=l300 lab=vss}
T {nfin=8 x30   tail of a stage, one of thirty: matches the replica's tail units} 3200 9050 0 0 0.2 0.2 {}
C {nfet.sym} 3600 9000 0 0 {name=Nt11 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 3620 8970 0 1 {name=l301 lab=tail}
C {lab_pin.sym} 3580 9000 0 0 {name=l302 lab=vbn}
C {lab_pin.sym} 3620 9030 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 3620 9000 0 1 {name=l304 lab=vss}
T {nfin=8 x30   tail of a stage, one of thirty: matches the replica's tail units} 3560 9050 0 0 0.2 0.2 {}
C {nfet.sym} 3960 9000 0 0 {name=Nt12 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 3980 8970 0 1 {name=l305 lab=tail}
C {lab_pin.sym} 3940 9000 0 0 {name=l306 lab=vbn}
C {lab_pin.sym} 3980 9030 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 3980 9000 0 1 {name=l308 lab=vss}
T {nfin=8 x30   tail of a stage, one of thirty: matches the replica's tail units} 3920 9050 0 0 0.2 0.2 {}
C {nfet.sym} 4320 9000 0 0 {name=Nt13 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 4340 8970 0 1 {name=l309 lab=tail}
C {lab_pin.sym} 4300 9000 0 0 {name=l310 lab=vbn}
C {lab_pin.sym} 4340 9030 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 4340 9000 0 1 {name=l312 lab=vss}
T {nfin=8 x30   tail of a stage, one of thirty: matches the replica's tail units} 4280 9050 0 0 0.2 0.2 {}
C {nfet.sym} 4680 9000 0 0 {name=Nt14 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 4700 8970 0 1 {name=l313 lab=tail}
C {lab_pin.sym} 4660 9000 0 0 {name=l314 lab=vbn}
C {lab_pin.sym} 4700 9030 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 4700 9000 0 1 {name=l316 lab=vss}
T {nfin=8 x30   tail of a stage, one of thirty: matches the replica's tail units} 4640 9050 0 0 0.2 0.2 {}
C {nfet.sym} 5040 9000 0 0 {name=Nt15 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 5060 8970 0 1 {name=l317 lab=tail}
C {lab_pin.sym} 5020 9000 0 0 {name=l318 lab=vbn}
C {lab_pin.sym} 5060 9030 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 5060 9000 0 1 {name=l320 lab=vss}
T {nfin=8 x30   tail of a stage, one of thirty: matches the replica's tail units} 5000 9050 0 0 0.2 0.2 {}
C {nfet.sym} 5400 9000 0 0 {name=Nt16 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 5420 8970 0 1 {name=l321 lab=tail}
C {lab_pin.sym} 5380 9000 0 0 {name=l322 lab=vbn}
C {lab_pin.sym} 5420 9030 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 5420 9000 0 1 {name=l324 lab=vss}
T {nfin=8 x30   tail of a stage, one of thirty: matches the replica's tail units} 5360 9050 0 0 0.2 0.2 {}
C {nfet.sym} 5760 9000 0 0 {name=Nt17 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 5780 8970 0 1 {name=l325 lab=tail}
C {lab_pin.sym} 5740 9000 0 0 {name=l326 lab=vbn}
C {lab_pin.sym} 5780 9030 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 5780 9000 0 1 {name=l328 lab=vss}
T {nfin=8 x30   tail of a stage, one of thirty: matches the replica's tail units} 5720 9050 0 0 0.2 0.2 {}
C {nfet.sym} 6120 9000 0 0 {name=Nt18 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 6140 8970 0 1 {name=l329 lab=tail}
C {lab_pin.sym} 6100 9000 0 0 {name=l330 lab=vbn}
C {lab_pin.sym} 6140 9030 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 6140 9000 0 1 {name=l332 lab=vss}
T {nfin=8 x30   tail of a stage, one of thirty: matches the replica's tail units} 6080 9050 0 0 0.2 0.2 {}
C {nfet.sym} 6480 9000 0 0 {name=Nt19 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 6500 8970 0 1 {name=l333 lab=tail}
C {lab_pin.sym} 6460 9000 0 0 {name=l334 lab=vbn}
C {lab_pin.sym} 6500 9030 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 6500 9000 0 1 {name=l336 lab=vss}
T {nfin=8 x30   tail of a stage, one of thirty: matches the replica's tail units} 6440 9050 0 0 0.2 0.2 {}
C {nfet.sym} 6840 9000 0 0 {name=Nt20 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 6860 8970 0 1 {name=l337 lab=tail}
C {lab_pin.sym} 6820 9000 0 0 {name=l338 lab=vbn}
C {lab_pin.sym} 6860 9030 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 6860 9000 0 1 {name=l340 lab=vss}
T {nfin=8 x30   tail of a stage, one of thirty: matches the replica's tail units} 6800 9050 0 0 0.2 0.2 {}
C {nfet.sym} 7200 9000 0 0 {name=Nt21 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 7220 8970 0 1 {name=l341 lab=tail}
C {lab_pin.sym} 7180 9000 0 0 {name=l342 lab=vbn}
C {lab_pin.sym} 7220 9030 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 7220 9000 0 1 {name=l344 lab=vss}
T {nfin=8 x30   tail of a stage, one of thirty: matches the replica's tail units} 7160 9050 0 0 0.2 0.2 {}
C {nfet.sym} 7560 9000 0 0 {name=Nt22 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 7580 8970 0 1 {name=l345 lab=tail}
C {lab_pin.sym} 7540 9000 0 0 {name=l346 lab=vbn}
C {lab_pin.sym} 7580 9030 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 7580 9000 0 1 {name=l348 lab=vss}
T {nfin=8 x30   tail of a stage, one of thirty: matches the replica's tail units} 7520 9050 0 0 0.2 0.2 {}
C {nfet.sym} 7920 9000 0 0 {name=Nt23 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 7940 8970 0 1 {name=l349 lab=tail}
C {lab_pin.sym} 7900 9000 0 0 {name=l350 lab=vbn}
C {lab_pin.sym} 7940 9030 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 7940 9000 0 1 {name=l352 lab=vss}
T {nfin=8 x30   tail of a stage, one of thirty: matches the replica's tail units} 7880 9050 0 0 0.2 0.2 {}
C {nfet.sym} 8280 9000 0 0 {name=Nt24 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 8300 8970 0 1 {name=l353 lab=tail}
C {lab_pin.sym} 8260 9000 0 0 {name=l354 lab=vbn}
C {lab_pin.sym} 8300 9030 0 1 {name=l355 lab=vss}
C {lab_pin.sym} 8300 9000 0 1 {name=l356 lab=vss}
T {nfin=8 x30   tail of a stage, one of thirty: matches the replica's tail units} 8240 9050 0 0 0.2 0.2 {}
C {nfet.sym} 8640 9000 0 0 {name=Nt25 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 8660 8970 0 1 {name=l357 lab=tail}
C {lab_pin.sym} 8620 9000 0 0 {name=l358 lab=vbn}
C {lab_pin.sym} 8660 9030 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 8660 9000 0 1 {name=l360 lab=vss}
T {nfin=8 x30   tail of a stage, one of thirty: matches the replica's tail units} 8600 9050 0 0 0.2 0.2 {}
C {nfet.sym} 9000 9000 0 0 {name=Nt26 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 9020 8970 0 1 {name=l361 lab=tail}
C {lab_pin.sym} 8980 9000 0 0 {name=l362 lab=vbn}
C {lab_pin.sym} 9020 9030 0 1 {name=l363 lab=vss}
C {lab_pin.sym} 9020 9000 0 1 {name=l364 lab=vss}
T {nfin=8 x30   tail of a stage, one of thirty: matches the replica's tail units} 8960 9050 0 0 0.2 0.2 {}
C {nfet.sym} 9360 9000 0 0 {name=Nt27 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 9380 8970 0 1 {name=l365 lab=tail}
C {lab_pin.sym} 9340 9000 0 0 {name=l366 lab=vbn}
C {lab_pin.sym} 9380 9030 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 9380 9000 0 1 {name=l368 lab=vss}
T {nfin=8 x30   tail of a stage, one of thirty: matches the replica's tail units} 9320 9050 0 0 0.2 0.2 {}
C {nfet.sym} 9720 9000 0 0 {name=Nt28 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 9740 8970 0 1 {name=l369 lab=tail}
C {lab_pin.sym} 9700 9000 0 0 {name=l370 lab=vbn}
C {lab_pin.sym} 9740 9030 0 1 {name=l371 lab=vss}
C {lab_pin.sym} 9740 9000 0 1 {name=l372 lab=vss}
T {nfin=8 x30   tail of a stage, one of thirty: matches the replica's tail units} 9680 9050 0 0 0.2 0.2 {}
C {nfet.sym} 10080 9000 0 0 {name=Nt29 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 10100 8970 0 1 {name=l373 lab=tail}
C {lab_pin.sym} 10060 9000 0 0 {name=l374 lab=vbn}
C {lab_pin.sym} 10100 9030 0 1 {name=l375 lab=vss}
C {lab_pin.sym} 10100 9000 0 1 {name=l376 lab=vss}
T {nfin=8 x30   tail of a stage, one of thirty: matches the replica's tail units} 10040 9050 0 0 0.2 0.2 {}
C {nfet.sym} 10440 9000 0 0 {name=Nt30 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 10460 8970 0 1 {name=l377 lab=tail}
C {lab_pin.sym} 10420 9000 0 0 {name=l378 lab=vbn}
C {lab_pin.sym} 10460 9030 0 1 {name=l379 lab=vss}
C {lab_pin.sym} 10460 9000 0 1 {name=l380 lab=vss}
T {nfin=8 x30   tail of a stage, one of thirty: matches the replica's tail units} 10400 9050 0 0 0.2 0.2 {}
