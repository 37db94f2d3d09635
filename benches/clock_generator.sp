clock_generator: phase timing, level shifters and supply current

.include circuits/clock_generator.sp

.param vdd=3.3 vdd_logic=1.2
.param period=349.7n start=1.5u

xdut clock integrator_reset stage2_enable bit decision phase1 phase1_b phase1_late phase1_late_b
+ phase2 phase2_b phase2_late phase2_late_b reset reset_b stage2_reset stage2_reset_b order order_b
+ strobe vdda vddd 0 clock_generator

* ----------------------------------------------------------------------------
* test circuit

* supplies, the block's own apart from the bench's
vdda_dut vdda 0 pwl(0 0 1u {vdd})
vddd_dut vddd 0 pwl(0 0 1u {vdd_logic})
vdda_bench vdda_source 0 pwl(0 0 1u {vdd})
vddd_bench vddd_source 0 pwl(0 0 1u {vdd_logic})

* vcm
evcm vcm_ideal 0 vdda_source 0 0.5
rvcm vcm_ideal vcm 1k
cvcm vcm 0 10p

* clock and integrator reset through logic buffers
vclock clock_in 0 pulse(0 {vdd_logic} {start} 1n 1n {period/2-1n} {period})
xclock_buffer clock clock_in vddd_source 0 sg13g2_buf_1
vreset reset_in 0 pulse(0 {vdd_logic} {start+period+2n} 1n 1n {3*period} 1)
xreset_buffer integrator_reset reset_in vddd_source 0 sg13g2_buf_1

* mode, second-order over the reset pulse and first-order from clock 8
vmode mode_in 0 pwl(0 0 {start+0.25*period} 0 {start+0.25*period+1n} {vdd_logic}
+ {start+8.25*period} {vdd_logic} {start+8.25*period+1n} 0)
xmode_buffer stage2_enable mode_in vddd_source 0 sg13g2_buf_1

* bit from the comparator's latch, changing after each strobe
vbit bit_in 0 pulse({vdd} 0 {start+4*period+30n} 1n 1n {period-1n} {2*period})
xbit_p bit bit_in vdda_source vdda_source sg13_hv_pmos w=1u l=0.4u ng=1
xbit_n bit bit_in 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1

* decision load
xdecision_load decision_buffered decision vddd_source 0 sg13g2_buf_1

* integrator top-plate switches
xtop_vcm_n top phase1 vcm 0 sg13_hv_nmos w=3u l=0.45u ng=1
xtop_vcm_p top phase1_b vcm vdda_source sg13_hv_pmos w=3u l=0.4u ng=1
xtop_sum_n top phase2 sum 0 sg13_hv_nmos w=3u l=0.45u ng=1
xtop_sum_p top phase2_b sum vdda_source sg13_hv_pmos w=3u l=0.4u ng=1

* sampler gate
xsample_n bottom phase1_late vcm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsample_p bottom phase1_late_b vcm vdda_source sg13_hv_pmos w=2u l=0.4u ng=1

* dac gating
xdac_n dac_node phase2_late 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
xdac_p dac_node phase2_late vdda_source vdda_source sg13_hv_pmos w=2u l=0.4u ng=1
xdac_b_n dac_node_b phase2_late_b 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xdac_b_p dac_node_b phase2_late_b vdda_source vdda_source sg13_hv_pmos w=1u l=0.4u ng=1

* comparator clock
xstrobe_n latch_tail strobe 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
xstrobe_p latch_node strobe vdda_source vdda_source sg13_hv_pmos w=2u l=0.4u ng=1
clatch_tail latch_tail 0 20f
clatch_node latch_node 0 20f

* switched plates
cs top bottom 0.5p
ctop top 0 0.2p
csum sum 0 0.5p
cbottom bottom 0 0.2p

* shifter pull-down against its load at mid-rail, sized as in the clock shifter
* The ratio is read before the clock starts, with the pull-down gate at vddd and the load fully on.
vpull_sense vcm_ideal pull_drain 0
xpull pull_drain vddd_source 0 0 sg13_hv_nmos w=4u l=0.45u ng=2
vload_sense load_drain vcm_ideal 0
xload load_drain 0 vdda_source vdda_source sg13_hv_pmos w=0.3u l=2u ng=1

* integrator reset gates
xreset_gate_n sum reset vcm 0 sg13_hv_nmos w=1u l=0.45u ng=1
xreset_gate_p sum reset_b vcm vdda_source sg13_hv_pmos w=1u l=0.4u ng=1
xstage2_gate_n sum2 stage2_reset vcm 0 sg13_hv_nmos w=1u l=0.45u ng=1
xstage2_gate_p sum2 stage2_reset_b vcm vdda_source sg13_hv_pmos w=1u l=0.4u ng=1
csum2 sum2 0 0.5p

* bias and park switches
xorder_gate_n park order_b vcm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xorder_gate_p park order vcm vdda_source sg13_hv_pmos w=2u l=0.4u ng=1
cpark park 0 0.3p

.control
save vdda vddd clock integrator_reset bit decision reset reset_b strobe
+ stage2_enable order order_b stage2_reset stage2_reset_b
+ phase1 phase1_b phase1_late phase1_late_b phase2 phase2_b phase2_late phase2_late_b
+ i(vdda_dut) i(vddd_dut) i(vpull_sense) i(vload_sense)
tran 0.1n 5.1u

* levels
let last = length(time) - 1
let idle_start_mode = 1.2u
let analog_level = v(vdda)[last]
let logic_level = v(vddd)[last]
let half = analog_level/2
let half_logic = logic_level/2
let low = 0.1*analog_level
let high = 0.9*analog_level

* clock edges
meas tran first_rise when v(clock)=$&half_logic rise=1
meas tran clock_rise when v(clock)=$&half_logic rise=5
meas tran clock_fall when v(clock)=$&half_logic fall=5
meas tran next_rise when v(clock)=$&half_logic rise=6
meas tran window_start when v(clock)=$&half_logic rise=7
meas tran window_end when v(clock)=$&half_logic rise=11

* phase edges after clock 5
let after_rise = clock_rise - 1n
let after_fall = clock_fall - 1n
let after_next = next_rise - 1n
meas tran phase2_fall when v(phase2)=$&half fall=1 td=$&after_rise
meas tran phase2_late_fall when v(phase2_late)=$&half fall=1 td=$&after_rise
meas tran strobe_rise when v(strobe)=$&half rise=1 td=$&after_rise
meas tran phase1_rise when v(phase1)=$&half rise=1 td=$&after_rise
meas tran phase1_late_rise when v(phase1_late)=$&half rise=1 td=$&after_rise
meas tran phase1_fall when v(phase1)=$&half fall=1 td=$&after_fall
meas tran phase1_late_fall when v(phase1_late)=$&half fall=1 td=$&after_fall
meas tran phase2_rise when v(phase2)=$&half rise=1 td=$&after_fall
meas tran phase2_late_rise when v(phase2_late)=$&half rise=1 td=$&after_fall
meas tran strobe_fall when v(strobe)=$&half fall=1 td=$&after_fall
meas tran phase2_next_fall when v(phase2)=$&half fall=1 td=$&after_next
meas tran phase2_late_next_fall when v(phase2_late)=$&half fall=1 td=$&after_next

* phase timing
let upshift_delay_ns = 1e9*max(phase2_fall - clock_rise, phase1_fall - clock_fall)
let nonoverlap_ns = 1e9*min(phase1_rise - phase2_late_fall, phase2_rise - phase1_late_fall)
let late1_rise = phase1_late_rise - phase1_rise
let late1_fall = phase1_late_fall - phase1_fall
let late2_fall = phase2_late_fall - phase2_fall
let late2_rise = phase2_late_rise - phase2_rise
let late_delay_min_ns = 1e9*min(min(late1_rise, late1_fall), min(late2_fall, late2_rise))
let late_delay_max_ns = 1e9*max(max(late1_rise, late1_fall), max(late2_fall, late2_rise))
let phase2_width_ns = 1e9*(phase2_late_next_fall - phase2_late_rise)
let phase2_high_ns = 1e9*(phase2_next_fall - phase2_rise)
let strobe_after_dac_off_ns = 1e9*(strobe_rise - phase2_late_fall)
let strobe_before_sample_ns = 1e9*(phase1_late_rise - strobe_rise)
let strobe_fall_after_dac_on_ns = 1e9*(strobe_fall - phase2_late_rise)

* slowest 10 to 90% edge of the phase nets
* Each result is preset to 1 us, so a measure that fails shows up as a huge edge.
let phase_edge_max_ns = 0
foreach net phase1 phase1_b phase1_late phase1_late_b phase2 phase2_b phase2_late phase2_late_b strobe
  let edge_rise = 1u
  let edge_fall = 1u
  meas tran edge_rise trig v($net) val=$&low rise=1 td=$&after_rise targ v($net) val=$&high rise=1 td=$&after_rise
  meas tran edge_fall trig v($net) val=$&high fall=1 td=$&after_rise targ v($net) val=$&low fall=1 td=$&after_rise
  let phase_edge_max_ns = max(phase_edge_max_ns, 1e9*max(edge_rise, edge_fall))
end

* down-shifter
meas tran bit_rise when v(bit)=$&half rise=1 td=$&after_rise
meas tran decision_rise when v(decision)=$&half_logic rise=1 td=$&after_rise
meas tran bit_fall when v(bit)=$&half fall=1 td=$&after_next
meas tran decision_fall when v(decision)=$&half_logic fall=1 td=$&after_next
let decision_delay_ns = 1e9*max(decision_rise - bit_rise, decision_fall - bit_fall)

* reset shifter
meas tran integrator_reset_rise when v(integrator_reset)=$&half_logic rise=1 td=$&first_rise
meas tran reset_rise when v(reset)=$&half rise=1 td=$&first_rise
meas tran reset_b_fall when v(reset_b)=$&half fall=1 td=$&first_rise
meas tran integrator_reset_fall when v(integrator_reset)=$&half_logic fall=1 td=$&first_rise
meas tran reset_fall when v(reset)=$&half fall=1 td=$&first_rise
meas tran reset_b_rise when v(reset_b)=$&half rise=1 td=$&first_rise
let reset_on = max(reset_rise, reset_b_fall) - integrator_reset_rise
let reset_off = max(reset_fall, reset_b_rise) - integrator_reset_fall
let reset_delay_ns = 1e9*max(reset_on, reset_off)

* mode shifter
meas tran mode_rise when v(stage2_enable)=$&half_logic rise=1
meas tran mode_fall when v(stage2_enable)=$&half_logic fall=1
meas tran order_rise when v(order)=$&half rise=1
meas tran order_b_fall when v(order_b)=$&half fall=1
meas tran order_fall when v(order)=$&half fall=1
meas tran order_b_rise when v(order_b)=$&half rise=1
let mode_delay_ns = 1e9*max(max(order_b_fall, order_rise) - mode_rise, max(order_b_rise, order_fall) - mode_fall)

* stage 2 reset, following reset in the second-order mode and held in the first
meas tran stage2_reset_on when v(stage2_reset)=$&half rise=1 td=$&mode_rise
meas tran stage2_reset_off when v(stage2_reset)=$&half fall=1 td=$&reset_rise
meas tran stage2_reset_b_off when v(stage2_reset_b)=$&half rise=1 td=$&reset_rise
let stage2_reset_delay_ns = 1e9*max(max(stage2_reset_on - reset_rise, stage2_reset_off - reset_fall), stage2_reset_b_off - reset_fall)
meas tran parked_start find v(stage2_reset) at=$&idle_start_mode
let parked_end_time = time[last] - 1n
meas tran parked_end find v(stage2_reset) at=$&parked_end_time
let stage2_reset_held = (parked_start gt high) & (parked_end gt high)

* decision net against the logic supply
let settled = first_rise - 100n
meas tran decision_max max v(decision) from=$&settled
meas tran decision_min min v(decision) from=$&settled
let decision_overshoot_mv = 1e3*max(decision_max - logic_level, -decision_min)

* supply current over four whole clocks
meas tran analog_current avg i(vdda_dut) from=$&window_start to=$&window_end
meas tran logic_current avg i(vddd_dut) from=$&window_start to=$&window_end
let supply_current_ua = -1e6*(analog_current + logic_current)
let logic_current_ua = -1e6*logic_current

* shifter strength
let idle_start = first_rise - 100n
meas tran pull_current avg i(vpull_sense) from=$&idle_start to=$&first_rise
meas tran load_current avg i(vload_sense) from=$&idle_start to=$&first_rise
let shifter_current_ratio = pull_current/load_current

echo "upshift_delay_ns = $&upshift_delay_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "late_delay_min_ns = $&late_delay_min_ns"
echo "late_delay_max_ns = $&late_delay_max_ns"
echo "phase2_width_ns = $&phase2_width_ns"
echo "phase2_high_ns = $&phase2_high_ns"
echo "strobe_after_dac_off_ns = $&strobe_after_dac_off_ns"
echo "strobe_before_sample_ns = $&strobe_before_sample_ns"
echo "strobe_fall_after_dac_on_ns = $&strobe_fall_after_dac_on_ns"
echo "phase_edge_max_ns = $&phase_edge_max_ns"
echo "decision_delay_ns = $&decision_delay_ns"
echo "reset_delay_ns = $&reset_delay_ns"
echo "supply_current_ua = $&supply_current_ua"
echo "logic_current_ua = $&logic_current_ua"
echo "shifter_current_ratio = $&shifter_current_ratio"
echo "mode_delay_ns = $&mode_delay_ns"
echo "stage2_reset_delay_ns = $&stage2_reset_delay_ns"
echo "stage2_reset_held = $&stage2_reset_held"
echo "decision_max_v = $&decision_max"
echo "decision_min_v = $&decision_min"
echo "decision_overshoot_mv = $&decision_overshoot_mv"
.endc
.end
