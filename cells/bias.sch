v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p0 lab=iref}
C {ipin.sym} 0 40 0 0 {name=p1 lab=tail[4:0]}
C {opin.sym} 0 80 0 0 {name=p2 lab=itail[7:0]}
C {opin.sym} 0 120 0 0 {name=p3 lab=icp_ref}
C {opin.sym} 0 160 0 0 {name=p4 lab=ibuf[3:0]}
C {opin.sym} 0 200 0 0 {name=p5 lab=idiv}
C {iopin.sym} 0 240 0 0 {name=p6 lab=VDD}
C {iopin.sym} 0 280 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 570 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 20 630 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l3 lab=iref}
C {lab_pin.sym} 20 600 0 0 {name=l4 lab=VSS}
T {iref diode, 20 uA; long L so the ZTC copy matches} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M2 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=7.28p ad=6.08p ps=43.64u pd=35.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 570 0 0 {name=l5 lab=vpt}
C {lab_pin.sym} 220 630 0 0 {name=l6 lab=src}
C {lab_pin.sym} 180 600 0 0 {name=l7 lab=iref}
C {lab_pin.sym} 220 600 0 0 {name=l8 lab=VSS}
T {8x M1 at 0.8x current, the Vgs difference sets the PTAT current} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 600 0 0 {name=R1 w=1u l=6.7u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l9 lab=src}
C {lab_pin.sym} 400 630 0 0 {name=l10 lab=VSS}
T {rhigh: its -2300 ppm/K lifts the tail TC to that of the line R} 420 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M3 l=1u w=3.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.224p ad=0.684p ps=8.56u pd=4.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 570 0 0 {name=l11 lab=vpz}
C {lab_pin.sym} 620 630 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=l13 lab=iref}
C {lab_pin.sym} 620 600 0 0 {name=l14 lab=VSS}
T {copy of iref, 0.9 wide to offset its higher drain voltage} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MP1 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 570 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 820 630 0 0 {name=l16 lab=vpt}
C {lab_pin.sym} 780 600 0 0 {name=l17 lab=vpt}
C {lab_pin.sym} 820 600 0 0 {name=l18 lab=VDD}
T {tail diode, 4 units of 3.9 uA} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MP2 l=0.5u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 570 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1020 630 0 0 {name=l20 lab=vpz}
C {lab_pin.sym} 980 600 0 0 {name=l21 lab=vpz}
C {lab_pin.sym} 1020 600 0 0 {name=l22 lab=VDD}
T {ZTC diode, 5 units of 4 uA} 1040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1200 630 0 0 {name=l24 lab=vpt}
T {MIM 150 fF on the tail gate, absorbs the charge of a switched bit line} 1220 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MP3 l=0.5u w=2.6u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X as=0.884p ad=0.884p ps=5.88u pd=5.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 570 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1420 630 0 0 {name=l26 lab=icp_ref}
C {lab_pin.sym} 1380 600 0 0 {name=l27 lab=vpz}
C {lab_pin.sym} 1420 600 0 0 {name=l28 lab=VDD}
T {26 uA, 1.3 units wide} 1440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MP4 l=0.5u w=2u ng=1 m=25 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 570 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1620 630 0 0 {name=l30 lab=ibuf[0]}
C {lab_pin.sym} 1580 600 0 0 {name=l31 lab=vpz}
C {lab_pin.sym} 1620 600 0 0 {name=l32 lab=VDD}
T {100 uA} 1640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MP5 l=0.5u w=2u ng=1 m=25 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 570 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1820 630 0 0 {name=l34 lab=ibuf[1]}
C {lab_pin.sym} 1780 600 0 0 {name=l35 lab=vpz}
C {lab_pin.sym} 1820 600 0 0 {name=l36 lab=VDD}
T {100 uA} 1840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP6 l=0.5u w=2u ng=1 m=25 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 770 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 20 830 0 0 {name=l38 lab=ibuf[2]}
C {lab_pin.sym} -20 800 0 0 {name=l39 lab=vpz}
C {lab_pin.sym} 20 800 0 0 {name=l40 lab=VDD}
T {100 uA} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MP7 l=0.5u w=2u ng=1 m=25 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 770 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 220 830 0 0 {name=l42 lab=ibuf[3]}
C {lab_pin.sym} 180 800 0 0 {name=l43 lab=vpz}
C {lab_pin.sym} 220 800 0 0 {name=l44 lab=VDD}
T {100 uA} 240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MP8 l=0.5u w=2u ng=1 m=25 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 770 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 420 830 0 0 {name=l46 lab=idiv}
C {lab_pin.sym} 380 800 0 0 {name=l47 lab=vpz}
C {lab_pin.sym} 420 800 0 0 {name=l48 lab=VDD}
T {100 uA} 440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 770 0 0 {name=l49 lab=gate0}
C {lab_pin.sym} 620 830 0 0 {name=l50 lab=vpt}
C {lab_pin.sym} 580 800 0 0 {name=l51 lab=tail[0]}
C {lab_pin.sym} 620 800 0 0 {name=l52 lab=VSS}
T {connects bit line to the tail gate} 640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MU0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 770 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 820 830 0 0 {name=l54 lab=gate0}
C {lab_pin.sym} 780 800 0 0 {name=l55 lab=tail[0]}
C {lab_pin.sym} 820 800 0 0 {name=l56 lab=VDD}
T {parks an idle bit line at VDD} 840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 770 0 0 {name=l57 lab=gate1}
C {lab_pin.sym} 1020 830 0 0 {name=l58 lab=vpt}
C {lab_pin.sym} 980 800 0 0 {name=l59 lab=tail[1]}
C {lab_pin.sym} 1020 800 0 0 {name=l60 lab=VSS}
T {connects bit line to the tail gate} 1040 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MU1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 770 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1220 830 0 0 {name=l62 lab=gate1}
C {lab_pin.sym} 1180 800 0 0 {name=l63 lab=tail[1]}
C {lab_pin.sym} 1220 800 0 0 {name=l64 lab=VDD}
T {parks an idle bit line at VDD} 1240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 770 0 0 {name=l65 lab=gate2}
C {lab_pin.sym} 1420 830 0 0 {name=l66 lab=vpt}
C {lab_pin.sym} 1380 800 0 0 {name=l67 lab=tail[2]}
C {lab_pin.sym} 1420 800 0 0 {name=l68 lab=VSS}
T {connects bit line to the tail gate} 1440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MU2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 770 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1620 830 0 0 {name=l70 lab=gate2}
C {lab_pin.sym} 1580 800 0 0 {name=l71 lab=tail[2]}
C {lab_pin.sym} 1620 800 0 0 {name=l72 lab=VDD}
T {parks an idle bit line at VDD} 1640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 770 0 0 {name=l73 lab=gate3}
C {lab_pin.sym} 1820 830 0 0 {name=l74 lab=vpt}
C {lab_pin.sym} 1780 800 0 0 {name=l75 lab=tail[3]}
C {lab_pin.sym} 1820 800 0 0 {name=l76 lab=VSS}
T {connects bit line to the tail gate} 1840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MU3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 970 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 20 1030 0 0 {name=l78 lab=gate3}
C {lab_pin.sym} -20 1000 0 0 {name=l79 lab=tail[3]}
C {lab_pin.sym} 20 1000 0 0 {name=l80 lab=VDD}
T {parks an idle bit line at VDD} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 970 0 0 {name=l81 lab=gate4}
C {lab_pin.sym} 220 1030 0 0 {name=l82 lab=vpt}
C {lab_pin.sym} 180 1000 0 0 {name=l83 lab=tail[4]}
C {lab_pin.sym} 220 1000 0 0 {name=l84 lab=VSS}
T {connects bit line to the tail gate} 240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MU4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 970 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 420 1030 0 0 {name=l86 lab=gate4}
C {lab_pin.sym} 380 1000 0 0 {name=l87 lab=tail[4]}
C {lab_pin.sym} 420 1000 0 0 {name=l88 lab=VDD}
T {parks an idle bit line at VDD} 440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MT0 l=0.5u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 970 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 620 1030 0 0 {name=l90 lab=itail[0]}
C {lab_pin.sym} 580 1000 0 0 {name=l91 lab=vpt}
C {lab_pin.sym} 620 1000 0 0 {name=l92 lab=VDD}
T {always-on 5 units, 19.5 uA} 640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MT00 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 970 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 820 1030 0 0 {name=l94 lab=itail[0]}
C {lab_pin.sym} 780 1000 0 0 {name=l95 lab=gate0}
C {lab_pin.sym} 820 1000 0 0 {name=l96 lab=VDD}
T {bit 0} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=MT01 l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 970 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1020 1030 0 0 {name=l98 lab=itail[0]}
C {lab_pin.sym} 980 1000 0 0 {name=l99 lab=gate1}
C {lab_pin.sym} 1020 1000 0 0 {name=l100 lab=VDD}
T {bit 1} 1040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MT02 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 970 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 1220 1030 0 0 {name=l102 lab=itail[0]}
C {lab_pin.sym} 1180 1000 0 0 {name=l103 lab=gate2}
C {lab_pin.sym} 1220 1000 0 0 {name=l104 lab=VDD}
T {bit 2} 1240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=MT03 l=0.5u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 970 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 1420 1030 0 0 {name=l106 lab=itail[0]}
C {lab_pin.sym} 1380 1000 0 0 {name=l107 lab=gate3}
C {lab_pin.sym} 1420 1000 0 0 {name=l108 lab=VDD}
T {bit 3} 1440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=MT04 l=0.5u w=2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 970 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1620 1030 0 0 {name=l110 lab=itail[0]}
C {lab_pin.sym} 1580 1000 0 0 {name=l111 lab=gate4}
C {lab_pin.sym} 1620 1000 0 0 {name=l112 lab=VDD}
T {bit 4} 1640 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1000 0 0 {name=Cw0 m=1 value=459f}
C {lab_pin.sym} 1800 970 0 0 {name=l113 lab=itail[0]}
C {lab_pin.sym} 1800 1030 0 0 {name=l114 lab=VSS}
T {3.06 mm run to segment 0, 0.15 fF/um} 1820 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MT1 l=0.5u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1170 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 20 1230 0 0 {name=l116 lab=itail[1]}
C {lab_pin.sym} -20 1200 0 0 {name=l117 lab=vpt}
C {lab_pin.sym} 20 1200 0 0 {name=l118 lab=VDD}
T {always-on 5 units, 19.5 uA} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MT10 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1170 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 220 1230 0 0 {name=l120 lab=itail[1]}
C {lab_pin.sym} 180 1200 0 0 {name=l121 lab=gate0}
C {lab_pin.sym} 220 1200 0 0 {name=l122 lab=VDD}
T {bit 0} 240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MT11 l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1170 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 420 1230 0 0 {name=l124 lab=itail[1]}
C {lab_pin.sym} 380 1200 0 0 {name=l125 lab=gate1}
C {lab_pin.sym} 420 1200 0 0 {name=l126 lab=VDD}
T {bit 1} 440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MT12 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 1170 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 620 1230 0 0 {name=l128 lab=itail[1]}
C {lab_pin.sym} 580 1200 0 0 {name=l129 lab=gate2}
C {lab_pin.sym} 620 1200 0 0 {name=l130 lab=VDD}
T {bit 2} 640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MT13 l=0.5u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1170 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 820 1230 0 0 {name=l132 lab=itail[1]}
C {lab_pin.sym} 780 1200 0 0 {name=l133 lab=gate3}
C {lab_pin.sym} 820 1200 0 0 {name=l134 lab=VDD}
T {bit 3} 840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MT14 l=0.5u w=2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 1170 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 1020 1230 0 0 {name=l136 lab=itail[1]}
C {lab_pin.sym} 980 1200 0 0 {name=l137 lab=gate4}
C {lab_pin.sym} 1020 1200 0 0 {name=l138 lab=VDD}
T {bit 4} 1040 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1200 0 0 {name=Cw1 m=1 value=328f}
C {lab_pin.sym} 1200 1170 0 0 {name=l139 lab=itail[1]}
C {lab_pin.sym} 1200 1230 0 0 {name=l140 lab=VSS}
T {2.19 mm run to segment 1, 0.15 fF/um} 1220 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MT2 l=0.5u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 1170 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 1420 1230 0 0 {name=l142 lab=itail[2]}
C {lab_pin.sym} 1380 1200 0 0 {name=l143 lab=vpt}
C {lab_pin.sym} 1420 1200 0 0 {name=l144 lab=VDD}
T {always-on 5 units, 19.5 uA} 1440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MT20 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1170 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 1620 1230 0 0 {name=l146 lab=itail[2]}
C {lab_pin.sym} 1580 1200 0 0 {name=l147 lab=gate0}
C {lab_pin.sym} 1620 1200 0 0 {name=l148 lab=VDD}
T {bit 0} 1640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MT21 l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 1170 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 1820 1230 0 0 {name=l150 lab=itail[2]}
C {lab_pin.sym} 1780 1200 0 0 {name=l151 lab=gate1}
C {lab_pin.sym} 1820 1200 0 0 {name=l152 lab=VDD}
T {bit 1} 1840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MT22 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1370 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 20 1430 0 0 {name=l154 lab=itail[2]}
C {lab_pin.sym} -20 1400 0 0 {name=l155 lab=gate2}
C {lab_pin.sym} 20 1400 0 0 {name=l156 lab=VDD}
T {bit 2} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MT23 l=0.5u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1370 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 220 1430 0 0 {name=l158 lab=itail[2]}
C {lab_pin.sym} 180 1400 0 0 {name=l159 lab=gate3}
C {lab_pin.sym} 220 1400 0 0 {name=l160 lab=VDD}
T {bit 3} 240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=MT24 l=0.5u w=2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1370 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 420 1430 0 0 {name=l162 lab=itail[2]}
C {lab_pin.sym} 380 1400 0 0 {name=l163 lab=gate4}
C {lab_pin.sym} 420 1400 0 0 {name=l164 lab=VDD}
T {bit 4} 440 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1400 0 0 {name=Cw2 m=1 value=196f}
C {lab_pin.sym} 600 1370 0 0 {name=l165 lab=itail[2]}
C {lab_pin.sym} 600 1430 0 0 {name=l166 lab=VSS}
T {1.31 mm run to segment 2, 0.15 fF/um} 620 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=MT3 l=0.5u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1370 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 820 1430 0 0 {name=l168 lab=itail[3]}
C {lab_pin.sym} 780 1400 0 0 {name=l169 lab=vpt}
C {lab_pin.sym} 820 1400 0 0 {name=l170 lab=VDD}
T {always-on 5 units, 19.5 uA} 840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=MT30 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 1370 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 1020 1430 0 0 {name=l172 lab=itail[3]}
C {lab_pin.sym} 980 1400 0 0 {name=l173 lab=gate0}
C {lab_pin.sym} 1020 1400 0 0 {name=l174 lab=VDD}
T {bit 0} 1040 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MT31 l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1370 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 1220 1430 0 0 {name=l176 lab=itail[3]}
C {lab_pin.sym} 1180 1400 0 0 {name=l177 lab=gate1}
C {lab_pin.sym} 1220 1400 0 0 {name=l178 lab=VDD}
T {bit 1} 1240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1400 0 0 {name=MT32 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 1370 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 1420 1430 0 0 {name=l180 lab=itail[3]}
C {lab_pin.sym} 1380 1400 0 0 {name=l181 lab=gate2}
C {lab_pin.sym} 1420 1400 0 0 {name=l182 lab=VDD}
T {bit 2} 1440 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=MT33 l=0.5u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1370 0 0 {name=l183 lab=VDD}
C {lab_pin.sym} 1620 1430 0 0 {name=l184 lab=itail[3]}
C {lab_pin.sym} 1580 1400 0 0 {name=l185 lab=gate3}
C {lab_pin.sym} 1620 1400 0 0 {name=l186 lab=VDD}
T {bit 3} 1640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=MT34 l=0.5u w=2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 1370 0 0 {name=l187 lab=VDD}
C {lab_pin.sym} 1820 1430 0 0 {name=l188 lab=itail[3]}
C {lab_pin.sym} 1780 1400 0 0 {name=l189 lab=gate4}
C {lab_pin.sym} 1820 1400 0 0 {name=l190 lab=VDD}
T {bit 4} 1840 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1600 0 0 {name=Cw3 m=1 value=66f}
C {lab_pin.sym} 0 1570 0 0 {name=l191 lab=itail[3]}
C {lab_pin.sym} 0 1630 0 0 {name=l192 lab=VSS}
T {0.44 mm run to segment 3, 0.15 fF/um} 20 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=MT4 l=0.5u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1570 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} 220 1630 0 0 {name=l194 lab=itail[4]}
C {lab_pin.sym} 180 1600 0 0 {name=l195 lab=vpt}
C {lab_pin.sym} 220 1600 0 0 {name=l196 lab=VDD}
T {always-on 5 units, 19.5 uA} 240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=MT40 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1570 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} 420 1630 0 0 {name=l198 lab=itail[4]}
C {lab_pin.sym} 380 1600 0 0 {name=l199 lab=gate0}
C {lab_pin.sym} 420 1600 0 0 {name=l200 lab=VDD}
T {bit 0} 440 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MT41 l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 1570 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 620 1630 0 0 {name=l202 lab=itail[4]}
C {lab_pin.sym} 580 1600 0 0 {name=l203 lab=gate1}
C {lab_pin.sym} 620 1600 0 0 {name=l204 lab=VDD}
T {bit 1} 640 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MT42 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1570 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 820 1630 0 0 {name=l206 lab=itail[4]}
C {lab_pin.sym} 780 1600 0 0 {name=l207 lab=gate2}
C {lab_pin.sym} 820 1600 0 0 {name=l208 lab=VDD}
T {bit 2} 840 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1600 0 0 {name=MT43 l=0.5u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 1570 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 1020 1630 0 0 {name=l210 lab=itail[4]}
C {lab_pin.sym} 980 1600 0 0 {name=l211 lab=gate3}
C {lab_pin.sym} 1020 1600 0 0 {name=l212 lab=VDD}
T {bit 3} 1040 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=MT44 l=0.5u w=2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1570 0 0 {name=l213 lab=VDD}
C {lab_pin.sym} 1220 1630 0 0 {name=l214 lab=itail[4]}
C {lab_pin.sym} 1180 1600 0 0 {name=l215 lab=gate4}
C {lab_pin.sym} 1220 1600 0 0 {name=l216 lab=VDD}
T {bit 4} 1240 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 1600 0 0 {name=Cw4 m=1 value=66f}
C {lab_pin.sym} 1400 1570 0 0 {name=l217 lab=itail[4]}
C {lab_pin.sym} 1400 1630 0 0 {name=l218 lab=VSS}
T {0.44 mm run to segment 4, 0.15 fF/um} 1420 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=MT5 l=0.5u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1570 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} 1620 1630 0 0 {name=l220 lab=itail[5]}
C {lab_pin.sym} 1580 1600 0 0 {name=l221 lab=vpt}
C {lab_pin.sym} 1620 1600 0 0 {name=l222 lab=VDD}
T {always-on 5 units, 19.5 uA} 1640 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=MT50 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 1570 0 0 {name=l223 lab=VDD}
C {lab_pin.sym} 1820 1630 0 0 {name=l224 lab=itail[5]}
C {lab_pin.sym} 1780 1600 0 0 {name=l225 lab=gate0}
C {lab_pin.sym} 1820 1600 0 0 {name=l226 lab=VDD}
T {bit 0} 1840 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MT51 l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1770 0 0 {name=l227 lab=VDD}
C {lab_pin.sym} 20 1830 0 0 {name=l228 lab=itail[5]}
C {lab_pin.sym} -20 1800 0 0 {name=l229 lab=gate1}
C {lab_pin.sym} 20 1800 0 0 {name=l230 lab=VDD}
T {bit 1} 40 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1800 0 0 {name=MT52 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1770 0 0 {name=l231 lab=VDD}
C {lab_pin.sym} 220 1830 0 0 {name=l232 lab=itail[5]}
C {lab_pin.sym} 180 1800 0 0 {name=l233 lab=gate2}
C {lab_pin.sym} 220 1800 0 0 {name=l234 lab=VDD}
T {bit 2} 240 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=MT53 l=0.5u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1770 0 0 {name=l235 lab=VDD}
C {lab_pin.sym} 420 1830 0 0 {name=l236 lab=itail[5]}
C {lab_pin.sym} 380 1800 0 0 {name=l237 lab=gate3}
C {lab_pin.sym} 420 1800 0 0 {name=l238 lab=VDD}
T {bit 3} 440 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=MT54 l=0.5u w=2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 1770 0 0 {name=l239 lab=VDD}
C {lab_pin.sym} 620 1830 0 0 {name=l240 lab=itail[5]}
C {lab_pin.sym} 580 1800 0 0 {name=l241 lab=gate4}
C {lab_pin.sym} 620 1800 0 0 {name=l242 lab=VDD}
T {bit 4} 640 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1800 0 0 {name=Cw5 m=1 value=196f}
C {lab_pin.sym} 800 1770 0 0 {name=l243 lab=itail[5]}
C {lab_pin.sym} 800 1830 0 0 {name=l244 lab=VSS}
T {1.31 mm run to segment 5, 0.15 fF/um} 820 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1800 0 0 {name=MT6 l=0.5u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 1770 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} 1020 1830 0 0 {name=l246 lab=itail[6]}
C {lab_pin.sym} 980 1800 0 0 {name=l247 lab=vpt}
C {lab_pin.sym} 1020 1800 0 0 {name=l248 lab=VDD}
T {always-on 5 units, 19.5 uA} 1040 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MT60 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1770 0 0 {name=l249 lab=VDD}
C {lab_pin.sym} 1220 1830 0 0 {name=l250 lab=itail[6]}
C {lab_pin.sym} 1180 1800 0 0 {name=l251 lab=gate0}
C {lab_pin.sym} 1220 1800 0 0 {name=l252 lab=VDD}
T {bit 0} 1240 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1800 0 0 {name=MT61 l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 1770 0 0 {name=l253 lab=VDD}
C {lab_pin.sym} 1420 1830 0 0 {name=l254 lab=itail[6]}
C {lab_pin.sym} 1380 1800 0 0 {name=l255 lab=gate1}
C {lab_pin.sym} 1420 1800 0 0 {name=l256 lab=VDD}
T {bit 1} 1440 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=MT62 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1770 0 0 {name=l257 lab=VDD}
C {lab_pin.sym} 1620 1830 0 0 {name=l258 lab=itail[6]}
C {lab_pin.sym} 1580 1800 0 0 {name=l259 lab=gate2}
C {lab_pin.sym} 1620 1800 0 0 {name=l260 lab=VDD}
T {bit 2} 1640 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1800 0 0 {name=MT63 l=0.5u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 1770 0 0 {name=l261 lab=VDD}
C {lab_pin.sym} 1820 1830 0 0 {name=l262 lab=itail[6]}
C {lab_pin.sym} 1780 1800 0 0 {name=l263 lab=gate3}
C {lab_pin.sym} 1820 1800 0 0 {name=l264 lab=VDD}
T {bit 3} 1840 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MT64 l=0.5u w=2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1970 0 0 {name=l265 lab=VDD}
C {lab_pin.sym} 20 2030 0 0 {name=l266 lab=itail[6]}
C {lab_pin.sym} -20 2000 0 0 {name=l267 lab=gate4}
C {lab_pin.sym} 20 2000 0 0 {name=l268 lab=VDD}
T {bit 4} 40 1940 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 2000 0 0 {name=Cw6 m=1 value=328f}
C {lab_pin.sym} 200 1970 0 0 {name=l269 lab=itail[6]}
C {lab_pin.sym} 200 2030 0 0 {name=l270 lab=VSS}
T {2.19 mm run to segment 6, 0.15 fF/um} 220 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2000 0 0 {name=MT7 l=0.5u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1970 0 0 {name=l271 lab=VDD}
C {lab_pin.sym} 420 2030 0 0 {name=l272 lab=itail[7]}
C {lab_pin.sym} 380 2000 0 0 {name=l273 lab=vpt}
C {lab_pin.sym} 420 2000 0 0 {name=l274 lab=VDD}
T {always-on 5 units, 19.5 uA} 440 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2000 0 0 {name=MT70 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 1970 0 0 {name=l275 lab=VDD}
C {lab_pin.sym} 620 2030 0 0 {name=l276 lab=itail[7]}
C {lab_pin.sym} 580 2000 0 0 {name=l277 lab=gate0}
C {lab_pin.sym} 620 2000 0 0 {name=l278 lab=VDD}
T {bit 0} 640 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=MT71 l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1970 0 0 {name=l279 lab=VDD}
C {lab_pin.sym} 820 2030 0 0 {name=l280 lab=itail[7]}
C {lab_pin.sym} 780 2000 0 0 {name=l281 lab=gate1}
C {lab_pin.sym} 820 2000 0 0 {name=l282 lab=VDD}
T {bit 1} 840 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2000 0 0 {name=MT72 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 1970 0 0 {name=l283 lab=VDD}
C {lab_pin.sym} 1020 2030 0 0 {name=l284 lab=itail[7]}
C {lab_pin.sym} 980 2000 0 0 {name=l285 lab=gate2}
C {lab_pin.sym} 1020 2000 0 0 {name=l286 lab=VDD}
T {bit 2} 1040 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2000 0 0 {name=MT73 l=0.5u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1970 0 0 {name=l287 lab=VDD}
C {lab_pin.sym} 1220 2030 0 0 {name=l288 lab=itail[7]}
C {lab_pin.sym} 1180 2000 0 0 {name=l289 lab=gate3}
C {lab_pin.sym} 1220 2000 0 0 {name=l290 lab=VDD}
T {bit 3} 1240 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2000 0 0 {name=MT74 l=0.5u w=2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 1970 0 0 {name=l291 lab=VDD}
C {lab_pin.sym} 1420 2030 0 0 {name=l292 lab=itail[7]}
C {lab_pin.sym} 1380 2000 0 0 {name=l293 lab=gate4}
C {lab_pin.sym} 1420 2000 0 0 {name=l294 lab=VDD}
T {bit 4} 1440 1940 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 2000 0 0 {name=Cw7 m=1 value=459f}
C {lab_pin.sym} 1600 1970 0 0 {name=l295 lab=itail[7]}
C {lab_pin.sym} 1600 2030 0 0 {name=l296 lab=VSS}
T {3.06 mm run to segment 7, 0.15 fF/um} 1620 1940 0 0 0.2 0.2 {}
