Resistive divider at its operating point and in a DC sweep
V1 in 0 1.8
R1 in out 1k
R2 out 0 2k

.control
set num_threads=1
.endc

.op
.dc V1 0 1.8 0.6
.end
