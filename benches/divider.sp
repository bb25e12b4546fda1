divider tap ratio and trip step
.include ../spice/ikat_divider.spice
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

* comparator input and pad loads
xmload 0 vsense 0 vddio sg13_hv_pmos w=4u l=2u
cpad force 0 1p

.control
op
let trip = 0.6*v(vcore)/v(vsense)
echo "trip16_v = $&trip"
set trip16 = $&trip
alterparam code=0
reset
op
let trip = 0.6*v(vcore)/v(vsense)
echo "trip0_v = $&trip"
set trip0 = $&trip
alterparam code=31
reset
op
let trip = 0.6*v(vcore)/v(vsense)
echo "trip31_v = $&trip"
let step = 1000*(trip - $trip0)/31
echo "step_mv = $&step"
.endc
.end
