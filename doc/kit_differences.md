<!-- Written by bin/abceff report kitdiff; do not edit. Every entry is in build/kit_differences.csv. -->

# Differences between the own tables and the shipped tables

Every entry of every delay and transition table of the kit Liberty is compared with the own value at the same input slew and load, for each cell, arc, edge and corner. The own tables hold the kit grid, so no value is interpolated. The error is |own - kit| / |kit|; a kit delay can be negative, where a slow input ramp meets a small load, and near zero the error grows without bound, so the difference own - kit is given beside it. An entry beyond 10% is a finding. The own values are those that `abceff lib` characterises in the same tree, for a cell left out of the library as well. The kit tables are read only to judge them, and none of their values is written into a Liberty file. `build/kit_differences.csv`, written by the same run, holds every entry, largest error first.

## 1. Cells and corners

The median, worst error and findings are taken on the kit grid, and `abceff lib` leaves out a cell whose median on the kit grid lies above 10% (architecture section 7). The median over every own entry, refined points included and each against the kit interpolated, is the one that signoff's reference check pools. The last column is the largest miss of the own tables at the centre of a tile against an own run there, the check by which `abceff lib` leaves out a cell whose arc misses 5% or 2 ps; signoff's own runs judge the written files (`doc/results.md`).

| cell | corner | library | kit entries | median on the kit grid | median over own entries | worst | worst at | beyond 10% | worst between grid points, own runs |
|---|---|---|---:|---:|---:|---:|---|---:|---|
| nand3_1 | tt | written | 588 | 9.5% | 9.1% | 28.0% | B-Y negative cell_fall at 1.5, 0.0005 | 267 | 2.50% (0.0014 1ns, Y/C/negative_unate/rise transition) |
| a221oi_2 | tt | written | 980 | 5.2% | 6.0% | 266.3% | C1-Y negative cell_fall at 1.5, 0.00120123 | 161 | 2.45% (0.0084 1ns, Y/A1/negative_unate/fall delay) |
| mux2i_4 | tt | left out: kit median 15.0% above 10% | 784 | 15.0% | 14.0% | 29.1% | S-Y negative fall_transition at 0.0230506, 0.0005 | 573 | 2.40% (0.0044 1ns, Y/S/negative_unate/fall delay) |
| xnor2_1 | tt | written | 784 | 1.8% | 1.7% | 13.3% | B-Y negative cell_fall at 1.5, 0.0005 | 2 | 2.40% (0.0060 1ns, Y/A/negative_unate/fall delay) |
| fa_1 | tt | written | 1764 | 8.9% | 9.0% | 18.3% | CIN-SUM positive cell_rise at 1.5, 0.0005 | 748 | 2.45% (0.0019 1ns, SUM/CIN/positive_unate/fall transition) |
| clkbuf_8 | tt | written | 196 | 5.5% | 5.2% | 20.4% | A-X positive rise_transition at 0.0230506, 0.909128 | 61 | 2.17% (0.0077 1ns, X/A/positive_unate/fall delay) |
| inv_1 | tt | written | 196 | 8.7% | 5.0% | 170.5% | A-Y negative cell_fall at 1.5, 0.0005 | 94 | 3.78% (0.0014 1ns, Y/A/negative_unate/fall delay) |
| buf_1 | tt | written | 196 | 10.0% | 10.2% | 19.4% | A-X positive rise_transition at 0.01, 0.0005 | 98 | 2.42% (0.0012 1ns, X/A/positive_unate/fall transition) |
| nand2_1 | tt | written | 392 | 8.9% | 7.4% | 43.5% | A-Y negative cell_fall at 1.5, 0.0005 | 184 | 2.45% (0.0129 1ns, Y/B/negative_unate/rise delay) |
| nand3_1 | ss | written | 588 | 8.8% | 8.9% | 60.7% | A-Y negative cell_fall at 5.0, 0.0005 | 270 | 2.41% (0.0042 1ns, Y/C/negative_unate/rise transition) |
| a221oi_2 | ss | left out: kit median 11.5% above 10% | 980 | 11.5% | 12.1% | 95.0% | C1-Y negative cell_fall at 5.0, 0.0005 | 597 | 2.48% (0.0163 1ns, Y/B2/negative_unate/rise transition) |
| mux2i_4 | ss | left out: kit median 26.3% above 10% | 784 | 26.3% | 25.2% | 59.1% | A1-Y negative cell_fall at 5.0, 0.0005 | 695 | 2.50% (0.0133 1ns, Y/A0/negative_unate/fall delay) |
| xnor2_1 | ss | left out: kit median 10.2% above 10% | 784 | 10.2% | 10.4% | 71.5% | B-Y negative cell_fall at 5.0, 0.0005 | 412 | 2.41% (0.0077 1ns, Y/B/positive_unate/fall delay) |
| fa_1 | ss | written | 1764 | 7.7% | 6.8% | 23.4% | A-SUM negative fall_transition at 0.629961, 0.339518 | 779 | 2.50% (0.0366 1ns, SUM/B/negative_unate/fall delay) |
| clkbuf_8 | ss | left out: kit median 14.1% above 10% | 196 | 14.1% | 14.1% | 28.5% | A-X positive rise_transition at 0.223607, 1.99128 | 146 | 2.25% (0.0202 1ns, X/A/positive_unate/rise delay) |
| inv_1 | ss | left out: missed the arc bound between grid points (Y/A/negative_unate fall 5.3%) | 196 | 18.9% | 18.7% | 179.9% | A-Y negative cell_rise at 5.0, 0.0005 | 157 | 5.25% (0.0031 1ns, Y/A/negative_unate/fall delay) |
| buf_1 | ss | written | 196 | 6.9% | 6.9% | 44.6% | A-X positive cell_rise at 5.0, 0.0005 | 78 | 2.30% (0.0098 1ns, X/A/positive_unate/rise delay) |
| nand2_1 | ss | written | 392 | 9.6% | 10.8% | 81.8% | A-Y negative cell_fall at 5.0, 0.0005 | 195 | 2.55% (0.0018 1ns, Y/B/negative_unate/fall transition) |

## 2. Findings by table

5517 entries lie beyond 10%, in the 184 tables below, largest error first. Each row gives the table's count of findings and its worst entry. Slew is in 1ns, load in 1pf, own, kit and own - kit in 1ns.

| worst | cell | corner | arc | sense | table | beyond 10% | slew | load | own | kit | own - kit |
|---:|---|---|---|---|---|---:|---:|---:|---:|---:|---:|
| 266.3% | a221oi_2 | tt | C1-Y | negative | cell_fall | 7 of 49 | 1.5 | 0.00120123 | 0.0033 | -0.0020 | +0.0053 |
| 179.9% | inv_1 | ss | A-Y | negative | cell_rise | 49 of 49 | 5.0 | 0.0005 | 0.7603 | 0.2716 | +0.4887 |
| 170.5% | inv_1 | tt | A-Y | negative | cell_fall | 9 of 49 | 1.5 | 0.0005 | -0.0224 | 0.0317 | -0.0541 |
| 101.5% | inv_1 | ss | A-Y | negative | cell_fall | 49 of 49 | 5.0 | 0.0005 | -0.0079 | 0.5264 | -0.5343 |
| 95.0% | a221oi_2 | ss | C1-Y | negative | cell_fall | 49 of 49 | 5.0 | 0.0005 | 0.0171 | 0.3398 | -0.3227 |
| 81.8% | nand2_1 | ss | A-Y | negative | cell_fall | 49 of 49 | 5.0 | 0.0005 | 0.0893 | 0.4906 | -0.4013 |
| 76.4% | nand2_1 | ss | A-Y | negative | cell_rise | 12 of 49 | 5.0 | 0.0005 | 0.7970 | 0.4518 | +0.3452 |
| 73.7% | nand2_1 | ss | B-Y | negative | cell_fall | 49 of 49 | 5.0 | 0.0005 | 0.1478 | 0.5623 | -0.4146 |
| 73.5% | a221oi_2 | tt | B1-Y | negative | cell_fall | 27 of 49 | 1.5 | 0.0005 | 0.0924 | 0.0533 | +0.0392 |
| 71.5% | xnor2_1 | ss | B-Y | negative | cell_fall | 49 of 49 | 5.0 | 0.0005 | 0.1655 | 0.5799 | -0.4145 |
| 60.7% | nand3_1 | ss | A-Y | negative | cell_fall | 49 of 49 | 5.0 | 0.0005 | 0.2465 | 0.6277 | -0.3812 |
| 60.1% | inv_1 | tt | A-Y | negative | cell_rise | 49 of 49 | 1.5 | 0.0005 | 0.2936 | 0.1833 | +0.1103 |
| 59.1% | mux2i_4 | ss | A1-Y | negative | cell_fall | 49 of 49 | 5.0 | 0.0005 | 0.2407 | 0.5892 | -0.3485 |
| 58.3% | nand3_1 | ss | C-Y | negative | cell_fall | 49 of 49 | 5.0 | 0.0005 | 0.2990 | 0.7177 | -0.4187 |
| 58.1% | mux2i_4 | ss | A0-Y | negative | cell_fall | 49 of 49 | 5.0 | 0.0005 | 0.2427 | 0.5793 | -0.3366 |
| 57.7% | xnor2_1 | ss | A-Y | negative | cell_fall | 49 of 49 | 5.0 | 0.0005 | 0.3192 | 0.7543 | -0.4351 |
| 55.7% | nand2_1 | ss | B-Y | negative | cell_rise | 11 of 49 | 5.0 | 0.0005 | 0.9501 | 0.6101 | +0.3400 |
| 53.1% | mux2i_4 | ss | S-Y | negative | cell_fall | 49 of 49 | 5.0 | 0.0005 | 0.3000 | 0.6402 | -0.3402 |
| 51.1% | nand3_1 | ss | B-Y | negative | cell_fall | 49 of 49 | 5.0 | 0.0005 | 0.3109 | 0.6362 | -0.3253 |
| 48.5% | a221oi_2 | ss | B1-Y | negative | cell_fall | 49 of 49 | 5.0 | 0.0005 | 0.2793 | 0.5426 | -0.2633 |
| 46.4% | a221oi_2 | ss | B2-Y | negative | cell_fall | 49 of 49 | 5.0 | 0.0005 | 0.3378 | 0.6301 | -0.2923 |
| 46.0% | xnor2_1 | ss | B-Y | positive | cell_rise | 25 of 49 | 5.0 | 0.0005 | 0.4711 | 0.8717 | -0.4006 |
| 44.9% | nand3_1 | ss | A-Y | negative | cell_rise | 8 of 49 | 5.0 | 0.0005 | 0.8909 | 0.6149 | +0.2761 |
| 44.6% | buf_1 | ss | A-X | positive | cell_rise | 17 of 49 | 5.0 | 0.0005 | 0.4094 | 0.7392 | -0.3298 |
| 43.5% | nand2_1 | tt | A-Y | negative | cell_fall | 2 of 49 | 1.5 | 0.0005 | 0.0188 | 0.0332 | -0.0144 |
| 42.7% | a221oi_2 | ss | A2-Y | negative | cell_fall | 49 of 49 | 5.0 | 0.0005 | 0.5137 | 0.8970 | -0.3833 |
| 41.5% | xnor2_1 | ss | A-Y | positive | cell_rise | 34 of 49 | 5.0 | 0.0005 | 0.5008 | 0.8567 | -0.3559 |
| 41.3% | a221oi_2 | ss | A1-Y | negative | cell_fall | 49 of 49 | 5.0 | 0.0005 | 0.4716 | 0.8039 | -0.3323 |
| 40.7% | a221oi_2 | tt | B2-Y | negative | cell_fall | 17 of 49 | 1.5 | 0.0005 | 0.1079 | 0.0767 | +0.0312 |
| 38.9% | inv_1 | tt | A-Y | negative | rise_transition | 36 of 49 | 0.01 | 0.0005 | 0.0202 | 0.0145 | +0.0057 |
| 38.2% | mux2i_4 | ss | S-Y | positive | cell_rise | 49 of 49 | 5.0 | 0.0005 | 0.8154 | 1.3190 | -0.5036 |
| 35.8% | mux2i_4 | ss | S-Y | negative | fall_transition | 40 of 49 | 0.0281727 | 0.0005 | 0.0390 | 0.0608 | -0.0218 |
| 34.7% | nand2_1 | tt | A-Y | negative | rise_transition | 32 of 49 | 0.01 | 0.0005 | 0.0239 | 0.0178 | +0.0062 |
| 33.8% | mux2i_4 | ss | A1-Y | negative | fall_transition | 42 of 49 | 0.223607 | 0.443278 | 1.3598 | 2.0539 | -0.6940 |
| 32.7% | nand2_1 | tt | A-Y | negative | cell_rise | 47 of 49 | 1.5 | 0.0005 | 0.3079 | 0.2321 | +0.0758 |
| 31.6% | a221oi_2 | tt | A1-Y | negative | fall_transition | 30 of 49 | 0.0230506 | 0.0005 | 0.0435 | 0.0330 | +0.0104 |
| 31.2% | mux2i_4 | ss | S-Y | negative | rise_transition | 44 of 49 | 0.01 | 0.443278 | 3.3789 | 4.9119 | -1.5330 |
| 31.2% | a221oi_2 | tt | A2-Y | negative | fall_transition | 25 of 49 | 0.0230506 | 0.0005 | 0.0440 | 0.0335 | +0.0105 |
| 31.2% | mux2i_4 | ss | A0-Y | negative | cell_rise | 42 of 49 | 0.01 | 0.443278 | 2.5491 | 3.7036 | -1.1545 |
| 31.1% | mux2i_4 | ss | S-Y | negative | cell_rise | 40 of 49 | 0.01 | 0.443278 | 2.5656 | 3.7260 | -1.1604 |
| 30.9% | mux2i_4 | ss | A0-Y | negative | rise_transition | 40 of 49 | 0.629961 | 0.443278 | 3.4008 | 4.9230 | -1.5222 |
| 30.8% | nand2_1 | tt | B-Y | negative | rise_transition | 34 of 49 | 0.01 | 0.0005 | 0.0316 | 0.0242 | +0.0075 |
| 30.5% | nand3_1 | ss | C-Y | negative | cell_rise | 7 of 49 | 5.0 | 0.0005 | 1.1351 | 0.8698 | +0.2653 |
| 30.2% | nand2_1 | tt | B-Y | negative | cell_fall | 2 of 49 | 1.5 | 0.0005 | 0.0360 | 0.0516 | -0.0156 |
| 29.7% | mux2i_4 | ss | S-Y | positive | rise_transition | 49 of 49 | 1.77477 | 0.443278 | 3.3823 | 4.8140 | -1.4317 |
| 29.3% | mux2i_4 | ss | A1-Y | negative | cell_rise | 41 of 49 | 0.01 | 0.443278 | 2.5517 | 3.6115 | -1.0597 |
| 29.3% | mux2i_4 | ss | A1-Y | negative | rise_transition | 40 of 49 | 0.0793701 | 0.443278 | 3.4015 | 4.8104 | -1.4089 |
| 29.1% | mux2i_4 | tt | S-Y | negative | fall_transition | 39 of 49 | 0.0230506 | 0.0005 | 0.0230 | 0.0325 | -0.0095 |
| 28.7% | mux2i_4 | ss | S-Y | positive | fall_transition | 47 of 49 | 0.01 | 0.443278 | 1.3554 | 1.9014 | -0.5460 |
| 28.6% | mux2i_4 | ss | A0-Y | negative | fall_transition | 40 of 49 | 0.0281727 | 0.443278 | 1.3585 | 1.9018 | -0.5433 |
| 28.5% | clkbuf_8 | ss | A-X | positive | rise_transition | 40 of 49 | 0.223607 | 1.99128 | 3.5871 | 5.0166 | -1.4295 |
| 28.2% | clkbuf_8 | ss | A-X | positive | cell_rise | 49 of 49 | 0.01 | 1.99128 | 2.6941 | 3.7536 | -1.0594 |
| 28.0% | nand3_1 | tt | B-Y | negative | cell_fall | 14 of 49 | 1.5 | 0.0005 | 0.1029 | 0.0804 | +0.0225 |
| 27.7% | nand2_1 | tt | B-Y | negative | cell_rise | 49 of 49 | 1.5 | 0.0005 | 0.3667 | 0.2872 | +0.0795 |
| 27.2% | mux2i_4 | tt | S-Y | negative | rise_transition | 45 of 49 | 0.01 | 0.0005 | 0.0663 | 0.0911 | -0.0248 |
| 26.7% | a221oi_2 | tt | A1-Y | negative | cell_fall | 14 of 49 | 1.5 | 0.0005 | 0.1592 | 0.1257 | +0.0335 |
| 26.5% | mux2i_4 | tt | A0-Y | negative | cell_rise | 46 of 49 | 0.01 | 0.19044 | 0.7969 | 1.0836 | -0.2868 |
| 26.4% | mux2i_4 | ss | S-Y | positive | cell_fall | 34 of 49 | 0.01 | 0.443278 | 1.2259 | 1.6655 | -0.4396 |
| 26.3% | mux2i_4 | tt | A1-Y | negative | fall_transition | 36 of 49 | 1.5 | 0.0005 | 0.2236 | 0.1770 | +0.0466 |
| 26.2% | mux2i_4 | tt | S-Y | negative | cell_rise | 36 of 49 | 0.01 | 0.19044 | 0.8070 | 1.0940 | -0.2870 |
| 26.1% | mux2i_4 | tt | A0-Y | negative | fall_transition | 34 of 49 | 1.5 | 0.0005 | 0.2181 | 0.1730 | +0.0451 |
| 26.0% | mux2i_4 | tt | A0-Y | negative | rise_transition | 37 of 49 | 0.650743 | 0.19044 | 1.0688 | 1.4443 | -0.3755 |
| 24.5% | nand3_1 | tt | C-Y | negative | rise_transition | 34 of 49 | 0.0531329 | 0.0005 | 0.0488 | 0.0392 | +0.0096 |
| 24.4% | mux2i_4 | tt | S-Y | positive | rise_transition | 49 of 49 | 0.650743 | 0.19044 | 1.0566 | 1.3984 | -0.3417 |
| 23.7% | xnor2_1 | ss | B-Y | positive | fall_transition | 44 of 49 | 5.0 | 0.146494 | 1.7752 | 2.3258 | -0.5507 |
| 23.6% | xnor2_1 | ss | A-Y | negative | fall_transition | 37 of 49 | 0.0793701 | 0.0568433 | 0.7120 | 0.9322 | -0.2202 |
| 23.5% | mux2i_4 | tt | A1-Y | negative | rise_transition | 33 of 49 | 0.650743 | 0.19044 | 1.0693 | 1.3986 | -0.3293 |
| 23.4% | fa_1 | ss | A-SUM | negative | fall_transition | 34 of 49 | 0.629961 | 0.339518 | 2.2393 | 2.9225 | -0.6831 |
| 23.4% | fa_1 | ss | CIN-SUM | negative | fall_transition | 49 of 49 | 0.0793701 | 0.339518 | 2.2417 | 2.9252 | -0.6835 |
| 23.4% | fa_1 | ss | B-SUM | negative | fall_transition | 49 of 49 | 0.629961 | 0.339518 | 2.2417 | 2.9248 | -0.6831 |
| 23.3% | mux2i_4 | tt | A1-Y | negative | cell_rise | 39 of 49 | 0.01 | 0.19044 | 0.7987 | 1.0410 | -0.2424 |
| 23.2% | inv_1 | ss | A-Y | negative | fall_transition | 29 of 49 | 0.223607 | 0.0437831 | 0.2949 | 0.3842 | -0.0893 |
| 23.1% | nand2_1 | ss | B-Y | negative | fall_transition | 34 of 49 | 0.629961 | 0.108916 | 1.3165 | 1.7126 | -0.3961 |
| 23.1% | fa_1 | ss | A-SUM | positive | fall_transition | 40 of 49 | 0.0281727 | 0.339518 | 2.2557 | 2.9327 | -0.6770 |
| 23.1% | fa_1 | ss | B-SUM | positive | fall_transition | 39 of 49 | 0.0793701 | 0.339518 | 2.2580 | 2.9346 | -0.6766 |
| 23.0% | nand2_1 | ss | A-Y | negative | fall_transition | 30 of 49 | 0.01 | 0.108916 | 1.3165 | 1.7107 | -0.3942 |
| 23.0% | fa_1 | ss | CIN-SUM | positive | fall_transition | 39 of 49 | 1.77477 | 0.339518 | 2.2564 | 2.9319 | -0.6755 |
| 22.7% | nand3_1 | tt | A-Y | negative | rise_transition | 31 of 49 | 0.0230506 | 0.0005 | 0.0332 | 0.0271 | +0.0062 |
| 22.7% | fa_1 | ss | B-COUT | positive | fall_transition | 38 of 49 | 0.629961 | 0.341044 | 2.2544 | 2.9157 | -0.6613 |
| 22.7% | fa_1 | ss | A-COUT | positive | fall_transition | 39 of 49 | 0.629961 | 0.341044 | 2.2530 | 2.9129 | -0.6599 |
| 22.6% | fa_1 | ss | CIN-COUT | positive | fall_transition | 33 of 49 | 0.01 | 0.341044 | 2.2543 | 2.9139 | -0.6596 |
| 22.6% | nand3_1 | tt | A-Y | negative | cell_rise | 36 of 49 | 1.5 | 0.0005 | 0.3434 | 0.2802 | +0.0632 |
| 22.3% | xnor2_1 | ss | B-Y | positive | cell_fall | 24 of 49 | 0.0281727 | 0.146494 | 1.4351 | 1.8467 | -0.4116 |
| 22.0% | nand3_1 | ss | A-Y | negative | fall_transition | 32 of 49 | 0.01 | 0.0794611 | 1.4351 | 1.8404 | -0.4052 |
| 21.9% | nand3_1 | ss | C-Y | negative | fall_transition | 39 of 49 | 0.0793701 | 0.0794611 | 1.4351 | 1.8375 | -0.4023 |
| 21.8% | nand3_1 | ss | B-Y | negative | fall_transition | 35 of 49 | 0.01 | 0.218974 | 3.8594 | 4.9350 | -1.0756 |
| 21.6% | mux2i_4 | tt | A1-Y | negative | cell_fall | 47 of 49 | 0.01 | 0.00134617 | 0.0303 | 0.0387 | -0.0084 |
| 21.5% | mux2i_4 | tt | S-Y | positive | cell_rise | 39 of 49 | 0.01 | 0.19044 | 0.8667 | 1.1047 | -0.2380 |
| 21.4% | buf_1 | ss | A-X | positive | fall_transition | 40 of 49 | 0.223607 | 0.0959773 | 0.8385 | 1.0672 | -0.2287 |
| 21.3% | xnor2_1 | ss | A-Y | positive | fall_transition | 43 of 49 | 0.0281727 | 0.146494 | 1.7655 | 2.2433 | -0.4778 |
| 21.3% | xnor2_1 | ss | B-Y | negative | fall_transition | 33 of 49 | 0.223607 | 0.146494 | 1.7655 | 2.2427 | -0.4772 |
| 20.9% | a221oi_2 | ss | C1-Y | negative | cell_rise | 4 of 49 | 5.0 | 0.0005 | 1.3785 | 1.1399 | +0.2386 |
| 20.8% | nand3_1 | tt | A-Y | negative | fall_transition | 29 of 49 | 0.0230506 | 0.0005 | 0.0354 | 0.0293 | +0.0061 |
| 20.8% | mux2i_4 | tt | S-Y | negative | cell_fall | 27 of 49 | 0.01 | 0.19044 | 0.2904 | 0.3667 | -0.0762 |
| 20.4% | nand3_1 | tt | C-Y | negative | fall_transition | 32 of 49 | 0.0230506 | 0.0005 | 0.0355 | 0.0295 | +0.0060 |
| 20.4% | clkbuf_8 | tt | A-X | positive | rise_transition | 30 of 49 | 0.0230506 | 0.909128 | 1.2054 | 1.5142 | -0.3089 |
| 20.4% | nand3_1 | tt | B-Y | negative | fall_transition | 29 of 49 | 0.0230506 | 0.0005 | 0.0355 | 0.0295 | +0.0060 |
| 20.3% | xnor2_1 | ss | A-Y | positive | cell_fall | 32 of 49 | 0.01 | 0.146494 | 1.4357 | 1.8005 | -0.3648 |
| 19.9% | fa_1 | ss | B-SUM | negative | cell_fall | 49 of 49 | 0.0793701 | 0.339518 | 2.5055 | 3.1280 | -0.6225 |
| 19.9% | fa_1 | ss | CIN-SUM | negative | cell_fall | 49 of 49 | 0.0281727 | 0.339518 | 2.4770 | 3.0921 | -0.6151 |
| 19.9% | nand2_1 | tt | A-Y | negative | fall_transition | 9 of 49 | 0.01 | 0.0005 | 0.0172 | 0.0144 | +0.0029 |
| 19.8% | nand2_1 | tt | B-Y | negative | fall_transition | 9 of 49 | 0.01 | 0.0005 | 0.0172 | 0.0144 | +0.0029 |
| 19.8% | fa_1 | ss | A-SUM | positive | cell_fall | 48 of 49 | 0.0281727 | 0.339518 | 2.6974 | 3.3628 | -0.6654 |
| 19.6% | fa_1 | ss | B-SUM | positive | cell_fall | 45 of 49 | 0.0281727 | 0.339518 | 2.6624 | 3.3131 | -0.6507 |
| 19.6% | inv_1 | ss | A-Y | negative | rise_transition | 30 of 49 | 0.223607 | 0.133934 | 1.9406 | 1.6229 | +0.3177 |
| 19.5% | fa_1 | ss | CIN-SUM | positive | cell_fall | 40 of 49 | 0.0281727 | 0.339518 | 2.6525 | 3.2952 | -0.6427 |
| 19.4% | buf_1 | tt | A-X | positive | rise_transition | 44 of 49 | 0.01 | 0.0005 | 0.0239 | 0.0200 | +0.0039 |
| 19.3% | fa_1 | ss | A-SUM | negative | cell_fall | 49 of 49 | 0.0281727 | 0.339518 | 2.4479 | 3.0323 | -0.5845 |
| 19.3% | fa_1 | ss | CIN-COUT | positive | cell_fall | 39 of 49 | 0.01 | 0.341044 | 2.4918 | 3.0863 | -0.5944 |
| 19.0% | fa_1 | ss | B-COUT | positive | cell_fall | 39 of 49 | 0.0281727 | 0.341044 | 2.5466 | 3.1455 | -0.5989 |
| 19.0% | clkbuf_8 | tt | A-X | positive | cell_rise | 18 of 49 | 0.0230506 | 0.909128 | 0.9366 | 1.1556 | -0.2190 |
| 18.9% | nand3_1 | tt | C-Y | negative | cell_rise | 43 of 49 | 1.5 | 0.0005 | 0.4376 | 0.3679 | +0.0697 |
| 18.7% | fa_1 | ss | A-COUT | positive | cell_fall | 43 of 49 | 0.0281727 | 0.341044 | 2.6053 | 3.2061 | -0.6007 |
| 18.7% | buf_1 | ss | A-X | positive | cell_fall | 21 of 49 | 5.0 | 0.0005 | 1.0635 | 0.8960 | +0.1675 |
| 18.3% | fa_1 | tt | CIN-SUM | positive | cell_rise | 49 of 49 | 1.5 | 0.0005 | 0.3414 | 0.2885 | +0.0529 |
| 17.8% | buf_1 | tt | A-X | positive | cell_fall | 23 of 49 | 1.5 | 0.0005 | 0.4193 | 0.3559 | +0.0634 |
| 17.7% | buf_1 | tt | A-X | positive | cell_rise | 29 of 49 | 0.01 | 0.130015 | 1.2575 | 1.0685 | +0.1890 |
| 17.6% | fa_1 | tt | CIN-SUM | positive | rise_transition | 42 of 49 | 0.01 | 0.0005 | 0.0360 | 0.0306 | +0.0054 |
| 17.2% | a221oi_2 | ss | A2-Y | negative | fall_transition | 20 of 49 | 0.0281727 | 0.209818 | 1.3189 | 1.5933 | -0.2743 |
| 17.2% | a221oi_2 | ss | A1-Y | negative | fall_transition | 21 of 49 | 0.0281727 | 0.209818 | 1.3189 | 1.5929 | -0.2740 |
| 17.2% | fa_1 | tt | B-SUM | positive | rise_transition | 42 of 49 | 0.122474 | 0.0005 | 0.0360 | 0.0307 | +0.0053 |
| 17.1% | fa_1 | tt | A-SUM | positive | fall_transition | 15 of 49 | 0.650743 | 0.0005 | 0.0669 | 0.0571 | +0.0097 |
| 17.0% | fa_1 | tt | A-SUM | positive | rise_transition | 44 of 49 | 0.0230506 | 0.0005 | 0.0360 | 0.0308 | +0.0052 |
| 16.9% | fa_1 | tt | CIN-SUM | positive | fall_transition | 15 of 49 | 0.282311 | 0.0005 | 0.0670 | 0.0573 | +0.0097 |
| 16.9% | fa_1 | tt | B-SUM | positive | fall_transition | 16 of 49 | 0.282311 | 0.0005 | 0.0675 | 0.0578 | +0.0097 |
| 16.8% | a221oi_2 | ss | B1-Y | negative | rise_transition | 47 of 49 | 0.0281727 | 0.0005 | 0.1615 | 0.1942 | -0.0327 |
| 16.2% | fa_1 | tt | CIN-COUT | positive | fall_transition | 34 of 49 | 0.122474 | 0.0005 | 0.0572 | 0.0492 | +0.0080 |
| 16.0% | clkbuf_8 | ss | A-X | positive | cell_fall | 28 of 49 | 0.01 | 0.0315538 | 0.2106 | 0.2508 | -0.0402 |
| 16.0% | mux2i_4 | tt | S-Y | positive | fall_transition | 45 of 49 | 0.0230506 | 0.19044 | 0.3644 | 0.4339 | -0.0695 |
| 16.0% | fa_1 | tt | B-SUM | positive | cell_rise | 49 of 49 | 0.01 | 0.0005 | 0.1339 | 0.1154 | +0.0185 |
| 15.7% | a221oi_2 | ss | B1-Y | negative | cell_rise | 36 of 49 | 0.01 | 0.0766828 | 1.5336 | 1.8201 | -0.2865 |
| 15.6% | fa_1 | tt | A-COUT | positive | rise_transition | 42 of 49 | 0.01 | 0.0005 | 0.0334 | 0.0289 | +0.0045 |
| 15.2% | fa_1 | tt | B-COUT | positive | fall_transition | 12 of 49 | 0.282311 | 0.0005 | 0.0587 | 0.0510 | +0.0078 |
| 15.2% | mux2i_4 | tt | A0-Y | negative | cell_fall | 21 of 49 | 0.01 | 0.00134617 | 0.0297 | 0.0350 | -0.0053 |
| 15.1% | a221oi_2 | ss | A1-Y | negative | rise_transition | 44 of 49 | 0.0793701 | 0.0005 | 0.1607 | 0.1893 | -0.0286 |
| 14.9% | clkbuf_8 | ss | A-X | positive | fall_transition | 29 of 49 | 0.629961 | 1.99128 | 2.8542 | 3.3534 | -0.4992 |
| 14.8% | fa_1 | tt | A-COUT | positive | fall_transition | 14 of 49 | 0.01 | 0.0005 | 0.0588 | 0.0512 | +0.0076 |
| 14.7% | nand3_1 | ss | B-Y | negative | cell_rise | 2 of 49 | 5.0 | 0.0005 | 1.0325 | 0.9001 | +0.1323 |
| 14.7% | fa_1 | tt | B-COUT | positive | cell_rise | 22 of 49 | 0.650743 | 0.0005 | 0.2915 | 0.2541 | +0.0373 |
| 14.6% | fa_1 | tt | B-SUM | negative | cell_rise | 35 of 49 | 0.01 | 0.0005 | 0.5310 | 0.4635 | +0.0675 |
| 14.5% | fa_1 | tt | A-SUM | negative | cell_rise | 35 of 49 | 0.01 | 0.0005 | 0.5667 | 0.4949 | +0.0717 |
| 14.5% | nand2_1 | ss | A-Y | negative | rise_transition | 4 of 49 | 0.0281727 | 0.0005 | 0.0342 | 0.0299 | +0.0043 |
| 14.5% | a221oi_2 | ss | A1-Y | negative | cell_rise | 35 of 49 | 0.01 | 0.00136809 | 0.2811 | 0.3286 | -0.0475 |
| 14.4% | a221oi_2 | tt | C1-Y | negative | fall_transition | 6 of 49 | 0.01 | 0.0005 | 0.0188 | 0.0164 | +0.0024 |
| 14.3% | fa_1 | tt | A-SUM | positive | cell_rise | 32 of 49 | 0.01 | 0.0005 | 0.1397 | 0.1222 | +0.0175 |
| 14.3% | nand2_1 | ss | B-Y | negative | rise_transition | 6 of 49 | 0.0281727 | 0.0005 | 0.0442 | 0.0387 | +0.0055 |
| 14.2% | a221oi_2 | ss | B1-Y | negative | fall_transition | 27 of 49 | 0.0281727 | 0.0766828 | 0.5118 | 0.5968 | -0.0850 |
| 14.1% | a221oi_2 | ss | B2-Y | negative | fall_transition | 28 of 49 | 0.01 | 0.209818 | 1.3025 | 1.5166 | -0.2141 |
| 14.0% | nand3_1 | tt | B-Y | negative | rise_transition | 9 of 49 | 0.01 | 0.0005 | 0.0413 | 0.0362 | +0.0051 |
| 13.9% | fa_1 | ss | B-COUT | positive | cell_rise | 5 of 49 | 5.0 | 0.0005 | 1.0533 | 1.2238 | -0.1706 |
| 13.9% | fa_1 | tt | CIN-SUM | negative | rise_transition | 49 of 49 | 0.122474 | 0.0005 | 0.0365 | 0.0321 | +0.0045 |
| 13.9% | a221oi_2 | ss | C1-Y | negative | fall_transition | 14 of 49 | 0.0281727 | 0.209818 | 0.7133 | 0.8286 | -0.1153 |
| 13.6% | fa_1 | tt | CIN-SUM | negative | cell_rise | 35 of 49 | 0.01 | 0.0005 | 0.5026 | 0.4424 | +0.0602 |
| 13.3% | xnor2_1 | tt | B-Y | negative | cell_fall | 2 of 49 | 1.5 | 0.0005 | 0.0474 | 0.0546 | -0.0073 |
| 13.3% | fa_1 | tt | B-SUM | negative | fall_transition | 8 of 49 | 0.122474 | 0.0005 | 0.0483 | 0.0427 | +0.0057 |
| 13.2% | fa_1 | tt | CIN-SUM | negative | fall_transition | 7 of 49 | 0.650743 | 0.0005 | 0.0475 | 0.0419 | +0.0055 |
| 12.7% | fa_1 | tt | CIN-COUT | positive | cell_rise | 6 of 49 | 1.5 | 0.0005 | 0.3473 | 0.3081 | +0.0392 |
| 12.6% | nand3_1 | tt | A-Y | negative | cell_fall | 10 of 49 | 0.01 | 0.0005 | 0.0360 | 0.0319 | +0.0040 |
| 12.5% | fa_1 | tt | A-SUM | negative | fall_transition | 17 of 49 | 1.5 | 0.00882184 | 0.0969 | 0.0861 | +0.0107 |
| 12.5% | fa_1 | ss | A-SUM | positive | cell_rise | 4 of 49 | 5.0 | 0.0005 | 0.9637 | 1.1009 | -0.1373 |
| 12.1% | fa_1 | ss | A-COUT | positive | cell_rise | 4 of 49 | 5.0 | 0.0005 | 1.0798 | 1.2280 | -0.1482 |
| 11.9% | clkbuf_8 | tt | A-X | positive | fall_transition | 13 of 49 | 0.122474 | 0.909128 | 0.7803 | 0.8862 | -0.1059 |
| 11.8% | fa_1 | tt | A-COUT | positive | cell_rise | 24 of 49 | 0.01 | 0.0005 | 0.1380 | 0.1234 | +0.0146 |
| 11.6% | fa_1 | tt | CIN-COUT | positive | rise_transition | 24 of 49 | 0.01 | 0.0600815 | 0.6503 | 0.5828 | +0.0675 |
| 11.6% | fa_1 | ss | CIN-COUT | positive | cell_rise | 3 of 49 | 5.0 | 0.0130584 | 1.2603 | 1.4254 | -0.1650 |
| 11.5% | fa_1 | tt | B-COUT | positive | rise_transition | 26 of 49 | 0.01 | 0.0230561 | 0.2623 | 0.2352 | +0.0271 |
| 11.2% | fa_1 | tt | B-SUM | negative | rise_transition | 27 of 49 | 0.650743 | 0.0597886 | 0.6465 | 0.5814 | +0.0651 |
| 11.2% | a221oi_2 | tt | B1-Y | negative | fall_transition | 15 of 49 | 0.01 | 0.0961403 | 0.3769 | 0.3390 | +0.0379 |
| 11.1% | a221oi_2 | tt | B2-Y | negative | fall_transition | 15 of 49 | 0.0531329 | 0.0961403 | 0.3769 | 0.3391 | +0.0378 |
| 11.0% | fa_1 | tt | A-SUM | negative | rise_transition | 27 of 49 | 0.0230506 | 0.0229662 | 0.2612 | 0.2354 | +0.0258 |
| 10.7% | buf_1 | tt | A-X | positive | fall_transition | 2 of 49 | 0.0531329 | 0.0005 | 0.0165 | 0.0149 | +0.0016 |
| 10.7% | a221oi_2 | ss | A2-Y | negative | cell_rise | 15 of 49 | 0.01 | 0.0005 | 0.3136 | 0.3510 | -0.0374 |
| 10.6% | a221oi_2 | ss | A2-Y | negative | rise_transition | 19 of 49 | 1.77477 | 0.209818 | 4.9337 | 5.5184 | -0.5847 |
| 10.6% | a221oi_2 | ss | C1-Y | negative | rise_transition | 20 of 49 | 0.0281727 | 0.209818 | 4.9339 | 5.5180 | -0.5841 |
| 10.6% | a221oi_2 | tt | C1-Y | negative | cell_rise | 2 of 49 | 1.5 | 0.0005 | 0.5696 | 0.5151 | +0.0544 |
| 10.5% | xnor2_1 | ss | B-Y | negative | cell_rise | 9 of 49 | 0.0281727 | 0.0568433 | 1.3718 | 1.5336 | -0.1618 |
| 10.5% | a221oi_2 | ss | B2-Y | negative | rise_transition | 20 of 49 | 0.629961 | 0.0766828 | 1.9267 | 2.1536 | -0.2269 |
| 10.5% | xnor2_1 | ss | A-Y | negative | cell_rise | 12 of 49 | 0.01 | 0.146494 | 3.3566 | 3.7505 | -0.3939 |
| 10.3% | xnor2_1 | ss | B-Y | negative | rise_transition | 10 of 49 | 0.629961 | 0.146494 | 4.4390 | 4.9468 | -0.5078 |
| 10.3% | a221oi_2 | tt | A2-Y | negative | cell_fall | 1 of 49 | 1.5 | 0.0005 | 0.1665 | 0.1510 | +0.0155 |
| 10.3% | xnor2_1 | ss | A-Y | negative | rise_transition | 11 of 49 | 0.629961 | 0.146494 | 4.4390 | 4.9460 | -0.5070 |
| 10.1% | a221oi_2 | tt | B1-Y | negative | rise_transition | 2 of 49 | 0.0531329 | 0.0005 | 0.1116 | 0.1241 | -0.0125 |
| 10.0% | fa_1 | ss | CIN-SUM | positive | cell_rise | 2 of 49 | 5.0 | 0.0005 | 0.9717 | 1.0799 | -0.1083 |
| 10.0% | a221oi_2 | ss | B2-Y | negative | cell_rise | 2 of 49 | 0.0281727 | 0.0766828 | 1.5878 | 1.7646 | -0.1768 |
