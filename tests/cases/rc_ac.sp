RC low-pass with its corner at 159.15 MHz
V1 in 0 AC 1
R1 in out 1k
C1 out 0 1p

.control
set num_threads=1
.endc

.ac dec 20 1e6 1e10
.end
