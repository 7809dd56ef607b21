* orolinestore setup and hold testbench
* Written by benches/setup_hold.py; edit that script, not this file.
* The input latches and the phase generator with the loads that they drive in the macro.

.include ../spice/wiring.spice
.include ../spice/ctrl.spice
.include ../spice/rowdec.spice
.include ../spice/wdrv.spice
.include ../spice/header.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.param setup_addr_rise=0
.param setup_addr_fall=0
.param hold_addr_fall=0
.param hold_addr_rise=0
.param setup_data_rise=0
.param setup_data_fall=0
.param hold_data_fall=0
.param hold_data_rise=0
.param setup_enable_rise=0
.param setup_enable_fall=0
.param hold_enable_fall=0
.param hold_enable_rise=0

* supplies: the macro's through 1 ohm, the bench buffers' on their own
VSUP VSUP VSS {vdd}
RSUP VSUP VDD 1
VBUF VBUF VSS {vdd}
VGND VSS 0 0

* header, awake from the start, gives VDDP and CLAMP
VSLEEP SLEEP_SRC VSS 0
XBSLEEP SLEEP_SRC VSS VSS VBUF VBUF SLEEP sky130_fd_sc_hd__buf_2
Xheader SLEEP READY CLAMP VDD VDDP VSS header

* control block
Xctrl CLK WEN REN WA0 WA1 WA2 WA3 WA4 WA5 WA6 RA0 RA1 RA2 RA3 RA4 RA5 RA6 DIN0 DIN1 DIN2 DIN3 DIN4
+ DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 CLAMP WAL0 WAL1 WAL2 WAL3 WAL4 WAL5
+ WAL6 WALB0 WALB1 WALB2 WALB3 WALB4 WALB5 WALB6 RAL0 RAL1 RAL2 RAL3 RAL4 RAL5 RAL6 RALB0 RALB1
+ RALB2 RALB3 RALB4 RALB5 RALB6 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14
+ DL15 DLB0 DLB1 DLB2 DLB3 DLB4 DLB5 DLB6 DLB7 DLB8 DLB9 DLB10 DLB11 DLB12 DLB13 DLB14 DLB15
+ ENW ENR WE PCHB OLE VDDP VSS ctrl

* pins, through kit buffers on the bench supply
VCLK CLK_SRC VSS pwl( 0 0 2.900n {0*vdd} 3.100n {1*vdd} 10.900n {1*vdd} 11.100n {0*vdd} 16.900n
+ {0*vdd} 17.100n {1*vdd} 24.900n {1*vdd} 25.100n {0*vdd} )
XBCLK CLK_SRC VSS VSS VBUF VBUF CLK sky130_fd_sc_hd__buf_2
VWA0 WA0_SRC VSS pwl( 0 {0*vdd} {(3.0-setup_addr_rise-0.1)*1e-9} {0*vdd}
+ {(3.0-setup_addr_rise+0.1)*1e-9} {1*vdd} {(17.0+hold_addr_fall-0.1)*1e-9} {1*vdd}
+ {(17.0+hold_addr_fall+0.1)*1e-9} {0*vdd} )
XBWA0 WA0_SRC VSS VSS VBUF VBUF WA0 sky130_fd_sc_hd__buf_2
VWA2 WA2_SRC VSS pwl( 0 {0*vdd} {(3.0-setup_addr_rise-0.1)*1e-9} {0*vdd}
+ {(3.0-setup_addr_rise+0.1)*1e-9} {1*vdd} {(17.0+hold_addr_fall-0.1)*1e-9} {1*vdd}
+ {(17.0+hold_addr_fall+0.1)*1e-9} {0*vdd} )
XBWA2 WA2_SRC VSS VSS VBUF VBUF WA2 sky130_fd_sc_hd__buf_2
VWA4 WA4_SRC VSS pwl( 0 {0*vdd} {(3.0-setup_addr_rise-0.1)*1e-9} {0*vdd}
+ {(3.0-setup_addr_rise+0.1)*1e-9} {1*vdd} {(17.0+hold_addr_fall-0.1)*1e-9} {1*vdd}
+ {(17.0+hold_addr_fall+0.1)*1e-9} {0*vdd} )
XBWA4 WA4_SRC VSS VSS VBUF VBUF WA4 sky130_fd_sc_hd__buf_2
VWA6 WA6_SRC VSS pwl( 0 {0*vdd} {(3.0-setup_addr_rise-0.1)*1e-9} {0*vdd}
+ {(3.0-setup_addr_rise+0.1)*1e-9} {1*vdd} {(17.0+hold_addr_fall-0.1)*1e-9} {1*vdd}
+ {(17.0+hold_addr_fall+0.1)*1e-9} {0*vdd} )
XBWA6 WA6_SRC VSS VSS VBUF VBUF WA6 sky130_fd_sc_hd__buf_2
VRA1 RA1_SRC VSS pwl( 0 {0*vdd} {(3.0-setup_addr_rise-0.1)*1e-9} {0*vdd}
+ {(3.0-setup_addr_rise+0.1)*1e-9} {1*vdd} {(17.0+hold_addr_fall-0.1)*1e-9} {1*vdd}
+ {(17.0+hold_addr_fall+0.1)*1e-9} {0*vdd} )
XBRA1 RA1_SRC VSS VSS VBUF VBUF RA1 sky130_fd_sc_hd__buf_2
VRA3 RA3_SRC VSS pwl( 0 {0*vdd} {(3.0-setup_addr_rise-0.1)*1e-9} {0*vdd}
+ {(3.0-setup_addr_rise+0.1)*1e-9} {1*vdd} {(17.0+hold_addr_fall-0.1)*1e-9} {1*vdd}
+ {(17.0+hold_addr_fall+0.1)*1e-9} {0*vdd} )
XBRA3 RA3_SRC VSS VSS VBUF VBUF RA3 sky130_fd_sc_hd__buf_2
VRA5 RA5_SRC VSS pwl( 0 {0*vdd} {(3.0-setup_addr_rise-0.1)*1e-9} {0*vdd}
+ {(3.0-setup_addr_rise+0.1)*1e-9} {1*vdd} {(17.0+hold_addr_fall-0.1)*1e-9} {1*vdd}
+ {(17.0+hold_addr_fall+0.1)*1e-9} {0*vdd} )
XBRA5 RA5_SRC VSS VSS VBUF VBUF RA5 sky130_fd_sc_hd__buf_2
VWA1 WA1_SRC VSS pwl( 0 {1*vdd} {(3.0-setup_addr_fall-0.1)*1e-9} {1*vdd}
+ {(3.0-setup_addr_fall+0.1)*1e-9} {0*vdd} {(17.0+hold_addr_rise-0.1)*1e-9} {0*vdd}
+ {(17.0+hold_addr_rise+0.1)*1e-9} {1*vdd} )
XBWA1 WA1_SRC VSS VSS VBUF VBUF WA1 sky130_fd_sc_hd__buf_2
VWA3 WA3_SRC VSS pwl( 0 {1*vdd} {(3.0-setup_addr_fall-0.1)*1e-9} {1*vdd}
+ {(3.0-setup_addr_fall+0.1)*1e-9} {0*vdd} {(17.0+hold_addr_rise-0.1)*1e-9} {0*vdd}
+ {(17.0+hold_addr_rise+0.1)*1e-9} {1*vdd} )
XBWA3 WA3_SRC VSS VSS VBUF VBUF WA3 sky130_fd_sc_hd__buf_2
VWA5 WA5_SRC VSS pwl( 0 {1*vdd} {(3.0-setup_addr_fall-0.1)*1e-9} {1*vdd}
+ {(3.0-setup_addr_fall+0.1)*1e-9} {0*vdd} {(17.0+hold_addr_rise-0.1)*1e-9} {0*vdd}
+ {(17.0+hold_addr_rise+0.1)*1e-9} {1*vdd} )
XBWA5 WA5_SRC VSS VSS VBUF VBUF WA5 sky130_fd_sc_hd__buf_2
VRA0 RA0_SRC VSS pwl( 0 {1*vdd} {(3.0-setup_addr_fall-0.1)*1e-9} {1*vdd}
+ {(3.0-setup_addr_fall+0.1)*1e-9} {0*vdd} {(17.0+hold_addr_rise-0.1)*1e-9} {0*vdd}
+ {(17.0+hold_addr_rise+0.1)*1e-9} {1*vdd} )
XBRA0 RA0_SRC VSS VSS VBUF VBUF RA0 sky130_fd_sc_hd__buf_2
VRA2 RA2_SRC VSS pwl( 0 {1*vdd} {(3.0-setup_addr_fall-0.1)*1e-9} {1*vdd}
+ {(3.0-setup_addr_fall+0.1)*1e-9} {0*vdd} {(17.0+hold_addr_rise-0.1)*1e-9} {0*vdd}
+ {(17.0+hold_addr_rise+0.1)*1e-9} {1*vdd} )
XBRA2 RA2_SRC VSS VSS VBUF VBUF RA2 sky130_fd_sc_hd__buf_2
VRA4 RA4_SRC VSS pwl( 0 {1*vdd} {(3.0-setup_addr_fall-0.1)*1e-9} {1*vdd}
+ {(3.0-setup_addr_fall+0.1)*1e-9} {0*vdd} {(17.0+hold_addr_rise-0.1)*1e-9} {0*vdd}
+ {(17.0+hold_addr_rise+0.1)*1e-9} {1*vdd} )
XBRA4 RA4_SRC VSS VSS VBUF VBUF RA4 sky130_fd_sc_hd__buf_2
VRA6 RA6_SRC VSS pwl( 0 {1*vdd} {(3.0-setup_addr_fall-0.1)*1e-9} {1*vdd}
+ {(3.0-setup_addr_fall+0.1)*1e-9} {0*vdd} {(17.0+hold_addr_rise-0.1)*1e-9} {0*vdd}
+ {(17.0+hold_addr_rise+0.1)*1e-9} {1*vdd} )
XBRA6 RA6_SRC VSS VSS VBUF VBUF RA6 sky130_fd_sc_hd__buf_2
VDIN0 DIN0_SRC VSS pwl( 0 {0*vdd} {(3.0-setup_data_rise-0.1)*1e-9} {0*vdd}
+ {(3.0-setup_data_rise+0.1)*1e-9} {1*vdd} {(17.0+hold_data_fall-0.1)*1e-9} {1*vdd}
+ {(17.0+hold_data_fall+0.1)*1e-9} {0*vdd} )
XBDIN0 DIN0_SRC VSS VSS VBUF VBUF DIN0 sky130_fd_sc_hd__buf_2
VDIN2 DIN2_SRC VSS pwl( 0 {0*vdd} {(3.0-setup_data_rise-0.1)*1e-9} {0*vdd}
+ {(3.0-setup_data_rise+0.1)*1e-9} {1*vdd} {(17.0+hold_data_fall-0.1)*1e-9} {1*vdd}
+ {(17.0+hold_data_fall+0.1)*1e-9} {0*vdd} )
XBDIN2 DIN2_SRC VSS VSS VBUF VBUF DIN2 sky130_fd_sc_hd__buf_2
VDIN4 DIN4_SRC VSS pwl( 0 {0*vdd} {(3.0-setup_data_rise-0.1)*1e-9} {0*vdd}
+ {(3.0-setup_data_rise+0.1)*1e-9} {1*vdd} {(17.0+hold_data_fall-0.1)*1e-9} {1*vdd}
+ {(17.0+hold_data_fall+0.1)*1e-9} {0*vdd} )
XBDIN4 DIN4_SRC VSS VSS VBUF VBUF DIN4 sky130_fd_sc_hd__buf_2
VDIN6 DIN6_SRC VSS pwl( 0 {0*vdd} {(3.0-setup_data_rise-0.1)*1e-9} {0*vdd}
+ {(3.0-setup_data_rise+0.1)*1e-9} {1*vdd} {(17.0+hold_data_fall-0.1)*1e-9} {1*vdd}
+ {(17.0+hold_data_fall+0.1)*1e-9} {0*vdd} )
XBDIN6 DIN6_SRC VSS VSS VBUF VBUF DIN6 sky130_fd_sc_hd__buf_2
VDIN8 DIN8_SRC VSS pwl( 0 {0*vdd} {(3.0-setup_data_rise-0.1)*1e-9} {0*vdd}
+ {(3.0-setup_data_rise+0.1)*1e-9} {1*vdd} {(17.0+hold_data_fall-0.1)*1e-9} {1*vdd}
+ {(17.0+hold_data_fall+0.1)*1e-9} {0*vdd} )
XBDIN8 DIN8_SRC VSS VSS VBUF VBUF DIN8 sky130_fd_sc_hd__buf_2
VDIN10 DIN10_SRC VSS pwl( 0 {0*vdd} {(3.0-setup_data_rise-0.1)*1e-9} {0*vdd}
+ {(3.0-setup_data_rise+0.1)*1e-9} {1*vdd} {(17.0+hold_data_fall-0.1)*1e-9} {1*vdd}
+ {(17.0+hold_data_fall+0.1)*1e-9} {0*vdd} )
XBDIN10 DIN10_SRC VSS VSS VBUF VBUF DIN10 sky130_fd_sc_hd__buf_2
VDIN12 DIN12_SRC VSS pwl( 0 {0*vdd} {(3.0-setup_data_rise-0.1)*1e-9} {0*vdd}
+ {(3.0-setup_data_rise+0.1)*1e-9} {1*vdd} {(17.0+hold_data_fall-0.1)*1e-9} {1*vdd}
+ {(17.0+hold_data_fall+0.1)*1e-9} {0*vdd} )
XBDIN12 DIN12_SRC VSS VSS VBUF VBUF DIN12 sky130_fd_sc_hd__buf_2
VDIN14 DIN14_SRC VSS pwl( 0 {0*vdd} {(3.0-setup_data_rise-0.1)*1e-9} {0*vdd}
+ {(3.0-setup_data_rise+0.1)*1e-9} {1*vdd} {(17.0+hold_data_fall-0.1)*1e-9} {1*vdd}
+ {(17.0+hold_data_fall+0.1)*1e-9} {0*vdd} )
XBDIN14 DIN14_SRC VSS VSS VBUF VBUF DIN14 sky130_fd_sc_hd__buf_2
VDIN1 DIN1_SRC VSS pwl( 0 {1*vdd} {(3.0-setup_data_fall-0.1)*1e-9} {1*vdd}
+ {(3.0-setup_data_fall+0.1)*1e-9} {0*vdd} {(17.0+hold_data_rise-0.1)*1e-9} {0*vdd}
+ {(17.0+hold_data_rise+0.1)*1e-9} {1*vdd} )
XBDIN1 DIN1_SRC VSS VSS VBUF VBUF DIN1 sky130_fd_sc_hd__buf_2
VDIN3 DIN3_SRC VSS pwl( 0 {1*vdd} {(3.0-setup_data_fall-0.1)*1e-9} {1*vdd}
+ {(3.0-setup_data_fall+0.1)*1e-9} {0*vdd} {(17.0+hold_data_rise-0.1)*1e-9} {0*vdd}
+ {(17.0+hold_data_rise+0.1)*1e-9} {1*vdd} )
XBDIN3 DIN3_SRC VSS VSS VBUF VBUF DIN3 sky130_fd_sc_hd__buf_2
VDIN5 DIN5_SRC VSS pwl( 0 {1*vdd} {(3.0-setup_data_fall-0.1)*1e-9} {1*vdd}
+ {(3.0-setup_data_fall+0.1)*1e-9} {0*vdd} {(17.0+hold_data_rise-0.1)*1e-9} {0*vdd}
+ {(17.0+hold_data_rise+0.1)*1e-9} {1*vdd} )
XBDIN5 DIN5_SRC VSS VSS VBUF VBUF DIN5 sky130_fd_sc_hd__buf_2
VDIN7 DIN7_SRC VSS pwl( 0 {1*vdd} {(3.0-setup_data_fall-0.1)*1e-9} {1*vdd}
+ {(3.0-setup_data_fall+0.1)*1e-9} {0*vdd} {(17.0+hold_data_rise-0.1)*1e-9} {0*vdd}
+ {(17.0+hold_data_rise+0.1)*1e-9} {1*vdd} )
XBDIN7 DIN7_SRC VSS VSS VBUF VBUF DIN7 sky130_fd_sc_hd__buf_2
VDIN9 DIN9_SRC VSS pwl( 0 {1*vdd} {(3.0-setup_data_fall-0.1)*1e-9} {1*vdd}
+ {(3.0-setup_data_fall+0.1)*1e-9} {0*vdd} {(17.0+hold_data_rise-0.1)*1e-9} {0*vdd}
+ {(17.0+hold_data_rise+0.1)*1e-9} {1*vdd} )
XBDIN9 DIN9_SRC VSS VSS VBUF VBUF DIN9 sky130_fd_sc_hd__buf_2
VDIN11 DIN11_SRC VSS pwl( 0 {1*vdd} {(3.0-setup_data_fall-0.1)*1e-9} {1*vdd}
+ {(3.0-setup_data_fall+0.1)*1e-9} {0*vdd} {(17.0+hold_data_rise-0.1)*1e-9} {0*vdd}
+ {(17.0+hold_data_rise+0.1)*1e-9} {1*vdd} )
XBDIN11 DIN11_SRC VSS VSS VBUF VBUF DIN11 sky130_fd_sc_hd__buf_2
VDIN13 DIN13_SRC VSS pwl( 0 {1*vdd} {(3.0-setup_data_fall-0.1)*1e-9} {1*vdd}
+ {(3.0-setup_data_fall+0.1)*1e-9} {0*vdd} {(17.0+hold_data_rise-0.1)*1e-9} {0*vdd}
+ {(17.0+hold_data_rise+0.1)*1e-9} {1*vdd} )
XBDIN13 DIN13_SRC VSS VSS VBUF VBUF DIN13 sky130_fd_sc_hd__buf_2
VDIN15 DIN15_SRC VSS pwl( 0 {1*vdd} {(3.0-setup_data_fall-0.1)*1e-9} {1*vdd}
+ {(3.0-setup_data_fall+0.1)*1e-9} {0*vdd} {(17.0+hold_data_rise-0.1)*1e-9} {0*vdd}
+ {(17.0+hold_data_rise+0.1)*1e-9} {1*vdd} )
XBDIN15 DIN15_SRC VSS VSS VBUF VBUF DIN15 sky130_fd_sc_hd__buf_2
VWEN WEN_SRC VSS pwl( 0 {0*vdd} {(3.0-setup_enable_rise-0.1)*1e-9} {0*vdd}
+ {(3.0-setup_enable_rise+0.1)*1e-9} {1*vdd} {(17.0+hold_enable_fall-0.1)*1e-9} {1*vdd}
+ {(17.0+hold_enable_fall+0.1)*1e-9} {0*vdd} )
XBWEN WEN_SRC VSS VSS VBUF VBUF WEN sky130_fd_sc_hd__buf_2
VREN REN_SRC VSS pwl( 0 {1*vdd} {(3.0-setup_enable_fall-0.1)*1e-9} {1*vdd}
+ {(3.0-setup_enable_fall+0.1)*1e-9} {0*vdd} {(17.0+hold_enable_rise-0.1)*1e-9} {0*vdd}
+ {(17.0+hold_enable_rise+0.1)*1e-9} {1*vdd} )
XBREN REN_SRC VSS VSS VBUF VBUF REN sky130_fd_sc_hd__buf_2

* decoders
XWPA0 WALB0 WALB1 WPA0 VDDP VSS rowdec_pre2
XWPB0 WALB2 WALB3 WPB0 VDDP VSS rowdec_pre2
XWPA1 WAL0 WALB1 WPA1 VDDP VSS rowdec_pre2
XWPB1 WAL2 WALB3 WPB1 VDDP VSS rowdec_pre2
XWPA2 WALB0 WAL1 WPA2 VDDP VSS rowdec_pre2
XWPB2 WALB2 WAL3 WPB2 VDDP VSS rowdec_pre2
XWPA3 WAL0 WAL1 WPA3 VDDP VSS rowdec_pre2
XWPB3 WAL2 WAL3 WPB3 VDDP VSS rowdec_pre2
XWPC0 ENW WALB4 WALB5 WALB6 WPC0 VDDP VSS rowdec_pre3
XWPC1 ENW WAL4 WALB5 WALB6 WPC1 VDDP VSS rowdec_pre3
XWPC2 ENW WALB4 WAL5 WALB6 WPC2 VDDP VSS rowdec_pre3
XWPC3 ENW WAL4 WAL5 WALB6 WPC3 VDDP VSS rowdec_pre3
XWPC4 ENW WALB4 WALB5 WAL6 WPC4 VDDP VSS rowdec_pre3
XWPC5 ENW WAL4 WALB5 WAL6 WPC5 VDDP VSS rowdec_pre3
XWPC6 ENW WALB4 WAL5 WAL6 WPC6 VDDP VSS rowdec_pre3
XWPC7 ENW WAL4 WAL5 WAL6 WPC7 VDDP VSS rowdec_pre3
CWPA0 WPA0 VSS 92f
XNWPA0 VSS WPA0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
XPWPA0 VDDP WPA0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
CWPA1 WPA1 VSS 92f
XNWPA1 VSS WPA1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
XPWPA1 VDDP WPA1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
CWPA2 WPA2 VSS 92f
XNWPA2 VSS WPA2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
XPWPA2 VDDP WPA2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
CWPA3 WPA3 VSS 92f
XNWPA3 VSS WPA3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
XPWPA3 VDDP WPA3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
CWPB0 WPB0 VSS 92f
XNWPB0 VSS WPB0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
XPWPB0 VDDP WPB0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
CWPB1 WPB1 VSS 92f
XNWPB1 VSS WPB1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
XPWPB1 VDDP WPB1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
CWPB2 WPB2 VSS 92f
XNWPB2 VSS WPB2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
XPWPB2 VDDP WPB2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
CWPB3 WPB3 VSS 92f
XNWPB3 VSS WPB3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
XPWPB3 VDDP WPB3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
CWPC0 WPC0 VSS 92f
XNWPC0 VSS WPC0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XPWPC0 VDDP WPC0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
CWPC1 WPC1 VSS 92f
XNWPC1 VSS WPC1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XPWPC1 VDDP WPC1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
CWPC2 WPC2 VSS 92f
XNWPC2 VSS WPC2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XPWPC2 VDDP WPC2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
CWPC3 WPC3 VSS 92f
XNWPC3 VSS WPC3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XPWPC3 VDDP WPC3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
CWPC4 WPC4 VSS 92f
XNWPC4 VSS WPC4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XPWPC4 VDDP WPC4 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
CWPC5 WPC5 VSS 92f
XNWPC5 VSS WPC5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XPWPC5 VDDP WPC5 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
CWPC6 WPC6 VSS 92f
XNWPC6 VSS WPC6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XPWPC6 VDDP WPC6 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
CWPC7 WPC7 VSS 92f
XNWPC7 VSS WPC7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XPWPC7 VDDP WPC7 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
XRPA0 RALB0 RALB1 RPA0 VDDP VSS rowdec_pre2
XRPB0 RALB2 RALB3 RPB0 VDDP VSS rowdec_pre2
XRPA1 RAL0 RALB1 RPA1 VDDP VSS rowdec_pre2
XRPB1 RAL2 RALB3 RPB1 VDDP VSS rowdec_pre2
XRPA2 RALB0 RAL1 RPA2 VDDP VSS rowdec_pre2
XRPB2 RALB2 RAL3 RPB2 VDDP VSS rowdec_pre2
XRPA3 RAL0 RAL1 RPA3 VDDP VSS rowdec_pre2
XRPB3 RAL2 RAL3 RPB3 VDDP VSS rowdec_pre2
XRPC0 ENR RALB4 RALB5 RALB6 RPC0 VDDP VSS rowdec_pre3
XRPC1 ENR RAL4 RALB5 RALB6 RPC1 VDDP VSS rowdec_pre3
XRPC2 ENR RALB4 RAL5 RALB6 RPC2 VDDP VSS rowdec_pre3
XRPC3 ENR RAL4 RAL5 RALB6 RPC3 VDDP VSS rowdec_pre3
XRPC4 ENR RALB4 RALB5 RAL6 RPC4 VDDP VSS rowdec_pre3
XRPC5 ENR RAL4 RALB5 RAL6 RPC5 VDDP VSS rowdec_pre3
XRPC6 ENR RALB4 RAL5 RAL6 RPC6 VDDP VSS rowdec_pre3
XRPC7 ENR RAL4 RAL5 RAL6 RPC7 VDDP VSS rowdec_pre3
CRPA0 RPA0 VSS 92f
XNRPA0 VSS RPA0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
XPRPA0 VDDP RPA0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
CRPA1 RPA1 VSS 92f
XNRPA1 VSS RPA1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
XPRPA1 VDDP RPA1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
CRPA2 RPA2 VSS 92f
XNRPA2 VSS RPA2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
XPRPA2 VDDP RPA2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
CRPA3 RPA3 VSS 92f
XNRPA3 VSS RPA3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
XPRPA3 VDDP RPA3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
CRPB0 RPB0 VSS 92f
XNRPB0 VSS RPB0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
XPRPB0 VDDP RPB0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
CRPB1 RPB1 VSS 92f
XNRPB1 VSS RPB1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
XPRPB1 VDDP RPB1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
CRPB2 RPB2 VSS 92f
XNRPB2 VSS RPB2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
XPRPB2 VDDP RPB2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
CRPB3 RPB3 VSS 92f
XNRPB3 VSS RPB3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
XPRPB3 VDDP RPB3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
CRPC0 RPC0 VSS 92f
XNRPC0 VSS RPC0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XPRPC0 VDDP RPC0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
CRPC1 RPC1 VSS 92f
XNRPC1 VSS RPC1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XPRPC1 VDDP RPC1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
CRPC2 RPC2 VSS 92f
XNRPC2 VSS RPC2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XPRPC2 VDDP RPC2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
CRPC3 RPC3 VSS 92f
XNRPC3 VSS RPC3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XPRPC3 VDDP RPC3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
CRPC4 RPC4 VSS 92f
XNRPC4 VSS RPC4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XPRPC4 VDDP RPC4 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
CRPC5 RPC5 VSS 92f
XNRPC5 VSS RPC5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XPRPC5 VDDP RPC5 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
CRPC6 RPC6 VSS 92f
XNRPC6 VSS RPC6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XPRPC6 VDDP RPC6 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
CRPC7 RPC7 VSS 92f
XNRPC7 VSS RPC7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XPRPC7 VDDP RPC7 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16

* write drivers, bitlines at the write budget's load
Xwdrv0 WBL0 WBLB0 DL0 DLB0 WE PCHB VDDP VSS wdrv
CWBL0 WBL0 VSS 120f
CWBLB0 WBLB0 VSS 120f
Xwdrv1 WBL1 WBLB1 DL1 DLB1 WE PCHB VDDP VSS wdrv
CWBL1 WBL1 VSS 120f
CWBLB1 WBLB1 VSS 120f
Xwdrv2 WBL2 WBLB2 DL2 DLB2 WE PCHB VDDP VSS wdrv
CWBL2 WBL2 VSS 120f
CWBLB2 WBLB2 VSS 120f
Xwdrv3 WBL3 WBLB3 DL3 DLB3 WE PCHB VDDP VSS wdrv
CWBL3 WBL3 VSS 120f
CWBLB3 WBLB3 VSS 120f
Xwdrv4 WBL4 WBLB4 DL4 DLB4 WE PCHB VDDP VSS wdrv
CWBL4 WBL4 VSS 120f
CWBLB4 WBLB4 VSS 120f
Xwdrv5 WBL5 WBLB5 DL5 DLB5 WE PCHB VDDP VSS wdrv
CWBL5 WBL5 VSS 120f
CWBLB5 WBLB5 VSS 120f
Xwdrv6 WBL6 WBLB6 DL6 DLB6 WE PCHB VDDP VSS wdrv
CWBL6 WBL6 VSS 120f
CWBLB6 WBLB6 VSS 120f
Xwdrv7 WBL7 WBLB7 DL7 DLB7 WE PCHB VDDP VSS wdrv
CWBL7 WBL7 VSS 120f
CWBLB7 WBLB7 VSS 120f
Xwdrv8 WBL8 WBLB8 DL8 DLB8 WE PCHB VDDP VSS wdrv
CWBL8 WBL8 VSS 120f
CWBLB8 WBLB8 VSS 120f
Xwdrv9 WBL9 WBLB9 DL9 DLB9 WE PCHB VDDP VSS wdrv
CWBL9 WBL9 VSS 120f
CWBLB9 WBLB9 VSS 120f
Xwdrv10 WBL10 WBLB10 DL10 DLB10 WE PCHB VDDP VSS wdrv
CWBL10 WBL10 VSS 120f
CWBLB10 WBLB10 VSS 120f
Xwdrv11 WBL11 WBLB11 DL11 DLB11 WE PCHB VDDP VSS wdrv
CWBL11 WBL11 VSS 120f
CWBLB11 WBLB11 VSS 120f
Xwdrv12 WBL12 WBLB12 DL12 DLB12 WE PCHB VDDP VSS wdrv
CWBL12 WBL12 VSS 120f
CWBLB12 WBLB12 VSS 120f
Xwdrv13 WBL13 WBLB13 DL13 DLB13 WE PCHB VDDP VSS wdrv
CWBL13 WBL13 VSS 120f
CWBLB13 WBLB13 VSS 120f
Xwdrv14 WBL14 WBLB14 DL14 DLB14 WE PCHB VDDP VSS wdrv
CWBL14 WBL14 VSS 120f
CWBLB14 WBLB14 VSS 120f
Xwdrv15 WBL15 WBLB15 DL15 DLB15 WE PCHB VDDP VSS wdrv
CWBL15 WBL15 VSS 120f
CWBLB15 WBLB15 VSS 120f

* read precharge, output latch and clamp gates
XPRECHARGE VDDP PCHB VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
XOLEN VSS OLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
XOLEP VDDP OLE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
XCLAMPS VSS CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=304

.control
save v(vdd) v(clk) v(xctrl.act) v(WA0) v(WA1) v(DIN0) v(DIN1) v(WEN) v(REN) v(DL0) v(DL1) v(DL10)
save v(DL11) v(DL12) v(DL13) v(DL14) v(DL15) v(DL2) v(DL3) v(DL4) v(DL5) v(DL6) v(DL7) v(DL8)
save v(DL9) v(DLB0) v(DLB1) v(DLB10) v(DLB11) v(DLB12) v(DLB13) v(DLB14) v(DLB15) v(DLB2) v(DLB3) v(DLB4)
save v(DLB5) v(DLB6) v(DLB7) v(DLB8) v(DLB9) v(RAL0) v(RAL1) v(RAL2) v(RAL3) v(RAL4) v(RAL5) v(RAL6)
save v(RALB0) v(RALB1) v(RALB2) v(RALB3) v(RALB4) v(RALB5) v(RALB6) v(WAL0) v(WAL1) v(WAL2) v(WAL3) v(WAL4)
save v(WAL5) v(WAL6) v(WALB0) v(WALB1) v(WALB2) v(WALB3) v(WALB4) v(WALB5) v(WALB6) v(xctrl.ren_l) v(xctrl.wen_l)

* brackets, ns at the sources; a case never passed stays at 1000
setplot const
let setup_addr_rise_low = -1.28
let setup_addr_rise_high = 1.28
let setup_addr_rise_ns = 1000
let setup_addr_fall_low = -1.28
let setup_addr_fall_high = 1.28
let setup_addr_fall_ns = 1000
let hold_addr_fall_low = -1.28
let hold_addr_fall_high = 1.28
let hold_addr_fall_ns = 1000
let hold_addr_rise_low = -1.28
let hold_addr_rise_high = 1.28
let hold_addr_rise_ns = 1000
let setup_data_rise_low = -1.28
let setup_data_rise_high = 1.28
let setup_data_rise_ns = 1000
let setup_data_fall_low = -1.28
let setup_data_fall_high = 1.28
let setup_data_fall_ns = 1000
let hold_data_fall_low = -1.28
let hold_data_fall_high = 1.28
let hold_data_fall_ns = 1000
let hold_data_rise_low = -1.28
let hold_data_rise_high = 1.28
let hold_data_rise_ns = 1000
let setup_enable_rise_low = -1.28
let setup_enable_rise_high = 1.28
let setup_enable_rise_ns = 1000
let setup_enable_fall_low = -1.28
let setup_enable_fall_high = 1.28
let setup_enable_fall_ns = 1000
let hold_enable_fall_low = -1.28
let hold_enable_fall_high = 1.28
let hold_enable_fall_ns = 1000
let hold_enable_rise_low = -1.28
let hold_enable_rise_high = 1.28
let hold_enable_rise_ns = 1000

repeat 8
  setplot const
  let setup_addr_rise_mid = (setup_addr_rise_low + setup_addr_rise_high)/2
  alterparam setup_addr_rise = $&setup_addr_rise_mid
  let setup_addr_fall_mid = (setup_addr_fall_low + setup_addr_fall_high)/2
  alterparam setup_addr_fall = $&setup_addr_fall_mid
  let hold_addr_fall_mid = (hold_addr_fall_low + hold_addr_fall_high)/2
  alterparam hold_addr_fall = $&hold_addr_fall_mid
  let hold_addr_rise_mid = (hold_addr_rise_low + hold_addr_rise_high)/2
  alterparam hold_addr_rise = $&hold_addr_rise_mid
  let setup_data_rise_mid = (setup_data_rise_low + setup_data_rise_high)/2
  alterparam setup_data_rise = $&setup_data_rise_mid
  let setup_data_fall_mid = (setup_data_fall_low + setup_data_fall_high)/2
  alterparam setup_data_fall = $&setup_data_fall_mid
  let hold_data_fall_mid = (hold_data_fall_low + hold_data_fall_high)/2
  alterparam hold_data_fall = $&hold_data_fall_mid
  let hold_data_rise_mid = (hold_data_rise_low + hold_data_rise_high)/2
  alterparam hold_data_rise = $&hold_data_rise_mid
  let setup_enable_rise_mid = (setup_enable_rise_low + setup_enable_rise_high)/2
  alterparam setup_enable_rise = $&setup_enable_rise_mid
  let setup_enable_fall_mid = (setup_enable_fall_low + setup_enable_fall_high)/2
  alterparam setup_enable_fall = $&setup_enable_fall_mid
  let hold_enable_fall_mid = (hold_enable_fall_low + hold_enable_fall_high)/2
  alterparam hold_enable_fall = $&hold_enable_fall_mid
  let hold_enable_rise_mid = (hold_enable_rise_low + hold_enable_rise_high)/2
  alterparam hold_enable_rise = $&hold_enable_rise_mid
  reset
  tran 0.01n 25.300n 0 0.2n

  let vrail = v(vdd)[0]
  let vhalf = vrail/2
  meas tran edge1 when v(clk)=vhalf rise=1
  meas tran edge2 when v(clk)=vhalf rise=2
  meas tran close1 when v(clk)=vhalf fall=1
  meas tran close2 when v(clk)=vhalf fall=2
  meas tran act1 when v(xctrl.act)=vhalf rise=1
  meas tran act2 when v(xctrl.act)=vhalf rise=2

  * setup addr rise
  let pass = 1
  meas tran level min v(WAL0) from=$&act1 to=$&close1
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(WALB0) from=$&act1 to=$&close1
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(WAL2) from=$&act1 to=$&close1
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(WALB2) from=$&act1 to=$&close1
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(WAL4) from=$&act1 to=$&close1
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(WALB4) from=$&act1 to=$&close1
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(WAL6) from=$&act1 to=$&close1
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(WALB6) from=$&act1 to=$&close1
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(RAL1) from=$&act1 to=$&close1
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(RALB1) from=$&act1 to=$&close1
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(RAL3) from=$&act1 to=$&close1
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(RALB3) from=$&act1 to=$&close1
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(RAL5) from=$&act1 to=$&close1
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(RALB5) from=$&act1 to=$&close1
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran moved when v(wa0)=vhalf rise=1
  let figure = (edge1 - moved)*1e9
  set setup_addr_rise_pass = $&pass
  set setup_addr_rise_figure = $&figure

  * setup addr fall
  let pass = 1
  meas tran level max v(WAL1) from=$&act1 to=$&close1
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(WALB1) from=$&act1 to=$&close1
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(WAL3) from=$&act1 to=$&close1
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(WALB3) from=$&act1 to=$&close1
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(WAL5) from=$&act1 to=$&close1
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(WALB5) from=$&act1 to=$&close1
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(RAL0) from=$&act1 to=$&close1
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(RALB0) from=$&act1 to=$&close1
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(RAL2) from=$&act1 to=$&close1
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(RALB2) from=$&act1 to=$&close1
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(RAL4) from=$&act1 to=$&close1
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(RALB4) from=$&act1 to=$&close1
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(RAL6) from=$&act1 to=$&close1
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(RALB6) from=$&act1 to=$&close1
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran moved when v(wa1)=vhalf fall=1
  let figure = (edge1 - moved)*1e9
  set setup_addr_fall_pass = $&pass
  set setup_addr_fall_figure = $&figure

  * hold addr fall
  let pass = 1
  meas tran level min v(WAL0) from=$&act2 to=$&close2
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(WALB0) from=$&act2 to=$&close2
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(WAL2) from=$&act2 to=$&close2
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(WALB2) from=$&act2 to=$&close2
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(WAL4) from=$&act2 to=$&close2
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(WALB4) from=$&act2 to=$&close2
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(WAL6) from=$&act2 to=$&close2
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(WALB6) from=$&act2 to=$&close2
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(RAL1) from=$&act2 to=$&close2
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(RALB1) from=$&act2 to=$&close2
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(RAL3) from=$&act2 to=$&close2
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(RALB3) from=$&act2 to=$&close2
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(RAL5) from=$&act2 to=$&close2
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(RALB5) from=$&act2 to=$&close2
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran moved when v(wa0)=vhalf fall=1
  let figure = (moved - edge2)*1e9
  set hold_addr_fall_pass = $&pass
  set hold_addr_fall_figure = $&figure

  * hold addr rise
  let pass = 1
  meas tran level max v(WAL1) from=$&act2 to=$&close2
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(WALB1) from=$&act2 to=$&close2
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(WAL3) from=$&act2 to=$&close2
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(WALB3) from=$&act2 to=$&close2
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(WAL5) from=$&act2 to=$&close2
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(WALB5) from=$&act2 to=$&close2
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(RAL0) from=$&act2 to=$&close2
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(RALB0) from=$&act2 to=$&close2
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(RAL2) from=$&act2 to=$&close2
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(RALB2) from=$&act2 to=$&close2
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(RAL4) from=$&act2 to=$&close2
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(RALB4) from=$&act2 to=$&close2
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(RAL6) from=$&act2 to=$&close2
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(RALB6) from=$&act2 to=$&close2
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran moved when v(wa1)=vhalf rise=1
  let figure = (moved - edge2)*1e9
  set hold_addr_rise_pass = $&pass
  set hold_addr_rise_figure = $&figure

  * setup data rise
  let pass = 1
  meas tran level min v(DL0) from=$&act1 to=$&close1
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(DLB0) from=$&act1 to=$&close1
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(DL2) from=$&act1 to=$&close1
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(DLB2) from=$&act1 to=$&close1
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(DL4) from=$&act1 to=$&close1
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(DLB4) from=$&act1 to=$&close1
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(DL6) from=$&act1 to=$&close1
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(DLB6) from=$&act1 to=$&close1
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(DL8) from=$&act1 to=$&close1
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(DLB8) from=$&act1 to=$&close1
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(DL10) from=$&act1 to=$&close1
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(DLB10) from=$&act1 to=$&close1
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(DL12) from=$&act1 to=$&close1
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(DLB12) from=$&act1 to=$&close1
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(DL14) from=$&act1 to=$&close1
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(DLB14) from=$&act1 to=$&close1
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran moved when v(din0)=vhalf rise=1
  let figure = (edge1 - moved)*1e9
  set setup_data_rise_pass = $&pass
  set setup_data_rise_figure = $&figure

  * setup data fall
  let pass = 1
  meas tran level max v(DL1) from=$&act1 to=$&close1
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(DLB1) from=$&act1 to=$&close1
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(DL3) from=$&act1 to=$&close1
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(DLB3) from=$&act1 to=$&close1
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(DL5) from=$&act1 to=$&close1
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(DLB5) from=$&act1 to=$&close1
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(DL7) from=$&act1 to=$&close1
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(DLB7) from=$&act1 to=$&close1
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(DL9) from=$&act1 to=$&close1
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(DLB9) from=$&act1 to=$&close1
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(DL11) from=$&act1 to=$&close1
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(DLB11) from=$&act1 to=$&close1
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(DL13) from=$&act1 to=$&close1
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(DLB13) from=$&act1 to=$&close1
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(DL15) from=$&act1 to=$&close1
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(DLB15) from=$&act1 to=$&close1
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran moved when v(din1)=vhalf fall=1
  let figure = (edge1 - moved)*1e9
  set setup_data_fall_pass = $&pass
  set setup_data_fall_figure = $&figure

  * hold data fall
  let pass = 1
  meas tran level min v(DL0) from=$&act2 to=$&close2
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(DLB0) from=$&act2 to=$&close2
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(DL2) from=$&act2 to=$&close2
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(DLB2) from=$&act2 to=$&close2
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(DL4) from=$&act2 to=$&close2
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(DLB4) from=$&act2 to=$&close2
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(DL6) from=$&act2 to=$&close2
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(DLB6) from=$&act2 to=$&close2
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(DL8) from=$&act2 to=$&close2
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(DLB8) from=$&act2 to=$&close2
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(DL10) from=$&act2 to=$&close2
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(DLB10) from=$&act2 to=$&close2
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(DL12) from=$&act2 to=$&close2
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(DLB12) from=$&act2 to=$&close2
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(DL14) from=$&act2 to=$&close2
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(DLB14) from=$&act2 to=$&close2
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran moved when v(din0)=vhalf fall=1
  let figure = (moved - edge2)*1e9
  set hold_data_fall_pass = $&pass
  set hold_data_fall_figure = $&figure

  * hold data rise
  let pass = 1
  meas tran level max v(DL1) from=$&act2 to=$&close2
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(DLB1) from=$&act2 to=$&close2
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(DL3) from=$&act2 to=$&close2
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(DLB3) from=$&act2 to=$&close2
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(DL5) from=$&act2 to=$&close2
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(DLB5) from=$&act2 to=$&close2
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(DL7) from=$&act2 to=$&close2
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(DLB7) from=$&act2 to=$&close2
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(DL9) from=$&act2 to=$&close2
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(DLB9) from=$&act2 to=$&close2
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(DL11) from=$&act2 to=$&close2
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(DLB11) from=$&act2 to=$&close2
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(DL13) from=$&act2 to=$&close2
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(DLB13) from=$&act2 to=$&close2
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran level max v(DL15) from=$&act2 to=$&close2
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran level min v(DLB15) from=$&act2 to=$&close2
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran moved when v(din1)=vhalf rise=1
  let figure = (moved - edge2)*1e9
  set hold_data_rise_pass = $&pass
  set hold_data_rise_figure = $&figure

  * setup enable rise
  let pass = 1
  meas tran level min v(xctrl.wen_l) from=$&act1 to=$&close1
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran moved when v(wen)=vhalf rise=1
  let figure = (edge1 - moved)*1e9
  set setup_enable_rise_pass = $&pass
  set setup_enable_rise_figure = $&figure

  * setup enable fall
  let pass = 1
  meas tran level max v(xctrl.ren_l) from=$&act1 to=$&close1
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran moved when v(ren)=vhalf fall=1
  let figure = (edge1 - moved)*1e9
  set setup_enable_fall_pass = $&pass
  set setup_enable_fall_figure = $&figure

  * hold enable fall
  let pass = 1
  meas tran level min v(xctrl.wen_l) from=$&act2 to=$&close2
  if level < 0.9*vrail
    let pass = 0
  end
  meas tran moved when v(wen)=vhalf fall=1
  let figure = (moved - edge2)*1e9
  set hold_enable_fall_pass = $&pass
  set hold_enable_fall_figure = $&figure

  * hold enable rise
  let pass = 1
  meas tran level max v(xctrl.ren_l) from=$&act2 to=$&close2
  if level > 0.1*vrail
    let pass = 0
  end
  meas tran moved when v(ren)=vhalf rise=1
  let figure = (moved - edge2)*1e9
  set hold_enable_rise_pass = $&pass
  set hold_enable_rise_figure = $&figure

  setplot const
  destroy all
  if $setup_addr_rise_pass
    let setup_addr_rise_high = setup_addr_rise_mid
    let setup_addr_rise_ns = $setup_addr_rise_figure
  else
    let setup_addr_rise_low = setup_addr_rise_mid
  end
  if $setup_addr_fall_pass
    let setup_addr_fall_high = setup_addr_fall_mid
    let setup_addr_fall_ns = $setup_addr_fall_figure
  else
    let setup_addr_fall_low = setup_addr_fall_mid
  end
  if $hold_addr_fall_pass
    let hold_addr_fall_high = hold_addr_fall_mid
    let hold_addr_fall_ns = $hold_addr_fall_figure
  else
    let hold_addr_fall_low = hold_addr_fall_mid
  end
  if $hold_addr_rise_pass
    let hold_addr_rise_high = hold_addr_rise_mid
    let hold_addr_rise_ns = $hold_addr_rise_figure
  else
    let hold_addr_rise_low = hold_addr_rise_mid
  end
  if $setup_data_rise_pass
    let setup_data_rise_high = setup_data_rise_mid
    let setup_data_rise_ns = $setup_data_rise_figure
  else
    let setup_data_rise_low = setup_data_rise_mid
  end
  if $setup_data_fall_pass
    let setup_data_fall_high = setup_data_fall_mid
    let setup_data_fall_ns = $setup_data_fall_figure
  else
    let setup_data_fall_low = setup_data_fall_mid
  end
  if $hold_data_fall_pass
    let hold_data_fall_high = hold_data_fall_mid
    let hold_data_fall_ns = $hold_data_fall_figure
  else
    let hold_data_fall_low = hold_data_fall_mid
  end
  if $hold_data_rise_pass
    let hold_data_rise_high = hold_data_rise_mid
    let hold_data_rise_ns = $hold_data_rise_figure
  else
    let hold_data_rise_low = hold_data_rise_mid
  end
  if $setup_enable_rise_pass
    let setup_enable_rise_high = setup_enable_rise_mid
    let setup_enable_rise_ns = $setup_enable_rise_figure
  else
    let setup_enable_rise_low = setup_enable_rise_mid
  end
  if $setup_enable_fall_pass
    let setup_enable_fall_high = setup_enable_fall_mid
    let setup_enable_fall_ns = $setup_enable_fall_figure
  else
    let setup_enable_fall_low = setup_enable_fall_mid
  end
  if $hold_enable_fall_pass
    let hold_enable_fall_high = hold_enable_fall_mid
    let hold_enable_fall_ns = $hold_enable_fall_figure
  else
    let hold_enable_fall_low = hold_enable_fall_mid
  end
  if $hold_enable_rise_pass
    let hold_enable_rise_high = hold_enable_rise_mid
    let hold_enable_rise_ns = $hold_enable_rise_figure
  else
    let hold_enable_rise_low = hold_enable_rise_mid
  end
end

let tsu_ns = -1000
let th_ns = -1000
let tsu_addr_ns = setup_addr_rise_ns
if setup_addr_fall_ns > setup_addr_rise_ns
  let tsu_addr_ns = setup_addr_fall_ns
end
if tsu_addr_ns > tsu_ns
  let tsu_ns = tsu_addr_ns
end
let tsu_data_ns = setup_data_rise_ns
if setup_data_fall_ns > setup_data_rise_ns
  let tsu_data_ns = setup_data_fall_ns
end
if tsu_data_ns > tsu_ns
  let tsu_ns = tsu_data_ns
end
let tsu_enable_ns = setup_enable_rise_ns
if setup_enable_fall_ns > setup_enable_rise_ns
  let tsu_enable_ns = setup_enable_fall_ns
end
if tsu_enable_ns > tsu_ns
  let tsu_ns = tsu_enable_ns
end
let th_addr_ns = hold_addr_rise_ns
if hold_addr_fall_ns > hold_addr_rise_ns
  let th_addr_ns = hold_addr_fall_ns
end
if th_addr_ns > th_ns
  let th_ns = th_addr_ns
end
let th_data_ns = hold_data_rise_ns
if hold_data_fall_ns > hold_data_rise_ns
  let th_data_ns = hold_data_fall_ns
end
if th_data_ns > th_ns
  let th_ns = th_data_ns
end
let th_enable_ns = hold_enable_rise_ns
if hold_enable_fall_ns > hold_enable_rise_ns
  let th_enable_ns = hold_enable_fall_ns
end
if th_enable_ns > th_ns
  let th_ns = th_enable_ns
end
echo "setup_addr_rise_ns = $&setup_addr_rise_ns"
echo "setup_addr_fall_ns = $&setup_addr_fall_ns"
echo "hold_addr_fall_ns = $&hold_addr_fall_ns"
echo "hold_addr_rise_ns = $&hold_addr_rise_ns"
echo "setup_data_rise_ns = $&setup_data_rise_ns"
echo "setup_data_fall_ns = $&setup_data_fall_ns"
echo "hold_data_fall_ns = $&hold_data_fall_ns"
echo "hold_data_rise_ns = $&hold_data_rise_ns"
echo "setup_enable_rise_ns = $&setup_enable_rise_ns"
echo "setup_enable_fall_ns = $&setup_enable_fall_ns"
echo "hold_enable_fall_ns = $&hold_enable_fall_ns"
echo "hold_enable_rise_ns = $&hold_enable_rise_ns"
echo "tsu_addr_ns = $&tsu_addr_ns"
echo "tsu_data_ns = $&tsu_data_ns"
echo "tsu_enable_ns = $&tsu_enable_ns"
echo "th_addr_ns = $&th_addr_ns"
echo "th_data_ns = $&th_data_ns"
echo "th_enable_ns = $&th_enable_ns"
echo "tsu_ns = $&tsu_ns"
echo "th_ns = $&th_ns"
.endc
.end
