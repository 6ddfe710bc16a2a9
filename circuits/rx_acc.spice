* rx_acc: AC coupling of the forwarded clock between rx_sdc2 and the first LA stage
.subckt rx_acc inp inn outp outn vdd vss

* series MIM, 250 fF against 15 fF of LA input keeps 0.94 of the swing
* The bottom plate (c1) faces rx_sdc2 to put its parasitic on the driven side.
XCP outp inp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCN outn inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* bias resistors, 29 kohm with 265 fF puts the corner near 20 MHz
XRP vcm outp vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XRN vcm outn vss sky130_fd_pr__res_xhigh_po_0p35 l=4

* common-mode divider, 1/6 of the supply below vdd (1.50 V at tt)
XRT vdd vcm vss sky130_fd_pr__res_xhigh_po_0p35 l=2.7
XRB vcm vss vss sky130_fd_pr__res_xhigh_po_0p35 l=13.6

* divider decoupling
XCD vss vcm vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* wire estimates, the input side includes the MIM bottom plate
Cwip inp vss 4f
Cwin inn vss 4f
Cwop outp vss 1f
Cwon outn vss 1f
.ends rx_acc
