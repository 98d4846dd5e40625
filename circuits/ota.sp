* Folded-cascode error amplifier

.subckt ota VIN VSS INP INN OUT VBN VBP VBPC TAIL LIM FE FD

* tail
XMT1 TAIL VBP VIN VIN sg13_hv_pmos w=0.4u l=2u ng=1 ; 0.5 uA
XMT2 T2 VBP VIN VIN sg13_hv_pmos w=7.6u l=2u ng=2 ; 9.5 uA
XMT3 TAIL VBPC T2 VIN sg13_hv_pmos w=8u l=1u ng=2

* input pair
XM1 FD INP TAIL TAIL sg13_hv_pmos w=40u l=2u ng=4 ; weak inversion, G_E about 63 uS, 80 um2 for offset
XM2 FE INN TAIL TAIL sg13_hv_pmos w=40u l=2u ng=4

* folding sinks and cascodes
XM5 FD VBN VSS VSS sg13_hv_nmos w=4u l=2u ng=2 ; two unit NMOS, 10 uA
XM6 FE VBN VSS VSS sg13_hv_nmos w=4u l=2u ng=2
XM7 D VBN FD VSS sg13_hv_nmos w=10u l=1u ng=2 ; wide cascode on VBN leaves the sinks about 0.3 V, so the output floor stays low
XM8 OUT VBN FE VSS sg13_hv_nmos w=10u l=1u ng=2

* self-biased cascode mirror on VIN
* The resistor's drop puts the cascode gates 0.3 V under the mirror gates, so E reaches VIN - 0.25 V with no bias branch.
XM9 DA DG VIN VIN sg13_hv_pmos w=8u l=2u ng=2
XM10 OA DG VIN VIN sg13_hv_pmos w=8u l=2u ng=2
XM9C DG D DA VIN sg13_hv_pmos w=8u l=1u ng=2
XM10C OUT D OA VIN sg13_hv_pmos w=8u l=1u ng=2
XRC DG D VSS rppd w=0.5u l=115u ; 60 kOhm at 5 uA, under the cascode's threshold at every corner

* current limit sink on the diode side, mirrored onto OUT as a pull-up
* D has about 1.5 V of headroom, where FD has 0.2 V, so the sink can be degenerated.
XML D LIM LS VSS sg13_hv_nmos w=2u l=1u ng=1
XRL LS VSS VSS rppd w=0.5u l=96u ; 50 kOhm sets about 19 uS from LIM to OUT

* output resistor to a replica of the output level
XMR1 R1 R1 VIN VIN sg13_hv_pmos w=11u l=0.5u ng=1 ; one pass finger at 2 uA
XMR2 REF REF R1 R1 sg13_hv_pmos w=2.4u l=0.45u ng=1 ; follower at the same density
XMR3 REF VBN VSS VSS sg13_hv_nmos w=0.8u l=2u ng=1 ; 2 uA
XRE OUT REF VSS rhigh w=0.5u l=845u ; R_EO 2.5 MOhm

* output capacitance to VIN
XCE OUT VIN cap_cmim w=11.5u l=11.5u ; 0.2 pF, C_E about 0.25 pF with the devices

* diode-side match of the output capacitance to VSS
XRD D D VSS rhigh w=0.5u l=422u ; half of R_EO, both ends on D, matches its substrate capacitance
XCD D VSS cap_cmim w=5u l=5u ; follower C_gd and wiring

.ends ota
