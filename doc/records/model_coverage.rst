.. Written by tools/record_coverage.py; rerun make model-coverage to change it.

Model coverage at tt
====================

Command: ``make model-coverage``, run on 2026-12-25 at commit 2dacceb.

The model bench's block runs at tt (27 C, 1.80 V) set the model's parameters. The whole chain on transistors then runs at the trim codes 0 and 63, at code 32 and at the code that the tester's two-point trim gives at tt, each over 820 to 920 mV in 20 mV steps, at 0, 27 and 70 C and 1.62, 1.80 and 1.98 V, with IOUT's node 0.45 V below VDD through 10 kOhm. The model is read at each point with the node voltage that the transistors gave. The three drawn leaves ran from their extracted layouts, the other leaves from their schematics.

The tester's trim gives code 32 at tt, so the codes compared are 0, 32 and 63. The largest distance is 0.396 nA, at code 0, 0 C, 1.8 V and 0.92 V input. No point of the 162 is more than 1.5 nA apart.

.. csv-table:: Model against transistors
   :header: "Code", "Temperature (C)", "VDD (V)", "VIN (V)", "Transistors (nA)", "Model (nA)", "Model less transistors (nA)"

   0, 0, 1.62, 0.82, 6.8788, 6.8496, -0.0292
   0, 0, 1.62, 0.84, 20.3066, 20.1985, -0.1082
   0, 0, 1.62, 0.86, 33.7142, 33.5473, -0.1670
   0, 0, 1.62, 0.88, 47.0467, 46.8961, -0.1507
   0, 0, 1.62, 0.9, 60.2463, 60.2449, -0.0014
   0, 0, 1.62, 0.92, 73.2503, 73.5937, 0.3434
   0, 0, 1.8, 0.82, 6.8647, 6.8443, -0.0204
   0, 0, 1.8, 0.84, 20.2709, 20.1826, -0.0884
   0, 0, 1.8, 0.86, 33.6581, 33.5209, -0.1372
   0, 0, 1.8, 0.88, 46.9716, 46.8592, -0.1124
   0, 0, 1.8, 0.9, 60.1534, 60.1975, 0.0441
   0, 0, 1.8, 0.92, 73.1397, 73.5358, 0.3961
   0, 0, 1.98, 0.82, 6.8662, 6.8389, -0.0273
   0, 0, 1.98, 0.84, 20.2699, 20.1667, -0.1032
   0, 0, 1.98, 0.86, 33.6557, 33.4945, -0.1612
   0, 0, 1.98, 0.88, 46.9699, 46.8223, -0.1475
   0, 0, 1.98, 0.9, 60.1552, 60.1502, -0.0050
   0, 0, 1.98, 0.92, 73.1487, 73.4780, 0.3293
   0, 27, 1.62, 0.82, 6.8699, 6.8584, -0.0115
   0, 27, 1.62, 0.84, 20.2905, 20.2243, -0.0662
   0, 27, 1.62, 0.86, 33.7258, 33.5902, -0.1356
   0, 27, 1.62, 0.88, 47.1348, 46.9561, -0.1787
   0, 27, 1.62, 0.9, 60.4750, 60.3220, -0.1530
   0, 27, 1.62, 0.92, 73.7010, 73.6879, -0.0131
   0, 27, 1.8, 0.82, 6.8566, 6.8530, -0.0036
   0, 27, 1.8, 0.84, 20.2547, 20.2084, -0.0463
   0, 27, 1.8, 0.86, 33.6687, 33.5638, -0.1049
   0, 27, 1.8, 0.88, 47.0581, 46.9192, -0.1389
   0, 27, 1.8, 0.9, 60.3806, 60.2745, -0.1061
   0, 27, 1.8, 0.92, 73.5907, 73.6299, 0.0392
   0, 27, 1.98, 0.82, 6.8574, 6.8476, -0.0098
   0, 27, 1.98, 0.84, 20.2515, 20.1925, -0.0590
   0, 27, 1.98, 0.86, 33.6623, 33.5374, -0.1249
   0, 27, 1.98, 0.88, 47.0499, 46.8823, -0.1676
   0, 27, 1.98, 0.9, 60.3727, 60.2272, -0.1456
   0, 27, 1.98, 0.92, 73.5858, 73.5720, -0.0137
   0, 70, 1.62, 0.82, 6.8094, 6.8195, 0.0101
   0, 70, 1.62, 0.84, 20.1255, 20.1096, -0.0158
   0, 70, 1.62, 0.86, 33.4889, 33.3998, -0.0891
   0, 70, 1.62, 0.88, 46.8720, 46.6899, -0.1821
   0, 70, 1.62, 0.9, 60.2461, 59.9800, -0.2661
   0, 70, 1.62, 0.92, 73.5808, 73.2701, -0.3106
   0, 70, 1.8, 0.82, 6.7974, 6.8142, 0.0168
   0, 70, 1.8, 0.84, 20.0902, 20.0938, 0.0036
   0, 70, 1.8, 0.86, 33.4317, 33.3735, -0.0582
   0, 70, 1.8, 0.88, 46.7948, 46.6531, -0.1417
   0, 70, 1.8, 0.9, 60.1515, 59.9328, -0.2187
   0, 70, 1.8, 0.92, 73.4719, 73.2125, -0.2594
   0, 70, 1.98, 0.82, 6.7975, 6.8088, 0.0113
   0, 70, 1.98, 0.84, 20.0848, 20.0780, -0.0068
   0, 70, 1.98, 0.86, 33.4215, 33.3472, -0.0742
   0, 70, 1.98, 0.88, 46.7807, 46.6165, -0.1642
   0, 70, 1.98, 0.9, 60.1350, 59.8857, -0.2493
   0, 70, 1.98, 0.92, 73.4546, 73.1549, -0.2997
   32, 0, 1.62, 0.82, 10.2531, 10.2742, 0.0211
   32, 0, 1.62, 0.84, 30.2825, 30.2969, 0.0144
   32, 0, 1.62, 0.86, 50.3342, 50.3195, -0.0147
   32, 0, 1.62, 0.88, 70.3660, 70.3422, -0.0238
   32, 0, 1.62, 0.9, 90.3356, 90.3649, 0.0293
   32, 0, 1.62, 0.92, 110.2001, 110.3876, 0.1874
   32, 0, 1.8, 0.82, 10.2332, 10.2661, 0.0329
   32, 0, 1.8, 0.84, 30.2316, 30.2730, 0.0414
   32, 0, 1.8, 0.86, 50.2542, 50.2799, 0.0257
   32, 0, 1.8, 0.88, 70.2590, 70.2869, 0.0278
   32, 0, 1.8, 0.9, 90.2034, 90.2938, 0.0904
   32, 0, 1.8, 0.92, 110.0424, 110.3007, 0.2584
   32, 0, 1.98, 0.82, 10.2362, 10.2580, 0.0219
   32, 0, 1.98, 0.84, 30.2306, 30.2492, 0.0186
   32, 0, 1.98, 0.86, 50.2504, 50.2404, -0.0099
   32, 0, 1.98, 0.88, 70.2540, 70.2316, -0.0224
   32, 0, 1.98, 0.9, 90.1996, 90.2228, 0.0232
   32, 0, 1.98, 0.92, 110.0429, 110.2140, 0.1711
   32, 27, 1.62, 0.82, 10.2588, 10.2873, 0.0285
   32, 27, 1.62, 0.84, 30.3002, 30.3356, 0.0354
   32, 27, 1.62, 0.86, 50.3895, 50.3840, -0.0055
   32, 27, 1.62, 0.88, 70.4944, 70.4323, -0.0621
   32, 27, 1.62, 0.9, 90.5833, 90.4806, -0.1027
   32, 27, 1.62, 0.92, 110.6237, 110.5289, -0.0948
   32, 27, 1.8, 0.82, 10.2404, 10.2792, 0.0388
   32, 27, 1.8, 0.84, 30.2500, 30.3118, 0.0618
   32, 27, 1.8, 0.86, 50.3098, 50.3443, 0.0345
   32, 27, 1.8, 0.88, 70.3886, 70.3768, -0.0117
   32, 27, 1.8, 0.9, 90.4552, 90.4094, -0.0459
   32, 27, 1.8, 0.92, 110.4776, 110.4419, -0.0357
   32, 27, 1.98, 0.82, 10.2425, 10.2712, 0.0286
   32, 27, 1.98, 0.84, 30.2464, 30.2879, 0.0416
   32, 27, 1.98, 0.86, 50.3014, 50.3047, 0.0033
   32, 27, 1.98, 0.88, 70.3768, 70.3215, -0.0553
   32, 27, 1.98, 0.9, 90.4419, 90.3383, -0.1036
   32, 27, 1.98, 0.92, 110.4649, 110.3551, -0.1098
   32, 70, 1.62, 0.82, 10.1937, 10.2290, 0.0353
   32, 70, 1.62, 0.84, 30.1107, 30.1637, 0.0530
   32, 70, 1.62, 0.86, 50.0971, 50.0983, 0.0012
   32, 70, 1.62, 0.88, 70.1301, 70.0329, -0.0971
   32, 70, 1.62, 0.9, 90.1868, 89.9676, -0.2193
   32, 70, 1.62, 0.92, 110.2434, 109.9022, -0.3412
   32, 70, 1.8, 0.82, 10.1769, 10.2210, 0.0441
   32, 70, 1.8, 0.84, 30.0609, 30.1399, 0.0791
   32, 70, 1.8, 0.86, 50.0176, 50.0589, 0.0413
   32, 70, 1.8, 0.88, 70.0255, 69.9778, -0.0477
   32, 70, 1.8, 0.9, 90.0633, 89.8968, -0.1665
   32, 70, 1.8, 0.92, 110.1091, 109.8157, -0.2934
   32, 70, 1.98, 0.82, 10.1782, 10.2129, 0.0347
   32, 70, 1.98, 0.84, 30.0549, 30.1162, 0.0613
   32, 70, 1.98, 0.86, 50.0051, 50.0195, 0.0144
   32, 70, 1.98, 0.88, 70.0076, 69.9228, -0.0848
   32, 70, 1.98, 0.9, 90.0414, 89.8261, -0.2153
   32, 70, 1.98, 0.92, 110.0852, 109.7294, -0.3558
   63, 0, 1.62, 0.82, 13.5311, 13.5917, 0.0606
   63, 0, 1.62, 0.84, 39.9613, 40.0797, 0.1184
   63, 0, 1.62, 0.86, 66.4345, 66.5677, 0.1332
   63, 0, 1.62, 0.88, 92.9155, 93.0557, 0.1402
   63, 0, 1.62, 0.9, 119.3703, 119.5436, 0.1733
   63, 0, 1.62, 0.92, 145.7657, 146.0316, 0.2659
   63, 0, 1.8, 0.82, 13.5065, 13.5810, 0.0746
   63, 0, 1.8, 0.84, 39.8989, 40.0482, 0.1493
   63, 0, 1.8, 0.86, 66.3384, 66.5153, 0.1769
   63, 0, 1.8, 0.88, 92.7909, 92.9824, 0.1915
   63, 0, 1.8, 0.9, 119.2229, 119.4496, 0.2266
   63, 0, 1.8, 0.92, 145.6004, 145.9167, 0.3163
   63, 0, 1.98, 0.82, 13.5113, 13.5703, 0.0591
   63, 0, 1.98, 0.84, 39.8993, 40.0167, 0.1173
   63, 0, 1.98, 0.86, 66.3357, 66.4630, 0.1273
   63, 0, 1.98, 0.88, 92.7868, 92.9093, 0.1226
   63, 0, 1.98, 0.9, 119.2196, 119.3557, 0.1361
   63, 0, 1.98, 0.92, 145.6007, 145.8020, 0.2013
   63, 27, 1.62, 0.82, 13.5524, 13.6091, 0.0567
   63, 27, 1.62, 0.84, 40.0154, 40.1310, 0.1156
   63, 27, 1.62, 0.86, 66.5373, 66.6529, 0.1156
   63, 27, 1.62, 0.88, 93.0901, 93.1748, 0.0847
   63, 27, 1.62, 0.9, 119.6464, 119.6967, 0.0503
   63, 27, 1.62, 0.92, 146.1776, 146.2186, 0.0409
   63, 27, 1.8, 0.82, 13.5294, 13.5984, 0.0690
   63, 27, 1.8, 0.84, 39.9534, 40.0994, 0.1461
   63, 27, 1.8, 0.86, 66.4421, 66.6005, 0.1583
   63, 27, 1.8, 0.88, 92.9697, 93.1015, 0.1318
   63, 27, 1.8, 0.9, 119.5115, 119.6025, 0.0910
   63, 27, 1.8, 0.92, 146.0424, 146.1035, 0.0611
   63, 27, 1.98, 0.82, 13.5333, 13.5877, 0.0544
   63, 27, 1.98, 0.84, 39.9510, 40.0679, 0.1169
   63, 27, 1.98, 0.86, 66.4346, 66.5481, 0.1135
   63, 27, 1.98, 0.88, 92.9586, 93.0283, 0.0697
   63, 27, 1.98, 0.9, 119.4987, 119.5085, 0.0097
   63, 27, 1.98, 0.92, 146.0306, 145.9887, -0.0419
   63, 70, 1.62, 0.82, 13.4855, 13.5320, 0.0464
   63, 70, 1.62, 0.84, 39.8096, 39.9035, 0.0939
   63, 70, 1.62, 0.86, 66.2027, 66.2750, 0.0723
   63, 70, 1.62, 0.88, 92.6425, 92.6465, 0.0040
   63, 70, 1.62, 0.9, 119.1060, 119.0180, -0.0880
   63, 70, 1.62, 0.92, 145.5670, 145.3895, -0.1774
   63, 70, 1.8, 0.82, 13.4627, 13.5213, 0.0586
   63, 70, 1.8, 0.84, 39.7432, 39.8721, 0.1288
   63, 70, 1.8, 0.86, 66.1017, 66.2228, 0.1212
   63, 70, 1.8, 0.88, 92.5196, 92.5736, 0.0540
   63, 70, 1.8, 0.9, 118.9796, 118.9244, -0.0552
   63, 70, 1.8, 0.92, 145.4639, 145.2752, -0.1888
   63, 70, 1.98, 0.82, 13.4656, 13.5107, 0.0451
   63, 70, 1.98, 0.84, 39.7380, 39.8407, 0.1027
   63, 70, 1.98, 0.86, 66.0895, 66.1708, 0.0813
   63, 70, 1.98, 0.88, 92.5021, 92.5008, -0.0012
   63, 70, 1.98, 0.9, 118.9587, 118.8309, -0.1278
   63, 70, 1.98, 0.92, 145.4423, 145.1609, -0.2814
