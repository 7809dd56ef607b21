Model bench could compile a stray parameter file
================================================

What was seen
  The model bench compiled rtl/orolinestore.sv and its testbench from the project's root
  with the run folder on Icarus's include path. With a copy of orolinestore_params.svh
  placed in the root (T_CK_WL_LOW_NS changed from 1.01 to 9.99), Icarus's list of includes
  (``-Minclude``) named ``./orolinestore_params.svh``, the root's file, and not the run
  folder's.

Cause
  Icarus looks for an included file in its working folder before the ``-I`` folders. It
  does not look in the folder of the file that holds the include unless it is given
  ``-grelative-include``, so a copy beside rtl/orolinestore.sv is not read.

Fix
  The bench runs iverilog and vvp in its run folder, which holds the parameter file that
  its block runs have just written, and fails unless the list of includes names exactly
  that file. With the stray copies in the root and in rtl/, the model then gave 2.705 ns at
  tt, the run folder's figure.
