* Written by spice/orolinestore.py; edit that script, not this file.
.subckt orolinestore CLK WEN WA0 WA1 WA2 WA3 WA4 WA5 WA6 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7
+ DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 REN RA0 RA1 RA2 RA3 RA4 RA5 RA6 DOUT0 DOUT1 DOUT2
+ DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ READY SLEEP VDD VDDA VSS

* header and sleep control
Xheader SLEEP READY CLAMP VDD VDDP VSS header

* clock phases and input latches
Xctrl CLK WEN REN WA0 WA1 WA2 WA3 WA4 WA5 WA6 RA0 RA1 RA2 RA3 RA4 RA5 RA6 DIN0 DIN1 DIN2 DIN3 DIN4
+ DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 CLAMP WAL0 WAL1 WAL2 WAL3 WAL4 WAL5
+ WAL6 WALB0 WALB1 WALB2 WALB3 WALB4 WALB5 WALB6 RAL0 RAL1 RAL2 RAL3 RAL4 RAL5 RAL6 RALB0 RALB1
+ RALB2 RALB3 RALB4 RALB5 RALB6 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14
+ DL15 DLB0 DLB1 DLB2 DLB3 DLB4 DLB5 DLB6 DLB7 DLB8 DLB9 DLB10 DLB11 DLB12 DLB13 DLB14 DLB15
+ ENW ENR WE PCHB OLE VDDP VSS ctrl

* row decoders
Xwdec WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6 WALB0 WALB1 WALB2 WALB3 WALB4 WALB5 WALB6 ENW CLAMP WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWL16 WWL17 WWL18
+ WWL19 WWL20 WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27 WWL28 WWL29 WWL30 WWL31 WWL32 WWL33 WWL34
+ WWL35 WWL36 WWL37 WWL38 WWL39 WWL40 WWL41 WWL42 WWL43 WWL44 WWL45 WWL46 WWL47 WWL48 WWL49 WWL50
+ WWL51 WWL52 WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61 WWL62 WWL63 WWL64 WWL65 WWL66
+ WWL67 WWL68 WWL69 WWL70 WWL71 WWL72 WWL73 WWL74 WWL75 WWL76 WWL77 WWL78 WWL79 WWL80 WWL81 WWL82
+ WWL83 WWL84 WWL85 WWL86 WWL87 WWL88 WWL89 WWL90 WWL91 WWL92 WWL93 WWL94 WWL95 WWL96 WWL97 WWL98
+ WWL99 WWL100 WWL101 WWL102 WWL103 WWL104 WWL105 WWL106 WWL107 WWL108 WWL109 WWL110 WWL111 WWL112
+ WWL113 WWL114 WWL115 WWL116 WWL117 WWL118 WWL119 WWL120 WWL121 WWL122 WWL123 WWL124 WWL125 WWL126
+ WWL127 VDDP VSS rowdec
Xrdec RAL0 RAL1 RAL2 RAL3 RAL4 RAL5 RAL6 RALB0 RALB1 RALB2 RALB3 RALB4 RALB5 RALB6 ENR CLAMP RWL0
+ RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWL16 RWL17 RWL18
+ RWL19 RWL20 RWL21 RWL22 RWL23 RWL24 RWL25 RWL26 RWL27 RWL28 RWL29 RWL30 RWL31 RWL32 RWL33 RWL34
+ RWL35 RWL36 RWL37 RWL38 RWL39 RWL40 RWL41 RWL42 RWL43 RWL44 RWL45 RWL46 RWL47 RWL48 RWL49 RWL50
+ RWL51 RWL52 RWL53 RWL54 RWL55 RWL56 RWL57 RWL58 RWL59 RWL60 RWL61 RWL62 RWL63 RWL64 RWL65 RWL66
+ RWL67 RWL68 RWL69 RWL70 RWL71 RWL72 RWL73 RWL74 RWL75 RWL76 RWL77 RWL78 RWL79 RWL80 RWL81 RWL82
+ RWL83 RWL84 RWL85 RWL86 RWL87 RWL88 RWL89 RWL90 RWL91 RWL92 RWL93 RWL94 RWL95 RWL96 RWL97 RWL98
+ RWL99 RWL100 RWL101 RWL102 RWL103 RWL104 RWL105 RWL106 RWL107 RWL108 RWL109 RWL110 RWL111 RWL112
+ RWL113 RWL114 RWL115 RWL116 RWL117 RWL118 RWL119 RWL120 RWL121 RWL122 RWL123 RWL124 RWL125 RWL126
+ RWL127 VDDP VSS rowdec

* array
Xarray VDDA VSS WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14
+ WWL15 WWL16 WWL17 WWL18 WWL19 WWL20 WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27 WWL28 WWL29 WWL30
+ WWL31 WWL32 WWL33 WWL34 WWL35 WWL36 WWL37 WWL38 WWL39 WWL40 WWL41 WWL42 WWL43 WWL44 WWL45 WWL46
+ WWL47 WWL48 WWL49 WWL50 WWL51 WWL52 WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61 WWL62
+ WWL63 WWL64 WWL65 WWL66 WWL67 WWL68 WWL69 WWL70 WWL71 WWL72 WWL73 WWL74 WWL75 WWL76 WWL77 WWL78
+ WWL79 WWL80 WWL81 WWL82 WWL83 WWL84 WWL85 WWL86 WWL87 WWL88 WWL89 WWL90 WWL91 WWL92 WWL93 WWL94
+ WWL95 WWL96 WWL97 WWL98 WWL99 WWL100 WWL101 WWL102 WWL103 WWL104 WWL105 WWL106 WWL107 WWL108
+ WWL109 WWL110 WWL111 WWL112 WWL113 WWL114 WWL115 WWL116 WWL117 WWL118 WWL119 WWL120 WWL121 WWL122
+ WWL123 WWL124 WWL125 WWL126 WWL127 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11
+ RWL12 RWL13 RWL14 RWL15 RWL16 RWL17 RWL18 RWL19 RWL20 RWL21 RWL22 RWL23 RWL24 RWL25 RWL26 RWL27
+ RWL28 RWL29 RWL30 RWL31 RWL32 RWL33 RWL34 RWL35 RWL36 RWL37 RWL38 RWL39 RWL40 RWL41 RWL42 RWL43
+ RWL44 RWL45 RWL46 RWL47 RWL48 RWL49 RWL50 RWL51 RWL52 RWL53 RWL54 RWL55 RWL56 RWL57 RWL58 RWL59
+ RWL60 RWL61 RWL62 RWL63 RWL64 RWL65 RWL66 RWL67 RWL68 RWL69 RWL70 RWL71 RWL72 RWL73 RWL74 RWL75
+ RWL76 RWL77 RWL78 RWL79 RWL80 RWL81 RWL82 RWL83 RWL84 RWL85 RWL86 RWL87 RWL88 RWL89 RWL90 RWL91
+ RWL92 RWL93 RWL94 RWL95 RWL96 RWL97 RWL98 RWL99 RWL100 RWL101 RWL102 RWL103 RWL104 RWL105 RWL106
+ RWL107 RWL108 RWL109 RWL110 RWL111 RWL112 RWL113 RWL114 RWL115 RWL116 RWL117 RWL118 RWL119 RWL120
+ RWL121 RWL122 RWL123 RWL124 RWL125 RWL126 RWL127 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9
+ WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9
+ WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10
+ RBL11 RBL12 RBL13 RBL14 RBL15 array

* column periphery
Xwdrv0 WBL0 WBLB0 DL0 DLB0 WE PCHB VDDP VSS wdrv
Xwdrv1 WBL1 WBLB1 DL1 DLB1 WE PCHB VDDP VSS wdrv
Xwdrv2 WBL2 WBLB2 DL2 DLB2 WE PCHB VDDP VSS wdrv
Xwdrv3 WBL3 WBLB3 DL3 DLB3 WE PCHB VDDP VSS wdrv
Xwdrv4 WBL4 WBLB4 DL4 DLB4 WE PCHB VDDP VSS wdrv
Xwdrv5 WBL5 WBLB5 DL5 DLB5 WE PCHB VDDP VSS wdrv
Xwdrv6 WBL6 WBLB6 DL6 DLB6 WE PCHB VDDP VSS wdrv
Xwdrv7 WBL7 WBLB7 DL7 DLB7 WE PCHB VDDP VSS wdrv
Xwdrv8 WBL8 WBLB8 DL8 DLB8 WE PCHB VDDP VSS wdrv
Xwdrv9 WBL9 WBLB9 DL9 DLB9 WE PCHB VDDP VSS wdrv
Xwdrv10 WBL10 WBLB10 DL10 DLB10 WE PCHB VDDP VSS wdrv
Xwdrv11 WBL11 WBLB11 DL11 DLB11 WE PCHB VDDP VSS wdrv
Xwdrv12 WBL12 WBLB12 DL12 DLB12 WE PCHB VDDP VSS wdrv
Xwdrv13 WBL13 WBLB13 DL13 DLB13 WE PCHB VDDP VSS wdrv
Xwdrv14 WBL14 WBLB14 DL14 DLB14 WE PCHB VDDP VSS wdrv
Xwdrv15 WBL15 WBLB15 DL15 DLB15 WE PCHB VDDP VSS wdrv
Xrsense0 RBL0 PCHB OLE CLAMP DOUT0 VDDP VDD VSS rsense
Xrsense1 RBL1 PCHB OLE CLAMP DOUT1 VDDP VDD VSS rsense
Xrsense2 RBL2 PCHB OLE CLAMP DOUT2 VDDP VDD VSS rsense
Xrsense3 RBL3 PCHB OLE CLAMP DOUT3 VDDP VDD VSS rsense
Xrsense4 RBL4 PCHB OLE CLAMP DOUT4 VDDP VDD VSS rsense
Xrsense5 RBL5 PCHB OLE CLAMP DOUT5 VDDP VDD VSS rsense
Xrsense6 RBL6 PCHB OLE CLAMP DOUT6 VDDP VDD VSS rsense
Xrsense7 RBL7 PCHB OLE CLAMP DOUT7 VDDP VDD VSS rsense
Xrsense8 RBL8 PCHB OLE CLAMP DOUT8 VDDP VDD VSS rsense
Xrsense9 RBL9 PCHB OLE CLAMP DOUT9 VDDP VDD VSS rsense
Xrsense10 RBL10 PCHB OLE CLAMP DOUT10 VDDP VDD VSS rsense
Xrsense11 RBL11 PCHB OLE CLAMP DOUT11 VDDP VDD VSS rsense
Xrsense12 RBL12 PCHB OLE CLAMP DOUT12 VDDP VDD VSS rsense
Xrsense13 RBL13 PCHB OLE CLAMP DOUT13 VDDP VDD VSS rsense
Xrsense14 RBL14 PCHB OLE CLAMP DOUT14 VDDP VDD VSS rsense
Xrsense15 RBL15 PCHB OLE CLAMP DOUT15 VDDP VDD VSS rsense
.ends orolinestore
