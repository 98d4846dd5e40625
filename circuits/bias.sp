* Bias generator

.subckt bias VIN VSS IBIAS VBN VBNC VBP VBPC

* reference diode
XR0 IBIAS VBN VSS rppd w=0.5u l=10u ; about 5 kOhm, keeps pad capacitance off the mirror gates
XMN0 VBN VBN VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; unit NMOS, 5 uA at VBN, long L for matching

* PMOS reference
XMN1 VBP VBN VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; copies IBIAS into the PMOS diode
XMP1 VBP VBP VIN VIN sg13_hv_pmos w=4u l=2u ng=1 ; unit PMOS, 5 uA at VBP

* NMOS cascode bias
XMP2 VBNC VBP VIN VIN sg13_hv_pmos w=2u l=2u ng=1 ; half unit, 2.5 uA keeps the bias branch cheap
XMN2 VBNC VBNC VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 ; W/L a tenth of the half unit, VBNC about VBN + 0.4 V

* PMOS cascode bias
XMN3 VBPC VBN VSS VSS sg13_hv_nmos w=1u l=2u ng=1 ; half unit, 2.5 uA
XMP3 VBPC VBPC VIN VIN sg13_hv_pmos w=1u l=4u ng=1 ; W/L a tenth of the half unit, VBPC about VBP - 0.4 V

.ends bias
