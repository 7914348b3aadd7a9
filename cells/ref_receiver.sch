v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {opin.sym} 0 20 0 0 {name=p2 lab=out}
C {opin.sym} 0 40 0 0 {name=p3 lab=clk}
C {iopin.sym} 0 60 0 0 {name=p4 lab=VDD}
C {iopin.sym} 0 80 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MPin l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 370 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 180 400 2 0 {name=l2 lab=in}
C {lab_pin.sym} 220 430 0 0 {name=l3 lab=a}
C {lab_pin.sym} 220 400 0 0 {name=l4 lab=VDD}
T {2u/1u, light load on the long run from the pad} 140 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 400 0 0 {name=MNin l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 370 0 0 {name=l5 lab=a}
C {lab_pin.sym} 440 400 2 0 {name=l6 lab=in}
C {lab_pin.sym} 480 430 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 480 400 0 0 {name=l8 lab=VSS}
T {input inverter pull-down} 400 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=MPdrv l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 370 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 700 400 2 0 {name=l10 lab=a}
C {lab_pin.sym} 740 430 0 0 {name=l11 lab=c}
C {lab_pin.sym} 740 400 0 0 {name=l12 lab=VDD}
T {3u/1.5u, as the divider stage that clocks the last one} 660 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 400 0 0 {name=MNdrv l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 370 0 0 {name=l13 lab=c}
C {lab_pin.sym} 960 400 2 0 {name=l14 lab=a}
C {lab_pin.sym} 1000 430 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1000 400 0 0 {name=l16 lab=VSS}
T {pull-down of the same stage} 920 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 400 0 0 {name=MPload l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 370 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1220 400 2 0 {name=l18 lab=c}
C {lab_pin.sym} 1260 430 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1260 400 0 0 {name=l20 lab=VDD}
T {gate load of the last stage's clock PMOS (M2, M4)} 1180 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MNload l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 370 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1480 400 2 0 {name=l22 lab=c}
C {lab_pin.sym} 1520 430 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 400 0 0 {name=l24 lab=VSS}
T {gate load of its clock NMOS (M6)} 1440 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 400 0 0 {name=MPpre l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 370 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1740 400 2 0 {name=l26 lab=c}
C {lab_pin.sym} 1780 430 0 0 {name=l27 lab=sb}
C {lab_pin.sym} 1780 400 0 0 {name=l28 lab=VDD}
T {small, since the TSPC's own pull-up is off while outb falls} 1700 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 400 0 0 {name=MNeval l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 370 0 0 {name=l29 lab=sb}
C {lab_pin.sym} 2000 400 2 0 {name=l30 lab=c}
C {lab_pin.sym} 2040 430 0 0 {name=l31 lab=z}
C {lab_pin.sym} 2040 400 0 0 {name=l32 lab=VSS}
T {2u stack, as the TSPC's M8 and M9 that pull outb down} 1960 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MNon l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 570 0 0 {name=l33 lab=z}
C {lab_pin.sym} 180 600 2 0 {name=l34 lab=VDD}
C {lab_pin.sym} 220 630 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l36 lab=VSS}
T {held on, as M9 is when outb falls} 140 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 600 0 0 {name=MNout l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 570 0 0 {name=l37 lab=out}
C {lab_pin.sym} 440 600 2 0 {name=l38 lab=sb}
C {lab_pin.sym} 480 630 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 480 600 0 0 {name=l40 lab=VSS}
T {1.5u/3u, the TSPC's output stage, so ref and fb share one edge} 400 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 600 0 0 {name=MPout l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 570 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 700 600 2 0 {name=l42 lab=sb}
C {lab_pin.sym} 740 630 0 0 {name=l43 lab=out}
C {lab_pin.sym} 740 600 0 0 {name=l44 lab=VDD}
T {pull-up of the same stage} 660 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 600 0 0 {name=MNkeep l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 570 0 0 {name=l45 lab=sb}
C {lab_pin.sym} 960 600 2 0 {name=l46 lab=out}
C {lab_pin.sym} 1000 630 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1000 600 0 0 {name=l48 lab=VSS}
T {keeper as in the TSPC, for the same load on sb} 920 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 600 0 0 {name=MPkeep l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 570 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1220 600 2 0 {name=l50 lab=out}
C {lab_pin.sym} 1260 630 0 0 {name=l51 lab=sb}
C {lab_pin.sym} 1260 600 0 0 {name=l52 lab=VDD}
T {keeper} 1180 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MPdum l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 570 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1480 600 2 0 {name=l54 lab=sb}
C {lab_pin.sym} 1520 630 0 0 {name=l55 lab=dum}
C {lab_pin.sym} 1520 600 0 0 {name=l56 lab=VDD}
T {3u/1u, the TSPC input stage's gates on outb} 1440 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 600 0 0 {name=MNdum l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 570 0 0 {name=l57 lab=dum}
C {lab_pin.sym} 1740 600 2 0 {name=l58 lab=sb}
C {lab_pin.sym} 1780 630 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1780 600 0 0 {name=l60 lab=VSS}
T {same load} 1700 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 600 0 0 {name=MPbuf l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 570 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 2000 600 2 0 {name=l62 lab=in}
C {lab_pin.sym} 2040 630 0 0 {name=l63 lab=b}
C {lab_pin.sym} 2040 600 0 0 {name=l64 lab=VDD}
T {1u/0.5u, keeps the clock stages off the ref path} 1960 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MNbuf l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 770 0 0 {name=l65 lab=b}
C {lab_pin.sym} 180 800 2 0 {name=l66 lab=in}
C {lab_pin.sym} 220 830 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 220 800 0 0 {name=l68 lab=VSS}
T {pull-down of the same stage} 140 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 800 0 0 {name=MPclk l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 770 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 440 800 2 0 {name=l70 lab=b}
C {lab_pin.sym} 480 830 0 0 {name=l71 lab=clk}
C {lab_pin.sym} 480 800 0 0 {name=l72 lab=VDD}
T {2u/1u, drives the first clock stage of the controller} 400 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=MNclk l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 770 0 0 {name=l73 lab=clk}
C {lab_pin.sym} 700 800 2 0 {name=l74 lab=b}
C {lab_pin.sym} 740 830 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 740 800 0 0 {name=l76 lab=VSS}
T {pull-down of the same stage} 660 845 0 0 0.2 0.2 {}
C {devices/capa.sym} 980 800 0 0 {name=Cwc m=1 value=2f}
C {lab_pin.sym} 980 770 0 0 {name=l77 lab=c}
C {lab_pin.sym} 980 830 0 0 {name=l78 lab=VSS}
T {15 um, as between the divider stages} 920 845 0 0 0.2 0.2 {}
C {devices/capa.sym} 1240 800 0 0 {name=Cwsb m=1 value=1f}
C {lab_pin.sym} 1240 770 0 0 {name=l79 lab=sb}
C {lab_pin.sym} 1240 830 0 0 {name=l80 lab=VSS}
T {as the TSPC's own outb wiring} 1180 845 0 0 0.2 0.2 {}
