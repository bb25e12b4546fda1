divider tap ratio and trip step
.include ../spice/ikat_divider.spice
.include ../spice/ikat_iodiv.spice
.param vdd=3.3 vcore=1.2 code=16
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* supplies and static trim pins
vdd vddio 0 {vdd}
vcore vcore_src 0 {vcore}
rcore vcore_src vcore 10
vt4 t4 0 {b4*vdd}
vt3 t3 0 {b3*vdd}
vt2 t2 0 {b2*vdd}
vt1 t1 0 {b1*vdd}
vt0 t0 0 {b0*vdd}
vforce_en force_hv 0 0
xdut vcore 0 vddio t4 t3 t2 t1 t0 force force_hv vsense ikat_divider

* VDDIO channel's divider at the same code, from its own supply
vio vio 0 {vdd}
vti4 ti4 0 {b4*vdd}
vti3 ti3 0 {b3*vdd}
vti2 ti2 0 {b2*vdd}
vti1 ti1 0 {b1*vdd}
vti0 ti0 0 {b0*vdd}
xio vio 0 ti4 ti3 ti2 ti1 ti0 vsense_io ikat_iodiv
xmloadio 0 vsense_io 0 vio sg13_hv_pmos w=4u l=2u

* comparator input and pad loads
xmload 0 vsense 0 vddio sg13_hv_pmos w=4u l=2u
cpad force 0 1p

.control
op
let trip = 0.6*v(vcore)/v(vsense)
echo "trip16_v = $&trip"
set trip16 = $&trip
let io_trip = 0.6*v(vio)/v(vsense_io)
echo "io_trip16_v = $&io_trip"
alterparam code=0
reset
op
let trip = 0.6*v(vcore)/v(vsense)
echo "trip0_v = $&trip"
set trip0 = $&trip
let io_trip = 0.6*v(vio)/v(vsense_io)
echo "io_trip0_v = $&io_trip"
set io_trip0 = $&io_trip
alterparam code=31
reset
op
let trip = 0.6*v(vcore)/v(vsense)
echo "trip31_v = $&trip"
let step = 1000*(trip - $trip0)/31
echo "step_mv = $&step"
let io_trip = 0.6*v(vio)/v(vsense_io)
echo "io_trip31_v = $&io_trip"
let io_step = 1000*(io_trip - $io_trip0)/31
echo "io_step_mv = $&io_step"
.endc
.end
