RC step with a 1 ns time constant
V1 in 0 PWL(0 0 1n 0 1.001n 1)
R1 in out 1k
C1 out 0 1p

.control
set num_threads=1
.endc

.tran 1p 8n 0 2p
.end
