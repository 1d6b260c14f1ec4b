v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=out}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=vss}
C {capa.sym} -150 0 0 0 {name=C1 value="'8f*cap_scale'" m=1}
C {lab_pin.sym} -150 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -150 30 0 0 {name=l2 lab=gate_p}
T {8f  about 80 % of the ring swing reaches the gate, ring sees 1.5 fF} -130 40 0 0 0.2 0.2 {}
C {res.sym} -150 150 0 0 {name=R1 value="'2meg*res_scale'" m=1}
C {lab_pin.sym} -150 120 0 0 {name=l3 lab=gate_p}
C {lab_pin.sym} -150 180 0 0 {name=l4 lab=first_p}
T {2meg  high-pass corner 145 MHz at tt, 225 MHz at ff} -130 190 0 0 0.2 0.2 {}
C {capa.sym} -150 400 0 0 {name=C2 value="'8f*cap_scale'" m=1}
C {lab_pin.sym} -150 370 0 0 {name=l5 lab=inn}
C {lab_pin.sym} -150 430 0 0 {name=l6 lab=gate_n}
T {8f  about 80 % of the ring swing reaches the gate, ring sees 1.5 fF} -130 440 0 0 0.2 0.2 {}
C {res.sym} -150 550 0 0 {name=R2 value="'2meg*res_scale'" m=1}
C {lab_pin.sym} -150 520 0 0 {name=l7 lab=gate_n}
C {lab_pin.sym} -150 580 0 0 {name=l8 lab=first_n}
T {2meg  high-pass corner 145 MHz at tt, 225 MHz at ff} -130 590 0 0 0.2 0.2 {}
C {pfet.sym} 100 0 0 0 {name=N1 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 80 0 0 0 {name=l9 lab=gate_p}
C {lab_pin.sym} 120 -30 0 0 {name=l10 lab=first_p}
C {lab_pin.sym} 120 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 120 0 0 0 {name=l12 lab=vdd}
T {nfin=1 l=20n  self-biased, one of four to average offset} 130 35 0 0 0.2 0.2 {}
C {nfet.sym} 100 160 0 0 {name=N2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 80 160 0 0 {name=l13 lab=gate_p}
C {lab_pin.sym} 120 130 0 0 {name=l14 lab=first_p}
C {lab_pin.sym} 120 190 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 120 160 0 0 {name=l16 lab=vss}
T {nfin=1 l=20n  self-biased, one of four to average offset} 130 195 0 0 0.2 0.2 {}
C {pfet.sym} 360 0 0 0 {name=N3 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 340 0 0 0 {name=l17 lab=gate_p}
C {lab_pin.sym} 380 -30 0 0 {name=l18 lab=first_p}
C {lab_pin.sym} 380 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l20 lab=vdd}
T {nfin=1 l=20n  self-biased, one of four to average offset} 390 35 0 0 0.2 0.2 {}
C {nfet.sym} 360 160 0 0 {name=N4 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 340 160 0 0 {name=l21 lab=gate_p}
C {lab_pin.sym} 380 130 0 0 {name=l22 lab=first_p}
C {lab_pin.sym} 380 190 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 380 160 0 0 {name=l24 lab=vss}
T {nfin=1 l=20n  self-biased, one of four to average offset} 390 195 0 0 0.2 0.2 {}
C {pfet.sym} 620 0 0 0 {name=N5 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 600 0 0 0 {name=l25 lab=gate_p}
C {lab_pin.sym} 640 -30 0 0 {name=l26 lab=first_p}
C {lab_pin.sym} 640 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 640 0 0 0 {name=l28 lab=vdd}
T {nfin=1 l=20n  self-biased, one of four to average offset} 650 35 0 0 0.2 0.2 {}
C {nfet.sym} 620 160 0 0 {name=N6 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 600 160 0 0 {name=l29 lab=gate_p}
C {lab_pin.sym} 640 130 0 0 {name=l30 lab=first_p}
C {lab_pin.sym} 640 190 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 640 160 0 0 {name=l32 lab=vss}
T {nfin=1 l=20n  self-biased, one of four to average offset} 650 195 0 0 0.2 0.2 {}
C {pfet.sym} 880 0 0 0 {name=N7 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 860 0 0 0 {name=l33 lab=gate_p}
C {lab_pin.sym} 900 -30 0 0 {name=l34 lab=first_p}
C {lab_pin.sym} 900 30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 900 0 0 0 {name=l36 lab=vdd}
T {nfin=1 l=20n  self-biased, one of four to average offset} 910 35 0 0 0.2 0.2 {}
C {nfet.sym} 880 160 0 0 {name=N8 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 860 160 0 0 {name=l37 lab=gate_p}
C {lab_pin.sym} 900 130 0 0 {name=l38 lab=first_p}
C {lab_pin.sym} 900 190 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 900 160 0 0 {name=l40 lab=vss}
T {nfin=1 l=20n  self-biased, one of four to average offset} 910 195 0 0 0.2 0.2 {}
C {pfet.sym} 100 400 0 0 {name=N9 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 80 400 0 0 {name=l41 lab=gate_n}
C {lab_pin.sym} 120 370 0 0 {name=l42 lab=first_n}
C {lab_pin.sym} 120 430 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 120 400 0 0 {name=l44 lab=vdd}
T {nfin=1 l=20n  self-biased, one of four to average offset} 130 435 0 0 0.2 0.2 {}
C {nfet.sym} 100 560 0 0 {name=N10 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 80 560 0 0 {name=l45 lab=gate_n}
C {lab_pin.sym} 120 530 0 0 {name=l46 lab=first_n}
C {lab_pin.sym} 120 590 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 120 560 0 0 {name=l48 lab=vss}
T {nfin=1 l=20n  self-biased, one of four to average offset} 130 595 0 0 0.2 0.2 {}
C {pfet.sym} 360 400 0 0 {name=N11 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 340 400 0 0 {name=l49 lab=gate_n}
C {lab_pin.sym} 380 370 0 0 {name=l50 lab=first_n}
C {lab_pin.sym} 380 430 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l52 lab=vdd}
T {nfin=1 l=20n  self-biased, one of four to average offset} 390 435 0 0 0.2 0.2 {}
C {nfet.sym} 360 560 0 0 {name=N12 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 340 560 0 0 {name=l53 lab=gate_n}
C {lab_pin.sym} 380 530 0 0 {name=l54 lab=first_n}
C {lab_pin.sym} 380 590 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 380 560 0 0 {name=l56 lab=vss}
T {nfin=1 l=20n  self-biased, one of four to average offset} 390 595 0 0 0.2 0.2 {}
C {pfet.sym} 620 400 0 0 {name=N13 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 600 400 0 0 {name=l57 lab=gate_n}
C {lab_pin.sym} 640 370 0 0 {name=l58 lab=first_n}
C {lab_pin.sym} 640 430 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 640 400 0 0 {name=l60 lab=vdd}
T {nfin=1 l=20n  self-biased, one of four to average offset} 650 435 0 0 0.2 0.2 {}
C {nfet.sym} 620 560 0 0 {name=N14 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 600 560 0 0 {name=l61 lab=gate_n}
C {lab_pin.sym} 640 530 0 0 {name=l62 lab=first_n}
C {lab_pin.sym} 640 590 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 640 560 0 0 {name=l64 lab=vss}
T {nfin=1 l=20n  self-biased, one of four to average offset} 650 595 0 0 0.2 0.2 {}
C {pfet.sym} 880 400 0 0 {name=N15 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 860 400 0 0 {name=l65 lab=gate_n}
C {lab_pin.sym} 900 370 0 0 {name=l66 lab=first_n}
C {lab_pin.sym} 900 430 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 900 400 0 0 {name=l68 lab=vdd}
T {nfin=1 l=20n  self-biased, one of four to average offset} 910 435 0 0 0.2 0.2 {}
C {nfet.sym} 880 560 0 0 {name=N16 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 860 560 0 0 {name=l69 lab=gate_n}
C {lab_pin.sym} 900 530 0 0 {name=l70 lab=first_n}
C {lab_pin.sym} 900 590 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 900 560 0 0 {name=l72 lab=vss}
T {nfin=1 l=20n  self-biased, one of four to average offset} 910 595 0 0 0.2 0.2 {}
C {pfet.sym} 1400 0 0 0 {name=N17 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1380 0 0 0 {name=l73 lab=first_p}
C {lab_pin.sym} 1420 -30 0 0 {name=l74 lab=second_p}
C {lab_pin.sym} 1420 30 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l76 lab=vdd}
T {nfin=1 l=20n  gain stage, one of three} 1430 35 0 0 0.2 0.2 {}
C {nfet.sym} 1400 160 0 0 {name=N18 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1380 160 0 0 {name=l77 lab=first_p}
C {lab_pin.sym} 1420 130 0 0 {name=l78 lab=second_p}
C {lab_pin.sym} 1420 190 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1420 160 0 0 {name=l80 lab=vss}
T {nfin=1 l=20n  gain stage, one of three} 1430 195 0 0 0.2 0.2 {}
C {pfet.sym} 1660 0 0 0 {name=N19 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1640 0 0 0 {name=l81 lab=first_p}
C {lab_pin.sym} 1680 -30 0 0 {name=l82 lab=second_p}
C {lab_pin.sym} 1680 30 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1680 0 0 0 {name=l84 lab=vdd}
T {nfin=1 l=20n  gain stage, one of three} 1690 35 0 0 0.2 0.2 {}
C {nfet.sym} 1660 160 0 0 {name=N20 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1640 160 0 0 {name=l85 lab=first_p}
C {lab_pin.sym} 1680 130 0 0 {name=l86 lab=second_p}
C {lab_pin.sym} 1680 190 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1680 160 0 0 {name=l88 lab=vss}
T {nfin=1 l=20n  gain stage, one of three} 1690 195 0 0 0.2 0.2 {}
C {pfet.sym} 1920 0 0 0 {name=N21 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1900 0 0 0 {name=l89 lab=first_p}
C {lab_pin.sym} 1940 -30 0 0 {name=l90 lab=second_p}
C {lab_pin.sym} 1940 30 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1940 0 0 0 {name=l92 lab=vdd}
T {nfin=1 l=20n  gain stage, one of three} 1950 35 0 0 0.2 0.2 {}
C {nfet.sym} 1920 160 0 0 {name=N22 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1900 160 0 0 {name=l93 lab=first_p}
C {lab_pin.sym} 1940 130 0 0 {name=l94 lab=second_p}
C {lab_pin.sym} 1940 190 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1940 160 0 0 {name=l96 lab=vss}
T {nfin=1 l=20n  gain stage, one of three} 1950 195 0 0 0.2 0.2 {}
C {pfet.sym} 1400 400 0 0 {name=N23 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1380 400 0 0 {name=l97 lab=first_n}
C {lab_pin.sym} 1420 370 0 0 {name=l98 lab=second_n}
C {lab_pin.sym} 1420 430 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1420 400 0 0 {name=l100 lab=vdd}
T {nfin=1 l=20n  gain stage, one of three} 1430 435 0 0 0.2 0.2 {}
C {nfet.sym} 1400 560 0 0 {name=N24 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1380 560 0 0 {name=l101 lab=first_n}
C {lab_pin.sym} 1420 530 0 0 {name=l102 lab=second_n}
C {lab_pin.sym} 1420 590 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1420 560 0 0 {name=l104 lab=vss}
T {nfin=1 l=20n  gain stage, one of three} 1430 595 0 0 0.2 0.2 {}
C {pfet.sym} 1660 400 0 0 {name=N25 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1640 400 0 0 {name=l105 lab=first_n}
C {lab_pin.sym} 1680 370 0 0 {name=l106 lab=second_n}
C {lab_pin.sym} 1680 430 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1680 400 0 0 {name=l108 lab=vdd}
T {nfin=1 l=20n  gain stage, one of three} 1690 435 0 0 0.2 0.2 {}
C {nfet.sym} 1660 560 0 0 {name=N26 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1640 560 0 0 {name=l109 lab=first_n}
C {lab_pin.sym} 1680 530 0 0 {name=l110 lab=second_n}
C {lab_pin.sym} 1680 590 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1680 560 0 0 {name=l112 lab=vss}
T {nfin=1 l=20n  gain stage, one of three} 1690 595 0 0 0.2 0.2 {}
C {pfet.sym} 1920 400 0 0 {name=N27 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1900 400 0 0 {name=l113 lab=first_n}
C {lab_pin.sym} 1940 370 0 0 {name=l114 lab=second_n}
C {lab_pin.sym} 1940 430 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1940 400 0 0 {name=l116 lab=vdd}
T {nfin=1 l=20n  gain stage, one of three} 1950 435 0 0 0.2 0.2 {}
C {nfet.sym} 1920 560 0 0 {name=N28 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1900 560 0 0 {name=l117 lab=first_n}
C {lab_pin.sym} 1940 530 0 0 {name=l118 lab=second_n}
C {lab_pin.sym} 1940 590 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1940 560 0 0 {name=l120 lab=vss}
T {nfin=1 l=20n  gain stage, one of three} 1950 595 0 0 0.2 0.2 {}
C {pfet.sym} 2440 0 0 0 {name=N29 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2420 0 0 0 {name=l121 lab=second_p}
C {lab_pin.sym} 2460 -30 0 0 {name=l122 lab=second_n}
C {lab_pin.sym} 2460 30 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2460 0 0 0 {name=l124 lab=vdd}
T {nfin=1 l=20n  weak cross-coupling aligns the two phases} 2470 35 0 0 0.2 0.2 {}
C {nfet.sym} 2440 160 0 0 {name=N30 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2420 160 0 0 {name=l125 lab=second_p}
C {lab_pin.sym} 2460 130 0 0 {name=l126 lab=second_n}
C {lab_pin.sym} 2460 190 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2460 160 0 0 {name=l128 lab=vss}
T {nfin=1 l=20n  weak cross-coupling aligns the two phases} 2470 195 0 0 0.2 0.2 {}
C {pfet.sym} 2440 400 0 0 {name=N31 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2420 400 0 0 {name=l129 lab=second_n}
C {lab_pin.sym} 2460 370 0 0 {name=l130 lab=second_p}
C {lab_pin.sym} 2460 430 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 2460 400 0 0 {name=l132 lab=vdd}
T {nfin=1 l=20n  weak cross-coupling aligns the two phases} 2470 435 0 0 0.2 0.2 {}
C {nfet.sym} 2440 560 0 0 {name=N32 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2420 560 0 0 {name=l133 lab=second_n}
C {lab_pin.sym} 2460 530 0 0 {name=l134 lab=second_p}
C {lab_pin.sym} 2460 590 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 2460 560 0 0 {name=l136 lab=vss}
T {nfin=1 l=20n  weak cross-coupling aligns the two phases} 2470 595 0 0 0.2 0.2 {}
C {pfet.sym} 2960 0 0 0 {name=N33 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2940 0 0 0 {name=l137 lab=second_p}
C {lab_pin.sym} 2980 -30 0 0 {name=l138 lab=predrive}
C {lab_pin.sym} 2980 30 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=l140 lab=vdd}
T {nfin=4 l=20n  taper x6, one of four, dummy balances second_n} 2990 35 0 0 0.2 0.2 {}
C {nfet.sym} 2960 160 0 0 {name=N34 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2940 160 0 0 {name=l141 lab=second_p}
C {lab_pin.sym} 2980 130 0 0 {name=l142 lab=predrive}
C {lab_pin.sym} 2980 190 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2980 160 0 0 {name=l144 lab=vss}
T {nfin=4 l=20n  taper x6, one of four, dummy balances second_n} 2990 195 0 0 0.2 0.2 {}
C {pfet.sym} 3220 0 0 0 {name=N35 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 3200 0 0 0 {name=l145 lab=second_p}
C {lab_pin.sym} 3240 -30 0 0 {name=l146 lab=predrive}
C {lab_pin.sym} 3240 30 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 3240 0 0 0 {name=l148 lab=vdd}
T {nfin=4 l=20n  taper x6, one of four, dummy balances second_n} 3250 35 0 0 0.2 0.2 {}
C {nfet.sym} 3220 160 0 0 {name=N36 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 3200 160 0 0 {name=l149 lab=second_p}
C {lab_pin.sym} 3240 130 0 0 {name=l150 lab=predrive}
C {lab_pin.sym} 3240 190 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 3240 160 0 0 {name=l152 lab=vss}
T {nfin=4 l=20n  taper x6, one of four, dummy balances second_n} 3250 195 0 0 0.2 0.2 {}
C {pfet.sym} 3480 0 0 0 {name=N37 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 3460 0 0 0 {name=l153 lab=second_p}
C {lab_pin.sym} 3500 -30 0 0 {name=l154 lab=predrive}
C {lab_pin.sym} 3500 30 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 3500 0 0 0 {name=l156 lab=vdd}
T {nfin=4 l=20n  taper x6, one of four, dummy balances second_n} 3510 35 0 0 0.2 0.2 {}
C {nfet.sym} 3480 160 0 0 {name=N38 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 3460 160 0 0 {name=l157 lab=second_p}
C {lab_pin.sym} 3500 130 0 0 {name=l158 lab=predrive}
C {lab_pin.sym} 3500 190 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 3500 160 0 0 {name=l160 lab=vss}
T {nfin=4 l=20n  taper x6, one of four, dummy balances second_n} 3510 195 0 0 0.2 0.2 {}
C {pfet.sym} 3740 0 0 0 {name=N39 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 3720 0 0 0 {name=l161 lab=second_p}
C {lab_pin.sym} 3760 -30 0 0 {name=l162 lab=predrive}
C {lab_pin.sym} 3760 30 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 3760 0 0 0 {name=l164 lab=vdd}
T {nfin=4 l=20n  taper x6, one of four, dummy balances second_n} 3770 35 0 0 0.2 0.2 {}
C {nfet.sym} 3740 160 0 0 {name=N40 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 3720 160 0 0 {name=l165 lab=second_p}
C {lab_pin.sym} 3760 130 0 0 {name=l166 lab=predrive}
C {lab_pin.sym} 3760 190 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 3760 160 0 0 {name=l168 lab=vss}
T {nfin=4 l=20n  taper x6, one of four, dummy balances second_n} 3770 195 0 0 0.2 0.2 {}
C {pfet.sym} 2960 400 0 0 {name=N41 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2940 400 0 0 {name=l169 lab=second_n}
C {lab_pin.sym} 2980 370 0 0 {name=l170 lab=dummy}
C {lab_pin.sym} 2980 430 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 2980 400 0 0 {name=l172 lab=vdd}
T {nfin=4 l=20n  taper x6, one of four, dummy balances second_n} 2990 435 0 0 0.2 0.2 {}
C {nfet.sym} 2960 560 0 0 {name=N42 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2940 560 0 0 {name=l173 lab=second_n}
C {lab_pin.sym} 2980 530 0 0 {name=l174 lab=dummy}
C {lab_pin.sym} 2980 590 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 2980 560 0 0 {name=l176 lab=vss}
T {nfin=4 l=20n  taper x6, one of four, dummy balances second_n} 2990 595 0 0 0.2 0.2 {}
C {pfet.sym} 3220 400 0 0 {name=N43 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 3200 400 0 0 {name=l177 lab=second_n}
C {lab_pin.sym} 3240 370 0 0 {name=l178 lab=dummy}
C {lab_pin.sym} 3240 430 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 3240 400 0 0 {name=l180 lab=vdd}
T {nfin=4 l=20n  taper x6, one of four, dummy balances second_n} 3250 435 0 0 0.2 0.2 {}
C {nfet.sym} 3220 560 0 0 {name=N44 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 3200 560 0 0 {name=l181 lab=second_n}
C {lab_pin.sym} 3240 530 0 0 {name=l182 lab=dummy}
C {lab_pin.sym} 3240 590 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 3240 560 0 0 {name=l184 lab=vss}
T {nfin=4 l=20n  taper x6, one of four, dummy balances second_n} 3250 595 0 0 0.2 0.2 {}
C {pfet.sym} 3480 400 0 0 {name=N45 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 3460 400 0 0 {name=l185 lab=second_n}
C {lab_pin.sym} 3500 370 0 0 {name=l186 lab=dummy}
C {lab_pin.sym} 3500 430 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 3500 400 0 0 {name=l188 lab=vdd}
T {nfin=4 l=20n  taper x6, one of four, dummy balances second_n} 3510 435 0 0 0.2 0.2 {}
C {nfet.sym} 3480 560 0 0 {name=N46 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 3460 560 0 0 {name=l189 lab=second_n}
C {lab_pin.sym} 3500 530 0 0 {name=l190 lab=dummy}
C {lab_pin.sym} 3500 590 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 3500 560 0 0 {name=l192 lab=vss}
T {nfin=4 l=20n  taper x6, one of four, dummy balances second_n} 3510 595 0 0 0.2 0.2 {}
C {pfet.sym} 3740 400 0 0 {name=N47 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 3720 400 0 0 {name=l193 lab=second_n}
C {lab_pin.sym} 3760 370 0 0 {name=l194 lab=dummy}
C {lab_pin.sym} 3760 430 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 3760 400 0 0 {name=l196 lab=vdd}
T {nfin=4 l=20n  taper x6, one of four, dummy balances second_n} 3770 435 0 0 0.2 0.2 {}
C {nfet.sym} 3740 560 0 0 {name=N48 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 3720 560 0 0 {name=l197 lab=second_n}
C {lab_pin.sym} 3760 530 0 0 {name=l198 lab=dummy}
C {lab_pin.sym} 3760 590 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 3760 560 0 0 {name=l200 lab=vss}
T {nfin=4 l=20n  taper x6, one of four, dummy balances second_n} 3770 595 0 0 0.2 0.2 {}
C {pfet.sym} 4260 0 0 0 {name=N49 model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 4240 0 0 0 {name=l201 lab=predrive}
C {lab_pin.sym} 4280 -30 0 0 {name=l202 lab=out}
C {lab_pin.sym} 4280 30 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 4280 0 0 0 {name=l204 lab=vdd}
T {nfin=12 l=20n  bump driver, one of eight, P/N set for 50 % over corners} 4290 35 0 0 0.2 0.2 {}
C {nfet.sym} 4260 160 0 0 {name=N50 model=nmos_slvt l=20n nfin=11}
C {lab_pin.sym} 4240 160 0 0 {name=l205 lab=predrive}
C {lab_pin.sym} 4280 130 0 0 {name=l206 lab=out}
C {lab_pin.sym} 4280 190 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 4280 160 0 0 {name=l208 lab=vss}
T {nfin=11 l=20n  bump driver, one of eight, P/N set for 50 % over corners} 4290 195 0 0 0.2 0.2 {}
C {pfet.sym} 4520 0 0 0 {name=N51 model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 4500 0 0 0 {name=l209 lab=predrive}
C {lab_pin.sym} 4540 -30 0 0 {name=l210 lab=out}
C {lab_pin.sym} 4540 30 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 4540 0 0 0 {name=l212 lab=vdd}
T {nfin=12 l=20n  bump driver, one of eight, P/N set for 50 % over corners} 4550 35 0 0 0.2 0.2 {}
C {nfet.sym} 4520 160 0 0 {name=N52 model=nmos_slvt l=20n nfin=11}
C {lab_pin.sym} 4500 160 0 0 {name=l213 lab=predrive}
C {lab_pin.sym} 4540 130 0 0 {name=l214 lab=out}
C {lab_pin.sym} 4540 190 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 4540 160 0 0 {name=l216 lab=vss}
T {nfin=11 l=20n  bump driver, one of eight, P/N set for 50 % over corners} 4550 195 0 0 0.2 0.2 {}
C {pfet.sym} 4780 0 0 0 {name=N53 model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 4760 0 0 0 {name=l217 lab=predrive}
C {lab_pin.sym} 4800 -30 0 0 {name=l218 lab=out}
C {lab_pin.sym} 4800 30 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 4800 0 0 0 {name=l220 lab=vdd}
T {nfin=12 l=20n  bump driver, one of eight, P/N set for 50 % over corners} 4810 35 0 0 0.2 0.2 {}
C {nfet.sym} 4780 160 0 0 {name=N54 model=nmos_slvt l=20n nfin=11}
C {lab_pin.sym} 4760 160 0 0 {name=l221 lab=predrive}
C {lab_pin.sym} 4800 130 0 0 {name=l222 lab=out}
C {lab_pin.sym} 4800 190 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 4800 160 0 0 {name=l224 lab=vss}
T {nfin=11 l=20n  bump driver, one of eight, P/N set for 50 % over corners} 4810 195 0 0 0.2 0.2 {}
C {pfet.sym} 5040 0 0 0 {name=N55 model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 5020 0 0 0 {name=l225 lab=predrive}
C {lab_pin.sym} 5060 -30 0 0 {name=l226 lab=out}
C {lab_pin.sym} 5060 30 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 5060 0 0 0 {name=l228 lab=vdd}
T {nfin=12 l=20n  bump driver, one of eight, P/N set for 50 % over corners} 5070 35 0 0 0.2 0.2 {}
C {nfet.sym} 5040 160 0 0 {name=N56 model=nmos_slvt l=20n nfin=11}
C {lab_pin.sym} 5020 160 0 0 {name=l229 lab=predrive}
C {lab_pin.sym} 5060 130 0 0 {name=l230 lab=out}
C {lab_pin.sym} 5060 190 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 5060 160 0 0 {name=l232 lab=vss}
T {nfin=11 l=20n  bump driver, one of eight, P/N set for 50 % over corners} 5070 195 0 0 0.2 0.2 {}
C {pfet.sym} 5300 0 0 0 {name=N57 model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 5280 0 0 0 {name=l233 lab=predrive}
C {lab_pin.sym} 5320 -30 0 0 {name=l234 lab=out}
C {lab_pin.sym} 5320 30 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 5320 0 0 0 {name=l236 lab=vdd}
T {nfin=12 l=20n  bump driver, one of eight, P/N set for 50 % over corners} 5330 35 0 0 0.2 0.2 {}
C {nfet.sym} 5300 160 0 0 {name=N58 model=nmos_slvt l=20n nfin=11}
C {lab_pin.sym} 5280 160 0 0 {name=l237 lab=predrive}
C {lab_pin.sym} 5320 130 0 0 {name=l238 lab=out}
C {lab_pin.sym} 5320 190 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 5320 160 0 0 {name=l240 lab=vss}
T {nfin=11 l=20n  bump driver, one of eight, P/N set for 50 % over corners} 5330 195 0 0 0.2 0.2 {}
C {pfet.sym} 5560 0 0 0 {name=N59 model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 5540 0 0 0 {name=l241 lab=predrive}
C {lab_pin.sym} 5580 -30 0 0 {name=l242 lab=out}
C {lab_pin.sym} 5580 30 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 5580 0 0 0 {name=l244 lab=vdd}
T {nfin=12 l=20n  bump driver, one of eight, P/N set for 50 % over corners} 5590 35 0 0 0.2 0.2 {}
C {nfet.sym} 5560 160 0 0 {name=N60 model=nmos_slvt l=20n nfin=11}
C {lab_pin.sym} 5540 160 0 0 {name=l245 lab=predrive}
C {lab_pin.sym} 5580 130 0 0 {name=l246 lab=out}
C {lab_pin.sym} 5580 190 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 5580 160 0 0 {name=l248 lab=vss}
T {nfin=11 l=20n  bump driver, one of eight, P/N set for 50 % over corners} 5590 195 0 0 0.2 0.2 {}
C {pfet.sym} 5820 0 0 0 {name=N61 model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 5800 0 0 0 {name=l249 lab=predrive}
C {lab_pin.sym} 5840 -30 0 0 {name=l250 lab=out}
C {lab_pin.sym} 5840 30 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 5840 0 0 0 {name=l252 lab=vdd}
T {nfin=12 l=20n  bump driver, one of eight, P/N set for 50 % over corners} 5850 35 0 0 0.2 0.2 {}
C {nfet.sym} 5820 160 0 0 {name=N62 model=nmos_slvt l=20n nfin=11}
C {lab_pin.sym} 5800 160 0 0 {name=l253 lab=predrive}
C {lab_pin.sym} 5840 130 0 0 {name=l254 lab=out}
C {lab_pin.sym} 5840 190 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 5840 160 0 0 {name=l256 lab=vss}
T {nfin=11 l=20n  bump driver, one of eight, P/N set for 50 % over corners} 5850 195 0 0 0.2 0.2 {}
C {pfet.sym} 6080 0 0 0 {name=N63 model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 6060 0 0 0 {name=l257 lab=predrive}
C {lab_pin.sym} 6100 -30 0 0 {name=l258 lab=out}
C {lab_pin.sym} 6100 30 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 6100 0 0 0 {name=l260 lab=vdd}
T {nfin=12 l=20n  bump driver, one of eight, P/N set for 50 % over corners} 6110 35 0 0 0.2 0.2 {}
C {nfet.sym} 6080 160 0 0 {name=N64 model=nmos_slvt l=20n nfin=11}
C {lab_pin.sym} 6060 160 0 0 {name=l261 lab=predrive}
C {lab_pin.sym} 6100 130 0 0 {name=l262 lab=out}
C {lab_pin.sym} 6100 190 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 6100 160 0 0 {name=l264 lab=vss}
T {nfin=11 l=20n  bump driver, one of eight, P/N set for 50 % over corners} 6110 195 0 0 0.2 0.2 {}
