# Bias current collapsed while VDDIO fell

## Symptom

While VDDIO fell at 330 mV/us, the output currents of ikat_bias dropped for several microseconds, by up to 64 % at typical (the current into the amplifier's diode load fell from 1.00 uA to 0.36 uA). On a slow ramp vbn stays at 0.518 V from 3.6 V down to 2.1 V, so only the dynamics are at fault. The drop lowered the lockout reference together with the sense current, and it moved the error amplifier.

## Cause

Two capacitive paths from VDDIO reached the beta multiplier:

- The four PMOS of the settle timer took their gate from vbp. Once the timer has run, their channels are held near the 2.8 pF timer capacitor, so when VDDIO fell, their gate capacitance pulled vbp behind VDDIO and starved the multiplier's PMOS mirror.
- The NMOS cascodes xmc2, xmeac and xmcmpc were 80 um wide. Their drains follow VDDIO, and their overlap capacitance pulled charge out of vcas.

The weak-inversion multiplier turns a few millivolts on vbp or vbn into tens of percent of current.

## Fix

The timer stack has its own gate vbt, made by a copy of the stack as a diode fed by 31 nA from vbn, so the timer current is the same 1/8 of the branch as before. xmc2, xmeac and xmcmpc are 20 um wide (two fingers). Their width does not set any current, and the output currents moved by less than 0.5 %. During the same fall the multiplier current now drops by about 12 %, and the lockout reference is held separately (see the note on the lockout under a fast VDDIO fall).
