// Written by abceff nets -seed 1
// Case net xnor2_1_Y_019: xnor2_1 Y driving a htree of fanout 1 in met1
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

*D_NET xnor2_1_Y_019 38.1604793
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 xnor2_1_Y_019:1 0.414787818
2 xnor2_1_Y_019:2 0.829575637
3 xnor2_1_Y_019:3 0.829575637
4 xnor2_1_Y_019:4 0.829575637
5 xnor2_1_Y_019:5 0.829575637
6 xnor2_1_Y_019:6 0.829575637
7 xnor2_1_Y_019:7 0.829575637
8 xnor2_1_Y_019:8 0.829575637
9 xnor2_1_Y_019:9 0.829575637
10 xnor2_1_Y_019:10 0.829575637
11 xnor2_1_Y_019:11 0.829575637
12 xnor2_1_Y_019:12 0.829575637
13 xnor2_1_Y_019:13 0.829575637
14 xnor2_1_Y_019:14 0.829575637
15 xnor2_1_Y_019:15 0.829575637
16 xnor2_1_Y_019:16 0.829575637
17 xnor2_1_Y_019:17 0.829575637
18 xnor2_1_Y_019:18 0.829575637
19 xnor2_1_Y_019:19 0.829575637
20 xnor2_1_Y_019:20 0.829575637
21 xnor2_1_Y_019:21 0.829575637
22 xnor2_1_Y_019:22 0.829575637
23 xnor2_1_Y_019:23 0.829575637
24 xnor2_1_Y_019:24 0.829575637
25 xnor2_1_Y_019:25 0.829575637
26 xnor2_1_Y_019:26 0.829575637
27 xnor2_1_Y_019:27 0.829575637
28 xnor2_1_Y_019:28 0.829575637
29 xnor2_1_Y_019:29 0.829575637
30 xnor2_1_Y_019:30 0.829575637
31 xnor2_1_Y_019:31 0.829575637
32 xnor2_1_Y_019:32 0.829575637
33 xnor2_1_Y_019:33 0.829575637
34 xnor2_1_Y_019:34 0.829575637
35 xnor2_1_Y_019:35 0.829575637
36 xnor2_1_Y_019:36 0.829575637
37 xnor2_1_Y_019:37 0.829575637
38 xnor2_1_Y_019:38 0.829575637
39 xnor2_1_Y_019:39 0.829575637
40 xnor2_1_Y_019:40 0.829575637
41 xnor2_1_Y_019:41 0.829575637
42 xnor2_1_Y_019:42 0.829575637
43 xnor2_1_Y_019:43 0.829575637
44 xnor2_1_Y_019:44 0.829575637
45 xnor2_1_Y_019:45 0.829575637
46 xnor2_1_Y_019:46 0.829575637
47 xnor2_1_Y_019:47 0.414787818
*RES
1 u0:Y xnor2_1_Y_019:1 0
2 xnor2_1_Y_019:1 xnor2_1_Y_019:2 8.7404593
3 xnor2_1_Y_019:2 xnor2_1_Y_019:3 8.7404593
4 xnor2_1_Y_019:3 xnor2_1_Y_019:4 8.7404593
5 xnor2_1_Y_019:4 xnor2_1_Y_019:5 8.7404593
6 xnor2_1_Y_019:5 xnor2_1_Y_019:6 8.7404593
7 xnor2_1_Y_019:6 xnor2_1_Y_019:7 8.7404593
8 xnor2_1_Y_019:7 xnor2_1_Y_019:8 8.7404593
9 xnor2_1_Y_019:8 xnor2_1_Y_019:9 8.7404593
10 xnor2_1_Y_019:9 xnor2_1_Y_019:10 8.7404593
11 xnor2_1_Y_019:10 xnor2_1_Y_019:11 8.7404593
12 xnor2_1_Y_019:11 xnor2_1_Y_019:12 8.7404593
13 xnor2_1_Y_019:12 xnor2_1_Y_019:13 8.7404593
14 xnor2_1_Y_019:13 xnor2_1_Y_019:14 8.7404593
15 xnor2_1_Y_019:14 xnor2_1_Y_019:15 8.7404593
16 xnor2_1_Y_019:15 xnor2_1_Y_019:16 8.7404593
17 xnor2_1_Y_019:16 xnor2_1_Y_019:17 8.7404593
18 xnor2_1_Y_019:17 xnor2_1_Y_019:18 8.7404593
19 xnor2_1_Y_019:18 xnor2_1_Y_019:19 8.7404593
20 xnor2_1_Y_019:19 xnor2_1_Y_019:20 8.7404593
21 xnor2_1_Y_019:20 xnor2_1_Y_019:21 8.7404593
22 xnor2_1_Y_019:21 xnor2_1_Y_019:22 8.7404593
23 xnor2_1_Y_019:22 xnor2_1_Y_019:23 8.7404593
24 xnor2_1_Y_019:23 xnor2_1_Y_019:24 8.7404593
25 xnor2_1_Y_019:24 xnor2_1_Y_019:25 8.7404593
26 xnor2_1_Y_019:25 xnor2_1_Y_019:26 8.7404593
27 xnor2_1_Y_019:26 xnor2_1_Y_019:27 8.7404593
28 xnor2_1_Y_019:27 xnor2_1_Y_019:28 8.7404593
29 xnor2_1_Y_019:28 xnor2_1_Y_019:29 8.7404593
30 xnor2_1_Y_019:29 xnor2_1_Y_019:30 8.7404593
31 xnor2_1_Y_019:30 xnor2_1_Y_019:31 8.7404593
32 xnor2_1_Y_019:31 xnor2_1_Y_019:32 8.7404593
33 xnor2_1_Y_019:32 xnor2_1_Y_019:33 8.7404593
34 xnor2_1_Y_019:33 xnor2_1_Y_019:34 8.7404593
35 xnor2_1_Y_019:34 xnor2_1_Y_019:35 8.7404593
36 xnor2_1_Y_019:35 xnor2_1_Y_019:36 8.7404593
37 xnor2_1_Y_019:36 xnor2_1_Y_019:37 8.7404593
38 xnor2_1_Y_019:37 xnor2_1_Y_019:38 8.7404593
39 xnor2_1_Y_019:38 xnor2_1_Y_019:39 8.7404593
40 xnor2_1_Y_019:39 xnor2_1_Y_019:40 8.7404593
41 xnor2_1_Y_019:40 xnor2_1_Y_019:41 8.7404593
42 xnor2_1_Y_019:41 xnor2_1_Y_019:42 8.7404593
43 xnor2_1_Y_019:42 xnor2_1_Y_019:43 8.7404593
44 xnor2_1_Y_019:43 xnor2_1_Y_019:44 8.7404593
45 xnor2_1_Y_019:44 xnor2_1_Y_019:45 8.7404593
46 xnor2_1_Y_019:45 xnor2_1_Y_019:46 8.7404593
47 xnor2_1_Y_019:46 xnor2_1_Y_019:47 8.7404593
48 xnor2_1_Y_019:47 u1:B 0
*END
