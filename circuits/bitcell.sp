.subckt bitcell BL BLB WL VDDM VSS
XMpl Q QB VDDM VDDM sg13_lv_pmos w=0.15u l=0.2u $ weak pull-up, below the access device for write margin
XMpr QB Q VDDM VDDM sg13_lv_pmos w=0.15u l=0.2u $ weak pull-up, below the access device for write margin
XMnl Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ cell ratio 3.9 over the access device for read margin
XMnr QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ cell ratio 3.9 over the access device for read margin
XMal BL WL Q VSS sg13_lv_nmos w=0.15u l=0.25u $ long access, 43 uA read stack at tt (read-stack table) for a slope near 1 mV/ps
XMar BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.25u $ long access, 43 uA read stack at tt (read-stack table) for a slope near 1 mV/ps
.ends
