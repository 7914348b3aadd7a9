v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 220 130 0 0 {name=l2 lab=x}
C {lab_pin.sym} 180 100 0 0 {name=l3 lab=outb}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=VDD}
T {stacked PMOS pair is the slow edge, so it is three times the NMOS} 240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 100 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 940 70 0 0 {name=l5 lab=x}
C {lab_pin.sym} 940 130 0 0 {name=l6 lab=a}
C {lab_pin.sym} 900 100 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 940 100 0 0 {name=l8 lab=VDD}
T {transparent while clk is low} 960 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 100 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1660 70 0 0 {name=l9 lab=a}
C {lab_pin.sym} 1660 130 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 1620 100 0 0 {name=l11 lab=outb}
C {lab_pin.sym} 1660 100 0 0 {name=l12 lab=VSS}
T {input stage pull-down} 1680 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 100 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2380 70 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 2380 130 0 0 {name=l14 lab=bb}
C {lab_pin.sym} 2340 100 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 2380 100 0 0 {name=l16 lab=VDD}
T {precharge while clk is low} 2400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 340 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 310 0 0 {name=l17 lab=bb}
C {lab_pin.sym} 220 370 0 0 {name=l18 lab=y}
C {lab_pin.sym} 180 340 0 0 {name=l19 lab=a}
C {lab_pin.sym} 220 340 0 0 {name=l20 lab=VSS}
T {evaluate stack widened for 5 GHz at the slow corner} 240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 340 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 940 310 0 0 {name=l21 lab=y}
C {lab_pin.sym} 940 370 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 900 340 0 0 {name=l23 lab=clk}
C {lab_pin.sym} 940 340 0 0 {name=l24 lab=VSS}
T {clocked foot} 960 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 340 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1660 310 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1660 370 0 0 {name=l26 lab=outb}
C {lab_pin.sym} 1620 340 0 0 {name=l27 lab=bb}
C {lab_pin.sym} 1660 340 0 0 {name=l28 lab=VDD}
T {pull-up of the stored state, the slowest edge in the loop} 1680 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 340 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2380 310 0 0 {name=l29 lab=outb}
C {lab_pin.sym} 2380 370 0 0 {name=l30 lab=z}
C {lab_pin.sym} 2340 340 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 2380 340 0 0 {name=l32 lab=VSS}
T {clocked pull-down} 2400 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 580 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 550 0 0 {name=l33 lab=z}
C {lab_pin.sym} 220 610 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 180 580 0 0 {name=l35 lab=bb}
C {lab_pin.sym} 220 580 0 0 {name=l36 lab=VSS}
T {pull-down} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 580 0 0 {name=M10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 940 550 0 0 {name=l37 lab=out}
C {lab_pin.sym} 940 610 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 900 580 0 0 {name=l39 lab=outb}
C {lab_pin.sym} 940 580 0 0 {name=l40 lab=VSS}
T {1.5 um, sharp clock into the next stage and a 30 ps fb edge} 960 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 580 0 0 {name=M11 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1660 550 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1660 610 0 0 {name=l42 lab=out}
C {lab_pin.sym} 1620 580 0 0 {name=l43 lab=outb}
C {lab_pin.sym} 1660 580 0 0 {name=l44 lab=VDD}
T {3 um, twice the NMOS for a balanced edge} 1680 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 580 0 0 {name=M12 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2380 550 0 0 {name=l45 lab=outb}
C {lab_pin.sym} 2380 610 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 2340 580 0 0 {name=l47 lab=out}
C {lab_pin.sym} 2380 580 0 0 {name=l48 lab=VSS}
T {weak keeper holds outb while clk is low and gives the DC solution a definite state} 2400 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 820 0 0 {name=M13 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 790 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 220 850 0 0 {name=l50 lab=outb}
C {lab_pin.sym} 180 820 0 0 {name=l51 lab=out}
C {lab_pin.sym} 220 820 0 0 {name=l52 lab=VDD}
T {weak keeper} 240 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 920 820 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 920 790 0 0 {name=l53 lab=outb}
C {lab_pin.sym} 920 850 0 0 {name=l54 lab=VSS}
T {6 um of feedback} 940 780 0 0 0.2 0.2 {}
C {ipin.sym} 0 -400 0 0 {name=p0 lab=clk}
C {opin.sym} 0 -380 0 0 {name=p1 lab=out}
C {opin.sym} 0 -360 0 0 {name=p2 lab=outb}
C {iopin.sym} 0 -340 0 0 {name=p3 lab=VDD}
C {iopin.sym} 0 -320 0 0 {name=p4 lab=VSS}
