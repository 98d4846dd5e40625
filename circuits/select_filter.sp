* Filtered rail of the select shifters

.subckt select_filter VCL VSS VSEL

* two RC sections from VCL
* The tap-tree gates couple straight into VFB, so this rail must be some 60 dB quieter than VCL at 1 MHz. Each section gives about 36 dB there.
XR1 VCL VF1 VSS rhigh w=0.5u l=310u ; 1 MOhm, corner at 16 kHz
XC1 VF1 VSS cap_cmim w=82u l=82u ; 10 pF
XR2 VF1 VSEL VSS rhigh w=0.5u l=310u ; 1 MOhm
XC2 VSEL VSS cap_cmim w=82u l=82u ; 10 pF holds a code change's 0.3 pC to about 30 mV

* power-up bypass
* The filter alone lags VCL by some 30 us, and with the selects low the tree is open and VFB floats, so VOUT would run high. This diode keeps VSEL within one threshold of VCL and is off once the rail has settled.
XMB VSEL VSEL VCL VCL sg13_hv_pmos w=0.5u l=2u ng=1 ; long, so its leakage at 125 C stays small against the 2 MOhm

.ends select_filter
