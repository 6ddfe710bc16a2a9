* One twentieth (0.5 mm) of the 10 mm package trace, written by channel/fit_section.py

.subckt chan_section a_in a_out b_in b_out c_in c_out gnd

* Values are per section. Almost all of the 3 dB at 1 GHz is the DC resistance of a
* fine-line trace (38.9 ohm per 10 mm), because a skin-limited trace of this
* length loses well under 1 dB there. The skin pairs follow
* Rdc*sqrt(1 + jf/2 GHz), so R rises as sqrt(f) above a few GHz
* and the internal inductance falls with it. The dielectric pairs hold the loss tangent
* near 0.01 from 0.2 to 5 GHz, and C moves by about 2 % over that band.
* The line's own L and C (120 pH, 75 fF) give 40 ohm and 60 ps per 10 mm.

* victim
Ra_dc a_in a1 1.943
Ra_skin1 a1 a2 83.28m
La_skin1 a1 a2 8.557p
Ra_skin2 a2 a3 5.115
La_skin2 a2 a3 67.85p
La a3 a_out 120p
Ca a_out gnd 62.79f  $ 75 fF less both Cm
Ra_diel1 a_out a4 296.7k
Ca_diel1 a4 gnd 1.341f
Ra_diel2 a_out a5 32.48k
Ca_diel2 a5 gnd 1.225f

* neighbour b
Rb_dc b_in b1 1.943
Rb_skin1 b1 b2 83.28m
Lb_skin1 b1 b2 8.557p
Rb_skin2 b2 b3 5.115
Lb_skin2 b2 b3 67.85p
Lb b3 b_out 120p
Cb b_out gnd 68.89f  $ 75 fF less one Cm
Rb_diel1 b_out b4 296.7k
Cb_diel1 b4 gnd 1.341f
Rb_diel2 b_out b5 32.48k
Cb_diel2 b5 gnd 1.225f

* neighbour c
Rc_dc c_in c1 1.943
Rc_skin1 c1 c2 83.28m
Lc_skin1 c1 c2 8.557p
Rc_skin2 c2 c3 5.115
Lc_skin2 c2 c3 67.85p
Lc c3 c_out 120p
Cc c_out gnd 68.89f  $ 75 fF less one Cm
Rc_diel1 c_out c4 296.7k
Cc_diel1 c4 gnd 1.341f
Rc_diel2 c_out c5 32.48k
Cc_diel2 c5 gnd 1.225f

* coupling
* Lm is 0.1 of the series inductance at 1 GHz and Cm 0.08 of the
* victim's capacitance. The skin pairs do not couple, so k sits on the line inductance.
Kab La Lb 0.1612
Kac La Lc 0.1612
Cab a_out b_out 6.107f
Cac a_out c_out 6.107f

.ends chan_section
