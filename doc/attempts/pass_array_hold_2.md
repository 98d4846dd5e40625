# Pass array hold at 3.6 V, attempt 2

Change: a floor under VBN in the bias block (a diode stack fed from VIN through 4.6 MOhm, copied
onto VBN by a unit NMOS that IBIAS turns off), G held one pass finger's diode under VIN (XMH2's
source on that diode), and XMNH widened to 200 um so that it carries the array's 1 to 3 mA in the
hold with VOUT under 70 mV.

Run: `signoff sim signoff/mast_quiet.toml stress --corner typical,slow,fast` on the extracted core.

Result: 3.48 V at typical, 125 C, VIN first, because the follower's pull-up lifted G off the hold
level as the bias came up. Not kept.
