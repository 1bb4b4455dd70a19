v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pfd.sch   Reset-delay phase-frequency detector
------------------------------------------------------------} -40 -560 0 0 0.3 0.3 {}
C {iopin.sym} 0 -460 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 0 -430 0 0 {name=p_vss lab=vss}
C {ipin.sym} 0 -400 0 0 {name=p_ref lab=ref}
C {ipin.sym} 0 -370 0 0 {name=p_div lab=div}
C {ipin.sym} 0 -220 0 0 {name=p_en lab=en}
C {opin.sym} 0 -340 0 0 {name=p_up lab=up}
C {opin.sym} 0 -310 0 0 {name=p_upb lab=upb}
C {opin.sym} 0 -280 0 0 {name=p_dn lab=dn}
C {opin.sym} 0 -250 0 0 {name=p_dnb lab=dnb}
T {Junction areas (as, ad, ps, pd) are left at 0, so the kit MOS model
computes them from w and ng. Capacitors labelled wire estimate stand
for routing until the cell is drawn.} 400 -560 0 0 0.2 0.2 {}
T {input buffer} -20 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -80 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 -50 0 1 {name=l3 lab=ui1}
C {lab_pin.sym} 20 -80 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l5 lab=ui1}
C {lab_pin.sym} -20 80 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 20 110 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 80 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -80 0 0 {name=M3 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -110 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 140 -80 0 0 {name=l10 lab=ui1}
C {lab_pin.sym} 180 -50 0 1 {name=l11 lab=uin}
C {lab_pin.sym} 180 -80 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 80 0 0 {name=M4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 50 0 1 {name=l13 lab=uin}
C {lab_pin.sym} 140 80 0 0 {name=l14 lab=ui1}
C {lab_pin.sym} 180 110 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 180 80 0 1 {name=l16 lab=vss}
T {arm node and edge latch} 340 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -80 0 0 {name=M5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -110 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 340 -80 0 0 {name=l18 lab=rst}
C {lab_pin.sym} 380 -50 0 1 {name=l19 lab=us1}
C {lab_pin.sym} 380 -80 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 80 0 0 {name=M6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 50 0 1 {name=l21 lab=us1}
C {lab_pin.sym} 340 80 0 0 {name=l22 lab=uin}
C {lab_pin.sym} 380 110 0 1 {name=l23 lab=ux}
C {lab_pin.sym} 380 80 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 240 0 0 {name=M7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 210 0 1 {name=l25 lab=ux}
C {lab_pin.sym} 340 240 0 0 {name=l26 lab=rst}
C {lab_pin.sym} 380 270 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 380 240 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -80 0 0 {name=M8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -110 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 540 -80 0 0 {name=l30 lab=ux}
C {lab_pin.sym} 580 -50 0 1 {name=l31 lab=ub}
C {lab_pin.sym} 580 -80 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 80 0 0 {name=M9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 50 0 1 {name=l33 lab=ub}
C {lab_pin.sym} 540 80 0 0 {name=l34 lab=uin}
C {lab_pin.sym} 580 110 0 1 {name=l35 lab=us2}
C {lab_pin.sym} 580 80 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 240 0 0 {name=M10 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 210 0 1 {name=l37 lab=us2}
C {lab_pin.sym} 540 240 0 0 {name=l38 lab=ux}
C {lab_pin.sym} 580 270 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 580 240 0 1 {name=l40 lab=vss}
T {complementary drivers} 740 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -80 0 0 {name=M11 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -110 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 740 -80 0 0 {name=l42 lab=ub}
C {lab_pin.sym} 780 -50 0 1 {name=l43 lab=um}
C {lab_pin.sym} 780 -80 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 80 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 50 0 1 {name=l45 lab=um}
C {lab_pin.sym} 740 80 0 0 {name=l46 lab=ub}
C {lab_pin.sym} 780 110 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 780 80 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -80 0 0 {name=M13 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -110 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 900 -80 0 0 {name=l50 lab=um}
C {lab_pin.sym} 940 -50 0 1 {name=l51 lab=ua}
C {lab_pin.sym} 940 -80 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 80 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 50 0 1 {name=l53 lab=ua}
C {lab_pin.sym} 900 80 0 0 {name=l54 lab=um}
C {lab_pin.sym} 940 110 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 940 80 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -80 0 0 {name=M15 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -110 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1060 -80 0 0 {name=l58 lab=ua}
C {lab_pin.sym} 1100 -50 0 1 {name=l59 lab=up}
C {lab_pin.sym} 1100 -80 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 80 0 0 {name=M16 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 50 0 1 {name=l61 lab=up}
C {lab_pin.sym} 1060 80 0 0 {name=l62 lab=ua}
C {lab_pin.sym} 1100 110 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1100 80 0 1 {name=l64 lab=vss}
T {always-on pass gate matches
the extra inverter delay} 1220 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -80 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -110 0 1 {name=l65 lab=um}
C {lab_pin.sym} 1220 -80 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1260 -50 0 1 {name=l67 lab=ut}
C {lab_pin.sym} 1260 -80 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 80 0 0 {name=M18 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 50 0 1 {name=l69 lab=ut}
C {lab_pin.sym} 1220 80 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1260 110 0 1 {name=l71 lab=um}
C {lab_pin.sym} 1260 80 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -80 0 0 {name=M19 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -110 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1380 -80 0 0 {name=l74 lab=ut}
C {lab_pin.sym} 1420 -50 0 1 {name=l75 lab=upb}
C {lab_pin.sym} 1420 -80 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 80 0 0 {name=M20 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 50 0 1 {name=l77 lab=upb}
C {lab_pin.sym} 1380 80 0 0 {name=l78 lab=ut}
C {lab_pin.sym} 1420 110 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1420 80 0 1 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 420 0 0 {name=Cu0 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 360 390 0 1 {name=l81 lab=uin}
C {lab_pin.sym} 360 450 0 1 {name=l82 lab=vss}
T {wire estimate} 380 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 420 0 0 {name=Cu1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 520 390 0 1 {name=l83 lab=ux}
C {lab_pin.sym} 520 450 0 1 {name=l84 lab=vss}
T {wire estimate} 540 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 680 420 0 0 {name=Cu2 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 680 390 0 1 {name=l85 lab=ub}
C {lab_pin.sym} 680 450 0 1 {name=l86 lab=vss}
T {wire estimate} 700 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 420 0 0 {name=Cu3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 840 390 0 1 {name=l87 lab=um}
C {lab_pin.sym} 840 450 0 1 {name=l88 lab=vss}
T {wire estimate} 860 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 420 0 0 {name=Cu4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 390 0 1 {name=l89 lab=up}
C {lab_pin.sym} 1000 450 0 1 {name=l90 lab=vss}
T {wire estimate} 1020 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1160 420 0 0 {name=Cu5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1160 390 0 1 {name=l91 lab=upb}
C {lab_pin.sym} 1160 450 0 1 {name=l92 lab=vss}
T {wire estimate} 1180 410 0 0 0.2 0.2 {}
T {input buffer} -20 600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=M21 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} -20 720 0 0 {name=l94 lab=div}
C {lab_pin.sym} 20 750 0 1 {name=l95 lab=di1}
C {lab_pin.sym} 20 720 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l97 lab=di1}
C {lab_pin.sym} -20 880 0 0 {name=l98 lab=div}
C {lab_pin.sym} 20 910 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 720 0 0 {name=M23 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 690 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 140 720 0 0 {name=l102 lab=di1}
C {lab_pin.sym} 180 750 0 1 {name=l103 lab=din}
C {lab_pin.sym} 180 720 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 880 0 0 {name=M24 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 850 0 1 {name=l105 lab=din}
C {lab_pin.sym} 140 880 0 0 {name=l106 lab=di1}
C {lab_pin.sym} 180 910 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 180 880 0 1 {name=l108 lab=vss}
T {arm node and edge latch} 340 600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 720 0 0 {name=M25 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 690 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 340 720 0 0 {name=l110 lab=rst}
C {lab_pin.sym} 380 750 0 1 {name=l111 lab=ds1}
C {lab_pin.sym} 380 720 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 880 0 0 {name=M26 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 850 0 1 {name=l113 lab=ds1}
C {lab_pin.sym} 340 880 0 0 {name=l114 lab=din}
C {lab_pin.sym} 380 910 0 1 {name=l115 lab=dx}
C {lab_pin.sym} 380 880 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1040 0 0 {name=M27 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1010 0 1 {name=l117 lab=dx}
C {lab_pin.sym} 340 1040 0 0 {name=l118 lab=rst}
C {lab_pin.sym} 380 1070 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 380 1040 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 720 0 0 {name=M28 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 690 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 540 720 0 0 {name=l122 lab=dx}
C {lab_pin.sym} 580 750 0 1 {name=l123 lab=db}
C {lab_pin.sym} 580 720 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 880 0 0 {name=M29 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 850 0 1 {name=l125 lab=db}
C {lab_pin.sym} 540 880 0 0 {name=l126 lab=din}
C {lab_pin.sym} 580 910 0 1 {name=l127 lab=ds2}
C {lab_pin.sym} 580 880 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1040 0 0 {name=M30 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1010 0 1 {name=l129 lab=ds2}
C {lab_pin.sym} 540 1040 0 0 {name=l130 lab=dx}
C {lab_pin.sym} 580 1070 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 580 1040 0 1 {name=l132 lab=vss}
T {complementary drivers} 740 600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 720 0 0 {name=M31 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 690 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 740 720 0 0 {name=l134 lab=db}
C {lab_pin.sym} 780 750 0 1 {name=l135 lab=dm}
C {lab_pin.sym} 780 720 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 880 0 0 {name=M32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 850 0 1 {name=l137 lab=dm}
C {lab_pin.sym} 740 880 0 0 {name=l138 lab=db}
C {lab_pin.sym} 780 910 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 780 880 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 720 0 0 {name=M33 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 690 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 900 720 0 0 {name=l142 lab=dm}
C {lab_pin.sym} 940 750 0 1 {name=l143 lab=da}
C {lab_pin.sym} 940 720 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 880 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 850 0 1 {name=l145 lab=da}
C {lab_pin.sym} 900 880 0 0 {name=l146 lab=dm}
C {lab_pin.sym} 940 910 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 940 880 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 720 0 0 {name=M35 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 690 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1060 720 0 0 {name=l150 lab=da}
C {lab_pin.sym} 1100 750 0 1 {name=l151 lab=dn}
C {lab_pin.sym} 1100 720 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 880 0 0 {name=M36 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 850 0 1 {name=l153 lab=dn}
C {lab_pin.sym} 1060 880 0 0 {name=l154 lab=da}
C {lab_pin.sym} 1100 910 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1100 880 0 1 {name=l156 lab=vss}
T {always-on pass gate matches
the extra inverter delay} 1220 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 720 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 690 0 1 {name=l157 lab=dm}
C {lab_pin.sym} 1220 720 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 1260 750 0 1 {name=l159 lab=dt}
C {lab_pin.sym} 1260 720 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 880 0 0 {name=M38 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 850 0 1 {name=l161 lab=dt}
C {lab_pin.sym} 1220 880 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 1260 910 0 1 {name=l163 lab=dm}
C {lab_pin.sym} 1260 880 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 720 0 0 {name=M39 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 690 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 1380 720 0 0 {name=l166 lab=dt}
C {lab_pin.sym} 1420 750 0 1 {name=l167 lab=dnb}
C {lab_pin.sym} 1420 720 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 880 0 0 {name=M40 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 850 0 1 {name=l169 lab=dnb}
C {lab_pin.sym} 1380 880 0 0 {name=l170 lab=dt}
C {lab_pin.sym} 1420 910 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1420 880 0 1 {name=l172 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 1220 0 0 {name=Cd0 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 360 1190 0 1 {name=l173 lab=din}
C {lab_pin.sym} 360 1250 0 1 {name=l174 lab=vss}
T {wire estimate} 380 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1220 0 0 {name=Cd1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 520 1190 0 1 {name=l175 lab=dx}
C {lab_pin.sym} 520 1250 0 1 {name=l176 lab=vss}
T {wire estimate} 540 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 680 1220 0 0 {name=Cd2 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 680 1190 0 1 {name=l177 lab=db}
C {lab_pin.sym} 680 1250 0 1 {name=l178 lab=vss}
T {wire estimate} 700 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1220 0 0 {name=Cd3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 840 1190 0 1 {name=l179 lab=dm}
C {lab_pin.sym} 840 1250 0 1 {name=l180 lab=vss}
T {wire estimate} 860 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1220 0 0 {name=Cd4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 1190 0 1 {name=l181 lab=dn}
C {lab_pin.sym} 1000 1250 0 1 {name=l182 lab=vss}
T {wire estimate} 1020 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1160 1220 0 0 {name=Cd5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1160 1190 0 1 {name=l183 lab=dnb}
C {lab_pin.sym} 1160 1250 0 1 {name=l184 lab=vss}
T {wire estimate} 1180 1210 0 0 0.2 0.2 {}
T {reset request NOR} -20 1400 0 0 0.25 0.25 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=M41 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} -20 1440 0 0 {name=l186 lab=ub}
C {lab_pin.sym} 20 1470 0 1 {name=l187 lab=rs}
C {lab_pin.sym} 20 1440 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M42 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l189 lab=rs}
C {lab_pin.sym} -20 1600 0 0 {name=l190 lab=db}
C {lab_pin.sym} 20 1630 0 1 {name=l191 lab=rq}
C {lab_pin.sym} 20 1600 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l193 lab=rq}
C {lab_pin.sym} -20 1760 0 0 {name=l194 lab=ub}
C {lab_pin.sym} 20 1790 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 20 1760 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1760 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1730 0 1 {name=l197 lab=rq}
C {lab_pin.sym} 140 1760 0 0 {name=l198 lab=db}
C {lab_pin.sym} 180 1790 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 180 1760 0 1 {name=l200 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 1960 0 0 {name=Cr0 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 360 1930 0 1 {name=l201 lab=rq}
C {lab_pin.sym} 360 1990 0 1 {name=l202 lab=vss}
T {wire estimate} 380 1950 0 0 0.2 0.2 {}
T {reset delay and enable} 600 1400 0 0 0.25 0.25 {}
T {Three inverters after the NOR stretch the shortest up and dn pulse, so
both pump switches turn fully on at zero phase error. en low holds
rst high, which clears both latches whatever ref and div do.} 600 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1440 0 0 {name=M45 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1410 0 1 {name=lr1 lab=vdd}
C {lab_pin.sym} 600 1440 0 0 {name=lr2 lab=rq}
C {lab_pin.sym} 640 1470 0 1 {name=lr3 lab=rqb}
C {lab_pin.sym} 640 1440 0 1 {name=lr4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1600 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1570 0 1 {name=lr5 lab=rqb}
C {lab_pin.sym} 600 1600 0 0 {name=lr6 lab=rq}
C {lab_pin.sym} 640 1630 0 1 {name=lr7 lab=vss}
C {lab_pin.sym} 640 1600 0 1 {name=lr8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1440 0 0 {name=M47 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1410 0 1 {name=lr9 lab=vdd}
C {lab_pin.sym} 760 1440 0 0 {name=lr10 lab=rqb}
C {lab_pin.sym} 800 1470 0 1 {name=lr11 lab=rqd}
C {lab_pin.sym} 800 1440 0 1 {name=lr12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1600 0 0 {name=M48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1570 0 1 {name=lr13 lab=rqd}
C {lab_pin.sym} 760 1600 0 0 {name=lr14 lab=rqb}
C {lab_pin.sym} 800 1630 0 1 {name=lr15 lab=vss}
C {lab_pin.sym} 800 1600 0 1 {name=lr16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1440 0 0 {name=M49 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1410 0 1 {name=lr17 lab=vdd}
C {lab_pin.sym} 920 1440 0 0 {name=lr18 lab=rqd}
C {lab_pin.sym} 960 1470 0 1 {name=lr19 lab=rqdb}
C {lab_pin.sym} 960 1440 0 1 {name=lr20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1600 0 0 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1570 0 1 {name=lr21 lab=rqdb}
C {lab_pin.sym} 920 1600 0 0 {name=lr22 lab=rqd}
C {lab_pin.sym} 960 1630 0 1 {name=lr23 lab=vss}
C {lab_pin.sym} 960 1600 0 1 {name=lr24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1440 0 0 {name=M51 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1410 0 1 {name=lr25 lab=vdd}
C {lab_pin.sym} 1080 1440 0 0 {name=lr26 lab=rqdb}
C {lab_pin.sym} 1120 1470 0 1 {name=lr27 lab=rst}
C {lab_pin.sym} 1120 1440 0 1 {name=lr28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1440 0 0 {name=M52 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1410 0 1 {name=lr29 lab=vdd}
C {lab_pin.sym} 1240 1440 0 0 {name=lr30 lab=en}
C {lab_pin.sym} 1280 1470 0 1 {name=lr31 lab=rst}
C {lab_pin.sym} 1280 1440 0 1 {name=lr32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1600 0 0 {name=M53 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1570 0 1 {name=lr33 lab=rst}
C {lab_pin.sym} 1080 1600 0 0 {name=lr34 lab=rqdb}
C {lab_pin.sym} 1120 1630 0 1 {name=lr35 lab=rn}
C {lab_pin.sym} 1120 1600 0 1 {name=lr36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1760 0 0 {name=M54 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1730 0 1 {name=lr37 lab=rn}
C {lab_pin.sym} 1080 1760 0 0 {name=lr38 lab=en}
C {lab_pin.sym} 1120 1790 0 1 {name=lr39 lab=vss}
C {lab_pin.sym} 1120 1760 0 1 {name=lr40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 620 1960 0 0 {name=Cr1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 620 1930 0 1 {name=lr41 lab=rqb}
C {lab_pin.sym} 620 1990 0 1 {name=lr42 lab=vss}
T {wire estimate} 640 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 1960 0 0 {name=Cr2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 780 1930 0 1 {name=lr43 lab=rqd}
C {lab_pin.sym} 780 1990 0 1 {name=lr44 lab=vss}
T {wire estimate} 800 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 940 1960 0 0 {name=Cr3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 940 1930 0 1 {name=lr45 lab=rqdb}
C {lab_pin.sym} 940 1990 0 1 {name=lr46 lab=vss}
T {wire estimate} 960 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 1960 0 0 {name=Cr4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1100 1930 0 1 {name=lr47 lab=en}
C {lab_pin.sym} 1100 1990 0 1 {name=lr48 lab=vss}
T {wire estimate} 1120 1950 0 0 0.2 0.2 {}
