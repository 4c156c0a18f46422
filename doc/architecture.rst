Architecture
============

ratio-sar is a 10-bit, 1 MS/s fully differential SAR ADC for IHP SG13G2 on sg13_lv devices at
1.2 V. It samples on the bottom plates of two split-MSB capacitor arrays, one a side, and
resolves one bit a clock with a double-tail comparator. The digital control is synthesized to
sg13g2 stdcells and simulated as transistors in every run of the whole macro.

.. code-block:: text

               VINP  VINN                 REFP REFN
                |     |                     |    |
          +-----+--+--+-----+     +---------+----+----------+
          |sample_boot (x2) |VG   |          cdac            |  TOPP, TOPN
          |  VG = VIN + VDD |---->| 515 + 515 cap_cmim units |-----------+
          +-----------------+     | input, driver, top switch|           |
                 ^ TRACK          +--------------------------+           v
                 |                   ^ DACP/DACN, RUN  ^ VCM, VGT   +----------+
          +------+------------+      |                 |            |comparator|
          |     sar_core      |------+          +------+-----+      | + SR latch|
          | (VDDD_SW, gated)  |<----------------|  vcm_gen   |      +----+-----+
          +--+-------------+--+  CMPP, CMPN     +------------+           |
             ^ GCLK, RST_N |  DATA, DONE          ^ EN, FAST, TRACK_TOP  |
          +--+-------------+--+                                          |
          | sar_wake (VDDD)   |  core_power: header and clamps on SLEEP  |
          +-------------------+<-----------------------------------------+
                ^ CLK, EN

Conversion
----------

While TRACK is high, every bottom plate of the P array follows VINP through its own input
switch and every bottom plate of the N array follows VINN, while both top plates are held at
VCM. The top-plate switches open first, at the rising edge of clock 7, and the bottom plates
are released half a clock later. The logic then drives each bottom plate to REFP or REFN, the
N array always with the complement of the P array, and the comparator compares the two top
plates once a clock. With a reference of Vref = REFP - REFN, the differential top-plate
voltage is

.. math::

   V_{top,P} - V_{top,N} = (\mathrm{code} - 512)\,\frac{V_{ref}}{512} - v_{in}

so one LSB is Vref / 512 = 1.953 mV differential and full scale is 2.0 V peak-to-peak.

Each bottom plate is driven by an inverter-based switch: an output PMOS to REFP whose gate
comes from a NAND of RUN and the bit, and an output NMOS to REFN whose gate comes from a NOR of
RUN_N and the bit, with one RUN_N inverter for each array. The two outputs break before they
make through skew alone. The gate device that turns an output off is wide and alone, and the
pair that turns the other output on is two narrow devices in series with the bit at the rail,
so the on side waits for its inner node. The charge that goes straight from REFP to REFN is
under 0.4 % of a node's own switched charge at slow and fast (schematic driver, measured
through 0 V sources in the output devices' source leads). The nodes from p5 down carry 20 to
30 fF of track on the extracted cdac, so their output channels are at most 1 um long.
The comparator's positive input is TOPN, so CMPP high means that the input is above the trial
level and the trial bit is kept.

The split-MSB DAC
-----------------

The array ports the capacitor DAC of "Design Automation of Analog to Digital Converters based
on Geometric Programming" (Purushothaman, Chapter 4, section 4.1), in which the MSB capacitor
of a binary array is removed and three units make the LSB, so an N-bit array needs
2^(N-1) + 3 units. Each side holds 515 cap_cmim units of 2.0 um x 2.0 um.

.. list-table::
   :header-rows: 1

   * - Node
     - Units
     - Tracking
     - Conversion
   * - D9 to D1
     - 256 to 1
     - VIN
     - REFP if the bit is 1, else REFN
   * - B
     - 1, from V1
     - VIN
     - D0
   * - C
     - 1, from V1
     - VIN
     - REFN on the P array, REFP on the N array
   * - V1
     - 2 to the top plate
     - VIN
     - floating

The bridge (two units from the top plate to V1, one from V1 to B, one from V1 to C) looks like
one unit from the top plate, and B moves the top plate by half a unit, which is the LSB.
Driving the two C nodes apart centres the transfer, so code 512 starts at vin = 0 and every
test level lies in the middle of its code.

Changes from the published DAC, and why:

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - 10 bits instead of 12
     - The macro's resolution.
   * - A fully differential pair of arrays
     - Rejects common-mode disturbances and doubles the signal swing at 1.2 V.
   * - cap_cmim units of 2.0 um x 2.0 um
     - The smallest unit whose mismatch keeps the MSB step's DNL sigma near 0.16 LSB.
   * - sg13_lv switches at 1.2 V
     - The kit's core devices; the input switches are bootstrapped to keep their resistance flat.
   * - Bottom-plate input sampling
     - The sampling instant is set by the top-plate switches, whose charge injection does not
       depend on the signal.
   * - Input switches on V1, B and C
     - The bridge holds no charge from the last conversion.
   * - C nodes of the two arrays driven apart
     - Removes the half-LSB offset of the transfer.

Frame timing
------------

A frame is 20 gated clocks of 50 ns, so EN held high gives 1 MS/s.

.. list-table::
   :header-rows: 1

   * - Clock
     - Rising edge
     - Falling edge
   * - 0
     - TRACK_TOP high
     - TRACK high
   * - 1 to 6
     - tracking
     -
   * - 7
     - TRACK_TOP low, the sampling instant
     - TRACK low, the MSB trial is loaded into the register
   * - 8
     - RUN high, the DAC settles to the MSB trial
     -
   * - 9 to 18
     - CMP_CLK high, one decision each, D9 first
     - decision latched, next trial set, CMP_CLK low
   * - 19
     - RUN low, DONE high with the new DATA
     -

The successive-approximation register is clocked on the falling edge, so the MSB trial is
loaded at the falling edge of clock 7 rather than at the rising edge of clock 8. This changes
nothing on the array, because the drivers stay off until RUN rises. CMP_CLK is GCLK ANDed with
an enable that only moves on the falling edge, so it cannot glitch.

Only the counter and the handful of control flops see every clock edge. The trial register is
written at eleven falling edges of a frame (clocks 7 and 9 to 18), so its flops are clocked
through one latch-based clock gate (sg13g2_lgcp_1) whose enable settles within 2 ns of the
rising edge before. The bit under test is the lowest set bit of the trial register. DATA is held
in latches that are open while DONE is high. Each simulated edge then moves about 43 % fewer
clock pins, and sar_core has 1,292 MOSFETs instead of 1,562. The kit's Liberty marks
sg13g2_lgcp_1 dont_use, which only keeps the tools from inserting it, so it is placed in the
RTL by name and the flow must keep it.

Wake and sleep
--------------

EN low gates CLK in front of every flop, holds the two-flop synchronizer in reset, raises
SLEEP (which turns off the core header and clamps every net that leaves the core low) and
disconnects the VCM divider. When EN rises, the divider and the fast-start divider turn on at
once, the core supply returns, and RST_N releases the core two gated clocks later. FAST stays
high for eight gated clocks after EN, counted by sar_wake from RST_N, so the fast-start branch
is off 100 ns before the first sampling instant. The first DONE comes 22 clocks (1.10 us)
after EN.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Supply
   * - sample_boot (one a side)
     - circuits/sample_boot.sp
     - VDDA
   * - cdac
     - circuits/cdac.sp
     - VDDA, REFP, REFN
   * - comparator
     - circuits/comparator.sp
     - VDDA
   * - vcm_gen
     - circuits/vcm_gen.sp
     - VDDA, REFP, REFN
   * - core_power
     - circuits/core_power.sp
     - VDDD to VDDD_SW
   * - sar_wake
     - rtl/sar_wake.sv, synthesized
     - VDDD
   * - sar_core
     - rtl/sar_core.sv, synthesized
     - VDDD_SW
   * - sar_adc
     - circuits/sar_adc.sp
     - top level

The logic is synthesized by Yosys (scripts/synth.ys.in) to the typical sg13g2 Liberty, and
scripts/netlist_spice.py writes each module as a SPICE subcircuit with the kit's pin order and
an estimated wire load on every net. Yosys builds no clock tree, so the writer puts a buf_8
behind sar_core's GCLK input and a buf_4 behind its RST_N input, as the flow's clock tree and
buffering will. Without them GCLK reached some thirty clock pins from sar_wake's and2_1 and
RST_N some thirty reset pins from one flop output, each with edges of about 1.2 ns.

Device voltages
---------------

Every transistor is a thin-oxide sg13_lv device, which the SG13G2 Process Specification
(sections 2.1 and 2.2, Process Control Parameters) rates at VGS of at most 1.65 V at 125 C. It
gives no separate gate-to-bulk rating. Two gates go above VDD: VG of the input switches reaches
VIN + VDD (about 2.3 V at the fast corner) and VGT of the top-plate switches reaches VCM + VDD
(about 1.73 V). Each of them is high only while its transistor conducts, so the channel sits at
the source and drain potential and the oxide sees VGS, which the bootstrap holds near VDD. The
substrate under the channel takes the rest as junction reverse bias. The sample_boot_stress
row holds the largest voltage between any two terminals of every device in sample_boot and the
input switch to 1.65 V at every corner (1.38 V at the fast corner, sample_boot bench,
schematic). The vcm_boost_stress row does the same for the booster in vcm_gen and both top-plate
switches (1.54 V at the fast corner, vcm_wake bench, schematic), which wake from 0 V with VGT
already boosted.

Layout of the cdac
------------------

The cdac is drawn by layout/cdac.tcl in Magic from the kit's cap_cmim and MOSFET generators
(``make layout``), and the picture is doc/cdac_layout.png (``make layout-png``). Each array is
39 columns of 17 units, 2 x 2 um cap_cmim at a pitch of 4.0 x 4.4 um, inside a ring of dummy
units. The groups p9 to p2 are each point-symmetric about the centre slot (column 19, row 8),
so their centroids sit on the centre of the array in both directions, and p1 and the bridge
units V1, B and C sit round that slot. The table gives the P array (the N array is drawn the
same way), with columns and rows counted from 0 at the bottom left.

=========  ==============================================  ==================================
Group      Slots                                           Centroid (across, up), pitches
=========  ==============================================  ==================================
p9 to p6   the 15 outer columns each side, 16 units a      0, 0
           column, rows 0 to 15 on the left and 1 to 16
           on the right
p5         columns 15 and 23, eight units each             0, 0
p4         columns 16 and 22, four units each              0, 0
p3         columns 17 and 21, two units each               0, 0
p2         (17, 9) and (21, 7)                             0, 0
p1         (18, 7)                                         -1, -1
B, C       (18, 8) and (20, 8)                             -1, 0 and +1, 0
V1         (19, 8) and (19, 9)                             0, +0.5
=========  ==============================================  ==================================

A group of two or more units must lie within 0.5 pitch of the centre across and up, and a
single unit within 1 pitch. ``make layout-check`` reads the groups from the GDS (every unit of a
group is placed through a cell named after it, such as unit_p5) and fails a group past its
bound. Above B and C sit their landing units, with both plates on v1, which join the B and C
top plates to the V1 bottom plates.

Each bottom plate leaves its column on a Metal4 lane that runs down under the dummies below the
node's lowest unit, so the dummies' grounded plates shield the lane from the top plates. The
lanes of B and C run under the v1 column, 0.6 um from a narrow v1 lane on either side. There v1
faces B and C rather than VSS, because v1 floats in conversion and its capacitance to a fixed
node sets the weight of bit 0.

=========  ==========================================================================
Layer      Carries
=========  ==========================================================================
TopMetal2  the top-plate bus across row 7 of each array, and the route over the ring
TopMetal1  top plates, one strip a run of units, and the routes down between the arrays
Metal5     bottom plates, the dummies and the ring to VSS, and the straps of the driver rows
Metal4     each node's lane under its column, and the row tracks
Metal3     one track a node under each array, and the VSS shield under the top-plate routes
=========  ==========================================================================

A bottom plate also takes fringe from the top-plate strips of the columns beside it, and a
dummy or the ring gives none. The strip is widened by 0.6 um on such a side, row by row, so that
every node keeps its unit count in the extracted netlist. Nothing is widened towards B, C or
their landing units, which are on v1.

Under each array stand its drivers (input switch, NAND and NOR gates and output pair, with each
output PMOS in its own REFP well) in three rows: C, B, v1 and p1 next to the channel, p2 to p5
below, and p6 to p9 at the bottom. Metal5 straps at the outer ends join the rows' supplies,
inputs and controls, and the top-plate switches sit between the arrays in the first row. The
v1 driver is placed under the v1 column, the only place where no other lane crosses the v1
track. The 20 pF of reference decoupling (20 cap_cmim of 26 x 26 um) is two rows of ten under
the drivers. Every dummy has both plates on VSS, so LVS drops it and the extracted netlist
carries it as a shorted capacitor.

The block is 341.2 x 241.4 um (82,366 um2, from the GDS of ``make layout``). On its extracted
netlist the transfer row reads 0.041 to 0.059 LSB, transfer_566 0.080 to 0.110 LSB, msb_residue
at most 0.036 LSB and array_dnl 0.370 LSB over typical, slow and fast (``signoff run
signoff/cdac.toml``).

signoff/cdac.toml judges the drawn cdac alone: the kit's DRC, LVS against circuits/cdac.sp,
capacitance-only extraction, and three rows of our own on the extracted netlist at every corner,
the MSB step residue 23.5 ns after the drivers switch, the transfer at codes 512, 511, 134
and 135, and the transfer at codes 566 and 567. Its layout fault moves one p9 unit to p8 and must fail the transfer row. Every bench
that lists the cdac, the convert runs included, simulates the extracted netlist. The kit's DRC deck misses wide lines that are too close together, so layout/checks.py
measures the wide-metal spacing and the substrate-tie distance (LU.b) on the drawing
(``make layout-check``, which CI runs).

Simulating the whole macro
--------------------------

The convert bench runs the whole macro on transistors, the logic included, with Gear
integration, reltol = 5e-4, trtol = 14, abstol = 1e-10, chgtol = 1e-15, the KLU solver, a
maximum step of 2 ns and 1 Tohm from every node to ground (rshunt = 1e12), the shunt of the
sleep bench. The shunt is needed for the operating point, where every array node floats
behind open switches. It carries at most 0.014 uW in active_uw (some 9,400 nodes at no more
than 1.2 V), which we count against the power budget rather than subtract. The shunt also
sits on the inner node of every cap_cmim, so each top plate sees 1.95 Gohm to ground. The
10 Gohm used before left 19.5 Mohm there, and the charge each plate lost over a conversion
moved the slow and fast codes toward mid-scale by up to 1 LSB (doc/failures.rst). A shunt of
10 Tohm lost the operating point in some stop-family members.

CLK and EN reach the macro from 300 ohm drivers over 1 pF of line, so their edges are
exponential with a 0.3 ns time constant. One Newton failure ends a run of this kit in ngspice
(doc/failures.rst), and with linear ramps the clock gate and everything behind it switched
inside one long step. A regenerative flip (the comparator latch at a small residue, the
core's flops while its rail comes up) moves charges of a few fC, which the default chgtol of
10 fC leaves under a fixed truncation floor, so such a flip could fall inside one step and
Newton failed there. chgtol = 1e-15 keeps the truncation check on them, and reltol = 5e-4
pays for part of the extra steps. The setting was chosen on families of short perturbed runs
around every recorded stop (``make families``), where reltol = 1e-3 stopped one member. It
did not hold through every change of the step sequence at first: with the drawing of the
cdac mended at v1 two typical runs stopped (runs/sweep_chgtol_mid_v1_mend.txt), each time as
the comparator latch flipped inside one step. A 2 x 2 um cap_cmim on each latch node spreads
that flip over several steps.

The families run on the design and, where a design change took a stop away, on a copy of
the netlist on which the stop was recorded (experiment patches in tests/experiments/). Under
the chosen setting no member of any family stops (runs/families.txt). Under today's setting
(the default chgtol of 10 fC with the 10 Gohm shunt) the header gate families stop in 4 of 6 members each, and on the
netlist before the lean driver and the gated registers the power-up, rppd and LSB-tail
families stop in 8 of 27, 2 of 9 and 2 of 6; the refp families on the comparator before its
latch capacitors stop in 6 and 1 of 9 under chgtol = 1e-15 with the 10 Gohm shunt. The
second LSB-tail family (vin = 0.10645 V) stops in no member under today's setting on either
netlist, so it checks nothing (``families_silent`` in signoff/pending). All 32 convert runs
go through with the chosen setting (runs/sweep_shunt12.txt), with the same code as the tight
reference, reltol = 3e-4, in all 42 conversions that both made (runs/sweep_compare.txt). The
reference lost the operating point in one typical run, which every run finds only by gmin
stepping; that margin is open (``convert_op`` in signoff/pending, doc/failures.rst).
The typical runs convert twice, since active power is taken over the
second frame. The slow and fast runs stop after the first DONE, which gives the code and the
wake time.

Logic bench
-----------

The logic bench (benches/logic.py) runs one self-checking testbench, benches/logic_tb.sv, in
Icarus twice: on the RTL and on the Yosys netlists with the kit's stdcell Verilog models. It
wires sar_wake to sar_core as sar_adc does (benches/logic_pair.sv) and puts a model of the
analog part around them. The model samples vin at the falling edge of TRACK_TOP, and 3 ns
after each CMP_CLK rise it sets CMPP high when vin is above (DACP - 512) LSB, which is the
top-plate difference of the split-MSB DAC. The output latch holds the decision while CMP_CLK
is low.

The testbench first converts the directed levels in one burst: the middles of codes 0, 1,
1022, 1023, 510 to 513 and the ten test codes of the specification. It then runs 80 bursts
from a fixed seed, each with a random level per frame (a few beyond full scale), EN rising
at a random phase or within 0.1 ns of a CLK edge, and EN falling either after whole frames
or in mid-frame. Every failed check adds one to ``failures``:

.. list-table::
   :header-rows: 1

   * - Check
     - Rule
   * - Code
     - DATA at the end of each DONE equals the ideal code of the level sampled in that frame
   * - DONE
     - First DONE 20 clocks after RST_N rises, then every 20 clocks, high for one clock, ten
       CMP_CLK pulses per frame
   * - DATA
     - Moves only while DONE is high or the core is in reset
   * - RST_N
     - Rises on the second whole clock after EN, or the first when EN rose while CLK was high
       and the synchronizer's first flop took the short pulse; low on that short pulse
   * - FAST
     - High from EN until six clocks after RST_N
   * - SLEEP, GCLK
     - SLEEP = not EN and GCLK = CLK and EN at every sample
   * - Reset
     - Every sar_core output at its reset value while sar_core's RST_N is low; RUN and TRACK
       never high together

The kit's models have no delays, and in a zero-delay netlist run the flops that leave reset
on the same edge as the synchronizer count one clock early. The netlist runs therefore carry
each cell's typical delay from OpenSTA (an SDF written from the netlist and the typical
Liberty), except sar_core's ten DATA latches, whose escaped names Icarus cannot find in an
SDF file. RST_N reaches sar_core 0.3 ns after GCLK, as in the routed blocks. Icarus skips the
timing checks, which the flow's slack rows cover.

The reset test (benches/logic_reset_tb.sv) runs the netlists from unknown state, with EN
unknown, then low for eight half clocks, then high for a whole frame. It counts every output
that is X or Z at a sample before any CLK edge as ``unknown_outputs``. The planted logic
fault (tests/faults/sar_core_late_decision.patch) moves the comparator window one clock
late. On a patched copy the bench counts 56 failures on the RTL and 57 on the netlist
(``signoff sim ... logic``), all of them wrong codes.

Logic flow
----------

``make flow`` (benches/flow.py --build) runs the stock OpenROAD flow of the PDK (platform
ihp-sg13g2, scripts/flow/config.mk) on the Yosys netlist of each block, one block at a time
on one thread, into build/flow. The flow bench judges that build, as signoff judges the drawn
cdac's GDS, so the flow runs once in CI for both the bench and the transistor runs that
simulate its netlists. sar_core and sar_wake are separate blocks with
their own grid (scripts/flow/pdn.tcl): followpins and TopMetal1 stripes on VDDD_SW for
sar_core and on VDDD for sar_wake. Routed as one block, EN low would either cut the supply of
the gate that drives SLEEP or never switch the core off, and the flow rows would still pass.

Core utilization is fixed at 40 %, and the flow fills with sg13g2_fill_1 and fill_2 only,
because decap cells placed as filler after routing break rule M1.b. The flow repairs at the
slow and fast corners (1.08 V at 125 C, 1.32 V at -40 C) with a 5 % derate on every delay and
0.1 ns of hold margin. The constraints between the blocks and toward the analog part are:

.. list-table::
   :header-rows: 1

   * - Signal
     - Constraint
   * - GCLK
     - 50 ns clock at sar_core's input, driven by sar_wake's and2, 30 fF on sar_wake's output
   * - RST_N
     - Leaves sar_wake between 0.1 ns and 5 ns after CLK rises, and arrives at sar_core in the
       same window after GCLK, so the falling-edge flops have 20 ns of recovery and the
       rising-edge flops a removal check
   * - CMPP, CMPN
     - Arrive 0.5 ns to 10 ns after GCLK rises and are taken at the falling edge
   * - DACP, DACN
     - Settle within 1.5 ns of the GCLK falling edge, leaving the DAC 23.5 ns
   * - Other outputs
     - 30 ns after the launching edge, 20 fF load

The bench prints the detailed-route violations of both blocks together and the worst setup or
hold slack of both at each corner, timed by OpenSTA on the flow's final database with its
extracted wires (scripts/flow/timing.tcl). The run of the flow bench at 4f1e6f0 gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Worst path
   * - Violations
     - 0
     -
   * - Slack, slow corner
     - 0.012 ns
     - sar_core trial flop to DACP[0], against the 1.5 ns budget
   * - Slack, fast corner
     - 0.133 ns
     - hold, sar_wake
   * - CPU, wall
     - 142.5 s, 143.8 s
     - both blocks on one core

The slow-corner margin is thin because the trial flops are clocked through the clock gate, so
their clock arrives 0.85 ns after GCLK. sar_core ends with 179 cells instead of 111 (41 port
buffers, a clock tree of 14 buf_8, and resized flops) and sar_wake with 19 instead of 14.
``make flow-netlists`` writes both final netlists as SPICE (build/flow/) with the same writer
and estimated wire loads, as the cells sar_wake_routed and sar_core_routed, and a top level
sar_adc_routed that holds them. The sleep bench and the two convert_lsb runs simulate these,
so the power-down current, the LSB path and a wake (project row ``wake_routed``) are judged on
the logic as built. The flow places no decap cells, but the sleep bench still adds the
leakage of sg13g2_decap_8 over each block's free area (151 cells on VDDD_SW, 30 on VDDD) as one
kit NMOS and one kit PMOS of the same gate area, as a bound.

The other convert runs keep the Yosys netlists. At typical and vin = 0.10645 V the flow's
netlist gave the same codes (566, 566) and wake (1049.2 against 1048.7 ns) but took 747 s of
CPU against 496 s for two frames, with two runs on an 8-core machine. That is 51 % more, and
across the 30 level and corner runs it would take the CI held to 2 cores past its 110 minutes.
