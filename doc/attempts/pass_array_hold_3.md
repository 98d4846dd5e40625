# Pass array hold at 3.6 V, attempt 3

Change: a switch that opens the follower's pull-up during the hold, the hold current drawn from HG
so that it collapses with XMH2, and a 2 uA bleed on the follower's drain.

Run: `signoff sim signoff/mast_quiet.toml stress --corner typical,slow,fast` on the extracted core.

Result: the pass array at 3.14 V and the mirrors under 3.3 V, but the worst device moved to
iloop_gi's XMN2 (3.3156 V typical, 3.3335 V fast, 3.2831 V slow, 125 C, VIN first), whose drain NB
is a PMOS diode within 0.27 V of VIN while its gate sits near VOUT. nobias read 0.061 V at typical.
