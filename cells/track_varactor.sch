v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C0p model=cap_cmim w=18.25u l=18.25u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=line_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gate0p}
T {18.25u MIM, about 0.5 pF: 8x piece 0} -50 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=M0p model=sg13_lv_nmos spiceprefix=X w=16.50u l=0.3u ng=4 m=1 ad=3.135p as=4.373p pd=18.02u ps=26.87u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 180 -30 0 0 {name=l3 lab=chan0}
C {lab_pin.sym} 180 30 0 0 {name=l4 lab=chan0}
C {lab_pin.sym} 140 0 0 0 {name=l5 lab=gate0p}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=VSS}
T {16.5/0.3u in 4 fingers, channel on a follower of vtrack above VSS: the step near vtrack = Vth. With piece 1 it carries the move below the preset, which is shortest at fast} 110 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 320 0 0 0 {name=RG0p w=0.5u l=40u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=vtrack}
C {lab_pin.sym} 320 30 0 0 {name=l8 lab=gate0p}
T {110 kohm: the gate follows vtrack with no DC current. A longer rhigh adds its own substrate capacitance to the line} 270 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C0n model=cap_cmim w=18.25u l=18.25u m=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l9 lab=line_n}
C {lab_pin.sym} 480 30 0 0 {name=l10 lab=gate0n}
T {coupling, piece 0} 430 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M0n model=sg13_lv_nmos spiceprefix=X w=16.50u l=0.3u ng=4 m=1 ad=3.135p as=4.373p pd=18.02u ps=26.87u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 660 -30 0 0 {name=l11 lab=chan0}
C {lab_pin.sym} 660 30 0 0 {name=l12 lab=chan0}
C {lab_pin.sym} 620 0 0 0 {name=l13 lab=gate0n}
C {lab_pin.sym} 660 0 0 0 {name=l14 lab=VSS}
T {matches the p side} 590 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=RG0n w=0.5u l=40u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=vtrack}
C {lab_pin.sym} 800 30 0 0 {name=l16 lab=gate0n}
T {gate bias} 750 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C1p model=cap_cmim w=16.10u l=16.10u m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l17 lab=line_p}
C {lab_pin.sym} 960 30 0 0 {name=l18 lab=gate1p}
T {16.1u MIM, about 0.39 pF: coupling, piece 1} 910 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=M1p model=sg13_lv_nmos spiceprefix=X w=8.50u l=0.3u ng=4 m=1 ad=1.615p as=2.252p pd=10.02u ps=14.87u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 1140 -30 0 0 {name=l19 lab=chan1}
C {lab_pin.sym} 1140 30 0 0 {name=l20 lab=chan1}
C {lab_pin.sym} 1100 0 0 0 {name=l21 lab=gate1p}
C {lab_pin.sym} 1140 0 0 0 {name=l22 lab=VSS}
T {8.5/0.3u in 4 fingers: channel on the higher of the followers of vtrack and of tap1, step near tap1 less the follower's overdrive, just below the preset} 1070 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1280 0 0 0 {name=RG1p w=0.5u l=40u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l23 lab=vtrack}
C {lab_pin.sym} 1280 30 0 0 {name=l24 lab=gate1p}
T {gate bias} 1230 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=C1n model=cap_cmim w=16.10u l=16.10u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l25 lab=line_n}
C {lab_pin.sym} 1440 30 0 0 {name=l26 lab=gate1n}
T {coupling, piece 1} 1390 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M1n model=sg13_lv_nmos spiceprefix=X w=8.50u l=0.3u ng=4 m=1 ad=1.615p as=2.252p pd=10.02u ps=14.87u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 1620 -30 0 0 {name=l27 lab=chan1}
C {lab_pin.sym} 1620 30 0 0 {name=l28 lab=chan1}
C {lab_pin.sym} 1580 0 0 0 {name=l29 lab=gate1n}
C {lab_pin.sym} 1620 0 0 0 {name=l30 lab=VSS}
T {matches the p side} 1550 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1760 0 0 0 {name=RG1n w=0.5u l=40u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -30 0 0 {name=l31 lab=vtrack}
C {lab_pin.sym} 1760 30 0 0 {name=l32 lab=gate1n}
T {gate bias} 1710 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C2p model=cap_cmim w=12.30u l=12.30u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l33 lab=line_p}
C {lab_pin.sym} 0 230 0 0 {name=l34 lab=gate2p}
T {12.3u MIM: coupling, piece 2} -50 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 200 0 0 {name=M2p model=sg13_lv_nmos spiceprefix=X w=5.00u l=0.3u ng=4 m=1 ad=0.95p as=1.325p pd=6.52u ps=9.62u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 180 170 0 0 {name=l35 lab=chan2}
C {lab_pin.sym} 180 230 0 0 {name=l36 lab=chan2}
C {lab_pin.sym} 140 200 0 0 {name=l37 lab=gate2p}
C {lab_pin.sym} 180 200 0 0 {name=l38 lab=VSS}
T {5/0.3u on tap2: small, because its step lies near the preset, where a piece adds loss at the trim and moves the line little either way} 110 250 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 320 200 0 0 {name=RG2p w=0.5u l=40u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 170 0 0 {name=l39 lab=vtrack}
C {lab_pin.sym} 320 230 0 0 {name=l40 lab=gate2p}
T {gate bias} 270 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 480 200 0 0 {name=C2n model=cap_cmim w=12.30u l=12.30u m=1 spiceprefix=X}
C {lab_pin.sym} 480 170 0 0 {name=l41 lab=line_n}
C {lab_pin.sym} 480 230 0 0 {name=l42 lab=gate2n}
T {coupling, piece 2} 430 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=M2n model=sg13_lv_nmos spiceprefix=X w=5.00u l=0.3u ng=4 m=1 ad=0.95p as=1.325p pd=6.52u ps=9.62u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 660 170 0 0 {name=l43 lab=chan2}
C {lab_pin.sym} 660 230 0 0 {name=l44 lab=chan2}
C {lab_pin.sym} 620 200 0 0 {name=l45 lab=gate2n}
C {lab_pin.sym} 660 200 0 0 {name=l46 lab=VSS}
T {matches the p side} 590 250 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 800 200 0 0 {name=RG2n w=0.5u l=40u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l47 lab=vtrack}
C {lab_pin.sym} 800 230 0 0 {name=l48 lab=gate2n}
T {gate bias} 750 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 200 0 0 {name=C3p model=cap_cmim w=16.30u l=16.30u m=1 spiceprefix=X}
C {lab_pin.sym} 960 170 0 0 {name=l49 lab=line_p}
C {lab_pin.sym} 960 230 0 0 {name=l50 lab=gate3p}
T {16.3u MIM: coupling, piece 3} 910 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 200 0 0 {name=M3p model=sg13_lv_nmos spiceprefix=X w=8.75u l=0.3u ng=4 m=1 ad=1.663p as=2.319p pd=10.27u ps=15.24u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 1140 170 0 0 {name=l51 lab=chan3}
C {lab_pin.sym} 1140 230 0 0 {name=l52 lab=chan3}
C {lab_pin.sym} 1100 200 0 0 {name=l53 lab=gate3p}
C {lab_pin.sym} 1140 200 0 0 {name=l54 lab=VSS}
T {8.75/0.3u on tap3} 1070 250 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1280 200 0 0 {name=RG3p w=0.5u l=40u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 170 0 0 {name=l55 lab=vtrack}
C {lab_pin.sym} 1280 230 0 0 {name=l56 lab=gate3p}
T {gate bias} 1230 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1440 200 0 0 {name=C3n model=cap_cmim w=16.30u l=16.30u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 170 0 0 {name=l57 lab=line_n}
C {lab_pin.sym} 1440 230 0 0 {name=l58 lab=gate3n}
T {coupling, piece 3} 1390 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M3n model=sg13_lv_nmos spiceprefix=X w=8.75u l=0.3u ng=4 m=1 ad=1.663p as=2.319p pd=10.27u ps=15.24u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 1620 170 0 0 {name=l59 lab=chan3}
C {lab_pin.sym} 1620 230 0 0 {name=l60 lab=chan3}
C {lab_pin.sym} 1580 200 0 0 {name=l61 lab=gate3n}
C {lab_pin.sym} 1620 200 0 0 {name=l62 lab=VSS}
T {matches the p side} 1550 250 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1760 200 0 0 {name=RG3n w=0.5u l=40u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 170 0 0 {name=l63 lab=vtrack}
C {lab_pin.sym} 1760 230 0 0 {name=l64 lab=gate3n}
T {gate bias} 1710 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C4p model=cap_cmim w=19.10u l=19.10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l65 lab=line_p}
C {lab_pin.sym} 0 430 0 0 {name=l66 lab=gate4p}
T {19.1u MIM, 12x piece 4: coupling} -50 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 400 0 0 {name=M4p model=sg13_lv_nmos spiceprefix=X w=12.00u l=0.3u ng=4 m=1 ad=2.28p as=3.18p pd=13.52u ps=20.12u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 180 370 0 0 {name=l67 lab=chan4}
C {lab_pin.sym} 180 430 0 0 {name=l68 lab=chan4}
C {lab_pin.sym} 140 400 0 0 {name=l69 lab=gate4p}
C {lab_pin.sym} 180 400 0 0 {name=l70 lab=VSS}
T {12/0.3u on tap4: with piece 3 it carries the move above the preset, which is shortest at slow, where the steps sit about 0.1 V lower} 110 450 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 320 400 0 0 {name=RG4p w=0.5u l=40u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 370 0 0 {name=l71 lab=vtrack}
C {lab_pin.sym} 320 430 0 0 {name=l72 lab=gate4p}
T {gate bias} 270 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 480 400 0 0 {name=C4n model=cap_cmim w=19.10u l=19.10u m=1 spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=l73 lab=line_n}
C {lab_pin.sym} 480 430 0 0 {name=l74 lab=gate4n}
T {coupling, piece 4} 430 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=M4n model=sg13_lv_nmos spiceprefix=X w=12.00u l=0.3u ng=4 m=1 ad=2.28p as=3.18p pd=13.52u ps=20.12u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 660 370 0 0 {name=l75 lab=chan4}
C {lab_pin.sym} 660 430 0 0 {name=l76 lab=chan4}
C {lab_pin.sym} 620 400 0 0 {name=l77 lab=gate4n}
C {lab_pin.sym} 660 400 0 0 {name=l78 lab=VSS}
T {matches the p side} 590 450 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 800 400 0 0 {name=RG4n w=0.5u l=40u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l79 lab=vtrack}
C {lab_pin.sym} 800 430 0 0 {name=l80 lab=gate4n}
T {gate bias} 750 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=MF0 model=sg13_lv_nmos spiceprefix=X w=0.5u l=8u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 980 370 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 980 430 0 0 {name=l82 lab=chan0}
C {lab_pin.sym} 940 400 0 0 {name=l83 lab=vtrack}
C {lab_pin.sym} 980 400 0 0 {name=l84 lab=VSS}
T {0.5/8u follower of vtrack near 1 uA: about 0.25 V of overdrive, so a piece it holds keeps most of its inversion capacitance with about 0.7 V across its oxide} 910 450 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1120 400 0 0 {name=RS0 w=0.5u l=73u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 370 0 0 {name=l85 lab=chan0}
C {lab_pin.sym} 1120 430 0 0 {name=l86 lab=VSS}
T {200 kohm load, 0.5 to 3 uA over the range of the channel} 1070 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1280 400 0 0 {name=CS0 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 370 0 0 {name=l87 lab=chan0}
C {lab_pin.sym} 1280 430 0 0 {name=l88 lab=VSS}
T {12u MIM, about 0.22 pF: holds the channel against the 16 GHz common mode. With 24 fF the channels crept down after the start and the line still drifted 0.5 MHz/ns at 8 ns, too much for a 9 ns track run} 1230 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 400 0 0 {name=MF1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=8u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 1460 370 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1460 430 0 0 {name=l90 lab=chan1}
C {lab_pin.sym} 1420 400 0 0 {name=l91 lab=vtrack}
C {lab_pin.sym} 1460 400 0 0 {name=l92 lab=VSS}
T {follower of vtrack} 1390 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MT1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=8u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 1620 370 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1620 430 0 0 {name=l94 lab=chan1}
C {lab_pin.sym} 1580 400 0 0 {name=l95 lab=tap1}
C {lab_pin.sym} 1620 400 0 0 {name=l96 lab=VSS}
T {0.5/8u, matches MF1: holds the channel a Vgs below tap1 while vtrack is lower} 1550 450 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1760 400 0 0 {name=RS1 w=0.5u l=73u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 370 0 0 {name=l97 lab=chan1}
C {lab_pin.sym} 1760 430 0 0 {name=l98 lab=VSS}
T {follower load} 1710 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CS1 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l99 lab=chan1}
C {lab_pin.sym} 0 630 0 0 {name=l100 lab=VSS}
T {channel decoupling} -50 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 600 0 0 {name=MF2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=8u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 180 570 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 180 630 0 0 {name=l102 lab=chan2}
C {lab_pin.sym} 140 600 0 0 {name=l103 lab=vtrack}
C {lab_pin.sym} 180 600 0 0 {name=l104 lab=VSS}
T {follower of vtrack} 110 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 600 0 0 {name=MT2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=8u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 340 570 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 340 630 0 0 {name=l106 lab=chan2}
C {lab_pin.sym} 300 600 0 0 {name=l107 lab=tap2}
C {lab_pin.sym} 340 600 0 0 {name=l108 lab=VSS}
T {floor follower} 270 650 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 480 600 0 0 {name=RS2 w=0.5u l=73u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 570 0 0 {name=l109 lab=chan2}
C {lab_pin.sym} 480 630 0 0 {name=l110 lab=VSS}
T {follower load} 430 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 640 600 0 0 {name=CS2 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 640 570 0 0 {name=l111 lab=chan2}
C {lab_pin.sym} 640 630 0 0 {name=l112 lab=VSS}
T {channel decoupling} 590 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MF3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=8u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 820 570 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 820 630 0 0 {name=l114 lab=chan3}
C {lab_pin.sym} 780 600 0 0 {name=l115 lab=vtrack}
C {lab_pin.sym} 820 600 0 0 {name=l116 lab=VSS}
T {follower of vtrack} 750 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=MT3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=8u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 980 570 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 980 630 0 0 {name=l118 lab=chan3}
C {lab_pin.sym} 940 600 0 0 {name=l119 lab=tap3}
C {lab_pin.sym} 980 600 0 0 {name=l120 lab=VSS}
T {floor follower} 910 650 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1120 600 0 0 {name=RS3 w=0.5u l=73u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 570 0 0 {name=l121 lab=chan3}
C {lab_pin.sym} 1120 630 0 0 {name=l122 lab=VSS}
T {follower load} 1070 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1280 600 0 0 {name=CS3 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 570 0 0 {name=l123 lab=chan3}
C {lab_pin.sym} 1280 630 0 0 {name=l124 lab=VSS}
T {channel decoupling} 1230 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 600 0 0 {name=MF4 model=sg13_lv_nmos spiceprefix=X w=0.5u l=8u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 1460 570 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 1460 630 0 0 {name=l126 lab=chan4}
C {lab_pin.sym} 1420 600 0 0 {name=l127 lab=vtrack}
C {lab_pin.sym} 1460 600 0 0 {name=l128 lab=VSS}
T {follower of vtrack} 1390 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MT4 model=sg13_lv_nmos spiceprefix=X w=0.5u l=8u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 1620 570 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 1620 630 0 0 {name=l130 lab=chan4}
C {lab_pin.sym} 1580 600 0 0 {name=l131 lab=tap4}
C {lab_pin.sym} 1620 600 0 0 {name=l132 lab=VSS}
T {floor follower} 1550 650 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1760 600 0 0 {name=RS4 w=0.5u l=73u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 570 0 0 {name=l133 lab=chan4}
C {lab_pin.sym} 1760 630 0 0 {name=l134 lab=VSS}
T {follower load} 1710 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CS4 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l135 lab=chan4}
C {lab_pin.sym} 0 830 0 0 {name=l136 lab=VSS}
T {channel decoupling} -50 850 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 160 800 0 0 {name=RL4 w=0.5u l=48u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 770 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 160 830 0 0 {name=l138 lab=tap4}
T {12 of 60 units of 11 kohm: tap4 at 0.8 VDD, 1.8 uA in all} 110 850 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 320 800 0 0 {name=RL3 w=0.5u l=24u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 770 0 0 {name=l139 lab=tap4}
C {lab_pin.sym} 320 830 0 0 {name=l140 lab=tap3}
T {6 units, 0.12 V at 1.2 V: tap3 at 0.7 VDD} 270 850 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 480 800 0 0 {name=RL2 w=0.5u l=24u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 770 0 0 {name=l141 lab=tap3}
C {lab_pin.sym} 480 830 0 0 {name=l142 lab=tap2}
T {tap2 at 0.6 VDD} 430 850 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 640 800 0 0 {name=RL1 w=0.5u l=28u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 770 0 0 {name=l143 lab=tap2}
C {lab_pin.sym} 640 830 0 0 {name=l144 lab=tap1}
T {7 units: tap1 at 0.48 VDD, so piece 1 steps below the 0.6 V preset even at fast} 590 850 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 800 800 0 0 {name=RL0 w=0.5u l=116u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 770 0 0 {name=l145 lab=tap1}
C {lab_pin.sym} 800 830 0 0 {name=l146 lab=VSS}
T {29 units to VSS} 750 850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 960 800 0 0 {name=Wp model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 960 770 0 0 {name=l147 lab=line_p}
C {lab_pin.sym} 960 830 0 0 {name=l148 lab=VSS}
T {centre stub beside the divider, est.} 910 850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1120 800 0 0 {name=Wn model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l149 lab=line_n}
C {lab_pin.sym} 1120 830 0 0 {name=l150 lab=VSS}
T {centre stub, est.} 1070 850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1280 800 0 0 {name=Wt model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1280 770 0 0 {name=l151 lab=vtrack}
C {lab_pin.sym} 1280 830 0 0 {name=l152 lab=VSS}
T {vtrack wire from the integrator, est.} 1230 850 0 0 0.15 0.15 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=line_p}
C {iopin.sym} -200 20 0 0 {name=p1 lab=line_n}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vtrack}
C {iopin.sym} -200 60 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 80 0 0 {name=p4 lab=VSS}
