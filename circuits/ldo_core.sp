* Regulating core

.subckt ldo_core VIN VSS VOUT VFB VREF HOLD_B E VBN VBNC VBP VBPC

* error amplifier and gate drive
XOTA VIN VSS VFB VREF E VBN VBP VBPC TAIL TSW FE FD ota
XFOL VIN VSS E G HOLD_B VBP follower

* pass devices
XPASS VIN G VOUT SENSE pass_array

* current loop, joined here and broken only in the loop bench
XGI VIN VSS VOUT SENSE HP HP VOUT SENSE VOUT FE FD TAIL TSW VBN VBP iloop_gi

* estimated wire loads
CWE E VSS 10f ; short route from the OTA to the follower
CWG G VSS 0.5p ; gate bus along the 11 mm array
CWS SENSE VSS 50f

.ends ldo_core
