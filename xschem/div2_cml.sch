v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
div2_cml.sch   HBT CML master-slave divide-by-two
------------------------------------------------------------------------} -400 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd_cml}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=ckp}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=ckn}
C {opin.sym} -400 -640 0 0 {name=p5 lab=ip}
C {opin.sym} -400 -600 0 0 {name=p6 lab=in}
C {opin.sym} -400 -560 0 0 {name=p7 lab=qp}
C {opin.sym} -400 -520 0 0 {name=p8 lab=qn}
C {iopin.sym} -400 -480 0 0 {name=p9 lab=iref}
C {ipin.sym} -400 -440 0 0 {name=p10 lab=en}
C {sg13g2_pr/rppd.sym} 0 -460 0 0 {name=RMP w=4e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -490 0 1 {name=l1 lab=vdd_cml}
C {lab_pin.sym} 0 -430 0 1 {name=l2 lab=ip}
C {sg13g2_pr/rppd.sym} 120 -460 0 0 {name=RMN w=4e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -490 0 1 {name=l3 lab=vdd_cml}
C {lab_pin.sym} 120 -430 0 1 {name=l4 lab=in}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=QMTP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=in}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=qn}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=m_track}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 -300 0 0 {name=QMTP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 -330 0 1 {name=l9 lab=in}
C {lab_pin.sym} 100 -300 0 0 {name=l10 lab=qn}
C {lab_pin.sym} 140 -270 0 1 {name=l11 lab=m_track}
C {lab_pin.sym} 140 -300 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 -300 0 0 {name=QMTP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 -330 0 1 {name=l13 lab=in}
C {lab_pin.sym} 220 -300 0 0 {name=l14 lab=qn}
C {lab_pin.sym} 260 -270 0 1 {name=l15 lab=m_track}
C {lab_pin.sym} 260 -300 0 1 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 -300 0 0 {name=QMTP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 -330 0 1 {name=l17 lab=in}
C {lab_pin.sym} 340 -300 0 0 {name=l18 lab=qn}
C {lab_pin.sym} 380 -270 0 1 {name=l19 lab=m_track}
C {lab_pin.sym} 380 -300 0 1 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 -300 0 0 {name=QMTN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 -330 0 1 {name=l21 lab=ip}
C {lab_pin.sym} 480 -300 0 0 {name=l22 lab=qp}
C {lab_pin.sym} 520 -270 0 1 {name=l23 lab=m_track}
C {lab_pin.sym} 520 -300 0 1 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 620 -300 0 0 {name=QMTN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 640 -330 0 1 {name=l25 lab=ip}
C {lab_pin.sym} 600 -300 0 0 {name=l26 lab=qp}
C {lab_pin.sym} 640 -270 0 1 {name=l27 lab=m_track}
C {lab_pin.sym} 640 -300 0 1 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 740 -300 0 0 {name=QMTN3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 760 -330 0 1 {name=l29 lab=ip}
C {lab_pin.sym} 720 -300 0 0 {name=l30 lab=qp}
C {lab_pin.sym} 760 -270 0 1 {name=l31 lab=m_track}
C {lab_pin.sym} 760 -300 0 1 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 860 -300 0 0 {name=QMTN4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 880 -330 0 1 {name=l33 lab=ip}
C {lab_pin.sym} 840 -300 0 0 {name=l34 lab=qp}
C {lab_pin.sym} 880 -270 0 1 {name=l35 lab=m_track}
C {lab_pin.sym} 880 -300 0 1 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 -300 0 0 {name=QMHP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -330 0 1 {name=l37 lab=in}
C {lab_pin.sym} 980 -300 0 0 {name=l38 lab=ip}
C {lab_pin.sym} 1020 -270 0 1 {name=l39 lab=m_hold}
C {lab_pin.sym} 1020 -300 0 1 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 -300 0 0 {name=QMHP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 -330 0 1 {name=l41 lab=in}
C {lab_pin.sym} 1100 -300 0 0 {name=l42 lab=ip}
C {lab_pin.sym} 1140 -270 0 1 {name=l43 lab=m_hold}
C {lab_pin.sym} 1140 -300 0 1 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1240 -300 0 0 {name=QMHP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1260 -330 0 1 {name=l45 lab=in}
C {lab_pin.sym} 1220 -300 0 0 {name=l46 lab=ip}
C {lab_pin.sym} 1260 -270 0 1 {name=l47 lab=m_hold}
C {lab_pin.sym} 1260 -300 0 1 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1360 -300 0 0 {name=QMHP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1380 -330 0 1 {name=l49 lab=in}
C {lab_pin.sym} 1340 -300 0 0 {name=l50 lab=ip}
C {lab_pin.sym} 1380 -270 0 1 {name=l51 lab=m_hold}
C {lab_pin.sym} 1380 -300 0 1 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 -300 0 0 {name=QMHN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -330 0 1 {name=l53 lab=ip}
C {lab_pin.sym} 1480 -300 0 0 {name=l54 lab=in}
C {lab_pin.sym} 1520 -270 0 1 {name=l55 lab=m_hold}
C {lab_pin.sym} 1520 -300 0 1 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1620 -300 0 0 {name=QMHN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1640 -330 0 1 {name=l57 lab=ip}
C {lab_pin.sym} 1600 -300 0 0 {name=l58 lab=in}
C {lab_pin.sym} 1640 -270 0 1 {name=l59 lab=m_hold}
C {lab_pin.sym} 1640 -300 0 1 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1740 -300 0 0 {name=QMHN3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1760 -330 0 1 {name=l61 lab=ip}
C {lab_pin.sym} 1720 -300 0 0 {name=l62 lab=in}
C {lab_pin.sym} 1760 -270 0 1 {name=l63 lab=m_hold}
C {lab_pin.sym} 1760 -300 0 1 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1860 -300 0 0 {name=QMHN4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1880 -330 0 1 {name=l65 lab=ip}
C {lab_pin.sym} 1840 -300 0 0 {name=l66 lab=in}
C {lab_pin.sym} 1880 -270 0 1 {name=l67 lab=m_hold}
C {lab_pin.sym} 1880 -300 0 1 {name=l68 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 -140 0 0 {name=QMCT1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -170 0 1 {name=l69 lab=m_track}
C {lab_pin.sym} -20 -140 0 0 {name=l70 lab=clkp}
C {lab_pin.sym} 20 -110 0 1 {name=l71 lab=m_tail}
C {lab_pin.sym} 20 -140 0 1 {name=l72 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 -140 0 0 {name=QMCT2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 -170 0 1 {name=l73 lab=m_track}
C {lab_pin.sym} 100 -140 0 0 {name=l74 lab=clkp}
C {lab_pin.sym} 140 -110 0 1 {name=l75 lab=m_tail}
C {lab_pin.sym} 140 -140 0 1 {name=l76 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 -140 0 0 {name=QMCT3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 -170 0 1 {name=l77 lab=m_track}
C {lab_pin.sym} 220 -140 0 0 {name=l78 lab=clkp}
C {lab_pin.sym} 260 -110 0 1 {name=l79 lab=m_tail}
C {lab_pin.sym} 260 -140 0 1 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 -140 0 0 {name=QMCT4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 -170 0 1 {name=l81 lab=m_track}
C {lab_pin.sym} 340 -140 0 0 {name=l82 lab=clkp}
C {lab_pin.sym} 380 -110 0 1 {name=l83 lab=m_tail}
C {lab_pin.sym} 380 -140 0 1 {name=l84 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 -140 0 0 {name=QMCH1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 -170 0 1 {name=l85 lab=m_hold}
C {lab_pin.sym} 480 -140 0 0 {name=l86 lab=clkn}
C {lab_pin.sym} 520 -110 0 1 {name=l87 lab=m_tail}
C {lab_pin.sym} 520 -140 0 1 {name=l88 lab=vss}
C {sg13g2_pr/npn13G2.sym} 620 -140 0 0 {name=QMCH2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 640 -170 0 1 {name=l89 lab=m_hold}
C {lab_pin.sym} 600 -140 0 0 {name=l90 lab=clkn}
C {lab_pin.sym} 640 -110 0 1 {name=l91 lab=m_tail}
C {lab_pin.sym} 640 -140 0 1 {name=l92 lab=vss}
C {sg13g2_pr/npn13G2.sym} 740 -140 0 0 {name=QMCH3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 760 -170 0 1 {name=l93 lab=m_hold}
C {lab_pin.sym} 720 -140 0 0 {name=l94 lab=clkn}
C {lab_pin.sym} 760 -110 0 1 {name=l95 lab=m_tail}
C {lab_pin.sym} 760 -140 0 1 {name=l96 lab=vss}
C {sg13g2_pr/npn13G2.sym} 860 -140 0 0 {name=QMCH4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 880 -170 0 1 {name=l97 lab=m_hold}
C {lab_pin.sym} 840 -140 0 0 {name=l98 lab=clkn}
C {lab_pin.sym} 880 -110 0 1 {name=l99 lab=m_tail}
C {lab_pin.sym} 880 -140 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -140 0 0 {name=MMT l=1u w=10u ng=2 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 1 {name=l101 lab=m_tail}
C {lab_pin.sym} 980 -140 0 0 {name=l102 lab=nbias}
C {lab_pin.sym} 1020 -110 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1020 -140 0 1 {name=l104 lab=vss}
C {sg13g2_pr/rppd.sym} 0 140 0 0 {name=RSP w=4e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 110 0 1 {name=l115 lab=vdd_cml}
C {lab_pin.sym} 0 170 0 1 {name=l116 lab=qp}
C {sg13g2_pr/rppd.sym} 120 140 0 0 {name=RSN w=4e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 110 0 1 {name=l117 lab=vdd_cml}
C {lab_pin.sym} 120 170 0 1 {name=l118 lab=qn}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QSTP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 270 0 1 {name=l119 lab=qn}
C {lab_pin.sym} -20 300 0 0 {name=l120 lab=ip}
C {lab_pin.sym} 20 330 0 1 {name=l121 lab=s_track}
C {lab_pin.sym} 20 300 0 1 {name=l122 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 300 0 0 {name=QSTP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 270 0 1 {name=l123 lab=qn}
C {lab_pin.sym} 100 300 0 0 {name=l124 lab=ip}
C {lab_pin.sym} 140 330 0 1 {name=l125 lab=s_track}
C {lab_pin.sym} 140 300 0 1 {name=l126 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 300 0 0 {name=QSTP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 270 0 1 {name=l127 lab=qn}
C {lab_pin.sym} 220 300 0 0 {name=l128 lab=ip}
C {lab_pin.sym} 260 330 0 1 {name=l129 lab=s_track}
C {lab_pin.sym} 260 300 0 1 {name=l130 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 300 0 0 {name=QSTP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 270 0 1 {name=l131 lab=qn}
C {lab_pin.sym} 340 300 0 0 {name=l132 lab=ip}
C {lab_pin.sym} 380 330 0 1 {name=l133 lab=s_track}
C {lab_pin.sym} 380 300 0 1 {name=l134 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 300 0 0 {name=QSTN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 270 0 1 {name=l135 lab=qp}
C {lab_pin.sym} 480 300 0 0 {name=l136 lab=in}
C {lab_pin.sym} 520 330 0 1 {name=l137 lab=s_track}
C {lab_pin.sym} 520 300 0 1 {name=l138 lab=vss}
C {sg13g2_pr/npn13G2.sym} 620 300 0 0 {name=QSTN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 640 270 0 1 {name=l139 lab=qp}
C {lab_pin.sym} 600 300 0 0 {name=l140 lab=in}
C {lab_pin.sym} 640 330 0 1 {name=l141 lab=s_track}
C {lab_pin.sym} 640 300 0 1 {name=l142 lab=vss}
C {sg13g2_pr/npn13G2.sym} 740 300 0 0 {name=QSTN3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 760 270 0 1 {name=l143 lab=qp}
C {lab_pin.sym} 720 300 0 0 {name=l144 lab=in}
C {lab_pin.sym} 760 330 0 1 {name=l145 lab=s_track}
C {lab_pin.sym} 760 300 0 1 {name=l146 lab=vss}
C {sg13g2_pr/npn13G2.sym} 860 300 0 0 {name=QSTN4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 880 270 0 1 {name=l147 lab=qp}
C {lab_pin.sym} 840 300 0 0 {name=l148 lab=in}
C {lab_pin.sym} 880 330 0 1 {name=l149 lab=s_track}
C {lab_pin.sym} 880 300 0 1 {name=l150 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 300 0 0 {name=QSHP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 270 0 1 {name=l151 lab=qn}
C {lab_pin.sym} 980 300 0 0 {name=l152 lab=qp}
C {lab_pin.sym} 1020 330 0 1 {name=l153 lab=s_hold}
C {lab_pin.sym} 1020 300 0 1 {name=l154 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 300 0 0 {name=QSHP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 270 0 1 {name=l155 lab=qn}
C {lab_pin.sym} 1100 300 0 0 {name=l156 lab=qp}
C {lab_pin.sym} 1140 330 0 1 {name=l157 lab=s_hold}
C {lab_pin.sym} 1140 300 0 1 {name=l158 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1240 300 0 0 {name=QSHP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1260 270 0 1 {name=l159 lab=qn}
C {lab_pin.sym} 1220 300 0 0 {name=l160 lab=qp}
C {lab_pin.sym} 1260 330 0 1 {name=l161 lab=s_hold}
C {lab_pin.sym} 1260 300 0 1 {name=l162 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1360 300 0 0 {name=QSHP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1380 270 0 1 {name=l163 lab=qn}
C {lab_pin.sym} 1340 300 0 0 {name=l164 lab=qp}
C {lab_pin.sym} 1380 330 0 1 {name=l165 lab=s_hold}
C {lab_pin.sym} 1380 300 0 1 {name=l166 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 300 0 0 {name=QSHN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 270 0 1 {name=l167 lab=qp}
C {lab_pin.sym} 1480 300 0 0 {name=l168 lab=qn}
C {lab_pin.sym} 1520 330 0 1 {name=l169 lab=s_hold}
C {lab_pin.sym} 1520 300 0 1 {name=l170 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1620 300 0 0 {name=QSHN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1640 270 0 1 {name=l171 lab=qp}
C {lab_pin.sym} 1600 300 0 0 {name=l172 lab=qn}
C {lab_pin.sym} 1640 330 0 1 {name=l173 lab=s_hold}
C {lab_pin.sym} 1640 300 0 1 {name=l174 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1740 300 0 0 {name=QSHN3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1760 270 0 1 {name=l175 lab=qp}
C {lab_pin.sym} 1720 300 0 0 {name=l176 lab=qn}
C {lab_pin.sym} 1760 330 0 1 {name=l177 lab=s_hold}
C {lab_pin.sym} 1760 300 0 1 {name=l178 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1860 300 0 0 {name=QSHN4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1880 270 0 1 {name=l179 lab=qp}
C {lab_pin.sym} 1840 300 0 0 {name=l180 lab=qn}
C {lab_pin.sym} 1880 330 0 1 {name=l181 lab=s_hold}
C {lab_pin.sym} 1880 300 0 1 {name=l182 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 460 0 0 {name=QSCT1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 430 0 1 {name=l183 lab=s_track}
C {lab_pin.sym} -20 460 0 0 {name=l184 lab=clkn}
C {lab_pin.sym} 20 490 0 1 {name=l185 lab=s_tail}
C {lab_pin.sym} 20 460 0 1 {name=l186 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 460 0 0 {name=QSCT2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 430 0 1 {name=l187 lab=s_track}
C {lab_pin.sym} 100 460 0 0 {name=l188 lab=clkn}
C {lab_pin.sym} 140 490 0 1 {name=l189 lab=s_tail}
C {lab_pin.sym} 140 460 0 1 {name=l190 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 460 0 0 {name=QSCT3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 430 0 1 {name=l191 lab=s_track}
C {lab_pin.sym} 220 460 0 0 {name=l192 lab=clkn}
C {lab_pin.sym} 260 490 0 1 {name=l193 lab=s_tail}
C {lab_pin.sym} 260 460 0 1 {name=l194 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 460 0 0 {name=QSCT4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 430 0 1 {name=l195 lab=s_track}
C {lab_pin.sym} 340 460 0 0 {name=l196 lab=clkn}
C {lab_pin.sym} 380 490 0 1 {name=l197 lab=s_tail}
C {lab_pin.sym} 380 460 0 1 {name=l198 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 460 0 0 {name=QSCH1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 430 0 1 {name=l199 lab=s_hold}
C {lab_pin.sym} 480 460 0 0 {name=l200 lab=clkp}
C {lab_pin.sym} 520 490 0 1 {name=l201 lab=s_tail}
C {lab_pin.sym} 520 460 0 1 {name=l202 lab=vss}
C {sg13g2_pr/npn13G2.sym} 620 460 0 0 {name=QSCH2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 640 430 0 1 {name=l203 lab=s_hold}
C {lab_pin.sym} 600 460 0 0 {name=l204 lab=clkp}
C {lab_pin.sym} 640 490 0 1 {name=l205 lab=s_tail}
C {lab_pin.sym} 640 460 0 1 {name=l206 lab=vss}
C {sg13g2_pr/npn13G2.sym} 740 460 0 0 {name=QSCH3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 760 430 0 1 {name=l207 lab=s_hold}
C {lab_pin.sym} 720 460 0 0 {name=l208 lab=clkp}
C {lab_pin.sym} 760 490 0 1 {name=l209 lab=s_tail}
C {lab_pin.sym} 760 460 0 1 {name=l210 lab=vss}
C {sg13g2_pr/npn13G2.sym} 860 460 0 0 {name=QSCH4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 880 430 0 1 {name=l211 lab=s_hold}
C {lab_pin.sym} 840 460 0 0 {name=l212 lab=clkp}
C {lab_pin.sym} 880 490 0 1 {name=l213 lab=s_tail}
C {lab_pin.sym} 880 460 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 460 0 0 {name=MST l=1u w=10u ng=2 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=l215 lab=s_tail}
C {lab_pin.sym} 980 460 0 0 {name=l216 lab=nbias}
C {lab_pin.sym} 1020 490 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 1020 460 0 1 {name=l218 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MP0 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l229 lab=iref}
C {lab_pin.sym} -20 900 0 0 {name=l230 lab=iref}
C {lab_pin.sym} 20 870 0 1 {name=l231 lab=vdd_cml}
C {lab_pin.sym} 20 900 0 1 {name=l232 lab=vdd_cml}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 900 0 0 {name=MP1 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 930 0 1 {name=l233 lab=nbias}
C {lab_pin.sym} 180 900 0 0 {name=l234 lab=iref}
C {lab_pin.sym} 220 870 0 1 {name=l235 lab=vdd_cml}
C {lab_pin.sym} 220 900 0 1 {name=l236 lab=vdd_cml}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=MN0 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l237 lab=nbias}
C {lab_pin.sym} 380 900 0 0 {name=l238 lab=nbias}
C {lab_pin.sym} 420 930 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 420 900 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 900 0 0 {name=MNK l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l241 lab=nbias}
C {lab_pin.sym} 580 900 0 0 {name=l242 lab=off}
C {lab_pin.sym} 620 930 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 620 900 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 900 0 0 {name=MPE l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l245 lab=off}
C {lab_pin.sym} 780 900 0 0 {name=l246 lab=iref}
C {lab_pin.sym} 820 870 0 1 {name=l247 lab=vdd_cml}
C {lab_pin.sym} 820 900 0 1 {name=l248 lab=vdd_cml}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 900 0 0 {name=MNE l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l249 lab=off}
C {lab_pin.sym} 980 900 0 0 {name=l250 lab=en}
C {lab_pin.sym} 1020 930 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 1020 900 0 1 {name=l252 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CCP model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l253 lab=ckp}
C {lab_pin.sym} 0 1230 0 1 {name=l254 lab=clkp}
C {sg13g2_pr/cap_cmim.sym} 120 1200 0 0 {name=CCN model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 1170 0 1 {name=l255 lab=ckn}
C {lab_pin.sym} 120 1230 0 1 {name=l256 lab=clkn}
C {sg13g2_pr/rppd.sym} 240 1200 0 0 {name=RBP w=0.5e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 1170 0 1 {name=l257 lab=vclk}
C {lab_pin.sym} 240 1230 0 1 {name=l258 lab=clkp}
C {sg13g2_pr/rppd.sym} 360 1200 0 0 {name=RBN w=0.5e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1170 0 1 {name=l259 lab=vclk}
C {lab_pin.sym} 360 1230 0 1 {name=l260 lab=clkn}
C {sg13g2_pr/npn13G2.sym} 520 1200 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 1170 0 1 {name=l261 lab=vdd_cml}
C {lab_pin.sym} 500 1200 0 0 {name=l262 lab=vdd_cml}
C {lab_pin.sym} 540 1230 0 1 {name=l263 lab=vshift}
C {lab_pin.sym} 540 1200 0 1 {name=l264 lab=vss}
C {sg13g2_pr/rppd.sym} 680 1200 0 0 {name=RS w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 1170 0 1 {name=l265 lab=vshift}
C {lab_pin.sym} 680 1230 0 1 {name=l266 lab=vclk}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=MNC l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l267 lab=vclk}
C {lab_pin.sym} 780 1200 0 0 {name=l268 lab=nbias}
C {lab_pin.sym} 820 1230 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 820 1200 0 1 {name=l270 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 1200 0 0 {name=CD model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 1 {name=l271 lab=vclk}
C {lab_pin.sym} 1000 1230 0 1 {name=l272 lab=vss}
T {master latch} -40 -560 0 0 0.4 0.4 {}
T {no wire estimates here: the extracted layout (layout/div2_cml.tcl) carries the wiring} 1200 -80 0 0 0.2 0.2 {}
T {slave latch} -40 40 0 0 0.4 0.4 {}
T {tail reference and enable} -40 800 0 0 0.4 0.4 {}
T {en arrives at 1.2 V, so MPE and MNE form a ratioed inverter
to 2.5 V that lets MNK clamp nbias and kill every tail} 600 980 0 0 0.2 0.2 {}
T {clock input} -40 1100 0 0 0.4 0.4 {}
T {vclk sits one Vbe plus 0.26 V below vdd_cml, so the clock pairs stay out of
saturation at 0.4 V single-ended peak and the tails keep 0.6 V of headroom} 0 1300 0 0 0.2 0.2 {}
T {MOS junction areas are left at 0, so the kit model computes as, ad, ps and pd from w and ng} 0 1380 0 0 0.2 0.2 {}
T {rppd loads, the bias reference's resistor type, so the swing I R holds over corners} 240 -490 0 0 0.2 0.2 {}
T {clock pairs: four Nx=1 instances a side, so the per-instance area spread averages} 0 -90 0 0 0.2 0.2 {}
T {latch pairs: four instances a side, as the clock pairs} 1000 -370 0 0 0.2 0.2 {}
T {0.8 mA latch tail, m=8 of the 100 uA reference, 1 um channel for mirror accuracy} 1040 -120 0 0 0.2 0.2 {}
T {0.8 mA latch tail, m=8 of the 100 uA reference} 1040 480 0 0 0.2 0.2 {}
T {0.3 pF coupling, large against the clock pairs' base load} -240 1240 0 0 0.2 0.2 {}
