v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=iin}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=irep}
C {iopin.sym} -200 -355 0 0 {name=p7 lab=settle}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=vbp}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=vbn}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -250 0 0 {name=p6 lab=vss}
T {tail bias from the multiplier} 0 -90 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=Nd1 model=nmos_slvt l=40n nfin=96}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iin}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {nfin=96 x8 l=40n   vbn diode: twice a tail, repeated for offset} -40 50 0 0 0.2 0.2 {}
C {nfet.sym} 360 0 0 0 {name=Nd2 model=nmos_slvt l=40n nfin=96}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=iin}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
T {nfin=96 x8 l=40n   vbn diode: twice a tail, repeated for offset} 320 50 0 0 0.2 0.2 {}
C {nfet.sym} 720 0 0 0 {name=Nd3 model=nmos_slvt l=40n nfin=96}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=iin}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {nfin=96 x8 l=40n   vbn diode: twice a tail, repeated for offset} 680 50 0 0 0.2 0.2 {}
C {nfet.sym} 1080 0 0 0 {name=Nd4 model=nmos_slvt l=40n nfin=96}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=iin}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
T {nfin=96 x8 l=40n   vbn diode: twice a tail, repeated for offset} 1040 50 0 0 0.2 0.2 {}
C {nfet.sym} 1440 0 0 0 {name=Nd5 model=nmos_slvt l=40n nfin=96}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=iin}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vss}
T {nfin=96 x8 l=40n   vbn diode: twice a tail, repeated for offset} 1400 50 0 0 0.2 0.2 {}
C {nfet.sym} 1800 0 0 0 {name=Nd6 model=nmos_slvt l=40n nfin=96}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=iin}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vss}
T {nfin=96 x8 l=40n   vbn diode: twice a tail, repeated for offset} 1760 50 0 0 0.2 0.2 {}
C {nfet.sym} 2160 0 0 0 {name=Nd7 model=nmos_slvt l=40n nfin=96}
C {lab_pin.sym} 2180 -30 0 1 {name=l25 lab=iin}
C {lab_pin.sym} 2140 0 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 2180 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2180 0 0 1 {name=l28 lab=vss}
T {nfin=96 x8 l=40n   vbn diode: twice a tail, repeated for offset} 2120 50 0 0 0.2 0.2 {}
C {nfet.sym} 2520 0 0 0 {name=Nd8 model=nmos_slvt l=40n nfin=96}
C {lab_pin.sym} 2540 -30 0 1 {name=l29 lab=iin}
C {lab_pin.sym} 2500 0 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 2540 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2540 0 0 1 {name=l32 lab=vss}
T {nfin=96 x8 l=40n   vbn diode: twice a tail, repeated for offset} 2480 50 0 0 0.2 0.2 {}
C {res.sym} 0 260 0 0 {name=Rg value="'1k*res_scale'" m=1}
C {lab_pin.sym} 0 230 0 0 {name=l33 lab=iin}
C {lab_pin.sym} 0 290 0 0 {name=l34 lab=vbn}
T {1k   gate feed of vbn, no DC drop} -40 310 0 0 0.2 0.2 {}
T {half-cell} 0 430 0 0 0.3 0.3 {}
C {pfet.sym} 0 520 0 0 {name=Nrd1 model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 20 490 0 1 {name=l35 lab=rep}
C {lab_pin.sym} -20 520 0 0 {name=l36 lab=rep}
C {lab_pin.sym} 20 550 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l38 lab=vdd}
T {nfin=48 x2   load diode, 3 delay-cell halves} -40 570 0 0 0.2 0.2 {}
C {pfet.sym} 360 520 0 0 {name=Nrd2 model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 380 490 0 1 {name=l39 lab=rep}
C {lab_pin.sym} 340 520 0 0 {name=l40 lab=rep}
C {lab_pin.sym} 380 550 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 380 520 0 1 {name=l42 lab=vdd}
T {nfin=48 x2   load diode, 3 delay-cell halves} 320 570 0 0 0.2 0.2 {}
C {pfet.sym} 720 520 0 0 {name=Nrb1 model=pmos_slvt l=20n nfin=816}
C {lab_pin.sym} 740 490 0 1 {name=l43 lab=rep}
C {lab_pin.sym} 700 520 0 0 {name=l44 lab=vbp}
C {lab_pin.sym} 740 550 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 740 520 0 1 {name=l46 lab=vdd}
T {nfin=816 x2   load set by vbp, 3 delay-cell halves: less noise onto vbp} 680 570 0 0 0.2 0.2 {}
C {pfet.sym} 1080 520 0 0 {name=Nrb2 model=pmos_slvt l=20n nfin=816}
C {lab_pin.sym} 1100 490 0 1 {name=l47 lab=rep}
C {lab_pin.sym} 1060 520 0 0 {name=l48 lab=vbp}
C {lab_pin.sym} 1100 550 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1100 520 0 1 {name=l50 lab=vdd}
T {nfin=816 x2   load set by vbp, 3 delay-cell halves: less noise onto vbp} 1040 570 0 0 0.2 0.2 {}
C {nfet.sym} 1440 520 0 0 {name=Nrp1 model=nmos_slvt l=20n nfin=768}
C {lab_pin.sym} 1460 490 0 1 {name=l51 lab=rep}
C {lab_pin.sym} 1420 520 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 1460 550 0 1 {name=l53 lab=rtail}
C {lab_pin.sym} 1460 520 0 1 {name=l54 lab=vss}
T {nfin=768 x4   pair device held on, twice the fins of three delay-cell halves for tail headroom} 1400 570 0 0 0.2 0.2 {}
C {nfet.sym} 1800 520 0 0 {name=Nrp2 model=nmos_slvt l=20n nfin=768}
C {lab_pin.sym} 1820 490 0 1 {name=l55 lab=rep}
C {lab_pin.sym} 1780 520 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 1820 550 0 1 {name=l57 lab=rtail}
C {lab_pin.sym} 1820 520 0 1 {name=l58 lab=vss}
T {nfin=768 x4   pair device held on, twice the fins of three delay-cell halves for tail headroom} 1760 570 0 0 0.2 0.2 {}
C {nfet.sym} 2160 520 0 0 {name=Nrp3 model=nmos_slvt l=20n nfin=768}
C {lab_pin.sym} 2180 490 0 1 {name=l59 lab=rep}
C {lab_pin.sym} 2140 520 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 2180 550 0 1 {name=l61 lab=rtail}
C {lab_pin.sym} 2180 520 0 1 {name=l62 lab=vss}
T {nfin=768 x4   pair device held on, twice the fins of three delay-cell halves for tail headroom} 2120 570 0 0 0.2 0.2 {}
C {nfet.sym} 2520 520 0 0 {name=Nrp4 model=nmos_slvt l=20n nfin=768}
C {lab_pin.sym} 2540 490 0 1 {name=l63 lab=rep}
C {lab_pin.sym} 2500 520 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 2540 550 0 1 {name=l65 lab=rtail}
C {lab_pin.sym} 2540 520 0 1 {name=l66 lab=vss}
T {nfin=768 x4   pair device held on, twice the fins of three delay-cell halves for tail headroom} 2480 570 0 0 0.2 0.2 {}
C {nfet.sym} 0 780 0 0 {name=Nrt1 model=nmos_slvt l=40n nfin=144}
C {lab_pin.sym} 20 750 0 1 {name=l67 lab=rtail}
C {lab_pin.sym} -20 780 0 0 {name=l68 lab=vbn}
C {lab_pin.sym} 20 810 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l70 lab=vss}
T {nfin=144 x8 l=40n   tail of 3 delay cells, split eight ways because every band follows it} -40 830 0 0 0.2 0.2 {}
C {nfet.sym} 360 780 0 0 {name=Nrt2 model=nmos_slvt l=40n nfin=144}
C {lab_pin.sym} 380 750 0 1 {name=l71 lab=rtail}
C {lab_pin.sym} 340 780 0 0 {name=l72 lab=vbn}
C {lab_pin.sym} 380 810 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 380 780 0 1 {name=l74 lab=vss}
T {nfin=144 x8 l=40n   tail of 3 delay cells, split eight ways because every band follows it} 320 830 0 0 0.2 0.2 {}
C {nfet.sym} 720 780 0 0 {name=Nrt3 model=nmos_slvt l=40n nfin=144}
C {lab_pin.sym} 740 750 0 1 {name=l75 lab=rtail}
C {lab_pin.sym} 700 780 0 0 {name=l76 lab=vbn}
C {lab_pin.sym} 740 810 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 740 780 0 1 {name=l78 lab=vss}
T {nfin=144 x8 l=40n   tail of 3 delay cells, split eight ways because every band follows it} 680 830 0 0 0.2 0.2 {}
C {nfet.sym} 1080 780 0 0 {name=Nrt4 model=nmos_slvt l=40n nfin=144}
C {lab_pin.sym} 1100 750 0 1 {name=l79 lab=rtail}
C {lab_pin.sym} 1060 780 0 0 {name=l80 lab=vbn}
C {lab_pin.sym} 1100 810 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1100 780 0 1 {name=l82 lab=vss}
T {nfin=144 x8 l=40n   tail of 3 delay cells, split eight ways because every band follows it} 1040 830 0 0 0.2 0.2 {}
C {nfet.sym} 1440 780 0 0 {name=Nrt5 model=nmos_slvt l=40n nfin=144}
C {lab_pin.sym} 1460 750 0 1 {name=l83 lab=rtail}
C {lab_pin.sym} 1420 780 0 0 {name=l84 lab=vbn}
C {lab_pin.sym} 1460 810 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1460 780 0 1 {name=l86 lab=vss}
T {nfin=144 x8 l=40n   tail of 3 delay cells, split eight ways because every band follows it} 1400 830 0 0 0.2 0.2 {}
C {nfet.sym} 1800 780 0 0 {name=Nrt6 model=nmos_slvt l=40n nfin=144}
C {lab_pin.sym} 1820 750 0 1 {name=l87 lab=rtail}
C {lab_pin.sym} 1780 780 0 0 {name=l88 lab=vbn}
C {lab_pin.sym} 1820 810 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1820 780 0 1 {name=l90 lab=vss}
T {nfin=144 x8 l=40n   tail of 3 delay cells, split eight ways because every band follows it} 1760 830 0 0 0.2 0.2 {}
C {nfet.sym} 2160 780 0 0 {name=Nrt7 model=nmos_slvt l=40n nfin=144}
C {lab_pin.sym} 2180 750 0 1 {name=l91 lab=rtail}
C {lab_pin.sym} 2140 780 0 0 {name=l92 lab=vbn}
C {lab_pin.sym} 2180 810 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 2180 780 0 1 {name=l94 lab=vss}
T {nfin=144 x8 l=40n   tail of 3 delay cells, split eight ways because every band follows it} 2120 830 0 0 0.2 0.2 {}
C {nfet.sym} 2520 780 0 0 {name=Nrt8 model=nmos_slvt l=40n nfin=144}
C {lab_pin.sym} 2540 750 0 1 {name=l95 lab=rtail}
C {lab_pin.sym} 2500 780 0 0 {name=l96 lab=vbn}
C {lab_pin.sym} 2540 810 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 2540 780 0 1 {name=l98 lab=vss}
T {nfin=144 x8 l=40n   tail of 3 delay cells, split eight ways because every band follows it} 2480 830 0 0 0.2 0.2 {}
T {swing reference} 0 950 0 0 0.3 0.3 {}
C {nfet.sym} 0 1040 0 0 {name=Nir model=nmos_slvt l=80n nfin=2}
C {lab_pin.sym} 20 1010 0 1 {name=l99 lab=irep}
C {lab_pin.sym} -20 1040 0 0 {name=l100 lab=irep}
C {lab_pin.sym} 20 1070 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 20 1040 0 1 {name=l102 lab=vss}
T {nfin=2 l=80n   holds the bias irep output at 0.35 V} -40 1090 0 0 0.2 0.2 {}
C {res.sym} 360 1040 0 0 {name=Rtop value="'1.76k*res_scale'" m=1}
C {lab_pin.sym} 360 1010 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 360 1070 0 0 {name=l104 lab=div}
T {1.76k   swing 0.55 vdd from a 0.8k source} 320 1090 0 0 0.2 0.2 {}
C {res.sym} 720 1040 0 0 {name=Rbot value="'1.44k*res_scale'" m=1}
C {lab_pin.sym} 720 1010 0 0 {name=l105 lab=div}
C {lab_pin.sym} 720 1070 0 0 {name=l106 lab=vss}
T {1.44k   with Rtop} 680 1090 0 0 0.2 0.2 {}
C {capa.sym} 1080 1040 0 0 {name=Cref value="'5p*cap_scale'" m=1}
C {lab_pin.sym} 1080 1010 0 0 {name=l107 lab=ref}
C {lab_pin.sym} 1080 1070 0 0 {name=l108 lab=vdd}
T {5p   to vdd, so ref follows vdd steps faster than the filter} 1040 1090 0 0 0.2 0.2 {}
T {amplifier} 0 1210 0 0 0.3 0.3 {}
C {nfet.sym} 0 1300 0 0 {name=Nar1 model=nmos_slvt l=80n nfin=384}
C {lab_pin.sym} 20 1270 0 1 {name=l109 lab=am}
C {lab_pin.sym} -20 1300 0 0 {name=l110 lab=rep}
C {lab_pin.sym} 20 1330 0 1 {name=l111 lab=at}
C {lab_pin.sym} 20 1300 0 1 {name=l112 lab=vss}
T {nfin=384 x2 l=80n   pair: 1.2 mA a side for low input noise} -40 1350 0 0 0.2 0.2 {}
C {nfet.sym} 360 1300 0 0 {name=Nar2 model=nmos_slvt l=80n nfin=384}
C {lab_pin.sym} 380 1270 0 1 {name=l113 lab=am}
C {lab_pin.sym} 340 1300 0 0 {name=l114 lab=rep}
C {lab_pin.sym} 380 1330 0 1 {name=l115 lab=at}
C {lab_pin.sym} 380 1300 0 1 {name=l116 lab=vss}
T {nfin=384 x2 l=80n   pair: 1.2 mA a side for low input noise} 320 1350 0 0 0.2 0.2 {}
C {nfet.sym} 720 1300 0 0 {name=Naf1 model=nmos_slvt l=80n nfin=384}
C {lab_pin.sym} 740 1270 0 1 {name=l117 lab=vbp}
C {lab_pin.sym} 700 1300 0 0 {name=l118 lab=ref}
C {lab_pin.sym} 740 1330 0 1 {name=l119 lab=at}
C {lab_pin.sym} 740 1300 0 1 {name=l120 lab=vss}
T {nfin=384 x2 l=80n   pair, reference side} 680 1350 0 0 0.2 0.2 {}
C {nfet.sym} 1080 1300 0 0 {name=Naf2 model=nmos_slvt l=80n nfin=384}
C {lab_pin.sym} 1100 1270 0 1 {name=l121 lab=vbp}
C {lab_pin.sym} 1060 1300 0 0 {name=l122 lab=ref}
C {lab_pin.sym} 1100 1330 0 1 {name=l123 lab=at}
C {lab_pin.sym} 1100 1300 0 1 {name=l124 lab=vss}
T {nfin=384 x2 l=80n   pair, reference side} 1040 1350 0 0 0.2 0.2 {}
C {res.sym} 1440 1300 0 0 {name=Rt value="'46*res_scale'" m=1}
C {lab_pin.sym} 1440 1270 0 0 {name=l125 lab=at}
C {lab_pin.sym} 1440 1330 0 0 {name=l126 lab=vss}
T {46   tail: no room for a current source under the pair} 1400 1350 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1300 0 0 {name=Nam1 model=pmos_slvt l=40n nfin=768}
C {lab_pin.sym} 1820 1270 0 1 {name=l127 lab=am}
C {lab_pin.sym} 1780 1300 0 0 {name=l128 lab=am}
C {lab_pin.sym} 1820 1330 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1820 1300 0 1 {name=l130 lab=vdd}
T {nfin=768 x2   mirror diode: low density for a low vdssat} 1760 1350 0 0 0.2 0.2 {}
C {pfet.sym} 2160 1300 0 0 {name=Nam2 model=pmos_slvt l=40n nfin=768}
C {lab_pin.sym} 2180 1270 0 1 {name=l131 lab=am}
C {lab_pin.sym} 2140 1300 0 0 {name=l132 lab=am}
C {lab_pin.sym} 2180 1330 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 2180 1300 0 1 {name=l134 lab=vdd}
T {nfin=768 x2   mirror diode: low density for a low vdssat} 2120 1350 0 0 0.2 0.2 {}
C {pfet.sym} 2520 1300 0 0 {name=Nao1 model=pmos_slvt l=40n nfin=768}
C {lab_pin.sym} 2540 1270 0 1 {name=l135 lab=vbp}
C {lab_pin.sym} 2500 1300 0 0 {name=l136 lab=am}
C {lab_pin.sym} 2540 1330 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 2540 1300 0 1 {name=l138 lab=vdd}
T {nfin=768 x2   mirror copy: 0.07 V over vdssat at vdd - vbp} 2480 1350 0 0 0.2 0.2 {}
C {pfet.sym} 0 1560 0 0 {name=Nao2 model=pmos_slvt l=40n nfin=768}
C {lab_pin.sym} 20 1530 0 1 {name=l139 lab=vbp}
C {lab_pin.sym} -20 1560 0 0 {name=l140 lab=am}
C {lab_pin.sym} 20 1590 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 20 1560 0 1 {name=l142 lab=vdd}
T {nfin=768 x2   mirror copy: 0.07 V over vdssat at vdd - vbp} -40 1610 0 0 0.2 0.2 {}
C {capa.sym} 360 1560 0 0 {name=Cc value="'1.2p*cap_scale'" m=1}
C {lab_pin.sym} 360 1530 0 0 {name=l143 lab=vbp}
C {lab_pin.sym} 360 1590 0 0 {name=l144 lab=vdd}
T {1.2p   dominant pole of the replica loop, in step with the amplifier current} 320 1610 0 0 0.2 0.2 {}
T {The amplifier sets vbp so that the half-cell output sits at ref. The full tail current then drops 0.55 vdd across a load, whatever the band.} 0 1960 0 0 0.25 0.25 {}
C {res.sym} 1440 1040 0 0 {name=Rref value="'10meg*res_scale'" m=1}
C {lab_pin.sym} 1440 1010 0 0 {name=l145 lab=div}
C {lab_pin.sym} 1440 1070 0 0 {name=l146 lab=ref}
T {10meg   3 kHz filter with Cref: keeps the divider's noise off vbp} 1400 1090 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1040 0 0 {name=Nbr1 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1820 1010 0 1 {name=l147 lab=ref}
C {lab_pin.sym} 1780 1040 0 0 {name=l148 lab=settle}
C {lab_pin.sym} 1820 1070 0 1 {name=l149 lab=div}
C {lab_pin.sym} 1820 1040 0 1 {name=l150 lab=vss}
T {nfin=16 slvt   bypass of Rref while settle is high: ref within 3 uV of div at 100 ns} 1760 1090 0 0 0.2 0.2 {}
C {pfet.sym} 2160 1040 0 0 {name=Nbr2 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 2180 1010 0 1 {name=l151 lab=ref}
C {lab_pin.sym} 2140 1040 0 0 {name=l152 lab=settleb}
C {lab_pin.sym} 2180 1070 0 1 {name=l153 lab=div}
C {lab_pin.sym} 2180 1040 0 1 {name=l154 lab=vdd}
T {nfin=16 slvt   bypass, PMOS half; slvt, since rvt leaves ref 1.2 mV high at ss -40 C} 2120 1090 0 0 0.2 0.2 {}
C {pfet.sym} 2520 1040 0 0 {name=Nsr1 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2540 1010 0 1 {name=l155 lab=settleb}
C {lab_pin.sym} 2500 1040 0 0 {name=l156 lab=settle}
C {lab_pin.sym} 2540 1070 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 2540 1040 0 1 {name=l158 lab=vdd}
T {nfin=2   inverter} 2480 1090 0 0 0.2 0.2 {}
C {nfet.sym} 2880 1040 0 0 {name=Nsr2 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2900 1010 0 1 {name=l159 lab=settleb}
C {lab_pin.sym} 2860 1040 0 0 {name=l160 lab=settle}
C {lab_pin.sym} 2900 1070 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 2900 1040 0 1 {name=l162 lab=vss}
T {nfin=2   inverter} 2840 1090 0 0 0.2 0.2 {}
T {The reference pair is NMOS. Its gate leakage through the 10 MOhm filter moves ref by at most 0.21 mV (ff transistors at 0.665 V and 125 C), where a PMOS pair of the same current would move it by several mV, over 80 MHz at the ring.} 0 2000 0 0 0.25 0.25 {}
