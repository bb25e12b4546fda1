* IKAT analog top
.subckt ikat_top vddio vcore vss trim4 trim3 trim2 trim1 trim0 force force_en por_n cmp_raw
xbias vddio vss ib_ea ib_cmp ib_lvl ready ikat_bias
xcore vddio vss vbg va vb vref ikat_bgcore
xea vddio vss va vb vbg ib_ea ikat_ea
xdivider vcore vss vddio trim4 trim3 trim2 trim1 trim0 force force_hv vsense ikat_divider
xcmp vddio vss vsense vref ready ib_cmp ok_hv cmp_hv ikat_comparator
xlevels vddio vcore vss ib_lvl ok_hv cmp_hv force_en por_n cmp_raw force_hv ikat_levels

* wire loads between blocks
xcw0 vref vss cparasitic c=20f
xcw1 vsense vss cparasitic c=10f
xcw2 ib_ea vss cparasitic c=10f
xcw3 ib_cmp vss cparasitic c=10f
xcw4 ib_lvl vss cparasitic c=10f
xcw5 ready vss cparasitic c=10f
xcw6 ok_hv vss cparasitic c=10f
xcw7 cmp_hv vss cparasitic c=10f
xcw8 force_hv vss cparasitic c=10f
.ends ikat_top
