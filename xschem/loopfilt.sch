v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {R: zero at 1/(2 pi R C1), 3.45k nominal} 80 -140 0 0 0.2 0.2 {}
T {C1: 70p, slow pole 240 ns at tt} 80 -20 0 0 0.2 0.2 {}
T {C2 = C1/30: ripple filter, 2.33p} 260 -20 0 0 0.2 0.2 {}
C {iopin.sym} -120 -200 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -120 -170 0 0 {name=p2 lab=vc1}
C {iopin.sym} -120 -140 0 0 {name=p3 lab=vdd}
C {iopin.sym} -120 -110 0 0 {name=p4 lab=vss}
C {res.sym} 40 -120 0 0 {name=R1 value="'3.45k*res_scale'" m=1}
C {lab_pin.sym} 40 -150 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 40 -90 0 0 {name=l2 lab=vc1}
C {capa.sym} 40 0 0 0 {name=C1 value="'70p*cap_scale'" m=1}
C {lab_pin.sym} 40 -30 0 0 {name=l3 lab=vc1}
C {lab_pin.sym} 40 30 0 0 {name=l4 lab=vss}
C {capa.sym} 220 0 0 0 {name=C2 value="'2.33p*cap_scale'" m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=vss}
