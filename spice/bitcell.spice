* 8T bitcell, read port with the storage device on RBL and the RWL device to VSS
.subckt bitcell WWL RWL WBL WBLB RBL VDDA VSS
* junction areas as the drawn cell gives them: no contact is shared with another cell

* storage latch
* minimum pull-ups, against wider access devices in a write
XPU0 Q QB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73
XPU1 QB Q VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73
* the write port never reads, so the pull-downs only hold the data
XPD0 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73
XPD1 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73

* write access
* Wide enough for a 3-sigma write at fs_hot with VDDA up to 0.2 V above VDD.
XAX0 WBL WWL Q VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XAX1 WBLB WWL QB VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* read port
* Storage device on RBL: an unaccessed cell holding 0 leaves RBL behind an off device
* and a floating node, and one holding 1 adds only its inner node to RBL.
* 52 uA through the stack at fs_hot against about 4 uA of keeper
XRS RBL Q RX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73
XRW RX RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0651 as=0.1218 pd=0.73 ps=1.42
.ends bitcell
