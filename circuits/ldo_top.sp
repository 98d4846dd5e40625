* mast-quiet regulator

.subckt ldo_top VIN VOUT VSS VLOGIC VREF IBIAS VTARGET SEL18 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CMP_CLK
+ CMP_OUT

* bias and housekeeping
Xbias VIN VSS IBIAS VBN VBNC VBP VBPC bias
Xclamp VIN VSS VCL VBN VBP vclamp
Xmonitor VIN VSS VLOGIC IBIAS HOLD_L HOLD_B supply_monitor

* level shifters
* A missing VLOGIC holds the 1.2 V range at code 16, so only TRIM4 is held high.
* The six select shifters run from VSEL, because their outputs drive the tap-tree gates, whose channel capacitance reaches VFB.
Xselfilter VCL VSS VSEL select_filter
Xshift18 VSEL VLOGIC VSS SEL18 S18 S18B HOLD_L VSS level_shifter
Xshift0 VSEL VLOGIC VSS TRIM0 T0 T0B HOLD_L VSS level_shifter
Xshift1 VSEL VLOGIC VSS TRIM1 T1 T1B HOLD_L VSS level_shifter
Xshift2 VSEL VLOGIC VSS TRIM2 T2 T2B HOLD_L VSS level_shifter
Xshift3 VSEL VLOGIC VSS TRIM3 T3 T3B HOLD_L VSS level_shifter
Xshift4 VSEL VLOGIC VSS TRIM4 T4 T4B VSS HOLD_L level_shifter
Xshiftclk VCL VLOGIC VSS CMP_CLK CLKH CLKHB HOLD_L VSS level_shifter

* regulation loop
Xdivider VOUT VSS VFB S18 S18B T0 T0B T1 T1B T2 T2B T3 T3B T4 T4B divider
Xcore VIN VSS VOUT VFB VREF HOLD_B E VBN VBNC VBP VBPC SENSE HP HP VOUT SENSE VOUT ldo_core
Xsink VIN VSS VOUT VFB VREF E HOLD_B VBN VBP output_sink

* trim comparator
Xcompare VCL VLOGIC VSS VOUT VTARGET CLKH CMP_OUT comparator

.ends ldo_top
