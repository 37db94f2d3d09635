Design notes
============

Each design failure met on the way is kept here with its cause and fix, block by
block. Figures are from the schematic unless a note says otherwise.

Whole ADC and its bench
-----------------------

The logic did not run in d_cosim
   ngspice printed "Unable to open input file" and went on with a logic block that
   had no ports. Icarus looks for the compiled image under exactly the name given in
   sim_args, and ngspice lowers the case of that name. The ADC command now links
   build/rtl/adc_logic_cosim.vvp into the run folder as adc_logic_cosim, and it fails
   when no code_valid arrives.

The whole-ADC run took 3 to 4 CPU seconds a clock
   ngspice cuts trtol from 7 to 1 whenever XSPICE devices are in the circuit, and
   the deck had reltol at 1e-4 and a 1 ns maximum step. With xtrtol=7 and
   reltol=1e-3 the same 16 clocks ran about four times faster. The codes at 10, 50
   and 90% of supply were checked against a run at reltol=1e-4 (doc/timing.rst).

Timestep too small at random clock edges
   Whole-ADC runs stopped with "timestep too small" at a different edge in each run
   and at every corner, with trap as with gear and with maximum steps down to 2 ns.
   The cause was the shared diffusion of the two stacked PMOS in each phase gate of
   the clock generator. Its perimeter was given as 0.38 um, leaving out the 1 um
   edge along the gate, but the kit's model counts that edge in ps and pd, so the
   sidewall length came out negative. With ps and pd of 1.38 um (w + 0.38 um, as
   the kit's own formula gives a finger of a shared diffusion) the failing runs
   pass with the default step.

Timestep too small after the perimeter fix
   With the default maximum step (10 ns) two 8-bit runs in five still stopped, at
   every corner, once in the supply ramp and otherwise at no particular edge, most
   often on an up-shifter node. Estimated wire loads in the comparator,
   rshunt=1e13 and reltol=1e-4 each moved the stall without removing it. A 4 ns
   maximum step passed all five failing runs, at about 25% more CPU time, but one
   run in twelve still stalled (slow_cold, 50%, on clock_b, the hv inverter at
   vddd in the clock generator). analysis/adc.py now reruns a stalled run with a
   1 ns maximum step and prints timestep_retries. In the CI run of commit ed9263c
   that run was the only one retried, and it gave code 128. A fix in the circuit is
   still open.

The slow_cold stall at 50% of supply, three attempts
   The 8-bit run at slow_cold with the input at 50% of supply stalls with
   "timestep too small" in every CI run and passes on the retry with a 1 ns step.
   We made three recorded attempts at its cause, each with
   ``signoff sim signoff/vasil_count.toml adc8 --corner slow_cold --at vin_fraction=0.5``
   (schematic) unless said otherwise.

   1. The clock and reset inverters at vddd were hv devices, whose PMOS has almost
      no gate drive from 1.08 V at ss and -40 C. They are now thin-oxide devices,
      which also brought the up-shifter delay at slow_cold from 1.9 to 1.1 ns. The
      stall stayed, now at 87.381 us, 18 ns after a rising clock edge, and ngspice
      named no node ("cause unrecorded").
   2. The bench's adc_bridge had one threshold (0.55 V) for both edges, so a slow
      edge on decision could toggle it. Thresholds of 0.4 and 0.7 V gave the same
      stall at the same time, so the bridge was put back.
   3. The same deck, saving every node from 87.30 us with a 0.1 ns print step, ran
      through the stall point, so the stall depends on the step history. With the
      OTA and integrator extracted, the stall moved to typical at 50% of supply,
      2.054 us into the run, and a 5 us copy of that deck reproduces it in a minute.
      Saving every node there shows the comparator regenerating (latch_p falling
      at about 5 V/ns while strobe rises) and phase1_b falling. The slow_cold stall
      at 87.381 us also lies in the comparator's decision window, 18 ns after a
      rising edge. The same 5 us deck with a 3 ns maximum step runs through.

   The retry therefore stays. analysis/adc.py reruns a stalled run with a 3 ns
   maximum step, which costs about the same as the first run, and then with 1 ns,
   and prints timestep_retries with every run. A circuit change in the comparator
   to remove the stall was not found.

NaN in the Newton solution at a comparator decision, three more attempts
   Two stalls of the extracted sources were reproduced with copies of their decks cut
   short: the typical slice at 2.054 us (7 s of CPU) and the 8-bit run at slow_cold
   and 50% of supply at 16.042 us (75 s). Both lie 5.3 ns after a rising clock edge,
   while one latch node falls at about 5 V/ns, strobe rises and phase1_b falls. The
   last accepted steps are about 0.1 ns. ngspice then cuts the step by eight at each
   failure down to its minimum (4e-20 s for a 4 ns maximum step) and fails at every
   size, which a stiff edge alone would not do.

   1. XSPICE caps how far a code model's analog input may move in one Newton
      iteration and counts a capped iteration as not converged, without naming a
      node. Lifting the cap (``convstep=10 convabsstep=10``) passed the typical
      stall, and so did feeding the bench's adc_bridge a quiet node in place of
      decision_buffered, with the step history unchanged up to the stall. The
      slow_cold copy stalled at the same time with either change, so the bridge is
      not the cause.
   2. With ``set ngdebug`` ngspice reports at both points that the Newton solution
      holds NaN. A NaN fails the convergence test without a trouble node, which
      fits "cause unrecorded", and no smaller step recovered from it. With
      itl4=100, and with PSP103's induced gate noise switched off (swign=0 on every
      model card, in a scratch copy of the kit's models), the typical copy took the
      same steps and reached NaN at the same point. Swapping the thin-oxide clock
      inverter for hv devices, or putting the comparator first in the modulator's
      netlist, carried the typical copy through but only by moving its steps, and
      the slow_cold copy with the hv inverter stalled at 15.343 us instead.
   3. tools/osdi_nan_probe.c, preloaded into ngspice, wraps PSP103's evaluation
      and prints every instance that returns a NaN residual and every terminal
      iterate beyond 20 V. In the typical copy the first Newton iterate of the
      failing step put the comparator's set and clear at +28 V and -129 V, and
      the iterates after it grew to 1e4 V on the latch and buffer devices' internal
      bulk nodes. At the last one drain_p stood at -8.1e5 V and strobe at
      -7.4e5 V, and xp_reset_drain_p returned a NaN residual, after which the whole
      solution was NaN. Iterates of up to about 150 V also occur in decisions that
      do converge, for example at 1.705 us. The slow_cold copy failed the same
      way: set at -473 V in the first iterate, and a NaN from xp_reset_drain_p with
      drain_p at -1.3e7 V.

   So the stall is a Newton iteration that diverges in the regenerating
   comparator. The kit's PSP103 and r3_cmc sources hold no $limit, so ngspice
   bounds none of their Newton updates, and once PSP103 returns NaN no smaller step
   recovers. A fix needs either a bound on those updates (in the model or the
   simulator) or a latch whose regeneration the step control resolves before
   Newton runs away. Neither was made in this round, so the rerun with a 3 ns and
   then a 1 ns maximum step stays. These attempts ran on the sources of commits
   a24c156 (typical) and 28c437a (slow_cold, with the cap of attempt 1 lifted).

   Why no smaller step recovers was then read in ngspice's public source, in its
   Newton loop, its transient step control and its OSDI loader. After a failed time
   point ngspice moves the time back and cuts the step by eight, but it leaves the
   last Newton iterate in place. The built-in device models ignore that iterate at
   the first iteration of a new step and predict their terminal voltages from the
   accepted states, while the OSDI loader evaluates PSP103 at the iterate itself.
   Once the latch's first iterate has run away, every retry of the same point
   starts from it, so the step falls to its minimum and the run stops. The first
   iterate itself runs away in the latch (latch_p at +89 V and latch_n at -94 V at
   2.0545 us in the typical copy, from the probe of attempt 3). The implicit step
   of a growing mode overshoots by a large factor once the step nears the mode's
   time constant, and the regenerating latch is such a mode. The step and the
   latch's time constant at that point were not measured.

   The cause therefore lies in how this ngspice build restarts a failed step with
   OSDI models, which the project does not change, and in a latch that regenerates
   as fast as it should. Slowing the latch to suit the step control would trade a
   comparator margin for a simulator's weakness, and was not done. The rerun stays,
   and the datasheet lists it among the limits of this release.

The comparator and the DAC had no wire loads
   Their internal nodes carried only device capacitance. Estimated wire loads of 1 to
   3 fF now sit on every internal node, and 15 fF on bit and bit_b, which run to the
   DAC and the clock generator.

Timestep too small at a decision edge
   The 8-bit run at 10% of supply stopped 4 ns after a clock edge, when decision
   changes. The bench's adc_bridge had 10 ps delays, which put an event breakpoint
   10 ps after every crossing. The bridges now use 1 ns, which the logic's
   half-clock margin absorbs.

Stop time four times too long in 10-bit mode
   The counted clocks were computed as 2^(2N - 8), which is right for 8 bits only.
   tests/test_adc.py caught it, and the count is now 2^N.

The logic bench tested its range cases at 0 V
   The input fractions of the range cases were never assigned, because a
   replacement in the bench overwrote the line that picked them. The planted
   code_valid fault showed it (no pulse at a repeated code 0). The bench now checks
   that each range case has an input.

Seven stalls in one CI with stage 2 parked
   A CI of commit a05ddaf was stopped after 29.7 minutes, when six whole-ADC runs
   had stalled, two of them on their 3 ns rerun as well. The 8-bit run at
   fast_cold and 50% stalled at 0.276 us, in the supply ramp, and its deck stopped
   at 1 us reproduces it in 2 CPU s. tools/osdi_nan_probe.c shows the first Newton
   iterate of a 4 ns step putting nodes of both integrators, the parked stage 2's
   OTA among them, and of the transfer sampler, DAC and adder at 22 to 44 V, and
   PSP103 returning NaN a few iterates later: the runaway of the note above, here
   while every device is near cut-off. ngspice's resume after the stall did not
   move the run on. No fix was found; the rerun stays, and the CI that followed had
   two stalls (Simulation time, "Stalls and reruns").

The trapezoidal rule failed the tight reference
   The trapezoidal rule took 29% less CPU on the typical slice than gear, so it was
   tried as the whole-ADC deck's method, plain and damped with xmu 0.4 and 0.3.
   Against the tight gear reference of ``make reference`` it decided up to five
   strobes a slice differently on residues away from the comparator's threshold,
   and its residues parted by up to 0.31 mV against 0.18 mV for the bench. The
   bench keeps gear (Simulation time, "Three attempts at the budget").

Comparator, sampler and DAC
---------------------------

The comparator repeated its last decision
   With a NAND SR latch straight on the latch nodes, decisions at +/-1 mV followed
   the previous bit, because the held state loaded one latch node more than the
   other. The latch nodes now drive equal inverters, which feed a NOR SR latch.

Kickback flipped small decisions
   The latch kicked inp (a few kOhm) by about 13 mV but hardly moved inn (10 pF on
   vcm), so +1 mV inputs decided 0. A static preamplifier now takes the kick as
   common mode on two equal nodes, and about 1 mV of differential kick is left.

Sampler charge injection
   The first transmission gate (2u/5u) put -5.4 to +11.6 fC on a held top plate,
   up to 5.8 mV on Ci. A 1u/2u gate gives -2.6 to +3.9 fC. With the planned order
   the top plate is already floating when phase1_late falls, so this charge does not
   reach the integrator to first order.

Inline comments
   ngspice reads `* reason` after a device line as a parameter. Reason comments
   beside devices use `$`.

Clock generator
---------------

Gap and late delay too short at fast_cold
   Minimum-length gates gave a 0.63 ns gap and a 0.55 ns late delay. The NOR PMOS
   stack is now 3 um long and the delay inverters 5 um, with the delay PMOS widened
   so that rise and fall match.

strobe too close to the DAC turning off
   With one inverter after phase2_late, strobe rose only 0.34 ns after the DAC
   opened at fast_cold. A slow first stage and two inverters give 0.97 ns.

OTA and integrator
------------------

A 1 TOhm hold on the summing node moved out by 0.4 V
   Junction leakage of about 0.4 pA on sum flows through the hold in phases 1 and
   2. integrator_loop now holds sum with a 1 GH inductor, which leaves out 0.16 mV
   from vcm in every state.

Phase margin of about 24 degrees in phase 1 and reset
   With the feedback factor near 1 and nothing else on the output, the crossover
   reached the mirror poles. Six 250 fF units (1.5 pF) on out set it near 18 MHz at
   typical, at the cost of a unity-gain frequency of 11.8 MHz with the phase-2 load
   at slow_hot.

Gain low at the ends of the range when hot
   A diode-connected cascode bias left the NMOS mirrors 0.2 V into saturation when
   hot, which cost about 3 dB at the low end of the range at slow_hot. Each cascode
   bias is now a copy of the cascode stacked on a weak triode device, which tracks
   the cascodes in body effect and temperature.

Offset near the limit
   The NMOS mirrors carried most of the offset (2.56 mV sigma of about 3 in total).
   The pair was doubled to 64 um2 a side and the NMOS mirror units made 14 um2, which
   brought sigma to 2.35 mV over 300 samples at typical.

Layout of the OTA and the integrator
------------------------------------

Well ties too close to the well edge (NW.e1)
   Inside ThickGateOx the n-well must enclose a well tie by 0.62 um, and the first
   OTA ties had 0.5 um. The tie diffusion is now 0.4 um wide and the wells wider.

P+ too far from a well tie (LU.a)
   The tail units' side wells were more than 20 um from the top tie. Each side well
   now has a vertical tie of its own onto its vdda tracks.

Vias over tie contacts
   A via must not land on a diffusion contact, so the tie contact rows leave a 1 um
   gap at every via position.

Gate contact on one side only
   The hv generator with a single gate contact row (topc or botc off) broke pSD.i
   and pSD.j in the integrator's switches. Both rows are kept, drains and sources are
   joined on Metal3, and the unused inner gate contacts get extra Metal2 for M2.d.

Small metal pieces in via stacks (M3.d, M4.d)
   Metal3 and Metal4 between stacked vias were under the minimum area, and are now
   padded.

Integrator Metal4 beside the OTA's out feed (M4.b)
   Our Metal4 came within 0.2 um of the OTA's own Metal4 at the out pad. The
   integrator's Metal4 now starts 0.75 um from the OTA's edge.

Low loop gain read through the plate coupling
   The sum and out top plates faced each other across the MIM array and coupled by
   2.4 fF, and integrator_loop read 56 dB of low-frequency loop gain in phases 1
   and 2 against 76 dB on the schematic. The loss was in the bench, not in the
   circuit. The bench breaks the loop between out and feedback, and a capacitance
   from out straight to sum is a second feedback path that the break leaves
   closed. With an OTA gain A of 76 dB and about 2.1 pF on sum, that path alone
   has a loop gain of A times 2.4 fF over 2.1 pF, about 7.5, so the broken path
   reads about 18 dB low. In the modulator out and feedback are one net, and the
   coupling only adds 0.1% to Ci, which sets the step and not the gain. A grounded
   TopMetal1 shield between Ci and the load units brings the plate coupling down to
   0.03 fF, so that the bench measures the loop it breaks. The rest of the
   out-to-sum coupling is inside the OTA. It was 0.78 fF on commit a24c156, and
   the bench read 64.1 dB in phase 1 and 63.5 dB in phase 2 at typical. With the
   out column moved off the input pair it is 0.23 fF (commit fa31bf3), and the
   bench reads 70.7 and 69.5 dB. Both from ``signoff extract
   signoff/integrator.toml`` and ``signoff sim signoff/vasil_count.toml
   integrator_loop --corner typical``, extracted. The phase margin does not move.
   A scratch copy of commit fa31bf3 with the shield taken out gives 1.32 fF from
   out to sum and reads 60.8 dB in phase 1 and 60.4 dB in phase 2 at typical, the
   same runs on its own extraction. The estimate above, with 1.32 fF, gives
   61.6 dB.

Mirror fingers at the diffusion ends
   Each mirror pair was one diffusion of four fingers, A B B A, with its end
   dummies on separate diffusions 0.6 um away. The A fingers were then always the
   ends of their diffusion and saw a different stress from the B fingers, which
   the kit's models do not carry, so no simulation showed it. Each pair is now one
   diffusion of six fingers with the dummies as its outer fingers. A dummy shares
   its inner strip with an A drain, so it is no longer a shorted device, and
   circuits/ota.sp lists the six dummies for LVS.

Wiring over two input-pair units
   The turn column, the out column and the out bus crossed xp_input_n4 (3.70 um2
   of Metal3 and 0.80 um2 of Metal4 over its gates) and xp_input_p2 (2.48 um2 of
   Metal3), so two units of the pair saw metal that the others did not. The middle
   gap of each pair row is now 1.2 um wider, the turn and out columns pass through
   it, and the out bus runs below the pair. The mirrors and cascodes in the rows
   above and below moved to leave the same gap.

Lopsided coupling on the pair's tracks
   The bias_p gate track ran beside inp and not inn, which gave 4.21 fF from vcm
   to bias_p against 0.79 fF from sum, and drain_p ran beside the tail track in
   both rows, with 9.5 fF to tail against 5.7 fF for drain_n. The gate tracks now
   read inp, bias_p, inn, and the drain tracks trade places in row p3. The figures
   after the change are listed in "OTA and integrator", section Layout.

A swapped pair column passed every check
   Trading the columns of two input-pair units in layout/ota.tcl passed DRC, LVS
   and the offset row, because the offset row samples mismatch and has no gradient.
   layout/centroid.py now measures the inp and inn centroids, the mirrors' A and
   B centroids and the metal over the pair's gates on the built GDS, and
   tests/faults/ota_pair_column_swap.patch plants that slip.

A missing ota.gds did not stop Magic
   layout/integrator.tcl now checks for the file itself and exits 1.

Tcl lists over two lines
   A ``[list ...]`` split over two lines without a backslash ends the command at the
   newline, and Magic went on with half a table.

The extracted whole-ADC deck is slower
   With the OTA and the integrator extracted, a 20-clock slice at typical took
   19,608 accepted timepoints against 10,309 on the schematic, and 3.3 against
   1.8 CPU seconds a clock on the same loaded machine. The extraction has 74 MOS
   instances in these two cells (every finger and 10 dummies) against 39, and 168
   coupling capacitors. The adc8 and adc10 time-outs are 40 and 100 minutes now.

Magic's flattened cell lost its ports
   layout/extract.py first flattened the cell with ``flatten -nolabels``, and the
   extraction came out with no port labels at all, the top cell's included. A plain
   ``flatten`` keeps them, and the subcells' labels come along with their instance
   path (ota_0.drain_n), which the script writes as ota_0_drain_n.

Magic's substrate capacitors carry a comment
   Magic ends each capacitor to the substrate with ``$ **FLOATING``, and the
   script's reader refused those lines as unparsed capacitors. It now drops text
   after ``$`` before reading a line.

The first merged-device test could not see the diffusion
   The deck excited the gates alone, so every drain sat at AC ground and its junction
   carried no current. A merged device with the first finger's diffusion in place of
   the sum passed. The deck now excites gate, drain and source in turn, and that
   slip reads 6.54 against 7.89 fF on the pmos drain.

The merged extraction stalls at typical and 50%
   With the fingers merged, the slice and the adc8 run at typical and 50% stop at
   2.054 us with the 4 ns step, in the comparator's regeneration, as the per-finger
   slice did at commit 5efb8a1. The 3 ns rerun passes, with codes and resolved
   codes equal to the per-finger run, so the rerun stays as it is (the stall notes
   above give the mechanism).

Model and flow
--------------

Code 0 never occurs in the model's ramps
   The first 8-bit ramp ended with "the ramp must reach both end codes", although
   it started 1% below ground. Reset leaves the integrator about 0.1 mV above the
   comparator's threshold, so the first decision is always 1 and the smallest code
   is 1, as on the transistors. The code-density measurement now takes the bottom
   end code as an argument, and analysis/model.py gives it 1 when no code 0
   occurs, so code 1 holds the bottom over-range.

The model's image was not found from a relative run folder
   vvp ran in the run folder with the image's path relative to the project, and
   exited with 255. The logic benches had the same hazard. Both now go through one
   Icarus runner in analysis/logic.py, which resolves the folder first.

The phase-2 step could read a slewing output as settled
   A synthetic step with a slew rate far too low for the stretched phase 2 gave
   a slew rate and a time constant instead of an error, because the value at the
   end of the window was taken as final. step_response now fails when the output
   still moves by more than 1 mV over the last 100 ns.

The model's OTA offset moved codes the wrong way
   At 10-bit mid-scale, +20 mV of OTA offset gave 505 where the charge balance
   gives about 518. The model subtracted the offset together with the bottom-plate
   step, but the summing node sits V_os above vcm in phase 2 while the top plate of
   Cs was at vcm in phase 1, so the offset adds to the input. The sign is mended,
   and tests/test_model.py checks +20 and -20 mV against 518 and 506.

The 10-bit DNL was the histogram's own floor
   Eight conversions a code resolve 1/8 LSB, and an ideal converter read 0.126 LSB
   as well. The DNL now comes from transition levels, which the testbench finds by
   bisection of a DC input in a noiseless model run, each to 1/256 LSB.

Model parameters taken at mid-rail or typed
   The OTA gain came from mid-rail (75.7 dB at slow_hot), while the output swings to
   vcm - vdd/4 where the gain is 64.9 dB, the measured step gain was unused, and the
   comparator's offset and delay were typed as 0 and 40 ns. The model now takes the
   lower end-of-swing gain, the step gain, and the comparator's offset and delay
   from block simulations at the run's corner.


The DNL plot read a record that the model bench no longer writes
   Once the DNL came from transition levels, the model bench wrote
   transitions10.csv in place of the 10-bit ramp, and ``make plots`` stopped at the
   missing ramp10.csv. analysis/plots.py now reads the transition table and draws
   the DNL from it, and refuses a table with a gap, a short range or other columns.

Second-order stage
------------------

The adder's plate switches set its gain
   With equal plate switches (1/0.45 um NMOS, 2/0.4 um PMOS) on both plates, the
   adder bench at typical (a scratch run on the first cut) read 30.3 mV at x1 =
   +0.45 V and x2 = -0.188 V, where (x1 + 2 x2)/3 is 24.7 mV, a gain of 1.20. The
   plates leave out1 and out2 on phase2 while sum already floats, so the switches'
   channel charge, which follows the plate voltage, stays in the sum, and on the
   single-unit plate it weighs twice as much. The out1 plate switch is now half the
   out2 one, so the charge scales both inputs alike. The gain is 0.96 to 0.98 over
   the corners and the weight of x1 against x2 is 0.494 to 0.496 (0.5 in the loop
   equations), from the adder_decision bench in the CI of commit 57632a9.

A narrow mirror copy gave 38% too much current
   The first eighth copy of the reference (0.625/2 um against the 5/2 um diode)
   put 3.45 uA into ibias2 in place of 2.5 uA (a scratch run at typical), from the
   narrow-width shift of the threshold and the copy's drain sitting 1.4 V above
   the diode's. The copy is now
   2.5/8 um, the same W/L ratio with a width that tracks the diode and a long
   channel, and ibias2 is 2.61 uA at typical (integrator2_loop in the CI of commit
   57632a9).

A measure of a node difference stopped the step bench
   ``meas tran ... find v(out1,vcm)`` is refused by ngspice ("no such vector").
   The bench now takes out1 and vcm apart and subtracts them.

The decision net still overshot with a slow bit_b edge alone
   The down-shifter's vddd inverter is driven from the 3.3 V side, and its
   gate-drain capacitance pushed decision 0.34 V below ground and 0.25 V above vddd
   at bit changes. Lengthening the bit_b inverter to 10 um brought fast_cold to
   39 mV, but slow_cold still rose 114 mV above its 1.08 V supply. There the
   higher thresholds leave a wider stretch of the bit_b edge in which neither
   output device conducts, and decision floats while it is kicked. A 25 fF MIM
   capacitor on decision now holds it. In the clock generator's bench (signoff
   sim on the working tree of commit 872b449, schematic) the worst of typical,
   fast_cold and slow_cold was 35 mV, with the decision 4 to 6 ns later, and the
   row decision_overshoot read 29.6 mV at worst in the CI of commit 57632a9.

A comparison in a control-section let was read as a redirect
   ``let held = (start > high) & (end > high)`` stopped the clock generator's bench
   with "ambiguous output redirect", because ngspice reads > in a .control line as
   output redirection. The bench uses ``gt``.

Stage 2 made every first-order clock half as dear again
   With stage 2 parked in the first-order runs, the typical slice cost 1.55 times
   the CPU of the slice without it (whole ngspice processes, median of three pairs,
   the working tree of commit 9fa0785 against commit 45c6d42, doc/timing.rst),
   with the same timepoints and Newton iterations. Device evaluation is nearly all
   of a timepoint, and the modulator went from about 150 to 227 MOS. The runs were
   made cheaper where nothing is judged: KLU for the matrix, 3 clocks of reset_n
   in place of 8, the logic's bridges driving the modulator without standard
   cells, the mode shifter without drivers, NMOS-only switches where their charge
   cannot reach a summing node, the scale-end runs without the model, and a 1 us
   stretched phase 2 with 1 ns steps in the model's block benches.

The sensor's noise step on the clock edge cost more, not less
   Timepoints gather after each clock edge, so the sensor's noise step was moved
   from the middle of phase 2 onto the rising edge. The typical slice of commit
   89c2097, run by hand against the same deck with the old step, then took 1.6%
   more Newton iterations (44658 against 43935) and no less CPU, so the step stays in
   the middle of phase 2.

The stage-2 block bench kept the old clock generator's ports
   benches/stage2_phase2.sp was written against stand-ins before the clock
   generator gained stage2_enable, order and stage 2's reset, and ngspice stopped
   with "Too few parameters for subcircuit type clock_generator" once the real
   cells landed. The bench now drives stage2_enable high and takes stage 2's reset
   from the clock generator. With the adder's 2C plate on out2 as well, the
   plate's charge at the start of phase 2 overlapped the step, and the step gain
   read 1.073 (model_order2 at slow_hot, working tree of commit 89c2097) against
   0.993 on the stage2_step bench, so out2 keeps the cell's own load alone.

The 12-bit table named a commit that its runs did not use
   ``make order2_12bit`` asked git for the commit after its three runs had ended,
   by which time two more commits had been made, and the table read 70036a0-dirty
   for runs that started on 42a9d85. The target now writes the commit into its run
   folder before the runs start, and the table was written again from the same
   runs.
