v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=tp}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=tn}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=ct}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=sub}
C {ind.sym} 200 0 0 0 {name=L1 value=1.25n m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l1 lab=tp}
C {lab_pin.sym} 200 30 0 1 {name=l2 lab=mid_p}
C {res.sym} 300 0 0 0 {name=R1 value="2.468 tc1=3.8e-3" m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=mid_p}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=ct}
C {ind.sym} 400 0 0 0 {name=L2 value=1.25n m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=ct}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=mid_n}
C {res.sym} 500 0 0 0 {name=R2 value="2.468 tc1=3.8e-3" m=1}
C {lab_pin.sym} 500 -30 0 1 {name=l7 lab=mid_n}
C {lab_pin.sym} 500 30 0 1 {name=l8 lab=tn}
C {capa.sym} 200 200 0 0 {name=C1 value=25f m=1}
C {lab_pin.sym} 200 170 0 1 {name=l9 lab=tp}
C {lab_pin.sym} 200 230 0 1 {name=l10 lab=sub}
C {capa.sym} 300 200 0 0 {name=C2 value=25f m=1}
C {lab_pin.sym} 300 170 0 1 {name=l11 lab=tn}
C {lab_pin.sym} 300 230 0 1 {name=l12 lab=sub}
C {capa.sym} 400 200 0 0 {name=C3 value=20f m=1}
C {lab_pin.sym} 400 170 0 1 {name=l13 lab=ct}
C {lab_pin.sym} 400 230 0 1 {name=l14 lab=sub}
T {------------------------------------------------------------------------
coil.sch   Centre-tapped coil, pi model
------------------------------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
T {The PDK has no inductor model, so the coil is an ideal L, R, C pi model.} 150 -200 0 0 0.3 0.3 {}
T {Q = 10 at 3.14 GHz and 27 C: 2.5 nH differential with 4.936 ohm in series (Rp = 494 ohm).} 150 -170 0 0 0.3 0.3 {}
T {The series resistors carry tc1 = 3800 ppm/K, the TopMetal2 sheet resistance temperature coefficient (TC1RSTM2)} 150 -140 0 0 0.3 0.3 {}
T {of the SG13G2 Process Specification, section 2 (Process Control Parameters). They are plain ngspice resistors, nominal at 27 C.} 150 -115 0 0 0.3 0.3 {}
T {winding to substrate} 150 120 0 0 0.4 0.4 {}
