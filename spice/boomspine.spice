* boomspine: 8 GHz standing-wave transmit clock, top level

.subckt boomspine ref_in fb tail4 tail3 tail2 tail1 tail0 band4 band3 band2 band1 band0
+ icp2 icp1 icp0 precharge loop_enable track_up track_dn track_preset
+ lane0_p lane0_n lane1_p lane1_n lane2_p lane2_n lane3_p lane3_n
+ vctrl vtrack low track_low mid track_high high end_low end_high amp_ok bg_ok VDD VSS

* references
Xbandgap iref bg_ok VDD VSS bandgap
Xbias iref tail4 tail3 tail2 tail1 tail0 itail7 itail6 itail5 itail4 itail3 itail2 itail1 itail0
+ icp_ref ibuf3 ibuf2 ibuf1 ibuf0 idiv itrack VDD VSS bias

* resonator and lane taps at nodes 5, 7, 9, 11
Xswo p5 n5 p7 n7 p9 n9 p11 n11 p8 n8 vctrl vtrack itail0 itail1 itail2 itail3 itail4 itail5 itail6 itail7
+ band0 band1 band2 band3 band4 VDD VSS swo
Xtap0 p5 n5 lane0_p lane0_n ibuf0 VDD VSS tap_buffer
Xtap1 p7 n7 lane1_p lane1_n ibuf1 VDD VSS tap_buffer
Xtap2 p9 n9 lane2_p lane2_n ibuf2 VDD VSS tap_buffer
Xtap3 p11 n11 lane3_p lane3_n ibuf3 VDD VSS tap_buffer

* centre node: divider and amplitude detector
Xfbdiv p8 n8 idiv fb VDD VSS feedback_divider
Xampdet p8 n8 amp_ok VDD VSS amplitude_detector

* reference: the long run from the pad to the receiver beside the detector, so that ref reaches
* the detector on the same edge as fb
Cwref ref_in VSS 15f
Xrefrx ref_in ref refclk VDD VSS ref_receiver
Cwrefpin ref VSS 3f

* controller clock, ref/4, and 50 um to the controller's clock input
Xclkdiv1 refclk ref2 ref2b VDD VSS tspc_divider
Cwref2 ref2 VSS 2f
Xclkdiv2 ref2 clk clkb VDD VSS tspc_divider
Cwclk clk VSS 5f

* loop
Xpfd ref fb up upb dn dnb VDD VSS pfd
Xpump up upb dn dnb vctrl icp2 icp1 icp0 icp_ref loop_enable VDD VSS charge_pump
Xfilter vctrl VSS loop_filter
Xmonitor vctrl precharge iref low track_low mid track_high high VDD VSS vctrl_monitor

* drift tracking: vtrack runs 200 um to the line's track varactor at node 8
Xtrack track_up track_dn track_preset vtrack itrack end_low end_high VDD VSS track_integrator
Cwvtrack vtrack VSS 20f

.ends boomspine
