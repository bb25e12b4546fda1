* ikat_bias block testbench

* supply through 1 ohm with 100 nF of board decoupling, 10 us ramp, a slow triangle through the lockout,
* then a fall to 1.5 V at 330 mV/us once ready is back
vsup sup 0 pwl(0 0 10u {vdd} 400u {vdd} 900u 2.0 1400u {vdd} 1600u {vdd} {1600u + (vdd - 1.5)/330k} 1.5 1650u 1.5)
rsup sup vddio 1
csup vddio 0 100n
x1 vddio 0 ib_ea ib_cmp ib_io ib_lvl ready ikat_bias

* consumers, diode-connected pmos from vddio
xlea pea pea vddio vddio sg13_hv_pmos w=4u l=4u
vmea pea ib_ea 0
xlcmp pcmp pcmp vddio vddio sg13_hv_pmos w=4u l=4u
vmcmp pcmp ib_cmp 0
xlio pio pio vddio vddio sg13_hv_pmos w=4u l=4u
vmio pio ib_io 0
xllvl plvl plvl vddio vddio sg13_hv_pmos w=1u l=4u
vmlvl plvl ib_lvl 0

* ready drives one hv inverter
xrip rdn ready vddio vddio sg13_hv_pmos w=1u l=0.5u
xrin rdn ready 0 0 sg13_hv_nmos w=0.5u l=0.5u

* second copy, outputs forced and ramped slowly from 1.5 to 2.8 V
vsup2 sup2 0 pwl(0 0 10u {vdd})
rsup2 sup2 vddio2 1
csup2 vddio2 0 100n
x2 vddio2 0 d_ea d_cmp d_io d_lvl ready2 ikat_bias
xrip2 rdn2 ready2 vddio2 vddio2 sg13_hv_pmos w=1u l=0.5u
xrin2 rdn2 ready2 0 0 sg13_hv_nmos w=0.5u l=0.5u
vdrv drv 0 pwl(0 1.5 100u 1.5 370u 2.8)
vdea drv d_ea 0
vdcmp drv d_cmp 0
vdio drv d_io 0
vdlvl drv d_lvl 0

* tighter truncation-error control, because the lockout's regenerative edge stalls the default step control at some corners
.option trtol=1

.control
set num_threads=1

* the operating point is taken late in the transient, because a failed op falls back to vddio = 0
save v(vddio) v(ready) v(x1.nz) v(x1.g) i(vmea) i(vmcmp) i(vmio) i(vmlvl) i(vsup) i(vdea) i(vdcmp) i(vdio) i(vdlvl)
tran 0.1u 1650u 0 0.4u

* steady state at vdd, timer run
meas tran ib_ea_a find i(vmea) at=390u
meas tran ib_cmp_a find i(vmcmp) at=390u
meas tran ib_io_a find i(vmio) at=390u
meas tran ib_lvl_a find i(vmlvl) at=390u
meas tran isup_a find i(vsup) at=390u
let ib_ea_ua = ib_ea_a*1e6
let ib_cmp_ua = ib_cmp_a*1e6
let ib_io_ua = ib_io_a*1e6
let ib_lvl_ua = ib_lvl_a*1e6
let iddio_bias_ua = -isup_a*1e6 - ib_ea_ua - ib_cmp_ua - ib_io_ua - ib_lvl_ua
print ib_ea_ua ib_cmp_ua ib_io_ua ib_lvl_ua iddio_bias_ua

* output current change over 1.5 to 2.8 V of drain voltage
meas tran dea_lo_a find i(vdea) at=100u
meas tran dea_hi_a find i(vdea) at=390u
meas tran dcmp_lo_a find i(vdcmp) at=100u
meas tran dcmp_hi_a find i(vdcmp) at=390u
meas tran dio_lo_a find i(vdio) at=100u
meas tran dio_hi_a find i(vdio) at=390u
meas tran dlvl_lo_a find i(vdlvl) at=100u
meas tran dlvl_hi_a find i(vdlvl) at=390u
let ib_ea_dv_pct = 100*abs(dea_hi_a/dea_lo_a - 1)
let ib_cmp_dv_pct = 100*abs(dcmp_hi_a/dcmp_lo_a - 1)
let ib_io_dv_pct = 100*abs(dio_hi_a/dio_lo_a - 1)
let ib_lvl_dv_pct = 100*abs(dlvl_hi_a/dlvl_lo_a - 1)
print ib_ea_dv_pct ib_cmp_dv_pct ib_io_dv_pct ib_lvl_dv_pct

* start-up and settle timer
let err = abs(i(vmea)/ib_ea_a - 1)
meas tran t_settle_s when err=0.01 fall=last from=0 to=390u
meas tran t_ready_s when v(ready)=1.5 rise=1
meas tran t_good_s when v(x1.g)=1.0 fall=last from=0 to=390u
meas tran ready_max_ramp_v max v(ready) from=0 to=10u
let settle_us = t_settle_s*1e6
let ready_us = t_ready_s*1e6
let timer_us = (t_ready_s - t_good_s)*1e6
print settle_us ready_us timer_us ready_max_ramp_v

* lockout under the triangle
meas tran uvlo_fall_v find v(vddio) when v(x1.nz)=1.0 fall=1 from=400u
meas tran uvlo_rise_v find v(vddio) when v(x1.nz)=1.0 rise=1 from=900u
meas tran ready_fall_v find v(vddio) when v(ready)=1.0 fall=1 from=400u
let uvlo_hyst_mv = (uvlo_rise_v - uvlo_fall_v)*1e3
print uvlo_rise_v uvlo_fall_v uvlo_hyst_mv ready_fall_v

* ready after a fast fall, from the crossing of the slow falling threshold
meas tran ready_back_v find v(ready) at=1599u
meas tran fast_cross_s when v(vddio)=uvlo_fall_v fall=1 from=1600u
meas tran fast_ready_s when v(ready)=1.0 fall=1 from=1600u
let ready_fall_delay_us = (fast_ready_s - fast_cross_s)*1e6
print ready_back_v ready_fall_delay_us
.endc

.end
