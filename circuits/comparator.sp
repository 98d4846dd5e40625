* Clocked trim comparator

.subckt comparator VCL VLOGIC VSS INP INN CLK OUT

* clocked tail
XMT TAIL CLK VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; weak tail, the pair integrates longer and hides the latch offset

* input filters
XR1 INP GP VSS rhigh w=1u l=15u ; 20 kOhm, its RC swamps the pins' unequal source resistance
XR2 INN GN VSS rhigh w=1u l=15u
XC1 GP VSS cap_cmim w=51.6u l=51.6u ; 4 pF takes the tail's kickback as common mode
XC2 GN VSS cap_cmim w=51.6u l=51.6u

* input pair
XM1 DP GP TAIL VSS sg13_hv_nmos w=80u l=2u ng=16 ; 160 um2, about 1 mV sigma for the pair
XM2 DN GN TAIL VSS sg13_hv_nmos w=80u l=2u ng=16 ; matched to XM1

* cross-coupled latch
XM3 XP XN DP VSS sg13_hv_nmos w=16u l=1u ng=4 ; 16 um2, offset divided by the input pair gain
XM4 XN XP DN VSS sg13_hv_nmos w=16u l=1u ng=4
XM5 XP XN VCL VCL sg13_hv_pmos w=20u l=1.5u ng=4 ; 30 um2, the latch term that the pair attenuates least
XM6 XN XP VCL VCL sg13_hv_pmos w=20u l=1.5u ng=4

* precharge
XM7 XP CLK VCL VCL sg13_hv_pmos w=2u l=0.4u ng=1
XM8 XN CLK VCL VCL sg13_hv_pmos w=2u l=0.4u ng=1
XM9 DP CLK VCL VCL sg13_hv_pmos w=2u l=0.4u ng=1 ; clears the pair's drains, so no decision is remembered
XM10 DN CLK VCL VCL sg13_hv_pmos w=2u l=0.4u ng=1

* equal-load buffers
XM11 SET XP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XM12 SET XP VCL VCL sg13_hv_pmos w=2u l=0.4u ng=1
XM13 RST XN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XM14 RST XN VCL VCL sg13_hv_pmos w=2u l=0.4u ng=1

* NOR set-reset latch
XCQ Q VSS cap_cmim w=5u l=5u ; 37 fF, starts Q low while VCL rises, so OUT starts low
XCQB QB VCL cap_cmim w=5u l=5u ; 37 fF, the mirror of XCQ
XM15 Q RST VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XM16 Q QB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XM17 QM RST VCL VCL sg13_hv_pmos w=4u l=0.4u ng=1 ; series pair, twice the width
XM18 Q QB QM VCL sg13_hv_pmos w=4u l=0.4u ng=1
XM19 QB SET VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XM20 QB Q VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XM21 QBM SET VCL VCL sg13_hv_pmos w=4u l=0.4u ng=1
XM22 QB Q QBM VCL sg13_hv_pmos w=4u l=0.4u ng=1

* down-shift to VLOGIC
XM23 OUT QB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; gate at VCL, strong pull-down
XM24 OUT QB VLOGIC VLOGIC sg13_hv_pmos w=8u l=0.4u ng=2 ; Vsg only VLOGIC, so wide; a VCL-high gate shuts it off

.ends comparator
