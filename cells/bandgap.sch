v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 0 0 0 0 {name=p0 lab=iref}
C {opin.sym} 0 40 0 0 {name=p1 lab=ok}
C {iopin.sym} 0 80 0 0 {name=p2 lab=VDD}
C {iopin.sym} 0 120 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/pnpMPA.sym} 0 600 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=2e-6 l=2e-6 m=1}
C {lab_pin.sym} 20 630 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 570 0 0 {name=l3 lab=va}
T {unit pnp, 4 um2} 20 540 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 200 600 0 0 {name=Q2 model=pnpMPA spiceprefix=X w=2e-6 l=2e-6 m=8}
C {lab_pin.sym} 220 630 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 180 600 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 220 570 0 0 {name=l6 lab=vq}
T {8 units, 54 mV of dVbe at 27 C} 220 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=R1 w=1u l=54.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l7 lab=vb}
C {lab_pin.sym} 400 630 0 0 {name=l8 lab=vq}
T {dVbe/R1, one unit of the loop filter's R1 (same rppd, 1 um wide, 54.6 um long)} 420 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=R2A w=1u l=409.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l9 lab=va}
C {lab_pin.sym} 600 630 0 0 {name=l10 lab=VSS}
T {Vbe/R2, 7.5 units of R1 in length, which keeps icp_ref times R1 within 1% from -40 to 125 C at tt and balances the process corners} 620 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=R2B w=1u l=409.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l11 lab=vb}
C {lab_pin.sym} 800 630 0 0 {name=l12 lab=VSS}
T {matches R2A} 820 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MP1 l=4u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X as=13.36p ad=12.16p ps=78.68u pd=70.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 570 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1020 630 0 0 {name=l14 lab=va}
C {lab_pin.sym} 980 600 0 0 {name=l15 lab=vpg}
C {lab_pin.sym} 1020 600 0 0 {name=l16 lab=VDD}
T {11 uA branch, low Vov for 0.28 V of headroom at -40 C and 1.14 V, 256 um2 for matching} 1020 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MP2 l=4u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X as=13.36p ad=12.16p ps=78.68u pd=70.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 570 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1220 630 0 0 {name=l18 lab=vb}
C {lab_pin.sym} 1180 600 0 0 {name=l19 lab=vpg}
C {lab_pin.sym} 1220 600 0 0 {name=l20 lab=VDD}
T {matches MP1} 1220 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MP3 l=4u w=114.3u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X as=22.94p ad=21.72p ps=133.7u pd=124.9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 570 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1420 630 0 0 {name=l22 lab=iref}
C {lab_pin.sym} 1380 600 0 0 {name=l23 lab=vpg}
C {lab_pin.sym} 1420 600 0 0 {name=l24 lab=VDD}
T {20 uA to the bias cell, 1.79 branches wide} 1420 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1600 630 0 0 {name=l26 lab=vpg}
T {600 fF MIM, dominant pole of the loop} 1620 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MN1 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.24p ad=3.04p ps=26.12u pd=17.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 570 0 0 {name=l27 lab=vm}
C {lab_pin.sym} 1820 630 0 0 {name=l28 lab=vt}
C {lab_pin.sym} 1780 600 0 0 {name=l29 lab=vb}
C {lab_pin.sym} 1820 600 0 0 {name=l30 lab=VSS}
T {input at Vbe, 0.6 to 0.87 V, 64 um2 for matching} 1820 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN2 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.24p ad=3.04p ps=26.12u pd=17.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 770 0 0 {name=l31 lab=vpg}
C {lab_pin.sym} 20 830 0 0 {name=l32 lab=vt}
C {lab_pin.sym} -20 800 0 0 {name=l33 lab=va}
C {lab_pin.sym} 20 800 0 0 {name=l34 lab=VSS}
T {matches MN1} 20 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MP4 l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=4.24p ad=3.04p ps=26.12u pd=17.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 770 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 220 830 0 0 {name=l36 lab=vm}
C {lab_pin.sym} 180 800 0 0 {name=l37 lab=vm}
C {lab_pin.sym} 220 800 0 0 {name=l38 lab=VDD}
T {load at the current density of MP1, so vm sits at vpg and the amplifier has no systematic offset} 220 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MP5 l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=4.24p ad=3.04p ps=26.12u pd=17.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 770 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 420 830 0 0 {name=l40 lab=vpg}
C {lab_pin.sym} 380 800 0 0 {name=l41 lab=vm}
C {lab_pin.sym} 420 800 0 0 {name=l42 lab=VDD}
T {matches MP4} 420 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MP6 l=4u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=7.28p ad=6.08p ps=43.64u pd=35.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 770 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 620 830 0 0 {name=l44 lab=vn}
C {lab_pin.sym} 580 800 0 0 {name=l45 lab=vpg}
C {lab_pin.sym} 620 800 0 0 {name=l46 lab=VDD}
T {half a branch into the tail diode, so the tail follows the core and not the supply} 620 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MN4 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 770 0 0 {name=l47 lab=vn}
C {lab_pin.sym} 820 830 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 780 800 0 0 {name=l49 lab=vn}
C {lab_pin.sym} 820 800 0 0 {name=l50 lab=VSS}
T {tail diode} 820 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MN3 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 770 0 0 {name=l51 lab=vt}
C {lab_pin.sym} 1020 830 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 980 800 0 0 {name=l53 lab=vn}
C {lab_pin.sym} 1020 800 0 0 {name=l54 lab=VSS}
T {tail, 6 uA} 1020 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MS3 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.24p ad=3.04p ps=26.12u pd=17.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 770 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1220 830 0 0 {name=l56 lab=ss}
C {lab_pin.sym} 1180 800 0 0 {name=l57 lab=vb}
C {lab_pin.sym} 1220 800 0 0 {name=l58 lab=VSS}
T {start-up pair across R1, takes most of the tail once dVbe is there} 1220 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MS4 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.24p ad=3.04p ps=26.12u pd=17.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 770 0 0 {name=l59 lab=sd}
C {lab_pin.sym} 1420 830 0 0 {name=l60 lab=ss}
C {lab_pin.sym} 1380 800 0 0 {name=l61 lab=vq}
C {lab_pin.sym} 1420 800 0 0 {name=l62 lab=VSS}
T {matches MS3} 1420 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MS5 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 770 0 0 {name=l63 lab=ss}
C {lab_pin.sym} 1620 830 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 1580 800 0 0 {name=l65 lab=vn}
C {lab_pin.sym} 1620 800 0 0 {name=l66 lab=VSS}
T {pair tail, a copy of the amplifier tail} 1620 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=MS6 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 770 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1820 830 0 0 {name=l68 lab=sd}
C {lab_pin.sym} 1780 800 0 0 {name=l69 lab=sd}
C {lab_pin.sym} 1820 800 0 0 {name=l70 lab=VDD}
T {MS4's current} 1820 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MS7 l=2u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 970 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 20 1030 0 0 {name=l72 lab=st}
C {lab_pin.sym} -20 1000 0 0 {name=l73 lab=sd}
C {lab_pin.sym} 20 1000 0 0 {name=l74 lab=VDD}
T {twice MS4's current against 0.6 of the tail: st falls once R1 drops about half its final 54 mV} 20 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MS8 l=2u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.632p ad=1.632p ps=10.28u pd=10.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 970 0 0 {name=l75 lab=st}
C {lab_pin.sym} 220 1030 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 180 1000 0 0 {name=l77 lab=vn}
C {lab_pin.sym} 220 1000 0 0 {name=l78 lab=VSS}
T {0.6 of the pair tail} 220 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MS2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 970 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 420 1030 0 0 {name=l80 lab=st}
C {lab_pin.sym} 380 1000 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 420 1000 0 0 {name=l82 lab=VDD}
T {weak pull-up, holds st high while the core carries nothing} 420 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MS1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 970 0 0 {name=l83 lab=vpg}
C {lab_pin.sym} 620 1030 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 580 1000 0 0 {name=l85 lab=st}
C {lab_pin.sym} 620 1000 0 0 {name=l86 lab=VSS}
T {pulls vpg down until the PTAT drop is there, long to keep its leakage off vpg} 620 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 1000 0 0 {name=R3 w=0.5u l=40u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 970 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 800 1030 0 0 {name=l88 lab=vr}
T {about 6 uA, independent of the core, as the reference of the ok comparator} 820 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MN5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 970 0 0 {name=l89 lab=vr}
C {lab_pin.sym} 1020 1030 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 980 1000 0 0 {name=l91 lab=vr}
C {lab_pin.sym} 1020 1000 0 0 {name=l92 lab=VSS}
T {ok reference diode} 1020 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MP7 l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=4.24p ad=3.04p ps=26.12u pd=17.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 970 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1220 1030 0 0 {name=l94 lab=okd}
C {lab_pin.sym} 1180 1000 0 0 {name=l95 lab=vpg}
C {lab_pin.sym} 1220 1000 0 0 {name=l96 lab=VDD}
T {quarter of a branch} 1220 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=MN6 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 970 0 0 {name=l97 lab=okd}
C {lab_pin.sym} 1420 1030 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 1380 1000 0 0 {name=l99 lab=vr}
C {lab_pin.sym} 1420 1000 0 0 {name=l100 lab=VSS}
T {quarter of the reference, so okd trips at 55 to 75% of the core current} 1420 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1000 0 0 {name=C2 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 970 0 0 {name=l101 lab=okd}
C {lab_pin.sym} 1600 1030 0 0 {name=l102 lab=VSS}
T {300 fF} 1620 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MN7 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 970 0 0 {name=l103 lab=okb}
C {lab_pin.sym} 1820 1030 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 1780 1000 0 0 {name=l105 lab=okd}
C {lab_pin.sym} 1820 1000 0 0 {name=l106 lab=VSS}
T {inverter} 1820 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP8 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1170 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 20 1230 0 0 {name=l108 lab=okb}
C {lab_pin.sym} -20 1200 0 0 {name=l109 lab=okd}
C {lab_pin.sym} 20 1200 0 0 {name=l110 lab=VDD}
T {inverter} 20 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1170 0 0 {name=l111 lab=ok}
C {lab_pin.sym} 220 1230 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 180 1200 0 0 {name=l113 lab=okr}
C {lab_pin.sym} 220 1200 0 0 {name=l114 lab=VSS}
T {output inverter} 220 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1170 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 420 1230 0 0 {name=l116 lab=ok}
C {lab_pin.sym} 380 1200 0 0 {name=l117 lab=okr}
C {lab_pin.sym} 420 1200 0 0 {name=l118 lab=VDD}
T {output inverter} 420 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1200 0 0 {name=Cw1 m=1 value=15f}
C {lab_pin.sym} 600 1170 0 0 {name=l119 lab=iref}
C {lab_pin.sym} 600 1230 0 0 {name=l120 lab=VSS}
T {100 um to the bias cell, 0.15 fF/um} 620 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1200 0 0 {name=Cw2 m=1 value=30f}
C {lab_pin.sym} 800 1170 0 0 {name=l121 lab=ok}
C {lab_pin.sym} 800 1230 0 0 {name=l122 lab=VSS}
T {200 um to the controller, 0.15 fF/um} 820 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 1200 0 0 {name=R4 w=0.5u l=368u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1170 0 0 {name=l123 lab=okb}
C {lab_pin.sym} 1000 1230 0 0 {name=l124 lab=okr}
T {1.1 Mohm rhigh and 600 fF: ok rises about 0.45 us after okd, so the start-up overshoot and the bias outputs have settled; rhigh's sheet and TC offset each other at the corners} 1020 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=C3 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l125 lab=okr}
C {lab_pin.sym} 1200 1230 0 0 {name=l126 lab=VDD}
T {600 fF to VDD, so okr rises with the supply and ok starts low} 1220 1140 0 0 0.2 0.2 {}
