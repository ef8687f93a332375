.subckt column_slice BL0 BLB0 BL1 BLB1 PRE_N RESTORE_N RSEL0_N RSEL1_N WSEL0 WSEL1 WDATA WDATA_N WEN SAE OUT OUT_N VDD VDDM VSS

* bitline precharge and equalise, every cycle
* sized for reads only, because a written bitline has a restore of its own
XMpre_bl0 BL0 PRE_N VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u $ restores a read swing within the shortest precharge at ss
XMpre_blb0 BLB0 PRE_N VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u $ as BL0
XMeq0 BL0 PRE_N BLB0 VDDM sg13_lv_pmos w=0.3u l=0.13u $ shares the high bitline's charge
XMpre_bl1 BL1 PRE_N VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u $ as BL0
XMpre_blb1 BLB1 PRE_N VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u $ as BL0
XMeq1 BL1 PRE_N BLB1 VDDM sg13_lv_pmos w=0.3u l=0.13u $ as column 0

* bitline restore after a write
XMres_bl0 BL0 RESTORE_N VDDM VDDM sg13_lv_pmos w=0.9u l=0.13u $ with the 0.3u read precharge as strong as the former 1.2u precharge; 0.6u alone lost half-selected cells at fs
XMres_blb0 BLB0 RESTORE_N VDDM VDDM sg13_lv_pmos w=0.9u l=0.13u $ as BL0
XMres_bl1 BL1 RESTORE_N VDDM VDDM sg13_lv_pmos w=0.9u l=0.13u $ as BL0
XMres_blb1 BLB1 RESTORE_N VDDM VDDM sg13_lv_pmos w=0.9u l=0.13u $ as BL0

* read mux and bitline isolation
XMrd_bl0 SA_BL RSEL0_N BL0 VDDM sg13_lv_pmos w=1u l=0.13u $ amplifier input follows the bitline, selected bitline sees 16 fF of slice (own AC run)
XMrd_blb0 SA_BLB RSEL0_N BLB0 VDDM sg13_lv_pmos w=1u l=0.13u $ as BL side
XMrd_bl1 SA_BL RSEL1_N BL1 VDDM sg13_lv_pmos w=1u l=0.13u $ as column 0
XMrd_blb1 SA_BLB RSEL1_N BLB1 VDDM sg13_lv_pmos w=1u l=0.13u $ as column 0

* amplifier input precharge and equalise
XMpre_sa_bl SA_BL PRE_N VDDM VDDM sg13_lv_pmos w=0.2u l=0.13u $ the mux may be off during precharge, so the isolated input is restored on its own
XMpre_sa_blb SA_BLB PRE_N VDDM VDDM sg13_lv_pmos w=0.2u l=0.13u $ as BL side
XMeq_sa SA_BL PRE_N SA_BLB VDDM sg13_lv_pmos w=0.2u l=0.13u $ removes the last read's split

* write driver
XMdrv_dl_pa DL WEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ holds the idle data line at VDD
XMdrv_dl_pb DL WDATA_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ holds the idle data line at VDD
XMdrv_dl_na DL WEN DRV_DL VSS sg13_lv_nmos w=3u l=0.13u $ with the write mux flips the cell 85 ps into a 240 ps pulse at sf, 1.08 V, 0 C (own run)
XMdrv_dl_nb DRV_DL WDATA_N VSS VSS sg13_lv_nmos w=3u l=0.13u $ as above
XMdrv_dlb_pa DLB WEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as DL
XMdrv_dlb_pb DLB WDATA VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as DL
XMdrv_dlb_na DLB WEN DRV_DLB VSS sg13_lv_nmos w=3u l=0.13u $ as DL
XMdrv_dlb_nb DRV_DLB WDATA VSS VSS sg13_lv_nmos w=3u l=0.13u $ as DL

* write mux
XMwr_bl0 BL0 WSEL0 DL VSS sg13_lv_nmos w=1.5u l=0.13u $ write path, see the driver; only 5.5 fF of slice on an unselected bitline
XMwr_blb0 BLB0 WSEL0 DLB VSS sg13_lv_nmos w=1.5u l=0.13u $ as BL0
XMwr_bl1 BL1 WSEL1 DL VSS sg13_lv_nmos w=1.5u l=0.13u $ as BL0
XMwr_blb1 BLB1 WSEL1 DLB VSS sg13_lv_nmos w=1.5u l=0.13u $ as BL0

* sense amplifier tail
XMtail TAIL SAE VSS VSS sg13_lv_nmos w=1u l=0.13u $ the latch sets the speed; 1u resolved about 40 ps slower than 1.5u at ss

* input pair, common centroid A B B A
XMin_bl_a DRAIN_BL SA_BL TAIL VSS sg13_lv_nmos w=1.5u l=0.25u $ two fingers give 0.75 um2 a side; the pair's channel is most of the reset charge
XMin_blb_a DRAIN_BLB SA_BLB TAIL VSS sg13_lv_nmos w=1.5u l=0.25u $ as BL side
XMin_blb_b DRAIN_BLB SA_BLB TAIL VSS sg13_lv_nmos w=1.5u l=0.25u $ as BL side
XMin_bl_b DRAIN_BL SA_BL TAIL VSS sg13_lv_nmos w=1.5u l=0.25u $ as BL side; l=0.25u resolved faster than 0.5u and 0.13u

* latch
XMlat_n_bl LAT_BL LAT_BLB DRAIN_BL VSS sg13_lv_nmos w=1.5u l=0.25u $ 0.375 um2, about 11 mV of offset sigma with the pair (own sweep of 24 samples)
XMlat_n_blb LAT_BLB LAT_BL DRAIN_BLB VSS sg13_lv_nmos w=1.5u l=0.25u $ as BL side
XMlat_p_bl LAT_BL LAT_BLB VDD VDD sg13_lv_pmos w=1u l=0.13u $ restores the winning node, little weight in the offset
XMlat_p_blb LAT_BLB LAT_BL VDD VDD sg13_lv_pmos w=1u l=0.13u $ as BL side

* reset
XMrst_lat_bl LAT_BL SAE VDD VDD sg13_lv_pmos w=0.2u l=0.13u $ latch nodes high before the next evaluation, within the precharge
XMrst_lat_blb LAT_BLB SAE VDD VDD sg13_lv_pmos w=0.2u l=0.13u $ as BL side
XMrst_drn_bl DRAIN_BL SAE VDD VDD sg13_lv_pmos w=0.2u l=0.13u $ no charge left on the pair drains to skew the next decision
XMrst_drn_blb DRAIN_BLB SAE VDD VDD sg13_lv_pmos w=0.2u l=0.13u $ as BL side

* output buffers
XMout_p OUT LAT_BL VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ the output latch's nor input and its wire, about 7 fF
XMout_n OUT LAT_BL VSS VSS sg13_lv_nmos w=1u l=0.13u $ threshold below the floor of the winning latch node, so the losing output stays low
XMout_n_p OUT_N LAT_BLB VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as OUT
XMout_n_n OUT_N LAT_BLB VSS VSS sg13_lv_nmos w=1u l=0.13u $ as OUT
.ends
