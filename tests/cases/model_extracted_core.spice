* Extracted core in miniature, for the model bench's block partition
.subckt ldo_core VIN VSS VOUT VFB VREF HOLD_B E VBN VBNC VBP VBPC SENSE HP GIN GREF LIN LREF
X0 VOUT g VIN VIN sg13_hv_pmos ad=2.09e-12 as=2.156e-12 w=11u l=0.5u pre_layout=0 m=1000
X150 xfol_fd E g g sg13_hv_pmos w=10u l=0.45u pre_layout=0 m=6
X585 VIN E cap_cmim l=11.5u w=11.5u
X123 VIN VIN VIN VIN sg13_hv_pmos w=10u l=2u pre_layout=0 m=2
C1 g VIN 1.293p
C2 xota_d VOUT 9.42f
C3 g xota_d 0.75f
.ends ldo_core
