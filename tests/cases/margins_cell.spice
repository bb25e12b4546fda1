* margins test netlist
.subckt stage vdd vss in out
xmp out in vdd vdd sg13_hv_pmos w=2u l=1u $ load
xmn out in vss vss sg13_hv_nmos w=1u
+ l=1u ng=1
xcw out vss cparasitic c=5f
.ends stage

.subckt ikat_top vdd vss in out
xa vdd vss in mid stage
xq1 mid mid vss vss npn13G2 Nx=1 selft=0
xr1 vdd mid vss rppd w=1u l=10u
xc1 mid vss cap_cmim w=5u l=5u
.ends ikat_top

* bench
vdd vdd 0 3.3
xtop vdd 0 in out ikat_top
xload nb out 0 0 sg13_lv_nmos w=0.74u l=0.13u
