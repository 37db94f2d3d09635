Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
requirements and the plan. They worked concrete cases by hand and reported only
faults they could show. A second reading of the plan and the specification later
added case S1. Nothing was simulated in either review. The table keeps each finding
with the fix now in the design and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - code_valid pulsed only when the code changed. A steady input gives the same
       code every conversion, so the host sees no new samples, and a 0 V input
       after reset never pulses because 0 equals the reset value.
     - high
     - code_valid pulses at every load of code, whatever its value, and code_long
       loads with it.
     - Logic bench (tb/adc_logic_tb.sv): 5 conversions at a constant input in each
       length give 5 pulses exactly 260 or 1028 clocks apart, a 0 V input straight
       after reset gives a pulse with code 0, and reset_n asserted mid-conversion
       gives no pulse until a whole conversion has finished.
   * - R2
     - The whole-ADC runs stopped before the first code (93 us against about
       95.2 us needed in 8-bit mode, 360 us against 364 us in 10-bit mode).
     - high
     - The stop time is derived from the sequence (supply ramp, 8 reset clocks,
       2 synchroniser clocks, one conversion, 2 clocks of margin). The ADC command
       fails when no code_valid arrives.
     - tests/test_adc.py checks the stop time for both lengths. analysis/adc.py
       exits non-zero without a code_valid, or when the deck's code_valid edge
       disagrees with the logic's.
   * - R3
     - The loop could not be broken at the OTA output inside the integrator,
       phases 1 and 2 had no DC path to the summing node, and a single voltage
       injection at the high-impedance output fails Middlebrook's condition.
     - high
     - The integrator brings out feedback apart from out and sum for a 1 TOhm DC
       path. benches/integrator_loop.sp uses Tian's double injection in each phase.
     - The phase-margin measurement reads 60 +/- 1 degrees on a two-pole gm-C
       circuit built for 60.0 degrees (tests/test_phase_margin.py).
   * - R4
     - long_conversion held at 1 through reset still ran the first conversion at
       256 clocks, because the synchroniser read 0 when it started.
     - high
     - The length is taken at the end of each conversion's reset phase, when the
       synchroniser is valid.
     - Logic bench: long_conversion held at 1, and at 0, through reset gives a
       first code of that length with the matching code_long. The ADC command
       checks code_long against the mode.
   * - R5
     - The offset row could fail one time in three with a 10 mV 3-sigma design,
       because it is judged as mean +/- 3s of only 20 samples.
     - medium
     - PMOS input pair of at least 32 um2 a side in repeated long-L units, mirror
       units near 9 um2, systematic offset at most 1 mV, 3-sigma target 8 mV.
     - The 20-sample ota_offset row (mean +/- 3s of -5.8 and 6.7 mV at typical in
       the CI run of commit ed9263c). ``make offset200`` (200 samples at typical,
       schematic) gave a mean of 0.18 mV, a sigma of 2.27 mV and mean +/- 3s of
       -6.64 and 7.00 mV (doc/offset.rst).
   * - R6
     - CI time was costed at about 60% of what the deck needs, and a noise PWL
       dense enough for 30 nV/rtHz over 167 MHz would add 120,000 breakpoints.
     - medium
     - One noise value per sample, with the sampling network's noise bandwidth
       in its sigma. Decks save only measured nets. adc10 comes first, and its
       minutes are twice its measured run.
     - make slice times 20 clocks at typical (doc/timing.rst). The whole
       signoff run's wall time is recorded with each landing.
   * - R7
     - At ss, -40 C, vdda 3.6 V and vddd 1.08 V the hv PMOS load of an up-shifter
       is up to 1.6 times stronger than at slow_cold with the same pull-down
       drive, so a shifter sized at slow_cold slows to 25 to 45 ns or never flips.
     - medium
     - Both up-shifters are sized at that crossing, with the pull-down current at
       least twice the pull-up's.
     - The row clock_upshift_delay_crossing runs the clock generator's bench at
       slow_cold with vdda at 3.6 V (1.69 ns against 10 ns in the first stage,
       1.02 ns since the thin-oxide inverters). ``make crossings`` runs every
       block's shortest bench at the other crossings (doc/crossings.rst).
   * - R8
     - Settling was budgeted for a 0.9 V step, but charge sharing makes the
       output travel about 2.3 V after the DAC edge, and a phase-1 strobe sees vcm
       kicked by the sampler.
     - low
     - OTA slew current of at least 32 uA, budgets on the real travel, the
       comparator strobes at the end of phase 2.
     - benches/integrator_settling.sp runs the modulator for 16 clocks and prints
       the summing-node residue at the end of phase 2 and the summing node's
       distance from the rails. At fast_cold and slow_hot with 10% and 90% inputs
       (schematic, signoff sim of the cells in commit 2667f06) the residue was at
       most 1.33 mV and sum stayed 0.69 V inside the rails. It
       has no row yet. The whole-ADC rows cover the settling error in the codes.
   * - S1
     - strobe rose at the end of phase 2 while phase2_late still held the DAC on.
       A fast latch could flip bit while Cs's top plate floats, and the DAC would
       then drive the top plate below vss and take charge from Ci through the off
       top-plate switch.
     - high
     - strobe is generated from the fall of phase2_late and rises before
       phase1_late, so bit can only change while both DAC switches are off.
     - The clock generator's bench prints strobe_after_dac_off_ns and
       strobe_before_sample_ns, both rows of the project's own that must be
       positive at every corner.

Second round
------------

The drawn core and the model were reviewed the same way before they were built,
from the specification, the plan's later stages, the sign-off command's help and
the first stage as it landed. Cases V1 to V3 came from runs of the landed first
stage (a clean-clone CI, inputs that no bench used, and block benches at two
crossings).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Once the OTA and the integrator are drawn, their rows simulate the
       extraction of the built layout. The two circuit faults patched only the
       schematics, so the faulted runs would read the same gain and margin and
       the faults check would fail.
     - high
     - Each circuit fault in a drawn cell patches the schematic and the layout
       script alike, and is built with ``make layout``.
     - ``signoff run signoff/vasil_count.toml --only faults`` and the faults
       check of every CI run.
   * - D2
     - In a configuration of kind analog a row fails when its bench holds a listed
       cell with no layout, and the OTA and integrator benches load their block
       with the comparator, sampler and DAC.
     - high
     - signoff/ota.toml and signoff/integrator.toml list only drawn cells, and the
       benches bring the next stages in by ``.include`` of their circuit files.
     - The one row of each analog configuration, met at the four corners on the
       extraction in CI.
   * - D3
     - A collapse of the OTA's gain cannot fail a model row, because its code
       error is linear in the input and the endpoint fit removes it.
     - medium
     - The fault that must move a model figure cuts the OTA's tail and slew
       current, so phase 2 stops settling at slow_hot.
     - The fault tests/faults/ota_tail_current.patch (tail units typed 3u for
       12u, schematic and layout) fails model_inl. Under it the model's INL is
       5.80 LSB at slow_hot, against 0.048 LSB without it.
   * - D4
     - CI had no room for two analog configurations, the extraction's extra
       nodes and the stall retry in a serial run.
     - medium
     - The analog configurations run beside the main one in ``make test``, faults
       are aimed at short benches, and the CI wall time is recorded.
     - doc/timing.rst and the closing figures of each CI run.
   * - V1
     - ``make`` on a fresh machine stopped at the first Python import, because
       only .ci/run installed numpy, scipy and pytest, and nothing installed
       matplotlib.
     - medium
     - ``make`` and ``make test`` install every package in requirements.txt
       first, for the interpreter that the benches call.
     - .ci/run, which installs no Python package of its own and runs
       ``make test`` with an empty HOME.
   * - V2
     - The ends of the range were not characterised. At typical, 0% of supply
       gave code 1 and 100% gave 255.
     - low
     - The datasheet gives the zero- and full-scale codes and their cause, and
       the model carries the reset state that decides the first bit.
     - Row adc8_scale_ends (8 bits at 0% and 100% of supply, typical, at most
       2 LSB), whose adc8 runs also print the model's codes (1 and 255 at
       typical, like the transistors).
   * - V3
     - slow_cold at 50% of supply stalled in every CI run and passed only on the
       retry with a 1 ns step.
     - medium
     - Three attempts at the cause are recorded in the design notes. The clock
       and reset inverters at vddd are now thin-oxide devices, and the retry
       stays.
     - timestep_retries, printed by every whole-ADC run.

Third round
-----------

The landed IP was read and run: the model's source against its equations, the
drawn OTA's layout script against its extraction, and the whole-ADC slice under a
profiler with settings varied side by side. The table keeps those findings with
their fixes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V4
     - CI took 4326 s and 219 CPU-minutes on 8 cores, and three whole-ADC runs were
       rerun from zero after "timestep too small". On a 2-core machine the same work
       does not fit CI's 120 minutes, and a second-order mode would add to every run.
     - high
     - Measured first: 1.42 CPU seconds a clock on the extracted slice at typical,
       87% of it in device evaluation, and no extra timepoints from the extraction.
       A rounded clock source cut the timepoints by 16% but failed the check
       against a tight reference (0.63 mV after 20 clocks), and vntol=1e-5 failed
       it too (up to 0.18 mV), so the bench keeps its 1 ns pulse and tolerances.
       The stall was traced to a Newton iteration that runs away in the
       regenerating latch, which ngspice's OSDI path cannot recover from, and the
       rerun stays as a listed limit. The model bench's transition search halved
       its run time.
     - ``make reference`` (the slice against reltol 1e-4, trtol 1 and a 1 ns step,
       decisions and residues strobe by strobe), the six attempts in the design
       notes, and the wall and CPU time of every CI run in doc/timing.rst. The CI
       of commit 8916327 took 34.8 minutes and 192 CPU-minutes on 8 cores with no
       rerun, above the 180 CPU-minutes aimed at, which the adc8 and adc10 runs
       hold.
   * - M1
     - The model subtracted the OTA offset with the bottom-plate step. The charge
       balance gives a step of a (vin - bit vdda + Vos), so +20 mV at 10-bit
       mid-scale must give about 518 where the model gave 505.
     - high
     - The offset adds to the input in model/modulator.sv, and doc/model.rst gives
       the equation with its sign.
     - tests/test_model.py: known answers for OTA_OFFSET (518 and 506 at +20 and
       -20 mV), OTA_GAIN as a leak of a state of either sign, KICK of either sign
       in a slew-limited step, and the carry of a linear shortfall up and down.
   * - M2
     - model_difference_lsb compared whole codes at 10, 50 and 90% of supply, where
       the residue sits far from a transition, so an ideal model passed as well as a
       good one.
     - high
     - Each adc8 run resolves both codes by the integrator output at the load edge
       (code plus x over a vdda) and prints the difference.
     - Row model_residue_agreement, at most 0.25 LSB at every corner and input.
       The transistors' resolved values at typical sit within 0.012 LSB of the
       loop's closed form, where one clock off would move them by 0.1 to 0.9 LSB.
   * - M3
     - Model parameters were typed or dropped. The gain was taken at mid-rail
       (75.7 dB at slow_hot) while the output swings to vcm - vdd/4, where it is
       64.9 dB, the measured step gain was unused, and the comparator offset and
       decision delay were typed as 0 and 40 ns.
     - medium
     - Every parameter comes from a block simulation at the run's corner (the lower
       of the gains at vcm +/- vdd/4, the step gain, the comparator's offset from
       benches/comparator_offset.sp and its delay from benches/comparator.sp) or
       from the circuit files (Cs and a from the cap_cmim units).
     - The parameter printout of every model and adc8 run, and the table of sources
       in doc/model.rst.
   * - M4
     - The 10-bit DNL came from 8 conversions a code, so 0.126 LSB was the floor of
       the method and an ideal converter gave the same figure.
     - medium
     - Every transition is found by bisection of a DC input in a noiseless model
       run, to 1/256 LSB, and the DNL comes from the transition levels.
     - tests/test_model.py finds the ideal loop's transitions and a transition
       planted 1/16 LSB high; tests/test_measure.py checks the DNL from levels in
       both orders and refuses missing or falling levels.
   * - L1
     - The mirrors' end dummies were separate diffusions 0.6 um away, so the A
       fingers were always the ends of their diffusion and saw another stress than
       the B fingers. The kit's models carry no stress term, so no simulation sees it.
     - high
     - Each of the three mirror pairs that set the offset is one diffusion of six
       fingers, a dummy at each end on its rail and A B B A between them. The
       dummies are in circuits/ota.sp, so LVS holds them.
     - LVS of signoff/ota.toml and signoff/integrator.toml, the layout picture, and
       row ota_mirror_centroid_um.
   * - L2
     - Metal crossed two input-pair units only: the turn column, the out column and
       the out bus over xp_input_n4 (4.50 um2 of Metal3 and Metal4) and xp_input_p2
       (2.48 um2 of Metal3).
     - high
     - The turn and out columns run through a gap widened in the middle of each pair
       row, and the out bus runs below the pair.
     - Row ota_pair_gate_metal_um2 (metal above Metal1 over any pair unit's gate,
       at most 0), measured by layout/centroid.py.
   * - L3
     - Swapping the columns of two input-pair units in layout/ota.tcl passed DRC,
       LVS and the 20-seed offset row.
     - medium
     - layout/centroid.py measures the gate centroids from the built layout.
     - Rows ota_pair_centroid_um and ota_mirror_centroid_um (at most 0.1 um), and
       the layout fault tests/faults/ota_pair_column_swap.patch, which puts the inp
       and inn centroids 1.83 um apart and fails ota_pair_centroid_um.
   * - L4
     - The design notes took the shield's 56 dB as the modulator's loop gain, where
       it was the loop bench's own reading with out broken from feedback, and gave
       0.23 fF for the out to sum coupling inside the OTA, where the extraction gave
       0.78 fF.
     - low
     - Both notes corrected against a fresh extraction.
     - doc/design_notes.rst and the coupling table of doc/integrator.rst, each
       naming its run.
   * - L5
     - The pair's tracks were lopsided: vcm to bias_p 4.21 fF against 0.79 fF for
       sum to bias_p, and drain_p to tail 9.5 fF against 5.7 fF for drain_n.
     - low
     - Gate tracks ordered inp, bias_p, inn, and the drain tracks of row p3 swapped.
       The couplings now read 4.16 against 4.38 fF and 8.35 against 8.04 fF.
     - The extracted couplings before and after in doc/integrator.rst.

Fourth round
------------

The landed sources were run and read again: a clean-clone CI, whole-ADC runs with
sequences that no bench uses (reset_n pulsed mid-conversion, the length pin changed
mid-conversion), which all held, and the kit's mismatch model against the reason
the plan gave for keeping parallel fingers apart. The architecture did not change.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V6
     - Every extracted finger was kept apart so that matched units would not share
       one mismatch draw. The kit's hv MOS draws delvto and factuo with a sigma over
       sqrt(m l w) of the instance, so a device of the summed width carries its
       fingers' averaged mismatch, and only the 3 nm dw and dl draws become one.
       Kept apart, the 74 MOS of the integrator cost 3.10 ms a timepoint on the
       typical slice, and the second-order mode's stage 2 would push CI past
       220 CPU-minutes.
     - high
     - layout/extract.py extracts each drawn cell flat with Magic and joins MOS
       that share all four nets and their sizes into one instance with m (OTA 68 to
       27, integrator 74 to 33), summing each net's diffusion and dropping devices
       with all terminals on one net. Devices on different nets are never joined.
       signoff's ``extracted`` keys point at it, so its LVS and capacitance check
       judge the file that the benches simulate.
     - tests/test_extract.py (merged devices against their fingers in ngspice,
       parallel, swapped, distinct and shorted cases, garbled netlists). The
       side-by-side runs in doc/integrator.rst (codes equal, residues within
       0.0003 LSB, gain and phase margin equal, offset sigma 2.24 against 2.26 mV
       on 200 samples) and the slice timings in doc/timing.rst (a timepoint 23%
       cheaper). The CIs of commits e81827b and ffcf71c took 25.3 minutes on 8
       cores and 131.6 and 142.0 CPU-minutes (the second with one stalled run
       rerun).
   * - V7
     - At 100% of supply the transistors counted 255 with the integrator a step up
       (resolved 255.995), and the model counted 256, saturated to code 255, with
       the integrator near zero (255.008). Resolving both from the code printed a
       difference of 0.9875 LSB where the charge balances agree within 0.013 LSB.
     - low
     - The cosim and model testbenches print the decimator's count before
       saturation with each code, and the adc8 run resolves both sides from their
       counts and prints code_saturated and model_code_saturated.
     - tests/test_model.py: both orders of a saturated and an unsaturated side
       (0.013 LSB apart), a code that does not follow from its count, and the
       ideal model's full count of 256 from a state above the threshold.

Fifth round
-----------

The second-order mode and the drawn modulator were planned and reviewed before
they were built. One reviewer read the specification and the whole plan and
checked the loop equations in numpy, and the landed first-order IP was run again
at the same time. The findings below are those of the second-order mode and the
clock generator. The mode was then built with each fix in place.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - The comparator's preamplifier cannot add x2 + x1/2. A pair with a 3 uA tail
       steers its whole current past about 0.14 V, and x1 reaches 0.68 V. At
       x1 = +0.45 V and x2 = -0.188 V, a state that the loop visits at 10%, the sum
       is +0.037 V but two pairs would decide 0, and 16% of decisions on the loop's
       trajectories flip.
     - high
     - A passive adder (circuits/adder.sp) puts (x1 + 2 x2)/3 onto the single
       pair's input, with plates and sum reset to vcm on phase1_late so that the sum
       still stands while the comparator regenerates. Its plate switches are scaled
       with their capacitors, so their charge leaves the weight of x1 at 0.494 to
       0.496.
     - Row adder_decision (that state and its mirror image, every corner). The
       sweep of the loop equations with the adder's attenuation and the
       comparator's offset (``make sweep``).
   * - O2
     - The first decision after reset weighs M - 1 in the CoI2 sum, 16 LSB in both
       second-order modes, and reset leaves the loop just above the threshold.
       Inputs from 0 to 0.4% give code 16, and an endpoint fit on a full ramp reads
       14 LSB of INL.
     - medium
     - The mode's range is 10 to 90% of supply. Its INL row uses a ramp inside it
       judged between the ramp's own end codes (measure.linearity takes a low and
       a high end code), and runs as its own bench, apart from the locked model
       rows. The datasheet gives the codes at 0 and 100%.
     - Row model_order2_inl. tests/test_measure.py (a ramp inside the range with a
       known answer). The end codes printed by the model_order2 bench.
   * - O3
     - The planned fault, a stage 2 that does not delay, keeps the CoI2 gain and
       moves codes by less than 0.4 LSB, so no row would catch it.
     - medium
     - The planted fault swaps the phases of the transfer sampler's two gates
       (tests/faults/transfer_phase_swap.patch). Cx2 then charges from out1 while
       its top plate sits on sum2, x2[n+1] = x2[n] - a2 x1[n+1], and the loop runs
       away (844 LSB of 10 bits in the equations).
     - Row stage2_step_ratio, which reads -0.1237 to -0.1243 under the fault at
       every corner (fault check of the CI of commit 57632a9). The
       sweep's swapped case and tests/test_second_order.py (the sign of the step).
   * - O4
     - 12 runs of about 147 clocks and 3 of about 531 would add about 233
       CPU-minutes to CI, and stage 2 sits in every first-order run, parked.
     - medium
     - The 10-bit second-order rows run at three inputs at typical and at 90% at
       the other corners, the 12-bit mode runs on transistors by
       ``make order2_12bit`` with its codes committed, and the 12-bit rows run on
       the model. A timed slice with stage 2 present found a first-order clock 1.55
       times as dear, and the whole-ADC runs were made cheaper, to 1.29 times on
       the slice (doc/timing.rst, "Stage 2 in every run").
     - CI wall and CPU time in doc/timing.rst. The CI of commit 57632a9 took 42.0
       minutes and 245.1 CPU-minutes on 8 cores with two stalled runs rerun, and
       that of a05ddaf 35.7 minutes and 223.5 CPU-minutes with two. Both aims stay
       missed after three recorded attempts (the cuts above, the trapezoidal rule,
       looser tolerances and bench steps, "Three attempts at the budget"): the work
       fills 8 cores for at least 27 minutes before the fault check, and a CI
       without a stall would take about 217 CPU-minutes.
   * - V5
     - The down-shifter's output overshoots the logic supply. In the slice at
       typical the decision net swings from -0.34 V to 1.45 V at bit changes
       against a 1.2 V supply, through the gate-drain capacitance of the vddd
       inverter driven from the 3.3 V side.
     - low
     - bit_b is driven by a 10 um long inverter, so its edge is slow, and 25 fF
       of MIM on decision holds the net while neither output device conducts.
       The worst overshoot is now 29.6 mV (slow_cold, CI of commit 57632a9) with
       the decision 4 to 7 ns later.
     - Row decision_overshoot (at most 100 mV, every corner), printed by the
       clock generator's bench with decision_max_v and decision_min_v.
