Steps bench data written by ngspice for the event script
.param vdd=1.8
.csparam vdd={vdd}

* Requests with known latencies
vreq_on0 on0 0 pwl(0 0 1.4m 0 1.40001m {vdd} 1.402m {vdd} 1.40201m 0)
vreq_on1 on1 0 pwl(0 0 1.7m 0 1.70001m {vdd} 1.702m {vdd} 1.70201m 0)
vreq_on2 on2 0 pwl(0 0 2.0m 0 2.00001m {vdd} 2.002m {vdd} 2.00201m 0)
vreq_on3 on3 0 pwl(0 0 2.3m 0 2.30001m {vdd} 2.302m {vdd} 2.30201m 0)
vreq_off0 off0 0 pwl(0 0 8.2m 0 8.20001m {vdd} 8.202m {vdd} 8.20201m 0)
vreq_off1 off1 0 pwl(0 0 8.4m 0 8.40001m {vdd} 8.402m {vdd} 8.40201m 0)
vreq_off2 off2 0 pwl(0 0 8.6m 0 8.60001m {vdd} 8.602m {vdd} 8.60201m 0)
vreq_off3 off3 0 pwl(0 0 8.8m 0 8.80001m {vdd} 8.802m {vdd} 8.80201m 0)
r0 on0 0 1meg
r1 on1 0 1meg
r2 on2 0 1meg
r3 on3 0 1meg
r4 off0 0 1meg
r5 off1 0 1meg
r6 off2 0 1meg
r7 off3 0 1meg

.control
set wr_singlescale
set wr_vecnames
tran 1u 13m
let req_on0 = v(on0)
let req_on1 = v(on1)
let req_on2 = v(on2)
let req_on3 = v(on3)
let req_off0 = v(off0)
let req_off1 = v(off1)
let req_off2 = v(off2)
let req_off3 = v(off3)
wrdata waves.txt req_on0 req_on1 req_on2 req_on3 req_off0 req_off1 req_off2 req_off3
echo "vdd $&vdd" > stimulus.txt
echo "t_up 1e-3" >> stimulus.txt
echo "t_down 8e-3" >> stimulus.txt
echo "window 5e-3" >> stimulus.txt
.endc
.end
