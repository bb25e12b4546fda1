VDDIO ramps and sag with the core rail held below the trip
.include ../spice/ikat_top.spice
.param vdd=3.3 vcore=1.2 vheld=1.00

* VDDIO: 10 us ramp, off, 1 ms ramp, sag to 1.5 V
vdd vddio_src 0 pwl(0 0 10u {vdd} 250u {vdd} 260u 0 300u 0 1300u {vdd} 1500u {vdd} 1510u 1.5 1560u 1.5 1570u {vdd} 1800u {vdd})
rdd vddio_src vddio 1
cdd vddio 0 100n
vcore vcore_src 0 {vheld}
rcore vcore_src vcore 10

* mid trim code, pins following VDDIO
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
rforce force 0 10meg
cforce force 0 1p
xtop vddio vcore 0 t4 t3 t2 t1 t0 ti4 ti3 ti2 ti1 ti0 force force_en por_n cmp_raw cmp_io_raw ikat_top

* core-logic loads
xlpn pn_b por_n 0 0 sg13_lv_nmos w=0.74u l=0.13u
xlpp pn_b por_n vcore vcore sg13_lv_pmos w=1.12u l=0.13u
xlcn cr_b cmp_raw 0 0 sg13_lv_nmos w=0.74u l=0.13u
xlcp cr_b cmp_raw vcore vcore sg13_lv_pmos w=1.12u l=0.13u
xlin ci_b cmp_io_raw 0 0 sg13_lv_nmos w=0.74u l=0.13u
xlip ci_b cmp_io_raw vcore vcore sg13_lv_pmos w=1.12u l=0.13u

.save v(por_n) v(vcore)
.tran 0.2u 1800u 0 1u uic

.control
run
let high = v(por_n) gt 0.5*v(vcore)
meas tran por_high integ high from=0 to=1800u
meas tran por_peak max v(por_n) from=0 to=1800u
let high_us = 1e6*por_high
echo "por_high_us = $&high_us"
echo "por_peak_v = $&por_peak"
.endc
.end
