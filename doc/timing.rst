Simulation time
===============

The whole-ADC deck holds about 200 PSP103 devices, the logic in d_cosim and the
bench's standard cells. `make slice` runs it for 36.25 clocks at the typical corner
(supply ramp, reset, synchroniser and 20 counting clocks) and prints the CPU time.

.. list-table:: make slice, typical corner, schematic
   :header-rows: 1

   * - Clocks
     - CPU time (s)
     - CPU seconds a clock
   * - 36.25
     - 41.7
     - 1.15

The figure includes about 6 s of loading the kit's models, so a long run costs
slightly less a clock. It was measured on a quiet machine after the deck's options
were settled (xtrtol=7, reltol=1e-3, 4 ns maximum step).

.. list-table:: Runs that follow from it
   :header-rows: 1

   * - Run
     - Clocks
     - Measured wall time
   * - adc8, one input
     - 278
     - 6 to 7 min with 12 runs sharing 8 cores
   * - adc10, one input
     - 1046
     - 23 min with 12 runs sharing 8 cores

The [[bench]] entries allow 15 and 50 minutes, about twice these. The 10-bit rows
run first in signoff, so they set the length of CI. The whole `.ci/run` on a clean
clone of commit ed9263c took 1408 s on 8 cores, nearly all of it in signoff's spec
check.

On the extracted cells
----------------------

Once the OTA and the integrator are drawn, every whole-ADC run simulates their
extraction. The same 20-clock slice was run twice on a loaded machine (about eight
jobs on 8 cores), once on the extraction and once with ``--schematic``, with
``rusage all`` added to a copy of each deck. Both ran with ``signoff sim`` on the
circuits and layouts of commit 91b52c0, before its retry change in analysis/adc.py.

.. list-table:: 36.25-clock slice at typical, same machine load
   :header-rows: 1

   * - Netlist
     - Accepted timepoints
     - Rejected timepoints
     - CPU seconds a clock
   * - Schematic, no wire loads
     - 10,309
     - 2,938
     - 1.81
   * - OTA and integrator extracted
     - 19,608
     - 2,802
     - 3.31

The extraction nearly doubles the accepted timepoints, and each point costs about
the same. The time-outs are 40 minutes for an adc8 run and 100 minutes for an
adc10 run. The whole ``.ci/run`` on a clean clone of commit 91b52c0 took 3324 s on
8 cores, against the aim of 30 minutes. The three adc10 runs set it, at about 50
minutes each, and the drawn cells' configurations finished beside the main one in
its first 6 minutes.

The model and the flow
----------------------

The third stage adds these runs to signoff's spec and fault checks. Each figure is
the wall time of one run under signoff sim on the sources of commit 6374910, with
five to seven jobs sharing the machine.

.. list-table::
   :header-rows: 1

   * - Run
     - Count in CI
     - Wall time of one
   * - adc8, with the block simulations and the model after the transistors
     - 14 (12 at the corners, 2 at the scale ends)
     - about 15 min, of which about 2 min are the block simulations
   * - model (blocks 2 min, 8-bit ramp 1 min, 10-bit ramp 7 min, sine 1 min)
     - 2 (the row and the fault that aims at model_inl)
     - about 11 min
   * - flow, on two cores
     - 1
     - about 2.5 min

The three adc10 runs stay the longest at about 50 minutes each, and the 14 adc8
runs add about 210 CPU minutes on the four or five job slots beside them, so CI
now takes about an hour on 8 cores. The 30-minute aim cannot be met while the
10-bit row runs one whole conversion on the extracted core at about 3.3 CPU
seconds a clock.

The whole ``.ci/run`` on a clean clone of commit be8122f took 4326 s on 8 cores.
signoff's spec check of the main configuration took 3666 s and its fault check
643 s after it, and the two drawn cells' configurations finished beside it.

.. list-table:: Wall time of each long run in that CI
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

Step and tolerance
------------------

ngspice cuts trtol to 1 when XSPICE devices are present. That made the deck about
three times slower, so xtrtol puts it back to 7. reltol is 1e-3 in this deck, against
1e-4 in the other benches. To check that the looser tolerance does not move a code,
two 8-bit runs were repeated by hand at reltol=1e-4 with the same cells and inputs.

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

With a 4 ns maximum step a few runs still stop with "timestep too small".
analysis/adc.py then reruns such a run with a 3 ns maximum step, which costs about
as much as the first run, and then with 1 ns. It keeps every log and prints
timestep_retries, so a retried run can be found in the results.
