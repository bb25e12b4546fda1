* ikat_bias

.subckt ikat_bias vddio vss ib_ea ib_cmp ib_io ib_lvl ready

* beta multiplier, nmos 1:4 in weak inversion, stacked cascode diode on the 1x side
xm1 vbn vbn vss vss sg13_hv_nmos w=20u l=2u ng=2
xmc1 vcas vcas vbn vss sg13_hv_nmos w=20u l=1u ng=2
xm2 n2 vbn nr vss sg13_hv_nmos w=80u l=2u ng=8
xmc2 vbp vcas n2 vss sg13_hv_nmos w=20u l=1u ng=2 $ narrow, little drain overlap to carry VDDIO steps into vcas
xm3 vbp vbp vddio vddio sg13_hv_pmos w=4u l=8u ng=2
xm4 vcas vbp vddio vddio sg13_hv_pmos w=4u l=8u ng=2

* bias resistor, rppd folded into 5 segments of the comparator's hysteresis resistor (153 kOhm)
xrb nr vss vss rppd w=1u l=119u b=4

* output mirrors, cascoded
xmea ea1 vbn vss vss sg13_hv_nmos w=80u l=2u ng=8
xmeac ib_ea vcas ea1 vss sg13_hv_nmos w=20u l=1u ng=2 $ narrow cascode, less overlap from the moving drain into vcas
xmcmp cmp1 vbn vss vss sg13_hv_nmos w=80u l=2u ng=8
xmcmpc ib_cmp vcas cmp1 vss sg13_hv_nmos w=20u l=1u ng=2 $ as xmeac
xmio io1 vbn vss vss sg13_hv_nmos w=80u l=2u ng=8 $ VDDIO comparator, its own 1 uA so each tail stays at 2 uA
xmioc ib_io vcas io1 vss sg13_hv_nmos w=20u l=1u ng=2 $ as xmeac
xmlvl lvl1 vbn vss vss sg13_hv_nmos w=16u l=2u ng=2
xmlvlc ib_lvl vcas lvl1 vss sg13_hv_nmos w=16u l=1u ng=2

* vddio sense: two vbe plus a ptat drop on rppd
xru1 vddio ru1 vss rppd w=0.5u l=100u b=5
xru2 ru1 ux vss rppd w=0.5u l=100u b=47
xq1 ux ux uq vss npn13G2 Nx=1 selft=0
xq2a uq uq vss vss npn13G2 Nx=1 selft=0
xq2b uq uq vss vss npn13G2 Nx=1 selft=0
xq2c uq uq vss vss npn13G2 Nx=1 selft=0
xq2d uq uq vss vss npn13G2 Nx=1 selft=0
xq2e uq uq vss vss npn13G2 Nx=1 selft=0
xq2f uq uq vss vss npn13G2 Nx=1 selft=0
xq2g uq uq vss vss npn13G2 Nx=1 selft=0
xq2h uq uq vss vss npn13G2 Nx=1 selft=0

* lockout comparator, sense current mirrored 1:1 against twice the branch current
* The npn collectors sit under a cascode and a PMOS diode, so they never saturate once VDDIO is good.
* The full sense current sets how fast zn slews when VDDIO falls.
xq3a zc uq vss vss npn13G2 Nx=1 selft=0
xq3b zc uq vss vss npn13G2 Nx=1 selft=0
xq3c zc uq vss vss npn13G2 Nx=1 selft=0
xq3d zc uq vss vss npn13G2 Nx=1 selft=0
xq3e zc uq vss vss npn13G2 Nx=1 selft=0
xq3f zc uq vss vss npn13G2 Nx=1 selft=0
xq3g zc uq vss vss npn13G2 Nx=1 selft=0
xq3h zc uq vss vss npn13G2 Nx=1 selft=0
xmzc zp ux zc vss sg13_hv_nmos w=8u l=1u $ wide, low Vgs keeps the collectors out of saturation at 125 C
xmzd zp zp vddio vddio sg13_hv_pmos w=2u l=8u $ sense mirror diode
xmzm zn zp vddio vddio sg13_hv_pmos w=2u l=8u $ sense mirror output
xmzsc zn vcas zs vss sg13_hv_nmos w=8u l=1u $ cascode, keeps zn off the reference gate
xmzs zs vbnf vss vss sg13_hv_nmos w=41u l=2u $ twice the branch current, trimmed for a 2.63 V rising threshold at tt

* reference gate filter
* A fast VDDIO fall pulls the multiplier current down for some microseconds, which would
* lower the reference with the sense current. The filter holds it while VDDIO is good and
* is shorted while it is not, so it does not load vbn during start-up.
xrzf vbn vbnf vss rppd w=0.5u l=100u b=47 $ 2.4 MOhm, with xczf about 5 us
xczf vbnf vss cap_cmim w=36u l=36u $ 1.9 pF
xmzb vbnf z vbn vss sg13_hv_nmos w=0.5u l=1u $ bypass while z is high

* z low while vddio is above the lockout
* A PMOS against a 25 nA sink trips about 0.8 V below VDDIO, half the swing of an inverter,
* and draws no crowbar current from VDDIO.
xizp z zn vddio vddio sg13_hv_pmos w=2u l=4u $ trips about 0.8 V below VDDIO against xizn
xizn z vbn vss vss sg13_hv_nmos w=2u l=2u $ 25 nA, 1/10 of the branch

* hysteresis, shorts the top of the sense resistor while vddio is good
xmhy ru1 z vddio vddio sg13_hv_pmos w=1u l=0.5u

* bias detector, branch current against sense current over 8
xq4 wc uq vss vss npn13G2 Nx=1 selft=0
xmwc w ux wc vss sg13_hv_nmos w=1u l=1u
xmwp w vbp vddio vddio sg13_hv_pmos w=4u l=8u ng=2

* start-up, injects into the 1x branch until the bias detector sees current
xmsu vcas w vddio vddio sg13_hv_pmos w=0.5u l=20u

* good = vddio above lockout and bias flowing
* z moves slowly near the trip, so the first inverter is long to keep its crowbar current off vddio
xinzp nz z vddio vddio sg13_hv_pmos w=0.5u l=4u
xinzn nz z vss vss sg13_hv_nmos w=0.5u l=4u
xgp1 g nz vddio vddio sg13_hv_pmos w=1u l=0.5u
xgp2 g w vddio vddio sg13_hv_pmos w=1u l=0.5u
xgn1 g nz gs vss sg13_hv_nmos w=1u l=0.5u
xgn2 gs w vss vss sg13_hv_nmos w=1u l=0.5u

* settle timer
* The stack has its own gate, because its channel charge on vbp pulled the multiplier down
* whenever VDDIO moved.
xmtn vbt vbn vss vss sg13_hv_nmos w=2.5u l=2u $ 31 nA, 1/8 of the branch as before
xmtb1 vddio vbt tb1 vddio sg13_hv_pmos w=2u l=8u $ diode stack, copy of the charging stack
xmtb2 tb1 vbt tb2 vddio sg13_hv_pmos w=2u l=8u
xmtb3 tb2 vbt tb3 vddio sg13_hv_pmos w=2u l=8u
xmtb4 tb3 vbt vbt vddio sg13_hv_pmos w=2u l=8u
xmtc1 vddio vbt tc1 vddio sg13_hv_pmos w=2u l=8u
xmtc2 tc1 vbt tc2 vddio sg13_hv_pmos w=2u l=8u
xmtc3 tc2 vbt tc3 vddio sg13_hv_pmos w=2u l=8u
xmtc4 tc3 vbt vt vddio sg13_hv_pmos w=2u l=8u
xmtd vt g vss vss sg13_hv_nmos w=2u l=0.5u
xct vt vss cap_cmim w=43u l=43u $ 2.8 pF, timer of three times the reference settling at ff

* timer threshold, long devices to limit crowbar current on the slow edge
xitp t1 vt vddio vddio sg13_hv_pmos w=0.5u l=4u
xitn t1 vt vss vss sg13_hv_nmos w=0.5u l=4u

* ready = timer done and good
xrp1 rp t1 vddio vddio sg13_hv_pmos w=2u l=0.5u
xrp2 ready g rp vddio sg13_hv_pmos w=2u l=0.5u
xrn1 ready t1 vss vss sg13_hv_nmos w=1u l=0.5u
xrn2 ready g vss vss sg13_hv_nmos w=1u l=0.5u

* local decoupling, keeps the logic edges off the vddio sense
xcdec vddio vss cap_cmim w=20u l=20u

* wire loads
xcw1 ib_ea vss cparasitic c=100f
xcw2 ib_cmp vss cparasitic c=100f
xcw3 ib_lvl vss cparasitic c=100f
xcw33 ib_io vss cparasitic c=100f
xcw4 ready vss cparasitic c=20f
xcw5 vbn vss cparasitic c=30f
xcw6 vcas vss cparasitic c=30f
xcw7 vbp vss cparasitic c=20f
xcw8 z vss cparasitic c=10f
xcw9 w vss cparasitic c=10f
xcw10 ux vss cparasitic c=10f
xcw11 nr vss cparasitic c=10f
xcw12 ru1 vss cparasitic c=10f
xcw13 zc vss cparasitic c=5f
xcw25 zp vss cparasitic c=5f
xcw26 zn vss cparasitic c=10f
xcw14 wc vss cparasitic c=5f
xcw15 tc1 vss cparasitic c=2f
xcw16 tc2 vss cparasitic c=2f
xcw17 tc3 vss cparasitic c=2f
xcw18 gs vss cparasitic c=2f
xcw19 rp vss cparasitic c=2f
xcw20 n2 vss cparasitic c=5f
xcw21 uq vss cparasitic c=10f
xcw22 g vss cparasitic c=15f
xcw23 t1 vss cparasitic c=5f
xcw24 nz vss cparasitic c=10f
xcw27 zs vss cparasitic c=5f
xcw28 vbnf vss cparasitic c=10f
xcw29 vbt vss cparasitic c=5f
xcw30 tb1 vss cparasitic c=2f
xcw31 tb2 vss cparasitic c=2f
xcw32 tb3 vss cparasitic c=2f

.ends ikat_bias
