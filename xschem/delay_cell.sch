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
T {pair} 0 -90 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=Npa1 model=nmos_slvt l=20n nfin=128}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {nfin=128 x4   pair: weak inversion for gain, repeated for offset} -40 50 0 0 0.2 0.2 {}
C {nfet.sym} 360 0 0 0 {name=Npa2 model=nmos_slvt l=20n nfin=128}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
T {nfin=128 x4   pair: weak inversion for gain, repeated for offset} 320 50 0 0 0.2 0.2 {}
C {nfet.sym} 720 0 0 0 {name=Npa3 model=nmos_slvt l=20n nfin=128}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=outn}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {nfin=128 x4   pair: weak inversion for gain, repeated for offset} 680 50 0 0 0.2 0.2 {}
C {nfet.sym} 1080 0 0 0 {name=Npa4 model=nmos_slvt l=20n nfin=128}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
T {nfin=128 x4   pair: weak inversion for gain, repeated for offset} 1040 50 0 0 0.2 0.2 {}
C {nfet.sym} 1440 0 0 0 {name=Npb1 model=nmos_slvt l=20n nfin=128}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vss}
T {nfin=128 x4   pair: weak inversion for gain, repeated for offset} 1400 50 0 0 0.2 0.2 {}
C {nfet.sym} 1800 0 0 0 {name=Npb2 model=nmos_slvt l=20n nfin=128}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vss}
T {nfin=128 x4   pair: weak inversion for gain, repeated for offset} 1760 50 0 0 0.2 0.2 {}
C {nfet.sym} 2160 0 0 0 {name=Npb3 model=nmos_slvt l=20n nfin=128}
C {lab_pin.sym} 2180 -30 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 2140 0 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 2180 30 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 2180 0 0 1 {name=l28 lab=vss}
T {nfin=128 x4   pair: weak inversion for gain, repeated for offset} 2120 50 0 0 0.2 0.2 {}
C {nfet.sym} 2520 0 0 0 {name=Npb4 model=nmos_slvt l=20n nfin=128}
C {lab_pin.sym} 2540 -30 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 2500 0 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 2540 30 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 2540 0 0 1 {name=l32 lab=vss}
T {nfin=128 x4   pair: weak inversion for gain, repeated for offset} 2480 50 0 0 0.2 0.2 {}
T {symmetric loads} 0 170 0 0 0.3 0.3 {}
C {pfet.sym} 0 260 0 0 {name=Nda1 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=outn}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=outn}
C {lab_pin.sym} 20 290 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l36 lab=vdd}
T {nfin=16 x2   load diode: below the band 0 tail current at the swing, so the replica keeps control} -40 310 0 0 0.2 0.2 {}
C {pfet.sym} 360 260 0 0 {name=Nda2 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 380 230 0 1 {name=l37 lab=outn}
C {lab_pin.sym} 340 260 0 0 {name=l38 lab=outn}
C {lab_pin.sym} 380 290 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 380 260 0 1 {name=l40 lab=vdd}
T {nfin=16 x2   load diode: below the band 0 tail current at the swing, so the replica keeps control} 320 310 0 0 0.2 0.2 {}
C {pfet.sym} 720 260 0 0 {name=Nba1 model=pmos_slvt l=20n nfin=272}
C {lab_pin.sym} 740 230 0 1 {name=l41 lab=outn}
C {lab_pin.sym} 700 260 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 740 290 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 740 260 0 1 {name=l44 lab=vdd}
T {nfin=272 x2   load set by vbp: Vsg over 0.2 V from band 0, for the replica mirror} 680 310 0 0 0.2 0.2 {}
C {pfet.sym} 1080 260 0 0 {name=Nba2 model=pmos_slvt l=20n nfin=272}
C {lab_pin.sym} 1100 230 0 1 {name=l45 lab=outn}
C {lab_pin.sym} 1060 260 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 1100 290 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1100 260 0 1 {name=l48 lab=vdd}
T {nfin=272 x2   load set by vbp: Vsg over 0.2 V from band 0, for the replica mirror} 1040 310 0 0 0.2 0.2 {}
C {pfet.sym} 1440 260 0 0 {name=Ndb1 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1460 230 0 1 {name=l49 lab=outp}
C {lab_pin.sym} 1420 260 0 0 {name=l50 lab=outp}
C {lab_pin.sym} 1460 290 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1460 260 0 1 {name=l52 lab=vdd}
T {nfin=16 x2   load diode, as on outn} 1400 310 0 0 0.2 0.2 {}
C {pfet.sym} 1800 260 0 0 {name=Ndb2 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1820 230 0 1 {name=l53 lab=outp}
C {lab_pin.sym} 1780 260 0 0 {name=l54 lab=outp}
C {lab_pin.sym} 1820 290 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1820 260 0 1 {name=l56 lab=vdd}
T {nfin=16 x2   load diode, as on outn} 1760 310 0 0 0.2 0.2 {}
C {pfet.sym} 2160 260 0 0 {name=Nbb1 model=pmos_slvt l=20n nfin=272}
C {lab_pin.sym} 2180 230 0 1 {name=l57 lab=outp}
C {lab_pin.sym} 2140 260 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 2180 290 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2180 260 0 1 {name=l60 lab=vdd}
T {nfin=272 x2   load set by vbp, as on outn} 2120 310 0 0 0.2 0.2 {}
C {pfet.sym} 2520 260 0 0 {name=Nbb2 model=pmos_slvt l=20n nfin=272}
C {lab_pin.sym} 2540 230 0 1 {name=l61 lab=outp}
C {lab_pin.sym} 2500 260 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 2540 290 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2540 260 0 1 {name=l64 lab=vdd}
T {nfin=272 x2   load set by vbp, as on outn} 2480 310 0 0 0.2 0.2 {}
T {tail and load capacitors} 0 430 0 0 0.3 0.3 {}
C {nfet.sym} 0 520 0 0 {name=Nt1 model=nmos_slvt l=40n nfin=192}
C {lab_pin.sym} 20 490 0 1 {name=l65 lab=tail}
C {lab_pin.sym} -20 520 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 20 550 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l68 lab=vss}
T {nfin=192 x2 l=40n   tail: 0.07 V over vdssat at ss, band 31} -40 570 0 0 0.2 0.2 {}
C {nfet.sym} 360 520 0 0 {name=Nt2 model=nmos_slvt l=40n nfin=192}
C {lab_pin.sym} 380 490 0 1 {name=l69 lab=tail}
C {lab_pin.sym} 340 520 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 380 550 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 380 520 0 1 {name=l72 lab=vss}
T {nfin=192 x2 l=40n   tail: 0.07 V over vdssat at ss, band 31} 320 570 0 0 0.2 0.2 {}
C {capa.sym} 720 520 0 0 {name=C1 value="'140f*cap_scale'" m=1}
C {lab_pin.sym} 720 490 0 0 {name=l73 lab=outp}
C {lab_pin.sym} 720 550 0 0 {name=l74 lab=vdd}
T {140f   load: sets the band 0 frequency, fixed so alpha stays near 1; scaled with the devices.
Cut from 188f to give back the drain junctions on each output (about 50 fF at tt, 60 fF at ss),
which brought band 31 at ss to 4.2 GHz} 680 570 0 0 0.2 0.2 {}
C {capa.sym} 1080 520 0 0 {name=C2 value="'140f*cap_scale'" m=1}
C {lab_pin.sym} 1080 490 0 0 {name=l75 lab=outn}
C {lab_pin.sym} 1080 550 0 0 {name=l76 lab=vdd}
T {140f   load, as on outp} 1040 570 0 0 0.2 0.2 {}
