Comparator delay against overdrive
.param vcm=0.5
.param vdiff=1m

.include ../circuits/comparator.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include comparator_fixture.sp

.options sparse method=gear reltol=1e-4

.control
save v(clk) v(outp) v(outn) v(vdda)

foreach cm 0.35 0.5 0.65
  alterparam vcm = $cm

  * A finer trip point than the comparator bench's, because 0.1 mV of overdrive is
  * the size of that bench's last step
  set trip_steps = 14
.include comparator_trip.sp
  set trip_point = "$&trip"

  foreach uv 100 300 1000 3000 10000 30000 100000
    let overdrive = $trip_point + $uv * 1e-6
    set overdrive = "$&overdrive"
    alterparam vdiff = $overdrive
    reset
    tran 20p 20n
    meas tran supply find v(vdda) at=1n
    let half_value = supply / 2
    set half = "$&half_value"
    meas tran t_clk when v(clk)=$half rise=1
    meas tran t_out when v(outp)=$half rise=1
    let delay = (t_out - t_clk) * 1e9
    let tag = $cm * 1000
    echo "delay_ns_cm{$&tag}_uv$uv = $&delay"
  end
end
.endc
.end
