Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below is a case that was
worked through the plan at its worst corner, with the fix that the design now carries
and the test or run that covers it. Rows, benches and make targets are named as they stand in
the repository. Where a cover is not built yet, the case also stands in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff, 1.32 V and 125 C, about 130 cells of logic leak 2 to 3.6 uA, and a synchronizer
       clocked by the free-running 20 MHz clock adds 1.1 to 1.9 uA. That is over the 3 uA
       power-down limit.
     - Blocks a row
     - CLK AND EN in front of every flop, the synchronizer held in reset by EN, the core behind
       a PMOS header with every outgoing net clamped low in sleep. Budget 1.5 uA.
     - ``sleep`` bench at the fast corner (row ``powerdown_current``), and the recorded run
       ``make sleep-no-header`` (runs/sleep_no_header.txt) with the header shorted.
   * - R2
     - At ss, 1.08 V and -40 C, an NMOS passing VCM = 0.5 V with its gate at VDD has 0.58 V of
       gate drive against a threshold near 0.6 V, so the top-plate switch reaches 8 to 23 kohm.
     - Blocks a row
     - Minimum-length top-plate switches with the gate boosted to VCM + VDD by vcm_gen.
     - ``topswitch`` bench: on-resistance at the slow corner, leakage droop over a conversion
       at the fast corner (project rows ``topswitch_ron`` and ``topswitch_leak``), and
       ``convert_corners``.
   * - R3
     - A 12 uA divider charging 6.5 pF of top plates from 0 V reaches only 0.42 to 0.46 V by the
       first sampling instant after wake.
     - Costs margin, may block wake
     - Divider enabled by raw EN, a fast-start divider of the same ratio while FAST is high
       (eight gated clocks), little decoupling on VCM.
     - ``convert`` started with VCM and the top plates at 0 V at every corner (row ``wake``),
       ``vcm_wake`` bench (project row ``vcm_wake_error``), and the comparator bench, whose
       ``delay_ns`` is the worst of common modes 0.35, 0.5 and 0.65 V (``comparator_delay``).
   * - R4
     - With TRACK rising before TRACK_TOP, floating top plates follow the input's change since
       the last sample, to -0.44 V and 1.44 V for a full-scale step, and the first frame after
       wake did not track.
     - Blocks wake, costs margin
     - TRACK_TOP rises at the rising edge of clock 0 and TRACK half a clock later, in every
       frame including the first.
     - Recorded run ``make step`` (runs/step.txt): a full-scale input step between two frames,
       printing the extreme top-plate voltages against -0.3 V and VDD + 0.3 V; row ``wake``.
   * - R5
     - The offset sigma over 30 samples exceeds a true 2.0 mV about half the time, and the
       2 nm length spread adds 0.7 to 1.5 mV at L = 0.13 um.
     - Blocks a row at even odds
     - Budget 1.6 mV, input pair W L of at least 21 um2 a side, L of at least 0.5 um.
     - ``comparator_offset`` (30 fixed-seed samples at typical).
   * - R6
     - With tau = 3.5 ns the 512 LSB MSB step leaves 0.40 LSB after 25 ns, 0.62 LSB after the
       logic's delay at the slow corner.
     - Costs margin
     - Every node's tau under 3.1 ns and matched, each driver scaled to its node.
     - ``cdac_settle`` bench at every corner (project row ``msb_residue`` of signoff/cdac.toml), the MSB step
       residue at 23.5 ns.
   * - R7
     - Thirty convert runs of 6 minutes fill four waves of 24 minutes on 8 cores.
     - Costs margin
     - 0.5 ns maximum step, each run stopped after its second DONE, capacitance-only
       extraction once drawn.
     - CPU time of one convert run at each corner, printed by the bench as ``cpu_s`` and kept in
       the README, and the wall time of CI.
   * - R8
     - With both C nodes at REFN the DAC is (code - 511.5) LSB, so every test level, placed at
       a code's middle, sits on a decision threshold.
     - Costs margin
     - The C node of the N array goes to REFP in conversion, so the DAC is (code - 512) LSB.
     - ``convert_typical``, which should read 0 LSB at every level, and the ``cdac_transfer``
       bench (project row ``transfer`` of signoff/cdac.toml).
   * - R9
     - The falling edge both latches the decision and resets the comparator, whose outputs
       clear within a few hundred ps, with no Liberty arc to time it.
     - Can block a convert row
     - A set-reset latch at the comparator output holds the decision through the reset.
     - ``comparator`` bench, held output after CLK falls (project row ``comparator_hold``), and
       ``convert_corners`` at the fast corner.
   * - R10
     - An EN rise 50 ps before CLK falls makes a 50 ps gated clock pulse, shorter than a flop's
       minimum pulse width, while flops leave reset.
     - Costs margin
     - Only the synchronizer's first flop may see such a pulse. Every other flop leaves reset
       from the synchronizer's output.
     - Recorded run ``make convert-en-late`` (runs/convert_en_late.txt) with EN 0.2 ns before a
       CLK falling edge, a listed case, and the ``logic`` bench (row ``logic_bench``), which
       raises EN at fixed-seed random phases against CLK on the RTL and on the netlist with
       the kit's timing, 37 short gated pulses among them, 9 under 0.2 ns.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Every test level of the specification is the middle of a code equal to 2 modulo 4, so a
       correct D0 is always 0. A cdac with DACP[0] and DACN[0] swapped returns ideal - 1 at
       every level, and a B node that never moves returns ideal + 1. Both pass the convert
       and agreement rows.
     - Hides a fault
     - A project row at typical converts the middles of codes 511 (0111111111) and 512
       (1000000000), each of which must come out exact. Every bit, D0 included, takes both
       values, so a dead, stuck or reversed LSB path moves one of the two codes.
     - Project row ``convert_lsb``.
   * - S2
     - The stock flow ties every cell to one supply net. Routed as one block on VDDD_SW, EN low
       cuts the supply of the gate that drives SLEEP; routed on VDDD, the core is never
       switched off. Either passes the flow and slack rows.
     - Hides a fault
     - The flow runs sar_core and sar_wake separately, each on its own supply net, with GCLK
       and RST_N constrained between them, and reports the total violations and the worst
       slack of both.
     - The ``flow`` bench (rows ``flow_routing``, ``flow_slack_slow`` and
       ``flow_slack_fast``), with its own grid on VDDD_SW for sar_core and on VDDD for
       sar_wake (scripts/flow/pdn.tcl).

Review of the first cut and of the changed plan
-----------------------------------------------

The first landed revision was reviewed as netlists and waveforms, and the plan changed after
it was reviewed again by a reviewer who had not worked on it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - 22 of the 30 convert runs of the first cut stopped in ngspice ("timestep too small") at
       a clock edge, 3 at typical, 9 at slow and all 10 at fast.
     - Blocks every convert row at the corners
     - One failed Newton solve ends a run, because ngspice restarts it from the failed iterate
       and the kit's compiled MOSFET models have no voltage limiting. The solve failed where the
       clock gate switched inside one long step on the bench's linear CLK ramp. The bench now
       drives CLK and EN through 300 ohm and 1 pF, so their edges are exponential and the step
       control resolves the cascade behind the clock gate (doc/failures.rst). The logic netlist
       buffers GCLK and RST_N as the flow will.
     - Every convert row in CI. The sweep of candidate settings (``make sweep``) and the
       settings check (``make settings-check``) are make targets whose results go to runs/.
   * - T2
     - One convert run cost 922 to 1014 s of CPU against a 300 s budget, so 30 runs need about
       160 minutes on two cores.
     - Blocks CI on a small machine
     - EN rises after the first CLK edge instead of the third, the maximum step is 2 ns (the
       truncation-error control still sets the step at every edge), and the slow and fast runs
       stop after the first DONE (U1). The convert runs use the KLU solver and trtol = 14,
       chosen from the option sweep (doc/failures.rst). The whole CI on two cores took 105
       minutes at one revision and 126 minutes at a later one with the same netlists, past
       the 120 minute limit.
     - ``make benchmark`` (runs/benchmark.txt), ``make sweep`` (runs/sweep_trtol14_klu.txt)
       and the README's CPU paragraph. The typical run is still over the budget, so it stays in
       ``signoff/pending``.
   * - T3
     - The simulated logic has no clock tree or buffering. GCLK drives about 35 flops from
       one and2_1 with 1.2 ns edges.
     - Costs margin
     - The SPICE writer puts a buf_8 behind sar_core's GCLK and a buf_4 behind its RST_N. The
       sleep bench and the two LSB convert runs simulate the flow's final netlist (clock tree
       and port buffers). The other convert runs keep the Yosys netlist, because the flow's
       costs 51 % more CPU a run (747 against 496 s for two typical frames, same codes and
       wake), which the CI held to 2 cores cannot carry across 30 runs.
     - ``powerdown_current`` (sleep bench), ``convert_lsb`` and the project row
       ``wake_routed`` on the flow's netlist, and the flow's slack rows.
   * - U1
     - At 300 s a run, 32 convert runs and the rest of CI take 115 to 138 minutes on two cores.
     - Blocks landing on a small machine
     - The slow and fast runs stop after the first DONE, since active power is judged at
       typical alone and wake needs only the first DONE. The typical runs keep both
       conversions.
     - The convert bench (``--frames``, one frame at slow and fast by default) and CI's wall
       time.
   * - U2
     - Decap cells in the simulated logic netlist would add 18 to 72 % of CPU.
     - Costs margin
     - The benches simulate the flow's final netlist without physical-only cells. The flow
       fixes its utilization at 40 % and fills with fill cells alone, since decap cells placed
       as filler break rule M1.b. The sleep bench still adds the leakage of sg13g2_decap_8 over
       each block's free area (151 on VDDD_SW, 30 on VDDD) as one kit NMOS and one PMOS of the
       same gate area, as a bound.
     - ``powerdown_current``: 1.25 uA at fast with the bound (``signoff sim`` of the sleep
       bench at 268d40b), against 1.04 uA without it and 0.94 uA on the Yosys netlist in the
       same runs made before that revision.
   * - U3
     - Settings chosen on one netlist say little about a replaced one.
     - Blocks the convert rows at a later landing
     - The sweep and the benchmark are run again after each netlist that the convert runs
       simulate is replaced (the extracted cdac, the flow's netlist). With the extracted cdac
       five attempts at the old setting each left one or more runs stopped, at the LSB
       decision or at the core's power-up (doc/failures.rst). With chgtol = 1e-15 (V1) every
       convert, convert_lsb and cdac bench simulates the extracted cdac.
     - Every convert run in CI on the extracted cdac, and ``make families`` and ``make sweep``
       on the drawing with the v1 mend and the latch capacitors (runs/families.txt,
       runs/sweep_shunt12.txt). The flow's netlist is not built yet.
   * - U4
     - A cdac fault planted in the schematic only breaks LVS once the cdac is drawn, and a D9
       unit on D8 barely moves the MSB residue.
     - Hides a fault
     - The layout fault moves one p9 unit of the P array to p8 in layout/cdac.tcl, so p9 has
       255 units and p8 has 129. The circuit fault that moves a model figure will be planted
       in a block whose schematic feeds the model. The model takes sample_boot's gate drive
       and the input switches' resistance from block runs on the schematic, and the fault
       draws the boot capacitor's units at 3 x 3 um instead of 20 x 20 um, which a copy of the
       line above it would give. A comparator slip was tried first, but a preamp pair drawn
       ten times too small only raised the noise estimate to 216 uV (about 60.4 dB).
     - The fault ``cdac_p9_unit_on_p8`` of signoff/cdac.toml, a patch applied to a copy and
       caught by the transfer row on the extracted cdac at 1.03 to 1.04 LSB against 0.2 LSB,
       and the fault ``sample_boot_small_boot_cap`` of signoff/sar_adc.toml, caught by
       ``model_sndr`` at 42.8 dB against 56 dB (the model bench at typical).
   * - U5
     - A configuration of kind analog for the drawn cdac cannot include the kind-models limits.
     - Blocks a row and CI
     - The lock holds signoff/cdac.limits.toml of kind analog, copied into the project.
     - The lock check of signoff/cdac.toml, which CI runs. The configuration has the layout
       key, so DRC, LVS, msb_residue, transfer (codes 512, 511, 134 and 135) and transfer_566
       (codes 566 and 567) are judged on the drawn and extracted cdac.

Review of the drawn cdac and the option sweep, and of the repair plan
---------------------------------------------------------------------

The revision that drew the whole cdac was reviewed as netlists, layout and waveforms, with six
convert runs repeated and five candidate settings run on the extracted cdac (V1 to V6). A
reviewer who had not worked on it then checked the repair plan against its budgets (W1 to W5).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A run stops wherever a latch or flop flips inside one time step. Charges under the
       default chgtol of 10 fC all get the same truncation floor, so the comparator latch at
       the LSB decision and the core's flops at power-up can flip inside one step, where
       Newton fails. The slow run at vin = -0.94824 V stopped at 15.62 ns on the extracted
       cdac.
     - Blocks the drawn cdac in every run and every repair
     - chgtol = 1e-15 at reltol = 5e-4 in every convert run, with a 1 Tohm node shunt (V2),
       chosen on the stop families and confirmed on all 32 convert runs against the tighter
       reltol = 3e-4, with the settings check at half of every tolerance and of the maximum
       step. At reltol = 1e-3 one member of the header gate family stopped at 1961.57 ns
       (node refp_l), and reltol = 5e-4 took the same member through at 1.2 times its CPU.
     - Every convert run in CI. On the drawing mended at v1 without latch capacitors the
       sweep stopped two typical runs at refp_l (runs/sweep_chgtol_mid_v1_mend.txt), as the
       comparator latch flipped inside one step. With a 2 x 2 um cap_cmim on each latch node
       ``make families`` finds no member that stops under the chosen setting, the two refp
       families stop in 6 and 1 of 9 members on the comparator as it was before the
       capacitors under chgtol = 1e-15 with the 10 Gohm shunt (runs/families.txt), and
       ``make sweep`` takes all 32 convert runs through (runs/sweep_shunt12.txt).
       ``make settings-check`` is in runs/settings_check.txt and ``make sweep-compare``
       against reltol = 3e-4 in runs/sweep_compare.txt.
   * - V2
     - At slow and fast the codes lean toward mid-scale (fast: 28 for 26, 996 for 998), from
       a residue error proportional to the input that the last decisions cancel at typical
       only.
     - Blocks model_agreement at fast
     - Most of the path was the convert bench's rshunt of 10 Gohm, which also sits on the
       inner node of every cap_cmim and leaked each top plate through 19.5 Mohm
       (doc/failures.rst). The convert runs now shunt every node through 1 Tohm, chosen on
       the stop families and a sweep. With the leak removed in experiment decks fast still
       read 1 LSB toward mid-scale at both ends, from the comparator's last decisions, which
       is not yet found.
     - The shunt: runs/families.txt, runs/sweep_shunt12.txt and every convert run in CI. The
       residue-error row (W4) and the comparator's share are not built yet
       (``residue_error`` in signoff/pending).
   * - V3
     - The bootstrap pulls its own input 0.4 V down at the end of every track (fast, vin =
       0.95 V), a 0.4 mA kick into the source every microsecond.
     - Disturbs the source, forward-biases the input junctions at 125 C
     - Not built yet. VIN is to be broken from boot_bottom before it is discharged.
     - Not built yet, to be a row on the input dip in the sample_boot bench (``input_kick``
       in signoff/pending).
   * - V4
     - A frame cost about 235 s of CPU, spent at every clock edge in the logic and the
       drivers, so CI did not fit a 2-core machine.
     - Blocks CI on a small machine
     - The trial register is clocked through one gate at its eleven write edges and DATA is
       held in latches (sar_core 1,292 MOSFETs instead of 1,562), and the bottom-plate driver
       is a NAND and a NOR with skewed sizes (10 devices instead of 21). convert_lsb at
       typical fell from 223 to 177 s in one-run measurements.
     - ``make benchmark`` and CI held to 2 cores, both recorded in the README. The Icarus
       bench tests/logic/sar_core_tb.sv compares the gated sar_core with the all-flop one at
       every half clock (``make test``).
   * - V5
     - The 22 driver and switch cells stand in one row 1.15 mm long, so the bottom-plate
       tracks run up to half a millimetre.
     - Costs area and wiring
     - The leaner driver shortened the row (cdac area 112,195 um2 from 172,500 um2). The
       drivers now stand in three rows under their own array and the decoupling in two rows
       of ten, so no bottom-plate track runs past its array's edge (X4).
     - The area figure of signoff/cdac.toml, 82,366 um2.
   * - V6
     - Without PYTHON_EXE the layout tests and ``make layout-check`` failed.
     - A newcomer's make test fails
     - Both fall back to python3, for which requirements.txt pins klayout.
     - ``make test`` without PYTHON_EXE.
   * - W1
     - chgtol = 1e-15 with reltol = 1e-3 is looser than today's setting for every charge
       above 3 fC and for every current, so passing a few cases proves little.
     - Lets the stops come back with the next netlist
     - The setting was chosen on the families, where reltol = 1e-3 failed one member, and the
       chosen reltol = 5e-4 is still looser than today's for charges above 6 fC and for
       currents, so its codes are compared with the tight reference (chgtol = 1e-15 at
       reltol = 3e-4) run by run over the whole sweep.
     - ``make settings-check`` (runs/settings_check.txt) and ``make sweep-compare``
       (runs/sweep_compare.txt), both on the drawing with the latch capacitors. The
       reference lost its operating point in one typical run, so two of the 44 conversions
       have no reference code (``convert_op`` in signoff/pending).
   * - W2
     - The CPU target did not fit the 2-core limit once the model's runs are added, and load
       alone moves the figure by 15 %.
     - Blocks landing on a small machine
     - The target is the whole CI held to 2 cores within 100 minutes, about 150 s of CPU a
       frame as CI measures it.
     - CI on a clean clone held to 2 cores, recorded in the README with the CPU of every
       convert run. Where it is missed, ``convert_cpu`` stays in ``signoff/pending``.
   * - W3
     - With the gain repair after the model, the model cannot agree at fast, and the sweep
       runs twice.
     - Blocks model_agreement, costs a sweep
     - The gain and input-kick repair comes straight after the robust runs, before the model,
       logic and datasheet.
     - The order of the open work.
   * - W4
     - A code row at slow and fast passes with the gain error still there, since the slow
       codes are already within 1 LSB.
     - Hides the fault
     - A row on the residue error itself (the fitted error before the first two CMP_CLK
       edges at vin = +0.95 and -0.95 V, at most 0.25 LSB at every corner).
     - Not built yet, with V2 (``residue_error`` in signoff/pending).
   * - W5
     - One stop case stops reproducing after the first netlist change.
     - Hides the stops
     - Each recorded stop is a family of short runs (three maximum steps by three EN phases,
       with finer EN phases beyond the first nine members) that must stop at least once under
       today's setting and never under the chosen one. ``make families`` reports a family
       that no longer stops under today's setting and exits with an error. A stop that a
       design change took away (the refp stops, taken away by the latch capacitors) is run
       also on a copy of the design as it was before the change, where it must still stop:
       the refp stops on the comparator before its latch capacitors, and the power-up, rppd
       and LSB-tail stops on the netlist before the lean driver and the gated registers.
     - ``make families``, recorded for each netlist in runs/ (runs/families.txt for this
       drawing). One family, the LSB tail at vin = 0.10645 V, stops in no member under
       today's setting on either netlist, so it checks nothing (``families_silent`` in
       signoff/pending).

Review of the extracted cdac in every run, and of the next work orders
-----------------------------------------------------------------------

A landing with the extracted cdac in every run was reviewed as netlists and waveforms, with a
clean clone's CI held to 2 cores, six held-out convert runs and four whole runs with the
clocks, top plates and inputs saved (X1 to X4). A reviewer who had not worked on it then
checked the next work orders against their budgets (Y1 to Y5).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - At fast the comparator's input pair turns on within 0.2 ns of CMP_CLK rising and
       moves the two top plates unequally, by up to 2 mV toward mid-scale, so the codes at
       the ends of full scale read 1 LSB toward mid-scale. A residue read before the edge
       cannot see it.
     - 1 LSB of gain error at fast
     - Read the residue 0.2 ns after CMP_CLK rises as well, and mend the kick at its cause.
     - Not built yet (``residue_error`` in signoff/pending). The model has no parameter for
       the kick and agrees within 1 LSB at fast (``model_agreement``).
   * - X2
     - The 2-core CI has no room for the model, the flow and the flow's netlist.
     - Blocks landing on a 2-core machine
     - Each addition measured on one run first. The flow runs once, in the build, and its
       bench judges that build. The drawn cdac's own rows are judged in signoff/cdac.toml
       alone.
     - The CI held to 2 cores at aa66c24, recorded in the README: 110.9 minutes of wall time
       with a sweep on the other six cores for its first 39 minutes, and 108.2 minutes by
       half of its user plus system CPU. A frame still costs more than 150 s of CPU
       (``convert_cpu`` in signoff/pending).
   * - X3
     - Eight rows of the specification, two planted faults and the datasheet were not built.
     - Blocks the release
     - The model, the logic bench, the reset test and the flow came next.
     - ``array_dnl``, ``model_sndr``, ``model_agreement``, ``logic_bench``, ``logic_reset``,
       ``flow_routing``, ``flow_slack_slow`` and ``flow_slack_fast``, the faults
       ``sample_boot_small_boot_cap`` and ``sar_core_late_decision``, and doc/datasheet.rst.
   * - X4
     - Only p9 to p6 were in common centroid, and the drivers made a 1.15 mm strip.
     - Misses use case 3 as written
     - Every group centred on its array in both directions, the drivers under their own
       array, the block within 100,000 um2.
     - ``make layout-check``, which prints every group's centroid from the GDS (every group
       within 0.5 pitch, p1, B and C within 1 pitch), and signoff/cdac.toml: 341.2 x 241.4 um,
       82,366 um2, DRC and LVS clean, its rows met on the extracted cdac.
   * - Y1
     - The model's block runs inside every convert run and the flow's port buffers do not
       fit the 2-core CI.
     - Blocks landing on a 2-core machine
     - The block runs inside a convert run cost at most 10 s of CPU, with the capacitances
       read from the extracted netlist's text. The flow's netlist goes into the sleep bench
       and the two LSB convert runs only, since it costs 51 % more CPU a run.
     - ``model_cpu_s`` of every convert run (5.0 to 7.6 s in CI), ``powerdown_current``,
       ``convert_lsb`` and ``wake_routed`` on the flow's netlist.
   * - Y2
     - Residue rows at +0.95 and -0.95 V would add six whole-macro runs.
     - 16 minutes of a 2-core CI
     - The residue rows are judged in the existing runs at 0.95020 and -0.94824 V.
     - Not built yet (``residue_error`` in signoff/pending).
   * - Y3
     - With the model before the layout and gain work, its datasheet can go stale.
     - Risks the model's close
     - The model reads its parameters from each run, and the datasheet's curves come from a
       committed script, which is run again when the layout or the comparator changes.
     - ``make datasheet-plots``; the model's curves were drawn again on the redrawn cdac.
   * - Y4
     - A redrawn cdac breaks the patches that rebuild the old netlists of the stop families.
     - Risks the layout work
     - The families of an old netlist are built from a worktree of the revision on which
       they were recorded (cb6b884), with the patch applied there. A netlist change is
       checked by the sweep.
     - scripts/families.sh and ``make sweep`` on the redrawn cdac (runs/sweep_shunt12.txt).
   * - Y5
     - The decoupling row alone was 635 um wide, so the area and aspect bars could not both
       hold.
     - The bar fails as drafted
     - The decoupling in two rows of ten, the drivers under their own array.
     - The area and sides of the block from the GDS, 341.2 x 241.4 um (a ratio of 1.41), in
       the README, and doc/cdac_layout.png drawn afresh.
