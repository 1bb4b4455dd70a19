v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=tp}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=tn}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=vtune}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=vvar0}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=vvar1}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=vvar2}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=viso}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C0p model=cap_cmim w=10.0u l=10.0u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l1 lab=tp}
C {lab_pin.sym} 200 30 0 1 {name=l2 lab=gp0}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C0n model=cap_cmim w=10.0u l=10.0u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=tn}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=gn0}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 450 0 0 0 {name=M0p l=0.5u w=12u ng=4 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 470 -30 0 1 {name=l5 lab=vtune}
C {lab_pin.sym} 430 0 0 0 {name=l6 lab=gp0}
C {lab_pin.sym} 470 30 0 1 {name=l7 lab=vtune}
C {lab_pin.sym} 470 0 0 1 {name=l8 lab=vtune}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 0 0 0 {name=M0n l=0.5u w=12u ng=4 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vtune}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=gn0}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vtune}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vtune}
C {sg13g2_pr/rppd.sym} 750 0 0 0 {name=R0p w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 -30 0 1 {name=l13 lab=gp0}
C {lab_pin.sym} 750 30 0 1 {name=l14 lab=vvar0}
C {sg13g2_pr/rppd.sym} 850 0 0 0 {name=R0n w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 -30 0 1 {name=l15 lab=gn0}
C {lab_pin.sym} 850 30 0 1 {name=l16 lab=vvar0}
C {sg13g2_pr/cap_cpara.sym} 950 0 0 0 {name=CW0p model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 950 -30 0 1 {name=l17 lab=gp0}
C {lab_pin.sym} 950 30 0 1 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 0 0 0 {name=CW0n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1050 -30 0 1 {name=l19 lab=gn0}
C {lab_pin.sym} 1050 30 0 1 {name=l20 lab=vss}
T {wire estimate} 970 -10 0 0 0.2 0.2 {}
T {wire estimate} 1070 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=C1p model=cap_cmim w=10.0u l=10.0u m=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 1 {name=l21 lab=tp}
C {lab_pin.sym} 200 330 0 1 {name=l22 lab=gp1}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=C1n model=cap_cmim w=10.0u l=10.0u m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 1 {name=l23 lab=tn}
C {lab_pin.sym} 300 330 0 1 {name=l24 lab=gn1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 450 300 0 0 {name=M1p l=0.5u w=12u ng=4 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 470 270 0 1 {name=l25 lab=vtune}
C {lab_pin.sym} 430 300 0 0 {name=l26 lab=gp1}
C {lab_pin.sym} 470 330 0 1 {name=l27 lab=vtune}
C {lab_pin.sym} 470 300 0 1 {name=l28 lab=vtune}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 300 0 0 {name=M1n l=0.5u w=12u ng=4 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l29 lab=vtune}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=gn1}
C {lab_pin.sym} 620 330 0 1 {name=l31 lab=vtune}
C {lab_pin.sym} 620 300 0 1 {name=l32 lab=vtune}
C {sg13g2_pr/rppd.sym} 750 300 0 0 {name=R1p w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 270 0 1 {name=l33 lab=gp1}
C {lab_pin.sym} 750 330 0 1 {name=l34 lab=vvar1}
C {sg13g2_pr/rppd.sym} 850 300 0 0 {name=R1n w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 270 0 1 {name=l35 lab=gn1}
C {lab_pin.sym} 850 330 0 1 {name=l36 lab=vvar1}
C {sg13g2_pr/cap_cpara.sym} 950 300 0 0 {name=CW1p model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 950 270 0 1 {name=l37 lab=gp1}
C {lab_pin.sym} 950 330 0 1 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 300 0 0 {name=CW1n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1050 270 0 1 {name=l39 lab=gn1}
C {lab_pin.sym} 1050 330 0 1 {name=l40 lab=vss}
T {wire estimate} 970 290 0 0 0.2 0.2 {}
T {wire estimate} 1070 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=C2p model=cap_cmim w=12.91u l=12.91u m=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 1 {name=l41 lab=tp}
C {lab_pin.sym} 200 630 0 1 {name=l42 lab=gp2}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=C2n model=cap_cmim w=12.91u l=12.91u m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 1 {name=l43 lab=tn}
C {lab_pin.sym} 300 630 0 1 {name=l44 lab=gn2}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 450 600 0 0 {name=M2p l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 470 570 0 1 {name=l45 lab=vtune}
C {lab_pin.sym} 430 600 0 0 {name=l46 lab=gp2}
C {lab_pin.sym} 470 630 0 1 {name=l47 lab=vtune}
C {lab_pin.sym} 470 600 0 1 {name=l48 lab=vtune}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 600 0 0 {name=M2n l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l49 lab=vtune}
C {lab_pin.sym} 580 600 0 0 {name=l50 lab=gn2}
C {lab_pin.sym} 620 630 0 1 {name=l51 lab=vtune}
C {lab_pin.sym} 620 600 0 1 {name=l52 lab=vtune}
C {sg13g2_pr/rppd.sym} 750 600 0 0 {name=R2p w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 570 0 1 {name=l53 lab=gp2}
C {lab_pin.sym} 750 630 0 1 {name=l54 lab=vvar2}
C {sg13g2_pr/rppd.sym} 850 600 0 0 {name=R2n w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 570 0 1 {name=l55 lab=gn2}
C {lab_pin.sym} 850 630 0 1 {name=l56 lab=vvar2}
C {sg13g2_pr/cap_cpara.sym} 950 600 0 0 {name=CW2p model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 950 570 0 1 {name=l57 lab=gp2}
C {lab_pin.sym} 950 630 0 1 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 600 0 0 {name=CW2n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1050 570 0 1 {name=l59 lab=gn2}
C {lab_pin.sym} 1050 630 0 1 {name=l60 lab=vss}
T {wire estimate} 970 590 0 0 0.2 0.2 {}
T {wire estimate} 1070 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1250 0 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1250 -30 0 1 {name=l61 lab=tp}
C {lab_pin.sym} 1250 30 0 1 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 0 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1350 -30 0 1 {name=l63 lab=tn}
C {lab_pin.sym} 1350 30 0 1 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1450 0 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1450 -30 0 1 {name=l65 lab=vtune}
C {lab_pin.sym} 1450 30 0 1 {name=l66 lab=vss}
T {wire estimate} 1270 -10 0 0 0.2 0.2 {}
T {wire estimate} 1370 -10 0 0 0.2 0.2 {}
T {wire estimate} 1470 -10 0 0 0.2 0.2 {}
T {------------------------------------------------------------------------
varactor.sch   Distributed-bias MOS varactor, isolated p-wells
------------------------------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
T {pair k: coupling caps, varactors in their own p-well on vtune, gate bias from vvar k} 150 -80 0 0 0.4 0.4 {}
T {With source, drain and p-well on vtune, a pair steps where vtune is about 0.22 V below its vvar. The taps sit at} 150 -250 0 0 0.3 0.3 {}
T {5/12, 3/5 and 7/8 of vdd. Each oxide sees only gate to vtune, so the top pair can sit above 3/4 of vdd. viso (vdd) reverse biases both well junctions.} 150 -225 0 0 0.3 0.3 {}
T {The kit RF symbol carries rfmode=1 (RF and NQS model of sg13_lv_nmos) into the netlist, where the plain symbol drops it.} 150 -200 0 0 0.3 0.3 {}
T {Junction areas: as, ad, ps and pd are left at 0, so the PDK model computes them from w and ng.} 150 -165 0 0 0.3 0.3 {}
C {sg13g2_pr/isolbox.sym} 1150 0 0 0 {name=D0 model=isolbox l=16.3u w=8.1u spiceprefix=X}
C {lab_pin.sym} 1150 -60 0 1 {name=l70 lab=vtune}
C {lab_pin.sym} 1150 0 0 1 {name=l71 lab=viso}
C {lab_pin.sym} 1150 60 0 1 {name=l72 lab=vss}
T {isolbox 8.1 x 16.3 um: M0p and M0n (12 um, four 3 um fingers each),} 1180 -40 0 0 0.2 0.2 {}
T {the p-well tap and 1 um of well enclosure, inside the 1.05 um isolation ring} 1180 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1150 300 0 0 {name=D1 model=isolbox l=16.3u w=8.1u spiceprefix=X}
C {lab_pin.sym} 1150 240 0 1 {name=l73 lab=vtune}
C {lab_pin.sym} 1150 300 0 1 {name=l74 lab=viso}
C {lab_pin.sym} 1150 360 0 1 {name=l75 lab=vss}
T {isolbox 8.1 x 16.3 um: M1p and M1n (12 um, four 3 um fingers each),} 1180 260 0 0 0.2 0.2 {}
T {the p-well tap and 1 um of well enclosure, inside the 1.05 um isolation ring} 1180 280 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1150 600 0 0 {name=D2 model=isolbox l=16.3u w=10.1u spiceprefix=X}
C {lab_pin.sym} 1150 540 0 1 {name=l76 lab=vtune}
C {lab_pin.sym} 1150 600 0 1 {name=l77 lab=viso}
C {lab_pin.sym} 1150 660 0 1 {name=l78 lab=vss}
T {isolbox 10.1 x 16.3 um: M2p and M2n (20 um, four 5 um fingers each),} 1180 560 0 0 0.2 0.2 {}
T {the p-well tap and 1 um of well enclosure, inside the 1.05 um isolation ring} 1180 580 0 0 0.2 0.2 {}
