* Output overshoot and leakage sink

.subckt output_sink VIN VSS VOUT VFB VREF E HOLD_B VBN VBP

* shared sink mirror
* Both detectors feed the diode, and the output device copies it 200 times, so idle means no current at all.
XMNC Y Y VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 ; 50 uA gives 10 mA at the output
XMNK VOUT Y VSS VSS sg13_hv_nmos w=400u l=0.5u ng=40 ; 200 times the diode

* overshoot comparator, trips with VFB 3 % above VREF
XMPT S VBP VIN VIN sg13_hv_pmos w=0.4u l=2u ng=1 ; about 0.6 uA tail
XMPF XF VFB S S sg13_hv_pmos w=2u l=2u ng=1 ; own well, inputs near 0.6 V
XMPR XR VREF SR S sg13_hv_pmos w=2u l=2u ng=1
XROFF S SR VSS rppd w=0.5u l=80u ; 42 kOhm times half the tail sets the 3 % offset, rppd for its low TC
XMNA XF XF VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMNB XR XF VSS VSS sg13_hv_nmos w=1u l=2u ng=1

* overshoot switch, 5 uA steered into a 1:10 mirror
XMN2 D2C XR S2 VSS sg13_hv_nmos w=1u l=1u ng=1
XMN2C D2 VH D2C VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; cascode at VIN/2, so no gate of the switch sees D2 near VIN
XMN2T S2 VBN VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; unit device, 5 uA only while tripped
XMPD D2 D2 VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMPSW P D2 VIN VIN sg13_hv_pmos w=10u l=1u ng=10 ; 50 uA into the sink diode

* leakage detector, E against REF
* The threshold REF sits at VIN minus the tail of XMNREF times XRREF (0.42 V at typical), so retune it with the length of XRREF.
XRREF VIN REF VSS rppd w=0.5u l=1400u ; 0.7 MOhm serpentine, rppd because rhigh moved the threshold by 0.16 V at fast and 125 C
XMNREF REF VBN VSS VSS sg13_hv_nmos w=1u l=8u ng=1 ; about 0.6 uA
XME1 DE1C E SE VSS sg13_hv_nmos w=0.5u l=1u ng=1 ; small gate, the only load on E
XME1C DE1 VIN DE1C VSS sg13_hv_nmos w=2u l=0.5u ng=1 ; cascode at VIN, so E pulled to VSS in a range step leaves its drain under 3.3 V
XME2 VIN REF SE VSS sg13_hv_nmos w=0.5u l=1u ng=1
XMET SE VBN VSS VSS sg13_hv_nmos w=1u l=8u ng=1 ; about 0.5 uA tail, at most 100 uA of sink
XMPA DE1 DE1 VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMPB P DE1 VIN VIN sg13_hv_pmos w=1u l=1u ng=1

* cascode into the sink diode
* Y idles near VSS, so both PMOS drains meet here and stay at least VIN/2 above it.
XRH1 VIN VH VSS rhigh w=0.5u l=1015u ; 3 MOhm, VH at VIN/2 with no bias needed
XRH2 VH VSS VSS rhigh w=0.5u l=1015u
XMPC Y VH P P sg13_hv_pmos w=10u l=0.5u ng=2 ; own well, carries 50 uA with P under 2.4 V at 2.7 V in

* cut-off pull-down, needs neither IBIAS nor VCL
XMNH VOUT HOLD_B VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; 14 uA of leakage leaves under 20 mV

.ends output_sink
