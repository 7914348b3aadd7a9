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
C {lab_pin.sym} 480 370 0 0 {name=l5 lab=kb}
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
C {lab_pin.sym} 1000 370 0 0 {name=l13 lab=kb}
C {lab_pin.sym} 960 400 2 0 {name=l14 lab=icp[0]}
C {lab_pin.sym} 1000 430 0 0 {name=l15 lab=k0}
C {lab_pin.sym} 1000 400 0 0 {name=l16 lab=VSS}
T {code switch, one per unit} 920 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 400 0 0 {name=MU1 l=2u w=2.35u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X as=0.799p ad=0.799p ps=5.38u pd=5.38u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 370 0 0 {name=l17 lab=k1}
C {lab_pin.sym} 1220 400 2 0 {name=l18 lab=iref}
C {lab_pin.sym} 1260 430 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1260 400 0 0 {name=l20 lab=VSS}
T {2 x 2.35u, 0.2 of Icp, widened for the sink compression} 1180 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MW1 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 370 0 0 {name=l21 lab=kb}
C {lab_pin.sym} 1480 400 2 0 {name=l22 lab=icp[1]}
C {lab_pin.sym} 1520 430 0 0 {name=l23 lab=k1}
C {lab_pin.sym} 1520 400 0 0 {name=l24 lab=VSS}
T {code switch, one per unit} 1440 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 400 0 0 {name=MU2 l=2u w=2.35u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X as=0.799p ad=0.799p ps=5.38u pd=5.38u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 370 0 0 {name=l25 lab=k2}
C {lab_pin.sym} 1740 400 2 0 {name=l26 lab=iref}
C {lab_pin.sym} 1780 430 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1780 400 0 0 {name=l28 lab=VSS}
T {4 x 2.35u, 0.4 of Icp, widened for the sink compression} 1700 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 400 0 0 {name=MW2 l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 370 0 0 {name=l29 lab=kb}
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
T {sink diode, one tenth of the pump sink} 660 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 600 0 0 {name=MNEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 570 0 0 {name=l45 lab=enb}
C {lab_pin.sym} 960 600 2 0 {name=l46 lab=enable}
C {lab_pin.sym} 1000 630 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1000 600 0 0 {name=l48 lab=VSS}
T {minimum, static} 920 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 600 0 0 {name=MPEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 630 0 0 {name=l49 lab=enb}
C {lab_pin.sym} 1220 600 2 0 {name=l50 lab=enable}
C {lab_pin.sym} 1260 570 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1260 600 0 0 {name=l52 lab=VDD}
T {pull-up of the same stage} 1180 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MOFFN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 570 0 0 {name=l53 lab=nbias}
C {lab_pin.sym} 1480 600 2 0 {name=l54 lab=enb}
C {lab_pin.sym} 1520 630 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1520 600 0 0 {name=l56 lab=VSS}
T {sink gate to VSS when disabled} 1440 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 600 0 0 {name=MOFFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 630 0 0 {name=l57 lab=vbp}
C {lab_pin.sym} 1740 600 2 0 {name=l58 lab=enable}
C {lab_pin.sym} 1780 570 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1780 600 0 0 {name=l60 lab=VDD}
T {source gate to VDD when disabled} 1700 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 600 0 0 {name=MEN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 570 0 0 {name=l61 lab=pref}
C {lab_pin.sym} 2000 600 2 0 {name=l62 lab=enable}
C {lab_pin.sym} 2040 630 0 0 {name=l63 lab=kb}
C {lab_pin.sym} 2040 600 0 0 {name=l64 lab=VSS}
T {opens the coded current when disabled} 1960 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MOFFT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 830 0 0 {name=l65 lab=pref}
C {lab_pin.sym} 180 800 2 0 {name=l66 lab=enable}
C {lab_pin.sym} 220 770 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 220 800 0 0 {name=l68 lab=VDD}
T {pref to VDD when disabled, PMOS tails off} 140 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 800 0 0 {name=MOFFR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 830 0 0 {name=l69 lab=rep}
C {lab_pin.sym} 440 800 2 0 {name=l70 lab=enable}
C {lab_pin.sym} 480 770 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 480 800 0 0 {name=l72 lab=VDD}
T {rep to VDD when disabled, so the PMOS pair cannot conduct backwards from vbp} 400 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 800 0 0 {name=MPS l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=18.2p ad=15.2p ps=103.6u pd=83.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 830 0 0 {name=l73 lab=ps}
C {lab_pin.sym} 700 800 2 0 {name=l74 lab=vbp}
C {lab_pin.sym} 740 770 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 740 800 0 0 {name=l76 lab=VDD}
T {8 x 10u, 260 uA with 0.2 V across at vctrl 0.9 V} 660 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 800 0 0 {name=MSU l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=4.24p ad=3.04p ps=26.12u pd=17.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 830 0 0 {name=l77 lab=vctrl}
C {lab_pin.sym} 960 800 2 0 {name=l78 lab=upb}
C {lab_pin.sym} 1000 770 0 0 {name=l79 lab=ps}
C {lab_pin.sym} 1000 800 0 0 {name=l80 lab=VDD}
T {16u, keeps the source saturated at vctrl 0.9 V} 920 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 800 0 0 {name=MSUD l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=4.24p ad=3.04p ps=26.12u pd=17.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 830 0 0 {name=l81 lab=dummy}
C {lab_pin.sym} 1220 800 2 0 {name=l82 lab=up}
C {lab_pin.sym} 1260 770 0 0 {name=l83 lab=ps}
C {lab_pin.sym} 1260 800 0 0 {name=l84 lab=VDD}
T {equal to MSU so ps does not move} 1180 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MSD l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 770 0 0 {name=l85 lab=vctrl}
C {lab_pin.sym} 1480 800 2 0 {name=l86 lab=dn}
C {lab_pin.sym} 1520 830 0 0 {name=l87 lab=ns}
C {lab_pin.sym} 1520 800 0 0 {name=l88 lab=VSS}
T {8u, keeps the sink saturated at vctrl 0.3 V} 1440 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 800 0 0 {name=MSDD l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 770 0 0 {name=l89 lab=dummy}
C {lab_pin.sym} 1740 800 2 0 {name=l90 lab=dnb}
C {lab_pin.sym} 1780 830 0 0 {name=l91 lab=ns}
C {lab_pin.sym} 1780 800 0 0 {name=l92 lab=VSS}
T {equal to MSD so ns does not move} 1700 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 800 0 0 {name=MNS l=2u w=69.12u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=15.72p ad=13.13p ps=90.04u pd=72.16u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 770 0 0 {name=l93 lab=ns}
C {lab_pin.sym} 2000 800 2 0 {name=l94 lab=nbias}
C {lab_pin.sym} 2040 830 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2040 800 0 0 {name=l96 lab=VSS}
T {8 x 8.64u, 260 uA at code 3, trimmed in simulation} 1960 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MPR l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1030 0 0 {name=l97 lab=psr}
C {lab_pin.sym} 180 1000 2 0 {name=l98 lab=vbp}
C {lab_pin.sym} 220 970 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 220 1000 0 0 {name=l100 lab=VDD}
T {one finger of MPS, 1/8} 140 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1000 0 0 {name=MSUR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 1030 0 0 {name=l101 lab=rep}
C {lab_pin.sym} 440 1000 2 0 {name=l102 lab=VSS}
C {lab_pin.sym} 480 970 0 0 {name=l103 lab=psr}
C {lab_pin.sym} 480 1000 0 0 {name=l104 lab=VDD}
T {switch replica, on, 1/8} 400 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1000 0 0 {name=MSDR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 970 0 0 {name=l105 lab=rep}
C {lab_pin.sym} 700 1000 2 0 {name=l106 lab=VDD}
C {lab_pin.sym} 740 1030 0 0 {name=l107 lab=nsr}
C {lab_pin.sym} 740 1000 0 0 {name=l108 lab=VSS}
T {switch replica, on, 1/8} 660 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1000 0 0 {name=MNR l=2u w=8.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.938p ad=2.938p ps=17.96u pd=17.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 970 0 0 {name=l109 lab=nsr}
C {lab_pin.sym} 960 1000 2 0 {name=l110 lab=nbias}
C {lab_pin.sym} 1000 1030 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1000 1000 0 0 {name=l112 lab=VSS}
T {one finger of MNS, 1/8} 920 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1000 0 0 {name=MA1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 970 0 0 {name=l113 lab=Aa}
C {lab_pin.sym} 1220 1000 2 0 {name=l114 lab=rep}
C {lab_pin.sym} 1260 1030 0 0 {name=l115 lab=Atn}
C {lab_pin.sym} 1260 1000 0 0 {name=l116 lab=VSS}
T {replica loop sets MPS so up equals down at vctrl} 1180 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MA2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 970 0 0 {name=l117 lab=vbp}
C {lab_pin.sym} 1480 1000 2 0 {name=l118 lab=vctrl}
C {lab_pin.sym} 1520 1030 0 0 {name=l119 lab=Atn}
C {lab_pin.sym} 1520 1000 0 0 {name=l120 lab=VSS}
T {NMOS pair, works above 0.45 V} 1440 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1000 0 0 {name=MA3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 1030 0 0 {name=l121 lab=Aa}
C {lab_pin.sym} 1740 1000 2 0 {name=l122 lab=Aa}
C {lab_pin.sym} 1780 970 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 1780 1000 0 0 {name=l124 lab=VDD}
T {mirror load} 1700 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 1000 0 0 {name=MA4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 1030 0 0 {name=l125 lab=vbp}
C {lab_pin.sym} 2000 1000 2 0 {name=l126 lab=Aa}
C {lab_pin.sym} 2040 970 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 2040 1000 0 0 {name=l128 lab=VDD}
T {mirror load} 1960 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MA5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1170 0 0 {name=l129 lab=Atn}
C {lab_pin.sym} 180 1200 2 0 {name=l130 lab=nbias}
C {lab_pin.sym} 220 1230 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 220 1200 0 0 {name=l132 lab=VSS}
T {7 uA tail} 140 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1200 0 0 {name=MA6 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 1230 0 0 {name=l133 lab=Ab}
C {lab_pin.sym} 440 1200 2 0 {name=l134 lab=rep}
C {lab_pin.sym} 480 1170 0 0 {name=l135 lab=Atp}
C {lab_pin.sym} 480 1200 0 0 {name=l136 lab=Atp}
T {PMOS pair, works below 0.55 V, bulk on source} 400 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1200 0 0 {name=MA7 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 1230 0 0 {name=l137 lab=vbp}
C {lab_pin.sym} 700 1200 2 0 {name=l138 lab=vctrl}
C {lab_pin.sym} 740 1170 0 0 {name=l139 lab=Atp}
C {lab_pin.sym} 740 1200 0 0 {name=l140 lab=Atp}
T {PMOS pair} 660 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1200 0 0 {name=MA8 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 1170 0 0 {name=l141 lab=Ab}
C {lab_pin.sym} 960 1200 2 0 {name=l142 lab=Ab}
C {lab_pin.sym} 1000 1230 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1000 1200 0 0 {name=l144 lab=VSS}
T {mirror load} 920 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1200 0 0 {name=MA9 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 1170 0 0 {name=l145 lab=vbp}
C {lab_pin.sym} 1220 1200 2 0 {name=l146 lab=Ab}
C {lab_pin.sym} 1260 1230 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 1260 1200 0 0 {name=l148 lab=VSS}
T {mirror load} 1180 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MA10 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 1230 0 0 {name=l149 lab=Atp}
C {lab_pin.sym} 1480 1200 2 0 {name=l150 lab=pref}
C {lab_pin.sym} 1520 1170 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 1520 1200 0 0 {name=l152 lab=VDD}
T {7 uA tail} 1440 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1760 1200 0 0 {name=CC model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1760 1170 0 0 {name=l153 lab=vbp}
C {lab_pin.sym} 1760 1230 0 0 {name=l154 lab=cz}
T {2 pF Miller over the replica source, about 10 MHz} 1700 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 1200 0 0 {name=RZ w=1u l=11.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 1170 0 0 {name=l155 lab=cz}
C {lab_pin.sym} 2020 1230 0 0 {name=l156 lab=rep}
T {3 kohm, zero near 1/gm of the replica source} 1960 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=MB1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1370 0 0 {name=l157 lab=Ba}
C {lab_pin.sym} 180 1400 2 0 {name=l158 lab=vctrl}
C {lab_pin.sym} 220 1430 0 0 {name=l159 lab=Btn}
C {lab_pin.sym} 220 1400 0 0 {name=l160 lab=VSS}
T {unity buffer holds dummy at vctrl} 140 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1400 0 0 {name=MB2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 1370 0 0 {name=l161 lab=dummy}
C {lab_pin.sym} 440 1400 2 0 {name=l162 lab=dummy}
C {lab_pin.sym} 480 1430 0 0 {name=l163 lab=Btn}
C {lab_pin.sym} 480 1400 0 0 {name=l164 lab=VSS}
T {NMOS pair, works above 0.45 V} 400 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1400 0 0 {name=MB3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 1430 0 0 {name=l165 lab=Ba}
C {lab_pin.sym} 700 1400 2 0 {name=l166 lab=Ba}
C {lab_pin.sym} 740 1370 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 740 1400 0 0 {name=l168 lab=VDD}
T {mirror load} 660 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1400 0 0 {name=MB4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 1430 0 0 {name=l169 lab=dummy}
C {lab_pin.sym} 960 1400 2 0 {name=l170 lab=Ba}
C {lab_pin.sym} 1000 1370 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 1000 1400 0 0 {name=l172 lab=VDD}
T {mirror load} 920 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1400 0 0 {name=MB5 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 1370 0 0 {name=l173 lab=Btn}
C {lab_pin.sym} 1220 1400 2 0 {name=l174 lab=nbias}
C {lab_pin.sym} 1260 1430 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 1260 1400 0 0 {name=l176 lab=VSS}
T {14 uA tail} 1180 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1400 0 0 {name=MB6 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 1430 0 0 {name=l177 lab=Bb}
C {lab_pin.sym} 1480 1400 2 0 {name=l178 lab=vctrl}
C {lab_pin.sym} 1520 1370 0 0 {name=l179 lab=Btp}
C {lab_pin.sym} 1520 1400 0 0 {name=l180 lab=Btp}
T {PMOS pair, works below 0.55 V, bulk on source} 1440 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1400 0 0 {name=MB7 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 1430 0 0 {name=l181 lab=dummy}
C {lab_pin.sym} 1740 1400 2 0 {name=l182 lab=dummy}
C {lab_pin.sym} 1780 1370 0 0 {name=l183 lab=Btp}
C {lab_pin.sym} 1780 1400 0 0 {name=l184 lab=Btp}
T {PMOS pair} 1700 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1400 0 0 {name=MB8 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 1370 0 0 {name=l185 lab=Bb}
C {lab_pin.sym} 2000 1400 2 0 {name=l186 lab=Bb}
C {lab_pin.sym} 2040 1430 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 2040 1400 0 0 {name=l188 lab=VSS}
T {mirror load} 1960 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MB9 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1570 0 0 {name=l189 lab=dummy}
C {lab_pin.sym} 180 1600 2 0 {name=l190 lab=Bb}
C {lab_pin.sym} 220 1630 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 220 1600 0 0 {name=l192 lab=VSS}
T {mirror load} 140 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1600 0 0 {name=MB10 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 1630 0 0 {name=l193 lab=Btp}
C {lab_pin.sym} 440 1600 2 0 {name=l194 lab=pref}
C {lab_pin.sym} 480 1570 0 0 {name=l195 lab=VDD}
C {lab_pin.sym} 480 1600 0 0 {name=l196 lab=VDD}
T {14 uA tail} 400 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 1600 0 0 {name=CD model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 720 1570 0 0 {name=l197 lab=dummy}
C {lab_pin.sym} 720 1630 0 0 {name=l198 lab=VSS}
T {1 pF, holds dummy while a current is steered out} 660 1645 0 0 0.2 0.2 {}
