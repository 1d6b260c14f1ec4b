v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -200 -400 0 0 {name=p1 lab=iin}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=irep}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=settle}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=band4}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=band3}
C {iopin.sym} -200 -250 0 0 {name=p6 lab=band2}
C {iopin.sym} -200 -220 0 0 {name=p7 lab=band1}
C {iopin.sym} -200 -190 0 0 {name=p8 lab=band0}
C {iopin.sym} -200 -160 0 0 {name=p9 lab=bandb4}
C {iopin.sym} -200 -130 0 0 {name=p10 lab=bandb3}
C {iopin.sym} -200 -100 0 0 {name=p11 lab=bandb2}
C {iopin.sym} -200 -70 0 0 {name=p12 lab=bandb1}
C {iopin.sym} -200 -40 0 0 {name=p13 lab=bandb0}
C {iopin.sym} -200 -10 0 0 {name=p14 lab=vbp}
C {iopin.sym} -200 20 0 0 {name=p15 lab=vbn}
C {iopin.sym} -200 50 0 0 {name=p16 lab=vdd}
C {iopin.sym} -200 80 0 0 {name=p17 lab=vss}
T {tail bias from the multiplier} 0 -90 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=Nd1 model=nmos_slvt l=20n nfin=72}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iin}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {nfin=72 x8   vbn diode: 2.4 times a tail, single 20 nm devices like the tails} -40 50 0 0 0.2 0.2 {}
C {nfet.sym} 360 0 0 0 {name=Nd2 model=nmos_slvt l=20n nfin=72}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=iin}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
T {nfin=72 x8   vbn diode: 2.4 times a tail, single 20 nm devices like the tails} 320 50 0 0 0.2 0.2 {}
C {nfet.sym} 720 0 0 0 {name=Nd3 model=nmos_slvt l=20n nfin=72}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=iin}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {nfin=72 x8   vbn diode: 2.4 times a tail, single 20 nm devices like the tails} 680 50 0 0 0.2 0.2 {}
C {nfet.sym} 1080 0 0 0 {name=Nd4 model=nmos_slvt l=20n nfin=72}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=iin}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
T {nfin=72 x8   vbn diode: 2.4 times a tail, single 20 nm devices like the tails} 1040 50 0 0 0.2 0.2 {}
C {nfet.sym} 1440 0 0 0 {name=Nd5 model=nmos_slvt l=20n nfin=72}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=iin}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vss}
T {nfin=72 x8   vbn diode: 2.4 times a tail, single 20 nm devices like the tails} 1400 50 0 0 0.2 0.2 {}
C {nfet.sym} 1800 0 0 0 {name=Nd6 model=nmos_slvt l=20n nfin=72}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=iin}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vss}
T {nfin=72 x8   vbn diode: 2.4 times a tail, single 20 nm devices like the tails} 1760 50 0 0 0.2 0.2 {}
C {nfet.sym} 2160 0 0 0 {name=Nd7 model=nmos_slvt l=20n nfin=72}
C {lab_pin.sym} 2180 -30 0 1 {name=l25 lab=iin}
C {lab_pin.sym} 2140 0 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 2180 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2180 0 0 1 {name=l28 lab=vss}
T {nfin=72 x8   vbn diode: 2.4 times a tail, single 20 nm devices like the tails} 2120 50 0 0 0.2 0.2 {}
C {nfet.sym} 2520 0 0 0 {name=Nd8 model=nmos_slvt l=20n nfin=72}
C {lab_pin.sym} 2540 -30 0 1 {name=l29 lab=iin}
C {lab_pin.sym} 2500 0 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 2540 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2540 0 0 1 {name=l32 lab=vss}
T {nfin=72 x8   vbn diode: 2.4 times a tail, single 20 nm devices like the tails} 2480 50 0 0 0.2 0.2 {}
C {res.sym} 0 260 0 0 {name=Rg value="'1k*res_scale'" m=1}
C {lab_pin.sym} 0 230 0 0 {name=l33 lab=iin}
C {lab_pin.sym} 0 290 0 0 {name=l34 lab=vbn}
T {1k   gate feed of vbn, no DC drop} -40 310 0 0 0.2 0.2 {}
T {half-cell} 0 430 0 0 0.3 0.3 {}
C {nfet.sym} 0 520 0 0 {name=Nrp1 model=nmos_slvt l=20n nfin=128}
C {lab_pin.sym} 20 490 0 1 {name=l35 lab=rep}
C {lab_pin.sym} -20 520 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 20 550 0 1 {name=l37 lab=rtail}
C {lab_pin.sym} 20 520 0 1 {name=l38 lab=vss}
T {nfin=128 x4   pair device of a stage, input at vdd} -40 570 0 0 0.2 0.2 {}
C {nfet.sym} 360 520 0 0 {name=Nrp2 model=nmos_slvt l=20n nfin=128}
C {lab_pin.sym} 380 490 0 1 {name=l39 lab=rep}
C {lab_pin.sym} 340 520 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 380 550 0 1 {name=l41 lab=rtail}
C {lab_pin.sym} 380 520 0 1 {name=l42 lab=vss}
T {nfin=128 x4   pair device of a stage, input at vdd} 320 570 0 0 0.2 0.2 {}
C {nfet.sym} 720 520 0 0 {name=Nrp3 model=nmos_slvt l=20n nfin=128}
C {lab_pin.sym} 740 490 0 1 {name=l43 lab=rep}
C {lab_pin.sym} 700 520 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 740 550 0 1 {name=l45 lab=rtail}
C {lab_pin.sym} 740 520 0 1 {name=l46 lab=vss}
T {nfin=128 x4   pair device of a stage, input at vdd} 680 570 0 0 0.2 0.2 {}
C {nfet.sym} 1080 520 0 0 {name=Nrp4 model=nmos_slvt l=20n nfin=128}
C {lab_pin.sym} 1100 490 0 1 {name=l47 lab=rep}
C {lab_pin.sym} 1060 520 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1100 550 0 1 {name=l49 lab=rtail}
C {lab_pin.sym} 1100 520 0 1 {name=l50 lab=vss}
T {nfin=128 x4   pair device of a stage, input at vdd} 1040 570 0 0 0.2 0.2 {}
C {nfet.sym} 1440 520 0 0 {name=Nrt1 model=nmos_slvt l=20n nfin=30}
C {lab_pin.sym} 1460 490 0 1 {name=l51 lab=rtail}
C {lab_pin.sym} 1420 520 0 0 {name=l52 lab=vbn}
C {lab_pin.sym} 1460 550 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1460 520 0 1 {name=l54 lab=vss}
T {nfin=30 x8   tail of a stage} 1400 570 0 0 0.2 0.2 {}
C {nfet.sym} 1800 520 0 0 {name=Nrt2 model=nmos_slvt l=20n nfin=30}
C {lab_pin.sym} 1820 490 0 1 {name=l55 lab=rtail}
C {lab_pin.sym} 1780 520 0 0 {name=l56 lab=vbn}
C {lab_pin.sym} 1820 550 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1820 520 0 1 {name=l58 lab=vss}
T {nfin=30 x8   tail of a stage} 1760 570 0 0 0.2 0.2 {}
C {nfet.sym} 2160 520 0 0 {name=Nrt3 model=nmos_slvt l=20n nfin=30}
C {lab_pin.sym} 2180 490 0 1 {name=l59 lab=rtail}
C {lab_pin.sym} 2140 520 0 0 {name=l60 lab=vbn}
C {lab_pin.sym} 2180 550 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 2180 520 0 1 {name=l62 lab=vss}
T {nfin=30 x8   tail of a stage} 2120 570 0 0 0.2 0.2 {}
C {nfet.sym} 2520 520 0 0 {name=Nrt4 model=nmos_slvt l=20n nfin=30}
C {lab_pin.sym} 2540 490 0 1 {name=l63 lab=rtail}
C {lab_pin.sym} 2500 520 0 0 {name=l64 lab=vbn}
C {lab_pin.sym} 2540 550 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 2540 520 0 1 {name=l66 lab=vss}
T {nfin=30 x8   tail of a stage} 2480 570 0 0 0.2 0.2 {}
C {nfet.sym} 0 780 0 0 {name=Nrt5 model=nmos_slvt l=20n nfin=30}
C {lab_pin.sym} 20 750 0 1 {name=l67 lab=rtail}
C {lab_pin.sym} -20 780 0 0 {name=l68 lab=vbn}
C {lab_pin.sym} 20 810 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l70 lab=vss}
T {nfin=30 x8   tail of a stage} -40 830 0 0 0.2 0.2 {}
C {nfet.sym} 360 780 0 0 {name=Nrt6 model=nmos_slvt l=20n nfin=30}
C {lab_pin.sym} 380 750 0 1 {name=l71 lab=rtail}
C {lab_pin.sym} 340 780 0 0 {name=l72 lab=vbn}
C {lab_pin.sym} 380 810 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 380 780 0 1 {name=l74 lab=vss}
T {nfin=30 x8   tail of a stage} 320 830 0 0 0.2 0.2 {}
C {nfet.sym} 720 780 0 0 {name=Nrt7 model=nmos_slvt l=20n nfin=30}
C {lab_pin.sym} 740 750 0 1 {name=l75 lab=rtail}
C {lab_pin.sym} 700 780 0 0 {name=l76 lab=vbn}
C {lab_pin.sym} 740 810 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 740 780 0 1 {name=l78 lab=vss}
T {nfin=30 x8   tail of a stage} 680 830 0 0 0.2 0.2 {}
C {nfet.sym} 1080 780 0 0 {name=Nrt8 model=nmos_slvt l=20n nfin=30}
C {lab_pin.sym} 1100 750 0 1 {name=l79 lab=rtail}
C {lab_pin.sym} 1060 780 0 0 {name=l80 lab=vbn}
C {lab_pin.sym} 1100 810 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1100 780 0 1 {name=l82 lab=vss}
T {nfin=30 x8   tail of a stage} 1040 830 0 0 0.2 0.2 {}
C {pfet.sym} 1440 780 0 0 {name=Nwrf1 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 1460 750 0 1 {name=l83 lab=rsf1}
C {lab_pin.sym} 1420 780 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 1460 810 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1460 780 0 1 {name=l86 lab=vdd}
T {nfin=32 x2   fixed group switch, 4 units: always on, for the same drop} 1400 830 0 0 0.2 0.2 {}
C {pfet.sym} 1800 780 0 0 {name=Ndrf1 model=pmos_slvt l=20n nfin=20}
C {lab_pin.sym} 1820 750 0 1 {name=l87 lab=rep}
C {lab_pin.sym} 1780 780 0 0 {name=l88 lab=rep}
C {lab_pin.sym} 1820 810 0 1 {name=l89 lab=rsf1}
C {lab_pin.sym} 1820 780 0 1 {name=l90 lab=vdd}
T {nfin=20 x2   fixed group diode} 1760 830 0 0 0.2 0.2 {}
C {pfet.sym} 2160 780 0 0 {name=Nbrf1 model=pmos_slvt l=20n nfin=36}
C {lab_pin.sym} 2180 750 0 1 {name=l91 lab=rep}
C {lab_pin.sym} 2140 780 0 0 {name=l92 lab=vbp}
C {lab_pin.sym} 2180 810 0 1 {name=l93 lab=rsf1}
C {lab_pin.sym} 2180 780 0 1 {name=l94 lab=vdd}
T {nfin=36 x2   fixed group vbp device} 2120 830 0 0 0.2 0.2 {}
C {pfet.sym} 2520 780 0 0 {name=Nwrf2 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 2540 750 0 1 {name=l95 lab=rsf2}
C {lab_pin.sym} 2500 780 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 2540 810 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 2540 780 0 1 {name=l98 lab=vdd}
T {nfin=32 x2   fixed group switch, 4 units: always on, for the same drop} 2480 830 0 0 0.2 0.2 {}
C {pfet.sym} 0 1040 0 0 {name=Ndrf2 model=pmos_slvt l=20n nfin=20}
C {lab_pin.sym} 20 1010 0 1 {name=l99 lab=rep}
C {lab_pin.sym} -20 1040 0 0 {name=l100 lab=rep}
C {lab_pin.sym} 20 1070 0 1 {name=l101 lab=rsf2}
C {lab_pin.sym} 20 1040 0 1 {name=l102 lab=vdd}
T {nfin=20 x2   fixed group diode} -40 1090 0 0 0.2 0.2 {}
C {pfet.sym} 360 1040 0 0 {name=Nbrf2 model=pmos_slvt l=20n nfin=36}
C {lab_pin.sym} 380 1010 0 1 {name=l103 lab=rep}
C {lab_pin.sym} 340 1040 0 0 {name=l104 lab=vbp}
C {lab_pin.sym} 380 1070 0 1 {name=l105 lab=rsf2}
C {lab_pin.sym} 380 1040 0 1 {name=l106 lab=vdd}
T {nfin=36 x2   fixed group vbp device} 320 1090 0 0 0.2 0.2 {}
C {pfet.sym} 720 1040 0 0 {name=Nwr0 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 740 1010 0 1 {name=l107 lab=rs0}
C {lab_pin.sym} 700 1040 0 0 {name=l108 lab=bandb0}
C {lab_pin.sym} 740 1070 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 740 1040 0 1 {name=l110 lab=vdd}
T {nfin=8   band0 group switch, 1 unit} 680 1090 0 0 0.2 0.2 {}
C {pfet.sym} 1080 1040 0 0 {name=Ndr0 model=pmos_slvt l=20n nfin=5}
C {lab_pin.sym} 1100 1010 0 1 {name=l111 lab=rep}
C {lab_pin.sym} 1060 1040 0 0 {name=l112 lab=rep}
C {lab_pin.sym} 1100 1070 0 1 {name=l113 lab=rs0}
C {lab_pin.sym} 1100 1040 0 1 {name=l114 lab=vdd}
T {nfin=5   band0 group diode} 1040 1090 0 0 0.2 0.2 {}
C {pfet.sym} 1440 1040 0 0 {name=Nbr0 model=pmos_slvt l=20n nfin=9}
C {lab_pin.sym} 1460 1010 0 1 {name=l115 lab=rep}
C {lab_pin.sym} 1420 1040 0 0 {name=l116 lab=vbp}
C {lab_pin.sym} 1460 1070 0 1 {name=l117 lab=rs0}
C {lab_pin.sym} 1460 1040 0 1 {name=l118 lab=vdd}
T {nfin=9   band0 group vbp device} 1400 1090 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1040 0 0 {name=Nwr1 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1820 1010 0 1 {name=l119 lab=rs1}
C {lab_pin.sym} 1780 1040 0 0 {name=l120 lab=bandb1}
C {lab_pin.sym} 1820 1070 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1820 1040 0 1 {name=l122 lab=vdd}
T {nfin=16   band1 group switch, 2 units} 1760 1090 0 0 0.2 0.2 {}
C {pfet.sym} 2160 1040 0 0 {name=Ndr1 model=pmos_slvt l=20n nfin=10}
C {lab_pin.sym} 2180 1010 0 1 {name=l123 lab=rep}
C {lab_pin.sym} 2140 1040 0 0 {name=l124 lab=rep}
C {lab_pin.sym} 2180 1070 0 1 {name=l125 lab=rs1}
C {lab_pin.sym} 2180 1040 0 1 {name=l126 lab=vdd}
T {nfin=10   band1 group diode} 2120 1090 0 0 0.2 0.2 {}
C {pfet.sym} 2520 1040 0 0 {name=Nbr1 model=pmos_slvt l=20n nfin=18}
C {lab_pin.sym} 2540 1010 0 1 {name=l127 lab=rep}
C {lab_pin.sym} 2500 1040 0 0 {name=l128 lab=vbp}
C {lab_pin.sym} 2540 1070 0 1 {name=l129 lab=rs1}
C {lab_pin.sym} 2540 1040 0 1 {name=l130 lab=vdd}
T {nfin=18   band1 group vbp device} 2480 1090 0 0 0.2 0.2 {}
C {pfet.sym} 0 1300 0 0 {name=Nwr2 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 20 1270 0 1 {name=l131 lab=rs2}
C {lab_pin.sym} -20 1300 0 0 {name=l132 lab=bandb2}
C {lab_pin.sym} 20 1330 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=l134 lab=vdd}
T {nfin=32   band2 group switch, 4 units} -40 1350 0 0 0.2 0.2 {}
C {pfet.sym} 360 1300 0 0 {name=Ndr2 model=pmos_slvt l=20n nfin=20}
C {lab_pin.sym} 380 1270 0 1 {name=l135 lab=rep}
C {lab_pin.sym} 340 1300 0 0 {name=l136 lab=rep}
C {lab_pin.sym} 380 1330 0 1 {name=l137 lab=rs2}
C {lab_pin.sym} 380 1300 0 1 {name=l138 lab=vdd}
T {nfin=20   band2 group diode} 320 1350 0 0 0.2 0.2 {}
C {pfet.sym} 720 1300 0 0 {name=Nbr2 model=pmos_slvt l=20n nfin=36}
C {lab_pin.sym} 740 1270 0 1 {name=l139 lab=rep}
C {lab_pin.sym} 700 1300 0 0 {name=l140 lab=vbp}
C {lab_pin.sym} 740 1330 0 1 {name=l141 lab=rs2}
C {lab_pin.sym} 740 1300 0 1 {name=l142 lab=vdd}
T {nfin=36   band2 group vbp device} 680 1350 0 0 0.2 0.2 {}
C {pfet.sym} 1080 1300 0 0 {name=Nwr31 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 1100 1270 0 1 {name=l143 lab=rs31}
C {lab_pin.sym} 1060 1300 0 0 {name=l144 lab=bandb3}
C {lab_pin.sym} 1100 1330 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1100 1300 0 1 {name=l146 lab=vdd}
T {nfin=32 x2   band3 group switch, 4 units} 1040 1350 0 0 0.2 0.2 {}
C {pfet.sym} 1440 1300 0 0 {name=Ndr31 model=pmos_slvt l=20n nfin=20}
C {lab_pin.sym} 1460 1270 0 1 {name=l147 lab=rep}
C {lab_pin.sym} 1420 1300 0 0 {name=l148 lab=rep}
C {lab_pin.sym} 1460 1330 0 1 {name=l149 lab=rs31}
C {lab_pin.sym} 1460 1300 0 1 {name=l150 lab=vdd}
T {nfin=20 x2   band3 group diode} 1400 1350 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1300 0 0 {name=Nbr31 model=pmos_slvt l=20n nfin=36}
C {lab_pin.sym} 1820 1270 0 1 {name=l151 lab=rep}
C {lab_pin.sym} 1780 1300 0 0 {name=l152 lab=vbp}
C {lab_pin.sym} 1820 1330 0 1 {name=l153 lab=rs31}
C {lab_pin.sym} 1820 1300 0 1 {name=l154 lab=vdd}
T {nfin=36 x2   band3 group vbp device} 1760 1350 0 0 0.2 0.2 {}
C {pfet.sym} 2160 1300 0 0 {name=Nwr32 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 2180 1270 0 1 {name=l155 lab=rs32}
C {lab_pin.sym} 2140 1300 0 0 {name=l156 lab=bandb3}
C {lab_pin.sym} 2180 1330 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 2180 1300 0 1 {name=l158 lab=vdd}
T {nfin=32 x2   band3 group switch, 4 units} 2120 1350 0 0 0.2 0.2 {}
C {pfet.sym} 2520 1300 0 0 {name=Ndr32 model=pmos_slvt l=20n nfin=20}
C {lab_pin.sym} 2540 1270 0 1 {name=l159 lab=rep}
C {lab_pin.sym} 2500 1300 0 0 {name=l160 lab=rep}
C {lab_pin.sym} 2540 1330 0 1 {name=l161 lab=rs32}
C {lab_pin.sym} 2540 1300 0 1 {name=l162 lab=vdd}
T {nfin=20 x2   band3 group diode} 2480 1350 0 0 0.2 0.2 {}
C {pfet.sym} 0 1560 0 0 {name=Nbr32 model=pmos_slvt l=20n nfin=36}
C {lab_pin.sym} 20 1530 0 1 {name=l163 lab=rep}
C {lab_pin.sym} -20 1560 0 0 {name=l164 lab=vbp}
C {lab_pin.sym} 20 1590 0 1 {name=l165 lab=rs32}
C {lab_pin.sym} 20 1560 0 1 {name=l166 lab=vdd}
T {nfin=36 x2   band3 group vbp device} -40 1610 0 0 0.2 0.2 {}
C {pfet.sym} 360 1560 0 0 {name=Nwr41 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 380 1530 0 1 {name=l167 lab=rs41}
C {lab_pin.sym} 340 1560 0 0 {name=l168 lab=bandb4}
C {lab_pin.sym} 380 1590 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 380 1560 0 1 {name=l170 lab=vdd}
T {nfin=32 x4   band4 group switch, 4 units} 320 1610 0 0 0.2 0.2 {}
C {pfet.sym} 720 1560 0 0 {name=Ndr41 model=pmos_slvt l=20n nfin=20}
C {lab_pin.sym} 740 1530 0 1 {name=l171 lab=rep}
C {lab_pin.sym} 700 1560 0 0 {name=l172 lab=rep}
C {lab_pin.sym} 740 1590 0 1 {name=l173 lab=rs41}
C {lab_pin.sym} 740 1560 0 1 {name=l174 lab=vdd}
T {nfin=20 x4   band4 group diode} 680 1610 0 0 0.2 0.2 {}
C {pfet.sym} 1080 1560 0 0 {name=Nbr41 model=pmos_slvt l=20n nfin=36}
C {lab_pin.sym} 1100 1530 0 1 {name=l175 lab=rep}
C {lab_pin.sym} 1060 1560 0 0 {name=l176 lab=vbp}
C {lab_pin.sym} 1100 1590 0 1 {name=l177 lab=rs41}
C {lab_pin.sym} 1100 1560 0 1 {name=l178 lab=vdd}
T {nfin=36 x4   band4 group vbp device} 1040 1610 0 0 0.2 0.2 {}
C {pfet.sym} 1440 1560 0 0 {name=Nwr42 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 1460 1530 0 1 {name=l179 lab=rs42}
C {lab_pin.sym} 1420 1560 0 0 {name=l180 lab=bandb4}
C {lab_pin.sym} 1460 1590 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1460 1560 0 1 {name=l182 lab=vdd}
T {nfin=32 x4   band4 group switch, 4 units} 1400 1610 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1560 0 0 {name=Ndr42 model=pmos_slvt l=20n nfin=20}
C {lab_pin.sym} 1820 1530 0 1 {name=l183 lab=rep}
C {lab_pin.sym} 1780 1560 0 0 {name=l184 lab=rep}
C {lab_pin.sym} 1820 1590 0 1 {name=l185 lab=rs42}
C {lab_pin.sym} 1820 1560 0 1 {name=l186 lab=vdd}
T {nfin=20 x4   band4 group diode} 1760 1610 0 0 0.2 0.2 {}
C {pfet.sym} 2160 1560 0 0 {name=Nbr42 model=pmos_slvt l=20n nfin=36}
C {lab_pin.sym} 2180 1530 0 1 {name=l187 lab=rep}
C {lab_pin.sym} 2140 1560 0 0 {name=l188 lab=vbp}
C {lab_pin.sym} 2180 1590 0 1 {name=l189 lab=rs42}
C {lab_pin.sym} 2180 1560 0 1 {name=l190 lab=vdd}
T {nfin=36 x4   band4 group vbp device} 2120 1610 0 0 0.2 0.2 {}
C {pfet.sym} 2520 1560 0 0 {name=Nwr43 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 2540 1530 0 1 {name=l191 lab=rs43}
C {lab_pin.sym} 2500 1560 0 0 {name=l192 lab=bandb4}
C {lab_pin.sym} 2540 1590 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 2540 1560 0 1 {name=l194 lab=vdd}
T {nfin=32 x4   band4 group switch, 4 units} 2480 1610 0 0 0.2 0.2 {}
C {pfet.sym} 0 1820 0 0 {name=Ndr43 model=pmos_slvt l=20n nfin=20}
C {lab_pin.sym} 20 1790 0 1 {name=l195 lab=rep}
C {lab_pin.sym} -20 1820 0 0 {name=l196 lab=rep}
C {lab_pin.sym} 20 1850 0 1 {name=l197 lab=rs43}
C {lab_pin.sym} 20 1820 0 1 {name=l198 lab=vdd}
T {nfin=20 x4   band4 group diode} -40 1870 0 0 0.2 0.2 {}
C {pfet.sym} 360 1820 0 0 {name=Nbr43 model=pmos_slvt l=20n nfin=36}
C {lab_pin.sym} 380 1790 0 1 {name=l199 lab=rep}
C {lab_pin.sym} 340 1820 0 0 {name=l200 lab=vbp}
C {lab_pin.sym} 380 1850 0 1 {name=l201 lab=rs43}
C {lab_pin.sym} 380 1820 0 1 {name=l202 lab=vdd}
T {nfin=36 x4   band4 group vbp device} 320 1870 0 0 0.2 0.2 {}
C {pfet.sym} 720 1820 0 0 {name=Nwr44 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 740 1790 0 1 {name=l203 lab=rs44}
C {lab_pin.sym} 700 1820 0 0 {name=l204 lab=bandb4}
C {lab_pin.sym} 740 1850 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 740 1820 0 1 {name=l206 lab=vdd}
T {nfin=32 x4   band4 group switch, 4 units} 680 1870 0 0 0.2 0.2 {}
C {pfet.sym} 1080 1820 0 0 {name=Ndr44 model=pmos_slvt l=20n nfin=20}
C {lab_pin.sym} 1100 1790 0 1 {name=l207 lab=rep}
C {lab_pin.sym} 1060 1820 0 0 {name=l208 lab=rep}
C {lab_pin.sym} 1100 1850 0 1 {name=l209 lab=rs44}
C {lab_pin.sym} 1100 1820 0 1 {name=l210 lab=vdd}
T {nfin=20 x4   band4 group diode} 1040 1870 0 0 0.2 0.2 {}
C {pfet.sym} 1440 1820 0 0 {name=Nbr44 model=pmos_slvt l=20n nfin=36}
C {lab_pin.sym} 1460 1790 0 1 {name=l211 lab=rep}
C {lab_pin.sym} 1420 1820 0 0 {name=l212 lab=vbp}
C {lab_pin.sym} 1460 1850 0 1 {name=l213 lab=rs44}
C {lab_pin.sym} 1460 1820 0 1 {name=l214 lab=vdd}
T {nfin=36 x4   band4 group vbp device} 1400 1870 0 0 0.2 0.2 {}
T {swing reference} 0 1990 0 0 0.3 0.3 {}
C {res.sym} 0 2080 0 0 {name=Rtop value="'1.76k*res_scale'" m=1}
C {lab_pin.sym} 0 2050 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 0 2110 0 0 {name=l216 lab=div}
T {1.76k   swing 0.55 vdd from a 0.8k source} -40 2130 0 0 0.2 0.2 {}
C {res.sym} 360 2080 0 0 {name=Rbot value="'1.44k*res_scale'" m=1}
C {lab_pin.sym} 360 2050 0 0 {name=l217 lab=div}
C {lab_pin.sym} 360 2110 0 0 {name=l218 lab=vss}
T {1.44k   with Rtop} 320 2130 0 0 0.2 0.2 {}
C {res.sym} 720 2080 0 0 {name=Rref value="'10meg*res_scale'" m=1}
C {lab_pin.sym} 720 2050 0 0 {name=l219 lab=div}
C {lab_pin.sym} 720 2110 0 0 {name=l220 lab=ref}
T {10meg   3 kHz filter with Cref: keeps the divider's noise off vbp} 680 2130 0 0 0.2 0.2 {}
C {capa.sym} 1080 2080 0 0 {name=Cref value="'5p*cap_scale'" m=1}
C {lab_pin.sym} 1080 2050 0 0 {name=l221 lab=ref}
C {lab_pin.sym} 1080 2110 0 0 {name=l222 lab=vdd}
T {5p   to vdd, so ref follows vdd steps faster than the filter} 1040 2130 0 0 0.2 0.2 {}
C {nfet.sym} 1440 2080 0 0 {name=Nbyp1 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1460 2050 0 1 {name=l223 lab=ref}
C {lab_pin.sym} 1420 2080 0 0 {name=l224 lab=settle}
C {lab_pin.sym} 1460 2110 0 1 {name=l225 lab=div}
C {lab_pin.sym} 1460 2080 0 1 {name=l226 lab=vss}
T {nfin=16   bypass of Rref while settle is high} 1400 2130 0 0 0.2 0.2 {}
C {pfet.sym} 1800 2080 0 0 {name=Nbyp2 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1820 2050 0 1 {name=l227 lab=ref}
C {lab_pin.sym} 1780 2080 0 0 {name=l228 lab=settleb}
C {lab_pin.sym} 1820 2110 0 1 {name=l229 lab=div}
C {lab_pin.sym} 1820 2080 0 1 {name=l230 lab=vdd}
T {nfin=16   bypass, PMOS side} 1760 2130 0 0 0.2 0.2 {}
C {pfet.sym} 2160 2080 0 0 {name=Nsr1 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2180 2050 0 1 {name=l231 lab=settleb}
C {lab_pin.sym} 2140 2080 0 0 {name=l232 lab=settle}
C {lab_pin.sym} 2180 2110 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 2180 2080 0 1 {name=l234 lab=vdd}
T {nfin=2   settle inverter} 2120 2130 0 0 0.2 0.2 {}
C {nfet.sym} 2520 2080 0 0 {name=Nsr2 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2540 2050 0 1 {name=l235 lab=settleb}
C {lab_pin.sym} 2500 2080 0 0 {name=l236 lab=settle}
C {lab_pin.sym} 2540 2110 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 2540 2080 0 1 {name=l238 lab=vss}
T {nfin=2   settle inverter} 2480 2130 0 0 0.2 0.2 {}
T {amplifier} 0 2250 0 0 0.3 0.3 {}
C {nfet.sym} 0 2340 0 0 {name=Nar1 model=nmos_slvt l=20n nfin=192}
C {lab_pin.sym} 20 2310 0 1 {name=l239 lab=am}
C {lab_pin.sym} -20 2340 0 0 {name=l240 lab=rep}
C {lab_pin.sym} 20 2370 0 1 {name=l241 lab=at}
C {lab_pin.sym} 20 2340 0 1 {name=l242 lab=vss}
T {nfin=192 x4   input, half-cell side: repeated for offset} -40 2390 0 0 0.2 0.2 {}
C {nfet.sym} 360 2340 0 0 {name=Nar2 model=nmos_slvt l=20n nfin=192}
C {lab_pin.sym} 380 2310 0 1 {name=l243 lab=am}
C {lab_pin.sym} 340 2340 0 0 {name=l244 lab=rep}
C {lab_pin.sym} 380 2370 0 1 {name=l245 lab=at}
C {lab_pin.sym} 380 2340 0 1 {name=l246 lab=vss}
T {nfin=192 x4   input, half-cell side: repeated for offset} 320 2390 0 0 0.2 0.2 {}
C {nfet.sym} 720 2340 0 0 {name=Nar3 model=nmos_slvt l=20n nfin=192}
C {lab_pin.sym} 740 2310 0 1 {name=l247 lab=am}
C {lab_pin.sym} 700 2340 0 0 {name=l248 lab=rep}
C {lab_pin.sym} 740 2370 0 1 {name=l249 lab=at}
C {lab_pin.sym} 740 2340 0 1 {name=l250 lab=vss}
T {nfin=192 x4   input, half-cell side: repeated for offset} 680 2390 0 0 0.2 0.2 {}
C {nfet.sym} 1080 2340 0 0 {name=Nar4 model=nmos_slvt l=20n nfin=192}
C {lab_pin.sym} 1100 2310 0 1 {name=l251 lab=am}
C {lab_pin.sym} 1060 2340 0 0 {name=l252 lab=rep}
C {lab_pin.sym} 1100 2370 0 1 {name=l253 lab=at}
C {lab_pin.sym} 1100 2340 0 1 {name=l254 lab=vss}
T {nfin=192 x4   input, half-cell side: repeated for offset} 1040 2390 0 0 0.2 0.2 {}
C {nfet.sym} 1440 2340 0 0 {name=Naf1 model=nmos_slvt l=20n nfin=192}
C {lab_pin.sym} 1460 2310 0 1 {name=l255 lab=vbp}
C {lab_pin.sym} 1420 2340 0 0 {name=l256 lab=ref}
C {lab_pin.sym} 1460 2370 0 1 {name=l257 lab=at}
C {lab_pin.sym} 1460 2340 0 1 {name=l258 lab=vss}
T {nfin=192 x4   input, reference side} 1400 2390 0 0 0.2 0.2 {}
C {nfet.sym} 1800 2340 0 0 {name=Naf2 model=nmos_slvt l=20n nfin=192}
C {lab_pin.sym} 1820 2310 0 1 {name=l259 lab=vbp}
C {lab_pin.sym} 1780 2340 0 0 {name=l260 lab=ref}
C {lab_pin.sym} 1820 2370 0 1 {name=l261 lab=at}
C {lab_pin.sym} 1820 2340 0 1 {name=l262 lab=vss}
T {nfin=192 x4   input, reference side} 1760 2390 0 0 0.2 0.2 {}
C {nfet.sym} 2160 2340 0 0 {name=Naf3 model=nmos_slvt l=20n nfin=192}
C {lab_pin.sym} 2180 2310 0 1 {name=l263 lab=vbp}
C {lab_pin.sym} 2140 2340 0 0 {name=l264 lab=ref}
C {lab_pin.sym} 2180 2370 0 1 {name=l265 lab=at}
C {lab_pin.sym} 2180 2340 0 1 {name=l266 lab=vss}
T {nfin=192 x4   input, reference side} 2120 2390 0 0 0.2 0.2 {}
C {nfet.sym} 2520 2340 0 0 {name=Naf4 model=nmos_slvt l=20n nfin=192}
C {lab_pin.sym} 2540 2310 0 1 {name=l267 lab=vbp}
C {lab_pin.sym} 2500 2340 0 0 {name=l268 lab=ref}
C {lab_pin.sym} 2540 2370 0 1 {name=l269 lab=at}
C {lab_pin.sym} 2540 2340 0 1 {name=l270 lab=vss}
T {nfin=192 x4   input, reference side} 2480 2390 0 0 0.2 0.2 {}
C {res.sym} 0 2600 0 0 {name=Rt value="'46*res_scale'" m=1}
C {lab_pin.sym} 0 2570 0 0 {name=l271 lab=at}
C {lab_pin.sym} 0 2630 0 0 {name=l272 lab=vss}
T {46   tail: no room for a current source under the pair} -40 2650 0 0 0.2 0.2 {}
C {pfet.sym} 360 2600 0 0 {name=Nam1 model=pmos_slvt l=20n nfin=384}
C {lab_pin.sym} 380 2570 0 1 {name=l273 lab=am}
C {lab_pin.sym} 340 2600 0 0 {name=l274 lab=am}
C {lab_pin.sym} 380 2630 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 380 2600 0 1 {name=l276 lab=vdd}
T {nfin=384 x4   mirror diode} 320 2650 0 0 0.2 0.2 {}
C {pfet.sym} 720 2600 0 0 {name=Nam2 model=pmos_slvt l=20n nfin=384}
C {lab_pin.sym} 740 2570 0 1 {name=l277 lab=am}
C {lab_pin.sym} 700 2600 0 0 {name=l278 lab=am}
C {lab_pin.sym} 740 2630 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 740 2600 0 1 {name=l280 lab=vdd}
T {nfin=384 x4   mirror diode} 680 2650 0 0 0.2 0.2 {}
C {pfet.sym} 1080 2600 0 0 {name=Nam3 model=pmos_slvt l=20n nfin=384}
C {lab_pin.sym} 1100 2570 0 1 {name=l281 lab=am}
C {lab_pin.sym} 1060 2600 0 0 {name=l282 lab=am}
C {lab_pin.sym} 1100 2630 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 1100 2600 0 1 {name=l284 lab=vdd}
T {nfin=384 x4   mirror diode} 1040 2650 0 0 0.2 0.2 {}
C {pfet.sym} 1440 2600 0 0 {name=Nam4 model=pmos_slvt l=20n nfin=384}
C {lab_pin.sym} 1460 2570 0 1 {name=l285 lab=am}
C {lab_pin.sym} 1420 2600 0 0 {name=l286 lab=am}
C {lab_pin.sym} 1460 2630 0 1 {name=l287 lab=vdd}
C {lab_pin.sym} 1460 2600 0 1 {name=l288 lab=vdd}
T {nfin=384 x4   mirror diode} 1400 2650 0 0 0.2 0.2 {}
C {pfet.sym} 1800 2600 0 0 {name=Nao1 model=pmos_slvt l=20n nfin=384}
C {lab_pin.sym} 1820 2570 0 1 {name=l289 lab=vbp}
C {lab_pin.sym} 1780 2600 0 0 {name=l290 lab=am}
C {lab_pin.sym} 1820 2630 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 1820 2600 0 1 {name=l292 lab=vdd}
T {nfin=384 x4   mirror copy, drives vbp} 1760 2650 0 0 0.2 0.2 {}
C {pfet.sym} 2160 2600 0 0 {name=Nao2 model=pmos_slvt l=20n nfin=384}
C {lab_pin.sym} 2180 2570 0 1 {name=l293 lab=vbp}
C {lab_pin.sym} 2140 2600 0 0 {name=l294 lab=am}
C {lab_pin.sym} 2180 2630 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 2180 2600 0 1 {name=l296 lab=vdd}
T {nfin=384 x4   mirror copy, drives vbp} 2120 2650 0 0 0.2 0.2 {}
C {pfet.sym} 2520 2600 0 0 {name=Nao3 model=pmos_slvt l=20n nfin=384}
C {lab_pin.sym} 2540 2570 0 1 {name=l297 lab=vbp}
C {lab_pin.sym} 2500 2600 0 0 {name=l298 lab=am}
C {lab_pin.sym} 2540 2630 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 2540 2600 0 1 {name=l300 lab=vdd}
T {nfin=384 x4   mirror copy, drives vbp} 2480 2650 0 0 0.2 0.2 {}
C {pfet.sym} 0 2860 0 0 {name=Nao4 model=pmos_slvt l=20n nfin=384}
C {lab_pin.sym} 20 2830 0 1 {name=l301 lab=vbp}
C {lab_pin.sym} -20 2860 0 0 {name=l302 lab=am}
C {lab_pin.sym} 20 2890 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 20 2860 0 1 {name=l304 lab=vdd}
T {nfin=384 x4   mirror copy, drives vbp} -40 2910 0 0 0.2 0.2 {}
C {capa.sym} 360 2860 0 0 {name=Cc value="'1.2p*cap_scale'" m=1}
C {lab_pin.sym} 360 2830 0 0 {name=l305 lab=vbp}
C {lab_pin.sym} 360 2890 0 0 {name=l306 lab=vdd}
T {1.2p   dominant pole of the replica loop} 320 2910 0 0 0.2 0.2 {}
T {The amplifier sets vbp so that the half-cell output, which carries a whole stage tail current, sits at ref. A stage output then swings between vdd and 0.55 vdd below it at every band and control voltage, so the frequency follows the tail current. The half-cell has the load groups of a stage, split into more instances since its offset is common to every stage.} 0 3120 0 0 0.25 0.25 {}
T {band complements} 0 3430 0 0 0.3 0.3 {}
C {pfet.sym} 0 3520 0 0 {name=Nip4 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 20 3490 0 1 {name=l307 lab=bandb4}
C {lab_pin.sym} -20 3520 0 0 {name=l308 lab=band4}
C {lab_pin.sym} 20 3550 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 20 3520 0 1 {name=l310 lab=vdd}
T {nfin=4   band4 inverter} -40 3570 0 0 0.2 0.2 {}
C {nfet.sym} 360 3520 0 0 {name=Nin4 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 380 3490 0 1 {name=l311 lab=bandb4}
C {lab_pin.sym} 340 3520 0 0 {name=l312 lab=band4}
C {lab_pin.sym} 380 3550 0 1 {name=l313 lab=vss}
C {lab_pin.sym} 380 3520 0 1 {name=l314 lab=vss}
T {nfin=2   band4 inverter} 320 3570 0 0 0.2 0.2 {}
C {pfet.sym} 720 3520 0 0 {name=Nip3 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 740 3490 0 1 {name=l315 lab=bandb3}
C {lab_pin.sym} 700 3520 0 0 {name=l316 lab=band3}
C {lab_pin.sym} 740 3550 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 740 3520 0 1 {name=l318 lab=vdd}
T {nfin=4   band3 inverter} 680 3570 0 0 0.2 0.2 {}
C {nfet.sym} 1080 3520 0 0 {name=Nin3 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1100 3490 0 1 {name=l319 lab=bandb3}
C {lab_pin.sym} 1060 3520 0 0 {name=l320 lab=band3}
C {lab_pin.sym} 1100 3550 0 1 {name=l321 lab=vss}
C {lab_pin.sym} 1100 3520 0 1 {name=l322 lab=vss}
T {nfin=2   band3 inverter} 1040 3570 0 0 0.2 0.2 {}
C {pfet.sym} 1440 3520 0 0 {name=Nip2 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1460 3490 0 1 {name=l323 lab=bandb2}
C {lab_pin.sym} 1420 3520 0 0 {name=l324 lab=band2}
C {lab_pin.sym} 1460 3550 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 1460 3520 0 1 {name=l326 lab=vdd}
T {nfin=4   band2 inverter} 1400 3570 0 0 0.2 0.2 {}
C {nfet.sym} 1800 3520 0 0 {name=Nin2 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1820 3490 0 1 {name=l327 lab=bandb2}
C {lab_pin.sym} 1780 3520 0 0 {name=l328 lab=band2}
C {lab_pin.sym} 1820 3550 0 1 {name=l329 lab=vss}
C {lab_pin.sym} 1820 3520 0 1 {name=l330 lab=vss}
T {nfin=2   band2 inverter} 1760 3570 0 0 0.2 0.2 {}
C {pfet.sym} 2160 3520 0 0 {name=Nip1 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2180 3490 0 1 {name=l331 lab=bandb1}
C {lab_pin.sym} 2140 3520 0 0 {name=l332 lab=band1}
C {lab_pin.sym} 2180 3550 0 1 {name=l333 lab=vdd}
C {lab_pin.sym} 2180 3520 0 1 {name=l334 lab=vdd}
T {nfin=4   band1 inverter} 2120 3570 0 0 0.2 0.2 {}
C {nfet.sym} 2520 3520 0 0 {name=Nin1 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2540 3490 0 1 {name=l335 lab=bandb1}
C {lab_pin.sym} 2500 3520 0 0 {name=l336 lab=band1}
C {lab_pin.sym} 2540 3550 0 1 {name=l337 lab=vss}
C {lab_pin.sym} 2540 3520 0 1 {name=l338 lab=vss}
T {nfin=2   band1 inverter} 2480 3570 0 0 0.2 0.2 {}
C {pfet.sym} 0 3780 0 0 {name=Nip0 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 20 3750 0 1 {name=l339 lab=bandb0}
C {lab_pin.sym} -20 3780 0 0 {name=l340 lab=band0}
C {lab_pin.sym} 20 3810 0 1 {name=l341 lab=vdd}
C {lab_pin.sym} 20 3780 0 1 {name=l342 lab=vdd}
T {nfin=4   band0 inverter} -40 3830 0 0 0.2 0.2 {}
C {nfet.sym} 360 3780 0 0 {name=Nin0 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 380 3750 0 1 {name=l343 lab=bandb0}
C {lab_pin.sym} 340 3780 0 0 {name=l344 lab=band0}
C {lab_pin.sym} 380 3810 0 1 {name=l345 lab=vss}
C {lab_pin.sym} 380 3780 0 1 {name=l346 lab=vss}
T {nfin=2   band0 inverter} 320 3830 0 0 0.2 0.2 {}
T {irep load} 0 3950 0 0 0.3 0.3 {}
C {nfet.sym} 0 4040 0 0 {name=Nir model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 4010 0 1 {name=l347 lab=irep}
C {lab_pin.sym} -20 4040 0 0 {name=l348 lab=irep}
C {lab_pin.sym} 20 4070 0 1 {name=l349 lab=vss}
C {lab_pin.sym} 20 4040 0 1 {name=l350 lab=vss}
T {nfin=2   sinks the bias generator's irep output} -40 4090 0 0 0.2 0.2 {}
