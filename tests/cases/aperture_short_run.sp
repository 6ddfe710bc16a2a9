short run with the aperture bench's vectors, stopping at 2 ns
Vclk clk 0 pulse(0 1.8 0.2n 40p 40p 460p 1n)
Vpa pa 0 pwl(0 1.5 0.5n 1.5 0.55n 1.7)
Vna na 0 pwl(0 1.7 0.5n 1.7 0.55n 1.5)
Vqa qa 0 pwl(0 0 0.4n 0 0.45n 1.8)
.tran 5p 2n
.end
