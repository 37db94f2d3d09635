Vasil-count integrator loop gain in each phase by double injection

.include circuits/sampler.sp
.include circuits/dac.sp
.include circuits/comparator.sp

.param vdd=3.3
.param vin_fraction=0.5
.param state=1

* device under test
xintegrator top sum out feedback vcm ibias phase1 phase1_b phase2 phase2_b reset reset_b vdda 0 integrator

* Voltage and current injection between the OTA output and Ci. A single
* voltage injection at this high-impedance node reads the margin high.
v_inject feedback out dc 0 ac 0
i_inject 0 feedback dc 0 ac 0

* The summing node floats in phases 1 and 2, so this holds its DC point. An
* inductor is used because junction leakage through 1 TOhm moved out by 0.4 V.
l_hold feedback sum 1e9

* next stages: sampler, DAC and comparator
xsampler vin bottom top phase1_late phase1_late_b vdda 0 sampler
xdac bottom bit bit_b phase2_late vdda 0 dac
xcomparator out vcm strobe comparator_bit comparator_bit_b vdda 0 comparator

*** test circuit ***

* supply and bias
v_vdda vdda 0 {vdd}
i_bias 0 ibias 10u

* vcm through 1 kOhm with 10 pF
v_vcm vcm_source 0 {vdd/2}
r_vcm vcm_source vcm 1k
c_vcm vcm 0 10p

* sensor, 2 kOhm
v_sensor sensor 0 {vin_fraction*vdd}
r_sensor sensor vin 2k

* switch controls held in one state, each through 200 Ohm
* state 1 is phase 1 (sampling), 2 is phase 2 (integrating), 3 is reset during phase 1
.param level_phase1={state==2 ? 0 : vdd}
.param level_phase2={state==2 ? vdd : 0}
.param level_reset={state==3 ? vdd : 0}
v_phase1 phase1_source 0 {level_phase1}
r_phase1 phase1_source phase1 200
r_phase1_late phase1_source phase1_late 200
v_phase1_b phase1_b_source 0 {vdd-level_phase1}
r_phase1_b phase1_b_source phase1_b 200
r_phase1_late_b phase1_b_source phase1_late_b 200
v_phase2 phase2_source 0 {level_phase2}
r_phase2 phase2_source phase2 200
r_phase2_late phase2_source phase2_late 200
v_phase2_b phase2_b_source 0 {vdd-level_phase2}
r_phase2_b phase2_b_source phase2_b 200
v_reset reset_source 0 {level_reset}
r_reset reset_source reset 200
v_reset_b reset_b_source 0 {vdd-level_reset}
r_reset_b reset_b_source reset_b 200

* DAC bit held at 1 (bottom plate to vdda in phase 2), comparator idle
v_bit bit_source 0 {vdd}
r_bit bit_source bit 200
v_bit_b bit_b_source 0 0
r_bit_b bit_b_source bit_b 200
v_strobe strobe_source 0 0
r_strobe strobe_source strobe 200

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

set names = ( phase1 phase2 reset )
foreach index 1 2 3
  alterparam state = $index
  reset

  op
  let output_offset_mv = 1000*(v(out)-v(vcm))
  echo "output_offset_{$names[$index]}_mv = $&output_offset_mv"
  destroy all

  alter @v_inject[acmag] = 1
  alter @i_inject[acmag] = 0
  ac dec 40 10 3g
  let real_out = real(v(out))
  let imag_out = imag(v(out))
  let real_feedback = real(v(feedback))
  let imag_feedback = imag(v(feedback))
  wrdata loop_{$names[$index]}_voltage.txt real_out imag_out real_feedback imag_feedback
  destroy all

  alter @v_inject[acmag] = 0
  alter @i_inject[acmag] = 1
  ac dec 40 10 3g
  let real_current = real(i(v_inject))
  let imag_current = imag(i(v_inject))
  wrdata loop_{$names[$index]}_current.txt real_current imag_current
  destroy all
end
.endc

.end
