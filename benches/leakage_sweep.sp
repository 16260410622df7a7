off-current against L and W at fast, 1.32 V, 85 C
.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
.endc
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.option gmin=1e-15
.temp 85
.param length=0.13u width=0.15u

* supply and low drain levels
vdd vdd 0 1.32
vlow low 0 0.3
vhigh high 0 1.02

* single devices, Vgs = 0
vn_full n_full vdd 0
xn_full n_full 0 0 0 sg13_lv_nmos w=width l=length  ; swept
vn_low n_low low 0
xn_low n_low 0 0 0 sg13_lv_nmos w=width l=length  ; swept
vp_full p_full 0 0
xp_full p_full vdd vdd vdd sg13_lv_pmos w=width l=length  ; swept
vp_low p_low high 0
xp_low p_low vdd vdd vdd sg13_lv_pmos w=width l=length  ; swept

* three-high stacks, all gates off
vn_stack n_stack vdd 0
xn_stack1 n_stack 0 n_mid1 0 sg13_lv_nmos w=width l=length  ; swept
xn_stack2 n_mid1 0 n_mid2 0 sg13_lv_nmos w=width l=length  ; swept
xn_stack3 n_mid2 0 0 0 sg13_lv_nmos w=width l=length  ; swept
vp_stack p_stack 0 0
xp_stack1 p_stack vdd p_mid1 vdd sg13_lv_pmos w=width l=length  ; swept
xp_stack2 p_mid1 vdd p_mid2 vdd sg13_lv_pmos w=width l=length  ; swept
xp_stack3 p_mid2 vdd vdd vdd sg13_lv_pmos w=width l=length  ; swept

.control
foreach wv 0.15u 0.3u 0.5u 1u 2u
  foreach lv 0.13u 0.18u 0.25u 0.35u 0.5u 0.7u 1u 1.5u 2u 3u 5u 7u 10u
    alterparam width = $wv
    alterparam length = $lv
    reset
    op
    let n_full = -i(vn_full)
    let n_low = -i(vn_low)
    let n_stack = -i(vn_stack)
    let p_full = i(vp_full)
    let p_low = i(vp_low)
    let p_stack = i(vp_stack)
    echo "off $wv $lv $&n_full $&n_low $&n_stack $&p_full $&p_low $&p_stack"
    destroy all
  end
end
.endc
.end
