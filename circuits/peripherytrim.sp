.subckt peripherytrim CLK CE WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 TRIM0 TRIM1 TRIM2 TRIM3 VDD VDDM VSS

Xcontrol CLK CE WE A0 A1 A2 A3 A4 RA0 RA1 RA2 RA3 WLEN READ ACT DWL DONE RSEL_EN PRE_N RESTORE_N RSEL0_N RSEL1_N WSEL0 WSEL1 WEN WCLK VDD VSS control
Xdecoder RA0 RA1 RA2 RA3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DWL VDD VSS row_decoder
Xdelay WLEN ACT PRE_N READ TRIM0 TRIM1 TRIM2 TRIM3 DONE SAE RSEL_EN VDD VSS delay_line
Xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDM VSS array

Xslice0 BL0 BLB0 BL1 BLB1 PRE_N RESTORE_N RSEL0_N RSEL1_N WSEL0 WSEL1 WDATA0 WDATA_N0 WEN SAE OUT0 OUT_N0 VDD VDDM VSS column_slice
Xslice1 BL2 BLB2 BL3 BLB3 PRE_N RESTORE_N RSEL0_N RSEL1_N WSEL0 WSEL1 WDATA1 WDATA_N1 WEN SAE OUT1 OUT_N1 VDD VDDM VSS column_slice
Xslice2 BL4 BLB4 BL5 BLB5 PRE_N RESTORE_N RSEL0_N RSEL1_N WSEL0 WSEL1 WDATA2 WDATA_N2 WEN SAE OUT2 OUT_N2 VDD VDDM VSS column_slice
Xslice3 BL6 BLB6 BL7 BLB7 PRE_N RESTORE_N RSEL0_N RSEL1_N WSEL0 WSEL1 WDATA3 WDATA_N3 WEN SAE OUT3 OUT_N3 VDD VDDM VSS column_slice
Xslice4 BL8 BLB8 BL9 BLB9 PRE_N RESTORE_N RSEL0_N RSEL1_N WSEL0 WSEL1 WDATA4 WDATA_N4 WEN SAE OUT4 OUT_N4 VDD VDDM VSS column_slice
Xslice5 BL10 BLB10 BL11 BLB11 PRE_N RESTORE_N RSEL0_N RSEL1_N WSEL0 WSEL1 WDATA5 WDATA_N5 WEN SAE OUT5 OUT_N5 VDD VDDM VSS column_slice
Xslice6 BL12 BLB12 BL13 BLB13 PRE_N RESTORE_N RSEL0_N RSEL1_N WSEL0 WSEL1 WDATA6 WDATA_N6 WEN SAE OUT6 OUT_N6 VDD VDDM VSS column_slice
Xslice7 BL14 BLB14 BL15 BLB15 PRE_N RESTORE_N RSEL0_N RSEL1_N WSEL0 WSEL1 WDATA7 WDATA_N7 WEN SAE OUT7 OUT_N7 VDD VDDM VSS column_slice

Xio0 D0 WDATA0 WDATA_N0 OUT0 OUT_N0 Q0 WCLK VDD VSS data_io
Xio1 D1 WDATA1 WDATA_N1 OUT1 OUT_N1 Q1 WCLK VDD VSS data_io
Xio2 D2 WDATA2 WDATA_N2 OUT2 OUT_N2 Q2 WCLK VDD VSS data_io
Xio3 D3 WDATA3 WDATA_N3 OUT3 OUT_N3 Q3 WCLK VDD VSS data_io
Xio4 D4 WDATA4 WDATA_N4 OUT4 OUT_N4 Q4 WCLK VDD VSS data_io
Xio5 D5 WDATA5 WDATA_N5 OUT5 OUT_N5 Q5 WCLK VDD VSS data_io
Xio6 D6 WDATA6 WDATA_N6 OUT6 OUT_N6 Q6 WCLK VDD VSS data_io
Xio7 D7 WDATA7 WDATA_N7 OUT7 OUT_N7 Q7 WCLK VDD VSS data_io

* control lines along the eight slices, 38 um at 0.2 fF/um
XCpre_n PRE_N VSS cparasitic c=7.7f
XCrestore_n RESTORE_N VSS cparasitic c=7.7f
XCrsel0_n RSEL0_N VSS cparasitic c=7.7f
XCrsel1_n RSEL1_N VSS cparasitic c=7.7f
XCwsel0 WSEL0 VSS cparasitic c=7.7f
XCwsel1 WSEL1 VSS cparasitic c=7.7f
XCwen WEN VSS cparasitic c=7.7f
XCsae SAE VSS cparasitic c=7.7f
.ends peripherytrim
