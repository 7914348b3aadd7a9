v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=68u l=0.13u ng=17 m=1 ad=13.52p as=13.52p pd=78.76u ps=78.76u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=line_p}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=source}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=line_n}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {68/0.13u, 17 fingers: gm/Id above 11.7 at 0.8 of the trimmed tail at slow, where 56 um gave 11.15} -50 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=68u l=0.13u ng=17 m=1 ad=13.52p as=13.52p pd=78.76u ps=78.76u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 180 -30 0 0 {name=l5 lab=line_n}
C {lab_pin.sym} 180 30 0 0 {name=l6 lab=source}
C {lab_pin.sym} 140 0 0 0 {name=l7 lab=line_p}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=VSS}
T {matches M1} 110 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=50u l=0.5u ng=10 m=1 ad=9.5p as=11p pd=53.8u ps=64.4u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 340 -30 0 0 {name=l9 lab=source}
C {lab_pin.sym} 340 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 300 0 0 0 {name=l11 lab=itail}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=VSS}
T {50/0.5u: 1:5 mirror of itail, so the slow corner trims well below the top code on the PTAT DAC; long for output resistance} 270 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M4 model=sg13_lv_nmos spiceprefix=X w=10u l=0.5u ng=2 m=1 ad=1.9p as=3.4p pd=10.76u ps=21.36u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 500 -30 0 0 {name=l13 lab=itail}
C {lab_pin.sym} 500 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 460 0 0 0 {name=l15 lab=itail}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=VSS}
T {10/0.5u: itail diode, a fifth of the tail} 430 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MV0p model=sg13_lv_nmos spiceprefix=X w=0.33u l=0.3u ng=1 m=1 ad=0.1122p as=0.1122p pd=1.34u ps=1.34u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 660 -30 0 0 {name=l17 lab=vctrl}
C {lab_pin.sym} 660 30 0 0 {name=l18 lab=vctrl}
C {lab_pin.sym} 620 0 0 0 {name=l19 lab=line_p}
C {lab_pin.sym} 660 0 0 0 {name=l20 lab=VSS}
T {0.33/0.3u varactor on the line: C-V step near vctrl = VDD - Vth} 590 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MV0n model=sg13_lv_nmos spiceprefix=X w=0.33u l=0.3u ng=1 m=1 ad=0.1122p as=0.1122p pd=1.34u ps=1.34u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 820 -30 0 0 {name=l21 lab=vctrl}
C {lab_pin.sym} 820 30 0 0 {name=l22 lab=vctrl}
C {lab_pin.sym} 780 0 0 0 {name=l23 lab=line_n}
C {lab_pin.sym} 820 0 0 0 {name=l24 lab=VSS}
T {matches MV0p} 750 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=CV1p model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l25 lab=line_p}
C {lab_pin.sym} 960 30 0 0 {name=l26 lab=gate1p}
T {3.2u MIM, about 8x the piece, so most of its C-V reaches the line} 910 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=MV1p model=sg13_lv_nmos spiceprefix=X w=0.34u l=0.3u ng=1 m=1 ad=0.1156p as=0.1156p pd=1.36u ps=1.36u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 1140 -30 0 0 {name=l27 lab=vctrl}
C {lab_pin.sym} 1140 30 0 0 {name=l28 lab=vctrl}
C {lab_pin.sym} 1100 0 0 0 {name=l29 lab=gate1p}
C {lab_pin.sym} 1140 0 0 0 {name=l30 lab=VSS}
T {0.34/0.3u piece 1: gate 0.2 V below the line, so its step sits 0.2 V lower in vctrl than a gate on the line} 1070 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1280 0 0 0 {name=RV1p w=0.5u l=40u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l31 lab=tap1}
C {lab_pin.sym} 1280 30 0 0 {name=l32 lab=gate1p}
T {110 kohm gate bias: 2 ns with the coupling MIM, loss under 10 uS} 1230 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=CV1n model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l33 lab=line_n}
C {lab_pin.sym} 1440 30 0 0 {name=l34 lab=gate1n}
T {matches CV1p} 1390 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MV1n model=sg13_lv_nmos spiceprefix=X w=0.34u l=0.3u ng=1 m=1 ad=0.1156p as=0.1156p pd=1.36u ps=1.36u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 1620 -30 0 0 {name=l35 lab=vctrl}
C {lab_pin.sym} 1620 30 0 0 {name=l36 lab=vctrl}
C {lab_pin.sym} 1580 0 0 0 {name=l37 lab=gate1n}
C {lab_pin.sym} 1620 0 0 0 {name=l38 lab=VSS}
T {matches the p side} 1550 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1760 0 0 0 {name=RV1n w=0.5u l=40u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -30 0 0 {name=l39 lab=tap1}
C {lab_pin.sym} 1760 30 0 0 {name=l40 lab=gate1n}
T {gate bias} 1710 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CV2p model=cap_cmim w=3.1u l=3.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l41 lab=line_p}
C {lab_pin.sym} 0 230 0 0 {name=l42 lab=gate2p}
T {3.1u MIM, about 8x the piece, so most of its C-V reaches the line} -50 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 200 0 0 {name=MV2p model=sg13_lv_nmos spiceprefix=X w=0.32u l=0.3u ng=1 m=1 ad=0.1088p as=0.1088p pd=1.32u ps=1.32u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 180 170 0 0 {name=l43 lab=vctrl}
C {lab_pin.sym} 180 230 0 0 {name=l44 lab=vctrl}
C {lab_pin.sym} 140 200 0 0 {name=l45 lab=gate2p}
C {lab_pin.sym} 180 200 0 0 {name=l46 lab=VSS}
T {0.32/0.3u piece 2: gate 0.3 V below the line, so its step fills the gap near vctrl 0.5 V at fast} 110 250 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 320 200 0 0 {name=RV2p w=0.5u l=40u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 170 0 0 {name=l47 lab=tap2}
C {lab_pin.sym} 320 230 0 0 {name=l48 lab=gate2p}
T {gate bias} 270 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 480 200 0 0 {name=CV2n model=cap_cmim w=3.1u l=3.1u m=1 spiceprefix=X}
C {lab_pin.sym} 480 170 0 0 {name=l49 lab=line_n}
C {lab_pin.sym} 480 230 0 0 {name=l50 lab=gate2n}
T {matches CV2p} 430 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=MV2n model=sg13_lv_nmos spiceprefix=X w=0.32u l=0.3u ng=1 m=1 ad=0.1088p as=0.1088p pd=1.32u ps=1.32u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 660 170 0 0 {name=l51 lab=vctrl}
C {lab_pin.sym} 660 230 0 0 {name=l52 lab=vctrl}
C {lab_pin.sym} 620 200 0 0 {name=l53 lab=gate2n}
C {lab_pin.sym} 660 200 0 0 {name=l54 lab=VSS}
T {matches the p side} 590 250 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 800 200 0 0 {name=RV2n w=0.5u l=40u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l55 lab=tap2}
C {lab_pin.sym} 800 230 0 0 {name=l56 lab=gate2n}
T {gate bias} 750 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 200 0 0 {name=CV3p model=cap_cmim w=3.4u l=3.4u m=1 spiceprefix=X}
C {lab_pin.sym} 960 170 0 0 {name=l57 lab=line_p}
C {lab_pin.sym} 960 230 0 0 {name=l58 lab=gate3p}
T {3.4u MIM, about 8x the piece, so most of its C-V reaches the line} 910 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 200 0 0 {name=MV3p model=sg13_lv_nmos spiceprefix=X w=0.38u l=0.3u ng=1 m=1 ad=0.1292p as=0.1292p pd=1.44u ps=1.44u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 1140 170 0 0 {name=l59 lab=vctrl}
C {lab_pin.sym} 1140 230 0 0 {name=l60 lab=vctrl}
C {lab_pin.sym} 1100 200 0 0 {name=l61 lab=gate3p}
C {lab_pin.sym} 1140 200 0 0 {name=l62 lab=VSS}
T {0.38/0.3u piece 3: gate 0.5 V below the line: holds Kvco at the low end} 1070 250 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1280 200 0 0 {name=RV3p w=0.5u l=40u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 170 0 0 {name=l63 lab=tap3}
C {lab_pin.sym} 1280 230 0 0 {name=l64 lab=gate3p}
T {gate bias} 1230 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1440 200 0 0 {name=CV3n model=cap_cmim w=3.4u l=3.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 170 0 0 {name=l65 lab=line_n}
C {lab_pin.sym} 1440 230 0 0 {name=l66 lab=gate3n}
T {matches CV3p} 1390 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MV3n model=sg13_lv_nmos spiceprefix=X w=0.38u l=0.3u ng=1 m=1 ad=0.1292p as=0.1292p pd=1.44u ps=1.44u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 1620 170 0 0 {name=l67 lab=vctrl}
C {lab_pin.sym} 1620 230 0 0 {name=l68 lab=vctrl}
C {lab_pin.sym} 1580 200 0 0 {name=l69 lab=gate3n}
C {lab_pin.sym} 1620 200 0 0 {name=l70 lab=VSS}
T {matches the p side} 1550 250 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1760 200 0 0 {name=RV3n w=0.5u l=40u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 170 0 0 {name=l71 lab=tap3}
C {lab_pin.sym} 1760 230 0 0 {name=l72 lab=gate3n}
T {gate bias} 1710 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CV4p model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l73 lab=line_p}
C {lab_pin.sym} 0 430 0 0 {name=l74 lab=gate4p}
T {5.2u MIM, about 8x the piece, so most of its C-V reaches the line} -50 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 400 0 0 {name=MV4p model=sg13_lv_nmos spiceprefix=X w=0.88u l=0.3u ng=1 m=1 ad=0.2992p as=0.2992p pd=2.44u ps=2.44u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 180 370 0 0 {name=l75 lab=shifted}
C {lab_pin.sym} 180 430 0 0 {name=l76 lab=shifted}
C {lab_pin.sym} 140 400 0 0 {name=l77 lab=gate4p}
C {lab_pin.sym} 180 400 0 0 {name=l78 lab=VSS}
T {0.88/0.3u piece 4: source and drain on the follower, a Vgs below vctrl: carries the top of the range} 110 450 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 320 400 0 0 {name=RV4p w=0.5u l=40u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 370 0 0 {name=l79 lab=tap1}
C {lab_pin.sym} 320 430 0 0 {name=l80 lab=gate4p}
T {gate bias} 270 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 480 400 0 0 {name=CV4n model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=l81 lab=line_n}
C {lab_pin.sym} 480 430 0 0 {name=l82 lab=gate4n}
T {matches CV4p} 430 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=MV4n model=sg13_lv_nmos spiceprefix=X w=0.88u l=0.3u ng=1 m=1 ad=0.2992p as=0.2992p pd=2.44u ps=2.44u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 660 370 0 0 {name=l83 lab=shifted}
C {lab_pin.sym} 660 430 0 0 {name=l84 lab=shifted}
C {lab_pin.sym} 620 400 0 0 {name=l85 lab=gate4n}
C {lab_pin.sym} 660 400 0 0 {name=l86 lab=VSS}
T {matches the p side} 590 450 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 800 400 0 0 {name=RV4n w=0.5u l=40u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l87 lab=tap1}
C {lab_pin.sym} 800 430 0 0 {name=l88 lab=gate4n}
T {gate bias} 750 450 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 400 0 0 {name=RD1 w=0.5u l=20.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 370 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 960 430 0 0 {name=l90 lab=tap1}
T {4 of 24 units of 2.7 kohm rppd: tap1 at 0.83 VDD} 910 450 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1120 400 0 0 {name=RD2 w=0.5u l=10.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 370 0 0 {name=l91 lab=tap1}
C {lab_pin.sym} 1120 430 0 0 {name=l92 lab=tap2}
T {2 units: tap2 at 0.75 VDD} 1070 450 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1280 400 0 0 {name=RD3 w=0.5u l=20.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 370 0 0 {name=l93 lab=tap2}
C {lab_pin.sym} 1280 430 0 0 {name=l94 lab=tap3}
T {4 units: tap3 at 0.58 VDD} 1230 450 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1440 400 0 0 {name=RD4 w=0.5u l=72.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 370 0 0 {name=l95 lab=tap3}
C {lab_pin.sym} 1440 430 0 0 {name=l96 lab=VSS}
T {14 units, 65 kohm in all (18 uA), so the taps stay stiff against gate current and the line's common mode} 1390 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MF model=sg13_lv_nmos spiceprefix=X w=1u l=0.3u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 1620 370 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1620 430 0 0 {name=l98 lab=shifted}
C {lab_pin.sym} 1580 400 0 0 {name=l99 lab=vctrl}
C {lab_pin.sym} 1620 400 0 0 {name=l100 lab=VSS}
T {1/0.3u follower in weak inversion, drives piece 4 only} 1550 450 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1760 400 0 0 {name=RF w=0.5u l=36u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 370 0 0 {name=l101 lab=shifted}
C {lab_pin.sym} 1760 430 0 0 {name=l102 lab=VSS}
T {100 kohm follower load, 2 to 4 uA, so the shifted node follows a vctrl step within 1 ns} 1710 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CF model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l103 lab=shifted}
C {lab_pin.sym} 0 630 0 0 {name=l104 lab=VSS}
T {5 fF: the pieces cancel their differential current here, so this only damps the 16 GHz common mode} -50 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 160 600 0 0 {name=WT1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 160 570 0 0 {name=l105 lab=tap1}
C {lab_pin.sym} 160 630 0 0 {name=l106 lab=VSS}
T {tap wire, est.} 110 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 320 600 0 0 {name=WT2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l107 lab=tap2}
C {lab_pin.sym} 320 630 0 0 {name=l108 lab=VSS}
T {tap wire, est.} 270 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 480 600 0 0 {name=WT3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 480 570 0 0 {name=l109 lab=tap3}
C {lab_pin.sym} 480 630 0 0 {name=l110 lab=VSS}
T {tap wire, est.} 430 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 640 600 0 0 {name=C4p model=cap_cmim w=2.1u l=2.1u m=8 spiceprefix=X}
C {lab_pin.sym} 640 570 0 0 {name=l111 lab=line_p}
C {lab_pin.sym} 640 630 0 0 {name=l112 lab=bank4_p}
T {8 bank units, 2.1u MIM each: bit 4; 2.0 um left the slow corner's top short once the pairs widened} 590 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=C4n model=cap_cmim w=2.1u l=2.1u m=8 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l113 lab=line_n}
C {lab_pin.sym} 800 630 0 0 {name=l114 lab=bank4_n}
T {matches C4p} 750 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=M4s model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 980 570 0 0 {name=l115 lab=bank4_p}
C {lab_pin.sym} 980 630 0 0 {name=l116 lab=bank4_n}
C {lab_pin.sym} 940 600 0 0 {name=l117 lab=band[4]}
C {lab_pin.sym} 980 600 0 0 {name=l118 lab=VSS}
T {2u switch a unit: unit Q near 20} 910 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 600 0 0 {name=M4d model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 1140 570 0 0 {name=l119 lab=bank4_n}
C {lab_pin.sym} 1140 630 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 1100 600 0 0 {name=l121 lab=band[4]}
C {lab_pin.sym} 1140 600 0 0 {name=l122 lab=VSS}
T {pull-down: holds the switch source at VSS when on} 1070 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 600 0 0 {name=M4u model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=8 ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1300 630 0 0 {name=l123 lab=bank4_p}
C {lab_pin.sym} 1300 570 0 0 {name=l124 lab=VDD}
C {lab_pin.sym} 1260 600 0 0 {name=l125 lab=band[4]}
C {lab_pin.sym} 1300 600 0 0 {name=l126 lab=VDD}
T {weak pull-up: an off switch sits at VDD} 1230 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 600 0 0 {name=M4v model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=8 ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1460 630 0 0 {name=l127 lab=bank4_n}
C {lab_pin.sym} 1460 570 0 0 {name=l128 lab=VDD}
C {lab_pin.sym} 1420 600 0 0 {name=l129 lab=band[4]}
C {lab_pin.sym} 1460 600 0 0 {name=l130 lab=VDD}
T {weak pull-up, other side} 1390 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 600 0 0 {name=W4p model=cparasitic C=0.4f spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l131 lab=bank4_p}
C {lab_pin.sym} 1600 630 0 0 {name=l132 lab=VSS}
T {bank wire, 0.05 fF a unit, est.} 1550 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1760 600 0 0 {name=W4n model=cparasitic C=0.4f spiceprefix=X}
C {lab_pin.sym} 1760 570 0 0 {name=l133 lab=bank4_n}
C {lab_pin.sym} 1760 630 0 0 {name=l134 lab=VSS}
T {bank wire, est.} 1710 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C3p model=cap_cmim w=2.1u l=2.1u m=4 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l135 lab=line_p}
C {lab_pin.sym} 0 830 0 0 {name=l136 lab=bank3_p}
T {4 units: bit 3} -50 850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 160 800 0 0 {name=C3n model=cap_cmim w=2.1u l=2.1u m=4 spiceprefix=X}
C {lab_pin.sym} 160 770 0 0 {name=l137 lab=line_n}
C {lab_pin.sym} 160 830 0 0 {name=l138 lab=bank3_n}
T {matches C3p} 110 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 800 0 0 {name=M3s model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 340 770 0 0 {name=l139 lab=bank3_p}
C {lab_pin.sym} 340 830 0 0 {name=l140 lab=bank3_n}
C {lab_pin.sym} 300 800 0 0 {name=l141 lab=band[3]}
C {lab_pin.sym} 340 800 0 0 {name=l142 lab=VSS}
T {switch, one a unit} 270 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 800 0 0 {name=M3d model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 500 770 0 0 {name=l143 lab=bank3_n}
C {lab_pin.sym} 500 830 0 0 {name=l144 lab=VSS}
C {lab_pin.sym} 460 800 0 0 {name=l145 lab=band[3]}
C {lab_pin.sym} 500 800 0 0 {name=l146 lab=VSS}
T {pull-down, one a unit} 430 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 800 0 0 {name=M3u model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=4 ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 660 830 0 0 {name=l147 lab=bank3_p}
C {lab_pin.sym} 660 770 0 0 {name=l148 lab=VDD}
C {lab_pin.sym} 620 800 0 0 {name=l149 lab=band[3]}
C {lab_pin.sym} 660 800 0 0 {name=l150 lab=VDD}
T {weak pull-up} 590 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=M3v model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=4 ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 830 0 0 {name=l151 lab=bank3_n}
C {lab_pin.sym} 820 770 0 0 {name=l152 lab=VDD}
C {lab_pin.sym} 780 800 0 0 {name=l153 lab=band[3]}
C {lab_pin.sym} 820 800 0 0 {name=l154 lab=VDD}
T {weak pull-up} 750 850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 960 800 0 0 {name=W3p model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 960 770 0 0 {name=l155 lab=bank3_p}
C {lab_pin.sym} 960 830 0 0 {name=l156 lab=VSS}
T {bank wire, 0.05 fF a unit, est.} 910 850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1120 800 0 0 {name=W3n model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l157 lab=bank3_n}
C {lab_pin.sym} 1120 830 0 0 {name=l158 lab=VSS}
T {bank wire, est.} 1070 850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1280 800 0 0 {name=C2p model=cap_cmim w=2.1u l=2.1u m=2 spiceprefix=X}
C {lab_pin.sym} 1280 770 0 0 {name=l159 lab=line_p}
C {lab_pin.sym} 1280 830 0 0 {name=l160 lab=bank2_p}
T {2 units: bit 2} 1230 850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1440 800 0 0 {name=C2n model=cap_cmim w=2.1u l=2.1u m=2 spiceprefix=X}
C {lab_pin.sym} 1440 770 0 0 {name=l161 lab=line_n}
C {lab_pin.sym} 1440 830 0 0 {name=l162 lab=bank2_n}
T {matches C2p} 1390 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=M2s model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 1620 770 0 0 {name=l163 lab=bank2_p}
C {lab_pin.sym} 1620 830 0 0 {name=l164 lab=bank2_n}
C {lab_pin.sym} 1580 800 0 0 {name=l165 lab=band[2]}
C {lab_pin.sym} 1620 800 0 0 {name=l166 lab=VSS}
T {switch, one a unit} 1550 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 800 0 0 {name=M2d model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 1780 770 0 0 {name=l167 lab=bank2_n}
C {lab_pin.sym} 1780 830 0 0 {name=l168 lab=VSS}
C {lab_pin.sym} 1740 800 0 0 {name=l169 lab=band[2]}
C {lab_pin.sym} 1780 800 0 0 {name=l170 lab=VSS}
T {pull-down, one a unit} 1710 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M2u model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=2 ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 1030 0 0 {name=l171 lab=bank2_p}
C {lab_pin.sym} 20 970 0 0 {name=l172 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l173 lab=band[2]}
C {lab_pin.sym} 20 1000 0 0 {name=l174 lab=VDD}
T {weak pull-up} -50 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1000 0 0 {name=M2v model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=2 ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 180 1030 0 0 {name=l175 lab=bank2_n}
C {lab_pin.sym} 180 970 0 0 {name=l176 lab=VDD}
C {lab_pin.sym} 140 1000 0 0 {name=l177 lab=band[2]}
C {lab_pin.sym} 180 1000 0 0 {name=l178 lab=VDD}
T {weak pull-up} 110 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 320 1000 0 0 {name=W2p model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l179 lab=bank2_p}
C {lab_pin.sym} 320 1030 0 0 {name=l180 lab=VSS}
T {bank wire, 0.05 fF a unit, est.} 270 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 480 1000 0 0 {name=W2n model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 480 970 0 0 {name=l181 lab=bank2_n}
C {lab_pin.sym} 480 1030 0 0 {name=l182 lab=VSS}
T {bank wire, est.} 430 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 640 1000 0 0 {name=C1p model=cap_cmim w=2.1u l=2.1u m=2 spiceprefix=X}
C {lab_pin.sym} 640 970 0 0 {name=l183 lab=line_p}
C {lab_pin.sym} 640 1030 0 0 {name=l184 lab=bank1_p}
T {2 units: bit 1} 590 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 1000 0 0 {name=C1n model=cap_cmim w=2.1u l=2.1u m=2 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l185 lab=line_n}
C {lab_pin.sym} 800 1030 0 0 {name=l186 lab=bank1_n}
T {matches C1p} 750 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1000 0 0 {name=M1s model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 980 970 0 0 {name=l187 lab=bank1_p}
C {lab_pin.sym} 980 1030 0 0 {name=l188 lab=bank1_n}
C {lab_pin.sym} 940 1000 0 0 {name=l189 lab=band[1]}
C {lab_pin.sym} 980 1000 0 0 {name=l190 lab=VSS}
T {switch, one a unit} 910 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1000 0 0 {name=M1d model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 1140 970 0 0 {name=l191 lab=bank1_n}
C {lab_pin.sym} 1140 1030 0 0 {name=l192 lab=VSS}
C {lab_pin.sym} 1100 1000 0 0 {name=l193 lab=band[1]}
C {lab_pin.sym} 1140 1000 0 0 {name=l194 lab=VSS}
T {pull-down, one a unit} 1070 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1000 0 0 {name=M1u model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=2 ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1300 1030 0 0 {name=l195 lab=bank1_p}
C {lab_pin.sym} 1300 970 0 0 {name=l196 lab=VDD}
C {lab_pin.sym} 1260 1000 0 0 {name=l197 lab=band[1]}
C {lab_pin.sym} 1300 1000 0 0 {name=l198 lab=VDD}
T {weak pull-up} 1230 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1000 0 0 {name=M1v model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=2 ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1460 1030 0 0 {name=l199 lab=bank1_n}
C {lab_pin.sym} 1460 970 0 0 {name=l200 lab=VDD}
C {lab_pin.sym} 1420 1000 0 0 {name=l201 lab=band[1]}
C {lab_pin.sym} 1460 1000 0 0 {name=l202 lab=VDD}
T {weak pull-up} 1390 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1000 0 0 {name=W1p model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 1600 970 0 0 {name=l203 lab=bank1_p}
C {lab_pin.sym} 1600 1030 0 0 {name=l204 lab=VSS}
T {bank wire, 0.05 fF a unit, est.} 1550 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1760 1000 0 0 {name=W1n model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 1760 970 0 0 {name=l205 lab=bank1_n}
C {lab_pin.sym} 1760 1030 0 0 {name=l206 lab=VSS}
T {bank wire, est.} 1710 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C0p model=cap_cmim w=2.1u l=2.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l207 lab=line_p}
C {lab_pin.sym} 0 1230 0 0 {name=l208 lab=bank0_p}
T {1 units: bit 0} -50 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 160 1200 0 0 {name=C0n model=cap_cmim w=2.1u l=2.1u m=1 spiceprefix=X}
C {lab_pin.sym} 160 1170 0 0 {name=l209 lab=line_n}
C {lab_pin.sym} 160 1230 0 0 {name=l210 lab=bank0_n}
T {matches C0p} 110 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1200 0 0 {name=M0s model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 340 1170 0 0 {name=l211 lab=bank0_p}
C {lab_pin.sym} 340 1230 0 0 {name=l212 lab=bank0_n}
C {lab_pin.sym} 300 1200 0 0 {name=l213 lab=band[0]}
C {lab_pin.sym} 340 1200 0 0 {name=l214 lab=VSS}
T {switch, one a unit} 270 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1200 0 0 {name=M0d model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 500 1170 0 0 {name=l215 lab=bank0_n}
C {lab_pin.sym} 500 1230 0 0 {name=l216 lab=VSS}
C {lab_pin.sym} 460 1200 0 0 {name=l217 lab=band[0]}
C {lab_pin.sym} 500 1200 0 0 {name=l218 lab=VSS}
T {pull-down, one a unit} 430 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1200 0 0 {name=M0u model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 660 1230 0 0 {name=l219 lab=bank0_p}
C {lab_pin.sym} 660 1170 0 0 {name=l220 lab=VDD}
C {lab_pin.sym} 620 1200 0 0 {name=l221 lab=band[0]}
C {lab_pin.sym} 660 1200 0 0 {name=l222 lab=VDD}
T {weak pull-up} 590 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=M0v model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 1230 0 0 {name=l223 lab=bank0_n}
C {lab_pin.sym} 820 1170 0 0 {name=l224 lab=VDD}
C {lab_pin.sym} 780 1200 0 0 {name=l225 lab=band[0]}
C {lab_pin.sym} 820 1200 0 0 {name=l226 lab=VDD}
T {weak pull-up} 750 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 960 1200 0 0 {name=W0p model=cparasitic C=0.05f spiceprefix=X}
C {lab_pin.sym} 960 1170 0 0 {name=l227 lab=bank0_p}
C {lab_pin.sym} 960 1230 0 0 {name=l228 lab=VSS}
T {bank wire, 0.05 fF a unit, est.} 910 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1120 1200 0 0 {name=W0n model=cparasitic C=0.05f spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 0 {name=l229 lab=bank0_n}
C {lab_pin.sym} 1120 1230 0 0 {name=l230 lab=VSS}
T {bank wire, est.} 1070 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1280 1200 0 0 {name=Wp model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 0 {name=l231 lab=line_p}
C {lab_pin.sym} 1280 1230 0 0 {name=l232 lab=VSS}
T {20 um stub to the line, est.} 1230 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1440 1200 0 0 {name=Wn model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1440 1170 0 0 {name=l233 lab=line_n}
C {lab_pin.sym} 1440 1230 0 0 {name=l234 lab=VSS}
T {20 um stub to the line, est.} 1390 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1200 0 0 {name=Ws model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l235 lab=source}
C {lab_pin.sym} 1600 1230 0 0 {name=l236 lab=VSS}
T {tail node under the wider pair, est.} 1550 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1760 1200 0 0 {name=Wi model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1760 1170 0 0 {name=l237 lab=itail}
C {lab_pin.sym} 1760 1230 0 0 {name=l238 lab=VSS}
T {itail wire in the cell, est.} 1710 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=Wv model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l239 lab=vctrl}
C {lab_pin.sym} 0 1430 0 0 {name=l240 lab=VSS}
T {vctrl stub, est.} -50 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 160 1400 0 0 {name=Wb0 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 160 1370 0 0 {name=l241 lab=band[0]}
C {lab_pin.sym} 160 1430 0 0 {name=l242 lab=VSS}
T {code wire, est.} 110 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 320 1400 0 0 {name=Wb1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l243 lab=band[1]}
C {lab_pin.sym} 320 1430 0 0 {name=l244 lab=VSS}
T {code wire, est.} 270 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 480 1400 0 0 {name=Wb2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 480 1370 0 0 {name=l245 lab=band[2]}
C {lab_pin.sym} 480 1430 0 0 {name=l246 lab=VSS}
T {code wire, est.} 430 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 640 1400 0 0 {name=Wb3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 640 1370 0 0 {name=l247 lab=band[3]}
C {lab_pin.sym} 640 1430 0 0 {name=l248 lab=VSS}
T {code wire, est.} 590 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 1400 0 0 {name=Wb4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l249 lab=band[4]}
C {lab_pin.sym} 800 1430 0 0 {name=l250 lab=VSS}
T {code wire, est.} 750 1450 0 0 0.15 0.15 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=line_p}
C {iopin.sym} -200 20 0 0 {name=p1 lab=line_n}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vctrl}
C {iopin.sym} -200 60 0 0 {name=p3 lab=itail}
C {iopin.sym} -200 80 0 0 {name=p4 lab=band[4:0]}
C {iopin.sym} -200 100 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 120 0 0 {name=p6 lab=VSS}
