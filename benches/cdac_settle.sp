cdac MSB settling, mid-scale and near full-scale inputs

* supplies and reference, REFP and REFN through 5 ohm and 1 nH
VDD vdd 0 {vdd}
VHALF half 0 {vdd/2}
VLSB lsb 0 {vref/512}
VREFP refp_src 0 {vref}
RREFP refp_src refp_l 5
LREFP refp_l refp 1n
VREFN refn_src 0 0
RREFN refn_src refn_l 5
LREFN refn_l refn 1n

* input through 1 kohm: vin = 0 in the first frame, 0.95 V in the second
.param vinp2 = {vref/2 + 0.475}
.param vinn2 = {vref/2 - 0.475}
VINP vinp_src 0 PWL(0 {vref/2} 300n {vref/2} 301n {vinp2})
RINP vinp_src vinp 1k
VINN vinn_src 0 PWL(0 {vref/2} 300n {vref/2} 301n {vinn2})
RINN vinn_src vinn 1k

* VCM from a source with the divider's Thevenin resistance
VVCM vcm_src 0 0.5
RVCM vcm_src vcm 20k

* bootstrapped gate levels, VIN + VDD, 50 ohm and 1 ns edges
VGP vgp_src 0 PWL(0 {vref/2+vdd} 125n {vref/2+vdd} 126n 0 310n 0 311n {vinp2+vdd} 525n {vinp2+vdd} 526n 0)
RGP vgp_src vgp 50
VGN vgn_src 0 PWL(0 {vref/2+vdd} 125n {vref/2+vdd} 126n 0 310n 0 311n {vinn2+vdd} 525n {vinn2+vdd} 526n 0)
RGN vgn_src vgn 50
VGT vgt_src 0 PWL(0 {0.5+vdd} 100n {0.5+vdd} 101n 0 305n 0 306n {0.5+vdd} 500n {0.5+vdd} 501n 0)
RGT vgt_src vgt 50

* logic drivers: RUN and the MSB trial switch together
VRUNIN run_in 0 PWL(0 0 150n 0 151n {vdd} 300n {vdd} 301n 0 550n 0 551n {vdd})
XBRUN run run_in vdd 0 sg13g2_buf_4
XBP9 dacp9 run_in vdd 0 sg13g2_buf_1
VLOW low_in 0 0
VHIGH high_in 0 {vdd}
XBLOW dac_low low_in vdd 0 sg13g2_buf_4
XBHIGH dac_high high_in vdd 0 sg13g2_buf_4

XDUT vinp vinn vgp vgn topp topn vcm vgt refp refn
+ dacp9 dac_low dac_low dac_low dac_low dac_low dac_low dac_low dac_low dac_low
+ dac_low dac_high dac_high dac_high dac_high dac_high dac_high dac_high dac_high dac_high
+ run vdd 0 cdac

.options method=gear reltol=1e-4
.save v(lsb) v(topp) v(topn) v(run) v(half)
+ v(xdut.xp.p9) v(xdut.xp.p8) v(xdut.xp.p7) v(xdut.xp.p6) v(xdut.xp.p5) v(xdut.xp.p4)
+ v(xdut.xp.p3) v(xdut.xp.p2) v(xdut.xp.p1) v(xdut.xp.pb) v(xdut.xp.pc)
+ v(xdut.xn.p9) v(xdut.xn.p8) v(xdut.xn.p7) v(xdut.xn.p6) v(xdut.xn.p5) v(xdut.xn.p4)
+ v(xdut.xn.p3) v(xdut.xn.p2) v(xdut.xn.p1) v(xdut.xn.pb) v(xdut.xn.pc)

.control
tran 0.5n 700n
rusage time
let lsb_v = v(lsb)[0]
let vdiff = v(topp) - v(topn)

* mid-scale frame
meas tran t_switch when v(run)=v(half) rise=1
let t_check = t_switch + 23.5e-9
meas tran v_check find vdiff at=$&t_check
meas tran v_final avg vdiff from=280n to=300n
let residue = abs(v_check - v_final) / lsb_v
echo "msb_residue_lsb = $&residue"

* node time constants from the 10 to 90 % edge
let t_before = t_switch - 1e-9
let tau_worst = 0
foreach node p9 p8 p7 p6 p5 p4 p3 p2 p1 pb pc
  meas tran v_start find v(xdut.xp.$node) at=$&t_before
  meas tran v_end avg v(xdut.xp.$node) from=280n to=300n
  let th10 = v_start + 0.1 * (v_end - v_start)
  let th90 = v_start + 0.9 * (v_end - v_start)
  meas tran t10 when v(xdut.xp.$node)=$&th10 cross=1 td=$&t_before
  meas tran t90 when v(xdut.xp.$node)=$&th90 cross=1 td=$&t_before
  let tau = (t90 - t10) / ln(9) * 1e9
  echo "tau_p_{$node}_ns = $&tau"
  if tau > tau_worst
    let tau_worst = tau
  end
end
foreach node p9 p8 p7 p6 p5 p4 p3 p2 p1 pb pc
  meas tran v_start find v(xdut.xn.$node) at=$&t_before
  meas tran v_end avg v(xdut.xn.$node) from=280n to=300n
  let th10 = v_start + 0.1 * (v_end - v_start)
  let th90 = v_start + 0.9 * (v_end - v_start)
  meas tran t10 when v(xdut.xn.$node)=$&th10 cross=1 td=$&t_before
  meas tran t90 when v(xdut.xn.$node)=$&th90 cross=1 td=$&t_before
  let tau = (t90 - t10) / ln(9) * 1e9
  echo "tau_n_{$node}_ns = $&tau"
  if tau > tau_worst
    let tau_worst = tau
  end
end
echo "tau_worst_ns = $&tau_worst"

* near full-scale frame, where the top plates step by about 490 LSB
meas tran t_switch2 when v(run)=v(half) rise=2
let t_check2 = t_switch2 + 23.5e-9
meas tran v_check2 find vdiff at=$&t_check2
meas tran v_final2 avg vdiff from=680n to=700n
let residue2 = abs(v_check2 - v_final2) / lsb_v
echo "msb_residue_fullscale_lsb = $&residue2"
.endc
.end
