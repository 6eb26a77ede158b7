* ulm_andp4_x1 CLK to Y rise with its input rising late in the precharge
* The dual of the N-block bench. Each pair of cycles clears Y with A0 low and sets it
* again, A0 rising d after the closing edge. d = 0 is the move that Liberty and signoff
* arcs take.
* gear, because the trapezoidal rule stopped on "timestep too small" at a source corner
.options method=gear
.param tedge=167p
Vdd vdd 0 {vdd}
Vclk clk 0 PULSE({vdd} 0 5n {tedge} {tedge} {5n-tedge} 10n)

* INPUT
* falls 3 ns before opening edges 1, 3, 5 and 7, rises 0, 0.5, 1.5 and 2.5 ns after
* closing edges 1, 3, 5 and 7
Va0 a0 0 PWL(0 {vdd} 1.95n {vdd} 2.05n 0 9.95n 0 10.05n {vdd}
+ 21.95n {vdd} 22.05n 0 30.45n 0 30.55n {vdd}
+ 41.95n {vdd} 42.05n 0 51.45n 0 51.55n {vdd}
+ 61.95n {vdd} 62.05n 0 72.45n 0 72.55n {vdd})

xdut a0 vdd vdd vdd clk y vdd 0 ulm_andp4_x1
Cload y 0 3f

.control
set num_threads=1
tran 5p 80n
let cf = v(clk)/v(vdd)
let yf = v(y)/v(vdd)
meas tran d_edge trig cf val=0.5 fall=2 targ yf val=0.5 rise=1
meas tran d_late05 trig cf val=0.5 fall=4 targ yf val=0.5 rise=2
meas tran d_late15 trig cf val=0.5 fall=6 targ yf val=0.5 rise=3
meas tran d_late25 trig cf val=0.5 fall=8 targ yf val=0.5 rise=4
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
