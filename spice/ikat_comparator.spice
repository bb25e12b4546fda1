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
xrw vddio wellq vss rppd w=1u l=119u b=9 $ ten 119 um segments, 306 kOhm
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

* Rh, rppd w=1u l=119u folded into 56 segments (1.73 MOhm, 0.35 uA at 0.6 V) to htap
* The segment and the folding are those of the bias resistor (5 segments), so the hysteresis follows
* the ratio of the two. The core channel ties htap to vss. The VDDIO channel leaves it open, so that
* 18 more segments lower the current to 0.27 uA, because its tap ratio of 0.218 against 0.556
* multiplies the hysteresis at its rail by 2.5.
xrh rhtop htap vss rppd w=1u l=119u b=55
xrx htap vss vss rppd w=1u l=119u b=17
* 1 pF across the tap resistor, so that above 300 kHz the VDDIO instance's replica loop sees Rh alone as
* the core instance's does; its phase margin at fast_hot and 125 C was 54.8 degrees without it
xchtap htap vss cap_cmim w=26u l=26u
.ends ikat_comparator
