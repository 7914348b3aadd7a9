* Boomspine first loop: behavioural oscillator, divider, detector and pump around the real filter values

.param fref=250e6 ndiv=32
.param f0=8.0e9 kvco=120e6 vmid=0.6
.param icp=260e-6 r1=14.1k c1=20.6p c2=1.6p
.param vhi=1.2 terr=50p

* reference, with the preset phase error ahead of the feedback edge
Vref ref 0 pulse(0 {vhi} {1n - terr} 20p 20p {0.5/fref - 20p} {1/fref})

* oscillator phase in cycles, integrated from the tuning line
* (the first feedback edge falls at 1 ns, a quarter of the divided cycle)
Bfreq 0 phase I = {f0} + {kvco} * (v(vctrl) - {vmid})
Cphase phase 0 1
.ic v(phase)=0
Bfb fb 0 V = {vhi} / 2 * (1 + tanh(20 * sin(2 * pi * (v(phase) / {ndiv} - 0.25))))

* tri-state detector, 30 ps reset
Aref [ref fb] [dref dfb] adc
.model adc adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
Aup one dref zero reset up upb dff
Adn one dfb zero reset dn dnb dff
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
Aand [up dn] reset nand
.model nand d_and(rise_delay=30p fall_delay=30p)
Aone one pull
.model pull d_pullup
Azero zero down
.model down d_pulldown
Aout [up dn] [vup vdn] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)

* pump and filter
Bpump 0 vctrl I = {icp} * (v(vup) - v(vdn))
R1 vctrl n1 {r1}
C1 n1 0 {c1}
C2 vctrl 0 {c2}
.ic v(vctrl)={vmid} v(n1)={vmid}

.control
set num_threads=1
tran 10p 2u 0 20p
wrdata first_loop.dat v(ref) v(fb) v(vctrl) i(vref)
quit
.endc
.end
