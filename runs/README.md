# Recorded runs

Runs too long for CI, each kept with its output. All are runs at the typical corner unless the
file says otherwise, and the last column says which state of the design each one ran on.

| File | Target | What it shows | State of the design when run |
|---|---|---|---|
| sleep_no_header.txt | `make sleep-no-header` | the sleep bench at the fast corner with the core on VDDD and no header or clamps (review R1), on the flow's logic netlist with the decap bound of the sleep bench: 8.76 uA, against 1.25 uA with the header | the flow's netlist in the sleep bench (e7e80cd); the first record, 4.65 uA against 1.18 uA, was on the Yosys netlist before the 20 pF reference decoupling |
| step.txt | `make step` | a full-scale input step between two frames (review R4): top plates between -0.102 V and 1.036 V, inside -0.3 V and VDD + 0.3 V | before the 20 pF reference decoupling and the convert tolerances; not rerun since |
| convert_en_late.txt | `make convert-en-late` | EN rising 0.2 ns before a CLK falling edge (review R10): code 566 at vin = 0.10645 V, exact, first valid DONE 1076 ns after EN | before the 20 pF reference decoupling and the convert tolerances; not rerun since |
| benchmark.txt | `make benchmark` | CPU of one convert run at vin = 0.10645 V (review R7), with eight runs sharing the 8-core machine: 468 s at typical (two conversions), 268 s at slow and 252 s at fast (one conversion each), against a 300 s budget | the schematic cdac with trtol = 14 and the default chgtol, before the lean driver and the gated registers |
| settings_check.txt | `make settings-check` | the chosen convert settings (Gear, reltol = 5e-4, trtol = 14, chgtol = 1e-15, KLU, 1 Tohm node shunt, 2 ns maximum step) against half of every tolerance and of the maximum step at the slow corner, at vin = -0.7373 V and 0.9502 V: the same codes (134 and 998, both ideal) and the same wake (1049.2 ns), with the DONE edges 0.1 ns apart; 297 to 300 s of CPU against 596 to 606 s, with eight or more runs sharing the machine | the extracted cdac with the v1 mend and the latch capacitors (a064421) |
| families.txt | `make families` (SETTINGS="today chgtol_mid shunt12"), run under shunt12 by `FAMILY_RUN=shunt12` and for the _before families under today by `scripts/families.sh 3 --pair` | the stop families under today's setting (chgtol = 10 fC, 10 Gohm node shunt), under chgtol_mid (chgtol = 1e-15 at reltol = 5e-4 with the 10 Gohm shunt) and under the chosen shunt12 (the same with a 1 Tohm shunt): no member of any family stops under the chosen setting; under today's the two header gate families stop in 4 of 6 members each, and on the netlist before the lean driver and the gated registers powerup_slow_before, rppd_slow_before and tail_lsb_high_before stop in 8 of 27, 2 of 9 and 2 of 6 while tail_lsb_low_before stops in none, for which the make target exits with an error; the refp families on the comparator before its latch capacitors stop in 6 and 1 of 9 under chgtol_mid; the same families on the design stop in no member under any setting | the extracted cdac with the v1 mend and the latch capacitors (the circuits of 4940203); the today and chgtol_mid runs of the families on the design and of the refp_before families were made at d41cefd with the same circuits, the rest at 20b1dee to 57c3096; the report was written at 47d50ef |
| sweep_chgtol_mid.txt | `make sweep CANDIDATES=chgtol_mid` | every convert run with the setting chosen before the node shunt was raised (10 Gohm): all 32 go through; code error 0 LSB at typical, up to 1 LSB at slow and 2 LSB at fast; 588 to 670 s of CPU at typical (two frames), 304 to 341 s at slow and 274 to 296 s at fast, with 14 or more runs sharing the 8 cores, so the CPU is high | the extracted cdac with the v1 mend and the latch capacitors (2642120, the circuits of 4940203) |
| sweep_shunt12.txt | `make sweep CANDIDATES=shunt12` (JOBS=6, beside a CI held to the other 2 cores) | every convert run with the chosen setting (chgtol = 1e-15 at reltol = 5e-4 with a 1 Tohm node shunt) on the common-centroid drawing: all 32 go through; code error 0 LSB at typical (both conversions, the two LSB levels included) and at slow, and 1 LSB at fast at vin = -0.94824, -0.7373, 0.73926 and 0.9502 V, each toward mid-scale; model_error_lsb equal to the code error in every run; active_uw 45.5 to 49.5 uW; 490 to 537 s of CPU at typical (two frames), 290 to 306 s at slow and 252 to 264 s at fast | the compact common-centroid cdac (aa66c24); the record before it, on the earlier drawing at 57c3096, read the same codes but for 999 for 998 at typical and 0.9502 V |
| sweep_shunt12_tight.txt | `make sweep CANDIDATES=shunt12_tight` | every convert run with the tight reference for the chosen setting (reltol = 3e-4, chgtol = 1e-15, 1 Tohm node shunt): 31 of 32 go through with the same codes as the chosen setting; the typical run at vin = -0.31543 V lost its operating point (gmin stepping, source stepping and the transient operating point all failed, node refp_l) and the typical run at 0.31738 V needed the transient operating point; 661 to 715 s of CPU at typical (two frames), 331 to 380 s at slow and 291 to 315 s at fast, with 6 to 15 runs sharing the 8 cores | the extracted cdac with the v1 mend and the latch capacitors (57c3096, the circuits of 4940203) |
| sweep_chgtol.txt | `make sweep CANDIDATES=chgtol` | every convert run with the tight reference of the setting chosen before the node shunt was raised (10 Gohm), chgtol = 1e-15 at reltol = 3e-4: all 32 go through; 655 to 718 s of CPU at typical (two frames), 388 to 423 s at slow and 319 to 358 s at fast, with eight runs on six cores beside a CI run on the other two | the extracted cdac with the v1 mend and the latch capacitors (d41cefd, whose local changes were docs and the open list; the circuits of 4940203) |
| model_codes.txt | `make model-codes` | the model's code, with each corner's block runs and no mismatch or noise, against the transistors' code of every conversion in sweep_shunt12.txt: equal at slow, 1 LSB apart at typical (999 for 998 at vin = 0.9502 V in the first frame) and at fast at the four outer levels, where the transistors lean toward mid-scale; the block runs took 4.4 to 5.4 s of CPU at each corner | the model at the revision on the record's first line, on the circuits of cb6b884, against the codes of 57c3096 |
| sweep_compare.txt | `make sweep-compare` | the chosen setting's codes against the tight reference's, conversion by conversion: the same code in all 42 conversions that both made; the two conversions of the typical run at vin = -0.31543 V have no reference code, since that reference run lost its operating point, so the target exits with an error | sweep_shunt12.txt and sweep_shunt12_tight.txt; the same code in all 44 conversions of sweep_chgtol_mid.txt and sweep_chgtol.txt under the 10 Gohm shunt, in this file at 20b1dee |
| sweep_trtol14_klu.txt | `make sweep CANDIDATES=trtol14_klu` | every convert run (10 levels at each corner and the two LSB levels at typical, two frames at typical) with the chosen settings: all 32 go through, 230 to 490 s of CPU each with eight runs sharing the machine | the schematic cdac, before the lean driver and the gated registers |
| sweep_trtol20_klu.txt | `make sweep CANDIDATES=trtol20_klu` | the same runs with trtol = 20: three stop (typical vin = -0.10449 V, slow 0.52832 V and 0.95020 V), each as the comparator latch flips inside one step | the schematic cdac, before the lean driver and the gated registers |
| families_rppd_tail.txt | `make families` | the stop families under today's setting (chgtol = 10 fC) and under chgtol = 1e-15 at reltol = 1e-3: 1 to 2 members stop in three families under today's and none under the other | the extracted cdac with the rppd divider and the 0.5 um latch tail, before the lean driver and the gated registers |
| families_v1_mend.txt | `make families` with the v1 mend applied as an experiment patch | the six stop families under today's setting and under chgtol = 1e-15 at reltol = 5e-4: the two header gate families stop in 3 of 6 members each under today's (at 16.7 to 17.0 ns, while the core powers up) and the other four in none, and no member stops under chgtol = 1e-15 | the drawing mended at v1, without the latch capacitors and with the 2/1 um comparator clock inverter (both changed at 4940203) |
| sweep_chgtol_mid_v1_mend.txt | `make sweep CANDIDATES=chgtol_mid` with the v1 mend applied as an experiment patch | every convert run with chgtol = 1e-15 at reltol = 5e-4: 30 of 32 go through, and the typical runs at vin = -0.52637 V and 0.31738 V stop at 811.58 and 961.56 ns at refp_l; 448 to 485 s of CPU at typical (two frames), 265 to 288 s at slow and 232 to 248 s at fast, with eight runs sharing six cores | the drawing mended at v1, without the latch capacitors (in the design since 4940203) |
| crossings.txt | `make crossings` | the six block benches and the sleep bench at the crossings of the corner ranges (ff at 1.08 V and 125 C with bcs passives, ss at 1.08 V and -40 C with bcs passives, ff at 1.32 V and 125 C with wcs passives): every row met, the closest being comparator delay 2.54 ns at ss with bcs passives, vcm_boost_stress 1.54 V at ff with wcs passives, sample_boot settling 0.112 mV and dac tau 1.96 ns at ff and 1.08 V, and powerdown current 1.18 uA at ff with wcs passives | the rppd VCM divider that is in the design now, with the schematic cdac, the 1 um latch tail and the interlocked driver; not rerun since the extracted cdac, the lean driver and the gated registers went into the benches |

The first line of a record names the revision it ran on. Records written before the runs folder was left out of its
local-changes flag (the sweeps) may carry that flag only because the record itself was being written.
