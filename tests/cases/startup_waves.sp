start-up waveforms with known settling
* xtop.vref overshoots to 0.620 V at 10 us and falls to 0.600 V at 20 us, within 1 mV from 19.5 us
* xtop.ib_cmp rises to 2.400 V at 5 us and on to 2.500 V at 30 us, within 2 mV from 29.5 us
* xtop.ready pulses high from 8 to 9 us and rises for good through 1.5 V at 119.9909 us
* xtop.vbg dips to -0.140 V at 10.7 us
.subckt waves
vvref vref 0 pwl(0 0 10u 0.620 20u 0.600 400u 0.600)
vbias ib_cmp 0 pwl(0 0 5u 2.400 30u 2.500 400u 2.500)
vready ready 0 pwl(0 0 8u 0 8.1u 3.3 9u 3.3 9.1u 0 119.9u 0 120.1u 3.3 400u 3.3)
vvbg vbg 0 pwl(0 0 9u 0.700 10.7u -0.140 13u 0.700 30u 1.042 400u 1.042)
.ends waves
xtop waves
vdd vddio 0 pwl(0 0 10u 3.3)
vpor por_n 0 0
.tran 0.1u 400u
.end
