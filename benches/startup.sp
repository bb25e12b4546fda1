startup from a 10 us VDDIO ramp
.include ../spice/ikat_top.spice
.param vdd=3.3 vcore=1.2

* supplies, VDDIO ramped from zero
vdd vddio_src 0 pwl(0 0 10u {vdd})
rdd vddio_src vddio 1
cdd vddio 0 100n
vcore vcore_src 0 {vcore}
rcore vcore_src vcore 10

* mid trim code at VDDIO levels
rt4 vddio_src t4 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
rfe force_en 0 1k
rforce force 0 10meg
cforce force 0 1p
xtop vddio vcore 0 t4 t3 t2 t1 t0 force force_en por_n cmp_raw ikat_top

* core-logic loads
xlpn pn_b por_n 0 0 sg13_lv_nmos w=0.74u l=0.13u
xlpp pn_b por_n vcore vcore sg13_lv_pmos w=1.12u l=0.13u
xlcn cr_b cmp_raw 0 0 sg13_lv_nmos w=0.74u l=0.13u
xlcp cr_b cmp_raw vcore vcore sg13_lv_pmos w=1.12u l=0.13u

.save v(vddio) v(xtop.vref) v(xtop.vbg) v(xtop.ib_cmp) v(xtop.ready) v(por_n)
.tran 0.1u 400u 0 0.5u uic

.control
run
* keep the waveform for the datasheet's start-up plot
write startup.raw v(vddio) v(xtop.vref) v(xtop.vbg) v(xtop.ready) v(por_n)
meas tran vref_end avg v(xtop.vref) from=380u to=400u
meas tran ib_end avg v(xtop.ib_cmp) from=380u to=400u
let vref_error = abs(v(xtop.vref) - vref_end)
let bias_error = abs(v(xtop.ib_cmp) - ib_end)
meas tran vref_settled when vref_error=1m cross=last
meas tran bias_settled when bias_error=2m cross=last
meas tran ready_rise when v(xtop.ready)=1.5 rise=last
let settle = 1e6*max(vref_settled, bias_settled)
let ready_us = 1e6*ready_rise
let ready_margin = ready_us - settle
echo "settle_us = $&settle"
echo "ready_us = $&ready_us"
echo "ready_margin_us = $&ready_margin"
.endc
.end
