// Written by abceff nets -seed 1
// Case net a221oi_2_Y_012: a221oi_2 Y driving a comb of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_012"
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

*D_NET a221oi_2_Y_012 43.726306
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_012:1 0.390413447
2 a221oi_2_Y_012:2 0.780826894
3 a221oi_2_Y_012:3 0.780826894
4 a221oi_2_Y_012:4 0.780826894
5 a221oi_2_Y_012:5 0.780826894
6 a221oi_2_Y_012:6 0.780826894
7 a221oi_2_Y_012:7 0.780826894
8 a221oi_2_Y_012:8 1.17124034
9 a221oi_2_Y_012:9 0.780826894
10 a221oi_2_Y_012:10 0.780826894
11 a221oi_2_Y_012:11 0.780826894
12 a221oi_2_Y_012:12 0.780826894
13 a221oi_2_Y_012:13 0.780826894
14 a221oi_2_Y_012:14 0.780826894
15 a221oi_2_Y_012:15 0.390413447
16 a221oi_2_Y_012:16 0.780826894
17 a221oi_2_Y_012:17 0.780826894
18 a221oi_2_Y_012:18 0.780826894
19 a221oi_2_Y_012:19 0.780826894
20 a221oi_2_Y_012:20 0.780826894
21 a221oi_2_Y_012:21 0.780826894
22 a221oi_2_Y_012:22 1.17124034
23 a221oi_2_Y_012:23 0.780826894
24 a221oi_2_Y_012:24 0.780826894
25 a221oi_2_Y_012:25 0.780826894
26 a221oi_2_Y_012:26 0.780826894
27 a221oi_2_Y_012:27 0.780826894
28 a221oi_2_Y_012:28 0.780826894
29 a221oi_2_Y_012:29 0.390413447
30 a221oi_2_Y_012:30 0.780826894
31 a221oi_2_Y_012:31 0.780826894
32 a221oi_2_Y_012:32 0.780826894
33 a221oi_2_Y_012:33 0.780826894
34 a221oi_2_Y_012:34 0.780826894
35 a221oi_2_Y_012:35 0.780826894
36 a221oi_2_Y_012:36 1.17124034
37 a221oi_2_Y_012:37 0.780826894
38 a221oi_2_Y_012:38 0.780826894
39 a221oi_2_Y_012:39 0.780826894
40 a221oi_2_Y_012:40 0.780826894
41 a221oi_2_Y_012:41 0.780826894
42 a221oi_2_Y_012:42 0.780826894
43 a221oi_2_Y_012:43 0.390413447
44 a221oi_2_Y_012:44 0.780826894
45 a221oi_2_Y_012:45 0.780826894
46 a221oi_2_Y_012:46 0.780826894
47 a221oi_2_Y_012:47 0.780826894
48 a221oi_2_Y_012:48 0.780826894
49 a221oi_2_Y_012:49 0.780826894
50 a221oi_2_Y_012:50 0.780826894
51 a221oi_2_Y_012:51 0.780826894
52 a221oi_2_Y_012:52 0.780826894
53 a221oi_2_Y_012:53 0.780826894
54 a221oi_2_Y_012:54 0.780826894
55 a221oi_2_Y_012:55 0.780826894
56 a221oi_2_Y_012:56 0.780826894
57 a221oi_2_Y_012:57 0.390413447
*RES
1 u0:Y a221oi_2_Y_012:1 0
2 a221oi_2_Y_012:1 a221oi_2_Y_012:2 670.512288
3 a221oi_2_Y_012:2 a221oi_2_Y_012:3 670.512288
4 a221oi_2_Y_012:3 a221oi_2_Y_012:4 670.512288
5 a221oi_2_Y_012:4 a221oi_2_Y_012:5 670.512288
6 a221oi_2_Y_012:5 a221oi_2_Y_012:6 670.512288
7 a221oi_2_Y_012:6 a221oi_2_Y_012:7 670.512288
8 a221oi_2_Y_012:7 a221oi_2_Y_012:8 670.512288
9 a221oi_2_Y_012:8 a221oi_2_Y_012:9 670.512288
10 a221oi_2_Y_012:9 a221oi_2_Y_012:10 670.512288
11 a221oi_2_Y_012:10 a221oi_2_Y_012:11 670.512288
12 a221oi_2_Y_012:11 a221oi_2_Y_012:12 670.512288
13 a221oi_2_Y_012:12 a221oi_2_Y_012:13 670.512288
14 a221oi_2_Y_012:13 a221oi_2_Y_012:14 670.512288
15 a221oi_2_Y_012:14 a221oi_2_Y_012:15 670.512288
16 a221oi_2_Y_012:15 u1:A 0
17 a221oi_2_Y_012:8 a221oi_2_Y_012:16 670.512288
18 a221oi_2_Y_012:16 a221oi_2_Y_012:17 670.512288
19 a221oi_2_Y_012:17 a221oi_2_Y_012:18 670.512288
20 a221oi_2_Y_012:18 a221oi_2_Y_012:19 670.512288
21 a221oi_2_Y_012:19 a221oi_2_Y_012:20 670.512288
22 a221oi_2_Y_012:20 a221oi_2_Y_012:21 670.512288
23 a221oi_2_Y_012:21 a221oi_2_Y_012:22 670.512288
24 a221oi_2_Y_012:22 a221oi_2_Y_012:23 670.512288
25 a221oi_2_Y_012:23 a221oi_2_Y_012:24 670.512288
26 a221oi_2_Y_012:24 a221oi_2_Y_012:25 670.512288
27 a221oi_2_Y_012:25 a221oi_2_Y_012:26 670.512288
28 a221oi_2_Y_012:26 a221oi_2_Y_012:27 670.512288
29 a221oi_2_Y_012:27 a221oi_2_Y_012:28 670.512288
30 a221oi_2_Y_012:28 a221oi_2_Y_012:29 670.512288
31 a221oi_2_Y_012:29 u2:B 0
32 a221oi_2_Y_012:22 a221oi_2_Y_012:30 670.512288
33 a221oi_2_Y_012:30 a221oi_2_Y_012:31 670.512288
34 a221oi_2_Y_012:31 a221oi_2_Y_012:32 670.512288
35 a221oi_2_Y_012:32 a221oi_2_Y_012:33 670.512288
36 a221oi_2_Y_012:33 a221oi_2_Y_012:34 670.512288
37 a221oi_2_Y_012:34 a221oi_2_Y_012:35 670.512288
38 a221oi_2_Y_012:35 a221oi_2_Y_012:36 670.512288
39 a221oi_2_Y_012:36 a221oi_2_Y_012:37 670.512288
40 a221oi_2_Y_012:37 a221oi_2_Y_012:38 670.512288
41 a221oi_2_Y_012:38 a221oi_2_Y_012:39 670.512288
42 a221oi_2_Y_012:39 a221oi_2_Y_012:40 670.512288
43 a221oi_2_Y_012:40 a221oi_2_Y_012:41 670.512288
44 a221oi_2_Y_012:41 a221oi_2_Y_012:42 670.512288
45 a221oi_2_Y_012:42 a221oi_2_Y_012:43 670.512288
46 a221oi_2_Y_012:43 u3:B 0
47 a221oi_2_Y_012:36 a221oi_2_Y_012:44 670.512288
48 a221oi_2_Y_012:44 a221oi_2_Y_012:45 670.512288
49 a221oi_2_Y_012:45 a221oi_2_Y_012:46 670.512288
50 a221oi_2_Y_012:46 a221oi_2_Y_012:47 670.512288
51 a221oi_2_Y_012:47 a221oi_2_Y_012:48 670.512288
52 a221oi_2_Y_012:48 a221oi_2_Y_012:49 670.512288
53 a221oi_2_Y_012:49 a221oi_2_Y_012:50 670.512288
54 a221oi_2_Y_012:50 a221oi_2_Y_012:51 670.512288
55 a221oi_2_Y_012:51 a221oi_2_Y_012:52 670.512288
56 a221oi_2_Y_012:52 a221oi_2_Y_012:53 670.512288
57 a221oi_2_Y_012:53 a221oi_2_Y_012:54 670.512288
58 a221oi_2_Y_012:54 a221oi_2_Y_012:55 670.512288
59 a221oi_2_Y_012:55 a221oi_2_Y_012:56 670.512288
60 a221oi_2_Y_012:56 a221oi_2_Y_012:57 670.512288
61 a221oi_2_Y_012:57 u4:B 0
*END
