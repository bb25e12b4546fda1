ramp with known crossings
* v(rail) falls 1.2 V to 0.9 V over 3 ms, crossing 1.080 V at 1.2 ms
* v(out) follows the rail until 1.5 ms, then steps low within 1 us
vrail rail 0 pwl(0 1.2 3m 0.9)
vout out 0 pwl(0 1.2 1.5m 1.05 1.501m 0 3m 0)
rrail rail 0 1k
rout out 0 1k
.tran 10u 3m
.end
