v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -220 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 -180 0 0 {name=p2 lab=in}
C {opin.sym} -200 -140 0 0 {name=p3 lab=vtune}
T {------------------------------------------------------------
loop_filter.sch   Passive third-order loop filter
------------------------------------------------------------} -220 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l1 lab=in}
C {lab_pin.sym} 200 30 0 1 {name=l2 lab=vss}
T {C2 1.0 pF} 270 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 0 0 0 {name=R1 w=1e-6 l=85.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 -30 0 1 {name=l3 lab=in}
C {lab_pin.sym} 460 30 0 1 {name=l4 lab=zero}
T {R1 22 kohm} 530 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C1 model=cap_cmim w=50e-6 l=50e-6 m=12 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=zero}
C {lab_pin.sym} 720 30 0 1 {name=l6 lab=vss}
T {C1 45 pF} 790 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 0 0 0 {name=R3 w=1e-6 l=23.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 -30 0 1 {name=l7 lab=in}
C {lab_pin.sym} 980 30 0 1 {name=l8 lab=vtune}
T {R3 6 kohm} 1050 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 0 0 0 {name=C3 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 -30 0 1 {name=l9 lab=vtune}
C {lab_pin.sym} 1240 30 0 1 {name=l10 lab=vss}
T {C3 0.5 pF, the varactors add the rest} 1310 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=W1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l11 lab=in}
C {lab_pin.sym} 1500 30 0 1 {name=l12 lab=vss}
T {wire estimate} 1570 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1760 0 0 0 {name=W2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1760 -30 0 1 {name=l13 lab=zero}
C {lab_pin.sym} 1760 30 0 1 {name=l14 lab=vss}
T {wire estimate} 1830 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 200 0 0 {name=W3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 170 0 1 {name=l15 lab=vtune}
C {lab_pin.sym} 200 230 0 1 {name=l16 lab=vss}
T {wire estimate} 270 150 0 0 0.2 0.2 {}
T {Each cap_cpara instance is a wire estimate, not a device.} 200 440 0 0 0.3 0.3 {}
