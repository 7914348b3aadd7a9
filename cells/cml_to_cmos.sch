v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=l1 lab=in_p}
C {lab_pin.sym} 200 130 0 0 {name=l2 lab=ap}
T {150 fF, about eight times the inverter gate} 220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 920 100 0 0 {name=R1 w=0.5u l=11u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 70 0 0 {name=l3 lab=bp}
C {lab_pin.sym} 920 130 0 0 {name=l4 lab=ap}
T {about 30 kohm feedback holds the input at the trip point} 940 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 100 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1660 70 0 0 {name=l5 lab=bp}
C {lab_pin.sym} 1660 130 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 1620 100 0 0 {name=l7 lab=ap}
C {lab_pin.sym} 1660 100 0 0 {name=l8 lab=VSS}
T {first inverter, biased at its trip point, draws most of the cell current; 3 um, because 1.5 um gave a gain near 1.3 at 4 GHz at slow and the first TSPC stage stopped} 1680 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 100 0 0 {name=M2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2380 70 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 2380 130 0 0 {name=l10 lab=bp}
C {lab_pin.sym} 2340 100 0 0 {name=l11 lab=ap}
C {lab_pin.sym} 2380 100 0 0 {name=l12 lab=VDD}
T {twice the NMOS width} 2400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 340 0 0 {name=C2 model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {lab_pin.sym} 200 310 0 0 {name=l13 lab=in_n}
C {lab_pin.sym} 200 370 0 0 {name=l14 lab=VSS}
T {16 fF matches the load that C1 and the first inverter put on in_p, so the CML pair stays balanced} 220 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 340 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 940 310 0 0 {name=l15 lab=cn}
C {lab_pin.sym} 940 370 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 900 340 0 0 {name=l17 lab=bp}
C {lab_pin.sym} 940 340 0 0 {name=l18 lab=VSS}
T {second inverter, fan-out near 1.3 from the first} 960 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 340 0 0 {name=M4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1660 310 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1660 370 0 0 {name=l20 lab=cn}
C {lab_pin.sym} 1620 340 0 0 {name=l21 lab=bp}
C {lab_pin.sym} 1660 340 0 0 {name=l22 lab=VDD}
T {second inverter} 1680 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2360 340 0 0 {name=R2 w=0.5u l=18u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2360 310 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 2360 370 0 0 {name=l24 lab=cn}
T {50 kohm pull-up parks the DC clock at a rail, which keeps the TSPC loops out of their ring-oscillator state in the operating point; against the wider second inverter it needs a nodeset at fast, and 25 kohm cost 100 mV of sensitivity at slow} 2380 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 580 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 550 0 0 {name=l25 lab=out}
C {lab_pin.sym} 220 610 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 180 580 0 0 {name=l27 lab=cn}
C {lab_pin.sym} 220 580 0 0 {name=l28 lab=VSS}
T {drives the first TSPC clock, about 12 fF with wire, rail to rail at slow} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 580 0 0 {name=M6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 940 550 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 940 610 0 0 {name=l30 lab=out}
C {lab_pin.sym} 900 580 0 0 {name=l31 lab=cn}
C {lab_pin.sym} 940 580 0 0 {name=l32 lab=VDD}
T {output driver} 960 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 1640 580 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 1640 550 0 0 {name=l33 lab=cn}
C {lab_pin.sym} 1640 610 0 0 {name=l34 lab=VSS}
T {8 um} 1660 540 0 0 0.2 0.2 {}
C {ipin.sym} 0 -400 0 0 {name=p0 lab=in_p}
C {ipin.sym} 0 -380 0 0 {name=p1 lab=in_n}
C {opin.sym} 0 -360 0 0 {name=p2 lab=out}
C {iopin.sym} 0 -340 0 0 {name=p3 lab=VDD}
C {iopin.sym} 0 -320 0 0 {name=p4 lab=VSS}
