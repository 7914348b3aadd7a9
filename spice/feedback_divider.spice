* feedback divider, 8 GHz line to 250 MHz fb (N = 32)

.subckt feedback_divider in_p in_n idiv fb VDD VSS

* CML divide-by-2 at node 8, 20 um taps
Cwin_p in_p VSS 3f
Cwin_n in_n VSS 3f
Xcml in_p in_n d2p d2n idiv VDD VSS cml_divider

* to CMOS levels, 30 um
Cwd2p d2p VSS 4f
Cwd2n d2n VSS 4f
Xconv d2p d2n c4g VDD VSS cml_to_cmos

* TSPC chain, 4 GHz down to 250 MHz, 15 um between stages
Cwc4g c4g VSS 2f
Xtspc1 c4g c2g c2gb VDD VSS tspc_divider
Cwc2g c2g VSS 2f
Xtspc2 c2g c1g c1gb VDD VSS tspc_divider
Cwc1g c1g VSS 2f
Xtspc3 c1g c500m c500mb VDD VSS tspc_divider
Cwc500m c500m VSS 2f
Xtspc4 c500m fb fbb VDD VSS tspc_divider

* 100 um to the PFD
* the detector sits beside the last stage, so fb carries 20 um of wire and the reference the long run
Cwfb fb VSS 3f

.ends feedback_divider
