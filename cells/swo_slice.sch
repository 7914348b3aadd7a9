v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MV0p model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.3u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vctrl}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=line_p}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {0.3/0.3u varactor on the line: C-V step near vctrl = VDD - Vth} -50 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=MV0n model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.3u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 180 -30 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 180 30 0 0 {name=l6 lab=vctrl}
C {lab_pin.sym} 140 0 0 0 {name=l7 lab=line_n}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=VSS}
T {matches MV0p} 110 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=C4p model=cap_cmim w=2.1u l=2.1u m=8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=line_p}
C {lab_pin.sym} 320 30 0 0 {name=l10 lab=bank4_p}
T {8 bank units, 2.1u MIM each: bit 4, as in the gain segments} 270 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C4n model=cap_cmim w=2.1u l=2.1u m=8 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l11 lab=line_n}
C {lab_pin.sym} 480 30 0 0 {name=l12 lab=bank4_n}
T {matches C4p} 430 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M4s model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 660 -30 0 0 {name=l13 lab=bank4_p}
C {lab_pin.sym} 660 30 0 0 {name=l14 lab=bank4_n}
C {lab_pin.sym} 620 0 0 0 {name=l15 lab=band[4]}
C {lab_pin.sym} 660 0 0 0 {name=l16 lab=VSS}
T {2u switch a unit: unit Q near 20} 590 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M4d model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=bank4_n}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=band[4]}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
T {pull-down: holds the switch source at VSS when on} 750 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M4u model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=8 ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 980 30 0 0 {name=l21 lab=bank4_p}
C {lab_pin.sym} 980 -30 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 940 0 0 0 {name=l23 lab=band[4]}
C {lab_pin.sym} 980 0 0 0 {name=l24 lab=VDD}
T {weak pull-up: an off switch sits at VDD} 910 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=M4v model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=8 ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1140 30 0 0 {name=l25 lab=bank4_n}
C {lab_pin.sym} 1140 -30 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 1100 0 0 0 {name=l27 lab=band[4]}
C {lab_pin.sym} 1140 0 0 0 {name=l28 lab=VDD}
T {weak pull-up, other side} 1070 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1280 0 0 0 {name=W4p model=cparasitic C=0.4f spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l29 lab=bank4_p}
C {lab_pin.sym} 1280 30 0 0 {name=l30 lab=VSS}
T {bank wire, 0.05 fF a unit, est.} 1230 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1440 0 0 0 {name=W4n model=cparasitic C=0.4f spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l31 lab=bank4_n}
C {lab_pin.sym} 1440 30 0 0 {name=l32 lab=VSS}
T {bank wire, est.} 1390 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C3p model=cap_cmim w=2.1u l=2.1u m=4 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l33 lab=line_p}
C {lab_pin.sym} 1600 30 0 0 {name=l34 lab=bank3_p}
T {4 units: bit 3} 1550 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1760 0 0 0 {name=C3n model=cap_cmim w=2.1u l=2.1u m=4 spiceprefix=X}
C {lab_pin.sym} 1760 -30 0 0 {name=l35 lab=line_n}
C {lab_pin.sym} 1760 30 0 0 {name=l36 lab=bank3_n}
T {matches C3p} 1710 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3s model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 20 170 0 0 {name=l37 lab=bank3_p}
C {lab_pin.sym} 20 230 0 0 {name=l38 lab=bank3_n}
C {lab_pin.sym} -20 200 0 0 {name=l39 lab=band[3]}
C {lab_pin.sym} 20 200 0 0 {name=l40 lab=VSS}
T {switch, one a unit} -50 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 200 0 0 {name=M3d model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 180 170 0 0 {name=l41 lab=bank3_n}
C {lab_pin.sym} 180 230 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 140 200 0 0 {name=l43 lab=band[3]}
C {lab_pin.sym} 180 200 0 0 {name=l44 lab=VSS}
T {pull-down, one a unit} 110 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 200 0 0 {name=M3u model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=4 ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 340 230 0 0 {name=l45 lab=bank3_p}
C {lab_pin.sym} 340 170 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 300 200 0 0 {name=l47 lab=band[3]}
C {lab_pin.sym} 340 200 0 0 {name=l48 lab=VDD}
T {weak pull-up} 270 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 200 0 0 {name=M3v model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=4 ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 500 230 0 0 {name=l49 lab=bank3_n}
C {lab_pin.sym} 500 170 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 460 200 0 0 {name=l51 lab=band[3]}
C {lab_pin.sym} 500 200 0 0 {name=l52 lab=VDD}
T {weak pull-up} 430 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 640 200 0 0 {name=W3p model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 640 170 0 0 {name=l53 lab=bank3_p}
C {lab_pin.sym} 640 230 0 0 {name=l54 lab=VSS}
T {bank wire, 0.05 fF a unit, est.} 590 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 200 0 0 {name=W3n model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l55 lab=bank3_n}
C {lab_pin.sym} 800 230 0 0 {name=l56 lab=VSS}
T {bank wire, est.} 750 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 200 0 0 {name=C2p model=cap_cmim w=2.1u l=2.1u m=2 spiceprefix=X}
C {lab_pin.sym} 960 170 0 0 {name=l57 lab=line_p}
C {lab_pin.sym} 960 230 0 0 {name=l58 lab=bank2_p}
T {2 units: bit 2} 910 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1120 200 0 0 {name=C2n model=cap_cmim w=2.1u l=2.1u m=2 spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l59 lab=line_n}
C {lab_pin.sym} 1120 230 0 0 {name=l60 lab=bank2_n}
T {matches C2p} 1070 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=M2s model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 1300 170 0 0 {name=l61 lab=bank2_p}
C {lab_pin.sym} 1300 230 0 0 {name=l62 lab=bank2_n}
C {lab_pin.sym} 1260 200 0 0 {name=l63 lab=band[2]}
C {lab_pin.sym} 1300 200 0 0 {name=l64 lab=VSS}
T {switch, one a unit} 1230 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 200 0 0 {name=M2d model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 1460 170 0 0 {name=l65 lab=bank2_n}
C {lab_pin.sym} 1460 230 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l67 lab=band[2]}
C {lab_pin.sym} 1460 200 0 0 {name=l68 lab=VSS}
T {pull-down, one a unit} 1390 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=M2u model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=2 ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1620 230 0 0 {name=l69 lab=bank2_p}
C {lab_pin.sym} 1620 170 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 1580 200 0 0 {name=l71 lab=band[2]}
C {lab_pin.sym} 1620 200 0 0 {name=l72 lab=VDD}
T {weak pull-up} 1550 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 200 0 0 {name=M2v model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=2 ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 230 0 0 {name=l73 lab=bank2_n}
C {lab_pin.sym} 1780 170 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 1740 200 0 0 {name=l75 lab=band[2]}
C {lab_pin.sym} 1780 200 0 0 {name=l76 lab=VDD}
T {weak pull-up} 1710 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=W2p model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l77 lab=bank2_p}
C {lab_pin.sym} 0 430 0 0 {name=l78 lab=VSS}
T {bank wire, 0.05 fF a unit, est.} -50 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 160 400 0 0 {name=W2n model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 160 370 0 0 {name=l79 lab=bank2_n}
C {lab_pin.sym} 160 430 0 0 {name=l80 lab=VSS}
T {bank wire, est.} 110 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 320 400 0 0 {name=C1p model=cap_cmim w=2.1u l=2.1u m=2 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l81 lab=line_p}
C {lab_pin.sym} 320 430 0 0 {name=l82 lab=bank1_p}
T {2 units: bit 1} 270 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 480 400 0 0 {name=C1n model=cap_cmim w=2.1u l=2.1u m=2 spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=l83 lab=line_n}
C {lab_pin.sym} 480 430 0 0 {name=l84 lab=bank1_n}
T {matches C1p} 430 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=M1s model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 660 370 0 0 {name=l85 lab=bank1_p}
C {lab_pin.sym} 660 430 0 0 {name=l86 lab=bank1_n}
C {lab_pin.sym} 620 400 0 0 {name=l87 lab=band[1]}
C {lab_pin.sym} 660 400 0 0 {name=l88 lab=VSS}
T {switch, one a unit} 590 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M1d model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 820 370 0 0 {name=l89 lab=bank1_n}
C {lab_pin.sym} 820 430 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 780 400 0 0 {name=l91 lab=band[1]}
C {lab_pin.sym} 820 400 0 0 {name=l92 lab=VSS}
T {pull-down, one a unit} 750 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 400 0 0 {name=M1u model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=2 ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 980 430 0 0 {name=l93 lab=bank1_p}
C {lab_pin.sym} 980 370 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 940 400 0 0 {name=l95 lab=band[1]}
C {lab_pin.sym} 980 400 0 0 {name=l96 lab=VDD}
T {weak pull-up} 910 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 400 0 0 {name=M1v model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=2 ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1140 430 0 0 {name=l97 lab=bank1_n}
C {lab_pin.sym} 1140 370 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 1100 400 0 0 {name=l99 lab=band[1]}
C {lab_pin.sym} 1140 400 0 0 {name=l100 lab=VDD}
T {weak pull-up} 1070 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1280 400 0 0 {name=W1p model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 1280 370 0 0 {name=l101 lab=bank1_p}
C {lab_pin.sym} 1280 430 0 0 {name=l102 lab=VSS}
T {bank wire, 0.05 fF a unit, est.} 1230 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1440 400 0 0 {name=W1n model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 1440 370 0 0 {name=l103 lab=bank1_n}
C {lab_pin.sym} 1440 430 0 0 {name=l104 lab=VSS}
T {bank wire, est.} 1390 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 400 0 0 {name=C0p model=cap_cmim w=2.1u l=2.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l105 lab=line_p}
C {lab_pin.sym} 1600 430 0 0 {name=l106 lab=bank0_p}
T {1 units: bit 0} 1550 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1760 400 0 0 {name=C0n model=cap_cmim w=2.1u l=2.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1760 370 0 0 {name=l107 lab=line_n}
C {lab_pin.sym} 1760 430 0 0 {name=l108 lab=bank0_n}
T {matches C0p} 1710 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M0s model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 20 570 0 0 {name=l109 lab=bank0_p}
C {lab_pin.sym} 20 630 0 0 {name=l110 lab=bank0_n}
C {lab_pin.sym} -20 600 0 0 {name=l111 lab=band[0]}
C {lab_pin.sym} 20 600 0 0 {name=l112 lab=VSS}
T {switch, one a unit} -50 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 600 0 0 {name=M0d model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 180 570 0 0 {name=l113 lab=bank0_n}
C {lab_pin.sym} 180 630 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 140 600 0 0 {name=l115 lab=band[0]}
C {lab_pin.sym} 180 600 0 0 {name=l116 lab=VSS}
T {pull-down, one a unit} 110 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 600 0 0 {name=M0u model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 340 630 0 0 {name=l117 lab=bank0_p}
C {lab_pin.sym} 340 570 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} 300 600 0 0 {name=l119 lab=band[0]}
C {lab_pin.sym} 340 600 0 0 {name=l120 lab=VDD}
T {weak pull-up} 270 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 600 0 0 {name=M0v model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 500 630 0 0 {name=l121 lab=bank0_n}
C {lab_pin.sym} 500 570 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 460 600 0 0 {name=l123 lab=band[0]}
C {lab_pin.sym} 500 600 0 0 {name=l124 lab=VDD}
T {weak pull-up} 430 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 640 600 0 0 {name=W0p model=cparasitic C=0.05f spiceprefix=X}
C {lab_pin.sym} 640 570 0 0 {name=l125 lab=bank0_p}
C {lab_pin.sym} 640 630 0 0 {name=l126 lab=VSS}
T {bank wire, 0.05 fF a unit, est.} 590 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=W0n model=cparasitic C=0.05f spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l127 lab=bank0_n}
C {lab_pin.sym} 800 630 0 0 {name=l128 lab=VSS}
T {bank wire, est.} 750 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 960 600 0 0 {name=Wp model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 960 570 0 0 {name=l129 lab=line_p}
C {lab_pin.sym} 960 630 0 0 {name=l130 lab=VSS}
T {20 um stub to the line, est.} 910 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1120 600 0 0 {name=Wn model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l131 lab=line_n}
C {lab_pin.sym} 1120 630 0 0 {name=l132 lab=VSS}
T {20 um stub to the line, est.} 1070 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1280 600 0 0 {name=Wv model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1280 570 0 0 {name=l133 lab=vctrl}
C {lab_pin.sym} 1280 630 0 0 {name=l134 lab=VSS}
T {vctrl stub, est.} 1230 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1440 600 0 0 {name=Wb0 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1440 570 0 0 {name=l135 lab=band[0]}
C {lab_pin.sym} 1440 630 0 0 {name=l136 lab=VSS}
T {code wire, est.} 1390 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 600 0 0 {name=Wb1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l137 lab=band[1]}
C {lab_pin.sym} 1600 630 0 0 {name=l138 lab=VSS}
T {code wire, est.} 1550 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1760 600 0 0 {name=Wb2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1760 570 0 0 {name=l139 lab=band[2]}
C {lab_pin.sym} 1760 630 0 0 {name=l140 lab=VSS}
T {code wire, est.} 1710 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=Wb3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l141 lab=band[3]}
C {lab_pin.sym} 0 830 0 0 {name=l142 lab=VSS}
T {code wire, est.} -50 850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 160 800 0 0 {name=Wb4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 160 770 0 0 {name=l143 lab=band[4]}
C {lab_pin.sym} 160 830 0 0 {name=l144 lab=VSS}
T {code wire, est.} 110 850 0 0 0.15 0.15 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=line_p}
C {iopin.sym} -200 20 0 0 {name=p1 lab=line_n}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vctrl}
C {iopin.sym} -200 60 0 0 {name=p3 lab=band[4:0]}
C {iopin.sym} -200 80 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 100 0 0 {name=p5 lab=VSS}
