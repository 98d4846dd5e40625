* VLOGIC and IBIAS monitor

.subckt supply_monitor VIN VSS VLOGIC IBIAS HOLD_L HOLD_B

* own rail, a shunt clamp fed from VIN
* The rail uses the stack of vclamp, so a hold sits within about 0.5 V of VCL and the level shifters' hold inverters stay nearly off.
XRM VIN VM VSS rhigh w=0.5u l=510u ; 1.5 MOhm, 0.5 uA at 3.6 V, serpentine
XMS1 N1 N1 VM VM sg13_hv_pmos w=3u l=10u ng=1 ; same stack as vclamp, VM near VCL
XMS2 N2 N2 N1 N1 sg13_hv_pmos w=3u l=10u ng=1
XMS3 N2 N2 VSS VSS sg13_hv_nmos w=3u l=10u ng=1
XCM VM VSS cap_cmim w=37u l=37u ; 2 pF feeds the hold lines' edges

* VLOGIC detector
XMPL AL VSS VM VM sg13_hv_pmos w=0.5u l=200u ng=1 ; weak pull-up, always on so the output is defined from low VIN on
XMNL AL VLOGIC VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; trips near its Vth, half of VLOGIC at slow
XMPL1 BL AL VM VM sg13_hv_pmos w=0.5u l=10u ng=1 ; long pair, so the crossing current stays within what XRM feeds
XMNL1 BL AL VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1
XMPL2 HOLD_L BL VM VM sg13_hv_pmos w=1u l=10u ng=1 ; drives seven shifters' hold gates in about 1 us
XMNL2 HOLD_L BL VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1

* IBIAS detector
XMPB AB VSS VM VM sg13_hv_pmos w=0.5u l=200u ng=1
XMNB AB IBIAS VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; gate only, the pin carries no extra current
XMPB1 BB AB VM VM sg13_hv_pmos w=0.5u l=10u ng=1
XMNB1 BB AB VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1
XMPB2 HOLD_B BB VM VM sg13_hv_pmos w=1u l=10u ng=1 ; drives the follower hold and the output pull-down
XMNB2 HOLD_B BB VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1

.ends supply_monitor
