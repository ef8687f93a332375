.subckt flop D CLK R Q QN VDD VSS

* local clock
XMck1n ckb CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ fanout 4 to the two latches, fo4 table
XMck1p ckb CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ p/n 2 for equal edges, fo4 table
XMck2n ck ckb VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ fanout 4 to the two latches, fo4 table
XMck2p ck ckb VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ p/n 2 for equal edges, fo4 table
XMrn rn R VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum, reset is not timing critical
XMrp rn R VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum, reset is not timing critical

* master, open while CLK is low
XMtmn x ckb D VSS sg13_lv_nmos w=0.3u l=0.13u $ pass gate, minimum
XMtmp x ck D VDD sg13_lv_pmos w=0.3u l=0.13u $ pass gate, minimum
XMman1 xb x mn VSS sg13_lv_nmos w=0.4u l=0.13u $ nand2 stack, 2x for the series pair
XMman2 mn rn VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ nand2 stack, 2x for the series pair
XMmap1 xb x VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand2 pull-up
XMmap2 xb rn VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ reset forces the master to hold zero
XMmfn1 x xb mfn VSS sg13_lv_nmos w=0.15u l=0.13u $ weak keeper, written over by the pass gate
XMmfn2 mfn ck VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper clocked on while CLK is high
XMmfp1 x xb mfp VDD sg13_lv_pmos w=0.15u l=0.13u $ weak keeper, written over by the pass gate
XMmfp2 mfp ckb VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper clocked on while CLK is high

* slave, open while CLK is high
XMtsn y ck xb VSS sg13_lv_nmos w=0.3u l=0.13u $ pass gate, minimum
XMtsp y ckb xb VDD sg13_lv_pmos w=0.3u l=0.13u $ pass gate, minimum
XMsan1 qi y VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nor2 pull-down
XMsan2 qi R VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ reset forces Q low
XMsap1 qi y sp VDD sg13_lv_pmos w=0.8u l=0.13u $ nor2 series pull-up, 2x for the stack
XMsap2 sp R VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ nor2 series pull-up, 2x for the stack
XMsfn1 y qi sfn VSS sg13_lv_nmos w=0.15u l=0.13u $ weak keeper
XMsfn2 sfn ckb VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper clocked on while CLK is low
XMsfp1 y qi sfp VDD sg13_lv_pmos w=0.15u l=0.13u $ weak keeper
XMsfp2 sfp ck VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper clocked on while CLK is low

* outputs
XMqbn QN qi VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ drives about 4 gate loads
XMqbp QN qi VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ drives about 4 gate loads
XMqn Q QN VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ drives about 6 gate loads
XMqp Q QN VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ drives about 6 gate loads
.ends flop
