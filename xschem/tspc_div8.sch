v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
tspc_div8.sch   Three ripple TSPC divide-by-two stages
------------------------------------------------------------} -40 -560 0 0 0.3 0.3 {}
C {iopin.sym} 0 -460 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 0 -430 0 0 {name=p_vss lab=vss}
C {ipin.sym} 0 -400 0 0 {name=p_clk lab=clk}
C {opin.sym} 0 -370 0 0 {name=p_out lab=out}
C {ipin.sym} 0 -340 0 0 {name=p_en lab=en}
T {Junction areas (as, ad, ps, pd) are left at 0, so the kit MOS model
computes them from w and ng. Capacitors labelled wire estimate stand
for routing until the cell is drawn.} 400 -560 0 0 0.2 0.2 {}
T {No stage gates its clock. The cell follows a tspc_div2 on the same en,
which holds clk high while en is low, and each stage is then reset with
its clock high: b pulled high and a pulled low, so that the stage drives
qb low itself and its output high. Every output high is the state whose
first rising edge of out comes on the 16th edge of tspc_div2's clock.
Gating clk by en would toggle the first stage as en rises on a high clk,
and the clock is taken without a buffer, which shortens the first edge.
A clk that goes low while en is low makes the pmos pair M7 and M8
fight M43, so the cell must not be enabled apart from its tspc_div2.} 1600 -560 0 0 0.2 0.2 {}
T {TSPC flip-flop, D from qb} 800 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -220 0 0 {name=M7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -250 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 800 -220 0 0 {name=l28 lab=qb1}
C {lab_pin.sym} 840 -190 0 1 {name=l29 lab=sp1}
C {lab_pin.sym} 840 -220 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -60 0 0 {name=M8 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -90 0 1 {name=l31 lab=sp1}
C {lab_pin.sym} 800 -60 0 0 {name=l32 lab=clk}
C {lab_pin.sym} 840 -30 0 1 {name=l33 lab=a1}
C {lab_pin.sym} 840 -60 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 100 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 70 0 1 {name=l35 lab=a1}
C {lab_pin.sym} 800 100 0 0 {name=l36 lab=qb1}
C {lab_pin.sym} 840 130 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 840 100 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -220 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -250 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1000 -220 0 0 {name=l40 lab=clk}
C {lab_pin.sym} 1040 -190 0 1 {name=l41 lab=b1}
C {lab_pin.sym} 1040 -220 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -60 0 0 {name=M11 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -90 0 1 {name=l43 lab=b1}
C {lab_pin.sym} 1000 -60 0 0 {name=l44 lab=a1}
C {lab_pin.sym} 1040 -30 0 1 {name=l45 lab=sb1}
C {lab_pin.sym} 1040 -60 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 100 0 0 {name=M12 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 70 0 1 {name=l47 lab=sb1}
C {lab_pin.sym} 1000 100 0 0 {name=l48 lab=clk}
C {lab_pin.sym} 1040 130 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1040 100 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -220 0 0 {name=M13 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -250 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1200 -220 0 0 {name=l52 lab=b1}
C {lab_pin.sym} 1240 -190 0 1 {name=l53 lab=qb1}
C {lab_pin.sym} 1240 -220 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -60 0 0 {name=M14 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -90 0 1 {name=l55 lab=qb1}
C {lab_pin.sym} 1200 -60 0 0 {name=l56 lab=b1}
C {lab_pin.sym} 1240 -30 0 1 {name=l57 lab=sq1}
C {lab_pin.sym} 1240 -60 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 100 0 0 {name=M15 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 70 0 1 {name=l59 lab=sq1}
C {lab_pin.sym} 1200 100 0 0 {name=l60 lab=clk}
C {lab_pin.sym} 1240 130 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1240 100 0 1 {name=l62 lab=vss}
T {reset: b high, a low} 1400 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -220 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 -250 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1400 -220 0 0 {name=l64 lab=en}
C {lab_pin.sym} 1440 -190 0 1 {name=l65 lab=b1}
C {lab_pin.sym} 1440 -220 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -60 0 0 {name=M43 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 -90 0 1 {name=l195 lab=a1}
C {lab_pin.sym} 1400 -60 0 0 {name=l196 lab=enb}
C {lab_pin.sym} 1440 -30 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 1440 -60 0 1 {name=l198 lab=vss}
T {Minimum widths: each pull only outlasts
leakage on a node that nothing else drives
while the clock sits high, and adds least
load on the dynamic nodes a and b.} 1400 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -220 0 0 {name=M17 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 -250 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1600 -220 0 0 {name=l68 lab=qb1}
C {lab_pin.sym} 1640 -190 0 1 {name=l69 lab=o1}
C {lab_pin.sym} 1640 -220 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -60 0 0 {name=M18 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 -90 0 1 {name=l71 lab=o1}
C {lab_pin.sym} 1600 -60 0 0 {name=l72 lab=qb1}
C {lab_pin.sym} 1640 -30 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1640 -60 0 1 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1020 260 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l75 lab=a1}
C {lab_pin.sym} 1020 290 0 1 {name=l76 lab=vss}
T {wire estimate} 1040 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1180 260 0 0 {name=C13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1180 230 0 1 {name=l77 lab=b1}
C {lab_pin.sym} 1180 290 0 1 {name=l78 lab=vss}
T {wire estimate} 1200 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1340 260 0 0 {name=C14 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1340 230 0 1 {name=l79 lab=qb1}
C {lab_pin.sym} 1340 290 0 1 {name=l80 lab=vss}
T {wire estimate} 1360 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 260 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 230 0 1 {name=l81 lab=o1}
C {lab_pin.sym} 1500 290 0 1 {name=l82 lab=vss}
T {wire estimate} 1520 250 0 0 0.2 0.2 {}
T {TSPC flip-flop, D from qb} 280 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 480 0 0 {name=M19 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 450 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 280 480 0 0 {name=l84 lab=qb2}
C {lab_pin.sym} 320 510 0 1 {name=l85 lab=sp2}
C {lab_pin.sym} 320 480 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 640 0 0 {name=M20 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 610 0 1 {name=l87 lab=sp2}
C {lab_pin.sym} 280 640 0 0 {name=l88 lab=o1}
C {lab_pin.sym} 320 670 0 1 {name=l89 lab=a2}
C {lab_pin.sym} 320 640 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l91 lab=a2}
C {lab_pin.sym} 280 800 0 0 {name=l92 lab=qb2}
C {lab_pin.sym} 320 830 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 320 800 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 480 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 450 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 480 480 0 0 {name=l96 lab=o1}
C {lab_pin.sym} 520 510 0 1 {name=l97 lab=b2}
C {lab_pin.sym} 520 480 0 1 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 640 0 0 {name=M23 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 610 0 1 {name=l99 lab=b2}
C {lab_pin.sym} 480 640 0 0 {name=l100 lab=a2}
C {lab_pin.sym} 520 670 0 1 {name=l101 lab=sb2}
C {lab_pin.sym} 520 640 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=M24 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l103 lab=sb2}
C {lab_pin.sym} 480 800 0 0 {name=l104 lab=o1}
C {lab_pin.sym} 520 830 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 520 800 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 480 0 0 {name=M25 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 450 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 680 480 0 0 {name=l108 lab=b2}
C {lab_pin.sym} 720 510 0 1 {name=l109 lab=qb2}
C {lab_pin.sym} 720 480 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 640 0 0 {name=M26 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 610 0 1 {name=l111 lab=qb2}
C {lab_pin.sym} 680 640 0 0 {name=l112 lab=b2}
C {lab_pin.sym} 720 670 0 1 {name=l113 lab=sq2}
C {lab_pin.sym} 720 640 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=M27 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l115 lab=sq2}
C {lab_pin.sym} 680 800 0 0 {name=l116 lab=o1}
C {lab_pin.sym} 720 830 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 720 800 0 1 {name=l118 lab=vss}
T {reset: b high, a low} 880 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 480 0 0 {name=M28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 450 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 880 480 0 0 {name=l120 lab=en}
C {lab_pin.sym} 920 510 0 1 {name=l121 lab=b2}
C {lab_pin.sym} 920 480 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 640 0 0 {name=M44 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 610 0 1 {name=l199 lab=a2}
C {lab_pin.sym} 880 640 0 0 {name=l200 lab=enb}
C {lab_pin.sym} 920 670 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 920 640 0 1 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 480 0 0 {name=M29 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 450 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1080 480 0 0 {name=l124 lab=qb2}
C {lab_pin.sym} 1120 510 0 1 {name=l125 lab=o2}
C {lab_pin.sym} 1120 480 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 640 0 0 {name=M30 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 610 0 1 {name=l127 lab=o2}
C {lab_pin.sym} 1080 640 0 0 {name=l128 lab=qb2}
C {lab_pin.sym} 1120 670 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 1120 640 0 1 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 960 0 0 {name=C22 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 930 0 1 {name=l131 lab=a2}
C {lab_pin.sym} 500 990 0 1 {name=l132 lab=vss}
T {wire estimate} 520 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 660 960 0 0 {name=C23 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 660 930 0 1 {name=l133 lab=b2}
C {lab_pin.sym} 660 990 0 1 {name=l134 lab=vss}
T {wire estimate} 680 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 820 960 0 0 {name=C24 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l135 lab=qb2}
C {lab_pin.sym} 820 990 0 1 {name=l136 lab=vss}
T {wire estimate} 840 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 980 960 0 0 {name=C25 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 980 930 0 1 {name=l137 lab=o2}
C {lab_pin.sym} 980 990 0 1 {name=l138 lab=vss}
T {wire estimate} 1000 950 0 0 0.2 0.2 {}
T {TSPC flip-flop, D from qb} 280 1080 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1180 0 0 {name=M31 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1150 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 280 1180 0 0 {name=l140 lab=qb3}
C {lab_pin.sym} 320 1210 0 1 {name=l141 lab=sp3}
C {lab_pin.sym} 320 1180 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1340 0 0 {name=M32 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1310 0 1 {name=l143 lab=sp3}
C {lab_pin.sym} 280 1340 0 0 {name=l144 lab=o2}
C {lab_pin.sym} 320 1370 0 1 {name=l145 lab=a3}
C {lab_pin.sym} 320 1340 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l147 lab=a3}
C {lab_pin.sym} 280 1500 0 0 {name=l148 lab=qb3}
C {lab_pin.sym} 320 1530 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 320 1500 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1180 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1150 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 480 1180 0 0 {name=l152 lab=o2}
C {lab_pin.sym} 520 1210 0 1 {name=l153 lab=b3}
C {lab_pin.sym} 520 1180 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1340 0 0 {name=M35 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1310 0 1 {name=l155 lab=b3}
C {lab_pin.sym} 480 1340 0 0 {name=l156 lab=a3}
C {lab_pin.sym} 520 1370 0 1 {name=l157 lab=sb3}
C {lab_pin.sym} 520 1340 0 1 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1500 0 0 {name=M36 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1470 0 1 {name=l159 lab=sb3}
C {lab_pin.sym} 480 1500 0 0 {name=l160 lab=o2}
C {lab_pin.sym} 520 1530 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 520 1500 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1180 0 0 {name=M37 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1150 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 680 1180 0 0 {name=l164 lab=b3}
C {lab_pin.sym} 720 1210 0 1 {name=l165 lab=qb3}
C {lab_pin.sym} 720 1180 0 1 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1340 0 0 {name=M38 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1310 0 1 {name=l167 lab=qb3}
C {lab_pin.sym} 680 1340 0 0 {name=l168 lab=b3}
C {lab_pin.sym} 720 1370 0 1 {name=l169 lab=sq3}
C {lab_pin.sym} 720 1340 0 1 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1500 0 0 {name=M39 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1470 0 1 {name=l171 lab=sq3}
C {lab_pin.sym} 680 1500 0 0 {name=l172 lab=o2}
C {lab_pin.sym} 720 1530 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 720 1500 0 1 {name=l174 lab=vss}
T {reset: b high, a low} 880 1080 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1180 0 0 {name=M40 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1150 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 880 1180 0 0 {name=l176 lab=en}
C {lab_pin.sym} 920 1210 0 1 {name=l177 lab=b3}
C {lab_pin.sym} 920 1180 0 1 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1340 0 0 {name=M45 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1310 0 1 {name=l203 lab=a3}
C {lab_pin.sym} 880 1340 0 0 {name=l204 lab=enb}
C {lab_pin.sym} 920 1370 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 920 1340 0 1 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1180 0 0 {name=M41 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1150 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1080 1180 0 0 {name=l180 lab=qb3}
C {lab_pin.sym} 1120 1210 0 1 {name=l181 lab=out}
C {lab_pin.sym} 1120 1180 0 1 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1340 0 0 {name=M42 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1310 0 1 {name=l183 lab=out}
C {lab_pin.sym} 1080 1340 0 0 {name=l184 lab=qb3}
C {lab_pin.sym} 1120 1370 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 1120 1340 0 1 {name=l186 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 1660 0 0 {name=C32 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 1630 0 1 {name=l187 lab=a3}
C {lab_pin.sym} 500 1690 0 1 {name=l188 lab=vss}
T {wire estimate} 520 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 660 1660 0 0 {name=C33 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 660 1630 0 1 {name=l189 lab=b3}
C {lab_pin.sym} 660 1690 0 1 {name=l190 lab=vss}
T {wire estimate} 680 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 820 1660 0 0 {name=C34 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 820 1630 0 1 {name=l191 lab=qb3}
C {lab_pin.sym} 820 1690 0 1 {name=l192 lab=vss}
T {wire estimate} 840 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 980 1660 0 0 {name=C35 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 980 1630 0 1 {name=l193 lab=out}
C {lab_pin.sym} 980 1690 0 1 {name=l194 lab=vss}
T {wire estimate} 1000 1650 0 0 0.2 0.2 {}
T {enable inverter} 1800 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -220 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -250 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 1800 -220 0 0 {name=l208 lab=en}
C {lab_pin.sym} 1840 -190 0 1 {name=l209 lab=enb}
C {lab_pin.sym} 1840 -220 0 1 {name=l210 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -60 0 0 {name=M47 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -90 0 1 {name=l211 lab=enb}
C {lab_pin.sym} 1800 -60 0 0 {name=l212 lab=en}
C {lab_pin.sym} 1840 -30 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 1840 -60 0 1 {name=l214 lab=vss}
T {Small: enb drives three minimum gates, and
must fall before the first clock falls.} 1800 20 0 0 0.2 0.2 {}
T {In every stage the qb pull-down stack (M14 and M15, M26
and M27, M38 and M39) is 1.6 um and the output pmos (M17,
M29, M41) 2.4 um, because the rising edge of out ripples
through all three stages on that path, and the release
budget holds it. At 0.6 um and 1.6 um it came 0.3 ns later
at ss.} 1260 150 0 0 0.2 0.2 {}
