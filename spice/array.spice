* Written by spice/array.py; edit that script, not this file.
.subckt array VDDA VSS WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13
+ WWL14 WWL15 WWL16 WWL17 WWL18 WWL19 WWL20 WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27 WWL28 WWL29
+ WWL30 WWL31 WWL32 WWL33 WWL34 WWL35 WWL36 WWL37 WWL38 WWL39 WWL40 WWL41 WWL42 WWL43 WWL44 WWL45
+ WWL46 WWL47 WWL48 WWL49 WWL50 WWL51 WWL52 WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61
+ WWL62 WWL63 WWL64 WWL65 WWL66 WWL67 WWL68 WWL69 WWL70 WWL71 WWL72 WWL73 WWL74 WWL75 WWL76 WWL77
+ WWL78 WWL79 WWL80 WWL81 WWL82 WWL83 WWL84 WWL85 WWL86 WWL87 WWL88 WWL89 WWL90 WWL91 WWL92 WWL93
+ WWL94 WWL95 WWL96 WWL97 WWL98 WWL99 WWL100 WWL101 WWL102 WWL103 WWL104 WWL105 WWL106 WWL107 WWL108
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
+ RBL11 RBL12 RBL13 RBL14 RBL15

* column 14, every row
Xr0c14 WWL0 RWL0 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr1c14 WWL1 RWL1 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr2c14 WWL2 RWL2 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr3c14 WWL3 RWL3 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr4c14 WWL4 RWL4 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr5c14 WWL5 RWL5 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr6c14 WWL6 RWL6 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr7c14 WWL7 RWL7 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr8c14 WWL8 RWL8 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr9c14 WWL9 RWL9 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr10c14 WWL10 RWL10 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr11c14 WWL11 RWL11 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr12c14 WWL12 RWL12 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr13c14 WWL13 RWL13 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr14c14 WWL14 RWL14 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr15c14 WWL15 RWL15 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr16c14 WWL16 RWL16 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr17c14 WWL17 RWL17 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr18c14 WWL18 RWL18 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr19c14 WWL19 RWL19 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr20c14 WWL20 RWL20 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr21c14 WWL21 RWL21 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr22c14 WWL22 RWL22 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr23c14 WWL23 RWL23 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr24c14 WWL24 RWL24 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr25c14 WWL25 RWL25 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr26c14 WWL26 RWL26 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr27c14 WWL27 RWL27 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr28c14 WWL28 RWL28 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr29c14 WWL29 RWL29 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr30c14 WWL30 RWL30 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr31c14 WWL31 RWL31 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr32c14 WWL32 RWL32 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr33c14 WWL33 RWL33 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr34c14 WWL34 RWL34 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr35c14 WWL35 RWL35 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr36c14 WWL36 RWL36 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr37c14 WWL37 RWL37 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr38c14 WWL38 RWL38 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr39c14 WWL39 RWL39 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr40c14 WWL40 RWL40 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr41c14 WWL41 RWL41 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr42c14 WWL42 RWL42 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr43c14 WWL43 RWL43 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr44c14 WWL44 RWL44 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr45c14 WWL45 RWL45 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr46c14 WWL46 RWL46 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr47c14 WWL47 RWL47 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr48c14 WWL48 RWL48 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr49c14 WWL49 RWL49 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr50c14 WWL50 RWL50 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr51c14 WWL51 RWL51 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr52c14 WWL52 RWL52 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr53c14 WWL53 RWL53 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr54c14 WWL54 RWL54 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr55c14 WWL55 RWL55 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr56c14 WWL56 RWL56 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr57c14 WWL57 RWL57 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr58c14 WWL58 RWL58 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr59c14 WWL59 RWL59 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr60c14 WWL60 RWL60 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr61c14 WWL61 RWL61 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr62c14 WWL62 RWL62 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr63c14 WWL63 RWL63 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr64c14 WWL64 RWL64 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr65c14 WWL65 RWL65 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr66c14 WWL66 RWL66 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr67c14 WWL67 RWL67 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr68c14 WWL68 RWL68 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr69c14 WWL69 RWL69 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr70c14 WWL70 RWL70 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr71c14 WWL71 RWL71 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr72c14 WWL72 RWL72 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr73c14 WWL73 RWL73 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr74c14 WWL74 RWL74 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr75c14 WWL75 RWL75 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr76c14 WWL76 RWL76 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr77c14 WWL77 RWL77 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr78c14 WWL78 RWL78 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr79c14 WWL79 RWL79 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr80c14 WWL80 RWL80 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr81c14 WWL81 RWL81 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr82c14 WWL82 RWL82 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr83c14 WWL83 RWL83 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr84c14 WWL84 RWL84 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr85c14 WWL85 RWL85 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr86c14 WWL86 RWL86 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr87c14 WWL87 RWL87 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr88c14 WWL88 RWL88 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr89c14 WWL89 RWL89 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr90c14 WWL90 RWL90 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr91c14 WWL91 RWL91 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr92c14 WWL92 RWL92 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr93c14 WWL93 RWL93 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr94c14 WWL94 RWL94 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr95c14 WWL95 RWL95 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr96c14 WWL96 RWL96 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr97c14 WWL97 RWL97 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr98c14 WWL98 RWL98 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr99c14 WWL99 RWL99 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr100c14 WWL100 RWL100 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr101c14 WWL101 RWL101 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr102c14 WWL102 RWL102 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr103c14 WWL103 RWL103 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr104c14 WWL104 RWL104 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr105c14 WWL105 RWL105 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr106c14 WWL106 RWL106 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr107c14 WWL107 RWL107 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr108c14 WWL108 RWL108 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr109c14 WWL109 RWL109 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr110c14 WWL110 RWL110 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr111c14 WWL111 RWL111 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr112c14 WWL112 RWL112 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr113c14 WWL113 RWL113 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr114c14 WWL114 RWL114 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr115c14 WWL115 RWL115 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr116c14 WWL116 RWL116 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr117c14 WWL117 RWL117 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr118c14 WWL118 RWL118 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr119c14 WWL119 RWL119 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr120c14 WWL120 RWL120 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr121c14 WWL121 RWL121 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr122c14 WWL122 RWL122 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr123c14 WWL123 RWL123 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr124c14 WWL124 RWL124 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr125c14 WWL125 RWL125 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr126c14 WWL126 RWL126 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr127c14 WWL127 RWL127 WBL14 WBLB14 RBL14 VDDA VSS bitcell

* row 127, the other columns
Xr127c0 WWL127 RWL127 WBL0 WBLB0 RBL0 VDDA VSS bitcell
Xr127c1 WWL127 RWL127 WBL1 WBLB1 RBL1 VDDA VSS bitcell
Xr127c2 WWL127 RWL127 WBL2 WBLB2 RBL2 VDDA VSS bitcell
Xr127c3 WWL127 RWL127 WBL3 WBLB3 RBL3 VDDA VSS bitcell
Xr127c4 WWL127 RWL127 WBL4 WBLB4 RBL4 VDDA VSS bitcell
Xr127c5 WWL127 RWL127 WBL5 WBLB5 RBL5 VDDA VSS bitcell
Xr127c6 WWL127 RWL127 WBL6 WBLB6 RBL6 VDDA VSS bitcell
Xr127c7 WWL127 RWL127 WBL7 WBLB7 RBL7 VDDA VSS bitcell
Xr127c8 WWL127 RWL127 WBL8 WBLB8 RBL8 VDDA VSS bitcell
Xr127c9 WWL127 RWL127 WBL9 WBLB9 RBL9 VDDA VSS bitcell
Xr127c10 WWL127 RWL127 WBL10 WBLB10 RBL10 VDDA VSS bitcell
Xr127c11 WWL127 RWL127 WBL11 WBLB11 RBL11 VDDA VSS bitcell
Xr127c12 WWL127 RWL127 WBL12 WBLB12 RBL12 VDDA VSS bitcell
Xr127c13 WWL127 RWL127 WBL13 WBLB13 RBL13 VDDA VSS bitcell
Xr127c15 WWL127 RWL127 WBL15 WBLB15 RBL15 VDDA VSS bitcell

* wordline loads of the 15 cells that are not simulated in each other row
XLW0 VSS WWL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR0 VSS RWL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW1 VSS WWL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR1 VSS RWL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW2 VSS WWL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR2 VSS RWL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW3 VSS WWL3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR3 VSS RWL3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW4 VSS WWL4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR4 VSS RWL4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW5 VSS WWL5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR5 VSS RWL5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW6 VSS WWL6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR6 VSS RWL6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW7 VSS WWL7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR7 VSS RWL7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW8 VSS WWL8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR8 VSS RWL8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW9 VSS WWL9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR9 VSS RWL9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW10 VSS WWL10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR10 VSS RWL10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW11 VSS WWL11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR11 VSS RWL11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW12 VSS WWL12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR12 VSS RWL12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW13 VSS WWL13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR13 VSS RWL13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW14 VSS WWL14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR14 VSS RWL14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW15 VSS WWL15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR15 VSS RWL15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW16 VSS WWL16 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR16 VSS RWL16 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW17 VSS WWL17 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR17 VSS RWL17 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW18 VSS WWL18 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR18 VSS RWL18 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW19 VSS WWL19 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR19 VSS RWL19 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW20 VSS WWL20 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR20 VSS RWL20 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW21 VSS WWL21 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR21 VSS RWL21 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW22 VSS WWL22 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR22 VSS RWL22 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW23 VSS WWL23 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR23 VSS RWL23 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW24 VSS WWL24 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR24 VSS RWL24 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW25 VSS WWL25 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR25 VSS RWL25 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW26 VSS WWL26 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR26 VSS RWL26 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW27 VSS WWL27 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR27 VSS RWL27 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW28 VSS WWL28 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR28 VSS RWL28 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW29 VSS WWL29 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR29 VSS RWL29 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW30 VSS WWL30 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR30 VSS RWL30 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW31 VSS WWL31 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR31 VSS RWL31 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW32 VSS WWL32 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR32 VSS RWL32 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW33 VSS WWL33 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR33 VSS RWL33 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW34 VSS WWL34 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR34 VSS RWL34 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW35 VSS WWL35 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR35 VSS RWL35 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW36 VSS WWL36 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR36 VSS RWL36 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW37 VSS WWL37 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR37 VSS RWL37 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW38 VSS WWL38 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR38 VSS RWL38 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW39 VSS WWL39 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR39 VSS RWL39 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW40 VSS WWL40 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR40 VSS RWL40 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW41 VSS WWL41 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR41 VSS RWL41 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW42 VSS WWL42 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR42 VSS RWL42 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW43 VSS WWL43 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR43 VSS RWL43 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW44 VSS WWL44 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR44 VSS RWL44 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW45 VSS WWL45 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR45 VSS RWL45 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW46 VSS WWL46 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR46 VSS RWL46 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW47 VSS WWL47 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR47 VSS RWL47 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW48 VSS WWL48 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR48 VSS RWL48 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW49 VSS WWL49 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR49 VSS RWL49 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW50 VSS WWL50 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR50 VSS RWL50 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW51 VSS WWL51 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR51 VSS RWL51 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW52 VSS WWL52 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR52 VSS RWL52 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW53 VSS WWL53 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR53 VSS RWL53 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW54 VSS WWL54 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR54 VSS RWL54 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW55 VSS WWL55 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR55 VSS RWL55 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW56 VSS WWL56 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR56 VSS RWL56 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW57 VSS WWL57 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR57 VSS RWL57 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW58 VSS WWL58 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR58 VSS RWL58 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW59 VSS WWL59 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR59 VSS RWL59 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW60 VSS WWL60 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR60 VSS RWL60 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW61 VSS WWL61 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR61 VSS RWL61 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW62 VSS WWL62 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR62 VSS RWL62 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW63 VSS WWL63 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR63 VSS RWL63 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW64 VSS WWL64 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR64 VSS RWL64 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW65 VSS WWL65 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR65 VSS RWL65 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW66 VSS WWL66 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR66 VSS RWL66 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW67 VSS WWL67 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR67 VSS RWL67 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW68 VSS WWL68 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR68 VSS RWL68 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW69 VSS WWL69 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR69 VSS RWL69 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW70 VSS WWL70 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR70 VSS RWL70 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW71 VSS WWL71 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR71 VSS RWL71 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW72 VSS WWL72 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR72 VSS RWL72 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW73 VSS WWL73 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR73 VSS RWL73 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW74 VSS WWL74 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR74 VSS RWL74 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW75 VSS WWL75 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR75 VSS RWL75 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW76 VSS WWL76 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR76 VSS RWL76 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW77 VSS WWL77 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR77 VSS RWL77 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW78 VSS WWL78 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR78 VSS RWL78 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW79 VSS WWL79 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR79 VSS RWL79 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW80 VSS WWL80 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR80 VSS RWL80 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW81 VSS WWL81 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR81 VSS RWL81 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW82 VSS WWL82 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR82 VSS RWL82 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW83 VSS WWL83 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR83 VSS RWL83 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW84 VSS WWL84 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR84 VSS RWL84 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW85 VSS WWL85 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR85 VSS RWL85 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW86 VSS WWL86 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR86 VSS RWL86 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW87 VSS WWL87 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR87 VSS RWL87 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW88 VSS WWL88 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR88 VSS RWL88 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW89 VSS WWL89 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR89 VSS RWL89 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW90 VSS WWL90 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR90 VSS RWL90 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW91 VSS WWL91 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR91 VSS RWL91 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW92 VSS WWL92 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR92 VSS RWL92 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW93 VSS WWL93 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR93 VSS RWL93 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW94 VSS WWL94 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR94 VSS RWL94 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW95 VSS WWL95 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR95 VSS RWL95 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW96 VSS WWL96 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR96 VSS RWL96 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW97 VSS WWL97 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR97 VSS RWL97 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW98 VSS WWL98 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR98 VSS RWL98 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW99 VSS WWL99 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR99 VSS RWL99 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW100 VSS WWL100 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR100 VSS RWL100 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW101 VSS WWL101 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR101 VSS RWL101 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW102 VSS WWL102 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR102 VSS RWL102 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW103 VSS WWL103 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR103 VSS RWL103 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW104 VSS WWL104 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR104 VSS RWL104 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW105 VSS WWL105 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR105 VSS RWL105 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW106 VSS WWL106 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR106 VSS RWL106 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW107 VSS WWL107 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR107 VSS RWL107 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW108 VSS WWL108 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR108 VSS RWL108 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW109 VSS WWL109 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR109 VSS RWL109 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW110 VSS WWL110 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR110 VSS RWL110 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW111 VSS WWL111 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR111 VSS RWL111 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW112 VSS WWL112 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR112 VSS RWL112 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW113 VSS WWL113 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR113 VSS RWL113 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW114 VSS WWL114 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR114 VSS RWL114 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW115 VSS WWL115 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR115 VSS RWL115 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW116 VSS WWL116 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR116 VSS RWL116 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW117 VSS WWL117 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR117 VSS RWL117 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW118 VSS WWL118 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR118 VSS RWL118 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW119 VSS WWL119 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR119 VSS RWL119 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW120 VSS WWL120 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR120 VSS RWL120 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW121 VSS WWL121 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR121 VSS RWL121 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW122 VSS WWL122 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR122 VSS RWL122 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW123 VSS WWL123 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR123 VSS RWL123 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW124 VSS WWL124 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR124 VSS RWL124 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW125 VSS WWL125 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR125 VSS RWL125 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15
XLW126 VSS WWL126 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=30
XLR126 VSS RWL126 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=15

* bitline loads of the 127 unaccessed cells in each other column
XLWBL0 WBL0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=127
XLWBLB0 WBLB0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=127
XLRBL0 RBL0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=127
XLWBL1 WBL1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=127
XLWBLB1 WBLB1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=127
XLRBL1 RBL1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=127
XLWBL2 WBL2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=127
XLWBLB2 WBLB2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=127
XLRBL2 RBL2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=127
XLWBL3 WBL3 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=127
XLWBLB3 WBLB3 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=127
XLRBL3 RBL3 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=127
XLWBL4 WBL4 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=127
XLWBLB4 WBLB4 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=127
XLRBL4 RBL4 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=127
XLWBL5 WBL5 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=127
XLWBLB5 WBLB5 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=127
XLRBL5 RBL5 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=127
XLWBL6 WBL6 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=127
XLWBLB6 WBLB6 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=127
XLRBL6 RBL6 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=127
XLWBL7 WBL7 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=127
XLWBLB7 WBLB7 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=127
XLRBL7 RBL7 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=127
XLWBL8 WBL8 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=127
XLWBLB8 WBLB8 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=127
XLRBL8 RBL8 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=127
XLWBL9 WBL9 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=127
XLWBLB9 WBLB9 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=127
XLRBL9 RBL9 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=127
XLWBL10 WBL10 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=127
XLWBLB10 WBLB10 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=127
XLRBL10 RBL10 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=127
XLWBL11 WBL11 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=127
XLWBLB11 WBLB11 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=127
XLRBL11 RBL11 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=127
XLWBL12 WBL12 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=127
XLWBLB12 WBLB12 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=127
XLRBL12 RBL12 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=127
XLWBL13 WBL13 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=127
XLWBLB13 WBLB13 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=127
XLRBL13 RBL13 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=127
XLWBL15 WBL15 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=127
XLWBLB15 WBLB15 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=127
XLRBL15 RBL15 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=127

* wiring of the cells that stay as loads
CWWL0 WWL0 VSS 39.3f
CRWL0 RWL0 VSS 28.5f
CWWL1 WWL1 VSS 39.3f
CRWL1 RWL1 VSS 28.5f
CWWL2 WWL2 VSS 39.3f
CRWL2 RWL2 VSS 28.5f
CWWL3 WWL3 VSS 39.3f
CRWL3 RWL3 VSS 28.5f
CWWL4 WWL4 VSS 39.3f
CRWL4 RWL4 VSS 28.5f
CWWL5 WWL5 VSS 39.3f
CRWL5 RWL5 VSS 28.5f
CWWL6 WWL6 VSS 39.3f
CRWL6 RWL6 VSS 28.5f
CWWL7 WWL7 VSS 39.3f
CRWL7 RWL7 VSS 28.5f
CWWL8 WWL8 VSS 39.3f
CRWL8 RWL8 VSS 28.5f
CWWL9 WWL9 VSS 39.3f
CRWL9 RWL9 VSS 28.5f
CWWL10 WWL10 VSS 39.3f
CRWL10 RWL10 VSS 28.5f
CWWL11 WWL11 VSS 39.3f
CRWL11 RWL11 VSS 28.5f
CWWL12 WWL12 VSS 39.3f
CRWL12 RWL12 VSS 28.5f
CWWL13 WWL13 VSS 39.3f
CRWL13 RWL13 VSS 28.5f
CWWL14 WWL14 VSS 39.3f
CRWL14 RWL14 VSS 28.5f
CWWL15 WWL15 VSS 39.3f
CRWL15 RWL15 VSS 28.5f
CWWL16 WWL16 VSS 39.3f
CRWL16 RWL16 VSS 28.5f
CWWL17 WWL17 VSS 39.3f
CRWL17 RWL17 VSS 28.5f
CWWL18 WWL18 VSS 39.3f
CRWL18 RWL18 VSS 28.5f
CWWL19 WWL19 VSS 39.3f
CRWL19 RWL19 VSS 28.5f
CWWL20 WWL20 VSS 39.3f
CRWL20 RWL20 VSS 28.5f
CWWL21 WWL21 VSS 39.3f
CRWL21 RWL21 VSS 28.5f
CWWL22 WWL22 VSS 39.3f
CRWL22 RWL22 VSS 28.5f
CWWL23 WWL23 VSS 39.3f
CRWL23 RWL23 VSS 28.5f
CWWL24 WWL24 VSS 39.3f
CRWL24 RWL24 VSS 28.5f
CWWL25 WWL25 VSS 39.3f
CRWL25 RWL25 VSS 28.5f
CWWL26 WWL26 VSS 39.3f
CRWL26 RWL26 VSS 28.5f
CWWL27 WWL27 VSS 39.3f
CRWL27 RWL27 VSS 28.5f
CWWL28 WWL28 VSS 39.3f
CRWL28 RWL28 VSS 28.5f
CWWL29 WWL29 VSS 39.3f
CRWL29 RWL29 VSS 28.5f
CWWL30 WWL30 VSS 39.3f
CRWL30 RWL30 VSS 28.5f
CWWL31 WWL31 VSS 39.3f
CRWL31 RWL31 VSS 28.5f
CWWL32 WWL32 VSS 39.3f
CRWL32 RWL32 VSS 28.5f
CWWL33 WWL33 VSS 39.3f
CRWL33 RWL33 VSS 28.5f
CWWL34 WWL34 VSS 39.3f
CRWL34 RWL34 VSS 28.5f
CWWL35 WWL35 VSS 39.3f
CRWL35 RWL35 VSS 28.5f
CWWL36 WWL36 VSS 39.3f
CRWL36 RWL36 VSS 28.5f
CWWL37 WWL37 VSS 39.3f
CRWL37 RWL37 VSS 28.5f
CWWL38 WWL38 VSS 39.3f
CRWL38 RWL38 VSS 28.5f
CWWL39 WWL39 VSS 39.3f
CRWL39 RWL39 VSS 28.5f
CWWL40 WWL40 VSS 39.3f
CRWL40 RWL40 VSS 28.5f
CWWL41 WWL41 VSS 39.3f
CRWL41 RWL41 VSS 28.5f
CWWL42 WWL42 VSS 39.3f
CRWL42 RWL42 VSS 28.5f
CWWL43 WWL43 VSS 39.3f
CRWL43 RWL43 VSS 28.5f
CWWL44 WWL44 VSS 39.3f
CRWL44 RWL44 VSS 28.5f
CWWL45 WWL45 VSS 39.3f
CRWL45 RWL45 VSS 28.5f
CWWL46 WWL46 VSS 39.3f
CRWL46 RWL46 VSS 28.5f
CWWL47 WWL47 VSS 39.3f
CRWL47 RWL47 VSS 28.5f
CWWL48 WWL48 VSS 39.3f
CRWL48 RWL48 VSS 28.5f
CWWL49 WWL49 VSS 39.3f
CRWL49 RWL49 VSS 28.5f
CWWL50 WWL50 VSS 39.3f
CRWL50 RWL50 VSS 28.5f
CWWL51 WWL51 VSS 39.3f
CRWL51 RWL51 VSS 28.5f
CWWL52 WWL52 VSS 39.3f
CRWL52 RWL52 VSS 28.5f
CWWL53 WWL53 VSS 39.3f
CRWL53 RWL53 VSS 28.5f
CWWL54 WWL54 VSS 39.3f
CRWL54 RWL54 VSS 28.5f
CWWL55 WWL55 VSS 39.3f
CRWL55 RWL55 VSS 28.5f
CWWL56 WWL56 VSS 39.3f
CRWL56 RWL56 VSS 28.5f
CWWL57 WWL57 VSS 39.3f
CRWL57 RWL57 VSS 28.5f
CWWL58 WWL58 VSS 39.3f
CRWL58 RWL58 VSS 28.5f
CWWL59 WWL59 VSS 39.3f
CRWL59 RWL59 VSS 28.5f
CWWL60 WWL60 VSS 39.3f
CRWL60 RWL60 VSS 28.5f
CWWL61 WWL61 VSS 39.3f
CRWL61 RWL61 VSS 28.5f
CWWL62 WWL62 VSS 39.3f
CRWL62 RWL62 VSS 28.5f
CWWL63 WWL63 VSS 39.3f
CRWL63 RWL63 VSS 28.5f
CWWL64 WWL64 VSS 39.3f
CRWL64 RWL64 VSS 28.5f
CWWL65 WWL65 VSS 39.3f
CRWL65 RWL65 VSS 28.5f
CWWL66 WWL66 VSS 39.3f
CRWL66 RWL66 VSS 28.5f
CWWL67 WWL67 VSS 39.3f
CRWL67 RWL67 VSS 28.5f
CWWL68 WWL68 VSS 39.3f
CRWL68 RWL68 VSS 28.5f
CWWL69 WWL69 VSS 39.3f
CRWL69 RWL69 VSS 28.5f
CWWL70 WWL70 VSS 39.3f
CRWL70 RWL70 VSS 28.5f
CWWL71 WWL71 VSS 39.3f
CRWL71 RWL71 VSS 28.5f
CWWL72 WWL72 VSS 39.3f
CRWL72 RWL72 VSS 28.5f
CWWL73 WWL73 VSS 39.3f
CRWL73 RWL73 VSS 28.5f
CWWL74 WWL74 VSS 39.3f
CRWL74 RWL74 VSS 28.5f
CWWL75 WWL75 VSS 39.3f
CRWL75 RWL75 VSS 28.5f
CWWL76 WWL76 VSS 39.3f
CRWL76 RWL76 VSS 28.5f
CWWL77 WWL77 VSS 39.3f
CRWL77 RWL77 VSS 28.5f
CWWL78 WWL78 VSS 39.3f
CRWL78 RWL78 VSS 28.5f
CWWL79 WWL79 VSS 39.3f
CRWL79 RWL79 VSS 28.5f
CWWL80 WWL80 VSS 39.3f
CRWL80 RWL80 VSS 28.5f
CWWL81 WWL81 VSS 39.3f
CRWL81 RWL81 VSS 28.5f
CWWL82 WWL82 VSS 39.3f
CRWL82 RWL82 VSS 28.5f
CWWL83 WWL83 VSS 39.3f
CRWL83 RWL83 VSS 28.5f
CWWL84 WWL84 VSS 39.3f
CRWL84 RWL84 VSS 28.5f
CWWL85 WWL85 VSS 39.3f
CRWL85 RWL85 VSS 28.5f
CWWL86 WWL86 VSS 39.3f
CRWL86 RWL86 VSS 28.5f
CWWL87 WWL87 VSS 39.3f
CRWL87 RWL87 VSS 28.5f
CWWL88 WWL88 VSS 39.3f
CRWL88 RWL88 VSS 28.5f
CWWL89 WWL89 VSS 39.3f
CRWL89 RWL89 VSS 28.5f
CWWL90 WWL90 VSS 39.3f
CRWL90 RWL90 VSS 28.5f
CWWL91 WWL91 VSS 39.3f
CRWL91 RWL91 VSS 28.5f
CWWL92 WWL92 VSS 39.3f
CRWL92 RWL92 VSS 28.5f
CWWL93 WWL93 VSS 39.3f
CRWL93 RWL93 VSS 28.5f
CWWL94 WWL94 VSS 39.3f
CRWL94 RWL94 VSS 28.5f
CWWL95 WWL95 VSS 39.3f
CRWL95 RWL95 VSS 28.5f
CWWL96 WWL96 VSS 39.3f
CRWL96 RWL96 VSS 28.5f
CWWL97 WWL97 VSS 39.3f
CRWL97 RWL97 VSS 28.5f
CWWL98 WWL98 VSS 39.3f
CRWL98 RWL98 VSS 28.5f
CWWL99 WWL99 VSS 39.3f
CRWL99 RWL99 VSS 28.5f
CWWL100 WWL100 VSS 39.3f
CRWL100 RWL100 VSS 28.5f
CWWL101 WWL101 VSS 39.3f
CRWL101 RWL101 VSS 28.5f
CWWL102 WWL102 VSS 39.3f
CRWL102 RWL102 VSS 28.5f
CWWL103 WWL103 VSS 39.3f
CRWL103 RWL103 VSS 28.5f
CWWL104 WWL104 VSS 39.3f
CRWL104 RWL104 VSS 28.5f
CWWL105 WWL105 VSS 39.3f
CRWL105 RWL105 VSS 28.5f
CWWL106 WWL106 VSS 39.3f
CRWL106 RWL106 VSS 28.5f
CWWL107 WWL107 VSS 39.3f
CRWL107 RWL107 VSS 28.5f
CWWL108 WWL108 VSS 39.3f
CRWL108 RWL108 VSS 28.5f
CWWL109 WWL109 VSS 39.3f
CRWL109 RWL109 VSS 28.5f
CWWL110 WWL110 VSS 39.3f
CRWL110 RWL110 VSS 28.5f
CWWL111 WWL111 VSS 39.3f
CRWL111 RWL111 VSS 28.5f
CWWL112 WWL112 VSS 39.3f
CRWL112 RWL112 VSS 28.5f
CWWL113 WWL113 VSS 39.3f
CRWL113 RWL113 VSS 28.5f
CWWL114 WWL114 VSS 39.3f
CRWL114 RWL114 VSS 28.5f
CWWL115 WWL115 VSS 39.3f
CRWL115 RWL115 VSS 28.5f
CWWL116 WWL116 VSS 39.3f
CRWL116 RWL116 VSS 28.5f
CWWL117 WWL117 VSS 39.3f
CRWL117 RWL117 VSS 28.5f
CWWL118 WWL118 VSS 39.3f
CRWL118 RWL118 VSS 28.5f
CWWL119 WWL119 VSS 39.3f
CRWL119 RWL119 VSS 28.5f
CWWL120 WWL120 VSS 39.3f
CRWL120 RWL120 VSS 28.5f
CWWL121 WWL121 VSS 39.3f
CRWL121 RWL121 VSS 28.5f
CWWL122 WWL122 VSS 39.3f
CRWL122 RWL122 VSS 28.5f
CWWL123 WWL123 VSS 39.3f
CRWL123 RWL123 VSS 28.5f
CWWL124 WWL124 VSS 39.3f
CRWL124 RWL124 VSS 28.5f
CWWL125 WWL125 VSS 39.3f
CRWL125 RWL125 VSS 28.5f
CWWL126 WWL126 VSS 39.3f
CRWL126 RWL126 VSS 28.5f
CWBL0 WBL0 VSS 89.8f
CWBLB0 WBLB0 VSS 96.3f
CRBL0 RBL0 VSS 55.8f
CWBL1 WBL1 VSS 89.8f
CWBLB1 WBLB1 VSS 96.3f
CRBL1 RBL1 VSS 55.8f
CWBL2 WBL2 VSS 89.8f
CWBLB2 WBLB2 VSS 96.3f
CRBL2 RBL2 VSS 55.8f
CWBL3 WBL3 VSS 89.8f
CWBLB3 WBLB3 VSS 96.3f
CRBL3 RBL3 VSS 55.8f
CWBL4 WBL4 VSS 89.8f
CWBLB4 WBLB4 VSS 96.3f
CRBL4 RBL4 VSS 55.8f
CWBL5 WBL5 VSS 89.8f
CWBLB5 WBLB5 VSS 96.3f
CRBL5 RBL5 VSS 55.8f
CWBL6 WBL6 VSS 89.8f
CWBLB6 WBLB6 VSS 96.3f
CRBL6 RBL6 VSS 55.8f
CWBL7 WBL7 VSS 89.8f
CWBLB7 WBLB7 VSS 96.3f
CRBL7 RBL7 VSS 55.8f
CWBL8 WBL8 VSS 89.8f
CWBLB8 WBLB8 VSS 96.3f
CRBL8 RBL8 VSS 55.8f
CWBL9 WBL9 VSS 89.8f
CWBLB9 WBLB9 VSS 96.3f
CRBL9 RBL9 VSS 55.8f
CWBL10 WBL10 VSS 89.8f
CWBLB10 WBLB10 VSS 96.3f
CRBL10 RBL10 VSS 55.8f
CWBL11 WBL11 VSS 89.8f
CWBLB11 WBLB11 VSS 96.3f
CRBL11 RBL11 VSS 55.8f
CWBL12 WBL12 VSS 89.8f
CWBLB12 WBLB12 VSS 96.3f
CRBL12 RBL12 VSS 55.8f
CWBL13 WBL13 VSS 89.8f
CWBLB13 WBLB13 VSS 96.3f
CRBL13 RBL13 VSS 55.8f
CWBL15 WBL15 VSS 89.8f
CWBLB15 WBLB15 VSS 96.3f
CRBL15 RBL15 VSS 55.8f

* RBL coupling to the write bitlines beside it
CCB0 RBL0 WBLB0 1.60f
CCN0 RBL0 WBL1 1.60f
CCB1 RBL1 WBLB1 1.60f
CCN1 RBL1 WBL2 1.60f
CCB2 RBL2 WBLB2 1.60f
CCN2 RBL2 WBL3 1.60f
CCB3 RBL3 WBLB3 1.60f
CCN3 RBL3 WBL4 1.60f
CCB4 RBL4 WBLB4 1.60f
CCN4 RBL4 WBL5 1.60f
CCB5 RBL5 WBLB5 1.60f
CCN5 RBL5 WBL6 1.60f
CCB6 RBL6 WBLB6 1.60f
CCN6 RBL6 WBL7 1.60f
CCB7 RBL7 WBLB7 1.60f
CCN7 RBL7 WBL8 1.60f
CCB8 RBL8 WBLB8 1.60f
CCN8 RBL8 WBL9 1.60f
CCB9 RBL9 WBLB9 1.60f
CCN9 RBL9 WBL10 1.60f
CCB10 RBL10 WBLB10 1.60f
CCN10 RBL10 WBL11 1.60f
CCB11 RBL11 WBLB11 1.60f
CCN11 RBL11 WBL12 1.60f
CCB12 RBL12 WBLB12 1.60f
CCN12 RBL12 WBL13 1.60f
CCB13 RBL13 WBLB13 1.60f
CCN13 RBL13 WBL14 1.60f
CCB14 RBL14 WBLB14 1.60f
CCN14 RBL14 WBL15 1.60f
CCB15 RBL15 WBLB15 1.60f
CCN15 RBL15 VSS 1.60f
.ends array
