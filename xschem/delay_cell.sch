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
C {iopin.sym} -200 -220 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 -190 0 0 {name=p8 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {nfin=64   pair: steers the whole tail with 0.1 V left across it} -40 50 0 0 0.2 0.2 {}
C {nfet.sym} 360 0 0 0 {name=N2 model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
T {nfin=64   pair: matches N1} 320 50 0 0 0.2 0.2 {}
C {pfet.sym} 720 0 0 0 {name=N3 model=pmos_slvt l=20n nfin=64}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=outn}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=outn}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
T {nfin=64   diode load: 0.3 V swing at half the tail current} 680 50 0 0 0.2 0.2 {}
C {pfet.sym} 0 260 0 0 {name=N4 model=pmos_slvt l=20n nfin=64}
C {lab_pin.sym} 20 230 0 1 {name=l13 lab=outn}
C {lab_pin.sym} -20 260 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 20 290 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l16 lab=vdd}
T {nfin=64   biased load: equal to the diode for a symmetric load} -40 310 0 0 0.2 0.2 {}
C {pfet.sym} 360 260 0 0 {name=N5 model=pmos_slvt l=20n nfin=64}
C {lab_pin.sym} 380 230 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 340 260 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 380 290 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 380 260 0 1 {name=l20 lab=vdd}
T {nfin=64   diode load: matches N3} 320 310 0 0 0.2 0.2 {}
C {pfet.sym} 720 260 0 0 {name=N6 model=pmos_slvt l=20n nfin=64}
C {lab_pin.sym} 740 230 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 700 260 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 740 290 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 740 260 0 1 {name=l24 lab=vdd}
T {nfin=64   biased load: matches N4} 680 310 0 0 0.2 0.2 {}
C {nfet.sym} 0 520 0 0 {name=N7 model=nmos_slvt l=40n nfin=64}
C {lab_pin.sym} 20 490 0 1 {name=l25 lab=tail}
C {lab_pin.sym} -20 520 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 20 550 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l28 lab=vss}
T {nfin=64 l=40n   tail: 2x replica tail, 2x L for flicker} -40 570 0 0 0.2 0.2 {}
C {nfet.sym} 360 520 0 0 {name=N8 model=nmos_slvt l=40n nfin=380}
C {lab_pin.sym} 380 490 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 340 520 0 0 {name=l30 lab=outp}
C {lab_pin.sym} 380 550 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 380 520 0 1 {name=l32 lab=vss}
T {nfin=380 l=40n   gate load: band 0 at or below 3.0 GHz at ss with full pull, no cap spread} 320 570 0 0 0.2 0.2 {}
C {nfet.sym} 720 520 0 0 {name=N9 model=nmos_slvt l=40n nfin=380}
C {lab_pin.sym} 740 490 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 700 520 0 0 {name=l34 lab=outn}
C {lab_pin.sym} 740 550 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 740 520 0 1 {name=l36 lab=vss}
T {nfin=380 l=40n   gate load: matches N8} 680 570 0 0 0.2 0.2 {}
