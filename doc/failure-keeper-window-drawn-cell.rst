Keeper window narrower with the drawn cell
==========================================

What was seen
  Once the macro's benches simulated the extracted bitcell, the leakage bench at sf_hot gave
  a read current of only 215 times the current that the 127 unaccessed ones draw after a
  read of 1 (row keeper_window asks for 230), and a keeper of 10.2 times that current
  (keeper_hold asks for 10). On the schematic cell the ratio had been 254. The 127 cells drew
  666 nA early in the next high phase, against 572 nA with the schematic cell.

Cause
  The drawn cell adds wiring to RX, the node between the two read devices, and RX is what
  recharges after a read. Once RBL is back at the rail the RX nodes climb towards VDDA less a
  threshold through a storage device that is nearly off, so their current falls off about as
  C nVt / t, where t is the time since RBL returned. It depends on the RX capacitance and
  on how long the precharge lasts, and hardly at all on the devices' strength.

Attempts
  1. RBL precharge device 3 um instead of 2 um (leakage bench, sf_hot, a copy of the
     extracted deck): the cells drew 764 nA and the ratio fell to 188. RBL returns a little
     sooner, but the larger device couples more of PCHB's rising edge into RBL, and the
     cells draw that back.
  2. The same with 4 um: 772 nA, ratio 186.
  3. The shortest CLK low time raised from 5 ns to 6 ns, so the RX nodes get 1 ns more of
     precharge: 527 nA, ratio 272, keeper_hold 12.9 (leakage bench, sf_hot, extracted cell).

Fix
  The datasheet's minimum CLK low time is 6 ns. Every bench that runs at the minimum low
  time (function, access, wake, leakage, droop, readmc) runs at 6 ns. At 50 MHz the low
  phase is 10 ns, so the line buffer's own clock is not affected.
