* sar_adc: top level of the ratio-sar macro
.subckt sar_adc VINP VINN REFP REFN CLK EN
+ DATA9 DATA8 DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0 DONE VDDA VDDD VSS

* Always-on logic
Xwake CLK EN GCLK RST_N SLEEP FAST VDDD VSS sar_wake

* Switched core and its supply
Xcore GCLK RST_N CMPP CMPN TRACK TRACK_TOP RUN CMP_CLK
+ DACP9 DACP8 DACP7 DACP6 DACP5 DACP4 DACP3 DACP2 DACP1 DACP0
+ DACN9 DACN8 DACN7 DACN6 DACN5 DACN4 DACN3 DACN2 DACN1 DACN0
+ DATA9 DATA8 DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0 DONE VDDD_SW VSS sar_core
Xpower VDDD VDDD_SW SLEEP TRACK TRACK_TOP RUN CMP_CLK
+ DACP9 DACP8 DACP7 DACP6 DACP5 DACP4 DACP3 DACP2 DACP1 DACP0
+ DACN9 DACN8 DACN7 DACN6 DACN5 DACN4 DACN3 DACN2 DACN1 DACN0
+ DATA9 DATA8 DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0 DONE VSS core_power

* Sampling
XbootP VINP VGP TRACK VDDA VSS sample_boot
XbootN VINN VGN TRACK VDDA VSS sample_boot

* DAC
Xdac VINP VINN VGP VGN TOPP TOPN VCM VGT REFP REFN
+ DACP9 DACP8 DACP7 DACP6 DACP5 DACP4 DACP3 DACP2 DACP1 DACP0
+ DACN9 DACN8 DACN7 DACN6 DACN5 DACN4 DACN3 DACN2 DACN1 DACN0 RUN VDDA VSS cdac
Xvcm REFP REFN EN FAST TRACK_TOP VCM VGT VDDA VSS vcm_gen

* Comparator, TOPN on the positive input so that CMPP high keeps the trial bit
Xcmp TOPN TOPP CMP_CLK CMPP CMPN VDDA VSS comparator

* Wire estimates, logic outputs across the macro
Cw_track TRACK VSS 20f
Cw_track_top TRACK_TOP VSS 20f
Cw_run RUN VSS 30f
Cw_cmp_clk CMP_CLK VSS 15f
Cw_cmpp CMPP VSS 10f
Cw_cmpn CMPN VSS 10f
Cw_gclk GCLK VSS 15f
Cw_rst_n RST_N VSS 10f
Cw_sleep SLEEP VSS 30f
Cw_fast FAST VSS 15f
Cw_p9 DACP9 VSS 30f
Cw_p8 DACP8 VSS 30f
Cw_p7 DACP7 VSS 30f
Cw_p6 DACP6 VSS 30f
Cw_p5 DACP5 VSS 30f
Cw_p4 DACP4 VSS 30f
Cw_p3 DACP3 VSS 30f
Cw_p2 DACP2 VSS 30f
Cw_p1 DACP1 VSS 30f
Cw_p0 DACP0 VSS 30f
Cw_n9 DACN9 VSS 30f
Cw_n8 DACN8 VSS 30f
Cw_n7 DACN7 VSS 30f
Cw_n6 DACN6 VSS 30f
Cw_n5 DACN5 VSS 30f
Cw_n4 DACN4 VSS 30f
Cw_n3 DACN3 VSS 30f
Cw_n2 DACN2 VSS 30f
Cw_n1 DACN1 VSS 30f
Cw_n0 DACN0 VSS 30f
.ends sar_adc
