Vasil-count datasheet
=====================

Vasil-count is a first-order incremental delta-sigma ADC for one single-ended
channel of an AMR angle sensor. The modulator runs from 3.0 to 3.6 V on sg13_hv
devices and the decimator with its conversion control runs on sg13g2_stdcell at
1.2 V. The OTA and the integrator are drawn, and every figure of a row that holds
them comes from their extraction. The other blocks run on their schematics with
estimated wire loads. The run that made each table is named under it.

Operation
---------

A conversion resets the integrator for 4 clocks and then integrates for M = 256 or
1024 clocks. In phase 1 (clock high) the sampler puts vin on the bottom plate of Cs
while the top plate is held at vcm. In phase 2 the DAC drives the bottom plate to
vdda if the last decision was 1 and to vss if it was 0, and the top plate moves to
the OTA's summing node. With a = Cs/Ci = 1/4 the integrator output x, taken from
vcm, follows

.. math::

   x[n+1] = x[n] + a\,(v_{in} - b[n]\,v_{dda}), \qquad b[n] = (x[n] > 0)

and the code is the number of ones among the M decisions, saturated at 2^N - 1.
Because x stays within (-a vdda, a vdda], the code lies within one LSB of
vin/vdda times 2^N before any circuit error.

The same capacitor serves the sampler and the DAC, and the DAC switches it between
the supply rails. The gain therefore contains no capacitor ratio, no reference
buffer and no matching, and the conversion is ratiometric to the bridge supply.
The mean charge that the sensor delivers in a cycle is Cs (vin - mean(b) vdda),
which is zero, so the 2 kOhm source sees no average load.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - ota
     - Current-mirror OTA, PMOS pair of 4 x 16/1 um a side, wide-swing cascode
       mirrors, 32 uA tail, cascode bias from the 10 uA into ibias
   * - integrator
     - ota, Ci = 8 x 250 fF cap_cmim, transmission gates from the top plate to vcm
       (phase 1) and to sum (phase 2), reset gate across Ci, 1.5 pF on out
   * - sampler
     - Transmission gate from vin to the bottom plate, Cs = 2 x 250 fF cap_cmim
   * - dac
     - Series switch pairs from the bottom plate to vdda and to vss, gated by
       phase2_late
   * - comparator
     - Static preamplifier, StrongARM latch reset while strobe is low, NOR SR
       latch
   * - clock_generator
     - Up-shifters for clock and integrator_reset, non-overlap generator with late
       phases, strobe from the fall of phase2_late, down-shifter from bit to
       decision
   * - modulator
     - Wiring of the six cells (circuits/modulator.sp)

Timing in one clock
-------------------

Phase 2 ends at the rising clock edge and phase 1 at the falling edge. Top-plate
switches open on the early phases and bottom-plate switches on the late ones, so
the sampling instant is set by a switch at constant voltage. strobe is made from
the fall of phase2_late, so bit can only change while both DAC switches are open,
and it rises before phase1_late, so the comparator has decided before the sampler
kicks vcm. The logic captures decision on the falling edge.

.. list-table:: Edges after the rising clock edge (ns), typical with fast_cold and slow_hot in brackets
   :header-rows: 1

   * - Edge
     - Time
   * - phase2 falls
     - 0.86 (0.59, 1.39)
   * - phase2_late falls
     - 2.91 (2.01, 4.41)
   * - strobe rises
     - 4.25 (2.97, 6.43)
   * - phase1 rises
     - 5.23 (3.71, 7.95)
   * - phase1_late rises
     - 7.18 (5.12, 10.87)

These are from benches/clock_generator.sp under signoff sim at each corner. They
were taken before the phase gates' shared-diffusion perimeters were corrected, and
the rows' figures measured again after the correction agree with them to 1 ps.

Results
-------

Figures from the `signoff run` of `.ci/run` on a clean clone of commit 91b52c0,
each the worst over the locked corners. Rows on the OTA, the integrator and the
whole ADC ran on the extraction of the drawn OTA and integrator, with the other
blocks on their schematics. The clock, comparator, sampler and DAC rows ran on
schematics alone.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - adc10_code_error_typical
     - at most 4 LSB
     - 0.6 LSB
     - typical, 10%
   * - adc8_code_error
     - at most 2 LSB
     - 0.4 LSB
     - every corner, 10% and 90%
   * - adc8_scale_ends
     - at most 2 LSB
     - 1 LSB
     - typical, 0% and 100%
   * - modulator_power
     - at most 0.7 mW
     - 0.350 mW
     - typical, 50%
   * - ota_dc_gain
     - at least 60 dB
     - 75.7 dB
     - slow_hot
   * - ota_phase_margin
     - at least 60 deg
     - 72.0 deg
     - fast_cold, reset
   * - ota_offset
     - within 13 mV
     - -6.4 to 6.0 mV
     - typical, mean +/- 3s of 20
   * - lu_b_worst_um
     - at most 20 um
     - 6.75 um
     - integrator layout
   * - wide_spacing_shortfalls
     - 0
     - 0
     - integrator layout
   * - clock_upshift_delay
     - at most 10 ns
     - 1.44 ns
     - slow_hot
   * - clock_upshift_delay_crossing
     - at most 10 ns
     - 1.02 ns
     - slow_cold at vdda 3.6 V
   * - clock_nonoverlap
     - 1 to 8 ns
     - 1.64 ns
     - fast_cold
   * - clock_late_delay_min, clock_late_delay_max
     - 1 to 4 ns
     - 1.36 and 3.04 ns
     - fast_cold, slow_hot
   * - clock_phase2_width
     - at least 155 ns
     - 168.4 ns
     - slow_hot
   * - strobe_after_dac_off
     - at least 0 ns
     - 0.97 ns
     - fast_cold
   * - strobe_before_sample
     - at least 0 ns
     - 2.15 ns
     - fast_cold
   * - comparator_delay
     - at most 20 ns
     - 1.72 ns
     - slow_hot
   * - comparator_decisions
     - 0
     - 0
     - nominal devices
   * - sampler_settling
     - within 0.1 mV
     - 0.0042 mV
     - slow_hot
   * - dac_settling
     - within 0.1 mV
     - -0.004 mV
     - slow_hot

The 8-bit codes were 26, 128 and 230 at every corner (ideal 25.6, 128 and 230.4),
and the 10-bit codes at typical were 103, 512 and 921 (ideal 102.4, 512 and 921.6),
so every error is the quantisation of the ideal value alone. From schematic to
extraction the worst OTA gain moved from 76.0 to 75.7 dB (slow_hot), the worst
phase margin from 72.8 to 72.0 degrees (fast_cold, reset), and no code moved.

Ends of the range
~~~~~~~~~~~~~~~~~

At typical an input at 0% of supply gives code 1 and one at 100% gives code 255
(adc8_scale_ends in the same run). Reset leaves the integrator output on the
comparator's threshold, so the OTA and comparator offsets decide the first
decision. At 0% a first decision of 1 is counted once and every later decision is
0, which gives code 1 rather than 0. At 100% every decision after the first is 1,
and the count saturates at 255 for an ideal 256. Both are 1 LSB from ideal.

Retried runs
~~~~~~~~~~~~

Three whole-ADC runs of that CI stalled with "timestep too small" and passed on a
retry (timestep_retries): adc10 and adc8 at typical with 50% input (at 2.05 us, on
the 3 ns step) and adc8 at slow_cold with 50% input (at 16.0 us, and again at
62.9 us on the 3 ns step, then passed with 1 ns). doc/design_notes.rst keeps the
three attempts at the cause.

Loop gain
---------

.. image:: loop_gain.png

The integrator's loop gain in each switch state at the typical corner, from
benches/integrator_loop.sp (Tian's double injection) under signoff sim. The plot
is written by analysis/plots.py from that run folder.

Layout
------

The OTA and the integrator are drawn by two short Magic scripts, layout/ota.tcl and
layout/integrator.tcl, from the PDK's device generators (``make layout``, output in
build/layout). The integrator places the OTA as a subcell. Both cells pass the
kit's DRC deck with zero errors and match their schematics in LVS, and every row
that holds them simulates their extraction (capacitance only). The sampler, DAC,
comparator and clock generator are not drawn and run on their schematics with
estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Wiring capacitance
   * - ota
     - 52.0 x 79.5 um
     - 4134 um2
     - 219 fF
   * - integrator, with the OTA
     - 138.0 x 79.5 um
     - 10974 um2
     - 323 fF

Areas are the figures of the CI run of commit 91b52c0, and wiring capacitances
are from ``signoff extract`` of the same layouts.

.. image:: layout_integrator.png

The OTA is on the left and the 4 x 4 MIM array on the right, with the three
transmission gates between them, level with the OTA's inverting input so that sum
stays short. The picture is made from build/layout/integrator.gds by
layout/picture.py, and doc/layout_ota.png shows the OTA alone.

Matching in the OTA follows the offset budget:

- The input pair is 8 units (4 a side) in two rows, A B B A over B A A B, with a
  dummy unit at each row end, in one n-well on tail. The four tail units stand
  beside it, two on each side.
- Each mirror pair that sets the offset (mirror_p with sink_mirror, mirror_n with
  turn_mirror, turn_mirror with source_mirror) is one diffusion of four half-width
  fingers in the order A B B A, with end dummies and the cascodes beside it.
- Ci (8 units) takes the two rows of the array nearest the OTA, and the output load
  (6 units) and 2 spare units tied to vss the other two. A grounded TopMetal1 shield
  runs between the halves, because without it the top plates of sum and out coupled
  by 2.4 fF and cut the low-frequency loop gain to 56 dB.
- Substrate ties run along every NMOS row, around the switches and around the array,
  and every n-well has its own tie. layout/rules.py measures the worst distance from
  N+ outside a well to a tie (LU.b) at 6.75 um, and finds no wide-line spacing
  shortfall on Metal1 to TopMetal2 (CI run of commit 91b52c0).

The plan's parasitic budget was 60 fF of wiring on sum and 100 fF on out. The
extraction gives 50.0 fF on sum (26.5 fF of it in the integrator's own wiring, 12.5
fF of which is coupling to feedback in parallel with Ci, the rest in the OTA) and
31.9 fF on out (from ``signoff extract signoff/integrator.toml integrator``).

Power
-----

At 3.3 V and the typical corner the modulator takes 95.9 uA from vdda and 0.05 uA
from vddd over a whole 8-bit conversion, 0.349 mW with the 10 uA bias counted at
vdda (schematic, adc8 at 50% input in the CI run of commit ed9263c). With the OTA
and integrator extracted it is 0.350 mW (CI run of commit 91b52c0). Of that, the
OTA takes 84 uA, the comparator about 5 uA and the clock generator about 6 uA, from
their own block benches at typical (schematic).

Limits of this release
----------------------

The sampler, DAC, comparator and clock generator are not drawn. The real-number
model, the OpenROAD flow and the circuit fault that must move a model figure are not
built yet. signoff/pending lists each
of them.
