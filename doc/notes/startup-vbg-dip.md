# vbg falls below ground at the end of a 10 us VDDIO ramp

## Symptom

In the startup bench, vbg rises to 0.7 to 0.8 V during the 10 us VDDIO ramp, falls below ground about 1 us after the ramp ends, and then rises again and settles. The amplifier inputs va and vb follow it down. fast_hot shows no dip.

| Corner | vbg minimum | at | va, vb minimum |
|---|---|---|---|
| tt | -0.132 V | 10.8 us | -0.17 V, -0.19 V |
| slow_cold | -0.216 V | 11.5 us | -0.25 V, -0.30 V |
| fast_hot | 0 V (no dip) | | |

The bench prints the minimum as vbg_min_v.

## Cause

The dip comes from the error amplifier's fold nodes, which are pulled up toward VDDIO while the bias block starts and then fall back. The 1 pF Miller capacitor xcc (vbg to the fold node f2) carries both edges into vbg. The rising edge clears the core's start-up latch before the amplifier drives vbg, and the falling edge then pulls vbg below ground. In order, at tt:

1. ikat_bias starts late in the ramp (VDDIO near 2.7 V at tt and 2.9 V at slow_cold), and its start-up overshoots. ib_ea peaks at 3.5 uA at tt and 5.7 uA at slow_cold, against about 1 uA settled.
2. In ikat_ea the tail follows ib at once, but the fold sinks' gate bn is slow, because about 700 um² of 40 um long gates are charged by the 0.5 uA of xmfeedn. bn takes about 1.5 us to reach 1 V. Until then the tail current has nowhere to go, so f1, f2 and the tail rise toward VDDIO (f2 from 0.72 V to 1.69 V at tt and to 1.99 V at slow_cold).
3. While f2 rises, xcc pushes up to 3.2 uA (5.0 uA at slow_cold) into vbg and lifts it from 0.69 V to 0.80 V (0.78 V to 0.96 V at slow_cold). That is above the level at which xmsense clears the start-up latch, so the latch clears at 8.7 us (9.9 us at slow_cold). The driver is still off at that point, with o1 within 0.2 V of VDDIO and less than 0.01 uA into vbg.
4. vbg now has neither the latch's follower nor the driver, and it discharges into the core. Once bn has caught up, the sinks pull f2 down by 1.1 V (1.5 V at slow_cold) in about 1.5 us. xcc then draws up to 0.7 uA out of vbg and takes it below ground. The input pair's gate capacitance to the tail takes va and vb down in the same way.
5. The amplifier's own start-up aid (sn high while vbg is low) pulls o1 down, the driver conducts from 11.2 us (13.6 us at slow_cold), and the loop settles as usual.

The dip appears only when the latch clears before the driver conducts. At fast_hot the same excursion of f2 takes place, but vbg sits at 0.55 to 0.61 V during the ramp and the push does not reach the clearing level. The follower keeps injecting 2 to 3.5 uA, the driver takes over at 11.0 us, and the latch clears at 11.5 us. The end of the ramp is not the cause, only the time at which the bias starts relative to it. With a 40 us ramp at tt, the same excursion occurs in the middle of the ramp (f2 peaks at 25 us), vbg is pushed only to 0.63 V, the latch holds until the driver conducts, and vbg never falls more than 16 mV below its highest value so far. The capacitor ramp xcramp holds o1 near VDDIO while VDDIO rises, which keeps the driver off during the ramp but plays no part in the dip.

## Effect

The dip does not reach the outputs. ready stays low until 80 to 174 us, so por_n is held low through it. The settling time includes the recovery from the dip and is 23.0 us at tt and 28.2 us at slow_cold, against 20.1 us at fast_hot and a limit of 50 us. Of the nodes saved, vb goes lowest, to -0.30 V, which is too little to forward-bias a junction noticeably.

The latch that should have carried vbg up is lost early, so at tt and slow_cold the reference starts only through the amplifier's own aid. If that aid failed, the reference would stay dead, and the reference-alive check in the comparator would keep reset asserted (note "A dead reference would have read every rail as good").

## Fix

No change is made, since the dip is harmless and either fix changes the drawn core. A fix would need a new layout, extraction and LVS of ikat_bgcore or ikat_ea. Neither fix below was simulated.

- Clear the start-up latch only once the driver conducts, for example from sn going low, rather than from vbg alone. A push of vbg through xcc can then no longer clear the latch, which is what happens at fast_hot.
- Keep f1 and f2 from rising while the bias starts. Feed bn with a larger current until the bias has settled, or clamp f2. A smaller overshoot of the bias start-up would also help.

## Runs

| Run | What it showed |
|---|---|
| `signoff sim signoff/ikat.toml startup --corner C --samples 0 -j 1`, C = tt, slow_cold and fast_hot | vbg_min_v of -0.1315 V, -0.2160 V and 0 V |
| Copies of the startup bench's ramp deck at tt, slow_cold and fast_hot, with the internal nodes saved and zero-volt sources in series with ib_ea, xcc, the driver and the latch's follower, in scratch copies of the extracted cells | The sequence and the currents above |
| The same at tt with xcc removed | No dip. The latch held until the driver conducted at 11.8 us, and vbg never fell more than 19 mV below its highest value so far |
| The same at tt with a 40 us ramp | No dip, as described above |
