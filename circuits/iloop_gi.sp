* Current loop transconductor and limiter

.subckt iloop_gi VIN VSS VOUT SENSE HP GIN GREF LIN LREF INJE INJD TAIL TSW VBN VBP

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

* low-passed sense voltage, a 2.7 kHz pole that dominates the limit loop
XRLP LIN LINF VSS rhigh w=0.5u l=1015u ; 3 MOhm
XCLP LINF LREF cap_cmim w=115u l=115u ; 20 pF to VOUT

* limit thresholds, VOUT + 0.27 V and VOUT + 0.30 V
XMX1 X2 VBP VIN VIN sg13_hv_pmos w=0.8u l=2u ng=1 ; 1.24 uA
XRX2 X2 X VSS rppd w=0.5u l=46.6u ; 24 kOhm of rppd, which tracks R_S over temperature
XRX1 X LREF VSS rppd w=0.5u l=423u ; 218 kOhm

* coarse limit, steers 95% of the OTA tail away
XML1 TSW LINF LS VSS sg13_hv_nmos w=2u l=1u ng=1
XML2 VIN X LS VSS sg13_hv_nmos w=2u l=1u ng=1
XML3 LS VBN VSS VSS sg13_hv_nmos w=0.8u l=2u ng=1 ; 2 uA
XRT TD TSW VSS rhigh w=0.5u l=338u ; 1 MOhm, TSW falls 2 V below VIN in limit, gain near 20
XMD1 TD TD VIN VIN sg13_hv_pmos w=1u l=1u ng=1 ; one diode holds TSW below VIN, so no gate on it sees VIN

* fine limit, steals the rest of the tail in proportion to the sense voltage
XMF1 FA LINF FSA VSS sg13_hv_nmos w=2u l=1u ng=1
XMF2 FB X2 FSB VSS sg13_hv_nmos w=2u l=1u ng=1
XMF3 FSA VBN VSS VSS sg13_hv_nmos w=0.4u l=4u ng=1 ; 0.5 uA
XMF4 FSB VBN VSS VSS sg13_hv_nmos w=0.4u l=4u ng=1
XRF FSA FSB VSS rhigh w=0.5u l=180u ; 530 kOhm, about 3 uS
XMF5 FA FA VIN VIN sg13_hv_pmos w=0.8u l=4u ng=1
XMF6 N2 FA VIN VIN sg13_hv_pmos w=0.8u l=4u ng=1
XMF7 FB FB VIN VIN sg13_hv_pmos w=0.8u l=4u ng=1
XMF8 N3 FB VIN VIN sg13_hv_pmos w=0.8u l=4u ng=1
XMF9 N3 N3 VSS VSS sg13_hv_nmos w=0.4u l=4u ng=1
XMF10 N2 N3 VSS VSS sg13_hv_nmos w=0.4u l=4u ng=1
XMF11 N2 N2 VSS VSS sg13_hv_nmos w=0.4u l=4u ng=1 ; conducts only the excess of the sense side
XMF12 TAIL N2 VSS VSS sg13_hv_nmos w=0.4u l=4u ng=1

.ends iloop_gi
