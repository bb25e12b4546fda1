power-up with the rail good, for a copy whose reference may rest at zero
.include ../spice/ikat_top.spice
.param vdd=3.3 vcore=1.2

* supplies, VDDIO ramped from zero in 10 us
vdd vddio_src 0 pwl(0 0 10u {vdd})
rdd vddio_src vddio 1
cdd vddio 0 100n
vcore vcore_src 0 pwl(0 0 20u {vcore})
rcore vcore_src vcore 10

* mid trim code, FORCE undriven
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
cforce force 0 1p
xtop vddio vcore 0 t4 t3 t2 t1 t0 ti4 ti3 ti2 ti1 ti0 force force_en por_n cmp_raw cmp_io_raw ikat_top

* core-logic loads
xlpn pn_b por_n 0 0 sg13_lv_nmos w=0.74u l=0.13u
xlpp pn_b por_n vcore vcore sg13_lv_pmos w=1.12u l=0.13u

.save v(por_n) v(xtop.vbg) v(xtop.vref) v(xtop.ready)
.tran 0.1u 600u 0 1u

.control
run
meas tran por_max_v max v(por_n) from=20u to=600u
meas tran vbg_end_v avg v(xtop.vbg) from=580u to=600u
meas tran vref_end_v avg v(xtop.vref) from=580u to=600u
meas tran ready_end_v avg v(xtop.ready) from=580u to=600u
.endc
.end
