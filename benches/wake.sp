* orolinestore wake testbench
* Written by benches/stimulus.py; edit that script, not this file.

.include ../spice/wiring.spice
.include ../spice/bitcell.spice
.include ../spice/rowdec.spice
.include ../spice/wdrv.spice
.include ../spice/rsense.spice
.include ../spice/header.spice
.include ../spice/ctrl.spice
.include ../spice/array.spice
.include ../spice/orolinestore.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vdda=1.8

* KLU: on the macro's matrix it takes a time step several times faster than SPARSE.
* noopiter: the plain Newton start never converges against the stored data, so go
* straight to gmin stepping (the same operating point in half the iterations).
* bypass: a device whose terminal voltages have not moved keeps its last evaluation, as
* most of the idle array's do: a fifth less CPU time, access time within 2 ps.
.options klu noopiter bypass=1

* supplies: the macro's through 1 ohm, the bench buffers' on their own
VSUP VSUP VSS {vdd}
RSUP VSUP VDD 1
VSUPA VSUPA VSS {vdda}
RSUPA VSUPA VDDA 1
VBUF VBUF VSS {vdd}
VGND VSS 0 0

* macro
XDUT CLK WEN WA0 WA1 WA2 WA3 WA4 WA5 WA6 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10
+ DIN11 DIN12 DIN13 DIN14 DIN15 REN RA0 RA1 RA2 RA3 RA4 RA5 RA6 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5
+ DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 READY SLEEP VDD VDDA VSS
+ orolinestore

* each DOUT drives 20 fF and the D pin of a flip-flop
CL0 DOUT0 VSS 20f
XFF0 VSS DOUT0 VSS VSS VBUF VBUF Q0 sky130_fd_sc_hd__dfxtp_1
CL1 DOUT1 VSS 20f
XFF1 VSS DOUT1 VSS VSS VBUF VBUF Q1 sky130_fd_sc_hd__dfxtp_1
CL2 DOUT2 VSS 20f
XFF2 VSS DOUT2 VSS VSS VBUF VBUF Q2 sky130_fd_sc_hd__dfxtp_1
CL3 DOUT3 VSS 20f
XFF3 VSS DOUT3 VSS VSS VBUF VBUF Q3 sky130_fd_sc_hd__dfxtp_1
CL4 DOUT4 VSS 20f
XFF4 VSS DOUT4 VSS VSS VBUF VBUF Q4 sky130_fd_sc_hd__dfxtp_1
CL5 DOUT5 VSS 20f
XFF5 VSS DOUT5 VSS VSS VBUF VBUF Q5 sky130_fd_sc_hd__dfxtp_1
CL6 DOUT6 VSS 20f
XFF6 VSS DOUT6 VSS VSS VBUF VBUF Q6 sky130_fd_sc_hd__dfxtp_1
CL7 DOUT7 VSS 20f
XFF7 VSS DOUT7 VSS VSS VBUF VBUF Q7 sky130_fd_sc_hd__dfxtp_1
CL8 DOUT8 VSS 20f
XFF8 VSS DOUT8 VSS VSS VBUF VBUF Q8 sky130_fd_sc_hd__dfxtp_1
CL9 DOUT9 VSS 20f
XFF9 VSS DOUT9 VSS VSS VBUF VBUF Q9 sky130_fd_sc_hd__dfxtp_1
CL10 DOUT10 VSS 20f
XFF10 VSS DOUT10 VSS VSS VBUF VBUF Q10 sky130_fd_sc_hd__dfxtp_1
CL11 DOUT11 VSS 20f
XFF11 VSS DOUT11 VSS VSS VBUF VBUF Q11 sky130_fd_sc_hd__dfxtp_1
CL12 DOUT12 VSS 20f
XFF12 VSS DOUT12 VSS VSS VBUF VBUF Q12 sky130_fd_sc_hd__dfxtp_1
CL13 DOUT13 VSS 20f
XFF13 VSS DOUT13 VSS VSS VBUF VBUF Q13 sky130_fd_sc_hd__dfxtp_1
CL14 DOUT14 VSS 20f
XFF14 VSS DOUT14 VSS VSS VBUF VBUF Q14 sky130_fd_sc_hd__dfxtp_1
CL15 DOUT15 VSS 20f
XFF15 VSS DOUT15 VSS VSS VBUF VBUF Q15 sky130_fd_sc_hd__dfxtp_1

* pins, through kit buffers on the bench supply
VCLK CLK_SRC VSS pwl( 0 {0*vdd} 18.000n {0*vdd} 18.200n {1*vdd} 26.000n {1*vdd} 26.200n {0*vdd}
+ 34.000n {0*vdd} 34.200n {1*vdd} 42.000n {1*vdd} 42.200n {0*vdd} )
XBCLK CLK_SRC VSS VSS VBUF VBUF CLK sky130_fd_sc_hd__buf_2
VWEN WEN_SRC VSS pwl( 0 {0*vdd} )
XBWEN WEN_SRC VSS VSS VBUF VBUF WEN sky130_fd_sc_hd__buf_2
VWA0 WA0_SRC VSS pwl( 0 {0*vdd} )
XBWA0 WA0_SRC VSS VSS VBUF VBUF WA0 sky130_fd_sc_hd__buf_2
VWA1 WA1_SRC VSS pwl( 0 {0*vdd} )
XBWA1 WA1_SRC VSS VSS VBUF VBUF WA1 sky130_fd_sc_hd__buf_2
VWA2 WA2_SRC VSS pwl( 0 {0*vdd} )
XBWA2 WA2_SRC VSS VSS VBUF VBUF WA2 sky130_fd_sc_hd__buf_2
VWA3 WA3_SRC VSS pwl( 0 {0*vdd} )
XBWA3 WA3_SRC VSS VSS VBUF VBUF WA3 sky130_fd_sc_hd__buf_2
VWA4 WA4_SRC VSS pwl( 0 {0*vdd} )
XBWA4 WA4_SRC VSS VSS VBUF VBUF WA4 sky130_fd_sc_hd__buf_2
VWA5 WA5_SRC VSS pwl( 0 {0*vdd} )
XBWA5 WA5_SRC VSS VSS VBUF VBUF WA5 sky130_fd_sc_hd__buf_2
VWA6 WA6_SRC VSS pwl( 0 {0*vdd} )
XBWA6 WA6_SRC VSS VSS VBUF VBUF WA6 sky130_fd_sc_hd__buf_2
VDIN0 DIN0_SRC VSS pwl( 0 {0*vdd} )
XBDIN0 DIN0_SRC VSS VSS VBUF VBUF DIN0 sky130_fd_sc_hd__buf_2
VDIN1 DIN1_SRC VSS pwl( 0 {0*vdd} )
XBDIN1 DIN1_SRC VSS VSS VBUF VBUF DIN1 sky130_fd_sc_hd__buf_2
VDIN2 DIN2_SRC VSS pwl( 0 {0*vdd} )
XBDIN2 DIN2_SRC VSS VSS VBUF VBUF DIN2 sky130_fd_sc_hd__buf_2
VDIN3 DIN3_SRC VSS pwl( 0 {0*vdd} )
XBDIN3 DIN3_SRC VSS VSS VBUF VBUF DIN3 sky130_fd_sc_hd__buf_2
VDIN4 DIN4_SRC VSS pwl( 0 {0*vdd} )
XBDIN4 DIN4_SRC VSS VSS VBUF VBUF DIN4 sky130_fd_sc_hd__buf_2
VDIN5 DIN5_SRC VSS pwl( 0 {0*vdd} )
XBDIN5 DIN5_SRC VSS VSS VBUF VBUF DIN5 sky130_fd_sc_hd__buf_2
VDIN6 DIN6_SRC VSS pwl( 0 {0*vdd} )
XBDIN6 DIN6_SRC VSS VSS VBUF VBUF DIN6 sky130_fd_sc_hd__buf_2
VDIN7 DIN7_SRC VSS pwl( 0 {0*vdd} )
XBDIN7 DIN7_SRC VSS VSS VBUF VBUF DIN7 sky130_fd_sc_hd__buf_2
VDIN8 DIN8_SRC VSS pwl( 0 {0*vdd} )
XBDIN8 DIN8_SRC VSS VSS VBUF VBUF DIN8 sky130_fd_sc_hd__buf_2
VDIN9 DIN9_SRC VSS pwl( 0 {0*vdd} )
XBDIN9 DIN9_SRC VSS VSS VBUF VBUF DIN9 sky130_fd_sc_hd__buf_2
VDIN10 DIN10_SRC VSS pwl( 0 {0*vdd} )
XBDIN10 DIN10_SRC VSS VSS VBUF VBUF DIN10 sky130_fd_sc_hd__buf_2
VDIN11 DIN11_SRC VSS pwl( 0 {0*vdd} )
XBDIN11 DIN11_SRC VSS VSS VBUF VBUF DIN11 sky130_fd_sc_hd__buf_2
VDIN12 DIN12_SRC VSS pwl( 0 {0*vdd} )
XBDIN12 DIN12_SRC VSS VSS VBUF VBUF DIN12 sky130_fd_sc_hd__buf_2
VDIN13 DIN13_SRC VSS pwl( 0 {0*vdd} )
XBDIN13 DIN13_SRC VSS VSS VBUF VBUF DIN13 sky130_fd_sc_hd__buf_2
VDIN14 DIN14_SRC VSS pwl( 0 {0*vdd} )
XBDIN14 DIN14_SRC VSS VSS VBUF VBUF DIN14 sky130_fd_sc_hd__buf_2
VDIN15 DIN15_SRC VSS pwl( 0 {0*vdd} )
XBDIN15 DIN15_SRC VSS VSS VBUF VBUF DIN15 sky130_fd_sc_hd__buf_2
VREN REN_SRC VSS pwl( 0 {0*vdd} 0.500n {0*vdd} 0.700n {1*vdd} )
XBREN REN_SRC VSS VSS VBUF VBUF REN sky130_fd_sc_hd__buf_2
VRA0 RA0_SRC VSS pwl( 0 {0*vdd} 0.500n {0*vdd} 0.700n {1*vdd} 18.500n {1*vdd} 18.700n {0*vdd} )
XBRA0 RA0_SRC VSS VSS VBUF VBUF RA0 sky130_fd_sc_hd__buf_2
VRA1 RA1_SRC VSS pwl( 0 {0*vdd} 0.500n {0*vdd} 0.700n {1*vdd} 18.500n {1*vdd} 18.700n {0*vdd} )
XBRA1 RA1_SRC VSS VSS VBUF VBUF RA1 sky130_fd_sc_hd__buf_2
VRA2 RA2_SRC VSS pwl( 0 {0*vdd} 0.500n {0*vdd} 0.700n {1*vdd} )
XBRA2 RA2_SRC VSS VSS VBUF VBUF RA2 sky130_fd_sc_hd__buf_2
VRA3 RA3_SRC VSS pwl( 0 {0*vdd} 0.500n {0*vdd} 0.700n {1*vdd} 18.500n {1*vdd} 18.700n {0*vdd} )
XBRA3 RA3_SRC VSS VSS VBUF VBUF RA3 sky130_fd_sc_hd__buf_2
VRA4 RA4_SRC VSS pwl( 0 {0*vdd} 0.500n {0*vdd} 0.700n {1*vdd} 18.500n {1*vdd} 18.700n {0*vdd} )
XBRA4 RA4_SRC VSS VSS VBUF VBUF RA4 sky130_fd_sc_hd__buf_2
VRA5 RA5_SRC VSS pwl( 0 {0*vdd} 0.500n {0*vdd} 0.700n {1*vdd} 18.500n {1*vdd} 18.700n {0*vdd} )
XBRA5 RA5_SRC VSS VSS VBUF VBUF RA5 sky130_fd_sc_hd__buf_2
VRA6 RA6_SRC VSS pwl( 0 {0*vdd} 0.500n {0*vdd} 0.700n {1*vdd} 18.500n {1*vdd} 18.700n {0*vdd} )
XBRA6 RA6_SRC VSS VSS VBUF VBUF RA6 sky130_fd_sc_hd__buf_2
VSLEEP SLEEP_SRC VSS pwl( 0 {1*vdd} 3.000n {1*vdd} 3.200n {0*vdd} )
XBSLEEP SLEEP_SRC VSS VSS VBUF VBUF SLEEP sky130_fd_sc_hd__buf_2

* stored data, held in the operating point
BSET0_14q 0 xdut.xarray.xr0c14.q I = ({0*vdda} - v(xdut.xarray.xr0c14.q))*1m*max(0, 1 - time/100p)
BSET0_14qb 0 xdut.xarray.xr0c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr0c14.qb))*1m*max(0, 1 - time/100p)
BSET1_14q 0 xdut.xarray.xr1c14.q I = ({0*vdda} - v(xdut.xarray.xr1c14.q))*1m*max(0, 1 - time/100p)
BSET1_14qb 0 xdut.xarray.xr1c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr1c14.qb))*1m*max(0, 1 - time/100p)
BSET2_14q 0 xdut.xarray.xr2c14.q I = ({0*vdda} - v(xdut.xarray.xr2c14.q))*1m*max(0, 1 - time/100p)
BSET2_14qb 0 xdut.xarray.xr2c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr2c14.qb))*1m*max(0, 1 - time/100p)
BSET3_14q 0 xdut.xarray.xr3c14.q I = ({0*vdda} - v(xdut.xarray.xr3c14.q))*1m*max(0, 1 - time/100p)
BSET3_14qb 0 xdut.xarray.xr3c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr3c14.qb))*1m*max(0, 1 - time/100p)
BSET4_14q 0 xdut.xarray.xr4c14.q I = ({0*vdda} - v(xdut.xarray.xr4c14.q))*1m*max(0, 1 - time/100p)
BSET4_14qb 0 xdut.xarray.xr4c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr4c14.qb))*1m*max(0, 1 - time/100p)
BSET5_14q 0 xdut.xarray.xr5c14.q I = ({0*vdda} - v(xdut.xarray.xr5c14.q))*1m*max(0, 1 - time/100p)
BSET5_14qb 0 xdut.xarray.xr5c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr5c14.qb))*1m*max(0, 1 - time/100p)
BSET6_14q 0 xdut.xarray.xr6c14.q I = ({0*vdda} - v(xdut.xarray.xr6c14.q))*1m*max(0, 1 - time/100p)
BSET6_14qb 0 xdut.xarray.xr6c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr6c14.qb))*1m*max(0, 1 - time/100p)
BSET7_14q 0 xdut.xarray.xr7c14.q I = ({0*vdda} - v(xdut.xarray.xr7c14.q))*1m*max(0, 1 - time/100p)
BSET7_14qb 0 xdut.xarray.xr7c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr7c14.qb))*1m*max(0, 1 - time/100p)
BSET8_14q 0 xdut.xarray.xr8c14.q I = ({0*vdda} - v(xdut.xarray.xr8c14.q))*1m*max(0, 1 - time/100p)
BSET8_14qb 0 xdut.xarray.xr8c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr8c14.qb))*1m*max(0, 1 - time/100p)
BSET9_14q 0 xdut.xarray.xr9c14.q I = ({0*vdda} - v(xdut.xarray.xr9c14.q))*1m*max(0, 1 - time/100p)
BSET9_14qb 0 xdut.xarray.xr9c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr9c14.qb))*1m*max(0, 1 - time/100p)
BSET10_14q 0 xdut.xarray.xr10c14.q I = ({0*vdda} - v(xdut.xarray.xr10c14.q))*1m*max(0, 1 - time/100p)
BSET10_14qb 0 xdut.xarray.xr10c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr10c14.qb))*1m*max(0, 1 - time/100p)
BSET11_14q 0 xdut.xarray.xr11c14.q I = ({0*vdda} - v(xdut.xarray.xr11c14.q))*1m*max(0, 1 - time/100p)
BSET11_14qb 0 xdut.xarray.xr11c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr11c14.qb))*1m*max(0, 1 - time/100p)
BSET12_14q 0 xdut.xarray.xr12c14.q I = ({0*vdda} - v(xdut.xarray.xr12c14.q))*1m*max(0, 1 - time/100p)
BSET12_14qb 0 xdut.xarray.xr12c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr12c14.qb))*1m*max(0, 1 - time/100p)
BSET13_14q 0 xdut.xarray.xr13c14.q I = ({0*vdda} - v(xdut.xarray.xr13c14.q))*1m*max(0, 1 - time/100p)
BSET13_14qb 0 xdut.xarray.xr13c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr13c14.qb))*1m*max(0, 1 - time/100p)
BSET14_14q 0 xdut.xarray.xr14c14.q I = ({0*vdda} - v(xdut.xarray.xr14c14.q))*1m*max(0, 1 - time/100p)
BSET14_14qb 0 xdut.xarray.xr14c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr14c14.qb))*1m*max(0, 1 - time/100p)
BSET15_14q 0 xdut.xarray.xr15c14.q I = ({0*vdda} - v(xdut.xarray.xr15c14.q))*1m*max(0, 1 - time/100p)
BSET15_14qb 0 xdut.xarray.xr15c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr15c14.qb))*1m*max(0, 1 - time/100p)
BSET16_14q 0 xdut.xarray.xr16c14.q I = ({0*vdda} - v(xdut.xarray.xr16c14.q))*1m*max(0, 1 - time/100p)
BSET16_14qb 0 xdut.xarray.xr16c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr16c14.qb))*1m*max(0, 1 - time/100p)
BSET17_14q 0 xdut.xarray.xr17c14.q I = ({0*vdda} - v(xdut.xarray.xr17c14.q))*1m*max(0, 1 - time/100p)
BSET17_14qb 0 xdut.xarray.xr17c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr17c14.qb))*1m*max(0, 1 - time/100p)
BSET18_14q 0 xdut.xarray.xr18c14.q I = ({0*vdda} - v(xdut.xarray.xr18c14.q))*1m*max(0, 1 - time/100p)
BSET18_14qb 0 xdut.xarray.xr18c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr18c14.qb))*1m*max(0, 1 - time/100p)
BSET19_14q 0 xdut.xarray.xr19c14.q I = ({0*vdda} - v(xdut.xarray.xr19c14.q))*1m*max(0, 1 - time/100p)
BSET19_14qb 0 xdut.xarray.xr19c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr19c14.qb))*1m*max(0, 1 - time/100p)
BSET20_14q 0 xdut.xarray.xr20c14.q I = ({0*vdda} - v(xdut.xarray.xr20c14.q))*1m*max(0, 1 - time/100p)
BSET20_14qb 0 xdut.xarray.xr20c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr20c14.qb))*1m*max(0, 1 - time/100p)
BSET21_14q 0 xdut.xarray.xr21c14.q I = ({0*vdda} - v(xdut.xarray.xr21c14.q))*1m*max(0, 1 - time/100p)
BSET21_14qb 0 xdut.xarray.xr21c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr21c14.qb))*1m*max(0, 1 - time/100p)
BSET22_14q 0 xdut.xarray.xr22c14.q I = ({0*vdda} - v(xdut.xarray.xr22c14.q))*1m*max(0, 1 - time/100p)
BSET22_14qb 0 xdut.xarray.xr22c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr22c14.qb))*1m*max(0, 1 - time/100p)
BSET23_14q 0 xdut.xarray.xr23c14.q I = ({0*vdda} - v(xdut.xarray.xr23c14.q))*1m*max(0, 1 - time/100p)
BSET23_14qb 0 xdut.xarray.xr23c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr23c14.qb))*1m*max(0, 1 - time/100p)
BSET24_14q 0 xdut.xarray.xr24c14.q I = ({0*vdda} - v(xdut.xarray.xr24c14.q))*1m*max(0, 1 - time/100p)
BSET24_14qb 0 xdut.xarray.xr24c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr24c14.qb))*1m*max(0, 1 - time/100p)
BSET25_14q 0 xdut.xarray.xr25c14.q I = ({0*vdda} - v(xdut.xarray.xr25c14.q))*1m*max(0, 1 - time/100p)
BSET25_14qb 0 xdut.xarray.xr25c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr25c14.qb))*1m*max(0, 1 - time/100p)
BSET26_14q 0 xdut.xarray.xr26c14.q I = ({0*vdda} - v(xdut.xarray.xr26c14.q))*1m*max(0, 1 - time/100p)
BSET26_14qb 0 xdut.xarray.xr26c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr26c14.qb))*1m*max(0, 1 - time/100p)
BSET27_14q 0 xdut.xarray.xr27c14.q I = ({0*vdda} - v(xdut.xarray.xr27c14.q))*1m*max(0, 1 - time/100p)
BSET27_14qb 0 xdut.xarray.xr27c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr27c14.qb))*1m*max(0, 1 - time/100p)
BSET28_14q 0 xdut.xarray.xr28c14.q I = ({0*vdda} - v(xdut.xarray.xr28c14.q))*1m*max(0, 1 - time/100p)
BSET28_14qb 0 xdut.xarray.xr28c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr28c14.qb))*1m*max(0, 1 - time/100p)
BSET29_14q 0 xdut.xarray.xr29c14.q I = ({0*vdda} - v(xdut.xarray.xr29c14.q))*1m*max(0, 1 - time/100p)
BSET29_14qb 0 xdut.xarray.xr29c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr29c14.qb))*1m*max(0, 1 - time/100p)
BSET30_14q 0 xdut.xarray.xr30c14.q I = ({0*vdda} - v(xdut.xarray.xr30c14.q))*1m*max(0, 1 - time/100p)
BSET30_14qb 0 xdut.xarray.xr30c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr30c14.qb))*1m*max(0, 1 - time/100p)
BSET31_14q 0 xdut.xarray.xr31c14.q I = ({0*vdda} - v(xdut.xarray.xr31c14.q))*1m*max(0, 1 - time/100p)
BSET31_14qb 0 xdut.xarray.xr31c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr31c14.qb))*1m*max(0, 1 - time/100p)
BSET32_14q 0 xdut.xarray.xr32c14.q I = ({0*vdda} - v(xdut.xarray.xr32c14.q))*1m*max(0, 1 - time/100p)
BSET32_14qb 0 xdut.xarray.xr32c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr32c14.qb))*1m*max(0, 1 - time/100p)
BSET33_14q 0 xdut.xarray.xr33c14.q I = ({0*vdda} - v(xdut.xarray.xr33c14.q))*1m*max(0, 1 - time/100p)
BSET33_14qb 0 xdut.xarray.xr33c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr33c14.qb))*1m*max(0, 1 - time/100p)
BSET34_14q 0 xdut.xarray.xr34c14.q I = ({0*vdda} - v(xdut.xarray.xr34c14.q))*1m*max(0, 1 - time/100p)
BSET34_14qb 0 xdut.xarray.xr34c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr34c14.qb))*1m*max(0, 1 - time/100p)
BSET35_14q 0 xdut.xarray.xr35c14.q I = ({0*vdda} - v(xdut.xarray.xr35c14.q))*1m*max(0, 1 - time/100p)
BSET35_14qb 0 xdut.xarray.xr35c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr35c14.qb))*1m*max(0, 1 - time/100p)
BSET36_14q 0 xdut.xarray.xr36c14.q I = ({0*vdda} - v(xdut.xarray.xr36c14.q))*1m*max(0, 1 - time/100p)
BSET36_14qb 0 xdut.xarray.xr36c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr36c14.qb))*1m*max(0, 1 - time/100p)
BSET37_14q 0 xdut.xarray.xr37c14.q I = ({0*vdda} - v(xdut.xarray.xr37c14.q))*1m*max(0, 1 - time/100p)
BSET37_14qb 0 xdut.xarray.xr37c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr37c14.qb))*1m*max(0, 1 - time/100p)
BSET38_14q 0 xdut.xarray.xr38c14.q I = ({0*vdda} - v(xdut.xarray.xr38c14.q))*1m*max(0, 1 - time/100p)
BSET38_14qb 0 xdut.xarray.xr38c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr38c14.qb))*1m*max(0, 1 - time/100p)
BSET39_14q 0 xdut.xarray.xr39c14.q I = ({0*vdda} - v(xdut.xarray.xr39c14.q))*1m*max(0, 1 - time/100p)
BSET39_14qb 0 xdut.xarray.xr39c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr39c14.qb))*1m*max(0, 1 - time/100p)
BSET40_14q 0 xdut.xarray.xr40c14.q I = ({0*vdda} - v(xdut.xarray.xr40c14.q))*1m*max(0, 1 - time/100p)
BSET40_14qb 0 xdut.xarray.xr40c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr40c14.qb))*1m*max(0, 1 - time/100p)
BSET41_14q 0 xdut.xarray.xr41c14.q I = ({0*vdda} - v(xdut.xarray.xr41c14.q))*1m*max(0, 1 - time/100p)
BSET41_14qb 0 xdut.xarray.xr41c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr41c14.qb))*1m*max(0, 1 - time/100p)
BSET42_14q 0 xdut.xarray.xr42c14.q I = ({0*vdda} - v(xdut.xarray.xr42c14.q))*1m*max(0, 1 - time/100p)
BSET42_14qb 0 xdut.xarray.xr42c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr42c14.qb))*1m*max(0, 1 - time/100p)
BSET43_14q 0 xdut.xarray.xr43c14.q I = ({0*vdda} - v(xdut.xarray.xr43c14.q))*1m*max(0, 1 - time/100p)
BSET43_14qb 0 xdut.xarray.xr43c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr43c14.qb))*1m*max(0, 1 - time/100p)
BSET44_14q 0 xdut.xarray.xr44c14.q I = ({0*vdda} - v(xdut.xarray.xr44c14.q))*1m*max(0, 1 - time/100p)
BSET44_14qb 0 xdut.xarray.xr44c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr44c14.qb))*1m*max(0, 1 - time/100p)
BSET45_14q 0 xdut.xarray.xr45c14.q I = ({0*vdda} - v(xdut.xarray.xr45c14.q))*1m*max(0, 1 - time/100p)
BSET45_14qb 0 xdut.xarray.xr45c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr45c14.qb))*1m*max(0, 1 - time/100p)
BSET46_14q 0 xdut.xarray.xr46c14.q I = ({0*vdda} - v(xdut.xarray.xr46c14.q))*1m*max(0, 1 - time/100p)
BSET46_14qb 0 xdut.xarray.xr46c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr46c14.qb))*1m*max(0, 1 - time/100p)
BSET47_14q 0 xdut.xarray.xr47c14.q I = ({0*vdda} - v(xdut.xarray.xr47c14.q))*1m*max(0, 1 - time/100p)
BSET47_14qb 0 xdut.xarray.xr47c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr47c14.qb))*1m*max(0, 1 - time/100p)
BSET48_14q 0 xdut.xarray.xr48c14.q I = ({0*vdda} - v(xdut.xarray.xr48c14.q))*1m*max(0, 1 - time/100p)
BSET48_14qb 0 xdut.xarray.xr48c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr48c14.qb))*1m*max(0, 1 - time/100p)
BSET49_14q 0 xdut.xarray.xr49c14.q I = ({0*vdda} - v(xdut.xarray.xr49c14.q))*1m*max(0, 1 - time/100p)
BSET49_14qb 0 xdut.xarray.xr49c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr49c14.qb))*1m*max(0, 1 - time/100p)
BSET50_14q 0 xdut.xarray.xr50c14.q I = ({0*vdda} - v(xdut.xarray.xr50c14.q))*1m*max(0, 1 - time/100p)
BSET50_14qb 0 xdut.xarray.xr50c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr50c14.qb))*1m*max(0, 1 - time/100p)
BSET51_14q 0 xdut.xarray.xr51c14.q I = ({0*vdda} - v(xdut.xarray.xr51c14.q))*1m*max(0, 1 - time/100p)
BSET51_14qb 0 xdut.xarray.xr51c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr51c14.qb))*1m*max(0, 1 - time/100p)
BSET52_14q 0 xdut.xarray.xr52c14.q I = ({0*vdda} - v(xdut.xarray.xr52c14.q))*1m*max(0, 1 - time/100p)
BSET52_14qb 0 xdut.xarray.xr52c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr52c14.qb))*1m*max(0, 1 - time/100p)
BSET53_14q 0 xdut.xarray.xr53c14.q I = ({0*vdda} - v(xdut.xarray.xr53c14.q))*1m*max(0, 1 - time/100p)
BSET53_14qb 0 xdut.xarray.xr53c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr53c14.qb))*1m*max(0, 1 - time/100p)
BSET54_14q 0 xdut.xarray.xr54c14.q I = ({0*vdda} - v(xdut.xarray.xr54c14.q))*1m*max(0, 1 - time/100p)
BSET54_14qb 0 xdut.xarray.xr54c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr54c14.qb))*1m*max(0, 1 - time/100p)
BSET55_14q 0 xdut.xarray.xr55c14.q I = ({0*vdda} - v(xdut.xarray.xr55c14.q))*1m*max(0, 1 - time/100p)
BSET55_14qb 0 xdut.xarray.xr55c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr55c14.qb))*1m*max(0, 1 - time/100p)
BSET56_14q 0 xdut.xarray.xr56c14.q I = ({0*vdda} - v(xdut.xarray.xr56c14.q))*1m*max(0, 1 - time/100p)
BSET56_14qb 0 xdut.xarray.xr56c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr56c14.qb))*1m*max(0, 1 - time/100p)
BSET57_14q 0 xdut.xarray.xr57c14.q I = ({0*vdda} - v(xdut.xarray.xr57c14.q))*1m*max(0, 1 - time/100p)
BSET57_14qb 0 xdut.xarray.xr57c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr57c14.qb))*1m*max(0, 1 - time/100p)
BSET58_14q 0 xdut.xarray.xr58c14.q I = ({0*vdda} - v(xdut.xarray.xr58c14.q))*1m*max(0, 1 - time/100p)
BSET58_14qb 0 xdut.xarray.xr58c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr58c14.qb))*1m*max(0, 1 - time/100p)
BSET59_14q 0 xdut.xarray.xr59c14.q I = ({0*vdda} - v(xdut.xarray.xr59c14.q))*1m*max(0, 1 - time/100p)
BSET59_14qb 0 xdut.xarray.xr59c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr59c14.qb))*1m*max(0, 1 - time/100p)
BSET60_14q 0 xdut.xarray.xr60c14.q I = ({0*vdda} - v(xdut.xarray.xr60c14.q))*1m*max(0, 1 - time/100p)
BSET60_14qb 0 xdut.xarray.xr60c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr60c14.qb))*1m*max(0, 1 - time/100p)
BSET61_14q 0 xdut.xarray.xr61c14.q I = ({0*vdda} - v(xdut.xarray.xr61c14.q))*1m*max(0, 1 - time/100p)
BSET61_14qb 0 xdut.xarray.xr61c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr61c14.qb))*1m*max(0, 1 - time/100p)
BSET62_14q 0 xdut.xarray.xr62c14.q I = ({0*vdda} - v(xdut.xarray.xr62c14.q))*1m*max(0, 1 - time/100p)
BSET62_14qb 0 xdut.xarray.xr62c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr62c14.qb))*1m*max(0, 1 - time/100p)
BSET63_14q 0 xdut.xarray.xr63c14.q I = ({0*vdda} - v(xdut.xarray.xr63c14.q))*1m*max(0, 1 - time/100p)
BSET63_14qb 0 xdut.xarray.xr63c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr63c14.qb))*1m*max(0, 1 - time/100p)
BSET64_14q 0 xdut.xarray.xr64c14.q I = ({0*vdda} - v(xdut.xarray.xr64c14.q))*1m*max(0, 1 - time/100p)
BSET64_14qb 0 xdut.xarray.xr64c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr64c14.qb))*1m*max(0, 1 - time/100p)
BSET65_14q 0 xdut.xarray.xr65c14.q I = ({0*vdda} - v(xdut.xarray.xr65c14.q))*1m*max(0, 1 - time/100p)
BSET65_14qb 0 xdut.xarray.xr65c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr65c14.qb))*1m*max(0, 1 - time/100p)
BSET66_14q 0 xdut.xarray.xr66c14.q I = ({0*vdda} - v(xdut.xarray.xr66c14.q))*1m*max(0, 1 - time/100p)
BSET66_14qb 0 xdut.xarray.xr66c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr66c14.qb))*1m*max(0, 1 - time/100p)
BSET67_14q 0 xdut.xarray.xr67c14.q I = ({0*vdda} - v(xdut.xarray.xr67c14.q))*1m*max(0, 1 - time/100p)
BSET67_14qb 0 xdut.xarray.xr67c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr67c14.qb))*1m*max(0, 1 - time/100p)
BSET68_14q 0 xdut.xarray.xr68c14.q I = ({0*vdda} - v(xdut.xarray.xr68c14.q))*1m*max(0, 1 - time/100p)
BSET68_14qb 0 xdut.xarray.xr68c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr68c14.qb))*1m*max(0, 1 - time/100p)
BSET69_14q 0 xdut.xarray.xr69c14.q I = ({0*vdda} - v(xdut.xarray.xr69c14.q))*1m*max(0, 1 - time/100p)
BSET69_14qb 0 xdut.xarray.xr69c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr69c14.qb))*1m*max(0, 1 - time/100p)
BSET70_14q 0 xdut.xarray.xr70c14.q I = ({0*vdda} - v(xdut.xarray.xr70c14.q))*1m*max(0, 1 - time/100p)
BSET70_14qb 0 xdut.xarray.xr70c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr70c14.qb))*1m*max(0, 1 - time/100p)
BSET71_14q 0 xdut.xarray.xr71c14.q I = ({0*vdda} - v(xdut.xarray.xr71c14.q))*1m*max(0, 1 - time/100p)
BSET71_14qb 0 xdut.xarray.xr71c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr71c14.qb))*1m*max(0, 1 - time/100p)
BSET72_14q 0 xdut.xarray.xr72c14.q I = ({0*vdda} - v(xdut.xarray.xr72c14.q))*1m*max(0, 1 - time/100p)
BSET72_14qb 0 xdut.xarray.xr72c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr72c14.qb))*1m*max(0, 1 - time/100p)
BSET73_14q 0 xdut.xarray.xr73c14.q I = ({0*vdda} - v(xdut.xarray.xr73c14.q))*1m*max(0, 1 - time/100p)
BSET73_14qb 0 xdut.xarray.xr73c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr73c14.qb))*1m*max(0, 1 - time/100p)
BSET74_14q 0 xdut.xarray.xr74c14.q I = ({0*vdda} - v(xdut.xarray.xr74c14.q))*1m*max(0, 1 - time/100p)
BSET74_14qb 0 xdut.xarray.xr74c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr74c14.qb))*1m*max(0, 1 - time/100p)
BSET75_14q 0 xdut.xarray.xr75c14.q I = ({0*vdda} - v(xdut.xarray.xr75c14.q))*1m*max(0, 1 - time/100p)
BSET75_14qb 0 xdut.xarray.xr75c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr75c14.qb))*1m*max(0, 1 - time/100p)
BSET76_14q 0 xdut.xarray.xr76c14.q I = ({0*vdda} - v(xdut.xarray.xr76c14.q))*1m*max(0, 1 - time/100p)
BSET76_14qb 0 xdut.xarray.xr76c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr76c14.qb))*1m*max(0, 1 - time/100p)
BSET77_14q 0 xdut.xarray.xr77c14.q I = ({0*vdda} - v(xdut.xarray.xr77c14.q))*1m*max(0, 1 - time/100p)
BSET77_14qb 0 xdut.xarray.xr77c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr77c14.qb))*1m*max(0, 1 - time/100p)
BSET78_14q 0 xdut.xarray.xr78c14.q I = ({0*vdda} - v(xdut.xarray.xr78c14.q))*1m*max(0, 1 - time/100p)
BSET78_14qb 0 xdut.xarray.xr78c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr78c14.qb))*1m*max(0, 1 - time/100p)
BSET79_14q 0 xdut.xarray.xr79c14.q I = ({0*vdda} - v(xdut.xarray.xr79c14.q))*1m*max(0, 1 - time/100p)
BSET79_14qb 0 xdut.xarray.xr79c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr79c14.qb))*1m*max(0, 1 - time/100p)
BSET80_14q 0 xdut.xarray.xr80c14.q I = ({0*vdda} - v(xdut.xarray.xr80c14.q))*1m*max(0, 1 - time/100p)
BSET80_14qb 0 xdut.xarray.xr80c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr80c14.qb))*1m*max(0, 1 - time/100p)
BSET81_14q 0 xdut.xarray.xr81c14.q I = ({0*vdda} - v(xdut.xarray.xr81c14.q))*1m*max(0, 1 - time/100p)
BSET81_14qb 0 xdut.xarray.xr81c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr81c14.qb))*1m*max(0, 1 - time/100p)
BSET82_14q 0 xdut.xarray.xr82c14.q I = ({0*vdda} - v(xdut.xarray.xr82c14.q))*1m*max(0, 1 - time/100p)
BSET82_14qb 0 xdut.xarray.xr82c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr82c14.qb))*1m*max(0, 1 - time/100p)
BSET83_14q 0 xdut.xarray.xr83c14.q I = ({0*vdda} - v(xdut.xarray.xr83c14.q))*1m*max(0, 1 - time/100p)
BSET83_14qb 0 xdut.xarray.xr83c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr83c14.qb))*1m*max(0, 1 - time/100p)
BSET84_14q 0 xdut.xarray.xr84c14.q I = ({0*vdda} - v(xdut.xarray.xr84c14.q))*1m*max(0, 1 - time/100p)
BSET84_14qb 0 xdut.xarray.xr84c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr84c14.qb))*1m*max(0, 1 - time/100p)
BSET85_14q 0 xdut.xarray.xr85c14.q I = ({0*vdda} - v(xdut.xarray.xr85c14.q))*1m*max(0, 1 - time/100p)
BSET85_14qb 0 xdut.xarray.xr85c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr85c14.qb))*1m*max(0, 1 - time/100p)
BSET86_14q 0 xdut.xarray.xr86c14.q I = ({0*vdda} - v(xdut.xarray.xr86c14.q))*1m*max(0, 1 - time/100p)
BSET86_14qb 0 xdut.xarray.xr86c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr86c14.qb))*1m*max(0, 1 - time/100p)
BSET87_14q 0 xdut.xarray.xr87c14.q I = ({0*vdda} - v(xdut.xarray.xr87c14.q))*1m*max(0, 1 - time/100p)
BSET87_14qb 0 xdut.xarray.xr87c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr87c14.qb))*1m*max(0, 1 - time/100p)
BSET88_14q 0 xdut.xarray.xr88c14.q I = ({0*vdda} - v(xdut.xarray.xr88c14.q))*1m*max(0, 1 - time/100p)
BSET88_14qb 0 xdut.xarray.xr88c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr88c14.qb))*1m*max(0, 1 - time/100p)
BSET89_14q 0 xdut.xarray.xr89c14.q I = ({0*vdda} - v(xdut.xarray.xr89c14.q))*1m*max(0, 1 - time/100p)
BSET89_14qb 0 xdut.xarray.xr89c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr89c14.qb))*1m*max(0, 1 - time/100p)
BSET90_14q 0 xdut.xarray.xr90c14.q I = ({0*vdda} - v(xdut.xarray.xr90c14.q))*1m*max(0, 1 - time/100p)
BSET90_14qb 0 xdut.xarray.xr90c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr90c14.qb))*1m*max(0, 1 - time/100p)
BSET91_14q 0 xdut.xarray.xr91c14.q I = ({0*vdda} - v(xdut.xarray.xr91c14.q))*1m*max(0, 1 - time/100p)
BSET91_14qb 0 xdut.xarray.xr91c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr91c14.qb))*1m*max(0, 1 - time/100p)
BSET92_14q 0 xdut.xarray.xr92c14.q I = ({0*vdda} - v(xdut.xarray.xr92c14.q))*1m*max(0, 1 - time/100p)
BSET92_14qb 0 xdut.xarray.xr92c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr92c14.qb))*1m*max(0, 1 - time/100p)
BSET93_14q 0 xdut.xarray.xr93c14.q I = ({0*vdda} - v(xdut.xarray.xr93c14.q))*1m*max(0, 1 - time/100p)
BSET93_14qb 0 xdut.xarray.xr93c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr93c14.qb))*1m*max(0, 1 - time/100p)
BSET94_14q 0 xdut.xarray.xr94c14.q I = ({0*vdda} - v(xdut.xarray.xr94c14.q))*1m*max(0, 1 - time/100p)
BSET94_14qb 0 xdut.xarray.xr94c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr94c14.qb))*1m*max(0, 1 - time/100p)
BSET95_14q 0 xdut.xarray.xr95c14.q I = ({0*vdda} - v(xdut.xarray.xr95c14.q))*1m*max(0, 1 - time/100p)
BSET95_14qb 0 xdut.xarray.xr95c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr95c14.qb))*1m*max(0, 1 - time/100p)
BSET96_14q 0 xdut.xarray.xr96c14.q I = ({0*vdda} - v(xdut.xarray.xr96c14.q))*1m*max(0, 1 - time/100p)
BSET96_14qb 0 xdut.xarray.xr96c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr96c14.qb))*1m*max(0, 1 - time/100p)
BSET97_14q 0 xdut.xarray.xr97c14.q I = ({0*vdda} - v(xdut.xarray.xr97c14.q))*1m*max(0, 1 - time/100p)
BSET97_14qb 0 xdut.xarray.xr97c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr97c14.qb))*1m*max(0, 1 - time/100p)
BSET98_14q 0 xdut.xarray.xr98c14.q I = ({0*vdda} - v(xdut.xarray.xr98c14.q))*1m*max(0, 1 - time/100p)
BSET98_14qb 0 xdut.xarray.xr98c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr98c14.qb))*1m*max(0, 1 - time/100p)
BSET99_14q 0 xdut.xarray.xr99c14.q I = ({0*vdda} - v(xdut.xarray.xr99c14.q))*1m*max(0, 1 - time/100p)
BSET99_14qb 0 xdut.xarray.xr99c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr99c14.qb))*1m*max(0, 1 - time/100p)
BSET100_14q 0 xdut.xarray.xr100c14.q I = ({0*vdda} - v(xdut.xarray.xr100c14.q))*1m*max(0, 1 - time/100p)
BSET100_14qb 0 xdut.xarray.xr100c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr100c14.qb))*1m*max(0, 1 - time/100p)
BSET101_14q 0 xdut.xarray.xr101c14.q I = ({0*vdda} - v(xdut.xarray.xr101c14.q))*1m*max(0, 1 - time/100p)
BSET101_14qb 0 xdut.xarray.xr101c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr101c14.qb))*1m*max(0, 1 - time/100p)
BSET102_14q 0 xdut.xarray.xr102c14.q I = ({0*vdda} - v(xdut.xarray.xr102c14.q))*1m*max(0, 1 - time/100p)
BSET102_14qb 0 xdut.xarray.xr102c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr102c14.qb))*1m*max(0, 1 - time/100p)
BSET103_14q 0 xdut.xarray.xr103c14.q I = ({0*vdda} - v(xdut.xarray.xr103c14.q))*1m*max(0, 1 - time/100p)
BSET103_14qb 0 xdut.xarray.xr103c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr103c14.qb))*1m*max(0, 1 - time/100p)
BSET104_14q 0 xdut.xarray.xr104c14.q I = ({0*vdda} - v(xdut.xarray.xr104c14.q))*1m*max(0, 1 - time/100p)
BSET104_14qb 0 xdut.xarray.xr104c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr104c14.qb))*1m*max(0, 1 - time/100p)
BSET105_14q 0 xdut.xarray.xr105c14.q I = ({0*vdda} - v(xdut.xarray.xr105c14.q))*1m*max(0, 1 - time/100p)
BSET105_14qb 0 xdut.xarray.xr105c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr105c14.qb))*1m*max(0, 1 - time/100p)
BSET106_14q 0 xdut.xarray.xr106c14.q I = ({0*vdda} - v(xdut.xarray.xr106c14.q))*1m*max(0, 1 - time/100p)
BSET106_14qb 0 xdut.xarray.xr106c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr106c14.qb))*1m*max(0, 1 - time/100p)
BSET107_14q 0 xdut.xarray.xr107c14.q I = ({0*vdda} - v(xdut.xarray.xr107c14.q))*1m*max(0, 1 - time/100p)
BSET107_14qb 0 xdut.xarray.xr107c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr107c14.qb))*1m*max(0, 1 - time/100p)
BSET108_14q 0 xdut.xarray.xr108c14.q I = ({0*vdda} - v(xdut.xarray.xr108c14.q))*1m*max(0, 1 - time/100p)
BSET108_14qb 0 xdut.xarray.xr108c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr108c14.qb))*1m*max(0, 1 - time/100p)
BSET109_14q 0 xdut.xarray.xr109c14.q I = ({0*vdda} - v(xdut.xarray.xr109c14.q))*1m*max(0, 1 - time/100p)
BSET109_14qb 0 xdut.xarray.xr109c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr109c14.qb))*1m*max(0, 1 - time/100p)
BSET110_14q 0 xdut.xarray.xr110c14.q I = ({0*vdda} - v(xdut.xarray.xr110c14.q))*1m*max(0, 1 - time/100p)
BSET110_14qb 0 xdut.xarray.xr110c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr110c14.qb))*1m*max(0, 1 - time/100p)
BSET111_14q 0 xdut.xarray.xr111c14.q I = ({0*vdda} - v(xdut.xarray.xr111c14.q))*1m*max(0, 1 - time/100p)
BSET111_14qb 0 xdut.xarray.xr111c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr111c14.qb))*1m*max(0, 1 - time/100p)
BSET112_14q 0 xdut.xarray.xr112c14.q I = ({0*vdda} - v(xdut.xarray.xr112c14.q))*1m*max(0, 1 - time/100p)
BSET112_14qb 0 xdut.xarray.xr112c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr112c14.qb))*1m*max(0, 1 - time/100p)
BSET113_14q 0 xdut.xarray.xr113c14.q I = ({0*vdda} - v(xdut.xarray.xr113c14.q))*1m*max(0, 1 - time/100p)
BSET113_14qb 0 xdut.xarray.xr113c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr113c14.qb))*1m*max(0, 1 - time/100p)
BSET114_14q 0 xdut.xarray.xr114c14.q I = ({0*vdda} - v(xdut.xarray.xr114c14.q))*1m*max(0, 1 - time/100p)
BSET114_14qb 0 xdut.xarray.xr114c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr114c14.qb))*1m*max(0, 1 - time/100p)
BSET115_14q 0 xdut.xarray.xr115c14.q I = ({0*vdda} - v(xdut.xarray.xr115c14.q))*1m*max(0, 1 - time/100p)
BSET115_14qb 0 xdut.xarray.xr115c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr115c14.qb))*1m*max(0, 1 - time/100p)
BSET116_14q 0 xdut.xarray.xr116c14.q I = ({0*vdda} - v(xdut.xarray.xr116c14.q))*1m*max(0, 1 - time/100p)
BSET116_14qb 0 xdut.xarray.xr116c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr116c14.qb))*1m*max(0, 1 - time/100p)
BSET117_14q 0 xdut.xarray.xr117c14.q I = ({0*vdda} - v(xdut.xarray.xr117c14.q))*1m*max(0, 1 - time/100p)
BSET117_14qb 0 xdut.xarray.xr117c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr117c14.qb))*1m*max(0, 1 - time/100p)
BSET118_14q 0 xdut.xarray.xr118c14.q I = ({0*vdda} - v(xdut.xarray.xr118c14.q))*1m*max(0, 1 - time/100p)
BSET118_14qb 0 xdut.xarray.xr118c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr118c14.qb))*1m*max(0, 1 - time/100p)
BSET119_14q 0 xdut.xarray.xr119c14.q I = ({0*vdda} - v(xdut.xarray.xr119c14.q))*1m*max(0, 1 - time/100p)
BSET119_14qb 0 xdut.xarray.xr119c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr119c14.qb))*1m*max(0, 1 - time/100p)
BSET120_14q 0 xdut.xarray.xr120c14.q I = ({0*vdda} - v(xdut.xarray.xr120c14.q))*1m*max(0, 1 - time/100p)
BSET120_14qb 0 xdut.xarray.xr120c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr120c14.qb))*1m*max(0, 1 - time/100p)
BSET121_14q 0 xdut.xarray.xr121c14.q I = ({0*vdda} - v(xdut.xarray.xr121c14.q))*1m*max(0, 1 - time/100p)
BSET121_14qb 0 xdut.xarray.xr121c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr121c14.qb))*1m*max(0, 1 - time/100p)
BSET122_14q 0 xdut.xarray.xr122c14.q I = ({0*vdda} - v(xdut.xarray.xr122c14.q))*1m*max(0, 1 - time/100p)
BSET122_14qb 0 xdut.xarray.xr122c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr122c14.qb))*1m*max(0, 1 - time/100p)
BSET123_14q 0 xdut.xarray.xr123c14.q I = ({0*vdda} - v(xdut.xarray.xr123c14.q))*1m*max(0, 1 - time/100p)
BSET123_14qb 0 xdut.xarray.xr123c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr123c14.qb))*1m*max(0, 1 - time/100p)
BSET124_14q 0 xdut.xarray.xr124c14.q I = ({0*vdda} - v(xdut.xarray.xr124c14.q))*1m*max(0, 1 - time/100p)
BSET124_14qb 0 xdut.xarray.xr124c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr124c14.qb))*1m*max(0, 1 - time/100p)
BSET125_14q 0 xdut.xarray.xr125c14.q I = ({0*vdda} - v(xdut.xarray.xr125c14.q))*1m*max(0, 1 - time/100p)
BSET125_14qb 0 xdut.xarray.xr125c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr125c14.qb))*1m*max(0, 1 - time/100p)
BSET126_14q 0 xdut.xarray.xr126c14.q I = ({0*vdda} - v(xdut.xarray.xr126c14.q))*1m*max(0, 1 - time/100p)
BSET126_14qb 0 xdut.xarray.xr126c14.qb I = ({(1-0)*vdda} - v(xdut.xarray.xr126c14.qb))*1m*max(0, 1 - time/100p)
BSET127_0q 0 xdut.xarray.xr127c0.q I = ({1*vdda} - v(xdut.xarray.xr127c0.q))*1m*max(0, 1 - time/100p)
BSET127_0qb 0 xdut.xarray.xr127c0.qb I = ({(1-1)*vdda} - v(xdut.xarray.xr127c0.qb))*1m*max(0, 1 - time/100p)
BSET127_1q 0 xdut.xarray.xr127c1.q I = ({1*vdda} - v(xdut.xarray.xr127c1.q))*1m*max(0, 1 - time/100p)
BSET127_1qb 0 xdut.xarray.xr127c1.qb I = ({(1-1)*vdda} - v(xdut.xarray.xr127c1.qb))*1m*max(0, 1 - time/100p)
BSET127_2q 0 xdut.xarray.xr127c2.q I = ({1*vdda} - v(xdut.xarray.xr127c2.q))*1m*max(0, 1 - time/100p)
BSET127_2qb 0 xdut.xarray.xr127c2.qb I = ({(1-1)*vdda} - v(xdut.xarray.xr127c2.qb))*1m*max(0, 1 - time/100p)
BSET127_3q 0 xdut.xarray.xr127c3.q I = ({1*vdda} - v(xdut.xarray.xr127c3.q))*1m*max(0, 1 - time/100p)
BSET127_3qb 0 xdut.xarray.xr127c3.qb I = ({(1-1)*vdda} - v(xdut.xarray.xr127c3.qb))*1m*max(0, 1 - time/100p)
BSET127_4q 0 xdut.xarray.xr127c4.q I = ({1*vdda} - v(xdut.xarray.xr127c4.q))*1m*max(0, 1 - time/100p)
BSET127_4qb 0 xdut.xarray.xr127c4.qb I = ({(1-1)*vdda} - v(xdut.xarray.xr127c4.qb))*1m*max(0, 1 - time/100p)
BSET127_5q 0 xdut.xarray.xr127c5.q I = ({1*vdda} - v(xdut.xarray.xr127c5.q))*1m*max(0, 1 - time/100p)
BSET127_5qb 0 xdut.xarray.xr127c5.qb I = ({(1-1)*vdda} - v(xdut.xarray.xr127c5.qb))*1m*max(0, 1 - time/100p)
BSET127_6q 0 xdut.xarray.xr127c6.q I = ({1*vdda} - v(xdut.xarray.xr127c6.q))*1m*max(0, 1 - time/100p)
BSET127_6qb 0 xdut.xarray.xr127c6.qb I = ({(1-1)*vdda} - v(xdut.xarray.xr127c6.qb))*1m*max(0, 1 - time/100p)
BSET127_7q 0 xdut.xarray.xr127c7.q I = ({1*vdda} - v(xdut.xarray.xr127c7.q))*1m*max(0, 1 - time/100p)
BSET127_7qb 0 xdut.xarray.xr127c7.qb I = ({(1-1)*vdda} - v(xdut.xarray.xr127c7.qb))*1m*max(0, 1 - time/100p)
BSET127_8q 0 xdut.xarray.xr127c8.q I = ({1*vdda} - v(xdut.xarray.xr127c8.q))*1m*max(0, 1 - time/100p)
BSET127_8qb 0 xdut.xarray.xr127c8.qb I = ({(1-1)*vdda} - v(xdut.xarray.xr127c8.qb))*1m*max(0, 1 - time/100p)
BSET127_9q 0 xdut.xarray.xr127c9.q I = ({1*vdda} - v(xdut.xarray.xr127c9.q))*1m*max(0, 1 - time/100p)
BSET127_9qb 0 xdut.xarray.xr127c9.qb I = ({(1-1)*vdda} - v(xdut.xarray.xr127c9.qb))*1m*max(0, 1 - time/100p)
BSET127_10q 0 xdut.xarray.xr127c10.q I = ({1*vdda} - v(xdut.xarray.xr127c10.q))*1m*max(0, 1 - time/100p)
BSET127_10qb 0 xdut.xarray.xr127c10.qb I = ({(1-1)*vdda} - v(xdut.xarray.xr127c10.qb))*1m*max(0, 1 - time/100p)
BSET127_11q 0 xdut.xarray.xr127c11.q I = ({1*vdda} - v(xdut.xarray.xr127c11.q))*1m*max(0, 1 - time/100p)
BSET127_11qb 0 xdut.xarray.xr127c11.qb I = ({(1-1)*vdda} - v(xdut.xarray.xr127c11.qb))*1m*max(0, 1 - time/100p)
BSET127_12q 0 xdut.xarray.xr127c12.q I = ({1*vdda} - v(xdut.xarray.xr127c12.q))*1m*max(0, 1 - time/100p)
BSET127_12qb 0 xdut.xarray.xr127c12.qb I = ({(1-1)*vdda} - v(xdut.xarray.xr127c12.qb))*1m*max(0, 1 - time/100p)
BSET127_13q 0 xdut.xarray.xr127c13.q I = ({1*vdda} - v(xdut.xarray.xr127c13.q))*1m*max(0, 1 - time/100p)
BSET127_13qb 0 xdut.xarray.xr127c13.qb I = ({(1-1)*vdda} - v(xdut.xarray.xr127c13.qb))*1m*max(0, 1 - time/100p)
BSET127_14q 0 xdut.xarray.xr127c14.q I = ({1*vdda} - v(xdut.xarray.xr127c14.q))*1m*max(0, 1 - time/100p)
BSET127_14qb 0 xdut.xarray.xr127c14.qb I = ({(1-1)*vdda} - v(xdut.xarray.xr127c14.qb))*1m*max(0, 1 - time/100p)
BSET127_15q 0 xdut.xarray.xr127c15.q I = ({1*vdda} - v(xdut.xarray.xr127c15.q))*1m*max(0, 1 - time/100p)
BSET127_15qb 0 xdut.xarray.xr127c15.qb I = ({(1-1)*vdda} - v(xdut.xarray.xr127c15.qb))*1m*max(0, 1 - time/100p)

.control
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(clk) v(vdd) v(sleep) v(ready) v(xdut.vddp) i(vsup)
tran 0.05n 50.000n 0 0.1n
let vrail = v(vdd)[0]
let vhalf = vrail/2
meas tran asleep when v(sleep)=vhalf fall=1
* a wake that does not start from a discharged VDDP fails
meas tran vddp_start find v(xdut.vddp) at=3.000n
echo "vddp_start_v = $&vddp_start"
let ready_at_edge = 0
meas tran ready_at_edge find v(ready) at=18.200n
let slowest = 0
let arrival = 1e-6
meas tran arrival when v(dout0)=vhalf rise=1 from=18.000n to=26.300n
if arrival > slowest
  let slowest = arrival
end
let arrival = 1e-6
meas tran arrival when v(dout1)=vhalf rise=1 from=18.000n to=26.300n
if arrival > slowest
  let slowest = arrival
end
let arrival = 1e-6
meas tran arrival when v(dout2)=vhalf rise=1 from=18.000n to=26.300n
if arrival > slowest
  let slowest = arrival
end
let arrival = 1e-6
meas tran arrival when v(dout3)=vhalf rise=1 from=18.000n to=26.300n
if arrival > slowest
  let slowest = arrival
end
let arrival = 1e-6
meas tran arrival when v(dout4)=vhalf rise=1 from=18.000n to=26.300n
if arrival > slowest
  let slowest = arrival
end
let arrival = 1e-6
meas tran arrival when v(dout5)=vhalf rise=1 from=18.000n to=26.300n
if arrival > slowest
  let slowest = arrival
end
let arrival = 1e-6
meas tran arrival when v(dout6)=vhalf rise=1 from=18.000n to=26.300n
if arrival > slowest
  let slowest = arrival
end
let arrival = 1e-6
meas tran arrival when v(dout7)=vhalf rise=1 from=18.000n to=26.300n
if arrival > slowest
  let slowest = arrival
end
let arrival = 1e-6
meas tran arrival when v(dout8)=vhalf rise=1 from=18.000n to=26.300n
if arrival > slowest
  let slowest = arrival
end
let arrival = 1e-6
meas tran arrival when v(dout9)=vhalf rise=1 from=18.000n to=26.300n
if arrival > slowest
  let slowest = arrival
end
let arrival = 1e-6
meas tran arrival when v(dout10)=vhalf rise=1 from=18.000n to=26.300n
if arrival > slowest
  let slowest = arrival
end
let arrival = 1e-6
meas tran arrival when v(dout11)=vhalf rise=1 from=18.000n to=26.300n
if arrival > slowest
  let slowest = arrival
end
let arrival = 1e-6
meas tran arrival when v(dout12)=vhalf rise=1 from=18.000n to=26.300n
if arrival > slowest
  let slowest = arrival
end
let arrival = 1e-6
meas tran arrival when v(dout13)=vhalf rise=1 from=18.000n to=26.300n
if arrival > slowest
  let slowest = arrival
end
let arrival = 1e-6
meas tran arrival when v(dout14)=vhalf rise=1 from=18.000n to=26.300n
if arrival > slowest
  let slowest = arrival
end
let arrival = 1e-6
meas tran arrival when v(dout15)=vhalf rise=1 from=18.000n to=26.300n
if arrival > slowest
  let slowest = arrival
end
* a READY still low at the first edge fails
if ready_at_edge < 0.8*vrail
  let slowest = 1e-6
end
if vddp_start > 0.1
  let slowest = 1e-6
end
* the following read of 0 on column 14
let level = vrail
meas tran level find v(dout14) at=49.700n
if level > 0.2*vrail
  let slowest = 1e-6
end
* the supply current flows out of the source's positive node, so it is negative
let peak = 0
meas tran peak min i(vsup) from=3.000n to=18.000n
let twake_ns = (slowest - asleep)*1e9
let ipeak_ma = abs(peak)*1e3
echo "twake_ns = $&twake_ns"
echo "ipeak_ma = $&ipeak_ma"
.endc
.end
