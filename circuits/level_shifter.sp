* Logic to VCL level shifter

.subckt level_shifter VCL VLOGIC VSS IN OUT OUTB HOLD_LO HOLD_HI

* input inverter on VLOGIC
XMPI INB IN VLOGIC VLOGIC sg13_hv_pmos w=2u l=0.4u ng=1 ; wide because |Vth| reaches 0.8 V against 1.08 V at slow
XMNI INB IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* hold complements
* The hold rail sits below VCL, so these PMOS are long to keep the current small while a hold is asserted.
XMPHL HLB HOLD_LO VCL VCL sg13_hv_pmos w=0.5u l=20u ng=1 ; about 0.3 uA with the hold at 1.3 V and VCL at 2.9 V
XMNHLB HLB HOLD_LO VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMPHH HHB HOLD_HI VCL VCL sg13_hv_pmos w=0.5u l=20u ng=1
XMNHHB HHB HOLD_HI VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* input pull-downs, cut off by the opposite hold
XMN1 X IN S1 VSS sg13_hv_nmos w=8u l=0.45u ng=4 ; must beat the cross PMOS with 1.08 V of drive through the series device
XMN1S S1 HLB VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4
XMN2 Y INB S2 VSS sg13_hv_nmos w=8u l=0.45u ng=4
XMN2S S2 HHB VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4

* hold pull-downs
XMNHL Y HOLD_LO VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; HOLD_LO sets Y low, so OUT low
XMNHH X HOLD_HI VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; HOLD_HI sets X low, so OUT high

* power-up state
* Without VLOGIC and before the hold is valid, both pull-downs are off; these set X high and Y low as VCL rises, so OUT starts low.
XCX X VCL cap_cmim w=5u l=5u ; 37 fF
XCY Y VSS cap_cmim w=5u l=5u ; 37 fF, the mirror of XCX

* cross-coupled loads
XMP1 X Y VCL VCL sg13_hv_pmos w=0.5u l=2u ng=1 ; weak, about a third of the input side at slow
XMP2 Y X VCL VCL sg13_hv_pmos w=0.5u l=2u ng=1

* output buffers
XMPO OUT X VCL VCL sg13_hv_pmos w=2u l=0.4u ng=1 ; drives up to 32 tree gates and their wiring
XMNO OUT X VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMPOB OUTB Y VCL VCL sg13_hv_pmos w=2u l=0.4u ng=1
XMNOB OUTB Y VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

.ends level_shifter
