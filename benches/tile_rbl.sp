* orolinestore tile: read bitline capacitance per cell and its coupling to switching lines
* Written by benches/tile_rbl.py; edit that script, not this file.

.include ../spice/tile.spice

.param vdd=1.8 vdda=1.8 swing=0.805 wire_rbl=1
VVDDA VDDA 0 {vdda}

* known answer: 10 fF to ground and 1 fF to a switching line
VCAL CAL 0 dc {vdd} ac 1 pwl(0 {vdd} 1n {vdd} 11n {vdd-swing})
VCALS CALS 0 dc 0 ac 0
CCAL CAL 0 10f
CCALS CAL CALS 1f

* column 7 holds 0 and column 8 holds 1, the others 0. The lines measured have
* sources of their own; the other wordlines are low and the other bitlines precharged.
VRBL7 RBL7 0 dc {vdd} ac 1 pwl(0 {vdd} 1n {vdd} 11n {vdd-swing})
VRBL8 RBL8 0 dc {vdd} ac 1 pwl(0 {vdd} 1n {vdd} 11n {vdd-swing})
VWBL7 WBL7 0 dc {vdd} ac 0
VWBLB7 WBLB7 0 dc {vdd} ac 0
VWWL7 WWL7 0 dc 0 ac 0
VRWL7 RWL7 0 dc 0 ac 0
VHI HI 0 dc {vdd} ac 0
VLO LO 0 dc 0 ac 0
X1 LO LO LO LO LO LO LO WWL7 LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO RWL7 LO LO LO LO LO LO LO
+ LO HI HI HI HI HI HI HI WBL7 HI HI HI HI HI HI HI HI HI HI HI HI HI HI HI WBLB7 HI HI HI HI HI HI
+ HI HI HI HI HI HI HI HI HI RBL7 RBL8 HI HI HI HI HI HI HI VDDA 0 tile

* the measured RBLs' wiring at the corner's style
CDRBL7 RBL7 0 {(wire_rbl-1)*7.2016f}
CDRBL7r RBL7 RWL7 {(wire_rbl-1)*0.0094f}
CDRBL7w RBL7 WWL7 {(wire_rbl-1)*0.0063f}
CDRBL7o RBL7 LO {(wire_rbl-1)*0.2355f}
CDRBL7b RBL7 WBLB7 {(wire_rbl-1)*0.0352f}
CDRBL8 RBL8 0 {(wire_rbl-1)*7.2016f}
CDRBL8r RBL8 RWL7 {(wire_rbl-1)*0.0094f}
CDRBL8w RBL8 WWL7 {(wire_rbl-1)*0.0063f}
CDRBL8o RBL8 LO {(wire_rbl-1)*0.2355f}
CDRBL8b RBL8 HI {(wire_rbl-1)*0.0352f}

.nodeset v(x1.xr0c0.q)=0 v(x1.xr0c0.qb)={vdda}
.nodeset v(x1.xr0c1.q)=0 v(x1.xr0c1.qb)={vdda}
.nodeset v(x1.xr0c2.q)=0 v(x1.xr0c2.qb)={vdda}
.nodeset v(x1.xr0c3.q)=0 v(x1.xr0c3.qb)={vdda}
.nodeset v(x1.xr0c4.q)=0 v(x1.xr0c4.qb)={vdda}
.nodeset v(x1.xr0c5.q)=0 v(x1.xr0c5.qb)={vdda}
.nodeset v(x1.xr0c6.q)=0 v(x1.xr0c6.qb)={vdda}
.nodeset v(x1.xr0c7.q)=0 v(x1.xr0c7.qb)={vdda}
.nodeset v(x1.xr0c8.q)={vdda} v(x1.xr0c8.qb)=0
.nodeset v(x1.xr0c9.q)=0 v(x1.xr0c9.qb)={vdda}
.nodeset v(x1.xr0c10.q)=0 v(x1.xr0c10.qb)={vdda}
.nodeset v(x1.xr0c11.q)=0 v(x1.xr0c11.qb)={vdda}
.nodeset v(x1.xr0c12.q)=0 v(x1.xr0c12.qb)={vdda}
.nodeset v(x1.xr0c13.q)=0 v(x1.xr0c13.qb)={vdda}
.nodeset v(x1.xr0c14.q)=0 v(x1.xr0c14.qb)={vdda}
.nodeset v(x1.xr0c15.q)=0 v(x1.xr0c15.qb)={vdda}
.nodeset v(x1.xr1c0.q)=0 v(x1.xr1c0.qb)={vdda}
.nodeset v(x1.xr1c1.q)=0 v(x1.xr1c1.qb)={vdda}
.nodeset v(x1.xr1c2.q)=0 v(x1.xr1c2.qb)={vdda}
.nodeset v(x1.xr1c3.q)=0 v(x1.xr1c3.qb)={vdda}
.nodeset v(x1.xr1c4.q)=0 v(x1.xr1c4.qb)={vdda}
.nodeset v(x1.xr1c5.q)=0 v(x1.xr1c5.qb)={vdda}
.nodeset v(x1.xr1c6.q)=0 v(x1.xr1c6.qb)={vdda}
.nodeset v(x1.xr1c7.q)=0 v(x1.xr1c7.qb)={vdda}
.nodeset v(x1.xr1c8.q)={vdda} v(x1.xr1c8.qb)=0
.nodeset v(x1.xr1c9.q)=0 v(x1.xr1c9.qb)={vdda}
.nodeset v(x1.xr1c10.q)=0 v(x1.xr1c10.qb)={vdda}
.nodeset v(x1.xr1c11.q)=0 v(x1.xr1c11.qb)={vdda}
.nodeset v(x1.xr1c12.q)=0 v(x1.xr1c12.qb)={vdda}
.nodeset v(x1.xr1c13.q)=0 v(x1.xr1c13.qb)={vdda}
.nodeset v(x1.xr1c14.q)=0 v(x1.xr1c14.qb)={vdda}
.nodeset v(x1.xr1c15.q)=0 v(x1.xr1c15.qb)={vdda}
.nodeset v(x1.xr2c0.q)=0 v(x1.xr2c0.qb)={vdda}
.nodeset v(x1.xr2c1.q)=0 v(x1.xr2c1.qb)={vdda}
.nodeset v(x1.xr2c2.q)=0 v(x1.xr2c2.qb)={vdda}
.nodeset v(x1.xr2c3.q)=0 v(x1.xr2c3.qb)={vdda}
.nodeset v(x1.xr2c4.q)=0 v(x1.xr2c4.qb)={vdda}
.nodeset v(x1.xr2c5.q)=0 v(x1.xr2c5.qb)={vdda}
.nodeset v(x1.xr2c6.q)=0 v(x1.xr2c6.qb)={vdda}
.nodeset v(x1.xr2c7.q)=0 v(x1.xr2c7.qb)={vdda}
.nodeset v(x1.xr2c8.q)={vdda} v(x1.xr2c8.qb)=0
.nodeset v(x1.xr2c9.q)=0 v(x1.xr2c9.qb)={vdda}
.nodeset v(x1.xr2c10.q)=0 v(x1.xr2c10.qb)={vdda}
.nodeset v(x1.xr2c11.q)=0 v(x1.xr2c11.qb)={vdda}
.nodeset v(x1.xr2c12.q)=0 v(x1.xr2c12.qb)={vdda}
.nodeset v(x1.xr2c13.q)=0 v(x1.xr2c13.qb)={vdda}
.nodeset v(x1.xr2c14.q)=0 v(x1.xr2c14.qb)={vdda}
.nodeset v(x1.xr2c15.q)=0 v(x1.xr2c15.qb)={vdda}
.nodeset v(x1.xr3c0.q)=0 v(x1.xr3c0.qb)={vdda}
.nodeset v(x1.xr3c1.q)=0 v(x1.xr3c1.qb)={vdda}
.nodeset v(x1.xr3c2.q)=0 v(x1.xr3c2.qb)={vdda}
.nodeset v(x1.xr3c3.q)=0 v(x1.xr3c3.qb)={vdda}
.nodeset v(x1.xr3c4.q)=0 v(x1.xr3c4.qb)={vdda}
.nodeset v(x1.xr3c5.q)=0 v(x1.xr3c5.qb)={vdda}
.nodeset v(x1.xr3c6.q)=0 v(x1.xr3c6.qb)={vdda}
.nodeset v(x1.xr3c7.q)=0 v(x1.xr3c7.qb)={vdda}
.nodeset v(x1.xr3c8.q)={vdda} v(x1.xr3c8.qb)=0
.nodeset v(x1.xr3c9.q)=0 v(x1.xr3c9.qb)={vdda}
.nodeset v(x1.xr3c10.q)=0 v(x1.xr3c10.qb)={vdda}
.nodeset v(x1.xr3c11.q)=0 v(x1.xr3c11.qb)={vdda}
.nodeset v(x1.xr3c12.q)=0 v(x1.xr3c12.qb)={vdda}
.nodeset v(x1.xr3c13.q)=0 v(x1.xr3c13.qb)={vdda}
.nodeset v(x1.xr3c14.q)=0 v(x1.xr3c14.qb)={vdda}
.nodeset v(x1.xr3c15.q)=0 v(x1.xr3c15.qb)={vdda}
.nodeset v(x1.xr4c0.q)=0 v(x1.xr4c0.qb)={vdda}
.nodeset v(x1.xr4c1.q)=0 v(x1.xr4c1.qb)={vdda}
.nodeset v(x1.xr4c2.q)=0 v(x1.xr4c2.qb)={vdda}
.nodeset v(x1.xr4c3.q)=0 v(x1.xr4c3.qb)={vdda}
.nodeset v(x1.xr4c4.q)=0 v(x1.xr4c4.qb)={vdda}
.nodeset v(x1.xr4c5.q)=0 v(x1.xr4c5.qb)={vdda}
.nodeset v(x1.xr4c6.q)=0 v(x1.xr4c6.qb)={vdda}
.nodeset v(x1.xr4c7.q)=0 v(x1.xr4c7.qb)={vdda}
.nodeset v(x1.xr4c8.q)={vdda} v(x1.xr4c8.qb)=0
.nodeset v(x1.xr4c9.q)=0 v(x1.xr4c9.qb)={vdda}
.nodeset v(x1.xr4c10.q)=0 v(x1.xr4c10.qb)={vdda}
.nodeset v(x1.xr4c11.q)=0 v(x1.xr4c11.qb)={vdda}
.nodeset v(x1.xr4c12.q)=0 v(x1.xr4c12.qb)={vdda}
.nodeset v(x1.xr4c13.q)=0 v(x1.xr4c13.qb)={vdda}
.nodeset v(x1.xr4c14.q)=0 v(x1.xr4c14.qb)={vdda}
.nodeset v(x1.xr4c15.q)=0 v(x1.xr4c15.qb)={vdda}
.nodeset v(x1.xr5c0.q)=0 v(x1.xr5c0.qb)={vdda}
.nodeset v(x1.xr5c1.q)=0 v(x1.xr5c1.qb)={vdda}
.nodeset v(x1.xr5c2.q)=0 v(x1.xr5c2.qb)={vdda}
.nodeset v(x1.xr5c3.q)=0 v(x1.xr5c3.qb)={vdda}
.nodeset v(x1.xr5c4.q)=0 v(x1.xr5c4.qb)={vdda}
.nodeset v(x1.xr5c5.q)=0 v(x1.xr5c5.qb)={vdda}
.nodeset v(x1.xr5c6.q)=0 v(x1.xr5c6.qb)={vdda}
.nodeset v(x1.xr5c7.q)=0 v(x1.xr5c7.qb)={vdda}
.nodeset v(x1.xr5c8.q)={vdda} v(x1.xr5c8.qb)=0
.nodeset v(x1.xr5c9.q)=0 v(x1.xr5c9.qb)={vdda}
.nodeset v(x1.xr5c10.q)=0 v(x1.xr5c10.qb)={vdda}
.nodeset v(x1.xr5c11.q)=0 v(x1.xr5c11.qb)={vdda}
.nodeset v(x1.xr5c12.q)=0 v(x1.xr5c12.qb)={vdda}
.nodeset v(x1.xr5c13.q)=0 v(x1.xr5c13.qb)={vdda}
.nodeset v(x1.xr5c14.q)=0 v(x1.xr5c14.qb)={vdda}
.nodeset v(x1.xr5c15.q)=0 v(x1.xr5c15.qb)={vdda}
.nodeset v(x1.xr6c0.q)=0 v(x1.xr6c0.qb)={vdda}
.nodeset v(x1.xr6c1.q)=0 v(x1.xr6c1.qb)={vdda}
.nodeset v(x1.xr6c2.q)=0 v(x1.xr6c2.qb)={vdda}
.nodeset v(x1.xr6c3.q)=0 v(x1.xr6c3.qb)={vdda}
.nodeset v(x1.xr6c4.q)=0 v(x1.xr6c4.qb)={vdda}
.nodeset v(x1.xr6c5.q)=0 v(x1.xr6c5.qb)={vdda}
.nodeset v(x1.xr6c6.q)=0 v(x1.xr6c6.qb)={vdda}
.nodeset v(x1.xr6c7.q)=0 v(x1.xr6c7.qb)={vdda}
.nodeset v(x1.xr6c8.q)={vdda} v(x1.xr6c8.qb)=0
.nodeset v(x1.xr6c9.q)=0 v(x1.xr6c9.qb)={vdda}
.nodeset v(x1.xr6c10.q)=0 v(x1.xr6c10.qb)={vdda}
.nodeset v(x1.xr6c11.q)=0 v(x1.xr6c11.qb)={vdda}
.nodeset v(x1.xr6c12.q)=0 v(x1.xr6c12.qb)={vdda}
.nodeset v(x1.xr6c13.q)=0 v(x1.xr6c13.qb)={vdda}
.nodeset v(x1.xr6c14.q)=0 v(x1.xr6c14.qb)={vdda}
.nodeset v(x1.xr6c15.q)=0 v(x1.xr6c15.qb)={vdda}
.nodeset v(x1.xr7c0.q)=0 v(x1.xr7c0.qb)={vdda}
.nodeset v(x1.xr7c1.q)=0 v(x1.xr7c1.qb)={vdda}
.nodeset v(x1.xr7c2.q)=0 v(x1.xr7c2.qb)={vdda}
.nodeset v(x1.xr7c3.q)=0 v(x1.xr7c3.qb)={vdda}
.nodeset v(x1.xr7c4.q)=0 v(x1.xr7c4.qb)={vdda}
.nodeset v(x1.xr7c5.q)=0 v(x1.xr7c5.qb)={vdda}
.nodeset v(x1.xr7c6.q)=0 v(x1.xr7c6.qb)={vdda}
.nodeset v(x1.xr7c7.q)=0 v(x1.xr7c7.qb)={vdda}
.nodeset v(x1.xr7c8.q)={vdda} v(x1.xr7c8.qb)=0
.nodeset v(x1.xr7c9.q)=0 v(x1.xr7c9.qb)={vdda}
.nodeset v(x1.xr7c10.q)=0 v(x1.xr7c10.qb)={vdda}
.nodeset v(x1.xr7c11.q)=0 v(x1.xr7c11.qb)={vdda}
.nodeset v(x1.xr7c12.q)=0 v(x1.xr7c12.qb)={vdda}
.nodeset v(x1.xr7c13.q)=0 v(x1.xr7c13.qb)={vdda}
.nodeset v(x1.xr7c14.q)=0 v(x1.xr7c14.qb)={vdda}
.nodeset v(x1.xr7c15.q)=0 v(x1.xr7c15.qb)={vdda}
.nodeset v(x1.xr8c0.q)=0 v(x1.xr8c0.qb)={vdda}
.nodeset v(x1.xr8c1.q)=0 v(x1.xr8c1.qb)={vdda}
.nodeset v(x1.xr8c2.q)=0 v(x1.xr8c2.qb)={vdda}
.nodeset v(x1.xr8c3.q)=0 v(x1.xr8c3.qb)={vdda}
.nodeset v(x1.xr8c4.q)=0 v(x1.xr8c4.qb)={vdda}
.nodeset v(x1.xr8c5.q)=0 v(x1.xr8c5.qb)={vdda}
.nodeset v(x1.xr8c6.q)=0 v(x1.xr8c6.qb)={vdda}
.nodeset v(x1.xr8c7.q)=0 v(x1.xr8c7.qb)={vdda}
.nodeset v(x1.xr8c8.q)={vdda} v(x1.xr8c8.qb)=0
.nodeset v(x1.xr8c9.q)=0 v(x1.xr8c9.qb)={vdda}
.nodeset v(x1.xr8c10.q)=0 v(x1.xr8c10.qb)={vdda}
.nodeset v(x1.xr8c11.q)=0 v(x1.xr8c11.qb)={vdda}
.nodeset v(x1.xr8c12.q)=0 v(x1.xr8c12.qb)={vdda}
.nodeset v(x1.xr8c13.q)=0 v(x1.xr8c13.qb)={vdda}
.nodeset v(x1.xr8c14.q)=0 v(x1.xr8c14.qb)={vdda}
.nodeset v(x1.xr8c15.q)=0 v(x1.xr8c15.qb)={vdda}
.nodeset v(x1.xr9c0.q)=0 v(x1.xr9c0.qb)={vdda}
.nodeset v(x1.xr9c1.q)=0 v(x1.xr9c1.qb)={vdda}
.nodeset v(x1.xr9c2.q)=0 v(x1.xr9c2.qb)={vdda}
.nodeset v(x1.xr9c3.q)=0 v(x1.xr9c3.qb)={vdda}
.nodeset v(x1.xr9c4.q)=0 v(x1.xr9c4.qb)={vdda}
.nodeset v(x1.xr9c5.q)=0 v(x1.xr9c5.qb)={vdda}
.nodeset v(x1.xr9c6.q)=0 v(x1.xr9c6.qb)={vdda}
.nodeset v(x1.xr9c7.q)=0 v(x1.xr9c7.qb)={vdda}
.nodeset v(x1.xr9c8.q)={vdda} v(x1.xr9c8.qb)=0
.nodeset v(x1.xr9c9.q)=0 v(x1.xr9c9.qb)={vdda}
.nodeset v(x1.xr9c10.q)=0 v(x1.xr9c10.qb)={vdda}
.nodeset v(x1.xr9c11.q)=0 v(x1.xr9c11.qb)={vdda}
.nodeset v(x1.xr9c12.q)=0 v(x1.xr9c12.qb)={vdda}
.nodeset v(x1.xr9c13.q)=0 v(x1.xr9c13.qb)={vdda}
.nodeset v(x1.xr9c14.q)=0 v(x1.xr9c14.qb)={vdda}
.nodeset v(x1.xr9c15.q)=0 v(x1.xr9c15.qb)={vdda}
.nodeset v(x1.xr10c0.q)=0 v(x1.xr10c0.qb)={vdda}
.nodeset v(x1.xr10c1.q)=0 v(x1.xr10c1.qb)={vdda}
.nodeset v(x1.xr10c2.q)=0 v(x1.xr10c2.qb)={vdda}
.nodeset v(x1.xr10c3.q)=0 v(x1.xr10c3.qb)={vdda}
.nodeset v(x1.xr10c4.q)=0 v(x1.xr10c4.qb)={vdda}
.nodeset v(x1.xr10c5.q)=0 v(x1.xr10c5.qb)={vdda}
.nodeset v(x1.xr10c6.q)=0 v(x1.xr10c6.qb)={vdda}
.nodeset v(x1.xr10c7.q)=0 v(x1.xr10c7.qb)={vdda}
.nodeset v(x1.xr10c8.q)={vdda} v(x1.xr10c8.qb)=0
.nodeset v(x1.xr10c9.q)=0 v(x1.xr10c9.qb)={vdda}
.nodeset v(x1.xr10c10.q)=0 v(x1.xr10c10.qb)={vdda}
.nodeset v(x1.xr10c11.q)=0 v(x1.xr10c11.qb)={vdda}
.nodeset v(x1.xr10c12.q)=0 v(x1.xr10c12.qb)={vdda}
.nodeset v(x1.xr10c13.q)=0 v(x1.xr10c13.qb)={vdda}
.nodeset v(x1.xr10c14.q)=0 v(x1.xr10c14.qb)={vdda}
.nodeset v(x1.xr10c15.q)=0 v(x1.xr10c15.qb)={vdda}
.nodeset v(x1.xr11c0.q)=0 v(x1.xr11c0.qb)={vdda}
.nodeset v(x1.xr11c1.q)=0 v(x1.xr11c1.qb)={vdda}
.nodeset v(x1.xr11c2.q)=0 v(x1.xr11c2.qb)={vdda}
.nodeset v(x1.xr11c3.q)=0 v(x1.xr11c3.qb)={vdda}
.nodeset v(x1.xr11c4.q)=0 v(x1.xr11c4.qb)={vdda}
.nodeset v(x1.xr11c5.q)=0 v(x1.xr11c5.qb)={vdda}
.nodeset v(x1.xr11c6.q)=0 v(x1.xr11c6.qb)={vdda}
.nodeset v(x1.xr11c7.q)=0 v(x1.xr11c7.qb)={vdda}
.nodeset v(x1.xr11c8.q)={vdda} v(x1.xr11c8.qb)=0
.nodeset v(x1.xr11c9.q)=0 v(x1.xr11c9.qb)={vdda}
.nodeset v(x1.xr11c10.q)=0 v(x1.xr11c10.qb)={vdda}
.nodeset v(x1.xr11c11.q)=0 v(x1.xr11c11.qb)={vdda}
.nodeset v(x1.xr11c12.q)=0 v(x1.xr11c12.qb)={vdda}
.nodeset v(x1.xr11c13.q)=0 v(x1.xr11c13.qb)={vdda}
.nodeset v(x1.xr11c14.q)=0 v(x1.xr11c14.qb)={vdda}
.nodeset v(x1.xr11c15.q)=0 v(x1.xr11c15.qb)={vdda}
.nodeset v(x1.xr12c0.q)=0 v(x1.xr12c0.qb)={vdda}
.nodeset v(x1.xr12c1.q)=0 v(x1.xr12c1.qb)={vdda}
.nodeset v(x1.xr12c2.q)=0 v(x1.xr12c2.qb)={vdda}
.nodeset v(x1.xr12c3.q)=0 v(x1.xr12c3.qb)={vdda}
.nodeset v(x1.xr12c4.q)=0 v(x1.xr12c4.qb)={vdda}
.nodeset v(x1.xr12c5.q)=0 v(x1.xr12c5.qb)={vdda}
.nodeset v(x1.xr12c6.q)=0 v(x1.xr12c6.qb)={vdda}
.nodeset v(x1.xr12c7.q)=0 v(x1.xr12c7.qb)={vdda}
.nodeset v(x1.xr12c8.q)={vdda} v(x1.xr12c8.qb)=0
.nodeset v(x1.xr12c9.q)=0 v(x1.xr12c9.qb)={vdda}
.nodeset v(x1.xr12c10.q)=0 v(x1.xr12c10.qb)={vdda}
.nodeset v(x1.xr12c11.q)=0 v(x1.xr12c11.qb)={vdda}
.nodeset v(x1.xr12c12.q)=0 v(x1.xr12c12.qb)={vdda}
.nodeset v(x1.xr12c13.q)=0 v(x1.xr12c13.qb)={vdda}
.nodeset v(x1.xr12c14.q)=0 v(x1.xr12c14.qb)={vdda}
.nodeset v(x1.xr12c15.q)=0 v(x1.xr12c15.qb)={vdda}
.nodeset v(x1.xr13c0.q)=0 v(x1.xr13c0.qb)={vdda}
.nodeset v(x1.xr13c1.q)=0 v(x1.xr13c1.qb)={vdda}
.nodeset v(x1.xr13c2.q)=0 v(x1.xr13c2.qb)={vdda}
.nodeset v(x1.xr13c3.q)=0 v(x1.xr13c3.qb)={vdda}
.nodeset v(x1.xr13c4.q)=0 v(x1.xr13c4.qb)={vdda}
.nodeset v(x1.xr13c5.q)=0 v(x1.xr13c5.qb)={vdda}
.nodeset v(x1.xr13c6.q)=0 v(x1.xr13c6.qb)={vdda}
.nodeset v(x1.xr13c7.q)=0 v(x1.xr13c7.qb)={vdda}
.nodeset v(x1.xr13c8.q)={vdda} v(x1.xr13c8.qb)=0
.nodeset v(x1.xr13c9.q)=0 v(x1.xr13c9.qb)={vdda}
.nodeset v(x1.xr13c10.q)=0 v(x1.xr13c10.qb)={vdda}
.nodeset v(x1.xr13c11.q)=0 v(x1.xr13c11.qb)={vdda}
.nodeset v(x1.xr13c12.q)=0 v(x1.xr13c12.qb)={vdda}
.nodeset v(x1.xr13c13.q)=0 v(x1.xr13c13.qb)={vdda}
.nodeset v(x1.xr13c14.q)=0 v(x1.xr13c14.qb)={vdda}
.nodeset v(x1.xr13c15.q)=0 v(x1.xr13c15.qb)={vdda}
.nodeset v(x1.xr14c0.q)=0 v(x1.xr14c0.qb)={vdda}
.nodeset v(x1.xr14c1.q)=0 v(x1.xr14c1.qb)={vdda}
.nodeset v(x1.xr14c2.q)=0 v(x1.xr14c2.qb)={vdda}
.nodeset v(x1.xr14c3.q)=0 v(x1.xr14c3.qb)={vdda}
.nodeset v(x1.xr14c4.q)=0 v(x1.xr14c4.qb)={vdda}
.nodeset v(x1.xr14c5.q)=0 v(x1.xr14c5.qb)={vdda}
.nodeset v(x1.xr14c6.q)=0 v(x1.xr14c6.qb)={vdda}
.nodeset v(x1.xr14c7.q)=0 v(x1.xr14c7.qb)={vdda}
.nodeset v(x1.xr14c8.q)={vdda} v(x1.xr14c8.qb)=0
.nodeset v(x1.xr14c9.q)=0 v(x1.xr14c9.qb)={vdda}
.nodeset v(x1.xr14c10.q)=0 v(x1.xr14c10.qb)={vdda}
.nodeset v(x1.xr14c11.q)=0 v(x1.xr14c11.qb)={vdda}
.nodeset v(x1.xr14c12.q)=0 v(x1.xr14c12.qb)={vdda}
.nodeset v(x1.xr14c13.q)=0 v(x1.xr14c13.qb)={vdda}
.nodeset v(x1.xr14c14.q)=0 v(x1.xr14c14.qb)={vdda}
.nodeset v(x1.xr14c15.q)=0 v(x1.xr14c15.qb)={vdda}
.nodeset v(x1.xr15c0.q)=0 v(x1.xr15c0.qb)={vdda}
.nodeset v(x1.xr15c1.q)=0 v(x1.xr15c1.qb)={vdda}
.nodeset v(x1.xr15c2.q)=0 v(x1.xr15c2.qb)={vdda}
.nodeset v(x1.xr15c3.q)=0 v(x1.xr15c3.qb)={vdda}
.nodeset v(x1.xr15c4.q)=0 v(x1.xr15c4.qb)={vdda}
.nodeset v(x1.xr15c5.q)=0 v(x1.xr15c5.qb)={vdda}
.nodeset v(x1.xr15c6.q)=0 v(x1.xr15c6.qb)={vdda}
.nodeset v(x1.xr15c7.q)=0 v(x1.xr15c7.qb)={vdda}
.nodeset v(x1.xr15c8.q)={vdda} v(x1.xr15c8.qb)=0
.nodeset v(x1.xr15c9.q)=0 v(x1.xr15c9.qb)={vdda}
.nodeset v(x1.xr15c10.q)=0 v(x1.xr15c10.qb)={vdda}
.nodeset v(x1.xr15c11.q)=0 v(x1.xr15c11.qb)={vdda}
.nodeset v(x1.xr15c12.q)=0 v(x1.xr15c12.qb)={vdda}
.nodeset v(x1.xr15c13.q)=0 v(x1.xr15c13.qb)={vdda}
.nodeset v(x1.xr15c14.q)=0 v(x1.xr15c14.qb)={vdda}
.nodeset v(x1.xr15c15.q)=0 v(x1.xr15c15.qb)={vdda}

.control
save vrbl7#branch vrbl8#branch vcal#branch vwbl7#branch vwblb7#branch vwwl7#branch vrwl7#branch v(rbl7)
* ac1: each RBL alone
ac lin 1 1meg 1meg
* ac2: every switching line together, RBL held
alter @vrbl7[acmag] = 0
alter @vrbl8[acmag] = 0
alter @vcal[acmag] = 0
alter @vhi[acmag] = 1
alter @vlo[acmag] = 1
alter @vwbl7[acmag] = 1
alter @vwblb7[acmag] = 1
alter @vwwl7[acmag] = 1
alter @vrwl7[acmag] = 1
alter @vcals[acmag] = 1
ac lin 1 1meg 1meg
alter @vhi[acmag] = 0
alter @vlo[acmag] = 0
alter @vwbl7[acmag] = 0
alter @vwblb7[acmag] = 0
alter @vwwl7[acmag] = 0
alter @vrwl7[acmag] = 0
alter @vcals[acmag] = 0
* ac3 to ac6: one line at a time
alter @vwbl7[acmag] = 1
ac lin 1 1meg 1meg
alter @vwbl7[acmag] = 0
alter @vwblb7[acmag] = 1
ac lin 1 1meg 1meg
alter @vwblb7[acmag] = 0
alter @vwwl7[acmag] = 1
ac lin 1 1meg 1meg
alter @vwwl7[acmag] = 0
alter @vrwl7[acmag] = 1
ac lin 1 1meg 1meg
alter @vrwl7[acmag] = 0
* tran1: both RBLs discharged over the sense swing
tran 50p 12n
meas tran ramp_start find v(rbl7) at=0.9n
meas tran ramp_end find v(rbl7) at=11.5n
let swing_v = ramp_start - ramp_end
meas tran total_vrbl7 integ i(vrbl7) from=0.5n to=11.5n
meas tran steady_vrbl7 find i(vrbl7) at=0.9n
let charge_vrbl7 = total_vrbl7 - steady_vrbl7*11e-9
meas tran total_vrbl8 integ i(vrbl8) from=0.5n to=11.5n
meas tran steady_vrbl8 find i(vrbl8) at=0.9n
let charge_vrbl8 = total_vrbl8 - steady_vrbl8*11e-9
meas tran total_vcal integ i(vcal) from=0.5n to=11.5n
meas tran steady_vcal find i(vcal) at=0.9n
let charge_vcal = total_vcal - steady_vcal*11e-9
let rbl_cap0_ff_per_cell = charge_vrbl7/swing_v*1e15/16
let rbl_cap1_ff_per_cell = charge_vrbl8/swing_v*1e15/16
let rbl_cap_ff_per_cell = (rbl_cap0_ff_per_cell + rbl_cap1_ff_per_cell + abs(rbl_cap0_ff_per_cell - rbl_cap1_ff_per_cell))/2
let rbl_coupling0_pct = 100*imag(ac2.vrbl7#branch)/(-imag(ac1.vrbl7#branch))
let rbl_coupling1_pct = 100*imag(ac2.vrbl8#branch)/(-imag(ac1.vrbl8#branch))
let rbl_coupling_pct = (rbl_coupling0_pct + rbl_coupling1_pct + abs(rbl_coupling0_pct - rbl_coupling1_pct))/2
let rbl_ac_cap0_ff_per_cell = -imag(ac1.vrbl7#branch)/(2*pi*1e6)*1e15/16
let rbl_ac_cap1_ff_per_cell = -imag(ac1.vrbl8#branch)/(2*pi*1e6)*1e15/16
let wbl_cap_ff_per_cell = -imag(ac3.vwbl7#branch)/(2*pi*1e6)*1e15/16
let wblb_cap_ff_per_cell = -imag(ac4.vwblb7#branch)/(2*pi*1e6)*1e15/16
let wwl_cap_ff_per_cell = -imag(ac5.vwwl7#branch)/(2*pi*1e6)*1e15/16
let rwl_cap_ff_per_cell = -imag(ac6.vrwl7#branch)/(2*pi*1e6)*1e15/16
let calibration_ff = charge_vcal/swing_v*1e15
let calibration_ac_ff = -imag(ac1.vcal#branch)/(2*pi*1e6)*1e15
let calibration_pct = 100*imag(ac2.vcal#branch)/(-imag(ac1.vcal#branch))
let rbl_leak0_na = -steady_vrbl7*1e9
let rbl_leak1_na = -steady_vrbl8*1e9
echo "rbl_cap_ff_per_cell = $&rbl_cap_ff_per_cell"
echo "rbl_cap0_ff_per_cell = $&rbl_cap0_ff_per_cell"
echo "rbl_cap1_ff_per_cell = $&rbl_cap1_ff_per_cell"
echo "rbl_coupling_pct = $&rbl_coupling_pct"
echo "rbl_coupling0_pct = $&rbl_coupling0_pct"
echo "rbl_coupling1_pct = $&rbl_coupling1_pct"
echo "rbl_ac_cap0_ff_per_cell = $&rbl_ac_cap0_ff_per_cell"
echo "rbl_ac_cap1_ff_per_cell = $&rbl_ac_cap1_ff_per_cell"
echo "wbl_cap_ff_per_cell = $&wbl_cap_ff_per_cell"
echo "wblb_cap_ff_per_cell = $&wblb_cap_ff_per_cell"
echo "wwl_cap_ff_per_cell = $&wwl_cap_ff_per_cell"
echo "rwl_cap_ff_per_cell = $&rwl_cap_ff_per_cell"
echo "calibration_ff = $&calibration_ff"
echo "calibration_ac_ff = $&calibration_ac_ff"
echo "calibration_pct = $&calibration_pct"
echo "swing_v = $&swing_v"
echo "rbl_leak0_na = $&rbl_leak0_na"
echo "rbl_leak1_na = $&rbl_leak1_na"
.endc
.end
