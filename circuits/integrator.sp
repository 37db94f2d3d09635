* integrator: switched-capacitor integrator around the OTA
.subckt integrator top sum out feedback vcm ibias phase1 phase1_b phase2 phase2_b reset reset_b vdda vss

* OTA, summing node on the inverting input
x_ota vcm sum out ibias vdda vss ota

* integrating capacitor Ci = 2.0 pF, top plates on sum
xc_integrate1 sum feedback cap_cmim w=12.86u l=12.86u  $ 250 fF unit, as in Cs
xc_integrate2 sum feedback cap_cmim w=12.86u l=12.86u
xc_integrate3 sum feedback cap_cmim w=12.86u l=12.86u
xc_integrate4 sum feedback cap_cmim w=12.86u l=12.86u
xc_integrate5 sum feedback cap_cmim w=12.86u l=12.86u
xc_integrate6 sum feedback cap_cmim w=12.86u l=12.86u
xc_integrate7 sum feedback cap_cmim w=12.86u l=12.86u
xc_integrate8 sum feedback cap_cmim w=12.86u l=12.86u

* output load, sets the phase-1 and reset crossover
xc_load1 out vss cap_cmim w=12.86u l=12.86u  $ 250 fF unit
xc_load2 out vss cap_cmim w=12.86u l=12.86u
xc_load3 out vss cap_cmim w=12.86u l=12.86u
xc_load4 out vss cap_cmim w=12.86u l=12.86u
xc_load5 out vss cap_cmim w=12.86u l=12.86u
xc_load6 out vss cap_cmim w=12.86u l=12.86u

* top plate to vcm in phase 1
xn_top_vcm top phase1 vcm vss sg13_hv_nmos w=1u l=0.45u ng=1  $ small, its charge is signal-free
xp_top_vcm top phase1_b vcm vdda sg13_hv_pmos w=1.2u l=0.4u ng=1  $ channel charge close to the NMOS

* top plate to sum in phase 2
xn_top_sum top phase2 sum vss sg13_hv_nmos w=1u l=0.45u ng=1  $ small, it loads the summing node
xp_top_sum top phase2_b sum vdda sg13_hv_pmos w=1.2u l=0.4u ng=1  $ channel charge close to the NMOS

* reset gate across Ci
xn_reset sum reset feedback vss sg13_hv_nmos w=1u l=0.45u ng=1  $ 4 clocks to clear Ci
xp_reset sum reset_b feedback vdda sg13_hv_pmos w=1.2u l=0.4u ng=1
.ends integrator
