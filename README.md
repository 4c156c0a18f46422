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

Every figure below comes from one whole sign-off run (`bash .ci/run` on a clean clone with an
empty HOME, held to 2 cores with taskset, which runs `signoff run signoff/sar_adc.toml`) of the
revision f3ba418, whose circuits, layout and benches are the same as this revision's. The logic runs as synthesized stdcells and the cdac as its drawn and
extracted netlist (layout/cdac.tcl and doc/cdac_layout.png) in every convert, convert_lsb and
cdac bench. The other blocks are schematics, and the model is not built, so no figure comes
from the model. The whole report is `build/signoff/sar_adc/report.json` and `spec/table.md`
after a run.

| Row | Limit | Result | Corner | State |
|---|---|---|---|---|
| convert_typical | 3 LSB | 1 LSB (999 for 998 at vin = 0.9502 V in the first conversion), 0 LSB at every other level and conversion | typical | met |
| convert_corners | 3 LSB | 1 LSB at typical, 0 LSB at slow, 1 LSB at fast | all | met |
| wake | 1200 ns | 1048.5 ns (fast) to 1049.2 ns (slow) | all | met |
| active_power | 180 uW | 45.3 to 49.5 uW | typical | met |
| powerdown_current | 3 uA | 0.93 uA | fast | met |
| comparator_delay | 5 ns | 3.04 ns, worst of common modes 0.35 to 0.65 V | slow | met |
| comparator_offset | 2.0 mV | 1.61 mV sigma over 30 samples | typical | met |
| comparator_noise | 500 uV rms | 83 to 144 uV rms (estimate from .noise) | all | met |
| array_dnl, model_sndr, model_agreement | | model not built | | pending |
| logic_bench, logic_reset, flow rows | | not built | | pending |

Every convert run goes through to its last DONE, with chgtol = 1e-15 at reltol = 5e-4 and a
1 Tohm node shunt (doc/architecture.rst). The 10 Gohm shunt used before also sat on the inner
node of every cap_cmim and leaked each top plate through 19.5 Mohm, and with it the slow and
fast codes leaned toward mid-scale by up to 2 LSB; with 1 Tohm the slow codes are exact and the fast
ones lean by 1 LSB at the four outer levels (27 for 26, 135 for 134, 889 for 890, 997 for
998), which experiment decks trace to the comparator's last decisions (doc/failures.rst,
`residue_error` in `signoff/pending`). active_uw includes at most 0.014 uW carried by the
shunts. The planted
comparator fault (tests/faults/comparator_open_latch.patch) is caught by comparator_hold, and
the layout fault of the cdac (one p9 unit moved to p8) by the transfer row at 1.03 to 1.04 LSB.

Project rows, from the same run and from signoff/cdac.toml in the same CI:

| Row | Limit | Result | Bench |
|---|---|---|---|
| convert_lsb | 0 LSB | 0 LSB at the middles of codes 511 and 512 | convert_lsb, typical |
| comparator_hold | 1 | 1 at every corner | comparator |
| sample_boot_settle | 0.5 mV | 0.115 mV (fast, full-scale step) | sample_boot |
| sample_boot_leak | 0.1 uA | 0.045 uA (fast) | sample_boot |
| sample_boot_stress | 1.65 V | 1.38 V (fast) | sample_boot |
| msb_settling | 0.25 LSB | 0.035 LSB (fast, extracted) | cdac_settle |
| dac_tau | 3.1 ns | 1.50 ns (typical, extracted) | cdac_settle |
| dac_transfer | 0.2 LSB | 0.082 LSB at codes 512, 511, 134 and 135 (typical, extracted) | cdac_transfer |
| transfer | 0.2 LSB | 0.074 to 0.095 LSB (extracted, every corner) | cdac_transfer, signoff/cdac.toml |
| transfer_566 | 0.2 LSB | 0.043 to 0.069 LSB at codes 566 and 567 (extracted, every corner) | cdac_transfer, signoff/cdac.toml |
| topswitch_ron | 2 kohm | 0.85 kohm | topswitch, slow |
| topswitch_leak | 0.5 LSB | 0.0080 LSB | topswitch, fast |
| vcm_wake_error | 20 mV | 0.88 mV (slow) | vcm_wake |
| vcm_boost_stress | 1.65 V | 1.48 V (fast) | vcm_wake |
| vcm_sleep_leak | 0.2 uA | 0.001 uA | vcm_wake, fast |

The CI run held to 2 cores took 102.3 minutes (6,138 s), inside the 120 minute limit but past
the 100 minutes that leave room for the model's runs and the flow. For its first 55 minutes
two sweeps of three convert runs each and two runs of the settings check shared the other six
cores. The previous such run (556d9aa, with the 10 Gohm shunt and a sweep on the other cores
for its first 51 minutes) took 113.4 minutes. The 32 convert runs took 10,395 s of CPU in all:
444 to 551 s at typical (two conversions), 251 to 277 s at slow, 214 to 240 s at fast and 221
to 231 s for the two convert_lsb levels (one conversion each). The typical runs are past the
300 s budget of one run, and every frame is past the 150 s that would keep the CI near 100
minutes once the model's runs are added. That stays open as `convert_cpu` in
`signoff/pending`, and doc/failures.rst has the attempts and a profile of one frame, in which
the logic's clock path at every CLK edge takes most of the time.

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
