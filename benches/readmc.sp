* orolinestore column read time with mismatch
* Written by benches/stimulus.py; edit that script, not this file.
* Column a holds 0 in rows 0-126 and 1 in row 127, and reads row 127 in both cycles.
* Column b holds 1 in rows 0-126 and 0 in row 127: it reads the 1 of row 0, then the 0
* of row 127 against 127 ones while their inner nodes recharge from that first read.
* The accessed cells are bitcells. The unaccessed ones are their read ports as one kit
* device pair with m, so they share one mismatch draw, which widens the spread of
* their summed leakage and loading against separate cells.

.include ../spice/wiring.spice
.include ../spice/bitcell.spice
.include ../spice/rsense.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vdda=1.8

VVDD VDD VSS {vdd}
VVDDA VDDA VSS {vdda}
VBUF VBUF VSS {vdd}
VGND VSS 0 0

* controls through kit buffers, sized as the macro's drivers
VPCHB PCHB_SRC VSS pwl( 0 {0*vdd} 2.000n {0*vdd} 2.200n {1*vdd} 11.000n {1*vdd} 11.200n {0*vdd}
+ 16.000n {0*vdd} 16.200n {1*vdd} 25.000n {1*vdd} 25.200n {0*vdd} )
XBPCHB PCHB_SRC VSS VSS VBUF VBUF PCHB sky130_fd_sc_hd__buf_8
VOLE OLE_SRC VSS pwl( 0 {0*vdd} 2.200n {0*vdd} 2.400n {1*vdd} 10.000n {1*vdd} 10.200n {0*vdd}
+ 16.200n {0*vdd} 16.400n {1*vdd} 24.000n {1*vdd} 24.200n {0*vdd} )
XBOLE OLE_SRC VSS VSS VBUF VBUF OLE sky130_fd_sc_hd__buf_4
VRWLLAST RWLLAST_SRC VSS pwl( 0 {0*vdd} 2.400n {0*vdd} 2.600n {1*vdd} 10.500n {1*vdd} 10.700n
+ {0*vdd} 16.400n {0*vdd} 16.600n {1*vdd} 24.500n {1*vdd} 24.700n {0*vdd} )
XBRWLLAST RWLLAST_SRC VSS VSS VBUF VBUF RWLLAST sky130_fd_sc_hd__buf_4
VRWLFIRST RWLFIRST_SRC VSS pwl( 0 {0*vdd} 2.400n {0*vdd} 2.600n {1*vdd} 10.500n {1*vdd} 10.700n
+ {0*vdd} )
XBRWLFIRST RWLFIRST_SRC VSS VSS VBUF VBUF RWLFIRST sky130_fd_sc_hd__buf_4
VRWLSECOND RWLSECOND_SRC VSS pwl( 0 {0*vdd} 16.400n {0*vdd} 16.600n {1*vdd} 24.500n {1*vdd} 24.700n
+ {0*vdd} )
XBRWLSECOND RWLSECOND_SRC VSS VSS VBUF VBUF RWLSECOND sky130_fd_sc_hd__buf_4

* column a
VWBLa WBLa VSS {vdd}
VWBLBa WBLBa VSS {vdd}
* RBL wiring at the corner, from the tile's extraction (spice/wiring.txt)
Cawire RBLA VSS {wire_rbl*59.436f + (wire_rbl-1)*0.468f}
Xa127 VSS RWLLAST WBLa WBLBa RBLA VDDA VSS bitcell
.ic v(xa127.q)={1*vdda} v(xa127.qb)={0*vdda}
* the other 127 cells, holding 0
XaRS RBLA VSS RXa VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=127
XaRW RXa VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0651 as=0.1218 pd=0.73 ps=1.42 m=127
Xasense RBLA PCHB OLE VSS DOUTa VDD VDD VSS rsense
.ic v(xasense.ln)=0
Caout DOUTa VSS 20f
XFFa VSS DOUTa VSS VSS VBUF VBUF Qa sky130_fd_sc_hd__dfxtp_1

* column b
VWBLb WBLb VSS {vdd}
VWBLBb WBLBb VSS {vdd}
* RBL wiring at the corner, from the tile's extraction (spice/wiring.txt)
Cbwire RBLB VSS {wire_rbl*58.968f + (wire_rbl-1)*0.936f}
Xb0 VSS RWLFIRST WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb0.q)={1*vdda} v(xb0.qb)={0*vdda}
Xb127 VSS RWLSECOND WBLb WBLBb RBLB VDDA VSS bitcell
.ic v(xb127.q)={0*vdda} v(xb127.qb)={1*vdda}
* the other 126 cells, holding 1
XbRS RBLB VDDA RXb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0651 pd=1.42 ps=0.73 m=126
XbRW RXb VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0651 as=0.1218 pd=0.73 ps=1.42 m=126
Xbsense RBLB PCHB OLE VSS DOUTb VDD VDD VSS rsense
.ic v(xbsense.ln)=0
Cbout DOUTb VSS 20f
XFFb VSS DOUTb VSS VSS VBUF VBUF Qb sky130_fd_sc_hd__dfxtp_1

.control
save v(douta) v(doutb) v(rwllast) v(rwlfirst) v(vdd)
tran 0.02n 24.500n 0 0.05n
let vrail = v(vdd)[0]
let vhalf = vrail/2
let read0_fail = 0
let level = vrail
meas tran level max v(doutb) from=21.800n to=24.000n
if level > 0.2*vrail
  let read0_fail = 1
end
meas tran start_a when v(rwllast)=vhalf rise=1 from=16.000n
meas tran start_b when v(rwlfirst)=vhalf rise=1 from=2.000n
let arrival_a = 1e-6
let arrival_b = 1e-6
meas tran arrival_a when v(douta)=vhalf rise=1 from=16.000n to=24.000n
meas tran arrival_b when v(doutb)=vhalf rise=1 from=2.000n to=10.000n
let column_a = arrival_a - start_a
let column_b = arrival_b - start_b
let tcol_ns = column_a*1e9
if column_b > column_a
  let tcol_ns = column_b*1e9
end
let read0_level_v = level
echo "tcol_ns = $&tcol_ns"
echo "read0_fail = $&read0_fail"
echo "read0_level_v = $&read0_level_v"
.endc
.end
