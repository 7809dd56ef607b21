* 8T bitcell with the usual read port (RWL device on RBL), for the read-port comparison
.subckt bitcell_usual WWL RWL WBL WBLB RBL VDDA VSS

* storage latch and write access, as in bitcell
XPU0 Q QB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.21 ps=1.42
XPU1 QB Q VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.21 ps=1.42
XPD0 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.21 ps=1.42
XPD1 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.21 ps=1.42
XAX0 WBL WWL Q VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.0798 as=0.0578 pd=0.84 ps=0.21
XAX1 WBLB WWL QB VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.0798 as=0.0578 pd=0.84 ps=0.21

* read port: RWL device on RBL, storage device to VSS
XRW RBL RWL RX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0441 pd=0.71 ps=0.21
XRS RX Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.21 ps=1.42
.ends bitcell_usual
