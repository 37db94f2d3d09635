Vasil-count stage 2 phase-2 steps and OTA gain for the model, at the quarter bias

* analysis/model.py writes stage2_stimulus.inc: the clock, integrator_reset and the x1
* held on stage 1's output. Each step's phase 2 is stretched so that it settles completely.
.param vdd=3.3 vdd_logic=1.2

* stage 2 and its input sampler, clocked as in the modulator
* The integrator's reset follows integrator_reset here, as stage2_reset does in
* the second-order modes.
xclock clock integrator_reset vddd bit decision phase1 phase1_b phase1_late phase1_late_b
+ phase2 phase2_b phase2_late phase2_late_b reset reset_b stage2_reset stage2_reset_b order order_b
+ strobe vdda vddd 0 clock_generator
xtransfer out1 bottom2 top2 vcm phase1_late phase1_late_b phase2_late phase2_late_b vdda 0 transfer_sampler
xintegrator top2 sum out out vcm ibias phase1 phase1_b phase2 phase2_b stage2_reset stage2_reset_b vdda 0
+ integrator

* The same OTA alone at the same bias, on its own supply and vcm, for its DC gain.
* The servo closes its loop at DC only, so out_gain sits at vcm plus the offset plus
* v_swing.
xota inp_gain inn_gain out_gain ibias_gain vdda_gain 0 ota
l_servo out_gain servo 1e9
v_swing servo inn_gain dc 0
c_servo inn_gain vcm_gain 1
v_vdda_gain vdda_gain 0 {vdd}
v_vcm_gain vcm_gain 0 {vdd/2}
i_bias_gain 0 ibias_gain 2.5u
v_signal_gain inp_gain vcm_gain dc 0 ac 1

*** test circuit ***

* supplies, ramped so that the latches start from a transient
v_vdda vdda 0 pwl(0 0 1u {vdd})
v_vddd vddd 0 pwl(0 0 1u {vdd_logic})
v_vddd_bench vddd_bench 0 pwl(0 0 1u {vdd_logic})
v_bit bit 0 0

* ideal quarter bias, and vcm through 1 kOhm with 10 pF
i_bias vdda ibias pwl(0 0 1u 2.5u)
v_vcm vcm_source 0 pwl(0 0 1u {vdd/2})
r_vcm vcm_source vcm 1k
c_vcm vcm 0 10p

* x1 on stage 1's output through 3 kOhm, clock and reset through logic buffers
.include stage2_stimulus.inc
r_out1 out1_source out1 3k
x_clock_buffer clock clock_source vddd_bench 0 sg13g2_buf_1
x_reset_buffer integrator_reset reset_source vddd_bench 0 sg13g2_buf_1

* stage 2's swing in the 10 to 90% range, with margin
.csparam swing={0.15*vdd}

.control
* gain at the ends of stage 2's swing
alter v_swing dc = $&swing
ac dec 20 1 10
meas ac stage2_gain_high_db find vdb(out_gain) at=1
print stage2_gain_high_db
let swing_low = -swing
alter v_swing dc = $&swing_low
ac dec 20 1 10
meas ac stage2_gain_low_db find vdb(out_gain) at=1
print stage2_gain_low_db
alter v_swing dc = 0

save v(out) v(vcm) v(sum) v(out1) v(phase2) v(phase2_late) v(reset)
tran 0.1n $&stop_time 0 1n
wrdata stage2.txt v(out) v(vcm) v(sum) v(out1) v(phase2) v(phase2_late) v(reset)
.endc

.end
