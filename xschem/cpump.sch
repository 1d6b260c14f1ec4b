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
C {nfet.sym} 1240 0 0 0 {name=Nrcna model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1260 -30 0 0 {name=l253 lab=nr_c}
C {lab_pin.sym} 1220 0 0 0 {name=l254 lab=ibias}
C {lab_pin.sym} 1260 30 0 0 {name=l255 lab=rcn_mid}
C {lab_pin.sym} 1260 0 0 0 {name=l256 lab=vss}
T {nfin=16 l=20n   cascode: twice the source fins for a low Vdsat, drain half of a series pair} 1310 -40 0 0 0.2 0.2 {}
C {nfet.sym} 1240 80 0 0 {name=Nrcnb model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1260 50 0 0 {name=l257 lab=rcn_mid}
C {lab_pin.sym} 1220 80 0 0 {name=l258 lab=ibias}
C {lab_pin.sym} 1260 110 0 0 {name=l259 lab=nr_s}
C {lab_pin.sym} 1260 80 0 0 {name=l260 lab=vss}
T {nfin=16 l=20n   source half of the pair, same fins as the drain half} 1310 40 0 0 0.2 0.2 {}
C {nfet.sym} 1760 0 0 0 {name=Nrsna model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1780 -30 0 0 {name=l261 lab=nr_s}
C {lab_pin.sym} 1740 0 0 0 {name=l262 lab=vbn}
C {lab_pin.sym} 1780 30 0 0 {name=l263 lab=rsn_mid}
C {lab_pin.sym} 1780 0 0 0 {name=l264 lab=vss}
T {nfin=8 l=20n   source: 1.25 uA a fin, drain half of a series pair, fins doubled so the pair keeps the output window at ss} 1830 -40 0 0 0.2 0.2 {}
C {nfet.sym} 1760 80 0 0 {name=Nrsnb model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1780 50 0 0 {name=l265 lab=rsn_mid}
C {lab_pin.sym} 1740 80 0 0 {name=l266 lab=vbn}
C {lab_pin.sym} 1780 110 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 1780 80 0 0 {name=l268 lab=vss}
T {nfin=8 l=20n   source half of the pair, same fins as the drain half} 1830 40 0 0 0.2 0.2 {}
C {nfet.sym} 2280 0 0 0 {name=Nkwn model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2300 -30 0 0 {name=l15 lab=vcp}
C {lab_pin.sym} 2260 0 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 2300 30 0 0 {name=l17 lab=nk_c}
C {lab_pin.sym} 2300 0 0 0 {name=l18 lab=vss}
T {nfin=4   switch replica, always on: copies the switch drop} 2350 -40 0 0 0.2 0.2 {}
C {nfet.sym} 2800 0 0 0 {name=Nkcna model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 2820 -30 0 0 {name=l269 lab=nk_c}
C {lab_pin.sym} 2780 0 0 0 {name=l270 lab=ibias}
C {lab_pin.sym} 2820 30 0 0 {name=l271 lab=kcn_mid}
C {lab_pin.sym} 2820 0 0 0 {name=l272 lab=vss}
T {nfin=16 l=20n   cascode: twice the source fins for a low Vdsat, drain half of a series pair} 2870 -40 0 0 0.2 0.2 {}
C {nfet.sym} 2800 80 0 0 {name=Nkcnb model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 2820 50 0 0 {name=l273 lab=kcn_mid}
C {lab_pin.sym} 2780 80 0 0 {name=l274 lab=ibias}
C {lab_pin.sym} 2820 110 0 0 {name=l275 lab=nk_s}
C {lab_pin.sym} 2820 80 0 0 {name=l276 lab=vss}
T {nfin=16 l=20n   source half of the pair, same fins as the drain half} 2870 40 0 0 0.2 0.2 {}
C {nfet.sym} 3320 0 0 0 {name=Nksna model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 3340 -30 0 0 {name=l277 lab=nk_s}
C {lab_pin.sym} 3300 0 0 0 {name=l278 lab=vbn}
C {lab_pin.sym} 3340 30 0 0 {name=l279 lab=ksn_mid}
C {lab_pin.sym} 3340 0 0 0 {name=l280 lab=vss}
T {nfin=8 l=20n   source: 1.25 uA a fin, drain half of a series pair, fins doubled so the pair keeps the output window at ss} 3390 -40 0 0 0.2 0.2 {}
C {nfet.sym} 3320 80 0 0 {name=Nksnb model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 3340 50 0 0 {name=l281 lab=ksn_mid}
C {lab_pin.sym} 3300 80 0 0 {name=l282 lab=vbn}
C {lab_pin.sym} 3340 110 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 3340 80 0 0 {name=l284 lab=vss}
T {nfin=8 l=20n   source half of the pair, same fins as the drain half} 3390 40 0 0 0.2 0.2 {}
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
C {pfet.sym} 4880 0 0 0 {name=Nrcpa model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 4900 -30 0 0 {name=l285 lab=pr_c}
C {lab_pin.sym} 4860 0 0 0 {name=l286 lab=vcp}
C {lab_pin.sym} 4900 30 0 0 {name=l287 lab=rcp_mid}
C {lab_pin.sym} 4900 0 0 0 {name=l288 lab=vdd}
T {nfin=16 l=20n   cascode: twice the source fins for a low Vdsat, drain half of a series pair} 4950 -40 0 0 0.2 0.2 {}
C {pfet.sym} 4880 80 0 0 {name=Nrcpb model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 4900 50 0 0 {name=l289 lab=rcp_mid}
C {lab_pin.sym} 4860 80 0 0 {name=l290 lab=vcp}
C {lab_pin.sym} 4900 110 0 0 {name=l291 lab=pr_s}
C {lab_pin.sym} 4900 80 0 0 {name=l292 lab=vdd}
T {nfin=16 l=20n   source half of the pair, same fins as the drain half} 4950 40 0 0 0.2 0.2 {}
C {pfet.sym} 200 240 0 0 {name=Nrspa model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 220 210 0 0 {name=l293 lab=pr_s}
C {lab_pin.sym} 180 240 0 0 {name=l294 lab=vbp}
C {lab_pin.sym} 220 270 0 0 {name=l295 lab=rsp_mid}
C {lab_pin.sym} 220 240 0 0 {name=l296 lab=vdd}
T {nfin=8 l=20n   source: 1.25 uA a fin, drain half of a series pair, fins doubled so the pair keeps the output window at ss} 270 200 0 0 0.2 0.2 {}
C {pfet.sym} 200 320 0 0 {name=Nrspb model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 220 290 0 0 {name=l297 lab=rsp_mid}
C {lab_pin.sym} 180 320 0 0 {name=l298 lab=vbp}
C {lab_pin.sym} 220 350 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 220 320 0 0 {name=l300 lab=vdd}
T {nfin=8 l=20n   source half of the pair, same fins as the drain half} 270 280 0 0 0.2 0.2 {}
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
C {nfet.sym} 3320 480 0 0 {name=Nds1na model=nmos_slvt l=20n nfin=28}
C {lab_pin.sym} 3340 450 0 0 {name=l301 lab=nd_s1}
C {lab_pin.sym} 3300 480 0 0 {name=l302 lab=vbn}
C {lab_pin.sym} 3340 510 0 0 {name=l303 lab=ds1n_mid}
C {lab_pin.sym} 3340 480 0 0 {name=l304 lab=vss}
T {nfin=28 l=20n   source: 35 uA, 3.5x the reference, drain half of a series pair, fins doubled so the pair keeps the output window at ss} 3390 440 0 0 0.2 0.2 {}
C {nfet.sym} 3320 560 0 0 {name=Nds1nb model=nmos_slvt l=20n nfin=28}
C {lab_pin.sym} 3340 530 0 0 {name=l305 lab=ds1n_mid}
C {lab_pin.sym} 3300 560 0 0 {name=l306 lab=vbn}
C {lab_pin.sym} 3340 590 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 3340 560 0 0 {name=l308 lab=vss}
T {nfin=28 l=20n   source half of the pair, same fins as the drain half} 3390 520 0 0 0.2 0.2 {}
C {nfet.sym} 3840 480 0 0 {name=Ndc1na model=nmos_slvt l=20n nfin=56}
C {lab_pin.sym} 3860 450 0 0 {name=l309 lab=nd_c1}
C {lab_pin.sym} 3820 480 0 0 {name=l310 lab=ibias}
C {lab_pin.sym} 3860 510 0 0 {name=l311 lab=dc1n_mid}
C {lab_pin.sym} 3860 480 0 0 {name=l312 lab=vss}
T {nfin=56 l=20n   cascode: 3.5x the reference cascode, drain half of a series pair, held at 56 fins because more would slow the switched node and cut the charge per ps at ff} 3910 440 0 0 0.2 0.2 {}
C {nfet.sym} 3840 560 0 0 {name=Ndc1nb model=nmos_slvt l=20n nfin=56}
C {lab_pin.sym} 3860 530 0 0 {name=l313 lab=dc1n_mid}
C {lab_pin.sym} 3820 560 0 0 {name=l314 lab=ibias}
C {lab_pin.sym} 3860 590 0 0 {name=l315 lab=nd_s1}
C {lab_pin.sym} 3860 560 0 0 {name=l316 lab=vss}
T {nfin=56 l=20n   source half of the pair, same fins as the drain half} 3910 520 0 0 0.2 0.2 {}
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
C {nfet.sym} 200 720 0 0 {name=Nds2na model=nmos_slvt l=20n nfin=28}
C {lab_pin.sym} 220 690 0 0 {name=l317 lab=nd_s2}
C {lab_pin.sym} 180 720 0 0 {name=l318 lab=vbn2}
C {lab_pin.sym} 220 750 0 0 {name=l319 lab=ds2n_mid}
C {lab_pin.sym} 220 720 0 0 {name=l320 lab=vss}
T {nfin=28 l=20n   source: 35 uA, 3.5x the reference, drain half of a series pair, fins doubled so the pair keeps the output window at ss} 270 680 0 0 0.2 0.2 {}
C {nfet.sym} 200 800 0 0 {name=Nds2nb model=nmos_slvt l=20n nfin=28}
C {lab_pin.sym} 220 770 0 0 {name=l321 lab=ds2n_mid}
C {lab_pin.sym} 180 800 0 0 {name=l322 lab=vbn2}
C {lab_pin.sym} 220 830 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l324 lab=vss}
T {nfin=28 l=20n   source half of the pair, same fins as the drain half} 270 760 0 0 0.2 0.2 {}
C {nfet.sym} 720 720 0 0 {name=Ndc2na model=nmos_slvt l=20n nfin=56}
C {lab_pin.sym} 740 690 0 0 {name=l325 lab=nd_c2}
C {lab_pin.sym} 700 720 0 0 {name=l326 lab=vcn2}
C {lab_pin.sym} 740 750 0 0 {name=l327 lab=dc2n_mid}
C {lab_pin.sym} 740 720 0 0 {name=l328 lab=vss}
T {nfin=56 l=20n   cascode: 3.5x the reference cascode, drain half of a series pair, held at 56 fins because more would slow the switched node and cut the charge per ps at ff} 790 680 0 0 0.2 0.2 {}
C {nfet.sym} 720 800 0 0 {name=Ndc2nb model=nmos_slvt l=20n nfin=56}
C {lab_pin.sym} 740 770 0 0 {name=l329 lab=dc2n_mid}
C {lab_pin.sym} 700 800 0 0 {name=l330 lab=vcn2}
C {lab_pin.sym} 740 830 0 0 {name=l331 lab=nd_s2}
C {lab_pin.sym} 740 800 0 0 {name=l332 lab=vss}
T {nfin=56 l=20n   source half of the pair, same fins as the drain half} 790 760 0 0 0.2 0.2 {}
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
C {pfet.sym} 2280 720 0 0 {name=Nus1pa model=pmos_slvt l=20n nfin=28}
C {lab_pin.sym} 2300 690 0 0 {name=l333 lab=pu_s1}
C {lab_pin.sym} 2260 720 0 0 {name=l334 lab=vbp}
C {lab_pin.sym} 2300 750 0 0 {name=l335 lab=us1p_mid}
C {lab_pin.sym} 2300 720 0 0 {name=l336 lab=vdd}
T {nfin=28 l=20n   source: 35 uA, 3.5x the reference, drain half of a series pair, fins doubled so the pair keeps the output window at ss} 2350 680 0 0 0.2 0.2 {}
C {pfet.sym} 2280 800 0 0 {name=Nus1pb model=pmos_slvt l=20n nfin=28}
C {lab_pin.sym} 2300 770 0 0 {name=l337 lab=us1p_mid}
C {lab_pin.sym} 2260 800 0 0 {name=l338 lab=vbp}
C {lab_pin.sym} 2300 830 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 2300 800 0 0 {name=l340 lab=vdd}
T {nfin=28 l=20n   source half of the pair, same fins as the drain half} 2350 760 0 0 0.2 0.2 {}
C {pfet.sym} 2800 720 0 0 {name=Nuc1pa model=pmos_slvt l=20n nfin=56}
C {lab_pin.sym} 2820 690 0 0 {name=l341 lab=pu_c1}
C {lab_pin.sym} 2780 720 0 0 {name=l342 lab=vcp}
C {lab_pin.sym} 2820 750 0 0 {name=l343 lab=uc1p_mid}
C {lab_pin.sym} 2820 720 0 0 {name=l344 lab=vdd}
T {nfin=56 l=20n   cascode: 3.5x the reference cascode, drain half of a series pair, held at 56 fins because more would slow the switched node and cut the charge per ps at ff} 2870 680 0 0 0.2 0.2 {}
C {pfet.sym} 2800 800 0 0 {name=Nuc1pb model=pmos_slvt l=20n nfin=56}
C {lab_pin.sym} 2820 770 0 0 {name=l345 lab=uc1p_mid}
C {lab_pin.sym} 2780 800 0 0 {name=l346 lab=vcp}
C {lab_pin.sym} 2820 830 0 0 {name=l347 lab=pu_s1}
C {lab_pin.sym} 2820 800 0 0 {name=l348 lab=vdd}
T {nfin=56 l=20n   source half of the pair, same fins as the drain half} 2870 760 0 0 0.2 0.2 {}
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
C {pfet.sym} 4360 720 0 0 {name=Nus2pa model=pmos_slvt l=20n nfin=28}
C {lab_pin.sym} 4380 690 0 0 {name=l349 lab=pu_s2}
C {lab_pin.sym} 4340 720 0 0 {name=l350 lab=vbp2}
C {lab_pin.sym} 4380 750 0 0 {name=l351 lab=us2p_mid}
C {lab_pin.sym} 4380 720 0 0 {name=l352 lab=vdd}
T {nfin=28 l=20n   source: 35 uA, 3.5x the reference, drain half of a series pair, fins doubled so the pair keeps the output window at ss} 4430 680 0 0 0.2 0.2 {}
C {pfet.sym} 4360 800 0 0 {name=Nus2pb model=pmos_slvt l=20n nfin=28}
C {lab_pin.sym} 4380 770 0 0 {name=l353 lab=us2p_mid}
C {lab_pin.sym} 4340 800 0 0 {name=l354 lab=vbp2}
C {lab_pin.sym} 4380 830 0 0 {name=l355 lab=vdd}
C {lab_pin.sym} 4380 800 0 0 {name=l356 lab=vdd}
T {nfin=28 l=20n   source half of the pair, same fins as the drain half} 4430 760 0 0 0.2 0.2 {}
C {pfet.sym} 4880 720 0 0 {name=Nuc2pa model=pmos_slvt l=20n nfin=56}
C {lab_pin.sym} 4900 690 0 0 {name=l357 lab=pu_c2}
C {lab_pin.sym} 4860 720 0 0 {name=l358 lab=vcp2}
C {lab_pin.sym} 4900 750 0 0 {name=l359 lab=uc2p_mid}
C {lab_pin.sym} 4900 720 0 0 {name=l360 lab=vdd}
T {nfin=56 l=20n   cascode: 3.5x the reference cascode, drain half of a series pair, held at 56 fins because more would slow the switched node and cut the charge per ps at ff} 4950 680 0 0 0.2 0.2 {}
C {pfet.sym} 4880 800 0 0 {name=Nuc2pb model=pmos_slvt l=20n nfin=56}
C {lab_pin.sym} 4900 770 0 0 {name=l361 lab=uc2p_mid}
C {lab_pin.sym} 4860 800 0 0 {name=l362 lab=vcp2}
C {lab_pin.sym} 4900 830 0 0 {name=l363 lab=pu_s2}
C {lab_pin.sym} 4900 800 0 0 {name=l364 lab=vdd}
T {nfin=56 l=20n   source half of the pair, same fins as the drain half} 4950 760 0 0 0.2 0.2 {}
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
C {pfet.sym} 1240 960 0 0 {name=Nxspa model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1260 930 0 0 {name=l365 lab=px_s}
C {lab_pin.sym} 1220 960 0 0 {name=l366 lab=vbp}
C {lab_pin.sym} 1260 990 0 0 {name=l367 lab=xsp_mid}
C {lab_pin.sym} 1260 960 0 0 {name=l368 lab=vdd}
T {nfin=8 l=20n   source: 1.25 uA a fin, drain half of a series pair, fins doubled so the pair keeps the output window at ss} 1310 920 0 0 0.2 0.2 {}
C {pfet.sym} 1240 1040 0 0 {name=Nxspb model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1260 1010 0 0 {name=l369 lab=xsp_mid}
C {lab_pin.sym} 1220 1040 0 0 {name=l370 lab=vbp}
C {lab_pin.sym} 1260 1070 0 0 {name=l371 lab=vdd}
C {lab_pin.sym} 1260 1040 0 0 {name=l372 lab=vdd}
T {nfin=8 l=20n   source half of the pair, same fins as the drain half} 1310 1000 0 0 0.2 0.2 {}
C {pfet.sym} 1760 960 0 0 {name=Nxcpa model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1780 930 0 0 {name=l373 lab=px_c}
C {lab_pin.sym} 1740 960 0 0 {name=l374 lab=vcp}
C {lab_pin.sym} 1780 990 0 0 {name=l375 lab=xcp_mid}
C {lab_pin.sym} 1780 960 0 0 {name=l376 lab=vdd}
T {nfin=16 l=20n   cascode: twice the source fins for a low Vdsat, drain half of a series pair} 1830 920 0 0 0.2 0.2 {}
C {pfet.sym} 1760 1040 0 0 {name=Nxcpb model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1780 1010 0 0 {name=l377 lab=xcp_mid}
C {lab_pin.sym} 1740 1040 0 0 {name=l378 lab=vcp}
C {lab_pin.sym} 1780 1070 0 0 {name=l379 lab=px_s}
C {lab_pin.sym} 1780 1040 0 0 {name=l380 lab=vdd}
T {nfin=16 l=20n   source half of the pair, same fins as the drain half} 1830 1000 0 0 0.2 0.2 {}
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
C {nfet.sym} 3320 960 0 0 {name=Nxcna model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 3340 930 0 0 {name=l381 lab=nx_c}
C {lab_pin.sym} 3300 960 0 0 {name=l382 lab=ibias}
C {lab_pin.sym} 3340 990 0 0 {name=l383 lab=xcn_mid}
C {lab_pin.sym} 3340 960 0 0 {name=l384 lab=vss}
T {nfin=16 l=20n   cascode: twice the source fins for a low Vdsat, drain half of a series pair} 3390 920 0 0 0.2 0.2 {}
C {nfet.sym} 3320 1040 0 0 {name=Nxcnb model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 3340 1010 0 0 {name=l385 lab=xcn_mid}
C {lab_pin.sym} 3300 1040 0 0 {name=l386 lab=ibias}
C {lab_pin.sym} 3340 1070 0 0 {name=l387 lab=nx_s}
C {lab_pin.sym} 3340 1040 0 0 {name=l388 lab=vss}
T {nfin=16 l=20n   source half of the pair, same fins as the drain half} 3390 1000 0 0 0.2 0.2 {}
C {nfet.sym} 3840 960 0 0 {name=Nxsna model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 3860 930 0 0 {name=l389 lab=nx_s}
C {lab_pin.sym} 3820 960 0 0 {name=l390 lab=vbn}
C {lab_pin.sym} 3860 990 0 0 {name=l391 lab=xsn_mid}
C {lab_pin.sym} 3860 960 0 0 {name=l392 lab=vss}
T {nfin=8 l=20n   source: 1.25 uA a fin, drain half of a series pair, fins doubled so the pair keeps the output window at ss} 3910 920 0 0 0.2 0.2 {}
C {nfet.sym} 3840 1040 0 0 {name=Nxsnb model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 3860 1010 0 0 {name=l393 lab=xsn_mid}
C {lab_pin.sym} 3820 1040 0 0 {name=l394 lab=vbn}
C {lab_pin.sym} 3860 1070 0 0 {name=l395 lab=vss}
C {lab_pin.sym} 3860 1040 0 0 {name=l396 lab=vss}
T {nfin=8 l=20n   source half of the pair, same fins as the drain half} 3910 1000 0 0 0.2 0.2 {}
T {Both amplifiers steer current into vbp until rep equals out, so up matches down at every out. Each tail bounds the trim to 25 % of the PMOS reference, and the pairs cover opposite ends of the window.} 4360 960 0 0 0.25 0.25 {}
C {nfet.sym} 4880 960 0 0 {name=Natna model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 4900 930 0 0 {name=l397 lab=na_t}
C {lab_pin.sym} 4860 960 0 0 {name=l398 lab=vbn}
C {lab_pin.sym} 4900 990 0 0 {name=l399 lab=atn_mid}
C {lab_pin.sym} 4900 960 0 0 {name=l400 lab=vss}
T {nfin=2 l=20n   tail 2.5 uA, drain half of a series pair, fins doubled so the pair keeps the output window at ss} 4950 920 0 0 0.2 0.2 {}
C {nfet.sym} 4880 1040 0 0 {name=Natnb model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 4900 1010 0 0 {name=l401 lab=atn_mid}
C {lab_pin.sym} 4860 1040 0 0 {name=l402 lab=vbn}
C {lab_pin.sym} 4900 1070 0 0 {name=l403 lab=vss}
C {lab_pin.sym} 4900 1040 0 0 {name=l404 lab=vss}
T {nfin=2 l=20n   source half of the pair, same fins as the drain half} 4950 1000 0 0 0.2 0.2 {}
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
C {pfet.sym} 1240 1200 0 0 {name=Narpa model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1260 1170 0 0 {name=l405 lab=na_r}
C {lab_pin.sym} 1220 1200 0 0 {name=l406 lab=na_r}
C {lab_pin.sym} 1260 1230 0 0 {name=l407 lab=arp_mid}
C {lab_pin.sym} 1260 1200 0 0 {name=l408 lab=vdd}
T {nfin=1 l=20n   mirror load, drain half of a series pair that stands for one 40 nm gate} 1310 1160 0 0 0.2 0.2 {}
C {pfet.sym} 1240 1280 0 0 {name=Narpb model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1260 1250 0 0 {name=l409 lab=arp_mid}
C {lab_pin.sym} 1220 1280 0 0 {name=l410 lab=na_r}
C {lab_pin.sym} 1260 1310 0 0 {name=l411 lab=vdd}
C {lab_pin.sym} 1260 1280 0 0 {name=l412 lab=vdd}
T {nfin=1 l=20n   source half of the pair, same fins as the drain half} 1310 1240 0 0 0.2 0.2 {}
C {pfet.sym} 1760 1200 0 0 {name=Naopa model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1780 1170 0 0 {name=l413 lab=vbp}
C {lab_pin.sym} 1740 1200 0 0 {name=l414 lab=na_r}
C {lab_pin.sym} 1780 1230 0 0 {name=l415 lab=aop_mid}
C {lab_pin.sym} 1780 1200 0 0 {name=l416 lab=vdd}
T {nfin=1 l=20n   mirror load, drain half of a series pair that stands for one 40 nm gate} 1830 1160 0 0 0.2 0.2 {}
C {pfet.sym} 1760 1280 0 0 {name=Naopb model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1780 1250 0 0 {name=l417 lab=aop_mid}
C {lab_pin.sym} 1740 1280 0 0 {name=l418 lab=na_r}
C {lab_pin.sym} 1780 1310 0 0 {name=l419 lab=vdd}
C {lab_pin.sym} 1780 1280 0 0 {name=l420 lab=vdd}
T {nfin=1 l=20n   source half of the pair, same fins as the drain half} 1830 1240 0 0 0.2 0.2 {}
C {pfet.sym} 2280 1200 0 0 {name=Natpa model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2300 1170 0 0 {name=l421 lab=pa_t}
C {lab_pin.sym} 2260 1200 0 0 {name=l422 lab=vbp}
C {lab_pin.sym} 2300 1230 0 0 {name=l423 lab=atp_mid}
C {lab_pin.sym} 2300 1200 0 0 {name=l424 lab=vdd}
T {nfin=2 l=20n   tail 2.5 uA, drain half of a series pair, fins doubled so the pair keeps the output window at ss} 2350 1160 0 0 0.2 0.2 {}
C {pfet.sym} 2280 1280 0 0 {name=Natpb model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2300 1250 0 0 {name=l425 lab=atp_mid}
C {lab_pin.sym} 2260 1280 0 0 {name=l426 lab=vbp}
C {lab_pin.sym} 2300 1310 0 0 {name=l427 lab=vdd}
C {lab_pin.sym} 2300 1280 0 0 {name=l428 lab=vdd}
T {nfin=2 l=20n   source half of the pair, same fins as the drain half} 2350 1240 0 0 0.2 0.2 {}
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
C {nfet.sym} 3840 1200 0 0 {name=Nar2na model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3860 1170 0 0 {name=l429 lab=pa_r}
C {lab_pin.sym} 3820 1200 0 0 {name=l430 lab=pa_r}
C {lab_pin.sym} 3860 1230 0 0 {name=l431 lab=ar2n_mid}
C {lab_pin.sym} 3860 1200 0 0 {name=l432 lab=vss}
T {nfin=1 l=20n   mirror load, drain half of a series pair that stands for one 40 nm gate} 3910 1160 0 0 0.2 0.2 {}
C {nfet.sym} 3840 1280 0 0 {name=Nar2nb model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3860 1250 0 0 {name=l433 lab=ar2n_mid}
C {lab_pin.sym} 3820 1280 0 0 {name=l434 lab=pa_r}
C {lab_pin.sym} 3860 1310 0 0 {name=l435 lab=vss}
C {lab_pin.sym} 3860 1280 0 0 {name=l436 lab=vss}
T {nfin=1 l=20n   source half of the pair, same fins as the drain half} 3910 1240 0 0 0.2 0.2 {}
C {nfet.sym} 4360 1200 0 0 {name=Nao2na model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4380 1170 0 0 {name=l437 lab=vbp}
C {lab_pin.sym} 4340 1200 0 0 {name=l438 lab=pa_r}
C {lab_pin.sym} 4380 1230 0 0 {name=l439 lab=ao2n_mid}
C {lab_pin.sym} 4380 1200 0 0 {name=l440 lab=vss}
T {nfin=1 l=20n   mirror load, drain half of a series pair that stands for one 40 nm gate} 4430 1160 0 0 0.2 0.2 {}
C {nfet.sym} 4360 1280 0 0 {name=Nao2nb model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4380 1250 0 0 {name=l441 lab=ao2n_mid}
C {lab_pin.sym} 4340 1280 0 0 {name=l442 lab=pa_r}
C {lab_pin.sym} 4380 1310 0 0 {name=l443 lab=vss}
C {lab_pin.sym} 4380 1280 0 0 {name=l444 lab=vss}
T {nfin=1 l=20n   source half of the pair, same fins as the drain half} 4430 1240 0 0 0.2 0.2 {}
C {nfet.sym} 4880 1200 0 0 {name=Nbtna model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 4900 1170 0 0 {name=l445 lab=bt}
C {lab_pin.sym} 4860 1200 0 0 {name=l446 lab=vbn}
C {lab_pin.sym} 4900 1230 0 0 {name=l447 lab=btn_mid}
C {lab_pin.sym} 4900 1200 0 0 {name=l448 lab=vss}
T {nfin=48 l=20n   follower tail, 60 uA: sinks or sources the whole 35 uA the switches steer, drain half of a series pair, fins doubled so the pair keeps the output window at ss} 4950 1160 0 0 0.2 0.2 {}
C {nfet.sym} 4880 1280 0 0 {name=Nbtnb model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 4900 1250 0 0 {name=l449 lab=btn_mid}
C {lab_pin.sym} 4860 1280 0 0 {name=l450 lab=vbn}
C {lab_pin.sym} 4900 1310 0 0 {name=l451 lab=vss}
C {lab_pin.sym} 4900 1280 0 0 {name=l452 lab=vss}
T {nfin=48 l=20n   source half of the pair, same fins as the drain half} 4950 1240 0 0 0.2 0.2 {}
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
C {pfet.sym} 1240 1440 0 0 {name=Nbapa model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1260 1410 0 0 {name=l453 lab=ba}
C {lab_pin.sym} 1220 1440 0 0 {name=l454 lab=ba}
C {lab_pin.sym} 1260 1470 0 0 {name=l455 lab=bap_mid}
C {lab_pin.sym} 1260 1440 0 0 {name=l456 lab=vdd}
T {nfin=12 l=20n   mirror load, 2.5 uA a fin, drain half of a series pair that stands for one 40 nm gate} 1310 1400 0 0 0.2 0.2 {}
C {pfet.sym} 1240 1520 0 0 {name=Nbapb model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1260 1490 0 0 {name=l457 lab=bap_mid}
C {lab_pin.sym} 1220 1520 0 0 {name=l458 lab=ba}
C {lab_pin.sym} 1260 1550 0 0 {name=l459 lab=vdd}
C {lab_pin.sym} 1260 1520 0 0 {name=l460 lab=vdd}
T {nfin=12 l=20n   source half of the pair, same fins as the drain half} 1310 1480 0 0 0.2 0.2 {}
C {pfet.sym} 1760 1440 0 0 {name=Nbbpa model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1780 1410 0 0 {name=l461 lab=dummy}
C {lab_pin.sym} 1740 1440 0 0 {name=l462 lab=ba}
C {lab_pin.sym} 1780 1470 0 0 {name=l463 lab=bbp_mid}
C {lab_pin.sym} 1780 1440 0 0 {name=l464 lab=vdd}
T {nfin=12 l=20n   mirror output, sources up to the whole tail into dummy, drain half of a series pair that stands for one 40 nm gate} 1830 1400 0 0 0.2 0.2 {}
C {pfet.sym} 1760 1520 0 0 {name=Nbbpb model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1780 1490 0 0 {name=l465 lab=bbp_mid}
C {lab_pin.sym} 1740 1520 0 0 {name=l466 lab=ba}
C {lab_pin.sym} 1780 1550 0 0 {name=l467 lab=vdd}
C {lab_pin.sym} 1780 1520 0 0 {name=l468 lab=vdd}
T {nfin=12 l=20n   source half of the pair, same fins as the drain half} 1830 1480 0 0 0.2 0.2 {}
C {capa.sym} 2280 1440 0 0 {name=Cd value="'400f*cap_scale'" m=1}
C {lab_pin.sym} 2280 1410 0 0 {name=l247 lab=dummy}
C {lab_pin.sym} 2280 1470 0 0 {name=l248 lab=vss}
T {400f: holds dummy near out through a 150 ps pulse, while the follower catches up.
Doubled from 200f, since the drain junctions on the switch nodes turn the dummy sag into
lost charge (94.3 % of the DC current per ps at 94 ps and ff with 200f)} 2320 1400 0 0 0.2 0.2 {}
C {nfet.sym} 2800 1440 0 0 {name=Nbtn2a model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 2820 1410 0 0 {name=l469 lab=bt}
C {lab_pin.sym} 2780 1440 0 0 {name=l470 lab=vbn2}
C {lab_pin.sym} 2820 1470 0 0 {name=l471 lab=btn2_mid}
C {lab_pin.sym} 2820 1440 0 0 {name=l472 lab=vss}
T {nfin=48 l=20n   second follower tail on vbn2, 120 uA in all with icp2x, drain half of a series pair, fins doubled so the pair keeps the output window at ss} 2870 1400 0 0 0.2 0.2 {}
C {nfet.sym} 2800 1520 0 0 {name=Nbtn2b model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 2820 1490 0 0 {name=l473 lab=btn2_mid}
C {lab_pin.sym} 2780 1520 0 0 {name=l474 lab=vbn2}
C {lab_pin.sym} 2820 1550 0 0 {name=l475 lab=vss}
C {lab_pin.sym} 2820 1520 0 0 {name=l476 lab=vss}
T {nfin=48 l=20n   source half of the pair, same fins as the drain half} 2870 1480 0 0 0.2 0.2 {}
