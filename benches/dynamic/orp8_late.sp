* ulm_orp8_x1 CLK to Y fall with its input falling late in the precharge
* Each pair of cycles sets Y with A0 and clears it again, A0 falling d after the closing
* edge. d = 0 is the move that Liberty and signoff arcs take, the others are where the
* P-blocks of a pipeline leave it.
* gear, because the trapezoidal rule stopped on "timestep too small" at a source corner
.options method=gear
.param tedge=167p
Vdd vdd 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 5n {tedge} {tedge} {5n-tedge} 10n)

* INPUT
* rises 3 ns before opening edges 1, 3, 5 and 7, falls 0, 0.5, 1.5 and 2.5 ns after
* closing edges 1, 3, 5 and 7
Va0 a0 0 PWL(0 0 1.95n 0 2.05n {vdd} 9.95n {vdd} 10.05n 0
+ 21.95n 0 22.05n {vdd} 30.45n {vdd} 30.55n 0
+ 41.95n 0 42.05n {vdd} 51.45n {vdd} 51.55n 0
+ 61.95n 0 62.05n {vdd} 72.45n {vdd} 72.55n 0)

xdut a0 0 0 0 0 0 0 0 clk y vdd 0 ulm_orp8_x1
Cload y 0 4f

.control
set num_threads=1
tran 5p 80n
let cf = v(clk)/v(vdd)
let yf = v(y)/v(vdd)
meas tran d_edge trig cf val=0.5 rise=2 targ yf val=0.5 fall=1
meas tran d_late05 trig cf val=0.5 rise=4 targ yf val=0.5 fall=2
meas tran d_late15 trig cf val=0.5 rise=6 targ yf val=0.5 fall=3
meas tran d_late25 trig cf val=0.5 rise=8 targ yf val=0.5 fall=4
let late = d_late05
if d_late15 > late
  let late = d_late15
end
if d_late25 > late
  let late = d_late25
end
let late_ratio = late / d_edge
print late_ratio
.endc
.end
