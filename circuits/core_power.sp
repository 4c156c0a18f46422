* core_power: header, decoupling and output clamps of the switched SAR core
.subckt core_power VDDD VDDD_SW SLEEP TRACK TRACK_TOP RUN CMP_CLK
+ DACP9 DACP8 DACP7 DACP6 DACP5 DACP4 DACP3 DACP2 DACP1 DACP0
+ DACN9 DACN8 DACN7 DACN6 DACN5 DACN4 DACN3 DACN2 DACN1 DACN0
+ DATA9 DATA8 DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0 DONE VSS

* Header
XMH VDDD_SW SLEEP VDDD VDDD sg13_lv_pmos w=16u l=0.15u ng=8 ad=2.32p as=2.32p pd=20.6u ps=20.6u
* 8 fingers of 2 um: about 40 ohm on, 0.15 um length trims the off-leakage at fast and hot

* Decoupling, NMOS gate capacitance on the switched rail
XMD1 VSS VDDD_SW VSS VSS sg13_lv_nmos w=20u l=5u ng=4 ad=2.9p as=2.9p pd=23u ps=23u
XMD2 VSS VDDD_SW VSS VSS sg13_lv_nmos w=20u l=5u ng=4 ad=2.9p as=2.9p pd=23u ps=23u
XMD3 VSS VDDD_SW VSS VSS sg13_lv_nmos w=20u l=5u ng=4 ad=2.9p as=2.9p pd=23u ps=23u
XMD4 VSS VDDD_SW VSS VSS sg13_lv_nmos w=20u l=5u ng=4 ad=2.9p as=2.9p pd=23u ps=23u
* 400 um2 of gate, about 3 pF, holds a clock edge's charge within 50 mV

* Clamps, one minimum NMOS per net leaving the core
XC1 TRACK SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XC2 TRACK_TOP SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XC3 RUN SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XC4 CMP_CLK SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XC5 DONE SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCP9 DACP9 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCP8 DACP8 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCP7 DACP7 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCP6 DACP6 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCP5 DACP5 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCP4 DACP4 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCP3 DACP3 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCP2 DACP2 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCP1 DACP1 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCP0 DACP0 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCN9 DACN9 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCN8 DACN8 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCN7 DACN7 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCN6 DACN6 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCN5 DACN5 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCN4 DACN4 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCN3 DACN3 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCN2 DACN2 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCN1 DACN1 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCN0 DACN0 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCD9 DATA9 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCD8 DATA8 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCD7 DATA7 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCD6 DATA6 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCD5 DATA5 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCD4 DATA4 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCD3 DATA3 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCD2 DATA2 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCD1 DATA1 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCD0 DATA0 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
.ends core_power
