Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below is a case that was
worked by hand through the plan at its worst corner, with the fix that the design now carries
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
     - ``cdac_settle`` bench at the slow corner (project row ``msb_settling``), the MSB step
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
       bench (project row ``dac_transfer``).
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
       CLK falling edge, a listed case. The logic bench with EN at random phases is not built
       yet and is pending.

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
     - Not built yet. The flow stands in ``signoff/pending`` with this rule.
