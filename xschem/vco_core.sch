v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd_osc}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=tp}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=tn}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=tail0}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=tail1}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=tail2}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=tail3}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=tail4}
C {ipin.sym} -400 -220 0 0 {name=p12 lab=tail5}
C {iopin.sym} -400 -200 0 0 {name=p10 lab=iref}
C {ipin.sym} -400 -180 0 0 {name=p11 lab=en}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q1a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=tp}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=bp}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=em}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 170 0 1 {name=l5 lab=tn}
C {lab_pin.sym} 180 200 0 0 {name=l6 lab=bn}
C {lab_pin.sym} 220 230 0 1 {name=l7 lab=em}
C {lab_pin.sym} 220 200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 -30 0 1 {name=l9 lab=tp}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=bp}
C {lab_pin.sym} 340 30 0 1 {name=l11 lab=em}
C {lab_pin.sym} 340 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 200 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 170 0 1 {name=l13 lab=tn}
C {lab_pin.sym} 300 200 0 0 {name=l14 lab=bn}
C {lab_pin.sym} 340 230 0 1 {name=l15 lab=em}
C {lab_pin.sym} 340 200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 440 0 0 0 {name=Q1c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460 -30 0 1 {name=l17 lab=tp}
C {lab_pin.sym} 420 0 0 0 {name=l18 lab=bp}
C {lab_pin.sym} 460 30 0 1 {name=l19 lab=em}
C {lab_pin.sym} 460 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 440 200 0 0 {name=Q2c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460 170 0 1 {name=l21 lab=tn}
C {lab_pin.sym} 420 200 0 0 {name=l22 lab=bn}
C {lab_pin.sym} 460 230 0 1 {name=l23 lab=em}
C {lab_pin.sym} 460 200 0 1 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 0 0 0 {name=Q1d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 580 -30 0 1 {name=l25 lab=tp}
C {lab_pin.sym} 540 0 0 0 {name=l26 lab=bp}
C {lab_pin.sym} 580 30 0 1 {name=l27 lab=em}
C {lab_pin.sym} 580 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 200 0 0 {name=Q2d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 580 170 0 1 {name=l29 lab=tn}
C {lab_pin.sym} 540 200 0 0 {name=l30 lab=bn}
C {lab_pin.sym} 580 230 0 1 {name=l31 lab=em}
C {lab_pin.sym} 580 200 0 1 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1 model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l33 lab=tn}
C {lab_pin.sym} 800 30 0 1 {name=l34 lab=bp}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C2 model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l35 lab=tp}
C {lab_pin.sym} 900 30 0 1 {name=l36 lab=bn}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R1 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l37 lab=bp}
C {lab_pin.sym} 1000 30 0 1 {name=l38 lab=vbase}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=R2 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -30 0 1 {name=l39 lab=bn}
C {lab_pin.sym} 1100 30 0 1 {name=l40 lab=vbase}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R3 w=0.5u l=12.74u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l41 lab=vdd_osc}
C {lab_pin.sym} 1200 30 0 1 {name=l42 lab=vbase}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=R4 w=0.5u l=36.26u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l43 lab=vbase}
C {lab_pin.sym} 1300 30 0 1 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C3 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l45 lab=vbase}
C {lab_pin.sym} 1400 30 0 1 {name=l46 lab=vss}
T {base coupling and bias} 800 -80 0 0 0.4 0.4 {}
T {vbase = 0.74 vdd_osc, and C1 and C2 (11 um) pass only part of the tank swing to the bases, so the forward Vbc stays under 0.4 V.} 800 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 450 0 0 {name=MP1 l=0.5u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l47 lab=vdd_osc}
C {lab_pin.sym} 180 450 0 0 {name=l48 lab=iref}
C {lab_pin.sym} 220 480 0 1 {name=l49 lab=iref}
C {lab_pin.sym} 220 450 0 1 {name=l50 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 450 0 0 {name=MP2 l=0.5u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 370 420 0 1 {name=l51 lab=vdd_osc}
C {lab_pin.sym} 330 450 0 0 {name=l52 lab=iref}
C {lab_pin.sym} 370 480 0 1 {name=l53 lab=nbias}
C {lab_pin.sym} 370 450 0 1 {name=l54 lab=vdd_osc}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 450 0 0 {name=MREF l=0.5u w=1u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 420 0 1 {name=l55 lab=nbias}
C {lab_pin.sym} 630 450 0 0 {name=l56 lab=nbias}
C {lab_pin.sym} 670 480 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 670 450 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 450 0 0 {name=MP3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l59 lab=vdd_osc}
C {lab_pin.sym} 780 450 0 0 {name=l60 lab=en}
C {lab_pin.sym} 820 480 0 1 {name=l61 lab=enb}
C {lab_pin.sym} 820 450 0 1 {name=l62 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 450 0 0 {name=MN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 970 420 0 1 {name=l63 lab=enb}
C {lab_pin.sym} 930 450 0 0 {name=l64 lab=en}
C {lab_pin.sym} 970 480 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 970 450 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 450 0 0 {name=MOFF l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 420 0 1 {name=l67 lab=nbias}
C {lab_pin.sym} 1080 450 0 0 {name=l68 lab=enb}
C {lab_pin.sym} 1120 480 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1120 450 0 1 {name=l70 lab=vss}
T {tail reference and enable} 200 320 0 0 0.4 0.4 {}
T {No switch sits in series with the reference, because a 1.2 V gate over nbias starves MP2.} 200 360 0 0 0.3 0.3 {}
T {With en low, MOFF grounds nbias instead. The hv inverter runs on vdd_osc.} 200 385 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l71 lab=em}
C {lab_pin.sym} 180 700 0 0 {name=l72 lab=tgate0}
C {lab_pin.sym} 220 730 0 1 {name=l73 lab=leg0}
C {lab_pin.sym} 220 700 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 700 0 0 {name=MT0 l=0.5u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 670 0 1 {name=l75 lab=leg0}
C {lab_pin.sym} 330 700 0 0 {name=l76 lab=nbias}
C {lab_pin.sym} 370 730 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 370 700 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 700 0 0 {name=MS1 l=0.13u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l79 lab=em}
C {lab_pin.sym} 480 700 0 0 {name=l80 lab=tgate1}
C {lab_pin.sym} 520 730 0 1 {name=l81 lab=leg1}
C {lab_pin.sym} 520 700 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 700 0 0 {name=MT1 l=0.5u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 670 0 1 {name=l83 lab=leg1}
C {lab_pin.sym} 630 700 0 0 {name=l84 lab=nbias}
C {lab_pin.sym} 670 730 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 670 700 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MS2 l=0.13u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l87 lab=em}
C {lab_pin.sym} 780 700 0 0 {name=l88 lab=tgate2}
C {lab_pin.sym} 820 730 0 1 {name=l89 lab=leg2}
C {lab_pin.sym} 820 700 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 700 0 0 {name=MT2 l=0.5u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 670 0 1 {name=l91 lab=leg2}
C {lab_pin.sym} 930 700 0 0 {name=l92 lab=nbias}
C {lab_pin.sym} 970 730 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 970 700 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 700 0 0 {name=MS3 l=0.13u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 670 0 1 {name=l95 lab=em}
C {lab_pin.sym} 1080 700 0 0 {name=l96 lab=tgate3}
C {lab_pin.sym} 1120 730 0 1 {name=l97 lab=leg3}
C {lab_pin.sym} 1120 700 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 700 0 0 {name=MT3 l=0.5u w=1u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 670 0 1 {name=l99 lab=leg3}
C {lab_pin.sym} 1230 700 0 0 {name=l100 lab=nbias}
C {lab_pin.sym} 1270 730 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1270 700 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=MS4 l=0.13u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l103 lab=em}
C {lab_pin.sym} 1380 700 0 0 {name=l104 lab=tgate4}
C {lab_pin.sym} 1420 730 0 1 {name=l105 lab=leg4}
C {lab_pin.sym} 1420 700 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 700 0 0 {name=MT4 l=0.5u w=1u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 670 0 1 {name=l107 lab=leg4}
C {lab_pin.sym} 1530 700 0 0 {name=l108 lab=nbias}
C {lab_pin.sym} 1570 730 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1570 700 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 700 0 0 {name=MS5 l=0.13u w=2u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 670 0 1 {name=l131 lab=em}
C {lab_pin.sym} 1680 700 0 0 {name=l132 lab=tgate5}
C {lab_pin.sym} 1720 730 0 1 {name=l133 lab=leg5}
C {lab_pin.sym} 1720 700 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 700 0 0 {name=MT5 l=0.5u w=1u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 670 0 1 {name=l135 lab=leg5}
C {lab_pin.sym} 1830 700 0 0 {name=l136 lab=nbias}
C {lab_pin.sym} 1870 730 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1870 700 0 1 {name=l138 lab=vss}
C {sg13g2_pr/rppd.sym} 1700 850 0 0 {name=RS5 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 820 0 1 {name=l139 lab=tail5}
C {lab_pin.sym} 1700 880 0 1 {name=l140 lab=tgate5}
T {tail DAC, about 0.08 mA per LSB at tt} 200 500 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l111 lab=tp}
C {lab_pin.sym} 1500 30 0 1 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l113 lab=tn}
C {lab_pin.sym} 1600 30 0 1 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l115 lab=em}
C {lab_pin.sym} 1700 30 0 1 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l117 lab=bp}
C {lab_pin.sym} 1800 30 0 1 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 0 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=l119 lab=bn}
C {lab_pin.sym} 1900 30 0 1 {name=l120 lab=vss}
T {wire estimate} 1520 -10 0 0 0.2 0.2 {}
T {wire estimate} 1620 -10 0 0 0.2 0.2 {}
T {wire estimate} 1720 -10 0 0 0.2 0.2 {}
T {wire estimate} 1820 -10 0 0 0.2 0.2 {}
T {wire estimate} 1920 -10 0 0 0.2 0.2 {}
T {------------------------------------------------------------------------
vco_core.sch   Cross-coupled HBT pair and tail DAC
------------------------------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
T {cross-coupled pair, four instances a side} 200 -80 0 0 0.4 0.4 {}
T {Junction areas: as, ad, ps and pd are left at 0, so the PDK model computes them from w and ng.} 200 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 850 0 0 {name=RS0 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 820 0 1 {name=l121 lab=tail0}
C {lab_pin.sym} 200 880 0 1 {name=l122 lab=tgate0}
C {sg13g2_pr/rppd.sym} 500 850 0 0 {name=RS1 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 820 0 1 {name=l123 lab=tail1}
C {lab_pin.sym} 500 880 0 1 {name=l124 lab=tgate1}
C {sg13g2_pr/rppd.sym} 800 850 0 0 {name=RS2 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 820 0 1 {name=l125 lab=tail2}
C {lab_pin.sym} 800 880 0 1 {name=l126 lab=tgate2}
C {sg13g2_pr/rppd.sym} 1100 850 0 0 {name=RS3 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 820 0 1 {name=l127 lab=tail3}
C {lab_pin.sym} 1100 880 0 1 {name=l128 lab=tgate3}
C {sg13g2_pr/rppd.sym} 1400 850 0 0 {name=RS4 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 820 0 1 {name=l129 lab=tail4}
C {lab_pin.sym} 1400 880 0 1 {name=l130 lab=tgate4}
T {MT0: 4 units, 1 LSB} 330 760 0 0 0.2 0.2 {}
T {MS0: 1 x 2 um} 180 760 0 0 0.2 0.2 {}
T {MT1: 8 units, 2 LSB} 630 760 0 0 0.2 0.2 {}
T {MS1: 2 x 2 um} 480 760 0 0 0.2 0.2 {}
T {MT2: 16 units, 4 LSB} 930 760 0 0 0.2 0.2 {}
T {MS2: 4 x 2 um} 780 760 0 0 0.2 0.2 {}
T {MT3: 32 units, 8 LSB} 1230 760 0 0 0.2 0.2 {}
T {MS3: 8 x 2 um} 1080 760 0 0 0.2 0.2 {}
T {MT4: 64 units, 16 LSB} 1530 760 0 0 0.2 0.2 {}
T {MS4: 16 x 2 um} 1380 760 0 0 0.2 0.2 {}
T {MT5: 128 units, 32 LSB} 1830 760 0 0 0.2 0.2 {}
T {MS5: 32 x 2 um} 1680 760 0 0 0.2 0.2 {}
T {Legs are units of MREF's 1 um by 0.5 um, 4 to an LSB. A leg's drain area reaches the emitter node through its switch, whose} 200 530 0 0 0.3 0.3 {}
T {second harmonic it loads: 4 um by 1 um units lowered the frequency 25 MHz at tt, 2 um by 1 um 14 MHz, and this size about none.} 200 555 0 0 0.3 0.3 {}
T {The switches scale with their legs, so each drops about 30 mV (tt, code 63). Above code 32 the emitter node falls to 0.13 V} 200 580 0 0 0.3 0.3 {}
T {in DC at ss and slow-cold and the top steps shrink, but every step still adds current.} 200 605 0 0 0.3 0.3 {}
T {MREF: 5 units, about 21 uA each at tt} 700 495 0 0 0.2 0.2 {}
T {RS0 to RS5: 21 kohm in each tail switch gate. The emitter node carries the second harmonic, and a gate held by a source} 200 930 0 0 0.3 0.3 {}
T {would let the switch current follow it; the resistor lets the gate follow instead, so the tail current does not depend on the logic driving the pin.} 200 955 0 0 0.3 0.3 {}
