v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=l1 lab=clk_p}
C {lab_pin.sym} 200 130 0 0 {name=l2 lab=ckp}
T {54 fF, passes about 0.6 of the line swing to the 37 fF of clock gates and keeps the load on node 8 near 25 fF a side} 220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 100 0 0 {name=C2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l3 lab=clk_n}
C {lab_pin.sym} 920 130 0 0 {name=l4 lab=ckn}
T {matches C1} 940 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1640 100 0 0 {name=R1 w=0.5u l=7.5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 70 0 0 {name=l5 lab=ckp}
C {lab_pin.sym} 1640 130 0 0 {name=l6 lab=ibias}
T {about 21 kohm from the diode, so the clock gate sits near 0.69 V with its high-pass corner near 80 MHz} 1660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2360 100 0 0 {name=R2 w=0.5u l=7.5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2360 70 0 0 {name=l7 lab=ckn}
C {lab_pin.sym} 2360 130 0 0 {name=l8 lab=ibias}
T {matches R1} 2380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 340 0 0 {name=C3 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 200 310 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 200 370 0 0 {name=l10 lab=VSS}
T {holds the diode node against clock feedthrough} 220 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 340 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 940 310 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 940 370 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 900 340 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 940 340 0 0 {name=l14 lab=VSS}
T {diode for the 100 uA idiv, mirrored by the four clock devices} 960 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 340 0 0 {name=M4 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X as=2.2p ad=2.2p ps=14.2u pd=14.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1660 310 0 0 {name=l15 lab=s1}
C {lab_pin.sym} 1660 370 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 1620 340 0 0 {name=l17 lab=ckp}
C {lab_pin.sym} 1660 340 0 0 {name=l18 lab=VSS}
T {clock device with no tail, x5 of the diode (0.5 mA at DC), which leaves the latch 0.2 V more headroom than a tail} 1680 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 340 0 0 {name=M5 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X as=2.2p ad=2.2p ps=14.2u pd=14.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2380 310 0 0 {name=l19 lab=h1}
C {lab_pin.sym} 2380 370 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 2340 340 0 0 {name=l21 lab=ckn}
C {lab_pin.sym} 2380 340 0 0 {name=l22 lab=VSS}
T {clock pair, hold side} 2400 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 580 0 0 {name=M6 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=1.44p ad=1.44p ps=9.44u pd=9.44u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 550 0 0 {name=l23 lab=q1n}
C {lab_pin.sym} 220 610 0 0 {name=l24 lab=s1}
C {lab_pin.sym} 180 580 0 0 {name=l25 lab=out_n}
C {lab_pin.sym} 220 580 0 0 {name=l26 lab=VSS}
T {track pair, switches fully with the other latch swing, fed back inverted from the slave} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 580 0 0 {name=M7 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=1.44p ad=1.44p ps=9.44u pd=9.44u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 940 550 0 0 {name=l27 lab=q1p}
C {lab_pin.sym} 940 610 0 0 {name=l28 lab=s1}
C {lab_pin.sym} 900 580 0 0 {name=l29 lab=out_p}
C {lab_pin.sym} 940 580 0 0 {name=l30 lab=VSS}
T {track pair} 960 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 580 0 0 {name=M8 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=1.44p ad=1.44p ps=9.44u pd=9.44u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1660 550 0 0 {name=l31 lab=q1n}
C {lab_pin.sym} 1660 610 0 0 {name=l32 lab=h1}
C {lab_pin.sym} 1620 580 0 0 {name=l33 lab=q1p}
C {lab_pin.sym} 1660 580 0 0 {name=l34 lab=VSS}
T {cross-coupled hold pair, loop gain well above 1 with the 1.1 kohm loads} 1680 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 580 0 0 {name=M9 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=1.44p ad=1.44p ps=9.44u pd=9.44u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2380 550 0 0 {name=l35 lab=q1p}
C {lab_pin.sym} 2380 610 0 0 {name=l36 lab=h1}
C {lab_pin.sym} 2340 580 0 0 {name=l37 lab=q1n}
C {lab_pin.sym} 2380 580 0 0 {name=l38 lab=VSS}
T {hold pair} 2400 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 820 0 0 {name=R5 w=2u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 790 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 200 850 0 0 {name=l40 lab=q1p}
T {about 1.1 kohm, 0.65 V swing a side, self-oscillation near 4.7 GHz so the input sensitivity is best just above 8 GHz} 220 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 820 0 0 {name=R6 w=2u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 790 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 920 850 0 0 {name=l42 lab=q1n}
T {matches R5} 940 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 820 0 0 {name=M10 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X as=2.2p ad=2.2p ps=14.2u pd=14.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1660 790 0 0 {name=l43 lab=s2}
C {lab_pin.sym} 1660 850 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 1620 820 0 0 {name=l45 lab=ckn}
C {lab_pin.sym} 1660 820 0 0 {name=l46 lab=VSS}
T {clock pair} 1680 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 820 0 0 {name=M11 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X as=2.2p ad=2.2p ps=14.2u pd=14.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2380 790 0 0 {name=l47 lab=h2}
C {lab_pin.sym} 2380 850 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 2340 820 0 0 {name=l49 lab=ckp}
C {lab_pin.sym} 2380 820 0 0 {name=l50 lab=VSS}
T {clock pair, hold side} 2400 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1060 0 0 {name=M12 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=1.44p ad=1.44p ps=9.44u pd=9.44u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1030 0 0 {name=l51 lab=out_n}
C {lab_pin.sym} 220 1090 0 0 {name=l52 lab=s2}
C {lab_pin.sym} 180 1060 0 0 {name=l53 lab=q1p}
C {lab_pin.sym} 220 1060 0 0 {name=l54 lab=VSS}
T {track pair} 240 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1060 0 0 {name=M13 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=1.44p ad=1.44p ps=9.44u pd=9.44u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 940 1030 0 0 {name=l55 lab=out_p}
C {lab_pin.sym} 940 1090 0 0 {name=l56 lab=s2}
C {lab_pin.sym} 900 1060 0 0 {name=l57 lab=q1n}
C {lab_pin.sym} 940 1060 0 0 {name=l58 lab=VSS}
T {track pair} 960 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1060 0 0 {name=M14 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=1.44p ad=1.44p ps=9.44u pd=9.44u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1660 1030 0 0 {name=l59 lab=out_n}
C {lab_pin.sym} 1660 1090 0 0 {name=l60 lab=h2}
C {lab_pin.sym} 1620 1060 0 0 {name=l61 lab=out_p}
C {lab_pin.sym} 1660 1060 0 0 {name=l62 lab=VSS}
T {hold pair} 1680 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 1060 0 0 {name=M15 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=1.44p ad=1.44p ps=9.44u pd=9.44u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2380 1030 0 0 {name=l63 lab=out_p}
C {lab_pin.sym} 2380 1090 0 0 {name=l64 lab=h2}
C {lab_pin.sym} 2340 1060 0 0 {name=l65 lab=out_n}
C {lab_pin.sym} 2380 1060 0 0 {name=l66 lab=VSS}
T {hold pair} 2400 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1300 0 0 {name=R7 w=2u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1270 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 200 1330 0 0 {name=l68 lab=out_p}
T {matches R5} 220 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 1300 0 0 {name=R8 w=2u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 1270 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 920 1330 0 0 {name=l70 lab=out_n}
T {matches R5} 940 1260 0 0 0.2 0.2 {}
C {devices/capa.sym} 1640 1300 0 0 {name=Cw1 m=1 value=3f}
C {lab_pin.sym} 1640 1270 0 0 {name=l71 lab=q1p}
C {lab_pin.sym} 1640 1330 0 0 {name=l72 lab=VSS}
T {20 um between the latches} 1660 1260 0 0 0.2 0.2 {}
C {devices/capa.sym} 2360 1300 0 0 {name=Cw2 m=1 value=3f}
C {lab_pin.sym} 2360 1270 0 0 {name=l73 lab=q1n}
C {lab_pin.sym} 2360 1330 0 0 {name=l74 lab=VSS}
T {20 um between the latches} 2380 1260 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1540 0 0 {name=Cw3 m=1 value=3f}
C {lab_pin.sym} 200 1510 0 0 {name=l75 lab=out_p}
C {lab_pin.sym} 200 1570 0 0 {name=l76 lab=VSS}
T {20 um between the latches} 220 1500 0 0 0.2 0.2 {}
C {devices/capa.sym} 920 1540 0 0 {name=Cw4 m=1 value=3f}
C {lab_pin.sym} 920 1510 0 0 {name=l77 lab=out_n}
C {lab_pin.sym} 920 1570 0 0 {name=l78 lab=VSS}
T {20 um between the latches} 940 1500 0 0 0.2 0.2 {}
C {ipin.sym} 0 -400 0 0 {name=p0 lab=clk_p}
C {ipin.sym} 0 -380 0 0 {name=p1 lab=clk_n}
C {opin.sym} 0 -360 0 0 {name=p2 lab=out_p}
C {opin.sym} 0 -340 0 0 {name=p3 lab=out_n}
C {ipin.sym} 0 -320 0 0 {name=p4 lab=ibias}
C {iopin.sym} 0 -300 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 -280 0 0 {name=p6 lab=VSS}
