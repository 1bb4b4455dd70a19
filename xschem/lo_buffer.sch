v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
lo_buffer.sch   HBT CML buffer into the mixer
------------------------------------------------------------------------} -400 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd_cml}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -640 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -600 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 -560 0 0 {name=p7 lab=iref}
C {ipin.sym} -400 -520 0 0 {name=p8 lab=en}
C {sg13g2_pr/rppd.sym} 0 -460 0 0 {name=RP w=6e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -490 0 1 {name=l1 lab=vdd_cml}
C {lab_pin.sym} 0 -430 0 1 {name=l2 lab=outp}
C {sg13g2_pr/rppd.sym} 120 -460 0 0 {name=RN w=6e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -490 0 1 {name=l3 lab=vdd_cml}
C {lab_pin.sym} 120 -430 0 1 {name=l4 lab=outn}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=QP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=outn}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=base_p}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 -300 0 0 {name=QN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -330 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 580 -300 0 0 {name=l10 lab=base_n}
C {lab_pin.sym} 620 -270 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 620 -300 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 -300 0 0 {name=QP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 -330 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 100 -300 0 0 {name=l14 lab=base_p}
C {lab_pin.sym} 140 -270 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 140 -300 0 1 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 -300 0 0 {name=QN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 -330 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 700 -300 0 0 {name=l18 lab=base_n}
C {lab_pin.sym} 740 -270 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 740 -300 0 1 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 -300 0 0 {name=QP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 -330 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 220 -300 0 0 {name=l22 lab=base_p}
C {lab_pin.sym} 260 -270 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 260 -300 0 1 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 -300 0 0 {name=QN3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 -330 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 820 -300 0 0 {name=l26 lab=base_n}
C {lab_pin.sym} 860 -270 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 860 -300 0 1 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 -300 0 0 {name=QP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 -330 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 340 -300 0 0 {name=l30 lab=base_p}
C {lab_pin.sym} 380 -270 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 380 -300 0 1 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 -300 0 0 {name=QN4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 -330 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 940 -300 0 0 {name=l34 lab=base_n}
C {lab_pin.sym} 980 -270 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 980 -300 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=MT l=1u w=10u ng=2 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l37 lab=tail}
C {lab_pin.sym} -20 -120 0 0 {name=l38 lab=nbias}
C {lab_pin.sym} 20 -90 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 -120 0 1 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 -120 0 0 {name=CWP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 -150 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 200 -90 0 1 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 -120 0 0 {name=CWN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 -150 0 1 {name=l43 lab=outn}
C {lab_pin.sym} 300 -90 0 1 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 -120 0 0 {name=CWT model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 -150 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 400 -90 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MP0 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l47 lab=iref}
C {lab_pin.sym} -20 200 0 0 {name=l48 lab=iref}
C {lab_pin.sym} 20 170 0 1 {name=l49 lab=vdd_cml}
C {lab_pin.sym} 20 200 0 1 {name=l50 lab=vdd_cml}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MP1 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l51 lab=nbias}
C {lab_pin.sym} 180 200 0 0 {name=l52 lab=iref}
C {lab_pin.sym} 220 170 0 1 {name=l53 lab=vdd_cml}
C {lab_pin.sym} 220 200 0 1 {name=l54 lab=vdd_cml}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MN0 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l55 lab=nbias}
C {lab_pin.sym} 380 200 0 0 {name=l56 lab=nbias}
C {lab_pin.sym} 420 230 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MNK l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l59 lab=nbias}
C {lab_pin.sym} 580 200 0 0 {name=l60 lab=off}
C {lab_pin.sym} 620 230 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MPE l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l63 lab=off}
C {lab_pin.sym} 780 200 0 0 {name=l64 lab=iref}
C {lab_pin.sym} 820 170 0 1 {name=l65 lab=vdd_cml}
C {lab_pin.sym} 820 200 0 1 {name=l66 lab=vdd_cml}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MNE l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l67 lab=off}
C {lab_pin.sym} 980 200 0 0 {name=l68 lab=en}
C {lab_pin.sym} 1020 230 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l70 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 -460 0 0 {name=CCP model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -490 0 1 {name=l71 lab=inp}
C {lab_pin.sym} 1200 -430 0 1 {name=l72 lab=base_p}
C {sg13g2_pr/cap_cmim.sym} 1320 -460 0 0 {name=CCN model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 -490 0 1 {name=l73 lab=inn}
C {lab_pin.sym} 1320 -430 0 1 {name=l74 lab=base_n}
C {sg13g2_pr/rppd.sym} 1200 -300 0 0 {name=RBP w=0.5e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -330 0 1 {name=l75 lab=vbase}
C {lab_pin.sym} 1200 -270 0 1 {name=l76 lab=base_p}
C {sg13g2_pr/rppd.sym} 1320 -300 0 0 {name=RBN w=0.5e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -330 0 1 {name=l77 lab=vbase}
C {lab_pin.sym} 1320 -270 0 1 {name=l78 lab=base_n}
C {sg13g2_pr/rppd.sym} 1440 -300 0 0 {name=RS w=1e-6 l=22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -330 0 1 {name=l79 lab=vdd_cml}
C {lab_pin.sym} 1440 -270 0 1 {name=l80 lab=vbase}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MNS l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l81 lab=vbase}
C {lab_pin.sym} 1180 200 0 0 {name=l82 lab=nbias}
C {lab_pin.sym} 1220 230 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l84 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 200 0 0 {name=CD model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 170 0 1 {name=l85 lab=vbase}
C {lab_pin.sym} 1440 230 0 1 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 -120 0 0 {name=CWBP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 -150 0 1 {name=l87 lab=base_p}
C {lab_pin.sym} 500 -90 0 1 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 -120 0 0 {name=CWBN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 -150 0 1 {name=l89 lab=base_n}
C {lab_pin.sym} 600 -90 0 1 {name=l90 lab=vss}
T {output pair} -40 -560 0 0 0.4 0.4 {}
T {wire estimates} 200 -60 0 0 0.2 0.2 {}

T {tail reference and enable} -40 100 0 0 0.4 0.4 {}
T {MPE and MNE lift the 1.2 V enable to the 2.5 V domain, so MNK can clamp nbias} 600 280 0 0 0.2 0.2 {}
T {MOS junction areas are left at 0, so the kit model computes as, ad, ps and pd from w and ng} 0 360 0 0 0.2 0.2 {}
T {rppd loads near 250 ohm: 1.6 mA gives about 0.4 V a side into 200 fF} 240 -490 0 0 0.2 0.2 {}
T {four Nx=1 instances a side, so the per-instance area spread averages} 0 -370 0 0 0.2 0.2 {}
T {1.6 mA tail, m=16 of the 100 uA reference} 40 -100 0 0 0.2 0.2 {}
T {input coupling and base bias} 1160 -560 0 0 0.4 0.4 {}
T {The divider's high output sits at vdd_cml, so the inputs are AC coupled (CC) onto bases
held at vbase, about 0.3 V below vdd_cml, and the conducting device keeps its base-collector
junction well under 0.4 V forward. An emitter follower would shift a whole Vbe and put
1.8 V across an off pair transistor at the fast corner. A DC level shift through a resistor
and a current sink on each base was tried and gave twice the duty spread, from the
sinks' and resistors' mismatch.} 1160 -220 0 0 0.2 0.2 {}
T {RB and CC give about 0.6 ns, so the coupling settles within the divider's start-up} 1160 -620 0 0 0.2 0.2 {}
T {vbase: half a reference current across RS} 1160 280 0 0 0.2 0.2 {}
