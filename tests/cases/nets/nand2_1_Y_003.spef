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

*D_NET nand2_1_Y_003 20.6454561
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand2_1_Y_003:1 0.382323262
2 nand2_1_Y_003:2 0.764646524
3 nand2_1_Y_003:3 0.764646524
4 nand2_1_Y_003:4 0.764646524
5 nand2_1_Y_003:5 0.764646524
6 nand2_1_Y_003:6 0.764646524
7 nand2_1_Y_003:7 0.764646524
8 nand2_1_Y_003:8 0.764646524
9 nand2_1_Y_003:9 0.764646524
10 nand2_1_Y_003:10 0.764646524
11 nand2_1_Y_003:11 0.764646524
12 nand2_1_Y_003:12 0.764646524
13 nand2_1_Y_003:13 0.764646524
14 nand2_1_Y_003:14 0.764646524
15 nand2_1_Y_003:15 0.764646524
16 nand2_1_Y_003:16 0.764646524
17 nand2_1_Y_003:17 0.764646524
18 nand2_1_Y_003:18 0.764646524
19 nand2_1_Y_003:19 0.764646524
20 nand2_1_Y_003:20 0.764646524
21 nand2_1_Y_003:21 0.764646524
22 nand2_1_Y_003:22 0.764646524
23 nand2_1_Y_003:23 0.764646524
24 nand2_1_Y_003:24 0.764646524
25 nand2_1_Y_003:25 0.764646524
26 nand2_1_Y_003:26 0.764646524
27 nand2_1_Y_003:27 0.764646524
28 nand2_1_Y_003:28 0.382323262
*RES
1 u0:Y nand2_1_Y_003:1 0
2 nand2_1_Y_003:1 nand2_1_Y_003:2 8.76519187
3 nand2_1_Y_003:2 nand2_1_Y_003:3 8.76519187
4 nand2_1_Y_003:3 nand2_1_Y_003:4 8.76519187
5 nand2_1_Y_003:4 nand2_1_Y_003:5 8.76519187
6 nand2_1_Y_003:5 nand2_1_Y_003:6 8.76519187
7 nand2_1_Y_003:6 nand2_1_Y_003:7 8.76519187
8 nand2_1_Y_003:7 nand2_1_Y_003:8 8.76519187
9 nand2_1_Y_003:8 nand2_1_Y_003:9 8.76519187
10 nand2_1_Y_003:9 nand2_1_Y_003:10 8.76519187
11 nand2_1_Y_003:10 nand2_1_Y_003:11 8.76519187
12 nand2_1_Y_003:11 nand2_1_Y_003:12 8.76519187
13 nand2_1_Y_003:12 nand2_1_Y_003:13 8.76519187
14 nand2_1_Y_003:13 nand2_1_Y_003:14 8.76519187
15 nand2_1_Y_003:14 nand2_1_Y_003:15 8.76519187
16 nand2_1_Y_003:15 nand2_1_Y_003:16 8.76519187
17 nand2_1_Y_003:16 nand2_1_Y_003:17 8.76519187
18 nand2_1_Y_003:17 nand2_1_Y_003:18 8.76519187
19 nand2_1_Y_003:18 nand2_1_Y_003:19 8.76519187
20 nand2_1_Y_003:19 nand2_1_Y_003:20 8.76519187
21 nand2_1_Y_003:20 nand2_1_Y_003:21 8.76519187
22 nand2_1_Y_003:21 nand2_1_Y_003:22 8.76519187
23 nand2_1_Y_003:22 nand2_1_Y_003:23 8.76519187
24 nand2_1_Y_003:23 nand2_1_Y_003:24 8.76519187
25 nand2_1_Y_003:24 nand2_1_Y_003:25 8.76519187
26 nand2_1_Y_003:25 nand2_1_Y_003:26 8.76519187
27 nand2_1_Y_003:26 nand2_1_Y_003:27 8.76519187
28 nand2_1_Y_003:27 nand2_1_Y_003:28 8.76519187
29 nand2_1_Y_003:28 u1:B 0
*END
