Simulation time
===============

The whole-ADC deck holds about 210 PSP103 devices with stage 2, the logic in
d_cosim and the clock's standard-cell buffer. `make slice` runs it for 31.25 clocks
at the typical corner (supply ramp, 3 clocks of reset_n, synchroniser and 20
counting clocks; 36.25 with the 8 clocks of reset_n of the tables below it) and
prints the CPU time of
the whole command, the reruns, and from ngspice's ``rusage all`` the accepted and
rejected timepoints a clock and the Newton iterations a timepoint. After a rerun the
counts are those of the last run, while the CPU time covers every run.

Cost of a clock
---------------

Each row is one ``signoff sim signoff/vasil_count.toml adc_slice --corner typical``
on the extracted OTA and integrator unless it says schematic. The first two rows use
the bench of commit 7244967, whose deck is that of a24c156, and the third uses the
rounded clock of commit 916ee9f, which was tried and dropped (see below).

.. list-table:: make slice, typical corner
   :header-rows: 1

   * - Bench
     - CPU s
     - CPU s a clock
     - Reruns
     - Accepted a clock
     - Rejected a clock
     - Iterations a timepoint
   * - 1 ns pulse clock, 4 ns step, extracted
     - 53.1
     - 1.46
     - 1 (stall at 2.054 us, counts of the 3 ns rerun)
     - 309.4
     - 81.6
     - 3.77
   * - 1 ns pulse clock, 4 ns step, schematic
     - 42.1
     - 1.16
     - 0
     - 284.4
     - 81.0
     - 3.95
   * - Rounded clock, 3 ns step, extracted
     - 41.2
     - 1.14
     - 0
     - 258.9
     - 71.3
     - 4.01

The same decks were also timed as whole ngspice processes, each run being the
deck of the slice run above started from its own folder. The bench is timed as its
command ran it: the 4 ns run up to its stall and then the 3 ns rerun.
The two commands ran in turn, three times each. "Alone" means no other job of
ours was running (two jobs of other users were, load average about 2.5), and
"loaded" means three more whole-ADC runs of ours ran beside it.

.. list-table:: Whole-process CPU seconds of the typical slice (minimum, median)
   :header-rows: 1

   * - Machine
     - Bench, 1 ns pulse clock
     - Rounded clock, 3 ns step
     - Rounded over bench, median of the pairwise ratios (range)
   * - Alone
     - 52.4, 52.9
     - 41.3, 45.4
     - 0.87 (0.78 to 0.90)
   * - Loaded
     - 53.8, 58.0
     - 44.5, 47.0
     - 0.83 (0.80 to 0.85)

ngspice's own accounting of the bench's 3 ns run gives 59.1 s of transient
analysis, of which 51.2 s (87%) went to loading the devices and 5.8 s to
factoring and solving the matrix. The time is in the device evaluations, and so
in the number of timepoints.

The extraction does not add timepoints. On the sources of commit 7244967 with a
4 ns step, the schematic slice accepted 284 timepoints a clock, and the extracted
one 275 (input at 10% of supply, the candidate of the reference check below) and
280 (at 50%, commit 28c437a, whose deck differs only by an XSPICE option). An
earlier measurement at commit 91b52c0 found nearly twice as many on the
extraction (10,309 against 19,608 accepted timepoints for the slice) on a loaded
machine. That figure no longer holds for the current extraction. Each timepoint
costs more on the extraction, though (1.42 against 1.16 CPU seconds a clock at a
4 ns step), because it holds 238 MOS devices with the layout's dummies against 168
on the schematic, and 320 capacitors against 29.

Merged parallel fingers
-----------------------

The drawn cells are simulated on the project's own extraction, in which
layout/extract.py joins the MOS fingers that share all four nets (doc/integrator.rst,
"Extraction with merged fingers"). The OTA and the integrator then hold 33 MOS
instances in place of 74, and every instance of the kit's hv MOS carries its own
copy of the model card, so a timepoint costs about a quarter less.

``signoff sim CONFIG adc_slice --corner typical`` ran once on each extraction, on
the working tree that became commit e81827b, with the per-finger run taking signoff's own
extraction (the main configuration without its ``extracted`` keys). The merged
slice stalled at 2.054 us with the 4 ns step, as the per-finger slice did at commit
5efb8a1, so its counts are those of the 3 ns rerun and its CPU time covers both.

.. list-table:: make slice on both extractions, typical, 50% of supply
   :header-rows: 1

   * - Extraction
     - CPU s
     - CPU s a clock
     - Reruns
     - Accepted a clock
     - Rejected a clock
     - Iterations a timepoint
   * - Per-finger, 4 ns step
     - 40.4
     - 1.115
     - 0
     - 280.2
     - 79.5
     - 3.91
   * - Merged, 4 ns step and its 3 ns rerun
     - 43.4
     - 1.197
     - 1 (stall at 2.054 us)
     - 310.5
     - 81.5
     - 3.78

The bench's slice at 50% is therefore no faster, because of its rerun. To compare
the cost of a timepoint, the same decks were timed as whole ngspice processes, each
from a copy of its run folder: the slice at 10% of supply with the 4 ns step, where
neither extraction stalls (the candidate decks of the reference runs in
doc/integrator.rst), and the slice at 50% with the 3 ns step on both. Each pair ran
in turn, merged and per-finger, three times after a warm-up run of each, with no
other job of ours on the machine.

.. list-table:: Whole-process CPU seconds of the typical slice, minimum and median of three
   :header-rows: 1

   * - Deck
     - Per-finger
     - Merged
     - Merged over per-finger, median of the pairwise ratios (range)
     - Timepoints, accepted and rejected, per-finger and merged
     - Newton iterations, per-finger and merged
   * - 10% of supply, 4 ns step
     - 38.2, 39.3
     - 29.2, 29.8
     - 0.765 (0.758 to 0.814)
     - 12,714 and 12,710
     - 49,149 and 49,162
   * - 50% of supply, 3 ns step
     - 41.9, 42.4
     - 32.2, 32.7
     - 0.768 (0.764 to 0.779)
     - 14,174 and 14,211
     - 53,665 and 53,671

The merged extraction takes the same timepoints and iterations to within 0.3%,
and each timepoint costs 2.34 against 3.09 ms at 10% and 2.30 against 2.99 ms at
50% (median CPU over all timepoints, model loading included). That is 1.08 and
0.82 CPU seconds a clock at 10%, per-finger and merged. The block simulations that
each adc8 run makes for the model took 45 to 49 CPU s merged against 57 to 61
per-finger, and the 200-sample offset run 80 against 131 CPU s.

The clock's edges
-----------------

In the slice at typical and 10% of supply (the bench's run in the reference check
below), 82 of the 272 accepted timepoints a clock fall in the 10 ns after the
rising clock edge and 81 in the 10 ns after the falling one, where the clock
generator's chain and then the comparator switch. The bench's clock source was a
pulse with 1 ns edges, and each of its four corners a clock is a breakpoint. The
smallest steps of the run (5.5 ps) follow the corners that end each edge. The sg13g2_buf_1 behind the source
makes the edge that the modulator sees, so the source's own edge can be slower and
smooth. Three sources were tried on the typical slice, each deck run on its own
with ngspice.

.. list-table:: Clock source candidates, typical slice (runs of 25 December 2026)
   :header-rows: 1

   * - Source
     - Maximum step
     - Accepted
     - Rejected
     - Iterations
     - Result
   * - Pulse, 1 ns edges (the bench)
     - 3 ns
     - 11,216
     - 2,959
     - 53,497
     - runs through
   * - Pulse, 3 ns edges
     - 3 ns
     - 11,137
     - 3,010
     - 56,097
     - no gain (CPU ratio 0.99, 0.93 to 1.25, loaded)
   * - Rounded, tanh of a cosine, 1.1 ns from 10 to 90%
     - 3 ns
     - 9,385
     - 2,585
     - 47,972
     - 16% fewer accepted timepoints
   * - Rounded, as above
     - 4 ns
     -
     -
     -
     - stalled at 1.704 us

A pulse with slower edges keeps its corners, so it saves nothing. The rounded
source is a B-source, vdd_logic/2 (1 - tanh(111 cos(phase))), which is flat to
within 1e-90 V at its start, has no breakpoint, and centres its edges where the
pulse had them (0.5 ns after each pulse start). With a 4 ns maximum step it stalled
in the one slice tried, so it was tried with a 3 ns step (commit 916ee9f), which
gave the whole-process figures above.

It failed the reference check below. Against a tight run of the same rounded
bench, the integrator output drifted by 0.03 mV a clock, always low, and was 0.63 mV
off after 20 counting clocks at typical and 10% of supply (0.62 mV at 50%, where two
decisions away from the threshold also differed). The pulse's corners are
breakpoints that make ngspice resolve every clock edge, and without them the loose
transient tolerances (reltol 1e-3, xtrtol 7) step across the edges. The bench
therefore keeps the 1 ns pulse. Its corner steps cost about 16% of the timepoints,
and they buy the accuracy that the reference check asks for.

.. list-table:: The rounded clock against its tight reference (make reference at commit a215917)
   :header-rows: 1

   * - Corner, input
     - Decisions differing away from the threshold
     - Largest residue difference
   * - typical, 10%
     - 0
     - 0.63 mV
   * - typical, 50%
     - 2
     - 0.62 mV
   * - slow_cold, 50%
     - 7
     - a DAC step

Against a tight reference
-------------------------

`make reference CORNER=... VIN=...` runs the slice as the bench has it and again
with reltol 1e-4, xtrtol 1 and a 1 ns maximum step, and compares them strobe by
strobe. It reads out minus vcm 5 ns ahead of each
rising strobe, because the strobe kicks out by about 1 mV through the comparator,
and the decision half a clock after the strobe. Strobes in the first 1.5 clocks
after the supply ramp are left out, since the integrator is still slewing from
the ramp. A decision may differ only where the reference's residue lies within
0.1 mV of the comparator's threshold. The threshold is known only to lie in the
band between the largest residue that the reference decided 0 and the smallest
that it decided 1, so the check takes that band widened by 0.1 mV. Such a flip
leaves the two integrators a DAC step apart until the counts are even again, and
those strobes are not compared. A strobe taken while the integrator is held in
reset starts both counts afresh. The residues of every other strobe must agree
within 0.1 mV.

.. list-table:: The bench against its tight reference (make reference at commit 5efb8a1, extracted)
   :header-rows: 1

   * - Corner, input
     - Reruns of the bench's slice
     - Decisions differing (inside the threshold band, away from it)
     - Largest residue difference
   * - typical, 10%
     - 0
     - 0, 0
     - 0.034 mV
   * - typical, 50%
     - 1 (stall at 2.054 us, 3 ns rerun)
     - 1, 0
     - 0.043 mV
   * - typical, 90%
     - 0
     - 0, 0
     - 0.064 mV
   * - slow_cold, 10%
     - 0
     - 1, 0
     - 0.117 mV
   * - slow_cold, 50%
     - 0
     - 1, 0
     - 0.065 mV
   * - slow_cold, 90%
     - 0
     - 0, 0
     - 0.092 mV

Every decision of the bench matches the reference apart from one decision per
run at 50% (and at slow_cold and 10%) that both runs made on residues within 7 uV
of each other, inside the threshold band. The residues agree within 0.1 mV except at slow_cold
and 10%, where they part by up to 0.117 mV after 20 counting clocks. That is the
bench as it stands, so the present tolerances sit at the edge of this check, and
a faster setting has no margin to spend. The reference runs took about three times
the bench's timepoints (29,600 to 29,950 accepted for the slice).

A looser node tolerance
-----------------------

vntol=1e-5 had carried stalled slices through, so it was tried as a bench setting
on top of the bench's options (reltol 1e-3, xtrtol 7, 4 ns maximum step), with the
reference kept at ngspice's default of 1e-6. ``signoff sim signoff/vasil_count.toml
adc_reference`` ran at typical and slow_cold with 10, 50 and 90% of supply, on the
working tree of commit 3b6d854 with only that option added.

.. list-table:: vntol=1e-5 against the tight reference
   :header-rows: 1

   * - Corner, input
     - Accepted timepoints of the slice
     - Decisions differing away from the threshold
     - Largest residue difference
   * - typical, 10%
     - 9,973
     - 0
     - 0.052 mV
   * - typical, 50%
     - 10,180
     - 0
     - 0.109 mV
   * - typical, 90%
     - 10,021
     - 0
     - 0.176 mV
   * - slow_cold, 10%
     - 9,861
     - 0
     - 0.112 mV
   * - slow_cold, 50%
     - 10,011
     - 0
     - 0.108 mV
   * - slow_cold, 90%
     - 9,898
     - 0
     - 0.151 mV

None of the six slices stalled, the typical one at 50% included, and each took
about a tenth fewer timepoints than the bench (11,216 for the typical slice). But
five of the six residues part from the reference by more than 0.1 mV, against at
most 0.117 mV for the bench, so the option was not taken.

Stalls and reruns
-----------------

A few runs still stop with "timestep too small" while the comparator regenerates.
There the Newton iteration diverges in the latch until a PSP103 device returns NaN,
and no smaller step recovers (Design notes, "NaN in the Newton solution at a
comparator decision, three more attempts"). The ADC command reruns such a run from the start
with a 3 ns and then a 1 ns maximum step, keeps every log and prints
timestep_retries.

On the bench as it stands (commit 5efb8a1), ``signoff sim signoff/vasil_count.toml
adc8 --corner slow_cold --at vin_fraction=0.5`` stalled at 16.042 us with the 4 ns
step and at 62.902 us with the 3 ns step, and ran through with the 1 ns step to
code 128 (ideal 128, the model 128) in 912 s of wall time, with up to three other
whole-ADC runs of ours beside it. That is the run which CI has retried twice, and
the two reruns took 13.1 of its 15.2 minutes.

The same run went through without a stall in the CIs of commits 8916327,
e81827b and ffcf71c. The merged extraction's adc8 run at typical and 50% stalled
once in the side-by-side runs of doc/integrator.rst and not in either CI, and in the
CI of ffcf71c the adc8 run at fast_cold and 90% stalled and passed on its 3 ns
rerun, where the CI of e81827b on the same circuits, layout and deck had run it
through. Whether a run stalls depends on its step history,
which any change to the circuits, the layout or the deck moves, so one clean CI does
not show that the stall is gone.

A CI started on a clean clone of commit a05ddaf was stopped after 29.7 minutes,
when seven attempts of six whole-ADC runs had stalled: adc10 at 50% (134.6 us,
against 135.3 us in the CI of 57632a9) and at 90% (70.9 us, and its 3 ns rerun at
308.7 us), adc8 at fast_cold and 50% (0.276 us, and its 3 ns rerun at 10.1 us),
adc8 at slow_cold and 50% (72.3 us), adc8 at typical and 90% (70.9 us) and
adc8_ends at 0% (2.75 us). The adc8 and adc10 runs at typical and 90% stalled at
the same time because the two modes run alike for their first 256 clocks. Each
build extracts the drawn cells afresh, and Magic writes their capacitors in a
different order from build to build, so the decks differ in the order of their
elements, and the step histories and the stalls with them.

The fast_cold stall is cheap to reproduce: the deck of that run (extracted
integrators, other blocks schematic) with a 4 ns step,
stopped at 1 us, stalls at 0.276 us in 2 CPU s, in the supply ramp with vdda at
about 1 V. tools/osdi_nan_probe.c shows the first Newton iterate of the 4 ns
step to 280.4 ns putting nodes of both integrators (the parked stage 2 among
them), the transfer sampler, the DAC and the adder at 22 to 44 V, and PSP103
returning NaN a few iterates later. It is the runaway of the design notes' "NaN in
the Newton solution at a comparator decision", here in the OTAs while every device
is still near cut-off rather than in the latch. ngspice's resume command after the
stall did not move the run on.

Stage 2 in every run
--------------------

The second-order mode puts stage 2 (the second integrator, the transfer sampler,
the adder and the bias mirror) and the clock generator's mode shifter into every
whole-ADC run, where in the first-order modes it sits parked. The modulator went
from about 150 to 227 MOS, and the matrix from 1039 to 1607 equations.

The typical slice was timed as a whole ngspice process, each deck from a copy of
its ``signoff sim ... adc_slice`` run folder, against the deck of commit 45c6d42
(no stage 2), in turn, three runs each after a warm-up, with other jobs of ours
on the machine. Both decks ran the same 36.25 clocks (8 clocks of reset_n).

.. list-table:: Whole-process CPU seconds of the typical slice at 50%, median of three, each deck paired with that of commit 45c6d42 (no stage 2)
   :header-rows: 1

   * - Deck
     - CPU s
     - 45c6d42 in the same pairing
     - Median of the pairwise ratios (range)
     - Accepted, rejected timepoints
     - Newton iterations
   * - Stage 2 parked, first cut (working tree of commit 9fa0785)
     - 59.1
     - 37.7
     - 1.55 (1.28 to 1.78)
     - 10,284, 2,661
     - 50,447
   * - Second-order slice, first cut
     - 64.0
     - 36.6
     - 1.51 (1.48 to 1.75)
     - 10,215, 2,622
     - 50,107
   * - Stage 2 parked, as landed (commit 42a9d85)
     - 63.4
     - 44.4
     - 1.29 (1.28 to 1.46)
     - 10,297, 2,717
     - 50,514
   * - Second-order slice, as landed
     - 58.3
     - 46.2
     - 1.34 (1.07 to 1.71)
     - 10,231, 2,684
     - 49,983

The deck of commit 45c6d42 took 10,181 accepted and 2,882 rejected timepoints and
50,966 iterations. Its own CPU time moved from 36.6 to 46.2 s between the pairings,
which is the load of the machine, so only the ratios compare.

The timepoints and iterations hardly moved, and ngspice's accounting put 55.8 of
the first cut's 66.2 s of analysis into loading the devices (34.1 of 39.7 s without
stage 2). A clock therefore costs in proportion to the devices, and the whole-ADC
rows, which are most of CI, would have taken about 1.55 times as long. The runs
were made cheaper where nothing is judged:

- KLU for the matrix (``.option klu`` in benches/adc.sp). On the first-cut slice it
  took exactly the same timepoints and iterations and cut the factor and solve
  time from 7.6 to 5.9 s, 2.7% of the run.
- The logic's bridges drive the modulator's integrator_reset and stage2_enable
  directly and read decision without a buffer, which took 12 standard-cell MOS out
  of every run. The clock keeps its sg13g2_buf_1, which shapes the edge that the
  modulator sees.
- The mode up-shifter feeds order and order_b straight from its cross-coupled pair
  (4 MOS), and the switches whose charge cannot reach a summing node are NMOS
  alone (4 MOS, design notes).
- reset_n is held for 3 clocks in place of 8, which takes 5 clocks off every run.
- The model's block benches stretch phase 2 to 1 us in place of 2 us with a 1 ns
  step in place of 0.5 ns. On the same netlist at typical every parameter stayed
  within 0.2% (τ 12.73 against 12.75 ns) and the block simulations took 49.8
  against 56.7 CPU s.
- The two scale-end runs, which no model row reads, run without the model.

Two more were tried and dropped. An 8 ns maximum step took 11% fewer accepted
timepoints but only 2.4% fewer iterations, and it brings back the stalls that the
4 ns step cured. The sensor's noise step moved onto the clock edge took 1.6% more
iterations (design notes).

One adc8 run at typical and 50% (whole command with its block simulations and
model, under ``time``) took 349 s on commit 45c6d42 and 522 s on the first cut,
run side by side, and 460 s after the first cuts (commit 0c7c1e8, another
machine load). A second-order 10-bit run at typical with its model took 344 to 361 s
(commit 0c7c1e8, four at once), and one at a corner without the model about
250 s.

``make reference CORNER=typical VIN=0.1`` on commit 57632a9 compared the bench's
slice with its tight run: all 29 decisions and the count agreed, and the largest
residue difference was 0.102 mV, just over the check's own 0.1 mV (0.036 mV on the
merged extraction before stage 2). No row reads it, and 0.1 mV on x1 is about
1e-4 LSB of 8 bits.

The bench time-outs follow from the slice at three reruns' worth: a first-order
clock costs at most about 1.6 CPU s and a second-order one about 1.7, so adc10
keeps 100 minutes (1042 clocks), adc8 and adc8_ends 40 (266), adc10_order2 and
its corner bench 20 (143 with the model's blocks), adc12_order2 60 (527), the
slices 10 and model_order2 15 (6.4 measured).

CPU budget of CI
----------------

The whole ``.ci/run`` on a clean clone of commit 57632a9, with a copy of the
shared folder beside it, an empty HOME and CI=true, took 41 min 59 s of wall time
on 8 cores and 245.1 CPU-minutes (243.2 user and 1.9 system, from ``time``). Every
configuration ended SIGNOFF PASS, with 42 spec items and 6 planted faults in the
main configuration. That misses both aims of the second-order mode, 30 minutes on
8 cores and 220 CPU-minutes, which is what fits CI's 120 minutes on a 2-core
machine.

Two of the 26 whole-ADC runs stalled and passed on their 3 ns rerun. adc10 at 50%
stalled at 135.3 us of its 365 us, so 10.5 minutes of work were thrown away, and its
rerun with the smaller step took longer than the first run would have. That run
ended 11 minutes after the other two adc10 runs and set the end of the spec check
(2240 s), and the fault check (258 s) came after it. adc8_ends at 0% stalled early
and cost little. Without the adc10 stall (687 s more than its neighbours) the CI would
have taken about 234 CPU-minutes and 31 minutes.

.. list-table:: Runs of the CI of commit 57632a9, wall time from the first to the last file of each run folder
   :header-rows: 1

   * - Run
     - Count
     - Wall time of one
     - Minutes in all
   * - adc10 at 10, 50 and 90%, typical
     - 3
     - 1545, 2237 (rerun once) and 1552 s
     - 89
   * - adc8 at the four corners, with block simulations (40 to 48 CPU s) and model
     - 12
     - 415 to 518 s
     - 94
   * - adc8_ends at 0 and 100%, no model
     - 2
     - 416 (rerun once) and 377 s
     - 13
   * - adc10_order2 at 10, 50 and 90%, typical, with block simulations (71 to 80
       CPU s) and model
     - 3
     - 257 to 266 s
     - 13
   * - adc10_order2_corner at 90%, slow_hot, fast_cold and slow_cold
     - 3
     - 176 to 197 s
     - 9
   * - model and model_order2 at slow_hot
     - 2
     - 296 and 328 s
     - 10
   * - clock_generator, four corners and the crossing
     - 5
     - about 80 s
     - 7
   * - flow, on two cores
     - 1
     - 178 s
     - 3
   * - fault check
     - 1
     - 258 s
     -

The whole-ADC runs took 1.4 to 1.7 times their wall time in the CI of commit
ffcf71c (adc8 1.41 and adc10 1.66 times), more than the 1.29 that the pairwise
slice measured. A slice alone took 44.5 CPU s against 32.9 s for the deck without
stage 2 (1.35), and with eight copies running at once 48.3 against 35.5 s (1.36),
so contention does not explain the rest. The cuts in "Stage 2 in every run" took
it from 1.55 to about 1.3 on the slice. What is left for the aims is another cut
of the same size. Two candidates were measured after the CI and not adopted,
because CI was to run once on the finished sources. The clock generator's bench
steps at 0.1 ns for 5.1 us in each of its five runs (7 minutes in this CI). With a
0.5 ns maximum step its fast_cold runs took 65 against 138 CPU s with every timing
row equal within 1 ps and decision_overshoot at 23.0 against 24.7 mV. The model's
phase-2 block bench runs at the configuration's reltol of 1e-4 in every run that
takes block parameters. At 1e-3 it took 25.8 against 36.6 CPU s at typical, with
every parameter within 0.4% except the release state (0.78 against 0.75 mV).
Together they would save about 7 CPU-minutes, a quarter of what is missing. Neither the 30-minute aim nor
the 220 CPU-minutes is met by this landing, and both are listed in the datasheet's
limits.

Three attempts at the budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first attempt is the landing above: the cuts of "Stage 2 in every run", which
brought the slice from 1.55 to about 1.3 times the cost of a clock without stage 2,
and a CI of 245.1 CPU-minutes and 42.0 minutes.

The second and third attempts ran on the sources of commit 833773b, whose circuits
and benches are those of 57632a9, each with one option of the whole-ADC deck
changed. The slice is the deck that ``signoff sim signoff/vasil_count.toml
adc_slice --corner typical`` wrote (31.25 clocks at 50% of supply), run as a whole
ngspice process from a copy of its folder, three or four decks at once. Like every
whole-ADC deck it holds both integrators, OTAs included, as the project's merged
extraction and the other blocks as schematics. The reference check is ``make
reference`` at typical and slow_cold with 10, 50 and 90% of supply. For the trapezoidal candidates the reference deck named gear
explicitly, so every candidate was compared with the same tight gear run.

.. list-table:: Options of the whole-ADC deck on the typical slice
   :header-rows: 1

   * - Deck
     - CPU s
     - Accepted
     - Rejected
     - Iterations
   * - The bench (gear, reltol 1e-3, xtrtol 7)
     - 38.0, 38.6
     - 8,950
     - 2,340
     - 43,935
   * - Trapezoidal rule
     - 27.2
     - 6,472
     - 1,390
     - 33,063
   * - Trapezoidal rule, xmu 0.4
     - 27.3
     - 6,438
     - 1,290
     - 32,234
   * - xtrtol 10
     - 32.9
     - 7,893
     - 2,038
     - 38,921
   * - itl4 30
     - 38.1
     - 8,950
     - 2,340
     - 43,935
   * - maxord 3
     - 40.6
     - 8,950
     - 2,340
     - 43,935
   * - The sensor's noise from a B-source pwl, which sets no breakpoints
     - 51.4 (beside the 161-clock run)
     - 8,744
     - 2,389
     - 43,923

itl4 30 took exactly the bench's steps, so every rejected timepoint is rejected by
its truncation error and none by a Newton iteration that failed to converge.
maxord 3 changed nothing either. The sensor's noise step sets two breakpoints a
clock, and without them the slice took 2% fewer accepted timepoints and the same
iterations. A slice of 161.25 clocks took 224.1 CPU s, 285.5 accepted timepoints a
clock and 1.39 CPU s a clock, so a clock costs as much late in a run as in the
slice.

The second attempt was the integration method. The trapezoidal rule has a smaller
error constant than second-order gear, so it takes larger steps for the same
truncation error, and it took 29% less CPU. It failed the reference check.

.. list-table:: Candidates against the tight reference (largest residue difference, and decisions differing away from the threshold band)
   :header-rows: 1

   * - Corner, input
     - The bench
     - Trapezoidal rule
     - xmu 0.4
     - xmu 0.3
     - xtrtol 10
   * - typical, 10%
     - 0.102 mV, 0
     - 0.284 mV, 2
     - 0.209 mV, 0
     - 0.251 mV, 1
     - 0.251 mV, 0
   * - typical, 50%
     - 0.046 mV, 0
     - 0.310 mV, 5
     - 0.261 mV, 5
     - 0.280 mV, 5
     - 0.239 mV, 0
   * - typical, 90%
     - 0.165 mV, 0
     - 0.298 mV, 1
     -
     -
     - 0.316 mV, 0
   * - slow_cold, 10%
     - 0.181 mV, 0
     - 0.148 mV, 2
     -
     -
     - 0.051 mV, 0
   * - slow_cold, 50%
     - 0.124 mV, 0
     - 0.147 mV, 3
     -
     -
     - 0.116 mV, 0
   * - slow_cold, 90%
     - 0.179 mV, 0
     - 0.152 mV, 1
     -
     -
     - 0.070 mV, 0

The trapezoidal rule, plain or damped by xmu, decided up to five strobes
differently from the reference on residues away from the comparator's threshold,
and its residues part by up to 0.31 mV. The third attempt was the truncation
tolerance: xtrtol 10 took 13% less CPU and decided every strobe as the reference
did, but its residues part by up to 0.32 mV against the bench's 0.18 mV. Both
would trade the simulation's accuracy for its speed, and neither was taken.

The bench itself now misses the check's own 0.1 mV at four of the six points, by
up to 0.181 mV at slow_cold and 10% (0.034 to 0.117 mV on commit 5efb8a1, before
stage 2). Every decision still agrees with the reference. No row reads the
check, and 0.18 mV on x1 is about 2e-4 LSB of 8 bits, so the bench was left as it
is.

The same attempt measured the clock generator's bench, which steps at 0.1 ns (its
print step, and so ngspice's maximum step) for 5.1 us, against a 0.02 ns run of the
same deck at slow_cold, the corner of the worst decision_overshoot, on the clock
generator's schematic. Each was one ngspice process, four at once.

.. list-table:: The clock generator's bench at slow_cold by maximum step
   :header-rows: 1

   * - Maximum step
     - CPU s
     - decision_overshoot
     - decision_delay
     - Other timing figures against 0.02 ns
   * - 0.02 ns
     - 247.1
     - 30.28 mV
     - 6.112 ns
     -
   * - 0.1 ns (the bench)
     - 58.5
     - 29.62 mV
     - 6.105 ns
     - within 4 ps
   * - 0.25 ns
     - 32.6
     - 29.30 mV
     - 6.071 ns
     - within 3 ps
   * - 0.5 ns
     - 23.8
     - 29.42 mV
     - 6.062 ns
     - within 4 ps

A longer step reads decision_overshoot lower, a row with a maximum, and the
printed decision_delay up to 50 ps lower, so it would save about 3 CPU-minutes of
CI by reading a guarded figure on the low side. It was not taken.

What the third attempt changed is the Makefile's job count (below), and its CI is
the next section.

The third attempt's CI
~~~~~~~~~~~~~~~~~~~~~~

The whole ``.ci/run`` on a clean clone of commit a05ddaf, with a copy of the shared
folder beside it, an empty HOME and CI=true, took 35 min 42 s of wall time on 8
cores and 223.5 CPU-minutes (221.9 user and 1.6 system, from ``time``). Every
configuration ended SIGNOFF PASS (spec 42 of 42 in 1869 s, faults 6 of 6 in
257 s), every figure equal to the CI of 57632a9, and pytest passed 276 tests. Two
runs stalled and passed on their 3 ns rerun: adc8 at slow_cold and 50% (at
72.3 us, as in the stopped CI, 745 s against about 405 s for its neighbours) and
adc8_ends at 0% (at 2.75 us, as in both earlier CIs).

.. list-table:: Runs of the CI of commit a05ddaf, wall time from the first to the last file of each run folder
   :header-rows: 1

   * - Run
     - Count
     - Wall time of one
     - Minutes in all
   * - adc10 at 10, 50 and 90%, typical
     - 3
     - 1449, 1500 and 1404 s
     - 72.6
   * - adc8 at the four corners, with block simulations and model
     - 12
     - 403 to 466 s, and 745 s for slow_cold at 50% (rerun once)
     - 89.7
   * - adc8_ends at 0 and 100%, no model
     - 2
     - 391 (rerun once) and 363 s
     - 12.6
   * - adc10_order2 at 10, 50 and 90%, typical, with block simulations and model
     - 3
     - 266 to 269 s
     - 13.4
   * - adc10_order2_corner at 90%, slow_hot, fast_cold and slow_cold
     - 3
     - 192 to 203 s
     - 9.8
   * - model and model_order2 at slow_hot
     - 2
     - 301 and 325 s
     - 10.4
   * - clock_generator, four corners and the crossing
     - 5
     - 65 to 74 s
     - 5.8
   * - flow, on two cores
     - 1
     - 165 s
     - 2.8
   * - fault check
     - 1
     - 257 s
     -

Where the floor lies
~~~~~~~~~~~~~~~~~~~~

``perf record`` of a slice put 57% of ngspice's time in PSP103's evaluation and
17% in the pow, log and exp that it calls, so the cost is the number of device
evaluations: devices times Newton iterations. Stage 2 holds 52 of the modulator's
193 MOS, and the clock generator 70. The whole-ADC runs of CI are 3 adc10 runs of
1,040 clocks, 12 adc8 runs and 2 adc8_ends runs of 272 clocks and 6 second-order
10-bit runs of 144 clocks, 7,795 clocks in all. In the CI of a05ddaf their run
folders took 198.1 minutes of wall time, block simulations and model included,
which leaves about 25 of the 223.5 CPU-minutes for the rest of CI, and the two
stalls cost about 6 minutes (the lost attempts and the slower reruns). A CI of
these sources without a stall would therefore take about 217 CPU-minutes, within
220 by about 1%, which is less than this machine's spread from run to run (the
same slice deck took 38.0 and 44.5 CPU s, run at two times on commit 833773b).
Every CI since stage 2 has had at least two stalls, and which runs stall moves
from build to build (above), so 220 CPU-minutes is met only by a build whose runs
happen not to stall.

30 minutes is out of reach with the present run set. The spec check's work, about
218 CPU-minutes, fills 8 cores for at least 27 minutes, and the fault check, which
starts after it, took 4.3 minutes, so about 31.6 minutes before anything else. In
this CI the spec check took 1869 s where about 1650 s would fill the cores:
signoff starts the benches in the configuration's order, and model_order2 (325 s),
which sits near the end of it, started at 1542 s, after most cores had fallen
idle. What would bring both aims within reach is fewer device evaluations a clock:
a clock generator with fewer devices and fewer stages in its edge chains, or a
simulator that evaluates fewer devices at a timepoint. Neither is in this release.

One change of this round is in the Makefile: the main configuration runs
``signoff run -j $(nproc)`` in place of ``-j 8``. On 8 cores that is the same. On a
2-core machine eight runs at once would have given each whole-ADC run a quarter
of a core, and adc10 at about 24 CPU-minutes a run would have neared its 100-minute
time-out.

The CI before stage 2
~~~~~~~~~~~~~~~~~~~~~

The whole ``.ci/run`` on a clean clone of commit ffcf71c, with a copy of the
shared folder beside it, an empty HOME and CI=true, took 25 min 18 s of wall time
on 8 cores and 142.0 CPU-minutes (140.6 user and 1.4 system, from ``time``). Every
configuration ended SIGNOFF PASS. One whole-ADC run stalled (adc8 at fast_cold and
90%) and was rerun with the 3 ns step, which took 621 s against about 330 s for its
neighbours, and the other 16 ran through. signoff's spec check of the main
configuration took 1248 s and its fault check 256 s, and the two drawn cells'
configurations finished beside it. On a 2-core machine the same work comes to about
71 minutes of CI's 120.

The CI of commit e81827b, whose code differs from ffcf71c only in the reader of
netlist numbers (the extracted netlists hold the same devices and capacitors), took
25 min 16 s and 131.6 CPU-minutes (130.2 user and 1.3 system) with no rerun. The
two CIs bracket the 140 CPU-minutes aimed at for this extraction: the rerun costs
about 5 CPU-minutes, and the other adc8 runs took about 8% longer in the second
(293 to 339 s against 265 to 330 s), which is the run-to-run spread of this machine.

The wall time of each run below is from the first to the last file of its run
folder. Each run is one ngspice or Icarus thread, and with seven jobs and the two
light configurations on 8 cores a run's CPU time is close to its wall time (the
typical slice costs the same CPU a clock alone as with eight running at once).

.. list-table:: Runs of the CIs of commits ffcf71c and e81827b, merged extraction, against commit 8916327, per-finger
   :header-rows: 1

   * - Run
     - Count
     - Wall time of one, ffcf71c
     - Wall time of one, e81827b
     - Wall time of one, 8916327
     - CPU minutes in all, about, ffcf71c, e81827b and 8916327
   * - adc10 at 10, 50 and 90%, typical
     - 3
     - 929, 986 and 933 s
     - 901, 950 and 892 s
     - 1377, 1459 and 1369 s
     - 47, 46 and 70
   * - adc8 at the four corners and the scale ends, with block simulations and model
     - 14
     - 293 to 339 s, and 621 s for fast_cold at 90% (rerun once), of which 41 to 51 CPU s are block simulations
     - 265 to 330 s, of which 40 to 51 CPU s are block simulations
     - 384 to 491 s, of which 61 to 73 CPU s are block simulations
     - 78, 68 and 103
   * - model at slow_hot
     - 1
     - 268 s
     - 247 s
     - 274 s
     - 4, 4 and 5
   * - fault check (the model under the tail fault, the OTA faults at every corner,
       the layout and logic faults)
     - 1
     - 256 s
     - 309 s
     - 306 s
     - about 7, 8 and 8
   * - flow, on two cores
     - 1
     - 97 s
     - 79 s
     - 78 s
     - 3, 3 and 3

The merge took 50 to 60 CPU-minutes off the CI of commit 8916327 (191.9
CPU-minutes, 34 min 47 s), and 28 to 38 against the 170 CPU-minutes of a later clean
CI of commit 3183a59 on the same sources. A stall still costs its rerun from the start, about 5
CPU-minutes for an adc8 run and 15 for an adc10 run. The earlier figures are kept
below.

Against the 219 CPU-minutes of the CI of commit be8122f, 27 were saved. Most of it
is the reruns that did not happen this time (about 38 CPU-minutes in that CI), and
the model bench's transition search took half the time of the 10-bit ramp it
replaced. The 14 adc8 runs hold CI above 180 CPU-minutes with about 103 of them,
then the three adc10 runs with about 70. A stall in any whole-ADC run still costs
its rerun from the start, about 7 CPU-minutes for an adc8 run and 24 for an adc10
run, so a CI with the three reruns of the be8122f CI would come to about 230.

The estimate from the slice, made before this CI, is kept below for its method.
It takes 1.42 CPU seconds a clock for every whole-ADC run at every corner. That is a
typical slice at a 4 ns step that ran without a stall (51.3 s for 36.25 clocks,
ngspice alone with the loading of the models, on the deck of commit 28c437a, which
differs from the bench only by the XSPICE option of the first attempt in the design
notes). The rerun counts are those of the CI of commit be8122f.

.. list-table:: CPU minutes of CI, estimated from the slice
   :header-rows: 1

   * - Run
     - Count
     - Clocks
     - CPU minutes each
     - CPU minutes in all
   * - adc10
     - 3
     - 1046
     - 24.8
     - 74
   * - adc8 on transistors
     - 14
     - 278
     - 6.6
     - 92
   * - adc8 block simulations and model
     - 14
     -
     - about 2
     - 28
   * - Reruns (adc10 at 50% once, adc8 at slow_cold and 50% twice)
     - 3
     -
     -
     - 38
   * - model
     - 2
     -
     - about 10
     - 20
   * - flow
     - 1
     -
     - about 3
     - 3
   * - Sum, without the block benches
     -
     -
     -
     - 255

The estimate lies above the measured CI by the reruns that did not happen (38
CPU-minutes) and by its round figures for the block simulations (about 16
CPU-minutes measured against 28) and the model (about 10 against 20). The cost of a
clock itself held: 1.42 CPU seconds a clock gives 395 s for an adc8 run, and the
runs took 384 to 491 s with about 65 s of block simulations each.

Step and tolerance
------------------

ngspice cuts trtol to 1 when XSPICE devices are present. That made the deck about
three times slower, so xtrtol puts it back to 7. reltol is 1e-3 in this deck, against
1e-4 in the other benches. Before the reference check above, two 8-bit runs were
repeated by hand at reltol=1e-4 with the same cells and inputs, and gave the same
codes.

.. list-table:: Codes at reltol 1e-3 (signoff sim) and 1e-4 (hand run of the same deck)
   :header-rows: 1

   * - Corner, input
     - reltol 1e-3
     - reltol 1e-4
   * - typical, 10%
     - 26
     - 26
   * - slow_cold, 90%
     - 230
     - 230

Earlier CI runs
---------------

The whole ``.ci/run`` on a clean clone of commit ed9263c took 1408 s on 8 cores, on
the schematic. With the drawn OTA and integrator it took 3324 s at commit 91b52c0,
and with the model and the flow 4326 s at commit be8122f. In that run signoff's
spec check of the main configuration took 3666 s and its fault check 643 s after
it, and the two drawn cells' configurations finished beside it.

.. list-table:: Wall time of each long run in the CI of commit be8122f
   :header-rows: 1

   * - Run
     - Wall time
   * - adc10 at 10, 50 and 90%
     - 2910, 3181 and 3012 s (the 50% run retried once)
   * - adc8, 14 runs
     - 667 to 1064 s, and 1808 s for slow_cold at 50% (retried twice)
   * - model at slow_hot
     - 621 s
   * - flow
     - 172 s

The three adc10 runs set the length of the spec check. The fault check then reruns
model_inl at slow_hot under the tail fault (about 10 minutes), so the model fault
adds its own run to the end of CI.
