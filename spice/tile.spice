* Written by spice/tile.py; edit that script, not this file.
.include bitcell.spice
.subckt tile WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WBL0 WBL1
+ WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2
+ WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2
+ RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDA VSS
Xr0c0 WWL0 RWL0 WBL0 WBLB0 RBL0 VDDA VSS bitcell
Xr0c1 WWL0 RWL0 WBL1 WBLB1 RBL1 VDDA VSS bitcell
Xr0c2 WWL0 RWL0 WBL2 WBLB2 RBL2 VDDA VSS bitcell
Xr0c3 WWL0 RWL0 WBL3 WBLB3 RBL3 VDDA VSS bitcell
Xr0c4 WWL0 RWL0 WBL4 WBLB4 RBL4 VDDA VSS bitcell
Xr0c5 WWL0 RWL0 WBL5 WBLB5 RBL5 VDDA VSS bitcell
Xr0c6 WWL0 RWL0 WBL6 WBLB6 RBL6 VDDA VSS bitcell
Xr0c7 WWL0 RWL0 WBL7 WBLB7 RBL7 VDDA VSS bitcell
Xr0c8 WWL0 RWL0 WBL8 WBLB8 RBL8 VDDA VSS bitcell
Xr0c9 WWL0 RWL0 WBL9 WBLB9 RBL9 VDDA VSS bitcell
Xr0c10 WWL0 RWL0 WBL10 WBLB10 RBL10 VDDA VSS bitcell
Xr0c11 WWL0 RWL0 WBL11 WBLB11 RBL11 VDDA VSS bitcell
Xr0c12 WWL0 RWL0 WBL12 WBLB12 RBL12 VDDA VSS bitcell
Xr0c13 WWL0 RWL0 WBL13 WBLB13 RBL13 VDDA VSS bitcell
Xr0c14 WWL0 RWL0 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr0c15 WWL0 RWL0 WBL15 WBLB15 RBL15 VDDA VSS bitcell
Xr1c0 WWL1 RWL1 WBL0 WBLB0 RBL0 VDDA VSS bitcell
Xr1c1 WWL1 RWL1 WBL1 WBLB1 RBL1 VDDA VSS bitcell
Xr1c2 WWL1 RWL1 WBL2 WBLB2 RBL2 VDDA VSS bitcell
Xr1c3 WWL1 RWL1 WBL3 WBLB3 RBL3 VDDA VSS bitcell
Xr1c4 WWL1 RWL1 WBL4 WBLB4 RBL4 VDDA VSS bitcell
Xr1c5 WWL1 RWL1 WBL5 WBLB5 RBL5 VDDA VSS bitcell
Xr1c6 WWL1 RWL1 WBL6 WBLB6 RBL6 VDDA VSS bitcell
Xr1c7 WWL1 RWL1 WBL7 WBLB7 RBL7 VDDA VSS bitcell
Xr1c8 WWL1 RWL1 WBL8 WBLB8 RBL8 VDDA VSS bitcell
Xr1c9 WWL1 RWL1 WBL9 WBLB9 RBL9 VDDA VSS bitcell
Xr1c10 WWL1 RWL1 WBL10 WBLB10 RBL10 VDDA VSS bitcell
Xr1c11 WWL1 RWL1 WBL11 WBLB11 RBL11 VDDA VSS bitcell
Xr1c12 WWL1 RWL1 WBL12 WBLB12 RBL12 VDDA VSS bitcell
Xr1c13 WWL1 RWL1 WBL13 WBLB13 RBL13 VDDA VSS bitcell
Xr1c14 WWL1 RWL1 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr1c15 WWL1 RWL1 WBL15 WBLB15 RBL15 VDDA VSS bitcell
Xr2c0 WWL2 RWL2 WBL0 WBLB0 RBL0 VDDA VSS bitcell
Xr2c1 WWL2 RWL2 WBL1 WBLB1 RBL1 VDDA VSS bitcell
Xr2c2 WWL2 RWL2 WBL2 WBLB2 RBL2 VDDA VSS bitcell
Xr2c3 WWL2 RWL2 WBL3 WBLB3 RBL3 VDDA VSS bitcell
Xr2c4 WWL2 RWL2 WBL4 WBLB4 RBL4 VDDA VSS bitcell
Xr2c5 WWL2 RWL2 WBL5 WBLB5 RBL5 VDDA VSS bitcell
Xr2c6 WWL2 RWL2 WBL6 WBLB6 RBL6 VDDA VSS bitcell
Xr2c7 WWL2 RWL2 WBL7 WBLB7 RBL7 VDDA VSS bitcell
Xr2c8 WWL2 RWL2 WBL8 WBLB8 RBL8 VDDA VSS bitcell
Xr2c9 WWL2 RWL2 WBL9 WBLB9 RBL9 VDDA VSS bitcell
Xr2c10 WWL2 RWL2 WBL10 WBLB10 RBL10 VDDA VSS bitcell
Xr2c11 WWL2 RWL2 WBL11 WBLB11 RBL11 VDDA VSS bitcell
Xr2c12 WWL2 RWL2 WBL12 WBLB12 RBL12 VDDA VSS bitcell
Xr2c13 WWL2 RWL2 WBL13 WBLB13 RBL13 VDDA VSS bitcell
Xr2c14 WWL2 RWL2 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr2c15 WWL2 RWL2 WBL15 WBLB15 RBL15 VDDA VSS bitcell
Xr3c0 WWL3 RWL3 WBL0 WBLB0 RBL0 VDDA VSS bitcell
Xr3c1 WWL3 RWL3 WBL1 WBLB1 RBL1 VDDA VSS bitcell
Xr3c2 WWL3 RWL3 WBL2 WBLB2 RBL2 VDDA VSS bitcell
Xr3c3 WWL3 RWL3 WBL3 WBLB3 RBL3 VDDA VSS bitcell
Xr3c4 WWL3 RWL3 WBL4 WBLB4 RBL4 VDDA VSS bitcell
Xr3c5 WWL3 RWL3 WBL5 WBLB5 RBL5 VDDA VSS bitcell
Xr3c6 WWL3 RWL3 WBL6 WBLB6 RBL6 VDDA VSS bitcell
Xr3c7 WWL3 RWL3 WBL7 WBLB7 RBL7 VDDA VSS bitcell
Xr3c8 WWL3 RWL3 WBL8 WBLB8 RBL8 VDDA VSS bitcell
Xr3c9 WWL3 RWL3 WBL9 WBLB9 RBL9 VDDA VSS bitcell
Xr3c10 WWL3 RWL3 WBL10 WBLB10 RBL10 VDDA VSS bitcell
Xr3c11 WWL3 RWL3 WBL11 WBLB11 RBL11 VDDA VSS bitcell
Xr3c12 WWL3 RWL3 WBL12 WBLB12 RBL12 VDDA VSS bitcell
Xr3c13 WWL3 RWL3 WBL13 WBLB13 RBL13 VDDA VSS bitcell
Xr3c14 WWL3 RWL3 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr3c15 WWL3 RWL3 WBL15 WBLB15 RBL15 VDDA VSS bitcell
Xr4c0 WWL4 RWL4 WBL0 WBLB0 RBL0 VDDA VSS bitcell
Xr4c1 WWL4 RWL4 WBL1 WBLB1 RBL1 VDDA VSS bitcell
Xr4c2 WWL4 RWL4 WBL2 WBLB2 RBL2 VDDA VSS bitcell
Xr4c3 WWL4 RWL4 WBL3 WBLB3 RBL3 VDDA VSS bitcell
Xr4c4 WWL4 RWL4 WBL4 WBLB4 RBL4 VDDA VSS bitcell
Xr4c5 WWL4 RWL4 WBL5 WBLB5 RBL5 VDDA VSS bitcell
Xr4c6 WWL4 RWL4 WBL6 WBLB6 RBL6 VDDA VSS bitcell
Xr4c7 WWL4 RWL4 WBL7 WBLB7 RBL7 VDDA VSS bitcell
Xr4c8 WWL4 RWL4 WBL8 WBLB8 RBL8 VDDA VSS bitcell
Xr4c9 WWL4 RWL4 WBL9 WBLB9 RBL9 VDDA VSS bitcell
Xr4c10 WWL4 RWL4 WBL10 WBLB10 RBL10 VDDA VSS bitcell
Xr4c11 WWL4 RWL4 WBL11 WBLB11 RBL11 VDDA VSS bitcell
Xr4c12 WWL4 RWL4 WBL12 WBLB12 RBL12 VDDA VSS bitcell
Xr4c13 WWL4 RWL4 WBL13 WBLB13 RBL13 VDDA VSS bitcell
Xr4c14 WWL4 RWL4 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr4c15 WWL4 RWL4 WBL15 WBLB15 RBL15 VDDA VSS bitcell
Xr5c0 WWL5 RWL5 WBL0 WBLB0 RBL0 VDDA VSS bitcell
Xr5c1 WWL5 RWL5 WBL1 WBLB1 RBL1 VDDA VSS bitcell
Xr5c2 WWL5 RWL5 WBL2 WBLB2 RBL2 VDDA VSS bitcell
Xr5c3 WWL5 RWL5 WBL3 WBLB3 RBL3 VDDA VSS bitcell
Xr5c4 WWL5 RWL5 WBL4 WBLB4 RBL4 VDDA VSS bitcell
Xr5c5 WWL5 RWL5 WBL5 WBLB5 RBL5 VDDA VSS bitcell
Xr5c6 WWL5 RWL5 WBL6 WBLB6 RBL6 VDDA VSS bitcell
Xr5c7 WWL5 RWL5 WBL7 WBLB7 RBL7 VDDA VSS bitcell
Xr5c8 WWL5 RWL5 WBL8 WBLB8 RBL8 VDDA VSS bitcell
Xr5c9 WWL5 RWL5 WBL9 WBLB9 RBL9 VDDA VSS bitcell
Xr5c10 WWL5 RWL5 WBL10 WBLB10 RBL10 VDDA VSS bitcell
Xr5c11 WWL5 RWL5 WBL11 WBLB11 RBL11 VDDA VSS bitcell
Xr5c12 WWL5 RWL5 WBL12 WBLB12 RBL12 VDDA VSS bitcell
Xr5c13 WWL5 RWL5 WBL13 WBLB13 RBL13 VDDA VSS bitcell
Xr5c14 WWL5 RWL5 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr5c15 WWL5 RWL5 WBL15 WBLB15 RBL15 VDDA VSS bitcell
Xr6c0 WWL6 RWL6 WBL0 WBLB0 RBL0 VDDA VSS bitcell
Xr6c1 WWL6 RWL6 WBL1 WBLB1 RBL1 VDDA VSS bitcell
Xr6c2 WWL6 RWL6 WBL2 WBLB2 RBL2 VDDA VSS bitcell
Xr6c3 WWL6 RWL6 WBL3 WBLB3 RBL3 VDDA VSS bitcell
Xr6c4 WWL6 RWL6 WBL4 WBLB4 RBL4 VDDA VSS bitcell
Xr6c5 WWL6 RWL6 WBL5 WBLB5 RBL5 VDDA VSS bitcell
Xr6c6 WWL6 RWL6 WBL6 WBLB6 RBL6 VDDA VSS bitcell
Xr6c7 WWL6 RWL6 WBL7 WBLB7 RBL7 VDDA VSS bitcell
Xr6c8 WWL6 RWL6 WBL8 WBLB8 RBL8 VDDA VSS bitcell
Xr6c9 WWL6 RWL6 WBL9 WBLB9 RBL9 VDDA VSS bitcell
Xr6c10 WWL6 RWL6 WBL10 WBLB10 RBL10 VDDA VSS bitcell
Xr6c11 WWL6 RWL6 WBL11 WBLB11 RBL11 VDDA VSS bitcell
Xr6c12 WWL6 RWL6 WBL12 WBLB12 RBL12 VDDA VSS bitcell
Xr6c13 WWL6 RWL6 WBL13 WBLB13 RBL13 VDDA VSS bitcell
Xr6c14 WWL6 RWL6 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr6c15 WWL6 RWL6 WBL15 WBLB15 RBL15 VDDA VSS bitcell
Xr7c0 WWL7 RWL7 WBL0 WBLB0 RBL0 VDDA VSS bitcell
Xr7c1 WWL7 RWL7 WBL1 WBLB1 RBL1 VDDA VSS bitcell
Xr7c2 WWL7 RWL7 WBL2 WBLB2 RBL2 VDDA VSS bitcell
Xr7c3 WWL7 RWL7 WBL3 WBLB3 RBL3 VDDA VSS bitcell
Xr7c4 WWL7 RWL7 WBL4 WBLB4 RBL4 VDDA VSS bitcell
Xr7c5 WWL7 RWL7 WBL5 WBLB5 RBL5 VDDA VSS bitcell
Xr7c6 WWL7 RWL7 WBL6 WBLB6 RBL6 VDDA VSS bitcell
Xr7c7 WWL7 RWL7 WBL7 WBLB7 RBL7 VDDA VSS bitcell
Xr7c8 WWL7 RWL7 WBL8 WBLB8 RBL8 VDDA VSS bitcell
Xr7c9 WWL7 RWL7 WBL9 WBLB9 RBL9 VDDA VSS bitcell
Xr7c10 WWL7 RWL7 WBL10 WBLB10 RBL10 VDDA VSS bitcell
Xr7c11 WWL7 RWL7 WBL11 WBLB11 RBL11 VDDA VSS bitcell
Xr7c12 WWL7 RWL7 WBL12 WBLB12 RBL12 VDDA VSS bitcell
Xr7c13 WWL7 RWL7 WBL13 WBLB13 RBL13 VDDA VSS bitcell
Xr7c14 WWL7 RWL7 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr7c15 WWL7 RWL7 WBL15 WBLB15 RBL15 VDDA VSS bitcell
Xr8c0 WWL8 RWL8 WBL0 WBLB0 RBL0 VDDA VSS bitcell
Xr8c1 WWL8 RWL8 WBL1 WBLB1 RBL1 VDDA VSS bitcell
Xr8c2 WWL8 RWL8 WBL2 WBLB2 RBL2 VDDA VSS bitcell
Xr8c3 WWL8 RWL8 WBL3 WBLB3 RBL3 VDDA VSS bitcell
Xr8c4 WWL8 RWL8 WBL4 WBLB4 RBL4 VDDA VSS bitcell
Xr8c5 WWL8 RWL8 WBL5 WBLB5 RBL5 VDDA VSS bitcell
Xr8c6 WWL8 RWL8 WBL6 WBLB6 RBL6 VDDA VSS bitcell
Xr8c7 WWL8 RWL8 WBL7 WBLB7 RBL7 VDDA VSS bitcell
Xr8c8 WWL8 RWL8 WBL8 WBLB8 RBL8 VDDA VSS bitcell
Xr8c9 WWL8 RWL8 WBL9 WBLB9 RBL9 VDDA VSS bitcell
Xr8c10 WWL8 RWL8 WBL10 WBLB10 RBL10 VDDA VSS bitcell
Xr8c11 WWL8 RWL8 WBL11 WBLB11 RBL11 VDDA VSS bitcell
Xr8c12 WWL8 RWL8 WBL12 WBLB12 RBL12 VDDA VSS bitcell
Xr8c13 WWL8 RWL8 WBL13 WBLB13 RBL13 VDDA VSS bitcell
Xr8c14 WWL8 RWL8 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr8c15 WWL8 RWL8 WBL15 WBLB15 RBL15 VDDA VSS bitcell
Xr9c0 WWL9 RWL9 WBL0 WBLB0 RBL0 VDDA VSS bitcell
Xr9c1 WWL9 RWL9 WBL1 WBLB1 RBL1 VDDA VSS bitcell
Xr9c2 WWL9 RWL9 WBL2 WBLB2 RBL2 VDDA VSS bitcell
Xr9c3 WWL9 RWL9 WBL3 WBLB3 RBL3 VDDA VSS bitcell
Xr9c4 WWL9 RWL9 WBL4 WBLB4 RBL4 VDDA VSS bitcell
Xr9c5 WWL9 RWL9 WBL5 WBLB5 RBL5 VDDA VSS bitcell
Xr9c6 WWL9 RWL9 WBL6 WBLB6 RBL6 VDDA VSS bitcell
Xr9c7 WWL9 RWL9 WBL7 WBLB7 RBL7 VDDA VSS bitcell
Xr9c8 WWL9 RWL9 WBL8 WBLB8 RBL8 VDDA VSS bitcell
Xr9c9 WWL9 RWL9 WBL9 WBLB9 RBL9 VDDA VSS bitcell
Xr9c10 WWL9 RWL9 WBL10 WBLB10 RBL10 VDDA VSS bitcell
Xr9c11 WWL9 RWL9 WBL11 WBLB11 RBL11 VDDA VSS bitcell
Xr9c12 WWL9 RWL9 WBL12 WBLB12 RBL12 VDDA VSS bitcell
Xr9c13 WWL9 RWL9 WBL13 WBLB13 RBL13 VDDA VSS bitcell
Xr9c14 WWL9 RWL9 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr9c15 WWL9 RWL9 WBL15 WBLB15 RBL15 VDDA VSS bitcell
Xr10c0 WWL10 RWL10 WBL0 WBLB0 RBL0 VDDA VSS bitcell
Xr10c1 WWL10 RWL10 WBL1 WBLB1 RBL1 VDDA VSS bitcell
Xr10c2 WWL10 RWL10 WBL2 WBLB2 RBL2 VDDA VSS bitcell
Xr10c3 WWL10 RWL10 WBL3 WBLB3 RBL3 VDDA VSS bitcell
Xr10c4 WWL10 RWL10 WBL4 WBLB4 RBL4 VDDA VSS bitcell
Xr10c5 WWL10 RWL10 WBL5 WBLB5 RBL5 VDDA VSS bitcell
Xr10c6 WWL10 RWL10 WBL6 WBLB6 RBL6 VDDA VSS bitcell
Xr10c7 WWL10 RWL10 WBL7 WBLB7 RBL7 VDDA VSS bitcell
Xr10c8 WWL10 RWL10 WBL8 WBLB8 RBL8 VDDA VSS bitcell
Xr10c9 WWL10 RWL10 WBL9 WBLB9 RBL9 VDDA VSS bitcell
Xr10c10 WWL10 RWL10 WBL10 WBLB10 RBL10 VDDA VSS bitcell
Xr10c11 WWL10 RWL10 WBL11 WBLB11 RBL11 VDDA VSS bitcell
Xr10c12 WWL10 RWL10 WBL12 WBLB12 RBL12 VDDA VSS bitcell
Xr10c13 WWL10 RWL10 WBL13 WBLB13 RBL13 VDDA VSS bitcell
Xr10c14 WWL10 RWL10 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr10c15 WWL10 RWL10 WBL15 WBLB15 RBL15 VDDA VSS bitcell
Xr11c0 WWL11 RWL11 WBL0 WBLB0 RBL0 VDDA VSS bitcell
Xr11c1 WWL11 RWL11 WBL1 WBLB1 RBL1 VDDA VSS bitcell
Xr11c2 WWL11 RWL11 WBL2 WBLB2 RBL2 VDDA VSS bitcell
Xr11c3 WWL11 RWL11 WBL3 WBLB3 RBL3 VDDA VSS bitcell
Xr11c4 WWL11 RWL11 WBL4 WBLB4 RBL4 VDDA VSS bitcell
Xr11c5 WWL11 RWL11 WBL5 WBLB5 RBL5 VDDA VSS bitcell
Xr11c6 WWL11 RWL11 WBL6 WBLB6 RBL6 VDDA VSS bitcell
Xr11c7 WWL11 RWL11 WBL7 WBLB7 RBL7 VDDA VSS bitcell
Xr11c8 WWL11 RWL11 WBL8 WBLB8 RBL8 VDDA VSS bitcell
Xr11c9 WWL11 RWL11 WBL9 WBLB9 RBL9 VDDA VSS bitcell
Xr11c10 WWL11 RWL11 WBL10 WBLB10 RBL10 VDDA VSS bitcell
Xr11c11 WWL11 RWL11 WBL11 WBLB11 RBL11 VDDA VSS bitcell
Xr11c12 WWL11 RWL11 WBL12 WBLB12 RBL12 VDDA VSS bitcell
Xr11c13 WWL11 RWL11 WBL13 WBLB13 RBL13 VDDA VSS bitcell
Xr11c14 WWL11 RWL11 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr11c15 WWL11 RWL11 WBL15 WBLB15 RBL15 VDDA VSS bitcell
Xr12c0 WWL12 RWL12 WBL0 WBLB0 RBL0 VDDA VSS bitcell
Xr12c1 WWL12 RWL12 WBL1 WBLB1 RBL1 VDDA VSS bitcell
Xr12c2 WWL12 RWL12 WBL2 WBLB2 RBL2 VDDA VSS bitcell
Xr12c3 WWL12 RWL12 WBL3 WBLB3 RBL3 VDDA VSS bitcell
Xr12c4 WWL12 RWL12 WBL4 WBLB4 RBL4 VDDA VSS bitcell
Xr12c5 WWL12 RWL12 WBL5 WBLB5 RBL5 VDDA VSS bitcell
Xr12c6 WWL12 RWL12 WBL6 WBLB6 RBL6 VDDA VSS bitcell
Xr12c7 WWL12 RWL12 WBL7 WBLB7 RBL7 VDDA VSS bitcell
Xr12c8 WWL12 RWL12 WBL8 WBLB8 RBL8 VDDA VSS bitcell
Xr12c9 WWL12 RWL12 WBL9 WBLB9 RBL9 VDDA VSS bitcell
Xr12c10 WWL12 RWL12 WBL10 WBLB10 RBL10 VDDA VSS bitcell
Xr12c11 WWL12 RWL12 WBL11 WBLB11 RBL11 VDDA VSS bitcell
Xr12c12 WWL12 RWL12 WBL12 WBLB12 RBL12 VDDA VSS bitcell
Xr12c13 WWL12 RWL12 WBL13 WBLB13 RBL13 VDDA VSS bitcell
Xr12c14 WWL12 RWL12 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr12c15 WWL12 RWL12 WBL15 WBLB15 RBL15 VDDA VSS bitcell
Xr13c0 WWL13 RWL13 WBL0 WBLB0 RBL0 VDDA VSS bitcell
Xr13c1 WWL13 RWL13 WBL1 WBLB1 RBL1 VDDA VSS bitcell
Xr13c2 WWL13 RWL13 WBL2 WBLB2 RBL2 VDDA VSS bitcell
Xr13c3 WWL13 RWL13 WBL3 WBLB3 RBL3 VDDA VSS bitcell
Xr13c4 WWL13 RWL13 WBL4 WBLB4 RBL4 VDDA VSS bitcell
Xr13c5 WWL13 RWL13 WBL5 WBLB5 RBL5 VDDA VSS bitcell
Xr13c6 WWL13 RWL13 WBL6 WBLB6 RBL6 VDDA VSS bitcell
Xr13c7 WWL13 RWL13 WBL7 WBLB7 RBL7 VDDA VSS bitcell
Xr13c8 WWL13 RWL13 WBL8 WBLB8 RBL8 VDDA VSS bitcell
Xr13c9 WWL13 RWL13 WBL9 WBLB9 RBL9 VDDA VSS bitcell
Xr13c10 WWL13 RWL13 WBL10 WBLB10 RBL10 VDDA VSS bitcell
Xr13c11 WWL13 RWL13 WBL11 WBLB11 RBL11 VDDA VSS bitcell
Xr13c12 WWL13 RWL13 WBL12 WBLB12 RBL12 VDDA VSS bitcell
Xr13c13 WWL13 RWL13 WBL13 WBLB13 RBL13 VDDA VSS bitcell
Xr13c14 WWL13 RWL13 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr13c15 WWL13 RWL13 WBL15 WBLB15 RBL15 VDDA VSS bitcell
Xr14c0 WWL14 RWL14 WBL0 WBLB0 RBL0 VDDA VSS bitcell
Xr14c1 WWL14 RWL14 WBL1 WBLB1 RBL1 VDDA VSS bitcell
Xr14c2 WWL14 RWL14 WBL2 WBLB2 RBL2 VDDA VSS bitcell
Xr14c3 WWL14 RWL14 WBL3 WBLB3 RBL3 VDDA VSS bitcell
Xr14c4 WWL14 RWL14 WBL4 WBLB4 RBL4 VDDA VSS bitcell
Xr14c5 WWL14 RWL14 WBL5 WBLB5 RBL5 VDDA VSS bitcell
Xr14c6 WWL14 RWL14 WBL6 WBLB6 RBL6 VDDA VSS bitcell
Xr14c7 WWL14 RWL14 WBL7 WBLB7 RBL7 VDDA VSS bitcell
Xr14c8 WWL14 RWL14 WBL8 WBLB8 RBL8 VDDA VSS bitcell
Xr14c9 WWL14 RWL14 WBL9 WBLB9 RBL9 VDDA VSS bitcell
Xr14c10 WWL14 RWL14 WBL10 WBLB10 RBL10 VDDA VSS bitcell
Xr14c11 WWL14 RWL14 WBL11 WBLB11 RBL11 VDDA VSS bitcell
Xr14c12 WWL14 RWL14 WBL12 WBLB12 RBL12 VDDA VSS bitcell
Xr14c13 WWL14 RWL14 WBL13 WBLB13 RBL13 VDDA VSS bitcell
Xr14c14 WWL14 RWL14 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr14c15 WWL14 RWL14 WBL15 WBLB15 RBL15 VDDA VSS bitcell
Xr15c0 WWL15 RWL15 WBL0 WBLB0 RBL0 VDDA VSS bitcell
Xr15c1 WWL15 RWL15 WBL1 WBLB1 RBL1 VDDA VSS bitcell
Xr15c2 WWL15 RWL15 WBL2 WBLB2 RBL2 VDDA VSS bitcell
Xr15c3 WWL15 RWL15 WBL3 WBLB3 RBL3 VDDA VSS bitcell
Xr15c4 WWL15 RWL15 WBL4 WBLB4 RBL4 VDDA VSS bitcell
Xr15c5 WWL15 RWL15 WBL5 WBLB5 RBL5 VDDA VSS bitcell
Xr15c6 WWL15 RWL15 WBL6 WBLB6 RBL6 VDDA VSS bitcell
Xr15c7 WWL15 RWL15 WBL7 WBLB7 RBL7 VDDA VSS bitcell
Xr15c8 WWL15 RWL15 WBL8 WBLB8 RBL8 VDDA VSS bitcell
Xr15c9 WWL15 RWL15 WBL9 WBLB9 RBL9 VDDA VSS bitcell
Xr15c10 WWL15 RWL15 WBL10 WBLB10 RBL10 VDDA VSS bitcell
Xr15c11 WWL15 RWL15 WBL11 WBLB11 RBL11 VDDA VSS bitcell
Xr15c12 WWL15 RWL15 WBL12 WBLB12 RBL12 VDDA VSS bitcell
Xr15c13 WWL15 RWL15 WBL13 WBLB13 RBL13 VDDA VSS bitcell
Xr15c14 WWL15 RWL15 WBL14 WBLB14 RBL14 VDDA VSS bitcell
Xr15c15 WWL15 RWL15 WBL15 WBLB15 RBL15 VDDA VSS bitcell
.ends tile
