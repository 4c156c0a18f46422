cdac top-plate switch resistance and off-leakage droop

* supplies and reference, REFP and REFN through 5 ohm and 1 nH
VDD vdd 0 {vdd}
VLSB lsb 0 {vref/512}
VREFP refp_src 0 {vref}
RREFP refp_src refp_l 5
LREFP refp_l refp 1n
VREFN refn_src 0 0
RREFN refn_src refn_l 5
LREFN refn_l refn 1n

* vin = 0 through 1 kohm
VINP vinp_src 0 {vref/2}
RINP vinp_src vinp 1k
VINN vinn_src 0 {vref/2}
RINN vinn_src vinn 1k

* VCM stiff here, so that the test current does not move it
VVCM vcm_src 0 0.5
RVCM vcm_src vcm 50

* 10 uA through the P switch for the operating point only
ITEST 0 topp PWL(0 10u 1p 0)

* gate levels, VGT = VCM + VDD, 50 ohm and 1 ns edges
VGP vgp_src 0 PWL(0 {vref/2+vdd} 110n {vref/2+vdd} 111n 0 780n 0 781n {vref/2+vdd} 910n {vref/2+vdd} 911n 0)
RGP vgp_src vgp 50
VGN vgn_src 0 PWL(0 {vref/2+vdd} 110n {vref/2+vdd} 111n 0 780n 0 781n {vref/2+vdd} 910n {vref/2+vdd} 911n 0)
RGN vgn_src vgn 50
VGT vgt_src 0 PWL(0 {0.5+vdd} 100n {0.5+vdd} 101n 0 780n 0 781n {0.5+vdd} 900n {0.5+vdd} 901n 0)
RGT vgt_src vgt 50

* code 512 in the first frame, code 0 in the second (top plate P near 0 V)
VRUNIN run_in 0 PWL(0 0 119n 0 120n {vdd} 770n {vdd} 771n 0 919n 0 920n {vdd})
VP9IN p9_in 0 PWL(0 0 119n 0 120n {vdd} 770n {vdd} 771n 0)
VLOW low_in 0 0
XBRUN run run_in vdd 0 sg13g2_buf_4
XBP9 dacp9 p9_in vdd 0 sg13g2_buf_1
XBN dac_run run_in vdd 0 sg13g2_buf_4
XBLOW dac_low low_in vdd 0 sg13g2_buf_4

XDUT vinp vinn vgp vgn topp topn vcm vgt refp refn
+ dacp9 dac_low dac_low dac_low dac_low dac_low dac_low dac_low dac_low dac_low
+ dac_low dac_run dac_run dac_run dac_run dac_run dac_run dac_run dac_run dac_run
+ run vdd 0 cdac

.options method=gear reltol=1e-4
.save v(lsb) v(topp) v(topn) v(vcm)

.control
op
let ron = (v(topp) - v(vcm)) / 10e-6 / 1000
echo "ron_kohm = $&ron"

tran 0.5n 1570n
rusage time
let lsb_v = v(lsb)[0]

* top plates near VCM, the usual case
meas tran top_start find v(topp) at=170n
meas tran top_end find v(topp) at=770n
let droop = abs(top_end - top_start) / lsb_v
echo "leak_lsb = $&droop"
meas tran topn_start find v(topn) at=170n
meas tran topn_end find v(topn) at=770n
let droop_n = abs(topn_end - topn_start) / lsb_v
echo "leak_n_lsb = $&droop_n"

* top plate P held near 0 V for 600 ns, a bound that no conversion reaches
meas tran low_start find v(topp) at=970n
meas tran low_end find v(topp) at=1570n
let droop_low = abs(low_end - low_start) / lsb_v
echo "top_low_v = $&low_start"
echo "leak_top_low_lsb = $&droop_low"
.endc
.end
