* cdac: split-MSB capacitor DAC, both arrays with their switches

* binary unit groups, one cap_cmim per unit so that every unit draws its own mismatch
.subckt cdac_unit2 PLUS MINUS
XC1 PLUS MINUS cap_cmim w=2u l=2u
XC2 PLUS MINUS cap_cmim w=2u l=2u
.ends cdac_unit2

.subckt cdac_unit4 PLUS MINUS
X1 PLUS MINUS cdac_unit2
X2 PLUS MINUS cdac_unit2
.ends cdac_unit4

.subckt cdac_unit8 PLUS MINUS
X1 PLUS MINUS cdac_unit4
X2 PLUS MINUS cdac_unit4
.ends cdac_unit8

.subckt cdac_unit16 PLUS MINUS
X1 PLUS MINUS cdac_unit8
X2 PLUS MINUS cdac_unit8
.ends cdac_unit16

.subckt cdac_unit32 PLUS MINUS
X1 PLUS MINUS cdac_unit16
X2 PLUS MINUS cdac_unit16
.ends cdac_unit32

.subckt cdac_unit64 PLUS MINUS
X1 PLUS MINUS cdac_unit32
X2 PLUS MINUS cdac_unit32
.ends cdac_unit64

.subckt cdac_unit128 PLUS MINUS
X1 PLUS MINUS cdac_unit64
X2 PLUS MINUS cdac_unit64
.ends cdac_unit128

.subckt cdac_unit256 PLUS MINUS
X1 PLUS MINUS cdac_unit128
X2 PLUS MINUS cdac_unit128
.ends cdac_unit256

* One bottom-plate driver, a NAND for the PMOS gate and a NOR for the NMOS gate. BIT alone
* switches both during conversion, so break before make comes from skew: the device that turns
* an output off is wide and alone, and the pair that turns the other on is narrow, with BIT at the
* rail so that the inner node must swing first. The skewed thresholds keep the order on slow BIT
* edges too. RUN low turns both outputs off, and RUN_N comes from one inverter per array.
.subckt cdac_driver NODE BIT RUN RUN_N REFP REFN VDD VSS wn=0.15u nlen=0.13u wp=0.15u plen=0.13u

* PMOS gate, NAND of RUN and BIT
XMP_PR pgate RUN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u  $ RUN falling turns both outputs off, no race
XMP_PB pgate BIT VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u  $ break, lifts the largest PMOS gate past REFP - Vtp first
XMN_PR pgate RUN pmid VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u  $ make, minimum
XMN_PB pmid BIT VSS VSS sg13_lv_nmos w=0.15u l=0.26u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u  $ make, long so the PMOS gate falls after the NOR has broken

* NMOS gate, NOR of RUN_N and BIT
XMP_NB nmid BIT VDD VDD sg13_lv_pmos w=0.15u l=0.26u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u  $ make, long so the NMOS gate rises after the NAND has broken
XMP_NR ngate RUN_N nmid VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u  $ make, minimum
XMN_NR ngate RUN_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u  $ RUN_N rising turns both outputs off, no race
XMN_NB ngate BIT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u  $ break, pulls the NMOS gate under Vtn first

* output pair, sized per node from the instance
XMP_OUT NODE pgate REFP REFP sg13_lv_pmos w={wp} l={plen} ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
XMN_OUT NODE ngate REFN VSS sg13_lv_nmos w={wn} l={nlen} ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
.ends cdac_driver

* One array with its switches. CBIT sets node C during conversion.
.subckt cdac_array VIN VG TOP bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 CBIT RUN REFP REFN VDD VSS

* binary nodes, top plate on TOP
XC9 TOP p9 cdac_unit256
XC8 TOP p8 cdac_unit128
XC7 TOP p7 cdac_unit64
XC6 TOP p6 cdac_unit32
XC5 TOP p5 cdac_unit16
XC4 TOP p4 cdac_unit8
XC3 TOP p3 cdac_unit4
XC2 TOP p2 cdac_unit2
XC1 TOP p1 cap_cmim w=2u l=2u

* LSB bridge, two units to the floating node v1, then one each to B and C
XCV1 TOP v1 cdac_unit2
XCB v1 pb cap_cmim w=2u l=2u
XCC v1 pc cap_cmim w=2u l=2u

* input switches, width in proportion to each node
XMS_p9 p9 VG VIN VSS sg13_lv_nmos w=20u l=0.13u ad=5.8p as=5.8p pd=40.58u ps=40.58u
XMS_p8 p8 VG VIN VSS sg13_lv_nmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u
XMS_p7 p7 VG VIN VSS sg13_lv_nmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u
XMS_p6 p6 VG VIN VSS sg13_lv_nmos w=2.5u l=0.13u ad=0.725p as=0.725p pd=5.58u ps=5.58u
XMS_p5 p5 VG VIN VSS sg13_lv_nmos w=1.25u l=0.13u ad=0.3625p as=0.3625p pd=3.08u ps=3.08u
XMS_p4 p4 VG VIN VSS sg13_lv_nmos w=0.62u l=0.13u ad=0.1798p as=0.1798p pd=1.82u ps=1.82u
XMS_p3 p3 VG VIN VSS sg13_lv_nmos w=0.31u l=0.13u ad=0.0899p as=0.0899p pd=1.2u ps=1.2u
XMS_p2 p2 VG VIN VSS sg13_lv_nmos w=0.16u l=0.13u ad=0.0464p as=0.0464p pd=0.9u ps=0.9u
XMS_p1 p1 VG VIN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u  $ minimum width
XMS_pb pb VG VIN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u  $ minimum width
XMS_pc pc VG VIN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u  $ minimum width
XMS_v1 v1 VG VIN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u  $ minimum, v1 floats in conversion

* RUN_N for the NOR gates of the drivers
XMP_RUN run_n RUN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u  $ eleven NOR inputs
XMN_RUN run_n RUN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u

* Drivers, each R times its node capacitance near 1 ns or less. The tracks add 20 to 30 fF
* to every node from p5 down, so the small nodes take channels of 1 um at most.
XD_p9 p9 bit9 RUN run_n REFP REFN VDD VSS cdac_driver wn=1.4u nlen=0.13u wp=5u plen=0.13u
XD_p8 p8 bit8 RUN run_n REFP REFN VDD VSS cdac_driver wn=0.85u nlen=0.13u wp=2.8u plen=0.13u
XD_p7 p7 bit7 RUN run_n REFP REFN VDD VSS cdac_driver wn=0.45u nlen=0.13u wp=1.4u plen=0.13u
XD_p6 p6 bit6 RUN run_n REFP REFN VDD VSS cdac_driver wn=0.17u nlen=0.15u wp=0.6u plen=0.13u
XD_p5 p5 bit5 RUN run_n REFP REFN VDD VSS cdac_driver wn=0.15u nlen=0.35u wp=0.5u plen=0.13u
XD_p4 p4 bit4 RUN run_n REFP REFN VDD VSS cdac_driver wn=0.15u nlen=0.5u wp=0.25u plen=0.13u
XD_p3 p3 bit3 RUN run_n REFP REFN VDD VSS cdac_driver wn=0.15u nlen=0.75u wp=0.15u plen=0.15u
XD_p2 p2 bit2 RUN run_n REFP REFN VDD VSS cdac_driver wn=0.15u nlen=1u wp=0.15u plen=0.25u
XD_p1 p1 bit1 RUN run_n REFP REFN VDD VSS cdac_driver wn=0.15u nlen=1u wp=0.15u plen=0.25u
XD_pb pb bit0 RUN run_n REFP REFN VDD VSS cdac_driver wn=0.15u nlen=1u wp=0.15u plen=0.25u
XD_pc pc CBIT RUN run_n REFP REFN VDD VSS cdac_driver wn=0.15u nlen=1u wp=0.15u plen=0.25u

.ends cdac_array

.subckt cdac VINP VINN VGP VGN TOPP TOPN VCM VGT REFP REFN
+ DACP9 DACP8 DACP7 DACP6 DACP5 DACP4 DACP3 DACP2 DACP1 DACP0
+ DACN9 DACN8 DACN7 DACN6 DACN5 DACN4 DACN3 DACN2 DACN1 DACN0 RUN VDD VSS

* arrays, node C of P held at REFN and of N at REFP to centre code 512 on vin = 0
XP VINP VGP TOPP DACP9 DACP8 DACP7 DACP6 DACP5 DACP4 DACP3 DACP2 DACP1 DACP0 VSS RUN REFP REFN VDD VSS cdac_array
XN VINN VGN TOPN DACN9 DACN8 DACN7 DACN6 DACN5 DACN4 DACN3 DACN2 DACN1 DACN0 VDD RUN REFP REFN VDD VSS cdac_array

* top-plate switches, gate boosted to VCM + VDD
XMT_P TOPP VGT VCM VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u  $ under 2 kohm at slow and -40 C
XMT_N TOPN VGT VCM VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u

* reference decoupling, 20 pF
* The bond wire's 1 nH against a small on-chip decap rang near 4 GHz with a Q of about 4
* at every switching event. 20 pF brings the Q to about 1 with the 5 ohm source.
XCREF1 REFP REFN cap_cmim w=26u l=26u
XCREF2 REFP REFN cap_cmim w=26u l=26u
XCREF3 REFP REFN cap_cmim w=26u l=26u
XCREF4 REFP REFN cap_cmim w=26u l=26u
XCREF5 REFP REFN cap_cmim w=26u l=26u
XCREF6 REFP REFN cap_cmim w=26u l=26u
XCREF7 REFP REFN cap_cmim w=26u l=26u
XCREF8 REFP REFN cap_cmim w=26u l=26u
XCREF9 REFP REFN cap_cmim w=26u l=26u
XCREF10 REFP REFN cap_cmim w=26u l=26u
XCREF11 REFP REFN cap_cmim w=26u l=26u
XCREF12 REFP REFN cap_cmim w=26u l=26u
XCREF13 REFP REFN cap_cmim w=26u l=26u
XCREF14 REFP REFN cap_cmim w=26u l=26u
XCREF15 REFP REFN cap_cmim w=26u l=26u
XCREF16 REFP REFN cap_cmim w=26u l=26u
XCREF17 REFP REFN cap_cmim w=26u l=26u
XCREF18 REFP REFN cap_cmim w=26u l=26u
XCREF19 REFP REFN cap_cmim w=26u l=26u
XCREF20 REFP REFN cap_cmim w=26u l=26u

.ends cdac
