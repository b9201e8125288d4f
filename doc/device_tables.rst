Device tables
=============

Written by ``python -m paver.tables report`` from the tables that ``make tables`` builds in build/tables. Each transistor is one finger, 1, 1.5, 2 um wide, swept from 0 to 3.5 V in VGS (25 mV steps) and VDS (50 mV steps) at each length, corner and temperature, with source and body at 0 V. The figures below are of the 2 um device at L = 1 um, with 1.5 V on the gate and 1.65 V on the drain in magnitude. Vth is the model's own, at that bias.

sg13_hv_nmos (ihp-sg13g2)
-------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - Vth (V)
     - ID/W (uA/um)
     - gm/ID (1/V)
     - gm/gds
     - fT (GHz)
   * - tt
     - -40
     - 0.6536
     - 56.427
     - 2.346
     - 74.1
     - 6.856
   * - tt
     - 27
     - 0.6160
     - 44.752
     - 2.190
     - 65.7
     - 5.146
   * - tt
     - 125
     - 0.5426
     - 34.314
     - 1.981
     - 55.7
     - 3.618
   * - ss
     - -40
     - 0.6993
     - 47.489
     - 2.480
     - 78.4
     - 6.330
   * - ss
     - 27
     - 0.6612
     - 38.113
     - 2.303
     - 70.3
     - 4.785
   * - ss
     - 125
     - 0.5870
     - 29.657
     - 2.069
     - 60.2
     - 3.391
   * - ff
     - -40
     - 0.6058
     - 67.002
     - 2.217
     - 69.5
     - 7.390
   * - ff
     - 27
     - 0.5688
     - 52.584
     - 2.081
     - 61.0
     - 5.518
   * - ff
     - 125
     - 0.4962
     - 39.796
     - 1.896
     - 51.3
     - 3.856
   * - sf
     - -40
     - 0.6764
     - 51.800
     - 2.411
     - 76.3
     - 6.590
   * - sf
     - 27
     - 0.6386
     - 41.322
     - 2.245
     - 68.0
     - 4.964
   * - sf
     - 125
     - 0.5647
     - 31.914
     - 2.024
     - 57.9
     - 3.503
   * - fs
     - -40
     - 0.6297
     - 61.534
     - 2.280
     - 71.9
     - 7.121
   * - fs
     - 27
     - 0.5924
     - 48.541
     - 2.134
     - 63.3
     - 5.331
   * - fs
     - 125
     - 0.5194
     - 36.970
     - 1.937
     - 53.5
     - 3.736

sg13_hv_pmos (ihp-sg13g2)
-------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - Vth (V)
     - ID/W (uA/um)
     - gm/ID (1/V)
     - gm/gds
     - fT (GHz)
   * - tt
     - -40
     - 0.7351
     - 12.418
     - 2.437
     - 319.1
     - 1.455
   * - tt
     - 27
     - 0.6794
     - 11.280
     - 2.251
     - 282.7
     - 1.226
   * - tt
     - 125
     - 0.5769
     - 10.328
     - 1.975
     - 224.3
     - 0.989
   * - ss
     - -40
     - 0.7890
     - 10.288
     - 2.613
     - 354.3
     - 1.338
   * - ss
     - 27
     - 0.7324
     - 9.474
     - 2.396
     - 314.4
     - 1.135
   * - ss
     - 125
     - 0.6284
     - 8.853
     - 2.077
     - 250.3
     - 0.923
   * - ff
     - -40
     - 0.6812
     - 14.834
     - 2.281
     - 285.8
     - 1.569
   * - ff
     - 27
     - 0.6263
     - 13.312
     - 2.123
     - 252.7
     - 1.316
   * - ff
     - 125
     - 0.5252
     - 11.973
     - 1.882
     - 199.9
     - 1.053
   * - sf
     - -40
     - 0.7081
     - 13.587
     - 2.357
     - 302.2
     - 1.512
   * - sf
     - 27
     - 0.6528
     - 12.265
     - 2.185
     - 267.5
     - 1.271
   * - sf
     - 125
     - 0.5510
     - 11.127
     - 1.928
     - 211.9
     - 1.021
   * - fs
     - -40
     - 0.7620
     - 11.321
     - 2.521
     - 336.4
     - 1.397
   * - fs
     - 27
     - 0.7059
     - 10.348
     - 2.321
     - 298.4
     - 1.180
   * - fs
     - 125
     - 0.6026
     - 9.568
     - 2.025
     - 237.1
     - 0.956

sky130_fd_pr__nfet_g5v0d10v5 (sky130)
-------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - Vth (V)
     - ID/W (uA/um)
     - gm/ID (1/V)
     - gm/gds
     - fT (GHz)
   * - tt
     - -40
     - 0.9018
     - 27.625
     - 2.841
     - 76.2
     - 6.253
   * - tt
     - 27
     - 0.8193
     - 24.678
     - 2.534
     - 61.4
     - 5.003
   * - tt
     - 125
     - 0.6988
     - 21.902
     - 2.157
     - 47.2
     - 3.803
   * - ss
     - -40
     - 0.9385
     - 23.918
     - 3.047
     - 81.8
     - 5.809
   * - ss
     - 27
     - 0.8560
     - 21.583
     - 2.691
     - 65.7
     - 4.652
   * - ss
     - 125
     - 0.7355
     - 19.393
     - 2.271
     - 50.4
     - 3.547
   * - ff
     - -40
     - 0.8652
     - 31.652
     - 2.659
     - 71.3
     - 6.700
   * - ff
     - 27
     - 0.7827
     - 28.039
     - 2.391
     - 57.5
     - 5.362
   * - ff
     - 125
     - 0.6621
     - 24.621
     - 2.053
     - 44.2
     - 4.066
   * - sf
     - -40
     - 0.8185
     - 34.479
     - 2.470
     - 66.9
     - 6.772
   * - sf
     - 27
     - 0.7360
     - 30.235
     - 2.242
     - 54.0
     - 5.415
   * - sf
     - 125
     - 0.6154
     - 26.257
     - 1.941
     - 41.6
     - 4.094
   * - fs
     - -40
     - 0.9851
     - 21.350
     - 3.331
     - 88.2
     - 5.678
   * - fs
     - 27
     - 0.9027
     - 19.575
     - 2.906
     - 70.6
     - 4.562
   * - fs
     - 125
     - 0.7822
     - 17.904
     - 2.422
     - 53.8
     - 3.498

sky130_fd_pr__pfet_g5v0d10v5 (sky130)
-------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - Vth (V)
     - ID/W (uA/um)
     - gm/ID (1/V)
     - gm/gds
     - fT (GHz)
   * - tt
     - -40
     - 1.0808
     - 4.895
     - 4.307
     - 72.7
     - 1.778
   * - tt
     - 27
     - 0.9413
     - 6.042
     - 3.241
     - 53.1
     - 1.646
   * - tt
     - 125
     - 0.7371
     - 7.514
     - 2.371
     - 36.1
     - 1.495
   * - ss
     - -40
     - 1.1256
     - 3.812
     - 4.863
     - 82.8
     - 1.588
   * - ss
     - 27
     - 0.9863
     - 4.964
     - 3.561
     - 59.5
     - 1.502
   * - ss
     - 125
     - 0.7824
     - 6.452
     - 2.547
     - 39.9
     - 1.389
   * - ff
     - -40
     - 1.0360
     - 6.139
     - 3.857
     - 64.3
     - 1.972
   * - ff
     - 27
     - 0.8962
     - 7.251
     - 2.970
     - 47.6
     - 1.794
   * - ff
     - 125
     - 0.6917
     - 8.687
     - 2.216
     - 32.8
     - 1.604
   * - sf
     - -40
     - 1.1710
     - 3.086
     - 5.576
     - 94.1
     - 1.507
   * - sf
     - 27
     - 1.0315
     - 4.297
     - 3.946
     - 65.9
     - 1.463
   * - sf
     - 125
     - 0.8273
     - 5.879
     - 2.748
     - 43.3
     - 1.380
   * - fs
     - -40
     - 0.9907
     - 7.084
     - 3.502
     - 58.4
     - 2.044
   * - fs
     - 27
     - 0.8511
     - 8.053
     - 2.751
     - 43.9
     - 1.830
   * - fs
     - 125
     - 0.6469
     - 9.330
     - 2.086
     - 30.6
     - 1.611

rhigh unit, w 2 um, l 28.12 um (ihp-sg13g2)
-------------------------------------------

The unit of cells/schmitt_ihp.spice. Its value is taken with 0.1 V across it, the sheet and head resistance are fitted to R = Rsheet L / W + 2 Rhead at L = 28.12, 56.24 and 112.48 um (drawn lengths), and the voltage coefficient is the change of the unit's value from 0.1 to 3.3 V across it, one end and the body at 0 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - Unit (kOhm)
     - Sheet (Ohm/sq)
     - Head (Ohm)
     - 0.1 to 3.3 V (%)
     - Coefficient (ppm/V)
   * - tt
     - -40
     - 23.2686
     - 1648.3
     - 46.54
     - 0.002
     - 7
   * - tt
     - 27
     - 19.9983
     - 1416.7
     - 40.00
     - 0.002
     - 7
   * - tt
     - 125
     - 15.8940
     - 1125.9
     - 31.79
     - 0.002
     - 7
   * - ss
     - -40
     - 29.0625
     - 2060.4
     - 46.54
     - 0.002
     - 7
   * - ss
     - 27
     - 24.9779
     - 1770.8
     - 40.00
     - 0.002
     - 7
   * - ss
     - 125
     - 19.8517
     - 1407.4
     - 31.79
     - 0.002
     - 7
   * - ff
     - -40
     - 17.4747
     - 1236.2
     - 46.54
     - 0.002
     - 7
   * - ff
     - 27
     - 15.0188
     - 1062.5
     - 40.00
     - 0.002
     - 7
   * - ff
     - 125
     - 11.9364
     - 844.4
     - 31.79
     - 0.002
     - 7
   * - sf
     - -40
     - 23.2686
     - 1648.3
     - 46.54
     - 0.002
     - 7
   * - sf
     - 27
     - 19.9983
     - 1416.7
     - 40.00
     - 0.002
     - 7
   * - sf
     - 125
     - 15.8940
     - 1125.9
     - 31.79
     - 0.002
     - 7
   * - fs
     - -40
     - 23.2686
     - 1648.3
     - 46.54
     - 0.002
     - 7
   * - fs
     - 27
     - 19.9983
     - 1416.7
     - 40.00
     - 0.002
     - 7
   * - fs
     - 125
     - 15.8940
     - 1125.9
     - 31.79
     - 0.002
     - 7

Mismatch at tt, 27 C, from the kit's mismatch models with seeds 1 to 100: sigma of one unit 0.667% of its mean, and of R1 / R2 (one unit against four in series) 0.771%.

sky130_fd_pr__res_xhigh_po unit, w 2.85 um, l 27.875 um (sky130)
----------------------------------------------------------------

The unit of cells/schmitt_sky130.spice. Its value is taken with 0.1 V across it, the sheet and head resistance are fitted to R = Rsheet L / W + 2 Rhead at L = 27.875, 55.75 and 111.5 um (drawn lengths), and the voltage coefficient is the change of the unit's value from 0.1 to 3.3 V across it, one end and the body at 0 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - Unit (kOhm)
     - Sheet (Ohm/sq)
     - Head (Ohm)
     - 0.1 to 3.3 V (%)
     - Coefficient (ppm/V)
   * - tt
     - -40
     - 19.9982
     - 2040.1
     - 22.35
     - -0.186
     - -588
   * - tt
     - 27
     - 20.0005
     - 2040.1
     - 23.52
     - -0.186
     - -588
   * - tt
     - 125
     - 19.9851
     - 2040.1
     - 15.81
     - -0.187
     - -589
   * - ss
     - -40
     - 22.9957
     - 2346.1
     - 24.62
     - -0.186
     - -588
   * - ss
     - 27
     - 22.9984
     - 2346.1
     - 25.93
     - -0.186
     - -588
   * - ss
     - 125
     - 22.9810
     - 2346.1
     - 17.26
     - -0.187
     - -590
   * - ff
     - -40
     - 17.0006
     - 1734.1
     - 20.09
     - -0.186
     - -588
   * - ff
     - 27
     - 17.0027
     - 1734.1
     - 21.11
     - -0.186
     - -588
   * - ff
     - 125
     - 16.9892
     - 1734.1
     - 14.37
     - -0.187
     - -589
   * - sf
     - -40
     - 19.9982
     - 2040.1
     - 22.35
     - -0.186
     - -588
   * - sf
     - 27
     - 20.0005
     - 2040.1
     - 23.52
     - -0.186
     - -588
   * - sf
     - 125
     - 19.9851
     - 2040.1
     - 15.81
     - -0.187
     - -589
   * - fs
     - -40
     - 19.9982
     - 2040.1
     - 22.35
     - -0.186
     - -588
   * - fs
     - 27
     - 20.0005
     - 2040.1
     - 23.52
     - -0.186
     - -588
   * - fs
     - 125
     - 19.9851
     - 2040.1
     - 15.81
     - -0.187
     - -589

Mismatch at tt, 27 C, from the kit's mismatch models with seeds 1 to 100: sigma of one unit 0.511% of its mean, and of R1 / R2 (one unit against four in series) 0.591%.
