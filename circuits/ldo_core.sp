* Regulating core

.subckt ldo_core VIN VSS VOUT VFB VREF HOLD_B E VBN VBNC VBP VBPC SENSE HP GIN GREF LIN LREF

* error amplifier and gate drive
XOTA VIN VSS VFB VREF E VBN VBP VBPC TAIL TSW FE FD ota
XFOL VIN VSS E G HOLD_B VBP follower

* pass devices
XPASS VIN G VOUT SENSE pass_array

* current loop and limiter
* HP to GIN, VOUT to GREF, SENSE to LIN and VOUT to LREF are joined in ldo_top, so the loop bench can break them.
XGI VIN VSS VOUT SENSE HP GIN GREF LIN LREF FE FD TAIL TSW VBN VBP iloop_gi

.ends ldo_core
