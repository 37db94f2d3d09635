* ota: current-mirror OTA with wide-swing cascode mirrors
.subckt ota inp inn out ibias vdda vss

* bias reference, 10 uA in
xn_reference ibias ibias vss vss sg13_hv_nmos w=5u l=2u ng=1  $ long L, ratios set all branch currents
xn_tail_bias bias_p ibias vss vss sg13_hv_nmos w=4u l=2u ng=1  $ 8 uA into the tail diode
xp_tail_diode bias_p bias_p vdda vdda sg13_hv_pmos w=12u l=2u ng=2  $ one tail unit

* cascode bias
* Each stack copies a cascode over a weak triode device, which holds the mirror
* drains just above saturation and tracks them over process and temperature.
xn_cascode_p_bias bias_cascode_p ibias vss vss sg13_hv_nmos w=2u l=2u ng=1  $ 4 uA
xp_cascode_p_copy bias_cascode_p bias_cascode_p stack_p vdda sg13_hv_pmos w=5u l=0.5u ng=1  $ cascode density
xp_cascode_p_triode stack_p bias_cascode_p vdda vdda sg13_hv_pmos w=1.6u l=2u ng=1  $ sets the mirror drain voltage
xp_cascode_n_bias bias_cascode_n bias_p vdda vdda sg13_hv_pmos w=6u l=2u ng=1  $ 4 uA
xn_cascode_n_copy bias_cascode_n bias_cascode_n stack_n vss sg13_hv_nmos w=4u l=0.5u ng=1  $ cascode density
xn_cascode_n_triode stack_n bias_cascode_n vss vss sg13_hv_nmos w=0.5u l=3u ng=1  $ sets the mirror drain voltage

* tail, 32 uA in four units
xp_tail1 tail bias_p vdda vdda sg13_hv_pmos w=12u l=2u ng=2  $ long L for common-mode rejection
xp_tail2 tail bias_p vdda vdda sg13_hv_pmos w=12u l=2u ng=2
xp_tail3 tail bias_p vdda vdda sg13_hv_pmos w=12u l=2u ng=2
xp_tail4 tail bias_p vdda vdda sg13_hv_pmos w=12u l=2u ng=2

* input pair, four units a side, wells on the tail
xp_input_p1 drain_p inp tail tail sg13_hv_pmos w=16u l=1u ng=2  $ 64 um2 a side for offset, fingers under 10 um
xp_input_p2 drain_p inp tail tail sg13_hv_pmos w=16u l=1u ng=2
xp_input_p3 drain_p inp tail tail sg13_hv_pmos w=16u l=1u ng=2
xp_input_p4 drain_p inp tail tail sg13_hv_pmos w=16u l=1u ng=2
xp_input_n1 drain_n inn tail tail sg13_hv_pmos w=16u l=1u ng=2
xp_input_n2 drain_n inn tail tail sg13_hv_pmos w=16u l=1u ng=2
xp_input_n3 drain_n inn tail tail sg13_hv_pmos w=16u l=1u ng=2
xp_input_n4 drain_n inn tail tail sg13_hv_pmos w=16u l=1u ng=2

* NMOS mirror from drain_p to the output sink
xn_cascode_p drain_p bias_cascode_n source_p vss sg13_hv_nmos w=16u l=0.5u ng=2  $ short L keeps the cascode pole high
xn_mirror_p source_p drain_p vss vss sg13_hv_nmos w=7u l=2u ng=1  $ 14 um2 for matching, strong inversion
xn_sink_mirror sink_source drain_p vss vss sg13_hv_nmos w=7u l=2u ng=1
xn_mirror_p_dummy1 source_p vss vss vss sg13_hv_nmos w=3.5u l=2u ng=1  $ end finger of the mirror diffusion, off, so both halves see the same stress
xn_mirror_p_dummy2 source_p vss vss vss sg13_hv_nmos w=3.5u l=2u ng=1
xn_sink_cascode out bias_cascode_n sink_source vss sg13_hv_nmos w=16u l=0.5u ng=2

* NMOS mirror from drain_n to the PMOS mirror
xn_cascode_n drain_n bias_cascode_n source_n vss sg13_hv_nmos w=16u l=0.5u ng=2
xn_mirror_n source_n drain_n vss vss sg13_hv_nmos w=7u l=2u ng=1
xn_turn_mirror turn_source drain_n vss vss sg13_hv_nmos w=7u l=2u ng=1
xn_mirror_n_dummy1 source_n vss vss vss sg13_hv_nmos w=3.5u l=2u ng=1  $ end finger of the mirror diffusion, off
xn_mirror_n_dummy2 source_n vss vss vss sg13_hv_nmos w=3.5u l=2u ng=1
xn_turn_cascode turn bias_cascode_n turn_source vss sg13_hv_nmos w=16u l=0.5u ng=2

* PMOS mirror to the output source
xp_turn_cascode turn bias_cascode_p turn_p_source vdda sg13_hv_pmos w=20u l=0.5u ng=2
xp_turn_mirror turn_p_source turn vdda vdda sg13_hv_pmos w=9u l=1u ng=1  $ 9 um2 for matching
xp_source_mirror source_source turn vdda vdda sg13_hv_pmos w=9u l=1u ng=1
xp_turn_mirror_dummy1 turn_p_source vdda vdda vdda sg13_hv_pmos w=4.5u l=1u ng=1  $ end finger of the mirror diffusion, off
xp_turn_mirror_dummy2 turn_p_source vdda vdda vdda sg13_hv_pmos w=4.5u l=1u ng=1
xp_source_cascode out bias_cascode_p source_source vdda sg13_hv_pmos w=20u l=0.5u ng=2
.ends ota
