* 10 mm package trace with both neighbours, 20 sections of 0.5 mm

.subckt chan_10mm in out nb1_in nb1_out nb2_in nb2_out gnd
X1 in a1 nb1_in b1 nb2_in c1 gnd chan_section
X2 a1 a2 b1 b2 c1 c2 gnd chan_section
X3 a2 a3 b2 b3 c2 c3 gnd chan_section
X4 a3 a4 b3 b4 c3 c4 gnd chan_section
X5 a4 a5 b4 b5 c4 c5 gnd chan_section
X6 a5 a6 b5 b6 c5 c6 gnd chan_section
X7 a6 a7 b6 b7 c6 c7 gnd chan_section
X8 a7 a8 b7 b8 c7 c8 gnd chan_section
X9 a8 a9 b8 b9 c8 c9 gnd chan_section
X10 a9 a10 b9 b10 c9 c10 gnd chan_section
X11 a10 a11 b10 b11 c10 c11 gnd chan_section
X12 a11 a12 b11 b12 c11 c12 gnd chan_section
X13 a12 a13 b12 b13 c12 c13 gnd chan_section
X14 a13 a14 b13 b14 c13 c14 gnd chan_section
X15 a14 a15 b14 b15 c14 c15 gnd chan_section
X16 a15 a16 b15 b16 c15 c16 gnd chan_section
X17 a16 a17 b16 b17 c16 c17 gnd chan_section
X18 a17 a18 b17 b18 c17 c18 gnd chan_section
X19 a18 a19 b18 b19 c18 c19 gnd chan_section
X20 a19 out b19 nb1_out c19 nb2_out gnd chan_section
.ends chan_10mm
