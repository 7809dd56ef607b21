* orolinestore read current against the leakage of a column
* Written by benches/stimulus.py; edit that script, not this file.

.include ../spice/wiring.spice
.include ../spice/bitcell.spice
.include ../spice/rsense.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vdda=1.8

* Gear integration: the trapezoidal rule rings in the currents of the 0 V sources
* that stand between each RBL and its unaccessed cells.
.options method=gear

* supplies; every RBL held at the precharge level, write bitlines precharged
VVDD VDD VSS {vdd}
VVDDA VDDA VSS {vdda}
VBUF VBUF VSS {vdd}
VGND VSS 0 0
VRBLREAD RBLREAD VSS {vdd}
VRBLZERO RBLZERO VSS {vdd}
VWBLread WBLread VSS {vdd}
VWBLBread WBLBread VSS {vdd}
VWBLzero WBLzero VSS {vdd}
VWBLBzero WBLBzero VSS {vdd}

* accessed cell holding 1, RWL high
Xread VSS VDD WBLread WBLBread RBLREAD VDDA VSS bitcell
.ic v(xread.q)={vdda} v(xread.qb)=0

* 127 unaccessed cells holding 0; the column below holds the 127 ones
Xzero0 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero0.q)={0*vdda} v(xzero0.qb)={1*vdda}
Xzero1 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero1.q)={0*vdda} v(xzero1.qb)={1*vdda}
Xzero2 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero2.q)={0*vdda} v(xzero2.qb)={1*vdda}
Xzero3 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero3.q)={0*vdda} v(xzero3.qb)={1*vdda}
Xzero4 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero4.q)={0*vdda} v(xzero4.qb)={1*vdda}
Xzero5 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero5.q)={0*vdda} v(xzero5.qb)={1*vdda}
Xzero6 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero6.q)={0*vdda} v(xzero6.qb)={1*vdda}
Xzero7 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero7.q)={0*vdda} v(xzero7.qb)={1*vdda}
Xzero8 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero8.q)={0*vdda} v(xzero8.qb)={1*vdda}
Xzero9 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero9.q)={0*vdda} v(xzero9.qb)={1*vdda}
Xzero10 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero10.q)={0*vdda} v(xzero10.qb)={1*vdda}
Xzero11 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero11.q)={0*vdda} v(xzero11.qb)={1*vdda}
Xzero12 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero12.q)={0*vdda} v(xzero12.qb)={1*vdda}
Xzero13 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero13.q)={0*vdda} v(xzero13.qb)={1*vdda}
Xzero14 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero14.q)={0*vdda} v(xzero14.qb)={1*vdda}
Xzero15 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero15.q)={0*vdda} v(xzero15.qb)={1*vdda}
Xzero16 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero16.q)={0*vdda} v(xzero16.qb)={1*vdda}
Xzero17 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero17.q)={0*vdda} v(xzero17.qb)={1*vdda}
Xzero18 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero18.q)={0*vdda} v(xzero18.qb)={1*vdda}
Xzero19 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero19.q)={0*vdda} v(xzero19.qb)={1*vdda}
Xzero20 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero20.q)={0*vdda} v(xzero20.qb)={1*vdda}
Xzero21 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero21.q)={0*vdda} v(xzero21.qb)={1*vdda}
Xzero22 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero22.q)={0*vdda} v(xzero22.qb)={1*vdda}
Xzero23 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero23.q)={0*vdda} v(xzero23.qb)={1*vdda}
Xzero24 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero24.q)={0*vdda} v(xzero24.qb)={1*vdda}
Xzero25 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero25.q)={0*vdda} v(xzero25.qb)={1*vdda}
Xzero26 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero26.q)={0*vdda} v(xzero26.qb)={1*vdda}
Xzero27 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero27.q)={0*vdda} v(xzero27.qb)={1*vdda}
Xzero28 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero28.q)={0*vdda} v(xzero28.qb)={1*vdda}
Xzero29 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero29.q)={0*vdda} v(xzero29.qb)={1*vdda}
Xzero30 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero30.q)={0*vdda} v(xzero30.qb)={1*vdda}
Xzero31 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero31.q)={0*vdda} v(xzero31.qb)={1*vdda}
Xzero32 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero32.q)={0*vdda} v(xzero32.qb)={1*vdda}
Xzero33 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero33.q)={0*vdda} v(xzero33.qb)={1*vdda}
Xzero34 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero34.q)={0*vdda} v(xzero34.qb)={1*vdda}
Xzero35 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero35.q)={0*vdda} v(xzero35.qb)={1*vdda}
Xzero36 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero36.q)={0*vdda} v(xzero36.qb)={1*vdda}
Xzero37 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero37.q)={0*vdda} v(xzero37.qb)={1*vdda}
Xzero38 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero38.q)={0*vdda} v(xzero38.qb)={1*vdda}
Xzero39 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero39.q)={0*vdda} v(xzero39.qb)={1*vdda}
Xzero40 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero40.q)={0*vdda} v(xzero40.qb)={1*vdda}
Xzero41 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero41.q)={0*vdda} v(xzero41.qb)={1*vdda}
Xzero42 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero42.q)={0*vdda} v(xzero42.qb)={1*vdda}
Xzero43 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero43.q)={0*vdda} v(xzero43.qb)={1*vdda}
Xzero44 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero44.q)={0*vdda} v(xzero44.qb)={1*vdda}
Xzero45 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero45.q)={0*vdda} v(xzero45.qb)={1*vdda}
Xzero46 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero46.q)={0*vdda} v(xzero46.qb)={1*vdda}
Xzero47 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero47.q)={0*vdda} v(xzero47.qb)={1*vdda}
Xzero48 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero48.q)={0*vdda} v(xzero48.qb)={1*vdda}
Xzero49 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero49.q)={0*vdda} v(xzero49.qb)={1*vdda}
Xzero50 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero50.q)={0*vdda} v(xzero50.qb)={1*vdda}
Xzero51 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero51.q)={0*vdda} v(xzero51.qb)={1*vdda}
Xzero52 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero52.q)={0*vdda} v(xzero52.qb)={1*vdda}
Xzero53 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero53.q)={0*vdda} v(xzero53.qb)={1*vdda}
Xzero54 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero54.q)={0*vdda} v(xzero54.qb)={1*vdda}
Xzero55 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero55.q)={0*vdda} v(xzero55.qb)={1*vdda}
Xzero56 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero56.q)={0*vdda} v(xzero56.qb)={1*vdda}
Xzero57 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero57.q)={0*vdda} v(xzero57.qb)={1*vdda}
Xzero58 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero58.q)={0*vdda} v(xzero58.qb)={1*vdda}
Xzero59 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero59.q)={0*vdda} v(xzero59.qb)={1*vdda}
Xzero60 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero60.q)={0*vdda} v(xzero60.qb)={1*vdda}
Xzero61 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero61.q)={0*vdda} v(xzero61.qb)={1*vdda}
Xzero62 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero62.q)={0*vdda} v(xzero62.qb)={1*vdda}
Xzero63 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero63.q)={0*vdda} v(xzero63.qb)={1*vdda}
Xzero64 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero64.q)={0*vdda} v(xzero64.qb)={1*vdda}
Xzero65 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero65.q)={0*vdda} v(xzero65.qb)={1*vdda}
Xzero66 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero66.q)={0*vdda} v(xzero66.qb)={1*vdda}
Xzero67 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero67.q)={0*vdda} v(xzero67.qb)={1*vdda}
Xzero68 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero68.q)={0*vdda} v(xzero68.qb)={1*vdda}
Xzero69 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero69.q)={0*vdda} v(xzero69.qb)={1*vdda}
Xzero70 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero70.q)={0*vdda} v(xzero70.qb)={1*vdda}
Xzero71 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero71.q)={0*vdda} v(xzero71.qb)={1*vdda}
Xzero72 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero72.q)={0*vdda} v(xzero72.qb)={1*vdda}
Xzero73 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero73.q)={0*vdda} v(xzero73.qb)={1*vdda}
Xzero74 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero74.q)={0*vdda} v(xzero74.qb)={1*vdda}
Xzero75 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero75.q)={0*vdda} v(xzero75.qb)={1*vdda}
Xzero76 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero76.q)={0*vdda} v(xzero76.qb)={1*vdda}
Xzero77 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero77.q)={0*vdda} v(xzero77.qb)={1*vdda}
Xzero78 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero78.q)={0*vdda} v(xzero78.qb)={1*vdda}
Xzero79 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero79.q)={0*vdda} v(xzero79.qb)={1*vdda}
Xzero80 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero80.q)={0*vdda} v(xzero80.qb)={1*vdda}
Xzero81 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero81.q)={0*vdda} v(xzero81.qb)={1*vdda}
Xzero82 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero82.q)={0*vdda} v(xzero82.qb)={1*vdda}
Xzero83 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero83.q)={0*vdda} v(xzero83.qb)={1*vdda}
Xzero84 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero84.q)={0*vdda} v(xzero84.qb)={1*vdda}
Xzero85 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero85.q)={0*vdda} v(xzero85.qb)={1*vdda}
Xzero86 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero86.q)={0*vdda} v(xzero86.qb)={1*vdda}
Xzero87 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero87.q)={0*vdda} v(xzero87.qb)={1*vdda}
Xzero88 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero88.q)={0*vdda} v(xzero88.qb)={1*vdda}
Xzero89 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero89.q)={0*vdda} v(xzero89.qb)={1*vdda}
Xzero90 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero90.q)={0*vdda} v(xzero90.qb)={1*vdda}
Xzero91 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero91.q)={0*vdda} v(xzero91.qb)={1*vdda}
Xzero92 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero92.q)={0*vdda} v(xzero92.qb)={1*vdda}
Xzero93 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero93.q)={0*vdda} v(xzero93.qb)={1*vdda}
Xzero94 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero94.q)={0*vdda} v(xzero94.qb)={1*vdda}
Xzero95 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero95.q)={0*vdda} v(xzero95.qb)={1*vdda}
Xzero96 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero96.q)={0*vdda} v(xzero96.qb)={1*vdda}
Xzero97 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero97.q)={0*vdda} v(xzero97.qb)={1*vdda}
Xzero98 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero98.q)={0*vdda} v(xzero98.qb)={1*vdda}
Xzero99 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero99.q)={0*vdda} v(xzero99.qb)={1*vdda}
Xzero100 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero100.q)={0*vdda} v(xzero100.qb)={1*vdda}
Xzero101 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero101.q)={0*vdda} v(xzero101.qb)={1*vdda}
Xzero102 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero102.q)={0*vdda} v(xzero102.qb)={1*vdda}
Xzero103 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero103.q)={0*vdda} v(xzero103.qb)={1*vdda}
Xzero104 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero104.q)={0*vdda} v(xzero104.qb)={1*vdda}
Xzero105 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero105.q)={0*vdda} v(xzero105.qb)={1*vdda}
Xzero106 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero106.q)={0*vdda} v(xzero106.qb)={1*vdda}
Xzero107 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero107.q)={0*vdda} v(xzero107.qb)={1*vdda}
Xzero108 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero108.q)={0*vdda} v(xzero108.qb)={1*vdda}
Xzero109 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero109.q)={0*vdda} v(xzero109.qb)={1*vdda}
Xzero110 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero110.q)={0*vdda} v(xzero110.qb)={1*vdda}
Xzero111 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero111.q)={0*vdda} v(xzero111.qb)={1*vdda}
Xzero112 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero112.q)={0*vdda} v(xzero112.qb)={1*vdda}
Xzero113 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero113.q)={0*vdda} v(xzero113.qb)={1*vdda}
Xzero114 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero114.q)={0*vdda} v(xzero114.qb)={1*vdda}
Xzero115 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero115.q)={0*vdda} v(xzero115.qb)={1*vdda}
Xzero116 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero116.q)={0*vdda} v(xzero116.qb)={1*vdda}
Xzero117 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero117.q)={0*vdda} v(xzero117.qb)={1*vdda}
Xzero118 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero118.q)={0*vdda} v(xzero118.qb)={1*vdda}
Xzero119 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero119.q)={0*vdda} v(xzero119.qb)={1*vdda}
Xzero120 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero120.q)={0*vdda} v(xzero120.qb)={1*vdda}
Xzero121 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero121.q)={0*vdda} v(xzero121.qb)={1*vdda}
Xzero122 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero122.q)={0*vdda} v(xzero122.qb)={1*vdda}
Xzero123 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero123.q)={0*vdda} v(xzero123.qb)={1*vdda}
Xzero124 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero124.q)={0*vdda} v(xzero124.qb)={1*vdda}
Xzero125 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero125.q)={0*vdda} v(xzero125.qb)={1*vdda}
Xzero126 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.ic v(xzero126.q)={0*vdda} v(xzero126.qb)={1*vdda}

* keeper and read stack against each other, with RBL 0.3 V below the rail
VRBLKEEP RBLKEEP VSS {vdd-0.3}
Xsense RBLKEEP VDD VSS VSS DOUTKEEP VDD VDD VSS rsense
CDOUT DOUTKEEP VSS 20f
VRBLLOW RBLLOW VSS {vdd-0.3}
VWBLlow WBLlow VSS {vdd}
VWBLBlow WBLBlow VSS {vdd}
Xlow VSS VDD WBLlow WBLBlow RBLLOW VDDA VSS bitcell
.ic v(xlow.q)={vdda} v(xlow.qb)=0

* column: a read of 1 from row 0, then row 127 holding 0 accessed
VPCHB PCHB_SRC VSS pwl( 0 {0*vdd} 2.000n {0*vdd} 2.200n {1*vdd} 11.000n {1*vdd} 11.200n {0*vdd}
+ 16.000n {0*vdd} 16.200n {1*vdd} 25.000n {1*vdd} 25.200n {0*vdd} )
XBPCHB PCHB_SRC VSS VSS VBUF VBUF PCHB sky130_fd_sc_hd__buf_8
VOLE OLE_SRC VSS pwl( 0 {0*vdd} 2.200n {0*vdd} 2.400n {1*vdd} 10.000n {1*vdd} 10.200n {0*vdd}
+ 16.200n {0*vdd} 16.400n {1*vdd} 24.000n {1*vdd} 24.200n {0*vdd} )
XBOLE OLE_SRC VSS VSS VBUF VBUF OLE sky130_fd_sc_hd__buf_4
VRWLFIRST RWLFIRST_SRC VSS pwl( 0 {0*vdd} 3.000n {0*vdd} 3.200n {1*vdd} 10.500n {1*vdd} 10.700n
+ {0*vdd} )
XBRWLFIRST RWLFIRST_SRC VSS VSS VBUF VBUF RWLFIRST sky130_fd_sc_hd__buf_4
VRWLACC RWLACC_SRC VSS pwl( 0 {0*vdd} 17.000n {0*vdd} 17.200n {1*vdd} 24.500n {1*vdd} 24.700n
+ {0*vdd} )
XBRWLACC RWLACC_SRC VSS VSS VBUF VBUF RWLACC sky130_fd_sc_hd__buf_4
Xcsense RBLC PCHB OLE VSS DOUTC VDD VDD VSS rsense
CCOUT DOUTC VSS 20f
VCELLS RBLC CELLSC 0
VWBLc WBLc VSS {vdd}
VWBLBc WBLBc VSS {vdd}
Xc0 VSS RWLFIRST WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc0.q)={1*vdda} v(xc0.qb)={0*vdda}
Xc1 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc1.q)={1*vdda} v(xc1.qb)={0*vdda}
Xc2 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc2.q)={1*vdda} v(xc2.qb)={0*vdda}
Xc3 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc3.q)={1*vdda} v(xc3.qb)={0*vdda}
Xc4 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc4.q)={1*vdda} v(xc4.qb)={0*vdda}
Xc5 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc5.q)={1*vdda} v(xc5.qb)={0*vdda}
Xc6 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc6.q)={1*vdda} v(xc6.qb)={0*vdda}
Xc7 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc7.q)={1*vdda} v(xc7.qb)={0*vdda}
Xc8 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc8.q)={1*vdda} v(xc8.qb)={0*vdda}
Xc9 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc9.q)={1*vdda} v(xc9.qb)={0*vdda}
Xc10 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc10.q)={1*vdda} v(xc10.qb)={0*vdda}
Xc11 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc11.q)={1*vdda} v(xc11.qb)={0*vdda}
Xc12 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc12.q)={1*vdda} v(xc12.qb)={0*vdda}
Xc13 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc13.q)={1*vdda} v(xc13.qb)={0*vdda}
Xc14 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc14.q)={1*vdda} v(xc14.qb)={0*vdda}
Xc15 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc15.q)={1*vdda} v(xc15.qb)={0*vdda}
Xc16 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc16.q)={1*vdda} v(xc16.qb)={0*vdda}
Xc17 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc17.q)={1*vdda} v(xc17.qb)={0*vdda}
Xc18 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc18.q)={1*vdda} v(xc18.qb)={0*vdda}
Xc19 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc19.q)={1*vdda} v(xc19.qb)={0*vdda}
Xc20 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc20.q)={1*vdda} v(xc20.qb)={0*vdda}
Xc21 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc21.q)={1*vdda} v(xc21.qb)={0*vdda}
Xc22 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc22.q)={1*vdda} v(xc22.qb)={0*vdda}
Xc23 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc23.q)={1*vdda} v(xc23.qb)={0*vdda}
Xc24 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc24.q)={1*vdda} v(xc24.qb)={0*vdda}
Xc25 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc25.q)={1*vdda} v(xc25.qb)={0*vdda}
Xc26 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc26.q)={1*vdda} v(xc26.qb)={0*vdda}
Xc27 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc27.q)={1*vdda} v(xc27.qb)={0*vdda}
Xc28 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc28.q)={1*vdda} v(xc28.qb)={0*vdda}
Xc29 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc29.q)={1*vdda} v(xc29.qb)={0*vdda}
Xc30 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc30.q)={1*vdda} v(xc30.qb)={0*vdda}
Xc31 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc31.q)={1*vdda} v(xc31.qb)={0*vdda}
Xc32 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc32.q)={1*vdda} v(xc32.qb)={0*vdda}
Xc33 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc33.q)={1*vdda} v(xc33.qb)={0*vdda}
Xc34 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc34.q)={1*vdda} v(xc34.qb)={0*vdda}
Xc35 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc35.q)={1*vdda} v(xc35.qb)={0*vdda}
Xc36 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc36.q)={1*vdda} v(xc36.qb)={0*vdda}
Xc37 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc37.q)={1*vdda} v(xc37.qb)={0*vdda}
Xc38 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc38.q)={1*vdda} v(xc38.qb)={0*vdda}
Xc39 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc39.q)={1*vdda} v(xc39.qb)={0*vdda}
Xc40 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc40.q)={1*vdda} v(xc40.qb)={0*vdda}
Xc41 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc41.q)={1*vdda} v(xc41.qb)={0*vdda}
Xc42 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc42.q)={1*vdda} v(xc42.qb)={0*vdda}
Xc43 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc43.q)={1*vdda} v(xc43.qb)={0*vdda}
Xc44 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc44.q)={1*vdda} v(xc44.qb)={0*vdda}
Xc45 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc45.q)={1*vdda} v(xc45.qb)={0*vdda}
Xc46 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc46.q)={1*vdda} v(xc46.qb)={0*vdda}
Xc47 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc47.q)={1*vdda} v(xc47.qb)={0*vdda}
Xc48 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc48.q)={1*vdda} v(xc48.qb)={0*vdda}
Xc49 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc49.q)={1*vdda} v(xc49.qb)={0*vdda}
Xc50 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc50.q)={1*vdda} v(xc50.qb)={0*vdda}
Xc51 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc51.q)={1*vdda} v(xc51.qb)={0*vdda}
Xc52 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc52.q)={1*vdda} v(xc52.qb)={0*vdda}
Xc53 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc53.q)={1*vdda} v(xc53.qb)={0*vdda}
Xc54 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc54.q)={1*vdda} v(xc54.qb)={0*vdda}
Xc55 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc55.q)={1*vdda} v(xc55.qb)={0*vdda}
Xc56 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc56.q)={1*vdda} v(xc56.qb)={0*vdda}
Xc57 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc57.q)={1*vdda} v(xc57.qb)={0*vdda}
Xc58 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc58.q)={1*vdda} v(xc58.qb)={0*vdda}
Xc59 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc59.q)={1*vdda} v(xc59.qb)={0*vdda}
Xc60 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc60.q)={1*vdda} v(xc60.qb)={0*vdda}
Xc61 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc61.q)={1*vdda} v(xc61.qb)={0*vdda}
Xc62 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc62.q)={1*vdda} v(xc62.qb)={0*vdda}
Xc63 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc63.q)={1*vdda} v(xc63.qb)={0*vdda}
Xc64 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc64.q)={1*vdda} v(xc64.qb)={0*vdda}
Xc65 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc65.q)={1*vdda} v(xc65.qb)={0*vdda}
Xc66 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc66.q)={1*vdda} v(xc66.qb)={0*vdda}
Xc67 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc67.q)={1*vdda} v(xc67.qb)={0*vdda}
Xc68 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc68.q)={1*vdda} v(xc68.qb)={0*vdda}
Xc69 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc69.q)={1*vdda} v(xc69.qb)={0*vdda}
Xc70 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc70.q)={1*vdda} v(xc70.qb)={0*vdda}
Xc71 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc71.q)={1*vdda} v(xc71.qb)={0*vdda}
Xc72 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc72.q)={1*vdda} v(xc72.qb)={0*vdda}
Xc73 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc73.q)={1*vdda} v(xc73.qb)={0*vdda}
Xc74 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc74.q)={1*vdda} v(xc74.qb)={0*vdda}
Xc75 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc75.q)={1*vdda} v(xc75.qb)={0*vdda}
Xc76 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc76.q)={1*vdda} v(xc76.qb)={0*vdda}
Xc77 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc77.q)={1*vdda} v(xc77.qb)={0*vdda}
Xc78 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc78.q)={1*vdda} v(xc78.qb)={0*vdda}
Xc79 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc79.q)={1*vdda} v(xc79.qb)={0*vdda}
Xc80 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc80.q)={1*vdda} v(xc80.qb)={0*vdda}
Xc81 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc81.q)={1*vdda} v(xc81.qb)={0*vdda}
Xc82 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc82.q)={1*vdda} v(xc82.qb)={0*vdda}
Xc83 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc83.q)={1*vdda} v(xc83.qb)={0*vdda}
Xc84 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc84.q)={1*vdda} v(xc84.qb)={0*vdda}
Xc85 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc85.q)={1*vdda} v(xc85.qb)={0*vdda}
Xc86 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc86.q)={1*vdda} v(xc86.qb)={0*vdda}
Xc87 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc87.q)={1*vdda} v(xc87.qb)={0*vdda}
Xc88 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc88.q)={1*vdda} v(xc88.qb)={0*vdda}
Xc89 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc89.q)={1*vdda} v(xc89.qb)={0*vdda}
Xc90 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc90.q)={1*vdda} v(xc90.qb)={0*vdda}
Xc91 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc91.q)={1*vdda} v(xc91.qb)={0*vdda}
Xc92 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc92.q)={1*vdda} v(xc92.qb)={0*vdda}
Xc93 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc93.q)={1*vdda} v(xc93.qb)={0*vdda}
Xc94 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc94.q)={1*vdda} v(xc94.qb)={0*vdda}
Xc95 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc95.q)={1*vdda} v(xc95.qb)={0*vdda}
Xc96 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc96.q)={1*vdda} v(xc96.qb)={0*vdda}
Xc97 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc97.q)={1*vdda} v(xc97.qb)={0*vdda}
Xc98 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc98.q)={1*vdda} v(xc98.qb)={0*vdda}
Xc99 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc99.q)={1*vdda} v(xc99.qb)={0*vdda}
Xc100 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc100.q)={1*vdda} v(xc100.qb)={0*vdda}
Xc101 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc101.q)={1*vdda} v(xc101.qb)={0*vdda}
Xc102 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc102.q)={1*vdda} v(xc102.qb)={0*vdda}
Xc103 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc103.q)={1*vdda} v(xc103.qb)={0*vdda}
Xc104 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc104.q)={1*vdda} v(xc104.qb)={0*vdda}
Xc105 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc105.q)={1*vdda} v(xc105.qb)={0*vdda}
Xc106 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc106.q)={1*vdda} v(xc106.qb)={0*vdda}
Xc107 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc107.q)={1*vdda} v(xc107.qb)={0*vdda}
Xc108 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc108.q)={1*vdda} v(xc108.qb)={0*vdda}
Xc109 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc109.q)={1*vdda} v(xc109.qb)={0*vdda}
Xc110 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc110.q)={1*vdda} v(xc110.qb)={0*vdda}
Xc111 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc111.q)={1*vdda} v(xc111.qb)={0*vdda}
Xc112 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc112.q)={1*vdda} v(xc112.qb)={0*vdda}
Xc113 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc113.q)={1*vdda} v(xc113.qb)={0*vdda}
Xc114 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc114.q)={1*vdda} v(xc114.qb)={0*vdda}
Xc115 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc115.q)={1*vdda} v(xc115.qb)={0*vdda}
Xc116 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc116.q)={1*vdda} v(xc116.qb)={0*vdda}
Xc117 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc117.q)={1*vdda} v(xc117.qb)={0*vdda}
Xc118 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc118.q)={1*vdda} v(xc118.qb)={0*vdda}
Xc119 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc119.q)={1*vdda} v(xc119.qb)={0*vdda}
Xc120 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc120.q)={1*vdda} v(xc120.qb)={0*vdda}
Xc121 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc121.q)={1*vdda} v(xc121.qb)={0*vdda}
Xc122 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc122.q)={1*vdda} v(xc122.qb)={0*vdda}
Xc123 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc123.q)={1*vdda} v(xc123.qb)={0*vdda}
Xc124 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc124.q)={1*vdda} v(xc124.qb)={0*vdda}
Xc125 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc125.q)={1*vdda} v(xc125.qb)={0*vdda}
Xc126 VSS VSS WBLc WBLBc CELLSC VDDA VSS bitcell
.ic v(xc126.q)={1*vdda} v(xc126.qb)={0*vdda}
Xc127 VSS RWLACC WBLc WBLBc RBLC VDDA VSS bitcell
.ic v(xc127.q)={0*vdda} v(xc127.qb)={1*vdda}
* RBL wiring of the drawn cells at the corner (spice/wiring.txt)
Cdc RBLC VSS {(wire_rbl-1)*0.468f}
Cdccells CELLSC VSS {(wire_rbl-1)*59.436f}

.control
* VCELLS carries what the 127 unaccessed cells draw, their own wiring included
save v(vdd) v(pchb) v(ole) v(rblc) v(rwlacc) i(vcells) i(vrblread) i(vrblzero) i(vrblkeep) i(vrbllow)
tran 0.02n 24.000n 0 0.05n
let vrail = v(vdd)[0]
let vhalf = vrail/2
meas tran read find i(vrblread) at=0
let read = -read
meas tran zero find i(vrblzero) at=0
let zero = -zero
meas tran keep find i(vrblkeep) at=0
meas tran low find i(vrbllow) at=0
let low = -low
* the operating point has the precharge on: the DC leakage of the 127 ones
meas tran one find i(vcells) at=0
let leak_dc = one
if zero > one
  let leak_dc = zero
end
meas tran rbl_read min v(rblc) from=2.000n to=10.000n
meas tran rbl_precharged find v(rblc) at=16.000n
meas tran edge when v(rwlacc)=vhalf rise=1 from=16.000n
let vlow = 0.1*vrail
let vhigh = 0.9*vrail
let clear_from = 0
meas tran released when v(pchb)=vhigh rise=1 from=16.000n
if released > clear_from
  let clear_from = released
end
meas tran released when v(ole)=vhigh rise=1 from=16.000n
if released > clear_from
  let clear_from = released
end
meas tran rising when v(rwlacc)=vlow rise=1 from=16.000n
meas tran risen when v(rwlacc)=vhigh rise=1 from=16.000n
let clear_from = clear_from + 0.3e-9
let clear_to = rising - 0.3e-9
let clear_again = risen + 0.3e-9
let phase_end = 24.0e-9
meas tran kick integ i(vcells) from=1.900n to=2.900n
meas tran kick_from find v(rblc) at=1.900n
meas tran kick_to find v(rblc) at=2.900n
let junctions = kick/(kick_to - kick_from)
let net = i(vcells) - junctions*deriv(v(rblc))
meas tran early max net from=$&clear_from to=$&clear_to
meas tran later max net from=$&clear_again to=$&phase_end
let drawn = early
if later > early
  let drawn = later
end
let leak_read = drawn
let junctions_ff = junctions*1e15
* a read that did not discharge RBL tests nothing
if rbl_read > 0.2*vrail
  let leak_read = read
end

let leak = leak_dc
if leak_read > leak_dc
  let leak = leak_read
end
let ratio = read/leak
let ratio_dc = read/leak_dc
let read_ua = read*1e6
let leak_dc_na = leak_dc*1e9
let leak_read_na = leak_read*1e9
let keep_ua = keep*1e6
let keeper_share = keep/low
let keeper_hold = keep/leak
let rbl_read_v = rbl_read
let rbl_precharged_v = rbl_precharged
echo "ratio = $&ratio"
echo "ratio_dc = $&ratio_dc"
echo "read_ua = $&read_ua"
echo "leak_dc_na = $&leak_dc_na"
echo "leak_read_na = $&leak_read_na"
echo "junctions_ff = $&junctions_ff"
echo "keep_ua = $&keep_ua"
echo "keeper_share = $&keeper_share"
echo "keeper_hold = $&keeper_hold"
echo "rbl_read_v = $&rbl_read_v"
echo "rbl_precharged_v = $&rbl_precharged_v"
.endc
.end
