Vasil-count OTA open-loop gain with a DC servo

.param vdd=3.3

* device under test
xota inp inn out ibias ota_supply 0 ota
v_ota_supply vdda ota_supply 0

* The servo closes the loop at DC only, so out sits at vcm plus the offset
* plus v_swing, which moves out to the ends of its range with the inputs at vcm.
l_servo out servo 1e9
v_swing servo inn dc 0
c_servo inn vcm 1

* next stage: output load units, Ci into Cs (phase 2) and the comparator
xc_load1 out 0 cap_cmim w=12.86u l=12.86u
xc_load2 out 0 cap_cmim w=12.86u l=12.86u
xc_load3 out 0 cap_cmim w=12.86u l=12.86u
xc_load4 out 0 cap_cmim w=12.86u l=12.86u
xc_load5 out 0 cap_cmim w=12.86u l=12.86u
xc_load6 out 0 cap_cmim w=12.86u l=12.86u
xc_integrate1 out plate cap_cmim w=12.86u l=12.86u
xc_integrate2 out plate cap_cmim w=12.86u l=12.86u
xc_integrate3 out plate cap_cmim w=12.86u l=12.86u
xc_integrate4 out plate cap_cmim w=12.86u l=12.86u
xc_integrate5 out plate cap_cmim w=12.86u l=12.86u
xc_integrate6 out plate cap_cmim w=12.86u l=12.86u
xc_integrate7 out plate cap_cmim w=12.86u l=12.86u
xc_integrate8 out plate cap_cmim w=12.86u l=12.86u
xc_sample1 plate 0 cap_cmim w=12.86u l=12.86u
xc_sample2 plate 0 cap_cmim w=12.86u l=12.86u
r_plate plate 0 1e9
xcomparator out vcm strobe comparator_bit comparator_bit_b vdda 0 comparator
.include circuits/comparator.sp

*** test circuit ***

* supply and bias
v_vdda vdda 0 {vdd}
i_bias 0 ibias 10u
v_strobe strobe 0 0

* vcm through 1 kOhm with 10 pF, signal on inp
v_vcm vcm_source 0 {vdd/2}
r_vcm vcm_source vcm 1k
c_vcm vcm 0 10p
v_signal inp vcm dc 0 ac 1

.csparam swing={vdd/4}

.control
op
let ota_supply_ua = 1e6*i(v_ota_supply)
print ota_supply_ua

ac dec 20 1 3g
meas ac dc_gain_db find vdb(out) at=1
meas ac unity_gain_hz when vdb(out)=0
let unity_gain_mhz = unity_gain_hz/1e6
print dc_gain_db
print unity_gain_mhz

* gain at the ends of the integrator range, vcm +/- vdd/4
alter v_swing dc = $&swing
ac dec 20 1 10
meas ac dc_gain_high_db find vdb(out) at=1
print dc_gain_high_db
let swing_low = -swing
alter v_swing dc = $&swing_low
ac dec 20 1 10
meas ac dc_gain_low_db find vdb(out) at=1
print dc_gain_low_db
.endc

.end
