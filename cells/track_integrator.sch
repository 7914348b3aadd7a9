v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=track_up}
C {ipin.sym} 0 20 0 0 {name=p2 lab=track_dn}
C {ipin.sym} 0 40 0 0 {name=p3 lab=preset}
C {iopin.sym} 0 60 0 0 {name=p4 lab=vtrack}
C {ipin.sym} 0 80 0 0 {name=p5 lab=itrack}
C {opin.sym} 0 100 0 0 {name=p6 lab=end_low}
C {opin.sym} 0 120 0 0 {name=p7 lab=end_high}
C {iopin.sym} 0 140 0 0 {name=p8 lab=VDD}
C {iopin.sym} 0 160 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN0 l=2u w=1u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 370 0 0 {name=l1 lab=nref}
C {lab_pin.sym} 20 430 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 400 2 0 {name=l3 lab=nref}
C {lab_pin.sym} 20 400 0 0 {name=l4 lab=VSS}
T {itrack diode, 40 units of 100 nA} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MN0C l=2u w=1u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 370 0 0 {name=l5 lab=itrack}
C {lab_pin.sym} 220 430 0 0 {name=l6 lab=nref}
C {lab_pin.sym} 180 400 2 0 {name=l7 lab=itrack}
C {lab_pin.sym} 220 400 0 0 {name=l8 lab=VSS}
T {stacked diode for the cascode gates: an lv NMOS in weak inversion gains 40% from 0.25 to 1 V of drain, so every NMOS copy here is cascoded} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MN1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 370 0 0 {name=l9 lab=c1}
C {lab_pin.sym} 420 430 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 380 400 2 0 {name=l11 lab=nref}
C {lab_pin.sym} 420 400 0 0 {name=l12 lab=VSS}
T {one unit, 100 nA} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MN1C l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 370 0 0 {name=l13 lab=pg}
C {lab_pin.sym} 620 430 0 0 {name=l14 lab=c1}
C {lab_pin.sym} 580 400 2 0 {name=l15 lab=itrack}
C {lab_pin.sym} 620 400 0 0 {name=l16 lab=VSS}
T {cascode, holds MN1's drain at MN0's} 640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MP1 l=4u w=1u ng=1 m=18 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 370 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 820 430 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 780 400 2 0 {name=l19 lab=pg}
C {lab_pin.sym} 820 400 0 0 {name=l20 lab=VDD}
T {18 units, so one unit carries 5.6 nA} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MPU l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 370 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1020 430 0 0 {name=l22 lab=yu}
C {lab_pin.sym} 980 400 2 0 {name=l23 lab=pg}
C {lab_pin.sym} 1020 400 0 0 {name=l24 lab=VDD}
T {up current, 5.6 nA: about 0.48 mV/us on vtrack's 11.8 pF at tt. The fast corner's rppd and MIM put it near 0.61 mV/us, so it cannot be much larger under the 0.667 of track_rate} 1040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPD l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 370 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1220 430 0 0 {name=l26 lab=nd}
C {lab_pin.sym} 1180 400 2 0 {name=l27 lab=pg}
C {lab_pin.sym} 1220 400 0 0 {name=l28 lab=VDD}
T {5.6 nA for the down mirror} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MNDC l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 370 0 0 {name=l29 lab=nd}
C {lab_pin.sym} 1420 430 0 0 {name=l30 lab=nds}
C {lab_pin.sym} 1380 400 2 0 {name=l31 lab=nd}
C {lab_pin.sym} 1420 400 0 0 {name=l32 lab=VSS}
T {stacked diode for the cascode gate} 1440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MND l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 370 0 0 {name=l33 lab=nds}
C {lab_pin.sym} 1620 430 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 1580 400 2 0 {name=l35 lab=nds}
C {lab_pin.sym} 1620 400 0 0 {name=l36 lab=VSS}
T {down mirror diode, 0.5/16 um: a 1/4 um device leaks 5 nA at Vgs = 0 at ff and 125 C, so it could not be biased at 5.6 nA} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MNS l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 370 0 0 {name=l37 lab=xs}
C {lab_pin.sym} 1820 430 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1780 400 2 0 {name=l39 lab=nds}
C {lab_pin.sym} 1820 400 0 0 {name=l40 lab=VSS}
T {down current, 5.6 nA} 1840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNSC l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 570 0 0 {name=l41 lab=xd}
C {lab_pin.sym} 20 630 0 0 {name=l42 lab=xs}
C {lab_pin.sym} -20 600 2 0 {name=l43 lab=nd}
C {lab_pin.sym} 20 600 0 0 {name=l44 lab=VSS}
T {cascode, holds MNS's drain at MND's, so the down current does not follow vtrack} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MSU1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 570 0 0 {name=l45 lab=yu}
C {lab_pin.sym} 220 630 0 0 {name=l46 lab=vtrack}
C {lab_pin.sym} 180 600 2 0 {name=l47 lab=upb}
C {lab_pin.sym} 220 600 0 0 {name=l48 lab=VDD}
T {up current into vtrack while track_up is high} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MSU2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 570 0 0 {name=l49 lab=yu}
C {lab_pin.sym} 420 630 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 380 600 2 0 {name=l51 lab=track_up}
C {lab_pin.sym} 420 600 0 0 {name=l52 lab=VDD}
T {up current dumped to VSS otherwise, which parks yu near |Vth| and reverse-biases MSU1} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MSD1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 570 0 0 {name=l53 lab=vtrack}
C {lab_pin.sym} 620 630 0 0 {name=l54 lab=xd}
C {lab_pin.sym} 580 600 2 0 {name=l55 lab=track_dn}
C {lab_pin.sym} 620 600 0 0 {name=l56 lab=VSS}
T {down current from vtrack while track_dn is high} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MSD2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 570 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 820 630 0 0 {name=l58 lab=xd}
C {lab_pin.sym} 780 600 2 0 {name=l59 lab=dnb}
C {lab_pin.sym} 820 600 0 0 {name=l60 lab=VSS}
T {down current dumped from VDD otherwise, which parks xd near VDD - Vth} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MIU1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 570 0 0 {name=l61 lab=upb}
C {lab_pin.sym} 1020 630 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 980 600 2 0 {name=l63 lab=track_up}
C {lab_pin.sym} 1020 600 0 0 {name=l64 lab=VSS}
T {inverter} 1040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MIU2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 570 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1220 630 0 0 {name=l66 lab=upb}
C {lab_pin.sym} 1180 600 2 0 {name=l67 lab=track_up}
C {lab_pin.sym} 1220 600 0 0 {name=l68 lab=VDD}
T {inverter} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MID1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 570 0 0 {name=l69 lab=dnb}
C {lab_pin.sym} 1420 630 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1380 600 2 0 {name=l71 lab=track_dn}
C {lab_pin.sym} 1420 600 0 0 {name=l72 lab=VSS}
T {inverter} 1440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MID2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 570 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1620 630 0 0 {name=l74 lab=dnb}
C {lab_pin.sym} 1580 600 2 0 {name=l75 lab=track_dn}
C {lab_pin.sym} 1620 600 0 0 {name=l76 lab=VDD}
T {inverter} 1640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 600 0 0 {name=CH model=cap_cmim w=40.8u l=40.8u m=3 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l77 lab=vtrack}
C {lab_pin.sym} 1800 630 0 0 {name=l78 lab=VSS}
T {hold capacitor, 7.5 pF in three plates: the track varactor adds about 4 pF of its own} 1840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN2 l=2u w=1u ng=1 m=160 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 770 0 0 {name=l79 lab=c2}
C {lab_pin.sym} 20 830 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} -20 800 2 0 {name=l81 lab=nref}
C {lab_pin.sym} 20 800 0 0 {name=l82 lab=VSS}
T {16 uA for the ladder, 160 of MN0's units, since a wider unit runs 15% high in weak inversion} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MN2C l=2u w=1u ng=1 m=160 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 770 0 0 {name=l83 lab=pl}
C {lab_pin.sym} 220 830 0 0 {name=l84 lab=c2}
C {lab_pin.sym} 180 800 2 0 {name=l85 lab=itrack}
C {lab_pin.sym} 220 800 0 0 {name=l86 lab=VSS}
T {cascode} 240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MPL0 l=2u w=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 770 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 420 830 0 0 {name=l88 lab=pl}
C {lab_pin.sym} 380 800 2 0 {name=l89 lab=pl}
C {lab_pin.sym} 420 800 0 0 {name=l90 lab=VDD}
T {ladder mirror diode} 440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MPL1 l=2u w=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 770 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 620 830 0 0 {name=l92 lab=vhigh}
C {lab_pin.sym} 580 800 2 0 {name=l93 lab=pl}
C {lab_pin.sym} 620 800 0 0 {name=l94 lab=VDD}
T {ladder source, wide so it stays saturated with 0.19 V across it at 1.14 V} 640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 800 0 0 {name=RL1 w=1u l=85.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 770 0 0 {name=l95 lab=vhigh}
C {lab_pin.sym} 800 830 0 0 {name=l96 lab=vmid}
T {0.95 V tap to 0.6 V tap, 22.1 kohm, set so the slow and fast corners sit evenly about the levels} 840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 800 0 0 {name=RL2 w=1u l=85.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 770 0 0 {name=l97 lab=vmid}
C {lab_pin.sym} 1000 830 0 0 {name=l98 lab=vlow}
T {0.6 V tap to 0.25 V tap, 22.1 kohm} 1040 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=RL3 w=1u l=60.84u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 0 {name=l99 lab=vlow}
C {lab_pin.sym} 1200 830 0 0 {name=l100 lab=VSS}
T {0.25 V tap, 15.9 kohm; the taps hold because the current is the bandgap voltage over 1 um rppd} 1240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MPN l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 770 0 0 {name=l101 lab=vtrack}
C {lab_pin.sym} 1420 830 0 0 {name=l102 lab=vmid}
C {lab_pin.sym} 1380 800 2 0 {name=l103 lab=preset}
C {lab_pin.sym} 1420 800 0 0 {name=l104 lab=VSS}
T {preset pass gate, 37 kohm tap and 10 pF settle in about 2 us} 1440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MPP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 770 0 0 {name=l105 lab=vmid}
C {lab_pin.sym} 1620 830 0 0 {name=l106 lab=vtrack}
C {lab_pin.sym} 1580 800 2 0 {name=l107 lab=presetb}
C {lab_pin.sym} 1620 800 0 0 {name=l108 lab=VDD}
T {preset pass gate} 1640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MIP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 770 0 0 {name=l109 lab=presetb}
C {lab_pin.sym} 1820 830 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 1780 800 2 0 {name=l111 lab=preset}
C {lab_pin.sym} 1820 800 0 0 {name=l112 lab=VSS}
T {inverter} 1840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 970 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 20 1030 0 0 {name=l114 lab=presetb}
C {lab_pin.sym} -20 1000 2 0 {name=l115 lab=preset}
C {lab_pin.sym} 20 1000 0 0 {name=l116 lab=VDD}
T {inverter} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MHT l=2u w=1u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 970 0 0 {name=l117 lab=ht}
C {lab_pin.sym} 220 1030 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 180 1000 2 0 {name=l119 lab=nref}
C {lab_pin.sym} 220 1000 0 0 {name=l120 lab=VSS}
T {1 uA tail} 240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MH1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 970 0 0 {name=l121 lab=ha}
C {lab_pin.sym} 420 1030 0 0 {name=l122 lab=ht}
C {lab_pin.sym} 380 1000 2 0 {name=l123 lab=vtrack}
C {lab_pin.sym} 420 1000 0 0 {name=l124 lab=VSS}
T {input pair, offset below 10 mV} 440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MH2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 970 0 0 {name=l125 lab=ho}
C {lab_pin.sym} 620 1030 0 0 {name=l126 lab=ht}
C {lab_pin.sym} 580 1000 2 0 {name=l127 lab=vhigh}
C {lab_pin.sym} 620 1000 0 0 {name=l128 lab=VSS}
T {input pair} 640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MH3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 970 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 820 1030 0 0 {name=l130 lab=ha}
C {lab_pin.sym} 780 1000 2 0 {name=l131 lab=ha}
C {lab_pin.sym} 820 1000 0 0 {name=l132 lab=VDD}
T {mirror load} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=MH4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 970 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 1020 1030 0 0 {name=l134 lab=ho}
C {lab_pin.sym} 980 1000 2 0 {name=l135 lab=ha}
C {lab_pin.sym} 1020 1000 0 0 {name=l136 lab=VDD}
T {mirror load} 1040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MH5 l=2u w=1u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 970 0 0 {name=l137 lab=hx}
C {lab_pin.sym} 1220 1030 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 1180 1000 2 0 {name=l139 lab=nref}
C {lab_pin.sym} 1220 1000 0 0 {name=l140 lab=VSS}
T {1 uA load of the second stage} 1240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=MH6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 970 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 1420 1030 0 0 {name=l142 lab=hx}
C {lab_pin.sym} 1380 1000 2 0 {name=l143 lab=ho}
C {lab_pin.sym} 1420 1000 0 0 {name=l144 lab=VDD}
T {second stage, twice MH3, so it switches where the pair balances; an inverter here tripped 40 mV early} 1440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MH7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 970 0 0 {name=l145 lab=end_high}
C {lab_pin.sym} 1620 1030 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 1580 1000 2 0 {name=l147 lab=hx}
C {lab_pin.sym} 1620 1000 0 0 {name=l148 lab=VSS}
T {output to the controller} 1640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=MH8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 970 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 1820 1030 0 0 {name=l150 lab=end_high}
C {lab_pin.sym} 1780 1000 2 0 {name=l151 lab=hx}
C {lab_pin.sym} 1820 1000 0 0 {name=l152 lab=VDD}
T {output to the controller} 1840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MLB l=2u w=1u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1170 0 0 {name=l153 lab=lb}
C {lab_pin.sym} 20 1230 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} -20 1200 2 0 {name=l155 lab=nref}
C {lab_pin.sym} 20 1200 0 0 {name=l156 lab=VSS}
T {1 uA for the PMOS tail} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MLD l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1170 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 220 1230 0 0 {name=l158 lab=lb}
C {lab_pin.sym} 180 1200 2 0 {name=l159 lab=lb}
C {lab_pin.sym} 220 1200 0 0 {name=l160 lab=VDD}
T {PMOS tail diode} 240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MLT l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1170 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 420 1230 0 0 {name=l162 lab=lt}
C {lab_pin.sym} 380 1200 2 0 {name=l163 lab=lb}
C {lab_pin.sym} 420 1200 0 0 {name=l164 lab=VDD}
T {1 uA tail} 440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=ML1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 1170 0 0 {name=l165 lab=lt}
C {lab_pin.sym} 620 1230 0 0 {name=l166 lab=la}
C {lab_pin.sym} 580 1200 2 0 {name=l167 lab=vlow}
C {lab_pin.sym} 620 1200 0 0 {name=l168 lab=lt}
T {input pair, bulk on source} 640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=ML2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1170 0 0 {name=l169 lab=lt}
C {lab_pin.sym} 820 1230 0 0 {name=l170 lab=lo}
C {lab_pin.sym} 780 1200 2 0 {name=l171 lab=vtrack}
C {lab_pin.sym} 820 1200 0 0 {name=l172 lab=lt}
T {input pair} 840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=ML3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 1170 0 0 {name=l173 lab=la}
C {lab_pin.sym} 1020 1230 0 0 {name=l174 lab=VSS}
C {lab_pin.sym} 980 1200 2 0 {name=l175 lab=la}
C {lab_pin.sym} 1020 1200 0 0 {name=l176 lab=VSS}
T {mirror load} 1040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=ML4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1170 0 0 {name=l177 lab=lo}
C {lab_pin.sym} 1220 1230 0 0 {name=l178 lab=VSS}
C {lab_pin.sym} 1180 1200 2 0 {name=l179 lab=la}
C {lab_pin.sym} 1220 1200 0 0 {name=l180 lab=VSS}
T {mirror load} 1240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=ML5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 1170 0 0 {name=l181 lab=lx}
C {lab_pin.sym} 1420 1230 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} 1380 1200 2 0 {name=l183 lab=lo}
C {lab_pin.sym} 1420 1200 0 0 {name=l184 lab=VSS}
T {second stage, twice ML3, so it switches where the pair balances} 1440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=ML6 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1170 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 1620 1230 0 0 {name=l186 lab=lx}
C {lab_pin.sym} 1580 1200 2 0 {name=l187 lab=lb}
C {lab_pin.sym} 1620 1200 0 0 {name=l188 lab=VDD}
T {1 uA load of the second stage} 1640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=ML7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 1170 0 0 {name=l189 lab=end_low}
C {lab_pin.sym} 1820 1230 0 0 {name=l190 lab=VSS}
C {lab_pin.sym} 1780 1200 2 0 {name=l191 lab=lx}
C {lab_pin.sym} 1820 1200 0 0 {name=l192 lab=VSS}
T {output to the controller, high below the level} 1840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=ML8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1370 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} 20 1430 0 0 {name=l194 lab=end_low}
C {lab_pin.sym} -20 1400 2 0 {name=l195 lab=lx}
C {lab_pin.sym} 20 1400 0 0 {name=l196 lab=VDD}
T {output to the controller} 40 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1400 0 0 {name=Cw1 m=1 value=6f}
C {lab_pin.sym} 200 1370 0 0 {name=l197 lab=vtrack}
C {lab_pin.sym} 200 1430 0 0 {name=l198 lab=VSS}
T {40 um to the track varactor at node 8, 0.15 fF/um} 240 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1400 0 0 {name=Cw2 m=1 value=30f}
C {lab_pin.sym} 400 1370 0 0 {name=l199 lab=end_low}
C {lab_pin.sym} 400 1430 0 0 {name=l200 lab=VSS}
T {200 um to the controller, 0.15 fF/um} 440 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1400 0 0 {name=Cw3 m=1 value=30f}
C {lab_pin.sym} 600 1370 0 0 {name=l201 lab=end_high}
C {lab_pin.sym} 600 1430 0 0 {name=l202 lab=VSS}
T {200 um to the controller, 0.15 fF/um} 640 1340 0 0 0.2 0.2 {}
