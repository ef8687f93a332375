.subckt critical_path CLK CE WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 TRIM0 TRIM1 TRIM2 TRIM3 VDD VDDM VSS

Xcontrol CLK CE WE A0 A1 A2 A3 A4 RA0 RA1 RA2 RA3 WLEN READ ACT DWL DONE RSEL_EN PRE_N RESTORE_N RSEL0_N RSEL1_N WSEL0 WSEL1 WEN WCLK VDD VSS control
Xdecoder RA0 RA1 RA2 RA3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DWL VDD VSS row_decoder
Xdelay WLEN ACT PRE_N READ TRIM0 TRIM1 TRIM2 TRIM3 DONE SAE RSEL_EN VDD VSS delay_line
Xslice0 BL0 BLB0 BL1 BLB1 PRE_N RESTORE_N RSEL0_N RSEL1_N WSEL0 WSEL1 WDATA0 WDATA_N0 WEN SAE OUT0 OUT_N0 VDD VDDM VSS column_slice
Xio0 D0 WDATA0 WDATA_N0 OUT0 OUT_N0 Q0 WCLK VDD VSS data_io

* row 15, real cells on every column
Xrow_0 BL0 BLB0 WL15 VDDM VSS bitcell
Xrow_1 BL1 BLB1 WL15 VDDM VSS bitcell
Xrow_2 BL2 BLB2 WL15 VDDM VSS bitcell
Xrow_3 BL3 BLB3 WL15 VDDM VSS bitcell
Xrow_4 BL4 BLB4 WL15 VDDM VSS bitcell
Xrow_5 BL5 BLB5 WL15 VDDM VSS bitcell
Xrow_6 BL6 BLB6 WL15 VDDM VSS bitcell
Xrow_7 BL7 BLB7 WL15 VDDM VSS bitcell
Xrow_8 BL8 BLB8 WL15 VDDM VSS bitcell
Xrow_9 BL9 BLB9 WL15 VDDM VSS bitcell
Xrow_10 BL10 BLB10 WL15 VDDM VSS bitcell
Xrow_11 BL11 BLB11 WL15 VDDM VSS bitcell
Xrow_12 BL12 BLB12 WL15 VDDM VSS bitcell
Xrow_13 BL13 BLB13 WL15 VDDM VSS bitcell
Xrow_14 BL14 BLB14 WL15 VDDM VSS bitcell
Xrow_15 BL15 BLB15 WL15 VDDM VSS bitcell

* column 0, the unselected cells of the read column
Xcolumn_0 BL0 BLB0 WL0 VDDM VSS bitcell
Xcolumn_1 BL0 BLB0 WL1 VDDM VSS bitcell
Xcolumn_2 BL0 BLB0 WL2 VDDM VSS bitcell
Xcolumn_3 BL0 BLB0 WL3 VDDM VSS bitcell
Xcolumn_4 BL0 BLB0 WL4 VDDM VSS bitcell
Xcolumn_5 BL0 BLB0 WL5 VDDM VSS bitcell
Xcolumn_6 BL0 BLB0 WL6 VDDM VSS bitcell
Xcolumn_7 BL0 BLB0 WL7 VDDM VSS bitcell
Xcolumn_8 BL0 BLB0 WL8 VDDM VSS bitcell
Xcolumn_9 BL0 BLB0 WL9 VDDM VSS bitcell
Xcolumn_10 BL0 BLB0 WL10 VDDM VSS bitcell
Xcolumn_11 BL0 BLB0 WL11 VDDM VSS bitcell
Xcolumn_12 BL0 BLB0 WL12 VDDM VSS bitcell
Xcolumn_13 BL0 BLB0 WL13 VDDM VSS bitcell
Xcolumn_14 BL0 BLB0 WL14 VDDM VSS bitcell

* drain loads of the 15 unselected cells on every other column
XMdrain_bl1 BL1 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.25u $ 15 access drains
XMdrain_blb1 BLB1 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.25u $ 15 access drains
XMdrain_bl2 BL2 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.25u $ 15 access drains
XMdrain_blb2 BLB2 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.25u $ 15 access drains
XMdrain_bl3 BL3 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.25u $ 15 access drains
XMdrain_blb3 BLB3 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.25u $ 15 access drains
XMdrain_bl4 BL4 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.25u $ 15 access drains
XMdrain_blb4 BLB4 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.25u $ 15 access drains
XMdrain_bl5 BL5 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.25u $ 15 access drains
XMdrain_blb5 BLB5 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.25u $ 15 access drains
XMdrain_bl6 BL6 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.25u $ 15 access drains
XMdrain_blb6 BLB6 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.25u $ 15 access drains
XMdrain_bl7 BL7 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.25u $ 15 access drains
XMdrain_blb7 BLB7 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.25u $ 15 access drains
XMdrain_bl8 BL8 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.25u $ 15 access drains
XMdrain_blb8 BLB8 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.25u $ 15 access drains
XMdrain_bl9 BL9 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.25u $ 15 access drains
XMdrain_blb9 BLB9 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.25u $ 15 access drains
XMdrain_bl10 BL10 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.25u $ 15 access drains
XMdrain_blb10 BLB10 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.25u $ 15 access drains
XMdrain_bl11 BL11 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.25u $ 15 access drains
XMdrain_blb11 BLB11 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.25u $ 15 access drains
XMdrain_bl12 BL12 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.25u $ 15 access drains
XMdrain_blb12 BLB12 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.25u $ 15 access drains
XMdrain_bl13 BL13 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.25u $ 15 access drains
XMdrain_blb13 BLB13 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.25u $ 15 access drains
XMdrain_bl14 BL14 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.25u $ 15 access drains
XMdrain_blb14 BLB14 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.25u $ 15 access drains
XMdrain_bl15 BL15 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.25u $ 15 access drains
XMdrain_blb15 BLB15 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.25u $ 15 access drains

* precharge and equalise of the other bitlines, as in the slice
* these and the gates below take pre_layout=0 and one finger, as in the extracted slice
* pre_layout=1 adds overlap that the slice's wire below already holds, and the kit divides the gate fringe by ng,
* so either default moved the gate charge of a control line by up to 30 % against the seven slices
XMpre_bl2 BL2 PRE_N VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's read precharge
XMpre_blb2 BLB2 PRE_N VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's read precharge
XMeq2 BL2 PRE_N BLB2 VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's equaliser
XMpre_bl3 BL3 PRE_N VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's read precharge
XMpre_blb3 BLB3 PRE_N VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's read precharge
XMeq3 BL3 PRE_N BLB3 VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's equaliser
XMpre_bl4 BL4 PRE_N VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's read precharge
XMpre_blb4 BLB4 PRE_N VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's read precharge
XMeq4 BL4 PRE_N BLB4 VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's equaliser
XMpre_bl5 BL5 PRE_N VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's read precharge
XMpre_blb5 BLB5 PRE_N VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's read precharge
XMeq5 BL5 PRE_N BLB5 VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's equaliser
XMpre_bl6 BL6 PRE_N VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's read precharge
XMpre_blb6 BLB6 PRE_N VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's read precharge
XMeq6 BL6 PRE_N BLB6 VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's equaliser
XMpre_bl7 BL7 PRE_N VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's read precharge
XMpre_blb7 BLB7 PRE_N VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's read precharge
XMeq7 BL7 PRE_N BLB7 VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's equaliser
XMpre_bl8 BL8 PRE_N VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's read precharge
XMpre_blb8 BLB8 PRE_N VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's read precharge
XMeq8 BL8 PRE_N BLB8 VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's equaliser
XMpre_bl9 BL9 PRE_N VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's read precharge
XMpre_blb9 BLB9 PRE_N VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's read precharge
XMeq9 BL9 PRE_N BLB9 VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's equaliser
XMpre_bl10 BL10 PRE_N VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's read precharge
XMpre_blb10 BLB10 PRE_N VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's read precharge
XMeq10 BL10 PRE_N BLB10 VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's equaliser
XMpre_bl11 BL11 PRE_N VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's read precharge
XMpre_blb11 BLB11 PRE_N VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's read precharge
XMeq11 BL11 PRE_N BLB11 VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's equaliser
XMpre_bl12 BL12 PRE_N VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's read precharge
XMpre_blb12 BLB12 PRE_N VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's read precharge
XMeq12 BL12 PRE_N BLB12 VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's equaliser
XMpre_bl13 BL13 PRE_N VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's read precharge
XMpre_blb13 BLB13 PRE_N VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's read precharge
XMeq13 BL13 PRE_N BLB13 VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's equaliser
XMpre_bl14 BL14 PRE_N VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's read precharge
XMpre_blb14 BLB14 PRE_N VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's read precharge
XMeq14 BL14 PRE_N BLB14 VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's equaliser
XMpre_bl15 BL15 PRE_N VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's read precharge
XMpre_blb15 BLB15 PRE_N VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's read precharge
XMeq15 BL15 PRE_N BLB15 VDDM sg13_lv_pmos w=0.3u l=0.13u pre_layout=0 $ the slice's equaliser

XMres_bl2 BL2 RESTORE_N VDDM VDDM sg13_lv_pmos w=0.9u l=0.13u pre_layout=0 $ the slice's bitline restore
XMres_blb2 BLB2 RESTORE_N VDDM VDDM sg13_lv_pmos w=0.9u l=0.13u pre_layout=0 $ the slice's bitline restore
XMres_bl3 BL3 RESTORE_N VDDM VDDM sg13_lv_pmos w=0.9u l=0.13u pre_layout=0 $ the slice's bitline restore
XMres_blb3 BLB3 RESTORE_N VDDM VDDM sg13_lv_pmos w=0.9u l=0.13u pre_layout=0 $ the slice's bitline restore
XMres_bl4 BL4 RESTORE_N VDDM VDDM sg13_lv_pmos w=0.9u l=0.13u pre_layout=0 $ the slice's bitline restore
XMres_blb4 BLB4 RESTORE_N VDDM VDDM sg13_lv_pmos w=0.9u l=0.13u pre_layout=0 $ the slice's bitline restore
XMres_bl5 BL5 RESTORE_N VDDM VDDM sg13_lv_pmos w=0.9u l=0.13u pre_layout=0 $ the slice's bitline restore
XMres_blb5 BLB5 RESTORE_N VDDM VDDM sg13_lv_pmos w=0.9u l=0.13u pre_layout=0 $ the slice's bitline restore
XMres_bl6 BL6 RESTORE_N VDDM VDDM sg13_lv_pmos w=0.9u l=0.13u pre_layout=0 $ the slice's bitline restore
XMres_blb6 BLB6 RESTORE_N VDDM VDDM sg13_lv_pmos w=0.9u l=0.13u pre_layout=0 $ the slice's bitline restore
XMres_bl7 BL7 RESTORE_N VDDM VDDM sg13_lv_pmos w=0.9u l=0.13u pre_layout=0 $ the slice's bitline restore
XMres_blb7 BLB7 RESTORE_N VDDM VDDM sg13_lv_pmos w=0.9u l=0.13u pre_layout=0 $ the slice's bitline restore
XMres_bl8 BL8 RESTORE_N VDDM VDDM sg13_lv_pmos w=0.9u l=0.13u pre_layout=0 $ the slice's bitline restore
XMres_blb8 BLB8 RESTORE_N VDDM VDDM sg13_lv_pmos w=0.9u l=0.13u pre_layout=0 $ the slice's bitline restore
XMres_bl9 BL9 RESTORE_N VDDM VDDM sg13_lv_pmos w=0.9u l=0.13u pre_layout=0 $ the slice's bitline restore
XMres_blb9 BLB9 RESTORE_N VDDM VDDM sg13_lv_pmos w=0.9u l=0.13u pre_layout=0 $ the slice's bitline restore
XMres_bl10 BL10 RESTORE_N VDDM VDDM sg13_lv_pmos w=0.9u l=0.13u pre_layout=0 $ the slice's bitline restore
XMres_blb10 BLB10 RESTORE_N VDDM VDDM sg13_lv_pmos w=0.9u l=0.13u pre_layout=0 $ the slice's bitline restore
XMres_bl11 BL11 RESTORE_N VDDM VDDM sg13_lv_pmos w=0.9u l=0.13u pre_layout=0 $ the slice's bitline restore
XMres_blb11 BLB11 RESTORE_N VDDM VDDM sg13_lv_pmos w=0.9u l=0.13u pre_layout=0 $ the slice's bitline restore
XMres_bl12 BL12 RESTORE_N VDDM VDDM sg13_lv_pmos w=0.9u l=0.13u pre_layout=0 $ the slice's bitline restore
XMres_blb12 BLB12 RESTORE_N VDDM VDDM sg13_lv_pmos w=0.9u l=0.13u pre_layout=0 $ the slice's bitline restore
XMres_bl13 BL13 RESTORE_N VDDM VDDM sg13_lv_pmos w=0.9u l=0.13u pre_layout=0 $ the slice's bitline restore
XMres_blb13 BLB13 RESTORE_N VDDM VDDM sg13_lv_pmos w=0.9u l=0.13u pre_layout=0 $ the slice's bitline restore
XMres_bl14 BL14 RESTORE_N VDDM VDDM sg13_lv_pmos w=0.9u l=0.13u pre_layout=0 $ the slice's bitline restore
XMres_blb14 BLB14 RESTORE_N VDDM VDDM sg13_lv_pmos w=0.9u l=0.13u pre_layout=0 $ the slice's bitline restore
XMres_bl15 BL15 RESTORE_N VDDM VDDM sg13_lv_pmos w=0.9u l=0.13u pre_layout=0 $ the slice's bitline restore
XMres_blb15 BLB15 RESTORE_N VDDM VDDM sg13_lv_pmos w=0.9u l=0.13u pre_layout=0 $ the slice's bitline restore

* the seven sense amplifiers, merged into one of seven times the width
* gate-only tails and resets gave SAE a fifth less charge than the slices, and SAE came 3.5 ps early at ff
* the inputs are held a full swing apart, so that the amplifier resolves as on a read of 0 and never sits metastable
* the tails stay seven devices, because one tail of seven times the width turned on at a lower SAE and made SAE 2.6 ps late at tt
XMsa_tail1 sa_tail SAE VSS VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0 $ a slice's tail
XMsa_tail2 sa_tail SAE VSS VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0 $ a slice's tail
XMsa_tail3 sa_tail SAE VSS VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0 $ a slice's tail
XMsa_tail4 sa_tail SAE VSS VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0 $ a slice's tail
XMsa_tail5 sa_tail SAE VSS VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0 $ a slice's tail
XMsa_tail6 sa_tail SAE VSS VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0 $ a slice's tail
XMsa_tail7 sa_tail SAE VSS VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0 $ a slice's tail
XMsa_in_bl sa_drain_bl VSS sa_tail VSS sg13_lv_nmos w=21u l=0.25u pre_layout=0 $ seven pairs of 1.5 um input fingers
XMsa_in_blb sa_drain_blb VDDM sa_tail VSS sg13_lv_nmos w=21u l=0.25u pre_layout=0 $ seven pairs of 1.5 um input fingers
XMsa_lat_n_bl sa_lat_bl sa_lat_blb sa_drain_bl VSS sg13_lv_nmos w=10.5u l=0.25u pre_layout=0 $ seven 1.5 um latch devices
XMsa_lat_n_blb sa_lat_blb sa_lat_bl sa_drain_blb VSS sg13_lv_nmos w=10.5u l=0.25u pre_layout=0 $ seven 1.5 um latch devices
XMsa_lat_p_bl sa_lat_bl sa_lat_blb VDD VDD sg13_lv_pmos w=7u l=0.13u pre_layout=0 $ seven 1 um latch devices
XMsa_lat_p_blb sa_lat_blb sa_lat_bl VDD VDD sg13_lv_pmos w=7u l=0.13u pre_layout=0 $ seven 1 um latch devices
XMsa_rst_lat_bl sa_lat_bl SAE VDD VDD sg13_lv_pmos w=1.4u l=0.13u pre_layout=0 $ seven 0.2 um resets
XMsa_rst_lat_blb sa_lat_blb SAE VDD VDD sg13_lv_pmos w=1.4u l=0.13u pre_layout=0 $ seven 0.2 um resets
XMsa_rst_drn_bl sa_drain_bl SAE VDD VDD sg13_lv_pmos w=1.4u l=0.13u pre_layout=0 $ seven 0.2 um resets
XMsa_rst_drn_blb sa_drain_blb SAE VDD VDD sg13_lv_pmos w=1.4u l=0.13u pre_layout=0 $ seven 0.2 um resets

* other gates of the seven slices
* row 15 is never written on columns 2 to 15, because their write drivers are left out with the rest of the slice
XMpre_sa VDDM PRE_N VDDM VDDM sg13_lv_pmos w=10.5u l=0.13u pre_layout=0 $ three 0.5 um amplifier input precharge devices a slice
XMrsel0 VDDM RSEL0_N VDDM VDDM sg13_lv_pmos w=14u l=0.13u pre_layout=0 $ two 1 um read-mux devices a slice
XMrsel1 VDDM RSEL1_N VDDM VDDM sg13_lv_pmos w=14u l=0.13u pre_layout=0 $ two 1 um read-mux devices a slice
XMwsel0_bl VSS WSEL0 VSS VSS sg13_lv_nmos w=10.5u l=0.13u pre_layout=0 $ seven 1.5 um write-mux devices on the BL side, whose data line a 0 pulls low
XMwsel0_blb VDDM WSEL0 VDDM VSS sg13_lv_nmos w=10.5u l=0.13u pre_layout=0 $ seven on the BLB side, whose data line stays high
XMwsel1_bl VSS WSEL1 VSS VSS sg13_lv_nmos w=10.5u l=0.13u pre_layout=0 $ as WSEL0
XMwsel1_blb VDDM WSEL1 VDDM VSS sg13_lv_nmos w=10.5u l=0.13u pre_layout=0 $ as WSEL0
XMwen_n VSS WEN VSS VSS sg13_lv_nmos w=42u l=0.13u pre_layout=0 $ two 3 um driver pull-downs a slice
XMwen_p VDD WEN VDD VDD sg13_lv_pmos w=7u l=0.13u pre_layout=0 $ two 0.5 um driver pull-ups a slice

* gate loads of the 30 access devices left out of rows 0 to 14
XMwl_load0 VSS WL0 VSS VSS sg13_lv_nmos w=4.5u l=0.25u $ 30 access gates
XMwl_load1 VSS WL1 VSS VSS sg13_lv_nmos w=4.5u l=0.25u $ 30 access gates
XMwl_load2 VSS WL2 VSS VSS sg13_lv_nmos w=4.5u l=0.25u $ 30 access gates
XMwl_load3 VSS WL3 VSS VSS sg13_lv_nmos w=4.5u l=0.25u $ 30 access gates
XMwl_load4 VSS WL4 VSS VSS sg13_lv_nmos w=4.5u l=0.25u $ 30 access gates
XMwl_load5 VSS WL5 VSS VSS sg13_lv_nmos w=4.5u l=0.25u $ 30 access gates
XMwl_load6 VSS WL6 VSS VSS sg13_lv_nmos w=4.5u l=0.25u $ 30 access gates
XMwl_load7 VSS WL7 VSS VSS sg13_lv_nmos w=4.5u l=0.25u $ 30 access gates
XMwl_load8 VSS WL8 VSS VSS sg13_lv_nmos w=4.5u l=0.25u $ 30 access gates
XMwl_load9 VSS WL9 VSS VSS sg13_lv_nmos w=4.5u l=0.25u $ 30 access gates
XMwl_load10 VSS WL10 VSS VSS sg13_lv_nmos w=4.5u l=0.25u $ 30 access gates
XMwl_load11 VSS WL11 VSS VSS sg13_lv_nmos w=4.5u l=0.25u $ 30 access gates
XMwl_load12 VSS WL12 VSS VSS sg13_lv_nmos w=4.5u l=0.25u $ 30 access gates
XMwl_load13 VSS WL13 VSS VSS sg13_lv_nmos w=4.5u l=0.25u $ 30 access gates
XMwl_load14 VSS WL14 VSS VSS sg13_lv_nmos w=4.5u l=0.25u $ 30 access gates

* wire, as in the array
XCbl0 BL0 VSS cparasitic c=5.12f
XCblb0 BLB0 VSS cparasitic c=5.12f
XCbl1 BL1 VSS cparasitic c=5.12f
XCblb1 BLB1 VSS cparasitic c=5.12f
XCbl2 BL2 VSS cparasitic c=5.12f
XCblb2 BLB2 VSS cparasitic c=5.12f
XCbl3 BL3 VSS cparasitic c=5.12f
XCblb3 BLB3 VSS cparasitic c=5.12f
XCbl4 BL4 VSS cparasitic c=5.12f
XCblb4 BLB4 VSS cparasitic c=5.12f
XCbl5 BL5 VSS cparasitic c=5.12f
XCblb5 BLB5 VSS cparasitic c=5.12f
XCbl6 BL6 VSS cparasitic c=5.12f
XCblb6 BLB6 VSS cparasitic c=5.12f
XCbl7 BL7 VSS cparasitic c=5.12f
XCblb7 BLB7 VSS cparasitic c=5.12f
XCbl8 BL8 VSS cparasitic c=5.12f
XCblb8 BLB8 VSS cparasitic c=5.12f
XCbl9 BL9 VSS cparasitic c=5.12f
XCblb9 BLB9 VSS cparasitic c=5.12f
XCbl10 BL10 VSS cparasitic c=5.12f
XCblb10 BLB10 VSS cparasitic c=5.12f
XCbl11 BL11 VSS cparasitic c=5.12f
XCblb11 BLB11 VSS cparasitic c=5.12f
XCbl12 BL12 VSS cparasitic c=5.12f
XCblb12 BLB12 VSS cparasitic c=5.12f
XCbl13 BL13 VSS cparasitic c=5.12f
XCblb13 BLB13 VSS cparasitic c=5.12f
XCbl14 BL14 VSS cparasitic c=5.12f
XCblb14 BLB14 VSS cparasitic c=5.12f
XCbl15 BL15 VSS cparasitic c=5.12f
XCblb15 BLB15 VSS cparasitic c=5.12f
XCwl0 WL0 VSS cparasitic c=7.68f
XCwl1 WL1 VSS cparasitic c=7.68f
XCwl2 WL2 VSS cparasitic c=7.68f
XCwl3 WL3 VSS cparasitic c=7.68f
XCwl4 WL4 VSS cparasitic c=7.68f
XCwl5 WL5 VSS cparasitic c=7.68f
XCwl6 WL6 VSS cparasitic c=7.68f
XCwl7 WL7 VSS cparasitic c=7.68f
XCwl8 WL8 VSS cparasitic c=7.68f
XCwl9 WL9 VSS cparasitic c=7.68f
XCwl10 WL10 VSS cparasitic c=7.68f
XCwl11 WL11 VSS cparasitic c=7.68f
XCwl12 WL12 VSS cparasitic c=7.68f
XCwl13 WL13 VSS cparasitic c=7.68f
XCwl14 WL14 VSS cparasitic c=7.68f
XCwl15 WL15 VSS cparasitic c=7.68f

* clock inputs of the seven data registers left out
XMclk_n1 clk_b1 WCLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ the register's clock inverter
XMclk_p1 clk_b1 WCLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ the register's clock inverter
XMclk_bn1 clk_c1 clk_b1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ its second inverter, the first one's load
XMclk_bp1 clk_c1 clk_b1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ its second inverter, the first one's load
XMclk_n2 clk_b2 WCLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ the register's clock inverter
XMclk_p2 clk_b2 WCLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ the register's clock inverter
XMclk_bn2 clk_c2 clk_b2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ its second inverter, the first one's load
XMclk_bp2 clk_c2 clk_b2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ its second inverter, the first one's load
XMclk_n3 clk_b3 WCLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ the register's clock inverter
XMclk_p3 clk_b3 WCLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ the register's clock inverter
XMclk_bn3 clk_c3 clk_b3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ its second inverter, the first one's load
XMclk_bp3 clk_c3 clk_b3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ its second inverter, the first one's load
XMclk_n4 clk_b4 WCLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ the register's clock inverter
XMclk_p4 clk_b4 WCLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ the register's clock inverter
XMclk_bn4 clk_c4 clk_b4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ its second inverter, the first one's load
XMclk_bp4 clk_c4 clk_b4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ its second inverter, the first one's load
XMclk_n5 clk_b5 WCLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ the register's clock inverter
XMclk_p5 clk_b5 WCLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ the register's clock inverter
XMclk_bn5 clk_c5 clk_b5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ its second inverter, the first one's load
XMclk_bp5 clk_c5 clk_b5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ its second inverter, the first one's load
XMclk_n6 clk_b6 WCLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ the register's clock inverter
XMclk_p6 clk_b6 WCLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ the register's clock inverter
XMclk_bn6 clk_c6 clk_b6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ its second inverter, the first one's load
XMclk_bp6 clk_c6 clk_b6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ its second inverter, the first one's load
XMclk_n7 clk_b7 WCLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ the register's clock inverter
XMclk_p7 clk_b7 WCLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ the register's clock inverter
XMclk_bn7 clk_c7 clk_b7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ its second inverter, the first one's load
XMclk_bp7 clk_c7 clk_b7 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ its second inverter, the first one's load

* control lines along the eight slices, as in the macro
XCpre_n PRE_N VSS cparasitic c=7.7f
XCrestore_n RESTORE_N VSS cparasitic c=7.7f
XCrsel0_n RSEL0_N VSS cparasitic c=7.7f
XCrsel1_n RSEL1_N VSS cparasitic c=7.7f
XCwsel0 WSEL0 VSS cparasitic c=7.7f
XCwsel1 WSEL1 VSS cparasitic c=7.7f
XCwen WEN VSS cparasitic c=7.7f
XCsae SAE VSS cparasitic c=7.7f

* wire inside the seven slices, from the extracted slice
* bitlines
XCbl2_slice BL2 VSS cparasitic c=3.04f
XCblb2_slice BLB2 VSS cparasitic c=3.04f
XCbl3_slice BL3 VSS cparasitic c=2.70f
XCblb3_slice BLB3 VSS cparasitic c=2.71f
XCbl4_slice BL4 VSS cparasitic c=3.04f
XCblb4_slice BLB4 VSS cparasitic c=3.04f
XCbl5_slice BL5 VSS cparasitic c=2.70f
XCblb5_slice BLB5 VSS cparasitic c=2.71f
XCbl6_slice BL6 VSS cparasitic c=3.04f
XCblb6_slice BLB6 VSS cparasitic c=3.04f
XCbl7_slice BL7 VSS cparasitic c=2.70f
XCblb7_slice BLB7 VSS cparasitic c=2.71f
XCbl8_slice BL8 VSS cparasitic c=3.04f
XCblb8_slice BLB8 VSS cparasitic c=3.04f
XCbl9_slice BL9 VSS cparasitic c=2.70f
XCblb9_slice BLB9 VSS cparasitic c=2.71f
XCbl10_slice BL10 VSS cparasitic c=3.04f
XCblb10_slice BLB10 VSS cparasitic c=3.04f
XCbl11_slice BL11 VSS cparasitic c=2.70f
XCblb11_slice BLB11 VSS cparasitic c=2.71f
XCbl12_slice BL12 VSS cparasitic c=3.04f
XCblb12_slice BLB12 VSS cparasitic c=3.04f
XCbl13_slice BL13 VSS cparasitic c=2.70f
XCblb13_slice BLB13 VSS cparasitic c=2.71f
XCbl14_slice BL14 VSS cparasitic c=3.04f
XCblb14_slice BLB14 VSS cparasitic c=3.04f
XCbl15_slice BL15 VSS cparasitic c=2.70f
XCblb15_slice BLB15 VSS cparasitic c=2.71f

* control lines
* the select pairs run side by side through the slice, so their coupling is kept between the lines
XCsae_slices SAE VSS cparasitic c=14.3f
XCsae_tail SAE sa_tail cparasitic c=1.39f
XCsae_drain_bl SAE sa_drain_bl cparasitic c=0.85f
XCsae_drain_blb SAE sa_drain_blb cparasitic c=0.82f
XCsae_lat_bl SAE sa_lat_bl cparasitic c=1.38f
XCsae_lat_blb SAE sa_lat_blb cparasitic c=1.54f
XCpre_n_slices PRE_N VSS cparasitic c=26.8f
XCrestore_n_slices RESTORE_N VSS cparasitic c=17.3f
XCrsel0_n_slices RSEL0_N VSS cparasitic c=9.2f
XCrsel1_n_slices RSEL1_N VSS cparasitic c=10.2f
XCrsel_slices RSEL0_N RSEL1_N cparasitic c=6.3f
XCwsel0_slices WSEL0 VSS cparasitic c=7.4f
XCwsel1_slices WSEL1 VSS cparasitic c=10.2f
XCwsel_slices WSEL0 WSEL1 cparasitic c=14.1f
XCwen_slices WEN VSS cparasitic c=12.2f

* outputs without a data path are held low
XMtie_q1 Q1 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ keeps the pin at a level for the bench load
XMtie_q2 Q2 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ keeps the pin at a level for the bench load
XMtie_q3 Q3 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ keeps the pin at a level for the bench load
XMtie_q4 Q4 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ keeps the pin at a level for the bench load
XMtie_q5 Q5 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ keeps the pin at a level for the bench load
XMtie_q6 Q6 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ keeps the pin at a level for the bench load
XMtie_q7 Q7 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ keeps the pin at a level for the bench load
.ends critical_path
