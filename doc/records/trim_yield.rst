.. Written by tools/trim_yield.py; rerun make trim-yield to change it.

Trim yield of model dies
========================

Command: ``python3 tools/trim_yield.py build/signoff/orcvi --dies 1000 --record doc/records/trim_yield.rst --about 'the sign-off run of .ci/run on a clean clone of commit f4e33c4'``, run on 2026-12-25 on the working tree over commit f4e33c4, which held changes not yet committed.

We drew 1000 dies at each corner (seed 1) on the real-number model, with its parameters from the model bench of the sign-off run of .ci/run on a clean clone of commit f4e33c4. Each die takes an input-referred offset and a string resistance from Gaussians whose sigmas are those of that run's mismatch samples: offset 1.576 mV from 50 transfer samples at tt, and the string from the spread of their gain, scaled at ss_cold by the pseudor samples' tracking sigma there against tt. The tester's trim is then run on each die (830 and 910 mV forced at code 32, 27 C and 1.80 V), and the full-scale gain error is read at 0, 27 and 70 C and 1.62, 1.80 and 1.98 V. A die passes with 4 codes left at either end and 5% of gain error at every point. Offset and string are drawn independently, the test-mode divider is taken as equal to the normal one, and the mismatch's own drift with temperature is not drawn.

.. csv-table:: Trim yield of model dies
   :header: "Corner", "Dies", "Yield", "Yield at 2%", "Worst gain error", "Least margin", "Codes"

   tt, 1000, 100.0%, 100.0%, 1.15%, 20, 22 to 43
   ss_cold, 1000, 100.0%, 100.0%, 1.11%, 4, 31 to 59
   ff_hot, 1000, 100.0%, 100.0%, 1.27%, 11, 11 to 29
