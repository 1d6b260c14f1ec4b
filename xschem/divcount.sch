v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -120 -300 0 0 {name=p1 lab=clk}
C {iopin.sym} -120 -270 0 0 {name=p2 lab=rstb}
C {iopin.sym} -120 -240 0 0 {name=p3 lab=ndiv2}
C {iopin.sym} -120 -210 0 0 {name=p4 lab=ndiv1}
C {iopin.sym} -120 -180 0 0 {name=p5 lab=ndiv0}
C {iopin.sym} -120 -150 0 0 {name=p6 lab=out}
C {iopin.sym} -120 -120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -120 -90 0 0 {name=p8 lab=vss}
T {reset buffer} 160 -90 0 0 0.3 0.3 {}
C {pfet.sym} 200 0 0 0 {name=N1 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=rst}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=rstb}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {nfin=1   reset buffer} 230 34 0 0 0.2 0.2 {}
C {nfet.sym} 200 160 0 0 {name=N2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 220 130 0 0 {name=l5 lab=rst}
C {lab_pin.sym} 180 160 0 0 {name=l6 lab=rstb}
C {lab_pin.sym} 220 190 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 160 0 0 {name=l8 lab=vss}
T {nfin=1   reset buffer} 230 194 0 0 0.2 0.2 {}
C {pfet.sym} 200 320 0 0 {name=N3 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 220 290 0 0 {name=l9 lab=run}
C {lab_pin.sym} 180 320 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 220 350 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 220 320 0 0 {name=l12 lab=vdd}
T {nfin=2   reset buffer: 18 gates} 230 354 0 0 0.2 0.2 {}
C {nfet.sym} 200 480 0 0 {name=N4 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 220 450 0 0 {name=l13 lab=run}
C {lab_pin.sym} 180 480 0 0 {name=l14 lab=rst}
C {lab_pin.sym} 220 510 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 480 0 0 {name=l16 lab=vss}
T {nfin=2   reset buffer: 18 gates} 230 514 0 0 0.2 0.2 {}
T {flop 1} 500 -90 0 0 0.3 0.3 {}
C {pfet.sym} 540 0 0 0 {name=N5 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 560 -30 0 0 {name=l17 lab=s11}
C {lab_pin.sym} 520 0 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 560 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 560 0 0 0 {name=l20 lab=vdd}
T {nfin=1   stage 1 data, 1 fin: 5 GHz clock at ss} 570 34 0 0 0.2 0.2 {}
C {pfet.sym} 540 160 0 0 {name=N6 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 560 130 0 0 {name=l21 lab=a1}
C {lab_pin.sym} 520 160 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 560 190 0 0 {name=l23 lab=s11}
C {lab_pin.sym} 560 160 0 0 {name=l24 lab=vdd}
T {nfin=1   stage 1 clock} 570 194 0 0 0.2 0.2 {}
C {pfet.sym} 540 320 0 0 {name=N7 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 560 290 0 0 {name=l25 lab=a1}
C {lab_pin.sym} 520 320 0 0 {name=l26 lab=run}
C {lab_pin.sym} 560 350 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 560 320 0 0 {name=l28 lab=vdd}
T {nfin=1   reset: holds a high} 570 354 0 0 0.2 0.2 {}
C {nfet.sym} 540 480 0 0 {name=N8 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 560 450 0 0 {name=l29 lab=a1}
C {lab_pin.sym} 520 480 0 0 {name=l30 lab=d1}
C {lab_pin.sym} 560 510 0 0 {name=l31 lab=r1}
C {lab_pin.sym} 560 480 0 0 {name=l32 lab=vss}
T {nfin=2   stage 1 pull-down, two in series} 570 514 0 0 0.2 0.2 {}
C {nfet.sym} 540 640 0 0 {name=N9 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 560 610 0 0 {name=l33 lab=r1}
C {lab_pin.sym} 520 640 0 0 {name=l34 lab=run}
C {lab_pin.sym} 560 670 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 560 640 0 0 {name=l36 lab=vss}
T {nfin=2   stage 1 pull-down, two in series} 570 674 0 0 0.2 0.2 {}
C {pfet.sym} 540 800 0 0 {name=N10 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 560 770 0 0 {name=l37 lab=b1}
C {lab_pin.sym} 520 800 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 560 830 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 560 800 0 0 {name=l40 lab=vdd}
T {nfin=1   stage 2 precharge} 570 834 0 0 0.2 0.2 {}
C {nfet.sym} 540 960 0 0 {name=N11 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 560 930 0 0 {name=l41 lab=b1}
C {lab_pin.sym} 520 960 0 0 {name=l42 lab=a1}
C {lab_pin.sym} 560 990 0 0 {name=l43 lab=s21}
C {lab_pin.sym} 560 960 0 0 {name=l44 lab=vss}
T {nfin=1   stage 2 evaluate} 570 994 0 0 0.2 0.2 {}
C {nfet.sym} 540 1120 0 0 {name=N12 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 560 1090 0 0 {name=l45 lab=s21}
C {lab_pin.sym} 520 1120 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 560 1150 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 560 1120 0 0 {name=l48 lab=vss}
T {nfin=1   stage 2 clock foot} 570 1154 0 0 0.2 0.2 {}
C {pfet.sym} 880 0 0 0 {name=N13 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 900 -30 0 0 {name=l49 lab=o1}
C {lab_pin.sym} 860 0 0 0 {name=l50 lab=b1}
C {lab_pin.sym} 900 30 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 900 0 0 0 {name=l52 lab=vdd}
T {nfin=1   stage 3 pull-up} 910 34 0 0 0.2 0.2 {}
C {nfet.sym} 880 160 0 0 {name=N14 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 900 130 0 0 {name=l53 lab=o1}
C {lab_pin.sym} 860 160 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 900 190 0 0 {name=l55 lab=s31}
C {lab_pin.sym} 900 160 0 0 {name=l56 lab=vss}
T {nfin=1   stage 3 clock} 910 194 0 0 0.2 0.2 {}
C {nfet.sym} 880 320 0 0 {name=N15 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 900 290 0 0 {name=l57 lab=s31}
C {lab_pin.sym} 860 320 0 0 {name=l58 lab=b1}
C {lab_pin.sym} 900 350 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 900 320 0 0 {name=l60 lab=vss}
T {nfin=1   stage 3 pull-down} 910 354 0 0 0.2 0.2 {}
C {pfet.sym} 880 480 0 0 {name=N16 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 900 450 0 0 {name=l61 lab=o1}
C {lab_pin.sym} 860 480 0 0 {name=l62 lab=run}
C {lab_pin.sym} 900 510 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 900 480 0 0 {name=l64 lab=vdd}
T {nfin=1   reset: holds o high} 910 514 0 0 0.2 0.2 {}
C {pfet.sym} 1220 0 0 0 {name=N17 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1240 -30 0 0 {name=l65 lab=q1}
C {lab_pin.sym} 1200 0 0 0 {name=l66 lab=o1}
C {lab_pin.sym} 1240 30 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l68 lab=vdd}
T {nfin=1   static tap} 1250 34 0 0 0.2 0.2 {}
C {nfet.sym} 1220 160 0 0 {name=N18 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1240 130 0 0 {name=l69 lab=q1}
C {lab_pin.sym} 1200 160 0 0 {name=l70 lab=o1}
C {lab_pin.sym} 1240 190 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1240 160 0 0 {name=l72 lab=vss}
T {nfin=1   static tap} 1250 194 0 0 0.2 0.2 {}
T {flop 2} 1520 -90 0 0 0.3 0.3 {}
C {pfet.sym} 1560 0 0 0 {name=N19 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1580 -30 0 0 {name=l73 lab=s12}
C {lab_pin.sym} 1540 0 0 0 {name=l74 lab=q1}
C {lab_pin.sym} 1580 30 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l76 lab=vdd}
T {nfin=1   stage 1 data, 1 fin: 5 GHz clock at ss} 1590 34 0 0 0.2 0.2 {}
C {pfet.sym} 1560 160 0 0 {name=N20 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1580 130 0 0 {name=l77 lab=a2}
C {lab_pin.sym} 1540 160 0 0 {name=l78 lab=clk}
C {lab_pin.sym} 1580 190 0 0 {name=l79 lab=s12}
C {lab_pin.sym} 1580 160 0 0 {name=l80 lab=vdd}
T {nfin=1   stage 1 clock} 1590 194 0 0 0.2 0.2 {}
C {pfet.sym} 1560 320 0 0 {name=N21 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1580 290 0 0 {name=l81 lab=a2}
C {lab_pin.sym} 1540 320 0 0 {name=l82 lab=run}
C {lab_pin.sym} 1580 350 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1580 320 0 0 {name=l84 lab=vdd}
T {nfin=1   reset: holds a high} 1590 354 0 0 0.2 0.2 {}
C {nfet.sym} 1560 480 0 0 {name=N22 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1580 450 0 0 {name=l85 lab=a2}
C {lab_pin.sym} 1540 480 0 0 {name=l86 lab=q1}
C {lab_pin.sym} 1580 510 0 0 {name=l87 lab=r2}
C {lab_pin.sym} 1580 480 0 0 {name=l88 lab=vss}
T {nfin=2   stage 1 pull-down, two in series} 1590 514 0 0 0.2 0.2 {}
C {nfet.sym} 1560 640 0 0 {name=N23 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1580 610 0 0 {name=l89 lab=r2}
C {lab_pin.sym} 1540 640 0 0 {name=l90 lab=run}
C {lab_pin.sym} 1580 670 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1580 640 0 0 {name=l92 lab=vss}
T {nfin=2   stage 1 pull-down, two in series} 1590 674 0 0 0.2 0.2 {}
C {pfet.sym} 1560 800 0 0 {name=N24 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1580 770 0 0 {name=l93 lab=b2}
C {lab_pin.sym} 1540 800 0 0 {name=l94 lab=clk}
C {lab_pin.sym} 1580 830 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l96 lab=vdd}
T {nfin=1   stage 2 precharge} 1590 834 0 0 0.2 0.2 {}
C {nfet.sym} 1560 960 0 0 {name=N25 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1580 930 0 0 {name=l97 lab=b2}
C {lab_pin.sym} 1540 960 0 0 {name=l98 lab=a2}
C {lab_pin.sym} 1580 990 0 0 {name=l99 lab=s22}
C {lab_pin.sym} 1580 960 0 0 {name=l100 lab=vss}
T {nfin=1   stage 2 evaluate} 1590 994 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1120 0 0 {name=N26 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1580 1090 0 0 {name=l101 lab=s22}
C {lab_pin.sym} 1540 1120 0 0 {name=l102 lab=clk}
C {lab_pin.sym} 1580 1150 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1580 1120 0 0 {name=l104 lab=vss}
T {nfin=1   stage 2 clock foot} 1590 1154 0 0 0.2 0.2 {}
C {pfet.sym} 1900 0 0 0 {name=N27 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1920 -30 0 0 {name=l105 lab=o2}
C {lab_pin.sym} 1880 0 0 0 {name=l106 lab=b2}
C {lab_pin.sym} 1920 30 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1920 0 0 0 {name=l108 lab=vdd}
T {nfin=1   stage 3 pull-up} 1930 34 0 0 0.2 0.2 {}
C {nfet.sym} 1900 160 0 0 {name=N28 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1920 130 0 0 {name=l109 lab=o2}
C {lab_pin.sym} 1880 160 0 0 {name=l110 lab=clk}
C {lab_pin.sym} 1920 190 0 0 {name=l111 lab=s32}
C {lab_pin.sym} 1920 160 0 0 {name=l112 lab=vss}
T {nfin=1   stage 3 clock} 1930 194 0 0 0.2 0.2 {}
C {nfet.sym} 1900 320 0 0 {name=N29 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1920 290 0 0 {name=l113 lab=s32}
C {lab_pin.sym} 1880 320 0 0 {name=l114 lab=b2}
C {lab_pin.sym} 1920 350 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1920 320 0 0 {name=l116 lab=vss}
T {nfin=1   stage 3 pull-down} 1930 354 0 0 0.2 0.2 {}
C {pfet.sym} 1900 480 0 0 {name=N30 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1920 450 0 0 {name=l117 lab=o2}
C {lab_pin.sym} 1880 480 0 0 {name=l118 lab=run}
C {lab_pin.sym} 1920 510 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1920 480 0 0 {name=l120 lab=vdd}
T {nfin=1   reset: holds o high} 1930 514 0 0 0.2 0.2 {}
C {pfet.sym} 2240 0 0 0 {name=N31 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2260 -30 0 0 {name=l121 lab=q2}
C {lab_pin.sym} 2220 0 0 0 {name=l122 lab=o2}
C {lab_pin.sym} 2260 30 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2260 0 0 0 {name=l124 lab=vdd}
T {nfin=1   static tap} 2270 34 0 0 0.2 0.2 {}
C {nfet.sym} 2240 160 0 0 {name=N32 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2260 130 0 0 {name=l125 lab=q2}
C {lab_pin.sym} 2220 160 0 0 {name=l126 lab=o2}
C {lab_pin.sym} 2260 190 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2260 160 0 0 {name=l128 lab=vss}
T {nfin=1   static tap} 2270 194 0 0 0.2 0.2 {}
T {flop 3} 2540 -90 0 0 0.3 0.3 {}
C {pfet.sym} 2580 0 0 0 {name=N33 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l129 lab=s13}
C {lab_pin.sym} 2560 0 0 0 {name=l130 lab=q2}
C {lab_pin.sym} 2600 30 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 2600 0 0 0 {name=l132 lab=vdd}
T {nfin=1   stage 1 data, 1 fin: 5 GHz clock at ss} 2610 34 0 0 0.2 0.2 {}
C {pfet.sym} 2580 160 0 0 {name=N34 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2600 130 0 0 {name=l133 lab=a3}
C {lab_pin.sym} 2560 160 0 0 {name=l134 lab=clk}
C {lab_pin.sym} 2600 190 0 0 {name=l135 lab=s13}
C {lab_pin.sym} 2600 160 0 0 {name=l136 lab=vdd}
T {nfin=1   stage 1 clock} 2610 194 0 0 0.2 0.2 {}
C {pfet.sym} 2580 320 0 0 {name=N35 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2600 290 0 0 {name=l137 lab=a3}
C {lab_pin.sym} 2560 320 0 0 {name=l138 lab=run}
C {lab_pin.sym} 2600 350 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 2600 320 0 0 {name=l140 lab=vdd}
T {nfin=1   reset: holds a high} 2610 354 0 0 0.2 0.2 {}
C {nfet.sym} 2580 480 0 0 {name=N36 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2600 450 0 0 {name=l141 lab=a3}
C {lab_pin.sym} 2560 480 0 0 {name=l142 lab=q2}
C {lab_pin.sym} 2600 510 0 0 {name=l143 lab=r3}
C {lab_pin.sym} 2600 480 0 0 {name=l144 lab=vss}
T {nfin=2   stage 1 pull-down, two in series} 2610 514 0 0 0.2 0.2 {}
C {nfet.sym} 2580 640 0 0 {name=N37 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2600 610 0 0 {name=l145 lab=r3}
C {lab_pin.sym} 2560 640 0 0 {name=l146 lab=run}
C {lab_pin.sym} 2600 670 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 2600 640 0 0 {name=l148 lab=vss}
T {nfin=2   stage 1 pull-down, two in series} 2610 674 0 0 0.2 0.2 {}
C {pfet.sym} 2580 800 0 0 {name=N38 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2600 770 0 0 {name=l149 lab=b3}
C {lab_pin.sym} 2560 800 0 0 {name=l150 lab=clk}
C {lab_pin.sym} 2600 830 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 2600 800 0 0 {name=l152 lab=vdd}
T {nfin=1   stage 2 precharge} 2610 834 0 0 0.2 0.2 {}
C {nfet.sym} 2580 960 0 0 {name=N39 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2600 930 0 0 {name=l153 lab=b3}
C {lab_pin.sym} 2560 960 0 0 {name=l154 lab=a3}
C {lab_pin.sym} 2600 990 0 0 {name=l155 lab=s23}
C {lab_pin.sym} 2600 960 0 0 {name=l156 lab=vss}
T {nfin=1   stage 2 evaluate} 2610 994 0 0 0.2 0.2 {}
C {nfet.sym} 2580 1120 0 0 {name=N40 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2600 1090 0 0 {name=l157 lab=s23}
C {lab_pin.sym} 2560 1120 0 0 {name=l158 lab=clk}
C {lab_pin.sym} 2600 1150 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2600 1120 0 0 {name=l160 lab=vss}
T {nfin=1   stage 2 clock foot} 2610 1154 0 0 0.2 0.2 {}
C {pfet.sym} 2920 0 0 0 {name=N41 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2940 -30 0 0 {name=l161 lab=o3}
C {lab_pin.sym} 2900 0 0 0 {name=l162 lab=b3}
C {lab_pin.sym} 2940 30 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 2940 0 0 0 {name=l164 lab=vdd}
T {nfin=1   stage 3 pull-up} 2950 34 0 0 0.2 0.2 {}
C {nfet.sym} 2920 160 0 0 {name=N42 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2940 130 0 0 {name=l165 lab=o3}
C {lab_pin.sym} 2900 160 0 0 {name=l166 lab=clk}
C {lab_pin.sym} 2940 190 0 0 {name=l167 lab=s33}
C {lab_pin.sym} 2940 160 0 0 {name=l168 lab=vss}
T {nfin=1   stage 3 clock} 2950 194 0 0 0.2 0.2 {}
C {nfet.sym} 2920 320 0 0 {name=N43 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2940 290 0 0 {name=l169 lab=s33}
C {lab_pin.sym} 2900 320 0 0 {name=l170 lab=b3}
C {lab_pin.sym} 2940 350 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 2940 320 0 0 {name=l172 lab=vss}
T {nfin=1   stage 3 pull-down} 2950 354 0 0 0.2 0.2 {}
C {pfet.sym} 2920 480 0 0 {name=N44 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2940 450 0 0 {name=l173 lab=o3}
C {lab_pin.sym} 2900 480 0 0 {name=l174 lab=run}
C {lab_pin.sym} 2940 510 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 2940 480 0 0 {name=l176 lab=vdd}
T {nfin=1   reset: holds o high} 2950 514 0 0 0.2 0.2 {}
C {pfet.sym} 3260 0 0 0 {name=N45 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3280 -30 0 0 {name=l177 lab=q3}
C {lab_pin.sym} 3240 0 0 0 {name=l178 lab=o3}
C {lab_pin.sym} 3280 30 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 3280 0 0 0 {name=l180 lab=vdd}
T {nfin=1   static tap} 3290 34 0 0 0.2 0.2 {}
C {nfet.sym} 3260 160 0 0 {name=N46 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3280 130 0 0 {name=l181 lab=q3}
C {lab_pin.sym} 3240 160 0 0 {name=l182 lab=o3}
C {lab_pin.sym} 3280 190 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 3280 160 0 0 {name=l184 lab=vss}
T {nfin=1   static tap} 3290 194 0 0 0.2 0.2 {}
T {flop 4} 3560 -90 0 0 0.3 0.3 {}
C {pfet.sym} 3600 0 0 0 {name=N47 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3620 -30 0 0 {name=l185 lab=s14}
C {lab_pin.sym} 3580 0 0 0 {name=l186 lab=q3}
C {lab_pin.sym} 3620 30 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 3620 0 0 0 {name=l188 lab=vdd}
T {nfin=1   stage 1 data, 1 fin: 5 GHz clock at ss} 3630 34 0 0 0.2 0.2 {}
C {pfet.sym} 3600 160 0 0 {name=N48 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3620 130 0 0 {name=l189 lab=a4}
C {lab_pin.sym} 3580 160 0 0 {name=l190 lab=clk}
C {lab_pin.sym} 3620 190 0 0 {name=l191 lab=s14}
C {lab_pin.sym} 3620 160 0 0 {name=l192 lab=vdd}
T {nfin=1   stage 1 clock} 3630 194 0 0 0.2 0.2 {}
C {pfet.sym} 3600 320 0 0 {name=N49 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3620 290 0 0 {name=l193 lab=a4}
C {lab_pin.sym} 3580 320 0 0 {name=l194 lab=run}
C {lab_pin.sym} 3620 350 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 3620 320 0 0 {name=l196 lab=vdd}
T {nfin=1   reset: holds a high} 3630 354 0 0 0.2 0.2 {}
C {nfet.sym} 3600 480 0 0 {name=N50 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 3620 450 0 0 {name=l197 lab=a4}
C {lab_pin.sym} 3580 480 0 0 {name=l198 lab=q3}
C {lab_pin.sym} 3620 510 0 0 {name=l199 lab=r4}
C {lab_pin.sym} 3620 480 0 0 {name=l200 lab=vss}
T {nfin=2   stage 1 pull-down, two in series} 3630 514 0 0 0.2 0.2 {}
C {nfet.sym} 3600 640 0 0 {name=N51 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 3620 610 0 0 {name=l201 lab=r4}
C {lab_pin.sym} 3580 640 0 0 {name=l202 lab=run}
C {lab_pin.sym} 3620 670 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 3620 640 0 0 {name=l204 lab=vss}
T {nfin=2   stage 1 pull-down, two in series} 3630 674 0 0 0.2 0.2 {}
C {pfet.sym} 3600 800 0 0 {name=N52 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3620 770 0 0 {name=l205 lab=b4}
C {lab_pin.sym} 3580 800 0 0 {name=l206 lab=clk}
C {lab_pin.sym} 3620 830 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 3620 800 0 0 {name=l208 lab=vdd}
T {nfin=1   stage 2 precharge} 3630 834 0 0 0.2 0.2 {}
C {nfet.sym} 3600 960 0 0 {name=N53 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3620 930 0 0 {name=l209 lab=b4}
C {lab_pin.sym} 3580 960 0 0 {name=l210 lab=a4}
C {lab_pin.sym} 3620 990 0 0 {name=l211 lab=s24}
C {lab_pin.sym} 3620 960 0 0 {name=l212 lab=vss}
T {nfin=1   stage 2 evaluate} 3630 994 0 0 0.2 0.2 {}
C {nfet.sym} 3600 1120 0 0 {name=N54 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3620 1090 0 0 {name=l213 lab=s24}
C {lab_pin.sym} 3580 1120 0 0 {name=l214 lab=clk}
C {lab_pin.sym} 3620 1150 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 3620 1120 0 0 {name=l216 lab=vss}
T {nfin=1   stage 2 clock foot} 3630 1154 0 0 0.2 0.2 {}
C {pfet.sym} 3940 0 0 0 {name=N55 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3960 -30 0 0 {name=l217 lab=o4}
C {lab_pin.sym} 3920 0 0 0 {name=l218 lab=b4}
C {lab_pin.sym} 3960 30 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 3960 0 0 0 {name=l220 lab=vdd}
T {nfin=1   stage 3 pull-up} 3970 34 0 0 0.2 0.2 {}
C {nfet.sym} 3940 160 0 0 {name=N56 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3960 130 0 0 {name=l221 lab=o4}
C {lab_pin.sym} 3920 160 0 0 {name=l222 lab=clk}
C {lab_pin.sym} 3960 190 0 0 {name=l223 lab=s34}
C {lab_pin.sym} 3960 160 0 0 {name=l224 lab=vss}
T {nfin=1   stage 3 clock} 3970 194 0 0 0.2 0.2 {}
C {nfet.sym} 3940 320 0 0 {name=N57 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3960 290 0 0 {name=l225 lab=s34}
C {lab_pin.sym} 3920 320 0 0 {name=l226 lab=b4}
C {lab_pin.sym} 3960 350 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 3960 320 0 0 {name=l228 lab=vss}
T {nfin=1   stage 3 pull-down} 3970 354 0 0 0.2 0.2 {}
C {pfet.sym} 3940 480 0 0 {name=N58 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3960 450 0 0 {name=l229 lab=o4}
C {lab_pin.sym} 3920 480 0 0 {name=l230 lab=run}
C {lab_pin.sym} 3960 510 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 3960 480 0 0 {name=l232 lab=vdd}
T {nfin=1   reset: holds o high} 3970 514 0 0 0.2 0.2 {}
C {pfet.sym} 4280 0 0 0 {name=N59 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4300 -30 0 0 {name=l233 lab=q4}
C {lab_pin.sym} 4260 0 0 0 {name=l234 lab=o4}
C {lab_pin.sym} 4300 30 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 4300 0 0 0 {name=l236 lab=vdd}
T {nfin=1   static tap} 4310 34 0 0 0.2 0.2 {}
C {nfet.sym} 4280 160 0 0 {name=N60 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4300 130 0 0 {name=l237 lab=q4}
C {lab_pin.sym} 4260 160 0 0 {name=l238 lab=o4}
C {lab_pin.sym} 4300 190 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 4300 160 0 0 {name=l240 lab=vss}
T {nfin=1   static tap} 4310 194 0 0 0.2 0.2 {}
T {flop 5} 4580 -90 0 0 0.3 0.3 {}
C {pfet.sym} 4620 0 0 0 {name=N61 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4640 -30 0 0 {name=l241 lab=s15}
C {lab_pin.sym} 4600 0 0 0 {name=l242 lab=q4}
C {lab_pin.sym} 4640 30 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 4640 0 0 0 {name=l244 lab=vdd}
T {nfin=1   stage 1 data, 1 fin: 5 GHz clock at ss} 4650 34 0 0 0.2 0.2 {}
C {pfet.sym} 4620 160 0 0 {name=N62 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4640 130 0 0 {name=l245 lab=a5}
C {lab_pin.sym} 4600 160 0 0 {name=l246 lab=clk}
C {lab_pin.sym} 4640 190 0 0 {name=l247 lab=s15}
C {lab_pin.sym} 4640 160 0 0 {name=l248 lab=vdd}
T {nfin=1   stage 1 clock} 4650 194 0 0 0.2 0.2 {}
C {pfet.sym} 4620 320 0 0 {name=N63 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4640 290 0 0 {name=l249 lab=a5}
C {lab_pin.sym} 4600 320 0 0 {name=l250 lab=run}
C {lab_pin.sym} 4640 350 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 4640 320 0 0 {name=l252 lab=vdd}
T {nfin=1   reset: holds a high} 4650 354 0 0 0.2 0.2 {}
C {nfet.sym} 4620 480 0 0 {name=N64 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 4640 450 0 0 {name=l253 lab=a5}
C {lab_pin.sym} 4600 480 0 0 {name=l254 lab=q4}
C {lab_pin.sym} 4640 510 0 0 {name=l255 lab=r5}
C {lab_pin.sym} 4640 480 0 0 {name=l256 lab=vss}
T {nfin=2   stage 1 pull-down, two in series} 4650 514 0 0 0.2 0.2 {}
C {nfet.sym} 4620 640 0 0 {name=N65 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 4640 610 0 0 {name=l257 lab=r5}
C {lab_pin.sym} 4600 640 0 0 {name=l258 lab=run}
C {lab_pin.sym} 4640 670 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 4640 640 0 0 {name=l260 lab=vss}
T {nfin=2   stage 1 pull-down, two in series} 4650 674 0 0 0.2 0.2 {}
C {pfet.sym} 4620 800 0 0 {name=N66 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4640 770 0 0 {name=l261 lab=b5}
C {lab_pin.sym} 4600 800 0 0 {name=l262 lab=clk}
C {lab_pin.sym} 4640 830 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 4640 800 0 0 {name=l264 lab=vdd}
T {nfin=1   stage 2 precharge} 4650 834 0 0 0.2 0.2 {}
C {nfet.sym} 4620 960 0 0 {name=N67 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4640 930 0 0 {name=l265 lab=b5}
C {lab_pin.sym} 4600 960 0 0 {name=l266 lab=a5}
C {lab_pin.sym} 4640 990 0 0 {name=l267 lab=s25}
C {lab_pin.sym} 4640 960 0 0 {name=l268 lab=vss}
T {nfin=1   stage 2 evaluate} 4650 994 0 0 0.2 0.2 {}
C {nfet.sym} 4620 1120 0 0 {name=N68 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4640 1090 0 0 {name=l269 lab=s25}
C {lab_pin.sym} 4600 1120 0 0 {name=l270 lab=clk}
C {lab_pin.sym} 4640 1150 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 4640 1120 0 0 {name=l272 lab=vss}
T {nfin=1   stage 2 clock foot} 4650 1154 0 0 0.2 0.2 {}
C {pfet.sym} 4960 0 0 0 {name=N69 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4980 -30 0 0 {name=l273 lab=o5}
C {lab_pin.sym} 4940 0 0 0 {name=l274 lab=b5}
C {lab_pin.sym} 4980 30 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 4980 0 0 0 {name=l276 lab=vdd}
T {nfin=1   stage 3 pull-up} 4990 34 0 0 0.2 0.2 {}
C {nfet.sym} 4960 160 0 0 {name=N70 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4980 130 0 0 {name=l277 lab=o5}
C {lab_pin.sym} 4940 160 0 0 {name=l278 lab=clk}
C {lab_pin.sym} 4980 190 0 0 {name=l279 lab=s35}
C {lab_pin.sym} 4980 160 0 0 {name=l280 lab=vss}
T {nfin=1   stage 3 clock} 4990 194 0 0 0.2 0.2 {}
C {nfet.sym} 4960 320 0 0 {name=N71 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4980 290 0 0 {name=l281 lab=s35}
C {lab_pin.sym} 4940 320 0 0 {name=l282 lab=b5}
C {lab_pin.sym} 4980 350 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 4980 320 0 0 {name=l284 lab=vss}
T {nfin=1   stage 3 pull-down} 4990 354 0 0 0.2 0.2 {}
C {pfet.sym} 4960 480 0 0 {name=N72 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4980 450 0 0 {name=l285 lab=o5}
C {lab_pin.sym} 4940 480 0 0 {name=l286 lab=run}
C {lab_pin.sym} 4980 510 0 0 {name=l287 lab=vdd}
C {lab_pin.sym} 4980 480 0 0 {name=l288 lab=vdd}
T {nfin=1   reset: holds o high} 4990 514 0 0 0.2 0.2 {}
C {pfet.sym} 5300 0 0 0 {name=N73 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 5320 -30 0 0 {name=l289 lab=q5}
C {lab_pin.sym} 5280 0 0 0 {name=l290 lab=o5}
C {lab_pin.sym} 5320 30 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 5320 0 0 0 {name=l292 lab=vdd}
T {nfin=1   static tap} 5330 34 0 0 0.2 0.2 {}
C {nfet.sym} 5300 160 0 0 {name=N74 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 5320 130 0 0 {name=l293 lab=q5}
C {lab_pin.sym} 5280 160 0 0 {name=l294 lab=o5}
C {lab_pin.sym} 5320 190 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 5320 160 0 0 {name=l296 lab=vss}
T {nfin=1   static tap} 5330 194 0 0 0.2 0.2 {}
T {flop 6} 5600 -90 0 0 0.3 0.3 {}
C {pfet.sym} 5640 0 0 0 {name=N75 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 5660 -30 0 0 {name=l297 lab=s16}
C {lab_pin.sym} 5620 0 0 0 {name=l298 lab=q5}
C {lab_pin.sym} 5660 30 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 5660 0 0 0 {name=l300 lab=vdd}
T {nfin=1   stage 1 data, 1 fin: 5 GHz clock at ss} 5670 34 0 0 0.2 0.2 {}
C {pfet.sym} 5640 160 0 0 {name=N76 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 5660 130 0 0 {name=l301 lab=a6}
C {lab_pin.sym} 5620 160 0 0 {name=l302 lab=clk}
C {lab_pin.sym} 5660 190 0 0 {name=l303 lab=s16}
C {lab_pin.sym} 5660 160 0 0 {name=l304 lab=vdd}
T {nfin=1   stage 1 clock} 5670 194 0 0 0.2 0.2 {}
C {pfet.sym} 5640 320 0 0 {name=N77 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 5660 290 0 0 {name=l305 lab=a6}
C {lab_pin.sym} 5620 320 0 0 {name=l306 lab=run}
C {lab_pin.sym} 5660 350 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 5660 320 0 0 {name=l308 lab=vdd}
T {nfin=1   reset: holds a high} 5670 354 0 0 0.2 0.2 {}
C {nfet.sym} 5640 480 0 0 {name=N78 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 5660 450 0 0 {name=l309 lab=a6}
C {lab_pin.sym} 5620 480 0 0 {name=l310 lab=q5}
C {lab_pin.sym} 5660 510 0 0 {name=l311 lab=r6}
C {lab_pin.sym} 5660 480 0 0 {name=l312 lab=vss}
T {nfin=2   stage 1 pull-down, two in series} 5670 514 0 0 0.2 0.2 {}
C {nfet.sym} 5640 640 0 0 {name=N79 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 5660 610 0 0 {name=l313 lab=r6}
C {lab_pin.sym} 5620 640 0 0 {name=l314 lab=run}
C {lab_pin.sym} 5660 670 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 5660 640 0 0 {name=l316 lab=vss}
T {nfin=2   stage 1 pull-down, two in series} 5670 674 0 0 0.2 0.2 {}
C {pfet.sym} 5640 800 0 0 {name=N80 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 5660 770 0 0 {name=l317 lab=b6}
C {lab_pin.sym} 5620 800 0 0 {name=l318 lab=clk}
C {lab_pin.sym} 5660 830 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 5660 800 0 0 {name=l320 lab=vdd}
T {nfin=1   stage 2 precharge} 5670 834 0 0 0.2 0.2 {}
C {nfet.sym} 5640 960 0 0 {name=N81 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 5660 930 0 0 {name=l321 lab=b6}
C {lab_pin.sym} 5620 960 0 0 {name=l322 lab=a6}
C {lab_pin.sym} 5660 990 0 0 {name=l323 lab=s26}
C {lab_pin.sym} 5660 960 0 0 {name=l324 lab=vss}
T {nfin=1   stage 2 evaluate} 5670 994 0 0 0.2 0.2 {}
C {nfet.sym} 5640 1120 0 0 {name=N82 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 5660 1090 0 0 {name=l325 lab=s26}
C {lab_pin.sym} 5620 1120 0 0 {name=l326 lab=clk}
C {lab_pin.sym} 5660 1150 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 5660 1120 0 0 {name=l328 lab=vss}
T {nfin=1   stage 2 clock foot} 5670 1154 0 0 0.2 0.2 {}
C {pfet.sym} 5980 0 0 0 {name=N83 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 6000 -30 0 0 {name=l329 lab=o6}
C {lab_pin.sym} 5960 0 0 0 {name=l330 lab=b6}
C {lab_pin.sym} 6000 30 0 0 {name=l331 lab=vdd}
C {lab_pin.sym} 6000 0 0 0 {name=l332 lab=vdd}
T {nfin=1   stage 3 pull-up} 6010 34 0 0 0.2 0.2 {}
C {nfet.sym} 5980 160 0 0 {name=N84 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 6000 130 0 0 {name=l333 lab=o6}
C {lab_pin.sym} 5960 160 0 0 {name=l334 lab=clk}
C {lab_pin.sym} 6000 190 0 0 {name=l335 lab=s36}
C {lab_pin.sym} 6000 160 0 0 {name=l336 lab=vss}
T {nfin=1   stage 3 clock} 6010 194 0 0 0.2 0.2 {}
C {nfet.sym} 5980 320 0 0 {name=N85 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 6000 290 0 0 {name=l337 lab=s36}
C {lab_pin.sym} 5960 320 0 0 {name=l338 lab=b6}
C {lab_pin.sym} 6000 350 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 6000 320 0 0 {name=l340 lab=vss}
T {nfin=1   stage 3 pull-down} 6010 354 0 0 0.2 0.2 {}
C {pfet.sym} 5980 480 0 0 {name=N86 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 6000 450 0 0 {name=l341 lab=o6}
C {lab_pin.sym} 5960 480 0 0 {name=l342 lab=run}
C {lab_pin.sym} 6000 510 0 0 {name=l343 lab=vdd}
C {lab_pin.sym} 6000 480 0 0 {name=l344 lab=vdd}
T {nfin=1   reset: holds o high} 6010 514 0 0 0.2 0.2 {}
C {pfet.sym} 6320 0 0 0 {name=N87 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 6340 -30 0 0 {name=l345 lab=q6}
C {lab_pin.sym} 6300 0 0 0 {name=l346 lab=o6}
C {lab_pin.sym} 6340 30 0 0 {name=l347 lab=vdd}
C {lab_pin.sym} 6340 0 0 0 {name=l348 lab=vdd}
T {nfin=1   static tap} 6350 34 0 0 0.2 0.2 {}
C {nfet.sym} 6320 160 0 0 {name=N88 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 6340 130 0 0 {name=l349 lab=q6}
C {lab_pin.sym} 6300 160 0 0 {name=l350 lab=o6}
C {lab_pin.sym} 6340 190 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 6340 160 0 0 {name=l352 lab=vss}
T {nfin=1   static tap} 6350 194 0 0 0.2 0.2 {}
T {output, forced low in reset} 6620 -90 0 0 0.3 0.3 {}
C {pfet.sym} 6660 0 0 0 {name=N89 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 6680 -30 0 0 {name=l353 lab=xout}
C {lab_pin.sym} 6640 0 0 0 {name=l354 lab=rst}
C {lab_pin.sym} 6680 30 0 0 {name=l355 lab=vdd}
C {lab_pin.sym} 6680 0 0 0 {name=l356 lab=vdd}
T {nfin=4   out NOR: low at once in reset, drives the PFD} 6690 34 0 0 0.2 0.2 {}
C {pfet.sym} 6660 160 0 0 {name=N90 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 6680 130 0 0 {name=l357 lab=out}
C {lab_pin.sym} 6640 160 0 0 {name=l358 lab=o1}
C {lab_pin.sym} 6680 190 0 0 {name=l359 lab=xout}
C {lab_pin.sym} 6680 160 0 0 {name=l360 lab=vdd}
T {nfin=4   out NOR: low at once in reset, drives the PFD} 6690 194 0 0 0.2 0.2 {}
C {nfet.sym} 6660 320 0 0 {name=N91 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 6680 290 0 0 {name=l361 lab=out}
C {lab_pin.sym} 6640 320 0 0 {name=l362 lab=o1}
C {lab_pin.sym} 6680 350 0 0 {name=l363 lab=vss}
C {lab_pin.sym} 6680 320 0 0 {name=l364 lab=vss}
T {nfin=2   out NOR: low at once in reset, drives the PFD} 6690 354 0 0 0.2 0.2 {}
C {nfet.sym} 6660 480 0 0 {name=N92 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 6680 450 0 0 {name=l365 lab=out}
C {lab_pin.sym} 6640 480 0 0 {name=l366 lab=rst}
C {lab_pin.sym} 6680 510 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 6680 480 0 0 {name=l368 lab=vss}
T {nfin=2   out NOR: low at once in reset, drives the PFD} 6690 514 0 0 0.2 0.2 {}
T {tap enables from ndiv} 6960 -90 0 0 0.3 0.3 {}
C {pfet.sym} 7000 0 0 0 {name=N93 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 7020 -30 0 0 {name=l369 lab=e3}
C {lab_pin.sym} 6980 0 0 0 {name=l370 lab=ndiv2}
C {lab_pin.sym} 7020 30 0 0 {name=l371 lab=vdd}
C {lab_pin.sym} 7020 0 0 0 {name=l372 lab=vdd}
T {nfin=1   static decode} 7030 34 0 0 0.2 0.2 {}
C {nfet.sym} 7000 160 0 0 {name=N94 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 7020 130 0 0 {name=l373 lab=e3}
C {lab_pin.sym} 6980 160 0 0 {name=l374 lab=ndiv2}
C {lab_pin.sym} 7020 190 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 7020 160 0 0 {name=l376 lab=vss}
T {nfin=1   static decode} 7030 194 0 0 0.2 0.2 {}
C {pfet.sym} 7000 320 0 0 {name=N95 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 7020 290 0 0 {name=l377 lab=x1}
C {lab_pin.sym} 6980 320 0 0 {name=l378 lab=ndiv2}
C {lab_pin.sym} 7020 350 0 0 {name=l379 lab=vdd}
C {lab_pin.sym} 7020 320 0 0 {name=l380 lab=vdd}
T {nfin=1   static decode} 7030 354 0 0 0.2 0.2 {}
C {pfet.sym} 7000 480 0 0 {name=N96 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 7020 450 0 0 {name=l381 lab=e2}
C {lab_pin.sym} 6980 480 0 0 {name=l382 lab=ndiv1}
C {lab_pin.sym} 7020 510 0 0 {name=l383 lab=x1}
C {lab_pin.sym} 7020 480 0 0 {name=l384 lab=vdd}
T {nfin=1   static decode} 7030 514 0 0 0.2 0.2 {}
C {nfet.sym} 7000 640 0 0 {name=N97 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 7020 610 0 0 {name=l385 lab=e2}
C {lab_pin.sym} 6980 640 0 0 {name=l386 lab=ndiv2}
C {lab_pin.sym} 7020 670 0 0 {name=l387 lab=vss}
C {lab_pin.sym} 7020 640 0 0 {name=l388 lab=vss}
T {nfin=1   static decode} 7030 674 0 0 0.2 0.2 {}
C {nfet.sym} 7000 800 0 0 {name=N98 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 7020 770 0 0 {name=l389 lab=e2}
C {lab_pin.sym} 6980 800 0 0 {name=l390 lab=ndiv1}
C {lab_pin.sym} 7020 830 0 0 {name=l391 lab=vss}
C {lab_pin.sym} 7020 800 0 0 {name=l392 lab=vss}
T {nfin=1   static decode} 7030 834 0 0 0.2 0.2 {}
C {pfet.sym} 7340 0 0 0 {name=N99 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 7360 -30 0 0 {name=l393 lab=x2}
C {lab_pin.sym} 7320 0 0 0 {name=l394 lab=ndiv2}
C {lab_pin.sym} 7360 30 0 0 {name=l395 lab=vdd}
C {lab_pin.sym} 7360 0 0 0 {name=l396 lab=vdd}
T {nfin=1   static decode} 7370 34 0 0 0.2 0.2 {}
C {pfet.sym} 7340 160 0 0 {name=N100 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 7360 130 0 0 {name=l397 lab=x3}
C {lab_pin.sym} 7320 160 0 0 {name=l398 lab=ndiv1}
C {lab_pin.sym} 7360 190 0 0 {name=l399 lab=x2}
C {lab_pin.sym} 7360 160 0 0 {name=l400 lab=vdd}
T {nfin=1   static decode} 7370 194 0 0 0.2 0.2 {}
C {pfet.sym} 7340 320 0 0 {name=N101 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 7360 290 0 0 {name=l401 lab=e5b}
C {lab_pin.sym} 7320 320 0 0 {name=l402 lab=ndiv0}
C {lab_pin.sym} 7360 350 0 0 {name=l403 lab=x3}
C {lab_pin.sym} 7360 320 0 0 {name=l404 lab=vdd}
T {nfin=1   static decode} 7370 354 0 0 0.2 0.2 {}
C {nfet.sym} 7340 480 0 0 {name=N102 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 7360 450 0 0 {name=l405 lab=e5b}
C {lab_pin.sym} 7320 480 0 0 {name=l406 lab=ndiv2}
C {lab_pin.sym} 7360 510 0 0 {name=l407 lab=vss}
C {lab_pin.sym} 7360 480 0 0 {name=l408 lab=vss}
T {nfin=1   static decode} 7370 514 0 0 0.2 0.2 {}
C {nfet.sym} 7340 640 0 0 {name=N103 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 7360 610 0 0 {name=l409 lab=e5b}
C {lab_pin.sym} 7320 640 0 0 {name=l410 lab=ndiv1}
C {lab_pin.sym} 7360 670 0 0 {name=l411 lab=vss}
C {lab_pin.sym} 7360 640 0 0 {name=l412 lab=vss}
T {nfin=1   static decode} 7370 674 0 0 0.2 0.2 {}
C {nfet.sym} 7340 800 0 0 {name=N104 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 7360 770 0 0 {name=l413 lab=e5b}
C {lab_pin.sym} 7320 800 0 0 {name=l414 lab=ndiv0}
C {lab_pin.sym} 7360 830 0 0 {name=l415 lab=vss}
C {lab_pin.sym} 7360 800 0 0 {name=l416 lab=vss}
T {nfin=1   static decode} 7370 834 0 0 0.2 0.2 {}
C {pfet.sym} 7340 960 0 0 {name=N105 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 7360 930 0 0 {name=l417 lab=e5}
C {lab_pin.sym} 7320 960 0 0 {name=l418 lab=e5b}
C {lab_pin.sym} 7360 990 0 0 {name=l419 lab=vdd}
C {lab_pin.sym} 7360 960 0 0 {name=l420 lab=vdd}
T {nfin=1   static decode} 7370 994 0 0 0.2 0.2 {}
C {nfet.sym} 7340 1120 0 0 {name=N106 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 7360 1090 0 0 {name=l421 lab=e5}
C {lab_pin.sym} 7320 1120 0 0 {name=l422 lab=e5b}
C {lab_pin.sym} 7360 1150 0 0 {name=l423 lab=vss}
C {lab_pin.sym} 7360 1120 0 0 {name=l424 lab=vss}
T {nfin=1   static decode} 7370 1154 0 0 0.2 0.2 {}
C {pfet.sym} 7680 0 0 0 {name=N107 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 7700 -30 0 0 {name=l425 lab=x4}
C {lab_pin.sym} 7660 0 0 0 {name=l426 lab=ndiv1}
C {lab_pin.sym} 7700 30 0 0 {name=l427 lab=vdd}
C {lab_pin.sym} 7700 0 0 0 {name=l428 lab=vdd}
T {nfin=1   static decode} 7710 34 0 0 0.2 0.2 {}
C {pfet.sym} 7680 160 0 0 {name=N108 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 7700 130 0 0 {name=l429 lab=x4}
C {lab_pin.sym} 7660 160 0 0 {name=l430 lab=ndiv0}
C {lab_pin.sym} 7700 190 0 0 {name=l431 lab=vdd}
C {lab_pin.sym} 7700 160 0 0 {name=l432 lab=vdd}
T {nfin=1   static decode} 7710 194 0 0 0.2 0.2 {}
C {pfet.sym} 7680 320 0 0 {name=N109 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 7700 290 0 0 {name=l433 lab=e6b}
C {lab_pin.sym} 7660 320 0 0 {name=l434 lab=ndiv2}
C {lab_pin.sym} 7700 350 0 0 {name=l435 lab=x4}
C {lab_pin.sym} 7700 320 0 0 {name=l436 lab=vdd}
T {nfin=1   static decode} 7710 354 0 0 0.2 0.2 {}
C {nfet.sym} 7680 480 0 0 {name=N110 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 7700 450 0 0 {name=l437 lab=e6b}
C {lab_pin.sym} 7660 480 0 0 {name=l438 lab=ndiv1}
C {lab_pin.sym} 7700 510 0 0 {name=l439 lab=x5}
C {lab_pin.sym} 7700 480 0 0 {name=l440 lab=vss}
T {nfin=1   static decode} 7710 514 0 0 0.2 0.2 {}
C {nfet.sym} 7680 640 0 0 {name=N111 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 7700 610 0 0 {name=l441 lab=x5}
C {lab_pin.sym} 7660 640 0 0 {name=l442 lab=ndiv0}
C {lab_pin.sym} 7700 670 0 0 {name=l443 lab=vss}
C {lab_pin.sym} 7700 640 0 0 {name=l444 lab=vss}
T {nfin=1   static decode} 7710 674 0 0 0.2 0.2 {}
C {nfet.sym} 7680 800 0 0 {name=N112 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 7700 770 0 0 {name=l445 lab=e6b}
C {lab_pin.sym} 7660 800 0 0 {name=l446 lab=ndiv2}
C {lab_pin.sym} 7700 830 0 0 {name=l447 lab=vss}
C {lab_pin.sym} 7700 800 0 0 {name=l448 lab=vss}
T {nfin=1   static decode} 7710 834 0 0 0.2 0.2 {}
C {pfet.sym} 7680 960 0 0 {name=N113 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 7700 930 0 0 {name=l449 lab=e6}
C {lab_pin.sym} 7660 960 0 0 {name=l450 lab=e6b}
C {lab_pin.sym} 7700 990 0 0 {name=l451 lab=vdd}
C {lab_pin.sym} 7700 960 0 0 {name=l452 lab=vdd}
T {nfin=1   static decode} 7710 994 0 0 0.2 0.2 {}
C {nfet.sym} 7680 1120 0 0 {name=N114 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 7700 1090 0 0 {name=l453 lab=e6}
C {lab_pin.sym} 7660 1120 0 0 {name=l454 lab=e6b}
C {lab_pin.sym} 7700 1150 0 0 {name=l455 lab=vss}
C {lab_pin.sym} 7700 1120 0 0 {name=l456 lab=vss}
T {nfin=1   static decode} 7710 1154 0 0 0.2 0.2 {}
T {feedback: d1 = not (q4 + q2 e2 + q3 e3 + q5 e5 + q6 e6)} 7980 -90 0 0 0.3 0.3 {}
C {pfet.sym} 8020 0 0 0 {name=N115 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 8040 -30 0 0 {name=l457 lab=xfa}
C {lab_pin.sym} 8000 0 0 0 {name=l458 lab=q2}
C {lab_pin.sym} 8040 30 0 0 {name=l459 lab=vdd}
C {lab_pin.sym} 8040 0 0 0 {name=l460 lab=vdd}
T {nfin=1   feedback AOI22} 8050 34 0 0 0.2 0.2 {}
C {pfet.sym} 8020 160 0 0 {name=N116 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 8040 130 0 0 {name=l461 lab=xfa}
C {lab_pin.sym} 8000 160 0 0 {name=l462 lab=e2}
C {lab_pin.sym} 8040 190 0 0 {name=l463 lab=vdd}
C {lab_pin.sym} 8040 160 0 0 {name=l464 lab=vdd}
T {nfin=1   feedback AOI22} 8050 194 0 0 0.2 0.2 {}
C {pfet.sym} 8020 320 0 0 {name=N117 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 8040 290 0 0 {name=l465 lab=fa}
C {lab_pin.sym} 8000 320 0 0 {name=l466 lab=q3}
C {lab_pin.sym} 8040 350 0 0 {name=l467 lab=xfa}
C {lab_pin.sym} 8040 320 0 0 {name=l468 lab=vdd}
T {nfin=1   feedback AOI22} 8050 354 0 0 0.2 0.2 {}
C {pfet.sym} 8020 480 0 0 {name=N118 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 8040 450 0 0 {name=l469 lab=fa}
C {lab_pin.sym} 8000 480 0 0 {name=l470 lab=e3}
C {lab_pin.sym} 8040 510 0 0 {name=l471 lab=xfa}
C {lab_pin.sym} 8040 480 0 0 {name=l472 lab=vdd}
T {nfin=1   feedback AOI22} 8050 514 0 0 0.2 0.2 {}
C {nfet.sym} 8020 640 0 0 {name=N119 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 8040 610 0 0 {name=l473 lab=fa}
C {lab_pin.sym} 8000 640 0 0 {name=l474 lab=q2}
C {lab_pin.sym} 8040 670 0 0 {name=l475 lab=yfa}
C {lab_pin.sym} 8040 640 0 0 {name=l476 lab=vss}
T {nfin=1   feedback AOI22} 8050 674 0 0 0.2 0.2 {}
C {nfet.sym} 8020 800 0 0 {name=N120 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 8040 770 0 0 {name=l477 lab=yfa}
C {lab_pin.sym} 8000 800 0 0 {name=l478 lab=e2}
C {lab_pin.sym} 8040 830 0 0 {name=l479 lab=vss}
C {lab_pin.sym} 8040 800 0 0 {name=l480 lab=vss}
T {nfin=1   feedback AOI22} 8050 834 0 0 0.2 0.2 {}
C {nfet.sym} 8020 960 0 0 {name=N121 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 8040 930 0 0 {name=l481 lab=fa}
C {lab_pin.sym} 8000 960 0 0 {name=l482 lab=q3}
C {lab_pin.sym} 8040 990 0 0 {name=l483 lab=zfa}
C {lab_pin.sym} 8040 960 0 0 {name=l484 lab=vss}
T {nfin=1   feedback AOI22} 8050 994 0 0 0.2 0.2 {}
C {nfet.sym} 8020 1120 0 0 {name=N122 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 8040 1090 0 0 {name=l485 lab=zfa}
C {lab_pin.sym} 8000 1120 0 0 {name=l486 lab=e3}
C {lab_pin.sym} 8040 1150 0 0 {name=l487 lab=vss}
C {lab_pin.sym} 8040 1120 0 0 {name=l488 lab=vss}
T {nfin=1   feedback AOI22} 8050 1154 0 0 0.2 0.2 {}
C {pfet.sym} 8360 0 0 0 {name=N123 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 8380 -30 0 0 {name=l489 lab=xfb}
C {lab_pin.sym} 8340 0 0 0 {name=l490 lab=q5}
C {lab_pin.sym} 8380 30 0 0 {name=l491 lab=vdd}
C {lab_pin.sym} 8380 0 0 0 {name=l492 lab=vdd}
T {nfin=1   feedback AOI22} 8390 34 0 0 0.2 0.2 {}
C {pfet.sym} 8360 160 0 0 {name=N124 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 8380 130 0 0 {name=l493 lab=xfb}
C {lab_pin.sym} 8340 160 0 0 {name=l494 lab=e5}
C {lab_pin.sym} 8380 190 0 0 {name=l495 lab=vdd}
C {lab_pin.sym} 8380 160 0 0 {name=l496 lab=vdd}
T {nfin=1   feedback AOI22} 8390 194 0 0 0.2 0.2 {}
C {pfet.sym} 8360 320 0 0 {name=N125 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 8380 290 0 0 {name=l497 lab=fb}
C {lab_pin.sym} 8340 320 0 0 {name=l498 lab=q6}
C {lab_pin.sym} 8380 350 0 0 {name=l499 lab=xfb}
C {lab_pin.sym} 8380 320 0 0 {name=l500 lab=vdd}
T {nfin=1   feedback AOI22} 8390 354 0 0 0.2 0.2 {}
C {pfet.sym} 8360 480 0 0 {name=N126 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 8380 450 0 0 {name=l501 lab=fb}
C {lab_pin.sym} 8340 480 0 0 {name=l502 lab=e6}
C {lab_pin.sym} 8380 510 0 0 {name=l503 lab=xfb}
C {lab_pin.sym} 8380 480 0 0 {name=l504 lab=vdd}
T {nfin=1   feedback AOI22} 8390 514 0 0 0.2 0.2 {}
C {nfet.sym} 8360 640 0 0 {name=N127 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 8380 610 0 0 {name=l505 lab=fb}
C {lab_pin.sym} 8340 640 0 0 {name=l506 lab=q5}
C {lab_pin.sym} 8380 670 0 0 {name=l507 lab=yfb}
C {lab_pin.sym} 8380 640 0 0 {name=l508 lab=vss}
T {nfin=1   feedback AOI22} 8390 674 0 0 0.2 0.2 {}
C {nfet.sym} 8360 800 0 0 {name=N128 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 8380 770 0 0 {name=l509 lab=yfb}
C {lab_pin.sym} 8340 800 0 0 {name=l510 lab=e5}
C {lab_pin.sym} 8380 830 0 0 {name=l511 lab=vss}
C {lab_pin.sym} 8380 800 0 0 {name=l512 lab=vss}
T {nfin=1   feedback AOI22} 8390 834 0 0 0.2 0.2 {}
C {nfet.sym} 8360 960 0 0 {name=N129 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 8380 930 0 0 {name=l513 lab=fb}
C {lab_pin.sym} 8340 960 0 0 {name=l514 lab=q6}
C {lab_pin.sym} 8380 990 0 0 {name=l515 lab=zfb}
C {lab_pin.sym} 8380 960 0 0 {name=l516 lab=vss}
T {nfin=1   feedback AOI22} 8390 994 0 0 0.2 0.2 {}
C {nfet.sym} 8360 1120 0 0 {name=N130 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 8380 1090 0 0 {name=l517 lab=zfb}
C {lab_pin.sym} 8340 1120 0 0 {name=l518 lab=e6}
C {lab_pin.sym} 8380 1150 0 0 {name=l519 lab=vss}
C {lab_pin.sym} 8380 1120 0 0 {name=l520 lab=vss}
T {nfin=1   feedback AOI22} 8390 1154 0 0 0.2 0.2 {}
C {pfet.sym} 8700 0 0 0 {name=N131 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 8720 -30 0 0 {name=l521 lab=fc}
C {lab_pin.sym} 8680 0 0 0 {name=l522 lab=q4}
C {lab_pin.sym} 8720 30 0 0 {name=l523 lab=vdd}
C {lab_pin.sym} 8720 0 0 0 {name=l524 lab=vdd}
T {nfin=1   feedback} 8730 34 0 0 0.2 0.2 {}
C {nfet.sym} 8700 160 0 0 {name=N132 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 8720 130 0 0 {name=l525 lab=fc}
C {lab_pin.sym} 8680 160 0 0 {name=l526 lab=q4}
C {lab_pin.sym} 8720 190 0 0 {name=l527 lab=vss}
C {lab_pin.sym} 8720 160 0 0 {name=l528 lab=vss}
T {nfin=1   feedback} 8730 194 0 0 0.2 0.2 {}
C {pfet.sym} 9040 0 0 0 {name=N133 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 9060 -30 0 0 {name=l529 lab=d1b}
C {lab_pin.sym} 9020 0 0 0 {name=l530 lab=fa}
C {lab_pin.sym} 9060 30 0 0 {name=l531 lab=vdd}
C {lab_pin.sym} 9060 0 0 0 {name=l532 lab=vdd}
T {nfin=1   feedback NAND3} 9070 34 0 0 0.2 0.2 {}
C {pfet.sym} 9040 160 0 0 {name=N134 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 9060 130 0 0 {name=l533 lab=d1b}
C {lab_pin.sym} 9020 160 0 0 {name=l534 lab=fb}
C {lab_pin.sym} 9060 190 0 0 {name=l535 lab=vdd}
C {lab_pin.sym} 9060 160 0 0 {name=l536 lab=vdd}
T {nfin=1   feedback NAND3} 9070 194 0 0 0.2 0.2 {}
C {pfet.sym} 9040 320 0 0 {name=N135 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 9060 290 0 0 {name=l537 lab=d1b}
C {lab_pin.sym} 9020 320 0 0 {name=l538 lab=fc}
C {lab_pin.sym} 9060 350 0 0 {name=l539 lab=vdd}
C {lab_pin.sym} 9060 320 0 0 {name=l540 lab=vdd}
T {nfin=1   feedback NAND3} 9070 354 0 0 0.2 0.2 {}
C {nfet.sym} 9040 480 0 0 {name=N136 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 9060 450 0 0 {name=l541 lab=d1b}
C {lab_pin.sym} 9020 480 0 0 {name=l542 lab=fa}
C {lab_pin.sym} 9060 510 0 0 {name=l543 lab=y1}
C {lab_pin.sym} 9060 480 0 0 {name=l544 lab=vss}
T {nfin=2   feedback NAND3} 9070 514 0 0 0.2 0.2 {}
C {nfet.sym} 9040 640 0 0 {name=N137 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 9060 610 0 0 {name=l545 lab=y1}
C {lab_pin.sym} 9020 640 0 0 {name=l546 lab=fb}
C {lab_pin.sym} 9060 670 0 0 {name=l547 lab=y2}
C {lab_pin.sym} 9060 640 0 0 {name=l548 lab=vss}
T {nfin=2   feedback NAND3} 9070 674 0 0 0.2 0.2 {}
C {nfet.sym} 9040 800 0 0 {name=N138 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 9060 770 0 0 {name=l549 lab=y2}
C {lab_pin.sym} 9020 800 0 0 {name=l550 lab=fc}
C {lab_pin.sym} 9060 830 0 0 {name=l551 lab=vss}
C {lab_pin.sym} 9060 800 0 0 {name=l552 lab=vss}
T {nfin=2   feedback NAND3} 9070 834 0 0 0.2 0.2 {}
C {pfet.sym} 9040 960 0 0 {name=N139 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 9060 930 0 0 {name=l553 lab=d1}
C {lab_pin.sym} 9020 960 0 0 {name=l554 lab=d1b}
C {lab_pin.sym} 9060 990 0 0 {name=l555 lab=vdd}
C {lab_pin.sym} 9060 960 0 0 {name=l556 lab=vdd}
T {nfin=1   feedback NAND3} 9070 994 0 0 0.2 0.2 {}
C {nfet.sym} 9040 1120 0 0 {name=N140 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 9060 1090 0 0 {name=l557 lab=d1}
C {lab_pin.sym} 9020 1120 0 0 {name=l558 lab=d1b}
C {lab_pin.sym} 9060 1150 0 0 {name=l559 lab=vss}
C {lab_pin.sym} 9060 1120 0 0 {name=l560 lab=vss}
T {nfin=1   feedback NAND3} 9070 1154 0 0 0.2 0.2 {}
