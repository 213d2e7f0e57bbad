.. Written by tools/record_coverage.py; rerun make model-coverage to change it.

Model coverage at tt
====================

Command: ``make model-coverage``, run on 2026-12-25 on the working tree over commit df47c73, which held changes not yet committed.

The model bench's block runs at tt (27 C, 1.80 V) set the model's parameters. The whole chain on transistors then runs at the trim codes 0 and 63, at code 32 and at the code that the tester's two-point trim gives at tt, each over 820 to 920 mV in 20 mV steps, at 0, 27 and 70 C and 1.62, 1.80 and 1.98 V, with IOUT's node 0.45 V below VDD through 10 kOhm. The model is read at each point with the node voltage that the transistors gave. The three drawn leaves ran from their extracted layouts, the other leaves from their schematics.

The tester's trim gives code 33 at tt, so the codes compared are 0, 32, 33 and 63. The largest distance is 0.344 nA, at code 0, 0 C, 1.8 V and 0.92 V input. No point of the 216 is more than 1.5 nA apart.

.. csv-table:: Model against transistors
   :header: "Code", "Temperature (C)", "VDD (V)", "VIN (V)", "Transistors (nA)", "Model (nA)", "Model less transistors (nA)"

   0, 0, 1.62, 0.82, 6.7897, 6.7619, -0.0278
   0, 0, 1.62, 0.84, 20.0432, 19.9398, -0.1034
   0, 0, 1.62, 0.86, 33.2769, 33.1176, -0.1593
   0, 0, 1.62, 0.88, 46.4422, 46.2954, -0.1468
   0, 0, 1.62, 0.9, 59.4883, 59.4733, -0.0150
   0, 0, 1.62, 0.92, 72.3603, 72.6511, 0.2907
   0, 0, 1.8, 0.82, 6.7757, 6.7568, -0.0189
   0, 0, 1.8, 0.84, 20.0083, 19.9246, -0.0837
   0, 0, 1.8, 0.86, 33.2221, 33.0923, -0.1297
   0, 0, 1.8, 0.88, 46.3689, 46.2601, -0.1088
   0, 0, 1.8, 0.9, 59.3976, 59.4279, 0.0303
   0, 0, 1.8, 0.92, 72.2520, 72.5957, 0.3437
   0, 0, 1.98, 0.82, 6.7770, 6.7516, -0.0254
   0, 0, 1.98, 0.84, 20.0073, 19.9094, -0.0979
   0, 0, 1.98, 0.86, 33.2199, 33.0671, -0.1528
   0, 0, 1.98, 0.88, 46.3674, 46.2249, -0.1425
   0, 0, 1.98, 0.9, 59.3992, 59.3826, -0.0166
   0, 0, 1.98, 0.92, 72.2602, 72.5404, 0.2802
   0, 27, 1.62, 0.82, 6.7821, 6.7715, -0.0106
   0, 27, 1.62, 0.84, 20.0309, 19.9681, -0.0629
   0, 27, 1.62, 0.86, 33.2933, 33.1646, -0.1288
   0, 27, 1.62, 0.88, 46.5327, 46.3611, -0.1715
   0, 27, 1.62, 0.9, 59.7112, 59.5576, -0.1535
   0, 27, 1.62, 0.92, 72.7887, 72.7542, -0.0345
   0, 27, 1.8, 0.82, 6.7689, 6.7664, -0.0025
   0, 27, 1.8, 0.84, 19.9959, 19.9528, -0.0430
   0, 27, 1.8, 0.86, 33.2376, 33.1393, -0.0983
   0, 27, 1.8, 0.88, 46.4578, 46.3258, -0.1321
   0, 27, 1.8, 0.9, 59.6192, 59.5122, -0.1070
   0, 27, 1.8, 0.92, 72.6812, 72.6987, 0.0175
   0, 27, 1.98, 0.82, 6.7695, 6.7612, -0.0083
   0, 27, 1.98, 0.84, 19.9927, 19.9376, -0.0550
   0, 27, 1.98, 0.86, 33.2314, 33.1140, -0.1174
   0, 27, 1.98, 0.88, 46.4500, 46.2905, -0.1596
   0, 27, 1.98, 0.9, 59.6115, 59.4669, -0.1447
   0, 27, 1.98, 0.92, 72.6762, 72.6433, -0.0329
   0, 70, 1.62, 0.82, 6.7229, 6.7346, 0.0117
   0, 70, 1.62, 0.84, 19.8723, 19.8593, -0.0130
   0, 70, 1.62, 0.86, 33.0669, 32.9839, -0.0830
   0, 70, 1.62, 0.88, 46.2817, 46.1086, -0.1731
   0, 70, 1.62, 0.9, 59.4911, 59.2332, -0.2579
   0, 70, 1.62, 0.92, 72.6677, 72.3578, -0.3099
   0, 70, 1.8, 0.82, 6.7109, 6.7295, 0.0186
   0, 70, 1.8, 0.84, 19.8376, 19.8441, 0.0066
   0, 70, 1.8, 0.86, 33.0109, 32.9588, -0.0521
   0, 70, 1.8, 0.88, 46.2063, 46.0734, -0.1329
   0, 70, 1.8, 0.9, 59.3988, 59.1880, -0.2108
   0, 70, 1.8, 0.92, 72.5617, 72.3027, -0.2590
   0, 70, 1.98, 0.82, 6.7108, 6.7244, 0.0136
   0, 70, 1.98, 0.84, 19.8322, 19.8290, -0.0032
   0, 70, 1.98, 0.86, 33.0009, 32.9336, -0.0673
   0, 70, 1.98, 0.88, 46.1926, 46.0383, -0.1543
   0, 70, 1.98, 0.9, 59.3827, 59.1429, -0.2397
   0, 70, 1.98, 0.92, 72.5448, 72.2476, -0.2972
   32, 0, 1.62, 0.82, 10.1237, 10.1426, 0.0190
   32, 0, 1.62, 0.84, 29.8978, 29.9088, 0.0110
   32, 0, 1.62, 0.86, 49.6903, 49.6751, -0.0152
   32, 0, 1.62, 0.88, 69.4627, 69.4413, -0.0215
   32, 0, 1.62, 0.9, 89.1772, 89.2075, 0.0303
   32, 0, 1.62, 0.92, 108.7955, 108.9737, 0.1782
   32, 0, 1.8, 0.82, 10.1041, 10.1349, 0.0308
   32, 0, 1.8, 0.84, 29.8485, 29.8860, 0.0375
   32, 0, 1.8, 0.86, 49.6131, 49.6372, 0.0240
   32, 0, 1.8, 0.88, 69.3599, 69.3883, 0.0284
   32, 0, 1.8, 0.9, 89.0505, 89.1394, 0.0889
   32, 0, 1.8, 0.92, 108.6448, 108.8906, 0.2458
   32, 0, 1.98, 0.82, 10.1069, 10.1272, 0.0203
   32, 0, 1.98, 0.84, 29.8478, 29.8633, 0.0155
   32, 0, 1.98, 0.86, 49.6099, 49.5993, -0.0105
   32, 0, 1.98, 0.88, 69.3558, 69.3354, -0.0204
   32, 0, 1.98, 0.9, 89.0478, 89.0715, 0.0237
   32, 0, 1.98, 0.92, 108.6462, 108.8076, 0.1614
   32, 27, 1.62, 0.82, 10.1306, 10.1570, 0.0264
   32, 27, 1.62, 0.84, 29.9198, 29.9513, 0.0315
   32, 27, 1.62, 0.86, 49.7522, 49.7455, -0.0066
   32, 27, 1.62, 0.88, 69.5983, 69.5398, -0.0585
   32, 27, 1.62, 0.9, 89.4291, 89.3341, -0.0951
   32, 27, 1.62, 0.92, 109.2152, 109.1283, -0.0869
   32, 27, 1.8, 0.82, 10.1124, 10.1493, 0.0368
   32, 27, 1.8, 0.84, 29.8709, 29.9284, 0.0575
   32, 27, 1.8, 0.86, 49.6752, 49.7076, 0.0324
   32, 27, 1.8, 0.88, 69.4966, 69.4868, -0.0098
   32, 27, 1.8, 0.9, 89.3067, 89.2659, -0.0407
   32, 27, 1.8, 0.92, 109.0763, 109.0451, -0.0312
   32, 27, 1.98, 0.82, 10.1144, 10.1415, 0.0271
   32, 27, 1.98, 0.84, 29.8676, 29.9056, 0.0380
   32, 27, 1.98, 0.86, 49.6675, 49.6697, 0.0022
   32, 27, 1.98, 0.88, 69.4857, 69.4338, -0.0519
   32, 27, 1.98, 0.9, 89.2945, 89.1979, -0.0966
   32, 27, 1.98, 0.92, 109.0650, 108.9620, -0.1030
   32, 70, 1.62, 0.82, 10.0671, 10.1017, 0.0346
   32, 70, 1.62, 0.84, 29.7383, 29.7881, 0.0498
   32, 70, 1.62, 0.86, 49.4746, 49.4746, -0.0001
   32, 70, 1.62, 0.88, 69.2545, 69.1610, -0.0936
   32, 70, 1.62, 0.9, 89.0570, 88.8474, -0.2096
   32, 70, 1.62, 0.92, 108.8597, 108.5338, -0.3259
   32, 70, 1.8, 0.82, 10.0505, 10.0940, 0.0435
   32, 70, 1.8, 0.84, 29.6897, 29.7654, 0.0757
   32, 70, 1.8, 0.86, 49.3974, 49.4368, 0.0394
   32, 70, 1.8, 0.88, 69.1535, 69.1082, -0.0453
   32, 70, 1.8, 0.9, 88.9385, 88.7796, -0.1589
   32, 70, 1.8, 0.92, 108.7323, 108.4511, -0.2812
   32, 70, 1.98, 0.82, 10.0516, 10.0863, 0.0347
   32, 70, 1.98, 0.84, 29.6839, 29.7427, 0.0588
   32, 70, 1.98, 0.86, 49.3855, 49.3991, 0.0137
   32, 70, 1.98, 0.88, 69.1365, 69.0556, -0.0810
   32, 70, 1.98, 0.9, 88.9179, 88.7120, -0.2059
   32, 70, 1.98, 0.92, 108.7098, 108.3684, -0.3414
   33, 0, 1.62, 0.82, 10.2278, 10.2483, 0.0204
   33, 0, 1.62, 0.84, 30.2055, 30.2204, 0.0149
   33, 0, 1.62, 0.86, 50.2024, 50.1925, -0.0099
   33, 0, 1.62, 0.88, 70.1803, 70.1646, -0.0157
   33, 0, 1.62, 0.9, 90.1016, 90.1367, 0.0351
   33, 0, 1.62, 0.92, 109.9286, 110.1088, 0.1802
   33, 0, 1.8, 0.82, 10.2081, 10.2405, 0.0323
   33, 0, 1.8, 0.84, 30.1558, 30.1973, 0.0415
   33, 0, 1.8, 0.86, 50.1246, 50.1542, 0.0296
   33, 0, 1.8, 0.88, 70.0768, 70.1111, 0.0343
   33, 0, 1.8, 0.9, 89.9742, 90.0679, 0.0937
   33, 0, 1.8, 0.92, 109.7772, 110.0248, 0.2476
   33, 0, 1.98, 0.82, 10.2110, 10.2327, 0.0217
   33, 0, 1.98, 0.84, 30.1551, 30.1743, 0.0192
   33, 0, 1.98, 0.86, 50.1214, 50.1160, -0.0054
   33, 0, 1.98, 0.88, 70.0727, 70.0576, -0.0150
   33, 0, 1.98, 0.9, 89.9714, 89.9993, 0.0279
   33, 0, 1.98, 0.92, 109.7785, 109.9410, 0.1625
   33, 27, 1.62, 0.82, 10.2353, 10.2628, 0.0276
   33, 27, 1.62, 0.84, 30.2286, 30.2633, 0.0346
   33, 27, 1.62, 0.86, 50.2659, 50.2637, -0.0022
   33, 27, 1.62, 0.88, 70.3175, 70.2641, -0.0534
   33, 27, 1.62, 0.9, 90.3548, 90.2646, -0.0902
   33, 27, 1.62, 0.92, 110.3483, 110.2650, -0.0833
   33, 27, 1.8, 0.82, 10.2170, 10.2550, 0.0380
   33, 27, 1.8, 0.84, 30.1794, 30.2402, 0.0608
   33, 27, 1.8, 0.86, 50.1883, 50.2254, 0.0370
   33, 27, 1.8, 0.88, 70.2151, 70.2106, -0.0046
   33, 27, 1.8, 0.9, 90.2317, 90.1957, -0.0360
   33, 27, 1.8, 0.92, 110.2092, 110.1809, -0.0283
   33, 27, 1.98, 0.82, 10.2190, 10.2472, 0.0282
   33, 27, 1.98, 0.84, 30.1761, 30.2171, 0.0410
   33, 27, 1.98, 0.86, 50.1806, 50.1871, 0.0065
   33, 27, 1.98, 0.88, 70.2043, 70.1570, -0.0473
   33, 27, 1.98, 0.9, 90.2195, 90.1270, -0.0925
   33, 27, 1.98, 0.92, 110.1977, 110.0970, -0.1008
   33, 70, 1.62, 0.82, 10.1716, 10.2069, 0.0353
   33, 70, 1.62, 0.84, 30.0466, 30.0984, 0.0518
   33, 70, 1.62, 0.86, 49.9869, 49.9899, 0.0030
   33, 70, 1.62, 0.88, 69.9711, 69.8814, -0.0897
   33, 70, 1.62, 0.9, 89.9781, 89.7729, -0.2053
   33, 70, 1.62, 0.92, 109.9859, 109.6643, -0.3216
   33, 70, 1.8, 0.82, 10.1549, 10.1991, 0.0442
   33, 70, 1.8, 0.84, 29.9976, 30.0754, 0.0779
   33, 70, 1.8, 0.86, 49.9091, 49.9518, 0.0427
   33, 70, 1.8, 0.88, 69.8694, 69.8281, -0.0414
   33, 70, 1.8, 0.9, 89.8592, 89.7044, -0.1548
   33, 70, 1.8, 0.92, 109.8586, 109.5807, -0.2779
   33, 70, 1.98, 0.82, 10.1561, 10.1914, 0.0353
   33, 70, 1.98, 0.84, 29.9918, 30.0525, 0.0607
   33, 70, 1.98, 0.86, 49.8971, 49.9137, 0.0166
   33, 70, 1.98, 0.88, 69.8524, 69.7749, -0.0775
   33, 70, 1.98, 0.9, 89.8386, 89.6360, -0.2025
   33, 70, 1.98, 0.92, 109.8360, 109.4972, -0.3388
   63, 0, 1.62, 0.82, 13.3614, 13.4177, 0.0562
   63, 0, 1.62, 0.84, 39.4567, 39.5664, 0.1097
   63, 0, 1.62, 0.86, 65.5881, 65.7151, 0.1270
   63, 0, 1.62, 0.88, 91.7228, 91.8638, 0.1410
   63, 0, 1.62, 0.9, 117.8294, 118.0125, 0.1831
   63, 0, 1.62, 0.92, 143.8770, 144.1612, 0.2842
   63, 0, 1.8, 0.82, 13.3374, 13.4074, 0.0700
   63, 0, 1.8, 0.84, 39.3968, 39.5362, 0.1394
   63, 0, 1.8, 0.86, 65.4966, 65.6650, 0.1684
   63, 0, 1.8, 0.88, 91.6052, 91.7937, 0.1886
   63, 0, 1.8, 0.9, 117.6917, 117.9225, 0.2308
   63, 0, 1.8, 0.92, 143.7250, 144.0513, 0.3263
   63, 0, 1.98, 0.82, 13.3421, 13.3972, 0.0551
   63, 0, 1.98, 0.84, 39.3977, 39.5061, 0.1084
   63, 0, 1.98, 0.86, 65.4948, 65.6149, 0.1201
   63, 0, 1.98, 0.88, 91.6025, 91.7238, 0.1213
   63, 0, 1.98, 0.9, 117.6903, 117.8326, 0.1424
   63, 0, 1.98, 0.92, 143.7274, 143.9415, 0.2141
   63, 27, 1.62, 0.82, 13.3839, 13.4367, 0.0528
   63, 27, 1.62, 0.84, 39.5153, 39.6225, 0.1072
   63, 27, 1.62, 0.86, 65.6990, 65.8083, 0.1093
   63, 27, 1.62, 0.88, 91.9085, 91.9942, 0.0857
   63, 27, 1.62, 0.9, 118.1176, 118.1800, 0.0623
   63, 27, 1.62, 0.92, 144.2994, 144.3658, 0.0664
   63, 27, 1.8, 0.82, 13.3614, 13.4265, 0.0651
   63, 27, 1.8, 0.84, 39.4555, 39.5923, 0.1368
   63, 27, 1.8, 0.86, 65.6081, 65.7582, 0.1500
   63, 27, 1.8, 0.88, 91.7948, 91.9240, 0.1292
   63, 27, 1.8, 0.9, 117.9925, 118.0898, 0.0974
   63, 27, 1.8, 0.92, 144.1778, 144.2557, 0.0779
   63, 27, 1.98, 0.82, 13.3652, 13.4162, 0.0511
   63, 27, 1.98, 0.84, 39.4535, 39.5621, 0.1086
   63, 27, 1.98, 0.86, 65.6015, 65.7080, 0.1066
   63, 27, 1.98, 0.88, 91.7851, 91.8539, 0.0688
   63, 27, 1.98, 0.9, 117.9816, 117.9998, 0.0182
   63, 27, 1.98, 0.92, 144.1684, 144.1457, -0.0226
   63, 70, 1.62, 0.82, 13.3193, 13.3635, 0.0442
   63, 70, 1.62, 0.84, 39.3200, 39.4067, 0.0867
   63, 70, 1.62, 0.86, 65.3839, 65.4499, 0.0659
   63, 70, 1.62, 0.88, 91.4896, 91.4930, 0.0034
   63, 70, 1.62, 0.9, 117.6147, 117.5362, -0.0786
   63, 70, 1.62, 0.92, 143.7335, 143.5793, -0.1542
   63, 70, 1.8, 0.82, 13.2967, 13.3533, 0.0566
   63, 70, 1.8, 0.84, 39.2552, 39.3766, 0.1215
   63, 70, 1.8, 0.86, 65.2863, 65.3999, 0.1137
   63, 70, 1.8, 0.88, 91.3724, 91.4232, 0.0509
   63, 70, 1.8, 0.9, 117.4971, 117.4465, -0.0505
   63, 70, 1.8, 0.92, 143.6438, 143.4698, -0.1740
   63, 70, 1.98, 0.82, 13.2995, 13.3432, 0.0437
   63, 70, 1.98, 0.84, 39.2503, 39.3466, 0.0964
   63, 70, 1.98, 0.86, 65.2749, 65.3501, 0.0752
   63, 70, 1.98, 0.88, 91.3561, 91.3536, -0.0026
   63, 70, 1.98, 0.9, 117.4780, 117.3570, -0.1210
   63, 70, 1.98, 0.92, 143.6245, 143.3605, -0.2640
