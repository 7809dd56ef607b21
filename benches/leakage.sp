* orolinestore read current against the leakage of a column
* Written by benches/stimulus.py; edit that script, not this file.

.include ../spice/bitcell.spice
.include ../spice/rsense.spice

.param vdd=1.8 vdda=1.8

* supplies; every RBL held at the precharge level, write bitlines precharged
VVDD VDD VSS {vdd}
VVDDA VDDA VSS {vdda}
VGND VSS 0 0
VRBLREAD RBLREAD VSS {vdd}
VRBLONE RBLONE VSS {vdd}
VRBLZERO RBLZERO VSS {vdd}
VWBLread WBLread VSS {vdd}
VWBLBread WBLBread VSS {vdd}
VWBLone WBLone VSS {vdd}
VWBLBone WBLBone VSS {vdd}
VWBLzero WBLzero VSS {vdd}
VWBLBzero WBLBzero VSS {vdd}

* accessed cell holding 1, RWL high
Xread VSS VDD WBLread WBLBread RBLREAD VDDA VSS bitcell
.nodeset v(xread.q)={vdda} v(xread.qb)=0

* 127 unaccessed cells holding 1, storage devices on
Xone0 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone0.q)={1*vdda} v(xone0.qb)={0*vdda}
Xone1 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone1.q)={1*vdda} v(xone1.qb)={0*vdda}
Xone2 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone2.q)={1*vdda} v(xone2.qb)={0*vdda}
Xone3 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone3.q)={1*vdda} v(xone3.qb)={0*vdda}
Xone4 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone4.q)={1*vdda} v(xone4.qb)={0*vdda}
Xone5 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone5.q)={1*vdda} v(xone5.qb)={0*vdda}
Xone6 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone6.q)={1*vdda} v(xone6.qb)={0*vdda}
Xone7 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone7.q)={1*vdda} v(xone7.qb)={0*vdda}
Xone8 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone8.q)={1*vdda} v(xone8.qb)={0*vdda}
Xone9 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone9.q)={1*vdda} v(xone9.qb)={0*vdda}
Xone10 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone10.q)={1*vdda} v(xone10.qb)={0*vdda}
Xone11 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone11.q)={1*vdda} v(xone11.qb)={0*vdda}
Xone12 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone12.q)={1*vdda} v(xone12.qb)={0*vdda}
Xone13 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone13.q)={1*vdda} v(xone13.qb)={0*vdda}
Xone14 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone14.q)={1*vdda} v(xone14.qb)={0*vdda}
Xone15 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone15.q)={1*vdda} v(xone15.qb)={0*vdda}
Xone16 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone16.q)={1*vdda} v(xone16.qb)={0*vdda}
Xone17 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone17.q)={1*vdda} v(xone17.qb)={0*vdda}
Xone18 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone18.q)={1*vdda} v(xone18.qb)={0*vdda}
Xone19 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone19.q)={1*vdda} v(xone19.qb)={0*vdda}
Xone20 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone20.q)={1*vdda} v(xone20.qb)={0*vdda}
Xone21 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone21.q)={1*vdda} v(xone21.qb)={0*vdda}
Xone22 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone22.q)={1*vdda} v(xone22.qb)={0*vdda}
Xone23 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone23.q)={1*vdda} v(xone23.qb)={0*vdda}
Xone24 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone24.q)={1*vdda} v(xone24.qb)={0*vdda}
Xone25 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone25.q)={1*vdda} v(xone25.qb)={0*vdda}
Xone26 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone26.q)={1*vdda} v(xone26.qb)={0*vdda}
Xone27 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone27.q)={1*vdda} v(xone27.qb)={0*vdda}
Xone28 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone28.q)={1*vdda} v(xone28.qb)={0*vdda}
Xone29 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone29.q)={1*vdda} v(xone29.qb)={0*vdda}
Xone30 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone30.q)={1*vdda} v(xone30.qb)={0*vdda}
Xone31 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone31.q)={1*vdda} v(xone31.qb)={0*vdda}
Xone32 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone32.q)={1*vdda} v(xone32.qb)={0*vdda}
Xone33 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone33.q)={1*vdda} v(xone33.qb)={0*vdda}
Xone34 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone34.q)={1*vdda} v(xone34.qb)={0*vdda}
Xone35 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone35.q)={1*vdda} v(xone35.qb)={0*vdda}
Xone36 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone36.q)={1*vdda} v(xone36.qb)={0*vdda}
Xone37 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone37.q)={1*vdda} v(xone37.qb)={0*vdda}
Xone38 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone38.q)={1*vdda} v(xone38.qb)={0*vdda}
Xone39 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone39.q)={1*vdda} v(xone39.qb)={0*vdda}
Xone40 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone40.q)={1*vdda} v(xone40.qb)={0*vdda}
Xone41 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone41.q)={1*vdda} v(xone41.qb)={0*vdda}
Xone42 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone42.q)={1*vdda} v(xone42.qb)={0*vdda}
Xone43 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone43.q)={1*vdda} v(xone43.qb)={0*vdda}
Xone44 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone44.q)={1*vdda} v(xone44.qb)={0*vdda}
Xone45 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone45.q)={1*vdda} v(xone45.qb)={0*vdda}
Xone46 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone46.q)={1*vdda} v(xone46.qb)={0*vdda}
Xone47 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone47.q)={1*vdda} v(xone47.qb)={0*vdda}
Xone48 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone48.q)={1*vdda} v(xone48.qb)={0*vdda}
Xone49 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone49.q)={1*vdda} v(xone49.qb)={0*vdda}
Xone50 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone50.q)={1*vdda} v(xone50.qb)={0*vdda}
Xone51 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone51.q)={1*vdda} v(xone51.qb)={0*vdda}
Xone52 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone52.q)={1*vdda} v(xone52.qb)={0*vdda}
Xone53 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone53.q)={1*vdda} v(xone53.qb)={0*vdda}
Xone54 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone54.q)={1*vdda} v(xone54.qb)={0*vdda}
Xone55 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone55.q)={1*vdda} v(xone55.qb)={0*vdda}
Xone56 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone56.q)={1*vdda} v(xone56.qb)={0*vdda}
Xone57 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone57.q)={1*vdda} v(xone57.qb)={0*vdda}
Xone58 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone58.q)={1*vdda} v(xone58.qb)={0*vdda}
Xone59 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone59.q)={1*vdda} v(xone59.qb)={0*vdda}
Xone60 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone60.q)={1*vdda} v(xone60.qb)={0*vdda}
Xone61 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone61.q)={1*vdda} v(xone61.qb)={0*vdda}
Xone62 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone62.q)={1*vdda} v(xone62.qb)={0*vdda}
Xone63 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone63.q)={1*vdda} v(xone63.qb)={0*vdda}
Xone64 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone64.q)={1*vdda} v(xone64.qb)={0*vdda}
Xone65 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone65.q)={1*vdda} v(xone65.qb)={0*vdda}
Xone66 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone66.q)={1*vdda} v(xone66.qb)={0*vdda}
Xone67 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone67.q)={1*vdda} v(xone67.qb)={0*vdda}
Xone68 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone68.q)={1*vdda} v(xone68.qb)={0*vdda}
Xone69 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone69.q)={1*vdda} v(xone69.qb)={0*vdda}
Xone70 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone70.q)={1*vdda} v(xone70.qb)={0*vdda}
Xone71 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone71.q)={1*vdda} v(xone71.qb)={0*vdda}
Xone72 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone72.q)={1*vdda} v(xone72.qb)={0*vdda}
Xone73 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone73.q)={1*vdda} v(xone73.qb)={0*vdda}
Xone74 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone74.q)={1*vdda} v(xone74.qb)={0*vdda}
Xone75 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone75.q)={1*vdda} v(xone75.qb)={0*vdda}
Xone76 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone76.q)={1*vdda} v(xone76.qb)={0*vdda}
Xone77 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone77.q)={1*vdda} v(xone77.qb)={0*vdda}
Xone78 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone78.q)={1*vdda} v(xone78.qb)={0*vdda}
Xone79 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone79.q)={1*vdda} v(xone79.qb)={0*vdda}
Xone80 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone80.q)={1*vdda} v(xone80.qb)={0*vdda}
Xone81 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone81.q)={1*vdda} v(xone81.qb)={0*vdda}
Xone82 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone82.q)={1*vdda} v(xone82.qb)={0*vdda}
Xone83 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone83.q)={1*vdda} v(xone83.qb)={0*vdda}
Xone84 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone84.q)={1*vdda} v(xone84.qb)={0*vdda}
Xone85 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone85.q)={1*vdda} v(xone85.qb)={0*vdda}
Xone86 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone86.q)={1*vdda} v(xone86.qb)={0*vdda}
Xone87 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone87.q)={1*vdda} v(xone87.qb)={0*vdda}
Xone88 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone88.q)={1*vdda} v(xone88.qb)={0*vdda}
Xone89 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone89.q)={1*vdda} v(xone89.qb)={0*vdda}
Xone90 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone90.q)={1*vdda} v(xone90.qb)={0*vdda}
Xone91 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone91.q)={1*vdda} v(xone91.qb)={0*vdda}
Xone92 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone92.q)={1*vdda} v(xone92.qb)={0*vdda}
Xone93 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone93.q)={1*vdda} v(xone93.qb)={0*vdda}
Xone94 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone94.q)={1*vdda} v(xone94.qb)={0*vdda}
Xone95 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone95.q)={1*vdda} v(xone95.qb)={0*vdda}
Xone96 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone96.q)={1*vdda} v(xone96.qb)={0*vdda}
Xone97 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone97.q)={1*vdda} v(xone97.qb)={0*vdda}
Xone98 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone98.q)={1*vdda} v(xone98.qb)={0*vdda}
Xone99 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone99.q)={1*vdda} v(xone99.qb)={0*vdda}
Xone100 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone100.q)={1*vdda} v(xone100.qb)={0*vdda}
Xone101 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone101.q)={1*vdda} v(xone101.qb)={0*vdda}
Xone102 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone102.q)={1*vdda} v(xone102.qb)={0*vdda}
Xone103 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone103.q)={1*vdda} v(xone103.qb)={0*vdda}
Xone104 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone104.q)={1*vdda} v(xone104.qb)={0*vdda}
Xone105 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone105.q)={1*vdda} v(xone105.qb)={0*vdda}
Xone106 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone106.q)={1*vdda} v(xone106.qb)={0*vdda}
Xone107 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone107.q)={1*vdda} v(xone107.qb)={0*vdda}
Xone108 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone108.q)={1*vdda} v(xone108.qb)={0*vdda}
Xone109 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone109.q)={1*vdda} v(xone109.qb)={0*vdda}
Xone110 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone110.q)={1*vdda} v(xone110.qb)={0*vdda}
Xone111 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone111.q)={1*vdda} v(xone111.qb)={0*vdda}
Xone112 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone112.q)={1*vdda} v(xone112.qb)={0*vdda}
Xone113 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone113.q)={1*vdda} v(xone113.qb)={0*vdda}
Xone114 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone114.q)={1*vdda} v(xone114.qb)={0*vdda}
Xone115 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone115.q)={1*vdda} v(xone115.qb)={0*vdda}
Xone116 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone116.q)={1*vdda} v(xone116.qb)={0*vdda}
Xone117 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone117.q)={1*vdda} v(xone117.qb)={0*vdda}
Xone118 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone118.q)={1*vdda} v(xone118.qb)={0*vdda}
Xone119 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone119.q)={1*vdda} v(xone119.qb)={0*vdda}
Xone120 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone120.q)={1*vdda} v(xone120.qb)={0*vdda}
Xone121 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone121.q)={1*vdda} v(xone121.qb)={0*vdda}
Xone122 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone122.q)={1*vdda} v(xone122.qb)={0*vdda}
Xone123 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone123.q)={1*vdda} v(xone123.qb)={0*vdda}
Xone124 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone124.q)={1*vdda} v(xone124.qb)={0*vdda}
Xone125 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone125.q)={1*vdda} v(xone125.qb)={0*vdda}
Xone126 VSS VSS WBLone WBLBone RBLONE VDDA VSS bitcell
.nodeset v(xone126.q)={1*vdda} v(xone126.qb)={0*vdda}

* 127 unaccessed cells holding 0
Xzero0 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero0.q)={0*vdda} v(xzero0.qb)={1*vdda}
Xzero1 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero1.q)={0*vdda} v(xzero1.qb)={1*vdda}
Xzero2 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero2.q)={0*vdda} v(xzero2.qb)={1*vdda}
Xzero3 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero3.q)={0*vdda} v(xzero3.qb)={1*vdda}
Xzero4 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero4.q)={0*vdda} v(xzero4.qb)={1*vdda}
Xzero5 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero5.q)={0*vdda} v(xzero5.qb)={1*vdda}
Xzero6 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero6.q)={0*vdda} v(xzero6.qb)={1*vdda}
Xzero7 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero7.q)={0*vdda} v(xzero7.qb)={1*vdda}
Xzero8 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero8.q)={0*vdda} v(xzero8.qb)={1*vdda}
Xzero9 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero9.q)={0*vdda} v(xzero9.qb)={1*vdda}
Xzero10 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero10.q)={0*vdda} v(xzero10.qb)={1*vdda}
Xzero11 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero11.q)={0*vdda} v(xzero11.qb)={1*vdda}
Xzero12 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero12.q)={0*vdda} v(xzero12.qb)={1*vdda}
Xzero13 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero13.q)={0*vdda} v(xzero13.qb)={1*vdda}
Xzero14 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero14.q)={0*vdda} v(xzero14.qb)={1*vdda}
Xzero15 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero15.q)={0*vdda} v(xzero15.qb)={1*vdda}
Xzero16 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero16.q)={0*vdda} v(xzero16.qb)={1*vdda}
Xzero17 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero17.q)={0*vdda} v(xzero17.qb)={1*vdda}
Xzero18 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero18.q)={0*vdda} v(xzero18.qb)={1*vdda}
Xzero19 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero19.q)={0*vdda} v(xzero19.qb)={1*vdda}
Xzero20 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero20.q)={0*vdda} v(xzero20.qb)={1*vdda}
Xzero21 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero21.q)={0*vdda} v(xzero21.qb)={1*vdda}
Xzero22 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero22.q)={0*vdda} v(xzero22.qb)={1*vdda}
Xzero23 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero23.q)={0*vdda} v(xzero23.qb)={1*vdda}
Xzero24 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero24.q)={0*vdda} v(xzero24.qb)={1*vdda}
Xzero25 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero25.q)={0*vdda} v(xzero25.qb)={1*vdda}
Xzero26 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero26.q)={0*vdda} v(xzero26.qb)={1*vdda}
Xzero27 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero27.q)={0*vdda} v(xzero27.qb)={1*vdda}
Xzero28 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero28.q)={0*vdda} v(xzero28.qb)={1*vdda}
Xzero29 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero29.q)={0*vdda} v(xzero29.qb)={1*vdda}
Xzero30 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero30.q)={0*vdda} v(xzero30.qb)={1*vdda}
Xzero31 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero31.q)={0*vdda} v(xzero31.qb)={1*vdda}
Xzero32 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero32.q)={0*vdda} v(xzero32.qb)={1*vdda}
Xzero33 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero33.q)={0*vdda} v(xzero33.qb)={1*vdda}
Xzero34 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero34.q)={0*vdda} v(xzero34.qb)={1*vdda}
Xzero35 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero35.q)={0*vdda} v(xzero35.qb)={1*vdda}
Xzero36 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero36.q)={0*vdda} v(xzero36.qb)={1*vdda}
Xzero37 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero37.q)={0*vdda} v(xzero37.qb)={1*vdda}
Xzero38 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero38.q)={0*vdda} v(xzero38.qb)={1*vdda}
Xzero39 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero39.q)={0*vdda} v(xzero39.qb)={1*vdda}
Xzero40 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero40.q)={0*vdda} v(xzero40.qb)={1*vdda}
Xzero41 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero41.q)={0*vdda} v(xzero41.qb)={1*vdda}
Xzero42 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero42.q)={0*vdda} v(xzero42.qb)={1*vdda}
Xzero43 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero43.q)={0*vdda} v(xzero43.qb)={1*vdda}
Xzero44 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero44.q)={0*vdda} v(xzero44.qb)={1*vdda}
Xzero45 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero45.q)={0*vdda} v(xzero45.qb)={1*vdda}
Xzero46 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero46.q)={0*vdda} v(xzero46.qb)={1*vdda}
Xzero47 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero47.q)={0*vdda} v(xzero47.qb)={1*vdda}
Xzero48 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero48.q)={0*vdda} v(xzero48.qb)={1*vdda}
Xzero49 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero49.q)={0*vdda} v(xzero49.qb)={1*vdda}
Xzero50 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero50.q)={0*vdda} v(xzero50.qb)={1*vdda}
Xzero51 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero51.q)={0*vdda} v(xzero51.qb)={1*vdda}
Xzero52 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero52.q)={0*vdda} v(xzero52.qb)={1*vdda}
Xzero53 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero53.q)={0*vdda} v(xzero53.qb)={1*vdda}
Xzero54 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero54.q)={0*vdda} v(xzero54.qb)={1*vdda}
Xzero55 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero55.q)={0*vdda} v(xzero55.qb)={1*vdda}
Xzero56 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero56.q)={0*vdda} v(xzero56.qb)={1*vdda}
Xzero57 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero57.q)={0*vdda} v(xzero57.qb)={1*vdda}
Xzero58 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero58.q)={0*vdda} v(xzero58.qb)={1*vdda}
Xzero59 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero59.q)={0*vdda} v(xzero59.qb)={1*vdda}
Xzero60 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero60.q)={0*vdda} v(xzero60.qb)={1*vdda}
Xzero61 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero61.q)={0*vdda} v(xzero61.qb)={1*vdda}
Xzero62 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero62.q)={0*vdda} v(xzero62.qb)={1*vdda}
Xzero63 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero63.q)={0*vdda} v(xzero63.qb)={1*vdda}
Xzero64 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero64.q)={0*vdda} v(xzero64.qb)={1*vdda}
Xzero65 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero65.q)={0*vdda} v(xzero65.qb)={1*vdda}
Xzero66 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero66.q)={0*vdda} v(xzero66.qb)={1*vdda}
Xzero67 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero67.q)={0*vdda} v(xzero67.qb)={1*vdda}
Xzero68 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero68.q)={0*vdda} v(xzero68.qb)={1*vdda}
Xzero69 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero69.q)={0*vdda} v(xzero69.qb)={1*vdda}
Xzero70 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero70.q)={0*vdda} v(xzero70.qb)={1*vdda}
Xzero71 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero71.q)={0*vdda} v(xzero71.qb)={1*vdda}
Xzero72 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero72.q)={0*vdda} v(xzero72.qb)={1*vdda}
Xzero73 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero73.q)={0*vdda} v(xzero73.qb)={1*vdda}
Xzero74 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero74.q)={0*vdda} v(xzero74.qb)={1*vdda}
Xzero75 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero75.q)={0*vdda} v(xzero75.qb)={1*vdda}
Xzero76 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero76.q)={0*vdda} v(xzero76.qb)={1*vdda}
Xzero77 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero77.q)={0*vdda} v(xzero77.qb)={1*vdda}
Xzero78 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero78.q)={0*vdda} v(xzero78.qb)={1*vdda}
Xzero79 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero79.q)={0*vdda} v(xzero79.qb)={1*vdda}
Xzero80 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero80.q)={0*vdda} v(xzero80.qb)={1*vdda}
Xzero81 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero81.q)={0*vdda} v(xzero81.qb)={1*vdda}
Xzero82 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero82.q)={0*vdda} v(xzero82.qb)={1*vdda}
Xzero83 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero83.q)={0*vdda} v(xzero83.qb)={1*vdda}
Xzero84 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero84.q)={0*vdda} v(xzero84.qb)={1*vdda}
Xzero85 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero85.q)={0*vdda} v(xzero85.qb)={1*vdda}
Xzero86 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero86.q)={0*vdda} v(xzero86.qb)={1*vdda}
Xzero87 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero87.q)={0*vdda} v(xzero87.qb)={1*vdda}
Xzero88 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero88.q)={0*vdda} v(xzero88.qb)={1*vdda}
Xzero89 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero89.q)={0*vdda} v(xzero89.qb)={1*vdda}
Xzero90 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero90.q)={0*vdda} v(xzero90.qb)={1*vdda}
Xzero91 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero91.q)={0*vdda} v(xzero91.qb)={1*vdda}
Xzero92 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero92.q)={0*vdda} v(xzero92.qb)={1*vdda}
Xzero93 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero93.q)={0*vdda} v(xzero93.qb)={1*vdda}
Xzero94 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero94.q)={0*vdda} v(xzero94.qb)={1*vdda}
Xzero95 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero95.q)={0*vdda} v(xzero95.qb)={1*vdda}
Xzero96 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero96.q)={0*vdda} v(xzero96.qb)={1*vdda}
Xzero97 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero97.q)={0*vdda} v(xzero97.qb)={1*vdda}
Xzero98 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero98.q)={0*vdda} v(xzero98.qb)={1*vdda}
Xzero99 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero99.q)={0*vdda} v(xzero99.qb)={1*vdda}
Xzero100 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero100.q)={0*vdda} v(xzero100.qb)={1*vdda}
Xzero101 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero101.q)={0*vdda} v(xzero101.qb)={1*vdda}
Xzero102 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero102.q)={0*vdda} v(xzero102.qb)={1*vdda}
Xzero103 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero103.q)={0*vdda} v(xzero103.qb)={1*vdda}
Xzero104 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero104.q)={0*vdda} v(xzero104.qb)={1*vdda}
Xzero105 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero105.q)={0*vdda} v(xzero105.qb)={1*vdda}
Xzero106 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero106.q)={0*vdda} v(xzero106.qb)={1*vdda}
Xzero107 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero107.q)={0*vdda} v(xzero107.qb)={1*vdda}
Xzero108 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero108.q)={0*vdda} v(xzero108.qb)={1*vdda}
Xzero109 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero109.q)={0*vdda} v(xzero109.qb)={1*vdda}
Xzero110 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero110.q)={0*vdda} v(xzero110.qb)={1*vdda}
Xzero111 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero111.q)={0*vdda} v(xzero111.qb)={1*vdda}
Xzero112 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero112.q)={0*vdda} v(xzero112.qb)={1*vdda}
Xzero113 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero113.q)={0*vdda} v(xzero113.qb)={1*vdda}
Xzero114 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero114.q)={0*vdda} v(xzero114.qb)={1*vdda}
Xzero115 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero115.q)={0*vdda} v(xzero115.qb)={1*vdda}
Xzero116 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero116.q)={0*vdda} v(xzero116.qb)={1*vdda}
Xzero117 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero117.q)={0*vdda} v(xzero117.qb)={1*vdda}
Xzero118 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero118.q)={0*vdda} v(xzero118.qb)={1*vdda}
Xzero119 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero119.q)={0*vdda} v(xzero119.qb)={1*vdda}
Xzero120 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero120.q)={0*vdda} v(xzero120.qb)={1*vdda}
Xzero121 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero121.q)={0*vdda} v(xzero121.qb)={1*vdda}
Xzero122 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero122.q)={0*vdda} v(xzero122.qb)={1*vdda}
Xzero123 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero123.q)={0*vdda} v(xzero123.qb)={1*vdda}
Xzero124 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero124.q)={0*vdda} v(xzero124.qb)={1*vdda}
Xzero125 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero125.q)={0*vdda} v(xzero125.qb)={1*vdda}
Xzero126 VSS VSS WBLzero WBLBzero RBLZERO VDDA VSS bitcell
.nodeset v(xzero126.q)={0*vdda} v(xzero126.qb)={1*vdda}

* keeper and read stack against each other, with RBL 0.3 V below the rail
VRBLKEEP RBLKEEP VSS {vdd-0.3}
Xsense RBLKEEP VDD VSS VSS DOUTKEEP VDD VDD VSS rsense
CDOUT DOUTKEEP VSS 20f
VRBLLOW RBLLOW VSS {vdd-0.3}
VWBLlow WBLlow VSS {vdd}
VWBLBlow WBLBlow VSS {vdd}
Xlow VSS VDD WBLlow WBLBlow RBLLOW VDDA VSS bitcell
.nodeset v(xlow.q)={vdda} v(xlow.qb)=0

.control
op
let read = -i(vrblread)
let one = -i(vrblone)
let zero = -i(vrblzero)
let leak = one
if zero > one
  let leak = zero
end
let keep = i(vrblkeep)
let low = -i(vrbllow)
let ratio = read/leak
let read_ua = read*1e6
let leak_na = leak*1e9
let keep_ua = keep*1e6
let keeper_share = keep/low
let keeper_hold = keep/leak
echo "ratio = $&ratio"
echo "read_ua = $&read_ua"
echo "leak_na = $&leak_na"
echo "keep_ua = $&keep_ua"
echo "keeper_share = $&keeper_share"
echo "keeper_hold = $&keeper_hold"
.endc
.end
