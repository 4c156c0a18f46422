* Comparator fixture: supplies, DAC top plates, clock and logic load
* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* DAC top plates, 3.3 pF each, biased through 10 Mohm (33 us, far longer than a run)
Vsp srcp 0 {vcm+vdiff/2}
Vsn srcn 0 {vcm-vdiff/2}
Ctp srcp inp 3.3p
Ctn srcn inn 3.3p
Rbp srcp inp 10Meg
Rbn srcn inn 10Meg

* clock, as from the SAR logic
Vck ckin 0 pulse(0 {vdd} 2n 1n 1n 24n 50n)
Xbuf clk ckin vddd 0 sg13g2_buf_2

Xdut inp inn clk outp outn vdda 0 comparator

* logic inputs, sampled on CLK falling
Cwp outp 0 10f
Cwn outn 0 10f
Xinv clkn clk vddd 0 sg13g2_inv_1
Xffp qp qpn clkn outp vddd vddd 0 sg13g2_dfrbp_1
Xffn qn qnn clkn outn vddd vddd 0 sg13g2_dfrbp_1

* Start from the opposite decision, so the first decision moves OUTP.
.ic v(outp)=0 v(outn)={vdd}
