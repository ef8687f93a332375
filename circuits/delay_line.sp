.subckt delay_line WLEN SAE TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS

* enable
XMN1 WLB WLEN VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives 3 um of reset gates in about 20 ps
XMP1 WLB WLEN VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the nmos for equal edges

* trim inversion
XMNT0 TRIMB0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static, minimum
XMPT0 TRIMB0 TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ static, minimum
XMNT1 TRIMB1 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static, minimum
XMPT1 TRIMB1 TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ static, minimum
XMNT2 TRIMB2 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static, minimum
XMPT2 TRIMB2 TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ static, minimum
XMNT3 TRIMB3 TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static, minimum
XMPT3 TRIMB3 TRIM3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ static, minimum

* fixed units, on whenever WLEN is high
XMAF1 PB WLEN UF1 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size, so the unit follows the read stack
XMDF1 UF1 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size
XMAF2 PB WLEN UF2 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size, so the unit follows the read stack
XMDF2 UF2 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size
XMAF3 PB WLEN UF3 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size, so the unit follows the read stack
XMDF3 UF3 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size
XMAF4 PB WLEN UF4 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size, so the unit follows the read stack
XMDF4 UF4 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size
XMAF5 PB WLEN UF5 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size, so the unit follows the read stack
XMDF5 UF5 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size
XMAF6 PB WLEN UF6 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size, so the unit follows the read stack
XMDF6 UF6 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size
XMAF7 PB WLEN UF7 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size, so the unit follows the read stack
XMDF7 UF7 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size

* TRIM0 units, removed when the bit is set
XMA0_1 PB WLEN U0_1 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD0_1 U0_1 TRIMB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size, gate off when the bit is set

* TRIM1 units, removed when the bit is set
XMA1_1 PB WLEN U1_1 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD1_1 U1_1 TRIMB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size, gate off when the bit is set
XMA1_2 PB WLEN U1_2 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD1_2 U1_2 TRIMB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size, gate off when the bit is set

* TRIM2 units, removed when the bit is set
XMA2_1 PB WLEN U2_1 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD2_1 U2_1 TRIMB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size, gate off when the bit is set
XMA2_2 PB WLEN U2_2 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD2_2 U2_2 TRIMB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size, gate off when the bit is set
XMA2_3 PB WLEN U2_3 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD2_3 U2_3 TRIMB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size, gate off when the bit is set
XMA2_4 PB WLEN U2_4 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD2_4 U2_4 TRIMB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size, gate off when the bit is set

* TRIM3 units, removed when the bit is set
XMA3_1 PB WLEN U3_1 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD3_1 U3_1 TRIMB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size, gate off when the bit is set
XMA3_2 PB WLEN U3_2 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD3_2 U3_2 TRIMB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size, gate off when the bit is set
XMA3_3 PB WLEN U3_3 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD3_3 U3_3 TRIMB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size, gate off when the bit is set
XMA3_4 PB WLEN U3_4 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD3_4 U3_4 TRIMB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size, gate off when the bit is set
XMA3_5 PB WLEN U3_5 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD3_5 U3_5 TRIMB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size, gate off when the bit is set
XMA3_6 PB WLEN U3_6 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD3_6 U3_6 TRIMB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size, gate off when the bit is set
XMA3_7 PB WLEN U3_7 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD3_7 U3_7 TRIMB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size, gate off when the bit is set
XMA3_8 PB WLEN U3_8 VSS sg13_lv_nmos w=0.15u l=0.25u $ bitcell access size
XMD3_8 U3_8 TRIMB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell pull-down size, gate off when the bit is set

* bias
* pb is clamped to VDD while WLEN is low, so the units, the diode and both starvers carry leakage only between accesses.
XMPD PB PB VDD VDD sg13_lv_pmos w=20u l=0.13u ng=10 $ diode, PB stays above 0.45 V at 1 mA (code 0, tt), so the units see a near-constant drain and the current ratio is 2.9 of 3.14
XMPC PB WLEN VDD VDD sg13_lv_pmos w=1u l=0.13u $ idle clamp, pulls PB up within 30 ps of WLEN falling

* stage 1, starved rising edge
XMPS1 S1 PB VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4 $ half the diode, 140 uA at code 15 (tt), source at VDD so the mirror sees no series drop
XMNI1 S1 WLB VSS VSS sg13_lv_nmos w=2u l=0.13u $ holds S1 low while idle, unstarved reset edge
XMC1 VDD S1 VDD VDD sg13_lv_pmos w=1.1u l=1u $ starving load, about 15 fF with the parasitics, inverted over the whole 0 to VDD/2 swing
XMN3 A1 S1 VSS VSS sg13_lv_nmos w=2u l=0.13u $ skewed low so A1 falls early and sharply on the slow S1 ramp
XMP3 A1 S1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak, little crowbar on the slow S1 ramp

* stage 2, starved rising edge drives SAE
* the starver conducts from the moment PB falls, so XMNI2 holds SAE near ground against it until A1 falls (below 0.2 V at ff, 1.32 V, 0 C, code 0).
XMPS2 SAE PB VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4 $ same as stage 1
XMNI2 SAE A1 VSS VSS sg13_lv_nmos w=2u l=0.13u $ hold against up to 600 uA of starver current at ff
XMNR2 SAE WLB VSS VSS sg13_lv_nmos w=1u l=0.13u $ resets SAE straight from WLB, SAE falls 130 ps after WLEN at ss, 1.08 V
XMC2 VDD SAE VDD VDD sg13_lv_pmos w=0.5u l=1u $ starving load, tops up the control input and wire to about 15 fF
.ends
