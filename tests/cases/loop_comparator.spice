* comparator with a replica loop, a cut-down copy for the splitting test
.subckt ikat_comparator vddio vss inp inn ready ib ok_hv cmp_hv
xmpota otatail ib vddio vddio sg13_hv_pmos w=0.8u l=4u
xmpa otaout rhtop otatail vddio sg13_hv_pmos w=2u l=2u
xmpb otadiode inn otatail vddio sg13_hv_pmos w=2u l=2u
xmna otadiode otadiode vss vss sg13_hv_nmos w=1u l=10u
xmnb otaout otadiode vss vss sg13_hv_nmos w=1u l=10u
xccomp otaout vss cap_cmim w=8u l=8u
xmh hdiode otaout rhtop vss sg13_hv_nmos w=20u l=1u
xrh1 rhtop vss vss rppd w=1u l=100u
.ends ikat_comparator
