v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -120 -300 0 0 {name=p1 lab=inp}
C {iopin.sym} -120 -270 0 0 {name=p2 lab=inn}
C {iopin.sym} -120 -240 0 0 {name=p3 lab=out}
C {iopin.sym} -120 -210 0 0 {name=p4 lab=vdd}
C {iopin.sym} -120 -180 0 0 {name=p5 lab=vss}
T {inp: AC coupling and self-biased stage} 160 -90 0 0 0.3 0.3 {}
C {capa.sym} 200 0 0 0 {name=C1 value="'20f*cap_scale'" m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=ap}
T {20f: coupling, ap keeps 0.98 of the ring swing} 230 34 0 0 0.2 0.2 {}
C {res.sym} 200 160 0 0 {name=R1 value="'500k*res_scale'" m=1}
C {lab_pin.sym} 200 130 0 0 {name=l3 lab=ap}
C {lab_pin.sym} 200 190 0 0 {name=l4 lab=bp}
T {500k: trip-point bias, ring sees 24k to 51k} 230 194 0 0 0.2 0.2 {}
C {pfet.sym} 200 320 0 0 {name=N1 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 220 290 0 0 {name=l5 lab=bp}
C {lab_pin.sym} 180 320 0 0 {name=l6 lab=ap}
C {lab_pin.sym} 220 350 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 320 0 0 {name=l8 lab=vdd}
T {nfin=2   first gain stage, self-biased, load on ring under 1 fF} 230 354 0 0 0.2 0.2 {}
C {nfet.sym} 200 480 0 0 {name=N2 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 220 450 0 0 {name=l9 lab=bp}
C {lab_pin.sym} 180 480 0 0 {name=l10 lab=ap}
C {lab_pin.sym} 220 510 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 480 0 0 {name=l12 lab=vss}
T {nfin=2   first gain stage, self-biased, load on ring under 1 fF} 230 514 0 0 0.2 0.2 {}
T {inp: second stage} 500 -90 0 0 0.3 0.3 {}
C {pfet.sym} 540 0 0 0 {name=N3 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 560 -30 0 0 {name=l13 lab=cp}
C {lab_pin.sym} 520 0 0 0 {name=l14 lab=bp}
C {lab_pin.sym} 560 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 560 0 0 0 {name=l16 lab=vdd}
T {nfin=3   second stage, trip 22 mV high: idle cp = 1} 570 34 0 0 0.2 0.2 {}
C {nfet.sym} 540 160 0 0 {name=N4 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 560 130 0 0 {name=l17 lab=cp}
C {lab_pin.sym} 520 160 0 0 {name=l18 lab=bp}
C {lab_pin.sym} 560 190 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 560 160 0 0 {name=l20 lab=vss}
T {nfin=2   second stage, trip 22 mV high: idle cp = 1} 570 194 0 0 0.2 0.2 {}
T {inn: AC coupling and self-biased stage} 840 -90 0 0 0.3 0.3 {}
C {capa.sym} 880 0 0 0 {name=C2 value="'20f*cap_scale'" m=1}
C {lab_pin.sym} 880 -30 0 0 {name=l21 lab=inn}
C {lab_pin.sym} 880 30 0 0 {name=l22 lab=an}
T {20f: coupling, an keeps 0.98 of the ring swing} 910 34 0 0 0.2 0.2 {}
C {res.sym} 880 160 0 0 {name=R2 value="'500k*res_scale'" m=1}
C {lab_pin.sym} 880 130 0 0 {name=l23 lab=an}
C {lab_pin.sym} 880 190 0 0 {name=l24 lab=bn}
T {500k: trip-point bias, ring sees 24k to 51k} 910 194 0 0 0.2 0.2 {}
C {pfet.sym} 880 320 0 0 {name=N5 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 900 290 0 0 {name=l25 lab=bn}
C {lab_pin.sym} 860 320 0 0 {name=l26 lab=an}
C {lab_pin.sym} 900 350 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 900 320 0 0 {name=l28 lab=vdd}
T {nfin=2   first gain stage, self-biased, load on ring under 1 fF} 910 354 0 0 0.2 0.2 {}
C {nfet.sym} 880 480 0 0 {name=N6 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 900 450 0 0 {name=l29 lab=bn}
C {lab_pin.sym} 860 480 0 0 {name=l30 lab=an}
C {lab_pin.sym} 900 510 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 900 480 0 0 {name=l32 lab=vss}
T {nfin=2   first gain stage, self-biased, load on ring under 1 fF} 910 514 0 0 0.2 0.2 {}
T {inn: second stage} 1180 -90 0 0 0.3 0.3 {}
C {pfet.sym} 1220 0 0 0 {name=N7 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1240 -30 0 0 {name=l33 lab=cn}
C {lab_pin.sym} 1200 0 0 0 {name=l34 lab=bn}
C {lab_pin.sym} 1240 30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l36 lab=vdd}
T {nfin=2   second stage, trip 22 mV low: idle cn = 0} 1250 34 0 0 0.2 0.2 {}
C {nfet.sym} 1220 160 0 0 {name=N8 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1240 130 0 0 {name=l37 lab=cn}
C {lab_pin.sym} 1200 160 0 0 {name=l38 lab=bn}
C {lab_pin.sym} 1240 190 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1240 160 0 0 {name=l40 lab=vss}
T {nfin=3   second stage, trip 22 mV low: idle cn = 0} 1250 194 0 0 0.2 0.2 {}
T {The second stages are skewed so that an idle buffer rests at cp = 1, cn = 0. At mid-rail the TSPC stages would oscillate on their own, and the DC operating point would not converge.} 160 -160 0 0 0.25 0.25 {}
T {cross-couple} 1520 -90 0 0 0.3 0.3 {}
C {pfet.sym} 1560 0 0 0 {name=N9 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1580 -30 0 0 {name=l41 lab=cn}
C {lab_pin.sym} 1540 0 0 0 {name=l42 lab=cp}
C {lab_pin.sym} 1580 30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l44 lab=vdd}
T {nfin=1   weak cross-couple: holds cp, cn complementary} 1590 34 0 0 0.2 0.2 {}
C {nfet.sym} 1560 160 0 0 {name=N10 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1580 130 0 0 {name=l45 lab=cn}
C {lab_pin.sym} 1540 160 0 0 {name=l46 lab=cp}
C {lab_pin.sym} 1580 190 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1580 160 0 0 {name=l48 lab=vss}
T {nfin=1   weak cross-couple: holds cp, cn complementary} 1590 194 0 0 0.2 0.2 {}
C {pfet.sym} 1560 320 0 0 {name=N11 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1580 290 0 0 {name=l49 lab=cp}
C {lab_pin.sym} 1540 320 0 0 {name=l50 lab=cn}
C {lab_pin.sym} 1580 350 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1580 320 0 0 {name=l52 lab=vdd}
T {nfin=1   weak cross-couple: holds cp, cn complementary} 1590 354 0 0 0.2 0.2 {}
C {nfet.sym} 1560 480 0 0 {name=N12 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1580 450 0 0 {name=l53 lab=cp}
C {lab_pin.sym} 1540 480 0 0 {name=l54 lab=cn}
C {lab_pin.sym} 1580 510 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1580 480 0 0 {name=l56 lab=vss}
T {nfin=1   weak cross-couple: holds cp, cn complementary} 1590 514 0 0 0.2 0.2 {}
T {output and its dummy} 1860 -90 0 0 0.3 0.3 {}
C {pfet.sym} 1900 0 0 0 {name=N13 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1920 -30 0 0 {name=l57 lab=out}
C {lab_pin.sym} 1880 0 0 0 {name=l58 lab=cp}
C {lab_pin.sym} 1920 30 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1920 0 0 0 {name=l60 lab=vdd}
T {nfin=2   drives the four clocked gates of div2} 1930 34 0 0 0.2 0.2 {}
C {nfet.sym} 1900 160 0 0 {name=N14 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1920 130 0 0 {name=l61 lab=out}
C {lab_pin.sym} 1880 160 0 0 {name=l62 lab=cp}
C {lab_pin.sym} 1920 190 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1920 160 0 0 {name=l64 lab=vss}
T {nfin=2   drives the four clocked gates of div2} 1930 194 0 0 0.2 0.2 {}
C {pfet.sym} 1900 320 0 0 {name=N15 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1920 290 0 0 {name=l65 lab=outb}
C {lab_pin.sym} 1880 320 0 0 {name=l66 lab=cn}
C {lab_pin.sym} 1920 350 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1920 320 0 0 {name=l68 lab=vdd}
T {nfin=2   dummy: matches the load on cp} 1930 354 0 0 0.2 0.2 {}
C {nfet.sym} 1900 480 0 0 {name=N16 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1920 450 0 0 {name=l69 lab=outb}
C {lab_pin.sym} 1880 480 0 0 {name=l70 lab=cn}
C {lab_pin.sym} 1920 510 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1920 480 0 0 {name=l72 lab=vss}
T {nfin=2   dummy: matches the load on cp} 1930 514 0 0 0.2 0.2 {}
