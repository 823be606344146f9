// Written by abceff nets -seed 1
// Case net nand2_1_Y_011: nand2_1 Y driving a star of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_011"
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

*D_NET nand2_1_Y_011 27.7414006
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand2_1_Y_011:1 0.433459384
2 nand2_1_Y_011:2 0.866918769
3 nand2_1_Y_011:3 0.866918769
4 nand2_1_Y_011:4 0.866918769
5 nand2_1_Y_011:5 0.866918769
6 nand2_1_Y_011:6 0.866918769
7 nand2_1_Y_011:7 0.866918769
8 nand2_1_Y_011:8 0.866918769
9 nand2_1_Y_011:9 0.866918769
10 nand2_1_Y_011:10 0.866918769
11 nand2_1_Y_011:11 0.866918769
12 nand2_1_Y_011:12 0.866918769
13 nand2_1_Y_011:13 0.866918769
14 nand2_1_Y_011:14 0.866918769
15 nand2_1_Y_011:15 0.866918769
16 nand2_1_Y_011:16 0.866918769
17 nand2_1_Y_011:17 0.866918769
18 nand2_1_Y_011:18 0.866918769
19 nand2_1_Y_011:19 0.866918769
20 nand2_1_Y_011:20 0.866918769
21 nand2_1_Y_011:21 0.866918769
22 nand2_1_Y_011:22 0.866918769
23 nand2_1_Y_011:23 0.866918769
24 nand2_1_Y_011:24 0.866918769
25 nand2_1_Y_011:25 0.866918769
26 nand2_1_Y_011:26 0.866918769
27 nand2_1_Y_011:27 0.866918769
28 nand2_1_Y_011:28 0.866918769
29 nand2_1_Y_011:29 0.866918769
30 nand2_1_Y_011:30 0.866918769
31 nand2_1_Y_011:31 0.866918769
32 nand2_1_Y_011:32 0.866918769
33 nand2_1_Y_011:33 0.433459384
*RES
1 u0:Y nand2_1_Y_011:1 0
2 nand2_1_Y_011:1 nand2_1_Y_011:2 744.441171
3 nand2_1_Y_011:2 nand2_1_Y_011:3 744.441171
4 nand2_1_Y_011:3 nand2_1_Y_011:4 744.441171
5 nand2_1_Y_011:4 nand2_1_Y_011:5 744.441171
6 nand2_1_Y_011:5 nand2_1_Y_011:6 744.441171
7 nand2_1_Y_011:6 nand2_1_Y_011:7 744.441171
8 nand2_1_Y_011:7 nand2_1_Y_011:8 744.441171
9 nand2_1_Y_011:8 nand2_1_Y_011:9 744.441171
10 nand2_1_Y_011:9 nand2_1_Y_011:10 744.441171
11 nand2_1_Y_011:10 nand2_1_Y_011:11 744.441171
12 nand2_1_Y_011:11 nand2_1_Y_011:12 744.441171
13 nand2_1_Y_011:12 nand2_1_Y_011:13 744.441171
14 nand2_1_Y_011:13 nand2_1_Y_011:14 744.441171
15 nand2_1_Y_011:14 nand2_1_Y_011:15 744.441171
16 nand2_1_Y_011:15 nand2_1_Y_011:16 744.441171
17 nand2_1_Y_011:16 nand2_1_Y_011:17 744.441171
18 nand2_1_Y_011:17 nand2_1_Y_011:18 744.441171
19 nand2_1_Y_011:18 nand2_1_Y_011:19 744.441171
20 nand2_1_Y_011:19 nand2_1_Y_011:20 744.441171
21 nand2_1_Y_011:20 nand2_1_Y_011:21 744.441171
22 nand2_1_Y_011:21 nand2_1_Y_011:22 744.441171
23 nand2_1_Y_011:22 nand2_1_Y_011:23 744.441171
24 nand2_1_Y_011:23 nand2_1_Y_011:24 744.441171
25 nand2_1_Y_011:24 nand2_1_Y_011:25 744.441171
26 nand2_1_Y_011:25 nand2_1_Y_011:26 744.441171
27 nand2_1_Y_011:26 nand2_1_Y_011:27 744.441171
28 nand2_1_Y_011:27 nand2_1_Y_011:28 744.441171
29 nand2_1_Y_011:28 nand2_1_Y_011:29 744.441171
30 nand2_1_Y_011:29 nand2_1_Y_011:30 744.441171
31 nand2_1_Y_011:30 nand2_1_Y_011:31 744.441171
32 nand2_1_Y_011:31 nand2_1_Y_011:32 744.441171
33 nand2_1_Y_011:32 nand2_1_Y_011:33 744.441171
34 nand2_1_Y_011:33 u1:B 0
*END
