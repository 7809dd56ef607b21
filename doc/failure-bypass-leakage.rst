Device bypass moves a column's leakage figures
==============================================

What was seen
  To bring a whole sign-off run under the 100 CPU minutes of design review L5, ngspice's
  device bypass (``.options bypass=1``) was tried by hand on copies of the decks of the
  ``.ci/run`` of commit 8ec2cfc (2026-12-25, extracted cells, schematic periphery, each
  deck run alone with signoff's start-up file). On the full-macro decks it cut the CPU time
  and left the figures where they were:

  - access at ff_hot: 155.7 to 120.2 CPU s; tacc_ns 1.65369 to 1.6516 ns (background of
    ones) and 1.56259 to 1.56276 ns (zeros); wordline_ns 0.62053 to 0.62049 ns.
  - function at ff_hot: 376.6 to 309.2 CPU s; errors 0 both ways, vddp_collapse_ns 4.0106
    to 4.0239 ns, wwl_peak_v 14.99 to 15.00 mV.
  - the model bench's periphery deck at ff_hot, -20 C: 95.0 to 80.9 CPU s; t_oh_high_ns
    0.25571 to 0.2557 ns, t_ready_high_ns 3.2048 to 3.2106 ns.

  On the leakage deck at fs_hot (one column, 127 unaccessed cells) it did not: the
  read-current ratio moved from 175.7 to 127.1, and the RBL current just before the RWL
  edge changed sign (-60.9 nA to +65.3 nA).

Cause
  Bypass keeps a device's last evaluation while its terminal voltages and its predicted
  currents change by less than the simulator's tolerances. The leakage deck's figures are
  currents of nanoamperes summed over 127 cells, on which those tolerances are not small;
  a timing deck's figures are set by devices that move tens of millivolts a step and are
  evaluated anyway. Which device of the column kept a stale current was not traced.

Fix
  Bypass is on only where the figures are times, levels and dynamic currents: the
  full-macro decks that benches/stimulus.py writes (function, access, wake, wake_high,
  power, and the datasheet's wake_plot and linebuffer) and the model bench's periphery deck.
  The sleep deck, every column deck (leakage, droop, readmc, write_margin, readport) and
  the model bench's column and sleep decks keep it off. The whole run's figures with bypass
  are in the README's results table, from the run that it names.
