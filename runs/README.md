# Recorded runs

Runs too long for CI, each kept with its output. All are schematic runs at the typical corner
unless the file says otherwise.

| File | Target | What it shows | State of the design when run |
|---|---|---|---|
| sleep_no_header.txt | `make sleep-no-header` | the sleep bench at the fast corner with the core on VDDD and no header or clamps (review R1): 4.65 uA, against 1.18 uA with the header | before the 20 pF reference decoupling, which does not leak |
| step.txt | `make step` | a full-scale input step between two frames (review R4): top plates between -0.102 V and 1.036 V, inside -0.3 V and VDD + 0.3 V | before the 20 pF reference decoupling and the convert tolerances; not rerun since |
| convert_en_late.txt | `make convert-en-late` | EN rising 0.2 ns before a CLK falling edge (review R10): code 566 at vin = 0.10645 V, exact, first valid DONE 1076 ns after EN | before the 20 pF reference decoupling and the convert tolerances; not rerun since |
| benchmark.txt | `make benchmark` | CPU of one convert run at vin = 0.10645 V (review R7), with five runs sharing the 8-core machine: 793 s at typical (two conversions), 584 s at slow and 393 s at fast (one conversion each), against a 300 s budget | this revision |
| settings_check.txt | `make settings-check` | the chosen convert settings (Gear, reltol = 3e-4, 2 ns maximum step) against half the reltol and maximum step at the slow corner: the same codes (134 and 997) and the same wake (1049.2 ns) at vin = -0.7373 V and 0.9502 V | this revision |
| sweep_gear.txt | `make sweep CANDIDATES=gear` | every convert run (10 levels at each corner and the two LSB levels at typical) with the chosen settings | this revision |
