v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vctrl}
C {iopin.sym} 0 20 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=R1 w=1u l=54.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 200 430 0 0 {name=l2 lab=n1}
T {14.1 kohm, zero at 0.55 MHz} 140 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 400 0 0 {name=C1 model=cap_cmim w=58.5u l=58.5u m=4 spiceprefix=X}
C {lab_pin.sym} 460 370 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 460 430 0 0 {name=l4 lab=VSS}
T {20.6 pF, four plates} 400 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 400 0 0 {name=C2 model=cap_cmim w=24.2u l=24.2u m=1 spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 720 430 0 0 {name=l6 lab=VSS}
T {0.89 pF, with the wire makes C2 1.6 pF} 660 445 0 0 0.2 0.2 {}
C {devices/capa.sym} 980 400 0 0 {name=Cw1 m=1 value=0.71p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 980 370 0 0 {name=l7 lab=vctrl}
C {lab_pin.sym} 980 430 0 0 {name=l8 lab=VSS}
T {vctrl wire, 4.55 mm along the line to the eight varactor positions, 0.157 fF/um} 920 445 0 0 0.2 0.2 {}
