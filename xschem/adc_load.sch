v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=p}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=n}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cp model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {5.72 um square, 50 fF sub-ADC input} 20 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 120 0 0 {name=Cn model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 90 0 0 {name=l3 lab=n}
C {lab_pin.sym} 0 150 0 0 {name=l4 lab=vss}
T {same as Cp} 20 110 0 0 0.2 0.2 {}
