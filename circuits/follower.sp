* Gate follower with hold

.subckt follower VIN VSS E G HOLD_B VBP

* source follower
XMF1 FD E G G sg13_hv_pmos w=60u l=0.45u ng=6 ; wide and short, moderate inversion at 50 uA for p_BO
XMF2 G VBP VIN VIN sg13_hv_pmos w=40u l=2u ng=10 ; ten unit PMOS, 50 uA pull-up

* follower drain held a threshold above VSS, so E at VIN stays under 3.3 V to it
XMF3 VSS VSS FD FD sg13_hv_pmos w=20u l=0.5u ng=2
XMF4 FD VBP VIN VIN sg13_hv_pmos w=0.8u l=2u ng=1 ; 1 uA bleed keeps that level while the follower is off

* hold gate drive, cascoded at VIN/2 so that no gate sees VIN
XRM1 VIN HM VSS rhigh w=0.5u l=1015u ; 3 MOhm
XRM2 HM VSS VSS rhigh w=0.5u l=1015u
XMH0 HN HM HC VSS sg13_hv_nmos w=1u l=1u ng=1
XMH1 HC HOLD_B VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XRH1 HG HN VSS rhigh w=0.5u l=80u ; about 240 kOhm, limits the clamp current to a few uA
XRH2 VIN HG VSS rhigh w=0.5u l=300u ; about 900 kOhm, holds the switches off
XMC1 C1 C1 VIN VIN sg13_hv_pmos w=1u l=1u ng=1 ; two diode drops keep the switch Vsg near 1.8 V at 3.6 V
XMC2 HG HG C1 C1 sg13_hv_pmos w=1u l=1u ng=1

* hold switches
XMH2 G HG VIN VIN sg13_hv_pmos w=20u l=0.5u ng=2 ; takes the pass gate to VIN
XMH3 HX HG VIN VIN sg13_hv_pmos w=4u l=0.5u ng=1
XMH4 E E HX HX sg13_hv_pmos w=4u l=0.5u ng=1 ; one diode below VIN keeps the OTA NMOS cascode gate-drain under 3.3 V with the bias off

.ends follower
