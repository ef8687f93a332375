.subckt row_decoder RA0 RA1 RA2 RA3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DWL VDD VSS

* address complements
XMin0 ra0_n RA0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ drives two nand2 inputs, fo4 table
XMip0 ra0_n RA0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ p/n 2 for equal edges, fo4 table
XMin1 ra1_n RA1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ drives two nand2 inputs, fo4 table
XMip1 ra1_n RA1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ p/n 2 for equal edges, fo4 table
XMin2 ra2_n RA2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ drives two nand2 inputs, fo4 table
XMip2 ra2_n RA2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ p/n 2 for equal edges, fo4 table
XMin3 ra3_n RA3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ drives two nand2 inputs, fo4 table
XMip3 ra3_n RA3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ p/n 2 for equal edges, fo4 table

* predecoder on RA0 and RA1
XMpa0n1 pa0_n ra0_n pa0s VSS sg13_lv_nmos w=0.6u l=0.13u $ nand2 stack, 2x for the series pair
XMpa0n2 pa0s ra1_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ nand2 stack, 2x for the series pair
XMpa0p1 pa0_n ra0_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nand2 pull-up
XMpa0p2 pa0_n ra1_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nand2 pull-up
XMpa0in pa0 pa0_n VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ drives four row nand3 inputs and wire
XMpa0ip pa0 pa0_n VDD VDD sg13_lv_pmos w=1.6u l=0.13u $ drives four row nand3 inputs and wire
XCpa0 pa0 VSS cparasitic c=4f $ predecode line along 16 rows, 26 um
XMpa1n1 pa1_n RA0 pa1s VSS sg13_lv_nmos w=0.6u l=0.13u $ nand2 stack, 2x for the series pair
XMpa1n2 pa1s ra1_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ nand2 stack, 2x for the series pair
XMpa1p1 pa1_n RA0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nand2 pull-up
XMpa1p2 pa1_n ra1_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nand2 pull-up
XMpa1in pa1 pa1_n VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ drives four row nand3 inputs and wire
XMpa1ip pa1 pa1_n VDD VDD sg13_lv_pmos w=1.6u l=0.13u $ drives four row nand3 inputs and wire
XCpa1 pa1 VSS cparasitic c=4f $ predecode line along 16 rows, 26 um
XMpa2n1 pa2_n ra0_n pa2s VSS sg13_lv_nmos w=0.6u l=0.13u $ nand2 stack, 2x for the series pair
XMpa2n2 pa2s RA1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ nand2 stack, 2x for the series pair
XMpa2p1 pa2_n ra0_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nand2 pull-up
XMpa2p2 pa2_n RA1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nand2 pull-up
XMpa2in pa2 pa2_n VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ drives four row nand3 inputs and wire
XMpa2ip pa2 pa2_n VDD VDD sg13_lv_pmos w=1.6u l=0.13u $ drives four row nand3 inputs and wire
XCpa2 pa2 VSS cparasitic c=4f $ predecode line along 16 rows, 26 um
XMpa3n1 pa3_n RA0 pa3s VSS sg13_lv_nmos w=0.6u l=0.13u $ nand2 stack, 2x for the series pair
XMpa3n2 pa3s RA1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ nand2 stack, 2x for the series pair
XMpa3p1 pa3_n RA0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nand2 pull-up
XMpa3p2 pa3_n RA1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nand2 pull-up
XMpa3in pa3 pa3_n VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ drives four row nand3 inputs and wire
XMpa3ip pa3 pa3_n VDD VDD sg13_lv_pmos w=1.6u l=0.13u $ drives four row nand3 inputs and wire
XCpa3 pa3 VSS cparasitic c=4f $ predecode line along 16 rows, 26 um

* predecoder on RA2 and RA3
XMpb0n1 pb0_n ra2_n pb0s VSS sg13_lv_nmos w=0.6u l=0.13u $ nand2 stack, 2x for the series pair
XMpb0n2 pb0s ra3_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ nand2 stack, 2x for the series pair
XMpb0p1 pb0_n ra2_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nand2 pull-up
XMpb0p2 pb0_n ra3_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nand2 pull-up
XMpb0in pb0 pb0_n VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ drives four row nand3 inputs and wire
XMpb0ip pb0 pb0_n VDD VDD sg13_lv_pmos w=1.6u l=0.13u $ drives four row nand3 inputs and wire
XCpb0 pb0 VSS cparasitic c=4f $ predecode line along 16 rows, 26 um
XMpb1n1 pb1_n RA2 pb1s VSS sg13_lv_nmos w=0.6u l=0.13u $ nand2 stack, 2x for the series pair
XMpb1n2 pb1s ra3_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ nand2 stack, 2x for the series pair
XMpb1p1 pb1_n RA2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nand2 pull-up
XMpb1p2 pb1_n ra3_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nand2 pull-up
XMpb1in pb1 pb1_n VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ drives four row nand3 inputs and wire
XMpb1ip pb1 pb1_n VDD VDD sg13_lv_pmos w=1.6u l=0.13u $ drives four row nand3 inputs and wire
XCpb1 pb1 VSS cparasitic c=4f $ predecode line along 16 rows, 26 um
XMpb2n1 pb2_n ra2_n pb2s VSS sg13_lv_nmos w=0.6u l=0.13u $ nand2 stack, 2x for the series pair
XMpb2n2 pb2s RA3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ nand2 stack, 2x for the series pair
XMpb2p1 pb2_n ra2_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nand2 pull-up
XMpb2p2 pb2_n RA3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nand2 pull-up
XMpb2in pb2 pb2_n VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ drives four row nand3 inputs and wire
XMpb2ip pb2 pb2_n VDD VDD sg13_lv_pmos w=1.6u l=0.13u $ drives four row nand3 inputs and wire
XCpb2 pb2 VSS cparasitic c=4f $ predecode line along 16 rows, 26 um
XMpb3n1 pb3_n RA2 pb3s VSS sg13_lv_nmos w=0.6u l=0.13u $ nand2 stack, 2x for the series pair
XMpb3n2 pb3s RA3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ nand2 stack, 2x for the series pair
XMpb3p1 pb3_n RA2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nand2 pull-up
XMpb3p2 pb3_n RA3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nand2 pull-up
XMpb3in pb3 pb3_n VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ drives four row nand3 inputs and wire
XMpb3ip pb3 pb3_n VDD VDD sg13_lv_pmos w=1.6u l=0.13u $ drives four row nand3 inputs and wire
XCpb3 pb3 VSS cparasitic c=4f $ predecode line along 16 rows, 26 um

* row 0
XMr0n1 wl0_n pa0 r0s1 VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack, 3x for the series triple, small since the wordline load is light
XMr0n2 r0s1 pb0 r0s2 VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack
XMr0n3 r0s2 WLEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack, WLEN nearest ground for the late edge
XMr0p1 wl0_n pa0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMr0p2 wl0_n pb0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMr0p3 wl0_n WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMw0n WL0 wl0_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ wordline driver, 32 access gates and 38 um of wire
XMw0p WL0 wl0_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ wordline driver, rise sets the read start

* row 1
XMr1n1 wl1_n pa1 r1s1 VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack, 3x for the series triple, small since the wordline load is light
XMr1n2 r1s1 pb0 r1s2 VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack
XMr1n3 r1s2 WLEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack, WLEN nearest ground for the late edge
XMr1p1 wl1_n pa1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMr1p2 wl1_n pb0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMr1p3 wl1_n WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMw1n WL1 wl1_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ wordline driver, 32 access gates and 38 um of wire
XMw1p WL1 wl1_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ wordline driver, rise sets the read start

* row 2
XMr2n1 wl2_n pa2 r2s1 VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack, 3x for the series triple, small since the wordline load is light
XMr2n2 r2s1 pb0 r2s2 VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack
XMr2n3 r2s2 WLEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack, WLEN nearest ground for the late edge
XMr2p1 wl2_n pa2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMr2p2 wl2_n pb0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMr2p3 wl2_n WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMw2n WL2 wl2_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ wordline driver, 32 access gates and 38 um of wire
XMw2p WL2 wl2_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ wordline driver, rise sets the read start

* row 3
XMr3n1 wl3_n pa3 r3s1 VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack, 3x for the series triple, small since the wordline load is light
XMr3n2 r3s1 pb0 r3s2 VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack
XMr3n3 r3s2 WLEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack, WLEN nearest ground for the late edge
XMr3p1 wl3_n pa3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMr3p2 wl3_n pb0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMr3p3 wl3_n WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMw3n WL3 wl3_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ wordline driver, 32 access gates and 38 um of wire
XMw3p WL3 wl3_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ wordline driver, rise sets the read start

* row 4
XMr4n1 wl4_n pa0 r4s1 VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack, 3x for the series triple, small since the wordline load is light
XMr4n2 r4s1 pb1 r4s2 VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack
XMr4n3 r4s2 WLEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack, WLEN nearest ground for the late edge
XMr4p1 wl4_n pa0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMr4p2 wl4_n pb1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMr4p3 wl4_n WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMw4n WL4 wl4_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ wordline driver, 32 access gates and 38 um of wire
XMw4p WL4 wl4_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ wordline driver, rise sets the read start

* row 5
XMr5n1 wl5_n pa1 r5s1 VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack, 3x for the series triple, small since the wordline load is light
XMr5n2 r5s1 pb1 r5s2 VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack
XMr5n3 r5s2 WLEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack, WLEN nearest ground for the late edge
XMr5p1 wl5_n pa1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMr5p2 wl5_n pb1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMr5p3 wl5_n WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMw5n WL5 wl5_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ wordline driver, 32 access gates and 38 um of wire
XMw5p WL5 wl5_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ wordline driver, rise sets the read start

* row 6
XMr6n1 wl6_n pa2 r6s1 VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack, 3x for the series triple, small since the wordline load is light
XMr6n2 r6s1 pb1 r6s2 VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack
XMr6n3 r6s2 WLEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack, WLEN nearest ground for the late edge
XMr6p1 wl6_n pa2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMr6p2 wl6_n pb1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMr6p3 wl6_n WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMw6n WL6 wl6_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ wordline driver, 32 access gates and 38 um of wire
XMw6p WL6 wl6_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ wordline driver, rise sets the read start

* row 7
XMr7n1 wl7_n pa3 r7s1 VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack, 3x for the series triple, small since the wordline load is light
XMr7n2 r7s1 pb1 r7s2 VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack
XMr7n3 r7s2 WLEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack, WLEN nearest ground for the late edge
XMr7p1 wl7_n pa3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMr7p2 wl7_n pb1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMr7p3 wl7_n WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMw7n WL7 wl7_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ wordline driver, 32 access gates and 38 um of wire
XMw7p WL7 wl7_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ wordline driver, rise sets the read start

* row 8
XMr8n1 wl8_n pa0 r8s1 VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack, 3x for the series triple, small since the wordline load is light
XMr8n2 r8s1 pb2 r8s2 VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack
XMr8n3 r8s2 WLEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack, WLEN nearest ground for the late edge
XMr8p1 wl8_n pa0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMr8p2 wl8_n pb2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMr8p3 wl8_n WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMw8n WL8 wl8_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ wordline driver, 32 access gates and 38 um of wire
XMw8p WL8 wl8_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ wordline driver, rise sets the read start

* row 9
XMr9n1 wl9_n pa1 r9s1 VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack, 3x for the series triple, small since the wordline load is light
XMr9n2 r9s1 pb2 r9s2 VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack
XMr9n3 r9s2 WLEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack, WLEN nearest ground for the late edge
XMr9p1 wl9_n pa1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMr9p2 wl9_n pb2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMr9p3 wl9_n WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMw9n WL9 wl9_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ wordline driver, 32 access gates and 38 um of wire
XMw9p WL9 wl9_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ wordline driver, rise sets the read start

* row 10
XMr10n1 wl10_n pa2 r10s1 VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack, 3x for the series triple, small since the wordline load is light
XMr10n2 r10s1 pb2 r10s2 VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack
XMr10n3 r10s2 WLEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack, WLEN nearest ground for the late edge
XMr10p1 wl10_n pa2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMr10p2 wl10_n pb2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMr10p3 wl10_n WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMw10n WL10 wl10_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ wordline driver, 32 access gates and 38 um of wire
XMw10p WL10 wl10_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ wordline driver, rise sets the read start

* row 11
XMr11n1 wl11_n pa3 r11s1 VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack, 3x for the series triple, small since the wordline load is light
XMr11n2 r11s1 pb2 r11s2 VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack
XMr11n3 r11s2 WLEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack, WLEN nearest ground for the late edge
XMr11p1 wl11_n pa3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMr11p2 wl11_n pb2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMr11p3 wl11_n WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMw11n WL11 wl11_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ wordline driver, 32 access gates and 38 um of wire
XMw11p WL11 wl11_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ wordline driver, rise sets the read start

* row 12
XMr12n1 wl12_n pa0 r12s1 VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack, 3x for the series triple, small since the wordline load is light
XMr12n2 r12s1 pb3 r12s2 VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack
XMr12n3 r12s2 WLEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack, WLEN nearest ground for the late edge
XMr12p1 wl12_n pa0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMr12p2 wl12_n pb3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMr12p3 wl12_n WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMw12n WL12 wl12_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ wordline driver, 32 access gates and 38 um of wire
XMw12p WL12 wl12_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ wordline driver, rise sets the read start

* row 13
XMr13n1 wl13_n pa1 r13s1 VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack, 3x for the series triple, small since the wordline load is light
XMr13n2 r13s1 pb3 r13s2 VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack
XMr13n3 r13s2 WLEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack, WLEN nearest ground for the late edge
XMr13p1 wl13_n pa1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMr13p2 wl13_n pb3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMr13p3 wl13_n WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMw13n WL13 wl13_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ wordline driver, 32 access gates and 38 um of wire
XMw13p WL13 wl13_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ wordline driver, rise sets the read start

* row 14
XMr14n1 wl14_n pa2 r14s1 VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack, 3x for the series triple, small since the wordline load is light
XMr14n2 r14s1 pb3 r14s2 VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack
XMr14n3 r14s2 WLEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack, WLEN nearest ground for the late edge
XMr14p1 wl14_n pa2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMr14p2 wl14_n pb3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMr14p3 wl14_n WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMw14n WL14 wl14_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ wordline driver, 32 access gates and 38 um of wire
XMw14p WL14 wl14_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ wordline driver, rise sets the read start

* row 15
XMr15n1 wl15_n pa3 r15s1 VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack, 3x for the series triple, small since the wordline load is light
XMr15n2 r15s1 pb3 r15s2 VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack
XMr15n3 r15s2 WLEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ nand3 stack, WLEN nearest ground for the late edge
XMr15p1 wl15_n pa3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMr15p2 wl15_n pb3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMr15p3 wl15_n WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand3 pull-up
XMw15n WL15 wl15_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ wordline driver, 32 access gates and 38 um of wire
XMw15p WL15 wl15_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ wordline driver, rise sets the read start

* dummy wordline, driven by every access and loaded like a row
XMdn1 dwl_n WLEN dwls1 VSS sg13_lv_nmos w=0.6u l=0.13u $ same nand3 as a row
XMdn2 dwls1 VDD dwls2 VSS sg13_lv_nmos w=0.6u l=0.13u $ same nand3 as a row
XMdn3 dwls2 VDD VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ same nand3 as a row
XMdp1 dwl_n WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ same nand3 as a row
XMdp2 dwl_n VDD VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ same nand3 as a row, held off
XMdp3 dwl_n VDD VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ same nand3 as a row, held off
XMdwn dwl_near dwl_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ same driver as a row
XMdwp dwl_near dwl_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ same driver as a row
XMdload VSS dwl_near VSS VSS sg13_lv_nmos w=4.8u l=0.25u $ gate area of the 32 access devices of a row
XCdwl dwl_near VSS cparasitic c=7.68f $ wordline wire, 38 um at 0.2 fF/um, as in the array
XMdfn dwl_far_n dwl_near VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ far-end receiver, thresholds the slow edge
XMdfp dwl_far_n dwl_near VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ far-end receiver
XMdon DWL dwl_far_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ drives the control gates
XMdop DWL dwl_far_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ drives the control gates
.ends row_decoder
