v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -120 -560 0 0 {name=p1 lab=up}
C {iopin.sym} -120 -530 0 0 {name=p2 lab=upb}
C {iopin.sym} -120 -500 0 0 {name=p3 lab=dn}
C {iopin.sym} -120 -470 0 0 {name=p4 lab=dnb}
C {iopin.sym} -120 -440 0 0 {name=p5 lab=ibias}
C {iopin.sym} -120 -410 0 0 {name=p6 lab=icp2x}
C {iopin.sym} -120 -380 0 0 {name=p7 lab=out}
C {iopin.sym} -120 -350 0 0 {name=p8 lab=vdd}
C {iopin.sym} -120 -320 0 0 {name=p9 lab=vss}
C {res.sym} 200 0 0 0 {name=Rn value="'3k*res_scale'" m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=vbn}
T {3k: source Vds is I R plus the cascode Vgs deficit} 240 -40 0 0 0.2 0.2 {}
C {nfet.sym} 720 0 0 0 {name=Nrwn model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 740 -30 0 0 {name=l3 lab=vbn}
C {lab_pin.sym} 700 0 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 740 30 0 0 {name=l5 lab=nr_c}
C {lab_pin.sym} 740 0 0 0 {name=l6 lab=vss}
T {nfin=4   switch replica, always on: copies the switch drop} 790 -40 0 0 0.2 0.2 {}
C {nfet.sym} 1240 0 0 0 {name=Nrcn model=nmos_slvt l=40n nfin=16}
C {lab_pin.sym} 1260 -30 0 0 {name=l7 lab=nr_c}
C {lab_pin.sym} 1220 0 0 0 {name=l8 lab=ibias}
C {lab_pin.sym} 1260 30 0 0 {name=l9 lab=nr_s}
C {lab_pin.sym} 1260 0 0 0 {name=l10 lab=vss}
T {nfin=16 l=40n   cascode: 4x the source fins for a low Vdsat} 1310 -40 0 0 0.2 0.2 {}
C {nfet.sym} 1760 0 0 0 {name=Nrsn model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1780 -30 0 0 {name=l11 lab=nr_s}
C {lab_pin.sym} 1740 0 0 0 {name=l12 lab=vbn}
C {lab_pin.sym} 1780 30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=vss}
T {nfin=4 l=40n   source: 2.5 uA a fin, 2x L} 1830 -40 0 0 0.2 0.2 {}
C {nfet.sym} 2280 0 0 0 {name=Nkwn model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2300 -30 0 0 {name=l15 lab=vcp}
C {lab_pin.sym} 2260 0 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 2300 30 0 0 {name=l17 lab=nk_c}
C {lab_pin.sym} 2300 0 0 0 {name=l18 lab=vss}
T {nfin=4   switch replica, always on: copies the switch drop} 2350 -40 0 0 0.2 0.2 {}
C {nfet.sym} 2800 0 0 0 {name=Nkcn model=nmos_slvt l=40n nfin=16}
C {lab_pin.sym} 2820 -30 0 0 {name=l19 lab=nk_c}
C {lab_pin.sym} 2780 0 0 0 {name=l20 lab=ibias}
C {lab_pin.sym} 2820 30 0 0 {name=l21 lab=nk_s}
C {lab_pin.sym} 2820 0 0 0 {name=l22 lab=vss}
T {nfin=16 l=40n   cascode: 4x the source fins for a low Vdsat} 2870 -40 0 0 0.2 0.2 {}
C {nfet.sym} 3320 0 0 0 {name=Nksn model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 3340 -30 0 0 {name=l23 lab=nk_s}
C {lab_pin.sym} 3300 0 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 3340 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 3340 0 0 0 {name=l26 lab=vss}
T {nfin=4 l=40n   source: 2.5 uA a fin, 2x L} 3390 -40 0 0 0.2 0.2 {}
C {res.sym} 3840 0 0 0 {name=Rp value="'3k*res_scale'" m=1}
C {lab_pin.sym} 3840 -30 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} 3840 30 0 0 {name=l28 lab=vcp}
T {3k: source Vds is I R plus the cascode Vgs deficit} 3880 -40 0 0 0.2 0.2 {}
C {pfet.sym} 4360 0 0 0 {name=Nrwp model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 4380 -30 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} 4340 0 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 4380 30 0 0 {name=l31 lab=pr_c}
C {lab_pin.sym} 4380 0 0 0 {name=l32 lab=vdd}
T {nfin=4   switch replica, always on: copies the switch drop} 4430 -40 0 0 0.2 0.2 {}
C {pfet.sym} 4880 0 0 0 {name=Nrcp model=pmos_slvt l=40n nfin=16}
C {lab_pin.sym} 4900 -30 0 0 {name=l33 lab=pr_c}
C {lab_pin.sym} 4860 0 0 0 {name=l34 lab=vcp}
C {lab_pin.sym} 4900 30 0 0 {name=l35 lab=pr_s}
C {lab_pin.sym} 4900 0 0 0 {name=l36 lab=vdd}
T {nfin=16 l=40n   cascode: 4x the source fins for a low Vdsat} 4950 -40 0 0 0.2 0.2 {}
C {pfet.sym} 200 240 0 0 {name=Nrsp model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 220 210 0 0 {name=l37 lab=pr_s}
C {lab_pin.sym} 180 240 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 220 270 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 220 240 0 0 {name=l40 lab=vdd}
T {nfin=4 l=40n   source: 2.5 uA a fin, 2x L} 270 200 0 0 0.2 0.2 {}
C {capa.sym} 720 240 0 0 {name=Cp value="'50f*cap_scale'" m=1}
C {lab_pin.sym} 720 210 0 0 {name=l41 lab=vbp}
C {lab_pin.sym} 720 270 0 0 {name=l42 lab=vdd}
T {50f: trim loop pole, and holds vbp against switch kicks} 760 200 0 0 0.2 0.2 {}
C {nfet.sym} 1240 240 0 0 {name=Nen model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1260 210 0 0 {name=l43 lab=icp2xb}
C {lab_pin.sym} 1220 240 0 0 {name=l44 lab=icp2x}
C {lab_pin.sym} 1260 270 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1260 240 0 0 {name=l46 lab=vss}
T {static control} 1310 200 0 0 0.2 0.2 {}
C {pfet.sym} 1760 240 0 0 {name=Nep model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1780 210 0 0 {name=l47 lab=icp2xb}
C {lab_pin.sym} 1740 240 0 0 {name=l48 lab=icp2x}
C {lab_pin.sym} 1780 270 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1780 240 0 0 {name=l50 lab=vdd}
T {static control} 1830 200 0 0 0.2 0.2 {}
C {nfet.sym} 2280 240 0 0 {name=Nenn model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2300 210 0 0 {name=l51 lab=vcn2}
C {lab_pin.sym} 2260 240 0 0 {name=l52 lab=icp2x}
C {lab_pin.sym} 2300 270 0 0 {name=l53 lab=ibias}
C {lab_pin.sym} 2300 240 0 0 {name=l54 lab=vss}
T {pass vcn when icp2x} 2350 200 0 0 0.2 0.2 {}
C {pfet.sym} 2800 240 0 0 {name=Nenp model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2820 210 0 0 {name=l55 lab=vcn2}
C {lab_pin.sym} 2780 240 0 0 {name=l56 lab=icp2xb}
C {lab_pin.sym} 2820 270 0 0 {name=l57 lab=ibias}
C {lab_pin.sym} 2820 240 0 0 {name=l58 lab=vdd}
T {pass vcn when icp2x} 2870 200 0 0 0.2 0.2 {}
C {nfet.sym} 3320 240 0 0 {name=Noffn model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3340 210 0 0 {name=l59 lab=vcn2}
C {lab_pin.sym} 3300 240 0 0 {name=l60 lab=icp2xb}
C {lab_pin.sym} 3340 270 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 3340 240 0 0 {name=l62 lab=vss}
T {cascode off} 3390 200 0 0 0.2 0.2 {}
C {nfet.sym} 3840 240 0 0 {name=Nepn model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3860 210 0 0 {name=l63 lab=vcp2}
C {lab_pin.sym} 3820 240 0 0 {name=l64 lab=icp2x}
C {lab_pin.sym} 3860 270 0 0 {name=l65 lab=vcp}
C {lab_pin.sym} 3860 240 0 0 {name=l66 lab=vss}
T {pass vcp when icp2x} 3910 200 0 0 0.2 0.2 {}
C {pfet.sym} 4360 240 0 0 {name=Nepp model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4380 210 0 0 {name=l67 lab=vcp2}
C {lab_pin.sym} 4340 240 0 0 {name=l68 lab=icp2xb}
C {lab_pin.sym} 4380 270 0 0 {name=l69 lab=vcp}
C {lab_pin.sym} 4380 240 0 0 {name=l70 lab=vdd}
T {pass vcp when icp2x} 4430 200 0 0 0.2 0.2 {}
C {pfet.sym} 4880 240 0 0 {name=Noffp model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4900 210 0 0 {name=l71 lab=vcp2}
C {lab_pin.sym} 4860 240 0 0 {name=l72 lab=icp2x}
C {lab_pin.sym} 4900 270 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 4900 240 0 0 {name=l74 lab=vdd}
T {cascode off} 4950 200 0 0 0.2 0.2 {}
C {nfet.sym} 200 480 0 0 {name=Nbnn model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 220 450 0 0 {name=l75 lab=vbn2}
C {lab_pin.sym} 180 480 0 0 {name=l76 lab=icp2x}
C {lab_pin.sym} 220 510 0 0 {name=l77 lab=vbn}
C {lab_pin.sym} 220 480 0 0 {name=l78 lab=vss}
T {pass vbn when icp2x} 270 440 0 0 0.2 0.2 {}
C {pfet.sym} 720 480 0 0 {name=Nbnp model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 740 450 0 0 {name=l79 lab=vbn2}
C {lab_pin.sym} 700 480 0 0 {name=l80 lab=icp2xb}
C {lab_pin.sym} 740 510 0 0 {name=l81 lab=vbn}
C {lab_pin.sym} 740 480 0 0 {name=l82 lab=vdd}
T {pass vbn when icp2x} 790 440 0 0 0.2 0.2 {}
C {nfet.sym} 1240 480 0 0 {name=Nboffn model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1260 450 0 0 {name=l83 lab=vbn2}
C {lab_pin.sym} 1220 480 0 0 {name=l84 lab=icp2xb}
C {lab_pin.sym} 1260 510 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1260 480 0 0 {name=l86 lab=vss}
T {source off too: a lone off cascode leaks 1 uA at ss} 1310 440 0 0 0.2 0.2 {}
C {nfet.sym} 1760 480 0 0 {name=Nbpn model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1780 450 0 0 {name=l87 lab=vbp2}
C {lab_pin.sym} 1740 480 0 0 {name=l88 lab=icp2x}
C {lab_pin.sym} 1780 510 0 0 {name=l89 lab=vbp}
C {lab_pin.sym} 1780 480 0 0 {name=l90 lab=vss}
T {pass vbp when icp2x} 1830 440 0 0 0.2 0.2 {}
C {pfet.sym} 2280 480 0 0 {name=Nbpp model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2300 450 0 0 {name=l91 lab=vbp2}
C {lab_pin.sym} 2260 480 0 0 {name=l92 lab=icp2xb}
C {lab_pin.sym} 2300 510 0 0 {name=l93 lab=vbp}
C {lab_pin.sym} 2300 480 0 0 {name=l94 lab=vdd}
T {pass vbp when icp2x} 2350 440 0 0 0.2 0.2 {}
C {pfet.sym} 2800 480 0 0 {name=Nboffp model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2820 450 0 0 {name=l95 lab=vbp2}
C {lab_pin.sym} 2780 480 0 0 {name=l96 lab=icp2x}
C {lab_pin.sym} 2820 510 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 2820 480 0 0 {name=l98 lab=vdd}
T {source off too: a lone off cascode leaks 1 uA at ss} 2870 440 0 0 0.2 0.2 {}
C {nfet.sym} 3320 480 0 0 {name=Nds1n model=nmos_slvt l=40n nfin=14}
C {lab_pin.sym} 3340 450 0 0 {name=l99 lab=nd_s1}
C {lab_pin.sym} 3300 480 0 0 {name=l100 lab=vbn}
C {lab_pin.sym} 3340 510 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 3340 480 0 0 {name=l102 lab=vss}
T {nfin=14 l=40n   source: 35 uA, 3.5x the reference} 3390 440 0 0 0.2 0.2 {}
C {nfet.sym} 3840 480 0 0 {name=Ndc1n model=nmos_slvt l=40n nfin=56}
C {lab_pin.sym} 3860 450 0 0 {name=l103 lab=nd_c1}
C {lab_pin.sym} 3820 480 0 0 {name=l104 lab=ibias}
C {lab_pin.sym} 3860 510 0 0 {name=l105 lab=nd_s1}
C {lab_pin.sym} 3860 480 0 0 {name=l106 lab=vss}
T {nfin=56 l=40n   cascode: 3.5x the reference} 3910 440 0 0 0.2 0.2 {}
C {nfet.sym} 4360 480 0 0 {name=Ndo1n model=nmos_slvt l=20n nfin=14}
C {lab_pin.sym} 4380 450 0 0 {name=l107 lab=out}
C {lab_pin.sym} 4340 480 0 0 {name=l108 lab=dn}
C {lab_pin.sym} 4380 510 0 0 {name=l109 lab=nd_c1}
C {lab_pin.sym} 4380 480 0 0 {name=l110 lab=vss}
T {nfin=14   steering switch: 15 mV drop at 35 uA} 4430 440 0 0 0.2 0.2 {}
C {nfet.sym} 4880 480 0 0 {name=Ndd1n model=nmos_slvt l=20n nfin=14}
C {lab_pin.sym} 4900 450 0 0 {name=l111 lab=dummy}
C {lab_pin.sym} 4860 480 0 0 {name=l112 lab=dnb}
C {lab_pin.sym} 4900 510 0 0 {name=l113 lab=nd_c1}
C {lab_pin.sym} 4900 480 0 0 {name=l114 lab=vss}
T {nfin=14   steering switch: 15 mV drop at 35 uA} 4950 440 0 0 0.2 0.2 {}
C {nfet.sym} 200 720 0 0 {name=Nds2n model=nmos_slvt l=40n nfin=14}
C {lab_pin.sym} 220 690 0 0 {name=l115 lab=nd_s2}
C {lab_pin.sym} 180 720 0 0 {name=l116 lab=vbn2}
C {lab_pin.sym} 220 750 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 220 720 0 0 {name=l118 lab=vss}
T {nfin=14 l=40n   source: 35 uA, 3.5x the reference} 270 680 0 0 0.2 0.2 {}
C {nfet.sym} 720 720 0 0 {name=Ndc2n model=nmos_slvt l=40n nfin=56}
C {lab_pin.sym} 740 690 0 0 {name=l119 lab=nd_c2}
C {lab_pin.sym} 700 720 0 0 {name=l120 lab=vcn2}
C {lab_pin.sym} 740 750 0 0 {name=l121 lab=nd_s2}
C {lab_pin.sym} 740 720 0 0 {name=l122 lab=vss}
T {nfin=56 l=40n   cascode: 3.5x the reference} 790 680 0 0 0.2 0.2 {}
C {nfet.sym} 1240 720 0 0 {name=Ndo2n model=nmos_slvt l=20n nfin=14}
C {lab_pin.sym} 1260 690 0 0 {name=l123 lab=out}
C {lab_pin.sym} 1220 720 0 0 {name=l124 lab=dn}
C {lab_pin.sym} 1260 750 0 0 {name=l125 lab=nd_c2}
C {lab_pin.sym} 1260 720 0 0 {name=l126 lab=vss}
T {nfin=14   steering switch: 15 mV drop at 35 uA} 1310 680 0 0 0.2 0.2 {}
C {nfet.sym} 1760 720 0 0 {name=Ndd2n model=nmos_slvt l=20n nfin=14}
C {lab_pin.sym} 1780 690 0 0 {name=l127 lab=dummy}
C {lab_pin.sym} 1740 720 0 0 {name=l128 lab=dnb}
C {lab_pin.sym} 1780 750 0 0 {name=l129 lab=nd_c2}
C {lab_pin.sym} 1780 720 0 0 {name=l130 lab=vss}
T {nfin=14   steering switch: 15 mV drop at 35 uA} 1830 680 0 0 0.2 0.2 {}
C {pfet.sym} 2280 720 0 0 {name=Nus1p model=pmos_slvt l=40n nfin=14}
C {lab_pin.sym} 2300 690 0 0 {name=l131 lab=pu_s1}
C {lab_pin.sym} 2260 720 0 0 {name=l132 lab=vbp}
C {lab_pin.sym} 2300 750 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 2300 720 0 0 {name=l134 lab=vdd}
T {nfin=14 l=40n   source: 35 uA, 3.5x the reference} 2350 680 0 0 0.2 0.2 {}
C {pfet.sym} 2800 720 0 0 {name=Nuc1p model=pmos_slvt l=40n nfin=56}
C {lab_pin.sym} 2820 690 0 0 {name=l135 lab=pu_c1}
C {lab_pin.sym} 2780 720 0 0 {name=l136 lab=vcp}
C {lab_pin.sym} 2820 750 0 0 {name=l137 lab=pu_s1}
C {lab_pin.sym} 2820 720 0 0 {name=l138 lab=vdd}
T {nfin=56 l=40n   cascode: 3.5x the reference} 2870 680 0 0 0.2 0.2 {}
C {pfet.sym} 3320 720 0 0 {name=Nuo1p model=pmos_slvt l=20n nfin=14}
C {lab_pin.sym} 3340 690 0 0 {name=l139 lab=out}
C {lab_pin.sym} 3300 720 0 0 {name=l140 lab=upb}
C {lab_pin.sym} 3340 750 0 0 {name=l141 lab=pu_c1}
C {lab_pin.sym} 3340 720 0 0 {name=l142 lab=vdd}
T {nfin=14   steering switch: 15 mV drop at 35 uA} 3390 680 0 0 0.2 0.2 {}
C {pfet.sym} 3840 720 0 0 {name=Nud1p model=pmos_slvt l=20n nfin=14}
C {lab_pin.sym} 3860 690 0 0 {name=l143 lab=dummy}
C {lab_pin.sym} 3820 720 0 0 {name=l144 lab=up}
C {lab_pin.sym} 3860 750 0 0 {name=l145 lab=pu_c1}
C {lab_pin.sym} 3860 720 0 0 {name=l146 lab=vdd}
T {nfin=14   steering switch: 15 mV drop at 35 uA} 3910 680 0 0 0.2 0.2 {}
C {pfet.sym} 4360 720 0 0 {name=Nus2p model=pmos_slvt l=40n nfin=14}
C {lab_pin.sym} 4380 690 0 0 {name=l147 lab=pu_s2}
C {lab_pin.sym} 4340 720 0 0 {name=l148 lab=vbp2}
C {lab_pin.sym} 4380 750 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 4380 720 0 0 {name=l150 lab=vdd}
T {nfin=14 l=40n   source: 35 uA, 3.5x the reference} 4430 680 0 0 0.2 0.2 {}
C {pfet.sym} 4880 720 0 0 {name=Nuc2p model=pmos_slvt l=40n nfin=56}
C {lab_pin.sym} 4900 690 0 0 {name=l151 lab=pu_c2}
C {lab_pin.sym} 4860 720 0 0 {name=l152 lab=vcp2}
C {lab_pin.sym} 4900 750 0 0 {name=l153 lab=pu_s2}
C {lab_pin.sym} 4900 720 0 0 {name=l154 lab=vdd}
T {nfin=56 l=40n   cascode: 3.5x the reference} 4950 680 0 0 0.2 0.2 {}
C {pfet.sym} 200 960 0 0 {name=Nuo2p model=pmos_slvt l=20n nfin=14}
C {lab_pin.sym} 220 930 0 0 {name=l155 lab=out}
C {lab_pin.sym} 180 960 0 0 {name=l156 lab=upb}
C {lab_pin.sym} 220 990 0 0 {name=l157 lab=pu_c2}
C {lab_pin.sym} 220 960 0 0 {name=l158 lab=vdd}
T {nfin=14   steering switch: 15 mV drop at 35 uA} 270 920 0 0 0.2 0.2 {}
C {pfet.sym} 720 960 0 0 {name=Nud2p model=pmos_slvt l=20n nfin=14}
C {lab_pin.sym} 740 930 0 0 {name=l159 lab=dummy}
C {lab_pin.sym} 700 960 0 0 {name=l160 lab=up}
C {lab_pin.sym} 740 990 0 0 {name=l161 lab=pu_c2}
C {lab_pin.sym} 740 960 0 0 {name=l162 lab=vdd}
T {nfin=14   steering switch: 15 mV drop at 35 uA} 790 920 0 0 0.2 0.2 {}
C {pfet.sym} 1240 960 0 0 {name=Nxsp model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1260 930 0 0 {name=l163 lab=px_s}
C {lab_pin.sym} 1220 960 0 0 {name=l164 lab=vbp}
C {lab_pin.sym} 1260 990 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 1260 960 0 0 {name=l166 lab=vdd}
T {nfin=4 l=40n   source: 2.5 uA a fin, 2x L} 1310 920 0 0 0.2 0.2 {}
C {pfet.sym} 1760 960 0 0 {name=Nxcp model=pmos_slvt l=40n nfin=16}
C {lab_pin.sym} 1780 930 0 0 {name=l167 lab=px_c}
C {lab_pin.sym} 1740 960 0 0 {name=l168 lab=vcp}
C {lab_pin.sym} 1780 990 0 0 {name=l169 lab=px_s}
C {lab_pin.sym} 1780 960 0 0 {name=l170 lab=vdd}
T {nfin=16 l=40n   cascode: 4x the source fins for a low Vdsat} 1830 920 0 0 0.2 0.2 {}
C {pfet.sym} 2280 960 0 0 {name=Nxwp model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2300 930 0 0 {name=l171 lab=rep}
C {lab_pin.sym} 2260 960 0 0 {name=l172 lab=vss}
C {lab_pin.sym} 2300 990 0 0 {name=l173 lab=px_c}
C {lab_pin.sym} 2300 960 0 0 {name=l174 lab=vdd}
T {nfin=4   switch replica, always on: copies the switch drop} 2350 920 0 0 0.2 0.2 {}
C {nfet.sym} 2800 960 0 0 {name=Nxwn model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2820 930 0 0 {name=l175 lab=rep}
C {lab_pin.sym} 2780 960 0 0 {name=l176 lab=vdd}
C {lab_pin.sym} 2820 990 0 0 {name=l177 lab=nx_c}
C {lab_pin.sym} 2820 960 0 0 {name=l178 lab=vss}
T {nfin=4   switch replica, always on: copies the switch drop} 2870 920 0 0 0.2 0.2 {}
C {nfet.sym} 3320 960 0 0 {name=Nxcn model=nmos_slvt l=40n nfin=16}
C {lab_pin.sym} 3340 930 0 0 {name=l179 lab=nx_c}
C {lab_pin.sym} 3300 960 0 0 {name=l180 lab=ibias}
C {lab_pin.sym} 3340 990 0 0 {name=l181 lab=nx_s}
C {lab_pin.sym} 3340 960 0 0 {name=l182 lab=vss}
T {nfin=16 l=40n   cascode: 4x the source fins for a low Vdsat} 3390 920 0 0 0.2 0.2 {}
C {nfet.sym} 3840 960 0 0 {name=Nxsn model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 3860 930 0 0 {name=l183 lab=nx_s}
C {lab_pin.sym} 3820 960 0 0 {name=l184 lab=vbn}
C {lab_pin.sym} 3860 990 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 3860 960 0 0 {name=l186 lab=vss}
T {nfin=4 l=40n   source: 2.5 uA a fin, 2x L} 3910 920 0 0 0.2 0.2 {}
T {Both amplifiers steer current into vbp until rep equals out, so up matches down at every out. Each tail bounds the trim to 25 % of the PMOS reference, and the pairs cover opposite ends of the window.} 4360 960 0 0 0.25 0.25 {}
C {nfet.sym} 4880 960 0 0 {name=Natn model=nmos_slvt l=40n nfin=1}
C {lab_pin.sym} 4900 930 0 0 {name=l187 lab=na_t}
C {lab_pin.sym} 4860 960 0 0 {name=l188 lab=vbn}
C {lab_pin.sym} 4900 990 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 4900 960 0 0 {name=l190 lab=vss}
T {nfin=1 l=40n   tail 2.5 uA} 4950 920 0 0 0.2 0.2 {}
C {nfet.sym} 200 1200 0 0 {name=Narn model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 220 1170 0 0 {name=l191 lab=na_r}
C {lab_pin.sym} 180 1200 0 0 {name=l192 lab=rep}
C {lab_pin.sym} 220 1230 0 0 {name=l193 lab=na_t}
C {lab_pin.sym} 220 1200 0 0 {name=l194 lab=vss}
T {nfin=2   NMOS pair for the upper window} 270 1160 0 0 0.2 0.2 {}
C {nfet.sym} 720 1200 0 0 {name=Naon model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 740 1170 0 0 {name=l195 lab=vbp}
C {lab_pin.sym} 700 1200 0 0 {name=l196 lab=out}
C {lab_pin.sym} 740 1230 0 0 {name=l197 lab=na_t}
C {lab_pin.sym} 740 1200 0 0 {name=l198 lab=vss}
T {nfin=2   NMOS pair for the upper window} 790 1160 0 0 0.2 0.2 {}
C {pfet.sym} 1240 1200 0 0 {name=Narp model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1260 1170 0 0 {name=l199 lab=na_r}
C {lab_pin.sym} 1220 1200 0 0 {name=l200 lab=na_r}
C {lab_pin.sym} 1260 1230 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 1260 1200 0 0 {name=l202 lab=vdd}
T {nfin=1 l=40n   mirror load} 1310 1160 0 0 0.2 0.2 {}
C {pfet.sym} 1760 1200 0 0 {name=Naop model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1780 1170 0 0 {name=l203 lab=vbp}
C {lab_pin.sym} 1740 1200 0 0 {name=l204 lab=na_r}
C {lab_pin.sym} 1780 1230 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 1780 1200 0 0 {name=l206 lab=vdd}
T {nfin=1 l=40n   mirror load} 1830 1160 0 0 0.2 0.2 {}
C {pfet.sym} 2280 1200 0 0 {name=Natp model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 2300 1170 0 0 {name=l207 lab=pa_t}
C {lab_pin.sym} 2260 1200 0 0 {name=l208 lab=vbp}
C {lab_pin.sym} 2300 1230 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 2300 1200 0 0 {name=l210 lab=vdd}
T {nfin=1 l=40n   tail 2.5 uA} 2350 1160 0 0 0.2 0.2 {}
C {pfet.sym} 2800 1200 0 0 {name=Nar2p model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2820 1170 0 0 {name=l211 lab=pa_r}
C {lab_pin.sym} 2780 1200 0 0 {name=l212 lab=rep}
C {lab_pin.sym} 2820 1230 0 0 {name=l213 lab=pa_t}
C {lab_pin.sym} 2820 1200 0 0 {name=l214 lab=vdd}
T {nfin=2   PMOS pair for the lower window} 2870 1160 0 0 0.2 0.2 {}
C {pfet.sym} 3320 1200 0 0 {name=Nao2p model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 3340 1170 0 0 {name=l215 lab=vbp}
C {lab_pin.sym} 3300 1200 0 0 {name=l216 lab=out}
C {lab_pin.sym} 3340 1230 0 0 {name=l217 lab=pa_t}
C {lab_pin.sym} 3340 1200 0 0 {name=l218 lab=vdd}
T {nfin=2   PMOS pair for the lower window} 3390 1160 0 0 0.2 0.2 {}
C {nfet.sym} 3840 1200 0 0 {name=Nar2n model=nmos_slvt l=40n nfin=1}
C {lab_pin.sym} 3860 1170 0 0 {name=l219 lab=pa_r}
C {lab_pin.sym} 3820 1200 0 0 {name=l220 lab=pa_r}
C {lab_pin.sym} 3860 1230 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 3860 1200 0 0 {name=l222 lab=vss}
T {nfin=1 l=40n   mirror load} 3910 1160 0 0 0.2 0.2 {}
C {nfet.sym} 4360 1200 0 0 {name=Nao2n model=nmos_slvt l=40n nfin=1}
C {lab_pin.sym} 4380 1170 0 0 {name=l223 lab=vbp}
C {lab_pin.sym} 4340 1200 0 0 {name=l224 lab=pa_r}
C {lab_pin.sym} 4380 1230 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 4380 1200 0 0 {name=l226 lab=vss}
T {nfin=1 l=40n   mirror load} 4430 1160 0 0 0.2 0.2 {}
C {nfet.sym} 4880 1200 0 0 {name=Nbtn model=nmos_slvt l=40n nfin=24}
C {lab_pin.sym} 4900 1170 0 0 {name=l227 lab=bt}
C {lab_pin.sym} 4860 1200 0 0 {name=l228 lab=vbn}
C {lab_pin.sym} 4900 1230 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 4900 1200 0 0 {name=l230 lab=vss}
T {nfin=24 l=40n   follower tail, 60 uA: sinks or sources the whole 35 uA the switches steer} 4950 1160 0 0 0.2 0.2 {}
C {nfet.sym} 200 1440 0 0 {name=Nban model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 220 1410 0 0 {name=l231 lab=ba}
C {lab_pin.sym} 180 1440 0 0 {name=l232 lab=out}
C {lab_pin.sym} 220 1470 0 0 {name=l233 lab=bt}
C {lab_pin.sym} 220 1440 0 0 {name=l234 lab=vss}
T {nfin=24   input pair, 2.5 uA a fin keeps Vgs low for a low out} 270 1400 0 0 0.2 0.2 {}
C {nfet.sym} 720 1440 0 0 {name=Nbbn model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 740 1410 0 0 {name=l235 lab=dummy}
C {lab_pin.sym} 700 1440 0 0 {name=l236 lab=dummy}
C {lab_pin.sym} 740 1470 0 0 {name=l237 lab=bt}
C {lab_pin.sym} 740 1440 0 0 {name=l238 lab=vss}
T {nfin=24   input pair, unity feedback} 790 1400 0 0 0.2 0.2 {}
C {pfet.sym} 1240 1440 0 0 {name=Nbap model=pmos_slvt l=40n nfin=12}
C {lab_pin.sym} 1260 1410 0 0 {name=l239 lab=ba}
C {lab_pin.sym} 1220 1440 0 0 {name=l240 lab=ba}
C {lab_pin.sym} 1260 1470 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 1260 1440 0 0 {name=l242 lab=vdd}
T {nfin=12 l=40n   mirror load, 2.5 uA a fin} 1310 1400 0 0 0.2 0.2 {}
C {pfet.sym} 1760 1440 0 0 {name=Nbbp model=pmos_slvt l=40n nfin=12}
C {lab_pin.sym} 1780 1410 0 0 {name=l243 lab=dummy}
C {lab_pin.sym} 1740 1440 0 0 {name=l244 lab=ba}
C {lab_pin.sym} 1780 1470 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 1780 1440 0 0 {name=l246 lab=vdd}
T {nfin=12 l=40n   mirror output, sources up to the whole tail into dummy} 1830 1400 0 0 0.2 0.2 {}
C {capa.sym} 2280 1440 0 0 {name=Cd value="'400f*cap_scale'" m=1}
C {lab_pin.sym} 2280 1410 0 0 {name=l247 lab=dummy}
C {lab_pin.sym} 2280 1470 0 0 {name=l248 lab=vss}
T {400f: holds dummy near out through a 150 ps pulse, while the follower catches up.
Doubled from 200f, since the drain junctions on the switch nodes turn the dummy sag into
lost charge (94.3 % of the DC current per ps at 94 ps and ff with 200f)} 2320 1400 0 0 0.2 0.2 {}
C {nfet.sym} 2800 1440 0 0 {name=Nbtn2 model=nmos_slvt l=40n nfin=24}
C {lab_pin.sym} 2820 1410 0 0 {name=l249 lab=bt}
C {lab_pin.sym} 2780 1440 0 0 {name=l250 lab=vbn2}
C {lab_pin.sym} 2820 1470 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 2820 1440 0 0 {name=l252 lab=vss}
T {nfin=24 l=40n   second follower tail on vbn2, 120 uA in all with icp2x} 2870 1400 0 0 0.2 0.2 {}
