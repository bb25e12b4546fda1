core rail ramp with VDDIO up and FORCE held at 0.7 V
.include ../spice/ikat_top.spice
.param vdd=3.3 vcore=1.2

* VDDIO up first, then VCORE ramped over 1 ms from zero
vdd vddio_src 0 pwl(0 0 10u {vdd})
rdd vddio_src vddio 1
cdd vddio 0 100n
vcore vcore_src 0 pwl(0 0 300u 0 1300u {vcore} 1400u {vcore})
rcore vcore_src vcore 10

* mid trim code, FORCE driven, test mode off
rt4 vddio_src t4 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
rti4 vddio_src ti4 1k
rti3 ti3 0 1k
rti2 ti2 0 1k
rti1 ti1 0 1k
rti0 ti0 0 1k
rfe force_en 0 1k
vforce force_src 0 0.7
rforce force_src force 1k
xtop vddio vcore 0 t4 t3 t2 t1 t0 ti4 ti3 ti2 ti1 ti0 force force_en por_n cmp_raw cmp_io_raw ikat_top

* core-logic loads
xlpn pn_b por_n 0 0 sg13_lv_nmos w=0.74u l=0.13u
xlpp pn_b por_n vcore vcore sg13_lv_pmos w=1.12u l=0.13u
xlcn cr_b cmp_raw 0 0 sg13_lv_nmos w=0.74u l=0.13u
xlcp cr_b cmp_raw vcore vcore sg13_lv_pmos w=1.12u l=0.13u
xlin ci_b cmp_io_raw 0 0 sg13_lv_nmos w=0.74u l=0.13u
xlip ci_b cmp_io_raw vcore vcore sg13_lv_pmos w=1.12u l=0.13u

.save v(por_n) v(vcore)
.tran 0.2u 1400u 0 1u uic

.control
run
let high = (v(por_n) gt 0.5*v(vcore)) * (v(vcore) gt 0.4) * (v(vcore) lt 1.062)
meas tran por_high integ high from=0 to=1400u
meas tran release when v(por_n)=0.6 rise=1
meas tran release_rail find v(vcore) at=release
let high_us = 1e6*por_high
let release_mv = 1e3*release_rail
echo "por_high_us = $&high_us"
echo "release_mv = $&release_mv"
.endc
.end
