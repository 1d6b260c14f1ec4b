v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=en}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=settle}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=icp}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=iped}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=irep}
C {iopin.sym} -200 -250 0 0 {name=p6 lab=vmid}
C {iopin.sym} -200 -220 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 -190 0 0 {name=p8 lab=vss}
T {enable and settle logic} 0 -90 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=Nen1 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {nfin=2 l=20n   inverter for enb} 60 40 0 0 0.2 0.2 {}
C {nfet.sym} 420 0 0 0 {name=Nen2 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=vss}
T {nfin=2 l=20n   inverter for enb} 480 40 0 0 0.2 0.2 {}
C {pfet.sym} 840 0 0 0 {name=Nby1 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=nor1}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=settle}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vdd}
T {nfin=2 l=20n   NOR, bypass on while settle = 1 or en = 0} 900 40 0 0 0.2 0.2 {}
C {pfet.sym} 1260 0 0 0 {name=Nby2 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=bypb}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=nor1}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=vdd}
T {nfin=2 l=20n   series pair of the NOR} 1320 40 0 0 0.2 0.2 {}
C {nfet.sym} 1680 0 0 0 {name=Nby3 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 lab=bypb}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=settle}
C {lab_pin.sym} 1700 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=vss}
T {nfin=1 l=20n   NOR pull-down} 1740 40 0 0 0.2 0.2 {}
C {nfet.sym} 2100 0 0 0 {name=Nby4 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 lab=bypb}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 2120 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l24 lab=vss}
T {nfin=1 l=20n   NOR pull-down} 2160 40 0 0 0.2 0.2 {}
C {pfet.sym} 0 220 0 0 {name=Nby5 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=byp}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=bypb}
C {lab_pin.sym} 20 250 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=vdd}
T {nfin=2 l=20n   inverter for byp} 60 260 0 0 0.2 0.2 {}
C {nfet.sym} 420 220 0 0 {name=Nby6 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 440 190 0 0 {name=l29 lab=byp}
C {lab_pin.sym} 400 220 0 0 {name=l30 lab=bypb}
C {lab_pin.sym} 440 250 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 440 220 0 0 {name=l32 lab=vss}
T {nfin=2 l=20n   inverter for byp} 480 260 0 0 0.2 0.2 {}
T {reference voltage vr = vdd/2} 0 350 0 0 0.3 0.3 {}
C {pfet.sym} 0 440 0 0 {name=Nrd1 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 20 410 0 0 {name=l33 lab=vrt}
C {lab_pin.sym} -20 440 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 20 470 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l36 lab=vdd}
T {nfin=8 l=20n   enable switch, 1 kohm against 400 kohm} 60 480 0 0 0.2 0.2 {}
C {res.sym} 420 440 0 0 {name=Rrd1 value="'200k*res_scale'" m=1}
C {lab_pin.sym} 420 410 0 0 {name=l37 lab=vrt}
C {lab_pin.sym} 420 470 0 0 {name=l38 lab=vr}
T {200k   1.75 uA divider, ratio sets vr} 480 480 0 0 0.2 0.2 {}
C {res.sym} 840 440 0 0 {name=Rrd2 value="'200k*res_scale'" m=1}
C {lab_pin.sym} 840 410 0 0 {name=l39 lab=vr}
C {lab_pin.sym} 840 470 0 0 {name=l40 lab=vrb}
T {200k   matched to Rrd1} 900 480 0 0 0.2 0.2 {}
C {nfet.sym} 1260 440 0 0 {name=Nrd2 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1280 410 0 0 {name=l41 lab=vrb}
C {lab_pin.sym} 1240 440 0 0 {name=l42 lab=en}
C {lab_pin.sym} 1280 470 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1280 440 0 0 {name=l44 lab=vss}
T {nfin=8 l=20n   enable switch, 0.6 kohm} 1320 480 0 0 0.2 0.2 {}
C {capa.sym} 1680 440 0 0 {name=Crd value="'0.05p*cap_scale'" m=1}
C {lab_pin.sym} 1680 410 0 0 {name=l45 lab=vr}
C {lab_pin.sym} 1680 470 0 0 {name=l46 lab=vss}
T {0.05p   5 ns, keeps the start fast} 1740 480 0 0 0.2 0.2 {}
T {error amplifier} 0 570 0 0 0.3 0.3 {}
C {nfet.sym} 0 660 0 0 {name=Nap1 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 20 630 0 0 {name=l47 lab=oa}
C {lab_pin.sym} -20 660 0 0 {name=l48 lab=x}
C {lab_pin.sym} 20 690 0 0 {name=l49 lab=tail}
C {lab_pin.sym} 20 660 0 0 {name=l50 lab=vss}
T {nfin=2 l=40n   input, one of 8 for offset averaging} 60 700 0 0 0.2 0.2 {}
C {nfet.sym} 420 660 0 0 {name=Nap2 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 440 630 0 0 {name=l51 lab=oa}
C {lab_pin.sym} 400 660 0 0 {name=l52 lab=x}
C {lab_pin.sym} 440 690 0 0 {name=l53 lab=tail}
C {lab_pin.sym} 440 660 0 0 {name=l54 lab=vss}
T {nfin=2 l=40n   input, one of 8 for offset averaging} 480 700 0 0 0.2 0.2 {}
C {nfet.sym} 840 660 0 0 {name=Nap3 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 860 630 0 0 {name=l55 lab=oa}
C {lab_pin.sym} 820 660 0 0 {name=l56 lab=x}
C {lab_pin.sym} 860 690 0 0 {name=l57 lab=tail}
C {lab_pin.sym} 860 660 0 0 {name=l58 lab=vss}
T {nfin=2 l=40n   input, one of 8 for offset averaging} 900 700 0 0 0.2 0.2 {}
C {nfet.sym} 1260 660 0 0 {name=Nap4 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 1280 630 0 0 {name=l59 lab=oa}
C {lab_pin.sym} 1240 660 0 0 {name=l60 lab=x}
C {lab_pin.sym} 1280 690 0 0 {name=l61 lab=tail}
C {lab_pin.sym} 1280 660 0 0 {name=l62 lab=vss}
T {nfin=2 l=40n   input, one of 8 for offset averaging} 1320 700 0 0 0.2 0.2 {}
C {nfet.sym} 1680 660 0 0 {name=Nap5 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 1700 630 0 0 {name=l63 lab=oa}
C {lab_pin.sym} 1660 660 0 0 {name=l64 lab=x}
C {lab_pin.sym} 1700 690 0 0 {name=l65 lab=tail}
C {lab_pin.sym} 1700 660 0 0 {name=l66 lab=vss}
T {nfin=2 l=40n   input, one of 8 for offset averaging} 1740 700 0 0 0.2 0.2 {}
C {nfet.sym} 2100 660 0 0 {name=Nap6 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 2120 630 0 0 {name=l67 lab=oa}
C {lab_pin.sym} 2080 660 0 0 {name=l68 lab=x}
C {lab_pin.sym} 2120 690 0 0 {name=l69 lab=tail}
C {lab_pin.sym} 2120 660 0 0 {name=l70 lab=vss}
T {nfin=2 l=40n   input, one of 8 for offset averaging} 2160 700 0 0 0.2 0.2 {}
C {nfet.sym} 0 880 0 0 {name=Nap7 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 20 850 0 0 {name=l71 lab=oa}
C {lab_pin.sym} -20 880 0 0 {name=l72 lab=x}
C {lab_pin.sym} 20 910 0 0 {name=l73 lab=tail}
C {lab_pin.sym} 20 880 0 0 {name=l74 lab=vss}
T {nfin=2 l=40n   input, one of 8 for offset averaging} 60 920 0 0 0.2 0.2 {}
C {nfet.sym} 420 880 0 0 {name=Nap8 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 440 850 0 0 {name=l75 lab=oa}
C {lab_pin.sym} 400 880 0 0 {name=l76 lab=x}
C {lab_pin.sym} 440 910 0 0 {name=l77 lab=tail}
C {lab_pin.sym} 440 880 0 0 {name=l78 lab=vss}
T {nfin=2 l=40n   input, one of 8 for offset averaging} 480 920 0 0 0.2 0.2 {}
C {nfet.sym} 840 880 0 0 {name=Nam1 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 860 850 0 0 {name=l79 lab=vg}
C {lab_pin.sym} 820 880 0 0 {name=l80 lab=vr}
C {lab_pin.sym} 860 910 0 0 {name=l81 lab=tail}
C {lab_pin.sym} 860 880 0 0 {name=l82 lab=vss}
T {nfin=2 l=40n   input, one of 8 for offset averaging} 900 920 0 0 0.2 0.2 {}
C {nfet.sym} 1260 880 0 0 {name=Nam2 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 1280 850 0 0 {name=l83 lab=vg}
C {lab_pin.sym} 1240 880 0 0 {name=l84 lab=vr}
C {lab_pin.sym} 1280 910 0 0 {name=l85 lab=tail}
C {lab_pin.sym} 1280 880 0 0 {name=l86 lab=vss}
T {nfin=2 l=40n   input, one of 8 for offset averaging} 1320 920 0 0 0.2 0.2 {}
C {nfet.sym} 1680 880 0 0 {name=Nam3 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 1700 850 0 0 {name=l87 lab=vg}
C {lab_pin.sym} 1660 880 0 0 {name=l88 lab=vr}
C {lab_pin.sym} 1700 910 0 0 {name=l89 lab=tail}
C {lab_pin.sym} 1700 880 0 0 {name=l90 lab=vss}
T {nfin=2 l=40n   input, one of 8 for offset averaging} 1740 920 0 0 0.2 0.2 {}
C {nfet.sym} 2100 880 0 0 {name=Nam4 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 2120 850 0 0 {name=l91 lab=vg}
C {lab_pin.sym} 2080 880 0 0 {name=l92 lab=vr}
C {lab_pin.sym} 2120 910 0 0 {name=l93 lab=tail}
C {lab_pin.sym} 2120 880 0 0 {name=l94 lab=vss}
T {nfin=2 l=40n   input, one of 8 for offset averaging} 2160 920 0 0 0.2 0.2 {}
C {nfet.sym} 0 1100 0 0 {name=Nam5 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 20 1070 0 0 {name=l95 lab=vg}
C {lab_pin.sym} -20 1100 0 0 {name=l96 lab=vr}
C {lab_pin.sym} 20 1130 0 0 {name=l97 lab=tail}
C {lab_pin.sym} 20 1100 0 0 {name=l98 lab=vss}
T {nfin=2 l=40n   input, one of 8 for offset averaging} 60 1140 0 0 0.2 0.2 {}
C {nfet.sym} 420 1100 0 0 {name=Nam6 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 440 1070 0 0 {name=l99 lab=vg}
C {lab_pin.sym} 400 1100 0 0 {name=l100 lab=vr}
C {lab_pin.sym} 440 1130 0 0 {name=l101 lab=tail}
C {lab_pin.sym} 440 1100 0 0 {name=l102 lab=vss}
T {nfin=2 l=40n   input, one of 8 for offset averaging} 480 1140 0 0 0.2 0.2 {}
C {nfet.sym} 840 1100 0 0 {name=Nam7 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 860 1070 0 0 {name=l103 lab=vg}
C {lab_pin.sym} 820 1100 0 0 {name=l104 lab=vr}
C {lab_pin.sym} 860 1130 0 0 {name=l105 lab=tail}
C {lab_pin.sym} 860 1100 0 0 {name=l106 lab=vss}
T {nfin=2 l=40n   input, one of 8 for offset averaging} 900 1140 0 0 0.2 0.2 {}
C {nfet.sym} 1260 1100 0 0 {name=Nam8 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 1280 1070 0 0 {name=l107 lab=vg}
C {lab_pin.sym} 1240 1100 0 0 {name=l108 lab=vr}
C {lab_pin.sym} 1280 1130 0 0 {name=l109 lab=tail}
C {lab_pin.sym} 1280 1100 0 0 {name=l110 lab=vss}
T {nfin=2 l=40n   input, one of 8 for offset averaging} 1320 1140 0 0 0.2 0.2 {}
C {pfet.sym} 1680 1100 0 0 {name=Nal1 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1700 1070 0 0 {name=l111 lab=oa}
C {lab_pin.sym} 1660 1100 0 0 {name=l112 lab=oa}
C {lab_pin.sym} 1700 1130 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1700 1100 0 0 {name=l114 lab=vdd}
T {nfin=1 l=40n   mirror load diode, one of 8} 1740 1140 0 0 0.2 0.2 {}
C {pfet.sym} 2100 1100 0 0 {name=Nal2 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 2120 1070 0 0 {name=l115 lab=oa}
C {lab_pin.sym} 2080 1100 0 0 {name=l116 lab=oa}
C {lab_pin.sym} 2120 1130 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 2120 1100 0 0 {name=l118 lab=vdd}
T {nfin=1 l=40n   mirror load diode, one of 8} 2160 1140 0 0 0.2 0.2 {}
C {pfet.sym} 0 1320 0 0 {name=Nal3 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 20 1290 0 0 {name=l119 lab=oa}
C {lab_pin.sym} -20 1320 0 0 {name=l120 lab=oa}
C {lab_pin.sym} 20 1350 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 20 1320 0 0 {name=l122 lab=vdd}
T {nfin=1 l=40n   mirror load diode, one of 8} 60 1360 0 0 0.2 0.2 {}
C {pfet.sym} 420 1320 0 0 {name=Nal4 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 440 1290 0 0 {name=l123 lab=oa}
C {lab_pin.sym} 400 1320 0 0 {name=l124 lab=oa}
C {lab_pin.sym} 440 1350 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 440 1320 0 0 {name=l126 lab=vdd}
T {nfin=1 l=40n   mirror load diode, one of 8} 480 1360 0 0 0.2 0.2 {}
C {pfet.sym} 840 1320 0 0 {name=Nal5 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 860 1290 0 0 {name=l127 lab=oa}
C {lab_pin.sym} 820 1320 0 0 {name=l128 lab=oa}
C {lab_pin.sym} 860 1350 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 860 1320 0 0 {name=l130 lab=vdd}
T {nfin=1 l=40n   mirror load diode, one of 8} 900 1360 0 0 0.2 0.2 {}
C {pfet.sym} 1260 1320 0 0 {name=Nal6 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1280 1290 0 0 {name=l131 lab=oa}
C {lab_pin.sym} 1240 1320 0 0 {name=l132 lab=oa}
C {lab_pin.sym} 1280 1350 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1280 1320 0 0 {name=l134 lab=vdd}
T {nfin=1 l=40n   mirror load diode, one of 8} 1320 1360 0 0 0.2 0.2 {}
C {pfet.sym} 1680 1320 0 0 {name=Nal7 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1700 1290 0 0 {name=l135 lab=oa}
C {lab_pin.sym} 1660 1320 0 0 {name=l136 lab=oa}
C {lab_pin.sym} 1700 1350 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1700 1320 0 0 {name=l138 lab=vdd}
T {nfin=1 l=40n   mirror load diode, one of 8} 1740 1360 0 0 0.2 0.2 {}
C {pfet.sym} 2100 1320 0 0 {name=Nal8 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 2120 1290 0 0 {name=l139 lab=oa}
C {lab_pin.sym} 2080 1320 0 0 {name=l140 lab=oa}
C {lab_pin.sym} 2120 1350 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 2120 1320 0 0 {name=l142 lab=vdd}
T {nfin=1 l=40n   mirror load diode, one of 8} 2160 1360 0 0 0.2 0.2 {}
C {pfet.sym} 0 1540 0 0 {name=Nao1 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 20 1510 0 0 {name=l143 lab=vg}
C {lab_pin.sym} -20 1540 0 0 {name=l144 lab=oa}
C {lab_pin.sym} 20 1570 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 20 1540 0 0 {name=l146 lab=vdd}
T {nfin=1 l=40n   mirror load output, one of 8} 60 1580 0 0 0.2 0.2 {}
C {pfet.sym} 420 1540 0 0 {name=Nao2 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 440 1510 0 0 {name=l147 lab=vg}
C {lab_pin.sym} 400 1540 0 0 {name=l148 lab=oa}
C {lab_pin.sym} 440 1570 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 440 1540 0 0 {name=l150 lab=vdd}
T {nfin=1 l=40n   mirror load output, one of 8} 480 1580 0 0 0.2 0.2 {}
C {pfet.sym} 840 1540 0 0 {name=Nao3 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 860 1510 0 0 {name=l151 lab=vg}
C {lab_pin.sym} 820 1540 0 0 {name=l152 lab=oa}
C {lab_pin.sym} 860 1570 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 860 1540 0 0 {name=l154 lab=vdd}
T {nfin=1 l=40n   mirror load output, one of 8} 900 1580 0 0 0.2 0.2 {}
C {pfet.sym} 1260 1540 0 0 {name=Nao4 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1280 1510 0 0 {name=l155 lab=vg}
C {lab_pin.sym} 1240 1540 0 0 {name=l156 lab=oa}
C {lab_pin.sym} 1280 1570 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 1280 1540 0 0 {name=l158 lab=vdd}
T {nfin=1 l=40n   mirror load output, one of 8} 1320 1580 0 0 0.2 0.2 {}
C {pfet.sym} 1680 1540 0 0 {name=Nao5 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1700 1510 0 0 {name=l159 lab=vg}
C {lab_pin.sym} 1660 1540 0 0 {name=l160 lab=oa}
C {lab_pin.sym} 1700 1570 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1700 1540 0 0 {name=l162 lab=vdd}
T {nfin=1 l=40n   mirror load output, one of 8} 1740 1580 0 0 0.2 0.2 {}
C {pfet.sym} 2100 1540 0 0 {name=Nao6 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 2120 1510 0 0 {name=l163 lab=vg}
C {lab_pin.sym} 2080 1540 0 0 {name=l164 lab=oa}
C {lab_pin.sym} 2120 1570 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 2120 1540 0 0 {name=l166 lab=vdd}
T {nfin=1 l=40n   mirror load output, one of 8} 2160 1580 0 0 0.2 0.2 {}
C {pfet.sym} 0 1760 0 0 {name=Nao7 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 20 1730 0 0 {name=l167 lab=vg}
C {lab_pin.sym} -20 1760 0 0 {name=l168 lab=oa}
C {lab_pin.sym} 20 1790 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 20 1760 0 0 {name=l170 lab=vdd}
T {nfin=1 l=40n   mirror load output, one of 8} 60 1800 0 0 0.2 0.2 {}
C {pfet.sym} 420 1760 0 0 {name=Nao8 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 440 1730 0 0 {name=l171 lab=vg}
C {lab_pin.sym} 400 1760 0 0 {name=l172 lab=oa}
C {lab_pin.sym} 440 1790 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 440 1760 0 0 {name=l174 lab=vdd}
T {nfin=1 l=40n   mirror load output, one of 8} 480 1800 0 0 0.2 0.2 {}
C {nfet.sym} 840 1760 0 0 {name=Nat1 model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 860 1730 0 0 {name=l175 lab=tail}
C {lab_pin.sym} 820 1760 0 0 {name=l176 lab=vtn}
C {lab_pin.sym} 860 1790 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 860 1760 0 0 {name=l178 lab=vss}
T {nfin=4 l=40n   10 uA tail, slews vg at 14 V/us} 900 1800 0 0 0.2 0.2 {}
C {nfet.sym} 1260 1760 0 0 {name=Nat2 model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1280 1730 0 0 {name=l179 lab=vtn}
C {lab_pin.sym} 1240 1760 0 0 {name=l180 lab=vtn}
C {lab_pin.sym} 1280 1790 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 1280 1760 0 0 {name=l182 lab=vss}
T {nfin=4 l=40n   tail mirror diode} 1320 1800 0 0 0.2 0.2 {}
C {pfet.sym} 1680 1760 0 0 {name=Nat3 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1700 1730 0 0 {name=l183 lab=vtn}
C {lab_pin.sym} 1660 1760 0 0 {name=l184 lab=vg}
C {lab_pin.sym} 1700 1790 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1700 1760 0 0 {name=l186 lab=vdd}
T {nfin=1 l=40n   5 uA copy into the tail diode} 1740 1800 0 0 0.2 0.2 {}
C {pfet.sym} 2100 1760 0 0 {name=Nat5 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 2120 1730 0 0 {name=l187 lab=vtn}
C {lab_pin.sym} 2080 1760 0 0 {name=l188 lab=vg}
C {lab_pin.sym} 2120 1790 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 2120 1760 0 0 {name=l190 lab=vdd}
T {nfin=1 l=40n   5 uA copy into the tail diode} 2160 1800 0 0 0.2 0.2 {}
C {nfet.sym} 0 1980 0 0 {name=Nat4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1950 0 0 {name=l191 lab=vtn}
C {lab_pin.sym} -20 1980 0 0 {name=l192 lab=enb}
C {lab_pin.sym} 20 2010 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 20 1980 0 0 {name=l194 lab=vss}
T {nfin=1 l=20n   tail off while en = 0} 60 2020 0 0 0.2 0.2 {}
T {reference current vr / Rrf} 0 2110 0 0 0.3 0.3 {}
C {pfet.sym} 0 2200 0 0 {name=Nrf1 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 20 2170 0 0 {name=l195 lab=x}
C {lab_pin.sym} -20 2200 0 0 {name=l196 lab=vg}
C {lab_pin.sym} 20 2230 0 0 {name=l197 lab=srf1}
C {lab_pin.sym} 20 2200 0 0 {name=l198 lab=vdd}
T {nfin=1 l=40n   1.25 uA unit, drain at vdd/2 like the loads} 60 2240 0 0 0.2 0.2 {}
C {res.sym} 420 2200 0 0 {name=Rrf1 value="'80k*res_scale'" m=1}
C {lab_pin.sym} 420 2170 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 420 2230 0 0 {name=l200 lab=srf1}
T {80k   0.1 V drop, cuts the Vth mismatch gain by 3} 480 2240 0 0 0.2 0.2 {}
C {pfet.sym} 840 2200 0 0 {name=Nrf2 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 860 2170 0 0 {name=l201 lab=x}
C {lab_pin.sym} 820 2200 0 0 {name=l202 lab=vg}
C {lab_pin.sym} 860 2230 0 0 {name=l203 lab=srf2}
C {lab_pin.sym} 860 2200 0 0 {name=l204 lab=vdd}
T {nfin=1 l=40n   1.25 uA unit, drain at vdd/2 like the loads} 900 2240 0 0 0.2 0.2 {}
C {res.sym} 1260 2200 0 0 {name=Rrf2 value="'80k*res_scale'" m=1}
C {lab_pin.sym} 1260 2170 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 1260 2230 0 0 {name=l206 lab=srf2}
T {80k   0.1 V drop, cuts the Vth mismatch gain by 3} 1320 2240 0 0 0.2 0.2 {}
C {pfet.sym} 1680 2200 0 0 {name=Nrf3 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1700 2170 0 0 {name=l207 lab=x}
C {lab_pin.sym} 1660 2200 0 0 {name=l208 lab=vg}
C {lab_pin.sym} 1700 2230 0 0 {name=l209 lab=srf3}
C {lab_pin.sym} 1700 2200 0 0 {name=l210 lab=vdd}
T {nfin=1 l=40n   1.25 uA unit, drain at vdd/2 like the loads} 1740 2240 0 0 0.2 0.2 {}
C {res.sym} 2100 2200 0 0 {name=Rrf3 value="'80k*res_scale'" m=1}
C {lab_pin.sym} 2100 2170 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 2100 2230 0 0 {name=l212 lab=srf3}
T {80k   0.1 V drop, cuts the Vth mismatch gain by 3} 2160 2240 0 0 0.2 0.2 {}
C {pfet.sym} 0 2420 0 0 {name=Nrf4 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 20 2390 0 0 {name=l213 lab=x}
C {lab_pin.sym} -20 2420 0 0 {name=l214 lab=vg}
C {lab_pin.sym} 20 2450 0 0 {name=l215 lab=srf4}
C {lab_pin.sym} 20 2420 0 0 {name=l216 lab=vdd}
T {nfin=1 l=40n   1.25 uA unit, drain at vdd/2 like the loads} 60 2460 0 0 0.2 0.2 {}
C {res.sym} 420 2420 0 0 {name=Rrf4 value="'80k*res_scale'" m=1}
C {lab_pin.sym} 420 2390 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 420 2450 0 0 {name=l218 lab=srf4}
T {80k   0.1 V drop, cuts the Vth mismatch gain by 3} 480 2460 0 0 0.2 0.2 {}
C {pfet.sym} 840 2420 0 0 {name=Nrf5 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 860 2390 0 0 {name=l219 lab=x}
C {lab_pin.sym} 820 2420 0 0 {name=l220 lab=vg}
C {lab_pin.sym} 860 2450 0 0 {name=l221 lab=srf5}
C {lab_pin.sym} 860 2420 0 0 {name=l222 lab=vdd}
T {nfin=1 l=40n   1.25 uA unit, drain at vdd/2 like the loads} 900 2460 0 0 0.2 0.2 {}
C {res.sym} 1260 2420 0 0 {name=Rrf5 value="'80k*res_scale'" m=1}
C {lab_pin.sym} 1260 2390 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 1260 2450 0 0 {name=l224 lab=srf5}
T {80k   0.1 V drop, cuts the Vth mismatch gain by 3} 1320 2460 0 0 0.2 0.2 {}
C {pfet.sym} 1680 2420 0 0 {name=Nrf6 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1700 2390 0 0 {name=l225 lab=x}
C {lab_pin.sym} 1660 2420 0 0 {name=l226 lab=vg}
C {lab_pin.sym} 1700 2450 0 0 {name=l227 lab=srf6}
C {lab_pin.sym} 1700 2420 0 0 {name=l228 lab=vdd}
T {nfin=1 l=40n   1.25 uA unit, drain at vdd/2 like the loads} 1740 2460 0 0 0.2 0.2 {}
C {res.sym} 2100 2420 0 0 {name=Rrf6 value="'80k*res_scale'" m=1}
C {lab_pin.sym} 2100 2390 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 2100 2450 0 0 {name=l230 lab=srf6}
T {80k   0.1 V drop, cuts the Vth mismatch gain by 3} 2160 2460 0 0 0.2 0.2 {}
C {pfet.sym} 0 2640 0 0 {name=Nrf7 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 20 2610 0 0 {name=l231 lab=x}
C {lab_pin.sym} -20 2640 0 0 {name=l232 lab=vg}
C {lab_pin.sym} 20 2670 0 0 {name=l233 lab=srf7}
C {lab_pin.sym} 20 2640 0 0 {name=l234 lab=vdd}
T {nfin=1 l=40n   1.25 uA unit, drain at vdd/2 like the loads} 60 2680 0 0 0.2 0.2 {}
C {res.sym} 420 2640 0 0 {name=Rrf7 value="'80k*res_scale'" m=1}
C {lab_pin.sym} 420 2610 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 420 2670 0 0 {name=l236 lab=srf7}
T {80k   0.1 V drop, cuts the Vth mismatch gain by 3} 480 2680 0 0 0.2 0.2 {}
C {pfet.sym} 840 2640 0 0 {name=Nrf8 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 860 2610 0 0 {name=l237 lab=x}
C {lab_pin.sym} 820 2640 0 0 {name=l238 lab=vg}
C {lab_pin.sym} 860 2670 0 0 {name=l239 lab=srf8}
C {lab_pin.sym} 860 2640 0 0 {name=l240 lab=vdd}
T {nfin=1 l=40n   1.25 uA unit, drain at vdd/2 like the loads} 900 2680 0 0 0.2 0.2 {}
C {res.sym} 1260 2640 0 0 {name=Rrf8 value="'80k*res_scale'" m=1}
C {lab_pin.sym} 1260 2610 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 1260 2670 0 0 {name=l242 lab=srf8}
T {80k   0.1 V drop, cuts the Vth mismatch gain by 3} 1320 2680 0 0 0.2 0.2 {}
C {res.sym} 1680 2640 0 0 {name=Rrf value="'34.4k*res_scale'" m=1}
C {lab_pin.sym} 1680 2610 0 0 {name=l243 lab=x}
C {lab_pin.sym} 1680 2670 0 0 {name=l244 lab=vss}
T {34.4k   10 uA at vdd/2, same kind as the filter R} 1740 2680 0 0 0.2 0.2 {}
C {capa.sym} 2100 2640 0 0 {name=Ccp value="'0.2p*cap_scale'" m=1}
C {lab_pin.sym} 2100 2610 0 0 {name=l245 lab=vg}
C {lab_pin.sym} 2100 2670 0 0 {name=l246 lab=vdd}
T {0.2p   dominant pole of the loop} 2160 2680 0 0 0.2 0.2 {}
C {pfet.sym} 0 2860 0 0 {name=Nvg model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2830 0 0 {name=l247 lab=vg}
C {lab_pin.sym} -20 2860 0 0 {name=l248 lab=en}
C {lab_pin.sym} 20 2890 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 20 2860 0 0 {name=l250 lab=vdd}
T {nfin=2 l=20n   mirror off while en = 0, lvt for low leakage} 60 2900 0 0 0.2 0.2 {}
T {start-up} 0 2990 0 0 0.3 0.3 {}
C {pfet.sym} 0 3080 0 0 {name=Nsu1 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 20 3050 0 0 {name=l251 lab=st}
C {lab_pin.sym} -20 3080 0 0 {name=l252 lab=vg}
C {lab_pin.sym} 20 3110 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 20 3080 0 0 {name=l254 lab=vdd}
T {nfin=1 l=40n   copy senses the reference current} 60 3120 0 0 0.2 0.2 {}
C {res.sym} 420 3080 0 0 {name=Rsu value="'200k*res_scale'" m=1}
C {lab_pin.sym} 420 3050 0 0 {name=l255 lab=st}
C {lab_pin.sym} 420 3110 0 0 {name=l256 lab=sk}
T {200k   kick released at 45 % of the unit current} 480 3120 0 0 0.2 0.2 {}
C {nfet.sym} 840 3080 0 0 {name=Nsu2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 860 3050 0 0 {name=l257 lab=sk}
C {lab_pin.sym} 820 3080 0 0 {name=l258 lab=en}
C {lab_pin.sym} 860 3110 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 860 3080 0 0 {name=l260 lab=vss}
T {nfin=1 l=20n   no sink current while en = 0} 900 3120 0 0 0.2 0.2 {}
C {pfet.sym} 1260 3080 0 0 {name=Nsu3 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1280 3050 0 0 {name=l261 lab=st}
C {lab_pin.sym} 1240 3080 0 0 {name=l262 lab=en}
C {lab_pin.sym} 1280 3110 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 1280 3080 0 0 {name=l264 lab=vdd}
T {nfin=1 l=20n   start-up held off while en = 0} 1320 3120 0 0 0.2 0.2 {}
C {pfet.sym} 1680 3080 0 0 {name=Nsu4 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1700 3050 0 0 {name=l265 lab=vtn}
C {lab_pin.sym} 1660 3080 0 0 {name=l266 lab=st}
C {lab_pin.sym} 1700 3110 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 1700 3080 0 0 {name=l268 lab=vdd}
T {nfin=1 l=40n   kick into the tail while st is low} 1740 3120 0 0 0.2 0.2 {}
T {pedestal filter} 0 3210 0 0 0.3 0.3 {}
C {res.sym} 0 3300 0 0 {name=Rpf value="'5meg*res_scale'" m=1}
C {lab_pin.sym} 0 3270 0 0 {name=l269 lab=vg}
C {lab_pin.sym} 0 3330 0 0 {name=l270 lab=vgf}
T {5meg   2.5 us with Cpf, 1.6 us at ff} 60 3340 0 0 0.2 0.2 {}
C {capa.sym} 420 3300 0 0 {name=Cpf value="'0.5p*cap_scale'" m=1}
C {lab_pin.sym} 420 3270 0 0 {name=l271 lab=vgf}
C {lab_pin.sym} 420 3330 0 0 {name=l272 lab=vdd}
T {0.5p   small so that the bypassed filter settles fast} 480 3340 0 0 0.2 0.2 {}
C {nfet.sym} 840 3300 0 0 {name=Npf1 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 860 3270 0 0 {name=l273 lab=vgf}
C {lab_pin.sym} 820 3300 0 0 {name=l274 lab=byp}
C {lab_pin.sym} 860 3330 0 0 {name=l275 lab=vg}
C {lab_pin.sym} 860 3300 0 0 {name=l276 lab=vss}
T {nfin=4 l=20n   bypass, 1.5 ns on Cpf} 900 3340 0 0 0.2 0.2 {}
C {pfet.sym} 1260 3300 0 0 {name=Npf2 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1280 3270 0 0 {name=l277 lab=vgf}
C {lab_pin.sym} 1240 3300 0 0 {name=l278 lab=bypb}
C {lab_pin.sym} 1280 3330 0 0 {name=l279 lab=vg}
C {lab_pin.sym} 1280 3300 0 0 {name=l280 lab=vdd}
T {nfin=4 l=20n   PMOS half of the bypass} 1320 3340 0 0 0.2 0.2 {}
T {outputs} 0 3430 0 0 0.3 0.3 {}
C {pfet.sym} 0 3520 0 0 {name=Nic1 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 20 3490 0 0 {name=l281 lab=icp}
C {lab_pin.sym} -20 3520 0 0 {name=l282 lab=vg}
C {lab_pin.sym} 20 3550 0 0 {name=l283 lab=sic1}
C {lab_pin.sym} 20 3520 0 0 {name=l284 lab=vdd}
T {nfin=1 l=40n   1.25 uA unit, one of 8 for icp} 60 3560 0 0 0.2 0.2 {}
C {res.sym} 420 3520 0 0 {name=Ric1 value="'80k*res_scale'" m=1}
C {lab_pin.sym} 420 3490 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 420 3550 0 0 {name=l286 lab=sic1}
T {80k   0.1 V drop, cuts the Vth mismatch gain by 3} 480 3560 0 0 0.2 0.2 {}
C {pfet.sym} 840 3520 0 0 {name=Nic2 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 860 3490 0 0 {name=l287 lab=icp}
C {lab_pin.sym} 820 3520 0 0 {name=l288 lab=vg}
C {lab_pin.sym} 860 3550 0 0 {name=l289 lab=sic2}
C {lab_pin.sym} 860 3520 0 0 {name=l290 lab=vdd}
T {nfin=1 l=40n   1.25 uA unit, one of 8 for icp} 900 3560 0 0 0.2 0.2 {}
C {res.sym} 1260 3520 0 0 {name=Ric2 value="'80k*res_scale'" m=1}
C {lab_pin.sym} 1260 3490 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 1260 3550 0 0 {name=l292 lab=sic2}
T {80k   0.1 V drop, cuts the Vth mismatch gain by 3} 1320 3560 0 0 0.2 0.2 {}
C {pfet.sym} 1680 3520 0 0 {name=Nic3 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1700 3490 0 0 {name=l293 lab=icp}
C {lab_pin.sym} 1660 3520 0 0 {name=l294 lab=vg}
C {lab_pin.sym} 1700 3550 0 0 {name=l295 lab=sic3}
C {lab_pin.sym} 1700 3520 0 0 {name=l296 lab=vdd}
T {nfin=1 l=40n   1.25 uA unit, one of 8 for icp} 1740 3560 0 0 0.2 0.2 {}
C {res.sym} 2100 3520 0 0 {name=Ric3 value="'80k*res_scale'" m=1}
C {lab_pin.sym} 2100 3490 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 2100 3550 0 0 {name=l298 lab=sic3}
T {80k   0.1 V drop, cuts the Vth mismatch gain by 3} 2160 3560 0 0 0.2 0.2 {}
C {pfet.sym} 0 3740 0 0 {name=Nic4 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 20 3710 0 0 {name=l299 lab=icp}
C {lab_pin.sym} -20 3740 0 0 {name=l300 lab=vg}
C {lab_pin.sym} 20 3770 0 0 {name=l301 lab=sic4}
C {lab_pin.sym} 20 3740 0 0 {name=l302 lab=vdd}
T {nfin=1 l=40n   1.25 uA unit, one of 8 for icp} 60 3780 0 0 0.2 0.2 {}
C {res.sym} 420 3740 0 0 {name=Ric4 value="'80k*res_scale'" m=1}
C {lab_pin.sym} 420 3710 0 0 {name=l303 lab=vdd}
C {lab_pin.sym} 420 3770 0 0 {name=l304 lab=sic4}
T {80k   0.1 V drop, cuts the Vth mismatch gain by 3} 480 3780 0 0 0.2 0.2 {}
C {pfet.sym} 840 3740 0 0 {name=Nic5 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 860 3710 0 0 {name=l305 lab=icp}
C {lab_pin.sym} 820 3740 0 0 {name=l306 lab=vg}
C {lab_pin.sym} 860 3770 0 0 {name=l307 lab=sic5}
C {lab_pin.sym} 860 3740 0 0 {name=l308 lab=vdd}
T {nfin=1 l=40n   1.25 uA unit, one of 8 for icp} 900 3780 0 0 0.2 0.2 {}
C {res.sym} 1260 3740 0 0 {name=Ric5 value="'80k*res_scale'" m=1}
C {lab_pin.sym} 1260 3710 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} 1260 3770 0 0 {name=l310 lab=sic5}
T {80k   0.1 V drop, cuts the Vth mismatch gain by 3} 1320 3780 0 0 0.2 0.2 {}
C {pfet.sym} 1680 3740 0 0 {name=Nic6 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1700 3710 0 0 {name=l311 lab=icp}
C {lab_pin.sym} 1660 3740 0 0 {name=l312 lab=vg}
C {lab_pin.sym} 1700 3770 0 0 {name=l313 lab=sic6}
C {lab_pin.sym} 1700 3740 0 0 {name=l314 lab=vdd}
T {nfin=1 l=40n   1.25 uA unit, one of 8 for icp} 1740 3780 0 0 0.2 0.2 {}
C {res.sym} 2100 3740 0 0 {name=Ric6 value="'80k*res_scale'" m=1}
C {lab_pin.sym} 2100 3710 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 2100 3770 0 0 {name=l316 lab=sic6}
T {80k   0.1 V drop, cuts the Vth mismatch gain by 3} 2160 3780 0 0 0.2 0.2 {}
C {pfet.sym} 0 3960 0 0 {name=Nic7 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 20 3930 0 0 {name=l317 lab=icp}
C {lab_pin.sym} -20 3960 0 0 {name=l318 lab=vg}
C {lab_pin.sym} 20 3990 0 0 {name=l319 lab=sic7}
C {lab_pin.sym} 20 3960 0 0 {name=l320 lab=vdd}
T {nfin=1 l=40n   1.25 uA unit, one of 8 for icp} 60 4000 0 0 0.2 0.2 {}
C {res.sym} 420 3960 0 0 {name=Ric7 value="'80k*res_scale'" m=1}
C {lab_pin.sym} 420 3930 0 0 {name=l321 lab=vdd}
C {lab_pin.sym} 420 3990 0 0 {name=l322 lab=sic7}
T {80k   0.1 V drop, cuts the Vth mismatch gain by 3} 480 4000 0 0 0.2 0.2 {}
C {pfet.sym} 840 3960 0 0 {name=Nic8 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 860 3930 0 0 {name=l323 lab=icp}
C {lab_pin.sym} 820 3960 0 0 {name=l324 lab=vg}
C {lab_pin.sym} 860 3990 0 0 {name=l325 lab=sic8}
C {lab_pin.sym} 860 3960 0 0 {name=l326 lab=vdd}
T {nfin=1 l=40n   1.25 uA unit, one of 8 for icp} 900 4000 0 0 0.2 0.2 {}
C {res.sym} 1260 3960 0 0 {name=Ric8 value="'80k*res_scale'" m=1}
C {lab_pin.sym} 1260 3930 0 0 {name=l327 lab=vdd}
C {lab_pin.sym} 1260 3990 0 0 {name=l328 lab=sic8}
T {80k   0.1 V drop, cuts the Vth mismatch gain by 3} 1320 4000 0 0 0.2 0.2 {}
C {pfet.sym} 1680 3960 0 0 {name=Nir1 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1700 3930 0 0 {name=l329 lab=irep}
C {lab_pin.sym} 1660 3960 0 0 {name=l330 lab=vg}
C {lab_pin.sym} 1700 3990 0 0 {name=l331 lab=sir1}
C {lab_pin.sym} 1700 3960 0 0 {name=l332 lab=vdd}
T {nfin=1 l=40n   1.25 uA unit, one of 8 for irep} 1740 4000 0 0 0.2 0.2 {}
C {res.sym} 2100 3960 0 0 {name=Rir1 value="'80k*res_scale'" m=1}
C {lab_pin.sym} 2100 3930 0 0 {name=l333 lab=vdd}
C {lab_pin.sym} 2100 3990 0 0 {name=l334 lab=sir1}
T {80k   0.1 V drop, cuts the Vth mismatch gain by 3} 2160 4000 0 0 0.2 0.2 {}
C {pfet.sym} 0 4180 0 0 {name=Nir2 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 20 4150 0 0 {name=l335 lab=irep}
C {lab_pin.sym} -20 4180 0 0 {name=l336 lab=vg}
C {lab_pin.sym} 20 4210 0 0 {name=l337 lab=sir2}
C {lab_pin.sym} 20 4180 0 0 {name=l338 lab=vdd}
T {nfin=1 l=40n   1.25 uA unit, one of 8 for irep} 60 4220 0 0 0.2 0.2 {}
C {res.sym} 420 4180 0 0 {name=Rir2 value="'80k*res_scale'" m=1}
C {lab_pin.sym} 420 4150 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 420 4210 0 0 {name=l340 lab=sir2}
T {80k   0.1 V drop, cuts the Vth mismatch gain by 3} 480 4220 0 0 0.2 0.2 {}
C {pfet.sym} 840 4180 0 0 {name=Nir3 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 860 4150 0 0 {name=l341 lab=irep}
C {lab_pin.sym} 820 4180 0 0 {name=l342 lab=vg}
C {lab_pin.sym} 860 4210 0 0 {name=l343 lab=sir3}
C {lab_pin.sym} 860 4180 0 0 {name=l344 lab=vdd}
T {nfin=1 l=40n   1.25 uA unit, one of 8 for irep} 900 4220 0 0 0.2 0.2 {}
C {res.sym} 1260 4180 0 0 {name=Rir3 value="'80k*res_scale'" m=1}
C {lab_pin.sym} 1260 4150 0 0 {name=l345 lab=vdd}
C {lab_pin.sym} 1260 4210 0 0 {name=l346 lab=sir3}
T {80k   0.1 V drop, cuts the Vth mismatch gain by 3} 1320 4220 0 0 0.2 0.2 {}
C {pfet.sym} 1680 4180 0 0 {name=Nir4 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1700 4150 0 0 {name=l347 lab=irep}
C {lab_pin.sym} 1660 4180 0 0 {name=l348 lab=vg}
C {lab_pin.sym} 1700 4210 0 0 {name=l349 lab=sir4}
C {lab_pin.sym} 1700 4180 0 0 {name=l350 lab=vdd}
T {nfin=1 l=40n   1.25 uA unit, one of 8 for irep} 1740 4220 0 0 0.2 0.2 {}
C {res.sym} 2100 4180 0 0 {name=Rir4 value="'80k*res_scale'" m=1}
C {lab_pin.sym} 2100 4150 0 0 {name=l351 lab=vdd}
C {lab_pin.sym} 2100 4210 0 0 {name=l352 lab=sir4}
T {80k   0.1 V drop, cuts the Vth mismatch gain by 3} 2160 4220 0 0 0.2 0.2 {}
C {pfet.sym} 0 4400 0 0 {name=Nir5 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 20 4370 0 0 {name=l353 lab=irep}
C {lab_pin.sym} -20 4400 0 0 {name=l354 lab=vg}
C {lab_pin.sym} 20 4430 0 0 {name=l355 lab=sir5}
C {lab_pin.sym} 20 4400 0 0 {name=l356 lab=vdd}
T {nfin=1 l=40n   1.25 uA unit, one of 8 for irep} 60 4440 0 0 0.2 0.2 {}
C {res.sym} 420 4400 0 0 {name=Rir5 value="'80k*res_scale'" m=1}
C {lab_pin.sym} 420 4370 0 0 {name=l357 lab=vdd}
C {lab_pin.sym} 420 4430 0 0 {name=l358 lab=sir5}
T {80k   0.1 V drop, cuts the Vth mismatch gain by 3} 480 4440 0 0 0.2 0.2 {}
C {pfet.sym} 840 4400 0 0 {name=Nir6 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 860 4370 0 0 {name=l359 lab=irep}
C {lab_pin.sym} 820 4400 0 0 {name=l360 lab=vg}
C {lab_pin.sym} 860 4430 0 0 {name=l361 lab=sir6}
C {lab_pin.sym} 860 4400 0 0 {name=l362 lab=vdd}
T {nfin=1 l=40n   1.25 uA unit, one of 8 for irep} 900 4440 0 0 0.2 0.2 {}
C {res.sym} 1260 4400 0 0 {name=Rir6 value="'80k*res_scale'" m=1}
C {lab_pin.sym} 1260 4370 0 0 {name=l363 lab=vdd}
C {lab_pin.sym} 1260 4430 0 0 {name=l364 lab=sir6}
T {80k   0.1 V drop, cuts the Vth mismatch gain by 3} 1320 4440 0 0 0.2 0.2 {}
C {pfet.sym} 1680 4400 0 0 {name=Nir7 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1700 4370 0 0 {name=l365 lab=irep}
C {lab_pin.sym} 1660 4400 0 0 {name=l366 lab=vg}
C {lab_pin.sym} 1700 4430 0 0 {name=l367 lab=sir7}
C {lab_pin.sym} 1700 4400 0 0 {name=l368 lab=vdd}
T {nfin=1 l=40n   1.25 uA unit, one of 8 for irep} 1740 4440 0 0 0.2 0.2 {}
C {res.sym} 2100 4400 0 0 {name=Rir7 value="'80k*res_scale'" m=1}
C {lab_pin.sym} 2100 4370 0 0 {name=l369 lab=vdd}
C {lab_pin.sym} 2100 4430 0 0 {name=l370 lab=sir7}
T {80k   0.1 V drop, cuts the Vth mismatch gain by 3} 2160 4440 0 0 0.2 0.2 {}
C {pfet.sym} 0 4620 0 0 {name=Nir8 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 20 4590 0 0 {name=l371 lab=irep}
C {lab_pin.sym} -20 4620 0 0 {name=l372 lab=vg}
C {lab_pin.sym} 20 4650 0 0 {name=l373 lab=sir8}
C {lab_pin.sym} 20 4620 0 0 {name=l374 lab=vdd}
T {nfin=1 l=40n   1.25 uA unit, one of 8 for irep} 60 4660 0 0 0.2 0.2 {}
C {res.sym} 420 4620 0 0 {name=Rir8 value="'80k*res_scale'" m=1}
C {lab_pin.sym} 420 4590 0 0 {name=l375 lab=vdd}
C {lab_pin.sym} 420 4650 0 0 {name=l376 lab=sir8}
T {80k   0.1 V drop, cuts the Vth mismatch gain by 3} 480 4660 0 0 0.2 0.2 {}
C {pfet.sym} 840 4620 0 0 {name=Nip1 model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 860 4590 0 0 {name=l377 lab=iped}
C {lab_pin.sym} 820 4620 0 0 {name=l378 lab=vgf}
C {lab_pin.sym} 860 4650 0 0 {name=l379 lab=sip1}
C {lab_pin.sym} 860 4620 0 0 {name=l380 lab=vdd}
T {nfin=8 l=40n   10 uA unit, one of 16 for iped: charges the 5 pF pedestal filter in start-up} 900 4660 0 0 0.2 0.2 {}
C {res.sym} 1260 4620 0 0 {name=Rip1 value="'10k*res_scale'" m=1}
C {lab_pin.sym} 1260 4590 0 0 {name=l381 lab=vdd}
C {lab_pin.sym} 1260 4650 0 0 {name=l382 lab=sip1}
T {10k   0.1 V drop, cuts the Vth mismatch gain by 3} 1320 4660 0 0 0.2 0.2 {}
C {pfet.sym} 1680 4620 0 0 {name=Nip2 model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 1700 4590 0 0 {name=l383 lab=iped}
C {lab_pin.sym} 1660 4620 0 0 {name=l384 lab=vgf}
C {lab_pin.sym} 1700 4650 0 0 {name=l385 lab=sip2}
C {lab_pin.sym} 1700 4620 0 0 {name=l386 lab=vdd}
T {nfin=8 l=40n   10 uA unit, one of 16 for iped: charges the 5 pF pedestal filter in start-up} 1740 4660 0 0 0.2 0.2 {}
C {res.sym} 2100 4620 0 0 {name=Rip2 value="'10k*res_scale'" m=1}
C {lab_pin.sym} 2100 4590 0 0 {name=l387 lab=vdd}
C {lab_pin.sym} 2100 4650 0 0 {name=l388 lab=sip2}
T {10k   0.1 V drop, cuts the Vth mismatch gain by 3} 2160 4660 0 0 0.2 0.2 {}
C {pfet.sym} 0 4840 0 0 {name=Nip3 model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 20 4810 0 0 {name=l389 lab=iped}
C {lab_pin.sym} -20 4840 0 0 {name=l390 lab=vgf}
C {lab_pin.sym} 20 4870 0 0 {name=l391 lab=sip3}
C {lab_pin.sym} 20 4840 0 0 {name=l392 lab=vdd}
T {nfin=8 l=40n   10 uA unit, one of 16 for iped: charges the 5 pF pedestal filter in start-up} 60 4880 0 0 0.2 0.2 {}
C {res.sym} 420 4840 0 0 {name=Rip3 value="'10k*res_scale'" m=1}
C {lab_pin.sym} 420 4810 0 0 {name=l393 lab=vdd}
C {lab_pin.sym} 420 4870 0 0 {name=l394 lab=sip3}
T {10k   0.1 V drop, cuts the Vth mismatch gain by 3} 480 4880 0 0 0.2 0.2 {}
C {pfet.sym} 840 4840 0 0 {name=Nip4 model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 860 4810 0 0 {name=l395 lab=iped}
C {lab_pin.sym} 820 4840 0 0 {name=l396 lab=vgf}
C {lab_pin.sym} 860 4870 0 0 {name=l397 lab=sip4}
C {lab_pin.sym} 860 4840 0 0 {name=l398 lab=vdd}
T {nfin=8 l=40n   10 uA unit, one of 16 for iped: charges the 5 pF pedestal filter in start-up} 900 4880 0 0 0.2 0.2 {}
C {res.sym} 1260 4840 0 0 {name=Rip4 value="'10k*res_scale'" m=1}
C {lab_pin.sym} 1260 4810 0 0 {name=l399 lab=vdd}
C {lab_pin.sym} 1260 4870 0 0 {name=l400 lab=sip4}
T {10k   0.1 V drop, cuts the Vth mismatch gain by 3} 1320 4880 0 0 0.2 0.2 {}
C {pfet.sym} 1680 4840 0 0 {name=Nip5 model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 1700 4810 0 0 {name=l401 lab=iped}
C {lab_pin.sym} 1660 4840 0 0 {name=l402 lab=vgf}
C {lab_pin.sym} 1700 4870 0 0 {name=l403 lab=sip5}
C {lab_pin.sym} 1700 4840 0 0 {name=l404 lab=vdd}
T {nfin=8 l=40n   10 uA unit, one of 16 for iped: charges the 5 pF pedestal filter in start-up} 1740 4880 0 0 0.2 0.2 {}
C {res.sym} 2100 4840 0 0 {name=Rip5 value="'10k*res_scale'" m=1}
C {lab_pin.sym} 2100 4810 0 0 {name=l405 lab=vdd}
C {lab_pin.sym} 2100 4870 0 0 {name=l406 lab=sip5}
T {10k   0.1 V drop, cuts the Vth mismatch gain by 3} 2160 4880 0 0 0.2 0.2 {}
C {pfet.sym} 0 5060 0 0 {name=Nip6 model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 20 5030 0 0 {name=l407 lab=iped}
C {lab_pin.sym} -20 5060 0 0 {name=l408 lab=vgf}
C {lab_pin.sym} 20 5090 0 0 {name=l409 lab=sip6}
C {lab_pin.sym} 20 5060 0 0 {name=l410 lab=vdd}
T {nfin=8 l=40n   10 uA unit, one of 16 for iped: charges the 5 pF pedestal filter in start-up} 60 5100 0 0 0.2 0.2 {}
C {res.sym} 420 5060 0 0 {name=Rip6 value="'10k*res_scale'" m=1}
C {lab_pin.sym} 420 5030 0 0 {name=l411 lab=vdd}
C {lab_pin.sym} 420 5090 0 0 {name=l412 lab=sip6}
T {10k   0.1 V drop, cuts the Vth mismatch gain by 3} 480 5100 0 0 0.2 0.2 {}
C {pfet.sym} 840 5060 0 0 {name=Nip7 model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 860 5030 0 0 {name=l413 lab=iped}
C {lab_pin.sym} 820 5060 0 0 {name=l414 lab=vgf}
C {lab_pin.sym} 860 5090 0 0 {name=l415 lab=sip7}
C {lab_pin.sym} 860 5060 0 0 {name=l416 lab=vdd}
T {nfin=8 l=40n   10 uA unit, one of 16 for iped: charges the 5 pF pedestal filter in start-up} 900 5100 0 0 0.2 0.2 {}
C {res.sym} 1260 5060 0 0 {name=Rip7 value="'10k*res_scale'" m=1}
C {lab_pin.sym} 1260 5030 0 0 {name=l417 lab=vdd}
C {lab_pin.sym} 1260 5090 0 0 {name=l418 lab=sip7}
T {10k   0.1 V drop, cuts the Vth mismatch gain by 3} 1320 5100 0 0 0.2 0.2 {}
C {pfet.sym} 1680 5060 0 0 {name=Nip8 model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 1700 5030 0 0 {name=l419 lab=iped}
C {lab_pin.sym} 1660 5060 0 0 {name=l420 lab=vgf}
C {lab_pin.sym} 1700 5090 0 0 {name=l421 lab=sip8}
C {lab_pin.sym} 1700 5060 0 0 {name=l422 lab=vdd}
T {nfin=8 l=40n   10 uA unit, one of 16 for iped: charges the 5 pF pedestal filter in start-up} 1740 5100 0 0 0.2 0.2 {}
C {res.sym} 2100 5060 0 0 {name=Rip8 value="'10k*res_scale'" m=1}
C {lab_pin.sym} 2100 5030 0 0 {name=l423 lab=vdd}
C {lab_pin.sym} 2100 5090 0 0 {name=l424 lab=sip8}
T {10k   0.1 V drop, cuts the Vth mismatch gain by 3} 2160 5100 0 0 0.2 0.2 {}
C {pfet.sym} 0 5280 0 0 {name=Nip9 model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 20 5250 0 0 {name=l425 lab=iped}
C {lab_pin.sym} -20 5280 0 0 {name=l426 lab=vgf}
C {lab_pin.sym} 20 5310 0 0 {name=l427 lab=sip9}
C {lab_pin.sym} 20 5280 0 0 {name=l428 lab=vdd}
T {nfin=8 l=40n   10 uA unit, one of 16 for iped: charges the 5 pF pedestal filter in start-up} 60 5320 0 0 0.2 0.2 {}
C {res.sym} 420 5280 0 0 {name=Rip9 value="'10k*res_scale'" m=1}
C {lab_pin.sym} 420 5250 0 0 {name=l429 lab=vdd}
C {lab_pin.sym} 420 5310 0 0 {name=l430 lab=sip9}
T {10k   0.1 V drop, cuts the Vth mismatch gain by 3} 480 5320 0 0 0.2 0.2 {}
C {pfet.sym} 840 5280 0 0 {name=Nip10 model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 860 5250 0 0 {name=l431 lab=iped}
C {lab_pin.sym} 820 5280 0 0 {name=l432 lab=vgf}
C {lab_pin.sym} 860 5310 0 0 {name=l433 lab=sip10}
C {lab_pin.sym} 860 5280 0 0 {name=l434 lab=vdd}
T {nfin=8 l=40n   10 uA unit, one of 16 for iped: charges the 5 pF pedestal filter in start-up} 900 5320 0 0 0.2 0.2 {}
C {res.sym} 1260 5280 0 0 {name=Rip10 value="'10k*res_scale'" m=1}
C {lab_pin.sym} 1260 5250 0 0 {name=l435 lab=vdd}
C {lab_pin.sym} 1260 5310 0 0 {name=l436 lab=sip10}
T {10k   0.1 V drop, cuts the Vth mismatch gain by 3} 1320 5320 0 0 0.2 0.2 {}
C {pfet.sym} 1680 5280 0 0 {name=Nip11 model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 1700 5250 0 0 {name=l437 lab=iped}
C {lab_pin.sym} 1660 5280 0 0 {name=l438 lab=vgf}
C {lab_pin.sym} 1700 5310 0 0 {name=l439 lab=sip11}
C {lab_pin.sym} 1700 5280 0 0 {name=l440 lab=vdd}
T {nfin=8 l=40n   10 uA unit, one of 16 for iped: charges the 5 pF pedestal filter in start-up} 1740 5320 0 0 0.2 0.2 {}
C {res.sym} 2100 5280 0 0 {name=Rip11 value="'10k*res_scale'" m=1}
C {lab_pin.sym} 2100 5250 0 0 {name=l441 lab=vdd}
C {lab_pin.sym} 2100 5310 0 0 {name=l442 lab=sip11}
T {10k   0.1 V drop, cuts the Vth mismatch gain by 3} 2160 5320 0 0 0.2 0.2 {}
C {pfet.sym} 0 5500 0 0 {name=Nip12 model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 20 5470 0 0 {name=l443 lab=iped}
C {lab_pin.sym} -20 5500 0 0 {name=l444 lab=vgf}
C {lab_pin.sym} 20 5530 0 0 {name=l445 lab=sip12}
C {lab_pin.sym} 20 5500 0 0 {name=l446 lab=vdd}
T {nfin=8 l=40n   10 uA unit, one of 16 for iped: charges the 5 pF pedestal filter in start-up} 60 5540 0 0 0.2 0.2 {}
C {res.sym} 420 5500 0 0 {name=Rip12 value="'10k*res_scale'" m=1}
C {lab_pin.sym} 420 5470 0 0 {name=l447 lab=vdd}
C {lab_pin.sym} 420 5530 0 0 {name=l448 lab=sip12}
T {10k   0.1 V drop, cuts the Vth mismatch gain by 3} 480 5540 0 0 0.2 0.2 {}
C {pfet.sym} 840 5500 0 0 {name=Nip13 model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 860 5470 0 0 {name=l449 lab=iped}
C {lab_pin.sym} 820 5500 0 0 {name=l450 lab=vgf}
C {lab_pin.sym} 860 5530 0 0 {name=l451 lab=sip13}
C {lab_pin.sym} 860 5500 0 0 {name=l452 lab=vdd}
T {nfin=8 l=40n   10 uA unit, one of 16 for iped: charges the 5 pF pedestal filter in start-up} 900 5540 0 0 0.2 0.2 {}
C {res.sym} 1260 5500 0 0 {name=Rip13 value="'10k*res_scale'" m=1}
C {lab_pin.sym} 1260 5470 0 0 {name=l453 lab=vdd}
C {lab_pin.sym} 1260 5530 0 0 {name=l454 lab=sip13}
T {10k   0.1 V drop, cuts the Vth mismatch gain by 3} 1320 5540 0 0 0.2 0.2 {}
C {pfet.sym} 1680 5500 0 0 {name=Nip14 model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 1700 5470 0 0 {name=l455 lab=iped}
C {lab_pin.sym} 1660 5500 0 0 {name=l456 lab=vgf}
C {lab_pin.sym} 1700 5530 0 0 {name=l457 lab=sip14}
C {lab_pin.sym} 1700 5500 0 0 {name=l458 lab=vdd}
T {nfin=8 l=40n   10 uA unit, one of 16 for iped: charges the 5 pF pedestal filter in start-up} 1740 5540 0 0 0.2 0.2 {}
C {res.sym} 2100 5500 0 0 {name=Rip14 value="'10k*res_scale'" m=1}
C {lab_pin.sym} 2100 5470 0 0 {name=l459 lab=vdd}
C {lab_pin.sym} 2100 5530 0 0 {name=l460 lab=sip14}
T {10k   0.1 V drop, cuts the Vth mismatch gain by 3} 2160 5540 0 0 0.2 0.2 {}
C {pfet.sym} 0 5720 0 0 {name=Nip15 model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 20 5690 0 0 {name=l461 lab=iped}
C {lab_pin.sym} -20 5720 0 0 {name=l462 lab=vgf}
C {lab_pin.sym} 20 5750 0 0 {name=l463 lab=sip15}
C {lab_pin.sym} 20 5720 0 0 {name=l464 lab=vdd}
T {nfin=8 l=40n   10 uA unit, one of 16 for iped: charges the 5 pF pedestal filter in start-up} 60 5760 0 0 0.2 0.2 {}
C {res.sym} 420 5720 0 0 {name=Rip15 value="'10k*res_scale'" m=1}
C {lab_pin.sym} 420 5690 0 0 {name=l465 lab=vdd}
C {lab_pin.sym} 420 5750 0 0 {name=l466 lab=sip15}
T {10k   0.1 V drop, cuts the Vth mismatch gain by 3} 480 5760 0 0 0.2 0.2 {}
C {pfet.sym} 840 5720 0 0 {name=Nip16 model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 860 5690 0 0 {name=l467 lab=iped}
C {lab_pin.sym} 820 5720 0 0 {name=l468 lab=vgf}
C {lab_pin.sym} 860 5750 0 0 {name=l469 lab=sip16}
C {lab_pin.sym} 860 5720 0 0 {name=l470 lab=vdd}
T {nfin=8 l=40n   10 uA unit, one of 16 for iped: charges the 5 pF pedestal filter in start-up} 900 5760 0 0 0.2 0.2 {}
C {res.sym} 1260 5720 0 0 {name=Rip16 value="'10k*res_scale'" m=1}
C {lab_pin.sym} 1260 5690 0 0 {name=l471 lab=vdd}
C {lab_pin.sym} 1260 5750 0 0 {name=l472 lab=sip16}
T {10k   0.1 V drop, cuts the Vth mismatch gain by 3} 1320 5760 0 0 0.2 0.2 {}
T {vmid} 0 5850 0 0 0.3 0.3 {}
C {res.sym} 0 5940 0 0 {name=Rmd1 value="'40k*res_scale'" m=1}
C {lab_pin.sym} 0 5910 0 0 {name=l473 lab=vdd}
C {lab_pin.sym} 0 5970 0 0 {name=l474 lab=vmt}
T {40k   7 uA divider} 60 5980 0 0 0.2 0.2 {}
C {nfet.sym} 420 5940 0 0 {name=Nmd1 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 440 5910 0 0 {name=l475 lab=vmt}
C {lab_pin.sym} 400 5940 0 0 {name=l476 lab=en}
C {lab_pin.sym} 440 5970 0 0 {name=l477 lab=vmid}
C {lab_pin.sym} 440 5940 0 0 {name=l478 lab=vss}
T {nfin=2 l=40n   enable, 1/625 of the calsw driver switch} 480 5980 0 0 0.2 0.2 {}
C {pfet.sym} 840 5940 0 0 {name=Nmd2 model=pmos_lvt l=40n nfin=3}
C {lab_pin.sym} 860 5910 0 0 {name=l479 lab=vmid}
C {lab_pin.sym} 820 5940 0 0 {name=l480 lab=enb}
C {lab_pin.sym} 860 5970 0 0 {name=l481 lab=vmb}
C {lab_pin.sym} 860 5940 0 0 {name=l482 lab=vdd}
T {nfin=3 l=40n   enable, 1/625 of the calsw driver switch} 900 5980 0 0 0.2 0.2 {}
C {res.sym} 1260 5940 0 0 {name=Rmd2 value="'40k*res_scale'" m=1}
C {lab_pin.sym} 1260 5910 0 0 {name=l483 lab=vmb}
C {lab_pin.sym} 1260 5970 0 0 {name=l484 lab=vss}
T {40k   matched to Rmd1} 1320 5980 0 0 0.2 0.2 {}
C {capa.sym} 1680 5940 0 0 {name=Cmd1 value="'0.5p*cap_scale'" m=1}
C {lab_pin.sym} 1680 5910 0 0 {name=l485 lab=vmid}
C {lab_pin.sym} 1680 5970 0 0 {name=l486 lab=vdd}
T {0.5p   25 ns noise filter, half to each rail} 1740 5980 0 0 0.2 0.2 {}
C {capa.sym} 2100 5940 0 0 {name=Cmd2 value="'0.5p*cap_scale'" m=1}
C {lab_pin.sym} 2100 5910 0 0 {name=l487 lab=vmid}
C {lab_pin.sym} 2100 5970 0 0 {name=l488 lab=vss}
T {0.5p   25 ns noise filter, half to each rail} 2160 5980 0 0 0.2 0.2 {}
T {The pedestal filter is bypassed while settle = 1, because its 2.5 us would outlast the start-up step. The bypass is also on while en = 0, so that vgf follows vg to vdd without a pull-up leaking into Rpf.} 0 6380 0 0 0.25 0.25 {}
T {The vmid switches are a 1/625 copy of the calsw driver, so that the clamp and this divider give the same vmid at every corner.} 0 6420 0 0 0.25 0.25 {}
