// Written by abceff nets -seed 1
// Case net xnor2_1_Y_022: xnor2_1 Y driving a htree of fanout 1 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_022"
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

*D_NET xnor2_1_Y_022 35.5451864
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 xnor2_1_Y_022:1 0.423156981
2 xnor2_1_Y_022:2 0.846313962
3 xnor2_1_Y_022:3 0.846313962
4 xnor2_1_Y_022:4 0.846313962
5 xnor2_1_Y_022:5 0.846313962
6 xnor2_1_Y_022:6 0.846313962
7 xnor2_1_Y_022:7 0.846313962
8 xnor2_1_Y_022:8 0.846313962
9 xnor2_1_Y_022:9 0.846313962
10 xnor2_1_Y_022:10 0.846313962
11 xnor2_1_Y_022:11 0.846313962
12 xnor2_1_Y_022:12 0.846313962
13 xnor2_1_Y_022:13 0.846313962
14 xnor2_1_Y_022:14 0.846313962
15 xnor2_1_Y_022:15 0.846313962
16 xnor2_1_Y_022:16 0.846313962
17 xnor2_1_Y_022:17 0.846313962
18 xnor2_1_Y_022:18 0.846313962
19 xnor2_1_Y_022:19 0.846313962
20 xnor2_1_Y_022:20 0.846313962
21 xnor2_1_Y_022:21 0.846313962
22 xnor2_1_Y_022:22 0.846313962
23 xnor2_1_Y_022:23 0.846313962
24 xnor2_1_Y_022:24 0.846313962
25 xnor2_1_Y_022:25 0.846313962
26 xnor2_1_Y_022:26 0.846313962
27 xnor2_1_Y_022:27 0.846313962
28 xnor2_1_Y_022:28 0.846313962
29 xnor2_1_Y_022:29 0.846313962
30 xnor2_1_Y_022:30 0.846313962
31 xnor2_1_Y_022:31 0.846313962
32 xnor2_1_Y_022:32 0.846313962
33 xnor2_1_Y_022:33 0.846313962
34 xnor2_1_Y_022:34 0.846313962
35 xnor2_1_Y_022:35 0.846313962
36 xnor2_1_Y_022:36 0.846313962
37 xnor2_1_Y_022:37 0.846313962
38 xnor2_1_Y_022:38 0.846313962
39 xnor2_1_Y_022:39 0.846313962
40 xnor2_1_Y_022:40 0.846313962
41 xnor2_1_Y_022:41 0.846313962
42 xnor2_1_Y_022:42 0.846313962
43 xnor2_1_Y_022:43 0.423156981
*RES
1 u0:Y xnor2_1_Y_022:1 0
2 xnor2_1_Y_022:1 xnor2_1_Y_022:2 8.91681532
3 xnor2_1_Y_022:2 xnor2_1_Y_022:3 8.91681532
4 xnor2_1_Y_022:3 xnor2_1_Y_022:4 8.91681532
5 xnor2_1_Y_022:4 xnor2_1_Y_022:5 8.91681532
6 xnor2_1_Y_022:5 xnor2_1_Y_022:6 8.91681532
7 xnor2_1_Y_022:6 xnor2_1_Y_022:7 8.91681532
8 xnor2_1_Y_022:7 xnor2_1_Y_022:8 8.91681532
9 xnor2_1_Y_022:8 xnor2_1_Y_022:9 8.91681532
10 xnor2_1_Y_022:9 xnor2_1_Y_022:10 8.91681532
11 xnor2_1_Y_022:10 xnor2_1_Y_022:11 8.91681532
12 xnor2_1_Y_022:11 xnor2_1_Y_022:12 8.91681532
13 xnor2_1_Y_022:12 xnor2_1_Y_022:13 8.91681532
14 xnor2_1_Y_022:13 xnor2_1_Y_022:14 8.91681532
15 xnor2_1_Y_022:14 xnor2_1_Y_022:15 8.91681532
16 xnor2_1_Y_022:15 xnor2_1_Y_022:16 8.91681532
17 xnor2_1_Y_022:16 xnor2_1_Y_022:17 8.91681532
18 xnor2_1_Y_022:17 xnor2_1_Y_022:18 8.91681532
19 xnor2_1_Y_022:18 xnor2_1_Y_022:19 8.91681532
20 xnor2_1_Y_022:19 xnor2_1_Y_022:20 8.91681532
21 xnor2_1_Y_022:20 xnor2_1_Y_022:21 8.91681532
22 xnor2_1_Y_022:21 xnor2_1_Y_022:22 8.91681532
23 xnor2_1_Y_022:22 xnor2_1_Y_022:23 8.91681532
24 xnor2_1_Y_022:23 xnor2_1_Y_022:24 8.91681532
25 xnor2_1_Y_022:24 xnor2_1_Y_022:25 8.91681532
26 xnor2_1_Y_022:25 xnor2_1_Y_022:26 8.91681532
27 xnor2_1_Y_022:26 xnor2_1_Y_022:27 8.91681532
28 xnor2_1_Y_022:27 xnor2_1_Y_022:28 8.91681532
29 xnor2_1_Y_022:28 xnor2_1_Y_022:29 8.91681532
30 xnor2_1_Y_022:29 xnor2_1_Y_022:30 8.91681532
31 xnor2_1_Y_022:30 xnor2_1_Y_022:31 8.91681532
32 xnor2_1_Y_022:31 xnor2_1_Y_022:32 8.91681532
33 xnor2_1_Y_022:32 xnor2_1_Y_022:33 8.91681532
34 xnor2_1_Y_022:33 xnor2_1_Y_022:34 8.91681532
35 xnor2_1_Y_022:34 xnor2_1_Y_022:35 8.91681532
36 xnor2_1_Y_022:35 xnor2_1_Y_022:36 8.91681532
37 xnor2_1_Y_022:36 xnor2_1_Y_022:37 8.91681532
38 xnor2_1_Y_022:37 xnor2_1_Y_022:38 8.91681532
39 xnor2_1_Y_022:38 xnor2_1_Y_022:39 8.91681532
40 xnor2_1_Y_022:39 xnor2_1_Y_022:40 8.91681532
41 xnor2_1_Y_022:40 xnor2_1_Y_022:41 8.91681532
42 xnor2_1_Y_022:41 xnor2_1_Y_022:42 8.91681532
43 xnor2_1_Y_022:42 xnor2_1_Y_022:43 8.91681532
44 xnor2_1_Y_022:43 u1:A 0
*END
