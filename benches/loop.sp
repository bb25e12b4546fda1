IKAT bandgap loop gain, Tian double injection at the amplifier output
.include ../spice/ikat_bias.spice
.include ../spice/ikat_bgcore.spice
.include ../spice/ikat_ea.spice

* Supply, 100 nF of board decoupling behind 1 Ohm
vdd vddio_src 0 {vdd}
rdd vddio_src vddio 1
cdd vddio 0 100n

* Bias, with the comparator and level-shifter taps loaded as in the monitor
xbias vddio 0 ib_ea ib_cmp ib_lvl ready ikat_bias
xloadcmp ib_cmp ib_cmp vddio vddio sg13_hv_pmos w=2u l=8u
xloadlvl ib_lvl ib_lvl vddio vddio sg13_hv_pmos w=2u l=8u
xloadready 0 ready 0 0 sg13_hv_nmos w=1u l=0.45u

* Amplifier and core, probe between ea out and vbg
xea vddio 0 va vb eaout ib_ea ikat_ea
vprobe vbg eaout dc 0 ac 1
iprobe 0 eaout dc 0 ac 0
xcore vddio 0 vbg va vb vref ikat_bgcore

* Comparator input gate on vref
xloadref vddio vref vddio vddio sg13_hv_pmos w=4u l=2u

.control
save v(eaout) v(vbg) i(vprobe) v(va) v(vb) v(vref) v(xcore.kick)
* Fall back to a 300 us transient when Newton, gmin and source stepping fail,
* since the default 10 us leaves vref unsettled. Keep the supply ramp off here
* because ngspice then returns a null AC solution.
optran 1 1 1 100n 300u 0
op
echo "op_vbg_v = $&v(vbg)"
echo "op_kick_v = $&v(xcore.kick)"
let op_va_minus_vb_mv = 1e3*(v(va) - v(vb))
echo "op_va_minus_vb_mv = $&op_va_minus_vb_mv"

* Run 1, voltage injection
ac dec 20 0.1 1g
let tv = -v(eaout)/v(vbg)

* Run 2, current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 0.1 1g
let iab = -i(vprobe)
let ti = -(iab - 1)/iab

* Combine the two runs
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(tloop)
let tph = 180/pi*cph(tloop)
meas ac unity_hz when tmag=1 fall=1
meas ac phase_deg find tph at=unity_hz
let phase_margin_deg = 180 + phase_deg
let gain_db = db(tmag[0])
let unity_mhz = unity_hz/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "gain_db = $&gain_db"
echo "unity_mhz = $&unity_mhz"
.endc
.end
