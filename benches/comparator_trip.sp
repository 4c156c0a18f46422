* Comparator trip point, a binary search over +-12.8 mV in trip_steps halvings
  set lo = -12.8e-3
  set hi = 12.8e-3
  * repeat takes its count when the enclosing foreach is parsed, before trip_steps is set
  set halving = 0
  while $halving < $trip_steps
    let mid_value = ($lo + $hi) / 2
    set mid = "$&mid_value"
    alterparam vdiff = $mid
    reset
    tran 20p 9n
    meas tran outp_end find v(outp) at=8.5n
    meas tran outn_end find v(outn) at=8.5n
    if outp_end > outn_end
      set hi = "$mid"
    else
      set lo = "$mid"
    end
    let next = $halving + 1
    set halving = "$&next"
  end
  let trip = ($lo + $hi) / 2
