* orolinestore write margin, wordline sweep

.include ../spice/bitcell.spice
.include ../spice/wdrv.spice

.param vdd=1.8 vdda=1.8

* supplies: VDD stands for the gated periphery rail, VDDA for the array's own
VVDD VDD VSS {vdd}
VVDDA VDDA VSS {vdda}
VGND VSS 0 0

* wordline ramp, slow enough to be quasi-static
VWWL WWL VSS pwl(0 0 5n 0 105n {vdd})

* Write 0 into a cell that holds 1. The driver's stack pulls WBL down; WBLB is held at
* its precharge level, as 120 fF of bitline holds it through a write.
Xdrive0 WBL0 WBLB0 VSS VDD VDD VDD VDD VSS wdrv
VWBLB0 WBLB0 VSS {vdd}
Xzero WWL VSS WBL0 WBLB0 RBL0 VDDA VSS bitcell
VRBL0 RBL0 VSS {vdd}
.ic v(xzero.q)={vdda} v(xzero.qb)=0

* write 1 into a cell that holds 0
Xdrive1 WBL1 WBLB1 VDD VSS VDD VDD VDD VSS wdrv
VWBL1 WBL1 VSS {vdd}
Xone WWL VSS WBL1 WBLB1 RBL1 VDDA VSS bitcell
VRBL1 RBL1 VSS {vdd}
.ic v(xone.q)=0 v(xone.qb)={vdda}

.control
save v(wwl) v(xzero.q) v(xzero.qb) v(xone.q) v(xone.qb) v(vdd) v(vdda)
tran 0.1n 110n 0 0.5n
let flip0 = 1000
let flip1 = 1000
meas tran flip0 find v(wwl) when v(xzero.q)=v(xzero.qb)
meas tran flip1 find v(wwl) when v(xone.q)=v(xone.qb)
let flip = flip0
if flip1 > flip0
  let flip = flip1
end
* the wordline reaches the lower of the two rails
let top = v(vdd)[0]
if v(vdda)[0] < top
  let top = v(vdda)[0]
end
let margin_mv = 1000*(top - flip)
echo "flip_v = $&flip"
echo "margin_mv = $&margin_mv"
.endc
.end
