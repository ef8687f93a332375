.subckt delay_line WLEN READ TRIM0 TRIM1 TRIM2 TRIM3 DONE SAE RSEL_EN VDD VSS

* unit enables, all off once DONE has fired
* every unit's pull-down gate falls at DONE, so the line draws no current for the rest of the cycle.
XMNDN DONE_N DONE VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ seven pull-down gates, not timing critical
XMPDN DONE_N DONE VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ stands for the cell's storage node at VDD
XMNT0A TRIMB0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nor2, minimum
XMNT0B TRIMB0 DONE VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nor2, minimum
XMPT0A TRIMP0 TRIM0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nor2 series pull-up
XMPT0B TRIMB0 DONE TRIMP0 VDD sg13_lv_pmos w=0.6u l=0.13u $ nor2 series pull-up
XMNT1A TRIMB1 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nor2, minimum
XMNT1B TRIMB1 DONE VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nor2, minimum
XMPT1A TRIMP1 TRIM1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nor2 series pull-up
XMPT1B TRIMB1 DONE TRIMP1 VDD sg13_lv_pmos w=0.6u l=0.13u $ nor2 series pull-up
XMNT2A TRIMB2 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nor2, minimum
XMNT2B TRIMB2 DONE VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nor2, minimum
XMPT2A TRIMP2 TRIM2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nor2 series pull-up
XMPT2B TRIMB2 DONE TRIMP2 VDD sg13_lv_pmos w=0.6u l=0.13u $ nor2 series pull-up
XMNT3A TRIMB3 TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nor2, minimum
XMNT3B TRIMB3 DONE VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nor2, minimum
XMPT3A TRIMP3 TRIM3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nor2 series pull-up
XMPT3B TRIMB3 DONE TRIMP3 VDD sg13_lv_pmos w=0.6u l=0.13u $ nor2 series pull-up

* fixed units, on from WLEN until DONE
XMAF1 RSEL_EN WLEN UF1 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size, so the unit follows the read stack
XMDF1 UF1 DONE_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size
XMAF2 RSEL_EN WLEN UF2 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size, so the unit follows the read stack
XMDF2 UF2 DONE_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size
XMAF3 RSEL_EN WLEN UF3 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size, so the unit follows the read stack
XMDF3 UF3 DONE_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size
XMAF4 RSEL_EN WLEN UF4 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size, so the unit follows the read stack
XMDF4 UF4 DONE_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size
XMAF5 RSEL_EN WLEN UF5 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size, so the unit follows the read stack
XMDF5 UF5 DONE_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size
XMAF6 RSEL_EN WLEN UF6 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size, so the unit follows the read stack
XMDF6 UF6 DONE_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size
XMAF7 RSEL_EN WLEN UF7 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size, so the unit follows the read stack
XMDF7 UF7 DONE_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size

* TRIM0 units, removed when the bit is set
XMA0_1 RSEL_EN WLEN U0_1 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD0_1 U0_1 TRIMB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size, gate off when the bit is set

* TRIM1 units, removed when the bit is set
XMA1_1 RSEL_EN WLEN U1_1 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD1_1 U1_1 TRIMB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size, gate off when the bit is set
XMA1_2 RSEL_EN WLEN U1_2 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD1_2 U1_2 TRIMB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size, gate off when the bit is set

* TRIM2 units, removed when the bit is set
XMA2_1 RSEL_EN WLEN U2_1 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD2_1 U2_1 TRIMB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size, gate off when the bit is set
XMA2_2 RSEL_EN WLEN U2_2 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD2_2 U2_2 TRIMB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size, gate off when the bit is set
XMA2_3 RSEL_EN WLEN U2_3 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD2_3 U2_3 TRIMB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size, gate off when the bit is set
XMA2_4 RSEL_EN WLEN U2_4 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD2_4 U2_4 TRIMB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size, gate off when the bit is set

* TRIM3 units, removed when the bit is set
XMA3_1 RSEL_EN WLEN U3_1 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD3_1 U3_1 TRIMB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size, gate off when the bit is set
XMA3_2 RSEL_EN WLEN U3_2 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD3_2 U3_2 TRIMB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size, gate off when the bit is set
XMA3_3 RSEL_EN WLEN U3_3 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD3_3 U3_3 TRIMB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size, gate off when the bit is set
XMA3_4 RSEL_EN WLEN U3_4 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD3_4 U3_4 TRIMB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size, gate off when the bit is set
XMA3_5 RSEL_EN WLEN U3_5 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD3_5 U3_5 TRIMB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size, gate off when the bit is set
XMA3_6 RSEL_EN WLEN U3_6 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD3_6 U3_6 TRIMB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size, gate off when the bit is set
XMA3_7 RSEL_EN WLEN U3_7 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD3_7 U3_7 TRIMB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size, gate off when the bit is set
XMA3_8 RSEL_EN WLEN U3_8 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD3_8 U3_8 TRIMB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size, gate off when the bit is set

* read enable
XMNRD READ_N READ VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ static during the access
XMPRD READ_N READ VDD VDD sg13_lv_pmos w=1u l=0.13u $ static during the access

* starved inverter
* the units discharge RSEL_EN from VDD as the selected cell discharges its bitline, so the delay follows
* Icell. The gates of the sense and isolation drivers are most of its load.
XMPR RSEL_EN WLEN VDD VDD sg13_lv_pmos w=4u l=0.13u $ restores the node after act has fallen, within 1 ns at ss, 1.08 V
XMCAP VSS RSEL_EN VSS VSS sg13_lv_nmos w=9u l=1u $ starving load, about 40 mV of split at code 0 at tt
XMKEEP RSEL_EN DONE VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ holds the node low once the units have stopped

* end of cycle, on reads and writes
XMND DONE RSEL_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ weak, so DONE fires high in the slow ramp and the cycle ends soon after SAE
XMPD DONE RSEL_EN VDD VDD sg13_lv_pmos w=2u l=0.13u $ control's reset gate, four trim gates, DONE_N and the keeper

* sense enable, reads only
XMPSR SNP READ_N VDD VDD sg13_lv_pmos w=48u l=0.13u ng=8 $ static input nearest the rail
XMPSL SAE RSEL_EN SNP VDD sg13_lv_pmos w=48u l=0.13u ng=8 $ nor2 at a fanout near 2 into eight slices, about 100 fF
XMNSL SAE RSEL_EN VSS VSS sg13_lv_nmos w=4u l=0.13u $ resets SAE at the end of the cycle
XMNSR SAE READ_N VSS VSS sg13_lv_nmos w=2u l=0.13u $ holds SAE low on writes
.ends
