* tap_buffer from an outer line tap into one lane load

.options method=trap

* supply
vsup vdd 0 {vdd}

* ibias from the bias cell's ibuf[0], fed by the bandgap, tail code at its reset value 0
xbg iref bg_ok vdd 0 bandgap
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
xbias iref t4 t3 t2 t1 t0 it7 it7 it5 it5 it3 it3 it1 it1 icp_ref ib3 ib2 ib1 ibias_src idiv itrack vdd 0 bias

* other bias outputs into their receivers' input devices, two tail lines to a gain segment
xlt3 it7 it7 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xlt2 it5 it5 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xlt1 it3 it3 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xlt0 it1 it1 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xlcp icp_ref icp_ref 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlb3 ib3 ib3 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xlb2 ib2 ib2 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xlb1 ib1 ib1 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xldv idiv idiv 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xltc itrack itrack ntr 0 sg13_lv_nmos w=1u l=2u ng=1 m=40 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xltr ntr ntr 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=40 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* outer tap at 0.83 of the 350 mV trimmed centre, 50 ohm a side, biased at VDD like the line
vlinep linep 0 dc {vdd} ac 0.5 sin({vdd} 0.145 8g)
vlinen linen 0 dc {vdd} ac 0.5 180 sin({vdd} -0.145 8g)
rlinep linep in_p 50
rlinen linen in_n 50

* buffer supply and bias current, for its power
vcell vdd vdd_cell 0
vbias ibias_src ibias 0

xbuf in_p in_n out_p out_n ibias vdd_cell 0 tap_buffer

* lane load, 100 um of 0.9 um Metal3 as a pi section and 30 fF of lane input
cwirep1 out_p 0 10f
rwirep out_p lane_p 10
cwirep2 lane_p 0 10f
clanep lane_p 0 30f
cwiren1 out_n 0 10f
rwiren out_n lane_n 10
cwiren2 lane_n 0 10f
clanen lane_n 0 30f

.control
set num_threads=1

* transient from the operating point, 0.5 ns to settle, then 12 cycles
* rising edges only, so that the pair's offset shows in the delay
tran 0.5p 2.25n 0 1p
let vin = v(in_p) - v(in_n)
let vout = v(lane_p) - v(lane_n)
let cycles = 12
let k = 1
let delay_sum = 0
let duty_sum = 0
let missed = 0
while k <= cycles
  * a failed meas leaves the old value, so every event starts at -1
  let t_in = -1
  let t_rise = -1
  let t_fall = -1
  let t_next = -1
  meas tran t_in when vin=0 rise=$&k td=0.5n
  if t_in > 0
    meas tran t_rise when vout=0 rise=1 td=$&t_in
  end
  if t_rise > 0
    meas tran t_fall when vout=0 fall=1 td=$&t_rise
    meas tran t_next when vout=0 rise=2 td=$&t_in
  end
  if t_in < 0 or t_rise < 0 or t_fall < 0 or t_next < 0
    let missed = missed + 1
  else
    let delay_sum = delay_sum + t_rise - t_in
    let duty_sum = duty_sum + (t_fall - t_rise) / (t_next - t_rise)
  end
  let k = k + 1
end
let swing = -1
let power = -1
let ibias = -1
let ok_v = -1
let supply = -1
meas tran ibias avg i(vbias) from=1n to=2.25n
meas tran ok_v min v(bg_ok) from=0 to=2.25n
meas tran supply avg v(vdd) from=0 to=2.25n
let cell_power = v(vdd) * (i(vcell) + i(vbias))
meas tran swing max vout from=1n to=2.25n
meas tran power avg cell_power from=1n to=2.25n

* the references must have started: bg_ok high and ibuf near 100 uA
if ok_v < 0.9 * supply or ibias < 80u or ibias > 120u
  let missed = missed + 100
  echo "tapbuf: references not up, bg_ok $&ok_v V, ibias $&ibias A"
end

if missed = 0 and swing > 0.05 and power > 0
  let delay_ps = delay_sum / cycles / 1e-12
  let duty_pct = duty_sum / cycles * 100
  let swing_mv = swing * 1000
  let power_mw = power * 1000
  let ibias_ua = ibias / 1u
  set figures = 1
else
  set figures = 0
  echo "tapbuf: $&missed cycles without every crossing"
end

* differential input capacitance at 8 GHz, pins to pins
ac lin 1 8g 8g
let cin_ff = imag(-i(vlinep) / (v(in_p) - v(in_n))) / (2 * pi * 8e9) / 1e-15

if $figures = 1
  echo "delay_ps = $&tran1.delay_ps"
  echo "duty_pct = $&tran1.duty_pct"
  echo "swing_mv = $&tran1.swing_mv"
  echo "power_mw = $&tran1.power_mw"
  echo "cin_ff = $&cin_ff"
  echo "ibias_ua = $&tran1.ibias_ua"
end
.endc

.end
