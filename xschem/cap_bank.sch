v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=tp}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=tn}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=bank0}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=bank1}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=bank2}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=bank3}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=bank4}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=bank5}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C0a model=cap_cmim w=3.4u l=3.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l1 lab=tp}
C {lab_pin.sym} 200 30 0 1 {name=l2 lab=top0}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 0 0 0 {name=M0 l=0.13u w=12.8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -30 0 1 {name=l3 lab=top0}
C {lab_pin.sym} 330 0 0 0 {name=l4 lab=gate0}
C {lab_pin.sym} 370 30 0 1 {name=l5 lab=bot0}
C {lab_pin.sym} 370 0 0 1 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C0b model=cap_cmim w=3.4u l=3.4u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l7 lab=bot0}
C {lab_pin.sym} 500 30 0 1 {name=l8 lab=tn}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 0 0 0 {name=MP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 630 0 0 0 {name=l10 lab=bank0}
C {lab_pin.sym} 670 30 0 1 {name=l11 lab=bankb0}
C {lab_pin.sym} 670 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13 lab=bankb0}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=bank0}
C {lab_pin.sym} 820 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 950 0 0 0 {name=R0u w=0.5u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 -30 0 1 {name=l17 lab=bankb0}
C {lab_pin.sym} 950 30 0 1 {name=l18 lab=park0}
C {sg13g2_pr/rppd.sym} 1050 0 0 0 {name=R0d w=0.5u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 -30 0 1 {name=l19 lab=park0}
C {lab_pin.sym} 1050 30 0 1 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 1150 0 0 0 {name=R0a w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 -30 0 1 {name=l21 lab=top0}
C {lab_pin.sym} 1150 30 0 1 {name=l22 lab=park0}
C {sg13g2_pr/rppd.sym} 1250 0 0 0 {name=R0b w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 -30 0 1 {name=l23 lab=bot0}
C {lab_pin.sym} 1250 30 0 1 {name=l24 lab=park0}
C {sg13g2_pr/cap_cmim.sym} 200 250 0 0 {name=C1a model=cap_cmim w=3.4u l=3.4u m=2 spiceprefix=X}
C {lab_pin.sym} 200 220 0 1 {name=l25 lab=tp}
C {lab_pin.sym} 200 280 0 1 {name=l26 lab=top1}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 250 0 0 {name=M1 l=0.13u w=12.8u ng=8 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 220 0 1 {name=l27 lab=top1}
C {lab_pin.sym} 330 250 0 0 {name=l28 lab=gate1}
C {lab_pin.sym} 370 280 0 1 {name=l29 lab=bot1}
C {lab_pin.sym} 370 250 0 1 {name=l30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 250 0 0 {name=C1b model=cap_cmim w=3.4u l=3.4u m=2 spiceprefix=X}
C {lab_pin.sym} 500 220 0 1 {name=l31 lab=bot1}
C {lab_pin.sym} 500 280 0 1 {name=l32 lab=tn}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 250 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 220 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 630 250 0 0 {name=l34 lab=bank1}
C {lab_pin.sym} 670 280 0 1 {name=l35 lab=bankb1}
C {lab_pin.sym} 670 250 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l37 lab=bankb1}
C {lab_pin.sym} 780 250 0 0 {name=l38 lab=bank1}
C {lab_pin.sym} 820 280 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 250 0 1 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} 950 250 0 0 {name=R1u w=0.5u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 220 0 1 {name=l41 lab=bankb1}
C {lab_pin.sym} 950 280 0 1 {name=l42 lab=park1}
C {sg13g2_pr/rppd.sym} 1050 250 0 0 {name=R1d w=0.5u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 220 0 1 {name=l43 lab=park1}
C {lab_pin.sym} 1050 280 0 1 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 1150 250 0 0 {name=R1a w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 220 0 1 {name=l45 lab=top1}
C {lab_pin.sym} 1150 280 0 1 {name=l46 lab=park1}
C {sg13g2_pr/rppd.sym} 1250 250 0 0 {name=R1b w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 220 0 1 {name=l47 lab=bot1}
C {lab_pin.sym} 1250 280 0 1 {name=l48 lab=park1}
C {sg13g2_pr/cap_cmim.sym} 200 500 0 0 {name=C2a model=cap_cmim w=3.4u l=3.4u m=4 spiceprefix=X}
C {lab_pin.sym} 200 470 0 1 {name=l49 lab=tp}
C {lab_pin.sym} 200 530 0 1 {name=l50 lab=top2}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 500 0 0 {name=M2 l=0.13u w=12.8u ng=8 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 470 0 1 {name=l51 lab=top2}
C {lab_pin.sym} 330 500 0 0 {name=l52 lab=gate2}
C {lab_pin.sym} 370 530 0 1 {name=l53 lab=bot2}
C {lab_pin.sym} 370 500 0 1 {name=l54 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 500 0 0 {name=C2b model=cap_cmim w=3.4u l=3.4u m=4 spiceprefix=X}
C {lab_pin.sym} 500 470 0 1 {name=l55 lab=bot2}
C {lab_pin.sym} 500 530 0 1 {name=l56 lab=tn}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 500 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 470 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 630 500 0 0 {name=l58 lab=bank2}
C {lab_pin.sym} 670 530 0 1 {name=l59 lab=bankb2}
C {lab_pin.sym} 670 500 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l61 lab=bankb2}
C {lab_pin.sym} 780 500 0 0 {name=l62 lab=bank2}
C {lab_pin.sym} 820 530 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 820 500 0 1 {name=l64 lab=vss}
C {sg13g2_pr/rppd.sym} 950 500 0 0 {name=R2u w=0.5u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 470 0 1 {name=l65 lab=bankb2}
C {lab_pin.sym} 950 530 0 1 {name=l66 lab=park2}
C {sg13g2_pr/rppd.sym} 1050 500 0 0 {name=R2d w=0.5u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 470 0 1 {name=l67 lab=park2}
C {lab_pin.sym} 1050 530 0 1 {name=l68 lab=vss}
C {sg13g2_pr/rppd.sym} 1150 500 0 0 {name=R2a w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 470 0 1 {name=l69 lab=top2}
C {lab_pin.sym} 1150 530 0 1 {name=l70 lab=park2}
C {sg13g2_pr/rppd.sym} 1250 500 0 0 {name=R2b w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 470 0 1 {name=l71 lab=bot2}
C {lab_pin.sym} 1250 530 0 1 {name=l72 lab=park2}
C {sg13g2_pr/cap_cmim.sym} 200 750 0 0 {name=C3a model=cap_cmim w=3.4u l=3.4u m=8 spiceprefix=X}
C {lab_pin.sym} 200 720 0 1 {name=l73 lab=tp}
C {lab_pin.sym} 200 780 0 1 {name=l74 lab=top3}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 750 0 0 {name=M3 l=0.13u w=12.8u ng=8 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 720 0 1 {name=l75 lab=top3}
C {lab_pin.sym} 330 750 0 0 {name=l76 lab=gate3}
C {lab_pin.sym} 370 780 0 1 {name=l77 lab=bot3}
C {lab_pin.sym} 370 750 0 1 {name=l78 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 750 0 0 {name=C3b model=cap_cmim w=3.4u l=3.4u m=8 spiceprefix=X}
C {lab_pin.sym} 500 720 0 1 {name=l79 lab=bot3}
C {lab_pin.sym} 500 780 0 1 {name=l80 lab=tn}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 750 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 720 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 630 750 0 0 {name=l82 lab=bank3}
C {lab_pin.sym} 670 780 0 1 {name=l83 lab=bankb3}
C {lab_pin.sym} 670 750 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 750 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 720 0 1 {name=l85 lab=bankb3}
C {lab_pin.sym} 780 750 0 0 {name=l86 lab=bank3}
C {lab_pin.sym} 820 780 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 820 750 0 1 {name=l88 lab=vss}
C {sg13g2_pr/rppd.sym} 950 750 0 0 {name=R3u w=0.5u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 720 0 1 {name=l89 lab=bankb3}
C {lab_pin.sym} 950 780 0 1 {name=l90 lab=park3}
C {sg13g2_pr/rppd.sym} 1050 750 0 0 {name=R3d w=0.5u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 720 0 1 {name=l91 lab=park3}
C {lab_pin.sym} 1050 780 0 1 {name=l92 lab=vss}
C {sg13g2_pr/rppd.sym} 1150 750 0 0 {name=R3a w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 720 0 1 {name=l93 lab=top3}
C {lab_pin.sym} 1150 780 0 1 {name=l94 lab=park3}
C {sg13g2_pr/rppd.sym} 1250 750 0 0 {name=R3b w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 720 0 1 {name=l95 lab=bot3}
C {lab_pin.sym} 1250 780 0 1 {name=l96 lab=park3}
C {sg13g2_pr/cap_cmim.sym} 200 1000 0 0 {name=C4a model=cap_cmim w=3.4u l=3.4u m=16 spiceprefix=X}
C {lab_pin.sym} 200 970 0 1 {name=l97 lab=tp}
C {lab_pin.sym} 200 1030 0 1 {name=l98 lab=top4}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 1000 0 0 {name=M4 l=0.13u w=12.8u ng=8 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 970 0 1 {name=l99 lab=top4}
C {lab_pin.sym} 330 1000 0 0 {name=l100 lab=gate4}
C {lab_pin.sym} 370 1030 0 1 {name=l101 lab=bot4}
C {lab_pin.sym} 370 1000 0 1 {name=l102 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 1000 0 0 {name=C4b model=cap_cmim w=3.4u l=3.4u m=16 spiceprefix=X}
C {lab_pin.sym} 500 970 0 1 {name=l103 lab=bot4}
C {lab_pin.sym} 500 1030 0 1 {name=l104 lab=tn}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 1000 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 970 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 630 1000 0 0 {name=l106 lab=bank4}
C {lab_pin.sym} 670 1030 0 1 {name=l107 lab=bankb4}
C {lab_pin.sym} 670 1000 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l109 lab=bankb4}
C {lab_pin.sym} 780 1000 0 0 {name=l110 lab=bank4}
C {lab_pin.sym} 820 1030 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 820 1000 0 1 {name=l112 lab=vss}
C {sg13g2_pr/rppd.sym} 950 1000 0 0 {name=R4u w=0.5u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 970 0 1 {name=l113 lab=bankb4}
C {lab_pin.sym} 950 1030 0 1 {name=l114 lab=park4}
C {sg13g2_pr/rppd.sym} 1050 1000 0 0 {name=R4d w=0.5u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 970 0 1 {name=l115 lab=park4}
C {lab_pin.sym} 1050 1030 0 1 {name=l116 lab=vss}
C {sg13g2_pr/rppd.sym} 1150 1000 0 0 {name=R4a w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 970 0 1 {name=l117 lab=top4}
C {lab_pin.sym} 1150 1030 0 1 {name=l118 lab=park4}
C {sg13g2_pr/rppd.sym} 1250 1000 0 0 {name=R4b w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 970 0 1 {name=l119 lab=bot4}
C {lab_pin.sym} 1250 1030 0 1 {name=l120 lab=park4}
C {sg13g2_pr/cap_cmim.sym} 200 1250 0 0 {name=C5a model=cap_cmim w=3.4u l=3.4u m=32 spiceprefix=X}
C {lab_pin.sym} 200 1220 0 1 {name=l121 lab=tp}
C {lab_pin.sym} 200 1280 0 1 {name=l122 lab=top5}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 1250 0 0 {name=M5 l=0.13u w=12.8u ng=8 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 1220 0 1 {name=l123 lab=top5}
C {lab_pin.sym} 330 1250 0 0 {name=l124 lab=gate5}
C {lab_pin.sym} 370 1280 0 1 {name=l125 lab=bot5}
C {lab_pin.sym} 370 1250 0 1 {name=l126 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 1250 0 0 {name=C5b model=cap_cmim w=3.4u l=3.4u m=32 spiceprefix=X}
C {lab_pin.sym} 500 1220 0 1 {name=l127 lab=bot5}
C {lab_pin.sym} 500 1280 0 1 {name=l128 lab=tn}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 1250 0 0 {name=MP5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 1220 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 630 1250 0 0 {name=l130 lab=bank5}
C {lab_pin.sym} 670 1280 0 1 {name=l131 lab=bankb5}
C {lab_pin.sym} 670 1250 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1250 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1220 0 1 {name=l133 lab=bankb5}
C {lab_pin.sym} 780 1250 0 0 {name=l134 lab=bank5}
C {lab_pin.sym} 820 1280 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 820 1250 0 1 {name=l136 lab=vss}
C {sg13g2_pr/rppd.sym} 950 1250 0 0 {name=R5u w=0.5u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 1220 0 1 {name=l137 lab=bankb5}
C {lab_pin.sym} 950 1280 0 1 {name=l138 lab=park5}
C {sg13g2_pr/rppd.sym} 1050 1250 0 0 {name=R5d w=0.5u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 1220 0 1 {name=l139 lab=park5}
C {lab_pin.sym} 1050 1280 0 1 {name=l140 lab=vss}
C {sg13g2_pr/rppd.sym} 1150 1250 0 0 {name=R5a w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 1220 0 1 {name=l141 lab=top5}
C {lab_pin.sym} 1150 1280 0 1 {name=l142 lab=park5}
C {sg13g2_pr/rppd.sym} 1250 1250 0 0 {name=R5b w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 1220 0 1 {name=l143 lab=bot5}
C {lab_pin.sym} 1250 1280 0 1 {name=l144 lab=park5}
C {sg13g2_pr/cap_cmim.sym} 1450 0 0 0 {name=CF model=cap_cmim w=19.35u l=19.35u m=1 spiceprefix=X}
C {lab_pin.sym} 1450 -30 0 1 {name=l145 lab=tp}
C {lab_pin.sym} 1450 30 0 1 {name=l146 lab=tn}
C {sg13g2_pr/cap_cpara.sym} 1450 250 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1450 220 0 1 {name=l147 lab=tp}
C {lab_pin.sym} 1450 280 0 1 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1550 250 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1550 220 0 1 {name=l149 lab=tn}
C {lab_pin.sym} 1550 280 0 1 {name=l150 lab=vss}
T {wire estimate} 1470 240 0 0 0.2 0.2 {}
T {wire estimate} 1570 240 0 0 0.2 0.2 {}
T {------------------------------------------------------------------------
cap_bank.sch   Six-bit binary MIM capacitor bank
------------------------------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
T {bit k: unit caps and switch, m = 2^k} 150 -80 0 0 0.4 0.4 {}
T {inverter and park divider} 600 -80 0 0 0.4 0.4 {}
T {fixed tank capacitance} 1400 -80 0 0 0.4 0.4 {}
T {19.35 um: 15 fF under the first cut, for the extracted divider's clock load; it puts each corner's top band where the loop keeps 0.6 MHz} 1400 -50 0 0 0.2 0.2 {}
T {An off bit parks its plates at vdd/2 through the divider on bankb, so they swing about vdd/2} 150 -220 0 0 0.3 0.3 {}
T {and the switch stays below 1.32 V. An on bit pulls them to vss for the full gate drive.} 150 -195 0 0 0.3 0.3 {}
T {Junction areas: as, ad, ps and pd are left at 0, so the PDK model computes them from w and ng.} 150 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 50 0 0 0 {name=R0g w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 50 -30 0 1 {name=l151 lab=bank0}
C {lab_pin.sym} 50 30 0 1 {name=l152 lab=gate0}
C {sg13g2_pr/rppd.sym} 50 250 0 0 {name=R1g w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 50 220 0 1 {name=l153 lab=bank1}
C {lab_pin.sym} 50 280 0 1 {name=l154 lab=gate1}
C {sg13g2_pr/rppd.sym} 50 500 0 0 {name=R2g w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 50 470 0 1 {name=l155 lab=bank2}
C {lab_pin.sym} 50 530 0 1 {name=l156 lab=gate2}
C {sg13g2_pr/rppd.sym} 50 750 0 0 {name=R3g w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 50 720 0 1 {name=l157 lab=bank3}
C {lab_pin.sym} 50 780 0 1 {name=l158 lab=gate3}
C {sg13g2_pr/rppd.sym} 50 1000 0 0 {name=R4g w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 50 970 0 1 {name=l159 lab=bank4}
C {lab_pin.sym} 50 1030 0 1 {name=l160 lab=gate4}
C {sg13g2_pr/rppd.sym} 50 1250 0 0 {name=R5g w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 50 1220 0 1 {name=l161 lab=bank5}
C {lab_pin.sym} 50 1280 0 1 {name=l162 lab=gate5}
T {gate resistor, 21 kohm} -30 -60 0 0 0.4 0.4 {}
T {R0g to R5g: the switch gate floats at the oscillator frequency and follows the plates, so the on-resistance stays flat} 150 -135 0 0 0.3 0.3 {}
T {over the cycle whatever drives the pin (tank swing 0.59 V with a gate held by a source, 0.66 V with the resistor, tt, code 24).} 150 -115 0 0 0.3 0.3 {}
T {The largest gate, about 1 pF, settles through it in about 0.1 us, inside one 1.3 us search trial.} 150 -95 0 0 0.3 0.3 {}
