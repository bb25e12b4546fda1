IKAT comparator testbench
.include ../spice/ikat_comparator.spice

.param ibias=1u
.param vref=0.6
.param over=20m
.param under=15.6m

* supplies and bias sink
vdd vddio 0 {vdd}
vload vload 0 {vdd}
iib ib 0 {ibias}

* vref as the bandgap tap presents it
vref refsrc 0 {vref}
rref refsrc inn 270k
cref inn 0 5p

* vsense through the divider impedance
* The step at 20 us gives the delay. The ramps run at 0.025 mV/us, up over
* +5 to +23 mV from 31 to 751 us and down over +4 to -4 mV from 761 to 1081 us.
vin insrc 0 pwl(0 {vref+over} 20u {vref+over} 20.01u {vref-under}
+ 30u {vref-under} 31u {vref+5m} 751u {vref+23m}
+ 760u {vref+23m} 761u {vref+4m} 1081u {vref-4m}
+ 1084u {vref-4m} 1085u {vref+2*over})
rin insrc inp 300k

* ready low from 1090 to 1100 us
vrdy rdysrc 0 pwl(0 {vdd} 1090u {vdd} 1090.02u 0 1100u 0 1100.02u {vdd})
rrdy rdysrc ready 1k

xdut vddio 0 inp inn ready ib 0 0 ok_hv cmp_hv ikat_comparator

* VDDIO channel's instance, its Rh tap open, on its own copy of the inputs
iibio ibio 0 {ibias}
rrefio refsrc innio 270k
crefio innio 0 5p
rinio insrc inpio 505k
xio vddio 0 inpio innio ready ibio 0 htapio okio_hv cmpio_hv ikat_comparator
xmplio cmplio cmpio_hv vload vload sg13_hv_pmos w=2u l=0.5u
xmnlio cmplio cmpio_hv 0 0 sg13_hv_nmos w=1u l=0.5u

* next-stage gates, two inverters on ok_hv and one on cmp_hv as in ikat_levels
xmpl1 okl1 ok_hv vload vload sg13_hv_pmos w=2u l=0.5u
xmnl1 okl1 ok_hv 0 0 sg13_hv_nmos w=1u l=0.5u
xmpl2 okl2 ok_hv vload vload sg13_hv_pmos w=1u l=0.5u
xmnl2 okl2 ok_hv 0 0 sg13_hv_nmos w=0.5u l=0.5u
xmpl3 cmpl cmp_hv vload vload sg13_hv_pmos w=2u l=0.5u
xmnl3 cmpl cmp_hv 0 0 sg13_hv_nmos w=1u l=0.5u

.save v(inp) v(inn) v(ok_hv) v(cmp_hv) v(inpio) v(innio) v(cmpio_hv) v(vddio) i(vdd)

* The falling decision stalled at fast_hot without a larger gmin and 1e12 Ohm from every node (10 pA at 1 V)
.options gmin=1e-11 rshunt=1e12

.control
echo "comparator: transient to 1105 us"
tran 10n 1105u 0 1u
let half = v(vddio)[0]/2
let diff = v(inp) - v(inn)
let ibias = @iib[dc]

* measure the delay after the step
meas tran tdelay when v(ok_hv)=$&half fall=1 from=20u
let delay_us = (tdelay - 20e-6)*1e6

* measure the decisions under the slow ramps
meas tran trise when v(cmp_hv)=$&half rise=1 from=30u
meas tran tfall when v(cmp_hv)=$&half fall=1 from=760u
meas tran rise_diff find diff at=$&trise
meas tran fall_diff find diff at=$&tfall
let rise_mv = rise_diff*1e3
let fall_mv = fall_diff*1e3
let hysteresis_mv = rise_mv - fall_mv
let hysteresis_rail_mv = hysteresis_mv/0.5556

* measure the VDDIO channel's hysteresis under the same ramps
let diffio = v(inpio) - v(innio)
meas tran trise_io when v(cmpio_hv)=$&half rise=1 from=30u
meas tran tfall_io when v(cmpio_hv)=$&half fall=1 from=760u
meas tran rise_diff_io find diffio at=$&trise_io
meas tran fall_diff_io find diffio at=$&tfall_io
let hysteresis_io_mv = (rise_diff_io - fall_diff_io)*1e3
let hysteresis_io_rail_mv = hysteresis_io_mv/0.2182

* average the supply current with the rail good and with it bad, per instance
meas tran idd_good avg i(vdd) from=15u to=20u
meas tran idd_bad avg i(vdd) from=25u to=30u
let iddio_good_ua = (-idd_good - 2*ibias)*1e6/2
let iddio_bad_ua = (-idd_bad - 2*ibias)*1e6/2
let iddio_cmp_ua = iddio_good_ua
if iddio_bad_ua > iddio_good_ua
  let iddio_cmp_ua = iddio_bad_ua
end

* count cmp_hv edges, 4 for a run without chatter
let high = v(cmp_hv) gt half
let points = length(high)
let steps = abs(high[1,points-1] - high[0,points-2])
let cmp_edges = mean(steps)*(points-1)

* check the ready gating
meas tran ok_ready_high min v(ok_hv) from=1087u to=1090u
meas tran ok_ready_low max v(ok_hv) from=1093u to=1100u

echo "fall_mv = $&fall_mv"
echo "rise_mv = $&rise_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "hysteresis_rail_mv = $&hysteresis_rail_mv"
echo "hysteresis_io_mv = $&hysteresis_io_mv"
echo "hysteresis_io_rail_mv = $&hysteresis_io_rail_mv"
echo "delay_us = $&delay_us"
echo "iddio_good_ua = $&iddio_good_ua"
echo "iddio_bad_ua = $&iddio_bad_ua"
echo "iddio_cmp_ua = $&iddio_cmp_ua"
echo "cmp_edges = $&cmp_edges"
echo "ok_ready_high_v = $&ok_ready_high"
echo "ok_ready_low_v = $&ok_ready_low"
.endc
.end
