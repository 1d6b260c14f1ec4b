v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=iin}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=irep}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=vbp}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=vbn}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -250 0 0 {name=p6 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=40n nfin=32}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iin}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iin}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {nfin=32 l=40n   input diode: density of the replica tail} -40 50 0 0 0.2 0.2 {}
C {nfet.sym} 360 0 0 0 {name=N2 model=nmos_slvt l=40n nfin=32}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=iin}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
T {nfin=32 l=40n   copy of the input current into the load diode} 320 50 0 0 0.2 0.2 {}
C {pfet.sym} 720 0 0 0 {name=N3 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=vbp}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
T {nfin=32   load diode: half a ring load, sets vbp} 680 50 0 0 0.2 0.2 {}
C {pfet.sym} 1080 0 0 0 {name=N4 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=vbp}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vdd}
T {nfin=32   load diode: biased half, tied as a diode} 1040 50 0 0 0.2 0.2 {}
C {pfet.sym} 0 260 0 0 {name=N5 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=rep}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=rep}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=vdd}
T {nfin=32   replica diode load: half of N3 in the ring} -40 310 0 0 0.2 0.2 {}
C {pfet.sym} 360 260 0 0 {name=N6 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 380 230 0 1 {name=l21 lab=rep}
C {lab_pin.sym} 340 260 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 380 290 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 380 260 0 1 {name=l24 lab=vdd}
T {nfin=32   replica biased load: half of N4 in the ring} 320 310 0 0 0.2 0.2 {}
C {nfet.sym} 720 260 0 0 {name=N7 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 740 230 0 1 {name=l25 lab=rep}
C {lab_pin.sym} 700 260 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 740 290 0 1 {name=l27 lab=rtail}
C {lab_pin.sym} 740 260 0 1 {name=l28 lab=vss}
T {nfin=32   replica pair device, fully on} 680 310 0 0 0.2 0.2 {}
C {nfet.sym} 1080 260 0 0 {name=N8 model=nmos_slvt l=40n nfin=32}
C {lab_pin.sym} 1100 230 0 1 {name=l29 lab=rtail}
C {lab_pin.sym} 1060 260 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 1100 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1100 260 0 1 {name=l32 lab=vss}
T {nfin=32 l=40n   replica tail: half a ring tail} 1040 310 0 0 0.2 0.2 {}
C {nfet.sym} 0 520 0 0 {name=N9 model=nmos_slvt l=80n nfin=4}
C {lab_pin.sym} 20 490 0 1 {name=l33 lab=irep}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=irep}
C {lab_pin.sym} 20 550 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=vss}
T {nfin=4 l=80n   amplifier tail diode: 10 uA} -40 570 0 0 0.2 0.2 {}
C {nfet.sym} 360 520 0 0 {name=N10 model=nmos_slvt l=80n nfin=16}
C {lab_pin.sym} 380 490 0 1 {name=l37 lab=atail}
C {lab_pin.sym} 340 520 0 0 {name=l38 lab=irep}
C {lab_pin.sym} 380 550 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 380 520 0 1 {name=l40 lab=vss}
T {nfin=16 l=80n   amplifier tail: 4x irep to settle a band step in 1 ns} 320 570 0 0 0.2 0.2 {}
C {nfet.sym} 720 520 0 0 {name=N11 model=nmos_slvt l=80n nfin=4}
C {lab_pin.sym} 740 490 0 1 {name=l41 lab=am}
C {lab_pin.sym} 700 520 0 0 {name=l42 lab=rep}
C {lab_pin.sym} 740 550 0 1 {name=l43 lab=atail}
C {lab_pin.sym} 740 520 0 1 {name=l44 lab=vss}
T {nfin=4 l=80n   amplifier pair: high Vgs lets vbn swing low} 680 570 0 0 0.2 0.2 {}
C {nfet.sym} 1080 520 0 0 {name=N12 model=nmos_slvt l=80n nfin=4}
C {lab_pin.sym} 1100 490 0 1 {name=l45 lab=vbn}
C {lab_pin.sym} 1060 520 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 1100 550 0 1 {name=l47 lab=atail}
C {lab_pin.sym} 1100 520 0 1 {name=l48 lab=vss}
T {nfin=4 l=80n   amplifier pair: matches N11} 1040 570 0 0 0.2 0.2 {}
C {pfet.sym} 0 780 0 0 {name=N13 model=pmos_slvt l=80n nfin=4}
C {lab_pin.sym} 20 750 0 1 {name=l49 lab=am}
C {lab_pin.sym} -20 780 0 0 {name=l50 lab=am}
C {lab_pin.sym} 20 810 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 780 0 1 {name=l52 lab=vdd}
T {nfin=4 l=80n   amplifier mirror: centres am in the vbn range} -40 830 0 0 0.2 0.2 {}
C {pfet.sym} 360 780 0 0 {name=N14 model=pmos_slvt l=80n nfin=4}
C {lab_pin.sym} 380 750 0 1 {name=l53 lab=vbn}
C {lab_pin.sym} 340 780 0 0 {name=l54 lab=am}
C {lab_pin.sym} 380 810 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 380 780 0 1 {name=l56 lab=vdd}
T {nfin=4 l=80n   amplifier mirror output} 320 830 0 0 0.2 0.2 {}
C {nfet.sym} 720 780 0 0 {name=N15 model=nmos_slvt l=40n nfin=50}
C {lab_pin.sym} 740 750 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 700 780 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 740 810 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 740 780 0 1 {name=l60 lab=vss}
T {nfin=50 l=40n   vbn decoupling: dominant pole, absorbs tail kickback} 680 830 0 0 0.2 0.2 {}
