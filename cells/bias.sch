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
C {opin.sym} 0 220 0 0 {name=p8 lab=itrack}
C {iopin.sym} 0 240 0 0 {name=p6 lab=VDD}
C {iopin.sym} 0 280 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M1 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.24p ad=3.04p ps=26.12u pd=17.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 570 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 20 630 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l3 lab=iref}
C {lab_pin.sym} 20 600 0 0 {name=l4 lab=VSS}
T {iref diode, 20 uA, L = 4 um so the copy M3 holds within 3% as VDD moves its drain} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M2 l=4u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X as=26.72p ad=24.32p ps=150.7u pd=134.1u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 570 0 0 {name=l5 lab=vpt}
C {lab_pin.sym} 220 630 0 0 {name=l6 lab=src}
C {lab_pin.sym} 180 600 0 0 {name=l7 lab=iref}
C {lab_pin.sym} 220 600 0 0 {name=l8 lab=VSS}
T {8x M1 at 0.8x current, the Vgs difference sets the PTAT current} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 600 0 0 {name=R1 w=1u l=6.12u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l9 lab=src}
C {lab_pin.sym} 400 630 0 0 {name=l10 lab=VSS}
T {rhigh: its -2300 ppm/K lifts the tail TC toward that of the line R; cut for 3.9 uA a unit at 27 C with MPI's share taken off} 420 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M3 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.24p ad=3.04p ps=26.12u pd=17.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 570 0 0 {name=l11 lab=m3x}
C {lab_pin.sym} 620 630 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=l13 lab=iref}
C {lab_pin.sym} 620 600 0 0 {name=l14 lab=VSS}
T {exact copy of M1, its drain held at M1's by MC3} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MP1 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 570 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 820 630 0 0 {name=l16 lab=vpt}
C {lab_pin.sym} 780 600 0 0 {name=l17 lab=vpt}
C {lab_pin.sym} 820 600 0 0 {name=l18 lab=VDD}
T {tail diode, 4 units of 3.9 uA} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MP2 l=1u w=4u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 570 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1020 630 0 0 {name=l20 lab=vpz}
C {lab_pin.sym} 980 600 0 0 {name=l21 lab=vpz}
C {lab_pin.sym} 1020 600 0 0 {name=l22 lab=VDD}
T {fixed-current diode, 5 units of 4 uA; L = 2 um held the outputs closer but its 15 pF of mirror gates took 0.5 us to charge} 1040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1200 630 0 0 {name=l24 lab=vpt}
T {150 fF MIM, keeps coupled edges off the tail gate} 1220 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MP3 l=1u w=5.11u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X as=1.737p ad=1.737p ps=10.9u pd=10.9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 570 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1420 630 0 0 {name=l26 lab=icp_ref}
C {lab_pin.sym} 1380 600 0 0 {name=l27 lab=vpz}
C {lab_pin.sym} 1420 600 0 0 {name=l28 lab=VDD}
T {26 uA, 1.3 units less 1.7% for its lower drain voltage; iref is the bandgap voltage over rppd, so icp_ref times the filter's R1 holds} 1440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MP4 l=1u w=3.93u ng=1 m=25 model=sg13_lv_pmos spiceprefix=X as=1.336p ad=1.336p ps=8.54u pd=8.54u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 570 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1620 630 0 0 {name=l30 lab=ibuf[0]}
C {lab_pin.sym} 1580 600 0 0 {name=l31 lab=vpz}
C {lab_pin.sym} 1620 600 0 0 {name=l32 lab=VDD}
T {100 uA, 1.7% narrow for the receivers' lower drain voltage} 1640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MP5 l=1u w=3.93u ng=1 m=25 model=sg13_lv_pmos spiceprefix=X as=1.336p ad=1.336p ps=8.54u pd=8.54u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 570 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1820 630 0 0 {name=l34 lab=ibuf[1]}
C {lab_pin.sym} 1780 600 0 0 {name=l35 lab=vpz}
C {lab_pin.sym} 1820 600 0 0 {name=l36 lab=VDD}
T {100 uA, 1.7% narrow for the receivers' lower drain voltage} 1840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP6 l=1u w=3.93u ng=1 m=25 model=sg13_lv_pmos spiceprefix=X as=1.336p ad=1.336p ps=8.54u pd=8.54u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 770 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 20 830 0 0 {name=l38 lab=ibuf[2]}
C {lab_pin.sym} -20 800 0 0 {name=l39 lab=vpz}
C {lab_pin.sym} 20 800 0 0 {name=l40 lab=VDD}
T {100 uA, 1.7% narrow for the receivers' lower drain voltage} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MP7 l=1u w=3.93u ng=1 m=25 model=sg13_lv_pmos spiceprefix=X as=1.336p ad=1.336p ps=8.54u pd=8.54u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 770 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 220 830 0 0 {name=l42 lab=ibuf[3]}
C {lab_pin.sym} 180 800 0 0 {name=l43 lab=vpz}
C {lab_pin.sym} 220 800 0 0 {name=l44 lab=VDD}
T {100 uA, 1.7% narrow for the receivers' lower drain voltage} 240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MP8 l=1u w=3.93u ng=1 m=25 model=sg13_lv_pmos spiceprefix=X as=1.336p ad=1.336p ps=8.54u pd=8.54u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 770 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 420 830 0 0 {name=l46 lab=idiv}
C {lab_pin.sym} 380 800 0 0 {name=l47 lab=vpz}
C {lab_pin.sym} 420 800 0 0 {name=l48 lab=VDD}
T {100 uA, 1.7% narrow for the receivers' lower drain voltage} 440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MP9 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 770 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 620 830 0 0 {name=l50 lab=vnt}
C {lab_pin.sym} 580 800 0 0 {name=l51 lab=vpt}
C {lab_pin.sym} 620 800 0 0 {name=l52 lab=VDD}
T {copies the tail reference to the NMOS side} 640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M4 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 770 0 0 {name=l53 lab=vnt}
C {lab_pin.sym} 820 830 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 780 800 0 0 {name=l55 lab=vnt}
C {lab_pin.sym} 820 800 0 0 {name=l56 lab=VSS}
T {15.6 uA diode for the bit legs} 840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MB0 l=1u w=0.955u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.3247p ad=0.3247p ps=2.59u pd=2.59u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 770 0 0 {name=l57 lab=gate0}
C {lab_pin.sym} 1020 830 0 0 {name=l58 lab=sw0}
C {lab_pin.sym} 980 800 0 0 {name=l59 lab=vnt}
C {lab_pin.sym} 1020 800 0 0 {name=l60 lab=VSS}
T {1 units into the bit 0 diode, 4.5% narrow for its higher drain voltage} 1040 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 770 0 0 {name=l61 lab=sw0}
C {lab_pin.sym} 1220 830 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1180 800 0 0 {name=l63 lab=tail[0]}
C {lab_pin.sym} 1220 800 0 0 {name=l64 lab=VSS}
T {switch at the source, full gate drive at any corner} 1240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MD0 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 770 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1420 830 0 0 {name=l66 lab=gate0}
C {lab_pin.sym} 1380 800 0 0 {name=l67 lab=gate0}
C {lab_pin.sym} 1420 800 0 0 {name=l68 lab=VDD}
T {bit 0 diode, its own so a switched bit does not disturb the others} 1440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MU0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 770 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1620 830 0 0 {name=l70 lab=gate0}
C {lab_pin.sym} 1580 800 0 0 {name=l71 lab=tail[0]}
C {lab_pin.sym} 1620 800 0 0 {name=l72 lab=VDD}
T {parks an idle bit line at VDD} 1640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MB1 l=1u w=1.91u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.6494p ad=0.6494p ps=4.5u pd=4.5u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 770 0 0 {name=l73 lab=gate1}
C {lab_pin.sym} 1820 830 0 0 {name=l74 lab=sw1}
C {lab_pin.sym} 1780 800 0 0 {name=l75 lab=vnt}
C {lab_pin.sym} 1820 800 0 0 {name=l76 lab=VSS}
T {2 units into the bit 1 diode, 4.5% narrow for its higher drain voltage} 1840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 970 0 0 {name=l77 lab=sw1}
C {lab_pin.sym} 20 1030 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} -20 1000 0 0 {name=l79 lab=tail[1]}
C {lab_pin.sym} 20 1000 0 0 {name=l80 lab=VSS}
T {switch at the source, full gate drive at any corner} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MD1 l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 970 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 220 1030 0 0 {name=l82 lab=gate1}
C {lab_pin.sym} 180 1000 0 0 {name=l83 lab=gate1}
C {lab_pin.sym} 220 1000 0 0 {name=l84 lab=VDD}
T {bit 1 diode, its own so a switched bit does not disturb the others} 240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MU1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 970 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 420 1030 0 0 {name=l86 lab=gate1}
C {lab_pin.sym} 380 1000 0 0 {name=l87 lab=tail[1]}
C {lab_pin.sym} 420 1000 0 0 {name=l88 lab=VDD}
T {parks an idle bit line at VDD} 440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MB2 l=1u w=3.82u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.299p ad=0.7258p ps=9u pd=4.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 970 0 0 {name=l89 lab=gate2}
C {lab_pin.sym} 620 1030 0 0 {name=l90 lab=sw2}
C {lab_pin.sym} 580 1000 0 0 {name=l91 lab=vnt}
C {lab_pin.sym} 620 1000 0 0 {name=l92 lab=VSS}
T {4 units into the bit 2 diode, 4.5% narrow for its higher drain voltage} 640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 970 0 0 {name=l93 lab=sw2}
C {lab_pin.sym} 820 1030 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 780 1000 0 0 {name=l95 lab=tail[2]}
C {lab_pin.sym} 820 1000 0 0 {name=l96 lab=VSS}
T {switch at the source, full gate drive at any corner} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=MD2 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 970 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1020 1030 0 0 {name=l98 lab=gate2}
C {lab_pin.sym} 980 1000 0 0 {name=l99 lab=gate2}
C {lab_pin.sym} 1020 1000 0 0 {name=l100 lab=VDD}
T {bit 2 diode, its own so a switched bit does not disturb the others} 1040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MU2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 970 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 1220 1030 0 0 {name=l102 lab=gate2}
C {lab_pin.sym} 1180 1000 0 0 {name=l103 lab=tail[2]}
C {lab_pin.sym} 1220 1000 0 0 {name=l104 lab=VDD}
T {parks an idle bit line at VDD} 1240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=MB3 l=1u w=3.82u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.299p ad=0.7258p ps=9u pd=4.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 970 0 0 {name=l105 lab=gate3}
C {lab_pin.sym} 1420 1030 0 0 {name=l106 lab=sw3}
C {lab_pin.sym} 1380 1000 0 0 {name=l107 lab=vnt}
C {lab_pin.sym} 1420 1000 0 0 {name=l108 lab=VSS}
T {4 units into the bit 3 diode, 4.5% narrow for its higher drain voltage} 1440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MS3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 970 0 0 {name=l109 lab=sw3}
C {lab_pin.sym} 1620 1030 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 1580 1000 0 0 {name=l111 lab=tail[3]}
C {lab_pin.sym} 1620 1000 0 0 {name=l112 lab=VSS}
T {switch at the source, full gate drive at any corner} 1640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=MD3 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 970 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1820 1030 0 0 {name=l114 lab=gate3}
C {lab_pin.sym} 1780 1000 0 0 {name=l115 lab=gate3}
C {lab_pin.sym} 1820 1000 0 0 {name=l116 lab=VDD}
T {bit 3 diode, its own so a switched bit does not disturb the others} 1840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MU3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1170 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 20 1230 0 0 {name=l118 lab=gate3}
C {lab_pin.sym} -20 1200 0 0 {name=l119 lab=tail[3]}
C {lab_pin.sym} 20 1200 0 0 {name=l120 lab=VDD}
T {parks an idle bit line at VDD} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MB4 l=1u w=3.82u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.299p ad=0.7258p ps=9u pd=4.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1170 0 0 {name=l121 lab=gate4}
C {lab_pin.sym} 220 1230 0 0 {name=l122 lab=sw4}
C {lab_pin.sym} 180 1200 0 0 {name=l123 lab=vnt}
C {lab_pin.sym} 220 1200 0 0 {name=l124 lab=VSS}
T {4 units into the bit 4 diode, 4.5% narrow for its higher drain voltage} 240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MS4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1170 0 0 {name=l125 lab=sw4}
C {lab_pin.sym} 420 1230 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 380 1200 0 0 {name=l127 lab=tail[4]}
C {lab_pin.sym} 420 1200 0 0 {name=l128 lab=VSS}
T {switch at the source, full gate drive at any corner} 440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MD4 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 1170 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 620 1230 0 0 {name=l130 lab=gate4}
C {lab_pin.sym} 580 1200 0 0 {name=l131 lab=gate4}
C {lab_pin.sym} 620 1200 0 0 {name=l132 lab=VDD}
T {bit 4 diode, its own so a switched bit does not disturb the others} 640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MU4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1170 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 820 1230 0 0 {name=l134 lab=gate4}
C {lab_pin.sym} 780 1200 0 0 {name=l135 lab=tail[4]}
C {lab_pin.sym} 820 1200 0 0 {name=l136 lab=VDD}
T {parks an idle bit line at VDD} 840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MT0 l=0.5u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 1170 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 1020 1230 0 0 {name=l138 lab=itail[0]}
C {lab_pin.sym} 980 1200 0 0 {name=l139 lab=vpt}
C {lab_pin.sym} 1020 1200 0 0 {name=l140 lab=VDD}
T {always-on 5 units, 19.5 uA} 1040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MT00 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1170 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 1220 1230 0 0 {name=l142 lab=itail[0]}
C {lab_pin.sym} 1180 1200 0 0 {name=l143 lab=gate0}
C {lab_pin.sym} 1220 1200 0 0 {name=l144 lab=VDD}
T {bit 0} 1240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MT01 l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 1170 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 1420 1230 0 0 {name=l146 lab=itail[0]}
C {lab_pin.sym} 1380 1200 0 0 {name=l147 lab=gate1}
C {lab_pin.sym} 1420 1200 0 0 {name=l148 lab=VDD}
T {bit 1} 1440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MT02 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1170 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 1620 1230 0 0 {name=l150 lab=itail[0]}
C {lab_pin.sym} 1580 1200 0 0 {name=l151 lab=gate2}
C {lab_pin.sym} 1620 1200 0 0 {name=l152 lab=VDD}
T {bit 2} 1640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MT03 l=0.5u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 1170 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 1820 1230 0 0 {name=l154 lab=itail[0]}
C {lab_pin.sym} 1780 1200 0 0 {name=l155 lab=gate3}
C {lab_pin.sym} 1820 1200 0 0 {name=l156 lab=VDD}
T {bit 3} 1840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MT04 l=0.5u w=2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1370 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 20 1430 0 0 {name=l158 lab=itail[0]}
C {lab_pin.sym} -20 1400 0 0 {name=l159 lab=gate4}
C {lab_pin.sym} 20 1400 0 0 {name=l160 lab=VDD}
T {bit 4} 40 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1400 0 0 {name=Cw0 m=1 value=459f}
C {lab_pin.sym} 200 1370 0 0 {name=l161 lab=itail[0]}
C {lab_pin.sym} 200 1430 0 0 {name=l162 lab=VSS}
T {3.06 mm run to segment 0, 0.15 fF/um} 220 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=MT1 l=0.5u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1370 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 420 1430 0 0 {name=l164 lab=itail[1]}
C {lab_pin.sym} 380 1400 0 0 {name=l165 lab=vpt}
C {lab_pin.sym} 420 1400 0 0 {name=l166 lab=VDD}
T {always-on 5 units, 19.5 uA} 440 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MT10 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 1370 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 620 1430 0 0 {name=l168 lab=itail[1]}
C {lab_pin.sym} 580 1400 0 0 {name=l169 lab=gate0}
C {lab_pin.sym} 620 1400 0 0 {name=l170 lab=VDD}
T {bit 0} 640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=MT11 l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1370 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 820 1430 0 0 {name=l172 lab=itail[1]}
C {lab_pin.sym} 780 1400 0 0 {name=l173 lab=gate1}
C {lab_pin.sym} 820 1400 0 0 {name=l174 lab=VDD}
T {bit 1} 840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=MT12 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 1370 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 1020 1430 0 0 {name=l176 lab=itail[1]}
C {lab_pin.sym} 980 1400 0 0 {name=l177 lab=gate2}
C {lab_pin.sym} 1020 1400 0 0 {name=l178 lab=VDD}
T {bit 2} 1040 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MT13 l=0.5u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1370 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 1220 1430 0 0 {name=l180 lab=itail[1]}
C {lab_pin.sym} 1180 1400 0 0 {name=l181 lab=gate3}
C {lab_pin.sym} 1220 1400 0 0 {name=l182 lab=VDD}
T {bit 3} 1240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1400 0 0 {name=MT14 l=0.5u w=2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 1370 0 0 {name=l183 lab=VDD}
C {lab_pin.sym} 1420 1430 0 0 {name=l184 lab=itail[1]}
C {lab_pin.sym} 1380 1400 0 0 {name=l185 lab=gate4}
C {lab_pin.sym} 1420 1400 0 0 {name=l186 lab=VDD}
T {bit 4} 1440 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1400 0 0 {name=Cw1 m=1 value=328f}
C {lab_pin.sym} 1600 1370 0 0 {name=l187 lab=itail[1]}
C {lab_pin.sym} 1600 1430 0 0 {name=l188 lab=VSS}
T {2.19 mm run to segment 1, 0.15 fF/um} 1620 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=MT2 l=0.5u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 1370 0 0 {name=l189 lab=VDD}
C {lab_pin.sym} 1820 1430 0 0 {name=l190 lab=itail[2]}
C {lab_pin.sym} 1780 1400 0 0 {name=l191 lab=vpt}
C {lab_pin.sym} 1820 1400 0 0 {name=l192 lab=VDD}
T {always-on 5 units, 19.5 uA} 1840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MT20 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1570 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} 20 1630 0 0 {name=l194 lab=itail[2]}
C {lab_pin.sym} -20 1600 0 0 {name=l195 lab=gate0}
C {lab_pin.sym} 20 1600 0 0 {name=l196 lab=VDD}
T {bit 0} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=MT21 l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1570 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} 220 1630 0 0 {name=l198 lab=itail[2]}
C {lab_pin.sym} 180 1600 0 0 {name=l199 lab=gate1}
C {lab_pin.sym} 220 1600 0 0 {name=l200 lab=VDD}
T {bit 1} 240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=MT22 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1570 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 420 1630 0 0 {name=l202 lab=itail[2]}
C {lab_pin.sym} 380 1600 0 0 {name=l203 lab=gate2}
C {lab_pin.sym} 420 1600 0 0 {name=l204 lab=VDD}
T {bit 2} 440 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MT23 l=0.5u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 1570 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 620 1630 0 0 {name=l206 lab=itail[2]}
C {lab_pin.sym} 580 1600 0 0 {name=l207 lab=gate3}
C {lab_pin.sym} 620 1600 0 0 {name=l208 lab=VDD}
T {bit 3} 640 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MT24 l=0.5u w=2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1570 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 820 1630 0 0 {name=l210 lab=itail[2]}
C {lab_pin.sym} 780 1600 0 0 {name=l211 lab=gate4}
C {lab_pin.sym} 820 1600 0 0 {name=l212 lab=VDD}
T {bit 4} 840 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 1600 0 0 {name=Cw2 m=1 value=196f}
C {lab_pin.sym} 1000 1570 0 0 {name=l213 lab=itail[2]}
C {lab_pin.sym} 1000 1630 0 0 {name=l214 lab=VSS}
T {1.31 mm run to segment 2, 0.15 fF/um} 1020 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=MT3 l=0.5u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1570 0 0 {name=l215 lab=VDD}
C {lab_pin.sym} 1220 1630 0 0 {name=l216 lab=itail[3]}
C {lab_pin.sym} 1180 1600 0 0 {name=l217 lab=vpt}
C {lab_pin.sym} 1220 1600 0 0 {name=l218 lab=VDD}
T {always-on 5 units, 19.5 uA} 1240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1600 0 0 {name=MT30 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 1570 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} 1420 1630 0 0 {name=l220 lab=itail[3]}
C {lab_pin.sym} 1380 1600 0 0 {name=l221 lab=gate0}
C {lab_pin.sym} 1420 1600 0 0 {name=l222 lab=VDD}
T {bit 0} 1440 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=MT31 l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1570 0 0 {name=l223 lab=VDD}
C {lab_pin.sym} 1620 1630 0 0 {name=l224 lab=itail[3]}
C {lab_pin.sym} 1580 1600 0 0 {name=l225 lab=gate1}
C {lab_pin.sym} 1620 1600 0 0 {name=l226 lab=VDD}
T {bit 1} 1640 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=MT32 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 1570 0 0 {name=l227 lab=VDD}
C {lab_pin.sym} 1820 1630 0 0 {name=l228 lab=itail[3]}
C {lab_pin.sym} 1780 1600 0 0 {name=l229 lab=gate2}
C {lab_pin.sym} 1820 1600 0 0 {name=l230 lab=VDD}
T {bit 2} 1840 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MT33 l=0.5u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1770 0 0 {name=l231 lab=VDD}
C {lab_pin.sym} 20 1830 0 0 {name=l232 lab=itail[3]}
C {lab_pin.sym} -20 1800 0 0 {name=l233 lab=gate3}
C {lab_pin.sym} 20 1800 0 0 {name=l234 lab=VDD}
T {bit 3} 40 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1800 0 0 {name=MT34 l=0.5u w=2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1770 0 0 {name=l235 lab=VDD}
C {lab_pin.sym} 220 1830 0 0 {name=l236 lab=itail[3]}
C {lab_pin.sym} 180 1800 0 0 {name=l237 lab=gate4}
C {lab_pin.sym} 220 1800 0 0 {name=l238 lab=VDD}
T {bit 4} 240 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1800 0 0 {name=Cw3 m=1 value=66f}
C {lab_pin.sym} 400 1770 0 0 {name=l239 lab=itail[3]}
C {lab_pin.sym} 400 1830 0 0 {name=l240 lab=VSS}
T {0.44 mm run to segment 3, 0.15 fF/um} 420 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=MT4 l=0.5u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 1770 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} 620 1830 0 0 {name=l242 lab=itail[4]}
C {lab_pin.sym} 580 1800 0 0 {name=l243 lab=vpt}
C {lab_pin.sym} 620 1800 0 0 {name=l244 lab=VDD}
T {always-on 5 units, 19.5 uA} 640 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=MT40 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1770 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} 820 1830 0 0 {name=l246 lab=itail[4]}
C {lab_pin.sym} 780 1800 0 0 {name=l247 lab=gate0}
C {lab_pin.sym} 820 1800 0 0 {name=l248 lab=VDD}
T {bit 0} 840 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1800 0 0 {name=MT41 l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 1770 0 0 {name=l249 lab=VDD}
C {lab_pin.sym} 1020 1830 0 0 {name=l250 lab=itail[4]}
C {lab_pin.sym} 980 1800 0 0 {name=l251 lab=gate1}
C {lab_pin.sym} 1020 1800 0 0 {name=l252 lab=VDD}
T {bit 1} 1040 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MT42 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1770 0 0 {name=l253 lab=VDD}
C {lab_pin.sym} 1220 1830 0 0 {name=l254 lab=itail[4]}
C {lab_pin.sym} 1180 1800 0 0 {name=l255 lab=gate2}
C {lab_pin.sym} 1220 1800 0 0 {name=l256 lab=VDD}
T {bit 2} 1240 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1800 0 0 {name=MT43 l=0.5u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 1770 0 0 {name=l257 lab=VDD}
C {lab_pin.sym} 1420 1830 0 0 {name=l258 lab=itail[4]}
C {lab_pin.sym} 1380 1800 0 0 {name=l259 lab=gate3}
C {lab_pin.sym} 1420 1800 0 0 {name=l260 lab=VDD}
T {bit 3} 1440 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=MT44 l=0.5u w=2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1770 0 0 {name=l261 lab=VDD}
C {lab_pin.sym} 1620 1830 0 0 {name=l262 lab=itail[4]}
C {lab_pin.sym} 1580 1800 0 0 {name=l263 lab=gate4}
C {lab_pin.sym} 1620 1800 0 0 {name=l264 lab=VDD}
T {bit 4} 1640 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1800 0 0 {name=Cw4 m=1 value=66f}
C {lab_pin.sym} 1800 1770 0 0 {name=l265 lab=itail[4]}
C {lab_pin.sym} 1800 1830 0 0 {name=l266 lab=VSS}
T {0.44 mm run to segment 4, 0.15 fF/um} 1820 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MT5 l=0.5u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1970 0 0 {name=l267 lab=VDD}
C {lab_pin.sym} 20 2030 0 0 {name=l268 lab=itail[5]}
C {lab_pin.sym} -20 2000 0 0 {name=l269 lab=vpt}
C {lab_pin.sym} 20 2000 0 0 {name=l270 lab=VDD}
T {always-on 5 units, 19.5 uA} 40 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2000 0 0 {name=MT50 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1970 0 0 {name=l271 lab=VDD}
C {lab_pin.sym} 220 2030 0 0 {name=l272 lab=itail[5]}
C {lab_pin.sym} 180 2000 0 0 {name=l273 lab=gate0}
C {lab_pin.sym} 220 2000 0 0 {name=l274 lab=VDD}
T {bit 0} 240 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2000 0 0 {name=MT51 l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1970 0 0 {name=l275 lab=VDD}
C {lab_pin.sym} 420 2030 0 0 {name=l276 lab=itail[5]}
C {lab_pin.sym} 380 2000 0 0 {name=l277 lab=gate1}
C {lab_pin.sym} 420 2000 0 0 {name=l278 lab=VDD}
T {bit 1} 440 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2000 0 0 {name=MT52 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 1970 0 0 {name=l279 lab=VDD}
C {lab_pin.sym} 620 2030 0 0 {name=l280 lab=itail[5]}
C {lab_pin.sym} 580 2000 0 0 {name=l281 lab=gate2}
C {lab_pin.sym} 620 2000 0 0 {name=l282 lab=VDD}
T {bit 2} 640 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=MT53 l=0.5u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1970 0 0 {name=l283 lab=VDD}
C {lab_pin.sym} 820 2030 0 0 {name=l284 lab=itail[5]}
C {lab_pin.sym} 780 2000 0 0 {name=l285 lab=gate3}
C {lab_pin.sym} 820 2000 0 0 {name=l286 lab=VDD}
T {bit 3} 840 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2000 0 0 {name=MT54 l=0.5u w=2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 1970 0 0 {name=l287 lab=VDD}
C {lab_pin.sym} 1020 2030 0 0 {name=l288 lab=itail[5]}
C {lab_pin.sym} 980 2000 0 0 {name=l289 lab=gate4}
C {lab_pin.sym} 1020 2000 0 0 {name=l290 lab=VDD}
T {bit 4} 1040 1940 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2000 0 0 {name=Cw5 m=1 value=196f}
C {lab_pin.sym} 1200 1970 0 0 {name=l291 lab=itail[5]}
C {lab_pin.sym} 1200 2030 0 0 {name=l292 lab=VSS}
T {1.31 mm run to segment 5, 0.15 fF/um} 1220 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2000 0 0 {name=MT6 l=0.5u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 1970 0 0 {name=l293 lab=VDD}
C {lab_pin.sym} 1420 2030 0 0 {name=l294 lab=itail[6]}
C {lab_pin.sym} 1380 2000 0 0 {name=l295 lab=vpt}
C {lab_pin.sym} 1420 2000 0 0 {name=l296 lab=VDD}
T {always-on 5 units, 19.5 uA} 1440 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2000 0 0 {name=MT60 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1970 0 0 {name=l297 lab=VDD}
C {lab_pin.sym} 1620 2030 0 0 {name=l298 lab=itail[6]}
C {lab_pin.sym} 1580 2000 0 0 {name=l299 lab=gate0}
C {lab_pin.sym} 1620 2000 0 0 {name=l300 lab=VDD}
T {bit 0} 1640 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2000 0 0 {name=MT61 l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 1970 0 0 {name=l301 lab=VDD}
C {lab_pin.sym} 1820 2030 0 0 {name=l302 lab=itail[6]}
C {lab_pin.sym} 1780 2000 0 0 {name=l303 lab=gate1}
C {lab_pin.sym} 1820 2000 0 0 {name=l304 lab=VDD}
T {bit 1} 1840 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MT62 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2170 0 0 {name=l305 lab=VDD}
C {lab_pin.sym} 20 2230 0 0 {name=l306 lab=itail[6]}
C {lab_pin.sym} -20 2200 0 0 {name=l307 lab=gate2}
C {lab_pin.sym} 20 2200 0 0 {name=l308 lab=VDD}
T {bit 2} 40 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2200 0 0 {name=MT63 l=0.5u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 2170 0 0 {name=l309 lab=VDD}
C {lab_pin.sym} 220 2230 0 0 {name=l310 lab=itail[6]}
C {lab_pin.sym} 180 2200 0 0 {name=l311 lab=gate3}
C {lab_pin.sym} 220 2200 0 0 {name=l312 lab=VDD}
T {bit 3} 240 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2200 0 0 {name=MT64 l=0.5u w=2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 2170 0 0 {name=l313 lab=VDD}
C {lab_pin.sym} 420 2230 0 0 {name=l314 lab=itail[6]}
C {lab_pin.sym} 380 2200 0 0 {name=l315 lab=gate4}
C {lab_pin.sym} 420 2200 0 0 {name=l316 lab=VDD}
T {bit 4} 440 2140 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 2200 0 0 {name=Cw6 m=1 value=328f}
C {lab_pin.sym} 600 2170 0 0 {name=l317 lab=itail[6]}
C {lab_pin.sym} 600 2230 0 0 {name=l318 lab=VSS}
T {2.19 mm run to segment 6, 0.15 fF/um} 620 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2200 0 0 {name=MT7 l=0.5u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 2170 0 0 {name=l319 lab=VDD}
C {lab_pin.sym} 820 2230 0 0 {name=l320 lab=itail[7]}
C {lab_pin.sym} 780 2200 0 0 {name=l321 lab=vpt}
C {lab_pin.sym} 820 2200 0 0 {name=l322 lab=VDD}
T {always-on 5 units, 19.5 uA} 840 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2200 0 0 {name=MT70 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 2170 0 0 {name=l323 lab=VDD}
C {lab_pin.sym} 1020 2230 0 0 {name=l324 lab=itail[7]}
C {lab_pin.sym} 980 2200 0 0 {name=l325 lab=gate0}
C {lab_pin.sym} 1020 2200 0 0 {name=l326 lab=VDD}
T {bit 0} 1040 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2200 0 0 {name=MT71 l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 2170 0 0 {name=l327 lab=VDD}
C {lab_pin.sym} 1220 2230 0 0 {name=l328 lab=itail[7]}
C {lab_pin.sym} 1180 2200 0 0 {name=l329 lab=gate1}
C {lab_pin.sym} 1220 2200 0 0 {name=l330 lab=VDD}
T {bit 1} 1240 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2200 0 0 {name=MT72 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 2170 0 0 {name=l331 lab=VDD}
C {lab_pin.sym} 1420 2230 0 0 {name=l332 lab=itail[7]}
C {lab_pin.sym} 1380 2200 0 0 {name=l333 lab=gate2}
C {lab_pin.sym} 1420 2200 0 0 {name=l334 lab=VDD}
T {bit 2} 1440 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2200 0 0 {name=MT73 l=0.5u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 2170 0 0 {name=l335 lab=VDD}
C {lab_pin.sym} 1620 2230 0 0 {name=l336 lab=itail[7]}
C {lab_pin.sym} 1580 2200 0 0 {name=l337 lab=gate3}
C {lab_pin.sym} 1620 2200 0 0 {name=l338 lab=VDD}
T {bit 3} 1640 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2200 0 0 {name=MT74 l=0.5u w=2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 2170 0 0 {name=l339 lab=VDD}
C {lab_pin.sym} 1820 2230 0 0 {name=l340 lab=itail[7]}
C {lab_pin.sym} 1780 2200 0 0 {name=l341 lab=gate4}
C {lab_pin.sym} 1820 2200 0 0 {name=l342 lab=VDD}
T {bit 4} 1840 2140 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2400 0 0 {name=Cw7 m=1 value=459f}
C {lab_pin.sym} 0 2370 0 0 {name=l343 lab=itail[7]}
C {lab_pin.sym} 0 2430 0 0 {name=l344 lab=VSS}
T {3.06 mm run to segment 7, 0.15 fF/um} 20 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 2400 0 0 {name=Cwibuf0 m=1 value=196f}
C {lab_pin.sym} 200 2370 0 0 {name=l345 lab=ibuf[0]}
C {lab_pin.sym} 200 2430 0 0 {name=l346 lab=VSS}
T {1.31 mm to the tap buffer at node 5, 0.15 fF/um, bias placed at the line centre} 220 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 2400 0 0 {name=Cwibuf1 m=1 value=66f}
C {lab_pin.sym} 400 2370 0 0 {name=l347 lab=ibuf[1]}
C {lab_pin.sym} 400 2430 0 0 {name=l348 lab=VSS}
T {0.44 mm to the tap buffer at node 7, 0.15 fF/um, bias placed at the line centre} 420 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 2400 0 0 {name=Cwibuf2 m=1 value=66f}
C {lab_pin.sym} 600 2370 0 0 {name=l349 lab=ibuf[2]}
C {lab_pin.sym} 600 2430 0 0 {name=l350 lab=VSS}
T {0.44 mm to the tap buffer at node 9, 0.15 fF/um, bias placed at the line centre} 620 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 2400 0 0 {name=Cwibuf3 m=1 value=196f}
C {lab_pin.sym} 800 2370 0 0 {name=l351 lab=ibuf[3]}
C {lab_pin.sym} 800 2430 0 0 {name=l352 lab=VSS}
T {1.31 mm to the tap buffer at node 11, 0.15 fF/um, bias placed at the line centre} 820 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 2400 0 0 {name=Cwidiv m=1 value=15f}
C {lab_pin.sym} 1000 2370 0 0 {name=l353 lab=idiv}
C {lab_pin.sym} 1000 2430 0 0 {name=l354 lab=VSS}
T {0.1 mm to the divider at node 8, 0.15 fF/um, bias placed at the line centre} 1020 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2400 0 0 {name=Cwicp_ref m=1 value=30f}
C {lab_pin.sym} 1200 2370 0 0 {name=l355 lab=icp_ref}
C {lab_pin.sym} 1200 2430 0 0 {name=l356 lab=VSS}
T {0.2 mm to the charge pump, 0.15 fF/um, bias placed at the line centre} 1220 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MC3 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.24p ad=3.04p ps=26.12u pd=17.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2570 0 0 {name=lx1a lab=vpz}
C {lab_pin.sym} 20 2630 0 0 {name=lx1b lab=m3x}
C {lab_pin.sym} -20 2600 0 0 {name=lx1c lab=vcn}
C {lab_pin.sym} 20 2600 0 0 {name=lx1d lab=VSS}
T {cascode, keeps M3's drain at M1's gate voltage at every supply} 40 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2600 0 0 {name=MPC l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 2570 0 0 {name=lx2a lab=VDD}
C {lab_pin.sym} 220 2630 0 0 {name=lx2b lab=vcn}
C {lab_pin.sym} 180 2600 0 0 {name=lx2c lab=vpt}
C {lab_pin.sym} 220 2600 0 0 {name=lx2d lab=VDD}
T {one tail unit, 3.9 uA for the cascode bias; taken from vpt, which starts on its own, because a copy of vpz never lets the cascode start} 240 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2600 0 0 {name=MY l=1u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.088p ad=1.088p ps=7.08u pd=7.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 2570 0 0 {name=lx3a lab=vcn}
C {lab_pin.sym} 420 2630 0 0 {name=lx3b lab=vx}
C {lab_pin.sym} 380 2600 0 0 {name=lx3c lab=vcn}
C {lab_pin.sym} 420 2600 0 0 {name=lx3d lab=VSS}
T {MC3 at a fifth of its current} 440 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2600 0 0 {name=MX l=4u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.088p ad=1.088p ps=7.08u pd=7.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 2570 0 0 {name=lx4a lab=vx}
C {lab_pin.sym} 620 2630 0 0 {name=lx4b lab=VSS}
C {lab_pin.sym} 580 2600 0 0 {name=lx4c lab=vx}
C {lab_pin.sym} 620 2600 0 0 {name=lx4d lab=VSS}
T {M1 at a fifth of its current, so vcn is Vgs(M1) + Vgs(MC3)} 640 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2600 0 0 {name=MTR l=1u w=3.93u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.336p ad=1.336p ps=8.54u pd=8.54u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 2570 0 0 {name=lx5a lab=VDD}
C {lab_pin.sym} 820 2630 0 0 {name=lx5b lab=itrack}
C {lab_pin.sym} 780 2600 0 0 {name=lx5c lab=vpz}
C {lab_pin.sym} 820 2600 0 0 {name=lx5d lab=VDD}
T {4 uA to the track integrator} 840 2540 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 2600 0 0 {name=Cwitrack m=1 value=15f}
C {lab_pin.sym} 1000 2570 0 0 {name=lx6a lab=itrack}
C {lab_pin.sym} 1000 2630 0 0 {name=lx6b lab=VSS}
T {0.1 mm to the track integrator at node 8, 0.15 fF/um} 1020 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2600 0 0 {name=MPI l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 2570 0 0 {name=lx7a lab=VDD}
C {lab_pin.sym} 1220 2630 0 0 {name=lx7b lab=vpt}
C {lab_pin.sym} 1180 2600 0 0 {name=lx7c lab=vpz}
C {lab_pin.sym} 1220 2600 0 0 {name=lx7d lab=VDD}
T {1 uA of the fixed current into vpt, so the tail is M2's PTAT current less a constant: from -40 to 125 C it then rises as the line resistance does (1.84 times) instead of 1.77 times} 1240 2540 0 0 0.2 0.2 {}
