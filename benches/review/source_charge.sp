* Input source charge over whole cycles against rising edges only
.param per=100n
Vclk in 0 PULSE(0 1.2 10n 100p 100p {per/2-100p} {per})
Cpin in 0 5f
.control
set num_threads=1
tran 10p 410n
meas tran qnet integ i(vclk) from=10n to=410n
meas tran qrise integ i(vclk) from=10n to=11n
print qnet qrise
.endc
.end
