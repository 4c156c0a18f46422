* sample_boot: bootstrapped gate drive for one side's input switches
.subckt sample_boot VIN VG TRACK VDD VSS

* late copy of TRACK
* The bottom plate may only move while VG can follow the top plate. We hold it at VSS until
* late rises (0.8 ns after TRACK at typical), and after TRACK falls the VG discharge waits for
* late to fall (2.2 ns), so that the cascode never sees VIN + VDD against a grounded tail.
XMP_LATE1 late_n TRACK VDD VDD sg13_lv_pmos w=0.3u l=0.5u ad=0.087p as=0.087p pd=1.18u ps=1.18u  $ slow, low leakage
XMN_LATE1 late_n TRACK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u  $ minimum, low leakage
XC_LATE late_n VSS cap_cmim w=6u l=6u  $ sets both delays
XMP_LATE2 late late_n VDD VDD sg13_lv_pmos w=0.5u l=0.3u ad=0.145p as=0.145p pd=1.58u ps=1.58u  $ low leakage
XMN_LATE2 late late_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u

* charge = NAND(TRACK, late)
XMP_CHARGE1 charge TRACK VDD VDD sg13_lv_pmos w=0.3u l=0.5u ad=0.087p as=0.087p pd=1.18u ps=1.18u  $ weak, slows the bottom plate's fall
XMP_CHARGE2 charge late VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u  $ full drive once late falls
XMN_CHARGE1 charge TRACK charge_mid VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN_CHARGE2 charge_mid late VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XC_CHARGE charge_mid VSS cap_cmim w=2u l=2u  $ stack node, against switching kicks
XMP_CONNECT connect charge VDD VDD sg13_lv_pmos w=0.5u l=0.3u ad=0.145p as=0.145p pd=1.58u ps=1.58u  $ low leakage
XMN_CONNECT connect charge VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u

* discharge = NOR(TRACK, late)
XMP_NOR1 nor_mid late VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMP_NOR2 discharge TRACK nor_mid VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XC_NOR nor_mid VDD cap_cmim w=2u l=2u  $ stack node, against switching kicks
XMN_NOR1 discharge TRACK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u  $ low leakage
XMN_NOR2 discharge late VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u  $ low leakage
XMP_ARM armed_n discharge VDD VDD sg13_lv_pmos w=0.5u l=0.3u ad=0.145p as=0.145p pd=1.58u ps=1.58u  $ low leakage
XMN_ARM armed_n discharge VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XC_ARM armed_n VSS cap_cmim w=3u l=3u  $ holds against the pass_gate swing

* boot capacitor, 3.6 pF, MIM top plate on the boosted side
XC1 boot_top boot_bottom cap_cmim w=20u l=20u
XC2 boot_top boot_bottom cap_cmim w=20u l=20u
XC3 boot_top boot_bottom cap_cmim w=20u l=20u
XC4 boot_top boot_bottom cap_cmim w=20u l=20u
XC5 boot_top boot_bottom cap_cmim w=20u l=20u
XC6 boot_top boot_bottom cap_cmim w=20u l=20u
CPLATE boot_bottom VSS 40f  $ Metal5 plate to substrate, estimate

* recharge while TRACK is low
XMN_CHG boot_bottom charge VSS VSS sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u  $ sinks the VG charging current at turn-on
XMP_CHG VDD VG boot_top boot_top sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u  $ refills within the off time

* boosted gate path
XMP_PASS VG pass_gate boot_top boot_top sg13_lv_pmos w=5u l=0.2u ad=1.45p as=1.45p pd=10.58u ps=10.58u  $ VG follows the top plate closely, L for leakage
XMP_OFF pass_gate VG boot_top boot_top sg13_lv_pmos w=0.3u l=0.3u ad=0.087p as=0.087p pd=1.18u ps=1.18u  $ weak, loses to XMN_ON
XMP_RELEASE pass_gate armed_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u  $ opens XMP_PASS before the discharge
XMN_ON pass_gate TRACK boot_bottom VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMN_HOLD pass_gate VG boot_bottom VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u  $ only holds, low leakage

* bottom plate to VIN
XMN_IN boot_bottom VG VIN VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u  $ small, limits the pull on VIN at turn-off
XMN_PRE boot_bottom connect VIN VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ lifts the plate while VG is still low

* discharge, cascoded against VIN + VDD on VG
XMN_CAS VG VDD tail VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMN_DIS tail discharge VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMP_TAIL tail discharge VDD VDD sg13_lv_pmos w=0.3u l=0.3u ad=0.087p as=0.087p pd=1.18u ps=1.18u  $ keeps tail at VDD while tracking
XC_TAIL tail VSS cap_cmim w=2u l=2u  $ against the discharge edge

* wire estimates
CW_TOP boot_top VSS 5f
CW_BOTTOM boot_bottom VSS 5f
.ends sample_boot
