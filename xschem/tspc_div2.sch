v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
tspc_div2.sch   TSPC divide-by-two with enable
------------------------------------------------------------} -40 -560 0 0 0.3 0.3 {}
C {iopin.sym} 0 -460 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 0 -430 0 0 {name=p_vss lab=vss}
C {ipin.sym} 0 -400 0 0 {name=p_clk lab=clk}
C {opin.sym} 0 -370 0 0 {name=p_out lab=out}
C {ipin.sym} 0 -340 0 0 {name=p_en lab=en}
T {Junction areas (as, ad, ps, pd) are left at 0, so the kit MOS model
computes them from w and ng. Capacitors labelled wire estimate stand
for routing until the cell is drawn.} 400 -560 0 0 0.2 0.2 {}
T {While en is low the gate holds ck low and M16 holds qb low,
so out sits high. Behind it, tspc_div8 holds its own outputs
high, and from that all-ones state the first rising edge of
div_out comes on the 16th clk edge after en rises.} 1600 -560 0 0 0.2 0.2 {}
T {clock gate} 280 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -220 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -250 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 280 -220 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 320 -190 0 1 {name=l3 lab=ckb}
C {lab_pin.sym} 320 -220 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -220 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -250 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 440 -220 0 0 {name=l6 lab=en}
C {lab_pin.sym} 480 -190 0 1 {name=l7 lab=ckb}
C {lab_pin.sym} 480 -220 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -60 0 0 {name=M3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=l9 lab=ckb}
C {lab_pin.sym} 280 -60 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 320 -30 0 1 {name=l11 lab=sg}
C {lab_pin.sym} 320 -60 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l13 lab=sg}
C {lab_pin.sym} 280 60 0 0 {name=l14 lab=en}
C {lab_pin.sym} 320 90 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 60 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -220 0 0 {name=M5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -250 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 600 -220 0 0 {name=l18 lab=ckb}
C {lab_pin.sym} 640 -190 0 1 {name=l19 lab=ck}
C {lab_pin.sym} 640 -220 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -60 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -90 0 1 {name=l21 lab=ck}
C {lab_pin.sym} 600 -60 0 0 {name=l22 lab=ckb}
C {lab_pin.sym} 640 -30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 640 -60 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 460 60 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 460 30 0 1 {name=l25 lab=ck}
C {lab_pin.sym} 460 90 0 1 {name=l26 lab=vss}
T {wire estimate} 480 50 0 0 0.2 0.2 {}
T {TSPC flip-flop, D from qb} 800 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -220 0 0 {name=M7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -250 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 800 -220 0 0 {name=l28 lab=qb}
C {lab_pin.sym} 840 -190 0 1 {name=l29 lab=sp}
C {lab_pin.sym} 840 -220 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -60 0 0 {name=M8 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -90 0 1 {name=l31 lab=sp}
C {lab_pin.sym} 800 -60 0 0 {name=l32 lab=ck}
C {lab_pin.sym} 840 -30 0 1 {name=l33 lab=a}
C {lab_pin.sym} 840 -60 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 100 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 70 0 1 {name=l35 lab=a}
C {lab_pin.sym} 800 100 0 0 {name=l36 lab=qb}
C {lab_pin.sym} 840 130 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 840 100 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -220 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -250 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1000 -220 0 0 {name=l40 lab=ck}
C {lab_pin.sym} 1040 -190 0 1 {name=l41 lab=b}
C {lab_pin.sym} 1040 -220 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -60 0 0 {name=M11 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -90 0 1 {name=l43 lab=b}
C {lab_pin.sym} 1000 -60 0 0 {name=l44 lab=a}
C {lab_pin.sym} 1040 -30 0 1 {name=l45 lab=sb}
C {lab_pin.sym} 1040 -60 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 100 0 0 {name=M12 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 70 0 1 {name=l47 lab=sb}
C {lab_pin.sym} 1000 100 0 0 {name=l48 lab=ck}
C {lab_pin.sym} 1040 130 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1040 100 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -220 0 0 {name=M13 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -250 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1200 -220 0 0 {name=l52 lab=b}
C {lab_pin.sym} 1240 -190 0 1 {name=l53 lab=qb}
C {lab_pin.sym} 1240 -220 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -60 0 0 {name=M14 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -90 0 1 {name=l55 lab=qb}
C {lab_pin.sym} 1200 -60 0 0 {name=l56 lab=b}
C {lab_pin.sym} 1240 -30 0 1 {name=l57 lab=sq}
C {lab_pin.sym} 1240 -60 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 100 0 0 {name=M15 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 70 0 1 {name=l59 lab=sq}
C {lab_pin.sym} 1200 100 0 0 {name=l60 lab=ck}
C {lab_pin.sym} 1240 130 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1240 100 0 1 {name=l62 lab=vss}
T {reset: qb low, out high} 1400 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -60 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 -90 0 1 {name=l63 lab=qb}
C {lab_pin.sym} 1400 -60 0 0 {name=l64 lab=enb}
C {lab_pin.sym} 1440 -30 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1440 -60 0 1 {name=l66 lab=vss}
T {Minimum width: with ck held low nothing
else drives qb, so M16 only outlasts
leakage, and its drain adds least load
on qb. If en rises while clk is high,
M16 briefly fights M13 until enb falls.} 1400 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -220 0 0 {name=M17 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 -250 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1600 -220 0 0 {name=l68 lab=qb}
C {lab_pin.sym} 1640 -190 0 1 {name=l69 lab=out}
C {lab_pin.sym} 1640 -220 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -60 0 0 {name=M18 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 -90 0 1 {name=l71 lab=out}
C {lab_pin.sym} 1600 -60 0 0 {name=l72 lab=qb}
C {lab_pin.sym} 1640 -30 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1640 -60 0 1 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1020 260 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l75 lab=a}
C {lab_pin.sym} 1020 290 0 1 {name=l76 lab=vss}
T {wire estimate} 1040 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1180 260 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1180 230 0 1 {name=l77 lab=b}
C {lab_pin.sym} 1180 290 0 1 {name=l78 lab=vss}
T {wire estimate} 1200 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1340 260 0 0 {name=C4 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1340 230 0 1 {name=l79 lab=qb}
C {lab_pin.sym} 1340 290 0 1 {name=l80 lab=vss}
T {wire estimate} 1360 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 260 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 230 0 1 {name=l81 lab=out}
C {lab_pin.sym} 1500 290 0 1 {name=l82 lab=vss}
T {wire estimate} 1520 250 0 0 0.2 0.2 {}
T {enable inverter} 1800 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -220 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -250 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1800 -220 0 0 {name=l84 lab=en}
C {lab_pin.sym} 1840 -190 0 1 {name=l85 lab=enb}
C {lab_pin.sym} 1840 -220 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -60 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -90 0 1 {name=l87 lab=enb}
C {lab_pin.sym} 1800 -60 0 0 {name=l88 lab=en}
C {lab_pin.sym} 1840 -30 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1840 -60 0 1 {name=l90 lab=vss}
T {Small: enb drives one minimum gate, and
must fall before the first ck edge, two
gates behind en.} 1800 20 0 0 0.2 0.2 {}
T {M14 and M15 at 1.6 um pull qb low on the edge that
ripples on to div_out, and set the first edge after
release: at 0.6 um it came 0.3 ns later at ss.} 1260 150 0 0 0.2 0.2 {}
T {M17 at 2.4 um drives the next clock's 4.2 um of gate.} 1660 -300 0 0 0.2 0.2 {}
