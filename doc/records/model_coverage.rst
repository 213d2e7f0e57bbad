.. Written by tools/record_coverage.py; rerun make model-coverage to change it.

Model coverage at tt
====================

Command: ``make model-coverage``, run on 2026-12-25 on the working tree over commit 0324f19, which held changes not yet committed.

The model bench's block runs at tt (27 C, 1.80 V) set the model's parameters. The whole chain on transistors then runs at code 32 over 820 to 920 mV in 20 mV steps, at 0, 27 and 70 C and 1.62, 1.80 and 1.98 V, with IOUT's node 0.45 V below VDD through 10 kOhm, and the model is read at each point with the node voltage that the transistors gave. The three drawn leaves ran from their extracted layouts, the other leaves from their schematics.

The largest distance is 0.356 nA, at 70 C, 1.98 V and 0.92 V input. No point of the 54 is more than 1.5 nA apart.

.. csv-table:: Model against transistors, code 32
   :header: "Temperature (C)", "VDD (V)", "VIN (V)", "Transistors (nA)", "Model (nA)", "Model less transistors (nA)"

   0, 1.62, 0.82, 10.2531, 10.2742, 0.0211
   0, 1.62, 0.84, 30.2825, 30.2969, 0.0144
   0, 1.62, 0.86, 50.3342, 50.3195, -0.0147
   0, 1.62, 0.88, 70.3660, 70.3422, -0.0238
   0, 1.62, 0.9, 90.3356, 90.3649, 0.0293
   0, 1.62, 0.92, 110.2001, 110.3876, 0.1874
   0, 1.8, 0.82, 10.2332, 10.2661, 0.0329
   0, 1.8, 0.84, 30.2316, 30.2730, 0.0414
   0, 1.8, 0.86, 50.2542, 50.2799, 0.0257
   0, 1.8, 0.88, 70.2590, 70.2869, 0.0278
   0, 1.8, 0.9, 90.2034, 90.2938, 0.0904
   0, 1.8, 0.92, 110.0424, 110.3007, 0.2584
   0, 1.98, 0.82, 10.2362, 10.2580, 0.0219
   0, 1.98, 0.84, 30.2306, 30.2492, 0.0186
   0, 1.98, 0.86, 50.2504, 50.2404, -0.0099
   0, 1.98, 0.88, 70.2540, 70.2316, -0.0224
   0, 1.98, 0.9, 90.1996, 90.2228, 0.0232
   0, 1.98, 0.92, 110.0429, 110.2140, 0.1711
   27, 1.62, 0.82, 10.2588, 10.2873, 0.0285
   27, 1.62, 0.84, 30.3002, 30.3356, 0.0354
   27, 1.62, 0.86, 50.3895, 50.3840, -0.0055
   27, 1.62, 0.88, 70.4944, 70.4323, -0.0621
   27, 1.62, 0.9, 90.5833, 90.4806, -0.1027
   27, 1.62, 0.92, 110.6237, 110.5289, -0.0948
   27, 1.8, 0.82, 10.2404, 10.2792, 0.0388
   27, 1.8, 0.84, 30.2500, 30.3118, 0.0618
   27, 1.8, 0.86, 50.3098, 50.3443, 0.0345
   27, 1.8, 0.88, 70.3886, 70.3768, -0.0117
   27, 1.8, 0.9, 90.4552, 90.4094, -0.0459
   27, 1.8, 0.92, 110.4776, 110.4419, -0.0357
   27, 1.98, 0.82, 10.2425, 10.2712, 0.0286
   27, 1.98, 0.84, 30.2464, 30.2879, 0.0416
   27, 1.98, 0.86, 50.3014, 50.3047, 0.0033
   27, 1.98, 0.88, 70.3768, 70.3215, -0.0553
   27, 1.98, 0.9, 90.4419, 90.3383, -0.1036
   27, 1.98, 0.92, 110.4649, 110.3551, -0.1098
   70, 1.62, 0.82, 10.1937, 10.2290, 0.0353
   70, 1.62, 0.84, 30.1107, 30.1637, 0.0530
   70, 1.62, 0.86, 50.0971, 50.0983, 0.0012
   70, 1.62, 0.88, 70.1301, 70.0329, -0.0971
   70, 1.62, 0.9, 90.1868, 89.9676, -0.2193
   70, 1.62, 0.92, 110.2434, 109.9022, -0.3412
   70, 1.8, 0.82, 10.1769, 10.2210, 0.0441
   70, 1.8, 0.84, 30.0609, 30.1399, 0.0791
   70, 1.8, 0.86, 50.0176, 50.0589, 0.0413
   70, 1.8, 0.88, 70.0255, 69.9778, -0.0477
   70, 1.8, 0.9, 90.0633, 89.8968, -0.1665
   70, 1.8, 0.92, 110.1091, 109.8157, -0.2934
   70, 1.98, 0.82, 10.1782, 10.2129, 0.0347
   70, 1.98, 0.84, 30.0549, 30.1162, 0.0613
   70, 1.98, 0.86, 50.0051, 50.0195, 0.0144
   70, 1.98, 0.88, 70.0076, 69.9228, -0.0848
   70, 1.98, 0.9, 90.0414, 89.8261, -0.2153
   70, 1.98, 0.92, 110.0852, 109.7294, -0.3558
