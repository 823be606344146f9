// Written by abceff nets -seed 1
// Case net a221oi_2_Y_023: a221oi_2 Y driving a htree of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_023"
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

*D_NET a221oi_2_Y_023 50.2313009
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__nand3_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_023:1 0.418594174
2 a221oi_2_Y_023:2 0.837188349
3 a221oi_2_Y_023:3 0.837188349
4 a221oi_2_Y_023:4 0.837188349
5 a221oi_2_Y_023:5 0.837188349
6 a221oi_2_Y_023:6 0.837188349
7 a221oi_2_Y_023:7 0.837188349
8 a221oi_2_Y_023:8 0.837188349
9 a221oi_2_Y_023:9 0.837188349
10 a221oi_2_Y_023:10 0.837188349
11 a221oi_2_Y_023:11 1.25578252
12 a221oi_2_Y_023:12 0.837188349
13 a221oi_2_Y_023:13 0.837188349
14 a221oi_2_Y_023:14 0.837188349
15 a221oi_2_Y_023:15 0.837188349
16 a221oi_2_Y_023:16 1.25578252
17 a221oi_2_Y_023:17 0.837188349
18 a221oi_2_Y_023:18 0.837188349
19 a221oi_2_Y_023:19 0.837188349
20 a221oi_2_Y_023:20 0.837188349
21 a221oi_2_Y_023:21 1.11625113
22 a221oi_2_Y_023:22 0.697656957
23 a221oi_2_Y_023:23 0.697656957
24 a221oi_2_Y_023:24 0.348828479
25 a221oi_2_Y_023:25 0.697656957
26 a221oi_2_Y_023:26 0.697656957
27 a221oi_2_Y_023:27 0.348828479
28 a221oi_2_Y_023:28 0.837188349
29 a221oi_2_Y_023:29 0.837188349
30 a221oi_2_Y_023:30 0.837188349
31 a221oi_2_Y_023:31 0.837188349
32 a221oi_2_Y_023:32 1.11625113
33 a221oi_2_Y_023:33 0.697656957
34 a221oi_2_Y_023:34 0.697656957
35 a221oi_2_Y_023:35 0.348828479
36 a221oi_2_Y_023:36 0.697656957
37 a221oi_2_Y_023:37 0.697656957
38 a221oi_2_Y_023:38 0.348828479
39 a221oi_2_Y_023:39 0.837188349
40 a221oi_2_Y_023:40 0.837188349
41 a221oi_2_Y_023:41 0.837188349
42 a221oi_2_Y_023:42 0.837188349
43 a221oi_2_Y_023:43 1.25578252
44 a221oi_2_Y_023:44 0.837188349
45 a221oi_2_Y_023:45 0.837188349
46 a221oi_2_Y_023:46 0.837188349
47 a221oi_2_Y_023:47 0.837188349
48 a221oi_2_Y_023:48 1.11625113
49 a221oi_2_Y_023:49 0.697656957
50 a221oi_2_Y_023:50 0.697656957
51 a221oi_2_Y_023:51 0.348828479
52 a221oi_2_Y_023:52 0.697656957
53 a221oi_2_Y_023:53 0.697656957
54 a221oi_2_Y_023:54 0.348828479
55 a221oi_2_Y_023:55 0.837188349
56 a221oi_2_Y_023:56 0.837188349
57 a221oi_2_Y_023:57 0.837188349
58 a221oi_2_Y_023:58 0.837188349
59 a221oi_2_Y_023:59 1.11625113
60 a221oi_2_Y_023:60 0.697656957
61 a221oi_2_Y_023:61 0.697656957
62 a221oi_2_Y_023:62 0.348828479
63 a221oi_2_Y_023:63 0.697656957
64 a221oi_2_Y_023:64 0.697656957
65 a221oi_2_Y_023:65 0.348828479
*RES
1 u0:Y a221oi_2_Y_023:1 0
2 a221oi_2_Y_023:1 a221oi_2_Y_023:2 718.911041
3 a221oi_2_Y_023:2 a221oi_2_Y_023:3 718.911041
4 a221oi_2_Y_023:3 a221oi_2_Y_023:4 718.911041
5 a221oi_2_Y_023:4 a221oi_2_Y_023:5 718.911041
6 a221oi_2_Y_023:5 a221oi_2_Y_023:6 718.911041
7 a221oi_2_Y_023:6 a221oi_2_Y_023:7 718.911041
8 a221oi_2_Y_023:7 a221oi_2_Y_023:8 718.911041
9 a221oi_2_Y_023:8 a221oi_2_Y_023:9 718.911041
10 a221oi_2_Y_023:9 a221oi_2_Y_023:10 718.911041
11 a221oi_2_Y_023:10 a221oi_2_Y_023:11 718.911041
12 a221oi_2_Y_023:11 a221oi_2_Y_023:12 718.911041
13 a221oi_2_Y_023:12 a221oi_2_Y_023:13 718.911041
14 a221oi_2_Y_023:13 a221oi_2_Y_023:14 718.911041
15 a221oi_2_Y_023:14 a221oi_2_Y_023:15 718.911041
16 a221oi_2_Y_023:15 a221oi_2_Y_023:16 718.911041
17 a221oi_2_Y_023:16 a221oi_2_Y_023:17 718.911041
18 a221oi_2_Y_023:17 a221oi_2_Y_023:18 718.911041
19 a221oi_2_Y_023:18 a221oi_2_Y_023:19 718.911041
20 a221oi_2_Y_023:19 a221oi_2_Y_023:20 718.911041
21 a221oi_2_Y_023:20 a221oi_2_Y_023:21 718.911041
22 a221oi_2_Y_023:21 a221oi_2_Y_023:22 599.092534
23 a221oi_2_Y_023:22 a221oi_2_Y_023:23 599.092534
24 a221oi_2_Y_023:23 a221oi_2_Y_023:24 599.092534
25 a221oi_2_Y_023:24 u1:A 0
26 a221oi_2_Y_023:21 a221oi_2_Y_023:25 599.092534
27 a221oi_2_Y_023:25 a221oi_2_Y_023:26 599.092534
28 a221oi_2_Y_023:26 a221oi_2_Y_023:27 599.092534
29 a221oi_2_Y_023:27 u2:A 0
30 a221oi_2_Y_023:16 a221oi_2_Y_023:28 718.911041
31 a221oi_2_Y_023:28 a221oi_2_Y_023:29 718.911041
32 a221oi_2_Y_023:29 a221oi_2_Y_023:30 718.911041
33 a221oi_2_Y_023:30 a221oi_2_Y_023:31 718.911041
34 a221oi_2_Y_023:31 a221oi_2_Y_023:32 718.911041
35 a221oi_2_Y_023:32 a221oi_2_Y_023:33 599.092534
36 a221oi_2_Y_023:33 a221oi_2_Y_023:34 599.092534
37 a221oi_2_Y_023:34 a221oi_2_Y_023:35 599.092534
38 a221oi_2_Y_023:35 u3:A 0
39 a221oi_2_Y_023:32 a221oi_2_Y_023:36 599.092534
40 a221oi_2_Y_023:36 a221oi_2_Y_023:37 599.092534
41 a221oi_2_Y_023:37 a221oi_2_Y_023:38 599.092534
42 a221oi_2_Y_023:38 u4:B 0
43 a221oi_2_Y_023:11 a221oi_2_Y_023:39 718.911041
44 a221oi_2_Y_023:39 a221oi_2_Y_023:40 718.911041
45 a221oi_2_Y_023:40 a221oi_2_Y_023:41 718.911041
46 a221oi_2_Y_023:41 a221oi_2_Y_023:42 718.911041
47 a221oi_2_Y_023:42 a221oi_2_Y_023:43 718.911041
48 a221oi_2_Y_023:43 a221oi_2_Y_023:44 718.911041
49 a221oi_2_Y_023:44 a221oi_2_Y_023:45 718.911041
50 a221oi_2_Y_023:45 a221oi_2_Y_023:46 718.911041
51 a221oi_2_Y_023:46 a221oi_2_Y_023:47 718.911041
52 a221oi_2_Y_023:47 a221oi_2_Y_023:48 718.911041
53 a221oi_2_Y_023:48 a221oi_2_Y_023:49 599.092534
54 a221oi_2_Y_023:49 a221oi_2_Y_023:50 599.092534
55 a221oi_2_Y_023:50 a221oi_2_Y_023:51 599.092534
56 a221oi_2_Y_023:51 u5:B 0
57 a221oi_2_Y_023:48 a221oi_2_Y_023:52 599.092534
58 a221oi_2_Y_023:52 a221oi_2_Y_023:53 599.092534
59 a221oi_2_Y_023:53 a221oi_2_Y_023:54 599.092534
60 a221oi_2_Y_023:54 u6:A 0
61 a221oi_2_Y_023:43 a221oi_2_Y_023:55 718.911041
62 a221oi_2_Y_023:55 a221oi_2_Y_023:56 718.911041
63 a221oi_2_Y_023:56 a221oi_2_Y_023:57 718.911041
64 a221oi_2_Y_023:57 a221oi_2_Y_023:58 718.911041
65 a221oi_2_Y_023:58 a221oi_2_Y_023:59 718.911041
66 a221oi_2_Y_023:59 a221oi_2_Y_023:60 599.092534
67 a221oi_2_Y_023:60 a221oi_2_Y_023:61 599.092534
68 a221oi_2_Y_023:61 a221oi_2_Y_023:62 599.092534
69 a221oi_2_Y_023:62 u7:B 0
70 a221oi_2_Y_023:59 a221oi_2_Y_023:63 599.092534
71 a221oi_2_Y_023:63 a221oi_2_Y_023:64 599.092534
72 a221oi_2_Y_023:64 a221oi_2_Y_023:65 599.092534
73 a221oi_2_Y_023:65 u8:A 0
*END
