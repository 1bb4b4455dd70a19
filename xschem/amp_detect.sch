v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
amp_detect.sch   Tank peak detector and clocked threshold comparator
------------------------------------------------------------------------} -400 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd_osc}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 -720 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=tp}
C {ipin.sym} -400 -640 0 0 {name=p5 lab=tn}
C {ipin.sym} -400 -600 0 0 {name=p6 lab=clk}
C {ipin.sym} -400 -560 0 0 {name=p7 lab=en}
C {opin.sym} -400 -520 0 0 {name=p8 lab=amp_high}
C {sg13g2_pr/cap_cmim.sym} 0 -600 0 0 {name=CCP model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -630 0 1 {name=l1 lab=tp}
C {lab_pin.sym} 0 -570 0 1 {name=l2 lab=bp}
C {sg13g2_pr/cap_cmim.sym} 120 -600 0 0 {name=CCN model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -630 0 1 {name=l3 lab=tn}
C {lab_pin.sym} 120 -570 0 1 {name=l4 lab=bn}
C {sg13g2_pr/rppd.sym} 240 -600 0 0 {name=RBP w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -630 0 1 {name=l5 lab=vb_det}
C {lab_pin.sym} 240 -570 0 1 {name=l6 lab=bp}
C {sg13g2_pr/rppd.sym} 360 -600 0 0 {name=RBN w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -630 0 1 {name=l7 lab=vb_det}
C {lab_pin.sym} 360 -570 0 1 {name=l8 lab=bn}
C {sg13g2_pr/npn13G2.sym} 0 -420 0 0 {name=QDP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -450 0 1 {name=l9 lab=vdd_osc}
C {lab_pin.sym} -20 -420 0 0 {name=l10 lab=bp}
C {lab_pin.sym} 20 -390 0 1 {name=l11 lab=vdet}
C {lab_pin.sym} 20 -420 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 -420 0 0 {name=QDN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 -450 0 1 {name=l13 lab=vdd_osc}
C {lab_pin.sym} 340 -420 0 0 {name=l14 lab=bn}
C {lab_pin.sym} 380 -390 0 1 {name=l15 lab=vdet}
C {lab_pin.sym} 380 -420 0 1 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 -420 0 0 {name=QDP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 -450 0 1 {name=l17 lab=vdd_osc}
C {lab_pin.sym} 100 -420 0 0 {name=l18 lab=bp}
C {lab_pin.sym} 140 -390 0 1 {name=l19 lab=vdet}
C {lab_pin.sym} 140 -420 0 1 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 -420 0 0 {name=QDN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 -450 0 1 {name=l21 lab=vdd_osc}
C {lab_pin.sym} 460 -420 0 0 {name=l22 lab=bn}
C {lab_pin.sym} 500 -390 0 1 {name=l23 lab=vdet}
C {lab_pin.sym} 500 -420 0 1 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 -420 0 0 {name=QDP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 -450 0 1 {name=l25 lab=vdd_osc}
C {lab_pin.sym} 220 -420 0 0 {name=l26 lab=bp}
C {lab_pin.sym} 260 -390 0 1 {name=l27 lab=vdet}
C {lab_pin.sym} 260 -420 0 1 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 -420 0 0 {name=QDN3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -450 0 1 {name=l29 lab=vdd_osc}
C {lab_pin.sym} 580 -420 0 0 {name=l30 lab=bn}
C {lab_pin.sym} 620 -390 0 1 {name=l31 lab=vdet}
C {lab_pin.sym} 620 -420 0 1 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 -420 0 0 {name=CH model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -450 0 1 {name=l33 lab=vdet}
C {lab_pin.sym} 720 -390 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -420 0 0 {name=MSD l=6u w=2u ng=1 m=7 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -450 0 1 {name=l35 lab=vdet}
C {lab_pin.sym} 820 -420 0 0 {name=l36 lab=nbias}
C {lab_pin.sym} 860 -390 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 860 -420 0 1 {name=l38 lab=vss}
C {sg13g2_pr/rppd.sym} 960 -420 0 0 {name=RFD w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -450 0 1 {name=l39 lab=vdet}
C {lab_pin.sym} 960 -390 0 1 {name=l40 lab=gdet}
C {sg13g2_pr/rppd.sym} -120 -120 0 0 {name=RBR w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 -150 0 1 {name=l41 lab=vb_rep}
C {lab_pin.sym} -120 -90 0 1 {name=l42 lab=rbase}
C {sg13g2_pr/npn13G2.sym} 0 -120 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -150 0 1 {name=l43 lab=vdd_osc}
C {lab_pin.sym} -20 -120 0 0 {name=l44 lab=rbase}
C {lab_pin.sym} 20 -90 0 1 {name=l45 lab=vrep}
C {lab_pin.sym} 20 -120 0 1 {name=l46 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 -120 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 -150 0 1 {name=l47 lab=vdd_osc}
C {lab_pin.sym} 100 -120 0 0 {name=l48 lab=rbase}
C {lab_pin.sym} 140 -90 0 1 {name=l49 lab=vrep}
C {lab_pin.sym} 140 -120 0 1 {name=l50 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 -120 0 0 {name=QR3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 -150 0 1 {name=l51 lab=vdd_osc}
C {lab_pin.sym} 220 -120 0 0 {name=l52 lab=rbase}
C {lab_pin.sym} 260 -90 0 1 {name=l53 lab=vrep}
C {lab_pin.sym} 260 -120 0 1 {name=l54 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 -120 0 0 {name=QR4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 -150 0 1 {name=l55 lab=vdd_osc}
C {lab_pin.sym} 340 -120 0 0 {name=l56 lab=rbase}
C {lab_pin.sym} 380 -90 0 1 {name=l57 lab=vrep}
C {lab_pin.sym} 380 -120 0 1 {name=l58 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 -120 0 0 {name=QR5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 -150 0 1 {name=l59 lab=vdd_osc}
C {lab_pin.sym} 460 -120 0 0 {name=l60 lab=rbase}
C {lab_pin.sym} 500 -90 0 1 {name=l61 lab=vrep}
C {lab_pin.sym} 500 -120 0 1 {name=l62 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 -120 0 0 {name=QR6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -150 0 1 {name=l63 lab=vdd_osc}
C {lab_pin.sym} 580 -120 0 0 {name=l64 lab=rbase}
C {lab_pin.sym} 620 -90 0 1 {name=l65 lab=vrep}
C {lab_pin.sym} 620 -120 0 1 {name=l66 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 -120 0 0 {name=QR7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 -150 0 1 {name=l67 lab=vdd_osc}
C {lab_pin.sym} 700 -120 0 0 {name=l68 lab=rbase}
C {lab_pin.sym} 740 -90 0 1 {name=l69 lab=vrep}
C {lab_pin.sym} 740 -120 0 1 {name=l70 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 -120 0 0 {name=QR8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 -150 0 1 {name=l71 lab=vdd_osc}
C {lab_pin.sym} 820 -120 0 0 {name=l72 lab=rbase}
C {lab_pin.sym} 860 -90 0 1 {name=l73 lab=vrep}
C {lab_pin.sym} 860 -120 0 1 {name=l74 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 -120 0 0 {name=QR9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 -150 0 1 {name=l75 lab=vdd_osc}
C {lab_pin.sym} 940 -120 0 0 {name=l76 lab=rbase}
C {lab_pin.sym} 980 -90 0 1 {name=l77 lab=vrep}
C {lab_pin.sym} 980 -120 0 1 {name=l78 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1080 -120 0 0 {name=QR10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 -150 0 1 {name=l79 lab=vdd_osc}
C {lab_pin.sym} 1060 -120 0 0 {name=l80 lab=rbase}
C {lab_pin.sym} 1100 -90 0 1 {name=l81 lab=vrep}
C {lab_pin.sym} 1100 -120 0 1 {name=l82 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 -120 0 0 {name=QR11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -150 0 1 {name=l83 lab=vdd_osc}
C {lab_pin.sym} 1180 -120 0 0 {name=l84 lab=rbase}
C {lab_pin.sym} 1220 -90 0 1 {name=l85 lab=vrep}
C {lab_pin.sym} 1220 -120 0 1 {name=l86 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1320 -120 0 0 {name=QR12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340 -150 0 1 {name=l87 lab=vdd_osc}
C {lab_pin.sym} 1300 -120 0 0 {name=l88 lab=rbase}
C {lab_pin.sym} 1340 -90 0 1 {name=l89 lab=vrep}
C {lab_pin.sym} 1340 -120 0 1 {name=l90 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 -120 0 0 {name=QR13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 -150 0 1 {name=l91 lab=vdd_osc}
C {lab_pin.sym} 1420 -120 0 0 {name=l92 lab=rbase}
C {lab_pin.sym} 1460 -90 0 1 {name=l93 lab=vrep}
C {lab_pin.sym} 1460 -120 0 1 {name=l94 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 -120 0 0 {name=QR14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 -150 0 1 {name=l95 lab=vdd_osc}
C {lab_pin.sym} 1540 -120 0 0 {name=l96 lab=rbase}
C {lab_pin.sym} 1580 -90 0 1 {name=l97 lab=vrep}
C {lab_pin.sym} 1580 -120 0 1 {name=l98 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1680 -120 0 0 {name=QR15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 -150 0 1 {name=l99 lab=vdd_osc}
C {lab_pin.sym} 1660 -120 0 0 {name=l100 lab=rbase}
C {lab_pin.sym} 1700 -90 0 1 {name=l101 lab=vrep}
C {lab_pin.sym} 1700 -120 0 1 {name=l102 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 -120 0 0 {name=QR16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -150 0 1 {name=l103 lab=vdd_osc}
C {lab_pin.sym} 1780 -120 0 0 {name=l104 lab=rbase}
C {lab_pin.sym} 1820 -90 0 1 {name=l105 lab=vrep}
C {lab_pin.sym} 1820 -120 0 1 {name=l106 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1920 -120 0 0 {name=CR model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 -150 0 1 {name=l107 lab=vrep}
C {lab_pin.sym} 1920 -90 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 -120 0 0 {name=MSR l=6u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 -150 0 1 {name=l109 lab=vrep}
C {lab_pin.sym} 2020 -120 0 0 {name=l110 lab=nbias}
C {lab_pin.sym} 2060 -90 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2060 -120 0 1 {name=l112 lab=vss}
C {sg13g2_pr/rppd.sym} 2160 -120 0 0 {name=RFR w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 -150 0 1 {name=l113 lab=vrep}
C {lab_pin.sym} 2160 -90 0 1 {name=l114 lab=grep}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=MTS l=0.45u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l115 lab=vtop}
C {lab_pin.sym} -20 120 0 0 {name=l116 lab=enb}
C {lab_pin.sym} 20 90 0 1 {name=l117 lab=vdd_osc}
C {lab_pin.sym} 20 120 0 1 {name=l118 lab=vdd_osc}
C {sg13g2_pr/npn13G2.sym} 0 220 0 0 {name=QX1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 190 0 1 {name=l119 lab=vtop}
C {lab_pin.sym} -20 220 0 0 {name=l120 lab=vtop}
C {lab_pin.sym} 20 250 0 1 {name=l121 lab=ex}
C {lab_pin.sym} 20 220 0 1 {name=l122 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 220 0 0 {name=QX2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 190 0 1 {name=l123 lab=vtop}
C {lab_pin.sym} 100 220 0 0 {name=l124 lab=vtop}
C {lab_pin.sym} 140 250 0 1 {name=l125 lab=ex}
C {lab_pin.sym} 140 220 0 1 {name=l126 lab=vss}
C {sg13g2_pr/rppd.sym} 240 180 0 0 {name=R1 w=0.5e-6 l=176.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 150 0 1 {name=l127 lab=vtop}
C {lab_pin.sym} 240 210 0 1 {name=l128 lab=vb_rep}
C {sg13g2_pr/rppd.sym} 240 260 0 0 {name=R2 w=0.5e-6 l=122.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 230 0 1 {name=l129 lab=vb_rep}
C {lab_pin.sym} 240 290 0 1 {name=l130 lab=vb_det}
C {sg13g2_pr/rppd.sym} 240 340 0 0 {name=R3 w=0.5e-6 l=84.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 310 0 1 {name=l131 lab=vb_det}
C {lab_pin.sym} 240 370 0 1 {name=l132 lab=ex}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 260 0 0 {name=MSX l=6u w=2u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 1 {name=l133 lab=ex}
C {lab_pin.sym} 340 260 0 0 {name=l134 lab=nbias}
C {lab_pin.sym} 380 290 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 380 260 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 380 0 0 {name=MXO l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 350 0 1 {name=l137 lab=ex}
C {lab_pin.sym} 340 380 0 0 {name=l138 lab=enb}
C {lab_pin.sym} 380 410 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 380 380 0 1 {name=l140 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 220 0 0 {name=CTR model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 190 0 1 {name=l141 lab=vdd_osc}
C {lab_pin.sym} 480 250 0 1 {name=l142 lab=vb_rep}
C {sg13g2_pr/cap_cmim.sym} 600 220 0 0 {name=CTD model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 190 0 1 {name=l143 lab=vdd_osc}
C {lab_pin.sym} 600 250 0 1 {name=l144 lab=vb_det}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 200 0 0 {name=MEP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l145 lab=enb}
C {lab_pin.sym} 820 200 0 0 {name=l146 lab=en}
C {lab_pin.sym} 860 170 0 1 {name=l147 lab=vdd_osc}
C {lab_pin.sym} 860 200 0 1 {name=l148 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 200 0 0 {name=MEN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l149 lab=enb}
C {lab_pin.sym} 940 200 0 0 {name=l150 lab=en}
C {lab_pin.sym} 980 230 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 980 200 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 200 0 0 {name=MBS l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 230 0 1 {name=l153 lab=nb1}
C {lab_pin.sym} 1060 200 0 0 {name=l154 lab=enb}
C {lab_pin.sym} 1100 170 0 1 {name=l155 lab=vdd_osc}
C {lab_pin.sym} 1100 200 0 1 {name=l156 lab=vdd_osc}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RB w=0.5e-6 l=134e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 1 {name=l157 lab=nb1}
C {lab_pin.sym} 1200 230 0 1 {name=l158 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 200 0 0 {name=MBD l=6u w=2u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 170 0 1 {name=l159 lab=nbias}
C {lab_pin.sym} 1300 200 0 0 {name=l160 lab=nbias}
C {lab_pin.sym} 1340 230 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 1340 200 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 200 0 0 {name=MOFF l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 1 {name=l163 lab=nbias}
C {lab_pin.sym} 1420 200 0 0 {name=l164 lab=enb}
C {lab_pin.sym} 1460 230 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 1460 200 0 1 {name=l166 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 200 0 0 {name=MSP l=6u w=2u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l167 lab=pbias}
C {lab_pin.sym} 1540 200 0 0 {name=l168 lab=nbias}
C {lab_pin.sym} 1580 230 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 1580 200 0 1 {name=l170 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 200 0 0 {name=MPD l=2u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l171 lab=pbias}
C {lab_pin.sym} 1660 200 0 0 {name=l172 lab=pbias}
C {lab_pin.sym} 1700 170 0 1 {name=l173 lab=vdd_osc}
C {lab_pin.sym} 1700 200 0 1 {name=l174 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 0 0 {name=MPU l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l175 lab=pbias}
C {lab_pin.sym} 1780 200 0 0 {name=l176 lab=en}
C {lab_pin.sym} 1820 170 0 1 {name=l177 lab=vdd_osc}
C {lab_pin.sym} 1820 200 0 1 {name=l178 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MT1 l=2u w=4u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l179 lab=cs1}
C {lab_pin.sym} -20 700 0 0 {name=l180 lab=pbias}
C {lab_pin.sym} 20 670 0 1 {name=l181 lab=vdd_osc}
C {lab_pin.sym} 20 700 0 1 {name=l182 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 820 0 0 {name=MPA l=1u w=40u ng=8 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 140 850 0 1 {name=l183 lab=pa}
C {lab_pin.sym} 100 820 0 0 {name=l184 lab=gdet}
C {lab_pin.sym} 140 790 0 1 {name=l185 lab=cs1}
C {lab_pin.sym} 140 820 0 1 {name=l186 lab=cs1}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 820 0 0 {name=MPB l=1u w=40u ng=8 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 850 0 1 {name=l187 lab=pb}
C {lab_pin.sym} 220 820 0 0 {name=l188 lab=grep}
C {lab_pin.sym} 260 790 0 1 {name=l189 lab=cs1}
C {lab_pin.sym} 260 820 0 1 {name=l190 lab=cs1}
C {sg13g2_pr/rppd.sym} 120 940 0 0 {name=RLA w=0.5e-6 l=57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 910 0 1 {name=l191 lab=pa}
C {lab_pin.sym} 120 970 0 1 {name=l192 lab=vss}
C {sg13g2_pr/rppd.sym} 240 940 0 0 {name=RLB w=0.5e-6 l=57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 910 0 1 {name=l193 lab=pb}
C {lab_pin.sym} 240 970 0 1 {name=l194 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 700 0 0 {name=MSA l=2u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 730 0 1 {name=l195 lab=fa}
C {lab_pin.sym} 380 700 0 0 {name=l196 lab=pbias}
C {lab_pin.sym} 420 670 0 1 {name=l197 lab=vdd_osc}
C {lab_pin.sym} 420 700 0 1 {name=l198 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 700 0 0 {name=MSB l=2u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 730 0 1 {name=l199 lab=fb}
C {lab_pin.sym} 500 700 0 0 {name=l200 lab=pbias}
C {lab_pin.sym} 540 670 0 1 {name=l201 lab=vdd_osc}
C {lab_pin.sym} 540 700 0 1 {name=l202 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 820 0 0 {name=MFA l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 850 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 380 820 0 0 {name=l204 lab=pa}
C {lab_pin.sym} 420 790 0 1 {name=l205 lab=fa}
C {lab_pin.sym} 420 820 0 1 {name=l206 lab=fa}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 820 0 0 {name=MFB l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 500 820 0 0 {name=l208 lab=pb}
C {lab_pin.sym} 540 790 0 1 {name=l209 lab=fb}
C {lab_pin.sym} 540 820 0 1 {name=l210 lab=fb}
C {sg13g2_pr/cap_cmim.sym} 400 940 0 0 {name=CFA model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 910 0 1 {name=l211 lab=fa}
C {lab_pin.sym} 400 970 0 1 {name=l212 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 940 0 0 {name=CFB model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 910 0 1 {name=l213 lab=fb}
C {lab_pin.sym} 520 970 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1060 0 0 {name=MLT l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1030 0 1 {name=l215 lab=x}
C {lab_pin.sym} 740 1060 0 0 {name=l216 lab=ck}
C {lab_pin.sym} 780 1090 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 780 1060 0 1 {name=l218 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 940 0 0 {name=MLA l=1u w=5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 910 0 1 {name=l219 lab=da}
C {lab_pin.sym} 680 940 0 0 {name=l220 lab=fa}
C {lab_pin.sym} 720 970 0 1 {name=l221 lab=x}
C {lab_pin.sym} 720 940 0 1 {name=l222 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 940 0 0 {name=MLB l=1u w=5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 910 0 1 {name=l223 lab=db}
C {lab_pin.sym} 800 940 0 0 {name=l224 lab=fb}
C {lab_pin.sym} 840 970 0 1 {name=l225 lab=x}
C {lab_pin.sym} 840 940 0 1 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 820 0 0 {name=MXA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 790 0 1 {name=l227 lab=oa}
C {lab_pin.sym} 680 820 0 0 {name=l228 lab=ob}
C {lab_pin.sym} 720 850 0 1 {name=l229 lab=da}
C {lab_pin.sym} 720 820 0 1 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 820 0 0 {name=MXB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 790 0 1 {name=l231 lab=ob}
C {lab_pin.sym} 800 820 0 0 {name=l232 lab=oa}
C {lab_pin.sym} 840 850 0 1 {name=l233 lab=db}
C {lab_pin.sym} 840 820 0 1 {name=l234 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 700 0 0 {name=MYA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 730 0 1 {name=l235 lab=oa}
C {lab_pin.sym} 680 700 0 0 {name=l236 lab=ob}
C {lab_pin.sym} 720 670 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 720 700 0 1 {name=l238 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 700 0 0 {name=MYB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 730 0 1 {name=l239 lab=ob}
C {lab_pin.sym} 800 700 0 0 {name=l240 lab=oa}
C {lab_pin.sym} 840 670 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 840 700 0 1 {name=l242 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 700 0 0 {name=MRA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 730 0 1 {name=l243 lab=oa}
C {lab_pin.sym} 920 700 0 0 {name=l244 lab=ck}
C {lab_pin.sym} 960 670 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 960 700 0 1 {name=l246 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 700 0 0 {name=MRB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 730 0 1 {name=l247 lab=ob}
C {lab_pin.sym} 1040 700 0 0 {name=l248 lab=ck}
C {lab_pin.sym} 1080 670 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 1080 700 0 1 {name=l250 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 940 940 0 0 {name=CDA model=cap_cmim w=2.3e-6 l=2.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 910 0 1 {name=l251 lab=da}
C {lab_pin.sym} 940 970 0 1 {name=l252 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1060 940 0 0 {name=CDB model=cap_cmim w=2.3e-6 l=2.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 910 0 1 {name=l253 lab=db}
C {lab_pin.sym} 1060 970 0 1 {name=l254 lab=vss}
C {sg13g2_pr/rppd.sym} 1320 700 0 0 {name=RCK w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 670 0 1 {name=l255 lab=clk}
C {lab_pin.sym} 1320 730 0 1 {name=l256 lab=clki}
C {sg13g2_pr/cap_cmim.sym} 1440 700 0 0 {name=CCK model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 670 0 1 {name=l257 lab=clki}
C {lab_pin.sym} 1440 730 0 1 {name=l258 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 700 0 0 {name=MK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 730 0 1 {name=l259 lab=ckb}
C {lab_pin.sym} 1540 700 0 0 {name=l260 lab=clki}
C {lab_pin.sym} 1580 670 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 1580 700 0 1 {name=l262 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 700 0 0 {name=MK2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 730 0 1 {name=l263 lab=ckb}
C {lab_pin.sym} 1660 700 0 0 {name=l264 lab=en}
C {lab_pin.sym} 1700 670 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 1700 700 0 1 {name=l266 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 820 0 0 {name=MK3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 790 0 1 {name=l267 lab=ckb}
C {lab_pin.sym} 1540 820 0 0 {name=l268 lab=clki}
C {lab_pin.sym} 1580 850 0 1 {name=l269 lab=ckn}
C {lab_pin.sym} 1580 820 0 1 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 820 0 0 {name=MK4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 790 0 1 {name=l271 lab=ckn}
C {lab_pin.sym} 1660 820 0 0 {name=l272 lab=en}
C {lab_pin.sym} 1700 850 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 1700 820 0 1 {name=l274 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 700 0 0 {name=MK5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 730 0 1 {name=l275 lab=ck}
C {lab_pin.sym} 1780 700 0 0 {name=l276 lab=ckb}
C {lab_pin.sym} 1820 670 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 1820 700 0 1 {name=l278 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 820 0 0 {name=MK6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 790 0 1 {name=l279 lab=ck}
C {lab_pin.sym} 1780 820 0 0 {name=l280 lab=ckb}
C {lab_pin.sym} 1820 850 0 1 {name=l281 lab=vss}
C {lab_pin.sym} 1820 820 0 1 {name=l282 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1000 0 0 {name=MVA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1030 0 1 {name=l283 lab=up}
C {lab_pin.sym} 1300 1000 0 0 {name=l284 lab=ob}
C {lab_pin.sym} 1340 970 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 1340 1000 0 1 {name=l286 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1120 0 0 {name=MVB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1090 0 1 {name=l287 lab=up}
C {lab_pin.sym} 1300 1120 0 0 {name=l288 lab=ob}
C {lab_pin.sym} 1340 1150 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 1340 1120 0 1 {name=l290 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1000 0 0 {name=MVC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1030 0 1 {name=l291 lab=down}
C {lab_pin.sym} 1420 1000 0 0 {name=l292 lab=oa}
C {lab_pin.sym} 1460 970 0 1 {name=l293 lab=vdd}
C {lab_pin.sym} 1460 1000 0 1 {name=l294 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1120 0 0 {name=MVD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1090 0 1 {name=l295 lab=down}
C {lab_pin.sym} 1420 1120 0 0 {name=l296 lab=oa}
C {lab_pin.sym} 1460 1150 0 1 {name=l297 lab=vss}
C {lab_pin.sym} 1460 1120 0 1 {name=l298 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1000 0 0 {name=MEL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1030 0 1 {name=l299 lab=enl}
C {lab_pin.sym} 1540 1000 0 0 {name=l300 lab=en}
C {lab_pin.sym} 1580 970 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 1580 1000 0 1 {name=l302 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1120 0 0 {name=MEM l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1090 0 1 {name=l303 lab=enl}
C {lab_pin.sym} 1540 1120 0 0 {name=l304 lab=en}
C {lab_pin.sym} 1580 1150 0 1 {name=l305 lab=vss}
C {lab_pin.sym} 1580 1120 0 1 {name=l306 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1000 0 0 {name=MQ1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1030 0 1 {name=l307 lab=qb}
C {lab_pin.sym} 1660 1000 0 0 {name=l308 lab=q}
C {lab_pin.sym} 1700 970 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 1700 1000 0 1 {name=l310 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1120 0 0 {name=MQ2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1090 0 1 {name=l311 lab=qb}
C {lab_pin.sym} 1660 1120 0 0 {name=l312 lab=q}
C {lab_pin.sym} 1700 1150 0 1 {name=l313 lab=vss}
C {lab_pin.sym} 1700 1120 0 1 {name=l314 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=MQ3 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 1 {name=l315 lab=q}
C {lab_pin.sym} 1780 1000 0 0 {name=l316 lab=qb}
C {lab_pin.sym} 1820 970 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 1820 1000 0 1 {name=l318 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1120 0 0 {name=MQ4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1090 0 1 {name=l319 lab=q}
C {lab_pin.sym} 1780 1120 0 0 {name=l320 lab=qb}
C {lab_pin.sym} 1820 1150 0 1 {name=l321 lab=vss}
C {lab_pin.sym} 1820 1120 0 1 {name=l322 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1120 0 0 {name=MQ5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1090 0 1 {name=l323 lab=qb}
C {lab_pin.sym} 1900 1120 0 0 {name=l324 lab=up}
C {lab_pin.sym} 1940 1150 0 1 {name=l325 lab=vss}
C {lab_pin.sym} 1940 1120 0 1 {name=l326 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 1120 0 0 {name=MQ6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 1090 0 1 {name=l327 lab=q}
C {lab_pin.sym} 2020 1120 0 0 {name=l328 lab=down}
C {lab_pin.sym} 2060 1150 0 1 {name=l329 lab=vss}
C {lab_pin.sym} 2060 1120 0 1 {name=l330 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1120 0 0 {name=MQ7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1090 0 1 {name=l331 lab=q}
C {lab_pin.sym} 2140 1120 0 0 {name=l332 lab=enl}
C {lab_pin.sym} 2180 1150 0 1 {name=l333 lab=vss}
C {lab_pin.sym} 2180 1120 0 1 {name=l334 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1920 1240 0 0 {name=CQ model=cap_cmim w=2.3e-6 l=2.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1210 0 1 {name=l335 lab=q}
C {lab_pin.sym} 1920 1270 0 1 {name=l336 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2040 1240 0 0 {name=CQB model=cap_cmim w=2.3e-6 l=2.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2040 1210 0 1 {name=l337 lab=qb}
C {lab_pin.sym} 2040 1270 0 1 {name=l338 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 1000 0 0 {name=MO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 1030 0 1 {name=l339 lab=amp_high}
C {lab_pin.sym} 2260 1000 0 0 {name=l340 lab=qb}
C {lab_pin.sym} 2300 970 0 1 {name=l341 lab=vdd}
C {lab_pin.sym} 2300 1000 0 1 {name=l342 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 1120 0 0 {name=MO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 1090 0 1 {name=l343 lab=amp_high}
C {lab_pin.sym} 2260 1120 0 0 {name=l344 lab=qb}
C {lab_pin.sym} 2300 1150 0 1 {name=l345 lab=vss}
C {lab_pin.sym} 2300 1120 0 1 {name=l346 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1420 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1390 0 1 {name=l347 lab=tp}
C {lab_pin.sym} 0 1450 0 1 {name=l348 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 1420 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 100 1390 0 1 {name=l349 lab=tn}
C {lab_pin.sym} 100 1450 0 1 {name=l350 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1420 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 1390 0 1 {name=l351 lab=bp}
C {lab_pin.sym} 200 1450 0 1 {name=l352 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1420 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 1390 0 1 {name=l353 lab=bn}
C {lab_pin.sym} 300 1450 0 1 {name=l354 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1420 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 1390 0 1 {name=l355 lab=vdet}
C {lab_pin.sym} 400 1450 0 1 {name=l356 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 1420 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 1390 0 1 {name=l357 lab=vrep}
C {lab_pin.sym} 500 1450 0 1 {name=l358 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1420 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1390 0 1 {name=l359 lab=pa}
C {lab_pin.sym} 600 1450 0 1 {name=l360 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 1420 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 700 1390 0 1 {name=l361 lab=pb}
C {lab_pin.sym} 700 1450 0 1 {name=l362 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1420 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 1390 0 1 {name=l363 lab=x}
C {lab_pin.sym} 800 1450 0 1 {name=l364 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1420 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1390 0 1 {name=l365 lab=da}
C {lab_pin.sym} 900 1450 0 1 {name=l366 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1420 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 1390 0 1 {name=l367 lab=db}
C {lab_pin.sym} 1000 1450 0 1 {name=l368 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 1420 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 1390 0 1 {name=l369 lab=oa}
C {lab_pin.sym} 1100 1450 0 1 {name=l370 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1420 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1390 0 1 {name=l371 lab=ob}
C {lab_pin.sym} 1200 1450 0 1 {name=l372 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 1420 0 0 {name=CW14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1300 1390 0 1 {name=l373 lab=ck}
C {lab_pin.sym} 1300 1450 0 1 {name=l374 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 1420 0 0 {name=CW15 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 1390 0 1 {name=l375 lab=ckb}
C {lab_pin.sym} 1400 1450 0 1 {name=l376 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1420 0 0 {name=CW16 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 1390 0 1 {name=l377 lab=q}
C {lab_pin.sym} 1500 1450 0 1 {name=l378 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1420 0 0 {name=CW17 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 1390 0 1 {name=l379 lab=qb}
C {lab_pin.sym} 1600 1450 0 1 {name=l380 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 1420 0 0 {name=CW18 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1700 1390 0 1 {name=l381 lab=amp_high}
C {lab_pin.sym} 1700 1450 0 1 {name=l382 lab=vss}
T {peak detector} -40 -760 0 0 0.4 0.4 {}
T {CC (about 0.5 pF) is 30 times the base's own capacitance, so the bases see the tank's swing within a few tenths of a percent over process.} -40 -700 0 0 0.2 0.2 {}
T {RBP and RBN (25 kohm) take about 0.8% of a tank of a few hundred ohms, and give the coupling a 12 ns time constant.} -40 -680 0 0 0.2 0.2 {}
T {Bases sit at vb_det, about 0.55 V below vdd_osc, so the base-collector junctions stay reverse biased up to 0.9 V of differential swing.} -40 -660 0 0 0.2 0.2 {}
T {Three Nx=1 devices a side: the kit's area spread is per instance, and each device adds about 5 fF to the tank.} -40 -340 0 0 0.2 0.2 {}
T {MSD sinks 7 uA from CH (1 pF): 2 mV of ripple, and the hold node falls 7 mV/ns, so a lower swing is followed within a reference cycle.} -40 -320 0 0 0.2 0.2 {}
T {RFD and the preamp's gate filter the ripple more than 20 times.} -40 -300 0 0 0.2 0.2 {}
T {replica} -40 -220 0 0 0.4 0.4 {}
T {The replica is held at vb_rep without swing. Sixteen devices on 2 uA run at 1/9.3 of the detector's mean current density,} -40 -40 0 0 0.2 0.2 {}
T {which adds kT/q ln 9.3 to the threshold's half swing. With the rectifier's droop this is the PTAT part that cancels the fall of QX's Vbe.} -40 -20 0 0 0.2 0.2 {}
T {RBR, CR, RFR and MSR repeat the detector's base path and hold node, so supply steps reach both comparator inputs alike.} -40 0 0 0 0.2 0.2 {}
T {threshold reference} -40 80 0 0 0.4 0.4 {}
T {vb_rep less vb_det is R2/(R1+R2+R3) = 0.32 of QX's Vbe, about 0.22 V. The threshold's half swing is that fraction of Vbe,} -40 420 0 0 0.2 0.2 {}
T {which falls with temperature, plus the PTAT terms of the replica, near zero drift in all (a bandgap in effect).} -40 440 0 0 0.2 0.2 {}
T {R1 to R3 draw 3.4 uA of MSX's 20 uA, so QX's current and Vbe move little with supply. CTR and CTD tie the taps to vdd_osc.} -40 460 0 0 0.2 0.2 {}
T {With en low, MTS opens the string and MXO grounds it, so every HBT of the cell sits with its base at vss. Left at vdd_osc with their} -40 480 0 0 0.2 0.2 {}
T {emitters floating, the detector and replica had no operating point at ff and -40 C.} -40 500 0 0 0.2 0.2 {}
T {bias and enable} 800 80 0 0 0.4 0.4 {}
T {RB sets about 10 uA in MBD, 1 uA a unit. Only ratios of it reach the threshold (MSD to MSR), so its spread over supply and process is harmless.} 800 300 0 0 0.2 0.2 {}
T {The switch MBS sits above RB, so its gate sees the whole supply. With en low, MOFF grounds nbias and MPU lifts pbias, and the cell draws no current.} 800 320 0 0 0.2 0.2 {}
T {MSD, MSR, MSX and MSP repeat one long-channel unit (2u/6u), so the detector-to-replica ratio rests on matched units.} 800 340 0 0 0.2 0.2 {}
T {comparator} -40 560 0 0 0.4 0.4 {}
T {The preamp isolates the hold nodes from the latch's kickback, and its gain of about 4 divides the offset of all that follows.} -40 600 0 0 0.2 0.2 {}
T {MPA and MPB (80 um2 each, about 0.5 mV of offset a device) take 10 uA each into RLA and RLB (30 kohm), which place pa and pb} -40 620 0 0 0.2 0.2 {}
T {near 0.3 V. Their bulks sit on their sources to keep the inputs' headroom at 1.425 V.} -40 640 0 0 0.2 0.2 {}
T {MFA and MFB lift pa and pb by a pmos Vgs to about 1.1 V, where the latch's hv input pair conducts at 1.14 V of vdd.} -40 1140 0 0 0.2 0.2 {}
T {da and db are reset through MXA and MXB only: reset devices on them coupled the clock's edge 0.2 V above vdd.} -40 1160 0 0 0.2 0.2 {}
T {CDA and CDB (8 fF) keep da and db under vdd when one input of the pair is driven hard, as on the search's first calibration trial.} -40 1180 0 0 0.2 0.2 {}
T {clock and output latch} 1280 560 0 0 0.4 0.4 {}
T {RCK and CCK slow clk's edges to about 0.4 ns: the 50 ps edges of a driven input lifted internal nodes past vdd by Miller coupling.} 1280 600 0 0 0.2 0.2 {}
T {The latch decides while clk is high and resets while it is low. up or down then sets the output latch, which holds until the next decision.} 1280 620 0 0 0.2 0.2 {}
T {en low stops the clock at the NAND and clears q through MQ7, so amp_high is low.} 1280 640 0 0 0.2 0.2 {}
T {The output latch is two cross-coupled inverters with weak pmos (0.3u/0.3u), which MQ5 to MQ7 overpower. Series stacks in a} 1280 1300 0 0 0.2 0.2 {}
T {NOR latch left floating nodes that the set pulses coupled past the 1.32 V limit. CQ and CQB (8 fF) absorb the Miller step of one} 1280 1320 0 0 0.2 0.2 {}
T {inverter's input on the other's output, and the small reset devices and clock inverter limit the clock's feedthrough onto oa and ob.} 1280 1340 0 0 0.2 0.2 {}
T {wire estimates} -40 1300 0 0 0.4 0.4 {}
T {wire estimate} -20 1470 0 0 0.2 0.2 {}
T {wire estimate} 80 1470 0 0 0.2 0.2 {}
T {wire estimate} 180 1470 0 0 0.2 0.2 {}
T {wire estimate} 280 1470 0 0 0.2 0.2 {}
T {wire estimate} 380 1470 0 0 0.2 0.2 {}
T {wire estimate} 480 1470 0 0 0.2 0.2 {}
T {wire estimate} 580 1470 0 0 0.2 0.2 {}
T {wire estimate} 680 1470 0 0 0.2 0.2 {}
T {wire estimate} 780 1470 0 0 0.2 0.2 {}
T {wire estimate} 880 1470 0 0 0.2 0.2 {}
T {wire estimate} 980 1470 0 0 0.2 0.2 {}
T {wire estimate} 1080 1470 0 0 0.2 0.2 {}
T {wire estimate} 1180 1470 0 0 0.2 0.2 {}
T {wire estimate} 1280 1470 0 0 0.2 0.2 {}
T {wire estimate} 1380 1470 0 0 0.2 0.2 {}
T {wire estimate} 1480 1470 0 0 0.2 0.2 {}
T {wire estimate} 1580 1470 0 0 0.2 0.2 {}
T {wire estimate} 1680 1470 0 0 0.2 0.2 {}
T {MOS junction areas are left at 0, so the kit model computes as, ad, ps and pd from w and ng} -40 1520 0 0 0.2 0.2 {}
