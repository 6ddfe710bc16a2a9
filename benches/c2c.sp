c2c: rx_c2c delay and high-time error at 1 GHz, driven by an LA stage, loaded by rx_dline's input

* supply and bias
Vsup vdd 0 {vdd}
Xbias 0 nbias pbias vref vdd 0 bias_gen

* 1 GHz differential clock at rx_acc's output level, 150 mV a side, 40 ps edges behind 1 kohm
* The first high segment is a quarter period long, so the clock's running mean is zero
* from the start and the coupling inside rx_c2c starts settled.
Vinp drive_p 0 pwl(0 {5*vdd/6} 20p {5*vdd/6 + 0.075} 230p {5*vdd/6 + 0.075} 270p {5*vdd/6 - 0.075}
+ 730p {5*vdd/6 - 0.075} 770p {5*vdd/6 + 0.075} 1230p {5*vdd/6 + 0.075} 1270p {5*vdd/6 - 0.075}) r=270p
Vinn drive_n 0 pwl(0 {5*vdd/6} 20p {5*vdd/6 - 0.075} 230p {5*vdd/6 - 0.075} 270p {5*vdd/6 + 0.075}
+ 730p {5*vdd/6 + 0.075} 770p {5*vdd/6 - 0.075} 1230p {5*vdd/6 - 0.075} 1270p {5*vdd/6 + 0.075}) r=270p
Rinp drive_p lap 1k
Rinn drive_n lan 1k

* second clock LA stage at code 10, then the device under test
Xla lap lan inp inn 0 vdd vdd 0 nbias vdd 0 rx_la_stage
Xdut inp inn out outb vdd 0 rx_c2c

* rx_dline's input: its retiming clock pair with the latch clock pins, and the first
* cell with its load off as at code 64
Xdclk out ck ckb vdd 0 rx_dclk
Cck ck 0 30f
Xcell out cell_out vdd vdd 0 rx_dcell
Ccell cell_out 0 10f
Coutb outb 0 2f

.options method=gear
.save v(vdd) v(inp) v(inn) v(out) v(outb)

.control
set num_threads=1
tran 2p 12.8n 0 10p
let half = v(vdd)[0] / 2
let diff = v(inp) - v(inn)

* four periods from 8 ns, when the input coupling has settled within about 1 ps
meas tran up1 when v(out)=$&half rise=1 from=8n
meas tran up2 when v(out)=$&half rise=2 from=8n
meas tran up3 when v(out)=$&half rise=3 from=8n
meas tran up4 when v(out)=$&half rise=4 from=8n
meas tran down1 when v(out)=$&half fall=1 from=$&up1
meas tran down2 when v(out)=$&half fall=1 from=$&up2
meas tran down3 when v(out)=$&half fall=1 from=$&up3
meas tran down4 when v(out)=$&half fall=1 from=$&up4

* the input crossings that led to the first output edges, within one period before them
let rise_search = up1 - 1n
let fall_search = down1 - 1n
meas tran in_up when diff=0 rise=last from=$&rise_search to=$&up1
meas tran in_down when diff=0 fall=last from=$&fall_search to=$&down1

let high_ps = 1e12 * (down1 - up1 + down2 - up2 + down3 - up3 + down4 - up4) / 4
let period_ps = 1e12 * (up4 - up1) / 3
let duty_error_ps = abs(high_ps - period_ps / 2)
let rise_delay_ps = 1e12 * (up1 - in_up)
let fall_delay_ps = 1e12 * (down1 - in_down)
print duty_error_ps high_ps period_ps rise_delay_ps fall_delay_ps
.endc

.end
