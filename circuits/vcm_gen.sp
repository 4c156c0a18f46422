* vcm_gen: gated VCM divider with fast start, and the top-plate gate booster
.subckt vcm_gen REFP REFN EN FAST TRACK_TOP VCM VGT VDD VSS

* control inverses
XMP_EN en_n EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMN_EN en_n EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMP_FAST fast_n FAST VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN_FAST fast_n FAST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMP_TT track_n TRACK_TOP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN_TT track_n TRACK_TOP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u

* Main divider, about 78 kohm for 13 uA from REFP. It is rppd because its resistance
* moves by under 9 % over the corners, while rhigh falls to 0.6 of its typical value
* at the fast corner and 125 C.
XMP_MAIN REFP en_n main_top REFP sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ about 1.2 kohm, matches the NMOS
XR_MAIN_TOP main_top VCM VSS rppd w=0.5u l=73.7u b=0 m=1  $ 37.5 kohm, minimum width to keep it short
XR_MAIN_BOT VCM main_bot VSS rppd w=0.5u l=73.7u b=0 m=1  $ same as the top leg, for the ratio
XMN_MAIN main_bot EN REFN VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u

* fast-start divider, same ratio at a quarter of the impedance
XMP_FST REFP fast_n fast_top REFP sg13_lv_pmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u
XR_FAST_TOP fast_top VCM VSS rppd w=1u l=31.4u b=0 m=1  $ 8.1 kohm, 1 um wide so the width spread upsets the ratio half as much
XR_FAST_BOT VCM fast_bot VSS rppd w=1u l=31.4u b=0 m=1  $ same as the top leg, for the ratio
XMN_FST fast_bot FAST REFN VSS sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u

* VCM decoupling
XC_VCM VCM VSS cap_cmim w=26u l=26u

* Booster. boot_top is precharged to VDD while TRACK_TOP is low and rides on
* VCM while it is high. VGT sits on a cascode and every well on the boosted
* side follows boot_top, so gate, drain and source stay within VDD of each other.
XC_BOOT boot_top boot_bottom cap_cmim w=18u l=18u
XMN_BOT boot_bottom track_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMP_PRE VDD VGT boot_top boot_top sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMN_VCM boot_bottom VGT VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMP_PASS VGT pass_gate boot_top boot_top sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMP_UP pass_gate TRACK_TOP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMN_ON pass_gate TRACK_TOP boot_bottom VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMN_CAS VGT VDD tail VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN_DIS tail track_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP_TAIL tail track_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u

* wire estimates
CW_VCM VCM VSS 20f
CW_VGT VGT VSS 10f
CW_BOOT_TOP boot_top VSS 5f
CW_BOOT_BOTTOM boot_bottom VSS 25f  $ Metal5 plate to substrate
.ends vcm_gen
