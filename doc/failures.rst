Design failures
===============

Each entry is a failure met while building the macro, with its cause and the fix now in the
design. They are grouped by block.

Logic and netlist
-----------------

Singular matrix in the first transistor run of the logic
   The SPICE writer put a wire load on every named net of the Yosys netlist, including
   names that no cell pin touches. Such a net is a node with only a capacitor, so the
   operating point was singular. The writer now loads only nets that reach a cell pin or a
   port.

Net names of buses collapsed
   Every bit of a multi-bit internal register got the same SPICE name, which shorted the
   bits of the fast-start counter together. Bits now carry their index (``fast_count_2``).

Operating point of the whole macro
   With EN low every array node floats behind open switches, and the operating point of
   the convert and sleep benches failed ("timestep too small" in the transient operating
   point). The benches set ``rshunt=1e12``, which adds 1 Tohm from every node to ground,
   about 1 pA at the supply and far below any current the benches measure.

A clock gate for each trial bit saved no CPU
   The first gated sar_core put one sg13g2_lgcp_1 in front of each trial flop. Each gate
   latches its enable at every clock edge, so the ten gates switched as many devices as the
   ten flops they relieved, and convert_lsb at typical took 226 s against 229 s (schematic
   logic, extracted cdac, one run each on a loaded machine). One gate now clocks the whole
   trial register at its eleven write edges, and the next trial value comes from the lowest
   set bit of the register, for 197 s.

The netlist's reset released a clock early in the logic bench
   The first run of the logic bench on the Yosys netlist, with the kit's stdcell Verilog
   models, counted 79 failures where the RTL had none. The kit's models carry no delay, so
   the flops that leave reset on the synchronizer's output took the same GCLK edge that
   released them, and FAST fell one clock early. The netlist runs now carry typical cell
   delays in an SDF file that OpenSTA writes from the netlist, and the bench fails on any
   SDF error, because Icarus silently drops an SDF file whose typical values are empty. The
   ten DATA latches run without delay, since Icarus cannot find their escaped names in the
   SDF file.

The flow's netlist in every convert run
   The flow's final netlist of sar_core holds 179 cells against the Yosys netlist's 111 (41
   port buffers, a clock tree of 14 buf_8 and resized flops). One typical convert run at
   vin = 0.10645 V on it gave the same codes and wake but took 747 s of CPU against 496 s,
   which across the 30 level and corner runs would take the CI held to 2 cores past its
   110 minutes. The sleep bench and the two convert_lsb runs simulate the flow's netlist,
   and the other convert runs keep the Yosys netlist with its two buffers.

Trial bits in latches raced the comparator
   Holding the trial bits in latches open while GCLK was low closed them at the same rising
   edge that fires the comparator, so a captured decision could race the comparator's next
   answer. The trial register stays in falling-edge flops behind the clock gate.

sample_boot
-----------

Cascode stress at turn-off
   The discharge cascode saw 1.79 V drain to source because its tail went to VSS while VG was
   still at VIN + VDD. The bottom plate now goes to VSS first, the discharge waits for a late
   copy of TRACK, and a small PMOS holds the tail at VDD while tracking.

Bottom plate below VSS at turn-on
   The floating bottom plate was pulled to -0.3 V by the VG charging current, which put 1.5 V
   on the TRACK-gated NMOS. An 8 um NMOS now holds the plate until the late copy of TRACK
   rises, and only then is it connected to VIN.

VG did not rise
   With the bottom-plate precharge gated directly by TRACK, the pass PMOS gate could not be
   pulled low against the top-referenced PMOS. The pull-down was widened, the PMOS weakened
   and the precharge moved to the late signal.

VG lagging at turn-off
   A fast bottom-plate pull-down left VG 0.4 V behind the top plate, about 1.6 V across the
   pass PMOS and the input switch. The pull-down gate now rises slowly (a weak PMOS in its
   NAND) and the pass PMOS is 5 um wide.

Bottom plate negative during discharge
   The pass PMOS fought the discharge. A PMOS now pulls the pass gate to VDD when the
   discharge starts.

Internal nodes kicked past the rails
   Stack nodes and small logic nodes were kicked 0.1 to 0.4 V past the rails by the TRACK
   edges. Each now has a small cap_cmim, and the late copy of TRACK is delayed by a MIM load
   instead of long-channel devices.

Leakage at the limit
   The first cut leaked 0.095 uA at the fast corner. Logic PMOS at L = 0.3 um and minimum
   NMOS (whose off-current rises with L in this kit) brought it to 0.045 uA.

Settling measured in the turn-off transient
   The bench first read the settling error at TRACK's 50 % crossing, inside the turn-off
   transient. It now reads it at the start of the falling edge.

cdac and vcm_gen
----------------

Parameter named ``ln``
   The driver's length parameter ``ln`` clashed with ngspice's natural-log function and every
   device expression failed. The parameters are ``nlen`` and ``plen``.

Bench step capped by the print step
   ``.tran 0.05n`` also capped the maximum step at 0.05 ns, which made the settling bench
   three times slower than needed. The benches use the converter's 0.5 ns maximum step.

Unmatched node time constants
   At the slow corner the narrow NMOS on D7 and D8 and the small PMOS on D5 and D6 gave time
   constants up to 2.28 ns against 1.5 ns on D9. Those devices were widened and the long
   channels retuned, to a worst of 1.96 ns at the slow corner.

Operating point of vcm_wake at -40 C
   Every array node floats while VG and RUN are low, and the operating point failed. The
   bench sets ``rshunt=1e12``.

Operating point of the model's cdac runs
   The model's 16 ns step run of the extracted cdac lost its operating point at typical and
   slow without a node shunt (ngspice fell back to a transient operating point), and 1 Tohm
   was not enough at slow, because every array node floats behind open switches. The step
   run shunts every node through 10 Gohm, which over 16 ns moves a top plate by far less
   than its settling error, and the leakage run is a small deck of copies of the devices on
   the floating nodes instead of the whole array.

Slow small nodes on the extracted cdac
   On the extracted cdac dac_tau read 6.15 ns at slow and 8.19 ns at fast against 3.1 ns. The
   row was first judged on the extracted netlist when the cdac's layout key went in, and no
   whole CI had run since. The tracks add 20 to 30 fF to every node from p5 down, where
   the capacitor itself is a few units of 6.3 fF, and the drivers' long output channels (up to
   7 um for pb and pc) had been sized for the capacitor alone. The NMOS channels are now at
   most 1 um long (0.75 um at p3, 0.5 um at p4) and the PMOS at most 0.25 um, with p5's PMOS
   widened to 0.5 um and p4's to 0.25 um. dac_tau reads 1.50 ns at slow and 1.34 ns at fast
   and msb_settling 0.036 LSB at fast (extracted, cdac_settle), and the slow convert run at
   vin = 0.10645 V reads 566 where it read 567. In the common-centroid drawing the small
   nodes have longer lanes, and dac_tau reads 2.00 ns at slow (p2's NMOS side on the N array)
   and 1.49 ns at fast (``signoff sim`` of cdac_settle on the redrawn cdac).

Bit 0 light on the centred bridge
   With V1 at the array's centre, its lane ran about 40 um under grounded dummies. V1 had
   11.7 fF to VSS against 8.1 fF before and only 2.8 fF to B and C against 5.1 fF, so bit 0
   was 19 % light, and transfer read 0.195 LSB at fast and transfer_566 0.147 LSB at typical
   (extracted, first common-centroid drawing). Metal3 strips of V1 under the B and C lanes
   added 5.9 fF to VSS and left bit 0 15 % light. B and C now take their lanes under the V1
   column, 0.6 um either side of a 0.4 um V1 lane, which gives 8.3 fF to VSS and 5.1 fF to B
   and C, and transfer reads 0.041 to 0.059 LSB and transfer_566 0.080 to 0.110 LSB
   (signoff/cdac.toml on the redrawn cdac). p4 to p1 still read 0.018 to 0.030 units low
   against p9 on the extracted netlist, which is most of what transfer_566 shows.

Code 566 read as 567 with the extracted cdac
   With the drawn cdac extracted, the convert run at vin = 0.10645 V (the middle of code 566)
   read 567 at the slow corner and in the first typical frame, and the transfer row read
   0.151 LSB at code 134 against 0.023 LSB on the schematic. Two parasitics were found.

   The first is the tracks on the small nodes, which slowed their settling (entry above).
   With the shorter driver channels the slow run reads 566 again.

   The second is static. Magic gives each unit about 0.43 fF between its top-plate strip and
   its own bottom plate, and part of that is fringe from the TopMetal1 strips of the
   neighbouring columns. A column beside a dummy, the ring or a B or C column misses that
   part, so against the p9 rate per unit p5 was 0.90 fF low and p6 0.48 fF low, while p8 and
   p7 were 0.52 and 0.26 fF high, because the outer p9 columns face the ring. A copy of the
   transfer bench with codes 566 and 567 read -0.166 and -0.231 LSB on the extracted netlist
   (typical), and +0.117 and -0.029 LSB with those couplings made proportional in the same
   netlist. The bridge node v1 also carries 1.6 fF too much to the top plate, mostly
   TopMetal1 sidewall to the B and C strips, and its Metal3 track couples 4.6 fF to pb and
   4.2 fF to pc. The transfer bench now reads codes 566 and 567 as its own row
   (``transfer_566`` in signoff/cdac.toml).

   Drawing every top-plate strip as wide as the unit's own TopMetal1 (1.64 um) and widening
   it by 0.6 um only on a side that faces a dummy or the ring brought every node within
   0.12 fF of its unit count, codes 566 and 567 to -0.001 and -0.074 LSB at slow and the
   transfer row to 0.096 to 0.105 LSB. But p5's deficit had been cancelling the bridge error
   near mid-scale, so with even strips alone the v1 error showed: convert_lsb at typical read
   513 for vin = +0.0009766 V (extracted, with the lean driver and gated logic).

   We then mended the v1 coupling with the strips. The v1 track went first in the channel,
   away from the pb and pc tracks, a Metal3 and Metal4 v1 plate went under the B and C drops
   so that they face v1 rather than the top plate, the B and C strips got no widening, and
   the driver row was reordered with a filler gap after the pb and pc drivers. On the
   extracted netlist the transfer row read 0.082 LSB at typical and 0.074 to 0.095 LSB at
   slow and fast, transfer_566 0.054 LSB at typical and 0.043 to 0.069 LSB at slow and fast
   (cdac_transfer), and convert_lsb read codes 512 and 511 at +0.0009766 and -0.0009766 V
   (typical, one-frame runs). DRC and LVS passed and the layout fault was caught at 1.03 to
   1.04 LSB (signoff/cdac.toml). But in the sweep with chgtol = 1e-15 at reltol = 5e-4 the
   typical runs at vin = -0.52637 V and 0.31738 V stopped at 811.58 and 961.56 ns, 1.6 ns
   after the CLK edges that fire decisions 6 and 9, with "timestep too small" at refp_l, the
   bond-wire node of REFP (runs/sweep_chgtol_mid_v1_mend.txt). The same setting had taken
   all 32 runs through on the drawing of this revision. The stop is a latch flip inside one
   step (entry "A latch flip inside one step, reported at refp_l"). The mend waited as an
   experiment patch until the latch capacitors that take that stop's families through were
   in the design. Both are now in the design: on the extracted cdac the transfer row reads
   0.074 to 0.095 LSB and transfer_566 0.043 to 0.069 LSB at typical, slow and fast, DRC and
   LVS pass and the layout fault is caught at 1.03 to 1.04 LSB (``signoff run
   signoff/cdac.toml`` at 4940203).

Reference ringing
   With only 1.35 pF between REFP and REFN, the bench's 1 nH and 5 ohm reference path rang
   near 4 GHz with a Q of about 4 whenever FAST fell, the top plates were released or RUN
   rose, which would disturb DAC settling. The cdac now has 20 pF of cap_cmim between REFP
   and REFN, which brings the Q to about 1.

Default tolerances in the whole-macro run
   With ngspice's default tolerances the convert run stopped with "timestep too small" at
   clock edges. Gear integration with reltol = 3e-4 and abstol = 1e-10 ran through more of
   them, but in the first cut's CI 22 of the 30 convert runs still stopped (3 typical, 9 slow,
   all 10 fast). The entry below has the cause and the fix.

Convert runs stopping at clock edges
   Every stop had the same shape. Shortly after a CLK edge one Newton solve failed, and the
   step was then cut by 8 again and again down to about 1e-21 s. ngspice restarts a failed
   solve from the iterate it gave up on. Its own devices predict their starting voltages
   from the last accepted point, but the kit's MOSFETs are compiled models (PSP through
   OSDI), which read the failed iterate as it is, and PSP has no voltage limiting. With
   ngspice's debug messages on, every node of a stopped run reads NaN, so the node it names
   (refp_l in the whole macro, clk in a deck of the logic alone) is only the first one it
   checks, and no smaller step recovers. One failed Newton solve therefore ends the run.

   The failed solve comes where the clock gate switches. A 140 ns run with the clock and
   reset buffers described below stops at every level 0.3 ns into the CLK falling edge at
   135 ns, and at its last good point only CLK and the clock gate's internal node in
   sar_wake were moving. The bench's CLK was a linear 1 ns ramp, whose second derivative is
   zero, so the truncation-error control saw nothing coming and doubled the step to 0.4 ns
   just as CLK crossed the gate's threshold. The clock gate, the clock buffer, some thirty
   flops and the logic behind them then all switched inside that one step, and Newton did not
   converge. A maximum step of 0.5 ns only moved that stop to the next falling edge. The logic
   alone (sar_wake, sar_core and core_power, with the comparator outputs driven and 20 pF on
   the reference pins) also stops with the same signature, so the reference network and the
   analog blocks are not involved.

   Option changes only moved the stops. A shunt of 10 Gohm on every node, trapezoidal
   integration, a tighter reltol, the KLU solver (which with the 10 Gohm shunt stopped at
   1.66 us at vin = -0.31543 V) and a 20 fF load on CLK and EN each let some stops through
   and made others. The fix is in the bench, which now drives CLK and EN from a 300 ohm
   driver over 1 pF of line, as the hub's clock line would. Their edges are then
   exponential with a 0.3 ns time constant (10 to 90 % in 0.66 ns, against 0.8 ns for the
   old ramp), the step control follows the edge's curvature, and the cascade behind the
   clock gate falls into steps of tens of picoseconds. The pin power in active_uw is taken
   at the macro's pins, after the line capacitance. With these edges and Gear integration at
   reltol = 3e-4 every convert run of the first cut went through. The same edges at
   reltol = 1e-3 still stopped at the slow corner 1.8 ns after the CLK edge that releases
   RST_N, so the looser tolerance was not taken. The settings now in use are in the next
   entry.

   The logic netlist also gets what the flow's clock tree and buffering will give it: a
   buf_8 drives the thirty-odd clock pins of sar_core and a buf_4 its reset pins, in place
   of one and2_1 for GCLK and one flop output for RST_N with 1.2 ns edges.

CPU time of a convert run
   A convert run took 646 to 845 s of CPU against its 300 s budget. The kit's MOSFETs are
   PSP models compiled through OSDI, and one Newton iteration of the whole deck (some 2,400
   MOSFETs, three quarters of them in the logic) costs 15 to 20 ms, so the CPU follows the
   iteration count. One frame at typical (vin = 0.10645 V, a one-frame run with ngspice's
   statistics on, not kept in runs/) took 4,400 accepted and 1,600 rejected steps and 22,600
   iterations, and 70 % of the accepted steps fall within 2 ns of a CLK edge, where the
   clock gate, the flops and the logic behind them switch. ngspice's default sparse solver
   spent 13 % of the time factoring at typical and 31 % at the slow corner. The iteration
   counts below come from the same kind of run.

   We tried three settings, the last two each on every convert run (``make sweep``, results
   in runs/):

   1. EN at the first CLK edge instead of the third, a 2 ns maximum step and one frame at
      slow and fast gave 793, 584 and 393 s at typical, slow and fast (runs/benchmark.txt of
      that revision). Every run went through in CI.
   2. The KLU solver with trtol = 20 cut the iterations by 30 % and the factoring to about
      4 % of the time, for about 470 s at typical (two frames) and 300 s at slow and fast
      (runs/sweep_trtol20_klu.txt). Three runs stopped, at typical vin = -0.10449 V and at
      slow 0.52832 V and 0.95020 V.
   3. KLU with trtol = 14, the settings now in use, cut the iterations by 21 % against the
      first setting. All 32 runs went through, at about 475 s at typical (two frames), 255
      to 310 s at slow and 230 to 275 s at fast, with eight runs sharing the machine
      (runs/sweep_trtol14_klu.txt).

   Each stop of the second setting came 1.8 ns (typical) or 2.2 to 2.9 ns (slow) after a
   CLK rising edge that fired the comparator on a small residue. In the typical run DP and
   DN of the preamp were falling almost linearly, the step had grown to 130 ps, and the
   latch nodes LP and LN, 6 mV apart, flipped inside the next step, where Newton failed.
   The latch nodes hold a few fF, so their charge stays below chgtol (10 fC) and the
   truncation check judges them against a fixed floor that trtol scales. chgtol = 1e-15
   let all three stops through but took 15 % more steps than the first setting, and
   chgtol = 1e-16 twice as many, so trtol was brought back to 14, where the same three
   levels go through.

   Two circuit changes followed. The bottom-plate driver became a NAND and a NOR gate
   (10 devices instead of 21), and one clock gate now clocks the whole trial register while
   DATA sits in latches (sar_core 1,292 MOSFETs instead of 1,562). convert_lsb at typical
   fell from 223 to 177 s in one-run measurements. With chgtol = 1e-15 at reltol = 5e-4,
   which every convert run now needs (next entry), a frame costs 220 to 270 s of CPU in CI
   held to 2 cores, against the 150 s that a 2-core CI of 100 minutes needs.

   We profiled one frame at typical (vin = 0.10645 V, the convert_lsb deck run again outside signoff
   with ngspice's statistics and an iteration probe, not kept in runs/). It took 259 s,
   4,797 accepted and 1,654 rejected time points and 23,541 iterations, and 90 % of the
   time went to device evaluation. The deck holds 1,905 MOSFETs.

   ==============================  ========
   Block                           MOSFETs
   ==============================  ========
   sar_core                        1,292
   sar_wake                        214
   cdac (extracted)                258
   sample_boot (two)               56
   core_power                      40
   comparator                      26
   vcm_gen                         19
   ==============================  ========

   The logic alone, under the same CLK and EN, takes 81 % of the iterations of the whole
   run. 80 % of the CPU falls within 2 ns after a CLK edge, where the clock path (the wake
   gate, the clock buffer, the five flops of sar_wake, the ten flops of sar_core that see
   every edge and the clock gate) moves in steps of 15 to 25 ps. The trial register and the
   DATA latches (520 MOSFETs) switch at 11 and 2 of the 40 edges but are evaluated at every
   iteration. The counter's next state
   ripples after each rising edge (117 iterations between 0.9 and 1.6 ns against 32 after a
   falling edge). The next levers are therefore fewer instances in the logic and a counter
   whose next state settles inside the clock window. trtol = 20 with chgtol = 1e-15 took
   14 % fewer iterations on the same frame, with the same code, and needs the families and
   a sweep before it can be used.

   The latch capacitors spread each comparator flip over several steps, and the CI held to
   2 cores that followed them took 113.4 minutes, against 98.5 before, with the typical runs
   at 518 to 601 s of CPU against 445 to 476 s. A sweep shared the other six cores for the
   first half of that run, and load alone moved the figure by about 10 % before, so the two
   causes are not yet separated. With the 1 Tohm node shunt ("Top-plate charge lost to the
   node shunts" below) the CI
   held to 2 cores took 102.3 minutes at f3ba418, with the typical runs at 444 to 551 s and
   other runs on the other six cores for its first 55 minutes.

Convert runs with the extracted cdac
   The drawn cdac matched its schematic and met its own rows on the extracted netlist. When
   the extracted netlist first went into the convert runs, the sweep of all 32 runs did not go
   through. Each of the attempts below changed the step sequence and moved the stops, and
   none of their circuit changes is in the design:

   1. With a 0.5 um comparator latch tail, the typical runs at vin = 0.52832 V and
      0.10645 V stopped at 1011.81 and 1961.71 ns, 1.8 ns after the CLK edge that fires the
      LSB decision (entry below).
   2. With the 1 um tail, 31 of 32 went through. The slow run at -0.94824 V stopped at
      15.62 ns, 3.6 ns after EN rose, and a 20 ns run shows it in half a minute. At its
      last good point the header had taken VDDD_SW from 0.52 to 0.82 V in 1.6 ns, with GCLK
      high and every flop of sar_core held in reset, so the whole core came up inside a few
      steps.
   3. With the header's gate turned on through about 100 kohm of rhigh, the rail rises over
      a few ns and the 20 ns run goes through, but the typical runs at 0.31738 V and
      -0.0009766 V stopped at 1011.82 and 2011.84 ns, again at the LSB decision. The latch
      nodes flip inside one step on a residue of under 1 LSB, as in the trtol = 20 stops
      above.
   4. With a 1 x 1 um NMOS capacitor on each latch node as well, so that the nodes' charge
      stays above ngspice's chgtol while they flip, all 12 typical runs went through, but
      every slow run stopped between 18.9 and 21.4 ns, while the slower rail brought the
      core up.
   5. With the latch capacitors and the header driven directly again, 31 runs went through
      (the fast run at vin = 0.95020 V was not run to its end), and the slow run at
      0.52832 V stopped at 15.88 ns, again while the core powered up.

   A 1015 ns run of the 0.31738 V case also goes through with 50 ohm across the bench's 1 nH
   reference lines, and the 20 ns run of the second attempt went through with a 1 ns maximum
   step, so the stops remain sensitive to the step sequence. The latch capacitors removed
   the stops at the LSB decision in every run tried, and the core's power-up is the case
   left. Until every convert run went through with the extracted cdac, the convert runs of
   CI simulated the schematic cdac with its estimated wire loads. LVS refuses those ideal
   capacitors, so signoff/cdac.toml did not judge the drawing either.

   The stops came from the truncation check rather than the circuit. chgtol = 1e-15 at
   reltol = 5e-4 took every member of the stop families through (runs/families_v1_mend.txt),
   as chgtol = 1e-15 at reltol = 1e-3 did on the earlier netlist
   (runs/families_rppd_tail.txt), and since then every convert,
   convert_lsb and cdac bench simulates the extracted cdac, without the estimated wire loads,
   and signoff/cdac.toml judges the drawing. All 32 convert runs of CI go through on it. The
   next entry is a stop that this setting still leaves under a perturbed step sequence.

A latch flip inside one step, reported at refp_l
   With the drawing mended at v1, two typical convert runs stopped at 811.58 and 961.56 ns
   (vin = -0.52637 V and 0.31738 V) with "timestep too small" at refp_l, the bond-wire node
   of REFP, 1.6 ns after the CLK edges that fire decisions 6 and 9. Families of nine runs to
   just past each stop, under the chosen setting (maximum step 2.0, 1.9 and 1.8 ns by three EN
   phases, experiment runs of scripts/stop_family.py, not kept in runs/), showed that the
   stop is not the mend's alone. At 0.31738 V 6 of 9 members stopped with the mend and 3 of 9
   (those with a 1.8 ns maximum step) on the drawing of this revision, and at -0.52637 V 1 of 9
   with the mend and none without it. Every convert run of CI goes through, so the convert
   rows stand, but the setting does not yet hold through a changed step sequence.

   The reference takes no part. refp_l is the first node of the deck that no source fixes,
   and with the reference lines moved after the macro in the deck the same run stops at the
   same time at vinp. The two extracted netlists differ by under 1 fF at REFP and REFN, and
   5 ohm in series with the 20 pF decoupling only moved the stop to other members. In the last
   accepted steps DP and DN fell almost linearly and the step grew to 127 ps (153 ps in the
   other run), LP and LN had reached only 37 to 52 mV, and the latch regenerated inside the
   next step, where Newton failed. The residues were 0.5 and 2.5 LSB, so both were ordinary
   decisions.

   A 2 x 2 um cap_cmim (one DAC unit) on each latch node spreads the flip over nine steps of
   45 to 105 ps. With it and the v1 mend both families go through in every member, the
   0.31738 V family also goes through on the drawing of this revision, and every member of
   the six stop families goes through under the chosen setting. The comparator then takes
   5.04 uW at typical against 4.91 uW, its delay at slow is 3.05 ns against 2.87 ns, and the
   offset sigma over 30 samples stays 1.61 mV (schematic, comparator bench). With both
   changes the 12 typical convert runs went through with 0 LSB of code error and 45.6 to
   49.8 uW; the slow and fast runs were not run. These are experiment runs, not kept in
   runs/.

   The capacitors are in the design. To keep the comparator inside its 5 uW share of the
   active power, its clock inverter, which drives only the 0.5 um latch tail gate, went from
   2/1 um to 1/0.5 um: 4.998 uW at typical, delay 3.04 ns at slow, offset sigma 1.61 mV over
   30 samples (schematic, comparator bench at 4940203). The two families are now
   ``refp_high`` and ``refp_low`` in ``make families``. A copy without the capacitors but
   with the trimmed inverter stopped in no member of either family under the chosen setting,
   since the inverter alone moved the step sequence, so the copies that show the flip is
   still there to find run the comparator as it was when the stops were recorded
   (tests/experiments/comparator_before_latch_caps.patch). There the families stop in 6 and
   1 of 9 members, while on the design they stop in none (runs/families.txt), and all 32
   convert runs go through (runs/sweep_chgtol_mid.txt).

Top-plate charge lost to the node shunts
   At slow and fast the codes leaned toward mid-scale (fast: 996 for 998 at vin = 0.9502 V),
   and the residue on the top plates before the first two decisions carried an error that
   followed the input (V2 in doc/design_review.rst). The cause is the convert bench, not the
   circuit. ngspice puts the rshunt of 10 Gohm on every node, the inner node of each kit
   cap_cmim too (between its series resistor and the capacitor), so each top plate with its
   513 unit capacitors sees 19.5 Mohm to ground, about 51 nA/V. During the first decisions at
   vin = +0.95 V TOPN sits near 0.95 V and TOPP near 0.05 V, so TOPN loses about 49 nA and
   TOPP 2.4 nA, and the lost charge reads as a gain error. A charge balance of each top plate
   over the extracted netlist left TOPN 3.31 fC and TOPP 0.54 fC short before the MSB
   decision, which is +0.44 LSB, and the missing current matched the 19.5 Mohm at three plate
   voltages (49.0 nA measured against 49.0 nA predicted at 0.954 V, 2.36 against 2.39 nA at
   0.047 V). The error grows to about 0.7 LSB by the last decisions.

   With rshunt = 1e15, or with each cdac unit as a plain capacitor and the options unchanged,
   the error fitted on the first two decisions went from +0.81 and -1.05 LSB to -0.10 and
   -0.15 LSB at fast (vin = +0.95 and -0.95 V), and from +0.61 and -0.84 LSB to -0.21 and
   -0.02 LSB at typical. Other paths were each 0.1 LSB or less at fast: the off top-plate
   switch moved 0.07 fC, an ideal input source with no dip moved the error by 0.02 LSB, VCM
   kicked both plates alike by 9 mV, and the comparator's gate current gave about 0.1 LSB.
   The plates never went below 0 V (0.049 V at the lowest). These are experiment decks made
   from the convert deck with its options, at the corners named, not kept in runs/.

   With rshunt = 1e13 in the whole convert run at fast (experiment runs at ea19583, not kept
   in runs/), the four levels -0.94824, -0.7373, 0.73926 and 0.9502 V went through with codes
   27, 135, 889 and 997 (ideal 26, 134, 890 and 998), against 28, 135, 889 and 996 in CI, at
   242 to 251 s of CPU each. But the stop families under that setting (family_shunt13 in
   runs/experiments.toml, experiment runs at db0d0d6, not kept in runs/) lost the operating
   point in one of the first three members of each typical family at vin = 0.31738 V
   (header_gate_high, refp_high and refp_high_before), with a singular matrix at the inner
   node of the VCM divider's rppd resistor, while powerup_slow (27 members) and rppd_slow
   (9 members) went through. The 10 Gohm shunt had been holding that operating point. Runs
   of the same two families to 30 ns, which show the operating point alone, lost it in one
   of three members under rshunt = 1e13 and in none of nine under rshunt = 1e12
   (family_shunt12), the 1 Tohm of the sleep bench, which leaves each top plate 1.95 Gohm
   to ground, a hundredth of the leak under 10 Gohm. The convert runs now use that shunt. Under it
   no member of any stop family stops (runs/families.txt), all 32 convert runs go through
   (runs/sweep_shunt12.txt) with the same code as at reltol = 3e-4 in all 42 conversions
   that both made (runs/sweep_compare.txt; the next entry gives the missing run), and half of every tolerance gives the same codes and wake at
   slow (runs/settings_check.txt). In that sweep the codes at slow are exact at every level, where up to 1 LSB
   was off before, and at fast 27 for 26, 135 for 134, 889 for 890 and 997 for 998, where up
   to 2 LSB was off. With the leak removed, fast still
   converted 997 for 998 and 26 for 25 in the experiment decks with the residue on the
   plates right, so the comparator misjudges residues of 0.5 to 0.7 LSB there; that second
   effect is not yet found.

Operating point under the 1 Tohm shunt
   The operating point of every convert run is found only by gmin stepping: Newton from zero
   fails in every run. Under the chosen setting dynamic gmin stepping finds it in all 32 runs
   of the sweep and in all 162 members of the stop families. The tight reference (reltol =
   3e-4, the same 1 Tohm shunt) needed the transient operating point in two of its 32 runs,
   and in the typical run at vin = -0.31543 V that failed too (runs/sweep_shunt12_tight.txt):
   gmin stepping, source stepping and the transient operating point all diverged, with a
   singular matrix at a PMOS gate of sar_wake and the run ending at node refp_l. A run to
   1 ns shows it in 23 s of CPU. At that level reltol = 5e-4 and 4e-4 find the point (the
   second only by the transient operating point) and 3e-4 and 2e-4 do not; a 100 Gohm shunt
   finds it by gmin stepping. Under the 10 Gohm shunt no run of either sweep needed more
   than gmin stepping. So the chosen setting reaches the point with little margin, and a
   netlist change may lose it. A pull-down on VCM while EN is low did not help. The bench
   starts VCM, both top plates and the comparator's output latch from initial conditions
   (.ic, as after a long sleep), and the point is lost only with VCM and both top plates held
   at 0 V together: without any .ic, or with the .ic on VCM or on the top plates alone, the
   same run at reltol = 3e-4 finds it (experiment decks at this level, not kept). The cause
   behind that is not yet found. With VDDA, VDDD and REFP ramped from 0 V over 5 ns and no
   .ic on VCM and the top plates, as at power-on, the same run to 11 ns found the point at
   reltol = 3e-4 and 2e-4, with or without the .ic on the comparator's latch (experiment
   decks). That start is the candidate mend; since it changes every run's step sequence, it
   needs the families and a sweep before it is taken. Listed as ``convert_op`` in
   ``signoff/pending``.

REFP current of the divider
   The rhigh divider drew 11.4 uA at typical, under its 12 uA design value. It was shortened
   from 13 to 11.5 um, for 12.9 uA.

REFP current of the divider at the fast corner
   The rhigh divider draws 21.2 uA at the fast corner and 125 C and 8.9 uA at the slow corner
   and -40 C (schematic, vcm_wake bench). rhigh has a temperature coefficient of about
   -2300 ppm/K and its sheet resistance is 25 % low at bcs, so its resistance falls to 0.6 of
   the typical value. Both dividers were built of rppd (+170 ppm/K) with the same leg
   resistances at typical (37.5 and 8.1 kohm), which gave 12.9, 11.8 and 14.0 uA at typical,
   slow and fast and kept every vcm_gen row. In the whole CI that followed, the convert run at
   the slow corner and vin = 0.52832 V stopped at 563 ns, during the wake, with "timestep too
   small" at refp_l, the bond-wire node of REFP. The changed netlist moved the step sequence,
   as review U3 warns, and there was no time left to sweep it, so the divider went back to
   rhigh and the rppd divider waited for a sweep of its own. With chgtol = 1e-15 in the
   convert runs its stop family goes through, and the rppd divider is in the design (12.9,
   11.8 and 14.0 uA at typical, slow and fast, schematic, vcm_wake bench).

Transfer checked away from the input
   Codes 512 and 511 applied after sampling vin = 0.10645 V read 0.88 LSB off in the
   cdac_transfer bench (schematic, typical). The top plates were 0.105 V from balance, where
   the top-plate parasitics scale the difference by about 1.6 %. A conversion only looks at
   the sign of a residue within about 1 LSB, so this scaling changes no code. The bench now
   samples the middle of code 511 before applying 512 and 511, as it already did for 134 and
   135, and reads 0.022 LSB at most.

Dummy units that did not extract as shorted
   The first drawn cdac joined its dummy units through TopVia1 areas smaller than 0.62 um
   square. Magic writes no cut for such an area, and DRC passes, so the dummies extracted as
   separate floating nets. The vias are now drawn at Magic's full contact size, which gives a
   0.42 um cut.

comparator
----------

Offset that depended on the held decision
   With the set-reset latch gates on the latch nodes, the trip point moved with the held
   state by 0.175 mV, because those gates' input capacitance depends on their state. Skewed
   inverters now buffer the latch nodes in front of a NAND set-reset latch.

First sizing missed the offset row
   The first 30-sample run gave about 5 mV of offset sigma. The preamp gain was only about 5,
   and the 2/0.13 um cross-coupled PMOS referred 0.39 of their threshold to the input. A 1 um
   preamp tail for gain, 4/0.5 um latch switches, 4/0.26 um cross-coupled PMOS and a 1 um
   latch tail gave 1.53 mV.

Delay measured at the wrong trip point
   The delay at the common-mode ends was first measured from the trip point found at the
   nominal common mode, which moves by more than 1 mV in mismatch samples. Each common mode
   now has its own trip-point search.

Gate current shifted the input bias
   With a 1 Gohm bias path in the bench, about 6 pA of gate current moved the inputs 6 mV
   above VCM. The bias resistor is now 10 Mohm.

Narrower latch tail stopped two convert runs
   The comparator draws 5.34 uW at typical against its 5 uW share of the power budget. About
   157 fJ of the 534 fJ per decision comes through the latch tail, mostly as a crowbar through
   the cross-coupled PMOS into the latch inputs while DP and DN fall. A 0.5 um tail brought the
   comparator to 4.91 uW, with 2.87 ns of delay at slow and an offset sigma of 1.61 mV at
   typical (schematic, comparator bench). With the extracted cdac, the convert sweep then
   stopped at typical for vin = 0.52832 V and 0.10645 V, at 1011.81 and 1961.71 ns, each 1.8 ns
   after the CLK edge that fires the LSB decision. A 1015 ns run of the first case stops with
   the 0.5 um tail and runs through with the 1 um tail, at the same CPU time. The tail stays at
   1 um, and the comparator's share of the budget is still listed in ``signoff/pending``.

   The stops came from the simulator setting rather than the circuit (V1 in
   doc/design_review.rst). With chgtol = 1e-15 the 1015 ns run's family goes through in every
   member, so the tail is 0.5 um again, for 4.91 uW and an offset sigma of 1.61 mV over 30
   samples at typical (schematic, comparator bench).
