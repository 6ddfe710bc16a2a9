* tx_drv: steered push-pull current driver with its pre-driver
.subckt tx_drv din dinb en nbias pbias pad vdd vss

* enable
XIE enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNE enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Park turns every switch off, so both mirrors starve with their drains at the
* rails and no current flows. The mirror gates stay on the bias lines, because
* recharging them at wake would pull the shared bias down for several ns.

* bias filters, 20 kohm, so switching kicks stay off the shared lines
XRFN nbias nlocal vss sky130_fd_pr__res_high_po_0p35 l=20
XRFP pbias plocal vss sky130_fd_pr__res_high_po_0p35 l=20

* Local gate decoupling, about 0.5 pF each. At wake the mirror drains leave the
* rails and kick the gates through Cgd, and the kick scales as 1/C.
XCN vss nlocal vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCP vdd plocal vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wake kick dummies
* At wake both mirror drains leave their rails and hand channel and Cgd charge to
* nlocal and plocal, and through the filters to the die's shared lines. Each dummy
* forms its channel at its mirror's overdrive as the enable switches and takes the
* same charge back.
* 0.21 and 0.23 of the mirrors' gate areas
XBN enb nlocal enb vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
XBP en plocal en vdd sky130_fd_pr__pfet_01v8 w=19.5 l=0.5 ad=5.655 as=5.655 pd=39.58 ps=39.58

* input inverters, small to keep din load near 3 fF
XIA1 ina dinb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIA2 ina dinb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIB1 inb din vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIB2 inb din vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* The NANDs pull down harder than they pull up, so a source switch turns on
* before its partner turns off. The small second-stage devices also set the
* 65 to 80 ps output edges, so do not speed them up.

* gp = nand(ina, en), source to pad
XGP1 gp ina vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XGP2 gp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XGP3 gp ina gpm vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XGP4 gpm en vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* gd = nand(inb, en), source to dummy
XGD1 gd inb vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XGD2 gd en vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XGD3 gd inb gdm vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XGD4 gdm en vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* gn = nor(ina, enb), pad to sink
XGN1 gnm enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGN2 gn ina gnm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGN3 gn ina vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XGN4 gn enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gs = nor(inb, enb), dummy to sink, supplied from vhold
* Wide pull-up because it has only vhold of gate drive.
XGS1 gsm enb vhold vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGS2 gs inb gsm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGS3 gs inb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XGS4 gs enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* source half
* 21 pbias units, not 20, to make up for channel-length modulation at 0.6 V
* across the mirror.
XMP psrc plocal vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=21 mult=21 ad=1.16 as=1.16 pd=8.58 ps=8.58
* switches run saturated with the gate at vss, psrc about 1.2 V on either path
XSP pad gp psrc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSD vss gd psrc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sink half
* 21 nbias units for the same reason. The sink has only about 0.4 V, so the
* pad switch is wide and runs in triode (70 mV drop at 0.5 mA).
XMN nsnk nlocal vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=21 mult=21 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN pad gn nsnk vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The sink dummy is driven only up to vhold so that nsnk stays near 0.35 V on
* the dummy path. A full-swing gate would pull nsnk up to about 1 V and dump
* that charge into the pad at the next edge.
XDN vdd gs nsnk vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vhold replica, two units through a 1/10 copy of XDN over 6.5 kohm
* It stays on in park (50 uA), because vhold would take more than 20 ns to
* recover through its reservoir after a wake.
XRP vhold plocal vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN vhold vhold vrep vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRR vrep vss vss sky130_fd_pr__res_high_po_0p35 l=6.5

* vhold reservoir for the gs gate charge, about 0.8 pF
* MIM, because a 10 x 10 um MOS capacitor here stalled the transient solver.
XCH vhold vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Each switch gate couples into the pad through its overlap capacitance. A
* half-size device on the opposite gate, source and drain on the pad, puts back
* the opposite charge.
XKP pad gd pad vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKN pad gs pad vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
Cwp pad vss 3f
Cwps psrc vss 2f
Cwns nsnk vss 2f
.ends tx_drv
