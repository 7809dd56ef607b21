* Written by spice/tile.py; edit that script, not this file.
.include bitcell_usual.spice
.subckt usual_column WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14
+ WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WBL
+ WBLB RBL VDDA VSS
Xr0c0 WWL0 RWL0 WBL WBLB RBL VDDA VSS bitcell_usual
Xr1c0 WWL1 RWL1 WBL WBLB RBL VDDA VSS bitcell_usual
Xr2c0 WWL2 RWL2 WBL WBLB RBL VDDA VSS bitcell_usual
Xr3c0 WWL3 RWL3 WBL WBLB RBL VDDA VSS bitcell_usual
Xr4c0 WWL4 RWL4 WBL WBLB RBL VDDA VSS bitcell_usual
Xr5c0 WWL5 RWL5 WBL WBLB RBL VDDA VSS bitcell_usual
Xr6c0 WWL6 RWL6 WBL WBLB RBL VDDA VSS bitcell_usual
Xr7c0 WWL7 RWL7 WBL WBLB RBL VDDA VSS bitcell_usual
Xr8c0 WWL8 RWL8 WBL WBLB RBL VDDA VSS bitcell_usual
Xr9c0 WWL9 RWL9 WBL WBLB RBL VDDA VSS bitcell_usual
Xr10c0 WWL10 RWL10 WBL WBLB RBL VDDA VSS bitcell_usual
Xr11c0 WWL11 RWL11 WBL WBLB RBL VDDA VSS bitcell_usual
Xr12c0 WWL12 RWL12 WBL WBLB RBL VDDA VSS bitcell_usual
Xr13c0 WWL13 RWL13 WBL WBLB RBL VDDA VSS bitcell_usual
Xr14c0 WWL14 RWL14 WBL WBLB RBL VDDA VSS bitcell_usual
Xr15c0 WWL15 RWL15 WBL WBLB RBL VDDA VSS bitcell_usual
.ends usual_column
