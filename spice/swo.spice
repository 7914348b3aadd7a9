* swo: standing-wave oscillator, 16-section TopMetal2 ladder with four gain segments, four tuning slices and the track varactor
* Line values per conductor and section come from model/line.py's run: 78.36 pH, 0.3939 ohm at 27 C, 33.440 fF to the shield (4.85 mm line)

* ports: taps 5 7 9 11 (p n), centre 8 (p n), vctrl, vtrack, itail0..itail7 (itail0+1 node 5, itail2+3 node 7, itail4+5 node 9, itail6+7 node 11), band0..band4, VDD, VSS
.subckt swo p5 n5 p7 n7 p9 n9 p11 n11 p8 n8 vctrl vtrack itail0 itail1 itail2 itail3 itail4 itail5 itail6 itail7 band0 band1 band2 band3 band4 VDD VSS

* end shorts, fed from VDD at their centres
Rshort0p p0 VDD 10m
Rshort0n n0 VDD 10m
Rshort16p p16 VDD 10m
Rshort16n n16 VDD 10m

* line sections
Rp1 p0 p0r {0.3939*line_r} tc1=3.8e-3
Lp1 p0r p1 78.36p
Rn1 n0 n0r {0.3939*line_r} tc1=3.8e-3
Ln1 n0r n1 78.36p
Rp2 p1 p1r {0.3939*line_r} tc1=3.8e-3
Lp2 p1r p2 78.36p
Rn2 n1 n1r {0.3939*line_r} tc1=3.8e-3
Ln2 n1r n2 78.36p
Rp3 p2 p2r {0.3939*line_r} tc1=3.8e-3
Lp3 p2r p3 78.36p
Rn3 n2 n2r {0.3939*line_r} tc1=3.8e-3
Ln3 n2r n3 78.36p
Rp4 p3 p3r {0.3939*line_r} tc1=3.8e-3
Lp4 p3r p4 78.36p
Rn4 n3 n3r {0.3939*line_r} tc1=3.8e-3
Ln4 n3r n4 78.36p
Rp5 p4 p4r {0.3939*line_r} tc1=3.8e-3
Lp5 p4r p5 78.36p
Rn5 n4 n4r {0.3939*line_r} tc1=3.8e-3
Ln5 n4r n5 78.36p
Rp6 p5 p5r {0.3939*line_r} tc1=3.8e-3
Lp6 p5r p6 78.36p
Rn6 n5 n5r {0.3939*line_r} tc1=3.8e-3
Ln6 n5r n6 78.36p
Rp7 p6 p6r {0.3939*line_r} tc1=3.8e-3
Lp7 p6r p7 78.36p
Rn7 n6 n6r {0.3939*line_r} tc1=3.8e-3
Ln7 n6r n7 78.36p
Rp8 p7 p7r {0.3939*line_r} tc1=3.8e-3
Lp8 p7r p8a 78.36p
Rn8 n7 n7r {0.3939*line_r} tc1=3.8e-3
Ln8 n7r n8a 78.36p
Rp9 p8b p8r {0.3939*line_r} tc1=3.8e-3
Lp9 p8r p9 78.36p
Rn9 n8b n8r {0.3939*line_r} tc1=3.8e-3
Ln9 n8r n9 78.36p
Rp10 p9 p9r {0.3939*line_r} tc1=3.8e-3
Lp10 p9r p10 78.36p
Rn10 n9 n9r {0.3939*line_r} tc1=3.8e-3
Ln10 n9r n10 78.36p
Rp11 p10 p10r {0.3939*line_r} tc1=3.8e-3
Lp11 p10r p11 78.36p
Rn11 n10 n10r {0.3939*line_r} tc1=3.8e-3
Ln11 n10r n11 78.36p
Rp12 p11 p11r {0.3939*line_r} tc1=3.8e-3
Lp12 p11r p12 78.36p
Rn12 n11 n11r {0.3939*line_r} tc1=3.8e-3
Ln12 n11r n12 78.36p
Rp13 p12 p12r {0.3939*line_r} tc1=3.8e-3
Lp13 p12r p13 78.36p
Rn13 n12 n12r {0.3939*line_r} tc1=3.8e-3
Ln13 n12r n13 78.36p
Rp14 p13 p13r {0.3939*line_r} tc1=3.8e-3
Lp14 p13r p14 78.36p
Rn14 n13 n13r {0.3939*line_r} tc1=3.8e-3
Ln14 n13r n14 78.36p
Rp15 p14 p14r {0.3939*line_r} tc1=3.8e-3
Lp15 p14r p15 78.36p
Rn15 n14 n14r {0.3939*line_r} tc1=3.8e-3
Ln15 n14r n15 78.36p
Rp16 p15 p15r {0.3939*line_r} tc1=3.8e-3
Lp16 p15r p16 78.36p
Rn16 n15 n15r {0.3939*line_r} tc1=3.8e-3
Ln16 n15r n16 78.36p

* strip to shield
Cp1 p1 VSS {33.440f*line_c}
Cn1 n1 VSS {33.440f*line_c}
Cp2 p2 VSS {33.440f*line_c}
Cn2 n2 VSS {33.440f*line_c}
Cp3 p3 VSS {33.440f*line_c}
Cn3 n3 VSS {33.440f*line_c}
Cp4 p4 VSS {33.440f*line_c}
Cn4 n4 VSS {33.440f*line_c}
Cp5 p5 VSS {33.440f*line_c}
Cn5 n5 VSS {33.440f*line_c}
Cp6 p6 VSS {33.440f*line_c}
Cn6 n6 VSS {33.440f*line_c}
Cp7 p7 VSS {33.440f*line_c}
Cn7 n7 VSS {33.440f*line_c}
Cp8 p8 VSS {33.440f*line_c}
Cn8 n8 VSS {33.440f*line_c}
Cp9 p9 VSS {33.440f*line_c}
Cn9 n9 VSS {33.440f*line_c}
Cp10 p10 VSS {33.440f*line_c}
Cn10 n10 VSS {33.440f*line_c}
Cp11 p11 VSS {33.440f*line_c}
Cn11 n11 VSS {33.440f*line_c}
Cp12 p12 VSS {33.440f*line_c}
Cn12 n12 VSS {33.440f*line_c}
Cp13 p13 VSS {33.440f*line_c}
Cn13 n13 VSS {33.440f*line_c}
Cp14 p14 VSS {33.440f*line_c}
Cn14 n14 VSS {33.440f*line_c}
Cp15 p15 VSS {33.440f*line_c}
Cn15 n15 VSS {33.440f*line_c}

* Even modes carry their peak current through the centre, where mode 1 carries almost none,
* so these silicided-poly links in each strip damp modes 2, 4 and 6 and leave mode 1 alone.
Xcentrepa p8a p8 VSS rsil w=10u l=2.3u
Xcentrepb p8 p8b VSS rsil w=10u l=2.3u
Xcentrena n8a n8 VSS rsil w=10u l=2.3u
Xcentrenb n8 n8b VSS rsil w=10u l=2.3u

* Series RC across the line at nodes 2 and 14, where modes 3 and 5 are near their peaks and
* mode 1 is at 0.38 of its own. Its loss rises with frequency, so mode 1 sees about 2% more loss.
Xsnub2p p2 snub2p VSS rppd w=2u l=2.1u
Xsnub2c snub2p snub2n cap_cmim w=2.6u l=2.6u
Xsnub2n snub2n n2 VSS rppd w=2u l=2.1u
Xsnub14p p14 snub14p VSS rppd w=2u l=2.1u
Xsnub14c snub14p snub14n cap_cmim w=2.6u l=2.6u
Xsnub14n snub14n n14 VSS rppd w=2u l=2.1u

* Tail currents sit in the four gain segments, two bias outputs each. Mode 1 then has more gain than
* any higher mode, and the current goes where the line swings most. Each pair of outputs meets at
* its segment as one node; a 0 V source stands for the metal, so the join adds no pole.
Vjoin_itail1 itail1 itail0 0
Vjoin_itail3 itail3 itail2 0
Vjoin_itail5 itail5 itail4 0
Vjoin_itail7 itail7 itail6 0

* Bits 2 to 4 sit evenly at every position. Bit 1 sits at 1 7 9 15 and bit 0 at 3 5 11 13, groups
* whose 2 sin^2(pi x/l) weights sum to four, so each low bit is worth exactly its binary share.
Xslice1 p1 n1 vctrl band4 band3 band2 band1 VSS VDD VSS swo_slice
Xslice3 p3 n3 vctrl band4 band3 band2 VSS band0 VDD VSS swo_slice
Xsegment5 p5 n5 vctrl itail0 band4 band3 band2 VSS band0 VDD VSS swo_segment
Xsegment7 p7 n7 vctrl itail2 band4 band3 band2 band1 VSS VDD VSS swo_segment
Xsegment9 p9 n9 vctrl itail4 band4 band3 band2 band1 VSS VDD VSS swo_segment
Xsegment11 p11 n11 vctrl itail6 band4 band3 band2 VSS band0 VDD VSS swo_segment
Xslice13 p13 n13 vctrl band4 band3 band2 VSS band0 VDD VSS swo_slice
Xslice15 p15 n15 vctrl band4 band3 band2 band1 VSS VDD VSS swo_slice

* track varactor at the centre, beside the divider and the detector
Xtrack p8 n8 vtrack VDD VSS track_varactor

.ends swo
