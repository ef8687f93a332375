.subckt delay_line WLEN ACT PRE_N READ TRIM0 TRIM1 TRIM2 TRIM3 DONE SAE RSEL_EN VDD VSS

* trim enables, static during an access
* the units stop when WLEN falls, three gates after DONE, because switching their long gates at DONE
* cost more energy than the node's deeper discharge in those three gates.
XMNT0 TRIMB0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ one unit gate
XMPT0 TRIMB0 TRIM0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ one unit gate
XMNT1 TRIMB1 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ two unit gates
XMPT1 TRIMB1 TRIM1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ two unit gates
XMNT2 TRIMB2 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ four unit gates
XMPT2 TRIMB2 TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u $ four unit gates, settles well before the next WLEN
XMNT3 TRIMB3 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ eight unit gates
XMPT3 TRIMB3 TRIM3 VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ eight unit gates, settles well before the next WLEN

* fixed units, on while WLEN is high
XMAF1 RSEL_EN WLEN UF1 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size, so the unit follows the read stack
XMDF1 UF1 VDD VSS VSS sg13_lv_nmos w=0.15u l=1.2u $ long, so the unit is a current source below the access device; gate at VDD as the cell's storage node
XMAF2 RSEL_EN WLEN UF2 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size, so the unit follows the read stack
XMDF2 UF2 VDD VSS VSS sg13_lv_nmos w=0.15u l=1.2u $ long, so the unit is a current source below the access device; gate at VDD as the cell's storage node
XMAF3 RSEL_EN WLEN UF3 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size, so the unit follows the read stack
XMDF3 UF3 VDD VSS VSS sg13_lv_nmos w=0.15u l=1.2u $ long, so the unit is a current source below the access device; gate at VDD as the cell's storage node
XMAF4 RSEL_EN WLEN UF4 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size, so the unit follows the read stack
XMDF4 UF4 VDD VSS VSS sg13_lv_nmos w=0.15u l=1.2u $ long, so the unit is a current source below the access device; gate at VDD as the cell's storage node
XMAF5 RSEL_EN WLEN UF5 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size, so the unit follows the read stack
XMDF5 UF5 VDD VSS VSS sg13_lv_nmos w=0.15u l=1.2u $ long, so the unit is a current source below the access device; gate at VDD as the cell's storage node
XMAF6 RSEL_EN WLEN UF6 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size, so the unit follows the read stack
XMDF6 UF6 VDD VSS VSS sg13_lv_nmos w=0.15u l=1.2u $ long, so the unit is a current source below the access device; gate at VDD as the cell's storage node
XMAF7 RSEL_EN WLEN UF7 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size, so the unit follows the read stack
XMDF7 UF7 VDD VSS VSS sg13_lv_nmos w=0.15u l=1.2u $ long, so the unit is a current source below the access device; gate at VDD as the cell's storage node

* TRIM0 units, removed when the bit is set
XMA0_1 RSEL_EN WLEN U0_1 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD0_1 U0_1 TRIMB0 VSS VSS sg13_lv_nmos w=0.15u l=1.2u $ sets the unit current, gate off when the bit is set

* TRIM1 units, removed when the bit is set
XMA1_1 RSEL_EN WLEN U1_1 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD1_1 U1_1 TRIMB1 VSS VSS sg13_lv_nmos w=0.15u l=1.2u $ sets the unit current, gate off when the bit is set
XMA1_2 RSEL_EN WLEN U1_2 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD1_2 U1_2 TRIMB1 VSS VSS sg13_lv_nmos w=0.15u l=1.2u $ sets the unit current, gate off when the bit is set

* TRIM2 units, removed when the bit is set
XMA2_1 RSEL_EN WLEN U2_1 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD2_1 U2_1 TRIMB2 VSS VSS sg13_lv_nmos w=0.15u l=1.2u $ sets the unit current, gate off when the bit is set
XMA2_2 RSEL_EN WLEN U2_2 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD2_2 U2_2 TRIMB2 VSS VSS sg13_lv_nmos w=0.15u l=1.2u $ sets the unit current, gate off when the bit is set
XMA2_3 RSEL_EN WLEN U2_3 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD2_3 U2_3 TRIMB2 VSS VSS sg13_lv_nmos w=0.15u l=1.2u $ sets the unit current, gate off when the bit is set
XMA2_4 RSEL_EN WLEN U2_4 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD2_4 U2_4 TRIMB2 VSS VSS sg13_lv_nmos w=0.15u l=1.2u $ sets the unit current, gate off when the bit is set

* TRIM3 units, removed when the bit is set
XMA3_1 RSEL_EN WLEN U3_1 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD3_1 U3_1 TRIMB3 VSS VSS sg13_lv_nmos w=0.15u l=1.2u $ sets the unit current, gate off when the bit is set
XMA3_2 RSEL_EN WLEN U3_2 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD3_2 U3_2 TRIMB3 VSS VSS sg13_lv_nmos w=0.15u l=1.2u $ sets the unit current, gate off when the bit is set
XMA3_3 RSEL_EN WLEN U3_3 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD3_3 U3_3 TRIMB3 VSS VSS sg13_lv_nmos w=0.15u l=1.2u $ sets the unit current, gate off when the bit is set
XMA3_4 RSEL_EN WLEN U3_4 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD3_4 U3_4 TRIMB3 VSS VSS sg13_lv_nmos w=0.15u l=1.2u $ sets the unit current, gate off when the bit is set
XMA3_5 RSEL_EN WLEN U3_5 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD3_5 U3_5 TRIMB3 VSS VSS sg13_lv_nmos w=0.15u l=1.2u $ sets the unit current, gate off when the bit is set
XMA3_6 RSEL_EN WLEN U3_6 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD3_6 U3_6 TRIMB3 VSS VSS sg13_lv_nmos w=0.15u l=1.2u $ sets the unit current, gate off when the bit is set
XMA3_7 RSEL_EN WLEN U3_7 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD3_7 U3_7 TRIMB3 VSS VSS sg13_lv_nmos w=0.15u l=1.2u $ sets the unit current, gate off when the bit is set
XMA3_8 RSEL_EN WLEN U3_8 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD3_8 U3_8 TRIMB3 VSS VSS sg13_lv_nmos w=0.15u l=1.2u $ sets the unit current, gate off when the bit is set

* read enable
XMNRD READ_N READ VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ static during the access
XMPRD READ_N READ VDD VDD sg13_lv_pmos w=1u l=0.13u $ static during the access

* starved inverter
* the units discharge RSEL_EN from VDD as the selected cell discharges its bitline, so the delay follows
* Icell. The gates of the sense, isolation and end-of-cycle drivers are its only load.
* the node is restored only once the access register has been reset, so DONE cannot fall while act is
* still high and WLEN cannot rise a second time in the same cycle. The units are off once WLEN has fallen.
XMPR RSEL_EN ACT VDD VDD sg13_lv_pmos w=4u l=0.13u $ restores the node within about 150 ps at ss, 1.08 V

* end of cycle, on reads and writes
XMND DONE RSEL_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ weak, so DONE fires high in the slow ramp, with SAE
XMPD DONE RSEL_EN VDD VDD sg13_lv_pmos w=2u l=0.13u $ the control block's end-of-cycle gates

* sense enable, reads only
XMPSR SNP READ_N VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 $ static input nearest the rail
XMPSL SAE RSEL_EN SNP VDD sg13_lv_pmos w=16u l=0.13u ng=4 $ nor2 pull-up at a fanout near 2 into eight slices, about 50 fF
XMNSR SAE READ_N VSS VSS sg13_lv_nmos w=2u l=0.13u $ holds SAE low on writes

* sense enable holder
* SAE stays high until precharge starts, after the row has closed, so the amplifier resolves while the end
* of cycle runs; the reset then falls in the precharge, which takes up the amplifier's kickback.
XMNHI SAE_N SAE VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ holder inverter
XMPHI SAE_N SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ holder inverter
XMNHF SAE SAE_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak feedback, overdriven by the nor2
XMPHF SAE SAE_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ weak feedback, overdriven by the reset
XMNPI PRE PRE_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ one reset gate
XMPPI PRE PRE_N VDD VDD sg13_lv_pmos w=1u l=0.13u $ one reset gate
XMNSL SAE PRE VSS VSS sg13_lv_nmos w=4u l=0.13u $ resets SAE at the start of precharge
.ends
