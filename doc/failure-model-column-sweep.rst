Model's column sweep stalled on 128 drawn cells
===============================================

What was seen
  The first cut of the model bench swept RBL in DC on the whole column (128 extracted
  cells with the sense and its DOUT load on the same RBL) at tt. After 12 CPU minutes it
  had not finished. A sweep of the column alone took about a second a point (41 points in
  39 s), and the sense alone swept its 321 points in under 3 s.

  The same deck's read transient also started from the wrong operating point. Its control
  sources carried a DC value for the sweep, and ngspice takes the DC value and not the
  waveform's value at time zero for the operating point, so the read began with RWL
  already high and RBL discharged. The precharge recovered RBL before the read, which is
  why the figures looked right.

Cause
  Each DC point of the column solves about 1,100 devices and 5,000 extracted capacitors'
  worth of nodes from the previous point, and with the sense in the same matrix a point
  that needs gmin stepping repeats it over the whole column. The DC value on a source with
  a waveform is a documented ngspice rule that the deck overlooked.

Fix
  The sweeps are split. The column's current is swept on the accessed cell and one
  unaccessed cell on their own ammeters, the latter counted 127 times, which is exact in DC
  because the 127 cells are alike. The sense is swept alone with its DOUT load. Only the
  charge ramp and the read run on the whole column, and their controls have no DC value.
  The transients go straight to gmin stepping (noopiter), which halves their CPU time
  (35 s to 18 s at tt) with the same figures.
