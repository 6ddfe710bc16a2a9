* rx_la: three limiting stages
.subckt rx_la inp inn outp outn g0 g1 en cal nbias vdd vss
* Only the middle stage takes cal. With it off, both inputs of the last stage
* sit at vdd and the slicers see only that stage's mismatch and their own offset.
X1 inp inn mid1p mid1n g0 g1 en vss nbias vdd vss rx_la_stage
X2 mid1p mid1n mid2p mid2n g0 g1 en cal nbias vdd vss rx_la_stage
X3 mid2p mid2n outp outn g0 g1 en vss nbias vdd vss rx_la_last
.ends rx_la
