Crossings of the ranges
=======================

Each block's shortest bench at the corners where process, supply, temperature and the passives
pull in different directions, run once outside CI from ``tests/crossings.toml``. tt is the
baseline. The drawn leaves (orcvi_ota2, orcvi_pseudor, orcvi_mirror) ran from their extracted
netlists, the other leaves from their schematics, all on nominal devices.

Run on 2026-12-25 at the tree of the commit that adds this file, with::

    make layout
    signoff run tests/crossings.toml -j 2 --out build/signoff/crossings
    signoff sim tests/crossings.toml bias --corner CORNER -j 1 --out build/signoff/crossings_bias_CORNER

The second line is what ``make crossings`` runs, with two jobs. The verdict was SIGNOFF FAIL
because every row names leaves that have no layout (as in the sign-off configuration); no row
missed its limit except the stretch row, which gates nothing. The bias row was added after the
first run, so its figures come from the third line, run for each corner.

.. list-table:: Corners
   :header-rows: 1

   * - Name
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - nominal
   * - ff_low_hot
     - ff
     - 1.62 V
     - 70 C
     - nominal
   * - ss_high_cold
     - ss
     - 1.98 V
     - 0 C
     - nominal
   * - ss_passives_low
     - ss
     - 1.80 V
     - 27 C
     - low
   * - ff_passives_high
     - ff
     - 1.80 V
     - 27 C
     - high
   * - sf
     - sf
     - 1.80 V
     - 27 C
     - nominal
   * - fs
     - fs
     - 1.80 V
     - 27 C
     - nominal

.. list-table:: Figures
   :header-rows: 1

   * - Row (bench), limit
     - tt
     - ff_low_hot
     - ss_high_cold
     - ss_passives_low
     - ff_passives_high
     - sf
     - fs
   * - bias_trim_reach (bias), 0.708 to 1.281 MOhm
     - 0.997
     - 1.015
     - 0.984
     - 0.835
     - 1.153
     - 0.987
     - 1.007
   * - trim_step (trimdac), at most 3%
     - 1.560
     - 1.560
     - 1.560
     - 1.561
     - 1.559
     - 1.560
     - 1.560
   * - pseudor_nonlinearity (pseudor), at most 0.5 nA
     - 0.063
     - 0.123
     - 0.128
     - 0.074
     - 0.050
     - 0.068
     - 0.053
   * - pseudor_drift (pseudor), at most 0.5%, against 27 C at the same corner
     - 0 (27 C)
     - 0.348
     - 0.321
     - 0 (27 C)
     - 0 (27 C)
     - 0 (27 C)
     - 0 (27 C)
   * - vi_nonlinearity (vi), at most 1 nA
     - 0.036
     - 0.092
     - 0.122
     - 0.045
     - 0.032
     - 0.041
     - 0.032
   * - transfer_nonlinearity (transfer), at most 1 nA
     - 0.034
     - 0.091
     - 0.123
     - 0.043
     - 0.033
     - 0.040
     - 0.033
   * - function_untrimmed (transfer), 54 to 66 nA before trim, stretch
     - 60.35
     - 59.18
     - 61.23
     - 72.05, missed
     - 52.13, missed
     - 60.99
     - 59.70

Every block works at every crossing. The untrimmed output leaves the 54 to 66 nA window only
where the resistors move Rx, and so R at code 32: 72.05 nA with low resistors and 52.13 nA with
high ones. That window is the specification's after trim; the bias row shows that R at code 32
stays within the trim's reach with 4 codes to spare at either end (0.835 and 1.153 MOhm against
0.708 and 1.281), so the trim takes both out. No crossing needed a mend or a new project row.
