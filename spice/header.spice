* Power header and sleep control for the periphery rail VDDP

.subckt header SLEEP READY CLAMP VDD VDDP VSS

* sleep buffer
* 4/2 pair, drives about 60 fF of gates on sleep_n
XMP_SLEEP sleep_n SLEEP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN_SLEEP sleep_n SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first header stage
* Both header stages use l=0.17, because at l=0.15 the main stage alone would leak
* about 3 uA at 85 C against a 1 uA sleep budget.
* 4/2 pair, turns the first stage (about 0.1 pF) off in a few hundred ps
XMP_G1 gate_first sleep_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN_G1 gate_first sleep_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 10 mA into a discharged VDDP at ff_hot, half the inrush budget
XMP_FIRST VDDP gate_first VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.17 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* main header stage
* The gate is good AND NOT SLEEP. Its pull-down is kept weak on purpose, so the gate takes
* 3 to 5 ns to fall and the inrush stays under 20 mA even if the detector trips early. The
* pull-up is strong, so the stage turns off within about 1 ns.
* fast turn-off of about 2 pF of gate
XMP_MAIN_SLEEP gate_main sleep_n VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* only acts on a loss of power-good while awake
XMP_MAIN_GOOD gate_main good VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 3 um pair, the slew-setting pull-down
XMN_MAIN_GOOD gate_main good main_mid VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.315 pd=6.58 ps=0.21
XMN_MAIN_SLEEP main_mid sleep_n VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.315 as=0.87 pd=0.21 ps=6.58
* with the first stage about 2.8 ohm at tt, 42 mV at 15 mA
XMP_MAIN VDDP gate_main VDD VDD sky130_fd_pr__pfet_01v8 w=1300 l=0.17 nf=260 ad=188.5 as=189.95 pd=1375.4 ps=1385.98

* power-good detector
* The stacked pull-down puts the trip at 52-66% of VDD across corners. The SLEEP-gated
* device cuts it in sleep, so the detector draws nothing with VDDP at 0 V.
* strong against the stack to raise the trip point
XMP_DET good_n VDDP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* minimum stack of three, weak against XMP_DET
XMN_DET good_n VDDP det_mid1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.21
XMN_DET_STACK det_mid1 VDDP det_mid2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.0441 pd=0.21 ps=0.21
XMN_DET_SLEEP det_mid2 sleep_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.21 ps=1.42
* 1/0.5 pair, drives the main-gate NAND
XMP_GOOD good good_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_GOOD good good_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VDDP discharge
* On only in sleep and once both header gates are high, so it never fights either stage.
* 1 um pull-ups against a minimum stack, so all three inputs must be near VDD
XMP_DIS_SLEEP discharge_n SLEEP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_DIS_FIRST discharge_n gate_first VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_DIS_MAIN discharge_n gate_main VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_DIS_SLEEP discharge_n SLEEP dis_mid1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.21
XMN_DIS_FIRST dis_mid1 gate_first dis_mid2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.0441 pd=0.21 ps=0.21
XMN_DIS_MAIN dis_mid2 gate_main VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.21 ps=1.42
* starved, holds the discharge off until the main gate is above 90% of VDD
XMP_DIS discharge discharge_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* turns the discharge off within 0.2 ns of wake
XMN_DIS discharge discharge_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 8 pF from VDD to 0.1 V in about 6 ns at ss_cold
XMN_DISCHARGE VDDP discharge VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* main stage on
* The precharge delay starts here rather than at power-good, so READY cannot rise while
* the main stage is still ramping.
* 0.42/1 pair, trips with the main gate below about 0.7 V
XMP_ON main_on gate_main VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_ON main_on gate_main VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge delay
* Only the rising edge is slow. The chain resets within a few hundred ps of SLEEP.
* minimum, fast reset
XMP_D1 delay1 main_on VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* starved pull-down, with D2 about 3 ns at ss_cold
XMN_D1 delay1 main_on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate capacitor, about 8 fF
XMC_D1 VSS delay1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* starved pull-up
XMP_D2 delay2 delay1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, fast reset
XMN_D2 delay2 delay1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate capacitor, about 8 fF
XMC_D2 VSS delay2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum pair, restores the slow edge
XMP_D3 delay3 delay2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_D3 delay3 delay2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1/0.5 pair, drives the READY NAND
XMP_D4 delay4 delay3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_D4 delay4 delay3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* READY and CLAMP
* 1 um NAND, SLEEP bypasses the delay so READY falls at once
XMP_RDY_SLEEP ready_n sleep_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_RDY_DELAY ready_n delay4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_RDY_DELAY ready_n delay4 rdy_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.105 pd=2.58 ps=0.21
XMN_RDY_SLEEP rdy_mid sleep_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.105 as=0.29 pd=0.21 ps=2.58
* 2/1 pair, pin and wire of up to about 50 fF
XMP_READY READY ready_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_READY READY ready_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2/1 pair, fan-out of 4 into the CLAMP driver
XMP_CLAMP_PRE clamp_n ready_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_CLAMP_PRE clamp_n ready_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 8/4 pair, 0.45 pF of clamp gates and wire with edges under 1 ns
XMP_CLAMP CLAMP clamp_n VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMN_CLAMP CLAMP clamp_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* wires, at the corner's periphery factor (spice/wiring.txt)
* both gates run along the header row, about 200 um
Cw_gate_main gate_main VSS {wire_periphery*40f}
Cw_gate_first gate_first VSS {wire_periphery*40f}

.ends header
