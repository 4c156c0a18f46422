* sample_boot testbench: bootstrapped drive of one side's input switches

.param vin_level = 1.0
.param vin_start = {vin_level > 0.5 ? 0 : 1.0}
.param vcm = 0.5

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}

* TRACK from a stdcell, four frames then held low
VCLK clock_source 0 PWL(0 0 100n 0 101n {vdd} 425n {vdd} 426n 0
+ 1100n 0 1101n {vdd} 1425n {vdd} 1426n 0
+ 2100n 0 2101n {vdd} 2425n {vdd} 2426n 0
+ 3100n 0 3101n {vdd} 3425n {vdd} 3426n 0)
RCLK clock_source clock_in 50
XBUF track clock_in vddd 0 sg13g2_buf_1

* input steps from the far end of the range at the second frame
VSRC source 0 PWL(0 {vin_start} 1100n {vin_start} 1101n {vin_level})
RSRC source vin 1k

XDUT vin vg track vdda 0 sample_boot

* input switch and array of one side
XMSW vin vg array 0 sg13_lv_nmos w=40u l=0.13u ad=11.6p as=11.6p pd=80.58u ps=80.58u
XCA1 top array cap_cmim w=23.45u l=23.45u
XCA2 top array cap_cmim w=23.45u l=23.45u
XCA3 top array cap_cmim w=23.45u l=23.45u
XCA4 top array cap_cmim w=23.45u l=23.45u
VTOP top 0 {vcm}
CWIRE vg 0 20f  $ gate wire to the 12 switches, estimate

.options method=gear reltol=1e-4
.save v(vdda) v(source) v(vin) v(vg) v(track) v(array) i(vdda)
.save v(xdut.late_n) v(xdut.late) v(xdut.charge) v(xdut.charge_mid) v(xdut.connect) v(xdut.nor_mid)
.save v(xdut.discharge) v(xdut.armed_n) v(xdut.boot_top) v(xdut.boot_bottom) v(xdut.pass_gate) v(xdut.tail)

.control
tran 0.1n 6u 0 0.5n

let vdd_level = v(vdda)[0]
let half = vdd_level / 2
let edge_start = vdd_level * 0.9
let vin_final = v(source)[length(v(source)) - 1]

* settling at the end of the step frame
meas tran t_sample when v(track)=$&edge_start fall=2
let err = abs(v(array) - vin_final) * 1000
meas tran err_at_sample find err at=$&t_sample
let settle_error_mv = err_at_sample

* gate drive over the later tracking windows
meas tran t_rise2 when v(track)=$&half rise=3
meas tran t_fall2 when v(track)=$&half fall=3
meas tran t_rise3 when v(track)=$&half rise=4
meas tran t_fall3 when v(track)=$&half fall=4
let boost = v(vg) - v(vin)
let w2 = t_rise2 + 5n
let w3 = t_rise3 + 5n
meas tran boost2 min boost from=$&w2 to=$&t_fall2
meas tran boost3 min boost from=$&w3 to=$&t_fall3
let vg_over_vin_min_v = boost2
if boost3 < boost2
  let vg_over_vin_min_v = boost3
end
echo "vg_over_vin_min_v = $&vg_over_vin_min_v"

* edges
let t_settled = t_rise2 + 100n
meas tran vg_high find v(vg) at=$&t_settled
let v90 = 0.9 * vg_high
meas tran t90 when v(vg)=$&v90 rise=1 from=$&t_rise2
let vg_rise_ns = (t90 - t_rise2) * 1e9
echo "vg_rise_ns = $&vg_rise_ns"
let t_off2 = t_fall2 + 5n
let t_off3 = t_fall3 + 5n
meas tran vg_end2 find v(vg) at=$&t_off2
meas tran vg_end3 find v(vg) at=$&t_off3
let vg_off2 = abs(vg_end2)
let vg_off3 = abs(vg_end3)
let vg_off_mv = vg_off2 * 1000
if vg_off3 > vg_off2
  let vg_off_mv = vg_off3 * 1000
end
echo "vg_off_mv = $&vg_off_mv"

* terminal stress, every device of the block and the input switch
let trk = v(track)
let vd = v(vdda)
let vg = v(vg)
let vin = v(vin)
let arr = v(array)
let lateb = v(xdut.late_n)
let late = v(xdut.late)
let chg = v(xdut.charge)
let cmid = v(xdut.charge_mid)
let conn = v(xdut.connect)
let nmid = v(xdut.nor_mid)
let dis = v(xdut.discharge)
let arm = v(xdut.armed_n)
let top = v(xdut.boot_top)
let bot = v(xdut.boot_bottom)
let pg = v(xdut.pass_gate)
let tail = v(xdut.tail)
* larger() gives the larger of two numbers (formal names that no node or vector has)
define larger(first_value, second_value) (first_value + second_value + abs(first_value - second_value)) / 2
let stress_max_v = 0
let stress_max_v = larger(stress_max_v, vecmax(abs(trk - vd)))
let stress_max_v = larger(stress_max_v, vecmax(abs(trk - lateb)))
let stress_max_v = larger(stress_max_v, vecmax(abs(lateb - vd)))
let stress_max_v = larger(stress_max_v, vecmax(abs(trk)))
let stress_max_v = larger(stress_max_v, vecmax(abs(lateb)))
let stress_max_v = larger(stress_max_v, vecmax(abs(lateb - late)))
let stress_max_v = larger(stress_max_v, vecmax(abs(late - vd)))
let stress_max_v = larger(stress_max_v, vecmax(abs(late)))
let stress_max_v = larger(stress_max_v, vecmax(abs(trk - chg)))
let stress_max_v = larger(stress_max_v, vecmax(abs(chg - vd)))
let stress_max_v = larger(stress_max_v, vecmax(abs(late - chg)))
let stress_max_v = larger(stress_max_v, vecmax(abs(trk - cmid)))
let stress_max_v = larger(stress_max_v, vecmax(abs(chg - cmid)))
let stress_max_v = larger(stress_max_v, vecmax(abs(late - cmid)))
let stress_max_v = larger(stress_max_v, vecmax(abs(cmid)))
let stress_max_v = larger(stress_max_v, vecmax(abs(chg - conn)))
let stress_max_v = larger(stress_max_v, vecmax(abs(conn - vd)))
let stress_max_v = larger(stress_max_v, vecmax(abs(chg)))
let stress_max_v = larger(stress_max_v, vecmax(abs(conn)))
let stress_max_v = larger(stress_max_v, vecmax(abs(late - nmid)))
let stress_max_v = larger(stress_max_v, vecmax(abs(nmid - vd)))
let stress_max_v = larger(stress_max_v, vecmax(abs(trk - nmid)))
let stress_max_v = larger(stress_max_v, vecmax(abs(trk - dis)))
let stress_max_v = larger(stress_max_v, vecmax(abs(dis - nmid)))
let stress_max_v = larger(stress_max_v, vecmax(abs(dis)))
let stress_max_v = larger(stress_max_v, vecmax(abs(late - dis)))
let stress_max_v = larger(stress_max_v, vecmax(abs(dis - vd)))
let stress_max_v = larger(stress_max_v, vecmax(abs(dis - arm)))
let stress_max_v = larger(stress_max_v, vecmax(abs(arm - vd)))
let stress_max_v = larger(stress_max_v, vecmax(abs(arm)))
let stress_max_v = larger(stress_max_v, vecmax(abs(chg - bot)))
let stress_max_v = larger(stress_max_v, vecmax(abs(bot)))
let stress_max_v = larger(stress_max_v, vecmax(abs(vg - top)))
let stress_max_v = larger(stress_max_v, vecmax(abs(vg - vd)))
let stress_max_v = larger(stress_max_v, vecmax(abs(vd - top)))
let stress_max_v = larger(stress_max_v, vecmax(abs(pg - top)))
let stress_max_v = larger(stress_max_v, vecmax(abs(pg - vg)))
let stress_max_v = larger(stress_max_v, vecmax(abs(arm - pg)))
let stress_max_v = larger(stress_max_v, vecmax(abs(pg - vd)))
let stress_max_v = larger(stress_max_v, vecmax(abs(trk - bot)))
let stress_max_v = larger(stress_max_v, vecmax(abs(trk - pg)))
let stress_max_v = larger(stress_max_v, vecmax(abs(pg - bot)))
let stress_max_v = larger(stress_max_v, vecmax(abs(vg - bot)))
let stress_max_v = larger(stress_max_v, vecmax(abs(vg - vin)))
let stress_max_v = larger(stress_max_v, vecmax(abs(bot - vin)))
let stress_max_v = larger(stress_max_v, vecmax(abs(conn - vin)))
let stress_max_v = larger(stress_max_v, vecmax(abs(conn - bot)))
let stress_max_v = larger(stress_max_v, vecmax(abs(vd - tail)))
let stress_max_v = larger(stress_max_v, vecmax(abs(vg - tail)))
let stress_max_v = larger(stress_max_v, vecmax(abs(dis - tail)))
let stress_max_v = larger(stress_max_v, vecmax(abs(tail)))
let stress_max_v = larger(stress_max_v, vecmax(abs(vg - arr)))
let stress_max_v = larger(stress_max_v, vecmax(abs(arr - vin)))
echo "stress_max_v = $&stress_max_v"

* supply current of the block
meas tran idd_frame avg i(vdda) from=2050n to=3050n
let power_uw = -idd_frame * vdd_level * 1e6
echo "power_uw = $&power_uw"
meas tran idd_idle avg i(vdda) from=5500n to=6000n
let leak_ua = -idd_idle * 1e6
echo "leak_ua = $&leak_ua"

echo "settle_error_mv = $&settle_error_mv"
.endc
.end
