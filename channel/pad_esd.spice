* Die pad with its ESD diodes, 200 fF at a pad bias of 0.5 V

.subckt pad_esd pad vdd vss

* ESD diodes, both reverse-biased at 0.5 V
* The high-side diode model puts a picoohm series resistance next to the pad node.
* With it, ngspice needs about four times the Newton iterations a timepoint, and
* 200 ns of the channel with a pad at each end costs 31 s of CPU instead of 7 s.
Xdiode_low vss pad sky130_fd_pr__diode_pw2nd_05v5 area=72 perim=36  $ 12 x 6 um, 78 fF at 0.5 V reverse
Xdiode_high pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=144 perim=48  $ 12 x 12 um, 77 fF at 1.3 V reverse

Cpad_metal pad vss 45f  $ pad metal and stack to the diodes, parasitic estimate

.ends pad_esd
