* orolinestore clock phases and input latches

* input latch, open while PCH is high
.subckt ctrl_latch D Q QB PCH HOLD VDDP VSS

* The pin drives gates only. Pins stay driven while VDDP is off, and a pin on a
* PMOS diffusion would forward-bias it into the unpowered well.
XMP1 in_p D VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.2436 pd=0.21 ps=2.26 $ series pair, as strong as the NMOS pair
XMP2 STORE HOLD in_p VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.0882 pd=2.26 ps=0.21 $ series pair
XMN2 STORE PCH in_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.21 $ minimum, drives the storage node only
XMN1 in_n D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.21 ps=1.42 $ minimum

* outputs
XMP3 Q STORE VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ about 20 fF of predecoder or driver gates and wire
XMN3 Q STORE VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ half the PMOS
XMP4 QB Q VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ about 20 fF
XMN4 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ half the PMOS

* feedback
XMN5 STORE HOLD QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP5 STORE PCH QB VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends ctrl_latch

* enable latch, as ctrl_latch with a reset to 0
.subckt ctrl_latch_reset D Q PCH HOLD CLAMP VDDP VSS

* input
XMP1 in_p D VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.2436 pd=0.21 ps=2.26 $ as in ctrl_latch
XMP2 STORE HOLD in_p VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.0882 pd=2.26 ps=0.21 $ as in ctrl_latch
XMN2 STORE PCH in_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.21 $ as in ctrl_latch
XMN1 in_n D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.21 ps=1.42 $ as in ctrl_latch

* output and loop
XMP3 Q STORE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, so XMN6 wins
XMN3 Q STORE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, two gate loads
XMP4 loop Q VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, internal
XMN4 loop Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, internal
XMN5 STORE HOLD loop VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP5 STORE PCH loop VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* reset
* XMN6 overpowers XMP3 at any VDDP, so it also wins over an open latch with the pin high
* and over a latch that powers up at 1. That case draws about 80 uA while CLAMP is high.
XMN6 Q CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice XMP3, gate at VDD level
.ends ctrl_latch_reset

.subckt ctrl CLK WEN REN
+ WA0 WA1 WA2 WA3 WA4 WA5 WA6
+ RA0 RA1 RA2 RA3 RA4 RA5 RA6
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7
+ DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ CLAMP
+ WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6
+ WALB0 WALB1 WALB2 WALB3 WALB4 WALB5 WALB6
+ RAL0 RAL1 RAL2 RAL3 RAL4 RAL5 RAL6
+ RALB0 RALB1 RALB2 RALB3 RALB4 RALB5 RALB6
+ DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7
+ DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ DLB0 DLB1 DLB2 DLB3 DLB4 DLB5 DLB6 DLB7
+ DLB8 DLB9 DLB10 DLB11 DLB12 DLB13 DLB14 DLB15
+ ENW ENR WE PCHB OLE VDDP VSS

* clock
XMP1 CLKB CLK VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ about 40 fF of NAND inputs
XMN1 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the PMOS

* precharge delay chain
* Each stage has one long device for the late edge only. TAIL follows CLK up within a few
* stages and falls about 1.5 ns after ENW at ss_cold, once the wordlines are off.
XMP2 tail1 CLKB VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast edge
XMN2 tail1 CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
XMP3 tail2 tail1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
XMN3 tail2 tail1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast edge
XMP4 tail3 tail2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast edge
XMN4 tail3 tail2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
XMP5 tail4 tail3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
XMN5 tail4 tail3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast edge
XMP6 TAIL tail4 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ restores the slow edge
XMN6 TAIL tail4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the PMOS
XMP7 TAILB TAIL VDDP VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two NAND stacks
XMN7 TAILB TAIL VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the PMOS

* latch lines
* PCH = NOR(CLK, TAIL) and HOLD = NAND(CLKB, TAILB) are decoded separately, so both lines
* close the latches within two stages of the clock edge.
XMP8 pch_mid CLK VDDP VDDP sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=0.84 as=2.32 pd=0.21 ps=16.58 $ series pair, opens the latches
XMP9 PCH TAIL pch_mid VDDP sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=0.84 pd=16.58 ps=0.21 $ series pair
XMN8 PCH CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ closes the latches, about 110 fF
XMN9 PCH TAIL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds PCH low through the tail
Cw_pch PCH VSS {wire_periphery*60f} $ 300 um to the three latch groups, periphery factor of spice/wiring.txt
XMP10 HOLD CLKB VDDP VDDP sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ closes the latches, about 125 fF
XMP11 HOLD TAILB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds HOLD high through the tail
XMN10 HOLD TAILB hold_mid VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.315 pd=6.58 ps=0.21 $ series pair, opens the latches
XMN11 hold_mid CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.315 as=0.87 pd=0.21 ps=6.58 $ series pair
Cw_hold HOLD VSS {wire_periphery*60f} $ as PCH

* precharge
XMP12 PCHB CLKB VDDP VDDP sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ 0.12 pF of precharge gates and wire
XMP13 PCHB TAILB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds PCHB high through the tail
XMN12 PCHB TAILB pchb_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.42 pd=8.58 ps=0.21 $ series pair, starts the precharge
XMN13 pchb_mid CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.42 as=1.16 pd=0.21 ps=8.58 $ series pair

* ACT = CLK and PCHB
* ACT takes the PCHB net itself, so no enable rises before the precharge is off.
XMP14 act_b CLK VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the ACT inverter
XMP15 act_b PCHB VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, so ACT waits for PCHB near the rail
XMN14 act_b PCHB act_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.105 pd=2.58 ps=0.21 $ series pair
XMN15 act_mid CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.105 as=0.29 pd=0.21 ps=2.58 $ series pair
XMP16 ACT act_b VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two NAND2 inputs
XMN16 ACT act_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ half the PMOS

* ENW and WE = ACT and WEN_L
XMP17 enw_b ACT VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 30 fF, the ENW and WE inverters
XMP18 enw_b WEN_L VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMP17
XMN17 enw_b ACT enw_mid VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.2625 pd=5.58 ps=0.21 $ series pair
XMN18 enw_mid WEN_L VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.725 pd=0.21 ps=5.58 $ series pair
XMP19 ENW enw_b VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 55 fF of decoder inputs and wire
XMN19 ENW enw_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the PMOS
XMP20 WE enw_b VDDP VDDP sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 0.1 pF of write driver gates and wire
XMN20 WE enw_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ half the PMOS

* ENR = ACT and REN_L
XMP21 enr_b ACT VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ drives the ENR inverter
XMP22 enr_b REN_L VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XMP21
XMN21 enr_b ACT enr_mid VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.1575 pd=3.58 ps=0.21 $ series pair
XMN22 enr_mid REN_L VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1575 as=0.435 pd=0.21 ps=3.58 $ series pair
XMP23 ENR enr_b VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 55 fF of decoder inputs and wire
XMN23 ENR enr_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the PMOS

* OLE = CLK and REN_L
* OLE takes CLK from the pin, two stages ahead of ENR, so the output latches close
* before the read wordline turns off.
XMP24 ole_b CLK VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the OLE inverter
XMP25 ole_b REN_L VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMP24
XMN24 ole_b CLK ole_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.0882 pd=2.26 ps=0.21 $ series pair
XMN25 ole_mid REN_L VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.2436 pd=0.21 ps=2.26 $ series pair
XMP26 OLE ole_b VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 40 fF of output latch gates and wire
XMN26 OLE ole_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ half the PMOS

* enable latches
XLWEN WEN WEN_L PCH HOLD CLAMP VDDP VSS ctrl_latch_reset
XLREN REN REN_L PCH HOLD CLAMP VDDP VSS ctrl_latch_reset

* write address
XLWA0 WA0 WAL0 WALB0 PCH HOLD VDDP VSS ctrl_latch
XLWA1 WA1 WAL1 WALB1 PCH HOLD VDDP VSS ctrl_latch
XLWA2 WA2 WAL2 WALB2 PCH HOLD VDDP VSS ctrl_latch
XLWA3 WA3 WAL3 WALB3 PCH HOLD VDDP VSS ctrl_latch
XLWA4 WA4 WAL4 WALB4 PCH HOLD VDDP VSS ctrl_latch
XLWA5 WA5 WAL5 WALB5 PCH HOLD VDDP VSS ctrl_latch
XLWA6 WA6 WAL6 WALB6 PCH HOLD VDDP VSS ctrl_latch

* read address
XLRA0 RA0 RAL0 RALB0 PCH HOLD VDDP VSS ctrl_latch
XLRA1 RA1 RAL1 RALB1 PCH HOLD VDDP VSS ctrl_latch
XLRA2 RA2 RAL2 RALB2 PCH HOLD VDDP VSS ctrl_latch
XLRA3 RA3 RAL3 RALB3 PCH HOLD VDDP VSS ctrl_latch
XLRA4 RA4 RAL4 RALB4 PCH HOLD VDDP VSS ctrl_latch
XLRA5 RA5 RAL5 RALB5 PCH HOLD VDDP VSS ctrl_latch
XLRA6 RA6 RAL6 RALB6 PCH HOLD VDDP VSS ctrl_latch

* write data
XLD0 DIN0 DL0 DLB0 PCH HOLD VDDP VSS ctrl_latch
XLD1 DIN1 DL1 DLB1 PCH HOLD VDDP VSS ctrl_latch
XLD2 DIN2 DL2 DLB2 PCH HOLD VDDP VSS ctrl_latch
XLD3 DIN3 DL3 DLB3 PCH HOLD VDDP VSS ctrl_latch
XLD4 DIN4 DL4 DLB4 PCH HOLD VDDP VSS ctrl_latch
XLD5 DIN5 DL5 DLB5 PCH HOLD VDDP VSS ctrl_latch
XLD6 DIN6 DL6 DLB6 PCH HOLD VDDP VSS ctrl_latch
XLD7 DIN7 DL7 DLB7 PCH HOLD VDDP VSS ctrl_latch
XLD8 DIN8 DL8 DLB8 PCH HOLD VDDP VSS ctrl_latch
XLD9 DIN9 DL9 DLB9 PCH HOLD VDDP VSS ctrl_latch
XLD10 DIN10 DL10 DLB10 PCH HOLD VDDP VSS ctrl_latch
XLD11 DIN11 DL11 DLB11 PCH HOLD VDDP VSS ctrl_latch
XLD12 DIN12 DL12 DLB12 PCH HOLD VDDP VSS ctrl_latch
XLD13 DIN13 DL13 DLB13 PCH HOLD VDDP VSS ctrl_latch
XLD14 DIN14 DL14 DLB14 PCH HOLD VDDP VSS ctrl_latch
XLD15 DIN15 DL15 DLB15 PCH HOLD VDDP VSS ctrl_latch
.ends ctrl
