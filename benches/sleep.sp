* sleep bench: the macro with EN low and CLK running
.include $ROOT/circuits/sar_adc.sp

Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vdd}
Vrefp refp_src 0 {vref}
Rrefp refp_src refp_l 5
Lrefp refp_l refp 1n
Vrefn refn_src 0 0
Rrefn refn_src refn_l 5
Lrefn refn_l refn 1n

* Mid-scale input, so that neither side rests on a rail
Vinp inp_src 0 {vref/2}
Rinp inp_src vinp 1k
Vinn inn_src 0 {vref/2}
Rinn inn_src vinn 1k

Vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
Rclk clk_src clk 50
Ven en_src 0 0
Ren en_src en 50

Xadc vinp vinn refp refn clk en d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdda vddd 0 sar_adc

.ic v(xadc.vddd_sw)=0 v(xadc.cmpp)=0
* Array nodes float in sleep; 1 Tohm to ground lets the operating point solve
.options method=gear maxord=2 reltol=1e-4 rshunt=1e12
.save i(vvdda) i(vvddd) i(vrefp)
.tran 0.5n 0.8u 0 1n

.control
run

* Leakage after the first clocks have settled
meas tran idda avg i(vvdda) from=0.3u to=0.8u
meas tran iddd avg i(vvddd) from=0.3u to=0.8u
meas tran irefp avg i(vrefp) from=0.3u to=0.8u
let supply = -(idda + iddd + irefp) * 1e6
echo "supply_ua = $&supply"
let analog = -idda * 1e6
let digital = -iddd * 1e6
let reference = -irefp * 1e6
echo "vdda_ua = $&analog"
echo "vddd_ua = $&digital"
echo "refp_ua = $&reference"
.endc
.end
