v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vctrl}
C {ipin.sym} 0 20 0 0 {name=p2 lab=precharge}
C {ipin.sym} 0 180 0 0 {name=p10 lab=iref}
C {opin.sym} 0 40 0 0 {name=p3 lab=low}
C {opin.sym} 0 60 0 0 {name=p4 lab=track_low}
C {opin.sym} 0 80 0 0 {name=p5 lab=mid}
C {opin.sym} 0 100 0 0 {name=p6 lab=track_high}
C {opin.sym} 0 120 0 0 {name=p7 lab=high}
C {iopin.sym} 0 140 0 0 {name=p8 lab=VDD}
C {iopin.sym} 0 160 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MR1 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.24p ad=3.04p ps=26.12u pd=17.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 370 0 0 {name=m1d lab=x}
C {lab_pin.sym} 180 400 2 0 {name=m1g lab=iref}
C {lab_pin.sym} 220 430 0 0 {name=m1s lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=m1b lab=VSS}
T {copy of the bias cell's iref diode, so the ladder current is the bandgap's} 140 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MR1C l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.24p ad=3.04p ps=26.12u pd=17.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 170 0 0 {name=m1cd lab=pm}
C {lab_pin.sym} 180 200 2 0 {name=m1cg lab=vcas}
C {lab_pin.sym} 220 230 0 0 {name=m1cs lab=x}
C {lab_pin.sym} 220 200 0 0 {name=m1cb lab=VSS}
T {cascode holds the copy's drain near the iref diode's 0.37 V, which keeps the copy within 0.5% over the corners} 140 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 460 200 0 0 {name=RC w=0.5u l=34u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 170 0 0 {name=rca lab=VDD}
C {lab_pin.sym} 460 230 0 0 {name=rcb lab=vcas}
T {rhigh 100 kohm, about 5 uA into the cascode bias} 400 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MR5 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 170 0 0 {name=m5d lab=vcas}
C {lab_pin.sym} 700 200 2 0 {name=m5g lab=vcas}
C {lab_pin.sym} 740 230 0 0 {name=m5s lab=y}
C {lab_pin.sym} 740 200 0 0 {name=m5b lab=VSS}
T {quarter of the cascode} 660 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 200 0 0 {name=MR6 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 170 0 0 {name=m6d lab=y}
C {lab_pin.sym} 960 200 2 0 {name=m6g lab=y}
C {lab_pin.sym} 1000 230 0 0 {name=m6s lab=VSS}
C {lab_pin.sym} 1000 200 0 0 {name=m6b lab=VSS}
T {quarter of the copy} 920 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 400 0 0 {name=MR2 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=3.04p ps=33.36u pd=16.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 430 0 0 {name=m2d lab=pm}
C {lab_pin.sym} 440 400 2 0 {name=m2g lab=pm}
C {lab_pin.sym} 480 370 0 0 {name=m2s lab=VDD}
C {lab_pin.sym} 480 400 0 0 {name=m2b lab=VDD}
T {PMOS diode, 0.1 V of overdrive leaves headroom above the 0.8 V tap at 1.14 V} 400 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=MR3 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=3.04p ps=33.36u pd=16.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 430 0 0 {name=m3d lab=t8}
C {lab_pin.sym} 700 400 2 0 {name=m3g lab=pm}
C {lab_pin.sym} 740 370 0 0 {name=m3s lab=VDD}
C {lab_pin.sym} 740 400 0 0 {name=m3b lab=VDD}
T {ladder current into the top tap} 660 445 0 0 0.2 0.2 {}
C {devices/capa.sym} 980 400 0 0 {name=Cw1 m=1 value=15f}
C {lab_pin.sym} 980 370 0 0 {name=cw1a lab=iref}
C {lab_pin.sym} 980 430 0 0 {name=cw1b lab=VSS}
T {100 um of iref wire from the bias} 920 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 400 0 0 {name=RL4 w=1u l=19.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 370 0 0 {name=r4a lab=t8}
C {lab_pin.sym} 1240 430 0 0 {name=r4b lab=t7}
T {5.1 kohm, 20 uA of bandgap current gives 0.1 V a segment} 1180 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 400 0 0 {name=RL5 w=1u l=19.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 370 0 0 {name=r5a lab=t7}
C {lab_pin.sym} 1500 430 0 0 {name=r5b lab=t6}
T {ladder segment} 1440 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 4000 0 0 {name=RL6 w=1u l=19.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 3970 0 0 {name=r6a lab=t6}
C {lab_pin.sym} 200 4030 0 0 {name=r6b lab=t5}
T {ladder segment} 140 4045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 4000 0 0 {name=RL7 w=1u l=19.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 3970 0 0 {name=r7a lab=t5}
C {lab_pin.sym} 460 4030 0 0 {name=r7b lab=t4}
T {ladder segment} 400 4045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 4000 0 0 {name=RL8 w=1u l=19.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 3970 0 0 {name=r8a lab=t4}
C {lab_pin.sym} 720 4030 0 0 {name=r8b lab=t3}
T {ladder segment} 660 4045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 4000 0 0 {name=RL9 w=1u l=19.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 3970 0 0 {name=r9a lab=t3}
C {lab_pin.sym} 980 4030 0 0 {name=r9b lab=t2}
T {ladder segment} 920 4045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 4000 0 0 {name=RL10 w=1u l=19.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 3970 0 0 {name=r10a lab=t2}
C {lab_pin.sym} 1240 4030 0 0 {name=r10b lab=t1}
T {ladder segment} 1180 4045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 4000 0 0 {name=RL11 w=1u l=19.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 3970 0 0 {name=r11a lab=t1}
C {lab_pin.sym} 1500 4030 0 0 {name=r11b lab=VSS}
T {ladder segment} 1440 4045 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 960 600 2 0 {name=l30 lab=t6}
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
C {lab_pin.sym} 1220 800 2 0 {name=l66 lab=t8}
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
C {lab_pin.sym} 1220 1000 2 0 {name=l98 lab=t4}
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
C {lab_pin.sym} 1000 1170 0 0 {name=l125 lab=Lz}
C {lab_pin.sym} 960 1200 2 0 {name=l126 lab=Lx}
C {lab_pin.sym} 1000 1230 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1000 1200 0 0 {name=l128 lab=VSS}
T {inverter} 920 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1200 0 0 {name=MPL7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 1230 0 0 {name=l129 lab=Lz}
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
C {lab_pin.sym} 2040 1230 0 0 {name=l143 lab=t6}
C {lab_pin.sym} 2040 1200 0 0 {name=l144 lab=VSS}
T {pass gate, the 15 kohm tap dominates} 1960 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MPP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1430 0 0 {name=l145 lab=vctrl}
C {lab_pin.sym} 180 1400 2 0 {name=l146 lab=prechargeb}
C {lab_pin.sym} 220 1370 0 0 {name=l147 lab=t6}
C {lab_pin.sym} 220 1400 0 0 {name=l148 lab=VDD}
T {pass gate} 140 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 2600 0 0 {name=MK1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 2630 0 0 {name=k97 lab=Ka}
C {lab_pin.sym} 1220 2600 2 0 {name=k98 lab=t5}
C {lab_pin.sym} 1260 2570 0 0 {name=k99 lab=Kt}
C {lab_pin.sym} 1260 2600 0 0 {name=k100 lab=Kt}
T {PMOS pair for the 0.5 V input level} 1180 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2600 0 0 {name=MK2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 2630 0 0 {name=k101 lab=Ko}
C {lab_pin.sym} 1480 2600 2 0 {name=k102 lab=vctrl}
C {lab_pin.sym} 1520 2570 0 0 {name=k103 lab=Kt}
C {lab_pin.sym} 1520 2600 0 0 {name=k104 lab=Kt}
T {input pair, bulk on source} 1440 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2600 0 0 {name=MK3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 2570 0 0 {name=k105 lab=Ka}
C {lab_pin.sym} 1740 2600 2 0 {name=k106 lab=Ka}
C {lab_pin.sym} 1780 2630 0 0 {name=k107 lab=VSS}
C {lab_pin.sym} 1780 2600 0 0 {name=k108 lab=VSS}
T {mirror load} 1700 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 2600 0 0 {name=MK4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 2570 0 0 {name=k109 lab=Ko}
C {lab_pin.sym} 2000 2600 2 0 {name=k110 lab=Ka}
C {lab_pin.sym} 2040 2630 0 0 {name=k111 lab=VSS}
C {lab_pin.sym} 2040 2600 0 0 {name=k112 lab=VSS}
T {mirror load} 1960 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2800 0 0 {name=MK5 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 2830 0 0 {name=k113 lab=Kt}
C {lab_pin.sym} 180 2800 2 0 {name=k114 lab=pb}
C {lab_pin.sym} 220 2770 0 0 {name=k115 lab=VDD}
C {lab_pin.sym} 220 2800 0 0 {name=k116 lab=VDD}
T {4 uA tail} 140 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 2800 0 0 {name=MNK6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 2770 0 0 {name=k117 lab=Kx}
C {lab_pin.sym} 440 2800 2 0 {name=k118 lab=Ko}
C {lab_pin.sym} 480 2830 0 0 {name=k119 lab=VSS}
C {lab_pin.sym} 480 2800 0 0 {name=k120 lab=VSS}
T {trips near the balanced OTA output, long channel limits crowbar} 400 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2800 0 0 {name=MPK6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 2830 0 0 {name=k121 lab=Kx}
C {lab_pin.sym} 700 2800 2 0 {name=k122 lab=Ko}
C {lab_pin.sym} 740 2770 0 0 {name=k123 lab=VDD}
C {lab_pin.sym} 740 2800 0 0 {name=k124 lab=VDD}
T {pull-up of the same stage} 660 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 2800 0 0 {name=MNK7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 2770 0 0 {name=k125 lab=Kz}
C {lab_pin.sym} 960 2800 2 0 {name=k126 lab=Kx}
C {lab_pin.sym} 1000 2830 0 0 {name=k127 lab=VSS}
C {lab_pin.sym} 1000 2800 0 0 {name=k128 lab=VSS}
T {inverter} 920 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 2800 0 0 {name=MPK7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 2830 0 0 {name=k129 lab=Kz}
C {lab_pin.sym} 1220 2800 2 0 {name=k130 lab=Kx}
C {lab_pin.sym} 1260 2770 0 0 {name=k131 lab=VDD}
C {lab_pin.sym} 1260 2800 0 0 {name=k132 lab=VDD}
T {pull-up of the same stage} 1180 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 3200 0 0 {name=MJ1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 3170 0 0 {name=j61 lab=Ja}
C {lab_pin.sym} 960 3200 2 0 {name=j62 lab=vctrl}
C {lab_pin.sym} 1000 3230 0 0 {name=j63 lab=Jt}
C {lab_pin.sym} 1000 3200 0 0 {name=j64 lab=VSS}
T {input pair, offset below 10 mV} 920 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 3200 0 0 {name=MJ2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 3170 0 0 {name=j65 lab=Jo}
C {lab_pin.sym} 1220 3200 2 0 {name=j66 lab=t7}
C {lab_pin.sym} 1260 3230 0 0 {name=j67 lab=Jt}
C {lab_pin.sym} 1260 3200 0 0 {name=j68 lab=VSS}
T {input pair} 1180 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3200 0 0 {name=MJ3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 3230 0 0 {name=j69 lab=Ja}
C {lab_pin.sym} 1480 3200 2 0 {name=j70 lab=Ja}
C {lab_pin.sym} 1520 3170 0 0 {name=j71 lab=VDD}
C {lab_pin.sym} 1520 3200 0 0 {name=j72 lab=VDD}
T {mirror load} 1440 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 3200 0 0 {name=MJ4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 3230 0 0 {name=j73 lab=Jo}
C {lab_pin.sym} 1740 3200 2 0 {name=j74 lab=Ja}
C {lab_pin.sym} 1780 3170 0 0 {name=j75 lab=VDD}
C {lab_pin.sym} 1780 3200 0 0 {name=j76 lab=VDD}
T {mirror load} 1700 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 3200 0 0 {name=MJ5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 3170 0 0 {name=j77 lab=Jt}
C {lab_pin.sym} 2000 3200 2 0 {name=j78 lab=nb}
C {lab_pin.sym} 2040 3230 0 0 {name=j79 lab=VSS}
C {lab_pin.sym} 2040 3200 0 0 {name=j80 lab=VSS}
T {4 uA tail} 1960 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3400 0 0 {name=MNJ6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 3370 0 0 {name=j81 lab=Jx}
C {lab_pin.sym} 180 3400 2 0 {name=j82 lab=Jo}
C {lab_pin.sym} 220 3430 0 0 {name=j83 lab=VSS}
C {lab_pin.sym} 220 3400 0 0 {name=j84 lab=VSS}
T {trips near the balanced OTA output, long channel limits crowbar} 140 3445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 3400 0 0 {name=MPJ6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 3430 0 0 {name=j85 lab=Jx}
C {lab_pin.sym} 440 3400 2 0 {name=j86 lab=Jo}
C {lab_pin.sym} 480 3370 0 0 {name=j87 lab=VDD}
C {lab_pin.sym} 480 3400 0 0 {name=j88 lab=VDD}
T {pull-up of the same stage} 400 3445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3400 0 0 {name=MNJ7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 3370 0 0 {name=j89 lab=track_high}
C {lab_pin.sym} 700 3400 2 0 {name=j90 lab=Jx}
C {lab_pin.sym} 740 3430 0 0 {name=j91 lab=VSS}
C {lab_pin.sym} 740 3400 0 0 {name=j92 lab=VSS}
T {output to the controller} 660 3445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 3400 0 0 {name=MPJ7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 3430 0 0 {name=j93 lab=track_high}
C {lab_pin.sym} 960 3400 2 0 {name=j94 lab=Jx}
C {lab_pin.sym} 1000 3370 0 0 {name=j95 lab=VDD}
C {lab_pin.sym} 1000 3400 0 0 {name=j96 lab=VDD}
T {pull-up of the same stage} 920 3445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4400 0 0 {name=MNL8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 4370 0 0 {name=z01 lab=low}
C {lab_pin.sym} 220 4430 0 0 {name=z02 lab=VSS}
C {lab_pin.sym} 180 4400 2 0 {name=z03 lab=Lz}
C {lab_pin.sym} 220 4400 0 0 {name=z04 lab=VSS}
T {output to the controller, a third inversion so the output is high above the level} 240 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4400 0 0 {name=MPL8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 4370 0 0 {name=z05 lab=VDD}
C {lab_pin.sym} 420 4430 0 0 {name=z06 lab=low}
C {lab_pin.sym} 380 4400 2 0 {name=z07 lab=Lz}
C {lab_pin.sym} 420 4400 0 0 {name=z08 lab=VDD}
T {output to the controller} 440 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4400 0 0 {name=MNK8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 4370 0 0 {name=z11 lab=track_low}
C {lab_pin.sym} 620 4430 0 0 {name=z12 lab=VSS}
C {lab_pin.sym} 580 4400 2 0 {name=z13 lab=Kz}
C {lab_pin.sym} 620 4400 0 0 {name=z14 lab=VSS}
T {output to the controller, a third inversion so the output is high above the level} 640 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4400 0 0 {name=MPK8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 4370 0 0 {name=z15 lab=VDD}
C {lab_pin.sym} 820 4430 0 0 {name=z16 lab=track_low}
C {lab_pin.sym} 780 4400 2 0 {name=z17 lab=Kz}
C {lab_pin.sym} 820 4400 0 0 {name=z18 lab=VDD}
T {output to the controller} 840 4340 0 0 0.2 0.2 {}
