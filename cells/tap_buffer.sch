v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {CML lane buffer, gates DC-coupled to the line at VDD} 0 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=R1 w=8u l=6.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -330 0 0 {name=p1 lab=VDD}
C {lab_pin.sym} 300 -270 0 0 {name=p2 lab=out_p}
T {223 ohm, so the drain sits 0.33 V below the gate at the crossing
and the pair stays saturated at slow. 53 um2 keeps load mismatch near 0.04 ps} 320 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -220 0 0 {name=R2 w=8u l=6.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -250 0 0 {name=p3 lab=VDD}
C {lab_pin.sym} 300 -190 0 0 {name=p4 lab=out_n}
T {matched to R1} 320 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -100 0 0 {name=M1 l=0.2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.24p ad=3.04p ps=26.12u pd=17.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 300 -130 0 0 {name=p5 lab=out_n}
C {lab_pin.sym} 260 -100 0 0 {name=p6 lab=in_p}
C {lab_pin.sym} 300 -70 0 0 {name=p7 lab=tail}
C {lab_pin.sym} 300 -100 0 0 {name=p8 lab=VSS}
T {WL 3.2 um2 sets the offset, and the offset over the 290 mV outer-tap slope
sets the delay mismatch. L is 0.2 um because the 2 nm length spread dominates at 0.13 um} 320 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -100 0 0 {name=M2 l=0.2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.24p ad=3.04p ps=26.12u pd=17.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 600 -130 0 0 {name=p9 lab=out_p}
C {lab_pin.sym} 560 -100 0 0 {name=p10 lab=in_n}
C {lab_pin.sym} 600 -70 0 0 {name=p11 lab=tail}
C {lab_pin.sym} 600 -100 0 0 {name=p12 lab=VSS}
T {matched to M1} 620 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 40 0 0 {name=M3 l=0.5u w=8u ng=2 m=30 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 600 10 0 0 {name=p13 lab=tail}
C {lab_pin.sym} 560 40 0 0 {name=p14 lab=ibias}
C {lab_pin.sym} 600 70 0 0 {name=p15 lab=VSS}
C {lab_pin.sym} 600 40 0 0 {name=p16 lab=VSS}
T {30 units of M4 for 3 mA. Wide units hold the tail within 10%
at slow, where its drain sits near 0.24 V} 620 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 40 0 0 {name=M4 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 300 10 0 0 {name=p17 lab=ibias}
C {lab_pin.sym} 260 40 0 0 {name=p18 lab=ibias}
C {lab_pin.sym} 300 70 0 0 {name=p19 lab=VSS}
C {lab_pin.sym} 300 40 0 0 {name=p20 lab=VSS}
T {diode for the 100 uA ibias, one tail unit} 320 30 0 0 0.2 0.2 {}
C {devices/capa.sym} 80 -300 0 0 {name=Cw1 value=2f m=1}
C {lab_pin.sym} 80 -330 0 0 {name=p21 lab=in_p}
C {lab_pin.sym} 80 -270 0 0 {name=p22 lab=VSS}
C {devices/capa.sym} 160 -300 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 160 -330 0 0 {name=p23 lab=in_n}
C {lab_pin.sym} 160 -270 0 0 {name=p24 lab=VSS}
T {tap stub, 15 um of Metal3 and the via stack from TopMetal2} 40 -250 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 -300 0 0 {name=Cw3 value=1.5f m=1}
C {lab_pin.sym} 800 -330 0 0 {name=p25 lab=out_p}
C {lab_pin.sym} 800 -270 0 0 {name=p26 lab=VSS}
C {devices/capa.sym} 880 -300 0 0 {name=Cw4 value=1.5f m=1}
C {lab_pin.sym} 880 -330 0 0 {name=p27 lab=out_n}
C {lab_pin.sym} 880 -270 0 0 {name=p28 lab=VSS}
T {drain and resistor straps, 10 um each side} 760 -250 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 40 0 0 {name=Cw5 value=1f m=1}
C {lab_pin.sym} 800 10 0 0 {name=p29 lab=tail}
C {lab_pin.sym} 800 70 0 0 {name=p30 lab=VSS}
T {pair sources to tail drain, 8 um} 820 30 0 0 0.2 0.2 {}
C {ipin.sym} 0 -420 0 0 {name=p31 lab=in_p}
C {ipin.sym} 0 -400 0 0 {name=p32 lab=in_n}
C {opin.sym} 100 -420 0 0 {name=p33 lab=out_p}
C {opin.sym} 100 -400 0 0 {name=p34 lab=out_n}
C {ipin.sym} 0 -380 0 0 {name=p35 lab=ibias}
C {iopin.sym} 200 -420 0 0 {name=p36 lab=VDD}
C {iopin.sym} 200 -400 0 0 {name=p37 lab=VSS}
