<!-- Written by bin/abceff report verdict; do not edit. Every point is in build/verdict/CORNER/verdict.csv. -->

# Ceff verdict of the case nets

Every counted case net is driven in ngspice by its cell, for every arc of the driver, both edges and the playback slews, into the full RC tree with transistor receivers (d_real), into the tree with the receivers as their measured pin capacitance (d_tree), into its pi (d_pi) and into a capacitor of the effective capacitance (d_lump). The prediction (d_pred) is the table value at the input slew and that Ceff, for the own tables and for the kit's. The receiver error is d_tree against d_real, the resistive error d_lump against d_tree (the pi and Ceff errors together) and the total error d_pred against d_real, each signed. A point is a finding when its resistive or total error lies beyond 5% or 2 ps, whichever is larger. A point's rho is R_pi over R_drv of its own arc at its own input slew, so one net has a rho at each playback slew. The trust ratio of a cell, arc, edge, corner and table source is the largest rho of a passing point below the lowest rho of a point whose resistive error is out of bound, and is given with that failing rho. It is "none" when the point of lowest rho fails, and "at least" the largest rho covered when none fails. The trust ratio is a property of the case nets. It is no bound for other nets, because nets of the same shapes below it have been seen to miss the bound, with the kit's tables and with the own tables.

The points of tt were written by `abceff verdict -jobs 6 -markdown 1` in the tree at commit 9da30ce with local changes, and the points of ss were written by `abceff verdict -jobs 6 -markdown 1` in the tree at commit 9da30ce with local changes.

## 1. Cells, classes and table sources

The table gives each cell, corner, class and table source. Worst values are the largest in magnitude, with their sign, in % and in ps apart, so the two may come from different points.

| corner | cell | class | table source | points | findings | receiver % median / worst | total % median / worst | total ps worst | resistive % median / worst | resistive ps worst |
|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|
| tt | nand3_1 | near-lumped | own | 84 | 18 | 0.60 / 13.73 | 0.47 / 13.73 | 106.6 | 0.00 / -0.49 | -4.5 |
| tt | nand3_1 | near-lumped | kit | 84 | 56 | 0.60 / 13.73 | -7.38 / -16.20 | -186.3 | -0.02 / -1.48 | -13.5 |
| tt | nand3_1 | moderate | own | 72 | 36 | 3.76 / 14.92 | -0.77 / -24.57 | -137.4 | -3.45 / -27.99 | -181.8 |
| tt | nand3_1 | moderate | kit | 72 | 62 | 3.76 / 14.92 | -12.63 / -43.67 | -305.1 | -5.87 / -38.73 | -285.1 |
| tt | nand3_1 | shielded | own | 72 | 53 | 0.22 / 2.27 | -6.04 / 19.00 | -67.3 | -5.58 / 18.55 | -68.1 |
| tt | nand3_1 | shielded | kit | 72 | 69 | 0.22 / 2.27 | -14.92 / -28.59 | -137.6 | -6.86 / -17.75 | -79.1 |
| tt | nand3_1 | strongly-shielded | own | 48 | 36 | 0.00 / 0.10 | 19.35 / 80.83 | 82.1 | 19.53 / 80.84 | 82.2 |
| tt | nand3_1 | strongly-shielded | kit | 48 | 45 | 0.00 / 0.10 | 11.82 / 64.44 | -96.3 | 18.18 / 78.91 | 80.4 |
| tt | a221oi_2 | near-lumped | own | 180 | 9 | 0.43 / 10.70 | 0.40 / 10.69 | 31.1 | 0.01 / -0.66 | -2.7 |
| tt | a221oi_2 | near-lumped | kit | 180 | 63 | 0.43 / 10.70 | -1.32 / -21.40 | 86.6 | 0.02 / -1.15 | 4.5 |
| tt | a221oi_2 | moderate | own | 150 | 40 | 1.36 / 4.58 | -0.17 / -21.10 | -109.1 | -0.55 / -22.32 | -117.3 |
| tt | a221oi_2 | moderate | kit | 150 | 110 | 1.36 / 4.58 | -6.54 / -22.75 | -125.0 | -0.80 / -21.98 | -116.2 |
| tt | a221oi_2 | shielded | own | 200 | 65 | 0.05 / 8.19 | -2.30 / 13.41 | -83.1 | -2.67 / 13.43 | -84.6 |
| tt | a221oi_2 | shielded | kit | 200 | 146 | 0.05 / 8.19 | -5.69 / -23.99 | -117.0 | -2.17 / 15.26 | -86.3 |
| tt | a221oi_2 | strongly-shielded | own | 100 | 81 | 0.00 / 3.21 | 4.91 / 64.56 | 55.6 | 4.93 / 64.64 | 55.7 |
| tt | a221oi_2 | strongly-shielded | kit | 100 | 95 | 0.00 / 3.21 | 0.24 / 59.79 | -97.5 | 4.93 / 63.53 | 60.4 |
| tt | mux2i_4 | near-lumped | kit | 136 | 129 | 0.46 / 8.79 | 24.76 / 39.89 | 290.4 | 0.46 / 2.48 | 17.9 |
| tt | mux2i_4 | moderate | kit | 144 | 122 | 0.29 / 5.06 | 18.05 / 48.36 | 261.5 | 1.36 / 6.51 | 22.0 |
| tt | mux2i_4 | shielded | kit | 120 | 107 | 0.38 / 6.81 | 18.21 / 68.56 | 152.4 | 2.63 / 24.00 | 44.1 |
| tt | mux2i_4 | strongly-shielded | kit | 96 | 86 | -0.00 / 1.16 | 20.48 / 123.50 | 137.6 | 5.94 / 66.26 | 73.8 |
| tt | xnor2_1 | near-lumped | own | 128 | 0 | 0.73 / 3.48 | 0.59 / 3.49 | 14.8 | -0.00 / 0.10 | 0.7 |
| tt | xnor2_1 | near-lumped | kit | 128 | 0 | 0.73 / 3.48 | -0.70 / 4.69 | -27.7 | -0.01 / 0.14 | 0.9 |
| tt | xnor2_1 | moderate | own | 72 | 18 | 1.91 / 12.87 | -0.50 / -14.20 | -30.6 | -1.81 / -16.14 | -38.8 |
| tt | xnor2_1 | moderate | kit | 72 | 19 | 1.91 / 12.87 | -1.39 / -14.32 | -42.4 | -1.76 / -18.02 | -37.1 |
| tt | xnor2_1 | shielded | own | 152 | 94 | 0.16 / 3.09 | -4.84 / 26.05 | -123.1 | -4.86 / 26.02 | -129.1 |
| tt | xnor2_1 | shielded | kit | 152 | 114 | 0.16 / 3.09 | -6.22 / -25.10 | -142.6 | -5.19 / 25.00 | -140.5 |
| tt | xnor2_1 | strongly-shielded | own | 80 | 54 | 0.00 / 0.04 | 5.98 / 42.03 | -64.4 | 6.10 / 42.05 | -56.5 |
| tt | xnor2_1 | strongly-shielded | kit | 80 | 62 | 0.00 / 0.04 | 3.87 / 38.85 | -85.7 | 6.13 / 41.57 | -57.4 |
| tt | fa_1 | near-lumped | own | 222 | 9 | 0.18 / 6.31 | -0.12 / 6.09 | 47.2 | -0.04 / -0.55 | -6.3 |
| tt | fa_1 | near-lumped | kit | 222 | 143 | 0.18 / 6.31 | -9.16 / -13.34 | -175.0 | -0.09 / -1.22 | -14.1 |
| tt | fa_1 | moderate | own | 240 | 58 | 0.94 / 6.22 | -0.93 / -31.00 | -157.7 | -2.71 / -33.72 | -178.4 |
| tt | fa_1 | moderate | kit | 240 | 175 | 0.94 / 6.22 | -10.84 / -46.11 | -254.7 | -3.61 / -43.09 | -229.7 |
| tt | fa_1 | shielded | own | 288 | 82 | 0.06 / 3.29 | -3.06 / 17.34 | -82.2 | -3.39 / 16.95 | -97.1 |
| tt | fa_1 | shielded | kit | 288 | 264 | 0.06 / 3.29 | -10.62 / -27.69 | -210.0 | -3.75 / -19.47 | -126.7 |
| tt | fa_1 | strongly-shielded | own | 258 | 166 | -0.00 / 1.45 | 7.16 / 39.18 | 81.8 | 7.26 / 39.18 | 81.8 |
| tt | fa_1 | strongly-shielded | kit | 258 | 208 | -0.00 / 1.45 | -3.05 / 28.41 | 59.7 | 6.99 / 38.16 | 79.7 |
| tt | clkbuf_8 | near-lumped | own | 24 | 0 | 0.39 / 2.15 | 0.26 / 2.11 | 10.4 | -0.01 / -0.11 | -0.3 |
| tt | clkbuf_8 | near-lumped | kit | 24 | 14 | 0.39 / 2.15 | 9.59 / 23.71 | 218.5 | 0.01 / -0.08 | 0.3 |
| tt | clkbuf_8 | moderate | own | 20 | 8 | 0.24 / 1.42 | -2.85 / -14.74 | -74.8 | -2.31 / -15.84 | -79.0 |
| tt | clkbuf_8 | moderate | kit | 20 | 10 | 0.24 / 1.42 | 1.65 / 22.67 | 147.8 | -0.52 / -9.74 | -45.7 |
| tt | clkbuf_8 | shielded | own | 26 | 16 | 0.00 / 1.13 | -4.18 / -48.24 | -198.1 | -3.76 / -48.73 | -202.3 |
| tt | clkbuf_8 | shielded | kit | 26 | 21 | 0.00 / 1.13 | 8.81 / 57.80 | 101.2 | -0.07 / 34.80 | -117.9 |
| tt | clkbuf_8 | strongly-shielded | own | 30 | 25 | 0.00 / 0.33 | 12.18 / 40.13 | 70.7 | 12.46 / 40.35 | 71.1 |
| tt | clkbuf_8 | strongly-shielded | kit | 30 | 26 | 0.00 / 0.33 | 19.16 / 68.84 | 121.3 | 13.54 / 43.58 | 76.8 |
| tt | inv_1 | near-lumped | own | 22 | 0 | 0.19 / 5.00 | 0.07 / 4.97 | 11.4 | -0.03 / -0.43 | -3.7 |
| tt | inv_1 | near-lumped | kit | 22 | 20 | 0.19 / 5.00 | -18.04 / -24.77 | -261.6 | -0.18 / -2.00 | -18.5 |
| tt | inv_1 | moderate | own | 22 | 11 | 2.35 / 8.99 | -0.96 / -20.13 | -105.3 | -3.93 / -21.89 | -117.1 |
| tt | inv_1 | moderate | kit | 22 | 17 | 2.35 / 8.99 | -21.47 / -50.81 | -270.3 | -5.49 / -37.93 | -202.8 |
| tt | inv_1 | shielded | own | 30 | 24 | 0.57 / 12.67 | -7.14 / -60.58 | -179.1 | -7.36 / -62.33 | -192.9 |
| tt | inv_1 | shielded | kit | 30 | 28 | 0.57 / 12.67 | -12.34 / -77.80 | -276.0 | -9.52 / -73.36 | -227.1 |
| tt | inv_1 | strongly-shielded | own | 20 | 16 | 0.00 / 2.40 | 11.81 / 89.20 | 79.0 | 12.01 / 89.22 | 79.0 |
| tt | inv_1 | strongly-shielded | kit | 20 | 20 | 0.00 / 2.40 | -1.87 / 63.86 | -157.3 | 11.86 / 84.52 | 74.8 |
| tt | buf_1 | near-lumped | own | 28 | 1 | 0.36 / 7.21 | 0.18 / 7.18 | 27.8 | -0.09 / -0.64 | -3.1 |
| tt | buf_1 | near-lumped | kit | 28 | 18 | 0.36 / 7.21 | -9.81 / -15.24 | -163.6 | -0.19 / -0.68 | -6.3 |
| tt | buf_1 | moderate | own | 30 | 15 | 1.61 / 9.01 | -3.30 / -35.17 | -164.7 | -4.39 / -39.99 | -201.8 |
| tt | buf_1 | moderate | kit | 30 | 30 | 1.61 / 9.01 | -17.20 / -51.44 | -324.8 | -8.86 / -46.50 | -308.6 |
| tt | buf_1 | shielded | own | 30 | 20 | 0.00 / 6.25 | -1.66 / -24.88 | -69.3 | -1.44 / -25.78 | -69.7 |
| tt | buf_1 | shielded | kit | 30 | 30 | 0.00 / 6.25 | -12.81 / -35.45 | -147.7 | -2.54 / -26.41 | -102.4 |
| tt | buf_1 | strongly-shielded | own | 22 | 18 | 0.00 / 0.59 | 18.86 / 66.56 | 99.6 | 19.08 / 66.55 | 99.6 |
| tt | buf_1 | strongly-shielded | kit | 22 | 22 | 0.00 / 0.59 | 8.98 / 41.15 | 61.6 | 19.01 / 64.10 | 95.9 |
| tt | nand2_1 | near-lumped | own | 48 | 4 | 0.65 / 13.61 | 0.51 / 13.61 | 83.4 | 0.00 / -0.40 | -3.5 |
| tt | nand2_1 | near-lumped | kit | 48 | 31 | 0.65 / 13.61 | -8.29 / -19.11 | -211.7 | -0.01 / -1.40 | -12.9 |
| tt | nand2_1 | moderate | own | 48 | 20 | 2.86 / 12.97 | -0.27 / -16.30 | -71.1 | -2.65 / -16.88 | -77.2 |
| tt | nand2_1 | moderate | kit | 48 | 37 | 2.86 / 12.97 | -12.06 / -32.79 | -239.0 | -4.81 / -21.26 | -148.3 |
| tt | nand2_1 | shielded | own | 36 | 26 | 0.36 / 2.50 | -5.48 / 52.04 | -64.5 | -5.00 / 50.93 | -63.9 |
| tt | nand2_1 | shielded | kit | 36 | 36 | 0.36 / 2.50 | -17.81 / 40.50 | -156.7 | -7.47 / 48.08 | -70.2 |
| tt | nand2_1 | strongly-shielded | own | 92 | 60 | 0.00 / 3.63 | 17.28 / 106.25 | 91.6 | 16.18 / 99.03 | 91.5 |
| tt | nand2_1 | strongly-shielded | kit | 92 | 86 | 0.00 / 3.63 | 2.83 / 92.60 | -119.0 | 14.06 / 97.36 | 88.0 |
| ss | nand3_1 | near-lumped | own | 48 | 15 | 1.49 / 13.12 | 1.48 / 13.12 | 93.9 | 0.00 / 0.07 | 0.7 |
| ss | nand3_1 | near-lumped | kit | 48 | 32 | 1.49 / 13.12 | 18.74 / 45.91 | 403.2 | 0.00 / 0.27 | 1.9 |
| ss | nand3_1 | moderate | own | 54 | 21 | 2.84 / 12.68 | 0.74 / -16.00 | 66.0 | -1.90 / -18.43 | -76.8 |
| ss | nand3_1 | moderate | kit | 54 | 43 | 2.84 / 12.68 | 23.53 / 48.99 | 398.8 | -0.00 / -13.36 | -60.6 |
| ss | nand3_1 | shielded | own | 54 | 43 | 0.27 / 1.15 | -6.62 / -17.61 | -77.9 | -6.37 / -18.52 | -78.6 |
| ss | nand3_1 | shielded | kit | 54 | 52 | 0.27 / 1.15 | 8.56 / 48.51 | 168.2 | -3.30 / -17.57 | -53.9 |
| ss | a221oi_2 | near-lumped | kit | 120 | 117 | 0.67 / 3.20 | 13.76 / 32.11 | 241.7 | 0.22 / 0.86 | 9.7 |
| ss | a221oi_2 | moderate | kit | 120 | 114 | 1.58 / 4.21 | 15.05 / 36.17 | 211.1 | 0.30 / -5.33 | -48.3 |
| ss | a221oi_2 | shielded | kit | 100 | 88 | 0.25 / 3.04 | 15.25 / 34.86 | 124.7 | -1.14 / 17.04 | -36.4 |
| ss | a221oi_2 | strongly-shielded | kit | 40 | 40 | 0.00 / 0.42 | 25.20 / 55.28 | 68.5 | 1.61 / 34.63 | -15.3 |
| ss | mux2i_4 | near-lumped | kit | 96 | 96 | 0.45 / 2.45 | 37.86 / 54.20 | 406.0 | 0.85 / 3.56 | 14.8 |
| ss | mux2i_4 | moderate | kit | 64 | 64 | 0.61 / 3.44 | 34.25 / 62.09 | 321.4 | 2.38 / 10.68 | 34.3 |
| ss | mux2i_4 | shielded | kit | 104 | 104 | 0.08 / 3.57 | 35.49 / 75.10 | 240.6 | 2.98 / 15.06 | 40.2 |
| ss | mux2i_4 | strongly-shielded | kit | 64 | 64 | 0.00 / -0.00 | 37.01 / 94.48 | 232.6 | 9.53 / 36.23 | 60.8 |
| ss | xnor2_1 | near-lumped | kit | 64 | 64 | 0.67 / 3.64 | 15.47 / 34.51 | 170.6 | 0.04 / 0.29 | 1.3 |
| ss | xnor2_1 | moderate | kit | 80 | 79 | 1.36 / 4.20 | 13.47 / 36.33 | 117.2 | -0.15 / -12.79 | -48.6 |
| ss | xnor2_1 | shielded | kit | 64 | 59 | 0.26 / 1.89 | 12.54 / 38.84 | 85.1 | -2.13 / -9.61 | -50.0 |
| ss | fa_1 | near-lumped | own | 144 | 0 | 0.35 / 3.11 | 0.12 / 2.22 | 26.7 | -0.01 / -0.14 | -1.8 |
| ss | fa_1 | near-lumped | kit | 144 | 92 | 0.35 / 3.11 | 10.32 / 24.09 | 343.4 | 0.01 / 0.43 | 5.4 |
| ss | fa_1 | moderate | own | 174 | 25 | 0.62 / 3.66 | -1.13 / -13.23 | -113.4 | -2.10 / -16.28 | -144.7 |
| ss | fa_1 | moderate | kit | 174 | 112 | 0.62 / 3.66 | 5.68 / 24.33 | 317.7 | -0.84 / -15.53 | -138.6 |
| ss | fa_1 | shielded | own | 204 | 59 | 0.02 / 1.89 | -2.51 / -11.50 | -104.4 | -2.45 / -11.38 | -113.4 |
| ss | fa_1 | shielded | kit | 204 | 160 | 0.02 / 1.89 | 9.37 / 21.83 | 276.0 | -1.30 / -11.09 | -79.1 |
| ss | fa_1 | strongly-shielded | own | 162 | 53 | 0.00 / 0.33 | 3.00 / 21.88 | 82.1 | 3.11 / 22.18 | 83.2 |
| ss | fa_1 | strongly-shielded | kit | 162 | 162 | 0.00 / 0.33 | 16.89 / 27.95 | 249.6 | 3.64 / 22.34 | 83.8 |
| ss | clkbuf_8 | near-lumped | kit | 20 | 20 | 0.46 / 2.10 | 18.27 / 37.83 | 360.3 | 0.02 / 0.19 | 0.4 |
| ss | clkbuf_8 | moderate | kit | 16 | 16 | 0.06 / 0.34 | 17.45 / 39.74 | 270.7 | 0.18 / -5.71 | -31.8 |
| ss | clkbuf_8 | shielded | kit | 20 | 20 | 0.00 / 0.00 | 29.43 / 53.54 | 173.2 | 7.71 / 19.03 | 53.5 |
| ss | clkbuf_8 | strongly-shielded | kit | 18 | 18 | -0.00 / 0.34 | 17.91 / 69.45 | 146.9 | 1.02 / 36.36 | 65.7 |
| ss | inv_1 | near-lumped | kit | 18 | 18 | 1.25 / 4.70 | -12.67 / 32.70 | -224.7 | 0.01 / -1.26 | -4.2 |
| ss | inv_1 | moderate | kit | 18 | 18 | 3.25 / 8.38 | -17.18 / -69.33 | -410.9 | -5.12 / -65.43 | -407.3 |
| ss | inv_1 | shielded | kit | 24 | 24 | 0.10 / 11.91 | -2.10 / 62.84 | -181.1 | -5.53 / 28.66 | -101.2 |
| ss | inv_1 | strongly-shielded | kit | 16 | 16 | 0.00 / 0.70 | 28.57 / 165.17 | 121.1 | 19.72 / 109.05 | 107.7 |
| ss | buf_1 | near-lumped | own | 18 | 1 | 1.44 / 6.96 | 1.39 / 6.90 | 40.9 | -0.01 / -1.82 | -17.0 |
| ss | buf_1 | near-lumped | kit | 18 | 11 | 1.44 / 6.96 | 7.64 / 28.10 | 166.4 | -0.00 / -1.95 | -18.9 |
| ss | buf_1 | moderate | own | 22 | 8 | 1.21 / 8.91 | -0.70 / -13.37 | -91.9 | -2.49 / -20.45 | -93.5 |
| ss | buf_1 | moderate | kit | 22 | 15 | 1.21 / 8.91 | 7.22 / 27.72 | 117.7 | -0.52 / -13.80 | -98.7 |
| ss | buf_1 | shielded | own | 20 | 7 | 0.01 / 4.39 | -1.60 / 14.02 | -37.0 | -1.58 / 12.82 | -41.4 |
| ss | buf_1 | shielded | kit | 20 | 14 | 0.01 / 4.39 | 7.70 / 32.51 | 90.2 | -1.07 / 16.31 | -43.4 |
| ss | buf_1 | strongly-shielded | own | 8 | 4 | 0.00 / -0.00 | 7.53 / 17.38 | 29.0 | 7.64 / 17.40 | 29.0 |
| ss | buf_1 | strongly-shielded | kit | 8 | 4 | 0.00 / -0.00 | 13.88 / 33.76 | 56.3 | 9.09 / 19.50 | 32.5 |
| ss | nand2_1 | near-lumped | own | 32 | 0 | 1.29 / 4.04 | 1.30 / 4.04 | 29.9 | 0.01 / 0.08 | 0.8 |
| ss | nand2_1 | near-lumped | kit | 32 | 20 | 1.29 / 4.04 | 9.44 / 35.51 | 342.5 | 0.02 / 0.36 | 2.5 |
| ss | nand2_1 | moderate | own | 36 | 8 | 3.13 / 10.96 | 2.26 / -11.96 | 47.9 | -1.09 / -13.00 | -22.8 |
| ss | nand2_1 | moderate | kit | 36 | 24 | 3.13 / 10.96 | 1.07 / 47.87 | 348.8 | 0.05 / -15.43 | -27.4 |
| ss | nand2_1 | shielded | own | 48 | 31 | 0.15 / 2.53 | -3.18 / 36.03 | 51.0 | -2.93 / 33.69 | 48.5 |
| ss | nand2_1 | shielded | kit | 48 | 48 | 0.15 / 2.53 | 14.36 / 86.67 | 156.4 | -0.29 / 42.39 | 61.1 |
| ss | nand2_1 | strongly-shielded | own | 44 | 25 | 0.00 / 0.30 | 14.26 / 57.24 | 70.2 | 14.82 / 57.28 | 70.2 |
| ss | nand2_1 | strongly-shielded | kit | 44 | 44 | 0.00 / 0.30 | 28.25 / 110.29 | 181.9 | 15.06 / 63.31 | 77.6 |

The cell-corners below are left out of the written library and have no own-table verdict.

- mux2i_4 at tt: `abceff:liberty:sky130_fd_sc_hd__mux2i_4/tt/present`, left out by abceff lib: kit median 15.0% on the kit grid (14.0% over every own entry), above the 10% bound of the extracted netlist
- mux2i_4 at ss: `abceff:liberty:sky130_fd_sc_hd__mux2i_4/ss/present`, left out by abceff lib: kit median 26.3% on the kit grid (25.2% over every own entry), above the 10% bound of the extracted netlist
- a221oi_2 at ss: `abceff:liberty:sky130_fd_sc_hd__a221oi_2/ss/present`, left out by abceff lib: kit median 11.5% on the kit grid (12.1% over every own entry), above the 10% bound of the extracted netlist
- xnor2_1 at ss: `abceff:liberty:sky130_fd_sc_hd__xnor2_1/ss/present`, left out by abceff lib: kit median 10.17% on the kit grid (10.40% over every own entry), above the 10% bound of the extracted netlist
- clkbuf_8 at ss: `abceff:liberty:sky130_fd_sc_hd__clkbuf_8/ss/present`, left out by abceff lib: kit median 14.1% on the kit grid (14.1% over every own entry), above the 10% bound of the extracted netlist
- inv_1 at ss: `abceff:liberty:sky130_fd_sc_hd__inv_1/ss/present`, left out by abceff lib: the Y fall delay misses the arc bound between grid points by 5.25% (3.14 ps) at a slew of 4.597 ns and a load of 1.015 fF, a slew above the kit header's 1.5 ns default_max_transition that the ss grid still holds

## 2. Trust ratios

The table gives the trust ratio of each cell, arc, edge, corner and table source, with the point that fails at the lowest rho. A point is a net at one input slew.

| corner | cell | arc | edge | table source | points | failing | trust ratio | lowest failing rho | failing point |
|---|---|---|---|---|---:|---:|---|---:|---|
| tt | nand3_1 | A->Y | rise | own | 46 | 18 | 0.236 | 0.276 | nand3_1_Y_006 at 1.07537 ns |
| tt | nand3_1 | A->Y | rise | kit | 46 | 22 | 0.236 | 0.276 | nand3_1_Y_006 at 1.07537 ns |
| tt | nand3_1 | B->Y | rise | own | 46 | 17 | 0.248 | 0.276 | nand3_1_Y_006 at 0.0230506 ns |
| tt | nand3_1 | B->Y | rise | kit | 46 | 19 | 0.248 | 0.276 | nand3_1_Y_006 at 0.0230506 ns |
| tt | nand3_1 | C->Y | rise | own | 46 | 17 | 0.258 | 0.276 | nand3_1_Y_006 at 0.0230506 ns |
| tt | nand3_1 | C->Y | rise | kit | 46 | 23 | 0.258 | 0.276 | nand3_1_Y_006 at 0.0230506 ns |
| tt | nand3_1 | A->Y | fall | own | 46 | 22 | 0.199 | 0.268 | nand3_1_Y_006 at 0.0230506 ns |
| tt | nand3_1 | A->Y | fall | kit | 46 | 22 | 0.199 | 0.268 | nand3_1_Y_006 at 0.0230506 ns |
| tt | nand3_1 | B->Y | fall | own | 46 | 22 | 0.219 | 0.265 | nand3_1_Y_006 at 1.07537 ns |
| tt | nand3_1 | B->Y | fall | kit | 46 | 23 | 0.219 | 0.265 | nand3_1_Y_006 at 1.07537 ns |
| tt | nand3_1 | C->Y | fall | own | 46 | 21 | 0.256 | 0.265 | nand3_1_Y_006 at 1.07537 ns |
| tt | nand3_1 | C->Y | fall | kit | 46 | 22 | 0.256 | 0.265 | nand3_1_Y_006 at 1.07537 ns |
| tt | a221oi_2 | A1->Y | rise | own | 78 | 25 | 0.253 | 0.277 | a221oi_2_Y_026 at 0.650743 ns |
| tt | a221oi_2 | A1->Y | rise | kit | 78 | 25 | 0.253 | 0.277 | a221oi_2_Y_026 at 0.650743 ns |
| tt | a221oi_2 | A2->Y | rise | own | 78 | 22 | 0.254 | 0.278 | a221oi_2_Y_026 at 0.650743 ns |
| tt | a221oi_2 | A2->Y | rise | kit | 78 | 22 | 0.254 | 0.278 | a221oi_2_Y_026 at 0.650743 ns |
| tt | a221oi_2 | B1->Y | rise | own | 78 | 23 | 0.253 | 0.277 | a221oi_2_Y_026 at 0.650743 ns |
| tt | a221oi_2 | B1->Y | rise | kit | 78 | 25 | 0.277 | 0.278 | a221oi_2_Y_026 at 0.0230506 ns |
| tt | a221oi_2 | B2->Y | rise | own | 78 | 21 | 0.254 | 0.278 | a221oi_2_Y_026 at 0.650743 ns |
| tt | a221oi_2 | B2->Y | rise | kit | 78 | 21 | 0.254 | 0.278 | a221oi_2_Y_026 at 0.650743 ns |
| tt | a221oi_2 | C1->Y | rise | own | 78 | 21 | 0.255 | 0.278 | a221oi_2_Y_026 at 0.0230506 ns |
| tt | a221oi_2 | C1->Y | rise | kit | 78 | 21 | 0.255 | 0.278 | a221oi_2_Y_026 at 0.0230506 ns |
| tt | a221oi_2 | A1->Y | fall | own | 48 | 16 | 0.342 | 0.344 | a221oi_2_Y_032 at 0.0230506 ns |
| tt | a221oi_2 | A1->Y | fall | kit | 48 | 16 | 0.342 | 0.344 | a221oi_2_Y_032 at 0.0230506 ns |
| tt | a221oi_2 | A2->Y | fall | own | 48 | 15 | 0.341 | 0.347 | a221oi_2_Y_032 at 0.0230506 ns |
| tt | a221oi_2 | A2->Y | fall | kit | 48 | 14 | 0.341 | 0.347 | a221oi_2_Y_032 at 0.0230506 ns |
| tt | a221oi_2 | B1->Y | fall | own | 48 | 12 | 0.341 | 0.355 | a221oi_2_Y_032 at 0.0230506 ns |
| tt | a221oi_2 | B1->Y | fall | kit | 48 | 13 | 0.341 | 0.355 | a221oi_2_Y_032 at 0.0230506 ns |
| tt | a221oi_2 | B2->Y | fall | own | 48 | 11 | 0.346 | 0.355 | a221oi_2_Y_032 at 0.0230506 ns |
| tt | a221oi_2 | B2->Y | fall | kit | 48 | 12 | 0.346 | 0.355 | a221oi_2_Y_032 at 0.0230506 ns |
| tt | a221oi_2 | C1->Y | fall | own | 48 | 17 | 0.383 | 0.407 | a221oi_2_Y_022 at 1.28769 ns |
| tt | a221oi_2 | C1->Y | fall | kit | 48 | 20 | 0.238 | 0.383 | a221oi_2_Y_021 at 1.28769 ns |
| tt | mux2i_4 | A0->Y | rise | kit | 72 | 20 | 0.453 | 0.454 | mux2i_4_Y_026 at 0.0230506 ns |
| tt | mux2i_4 | A1->Y | rise | kit | 72 | 19 | 0.56 | 0.565 | mux2i_4_Y_021 at 0.0230506 ns |
| tt | mux2i_4 | S->Y | rise | kit | 144 | 36 | 0.453 | 0.453 | mux2i_4_Y_026 at 0.0230506 ns |
| tt | mux2i_4 | A0->Y | fall | kit | 52 | 9 | 0.423 | 0.613 | mux2i_4_Y_020 at 0.650743 ns |
| tt | mux2i_4 | A1->Y | fall | kit | 52 | 11 | 0.589 | 0.664 | mux2i_4_Y_020 at 0.0230506 ns |
| tt | mux2i_4 | S->Y | fall | kit | 104 | 12 | 0.604 | 0.665 | mux2i_4_Y_020 at 0.0230506 ns |
| tt | xnor2_1 | A->Y | rise | own | 108 | 43 | 0.226 | 0.226 | xnor2_1_Y_024 at 0.0230506 ns |
| tt | xnor2_1 | A->Y | rise | kit | 108 | 46 | 0.226 | 0.226 | xnor2_1_Y_024 at 0.0230506 ns |
| tt | xnor2_1 | B->Y | rise | own | 108 | 43 | 0.174 | 0.226 | xnor2_1_Y_024 at 0.0230506 ns |
| tt | xnor2_1 | B->Y | rise | kit | 108 | 47 | 0.174 | 0.226 | xnor2_1_Y_024 at 0.0230506 ns |
| tt | xnor2_1 | A->Y | fall | own | 108 | 39 | 0.23 | 0.372 | xnor2_1_Y_005 at 1.07537 ns |
| tt | xnor2_1 | A->Y | fall | kit | 108 | 40 | 0.372 | 0.455 | xnor2_1_Y_005 at 0.650743 ns |
| tt | xnor2_1 | B->Y | fall | own | 108 | 40 | 0.232 | 0.367 | xnor2_1_Y_005 at 1.07537 ns |
| tt | xnor2_1 | B->Y | fall | kit | 108 | 41 | 0.232 | 0.367 | xnor2_1_Y_005 at 1.07537 ns |
| tt | fa_1 | A->COUT | rise | own | 70 | 35 | 0.203 | 0.273 | fa_1_COUT_025 at 1.07537 ns |
| tt | fa_1 | A->COUT | rise | kit | 70 | 40 | 0.203 | 0.203 | fa_1_COUT_033 at 0.0230506 ns |
| tt | fa_1 | B->COUT | rise | own | 70 | 36 | 0.203 | 0.273 | fa_1_COUT_025 at 1.07537 ns |
| tt | fa_1 | B->COUT | rise | kit | 70 | 39 | 0.203 | 0.203 | fa_1_COUT_033 at 0.0230506 ns |
| tt | fa_1 | CIN->COUT | rise | own | 70 | 36 | 0.203 | 0.273 | fa_1_COUT_025 at 1.07537 ns |
| tt | fa_1 | CIN->COUT | rise | kit | 70 | 38 | 0.203 | 0.203 | fa_1_COUT_033 at 0.0230506 ns |
| tt | fa_1 | A->COUT | fall | own | 50 | 6 | 0.597 | 0.602 | fa_1_COUT_025 at 0.0230506 ns |
| tt | fa_1 | A->COUT | fall | kit | 50 | 8 | 0.597 | 0.602 | fa_1_COUT_025 at 0.0230506 ns |
| tt | fa_1 | B->COUT | fall | own | 50 | 8 | 0.597 | 0.6 | fa_1_COUT_025 at 0.0230506 ns |
| tt | fa_1 | B->COUT | fall | kit | 50 | 8 | 0.597 | 0.6 | fa_1_COUT_025 at 0.0230506 ns |
| tt | fa_1 | CIN->COUT | fall | own | 50 | 10 | 0.366 | 0.368 | fa_1_COUT_005 at 0.0230506 ns |
| tt | fa_1 | CIN->COUT | fall | kit | 50 | 11 | 0.366 | 0.368 | fa_1_COUT_005 at 0.0230506 ns |
| tt | fa_1 | A->SUM | rise | own | 128 | 50 | 0.261 | 0.352 | fa_1_SUM_023 at 1.07537 ns |
| tt | fa_1 | A->SUM | rise | kit | 128 | 58 | 0.134 | 0.21 | fa_1_SUM_030 at 1.07537 ns |
| tt | fa_1 | B->SUM | rise | own | 128 | 51 | 0.261 | 0.351 | fa_1_SUM_023 at 1.07537 ns |
| tt | fa_1 | B->SUM | rise | kit | 128 | 58 | 0.134 | 0.21 | fa_1_SUM_030 at 1.07537 ns |
| tt | fa_1 | CIN->SUM | rise | own | 128 | 52 | 0.269 | 0.351 | fa_1_SUM_023 at 1.07537 ns |
| tt | fa_1 | CIN->SUM | rise | kit | 128 | 59 | 0.134 | 0.21 | fa_1_SUM_030 at 1.07537 ns |
| tt | fa_1 | A->SUM | fall | own | 88 | 6 | 0.303 | 0.303 | fa_1_SUM_005 at 0.0230506 ns |
| tt | fa_1 | A->SUM | fall | kit | 88 | 6 | 0.475 | 0.476 | fa_1_SUM_030 at 0.0230506 ns |
| tt | fa_1 | B->SUM | fall | own | 88 | 7 | 0.456 | 0.46 | fa_1_SUM_030 at 0.0230506 ns |
| tt | fa_1 | B->SUM | fall | kit | 88 | 8 | 0.474 | 0.475 | fa_1_SUM_030 at 0.0230506 ns |
| tt | fa_1 | CIN->SUM | fall | own | 88 | 7 | 0.457 | 0.461 | fa_1_SUM_030 at 0.0230506 ns |
| tt | fa_1 | CIN->SUM | fall | kit | 88 | 6 | 0.473 | 0.474 | fa_1_SUM_030 at 0.0230506 ns |
| tt | clkbuf_8 | A->X | rise | own | 52 | 30 | 0.234 | 0.289 | clkbuf_8_X_005 at 0.0230506 ns |
| tt | clkbuf_8 | A->X | rise | kit | 52 | 21 | 0.338 | 0.503 | clkbuf_8_X_010 at 0.0230506 ns |
| tt | clkbuf_8 | A->X | fall | own | 48 | 19 | 0.288 | 0.415 | clkbuf_8_X_005 at 1.07537 ns |
| tt | clkbuf_8 | A->X | fall | kit | 48 | 19 | 0.415 | 0.416 | clkbuf_8_X_005 at 0.0230506 ns |
| tt | inv_1 | A->Y | rise | own | 54 | 29 | 0.191 | 0.258 | inv_1_Y_022 at 0.0230506 ns |
| tt | inv_1 | A->Y | rise | kit | 54 | 32 | 0.191 | 0.258 | inv_1_Y_022 at 0.0230506 ns |
| tt | inv_1 | A->Y | fall | own | 40 | 20 | 0.124 | 0.261 | inv_1_Y_007 at 0.0230506 ns |
| tt | inv_1 | A->Y | fall | kit | 40 | 19 | 0.274 | 0.472 | inv_1_Y_022 at 1.07537 ns |
| tt | buf_1 | A->X | rise | own | 60 | 29 | 0.144 | 0.191 | buf_1_X_024 at 1.07537 ns |
| tt | buf_1 | A->X | rise | kit | 60 | 34 | 0.0363 | 0.137 | buf_1_X_028 at 1.07537 ns |
| tt | buf_1 | A->X | fall | own | 50 | 22 | 0.292 | 0.306 | buf_1_X_028 at 0.650743 ns |
| tt | buf_1 | A->X | fall | kit | 50 | 22 | 0.292 | 0.306 | buf_1_X_028 at 0.650743 ns |
| tt | nand2_1 | A->Y | rise | own | 62 | 26 | 0.127 | 0.155 | nand2_1_Y_023 at 0.0230506 ns |
| tt | nand2_1 | A->Y | rise | kit | 62 | 33 | 0.127 | 0.155 | nand2_1_Y_023 at 0.0230506 ns |
| tt | nand2_1 | B->Y | rise | own | 62 | 24 | 0.118 | 0.155 | nand2_1_Y_023 at 0.0230506 ns |
| tt | nand2_1 | B->Y | rise | kit | 62 | 30 | 0.118 | 0.155 | nand2_1_Y_023 at 0.0230506 ns |
| tt | nand2_1 | A->Y | fall | own | 50 | 24 | 0.202 | 0.213 | nand2_1_Y_023 at 0.0230506 ns |
| tt | nand2_1 | A->Y | fall | kit | 50 | 26 | 0.202 | 0.213 | nand2_1_Y_023 at 0.0230506 ns |
| tt | nand2_1 | B->Y | fall | own | 50 | 23 | 0.207 | 0.213 | nand2_1_Y_023 at 0.0230506 ns |
| tt | nand2_1 | B->Y | fall | kit | 50 | 25 | 0.207 | 0.213 | nand2_1_Y_023 at 0.0230506 ns |
| ss | nand3_1 | A->Y | rise | own | 26 | 10 | 0.245 | 0.245 | nand3_1_Y_020 at 0.0281727 ns |
| ss | nand3_1 | A->Y | rise | kit | 26 | 8 | 0.245 | 0.245 | nand3_1_Y_020 at 0.0281727 ns |
| ss | nand3_1 | B->Y | rise | own | 26 | 10 | 0.245 | 0.245 | nand3_1_Y_020 at 0.0281727 ns |
| ss | nand3_1 | B->Y | rise | kit | 26 | 5 | 0.261 | 0.265 | nand3_1_Y_021 at 0.0281727 ns |
| ss | nand3_1 | C->Y | rise | own | 26 | 10 | 0.245 | 0.245 | nand3_1_Y_020 at 0.0281727 ns |
| ss | nand3_1 | C->Y | rise | kit | 26 | 7 | 0.245 | 0.245 | nand3_1_Y_020 at 0.0281727 ns |
| ss | nand3_1 | A->Y | fall | own | 26 | 10 | 0.202 | 0.207 | nand3_1_Y_021 at 0.0281727 ns |
| ss | nand3_1 | A->Y | fall | kit | 26 | 4 | 0.611 | 0.696 | nand3_1_Y_022 at 1.20237 ns |
| ss | nand3_1 | B->Y | fall | own | 26 | 9 | 0.2 | 0.207 | nand3_1_Y_021 at 0.0281727 ns |
| ss | nand3_1 | B->Y | fall | kit | 26 | 2 | 0.992 | 0.997 | nand3_1_Y_023 at 0.0281727 ns |
| ss | nand3_1 | C->Y | fall | own | 26 | 9 | 0.203 | 0.207 | nand3_1_Y_021 at 0.0281727 ns |
| ss | nand3_1 | C->Y | fall | kit | 26 | 2 | 0.978 | 0.998 | nand3_1_Y_023 at 0.0281727 ns |
| ss | a221oi_2 | A1->Y | rise | kit | 42 | 0 | at least 0.816 |  |  |
| ss | a221oi_2 | A2->Y | rise | kit | 42 | 0 | at least 0.852 |  |  |
| ss | a221oi_2 | B1->Y | rise | kit | 42 | 0 | at least 0.797 |  |  |
| ss | a221oi_2 | B2->Y | rise | kit | 42 | 1 | 0.368 | 0.369 | a221oi_2_Y_036 at 0.0281727 ns |
| ss | a221oi_2 | C1->Y | rise | kit | 42 | 1 | 0.368 | 0.369 | a221oi_2_Y_036 at 0.0281727 ns |
| ss | a221oi_2 | A1->Y | fall | kit | 34 | 5 | 0.492 | 0.584 | a221oi_2_Y_026 at 0.0281727 ns |
| ss | a221oi_2 | A2->Y | fall | kit | 34 | 4 | 0.492 | 0.58 | a221oi_2_Y_026 at 0.629961 ns |
| ss | a221oi_2 | B1->Y | fall | kit | 34 | 6 | 0.557 | 0.617 | a221oi_2_Y_026 at 0.629961 ns |
| ss | a221oi_2 | B2->Y | fall | kit | 34 | 5 | 0.558 | 0.611 | a221oi_2_Y_026 at 0.629961 ns |
| ss | a221oi_2 | C1->Y | fall | kit | 34 | 11 | 0.495 | 0.682 | a221oi_2_Y_007 at 0.0281727 ns |
| ss | mux2i_4 | A0->Y | rise | kit | 46 | 15 | 0.29 | 0.291 | mux2i_4_Y_026 at 0.0281727 ns |
| ss | mux2i_4 | A1->Y | rise | kit | 46 | 15 | 0.297 | 0.299 | mux2i_4_Y_026 at 0.0281727 ns |
| ss | mux2i_4 | S->Y | rise | kit | 92 | 30 | 0.291 | 0.292 | mux2i_4_Y_026 at 0.0281727 ns |
| ss | mux2i_4 | A0->Y | fall | kit | 36 | 9 | 0.748 | 0.753 | mux2i_4_Y_026 at 0.0281727 ns |
| ss | mux2i_4 | A1->Y | fall | kit | 36 | 10 | 0.703 | 0.705 | mux2i_4_Y_026 at 0.0281727 ns |
| ss | mux2i_4 | S->Y | fall | kit | 72 | 10 | 0.694 | 0.706 | mux2i_4_Y_026 at 0.0281727 ns |
| ss | xnor2_1 | A->Y | rise | kit | 52 | 10 | 0.252 | 0.323 | xnor2_1_Y_024 at 0.0281727 ns |
| ss | xnor2_1 | B->Y | rise | kit | 52 | 10 | 0.253 | 0.325 | xnor2_1_Y_024 at 0.629961 ns |
| ss | xnor2_1 | A->Y | fall | kit | 52 | 3 | 0.761 | 0.765 | xnor2_1_Y_018 at 0.0281727 ns |
| ss | xnor2_1 | B->Y | fall | kit | 52 | 3 | 0.787 | 0.794 | xnor2_1_Y_018 at 0.0281727 ns |
| ss | fa_1 | A->COUT | rise | own | 42 | 17 | 0.252 | 0.256 | fa_1_COUT_008 at 0.0281727 ns |
| ss | fa_1 | A->COUT | rise | kit | 42 | 17 | 0.252 | 0.256 | fa_1_COUT_008 at 0.0281727 ns |
| ss | fa_1 | B->COUT | rise | own | 42 | 18 | 0.253 | 0.256 | fa_1_COUT_008 at 0.0281727 ns |
| ss | fa_1 | B->COUT | rise | kit | 42 | 18 | 0.253 | 0.256 | fa_1_COUT_008 at 0.0281727 ns |
| ss | fa_1 | CIN->COUT | rise | own | 42 | 18 | 0.252 | 0.256 | fa_1_COUT_008 at 0.0281727 ns |
| ss | fa_1 | CIN->COUT | rise | kit | 42 | 18 | 0.252 | 0.256 | fa_1_COUT_008 at 0.0281727 ns |
| ss | fa_1 | A->COUT | fall | own | 34 | 2 | 0.418 | 0.495 | fa_1_COUT_026 at 1.20237 ns |
| ss | fa_1 | A->COUT | fall | kit | 34 | 1 | 0.495 | 0.5 | fa_1_COUT_026 at 0.0281727 ns |
| ss | fa_1 | B->COUT | fall | own | 34 | 2 | 0.417 | 0.496 | fa_1_COUT_026 at 1.20237 ns |
| ss | fa_1 | B->COUT | fall | kit | 34 | 1 | 0.496 | 0.499 | fa_1_COUT_026 at 0.0281727 ns |
| ss | fa_1 | CIN->COUT | fall | own | 34 | 2 | 0.416 | 0.495 | fa_1_COUT_026 at 1.20237 ns |
| ss | fa_1 | CIN->COUT | fall | kit | 34 | 1 | 0.495 | 0.498 | fa_1_COUT_026 at 0.0281727 ns |
| ss | fa_1 | A->SUM | rise | own | 84 | 23 | 0.189 | 0.254 | fa_1_SUM_023 at 0.629961 ns |
| ss | fa_1 | A->SUM | rise | kit | 84 | 24 | 0.189 | 0.254 | fa_1_SUM_023 at 0.629961 ns |
| ss | fa_1 | B->SUM | rise | own | 84 | 21 | 0.189 | 0.254 | fa_1_SUM_023 at 1.20237 ns |
| ss | fa_1 | B->SUM | rise | kit | 84 | 21 | 0.254 | 0.254 | fa_1_SUM_023 at 0.0281727 ns |
| ss | fa_1 | CIN->SUM | rise | own | 84 | 23 | 0.195 | 0.254 | fa_1_SUM_023 at 1.20237 ns |
| ss | fa_1 | CIN->SUM | rise | kit | 84 | 22 | 0.254 | 0.254 | fa_1_SUM_023 at 0.0281727 ns |
| ss | fa_1 | A->SUM | fall | own | 68 | 3 | 0.473 | 0.478 | fa_1_SUM_023 at 0.0281727 ns |
| ss | fa_1 | A->SUM | fall | kit | 68 | 0 | at least 3.92 |  |  |
| ss | fa_1 | B->SUM | fall | own | 68 | 3 | 0.472 | 0.476 | fa_1_SUM_023 at 0.0281727 ns |
| ss | fa_1 | B->SUM | fall | kit | 68 | 0 | at least 3.9 |  |  |
| ss | fa_1 | CIN->SUM | fall | own | 68 | 3 | 0.473 | 0.477 | fa_1_SUM_023 at 0.0281727 ns |
| ss | fa_1 | CIN->SUM | fall | kit | 68 | 0 | at least 3.9 |  |  |
| ss | clkbuf_8 | A->X | rise | kit | 40 | 14 | 0.302 | 0.856 | clkbuf_8_X_024 at 0.0281727 ns |
| ss | clkbuf_8 | A->X | fall | kit | 34 | 9 | 0.414 | 0.416 | clkbuf_8_X_021 at 0.0281727 ns |
| ss | inv_1 | A->Y | rise | kit | 40 | 25 | 0.188 | 0.22 | inv_1_Y_022 at 0.0281727 ns |
| ss | inv_1 | A->Y | fall | kit | 36 | 15 | 0.568 | 0.571 | inv_1_Y_023 at 0.629961 ns |
| ss | buf_1 | A->X | rise | own | 34 | 8 | 0.196 | 0.383 | buf_1_X_025 at 1.20237 ns |
| ss | buf_1 | A->X | rise | kit | 34 | 8 | 0.196 | 0.383 | buf_1_X_025 at 1.20237 ns |
| ss | buf_1 | A->X | fall | own | 34 | 10 | 0.196 | 0.198 | buf_1_X_028 at 0.0281727 ns |
| ss | buf_1 | A->X | fall | kit | 34 | 6 | 1.64 | 1.65 | buf_1_X_020 at 0.0281727 ns |
| ss | nand2_1 | A->Y | rise | own | 40 | 12 | 0.388 | 0.447 | nand2_1_Y_012 at 0.0281727 ns |
| ss | nand2_1 | A->Y | rise | kit | 40 | 12 | 0.388 | 0.447 | nand2_1_Y_012 at 0.0281727 ns |
| ss | nand2_1 | B->Y | rise | own | 40 | 12 | 0.405 | 0.447 | nand2_1_Y_012 at 0.0281727 ns |
| ss | nand2_1 | B->Y | rise | kit | 40 | 12 | 0.405 | 0.447 | nand2_1_Y_012 at 0.0281727 ns |
| ss | nand2_1 | A->Y | fall | own | 40 | 15 | 0.298 | 0.382 | nand2_1_Y_011 at 1.20237 ns |
| ss | nand2_1 | A->Y | fall | kit | 40 | 11 | 0.658 | 1.7 | nand2_1_Y_019 at 1.20237 ns |
| ss | nand2_1 | B->Y | fall | own | 40 | 14 | 0.344 | 0.441 | nand2_1_Y_011 at 1.20237 ns |
| ss | nand2_1 | B->Y | fall | kit | 40 | 12 | 1.68 | 1.78 | nand2_1_Y_019 at 0.0281727 ns |

## 3. Error histograms

The histograms count the points of each cell and class by their total and resistive error in %. A bin holds its lower edge and not its upper one. One sheet of each corner and table source draws them.

![tt, own tables](verdict_tt_own.svg)

![tt, kit tables](verdict_tt_kit.svg)

![ss, own tables](verdict_ss_own.svg)

![ss, kit tables](verdict_ss_kit.svg)

At tt with the own tables, the total error of each cell and class falls in these bins (percent).

| cell | class | < -100 | -100 to -50 | -50 to -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to 0 | 0 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | 20 to 50 | 50 to 100 | >= 100 | points |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| nand3_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 3 | 18 | 45 | 0 | 9 | 9 | 0 | 0 | 0 | 84 |
| nand3_1 | moderate | 0 | 0 | 6 | 6 | 8 | 10 | 13 | 22 | 1 | 1 | 5 | 0 | 0 | 0 | 72 |
| nand3_1 | shielded | 0 | 0 | 0 | 9 | 33 | 5 | 5 | 5 | 4 | 6 | 5 | 0 | 0 | 0 | 72 |
| nand3_1 | strongly-shielded | 0 | 0 | 0 | 0 | 1 | 3 | 1 | 1 | 8 | 5 | 5 | 8 | 16 | 0 | 48 |
| a221oi_2 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 67 | 94 | 10 | 7 | 2 | 0 | 0 | 0 | 180 |
| a221oi_2 | moderate | 0 | 0 | 3 | 12 | 22 | 5 | 39 | 55 | 14 | 0 | 0 | 0 | 0 | 0 | 150 |
| a221oi_2 | shielded | 0 | 0 | 0 | 10 | 23 | 70 | 22 | 25 | 30 | 14 | 6 | 0 | 0 | 0 | 200 |
| a221oi_2 | strongly-shielded | 0 | 0 | 1 | 10 | 20 | 3 | 2 | 6 | 9 | 18 | 27 | 3 | 1 | 0 | 100 |
| xnor2_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 32 | 86 | 10 | 0 | 0 | 0 | 0 | 0 | 128 |
| xnor2_1 | moderate | 0 | 0 | 0 | 2 | 3 | 13 | 19 | 30 | 5 | 0 | 0 | 0 | 0 | 0 | 72 |
| xnor2_1 | shielded | 0 | 0 | 2 | 20 | 51 | 23 | 15 | 12 | 11 | 8 | 9 | 1 | 0 | 0 | 152 |
| xnor2_1 | strongly-shielded | 0 | 0 | 0 | 0 | 8 | 14 | 4 | 2 | 6 | 14 | 20 | 12 | 0 | 0 | 80 |
| fa_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 6 | 146 | 48 | 13 | 9 | 0 | 0 | 0 | 0 | 222 |
| fa_1 | moderate | 0 | 0 | 6 | 7 | 33 | 46 | 102 | 46 | 0 | 0 | 0 | 0 | 0 | 0 | 240 |
| fa_1 | shielded | 0 | 0 | 0 | 18 | 41 | 109 | 60 | 42 | 8 | 7 | 3 | 0 | 0 | 0 | 288 |
| fa_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 6 | 44 | 34 | 9 | 67 | 59 | 39 | 0 | 0 | 258 |
| clkbuf_8 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 23 | 1 | 0 | 0 | 0 | 0 | 0 | 24 |
| clkbuf_8 | moderate | 0 | 0 | 0 | 3 | 5 | 3 | 9 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 20 |
| clkbuf_8 | shielded | 0 | 0 | 2 | 3 | 7 | 2 | 3 | 3 | 2 | 1 | 2 | 1 | 0 | 0 | 26 |
| clkbuf_8 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 5 | 7 | 8 | 8 | 0 | 0 | 30 |
| inv_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 10 | 7 | 5 | 0 | 0 | 0 | 0 | 0 | 22 |
| inv_1 | moderate | 0 | 0 | 1 | 1 | 4 | 4 | 7 | 2 | 2 | 1 | 0 | 0 | 0 | 0 | 22 |
| inv_1 | shielded | 0 | 1 | 1 | 6 | 11 | 3 | 1 | 2 | 1 | 2 | 2 | 0 | 0 | 0 | 30 |
| inv_1 | strongly-shielded | 0 | 0 | 0 | 2 | 2 | 1 | 1 | 1 | 2 | 1 | 1 | 4 | 5 | 0 | 20 |
| buf_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 10 | 14 | 3 | 1 | 0 | 0 | 0 | 0 | 28 |
| buf_1 | moderate | 0 | 0 | 4 | 3 | 6 | 7 | 6 | 1 | 2 | 1 | 0 | 0 | 0 | 0 | 30 |
| buf_1 | shielded | 0 | 0 | 1 | 4 | 7 | 1 | 6 | 1 | 2 | 3 | 5 | 0 | 0 | 0 | 30 |
| buf_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 4 | 3 | 4 | 8 | 1 | 0 | 22 |
| nand2_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 2 | 14 | 24 | 4 | 2 | 2 | 0 | 0 | 0 | 48 |
| nand2_1 | moderate | 0 | 0 | 0 | 2 | 4 | 6 | 14 | 9 | 7 | 4 | 2 | 0 | 0 | 0 | 48 |
| nand2_1 | shielded | 0 | 0 | 0 | 5 | 15 | 6 | 0 | 3 | 1 | 0 | 4 | 1 | 1 | 0 | 36 |
| nand2_1 | strongly-shielded | 0 | 0 | 0 | 1 | 4 | 14 | 6 | 5 | 9 | 6 | 1 | 21 | 23 | 2 | 92 |

At tt with the own tables, the resistive error of each cell and class falls in these bins (percent).

| cell | class | < -100 | -100 to -50 | -50 to -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to 0 | 0 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | 20 to 50 | 50 to 100 | >= 100 | points |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| nand3_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 31 | 53 | 0 | 0 | 0 | 0 | 0 | 0 | 84 |
| nand3_1 | moderate | 0 | 0 | 12 | 12 | 6 | 15 | 27 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 72 |
| nand3_1 | shielded | 0 | 0 | 0 | 11 | 29 | 7 | 6 | 6 | 2 | 6 | 5 | 0 | 0 | 0 | 72 |
| nand3_1 | strongly-shielded | 0 | 0 | 0 | 0 | 1 | 3 | 1 | 1 | 7 | 6 | 5 | 8 | 16 | 0 | 48 |
| a221oi_2 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 42 | 138 | 0 | 0 | 0 | 0 | 0 | 0 | 180 |
| a221oi_2 | moderate | 0 | 0 | 3 | 16 | 21 | 7 | 82 | 21 | 0 | 0 | 0 | 0 | 0 | 0 | 150 |
| a221oi_2 | shielded | 0 | 0 | 0 | 14 | 32 | 64 | 33 | 23 | 17 | 10 | 7 | 0 | 0 | 0 | 200 |
| a221oi_2 | strongly-shielded | 0 | 0 | 1 | 16 | 15 | 5 | 1 | 4 | 9 | 18 | 27 | 3 | 1 | 0 | 100 |
| xnor2_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 71 | 57 | 0 | 0 | 0 | 0 | 0 | 0 | 128 |
| xnor2_1 | moderate | 0 | 0 | 0 | 8 | 10 | 15 | 37 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 72 |
| xnor2_1 | shielded | 0 | 0 | 2 | 26 | 47 | 21 | 14 | 12 | 12 | 8 | 9 | 1 | 0 | 0 | 152 |
| xnor2_1 | strongly-shielded | 0 | 0 | 0 | 0 | 8 | 14 | 4 | 2 | 6 | 14 | 19 | 13 | 0 | 0 | 80 |
| fa_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 195 | 27 | 0 | 0 | 0 | 0 | 0 | 0 | 222 |
| fa_1 | moderate | 0 | 0 | 6 | 18 | 34 | 72 | 110 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 240 |
| fa_1 | shielded | 0 | 0 | 0 | 18 | 52 | 113 | 49 | 35 | 11 | 7 | 3 | 0 | 0 | 0 | 288 |
| fa_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 6 | 43 | 35 | 8 | 67 | 59 | 40 | 0 | 0 | 258 |
| clkbuf_8 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 24 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 24 |
| clkbuf_8 | moderate | 0 | 0 | 0 | 3 | 5 | 2 | 10 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 20 |
| clkbuf_8 | shielded | 0 | 0 | 2 | 3 | 7 | 2 | 3 | 2 | 3 | 1 | 2 | 1 | 0 | 0 | 26 |
| clkbuf_8 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 4 | 9 | 7 | 9 | 0 | 0 | 30 |
| inv_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 18 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 22 |
| inv_1 | moderate | 0 | 0 | 1 | 2 | 7 | 3 | 9 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 22 |
| inv_1 | shielded | 0 | 1 | 3 | 6 | 10 | 5 | 1 | 1 | 0 | 1 | 2 | 0 | 0 | 0 | 30 |
| inv_1 | strongly-shielded | 0 | 0 | 0 | 2 | 2 | 1 | 1 | 2 | 0 | 2 | 1 | 4 | 5 | 0 | 20 |
| buf_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 26 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 28 |
| buf_1 | moderate | 0 | 0 | 4 | 5 | 5 | 10 | 6 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 30 |
| buf_1 | shielded | 0 | 0 | 1 | 5 | 6 | 1 | 6 | 2 | 2 | 2 | 5 | 0 | 0 | 0 | 30 |
| buf_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 2 | 5 | 4 | 8 | 1 | 0 | 22 |
| nand2_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 21 | 27 | 0 | 0 | 0 | 0 | 0 | 0 | 48 |
| nand2_1 | moderate | 0 | 0 | 0 | 7 | 7 | 14 | 20 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 48 |
| nand2_1 | shielded | 0 | 0 | 0 | 3 | 15 | 8 | 1 | 3 | 0 | 0 | 4 | 1 | 1 | 0 | 36 |
| nand2_1 | strongly-shielded | 0 | 0 | 0 | 1 | 3 | 10 | 10 | 4 | 9 | 8 | 1 | 21 | 25 | 0 | 92 |

At tt with the kit tables, the total error of each cell and class falls in these bins (percent).

| cell | class | < -100 | -100 to -50 | -50 to -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to 0 | 0 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | 20 to 50 | 50 to 100 | >= 100 | points |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| nand3_1 | near-lumped | 0 | 0 | 0 | 16 | 39 | 11 | 1 | 8 | 8 | 1 | 0 | 0 | 0 | 0 | 84 |
| nand3_1 | moderate | 0 | 0 | 16 | 33 | 12 | 4 | 1 | 1 | 5 | 0 | 0 | 0 | 0 | 0 | 72 |
| nand3_1 | shielded | 0 | 0 | 14 | 41 | 9 | 3 | 0 | 1 | 2 | 2 | 0 | 0 | 0 | 0 | 72 |
| nand3_1 | strongly-shielded | 0 | 0 | 0 | 4 | 7 | 6 | 2 | 2 | 0 | 2 | 8 | 8 | 9 | 0 | 48 |
| a221oi_2 | near-lumped | 0 | 0 | 1 | 7 | 24 | 32 | 54 | 5 | 26 | 31 | 0 | 0 | 0 | 0 | 180 |
| a221oi_2 | moderate | 0 | 0 | 2 | 38 | 46 | 13 | 18 | 9 | 10 | 12 | 2 | 0 | 0 | 0 | 150 |
| a221oi_2 | shielded | 0 | 0 | 8 | 56 | 41 | 22 | 12 | 9 | 20 | 22 | 8 | 2 | 0 | 0 | 200 |
| a221oi_2 | strongly-shielded | 0 | 0 | 22 | 17 | 7 | 0 | 2 | 4 | 11 | 11 | 16 | 9 | 1 | 0 | 100 |
| mux2i_4 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 5 | 8 | 27 | 94 | 0 | 0 | 136 |
| mux2i_4 | moderate | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 11 | 11 | 25 | 26 | 71 | 0 | 0 | 144 |
| mux2i_4 | shielded | 0 | 0 | 0 | 0 | 0 | 2 | 4 | 7 | 2 | 20 | 27 | 47 | 11 | 0 | 120 |
| mux2i_4 | strongly-shielded | 0 | 0 | 0 | 0 | 2 | 4 | 2 | 5 | 2 | 7 | 24 | 30 | 16 | 4 | 96 |
| xnor2_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 10 | 76 | 24 | 18 | 0 | 0 | 0 | 0 | 0 | 128 |
| xnor2_1 | moderate | 0 | 0 | 0 | 4 | 7 | 21 | 22 | 15 | 3 | 0 | 0 | 0 | 0 | 0 | 72 |
| xnor2_1 | shielded | 0 | 0 | 2 | 41 | 48 | 17 | 11 | 10 | 7 | 3 | 11 | 2 | 0 | 0 | 152 |
| xnor2_1 | strongly-shielded | 0 | 0 | 0 | 1 | 15 | 8 | 4 | 4 | 11 | 5 | 20 | 12 | 0 | 0 | 80 |
| fa_1 | near-lumped | 0 | 0 | 0 | 75 | 68 | 45 | 16 | 10 | 8 | 0 | 0 | 0 | 0 | 0 | 222 |
| fa_1 | moderate | 0 | 0 | 26 | 102 | 47 | 52 | 12 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 240 |
| fa_1 | shielded | 0 | 0 | 22 | 133 | 103 | 23 | 4 | 0 | 1 | 2 | 0 | 0 | 0 | 0 | 288 |
| fa_1 | strongly-shielded | 0 | 0 | 0 | 2 | 67 | 78 | 25 | 17 | 20 | 20 | 23 | 6 | 0 | 0 | 258 |
| clkbuf_8 | near-lumped | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 2 | 6 | 4 | 6 | 4 | 0 | 0 | 24 |
| clkbuf_8 | moderate | 0 | 0 | 0 | 0 | 0 | 6 | 3 | 1 | 3 | 0 | 5 | 2 | 0 | 0 | 20 |
| clkbuf_8 | shielded | 0 | 0 | 0 | 3 | 1 | 3 | 3 | 0 | 0 | 5 | 5 | 5 | 1 | 0 | 26 |
| clkbuf_8 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 2 | 4 | 0 | 9 | 10 | 3 | 0 | 30 |
| inv_1 | near-lumped | 0 | 0 | 9 | 5 | 0 | 0 | 0 | 2 | 0 | 5 | 1 | 0 | 0 | 0 | 22 |
| inv_1 | moderate | 0 | 1 | 13 | 0 | 0 | 0 | 1 | 2 | 2 | 2 | 0 | 1 | 0 | 0 | 22 |
| inv_1 | shielded | 0 | 1 | 13 | 3 | 5 | 2 | 0 | 1 | 0 | 2 | 3 | 0 | 0 | 0 | 30 |
| inv_1 | strongly-shielded | 0 | 0 | 3 | 3 | 2 | 2 | 1 | 0 | 0 | 0 | 1 | 6 | 2 | 0 | 20 |
| buf_1 | near-lumped | 0 | 0 | 0 | 14 | 3 | 6 | 3 | 1 | 0 | 1 | 0 | 0 | 0 | 0 | 28 |
| buf_1 | moderate | 0 | 1 | 10 | 16 | 3 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 30 |
| buf_1 | shielded | 0 | 0 | 7 | 13 | 8 | 1 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 30 |
| buf_1 | strongly-shielded | 0 | 0 | 0 | 1 | 5 | 3 | 0 | 1 | 0 | 4 | 4 | 4 | 0 | 0 | 22 |
| nand2_1 | near-lumped | 0 | 0 | 0 | 24 | 4 | 10 | 6 | 1 | 0 | 3 | 0 | 0 | 0 | 0 | 48 |
| nand2_1 | moderate | 0 | 0 | 10 | 23 | 4 | 4 | 3 | 1 | 3 | 0 | 0 | 0 | 0 | 0 | 48 |
| nand2_1 | shielded | 0 | 0 | 11 | 16 | 5 | 0 | 0 | 0 | 0 | 2 | 0 | 2 | 0 | 0 | 36 |
| nand2_1 | strongly-shielded | 0 | 0 | 2 | 30 | 6 | 3 | 2 | 3 | 3 | 1 | 9 | 22 | 11 | 0 | 92 |

At tt with the kit tables, the resistive error of each cell and class falls in these bins (percent).

| cell | class | < -100 | -100 to -50 | -50 to -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to 0 | 0 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | 20 to 50 | 50 to 100 | >= 100 | points |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| nand3_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 62 | 22 | 0 | 0 | 0 | 0 | 0 | 0 | 84 |
| nand3_1 | moderate | 0 | 0 | 12 | 13 | 16 | 13 | 18 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 72 |
| nand3_1 | shielded | 0 | 0 | 0 | 17 | 33 | 8 | 2 | 6 | 1 | 1 | 4 | 0 | 0 | 0 | 72 |
| nand3_1 | strongly-shielded | 0 | 0 | 0 | 0 | 1 | 4 | 0 | 1 | 8 | 5 | 5 | 9 | 15 | 0 | 48 |
| a221oi_2 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 52 | 128 | 0 | 0 | 0 | 0 | 0 | 0 | 180 |
| a221oi_2 | moderate | 0 | 0 | 2 | 15 | 21 | 9 | 80 | 23 | 0 | 0 | 0 | 0 | 0 | 0 | 150 |
| a221oi_2 | shielded | 0 | 0 | 0 | 15 | 35 | 55 | 37 | 23 | 14 | 14 | 7 | 0 | 0 | 0 | 200 |
| a221oi_2 | strongly-shielded | 0 | 0 | 1 | 20 | 11 | 9 | 1 | 2 | 7 | 19 | 26 | 3 | 1 | 0 | 100 |
| mux2i_4 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 129 | 7 | 0 | 0 | 0 | 0 | 0 | 136 |
| mux2i_4 | moderate | 0 | 0 | 0 | 0 | 0 | 9 | 25 | 60 | 48 | 2 | 0 | 0 | 0 | 0 | 144 |
| mux2i_4 | shielded | 0 | 0 | 0 | 0 | 5 | 11 | 19 | 18 | 25 | 22 | 14 | 6 | 0 | 0 | 120 |
| mux2i_4 | strongly-shielded | 0 | 0 | 0 | 2 | 2 | 5 | 7 | 9 | 17 | 20 | 17 | 9 | 8 | 0 | 96 |
| xnor2_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 77 | 51 | 0 | 0 | 0 | 0 | 0 | 0 | 128 |
| xnor2_1 | moderate | 0 | 0 | 0 | 6 | 12 | 17 | 36 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 72 |
| xnor2_1 | shielded | 0 | 0 | 2 | 25 | 53 | 16 | 13 | 13 | 12 | 7 | 10 | 1 | 0 | 0 | 152 |
| xnor2_1 | strongly-shielded | 0 | 0 | 0 | 0 | 12 | 10 | 4 | 2 | 6 | 14 | 20 | 12 | 0 | 0 | 80 |
| fa_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 181 | 41 | 0 | 0 | 0 | 0 | 0 | 0 | 222 |
| fa_1 | moderate | 0 | 0 | 6 | 36 | 35 | 70 | 93 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 240 |
| fa_1 | shielded | 0 | 0 | 0 | 29 | 67 | 101 | 51 | 26 | 8 | 3 | 3 | 0 | 0 | 0 | 288 |
| fa_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 12 | 50 | 22 | 14 | 66 | 56 | 38 | 0 | 0 | 258 |
| clkbuf_8 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 6 | 18 | 0 | 0 | 0 | 0 | 0 | 0 | 24 |
| clkbuf_8 | moderate | 0 | 0 | 0 | 0 | 3 | 2 | 10 | 5 | 0 | 0 | 0 | 0 | 0 | 0 | 20 |
| clkbuf_8 | shielded | 0 | 0 | 1 | 2 | 2 | 7 | 1 | 4 | 3 | 2 | 3 | 1 | 0 | 0 | 26 |
| clkbuf_8 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 3 | 9 | 6 | 11 | 0 | 0 | 30 |
| inv_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 1 | 17 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 22 |
| inv_1 | moderate | 0 | 0 | 5 | 2 | 4 | 2 | 6 | 3 | 0 | 0 | 0 | 0 | 0 | 0 | 22 |
| inv_1 | shielded | 0 | 1 | 1 | 11 | 9 | 2 | 2 | 1 | 1 | 0 | 2 | 0 | 0 | 0 | 30 |
| inv_1 | strongly-shielded | 0 | 0 | 0 | 2 | 3 | 1 | 0 | 2 | 1 | 1 | 1 | 3 | 6 | 0 | 20 |
| buf_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 26 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 28 |
| buf_1 | moderate | 0 | 0 | 4 | 8 | 9 | 4 | 5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 30 |
| buf_1 | shielded | 0 | 0 | 3 | 7 | 2 | 3 | 7 | 0 | 3 | 4 | 1 | 0 | 0 | 0 | 30 |
| buf_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 2 | 5 | 4 | 8 | 1 | 0 | 22 |
| nand2_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 33 | 15 | 0 | 0 | 0 | 0 | 0 | 0 | 48 |
| nand2_1 | moderate | 0 | 0 | 4 | 8 | 12 | 12 | 12 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 48 |
| nand2_1 | shielded | 0 | 0 | 2 | 6 | 19 | 3 | 0 | 0 | 0 | 1 | 3 | 2 | 0 | 0 | 36 |
| nand2_1 | strongly-shielded | 0 | 0 | 0 | 1 | 5 | 13 | 7 | 4 | 11 | 4 | 2 | 22 | 23 | 0 | 92 |

At ss with the own tables, the total error of each cell and class falls in these bins (percent).

| cell | class | < -100 | -100 to -50 | -50 to -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to 0 | 0 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | 20 to 50 | 50 to 100 | >= 100 | points |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| nand3_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 26 | 6 | 9 | 6 | 0 | 0 | 0 | 48 |
| nand3_1 | moderate | 0 | 0 | 0 | 4 | 5 | 0 | 11 | 22 | 6 | 6 | 0 | 0 | 0 | 0 | 54 |
| nand3_1 | shielded | 0 | 0 | 0 | 11 | 26 | 5 | 4 | 1 | 1 | 4 | 2 | 0 | 0 | 0 | 54 |
| nand3_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| fa_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 44 | 97 | 3 | 0 | 0 | 0 | 0 | 0 | 144 |
| fa_1 | moderate | 0 | 0 | 0 | 6 | 9 | 40 | 107 | 12 | 0 | 0 | 0 | 0 | 0 | 0 | 174 |
| fa_1 | shielded | 0 | 0 | 0 | 6 | 22 | 91 | 23 | 6 | 35 | 18 | 3 | 0 | 0 | 0 | 204 |
| fa_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 3 | 25 | 38 | 43 | 27 | 23 | 3 | 0 | 0 | 162 |
| buf_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 10 | 7 | 1 | 0 | 0 | 0 | 0 | 18 |
| buf_1 | moderate | 0 | 0 | 0 | 2 | 3 | 2 | 10 | 3 | 1 | 1 | 0 | 0 | 0 | 0 | 22 |
| buf_1 | shielded | 0 | 0 | 0 | 1 | 3 | 4 | 7 | 1 | 2 | 1 | 1 | 0 | 0 | 0 | 20 |
| buf_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 3 | 0 | 4 | 0 | 0 | 0 | 8 |
| nand2_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 3 | 21 | 8 | 0 | 0 | 0 | 0 | 0 | 32 |
| nand2_1 | moderate | 0 | 0 | 0 | 2 | 0 | 2 | 2 | 12 | 12 | 6 | 0 | 0 | 0 | 0 | 36 |
| nand2_1 | shielded | 0 | 0 | 0 | 4 | 8 | 17 | 0 | 1 | 0 | 1 | 8 | 9 | 0 | 0 | 48 |
| nand2_1 | strongly-shielded | 0 | 0 | 0 | 0 | 2 | 7 | 6 | 5 | 1 | 1 | 0 | 20 | 2 | 0 | 44 |

At ss with the own tables, the resistive error of each cell and class falls in these bins (percent).

| cell | class | < -100 | -100 to -50 | -50 to -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to 0 | 0 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | 20 to 50 | 50 to 100 | >= 100 | points |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| nand3_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 11 | 37 | 0 | 0 | 0 | 0 | 0 | 0 | 48 |
| nand3_1 | moderate | 0 | 0 | 0 | 7 | 8 | 12 | 25 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 54 |
| nand3_1 | shielded | 0 | 0 | 0 | 11 | 26 | 8 | 1 | 1 | 1 | 4 | 2 | 0 | 0 | 0 | 54 |
| nand3_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| fa_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 131 | 13 | 0 | 0 | 0 | 0 | 0 | 0 | 144 |
| fa_1 | moderate | 0 | 0 | 0 | 10 | 15 | 65 | 84 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 174 |
| fa_1 | shielded | 0 | 0 | 0 | 9 | 26 | 81 | 26 | 6 | 34 | 17 | 5 | 0 | 0 | 0 | 204 |
| fa_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 24 | 35 | 50 | 26 | 24 | 3 | 0 | 0 | 162 |
| buf_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 15 | 3 | 0 | 0 | 0 | 0 | 0 | 0 | 18 |
| buf_1 | moderate | 0 | 0 | 1 | 3 | 3 | 4 | 10 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 22 |
| buf_1 | shielded | 0 | 0 | 0 | 2 | 3 | 3 | 6 | 2 | 2 | 1 | 1 | 0 | 0 | 0 | 20 |
| buf_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 4 | 0 | 4 | 0 | 0 | 0 | 8 |
| nand2_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 9 | 23 | 0 | 0 | 0 | 0 | 0 | 0 | 32 |
| nand2_1 | moderate | 0 | 0 | 0 | 2 | 0 | 10 | 22 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 36 |
| nand2_1 | shielded | 0 | 0 | 0 | 4 | 6 | 18 | 1 | 1 | 0 | 1 | 9 | 8 | 0 | 0 | 48 |
| nand2_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 4 | 6 | 7 | 4 | 1 | 0 | 20 | 2 | 0 | 44 |

At ss with the kit tables, the total error of each cell and class falls in these bins (percent).

| cell | class | < -100 | -100 to -50 | -50 to -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to 0 | 0 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | 20 to 50 | 50 to 100 | >= 100 | points |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| nand3_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 4 | 3 | 3 | 6 | 4 | 4 | 24 | 0 | 0 | 48 |
| nand3_1 | moderate | 0 | 0 | 0 | 0 | 6 | 4 | 4 | 2 | 3 | 3 | 4 | 28 | 0 | 0 | 54 |
| nand3_1 | shielded | 0 | 0 | 0 | 14 | 5 | 4 | 0 | 0 | 1 | 3 | 10 | 17 | 0 | 0 | 54 |
| nand3_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| a221oi_2 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 2 | 0 | 19 | 81 | 17 | 0 | 0 | 120 |
| a221oi_2 | moderate | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 3 | 4 | 24 | 51 | 38 | 0 | 0 | 120 |
| a221oi_2 | shielded | 0 | 0 | 0 | 0 | 0 | 0 | 3 | 2 | 7 | 20 | 39 | 29 | 0 | 0 | 100 |
| a221oi_2 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 14 | 25 | 1 | 0 | 40 |
| mux2i_4 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 7 | 83 | 6 | 0 | 96 |
| mux2i_4 | moderate | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 10 | 40 | 14 | 0 | 64 |
| mux2i_4 | shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 24 | 49 | 31 | 0 | 104 |
| mux2i_4 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 7 | 31 | 26 | 0 | 64 |
| xnor2_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 11 | 29 | 24 | 0 | 0 | 64 |
| xnor2_1 | moderate | 0 | 0 | 0 | 0 | 1 | 1 | 1 | 1 | 1 | 16 | 32 | 27 | 0 | 0 | 80 |
| xnor2_1 | shielded | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 2 | 10 | 15 | 14 | 22 | 0 | 0 | 64 |
| xnor2_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| fa_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 16 | 36 | 20 | 37 | 35 | 0 | 0 | 144 |
| fa_1 | moderate | 0 | 0 | 0 | 4 | 8 | 3 | 5 | 26 | 38 | 18 | 44 | 28 | 0 | 0 | 174 |
| fa_1 | shielded | 0 | 0 | 0 | 2 | 11 | 11 | 7 | 11 | 21 | 45 | 91 | 5 | 0 | 0 | 204 |
| fa_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 15 | 95 | 52 | 0 | 0 | 162 |
| clkbuf_8 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 3 | 11 | 6 | 0 | 0 | 20 |
| clkbuf_8 | moderate | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 5 | 5 | 6 | 0 | 0 | 16 |
| clkbuf_8 | shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 4 | 14 | 2 | 0 | 20 |
| clkbuf_8 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 10 | 4 | 2 | 0 | 18 |
| inv_1 | near-lumped | 0 | 0 | 0 | 10 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 8 | 0 | 0 | 18 |
| inv_1 | moderate | 0 | 1 | 6 | 3 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 8 | 0 | 0 | 18 |
| inv_1 | shielded | 0 | 0 | 5 | 6 | 1 | 0 | 0 | 0 | 1 | 0 | 3 | 6 | 2 | 0 | 24 |
| inv_1 | strongly-shielded | 0 | 0 | 0 | 1 | 1 | 1 | 0 | 1 | 1 | 1 | 0 | 6 | 2 | 2 | 16 |
| buf_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 3 | 4 | 5 | 4 | 2 | 0 | 0 | 18 |
| buf_1 | moderate | 0 | 0 | 0 | 1 | 1 | 4 | 1 | 0 | 3 | 2 | 6 | 4 | 0 | 0 | 22 |
| buf_1 | shielded | 0 | 0 | 0 | 0 | 3 | 1 | 1 | 4 | 0 | 4 | 5 | 2 | 0 | 0 | 20 |
| buf_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 3 | 1 | 0 | 0 | 0 | 4 | 0 | 0 | 8 |
| nand2_1 | near-lumped | 0 | 0 | 0 | 2 | 2 | 8 | 4 | 0 | 0 | 0 | 1 | 15 | 0 | 0 | 32 |
| nand2_1 | moderate | 0 | 0 | 0 | 6 | 2 | 7 | 3 | 0 | 2 | 0 | 0 | 16 | 0 | 0 | 36 |
| nand2_1 | shielded | 0 | 0 | 0 | 16 | 0 | 0 | 0 | 1 | 0 | 3 | 11 | 11 | 6 | 0 | 48 |
| nand2_1 | strongly-shielded | 0 | 0 | 0 | 6 | 2 | 0 | 0 | 0 | 0 | 0 | 7 | 15 | 12 | 2 | 44 |

At ss with the kit tables, the resistive error of each cell and class falls in these bins (percent).

| cell | class | < -100 | -100 to -50 | -50 to -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to 0 | 0 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | 20 to 50 | 50 to 100 | >= 100 | points |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| nand3_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 6 | 42 | 0 | 0 | 0 | 0 | 0 | 0 | 48 |
| nand3_1 | moderate | 0 | 0 | 0 | 2 | 3 | 6 | 16 | 16 | 11 | 0 | 0 | 0 | 0 | 0 | 54 |
| nand3_1 | shielded | 0 | 0 | 0 | 4 | 10 | 19 | 3 | 1 | 8 | 4 | 5 | 0 | 0 | 0 | 54 |
| nand3_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| a221oi_2 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 120 | 0 | 0 | 0 | 0 | 0 | 0 | 120 |
| a221oi_2 | moderate | 0 | 0 | 0 | 0 | 2 | 7 | 34 | 75 | 2 | 0 | 0 | 0 | 0 | 0 | 120 |
| a221oi_2 | shielded | 0 | 0 | 0 | 0 | 10 | 27 | 29 | 19 | 10 | 0 | 5 | 0 | 0 | 0 | 100 |
| a221oi_2 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 11 | 8 | 1 | 4 | 9 | 4 | 3 | 0 | 0 | 40 |
| mux2i_4 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 92 | 4 | 0 | 0 | 0 | 0 | 0 | 96 |
| mux2i_4 | moderate | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 23 | 34 | 6 | 1 | 0 | 0 | 0 | 64 |
| mux2i_4 | shielded | 0 | 0 | 0 | 0 | 2 | 6 | 11 | 28 | 17 | 26 | 14 | 0 | 0 | 0 | 104 |
| mux2i_4 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 1 | 3 | 9 | 11 | 9 | 20 | 11 | 0 | 0 | 64 |
| xnor2_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 62 | 0 | 0 | 0 | 0 | 0 | 0 | 64 |
| xnor2_1 | moderate | 0 | 0 | 0 | 2 | 6 | 8 | 31 | 31 | 2 | 0 | 0 | 0 | 0 | 0 | 80 |
| xnor2_1 | shielded | 0 | 0 | 0 | 0 | 12 | 21 | 9 | 9 | 7 | 6 | 0 | 0 | 0 | 0 | 64 |
| xnor2_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| fa_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 58 | 86 | 0 | 0 | 0 | 0 | 0 | 0 | 144 |
| fa_1 | moderate | 0 | 0 | 0 | 9 | 13 | 24 | 90 | 38 | 0 | 0 | 0 | 0 | 0 | 0 | 174 |
| fa_1 | shielded | 0 | 0 | 0 | 6 | 16 | 47 | 71 | 6 | 34 | 18 | 6 | 0 | 0 | 0 | 204 |
| fa_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 23 | 23 | 61 | 28 | 24 | 3 | 0 | 0 | 162 |
| clkbuf_8 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 5 | 15 | 0 | 0 | 0 | 0 | 0 | 0 | 20 |
| clkbuf_8 | moderate | 0 | 0 | 0 | 0 | 2 | 2 | 4 | 4 | 4 | 0 | 0 | 0 | 0 | 0 | 16 |
| clkbuf_8 | shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 6 | 8 | 5 | 0 | 0 | 0 | 20 |
| clkbuf_8 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 6 | 4 | 0 | 2 | 4 | 2 | 0 | 0 | 18 |
| inv_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 7 | 11 | 0 | 0 | 0 | 0 | 0 | 0 | 18 |
| inv_1 | moderate | 0 | 1 | 2 | 4 | 2 | 2 | 4 | 3 | 0 | 0 | 0 | 0 | 0 | 0 | 18 |
| inv_1 | shielded | 0 | 0 | 3 | 2 | 8 | 1 | 4 | 0 | 1 | 1 | 2 | 2 | 0 | 0 | 24 |
| inv_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 2 | 3 | 2 | 4 | 3 | 1 | 16 |
| buf_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 10 | 8 | 0 | 0 | 0 | 0 | 0 | 0 | 18 |
| buf_1 | moderate | 0 | 0 | 0 | 2 | 2 | 4 | 11 | 3 | 0 | 0 | 0 | 0 | 0 | 0 | 22 |
| buf_1 | shielded | 0 | 0 | 0 | 2 | 2 | 2 | 8 | 2 | 2 | 1 | 1 | 0 | 0 | 0 | 20 |
| buf_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 4 | 0 | 4 | 0 | 0 | 0 | 8 |
| nand2_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 10 | 22 | 0 | 0 | 0 | 0 | 0 | 0 | 32 |
| nand2_1 | moderate | 0 | 0 | 0 | 2 | 0 | 4 | 10 | 10 | 10 | 0 | 0 | 0 | 0 | 0 | 36 |
| nand2_1 | shielded | 0 | 0 | 0 | 2 | 1 | 18 | 3 | 3 | 3 | 1 | 9 | 8 | 0 | 0 | 48 |
| nand2_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 3 | 6 | 4 | 7 | 2 | 0 | 18 | 4 | 0 | 44 |

## 4. Findings

5776 points are findings, in the 162 groups below, largest first. Each row gives a cell, arc, edge, corner and table source, its count of findings and the point of largest total or resistive error, with every error of that point in %. Every finding is in build/verdict/CORNER/findings.csv.

| corner | cell | arc | edge | table source | findings | worst net | slew ns | rho | path ratio | class | receiver | pi | Ceff | table | resistive | total |
|---|---|---|---|---|---:|---|---:|---:|---:|---|---:|---:|---:|---:|---:|---:|
| ss | inv_1 | A->Y | fall | kit | 36 | inv_1_Y_026 | 0.0281727 | 3.05 | 6.31 | strongly-shielded | +0.2 | +102.7 | +3.1 | +26.6 | +109.0 | +165.2 |
| tt | mux2i_4 | A0->Y | rise | kit | 72 | mux2i_4_Y_014 | 0.0230506 | 2.89 | 7.03 | strongly-shielded | +0.0 | +60.0 | +3.9 | +34.4 | +66.3 | +123.5 |
| tt | mux2i_4 | A1->Y | rise | kit | 72 | mux2i_4_Y_014 | 0.0230506 | 3.01 | 7.32 | strongly-shielded | +0.0 | +58.6 | +3.4 | +29.0 | +64.0 | +111.5 |
| ss | nand2_1 | A->Y | fall | kit | 40 | nand2_1_Y_026 | 0.0281727 | 2.85 | 5.78 | strongly-shielded | +0.0 | +56.1 | +4.6 | +28.8 | +63.3 | +110.3 |
| tt | mux2i_4 | S->Y | rise | kit | 144 | mux2i_4_Y_014 | 0.0230506 | 2.89 | 7.02 | strongly-shielded | +0.0 | +51.8 | +3.5 | +32.9 | +57.2 | +109.0 |
| ss | nand2_1 | B->Y | fall | kit | 40 | nand2_1_Y_026 | 0.0281727 | 2.85 | 5.78 | strongly-shielded | +0.0 | +53.0 | +4.4 | +29.4 | +59.8 | +106.7 |
| tt | nand2_1 | A->Y | fall | own | 28 | nand2_1_Y_018 | 0.0230506 | 3.23 | 6.76 | strongly-shielded | +3.6 | +97.9 | +0.6 | -0.0 | +99.0 | +106.2 |
| tt | mux2i_4 | A1->Y | fall | kit | 52 | mux2i_4_Y_023 | 0.0230506 | 3.54 | 8.85 | strongly-shielded | +0.1 | +58.0 | +2.8 | +25.2 | +62.4 | +103.4 |
| tt | nand2_1 | B->Y | fall | own | 28 | nand2_1_Y_018 | 0.0230506 | 3.23 | 6.77 | strongly-shielded | +3.5 | +92.8 | +0.6 | -0.0 | +93.9 | +100.6 |
| tt | nand2_1 | A->Y | fall | kit | 36 | nand2_1_Y_018 | 0.0230506 | 3.23 | 6.76 | strongly-shielded | +3.6 | +97.9 | -0.3 | -5.8 | +97.4 | +92.6 |
| ss | mux2i_4 | A0->Y | rise | kit | 46 | mux2i_4_Y_030 | 0.0281727 | 3.65 | 7.43 | strongly-shielded | +0.0 | +32.1 | +3.1 | +42.8 | +36.2 | +94.5 |
| tt | nand2_1 | A->Y | rise | own | 27 | nand2_1_Y_013 | 0.0230506 | 3.51 | 7.03 | strongly-shielded | +0.1 | +92.4 | +0.9 | -0.0 | +94.2 | +94.4 |
| tt | mux2i_4 | S->Y | fall | kit | 62 | mux2i_4_Y_023 | 0.0230506 | 3.55 | 8.87 | strongly-shielded | +0.1 | +52.4 | +2.4 | +23.2 | +56.1 | +92.5 |
| tt | nand2_1 | B->Y | fall | kit | 30 | nand2_1_Y_018 | 0.0230506 | 3.23 | 6.77 | strongly-shielded | +3.5 | +92.8 | -0.3 | -5.3 | +92.3 | +88.4 |
| tt | nand2_1 | A->Y | rise | kit | 62 | nand2_1_Y_013 | 0.0230506 | 3.51 | 7.03 | strongly-shielded | +0.1 | +92.4 | -1.0 | -15.7 | +90.5 | +60.7 |
| tt | inv_1 | A->Y | rise | own | 29 | inv_1_Y_014 | 0.0230506 | 3.68 | 8.17 | strongly-shielded | +0.0 | +87.6 | +0.9 | -0.0 | +89.2 | +89.2 |
| ss | mux2i_4 | A1->Y | rise | kit | 46 | mux2i_4_Y_030 | 0.0281727 | 3.75 | 7.63 | strongly-shielded | +0.0 | +31.4 | +2.8 | +38.5 | +35.1 | +87.2 |
| tt | mux2i_4 | A0->Y | fall | kit | 42 | mux2i_4_Y_023 | 0.0230506 | 3.89 | 9.71 | strongly-shielded | +0.1 | +58.7 | +1.7 | +15.7 | +61.5 | +86.9 |
| ss | mux2i_4 | A1->Y | fall | kit | 36 | mux2i_4_Y_037 | 0.0281727 | 2.31 | 8.81 | strongly-shielded | +0.0 | +20.4 | +5.2 | +47.4 | +26.7 | +86.8 |
| ss | mux2i_4 | S->Y | rise | kit | 92 | mux2i_4_Y_030 | 0.0281727 | 3.66 | 7.44 | strongly-shielded | +0.0 | +27.8 | +2.7 | +41.6 | +31.3 | +85.9 |
| tt | inv_1 | A->Y | rise | kit | 54 | inv_1_Y_014 | 0.0230506 | 3.68 | 8.17 | strongly-shielded | +0.0 | +87.6 | -1.6 | -22.0 | +84.5 | +43.9 |
| ss | mux2i_4 | S->Y | fall | kit | 72 | mux2i_4_Y_037 | 0.0281727 | 2.31 | 8.82 | strongly-shielded | +0.0 | +18.7 | +4.7 | +45.9 | +24.2 | +81.2 |
| tt | nand3_1 | A->Y | fall | own | 30 | nand3_1_Y_013 | 0.0230506 | 3.67 | 8.19 | strongly-shielded | +0.0 | +79.5 | +0.8 | -0.0 | +80.8 | +80.8 |
| tt | nand3_1 | A->Y | fall | kit | 37 | nand3_1_Y_013 | 0.0230506 | 3.67 | 8.19 | strongly-shielded | +0.0 | +79.5 | -0.3 | -8.1 | +78.9 | +64.4 |
| tt | nand2_1 | B->Y | rise | own | 27 | nand2_1_Y_013 | 0.0230506 | 3.51 | 7.03 | strongly-shielded | +0.1 | +76.6 | +0.6 | -0.0 | +77.6 | +77.7 |
| tt | nand3_1 | A->Y | rise | own | 18 | nand3_1_Y_013 | 0.0230506 | 3.78 | 8.43 | strongly-shielded | +0.0 | +74.7 | +0.9 | -0.0 | +76.3 | +76.2 |
| ss | mux2i_4 | A0->Y | fall | kit | 36 | mux2i_4_Y_037 | 0.0281727 | 2.46 | 9.41 | strongly-shielded | +0.0 | +20.6 | +4.2 | +39.1 | +25.7 | +74.9 |
| tt | nand3_1 | A->Y | rise | kit | 46 | nand3_1_Y_013 | 0.0230506 | 3.78 | 8.43 | strongly-shielded | +0.0 | +74.7 | -0.3 | -10.4 | +74.2 | +56.0 |
| tt | nand3_1 | B->Y | fall | own | 30 | nand3_1_Y_013 | 0.0230506 | 3.67 | 8.19 | strongly-shielded | +0.0 | +72.8 | +0.7 | -0.0 | +74.0 | +74.0 |
| tt | nand2_1 | B->Y | rise | kit | 62 | nand2_1_Y_013 | 0.0230506 | 3.51 | 7.03 | strongly-shielded | +0.1 | +76.6 | -1.4 | -16.5 | +74.0 | +45.5 |
| tt | nand3_1 | B->Y | fall | kit | 37 | nand3_1_Y_013 | 0.0230506 | 3.67 | 8.19 | strongly-shielded | +0.0 | +72.8 | -0.2 | -8.4 | +72.4 | +57.9 |
| tt | nand3_1 | C->Y | fall | own | 29 | nand3_1_Y_013 | 0.0230506 | 3.67 | 8.18 | strongly-shielded | +0.0 | +70.9 | +0.7 | +0.0 | +72.1 | +72.1 |
| ss | inv_1 | A->Y | rise | kit | 40 | inv_1_Y_025 | 0.0281727 | 3.8 | 7.75 | strongly-shielded | +0.0 | +72.7 | -1.1 | -15.7 | +70.9 | +44.0 |
| tt | nand3_1 | C->Y | fall | kit | 32 | nand3_1_Y_013 | 0.0230506 | 3.67 | 8.18 | strongly-shielded | +0.0 | +70.9 | -0.3 | -8.0 | +70.4 | +56.8 |
| ss | clkbuf_8 | A->X | rise | kit | 40 | clkbuf_8_X_025 | 0.0281727 | 3.78 | 9.79 | strongly-shielded | +0.1 | +34.4 | +1.4 | +24.1 | +36.4 | +69.5 |
| tt | clkbuf_8 | A->X | rise | kit | 47 | clkbuf_8_X_014 | 0.0230506 | 3.17 | 6.58 | strongly-shielded | +0.0 | +39.6 | +2.9 | +17.6 | +43.6 | +68.8 |
| tt | buf_1 | A->X | rise | own | 31 | buf_1_X_013 | 0.0230506 | 3.34 | 6.67 | strongly-shielded | +0.0 | +65.2 | +0.8 | +0.0 | +66.6 | +66.6 |
| tt | a221oi_2 | C1->Y | fall | own | 22 | a221oi_2_Y_006 | 0.0230506 | 3.44 | 8.27 | strongly-shielded | -0.0 | +59.9 | +3.0 | -0.0 | +64.6 | +64.6 |
| tt | buf_1 | A->X | rise | kit | 60 | buf_1_X_013 | 0.0230506 | 3.34 | 6.67 | strongly-shielded | +0.0 | +65.2 | -0.7 | -14.0 | +64.1 | +41.1 |
| tt | inv_1 | A->Y | fall | kit | 31 | inv_1_Y_009 | 0.0230506 | 2.73 | 10.5 | strongly-shielded | +0.0 | +56.6 | +0.8 | +3.8 | +57.9 | +63.9 |
| tt | a221oi_2 | C1->Y | fall | kit | 38 | a221oi_2_Y_006 | 0.0230506 | 3.44 | 8.27 | strongly-shielded | -0.0 | +59.9 | +2.3 | -2.3 | +63.5 | +59.8 |
| tt | nand3_1 | B->Y | rise | own | 18 | nand3_1_Y_013 | 0.0230506 | 3.78 | 8.43 | strongly-shielded | +0.0 | +62.3 | +0.6 | -0.0 | +63.3 | +63.2 |
| tt | nand3_1 | B->Y | rise | kit | 34 | nand3_1_Y_013 | 0.0230506 | 3.78 | 8.43 | strongly-shielded | +0.0 | +62.3 | -0.1 | -5.4 | +62.1 | +53.4 |
| ss | nand2_1 | A->Y | fall | own | 19 | nand2_1_Y_026 | 0.0281727 | 2.85 | 5.78 | strongly-shielded | +0.0 | +56.1 | +0.7 | -0.0 | +57.3 | +57.2 |
| tt | inv_1 | A->Y | fall | own | 22 | inv_1_Y_009 | 0.0230506 | 2.73 | 10.5 | strongly-shielded | +0.0 | +56.6 | +0.2 | -0.0 | +56.9 | +56.9 |
| tt | nand3_1 | C->Y | rise | own | 18 | nand3_1_Y_013 | 0.0230506 | 3.78 | 8.43 | strongly-shielded | +0.0 | +55.0 | +0.3 | -0.0 | +55.5 | +55.4 |
| ss | a221oi_2 | C1->Y | fall | kit | 34 | a221oi_2_Y_036 | 0.0281727 | 2.51 | 5.54 | strongly-shielded | -0.0 | +26.2 | +6.7 | +15.4 | +34.6 | +55.3 |
| ss | nand2_1 | B->Y | fall | own | 16 | nand2_1_Y_026 | 0.0281727 | 2.85 | 5.78 | strongly-shielded | +0.0 | +53.0 | +0.6 | +0.0 | +53.9 | +53.9 |
| tt | nand3_1 | C->Y | rise | kit | 46 | nand3_1_Y_013 | 0.0230506 | 3.78 | 8.43 | strongly-shielded | +0.0 | +55.0 | -1.3 | -13.9 | +53.0 | +31.7 |
| ss | nand3_1 | A->Y | fall | kit | 26 | nand3_1_Y_020 | 0.0281727 | 0.192 | 0.364 | moderate | +12.7 | +0.0 | +2.5 | +29.0 | +2.5 | +49.0 |
| tt | clkbuf_8 | A->X | rise | own | 30 | clkbuf_8_X_010 | 0.0230506 | 0.503 | 1.04 | shielded | +1.1 | +0.0 | -48.7 | -0.2 | -48.7 | -48.2 |
| ss | nand3_1 | C->Y | fall | kit | 26 | nand3_1_Y_020 | 0.0281727 | 0.192 | 0.364 | moderate | +12.2 | +0.0 | +2.4 | +29.0 | +2.4 | +48.4 |
| ss | nand3_1 | B->Y | fall | kit | 26 | nand3_1_Y_020 | 0.0281727 | 0.192 | 0.364 | moderate | +12.3 | +0.0 | +2.4 | +28.7 | +2.5 | +48.2 |
| tt | fa_1 | A->COUT | rise | kit | 70 | fa_1_COUT_026 | 0.0230506 | 0.368 | 0.672 | moderate | +3.9 | -0.0 | -42.3 | -10.1 | -42.3 | -46.1 |
| tt | fa_1 | CIN->COUT | rise | kit | 67 | fa_1_COUT_026 | 0.0230506 | 0.368 | 0.672 | moderate | +4.1 | -0.0 | -43.1 | -7.4 | -43.1 | -45.2 |
| tt | fa_1 | B->COUT | rise | kit | 68 | fa_1_COUT_026 | 0.0230506 | 0.368 | 0.672 | moderate | +4.0 | -0.0 | -42.8 | -7.0 | -42.8 | -44.7 |
| ss | nand2_1 | A->Y | rise | own | 15 | nand2_1_Y_026 | 0.0281727 | 2.48 | 5.03 | strongly-shielded | +0.0 | +41.9 | +1.0 | -0.0 | +43.4 | +43.3 |
| ss | nand2_1 | A->Y | rise | kit | 28 | nand2_1_Y_026 | 0.0281727 | 2.48 | 5.03 | strongly-shielded | +0.0 | +41.9 | +0.4 | -3.1 | +42.6 | +38.1 |
| tt | xnor2_1 | B->Y | fall | own | 40 | xnor2_1_Y_014 | 0.0230506 | 3.08 | 6.14 | strongly-shielded | +0.0 | +40.9 | +0.8 | -0.0 | +42.0 | +42.0 |
| tt | xnor2_1 | B->Y | fall | kit | 48 | xnor2_1_Y_014 | 0.0230506 | 3.08 | 6.14 | strongly-shielded | +0.0 | +40.9 | +0.5 | -1.9 | +41.6 | +38.9 |
| tt | buf_1 | A->X | fall | kit | 40 | buf_1_X_024 | 0.0230506 | 0.429 | 0.773 | moderate | +8.3 | -0.0 | -40.2 | -7.7 | -40.3 | -40.2 |
| tt | buf_1 | A->X | fall | own | 23 | buf_1_X_024 | 0.0230506 | 0.429 | 0.773 | moderate | +8.3 | -0.0 | -40.0 | -0.2 | -40.0 | -35.2 |
| tt | fa_1 | CIN->COUT | rise | own | 36 | fa_1_COUT_014 | 0.0230506 | 3.52 | 7.31 | strongly-shielded | +0.1 | +38.7 | +0.4 | -0.1 | +39.2 | +39.2 |
| tt | fa_1 | B->COUT | rise | own | 36 | fa_1_COUT_014 | 0.0230506 | 3.51 | 7.3 | strongly-shielded | +0.1 | +38.3 | +0.4 | -0.1 | +38.9 | +38.9 |
| ss | xnor2_1 | A->Y | fall | kit | 52 | xnor2_1_Y_026 | 0.0281727 | 0.825 | 1.56 | shielded | +0.2 | +0.5 | +7.0 | +29.0 | +7.5 | +38.8 |
| tt | fa_1 | A->COUT | rise | own | 35 | fa_1_COUT_014 | 0.0230506 | 3.52 | 7.3 | strongly-shielded | +0.1 | +36.6 | +0.4 | -0.1 | +37.1 | +37.2 |
| ss | nand2_1 | B->Y | rise | own | 14 | nand2_1_Y_026 | 0.0281727 | 2.48 | 5.03 | strongly-shielded | +0.0 | +35.4 | +0.4 | -0.0 | +36.0 | +35.9 |
| ss | xnor2_1 | B->Y | fall | kit | 52 | xnor2_1_Y_025 | 0.0281727 | 0.922 | 1.79 | shielded | -0.0 | +1.0 | +7.5 | +25.0 | +8.5 | +35.6 |
| tt | xnor2_1 | A->Y | fall | kit | 43 | xnor2_1_Y_014 | 0.0230506 | 3.08 | 6.14 | strongly-shielded | +0.0 | +32.3 | +0.3 | +1.7 | +32.7 | +35.0 |
| ss | nand2_1 | B->Y | rise | kit | 28 | nand2_1_Y_026 | 0.0281727 | 2.48 | 5.03 | strongly-shielded | +0.0 | +35.4 | -0.4 | -3.8 | +34.9 | +29.7 |
| ss | clkbuf_8 | A->X | fall | kit | 34 | clkbuf_8_X_030 | 0.0281727 | 2.05 | 32.4 | strongly-shielded | +0.0 | +13.7 | +1.1 | +17.4 | +14.9 | +34.8 |
| ss | a221oi_2 | B1->Y | fall | kit | 34 | a221oi_2_Y_036 | 0.0281727 | 1.36 | 3.01 | strongly-shielded | +0.2 | +7.8 | +5.5 | +17.5 | +13.7 | +33.9 |
| ss | buf_1 | A->X | fall | kit | 21 | buf_1_X_027 | 0.0281727 | 2.74 | 4.75 | strongly-shielded | +0.0 | +17.4 | +1.8 | +11.9 | +19.5 | +33.8 |
| tt | a221oi_2 | B1->Y | fall | kit | 47 | a221oi_2_Y_005 | 1.07537 | 1.46 | 2.61 | strongly-shielded | +0.7 | -0.1 | -17.1 | -20.0 | -17.2 | -33.3 |
| ss | a221oi_2 | B2->Y | fall | kit | 34 | a221oi_2_Y_036 | 0.0281727 | 1.36 | 3.01 | strongly-shielded | +0.2 | +7.2 | +5.2 | +17.2 | +12.7 | +32.4 |
| tt | xnor2_1 | A->Y | fall | own | 40 | xnor2_1_Y_014 | 0.0230506 | 3.08 | 6.14 | strongly-shielded | +0.0 | +32.3 | +0.0 | -0.1 | +32.4 | +32.2 |
| tt | fa_1 | CIN->SUM | rise | own | 52 | fa_1_SUM_014 | 0.0230506 | 2.63 | 5.25 | strongly-shielded | +1.4 | +28.6 | +0.3 | -0.0 | +29.0 | +30.8 |
| tt | fa_1 | B->SUM | rise | own | 51 | fa_1_SUM_014 | 0.0230506 | 2.63 | 5.25 | strongly-shielded | +1.5 | +28.3 | +0.4 | -0.0 | +28.7 | +30.6 |
| ss | a221oi_2 | A1->Y | fall | kit | 34 | a221oi_2_Y_037 | 0.0281727 | 1.88 | 3.14 | strongly-shielded | -0.0 | +3.3 | +2.4 | +22.9 | +5.8 | +30.1 |
| tt | fa_1 | A->SUM | rise | own | 50 | fa_1_SUM_014 | 0.0230506 | 2.63 | 5.25 | strongly-shielded | +1.4 | +27.7 | +0.4 | -0.0 | +28.1 | +29.9 |
| tt | clkbuf_8 | A->X | fall | kit | 24 | clkbuf_8_X_017 | 0.0230506 | 2.72 | 6.45 | strongly-shielded | -0.0 | +24.9 | +0.5 | +3.2 | +25.5 | +29.6 |
| ss | a221oi_2 | A2->Y | fall | kit | 34 | a221oi_2_Y_037 | 0.0281727 | 1.88 | 3.14 | strongly-shielded | +0.0 | +3.0 | +2.2 | +22.8 | +5.3 | +29.3 |
| tt | a221oi_2 | B1->Y | fall | own | 14 | a221oi_2_Y_006 | 0.0230506 | 2.06 | 4.95 | strongly-shielded | +0.5 | +27.0 | +0.9 | -0.1 | +28.2 | +28.7 |
| ss | fa_1 | B->COUT | rise | kit | 21 | fa_1_COUT_029 | 0.0281727 | 2.8 | 5.7 | strongly-shielded | +0.0 | +21.8 | +0.4 | +4.6 | +22.3 | +28.0 |
| tt | fa_1 | CIN->SUM | rise | kit | 125 | fa_1_SUM_028 | 0.0230506 | 3.48 | 7.06 | strongly-shielded | +0.0 | +28.3 | -0.4 | -12.4 | +27.8 | +12.0 |
| tt | a221oi_2 | B1->Y | rise | kit | 68 | a221oi_2_Y_014 | 0.0230506 | 2.12 | 4.29 | strongly-shielded | +0.0 | +16.8 | +2.1 | +7.1 | +19.2 | +27.6 |
| tt | fa_1 | B->SUM | rise | kit | 124 | fa_1_SUM_028 | 0.0230506 | 3.48 | 7.05 | strongly-shielded | +0.0 | +28.1 | -0.4 | -12.2 | +27.6 | +12.0 |
| tt | a221oi_2 | A1->Y | fall | kit | 47 | a221oi_2_Y_005 | 1.07537 | 1.5 | 2.69 | strongly-shielded | +0.6 | +0.1 | -14.4 | -15.9 | -14.3 | -27.5 |
| ss | fa_1 | CIN->COUT | rise | kit | 22 | fa_1_COUT_029 | 0.0281727 | 2.8 | 5.7 | strongly-shielded | +0.0 | +21.8 | +0.3 | +4.0 | +22.2 | +27.1 |
| tt | fa_1 | A->SUM | rise | kit | 124 | fa_1_SUM_014 | 0.0230506 | 2.63 | 5.25 | strongly-shielded | +1.4 | +27.7 | -0.7 | -11.5 | +26.8 | +13.9 |
| tt | a221oi_2 | B2->Y | fall | own | 12 | a221oi_2_Y_006 | 0.0230506 | 2.05 | 4.93 | strongly-shielded | +0.4 | +25.0 | +1.0 | -0.1 | +26.2 | +26.7 |
| tt | a221oi_2 | B2->Y | fall | kit | 47 | a221oi_2_Y_005 | 1.07537 | 1.48 | 2.65 | strongly-shielded | +0.4 | +0.0 | -12.0 | -16.4 | -12.0 | -26.1 |
| ss | fa_1 | B->SUM | fall | kit | 68 | fa_1_SUM_032 | 0.0281727 | 3.9 | 7.78 | strongly-shielded | +0.0 | +4.5 | +0.0 | +20.1 | +4.6 | +25.6 |
| ss | fa_1 | CIN->SUM | fall | kit | 68 | fa_1_SUM_032 | 0.0281727 | 3.9 | 7.78 | strongly-shielded | +0.0 | +4.6 | +0.0 | +19.9 | +4.6 | +25.4 |
| tt | xnor2_1 | B->Y | rise | kit | 51 | xnor2_1_Y_009 | 0.0230506 | 0.517 | 1.22 | shielded | +1.1 | -1.4 | -23.3 | -2.0 | -24.3 | -25.1 |
| ss | fa_1 | CIN->COUT | fall | kit | 34 | fa_1_COUT_028 | 0.0281727 | 3.25 | 6.64 | strongly-shielded | +0.3 | +4.6 | -0.3 | +19.5 | +4.3 | +25.0 |
| ss | fa_1 | A->SUM | fall | kit | 68 | fa_1_SUM_032 | 0.0281727 | 3.69 | 7.36 | strongly-shielded | +0.0 | +3.4 | -0.2 | +21.0 | +3.2 | +25.0 |
| ss | a221oi_2 | B1->Y | rise | kit | 42 | a221oi_2_Y_023 | 0.0281727 | 0.144 | 0.272 | moderate | +3.6 | +0.0 | +1.7 | +18.3 | +1.8 | +24.7 |
| tt | clkbuf_8 | A->X | fall | own | 19 | clkbuf_8_X_017 | 0.0230506 | 2.72 | 6.45 | strongly-shielded | -0.0 | +24.9 | -0.3 | -0.6 | +24.6 | +23.8 |
| ss | buf_1 | A->X | rise | kit | 23 | buf_1_X_007 | 1.20237 | 0.103 | 0.121 | moderate | +2.3 | +0.0 | -0.1 | +21.7 | -0.1 | +24.3 |
| tt | xnor2_1 | A->Y | rise | kit | 53 | xnor2_1_Y_009 | 0.0230506 | 0.517 | 1.22 | shielded | +1.0 | -1.4 | -22.8 | -1.5 | -23.9 | -24.3 |
| ss | fa_1 | B->COUT | fall | kit | 34 | fa_1_COUT_028 | 0.0281727 | 3.26 | 6.66 | strongly-shielded | +0.3 | +4.2 | -0.3 | +18.8 | +3.9 | +23.8 |
| ss | fa_1 | A->COUT | rise | kit | 22 | fa_1_COUT_029 | 0.0281727 | 2.8 | 5.7 | strongly-shielded | +0.0 | +20.8 | +0.3 | +1.5 | +21.1 | +23.0 |
| tt | a221oi_2 | C1->Y | rise | kit | 37 | a221oi_2_Y_005 | 0.0230506 | 0.482 | 0.863 | moderate | +1.7 | +0.0 | -22.0 | -2.6 | -22.0 | -22.8 |
| ss | fa_1 | A->COUT | fall | kit | 34 | fa_1_COUT_028 | 0.0281727 | 3.27 | 6.68 | strongly-shielded | +0.3 | +3.9 | -0.2 | +18.0 | +3.7 | +22.7 |
| tt | a221oi_2 | A1->Y | rise | kit | 39 | a221oi_2_Y_014 | 0.0230506 | 2.12 | 4.29 | strongly-shielded | +0.0 | +15.5 | +1.6 | +4.4 | +17.3 | +22.5 |
| ss | nand3_1 | B->Y | rise | kit | 20 | nand3_1_Y_015 | 0.0281727 | 1.7 | 3.27 | shielded | +0.0 | +10.1 | +1.9 | +9.2 | +12.2 | +22.5 |
| tt | a221oi_2 | B1->Y | rise | own | 23 | a221oi_2_Y_005 | 0.0230506 | 0.483 | 0.864 | moderate | +1.6 | +0.0 | -22.4 | -0.1 | -22.3 | -21.1 |
| tt | xnor2_1 | B->Y | rise | own | 43 | xnor2_1_Y_009 | 0.0230506 | 0.517 | 1.22 | shielded | +1.1 | -1.4 | -21.2 | -0.0 | -22.3 | -21.5 |
| ss | fa_1 | B->COUT | rise | own | 19 | fa_1_COUT_029 | 0.0281727 | 2.8 | 5.7 | strongly-shielded | +0.0 | +21.8 | +0.3 | -0.3 | +22.2 | +21.9 |
| ss | fa_1 | CIN->COUT | rise | own | 18 | fa_1_COUT_029 | 0.0281727 | 2.8 | 5.7 | strongly-shielded | +0.0 | +21.8 | +0.2 | -0.3 | +22.0 | +21.7 |
| tt | xnor2_1 | A->Y | rise | own | 43 | xnor2_1_Y_009 | 0.0230506 | 0.517 | 1.22 | shielded | +1.0 | -1.4 | -20.8 | -0.0 | -21.9 | -21.1 |
| ss | a221oi_2 | A1->Y | rise | kit | 42 | a221oi_2_Y_023 | 0.0281727 | 0.147 | 0.279 | moderate | +3.3 | +0.0 | +1.4 | +16.2 | +1.4 | +21.8 |
| tt | a221oi_2 | C1->Y | rise | own | 22 | a221oi_2_Y_005 | 0.0230506 | 0.482 | 0.863 | moderate | +1.7 | +0.0 | -21.6 | -0.1 | -21.6 | -20.3 |
| tt | a221oi_2 | A1->Y | rise | own | 25 | a221oi_2_Y_005 | 0.0230506 | 0.483 | 0.864 | moderate | +1.6 | +0.0 | -21.3 | -0.1 | -21.3 | -20.1 |
| ss | fa_1 | A->COUT | rise | own | 18 | fa_1_COUT_029 | 0.0281727 | 2.8 | 5.7 | strongly-shielded | +0.0 | +20.8 | +0.2 | -0.3 | +21.1 | +20.7 |
| ss | buf_1 | A->X | fall | own | 11 | buf_1_X_024 | 0.0281727 | 0.276 | 0.497 | moderate | +8.9 | +0.0 | -20.4 | -0.0 | -20.4 | -13.4 |
| tt | a221oi_2 | B2->Y | rise | kit | 24 | a221oi_2_Y_005 | 0.0230506 | 0.483 | 0.864 | moderate | +1.5 | -0.0 | -20.3 | -1.3 | -20.3 | -20.1 |
| tt | a221oi_2 | B2->Y | rise | own | 21 | a221oi_2_Y_005 | 0.0230506 | 0.483 | 0.864 | moderate | +1.5 | -0.0 | -20.0 | -0.0 | -20.0 | -18.8 |
| tt | fa_1 | CIN->COUT | fall | kit | 28 | fa_1_COUT_026 | 0.0230506 | 0.809 | 1.48 | shielded | +1.1 | -0.0 | -14.2 | -7.7 | -14.2 | -19.9 |
| tt | a221oi_2 | A2->Y | fall | kit | 44 | a221oi_2_Y_022 | 0.0230506 | 0.502 | 3.3 | shielded | +0.8 | -0.3 | -13.0 | -8.1 | -13.2 | -19.6 |
| tt | fa_1 | B->COUT | fall | kit | 30 | fa_1_COUT_026 | 0.0230506 | 0.809 | 1.48 | shielded | +1.0 | -0.0 | -13.1 | -8.4 | -13.1 | -19.5 |
| tt | a221oi_2 | A2->Y | rise | kit | 23 | a221oi_2_Y_005 | 0.0230506 | 0.483 | 0.865 | moderate | +1.5 | -0.0 | -19.4 | -0.7 | -19.4 | -18.8 |
| ss | xnor2_1 | B->Y | rise | kit | 47 | xnor2_1_Y_007 | 0.629961 | 0.25 | 0.398 | moderate | +0.5 | -0.0 | -0.6 | +19.3 | -0.6 | +19.2 |
| tt | fa_1 | A->COUT | fall | kit | 30 | fa_1_COUT_026 | 0.0230506 | 0.811 | 1.48 | shielded | +1.0 | -0.0 | -12.4 | -8.6 | -12.4 | -19.1 |
| tt | a221oi_2 | A2->Y | rise | own | 22 | a221oi_2_Y_005 | 0.0230506 | 0.483 | 0.865 | moderate | +1.5 | -0.0 | -19.1 | -0.0 | -19.1 | -17.9 |
| ss | xnor2_1 | A->Y | rise | kit | 51 | xnor2_1_Y_007 | 0.629961 | 0.248 | 0.394 | moderate | +0.5 | -0.0 | -0.5 | +18.7 | -0.5 | +18.7 |
| ss | nand3_1 | A->Y | rise | own | 11 | nand3_1_Y_011 | 0.0281727 | 0.639 | 1.45 | shielded | +1.1 | -4.0 | -15.2 | -0.0 | -18.5 | -17.6 |
| ss | nand3_1 | A->Y | fall | own | 16 | nand3_1_Y_011 | 0.0281727 | 0.499 | 1.13 | moderate | +3.0 | -1.1 | -17.5 | +0.0 | -18.4 | -16.0 |
| ss | nand3_1 | B->Y | fall | own | 15 | nand3_1_Y_011 | 0.0281727 | 0.498 | 1.13 | moderate | +2.9 | -1.1 | -16.9 | -0.0 | -17.7 | -15.4 |
| ss | nand3_1 | C->Y | rise | kit | 13 | nand3_1_Y_011 | 0.0281727 | 0.639 | 1.44 | shielded | +1.0 | -2.4 | -15.5 | -1.1 | -17.5 | -17.7 |
| ss | nand3_1 | A->Y | rise | kit | 16 | nand3_1_Y_011 | 0.0281727 | 0.639 | 1.45 | shielded | +1.1 | -4.0 | -14.2 | +2.1 | -17.6 | -14.9 |
| ss | nand3_1 | C->Y | fall | own | 15 | nand3_1_Y_011 | 0.0281727 | 0.498 | 1.13 | moderate | +2.8 | -1.1 | -16.6 | +0.0 | -17.5 | -15.1 |
| ss | fa_1 | A->SUM | rise | kit | 54 | fa_1_SUM_028 | 0.0281727 | 2.51 | 5.1 | strongly-shielded | +0.0 | +15.3 | +0.2 | +1.6 | +15.5 | +17.3 |
| ss | nand3_1 | B->Y | rise | own | 11 | nand3_1_Y_011 | 0.0281727 | 0.64 | 1.45 | shielded | +1.1 | -3.1 | -14.6 | -0.0 | -17.3 | -16.4 |
| ss | fa_1 | CIN->SUM | rise | kit | 51 | fa_1_SUM_028 | 0.0281727 | 2.51 | 5.1 | strongly-shielded | +0.0 | +15.9 | +0.2 | +0.9 | +16.2 | +17.2 |
| ss | fa_1 | B->SUM | rise | kit | 50 | fa_1_SUM_028 | 0.0281727 | 2.51 | 5.09 | strongly-shielded | +0.0 | +15.7 | +0.2 | +0.9 | +15.9 | +17.0 |
| tt | a221oi_2 | A1->Y | fall | own | 18 | a221oi_2_Y_006 | 0.0230506 | 2.02 | 4.87 | strongly-shielded | +0.8 | +17.3 | -2.2 | +1.0 | +14.7 | +16.8 |
| ss | nand3_1 | C->Y | rise | own | 11 | nand3_1_Y_011 | 0.0281727 | 0.639 | 1.44 | shielded | +1.0 | -2.4 | -14.4 | -0.0 | -16.5 | -15.7 |
| ss | fa_1 | CIN->SUM | rise | own | 23 | fa_1_SUM_028 | 0.0281727 | 2.51 | 5.1 | strongly-shielded | +0.0 | +15.9 | +0.1 | -0.3 | +16.0 | +15.7 |
| ss | fa_1 | B->SUM | rise | own | 21 | fa_1_SUM_028 | 0.0281727 | 2.51 | 5.09 | strongly-shielded | +0.0 | +15.7 | +0.1 | -0.3 | +15.8 | +15.5 |
| tt | a221oi_2 | A2->Y | fall | own | 16 | a221oi_2_Y_006 | 0.0230506 | 2 | 4.81 | strongly-shielded | +0.8 | +16.0 | -2.1 | +1.0 | +13.6 | +15.6 |
| ss | a221oi_2 | A2->Y | rise | kit | 40 | a221oi_2_Y_023 | 0.0281727 | 0.153 | 0.291 | moderate | +3.1 | +0.0 | +0.5 | +11.5 | +0.5 | +15.5 |
| ss | fa_1 | A->SUM | rise | own | 23 | fa_1_SUM_028 | 0.0281727 | 2.51 | 5.1 | strongly-shielded | +0.0 | +15.3 | +0.1 | -0.3 | +15.4 | +15.0 |
| ss | a221oi_2 | B2->Y | rise | kit | 38 | a221oi_2_Y_023 | 0.0281727 | 0.153 | 0.291 | moderate | +3.3 | +0.0 | +0.6 | +10.8 | +0.6 | +15.1 |
| ss | a221oi_2 | C1->Y | rise | kit | 27 | a221oi_2_Y_023 | 0.0281727 | 0.153 | 0.289 | moderate | +3.8 | +0.0 | +1.1 | +8.9 | +1.1 | +14.3 |
| ss | buf_1 | A->X | rise | own | 9 | buf_1_X_025 | 0.0281727 | 0.384 | 1.49 | moderate | +0.3 | +0.0 | -13.3 | +0.0 | -13.3 | -13.0 |
| tt | fa_1 | CIN->COUT | fall | own | 10 | fa_1_COUT_026 | 0.0230506 | 0.809 | 1.48 | shielded | +1.1 | -0.0 | -13.1 | +0.6 | -13.1 | -11.6 |
| tt | fa_1 | CIN->SUM | fall | kit | 47 | fa_1_SUM_031 | 0.0230506 | 1.18 | 2 | shielded | +0.1 | -0.0 | -5.2 | -7.9 | -5.2 | -12.6 |
| tt | fa_1 | B->COUT | fall | own | 8 | fa_1_COUT_026 | 0.0230506 | 0.809 | 1.48 | shielded | +1.0 | -0.0 | -12.1 | -0.0 | -12.2 | -11.3 |
| tt | fa_1 | B->SUM | fall | kit | 35 | fa_1_SUM_031 | 0.0230506 | 1.17 | 2 | shielded | +0.1 | -0.0 | -5.2 | -6.9 | -5.2 | -11.6 |
| tt | fa_1 | A->COUT | fall | own | 7 | fa_1_COUT_026 | 0.0230506 | 0.811 | 1.48 | shielded | +1.0 | -0.0 | -11.5 | -0.7 | -11.5 | -11.2 |
| ss | fa_1 | CIN->COUT | fall | own | 2 | fa_1_COUT_026 | 0.0281727 | 0.498 | 0.909 | shielded | +1.7 | -0.0 | -11.3 | +0.8 | -11.3 | -9.0 |
| tt | fa_1 | A->SUM | fall | kit | 42 | fa_1_SUM_031 | 0.0230506 | 1.18 | 2 | shielded | +0.1 | -0.0 | -5.0 | -6.0 | -5.0 | -10.6 |
| ss | fa_1 | B->COUT | fall | own | 2 | fa_1_COUT_026 | 0.0281727 | 0.499 | 0.912 | shielded | +1.7 | -0.0 | -10.6 | +0.2 | -10.6 | -8.9 |
| ss | fa_1 | A->COUT | fall | own | 2 | fa_1_COUT_026 | 0.0281727 | 0.5 | 0.914 | shielded | +1.6 | -0.0 | -10.0 | -0.8 | -10.0 | -9.3 |
| tt | fa_1 | CIN->SUM | fall | own | 10 | fa_1_SUM_023 | 0.0230506 | 0.771 | 1.95 | shielded | +1.6 | -0.3 | -6.1 | -0.7 | -6.4 | -5.5 |
| tt | fa_1 | B->SUM | fall | own | 10 | fa_1_SUM_023 | 0.0230506 | 0.768 | 1.94 | shielded | +1.6 | -0.3 | -6.1 | -0.7 | -6.4 | -5.5 |
| tt | fa_1 | A->SUM | fall | own | 10 | fa_1_SUM_023 | 0.0230506 | 0.795 | 2.01 | shielded | +1.7 | -0.6 | -5.7 | +0.5 | -6.2 | -4.2 |
| ss | fa_1 | A->SUM | fall | own | 3 | fa_1_SUM_023 | 0.0281727 | 0.508 | 1.28 | shielded | +1.9 | -0.2 | -6.0 | +0.8 | -6.2 | -3.6 |
| ss | fa_1 | CIN->SUM | fall | own | 3 | fa_1_SUM_023 | 0.0281727 | 0.505 | 1.28 | shielded | +1.9 | -0.2 | -5.9 | -0.1 | -6.1 | -4.5 |
| ss | fa_1 | B->SUM | fall | own | 3 | fa_1_SUM_023 | 0.0281727 | 0.505 | 1.28 | shielded | +1.8 | -0.2 | -5.9 | +0.6 | -6.0 | -3.8 |
