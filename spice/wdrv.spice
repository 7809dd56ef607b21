* Write-bitline precharge, equaliser and NMOS-stack write driver, one column
.subckt wdrv WBL WBLB D DB WE PCHB VDDP VSS

* precharge and equaliser
* recharges a written 120 fF bitline to 90% in about 2 ns at ss_cold
XPB WBL PCHB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPBB WBLB PCHB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XEQ WBL PCHB WBLB VDDP sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* write stacks, enable on the bitline side
* WBL low writes 0, WBLB low writes 1. Each stack pulls 120 fF down by 1 V in about
* 0.6 ns at ss_cold, well ahead of the cell's flip.
XNB1 WBL WE NB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.1575 pd=3.58 ps=0.21
XNB2 NB DB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1575 as=0.435 pd=0.21 ps=3.58
XNBB1 WBLB WE NBB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.1575 pd=3.58 ps=0.21
XNBB2 NBB D VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1575 as=0.435 pd=0.21 ps=3.58
.ends wdrv
