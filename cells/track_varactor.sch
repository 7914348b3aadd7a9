v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C0p model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=line_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gate0p}
T {11u MIM, 180 fF: about 8x the piece} -50 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=M0p model=sg13_lv_nmos spiceprefix=X w=6u l=0.3u ng=1 m=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 180 -30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 180 30 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 140 0 0 0 {name=l5 lab=gate0p}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=VSS}
T {6/0.3u, source and drain at VSS: step near vtrack = Vth, half again as wide because nothing lies below it} 110 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 320 0 0 0 {name=RG0p w=0.5u l=80u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=vtrack}
C {lab_pin.sym} 320 30 0 0 {name=l8 lab=gate0p}
T {220 kohm: the gate follows vtrack with no DC current} 270 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C0n model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l9 lab=line_n}
C {lab_pin.sym} 480 30 0 0 {name=l10 lab=gate0n}
T {coupling, piece 0} 430 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M0n model=sg13_lv_nmos spiceprefix=X w=6u l=0.3u ng=1 m=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 660 -30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 660 30 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l13 lab=gate0n}
C {lab_pin.sym} 660 0 0 0 {name=l14 lab=VSS}
T {matches the p side} 590 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=RG0n w=0.5u l=80u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=vtrack}
C {lab_pin.sym} 800 30 0 0 {name=l16 lab=gate0n}
T {gate bias} 750 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C1p model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l17 lab=line_p}
C {lab_pin.sym} 960 30 0 0 {name=l18 lab=gate1p}
T {coupling, piece 1} 910 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=M1p model=sg13_lv_nmos spiceprefix=X w=4u l=0.3u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 1140 -30 0 0 {name=l19 lab=src1}
C {lab_pin.sym} 1140 30 0 0 {name=l20 lab=src1}
C {lab_pin.sym} 1100 0 0 0 {name=l21 lab=gate1p}
C {lab_pin.sym} 1140 0 0 0 {name=l22 lab=VSS}
T {4/0.3u, source and drain 1/10 of VDD up: step about 0.14 V higher in vtrack} 1070 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1280 0 0 0 {name=RG1p w=0.5u l=80u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l23 lab=vtrack}
C {lab_pin.sym} 1280 30 0 0 {name=l24 lab=gate1p}
T {gate bias} 1230 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=C1n model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l25 lab=line_n}
C {lab_pin.sym} 1440 30 0 0 {name=l26 lab=gate1n}
T {coupling, piece 1} 1390 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M1n model=sg13_lv_nmos spiceprefix=X w=4u l=0.3u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 1620 -30 0 0 {name=l27 lab=src1}
C {lab_pin.sym} 1620 30 0 0 {name=l28 lab=src1}
C {lab_pin.sym} 1580 0 0 0 {name=l29 lab=gate1n}
C {lab_pin.sym} 1620 0 0 0 {name=l30 lab=VSS}
T {matches the p side} 1550 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1760 0 0 0 {name=RG1n w=0.5u l=80u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -30 0 0 {name=l31 lab=vtrack}
C {lab_pin.sym} 1760 30 0 0 {name=l32 lab=gate1n}
T {gate bias} 1710 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C2p model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l33 lab=line_p}
C {lab_pin.sym} 0 230 0 0 {name=l34 lab=gate2p}
T {coupling, piece 2} -50 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 200 0 0 {name=M2p model=sg13_lv_nmos spiceprefix=X w=4u l=0.3u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 180 170 0 0 {name=l35 lab=src2}
C {lab_pin.sym} 180 230 0 0 {name=l36 lab=src2}
C {lab_pin.sym} 140 200 0 0 {name=l37 lab=gate2p}
C {lab_pin.sym} 180 200 0 0 {name=l38 lab=VSS}
T {4/0.3u, source and drain 2/10 of VDD up: step about 0.14 V higher in vtrack} 110 250 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 320 200 0 0 {name=RG2p w=0.5u l=80u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 170 0 0 {name=l39 lab=vtrack}
C {lab_pin.sym} 320 230 0 0 {name=l40 lab=gate2p}
T {gate bias} 270 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 480 200 0 0 {name=C2n model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 480 170 0 0 {name=l41 lab=line_n}
C {lab_pin.sym} 480 230 0 0 {name=l42 lab=gate2n}
T {coupling, piece 2} 430 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=M2n model=sg13_lv_nmos spiceprefix=X w=4u l=0.3u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 660 170 0 0 {name=l43 lab=src2}
C {lab_pin.sym} 660 230 0 0 {name=l44 lab=src2}
C {lab_pin.sym} 620 200 0 0 {name=l45 lab=gate2n}
C {lab_pin.sym} 660 200 0 0 {name=l46 lab=VSS}
T {matches the p side} 590 250 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 800 200 0 0 {name=RG2n w=0.5u l=80u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l47 lab=vtrack}
C {lab_pin.sym} 800 230 0 0 {name=l48 lab=gate2n}
T {gate bias} 750 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 200 0 0 {name=C3p model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 960 170 0 0 {name=l49 lab=line_p}
C {lab_pin.sym} 960 230 0 0 {name=l50 lab=gate3p}
T {coupling, piece 3} 910 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 200 0 0 {name=M3p model=sg13_lv_nmos spiceprefix=X w=4u l=0.3u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 1140 170 0 0 {name=l51 lab=src3}
C {lab_pin.sym} 1140 230 0 0 {name=l52 lab=src3}
C {lab_pin.sym} 1100 200 0 0 {name=l53 lab=gate3p}
C {lab_pin.sym} 1140 200 0 0 {name=l54 lab=VSS}
T {4/0.3u, source and drain 3/10 of VDD up: step about 0.14 V higher in vtrack} 1070 250 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1280 200 0 0 {name=RG3p w=0.5u l=80u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 170 0 0 {name=l55 lab=vtrack}
C {lab_pin.sym} 1280 230 0 0 {name=l56 lab=gate3p}
T {gate bias} 1230 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1440 200 0 0 {name=C3n model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 170 0 0 {name=l57 lab=line_n}
C {lab_pin.sym} 1440 230 0 0 {name=l58 lab=gate3n}
T {coupling, piece 3} 1390 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M3n model=sg13_lv_nmos spiceprefix=X w=4u l=0.3u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 1620 170 0 0 {name=l59 lab=src3}
C {lab_pin.sym} 1620 230 0 0 {name=l60 lab=src3}
C {lab_pin.sym} 1580 200 0 0 {name=l61 lab=gate3n}
C {lab_pin.sym} 1620 200 0 0 {name=l62 lab=VSS}
T {matches the p side} 1550 250 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1760 200 0 0 {name=RG3n w=0.5u l=80u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 170 0 0 {name=l63 lab=vtrack}
C {lab_pin.sym} 1760 230 0 0 {name=l64 lab=gate3n}
T {gate bias} 1710 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C4p model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l65 lab=line_p}
C {lab_pin.sym} 0 430 0 0 {name=l66 lab=gate4p}
T {coupling, piece 4} -50 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 400 0 0 {name=M4p model=sg13_lv_nmos spiceprefix=X w=4u l=0.3u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 180 370 0 0 {name=l67 lab=src4}
C {lab_pin.sym} 180 430 0 0 {name=l68 lab=src4}
C {lab_pin.sym} 140 400 0 0 {name=l69 lab=gate4p}
C {lab_pin.sym} 180 400 0 0 {name=l70 lab=VSS}
T {4/0.3u, source and drain 4/10 of VDD up: step about 0.14 V higher in vtrack} 110 450 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 320 400 0 0 {name=RG4p w=0.5u l=80u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 370 0 0 {name=l71 lab=vtrack}
C {lab_pin.sym} 320 430 0 0 {name=l72 lab=gate4p}
T {gate bias} 270 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 480 400 0 0 {name=C4n model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=l73 lab=line_n}
C {lab_pin.sym} 480 430 0 0 {name=l74 lab=gate4n}
T {coupling, piece 4} 430 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=M4n model=sg13_lv_nmos spiceprefix=X w=4u l=0.3u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 660 370 0 0 {name=l75 lab=src4}
C {lab_pin.sym} 660 430 0 0 {name=l76 lab=src4}
C {lab_pin.sym} 620 400 0 0 {name=l77 lab=gate4n}
C {lab_pin.sym} 660 400 0 0 {name=l78 lab=VSS}
T {matches the p side} 590 450 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 800 400 0 0 {name=RG4n w=0.5u l=80u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l79 lab=vtrack}
C {lab_pin.sym} 800 430 0 0 {name=l80 lab=gate4n}
T {gate bias} 750 450 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 960 400 0 0 {name=RD0 w=0.5u l=96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 370 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 960 430 0 0 {name=l82 lab=src4}
T {six tenths of the source divider} 910 450 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1120 400 0 0 {name=RD4 w=0.5u l=16u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 370 0 0 {name=l83 lab=src4}
C {lab_pin.sym} 1120 430 0 0 {name=l84 lab=src3}
T {one tenth, 0.12 V a step} 1070 450 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1280 400 0 0 {name=RD3 w=0.5u l=16u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 370 0 0 {name=l85 lab=src3}
C {lab_pin.sym} 1280 430 0 0 {name=l86 lab=src2}
T {one tenth} 1230 450 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1440 400 0 0 {name=RD2 w=0.5u l=16u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 370 0 0 {name=l87 lab=src2}
C {lab_pin.sym} 1440 430 0 0 {name=l88 lab=src1}
T {one tenth} 1390 450 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1600 400 0 0 {name=RD1 w=0.5u l=16u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 0 {name=l89 lab=src1}
C {lab_pin.sym} 1600 430 0 0 {name=l90 lab=VSS}
T {one tenth} 1550 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1760 400 0 0 {name=CS1 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1760 370 0 0 {name=l91 lab=src1}
C {lab_pin.sym} 1760 430 0 0 {name=l92 lab=VSS}
T {24 fF: holds the source level against the 16 GHz common mode} 1710 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CS2 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l93 lab=src2}
C {lab_pin.sym} 0 630 0 0 {name=l94 lab=VSS}
T {source decoupling} -50 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 160 600 0 0 {name=CS3 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 160 570 0 0 {name=l95 lab=src3}
C {lab_pin.sym} 160 630 0 0 {name=l96 lab=VSS}
T {source decoupling} 110 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 320 600 0 0 {name=CS4 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l97 lab=src4}
C {lab_pin.sym} 320 630 0 0 {name=l98 lab=VSS}
T {source decoupling} 270 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 480 600 0 0 {name=Wp model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 480 570 0 0 {name=l99 lab=line_p}
C {lab_pin.sym} 480 630 0 0 {name=l100 lab=VSS}
T {centre stub beside the divider, est.} 430 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 640 600 0 0 {name=Wn model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 640 570 0 0 {name=l101 lab=line_n}
C {lab_pin.sym} 640 630 0 0 {name=l102 lab=VSS}
T {centre stub, est.} 590 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=Wt model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l103 lab=vtrack}
C {lab_pin.sym} 800 630 0 0 {name=l104 lab=VSS}
T {vtrack wire from the integrator, est.} 750 650 0 0 0.15 0.15 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=line_p}
C {iopin.sym} -200 20 0 0 {name=p1 lab=line_n}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vtrack}
C {iopin.sym} -200 60 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 80 0 0 {name=p4 lab=VSS}
