* Clamped rail for rail-to-rail gates

.subckt vclamp VIN VSS VCL VBN VBP

* VBN and VBP are left unconnected. The clamp biases itself from VIN, so VCL is there before IBIAS and stays with IBIAS missing.

* pass device, fully on below the clamp level
XMP0 VCL PG VIN VIN sg13_hv_pmos w=10u l=0.5u ng=2 ; under 0.3 V drop at 1 mA with PG at VSS
XRPG PG VSS VSS rhigh w=0.5u l=1700u ; 5 MOhm, holds PG low from power-up on, serpentine

* clamp stack on VCL, two PMOS and one NMOS near their zero-TC current
XMS1 N1 N1 VCL VCL sg13_hv_pmos w=3u l=10u ng=1 ; long, so 0.3 uA runs near zero TC and the level spreads less
XMS2 N2 N2 N1 N1 sg13_hv_pmos w=3u l=10u ng=1 ; own well, so no body effect lifts the level
XMS3 N2 N2 VSS VSS sg13_hv_nmos w=3u l=10u ng=1

* stack current, mirrored up to lift PG
XMM N4 N2 VSS VSS sg13_hv_nmos w=3u l=10u ng=2 ; gain of 2 into the 5 MOhm pull-down
XMD N4 N4 VIN VIN sg13_hv_pmos w=2u l=1u ng=1
XMU PG N4 VIN VIN sg13_hv_pmos w=2u l=1u ng=1

* Miller capacitor
* PG follows a fast dip or bump on VCL through this capacitor, so the pass device answers the comparator's charge before the slow mirror does.
XCM PG VCL cap_cmim w=25.5u l=25.5u ; 1 pF, which keeps the PG loop damped when idle and cold, where XMP0 carries little more than the stack current

* decoupling for the comparator's clock charge
XCD VCL VSS cap_cmim w=100u l=100u ; 15 pF

.ends vclamp
