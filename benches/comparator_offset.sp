Vasil-count comparator input offset by bisection, nominal devices

.param vdd=3.3
.param period=349.7n
.param first_strobe=400n

* device under test
xcomparator inp inn strobe bit bit_b vdda_comparator 0 comparator
.include circuits/comparator.sp

*** test circuit ***

* supplies, ramped so that the latches start from a transient
v_vdda vdda 0 pwl(0 0 100n {vdd})
v_comparator_supply vdda_comparator 0 pwl(0 0 100n {vdd})

* vcm through 1 kOhm with 10 pF
v_vcm vcm_source 0 pwl(0 0 100n {vdd/2})
r_vcm vcm_source inn 1k
c_vcm inn 0 10p

* inp through 3 kOhm with 300 fF, like the OTA output, the difference set by the search
v_difference inp_source vcm_source dc 0
r_ota_output inp_source inp 3k
c_ota_output inp 0 300f

* strobe from two kit inverters sized like the clock generator's, as in the comparator bench
v_clock clock 0 pulse(0 {vdd} {first_strobe-1n} 1n 1n {0.5*period-1n} {period})
xp_inverter1 phase2_late clock vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1
xn_inverter1 phase2_late clock 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xp_inverter2 strobe phase2_late vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1
xn_inverter2 strobe phase2_late 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
c_strobe_wire strobe 0 30f

* loads, the DAC on its own plate and the down-shifter's hv inverter
xdac_load dac_bottom bit bit_b phase2_late vdda 0 dac
c_dac_bottom dac_bottom 0 0.55p
xp_shifter_load shifter bit vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1
xn_shifter_load shifter bit 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1

.csparam half={vdd/2}
.csparam decide_time={first_strobe+40n}
.csparam stop_time={first_strobe+45n}

* Each decision is a fresh run from the supply ramp, so no decision carries over to
* the next. The bracket's ends are tried first, and 9 halvings of 8 mV leave 16 uV.
.control
save v(bit)
let low = -4m
let high = 4m
let bracketed = 1
let trial = -2
while trial lt 9
  if trial eq -2
    let difference = low
  else
    if trial eq -1
      let difference = high
    else
      let difference = (low + high)/2
    end
  end
  alter v_difference dc = $&difference
  tran 0.1n $&stop_time 0 1n
  meas tran bit_now find v(bit) at=$&decide_time
  let decided = bit_now gt half
  if trial eq -2
    if decided eq 1
      let bracketed = 0
    end
  else
    if trial eq -1
      if decided eq 0
        let bracketed = 0
      end
    else
      if decided eq 1
        let high = difference
      else
        let low = difference
      end
    end
  end
  destroy all
  let trial = trial + 1
end
let offset_mv = 1e3*(low + high)/2
let offset_bracketed = bracketed
print offset_mv offset_bracketed
.endc

.end
