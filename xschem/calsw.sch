v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=cpout}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=vctrl}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=vc1}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=vmid}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=cal}
C {iopin.sym} -200 -250 0 0 {name=p6 lab=calb}
C {iopin.sym} -200 -220 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 -190 0 0 {name=p8 lab=vss}
T {SW1 from pump to filter, closed while cal = 0} 0 -90 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=Nsw1n model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=cpout}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=calb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vctrl}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {nfin=32 l=20n   170 ohm at vmid at tt, with Nsw1p} 60 40 0 0 0.2 0.2 {}
C {pfet.sym} 420 0 0 0 {name=Nsw1p model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=cpout}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=cal}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=vctrl}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=vdd}
T {nfin=32 l=20n   PMOS half of SW1} 480 40 0 0 0.2 0.2 {}
T {SW2 drives vc1 to vdd/2 while cal = 1} 0 130 0 0 0.3 0.3 {}
C {res.sym} 0 220 0 0 {name=Rk1 value="'64*res_scale'" m=1}
C {lab_pin.sym} 0 190 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 0 250 0 0 {name=l10 lab=ht}
T {64 ohm   with Nk1, 11 ns clamp of C1 at ss} 60 260 0 0 0.2 0.2 {}
C {nfet.sym} 420 220 0 0 {name=Nk1 model=nmos_lvt l=40n nfin=1250}
C {lab_pin.sym} 440 190 0 0 {name=l11 lab=ht}
C {lab_pin.sym} 400 220 0 0 {name=l12 lab=cal}
C {lab_pin.sym} 440 250 0 0 {name=l13 lab=vc1}
C {lab_pin.sym} 440 220 0 0 {name=l14 lab=vss}
T {nfin=1250 l=40n   625 times the bias vmid switch, lvt for leakage} 480 260 0 0 0.2 0.2 {}
C {pfet.sym} 840 220 0 0 {name=Nk2 model=pmos_lvt l=40n nfin=1875}
C {lab_pin.sym} 860 190 0 0 {name=l15 lab=vc1}
C {lab_pin.sym} 820 220 0 0 {name=l16 lab=calb}
C {lab_pin.sym} 860 250 0 0 {name=l17 lab=lt}
C {lab_pin.sym} 860 220 0 0 {name=l18 lab=vdd}
T {nfin=1875 l=40n   625 times the bias vmid switch, lvt for leakage} 900 260 0 0 0.2 0.2 {}
C {res.sym} 1260 220 0 0 {name=Rk2 value="'64*res_scale'" m=1}
C {lab_pin.sym} 1260 190 0 0 {name=l19 lab=lt}
C {lab_pin.sym} 1260 250 0 0 {name=l20 lab=vss}
T {64 ohm   matched to Rk1} 1320 260 0 0 0.2 0.2 {}
T {SW2 ties vctrl and vmid to vc1 while cal = 1} 0 350 0 0 0.3 0.3 {}
C {nfet.sym} 0 440 0 0 {name=Nl1 model=nmos_lvt l=40n nfin=80}
C {lab_pin.sym} 20 410 0 0 {name=l21 lab=vctrl}
C {lab_pin.sym} -20 440 0 0 {name=l22 lab=cal}
C {lab_pin.sym} 20 470 0 0 {name=l23 lab=vc1}
C {lab_pin.sym} 20 440 0 0 {name=l24 lab=vss}
T {nfin=80 l=40n   vctrl follows vc1 within 1 ns} 60 480 0 0 0.2 0.2 {}
C {pfet.sym} 420 440 0 0 {name=Nl2 model=pmos_lvt l=40n nfin=80}
C {lab_pin.sym} 440 410 0 0 {name=l25 lab=vctrl}
C {lab_pin.sym} 400 440 0 0 {name=l26 lab=calb}
C {lab_pin.sym} 440 470 0 0 {name=l27 lab=vc1}
C {lab_pin.sym} 440 440 0 0 {name=l28 lab=vdd}
T {nfin=80 l=40n   PMOS half of the vctrl link} 480 480 0 0 0.2 0.2 {}
C {nfet.sym} 840 440 0 0 {name=Nt1 model=nmos_lvt l=40n nfin=100}
C {lab_pin.sym} 860 410 0 0 {name=l29 lab=vmid}
C {lab_pin.sym} 820 440 0 0 {name=l30 lab=cal}
C {lab_pin.sym} 860 470 0 0 {name=l31 lab=vc1}
C {lab_pin.sym} 860 440 0 0 {name=l32 lab=vss}
T {nfin=100 l=40n   holds the bias vmid at the driver level} 900 480 0 0 0.2 0.2 {}
C {pfet.sym} 1260 440 0 0 {name=Nt2 model=pmos_lvt l=40n nfin=100}
C {lab_pin.sym} 1280 410 0 0 {name=l33 lab=vmid}
C {lab_pin.sym} 1240 440 0 0 {name=l34 lab=calb}
C {lab_pin.sym} 1280 470 0 0 {name=l35 lab=vc1}
C {lab_pin.sym} 1280 440 0 0 {name=l36 lab=vdd}
T {nfin=100 l=40n   PMOS half of the vmid tie} 1320 480 0 0 0.2 0.2 {}
T {The NMOS sits above vc1 and the PMOS below it, so that both are held at a negative Vgs when open and leak less than 40 nA at 125 C.} 0 660 0 0 0.25 0.25 {}
