* rx_afe: receive front end, RGC with its replica and the first converter stage
.subckt rx_afe in outp outn vref nbias pbias vdd vss
Xrgc in rgc_out vref nbias pbias vdd vss rx_rgc
Xrep rep_in rep_out vref nbias pbias vdd vss rx_rgc_rep
Xsdc1 rgc_out rep_out outp outn nbias vdd vss rx_sdc1
.ends rx_afe
