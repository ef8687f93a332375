.subckt data_io D WDATA WDATA_N OUT OUT_N Q WCLK VDD VSS

* write data register
Xfd D WCLK VSS dq dq_n VDD VSS flop
XMwdn WDATA dq_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ write driver gates and wire, about 8 fF
XMwdp WDATA dq_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ write driver gates and wire, about 8 fF
XMwbn WDATA_N dq VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ write driver gates and wire, about 8 fF
XMwbp WDATA_N dq VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ write driver gates and wire, about 8 fF

* output latch, set by OUT and reset by OUT_N
XMln1 qi OUT_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nor2 pull-down
XMln2 qi qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nor2 pull-down
XMlp1 qi OUT_N lp VDD sg13_lv_pmos w=0.8u l=0.13u $ nor2 series pull-up
XMlp2 lp qb VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ nor2 series pull-up
XMmn1 qb OUT VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nor2 pull-down
XMmn2 qb qi VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nor2 pull-down
XMmp1 qb OUT mp VDD sg13_lv_pmos w=0.8u l=0.13u $ nor2 series pull-up
XMmp2 mp qi VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ nor2 series pull-up
XCout OUT VSS cparasitic c=5f $ sense output route to the latch
XCoutn OUT_N VSS cparasitic c=5f $ sense output route to the latch

* Q driver, 10 fF load
XMqn Q qb VSS VSS sg13_lv_nmos w=0.7u l=0.13u $ 10 fF pin load at a fanout near 4, which keeps qb light
XMqp Q qb VDD VDD sg13_lv_pmos w=1.4u l=0.13u $ 10 fF pin load at a fanout near 4, which keeps qb light
.ends data_io
