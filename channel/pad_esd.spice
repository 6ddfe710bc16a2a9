* Die pad with its ESD diodes, 200 fF at a pad bias of 0.5 V

.subckt pad_esd pad vdd vss

* ESD diodes, both reverse-biased at 0.5 V
* The kit's _esd diodes carry their 1.1 ohm contact resistance as a plain resistor and
* scale their area by 1.54 inside. The plain diodes put a picoohm series resistance next
* to the pad node, which cost ngspice four times the Newton iterations a timepoint.
Xdiode_low vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=46.75 perim=36  $ 72 um2 inside, 78 fF at 0.5 V reverse
Xdiode_high pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=93.5 perim=48  $ 144 um2 inside, 77 fF at 1.3 V reverse

Cpad_metal pad vss 45f  $ pad metal and stack to the diodes, parasitic estimate

.ends pad_esd
