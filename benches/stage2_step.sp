Vasil-count stage 2 step over the x1 held on the transfer sampler

.param vdd=3.3
.param period=349.7n
.param x1=0.3

* devices under test, the second integrator at its mirrored bias with the adder as its load
xtransfer out1 bottom2 top2 vcm phase1_late phase1_late_b phase2_late phase2_late_b vdda 0 transfer_sampler
xintegrator2 top2 sum2 out2 out2 vcm ibias2 phase1 phase1_b phase2 phase2_b stage2_reset stage2_reset_b
+ vdda_stage2 0 integrator
xbias ibias ibias2 out2 vcm order order_b vdda_stage2 0 bias_mirror
xadder out1 out2 adder_sum vcm phase1_late phase1_late_b phase2 phase2_b vdda 0 adder

*** test circuit ***

* supplies, stage 2's own apart
v_vdda vdda 0 {vdd}
v_vdda_stage2 vdda_stage2 0 {vdd}

* stage 1's reference diode, as in the OTA, with the bench's 10 uA
i_bias 0 ibias 10u
xn_reference ibias ibias 0 0 sg13_hv_nmos w=5u l=2u ng=1

* vcm through 1 kOhm with 10 pF
v_vcm vcm_source 0 {vdd/2}
r_vcm vcm_source vcm 1k
c_vcm vcm 0 10p

* x1 through 3 kOhm like stage 1's output, held through each measured clock
* It turns from +x1 to -x1 early in phase 1 of clock 2, long before the sample ends.
v_out1 out1_source vcm_source pwl(0 {x1} {2*period+20n} {x1} {2*period+21n} {-x1})
r_out1 out1_source out1 3k

* second-order mode
v_order order 0 {vdd}
v_order_b order_b 0 0

* Phases with the clock generator's typical edges after each clock edge: early
* phase off at 0.86 ns, late phase off at 2.91 ns, next phase on at 5.23 ns,
* its late phase on at 7.18 ns. Phase 1 runs from the rising clock edge.
.param half={period/2}
.param early_width={half-5.23n+0.86n-0.5n}
.param late_width={half-7.18n+2.91n-0.5n}
v_phase1 phase1 0 pulse(0 {vdd} 5.23n 0.5n 0.5n {early_width} {period})
v_phase1_b phase1_b 0 pulse({vdd} 0 5.23n 0.5n 0.5n {early_width} {period})
v_phase1_late phase1_late 0 pulse(0 {vdd} 7.18n 0.5n 0.5n {late_width} {period})
v_phase1_late_b phase1_late_b 0 pulse({vdd} 0 7.18n 0.5n 0.5n {late_width} {period})
v_phase2 phase2 0 pulse(0 {vdd} {half+5.23n} 0.5n 0.5n {early_width} {period})
v_phase2_b phase2_b 0 pulse({vdd} 0 {half+5.23n} 0.5n 0.5n {early_width} {period})
v_phase2_late phase2_late 0 pulse(0 {vdd} {half+7.18n} 0.5n 0.5n {late_width} {period})
v_phase2_late_b phase2_late_b 0 pulse({vdd} 0 {half+7.18n} 0.5n 0.5n {late_width} {period})

* reset through clock 0, released in phase 1 of clock 1
v_reset stage2_reset 0 pwl(0 {vdd} {period+100n} {vdd} {period+101n} 0)
v_reset_b stage2_reset_b 0 pwl(0 0 {period+100n} 0 {period+101n} {vdd})

.save v(out1) v(out2) v(vcm)
.csparam period={period}
.tran 0.1n {3*period+0.5*period} 0 2n

.control
run

* out2 held at the end of phase 1, after release and after each step
let hold_0 = 1*period + 0.5*period - 1n
let hold_1 = 2*period + 0.5*period - 1n
let hold_2 = 3*period + 0.5*period - 1n
meas tran out2_0 find v(out2) at=$&hold_0
meas tran out2_1 find v(out2) at=$&hold_1
meas tran out2_2 find v(out2) at=$&hold_2
meas tran out1_0 find v(out1) at=$&hold_0
meas tran out1_1 find v(out1) at=$&hold_1
meas tran vcm_0 find v(vcm) at=$&hold_0
meas tran vcm_1 find v(vcm) at=$&hold_1
let x1_positive = out1_0 - vcm_0
let x1_negative = out1_1 - vcm_1

let step_ratio_positive = (out2_1 - out2_0)/x1_positive
let step_ratio_negative = (out2_2 - out2_1)/x1_negative
let step_ratio = step_ratio_positive
if abs(step_ratio_negative - 0.125) gt abs(step_ratio_positive - 0.125)
  let step_ratio = step_ratio_negative
end
let release_offset_mv = 1000*(out2_0 - vcm_0)
print step_ratio_positive step_ratio_negative step_ratio release_offset_mv
.endc
.end
