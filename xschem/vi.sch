v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=vmid}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=iped}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=vihalf}
C {iopin.sym} -200 -295 0 0 {name=p8 lab=settle}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=iout}
C {iopin.sym} -200 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -220 0 0 {name=p7 lab=vss}
T {pedestal} 0 -90 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=Nq1 model=nmos_slvt l=40n nfin=3}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iped}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iped}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {nfin=3 x8   pedestal diode: iped pin at 0.33 to 0.38 V} -40 50 0 0 0.2 0.2 {}
C {nfet.sym} 360 0 0 0 {name=Nq2 model=nmos_slvt l=40n nfin=3}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=iped}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=iped}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
T {nfin=3 x8   pedestal diode: iped pin at 0.33 to 0.38 V} 320 50 0 0 0.2 0.2 {}
C {nfet.sym} 720 0 0 0 {name=Nq3 model=nmos_slvt l=40n nfin=3}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=iped}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=iped}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {nfin=3 x8   pedestal diode: iped pin at 0.33 to 0.38 V} 680 50 0 0 0.2 0.2 {}
C {res.sym} 1080 0 0 0 {name=R1 value="'10meg*res_scale'" m=1}
C {lab_pin.sym} 1080 -30 0 0 {name=l13 lab=iped}
C {lab_pin.sym} 1080 30 0 0 {name=l14 lab=pg}
T {10meg   pedestal gate filter, 3 kHz with C1} 1040 50 0 0 0.2 0.2 {}
C {capa.sym} 1440 0 0 0 {name=C1 value="'5p*cap_scale'" m=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l15 lab=pg}
C {lab_pin.sym} 1440 30 0 0 {name=l16 lab=vss}
T {5p   50 us with R1, bypassed during start-up; 10p does not settle within it at ss} 1400 50 0 0 0.2 0.2 {}
C {nfet.sym} 1800 0 0 0 {name=Np1 model=nmos_slvt l=40n nfin=34}
C {lab_pin.sym} 1820 -30 0 1 {name=l17 lab=iout}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 1820 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l20 lab=vss}
T {nfin=34 x8   pedestal sink: 91 times iped, sized for the -20 % passives} 1760 50 0 0 0.2 0.2 {}
C {nfet.sym} 2160 0 0 0 {name=Np2 model=nmos_slvt l=40n nfin=34}
C {lab_pin.sym} 2180 -30 0 1 {name=l21 lab=iout}
C {lab_pin.sym} 2140 0 0 0 {name=l22 lab=pg}
C {lab_pin.sym} 2180 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2180 0 0 1 {name=l24 lab=vss}
T {nfin=34 x8   pedestal sink: 91 times iped, sized for the -20 % passives} 2120 50 0 0 0.2 0.2 {}
C {nfet.sym} 2520 0 0 0 {name=Np3 model=nmos_slvt l=40n nfin=34}
C {lab_pin.sym} 2540 -30 0 1 {name=l25 lab=iout}
C {lab_pin.sym} 2500 0 0 0 {name=l26 lab=pg}
C {lab_pin.sym} 2540 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2540 0 0 1 {name=l28 lab=vss}
T {nfin=34 x8   pedestal sink: 91 times iped, sized for the -20 % passives} 2480 50 0 0 0.2 0.2 {}
C {nfet.sym} 0 260 0 0 {name=Np4 model=nmos_slvt l=40n nfin=34}
C {lab_pin.sym} 20 230 0 1 {name=l29 lab=iout}
C {lab_pin.sym} -20 260 0 0 {name=l30 lab=pg}
C {lab_pin.sym} 20 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l32 lab=vss}
T {nfin=34 x8   pedestal sink: 91 times iped, sized for the -20 % passives} -40 310 0 0 0.2 0.2 {}
C {nfet.sym} 360 260 0 0 {name=Np5 model=nmos_slvt l=40n nfin=34}
C {lab_pin.sym} 380 230 0 1 {name=l33 lab=iout}
C {lab_pin.sym} 340 260 0 0 {name=l34 lab=pg}
C {lab_pin.sym} 380 290 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 380 260 0 1 {name=l36 lab=vss}
T {nfin=34 x8   pedestal sink: 91 times iped, sized for the -20 % passives} 320 310 0 0 0.2 0.2 {}
C {nfet.sym} 720 260 0 0 {name=Np6 model=nmos_slvt l=40n nfin=34}
C {lab_pin.sym} 740 230 0 1 {name=l37 lab=iout}
C {lab_pin.sym} 700 260 0 0 {name=l38 lab=pg}
C {lab_pin.sym} 740 290 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 740 260 0 1 {name=l40 lab=vss}
T {nfin=34 x8   pedestal sink: 91 times iped, sized for the -20 % passives} 680 310 0 0 0.2 0.2 {}
C {nfet.sym} 1080 260 0 0 {name=Np7 model=nmos_slvt l=40n nfin=34}
C {lab_pin.sym} 1100 230 0 1 {name=l41 lab=iout}
C {lab_pin.sym} 1060 260 0 0 {name=l42 lab=pg}
C {lab_pin.sym} 1100 290 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1100 260 0 1 {name=l44 lab=vss}
T {nfin=34 x8   pedestal sink: 91 times iped, sized for the -20 % passives} 1040 310 0 0 0.2 0.2 {}
C {nfet.sym} 1440 260 0 0 {name=Np8 model=nmos_slvt l=40n nfin=34}
C {lab_pin.sym} 1460 230 0 1 {name=l45 lab=iout}
C {lab_pin.sym} 1420 260 0 0 {name=l46 lab=pg}
C {lab_pin.sym} 1460 290 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1460 260 0 1 {name=l48 lab=vss}
T {nfin=34 x8   pedestal sink: 91 times iped, sized for the -20 % passives} 1400 310 0 0 0.2 0.2 {}
T {vctrl across R0} 0 430 0 0 0.3 0.3 {}
C {nfet.sym} 0 520 0 0 {name=Nxa1 model=nmos_slvt l=80n nfin=256}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=yx}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=vctrl}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=tx}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=vss}
T {nfin=256 x2 l=80n   amplifier input: 80 to 400 uA, weak inversion} -40 570 0 0 0.2 0.2 {}
C {nfet.sym} 360 520 0 0 {name=Nxa2 model=nmos_slvt l=80n nfin=256}
C {lab_pin.sym} 380 490 0 1 {name=l53 lab=yx}
C {lab_pin.sym} 340 520 0 0 {name=l54 lab=vctrl}
C {lab_pin.sym} 380 550 0 1 {name=l55 lab=tx}
C {lab_pin.sym} 380 520 0 1 {name=l56 lab=vss}
T {nfin=256 x2 l=80n   amplifier input: 80 to 400 uA, weak inversion} 320 570 0 0 0.2 0.2 {}
C {nfet.sym} 720 520 0 0 {name=Nxb1 model=nmos_slvt l=80n nfin=256}
C {lab_pin.sym} 740 490 0 1 {name=l57 lab=mx}
C {lab_pin.sym} 700 520 0 0 {name=l58 lab=x}
C {lab_pin.sym} 740 550 0 1 {name=l59 lab=tx}
C {lab_pin.sym} 740 520 0 1 {name=l60 lab=vss}
T {nfin=256 x2 l=80n   amplifier input, feedback side} 680 570 0 0 0.2 0.2 {}
C {nfet.sym} 1080 520 0 0 {name=Nxb2 model=nmos_slvt l=80n nfin=256}
C {lab_pin.sym} 1100 490 0 1 {name=l61 lab=mx}
C {lab_pin.sym} 1060 520 0 0 {name=l62 lab=x}
C {lab_pin.sym} 1100 550 0 1 {name=l63 lab=tx}
C {lab_pin.sym} 1100 520 0 1 {name=l64 lab=vss}
T {nfin=256 x2 l=80n   amplifier input, feedback side} 1040 570 0 0 0.2 0.2 {}
C {res.sym} 1440 520 0 0 {name=Rtx value="'250*res_scale'" m=1}
C {lab_pin.sym} 1440 490 0 0 {name=l65 lab=tx}
C {lab_pin.sym} 1440 550 0 0 {name=l66 lab=vss}
T {250   tail: no room for a current source at vctrl 0.2 V} 1400 570 0 0 0.2 0.2 {}
C {pfet.sym} 1800 520 0 0 {name=Nxm1 model=pmos_slvt l=40n nfin=300}
C {lab_pin.sym} 1820 490 0 1 {name=l67 lab=mx}
C {lab_pin.sym} 1780 520 0 0 {name=l68 lab=mx}
C {lab_pin.sym} 1820 550 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1820 520 0 1 {name=l70 lab=vdd}
T {nfin=300 x2   mirror diode} 1760 570 0 0 0.2 0.2 {}
C {pfet.sym} 2160 520 0 0 {name=Nxm2 model=pmos_slvt l=40n nfin=300}
C {lab_pin.sym} 2180 490 0 1 {name=l71 lab=mx}
C {lab_pin.sym} 2140 520 0 0 {name=l72 lab=mx}
C {lab_pin.sym} 2180 550 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2180 520 0 1 {name=l74 lab=vdd}
T {nfin=300 x2   mirror diode} 2120 570 0 0 0.2 0.2 {}
C {pfet.sym} 2520 520 0 0 {name=Nxo1 model=pmos_slvt l=40n nfin=300}
C {lab_pin.sym} 2540 490 0 1 {name=l75 lab=yx}
C {lab_pin.sym} 2500 520 0 0 {name=l76 lab=mx}
C {lab_pin.sym} 2540 550 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2540 520 0 1 {name=l78 lab=vdd}
T {nfin=300 x2   mirror copy: 0.1 V over vdssat at vdd - y} 2480 570 0 0 0.2 0.2 {}
C {pfet.sym} 0 780 0 0 {name=Nxo2 model=pmos_slvt l=40n nfin=300}
C {lab_pin.sym} 20 750 0 1 {name=l79 lab=yx}
C {lab_pin.sym} -20 780 0 0 {name=l80 lab=mx}
C {lab_pin.sym} 20 810 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 20 780 0 1 {name=l82 lab=vdd}
T {nfin=300 x2   mirror copy: 0.1 V over vdssat at vdd - y} -40 830 0 0 0.2 0.2 {}
C {pfet.sym} 360 780 0 0 {name=Nxd1 model=pmos_rvt l=40n nfin=800}
C {lab_pin.sym} 380 750 0 1 {name=l83 lab=x}
C {lab_pin.sym} 340 780 0 0 {name=l84 lab=yx}
C {lab_pin.sym} 380 810 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 380 780 0 1 {name=l86 lab=vdd}
T {nfin=800 x5 rvt   driver: weak inversion, 0.07 V over vdssat at vctrl 0.46 V} 320 830 0 0 0.2 0.2 {}
C {pfet.sym} 720 780 0 0 {name=Nxd2 model=pmos_rvt l=40n nfin=800}
C {lab_pin.sym} 740 750 0 1 {name=l87 lab=x}
C {lab_pin.sym} 700 780 0 0 {name=l88 lab=yx}
C {lab_pin.sym} 740 810 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 740 780 0 1 {name=l90 lab=vdd}
T {nfin=800 x5 rvt   driver: weak inversion, 0.07 V over vdssat at vctrl 0.46 V} 680 830 0 0 0.2 0.2 {}
C {pfet.sym} 1080 780 0 0 {name=Nxd3 model=pmos_rvt l=40n nfin=800}
C {lab_pin.sym} 1100 750 0 1 {name=l91 lab=x}
C {lab_pin.sym} 1060 780 0 0 {name=l92 lab=yx}
C {lab_pin.sym} 1100 810 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1100 780 0 1 {name=l94 lab=vdd}
T {nfin=800 x5 rvt   driver: weak inversion, 0.07 V over vdssat at vctrl 0.46 V} 1040 830 0 0 0.2 0.2 {}
C {pfet.sym} 1440 780 0 0 {name=Nxd4 model=pmos_rvt l=40n nfin=800}
C {lab_pin.sym} 1460 750 0 1 {name=l95 lab=x}
C {lab_pin.sym} 1420 780 0 0 {name=l96 lab=yx}
C {lab_pin.sym} 1460 810 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1460 780 0 1 {name=l98 lab=vdd}
T {nfin=800 x5 rvt   driver: weak inversion, 0.07 V over vdssat at vctrl 0.46 V} 1400 830 0 0 0.2 0.2 {}
C {pfet.sym} 1800 780 0 0 {name=Nxd5 model=pmos_rvt l=40n nfin=800}
C {lab_pin.sym} 1820 750 0 1 {name=l99 lab=x}
C {lab_pin.sym} 1780 780 0 0 {name=l100 lab=yx}
C {lab_pin.sym} 1820 810 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1820 780 0 1 {name=l102 lab=vdd}
T {nfin=800 x5 rvt   driver: weak inversion, 0.07 V over vdssat at vctrl 0.46 V} 1760 830 0 0 0.2 0.2 {}
C {res.sym} 2160 780 0 0 {name=R0x value="'312*res_scale'" m=1}
C {lab_pin.sym} 2160 750 0 0 {name=l103 lab=x}
C {lab_pin.sym} 2160 810 0 0 {name=l104 lab=vss}
T {312   sets kappa with the sink ratio; low, so the driver and copy carry enough current to be quiet} 2120 830 0 0 0.2 0.2 {}
C {capa.sym} 2520 780 0 0 {name=Ccx value="'0.2p*cap_scale'" m=1}
C {lab_pin.sym} 2520 750 0 0 {name=l105 lab=yx}
C {lab_pin.sym} 2520 810 0 0 {name=l106 lab=vdd}
T {0.2p   dominant pole of the x loop} 2480 830 0 0 0.2 0.2 {}
C {pfet.sym} 0 1040 0 0 {name=Nxc1 model=pmos_rvt l=40n nfin=800}
C {lab_pin.sym} 20 1010 0 1 {name=l107 lab=nx}
C {lab_pin.sym} -20 1040 0 0 {name=l108 lab=yx}
C {lab_pin.sym} 20 1070 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 20 1040 0 1 {name=l110 lab=vdd}
T {nfin=800 x5 rvt   driver copy} -40 1090 0 0 0.2 0.2 {}
C {pfet.sym} 360 1040 0 0 {name=Nxc2 model=pmos_rvt l=40n nfin=800}
C {lab_pin.sym} 380 1010 0 1 {name=l111 lab=nx}
C {lab_pin.sym} 340 1040 0 0 {name=l112 lab=yx}
C {lab_pin.sym} 380 1070 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 380 1040 0 1 {name=l114 lab=vdd}
T {nfin=800 x5 rvt   driver copy} 320 1090 0 0 0.2 0.2 {}
C {pfet.sym} 720 1040 0 0 {name=Nxc3 model=pmos_rvt l=40n nfin=800}
C {lab_pin.sym} 740 1010 0 1 {name=l115 lab=nx}
C {lab_pin.sym} 700 1040 0 0 {name=l116 lab=yx}
C {lab_pin.sym} 740 1070 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 740 1040 0 1 {name=l118 lab=vdd}
T {nfin=800 x5 rvt   driver copy} 680 1090 0 0 0.2 0.2 {}
C {pfet.sym} 1080 1040 0 0 {name=Nxc4 model=pmos_rvt l=40n nfin=800}
C {lab_pin.sym} 1100 1010 0 1 {name=l119 lab=nx}
C {lab_pin.sym} 1060 1040 0 0 {name=l120 lab=yx}
C {lab_pin.sym} 1100 1070 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1100 1040 0 1 {name=l122 lab=vdd}
T {nfin=800 x5 rvt   driver copy} 1040 1090 0 0 0.2 0.2 {}
C {pfet.sym} 1440 1040 0 0 {name=Nxc5 model=pmos_rvt l=40n nfin=800}
C {lab_pin.sym} 1460 1010 0 1 {name=l123 lab=nx}
C {lab_pin.sym} 1420 1040 0 0 {name=l124 lab=yx}
C {lab_pin.sym} 1460 1070 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1460 1040 0 1 {name=l126 lab=vdd}
T {nfin=800 x5 rvt   driver copy} 1400 1090 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1040 0 0 {name=Nxn1 model=nmos_slvt l=40n nfin=32}
C {lab_pin.sym} 1820 1010 0 1 {name=l127 lab=nx}
C {lab_pin.sym} 1780 1040 0 0 {name=l128 lab=nx}
C {lab_pin.sym} 1820 1070 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 1820 1040 0 1 {name=l130 lab=vss}
T {nfin=32 x4   sink diode} 1760 1090 0 0 0.2 0.2 {}
C {nfet.sym} 2160 1040 0 0 {name=Nxn2 model=nmos_slvt l=40n nfin=32}
C {lab_pin.sym} 2180 1010 0 1 {name=l131 lab=nx}
C {lab_pin.sym} 2140 1040 0 0 {name=l132 lab=nx}
C {lab_pin.sym} 2180 1070 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 2180 1040 0 1 {name=l134 lab=vss}
T {nfin=32 x4   sink diode} 2120 1090 0 0 0.2 0.2 {}
C {nfet.sym} 2520 1040 0 0 {name=Nxn3 model=nmos_slvt l=40n nfin=32}
C {lab_pin.sym} 2540 1010 0 1 {name=l135 lab=nx}
C {lab_pin.sym} 2500 1040 0 0 {name=l136 lab=nx}
C {lab_pin.sym} 2540 1070 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 2540 1040 0 1 {name=l138 lab=vss}
T {nfin=32 x4   sink diode} 2480 1090 0 0 0.2 0.2 {}
C {nfet.sym} 0 1300 0 0 {name=Nxn4 model=nmos_slvt l=40n nfin=32}
C {lab_pin.sym} 20 1270 0 1 {name=l139 lab=nx}
C {lab_pin.sym} -20 1300 0 0 {name=l140 lab=nx}
C {lab_pin.sym} 20 1330 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l142 lab=vss}
T {nfin=32 x4   sink diode} -40 1350 0 0 0.2 0.2 {}
T {vmid across 4 R0, quarter scale} 0 1470 0 0 0.3 0.3 {}
C {nfet.sym} 0 1560 0 0 {name=Nma model=nmos_slvt l=80n nfin=64}
C {lab_pin.sym} 20 1530 0 1 {name=l143 lab=ym}
C {lab_pin.sym} -20 1560 0 0 {name=l144 lab=vmid}
C {lab_pin.sym} 20 1590 0 1 {name=l145 lab=tm}
C {lab_pin.sym} 20 1560 0 1 {name=l146 lab=vss}
T {nfin=64 l=80n   amplifier input, half scale} -40 1610 0 0 0.2 0.2 {}
C {nfet.sym} 360 1560 0 0 {name=Nmb model=nmos_slvt l=80n nfin=64}
C {lab_pin.sym} 380 1530 0 1 {name=l147 lab=mm}
C {lab_pin.sym} 340 1560 0 0 {name=l148 lab=xm}
C {lab_pin.sym} 380 1590 0 1 {name=l149 lab=tm}
C {lab_pin.sym} 380 1560 0 1 {name=l150 lab=vss}
T {nfin=64 l=80n   amplifier input, feedback side} 320 1610 0 0 0.2 0.2 {}
C {res.sym} 720 1560 0 0 {name=Rtm value="'2k*res_scale'" m=1}
C {lab_pin.sym} 720 1530 0 0 {name=l151 lab=tm}
C {lab_pin.sym} 720 1590 0 0 {name=l152 lab=vss}
T {2k   tail, half scale} 680 1610 0 0 0.2 0.2 {}
C {pfet.sym} 1080 1560 0 0 {name=Nmm model=pmos_slvt l=40n nfin=75}
C {lab_pin.sym} 1100 1530 0 1 {name=l153 lab=mm}
C {lab_pin.sym} 1060 1560 0 0 {name=l154 lab=mm}
C {lab_pin.sym} 1100 1590 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1100 1560 0 1 {name=l156 lab=vdd}
T {nfin=75   mirror diode, half scale} 1040 1610 0 0 0.2 0.2 {}
C {pfet.sym} 1440 1560 0 0 {name=Nmo model=pmos_slvt l=40n nfin=75}
C {lab_pin.sym} 1460 1530 0 1 {name=l157 lab=ym}
C {lab_pin.sym} 1420 1560 0 0 {name=l158 lab=mm}
C {lab_pin.sym} 1460 1590 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1460 1560 0 1 {name=l160 lab=vdd}
T {nfin=75   mirror copy, half scale} 1400 1610 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1560 0 0 {name=Nmd1 model=pmos_rvt l=40n nfin=200}
C {lab_pin.sym} 1820 1530 0 1 {name=l161 lab=xm}
C {lab_pin.sym} 1780 1560 0 0 {name=l162 lab=ym}
C {lab_pin.sym} 1820 1590 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1820 1560 0 1 {name=l164 lab=vdd}
T {nfin=200 x5 rvt   driver, quarter scale} 1760 1610 0 0 0.2 0.2 {}
C {pfet.sym} 2160 1560 0 0 {name=Nmd2 model=pmos_rvt l=40n nfin=200}
C {lab_pin.sym} 2180 1530 0 1 {name=l165 lab=xm}
C {lab_pin.sym} 2140 1560 0 0 {name=l166 lab=ym}
C {lab_pin.sym} 2180 1590 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 2180 1560 0 1 {name=l168 lab=vdd}
T {nfin=200 x5 rvt   driver, quarter scale} 2120 1610 0 0 0.2 0.2 {}
C {pfet.sym} 2520 1560 0 0 {name=Nmd3 model=pmos_rvt l=40n nfin=200}
C {lab_pin.sym} 2540 1530 0 1 {name=l169 lab=xm}
C {lab_pin.sym} 2500 1560 0 0 {name=l170 lab=ym}
C {lab_pin.sym} 2540 1590 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 2540 1560 0 1 {name=l172 lab=vdd}
T {nfin=200 x5 rvt   driver, quarter scale} 2480 1610 0 0 0.2 0.2 {}
C {pfet.sym} 0 1820 0 0 {name=Nmd4 model=pmos_rvt l=40n nfin=200}
C {lab_pin.sym} 20 1790 0 1 {name=l173 lab=xm}
C {lab_pin.sym} -20 1820 0 0 {name=l174 lab=ym}
C {lab_pin.sym} 20 1850 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 20 1820 0 1 {name=l176 lab=vdd}
T {nfin=200 x5 rvt   driver, quarter scale} -40 1870 0 0 0.2 0.2 {}
C {pfet.sym} 360 1820 0 0 {name=Nmd5 model=pmos_rvt l=40n nfin=200}
C {lab_pin.sym} 380 1790 0 1 {name=l177 lab=xm}
C {lab_pin.sym} 340 1820 0 0 {name=l178 lab=ym}
C {lab_pin.sym} 380 1850 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 380 1820 0 1 {name=l180 lab=vdd}
T {nfin=200 x5 rvt   driver, quarter scale} 320 1870 0 0 0.2 0.2 {}
C {res.sym} 720 1820 0 0 {name=R0m value="'1250*res_scale'" m=1}
C {lab_pin.sym} 720 1790 0 0 {name=l181 lab=xm}
C {lab_pin.sym} 720 1850 0 0 {name=l182 lab=vss}
T {1250   four times R0} 680 1870 0 0 0.2 0.2 {}
C {capa.sym} 1080 1820 0 0 {name=Ccm value="'0.1p*cap_scale'" m=1}
C {lab_pin.sym} 1080 1790 0 0 {name=l183 lab=ym}
C {lab_pin.sym} 1080 1850 0 0 {name=l184 lab=vdd}
T {0.1p   dominant pole of the vmid loop} 1040 1870 0 0 0.2 0.2 {}
C {pfet.sym} 1440 1820 0 0 {name=Nmc1 model=pmos_rvt l=40n nfin=200}
C {lab_pin.sym} 1460 1790 0 1 {name=l185 lab=nm}
C {lab_pin.sym} 1420 1820 0 0 {name=l186 lab=ym}
C {lab_pin.sym} 1460 1850 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1460 1820 0 1 {name=l188 lab=vdd}
T {nfin=200 x5 rvt   driver copy, quarter scale} 1400 1870 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1820 0 0 {name=Nmc2 model=pmos_rvt l=40n nfin=200}
C {lab_pin.sym} 1820 1790 0 1 {name=l189 lab=nm}
C {lab_pin.sym} 1780 1820 0 0 {name=l190 lab=ym}
C {lab_pin.sym} 1820 1850 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 1820 1820 0 1 {name=l192 lab=vdd}
T {nfin=200 x5 rvt   driver copy, quarter scale} 1760 1870 0 0 0.2 0.2 {}
C {pfet.sym} 2160 1820 0 0 {name=Nmc3 model=pmos_rvt l=40n nfin=200}
C {lab_pin.sym} 2180 1790 0 1 {name=l193 lab=nm}
C {lab_pin.sym} 2140 1820 0 0 {name=l194 lab=ym}
C {lab_pin.sym} 2180 1850 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 2180 1820 0 1 {name=l196 lab=vdd}
T {nfin=200 x5 rvt   driver copy, quarter scale} 2120 1870 0 0 0.2 0.2 {}
C {pfet.sym} 2520 1820 0 0 {name=Nmc4 model=pmos_rvt l=40n nfin=200}
C {lab_pin.sym} 2540 1790 0 1 {name=l197 lab=nm}
C {lab_pin.sym} 2500 1820 0 0 {name=l198 lab=ym}
C {lab_pin.sym} 2540 1850 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 2540 1820 0 1 {name=l200 lab=vdd}
T {nfin=200 x5 rvt   driver copy, quarter scale} 2480 1870 0 0 0.2 0.2 {}
C {pfet.sym} 0 2080 0 0 {name=Nmc5 model=pmos_rvt l=40n nfin=200}
C {lab_pin.sym} 20 2050 0 1 {name=l201 lab=nm}
C {lab_pin.sym} -20 2080 0 0 {name=l202 lab=ym}
C {lab_pin.sym} 20 2110 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 20 2080 0 1 {name=l204 lab=vdd}
T {nfin=200 x5 rvt   driver copy, quarter scale} -40 2130 0 0 0.2 0.2 {}
C {nfet.sym} 360 2080 0 0 {name=Nmn1 model=nmos_slvt l=40n nfin=16}
C {lab_pin.sym} 380 2050 0 1 {name=l205 lab=nm}
C {lab_pin.sym} 340 2080 0 0 {name=l206 lab=nm}
C {lab_pin.sym} 380 2110 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 380 2080 0 1 {name=l208 lab=vss}
T {nfin=16 x2   sink diode, quarter scale} 320 2130 0 0 0.2 0.2 {}
C {nfet.sym} 720 2080 0 0 {name=Nmn2 model=nmos_slvt l=40n nfin=16}
C {lab_pin.sym} 740 2050 0 1 {name=l209 lab=nm}
C {lab_pin.sym} 700 2080 0 0 {name=l210 lab=nm}
C {lab_pin.sym} 740 2110 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 740 2080 0 1 {name=l212 lab=vss}
T {nfin=16 x2   sink diode, quarter scale} 680 2130 0 0 0.2 0.2 {}
T {sinks at iout} 0 2250 0 0 0.3 0.3 {}
C {nfet.sym} 0 2340 0 0 {name=Nsa1 model=nmos_slvt l=40n nfin=14}
C {lab_pin.sym} 20 2310 0 1 {name=l213 lab=iout}
C {lab_pin.sym} -20 2340 0 0 {name=l214 lab=nx}
C {lab_pin.sym} 20 2370 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 20 2340 0 1 {name=l216 lab=vss}
T {nfin=14 x4   vctrl sink, always on: 3.5 times the diode} -40 2390 0 0 0.2 0.2 {}
C {nfet.sym} 360 2340 0 0 {name=Nsa2 model=nmos_slvt l=40n nfin=14}
C {lab_pin.sym} 380 2310 0 1 {name=l217 lab=iout}
C {lab_pin.sym} 340 2340 0 0 {name=l218 lab=nx}
C {lab_pin.sym} 380 2370 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 380 2340 0 1 {name=l220 lab=vss}
T {nfin=14 x4   vctrl sink, always on: 3.5 times the diode} 320 2390 0 0 0.2 0.2 {}
C {nfet.sym} 720 2340 0 0 {name=Nsa3 model=nmos_slvt l=40n nfin=14}
C {lab_pin.sym} 740 2310 0 1 {name=l221 lab=iout}
C {lab_pin.sym} 700 2340 0 0 {name=l222 lab=nx}
C {lab_pin.sym} 740 2370 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 740 2340 0 1 {name=l224 lab=vss}
T {nfin=14 x4   vctrl sink, always on: 3.5 times the diode} 680 2390 0 0 0.2 0.2 {}
C {nfet.sym} 1080 2340 0 0 {name=Nsa4 model=nmos_slvt l=40n nfin=14}
C {lab_pin.sym} 1100 2310 0 1 {name=l225 lab=iout}
C {lab_pin.sym} 1060 2340 0 0 {name=l226 lab=nx}
C {lab_pin.sym} 1100 2370 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 1100 2340 0 1 {name=l228 lab=vss}
T {nfin=14 x4   vctrl sink, always on: 3.5 times the diode} 1040 2390 0 0 0.2 0.2 {}
C {nfet.sym} 1440 2340 0 0 {name=Nsb1 model=nmos_slvt l=40n nfin=14}
C {lab_pin.sym} 1460 2310 0 1 {name=l229 lab=iout}
C {lab_pin.sym} 1420 2340 0 0 {name=l230 lab=gb}
C {lab_pin.sym} 1460 2370 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1460 2340 0 1 {name=l232 lab=vss}
T {nfin=14 x4   sink driven from vctrl, or from vmid with vihalf} 1400 2390 0 0 0.2 0.2 {}
C {nfet.sym} 1800 2340 0 0 {name=Nsb2 model=nmos_slvt l=40n nfin=14}
C {lab_pin.sym} 1820 2310 0 1 {name=l233 lab=iout}
C {lab_pin.sym} 1780 2340 0 0 {name=l234 lab=gb}
C {lab_pin.sym} 1820 2370 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1820 2340 0 1 {name=l236 lab=vss}
T {nfin=14 x4   sink driven from vctrl, or from vmid with vihalf} 1760 2390 0 0 0.2 0.2 {}
C {nfet.sym} 2160 2340 0 0 {name=Nsb3 model=nmos_slvt l=40n nfin=14}
C {lab_pin.sym} 2180 2310 0 1 {name=l237 lab=iout}
C {lab_pin.sym} 2140 2340 0 0 {name=l238 lab=gb}
C {lab_pin.sym} 2180 2370 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 2180 2340 0 1 {name=l240 lab=vss}
T {nfin=14 x4   sink driven from vctrl, or from vmid with vihalf} 2120 2390 0 0 0.2 0.2 {}
C {nfet.sym} 2520 2340 0 0 {name=Nsb4 model=nmos_slvt l=40n nfin=14}
C {lab_pin.sym} 2540 2310 0 1 {name=l241 lab=iout}
C {lab_pin.sym} 2500 2340 0 0 {name=l242 lab=gb}
C {lab_pin.sym} 2540 2370 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 2540 2340 0 1 {name=l244 lab=vss}
T {nfin=14 x4   sink driven from vctrl, or from vmid with vihalf} 2480 2390 0 0 0.2 0.2 {}
C {nfet.sym} 0 2600 0 0 {name=Ntx1 model=nmos_slvt l=20n nfin=128}
C {lab_pin.sym} 20 2570 0 1 {name=l245 lab=gb}
C {lab_pin.sym} -20 2600 0 0 {name=l246 lab=vihalfb}
C {lab_pin.sym} 20 2630 0 1 {name=l247 lab=nx}
C {lab_pin.sym} 20 2600 0 1 {name=l248 lab=vss}
T {nfin=128   gate switch: its channel noise lands on the gb sinks, so it is wide} -40 2650 0 0 0.2 0.2 {}
C {pfet.sym} 360 2600 0 0 {name=Ntx2 model=pmos_slvt l=20n nfin=128}
C {lab_pin.sym} 380 2570 0 1 {name=l249 lab=gb}
C {lab_pin.sym} 340 2600 0 0 {name=l250 lab=vihalf}
C {lab_pin.sym} 380 2630 0 1 {name=l251 lab=nx}
C {lab_pin.sym} 380 2600 0 1 {name=l252 lab=vdd}
T {nfin=128   gate switch, PMOS half} 320 2650 0 0 0.2 0.2 {}
C {nfet.sym} 720 2600 0 0 {name=Ntm1 model=nmos_slvt l=20n nfin=128}
C {lab_pin.sym} 740 2570 0 1 {name=l253 lab=gb}
C {lab_pin.sym} 700 2600 0 0 {name=l254 lab=vihalf}
C {lab_pin.sym} 740 2630 0 1 {name=l255 lab=nm}
C {lab_pin.sym} 740 2600 0 1 {name=l256 lab=vss}
T {nfin=128   vihalf gate switch, as Ntx1} 680 2650 0 0 0.2 0.2 {}
C {pfet.sym} 1080 2600 0 0 {name=Ntm2 model=pmos_slvt l=20n nfin=128}
C {lab_pin.sym} 1100 2570 0 1 {name=l257 lab=gb}
C {lab_pin.sym} 1060 2600 0 0 {name=l258 lab=vihalfb}
C {lab_pin.sym} 1100 2630 0 1 {name=l259 lab=nm}
C {lab_pin.sym} 1100 2600 0 1 {name=l260 lab=vdd}
T {nfin=128   vihalf gate switch, PMOS half} 1040 2650 0 0 0.2 0.2 {}
C {pfet.sym} 1440 2600 0 0 {name=Ni1 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1460 2570 0 1 {name=l261 lab=vihalfb}
C {lab_pin.sym} 1420 2600 0 0 {name=l262 lab=vihalf}
C {lab_pin.sym} 1460 2630 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 1460 2600 0 1 {name=l264 lab=vdd}
T {nfin=8   inverter, drives the wide switches} 1400 2650 0 0 0.2 0.2 {}
C {nfet.sym} 1800 2600 0 0 {name=Ni2 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1820 2570 0 1 {name=l265 lab=vihalfb}
C {lab_pin.sym} 1780 2600 0 0 {name=l266 lab=vihalf}
C {lab_pin.sym} 1820 2630 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 1820 2600 0 1 {name=l268 lab=vss}
T {nfin=8   inverter, drives the wide switches} 1760 2650 0 0 0.2 0.2 {}
T {The loop holds x at vctrl, so R0 carries vctrl/R0 and the output is the pedestal plus seven times that current. No current source sits under the amplifier pair, because vctrl goes down to 0.2 V at ss.} 0 3000 0 0 0.25 0.25 {}
T {The driver is rvt so that its gate sits near 0.45 V at ss, which leaves the mirror copy above it 0.1 V over vdssat.} 0 3040 0 0 0.25 0.25 {}
T {pedestal diode, continued, and filter bypass} 0 3110 0 0 0.3 0.3 {}
C {nfet.sym} 0 3200 0 0 {name=Nq4 model=nmos_slvt l=40n nfin=3}
C {lab_pin.sym} 20 3170 0 1 {name=l269 lab=iped}
C {lab_pin.sym} -20 3200 0 0 {name=l270 lab=iped}
C {lab_pin.sym} 20 3230 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 20 3200 0 1 {name=l272 lab=vss}
T {nfin=3 x8   pedestal diode: iped pin at 0.33 to 0.38 V} -40 3250 0 0 0.2 0.2 {}
C {nfet.sym} 360 3200 0 0 {name=Nq5 model=nmos_slvt l=40n nfin=3}
C {lab_pin.sym} 380 3170 0 1 {name=l273 lab=iped}
C {lab_pin.sym} 340 3200 0 0 {name=l274 lab=iped}
C {lab_pin.sym} 380 3230 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 380 3200 0 1 {name=l276 lab=vss}
T {nfin=3 x8   pedestal diode: iped pin at 0.33 to 0.38 V} 320 3250 0 0 0.2 0.2 {}
C {nfet.sym} 720 3200 0 0 {name=Nq6 model=nmos_slvt l=40n nfin=3}
C {lab_pin.sym} 740 3170 0 1 {name=l277 lab=iped}
C {lab_pin.sym} 700 3200 0 0 {name=l278 lab=iped}
C {lab_pin.sym} 740 3230 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 740 3200 0 1 {name=l280 lab=vss}
T {nfin=3 x8   pedestal diode: iped pin at 0.33 to 0.38 V} 680 3250 0 0 0.2 0.2 {}
C {nfet.sym} 1080 3200 0 0 {name=Nq7 model=nmos_slvt l=40n nfin=3}
C {lab_pin.sym} 1100 3170 0 1 {name=l281 lab=iped}
C {lab_pin.sym} 1060 3200 0 0 {name=l282 lab=iped}
C {lab_pin.sym} 1100 3230 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 1100 3200 0 1 {name=l284 lab=vss}
T {nfin=3 x8   pedestal diode: iped pin at 0.33 to 0.38 V} 1040 3250 0 0 0.2 0.2 {}
C {nfet.sym} 1440 3200 0 0 {name=Nq8 model=nmos_slvt l=40n nfin=3}
C {lab_pin.sym} 1460 3170 0 1 {name=l285 lab=iped}
C {lab_pin.sym} 1420 3200 0 0 {name=l286 lab=iped}
C {lab_pin.sym} 1460 3230 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 1460 3200 0 1 {name=l288 lab=vss}
T {nfin=3 x8   pedestal diode: iped pin at 0.33 to 0.38 V} 1400 3250 0 0 0.2 0.2 {}
C {nfet.sym} 0 3460 0 0 {name=Nbp1 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 3430 0 1 {name=l289 lab=pg}
C {lab_pin.sym} -20 3460 0 0 {name=l290 lab=settle}
C {lab_pin.sym} 20 3490 0 1 {name=l291 lab=iped}
C {lab_pin.sym} 20 3460 0 1 {name=l292 lab=vss}
T {nfin=16 slvt   bypass of R1 while settle is high: charges C1 within start-up} -40 3510 0 0 0.2 0.2 {}
C {pfet.sym} 360 3460 0 0 {name=Nbp2 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 380 3430 0 1 {name=l293 lab=pg}
C {lab_pin.sym} 340 3460 0 0 {name=l294 lab=settleb}
C {lab_pin.sym} 380 3490 0 1 {name=l295 lab=iped}
C {lab_pin.sym} 380 3460 0 1 {name=l296 lab=vdd}
T {nfin=16 slvt   bypass, PMOS half; slvt for the least gate leakage onto pg} 320 3510 0 0 0.2 0.2 {}
C {pfet.sym} 720 3460 0 0 {name=Nsi1 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 740 3430 0 1 {name=l297 lab=settleb}
C {lab_pin.sym} 700 3460 0 0 {name=l298 lab=settle}
C {lab_pin.sym} 740 3490 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 740 3460 0 1 {name=l300 lab=vdd}
T {nfin=2   inverter} 680 3510 0 0 0.2 0.2 {}
C {nfet.sym} 1080 3460 0 0 {name=Nsi2 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1100 3430 0 1 {name=l301 lab=settleb}
C {lab_pin.sym} 1060 3460 0 0 {name=l302 lab=settle}
C {lab_pin.sym} 1100 3490 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 1100 3460 0 1 {name=l304 lab=vss}
T {nfin=2   inverter} 1040 3510 0 0 0.2 0.2 {}
T {The pedestal filter is slow enough to take its resistor's noise out of the jitter band, so it would outlast the start-up. settle closes the bypass for the 25 reference cycles of start-up; the filter then only follows leakage.} 0 3600 0 0 0.25 0.25 {}
