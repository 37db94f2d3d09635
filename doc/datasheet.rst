Vasil-count datasheet
=====================

Vasil-count is an incremental delta-sigma ADC for one single-ended channel of an
AMR angle sensor. From a 2.86 MHz clock its first-order loop gives 8 bits at 11.0
kS/s or 10 bits at 2.78 kS/s, and a second-order mode of the same modulator gives
10 bits at 21.7 kS/s or 12 bits at 5.5 kS/s. The code is the input's fraction of the
supply in every mode, so the conversion is ratiometric to the bridge supply. The modulator runs from 3.0
to 3.6 V on sg13_hv devices and the decimator with its conversion control runs on
sg13g2_stdcell at 1.2 V. The OTA and the integrator are drawn, and every figure of
a row that holds them comes from their extraction. The other blocks run on their
schematics with estimated wire loads. Records too long for the transistors come
from the real-number model (doc/model.rst). The run that made each table is named
under it.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Meaning
   * - vin
     - in
     - vdda
     - Sensor output, 0 to vdda, from a source of up to 2 kOhm
   * - vcm
     - in
     - vdda
     - Common mode, vdda/2, through 1 kOhm with 10 pF in the benches
   * - ibias
     - in
     - vdda
     - 10 uA bias current, sunk from vdda
   * - clock
     - in
     - vddd
     - 2.86 MHz
   * - reset_n
     - in
     - vddd
     - Asynchronous assert, synchronous release through two flip-flops
   * - long_conversion
     - in
     - vddd
     - The longer conversion of the loop order (table below), taken at the end of
       each conversion's reset phase
   * - second_order
     - in
     - vddd
     - 1 for the second-order loop, taken with long_conversion
   * - code[11:0]
     - out
     - vddd
     - Saturated code, LSB-aligned, held until the next code
   * - code_valid
     - out
     - vddd
     - One-clock pulse at every new code
   * - code_long
     - out
     - vddd
     - Length of the conversion that gave code
   * - code_order
     - out
     - vddd
     - 1 when a second-order conversion gave code
   * - vdda, vddd, vss
     - supply
     -
     - 3.0 to 3.6 V for the modulator, 1.08 to 1.32 V for the logic, one ground

.. list-table:: Modes
   :header-rows: 1

   * - second_order
     - long_conversion
     - Bits
     - Counted clocks M
     - Clocks a conversion
     - Rate at 2.86 MHz
   * - 0
     - 0
     - 8
     - 256
     - 260
     - 11.0 kS/s
   * - 0
     - 1
     - 10
     - 1024
     - 1028
     - 2.78 kS/s
   * - 1
     - 0
     - 10
     - 128
     - 132
     - 21.7 kS/s
   * - 1
     - 1
     - 12
     - 512
     - 516
     - 5.5 kS/s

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
     - Up-shifters for clock, integrator_reset and stage2_enable, non-overlap
       generator with late phases, strobe from the fall of phase2_late, stage 2's
       reset, down-shifter from bit to decision with 25 fF on decision
   * - transfer_sampler
     - Transmission gate from out1 to Cx2's bottom plate (phase1_late), NMOS from it
       to vcm (phase2_late), Cx2 = 1 x 250 fF
   * - adder
     - C (1 unit) from out1 and 2C (2 units) onto the comparator's input, plates and
       sum at vcm on phase1_late, plates on out1 and out2 in phase 2
   * - bias_mirror
     - A quarter of the 10 uA reference for the second OTA (2.61 uA at typical in
       integrator2_loop, CI of commit 57632a9),
       off with out2 parked at vcm in the first-order modes
   * - modulator
     - Wiring of the cells, with stage 2 a second instance of the integrator
       (circuits/modulator.sp)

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

Each row's worst figure over the corners that it runs at. The rows down to
logic_power are the specification's, and the rest are the project's own. Source
says what was simulated: the extraction of the drawn OTA and integrator with the
other blocks on their schematics, the schematics alone, the model with block
parameters from the extraction, the RTL, or the OpenROAD flow.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Source
     - Run
   * - adc10_code_error_typical
     - at most 4 LSB
     - 0.6 LSB
     - typical, 10%
     - extraction
     - CI
   * - adc8_code_error
     - at most 2 LSB
     - 0.4 LSB
     - every corner, 10% and 90%
     - extraction
     - CI
   * - modulator_power
     - at most 0.7 mW
     - 0.353 mW
     - typical, 50%
     - extraction
     - CI
   * - ota_dc_gain
     - at least 60 dB
     - 75.7 dB
     - slow_hot
     - extraction
     - CI
   * - ota_phase_margin
     - at least 60 deg
     - 71.9 deg
     - fast_cold, reset
     - extraction
     - CI
   * - ota_offset
     - within 13 mV
     - -7.6 to 7.3 mV
     - typical, mean +/- 3s of 20
     - extraction
     - CI
   * - model_agreement
     - at most 1 LSB
     - 0 LSB
     - typical, 10, 50 and 90%
     - model against extraction
     - CI
   * - model_inl
     - at most 1 LSB
     - 0.056 LSB
     - slow_hot, code 34
     - model
     - CI
   * - model_sndr (stretch)
     - at least 54 dB
     - 58.7 dB
     - slow_hot
     - model
     - CI
   * - model_dnl (stretch)
     - at most 0.5 LSB
     - 0.025 LSB
     - slow_hot, code 341, transitions to 1/256 LSB
     - model
     - CI
   * - logic_bench
     - 0 failures
     - 0
     - Icarus, around the model
     - RTL
     - CI
   * - logic_reset
     - 0 unknown outputs
     - 0
     - Icarus
     - RTL
     - CI
   * - logic_routing
     - 0 violations
     - 0
     - after detailed routing
     - OpenROAD
     - CI
   * - logic_setup_slack
     - at least 0 ns
     - 9.09 ns
     - slow, 5% derate
     - OpenROAD
     - CI
   * - logic_hold_slack
     - at least 0 ns
     - 0.111 ns
     - fast, 5% derate
     - OpenROAD
     - CI
   * - logic_power (stretch)
     - reported
     - 34 uW
     - typical, 1.2 V
     - OpenROAD
     - CI
   * - adc8_scale_ends
     - at most 2 LSB
     - 1 LSB
     - typical, 0% and 100%
     - extraction
     - CI
   * - model_residue_agreement
     - at most 0.25 LSB
     - 0.028 LSB
     - fast_cold, 90%
     - model against extraction
     - CI
   * - ota_pair_centroid_um
     - at most 0.1 um
     - 0 um
     - OTA layout
     - layout
     - CI
   * - ota_mirror_centroid_um
     - at most 0.1 um
     - 0 um
     - OTA layout
     - layout
     - CI
   * - ota_pair_gate_metal_um2
     - 0 um2
     - 0 um2
     - OTA layout
     - layout
     - CI
   * - lu_b_worst_um
     - at most 20 um
     - 6.75 um
     - integrator layout
     - layout
     - CI
   * - wide_spacing_shortfalls
     - 0
     - 0
     - integrator layout
     - layout
     - CI
   * - clock_upshift_delay
     - at most 10 ns
     - 1.44 ns
     - slow_hot
     - schematic
     - CI
   * - clock_upshift_delay_crossing
     - at most 10 ns
     - 1.02 ns
     - slow_cold at vdda 3.6 V
     - schematic
     - CI
   * - clock_nonoverlap
     - 1 to 8 ns
     - 1.64 ns
     - fast_cold
     - schematic
     - CI
   * - clock_late_delay_min, clock_late_delay_max
     - 1 to 4 ns
     - 1.36 and 3.04 ns
     - fast_cold, slow_hot
     - schematic
     - CI
   * - clock_phase2_width
     - at least 155 ns
     - 168.4 ns
     - slow_hot
     - schematic
     - CI
   * - strobe_after_dac_off
     - at least 0 ns
     - 0.97 ns
     - fast_cold
     - schematic
     - CI
   * - strobe_before_sample
     - at least 0 ns
     - 2.15 ns
     - fast_cold
     - schematic
     - CI
   * - comparator_delay
     - at most 20 ns
     - 1.72 ns
     - slow_hot
     - schematic
     - CI
   * - comparator_decisions
     - 0
     - 0
     - nominal devices
     - schematic
     - CI
   * - sampler_settling
     - within 0.1 mV
     - 0.0042 mV
     - slow_hot
     - schematic
     - CI
   * - dac_settling
     - within 0.1 mV
     - -0.004 mV
     - slow_hot
     - schematic
     - CI

CI is the `signoff run` of `.ci/run` on a clean clone of commit 57632a9, which
ended SIGNOFF PASS for every configuration in 42 min 0 s on 8 cores. The CI of
commit a05ddaf, whose circuits and benches are the same, gave every figure of this
table again. Every
whole-ADC run holds stage 2, parked in the first-order modes. The model rows are
from the model bench that it ran at slow_hot, and the plots below come from
``make plots`` on the same commit (the plots run).

model_agreement was 0 LSB in all 12 adc8 runs of that CI: the model gave codes 26,
128 and 230 at every corner like the transistors. The residue-resolved values
agree far more closely than the row asks. At typical the transistors gave 25.623,
128.017 and 230.412 LSB and the model 0.006 to 0.012 LSB less, and the worst
difference over the four corners was 0.028 LSB (fast_cold, 90%). The row catches a model that is a clock off, has a
wrong capacitor ratio or loses a step, not a small parameter error, because the
transistors themselves sit within about 0.03 LSB of the ideal loop there. At 100%
of supply a count of 256 ones loads as code 255, so each side is resolved from its
count before saturation, which the testbenches print beside the code. The
scale-end runs no longer run the model, because no model row reads them.

The 8-bit codes were 26, 128 and 230 at every corner (ideal 25.6, 128 and 230.4),
and the 10-bit codes at typical were 103, 512 and 921 (ideal 102.4, 512 and 921.6),
so every error is the quantisation of the ideal value alone. From schematic to
extraction the worst OTA gain moved from 76.0 to 75.7 dB (slow_hot), the worst
phase margin from 72.8 to 72.0 degrees (fast_cold, reset), and no code moved.

Ends of the range
~~~~~~~~~~~~~~~~~

At typical an input at 0% of supply gives code 0 and one at 100% gives code 255
(adc8_scale_ends in the same run). Reset leaves the integrator output on the
comparator's threshold, so the offsets of the OTA, the comparator and the adder
decide the first decision. In the CI of commit ffcf71c, before the adder, the
first decision was 1 and the codes were 1 and 255. Either way the ends are within
1 LSB of ideal, and at 100% the count saturates at 255 for an ideal 256.

The model's block simulations put the output 0.10 to 0.16 mV above vcm at the end
of reset, above the nominal comparator's threshold, so its first decision is 1.
For that reason code 0 never occurs in the model's ramps, and code 1 holds the
bottom over-range in the INL and DNL histograms.

Reruns
~~~~~~

Two of the 26 whole-ADC runs of that CI stalled while the comparator regenerated
and passed on their 3 ns rerun: adc10 at 50% (at 135.3 us of 365 us, so the rerun
cost 37 minutes of wall time in all) and adc8_ends at 0%. The ADC command reruns a
stalled run with a 3 ns and then a 1 ns maximum step (Limits of this release,
below).

Linearity and spectrum
----------------------

These come from the model with block parameters of slow_hot, where the OTA is
slowest, from ``make plots`` on commit 57632a9 (the plots run). doc/model.rst gives
its equations and the source of every parameter. At slow_hot the blocks gave an OTA
gain of 64.9 dB at the ends of the output swing (75.7 dB at mid-rail), a step gain
of 0.993, a slew rate of 12.6 V/us, a settling time constant of 19.5 ns and a
comparator offset of -0.04 mV. Stage 2's sampler and the adder now load out1, so
the slew is a little slower and τ a little longer than without them (13.7 V/us and
18.3 ns).

.. image:: transfer_inl8.png

The 8-bit transfer on a ramp from -1% to 101% of supply, 16 conversions a code,
and the endpoint-fit INL from the code density. The worst INL is 0.056 LSB at
code 51. The sawtooth is the record's own resolution: the ramp gives 16.07
conversions a code, so most codes count 16 and every sixteenth or so 17, and one
count is 1/16 LSB. The finite gain is only a leak of about a/A a clock, whose error
is linear in the input and leaves the endpoint fit, and every step settles to well
under a millivolt, so nothing in the model bends the transfer.

.. image:: dnl10.png

The 10-bit DNL from every code transition, each found by bisection of a DC input
in a noiseless model run to 1/256 LSB. The worst is 0.025 LSB at code 682, well
above the resolution, against 0.126 LSB when the DNL came from 8 conversions a code,
which was the floor of that method.

.. image:: spectrum10.png

The -3 dBFS, 200 Hz sine in 10-bit mode, 1024 codes at 2782 S/s with the sensor
noise and kT/C noise, windowed with a 4-term Blackman-Harris. The SNDR is 58.7 dB,
against 59.0 dB for an ideal 10-bit quantiser at -3 dBFS.

The planted fault of the tail units (a quarter of the tail and slew current, in
the schematic and the layout alike) slowed the slew at slow_hot from 13.7 to 3.5
V/us and stretched τ from 18 to 46 ns before stage 2 was added (commit ffcf71c).
Phase 2 then ends with the output still slewing, and the model's INL becomes 5.94
LSB in the fault check of the CI of commit 57632a9, so model_inl fails. Before
stage 2 it read 5.76 LSB, with an SNDR of 35.2 dB from signoff sim of the model at
slow_hot on a patched copy.

Loop gain
---------

.. image:: loop_gain.png

The integrator's loop gain in each switch state at fast_cold, where the phase
margin is smallest, from benches/integrator_loop.sp (Tian's double injection) on
the extracted integrator (the plots run). analysis/plots.py writes the plot from
that run folder.

Layout
------

The OTA and the integrator are drawn by two short Magic scripts, layout/ota.tcl and
layout/integrator.tcl, from the PDK's device generators (``make layout``, output in
build/layout). The integrator places the OTA as a subcell. Both cells pass the
kit's DRC deck with zero errors and match their schematics in LVS, and every row
that holds them simulates their extraction (capacitance only), which
layout/extract.py writes with the MOS fingers that share all four nets merged into
one instance with m (doc/integrator.rst, "Extraction with merged fingers"). The sampler, DAC,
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
  beside it, two on each side. No unit has metal above Metal1 over its gates.
- Each mirror pair that sets the offset (mirror_p with sink_mirror, mirror_n with
  turn_mirror, turn_mirror with source_mirror) is one diffusion of six half-width
  fingers, a dummy, A B B A and a dummy, with the cascodes beside it.
- layout/centroid.py measures the inp and inn centroids, the mirrors' A and B
  centroids and the metal over the pair's gates on the built OTA. All three read 0
  (``signoff sim signoff/vasil_count.toml ota_centroid``, commit fa31bf3).
- Ci (8 units) takes the two rows of the array nearest the OTA, and the output load
  (6 units) and 2 spare units tied to vss the other two. A grounded TopMetal1 shield
  runs between the halves. Without it the top plates of sum and out coupled by
  2.4 fF, a feedback path that the loop bench's break between out and feedback
  leaves closed, so the bench read 56 dB of loop gain where the modulator's loop
  has about 76 dB.
- Substrate ties run along every NMOS row, around the switches and around the array,
  and every n-well has its own tie. layout/rules.py measures the worst distance from
  N+ outside a well to a tie (LU.b) at 6.75 um, and finds no wide-line spacing
  shortfall on Metal1 to TopMetal2 (CI run of commit 91b52c0).

The plan's parasitic budget was 60 fF of wiring on sum and 100 fF on out. The
extraction gives 50.4 fF on sum (26.2 fF of it in the integrator's own wiring, 12.4
fF of which is coupling to feedback in parallel with Ci, the rest in the OTA) and
37.0 fF on out (from ``signoff extract signoff/integrator.toml integrator`` on
commit fa31bf3).

Logic
-----

The decimator and conversion control (rtl/adc_logic.sv over
rtl/conversion_control.sv and rtl/decimator.sv) go through the kit's stock
OpenROAD flow on sg13g2_stdcell by analysis/flow.py, with flow/config.mk and
flow/constraint.sdc. The clock is 349.7 ns, with a 5% derate (0.95 early, 1.05
late) on every path. The flow repairs the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) corners together and loads the typical one for power.

.. list-table:: The flow run of the CI
   :header-rows: 1

   * - Figure
     - Value
   * - Cells
     - 779 (10,534 um2), in a 150.24 x 151.2 um core at 46% utilisation
   * - Violations after detailed routing
     - 0
   * - Worst setup slack, slow and fast
     - 9.09 and 9.63 ns
   * - Worst hold slack, slow and fast
     - 0.334 and 0.111 ns
   * - Power at typical, 1.2 V
     - 34 uW

The flow prints the worst slack of each corner, not its path. In the flow of
commit ffcf71c the worst setup slack belonged to the 10 ns bound on the wire from
reset_n, which ends on a two-flop synchroniser, and second_order now has the same
bound as reset_n and long_conversion. The logic grew to the second-order
decimator's 17-bit sum and its scaling adders, so the core went from 92.16 x 90.72
um to 150.24 x 151.2 um, and the power from 10.1 to 34 uW with the flow's default
switching activity.

Power
-----

.. list-table:: Modulator at 3.3 V, typical corner, CI run of commit 57632a9
   :header-rows: 1

   * - Block
     - Current
     - Source
   * - OTA with its bias branches
     - 83.6 uA
     - ota_ac operating point, extracted (CI of commit ffcf71c, the OTA is unchanged)
   * - bias input
     - 10 uA
     - ibias
   * - clock generator and level shifters
     - 6.2 uA (0.10 uA of it from vddd)
     - clock_generator bench, schematic
   * - comparator
     - 5.1 uA
     - comparator bench, schematic
   * - second OTA and the bias mirror, second-order modes only
     - 22.7 and 3.9 uA (1 pA and 1 pA in the first-order modes)
     - integrator2_loop bench
   * - sampler and DAC charge, and the rest
     - about 2 uA
     - the difference
   * - whole modulator, vdda, first-order
     - 96.8 uA
     - adc8 at 50%
   * - whole modulator, vdda, second-order
     - 122.1 uA
     - adc10_order2 at 50%

The whole modulator takes 0.353 mW in the first-order modes and 0.436 mW in the
second-order modes with the bias counted at vdda (adc8 and adc10_order2 at 50%),
against the specification's 0.7 mW, and the logic takes 34 uW at 1.2 V from the
flow, all in the same CI run. At fast_cold and 3.6 V the second-order mode takes
0.497 mW (adc10_order2_corner at 90%).

Second-order mode
-----------------

With second_order high the same modulator runs as a second-order CIFF loop. Stage 1
is unchanged, and a second instance of the integrator cell follows it. The
transfer sampler charges Cx2 to out1 in phase 1, while stage 1 holds x1[n], and
drops its bottom plate to vcm in phase 2, so stage 2 takes a2 x1[n] before stage 1
moves. The adder puts (x1 + 2 x2)/3 onto the comparator's input, so the loop is

.. math::

   x_1[n+1] = x_1[n] + a_1 (v_{in} - b[n]\,v_{dda}), \qquad
   x_2[n+1] = x_2[n] + a_2\,x_1[n], \qquad
   b[n] = (x_2[n] + x_1[n]/2 > 0)

with a1 = Cs/Ci = 1/4 and a2 = Cx2/Ci2 = 1/8. After M clocks from zero the
decimator's cascade of two accumulators gives

.. math::

   S = \sum_{k=0}^{M-1} (M - 1 - k)\,b[k] = \frac{M (M - 1)}{2}\,\frac{v_{in}}{v_{dda}}
       - \frac{x_2[M]}{a_1 a_2\,v_{dda}}

and the logic loads round(S 2^N / (M (M - 1)/2)), saturated at full code. The
weights hold no capacitor ratio, so the gain is still vin/vdda and the conversion
stays ratiometric. a2, the adder's weights and Ci2 shape the loop and only move
the residue x2[M]. The sum is formed by capacitors before the comparator's
preamplifier, because a pair with a 3 uA tail steers its whole current once its
input passes about 0.14 V, while x1 swings to 0.68 V.

The loop equations were swept over 161 inputs from 10 to 90% of supply before the
circuits were built (``make sweep``, table in doc/second_order_sweep.txt). The
worst residue is 0.28 LSB of 10 bits at M = 128 and 0.08 LSB of 12 bits at M = 512,
with |x1| at most 0.68 V and |x2| at most 0.42 V at vdda 3.0 V (0.81 and 0.51 V at
3.6 V). A 10 mV comparator offset, 46 dB in both OTAs or 7 mV in the second OTA
each move the 10-bit residue to at most 0.40 LSB. The same equations over 5 to 95%
of supply (analysis/second_order.py run by hand) take x2 to 0.89 V, so the mode's
range is 10 to 90% of supply.

In the first-order modes the bias mirror is off, stage 2 is held in reset with out2
parked at vcm, and the comparator decides on x1/3, which has the sign of x1. The
second OTA then draws about 1 pA at typical and 0.8 nA at slow_hot
(benches/integrator2_loop.sp). The mode is synchronised like long_conversion and
taken at the end of each conversion's reset phase, where stage2_enable rises or
falls with integrator_reset.

Codes at the ends of the supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first decision after reset weighs M - 1 in S, which is 16 LSB in both
second-order modes, and it is decided on the state that reset leaves, within a
millivolt of the comparator's threshold. Inside the range the loop makes up for
either first decision, but at the ends of the supply it cannot.

.. list-table:: Codes at 0 and 100% of supply in the 10-bit second-order mode
   :header-rows: 1

   * - Source
     - First decision
     - 0%
     - 100%
   * - Transistors, typical (``signoff sim signoff/vasil_count.toml adc10_order2_corner --corner typical --at vin_fraction=0.0`` and ``1.0``, commit 70036a0)
     - 0
     - 7
     - 1008
   * - Model, typical and slow_hot (model_order2 bench, commit 70036a0)
     - 1
     - 16
     - 1023
   * - Loop equations, reset 1 mV above the threshold (``make sweep``)
     - 1
     - 16
     - 1023

With a first decision of 0, a full-scale input gives every later decision 1 and
S = M (M - 1)/2 - (M - 1), which is code 1008 (4080 in the 12-bit mode). At 0% the
loop then rests on the threshold, and the sensor's noise lets a single decision
through now and then (7 at typical). With a first decision of 1 the codes are 16
and full code. Which one occurs depends on the offsets of the adder and the
comparator and on the state that the reset gates leave, so it varies with the
corner and the part. The mode is therefore specified from 10 to 90% of supply,
where every code of both mode lengths came within 0.6 LSB of ideal on transistors,
and its linearity is judged on ramps inside that range (O2 in doc/design_review.rst).

Rows of the second-order mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Source
     - Run
   * - adc10_order2_code_error_typical
     - at most 2 LSB
     - 0.6 LSB
     - typical, 10% and 90% (codes 103, 512, 921)
     - extraction
     - CI
   * - adc10_order2_code_error
     - at most 2 LSB
     - 0.6 LSB
     - slow_hot, fast_cold and slow_cold at 90% (921 at each)
     - extraction
     - CI
   * - modulator_power_order2
     - at most 0.7 mW
     - 0.436 mW
     - typical, 50%
     - extraction
     - CI
   * - model_order2_agreement
     - at most 0.5 LSB
     - 0.020 LSB
     - typical, 90%
     - model against extraction
     - CI
   * - model_order2_inl
     - at most 1 LSB of 12 bits
     - 0.324 LSB
     - slow_hot, code 1033, ramp from 10 to 90%
     - model
     - CI
   * - ota2_phase_margin
     - at least 60 deg
     - 74.5 deg
     - fast_cold, reset
     - extraction
     - CI
   * - stage2_step_ratio
     - 0.11875 to 0.13125
     - 0.1239
     - slow_hot (0.1239 to 0.1242 over the corners)
     - extraction
     - CI
   * - adder_decision
     - 0 wrong decisions
     - 0
     - every corner, x1 = +/-0.45 V, x2 = -/+0.188 V
     - schematic
     - CI
   * - decision_overshoot
     - at most 100 mV
     - 29.6 mV
     - slow_cold
     - schematic
     - CI
   * - stage2_reset_parked
     - held (1)
     - 1
     - every corner
     - schematic
     - CI

CI is the run of commit 57632a9 named under Results. Extraction means that
stage 1 and stage 2, both instances of the integrator cell, run on its extraction,
and the other cells on their schematics. The residue-resolved values of the
typical runs were 102.482, 512.080 and 921.681 LSB on transistors (ideal 102.4,
512 and 921.6) and 0.008 to 0.020 LSB less in the model. The model's 12-bit SNDR
on a -3 dBFS 200 Hz sine with the sensor's noise is 71.4 dB at slow_hot (printed,
no row). Under the planted fault that swaps the transfer sampler's phases
(tests/faults/transfer_phase_swap.patch) stage2_step_ratio reads -0.1237 to
-0.1243, and the fault check of the CI caught it at every corner.

.. list-table:: 12-bit mode on transistors at typical (``make order2_12bit`` on commit 42a9d85, table in doc/order2_12bit_codes.txt)
   :header-rows: 1

   * - Input
     - Ideal
     - Code
   * - 10%
     - 409.6
     - 410
   * - 50%
     - 2048
     - 2048
   * - 90%
     - 3686.4
     - 3687

The 12-bit mode has no transistor row, because three runs of about 530 clocks
would add some 45 CPU-minutes to CI. Its linearity and noise come from the model,
and the plots below from ``make plots`` on commit 57632a9 (the plots run).

.. image:: inl12_order2.png

The 12-bit INL from a ramp inside 10 to 90% of supply, 13824 conversions (4.2 a
code), endpoint fit between the ramp's own end codes, with block parameters of
slow_hot. Every code edge is placed to within 0.24 LSB by the ramp's step, and
the worst INL is 0.324 LSB at code 1033.

.. image:: spectrum12_order2.png

A -3 dBFS, 200 Hz sine in the 12-bit mode, 1024 codes at 5543 S/s with the
sensor's noise and kT/C, windowed with a 4-term Blackman-Harris. The SNDR is
71.4 dB. An ideal 12-bit quantiser gives 71.0 dB at -3 dBFS, and a record of 1024
codes estimates the noise power to a few tenths of a dB, so the mode is as good as
its quantisation.

Limits of this release
----------------------

- The sampler, DAC, comparator, clock generator, transfer sampler, adder and
  bias mirror are not drawn, and the logic is placed and routed on its own. There
  is no top-level layout. Stage 2 is the drawn integrator cell.
- The second-order modes are specified from 10 to 90% of supply. At the ends of
  the supply their codes depend on the first decision after reset (Second-order
  mode, above). Their 12-bit mode runs on transistors outside CI
  (``make order2_12bit``), and the model's stage 2 settles against the integrator
  cell's own load without the adder's plate.
- ngspice's devices are silent in transient, so the transistor runs carry the
  sensor's noise alone. The model adds kT/C of Cs.
- The model takes the comparator's offset from nominal devices (no mismatch) and
  has no input clamp, so its ramps run past both rails.
- A few whole-ADC runs stall with "timestep too small" while the comparator
  regenerates, and the ADC command reruns them with a 3 ns and then a 1 ns maximum
  step. The Newton iteration runs away in the latch, where ngspice bounds no update
  of the PSP103 devices, and after the failed step ngspice restarts the OSDI models
  from the runaway iterate, so no smaller step recovers. Six recorded attempts did
  not remove it (Design notes, "The slow_cold stall at 50% of supply, three
  attempts" and "NaN in the Newton solution at a comparator decision, three more
  attempts").
- CI of commit a05ddaf took 35.7 minutes on 8 cores and 223.5 CPU-minutes, with
  two stalled runs rerun (42.0 minutes and 245.1 CPU-minutes for 57632a9, whose
  adc10 run at 50% stalled). That misses the aims of 30 minutes on 8 cores and 220
  CPU-minutes, which would fit a 2-core machine's 120 minutes, after three recorded
  attempts (doc/timing.rst, "Three attempts at the budget"). Stage 2 sits in every
  whole-ADC run, and a clock costs about 1.3 times as much as without it. The spec
  check's work fills 8 cores for at least 27 minutes before the 4.3-minute fault
  check, and a CI without a stall would take about 217 CPU-minutes. The
  trapezoidal rule and a looser truncation tolerance would cut it but fail the
  tight reference check.
- The flow uses the Liberty views of its own platform folder (revision 0.1.3),
  not the kit's newer ones.
