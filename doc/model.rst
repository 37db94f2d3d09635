Modulator model
===============

The real-number model (model/modulator.sv) stands in for the modulator wherever a
record is too long for the transistors: the 8-bit ramp behind the INL, the 10-bit
transition search behind the DNL and the 200 Hz sine behind the SNDR. It takes one
step a clock and drives the real logic of rtl/ in Icarus, so the code it gives has
passed through the same conversion control and decimator as on silicon. With its
default parameters it is an ideal loop, and the logic's own testbench runs around
it in that form.

Equations
---------

Voltages are taken from vcm. At the rising edge the comparator decides
b = (x > V_cmp). At the falling edge the sampler has held

.. math::

   v_s = v_{in} + n_{sensor} + n_{kTC}

and in phase 2 the DAC moves the bottom plate by Δ = b vdda - v_s. The OTA's
offset holds the summing node V_os above vcm in phase 2, while the top plate of Cs
sat at vcm in phase 1, so the offset adds to the input. Charge balance at the
summing node with an OTA of gain A gives the settled output

.. math::

   x_t = \frac{x\,(1 + 1/A) - g\,a\,(Δ - V_{os})}{1 + (1 + a)/A}, \qquad a = C_s/C_i

so finite gain is a leak of about a/A a clock and a gain error of the step, and g
is what is left of the measured step gain once that error is taken out. With an
ideal OTA a step is a (v_in - b vdda + V_os), and +20 mV of offset raises a 10-bit
mid-scale code at 3.3 V by 1024 x 20 mV / 3.3 V = 6.2 LSB, from 512 to 518.

Before the OTA responds, charge sharing moves the output to x + k Δ. The OTA then
has the phase-2 time T to cover the distance d = x_t - (x + k Δ). It slews at its
output current (SR, different up and down) until the distance left is SR τ, which
it follows linearly with the loop's time constant τ. The shortfall at the end of
phase 2 is

.. math::

   e = \begin{cases} d - \mathrm{SR}\,T\,\mathrm{sign}(d) & t_{slew} \ge T \\
       \mathrm{sign}(d)\,\min(|d|, \mathrm{SR}\,τ)\,e^{-(T - t_{slew})/τ} & \text{otherwise} \end{cases}
   \qquad t_{slew} = \max\!\left(0, \frac{|d| - \mathrm{SR}\,τ}{\mathrm{SR}}\right)

When the top plate opens, the charge still on Cs is lost, and after the OTA
settles in phase 1, Ci keeps the share a/(1 + a) of the shortfall:

.. math::

   x[n+1] = x_t - \frac{a}{1 + a}\,e

During reset x is the reset state, which decides the first bit, and the first step
after reset starts from the state that the opening reset gate leaves. The sensor's
30 nV/rtHz through 2 kOhm is 0.47 mV a sample on Cs, and kT/C of 0.5 pF is about
0.1 mV at 125 C. Both come from the model's own generator with a fixed seed.

tests/test_model.py runs the model in Icarus on single conversions whose answer
is known in closed form: the resolved code of the ideal loop at four inputs, the
offset at +20 and -20 mV (codes 518 and 506), the leak of a state of either sign
when every bit equals the input, and a single step down or up that slews with a
kick of either sign or settles linearly for two time constants, with the carry.

Parameters
----------

analysis/model.py runs four block simulations at signoff's corner through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the OTA and the integrator are their
extraction, and reads the capacitors from the circuit files. The adc8 command
does the same at its own corner. Every parameter is printed with the model's
figures and written beside the run as parameters.txt.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - A
     - benches/ota_ac.sp, the lower of the DC gains with the output at vcm + vdd/4
       and at vcm - vdd/4, the ends of the integrator's swing, where the gain is
       lowest. The mid-rail gain of the ota_dc_gain row is printed as
       ota_gain_mid_db, and the unity-gain frequency is printed only.
   * - C_s, a
     - the circuit files: the cap_cmim units between top and bottom in
       circuits/sampler.sp (2) and between sum and feedback in
       circuits/integrator.sp (8), each w l times the kit's nominal 1.5 fF/um2 plus
       its perimeter times 0.04 fF/um. C_s sets kT/C, and a sets the step, the carry
       and the resolved code.
   * - g
     - benches/integrator_phase2.sp, the settled step over a Δ, the mean of the
       two steps, divided by the model's own finite-gain factor
       1/(1 + (1 + a)/A)
   * - k, SR up and down, τ, V_os
     - the same bench, two full-scale steps (10% of supply with b = 1, 90% with
       b = 0) in a phase 2 stretched to 1 us, so that each settles completely
   * - T
     - the same bench, phase2_late rising to phase2 falling in an ordinary clock
   * - reset state, release state
     - the same bench, the output at the end of reset and at the end of the first
       phase 1 after it
   * - V_cmp
     - benches/comparator_offset.sp, nominal devices: the differential input at
       which the decision turns from 0 to 1, by bisection from +/-4 mV in 9
       halvings (16 uV), each decision a fresh run from the supply ramp, so that no
       decision carries over to the next
   * - decision delay
     - benches/comparator.sp, delay_ns, strobe to bit for 1 mV of either sign

The integrator_phase2 bench uses the real clock generator, sampler, DAC and
comparator around the integrator. Only the DAC's bit is held by the bench, so that
each step has the sign we want. The slew rate is read between 80% and 40% of the
distance from the kick to the settled value, and τ from the last crossings of 30
mV and 3 mV of error.

.. list-table:: Block parameters at slow_hot, extracted OTA and integrator, from the model bench of the CI of commit 57632a9
   :header-rows: 1

   * - Parameter
     - Value
   * - A (mid-rail 75.7 dB)
     - 64.9 dB
   * - unity-gain frequency
     - 11.7 MHz
   * - C_s, a
     - 0.500 pF, 0.25
   * - step gain against a (g before the finite-gain share is taken out)
     - 0.993
   * - k
     - 0.125
   * - SR down, up
     - 12.6, 12.7 V/us
   * - τ
     - 19.5 ns
   * - T
     - 165.3 ns
   * - reset state, release state
     - 0.10 mV, 0.45 mV
   * - V_os
     - 0.09 mV
   * - V_cmp
     - -0.04 mV
   * - decision delay
     - 1.7 ns

With these values the largest step (about 1.0 V from the kick at 3.0 V) slews for
about 60 ns and settles for about 105 ns, 5.4 τ, so the shortfall is about 1 mV
and Ci keeps a fifth of it. Stage 2's sampler and the adder, which load out1 in
the bench as in the modulator, slowed the slew from 13.7 V/us and stretched τ from
18.2 ns.

The comparator and comparator_offset decks add about 6 CPU seconds (2.4 and 3.7 s
at slow_hot, run by hand with that run's header and netlist) to every run that
takes block parameters, the model bench and each adc8 run. All four block
simulations together took 90 CPU seconds in the adc8 run at typical below, most of
it in the phase-2 steps, and 40 to 48 CPU seconds in the adc8 runs of the CI of
commit 57632a9, with phase 2 stretched to 1 us and 1 ns steps.

Records and figures
-------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Record
   * - inl_lsb
     - 8-bit, ramp from -1% to 101% of supply over 4177 conversions (16 a code),
       code-density histogram, endpoint fit
   * - dnl_lsb
     - 10-bit, every code transition found by bisection of a DC input in a
       noiseless run, each to 1/256 LSB (printed as dnl_resolution_lsb)
   * - sndr_db
     - 10-bit, -3 dBFS 200 Hz sine about mid-supply, 1024 conversions at 2782 S/s,
       4-term Blackman-Harris window

The ramp runs past both rails so that both end codes collect over-range. The
model has no input clamp, which the transistors would add. Because the reset
state lies above the comparator's threshold, the first decision is always 1 and
code 0 never occurs, so code 1 holds the bottom over-range.

A histogram of n conversions a code resolves 1/n LSB, and the 8 a code of a
10-bit ramp gave 0.126 LSB for an ideal converter as well. The DNL therefore comes
from transition levels. Every conversion starts from reset, so a noiseless model
gives the same code for the same input, and the testbench can bisect the input
for each code in turn. It starts 1 LSB above the last transition, steps up by half
an LSB until the code is reached, then halves the bracket down to 1/256 LSB and
prints its middle. A code that the bracket skips gets the same level (zero width).
This costs about 9 conversions a code, 9300 in all. analysis/measure.py turns the
levels into DNL and INL with the same endpoint conventions as the histogram.
tests/test_model.py checks the search against the ideal loop, whose transitions
are known in closed form, and against a transition planted 1/16 LSB high by the
testbench, and tests/test_measure.py checks the arithmetic on planted levels.

.. list-table:: Model figures at slow_hot, from ``signoff sim signoff/vasil_count.toml model --corner slow_hot`` on the working tree of 2026-12-25
   :header-rows: 1

   * - Figure
     - Value
   * - inl_lsb (8-bit)
     - 0.056 LSB (code 34)
   * - dnl_lsb (10-bit, to 1/256 LSB)
     - 0.025 LSB (code 341)
   * - sndr_db (10-bit)
     - 58.8 dB

With the planted fault tests/faults/ota_tail_current.patch applied to a copy of
the same tree, the same command gave inl_lsb 5.75 (code 68), dnl_lsb 0.165 and
sndr_db 35.2, because the quartered tail current slews at 3.5 V/us and phase 2 no
longer settles.

The model bench took 5 minutes at slow_hot on a shared machine, 3 of them in the
transition search.

Agreement with the transistors
------------------------------

The adc8 command runs the whole ADC on transistors, then the block simulations at
the same corner, then the model for one conversion at the same DC input with the
same seed. Codes alone can hardly tell a good model from an ideal one, because at
10, 50 and 90% of supply the residue sits far from a code transition. Both sides
therefore also give a resolved code

.. math::

   r = \mathrm{code} + \frac{x_{load}}{a\,\mathrm{vdda}}

in LSB, where x_load is the integrator output above vcm at the load edge, the
rising clock edge at which the logic loads the code (code_valid rises just after
it). Phase 2 of the last counted clock has just ended there, so x_load is x[M] of

.. math::

   \mathrm{count} = M\,\frac{v_{in}}{\mathrm{vdda}} - \frac{x[M] - x[0]}{a\,\mathrm{vdda}}

and r is M (v_in + V_os)/vdda + x[0]/(a vdda), nearly exactly. benches/adc.sp takes
the first rising crossing of clock_mod after code_valid less three quarters of a
period as the load edge, and reads v(xmodulator.out) - v(vcm) 1 ns before it.
integrator_reset is registered on that edge and the reset gate closes a few ns
later. The model prints its state at the same edge, which it changes only on
falling edges.

The command prints residue_lsb (transistors), model_residue_lsb and their
distance model_residue_difference_lsb, which the row model_residue_agreement
holds to 0.25 LSB at every corner and input. Sensor and kT/C noise come from
different generators on the two sides, and the transistor bench has no device
noise, but their mean over 256 samples moves r by under 0.01 LSB.

One clock off in x_load would move r by (v_in - b vdda)/vdda, half an LSB at mid
scale and 0.1 or 0.9 LSB at 10%. At typical the transistors gave 25.6199, 128.0173
and 230.4067 at 10, 50 and 90%, against M (v_in + V_os)/vdda + x[0]/(a vdda) of
25.6085, 128.0085 and 230.4085 with the bench's own V_os (0.10 mV) and release
state (0.5 mV). All three sit within 0.012 LSB, so the edge is the right one.

.. list-table:: adc8, ``signoff sim signoff/vasil_count.toml adc8 --corner CORNER --at vin_fraction=FRACTION`` on the working tree of 2026-12-25, extracted OTA and integrator
   :header-rows: 1

   * - Corner, input
     - code, model_code
     - residue_lsb
     - model_residue_lsb
     - model_residue_difference_lsb
   * - typical, 10%
     - 26, 26
     - 25.6199
     - 25.6165
     - 0.0034
   * - typical, 50%
     - 128, 128
     - 128.0173
     - 128.0109
     - 0.0064
   * - typical, 90%
     - 230, 230
     - 230.4067
     - 230.3999
     - 0.0068
   * - slow_hot, 50%
     - 128, 128
     - 128.0141
     - 128.0160
     - 0.0019
   * - fast_cold, 50%
     - 128, 128
     - 128.0258
     - 128.0139
     - 0.0120

These runs were made before stage 2 was added. In the CI of commit 57632a9, with
stage 2 parked in every run and its sampler and the adder loading out1, the
transistors gave 25.6228, 128.0170 and 230.4122 at typical and the model 0.006 to
0.012 LSB less, and the worst difference over the 12 runs was 0.0283 LSB
(fast_cold, 90%).

Note that the transistors themselves sit within 0.03 LSB of the ideal loop here
(an ideal model gives 128.0000 at 50%), so at 0.25 LSB the row catches errors in
the model's structure, such as a clock off, a wrong capacitor ratio or a lost
step, rather than in its small parameters.

Second-order mode
-----------------

In the second-order modes the logic raises stage2_enable for the whole conversion,
and the model adds stage 2 and the adder. Stage 2 is a second integrator cell
whose input capacitor Cx2 holds x1[n] from phase 1 and whose bottom plate falls to
vcm in phase 2. That is a bottom-plate step of -x1[n], so the charge balance of
stage 1 gives

.. math::

   x_{2t} = \frac{x_2\,(1 + 1/A_2) + g_2\,a_2\,(x_1 + V_{os2})}{1 + (1 + a_2)/A_2},
   \qquad a_2 = C_{x2}/C_{i2}

and stage 2 then takes its own kick, slew, linear settling and carry
a2/(1 + a2), with the equations above. It uses the x1 that Cx2 held, so stage 2
sees stage 1's output before stage 1 moves in the same phase 2. The comparator
decides on the adder node,

.. math::

   b = (w_1 x_1 + w_2 x_2 > V_{cmp}), \qquad
   w_1 = \frac{C_1}{C_1 + C_2 + C_p}, \quad w_2 = \frac{C_2}{C_1 + C_2 + C_p}

where C1 and C2 are the adder's units from out1 and out2 and Cp is the sum node's
own load, so V_cmp is the comparator's offset referred to the adder node. In the
first-order modes x2 is held at 0 and the comparator sees x1, as before. The mode
changes on the clock edge that ends the reset phase, which is also a strobe, so
that strobe still sees the previous conversion's mode.

The logic counts S, the sum over the M clocks of (M - 1 - k) b[k], and loads
round(S 2^N / (M (M - 1)/2)), saturated at full code. The resolved value of the
second order is

.. math::

   r_2 = \left(S + \frac{x_2[M]}{a_1 a_2\,\mathrm{vdda}}\right) \frac{2^N}{M (M - 1)/2}

with x2[M] taken at the load edge, as x1 is in the first order. For ideal stages
that start from zero, r2 is exactly 2^N (v_in + V_os1)/vdda + 2^(N+1) V_os2 /
(a1 (M - 1) vdda), whatever the bits were. For example 20 mV of V_os2 moves a
10-bit value at 3.0 V by 0.43 LSB, because stage 1's gain divides it.
residue_lsb checks that the code follows from S before it resolves anything, and
like the first order it resolves a saturated code from S.

tests/test_model.py holds the known answers: r2 of the ideal loop at four inputs
in both modes, V_os1 and V_os2 at +20 and -20 mV, and, with x1 held at -0.1 or
+0.1 V by an input of 0 or vdda, stage 2's kick of either sign, its linear carry,
its step gain, its ratio and the leak of its finite gain. The adder's weights and
V_cmp are checked at the first decision in both signs, and an adder that feeds x2
with the wrong sign is seen to run away.

Stage 2's parameters
~~~~~~~~~~~~~~~~~~~~

``python3 -m analysis.model --order 2`` adds one block simulation to the four of
the first order, benches/stage2_phase2.sp, at the same corner. It holds stage 2 as
in the modulator: the integrator cell (its extraction), the transfer sampler and
the real clock generator, with an ideal 2.5 uA into ibias. x1 is held at
vcm - vdd/4 and then vcm + vdd/4 through 3 kOhm, the ends of stage 1's range,
and each step's phase 2 is stretched to 1 us. The same deck holds one more copy of
the OTA at 2.5 uA on its own supply, with the DC servo of benches/ota_ac.sp.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - a2
     - the cap_cmim units between top2 and bottom2 in circuits/transfer_sampler.sp
       over those between sum and feedback in circuits/integrator.sp, each
       counted as for C_s
   * - w1, w2
     - circuits/adder.sp: the units between sum and plate1 (C1) and between sum
       and plate2 (C2), and the plain capacitors from sum to vss (Cp). The
       comparator's input capacitance is not counted. The attenuation
       (C1 + C2)/(C1 + C2 + Cp) is printed as adder_attenuation.
   * - A2
     - the OTA copy at 2.5 uA, the lower of the DC gains with its output at
       vcm + 0.15 vdd and at vcm - 0.15 vdd, stage 2's swing in the 10 to 90%
       range (0.42 V at 3.0 V) with some margin
   * - g2
     - the settled step over a2 x1, the mean of the two steps, with the model's
       own finite-gain share taken out as for g
   * - k2, SR2 up and down, τ2, V_os2
     - the two steps, read as stage 1's are, except that SR2 is the steepest travel
       after the kick over a 2 ns window
   * - reset state, release state of stage 2
     - the output at the end of reset and at the end of the first phase 1 after it
   * - T, V_cmp, decision delay
     - shared with stage 1

A step of stage 2 (about 0.18 V with its kick) is hardly longer than the span that
the OTA follows linearly, so the band between 80% and 40% of the distance would
read the exponential's mean speed as a slew rate and make the model slew a step
that does not. The steepest travel of a linear step is its distance over τ2, so the
model's linear span SR2 τ2 then covers the whole step.

.. list-table:: Stage 2's parameters, from ``signoff sim signoff/vasil_count.toml model_order2 --corner CORNER`` on commit 70036a0, extracted OTA and integrator
   :header-rows: 1

   * - Parameter
     - slow_hot
     - typical
   * - a2
     - 0.125
     - 0.125
   * - w1, w2 (attenuation)
     - 0.327, 0.654 (0.980)
     - 0.327, 0.654 (0.980)
   * - A2
     - 72.5 dB
     - 73.7 dB
   * - g2 before the finite-gain share is taken out
     - 0.988
     - 0.993
   * - k2
     - 0.106
     - 0.115
   * - SR2 down, up
     - 2.95, 3.40 V/us
     - 3.94, 5.10 V/us
   * - τ2
     - 35.4 ns
     - 23.2 ns
   * - V_os2
     - 0.17 mV
     - 0.18 mV
   * - reset state, release state
     - 0.16 mV, 0.51 mV
     - 0.19 mV, 0.56 mV

The stage 2 bench takes about 34 CPU seconds at either corner. Its out2 carries
the integrator cell's own load and not the adder's 2C plate, which joins out2 at
the start of each phase 2. With that plate in the bench its charge overlapped the
step and the step gain read 1.073, where benches/stage2_step.sp reads 0.993 with the
adder in place (Design notes). The model's stage 2 therefore settles against a
slightly lighter load than the circuit's.

Records and figures
~~~~~~~~~~~~~~~~~~~

The second-order rows run as their own bench, model_order2, so that a failure
there leaves the locked model rows alone. All records use the 12-bit mode except
the end codes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Record
   * - order2_inl_lsb
     - ramp from 10% to 90% of supply over 13824 conversions (4.2 a code),
       code-density histogram between the ramp's own end codes, endpoint fit
   * - order2_dnl_lsb
     - the same histogram
   * - order2_sndr_db
     - -3 dBFS 200 Hz sine about mid-supply with the sensor's noise and kT/C,
       1024 conversions at 5543 S/s
   * - order2_code10_at_0, _at_100, order2_code12_at_0, _at_100
     - one conversion at 0 and at 100% of supply in each second-order mode

The ramp stays inside the mode's range, so its lowest and highest codes are only
partly covered and serve as the end codes, and the endpoint line runs from the
top edge of the low one to the bottom edge of the high one. The ramp advances
1/4.2 LSB a conversion, so every code edge is placed to within 0.24 LSB
(printed as order2_histogram_resolution_lsb), and that error does not add up
along the ramp. This is enough against the row's 1 LSB, and a ramp of 8 a code
would not fit the bench's time. The DNL of the same histogram has a floor of
about twice that, 0.47 LSB, so it is printed only.

.. list-table:: Second-order figures, from ``signoff sim signoff/vasil_count.toml model_order2 --corner CORNER`` on commit 70036a0
   :header-rows: 1

   * - Figure
     - slow_hot
     - typical
   * - order2_inl_lsb (row model_order2_inl at slow_hot, at most 1 LSB)
     - 0.324 LSB (code 1033)
     - 0.211 LSB (code 2910)
   * - ramp end codes
     - 410, 3686
     - 410, 3686
   * - order2_sndr_db
     - 71.4 dB
     - 71.5 dB
   * - 10-bit codes at 0 and 100%
     - 16, 1023
     - 16, 1023
   * - 12-bit codes at 0 and 100%
     - 16, 4095
     - 16, 4095

At 0% the first decision after reset is 1, because the reset state lies above the
threshold, and it weighs M - 1, which is 16 LSB in both modes. At 100% every
decision is 1, S is its full M (M - 1)/2, and the code saturates at full code.

.. image:: inl12_order2.png

.. image:: spectrum12_order2.png

Both plots come from the slow_hot run, by ``python3 -m analysis.plots --model2
build/sim/model_order2_slow_hot/spec/model_order2/slow_hot``. The bench took
6.4 CPU-minutes at slow_hot on a shared machine (383 s for the whole command on
commit 89c2097, whose stage 2 bench still held the adder), most of it in the
12-bit ramp.

For the transistors against the model in the second order, the adc command takes
block_parameters(folder, vdd, vdd_logic, order=2), then dc_conversion(folder,
parameters, vdd, temperature, seed, bits, vin_fraction, order=2), which gives the
code, S and x2 at the load edge, and resolves both sides with residue_lsb(code, S,
x2, vdd, parameters["capacitor_ratio"], bits, order=2,
stage2_ratio=parameters["stage2_ratio"]).
