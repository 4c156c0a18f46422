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

Every figure below comes from one whole sign-off run (`bash .ci/run` on a clean clone, which
runs `signoff run signoff/sar_adc.toml`) of the circuits and benches of this revision, on the
schematic, with the synthesized logic as stdcells. No
layout is drawn yet and the model is not built, so no figure is extracted or from the model.
The whole report is `build/signoff/sar_adc/report.json` and `spec/table.md` after a run.

| Row | Limit | Result | Corner | State |
|---|---|---|---|---|
| convert_typical | 3 LSB | 0 LSB at the 7 of 10 levels that ran through; 3 runs stopped | typical | pending |
| convert_corners | 3 LSB | 0 LSB at slow, vin = 0.10645 V; 9 slow and 10 fast runs stopped | slow, fast | pending |
| wake | 1200 ns | 1049 ns (typical), 1049.7 ns (slow) | all | pending |
| active_power | 180 uW | 55.2 to 57.4 uW | typical | pending |
| powerdown_current | 3 uA | 1.18 uA | fast | met |
| comparator_delay | 5 ns | 2.54 ns, worst of common modes 0.35 to 0.65 V | slow | met |
| comparator_offset | 2.0 mV | 1.53 mV sigma over 30 samples | typical | met |
| comparator_noise | 500 uV rms | 82 to 144 uV rms (estimate from .noise) | all | met |
| array_dnl, model_sndr, model_agreement | | model not built | | pending |
| logic_bench, logic_reset, flow rows | | not built | | pending |

"Stopped" means that ngspice ended the transient with "timestep too small" at a clock edge,
so the run gave no code. Every run that went through converted to its ideal code. The
failure, and the candidate fix found after this run, are in doc/failures.rst. The planted
comparator fault (tests/faults/comparator_open_latch.patch) was caught by comparator_hold.

Project rows, from the same run:

| Row | Limit | Result | Bench |
|---|---|---|---|
| convert_lsb | 0 LSB | 0 LSB at the middles of codes 511 and 512 | convert, typical |
| comparator_hold | 1 | 1 at every corner | comparator |
| sample_boot_settle | 0.5 mV | 0.115 mV (fast, full-scale step) | sample_boot |
| sample_boot_leak | 0.1 uA | 0.045 uA (fast) | sample_boot |
| msb_settling | 0.25 LSB | 0.047 LSB (fast) | cdac_settle |
| dac_tau | 3.1 ns | 1.96 ns (slow) | cdac_settle |
| dac_transfer | 0.2 LSB | 0.039 LSB | cdac_transfer, typical |
| topswitch_ron | 2 kohm | 0.85 kohm | topswitch, slow |
| topswitch_leak | 0.5 LSB | 0.0086 LSB | topswitch, fast |
| vcm_wake_error | 20 mV | 0.72 mV (typical) | vcm_wake |
| vcm_sleep_leak | 0.2 uA | 0.001 uA | vcm_wake, fast |

CPU time of one convert run on one core, with 8 runs in parallel (review R7): 922 to
1014 s at typical and 970 s at slow (the one slow run that went through). That is about
3.2 times the 5 minute budget. Every fast run stopped before 0.3 us. The run uses Gear
integration with reltol = 3e-4, because the default tolerances stopped at clock edges, and
the default sparse solver, because KLU's operating point failed in the sleep bench.

## Running it

The project needs ngspice 45, Yosys with read_slang, the IHP SG13G2 PDK under `$PDK_ROOT`
and `signoff`, the project's sign-off tool, which must be installed on the machine. Only a run
whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`.

```sh
python3 -m pip install -r requirements.txt && make          # set up, build the logic netlists
make convert-typical                                        # one conversion at the typical corner
make test                                                   # unit tests and the whole sign-off
```

`bash .ci/run` does all three from a fresh clone. Runs that are too long for CI are make
targets whose output is kept in `runs/`: `make sleep-no-header`, `make step` and
`make convert-en-late`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the top level sar_adc |
| rtl/ | sar_wake and sar_core in SystemVerilog |
| scripts/ | synthesis script, the SPICE writer for the stdcell netlists, the experiment runner |
| benches/ | ngspice decks and the convert command bench |
| ratio_sar/ | measurement code (codes, edges, power) used by the benches |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| tests/ | unit tests of the measurement code, planted faults and experiment patches |
| doc/ | architecture, design review, design failures |
| runs/ | recorded runs outside CI |
