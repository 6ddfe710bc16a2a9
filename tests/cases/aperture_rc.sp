RC step that the aperture bench's pipe session runs twice, with its source altered between runs
Vin in 0 pwl(0 0 1n 0 1.01n 1)
R1 in out 1k
C1 out 0 1p
.end
