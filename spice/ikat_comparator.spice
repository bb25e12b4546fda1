* IKAT comparator
.subckt ikat_comparator vddio vss inp inn ready ib test_hv htap ok_hv cmp_hv

* mirror the bias
xmpd ib ib vddio vddio sg13_hv_pmos w=8u l=4u ng=4 $ 1 uA diode, Vsg near 0.8 V
xmptail tail ib vddio vddio sg13_hv_pmos w=16u l=4u ng=8 $ 2 uA tail
xmpsec out2 ib vddio vddio sg13_hv_pmos w=4u l=4u ng=2 $ 0.5 uA second stage
xmpota otatail ib vddio vddio sg13_hv_pmos w=0.8u l=4u $ 0.1 uA, replica amplifier

* compare in weak inversion
* The pair's wells go to a filtered copy of vddio rather than to the tail. Body
* effect then keeps the tail above the load's drains at ff and 125 C, and ripple
* on vddio does not reach both inputs through the wells.
xmp1 diode inp tail wellq sg13_hv_pmos w=80u l=1u ng=8 $ W/L 80, weak inversion at 1 uA
xmp2 out1 inn tail wellq sg13_hv_pmos w=80u l=1u ng=8 $ matched to xmp1
xmn1 diode diode vss vss sg13_hv_nmos w=2u l=20u $ long L, strong inversion keeps its offset share small
xmn2 out1 diode vss vss sg13_hv_nmos w=2u l=20u $ matched to xmn1

* amplify to VDDIO levels
xmn6 out2 out1 vss vss sg13_hv_nmos w=0.5u l=10u $ load density at 0.5 uA, no systematic offset
* The first inverter kicks out2 through its gate when good flips, which turned a slow crossing
* back at -40 C, so out2 carries 150 fF; the kick stays under 0.1 mV, for about 0.24 us more delay.
xcout2 out2 vss cap_cmim w=10u l=10u $ 150 fF

* force vref across Rh
* A follower inside a replica loop sets rhtop to vref, so inn sees gates only.
xmpa otaout rhtop otatail wellq sg13_hv_pmos w=2u l=2u $ well on wellq keeps otaout below the source
xmpb otadiode inn otatail wellq sg13_hv_pmos w=2u l=2u $ matched to xmpa
xmna otadiode otadiode vss vss sg13_hv_nmos w=1u l=10u $ strong inversion mirror
xmnb otaout otadiode vss vss sg13_hv_nmos w=1u l=10u $ matched to xmna
xccomp otaout vss cap_cmim w=8u l=8u $ 100 fF, dominant pole ahead of the Rh node
xmh hdiode otaout rhtop vss sg13_hv_nmos w=20u l=1u $ wide for a low gate voltage

* copy the hysteresis current
xmphd hdiode hdiode vddio vddio sg13_hv_pmos w=2u l=8u $ long L, copies hold over Vds
xmphc hmirror hdiode vddio vddio sg13_hv_pmos w=2u l=8u $ matched to xmphd
xmnhd hmirror hmirror vss vss sg13_hv_nmos w=2u l=8u
xmnhs hsink hmirror vss vss sg13_hv_nmos w=2u l=8u $ matched to xmnhd

* switch the copy into out1
* While the rail is bad, or ready or the reference is not yet good, the copy sinks
* from out1, so the pair must put that much more through xmp2 and the rising
* threshold moves up. Release then needs the rising threshold whichever rail comes
* up last. While all are good hsink rests at vss.
* The switch opens about 6 us after good rises, so that a glitch of good (a fast
* VDDIO step moves the pair's common mode) leaves the hysteresis in place and the
* decision falls back. The switch gate moves over some tens of ns, so its channel
* charge leaves as a few nA, far below the copy, and cannot flip the
* decision back.
xmpsw1 swgate good vddio vddio sg13_hv_pmos w=0.5u l=20u $ weak, slow gate edge as the switch closes
xmpsw2 swgate ready vddio vddio sg13_hv_pmos w=0.5u l=2u
xmpsw3 swgate refok vddio vddio sg13_hv_pmos w=0.5u l=2u
xmnsw1 swgate good sw1 vss sg13_hv_nmos w=0.5u l=2u $ small, xmnsw4 sets the current
xmnsw2 sw1 ready sw2 vss sg13_hv_nmos w=0.5u l=2u
xmnsw3 sw2 refok sw3 vss sg13_hv_nmos w=0.5u l=2u
xmnsw4 sw3 hmirror vss vss sg13_hv_nmos w=0.5u l=16u $ 44 nA, an eighth of the hysteresis copy
xcsw swgate vss cap_cmim w=10u l=10u $ 150 fF, about 6 us from VDDIO to the switch threshold
xmson out1 swgate hsink vss sg13_hv_nmos w=1u l=0.5u $ switch

* buffer the decision
* A plain inverter reads out2. A Schmitt trigger here once kept the hysteresis switch's kick from
* turning a slow crossing back, but that switch now opens over microseconds, and the Schmitt
* trigger's regenerative edge stalled ngspice at many decisions.
xmpi1 good out2 vddio vddio sg13_hv_pmos w=0.5u l=0.5u $ minimum, little overlap to kick out2 when good flips
xmni1 good out2 vss vss sg13_hv_nmos w=0.5u l=0.5u
xmpi2 bad good vddio vddio sg13_hv_pmos w=1u l=0.5u
xmni2 bad good vss vss sg13_hv_nmos w=0.5u l=0.5u
xmpi3 cmp_hv bad vddio vddio sg13_hv_pmos w=2u l=0.5u $ drives an HV inverter gate
xmni3 cmp_hv bad vss vss sg13_hv_nmos w=1u l=0.5u

* sense a live reference
* The hysteresis current is vref over Rh. Against an eighth of the bias diode's
* current refok rises once vref passes about 0.2 V, so a reference that never
* started keeps the monitor in reset.
xmpal refdead ib vddio vddio sg13_hv_pmos w=1u l=4u $ 0.125 uA, 1/8 of xmpd
xmnal refdead hmirror vss vss sg13_hv_nmos w=2u l=8u $ copy of the 0.35 uA hysteresis current
xmpro refok refdead vddio vddio sg13_hv_pmos w=0.5u l=4u $ long, slow input edge
xmnro refok refdead vss vss sg13_hv_nmos w=0.5u l=4u

* gate with ready and the reference
* Reset asserts at once through the PMOS, and releases only once okb has slewed
* down on 44 nA, so a glitch of good shorter than about 6 us does not release it.
xmpn1 okb good vddio vddio sg13_hv_pmos w=1u l=0.5u
xmpn2 okb ready vddio vddio sg13_hv_pmos w=1u l=0.5u
xmpn3 okb refok vddio vddio sg13_hv_pmos w=1u l=0.5u
xmnn1 okb good nand vss sg13_hv_nmos w=1.5u l=0.5u $ stack of three, three times the inverter width
xmnn2 nand ready nand2 vss sg13_hv_nmos w=1.5u l=0.5u
xmnn3 nand2 refok nand3 vss sg13_hv_nmos w=1.5u l=0.5u
xmnn4 nand3 hmirror vss vss sg13_hv_nmos w=0.5u l=16u $ 44 nA, release about 6 us after good
* In test mode the slow release is bypassed, so por_n follows the raw decision that CMP_OUT shows.
xmnt nand3 test_hv vss vss sg13_hv_nmos w=1u l=0.5u
xcok okb vddio cap_cmim w=10u l=10u $ 150 fF to vddio, so okb rises with a VDDIO ramp and holds reset
xmpi4 ok_hv okb vddio vddio sg13_hv_pmos w=2u l=0.5u $ drives two HV inverter gates
xmni4 ok_hv okb vss vss sg13_hv_nmos w=1u l=0.5u

* filter the input wells
* 306 kOhm and 1.9 pF, 0.6 us, so that 1 MHz on vddio is cut by about four at the wells.
* Only junction leakage flows, so the wells sit within a millivolt of vddio.
* string rw: 10 x rppd w=1u l=119u from vddio to wellq, generated by scripts/gen_strings.py
xrw1 vddio rw1 vss rppd w=1u l=119u
xrw2 rw1 rw2 vss rppd w=1u l=119u
xrw3 rw2 rw3 vss rppd w=1u l=119u
xrw4 rw3 rw4 vss rppd w=1u l=119u
xrw5 rw4 rw5 vss rppd w=1u l=119u
xrw6 rw5 rw6 vss rppd w=1u l=119u
xrw7 rw6 rw7 vss rppd w=1u l=119u
xrw8 rw7 rw8 vss rppd w=1u l=119u
xrw9 rw8 rw9 vss rppd w=1u l=119u
xrw10 rw9 wellq vss rppd w=1u l=119u
* end of string
xcwell wellq vss cap_cmim w=36u l=36u $ 1.9 pF

* add wire loads
xcw0 tail vss cparasitic c=10f
xcw1 out1 vss cparasitic c=5f
xcw2 diode vss cparasitic c=5f
xcw3 out2 vss cparasitic c=5f
xcw4 rhtop vss cparasitic c=10f
xcw5 otaout vss cparasitic c=3f
xcw6 hsink vss cparasitic c=3f
xcw7 good vss cparasitic c=5f
xcw8 bad vss cparasitic c=5f
xcw9 cmp_hv vss cparasitic c=10f
xcw10 ok_hv vss cparasitic c=10f
xcw11 inp vss cparasitic c=5f
xcw12 inn vss cparasitic c=5f
xcw13 refdead vss cparasitic c=3f
xcw14 refok vss cparasitic c=5f
xcw15 swgate vss cparasitic c=3f
xcw17 okb vss cparasitic c=5f
xcw18 nand3 vss cparasitic c=3f
xcw19 htap vss cparasitic c=5f
xcw16 wellq vss cparasitic c=10f

* Rh, 56 units of rppd w=1u l=119u in series (1.72 MOhm, 0.35 uA at 0.6 V) to htap
* The unit is that of the bias resistor (5 units), so the hysteresis follows the ratio of the two.
* The core channel ties htap to vss. The VDDIO channel leaves it open, so that 18 more units lower
* the current to 0.27 uA, because its tap ratio of 0.218 against 0.556 multiplies the hysteresis at
* its rail by 2.5.
* string rh: 56 x rppd w=1u l=119u from rhtop to htap, generated by scripts/gen_strings.py
xrh1 rhtop rh1 vss rppd w=1u l=119u
xrh2 rh1 rh2 vss rppd w=1u l=119u
xrh3 rh2 rh3 vss rppd w=1u l=119u
xrh4 rh3 rh4 vss rppd w=1u l=119u
xrh5 rh4 rh5 vss rppd w=1u l=119u
xrh6 rh5 rh6 vss rppd w=1u l=119u
xrh7 rh6 rh7 vss rppd w=1u l=119u
xrh8 rh7 rh8 vss rppd w=1u l=119u
xrh9 rh8 rh9 vss rppd w=1u l=119u
xrh10 rh9 rh10 vss rppd w=1u l=119u
xrh11 rh10 rh11 vss rppd w=1u l=119u
xrh12 rh11 rh12 vss rppd w=1u l=119u
xrh13 rh12 rh13 vss rppd w=1u l=119u
xrh14 rh13 rh14 vss rppd w=1u l=119u
xrh15 rh14 rh15 vss rppd w=1u l=119u
xrh16 rh15 rh16 vss rppd w=1u l=119u
xrh17 rh16 rh17 vss rppd w=1u l=119u
xrh18 rh17 rh18 vss rppd w=1u l=119u
xrh19 rh18 rh19 vss rppd w=1u l=119u
xrh20 rh19 rh20 vss rppd w=1u l=119u
xrh21 rh20 rh21 vss rppd w=1u l=119u
xrh22 rh21 rh22 vss rppd w=1u l=119u
xrh23 rh22 rh23 vss rppd w=1u l=119u
xrh24 rh23 rh24 vss rppd w=1u l=119u
xrh25 rh24 rh25 vss rppd w=1u l=119u
xrh26 rh25 rh26 vss rppd w=1u l=119u
xrh27 rh26 rh27 vss rppd w=1u l=119u
xrh28 rh27 rh28 vss rppd w=1u l=119u
xrh29 rh28 rh29 vss rppd w=1u l=119u
xrh30 rh29 rh30 vss rppd w=1u l=119u
xrh31 rh30 rh31 vss rppd w=1u l=119u
xrh32 rh31 rh32 vss rppd w=1u l=119u
xrh33 rh32 rh33 vss rppd w=1u l=119u
xrh34 rh33 rh34 vss rppd w=1u l=119u
xrh35 rh34 rh35 vss rppd w=1u l=119u
xrh36 rh35 rh36 vss rppd w=1u l=119u
xrh37 rh36 rh37 vss rppd w=1u l=119u
xrh38 rh37 rh38 vss rppd w=1u l=119u
xrh39 rh38 rh39 vss rppd w=1u l=119u
xrh40 rh39 rh40 vss rppd w=1u l=119u
xrh41 rh40 rh41 vss rppd w=1u l=119u
xrh42 rh41 rh42 vss rppd w=1u l=119u
xrh43 rh42 rh43 vss rppd w=1u l=119u
xrh44 rh43 rh44 vss rppd w=1u l=119u
xrh45 rh44 rh45 vss rppd w=1u l=119u
xrh46 rh45 rh46 vss rppd w=1u l=119u
xrh47 rh46 rh47 vss rppd w=1u l=119u
xrh48 rh47 rh48 vss rppd w=1u l=119u
xrh49 rh48 rh49 vss rppd w=1u l=119u
xrh50 rh49 rh50 vss rppd w=1u l=119u
xrh51 rh50 rh51 vss rppd w=1u l=119u
xrh52 rh51 rh52 vss rppd w=1u l=119u
xrh53 rh52 rh53 vss rppd w=1u l=119u
xrh54 rh53 rh54 vss rppd w=1u l=119u
xrh55 rh54 rh55 vss rppd w=1u l=119u
xrh56 rh55 htap vss rppd w=1u l=119u
* end of string
* string rx: 18 x rppd w=1u l=119u from htap to vss, generated by scripts/gen_strings.py
xrx1 htap rx1 vss rppd w=1u l=119u
xrx2 rx1 rx2 vss rppd w=1u l=119u
xrx3 rx2 rx3 vss rppd w=1u l=119u
xrx4 rx3 rx4 vss rppd w=1u l=119u
xrx5 rx4 rx5 vss rppd w=1u l=119u
xrx6 rx5 rx6 vss rppd w=1u l=119u
xrx7 rx6 rx7 vss rppd w=1u l=119u
xrx8 rx7 rx8 vss rppd w=1u l=119u
xrx9 rx8 rx9 vss rppd w=1u l=119u
xrx10 rx9 rx10 vss rppd w=1u l=119u
xrx11 rx10 rx11 vss rppd w=1u l=119u
xrx12 rx11 rx12 vss rppd w=1u l=119u
xrx13 rx12 rx13 vss rppd w=1u l=119u
xrx14 rx13 rx14 vss rppd w=1u l=119u
xrx15 rx14 rx15 vss rppd w=1u l=119u
xrx16 rx15 rx16 vss rppd w=1u l=119u
xrx17 rx16 rx17 vss rppd w=1u l=119u
xrx18 rx17 vss vss rppd w=1u l=119u
* end of string
.ends ikat_comparator
