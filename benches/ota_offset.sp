Vasil-count OTA input-referred offset as a follower at vcm

.param vdd=3.3

* device under test, output on the inverting input
xota vcm out out ibias vdda 0 ota

* next stage: output load units and the comparator
xc_load1 out 0 cap_cmim w=12.86u l=12.86u
xc_load2 out 0 cap_cmim w=12.86u l=12.86u
xc_load3 out 0 cap_cmim w=12.86u l=12.86u
xc_load4 out 0 cap_cmim w=12.86u l=12.86u
xc_load5 out 0 cap_cmim w=12.86u l=12.86u
xc_load6 out 0 cap_cmim w=12.86u l=12.86u
xcomparator out vcm strobe comparator_bit comparator_bit_b vdda 0 comparator
.include circuits/comparator.sp

*** test circuit ***

* supply and bias
v_vdda vdda 0 {vdd}
i_bias 0 ibias 10u
v_strobe strobe 0 0

* vcm through 1 kOhm with 10 pF
v_vcm vcm_source 0 {vdd/2}
r_vcm vcm_source vcm 1k
c_vcm vcm 0 10p

.control
op
let offset_mv = 1000*(v(out)-v(vcm))
print offset_mv
.endc

.end
