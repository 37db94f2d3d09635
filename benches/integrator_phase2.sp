Vasil-count integrator phase-2 steps for the model, with the real clock generator

* analysis/model.py writes stimulus.inc: the clock, integrator_reset, the sensor and
* the DAC's bit. Each step's phase 2 is stretched so that it settles completely.
.param vdd=3.3 vdd_logic=1.2

* device under test and its neighbours as in the modulator
xclock clock integrator_reset 0 comparator_bit decision phase1 phase1_b phase1_late phase1_late_b
+ phase2 phase2_b phase2_late phase2_late_b reset reset_b stage2_reset stage2_reset_b order order_b
+ strobe vdda vddd 0 clock_generator
xsampler vin bottom top phase1_late phase1_late_b vdda 0 sampler
xdac bottom bit bit_b phase2_late vdda 0 dac
xintegrator top sum out out vcm ibias phase1 phase1_b phase2 phase2_b reset reset_b vdda 0 integrator

* stage 2's sampler and the adder load out as in the first-order modes, out2 parked at vcm
xtransfer out bottom2 top2 vcm phase1_late phase1_late_b phase2_late phase2_late_b vdda 0 transfer_sampler
xtop2_vcm_n top2 phase1 vcm 0 sg13_hv_nmos w=1u l=0.45u ng=1
xtop2_vcm_p top2 phase1_b vcm vdda sg13_hv_pmos w=1.2u l=0.4u ng=1
xadder out vcm adder_sum vcm phase1_late phase1_late_b phase2 phase2_b vdda 0 adder
xcomparator adder_sum vcm strobe comparator_bit comparator_bit_b vdda 0 comparator

*** test circuit ***

* supplies, ramped so that the latches start from a transient
v_vdda vdda 0 pwl(0 0 1u {vdd})
v_vddd vddd 0 pwl(0 0 1u {vdd_logic})
v_vddd_bench vddd_bench 0 pwl(0 0 1u {vdd_logic})

* bias and vcm through 1 kOhm with 10 pF
i_bias vdda ibias pwl(0 0 1u 10u)
v_vcm vcm_source 0 pwl(0 0 1u {vdd/2})
r_vcm vcm_source vcm 1k
c_vcm vcm 0 10p

* sensor through 2 kOhm, clock and reset through logic buffers
.include stimulus.inc
r_sensor sensor vin 2k
x_clock_buffer clock clock_source vddd_bench 0 sg13g2_buf_1
x_reset_buffer integrator_reset reset_source vddd_bench 0 sg13g2_buf_1
x_decision_load decision_buffered decision vddd_bench 0 sg13g2_buf_1

* The DAC's bit is held by the bench, through 200 Ohm, so that each step has the sign
* we want whatever the comparator decides.
r_bit bit_source bit 200
r_bit_b bit_b_source bit_b 200

.control
save v(out) v(vcm) v(sum) v(phase2) v(phase2_late) v(reset)
tran 0.1n $&stop_time 0 1n
wrdata phase2.txt v(out) v(vcm) v(sum) v(phase2) v(phase2_late) v(reset)
.endc

.end
