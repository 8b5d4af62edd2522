known loops for the double-injection measurement of benches/loop_cut.inc
* One pole at the output (1 Mohm, 10 pF), then a 10 kohm source into a 1 pF gate: the return side's
* resistance and the forward side's capacitance make a second pole at 15.9 MHz that a cut without
* both loadings would miss. Loop a: gm 1 mS, 55.75 deg at 11.95 MHz, 60 dB at DC. Loop c: gm
* 0.5 mS, 69.04 deg at 6.75 MHz. Loop w: the same with the amplifier's sign turned, positive feedback.
* The margins come from the exact loop gain gm*Zo/(1 + s Rs Cg), Zo = Ro || 1/(s Co) || (Rs + 1/(s Cg)).
.subckt known VSSA GATE RET gm=1m
Cg GATE VSSA 1p
G1 O VSSA GATE VSSA {gm}
Ro O VSSA 1meg
Co O VSSA 10p
Rs O RET 10k
.ends

Xa_v 0 g_a_v r_a_v known gm=1m
Xa_i 0 g_a_i r_a_i known gm=1m
Xcut_a_v g_a_v r_a_v voltage_cut
Xcut_a_i g_a_i r_a_i current_cut
Xc_v 0 g_c_v r_c_v known gm=0.5m
Xc_i 0 g_c_i r_c_i known gm=0.5m
Xcut_c_v g_c_v r_c_v voltage_cut
Xcut_c_i g_c_i r_c_i current_cut
Xw_v 0 g_w_v r_w_v known gm=-1m
Xw_i 0 g_w_i r_w_i known gm=-1m
Xcut_w_v g_w_v r_w_v voltage_cut
Xcut_w_i g_w_i r_w_i current_cut

.control
set loops = ( a c )
ac dec 100 1 10g
.endc
.include benches/loop_cut.inc
.end
