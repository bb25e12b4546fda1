supply current of the whole monitor, idle
.include ../spice/ikat_top.spice
.param vdd=3.3 vcore=1.2

* supplies, VDDIO ramped from zero
vdd vddio_src 0 pwl(0 0 10u {vdd})
rdd vddio_src vddio 1
cdd vddio 0 100n
vcore vcore_src 0 {vcore}
rcore vcore_src vcore 10

* mid trim code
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

* idle after power-up, since a failed operating point falls back to a transient one silently
.save i(vdd) i(vcore) v(por_n)
.tran 0.1u 400u 0 1u uic

.control
run
meas tran idd avg i(vdd) from=350u to=400u
meas tran icore avg i(vcore) from=350u to=400u
meas tran por_end find v(por_n) at=400u
let iddio = -1e6*idd
let ivcore = -1e6*icore
echo "iddio_ua = $&iddio"
echo "icore_ua = $&ivcore"
echo "por_n_v = $&por_end"
.endc
.end
