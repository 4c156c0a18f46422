ratio-sar datasheet
===================

ratio-sar is a 10-bit, 1 MS/s fully differential successive-approximation ADC, delivered as a
hard macro for IHP SG13G2 on sg13_lv devices at 1.2 V. It is meant for a sensor hub that wakes
the converter, takes a burst of samples and powers it down again, so the wake time and the
off-state current are specified beside the linearity. The capacitor DAC ports the split-MSB
array of "Design Automation of Analog to Digital Converters based on Geometric Programming"
(Purushothaman, Chapter 4), in which three unit capacitors replace the MSB capacitor.

.. code-block:: text

    VINP VINN ──> sample_boot (x2) ──VG──> cdac (2 x 515 cap_cmim) ──TOPP/TOPN──> comparator
                       ^ TRACK              ^ DACP/DACN, RUN   ^ VCM, VGT            | CMPP/CMPN
    CLK, EN ──> sar_wake ──GCLK, RST_N──> sar_core (VDDD_SW) <──────────────────────┘
                    │ SLEEP, FAST          │ DATA[9:0], DONE
                    └──> core_power, vcm_gen

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VINP, VINN
     - analog in
     - Differential input, 0 V to Vref on each pin, common mode Vref / 2
   * - REFP, REFN
     - analog in
     - Reference, 1.0 V and 0 V
   * - CLK
     - in
     - 20 MHz conversion clock, 20 clocks a conversion
   * - EN
     - in
     - Asynchronous enable, low for power-down
   * - DATA[9:0]
     - out
     - Last code, offset binary, 512 from vin = 0 to one LSB; low in power-down
   * - DONE
     - out
     - High for one clock when DATA changes; low in power-down
   * - VDDA, VDDD
     - supply
     - Analog and digital supplies
   * - VSS
     - ground
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply, VDDA and VDDD
     - 1.08 V to 1.32 V
   * - Temperature
     - -40 C to 125 C
   * - Reference, REFP - REFN
     - 1.0 V, below the lowest supply
   * - Full scale
     - 2.0 V peak-to-peak differential, one LSB is 1.953 mV
   * - Clock
     - 20 MHz, so 1 MS/s with EN held high
   * - Source impedance
     - 1 kohm on each input, as in every bench
   * - Corners of sign-off
     - typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives), fast (ff, 1.32 V,
       125 C, bcs passives)

Operation
---------

A conversion takes one frame of 20 clocks. The top plates are clamped to VCM at clock 0 and
the bottom plates track the input from the falling edge that follows. The top-plate switches
open at the rising edge of clock 7, which is the sampling instant, and the bottom plates are
released half a clock later. From clock 8 the logic drives each bottom plate to REFP or REFN,
the comparator decides one bit in each of clocks 9 to 18, MSB first, and clock 19 puts the
code on DATA with a one-clock DONE. The first DONE comes 22 clocks after EN rises, because the
reset synchronizer takes two gated clocks. With EN low the clock is gated off in front of every
flop, the core's supply is switched off and its outputs are clamped low, and the VCM divider
is disconnected. The architecture is explained in doc/architecture.rst.

Results
-------

Every figure below comes from one whole sign-off run of the revision aa66c24 (``bash .ci/run``
on a clean clone held to 2 cores, both configurations SIGNOFF PASS). The column Source says
whether it comes from the transistors (the schematic blocks with the drawn and extracted
cdac), the schematic alone or the model. The model takes its parameters from block runs at
the same corner. The project's own rows of that run are in the README.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Result
     - Corner
     - Source
     - Row
   * - Conversion error, ten levels
     - 3 LSB
     - 0 LSB
     - typical
     - transistors, extracted cdac
     - convert_typical
   * - Conversion error, ten levels
     - 3 LSB
     - 0 LSB at slow, 1 LSB at fast (toward mid-scale at the four outer levels)
     - slow, fast
     - transistors, extracted cdac
     - convert_corners
   * - Enable to first valid code
     - 1200 ns
     - 1048.5 to 1049.2 ns
     - all
     - transistors, extracted cdac
     - wake
   * - Active power at 1 MS/s, reference included
     - 180 uW
     - 45.5 to 49.5 uW
     - typical
     - transistors, extracted cdac
     - active_power
   * - Power-down current, VDDA + VDDD + REFP
     - 3 uA
     - 1.25 uA (with a decap leakage bound)
     - fast
     - schematic, the flow's logic netlist
     - powerdown_current
   * - Comparator delay at 1 mV overdrive
     - 5 ns
     - 3.04 ns
     - slow
     - schematic
     - comparator_delay
   * - Comparator offset, untrimmed
     - 2.0 mV sigma
     - 1.61 mV sigma over 30 samples
     - typical
     - schematic
     - comparator_offset
   * - Comparator noise
     - 500 uV rms
     - 83 to 145 uV rms (estimate from .noise)
     - all
     - schematic
     - comparator_noise
   * - DNL, worst of 100 draws
     - 0.9 LSB
     - 0.339 to 0.370 LSB
     - all
     - model, extracted cdac
     - array_dnl
   * - INL, worst of 100 draws
     - 1 LSB (stretch)
     - 0.28 to 0.32 LSB
     - all
     - model, extracted cdac
     - model_inl_stretch
   * - SNDR at -0.5 dBFS near Nyquist, worst of 100 draws
     - 56 dB (58 dB stretch)
     - 60.74 dB (SFDR 73.9 dB, ENOB 9.8 bits)
     - typical
     - model
     - model_sndr
   * - Model against transistors
     - 1 LSB
     - 0 LSB at typical and slow, 1 LSB at fast
     - all
     - model and transistors
     - model_agreement
   * - Logic bench failures
     - 0
     - 0
     - -
     - Icarus, RTL and netlist
     - logic_bench
   * - Unknown outputs after reset
     - 0
     - 0
     - -
     - Icarus, netlist
     - logic_reset
   * - Routing violations
     - 0
     - 0
     - -
     - stock OpenROAD flow
     - flow_routing
   * - Worst slack, 5 % derate
     - 0 ns
     - 0.012 ns (slow), 0.133 ns (fast)
     - slow, fast
     - stock OpenROAD flow
     - flow_slack_slow, flow_slack_fast

ENOB follows from the SNDR as (SNDR - 1.76 dB) / 6.02 dB.


Curves
------

.. figure:: model_transfer.png

   Transfer of the model with no mismatch (model, typical).

.. figure:: model_linearity.png

   DNL and end-point INL of the model over 100 fixed-seed mismatch draws (model, typical).

.. figure:: model_spectrum.png

   Spectrum of the model's draw with the worst SNDR, a near-Nyquist coherent sine at
   -0.5 dBFS (model, typical).

.. figure:: comparator_delay.png

   Comparator delay against overdrive at the slow corner, schematic.

.. figure:: wake_sequence.png

   Wake sequence of one convert run at typical: transistors, the cdac as extracted.

.. figure:: cdac_layout.png

   The drawn cdac, both arrays with their drivers and the reference decoupling.

The curves are drawn by scripts/datasheet_plots.py (``make datasheet-plots``) and
scripts/layout_png.py (``make layout-png``) from the runs that each title names.

Changes from the published DAC
------------------------------

The published DAC is a single-ended 12-bit array for a 1 MS/s SAR in 0.8 um CMOS. Each change
is listed under the use case that asks for it.

.. list-table::
   :header-rows: 1

   * - Use case
     - Change
     - Reason
   * - Convert on demand
     - 10 bits instead of 12
     - The macro's resolution.
   * - Convert on demand
     - A fully differential pair of arrays, the N array driven with the complement of the P
       array
     - Rejects common-mode disturbances and doubles the signal swing at 1.2 V.
   * - Convert on demand
     - sg13_lv switches at 1.2 V, with bootstrapped input switches
     - The kit's core devices. The bootstrap keeps the input switch resistance flat over the
       input range.
   * - Convert on demand
     - Bottom-plate input sampling, the top-plate switches opening first
     - The sampling instant is set by the top-plate switches, whose charge injection does not
       depend on the signal.
   * - Convert on demand
     - Input switches on V1, B and C
     - The bridge holds no charge from the last conversion.
   * - Convert on demand
     - The C nodes of the two arrays driven apart (REFN on the P array, REFP on the N array)
     - Removes the half-LSB offset of the transfer, so code 512 starts at vin = 0.
   * - Wake, convert, sleep
     - Inverter-based bottom-plate drivers gated by RUN, and a VCM divider that is switched
       off in sleep
     - Nothing in the array or its drivers draws current while EN is low.
   * - Match the array
     - cap_cmim units of 2.0 um x 2.0 um, both arrays drawn in one map with a dummy ring
     - The smallest unit whose mismatch keeps the DNL at the MSB step near 0.16 LSB sigma.
   * - Decide fast enough
     - A double-tail dynamic comparator with a set-reset output latch
     - No bias current while off, and the decision is held while the comparator resets.
