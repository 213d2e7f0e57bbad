.. Written by tools/record_trim_codes.py from build/signoff/longsweep; rerun make trim-codes to change it.

Full-scale gain at every trim code
==================================

The whole macro was run at each of the 64 trim codes in normal mode on nominal devices. IOUT
was read at 820, 870 and 920 mV with its node at VDD - 0.45 V. The full-scale gain of a code
is the output change from 820 to 920 mV over 100 mV, and its step is its gain against the
gain of the code below it, in percent. The trim rule is the tester's, which takes the gain
at a code to be the gain at code 32 times (64 + code)/96.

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
   * - ss_cold
     - ss
     - 1.62 V
     - 0 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 70 C
     - low

Run
---

The run ended on 2026-12-25 at 09:04 with::

    signoff run tests/longsweep.toml --out build/signoff/longsweep -j 3

Its verdict was SIGNOFF PASS, and its spec check took 7.2 minutes. orcvi_ota2, orcvi_pseudor,
orcvi_mirror ran from their netlists extracted by Magic, and orcvi_bias, orcvi_trimdac,
orcvi_refbuf, orcvi_ota1, orcvi_sf, orcvi_rnet, orcvi_mux ran from their schematics.

The run printed these notes on its spec check:

* orcvi_bias, orcvi_trimdac, orcvi_refbuf, orcvi_ota1, orcvi_sf and 2 more: simulated from the SPICE netlist, with no layout extracted
* the project's own commands, whose figures are taken as printed: codes

.. list-table:: Rows
   :header-rows: 1

   * - Row
     - Limit
     - Status
     - Result
   * - code_gain_step
     - at most 3%
     - pass
     - 1.58818 % (at most 3) at ss_cold; 3 values from 1.5584 to 1.5882
   * - code_monotonic
     - at least 1
     - pass
     - 1 (at least 1) at tt; 3 values from 1 to 1
   * - code_unity_margin
     - at least 4 codes
     - pass
     - 19 codes (at least 4) at ss_cold; 3 values from 19 to 31

Results
-------

.. list-table:: Gains in uA/V and steps in percent
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 32
     - Code 63
     - Largest step
     - Smallest step
     - Nearest 1 uA/V
     - Off the trim rule
   * - tt
     - 0.6673
     - 1.0024
     - 1.3251
     - 1.571 (code 0 to 1)
     - 0.789 (code 62 to 63)
     - 32 (1.0024 uA/V)
     - -0.136 (code 0)
   * - ss_cold
     - 0.5900
     - 0.8895
     - 1.1776
     - 1.588 (code 0 to 1)
     - 0.792 (code 62 to 63)
     - 44 (1.0012 uA/V)
     - -0.509 (code 0)
   * - ff_hot
     - 0.7707
     - 1.1547
     - 1.5250
     - 1.558 (code 0 to 1)
     - 0.787 (code 62 to 63)
     - 19 (0.9989 uA/V)
     - -0.169 (code 63)

Gain at every code
------------------

Gains are in uA/V and steps in percent.

====  =======  =======  ============  ============  ===========  ===========
Code  tt gain  tt step  ss_cold gain  ss_cold step  ff_hot gain  ff_hot step
====  =======  =======  ============  ============  ===========  ===========
0     0.66734  -        0.58996       -             0.77073      -
1     0.67782  1.571    0.59933       1.588         0.78274      1.558
2     0.68832  1.549    0.60872       1.566         0.79477      1.536
3     0.69880  1.523    0.61808       1.539         0.80677      1.511
4     0.70931  1.504    0.62749       1.521         0.81882      1.493
5     0.71979  1.477    0.63685       1.492         0.83082      1.466
6     0.73028  1.458    0.64623       1.473         0.84284      1.447
7     0.74075  1.434    0.65559       1.448         0.85484      1.424
8     0.75127  1.420    0.66500       1.436         0.86689      1.410
9     0.76174  1.393    0.67436       1.407         0.87889      1.384
10    0.77222  1.376    0.68373       1.390         0.89090      1.367
11    0.78268  1.355    0.69309       1.368         0.90289      1.346
12    0.79318  1.341    0.70247       1.355         0.91492      1.332
13    0.80364  1.319    0.71182       1.331         0.92690      1.310
14    0.81412  1.303    0.72119       1.316         0.93891      1.295
15    0.82457  1.284    0.73053       1.296         0.95089      1.277
16    0.83510  1.276    0.73995       1.289         0.96295      1.268
17    0.84555  1.251    0.74929       1.262         0.97493      1.244
18    0.85601  1.238    0.75865       1.249         0.98693      1.231
19    0.86646  1.220    0.76799       1.231         0.99890      1.213
20    0.87694  1.210    0.77736       1.220         1.01092      1.202
21    0.88738  1.191    0.78669       1.200         1.02289      1.184
22    0.89784  1.179    0.79604       1.189         1.03488      1.172
23    0.90828  1.163    0.80537       1.172         1.04686      1.157
24    0.91877  1.155    0.81476       1.165         1.05887      1.148
25    0.92922  1.137    0.82408       1.145         1.07084      1.130
26    0.93967  1.125    0.83342       1.134         1.08283      1.120
27    0.95010  1.110    0.84274       1.118         1.09479      1.105
28    0.96056  1.101    0.85210       1.110         1.10678      1.095
29    0.97099  1.086    0.86142       1.093         1.11875      1.081
30    0.98143  1.075    0.87075       1.083         1.13073      1.071
31    0.99186  1.063    0.88006       1.070         1.14268      1.057
32    1.00238  1.060    0.88947       1.069         1.15472      1.054
33    1.01280  1.040    0.89877       1.046         1.16668      1.036
34    1.02323  1.030    0.90810       1.038         1.17865      1.025
35    1.03365  1.019    0.91741       1.025         1.19060      1.014
36    1.04410  1.011    0.92674       1.018         1.20259      1.007
37    1.05452  0.998    0.93605       1.004         1.21453      0.993
38    1.06495  0.989    0.94537       0.996         1.22650      0.986
39    1.07536  0.978    0.95466       0.983         1.23844      0.974
40    1.08582  0.972    0.96401       0.979         1.25044      0.969
41    1.09623  0.959    0.97330       0.964         1.26238      0.955
42    1.10665  0.950    0.98261       0.957         1.27434      0.947
43    1.11706  0.941    0.99191       0.946         1.28627      0.936
44    1.12749  0.934    1.00123       0.940         1.29825      0.931
45    1.13790  0.922    1.01052       0.928         1.31018      0.919
46    1.14831  0.916    1.01982       0.920         1.32213      0.912
47    1.15871  0.906    1.02910       0.910         1.33406      0.902
48    1.16918  0.903    1.03846       0.909         1.34607      0.900
49    1.17957  0.889    1.04773       0.893         1.35799      0.886
50    1.18999  0.883    1.05703       0.888         1.36994      0.880
51    1.20038  0.873    1.06630       0.877         1.38186      0.870
52    1.21080  0.869    1.07561       0.873         1.39383      0.866
53    1.22118  0.857    1.08487       0.861         1.40575      0.855
54    1.23159  0.852    1.09416       0.856         1.41769      0.849
55    1.24198  0.844    1.10342       0.846         1.42960      0.840
56    1.25242  0.840    1.11275       0.845         1.44157      0.838
57    1.26280  0.829    1.12201       0.832         1.45349      0.826
58    1.27319  0.823    1.13129       0.827         1.46542      0.821
59    1.28357  0.815    1.14054       0.818         1.47734      0.813
60    1.29399  0.811    1.14984       0.815         1.48928      0.809
61    1.30437  0.802    1.15909       0.805         1.50120      0.800
62    1.31476  0.796    1.16836       0.800         1.51313      0.795
63    1.32513  0.789    1.17761       0.792         1.52503      0.787
====  =======  =======  ============  ============  ===========  ===========
