Crossings of the ranges
=======================

Each block's shortest bench at the corners where process, supply, temperature and the passives
pull in different directions, run once outside CI from ``tests/crossings.toml``. tt is the
baseline. The drawn leaves (orcvi_ota2, orcvi_pseudor, orcvi_mirror) ran from their extracted
netlists, the other leaves from their schematics, all on nominal devices.

Run on 2026-12-25 at commit facde58, with the second sensor channel on the schematic, with::

    make layout
    signoff run tests/crossings.toml -j 4 --out build/signoff/crossings

The second line is what ``make crossings`` runs, with four jobs. The verdict was SIGNOFF FAIL
because every row names leaves that have no layout (as in the sign-off configuration); no row
missed its limit except the two stretch rows, which gate nothing. The transfer bench sweeps VIN
with CH low and then VIN2 with CH high, and the channel bench reads the crosstalk, the CH switch
and the gates' overlap (design notes, Second sensor channel).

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
     - 1.560
     - 1.559
     - 1.560
     - 1.560
   * - pseudor_nonlinearity (pseudor), at most 0.5 nA
     - 0.057
     - 0.117
     - 0.123
     - 0.065
     - 0.047
     - 0.062
     - 0.049
   * - pseudor_drift (pseudor), at most 0.5%, against 27 C at the same corner
     - 0 (27 C)
     - 0.327
     - 0.327
     - 0 (27 C)
     - 0 (27 C)
     - 0 (27 C)
     - 0 (27 C)
   * - vi_nonlinearity (vi), at most 1 nA
     - 0.032
     - 0.089
     - 0.116
     - 0.039
     - 0.027
     - 0.036
     - 0.029
   * - transfer_nonlinearity (transfer), at most 1 nA
     - 0.031
     - 0.087
     - 0.117
     - 0.037
     - 0.027
     - 0.035
     - 0.030
   * - transfer_nonlinearity_ch2 (transfer, channel 2), at most 1 nA
     - 0.027
     - 0.081
     - 0.107
     - 0.032
     - 0.023
     - 0.031
     - 0.025
   * - function_untrimmed (transfer), 54 to 66 nA before trim, stretch
     - 59.60
     - 58.46
     - 60.46
     - 71.14, missed
     - 51.49, missed
     - 60.24
     - 58.96
   * - function_untrimmed_ch2 (transfer, channel 2), 54 to 66 nA before trim, stretch
     - 59.60
     - 58.46
     - 60.46
     - 71.14, missed
     - 51.49, missed
     - 60.24
     - 58.96
   * - crosstalk (channel), at most 0.05 nA
     - 0.00002
     - 0.00009
     - 0.00001
     - 0.00002
     - 0.00002
     - 0.00002
     - 0.00002
   * - channel_switch (channel), at most 200 us
     - 83.9
     - 94.7
     - 75.5
     - 65.2
     - 104.4
     - 83.9
     - 84.0
   * - gate_overlap (channel), 0 ns
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

Every block works at every crossing, on both channels. The untrimmed output leaves the 54 to
66 nA window only where the resistors move Rx, and so R at code 32: 71.14 nA with low resistors
and 51.49 nA with high ones, the same on either channel. That window is the specification's after trim; the bias row shows that R at code 32
stays within the trim's reach with 4 codes to spare at either end (0.835 and 1.153 MOhm against
0.708 and 1.281), so the trim takes both out. The slowest CH switch settles in 104.4 us
(ff_passives_high), against 200 us. No crossing needed a mend or a new project row.
