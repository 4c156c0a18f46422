* Double-tail dynamic comparator with a set-reset output latch

* Preamp, integrates the input difference onto DP and DN while CLK is high
.subckt comparator_preamp INP INN CLK DP DN VDD VSS
* tail switch, 1u keeps the pair near weak inversion for gain
XMT tail CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* input pair, 21 um2 a side for offset
* NMOS because a 0.5 um NMOS still conducts at 0.35 V common mode at ss and -40 C,
* while a PMOS pair would be nearly off at 0.65 V and 1.08 V.
XM1 DP INP tail VSS sg13_lv_nmos w=42u l=0.5u ng=1 ad=12.18p as=12.18p pd=84.58u ps=84.58u
XM2 DN INN tail VSS sg13_lv_nmos w=42u l=0.5u ng=1 ad=12.18p as=12.18p pd=84.58u ps=84.58u
* reset of DP and DN to VDD, minimum size
XMRP DP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMRN DN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
.ends comparator_preamp

.subckt comparator INP INN CLK OUTP OUTN VDD VSS
* clock inverter for the latch tail, 1u/0.5u since it drives only the 0.5u tail gate and a short wire
XMCP CLKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMCN CLKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* preamp
Xpre INP INN CLK DP DN VDD VSS comparator_preamp

* latch tail, 0.5u limits the crowbar current while DP and DN fall
XMLT ltail CLKB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* cross-coupled PMOS, 4u/0.26u because their mismatch counts most in the latch
XMLP1 LP LN ltail VDD sg13_lv_pmos w=4u l=0.26u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMLP2 LN LP ltail VDD sg13_lv_pmos w=4u l=0.26u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* cross-coupled NMOS, small since their mismatch hardly counts
XMLN1 LP LN VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMLN2 LN LP VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* latch inputs, hold LP and LN low in reset, 4u/0.5u for mismatch and a late release
XMSP LP DP VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMSN LN DN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u

* Latch node capacitors. Without them the latch regenerated inside one simulator step
* after the linear fall of DP and DN, Newton failed on the kit's MOSFETs, and the
* whole-macro run stopped (doc/failures.rst).
XCLP LP VSS cap_cmim w=2u l=2u  $ one DAC unit, enough to keep the flip over several steps
XCLN LN VSS cap_cmim w=2u l=2u  $ same as LP, so the latch stays balanced

* Inverters give LP and LN the same load whatever the held state, which the
* set-reset latch gates would not (it moved the trip point by 0.2 mV). The weak
* NMOS puts their trip point above the common-mode bump of LP and LN.
XMIP1 LPB LP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMIP2 LPB LP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMIN1 LNB LN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMIN2 LNB LN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* set-reset latch, OUTP = NAND(LPB, OUTN), 1.5u for the flop input and wire
XMOP1 OUTP LPB VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMOP2 OUTP OUTN VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMOP3 OUTP LPB op1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMOP4 op1 OUTN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMON1 OUTN LNB VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMON2 OUTN OUTP VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMON3 OUTN LNB on1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMON4 on1 OUTP VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u

* wire estimates
Cw_clk CLK VSS 5f
Cw_clkb CLKB VSS 2f
Cw_dp DP VSS 2f
Cw_dn DN VSS 2f
Cw_lp LP VSS 1f
Cw_ln LN VSS 1f
.ends comparator
