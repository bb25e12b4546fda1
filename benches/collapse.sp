core rail collapsing to 0.6 V at 1 V/us
.include ../spice/ikat_top.spice
.param vdd=3.3 vcore=1.2 vlow=0.6 per_volt=1e-6

* supplies, VDDIO ramped from zero, rail falls through 10 Ohm
vdd vddio_src 0 pwl(0 0 10u {vdd})
rdd vddio_src vddio 1
cdd vddio 0 100n
vcore vcore_src 0 pwl(0 {vcore} 300u {vcore} {300e-6+(vcore-vlow)*per_volt} {vlow} 320u {vlow})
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
.tran 10n 320u 0 1u uic

* delay from the rail passing 1.03 V (50 mV under the nominal trip) to por_n at a third of the floor
.control
run
meas tran passed when v(vcore)=1.03 fall=1 from=300u
meas tran asserted when v(por_n)=0.2 fall=1 from=300u
let delay = 1e6*(asserted - passed)
echo "delay_us = $&delay"
.endc
.end
