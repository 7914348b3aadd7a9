v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=up}
C {ipin.sym} 0 20 0 0 {name=p2 lab=upb}
C {ipin.sym} 0 40 0 0 {name=p3 lab=dn}
C {ipin.sym} 0 60 0 0 {name=p4 lab=dnb}
C {iopin.sym} 0 80 0 0 {name=p5 lab=vctrl}
C {ipin.sym} 0 100 0 0 {name=p6 lab=icp[2:0]}
C {ipin.sym} 0 120 0 0 {name=p7 lab=iref}
C {ipin.sym} 0 140 0 0 {name=p8 lab=enable}
C {iopin.sym} 0 160 0 0 {name=p9 lab=VDD}
C {iopin.sym} 0 180 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MREF l=2u w=2u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 370 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 180 400 2 0 {name=l2 lab=iref}
C {lab_pin.sym} 220 430 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l4 lab=VSS}
T {ten 2u/2u units take iref, 2.6 uA each} 140 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 400 0 0 {name=MK l=2u w=1.95u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X as=0.663p ad=0.663p ps=4.58u pd=4.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 370 0 0 {name=l5 lab=pref}
C {lab_pin.sym} 440 400 2 0 {name=l6 lab=iref}
C {lab_pin.sym} 480 430 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 480 400 0 0 {name=l8 lab=VSS}
T {seven 1.95u units, 0.7 of Icp always on} 400 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=MU0 l=2u w=2.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.799p ad=0.799p ps=5.38u pd=5.38u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 370 0 0 {name=l9 lab=k0}
C {lab_pin.sym} 700 400 2 0 {name=l10 lab=iref}
C {lab_pin.sym} 740 430 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 740 400 0 0 {name=l12 lab=VSS}
T {1 x 2.35u, 0.1 of Icp, widened for the sink compression} 660 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 400 0 0 {name=MW0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 370 0 0 {name=l13 lab=pref}
C {lab_pin.sym} 960 400 2 0 {name=l14 lab=icp[0]}
C {lab_pin.sym} 1000 430 0 0 {name=l15 lab=k0}
C {lab_pin.sym} 1000 400 0 0 {name=l16 lab=VSS}
T {code switch, one per unit} 920 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 400 0 0 {name=MU1 l=2u w=2.35u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X as=0.799p ad=0.799p ps=5.38u pd=5.38u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 370 0 0 {name=l17 lab=k1}
C {lab_pin.sym} 1220 400 2 0 {name=l18 lab=iref}
C {lab_pin.sym} 1260 430 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1260 400 0 0 {name=l20 lab=VSS}
T {2 x 2.35u, 0.2 of Icp} 1180 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MW1 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 370 0 0 {name=l21 lab=pref}
C {lab_pin.sym} 1480 400 2 0 {name=l22 lab=icp[1]}
C {lab_pin.sym} 1520 430 0 0 {name=l23 lab=k1}
C {lab_pin.sym} 1520 400 0 0 {name=l24 lab=VSS}
T {code switch, one per unit} 1440 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 400 0 0 {name=MU2 l=2u w=2.35u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X as=0.799p ad=0.799p ps=5.38u pd=5.38u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 370 0 0 {name=l25 lab=k2}
C {lab_pin.sym} 1740 400 2 0 {name=l26 lab=iref}
C {lab_pin.sym} 1780 430 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1780 400 0 0 {name=l28 lab=VSS}
T {4 x 2.35u, 0.4 of Icp} 1700 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 400 0 0 {name=MW2 l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 370 0 0 {name=l29 lab=pref}
C {lab_pin.sym} 2000 400 2 0 {name=l30 lab=icp[2]}
C {lab_pin.sym} 2040 430 0 0 {name=l31 lab=k2}
C {lab_pin.sym} 2040 400 0 0 {name=l32 lab=VSS}
T {code switch, one per unit} 1960 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MP1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 630 0 0 {name=l33 lab=pref}
C {lab_pin.sym} 180 600 2 0 {name=l34 lab=pref}
C {lab_pin.sym} 220 570 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 220 600 0 0 {name=l36 lab=VDD}
T {coded reference diode, 0.6 V at code 3} 140 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 600 0 0 {name=MP2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 630 0 0 {name=l37 lab=nbias}
C {lab_pin.sym} 440 600 2 0 {name=l38 lab=pref}
C {lab_pin.sym} 480 570 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 480 600 0 0 {name=l40 lab=VDD}
T {copies the coded current to the sink diode} 400 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=MN2 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 570 0 0 {name=l41 lab=nbias}
C {lab_pin.sym} 700 600 2 0 {name=l42 lab=nbias}
C {lab_pin.sym} 740 630 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 740 600 0 0 {name=l44 lab=VSS}
T {sink diode} 660 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 600 0 0 {name=MPS l=0.5u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X as=30.6p ad=27.2p ps=186.1u pd=165.4u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 630 0 0 {name=l45 lab=ps}
C {lab_pin.sym} 960 600 2 0 {name=l46 lab=vbp}
C {lab_pin.sym} 1000 570 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1000 600 0 0 {name=l48 lab=VDD}
T {16 x 10u, stays saturated with the ps kicks at vctrl 0.8 V and 1.14 V} 920 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 600 0 0 {name=MSU l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=1.36p ps=17.36u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 630 0 0 {name=l49 lab=vctrl}
C {lab_pin.sym} 1220 600 2 0 {name=l50 lab=gsu}
C {lab_pin.sym} 1260 570 0 0 {name=l51 lab=ps}
C {lab_pin.sym} 1260 600 0 0 {name=l52 lab=VDD}
T {8u, small channel charge, keeps the source saturated at vctrl 0.9 V} 1180 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MSUD l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=1.36p ps=17.36u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 630 0 0 {name=l53 lab=dummy}
C {lab_pin.sym} 1480 600 2 0 {name=l54 lab=gsud}
C {lab_pin.sym} 1520 570 0 0 {name=l55 lab=ps}
C {lab_pin.sym} 1520 600 0 0 {name=l56 lab=VDD}
T {equal to MSU so ps does not move} 1440 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 600 0 0 {name=MSD l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=1.36p ps=17.36u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 570 0 0 {name=l57 lab=vctrl}
C {lab_pin.sym} 1740 600 2 0 {name=l58 lab=gsd}
C {lab_pin.sym} 1780 630 0 0 {name=l59 lab=ns}
C {lab_pin.sym} 1780 600 0 0 {name=l60 lab=VSS}
T {8u, same gate load and channel charge as the PMOS switches} 1700 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 600 0 0 {name=MSDD l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=1.36p ps=17.36u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 570 0 0 {name=l61 lab=dummy}
C {lab_pin.sym} 2000 600 2 0 {name=l62 lab=gsdd}
C {lab_pin.sym} 2040 630 0 0 {name=l63 lab=ns}
C {lab_pin.sym} 2040 600 0 0 {name=l64 lab=VSS}
T {equal to MSD so ns does not move} 1960 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MNS l=2u w=69.12u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=14.69p ad=11.75p ps=89.8u pd=71.84u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 770 0 0 {name=l65 lab=ns}
C {lab_pin.sym} 180 800 2 0 {name=l66 lab=nbias}
C {lab_pin.sym} 220 830 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 220 800 0 0 {name=l68 lab=VSS}
T {8 x 8.64u, 260 uA at code 3} 140 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 800 0 0 {name=MENN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 770 0 0 {name=l69 lab=enb}
C {lab_pin.sym} 440 800 2 0 {name=l70 lab=enable}
C {lab_pin.sym} 480 830 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 480 800 0 0 {name=l72 lab=VSS}
T {static, minimum} 400 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 800 0 0 {name=MENP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 830 0 0 {name=l73 lab=enb}
C {lab_pin.sym} 700 800 2 0 {name=l74 lab=enable}
C {lab_pin.sym} 740 770 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 740 800 0 0 {name=l76 lab=VDD}
T {pull-up of the same stage} 660 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 800 0 0 {name=MUP1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 830 0 0 {name=l77 lab=gsu}
C {lab_pin.sym} 960 800 2 0 {name=l78 lab=up}
C {lab_pin.sym} 1000 770 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1000 800 0 0 {name=l80 lab=VDD}
T {NAND, 8u pull-up like the NOR stacks} 920 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 800 0 0 {name=MUP2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 830 0 0 {name=l81 lab=gsu}
C {lab_pin.sym} 1220 800 2 0 {name=l82 lab=enable}
C {lab_pin.sym} 1260 770 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 1260 800 0 0 {name=l84 lab=VDD}
T {holds MSU off while disabled} 1180 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MUN1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 770 0 0 {name=l85 lab=gsu}
C {lab_pin.sym} 1480 800 2 0 {name=l86 lab=up}
C {lab_pin.sym} 1520 830 0 0 {name=l87 lab=xu}
C {lab_pin.sym} 1520 800 0 0 {name=l88 lab=VSS}
T {stack of two 8u pulls down like the NOR's 4u} 1440 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 800 0 0 {name=MUN2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 770 0 0 {name=l89 lab=xu}
C {lab_pin.sym} 1740 800 2 0 {name=l90 lab=enable}
C {lab_pin.sym} 1780 830 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1780 800 0 0 {name=l92 lab=VSS}
T {enable at the rail end of the stack} 1700 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 800 0 0 {name=MUDP2 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 830 0 0 {name=l93 lab=yud}
C {lab_pin.sym} 2000 800 2 0 {name=l94 lab=enb}
C {lab_pin.sym} 2040 770 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 2040 800 0 0 {name=l96 lab=VDD}
T {NOR, stack of two 16u pulls up like the NAND's 8u} 1960 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MUDP1 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1030 0 0 {name=l97 lab=gsud}
C {lab_pin.sym} 180 1000 2 0 {name=l98 lab=upb}
C {lab_pin.sym} 220 970 0 0 {name=l99 lab=yud}
C {lab_pin.sym} 220 1000 0 0 {name=l100 lab=VDD}
T {switching input next to the output} 140 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1000 0 0 {name=MUDN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 970 0 0 {name=l101 lab=gsud}
C {lab_pin.sym} 440 1000 2 0 {name=l102 lab=upb}
C {lab_pin.sym} 480 1030 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 480 1000 0 0 {name=l104 lab=VSS}
T {4u pull-down like the NAND stacks} 400 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1000 0 0 {name=MUDN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 970 0 0 {name=l105 lab=gsud}
C {lab_pin.sym} 700 1000 2 0 {name=l106 lab=enb}
C {lab_pin.sym} 740 1030 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 740 1000 0 0 {name=l108 lab=VSS}
T {holds MSUD on while disabled} 660 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1000 0 0 {name=MDP2 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 1030 0 0 {name=l109 lab=yd}
C {lab_pin.sym} 960 1000 2 0 {name=l110 lab=enb}
C {lab_pin.sym} 1000 970 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 1000 1000 0 0 {name=l112 lab=VDD}
T {NOR, same as the dummy up driver} 920 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1000 0 0 {name=MDP1 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 1030 0 0 {name=l113 lab=gsd}
C {lab_pin.sym} 1220 1000 2 0 {name=l114 lab=dnb}
C {lab_pin.sym} 1260 970 0 0 {name=l115 lab=yd}
C {lab_pin.sym} 1260 1000 0 0 {name=l116 lab=VDD}
T {switching input next to the output} 1180 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MDN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 970 0 0 {name=l117 lab=gsd}
C {lab_pin.sym} 1480 1000 2 0 {name=l118 lab=dnb}
C {lab_pin.sym} 1520 1030 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1520 1000 0 0 {name=l120 lab=VSS}
T {4u pull-down} 1440 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1000 0 0 {name=MDN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 970 0 0 {name=l121 lab=gsd}
C {lab_pin.sym} 1740 1000 2 0 {name=l122 lab=enb}
C {lab_pin.sym} 1780 1030 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1780 1000 0 0 {name=l124 lab=VSS}
T {holds MSD off while disabled} 1700 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 1000 0 0 {name=MDDP1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 1030 0 0 {name=l125 lab=gsdd}
C {lab_pin.sym} 2000 1000 2 0 {name=l126 lab=dn}
C {lab_pin.sym} 2040 970 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 2040 1000 0 0 {name=l128 lab=VDD}
T {NAND, same as the up driver} 1960 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MDDP2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1230 0 0 {name=l129 lab=gsdd}
C {lab_pin.sym} 180 1200 2 0 {name=l130 lab=enable}
C {lab_pin.sym} 220 1170 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 220 1200 0 0 {name=l132 lab=VDD}
T {holds MSDD on while disabled} 140 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1200 0 0 {name=MDDN1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 1170 0 0 {name=l133 lab=gsdd}
C {lab_pin.sym} 440 1200 2 0 {name=l134 lab=dn}
C {lab_pin.sym} 480 1230 0 0 {name=l135 lab=xdd}
C {lab_pin.sym} 480 1200 0 0 {name=l136 lab=VSS}
T {stack of two 8u} 400 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1200 0 0 {name=MDDN2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 1170 0 0 {name=l137 lab=xdd}
C {lab_pin.sym} 700 1200 2 0 {name=l138 lab=enable}
C {lab_pin.sym} 740 1230 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 740 1200 0 0 {name=l140 lab=VSS}
T {enable at the rail end of the stack} 660 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1200 0 0 {name=MPR l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8p ad=3.4p ps=41.36u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 1230 0 0 {name=l141 lab=psr}
C {lab_pin.sym} 960 1200 2 0 {name=l142 lab=vbp}
C {lab_pin.sym} 1000 1170 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 1000 1200 0 0 {name=l144 lab=VDD}
T {two fingers of MPS, 1/8} 920 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1200 0 0 {name=MSUR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 1230 0 0 {name=l145 lab=rep}
C {lab_pin.sym} 1220 1200 2 0 {name=l146 lab=VSS}
C {lab_pin.sym} 1260 1170 0 0 {name=l147 lab=psr}
C {lab_pin.sym} 1260 1200 0 0 {name=l148 lab=VDD}
T {switch replica, on, 1/8} 1180 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MSDR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 1170 0 0 {name=l149 lab=rep}
C {lab_pin.sym} 1480 1200 2 0 {name=l150 lab=VDD}
C {lab_pin.sym} 1520 1230 0 0 {name=l151 lab=nsr}
C {lab_pin.sym} 1520 1200 0 0 {name=l152 lab=VSS}
T {switch replica, on, 1/8} 1440 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1200 0 0 {name=MNR l=2u w=8.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.938p ad=2.938p ps=17.96u pd=17.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 1170 0 0 {name=l153 lab=nsr}
C {lab_pin.sym} 1740 1200 2 0 {name=l154 lab=nbias}
C {lab_pin.sym} 1780 1230 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 1780 1200 0 0 {name=l156 lab=VSS}
T {one finger of MNS, 1/8} 1700 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1200 0 0 {name=MA1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 1170 0 0 {name=l157 lab=Aa}
C {lab_pin.sym} 2000 1200 2 0 {name=l158 lab=rep}
C {lab_pin.sym} 2040 1230 0 0 {name=l159 lab=Atn}
C {lab_pin.sym} 2040 1200 0 0 {name=l160 lab=VSS}
T {replica loop sets MPS so up equals down at vctrl} 1960 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=MA2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1370 0 0 {name=l161 lab=vbp}
C {lab_pin.sym} 180 1400 2 0 {name=l162 lab=vctrl}
C {lab_pin.sym} 220 1430 0 0 {name=l163 lab=Atn}
C {lab_pin.sym} 220 1400 0 0 {name=l164 lab=VSS}
T {NMOS pair, works above 0.45 V} 140 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1400 0 0 {name=MA3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 1430 0 0 {name=l165 lab=Aa}
C {lab_pin.sym} 440 1400 2 0 {name=l166 lab=Aa}
C {lab_pin.sym} 480 1370 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 480 1400 0 0 {name=l168 lab=VDD}
T {mirror load} 400 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1400 0 0 {name=MA4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 1430 0 0 {name=l169 lab=vbp}
C {lab_pin.sym} 700 1400 2 0 {name=l170 lab=Aa}
C {lab_pin.sym} 740 1370 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 740 1400 0 0 {name=l172 lab=VDD}
T {mirror load} 660 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1400 0 0 {name=MA5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 1370 0 0 {name=l173 lab=Atn}
C {lab_pin.sym} 960 1400 2 0 {name=l174 lab=nbias}
C {lab_pin.sym} 1000 1430 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 1000 1400 0 0 {name=l176 lab=VSS}
T {7 uA tail} 920 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1400 0 0 {name=MA6 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=1.36p ps=17.36u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 1430 0 0 {name=l177 lab=Ab}
C {lab_pin.sym} 1220 1400 2 0 {name=l178 lab=rep}
C {lab_pin.sym} 1260 1370 0 0 {name=l179 lab=Atp}
C {lab_pin.sym} 1260 1400 0 0 {name=l180 lab=Atp}
T {PMOS pair, works below 0.55 V, bulk on source} 1180 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1400 0 0 {name=MA7 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=1.36p ps=17.36u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 1430 0 0 {name=l181 lab=vbp}
C {lab_pin.sym} 1480 1400 2 0 {name=l182 lab=vctrl}
C {lab_pin.sym} 1520 1370 0 0 {name=l183 lab=Atp}
C {lab_pin.sym} 1520 1400 0 0 {name=l184 lab=Atp}
T {PMOS pair} 1440 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1400 0 0 {name=MA8 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 1370 0 0 {name=l185 lab=Ab}
C {lab_pin.sym} 1740 1400 2 0 {name=l186 lab=Ab}
C {lab_pin.sym} 1780 1430 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 1780 1400 0 0 {name=l188 lab=VSS}
T {mirror load} 1700 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1400 0 0 {name=MA9 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 1370 0 0 {name=l189 lab=vbp}
C {lab_pin.sym} 2000 1400 2 0 {name=l190 lab=Ab}
C {lab_pin.sym} 2040 1430 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 2040 1400 0 0 {name=l192 lab=VSS}
T {mirror load} 1960 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=MA10 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1630 0 0 {name=l193 lab=Atp}
C {lab_pin.sym} 180 1600 2 0 {name=l194 lab=pref}
C {lab_pin.sym} 220 1570 0 0 {name=l195 lab=VDD}
C {lab_pin.sym} 220 1600 0 0 {name=l196 lab=VDD}
T {7 uA tail} 140 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 1600 0 0 {name=CC model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 460 1570 0 0 {name=l197 lab=vbp}
C {lab_pin.sym} 460 1630 0 0 {name=l198 lab=cz}
T {2 pF Miller over the replica source, about 10 MHz} 400 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1600 0 0 {name=RZ w=1u l=11.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1570 0 0 {name=l199 lab=cz}
C {lab_pin.sym} 720 1630 0 0 {name=l200 lab=rep}
T {3 kohm, zero near 1/gm of the replica source} 660 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1600 0 0 {name=MBT l=2u w=2u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 1570 0 0 {name=l201 lab=tn}
C {lab_pin.sym} 960 1600 2 0 {name=l202 lab=iref}
C {lab_pin.sym} 1000 1630 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 1000 1600 0 0 {name=l204 lab=VSS}
T {80 uA tail from iref, the same buffer at every code} 920 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1600 0 0 {name=MBP l=2u w=2u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 1570 0 0 {name=l205 lab=pb}
C {lab_pin.sym} 1220 1600 2 0 {name=l206 lab=iref}
C {lab_pin.sym} 1260 1630 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 1260 1600 0 0 {name=l208 lab=VSS}
T {80 uA into the PMOS bias diode} 1180 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=MPB l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=2.72p ps=33.36u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 1630 0 0 {name=l209 lab=pb}
C {lab_pin.sym} 1480 1600 2 0 {name=l210 lab=pb}
C {lab_pin.sym} 1520 1570 0 0 {name=l211 lab=VDD}
C {lab_pin.sym} 1520 1600 0 0 {name=l212 lab=VDD}
T {PMOS bias diode} 1440 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1600 0 0 {name=MPT l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=2.72p ps=33.36u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 1630 0 0 {name=l213 lab=tp}
C {lab_pin.sym} 1740 1600 2 0 {name=l214 lab=pb}
C {lab_pin.sym} 1780 1570 0 0 {name=l215 lab=VDD}
C {lab_pin.sym} 1780 1600 0 0 {name=l216 lab=VDD}
T {80 uA tail} 1700 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1600 0 0 {name=MBN1 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=8.16p ad=5.44p ps=50.04u pd=33.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 1570 0 0 {name=l217 lab=bx}
C {lab_pin.sym} 2000 1600 2 0 {name=l218 lab=vctrl}
C {lab_pin.sym} 2040 1630 0 0 {name=l219 lab=tn}
C {lab_pin.sym} 2040 1600 0 0 {name=l220 lab=VSS}
T {NMOS pair, 40 uA each, wide for a low Vgs at vctrl 0.8 V} 1960 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MBN2 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=8.16p ad=5.44p ps=50.04u pd=33.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1770 0 0 {name=l221 lab=by}
C {lab_pin.sym} 180 1800 2 0 {name=l222 lab=dummy}
C {lab_pin.sym} 220 1830 0 0 {name=l223 lab=tn}
C {lab_pin.sym} 220 1800 0 0 {name=l224 lab=VSS}
T {NMOS pair} 140 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1800 0 0 {name=MBP1 l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=8.16p ad=5.44p ps=50.04u pd=33.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 1830 0 0 {name=l225 lab=bxp}
C {lab_pin.sym} 440 1800 2 0 {name=l226 lab=vctrl}
C {lab_pin.sym} 480 1770 0 0 {name=l227 lab=tp}
C {lab_pin.sym} 480 1800 0 0 {name=l228 lab=tp}
T {PMOS pair, covers vctrl below 0.5 V} 400 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1800 0 0 {name=MBP2 l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=8.16p ad=5.44p ps=50.04u pd=33.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 1830 0 0 {name=l229 lab=byp}
C {lab_pin.sym} 700 1800 2 0 {name=l230 lab=dummy}
C {lab_pin.sym} 740 1770 0 0 {name=l231 lab=tp}
C {lab_pin.sym} 740 1800 0 0 {name=l232 lab=tp}
T {PMOS pair} 660 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1800 0 0 {name=MLX l=0.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=4.08p ad=4.08p ps=24.68u pd=24.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 1830 0 0 {name=l233 lab=bx}
C {lab_pin.sym} 960 1800 2 0 {name=l234 lab=bx}
C {lab_pin.sym} 1000 1770 0 0 {name=l235 lab=VDD}
C {lab_pin.sym} 1000 1800 0 0 {name=l236 lab=VDD}
T {load diode, unit of the output copies} 920 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1800 0 0 {name=MLY l=0.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=4.08p ad=4.08p ps=24.68u pd=24.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 1830 0 0 {name=l237 lab=by}
C {lab_pin.sym} 1220 1800 2 0 {name=l238 lab=by}
C {lab_pin.sym} 1260 1770 0 0 {name=l239 lab=VDD}
C {lab_pin.sym} 1260 1800 0 0 {name=l240 lab=VDD}
T {load diode} 1180 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1800 0 0 {name=MLXP l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 1770 0 0 {name=l241 lab=bxp}
C {lab_pin.sym} 1480 1800 2 0 {name=l242 lab=bxp}
C {lab_pin.sym} 1520 1830 0 0 {name=l243 lab=VSS}
C {lab_pin.sym} 1520 1800 0 0 {name=l244 lab=VSS}
T {load diode, unit of the output copies} 1440 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1800 0 0 {name=MLYP l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 1770 0 0 {name=l245 lab=byp}
C {lab_pin.sym} 1740 1800 2 0 {name=l246 lab=byp}
C {lab_pin.sym} 1780 1830 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 1780 1800 0 0 {name=l248 lab=VSS}
T {load diode} 1700 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 1800 0 0 {name=MOX l=0.5u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X as=23.8p ad=20.4p ps=144.8u pd=124.1u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 1830 0 0 {name=l249 lab=dummy}
C {lab_pin.sym} 2000 1800 2 0 {name=l250 lab=bx}
C {lab_pin.sym} 2040 1770 0 0 {name=l251 lab=VDD}
C {lab_pin.sym} 2040 1800 0 0 {name=l252 lab=VDD}
T {ten times MLX into the dummy node, wide for 0.3 V of headroom at vctrl 0.8 V} 1960 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2000 0 0 {name=MOY l=0.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=4.08p ad=4.08p ps=24.68u pd=24.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 2030 0 0 {name=l253 lab=fy}
C {lab_pin.sym} 180 2000 2 0 {name=l254 lab=by}
C {lab_pin.sym} 220 1970 0 0 {name=l255 lab=VDD}
C {lab_pin.sym} 220 2000 0 0 {name=l256 lab=VDD}
T {copy of MLY, turned round by MFY} 140 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 2000 0 0 {name=MFY l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 1970 0 0 {name=l257 lab=fy}
C {lab_pin.sym} 440 2000 2 0 {name=l258 lab=fy}
C {lab_pin.sym} 480 2030 0 0 {name=l259 lab=VSS}
C {lab_pin.sym} 480 2000 0 0 {name=l260 lab=VSS}
T {turning diode; the fast stage is at 0.5u so these nodes settle in well under a nanosecond} 400 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2000 0 0 {name=MOFY l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4p ad=1.7p ps=21.36u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 1970 0 0 {name=l261 lab=dummy}
C {lab_pin.sym} 700 2000 2 0 {name=l262 lab=fy}
C {lab_pin.sym} 740 2030 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 740 2000 0 0 {name=l264 lab=VSS}
T {ten times MLY out of the dummy node} 660 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 2000 0 0 {name=MOXP l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4p ad=1.7p ps=21.36u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 1970 0 0 {name=l265 lab=dummy}
C {lab_pin.sym} 960 2000 2 0 {name=l266 lab=bxp}
C {lab_pin.sym} 1000 2030 0 0 {name=l267 lab=VSS}
C {lab_pin.sym} 1000 2000 0 0 {name=l268 lab=VSS}
T {ten times MLXP out of the dummy node} 920 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2000 0 0 {name=MOYP l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 1970 0 0 {name=l269 lab=fyp}
C {lab_pin.sym} 1220 2000 2 0 {name=l270 lab=byp}
C {lab_pin.sym} 1260 2030 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 1260 2000 0 0 {name=l272 lab=VSS}
T {copy of MLYP, turned round by MFYP} 1180 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2000 0 0 {name=MFYP l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 2030 0 0 {name=l273 lab=fyp}
C {lab_pin.sym} 1480 2000 2 0 {name=l274 lab=fyp}
C {lab_pin.sym} 1520 1970 0 0 {name=l275 lab=VDD}
C {lab_pin.sym} 1520 2000 0 0 {name=l276 lab=VDD}
T {turning diode, 0.5u like every fast-stage mirror} 1440 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2000 0 0 {name=MOFYP l=0.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X as=13.6p ad=10.2p ps=82.72u pd=62.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 2030 0 0 {name=l277 lab=dummy}
C {lab_pin.sym} 1740 2000 2 0 {name=l278 lab=fyp}
C {lab_pin.sym} 1780 1970 0 0 {name=l279 lab=VDD}
C {lab_pin.sym} 1780 2000 0 0 {name=l280 lab=VDD}
T {ten times MLYP into the dummy node, wide for headroom} 1700 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 2000 0 0 {name=MVT l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 1970 0 0 {name=l281 lab=vtn}
C {lab_pin.sym} 2000 2000 2 0 {name=l282 lab=iref}
C {lab_pin.sym} 2040 2030 0 0 {name=l283 lab=VSS}
C {lab_pin.sym} 2040 2000 0 0 {name=l284 lab=VSS}
T {10 uA tail} 1960 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2200 0 0 {name=MVB l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 2170 0 0 {name=l285 lab=vpb}
C {lab_pin.sym} 180 2200 2 0 {name=l286 lab=iref}
C {lab_pin.sym} 220 2230 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} 220 2200 0 0 {name=l288 lab=VSS}
T {10 uA into the PMOS bias diode} 140 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 2200 0 0 {name=MVPB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 2230 0 0 {name=l289 lab=vpb}
C {lab_pin.sym} 440 2200 2 0 {name=l290 lab=vpb}
C {lab_pin.sym} 480 2170 0 0 {name=l291 lab=VDD}
C {lab_pin.sym} 480 2200 0 0 {name=l292 lab=VDD}
T {PMOS bias diode} 400 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2200 0 0 {name=MVPT l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 2230 0 0 {name=l293 lab=vtp}
C {lab_pin.sym} 700 2200 2 0 {name=l294 lab=vpb}
C {lab_pin.sym} 740 2170 0 0 {name=l295 lab=VDD}
C {lab_pin.sym} 740 2200 0 0 {name=l296 lab=VDD}
T {10 uA tail} 660 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 2200 0 0 {name=MVN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 2170 0 0 {name=l297 lab=vx}
C {lab_pin.sym} 960 2200 2 0 {name=l298 lab=vctrl}
C {lab_pin.sym} 1000 2230 0 0 {name=l299 lab=vtn}
C {lab_pin.sym} 1000 2200 0 0 {name=l300 lab=VSS}
T {NMOS pair, 5 uA each} 920 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2200 0 0 {name=MVN2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 2170 0 0 {name=l301 lab=vy}
C {lab_pin.sym} 1220 2200 2 0 {name=l302 lab=dummy}
C {lab_pin.sym} 1260 2230 0 0 {name=l303 lab=vtn}
C {lab_pin.sym} 1260 2200 0 0 {name=l304 lab=VSS}
T {NMOS pair} 1180 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2200 0 0 {name=MVP1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 2230 0 0 {name=l305 lab=vxp}
C {lab_pin.sym} 1480 2200 2 0 {name=l306 lab=vctrl}
C {lab_pin.sym} 1520 2170 0 0 {name=l307 lab=vtp}
C {lab_pin.sym} 1520 2200 0 0 {name=l308 lab=vtp}
T {PMOS pair, covers vctrl below 0.5 V} 1440 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2200 0 0 {name=MVP2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 2230 0 0 {name=l309 lab=vyp}
C {lab_pin.sym} 1740 2200 2 0 {name=l310 lab=dummy}
C {lab_pin.sym} 1780 2170 0 0 {name=l311 lab=vtp}
C {lab_pin.sym} 1780 2200 0 0 {name=l312 lab=vtp}
T {PMOS pair} 1700 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 2200 0 0 {name=MVLX l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 2230 0 0 {name=l313 lab=vx}
C {lab_pin.sym} 2000 2200 2 0 {name=l314 lab=vx}
C {lab_pin.sym} 2040 2170 0 0 {name=l315 lab=VDD}
C {lab_pin.sym} 2040 2200 0 0 {name=l316 lab=VDD}
T {load diode, 8u so the NMOS pair keeps its Vds at vctrl 0.8 V, slow} 1960 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2400 0 0 {name=MVLY l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 2430 0 0 {name=l317 lab=vy}
C {lab_pin.sym} 180 2400 2 0 {name=l318 lab=vy}
C {lab_pin.sym} 220 2370 0 0 {name=l319 lab=VDD}
C {lab_pin.sym} 220 2400 0 0 {name=l320 lab=VDD}
T {load diode} 140 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 2400 0 0 {name=MVLXP l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 2370 0 0 {name=l321 lab=vxp}
C {lab_pin.sym} 440 2400 2 0 {name=l322 lab=vxp}
C {lab_pin.sym} 480 2430 0 0 {name=l323 lab=VSS}
C {lab_pin.sym} 480 2400 0 0 {name=l324 lab=VSS}
T {load diode} 400 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2400 0 0 {name=MVLYP l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 2370 0 0 {name=l325 lab=vyp}
C {lab_pin.sym} 700 2400 2 0 {name=l326 lab=vyp}
C {lab_pin.sym} 740 2430 0 0 {name=l327 lab=VSS}
C {lab_pin.sym} 740 2400 0 0 {name=l328 lab=VSS}
T {load diode} 660 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 2400 0 0 {name=MVOY l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 2430 0 0 {name=l329 lab=o1}
C {lab_pin.sym} 960 2400 2 0 {name=l330 lab=vy}
C {lab_pin.sym} 1000 2370 0 0 {name=l331 lab=VDD}
C {lab_pin.sym} 1000 2400 0 0 {name=l332 lab=VDD}
T {copy of MVLY into the integrator node} 920 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 2400 0 0 {name=MVOX l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 2430 0 0 {name=l333 lab=vfx}
C {lab_pin.sym} 1220 2400 2 0 {name=l334 lab=vx}
C {lab_pin.sym} 1260 2370 0 0 {name=l335 lab=VDD}
C {lab_pin.sym} 1260 2400 0 0 {name=l336 lab=VDD}
T {copy of MVLX, turned round by MVFX} 1180 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2400 0 0 {name=MVFX l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 2370 0 0 {name=l337 lab=vfx}
C {lab_pin.sym} 1480 2400 2 0 {name=l338 lab=vfx}
C {lab_pin.sym} 1520 2430 0 0 {name=l339 lab=VSS}
C {lab_pin.sym} 1520 2400 0 0 {name=l340 lab=VSS}
T {turning diode, 4u for a low Vgs under the cascode} 1440 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2400 0 0 {name=MVOFX l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 2370 0 0 {name=l341 lab=o1n}
C {lab_pin.sym} 1740 2400 2 0 {name=l342 lab=vfx}
C {lab_pin.sym} 1780 2430 0 0 {name=l343 lab=VSS}
C {lab_pin.sym} 1780 2400 0 0 {name=l344 lab=VSS}
T {sinks the MVLX copy} 1700 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 2400 0 0 {name=MVOYP l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 2370 0 0 {name=l345 lab=o1n}
C {lab_pin.sym} 2000 2400 2 0 {name=l346 lab=vyp}
C {lab_pin.sym} 2040 2430 0 0 {name=l347 lab=VSS}
C {lab_pin.sym} 2040 2400 0 0 {name=l348 lab=VSS}
T {sinks the MVLYP copy} 1960 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2600 0 0 {name=MVOXP l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 2570 0 0 {name=l349 lab=xpn}
C {lab_pin.sym} 180 2600 2 0 {name=l350 lab=vxp}
C {lab_pin.sym} 220 2630 0 0 {name=l351 lab=VSS}
C {lab_pin.sym} 220 2600 0 0 {name=l352 lab=VSS}
T {copy of MVLXP, turned round by MVFXP} 140 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 2600 0 0 {name=MVFXP l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 2630 0 0 {name=l353 lab=vfxp}
C {lab_pin.sym} 440 2600 2 0 {name=l354 lab=vfxp}
C {lab_pin.sym} 480 2570 0 0 {name=l355 lab=VDD}
C {lab_pin.sym} 480 2600 0 0 {name=l356 lab=VDD}
T {turning diode} 400 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2600 0 0 {name=MVOFXP l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 2630 0 0 {name=l357 lab=o1}
C {lab_pin.sym} 700 2600 2 0 {name=l358 lab=vfxp}
C {lab_pin.sym} 740 2570 0 0 {name=l359 lab=VDD}
C {lab_pin.sym} 740 2600 0 0 {name=l360 lab=VDD}
T {sources the MVLXP copy} 660 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 2600 0 0 {name=MVO l=1u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X as=10.2p ad=8.5p ps=64.08u pd=53.4u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 2630 0 0 {name=l361 lab=dummy}
C {lab_pin.sym} 960 2600 2 0 {name=l362 lab=o1}
C {lab_pin.sym} 1000 2570 0 0 {name=l363 lab=VDD}
C {lab_pin.sym} 1000 2600 0 0 {name=l364 lab=VDD}
T {servo output against the fixed sink, 50u so that o1 sits at 0.43 to 0.66 V, inside the cascode's range} 920 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2600 0 0 {name=MVS l=2u w=8u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 2570 0 0 {name=l365 lab=dummy}
C {lab_pin.sym} 1220 2600 2 0 {name=l366 lab=iref}
C {lab_pin.sym} 1260 2630 0 0 {name=l367 lab=VSS}
C {lab_pin.sym} 1260 2600 0 0 {name=l368 lab=VSS}
T {104 uA class-A sink} 1180 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2600 0 0 {name=CV model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2570 0 0 {name=l369 lab=o1}
C {lab_pin.sym} 1500 2630 0 0 {name=l370 lab=cv}
T {3 pF Miller, keeps the servo far below the fast stage} 1440 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1760 2600 0 0 {name=RV w=1u l=3.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 2570 0 0 {name=l371 lab=cv}
C {lab_pin.sym} 1760 2630 0 0 {name=l372 lab=dummy}
T {1 kohm Miller zero} 1700 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2020 2600 0 0 {name=CD model=cap_cmim w=58.5u l=58.5u m=4 spiceprefix=X}
C {lab_pin.sym} 2020 2570 0 0 {name=l373 lab=dummy}
C {lab_pin.sym} 2020 2630 0 0 {name=l374 lab=VSS}
T {20 pF. An 80 ps pulse at the fast corner's 320 uA steps the node 1.3 mV, and the fast stage takes it back within about a reference cycle, so the steps barely pile up} 1960 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2800 0 0 {name=MVCO l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 2770 0 0 {name=l9002 lab=o1}
C {lab_pin.sym} 180 2800 2 0 {name=l9003 lab=vcn}
C {lab_pin.sym} 220 2830 0 0 {name=l9004 lab=o1n}
C {lab_pin.sym} 220 2800 0 0 {name=l9005 lab=VSS}
T {cascode over both o1 sinks, 10 uA} 140 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 2800 0 0 {name=MVCX l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 2770 0 0 {name=l9006 lab=vfxp}
C {lab_pin.sym} 440 2800 2 0 {name=l9007 lab=vcn}
C {lab_pin.sym} 480 2830 0 0 {name=l9008 lab=xpn}
C {lab_pin.sym} 480 2800 0 0 {name=l9009 lab=VSS}
T {cascode over the MVLXP copy, 5 uA} 400 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2800 0 0 {name=MVCB l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 2770 0 0 {name=l9010 lab=VDD}
C {lab_pin.sym} 700 2800 2 0 {name=l9011 lab=vpb}
C {lab_pin.sym} 740 2830 0 0 {name=l9012 lab=vcn}
C {lab_pin.sym} 740 2800 0 0 {name=l9013 lab=VDD}
T {5 uA into the cascode bias} 660 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 2800 0 0 {name=MVCT l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 2770 0 0 {name=l9014 lab=vcn}
C {lab_pin.sym} 960 2800 2 0 {name=l9015 lab=vcn}
C {lab_pin.sym} 1000 2830 0 0 {name=l9016 lab=vcs}
C {lab_pin.sym} 1000 2800 0 0 {name=l9017 lab=VSS}
T {cascode replica at the cascodes' current density} 920 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2800 0 0 {name=MVCD l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 2770 0 0 {name=l9018 lab=vcs}
C {lab_pin.sym} 1220 2800 2 0 {name=l9019 lab=vcs}
C {lab_pin.sym} 1260 2830 0 0 {name=l9020 lab=VSS}
C {lab_pin.sym} 1260 2800 0 0 {name=l9021 lab=VSS}
T {sink replica, so the cascodes hold every sink at its diode's Vds} 1180 2845 0 0 0.2 0.2 {}
