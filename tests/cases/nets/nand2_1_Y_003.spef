// Written by abceff nets -seed 1
// Case net nand2_1_Y_003: nand2_1 Y driving a star of fanout 1 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_003"
*DATE ""
*VENDOR "abceff"
*PROGRAM "abceff"
*VERSION "0.1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET nand2_1_Y_003 21.0071619
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand2_1_Y_003:1 0.389021516
2 nand2_1_Y_003:2 0.778043032
3 nand2_1_Y_003:3 0.778043032
4 nand2_1_Y_003:4 0.778043032
5 nand2_1_Y_003:5 0.778043032
6 nand2_1_Y_003:6 0.778043032
7 nand2_1_Y_003:7 0.778043032
8 nand2_1_Y_003:8 0.778043032
9 nand2_1_Y_003:9 0.778043032
10 nand2_1_Y_003:10 0.778043032
11 nand2_1_Y_003:11 0.778043032
12 nand2_1_Y_003:12 0.778043032
13 nand2_1_Y_003:13 0.778043032
14 nand2_1_Y_003:14 0.778043032
15 nand2_1_Y_003:15 0.778043032
16 nand2_1_Y_003:16 0.778043032
17 nand2_1_Y_003:17 0.778043032
18 nand2_1_Y_003:18 0.778043032
19 nand2_1_Y_003:19 0.778043032
20 nand2_1_Y_003:20 0.778043032
21 nand2_1_Y_003:21 0.778043032
22 nand2_1_Y_003:22 0.778043032
23 nand2_1_Y_003:23 0.778043032
24 nand2_1_Y_003:24 0.778043032
25 nand2_1_Y_003:25 0.778043032
26 nand2_1_Y_003:26 0.778043032
27 nand2_1_Y_003:27 0.778043032
28 nand2_1_Y_003:28 0.389021516
*RES
1 u0:Y nand2_1_Y_003:1 0
2 nand2_1_Y_003:1 nand2_1_Y_003:2 8.91875689
3 nand2_1_Y_003:2 nand2_1_Y_003:3 8.91875689
4 nand2_1_Y_003:3 nand2_1_Y_003:4 8.91875689
5 nand2_1_Y_003:4 nand2_1_Y_003:5 8.91875689
6 nand2_1_Y_003:5 nand2_1_Y_003:6 8.91875689
7 nand2_1_Y_003:6 nand2_1_Y_003:7 8.91875689
8 nand2_1_Y_003:7 nand2_1_Y_003:8 8.91875689
9 nand2_1_Y_003:8 nand2_1_Y_003:9 8.91875689
10 nand2_1_Y_003:9 nand2_1_Y_003:10 8.91875689
11 nand2_1_Y_003:10 nand2_1_Y_003:11 8.91875689
12 nand2_1_Y_003:11 nand2_1_Y_003:12 8.91875689
13 nand2_1_Y_003:12 nand2_1_Y_003:13 8.91875689
14 nand2_1_Y_003:13 nand2_1_Y_003:14 8.91875689
15 nand2_1_Y_003:14 nand2_1_Y_003:15 8.91875689
16 nand2_1_Y_003:15 nand2_1_Y_003:16 8.91875689
17 nand2_1_Y_003:16 nand2_1_Y_003:17 8.91875689
18 nand2_1_Y_003:17 nand2_1_Y_003:18 8.91875689
19 nand2_1_Y_003:18 nand2_1_Y_003:19 8.91875689
20 nand2_1_Y_003:19 nand2_1_Y_003:20 8.91875689
21 nand2_1_Y_003:20 nand2_1_Y_003:21 8.91875689
22 nand2_1_Y_003:21 nand2_1_Y_003:22 8.91875689
23 nand2_1_Y_003:22 nand2_1_Y_003:23 8.91875689
24 nand2_1_Y_003:23 nand2_1_Y_003:24 8.91875689
25 nand2_1_Y_003:24 nand2_1_Y_003:25 8.91875689
26 nand2_1_Y_003:25 nand2_1_Y_003:26 8.91875689
27 nand2_1_Y_003:26 nand2_1_Y_003:27 8.91875689
28 nand2_1_Y_003:27 nand2_1_Y_003:28 8.91875689
29 nand2_1_Y_003:28 u1:B 0
*END
