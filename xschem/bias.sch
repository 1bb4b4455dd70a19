v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -660 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -620 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -580 0 0 {name=p3 lab=en}
C {opin.sym} -200 -540 0 0 {name=p4 lab=vmid}
C {opin.sym} -200 -500 0 0 {name=p5 lab=vvar0}
C {opin.sym} -200 -460 0 0 {name=p6 lab=vvar1}
C {opin.sym} -200 -420 0 0 {name=p7 lab=vvar2}
C {opin.sym} -200 -380 0 0 {name=p8 lab=ib_vco}
C {opin.sym} -200 -340 0 0 {name=p9 lab=ib_div}
C {opin.sym} -200 -300 0 0 {name=p10 lab=ib_bufi}
C {opin.sym} -200 -260 0 0 {name=p11 lab=ib_bufq}
C {opin.sym} -200 -220 0 0 {name=p12 lab=ib_cvi}
C {opin.sym} -200 -180 0 0 {name=p13 lab=ib_cvq}
C {opin.sym} -200 -140 0 0 {name=p14 lab=ib_cp}
C {opin.sym} -200 -100 0 0 {name=p15 lab=viso}
T {------------------------------------------------------------
bias.sch   Beta-multiplier bias, vmid and 100 uA sinks
------------------------------------------------------------} -220 -820 0 0 0.4 0.4 {}
T {enable inverter} 130 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=enb}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=en}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 480 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l7 lab=en}
C {lab_pin.sym} 480 0 0 1 {name=l8 lab=vss}
T {beta multiplier} 130 110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MB1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l9 lab=nb}
C {lab_pin.sym} 220 230 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l11 lab=nb}
C {lab_pin.sym} 220 200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=MB2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=l13 lab=pb}
C {lab_pin.sym} 480 230 0 1 {name=l14 lab=rs}
C {lab_pin.sym} 440 200 0 0 {name=l15 lab=nb}
C {lab_pin.sym} 480 200 0 1 {name=l16 lab=vss}
T {beta multiplier, K = 4} 530 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=RB1 w=1e-6 l=38.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 170 0 1 {name=l17 lab=rs}
C {lab_pin.sym} 720 230 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 200 0 0 {name=MB3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1000 230 0 1 {name=l20 lab=pb}
C {lab_pin.sym} 960 200 0 0 {name=l21 lab=pb}
C {lab_pin.sym} 1000 200 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 200 0 0 {name=MB4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 170 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1260 230 0 1 {name=l24 lab=nb}
C {lab_pin.sym} 1220 200 0 0 {name=l25 lab=pb}
C {lab_pin.sym} 1260 200 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=ME1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1520 230 0 1 {name=l28 lab=pb}
C {lab_pin.sym} 1480 200 0 0 {name=l29 lab=en}
C {lab_pin.sym} 1520 200 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 200 0 0 {name=ME2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 170 0 1 {name=l31 lab=nb}
C {lab_pin.sym} 1780 230 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1740 200 0 0 {name=l33 lab=enb}
C {lab_pin.sym} 1780 200 0 1 {name=l34 lab=vss}
T {start-up} 130 310 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MS1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 220 430 0 1 {name=l36 lab=su}
C {lab_pin.sym} 180 400 0 0 {name=l37 lab=enb}
C {lab_pin.sym} 220 400 0 1 {name=l38 lab=vdd}
T {weak pull-up, start-up sense} 270 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 400 0 0 {name=MS2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 370 0 1 {name=l39 lab=su}
C {lab_pin.sym} 480 430 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 440 400 0 0 {name=l41 lab=nb}
C {lab_pin.sym} 480 400 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l43 lab=pb}
C {lab_pin.sym} 740 430 0 1 {name=l44 lab=nb}
C {lab_pin.sym} 700 400 0 0 {name=l45 lab=su}
C {lab_pin.sym} 740 400 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 400 0 0 {name=MS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=l47 lab=su}
C {lab_pin.sym} 1000 430 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 960 400 0 0 {name=l49 lab=enb}
C {lab_pin.sym} 1000 400 0 1 {name=l50 lab=vss}
T {V-to-I amplifier} 130 510 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MT1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l51 lab=ta}
C {lab_pin.sym} 220 630 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 180 600 0 0 {name=l53 lab=nb}
C {lab_pin.sym} 220 600 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 600 0 0 {name=MA1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 570 0 1 {name=l55 lab=na}
C {lab_pin.sym} 480 630 0 1 {name=l56 lab=ta}
C {lab_pin.sym} 440 600 0 0 {name=l57 lab=x}
C {lab_pin.sym} 480 600 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=MA2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l59 lab=pg}
C {lab_pin.sym} 740 630 0 1 {name=l60 lab=ta}
C {lab_pin.sym} 700 600 0 0 {name=l61 lab=vmid}
C {lab_pin.sym} 740 600 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 600 0 0 {name=MA3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1000 630 0 1 {name=l64 lab=na}
C {lab_pin.sym} 960 600 0 0 {name=l65 lab=na}
C {lab_pin.sym} 1000 600 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 600 0 0 {name=MA4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 570 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1260 630 0 1 {name=l68 lab=pg}
C {lab_pin.sym} 1220 600 0 0 {name=l69 lab=na}
C {lab_pin.sym} 1260 600 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=CC1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 1 {name=l71 lab=pg}
C {lab_pin.sym} 1500 630 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 600 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 570 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1780 630 0 1 {name=l74 lab=pg}
C {lab_pin.sym} 1740 600 0 0 {name=l75 lab=en}
C {lab_pin.sym} 1780 600 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MV1 l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 220 830 0 1 {name=l78 lab=x}
C {lab_pin.sym} 180 800 0 0 {name=l79 lab=pg}
C {lab_pin.sym} 220 800 0 1 {name=l80 lab=vdd}
T {vmid/R reference, 50 uA} 270 750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 800 0 0 {name=RV1 w=1e-6 l=46.43e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 770 0 1 {name=l81 lab=x}
C {lab_pin.sym} 460 830 0 1 {name=l82 lab=vss}
T {12 kohm, same width and sheet as the filter R1} 530 750 0 0 0.2 0.2 {}
T {sink mirror} 130 910 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MC1 l=2u w=40u ng=4 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 220 1030 0 1 {name=l84 lab=nh}
C {lab_pin.sym} 180 1000 0 0 {name=l85 lab=pg}
C {lab_pin.sym} 220 1000 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1000 0 0 {name=MH0 l=2u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 970 0 1 {name=l87 lab=nh}
C {lab_pin.sym} 480 1030 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 440 1000 0 0 {name=l89 lab=nh}
C {lab_pin.sym} 480 1000 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1000 0 0 {name=MH1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 970 0 1 {name=l91 lab=nh}
C {lab_pin.sym} 740 1030 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 700 1000 0 0 {name=l93 lab=enb}
C {lab_pin.sym} 740 1000 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1000 0 0 {name=MK1 l=2u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 970 0 1 {name=l95 lab=ib_vco}
C {lab_pin.sym} 1000 1030 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 960 1000 0 0 {name=l97 lab=nvco}
C {lab_pin.sym} 1000 1000 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1000 0 0 {name=MK2 l=2u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 970 0 1 {name=l99 lab=ib_div}
C {lab_pin.sym} 1260 1030 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l101 lab=nh}
C {lab_pin.sym} 1260 1000 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1000 0 0 {name=MK3 l=2u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l103 lab=ib_bufi}
C {lab_pin.sym} 1520 1030 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 1480 1000 0 0 {name=l105 lab=nh}
C {lab_pin.sym} 1520 1000 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 1000 0 0 {name=MK4 l=2u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 970 0 1 {name=l107 lab=ib_bufq}
C {lab_pin.sym} 1780 1030 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 1740 1000 0 0 {name=l109 lab=nh}
C {lab_pin.sym} 1780 1000 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=MK5 l=2u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l111 lab=ib_cvi}
C {lab_pin.sym} 220 1230 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 180 1200 0 0 {name=l113 lab=nh}
C {lab_pin.sym} 220 1200 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1200 0 0 {name=MK6 l=2u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1170 0 1 {name=l115 lab=ib_cvq}
C {lab_pin.sym} 480 1230 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 440 1200 0 0 {name=l117 lab=nh}
C {lab_pin.sym} 480 1200 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1200 0 0 {name=MK7 l=2u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 1 {name=l119 lab=ib_cp}
C {lab_pin.sym} 740 1230 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 700 1200 0 0 {name=l121 lab=nh}
C {lab_pin.sym} 740 1200 0 1 {name=l122 lab=vss}
T {vmid and varactor ladder} 130 1310 0 0 0.4 0.4 {}
T {taps at 5/12, 3/5 and 7/8 of vdd (0.50, 0.72 and 1.05 V at 1.2 V), and vmid filtered from the 1/2 node} 130 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=ML1 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 220 1430 0 1 {name=l124 lab=ltop}
C {lab_pin.sym} 180 1400 0 0 {name=l125 lab=enb}
C {lab_pin.sym} 220 1400 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/rppd.sym} 460 1400 0 0 {name=RL1 w=1e-6 l=23.22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 1370 0 1 {name=l127 lab=ltop}
C {lab_pin.sym} 460 1430 0 1 {name=l128 lab=vvar2}
C {sg13g2_pr/rppd.sym} 720 1400 0 0 {name=RL2 w=1e-6 l=51.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1370 0 1 {name=l129 lab=vvar2}
C {lab_pin.sym} 720 1430 0 1 {name=l130 lab=vvar1}
C {sg13g2_pr/rppd.sym} 980 1400 0 0 {name=RL3 w=1e-6 l=18.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 1370 0 1 {name=l131 lab=vvar1}
C {lab_pin.sym} 980 1430 0 1 {name=l132 lab=half}
C {sg13g2_pr/rppd.sym} 1240 1400 0 0 {name=RL4 w=1e-6 l=77.40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 1370 0 1 {name=l133 lab=vvar0}
C {lab_pin.sym} 1240 1430 0 1 {name=l134 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 1400 0 0 {name=RF1 w=1e-6 l=77.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1370 0 1 {name=l135 lab=half}
C {lab_pin.sym} 1500 1430 0 1 {name=l136 lab=vmid}
T {vmid filter, no DC load} 1570 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1760 1400 0 0 {name=CL1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 1370 0 1 {name=l137 lab=vmid}
C {lab_pin.sym} 1760 1430 0 1 {name=l138 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 1600 0 0 {name=CL2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1570 0 1 {name=l139 lab=vvar0}
C {lab_pin.sym} 200 1630 0 1 {name=l140 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 460 1600 0 0 {name=CL3 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 1570 0 1 {name=l141 lab=vvar2}
C {lab_pin.sym} 460 1630 0 1 {name=l142 lab=vss}
T {wire estimates} 130 1710 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 200 1800 0 0 {name=W1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 1770 0 1 {name=l143 lab=vmid}
C {lab_pin.sym} 200 1830 0 1 {name=l144 lab=vss}
T {wire estimate} 270 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 1800 0 0 {name=W2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 460 1770 0 1 {name=l145 lab=vvar0}
C {lab_pin.sym} 460 1830 0 1 {name=l146 lab=vss}
T {wire estimate} 530 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 1800 0 0 {name=W3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 720 1770 0 1 {name=l147 lab=vvar1}
C {lab_pin.sym} 720 1830 0 1 {name=l148 lab=vss}
T {wire estimate} 790 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 980 1800 0 0 {name=W4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 980 1770 0 1 {name=l149 lab=vvar2}
C {lab_pin.sym} 980 1830 0 1 {name=l150 lab=vss}
T {wire estimate} 1050 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1240 1800 0 0 {name=W5 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1240 1770 0 1 {name=l151 lab=nh}
C {lab_pin.sym} 1240 1830 0 1 {name=l152 lab=vss}
T {wire estimate} 1310 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1800 0 0 {name=W6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 1770 0 1 {name=l153 lab=pg}
C {lab_pin.sym} 1500 1830 0 1 {name=l154 lab=vss}
T {wire estimate} 1570 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1760 1800 0 0 {name=W7 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1760 1770 0 1 {name=l155 lab=ib_vco}
C {lab_pin.sym} 1760 1830 0 1 {name=l156 lab=vss}
T {wire estimate} 1830 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 2000 0 0 {name=W8 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 200 1970 0 1 {name=l157 lab=ib_div}
C {lab_pin.sym} 200 2030 0 1 {name=l158 lab=vss}
T {wire estimate} 270 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 2000 0 0 {name=W9 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 460 1970 0 1 {name=l159 lab=ib_bufi}
C {lab_pin.sym} 460 2030 0 1 {name=l160 lab=vss}
T {wire estimate} 530 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 2000 0 0 {name=W10 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 720 1970 0 1 {name=l161 lab=ib_bufq}
C {lab_pin.sym} 720 2030 0 1 {name=l162 lab=vss}
T {wire estimate} 790 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 980 2000 0 0 {name=W11 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 980 1970 0 1 {name=l163 lab=ib_cvi}
C {lab_pin.sym} 980 2030 0 1 {name=l164 lab=vss}
T {wire estimate} 1050 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1240 2000 0 0 {name=W12 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1240 1970 0 1 {name=l165 lab=ib_cvq}
C {lab_pin.sym} 1240 2030 0 1 {name=l166 lab=vss}
T {wire estimate} 1310 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2000 0 0 {name=W13 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1500 1970 0 1 {name=l167 lab=ib_cp}
C {lab_pin.sym} 1500 2030 0 1 {name=l168 lab=vss}
T {wire estimate} 1570 1950 0 0 0.2 0.2 {}
T {Junction areas: as, ad, ps and pd are left at 0, so the kit's MOS model computes them from w and ng.} 200 2240 0 0 0.3 0.3 {}
T {Each cap_cpara instance is a wire estimate, not a device.} 200 2280 0 0 0.3 0.3 {}
T {oscillator tail reference} 130 2410 0 0 0.4 0.4 {}
T {ib_vco is 12 copies of the beta-multiplier current less 0.44 of one vmid/R current, about 106 uA at tt.} 130 2450 0 0 0.2 0.2 {}
T {A tail code held while the temperature moves needs the reference to rise as the tank's loss does. 0.70 V takes 1.6 to 1.7 times} 130 2475 0 0 0.2 0.2 {}
T {the tail current at 85 C as at -40 C at every process. The beta copy alone rises about 1.45 times, so the small vmid/R part,} 130 2500 0 0 0.2 0.2 {}
T {flat in temperature, is taken off to steepen it to 1.66 times. The former 3 copies less 2 rose 3 times and spread 35 to 177 uA.} 130 2525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2600 0 0 {name=MB5 l=1u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2570 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 220 2630 0 1 {name=l170 lab=nvco}
C {lab_pin.sym} 180 2600 0 0 {name=l171 lab=pb}
C {lab_pin.sym} 220 2600 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 2600 0 0 {name=MH2 l=2u w=70u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2570 0 1 {name=l173 lab=nvco}
C {lab_pin.sym} 480 2630 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 440 2600 0 0 {name=l175 lab=nh}
C {lab_pin.sym} 480 2600 0 1 {name=l176 lab=vss}
T {MB5: 12 fingers of MB3's 4 um, so 12 beta copies (150 uA at tt)} 130 2680 0 0 0.2 0.2 {}
T {MH2: 7 fingers of MH0's 10 um, 0.44 of vmid/R (44 uA). More would steepen the reference and widen its spread.} 130 2705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2600 0 0 {name=MH3 l=2u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2570 0 1 {name=l177 lab=nvco}
C {lab_pin.sym} 740 2630 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 700 2600 0 0 {name=l179 lab=nvco}
C {lab_pin.sym} 740 2600 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 2600 0 0 {name=MH4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 2570 0 1 {name=l181 lab=nvco}
C {lab_pin.sym} 1000 2630 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 960 2600 0 0 {name=l183 lab=enb}
C {lab_pin.sym} 1000 2600 0 1 {name=l184 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 2600 0 0 {name=W14 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1240 2570 0 1 {name=l185 lab=nvco}
C {lab_pin.sym} 1240 2630 0 1 {name=l186 lab=vss}
T {wire estimate} 1310 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 1400 0 0 {name=RL5 w=1e-6 l=15.48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 1370 0 1 {name=l200 lab=half}
C {lab_pin.sym} 2020 1430 0 1 {name=l201 lab=vvar0}
T {varactor wells} 130 2210 0 0 0.4 0.4 {}
T {viso holds the isolation n-wells of the varactor's p-wells at vdd, above vtune and vss, so both junctions stay reverse biased.} 130 2370 0 0 0.2 0.2 {}
T {MW1 is always on. An rppd in its place (2 um or 80 um) made the operating point fail at -40 C in the model's oscillator and ripple decks.} 130 2395 0 0 0.2 0.2 {}
T {CW1 (1 pF) holds viso against the well capacitance. Without it the pump bench stopped at its first time step at tt.} 130 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2300 0 0 {name=MW1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2270 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 220 2330 0 1 {name=l203 lab=viso}
C {lab_pin.sym} 180 2300 0 0 {name=l204 lab=vss}
C {lab_pin.sym} 220 2300 0 1 {name=l205 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 460 2300 0 0 {name=CW1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 2270 0 1 {name=l208 lab=viso}
C {lab_pin.sym} 460 2330 0 1 {name=l209 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 2300 0 0 {name=W30 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 720 2270 0 1 {name=l206 lab=viso}
C {lab_pin.sym} 720 2330 0 1 {name=l207 lab=vss}
T {wire estimate} 790 2250 0 0 0.2 0.2 {}
