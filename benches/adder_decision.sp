Vasil-count comparator behind the adder at states of the second-order loop

.param vdd=3.3
.param period=349.7n
.param first_strobe_clock=500n
.param x1=0.45
.param x2=-0.188

* devices under test
xadder out1 out2 adder_sum vcm phase1_late phase1_late_b phase2 phase2_b vdda 0 adder
xcomparator adder_sum vcm strobe bit bit_b vdda 0 comparator

*** test circuit ***

* supply, ramped so that the latches start from a transient
v_vdda vdda 0 pwl(0 0 100n {vdd})

* vcm through 1 kOhm with 10 pF
v_vcm vcm_source 0 pwl(0 0 100n {vdd/2})
r_vcm vcm_source vcm 1k
c_vcm vcm 0 10p

* out1 and out2 through 3 kOhm with 300 fF, like the OTA outputs
* The state alternates between (x1, x2) and its mirror image, then x1 and x2 are
* applied alone to weigh the two inputs. Each change comes 20 ns into phase 2,
* while the plates follow the outputs.
.param half={period/2}
.param change1={first_strobe_clock+half+20n}
.param change2={first_strobe_clock+period+half+20n}
.param change3={first_strobe_clock+2*period+half+20n}
.param change4={first_strobe_clock+3*period+half+20n}
.param change5={first_strobe_clock+4*period+half+20n}
.param alone=0.3
v_out1 out1_source vcm_source pwl(0 {x1} {change1} {x1} {change1+1n} {-x1}
+ {change2} {-x1} {change2+1n} {x1} {change3} {x1} {change3+1n} {-x1}
+ {change4} {-x1} {change4+1n} {alone} {change5} {alone} {change5+1n} 0)
r_out1 out1_source out1 3k
c_out1 out1 0 300f
v_out2 out2_source vcm_source pwl(0 {x2} {change1} {x2} {change1+1n} {-x2}
+ {change2} {-x2} {change2+1n} {x2} {change3} {x2} {change3+1n} {-x2}
+ {change4} {-x2} {change4+1n} 0 {change5} 0 {change5+1n} {alone})
r_out2 out2_source out2 3k
c_out2 out2 0 300f

* Phases after each rising clock edge, as in the clock generator: phase2 falls at
* 0.86 ns, strobe rises at 4.25 ns, phase1_late falls at half a period plus 2.91 ns,
* phase2 rises at half a period plus 5.23 ns and strobe falls at half a period plus 8.5 ns.
* phase1_late rises 2 ns after strobe, below the shortest 2.15 ns that the clock
* generator gives over its corners and crossings, so the sum is cleared as early as it can be.
.param reset_delay=2n
.param phase1_late_start={first_strobe_clock-period+4.25n+reset_delay}
.param phase1_late_width={half+2.91n-4.25n-reset_delay-0.5n}
.param phase2_start={first_strobe_clock-half+5.23n}
.param phase2_width={half+0.86n-5.23n-0.5n}
.param strobe_start={first_strobe_clock+4.25n}
.param strobe_width={half+8.5n-4.25n-0.5n}
v_phase1_late phase1_late 0 pulse(0 {vdd} {phase1_late_start} 0.5n 0.5n {phase1_late_width} {period})
v_phase1_late_b phase1_late_b 0 pulse({vdd} 0 {phase1_late_start} 0.5n 0.5n {phase1_late_width} {period})
v_phase2 phase2 0 pulse(0 {vdd} {phase2_start} 0.5n 0.5n {phase2_width} {period})
v_phase2_b phase2_b 0 pulse({vdd} 0 {phase2_start} 0.5n 0.5n {phase2_width} {period})
v_strobe strobe_source 0 pulse(0 {vdd} {strobe_start} 0.5n 0.5n {strobe_width} {period})
r_strobe strobe_source strobe 200
c_strobe_wire strobe 0 30f

* load of the down-shifter's hv inverter
xp_shifter_load shifter bit vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1
xn_shifter_load shifter bit 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1

.save v(bit) v(adder_sum) v(vcm) v(strobe) v(out1) v(out2)
.csparam half={vdd/2}
.csparam first_strobe_clock={first_strobe_clock}
.csparam period={period}
.csparam x1={x1}
.csparam x2={x2}
.csparam alone={alone}
* A 1 ns step limit avoids a stall at a late clock edge, as in the comparator bench.
.tran 0.1n {first_strobe_clock+6*period} 0 1n

.control
run

* bit just before the logic takes decision on the falling clock edge
compose expected values 1 0 1 0 1 1
let errors = 0
let k = 0
while k lt 6
  let sample_time = first_strobe_clock + k*period + period/2 - 5n
  meas tran bit_now find v(bit) at=$&sample_time
  let decided = bit_now gt half
  if decided ne expected[k]
    let errors = errors + 1
  end
  let k = k + 1
end

* adder gain and offset from the first two strobes, one state and its mirror image
let strobe_first = first_strobe_clock + 4.25n
let strobe_second = strobe_first + period
meas tran sum_first find v(adder_sum) at=$&strobe_first
meas tran sum_second find v(adder_sum) at=$&strobe_second
meas tran vcm_first find v(vcm) at=$&strobe_first
let adder_sum_mv = 1000*(sum_first - vcm_first)
let adder_gain = (sum_first - sum_second)/(2*(x1 + 2*x2)/3)
let adder_offset_mv = 1000*((sum_first + sum_second)/2 - vcm_first)

* weight of x1 against x2 from the last two strobes (a half in the loop equations)
let strobe_fifth = strobe_first + 4*period
let strobe_sixth = strobe_first + 5*period
meas tran sum_fifth find v(adder_sum) at=$&strobe_fifth
meas tran sum_sixth find v(adder_sum) at=$&strobe_sixth
let offset = (sum_first + sum_second)/2
let x1_weight = (sum_fifth - offset)/(sum_sixth - offset)

* strobe to bit on the second and third decisions, the worse
let window_second = strobe_second - 1n
let window_third = strobe_second + period - 1n
meas tran fall_delay trig v(strobe) val=$&half rise=1 td=$&window_second targ v(bit) val=$&half fall=1 td=$&window_second
meas tran rise_delay trig v(strobe) val=$&half rise=1 td=$&window_third targ v(bit) val=$&half rise=1 td=$&window_third
let delay_ns = 1e9*fall_delay
if rise_delay gt fall_delay
  let delay_ns = 1e9*rise_delay
end
let decision_errors = errors
print decision_errors adder_sum_mv adder_gain adder_offset_mv x1_weight delay_ns
.endc
.end
