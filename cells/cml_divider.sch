v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=l1 lab=clk_p}
C {lab_pin.sym} 200 130 0 0 {name=l2 lab=ckp}
T {couples the line clock, sized with the gate load for about 0.8 of the swing} 220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 100 0 0 {name=C2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l3 lab=clk_n}
C {lab_pin.sym} 520 130 0 0 {name=l4 lab=ckn}
T {matches C1} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 100 0 0 {name=R1 w=0.5u l=7.5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 70 0 0 {name=l5 lab=ckp}
C {lab_pin.sym} 840 130 0 0 {name=l6 lab=ibias}
T {biases the clock gate at the diode voltage, corner well below 8 GHz} 860 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1160 100 0 0 {name=R2 w=0.5u l=7.5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 70 0 0 {name=l7 lab=ckn}
C {lab_pin.sym} 1160 130 0 0 {name=l8 lab=ibias}
T {matches R1} 1180 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1480 100 0 0 {name=C3 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1480 70 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 1480 130 0 0 {name=l10 lab=VSS}
T {holds the diode node against clock feedthrough} 1500 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 70 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 1820 130 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 1780 100 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 1820 100 0 0 {name=l14 lab=VSS}
T {diode for idiv, mirrored by the four clock devices} 1840 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=M4 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X as=2.2p ad=2.2p ps=14.2u pd=14.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 330 0 0 {name=l15 lab=s1}
C {lab_pin.sym} 220 390 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 180 360 0 0 {name=l17 lab=ckp}
C {lab_pin.sym} 220 360 0 0 {name=l18 lab=VSS}
T {clock device with no tail, mirrors idiv x5 at DC so two latches take 2 mA} 240 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 360 0 0 {name=M5 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X as=2.2p ad=2.2p ps=14.2u pd=14.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 330 0 0 {name=l19 lab=h1}
C {lab_pin.sym} 540 390 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 500 360 0 0 {name=l21 lab=ckn}
C {lab_pin.sym} 540 360 0 0 {name=l22 lab=VSS}
T {clock pair, hold side} 560 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 360 0 0 {name=M6 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=1.44p ad=1.44p ps=9.44u pd=9.44u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 330 0 0 {name=l23 lab=q1n}
C {lab_pin.sym} 860 390 0 0 {name=l24 lab=s1}
C {lab_pin.sym} 820 360 0 0 {name=l25 lab=out_n}
C {lab_pin.sym} 860 360 0 0 {name=l26 lab=VSS}
T {track pair, fed back inverted from the slave} 880 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 360 0 0 {name=M7 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=1.44p ad=1.44p ps=9.44u pd=9.44u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 330 0 0 {name=l27 lab=q1p}
C {lab_pin.sym} 1180 390 0 0 {name=l28 lab=s1}
C {lab_pin.sym} 1140 360 0 0 {name=l29 lab=out_p}
C {lab_pin.sym} 1180 360 0 0 {name=l30 lab=VSS}
T {track pair} 1200 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 360 0 0 {name=M8 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=1.44p ad=1.44p ps=9.44u pd=9.44u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1500 330 0 0 {name=l31 lab=q1n}
C {lab_pin.sym} 1500 390 0 0 {name=l32 lab=h1}
C {lab_pin.sym} 1460 360 0 0 {name=l33 lab=q1p}
C {lab_pin.sym} 1500 360 0 0 {name=l34 lab=VSS}
T {cross-coupled hold pair, loop gain above 1 at 1 mA} 1520 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 360 0 0 {name=M9 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=1.44p ad=1.44p ps=9.44u pd=9.44u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 330 0 0 {name=l35 lab=q1p}
C {lab_pin.sym} 1820 390 0 0 {name=l36 lab=h1}
C {lab_pin.sym} 1780 360 0 0 {name=l37 lab=q1n}
C {lab_pin.sym} 1820 360 0 0 {name=l38 lab=VSS}
T {hold pair} 1840 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 620 0 0 {name=R5 w=2u l=6.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 590 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 200 650 0 0 {name=l40 lab=q1p}
T {about 400 ohm, 0.4 V swing a side at 1 mA} 220 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 620 0 0 {name=R6 w=2u l=6.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 590 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 520 650 0 0 {name=l42 lab=q1n}
T {matches R5} 540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 620 0 0 {name=M10 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X as=2.2p ad=2.2p ps=14.2u pd=14.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 590 0 0 {name=l43 lab=s2}
C {lab_pin.sym} 860 650 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 820 620 0 0 {name=l45 lab=ckn}
C {lab_pin.sym} 860 620 0 0 {name=l46 lab=VSS}
T {clock pair} 880 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 620 0 0 {name=M11 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X as=2.2p ad=2.2p ps=14.2u pd=14.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 590 0 0 {name=l47 lab=h2}
C {lab_pin.sym} 1180 650 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 1140 620 0 0 {name=l49 lab=ckp}
C {lab_pin.sym} 1180 620 0 0 {name=l50 lab=VSS}
T {clock pair, hold side} 1200 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 620 0 0 {name=M12 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=1.44p ad=1.44p ps=9.44u pd=9.44u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1500 590 0 0 {name=l51 lab=out_n}
C {lab_pin.sym} 1500 650 0 0 {name=l52 lab=s2}
C {lab_pin.sym} 1460 620 0 0 {name=l53 lab=q1p}
C {lab_pin.sym} 1500 620 0 0 {name=l54 lab=VSS}
T {track pair} 1520 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 620 0 0 {name=M13 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=1.44p ad=1.44p ps=9.44u pd=9.44u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 590 0 0 {name=l55 lab=out_p}
C {lab_pin.sym} 1820 650 0 0 {name=l56 lab=s2}
C {lab_pin.sym} 1780 620 0 0 {name=l57 lab=q1n}
C {lab_pin.sym} 1820 620 0 0 {name=l58 lab=VSS}
T {track pair} 1840 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 880 0 0 {name=M14 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=1.44p ad=1.44p ps=9.44u pd=9.44u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 850 0 0 {name=l59 lab=out_n}
C {lab_pin.sym} 220 910 0 0 {name=l60 lab=h2}
C {lab_pin.sym} 180 880 0 0 {name=l61 lab=out_p}
C {lab_pin.sym} 220 880 0 0 {name=l62 lab=VSS}
T {hold pair} 240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 880 0 0 {name=M15 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=1.44p ad=1.44p ps=9.44u pd=9.44u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 850 0 0 {name=l63 lab=out_p}
C {lab_pin.sym} 540 910 0 0 {name=l64 lab=h2}
C {lab_pin.sym} 500 880 0 0 {name=l65 lab=out_n}
C {lab_pin.sym} 540 880 0 0 {name=l66 lab=VSS}
T {hold pair} 560 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 880 0 0 {name=R7 w=2u l=6.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 850 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 840 910 0 0 {name=l68 lab=out_p}
T {matches R5} 860 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1160 880 0 0 {name=R8 w=2u l=6.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 850 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1160 910 0 0 {name=l70 lab=out_n}
T {matches R5} 1180 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 1480 880 0 0 {name=Cw1 m=1 value=3f}
C {lab_pin.sym} 1480 850 0 0 {name=l71 lab=q1p}
C {lab_pin.sym} 1480 910 0 0 {name=l72 lab=VSS}
T {20 um between the latches} 1500 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 880 0 0 {name=Cw2 m=1 value=3f}
C {lab_pin.sym} 1800 850 0 0 {name=l73 lab=q1n}
C {lab_pin.sym} 1800 910 0 0 {name=l74 lab=VSS}
T {20 um between the latches} 1820 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1140 0 0 {name=Cw3 m=1 value=3f}
C {lab_pin.sym} 200 1110 0 0 {name=l75 lab=out_p}
C {lab_pin.sym} 200 1170 0 0 {name=l76 lab=VSS}
T {20 um between the latches} 220 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 1140 0 0 {name=Cw4 m=1 value=3f}
C {lab_pin.sym} 520 1110 0 0 {name=l77 lab=out_n}
C {lab_pin.sym} 520 1170 0 0 {name=l78 lab=VSS}
T {20 um between the latches} 540 1100 0 0 0.2 0.2 {}
C {ipin.sym} 0 -400 0 0 {name=p0 lab=clk_p}
C {ipin.sym} 0 -380 0 0 {name=p1 lab=clk_n}
C {opin.sym} 0 -360 0 0 {name=p2 lab=out_p}
C {opin.sym} 0 -340 0 0 {name=p3 lab=out_n}
C {ipin.sym} 0 -320 0 0 {name=p4 lab=ibias}
C {iopin.sym} 0 -300 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 -280 0 0 {name=p6 lab=VSS}
