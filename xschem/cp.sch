v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -580 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -540 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -500 0 0 {name=p3 lab=up}
C {ipin.sym} -200 -460 0 0 {name=p4 lab=upb}
C {ipin.sym} -200 -420 0 0 {name=p5 lab=dn}
C {ipin.sym} -200 -380 0 0 {name=p6 lab=dnb}
C {iopin.sym} -200 -340 0 0 {name=p7 lab=out}
C {ipin.sym} -200 -300 0 0 {name=p8 lab=vmid}
C {ipin.sym} -200 -260 0 0 {name=p9 lab=hold}
C {ipin.sym} -200 -220 0 0 {name=p10 lab=icp0}
C {ipin.sym} -200 -180 0 0 {name=p11 lab=icp1}
C {iopin.sym} -200 -140 0 0 {name=p12 lab=iref}
T {------------------------------------------------------------
cp.sch   Current-steering charge pump with dump buffer
------------------------------------------------------------} -220 -740 0 0 0.4 0.4 {}
T {control inverters} 130 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=holdb}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=hold}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l5 lab=holdb}
C {lab_pin.sym} 480 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l7 lab=hold}
C {lab_pin.sym} 480 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 740 30 0 1 {name=l10 lab=icp0b}
C {lab_pin.sym} 700 0 0 0 {name=l11 lab=icp0}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 0 0 0 {name=MI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l13 lab=icp0b}
C {lab_pin.sym} 1000 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 960 0 0 0 {name=l15 lab=icp0}
C {lab_pin.sym} 1000 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 0 0 0 {name=MI5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1260 30 0 1 {name=l18 lab=icp1b}
C {lab_pin.sym} 1220 0 0 0 {name=l19 lab=icp1}
C {lab_pin.sym} 1260 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MI6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=icp1b}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=icp1}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vss}
T {up gating} 130 110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MG1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 220 230 0 1 {name=l26 lab=gu1}
C {lab_pin.sym} 180 200 0 0 {name=l27 lab=hold}
C {lab_pin.sym} 220 200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 200 0 0 {name=MG2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=l29 lab=gu1}
C {lab_pin.sym} 480 230 0 1 {name=l30 lab=up_g}
C {lab_pin.sym} 440 200 0 0 {name=l31 lab=upb}
C {lab_pin.sym} 480 200 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MG3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l33 lab=up_g}
C {lab_pin.sym} 740 230 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 700 200 0 0 {name=l35 lab=upb}
C {lab_pin.sym} 740 200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 200 0 0 {name=MG4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l37 lab=up_g}
C {lab_pin.sym} 1000 230 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 960 200 0 0 {name=l39 lab=hold}
C {lab_pin.sym} 1000 200 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 200 0 0 {name=MG5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 170 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1260 230 0 1 {name=l42 lab=upb_g}
C {lab_pin.sym} 1220 200 0 0 {name=l43 lab=up}
C {lab_pin.sym} 1260 200 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MG6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1520 230 0 1 {name=l46 lab=upb_g}
C {lab_pin.sym} 1480 200 0 0 {name=l47 lab=holdb}
C {lab_pin.sym} 1520 200 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 200 0 0 {name=MG7 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 170 0 1 {name=l49 lab=upb_g}
C {lab_pin.sym} 1780 230 0 1 {name=l50 lab=gu2}
C {lab_pin.sym} 1740 200 0 0 {name=l51 lab=up}
C {lab_pin.sym} 1780 200 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MG8 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l53 lab=gu2}
C {lab_pin.sym} 220 430 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 180 400 0 0 {name=l55 lab=holdb}
C {lab_pin.sym} 220 400 0 1 {name=l56 lab=vss}
T {down gating} 130 510 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MG9 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 220 630 0 1 {name=l58 lab=gd1}
C {lab_pin.sym} 180 600 0 0 {name=l59 lab=hold}
C {lab_pin.sym} 220 600 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 600 0 0 {name=MG10 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 570 0 1 {name=l61 lab=gd1}
C {lab_pin.sym} 480 630 0 1 {name=l62 lab=dn_g}
C {lab_pin.sym} 440 600 0 0 {name=l63 lab=dnb}
C {lab_pin.sym} 480 600 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=MG11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l65 lab=dn_g}
C {lab_pin.sym} 740 630 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 700 600 0 0 {name=l67 lab=dnb}
C {lab_pin.sym} 740 600 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 600 0 0 {name=MG12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l69 lab=dn_g}
C {lab_pin.sym} 1000 630 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 960 600 0 0 {name=l71 lab=hold}
C {lab_pin.sym} 1000 600 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 600 0 0 {name=MG13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 570 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1260 630 0 1 {name=l74 lab=dnb_g}
C {lab_pin.sym} 1220 600 0 0 {name=l75 lab=dn}
C {lab_pin.sym} 1260 600 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MG14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1520 630 0 1 {name=l78 lab=dnb_g}
C {lab_pin.sym} 1480 600 0 0 {name=l79 lab=holdb}
C {lab_pin.sym} 1520 600 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 600 0 0 {name=MG15 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 570 0 1 {name=l81 lab=dnb_g}
C {lab_pin.sym} 1780 630 0 1 {name=l82 lab=gd2}
C {lab_pin.sym} 1740 600 0 0 {name=l83 lab=dn}
C {lab_pin.sym} 1780 600 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MG16 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l85 lab=gd2}
C {lab_pin.sym} 220 830 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 180 800 0 0 {name=l87 lab=holdb}
C {lab_pin.sym} 220 800 0 1 {name=l88 lab=vss}
T {bias from iref} 130 910 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MB1 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 220 1030 0 1 {name=l90 lab=iref}
C {lab_pin.sym} 180 1000 0 0 {name=l91 lab=iref}
C {lab_pin.sym} 220 1000 0 1 {name=l92 lab=vdd}
T {100 uA from the bias sink} 270 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1000 0 0 {name=MB2 l=1u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 970 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 480 1030 0 1 {name=l94 lab=tp}
C {lab_pin.sym} 440 1000 0 0 {name=l95 lab=iref}
C {lab_pin.sym} 480 1000 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1000 0 0 {name=MB3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 970 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 740 1030 0 1 {name=l98 lab=nbn}
C {lab_pin.sym} 700 1000 0 0 {name=l99 lab=iref}
C {lab_pin.sym} 740 1000 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1000 0 0 {name=MB4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 970 0 1 {name=l101 lab=nbn}
C {lab_pin.sym} 1000 1030 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 960 1000 0 0 {name=l103 lab=nbn}
C {lab_pin.sym} 1000 1000 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1000 0 0 {name=MB10 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 970 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1260 1030 0 1 {name=l106 lab=vcn}
C {lab_pin.sym} 1220 1000 0 0 {name=l107 lab=iref}
C {lab_pin.sym} 1260 1000 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MB11 l=3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l109 lab=vcn}
C {lab_pin.sym} 1520 1030 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1480 1000 0 0 {name=l111 lab=vcn}
C {lab_pin.sym} 1520 1000 0 1 {name=l112 lab=vss}
T {cascode bias} 1570 950 0 0 0.2 0.2 {}
T {V-to-I amplifier} 130 1110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MA5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l113 lab=ta}
C {lab_pin.sym} 220 1230 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 180 1200 0 0 {name=l115 lab=nbn}
C {lab_pin.sym} 220 1200 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1200 0 0 {name=MA1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1170 0 1 {name=l117 lab=na}
C {lab_pin.sym} 480 1230 0 1 {name=l118 lab=ta}
C {lab_pin.sym} 440 1200 0 0 {name=l119 lab=x}
C {lab_pin.sym} 480 1200 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1200 0 0 {name=MA2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 1 {name=l121 lab=pg}
C {lab_pin.sym} 740 1230 0 1 {name=l122 lab=ta}
C {lab_pin.sym} 700 1200 0 0 {name=l123 lab=vmid}
C {lab_pin.sym} 740 1200 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1200 0 0 {name=MA3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1000 1230 0 1 {name=l126 lab=na}
C {lab_pin.sym} 960 1200 0 0 {name=l127 lab=na}
C {lab_pin.sym} 1000 1200 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1200 0 0 {name=MA4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1170 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1260 1230 0 1 {name=l130 lab=pg}
C {lab_pin.sym} 1220 1200 0 0 {name=l131 lab=na}
C {lab_pin.sym} 1260 1200 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1500 1200 0 0 {name=CC1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 1 {name=l133 lab=pg}
C {lab_pin.sym} 1500 1230 0 1 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1200 0 0 {name=MV1 l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1170 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1780 1230 0 1 {name=l136 lab=xv}
C {lab_pin.sym} 1740 1200 0 0 {name=l137 lab=pg}
C {lab_pin.sym} 1780 1200 0 1 {name=l138 lab=vdd}
T {vmid/R reference, 50 uA} 1830 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1400 0 0 {name=RV1 w=1e-6 l=46.43e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1370 0 1 {name=l139 lab=x}
C {lab_pin.sym} 200 1430 0 1 {name=l140 lab=vss}
T {12 kohm, same width and sheet as the filter R1} 270 1350 0 0 0.2 0.2 {}
T {up current sources} 130 1510 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=MU0 l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 220 1630 0 1 {name=l142 lab=nu0}
C {lab_pin.sym} 180 1600 0 0 {name=l143 lab=pg}
C {lab_pin.sym} 220 1600 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1600 0 0 {name=MU1 l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1570 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 480 1630 0 1 {name=l146 lab=nu1}
C {lab_pin.sym} 440 1600 0 0 {name=l147 lab=pg1}
C {lab_pin.sym} 480 1600 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1600 0 0 {name=MU2 l=1u w=80u ng=8 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1570 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 740 1630 0 1 {name=l150 lab=nu2}
C {lab_pin.sym} 700 1600 0 0 {name=l151 lab=pg2}
C {lab_pin.sym} 740 1600 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1600 0 0 {name=MT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1570 0 1 {name=l153 lab=pg1}
C {lab_pin.sym} 1000 1630 0 1 {name=l154 lab=pg}
C {lab_pin.sym} 960 1600 0 0 {name=l155 lab=icp0}
C {lab_pin.sym} 1000 1600 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1600 0 0 {name=MT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1570 0 1 {name=l157 lab=pg}
C {lab_pin.sym} 1260 1630 0 1 {name=l158 lab=pg1}
C {lab_pin.sym} 1220 1600 0 0 {name=l159 lab=icp0b}
C {lab_pin.sym} 1260 1600 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=MT3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1520 1630 0 1 {name=l162 lab=pg1}
C {lab_pin.sym} 1480 1600 0 0 {name=l163 lab=icp0}
C {lab_pin.sym} 1520 1600 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1600 0 0 {name=MT4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1570 0 1 {name=l165 lab=pg2}
C {lab_pin.sym} 1780 1630 0 1 {name=l166 lab=pg}
C {lab_pin.sym} 1740 1600 0 0 {name=l167 lab=icp1}
C {lab_pin.sym} 1780 1600 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1800 0 0 {name=MT5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l169 lab=pg}
C {lab_pin.sym} 220 1830 0 1 {name=l170 lab=pg2}
C {lab_pin.sym} 180 1800 0 0 {name=l171 lab=icp1b}
C {lab_pin.sym} 220 1800 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1800 0 0 {name=MT6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1770 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 480 1830 0 1 {name=l174 lab=pg2}
C {lab_pin.sym} 440 1800 0 0 {name=l175 lab=icp1}
C {lab_pin.sym} 480 1800 0 1 {name=l176 lab=vdd}
T {down current reference} 130 1910 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=MB5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 1 {name=l177 lab=tb}
C {lab_pin.sym} 220 2030 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 180 2000 0 0 {name=l179 lab=nbn}
C {lab_pin.sym} 220 2000 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 2000 0 0 {name=MB6 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1970 0 1 {name=l181 lab=nb2}
C {lab_pin.sym} 480 2030 0 1 {name=l182 lab=tb}
C {lab_pin.sym} 440 2000 0 0 {name=l183 lab=vmid}
C {lab_pin.sym} 480 2000 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2000 0 0 {name=MB7 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1970 0 1 {name=l185 lab=pc}
C {lab_pin.sym} 740 2030 0 1 {name=l186 lab=tb}
C {lab_pin.sym} 700 2000 0 0 {name=l187 lab=y}
C {lab_pin.sym} 740 2000 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 2000 0 0 {name=MB8 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1970 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 1000 2030 0 1 {name=l190 lab=nb2}
C {lab_pin.sym} 960 2000 0 0 {name=l191 lab=nb2}
C {lab_pin.sym} 1000 2000 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 2000 0 0 {name=MB9 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1970 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 1260 2030 0 1 {name=l194 lab=pc}
C {lab_pin.sym} 1220 2000 0 0 {name=l195 lab=nb2}
C {lab_pin.sym} 1260 2000 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1500 2000 0 0 {name=CC2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1970 0 1 {name=l197 lab=pc}
C {lab_pin.sym} 1500 2030 0 1 {name=l198 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2000 0 0 {name=MC1 l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1970 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 1780 2030 0 1 {name=l200 lab=nd}
C {lab_pin.sym} 1740 2000 0 0 {name=l201 lab=pc}
C {lab_pin.sym} 1780 2000 0 1 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2200 0 0 {name=MN9 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2170 0 1 {name=l203 lab=nd}
C {lab_pin.sym} 220 2230 0 1 {name=l204 lab=vss}
C {lab_pin.sym} 180 2200 0 0 {name=l205 lab=nd}
C {lab_pin.sym} 220 2200 0 1 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 2200 0 0 {name=MN8 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2170 0 1 {name=l207 lab=yc}
C {lab_pin.sym} 480 2230 0 1 {name=l208 lab=vss}
C {lab_pin.sym} 440 2200 0 0 {name=l209 lab=nd}
C {lab_pin.sym} 480 2200 0 1 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2200 0 0 {name=MN7 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2170 0 1 {name=l211 lab=y}
C {lab_pin.sym} 740 2230 0 1 {name=l212 lab=yc}
C {lab_pin.sym} 700 2200 0 0 {name=l213 lab=vcn}
C {lab_pin.sym} 740 2200 0 1 {name=l214 lab=vss}
T {drain held at vmid, as the outputs} 790 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 2200 0 0 {name=RV2 w=1e-6 l=46.43e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 2170 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 980 2230 0 1 {name=l216 lab=y}
T {12 kohm, carries vdd - vmid} 1050 2150 0 0 0.2 0.2 {}
T {down current sources} 130 2310 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2400 0 0 {name=MD0 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2370 0 1 {name=l217 lab=nc0}
C {lab_pin.sym} 220 2430 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 180 2400 0 0 {name=l219 lab=nd}
C {lab_pin.sym} 220 2400 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 2400 0 0 {name=MK0 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2370 0 1 {name=l221 lab=nn}
C {lab_pin.sym} 480 2430 0 1 {name=l222 lab=nc0}
C {lab_pin.sym} 440 2400 0 0 {name=l223 lab=vcn}
C {lab_pin.sym} 480 2400 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2400 0 0 {name=MD1 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2370 0 1 {name=l225 lab=nc1}
C {lab_pin.sym} 740 2430 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 700 2400 0 0 {name=l227 lab=ng1}
C {lab_pin.sym} 740 2400 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 2400 0 0 {name=MK1 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 2370 0 1 {name=l229 lab=nn}
C {lab_pin.sym} 1000 2430 0 1 {name=l230 lab=nc1}
C {lab_pin.sym} 960 2400 0 0 {name=l231 lab=vcn}
C {lab_pin.sym} 1000 2400 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2400 0 0 {name=MD2 l=2u w=40u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 2370 0 1 {name=l233 lab=nc2}
C {lab_pin.sym} 1260 2430 0 1 {name=l234 lab=vss}
C {lab_pin.sym} 1220 2400 0 0 {name=l235 lab=ng2}
C {lab_pin.sym} 1260 2400 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2400 0 0 {name=MK2 l=0.5u w=40u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 1 {name=l237 lab=nn}
C {lab_pin.sym} 1520 2430 0 1 {name=l238 lab=nc2}
C {lab_pin.sym} 1480 2400 0 0 {name=l239 lab=vcn}
C {lab_pin.sym} 1520 2400 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2400 0 0 {name=MT7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2370 0 1 {name=l241 lab=ng1}
C {lab_pin.sym} 1780 2430 0 1 {name=l242 lab=nd}
C {lab_pin.sym} 1740 2400 0 0 {name=l243 lab=icp0}
C {lab_pin.sym} 1780 2400 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2600 0 0 {name=MT8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2570 0 1 {name=l245 lab=nd}
C {lab_pin.sym} 220 2630 0 1 {name=l246 lab=ng1}
C {lab_pin.sym} 180 2600 0 0 {name=l247 lab=icp0b}
C {lab_pin.sym} 220 2600 0 1 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 2600 0 0 {name=MT9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2570 0 1 {name=l249 lab=ng1}
C {lab_pin.sym} 480 2630 0 1 {name=l250 lab=vss}
C {lab_pin.sym} 440 2600 0 0 {name=l251 lab=icp0b}
C {lab_pin.sym} 480 2600 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2600 0 0 {name=MT10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2570 0 1 {name=l253 lab=ng2}
C {lab_pin.sym} 740 2630 0 1 {name=l254 lab=nd}
C {lab_pin.sym} 700 2600 0 0 {name=l255 lab=icp1}
C {lab_pin.sym} 740 2600 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 2600 0 0 {name=MT11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 2570 0 1 {name=l257 lab=nd}
C {lab_pin.sym} 1000 2630 0 1 {name=l258 lab=ng2}
C {lab_pin.sym} 960 2600 0 0 {name=l259 lab=icp1b}
C {lab_pin.sym} 1000 2600 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2600 0 0 {name=MT12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 2570 0 1 {name=l261 lab=ng2}
C {lab_pin.sym} 1260 2630 0 1 {name=l262 lab=vss}
C {lab_pin.sym} 1220 2600 0 0 {name=l263 lab=icp1b}
C {lab_pin.sym} 1260 2600 0 1 {name=l264 lab=vss}
T {steering switches} 130 2710 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2800 0 0 {name=MS1 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2770 0 1 {name=l265 lab=np}
C {lab_pin.sym} 220 2830 0 1 {name=l266 lab=out}
C {lab_pin.sym} 180 2800 0 0 {name=l267 lab=upb_g}
C {lab_pin.sym} 220 2800 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 2800 0 0 {name=MS2 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 2770 0 1 {name=l269 lab=np}
C {lab_pin.sym} 480 2830 0 1 {name=l270 lab=dump}
C {lab_pin.sym} 440 2800 0 0 {name=l271 lab=up_g}
C {lab_pin.sym} 480 2800 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2800 0 0 {name=MS3 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2770 0 1 {name=l273 lab=out}
C {lab_pin.sym} 740 2830 0 1 {name=l274 lab=nn}
C {lab_pin.sym} 700 2800 0 0 {name=l275 lab=dn_g}
C {lab_pin.sym} 740 2800 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 2800 0 0 {name=MS4 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 2770 0 1 {name=l277 lab=dump}
C {lab_pin.sym} 1000 2830 0 1 {name=l278 lab=nn}
C {lab_pin.sym} 960 2800 0 0 {name=l279 lab=dnb_g}
C {lab_pin.sym} 1000 2800 0 1 {name=l280 lab=vss}
T {dump buffer, n input} 130 2910 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3000 0 0 {name=MF5 l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2970 0 1 {name=l281 lab=tn}
C {lab_pin.sym} 220 3030 0 1 {name=l282 lab=vss}
C {lab_pin.sym} 180 3000 0 0 {name=l283 lab=nbn}
C {lab_pin.sym} 220 3000 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 3000 0 0 {name=MF1 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2970 0 1 {name=l285 lab=fa}
C {lab_pin.sym} 480 3030 0 1 {name=l286 lab=tn}
C {lab_pin.sym} 440 3000 0 0 {name=l287 lab=bin}
C {lab_pin.sym} 480 3000 0 1 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3000 0 0 {name=MF2 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2970 0 1 {name=l289 lab=dump}
C {lab_pin.sym} 740 3030 0 1 {name=l290 lab=tn}
C {lab_pin.sym} 700 3000 0 0 {name=l291 lab=dump}
C {lab_pin.sym} 740 3000 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 3000 0 0 {name=MF3 l=0.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 2970 0 1 {name=l293 lab=vdd}
C {lab_pin.sym} 1000 3030 0 1 {name=l294 lab=fa}
C {lab_pin.sym} 960 3000 0 0 {name=l295 lab=fa}
C {lab_pin.sym} 1000 3000 0 1 {name=l296 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 3000 0 0 {name=MF4 l=0.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 2970 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 1260 3030 0 1 {name=l298 lab=dump}
C {lab_pin.sym} 1220 3000 0 0 {name=l299 lab=fa}
C {lab_pin.sym} 1260 3000 0 1 {name=l300 lab=vdd}
T {dump buffer, p input} 130 3110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3200 0 0 {name=MH1 l=0.5u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3170 0 1 {name=l301 lab=tp}
C {lab_pin.sym} 220 3230 0 1 {name=l302 lab=fb}
C {lab_pin.sym} 180 3200 0 0 {name=l303 lab=bin}
C {lab_pin.sym} 220 3200 0 1 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 3200 0 0 {name=MH2 l=0.5u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 3170 0 1 {name=l305 lab=tp}
C {lab_pin.sym} 480 3230 0 1 {name=l306 lab=dump}
C {lab_pin.sym} 440 3200 0 0 {name=l307 lab=dump}
C {lab_pin.sym} 480 3200 0 1 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3200 0 0 {name=MH3 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 3170 0 1 {name=l309 lab=fb}
C {lab_pin.sym} 740 3230 0 1 {name=l310 lab=vss}
C {lab_pin.sym} 700 3200 0 0 {name=l311 lab=fb}
C {lab_pin.sym} 740 3200 0 1 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 3200 0 0 {name=MH4 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 3170 0 1 {name=l313 lab=dump}
C {lab_pin.sym} 1000 3230 0 1 {name=l314 lab=vss}
C {lab_pin.sym} 960 3200 0 0 {name=l315 lab=fb}
C {lab_pin.sym} 1000 3200 0 1 {name=l316 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1240 3200 0 0 {name=CD1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 3170 0 1 {name=l317 lab=dump}
C {lab_pin.sym} 1240 3230 0 1 {name=l318 lab=vss}
T {buffer input select and hold switch} 130 3310 0 0 0.4 0.4 {}
T {MX5 and MX6 are wide because the hold current into R1 flows through
them: with the tail boost below, an empty filter reaches its held level
within 10 mV in about 0.7 us at tt.} 200 3270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3400 0 0 {name=MX1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3370 0 1 {name=l319 lab=bin}
C {lab_pin.sym} 220 3430 0 1 {name=l320 lab=out}
C {lab_pin.sym} 180 3400 0 0 {name=l321 lab=holdb}
C {lab_pin.sym} 220 3400 0 1 {name=l322 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 3400 0 0 {name=MX2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 3370 0 1 {name=l323 lab=out}
C {lab_pin.sym} 480 3430 0 1 {name=l324 lab=bin}
C {lab_pin.sym} 440 3400 0 0 {name=l325 lab=hold}
C {lab_pin.sym} 480 3400 0 1 {name=l326 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3400 0 0 {name=MX3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 3370 0 1 {name=l327 lab=bin}
C {lab_pin.sym} 740 3430 0 1 {name=l328 lab=vmid}
C {lab_pin.sym} 700 3400 0 0 {name=l329 lab=hold}
C {lab_pin.sym} 740 3400 0 1 {name=l330 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 3400 0 0 {name=MX4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 3370 0 1 {name=l331 lab=vmid}
C {lab_pin.sym} 1000 3430 0 1 {name=l332 lab=bin}
C {lab_pin.sym} 960 3400 0 0 {name=l333 lab=holdb}
C {lab_pin.sym} 1000 3400 0 1 {name=l334 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 3400 0 0 {name=MX5 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 3370 0 1 {name=l335 lab=out}
C {lab_pin.sym} 1260 3430 0 1 {name=l336 lab=dump}
C {lab_pin.sym} 1220 3400 0 0 {name=l337 lab=hold}
C {lab_pin.sym} 1260 3400 0 1 {name=l338 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3400 0 0 {name=MX6 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3370 0 1 {name=l339 lab=dump}
C {lab_pin.sym} 1520 3430 0 1 {name=l340 lab=out}
C {lab_pin.sym} 1480 3400 0 0 {name=l341 lab=holdb}
C {lab_pin.sym} 1520 3400 0 1 {name=l342 lab=vdd}
T {wire estimates} 130 3510 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 200 3600 0 0 {name=W1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 3570 0 1 {name=l343 lab=out}
C {lab_pin.sym} 200 3630 0 1 {name=l344 lab=vss}
T {wire estimate} 270 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 3600 0 0 {name=W2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 460 3570 0 1 {name=l345 lab=dump}
C {lab_pin.sym} 460 3630 0 1 {name=l346 lab=vss}
T {wire estimate} 530 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 3600 0 0 {name=W3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 3570 0 1 {name=l347 lab=np}
C {lab_pin.sym} 720 3630 0 1 {name=l348 lab=vss}
T {wire estimate} 790 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 980 3600 0 0 {name=W4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 980 3570 0 1 {name=l349 lab=nn}
C {lab_pin.sym} 980 3630 0 1 {name=l350 lab=vss}
T {wire estimate} 1050 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1240 3600 0 0 {name=W5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1240 3570 0 1 {name=l351 lab=pg}
C {lab_pin.sym} 1240 3630 0 1 {name=l352 lab=vss}
T {wire estimate} 1310 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 3600 0 0 {name=W6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 3570 0 1 {name=l353 lab=nd}
C {lab_pin.sym} 1500 3630 0 1 {name=l354 lab=vss}
T {wire estimate} 1570 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1760 3600 0 0 {name=W12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1760 3570 0 1 {name=l355 lab=y}
C {lab_pin.sym} 1760 3630 0 1 {name=l356 lab=vss}
T {wire estimate} 1830 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 3800 0 0 {name=W7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 3770 0 1 {name=l357 lab=up_g}
C {lab_pin.sym} 200 3830 0 1 {name=l358 lab=vss}
T {wire estimate} 270 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 3800 0 0 {name=W8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 460 3770 0 1 {name=l359 lab=upb_g}
C {lab_pin.sym} 460 3830 0 1 {name=l360 lab=vss}
T {wire estimate} 530 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 3800 0 0 {name=W9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 720 3770 0 1 {name=l361 lab=dn_g}
C {lab_pin.sym} 720 3830 0 1 {name=l362 lab=vss}
T {wire estimate} 790 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 980 3800 0 0 {name=W10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 980 3770 0 1 {name=l363 lab=dnb_g}
C {lab_pin.sym} 980 3830 0 1 {name=l364 lab=vss}
T {wire estimate} 1050 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1240 3800 0 0 {name=W11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1240 3770 0 1 {name=l365 lab=bin}
C {lab_pin.sym} 1240 3830 0 1 {name=l366 lab=vss}
T {wire estimate} 1310 3750 0 0 0.2 0.2 {}
T {Junction areas: as, ad, ps and pd are left at 0, so the kit's MOS model computes them from w and ng.} 200 4040 0 0 0.3 0.3 {}
T {Each cap_cpara instance is a wire estimate, not a device.} 200 4080 0 0 0.3 0.3 {}
T {up cascodes} 130 4110 0 0 0.4 0.4 {}
T {MB13 leaves about 0.2 V across each up source, which stays saturated
at W/L = 80 up to vdd - 0.3 V on the output at ss. MQV gives the
vmid/R reference the same drain voltage as the sources it mirrors.} 200 4020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4200 0 0 {name=MQ0 l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 4170 0 1 {name=lq1 lab=nu0}
C {lab_pin.sym} 180 4200 0 0 {name=lq2 lab=vcp}
C {lab_pin.sym} 220 4230 0 1 {name=lq3 lab=np}
C {lab_pin.sym} 220 4200 0 1 {name=lq4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 4200 0 0 {name=MQ1 l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 4170 0 1 {name=lq5 lab=nu1}
C {lab_pin.sym} 440 4200 0 0 {name=lq6 lab=vcp}
C {lab_pin.sym} 480 4230 0 1 {name=lq7 lab=np}
C {lab_pin.sym} 480 4200 0 1 {name=lq8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 4200 0 0 {name=MQ2 l=0.5u w=80u ng=8 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 4170 0 1 {name=lq9 lab=nu2}
C {lab_pin.sym} 700 4200 0 0 {name=lq10 lab=vcp}
C {lab_pin.sym} 740 4230 0 1 {name=lq11 lab=np}
C {lab_pin.sym} 740 4200 0 1 {name=lq12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 4200 0 0 {name=MQV l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 4170 0 1 {name=lq13 lab=xv}
C {lab_pin.sym} 960 4200 0 0 {name=lq14 lab=vcp}
C {lab_pin.sym} 1000 4230 0 1 {name=lq15 lab=x}
C {lab_pin.sym} 1000 4200 0 1 {name=lq16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 4200 0 0 {name=MB12 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 4170 0 1 {name=lq17 lab=vcp}
C {lab_pin.sym} 1220 4200 0 0 {name=lq18 lab=nbn}
C {lab_pin.sym} 1260 4230 0 1 {name=lq19 lab=vss}
C {lab_pin.sym} 1260 4200 0 1 {name=lq20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 4200 0 0 {name=MB13 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 4170 0 1 {name=lq21 lab=vdd}
C {lab_pin.sym} 1480 4200 0 0 {name=lq22 lab=vcp}
C {lab_pin.sym} 1520 4230 0 1 {name=lq23 lab=vcp}
C {lab_pin.sym} 1520 4200 0 1 {name=lq24 lab=vdd}
T {up cascode bias} 1570 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 4400 0 0 {name=W13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 4370 0 1 {name=lq25 lab=vcp}
C {lab_pin.sym} 200 4430 0 1 {name=lq26 lab=vss}
T {wire estimate} 270 4350 0 0 0.2 0.2 {}
T {dump buffer tail boost in hold} 130 4510 0 0 0.4 0.4 {}
T {MF6 and MB14 add three times each tail current while hold is high, so
the buffer drives the empty filter's R1 current with a lower output
resistance. MF7 and MB15 cut the extra current in lock.} 200 4460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4600 0 0 {name=MF6 l=1u w=36u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4570 0 1 {name=lk1 lab=tnb}
C {lab_pin.sym} 220 4630 0 1 {name=lk2 lab=vss}
C {lab_pin.sym} 180 4600 0 0 {name=lk3 lab=nbn}
C {lab_pin.sym} 220 4600 0 1 {name=lk4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 4600 0 0 {name=MF7 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 4570 0 1 {name=lk5 lab=tn}
C {lab_pin.sym} 480 4630 0 1 {name=lk6 lab=tnb}
C {lab_pin.sym} 440 4600 0 0 {name=lk7 lab=hold}
C {lab_pin.sym} 480 4600 0 1 {name=lk8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 4600 0 0 {name=MB14 l=1u w=72u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 4570 0 1 {name=lk9 lab=vdd}
C {lab_pin.sym} 740 4630 0 1 {name=lk10 lab=tpb}
C {lab_pin.sym} 700 4600 0 0 {name=lk11 lab=iref}
C {lab_pin.sym} 740 4600 0 1 {name=lk12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 4600 0 0 {name=MB15 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 4570 0 1 {name=lk13 lab=tpb}
C {lab_pin.sym} 1000 4630 0 1 {name=lk14 lab=tp}
C {lab_pin.sym} 960 4600 0 0 {name=lk15 lab=holdb}
C {lab_pin.sym} 1000 4600 0 1 {name=lk16 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1240 4600 0 0 {name=W14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1240 4570 0 1 {name=lk17 lab=tnb}
C {lab_pin.sym} 1240 4630 0 1 {name=lk18 lab=vss}
T {wire estimate} 1310 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 4600 0 0 {name=W15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 4570 0 1 {name=lk19 lab=tpb}
C {lab_pin.sym} 1500 4630 0 1 {name=lk20 lab=vss}
T {wire estimate} 1570 4550 0 0 0.2 0.2 {}
