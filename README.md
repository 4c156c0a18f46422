# ratio-sar

ratio-sar is a 10-bit, 1 MS/s fully differential SAR ADC hard macro for IHP SG13G2, built
from sg13_lv devices at 1.2 V, for an automotive sensor hub that wakes the converter, takes a
burst of samples and powers it down. Its capacitor DAC ports the split-MSB array of
"Design Automation of Analog to Digital Converters based on Geometric Programming"
(Purushothaman, Chapter 4): the MSB capacitor is removed and three unit capacitors make the
LSB, so each side holds 515 cap_cmim units instead of 1024. The design is explained in
[doc/architecture.rst](doc/architecture.rst).

```text
 VINP VINN ──> sample_boot (x2) ──VG──> cdac (2 x 515 cap_cmim) ──TOPP/TOPN──> comparator
                    ^ TRACK              ^ DACP/DACN, RUN   ^ VCM, VGT            | CMPP/CMPN
 CLK, EN ──> sar_wake ──GCLK, RST_N──> sar_core (VDDD_SW) <──────────────────────┘
                 │ SLEEP, FAST          │ DATA[9:0], DONE
                 └──> core_power, vcm_gen
```

| Port | Direction | Meaning |
|---|---|---|
| VINP, VINN | analog in | 0 to Vref each, common mode Vref / 2 |
| REFP, REFN | analog in | reference, 1.0 V and 0 V |
| CLK | in | 20 MHz conversion clock, 20 clocks a conversion |
| EN | in | asynchronous enable, low for power-down |
| DATA[9:0] | out | last code, offset binary, 512 from vin = 0; low in power-down |
| DONE | out | high for one clock when DATA changes |
| VDDA, VDDD, VSS | supply | 1.08 V to 1.32 V |

## Results

Every figure below comes from one whole sign-off run of the revision aa66c24, whose circuits,
layout, logic and benches are the same as this revision's: `bash .ci/run` on a clean clone
with an empty HOME, held to 2 cores with taskset, which runs `signoff run` on
signoff/cdac.toml and signoff/sar_adc.toml. Both ended in SIGNOFF PASS. The cdac is its drawn
and extracted netlist (layout/cdac.tcl and doc/cdac_layout.png) in every convert, cdac and
model bench, the logic runs as sg13g2 stdcells (the Yosys netlists in the convert runs, the
stock flow's final netlists in the sleep bench and the two LSB convert runs), and the other
analog blocks are schematics. The model's figures come from the model with its parameters
from block runs at the same corner. The datasheet (doc/datasheet.rst) has the same figures
with its curves, and the whole report is `build/signoff/sar_adc/report.json` after a run.

| Row | Limit | Result | Corner | Source | State |
|---|---|---|---|---|---|
| convert_typical | 3 LSB | 0 LSB at every level, both conversions | typical | transistors, extracted cdac | met |
| convert_corners | 3 LSB | 0 LSB at typical and slow, 1 LSB at fast (27, 135, 889 and 997 for 26, 134, 890 and 998) | all | transistors, extracted cdac | met |
| wake | 1200 ns | 1048.5 ns (fast) to 1049.2 ns (slow) | all | transistors, extracted cdac | met |
| active_power | 180 uW | 45.5 to 49.5 uW | typical | transistors, extracted cdac | met |
| powerdown_current | 3 uA | 1.25 uA, with the decap leakage bound | fast | schematic, the flow's logic netlist | met |
| comparator_delay | 5 ns | 3.04 ns, worst of common modes 0.35 to 0.65 V | slow | schematic | met |
| comparator_offset | 2.0 mV | 1.61 mV sigma over 30 samples | typical | schematic | met |
| comparator_noise | 500 uV rms | 83 to 145 uV rms (estimate from .noise) | all | schematic | met |
| array_dnl | 0.9 LSB | 0.339 (typical) to 0.370 LSB (slow, fast), worst of 100 draws; 0.370 LSB on the cdac alone | all | model, extracted cdac | met |
| model_sndr | 56 dB | 60.74 dB, worst of the same draws | typical | model | met |
| model_sndr_stretch | 58 dB | 60.74 dB | typical | model | met (stretch) |
| model_inl_stretch | 1 LSB | 0.28 to 0.32 LSB | all | model | met (stretch) |
| model_agreement | 1 LSB | 0 LSB at typical and slow, 1 LSB at the four outer levels at fast | all | model against transistors | met |
| logic_bench | 0 | 0 failures, RTL and netlist | - | Icarus | met |
| logic_reset | 0 | 0 unknown outputs | - | Icarus, netlist | met |
| flow_routing | 0 | 0 violations, both blocks | - | stock flow | met |
| flow_slack_slow | 0 ns | 0.012 ns (sar_core, trial flop to DACP[0]) | slow, 5 % derate | stock flow | met |
| flow_slack_fast | 0 ns | 0.133 ns (hold, sar_wake) | fast, 5 % derate | stock flow | met |

Project rows from the same run:

| Row | Limit | Result | Bench, configuration |
|---|---|---|---|
| convert_lsb | 0 LSB | 0 LSB at the middles of codes 511 and 512 | convert_lsb (the flow's logic netlist), typical |
| wake_routed | 1200 ns | 1049.2 ns | convert_lsb, typical |
| comparator_hold | 1 | 1 at every corner | comparator |
| sample_boot_settle | 0.5 mV | 0.115 mV (fast, full-scale step) | sample_boot |
| sample_boot_stress | 1.65 V | 1.38 V (fast) | sample_boot |
| sample_boot_leak | 0.1 uA | 0.045 uA (fast) | sample_boot |
| vcm_wake_error | 20 mV | 0.89 mV (slow) | vcm_wake |
| vcm_boost_stress | 1.65 V | 1.49 V (fast) | vcm_wake |
| vcm_sleep_leak | 0.2 uA | 0.001 uA (fast) | vcm_wake |
| msb_residue | 0.25 LSB | 0.036 LSB (fast) | cdac_settle, signoff/cdac.toml |
| dac_tau | 3.1 ns | 2.00 ns (slow) | cdac_settle, signoff/cdac.toml |
| transfer | 0.2 LSB | 0.041 to 0.059 LSB at codes 512, 511, 134 and 135 | cdac_transfer, signoff/cdac.toml |
| transfer_566 | 0.2 LSB | 0.080 to 0.110 LSB at codes 566 and 567 | cdac_transfer, signoff/cdac.toml |
| topswitch_ron | 2 kohm | 0.85 kohm (slow) | topswitch, signoff/cdac.toml |
| topswitch_leak | 0.5 LSB | 0.0081 LSB (fast) | topswitch, signoff/cdac.toml |

The cdac rows are judged on the extracted netlist at every corner in signoff/cdac.toml, which
also judges DRC (zero errors), LVS (a match) and array_dnl on the cdac alone.

Every convert run goes through to its last DONE with one simulator setting, chgtol = 1e-15
at reltol = 5e-4 with a 1 Tohm node shunt, chosen on the stop families and the sweeps in
runs/ (doc/architecture.rst). The fast codes lean 1 LSB toward mid-scale at the four outer
levels, from the comparator's kick on the top plates during the decision (review X1); the
residue row that will judge it is not built yet (`residue_error` in `signoff/pending`).
active_uw includes at most 0.014 uW carried by the node shunts.

The drawn cdac is 341.2 x 241.4 um (82,366 um2, from the GDS of the same run), with every
group of both arrays centred on its array (`make layout-check` prints each group's offset).
Four planted faults are caught in the same run: the comparator's open latch by
comparator_hold, the undersized boot capacitor of sample_boot by model_sndr, the late
comparator window in sar_core by logic_bench, and one p9 unit drawn on p8 by the cdac's
transfer row.

The CI run held to 2 cores took 110.9 minutes (6,651 s), and half of its user plus system
CPU is 108.2 minutes (12,988 s). A sweep of all 32 convert runs shared the other six cores
for its first 39 minutes. A later CI run on 8 cores of df73b8c (docs only after aa66c24)
passed both configurations in 37.6 minutes, against the 30-minute aim, and half of its user
plus system CPU is 114.6 minutes, since each run costs more CPU on a fully loaded machine. The 32 convert runs took 456 to 535 s of CPU at typical (two
conversions), 257 to 289 s at slow, 241 to 265 s at fast and 373 to 383 s for the two
convert_lsb levels on the flow's netlist, of which the model's block runs took 4.4 to 7.0 s
a run. A frame still costs more than the 150 s that would leave room below the 110 minutes,
which stays open as `convert_cpu` in `signoff/pending`. The flow takes 143 s of CPU in the
build and its bench under a second, and the model bench 11 s a corner.

## Running it

The project needs ngspice 45, Yosys with read_slang, Magic, the IHP SG13G2 PDK under
`$PDK_ROOT` and `signoff`, the project's sign-off tool, which must be installed on the machine. Only a run
whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`.

```sh
python3 -m pip install -r requirements.txt && make          # set up, build the logic netlists and run the flow
make convert-typical                                        # one conversion at the typical corner
make test                                                   # unit tests and the whole sign-off
```

`bash .ci/run` does all three from a fresh clone. `make` synthesizes the logic and runs the stock
OpenROAD flow on both logic blocks (`make flow-netlists`, about 2.5 minutes), whose final
netlists the sleep bench and the LSB convert runs simulate. `make test` runs the unit tests,
the own layout checks of the drawn cdac (`make layout-check`, which draws it first with
`make layout`) and both configurations, signoff/cdac.toml and signoff/sar_adc.toml, each
ending in its own verdict line. Runs that are too long for CI are make targets whose output
is kept in `runs/`: `make sleep-no-header`, `make step`, `make convert-en-late`, `make families`
(short runs around every recorded simulator stop, under today's and the chosen setting),
`make sweep` (every convert run for each candidate simulator setting), `make sweep-compare`
(the chosen setting's codes against the tight reference's, run by run), `make settings-check`
(the chosen setting against half of every tolerance and of the maximum step), `make benchmark`
(CPU of one convert run at each corner), `make crossings` (the block benches at the crossings
of the corner ranges) and `make model-codes` (the model's codes against a recorded sweep).
`make datasheet-plots` draws the datasheet's curves from runs it makes itself, and
`make layout-png` draws doc/cdac_layout.png from the GDS.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the top level sar_adc |
| rtl/ | sar_wake and sar_core in SystemVerilog |
| scripts/ | synthesis script, the stock flow's configuration, the SPICE writer for the stdcell netlists, the datasheet's plots, the experiment, sweep and stop-family runners |
| benches/ | ngspice decks, and the convert, model, logic and flow command benches with the logic testbenches |
| ratio_sar/ | the model and its block runs, and the measurement code (codes, edges, power, DNL and INL, spectrum, logic and flow reports) used by the benches |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| tests/ | unit tests of the measurement code, the logic bench, planted faults, experiment patches and test inputs |
| doc/ | datasheet, architecture, model, design review, design failures, and the datasheet's curves |
| layout/ | the Magic script that draws the cdac, and the own KLayout checks |
| runs/ | recorded runs outside CI |
