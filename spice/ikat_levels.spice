* IKAT level shifters
.subckt ikat_levels vddio vcore vss ib ok_hv ok_io_hv cmp_hv cmp_io_hv force_en por_n cmp_raw cmp_io_raw force_hv

* por_n down shift on VCORE, low while either channel reads its rail bad
xmpa1 okb ok_hv vcore vcore sg13_hv_pmos w=2u l=0.45u $ drives one gate at 1.0 V
xmpa1io okb ok_io_hv vcore vcore sg13_hv_pmos w=2u l=0.45u
xmna1 okb ok_hv na1 vss sg13_hv_nmos w=2u l=0.45u $ stack of two, twice the inverter width
xmna1io na1 ok_io_hv vss vss sg13_hv_nmos w=2u l=0.45u
xmpa2 por_n okb vcore vcore sg13_hv_pmos w=2u l=0.45u
xmna2 por_n okb vss vss sg13_hv_nmos w=1u l=0.45u

* por_n clamp at VDDIO levels
* The VCORE gates stall once a collapsing rail is under their threshold, so por_n is also pulled low from VDDIO.
xmpc okhb ok_hv vddio vddio sg13_hv_pmos w=1u l=0.45u
xmpcio okhb ok_io_hv vddio vddio sg13_hv_pmos w=1u l=0.45u
xmnc okhb ok_hv nc1 vss sg13_hv_nmos w=1u l=0.45u
xmncio nc1 ok_io_hv vss vss sg13_hv_nmos w=1u l=0.45u
xmclamp por_n okhb vss vss sg13_hv_nmos w=1u l=0.45u $ sinks the inverter at full VDDIO drive

* cmp_raw down shift on VCORE
xmpb1 cmpb cmp_hv vcore vcore sg13_hv_pmos w=2u l=0.45u
xmnb1 cmpb cmp_hv vss vss sg13_hv_nmos w=1u l=0.45u
xmpb2 cmp_raw cmpb vcore vcore sg13_hv_pmos w=2u l=0.45u
xmnb2 cmp_raw cmpb vss vss sg13_hv_nmos w=1u l=0.45u

* cmp_io_raw down shift on VCORE
xmpd1 cmpiob cmp_io_hv vcore vcore sg13_hv_pmos w=2u l=0.45u
xmnd1 cmpiob cmp_io_hv vss vss sg13_hv_nmos w=1u l=0.45u
xmpd2 cmp_io_raw cmpiob vcore vcore sg13_hv_pmos w=2u l=0.45u
xmnd2 cmp_io_raw cmpiob vss vss sg13_hv_nmos w=1u l=0.45u

* force_en up shift, single-ended
* With VCORE or force_en low the 0.2 uA source holds pull high, so force_hv is low.
xmbias ib ib vddio vddio sg13_hv_pmos w=1u l=4u $ bias diode, 0.2 uA
xmsrc pull ib vddio vddio sg13_hv_pmos w=1u l=4u $ 0.2 uA source, mirror of the diode
xmen pull force_en vss vss sg13_hv_nmos w=2u l=0.45u $ sinks 0.2 uA from a 0.9 V gate at ss
xmpf force_hv pull vddio vddio sg13_hv_pmos w=1u l=0.45u
xmnf force_hv pull vss vss sg13_hv_nmos w=0.5u l=0.45u

* wire loads
xcw0 por_n vss cparasitic c=10f
xcw1 cmp_raw vss cparasitic c=10f
xcw2 force_hv vss cparasitic c=10f
xcw3 pull vss cparasitic c=3f
xcw4 cmp_io_raw vss cparasitic c=10f
.ends ikat_levels
