* One twentieth (0.5 mm) of the 10 mm package trace, victim a between neighbours b and c

.subckt chan_section a_in a_out b_in b_out c_in c_out gnd

* Values are per section. The two skin pairs (corners 230 MHz and 2.3 GHz) make R
* follow 9.6*sqrt(1 + f/200 MHz) ohm per 10 mm within 5 % from 10 MHz to 5 GHz.
* The two dielectric pairs (corners 390 MHz and 3.9 GHz) make G follow f within
* 6 % from 300 MHz to 5 GHz. At 1 GHz this is 23 ohm and 4.6 mS per 10 mm, about
* 2 dB of skin and 1 dB of dielectric loss.
*
* With R close to wL at 1 GHz, the reactance that goes with these branches is
* large. Below its corners each skin pair adds its inductance and each dielectric
* pair its capacitance, so the group delay grows to about 150 ps at 100 MHz. We
* set La and the lossless capacitance (33.5 fF) from the 1 GHz figures instead
* (67 ps group delay, |Z0| 50 ohm), which leaves a time of flight near 33 ps.

* victim
Ra_dc a_in a1 0.51
Ra_skin1 a1 a2 0.39
La_skin1 a1 a2 272p
Ra_skin2 a2 a3 1.75
La_skin2 a2 a3 120p
La a3 a_out 82.5p
Ca a_out gnd 17.4f  $ 33.5 fF less both Cm
Ra_diel1 a_out a4 6.5k
Ca_diel1 a4 gnd 63f
Ra_diel2 a_out a5 660
Ca_diel2 a5 gnd 63f

* neighbour b
Rb_dc b_in b1 0.51
Rb_skin1 b1 b2 0.39
Lb_skin1 b1 b2 272p
Rb_skin2 b2 b3 1.75
Lb_skin2 b2 b3 120p
Lb b3 b_out 82.5p
Cb b_out gnd 25.45f  $ 33.5 fF less one Cm
Rb_diel1 b_out b4 6.5k
Cb_diel1 b4 gnd 63f
Rb_diel2 b_out b5 660
Cb_diel2 b5 gnd 63f

* neighbour c
Rc_dc c_in c1 0.51
Rc_skin1 c1 c2 0.39
Lc_skin1 c1 c2 272p
Rc_skin2 c2 c3 1.75
Lc_skin2 c2 c3 120p
Lc c3 c_out 82.5p
Cc c_out gnd 25.45f  $ 33.5 fF less one Cm
Rc_diel1 c_out c4 6.5k
Cc_diel1 c4 gnd 63f
Rc_diel2 c_out c5 660
Cc_diel2 c5 gnd 63f

* coupling
* The internal inductance of the skin pairs does not couple, so k is set on the
* line inductance alone for Lm = 0.10 of the whole series inductance at 1 GHz
* (197 pH). Cm is 0.08 of the victim's 101 fF at 1 GHz. Every conductor keeps
* 33.5 fF of lossless capacitance in all, counting its coupling capacitors.
Kab La Lb 0.239
Kac La Lc 0.239
Cab a_out b_out 8.05f
Cac a_out c_out 8.05f

.ends chan_section
