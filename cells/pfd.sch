v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=ref}
C {ipin.sym} 0 20 0 0 {name=p2 lab=fb}
C {opin.sym} 0 40 0 0 {name=p3 lab=up}
C {opin.sym} 0 60 0 0 {name=p4 lab=upb}
C {opin.sym} 0 80 0 0 {name=p5 lab=dn}
C {opin.sym} 0 100 0 0 {name=p6 lab=dnb}
C {iopin.sym} 0 120 0 0 {name=p7 lab=VDD}
C {iopin.sym} 0 140 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MRu l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 430 0 0 {name=l1 lab=xu}
C {lab_pin.sym} 180 400 2 0 {name=l2 lab=rst}
C {lab_pin.sym} 220 370 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 220 400 0 0 {name=l4 lab=VDD}
T {minimum, cuts the precharge path during reset} 140 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 400 0 0 {name=MCu l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 430 0 0 {name=l5 lab=nu}
C {lab_pin.sym} 440 400 2 0 {name=l6 lab=refi}
C {lab_pin.sym} 480 370 0 0 {name=l7 lab=xu}
C {lab_pin.sym} 480 400 0 0 {name=l8 lab=VDD}
T {minimum, precharges n while the clock is low} 400 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=MDu l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 370 0 0 {name=l9 lab=nu}
C {lab_pin.sym} 700 400 2 0 {name=l10 lab=rst}
C {lab_pin.sym} 740 430 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 740 400 0 0 {name=l12 lab=VSS}
T {4u, reset pulls n low unopposed and fast} 660 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 400 0 0 {name=MQu l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 430 0 0 {name=l13 lab=qbu}
C {lab_pin.sym} 960 400 2 0 {name=l14 lab=nu}
C {lab_pin.sym} 1000 370 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1000 400 0 0 {name=l16 lab=VDD}
T {8u, restores qb quickly, which sets the end of the reset pulse} 920 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 400 0 0 {name=MEu l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 370 0 0 {name=l17 lab=qbu}
C {lab_pin.sym} 1220 400 2 0 {name=l18 lab=refi}
C {lab_pin.sym} 1260 430 0 0 {name=l19 lab=yu}
C {lab_pin.sym} 1260 400 0 0 {name=l20 lab=VSS}
T {4u stack, fast edge into qb with both output stages on it} 1180 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MFu l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 370 0 0 {name=l21 lab=yu}
C {lab_pin.sym} 1480 400 2 0 {name=l22 lab=nu}
C {lab_pin.sym} 1520 430 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 400 0 0 {name=l24 lab=VSS}
T {4u stack with the clock device} 1440 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 400 0 0 {name=MN1u l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 370 0 0 {name=l25 lab=au}
C {lab_pin.sym} 1740 400 2 0 {name=l26 lab=qbu}
C {lab_pin.sym} 1780 430 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1780 400 0 0 {name=l28 lab=VSS}
T {first inverting stage} 1700 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 400 0 0 {name=MP1u l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 430 0 0 {name=l29 lab=au}
C {lab_pin.sym} 2000 400 2 0 {name=l30 lab=qbu}
C {lab_pin.sym} 2040 370 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 2040 400 0 0 {name=l32 lab=VDD}
T {pull-up of the same stage} 1960 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MN2u l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 570 0 0 {name=l33 lab=upb}
C {lab_pin.sym} 180 600 2 0 {name=l34 lab=au}
C {lab_pin.sym} 220 630 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l36 lab=VSS}
T {1.5/3u, whose softer edges keep the pump's switching charge nearly flat from vctrl 0.4 to 0.8 V} 140 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 600 0 0 {name=MP2u l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 630 0 0 {name=l37 lab=upb}
C {lab_pin.sym} 440 600 2 0 {name=l38 lab=au}
C {lab_pin.sym} 480 570 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 480 600 0 0 {name=l40 lab=VDD}
T {pull-up of the same stage} 400 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=MTNu l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 570 0 0 {name=l41 lab=bu}
C {lab_pin.sym} 700 600 2 0 {name=l42 lab=VDD}
C {lab_pin.sym} 740 630 0 0 {name=l43 lab=qbu}
C {lab_pin.sym} 740 600 0 0 {name=l44 lab=VSS}
T {pass gate in place of the first inverter, so both outputs are two stages deep} 660 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 600 0 0 {name=MTPu l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 630 0 0 {name=l45 lab=bu}
C {lab_pin.sym} 960 600 2 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1000 570 0 0 {name=l47 lab=qbu}
C {lab_pin.sym} 1000 600 0 0 {name=l48 lab=VDD}
T {PMOS half of the pass gate} 920 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 600 0 0 {name=MN3u l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 570 0 0 {name=l49 lab=up}
C {lab_pin.sym} 1220 600 2 0 {name=l50 lab=bu}
C {lab_pin.sym} 1260 630 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1260 600 0 0 {name=l52 lab=VSS}
T {1.5/3u, same as the other output} 1180 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MP3u l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 630 0 0 {name=l53 lab=up}
C {lab_pin.sym} 1480 600 2 0 {name=l54 lab=bu}
C {lab_pin.sym} 1520 570 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1520 600 0 0 {name=l56 lab=VDD}
T {pull-up of the same stage} 1440 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 600 0 0 {name=MRd l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 630 0 0 {name=l57 lab=xd}
C {lab_pin.sym} 1740 600 2 0 {name=l58 lab=rst}
C {lab_pin.sym} 1780 570 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1780 600 0 0 {name=l60 lab=VDD}
T {minimum, cuts the precharge path during reset} 1700 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 600 0 0 {name=MCd l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 630 0 0 {name=l61 lab=nd}
C {lab_pin.sym} 2000 600 2 0 {name=l62 lab=fbi}
C {lab_pin.sym} 2040 570 0 0 {name=l63 lab=xd}
C {lab_pin.sym} 2040 600 0 0 {name=l64 lab=VDD}
T {minimum, precharges n while the clock is low} 1960 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MDd l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 770 0 0 {name=l65 lab=nd}
C {lab_pin.sym} 180 800 2 0 {name=l66 lab=rst}
C {lab_pin.sym} 220 830 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 220 800 0 0 {name=l68 lab=VSS}
T {4u, reset pulls n low unopposed and fast} 140 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 800 0 0 {name=MQd l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 830 0 0 {name=l69 lab=qbd}
C {lab_pin.sym} 440 800 2 0 {name=l70 lab=nd}
C {lab_pin.sym} 480 770 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 480 800 0 0 {name=l72 lab=VDD}
T {8u, restores qb quickly, which sets the end of the reset pulse} 400 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=MEd l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 770 0 0 {name=l73 lab=qbd}
C {lab_pin.sym} 700 800 2 0 {name=l74 lab=fbi}
C {lab_pin.sym} 740 830 0 0 {name=l75 lab=yd}
C {lab_pin.sym} 740 800 0 0 {name=l76 lab=VSS}
T {4u stack, fast edge into qb with both output stages on it} 660 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 800 0 0 {name=MFd l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 770 0 0 {name=l77 lab=yd}
C {lab_pin.sym} 960 800 2 0 {name=l78 lab=nd}
C {lab_pin.sym} 1000 830 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1000 800 0 0 {name=l80 lab=VSS}
T {4u stack with the clock device} 920 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 800 0 0 {name=MN1d l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 770 0 0 {name=l81 lab=ad}
C {lab_pin.sym} 1220 800 2 0 {name=l82 lab=qbd}
C {lab_pin.sym} 1260 830 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1260 800 0 0 {name=l84 lab=VSS}
T {first inverting stage} 1180 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=MP1d l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 830 0 0 {name=l85 lab=ad}
C {lab_pin.sym} 1480 800 2 0 {name=l86 lab=qbd}
C {lab_pin.sym} 1520 770 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1520 800 0 0 {name=l88 lab=VDD}
T {pull-up of the same stage} 1440 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 800 0 0 {name=MN2d l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 770 0 0 {name=l89 lab=dnb}
C {lab_pin.sym} 1740 800 2 0 {name=l90 lab=ad}
C {lab_pin.sym} 1780 830 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1780 800 0 0 {name=l92 lab=VSS}
T {1.5/3u, whose softer edges keep the pump's switching charge nearly flat from vctrl 0.4 to 0.8 V} 1700 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 800 0 0 {name=MP2d l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 830 0 0 {name=l93 lab=dnb}
C {lab_pin.sym} 2000 800 2 0 {name=l94 lab=ad}
C {lab_pin.sym} 2040 770 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 2040 800 0 0 {name=l96 lab=VDD}
T {pull-up of the same stage} 1960 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MTNd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 970 0 0 {name=l97 lab=bd}
C {lab_pin.sym} 180 1000 2 0 {name=l98 lab=VDD}
C {lab_pin.sym} 220 1030 0 0 {name=l99 lab=qbd}
C {lab_pin.sym} 220 1000 0 0 {name=l100 lab=VSS}
T {pass gate in place of the first inverter, so both outputs are two stages deep} 140 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1000 0 0 {name=MTPd l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 1030 0 0 {name=l101 lab=bd}
C {lab_pin.sym} 440 1000 2 0 {name=l102 lab=VSS}
C {lab_pin.sym} 480 970 0 0 {name=l103 lab=qbd}
C {lab_pin.sym} 480 1000 0 0 {name=l104 lab=VDD}
T {PMOS half of the pass gate} 400 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1000 0 0 {name=MN3d l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 970 0 0 {name=l105 lab=dn}
C {lab_pin.sym} 700 1000 2 0 {name=l106 lab=bd}
C {lab_pin.sym} 740 1030 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 740 1000 0 0 {name=l108 lab=VSS}
T {1.5/3u, same as the other output} 660 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1000 0 0 {name=MP3d l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 1030 0 0 {name=l109 lab=dn}
C {lab_pin.sym} 960 1000 2 0 {name=l110 lab=bd}
C {lab_pin.sym} 1000 970 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 1000 1000 0 0 {name=l112 lab=VDD}
T {pull-up of the same stage} 920 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1000 0 0 {name=MPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 1030 0 0 {name=l113 lab=rstn}
C {lab_pin.sym} 1220 1000 2 0 {name=l114 lab=ru}
C {lab_pin.sym} 1260 970 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 1260 1000 0 0 {name=l116 lab=VDD}
T {NAND of the buffered qb copies. The reset puts no load on qbu or qbd, so its edge cannot slow the flip-flop that fires later} 1180 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=MPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 1030 0 0 {name=l117 lab=rstn}
C {lab_pin.sym} 1480 1000 2 0 {name=l118 lab=rd}
C {lab_pin.sym} 1520 970 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 1520 1000 0 0 {name=l120 lab=VDD}
T {NAND pull-up} 1440 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1000 0 0 {name=MNA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 970 0 0 {name=l121 lab=rstn}
C {lab_pin.sym} 1740 1000 2 0 {name=l122 lab=ru}
C {lab_pin.sym} 1780 1030 0 0 {name=l123 lab=gx}
C {lab_pin.sym} 1780 1000 0 0 {name=l124 lab=VSS}
T {NAND stack} 1700 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1000 0 0 {name=MNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 970 0 0 {name=l125 lab=gx}
C {lab_pin.sym} 2000 1000 2 0 {name=l126 lab=rd}
C {lab_pin.sym} 2040 1030 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 2040 1000 0 0 {name=l128 lab=VSS}
T {NAND stack} 1960 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MPref1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1230 0 0 {name=l129 lab=refx}
C {lab_pin.sym} 180 1200 2 0 {name=l130 lab=ref}
C {lab_pin.sym} 220 1170 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 220 1200 0 0 {name=l132 lab=VDD}
T {2u, matched first stage on both inputs} 140 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1200 0 0 {name=MNref1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 1170 0 0 {name=l133 lab=refx}
C {lab_pin.sym} 440 1200 2 0 {name=l134 lab=ref}
C {lab_pin.sym} 480 1230 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 480 1200 0 0 {name=l136 lab=VSS}
T {1u, light load on the input} 400 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1200 0 0 {name=MPref2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 1230 0 0 {name=l137 lab=refi}
C {lab_pin.sym} 700 1200 2 0 {name=l138 lab=refx}
C {lab_pin.sym} 740 1170 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 740 1200 0 0 {name=l140 lab=VDD}
T {4u, sharp edge into the core} 660 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1200 0 0 {name=MNref2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 1170 0 0 {name=l141 lab=refi}
C {lab_pin.sym} 960 1200 2 0 {name=l142 lab=refx}
C {lab_pin.sym} 1000 1230 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1000 1200 0 0 {name=l144 lab=VSS}
T {2u, sharp edge into the core} 920 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1200 0 0 {name=MPfb1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 1230 0 0 {name=l145 lab=fbx}
C {lab_pin.sym} 1220 1200 2 0 {name=l146 lab=fb}
C {lab_pin.sym} 1260 1170 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 1260 1200 0 0 {name=l148 lab=VDD}
T {2u, matched first stage on both inputs} 1180 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MNfb1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 1170 0 0 {name=l149 lab=fbx}
C {lab_pin.sym} 1480 1200 2 0 {name=l150 lab=fb}
C {lab_pin.sym} 1520 1230 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1520 1200 0 0 {name=l152 lab=VSS}
T {1u, light load on the input} 1440 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1200 0 0 {name=MPfb2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 1230 0 0 {name=l153 lab=fbi}
C {lab_pin.sym} 1740 1200 2 0 {name=l154 lab=fbx}
C {lab_pin.sym} 1780 1170 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 1780 1200 0 0 {name=l156 lab=VDD}
T {4u, sharp edge into the core} 1700 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1200 0 0 {name=MNfb2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 1170 0 0 {name=l157 lab=fbi}
C {lab_pin.sym} 2000 1200 2 0 {name=l158 lab=fbx}
C {lab_pin.sym} 2040 1230 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 2040 1200 0 0 {name=l160 lab=VSS}
T {2u, sharp edge into the core} 1960 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=MNfbload l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1370 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 180 1400 2 0 {name=l162 lab=fbx}
C {lab_pin.sym} 220 1430 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 220 1400 0 0 {name=l164 lab=VSS}
T {1.3u of gate on fbx holds fb's path behind ref's and so cancels the pump's switching charge. With both paths equal, fb had to come about 6 ps late at tt} 140 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MRNu l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1570 0 0 {name=l165 lab=ru}
C {lab_pin.sym} 180 1600 2 0 {name=l166 lab=qbu}
C {lab_pin.sym} 220 1630 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 220 1600 0 0 {name=l168 lab=VSS}
T {reset buffer, the only load the reset puts on qbu} 140 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1600 0 0 {name=MRPu l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 1630 0 0 {name=l169 lab=ru}
C {lab_pin.sym} 440 1600 2 0 {name=l170 lab=qbu}
C {lab_pin.sym} 480 1570 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 480 1600 0 0 {name=l172 lab=VDD}
T {pull-up of the same stage} 400 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1600 0 0 {name=MRNd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 1570 0 0 {name=l173 lab=rd}
C {lab_pin.sym} 700 1600 2 0 {name=l174 lab=qbd}
C {lab_pin.sym} 740 1630 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 740 1600 0 0 {name=l176 lab=VSS}
T {same buffer on qbd} 660 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1600 0 0 {name=MRPd l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 1630 0 0 {name=l177 lab=rd}
C {lab_pin.sym} 960 1600 2 0 {name=l178 lab=qbd}
C {lab_pin.sym} 1000 1570 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 1000 1600 0 0 {name=l180 lab=VDD}
T {pull-up of the same stage} 920 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1600 0 0 {name=MD1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 1570 0 0 {name=l181 lab=rs1}
C {lab_pin.sym} 1220 1600 2 0 {name=l182 lab=rstn}
C {lab_pin.sym} 1260 1630 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 1260 1600 0 0 {name=l184 lab=VSS}
T {three inverters after the NAND hold both outputs about 225 ps at tt, so the outputs and the pump's switch nodes settle before the pulses end} 1180 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=MD1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 1630 0 0 {name=l185 lab=rs1}
C {lab_pin.sym} 1480 1600 2 0 {name=l186 lab=rstn}
C {lab_pin.sym} 1520 1570 0 0 {name=l187 lab=VDD}
C {lab_pin.sym} 1520 1600 0 0 {name=l188 lab=VDD}
T {pull-up of the same stage} 1440 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1600 0 0 {name=MD2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 1570 0 0 {name=l189 lab=rs2}
C {lab_pin.sym} 1740 1600 2 0 {name=l190 lab=rs1}
C {lab_pin.sym} 1780 1630 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 1780 1600 0 0 {name=l192 lab=VSS}
T {reset delay} 1700 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 1600 0 0 {name=MD2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 1630 0 0 {name=l193 lab=rs2}
C {lab_pin.sym} 2000 1600 2 0 {name=l194 lab=rs1}
C {lab_pin.sym} 2040 1570 0 0 {name=l195 lab=VDD}
C {lab_pin.sym} 2040 1600 0 0 {name=l196 lab=VDD}
T {pull-up of the same stage} 1960 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MD3N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1770 0 0 {name=l197 lab=rst}
C {lab_pin.sym} 180 1800 2 0 {name=l198 lab=rs2}
C {lab_pin.sym} 220 1830 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 220 1800 0 0 {name=l200 lab=VSS}
T {drives the four reset devices} 140 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1800 0 0 {name=MD3P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 1830 0 0 {name=l201 lab=rst}
C {lab_pin.sym} 440 1800 2 0 {name=l202 lab=rs2}
C {lab_pin.sym} 480 1770 0 0 {name=l203 lab=VDD}
C {lab_pin.sym} 480 1800 0 0 {name=l204 lab=VDD}
T {pull-up of the same stage} 400 1845 0 0 0.2 0.2 {}
