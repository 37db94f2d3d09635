hv MOS fingers against the merged devices that layout/extract.py writes for them

* pmos input-pair unit, fingers flipped in turn as the layout draws them
.subckt pmos_fingers d g s b
x1 d g s b sg13_hv_pmos w=8u l=1u ad=1.52p as=2.72p pd=8.38u ps=16.68u pre_layout=0
x2 s g d b sg13_hv_pmos w=8u l=1u ad=1.52p as=2.72p pd=8.38u ps=16.68u pre_layout=0
x3 d g s b sg13_hv_pmos w=8u l=1u ad=1.52p as=2.72p pd=8.38u ps=16.68u pre_layout=0
x4 s g d b sg13_hv_pmos w=8u l=1u ad=1.52p as=2.72p pd=8.38u ps=16.68u pre_layout=0
.ends

* nmos cascode unit, an end finger with the wider diffusion
.subckt nmos_fingers d g s b
x1 d g s b sg13_hv_nmos w=8u l=0.5u ad=1.52p as=1.19p pd=8.38u ps=7.68u pre_layout=0
x2 d g s b sg13_hv_nmos w=8u l=0.5u ad=1.52p as=0.665p pd=8.38u ps=3.88u pre_layout=0
.ends

* Every source starts with ac 0, and the control block excites one terminal at a time.
* pmos in saturation, source 0.2 V below its bulk
v_pb_fingers pb_fingers 0 0
v_pb_merged pb_merged 0 0
v_pd_fingers pd_fingers 0 dc -1.5 ac 0
v_pd_merged pd_merged 0 dc -1.5 ac 0
v_pg_fingers pg_fingers 0 dc -1.4 ac 0
v_pg_merged pg_merged 0 dc -1.4 ac 0
v_ps_fingers ps_fingers 0 dc -0.2 ac 0
v_ps_merged ps_merged 0 dc -0.2 ac 0
x_pf pd_fingers pg_fingers ps_fingers pb_fingers pmos_fingers
x_pm pd_merged pg_merged ps_merged pb_merged pmos_merged

* nmos in saturation, source 0.2 V above its bulk
v_nb_fingers nb_fingers 0 0
v_nb_merged nb_merged 0 0
v_nd_fingers nd_fingers 0 dc 1.5 ac 0
v_nd_merged nd_merged 0 dc 1.5 ac 0
v_ng_fingers ng_fingers 0 dc 1.2 ac 0
v_ng_merged ng_merged 0 dc 1.2 ac 0
v_ns_fingers ns_fingers 0 dc 0.2 ac 0
v_ns_merged ns_merged 0 dc 0.2 ac 0
x_nf nd_fingers ng_fingers ns_fingers nb_fingers nmos_fingers
x_nm nd_merged ng_merged ns_merged nb_merged nmos_merged

.control
op
let p_current_fingers = i(v_pd_fingers)
let p_current_merged = i(v_pd_merged)
let n_current_fingers = -i(v_nd_fingers)
let n_current_merged = -i(v_nd_merged)
print p_current_fingers p_current_merged n_current_fingers n_current_merged

* capacitance of each terminal from the imaginary part of its AC current at 1 MHz
foreach terminal g d s
  foreach kind p n
    foreach form fingers merged
      alter @v_{$kind}{$terminal}_{$form}[acmag] = 1
    end
  end
  ac lin 1 1meg 1meg
  foreach kind p n
    foreach form fingers merged
      let {$kind}_{$terminal}_{$form} = -imag(i(v_{$kind}{$terminal}_{$form}))/(2*pi*1e6)
      print {$kind}_{$terminal}_{$form}
      alter @v_{$kind}{$terminal}_{$form}[acmag] = 0
    end
  end
end
.endc

.end
