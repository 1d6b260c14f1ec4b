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
C {iopin.sym} -200 -280 0 0 {name=p5 lab=iout}
C {iopin.sym} -200 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -220 0 0 {name=p7 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=40n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iped}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iped}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {nfin=1 l=40n   pedestal diode: 20 uA at the output density} -40 50 0 0 0.2 0.2 {}
C {res.sym} 360 0 0 0 {name=R1 value="'100k*res_scale'" m=1}
C {lab_pin.sym} 360 -30 0 0 {name=l5 lab=iped}
C {lab_pin.sym} 360 30 0 0 {name=l6 lab=pg}
T {R1 C1: 8 MHz filter on the pedestal gate, settles within start-up} 320 50 0 0 0.2 0.2 {}
C {capa.sym} 720 0 0 0 {name=C1 value="'0.2p*cap_scale'" m=1}
C {lab_pin.sym} 720 -30 0 0 {name=l7 lab=pg}
C {lab_pin.sym} 720 30 0 0 {name=l8 lab=vss}
C {nfet.sym} 1080 0 0 0 {name=N2 model=nmos_slvt l=40n nfin=105}
C {lab_pin.sym} 1100 -30 0 1 {name=l9 lab=iout}
C {lab_pin.sym} 1060 0 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 1100 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l12 lab=vss}
T {nfin=105 l=40n   pedestal: 1.8 mA, 0.2 V overdrive for noise} 1040 50 0 0 0.2 0.2 {}
C {nfet.sym} 0 260 0 0 {name=N3 model=nmos_slvt l=20n nfin=100}
C {lab_pin.sym} 20 230 0 1 {name=l13 lab=da}
C {lab_pin.sym} -20 260 0 0 {name=l14 lab=vctrl}
C {lab_pin.sym} 20 290 0 1 {name=l15 lab=sa}
C {lab_pin.sym} 20 260 0 1 {name=l16 lab=vss}
T {nfin=100   follower: low Vgs keeps the window above vss} -40 310 0 0 0.2 0.2 {}
C {res.sym} 360 260 0 0 {name=R2 value="'320*res_scale'" m=1}
C {lab_pin.sym} 360 230 0 0 {name=l17 lab=sa}
C {lab_pin.sym} 360 290 0 0 {name=l18 lab=vss}
T {R2 R3: set kappa with the pedestal resistor} 320 310 0 0 0.2 0.2 {}
C {nfet.sym} 720 260 0 0 {name=N4 model=nmos_slvt l=20n nfin=100}
C {lab_pin.sym} 740 230 0 1 {name=l19 lab=db}
C {lab_pin.sym} 700 260 0 0 {name=l20 lab=vmid}
C {lab_pin.sym} 740 290 0 1 {name=l21 lab=sb}
C {lab_pin.sym} 740 260 0 1 {name=l22 lab=vss}
T {nfin=100   follower at vmid: cancels N3 Vgs} 680 310 0 0 0.2 0.2 {}
C {res.sym} 1080 260 0 0 {name=R3 value="'320*res_scale'" m=1}
C {lab_pin.sym} 1080 230 0 0 {name=l23 lab=sb}
C {lab_pin.sym} 1080 290 0 0 {name=l24 lab=vss}
C {pfet.sym} 0 520 0 0 {name=N5 model=pmos_slvt l=20n nfin=100}
C {lab_pin.sym} 20 490 0 1 {name=l25 lab=da}
C {lab_pin.sym} -20 520 0 0 {name=l26 lab=da}
C {lab_pin.sym} 20 550 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l28 lab=vdd}
T {nfin=100   diode: low Vsg leaves N3 in saturation} -40 570 0 0 0.2 0.2 {}
C {pfet.sym} 360 520 0 0 {name=N6 model=pmos_slvt l=20n nfin=100}
C {lab_pin.sym} 380 490 0 1 {name=l29 lab=na}
C {lab_pin.sym} 340 520 0 0 {name=l30 lab=da}
C {lab_pin.sym} 380 550 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 380 520 0 1 {name=l32 lab=vdd}
T {nfin=100   copy of the vctrl side} 320 570 0 0 0.2 0.2 {}
C {nfet.sym} 720 520 0 0 {name=N7 model=nmos_slvt l=40n nfin=60}
C {lab_pin.sym} 740 490 0 1 {name=l33 lab=na}
C {lab_pin.sym} 700 520 0 0 {name=l34 lab=na}
C {lab_pin.sym} 740 550 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 740 520 0 1 {name=l36 lab=vss}
T {nfin=60 l=40n   diode for the vctrl side, low overdrive} 680 570 0 0 0.2 0.2 {}
C {nfet.sym} 1080 520 0 0 {name=N8 model=nmos_slvt l=40n nfin=60}
C {lab_pin.sym} 1100 490 0 1 {name=l37 lab=xa1}
C {lab_pin.sym} 1060 520 0 0 {name=l38 lab=na}
C {lab_pin.sym} 1100 550 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1100 520 0 1 {name=l40 lab=vss}
T {nfin=60 l=40n   vctrl side into iout: saturated at 0.2 V} 1040 570 0 0 0.2 0.2 {}
C {nfet.sym} 0 780 0 0 {name=N9 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 20 750 0 1 {name=l41 lab=iout}
C {lab_pin.sym} -20 780 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 20 810 0 1 {name=l43 lab=xa1}
C {lab_pin.sym} 20 780 0 1 {name=l44 lab=vss}
T {nfin=32   dummy switch: matches N11} -40 830 0 0 0.2 0.2 {}
C {nfet.sym} 360 780 0 0 {name=N10 model=nmos_slvt l=40n nfin=60}
C {lab_pin.sym} 380 750 0 1 {name=l45 lab=xa2}
C {lab_pin.sym} 340 780 0 0 {name=l46 lab=na}
C {lab_pin.sym} 380 810 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 380 780 0 1 {name=l48 lab=vss}
T {nfin=60 l=40n   vctrl side into iout, second half} 320 830 0 0 0.2 0.2 {}
C {nfet.sym} 720 780 0 0 {name=N11 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 740 750 0 1 {name=l49 lab=iout}
C {lab_pin.sym} 700 780 0 0 {name=l50 lab=vihalfb}
C {lab_pin.sym} 740 810 0 1 {name=l51 lab=xa2}
C {lab_pin.sym} 740 780 0 1 {name=l52 lab=vss}
T {nfin=32   switch: opened by vihalf} 680 830 0 0 0.2 0.2 {}
C {pfet.sym} 1080 780 0 0 {name=N12 model=pmos_slvt l=20n nfin=100}
C {lab_pin.sym} 1100 750 0 1 {name=l53 lab=db}
C {lab_pin.sym} 1060 780 0 0 {name=l54 lab=db}
C {lab_pin.sym} 1100 810 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1100 780 0 1 {name=l56 lab=vdd}
T {nfin=100   diode: matches N5} 1040 830 0 0 0.2 0.2 {}
C {pfet.sym} 0 1040 0 0 {name=N13 model=pmos_slvt l=20n nfin=100}
C {lab_pin.sym} 20 1010 0 1 {name=l57 lab=yb1}
C {lab_pin.sym} -20 1040 0 0 {name=l58 lab=db}
C {lab_pin.sym} 20 1070 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 20 1040 0 1 {name=l60 lab=vdd}
T {nfin=100   vmid side out of iout, first half} -40 1090 0 0 0.2 0.2 {}
C {pfet.sym} 360 1040 0 0 {name=N14 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 380 1010 0 1 {name=l61 lab=iout}
C {lab_pin.sym} 340 1040 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 380 1070 0 1 {name=l63 lab=yb1}
C {lab_pin.sym} 380 1040 0 1 {name=l64 lab=vdd}
T {nfin=16   dummy switch: matches N16} 320 1090 0 0 0.2 0.2 {}
C {pfet.sym} 720 1040 0 0 {name=N15 model=pmos_slvt l=20n nfin=100}
C {lab_pin.sym} 740 1010 0 1 {name=l65 lab=yb2}
C {lab_pin.sym} 700 1040 0 0 {name=l66 lab=db}
C {lab_pin.sym} 740 1070 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 740 1040 0 1 {name=l68 lab=vdd}
T {nfin=100   vmid side out of iout, second half} 680 1090 0 0 0.2 0.2 {}
C {pfet.sym} 1080 1040 0 0 {name=N16 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1100 1010 0 1 {name=l69 lab=iout}
C {lab_pin.sym} 1060 1040 0 0 {name=l70 lab=vihalf}
C {lab_pin.sym} 1100 1070 0 1 {name=l71 lab=yb2}
C {lab_pin.sym} 1100 1040 0 1 {name=l72 lab=vdd}
T {nfin=16   switch: opened by vihalf} 1040 1090 0 0 0.2 0.2 {}
C {pfet.sym} 0 1300 0 0 {name=N17 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 1270 0 1 {name=l73 lab=vihalfb}
C {lab_pin.sym} -20 1300 0 0 {name=l74 lab=vihalf}
C {lab_pin.sym} 20 1330 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=l76 lab=vdd}
T {nfin=1   inverter} -40 1350 0 0 0.2 0.2 {}
C {nfet.sym} 360 1300 0 0 {name=N18 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 380 1270 0 1 {name=l77 lab=vihalfb}
C {lab_pin.sym} 340 1300 0 0 {name=l78 lab=vihalf}
C {lab_pin.sym} 380 1330 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 380 1300 0 1 {name=l80 lab=vss}
T {nfin=1   inverter} 320 1350 0 0 0.2 0.2 {}
