* tiny, extracted by Magic
.subckt tiny IN OUT G VSS
X0 OUT G IN IN sg13_hv_pmos ad=2p as=3p pd=10u ps=12u w=11u l=0.5u pre_layout=0
X1 IN G OUT IN sg13_hv_pmos ad=3p as=2p pd=12u ps=10u w=11u l=0.5u pre_layout=0
X2 MID G OUT VSS sg13_hv_nmos ad=1p as=1p pd=4u ps=4u w=2u l=1u pre_layout=0
X3 VSS G MID VSS sg13_hv_nmos ad=1p as=1p pd=4u ps=4u w=2u l=1u pre_layout=0
X4 OUT VSS cap_cmim l=5u w=5u
C0 OUT VSS 2f
C1 VSS OUT 3f
C2 G IN 1.5e-15
Rfloat0 MID 0 1e15
.ends tiny
