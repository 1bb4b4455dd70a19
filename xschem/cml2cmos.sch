v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
cml2cmos.sch   CML to 1.2 V CMOS converter
------------------------------------------------------------------------} -400 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -640 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -600 0 0 {name=p6 lab=iref}
C {ipin.sym} -400 -560 0 0 {name=p7 lab=en}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=CCP model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l1 lab=inp}
C {lab_pin.sym} 0 -270 0 1 {name=l2 lab=xp}
C {sg13g2_pr/rppd.sym} 120 -300 0 0 {name=RFP w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -330 0 1 {name=l3 lab=yp}
C {lab_pin.sym} 120 -270 0 1 {name=l4 lab=xp}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MHP l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l5 lab=hp}
C {lab_pin.sym} 280 -300 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 320 -330 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 -300 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MAP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -270 0 1 {name=l9 lab=yp}
C {lab_pin.sym} 480 -300 0 0 {name=l10 lab=xp}
C {lab_pin.sym} 520 -330 0 1 {name=l11 lab=hp}
C {lab_pin.sym} 520 -300 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=MBP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l13 lab=yp}
C {lab_pin.sym} 680 -300 0 0 {name=l14 lab=xp}
C {lab_pin.sym} 720 -270 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 720 -300 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MCP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l17 lab=yp}
C {lab_pin.sym} 880 -300 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 920 -270 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 920 -300 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=MDP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -270 0 1 {name=l21 lab=zp}
C {lab_pin.sym} 1080 -300 0 0 {name=l22 lab=yp}
C {lab_pin.sym} 1120 -330 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1120 -300 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -300 0 0 {name=MEP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l25 lab=zp}
C {lab_pin.sym} 1280 -300 0 0 {name=l26 lab=yp}
C {lab_pin.sym} 1320 -270 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1320 -300 0 1 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1450 -300 0 0 {name=CXP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1450 -330 0 1 {name=l29 lab=xp}
C {lab_pin.sym} 1450 -270 0 1 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1550 -300 0 0 {name=CYP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1550 -330 0 1 {name=l31 lab=yp}
C {lab_pin.sym} 1550 -270 0 1 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1650 -300 0 0 {name=CZP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1650 -330 0 1 {name=l33 lab=zp}
C {lab_pin.sym} 1650 -270 0 1 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCN model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l35 lab=inn}
C {lab_pin.sym} 0 30 0 1 {name=l36 lab=xn}
C {sg13g2_pr/rppd.sym} 120 0 0 0 {name=RFN w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -30 0 1 {name=l37 lab=yn}
C {lab_pin.sym} 120 30 0 1 {name=l38 lab=xn}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MHN l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l39 lab=hn}
C {lab_pin.sym} 280 0 0 0 {name=l40 lab=enb}
C {lab_pin.sym} 320 -30 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MAN l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l43 lab=yn}
C {lab_pin.sym} 480 0 0 0 {name=l44 lab=xn}
C {lab_pin.sym} 520 -30 0 1 {name=l45 lab=hn}
C {lab_pin.sym} 520 0 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MBN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l47 lab=yn}
C {lab_pin.sym} 680 0 0 0 {name=l48 lab=xn}
C {lab_pin.sym} 720 30 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MCN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l51 lab=yn}
C {lab_pin.sym} 880 0 0 0 {name=l52 lab=enb}
C {lab_pin.sym} 920 30 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MDN l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 1 {name=l55 lab=zn}
C {lab_pin.sym} 1080 0 0 0 {name=l56 lab=yn}
C {lab_pin.sym} 1120 -30 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1120 0 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MEN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l59 lab=zn}
C {lab_pin.sym} 1280 0 0 0 {name=l60 lab=yn}
C {lab_pin.sym} 1320 30 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1450 0 0 0 {name=CXN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1450 -30 0 1 {name=l63 lab=xn}
C {lab_pin.sym} 1450 30 0 1 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1550 0 0 0 {name=CYN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1550 -30 0 1 {name=l65 lab=yn}
C {lab_pin.sym} 1550 30 0 1 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1650 0 0 0 {name=CZN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1650 -30 0 1 {name=l67 lab=zn}
C {lab_pin.sym} 1650 30 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MF l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l69 lab=out}
C {lab_pin.sym} -20 300 0 0 {name=l70 lab=zp}
C {lab_pin.sym} 20 270 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MG l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l73 lab=out}
C {lab_pin.sym} 180 300 0 0 {name=l74 lab=zp}
C {lab_pin.sym} 220 330 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 220 300 0 1 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 350 300 0 0 {name=CO model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 350 270 0 1 {name=l77 lab=out}
C {lab_pin.sym} 350 330 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 550 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 580 0 1 {name=l79 lab=enb}
C {lab_pin.sym} 380 550 0 0 {name=l80 lab=en}
C {lab_pin.sym} 420 520 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 420 550 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 550 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 520 0 1 {name=l83 lab=enb}
C {lab_pin.sym} 580 550 0 0 {name=l84 lab=en}
C {lab_pin.sym} 620 580 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 620 550 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 550 0 0 {name=MPR l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 580 0 1 {name=l87 lab=iref}
C {lab_pin.sym} 780 550 0 0 {name=l88 lab=iref}
C {lab_pin.sym} 820 520 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 820 550 0 1 {name=l90 lab=vdd}
T {positive input} -40 -420 0 0 0.4 0.4 {}
T {negative input} -40 -120 0 0 0.4 0.4 {}
T {The negative side matches the positive side up to its second inverter, so both
divider outputs see the same load. Its output zn is left to its wire estimate.} 0 80 0 0 0.2 0.2 {}
T {output driver} -40 200 0 0 0.4 0.4 {}
T {bias and enable} -40 450 0 0 0.4 0.4 {}
T {Each front inverter biases itself at its trip point through RF, and the second inverter has
the same ratio, so its trip point matches. The second inverter is as wide as the front one's
transistors: at half its width the chain gave 0.27 V at the output at ss, -40 C and 1.9 GHz. With en low the headers MHP and MHN open,
MCP and MCN pull y to vss and out settles low.} 0 630 0 0 0.2 0.2 {}
T {MPR is the mirror input that takes the bias cell's converter sink, sized as the pump's MB1.
The inverters are self-biased and mirror no current from it.} 700 650 0 0 0.2 0.2 {}
T {The inputs sit at about 2.3 V and are AC coupled (CCP, CCN), so no sg13_lv device
sees the 2.5 V domain.} 0 730 0 0 0.2 0.2 {}
T {MOS junction areas are left at 0, so the kit model computes as, ad, ps and pd from w and ng} 0 790 0 0 0.2 0.2 {}
