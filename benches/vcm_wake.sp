vcm_gen wake from 0 V into the cdac top plates, then sleep

* supplies and reference, REFP and REFN through 5 ohm and 1 nH
VDD vdd 0 {vdd}
VREFP refp_src 0 {vref}
RREFP refp_src refp_l 5
LREFP refp_l refp 1n
VREFN refn_src 0 0
RREFN refn_src refn_l 5
LREFN refn_l refn 1n
VAMP refp refp_vcm 0

* EN high from 0 to 1.5 us, FAST for the first 400 ns, one tracking frame
VEN en_src 0 PWL(0 0 1n {vdd} 1500n {vdd} 1501n 0)
REN en_src en 50
VFAST fast_src 0 PWL(0 0 1n {vdd} 400n {vdd} 401n 0)
RFAST fast_src fast 50
VTT tt_src 0 PWL(0 0 150n 0 151n {vdd} 500n {vdd} 501n 0)
RTT tt_src track_top 50

* bottom plates follow vin = 0 from half a clock after TRACK_TOP
VINP vinp_src 0 {vref/2}
RINP vinp_src vinp 1k
VINN vinn_src 0 {vref/2}
RINN vinn_src vinn 1k
VG vg_src 0 PWL(0 0 175n 0 176n {vref/2+vdd} 525n {vref/2+vdd} 526n 0)
RGP vg_src vgp 50
RGN vg_src vgn 50

* logic held low, as in sleep
VLOW low_in 0 0
XBLOW low low_in vdd 0 sg13g2_buf_1

XVCM refp_vcm refn en fast track_top vcm vgt vdd 0 vcm_gen
XDAC vinp vinn vgp vgn topp topn vcm vgt refp refn
+ low low low low low low low low low low
+ low low low low low low low low low low
+ low vdd 0 cdac

* floating array nodes need a shunt for the operating point at -40 C;
* 1 Tohm moves a top plate by under 1 uV in 600 ns
.ic v(vcm)=0 v(topp)=0 v(topn)=0
.options method=gear reltol=1e-4 rshunt=1e12
.save v(vcm) v(vgt) v(topp) v(topn) i(vamp) v(vdd) v(track_top)
+ v(xvcm.boot_bottom) v(xvcm.boot_top) v(xvcm.track_n) v(xvcm.pass_gate) v(xvcm.tail)

.control
tran 0.5n 2500n
rusage time
meas tran vcm_final avg v(vcm) from=1300n to=1500n
meas tran vcm_sample find v(vcm) at=500n
let error = abs(vcm_sample - vcm_final) * 1000
echo "vcm_error_mv = $&error"
meas tran topp_sample find v(topp) at=500n
let top_error = abs(topp_sample - vcm_final) * 1000
echo "top_error_mv = $&top_error"
let vgt_rel = v(vgt) - v(vcm)
meas tran vgt_min_v min vgt_rel from=170n to=495n
meas tran vgt_max_v max v(vgt) from=0 to=2500n
meas tran i_on avg i(vamp) from=1000n to=1500n
let ref_current = i_on * 1e6
echo "ref_current_ua = $&ref_current"
meas tran i_sleep avg i(vamp) from=2300n to=2500n
let sleep_current = i_sleep * 1e6
echo "sleep_ref_ua = $&sleep_current"

* terminal stress, every booster device and both top-plate switches
* larger() gives the larger of two numbers (formal names that no node or vector has)
define larger(first_value, second_value) (first_value + second_value + abs(first_value - second_value)) / 2
let stress_max_v = 0
let stress_max_v = larger(stress_max_v, vecmax(abs(v(xvcm.boot_bottom) - v(xvcm.track_n))))
let stress_max_v = larger(stress_max_v, vecmax(abs(v(xvcm.track_n))))
let stress_max_v = larger(stress_max_v, vecmax(abs(v(xvcm.boot_bottom))))
let stress_max_v = larger(stress_max_v, vecmax(abs(v(vdd) - v(vgt))))
let stress_max_v = larger(stress_max_v, vecmax(abs(v(vgt) - v(xvcm.boot_top))))
let stress_max_v = larger(stress_max_v, vecmax(abs(v(vdd) - v(xvcm.boot_top))))
let stress_max_v = larger(stress_max_v, vecmax(abs(v(xvcm.boot_bottom) - v(vgt))))
let stress_max_v = larger(stress_max_v, vecmax(abs(v(vgt) - v(vcm))))
let stress_max_v = larger(stress_max_v, vecmax(abs(v(xvcm.boot_bottom) - v(vcm))))
let stress_max_v = larger(stress_max_v, vecmax(abs(v(vgt) - v(xvcm.pass_gate))))
let stress_max_v = larger(stress_max_v, vecmax(abs(v(xvcm.pass_gate) - v(xvcm.boot_top))))
let stress_max_v = larger(stress_max_v, vecmax(abs(v(xvcm.pass_gate) - v(track_top))))
let stress_max_v = larger(stress_max_v, vecmax(abs(v(track_top) - v(vdd))))
let stress_max_v = larger(stress_max_v, vecmax(abs(v(xvcm.pass_gate) - v(vdd))))
let stress_max_v = larger(stress_max_v, vecmax(abs(v(track_top) - v(xvcm.boot_bottom))))
let stress_max_v = larger(stress_max_v, vecmax(abs(v(xvcm.pass_gate) - v(xvcm.boot_bottom))))
let stress_max_v = larger(stress_max_v, vecmax(abs(v(vdd) - v(xvcm.tail))))
let stress_max_v = larger(stress_max_v, vecmax(abs(v(vgt) - v(xvcm.tail))))
let stress_max_v = larger(stress_max_v, vecmax(abs(v(xvcm.tail) - v(xvcm.track_n))))
let stress_max_v = larger(stress_max_v, vecmax(abs(v(xvcm.tail))))
let stress_max_v = larger(stress_max_v, vecmax(abs(v(xvcm.track_n) - v(vdd))))
let stress_max_v = larger(stress_max_v, vecmax(abs(v(xvcm.tail) - v(vdd))))
let stress_max_v = larger(stress_max_v, vecmax(abs(v(topp) - v(vgt))))
let stress_max_v = larger(stress_max_v, vecmax(abs(v(topp) - v(vcm))))
let stress_max_v = larger(stress_max_v, vecmax(abs(v(topn) - v(vgt))))
let stress_max_v = larger(stress_max_v, vecmax(abs(v(topn) - v(vcm))))
echo "stress_max_v = $&stress_max_v"
.endc
.end
