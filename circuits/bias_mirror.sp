* bias_mirror: stage 2 reference from a quarter of stage 1's, and the parking switches
.subckt bias_mirror ibias ibias2 out2 vcm order order_b vdda vss

* eighth copy of the 10 uA reference, doubled in the PMOS mirror
xn_copy copy_drain ibias vss vss sg13_hv_nmos w=2.5u l=8u ng=1  $ an eighth of the 5/2 um reference in W/L, long to cut the drain-voltage error
xn_enable mirror order copy_drain vss sg13_hv_nmos w=2u l=0.45u ng=1  $ cuts the branch in the first-order modes, wide to keep its drop small

* PMOS mirror turns the current into ibias2
xp_diode mirror mirror vdda vdda sg13_hv_pmos w=2u l=2u ng=1  $ long L for matching at 1.25 uA
xp_output1 ibias2 mirror vdda vdda sg13_hv_pmos w=2u l=2u ng=1  $ two units of the diode, 2.5 uA out
xp_output2 ibias2 mirror vdda vdda sg13_hv_pmos w=2u l=2u ng=1

* off in the first-order modes
xp_off mirror order vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1  $ holds the mirror gates at vdda, a static switch
xn_bias_off ibias2 order_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ drains ibias2, so the second OTA draws nothing

* out2 parked at vcm in the first-order modes
xn_park out2 order_b vcm vss sg13_hv_nmos w=4u l=0.45u ng=1  $ about 5 kOhm at vcm, absorbs the transfer sampler's charge each clock

* estimated wire loads
c_wire_mirror mirror vss 5f  $ estimated wire load
c_wire_ibias2 ibias2 vss 20f  $ estimated wire load, routed to the second OTA
.ends bias_mirror
