* IKAT analog top
.subckt ikat_top vddio vcore vss trim4 trim3 trim2 trim1 trim0 trimio4 trimio3 trimio2 trimio1 trimio0
+ force force_en por_n cmp_raw cmp_io_raw
xbias vddio vss ib_ea ib_cmp ib_io ib_lvl ready ikat_bias
xcore vddio vss vbg va vb vref ikat_bgcore
xea vddio vss va vb vbg ib_ea ikat_ea
xdivider vcore vss vddio trim4 trim3 trim2 trim1 trim0 force force_hv vsense ikat_divider
xcmp vddio vss vsense vref ready ib_cmp force_hv vss ok_hv cmp_hv ikat_comparator
xiodiv vddio vss trimio4 trimio3 trimio2 trimio1 trimio0 vsense_io ikat_iodiv
xcmpio vddio vss vsense_io vref ready ib_io force_hv htap_io ok_io_hv cmp_io_hv ikat_comparator
xlevels vddio vcore vss ib_lvl ok_hv ok_io_hv cmp_hv cmp_io_hv force_en por_n cmp_raw cmp_io_raw force_hv ikat_levels

* vref filter beside the core's own 5 pF
* Two comparators' input pairs couple their filtered wells into vref, and a 1 us VDDIO step from 3.0 to
* 3.6 V kicked vref by 7.7 mV at fast_hot, enough to trip the core comparator 20 mV above its trip.
xcvref vref vss cap_cmim w=82u l=82u

* wire loads between blocks
xcw0 vref vss cparasitic c=30f
xcw1 vsense vss cparasitic c=10f
xcw2 ib_ea vss cparasitic c=10f
xcw3 ib_cmp vss cparasitic c=10f
xcw4 ib_lvl vss cparasitic c=10f
xcw5 ready vss cparasitic c=15f
xcw6 ok_hv vss cparasitic c=10f
xcw7 cmp_hv vss cparasitic c=10f
xcw8 force_hv vss cparasitic c=15f
xcw9 vsense_io vss cparasitic c=10f
xcw10 ib_io vss cparasitic c=10f
xcw11 ok_io_hv vss cparasitic c=10f
xcw12 cmp_io_hv vss cparasitic c=10f
.ends ikat_top
