* 8T bitcell with the usual read port (RWL device on RBL), for the read-port comparison
.subckt bitcell_usual WWL RWL WBL WBLB RBL VDDA VSS
* junction areas as the drawn cell gives them: no contact is shared with another cell

* storage latch and write access, as in bitcell
XPU0 Q QB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73
XPU1 QB Q VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73
XPD0 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73
XPD1 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73
XAX0 WBL WWL Q VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XAX1 WBLB WWL QB VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* read port: RWL device on RBL, storage device to VSS
XRW RBL RWL RX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73
XRS RX Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0651 as=0.1218 pd=0.73 ps=1.42
.ends bitcell_usual
