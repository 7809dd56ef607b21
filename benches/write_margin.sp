* orolinestore write margin, wordline sweep

.include ../spice/wiring.spice
.include ../spice/bitcell.spice
.include ../spice/wdrv.spice
.include ../spice/header.spice

.param vdd=1.8 vdda=1.8
* the highest VDD current in a write cycle, write_peak_ma of the power bench at tt (5.06 mA)
.param periphery_peak=5.1m

* supplies: VDD feeds the header, VDDA is the array's own rail
VVDD VDD VSS {vdd}
VVDDA VDDA VSS {vdda}
VGND VSS 0 0

* The wordline and the write drivers sit on VDDP behind the awake header, which carries the
* periphery's peak current of a write, so the header's drop at that current is in the margin.
* The load comes on after the operating point: with it there from the start, the first stage
* alone holds VDDP under the power-good trip and the main stage stays off.
Xheader VSS READY CLAMP VDD VDDP VSS header
IPERIPHERY VDDP VSS pwl(0 0 1n 0 3n {periphery_peak})

* wordline ramp, slow enough to be quasi-static; it only reaches VDDP in the macro, and the
* margin is taken below VDDP
VWWL WWL VSS pwl(0 0 5n 0 105n {vdd})

* Write 0 into a cell that holds 1. The driver's stack, gated from VDDP, pulls WBL down;
* WBLB stays at its precharge level on VDDP, as 120 fF of bitline holds it through a write.
Xdrive0 WBL0 WBLB0 VSS VDDP VDDP VDDP VDDP VSS wdrv
VWBLB0 WBLB0 VDDP 0
Xzero WWL VSS WBL0 WBLB0 RBL0 VDDA VSS bitcell
VRBL0 RBL0 VDDP 0
.ic v(xzero.q)={vdda} v(xzero.qb)=0

* write 1 into a cell that holds 0
Xdrive1 WBL1 WBLB1 VDDP VSS VDDP VDDP VDDP VSS wdrv
VWBL1 WBL1 VDDP 0
Xone WWL VSS WBL1 WBLB1 RBL1 VDDA VSS bitcell
VRBL1 RBL1 VDDP 0
.ic v(xone.q)=0 v(xone.qb)={vdda}

.control
save v(wwl) v(xzero.q) v(xzero.qb) v(xone.q) v(xone.qb) v(vdd) v(vdda) v(vddp)
tran 0.1n 110n 0 0.5n
let flip0 = 1000
let flip1 = 1000
meas tran flip0 find v(wwl) when v(xzero.q)=v(xzero.qb)
meas tran flip1 find v(wwl) when v(xone.q)=v(xone.qb)
let flip = flip0
if flip1 > flip0
  let flip = flip1
end
* the wordline reaches the lower of VDDP and the array rail
meas tran vddp min v(vddp) from=5n to=105n
let top = vddp
if v(vdda)[0] < top
  let top = v(vdda)[0]
end
let margin_mv = 1000*(top - flip)
let header_drop_mv = 1000*(v(vdd)[0] - vddp)
echo "flip_v = $&flip"
echo "header_drop_mv = $&header_drop_mv"
echo "margin_mv = $&margin_mv"
.endc
.end
