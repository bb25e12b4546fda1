IKAT bandgap reference, operating point and start-up from a VDDIO ramp
.include ../spice/ikat_bias.spice
.include ../spice/ikat_bgcore.spice
.include ../spice/ikat_ea.spice

* Supply, ramped over 10 us for the transient below, 100 nF of board decoupling behind 1 Ohm
vdd vddio_src 0 dc {vdd}
rdd vddio_src vddio 1
cdd vddio 0 100n
vmeterea vddio vddea 0
vmetercore vddio vddcore 0

* Bias, with the comparator and level-shifter taps loaded as in the monitor
xbias vddio 0 ib_ea ib_cmp ib_io ib_lvl ready ikat_bias
xloadcmp ib_cmp ib_cmp vddio vddio sg13_hv_pmos w=2u l=8u
xloadlvl ib_lvl ib_lvl vddio vddio sg13_hv_pmos w=2u l=8u
xloadready 0 ready 0 0 sg13_hv_nmos w=1u l=0.45u

* Amplifier and core
xea vddea 0 va vb vbg ib_ea ikat_ea
xcore vddcore 0 vbg va vb vref ikat_bgcore

* Comparator input gate on vref
xloadref vddio vref vddio vddio sg13_hv_pmos w=4u l=2u

.control
save v(vddio) v(vbg) v(va) v(vb) v(vref) i(vmeterea) i(vmetercore) v(xcore.kick)

* Operating point
* Fall back to a 10 us supply ramp held for 300 us when Newton, gmin and source
* stepping fail, since the default 10 us transient leaves vref unsettled.
optran 1 1 1 2u 300u 10u
op
let vbg_v = v(vbg)
let vref_v = v(vref)
let va_minus_vb_mv = 1e3*(v(va) - v(vb))
let iddio_ref_ua = 1e6*(i(vmeterea) + i(vmetercore))
echo "vbg_v = $&vbg_v"
echo "vref_v = $&vref_v"
echo "va_minus_vb_mv = $&va_minus_vb_mv"
echo "iddio_ref_ua = $&iddio_ref_ua"

* Ramp VDDIO from zero and wait for vref to settle
let vsupply = v(vddio)
alter @vdd[pwl] = [ 0 0 10u $&vsupply ]
tran 20n 150u 0 100n
let vref_final = v(vref)[length(v(vref)) - 1]
let vref_error = abs(v(vref) - vref_final)
meas tran settle_s when vref_error=1m cross=last
let settle_us = settle_s*1e6
let startup_off_na = 1e9*i(vmetercore)[length(v(vref)) - 1]
let tran_vref_v = vref_final
echo "settle_us = $&settle_us"
echo "startup_off_na = $&startup_off_na"
echo "tran_vref_v = $&tran_vref_v"
.endc
.end
