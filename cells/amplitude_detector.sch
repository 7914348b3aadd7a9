v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p0 lab=in_p}
C {ipin.sym} 0 40 0 0 {name=p1 lab=in_n}
C {opin.sym} 0 80 0 0 {name=p2 lab=amp_ok}
C {iopin.sym} 0 120 0 0 {name=p3 lab=VDD}
C {iopin.sym} 0 160 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CC1 model=cap_cmim w=6.5u l=6.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l1 lab=in_p}
C {lab_pin.sym} 0 630 0 0 {name=l2 lab=gp}
T {63 fF, about 8x the gate node so 89% of the swing reaches M1} 20 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=CC2 model=cap_cmim w=6.5u l=6.5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l3 lab=in_n}
C {lab_pin.sym} 200 630 0 0 {name=l4 lab=gn}
T {matches CC1} 220 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 600 0 0 {name=R1 w=0.5u l=40u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l5 lab=vlo}
C {lab_pin.sym} 400 630 0 0 {name=l6 lab=gp}
T {110 kohm gate bias, 8 ns with CC1} 420 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 600 0 0 {name=R2 w=0.5u l=40u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l7 lab=vlo}
C {lab_pin.sym} 600 630 0 0 {name=l8 lab=gn}
T {matches R1} 620 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=R3 w=0.5u l=10.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 800 630 0 0 {name=l10 lab=vmid}
T {top leg all rppd, so VDD-vlo follows the bottom leg's rhigh share} 820 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=R6 w=0.5u l=12.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 0 {name=l11 lab=vmid}
C {lab_pin.sym} 1000 630 0 0 {name=l12 lab=vlo}
T {rppd share of the top leg, VDD-vlo sets the threshold} 1020 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R4 w=0.5u l=210u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l13 lab=vlo}
C {lab_pin.sym} 1200 630 0 0 {name=l14 lab=vbot}
T {rppd part of the bottom leg, 110 kohm} 1220 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3000 600 0 0 {name=R7 w=0.5u l=17.2u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 570 0 0 {name=l91 lab=vbot}
C {lab_pin.sym} 3000 630 0 0 {name=l92 lab=VSS}
T {47 kohm rhigh in the bottom leg: it shrinks when hot, raising the threshold at the slow corner, where the low supply lowers it} 3020 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 570 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1420 630 0 0 {name=l16 lab=det}
C {lab_pin.sym} 1380 600 0 0 {name=l17 lab=gp}
C {lab_pin.sym} 1420 600 0 0 {name=l18 lab=VSS}
T {follower, conducts on the positive peaks of in_p} 1440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 570 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1620 630 0 0 {name=l20 lab=det}
C {lab_pin.sym} 1580 600 0 0 {name=l21 lab=gn}
C {lab_pin.sym} 1620 600 0 0 {name=l22 lab=VSS}
T {follower on in_n, M1 and M2 take the larger side} 1640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=M3 l=0.13u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 570 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1820 630 0 0 {name=l24 lab=rep}
C {lab_pin.sym} 1780 600 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1820 600 0 0 {name=l26 lab=VSS}
T {replica of M1 and M2 with its gate at VDD} 1840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l27 lab=det}
C {lab_pin.sym} 0 830 0 0 {name=l28 lab=VSS}
T {200 fF hold, keeps the 16 GHz ripple near 1 mV} 20 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=C2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l29 lab=rep}
C {lab_pin.sym} 200 830 0 0 {name=l30 lab=VSS}
T {matches C1} 220 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 800 0 0 {name=R5 w=0.5u l=60u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 770 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 400 830 0 0 {name=l32 lab=vn}
T {about 5 uA into the bias diode} 420 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 770 0 0 {name=l33 lab=vn}
C {lab_pin.sym} 620 830 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 580 800 0 0 {name=l35 lab=vn}
C {lab_pin.sym} 620 800 0 0 {name=l36 lab=VSS}
T {bias diode} 640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 770 0 0 {name=l37 lab=det}
C {lab_pin.sym} 820 830 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 780 800 0 0 {name=l39 lab=vn}
C {lab_pin.sym} 820 800 0 0 {name=l40 lab=VSS}
T {rectifier sink, discharges C1 at about 20 mV/ns} 840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 770 0 0 {name=l41 lab=rep}
C {lab_pin.sym} 1020 830 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 980 800 0 0 {name=l43 lab=vn}
C {lab_pin.sym} 1020 800 0 0 {name=l44 lab=VSS}
T {replica sink} 1040 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 770 0 0 {name=l45 lab=tail}
C {lab_pin.sym} 1220 830 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1180 800 0 0 {name=l47 lab=vn}
C {lab_pin.sym} 1220 800 0 0 {name=l48 lab=VSS}
T {comparator tail} 1240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 770 0 0 {name=l49 lab=out}
C {lab_pin.sym} 1420 830 0 0 {name=l50 lab=tail}
C {lab_pin.sym} 1380 800 0 0 {name=l51 lab=det}
C {lab_pin.sym} 1420 800 0 0 {name=l52 lab=VSS}
T {input pair} 1440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=M9 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 770 0 0 {name=l53 lab=mir}
C {lab_pin.sym} 1620 830 0 0 {name=l54 lab=tail}
C {lab_pin.sym} 1580 800 0 0 {name=l55 lab=rep}
C {lab_pin.sym} 1620 800 0 0 {name=l56 lab=VSS}
T {input pair} 1640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 770 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1820 830 0 0 {name=l58 lab=mir}
C {lab_pin.sym} 1780 800 0 0 {name=l59 lab=mir}
C {lab_pin.sym} 1820 800 0 0 {name=l60 lab=VDD}
T {mirror load} 1840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 970 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 20 1030 0 0 {name=l62 lab=out}
C {lab_pin.sym} -20 1000 0 0 {name=l63 lab=mir}
C {lab_pin.sym} 20 1000 0 0 {name=l64 lab=VDD}
T {mirror load} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 970 0 0 {name=l65 lab=amp_ok}
C {lab_pin.sym} 220 1030 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 180 1000 0 0 {name=l67 lab=out}
C {lab_pin.sym} 220 1000 0 0 {name=l68 lab=VSS}
T {output inverter} 240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 970 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 420 1030 0 0 {name=l70 lab=amp_ok}
C {lab_pin.sym} 380 1000 0 0 {name=l71 lab=out}
C {lab_pin.sym} 420 1000 0 0 {name=l72 lab=VDD}
T {output inverter} 440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=M14 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 970 0 0 {name=l73 lab=rep}
C {lab_pin.sym} 620 1030 0 0 {name=l74 lab=hys}
C {lab_pin.sym} 580 1000 0 0 {name=l75 lab=amp_ok}
C {lab_pin.sym} 620 1000 0 0 {name=l76 lab=VSS}
T {hysteresis switch} 640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=M15 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 970 0 0 {name=l77 lab=hys}
C {lab_pin.sym} 820 1030 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 780 1000 0 0 {name=l79 lab=vn}
C {lab_pin.sym} 820 1000 0 0 {name=l80 lab=VSS}
T {adds 7% to the replica sink while amp_ok is high, about 10 mV of hysteresis at the input} 840 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 1000 0 0 {name=Cw1 m=1 value=10f}
C {lab_pin.sym} 1000 970 0 0 {name=l81 lab=in_p}
C {lab_pin.sym} 1000 1030 0 0 {name=l82 lab=VSS}
T {60 um from node 8, 0.15 fF/um} 1020 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1000 0 0 {name=Cw2 m=1 value=10f}
C {lab_pin.sym} 1200 970 0 0 {name=l83 lab=in_n}
C {lab_pin.sym} 1200 1030 0 0 {name=l84 lab=VSS}
T {60 um from node 8, 0.15 fF/um} 1220 940 0 0 0.2 0.2 {}
