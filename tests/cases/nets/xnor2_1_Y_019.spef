// Written by abceff nets -seed 1
// Case net xnor2_1_Y_019: xnor2_1 Y driving a htree of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_019"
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

*D_NET xnor2_1_Y_019 39.5566762
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:C I *D sky130_fd_sc_hd__nand3_1
*CAP
1 xnor2_1_Y_019:1 0.41204871
2 xnor2_1_Y_019:2 0.82409742
3 xnor2_1_Y_019:3 0.82409742
4 xnor2_1_Y_019:4 0.82409742
5 xnor2_1_Y_019:5 0.82409742
6 xnor2_1_Y_019:6 0.82409742
7 xnor2_1_Y_019:7 0.82409742
8 xnor2_1_Y_019:8 0.82409742
9 xnor2_1_Y_019:9 0.82409742
10 xnor2_1_Y_019:10 0.82409742
11 xnor2_1_Y_019:11 0.82409742
12 xnor2_1_Y_019:12 0.82409742
13 xnor2_1_Y_019:13 0.82409742
14 xnor2_1_Y_019:14 0.82409742
15 xnor2_1_Y_019:15 0.82409742
16 xnor2_1_Y_019:16 0.82409742
17 xnor2_1_Y_019:17 0.82409742
18 xnor2_1_Y_019:18 0.82409742
19 xnor2_1_Y_019:19 0.82409742
20 xnor2_1_Y_019:20 0.82409742
21 xnor2_1_Y_019:21 0.82409742
22 xnor2_1_Y_019:22 0.82409742
23 xnor2_1_Y_019:23 0.82409742
24 xnor2_1_Y_019:24 0.82409742
25 xnor2_1_Y_019:25 1.23614613
26 xnor2_1_Y_019:26 0.82409742
27 xnor2_1_Y_019:27 0.82409742
28 xnor2_1_Y_019:28 0.82409742
29 xnor2_1_Y_019:29 0.82409742
30 xnor2_1_Y_019:30 0.82409742
31 xnor2_1_Y_019:31 0.82409742
32 xnor2_1_Y_019:32 0.82409742
33 xnor2_1_Y_019:33 0.82409742
34 xnor2_1_Y_019:34 0.82409742
35 xnor2_1_Y_019:35 0.82409742
36 xnor2_1_Y_019:36 0.82409742
37 xnor2_1_Y_019:37 0.41204871
38 xnor2_1_Y_019:38 0.82409742
39 xnor2_1_Y_019:39 0.82409742
40 xnor2_1_Y_019:40 0.82409742
41 xnor2_1_Y_019:41 0.82409742
42 xnor2_1_Y_019:42 0.82409742
43 xnor2_1_Y_019:43 0.82409742
44 xnor2_1_Y_019:44 0.82409742
45 xnor2_1_Y_019:45 0.82409742
46 xnor2_1_Y_019:46 0.82409742
47 xnor2_1_Y_019:47 0.82409742
48 xnor2_1_Y_019:48 0.82409742
49 xnor2_1_Y_019:49 0.41204871
*RES
1 u0:Y xnor2_1_Y_019:1 0
2 xnor2_1_Y_019:1 xnor2_1_Y_019:2 8.68274048
3 xnor2_1_Y_019:2 xnor2_1_Y_019:3 8.68274048
4 xnor2_1_Y_019:3 xnor2_1_Y_019:4 8.68274048
5 xnor2_1_Y_019:4 xnor2_1_Y_019:5 8.68274048
6 xnor2_1_Y_019:5 xnor2_1_Y_019:6 8.68274048
7 xnor2_1_Y_019:6 xnor2_1_Y_019:7 8.68274048
8 xnor2_1_Y_019:7 xnor2_1_Y_019:8 8.68274048
9 xnor2_1_Y_019:8 xnor2_1_Y_019:9 8.68274048
10 xnor2_1_Y_019:9 xnor2_1_Y_019:10 8.68274048
11 xnor2_1_Y_019:10 xnor2_1_Y_019:11 8.68274048
12 xnor2_1_Y_019:11 xnor2_1_Y_019:12 8.68274048
13 xnor2_1_Y_019:12 xnor2_1_Y_019:13 8.68274048
14 xnor2_1_Y_019:13 xnor2_1_Y_019:14 8.68274048
15 xnor2_1_Y_019:14 xnor2_1_Y_019:15 8.68274048
16 xnor2_1_Y_019:15 xnor2_1_Y_019:16 8.68274048
17 xnor2_1_Y_019:16 xnor2_1_Y_019:17 8.68274048
18 xnor2_1_Y_019:17 xnor2_1_Y_019:18 8.68274048
19 xnor2_1_Y_019:18 xnor2_1_Y_019:19 8.68274048
20 xnor2_1_Y_019:19 xnor2_1_Y_019:20 8.68274048
21 xnor2_1_Y_019:20 xnor2_1_Y_019:21 8.68274048
22 xnor2_1_Y_019:21 xnor2_1_Y_019:22 8.68274048
23 xnor2_1_Y_019:22 xnor2_1_Y_019:23 8.68274048
24 xnor2_1_Y_019:23 xnor2_1_Y_019:24 8.68274048
25 xnor2_1_Y_019:24 xnor2_1_Y_019:25 8.68274048
26 xnor2_1_Y_019:25 xnor2_1_Y_019:26 8.68274048
27 xnor2_1_Y_019:26 xnor2_1_Y_019:27 8.68274048
28 xnor2_1_Y_019:27 xnor2_1_Y_019:28 8.68274048
29 xnor2_1_Y_019:28 xnor2_1_Y_019:29 8.68274048
30 xnor2_1_Y_019:29 xnor2_1_Y_019:30 8.68274048
31 xnor2_1_Y_019:30 xnor2_1_Y_019:31 8.68274048
32 xnor2_1_Y_019:31 xnor2_1_Y_019:32 8.68274048
33 xnor2_1_Y_019:32 xnor2_1_Y_019:33 8.68274048
34 xnor2_1_Y_019:33 xnor2_1_Y_019:34 8.68274048
35 xnor2_1_Y_019:34 xnor2_1_Y_019:35 8.68274048
36 xnor2_1_Y_019:35 xnor2_1_Y_019:36 8.68274048
37 xnor2_1_Y_019:36 xnor2_1_Y_019:37 8.68274048
38 xnor2_1_Y_019:37 u1:B 0
39 xnor2_1_Y_019:25 xnor2_1_Y_019:38 8.68274048
40 xnor2_1_Y_019:38 xnor2_1_Y_019:39 8.68274048
41 xnor2_1_Y_019:39 xnor2_1_Y_019:40 8.68274048
42 xnor2_1_Y_019:40 xnor2_1_Y_019:41 8.68274048
43 xnor2_1_Y_019:41 xnor2_1_Y_019:42 8.68274048
44 xnor2_1_Y_019:42 xnor2_1_Y_019:43 8.68274048
45 xnor2_1_Y_019:43 xnor2_1_Y_019:44 8.68274048
46 xnor2_1_Y_019:44 xnor2_1_Y_019:45 8.68274048
47 xnor2_1_Y_019:45 xnor2_1_Y_019:46 8.68274048
48 xnor2_1_Y_019:46 xnor2_1_Y_019:47 8.68274048
49 xnor2_1_Y_019:47 xnor2_1_Y_019:48 8.68274048
50 xnor2_1_Y_019:48 xnor2_1_Y_019:49 8.68274048
51 xnor2_1_Y_019:49 u2:C 0
*END
