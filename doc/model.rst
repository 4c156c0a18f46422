Model
=====

The model (ratio_sar/model.py) converts inputs the way the macro does, by charge balance on
the two split-MSB arrays, and is fast enough to run 100 mismatch draws of a full ramp and a
sine in a few seconds. Its parameters come from block runs that the same bench makes at the
same corner (ratio_sar/block_runs.py), so every figure it gives belongs to that corner.

Charge balance
--------------

After sampling, four nodes float: the two top plates and the two bridge nodes V1. Every other
node of the arrays (D9 to D1, B and C on each side) is driven, during tracking to its input
and during conversion to REFP or REFN. Charge is conserved on each floating node, so a change
of the driven nodes moves the floating ones by

.. math::

   M \, \Delta V_{float} = B \, \Delta V_{driven}, \qquad
   M_{ff} = \sum_k C_{fk}, \quad M_{fg} = -C_{fg}, \quad B_{fj} = C_{fj}

where C holds every capacitor of the netlist between two nodes, and a node that is neither
floating nor driven (VSS, the supplies, the gate lines) is taken as fixed. The gain
G = M^-1 B gives each floating node's move for every driven node's move. The comparator sees

.. math::

   V_{top,P} - V_{top,N} = \sum_j (G_{P,j} - G_{N,j})\,(V_j - V_{j,sampled})

with V_j = REFP or REFN from the trial code: D9 to D1 from bits 9 to 1, B from bit 0, the P
array's C at REFN and the N array's at REFP, the N array always the complement of the P
array. The trial bit is kept when the top-plate difference plus the comparator's offset and
noise is negative, MSB first as in rtl/sar_core.sv. With ideal units and no parasitics this
is the transfer of doc/architecture.rst, code 512 from vin = 0. A top-plate parasitic scales
input and DAC alike and moves no transition.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - Unit counts between every pair of array nodes
     - cap_cmim lines of the cdac netlist ($SIGNOFF_NETLIST, the extracted cdac); a missing or
       miscounted pair fails the bench
   * - Parasitic capacitors
     - every plain capacitor of the same netlist (the extraction's Cw lines)
   * - Unit capacitance at the corner
     - a one-point AC run of one cap_cmim of each size in the array (block run model_leak)
   * - Unit mismatch
     - the agauss sigma of cap_carea_mm in the kit's capacitors_mod_mismatch.lib (1 %),
       scaled by 1 / sqrt(area in um2), one normal draw for every unit of every draw
   * - Comparator offset
     - trip point found by bisection over +-12.8 mV in a transient of the comparator
       (block run model_comparator)
   * - Comparator noise
     - .noise of the preamp at its integration bias, weighted by the integration window and
       integrated (the same run); an estimate, as ngspice has no periodic noise analysis
   * - kT/C
     - kT times the total capacitance on each floating node, as a charge at sampling, at the
       corner's temperature
   * - Driver settling
     - 10 to 90 % time constant of every node's driver, rising and falling, from a 16 ns step
       run of the whole extracted cdac (block run model_step); the MSB trial settles for
       48.5 ns, every later one for 23.5 ns
   * - Leakage
     - current into each top plate and V1 against its level, from a DC sweep of the devices
       that the netlist puts on those nodes, with their other terminals at the conversion's
       levels (block run model_leak); it is integrated over each trial at the level the
       charge balance gives
   * - Input tracking
     - sample_boot's gate drive at the sampling instant for five input levels, with the gates
       of the array's input switches as its load (block run model_boot), then the
       on-resistance of each node's input switches at that drive (block run model_switch)

Each driven node tracks its side's input through its switches and the 1 kohm source as a
first-order RC, with tau = R_switch(VIN) C_node + 1 kohm C_side, for the 325 ns from TRACK
rising to the sampling instant. It starts from the level that the last conversion left on it,
so for a tone the sampled level is

.. math::

   V_j = S(t_s) + (V_{j,last} - S(t_s - 325\,ns))\, e^{-325\,ns / \tau}

where S is the RC's steady response to the sine (attenuated by 1 / sqrt(1 + (omega tau)^2)
and delayed by atan(omega tau) / omega). The switch resistance is interpolated in its
logarithm between the five levels, as it grows about exponentially once the gate drive
falls toward the threshold. The last level comes from the ideal code of the sample before.
A resistance that is flat, or linear in the input, only delays the tone, since the two sides
cancel it, so the term matters only where sample_boot fails to hold VG a constant VDD
above VIN.

The model bench (benches/model.py) runs 100 draws from seed 1. Its ramp holds 32 samples a
code and has no noise, and its sine is 4096 samples of a tone at -0.5 dBFS with 2007 cycles,
with kT/C and comparator noise drawn for every sample and every decision. DNL and INL come
from ratio_sar/linearity.py and SNDR from ratio_sar/spectrum.py. In signoff/cdac.toml the
library holds the cdac alone, so the bench runs with ``--array-only``: it reads the cdac's
capacitances, drivers and leakage, leaves out the comparator and the input tracking, and
prints DNL and INL only. Each run writes model_record.npz into its run folder for the
datasheet's plots.

The convert bench runs the same block runs (without the input tracking, since its input is
still) and prints model_error_lsb, the largest difference between the transistors' code and
the model's code at that level, with no mismatch and no noise.

Results
-------

Model bench, signoff/sar_adc.toml, one run at each corner (``signoff sim ... model``), on the
extracted cdac and the schematic comparator and sample_boot:

.. list-table::
   :header-rows: 1

   * - Corner
     - dnl_lsb
     - inl_lsb
     - sndr_db
     - Comparator noise
     - CPU
   * - typical
     - 0.339
     - 0.265
     - 60.8
     - 110 uV
     - 11.4 s
   * - slow
     - 0.339
     - 0.265
     - 60.8
     - 84 uV
     - 11.2 s
   * - fast
     - 0.339
     - 0.256
     - 60.7
     - 145 uV
     - 10.6 s

CPU is that of the bench's command, of which the block runs take 7.1 to 8.0 s. The DNL is
the same at every corner because the draws are the same and the array's ratios hardly move.
Inside a convert run the block runs without the tracking runs take 5.6 to 6.0 s of CPU
(model_cpu_s), and model_error_lsb was 1 at typical (vin = 0.9502 V), 0 at slow
(0.10645 V) and 1 at fast (-0.94824 V) in one convert run each.

The model's codes at the 32 recorded convert runs (runs/model_codes.txt, ``make model-codes``)
equal the transistors' codes at slow, and differ by 1 LSB at typical (999 for 998 at
vin = 0.9502 V in the first frame) and at fast at the four outer levels, where the
transistors lean toward mid-scale from the comparator's kick during the decision. The model
has no parameter for that kick.

The planted fault tests/faults/sample_boot_small_boot_cap.patch draws the boot capacitor's
units at 3 x 3 um instead of 20 x 20 um. The input switches of the MSB node then reach
15 kohm at an input of Vref, and the model's SNDR at typical falls to about 43 dB, which
model_sndr catches.

What the model leaves out
-------------------------

- The comparator's kick on the top plates during a decision, and any residue error that
  grows with the input. These are the transistors' 1 LSB lean at fast.
- Charge injection and clock feedthrough of the top-plate and input switches, and the
  top-plate switches' device capacitance, which is not in the netlist's capacitor lines.
  Both add to the two sides alike.
- The latch's own noise and its decision time, so no metastable decision.
- Jitter of the sampling instant and the noise of the 1 kohm source and of the references.
- The tracking of the bridge node V1, whose sampled level does not reach the top plates,
  and the sampling error of the ramp, which is taken as still.
- Mismatch of the parasitic capacitors and of the drivers. Only the cap_cmim units are drawn.
- Leakage at any input but the level it was swept at: V1's leakage is taken with its input
  switch's far side at Vref / 2.
