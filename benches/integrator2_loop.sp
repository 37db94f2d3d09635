Vasil-count stage 2 loop gain in each phase by double injection

.include circuits/comparator.sp

.param vdd=3.3
.param x1=0.3
.param state=1
.param order_level={vdd}

* device under test, at the mirrored bias
xintegrator2 top2 sum2 out2 feedback vcm ibias2 phase1 phase1_b phase2 phase2_b stage2_reset stage2_reset_b
+ vdda_stage2 0 integrator
xbias ibias ibias2_mirror out2 vcm order order_b vdda_mirror 0 bias_mirror
v_ibias2 ibias2_mirror ibias2 0

* Voltage and current injection between the OTA output and Ci2, as for stage 1
v_inject feedback out2 dc 0 ac 0
i_inject 0 feedback dc 0 ac 0

* The summing node floats in phases 1 and 2, so this holds its DC point.
l_hold feedback sum2 1e9

* loads: transfer sampler, adder and comparator
xtransfer out1 bottom2 top2 vcm phase1_late phase1_late_b phase2_late phase2_late_b vdda 0 transfer_sampler
xadder out1 out2 adder_sum vcm phase1_late phase1_late_b phase2 phase2_b vdda 0 adder
xcomparator adder_sum vcm strobe comparator_bit comparator_bit_b vdda 0 comparator

*** test circuit ***

* supplies, stage 2 and its mirror apart
v_vdda vdda 0 {vdd}
v_vdda_stage2 vdda_stage2 0 {vdd}
v_vdda_mirror vdda_mirror 0 {vdd}

* stage 1's reference diode, as in the OTA, with the bench's 10 uA
i_bias 0 ibias 10u
xn_reference ibias ibias 0 0 sg13_hv_nmos w=5u l=2u ng=1

* vcm through 1 kOhm with 10 pF
v_vcm vcm_source 0 {vdd/2}
r_vcm vcm_source vcm 1k
c_vcm vcm 0 10p

* x1 through 3 kOhm like stage 1's output
v_out1 out1_source vcm_source {x1}
r_out1 out1_source out1 3k

* mode, second order unless order_level is 0
v_order order_source 0 {order_level}
r_order order_source order 200
v_order_b order_b_source 0 {vdd-order_level}
r_order_b order_b_source order_b 200

* switch controls held in one state, each through 200 Ohm
* state 1 is phase 1, 2 is phase 2, 3 is reset during phase 1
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
r_phase2_late_b phase2_b_source phase2_late_b 200
v_reset reset_source 0 {level_reset}
r_reset reset_source stage2_reset 200
v_reset_b reset_b_source 0 {vdd-level_reset}
r_reset_b reset_b_source stage2_reset_b 200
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
  let output_offset_mv = 1000*(v(out2)-v(vcm))
  let ota2_supply_ua = -1e6*i(v_vdda_stage2)
  let mirror_supply_ua = -1e6*i(v_vdda_mirror)
  echo "output_offset_{$names[$index]}_mv = $&output_offset_mv"
  echo "ota2_supply_{$names[$index]}_ua = $&ota2_supply_ua"
  echo "mirror_supply_{$names[$index]}_ua = $&mirror_supply_ua"
  let ibias2_ua = 1e6*i(v_ibias2)
  echo "ibias2_{$names[$index]}_ua = $&ibias2_ua"
  destroy all

  alter @v_inject[acmag] = 1
  alter @i_inject[acmag] = 0
  ac dec 40 10 3g
  let real_out = real(v(out2))
  let imag_out = imag(v(out2))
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
  alter @i_inject[acmag] = 0
end

* first-order modes: mirror off, stage 2 in reset with out2 parked
alterparam state = 3
alterparam order_level = 0
reset
op
let ota2_supply_off_na = -1e9*i(v_vdda_stage2)
let mirror_supply_off_na = -1e9*i(v_vdda_mirror)
let parked_offset_mv = 1000*(v(out2)-v(vcm))
echo "ota2_supply_off_na = $&ota2_supply_off_na"
echo "mirror_supply_off_na = $&mirror_supply_off_na"
echo "parked_offset_mv = $&parked_offset_mv"
.endc

.end
