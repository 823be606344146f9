<!-- Written by bin/abceff report kitdiff; do not edit. Every entry is in build/kit_differences.csv. -->

# Differences between the own tables and the shipped tables

Every entry of every delay and transition table of the kit Liberty is compared with the own value at the same input slew and load, for each cell, arc, edge and corner. The own tables hold the kit grid, so no value is interpolated. The error is |own - kit| / |kit|; a kit delay can be negative, where a slow input ramp meets a small load, and near zero the error grows without bound, so the difference own - kit is given beside it. An entry beyond 25% is a finding. The own values are those that `abceff lib` characterises in the same tree, for a cell left out of the library as well. The kit tables are read only to judge them, and none of their values is written into a Liberty file. `build/kit_differences.csv`, written by the same run, holds every entry, largest error first.

## 1. Cells and corners

The median, worst error and findings are taken on the kit grid, and `abceff lib` leaves out a cell whose median on the kit grid lies above 25% (architecture section 7). The median over every own entry, refined points included and each against the kit interpolated, is the one that signoff's reference check pools. The last column is the largest miss of the own tables at the centre of a tile against an own run there, the check by which `abceff lib` leaves out a cell whose arc misses 5% or 2 ps; signoff's own runs judge the written files (`doc/results.md`).

| cell | corner | library | kit entries | median on the kit grid | median over own entries | worst | worst at | beyond 25% | worst between grid points, own runs |
|---|---|---|---:|---:|---:|---:|---|---:|---|
| nand3_1 | tt | written | 588 | 8.2% | 7.3% | 91.4% | A-Y negative cell_fall at 1.5, 0.0005 | 54 | 2.48% (0.0052 1ns, Y/A/negative_unate/rise transition) |
| a221oi_2 | tt | written | 980 | 9.0% | 6.2% | 1352.1% | C1-Y negative cell_fall at 1.5, 0.00120123 | 88 | 4.31% (0.0013 1ns, Y/C1/negative_unate/fall delay) |
| mux2i_4 | tt | left out: kit median 25.9% above 25% | 784 | 25.9% | 22.8% | 61.8% | A1-Y negative cell_fall at 1.5, 0.0005 | 431 | 2.43% (0.0183 1ns, Y/A0/negative_unate/rise transition) |
| xnor2_1 | tt | written | 784 | 12.9% | 10.7% | 114.6% | B-Y negative cell_fall at 1.5, 0.0005 | 138 | 2.61% (0.0013 1ns, Y/B/negative_unate/fall delay) |
| fa_1 | tt | written | 1764 | 18.1% | 17.5% | 40.1% | A-COUT positive cell_fall at 0.01, 0.0005 | 511 | 2.48% (0.0046 1ns, SUM/B/positive_unate/rise delay) |
| clkbuf_8 | tt | written | 196 | 19.3% | 18.7% | 37.7% | A-X positive rise_transition at 0.0531329, 0.0005 | 32 | 2.45% (0.0037 1ns, X/A/positive_unate/rise delay) |
| inv_1 | tt | written | 196 | 12.9% | 9.5% | 298.0% | A-Y negative cell_fall at 1.5, 0.0005 | 46 | 2.12% (0.0008 1ns, Y/A/negative_unate/fall delay) |
| buf_1 | tt | written | 196 | 12.2% | 12.1% | 51.2% | A-X positive cell_rise at 1.5, 0.0005 | 23 | 2.30% (0.0017 1ns, X/A/positive_unate/rise delay) |
| nand2_1 | tt | written | 392 | 8.0% | 6.5% | 182.6% | A-Y negative cell_fall at 1.5, 0.0005 | 15 | 2.84% (0.0016 1ns, Y/B/negative_unate/fall delay) |
| nand3_1 | ss | written | 588 | 22.2% | 18.6% | 92.5% | A-Y negative cell_fall at 5.0, 0.0005 | 204 | 2.77% (0.0033 1ns, Y/A/negative_unate/fall delay) |
| a221oi_2 | ss | written | 980 | 20.1% | 17.8% | 125.6% | C1-Y negative cell_fall at 5.0, 0.0005 | 337 | 9.41% (0.0015 1ns, Y/C1/negative_unate/fall delay) |
| mux2i_4 | ss | left out: kit median 32.9% above 25% | 784 | 32.9% | 30.9% | 79.8% | A1-Y negative cell_fall at 5.0, 0.0005 | 598 | 2.48% (0.0016 1ns, Y/S/negative_unate/fall transition) |
| xnor2_1 | ss | written | 784 | 23.9% | 22.2% | 97.0% | B-Y negative cell_fall at 5.0, 0.0005 | 335 | 3.84% (0.0033 1ns, Y/B/negative_unate/fall delay) |
| fa_1 | ss | left out: kit median 29.2% above 25% | 1764 | 29.2% | 27.6% | 54.9% | A-COUT positive cell_fall at 0.01, 0.0005 | 1117 | 2.37% (0.0149 1ns, COUT/CIN/positive_unate/rise delay) |
| clkbuf_8 | ss | left out: kit median 26.5% above 25% | 196 | 26.5% | 23.1% | 44.8% | A-X positive rise_transition at 0.01, 0.0005 | 109 | 2.49% (0.0030 1ns, X/A/positive_unate/rise transition) |
| inv_1 | ss | written | 196 | 19.2% | 19.1% | 129.4% | A-Y negative cell_rise at 5.0, 0.0005 | 46 | 5.19% (0.0015 1ns, Y/A/negative_unate/fall delay) |
| buf_1 | ss | written | 196 | 21.2% | 20.7% | 70.1% | A-X positive cell_rise at 5.0, 0.0005 | 74 | 2.30% (0.0018 1ns, X/A/positive_unate/fall transition) |
| nand2_1 | ss | written | 392 | 18.3% | 16.7% | 107.7% | A-Y negative cell_fall at 5.0, 0.0005 | 94 | 11.54% (0.0016 1ns, Y/A/negative_unate/fall delay) |

## 2. Findings by table

4252 entries lie beyond 25%, in the 219 tables below, largest error first. Each row gives the table's count of findings and its worst entry. Slew is in 1ns, load in 1pf, own, kit and own - kit in 1ns.

| worst | cell | corner | arc | sense | table | beyond 25% | slew | load | own | kit | own - kit |
|---:|---|---|---|---|---|---:|---:|---:|---:|---:|---:|
| 1352.1% | a221oi_2 | tt | C1-Y | negative | cell_fall | 6 of 49 | 1.5 | 0.00120123 | -0.0290 | -0.0020 | -0.0270 |
| 298.0% | inv_1 | tt | A-Y | negative | cell_fall | 13 of 49 | 1.5 | 0.0005 | -0.0629 | 0.0317 | -0.0946 |
| 182.6% | nand2_1 | tt | A-Y | negative | cell_fall | 6 of 49 | 1.5 | 0.0005 | -0.0274 | 0.0332 | -0.0606 |
| 129.4% | inv_1 | ss | A-Y | negative | cell_rise | 7 of 49 | 5.0 | 0.0005 | 0.6230 | 0.2716 | +0.3514 |
| 125.6% | a221oi_2 | ss | C1-Y | negative | cell_fall | 25 of 49 | 5.0 | 0.0005 | -0.0869 | 0.3398 | -0.4267 |
| 123.6% | inv_1 | ss | A-Y | negative | cell_fall | 25 of 49 | 5.0 | 0.0005 | -0.1243 | 0.5264 | -0.6506 |
| 119.3% | nand2_1 | tt | B-Y | negative | cell_fall | 6 of 49 | 1.5 | 0.0005 | -0.0100 | 0.0516 | -0.0616 |
| 114.6% | xnor2_1 | tt | B-Y | negative | cell_fall | 11 of 49 | 1.5 | 0.0005 | -0.0080 | 0.0546 | -0.0626 |
| 107.7% | nand2_1 | ss | A-Y | negative | cell_fall | 28 of 49 | 5.0 | 0.0005 | -0.0376 | 0.4906 | -0.5282 |
| 97.0% | xnor2_1 | ss | B-Y | negative | cell_fall | 32 of 49 | 5.0 | 0.0005 | 0.0174 | 0.5799 | -0.5626 |
| 96.3% | nand2_1 | ss | B-Y | negative | cell_fall | 30 of 49 | 5.0 | 0.0005 | 0.0210 | 0.5623 | -0.5413 |
| 92.5% | nand3_1 | ss | A-Y | negative | cell_fall | 31 of 49 | 5.0 | 0.0005 | 0.0472 | 0.6277 | -0.5805 |
| 91.4% | nand3_1 | tt | A-Y | negative | cell_fall | 9 of 49 | 1.5 | 0.0005 | 0.0070 | 0.0805 | -0.0735 |
| 85.6% | nand3_1 | ss | C-Y | negative | cell_fall | 35 of 49 | 5.0 | 0.0005 | 0.1037 | 0.7177 | -0.6140 |
| 82.9% | nand3_1 | ss | B-Y | negative | cell_fall | 32 of 49 | 5.0 | 0.0005 | 0.1087 | 0.6362 | -0.5276 |
| 79.8% | mux2i_4 | ss | A1-Y | negative | cell_fall | 46 of 49 | 5.0 | 0.0005 | 0.1193 | 0.5892 | -0.4699 |
| 79.4% | mux2i_4 | ss | A0-Y | negative | cell_fall | 44 of 49 | 5.0 | 0.0005 | 0.1193 | 0.5793 | -0.4600 |
| 73.8% | xnor2_1 | ss | A-Y | negative | cell_fall | 37 of 49 | 5.0 | 0.0005 | 0.1975 | 0.7543 | -0.5568 |
| 73.1% | nand3_1 | tt | C-Y | negative | cell_fall | 8 of 49 | 1.5 | 0.0005 | 0.0268 | 0.0995 | -0.0727 |
| 72.7% | a221oi_2 | ss | B1-Y | negative | cell_fall | 24 of 49 | 5.0 | 0.0005 | 0.1484 | 0.5426 | -0.3942 |
| 72.1% | mux2i_4 | ss | S-Y | negative | cell_fall | 47 of 49 | 5.0 | 0.0005 | 0.1783 | 0.6402 | -0.4619 |
| 70.1% | buf_1 | ss | A-X | positive | cell_rise | 25 of 49 | 5.0 | 0.0005 | 0.2211 | 0.7392 | -0.5181 |
| 69.8% | xnor2_1 | ss | B-Y | positive | cell_rise | 34 of 49 | 5.0 | 0.0005 | 0.2635 | 0.8717 | -0.6082 |
| 67.1% | a221oi_2 | ss | B2-Y | negative | cell_fall | 27 of 49 | 5.0 | 0.0005 | 0.2074 | 0.6301 | -0.4227 |
| 67.0% | nand3_1 | tt | B-Y | negative | cell_fall | 6 of 49 | 1.5 | 0.0005 | 0.0265 | 0.0804 | -0.0539 |
| 64.0% | xnor2_1 | ss | A-Y | positive | cell_rise | 31 of 49 | 5.0 | 0.0005 | 0.3080 | 0.8567 | -0.5486 |
| 61.8% | mux2i_4 | tt | A1-Y | negative | cell_fall | 28 of 49 | 1.5 | 0.0005 | 0.0330 | 0.0863 | -0.0533 |
| 58.7% | mux2i_4 | ss | S-Y | negative | fall_transition | 33 of 49 | 0.0281727 | 0.0005 | 0.0251 | 0.0608 | -0.0357 |
| 58.0% | inv_1 | ss | A-Y | negative | fall_transition | 12 of 49 | 0.01 | 0.0005 | 0.0070 | 0.0167 | -0.0097 |
| 58.0% | a221oi_2 | ss | A1-Y | negative | cell_fall | 26 of 49 | 5.0 | 0.0005 | 0.3375 | 0.8039 | -0.4664 |
| 57.3% | a221oi_2 | ss | A2-Y | negative | cell_fall | 30 of 49 | 5.0 | 0.0005 | 0.3833 | 0.8970 | -0.5137 |
| 56.9% | mux2i_4 | tt | A0-Y | negative | cell_fall | 16 of 49 | 1.5 | 0.0005 | 0.0330 | 0.0766 | -0.0436 |
| 55.5% | nand3_1 | ss | A-Y | negative | fall_transition | 23 of 49 | 0.0281727 | 0.0005 | 0.0325 | 0.0730 | -0.0405 |
| 55.3% | mux2i_4 | ss | S-Y | negative | rise_transition | 38 of 49 | 0.0793701 | 0.0005 | 0.0612 | 0.1371 | -0.0759 |
| 55.1% | nand3_1 | ss | B-Y | negative | fall_transition | 21 of 49 | 0.01 | 0.0005 | 0.0328 | 0.0731 | -0.0403 |
| 55.1% | nand3_1 | ss | C-Y | negative | fall_transition | 22 of 49 | 0.0281727 | 0.0005 | 0.0328 | 0.0731 | -0.0403 |
| 54.9% | fa_1 | ss | A-COUT | positive | cell_fall | 48 of 49 | 0.01 | 0.0005 | 0.3779 | 0.8384 | -0.4605 |
| 54.4% | mux2i_4 | ss | S-Y | positive | rise_transition | 49 of 49 | 0.0281727 | 0.0005 | 0.0629 | 0.1378 | -0.0750 |
| 54.2% | mux2i_4 | ss | A1-Y | negative | fall_transition | 27 of 49 | 0.0281727 | 0.0005 | 0.0279 | 0.0608 | -0.0330 |
| 53.3% | mux2i_4 | tt | S-Y | negative | fall_transition | 32 of 49 | 0.0230506 | 0.0005 | 0.0152 | 0.0325 | -0.0173 |
| 52.3% | mux2i_4 | tt | S-Y | negative | rise_transition | 41 of 49 | 0.01 | 0.0005 | 0.0435 | 0.0911 | -0.0476 |
| 51.7% | mux2i_4 | ss | A0-Y | negative | fall_transition | 27 of 49 | 0.0281727 | 0.0005 | 0.0275 | 0.0570 | -0.0295 |
| 51.2% | buf_1 | tt | A-X | positive | cell_rise | 9 of 49 | 1.5 | 0.0005 | 0.0631 | 0.1293 | -0.0662 |
| 50.9% | fa_1 | ss | A-COUT | positive | fall_transition | 40 of 49 | 0.629961 | 0.0005 | 0.0513 | 0.1045 | -0.0531 |
| 50.8% | mux2i_4 | ss | S-Y | positive | fall_transition | 47 of 49 | 0.0281727 | 0.0005 | 0.0331 | 0.0673 | -0.0342 |
| 50.7% | fa_1 | ss | CIN-COUT | positive | fall_transition | 26 of 49 | 0.0793701 | 0.0005 | 0.0503 | 0.1021 | -0.0518 |
| 50.6% | fa_1 | ss | B-COUT | positive | fall_transition | 29 of 49 | 0.0793701 | 0.0005 | 0.0513 | 0.1039 | -0.0526 |
| 50.5% | mux2i_4 | tt | S-Y | positive | rise_transition | 49 of 49 | 0.0531329 | 0.0005 | 0.0446 | 0.0901 | -0.0455 |
| 50.4% | mux2i_4 | ss | S-Y | positive | cell_rise | 49 of 49 | 5.0 | 0.0005 | 0.6542 | 1.3190 | -0.6648 |
| 50.4% | xnor2_1 | ss | B-Y | negative | fall_transition | 13 of 49 | 0.0281727 | 0.0005 | 0.0189 | 0.0382 | -0.0192 |
| 50.3% | fa_1 | ss | CIN-COUT | positive | cell_fall | 47 of 49 | 0.01 | 0.0005 | 0.3563 | 0.7169 | -0.3606 |
| 50.2% | fa_1 | ss | CIN-SUM | negative | fall_transition | 35 of 49 | 1.77477 | 0.0005 | 0.0432 | 0.0867 | -0.0436 |
| 50.2% | buf_1 | ss | A-X | positive | fall_transition | 25 of 49 | 0.01 | 0.0005 | 0.0139 | 0.0279 | -0.0140 |
| 49.9% | mux2i_4 | ss | A0-Y | negative | cell_rise | 33 of 49 | 0.01 | 0.0005 | 0.0780 | 0.1557 | -0.0777 |
| 49.8% | xnor2_1 | ss | A-Y | positive | fall_transition | 28 of 49 | 0.0281727 | 0.0005 | 0.0223 | 0.0443 | -0.0221 |
| 49.8% | mux2i_4 | ss | S-Y | negative | cell_rise | 33 of 49 | 0.01 | 0.0005 | 0.0909 | 0.1810 | -0.0901 |
| 49.7% | mux2i_4 | tt | A1-Y | negative | fall_transition | 24 of 49 | 0.01 | 0.0005 | 0.0165 | 0.0327 | -0.0163 |
| 49.6% | mux2i_4 | ss | A1-Y | negative | cell_rise | 32 of 49 | 0.01 | 0.0005 | 0.0772 | 0.1533 | -0.0761 |
| 49.1% | nand2_1 | ss | A-Y | negative | fall_transition | 12 of 49 | 0.0281727 | 0.0005 | 0.0175 | 0.0344 | -0.0169 |
| 49.1% | fa_1 | ss | B-SUM | negative | fall_transition | 35 of 49 | 1.77477 | 0.0005 | 0.0430 | 0.0845 | -0.0415 |
| 49.0% | fa_1 | ss | A-SUM | negative | fall_transition | 35 of 49 | 0.629961 | 0.0005 | 0.0421 | 0.0826 | -0.0405 |
| 49.0% | nand2_1 | ss | B-Y | negative | fall_transition | 14 of 49 | 0.01 | 0.0005 | 0.0175 | 0.0344 | -0.0168 |
| 48.8% | xnor2_1 | ss | A-Y | negative | fall_transition | 21 of 49 | 0.0281727 | 0.0005 | 0.0276 | 0.0539 | -0.0263 |
| 48.7% | fa_1 | ss | B-COUT | positive | cell_fall | 47 of 49 | 0.01 | 0.0005 | 0.3962 | 0.7722 | -0.3760 |
| 48.5% | xnor2_1 | ss | B-Y | positive | fall_transition | 36 of 49 | 0.01 | 0.0005 | 0.0298 | 0.0579 | -0.0281 |
| 48.1% | fa_1 | ss | A-SUM | negative | cell_rise | 29 of 49 | 0.01 | 0.0005 | 0.5525 | 1.0649 | -0.5124 |
| 48.1% | nand3_1 | ss | A-Y | negative | rise_transition | 9 of 49 | 0.0281727 | 0.0005 | 0.0235 | 0.0453 | -0.0218 |
| 47.6% | fa_1 | ss | A-SUM | positive | cell_fall | 48 of 49 | 0.01 | 0.0005 | 0.5143 | 0.9813 | -0.4670 |
| 47.3% | fa_1 | ss | CIN-SUM | positive | fall_transition | 39 of 49 | 0.01 | 0.0005 | 0.0616 | 0.1169 | -0.0553 |
| 47.1% | fa_1 | ss | B-SUM | positive | fall_transition | 39 of 49 | 0.0281727 | 0.0005 | 0.0620 | 0.1173 | -0.0552 |
| 47.0% | fa_1 | ss | A-SUM | positive | fall_transition | 42 of 49 | 0.629961 | 0.0005 | 0.0614 | 0.1158 | -0.0544 |
| 46.6% | xnor2_1 | tt | A-Y | negative | cell_fall | 4 of 49 | 1.5 | 0.0005 | 0.0572 | 0.1071 | -0.0499 |
| 46.1% | fa_1 | ss | A-COUT | positive | cell_rise | 29 of 49 | 0.01 | 0.0005 | 0.1314 | 0.2439 | -0.1125 |
| 46.0% | fa_1 | ss | A-SUM | negative | cell_fall | 49 of 49 | 0.01 | 0.0005 | 0.4075 | 0.7549 | -0.3475 |
| 46.0% | fa_1 | ss | A-COUT | positive | rise_transition | 13 of 49 | 0.01 | 0.0005 | 0.0287 | 0.0531 | -0.0244 |
| 46.0% | fa_1 | ss | CIN-SUM | negative | cell_fall | 49 of 49 | 0.01 | 0.0005 | 0.4331 | 0.8017 | -0.3686 |
| 46.0% | fa_1 | ss | B-SUM | negative | cell_fall | 49 of 49 | 0.01 | 0.0005 | 0.4381 | 0.8106 | -0.3726 |
| 45.9% | fa_1 | ss | CIN-COUT | positive | rise_transition | 16 of 49 | 0.0793701 | 0.0005 | 0.0328 | 0.0607 | -0.0279 |
| 45.9% | fa_1 | ss | B-COUT | positive | rise_transition | 15 of 49 | 0.0793701 | 0.0005 | 0.0313 | 0.0579 | -0.0266 |
| 45.9% | nand3_1 | ss | B-Y | negative | rise_transition | 11 of 49 | 0.01 | 0.0005 | 0.0319 | 0.0589 | -0.0270 |
| 45.8% | mux2i_4 | tt | A0-Y | negative | cell_rise | 31 of 49 | 0.01 | 0.0005 | 0.0535 | 0.0987 | -0.0453 |
| 45.4% | fa_1 | ss | B-SUM | negative | rise_transition | 20 of 49 | 0.629961 | 0.0005 | 0.0363 | 0.0665 | -0.0302 |
| 45.1% | mux2i_4 | tt | A0-Y | negative | fall_transition | 11 of 49 | 0.01 | 0.0005 | 0.0162 | 0.0296 | -0.0134 |
| 45.1% | mux2i_4 | tt | A1-Y | negative | cell_rise | 26 of 49 | 0.01 | 0.0005 | 0.0530 | 0.0966 | -0.0436 |
| 45.0% | fa_1 | ss | A-SUM | negative | rise_transition | 21 of 49 | 0.223607 | 0.0005 | 0.0380 | 0.0691 | -0.0311 |
| 45.0% | fa_1 | ss | CIN-SUM | negative | rise_transition | 14 of 49 | 0.629961 | 0.0005 | 0.0322 | 0.0587 | -0.0264 |
| 45.0% | mux2i_4 | tt | S-Y | negative | cell_rise | 29 of 49 | 0.01 | 0.0005 | 0.0626 | 0.1139 | -0.0512 |
| 44.9% | nand2_1 | ss | A-Y | negative | cell_rise | 4 of 49 | 5.0 | 0.0005 | 0.6547 | 0.4518 | +0.2029 |
| 44.9% | fa_1 | ss | CIN-SUM | positive | cell_fall | 43 of 49 | 0.0281727 | 0.0005 | 0.5037 | 0.9137 | -0.4100 |
| 44.8% | clkbuf_8 | ss | A-X | positive | rise_transition | 40 of 49 | 0.01 | 0.0005 | 0.0213 | 0.0385 | -0.0173 |
| 44.7% | xnor2_1 | tt | B-Y | positive | cell_rise | 20 of 49 | 1.5 | 0.0005 | 0.0987 | 0.1784 | -0.0797 |
| 44.6% | fa_1 | ss | B-SUM | positive | cell_fall | 44 of 49 | 0.01 | 0.0005 | 0.5136 | 0.9265 | -0.4130 |
| 44.2% | fa_1 | ss | CIN-SUM | negative | cell_rise | 28 of 49 | 0.01 | 0.0005 | 0.5337 | 0.9558 | -0.4221 |
| 43.9% | a221oi_2 | ss | B1-Y | negative | rise_transition | 19 of 49 | 0.0281727 | 0.0005 | 0.1090 | 0.1942 | -0.0852 |
| 43.7% | fa_1 | ss | B-COUT | positive | cell_rise | 28 of 49 | 5.0 | 0.0005 | 0.6888 | 1.2238 | -0.5350 |
| 43.3% | buf_1 | ss | A-X | positive | rise_transition | 12 of 49 | 0.0281727 | 0.0005 | 0.0196 | 0.0346 | -0.0150 |
| 43.3% | xnor2_1 | ss | B-Y | positive | rise_transition | 13 of 49 | 0.01 | 0.0005 | 0.0252 | 0.0445 | -0.0193 |
| 43.3% | xnor2_1 | ss | A-Y | positive | rise_transition | 11 of 49 | 0.01 | 0.0005 | 0.0251 | 0.0443 | -0.0192 |
| 43.0% | fa_1 | ss | B-SUM | negative | cell_rise | 28 of 49 | 0.0281727 | 0.0005 | 0.5712 | 1.0015 | -0.4304 |
| 42.9% | fa_1 | ss | CIN-SUM | positive | rise_transition | 13 of 49 | 0.223607 | 0.0005 | 0.0326 | 0.0571 | -0.0245 |
| 42.8% | mux2i_4 | ss | A0-Y | negative | rise_transition | 32 of 49 | 0.0281727 | 0.0005 | 0.0785 | 0.1374 | -0.0588 |
| 42.8% | fa_1 | ss | A-SUM | positive | rise_transition | 12 of 49 | 0.0281727 | 0.0005 | 0.0327 | 0.0571 | -0.0245 |
| 42.6% | fa_1 | ss | B-SUM | positive | rise_transition | 12 of 49 | 0.0793701 | 0.0005 | 0.0329 | 0.0573 | -0.0245 |
| 42.6% | fa_1 | ss | CIN-COUT | positive | cell_rise | 29 of 49 | 0.01 | 0.0005 | 0.1252 | 0.2183 | -0.0931 |
| 42.5% | mux2i_4 | ss | A1-Y | negative | rise_transition | 32 of 49 | 0.01 | 0.0005 | 0.0784 | 0.1364 | -0.0580 |
| 42.5% | inv_1 | tt | A-Y | negative | fall_transition | 2 of 49 | 0.01 | 0.0005 | 0.0045 | 0.0078 | -0.0033 |
| 42.4% | a221oi_2 | ss | A1-Y | negative | rise_transition | 19 of 49 | 0.0793701 | 0.0005 | 0.1091 | 0.1893 | -0.0802 |
| 41.9% | mux2i_4 | tt | S-Y | negative | cell_fall | 20 of 49 | 1.5 | 0.0005 | 0.0482 | 0.0830 | -0.0348 |
| 41.4% | a221oi_2 | ss | B1-Y | negative | fall_transition | 12 of 49 | 0.01 | 0.0005 | 0.0417 | 0.0711 | -0.0294 |
| 41.4% | xnor2_1 | ss | A-Y | positive | cell_fall | 17 of 49 | 0.01 | 0.0005 | 0.0892 | 0.1521 | -0.0630 |
| 41.4% | a221oi_2 | ss | B2-Y | negative | fall_transition | 14 of 49 | 0.0281727 | 0.0005 | 0.0416 | 0.0709 | -0.0293 |
| 40.5% | xnor2_1 | ss | B-Y | negative | rise_transition | 13 of 49 | 0.0793701 | 0.0005 | 0.0688 | 0.1155 | -0.0467 |
| 40.3% | xnor2_1 | ss | B-Y | positive | cell_fall | 20 of 49 | 0.01 | 0.0005 | 0.0872 | 0.1462 | -0.0590 |
| 40.2% | xnor2_1 | ss | A-Y | negative | rise_transition | 12 of 49 | 0.0281727 | 0.0005 | 0.0694 | 0.1160 | -0.0466 |
| 40.2% | buf_1 | ss | A-X | positive | cell_fall | 12 of 49 | 0.01 | 0.0005 | 0.0655 | 0.1094 | -0.0439 |
| 40.1% | mux2i_4 | tt | A0-Y | negative | rise_transition | 30 of 49 | 0.0230506 | 0.0005 | 0.0547 | 0.0913 | -0.0367 |
| 40.1% | fa_1 | tt | A-COUT | positive | cell_fall | 28 of 49 | 0.01 | 0.0005 | 0.2214 | 0.3697 | -0.1483 |
| 40.0% | mux2i_4 | tt | S-Y | positive | fall_transition | 30 of 49 | 0.01 | 0.0005 | 0.0223 | 0.0373 | -0.0149 |
| 39.9% | nand3_1 | ss | A-Y | negative | cell_rise | 4 of 49 | 0.01 | 0.0005 | 0.0304 | 0.0506 | -0.0202 |
| 39.5% | a221oi_2 | ss | A1-Y | negative | cell_rise | 20 of 49 | 0.01 | 0.0005 | 0.1877 | 0.3103 | -0.1226 |
| 39.4% | clkbuf_8 | ss | A-X | positive | fall_transition | 17 of 49 | 0.223607 | 0.0005 | 0.0212 | 0.0349 | -0.0137 |
| 39.3% | nand3_1 | ss | B-Y | negative | cell_rise | 7 of 49 | 0.01 | 0.0005 | 0.0421 | 0.0694 | -0.0273 |
| 39.2% | a221oi_2 | ss | B1-Y | negative | cell_rise | 19 of 49 | 0.01 | 0.0005 | 0.1636 | 0.2690 | -0.1055 |
| 39.0% | mux2i_4 | tt | A1-Y | negative | rise_transition | 29 of 49 | 0.0230506 | 0.0005 | 0.0544 | 0.0892 | -0.0348 |
| 38.6% | nand3_1 | tt | A-Y | negative | rise_transition | 5 of 49 | 0.01 | 0.0005 | 0.0166 | 0.0271 | -0.0105 |
| 38.5% | fa_1 | ss | CIN-SUM | positive | cell_rise | 21 of 49 | 5.0 | 0.0005 | 0.6638 | 1.0799 | -0.4161 |
| 38.5% | mux2i_4 | ss | S-Y | positive | cell_fall | 29 of 49 | 0.01 | 0.0005 | 0.1753 | 0.2852 | -0.1099 |
| 38.0% | xnor2_1 | ss | B-Y | negative | cell_rise | 8 of 49 | 0.01 | 0.0005 | 0.0813 | 0.1311 | -0.0498 |
| 37.8% | fa_1 | tt | B-COUT | positive | rise_transition | 11 of 49 | 0.0230506 | 0.0005 | 0.0200 | 0.0322 | -0.0122 |
| 37.7% | clkbuf_8 | tt | A-X | positive | rise_transition | 17 of 49 | 0.0531329 | 0.0005 | 0.0138 | 0.0221 | -0.0083 |
| 37.7% | a221oi_2 | tt | B1-Y | negative | rise_transition | 15 of 49 | 0.0531329 | 0.0005 | 0.0774 | 0.1241 | -0.0468 |
| 37.6% | fa_1 | ss | A-SUM | positive | cell_rise | 25 of 49 | 0.01 | 0.0005 | 0.1588 | 0.2546 | -0.0959 |
| 37.6% | fa_1 | tt | CIN-COUT | positive | rise_transition | 11 of 49 | 0.0531329 | 0.0005 | 0.0204 | 0.0327 | -0.0123 |
| 37.6% | buf_1 | tt | A-X | positive | fall_transition | 9 of 49 | 0.0230506 | 0.0005 | 0.0093 | 0.0150 | -0.0056 |
| 37.5% | xnor2_1 | tt | A-Y | positive | fall_transition | 12 of 49 | 0.0531329 | 0.0005 | 0.0141 | 0.0226 | -0.0085 |
| 37.4% | fa_1 | tt | A-COUT | positive | cell_rise | 20 of 49 | 0.01 | 0.0005 | 0.0772 | 0.1234 | -0.0462 |
| 37.1% | mux2i_4 | tt | S-Y | positive | cell_rise | 35 of 49 | 0.01 | 0.0005 | 0.1052 | 0.1671 | -0.0619 |
| 36.9% | xnor2_1 | tt | B-Y | positive | rise_transition | 11 of 49 | 0.0230506 | 0.0005 | 0.0171 | 0.0271 | -0.0100 |
| 36.9% | xnor2_1 | tt | A-Y | positive | rise_transition | 11 of 49 | 0.0230506 | 0.0005 | 0.0171 | 0.0271 | -0.0100 |
| 36.9% | a221oi_2 | ss | A2-Y | negative | rise_transition | 15 of 49 | 0.01 | 0.0005 | 0.1368 | 0.2168 | -0.0800 |
| 36.8% | a221oi_2 | ss | B2-Y | negative | rise_transition | 13 of 49 | 0.0281727 | 0.0005 | 0.1368 | 0.2165 | -0.0797 |
| 36.6% | xnor2_1 | tt | B-Y | positive | fall_transition | 14 of 49 | 0.282311 | 0.0005 | 0.0198 | 0.0313 | -0.0114 |
| 36.4% | a221oi_2 | ss | A2-Y | negative | cell_rise | 15 of 49 | 0.01 | 0.0005 | 0.2234 | 0.3510 | -0.1276 |
| 36.3% | fa_1 | tt | A-SUM | negative | rise_transition | 14 of 49 | 0.0531329 | 0.0005 | 0.0236 | 0.0370 | -0.0135 |
| 36.3% | xnor2_1 | ss | A-Y | negative | cell_rise | 9 of 49 | 0.01 | 0.0005 | 0.0975 | 0.1532 | -0.0556 |
| 36.2% | a221oi_2 | ss | C1-Y | negative | rise_transition | 13 of 49 | 0.01 | 0.0005 | 0.1364 | 0.2140 | -0.0776 |
| 36.2% | fa_1 | tt | B-SUM | negative | rise_transition | 14 of 49 | 0.122474 | 0.0005 | 0.0232 | 0.0364 | -0.0132 |
| 36.2% | nand3_1 | tt | A-Y | negative | fall_transition | 5 of 49 | 0.0230506 | 0.0005 | 0.0187 | 0.0293 | -0.0106 |
| 36.1% | fa_1 | ss | B-SUM | positive | cell_rise | 20 of 49 | 5.0 | 0.0005 | 0.7214 | 1.1288 | -0.4074 |
| 36.0% | fa_1 | tt | A-COUT | positive | rise_transition | 10 of 49 | 0.0230506 | 0.0005 | 0.0185 | 0.0290 | -0.0104 |
| 36.0% | nand3_1 | ss | C-Y | negative | rise_transition | 6 of 49 | 0.01 | 0.0005 | 0.0402 | 0.0628 | -0.0226 |
| 35.8% | nand3_1 | tt | B-Y | negative | rise_transition | 6 of 49 | 0.0230506 | 0.0005 | 0.0233 | 0.0362 | -0.0130 |
| 35.8% | fa_1 | tt | B-COUT | positive | fall_transition | 15 of 49 | 0.01 | 0.0005 | 0.0336 | 0.0523 | -0.0187 |
| 35.7% | xnor2_1 | tt | A-Y | positive | cell_rise | 10 of 49 | 1.5 | 0.0005 | 0.1102 | 0.1713 | -0.0611 |
| 35.6% | fa_1 | tt | A-COUT | positive | fall_transition | 16 of 49 | 0.282311 | 0.0005 | 0.0335 | 0.0521 | -0.0186 |
| 35.6% | nand3_1 | tt | C-Y | negative | fall_transition | 6 of 49 | 0.01 | 0.0005 | 0.0190 | 0.0296 | -0.0105 |
| 35.5% | nand3_1 | tt | B-Y | negative | fall_transition | 5 of 49 | 0.01 | 0.0005 | 0.0190 | 0.0295 | -0.0105 |
| 35.4% | a221oi_2 | tt | A1-Y | negative | rise_transition | 14 of 49 | 0.0531329 | 0.0005 | 0.0774 | 0.1199 | -0.0425 |
| 35.3% | fa_1 | tt | CIN-SUM | negative | rise_transition | 13 of 49 | 0.01 | 0.0005 | 0.0209 | 0.0323 | -0.0114 |
| 35.2% | clkbuf_8 | ss | A-X | positive | cell_rise | 40 of 49 | 5.0 | 0.0005 | 0.7748 | 1.1964 | -0.4216 |
| 34.9% | inv_1 | tt | A-Y | negative | cell_rise | 14 of 49 | 1.5 | 0.00133517 | 0.2922 | 0.2166 | +0.0756 |
| 34.9% | inv_1 | ss | A-Y | negative | rise_transition | 2 of 49 | 0.01 | 0.0005 | 0.0158 | 0.0243 | -0.0085 |
| 34.9% | fa_1 | tt | CIN-SUM | negative | fall_transition | 21 of 49 | 0.650743 | 0.0005 | 0.0273 | 0.0419 | -0.0146 |
| 34.8% | fa_1 | tt | A-SUM | negative | fall_transition | 14 of 49 | 0.0230506 | 0.0005 | 0.0273 | 0.0419 | -0.0146 |
| 34.8% | fa_1 | tt | CIN-COUT | positive | fall_transition | 11 of 49 | 0.282311 | 0.0005 | 0.0326 | 0.0500 | -0.0174 |
| 34.8% | fa_1 | tt | A-SUM | negative | cell_rise | 19 of 49 | 0.01 | 0.0005 | 0.3228 | 0.4949 | -0.1721 |
| 34.8% | xnor2_1 | tt | B-Y | positive | cell_fall | 11 of 49 | 0.01 | 0.0005 | 0.0585 | 0.0897 | -0.0312 |
| 34.7% | a221oi_2 | ss | B2-Y | negative | cell_rise | 12 of 49 | 0.01 | 0.0005 | 0.1993 | 0.3050 | -0.1057 |
| 34.6% | fa_1 | tt | CIN-COUT | positive | cell_rise | 15 of 49 | 0.01 | 0.0005 | 0.0737 | 0.1127 | -0.0390 |
| 34.5% | nand2_1 | ss | A-Y | negative | rise_transition | 2 of 49 | 0.01 | 0.0005 | 0.0197 | 0.0300 | -0.0103 |
| 34.3% | fa_1 | tt | B-SUM | negative | fall_transition | 15 of 49 | 0.650743 | 0.0005 | 0.0280 | 0.0426 | -0.0146 |
| 34.2% | fa_1 | tt | B-COUT | positive | cell_rise | 12 of 49 | 0.01 | 0.0005 | 0.0776 | 0.1180 | -0.0404 |
| 34.2% | xnor2_1 | tt | A-Y | negative | fall_transition | 6 of 49 | 0.0230506 | 0.0005 | 0.0168 | 0.0256 | -0.0088 |
| 34.1% | xnor2_1 | tt | B-Y | negative | fall_transition | 4 of 49 | 0.0230506 | 0.0005 | 0.0112 | 0.0170 | -0.0058 |
| 34.1% | nand2_1 | ss | B-Y | negative | cell_rise | 2 of 49 | 5.0 | 0.0005 | 0.8178 | 0.6101 | +0.2078 |
| 33.7% | clkbuf_8 | ss | A-X | positive | cell_fall | 12 of 49 | 0.01 | 0.0005 | 0.1229 | 0.1853 | -0.0624 |
| 33.5% | fa_1 | tt | CIN-COUT | positive | cell_fall | 19 of 49 | 0.01 | 0.0005 | 0.2090 | 0.3143 | -0.1053 |
| 33.2% | fa_1 | tt | B-SUM | negative | cell_fall | 31 of 49 | 1.5 | 0.0005 | 0.3873 | 0.5797 | -0.1924 |
| 33.0% | a221oi_2 | ss | A2-Y | negative | fall_transition | 12 of 49 | 0.01 | 0.0005 | 0.0537 | 0.0801 | -0.0265 |
| 32.9% | fa_1 | tt | B-SUM | positive | rise_transition | 6 of 49 | 0.01 | 0.0005 | 0.0208 | 0.0310 | -0.0102 |
| 32.9% | a221oi_2 | ss | A1-Y | negative | fall_transition | 12 of 49 | 0.0281727 | 0.0005 | 0.0533 | 0.0794 | -0.0261 |
| 32.8% | fa_1 | tt | A-SUM | positive | rise_transition | 6 of 49 | 0.01 | 0.0005 | 0.0208 | 0.0309 | -0.0101 |
| 32.5% | fa_1 | tt | CIN-SUM | positive | rise_transition | 6 of 49 | 0.0531329 | 0.0005 | 0.0208 | 0.0308 | -0.0100 |
| 32.2% | buf_1 | tt | A-X | positive | rise_transition | 5 of 49 | 0.0230506 | 0.0005 | 0.0136 | 0.0200 | -0.0065 |
| 31.7% | fa_1 | tt | B-COUT | positive | cell_fall | 19 of 49 | 0.0230506 | 0.0005 | 0.2344 | 0.3433 | -0.1090 |
| 31.7% | a221oi_2 | tt | A1-Y | negative | cell_rise | 11 of 49 | 0.01 | 0.0005 | 0.1252 | 0.1834 | -0.0582 |
| 31.6% | a221oi_2 | ss | C1-Y | negative | fall_transition | 6 of 49 | 0.01 | 0.0005 | 0.0209 | 0.0305 | -0.0096 |
| 31.6% | a221oi_2 | tt | B1-Y | negative | cell_rise | 11 of 49 | 0.01 | 0.0005 | 0.1088 | 0.1590 | -0.0502 |
| 31.4% | fa_1 | tt | A-SUM | negative | cell_fall | 32 of 49 | 0.01 | 0.0005 | 0.2339 | 0.3409 | -0.1070 |
| 31.2% | fa_1 | tt | A-SUM | positive | fall_transition | 15 of 49 | 0.01 | 0.0005 | 0.0399 | 0.0580 | -0.0181 |
| 31.2% | clkbuf_8 | tt | A-X | positive | fall_transition | 10 of 49 | 0.0230506 | 0.0005 | 0.0145 | 0.0211 | -0.0066 |
| 31.0% | xnor2_1 | tt | B-Y | negative | rise_transition | 6 of 49 | 0.0531329 | 0.0005 | 0.0490 | 0.0710 | -0.0220 |
| 30.9% | fa_1 | tt | CIN-SUM | positive | fall_transition | 15 of 49 | 0.0531329 | 0.0005 | 0.0399 | 0.0578 | -0.0179 |
| 30.9% | fa_1 | tt | CIN-SUM | negative | cell_fall | 31 of 49 | 1.5 | 0.0005 | 0.3888 | 0.5625 | -0.1737 |
| 30.7% | fa_1 | tt | B-SUM | positive | fall_transition | 14 of 49 | 0.0531329 | 0.0005 | 0.0402 | 0.0580 | -0.0178 |
| 30.6% | fa_1 | tt | A-SUM | positive | cell_fall | 15 of 49 | 0.01 | 0.0005 | 0.2956 | 0.4261 | -0.1305 |
| 30.4% | xnor2_1 | tt | A-Y | negative | rise_transition | 7 of 49 | 0.01 | 0.0005 | 0.0497 | 0.0715 | -0.0218 |
| 30.3% | nand3_1 | tt | A-Y | negative | cell_rise | 2 of 49 | 0.01 | 0.0005 | 0.0221 | 0.0317 | -0.0096 |
| 30.3% | xnor2_1 | tt | A-Y | positive | cell_fall | 5 of 49 | 0.01 | 0.0005 | 0.0613 | 0.0880 | -0.0266 |
| 30.0% | nand3_1 | ss | C-Y | negative | cell_rise | 3 of 49 | 0.01 | 0.0005 | 0.0485 | 0.0694 | -0.0208 |
| 30.0% | xnor2_1 | tt | B-Y | negative | cell_rise | 3 of 49 | 0.01 | 0.0005 | 0.0557 | 0.0795 | -0.0238 |
| 30.0% | inv_1 | tt | A-Y | negative | rise_transition | 17 of 49 | 0.122474 | 0.181284 | 1.9076 | 1.4679 | +0.4397 |
| 29.6% | fa_1 | tt | CIN-SUM | negative | cell_rise | 14 of 49 | 0.01 | 0.0005 | 0.3115 | 0.4424 | -0.1309 |
| 28.9% | a221oi_2 | tt | A2-Y | negative | rise_transition | 9 of 49 | 0.0230506 | 0.0005 | 0.0980 | 0.1378 | -0.0398 |
| 28.8% | a221oi_2 | tt | B2-Y | negative | rise_transition | 8 of 49 | 0.0531329 | 0.0005 | 0.0979 | 0.1376 | -0.0397 |
| 28.7% | nand3_1 | tt | B-Y | negative | cell_rise | 2 of 49 | 0.01 | 0.0005 | 0.0311 | 0.0437 | -0.0125 |
| 28.5% | xnor2_1 | tt | A-Y | negative | cell_rise | 3 of 49 | 0.01 | 0.0005 | 0.0673 | 0.0941 | -0.0268 |
| 28.4% | a221oi_2 | tt | C1-Y | negative | rise_transition | 8 of 49 | 0.0230506 | 0.0005 | 0.0973 | 0.1359 | -0.0386 |
| 28.3% | fa_1 | tt | B-SUM | negative | cell_rise | 12 of 49 | 0.0230506 | 0.0005 | 0.3341 | 0.4661 | -0.1320 |
| 27.9% | nand2_1 | tt | A-Y | negative | fall_transition | 1 of 49 | 0.01 | 0.0005 | 0.0104 | 0.0144 | -0.0040 |
| 27.9% | nand2_1 | tt | B-Y | negative | fall_transition | 2 of 49 | 0.01 | 0.0005 | 0.0104 | 0.0144 | -0.0040 |
| 27.8% | nand2_1 | ss | B-Y | negative | rise_transition | 2 of 49 | 0.01 | 0.0005 | 0.0280 | 0.0387 | -0.0108 |
| 27.5% | a221oi_2 | ss | C1-Y | negative | cell_rise | 4 of 49 | 0.01 | 0.0005 | 0.1491 | 0.2057 | -0.0567 |
| 27.5% | a221oi_2 | tt | A2-Y | negative | cell_rise | 5 of 49 | 0.01 | 0.0005 | 0.1504 | 0.2075 | -0.0571 |
| 27.3% | fa_1 | tt | B-SUM | positive | cell_fall | 7 of 49 | 0.01 | 0.0005 | 0.2937 | 0.4037 | -0.1100 |
| 27.2% | clkbuf_8 | tt | A-X | positive | cell_rise | 5 of 49 | 0.01 | 0.0005 | 0.0636 | 0.0874 | -0.0238 |
| 26.9% | fa_1 | tt | CIN-SUM | positive | cell_fall | 7 of 49 | 0.0230506 | 0.0005 | 0.2877 | 0.3935 | -0.1058 |
| 26.2% | fa_1 | tt | A-SUM | positive | cell_rise | 3 of 49 | 0.01 | 0.0005 | 0.0901 | 0.1222 | -0.0321 |
| 25.2% | a221oi_2 | tt | B2-Y | negative | cell_rise | 1 of 49 | 0.01 | 0.0005 | 0.1340 | 0.1792 | -0.0452 |
