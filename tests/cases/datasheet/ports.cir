* ports of a small cell
.subckt demo d0 d1 d2 ck1 ck1b ck2 ck4
+ trim0 trim1 en vdd vss
X1 d0 d1 vdd vss other
.ends demo
