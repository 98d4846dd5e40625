* tiny, extracted by Magic
.subckt tiny IN OUT G VSS
X0 OUT G IN IN sg13_hv_pmos ad=2p as=3p pd=10u ps=12u w=11u l=0.5u pre_layout=0
X1 IN G OUT IN sg13_hv_pmos ad=3p as=2p pd=12u ps=10u w=11u l
C0 OUT VSS 2f
.ends tiny
