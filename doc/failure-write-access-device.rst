Write failure at fs_hot with the array rail above VDD
=====================================================

What was seen
  The write_margin bench (schematic, 50 fixed-seed mismatch samples, wordline sweep)
  with 0.42 um write-access devices gave a margin of 344 mV at ss_cold and 193 mV at
  fs_hot with equal rails, but only 76 mV at fs_hot with VDDA 0.2 V above VDD: under the
  150 mV of the specification's write-margin row.

Cause
  At slow NMOS, fast PMOS, 1.62 V and 85 C the access device is at its weakest against
  the cell's pull-up. A raised array rail gives the pull-up more gate drive while the
  wordline still stops at VDD, so the wordline voltage that flips the cell climbs towards
  the top of its swing.

Fix
  The write-access devices were widened from 0.42 um to 0.55 um (spice/bitcell.spice), and
  the datasheet allows VDDA at most 0.2 V away from VDD while the macro is awake. The same
  bench then gave 319 mV at fs_hot, 219 mV at fs_hot with VDDA at 1.82 V and 459 mV at
  ss_cold. With VDDA at 1.98 V and VDD at 1.62 V (0.36 V apart) fs_hot still gives only
  137 mV, which is why the allowed difference is 0.2 V. Rows write_margin_fs_hot and
  write_margin_vdda_high keep the case in every sign-off run.
