v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=24u l=0.13u ng=8 m=1 ad=4.56p as=5.46p pd=27.04u ps=33.64u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=line_p}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=line_n}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=source}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=24u l=0.13u ng=8 m=1 ad=4.56p as=5.46p pd=27.04u ps=33.64u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 180 -30 0 0 {name=l12 lab=line_n}
C {lab_pin.sym} 140 0 0 0 {name=l13 lab=line_p}
C {lab_pin.sym} 180 30 0 0 {name=l14 lab=source}
C {lab_pin.sym} 180 0 0 0 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=40u l=0.5u ng=8 m=1 ad=7.6p as=9.1p pd=43.04u ps=53.64u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 340 -30 0 0 {name=l17 lab=source}
C {lab_pin.sym} 300 0 0 0 {name=l18 lab=itail}
C {lab_pin.sym} 340 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M4 model=sg13_lv_nmos spiceprefix=X w=10u l=0.5u ng=2 m=1 ad=1.9p as=3.4p pd=10.76u ps=21.36u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 500 -30 0 0 {name=l22 lab=itail}
C {lab_pin.sym} 460 0 0 0 {name=l23 lab=itail}
C {lab_pin.sym} 500 30 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=l25 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M5 model=sg13_lv_nmos spiceprefix=X w=0.33u l=0.5u ng=1 m=1 ad=0.1122p as=0.1122p pd=1.34u ps=1.34u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 660 -30 0 0 {name=l27 lab=vctrl}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=line_p}
C {lab_pin.sym} 660 30 0 0 {name=l29 lab=vctrl}
C {lab_pin.sym} 660 0 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M6 model=sg13_lv_nmos spiceprefix=X w=0.33u l=0.5u ng=1 m=1 ad=0.1122p as=0.1122p pd=1.34u ps=1.34u rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 820 -30 0 0 {name=l32 lab=vctrl}
C {lab_pin.sym} 780 0 0 0 {name=l33 lab=line_n}
C {lab_pin.sym} 820 30 0 0 {name=l34 lab=vctrl}
C {lab_pin.sym} 820 0 0 0 {name=l35 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C4p model=cap_cmim w=4.95u l=4.95u m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l37 lab=line_p}
C {lab_pin.sym} 960 30 0 0 {name=l38 lab=bank4_p}
C {sg13g2_pr/cap_cmim.sym} 1120 0 0 0 {name=C4n model=cap_cmim w=4.95u l=4.95u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l40 lab=line_n}
C {lab_pin.sym} 1120 30 0 0 {name=l41 lab=bank4_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M4s model=sg13_lv_nmos spiceprefix=X w=16u l=0.13u ng=4 m=1 ad=3.04p as=4.24p pd=17.52u ps=26.12u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 1300 -30 0 0 {name=l43 lab=bank4_p}
C {lab_pin.sym} 1260 0 0 0 {name=l44 lab=band[4]}
C {lab_pin.sym} 1300 30 0 0 {name=l45 lab=bank4_n}
C {lab_pin.sym} 1300 0 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=M4d model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 1460 -30 0 0 {name=l48 lab=bank4_n}
C {lab_pin.sym} 1420 0 0 0 {name=l49 lab=band[4]}
C {lab_pin.sym} 1460 30 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1460 0 0 0 {name=l51 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=W4p model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l53 lab=bank4_p}
C {lab_pin.sym} 1600 30 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1760 0 0 0 {name=W4n model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 1760 -30 0 0 {name=l56 lab=bank4_n}
C {lab_pin.sym} 1760 30 0 0 {name=l57 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1920 0 0 0 {name=C3p model=cap_cmim w=3.52u l=3.52u m=1 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l59 lab=line_p}
C {lab_pin.sym} 1920 30 0 0 {name=l60 lab=bank3_p}
C {sg13g2_pr/cap_cmim.sym} 2080 0 0 0 {name=C3n model=cap_cmim w=3.52u l=3.52u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 0 {name=l62 lab=line_n}
C {lab_pin.sym} 2080 30 0 0 {name=l63 lab=bank3_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=M3s model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=2 m=1 ad=1.52p as=2.72p pd=8.76u ps=17.36u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 2260 -30 0 0 {name=l65 lab=bank3_p}
C {lab_pin.sym} 2220 0 0 0 {name=l66 lab=band[3]}
C {lab_pin.sym} 2260 30 0 0 {name=l67 lab=bank3_n}
C {lab_pin.sym} 2260 0 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M3d model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 2420 -30 0 0 {name=l70 lab=bank3_p}
C {lab_pin.sym} 2380 0 0 0 {name=l71 lab=band[3]}
C {lab_pin.sym} 2420 30 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l73 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2560 0 0 0 {name=W3p model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 2560 -30 0 0 {name=l75 lab=bank3_p}
C {lab_pin.sym} 2560 30 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2720 0 0 0 {name=W3n model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l78 lab=bank3_n}
C {lab_pin.sym} 2720 30 0 0 {name=l79 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2880 0 0 0 {name=C2p model=cap_cmim w=2.55u l=2.55u m=1 spiceprefix=X}
C {lab_pin.sym} 2880 -30 0 0 {name=l81 lab=line_p}
C {lab_pin.sym} 2880 30 0 0 {name=l82 lab=bank2_p}
C {sg13g2_pr/cap_cmim.sym} 3040 0 0 0 {name=C2n model=cap_cmim w=2.55u l=2.55u m=1 spiceprefix=X}
C {lab_pin.sym} 3040 -30 0 0 {name=l84 lab=line_n}
C {lab_pin.sym} 3040 30 0 0 {name=l85 lab=bank2_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=M2s model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 3220 -30 0 0 {name=l87 lab=bank2_p}
C {lab_pin.sym} 3180 0 0 0 {name=l88 lab=band[2]}
C {lab_pin.sym} 3220 30 0 0 {name=l89 lab=bank2_n}
C {lab_pin.sym} 3220 0 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 0 0 0 {name=M2d model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 3380 -30 0 0 {name=l92 lab=bank2_n}
C {lab_pin.sym} 3340 0 0 0 {name=l93 lab=band[2]}
C {lab_pin.sym} 3380 30 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 3380 0 0 0 {name=l95 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3520 0 0 0 {name=W2p model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l97 lab=bank2_p}
C {lab_pin.sym} 3520 30 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3680 0 0 0 {name=W2n model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 3680 -30 0 0 {name=l100 lab=bank2_n}
C {lab_pin.sym} 3680 30 0 0 {name=l101 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3840 0 0 0 {name=C1p model=cap_cmim w=2.55u l=2.55u m=1 spiceprefix=X}
C {lab_pin.sym} 3840 -30 0 0 {name=l103 lab=line_p}
C {lab_pin.sym} 3840 30 0 0 {name=l104 lab=bank1_p}
C {sg13g2_pr/cap_cmim.sym} 4000 0 0 0 {name=C1n model=cap_cmim w=2.55u l=2.55u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 -30 0 0 {name=l106 lab=line_n}
C {lab_pin.sym} 4000 30 0 0 {name=l107 lab=bank1_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 0 0 0 {name=M1s model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 4180 -30 0 0 {name=l109 lab=bank1_p}
C {lab_pin.sym} 4140 0 0 0 {name=l110 lab=band[1]}
C {lab_pin.sym} 4180 30 0 0 {name=l111 lab=bank1_n}
C {lab_pin.sym} 4180 0 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 0 0 0 {name=M1d model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 4340 -30 0 0 {name=l114 lab=bank1_p}
C {lab_pin.sym} 4300 0 0 0 {name=l115 lab=band[1]}
C {lab_pin.sym} 4340 30 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 4340 0 0 0 {name=l117 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4480 0 0 0 {name=W1p model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 4480 -30 0 0 {name=l119 lab=bank1_p}
C {lab_pin.sym} 4480 30 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4640 0 0 0 {name=W1n model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 4640 -30 0 0 {name=l122 lab=bank1_n}
C {lab_pin.sym} 4640 30 0 0 {name=l123 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4800 0 0 0 {name=C0p model=cap_cmim w=1.82u l=1.82u m=1 spiceprefix=X}
C {lab_pin.sym} 4800 -30 0 0 {name=l125 lab=line_p}
C {lab_pin.sym} 4800 30 0 0 {name=l126 lab=bank0_p}
C {sg13g2_pr/cap_cmim.sym} 4960 0 0 0 {name=C0n model=cap_cmim w=1.82u l=1.82u m=1 spiceprefix=X}
C {lab_pin.sym} 4960 -30 0 0 {name=l128 lab=line_n}
C {lab_pin.sym} 4960 30 0 0 {name=l129 lab=bank0_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 5120 0 0 0 {name=M0s model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 5140 -30 0 0 {name=l131 lab=bank0_p}
C {lab_pin.sym} 5100 0 0 0 {name=l132 lab=band[0]}
C {lab_pin.sym} 5140 30 0 0 {name=l133 lab=bank0_n}
C {lab_pin.sym} 5140 0 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5280 0 0 0 {name=M0d model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 5300 -30 0 0 {name=l136 lab=bank0_n}
C {lab_pin.sym} 5260 0 0 0 {name=l137 lab=band[0]}
C {lab_pin.sym} 5300 30 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 5300 0 0 0 {name=l139 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5440 0 0 0 {name=W0p model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 5440 -30 0 0 {name=l141 lab=bank0_p}
C {lab_pin.sym} 5440 30 0 0 {name=l142 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5600 0 0 0 {name=W0n model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 5600 -30 0 0 {name=l144 lab=bank0_n}
C {lab_pin.sym} 5600 30 0 0 {name=l145 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5760 0 0 0 {name=Wp model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 5760 -30 0 0 {name=l147 lab=line_p}
C {lab_pin.sym} 5760 30 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5920 0 0 0 {name=Wn model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 5920 -30 0 0 {name=l150 lab=line_n}
C {lab_pin.sym} 5920 30 0 0 {name=l151 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 6080 0 0 0 {name=Ws model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 6080 -30 0 0 {name=l153 lab=source}
C {lab_pin.sym} 6080 30 0 0 {name=l154 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 6240 0 0 0 {name=Wi model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6240 -30 0 0 {name=l156 lab=itail}
C {lab_pin.sym} 6240 30 0 0 {name=l157 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 6400 0 0 0 {name=Wv model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6400 -30 0 0 {name=l159 lab=vctrl}
C {lab_pin.sym} 6400 30 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 6560 0 0 0 {name=Wb0 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 6560 -30 0 0 {name=l162 lab=band[0]}
C {lab_pin.sym} 6560 30 0 0 {name=l163 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 6720 0 0 0 {name=Wb1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 6720 -30 0 0 {name=l165 lab=band[1]}
C {lab_pin.sym} 6720 30 0 0 {name=l166 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 6880 0 0 0 {name=Wb2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 6880 -30 0 0 {name=l168 lab=band[2]}
C {lab_pin.sym} 6880 30 0 0 {name=l169 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 7040 0 0 0 {name=Wb3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 7040 -30 0 0 {name=l171 lab=band[3]}
C {lab_pin.sym} 7040 30 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 7200 0 0 0 {name=Wb4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 7200 -30 0 0 {name=l174 lab=band[4]}
C {lab_pin.sym} 7200 30 0 0 {name=l175 lab=VSS}
C {iopin.sym} -200 0 0 0 {name=p0 lab=line_p}
C {iopin.sym} -200 20 0 0 {name=p1 lab=line_n}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vctrl}
C {iopin.sym} -200 60 0 0 {name=p3 lab=itail}
C {iopin.sym} -200 80 0 0 {name=p4 lab=band[4:0]}
C {iopin.sym} -200 100 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 120 0 0 {name=p6 lab=VSS}
