* orolinestore tile: read bitline capacitance per cell of the usual-port column
* Written by benches/tile_rbl.py; edit that script, not this file.

.include ../spice/usual_column.spice

.param vdd=1.8 vdda=1.8 swing=0.805 wire_rbl=1
VVDDA VDDA 0 {vdda}
VLO LO 0 0
VHI HI 0 {vdd}

* column holding 0
VRBL0 RBL0 0 dc {vdd} pwl(0 {vdd} 1n {vdd} 11n {vdd-swing})
X0 LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO
+ HI HI RBL0 VDDA 0 usual_column
* the same RBL wiring change as the tile's: one footprint and one RBL track for both cells
CD0 RBL0 0 {(wire_rbl-1)*7.4880f}
.nodeset v(x0.xr0c0.q)=0 v(x0.xr0c0.qb)={vdda}
.nodeset v(x0.xr1c0.q)=0 v(x0.xr1c0.qb)={vdda}
.nodeset v(x0.xr2c0.q)=0 v(x0.xr2c0.qb)={vdda}
.nodeset v(x0.xr3c0.q)=0 v(x0.xr3c0.qb)={vdda}
.nodeset v(x0.xr4c0.q)=0 v(x0.xr4c0.qb)={vdda}
.nodeset v(x0.xr5c0.q)=0 v(x0.xr5c0.qb)={vdda}
.nodeset v(x0.xr6c0.q)=0 v(x0.xr6c0.qb)={vdda}
.nodeset v(x0.xr7c0.q)=0 v(x0.xr7c0.qb)={vdda}
.nodeset v(x0.xr8c0.q)=0 v(x0.xr8c0.qb)={vdda}
.nodeset v(x0.xr9c0.q)=0 v(x0.xr9c0.qb)={vdda}
.nodeset v(x0.xr10c0.q)=0 v(x0.xr10c0.qb)={vdda}
.nodeset v(x0.xr11c0.q)=0 v(x0.xr11c0.qb)={vdda}
.nodeset v(x0.xr12c0.q)=0 v(x0.xr12c0.qb)={vdda}
.nodeset v(x0.xr13c0.q)=0 v(x0.xr13c0.qb)={vdda}
.nodeset v(x0.xr14c0.q)=0 v(x0.xr14c0.qb)={vdda}
.nodeset v(x0.xr15c0.q)=0 v(x0.xr15c0.qb)={vdda}

* column holding 1
VRBL1 RBL1 0 dc {vdd} pwl(0 {vdd} 1n {vdd} 11n {vdd-swing})
X1 LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO
+ HI HI RBL1 VDDA 0 usual_column
* the same RBL wiring change as the tile's: one footprint and one RBL track for both cells
CD1 RBL1 0 {(wire_rbl-1)*7.4880f}
.nodeset v(x1.xr0c0.q)={vdda} v(x1.xr0c0.qb)=0
.nodeset v(x1.xr1c0.q)={vdda} v(x1.xr1c0.qb)=0
.nodeset v(x1.xr2c0.q)={vdda} v(x1.xr2c0.qb)=0
.nodeset v(x1.xr3c0.q)={vdda} v(x1.xr3c0.qb)=0
.nodeset v(x1.xr4c0.q)={vdda} v(x1.xr4c0.qb)=0
.nodeset v(x1.xr5c0.q)={vdda} v(x1.xr5c0.qb)=0
.nodeset v(x1.xr6c0.q)={vdda} v(x1.xr6c0.qb)=0
.nodeset v(x1.xr7c0.q)={vdda} v(x1.xr7c0.qb)=0
.nodeset v(x1.xr8c0.q)={vdda} v(x1.xr8c0.qb)=0
.nodeset v(x1.xr9c0.q)={vdda} v(x1.xr9c0.qb)=0
.nodeset v(x1.xr10c0.q)={vdda} v(x1.xr10c0.qb)=0
.nodeset v(x1.xr11c0.q)={vdda} v(x1.xr11c0.qb)=0
.nodeset v(x1.xr12c0.q)={vdda} v(x1.xr12c0.qb)=0
.nodeset v(x1.xr13c0.q)={vdda} v(x1.xr13c0.qb)=0
.nodeset v(x1.xr14c0.q)={vdda} v(x1.xr14c0.qb)=0
.nodeset v(x1.xr15c0.q)={vdda} v(x1.xr15c0.qb)=0

.control
save vrbl0#branch vrbl1#branch v(rbl0)
tran 50p 12n
meas tran ramp_start find v(rbl0) at=0.9n
meas tran ramp_end find v(rbl0) at=11.5n
let swing_v = ramp_start - ramp_end
meas tran total_vrbl0 integ i(vrbl0) from=0.5n to=11.5n
meas tran steady_vrbl0 find i(vrbl0) at=0.9n
let charge_vrbl0 = total_vrbl0 - steady_vrbl0*11e-9
meas tran total_vrbl1 integ i(vrbl1) from=0.5n to=11.5n
meas tran steady_vrbl1 find i(vrbl1) at=0.9n
let charge_vrbl1 = total_vrbl1 - steady_vrbl1*11e-9
let usual_rbl_cap0_ff_per_cell = charge_vrbl0/swing_v*1e15/16
let usual_rbl_cap1_ff_per_cell = charge_vrbl1/swing_v*1e15/16
let usual_rbl_cap_ff_per_cell = (usual_rbl_cap0_ff_per_cell + usual_rbl_cap1_ff_per_cell + abs(usual_rbl_cap0_ff_per_cell - usual_rbl_cap1_ff_per_cell))/2
echo "usual_rbl_cap_ff_per_cell = $&usual_rbl_cap_ff_per_cell"
echo "usual_rbl_cap0_ff_per_cell = $&usual_rbl_cap0_ff_per_cell"
echo "usual_rbl_cap1_ff_per_cell = $&usual_rbl_cap1_ff_per_cell"
.endc
.end
