v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -120 -300 0 0 {name=p1 lab=clk}
C {iopin.sym} -120 -270 0 0 {name=p2 lab=q}
C {iopin.sym} -120 -240 0 0 {name=p3 lab=qb}
C {iopin.sym} -120 -210 0 0 {name=p4 lab=vdd}
C {iopin.sym} -120 -180 0 0 {name=p5 lab=vss}
T {TSPC flop, o fed back to toggle} 160 -90 0 0 0.3 0.3 {}
C {pfet.sym} 200 0 0 0 {name=N1 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=s1}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=o}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {nfin=2   stage 1 data, 2 fins: toggles past 10 GHz at ss} 230 34 0 0 0.2 0.2 {}
C {pfet.sym} 200 160 0 0 {name=N2 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 220 130 0 0 {name=l5 lab=a}
C {lab_pin.sym} 180 160 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 220 190 0 0 {name=l7 lab=s1}
C {lab_pin.sym} 220 160 0 0 {name=l8 lab=vdd}
T {nfin=2   stage 1 clock} 230 194 0 0 0.2 0.2 {}
C {nfet.sym} 200 320 0 0 {name=N3 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 220 290 0 0 {name=l9 lab=a}
C {lab_pin.sym} 180 320 0 0 {name=l10 lab=o}
C {lab_pin.sym} 220 350 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 320 0 0 {name=l12 lab=vss}
T {nfin=1   stage 1 pull-down} 230 354 0 0 0.2 0.2 {}
C {pfet.sym} 200 480 0 0 {name=N4 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 220 450 0 0 {name=l13 lab=b}
C {lab_pin.sym} 180 480 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 220 510 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 220 480 0 0 {name=l16 lab=vdd}
T {nfin=1   stage 2 precharge} 230 514 0 0 0.2 0.2 {}
C {nfet.sym} 200 640 0 0 {name=N5 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 220 610 0 0 {name=l17 lab=b}
C {lab_pin.sym} 180 640 0 0 {name=l18 lab=a}
C {lab_pin.sym} 220 670 0 0 {name=l19 lab=s2}
C {lab_pin.sym} 220 640 0 0 {name=l20 lab=vss}
T {nfin=2   stage 2 evaluate} 230 674 0 0 0.2 0.2 {}
C {nfet.sym} 200 800 0 0 {name=N6 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 220 770 0 0 {name=l21 lab=s2}
C {lab_pin.sym} 180 800 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 220 830 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l24 lab=vss}
T {nfin=2   stage 2 clock foot} 230 834 0 0 0.2 0.2 {}
C {pfet.sym} 200 960 0 0 {name=N7 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 220 930 0 0 {name=l25 lab=o}
C {lab_pin.sym} 180 960 0 0 {name=l26 lab=b}
C {lab_pin.sym} 220 990 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 220 960 0 0 {name=l28 lab=vdd}
T {nfin=2   stage 3 pull-up} 230 994 0 0 0.2 0.2 {}
C {nfet.sym} 200 1120 0 0 {name=N8 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 220 1090 0 0 {name=l29 lab=o}
C {lab_pin.sym} 180 1120 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 220 1150 0 0 {name=l31 lab=s3}
C {lab_pin.sym} 220 1120 0 0 {name=l32 lab=vss}
T {nfin=2   stage 3 clock} 230 1154 0 0 0.2 0.2 {}
C {nfet.sym} 540 0 0 0 {name=N9 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 560 -30 0 0 {name=l33 lab=s3}
C {lab_pin.sym} 520 0 0 0 {name=l34 lab=b}
C {lab_pin.sym} 560 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 560 0 0 0 {name=l36 lab=vss}
T {nfin=2   stage 3 pull-down} 570 34 0 0 0.2 0.2 {}
T {outputs} 840 -90 0 0 0.3 0.3 {}
C {pfet.sym} 880 0 0 0 {name=N10 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 900 -30 0 0 {name=l37 lab=q}
C {lab_pin.sym} 860 0 0 0 {name=l38 lab=o}
C {lab_pin.sym} 900 30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 900 0 0 0 {name=l40 lab=vdd}
T {nfin=3   drives the counter clock, 24 fins} 910 34 0 0 0.2 0.2 {}
C {nfet.sym} 880 160 0 0 {name=N11 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 900 130 0 0 {name=l41 lab=q}
C {lab_pin.sym} 860 160 0 0 {name=l42 lab=o}
C {lab_pin.sym} 900 190 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 900 160 0 0 {name=l44 lab=vss}
T {nfin=3   drives the counter clock, 24 fins} 910 194 0 0 0.2 0.2 {}
C {pfet.sym} 880 320 0 0 {name=N12 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 900 290 0 0 {name=l45 lab=qb}
C {lab_pin.sym} 860 320 0 0 {name=l46 lab=q}
C {lab_pin.sym} 900 350 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 900 320 0 0 {name=l48 lab=vdd}
T {nfin=1   complement} 910 354 0 0 0.2 0.2 {}
C {nfet.sym} 880 480 0 0 {name=N13 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 900 450 0 0 {name=l49 lab=qb}
C {lab_pin.sym} 860 480 0 0 {name=l50 lab=q}
C {lab_pin.sym} 900 510 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 900 480 0 0 {name=l52 lab=vss}
T {nfin=1   complement} 910 514 0 0 0.2 0.2 {}
