* step bench: a full-scale input step between two frames, extreme top-plate voltages
.include $ROOT/circuits/sar_adc.sp

Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vdd}
Vrefp refp_src 0 {vref}
Rrefp refp_src refp_l 5
Lrefp refp_l refp 1n
Vrefn refn_src 0 0
Rrefn refn_src refn_l 5
Lrefn refn_l refn 1n

* vin from -0.998 V to +0.998 V once the first frame has sampled
Vinp inp_src 0 pwl(0 {vref/2 - 0.499} 800n {vref/2 - 0.499} 801n {vref/2 + 0.499})
Rinp inp_src vinp 1k
Vinn inn_src 0 pwl(0 {vref/2 + 0.499} 800n {vref/2 + 0.499} 801n {vref/2 - 0.499})
Rinn inn_src vinn 1k

Vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
Rclk clk_src clk 50
Ven en_src 0 pwl(0 0 112n 0 113n {vdd})
Ren en_src en 50

Xadc vinp vinn refp refn clk en d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdda vddd 0 sar_adc

.ic v(xadc.vcm)=0 v(xadc.topp)=0 v(xadc.topn)=0 v(xadc.cmpp)=0
.options method=gear reltol=3e-4 abstol=1e-10 rshunt=1e12
.save v(xadc.topp) v(xadc.topn) v(done)
* Through the second sampling instant, 1.56 us after EN
.tran 0.1n 1.7u 0 0.5n
.control
run
meas tran top_p_max max v(xadc.topp) from=0.2u to=1.7u
meas tran top_n_max max v(xadc.topn) from=0.2u to=1.7u
meas tran top_p_min min v(xadc.topp) from=0.2u to=1.7u
meas tran top_n_min min v(xadc.topn) from=0.2u to=1.7u
let top_max = top_p_max
if top_n_max > top_max
  let top_max = top_n_max
end
let top_min = top_p_min
if top_n_min < top_min
  let top_min = top_n_min
end
echo "top_max_v = $&top_max"
echo "top_min_v = $&top_min"
.endc
.end
