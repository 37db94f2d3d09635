Vasil-count whole ADC on transistors with the logic in d_cosim

* Defaults for a hand run. analysis/adc.py writes sensor.inc and the run's own values.
.param vdd=3.3 vdd_logic=1.2 vin_fraction=0.5 long=0 order=0
.param period=349.7n ramp=1u reset_clocks=3 conversion_clocks=260 stop_time=97u max_step=4n

xmodulator vin vcm ibias clock_mod integrator_reset_mod stage2_enable_mod decision vdda_mod vddd_mod 0
+ modulator

**** Test circuit ****

* Supplies
* The modulator has supplies of its own, so its power is measured apart from the bench's buffers.
vdda_mod vdda_mod 0 pwl(0 0 {ramp} {vdd})
vddd_mod vddd_mod 0 pwl(0 0 {ramp} {vdd_logic})
vdda_bench vdda_bench 0 pwl(0 0 {ramp} {vdd})
vddd_bench vddd_bench 0 pwl(0 0 {ramp} {vdd_logic})

* Bias and common mode
ibias vdda_bench ibias pwl(0 0 {ramp} 10u)
vcm_source vcm_open 0 pwl(0 0 {ramp} {vdd/2})
rcm vcm_open vcm 1k
ccm vcm 0 10p

* Sensor
.include sensor.inc
rsensor sensor_open vin 2k

* Clock and reset
* The clock starts once the supplies are up, and reset_n rises a quarter period
* after a rising edge, away from both clock edges.
vclock clock_source 0 pulse(0 {vdd_logic} {ramp + period} 1n 1n {period/2 - 1n} {period})
xclock_buffer clock_mod clock_source vddd_bench 0 sg13g2_buf_1
vreset_n reset_n_source 0 pwl(0 0 {ramp + (reset_clocks + 1.25)*period} 0
+ {ramp + (reset_clocks + 1.25)*period + 1n} {vdd_logic})
vlong long_source 0 {long*vdd_logic}
vorder order_source 0 {order*vdd_logic}

* Logic
* The bridges drive the modulator's logic inputs and read decision directly. A
* standard cell costs as much as a modulator device at every timepoint, and the
* modulator's own 25 fF is the load that decision sees.
abridge [clock_mod reset_n_source long_source order_source decision]
+ [clock_digital reset_n_digital long_digital order_digital decision_digital] to_digital
.model to_digital adc_bridge in_low=0.55 in_high=0.55 rise_delay=1n fall_delay=1n
alogic [clock_digital reset_n_digital long_digital order_digital decision_digital]
+ [integrator_reset_digital code_valid_digital stage2_enable_digital] logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["adc_logic_cosim"]
aback [integrator_reset_digital code_valid_digital stage2_enable_digital]
+ [integrator_reset_mod code_valid stage2_enable_mod] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd_logic} t_rise=1n t_fall=1n

.csparam period={period} conversion_clocks={conversion_clocks} stop_time={stop_time}
.csparam max_step={max_step}
.csparam half_logic={vdd_logic/2}

* ngspice cuts trtol to 1 when XSPICE devices are present, which tripled the run
* time, so it is set back to 7. Without a 4 ns maximum step, two runs in five
* stopped with "timestep too small" in the up-shifters or the comparator. A few runs
* still stop, and analysis/adc.py then reruns them with 3 ns and then 1 ns. KLU
* takes the same timepoints and iterations as the default solver and factors the
* matrix of both stages a fifth faster.
.option xtrtol=7 reltol=1e-3 klu

.control
save v(code_valid) i(vdda_mod) i(vddd_mod)
save v(clock_mod) v(xmodulator.out) v(xmodulator.out2) v(vcm)
tran 10n $&stop_time 0 $&max_step
meas tran code_time when v(code_valid)=0.6 rise=1
let window_start = code_time - conversion_clocks*period
meas tran vdda_current avg i(vdda_mod) from=$&window_start to=$&code_time
meas tran vddd_current avg i(vddd_mod) from=$&window_start to=$&code_time
echo "adc_code_time_s = $&code_time"
echo "adc_vdda_current_a = $&vdda_current"
echo "adc_vddd_current_a = $&vddd_current"

* integrator output at the load edge, the last clock edge before code_valid
let edge_search = code_time - 0.75*period
meas tran load_edge when v(clock_mod)=$&half_logic rise=1 td=$&edge_search
let load_time = load_edge - 1n
meas tran load_out find v(xmodulator.out) at=$&load_time
meas tran load_vcm find v(vcm) at=$&load_time
meas tran load_out2 find v(xmodulator.out2) at=$&load_time
let load_state = load_out - load_vcm
let load_state2 = load_out2 - load_vcm
echo "adc_load_state_v = $&load_state"
echo "adc_load_state2_v = $&load_state2"
.endc
.end
