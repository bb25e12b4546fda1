* ikat_ea bandgap error amplifier

.subckt ikat_ea vddio vss inp inn out ib

* Bias mirror from ib
xmbias ib ib vddio vddio sg13_hv_pmos w=4u l=8u
* 1.0 uA tail, same size as the diode
xmtail tail ib vddio vddio sg13_hv_pmos w=4u l=8u
* 0.5 uA into the sink diode
xmfeedn bn ib vddio vddio sg13_hv_pmos w=2u l=8u
* 0.25 uA into the cascode gate diode
xmfeedc cn ib vddio vddio sg13_hv_pmos w=1u l=8u

* Sink and cascode gate bias
xmbn bn bn vss vss sg13_hv_nmos w=3u l=40u
* narrow and long to lift cn about 0.55 V above the fold nodes
xmcn cn cn vss vss sg13_hv_nmos w=0.5u l=40u
* 0.25 uA through a narrow PMOS diode, about 1.4 V below VDDIO
xmsinkp cp bn vss vss sg13_hv_nmos w=1.5u l=40u
xmcp cp cp vddio vddio sg13_hv_pmos w=0.5u l=20u

* Input pair, weak inversion, 200 um2 each for about 0.45 mV sigma
* Bulk on the tail keeps the pair saturated with inputs down to 0.45 V.
xm1 f1 inp tail tail sg13_hv_pmos w=40u l=5u
xm2 f2 inn tail tail sg13_hv_pmos w=40u l=5u

* Folding sinks, 1.0 uA each, strong inversion and 240 um2 to keep their offset share low
xmn1 f1 bn vss vss sg13_hv_nmos w=6u l=40u
xmn2 f2 bn vss vss sg13_hv_nmos w=6u l=40u

* Cascodes, 0.5 uA each
xmc1 m1 cn f1 vss sg13_hv_nmos w=4u l=2u
xmc2 o1 cn f2 vss sg13_hv_nmos w=4u l=2u

* Cascoded load mirror, output on the inn side so that inp is non-inverting at o1
* Long devices for a low offset share; the driver matches their overdrive.
xmp3 p3 m1 vddio vddio sg13_hv_pmos w=4u l=16u
xmp4 p4 m1 vddio vddio sg13_hv_pmos w=4u l=16u
xmpc3 m1 cp p3 vddio sg13_hv_pmos w=4u l=2u
xmpc4 o1 cp p4 vddio sg13_hv_pmos w=4u l=2u

* Class-A driver, 10 times the load mirror W/L for about 5 uA at equal gate voltage
xmdrive out o1 vddio vddio sg13_hv_pmos w=10u l=4u

* Miller compensation through the cascode, 1 pF for a unity gain near 0.1 MHz
* The capacitor returns to the fold node f2 rather than o1, so o1 is not held to
* vbg and follows VDDIO, which keeps the driver current during fast supply moves.
xcc out f2 cap_cmim w=26u l=26u

* Hold the driver gate to VDDIO during a supply ramp to limit vbg overshoot
xcramp vddio o1 cap_cmim w=18u l=18u

* Start-up aid
* With vbg near zero the pair sees no input and o1 rests high, a stable state.
* While vbg is below an NMOS threshold, sn is high and 0.25 uA pulls o1 down.
* 25 nA load, 1/40 of the bias diode
xsuload sn ib vddio vddio sg13_hv_pmos w=0.5u l=40u
* pulls sn low once vbg is up
xsusense sn out vss vss sg13_hv_nmos w=1u l=1u
* narrow switch into o1 for little charge injection
xsusw o1 sn sux vss sg13_hv_nmos w=0.5u l=1u
* 0.25 uA sink, half the sink diode
xsusink sux bn vss vss sg13_hv_nmos w=1.5u l=40u

.ends ikat_ea
