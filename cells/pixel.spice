* tidal-snap pixel
.subckt pixel vdd vss vrst vth sense column row_reset cond_reset sleep strobe update write1 write2 write3 write4 write5
+ select e1 e2 e3 e4 e5

* reset pair
* There is no global reset device in series. The hold device ties mid to vrst for as
* long as the enable is on, so a global device in parallel with it had no function,
* and its gate pulses only kicked mid in pixels that were not being reset.
xreset_own sense reset_enable_n mid vdd sg13_lv_pmos w=0.15u l=2u ; long PMOS leaks least into sense, narrow for a small drain junction
* The own device turns off while xreset_hold still ties mid to vrst, so about half of
* its channel charge goes to vrst. With mid floating it all ended on sense and lifted the
* post-reset level above a 1.08 V supply at fast.
xreset_hold mid reset_hold_n vrst vdd sg13_lv_pmos w=0.15u l=0.13u ; short, so its own turn-off adds little charge to mid

* source follower and row select
xfollower vdd sense follower_source vss sg13_lv_nmos w=0.3u l=0.3u ; small gate on sense, saturated at 1 uA
xselect follower_source select column vss sg13_lv_nmos w=6u l=1u ; RSCE threshold and width keep it in triode at the top of the swing, down to ff, 85 C and 1.08 V

* comparator input pair and cascodes
xinput_sense drain_sense sense tail vss sg13_lv_nmos w=1.2u l=0.6u ; 0.72 um2 for offset, matched to xinput_vth
xinput_vth drain_vth vth tail vss sg13_lv_nmos w=1.2u l=0.6u ; matches xinput_sense
xcascode_sense regen_sense vdd drain_sense vss sg13_lv_nmos w=1u l=0.13u ; short, only isolates sense from the latch
xcascode_vth regen_vth vdd drain_vth vss sg13_lv_nmos w=1u l=0.13u ; matches xcascode_sense

* tail and sleep stack
* The tail is held at vdd while asleep, so the pair is off and adds only overlap to sense.
* Once one output falls the tail is cut, because a pair left in strong inversion for the
* 400 ns hold draws about 0.2 nA of gate current from sense at fast.
xtail_hold tail awake vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum, only holds the tail at vdd while asleep
xtail_cut_dec tail dec cut_mid vss sg13_lv_nmos w=0.3u l=0.13u ; short, cuts the tail once the decision is made
xtail_cut_dec_n cut_mid dec_n cut_low vss sg13_lv_nmos w=0.3u l=0.13u ; matches xtail_cut_dec
xtail cut_low strobe sleep_top vss sg13_lv_nmos w=0.15u l=0.13u ; minimum, one of three off devices asleep
xsleep_top sleep_top awake sleep_bottom vss sg13_lv_nmos w=0.5u l=0.13u ; short NMOS leaks least, wide for a fast tail
xsleep_bottom sleep_bottom awake vss vss sg13_lv_nmos w=0.5u l=0.13u ; matches xsleep_top

* regeneration
xregen_n_sense dec dec_n regen_sense vss sg13_lv_nmos w=0.6u l=0.6u ; 0.36 um2 keeps latch offset under the pair's
xregen_n_vth dec_n dec regen_vth vss sg13_lv_nmos w=0.6u l=0.6u ; matches xregen_n_sense
xregen_p_sense dec dec_n vdd vdd sg13_lv_pmos w=0.6u l=0.6u ; 0.36 um2 keeps latch offset under the pair's
xregen_p_vth dec_n dec vdd vdd sg13_lv_pmos w=0.6u l=0.6u ; matches xregen_p_sense

* precharge
xprecharge_dec dec strobe vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; small, 400 ns to precharge
xprecharge_dec_n dec_n strobe vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; matches xprecharge_dec
xprecharge_sense regen_sense strobe vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; small, 400 ns to precharge
xprecharge_vth regen_vth strobe vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; matches xprecharge_sense
xprecharge_drain_sense drain_sense strobe vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum, sets the pair drain before each strobe
xprecharge_drain_vth drain_vth strobe vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; matches xprecharge_drain_sense

* decision buffers
* With the tail cut the losing output stops near 0.2 V, so the latch reads buffered levels.
xabove_p1 above_p1 dec vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; long PMOS stack, leaks 40 pA asleep
xabove_p2 above_p2 dec above_p1 vdd sg13_lv_pmos w=0.15u l=0.5u ; long PMOS stack, leaks 40 pA asleep
xabove_p3 above dec above_p2 vdd sg13_lv_pmos w=0.15u l=0.5u ; long PMOS stack, leaks 40 pA asleep
xabove_n above dec vss vss sg13_lv_nmos w=0.15u l=0.13u ; short, stays off with the loser at 0.2 V
xbelow_p1 below_p1 dec_n vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; matches xabove_p1
xbelow_p2 below_p2 dec_n below_p1 vdd sg13_lv_pmos w=0.15u l=0.5u ; matches xabove_p2
xbelow_p3 below dec_n below_p2 vdd sg13_lv_pmos w=0.15u l=0.5u ; matches xabove_p3
xbelow_n below dec_n vss vss sg13_lv_nmos w=0.15u l=0.13u ; matches xabove_n

* wake inverter
xawake_p1 awake_p1 sleep vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; long PMOS stack, leaks 40 pA asleep
xawake_p2 awake_p2 sleep awake_p1 vdd sg13_lv_pmos w=0.15u l=0.5u ; long PMOS stack, leaks 40 pA asleep
xawake_p3 awake sleep awake_p2 vdd sg13_lv_pmos w=0.15u l=0.5u ; long PMOS stack, leaks 40 pA asleep
xawake_n3 awake sleep awake_n2 vss sg13_lv_nmos w=0.15u l=0.13u ; minimum, off only while awake
xawake_n2 awake_n2 sleep awake_n1 vss sg13_lv_nmos w=0.15u l=0.13u ; minimum, off only while awake
xawake_n1 awake_n1 sleep vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum, off only while awake

* eligibility bit
xflag flag flag_n vdd vss pixel_latch
xflag_set_1 flag_n row_reset flag_set_a vss sg13_lv_nmos w=0.3u l=0.13u ; short NMOS stack leaks least, overpowers the latch
xflag_set_2 flag_set_a row_reset flag_set_b vss sg13_lv_nmos w=0.3u l=0.13u ; short NMOS stack leaks least, overpowers the latch
xflag_set_3 flag_set_b row_reset vss vss sg13_lv_nmos w=0.3u l=0.13u ; short NMOS stack leaks least, overpowers the latch
xflag_clear_0 flag above flag_clear_a vss sg13_lv_nmos w=0.3u l=0.13u ; same as the stack below
xflag_clear_1 flag_clear_a update flag_clear_b vss sg13_lv_nmos w=0.3u l=0.13u ; short NMOS stack leaks least, overpowers the latch
xflag_clear_2 flag_clear_b update flag_clear_c vss sg13_lv_nmos w=0.3u l=0.13u ; short NMOS stack leaks least, overpowers the latch
xflag_clear_3 flag_clear_c update vss vss sg13_lv_nmos w=0.3u l=0.13u ; short NMOS stack leaks least, overpowers the latch
* The load copy's channel sits on vss. With drain and source on a net of their own that
* net had no DC path, and the gate's channel charge pumped it up to 0.8 V.
xbelow_load vss below vss vss sg13_lv_nmos w=0.3u l=0.13u ; copy of xflag_clear_0 so both outputs see one load

* exponent bits
xbit1 e1 flag flag_n write1 vdd vss pixel_exponent_bit
xbit2 e2 flag flag_n write2 vdd vss pixel_exponent_bit
xbit3 e3 flag flag_n write3 vdd vss pixel_exponent_bit
* Bits 4 and 5 serve the five-check mode. In the three-check mode the sequencer writes
* them 0 after the third check, because a bit keeps its value until its own write.
xbit4 e4 flag flag_n write4 vdd vss pixel_exponent_bit
xbit5 e5 flag flag_n write5 vdd vss pixel_exponent_bit

* reset enable
xenable_row_1 reset_enable_n row_reset enable_row_a vss sg13_lv_nmos w=0.3u l=0.13u ; short NMOS stack leaks least
xenable_row_2 enable_row_a row_reset enable_row_b vss sg13_lv_nmos w=0.3u l=0.13u ; short NMOS stack leaks least
xenable_row_3 enable_row_b row_reset vss vss sg13_lv_nmos w=0.3u l=0.13u ; short NMOS stack leaks least
xenable_flag reset_enable_n flag enable_cond_a vss sg13_lv_nmos w=0.3u l=0.13u ; short NMOS stack leaks least
xenable_cond_1 enable_cond_a cond_reset enable_cond_b vss sg13_lv_nmos w=0.3u l=0.13u ; short NMOS stack leaks least
xenable_cond_2 enable_cond_b cond_reset enable_cond_c vss sg13_lv_nmos w=0.3u l=0.13u ; short NMOS stack leaks least
xenable_cond_3 enable_cond_c cond_reset vss vss sg13_lv_nmos w=0.3u l=0.13u ; short NMOS stack leaks least
xenable_row_p1 enable_up_a row_reset vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; long PMOS stack leaks least
xenable_row_p2 enable_up_b row_reset enable_up_a vdd sg13_lv_pmos w=0.15u l=0.5u ; long PMOS stack leaks least
xenable_row_p3 enable_up_c row_reset enable_up_b vdd sg13_lv_pmos w=0.15u l=0.5u ; long PMOS stack leaks least
xenable_flag_p reset_enable_n flag enable_up_c vdd sg13_lv_pmos w=0.15u l=0.5u ; long PMOS leaks least
xenable_cond_p1 enable_up_d cond_reset enable_up_c vdd sg13_lv_pmos w=0.15u l=0.5u ; long PMOS stack leaks least
xenable_cond_p2 enable_up_e cond_reset enable_up_d vdd sg13_lv_pmos w=0.15u l=0.5u ; long PMOS stack leaks least
xenable_cond_p3 reset_enable_n cond_reset enable_up_e vdd sg13_lv_pmos w=0.15u l=0.5u ; long PMOS stack leaks least

* hold release, two inverters after the enable
xhold_early_p1 hold_early_p1 reset_enable_n vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; long PMOS stack leaks least
xhold_early_p2 hold_early_p2 reset_enable_n hold_early_p1 vdd sg13_lv_pmos w=0.15u l=0.5u ; long PMOS stack leaks least
xhold_early_p3 reset_enable reset_enable_n hold_early_p2 vdd sg13_lv_pmos w=0.15u l=0.5u ; long PMOS stack leaks least
xhold_early_n3 reset_enable reset_enable_n hold_early_n2 vss sg13_lv_nmos w=0.15u l=0.13u ; short NMOS stack leaks least
xhold_early_n2 hold_early_n2 reset_enable_n hold_early_n1 vss sg13_lv_nmos w=0.15u l=0.13u ; short NMOS stack leaks least
xhold_early_n1 hold_early_n1 reset_enable_n vss vss sg13_lv_nmos w=0.15u l=0.13u ; short NMOS stack leaks least
xhold_late_p1 hold_late_p1 reset_enable vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; long PMOS stack leaks least
xhold_late_p2 hold_late_p2 reset_enable hold_late_p1 vdd sg13_lv_pmos w=0.15u l=0.5u ; long PMOS stack leaks least
xhold_late_p3 reset_hold_n reset_enable hold_late_p2 vdd sg13_lv_pmos w=0.15u l=0.5u ; long PMOS stack leaks least
xhold_late_n3 reset_hold_n reset_enable hold_late_n2 vss sg13_lv_nmos w=0.15u l=0.13u ; short NMOS stack leaks least
xhold_late_n2 hold_late_n2 reset_enable hold_late_n1 vss sg13_lv_nmos w=0.15u l=0.13u ; short NMOS stack leaks least
xhold_late_n1 hold_late_n1 reset_enable vss vss sg13_lv_nmos w=0.15u l=0.13u ; short NMOS stack leaks least
.ends pixel

* static bit with three-high stacks
.subckt pixel_latch q q_n vdd vss
xq_p1 q_p1 q_n vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; long PMOS stack, weak so writes win, 40 pA off
xq_p2 q_p2 q_n q_p1 vdd sg13_lv_pmos w=0.15u l=0.5u ; long PMOS stack, weak so writes win, 40 pA off
xq_p3 q q_n q_p2 vdd sg13_lv_pmos w=0.15u l=0.5u ; long PMOS stack, weak so writes win, 40 pA off
xq_n3 q q_n q_n2 vss sg13_lv_nmos w=0.15u l=0.13u ; short NMOS stack, 100 pA off
xq_n2 q_n2 q_n q_n1 vss sg13_lv_nmos w=0.15u l=0.13u ; short NMOS stack, 100 pA off
xq_n1 q_n1 q_n vss vss sg13_lv_nmos w=0.15u l=0.13u ; short NMOS stack, 100 pA off
xqn_p1 qn_p1 q vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; long PMOS stack, weak so writes win, 40 pA off
xqn_p2 qn_p2 q qn_p1 vdd sg13_lv_pmos w=0.15u l=0.5u ; long PMOS stack, weak so writes win, 40 pA off
xqn_p3 q_n q qn_p2 vdd sg13_lv_pmos w=0.15u l=0.5u ; long PMOS stack, weak so writes win, 40 pA off
xqn_n3 q_n q qn_n2 vss sg13_lv_nmos w=0.15u l=0.13u ; short NMOS stack, 100 pA off
xqn_n2 qn_n2 q qn_n1 vss sg13_lv_nmos w=0.15u l=0.13u ; short NMOS stack, 100 pA off
xqn_n1 qn_n1 q vss vss sg13_lv_nmos w=0.15u l=0.13u ; short NMOS stack, 100 pA off
.ends pixel_latch

* exponent bit, copies flag while write is high
.subckt pixel_exponent_bit q flag flag_n write vdd vss
xlatch q q_n vdd vss pixel_latch
xset_0 q_n flag set_a vss sg13_lv_nmos w=0.3u l=0.13u ; short NMOS stack leaks least, overpowers the latch
xset_1 set_a write set_b vss sg13_lv_nmos w=0.3u l=0.13u ; short NMOS stack leaks least, overpowers the latch
xset_2 set_b write set_c vss sg13_lv_nmos w=0.3u l=0.13u ; short NMOS stack leaks least, overpowers the latch
xset_3 set_c write vss vss sg13_lv_nmos w=0.3u l=0.13u ; short NMOS stack leaks least, overpowers the latch
xclear_0 q flag_n clear_a vss sg13_lv_nmos w=0.3u l=0.13u ; short NMOS stack leaks least, overpowers the latch
xclear_1 clear_a write clear_b vss sg13_lv_nmos w=0.3u l=0.13u ; short NMOS stack leaks least, overpowers the latch
xclear_2 clear_b write clear_c vss sg13_lv_nmos w=0.3u l=0.13u ; short NMOS stack leaks least, overpowers the latch
xclear_3 clear_c write vss vss sg13_lv_nmos w=0.3u l=0.13u ; short NMOS stack leaks least, overpowers the latch
.ends pixel_exponent_bit
