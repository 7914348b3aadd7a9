v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vctrl}
C {ipin.sym} 0 20 0 0 {name=p2 lab=precharge}
C {opin.sym} 0 40 0 0 {name=p3 lab=mid}
C {opin.sym} 0 60 0 0 {name=p4 lab=low}
C {opin.sym} 0 80 0 0 {name=p5 lab=high}
C {iopin.sym} 0 100 0 0 {name=p6 lab=VDD}
C {iopin.sym} 0 120 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=RL0 w=1u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 200 430 0 0 {name=l2 lab=t5}
T {10 kohm, six in series take 20 uA} 140 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 400 0 0 {name=RL1 w=1u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 370 0 0 {name=l3 lab=t5}
C {lab_pin.sym} 460 430 0 0 {name=l4 lab=t4}
T {ladder segment} 400 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 400 0 0 {name=RL2 w=1u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 370 0 0 {name=l5 lab=t4}
C {lab_pin.sym} 720 430 0 0 {name=l6 lab=t3}
T {ladder segment} 660 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 400 0 0 {name=RL3 w=1u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 370 0 0 {name=l7 lab=t3}
C {lab_pin.sym} 980 430 0 0 {name=l8 lab=t2}
T {ladder segment} 920 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 400 0 0 {name=RL4 w=1u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 370 0 0 {name=l9 lab=t2}
C {lab_pin.sym} 1240 430 0 0 {name=l10 lab=t1}
T {ladder segment} 1180 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 400 0 0 {name=RL5 w=1u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 370 0 0 {name=l11 lab=t1}
C {lab_pin.sym} 1500 430 0 0 {name=l12 lab=VSS}
T {ladder segment} 1440 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1760 400 0 0 {name=RBN w=0.5u l=76u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 370 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1760 430 0 0 {name=l14 lab=nb}
T {rhigh 225 kohm, about 4 uA into the NMOS diode} 1700 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 400 0 0 {name=MBN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 370 0 0 {name=l15 lab=nb}
C {lab_pin.sym} 2000 400 2 0 {name=l16 lab=nb}
C {lab_pin.sym} 2040 430 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 2040 400 0 0 {name=l18 lab=VSS}
T {NMOS tail reference} 1960 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 600 0 0 {name=RBP w=0.5u l=54u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 0 {name=l19 lab=pb}
C {lab_pin.sym} 200 630 0 0 {name=l20 lab=VSS}
T {rhigh 160 kohm, about 4 uA out of the PMOS diode} 140 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 600 0 0 {name=MBP l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 630 0 0 {name=l21 lab=pb}
C {lab_pin.sym} 440 600 2 0 {name=l22 lab=pb}
C {lab_pin.sym} 480 570 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 480 600 0 0 {name=l24 lab=VDD}
T {PMOS tail reference} 400 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=MM1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 570 0 0 {name=l25 lab=Ma}
C {lab_pin.sym} 700 600 2 0 {name=l26 lab=vctrl}
C {lab_pin.sym} 740 630 0 0 {name=l27 lab=Mt}
C {lab_pin.sym} 740 600 0 0 {name=l28 lab=VSS}
T {input pair, offset below 10 mV} 660 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 600 0 0 {name=MM2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 570 0 0 {name=l29 lab=Mo}
C {lab_pin.sym} 960 600 2 0 {name=l30 lab=t3}
C {lab_pin.sym} 1000 630 0 0 {name=l31 lab=Mt}
C {lab_pin.sym} 1000 600 0 0 {name=l32 lab=VSS}
T {input pair} 920 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 600 0 0 {name=MM3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 630 0 0 {name=l33 lab=Ma}
C {lab_pin.sym} 1220 600 2 0 {name=l34 lab=Ma}
C {lab_pin.sym} 1260 570 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1260 600 0 0 {name=l36 lab=VDD}
T {mirror load} 1180 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MM4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 630 0 0 {name=l37 lab=Mo}
C {lab_pin.sym} 1480 600 2 0 {name=l38 lab=Ma}
C {lab_pin.sym} 1520 570 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1520 600 0 0 {name=l40 lab=VDD}
T {mirror load} 1440 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 600 0 0 {name=MM5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 570 0 0 {name=l41 lab=Mt}
C {lab_pin.sym} 1740 600 2 0 {name=l42 lab=nb}
C {lab_pin.sym} 1780 630 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1780 600 0 0 {name=l44 lab=VSS}
T {4 uA tail} 1700 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 600 0 0 {name=MNM6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 570 0 0 {name=l45 lab=Mx}
C {lab_pin.sym} 2000 600 2 0 {name=l46 lab=Mo}
C {lab_pin.sym} 2040 630 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2040 600 0 0 {name=l48 lab=VSS}
T {trips near the balanced OTA output, long channel limits crowbar} 1960 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MPM6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 830 0 0 {name=l49 lab=Mx}
C {lab_pin.sym} 180 800 2 0 {name=l50 lab=Mo}
C {lab_pin.sym} 220 770 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 220 800 0 0 {name=l52 lab=VDD}
T {pull-up of the same stage} 140 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 800 0 0 {name=MNM7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 770 0 0 {name=l53 lab=mid}
C {lab_pin.sym} 440 800 2 0 {name=l54 lab=Mx}
C {lab_pin.sym} 480 830 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 480 800 0 0 {name=l56 lab=VSS}
T {output to the controller} 400 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 800 0 0 {name=MPM7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 830 0 0 {name=l57 lab=mid}
C {lab_pin.sym} 700 800 2 0 {name=l58 lab=Mx}
C {lab_pin.sym} 740 770 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 740 800 0 0 {name=l60 lab=VDD}
T {pull-up of the same stage} 660 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 800 0 0 {name=MH1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 770 0 0 {name=l61 lab=Ha}
C {lab_pin.sym} 960 800 2 0 {name=l62 lab=vctrl}
C {lab_pin.sym} 1000 830 0 0 {name=l63 lab=Ht}
C {lab_pin.sym} 1000 800 0 0 {name=l64 lab=VSS}
T {input pair, offset below 10 mV} 920 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 800 0 0 {name=MH2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 770 0 0 {name=l65 lab=Ho}
C {lab_pin.sym} 1220 800 2 0 {name=l66 lab=t4}
C {lab_pin.sym} 1260 830 0 0 {name=l67 lab=Ht}
C {lab_pin.sym} 1260 800 0 0 {name=l68 lab=VSS}
T {input pair} 1180 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=MH3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 830 0 0 {name=l69 lab=Ha}
C {lab_pin.sym} 1480 800 2 0 {name=l70 lab=Ha}
C {lab_pin.sym} 1520 770 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1520 800 0 0 {name=l72 lab=VDD}
T {mirror load} 1440 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 800 0 0 {name=MH4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 830 0 0 {name=l73 lab=Ho}
C {lab_pin.sym} 1740 800 2 0 {name=l74 lab=Ha}
C {lab_pin.sym} 1780 770 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 1780 800 0 0 {name=l76 lab=VDD}
T {mirror load} 1700 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 800 0 0 {name=MH5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 770 0 0 {name=l77 lab=Ht}
C {lab_pin.sym} 2000 800 2 0 {name=l78 lab=nb}
C {lab_pin.sym} 2040 830 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 2040 800 0 0 {name=l80 lab=VSS}
T {4 uA tail} 1960 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MNH6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 970 0 0 {name=l81 lab=Hx}
C {lab_pin.sym} 180 1000 2 0 {name=l82 lab=Ho}
C {lab_pin.sym} 220 1030 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 220 1000 0 0 {name=l84 lab=VSS}
T {trips near the balanced OTA output, long channel limits crowbar} 140 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1000 0 0 {name=MPH6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 1030 0 0 {name=l85 lab=Hx}
C {lab_pin.sym} 440 1000 2 0 {name=l86 lab=Ho}
C {lab_pin.sym} 480 970 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 480 1000 0 0 {name=l88 lab=VDD}
T {pull-up of the same stage} 400 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1000 0 0 {name=MNH7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 970 0 0 {name=l89 lab=high}
C {lab_pin.sym} 700 1000 2 0 {name=l90 lab=Hx}
C {lab_pin.sym} 740 1030 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 740 1000 0 0 {name=l92 lab=VSS}
T {output to the controller} 660 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1000 0 0 {name=MPH7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 1030 0 0 {name=l93 lab=high}
C {lab_pin.sym} 960 1000 2 0 {name=l94 lab=Hx}
C {lab_pin.sym} 1000 970 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 1000 1000 0 0 {name=l96 lab=VDD}
T {pull-up of the same stage} 920 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1000 0 0 {name=ML1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 1030 0 0 {name=l97 lab=La}
C {lab_pin.sym} 1220 1000 2 0 {name=l98 lab=t2}
C {lab_pin.sym} 1260 970 0 0 {name=l99 lab=Lt}
C {lab_pin.sym} 1260 1000 0 0 {name=l100 lab=Lt}
T {PMOS pair for the 0.4 V input level} 1180 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=ML2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 1030 0 0 {name=l101 lab=Lo}
C {lab_pin.sym} 1480 1000 2 0 {name=l102 lab=vctrl}
C {lab_pin.sym} 1520 970 0 0 {name=l103 lab=Lt}
C {lab_pin.sym} 1520 1000 0 0 {name=l104 lab=Lt}
T {input pair, bulk on source} 1440 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1000 0 0 {name=ML3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 970 0 0 {name=l105 lab=La}
C {lab_pin.sym} 1740 1000 2 0 {name=l106 lab=La}
C {lab_pin.sym} 1780 1030 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1780 1000 0 0 {name=l108 lab=VSS}
T {mirror load} 1700 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1000 0 0 {name=ML4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 970 0 0 {name=l109 lab=Lo}
C {lab_pin.sym} 2000 1000 2 0 {name=l110 lab=La}
C {lab_pin.sym} 2040 1030 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2040 1000 0 0 {name=l112 lab=VSS}
T {mirror load} 1960 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=ML5 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1230 0 0 {name=l113 lab=Lt}
C {lab_pin.sym} 180 1200 2 0 {name=l114 lab=pb}
C {lab_pin.sym} 220 1170 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 220 1200 0 0 {name=l116 lab=VDD}
T {4 uA tail} 140 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1200 0 0 {name=MNL6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 1170 0 0 {name=l117 lab=Lx}
C {lab_pin.sym} 440 1200 2 0 {name=l118 lab=Lo}
C {lab_pin.sym} 480 1230 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 480 1200 0 0 {name=l120 lab=VSS}
T {trips near the balanced OTA output, long channel limits crowbar} 400 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1200 0 0 {name=MPL6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 1230 0 0 {name=l121 lab=Lx}
C {lab_pin.sym} 700 1200 2 0 {name=l122 lab=Lo}
C {lab_pin.sym} 740 1170 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 740 1200 0 0 {name=l124 lab=VDD}
T {pull-up of the same stage} 660 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1200 0 0 {name=MNL7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 1170 0 0 {name=l125 lab=low}
C {lab_pin.sym} 960 1200 2 0 {name=l126 lab=Lx}
C {lab_pin.sym} 1000 1230 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1000 1200 0 0 {name=l128 lab=VSS}
T {output to the controller} 920 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1200 0 0 {name=MPL7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 1230 0 0 {name=l129 lab=low}
C {lab_pin.sym} 1220 1200 2 0 {name=l130 lab=Lx}
C {lab_pin.sym} 1260 1170 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 1260 1200 0 0 {name=l132 lab=VDD}
T {pull-up of the same stage} 1180 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MNPB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 1170 0 0 {name=l133 lab=prechargeb}
C {lab_pin.sym} 1480 1200 2 0 {name=l134 lab=precharge}
C {lab_pin.sym} 1520 1230 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1520 1200 0 0 {name=l136 lab=VSS}
T {complement for the pass gate} 1440 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1200 0 0 {name=MPPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 1230 0 0 {name=l137 lab=prechargeb}
C {lab_pin.sym} 1740 1200 2 0 {name=l138 lab=precharge}
C {lab_pin.sym} 1780 1170 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 1780 1200 0 0 {name=l140 lab=VDD}
T {pull-up of the same stage} 1700 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1200 0 0 {name=MPN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 1170 0 0 {name=l141 lab=vctrl}
C {lab_pin.sym} 2000 1200 2 0 {name=l142 lab=precharge}
C {lab_pin.sym} 2040 1230 0 0 {name=l143 lab=t3}
C {lab_pin.sym} 2040 1200 0 0 {name=l144 lab=VSS}
T {pass gate, 15 kohm tap dominates} 1960 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MPP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1430 0 0 {name=l145 lab=vctrl}
C {lab_pin.sym} 180 1400 2 0 {name=l146 lab=prechargeb}
C {lab_pin.sym} 220 1370 0 0 {name=l147 lab=t3}
C {lab_pin.sym} 220 1400 0 0 {name=l148 lab=VDD}
T {pass gate} 140 1445 0 0 0.2 0.2 {}
