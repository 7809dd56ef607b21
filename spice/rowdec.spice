* Written by spice/rowdec.py; edit that script, not this file.

* PMOS that sit off most of the time (127 WL drivers, most line drivers) use l=0.18.
* At tt 85 C they leak about a hundredth of l=0.15 for a fifth less drive.

* 2-bit predecode line
.subckt rowdec_pre2 A B LINE VDDP VSS
* NAND2 at about a quarter of the line driver input
XMN1 X A N1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.1575 pd=3.58 ps=0.21
XMN2 N1 B VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1575 as=0.435 pd=0.21 ps=3.58
XMP1 X A VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMP2 X B VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* 32 NAND3 inputs of 2.5 fF and 92 fF of wire, about 170 fF
XMP3 LINE X VDDP VDDP sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN3 LINE X VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends rowdec_pre2

* 3-bit predecode line gated by EN
.subckt rowdec_pre3 EN A B C LINE VDDP VSS
* EN arrives last, so it takes the device next to the output.
* NAND4 sized with the driver for the fastest EN path on 26 um of EN gate
XMN1 X EN N1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.21 pd=4.58 ps=0.21
XMN2 N1 A N2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.21 as=0.21 pd=0.21 ps=0.21
XMN3 N2 B N3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.21 as=0.21 pd=0.21 ps=0.21
XMN4 N3 C VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.21 as=0.58 pd=0.21 ps=4.58
XMP1 X EN VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMP2 X A VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMP3 X B VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMP4 X C VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* 16 NAND3 inputs and 92 fF of wire, about 130 fF, on the EN path
XMP5 LINE X VDDP VDDP sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN5 LINE X VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends rowdec_pre3

* final NAND3, WL driver and clamp
.subckt rowdec_row PA PB PC CLAMP WL VDDP VSS
* PC carries EN, so it takes the device next to the output.
* stack of three into about 8 fF of driver gate
XMN1 X PC N1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.105 pd=2.58 ps=0.21
XMN2 N1 PB N2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMN3 N2 PA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.105 as=0.29 pd=0.21 ps=2.58
* one alone turns the driver off when EN falls
XMP1 X PA VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 X PB VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP3 X PC VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 32 access gates and 15 fF of write wordline
XMP4 WL X VDDP VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN4 WL X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum clamp, it only holds a WL whose driver is off or unpowered
XMN5 WL CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rowdec_row

.subckt rowdec A0 A1 A2 A3 A4 A5 A6 AB0 AB1 AB2 AB3 AB4 AB5 AB6 EN CLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6
+ WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WL16 WL17 WL18 WL19 WL20 WL21 WL22 WL23 WL24 WL25 WL26
+ WL27 WL28 WL29 WL30 WL31 WL32 WL33 WL34 WL35 WL36 WL37 WL38 WL39 WL40 WL41 WL42 WL43 WL44 WL45
+ WL46 WL47 WL48 WL49 WL50 WL51 WL52 WL53 WL54 WL55 WL56 WL57 WL58 WL59 WL60 WL61 WL62 WL63 WL64
+ WL65 WL66 WL67 WL68 WL69 WL70 WL71 WL72 WL73 WL74 WL75 WL76 WL77 WL78 WL79 WL80 WL81 WL82 WL83
+ WL84 WL85 WL86 WL87 WL88 WL89 WL90 WL91 WL92 WL93 WL94 WL95 WL96 WL97 WL98 WL99 WL100 WL101 WL102
+ WL103 WL104 WL105 WL106 WL107 WL108 WL109 WL110 WL111 WL112 WL113 WL114 WL115 WL116 WL117 WL118
+ WL119 WL120 WL121 WL122 WL123 WL124 WL125 WL126 WL127 VDDP VSS

* predecode, (A1,A0) and (A3,A2)
XPA0 AB0 AB1 PA0 VDDP VSS rowdec_pre2
XPA1 A0 AB1 PA1 VDDP VSS rowdec_pre2
XPA2 AB0 A1 PA2 VDDP VSS rowdec_pre2
XPA3 A0 A1 PA3 VDDP VSS rowdec_pre2
XPB0 AB2 AB3 PB0 VDDP VSS rowdec_pre2
XPB1 A2 AB3 PB1 VDDP VSS rowdec_pre2
XPB2 AB2 A3 PB2 VDDP VSS rowdec_pre2
XPB3 A2 A3 PB3 VDDP VSS rowdec_pre2

* predecode, (A6,A5,A4) and EN
XPC0 EN AB4 AB5 AB6 PC0 VDDP VSS rowdec_pre3
XPC1 EN A4 AB5 AB6 PC1 VDDP VSS rowdec_pre3
XPC2 EN AB4 A5 AB6 PC2 VDDP VSS rowdec_pre3
XPC3 EN A4 A5 AB6 PC3 VDDP VSS rowdec_pre3
XPC4 EN AB4 AB5 A6 PC4 VDDP VSS rowdec_pre3
XPC5 EN A4 AB5 A6 PC5 VDDP VSS rowdec_pre3
XPC6 EN AB4 A5 A6 PC6 VDDP VSS rowdec_pre3
XPC7 EN A4 A5 A6 PC7 VDDP VSS rowdec_pre3

* predecode lines along 128 rows, at the corner's periphery factor (spice/wiring.txt)
Cw_PA0 PA0 VSS {wire_periphery*92f}
Cw_PA1 PA1 VSS {wire_periphery*92f}
Cw_PA2 PA2 VSS {wire_periphery*92f}
Cw_PA3 PA3 VSS {wire_periphery*92f}
Cw_PB0 PB0 VSS {wire_periphery*92f}
Cw_PB1 PB1 VSS {wire_periphery*92f}
Cw_PB2 PB2 VSS {wire_periphery*92f}
Cw_PB3 PB3 VSS {wire_periphery*92f}
Cw_PC0 PC0 VSS {wire_periphery*92f}
Cw_PC1 PC1 VSS {wire_periphery*92f}
Cw_PC2 PC2 VSS {wire_periphery*92f}
Cw_PC3 PC3 VSS {wire_periphery*92f}
Cw_PC4 PC4 VSS {wire_periphery*92f}
Cw_PC5 PC5 VSS {wire_periphery*92f}
Cw_PC6 PC6 VSS {wire_periphery*92f}
Cw_PC7 PC7 VSS {wire_periphery*92f}

* rows
XR0 PA0 PB0 PC0 CLAMP WL0 VDDP VSS rowdec_row
XR1 PA1 PB0 PC0 CLAMP WL1 VDDP VSS rowdec_row
XR2 PA2 PB0 PC0 CLAMP WL2 VDDP VSS rowdec_row
XR3 PA3 PB0 PC0 CLAMP WL3 VDDP VSS rowdec_row
XR4 PA0 PB1 PC0 CLAMP WL4 VDDP VSS rowdec_row
XR5 PA1 PB1 PC0 CLAMP WL5 VDDP VSS rowdec_row
XR6 PA2 PB1 PC0 CLAMP WL6 VDDP VSS rowdec_row
XR7 PA3 PB1 PC0 CLAMP WL7 VDDP VSS rowdec_row
XR8 PA0 PB2 PC0 CLAMP WL8 VDDP VSS rowdec_row
XR9 PA1 PB2 PC0 CLAMP WL9 VDDP VSS rowdec_row
XR10 PA2 PB2 PC0 CLAMP WL10 VDDP VSS rowdec_row
XR11 PA3 PB2 PC0 CLAMP WL11 VDDP VSS rowdec_row
XR12 PA0 PB3 PC0 CLAMP WL12 VDDP VSS rowdec_row
XR13 PA1 PB3 PC0 CLAMP WL13 VDDP VSS rowdec_row
XR14 PA2 PB3 PC0 CLAMP WL14 VDDP VSS rowdec_row
XR15 PA3 PB3 PC0 CLAMP WL15 VDDP VSS rowdec_row
XR16 PA0 PB0 PC1 CLAMP WL16 VDDP VSS rowdec_row
XR17 PA1 PB0 PC1 CLAMP WL17 VDDP VSS rowdec_row
XR18 PA2 PB0 PC1 CLAMP WL18 VDDP VSS rowdec_row
XR19 PA3 PB0 PC1 CLAMP WL19 VDDP VSS rowdec_row
XR20 PA0 PB1 PC1 CLAMP WL20 VDDP VSS rowdec_row
XR21 PA1 PB1 PC1 CLAMP WL21 VDDP VSS rowdec_row
XR22 PA2 PB1 PC1 CLAMP WL22 VDDP VSS rowdec_row
XR23 PA3 PB1 PC1 CLAMP WL23 VDDP VSS rowdec_row
XR24 PA0 PB2 PC1 CLAMP WL24 VDDP VSS rowdec_row
XR25 PA1 PB2 PC1 CLAMP WL25 VDDP VSS rowdec_row
XR26 PA2 PB2 PC1 CLAMP WL26 VDDP VSS rowdec_row
XR27 PA3 PB2 PC1 CLAMP WL27 VDDP VSS rowdec_row
XR28 PA0 PB3 PC1 CLAMP WL28 VDDP VSS rowdec_row
XR29 PA1 PB3 PC1 CLAMP WL29 VDDP VSS rowdec_row
XR30 PA2 PB3 PC1 CLAMP WL30 VDDP VSS rowdec_row
XR31 PA3 PB3 PC1 CLAMP WL31 VDDP VSS rowdec_row
XR32 PA0 PB0 PC2 CLAMP WL32 VDDP VSS rowdec_row
XR33 PA1 PB0 PC2 CLAMP WL33 VDDP VSS rowdec_row
XR34 PA2 PB0 PC2 CLAMP WL34 VDDP VSS rowdec_row
XR35 PA3 PB0 PC2 CLAMP WL35 VDDP VSS rowdec_row
XR36 PA0 PB1 PC2 CLAMP WL36 VDDP VSS rowdec_row
XR37 PA1 PB1 PC2 CLAMP WL37 VDDP VSS rowdec_row
XR38 PA2 PB1 PC2 CLAMP WL38 VDDP VSS rowdec_row
XR39 PA3 PB1 PC2 CLAMP WL39 VDDP VSS rowdec_row
XR40 PA0 PB2 PC2 CLAMP WL40 VDDP VSS rowdec_row
XR41 PA1 PB2 PC2 CLAMP WL41 VDDP VSS rowdec_row
XR42 PA2 PB2 PC2 CLAMP WL42 VDDP VSS rowdec_row
XR43 PA3 PB2 PC2 CLAMP WL43 VDDP VSS rowdec_row
XR44 PA0 PB3 PC2 CLAMP WL44 VDDP VSS rowdec_row
XR45 PA1 PB3 PC2 CLAMP WL45 VDDP VSS rowdec_row
XR46 PA2 PB3 PC2 CLAMP WL46 VDDP VSS rowdec_row
XR47 PA3 PB3 PC2 CLAMP WL47 VDDP VSS rowdec_row
XR48 PA0 PB0 PC3 CLAMP WL48 VDDP VSS rowdec_row
XR49 PA1 PB0 PC3 CLAMP WL49 VDDP VSS rowdec_row
XR50 PA2 PB0 PC3 CLAMP WL50 VDDP VSS rowdec_row
XR51 PA3 PB0 PC3 CLAMP WL51 VDDP VSS rowdec_row
XR52 PA0 PB1 PC3 CLAMP WL52 VDDP VSS rowdec_row
XR53 PA1 PB1 PC3 CLAMP WL53 VDDP VSS rowdec_row
XR54 PA2 PB1 PC3 CLAMP WL54 VDDP VSS rowdec_row
XR55 PA3 PB1 PC3 CLAMP WL55 VDDP VSS rowdec_row
XR56 PA0 PB2 PC3 CLAMP WL56 VDDP VSS rowdec_row
XR57 PA1 PB2 PC3 CLAMP WL57 VDDP VSS rowdec_row
XR58 PA2 PB2 PC3 CLAMP WL58 VDDP VSS rowdec_row
XR59 PA3 PB2 PC3 CLAMP WL59 VDDP VSS rowdec_row
XR60 PA0 PB3 PC3 CLAMP WL60 VDDP VSS rowdec_row
XR61 PA1 PB3 PC3 CLAMP WL61 VDDP VSS rowdec_row
XR62 PA2 PB3 PC3 CLAMP WL62 VDDP VSS rowdec_row
XR63 PA3 PB3 PC3 CLAMP WL63 VDDP VSS rowdec_row
XR64 PA0 PB0 PC4 CLAMP WL64 VDDP VSS rowdec_row
XR65 PA1 PB0 PC4 CLAMP WL65 VDDP VSS rowdec_row
XR66 PA2 PB0 PC4 CLAMP WL66 VDDP VSS rowdec_row
XR67 PA3 PB0 PC4 CLAMP WL67 VDDP VSS rowdec_row
XR68 PA0 PB1 PC4 CLAMP WL68 VDDP VSS rowdec_row
XR69 PA1 PB1 PC4 CLAMP WL69 VDDP VSS rowdec_row
XR70 PA2 PB1 PC4 CLAMP WL70 VDDP VSS rowdec_row
XR71 PA3 PB1 PC4 CLAMP WL71 VDDP VSS rowdec_row
XR72 PA0 PB2 PC4 CLAMP WL72 VDDP VSS rowdec_row
XR73 PA1 PB2 PC4 CLAMP WL73 VDDP VSS rowdec_row
XR74 PA2 PB2 PC4 CLAMP WL74 VDDP VSS rowdec_row
XR75 PA3 PB2 PC4 CLAMP WL75 VDDP VSS rowdec_row
XR76 PA0 PB3 PC4 CLAMP WL76 VDDP VSS rowdec_row
XR77 PA1 PB3 PC4 CLAMP WL77 VDDP VSS rowdec_row
XR78 PA2 PB3 PC4 CLAMP WL78 VDDP VSS rowdec_row
XR79 PA3 PB3 PC4 CLAMP WL79 VDDP VSS rowdec_row
XR80 PA0 PB0 PC5 CLAMP WL80 VDDP VSS rowdec_row
XR81 PA1 PB0 PC5 CLAMP WL81 VDDP VSS rowdec_row
XR82 PA2 PB0 PC5 CLAMP WL82 VDDP VSS rowdec_row
XR83 PA3 PB0 PC5 CLAMP WL83 VDDP VSS rowdec_row
XR84 PA0 PB1 PC5 CLAMP WL84 VDDP VSS rowdec_row
XR85 PA1 PB1 PC5 CLAMP WL85 VDDP VSS rowdec_row
XR86 PA2 PB1 PC5 CLAMP WL86 VDDP VSS rowdec_row
XR87 PA3 PB1 PC5 CLAMP WL87 VDDP VSS rowdec_row
XR88 PA0 PB2 PC5 CLAMP WL88 VDDP VSS rowdec_row
XR89 PA1 PB2 PC5 CLAMP WL89 VDDP VSS rowdec_row
XR90 PA2 PB2 PC5 CLAMP WL90 VDDP VSS rowdec_row
XR91 PA3 PB2 PC5 CLAMP WL91 VDDP VSS rowdec_row
XR92 PA0 PB3 PC5 CLAMP WL92 VDDP VSS rowdec_row
XR93 PA1 PB3 PC5 CLAMP WL93 VDDP VSS rowdec_row
XR94 PA2 PB3 PC5 CLAMP WL94 VDDP VSS rowdec_row
XR95 PA3 PB3 PC5 CLAMP WL95 VDDP VSS rowdec_row
XR96 PA0 PB0 PC6 CLAMP WL96 VDDP VSS rowdec_row
XR97 PA1 PB0 PC6 CLAMP WL97 VDDP VSS rowdec_row
XR98 PA2 PB0 PC6 CLAMP WL98 VDDP VSS rowdec_row
XR99 PA3 PB0 PC6 CLAMP WL99 VDDP VSS rowdec_row
XR100 PA0 PB1 PC6 CLAMP WL100 VDDP VSS rowdec_row
XR101 PA1 PB1 PC6 CLAMP WL101 VDDP VSS rowdec_row
XR102 PA2 PB1 PC6 CLAMP WL102 VDDP VSS rowdec_row
XR103 PA3 PB1 PC6 CLAMP WL103 VDDP VSS rowdec_row
XR104 PA0 PB2 PC6 CLAMP WL104 VDDP VSS rowdec_row
XR105 PA1 PB2 PC6 CLAMP WL105 VDDP VSS rowdec_row
XR106 PA2 PB2 PC6 CLAMP WL106 VDDP VSS rowdec_row
XR107 PA3 PB2 PC6 CLAMP WL107 VDDP VSS rowdec_row
XR108 PA0 PB3 PC6 CLAMP WL108 VDDP VSS rowdec_row
XR109 PA1 PB3 PC6 CLAMP WL109 VDDP VSS rowdec_row
XR110 PA2 PB3 PC6 CLAMP WL110 VDDP VSS rowdec_row
XR111 PA3 PB3 PC6 CLAMP WL111 VDDP VSS rowdec_row
XR112 PA0 PB0 PC7 CLAMP WL112 VDDP VSS rowdec_row
XR113 PA1 PB0 PC7 CLAMP WL113 VDDP VSS rowdec_row
XR114 PA2 PB0 PC7 CLAMP WL114 VDDP VSS rowdec_row
XR115 PA3 PB0 PC7 CLAMP WL115 VDDP VSS rowdec_row
XR116 PA0 PB1 PC7 CLAMP WL116 VDDP VSS rowdec_row
XR117 PA1 PB1 PC7 CLAMP WL117 VDDP VSS rowdec_row
XR118 PA2 PB1 PC7 CLAMP WL118 VDDP VSS rowdec_row
XR119 PA3 PB1 PC7 CLAMP WL119 VDDP VSS rowdec_row
XR120 PA0 PB2 PC7 CLAMP WL120 VDDP VSS rowdec_row
XR121 PA1 PB2 PC7 CLAMP WL121 VDDP VSS rowdec_row
XR122 PA2 PB2 PC7 CLAMP WL122 VDDP VSS rowdec_row
XR123 PA3 PB2 PC7 CLAMP WL123 VDDP VSS rowdec_row
XR124 PA0 PB3 PC7 CLAMP WL124 VDDP VSS rowdec_row
XR125 PA1 PB3 PC7 CLAMP WL125 VDDP VSS rowdec_row
XR126 PA2 PB3 PC7 CLAMP WL126 VDDP VSS rowdec_row
XR127 PA3 PB3 PC7 CLAMP WL127 VDDP VSS rowdec_row
.ends rowdec
