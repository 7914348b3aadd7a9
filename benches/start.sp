* bandgap and bias start from a supply ramp, every output into its receiver's input device

* supply from 0 to vdd in 10 ns
vsup vdd 0 pwl(0 0 10n {vdd})

* references, tail code at its reset value 0
xbg bg_iref bg_ok vdd 0 bandgap
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
xbias iref t4 t3 t2 t1 t0 it7 it6 it5 it4 it3 it2 it1 it0 icp_ref ib3 ib2 ib1 ib0 idiv itrack vdd 0 bias

* iref and icp_ref are read across 100 ohm, since a zero-volt source's current drifts for
* microseconds in this start-up after every device current has settled
rsiref bg_iref iref 100
rsicp icp_ref icp_in 100

* vctrl monitor's copy of the iref diode and its wire
xlmon vdd iref 0 0 sg13_lv_nmos w=16u l=4u ng=4
cwmon iref 0 15f

* tail inputs of the line's gain segments
xlt7 it7 it7 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xlt6 it6 it6 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xlt5 it5 it5 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xlt4 it4 it4 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xlt3 it3 it3 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xlt2 it2 it2 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xlt1 it1 it1 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xlt0 it0 it0 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

* tap buffers and divider
xlb3 ib3 ib3 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
xlb2 ib2 ib2 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
xlb1 ib1 ib1 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
xlb0 ib0 ib0 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
xld idiv idiv 0 0 sg13_lv_nmos w=10u l=0.13u ng=2

* pump reference diode
xlcp icp_in icp_in 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=10

* track integrator's stacked input diodes
xltr itrack itrack ntr 0 sg13_lv_nmos w=1u l=2u ng=1 m=40
xltr2 ntr ntr 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=40

* the loop filter's R1 device under 1 V, with its own mismatch draw
vr1 r1 0 1
xr1 r1 0 0 rppd w=1u l=54.6u m=1 b=0

.control
set num_threads=1

* a 2 ns largest step: against 0.5 ns it moved Icp R1 by at most 2 uV and ok_fraction by at most
* 0.0003 over 30 samples at fast and 1.14 V, for a third of the CPU (README, bench times)
tran 2n 1.5u
let icp = (v(icp_ref) - v(icp_in)) / 100
let iref_sense = (v(bg_iref) - v(iref)) / 100

* a failed meas keeps the old value, so each starts at -1 and is counted
let icp_end = -1
let icp_high = -1
let icp_low = -1
let iref_end = -1
let r1_current = -1
let ok_low = -1
let supply = -1
let iref_at_ok = -1
meas tran icp_end find icp at=1.5u
meas tran icp_high max icp from=1u to=1.5u
meas tran icp_low min icp from=1u to=1.5u
meas tran iref_end find iref_sense at=1.5u
meas tran r1_current find i(vr1) at=1.5u
meas tran ok_low min v(bg_ok) from=1u to=1.5u
meas tran supply find v(vdd) at=1.5u

* iref where bg_ok first rises through half the supply after the ramp
let ok_over_half = v(bg_ok) - 0.5 * v(vdd)
meas tran iref_at_ok find iref_sense when ok_over_half=0 rise=1 from=10n

* ngspice reads < and > as redirection, so comparisons use eq, le and gt
let missed = (icp_end eq -1) + (icp_high eq -1) + (icp_low eq -1) + (iref_end eq -1)
let missed = missed + (r1_current eq -1) + (ok_low eq -1) + (supply eq -1) + (iref_at_ok eq -1)
if missed gt 0
  echo "start: $&missed measures found nothing, no figures"
else
  * started: bg_ok held high and icp_ref within 1% of its final value over the last 0.5 us
  let ok_high = ok_low gt 0.9 * supply
  let icp_flat = (icp_high - icp_end) le 0.01 * icp_end and (icp_end - icp_low) le 0.01 * icp_end
  let started = ok_high and icp_flat and icp_end gt 0
  let r1_ohm = -1 / r1_current
  let icp_r1_v = icp_end * r1_ohm
  let icp_ref_ua = icp_end / 1u
  let iref_ua = iref_end / 1u
  let r1_kohm = r1_ohm / 1k
  let ok_fraction = iref_at_ok / iref_end
  echo "icp_r1_v = $&icp_r1_v"
  echo "started = $&started"
  echo "icp_ref_ua = $&icp_ref_ua"
  echo "iref_ua = $&iref_ua"
  echo "r1_kohm = $&r1_kohm"
  echo "ok_fraction = $&ok_fraction"
end
.endc

.end
