<!-- Written by bin/abceff report verdict; do not edit. Every point is in build/verdict/CORNER/verdict.csv. -->

# Ceff verdict of the case nets

Every counted case net is driven in ngspice by its cell, for every arc of the driver, both edges and the playback slews, into the full RC tree with transistor receivers (d_real), into the tree with the receivers as their measured pin capacitance (d_tree), into its pi (d_pi) and into a capacitor of the effective capacitance (d_lump). The prediction (d_pred) is the table value at the input slew and that Ceff, for the own tables and for the kit's. The receiver error is d_tree against d_real, the resistive error d_lump against d_tree (the pi and Ceff errors together) and the total error d_pred against d_real, each signed. A point is a finding when its resistive or total error lies beyond 5% or 2 ps, whichever is larger. The trust ratio of a cell, arc, edge, corner and table source is the largest rho of a passing point below the lowest rho of a point whose resistive error is out of bound, and is given with that failing rho. It is "none" when the point of lowest rho fails, and "at least" the largest rho covered when none fails.

The points of tt were written by `abceff verdict -jobs 6` in the tree at commit cc43960, and the points of ss were written by `abceff verdict -jobs 6` in the tree at commit cc43960.

## 1. Cells, classes and table sources

The table gives each cell, corner, class and table source. Worst values are the largest in magnitude, with their sign, in % and in ps apart, so the two may come from different points.

| corner | cell | class | table source | points | findings | receiver % median / worst | total % median / worst | total ps worst | resistive % median / worst | resistive ps worst |
|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|
| tt | nand3_1 | near-lumped | own | 72 | 25 | 0.23 / 14.98 | -0.01 / 14.99 | 110.1 | 0.01 / -0.53 | -4.9 |
| tt | nand3_1 | near-lumped | kit | 72 | 48 | 0.23 / 14.98 | -5.82 / -18.41 | -216.5 | -0.03 / -1.46 | -13.3 |
| tt | nand3_1 | moderate | own | 72 | 47 | 0.94 / 18.51 | -1.81 / -19.11 | -137.3 | -3.25 / -19.40 | -139.7 |
| tt | nand3_1 | moderate | kit | 72 | 58 | 0.94 / 18.51 | -4.67 / -37.00 | -272.9 | -3.49 / -29.08 | -215.0 |
| tt | nand3_1 | shielded | own | 72 | 61 | 0.00 / 16.24 | -7.20 / -45.13 | -84.2 | -7.18 / -44.80 | -92.6 |
| tt | nand3_1 | shielded | kit | 72 | 67 | 0.00 / 16.24 | -10.29 / -44.28 | -139.1 | -7.18 / -44.42 | -99.6 |
| tt | nand3_1 | strongly-shielded | own | 60 | 46 | 0.00 / 0.70 | 21.89 / 113.32 | 94.5 | 21.75 / 112.67 | 94.2 |
| tt | nand3_1 | strongly-shielded | kit | 60 | 56 | 0.00 / 0.70 | 21.81 / 109.82 | 93.1 | 21.79 / 111.90 | 93.6 |
| tt | a221oi_2 | near-lumped | own | 190 | 22 | -0.36 / 10.62 | -0.41 / 10.61 | -68.7 | 0.01 / 0.69 | -2.2 |
| tt | a221oi_2 | near-lumped | kit | 190 | 99 | -0.36 / 10.62 | 4.12 / 27.17 | 127.1 | 0.04 / 1.74 | 6.3 |
| tt | a221oi_2 | moderate | own | 140 | 33 | 0.62 / 14.91 | -1.02 / -16.61 | -128.9 | -1.08 / -16.40 | -127.1 |
| tt | a221oi_2 | moderate | kit | 140 | 89 | 0.62 / 14.91 | 0.19 / 32.74 | 116.0 | -0.65 / -12.88 | -100.8 |
| tt | a221oi_2 | shielded | own | 190 | 117 | 0.23 / 10.18 | -4.43 / -28.41 | -131.2 | -4.91 / -28.20 | -129.9 |
| tt | a221oi_2 | shielded | kit | 190 | 172 | 0.23 / 10.18 | 5.59 / 47.34 | 124.8 | -2.30 / 27.33 | -98.6 |
| tt | a221oi_2 | strongly-shielded | own | 90 | 70 | 0.00 / 4.82 | 4.77 / -23.68 | 59.2 | 4.89 / -23.93 | 59.3 |
| tt | a221oi_2 | strongly-shielded | kit | 90 | 83 | 0.00 / 4.82 | 14.45 / 51.24 | 135.1 | 6.74 / 26.52 | 69.9 |
| tt | mux2i_4 | near-lumped | kit | 120 | 120 | -0.01 / 10.88 | 29.64 / 53.12 | 298.5 | 0.89 / 2.88 | 19.6 |
| tt | mux2i_4 | moderate | kit | 152 | 148 | 0.08 / 4.18 | 25.27 / 67.28 | 283.8 | 1.99 / 9.61 | 32.0 |
| tt | mux2i_4 | shielded | kit | 144 | 143 | 0.05 / 10.00 | 42.23 / 128.00 | 183.1 | 6.56 / 50.02 | 52.9 |
| tt | mux2i_4 | strongly-shielded | kit | 72 | 72 | 0.00 / 4.84 | 38.78 / 116.96 | 169.6 | 8.46 / 50.06 | 60.2 |
| tt | xnor2_1 | near-lumped | own | 128 | 2 | 0.17 / 5.63 | -0.11 / 5.62 | -23.8 | -0.00 / -0.12 | 0.7 |
| tt | xnor2_1 | near-lumped | kit | 128 | 69 | 0.17 / 5.63 | 5.48 / 18.74 | 64.7 | 0.00 / 0.17 | 1.1 |
| tt | xnor2_1 | moderate | own | 88 | 46 | 1.75 / 16.55 | -1.18 / -35.05 | -56.8 | -2.93 / -38.92 | -61.1 |
| tt | xnor2_1 | moderate | kit | 88 | 70 | 1.75 / 16.55 | 7.57 / 42.63 | 61.7 | -2.35 / -34.51 | -48.1 |
| tt | xnor2_1 | shielded | own | 136 | 94 | 0.15 / 4.34 | -7.21 / -42.71 | -107.1 | -7.36 / -42.83 | -107.1 |
| tt | xnor2_1 | shielded | kit | 136 | 131 | 0.15 / 4.34 | 8.75 / 41.64 | -89.9 | -5.93 / -36.59 | -104.2 |
| tt | xnor2_1 | strongly-shielded | own | 64 | 44 | 0.00 / 0.01 | 10.71 / 65.81 | -66.7 | 10.80 / 65.82 | -57.5 |
| tt | xnor2_1 | strongly-shielded | kit | 64 | 53 | 0.00 / 0.01 | 31.61 / 77.08 | 98.2 | 11.52 / 66.44 | -52.2 |
| tt | fa_1 | near-lumped | own | 264 | 21 | -0.08 / 8.05 | -0.24 / 7.98 | -73.8 | -0.09 / -0.58 | -3.9 |
| tt | fa_1 | near-lumped | kit | 264 | 177 | -0.08 / 8.05 | 7.18 / 39.58 | 232.6 | -0.07 / -0.80 | -7.6 |
| tt | fa_1 | moderate | own | 234 | 90 | 0.35 / 7.67 | -3.27 / -45.61 | -192.0 | -3.31 / -46.51 | -203.2 |
| tt | fa_1 | moderate | kit | 234 | 221 | 0.35 / 7.67 | 15.88 / 46.09 | -242.4 | -3.25 / -47.98 | -269.3 |
| tt | fa_1 | shielded | own | 258 | 125 | 0.14 / 4.56 | -2.55 / -48.48 | -148.5 | -3.03 / -48.66 | -149.7 |
| tt | fa_1 | shielded | kit | 258 | 258 | 0.14 / 4.56 | 23.67 / 51.55 | 188.6 | -1.21 / -48.96 | -150.6 |
| tt | fa_1 | strongly-shielded | own | 228 | 170 | 0.00 / 0.15 | 13.44 / 57.01 | 93.9 | 13.46 / 57.13 | 94.0 |
| tt | fa_1 | strongly-shielded | kit | 228 | 228 | 0.00 / 0.15 | 40.15 / 76.00 | 250.9 | 13.43 / 56.44 | 92.9 |
| tt | clkbuf_8 | near-lumped | own | 24 | 0 | 0.41 / 2.37 | 0.17 / 2.32 | 11.4 | -0.01 / -0.16 | -0.2 |
| tt | clkbuf_8 | near-lumped | kit | 24 | 22 | 0.41 / 2.37 | 19.28 / 30.97 | 238.8 | 0.02 / 0.24 | 0.3 |
| tt | clkbuf_8 | moderate | own | 24 | 13 | 0.10 / 2.39 | -6.43 / -30.91 | -86.0 | -6.11 / -32.23 | -87.2 |
| tt | clkbuf_8 | moderate | kit | 24 | 20 | 0.10 / 2.39 | 17.31 / 30.05 | 170.7 | -0.84 / -21.64 | -58.5 |
| tt | clkbuf_8 | shielded | own | 24 | 14 | 0.00 / 0.10 | -0.73 / -52.84 | -199.9 | -0.53 / -52.78 | -199.6 |
| tt | clkbuf_8 | shielded | kit | 24 | 23 | 0.00 / 0.10 | 21.02 / 80.58 | 132.1 | 1.23 / 41.94 | -114.3 |
| tt | clkbuf_8 | strongly-shielded | own | 28 | 25 | 0.00 / -0.04 | 17.22 / 46.94 | 72.7 | 17.43 / 47.11 | 73.0 |
| tt | clkbuf_8 | strongly-shielded | kit | 28 | 28 | 0.00 / -0.04 | 39.89 / 92.10 | 153.5 | 19.19 / 51.17 | 79.3 |
| tt | inv_1 | near-lumped | own | 32 | 7 | -0.47 / 17.25 | -0.63 / 17.20 | -71.2 | -0.06 / -1.18 | -7.8 |
| tt | inv_1 | near-lumped | kit | 32 | 28 | -0.47 / 17.25 | -18.32 / -30.74 | -298.8 | -0.16 / -4.53 | -29.8 |
| tt | inv_1 | moderate | own | 26 | 13 | 0.80 / 22.85 | -0.85 / -22.73 | -105.7 | -2.06 / -22.38 | -103.6 |
| tt | inv_1 | moderate | kit | 26 | 21 | 0.80 / 22.85 | 0.55 / 52.03 | -287.9 | -3.38 / -38.39 | -177.7 |
| tt | inv_1 | shielded | own | 30 | 25 | 0.05 / 7.86 | -7.02 / 65.22 | -101.2 | -6.81 / 65.28 | -97.8 |
| tt | inv_1 | shielded | kit | 30 | 30 | 0.05 / 7.86 | -13.58 / -42.51 | -224.1 | -7.67 / 58.38 | -109.9 |
| tt | inv_1 | strongly-shielded | own | 24 | 21 | 0.00 / 1.03 | 15.24 / 155.11 | 104.1 | 15.37 / 155.16 | 104.1 |
| tt | inv_1 | strongly-shielded | kit | 24 | 24 | 0.00 / 1.03 | 7.10 / 179.93 | -146.6 | 16.48 / 158.01 | 100.2 |
| tt | buf_1 | near-lumped | own | 26 | 1 | 0.38 / 5.09 | -0.08 / 5.08 | -14.1 | -0.17 / -0.72 | -3.5 |
| tt | buf_1 | near-lumped | kit | 26 | 17 | 0.38 / 5.09 | 2.01 / 35.97 | -147.3 | -0.31 / -0.70 | -6.6 |
| tt | buf_1 | moderate | own | 26 | 15 | 0.45 / 9.29 | -6.55 / -19.35 | -140.9 | -6.35 / -21.91 | -120.2 |
| tt | buf_1 | moderate | kit | 26 | 23 | 0.45 / 9.29 | -11.81 / -36.07 | -261.6 | -8.50 / -26.54 | -180.0 |
| tt | buf_1 | shielded | own | 30 | 23 | 0.01 / 13.74 | -2.76 / 23.13 | 29.5 | -4.52 / 23.23 | 29.6 |
| tt | buf_1 | shielded | kit | 30 | 25 | 0.01 / 13.74 | 5.22 / 31.60 | 56.4 | -4.94 / -21.77 | -31.2 |
| tt | buf_1 | strongly-shielded | own | 22 | 16 | 0.00 / 0.02 | 26.34 / 77.56 | 99.0 | 26.45 / 77.56 | 99.0 |
| tt | buf_1 | strongly-shielded | kit | 22 | 20 | 0.00 / 0.02 | 44.19 / 64.42 | 115.0 | 27.20 / 75.32 | 96.2 |
| tt | nand2_1 | near-lumped | own | 40 | 11 | 0.38 / 14.37 | 0.10 / 14.37 | 87.3 | -0.00 / -0.43 | -3.7 |
| tt | nand2_1 | near-lumped | kit | 40 | 25 | 0.38 / 14.37 | -8.33 / -22.37 | -255.4 | -0.03 / -1.41 | -13.0 |
| tt | nand2_1 | moderate | own | 52 | 43 | 0.54 / 18.90 | -6.96 / -54.56 | -127.8 | -7.50 / -59.87 | -168.9 |
| tt | nand2_1 | moderate | kit | 52 | 51 | 0.54 / 18.90 | -17.87 / -55.93 | -282.0 | -10.14 / -60.58 | -208.4 |
| tt | nand2_1 | shielded | own | 60 | 47 | 0.00 / 15.98 | -4.87 / 41.71 | -135.9 | -4.51 / 31.11 | -134.0 |
| tt | nand2_1 | shielded | kit | 60 | 57 | 0.00 / 15.98 | -11.69 / 40.33 | -221.2 | -4.72 / 30.44 | -144.5 |
| tt | nand2_1 | strongly-shielded | own | 44 | 34 | 0.00 / 12.90 | 20.96 / 114.87 | 96.4 | 21.17 / 114.87 | 96.4 |
| tt | nand2_1 | strongly-shielded | kit | 44 | 40 | 0.00 / 12.90 | 18.57 / 91.86 | -77.7 | 21.10 / 111.80 | 93.8 |
| ss | nand3_1 | near-lumped | own | 48 | 16 | 0.72 / 14.01 | 0.26 / 14.02 | 94.2 | 0.01 / -0.54 | -0.8 |
| ss | nand3_1 | near-lumped | kit | 48 | 31 | 0.72 / 14.01 | 24.84 / 63.08 | 434.0 | 0.03 / 2.49 | 4.0 |
| ss | nand3_1 | moderate | own | 48 | 25 | 0.94 / 15.79 | -1.74 / -39.94 | -140.6 | -4.58 / -39.26 | -136.8 |
| ss | nand3_1 | moderate | kit | 48 | 39 | 0.94 / 15.79 | 27.84 / 60.65 | 396.3 | 0.02 / -29.74 | -103.6 |
| ss | nand3_1 | shielded | own | 48 | 33 | 0.00 / 0.81 | -6.75 / 17.53 | -85.2 | -6.03 / 17.58 | -80.2 |
| ss | nand3_1 | shielded | kit | 48 | 44 | 0.00 / 0.81 | 23.24 / 72.58 | 208.5 | -1.01 / 23.30 | 48.5 |
| ss | a221oi_2 | near-lumped | own | 120 | 0 | 0.20 / -3.04 | 0.25 / -2.87 | -31.9 | 0.03 / 0.63 | 2.4 |
| ss | a221oi_2 | near-lumped | kit | 120 | 116 | 0.20 / -3.04 | 23.66 / 48.42 | 315.5 | 0.20 / 1.53 | 12.2 |
| ss | a221oi_2 | moderate | own | 130 | 40 | 0.42 / 14.13 | -1.34 / -13.68 | -105.5 | -1.58 / -13.65 | -105.2 |
| ss | a221oi_2 | moderate | kit | 130 | 126 | 0.42 / 14.13 | 26.66 / 53.34 | 287.4 | 0.97 / 9.83 | -27.2 |
| ss | a221oi_2 | shielded | own | 90 | 61 | 0.71 / 10.65 | -4.11 / 19.12 | -76.8 | -6.22 / -13.92 | -75.2 |
| ss | a221oi_2 | shielded | kit | 90 | 86 | 0.71 / 10.65 | 29.89 / 61.26 | 217.8 | 0.43 / 21.12 | 32.9 |
| ss | a221oi_2 | strongly-shielded | own | 40 | 27 | 0.37 / 0.97 | -3.63 / 43.28 | -40.5 | -4.66 / 43.36 | -43.0 |
| ss | a221oi_2 | strongly-shielded | kit | 40 | 40 | 0.37 / 0.97 | 40.84 / 90.11 | 130.7 | 2.71 / 49.19 | -35.3 |
| ss | mux2i_4 | near-lumped | kit | 88 | 88 | 0.15 / 2.39 | 50.51 / 69.49 | 476.5 | 1.09 / 4.22 | 15.3 |
| ss | mux2i_4 | moderate | kit | 64 | 64 | 0.21 / 3.85 | 55.07 / 91.45 | 438.9 | 3.31 / 9.13 | 46.8 |
| ss | mux2i_4 | shielded | kit | 104 | 104 | 0.01 / 11.49 | 65.35 / 139.04 | 339.8 | 8.35 / 38.77 | 64.3 |
| ss | mux2i_4 | strongly-shielded | kit | 64 | 64 | 0.00 / 0.51 | 73.07 / 162.98 | 316.7 | 14.83 / 57.85 | 70.9 |
| ss | xnor2_1 | near-lumped | own | 64 | 2 | 0.24 / 5.22 | 0.14 / 5.22 | -23.4 | 0.00 / 0.05 | 0.4 |
| ss | xnor2_1 | near-lumped | kit | 64 | 64 | 0.24 / 5.22 | 26.36 / 44.26 | 226.3 | 0.05 / 0.32 | 1.4 |
| ss | xnor2_1 | moderate | own | 80 | 29 | 1.66 / 8.04 | -0.96 / -16.45 | -43.9 | -1.60 / -20.62 | -54.8 |
| ss | xnor2_1 | moderate | kit | 80 | 80 | 1.66 / 8.04 | 34.41 / 70.80 | 211.4 | 0.30 / -9.82 | -35.1 |
| ss | xnor2_1 | shielded | own | 64 | 36 | 0.05 / 1.22 | -5.64 / -13.56 | -86.2 | -5.53 / -13.64 | -83.6 |
| ss | xnor2_1 | shielded | kit | 64 | 64 | 0.05 / 1.22 | 26.84 / 59.48 | 211.2 | -0.68 / 13.88 | -32.8 |
| ss | fa_1 | near-lumped | kit | 144 | 144 | 0.17 / 3.80 | 47.76 / 84.41 | 703.1 | 0.05 / 0.68 | 7.4 |
| ss | fa_1 | moderate | kit | 210 | 210 | 0.41 / 1.78 | 48.28 / 104.09 | 663.7 | 0.18 / -39.06 | -254.1 |
| ss | fa_1 | shielded | kit | 174 | 174 | 0.00 / 2.19 | 57.96 / 106.57 | 627.2 | 0.99 / 18.81 | 54.0 |
| ss | fa_1 | strongly-shielded | kit | 162 | 162 | 0.00 / 0.04 | 69.16 / 115.53 | 615.3 | 9.12 / 33.07 | 89.3 |
| ss | clkbuf_8 | near-lumped | kit | 20 | 20 | 0.29 / 2.26 | 32.44 / 44.41 | 395.3 | 0.04 / 0.41 | 0.7 |
| ss | clkbuf_8 | moderate | kit | 16 | 16 | 0.03 / 2.73 | 33.02 / 47.99 | 323.2 | 0.70 / -5.53 | -31.0 |
| ss | clkbuf_8 | shielded | kit | 20 | 20 | 0.00 / 0.01 | 44.82 / 75.74 | 220.1 | 8.50 / 23.09 | 56.5 |
| ss | clkbuf_8 | strongly-shielded | kit | 16 | 16 | 0.00 / 0.12 | 47.99 / 101.74 | 181.8 | 7.36 / 41.43 | 60.3 |
| ss | inv_1 | near-lumped | own | 20 | 4 | -0.23 / 16.10 | -0.42 / 16.08 | 75.8 | -0.01 / -0.58 | -5.3 |
| ss | inv_1 | near-lumped | kit | 20 | 19 | -0.23 / 16.10 | -12.49 / 48.98 | 296.2 | -0.01 / -1.94 | -17.7 |
| ss | inv_1 | moderate | own | 18 | 10 | 0.62 / 20.67 | -0.34 / -17.06 | -104.9 | -2.39 / -17.16 | -105.2 |
| ss | inv_1 | moderate | kit | 18 | 18 | 0.62 / 20.67 | -13.75 / 74.99 | 283.4 | -0.72 / -25.54 | -176.6 |
| ss | inv_1 | shielded | own | 24 | 21 | 0.04 / 8.05 | -5.92 / 28.09 | -124.3 | -5.85 / 28.05 | -120.4 |
| ss | inv_1 | shielded | kit | 24 | 24 | 0.04 / 8.05 | 6.21 / 73.57 | -251.3 | -4.34 / 27.20 | -116.5 |
| ss | inv_1 | strongly-shielded | own | 18 | 14 | 0.00 / -0.38 | 21.50 / 98.24 | 83.2 | 21.64 / 98.25 | 83.3 |
| ss | inv_1 | strongly-shielded | kit | 18 | 18 | 0.00 / -0.38 | 30.60 / 176.93 | 166.6 | 20.96 / 107.51 | 79.5 |
| ss | buf_1 | near-lumped | own | 18 | 2 | 0.66 / 6.41 | 0.31 / 6.05 | 12.4 | -0.05 / -0.39 | -2.1 |
| ss | buf_1 | near-lumped | kit | 18 | 16 | 0.66 / 6.41 | 20.48 / 63.98 | 181.8 | 0.10 / 0.67 | 3.6 |
| ss | buf_1 | moderate | own | 18 | 11 | 0.58 / 12.71 | -4.51 / -18.35 | -60.6 | -6.86 / -18.69 | -62.5 |
| ss | buf_1 | moderate | kit | 18 | 17 | 0.58 / 12.71 | 20.93 / 43.66 | 170.0 | -2.20 / -15.69 | -51.2 |
| ss | buf_1 | shielded | own | 20 | 11 | 0.01 / 0.18 | -2.93 / -25.46 | -102.5 | -2.91 / -25.56 | -103.1 |
| ss | buf_1 | shielded | kit | 20 | 20 | 0.01 / 0.18 | 25.17 / 69.12 | 193.6 | 0.75 / -23.73 | -95.6 |
| ss | buf_1 | strongly-shielded | own | 8 | 6 | 0.00 / 0.00 | 11.38 / 31.35 | 38.5 | 11.51 / 31.38 | 38.5 |
| ss | buf_1 | strongly-shielded | kit | 8 | 8 | 0.00 / 0.00 | 47.74 / 88.14 | 118.7 | 14.19 / 34.99 | 42.9 |
| ss | nand2_1 | near-lumped | own | 32 | 8 | 0.56 / 14.08 | 0.11 / 13.26 | 75.8 | 0.01 / -0.77 | -5.8 |
| ss | nand2_1 | near-lumped | kit | 32 | 21 | 0.56 / 14.08 | 11.88 / 53.96 | 385.6 | 0.06 / 1.95 | 15.5 |
| ss | nand2_1 | moderate | own | 36 | 23 | 0.54 / 13.12 | -3.49 / -16.03 | -96.1 | -5.17 / -23.42 | -111.0 |
| ss | nand2_1 | moderate | kit | 36 | 34 | 0.54 / 13.12 | 3.96 / 57.83 | 295.6 | -0.25 / -16.09 | -97.7 |
| ss | nand2_1 | shielded | own | 36 | 27 | 0.08 / 8.74 | -5.28 / 22.46 | -62.9 | -6.05 / 13.32 | -72.3 |
| ss | nand2_1 | shielded | kit | 36 | 33 | 0.08 / 8.74 | 17.90 / 84.07 | 177.7 | -3.37 / 26.28 | -49.6 |
| ss | nand2_1 | strongly-shielded | own | 32 | 18 | 0.00 / 0.01 | 17.73 / 71.31 | 76.9 | 18.37 / 71.35 | 76.9 |
| ss | nand2_1 | strongly-shielded | kit | 32 | 32 | 0.00 / 0.01 | 38.17 / 143.19 | 206.1 | 19.54 / 79.37 | 85.6 |

The cell-corners below are left out of the written library and have no own-table verdict.

- mux2i_4 at tt: `abceff:liberty:sky130_fd_sc_hd__mux2i_4/tt/present`, left out by abceff lib: kit median 25.9% on the kit grid, above the 25% bound of the plain netlist
- mux2i_4 at ss: `abceff:liberty:sky130_fd_sc_hd__mux2i_4/ss/present`, left out by abceff lib: kit median 32.9% on the kit grid, above the 25% bound of the plain netlist
- fa_1 at ss: `abceff:liberty:sky130_fd_sc_hd__fa_1/ss/present`, left out by abceff lib: kit median 29.2% on the kit grid, above the 25% bound of the plain netlist; every arc now meets the arc bound between grid points, since each table takes its own largest state
- clkbuf_8 at ss: `abceff:liberty:sky130_fd_sc_hd__clkbuf_8/ss/present`, left out by abceff lib: kit median 26.5% on the kit grid, above the 25% bound of the plain netlist (23.1% over every own entry with the refined points, which the per-cell rule does not take)

## 2. Trust ratios

The table gives the trust ratio of each cell, arc, edge, corner and table source, with the point that fails at the lowest rho. A point is a net at one input slew.

| corner | cell | arc | edge | table source | points | failing | trust ratio | lowest failing rho | failing point |
|---|---|---|---|---|---:|---:|---|---:|---|
| tt | nand3_1 | A->Y | rise | own | 46 | 21 | 0.233 | 0.239 | nand3_1_Y_005 at 0.0230506 ns |
| tt | nand3_1 | A->Y | rise | kit | 46 | 22 | 0.233 | 0.239 | nand3_1_Y_005 at 0.0230506 ns |
| tt | nand3_1 | B->Y | rise | own | 46 | 21 | 0.222 | 0.239 | nand3_1_Y_005 at 0.0230506 ns |
| tt | nand3_1 | B->Y | rise | kit | 46 | 20 | 0.222 | 0.239 | nand3_1_Y_005 at 0.0230506 ns |
| tt | nand3_1 | C->Y | rise | own | 46 | 22 | 0.222 | 0.239 | nand3_1_Y_005 at 0.0230506 ns |
| tt | nand3_1 | C->Y | rise | kit | 46 | 22 | 0.222 | 0.239 | nand3_1_Y_005 at 0.0230506 ns |
| tt | nand3_1 | A->Y | fall | own | 46 | 25 | 0.213 | 0.232 | nand3_1_Y_005 at 1.07537 ns |
| tt | nand3_1 | A->Y | fall | kit | 46 | 24 | 0.213 | 0.232 | nand3_1_Y_005 at 1.07537 ns |
| tt | nand3_1 | B->Y | fall | own | 46 | 22 | 0.217 | 0.229 | nand3_1_Y_005 at 1.07537 ns |
| tt | nand3_1 | B->Y | fall | kit | 46 | 22 | 0.217 | 0.229 | nand3_1_Y_005 at 1.07537 ns |
| tt | nand3_1 | C->Y | fall | own | 46 | 24 | 0.13 | 0.227 | nand3_1_Y_005 at 1.28769 ns |
| tt | nand3_1 | C->Y | fall | kit | 46 | 23 | 0.13 | 0.227 | nand3_1_Y_005 at 1.28769 ns |
| tt | a221oi_2 | A1->Y | rise | own | 74 | 28 | 0.265 | 0.266 | a221oi_2_Y_035 at 0.0230506 ns |
| tt | a221oi_2 | A1->Y | rise | kit | 74 | 22 | 0.266 | 0.269 | a221oi_2_Y_006 at 0.650743 ns |
| tt | a221oi_2 | A2->Y | rise | own | 74 | 26 | 0.266 | 0.266 | a221oi_2_Y_035 at 0.0230506 ns |
| tt | a221oi_2 | A2->Y | rise | kit | 74 | 22 | 0.266 | 0.27 | a221oi_2_Y_006 at 0.650743 ns |
| tt | a221oi_2 | B1->Y | rise | own | 74 | 29 | 0.265 | 0.266 | a221oi_2_Y_035 at 0.0230506 ns |
| tt | a221oi_2 | B1->Y | rise | kit | 74 | 20 | 0.266 | 0.269 | a221oi_2_Y_006 at 0.650743 ns |
| tt | a221oi_2 | B2->Y | rise | own | 74 | 26 | 0.265 | 0.266 | a221oi_2_Y_035 at 0.0230506 ns |
| tt | a221oi_2 | B2->Y | rise | kit | 74 | 21 | 0.266 | 0.27 | a221oi_2_Y_006 at 0.650743 ns |
| tt | a221oi_2 | C1->Y | rise | own | 74 | 25 | 0.241 | 0.266 | a221oi_2_Y_035 at 0.0230506 ns |
| tt | a221oi_2 | C1->Y | rise | kit | 74 | 19 | 0.267 | 0.27 | a221oi_2_Y_006 at 0.0230506 ns |
| tt | a221oi_2 | A1->Y | fall | own | 48 | 13 | 0.316 | 0.373 | a221oi_2_Y_031 at 0.0230506 ns |
| tt | a221oi_2 | A1->Y | fall | kit | 48 | 11 | 0.316 | 0.373 | a221oi_2_Y_031 at 0.0230506 ns |
| tt | a221oi_2 | A2->Y | fall | own | 48 | 13 | 0.374 | 0.374 | a221oi_2_Y_031 at 0.0230506 ns |
| tt | a221oi_2 | A2->Y | fall | kit | 48 | 10 | 0.374 | 0.374 | a221oi_2_Y_031 at 0.0230506 ns |
| tt | a221oi_2 | B1->Y | fall | own | 48 | 12 | 0.367 | 0.381 | a221oi_2_Y_031 at 0.0230506 ns |
| tt | a221oi_2 | B1->Y | fall | kit | 48 | 17 | 0.35 | 0.367 | a221oi_2_Y_005 at 1.07537 ns |
| tt | a221oi_2 | B2->Y | fall | own | 48 | 12 | 0.354 | 0.38 | a221oi_2_Y_031 at 0.0230506 ns |
| tt | a221oi_2 | B2->Y | fall | kit | 48 | 15 | 0.354 | 0.38 | a221oi_2_Y_031 at 0.0230506 ns |
| tt | a221oi_2 | C1->Y | fall | own | 48 | 19 | 0.261 | 0.327 | a221oi_2_Y_032 at 0.0230506 ns |
| tt | a221oi_2 | C1->Y | fall | kit | 48 | 19 | 0.261 | 0.327 | a221oi_2_Y_032 at 0.0230506 ns |
| tt | mux2i_4 | A0->Y | rise | kit | 70 | 21 | 0.344 | 0.345 | mux2i_4_Y_028 at 0.0230506 ns |
| tt | mux2i_4 | A1->Y | rise | kit | 70 | 21 | 0.357 | 0.36 | mux2i_4_Y_028 at 0.0230506 ns |
| tt | mux2i_4 | S->Y | rise | kit | 140 | 55 | 0.345 | 0.345 | mux2i_4_Y_028 at 0.0230506 ns |
| tt | mux2i_4 | A0->Y | fall | kit | 52 | 15 | 0.804 | 0.966 | mux2i_4_Y_028 at 0.650743 ns |
| tt | mux2i_4 | A1->Y | fall | kit | 52 | 16 | 0.359 | 0.36 | mux2i_4_Y_005 at 0.0230506 ns |
| tt | mux2i_4 | S->Y | fall | kit | 104 | 17 | 0.603 | 0.625 | mux2i_4_Y_022 at 0.0230506 ns |
| tt | xnor2_1 | A->Y | rise | own | 104 | 39 | 0.142 | 0.161 | xnor2_1_Y_005 at 1.07537 ns |
| tt | xnor2_1 | A->Y | rise | kit | 104 | 34 | 0.165 | 0.166 | xnor2_1_Y_006 at 0.0230506 ns |
| tt | xnor2_1 | B->Y | rise | own | 104 | 42 | 0.143 | 0.161 | xnor2_1_Y_005 at 1.07537 ns |
| tt | xnor2_1 | B->Y | rise | kit | 104 | 36 | 0.165 | 0.166 | xnor2_1_Y_006 at 0.0230506 ns |
| tt | xnor2_1 | A->Y | fall | own | 104 | 47 | 0.194 | 0.222 | xnor2_1_Y_005 at 0.650743 ns |
| tt | xnor2_1 | A->Y | fall | kit | 104 | 47 | 0.194 | 0.222 | xnor2_1_Y_005 at 0.650743 ns |
| tt | xnor2_1 | B->Y | fall | own | 104 | 47 | 0.2 | 0.222 | xnor2_1_Y_005 at 0.650743 ns |
| tt | xnor2_1 | B->Y | fall | kit | 104 | 46 | 0.2 | 0.222 | xnor2_1_Y_005 at 0.650743 ns |
| tt | fa_1 | A->COUT | rise | own | 64 | 34 | 0.224 | 0.239 | fa_1_COUT_031 at 0.0230506 ns |
| tt | fa_1 | A->COUT | rise | kit | 64 | 35 | 0.222 | 0.224 | fa_1_COUT_007 at 0.0230506 ns |
| tt | fa_1 | B->COUT | rise | own | 64 | 34 | 0.239 | 0.239 | fa_1_COUT_031 at 0.0230506 ns |
| tt | fa_1 | B->COUT | rise | kit | 64 | 35 | 0.222 | 0.224 | fa_1_COUT_007 at 0.0230506 ns |
| tt | fa_1 | CIN->COUT | rise | own | 64 | 34 | 0.239 | 0.239 | fa_1_COUT_031 at 0.0230506 ns |
| tt | fa_1 | CIN->COUT | rise | kit | 64 | 35 | 0.222 | 0.223 | fa_1_COUT_007 at 0.0230506 ns |
| tt | fa_1 | A->COUT | fall | own | 44 | 11 | 0.294 | 0.296 | fa_1_COUT_005 at 0.0230506 ns |
| tt | fa_1 | A->COUT | fall | kit | 44 | 4 | 0.595 | 0.671 | fa_1_COUT_006 at 0.650743 ns |
| tt | fa_1 | B->COUT | fall | own | 44 | 10 | 0.294 | 0.297 | fa_1_COUT_005 at 0.0230506 ns |
| tt | fa_1 | B->COUT | fall | kit | 44 | 4 | 0.594 | 0.671 | fa_1_COUT_006 at 0.650743 ns |
| tt | fa_1 | CIN->COUT | fall | own | 44 | 9 | 0.294 | 0.296 | fa_1_COUT_005 at 0.0230506 ns |
| tt | fa_1 | CIN->COUT | fall | kit | 44 | 4 | 0.633 | 0.67 | fa_1_COUT_006 at 1.07537 ns |
| tt | fa_1 | A->SUM | rise | own | 128 | 58 | 0.221 | 0.233 | fa_1_SUM_032 at 0.0230506 ns |
| tt | fa_1 | A->SUM | rise | kit | 128 | 61 | 0.182 | 0.22 | fa_1_SUM_031 at 0.0230506 ns |
| tt | fa_1 | B->SUM | rise | own | 128 | 58 | 0.232 | 0.233 | fa_1_SUM_032 at 0.0230506 ns |
| tt | fa_1 | B->SUM | rise | kit | 128 | 61 | 0.182 | 0.22 | fa_1_SUM_031 at 1.07537 ns |
| tt | fa_1 | CIN->SUM | rise | own | 128 | 58 | 0.233 | 0.233 | fa_1_SUM_032 at 0.0230506 ns |
| tt | fa_1 | CIN->SUM | rise | kit | 128 | 61 | 0.186 | 0.22 | fa_1_SUM_031 at 1.07537 ns |
| tt | fa_1 | A->SUM | fall | own | 92 | 23 | 0.307 | 0.309 | fa_1_SUM_005 at 0.0230506 ns |
| tt | fa_1 | A->SUM | fall | kit | 92 | 7 | 0.655 | 0.657 | fa_1_SUM_006 at 0.0230506 ns |
| tt | fa_1 | B->SUM | fall | own | 92 | 21 | 0.307 | 0.309 | fa_1_SUM_005 at 0.0230506 ns |
| tt | fa_1 | B->SUM | fall | kit | 92 | 7 | 0.654 | 0.656 | fa_1_SUM_006 at 0.0230506 ns |
| tt | fa_1 | CIN->SUM | fall | own | 92 | 22 | 0.307 | 0.31 | fa_1_SUM_005 at 0.650743 ns |
| tt | fa_1 | CIN->SUM | fall | kit | 92 | 7 | 0.653 | 0.654 | fa_1_SUM_006 at 0.0230506 ns |
| tt | clkbuf_8 | A->X | rise | own | 52 | 29 | 0.104 | 0.287 | clkbuf_8_X_021 at 1.07537 ns |
| tt | clkbuf_8 | A->X | rise | kit | 52 | 23 | 0.287 | 0.287 | clkbuf_8_X_021 at 0.0230506 ns |
| tt | clkbuf_8 | A->X | fall | own | 48 | 22 | 0.131 | 0.412 | clkbuf_8_X_021 at 1.07537 ns |
| tt | clkbuf_8 | A->X | fall | kit | 48 | 21 | 0.131 | 0.412 | clkbuf_8_X_021 at 1.07537 ns |
| tt | inv_1 | A->Y | rise | own | 66 | 30 | 0.169 | 0.277 | inv_1_Y_006 at 0.0230506 ns |
| tt | inv_1 | A->Y | rise | kit | 66 | 35 | 0.124 | 0.143 | inv_1_Y_008 at 0.0230506 ns |
| tt | inv_1 | A->Y | fall | own | 46 | 23 | 0.161 | 0.224 | inv_1_Y_032 at 0.0230506 ns |
| tt | inv_1 | A->Y | fall | kit | 46 | 21 | 0.161 | 0.224 | inv_1_Y_032 at 0.0230506 ns |
| tt | buf_1 | A->X | rise | own | 58 | 34 | 0.2 | 0.212 | buf_1_X_024 at 1.07537 ns |
| tt | buf_1 | A->X | rise | kit | 58 | 38 | 0.11 | 0.18 | buf_1_X_005 at 1.07537 ns |
| tt | buf_1 | A->X | fall | own | 46 | 19 | 0.245 | 0.401 | buf_1_X_005 at 1.07537 ns |
| tt | buf_1 | A->X | fall | kit | 46 | 18 | 0.245 | 0.401 | buf_1_X_005 at 1.07537 ns |
| tt | nand2_1 | A->Y | rise | own | 54 | 31 | 0.207 | 0.226 | nand2_1_Y_006 at 0.0230506 ns |
| tt | nand2_1 | A->Y | rise | kit | 54 | 31 | 0.207 | 0.226 | nand2_1_Y_006 at 0.0230506 ns |
| tt | nand2_1 | B->Y | rise | own | 54 | 30 | 0.218 | 0.226 | nand2_1_Y_006 at 0.0230506 ns |
| tt | nand2_1 | B->Y | rise | kit | 54 | 29 | 0.218 | 0.226 | nand2_1_Y_006 at 0.0230506 ns |
| tt | nand2_1 | A->Y | fall | own | 44 | 25 | 0.225 | 0.31 | nand2_1_Y_006 at 0.0230506 ns |
| tt | nand2_1 | A->Y | fall | kit | 44 | 25 | 0.225 | 0.31 | nand2_1_Y_006 at 0.0230506 ns |
| tt | nand2_1 | B->Y | fall | own | 44 | 24 | 0.256 | 0.301 | nand2_1_Y_006 at 1.07537 ns |
| tt | nand2_1 | B->Y | fall | kit | 44 | 24 | 0.256 | 0.301 | nand2_1_Y_006 at 1.07537 ns |
| ss | nand3_1 | A->Y | rise | own | 24 | 10 | 0.288 | 0.288 | nand3_1_Y_020 at 0.0281727 ns |
| ss | nand3_1 | A->Y | rise | kit | 24 | 8 | 0.288 | 0.288 | nand3_1_Y_020 at 0.0281727 ns |
| ss | nand3_1 | B->Y | rise | own | 24 | 9 | 0.288 | 0.288 | nand3_1_Y_020 at 0.0281727 ns |
| ss | nand3_1 | B->Y | rise | kit | 24 | 4 | 0.413 | 0.414 | nand3_1_Y_019 at 0.0281727 ns |
| ss | nand3_1 | C->Y | rise | own | 24 | 9 | 0.235 | 0.288 | nand3_1_Y_021 at 0.0281727 ns |
| ss | nand3_1 | C->Y | rise | kit | 24 | 5 | 0.288 | 0.288 | nand3_1_Y_020 at 0.0281727 ns |
| ss | nand3_1 | A->Y | fall | own | 24 | 9 | 0.179 | 0.225 | nand3_1_Y_020 at 0.0281727 ns |
| ss | nand3_1 | A->Y | fall | kit | 24 | 7 | 0.226 | 0.259 | nand3_1_Y_007 at 0.0281727 ns |
| ss | nand3_1 | B->Y | fall | own | 24 | 7 | 0.259 | 0.322 | nand3_1_Y_019 at 1.20237 ns |
| ss | nand3_1 | B->Y | fall | kit | 24 | 5 | 0.226 | 0.259 | nand3_1_Y_007 at 0.0281727 ns |
| ss | nand3_1 | C->Y | fall | own | 24 | 7 | 0.258 | 0.323 | nand3_1_Y_019 at 1.20237 ns |
| ss | nand3_1 | C->Y | fall | kit | 24 | 5 | 0.226 | 0.258 | nand3_1_Y_007 at 0.0281727 ns |
| ss | a221oi_2 | A1->Y | rise | own | 42 | 13 | 0.397 | 0.399 | a221oi_2_Y_037 at 0.0281727 ns |
| ss | a221oi_2 | A1->Y | rise | kit | 42 | 1 | 0.828 | 0.832 | a221oi_2_Y_028 at 0.0281727 ns |
| ss | a221oi_2 | A2->Y | rise | own | 42 | 13 | 0.398 | 0.399 | a221oi_2_Y_037 at 0.0281727 ns |
| ss | a221oi_2 | A2->Y | rise | kit | 42 | 0 | at least 0.833 |  |  |
| ss | a221oi_2 | B1->Y | rise | own | 42 | 13 | 0.397 | 0.399 | a221oi_2_Y_037 at 0.0281727 ns |
| ss | a221oi_2 | B1->Y | rise | kit | 42 | 2 | 0.776 | 0.779 | a221oi_2_Y_029 at 0.0281727 ns |
| ss | a221oi_2 | B2->Y | rise | own | 42 | 13 | 0.398 | 0.399 | a221oi_2_Y_037 at 0.0281727 ns |
| ss | a221oi_2 | B2->Y | rise | kit | 42 | 0 | at least 0.832 |  |  |
| ss | a221oi_2 | C1->Y | rise | own | 42 | 13 | 0.316 | 0.398 | a221oi_2_Y_037 at 0.0281727 ns |
| ss | a221oi_2 | C1->Y | rise | kit | 42 | 0 | at least 0.834 |  |  |
| ss | a221oi_2 | A1->Y | fall | own | 34 | 9 | 0.462 | 0.555 | a221oi_2_Y_035 at 1.20237 ns |
| ss | a221oi_2 | A1->Y | fall | kit | 34 | 8 | 0.683 | 0.834 | a221oi_2_Y_024 at 0.0281727 ns |
| ss | a221oi_2 | A2->Y | fall | own | 34 | 7 | 0.584 | 0.603 | a221oi_2_Y_034 at 0.0281727 ns |
| ss | a221oi_2 | A2->Y | fall | kit | 34 | 6 | 0.727 | 0.834 | a221oi_2_Y_024 at 0.0281727 ns |
| ss | a221oi_2 | B1->Y | fall | own | 34 | 9 | 0.528 | 0.539 | a221oi_2_Y_035 at 1.20237 ns |
| ss | a221oi_2 | B1->Y | fall | kit | 34 | 9 | 0.621 | 0.693 | a221oi_2_Y_035 at 0.0281727 ns |
| ss | a221oi_2 | B2->Y | fall | own | 34 | 7 | 0.508 | 0.576 | a221oi_2_Y_035 at 1.20237 ns |
| ss | a221oi_2 | B2->Y | fall | kit | 34 | 6 | 0.694 | 0.88 | a221oi_2_Y_024 at 0.0281727 ns |
| ss | a221oi_2 | C1->Y | fall | own | 34 | 15 | 0.392 | 0.418 | a221oi_2_Y_031 at 0.0281727 ns |
| ss | a221oi_2 | C1->Y | fall | kit | 34 | 16 | 0.231 | 0.392 | a221oi_2_Y_033 at 0.0281727 ns |
| ss | mux2i_4 | A0->Y | rise | kit | 44 | 22 | 0.221 | 0.222 | mux2i_4_Y_028 at 0.0281727 ns |
| ss | mux2i_4 | A1->Y | rise | kit | 44 | 21 | 0.226 | 0.228 | mux2i_4_Y_028 at 0.0281727 ns |
| ss | mux2i_4 | S->Y | rise | kit | 88 | 47 | 0.138 | 0.221 | mux2i_4_Y_028 at 0.629961 ns |
| ss | mux2i_4 | A0->Y | fall | kit | 36 | 13 | 0.191 | 0.332 | mux2i_4_Y_022 at 0.0281727 ns |
| ss | mux2i_4 | A1->Y | fall | kit | 36 | 16 | 0.126 | 0.126 | mux2i_4_Y_035 at 0.0281727 ns |
| ss | mux2i_4 | S->Y | fall | kit | 72 | 26 | 0.124 | 0.126 | mux2i_4_Y_035 at 0.0281727 ns |
| ss | xnor2_1 | A->Y | rise | own | 52 | 15 | 0.25 | 0.255 | xnor2_1_Y_022 at 1.20237 ns |
| ss | xnor2_1 | A->Y | rise | kit | 52 | 6 | 0.25 | 0.255 | xnor2_1_Y_022 at 1.20237 ns |
| ss | xnor2_1 | B->Y | rise | own | 52 | 15 | 0.25 | 0.255 | xnor2_1_Y_022 at 1.20237 ns |
| ss | xnor2_1 | B->Y | rise | kit | 52 | 6 | 0.25 | 0.255 | xnor2_1_Y_022 at 1.20237 ns |
| ss | xnor2_1 | A->Y | fall | own | 52 | 15 | 0.247 | 0.293 | xnor2_1_Y_022 at 1.20237 ns |
| ss | xnor2_1 | A->Y | fall | kit | 52 | 7 | 0.617 | 0.622 | xnor2_1_Y_011 at 0.0281727 ns |
| ss | xnor2_1 | B->Y | fall | own | 52 | 17 | 0.238 | 0.293 | xnor2_1_Y_022 at 1.20237 ns |
| ss | xnor2_1 | B->Y | fall | kit | 52 | 10 | 0.618 | 0.622 | xnor2_1_Y_011 at 0.0281727 ns |
| ss | fa_1 | A->COUT | rise | kit | 38 | 14 | 0.312 | 0.42 | fa_1_COUT_026 at 0.629961 ns |
| ss | fa_1 | B->COUT | rise | kit | 38 | 14 | 0.31 | 0.42 | fa_1_COUT_026 at 0.0281727 ns |
| ss | fa_1 | CIN->COUT | rise | kit | 38 | 14 | 0.31 | 0.419 | fa_1_COUT_026 at 0.629961 ns |
| ss | fa_1 | A->COUT | fall | kit | 36 | 9 | 1.95 | 2.89 | fa_1_COUT_027 at 0.629961 ns |
| ss | fa_1 | B->COUT | fall | kit | 36 | 9 | 1.95 | 2.89 | fa_1_COUT_027 at 0.629961 ns |
| ss | fa_1 | CIN->COUT | fall | kit | 36 | 9 | 1.94 | 2.89 | fa_1_COUT_027 at 0.0281727 ns |
| ss | fa_1 | A->SUM | rise | kit | 80 | 32 | 0.287 | 0.31 | fa_1_SUM_025 at 0.629961 ns |
| ss | fa_1 | B->SUM | rise | kit | 80 | 31 | 0.287 | 0.31 | fa_1_SUM_025 at 0.0281727 ns |
| ss | fa_1 | CIN->SUM | rise | kit | 80 | 32 | 0.287 | 0.309 | fa_1_SUM_025 at 0.0281727 ns |
| ss | fa_1 | A->SUM | fall | kit | 76 | 19 | 2.86 | 2.86 | fa_1_SUM_027 at 0.0281727 ns |
| ss | fa_1 | B->SUM | fall | kit | 76 | 18 | 1.68 | 2.85 | fa_1_SUM_027 at 0.0281727 ns |
| ss | fa_1 | CIN->SUM | fall | kit | 76 | 19 | 1.68 | 2.85 | fa_1_SUM_027 at 0.0281727 ns |
| ss | clkbuf_8 | A->X | rise | kit | 38 | 16 | 0.302 | 0.683 | clkbuf_8_X_023 at 0.0281727 ns |
| ss | clkbuf_8 | A->X | fall | kit | 34 | 12 | 0.215 | 0.216 | clkbuf_8_X_021 at 0.0281727 ns |
| ss | inv_1 | A->Y | rise | own | 44 | 19 | 0.241 | 0.308 | inv_1_Y_026 at 1.20237 ns |
| ss | inv_1 | A->Y | rise | kit | 44 | 16 | 0.241 | 0.308 | inv_1_Y_026 at 1.20237 ns |
| ss | inv_1 | A->Y | fall | own | 36 | 20 | 0.242 | 0.255 | inv_1_Y_027 at 0.0281727 ns |
| ss | inv_1 | A->Y | fall | kit | 36 | 16 | 0.271 | 0.577 | inv_1_Y_023 at 1.48857 ns |
| ss | buf_1 | A->X | rise | own | 32 | 13 | 0.16 | 0.221 | buf_1_X_008 at 1.20237 ns |
| ss | buf_1 | A->X | rise | kit | 32 | 13 | 0.16 | 0.221 | buf_1_X_008 at 1.20237 ns |
| ss | buf_1 | A->X | fall | own | 32 | 15 | 0.156 | 0.303 | buf_1_X_024 at 1.20237 ns |
| ss | buf_1 | A->X | fall | kit | 32 | 8 | 1.3 | 1.32 | buf_1_X_027 at 0.0281727 ns |
| ss | nand2_1 | A->Y | rise | own | 34 | 15 | 0.211 | 0.212 | nand2_1_Y_023 at 0.0281727 ns |
| ss | nand2_1 | A->Y | rise | kit | 34 | 12 | 0.211 | 0.212 | nand2_1_Y_023 at 0.0281727 ns |
| ss | nand2_1 | B->Y | rise | own | 34 | 14 | 0.16 | 0.212 | nand2_1_Y_023 at 0.0281727 ns |
| ss | nand2_1 | B->Y | rise | kit | 34 | 11 | 0.16 | 0.212 | nand2_1_Y_023 at 0.0281727 ns |
| ss | nand2_1 | A->Y | fall | own | 34 | 15 | 0.154 | 0.243 | nand2_1_Y_023 at 0.0281727 ns |
| ss | nand2_1 | A->Y | fall | kit | 34 | 14 | 0.294 | 0.362 | nand2_1_Y_008 at 0.0281727 ns |
| ss | nand2_1 | B->Y | fall | own | 34 | 17 | 0.182 | 0.242 | nand2_1_Y_023 at 1.20237 ns |
| ss | nand2_1 | B->Y | fall | kit | 34 | 13 | 0.34 | 0.363 | nand2_1_Y_008 at 0.0281727 ns |

## 3. Error histograms

The histograms count the points of each cell and class by their total and resistive error in %. A bin holds its lower edge and not its upper one. One sheet of each corner and table source draws them.

![tt, own tables](verdict_tt_own.svg)

![tt, kit tables](verdict_tt_kit.svg)

![ss, own tables](verdict_ss_own.svg)

![ss, kit tables](verdict_ss_kit.svg)

At tt with the own tables, the total error of each cell and class falls in these bins (percent).

| cell | class | < -100 | -100 to -50 | -50 to -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to 0 | 0 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | 20 to 50 | 50 to 100 | >= 100 | points |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| nand3_1 | near-lumped | 0 | 0 | 0 | 0 | 7 | 11 | 18 | 18 | 0 | 9 | 9 | 0 | 0 | 0 | 72 |
| nand3_1 | moderate | 0 | 0 | 0 | 9 | 15 | 12 | 12 | 6 | 6 | 6 | 6 | 0 | 0 | 0 | 72 |
| nand3_1 | shielded | 0 | 0 | 6 | 14 | 24 | 4 | 4 | 2 | 3 | 5 | 9 | 1 | 0 | 0 | 72 |
| nand3_1 | strongly-shielded | 0 | 0 | 0 | 0 | 3 | 8 | 5 | 0 | 1 | 7 | 4 | 16 | 11 | 5 | 60 |
| a221oi_2 | near-lumped | 0 | 0 | 0 | 0 | 5 | 30 | 89 | 41 | 8 | 14 | 3 | 0 | 0 | 0 | 190 |
| a221oi_2 | moderate | 0 | 0 | 0 | 9 | 14 | 33 | 28 | 38 | 8 | 6 | 4 | 0 | 0 | 0 | 140 |
| a221oi_2 | shielded | 0 | 0 | 11 | 28 | 40 | 36 | 13 | 10 | 27 | 12 | 11 | 2 | 0 | 0 | 190 |
| a221oi_2 | strongly-shielded | 0 | 0 | 2 | 10 | 7 | 6 | 7 | 5 | 8 | 20 | 18 | 7 | 0 | 0 | 90 |
| xnor2_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 8 | 61 | 47 | 10 | 2 | 0 | 0 | 0 | 0 | 128 |
| xnor2_1 | moderate | 0 | 0 | 6 | 5 | 18 | 11 | 13 | 20 | 13 | 2 | 0 | 0 | 0 | 0 | 88 |
| xnor2_1 | shielded | 0 | 0 | 8 | 37 | 33 | 16 | 12 | 13 | 6 | 6 | 4 | 1 | 0 | 0 | 136 |
| xnor2_1 | strongly-shielded | 0 | 0 | 0 | 0 | 4 | 8 | 6 | 2 | 4 | 6 | 10 | 20 | 4 | 0 | 64 |
| fa_1 | near-lumped | 0 | 0 | 0 | 0 | 9 | 27 | 139 | 68 | 9 | 12 | 0 | 0 | 0 | 0 | 264 |
| fa_1 | moderate | 0 | 0 | 16 | 15 | 45 | 55 | 64 | 29 | 10 | 0 | 0 | 0 | 0 | 0 | 234 |
| fa_1 | shielded | 0 | 0 | 9 | 17 | 61 | 55 | 20 | 37 | 26 | 24 | 6 | 3 | 0 | 0 | 258 |
| fa_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 6 | 38 | 16 | 33 | 68 | 61 | 6 | 0 | 228 |
| clkbuf_8 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 9 | 13 | 2 | 0 | 0 | 0 | 0 | 0 | 24 |
| clkbuf_8 | moderate | 0 | 0 | 2 | 7 | 4 | 4 | 7 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 24 |
| clkbuf_8 | shielded | 0 | 1 | 1 | 4 | 3 | 1 | 3 | 3 | 4 | 1 | 2 | 1 | 0 | 0 | 24 |
| clkbuf_8 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 3 | 8 | 6 | 11 | 0 | 0 | 28 |
| inv_1 | near-lumped | 0 | 0 | 0 | 0 | 3 | 5 | 12 | 4 | 4 | 3 | 1 | 0 | 0 | 0 | 32 |
| inv_1 | moderate | 0 | 0 | 1 | 1 | 5 | 2 | 8 | 3 | 2 | 2 | 2 | 0 | 0 | 0 | 26 |
| inv_1 | shielded | 0 | 0 | 0 | 8 | 8 | 4 | 2 | 0 | 1 | 0 | 4 | 1 | 2 | 0 | 30 |
| inv_1 | strongly-shielded | 0 | 0 | 1 | 3 | 3 | 0 | 0 | 2 | 1 | 1 | 2 | 3 | 6 | 2 | 24 |
| buf_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 14 | 9 | 2 | 1 | 0 | 0 | 0 | 0 | 26 |
| buf_1 | moderate | 0 | 0 | 0 | 9 | 5 | 7 | 3 | 1 | 0 | 1 | 0 | 0 | 0 | 0 | 26 |
| buf_1 | shielded | 0 | 0 | 0 | 7 | 4 | 8 | 2 | 1 | 0 | 3 | 4 | 1 | 0 | 0 | 30 |
| buf_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 4 | 0 | 3 | 7 | 6 | 0 | 22 |
| nand2_1 | near-lumped | 0 | 0 | 0 | 0 | 4 | 4 | 10 | 14 | 1 | 5 | 2 | 0 | 0 | 0 | 40 |
| nand2_1 | moderate | 0 | 3 | 7 | 7 | 18 | 3 | 6 | 0 | 1 | 5 | 2 | 0 | 0 | 0 | 52 |
| nand2_1 | shielded | 0 | 0 | 2 | 10 | 16 | 10 | 1 | 3 | 1 | 5 | 9 | 3 | 0 | 0 | 60 |
| nand2_1 | strongly-shielded | 0 | 0 | 0 | 1 | 1 | 1 | 1 | 5 | 6 | 7 | 0 | 3 | 17 | 2 | 44 |

At tt with the own tables, the resistive error of each cell and class falls in these bins (percent).

| cell | class | < -100 | -100 to -50 | -50 to -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to 0 | 0 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | 20 to 50 | 50 to 100 | >= 100 | points |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| nand3_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 30 | 42 | 0 | 0 | 0 | 0 | 0 | 0 | 72 |
| nand3_1 | moderate | 0 | 0 | 0 | 18 | 14 | 9 | 30 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 72 |
| nand3_1 | shielded | 0 | 0 | 6 | 15 | 25 | 5 | 4 | 2 | 3 | 2 | 9 | 1 | 0 | 0 | 72 |
| nand3_1 | strongly-shielded | 0 | 0 | 0 | 0 | 2 | 9 | 3 | 2 | 1 | 7 | 4 | 16 | 11 | 5 | 60 |
| a221oi_2 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 41 | 149 | 0 | 0 | 0 | 0 | 0 | 0 | 190 |
| a221oi_2 | moderate | 0 | 0 | 0 | 9 | 12 | 43 | 54 | 22 | 0 | 0 | 0 | 0 | 0 | 0 | 140 |
| a221oi_2 | shielded | 0 | 0 | 12 | 31 | 51 | 31 | 23 | 16 | 7 | 6 | 12 | 1 | 0 | 0 | 190 |
| a221oi_2 | strongly-shielded | 0 | 0 | 2 | 11 | 12 | 5 | 3 | 6 | 6 | 20 | 18 | 7 | 0 | 0 | 90 |
| xnor2_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 70 | 58 | 0 | 0 | 0 | 0 | 0 | 0 | 128 |
| xnor2_1 | moderate | 0 | 0 | 7 | 13 | 18 | 7 | 29 | 14 | 0 | 0 | 0 | 0 | 0 | 0 | 88 |
| xnor2_1 | shielded | 0 | 0 | 9 | 39 | 35 | 13 | 9 | 12 | 8 | 5 | 5 | 1 | 0 | 0 | 136 |
| xnor2_1 | strongly-shielded | 0 | 0 | 0 | 0 | 3 | 9 | 6 | 2 | 4 | 6 | 10 | 20 | 4 | 0 | 64 |
| fa_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 243 | 21 | 0 | 0 | 0 | 0 | 0 | 0 | 264 |
| fa_1 | moderate | 0 | 0 | 18 | 12 | 51 | 54 | 99 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 234 |
| fa_1 | shielded | 0 | 0 | 12 | 15 | 63 | 57 | 20 | 35 | 25 | 19 | 9 | 3 | 0 | 0 | 258 |
| fa_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 3 | 43 | 12 | 35 | 68 | 61 | 6 | 0 | 228 |
| clkbuf_8 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 24 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 24 |
| clkbuf_8 | moderate | 0 | 0 | 2 | 6 | 4 | 4 | 8 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 24 |
| clkbuf_8 | shielded | 0 | 1 | 1 | 4 | 3 | 1 | 3 | 3 | 3 | 2 | 2 | 1 | 0 | 0 | 24 |
| clkbuf_8 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 3 | 7 | 7 | 11 | 0 | 0 | 28 |
| inv_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 26 | 6 | 0 | 0 | 0 | 0 | 0 | 0 | 32 |
| inv_1 | moderate | 0 | 0 | 1 | 3 | 5 | 4 | 13 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 26 |
| inv_1 | shielded | 0 | 0 | 0 | 8 | 10 | 3 | 1 | 0 | 1 | 0 | 4 | 1 | 2 | 0 | 30 |
| inv_1 | strongly-shielded | 0 | 0 | 1 | 3 | 1 | 2 | 0 | 2 | 1 | 1 | 2 | 3 | 6 | 2 | 24 |
| buf_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 25 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 26 |
| buf_1 | moderate | 0 | 0 | 1 | 8 | 5 | 7 | 5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 26 |
| buf_1 | shielded | 0 | 0 | 0 | 10 | 5 | 4 | 2 | 1 | 0 | 3 | 4 | 1 | 0 | 0 | 30 |
| buf_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 4 | 0 | 3 | 7 | 6 | 0 | 22 |
| nand2_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 15 | 25 | 0 | 0 | 0 | 0 | 0 | 0 | 40 |
| nand2_1 | moderate | 0 | 4 | 6 | 12 | 12 | 4 | 14 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 52 |
| nand2_1 | shielded | 0 | 0 | 2 | 12 | 14 | 12 | 3 | 1 | 1 | 4 | 8 | 3 | 0 | 0 | 60 |
| nand2_1 | strongly-shielded | 0 | 0 | 0 | 1 | 3 | 1 | 2 | 2 | 6 | 7 | 0 | 5 | 15 | 2 | 44 |

At tt with the kit tables, the total error of each cell and class falls in these bins (percent).

| cell | class | < -100 | -100 to -50 | -50 to -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to 0 | 0 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | 20 to 50 | 50 to 100 | >= 100 | points |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| nand3_1 | near-lumped | 0 | 0 | 0 | 14 | 25 | 13 | 1 | 1 | 9 | 9 | 0 | 0 | 0 | 0 | 72 |
| nand3_1 | moderate | 0 | 0 | 5 | 17 | 12 | 11 | 6 | 1 | 6 | 10 | 4 | 0 | 0 | 0 | 72 |
| nand3_1 | shielded | 0 | 0 | 7 | 31 | 7 | 3 | 3 | 4 | 2 | 5 | 2 | 8 | 0 | 0 | 72 |
| nand3_1 | strongly-shielded | 0 | 0 | 0 | 6 | 7 | 1 | 2 | 3 | 2 | 5 | 4 | 13 | 13 | 4 | 60 |
| a221oi_2 | near-lumped | 0 | 0 | 0 | 1 | 12 | 21 | 16 | 21 | 33 | 45 | 30 | 11 | 0 | 0 | 190 |
| a221oi_2 | moderate | 0 | 0 | 0 | 6 | 27 | 25 | 11 | 6 | 14 | 17 | 23 | 11 | 0 | 0 | 140 |
| a221oi_2 | shielded | 0 | 0 | 4 | 26 | 22 | 12 | 8 | 8 | 14 | 24 | 42 | 30 | 0 | 0 | 190 |
| a221oi_2 | strongly-shielded | 0 | 0 | 6 | 12 | 4 | 1 | 6 | 0 | 1 | 5 | 21 | 31 | 3 | 0 | 90 |
| mux2i_4 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 17 | 99 | 2 | 0 | 120 |
| mux2i_4 | moderate | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 4 | 17 | 31 | 90 | 10 | 0 | 152 |
| mux2i_4 | shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 8 | 17 | 55 | 54 | 8 | 144 |
| mux2i_4 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 5 | 10 | 27 | 19 | 11 | 72 |
| xnor2_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 16 | 27 | 16 | 37 | 32 | 0 | 0 | 0 | 128 |
| xnor2_1 | moderate | 0 | 0 | 1 | 1 | 2 | 11 | 5 | 5 | 5 | 22 | 13 | 23 | 0 | 0 | 88 |
| xnor2_1 | shielded | 0 | 0 | 2 | 9 | 20 | 16 | 9 | 5 | 5 | 5 | 28 | 37 | 0 | 0 | 136 |
| xnor2_1 | strongly-shielded | 0 | 0 | 0 | 0 | 2 | 2 | 0 | 1 | 8 | 9 | 2 | 19 | 21 | 0 | 64 |
| fa_1 | near-lumped | 0 | 0 | 0 | 3 | 25 | 31 | 25 | 16 | 15 | 26 | 35 | 88 | 0 | 0 | 264 |
| fa_1 | moderate | 0 | 0 | 15 | 18 | 23 | 10 | 14 | 3 | 12 | 11 | 35 | 93 | 0 | 0 | 234 |
| fa_1 | shielded | 0 | 0 | 6 | 12 | 0 | 0 | 0 | 0 | 4 | 4 | 68 | 162 | 2 | 0 | 258 |
| fa_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 6 | 173 | 49 | 0 | 228 |
| clkbuf_8 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 4 | 8 | 10 | 0 | 0 | 24 |
| clkbuf_8 | moderate | 0 | 0 | 0 | 0 | 1 | 0 | 1 | 1 | 6 | 0 | 7 | 8 | 0 | 0 | 24 |
| clkbuf_8 | shielded | 0 | 0 | 0 | 1 | 0 | 1 | 1 | 0 | 2 | 3 | 2 | 12 | 2 | 0 | 24 |
| clkbuf_8 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 3 | 4 | 13 | 8 | 0 | 28 |
| inv_1 | near-lumped | 0 | 0 | 12 | 8 | 0 | 0 | 0 | 1 | 3 | 3 | 4 | 1 | 0 | 0 | 32 |
| inv_1 | moderate | 0 | 1 | 10 | 1 | 0 | 0 | 0 | 3 | 2 | 4 | 2 | 2 | 1 | 0 | 26 |
| inv_1 | shielded | 0 | 0 | 13 | 3 | 4 | 3 | 0 | 0 | 1 | 0 | 2 | 4 | 0 | 0 | 30 |
| inv_1 | strongly-shielded | 0 | 0 | 4 | 3 | 2 | 0 | 0 | 2 | 1 | 0 | 2 | 4 | 5 | 1 | 24 |
| buf_1 | near-lumped | 0 | 0 | 0 | 7 | 4 | 1 | 0 | 1 | 7 | 4 | 1 | 1 | 0 | 0 | 26 |
| buf_1 | moderate | 0 | 0 | 7 | 7 | 3 | 3 | 0 | 2 | 2 | 1 | 0 | 1 | 0 | 0 | 26 |
| buf_1 | shielded | 0 | 0 | 0 | 4 | 0 | 1 | 0 | 6 | 2 | 8 | 4 | 5 | 0 | 0 | 30 |
| buf_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 4 | 0 | 11 | 5 | 0 | 22 |
| nand2_1 | near-lumped | 0 | 0 | 2 | 18 | 1 | 5 | 5 | 2 | 3 | 4 | 0 | 0 | 0 | 0 | 40 |
| nand2_1 | moderate | 0 | 7 | 13 | 19 | 5 | 0 | 0 | 0 | 1 | 3 | 4 | 0 | 0 | 0 | 52 |
| nand2_1 | shielded | 0 | 0 | 11 | 20 | 7 | 3 | 3 | 1 | 6 | 1 | 4 | 4 | 0 | 0 | 60 |
| nand2_1 | strongly-shielded | 0 | 0 | 0 | 5 | 7 | 6 | 0 | 0 | 2 | 2 | 0 | 8 | 14 | 0 | 44 |

At tt with the kit tables, the resistive error of each cell and class falls in these bins (percent).

| cell | class | < -100 | -100 to -50 | -50 to -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to 0 | 0 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | 20 to 50 | 50 to 100 | >= 100 | points |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| nand3_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 54 | 18 | 0 | 0 | 0 | 0 | 0 | 0 | 72 |
| nand3_1 | moderate | 0 | 0 | 6 | 17 | 6 | 16 | 26 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 72 |
| nand3_1 | shielded | 0 | 0 | 6 | 17 | 23 | 5 | 2 | 4 | 3 | 2 | 8 | 2 | 0 | 0 | 72 |
| nand3_1 | strongly-shielded | 0 | 0 | 0 | 0 | 3 | 8 | 3 | 2 | 1 | 7 | 5 | 15 | 11 | 5 | 60 |
| a221oi_2 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 26 | 164 | 0 | 0 | 0 | 0 | 0 | 0 | 190 |
| a221oi_2 | moderate | 0 | 0 | 0 | 4 | 7 | 22 | 77 | 29 | 1 | 0 | 0 | 0 | 0 | 0 | 140 |
| a221oi_2 | shielded | 0 | 0 | 3 | 26 | 38 | 31 | 29 | 24 | 11 | 15 | 9 | 4 | 0 | 0 | 190 |
| a221oi_2 | strongly-shielded | 0 | 0 | 2 | 11 | 9 | 3 | 2 | 8 | 4 | 24 | 16 | 11 | 0 | 0 | 90 |
| mux2i_4 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 106 | 14 | 0 | 0 | 0 | 0 | 0 | 120 |
| mux2i_4 | moderate | 0 | 0 | 0 | 0 | 0 | 5 | 21 | 50 | 64 | 12 | 0 | 0 | 0 | 0 | 152 |
| mux2i_4 | shielded | 0 | 0 | 0 | 0 | 7 | 7 | 9 | 20 | 21 | 22 | 30 | 27 | 1 | 0 | 144 |
| mux2i_4 | strongly-shielded | 0 | 0 | 0 | 2 | 2 | 5 | 2 | 8 | 10 | 12 | 13 | 17 | 1 | 0 | 72 |
| xnor2_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 51 | 77 | 0 | 0 | 0 | 0 | 0 | 0 | 128 |
| xnor2_1 | moderate | 0 | 0 | 5 | 10 | 15 | 15 | 11 | 32 | 0 | 0 | 0 | 0 | 0 | 0 | 88 |
| xnor2_1 | shielded | 0 | 0 | 4 | 37 | 33 | 14 | 7 | 15 | 9 | 9 | 7 | 1 | 0 | 0 | 136 |
| xnor2_1 | strongly-shielded | 0 | 0 | 0 | 0 | 2 | 6 | 7 | 5 | 4 | 6 | 10 | 20 | 4 | 0 | 64 |
| fa_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 166 | 98 | 0 | 0 | 0 | 0 | 0 | 0 | 264 |
| fa_1 | moderate | 0 | 0 | 21 | 16 | 47 | 62 | 64 | 24 | 0 | 0 | 0 | 0 | 0 | 0 | 234 |
| fa_1 | shielded | 0 | 0 | 9 | 15 | 15 | 76 | 50 | 31 | 35 | 19 | 5 | 3 | 0 | 0 | 258 |
| fa_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 29 | 27 | 36 | 68 | 61 | 6 | 0 | 228 |
| clkbuf_8 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 24 | 0 | 0 | 0 | 0 | 0 | 0 | 24 |
| clkbuf_8 | moderate | 0 | 0 | 1 | 1 | 4 | 2 | 8 | 8 | 0 | 0 | 0 | 0 | 0 | 0 | 24 |
| clkbuf_8 | shielded | 0 | 0 | 1 | 2 | 1 | 2 | 2 | 6 | 1 | 5 | 3 | 1 | 0 | 0 | 24 |
| clkbuf_8 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 3 | 6 | 5 | 13 | 1 | 0 | 28 |
| inv_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 2 | 22 | 8 | 0 | 0 | 0 | 0 | 0 | 0 | 32 |
| inv_1 | moderate | 0 | 0 | 3 | 2 | 6 | 4 | 11 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 26 |
| inv_1 | shielded | 0 | 0 | 2 | 7 | 9 | 4 | 0 | 0 | 1 | 1 | 3 | 1 | 2 | 0 | 30 |
| inv_1 | strongly-shielded | 0 | 0 | 1 | 3 | 3 | 0 | 0 | 2 | 1 | 1 | 1 | 4 | 6 | 2 | 24 |
| buf_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 25 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 26 |
| buf_1 | moderate | 0 | 0 | 5 | 6 | 9 | 3 | 1 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 26 |
| buf_1 | shielded | 0 | 0 | 2 | 9 | 3 | 4 | 2 | 1 | 3 | 4 | 1 | 1 | 0 | 0 | 30 |
| buf_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 4 | 0 | 3 | 9 | 4 | 0 | 22 |
| nand2_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 28 | 12 | 0 | 0 | 0 | 0 | 0 | 0 | 40 |
| nand2_1 | moderate | 0 | 4 | 12 | 10 | 8 | 8 | 10 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 52 |
| nand2_1 | shielded | 0 | 0 | 4 | 10 | 15 | 14 | 2 | 1 | 0 | 5 | 7 | 2 | 0 | 0 | 60 |
| nand2_1 | strongly-shielded | 0 | 0 | 0 | 1 | 3 | 1 | 4 | 3 | 4 | 6 | 0 | 5 | 16 | 1 | 44 |

At ss with the own tables, the total error of each cell and class falls in these bins (percent).

| cell | class | < -100 | -100 to -50 | -50 to -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to 0 | 0 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | 20 to 50 | 50 to 100 | >= 100 | points |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| nand3_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 6 | 13 | 11 | 2 | 10 | 6 | 0 | 0 | 0 | 48 |
| nand3_1 | moderate | 0 | 0 | 6 | 0 | 13 | 3 | 10 | 4 | 6 | 5 | 1 | 0 | 0 | 0 | 48 |
| nand3_1 | shielded | 0 | 0 | 0 | 8 | 19 | 10 | 2 | 2 | 1 | 3 | 3 | 0 | 0 | 0 | 48 |
| nand3_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| a221oi_2 | near-lumped | 0 | 0 | 0 | 0 | 0 | 10 | 35 | 72 | 3 | 0 | 0 | 0 | 0 | 0 | 120 |
| a221oi_2 | moderate | 0 | 0 | 0 | 11 | 15 | 24 | 38 | 12 | 16 | 9 | 5 | 0 | 0 | 0 | 130 |
| a221oi_2 | shielded | 0 | 0 | 0 | 8 | 36 | 9 | 14 | 15 | 3 | 1 | 4 | 0 | 0 | 0 | 90 |
| a221oi_2 | strongly-shielded | 0 | 0 | 0 | 0 | 13 | 9 | 2 | 4 | 2 | 2 | 6 | 2 | 0 | 0 | 40 |
| xnor2_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 2 | 25 | 25 | 10 | 2 | 0 | 0 | 0 | 0 | 64 |
| xnor2_1 | moderate | 0 | 0 | 0 | 12 | 11 | 12 | 11 | 19 | 14 | 1 | 0 | 0 | 0 | 0 | 80 |
| xnor2_1 | shielded | 0 | 0 | 0 | 12 | 24 | 19 | 7 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 64 |
| xnor2_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| inv_1 | near-lumped | 0 | 0 | 0 | 0 | 1 | 4 | 6 | 4 | 2 | 2 | 1 | 0 | 0 | 0 | 20 |
| inv_1 | moderate | 0 | 0 | 0 | 3 | 1 | 3 | 4 | 0 | 1 | 5 | 1 | 0 | 0 | 0 | 18 |
| inv_1 | shielded | 0 | 0 | 0 | 5 | 10 | 1 | 1 | 0 | 1 | 2 | 2 | 2 | 0 | 0 | 24 |
| inv_1 | strongly-shielded | 0 | 0 | 0 | 1 | 4 | 0 | 2 | 1 | 1 | 0 | 0 | 5 | 4 | 0 | 18 |
| buf_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 6 | 8 | 2 | 2 | 0 | 0 | 0 | 0 | 18 |
| buf_1 | moderate | 0 | 0 | 0 | 3 | 6 | 5 | 2 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 18 |
| buf_1 | shielded | 0 | 0 | 1 | 3 | 2 | 6 | 1 | 1 | 1 | 3 | 2 | 0 | 0 | 0 | 20 |
| buf_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 2 | 2 | 2 | 0 | 0 | 8 |
| nand2_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 4 | 11 | 9 | 0 | 6 | 2 | 0 | 0 | 0 | 32 |
| nand2_1 | moderate | 0 | 0 | 0 | 7 | 7 | 5 | 9 | 4 | 0 | 4 | 0 | 0 | 0 | 0 | 36 |
| nand2_1 | shielded | 0 | 0 | 0 | 3 | 17 | 4 | 4 | 2 | 0 | 4 | 0 | 2 | 0 | 0 | 36 |
| nand2_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 3 | 3 | 6 | 2 | 2 | 0 | 8 | 8 | 0 | 32 |

At ss with the own tables, the resistive error of each cell and class falls in these bins (percent).

| cell | class | < -100 | -100 to -50 | -50 to -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to 0 | 0 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | 20 to 50 | 50 to 100 | >= 100 | points |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| nand3_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 14 | 34 | 0 | 0 | 0 | 0 | 0 | 0 | 48 |
| nand3_1 | moderate | 0 | 0 | 6 | 2 | 12 | 11 | 17 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 48 |
| nand3_1 | shielded | 0 | 0 | 0 | 7 | 18 | 12 | 2 | 2 | 1 | 3 | 3 | 0 | 0 | 0 | 48 |
| nand3_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| a221oi_2 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 19 | 101 | 0 | 0 | 0 | 0 | 0 | 0 | 120 |
| a221oi_2 | moderate | 0 | 0 | 0 | 11 | 15 | 24 | 53 | 25 | 2 | 0 | 0 | 0 | 0 | 0 | 130 |
| a221oi_2 | shielded | 0 | 0 | 0 | 14 | 43 | 17 | 3 | 8 | 0 | 3 | 2 | 0 | 0 | 0 | 90 |
| a221oi_2 | strongly-shielded | 0 | 0 | 0 | 0 | 17 | 7 | 0 | 4 | 4 | 0 | 6 | 2 | 0 | 0 | 40 |
| xnor2_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 20 | 44 | 0 | 0 | 0 | 0 | 0 | 0 | 64 |
| xnor2_1 | moderate | 0 | 0 | 1 | 13 | 13 | 11 | 24 | 18 | 0 | 0 | 0 | 0 | 0 | 0 | 80 |
| xnor2_1 | shielded | 0 | 0 | 0 | 12 | 23 | 19 | 8 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 64 |
| xnor2_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| inv_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 13 | 7 | 0 | 0 | 0 | 0 | 0 | 0 | 20 |
| inv_1 | moderate | 0 | 0 | 0 | 3 | 2 | 4 | 9 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 18 |
| inv_1 | shielded | 0 | 0 | 1 | 4 | 9 | 3 | 0 | 0 | 1 | 2 | 2 | 2 | 0 | 0 | 24 |
| inv_1 | strongly-shielded | 0 | 0 | 0 | 1 | 4 | 0 | 2 | 1 | 1 | 0 | 0 | 5 | 4 | 0 | 18 |
| buf_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 17 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 18 |
| buf_1 | moderate | 0 | 0 | 0 | 5 | 6 | 4 | 3 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 18 |
| buf_1 | shielded | 0 | 0 | 1 | 3 | 2 | 6 | 0 | 2 | 1 | 3 | 2 | 0 | 0 | 0 | 20 |
| buf_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 2 | 2 | 2 | 0 | 0 | 8 |
| nand2_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 13 | 19 | 0 | 0 | 0 | 0 | 0 | 0 | 32 |
| nand2_1 | moderate | 0 | 0 | 2 | 8 | 9 | 3 | 12 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 36 |
| nand2_1 | shielded | 0 | 0 | 0 | 3 | 17 | 6 | 3 | 3 | 0 | 2 | 2 | 0 | 0 | 0 | 36 |
| nand2_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 1 | 3 | 4 | 6 | 2 | 0 | 8 | 8 | 0 | 32 |

At ss with the kit tables, the total error of each cell and class falls in these bins (percent).

| cell | class | < -100 | -100 to -50 | -50 to -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to 0 | 0 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | 20 to 50 | 50 to 100 | >= 100 | points |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| nand3_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 4 | 4 | 2 | 7 | 1 | 5 | 16 | 9 | 0 | 48 |
| nand3_1 | moderate | 0 | 0 | 2 | 0 | 4 | 5 | 2 | 2 | 2 | 2 | 3 | 17 | 9 | 0 | 48 |
| nand3_1 | shielded | 0 | 0 | 0 | 1 | 7 | 3 | 1 | 0 | 1 | 0 | 7 | 16 | 12 | 0 | 48 |
| nand3_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| a221oi_2 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 4 | 4 | 36 | 76 | 0 | 0 | 120 |
| a221oi_2 | moderate | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 4 | 5 | 24 | 93 | 4 | 0 | 130 |
| a221oi_2 | shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 4 | 0 | 11 | 61 | 14 | 0 | 90 |
| a221oi_2 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 4 | 16 | 20 | 0 | 40 |
| mux2i_4 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 43 | 45 | 0 | 88 |
| mux2i_4 | moderate | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 25 | 39 | 0 | 64 |
| mux2i_4 | shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 40 | 50 | 14 | 104 |
| mux2i_4 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 19 | 19 | 26 | 64 |
| xnor2_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 4 | 20 | 40 | 0 | 0 | 64 |
| xnor2_1 | moderate | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 17 | 37 | 25 | 0 | 80 |
| xnor2_1 | shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 4 | 10 | 32 | 18 | 0 | 64 |
| xnor2_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| fa_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 44 | 33 | 66 | 0 | 144 |
| fa_1 | moderate | 0 | 0 | 0 | 5 | 4 | 3 | 0 | 0 | 4 | 4 | 27 | 64 | 97 | 2 | 210 |
| fa_1 | shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 58 | 113 | 3 | 174 |
| fa_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 22 | 133 | 7 | 162 |
| clkbuf_8 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 5 | 15 | 0 | 0 | 20 |
| clkbuf_8 | moderate | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 5 | 11 | 0 | 0 | 16 |
| clkbuf_8 | shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 13 | 6 | 0 | 20 |
| clkbuf_8 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 9 | 3 | 2 | 16 |
| inv_1 | near-lumped | 0 | 0 | 1 | 10 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 8 | 0 | 0 | 20 |
| inv_1 | moderate | 0 | 0 | 4 | 6 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 4 | 4 | 0 | 18 |
| inv_1 | shielded | 0 | 0 | 8 | 1 | 2 | 0 | 0 | 0 | 1 | 1 | 4 | 4 | 3 | 0 | 24 |
| inv_1 | strongly-shielded | 0 | 0 | 0 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 9 | 1 | 4 | 18 |
| buf_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 2 | 5 | 7 | 2 | 0 | 18 |
| buf_1 | moderate | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 1 | 1 | 1 | 4 | 9 | 0 | 0 | 18 |
| buf_1 | shielded | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 1 | 0 | 0 | 6 | 10 | 2 | 0 | 20 |
| buf_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 4 | 4 | 0 | 8 |
| nand2_1 | near-lumped | 0 | 0 | 0 | 0 | 5 | 7 | 2 | 2 | 0 | 0 | 0 | 14 | 2 | 0 | 32 |
| nand2_1 | moderate | 0 | 0 | 0 | 7 | 7 | 2 | 0 | 2 | 0 | 2 | 0 | 12 | 4 | 0 | 36 |
| nand2_1 | shielded | 0 | 0 | 0 | 8 | 2 | 1 | 1 | 1 | 2 | 1 | 4 | 7 | 9 | 0 | 36 |
| nand2_1 | strongly-shielded | 0 | 0 | 0 | 1 | 7 | 0 | 0 | 0 | 0 | 0 | 0 | 14 | 2 | 8 | 32 |

At ss with the kit tables, the resistive error of each cell and class falls in these bins (percent).

| cell | class | < -100 | -100 to -50 | -50 to -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to 0 | 0 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | 20 to 50 | 50 to 100 | >= 100 | points |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| nand3_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 43 | 3 | 0 | 0 | 0 | 0 | 0 | 48 |
| nand3_1 | moderate | 0 | 0 | 3 | 0 | 2 | 6 | 13 | 12 | 9 | 3 | 0 | 0 | 0 | 0 | 48 |
| nand3_1 | shielded | 0 | 0 | 0 | 0 | 7 | 14 | 5 | 2 | 1 | 7 | 8 | 4 | 0 | 0 | 48 |
| nand3_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| a221oi_2 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 120 | 0 | 0 | 0 | 0 | 0 | 0 | 120 |
| a221oi_2 | moderate | 0 | 0 | 0 | 0 | 0 | 6 | 11 | 89 | 22 | 2 | 0 | 0 | 0 | 0 | 130 |
| a221oi_2 | shielded | 0 | 0 | 0 | 0 | 2 | 8 | 28 | 18 | 17 | 8 | 7 | 2 | 0 | 0 | 90 |
| a221oi_2 | strongly-shielded | 0 | 0 | 0 | 0 | 7 | 12 | 1 | 0 | 0 | 4 | 9 | 7 | 0 | 0 | 40 |
| mux2i_4 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 75 | 13 | 0 | 0 | 0 | 0 | 0 | 88 |
| mux2i_4 | moderate | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 18 | 24 | 22 | 0 | 0 | 0 | 0 | 64 |
| mux2i_4 | shielded | 0 | 0 | 0 | 0 | 0 | 4 | 7 | 15 | 12 | 18 | 31 | 17 | 0 | 0 | 104 |
| mux2i_4 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 5 | 15 | 16 | 19 | 7 | 0 | 64 |
| xnor2_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 63 | 0 | 0 | 0 | 0 | 0 | 0 | 64 |
| xnor2_1 | moderate | 0 | 0 | 0 | 0 | 8 | 4 | 9 | 54 | 5 | 0 | 0 | 0 | 0 | 0 | 80 |
| xnor2_1 | shielded | 0 | 0 | 0 | 0 | 7 | 14 | 14 | 11 | 4 | 10 | 4 | 0 | 0 | 0 | 64 |
| xnor2_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| fa_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 47 | 97 | 0 | 0 | 0 | 0 | 0 | 0 | 144 |
| fa_1 | moderate | 0 | 0 | 9 | 9 | 12 | 12 | 54 | 114 | 0 | 0 | 0 | 0 | 0 | 0 | 210 |
| fa_1 | shielded | 0 | 0 | 0 | 0 | 0 | 8 | 53 | 56 | 22 | 18 | 17 | 0 | 0 | 0 | 174 |
| fa_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 7 | 90 | 42 | 23 | 0 | 0 | 162 |
| clkbuf_8 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 20 | 0 | 0 | 0 | 0 | 0 | 0 | 20 |
| clkbuf_8 | moderate | 0 | 0 | 0 | 0 | 2 | 2 | 0 | 7 | 5 | 0 | 0 | 0 | 0 | 0 | 16 |
| clkbuf_8 | shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 3 | 7 | 7 | 2 | 0 | 0 | 20 |
| clkbuf_8 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 5 | 1 | 4 | 4 | 2 | 0 | 0 | 16 |
| inv_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 10 | 10 | 0 | 0 | 0 | 0 | 0 | 0 | 20 |
| inv_1 | moderate | 0 | 0 | 2 | 1 | 1 | 2 | 3 | 6 | 3 | 0 | 0 | 0 | 0 | 0 | 18 |
| inv_1 | shielded | 0 | 0 | 1 | 3 | 5 | 5 | 2 | 0 | 1 | 2 | 2 | 3 | 0 | 0 | 24 |
| inv_1 | strongly-shielded | 0 | 0 | 0 | 0 | 3 | 2 | 2 | 1 | 1 | 0 | 0 | 4 | 3 | 2 | 18 |
| buf_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 8 | 10 | 0 | 0 | 0 | 0 | 0 | 0 | 18 |
| buf_1 | moderate | 0 | 0 | 0 | 2 | 4 | 3 | 5 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 18 |
| buf_1 | shielded | 0 | 0 | 1 | 2 | 1 | 0 | 6 | 1 | 4 | 2 | 2 | 1 | 0 | 0 | 20 |
| buf_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 2 | 0 | 4 | 0 | 0 | 8 |
| nand2_1 | near-lumped | 0 | 0 | 0 | 0 | 0 | 0 | 9 | 23 | 0 | 0 | 0 | 0 | 0 | 0 | 32 |
| nand2_1 | moderate | 0 | 0 | 0 | 4 | 2 | 6 | 10 | 10 | 2 | 2 | 0 | 0 | 0 | 0 | 36 |
| nand2_1 | shielded | 0 | 0 | 0 | 0 | 12 | 7 | 4 | 1 | 2 | 2 | 4 | 4 | 0 | 0 | 36 |
| nand2_1 | strongly-shielded | 0 | 0 | 0 | 0 | 0 | 0 | 3 | 3 | 6 | 2 | 2 | 6 | 10 | 0 | 32 |

## 4. Findings

6593 points are findings, in the 166 groups below, largest first. Each row gives a cell, arc, edge, corner and table source, its count of findings and the point of largest total or resistive error, with every error of that point in %. Every finding is in build/verdict/CORNER/findings.csv.

| corner | cell | arc | edge | table source | findings | worst net | slew ns | rho | path ratio | class | receiver | pi | Ceff | table | resistive | total |
|---|---|---|---|---|---:|---|---:|---:|---:|---|---:|---:|---:|---:|---:|---:|
| tt | inv_1 | A->Y | fall | kit | 37 | inv_1_Y_009 | 0.0230506 | 2.91 | 6.89 | strongly-shielded | -0.0 | +154.4 | +1.4 | +8.5 | +158.0 | +179.9 |
| ss | inv_1 | A->Y | fall | kit | 36 | inv_1_Y_033 | 0.0281727 | 2.86 | 6.54 | strongly-shielded | -0.0 | +97.1 | +5.3 | +33.5 | +107.5 | +176.9 |
| ss | mux2i_4 | A1->Y | fall | kit | 36 | mux2i_4_Y_037 | 0.0281727 | 2.56 | 6.3 | strongly-shielded | -0.0 | +47.5 | +7.0 | +66.7 | +57.8 | +163.0 |
| ss | mux2i_4 | S->Y | fall | kit | 72 | mux2i_4_Y_037 | 0.0281727 | 2.56 | 6.3 | strongly-shielded | -0.0 | +42.9 | +6.3 | +68.8 | +51.9 | +156.5 |
| tt | inv_1 | A->Y | fall | own | 30 | inv_1_Y_009 | 0.0230506 | 2.91 | 6.89 | strongly-shielded | -0.0 | +154.4 | +0.3 | -0.0 | +155.2 | +155.1 |
| ss | mux2i_4 | A0->Y | rise | kit | 44 | mux2i_4_Y_032 | 0.0281727 | 3.44 | 7.03 | strongly-shielded | +0.0 | +47.4 | +5.1 | +64.1 | +54.9 | +154.3 |
| ss | mux2i_4 | A1->Y | rise | kit | 44 | mux2i_4_Y_032 | 0.0281727 | 3.53 | 7.22 | strongly-shielded | +0.0 | +47.4 | +4.9 | +61.0 | +54.7 | +149.0 |
| ss | mux2i_4 | A0->Y | fall | kit | 36 | mux2i_4_Y_037 | 0.0281727 | 2.73 | 6.72 | strongly-shielded | -0.0 | +48.0 | +6.0 | +57.1 | +57.0 | +146.6 |
| ss | mux2i_4 | S->Y | rise | kit | 88 | mux2i_4_Y_032 | 0.0281727 | 3.44 | 7.04 | strongly-shielded | +0.0 | +41.1 | +4.6 | +65.8 | +47.6 | +144.7 |
| ss | nand2_1 | A->Y | fall | kit | 34 | nand2_1_Y_026 | 0.0281727 | 2.93 | 5.97 | strongly-shielded | +0.0 | +70.1 | +5.4 | +35.6 | +79.4 | +143.2 |
| ss | nand2_1 | B->Y | fall | kit | 34 | nand2_1_Y_026 | 0.0281727 | 2.93 | 5.97 | strongly-shielded | +0.0 | +66.4 | +5.3 | +36.9 | +75.2 | +139.8 |
| tt | inv_1 | A->Y | rise | own | 36 | inv_1_Y_013 | 0.0230506 | 3.83 | 7.97 | strongly-shielded | +0.1 | +128.5 | +0.8 | -0.0 | +130.4 | +130.6 |
| tt | mux2i_4 | A0->Y | rise | kit | 70 | mux2i_4_Y_037 | 0.0230506 | 1.65 | 4.05 | shielded | +0.0 | +35.6 | +10.6 | +52.0 | +50.0 | +128.0 |
| tt | inv_1 | A->Y | rise | kit | 66 | inv_1_Y_013 | 0.0230506 | 3.83 | 7.97 | strongly-shielded | +0.1 | +128.5 | -1.3 | -19.2 | +125.6 | +82.4 |
| tt | mux2i_4 | A1->Y | rise | kit | 70 | mux2i_4_Y_037 | 0.0230506 | 1.72 | 4.22 | shielded | +0.0 | +35.5 | +9.9 | +47.5 | +48.9 | +119.6 |
| tt | mux2i_4 | S->Y | rise | kit | 140 | mux2i_4_Y_037 | 0.0230506 | 1.64 | 4.04 | shielded | +0.0 | +30.8 | +9.4 | +52.7 | +43.2 | +118.6 |
| ss | fa_1 | A->COUT | fall | kit | 36 | fa_1_COUT_015 | 0.0281727 | 3.57 | 7.26 | strongly-shielded | +0.0 | +9.3 | +1.1 | +95.1 | +10.5 | +115.5 |
| tt | nand2_1 | A->Y | rise | own | 36 | nand2_1_Y_014 | 0.0230506 | 3.63 | 7.55 | strongly-shielded | +0.0 | +113.0 | +0.9 | -0.0 | +114.9 | +114.9 |
| tt | nand3_1 | A->Y | fall | own | 35 | nand3_1_Y_013 | 0.0230506 | 3.62 | 7.4 | strongly-shielded | +0.3 | +111.1 | +0.8 | -0.0 | +112.7 | +113.3 |
| tt | nand3_1 | A->Y | fall | kit | 36 | nand3_1_Y_013 | 0.0230506 | 3.62 | 7.4 | strongly-shielded | +0.3 | +111.1 | +0.4 | -1.3 | +111.9 | +109.8 |
| tt | nand2_1 | A->Y | rise | kit | 54 | nand2_1_Y_014 | 0.0230506 | 3.63 | 7.55 | strongly-shielded | +0.0 | +113.0 | -0.5 | -11.9 | +111.8 | +86.6 |
| tt | mux2i_4 | A1->Y | fall | kit | 52 | mux2i_4_Y_023 | 0.0230506 | 2 | 5.11 | strongly-shielded | +3.6 | +40.5 | +6.8 | +35.3 | +50.1 | +110.4 |
| tt | mux2i_4 | S->Y | fall | kit | 103 | mux2i_4_Y_023 | 0.0230506 | 2 | 5.11 | strongly-shielded | +3.5 | +38.4 | +6.3 | +36.2 | +47.1 | +107.3 |
| tt | nand3_1 | A->Y | rise | own | 26 | nand3_1_Y_013 | 0.0230506 | 3.73 | 7.63 | strongly-shielded | +0.1 | +102.9 | +0.9 | -0.0 | +104.7 | +105.0 |
| tt | nand3_1 | B->Y | fall | own | 32 | nand3_1_Y_013 | 0.0230506 | 3.62 | 7.4 | strongly-shielded | +0.3 | +102.5 | +0.7 | -0.0 | +103.9 | +104.5 |
| tt | nand3_1 | A->Y | rise | kit | 44 | nand3_1_Y_013 | 0.0230506 | 3.73 | 7.63 | strongly-shielded | +0.1 | +102.9 | +0.4 | -3.9 | +103.6 | +95.9 |
| tt | nand3_1 | B->Y | fall | kit | 33 | nand3_1_Y_013 | 0.0230506 | 3.62 | 7.4 | strongly-shielded | +0.3 | +102.5 | +0.5 | -0.5 | +103.5 | +103.0 |
| ss | fa_1 | CIN->COUT | fall | kit | 36 | fa_1_COUT_015 | 0.0281727 | 3.55 | 7.23 | strongly-shielded | +0.0 | +9.9 | +1.1 | +81.5 | +11.2 | +101.8 |
| ss | clkbuf_8 | A->X | rise | kit | 38 | clkbuf_8_X_025 | 0.0281727 | 3.69 | 9.44 | strongly-shielded | +0.1 | +38.8 | +1.9 | +42.5 | +41.4 | +101.7 |
| tt | nand3_1 | C->Y | fall | own | 34 | nand3_1_Y_013 | 0.0230506 | 3.62 | 7.4 | strongly-shielded | +0.3 | +99.5 | +0.7 | +0.0 | +100.9 | +101.5 |
| tt | nand3_1 | C->Y | fall | kit | 38 | nand3_1_Y_013 | 0.0230506 | 3.62 | 7.4 | strongly-shielded | +0.3 | +99.5 | +0.4 | -0.3 | +100.2 | +100.1 |
| ss | inv_1 | A->Y | fall | own | 28 | inv_1_Y_033 | 0.0281727 | 2.86 | 6.54 | strongly-shielded | -0.0 | +97.1 | +0.6 | -0.0 | +98.2 | +98.2 |
| ss | fa_1 | B->COUT | fall | kit | 36 | fa_1_COUT_015 | 0.0281727 | 3.56 | 7.25 | strongly-shielded | +0.0 | +9.0 | +1.1 | +78.9 | +10.2 | +97.1 |
| tt | nand2_1 | B->Y | rise | own | 33 | nand2_1_Y_014 | 0.0230506 | 3.63 | 7.56 | strongly-shielded | -0.0 | +94.2 | +0.6 | -0.0 | +95.3 | +95.3 |
| tt | nand2_1 | B->Y | rise | kit | 54 | nand2_1_Y_014 | 0.0230506 | 3.63 | 7.56 | strongly-shielded | -0.0 | +94.2 | -0.9 | -12.4 | +92.3 | +68.5 |
| tt | nand3_1 | B->Y | rise | kit | 33 | nand3_1_Y_013 | 0.0230506 | 3.73 | 7.63 | strongly-shielded | +0.1 | +86.0 | +0.6 | +2.5 | +87.2 | +92.1 |
| tt | clkbuf_8 | A->X | rise | kit | 52 | clkbuf_8_X_014 | 0.0230506 | 3.17 | 6.59 | strongly-shielded | +0.0 | +46.3 | +3.4 | +27.1 | +51.2 | +92.1 |
| tt | nand2_1 | A->Y | fall | kit | 31 | nand2_1_Y_016 | 0.0230506 | 3.93 | 7.76 | strongly-shielded | +0.0 | +90.4 | +0.5 | +0.3 | +91.4 | +91.9 |
| tt | nand2_1 | A->Y | fall | own | 33 | nand2_1_Y_016 | 0.0230506 | 3.93 | 7.76 | strongly-shielded | +0.0 | +90.4 | +0.7 | -0.0 | +91.7 | +91.6 |
| tt | mux2i_4 | A0->Y | fall | kit | 48 | mux2i_4_Y_029 | 0.0230506 | 3.83 | 7.58 | strongly-shielded | +3.4 | +39.6 | +3.3 | +28.6 | +44.2 | +91.7 |
| ss | fa_1 | A->SUM | fall | kit | 76 | fa_1_SUM_028 | 0.0281727 | 3.6 | 7.39 | strongly-shielded | +0.0 | +8.4 | +0.9 | +75.0 | +9.3 | +91.3 |
| ss | fa_1 | CIN->SUM | fall | kit | 76 | fa_1_SUM_028 | 0.0281727 | 3.78 | 7.77 | strongly-shielded | +0.0 | +10.2 | +0.8 | +71.3 | +11.0 | +90.3 |
| ss | a221oi_2 | C1->Y | fall | kit | 34 | a221oi_2_Y_012 | 0.0281727 | 2.9 | 6.66 | strongly-shielded | -0.0 | +36.6 | +9.2 | +27.5 | +49.2 | +90.1 |
| ss | fa_1 | B->SUM | fall | kit | 76 | fa_1_SUM_028 | 0.0281727 | 3.78 | 7.77 | strongly-shielded | +0.0 | +10.0 | +0.8 | +71.0 | +10.9 | +89.7 |
| ss | fa_1 | A->SUM | rise | kit | 80 | fa_1_SUM_030 | 0.0281727 | 2.72 | 5.56 | strongly-shielded | +0.0 | +12.1 | +0.6 | +67.4 | +12.7 | +88.7 |
| tt | nand2_1 | B->Y | fall | kit | 34 | nand2_1_Y_016 | 0.0230506 | 3.93 | 7.77 | strongly-shielded | +0.0 | +84.9 | +0.5 | +1.3 | +85.8 | +88.3 |
| ss | buf_1 | A->X | fall | kit | 32 | buf_1_X_029 | 0.0281727 | 2.95 | 5.97 | strongly-shielded | +0.0 | +31.2 | +2.9 | +39.4 | +35.0 | +88.1 |
| tt | nand3_1 | B->Y | rise | own | 26 | nand3_1_Y_013 | 0.0230506 | 3.73 | 7.63 | strongly-shielded | +0.1 | +86.0 | +0.6 | -0.0 | +87.2 | +87.4 |
| tt | nand2_1 | B->Y | fall | own | 33 | nand2_1_Y_016 | 0.0230506 | 3.93 | 7.77 | strongly-shielded | +0.0 | +84.9 | +0.6 | -0.0 | +86.1 | +86.0 |
| ss | fa_1 | A->COUT | rise | kit | 38 | fa_1_COUT_030 | 0.0281727 | 2.67 | 5.45 | strongly-shielded | +0.0 | +31.4 | +1.2 | +36.3 | +33.0 | +81.3 |
| ss | fa_1 | CIN->SUM | rise | kit | 80 | fa_1_SUM_030 | 0.0281727 | 2.72 | 5.55 | strongly-shielded | +0.0 | +12.8 | +0.6 | +58.0 | +13.5 | +79.3 |
| ss | fa_1 | CIN->COUT | rise | kit | 38 | fa_1_COUT_030 | 0.0281727 | 2.67 | 5.45 | strongly-shielded | +0.0 | +31.3 | +1.3 | +33.5 | +33.1 | +77.7 |
| tt | buf_1 | A->X | rise | own | 35 | buf_1_X_014 | 0.0230506 | 3.17 | 6.41 | strongly-shielded | +0.0 | +76.1 | +0.8 | -0.0 | +77.6 | +77.6 |
| tt | xnor2_1 | B->Y | fall | kit | 88 | xnor2_1_Y_014 | 0.0230506 | 3.53 | 7.14 | strongly-shielded | +0.0 | +64.6 | +1.1 | +6.4 | +66.4 | +77.1 |
| ss | fa_1 | B->COUT | rise | kit | 38 | fa_1_COUT_030 | 0.0281727 | 2.67 | 5.45 | strongly-shielded | +0.0 | +30.6 | +1.3 | +33.7 | +32.3 | +76.9 |
| tt | fa_1 | A->COUT | rise | kit | 47 | fa_1_COUT_030 | 0.0230506 | 3.78 | 7.7 | strongly-shielded | +0.0 | +51.1 | +0.1 | +16.3 | +51.3 | +76.0 |
| ss | fa_1 | B->SUM | rise | kit | 80 | fa_1_SUM_030 | 0.0281727 | 2.72 | 5.55 | strongly-shielded | +0.0 | +11.9 | +0.5 | +56.4 | +12.5 | +75.9 |
| tt | nand3_1 | C->Y | rise | own | 26 | nand3_1_Y_013 | 0.0230506 | 3.73 | 7.63 | strongly-shielded | +0.1 | +75.0 | +0.3 | -0.0 | +75.5 | +75.8 |
| tt | buf_1 | A->X | rise | kit | 55 | buf_1_X_014 | 0.0230506 | 3.17 | 6.41 | strongly-shielded | +0.0 | +76.1 | -0.4 | -6.7 | +75.3 | +63.5 |
| tt | fa_1 | CIN->COUT | rise | kit | 49 | fa_1_COUT_030 | 0.0230506 | 3.78 | 7.71 | strongly-shielded | +0.0 | +51.3 | +0.2 | +15.1 | +51.5 | +74.5 |
| tt | fa_1 | B->COUT | rise | kit | 47 | fa_1_COUT_030 | 0.0230506 | 3.78 | 7.7 | strongly-shielded | +0.0 | +50.1 | +0.2 | +15.7 | +50.4 | +74.0 |
| tt | nand3_1 | C->Y | rise | kit | 45 | nand3_1_Y_013 | 0.0230506 | 3.73 | 7.63 | strongly-shielded | +0.1 | +75.0 | -0.6 | -6.9 | +73.9 | +62.2 |
| ss | nand3_1 | C->Y | fall | kit | 24 | nand3_1_Y_022 | 0.0281727 | 1.31 | 2.57 | shielded | +0.0 | +7.8 | +12.9 | +41.8 | +21.7 | +72.6 |
| ss | nand3_1 | A->Y | fall | kit | 24 | nand3_1_Y_022 | 0.0281727 | 1.31 | 2.57 | shielded | +0.0 | +8.6 | +13.5 | +39.9 | +23.3 | +72.5 |
| ss | nand3_1 | B->Y | fall | kit | 24 | nand3_1_Y_022 | 0.0281727 | 1.31 | 2.57 | shielded | +0.0 | +8.0 | +12.8 | +41.3 | +21.8 | +72.2 |
| ss | nand2_1 | A->Y | fall | own | 22 | nand2_1_Y_026 | 0.0281727 | 2.93 | 5.97 | strongly-shielded | +0.0 | +70.1 | +0.7 | -0.0 | +71.3 | +71.3 |
| ss | xnor2_1 | B->Y | rise | kit | 52 | xnor2_1_Y_008 | 1.20237 | 0.0972 | 0.125 | moderate | +0.8 | +0.0 | +0.2 | +69.1 | +0.2 | +70.8 |
| tt | fa_1 | A->COUT | fall | kit | 44 | fa_1_COUT_020 | 0.0230506 | 3.66 | 8.93 | strongly-shielded | +0.0 | +17.0 | +0.1 | +45.4 | +17.2 | +70.6 |
| tt | xnor2_1 | A->Y | fall | kit | 93 | xnor2_1_Y_014 | 0.0230506 | 3.53 | 7.13 | strongly-shielded | +0.0 | +51.8 | +1.0 | +11.0 | +53.3 | +70.2 |
| ss | a221oi_2 | B2->Y | fall | kit | 34 | a221oi_2_Y_012 | 0.0281727 | 1.6 | 3.67 | strongly-shielded | +0.1 | +13.6 | +10.2 | +34.9 | +25.2 | +69.0 |
| ss | nand2_1 | B->Y | fall | own | 24 | nand2_1_Y_026 | 0.0281727 | 2.93 | 5.97 | strongly-shielded | +0.0 | +66.4 | +0.6 | -0.0 | +67.5 | +67.4 |
| ss | a221oi_2 | B1->Y | fall | kit | 34 | a221oi_2_Y_012 | 0.0281727 | 1.59 | 3.66 | strongly-shielded | +0.1 | +14.5 | +10.8 | +31.7 | +26.8 | +67.2 |
| tt | xnor2_1 | B->Y | fall | own | 50 | xnor2_1_Y_014 | 0.0230506 | 3.53 | 7.14 | strongly-shielded | +0.0 | +64.6 | +0.7 | -0.0 | +65.8 | +65.8 |
| tt | fa_1 | A->SUM | rise | kit | 114 | fa_1_SUM_013 | 0.0230506 | 3.59 | 7.38 | strongly-shielded | -0.0 | +55.0 | +0.0 | +6.7 | +55.1 | +65.4 |
| tt | fa_1 | B->SUM | rise | kit | 110 | fa_1_SUM_013 | 0.0230506 | 3.59 | 7.38 | strongly-shielded | -0.0 | +56.0 | +0.0 | +5.3 | +56.1 | +64.3 |
| ss | buf_1 | A->X | rise | kit | 29 | buf_1_X_018 | 1.20237 | 0.0346 | 0.0528 | near-lumped | +2.1 | +0.0 | +0.1 | +60.4 | +0.1 | +64.0 |
| tt | fa_1 | CIN->SUM | rise | kit | 109 | fa_1_SUM_013 | 0.0230506 | 3.59 | 7.38 | strongly-shielded | -0.0 | +56.4 | +0.0 | +4.8 | +56.4 | +63.9 |
| ss | xnor2_1 | B->Y | fall | kit | 52 | xnor2_1_Y_008 | 1.20237 | 0.0401 | 0.0516 | moderate | +4.3 | +0.0 | +0.2 | +56.7 | +0.2 | +63.7 |
| ss | a221oi_2 | A2->Y | fall | kit | 34 | a221oi_2_Y_012 | 0.0281727 | 1.57 | 3.61 | strongly-shielded | +0.3 | +7.2 | +7.3 | +39.4 | +15.1 | +61.0 |
| ss | inv_1 | A->Y | rise | own | 21 | inv_1_Y_030 | 0.0281727 | 2.65 | 5.41 | strongly-shielded | +0.0 | +59.3 | +0.9 | -0.0 | +60.8 | +60.8 |
| tt | fa_1 | CIN->COUT | fall | kit | 44 | fa_1_COUT_020 | 0.0230506 | 3.66 | 8.94 | strongly-shielded | +0.1 | +18.1 | +0.1 | +36.0 | +18.2 | +60.8 |
| ss | xnor2_1 | A->Y | fall | kit | 52 | xnor2_1_Y_008 | 0.0281727 | 0.116 | 0.149 | moderate | +4.7 | -0.0 | +1.4 | +51.0 | +1.4 | +60.2 |
| ss | xnor2_1 | A->Y | rise | kit | 52 | xnor2_1_Y_008 | 1.20237 | 0.0949 | 0.122 | moderate | +0.8 | +0.0 | +0.2 | +58.1 | +0.2 | +59.7 |
| tt | xnor2_1 | B->Y | rise | kit | 71 | xnor2_1_Y_014 | 0.0230506 | 2.57 | 5.18 | strongly-shielded | +0.0 | +33.8 | +1.7 | +16.6 | +36.0 | +58.6 |
| ss | a221oi_2 | A1->Y | fall | kit | 34 | a221oi_2_Y_012 | 0.0281727 | 1.57 | 3.61 | strongly-shielded | +0.3 | +7.6 | +7.7 | +36.0 | +15.9 | +58.2 |
| ss | inv_1 | A->Y | rise | kit | 43 | inv_1_Y_030 | 0.0281727 | 2.65 | 5.41 | strongly-shielded | +0.0 | +59.3 | -0.8 | -11.5 | +58.0 | +39.8 |
| ss | nand2_1 | A->Y | rise | kit | 26 | nand2_1_Y_026 | 0.0281727 | 2.55 | 5.19 | strongly-shielded | +0.0 | +52.1 | +1.3 | +2.2 | +54.0 | +57.3 |
| tt | fa_1 | CIN->SUM | rise | own | 63 | fa_1_SUM_013 | 0.0230506 | 3.59 | 7.38 | strongly-shielded | -0.0 | +56.4 | +0.5 | -0.1 | +57.1 | +57.0 |
| tt | fa_1 | B->COUT | fall | kit | 44 | fa_1_COUT_020 | 0.0230506 | 3.67 | 8.95 | strongly-shielded | +0.0 | +16.6 | +0.1 | +34.4 | +16.8 | +57.0 |
| tt | fa_1 | B->SUM | rise | own | 63 | fa_1_SUM_013 | 0.0230506 | 3.59 | 7.38 | strongly-shielded | -0.0 | +56.0 | +0.5 | -0.1 | +56.7 | +56.6 |
| ss | clkbuf_8 | A->X | fall | kit | 34 | clkbuf_8_X_029 | 0.0281727 | 2.03 | 32.5 | strongly-shielded | +0.0 | +16.6 | +1.9 | +31.8 | +18.8 | +56.6 |
| tt | xnor2_1 | A->Y | rise | kit | 71 | xnor2_1_Y_014 | 0.0230506 | 2.57 | 5.18 | strongly-shielded | +0.0 | +33.1 | +1.7 | +15.6 | +35.3 | +56.4 |
| tt | fa_1 | A->SUM | rise | own | 63 | fa_1_SUM_013 | 0.0230506 | 3.59 | 7.38 | strongly-shielded | -0.0 | +55.0 | +0.5 | -0.0 | +55.7 | +55.7 |
| ss | nand2_1 | A->Y | rise | own | 15 | nand2_1_Y_026 | 0.0281727 | 2.55 | 5.19 | strongly-shielded | +0.0 | +52.1 | +1.0 | -0.0 | +53.6 | +53.6 |
| tt | clkbuf_8 | A->X | rise | own | 29 | clkbuf_8_X_010 | 0.0230506 | 0.521 | 1.08 | shielded | -0.0 | +0.0 | -52.8 | -0.1 | -52.8 | -52.8 |
| tt | fa_1 | A->SUM | fall | kit | 92 | fa_1_SUM_009 | 0.0230506 | 3.04 | 7.58 | strongly-shielded | +0.1 | +12.8 | +0.2 | +34.5 | +13.0 | +52.1 |
| tt | clkbuf_8 | A->X | fall | kit | 41 | clkbuf_8_X_017 | 0.0230506 | 2.73 | 6.48 | strongly-shielded | -0.0 | +30.4 | +1.1 | +15.3 | +31.9 | +52.1 |
| tt | fa_1 | CIN->COUT | rise | own | 35 | fa_1_COUT_030 | 0.0230506 | 3.78 | 7.71 | strongly-shielded | +0.0 | +51.3 | +0.5 | -0.1 | +52.1 | +51.9 |
| tt | fa_1 | A->COUT | rise | own | 35 | fa_1_COUT_030 | 0.0230506 | 3.78 | 7.7 | strongly-shielded | +0.0 | +51.1 | +0.6 | -0.1 | +52.0 | +51.8 |
| tt | xnor2_1 | A->Y | fall | own | 48 | xnor2_1_Y_014 | 0.0230506 | 3.53 | 7.13 | strongly-shielded | +0.0 | +51.8 | +0.1 | -0.0 | +51.9 | +51.9 |
| tt | a221oi_2 | B1->Y | rise | kit | 72 | a221oi_2_Y_015 | 0.0230506 | 2.07 | 4.24 | strongly-shielded | +0.0 | +21.5 | +4.2 | +19.5 | +26.5 | +51.2 |
| tt | fa_1 | B->COUT | rise | own | 35 | fa_1_COUT_030 | 0.0230506 | 3.78 | 7.7 | strongly-shielded | +0.0 | +50.1 | +0.5 | -0.1 | +50.9 | +50.7 |
| tt | fa_1 | CIN->SUM | fall | kit | 92 | fa_1_SUM_009 | 0.0230506 | 3.03 | 7.54 | strongly-shielded | +0.1 | +11.9 | +0.1 | +33.3 | +12.0 | +49.4 |
| tt | fa_1 | B->SUM | fall | kit | 92 | fa_1_SUM_009 | 0.0230506 | 3.04 | 7.56 | strongly-shielded | +0.1 | +11.8 | +0.1 | +33.3 | +11.9 | +49.3 |
| ss | a221oi_2 | A1->Y | rise | kit | 42 | a221oi_2_Y_007 | 0.0281727 | 0.12 | 0.189 | moderate | +0.8 | +0.0 | +1.6 | +45.0 | +1.6 | +48.5 |
| tt | buf_1 | A->X | fall | kit | 30 | buf_1_X_027 | 0.0230506 | 2.04 | 4.83 | strongly-shielded | -0.0 | +27.0 | +0.8 | +15.8 | +28.0 | +48.2 |
| ss | nand2_1 | B->Y | rise | kit | 26 | nand2_1_Y_026 | 0.0281727 | 2.55 | 5.19 | strongly-shielded | +0.0 | +44.5 | +0.6 | +1.9 | +45.3 | +48.1 |
| ss | a221oi_2 | B1->Y | rise | kit | 42 | a221oi_2_Y_007 | 0.0281727 | 0.12 | 0.189 | moderate | +0.9 | +0.0 | +1.8 | +44.0 | +1.8 | +47.9 |
| tt | a221oi_2 | A1->Y | rise | kit | 70 | a221oi_2_Y_015 | 0.0230506 | 2.07 | 4.24 | strongly-shielded | +0.0 | +20.1 | +3.4 | +18.8 | +24.2 | +47.6 |
| ss | nand2_1 | B->Y | rise | own | 15 | nand2_1_Y_026 | 0.0281727 | 2.55 | 5.19 | strongly-shielded | +0.0 | +44.5 | +0.5 | -0.0 | +45.2 | +45.2 |
| ss | nand3_1 | B->Y | rise | kit | 12 | nand3_1_Y_022 | 0.0281727 | 1.67 | 3.28 | shielded | +0.0 | +13.5 | +5.0 | +21.9 | +19.1 | +45.1 |
| ss | a221oi_2 | C1->Y | fall | own | 19 | a221oi_2_Y_012 | 0.0281727 | 2.9 | 6.66 | strongly-shielded | -0.0 | +36.6 | +5.0 | -0.0 | +43.4 | +43.3 |
| tt | xnor2_1 | B->Y | rise | own | 46 | xnor2_1_Y_010 | 0.0230506 | 0.525 | 0.92 | shielded | +0.3 | +0.1 | -42.9 | -0.1 | -42.8 | -42.7 |
| ss | a221oi_2 | A2->Y | rise | kit | 42 | a221oi_2_Y_007 | 0.0281727 | 0.122 | 0.192 | moderate | +0.7 | +0.0 | +0.8 | +40.1 | +0.8 | +42.3 |
| tt | xnor2_1 | A->Y | rise | own | 42 | xnor2_1_Y_010 | 0.0230506 | 0.525 | 0.92 | shielded | +0.3 | +0.1 | -42.0 | -0.1 | -42.0 | -41.9 |
| ss | nand3_1 | A->Y | rise | own | 11 | nand3_1_Y_019 | 0.0281727 | 0.414 | 0.734 | moderate | -1.1 | +0.0 | -39.3 | -0.0 | -39.3 | -39.9 |
| ss | a221oi_2 | B2->Y | rise | kit | 42 | a221oi_2_Y_007 | 0.0281727 | 0.122 | 0.192 | moderate | +0.8 | +0.0 | +0.9 | +36.6 | +0.9 | +38.9 |
| tt | a221oi_2 | C1->Y | fall | kit | 35 | a221oi_2_Y_034 | 0.0230506 | 1.72 | 3.9 | shielded | +1.3 | +18.1 | +7.8 | +7.3 | +27.3 | +38.3 |
| ss | nand3_1 | A->Y | rise | kit | 16 | nand3_1_Y_022 | 0.0281727 | 1.67 | 3.28 | shielded | +0.0 | +16.4 | +4.2 | +12.6 | +21.3 | +36.6 |
| ss | nand3_1 | B->Y | rise | own | 9 | nand3_1_Y_019 | 0.0281727 | 0.414 | 0.733 | moderate | -1.1 | +0.0 | -35.8 | -0.0 | -35.8 | -36.5 |
| tt | a221oi_2 | A2->Y | rise | kit | 54 | a221oi_2_Y_015 | 0.0230506 | 2.07 | 4.24 | strongly-shielded | +0.0 | +15.4 | +1.5 | +14.5 | +17.1 | +34.1 |
| ss | nand3_1 | C->Y | rise | own | 9 | nand3_1_Y_019 | 0.0281727 | 0.413 | 0.733 | moderate | -1.0 | +0.0 | -33.0 | -0.0 | -33.0 | -33.7 |
| tt | a221oi_2 | B2->Y | rise | kit | 46 | a221oi_2_Y_015 | 0.0230506 | 2.07 | 4.24 | strongly-shielded | -0.0 | +16.3 | +1.5 | +12.1 | +18.0 | +32.2 |
| tt | clkbuf_8 | A->X | fall | own | 23 | clkbuf_8_X_021 | 0.0230506 | 0.413 | 0.85 | moderate | +2.4 | -0.0 | -32.2 | -0.4 | -32.2 | -30.9 |
| ss | buf_1 | A->X | fall | own | 16 | buf_1_X_029 | 0.0281727 | 2.95 | 5.97 | strongly-shielded | +0.0 | +31.2 | +0.1 | -0.0 | +31.4 | +31.4 |
| tt | a221oi_2 | B1->Y | fall | kit | 42 | a221oi_2_Y_006 | 1.07537 | 0.803 | 1.49 | shielded | +3.7 | -0.0 | -21.5 | -13.2 | -21.5 | -29.3 |
| ss | a221oi_2 | C1->Y | rise | kit | 30 | a221oi_2_Y_007 | 0.0281727 | 0.12 | 0.189 | moderate | +0.9 | +0.0 | +1.4 | +25.8 | +1.4 | +28.7 |
| tt | a221oi_2 | B1->Y | rise | own | 31 | a221oi_2_Y_022 | 0.0230506 | 0.499 | 0.896 | shielded | -0.3 | +0.1 | -28.2 | -0.0 | -28.2 | -28.4 |
| tt | a221oi_2 | C1->Y | fall | own | 26 | a221oi_2_Y_035 | 0.0230506 | 1.91 | 3.61 | shielded | +8.7 | +12.5 | +4.9 | -0.0 | +18.0 | +28.2 |
| tt | a221oi_2 | C1->Y | rise | kit | 33 | a221oi_2_Y_015 | 0.0230506 | 2.07 | 4.24 | strongly-shielded | -0.0 | +19.0 | +1.7 | +5.8 | +21.1 | +28.2 |
| tt | a221oi_2 | A1->Y | rise | own | 30 | a221oi_2_Y_022 | 0.0230506 | 0.499 | 0.896 | shielded | -0.2 | +0.0 | -27.2 | -0.0 | -27.2 | -27.4 |
| ss | nand3_1 | C->Y | rise | kit | 14 | nand3_1_Y_019 | 0.0281727 | 0.413 | 0.733 | moderate | -1.0 | +0.0 | -27.3 | +7.4 | -27.3 | -22.7 |
| ss | nand3_1 | A->Y | fall | own | 16 | nand3_1_Y_019 | 0.0281727 | 0.324 | 0.574 | moderate | +8.5 | +0.0 | -27.4 | +0.0 | -27.3 | -21.1 |
| tt | a221oi_2 | C1->Y | rise | own | 26 | a221oi_2_Y_022 | 0.0230506 | 0.499 | 0.895 | shielded | -0.3 | +0.0 | -26.7 | -0.1 | -26.7 | -27.0 |
| ss | nand3_1 | B->Y | fall | own | 15 | nand3_1_Y_019 | 0.0281727 | 0.324 | 0.574 | moderate | +8.3 | +0.0 | -26.8 | -0.0 | -26.8 | -20.8 |
| tt | buf_1 | A->X | fall | own | 20 | buf_1_X_027 | 0.0230506 | 2.04 | 4.83 | strongly-shielded | -0.0 | +27.0 | -0.2 | -0.1 | +26.7 | +26.5 |
| ss | nand3_1 | C->Y | fall | own | 14 | nand3_1_Y_019 | 0.0281727 | 0.324 | 0.574 | moderate | +8.2 | +0.0 | -26.5 | +0.1 | -26.5 | -20.4 |
| tt | a221oi_2 | B2->Y | rise | own | 28 | a221oi_2_Y_022 | 0.0230506 | 0.5 | 0.896 | shielded | -0.2 | -0.0 | -25.4 | -0.0 | -25.4 | -25.6 |
| ss | buf_1 | A->X | rise | own | 14 | buf_1_X_027 | 0.0281727 | 0.648 | 1.53 | shielded | +0.2 | -6.8 | -20.1 | -0.0 | -25.6 | -25.5 |
| tt | a221oi_2 | A2->Y | rise | own | 27 | a221oi_2_Y_022 | 0.0230506 | 0.5 | 0.896 | shielded | -0.2 | +0.0 | -24.5 | -0.0 | -24.5 | -24.7 |
| tt | a221oi_2 | A1->Y | fall | kit | 31 | a221oi_2_Y_006 | 1.07537 | 0.824 | 1.53 | shielded | +3.1 | +0.0 | -17.6 | -9.0 | -17.6 | -22.6 |
| tt | a221oi_2 | B2->Y | fall | kit | 34 | a221oi_2_Y_006 | 1.07537 | 0.892 | 1.65 | shielded | +2.8 | -0.0 | -18.0 | -7.5 | -18.0 | -22.0 |
| tt | fa_1 | CIN->COUT | fall | own | 9 | fa_1_COUT_006 | 0.0230506 | 0.675 | 1.27 | shielded | +2.4 | -0.0 | -21.3 | +1.9 | -21.3 | -17.9 |
| ss | xnor2_1 | B->Y | fall | own | 19 | xnor2_1_Y_022 | 0.0281727 | 0.295 | 0.515 | moderate | +8.0 | +0.0 | -20.6 | -0.0 | -20.6 | -14.3 |
| tt | fa_1 | A->COUT | fall | own | 12 | fa_1_COUT_006 | 0.0230506 | 0.675 | 1.27 | shielded | +2.3 | -0.0 | -20.5 | -0.8 | -20.5 | -19.3 |
| tt | a221oi_2 | B1->Y | fall | own | 20 | a221oi_2_Y_006 | 1.07537 | 0.803 | 1.49 | shielded | +3.7 | -0.0 | -20.4 | -0.8 | -20.5 | -18.2 |
| tt | fa_1 | B->COUT | fall | own | 10 | fa_1_COUT_006 | 0.0230506 | 0.677 | 1.28 | shielded | +2.3 | -0.0 | -20.0 | +1.0 | -20.0 | -17.4 |
| tt | a221oi_2 | B2->Y | fall | own | 19 | a221oi_2_Y_006 | 1.07537 | 0.892 | 1.65 | shielded | +2.8 | -0.0 | -18.5 | -0.6 | -18.6 | -16.8 |
| ss | xnor2_1 | A->Y | fall | own | 16 | xnor2_1_Y_022 | 0.0281727 | 0.295 | 0.515 | moderate | +7.6 | +0.0 | -17.9 | +0.0 | -17.9 | -11.6 |
| tt | a221oi_2 | A1->Y | fall | own | 18 | a221oi_2_Y_006 | 1.07537 | 0.824 | 1.53 | shielded | +3.1 | +0.0 | -17.5 | +1.5 | -17.5 | -13.7 |
| ss | a221oi_2 | B1->Y | fall | own | 12 | a221oi_2_Y_012 | 0.0281727 | 1.59 | 3.66 | strongly-shielded | +0.1 | +14.5 | +1.6 | -0.0 | +16.4 | +16.5 |
| tt | a221oi_2 | A2->Y | fall | own | 17 | a221oi_2_Y_006 | 1.07537 | 0.833 | 1.54 | shielded | +2.3 | +0.0 | -16.1 | +1.5 | -16.1 | -12.9 |
| ss | a221oi_2 | B2->Y | fall | own | 10 | a221oi_2_Y_012 | 0.0281727 | 1.6 | 3.67 | strongly-shielded | +0.1 | +13.6 | +1.6 | -0.0 | +15.4 | +15.5 |
| ss | xnor2_1 | B->Y | rise | own | 16 | xnor2_1_Y_023 | 0.0281727 | 0.366 | 0.85 | moderate | +1.1 | +0.1 | -14.7 | -0.0 | -14.6 | -13.7 |
| tt | a221oi_2 | A2->Y | fall | kit | 26 | a221oi_2_Y_006 | 1.07537 | 0.833 | 1.54 | shielded | +2.3 | +0.0 | -14.4 | -1.6 | -14.4 | -13.8 |
| ss | xnor2_1 | A->Y | rise | own | 16 | xnor2_1_Y_023 | 0.0281727 | 0.366 | 0.851 | moderate | +1.1 | +0.1 | -14.3 | -0.0 | -14.2 | -13.3 |
| ss | a221oi_2 | A1->Y | fall | own | 12 | a221oi_2_Y_034 | 0.0281727 | 0.603 | 1.37 | shielded | +5.1 | -0.8 | -13.2 | +1.9 | -13.9 | -7.8 |
| ss | a221oi_2 | B1->Y | rise | own | 13 | a221oi_2_Y_012 | 0.0281727 | 0.415 | 0.952 | moderate | -0.0 | +0.0 | -13.7 | -0.0 | -13.6 | -13.7 |
| ss | a221oi_2 | A2->Y | fall | own | 10 | a221oi_2_Y_034 | 0.0281727 | 0.603 | 1.37 | shielded | +4.9 | -0.8 | -13.0 | +1.9 | -13.6 | -7.7 |
| ss | a221oi_2 | A1->Y | rise | own | 13 | a221oi_2_Y_012 | 0.0281727 | 0.415 | 0.953 | moderate | -0.0 | +0.0 | -13.2 | -0.0 | -13.1 | -13.2 |
| ss | a221oi_2 | C1->Y | rise | own | 13 | a221oi_2_Y_012 | 0.0281727 | 0.414 | 0.952 | moderate | -0.0 | +0.0 | -13.1 | +0.0 | -13.1 | -13.1 |
| ss | a221oi_2 | B2->Y | rise | own | 13 | a221oi_2_Y_012 | 0.0281727 | 0.415 | 0.953 | moderate | -0.0 | -0.1 | -12.6 | +0.0 | -12.7 | -12.7 |
| ss | a221oi_2 | A2->Y | rise | own | 13 | a221oi_2_Y_012 | 0.0281727 | 0.415 | 0.954 | moderate | -0.0 | -0.1 | -12.1 | +0.0 | -12.2 | -12.2 |
| tt | fa_1 | A->SUM | fall | own | 28 | fa_1_SUM_009 | 0.0230506 | 3.04 | 7.58 | strongly-shielded | +0.1 | +12.8 | -0.6 | -0.1 | +12.1 | +12.1 |
| tt | fa_1 | CIN->SUM | fall | own | 27 | fa_1_SUM_009 | 0.0230506 | 3.03 | 7.54 | strongly-shielded | +0.1 | +11.9 | -0.7 | -0.4 | +11.2 | +10.8 |
| tt | fa_1 | B->SUM | fall | own | 26 | fa_1_SUM_009 | 0.0230506 | 3.04 | 7.56 | strongly-shielded | +0.1 | +11.8 | -0.7 | -0.2 | +11.0 | +10.9 |
