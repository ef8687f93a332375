.subckt control CLK CE WE A0 A1 A2 A3 A4 RA0 RA1 RA2 RA3 WLEN READ ACT DWL DONE RSEL_EN PRE_N RESTORE_N RSEL0_N RSEL1_N WSEL0 WSEL1 WEN WCLK VDD VSS

* input registers
Xfce CE CLK RST ACT act_n VDD VSS flop
Xfwe WE CLK VSS wel wel_n VDD VSS flop
Xfa0 A0 CLK VSS col col_n VDD VSS flop
Xfa1 A1 CLK VSS RA0 ra0_unused VDD VSS flop
Xfa2 A2 CLK VSS RA1 ra1_unused VDD VSS flop
Xfa3 A3 CLK VSS RA2 ra2_unused VDD VSS flop
Xfa4 A4 CLK VSS RA3 ra3_unused VDD VSS flop

* WLEN waits for the predecoders
XMd1n d1 ACT VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ delay stage, two of them cover the predecoder's two gates
XMd1p d1 ACT VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ delay stage
XMd2n d2 d1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ delay stage
XMd2p d2 d1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ delay stage

* WLEN ends two gates after DONE, so the wordline pulse is the delay line's delay plus a fixed extension.
* act falls through the access register's reset before the delay line's node is restored and DONE falls.
XMwgn1 wlen_n done_n wgs VSS sg13_lv_nmos w=2.5u l=0.13u $ nand3, done_n nearest the output for the end of cycle
XMwgn2 wgs ACT wgt VSS sg13_lv_nmos w=2.5u l=0.13u $ nand3 stack
XMwgn3 wgt d2 VSS VSS sg13_lv_nmos w=2.5u l=0.13u $ nand3 stack
XMwgp1 wlen_n ACT VDD VDD sg13_lv_pmos w=1u l=0.13u $ nand3 pull-up
XMwgp2 wlen_n d2 VDD VDD sg13_lv_pmos w=1u l=0.13u $ nand3 pull-up
XMwgp3 wlen_n done_n VDD VDD sg13_lv_pmos w=2u l=0.13u $ nand3 pull-up, the end of cycle
XMwln WLEN wlen_n VSS VSS sg13_lv_nmos w=3u l=0.13u $ 16 row nand3 gates, dummy row, the delay line's units and restore, about 60 fF
XMwlp WLEN wlen_n VDD VDD sg13_lv_pmos w=8u l=0.13u $ 16 row nand3 gates, dummy row, the delay line's units and restore, about 60 fF

* end of cycle two gates after the delay line's last node
XMsin done_n DONE VSS VSS sg13_lv_nmos w=2u l=0.13u $ strong, so done_n falls early in the rise of DONE
XMsip done_n DONE VDD VDD sg13_lv_pmos w=2u l=0.13u $ reset gate and the WLEN gate
XMrsn RST done_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ resets the access register
XMrsp RST done_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ resets the access register

* read enable for the sense and isolation gates
XMrdn READ wel VSS VSS sg13_lv_nmos w=1u l=0.13u $ two nand2 inputs in the delay line, about 8 fF
XMrdp READ wel VDD VDD sg13_lv_pmos w=2u l=0.13u $ two nand2 inputs in the delay line, about 8 fF

* precharge held off until the dummy wordline has fallen
XMbn1 busy_n ACT VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ nor2 pull-down
XMbn2 busy_n DWL VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ nor2 pull-down
XMbp1 busy_n ACT bp VDD sg13_lv_pmos w=1.2u l=0.13u $ nor2 series pull-up
XMbp2 bp DWL VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ nor2 series pull-up
XMprn PRE_N busy_n VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ eight slices of read precharge gates and wire, about 70 fF
XMprp PRE_N busy_n VDD VDD sg13_lv_pmos w=3u l=0.13u $ eight slices of read precharge gates and wire, about 70 fF

* bitline restore in the precharge of a write only, so reads never switch its large gates
XMren1 restore_b wel res VSS sg13_lv_nmos w=0.5u l=0.13u $ nand2 of write and precharge
XMren2 res busy_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ nand2 stack
XMrep1 restore_b wel VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ nand2 pull-up
XMrep2 restore_b busy_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ nand2 pull-up
XMrebn restore restore_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ buffer
XMrebp restore restore_b VDD VDD sg13_lv_pmos w=1u l=0.13u $ buffer
XMreon RESTORE_N restore VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ 32 restore gates of 1.2 um and wire, about 90 fF
XMreop RESTORE_N restore VDD VDD sg13_lv_pmos w=3u l=0.13u $ 32 restore gates of 1.2 um and wire, about 90 fF

* read mux of the selected column
XMc0n1 rdc0 wel VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nor2, column 0 read
XMc0n2 rdc0 col VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nor2, column 0 read
XMc0p1 rdc0 wel c0p VDD sg13_lv_pmos w=0.8u l=0.13u $ nor2 series pull-up
XMc0p2 c0p col VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ nor2 series pull-up
XMc1n1 rdc1 wel VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nor2, column 1 read
XMc1n2 rdc1 col_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nor2, column 1 read
XMc1p1 rdc1 wel c1p VDD sg13_lv_pmos w=0.8u l=0.13u $ nor2 series pull-up
XMc1p2 c1p col_n VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ nor2 series pull-up

* mux enable, off the WLEN path
* DONE closes the mux for the rest of the cycle, so the restored starved node cannot reopen it
XMabn1 act_b ACT abs VSS sg13_lv_nmos w=1u l=0.13u $ nand2 of act and done_n, small load on act
XMabn2 abs done_n VSS VSS sg13_lv_nmos w=1u l=0.13u $ nand2 stack
XMabp1 act_b ACT VDD VDD sg13_lv_pmos w=1u l=0.13u $ nand2 pull-up
XMabp2 act_b done_n VDD VDD sg13_lv_pmos w=1u l=0.13u $ nand2 pull-up
XMabn3 act_mux act_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ two mux gates, 8 um
XMabp3 act_mux act_b VDD VDD sg13_lv_pmos w=3u l=0.13u $ two mux gates, 8 um

* opening path, on until WLEN rises
XMopn opening WLEN VSS VSS sg13_lv_nmos w=1u l=0.13u $ two mux pull-downs
XMopp opening WLEN VDD VDD sg13_lv_pmos w=2u l=0.13u $ two mux pull-downs

* mux gates, opened before WLEN and closed by the delay line's RSEL_EN
* the strong pull-down through opening ends when WLEN rises, and the RSEL_EN device then holds the gate
* near VSS while the bitline develops; it turns off as the node falls, so the isolation edge meets
* little contention. opening has no matching pull-up because act falls before WLEN does.
XMr0n1 RSEL0_N act_mux r0s1 VSS sg13_lv_nmos w=3u l=0.13u $ sixteen mux gates and wire, about 40 fF
XMr0n2 r0s1 rdc0 r0s2 VSS sg13_lv_nmos w=3u l=0.13u $ stack
XMr0n3 r0s2 opening VSS VSS sg13_lv_nmos w=3u l=0.13u $ opens the mux within 150 ps at ss
XMr0n4 r0s2 RSEL_EN VSS VSS sg13_lv_nmos w=1u l=0.13u $ holds the mux gate near VSS until isolation, so the inputs follow the bitline
XMr0p1 RSEL0_N act_mux VDD VDD sg13_lv_pmos w=1u l=0.13u $ idle pull-up
XMr0p2 RSEL0_N rdc0 VDD VDD sg13_lv_pmos w=1u l=0.13u $ unselected pull-up
XMr0p3 RSEL0_N RSEL_EN VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 $ isolation edge, leads SAE by about 80 ps at tt
XMr1n1 RSEL1_N act_mux r1s1 VSS sg13_lv_nmos w=3u l=0.13u $ sixteen mux gates and wire, about 40 fF
XMr1n2 r1s1 rdc1 r1s2 VSS sg13_lv_nmos w=3u l=0.13u $ stack
XMr1n3 r1s2 opening VSS VSS sg13_lv_nmos w=3u l=0.13u $ opens the mux within 150 ps at ss
XMr1n4 r1s2 RSEL_EN VSS VSS sg13_lv_nmos w=1u l=0.13u $ holds the mux gate near VSS until isolation, so the inputs follow the bitline
XMr1p1 RSEL1_N act_mux VDD VDD sg13_lv_pmos w=1u l=0.13u $ idle pull-up
XMr1p2 RSEL1_N rdc1 VDD VDD sg13_lv_pmos w=1u l=0.13u $ unselected pull-up
XMr1p3 RSEL1_N RSEL_EN VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 $ isolation edge, leads SAE by about 80 ps at tt

* write driver and write mux, held until the dummy wordline has fallen
XMwen1 wen_n PRE_N wes VSS sg13_lv_nmos w=0.6u l=0.13u $ nand2 of busy and write
XMwen2 wes wel VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ nand2 stack
XMwep1 wen_n PRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nand2 pull-up
XMwep2 wen_n wel VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nand2 pull-up
XMweon WEN wen_n VSS VSS sg13_lv_nmos w=1u l=0.13u $ eight write drivers, about 25 fF
XMweop WEN wen_n VDD VDD sg13_lv_pmos w=2u l=0.13u $ eight write drivers, about 25 fF
XMw0n1 wsel0_n PRE_N w0s1 VSS sg13_lv_nmos w=0.9u l=0.13u $ nand3 of busy, write and column 0
XMw0n2 w0s1 wel w0s2 VSS sg13_lv_nmos w=0.9u l=0.13u $ nand3 stack
XMw0n3 w0s2 col_n VSS VSS sg13_lv_nmos w=0.9u l=0.13u $ nand3 stack
XMw0p1 wsel0_n PRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nand3 pull-up
XMw0p2 wsel0_n wel VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nand3 pull-up
XMw0p3 wsel0_n col_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nand3 pull-up
XMw0on WSEL0 wsel0_n VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ sixteen write mux gates and wire, about 40 fF
XMw0op WSEL0 wsel0_n VDD VDD sg13_lv_pmos w=3u l=0.13u $ sixteen write mux gates and wire, about 40 fF
XMw1n1 wsel1_n PRE_N w1s1 VSS sg13_lv_nmos w=0.9u l=0.13u $ nand3 of busy, write and column 1
XMw1n2 w1s1 wel w1s2 VSS sg13_lv_nmos w=0.9u l=0.13u $ nand3 stack
XMw1n3 w1s2 col VSS VSS sg13_lv_nmos w=0.9u l=0.13u $ nand3 stack
XMw1p1 wsel1_n PRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nand3 pull-up
XMw1p2 wsel1_n wel VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nand3 pull-up
XMw1p3 wsel1_n col VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nand3 pull-up
XMw1on WSEL1 wsel1_n VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ sixteen write mux gates and wire, about 40 fF
XMw1op WSEL1 wsel1_n VDD VDD sg13_lv_pmos w=3u l=0.13u $ sixteen write mux gates and wire, about 40 fF

* write data clock, so that the data registers switch on writes only
XMgin clk_n CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ latch clock
XMgip clk_n CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ latch clock
XMgtn we_latch clk_n WE VSS sg13_lv_nmos w=0.3u l=0.13u $ pass gate, open while CLK is low
XMgtp we_latch CLK WE VDD sg13_lv_pmos w=0.3u l=0.13u $ pass gate, minimum
XMgln we_latch_n we_latch VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ latch inverter
XMglp we_latch_n we_latch VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ latch inverter
XMgfn1 we_latch we_latch_n gfn VSS sg13_lv_nmos w=0.15u l=0.13u $ weak keeper
XMgfn2 gfn CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper clocked on while CLK is high
XMgfp1 we_latch we_latch_n gfp VDD sg13_lv_pmos w=0.15u l=0.13u $ weak keeper
XMgfp2 gfp clk_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper clocked on while CLK is high
XMgan1 wclk_n CLK gas VSS sg13_lv_nmos w=0.6u l=0.13u $ nand2 of CLK and the latched write
XMgan2 gas we_latch VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ nand2 stack
XMgap1 wclk_n CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nand2 pull-up
XMgap2 wclk_n we_latch VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nand2 pull-up
XMgon WCLK wclk_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ eight register clock inverters and wire, about 20 fF
XMgop WCLK wclk_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ eight register clock inverters and wire, about 20 fF
.ends control
