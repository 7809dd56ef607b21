* orolinestore read-port comparison: RBL with the precharge off
* Written by benches/stimulus.py; edit that script, not this file.

.include ../spice/wiring.spice
.include ../spice/bitcell.spice
.include ../spice/bitcell_usual.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vdda=1.8 read_first=0

* Gear integration: the trapezoidal rule rings in the currents of the 0 V sources
* that stand between each RBL and its unaccessed cells.
.options method=gear

VVDD VDD VSS {vdd}
VVDDA VDDA VSS {vdda}
VBUF VBUF VSS {vdd}
VGND VSS 0 0

* controls: precharge off in each high phase, RWL 1 ns after it
VPCHB PCHB_SRC VSS pwl( 0 {0*vdd} 2.000n {0*vdd} 2.200n {1*vdd} 11.000n {1*vdd} 11.200n {0*vdd}
+ 16.000n {0*vdd} 16.200n {1*vdd} )
XBPCHB PCHB_SRC VSS VSS VBUF VBUF PCHB sky130_fd_sc_hd__buf_8
VRWLACC RWLACC_SRC VSS pwl( 0 {0*vdd} 17.000n {0*vdd} 17.200n {1*vdd} )
XBRWLACC RWLACC_SRC VSS VSS VBUF VBUF RWLACC sky130_fd_sc_hd__buf_4
VRWLFIRST RWLFIRST_SRC VSS pwl( 0 {0*read_first*vdd} 3.000n {0*read_first*vdd} 3.200n {1*read_first*vdd} 10.500n {1*read_first*vdd} 10.700n
+ {0*read_first*vdd} )
XBRWLFIRST RWLFIRST_SRC VSS VSS VBUF VBUF RWLFIRST sky130_fd_sc_hd__buf_4

* reconfigured port: row 127 holds 0, the other 127 hold 1
Xrpre RBLr PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
VCELLSr RBLr CELLSr 0
VWBLr WBLr VSS {vdd}
VWBLBr WBLBr VSS {vdd}
Xr0 VSS RWLFIRST WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr0.q)={1*vdda} v(xr0.qb)={0*vdda}
Xr1 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr1.q)={1*vdda} v(xr1.qb)={0*vdda}
Xr2 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr2.q)={1*vdda} v(xr2.qb)={0*vdda}
Xr3 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr3.q)={1*vdda} v(xr3.qb)={0*vdda}
Xr4 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr4.q)={1*vdda} v(xr4.qb)={0*vdda}
Xr5 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr5.q)={1*vdda} v(xr5.qb)={0*vdda}
Xr6 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr6.q)={1*vdda} v(xr6.qb)={0*vdda}
Xr7 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr7.q)={1*vdda} v(xr7.qb)={0*vdda}
Xr8 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr8.q)={1*vdda} v(xr8.qb)={0*vdda}
Xr9 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr9.q)={1*vdda} v(xr9.qb)={0*vdda}
Xr10 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr10.q)={1*vdda} v(xr10.qb)={0*vdda}
Xr11 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr11.q)={1*vdda} v(xr11.qb)={0*vdda}
Xr12 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr12.q)={1*vdda} v(xr12.qb)={0*vdda}
Xr13 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr13.q)={1*vdda} v(xr13.qb)={0*vdda}
Xr14 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr14.q)={1*vdda} v(xr14.qb)={0*vdda}
Xr15 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr15.q)={1*vdda} v(xr15.qb)={0*vdda}
Xr16 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr16.q)={1*vdda} v(xr16.qb)={0*vdda}
Xr17 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr17.q)={1*vdda} v(xr17.qb)={0*vdda}
Xr18 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr18.q)={1*vdda} v(xr18.qb)={0*vdda}
Xr19 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr19.q)={1*vdda} v(xr19.qb)={0*vdda}
Xr20 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr20.q)={1*vdda} v(xr20.qb)={0*vdda}
Xr21 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr21.q)={1*vdda} v(xr21.qb)={0*vdda}
Xr22 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr22.q)={1*vdda} v(xr22.qb)={0*vdda}
Xr23 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr23.q)={1*vdda} v(xr23.qb)={0*vdda}
Xr24 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr24.q)={1*vdda} v(xr24.qb)={0*vdda}
Xr25 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr25.q)={1*vdda} v(xr25.qb)={0*vdda}
Xr26 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr26.q)={1*vdda} v(xr26.qb)={0*vdda}
Xr27 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr27.q)={1*vdda} v(xr27.qb)={0*vdda}
Xr28 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr28.q)={1*vdda} v(xr28.qb)={0*vdda}
Xr29 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr29.q)={1*vdda} v(xr29.qb)={0*vdda}
Xr30 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr30.q)={1*vdda} v(xr30.qb)={0*vdda}
Xr31 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr31.q)={1*vdda} v(xr31.qb)={0*vdda}
Xr32 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr32.q)={1*vdda} v(xr32.qb)={0*vdda}
Xr33 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr33.q)={1*vdda} v(xr33.qb)={0*vdda}
Xr34 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr34.q)={1*vdda} v(xr34.qb)={0*vdda}
Xr35 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr35.q)={1*vdda} v(xr35.qb)={0*vdda}
Xr36 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr36.q)={1*vdda} v(xr36.qb)={0*vdda}
Xr37 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr37.q)={1*vdda} v(xr37.qb)={0*vdda}
Xr38 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr38.q)={1*vdda} v(xr38.qb)={0*vdda}
Xr39 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr39.q)={1*vdda} v(xr39.qb)={0*vdda}
Xr40 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr40.q)={1*vdda} v(xr40.qb)={0*vdda}
Xr41 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr41.q)={1*vdda} v(xr41.qb)={0*vdda}
Xr42 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr42.q)={1*vdda} v(xr42.qb)={0*vdda}
Xr43 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr43.q)={1*vdda} v(xr43.qb)={0*vdda}
Xr44 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr44.q)={1*vdda} v(xr44.qb)={0*vdda}
Xr45 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr45.q)={1*vdda} v(xr45.qb)={0*vdda}
Xr46 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr46.q)={1*vdda} v(xr46.qb)={0*vdda}
Xr47 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr47.q)={1*vdda} v(xr47.qb)={0*vdda}
Xr48 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr48.q)={1*vdda} v(xr48.qb)={0*vdda}
Xr49 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr49.q)={1*vdda} v(xr49.qb)={0*vdda}
Xr50 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr50.q)={1*vdda} v(xr50.qb)={0*vdda}
Xr51 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr51.q)={1*vdda} v(xr51.qb)={0*vdda}
Xr52 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr52.q)={1*vdda} v(xr52.qb)={0*vdda}
Xr53 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr53.q)={1*vdda} v(xr53.qb)={0*vdda}
Xr54 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr54.q)={1*vdda} v(xr54.qb)={0*vdda}
Xr55 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr55.q)={1*vdda} v(xr55.qb)={0*vdda}
Xr56 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr56.q)={1*vdda} v(xr56.qb)={0*vdda}
Xr57 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr57.q)={1*vdda} v(xr57.qb)={0*vdda}
Xr58 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr58.q)={1*vdda} v(xr58.qb)={0*vdda}
Xr59 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr59.q)={1*vdda} v(xr59.qb)={0*vdda}
Xr60 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr60.q)={1*vdda} v(xr60.qb)={0*vdda}
Xr61 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr61.q)={1*vdda} v(xr61.qb)={0*vdda}
Xr62 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr62.q)={1*vdda} v(xr62.qb)={0*vdda}
Xr63 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr63.q)={1*vdda} v(xr63.qb)={0*vdda}
Xr64 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr64.q)={1*vdda} v(xr64.qb)={0*vdda}
Xr65 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr65.q)={1*vdda} v(xr65.qb)={0*vdda}
Xr66 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr66.q)={1*vdda} v(xr66.qb)={0*vdda}
Xr67 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr67.q)={1*vdda} v(xr67.qb)={0*vdda}
Xr68 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr68.q)={1*vdda} v(xr68.qb)={0*vdda}
Xr69 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr69.q)={1*vdda} v(xr69.qb)={0*vdda}
Xr70 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr70.q)={1*vdda} v(xr70.qb)={0*vdda}
Xr71 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr71.q)={1*vdda} v(xr71.qb)={0*vdda}
Xr72 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr72.q)={1*vdda} v(xr72.qb)={0*vdda}
Xr73 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr73.q)={1*vdda} v(xr73.qb)={0*vdda}
Xr74 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr74.q)={1*vdda} v(xr74.qb)={0*vdda}
Xr75 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr75.q)={1*vdda} v(xr75.qb)={0*vdda}
Xr76 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr76.q)={1*vdda} v(xr76.qb)={0*vdda}
Xr77 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr77.q)={1*vdda} v(xr77.qb)={0*vdda}
Xr78 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr78.q)={1*vdda} v(xr78.qb)={0*vdda}
Xr79 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr79.q)={1*vdda} v(xr79.qb)={0*vdda}
Xr80 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr80.q)={1*vdda} v(xr80.qb)={0*vdda}
Xr81 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr81.q)={1*vdda} v(xr81.qb)={0*vdda}
Xr82 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr82.q)={1*vdda} v(xr82.qb)={0*vdda}
Xr83 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr83.q)={1*vdda} v(xr83.qb)={0*vdda}
Xr84 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr84.q)={1*vdda} v(xr84.qb)={0*vdda}
Xr85 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr85.q)={1*vdda} v(xr85.qb)={0*vdda}
Xr86 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr86.q)={1*vdda} v(xr86.qb)={0*vdda}
Xr87 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr87.q)={1*vdda} v(xr87.qb)={0*vdda}
Xr88 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr88.q)={1*vdda} v(xr88.qb)={0*vdda}
Xr89 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr89.q)={1*vdda} v(xr89.qb)={0*vdda}
Xr90 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr90.q)={1*vdda} v(xr90.qb)={0*vdda}
Xr91 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr91.q)={1*vdda} v(xr91.qb)={0*vdda}
Xr92 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr92.q)={1*vdda} v(xr92.qb)={0*vdda}
Xr93 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr93.q)={1*vdda} v(xr93.qb)={0*vdda}
Xr94 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr94.q)={1*vdda} v(xr94.qb)={0*vdda}
Xr95 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr95.q)={1*vdda} v(xr95.qb)={0*vdda}
Xr96 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr96.q)={1*vdda} v(xr96.qb)={0*vdda}
Xr97 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr97.q)={1*vdda} v(xr97.qb)={0*vdda}
Xr98 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr98.q)={1*vdda} v(xr98.qb)={0*vdda}
Xr99 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr99.q)={1*vdda} v(xr99.qb)={0*vdda}
Xr100 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr100.q)={1*vdda} v(xr100.qb)={0*vdda}
Xr101 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr101.q)={1*vdda} v(xr101.qb)={0*vdda}
Xr102 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr102.q)={1*vdda} v(xr102.qb)={0*vdda}
Xr103 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr103.q)={1*vdda} v(xr103.qb)={0*vdda}
Xr104 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr104.q)={1*vdda} v(xr104.qb)={0*vdda}
Xr105 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr105.q)={1*vdda} v(xr105.qb)={0*vdda}
Xr106 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr106.q)={1*vdda} v(xr106.qb)={0*vdda}
Xr107 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr107.q)={1*vdda} v(xr107.qb)={0*vdda}
Xr108 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr108.q)={1*vdda} v(xr108.qb)={0*vdda}
Xr109 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr109.q)={1*vdda} v(xr109.qb)={0*vdda}
Xr110 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr110.q)={1*vdda} v(xr110.qb)={0*vdda}
Xr111 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr111.q)={1*vdda} v(xr111.qb)={0*vdda}
Xr112 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr112.q)={1*vdda} v(xr112.qb)={0*vdda}
Xr113 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr113.q)={1*vdda} v(xr113.qb)={0*vdda}
Xr114 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr114.q)={1*vdda} v(xr114.qb)={0*vdda}
Xr115 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr115.q)={1*vdda} v(xr115.qb)={0*vdda}
Xr116 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr116.q)={1*vdda} v(xr116.qb)={0*vdda}
Xr117 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr117.q)={1*vdda} v(xr117.qb)={0*vdda}
Xr118 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr118.q)={1*vdda} v(xr118.qb)={0*vdda}
Xr119 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr119.q)={1*vdda} v(xr119.qb)={0*vdda}
Xr120 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr120.q)={1*vdda} v(xr120.qb)={0*vdda}
Xr121 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr121.q)={1*vdda} v(xr121.qb)={0*vdda}
Xr122 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr122.q)={1*vdda} v(xr122.qb)={0*vdda}
Xr123 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr123.q)={1*vdda} v(xr123.qb)={0*vdda}
Xr124 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr124.q)={1*vdda} v(xr124.qb)={0*vdda}
Xr125 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr125.q)={1*vdda} v(xr125.qb)={0*vdda}
Xr126 VSS VSS WBLr WBLBr CELLSr VDDA VSS bitcell
.ic v(xr126.q)={1*vdda} v(xr126.qb)={0*vdda}
Xr127 VSS RWLACC WBLr WBLBr RBLr VDDA VSS bitcell
.ic v(xr127.q)={0*vdda} v(xr127.qb)={1*vdda}
* RBL wiring of the drawn cells at the corner (spice/wiring.txt)
Cdr RBLr VSS {(wire_rbl-1)*0.468f}
Cdrcells CELLSr VSS {(wire_rbl-1)*59.436f}

* usual port: row 127 holds 0, the other 127 hold 1
Xupre RBLu PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
VCELLSu RBLu CELLSu 0
VWBLu WBLu VSS {vdd}
VWBLBu WBLBu VSS {vdd}
Xu0 VSS RWLFIRST WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu0.q)={1*vdda} v(xu0.qb)={0*vdda}
Xu1 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu1.q)={1*vdda} v(xu1.qb)={0*vdda}
Xu2 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu2.q)={1*vdda} v(xu2.qb)={0*vdda}
Xu3 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu3.q)={1*vdda} v(xu3.qb)={0*vdda}
Xu4 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu4.q)={1*vdda} v(xu4.qb)={0*vdda}
Xu5 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu5.q)={1*vdda} v(xu5.qb)={0*vdda}
Xu6 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu6.q)={1*vdda} v(xu6.qb)={0*vdda}
Xu7 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu7.q)={1*vdda} v(xu7.qb)={0*vdda}
Xu8 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu8.q)={1*vdda} v(xu8.qb)={0*vdda}
Xu9 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu9.q)={1*vdda} v(xu9.qb)={0*vdda}
Xu10 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu10.q)={1*vdda} v(xu10.qb)={0*vdda}
Xu11 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu11.q)={1*vdda} v(xu11.qb)={0*vdda}
Xu12 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu12.q)={1*vdda} v(xu12.qb)={0*vdda}
Xu13 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu13.q)={1*vdda} v(xu13.qb)={0*vdda}
Xu14 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu14.q)={1*vdda} v(xu14.qb)={0*vdda}
Xu15 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu15.q)={1*vdda} v(xu15.qb)={0*vdda}
Xu16 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu16.q)={1*vdda} v(xu16.qb)={0*vdda}
Xu17 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu17.q)={1*vdda} v(xu17.qb)={0*vdda}
Xu18 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu18.q)={1*vdda} v(xu18.qb)={0*vdda}
Xu19 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu19.q)={1*vdda} v(xu19.qb)={0*vdda}
Xu20 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu20.q)={1*vdda} v(xu20.qb)={0*vdda}
Xu21 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu21.q)={1*vdda} v(xu21.qb)={0*vdda}
Xu22 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu22.q)={1*vdda} v(xu22.qb)={0*vdda}
Xu23 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu23.q)={1*vdda} v(xu23.qb)={0*vdda}
Xu24 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu24.q)={1*vdda} v(xu24.qb)={0*vdda}
Xu25 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu25.q)={1*vdda} v(xu25.qb)={0*vdda}
Xu26 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu26.q)={1*vdda} v(xu26.qb)={0*vdda}
Xu27 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu27.q)={1*vdda} v(xu27.qb)={0*vdda}
Xu28 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu28.q)={1*vdda} v(xu28.qb)={0*vdda}
Xu29 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu29.q)={1*vdda} v(xu29.qb)={0*vdda}
Xu30 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu30.q)={1*vdda} v(xu30.qb)={0*vdda}
Xu31 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu31.q)={1*vdda} v(xu31.qb)={0*vdda}
Xu32 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu32.q)={1*vdda} v(xu32.qb)={0*vdda}
Xu33 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu33.q)={1*vdda} v(xu33.qb)={0*vdda}
Xu34 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu34.q)={1*vdda} v(xu34.qb)={0*vdda}
Xu35 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu35.q)={1*vdda} v(xu35.qb)={0*vdda}
Xu36 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu36.q)={1*vdda} v(xu36.qb)={0*vdda}
Xu37 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu37.q)={1*vdda} v(xu37.qb)={0*vdda}
Xu38 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu38.q)={1*vdda} v(xu38.qb)={0*vdda}
Xu39 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu39.q)={1*vdda} v(xu39.qb)={0*vdda}
Xu40 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu40.q)={1*vdda} v(xu40.qb)={0*vdda}
Xu41 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu41.q)={1*vdda} v(xu41.qb)={0*vdda}
Xu42 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu42.q)={1*vdda} v(xu42.qb)={0*vdda}
Xu43 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu43.q)={1*vdda} v(xu43.qb)={0*vdda}
Xu44 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu44.q)={1*vdda} v(xu44.qb)={0*vdda}
Xu45 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu45.q)={1*vdda} v(xu45.qb)={0*vdda}
Xu46 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu46.q)={1*vdda} v(xu46.qb)={0*vdda}
Xu47 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu47.q)={1*vdda} v(xu47.qb)={0*vdda}
Xu48 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu48.q)={1*vdda} v(xu48.qb)={0*vdda}
Xu49 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu49.q)={1*vdda} v(xu49.qb)={0*vdda}
Xu50 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu50.q)={1*vdda} v(xu50.qb)={0*vdda}
Xu51 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu51.q)={1*vdda} v(xu51.qb)={0*vdda}
Xu52 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu52.q)={1*vdda} v(xu52.qb)={0*vdda}
Xu53 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu53.q)={1*vdda} v(xu53.qb)={0*vdda}
Xu54 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu54.q)={1*vdda} v(xu54.qb)={0*vdda}
Xu55 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu55.q)={1*vdda} v(xu55.qb)={0*vdda}
Xu56 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu56.q)={1*vdda} v(xu56.qb)={0*vdda}
Xu57 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu57.q)={1*vdda} v(xu57.qb)={0*vdda}
Xu58 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu58.q)={1*vdda} v(xu58.qb)={0*vdda}
Xu59 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu59.q)={1*vdda} v(xu59.qb)={0*vdda}
Xu60 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu60.q)={1*vdda} v(xu60.qb)={0*vdda}
Xu61 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu61.q)={1*vdda} v(xu61.qb)={0*vdda}
Xu62 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu62.q)={1*vdda} v(xu62.qb)={0*vdda}
Xu63 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu63.q)={1*vdda} v(xu63.qb)={0*vdda}
Xu64 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu64.q)={1*vdda} v(xu64.qb)={0*vdda}
Xu65 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu65.q)={1*vdda} v(xu65.qb)={0*vdda}
Xu66 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu66.q)={1*vdda} v(xu66.qb)={0*vdda}
Xu67 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu67.q)={1*vdda} v(xu67.qb)={0*vdda}
Xu68 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu68.q)={1*vdda} v(xu68.qb)={0*vdda}
Xu69 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu69.q)={1*vdda} v(xu69.qb)={0*vdda}
Xu70 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu70.q)={1*vdda} v(xu70.qb)={0*vdda}
Xu71 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu71.q)={1*vdda} v(xu71.qb)={0*vdda}
Xu72 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu72.q)={1*vdda} v(xu72.qb)={0*vdda}
Xu73 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu73.q)={1*vdda} v(xu73.qb)={0*vdda}
Xu74 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu74.q)={1*vdda} v(xu74.qb)={0*vdda}
Xu75 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu75.q)={1*vdda} v(xu75.qb)={0*vdda}
Xu76 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu76.q)={1*vdda} v(xu76.qb)={0*vdda}
Xu77 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu77.q)={1*vdda} v(xu77.qb)={0*vdda}
Xu78 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu78.q)={1*vdda} v(xu78.qb)={0*vdda}
Xu79 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu79.q)={1*vdda} v(xu79.qb)={0*vdda}
Xu80 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu80.q)={1*vdda} v(xu80.qb)={0*vdda}
Xu81 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu81.q)={1*vdda} v(xu81.qb)={0*vdda}
Xu82 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu82.q)={1*vdda} v(xu82.qb)={0*vdda}
Xu83 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu83.q)={1*vdda} v(xu83.qb)={0*vdda}
Xu84 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu84.q)={1*vdda} v(xu84.qb)={0*vdda}
Xu85 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu85.q)={1*vdda} v(xu85.qb)={0*vdda}
Xu86 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu86.q)={1*vdda} v(xu86.qb)={0*vdda}
Xu87 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu87.q)={1*vdda} v(xu87.qb)={0*vdda}
Xu88 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu88.q)={1*vdda} v(xu88.qb)={0*vdda}
Xu89 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu89.q)={1*vdda} v(xu89.qb)={0*vdda}
Xu90 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu90.q)={1*vdda} v(xu90.qb)={0*vdda}
Xu91 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu91.q)={1*vdda} v(xu91.qb)={0*vdda}
Xu92 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu92.q)={1*vdda} v(xu92.qb)={0*vdda}
Xu93 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu93.q)={1*vdda} v(xu93.qb)={0*vdda}
Xu94 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu94.q)={1*vdda} v(xu94.qb)={0*vdda}
Xu95 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu95.q)={1*vdda} v(xu95.qb)={0*vdda}
Xu96 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu96.q)={1*vdda} v(xu96.qb)={0*vdda}
Xu97 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu97.q)={1*vdda} v(xu97.qb)={0*vdda}
Xu98 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu98.q)={1*vdda} v(xu98.qb)={0*vdda}
Xu99 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu99.q)={1*vdda} v(xu99.qb)={0*vdda}
Xu100 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu100.q)={1*vdda} v(xu100.qb)={0*vdda}
Xu101 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu101.q)={1*vdda} v(xu101.qb)={0*vdda}
Xu102 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu102.q)={1*vdda} v(xu102.qb)={0*vdda}
Xu103 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu103.q)={1*vdda} v(xu103.qb)={0*vdda}
Xu104 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu104.q)={1*vdda} v(xu104.qb)={0*vdda}
Xu105 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu105.q)={1*vdda} v(xu105.qb)={0*vdda}
Xu106 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu106.q)={1*vdda} v(xu106.qb)={0*vdda}
Xu107 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu107.q)={1*vdda} v(xu107.qb)={0*vdda}
Xu108 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu108.q)={1*vdda} v(xu108.qb)={0*vdda}
Xu109 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu109.q)={1*vdda} v(xu109.qb)={0*vdda}
Xu110 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu110.q)={1*vdda} v(xu110.qb)={0*vdda}
Xu111 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu111.q)={1*vdda} v(xu111.qb)={0*vdda}
Xu112 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu112.q)={1*vdda} v(xu112.qb)={0*vdda}
Xu113 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu113.q)={1*vdda} v(xu113.qb)={0*vdda}
Xu114 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu114.q)={1*vdda} v(xu114.qb)={0*vdda}
Xu115 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu115.q)={1*vdda} v(xu115.qb)={0*vdda}
Xu116 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu116.q)={1*vdda} v(xu116.qb)={0*vdda}
Xu117 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu117.q)={1*vdda} v(xu117.qb)={0*vdda}
Xu118 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu118.q)={1*vdda} v(xu118.qb)={0*vdda}
Xu119 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu119.q)={1*vdda} v(xu119.qb)={0*vdda}
Xu120 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu120.q)={1*vdda} v(xu120.qb)={0*vdda}
Xu121 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu121.q)={1*vdda} v(xu121.qb)={0*vdda}
Xu122 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu122.q)={1*vdda} v(xu122.qb)={0*vdda}
Xu123 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu123.q)={1*vdda} v(xu123.qb)={0*vdda}
Xu124 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu124.q)={1*vdda} v(xu124.qb)={0*vdda}
Xu125 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu125.q)={1*vdda} v(xu125.qb)={0*vdda}
Xu126 VSS VSS WBLu WBLBu CELLSu VDDA VSS bitcell_usual
.ic v(xu126.q)={1*vdda} v(xu126.qb)={0*vdda}
Xu127 VSS RWLACC WBLu WBLBu RBLu VDDA VSS bitcell_usual
.ic v(xu127.q)={0*vdda} v(xu127.qb)={1*vdda}
* RBL wiring of the drawn cells at the corner (spice/wiring.txt)
Cdu RBLu VSS {(wire_rbl-1)*0.468f}
Cducells CELLSu VSS {(wire_rbl-1)*59.436f}

.control
save v(vdd) v(pchb) v(rwlacc) v(rblr) v(rblu) i(vcellsr) i(vcellsu)

* settled column
alterparam read_first=0
reset
tran 0.02n 28.000n 0 0.05n
let vrail = v(vdd)[0]
let vhalf = vrail/2
meas tran edge when v(rwlacc)=vhalf rise=1
let after_edge = edge + 0.5e-9
let window_end = edge + 10.5e-9
let vlow = 0.1*vrail
let vhigh = 0.9*vrail
let clear_from = 0
meas tran released when v(pchb)=vhigh rise=1 from=16.000n
if released > clear_from
  let clear_from = released
end
meas tran rising when v(rwlacc)=vlow rise=1 from=16.000n
meas tran risen when v(rwlacc)=vhigh rise=1 from=16.000n
let clear_from = clear_from + 0.3e-9
let clear_to = rising - 0.3e-9
let clear_again = risen + 0.3e-9
let phase_end = 24.0e-9
meas tran before find v(rblr) when v(rwlacc)=vlow rise=1
meas tran after find v(rblr) at=$&after_edge
meas tran late find v(rblr) at=$&window_end
let reconfigured_step_settled_mv = 1000*(before - after)
let reconfigured_droop_settled_mv = 1000*(after - late)
meas tran kick integ i(vcellsr) from=1.900n to=2.900n
meas tran kick_from find v(rblr) at=1.900n
meas tran kick_to find v(rblr) at=2.900n
let junctions = kick/(kick_to - kick_from)
let net = i(vcellsr) - junctions*deriv(v(rblr))
meas tran early max net from=$&clear_from to=$&clear_to
meas tran later max net from=$&clear_again to=$&phase_end
let drawn = early
if later > early
  let drawn = later
end
let reconfigured_drawn_settled_na = drawn*1e9
meas tran leak find i(vcellsr) at=0
let reconfigured_leak_na = leak*1e9
echo "reconfigured_step_settled_mv = $&reconfigured_step_settled_mv"
echo "reconfigured_droop_settled_mv = $&reconfigured_droop_settled_mv"
echo "reconfigured_drawn_settled_na = $&reconfigured_drawn_settled_na"
echo "reconfigured_leak_na = $&reconfigured_leak_na"
meas tran before find v(rblu) when v(rwlacc)=vlow rise=1
meas tran after find v(rblu) at=$&after_edge
meas tran late find v(rblu) at=$&window_end
let usual_step_settled_mv = 1000*(before - after)
let usual_droop_settled_mv = 1000*(after - late)
meas tran kick integ i(vcellsu) from=1.900n to=2.900n
meas tran kick_from find v(rblu) at=1.900n
meas tran kick_to find v(rblu) at=2.900n
let junctions = kick/(kick_to - kick_from)
let net = i(vcellsu) - junctions*deriv(v(rblu))
meas tran early max net from=$&clear_from to=$&clear_to
meas tran later max net from=$&clear_again to=$&phase_end
let drawn = early
if later > early
  let drawn = later
end
let usual_drawn_settled_na = drawn*1e9
meas tran leak find i(vcellsu) at=0
let usual_leak_na = leak*1e9
echo "usual_step_settled_mv = $&usual_step_settled_mv"
echo "usual_droop_settled_mv = $&usual_droop_settled_mv"
echo "usual_drawn_settled_na = $&usual_drawn_settled_na"
echo "usual_leak_na = $&usual_leak_na"

* read column
alterparam read_first=1
reset
tran 0.02n 28.000n 0 0.05n
let vrail = v(vdd)[0]
let vhalf = vrail/2
meas tran edge when v(rwlacc)=vhalf rise=1
let after_edge = edge + 0.5e-9
let window_end = edge + 10.5e-9
let vlow = 0.1*vrail
let vhigh = 0.9*vrail
let clear_from = 0
meas tran released when v(pchb)=vhigh rise=1 from=16.000n
if released > clear_from
  let clear_from = released
end
meas tran rising when v(rwlacc)=vlow rise=1 from=16.000n
meas tran risen when v(rwlacc)=vhigh rise=1 from=16.000n
let clear_from = clear_from + 0.3e-9
let clear_to = rising - 0.3e-9
let clear_again = risen + 0.3e-9
let phase_end = 24.0e-9
meas tran before find v(rblr) when v(rwlacc)=vlow rise=1
meas tran after find v(rblr) at=$&after_edge
meas tran late find v(rblr) at=$&window_end
let reconfigured_step_read_mv = 1000*(before - after)
let reconfigured_droop_read_mv = 1000*(after - late)
meas tran kick integ i(vcellsr) from=1.900n to=2.900n
meas tran kick_from find v(rblr) at=1.900n
meas tran kick_to find v(rblr) at=2.900n
let junctions = kick/(kick_to - kick_from)
let net = i(vcellsr) - junctions*deriv(v(rblr))
meas tran early max net from=$&clear_from to=$&clear_to
meas tran later max net from=$&clear_again to=$&phase_end
let drawn = early
if later > early
  let drawn = later
end
let reconfigured_drawn_read_na = drawn*1e9
echo "reconfigured_step_read_mv = $&reconfigured_step_read_mv"
echo "reconfigured_droop_read_mv = $&reconfigured_droop_read_mv"
echo "reconfigured_drawn_read_na = $&reconfigured_drawn_read_na"
meas tran before find v(rblu) when v(rwlacc)=vlow rise=1
meas tran after find v(rblu) at=$&after_edge
meas tran late find v(rblu) at=$&window_end
let usual_step_read_mv = 1000*(before - after)
let usual_droop_read_mv = 1000*(after - late)
meas tran kick integ i(vcellsu) from=1.900n to=2.900n
meas tran kick_from find v(rblu) at=1.900n
meas tran kick_to find v(rblu) at=2.900n
let junctions = kick/(kick_to - kick_from)
let net = i(vcellsu) - junctions*deriv(v(rblu))
meas tran early max net from=$&clear_from to=$&clear_to
meas tran later max net from=$&clear_again to=$&phase_end
let drawn = early
if later > early
  let drawn = later
end
let usual_drawn_read_na = drawn*1e9
echo "usual_step_read_mv = $&usual_step_read_mv"
echo "usual_droop_read_mv = $&usual_droop_read_mv"
echo "usual_drawn_read_na = $&usual_drawn_read_na"

* the locked figures: the worse droop of the two runs
let reconfigured_mv = tran1.reconfigured_droop_settled_mv
if reconfigured_droop_read_mv > reconfigured_mv
  let reconfigured_mv = reconfigured_droop_read_mv
end
echo "reconfigured_mv = $&reconfigured_mv"
let usual_mv = tran1.usual_droop_settled_mv
if usual_droop_read_mv > usual_mv
  let usual_mv = usual_droop_read_mv
end
echo "usual_mv = $&usual_mv"
.endc
.end
