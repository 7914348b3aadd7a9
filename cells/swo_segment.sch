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
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C4p model=cap_cmim w=4.81u l=4.81u m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l37 lab=line_p}
C {lab_pin.sym} 960 30 0 0 {name=l38 lab=bank4_p}
C {sg13g2_pr/cap_cmim.sym} 1120 0 0 0 {name=C4n model=cap_cmim w=4.81u l=4.81u m=1 spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M4u model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1620 30 0 0 {name=l53 lab=bank4_p}
C {lab_pin.sym} 1580 0 0 0 {name=l54 lab=band[4]}
C {lab_pin.sym} 1620 -30 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 0 0 0 {name=M4v model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 30 0 0 {name=l58 lab=bank4_n}
C {lab_pin.sym} 1740 0 0 0 {name=l59 lab=band[4]}
C {lab_pin.sym} 1780 -30 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l61 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1920 0 0 0 {name=W4p model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l63 lab=bank4_p}
C {lab_pin.sym} 1920 30 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2080 0 0 0 {name=W4n model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 0 {name=l66 lab=bank4_n}
C {lab_pin.sym} 2080 30 0 0 {name=l67 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2240 0 0 0 {name=C3p model=cap_cmim w=3.52u l=3.52u m=1 spiceprefix=X}
C {lab_pin.sym} 2240 -30 0 0 {name=l69 lab=line_p}
C {lab_pin.sym} 2240 30 0 0 {name=l70 lab=bank3_p}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=C3n model=cap_cmim w=3.52u l=3.52u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l72 lab=line_n}
C {lab_pin.sym} 2400 30 0 0 {name=l73 lab=bank3_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 0 0 0 {name=M3s model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=2 m=1 ad=1.52p as=2.72p pd=8.76u ps=17.36u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 2580 -30 0 0 {name=l75 lab=bank3_p}
C {lab_pin.sym} 2540 0 0 0 {name=l76 lab=band[3]}
C {lab_pin.sym} 2580 30 0 0 {name=l77 lab=bank3_n}
C {lab_pin.sym} 2580 0 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 0 0 0 {name=M3d model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 2740 -30 0 0 {name=l80 lab=bank3_p}
C {lab_pin.sym} 2700 0 0 0 {name=l81 lab=band[3]}
C {lab_pin.sym} 2740 30 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 2740 0 0 0 {name=l83 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 0 0 0 {name=M3u model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2900 30 0 0 {name=l85 lab=bank3_p}
C {lab_pin.sym} 2860 0 0 0 {name=l86 lab=band[3]}
C {lab_pin.sym} 2900 -30 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 2900 0 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 0 0 0 {name=M3v model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3060 30 0 0 {name=l90 lab=bank3_n}
C {lab_pin.sym} 3020 0 0 0 {name=l91 lab=band[3]}
C {lab_pin.sym} 3060 -30 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 3060 0 0 0 {name=l93 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 3200 0 0 0 {name=W3p model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 0 {name=l95 lab=bank3_p}
C {lab_pin.sym} 3200 30 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3360 0 0 0 {name=W3n model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 3360 -30 0 0 {name=l98 lab=bank3_n}
C {lab_pin.sym} 3360 30 0 0 {name=l99 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3520 0 0 0 {name=C2p model=cap_cmim w=2.64u l=2.64u m=1 spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l101 lab=line_p}
C {lab_pin.sym} 3520 30 0 0 {name=l102 lab=bank2_p}
C {sg13g2_pr/cap_cmim.sym} 3680 0 0 0 {name=C2n model=cap_cmim w=2.64u l=2.64u m=1 spiceprefix=X}
C {lab_pin.sym} 3680 -30 0 0 {name=l104 lab=line_n}
C {lab_pin.sym} 3680 30 0 0 {name=l105 lab=bank2_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 0 0 0 {name=M2s model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 3860 -30 0 0 {name=l107 lab=bank2_p}
C {lab_pin.sym} 3820 0 0 0 {name=l108 lab=band[2]}
C {lab_pin.sym} 3860 30 0 0 {name=l109 lab=bank2_n}
C {lab_pin.sym} 3860 0 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=M2d model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 4020 -30 0 0 {name=l112 lab=bank2_n}
C {lab_pin.sym} 3980 0 0 0 {name=l113 lab=band[2]}
C {lab_pin.sym} 4020 30 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 4020 0 0 0 {name=l115 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 0 0 0 {name=M2u model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 4180 30 0 0 {name=l117 lab=bank2_p}
C {lab_pin.sym} 4140 0 0 0 {name=l118 lab=band[2]}
C {lab_pin.sym} 4180 -30 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 4180 0 0 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 0 0 0 {name=M2v model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 4340 30 0 0 {name=l122 lab=bank2_n}
C {lab_pin.sym} 4300 0 0 0 {name=l123 lab=band[2]}
C {lab_pin.sym} 4340 -30 0 0 {name=l124 lab=VDD}
C {lab_pin.sym} 4340 0 0 0 {name=l125 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 4480 0 0 0 {name=W2p model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 4480 -30 0 0 {name=l127 lab=bank2_p}
C {lab_pin.sym} 4480 30 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4640 0 0 0 {name=W2n model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 4640 -30 0 0 {name=l130 lab=bank2_n}
C {lab_pin.sym} 4640 30 0 0 {name=l131 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4800 0 0 0 {name=C1p model=cap_cmim w=2.64u l=2.64u m=1 spiceprefix=X}
C {lab_pin.sym} 4800 -30 0 0 {name=l133 lab=line_p}
C {lab_pin.sym} 4800 30 0 0 {name=l134 lab=bank1_p}
C {sg13g2_pr/cap_cmim.sym} 4960 0 0 0 {name=C1n model=cap_cmim w=2.64u l=2.64u m=1 spiceprefix=X}
C {lab_pin.sym} 4960 -30 0 0 {name=l136 lab=line_n}
C {lab_pin.sym} 4960 30 0 0 {name=l137 lab=bank1_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 5120 0 0 0 {name=M1s model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 5140 -30 0 0 {name=l139 lab=bank1_p}
C {lab_pin.sym} 5100 0 0 0 {name=l140 lab=band[1]}
C {lab_pin.sym} 5140 30 0 0 {name=l141 lab=bank1_n}
C {lab_pin.sym} 5140 0 0 0 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5280 0 0 0 {name=M1d model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 5300 -30 0 0 {name=l144 lab=bank1_p}
C {lab_pin.sym} 5260 0 0 0 {name=l145 lab=band[1]}
C {lab_pin.sym} 5300 30 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 5300 0 0 0 {name=l147 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5440 0 0 0 {name=M1u model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 5460 30 0 0 {name=l149 lab=bank1_p}
C {lab_pin.sym} 5420 0 0 0 {name=l150 lab=band[1]}
C {lab_pin.sym} 5460 -30 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 5460 0 0 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 0 0 0 {name=M1v model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 5620 30 0 0 {name=l154 lab=bank1_n}
C {lab_pin.sym} 5580 0 0 0 {name=l155 lab=band[1]}
C {lab_pin.sym} 5620 -30 0 0 {name=l156 lab=VDD}
C {lab_pin.sym} 5620 0 0 0 {name=l157 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 5760 0 0 0 {name=W1p model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 5760 -30 0 0 {name=l159 lab=bank1_p}
C {lab_pin.sym} 5760 30 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5920 0 0 0 {name=W1n model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 5920 -30 0 0 {name=l162 lab=bank1_n}
C {lab_pin.sym} 5920 30 0 0 {name=l163 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 6080 0 0 0 {name=C0p model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 6080 -30 0 0 {name=l165 lab=line_p}
C {lab_pin.sym} 6080 30 0 0 {name=l166 lab=bank0_p}
C {sg13g2_pr/cap_cmim.sym} 6240 0 0 0 {name=C0n model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 6240 -30 0 0 {name=l168 lab=line_n}
C {lab_pin.sym} 6240 30 0 0 {name=l169 lab=bank0_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 0 0 0 {name=M0s model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 6420 -30 0 0 {name=l171 lab=bank0_p}
C {lab_pin.sym} 6380 0 0 0 {name=l172 lab=band[0]}
C {lab_pin.sym} 6420 30 0 0 {name=l173 lab=bank0_n}
C {lab_pin.sym} 6420 0 0 0 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6560 0 0 0 {name=M0d model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u rfmode=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=@rfmode"}
C {lab_pin.sym} 6580 -30 0 0 {name=l176 lab=bank0_n}
C {lab_pin.sym} 6540 0 0 0 {name=l177 lab=band[0]}
C {lab_pin.sym} 6580 30 0 0 {name=l178 lab=VSS}
C {lab_pin.sym} 6580 0 0 0 {name=l179 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6720 0 0 0 {name=M0u model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 6740 30 0 0 {name=l181 lab=bank0_p}
C {lab_pin.sym} 6700 0 0 0 {name=l182 lab=band[0]}
C {lab_pin.sym} 6740 -30 0 0 {name=l183 lab=VDD}
C {lab_pin.sym} 6740 0 0 0 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 6880 0 0 0 {name=M0v model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 6900 30 0 0 {name=l186 lab=bank0_n}
C {lab_pin.sym} 6860 0 0 0 {name=l187 lab=band[0]}
C {lab_pin.sym} 6900 -30 0 0 {name=l188 lab=VDD}
C {lab_pin.sym} 6900 0 0 0 {name=l189 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 7040 0 0 0 {name=W0p model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 7040 -30 0 0 {name=l191 lab=bank0_p}
C {lab_pin.sym} 7040 30 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 7200 0 0 0 {name=W0n model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 7200 -30 0 0 {name=l194 lab=bank0_n}
C {lab_pin.sym} 7200 30 0 0 {name=l195 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 7360 0 0 0 {name=Wp model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 7360 -30 0 0 {name=l197 lab=line_p}
C {lab_pin.sym} 7360 30 0 0 {name=l198 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 7520 0 0 0 {name=Wn model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 7520 -30 0 0 {name=l200 lab=line_n}
C {lab_pin.sym} 7520 30 0 0 {name=l201 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 7680 0 0 0 {name=Ws model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 7680 -30 0 0 {name=l203 lab=source}
C {lab_pin.sym} 7680 30 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 7840 0 0 0 {name=Wi model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 7840 -30 0 0 {name=l206 lab=itail}
C {lab_pin.sym} 7840 30 0 0 {name=l207 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 8000 0 0 0 {name=Wv model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 8000 -30 0 0 {name=l209 lab=vctrl}
C {lab_pin.sym} 8000 30 0 0 {name=l210 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 8160 0 0 0 {name=Wb0 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 8160 -30 0 0 {name=l212 lab=band[0]}
C {lab_pin.sym} 8160 30 0 0 {name=l213 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 8320 0 0 0 {name=Wb1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 8320 -30 0 0 {name=l215 lab=band[1]}
C {lab_pin.sym} 8320 30 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 8480 0 0 0 {name=Wb2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 8480 -30 0 0 {name=l218 lab=band[2]}
C {lab_pin.sym} 8480 30 0 0 {name=l219 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 8640 0 0 0 {name=Wb3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 8640 -30 0 0 {name=l221 lab=band[3]}
C {lab_pin.sym} 8640 30 0 0 {name=l222 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 8800 0 0 0 {name=Wb4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 8800 -30 0 0 {name=l224 lab=band[4]}
C {lab_pin.sym} 8800 30 0 0 {name=l225 lab=VSS}
C {iopin.sym} -200 0 0 0 {name=p0 lab=line_p}
C {iopin.sym} -200 20 0 0 {name=p1 lab=line_n}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vctrl}
C {iopin.sym} -200 60 0 0 {name=p3 lab=itail}
C {iopin.sym} -200 80 0 0 {name=p4 lab=band[4:0]}
C {iopin.sym} -200 100 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 120 0 0 {name=p6 lab=VSS}
T {24/0.13u x8: gm/Id near 12 at 0.8 of the trimmed tail, 125 C} -50 50 0 0 0.15 0.15 {}
T {24/0.13u x8: matches M1} 110 70 0 0 0.15 0.15 {}
T {40/0.5u: 1:4 mirror of itail, long for output resistance} 270 50 0 0 0.15 0.15 {}
T {10/0.5u: itail diode, a quarter of the tail} 430 70 0 0 0.15 0.15 {}
T {0.33/0.5u varactor: sets Kvco near 160 MHz/V at tt} 590 50 0 0 0.15 0.15 {}
T {0.33/0.5u varactor: matches M5} 750 70 0 0 0.15 0.15 {}
T {4.81u MIM: bit 4, largest step} 910 50 0 0 0.15 0.15 {}
T {4.81u MIM: bit 4} 1070 70 0 0 0.15 0.15 {}
T {16u switch between the MIMs: Q of the bit} 1230 50 0 0 0.15 0.15 {}
T {0.5u: holds the switch source at VSS when on} 1390 70 0 0 0.15 0.15 {}
T {0.15/4u weak pull-up: off switch sits at VDD} 1550 50 0 0 0.15 0.15 {}
T {0.15/4u weak pull-up: other side} 1710 70 0 0 0.15 0.15 {}
T {0.3 fF bank wire, est.} 1870 50 0 0 0.15 0.15 {}
T {0.3 fF bank wire, est.} 2030 70 0 0 0.15 0.15 {}
T {3.52u MIM: bit 3} 2190 50 0 0 0.15 0.15 {}
T {3.52u MIM: bit 3} 2350 70 0 0 0.15 0.15 {}
T {8u switch: half of bit 4} 2510 50 0 0 0.15 0.15 {}
T {0.5u pull-down} 2670 70 0 0 0.15 0.15 {}
T {0.15/4u weak pull-up} 2830 50 0 0 0.15 0.15 {}
T {0.15/4u weak pull-up} 2990 70 0 0 0.15 0.15 {}
T {0.3 fF bank wire, est.} 3150 50 0 0 0.15 0.15 {}
T {0.3 fF bank wire, est.} 3310 70 0 0 0.15 0.15 {}
T {2.64u MIM: bit 2} 3470 50 0 0 0.15 0.15 {}
T {2.64u MIM: bit 2} 3630 70 0 0 0.15 0.15 {}
T {4u switch: half of bit 3} 3790 50 0 0 0.15 0.15 {}
T {0.5u pull-down} 3950 70 0 0 0.15 0.15 {}
T {0.15/4u weak pull-up} 4110 50 0 0 0.15 0.15 {}
T {0.15/4u weak pull-up} 4270 70 0 0 0.15 0.15 {}
T {0.3 fF bank wire, est.} 4430 50 0 0 0.15 0.15 {}
T {0.3 fF bank wire, est.} 4590 70 0 0 0.15 0.15 {}
T {2.64u MIM: bit 1, used in one group of four segments} 4750 50 0 0 0.15 0.15 {}
T {2.64u MIM: bit 1} 4910 70 0 0 0.15 0.15 {}
T {4u switch} 5070 50 0 0 0.15 0.15 {}
T {0.5u pull-down} 5230 70 0 0 0.15 0.15 {}
T {0.15/4u weak pull-up} 5390 50 0 0 0.15 0.15 {}
T {0.15/4u weak pull-up} 5550 70 0 0 0.15 0.15 {}
T {0.3 fF bank wire, est.} 5710 50 0 0 0.15 0.15 {}
T {0.3 fF bank wire, est.} 5870 70 0 0 0.15 0.15 {}
T {2u MIM: bit 0, used in the other group of four} 6030 50 0 0 0.15 0.15 {}
T {2u MIM: bit 0} 6190 70 0 0 0.15 0.15 {}
T {2u switch} 6350 50 0 0 0.15 0.15 {}
T {0.5u pull-down} 6510 70 0 0 0.15 0.15 {}
T {0.15/4u weak pull-up} 6670 50 0 0 0.15 0.15 {}
T {0.15/4u weak pull-up} 6830 70 0 0 0.15 0.15 {}
T {0.3 fF bank wire, est.} 6990 50 0 0 0.15 0.15 {}
T {0.3 fF bank wire, est.} 7150 70 0 0 0.15 0.15 {}
T {3 fF: 20 um stub to the line, est.} 7310 50 0 0 0.15 0.15 {}
T {3 fF: 20 um stub to the line, est.} 7470 70 0 0 0.15 0.15 {}
T {3 fF: tail node wiring, est.} 7630 50 0 0 0.15 0.15 {}
T {2 fF: itail wire in the cell, est.} 7790 70 0 0 0.15 0.15 {}
T {2 fF: vctrl stub, est.} 7950 50 0 0 0.15 0.15 {}
T {1 fF: code wire, est.} 8110 70 0 0 0.15 0.15 {}
T {1 fF: code wire, est.} 8270 50 0 0 0.15 0.15 {}
T {1 fF: code wire, est.} 8430 70 0 0 0.15 0.15 {}
T {1 fF: code wire, est.} 8590 50 0 0 0.15 0.15 {}
T {1 fF: code wire, est.} 8750 70 0 0 0.15 0.15 {}
