Reference pin below 0.7 V
=========================

The first operating point at tt put the iref pin at 0.61 V, below the 0.7 V that the bias block needs across its output mirror.
The diode of the DAC (25 long units, W/L of 1.9 in all) runs in moderate inversion at 50 uA.
A 4.7 k rppd in series with the diode lifts the pin to 0.85 V at tt, and the gate voltage that the legs mirror is unchanged.
