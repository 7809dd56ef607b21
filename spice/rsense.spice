* RBL precharge, half keeper, skewed-inverter sense and output latch, one column
.subckt rsense RBL PCHB OLE CLAMP DOUT VDDP VDD VSS

* precharge
* recharges a fully discharged 140 fF RBL to 90% in about 2 ns at ss_cold
XPC RBL PCHB VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* half keeper
* After a read of 1 the 127 unaccessed cells draw 0.4 to 0.5 uA from RBL while their
* inner nodes recharge, at every corner. At l=1.0 the keeper stays above ten times that at
* 1.62 V (4.5 uA at ss_cold, 5.4 uA at fs_hot) and under a tenth of the read current at
* fs_hot. It lets go once SO rises.
XKP RBL SO VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense inverter
* High-skewed: it trips 0.84 V below the rail at ss_cold and 0.6 V at fs_hot.
* A higher trip would need a PMOS of lower threshold than the kit's 1.8 V device.
XSP SO RBL VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN SO RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output latch, transparent while OLE is high
XOIP OLEB OLE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOIN OLEB OLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN SO OLE LN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP SO OLEB LN VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP LQB LN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLN LQB LN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFP1 FP LQB VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.21
XFP2 LN OLE FP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.21 ps=1.42
XFN2 LN OLEB FN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.21
XFN1 FN LQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.21 ps=1.42

* Reset from the always-on CLAMP. It holds LN at 0 while VDDP ramps, so the
* latch comes up holding 0 and not a random bit.
XRST LN CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DOUT isolation, always-on
* NOR of LQB and CLAMP on VDD: DOUT is 0 in sleep whatever the dead latch holds
XIP1 IP CLAMP VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.126 pd=2.98 ps=0.21
XIP2 DOUT LQB IP VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.126 as=0.348 pd=0.21 ps=2.98
XIN1 DOUT LQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIN2 DOUT CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* output wire to the macro's edge, at the corner's periphery factor (spice/wiring.txt)
CW DOUT VSS {wire_periphery*5f}
.ends rsense
