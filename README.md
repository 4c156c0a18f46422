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

RESULTS_TABLE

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
