* transfer_sampler: carries x1 from stage 1 onto stage 2's input capacitor
.subckt transfer_sampler out1 bottom2 top2 vcm phase1_late phase1_late_b phase2_late phase2_late_b vdda vss

* out1 to the bottom plate in phase 1
xn_sample out1 phase1_late bottom2 vss sg13_hv_nmos w=1u l=0.45u ng=1  $ small, Cx2 is one unit and settles in ns
xp_sample out1 phase1_late_b bottom2 vdda sg13_hv_pmos w=2u l=0.4u ng=1  $ wider for the weaker PMOS, carries the top of the swing

* bottom plate to vcm in phase 2
* It opens after the top plate has left sum2, so its charge stays off stage 2 and
* an NMOS alone will do.
xn_release bottom2 phase2_late vcm vss sg13_hv_nmos w=1u l=0.45u ng=1  $ at vcm, small is enough

* Cx2 = 250 fF, so a2 = Cx2/Ci2 = 1/8
xc_transfer top2 bottom2 cap_cmim w=12.86u l=12.86u  $ one 250 fF unit, as in Ci2

* estimated wire loads
c_wire_bottom2 bottom2 vss 20f  $ estimated wire load, with the MIM bottom-plate parasitic
c_wire_top2 top2 vss 10f  $ estimated wire load
.ends transfer_sampler
