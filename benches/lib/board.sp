* Board around the regulator

.subckt board VSUP VOUT VSS VLOGIC_SRC VREF_SRC IBIAS VTARGET_SRC SEL18_SRC T0_SRC T1_SRC T2_SRC
+ T3_SRC T4_SRC CLK_SRC CMP_OUT esr=0.01

* supply, reference and target
Rsupply VSUP VIN 50m
Rlogic VLOGIC_SRC VLOGIC 10
Rref VREF_SRC VREF 1k
Rtarget VTARGET_SRC VTARGET 1k

* bias current source: output resistance and the pin's wire
Rbias_source IBIAS VSS 1g
Cbias_pin IBIAS VSS 0.2p

* logic inputs, driven through their source resistance
Rsel SEL18_SRC SEL18 1k
Rtrim0 T0_SRC TRIM0 1k
Rtrim1 T1_SRC TRIM1 1k
Rtrim2 T2_SRC TRIM2 1k
Rtrim3 T3_SRC TRIM3 1k
Rtrim4 T4_SRC TRIM4 1k
Rclk CLK_SRC CMP_CLK 1k

* external output capacitor
Cout VOUT cout_esr 1u
Resr cout_esr cout_esl {esr}
Lesl cout_esl VSS 0.5n

Xdut VIN VOUT VSS VLOGIC VREF IBIAS VTARGET SEL18 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CMP_CLK CMP_OUT ldo_top

.ends board

* Quiet bench inputs: logic rail, reference, target, stopped clock, range and code

.subckt quiet_inputs VLOGIC VREF VTARGET CLK SEL18 T0 T1 T2 T3 T4 VSS vrange=1.8 code=16 vref=0.6
Vlogic VLOGIC VSS {vlogic}
Vref VREF VSS {vref}
Vtarget VTARGET VSS {vrange}
Vclk CLK VSS 0
Vsel SEL18 VSS {vrange > 1.5 ? vlogic : 0}
V0 T0 VSS {vlogic * (floor(code) - 2 * floor(code / 2))}
V1 T1 VSS {vlogic * (floor(code / 2) - 2 * floor(code / 4))}
V2 T2 VSS {vlogic * (floor(code / 4) - 2 * floor(code / 8))}
V3 T3 VSS {vlogic * (floor(code / 8) - 2 * floor(code / 16))}
V4 T4 VSS {vlogic * (floor(code / 16) - 2 * floor(code / 32))}
.ends quiet_inputs
