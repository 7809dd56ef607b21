Controller's pins too close to the power grid
=============================================

What was seen
  The first run of the self-test controller through the OpenROAD flow, with the stock
  core margin of 1 um, had seven met3 spacing violations from the third iteration of
  detailed routing to the tenth, where we stopped it. Each was between VSS and a pin on
  the east edge (RA[4], WA[6], DOUT[0], DOUT[3] and three of fail_addr).

Cause
  With a 1 um margin the east pins end within met3 spacing of the grid's VSS at the
  edge of the core, and the router cannot move either shape.

Fix
  flow/config.mk sets CORE_MARGIN to 4 um. The next run routed with no violation after
  its last iteration, and every flow figure in the self-test note comes from that setting.
