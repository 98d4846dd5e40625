* Current loop transconductor and limiter

.subckt iloop_gi VIN VSS VOUT SENSE HP GIN GREF LIN LREF INJE INJD TAIL LIM VBN VBP

* sense resistor and high-pass
XRS SENSE VOUT VSS rppd w=2u l=38.5u ; R_S 5 kOhm, 0.1 V at 20 mA
XCFI HP SENSE cap_cmim w=57.7u l=57.7u ; C_FI 5 pF, bottom plate on the low-impedance side
XRFI HP VOUT VSS rhigh w=0.5u l=338u ; R_FI 1 MOhm, corner 32 kHz

* degenerated NMOS pair
XMG1 GA GIN SA VSS sg13_hv_nmos w=20u l=1u ng=2 ; wide, so the tails keep 0.5 V at VOUT = 1.2 V
XMG2 GB GREF SB VSS sg13_hv_nmos w=20u l=1u ng=2
XMG3 SA VBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1 ; quarter unit, 1.25 uA, long for output resistance
XMG4 SB VBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XRG SA SB VSS rhigh w=0.5u l=96u ; 284 kOhm sets G_I near 3.9 uS, linear past 0.5 V

* output mirrors from VIN into the folding nodes
XMG5 GA GA VIN VIN sg13_hv_pmos w=1u l=2u ng=1
XMG6 INJE GA VIN VIN sg13_hv_pmos w=1u l=2u ng=1
XMG7 GB GB VIN VIN sg13_hv_pmos w=1u l=2u ng=1
XMG8 INJD GB VIN VIN sg13_hv_pmos w=1u l=2u ng=1

* limit threshold, VOUT + 0.30 V, which with the pairs' offset sets 59 mA
XMX1 X VBP VIN VIN sg13_hv_pmos w=0.8u l=2u ng=1 ; 1.1 uA
XRX X LREF VSS rppd w=0.5u l=529u ; 272 kOhm of rppd, which tracks R_S over temperature

* NMOS input pair, alive from about 0.6 V out upwards
XMN1 NA LIN NSA VSS sg13_hv_nmos w=2u l=1u ng=1
XMN2 NB X NSB VSS sg13_hv_nmos w=2u l=1u ng=1
XMN3 NSA VBN VSS VSS sg13_hv_nmos w=0.4u l=8u ng=1 ; 0.25 uA
XMN4 NSB VBN VSS VSS sg13_hv_nmos w=0.4u l=8u ng=1
XRN NSA NSB VSS rhigh w=0.5u l=710u ; 2.1 MOhm, about 0.9 uS, linear over 0.6 V

* PMOS input pair, alive in a short, where LIN sits near 0.3 V
XMP1 PA LIN PSA PSA sg13_hv_pmos w=4u l=1u ng=1 ; own well, so the pair keeps headroom at 1.3 V out and 2.7 V in
XMP2 PB X PSB PSB sg13_hv_pmos w=4u l=1u ng=1
XMP3 PSA VBP VIN VIN sg13_hv_pmos w=0.4u l=4u ng=1 ; 0.25 uA
XMP4 PSB VBP VIN VIN sg13_hv_pmos w=0.4u l=4u ng=1
XRP PSA PSB VSS rhigh w=0.5u l=710u ; 2.1 MOhm

* summing mirrors, NA carries the currents that raise LIM and PA those that lower it
XMS1 NA NA VIN VIN sg13_hv_pmos w=2u l=4u ng=1
XMS2 NB NB VIN VIN sg13_hv_pmos w=2u l=4u ng=1
XMS3 PA NB VIN VIN sg13_hv_pmos w=2u l=4u ng=1
XMS4 PA PA VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; W/L of 0.5, so P1 keeps its drain 0.3 V under its source with LIN at 0.3 V
XMS5 PB PB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMS6 NA PB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMS7 LIM NA VIN VIN sg13_hv_pmos w=2u l=4u ng=1
XMS8 LIM PA VSS VSS sg13_hv_nmos w=2u l=4u ng=1

* integrator with a zero
* The zero near 400 kHz gives the loop its phase where the output is shorted, because G_I is off there and the loop then crosses above the OTA's output pole.
XRZ LIM LZ VSS rhigh w=0.5u l=37u ; 100 kOhm, rhigh like the pairs' resistors, so the proportional gain holds over temperature
XCL LZ VSS cap_cmim w=51u l=51u ; 3.9 pF

* fast start in a hard short
* The pairs slew LIM at 0.35 V/us at most, so this device adds to P2's current while the sense voltage is
* a threshold above X, about 300 mA. Its drain goes to PB, which always sits below LIN when it conducts.
XMB PB X LIN VIN sg13_hv_pmos w=0.4u l=2u ng=1 ; well on VIN, whose body effect keeps it off at the limit

.ends iloop_gi
