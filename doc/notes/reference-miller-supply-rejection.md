# Supply rejection of the Miller error amplifier

## Design

A grounded-capacitor second stage was tried first (o1 to a cmim on vss, driving an NMOS into a VDDIO diode mirrored 1:10 to the driver). It cut the step dip to 2.7 mV, but it has no Miller capacitor, and with one it oscillated because that stage does not invert. It was set aside, since the amplifier must have a class-A Miller second stage.

The error amplifier keeps its folded-cascode first stage and its class-A second stage, a PMOS common-source driver from VDDIO into vbg with its gate on the first-stage output o1. The 1 pF Miller capacitor xcc now runs from vbg to the fold node f2, the source of the NMOS cascode xmc2 that feeds o1, instead of to o1 itself (cascode or indirect compensation). The Miller current still reaches o1 through the cascode, so the loop keeps a single dominant pole near 0.1 MHz, and the right-half-plane zero of the direct capacitor is gone. The 0.5 pF cmim from VDDIO to o1 (xcramp) stays, and it now sets most of the capacitance at o1.

Because f2 is a low-impedance node held by the cascode, nothing ties o1 to vbg any more. o1 follows VDDIO through xcramp and the driver's gate-source capacitance, so the driver keeps its gate-source voltage while VDDIO moves, and the first stage only has to supply the charge of a few tens of femtofarads of wiring and junction capacitance.

## Why the direct capacitor failed

With the capacitor from vbg to o1, a VDDIO edge found o1 held to vbg more than to VDDIO. During a ramp of VDDIO the first stage had to deliver the capacitor current (1 pF at 330 mV/us is 330 nA), which it can only do with an input error, and the bandgap core divides the feedback by a large factor. The driver's gate-source voltage therefore shrank for as long as VDDIO fell, and vref fell with it. With VCORE held at 1.00 V, vref dropped below vsense (0.555 V) before ready fell, and por_n went high.

A larger capacitor from VDDIO to o1 does not help a ramp, because the Miller capacitor still needs the same current from the first stage. With cascode compensation, raising xcramp from 0.5 pF to 5.4 pF cut the step dip at typical from 6.7 mV to 3.9 mV, but the local Miller loop through the driver then loses gain and the unity-gain frequency fell from 0.11 MHz to 0.044 MHz, so xcramp was left at 0.5 pF.

## Start-up aid

With vbg near zero, no npn conducts, va equals vb, and o1 rests near VDDIO with the driver off. That state is stable, and without help the supply-step deck below stayed at vref of 0.014 V at typical. The amplifier therefore contains a start-up aid:

| Device | Function |
|---|---|
| xsuload | 25 nA load from the ib mirror, pulls sn high |
| xsusense | NMOS with its gate on vbg, pulls sn low once vbg passes a threshold |
| xsusw | switch from o1, closed while sn is high |
| xsusink | 0.25 uA sink from bn, turns the driver on |

Once vbg is up, sn sits near vss, the switch is off, and the aid draws 25 nA.

## Results

Every figure below is from the schematic. The seq_vddio, loop, reference and startup rows were run with `signoff sim signoff/ikat.toml BENCH --corner C --samples 0`, the loop also with `--at temp=-40` and `--at temp=125`. The step rows come from a scratch deck with the bias, the core, the amplifier and the comparator gate on vref, and VDDIO stepped from 3.3 V to 3.0 V in 1 us and later ramped from 3.6 V to 2.3 V at 330 mV/us. The scratch runs use the kit corners with the same supplies and temperatures as tt, slow_cold and fast_hot.

| Figure | Run | Direct Miller capacitor | Capacitor on f2 |
|---|---|---|---|
| por_n high with VCORE at 1.00 V (limit 0 us) | seq_vddio, tt | 4.29 us (scratch copy of the testbench) | 0 us |
| por_n high with VCORE at 1.00 V (limit 0 us) | seq_vddio, slow_cold and fast_hot | not run | 0 us |
| vref dip, 3.3 V to 3.0 V in 1 us | step deck, tt | 50.2 mV | 6.7 mV |
| vref dip, 3.3 V to 3.0 V in 1 us | step deck, slow_cold and fast_hot | not run | 7.0 and 6.5 mV |
| vref error at 3.1 V, 330 mV/us fall | step deck, tt | 58.5 mV | 9.8 mV |
| vref error at 2.6 V, 330 mV/us fall | step deck, tt | 139 mV | 13.1 mV |
| largest vref error until ready falls | step deck, tt, slow_cold, fast_hot | 190 mV at tt | 13.1, 15.6 and 12.0 mV |
| phase margin | loop, tt at -40, 27 and 125 C | | 84.9, 84.9 and 84.6 deg |
| phase margin | loop, slow_cold at -40 and 27 C | | 85.5 and 85.5 deg |
| phase margin | loop, fast_hot at -40, 27 and 125 C | | 84.3, 84.0 and 83.8 deg |
| unity-gain frequency | loop, every run above | | 0.095 to 0.137 MHz |
| vref settling after a 10 us VDDIO ramp | reference, tt, slow_cold, fast_hot | | 21.3, 24.7 and 19.0 us |
| start-up, ready after vref settles | startup, tt, slow_cold, fast_hot | | 21.4, 24.9 and 19.1 us, ready 98.8, 148.7 and 60.5 us later |
| amplifier current including the core it feeds | reference, tt | 9.19 uA (scratch copy) | 9.22 uA |
| amplifier current including the core it feeds | reference, slow_cold and fast_hot | | 6.79 and 13.0 uA |

By the mirror ratios, the amplifier's own bias is about 4 uA (the ib diode, the tail, the sink and cascode feeds, and the load mirror). The rest of the current in the table is the driver current that the bandgap core draws from vbg.

## Open item

The loop testbench does not reach an operating point at slow_cold with `--at temp=125`. Newton, gmin and source stepping fail, and the transient fallback stops with a timestep too small on the npn of ikat_bias. The amplifier with the direct Miller capacitor fails in the same way, so this is not caused by the change of compensation. The same circuit settles to vbg of 1.0492 V in a transient from a 10 us VDDIO ramp. With that state given to ngspice as a nodeset, a scratch copy of the loop testbench at that corner gives 85.3 deg of phase margin at 0.091 MHz. Until the testbench reaches its own operating point there, you will see the phase-margin row at slow_cold 125 C reported as not measured.
