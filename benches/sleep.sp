* sleep bench: the macro with EN low and CLK running
.include $ROOT/build/flow/sar_adc_routed.sp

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

Xadc vinp vinn refp refn clk en d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdda vddd 0 sar_adc_routed

* Decap leakage, as an upper bound. The flow fills with fill cells alone, so the blocks hold no
* decap, but we still carry the leakage of sg13g2_decap_8 over each block's free area at 40 %
* utilization: 151 cells on sar_core's VDDD_SW and 30 on sar_wake's VDDD, each block's as one
* NMOS and one PMOS of the same total gate area.
XMdecap_core_n 0 xadc.vddd_sw 0 0 sg13_lv_nmos w=126.84u l=1.0u ng=302
+ ad=2.4100e-11 as=4.3126e-11 pd=2.4160e-04 ps=4.5904e-04
XMdecap_core_p xadc.vddd_sw 0 xadc.vddd_sw xadc.vddd_sw sg13_lv_pmos w=302.00u l=1.0u ng=302
+ ad=5.7380e-11 as=1.0268e-10 pd=4.1676e-04 ps=8.0936e-04
XMdecap_wake_n 0 vddd 0 0 sg13_lv_nmos w=25.20u l=1.0u ng=60
+ ad=4.7880e-12 as=8.5680e-12 pd=4.8000e-05 ps=9.1200e-05
XMdecap_wake_p vddd 0 vddd vddd sg13_lv_pmos w=60.00u l=1.0u ng=60
+ ad=1.1400e-11 as=2.0400e-11 pd=8.2800e-05 ps=1.6080e-04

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
