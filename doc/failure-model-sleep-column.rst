Model's column sleep current under the sleep bench's
====================================================

What was seen
  At tt and 85 C the model's block runs gave 0.0628 uA for one column in sleep, and the
  sleep bench on the whole macro gave 0.0763 uA, 18% more. The periphery agreed (0.224
  against 0.223 uA), so the model's I_SLEEP of 1.23 uA is 15% under the bench's 1.44 uA.

Cause
  The two figures are not taken on the same cells. The sleep deck of the model holds
  column 14's 128 cells on their own bitlines. The sleep bench divides the VDDA current of
  all 143 simulated cells by 143 and multiplies it by 128, and 15 of those cells sit in row
  127 on columns whose bitlines also carry the array's load devices, which pull a floating
  bitline lower in sleep and so draw more through the cells' access devices. We have not
  run a deck that separates the two shares, so this cause is not yet confirmed.

Fix
  None yet. The model keeps the column of drawn cells as its definition, which is the
  column that the array holds, and the difference is recorded here and in doc/model.rst.
  The sleep_current row is judged on the sleep bench, not on the model.
