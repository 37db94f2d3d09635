Vasil-count integrator settling and summing-node excursion in the running loop

.include circuits/modulator.sp

.param vdd=3.3 vdd_logic=1.2 vin_fraction=0.1
.param period=349.7n ramp=1u reset_clocks=4 cycles=16
.param start={ramp + 2*period}
.param release={start + reset_clocks*period}
.param stop_time={release + (cycles + 1)*period}

xmodulator vin vcm ibias clock integrator_reset 0 decision vdda vddd 0 modulator

*** test circuit ***

* supplies, ramped so that the latches start from a transient
v_vdda vdda 0 pwl(0 0 {ramp} {vdd})
v_vddd vddd 0 pwl(0 0 {ramp} {vdd_logic})
v_vddd_bench vddd_bench 0 pwl(0 0 {ramp} {vdd_logic})

* bias and vcm through 1 kOhm with 10 pF
i_bias vdda ibias pwl(0 0 {ramp} 10u)
v_vcm vcm_source 0 pwl(0 0 {ramp} {vdd/2})
r_vcm vcm_source vcm 1k
c_vcm vcm 0 10p

* sensor, 2 kOhm
v_sensor sensor 0 pwl(0 0 {ramp} {vin_fraction*vdd})
r_sensor sensor vin 2k

* clock and integrator reset through logic buffers
v_clock clock_source 0 pulse(0 {vdd_logic} {start} 1n 1n {period/2 - 1n} {period})
x_clock_buffer clock clock_source vddd_bench 0 sg13g2_buf_1
v_reset reset_source 0 pwl(0 0 {start - period/4} 0 {start - period/4 + 1n} {vdd_logic}
+ {release - period/4} {vdd_logic} {release - period/4 + 1n} 0)
x_reset_buffer integrator_reset reset_source vddd_bench 0 sg13g2_buf_1
x_decision_load decision_buffered decision vddd_bench 0 sg13g2_buf_1

.csparam release={release}
.csparam stop_time={stop_time}
.csparam cycles={cycles}
.csparam half={vdd/2}
.csparam supply={vdd}
.csparam half_period={period/2}

.control
save v(xmodulator.sum) v(xmodulator.out) v(vcm) v(xmodulator.phase2) v(vdda)
tran 1n $&stop_time

* excursion of the summing node after reset, against the rails
meas tran sum_peak max v(xmodulator.sum) from=$&release
meas tran sum_low min v(xmodulator.sum) from=$&release
let sum_peak_above_vdda_v = sum_peak - supply
let sum_low_v = sum_low
print sum_peak_above_vdda_v
print sum_low_v

* residue on the summing node at each end of phase 2, and how far out moves
* before the next phase 2
let worst_residue = 0
let worst_movement = 0
let edge = 1
while edge <= cycles
  meas tran phase2_end when v(xmodulator.phase2)=$&half fall=$&edge from=$&release
  let sample_time = phase2_end - 1n
  let settled_time = phase2_end + half_period - 10n
  meas tran sum_end find v(xmodulator.sum) at=$&sample_time
  meas tran vcm_end find v(vcm) at=$&sample_time
  let residue = sum_end - vcm_end
  meas tran out_end find v(xmodulator.out) at=$&sample_time
  meas tran out_settled find v(xmodulator.out) at=$&settled_time
  if abs(residue) > worst_residue
    let worst_residue = abs(residue)
  end
  if abs(out_settled - out_end) > worst_movement
    let worst_movement = abs(out_settled - out_end)
  end
  let edge = edge + 1
end
let settling_residue_mv = 1000*worst_residue
let output_movement_mv = 1000*worst_movement
print settling_residue_mv
print output_movement_mv
.endc

.end
