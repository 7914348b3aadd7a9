v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=l1 lab=in_p}
C {lab_pin.sym} 200 130 0 0 {name=l2 lab=ap}
T {about 70 fF, eight times the inverter gate} 220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 100 0 0 {name=R1 w=0.5u l=11u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 70 0 0 {name=l3 lab=bp}
C {lab_pin.sym} 520 130 0 0 {name=l4 lab=ap}
T {about 30 kohm feedback holds the input at the trip point} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 100 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 70 0 0 {name=l5 lab=bp}
C {lab_pin.sym} 860 130 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l7 lab=ap}
C {lab_pin.sym} 860 100 0 0 {name=l8 lab=VSS}
T {first inverter, its trip-point current sets most of the 0.5 mA} 880 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 100 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 70 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 1180 130 0 0 {name=l10 lab=bp}
C {lab_pin.sym} 1140 100 0 0 {name=l11 lab=ap}
C {lab_pin.sym} 1180 100 0 0 {name=l12 lab=VDD}
T {twice the NMOS width} 1200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1480 100 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1480 70 0 0 {name=l13 lab=in_n}
C {lab_pin.sym} 1480 130 0 0 {name=l14 lab=an}
T {about 70 fF, eight times the inverter gate} 1500 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 100 0 0 {name=R2 w=0.5u l=11u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 70 0 0 {name=l15 lab=bn}
C {lab_pin.sym} 1800 130 0 0 {name=l16 lab=an}
T {about 30 kohm feedback holds the input at the trip point} 1820 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 330 0 0 {name=l17 lab=bn}
C {lab_pin.sym} 220 390 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 180 360 0 0 {name=l19 lab=an}
C {lab_pin.sym} 220 360 0 0 {name=l20 lab=VSS}
T {first inverter, its trip-point current sets most of the 0.5 mA} 240 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 360 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 330 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 540 390 0 0 {name=l22 lab=bn}
C {lab_pin.sym} 500 360 0 0 {name=l23 lab=an}
C {lab_pin.sym} 540 360 0 0 {name=l24 lab=VDD}
T {twice the NMOS width} 560 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 360 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 330 0 0 {name=l25 lab=cn}
C {lab_pin.sym} 860 390 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 820 360 0 0 {name=l27 lab=bp}
C {lab_pin.sym} 860 360 0 0 {name=l28 lab=VSS}
T {second inverter, the in_n side stops at its first inverter as a matched load} 880 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 360 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 330 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1180 390 0 0 {name=l30 lab=cn}
C {lab_pin.sym} 1140 360 0 0 {name=l31 lab=bp}
C {lab_pin.sym} 1180 360 0 0 {name=l32 lab=VDD}
T {second inverter} 1200 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1480 360 0 0 {name=R3 w=0.5u l=18u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 330 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1480 390 0 0 {name=l34 lab=cn}
T {weak pull-up gives the DC solution a definite clock level, small next to the inverter current at 4 GHz} 1500 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 360 0 0 {name=M7 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.85p ad=0.85p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 330 0 0 {name=l35 lab=out}
C {lab_pin.sym} 1820 390 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 1780 360 0 0 {name=l37 lab=cn}
C {lab_pin.sym} 1820 360 0 0 {name=l38 lab=VSS}
T {drives the first TSPC clock, about 10 fF with wire} 1840 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 620 0 0 {name=M8 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 590 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 220 650 0 0 {name=l40 lab=out}
C {lab_pin.sym} 180 620 0 0 {name=l41 lab=cn}
C {lab_pin.sym} 220 620 0 0 {name=l42 lab=VDD}
T {output driver} 240 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 620 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 520 590 0 0 {name=l43 lab=cn}
C {lab_pin.sym} 520 650 0 0 {name=l44 lab=VSS}
T {8 um} 540 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 620 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} 840 590 0 0 {name=l45 lab=bn}
C {lab_pin.sym} 840 650 0 0 {name=l46 lab=VSS}
T {8 um} 860 580 0 0 0.2 0.2 {}
C {ipin.sym} 0 -400 0 0 {name=p0 lab=in_p}
C {ipin.sym} 0 -380 0 0 {name=p1 lab=in_n}
C {opin.sym} 0 -360 0 0 {name=p2 lab=out}
C {iopin.sym} 0 -340 0 0 {name=p3 lab=VDD}
C {iopin.sym} 0 -320 0 0 {name=p4 lab=VSS}
