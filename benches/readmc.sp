* orolinestore column read time with mismatch
* Written by benches/stimulus.py; edit that script, not this file.
* Column a holds 0 in rows 0-126 and 1 in row 127. Column b holds 1 in rows 0-126 and
* 0 in row 127: it reads that 0 first, against 127 ones, then reads a 1 from row 0.

.include ../spice/bitcell.spice
.include ../spice/rsense.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vdda=1.8

VVDD VDD VSS {vdd}
VVDDA VDDA VSS {vdda}
VBUF VBUF VSS {vdd}
VGND VSS 0 0

* controls through kit buffers, sized as the macro's drivers
VPCHB PCHB_SRC VSS pwl( 0 {0*vdd} 2.000n {0*vdd} 2.200n {1*vdd} 11.000n {1*vdd} 11.200n {0*vdd}
+ 15.000n {0*vdd} 15.200n {1*vdd} 24.000n {1*vdd} 24.200n {0*vdd} )
XBPCHB PCHB_SRC VSS VSS VBUF VBUF PCHB sky130_fd_sc_hd__buf_8
VOLE OLE_SRC VSS pwl( 0 {0*vdd} 2.200n {0*vdd} 2.400n {1*vdd} 10.000n {1*vdd} 10.200n {0*vdd}
+ 15.200n {0*vdd} 15.400n {1*vdd} 23.000n {1*vdd} 23.200n {0*vdd} )
XBOLE OLE_SRC VSS VSS VBUF VBUF OLE sky130_fd_sc_hd__buf_4
VRWLLAST RWLLAST_SRC VSS pwl( 0 {0*vdd} 2.400n {0*vdd} 2.600n {1*vdd} 10.500n {1*vdd} 10.700n
+ {0*vdd} 15.400n {0*vdd} 15.600n {1*vdd} 23.500n {1*vdd} 23.700n {0*vdd} )
XBRWLLAST RWLLAST_SRC VSS VSS VBUF VBUF RWLLAST sky130_fd_sc_hd__buf_4
VRWLFIRST RWLFIRST_SRC VSS pwl( 0 {0*vdd} 15.400n {0*vdd} 15.600n {1*vdd} 23.500n {1*vdd} 23.700n
+ {0*vdd} )
XBRWLFIRST RWLFIRST_SRC VSS VSS VBUF VBUF RWLFIRST sky130_fd_sc_hd__buf_4

* column a
VWBLa WBLa VSS {vdd}
VWBLBa WBLBa VSS {vdd}
Cawire RBLA VSS 87.2f
Canear RBLA WBLBa 2.5f
Canext RBLA WBLa 2.5f
Xa0 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa0.q)={0*vdda} v(xa0.qb)={1*vdda}
Xa1 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa1.q)={0*vdda} v(xa1.qb)={1*vdda}
Xa2 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa2.q)={0*vdda} v(xa2.qb)={1*vdda}
Xa3 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa3.q)={0*vdda} v(xa3.qb)={1*vdda}
Xa4 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa4.q)={0*vdda} v(xa4.qb)={1*vdda}
Xa5 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa5.q)={0*vdda} v(xa5.qb)={1*vdda}
Xa6 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa6.q)={0*vdda} v(xa6.qb)={1*vdda}
Xa7 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa7.q)={0*vdda} v(xa7.qb)={1*vdda}
Xa8 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa8.q)={0*vdda} v(xa8.qb)={1*vdda}
Xa9 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa9.q)={0*vdda} v(xa9.qb)={1*vdda}
Xa10 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa10.q)={0*vdda} v(xa10.qb)={1*vdda}
Xa11 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa11.q)={0*vdda} v(xa11.qb)={1*vdda}
Xa12 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa12.q)={0*vdda} v(xa12.qb)={1*vdda}
Xa13 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa13.q)={0*vdda} v(xa13.qb)={1*vdda}
Xa14 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa14.q)={0*vdda} v(xa14.qb)={1*vdda}
Xa15 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa15.q)={0*vdda} v(xa15.qb)={1*vdda}
Xa16 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa16.q)={0*vdda} v(xa16.qb)={1*vdda}
Xa17 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa17.q)={0*vdda} v(xa17.qb)={1*vdda}
Xa18 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa18.q)={0*vdda} v(xa18.qb)={1*vdda}
Xa19 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa19.q)={0*vdda} v(xa19.qb)={1*vdda}
Xa20 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa20.q)={0*vdda} v(xa20.qb)={1*vdda}
Xa21 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa21.q)={0*vdda} v(xa21.qb)={1*vdda}
Xa22 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa22.q)={0*vdda} v(xa22.qb)={1*vdda}
Xa23 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa23.q)={0*vdda} v(xa23.qb)={1*vdda}
Xa24 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa24.q)={0*vdda} v(xa24.qb)={1*vdda}
Xa25 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa25.q)={0*vdda} v(xa25.qb)={1*vdda}
Xa26 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa26.q)={0*vdda} v(xa26.qb)={1*vdda}
Xa27 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa27.q)={0*vdda} v(xa27.qb)={1*vdda}
Xa28 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa28.q)={0*vdda} v(xa28.qb)={1*vdda}
Xa29 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa29.q)={0*vdda} v(xa29.qb)={1*vdda}
Xa30 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa30.q)={0*vdda} v(xa30.qb)={1*vdda}
Xa31 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa31.q)={0*vdda} v(xa31.qb)={1*vdda}
Xa32 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa32.q)={0*vdda} v(xa32.qb)={1*vdda}
Xa33 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa33.q)={0*vdda} v(xa33.qb)={1*vdda}
Xa34 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa34.q)={0*vdda} v(xa34.qb)={1*vdda}
Xa35 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa35.q)={0*vdda} v(xa35.qb)={1*vdda}
Xa36 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa36.q)={0*vdda} v(xa36.qb)={1*vdda}
Xa37 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa37.q)={0*vdda} v(xa37.qb)={1*vdda}
Xa38 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa38.q)={0*vdda} v(xa38.qb)={1*vdda}
Xa39 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa39.q)={0*vdda} v(xa39.qb)={1*vdda}
Xa40 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa40.q)={0*vdda} v(xa40.qb)={1*vdda}
Xa41 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa41.q)={0*vdda} v(xa41.qb)={1*vdda}
Xa42 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa42.q)={0*vdda} v(xa42.qb)={1*vdda}
Xa43 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa43.q)={0*vdda} v(xa43.qb)={1*vdda}
Xa44 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa44.q)={0*vdda} v(xa44.qb)={1*vdda}
Xa45 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa45.q)={0*vdda} v(xa45.qb)={1*vdda}
Xa46 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa46.q)={0*vdda} v(xa46.qb)={1*vdda}
Xa47 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa47.q)={0*vdda} v(xa47.qb)={1*vdda}
Xa48 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa48.q)={0*vdda} v(xa48.qb)={1*vdda}
Xa49 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa49.q)={0*vdda} v(xa49.qb)={1*vdda}
Xa50 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa50.q)={0*vdda} v(xa50.qb)={1*vdda}
Xa51 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa51.q)={0*vdda} v(xa51.qb)={1*vdda}
Xa52 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa52.q)={0*vdda} v(xa52.qb)={1*vdda}
Xa53 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa53.q)={0*vdda} v(xa53.qb)={1*vdda}
Xa54 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa54.q)={0*vdda} v(xa54.qb)={1*vdda}
Xa55 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa55.q)={0*vdda} v(xa55.qb)={1*vdda}
Xa56 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa56.q)={0*vdda} v(xa56.qb)={1*vdda}
Xa57 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa57.q)={0*vdda} v(xa57.qb)={1*vdda}
Xa58 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa58.q)={0*vdda} v(xa58.qb)={1*vdda}
Xa59 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa59.q)={0*vdda} v(xa59.qb)={1*vdda}
Xa60 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa60.q)={0*vdda} v(xa60.qb)={1*vdda}
Xa61 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa61.q)={0*vdda} v(xa61.qb)={1*vdda}
Xa62 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa62.q)={0*vdda} v(xa62.qb)={1*vdda}
Xa63 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa63.q)={0*vdda} v(xa63.qb)={1*vdda}
Xa64 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa64.q)={0*vdda} v(xa64.qb)={1*vdda}
Xa65 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa65.q)={0*vdda} v(xa65.qb)={1*vdda}
Xa66 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa66.q)={0*vdda} v(xa66.qb)={1*vdda}
Xa67 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa67.q)={0*vdda} v(xa67.qb)={1*vdda}
Xa68 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa68.q)={0*vdda} v(xa68.qb)={1*vdda}
Xa69 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa69.q)={0*vdda} v(xa69.qb)={1*vdda}
Xa70 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa70.q)={0*vdda} v(xa70.qb)={1*vdda}
Xa71 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa71.q)={0*vdda} v(xa71.qb)={1*vdda}
Xa72 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa72.q)={0*vdda} v(xa72.qb)={1*vdda}
Xa73 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa73.q)={0*vdda} v(xa73.qb)={1*vdda}
Xa74 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa74.q)={0*vdda} v(xa74.qb)={1*vdda}
Xa75 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa75.q)={0*vdda} v(xa75.qb)={1*vdda}
Xa76 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa76.q)={0*vdda} v(xa76.qb)={1*vdda}
Xa77 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa77.q)={0*vdda} v(xa77.qb)={1*vdda}
Xa78 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa78.q)={0*vdda} v(xa78.qb)={1*vdda}
Xa79 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa79.q)={0*vdda} v(xa79.qb)={1*vdda}
Xa80 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa80.q)={0*vdda} v(xa80.qb)={1*vdda}
Xa81 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa81.q)={0*vdda} v(xa81.qb)={1*vdda}
Xa82 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa82.q)={0*vdda} v(xa82.qb)={1*vdda}
Xa83 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa83.q)={0*vdda} v(xa83.qb)={1*vdda}
Xa84 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa84.q)={0*vdda} v(xa84.qb)={1*vdda}
Xa85 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa85.q)={0*vdda} v(xa85.qb)={1*vdda}
Xa86 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa86.q)={0*vdda} v(xa86.qb)={1*vdda}
Xa87 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa87.q)={0*vdda} v(xa87.qb)={1*vdda}
Xa88 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa88.q)={0*vdda} v(xa88.qb)={1*vdda}
Xa89 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa89.q)={0*vdda} v(xa89.qb)={1*vdda}
Xa90 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa90.q)={0*vdda} v(xa90.qb)={1*vdda}
Xa91 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa91.q)={0*vdda} v(xa91.qb)={1*vdda}
Xa92 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa92.q)={0*vdda} v(xa92.qb)={1*vdda}
Xa93 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa93.q)={0*vdda} v(xa93.qb)={1*vdda}
Xa94 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa94.q)={0*vdda} v(xa94.qb)={1*vdda}
Xa95 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa95.q)={0*vdda} v(xa95.qb)={1*vdda}
Xa96 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa96.q)={0*vdda} v(xa96.qb)={1*vdda}
Xa97 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa97.q)={0*vdda} v(xa97.qb)={1*vdda}
Xa98 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa98.q)={0*vdda} v(xa98.qb)={1*vdda}
Xa99 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa99.q)={0*vdda} v(xa99.qb)={1*vdda}
Xa100 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa100.q)={0*vdda} v(xa100.qb)={1*vdda}
Xa101 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa101.q)={0*vdda} v(xa101.qb)={1*vdda}
Xa102 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa102.q)={0*vdda} v(xa102.qb)={1*vdda}
Xa103 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa103.q)={0*vdda} v(xa103.qb)={1*vdda}
Xa104 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa104.q)={0*vdda} v(xa104.qb)={1*vdda}
Xa105 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa105.q)={0*vdda} v(xa105.qb)={1*vdda}
Xa106 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa106.q)={0*vdda} v(xa106.qb)={1*vdda}
Xa107 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa107.q)={0*vdda} v(xa107.qb)={1*vdda}
Xa108 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa108.q)={0*vdda} v(xa108.qb)={1*vdda}
Xa109 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa109.q)={0*vdda} v(xa109.qb)={1*vdda}
Xa110 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa110.q)={0*vdda} v(xa110.qb)={1*vdda}
Xa111 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa111.q)={0*vdda} v(xa111.qb)={1*vdda}
Xa112 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa112.q)={0*vdda} v(xa112.qb)={1*vdda}
Xa113 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa113.q)={0*vdda} v(xa113.qb)={1*vdda}
Xa114 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa114.q)={0*vdda} v(xa114.qb)={1*vdda}
Xa115 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa115.q)={0*vdda} v(xa115.qb)={1*vdda}
Xa116 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa116.q)={0*vdda} v(xa116.qb)={1*vdda}
Xa117 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa117.q)={0*vdda} v(xa117.qb)={1*vdda}
Xa118 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa118.q)={0*vdda} v(xa118.qb)={1*vdda}
Xa119 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa119.q)={0*vdda} v(xa119.qb)={1*vdda}
Xa120 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa120.q)={0*vdda} v(xa120.qb)={1*vdda}
Xa121 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa121.q)={0*vdda} v(xa121.qb)={1*vdda}
Xa122 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa122.q)={0*vdda} v(xa122.qb)={1*vdda}
Xa123 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa123.q)={0*vdda} v(xa123.qb)={1*vdda}
Xa124 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa124.q)={0*vdda} v(xa124.qb)={1*vdda}
Xa125 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa125.q)={0*vdda} v(xa125.qb)={1*vdda}
Xa126 VSS VSS WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa126.q)={0*vdda} v(xa126.qb)={1*vdda}
Xa127 VSS RWLLAST WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa127.q)={1*vdda} v(xa127.qb)={0*vdda}
Xasense RBLA PCHB OLE VSS DOUTa VDD VDD VSS rsense
Caout DOUTa VSS 20f
XFFa VSS DOUTa VSS VSS VBUF VBUF Qa sky130_fd_sc_hd__dfxtp_1

* column b
VWBLb WBLb VSS {vdd}
VWBLBb WBLBb VSS {vdd}
Cbwire RBLB VSS 87.2f
Cbnear RBLB WBLBb 2.5f
Cbnext RBLB WBLb 2.5f
Xb0 VSS RWLFIRST WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb0.q)={1*vdda} v(xb0.qb)={0*vdda}
Xb1 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb1.q)={1*vdda} v(xb1.qb)={0*vdda}
Xb2 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb2.q)={1*vdda} v(xb2.qb)={0*vdda}
Xb3 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb3.q)={1*vdda} v(xb3.qb)={0*vdda}
Xb4 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb4.q)={1*vdda} v(xb4.qb)={0*vdda}
Xb5 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb5.q)={1*vdda} v(xb5.qb)={0*vdda}
Xb6 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb6.q)={1*vdda} v(xb6.qb)={0*vdda}
Xb7 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb7.q)={1*vdda} v(xb7.qb)={0*vdda}
Xb8 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb8.q)={1*vdda} v(xb8.qb)={0*vdda}
Xb9 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb9.q)={1*vdda} v(xb9.qb)={0*vdda}
Xb10 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb10.q)={1*vdda} v(xb10.qb)={0*vdda}
Xb11 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb11.q)={1*vdda} v(xb11.qb)={0*vdda}
Xb12 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb12.q)={1*vdda} v(xb12.qb)={0*vdda}
Xb13 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb13.q)={1*vdda} v(xb13.qb)={0*vdda}
Xb14 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb14.q)={1*vdda} v(xb14.qb)={0*vdda}
Xb15 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb15.q)={1*vdda} v(xb15.qb)={0*vdda}
Xb16 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb16.q)={1*vdda} v(xb16.qb)={0*vdda}
Xb17 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb17.q)={1*vdda} v(xb17.qb)={0*vdda}
Xb18 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb18.q)={1*vdda} v(xb18.qb)={0*vdda}
Xb19 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb19.q)={1*vdda} v(xb19.qb)={0*vdda}
Xb20 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb20.q)={1*vdda} v(xb20.qb)={0*vdda}
Xb21 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb21.q)={1*vdda} v(xb21.qb)={0*vdda}
Xb22 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb22.q)={1*vdda} v(xb22.qb)={0*vdda}
Xb23 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb23.q)={1*vdda} v(xb23.qb)={0*vdda}
Xb24 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb24.q)={1*vdda} v(xb24.qb)={0*vdda}
Xb25 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb25.q)={1*vdda} v(xb25.qb)={0*vdda}
Xb26 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb26.q)={1*vdda} v(xb26.qb)={0*vdda}
Xb27 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb27.q)={1*vdda} v(xb27.qb)={0*vdda}
Xb28 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb28.q)={1*vdda} v(xb28.qb)={0*vdda}
Xb29 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb29.q)={1*vdda} v(xb29.qb)={0*vdda}
Xb30 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb30.q)={1*vdda} v(xb30.qb)={0*vdda}
Xb31 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb31.q)={1*vdda} v(xb31.qb)={0*vdda}
Xb32 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb32.q)={1*vdda} v(xb32.qb)={0*vdda}
Xb33 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb33.q)={1*vdda} v(xb33.qb)={0*vdda}
Xb34 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb34.q)={1*vdda} v(xb34.qb)={0*vdda}
Xb35 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb35.q)={1*vdda} v(xb35.qb)={0*vdda}
Xb36 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb36.q)={1*vdda} v(xb36.qb)={0*vdda}
Xb37 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb37.q)={1*vdda} v(xb37.qb)={0*vdda}
Xb38 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb38.q)={1*vdda} v(xb38.qb)={0*vdda}
Xb39 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb39.q)={1*vdda} v(xb39.qb)={0*vdda}
Xb40 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb40.q)={1*vdda} v(xb40.qb)={0*vdda}
Xb41 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb41.q)={1*vdda} v(xb41.qb)={0*vdda}
Xb42 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb42.q)={1*vdda} v(xb42.qb)={0*vdda}
Xb43 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb43.q)={1*vdda} v(xb43.qb)={0*vdda}
Xb44 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb44.q)={1*vdda} v(xb44.qb)={0*vdda}
Xb45 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb45.q)={1*vdda} v(xb45.qb)={0*vdda}
Xb46 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb46.q)={1*vdda} v(xb46.qb)={0*vdda}
Xb47 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb47.q)={1*vdda} v(xb47.qb)={0*vdda}
Xb48 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb48.q)={1*vdda} v(xb48.qb)={0*vdda}
Xb49 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb49.q)={1*vdda} v(xb49.qb)={0*vdda}
Xb50 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb50.q)={1*vdda} v(xb50.qb)={0*vdda}
Xb51 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb51.q)={1*vdda} v(xb51.qb)={0*vdda}
Xb52 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb52.q)={1*vdda} v(xb52.qb)={0*vdda}
Xb53 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb53.q)={1*vdda} v(xb53.qb)={0*vdda}
Xb54 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb54.q)={1*vdda} v(xb54.qb)={0*vdda}
Xb55 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb55.q)={1*vdda} v(xb55.qb)={0*vdda}
Xb56 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb56.q)={1*vdda} v(xb56.qb)={0*vdda}
Xb57 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb57.q)={1*vdda} v(xb57.qb)={0*vdda}
Xb58 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb58.q)={1*vdda} v(xb58.qb)={0*vdda}
Xb59 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb59.q)={1*vdda} v(xb59.qb)={0*vdda}
Xb60 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb60.q)={1*vdda} v(xb60.qb)={0*vdda}
Xb61 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb61.q)={1*vdda} v(xb61.qb)={0*vdda}
Xb62 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb62.q)={1*vdda} v(xb62.qb)={0*vdda}
Xb63 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb63.q)={1*vdda} v(xb63.qb)={0*vdda}
Xb64 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb64.q)={1*vdda} v(xb64.qb)={0*vdda}
Xb65 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb65.q)={1*vdda} v(xb65.qb)={0*vdda}
Xb66 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb66.q)={1*vdda} v(xb66.qb)={0*vdda}
Xb67 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb67.q)={1*vdda} v(xb67.qb)={0*vdda}
Xb68 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb68.q)={1*vdda} v(xb68.qb)={0*vdda}
Xb69 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb69.q)={1*vdda} v(xb69.qb)={0*vdda}
Xb70 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb70.q)={1*vdda} v(xb70.qb)={0*vdda}
Xb71 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb71.q)={1*vdda} v(xb71.qb)={0*vdda}
Xb72 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb72.q)={1*vdda} v(xb72.qb)={0*vdda}
Xb73 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb73.q)={1*vdda} v(xb73.qb)={0*vdda}
Xb74 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb74.q)={1*vdda} v(xb74.qb)={0*vdda}
Xb75 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb75.q)={1*vdda} v(xb75.qb)={0*vdda}
Xb76 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb76.q)={1*vdda} v(xb76.qb)={0*vdda}
Xb77 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb77.q)={1*vdda} v(xb77.qb)={0*vdda}
Xb78 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb78.q)={1*vdda} v(xb78.qb)={0*vdda}
Xb79 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb79.q)={1*vdda} v(xb79.qb)={0*vdda}
Xb80 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb80.q)={1*vdda} v(xb80.qb)={0*vdda}
Xb81 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb81.q)={1*vdda} v(xb81.qb)={0*vdda}
Xb82 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb82.q)={1*vdda} v(xb82.qb)={0*vdda}
Xb83 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb83.q)={1*vdda} v(xb83.qb)={0*vdda}
Xb84 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb84.q)={1*vdda} v(xb84.qb)={0*vdda}
Xb85 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb85.q)={1*vdda} v(xb85.qb)={0*vdda}
Xb86 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb86.q)={1*vdda} v(xb86.qb)={0*vdda}
Xb87 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb87.q)={1*vdda} v(xb87.qb)={0*vdda}
Xb88 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb88.q)={1*vdda} v(xb88.qb)={0*vdda}
Xb89 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb89.q)={1*vdda} v(xb89.qb)={0*vdda}
Xb90 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb90.q)={1*vdda} v(xb90.qb)={0*vdda}
Xb91 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb91.q)={1*vdda} v(xb91.qb)={0*vdda}
Xb92 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb92.q)={1*vdda} v(xb92.qb)={0*vdda}
Xb93 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb93.q)={1*vdda} v(xb93.qb)={0*vdda}
Xb94 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb94.q)={1*vdda} v(xb94.qb)={0*vdda}
Xb95 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb95.q)={1*vdda} v(xb95.qb)={0*vdda}
Xb96 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb96.q)={1*vdda} v(xb96.qb)={0*vdda}
Xb97 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb97.q)={1*vdda} v(xb97.qb)={0*vdda}
Xb98 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb98.q)={1*vdda} v(xb98.qb)={0*vdda}
Xb99 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb99.q)={1*vdda} v(xb99.qb)={0*vdda}
Xb100 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb100.q)={1*vdda} v(xb100.qb)={0*vdda}
Xb101 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb101.q)={1*vdda} v(xb101.qb)={0*vdda}
Xb102 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb102.q)={1*vdda} v(xb102.qb)={0*vdda}
Xb103 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb103.q)={1*vdda} v(xb103.qb)={0*vdda}
Xb104 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb104.q)={1*vdda} v(xb104.qb)={0*vdda}
Xb105 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb105.q)={1*vdda} v(xb105.qb)={0*vdda}
Xb106 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb106.q)={1*vdda} v(xb106.qb)={0*vdda}
Xb107 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb107.q)={1*vdda} v(xb107.qb)={0*vdda}
Xb108 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb108.q)={1*vdda} v(xb108.qb)={0*vdda}
Xb109 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb109.q)={1*vdda} v(xb109.qb)={0*vdda}
Xb110 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb110.q)={1*vdda} v(xb110.qb)={0*vdda}
Xb111 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb111.q)={1*vdda} v(xb111.qb)={0*vdda}
Xb112 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb112.q)={1*vdda} v(xb112.qb)={0*vdda}
Xb113 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb113.q)={1*vdda} v(xb113.qb)={0*vdda}
Xb114 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb114.q)={1*vdda} v(xb114.qb)={0*vdda}
Xb115 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb115.q)={1*vdda} v(xb115.qb)={0*vdda}
Xb116 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb116.q)={1*vdda} v(xb116.qb)={0*vdda}
Xb117 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb117.q)={1*vdda} v(xb117.qb)={0*vdda}
Xb118 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb118.q)={1*vdda} v(xb118.qb)={0*vdda}
Xb119 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb119.q)={1*vdda} v(xb119.qb)={0*vdda}
Xb120 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb120.q)={1*vdda} v(xb120.qb)={0*vdda}
Xb121 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb121.q)={1*vdda} v(xb121.qb)={0*vdda}
Xb122 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb122.q)={1*vdda} v(xb122.qb)={0*vdda}
Xb123 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb123.q)={1*vdda} v(xb123.qb)={0*vdda}
Xb124 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb124.q)={1*vdda} v(xb124.qb)={0*vdda}
Xb125 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb125.q)={1*vdda} v(xb125.qb)={0*vdda}
Xb126 VSS VSS WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb126.q)={1*vdda} v(xb126.qb)={0*vdda}
Xb127 VSS RWLLAST WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb127.q)={0*vdda} v(xb127.qb)={1*vdda}
Xbsense RBLB PCHB OLE VSS DOUTb VDD VDD VSS rsense
Cbout DOUTb VSS 20f
XFFb VSS DOUTb VSS VSS VBUF VBUF Qb sky130_fd_sc_hd__dfxtp_1

.control
save v(douta) v(doutb) v(rwllast) v(rwlfirst) v(vdd)
tran 0.02n 25.000n 0 0.05n
let vrail = v(vdd)[0]
let vhalf = vrail/2
let read0_fail = 0
let level = vrail
meas tran level max v(doutb) from=7.800n to=10.000n
if level > 0.2*vrail
  let read0_fail = 1
end
meas tran start_a when v(rwllast)=vhalf rise=1 from=15.000n
meas tran start_b when v(rwlfirst)=vhalf rise=1 from=15.000n
let arrival_a = 1e-6
let arrival_b = 1e-6
meas tran arrival_a when v(douta)=vhalf rise=1 from=15.000n to=23.000n
meas tran arrival_b when v(doutb)=vhalf rise=1 from=15.000n to=23.000n
let column_a = arrival_a - start_a
let column_b = arrival_b - start_b
let tcol_ns = column_a*1e9
if column_b > column_a
  let tcol_ns = column_b*1e9
end
echo "tcol_ns = $&tcol_ns"
echo "read0_fail = $&read0_fail"
.endc
.end
