* adder: passive sum of x1 and 2 x2 in front of the comparator
.subckt adder out1 out2 sum vcm phase1_late phase1_late_b phase2 phase2_b vdda vss

* Both plates and sum are cleared on phase1_late, not phase1. phase1 can rise
* within 1 ns of strobe, and the comparator must still see the sum while it regenerates.

* plates to vcm and sum to vcm in phase 1
* The plates go to out1 and out2 next, so their own switches' charge never reaches
* sum and an NMOS alone will do.
xn_plate1_vcm plate1 phase1_late vcm vss sg13_hv_nmos w=1u l=0.45u ng=1  $ at vcm, a few kOhm settles the plate in ns
xn_plate2_vcm plate2 phase1_late vcm vss sg13_hv_nmos w=1u l=0.45u ng=1  $ at vcm, a few kOhm settles the plate in ns
xn_sum_vcm sum phase1_late vcm vss sg13_hv_nmos w=1u l=0.45u ng=1  $ small, its charge lands on sum as a fixed offset
xp_sum_vcm sum phase1_late_b vcm vdda sg13_hv_pmos w=1.2u l=0.4u ng=1  $ channel charge close to the NMOS

* plates to the integrator outputs in phase 2
* These switches open with both plates and sum floating, so their channel charge
* stays in the sum. Each is scaled with its plate's capacitance, so the charge
* scales both inputs alike and leaves the weight of x1 at a half.
xn_plate1_out plate1 phase2 out1 vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ half the plate2 switch for one unit
xp_plate1_out plate1 phase2_b out1 vdda sg13_hv_pmos w=1u l=0.4u ng=1  $ half the plate2 switch for one unit
xn_plate2_out plate2 phase2 out2 vss sg13_hv_nmos w=1u l=0.45u ng=1  $ small, the OTA output sets the settling
xp_plate2_out plate2 phase2_b out2 vdda sg13_hv_pmos w=2u l=0.4u ng=1  $ wider for the weaker PMOS, carries the top of the swing

* C from out1 and 2C from out2, top plates on sum
xc_out1 sum plate1 cap_cmim w=12.86u l=12.86u  $ 250 fF unit
xc_out2a sum plate2 cap_cmim w=12.86u l=12.86u  $ 250 fF unit
xc_out2b sum plate2 cap_cmim w=12.86u l=12.86u  $ 250 fF unit

* estimated wire loads
c_wire_plate1 plate1 vss 20f  $ estimated wire load, with the MIM bottom-plate parasitic
c_wire_plate2 plate2 vss 35f  $ estimated wire load, with the MIM bottom-plate parasitic
c_wire_sum sum vss 15f  $ estimated wire load, routed to the comparator
.ends adder
