Modulator model
===============

The real-number model (model/modulator.sv) stands in for the modulator wherever a
record is too long for the transistors: the 8-bit ramp behind the INL, the 10-bit
ramp behind the DNL and the 200 Hz sine behind the SNDR. It takes one step a clock
and drives the real logic of rtl/ in Icarus, so the code it gives has passed
through the same conversion control and decimator as on silicon. With its default
parameters it is an ideal loop, and the logic's own testbench runs around it in
that form.

Equations
---------

Voltages are taken from vcm. At the rising edge the comparator decides
b = (x > V_cmp). At the falling edge the sampler has held

.. math::

   v_s = v_{in} + n_{sensor} + n_{kTC}

and in phase 2 the DAC moves the bottom plate by Δ = b vdda - v_s. Charge
balance at the summing node with an OTA of gain A and input offset V_os gives the
settled output

.. math::

   x_t = \frac{x\,(1 + 1/A) - a\,(Δ + V_{os})}{1 + (1 + a)/A}, \qquad a = C_s/C_i = 1/4

so finite gain is a leak of about a/A a clock and a gain error of the step. Before
the OTA responds, charge sharing moves the output to x + k Δ. The OTA then has the
phase-2 time T to cover the distance d = x_t - (x + k Δ). It slews at its output
current (SR, different up and down) until the distance left is SR τ, which it
follows linearly with the loop's time constant τ. The shortfall at the end of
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

Parameters
----------

analysis/model.py runs two block simulations at signoff's corner through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the OTA and the integrator are their
extraction, before each model run. The adc8 command runs the same two
simulations at its own corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - From
   * - A, and the unity-gain frequency (printed only)
     - benches/ota_ac.sp
   * - k, SR up and down, τ, V_os
     - benches/integrator_phase2.sp, two full-scale steps (10% of supply with b = 1,
       90% with b = 0) in a phase 2 stretched to 2 us, so that each settles
       completely
   * - T
     - the same bench, phase2_late rising to phase2 falling in an ordinary clock
   * - reset state, release state
     - the same bench, the output at the end of reset and at the end of the first
       phase 1 after it
   * - V_cmp
     - 0, the nominal comparator. Its bench makes no wrong decision at +/-1 mV.

The integrator_phase2 bench uses the real clock generator, sampler, DAC and
comparator around the integrator. Only the DAC's bit is held by the bench, so that
each step has the sign we want. The slew rate is read between 80% and 40% of the
distance from the kick to the settled value, and τ from the last crossings of 30
mV and 3 mV of error. analysis/model.py writes the parameters beside the run as
parameters.txt.

.. list-table:: Block parameters at slow_hot, extracted OTA and integrator, from the model bench of the CI run of commit be8122f
   :header-rows: 1

   * - Parameter
     - Value
   * - A
     - 75.7 dB
   * - unity-gain frequency
     - 11.7 MHz
   * - k
     - 0.135
   * - SR down, up
     - 13.7, 13.9 V/us
   * - τ
     - 18.2 ns
   * - T
     - 165.5 ns
   * - reset state, release state
     - 0.16 mV, 0.55 mV
   * - V_os
     - 0.09 mV
   * - step gain against a
     - 0.993

With these values the largest step (about 1.0 V from the kick at 3.0 V) slews for
about 58 ns and settles for about 107 ns, nearly 6 τ, so the shortfall is under
1 mV and Ci keeps a fifth of it.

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
     - 10-bit, the same ramp over 8355 conversions (8 a code)
   * - sndr_db
     - 10-bit, -3 dBFS 200 Hz sine about mid-supply, 1024 conversions at 2782 S/s,
       4-term Blackman-Harris window

The ramp runs past both rails so that both end codes collect over-range. The
model has no input clamp, which the transistors would add. Because the reset
state lies above the comparator's threshold, the first decision is always 1 and
code 0 never occurs, so code 1 holds the bottom over-range in the histogram.
analysis/measure.py computes INL, DNL and SNDR, and tests/test_measure.py checks
it on ideal quantisers, planted missing and wide codes, bows of both signs and
ideal sines.

The model run takes about 11 minutes, most of it in the 10-bit ramp (8.6 million
clocks in Icarus).

Agreement with the transistors
------------------------------

The adc8 command runs the whole ADC on transistors, then the block simulations at
the same corner, then the model for one conversion at the same DC input with the
same seed, and prints model_code and model_difference_lsb. The transistor bench
carries the sensor noise but no device noise, and the model adds kT/C, so the two
can differ by a code where the input sits near a transition.
