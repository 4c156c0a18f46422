Comparator testbench
.param vcm=0.5
.param vdiff=1m
.param vdi={0.75*vdd}

.include ../circuits/comparator.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* KLU breaks .noise
.options sparse method=gear reltol=1e-4

.include comparator_fixture.sp

* Preamp copy for .noise, at its operating point halfway through integration
* (DP and DN fall from VDD to about VDD/2 before the latch takes over). DP and DN
* are held at vdi and their currents are the output, 1 V per A. The input is
* applied to INP alone, which for a symmetric pair gives the same differential
* output as a differential input of that size.
Vnd vddn 0 {vdd}
Vnck nck 0 {vdd}
Vnin nin 0 dc {vcm} ac 1
Vnref nref 0 {vcm}
Xnpre nin nref nck ndp ndn vddn 0 comparator_preamp
Vndp ndp 0 {vdi}
Vndn ndn 0 {vdi}
Hndp nop 0 Vndp 1
Hndn non 0 Vndn 1

.control
* noise spectrum of the preamp
noise v(nop,non) vnin dec 20 1k 100G
set noise_plot = noise1

save v(clk) v(outp) v(outn) v(qp) v(qn) v(inp) v(inn) i(vdda) v(vdda) v(xdut.dp) v(xdut.dn)

* Each common mode gets its own trip point, so the overdrive is 1 mV in every
* mismatch sample. cm = 0 keeps the vcm parameter.
foreach cm 0 0.35 0.65
  if $cm > 0
    alterparam vcm = $cm
  end

  * trip point, to 0.1 mV
  set trip_steps = 8
.include comparator_trip.sp
  let offset_mv = trip * 1e3
  set offset = "$&offset_mv"

  * two decisions at 1 mV overdrive
  let overdrive = trip + 1e-3
  set overdrive = "$&overdrive"
  alterparam vdiff = $overdrive
  reset
  tran 20p 76n
  meas tran supply find v(vdda) at=1n
  let half_value = supply / 2
  let high_value = 0.9 * supply
  let low_value = 0.1 * supply
  set half = "$&half_value"
  set high = "$&high_value"
  set low = "$&low_value"
  meas tran t_clk when v(clk)=$half rise=1
  meas tran t_out when v(outp)=$half rise=1
  meas tran t_fall when v(clk)=$half fall=1
  let delay = (t_out - t_clk) * 1e9

  * R9: the decision must stay put through CLK falling, the reset and the next decision
  meas tran outp_min min v(outp) from=$&t_fall to=76n
  meas tran outn_max max v(outn) from=$&t_fall to=76n
  meas tran qp_held find v(qp) at=40n
  meas tran qn_held find v(qn) at=40n
  if outp_min < $high
    set hold = 0
  end
  if outn_max > $low
    set hold = 0
  end
  if qp_held < $half
    set hold = 0
  end
  if qn_held > $half
    set hold = 0
  end

  if $cm > 0
    let tag = $cm * 1000
    echo "offset_mv_cm$&tag = $offset"
    echo "delay_ns_cm$&tag = $&delay"
    if delay > $worst
      set worst = "$&delay"
    end
  else
    set hold = 1
    set worst = "$&delay"
    echo "offset_mv = $offset"
    echo "delay_ns_nominal = $&delay"

    * preamp integration time, CLK rising to the DP/DN midpoint at half supply
    let dcm = (v(xdut.dp) + v(xdut.dn)) / 2
    meas tran t_mid when dcm=$half fall=1
    let t_int = t_mid - t_clk
    set t_int = "$&t_int"
    let t_int_ps = t_int * 1e12
    echo "t_int_ps = $&t_int_ps"

    * energy of one decision and its reset, leakage idle and after a decision
    meas tran charge integ i(vdda) from=1.5n to=51.5n
    meas tran i_idle avg i(vdda) from=0.2n to=1.5n
    meas tran i_held avg i(vdda) from=18n to=26n
    let energy_fj = -charge * supply * 1e15
    let idle_na = -i_idle * 1e9
    let held_na = -i_held * 1e9
    let power_uw = 10 * energy_fj * 1e-3 + 0.5 * idle_na * 1e-3 * supply
    echo "energy_fj = $&energy_fj"
    echo "power_uw = $&power_uw"
    echo "idle_na = $&idle_na"
    echo "held_na = $&held_na"

    * kickback left on the top plates by one decision and its reset
    let vdiff_in = v(inp) - v(inn)
    let vcm_in = (v(inp) + v(inn)) / 2
    meas tran vd_before find vdiff_in at=1.5n
    meas tran vd_after find vdiff_in at=51.5n
    meas tran vc_before find vcm_in at=1.5n
    meas tran vc_after find vcm_in at=51.5n
    let kickback_uv = abs(vd_after - vd_before) * 1e6
    let kickback_cm_mv = abs(vc_after - vc_before) * 1e3
    echo "kickback_uv = $&kickback_uv"
    echo "kickback_cm_mv = $&kickback_cm_mv"
  end
end
echo "delay_ns = $worst"
echo "hold_ok = $hold"

* Noise estimate. The preamp integrates onto DP and DN for t_int, a window whose
* power response is sinc^2(pi f t_int), so the input-referred density of the
* biased preamp is weighted by it and integrated. The latch's own noise, divided
* by the preamp gain, is left out.
setplot $noise_plot
let f = frequency
let x = pi * f * $t_int
let weighted = inoise_spectrum * inoise_spectrum * (sin(x) / x) * (sin(x) / x)
let n = length(f)
let steps = f[1,n-1] - f[0,n-2]
let pairs = weighted[1,n-1] + weighted[0,n-2]
let noise_uv = sqrt(mean(steps * pairs) * (n - 1) / 2) * 1e6
let density_nv = inoise_spectrum[120] * 1e9
echo "noise_uv = $&noise_uv"
echo "note: noise_uv is an estimate from .noise of the preamp at its integration bias"
echo "noise_density_nv = $&density_nv"
.endc
.end
