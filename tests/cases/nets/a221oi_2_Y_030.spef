// Written by abceff nets -seed 1
// Case net a221oi_2_Y_030: a221oi_2 Y driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_030"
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

*D_NET a221oi_2_Y_030 51.7013358
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_030:1 0.430844465
2 a221oi_2_Y_030:2 0.86168893
3 a221oi_2_Y_030:3 0.86168893
4 a221oi_2_Y_030:4 0.86168893
5 a221oi_2_Y_030:5 0.86168893
6 a221oi_2_Y_030:6 0.86168893
7 a221oi_2_Y_030:7 0.86168893
8 a221oi_2_Y_030:8 0.86168893
9 a221oi_2_Y_030:9 0.86168893
10 a221oi_2_Y_030:10 0.86168893
11 a221oi_2_Y_030:11 0.86168893
12 a221oi_2_Y_030:12 0.86168893
13 a221oi_2_Y_030:13 0.86168893
14 a221oi_2_Y_030:14 0.86168893
15 a221oi_2_Y_030:15 0.86168893
16 a221oi_2_Y_030:16 0.86168893
17 a221oi_2_Y_030:17 0.86168893
18 a221oi_2_Y_030:18 0.86168893
19 a221oi_2_Y_030:19 0.86168893
20 a221oi_2_Y_030:20 0.86168893
21 a221oi_2_Y_030:21 0.86168893
22 a221oi_2_Y_030:22 0.86168893
23 a221oi_2_Y_030:23 0.86168893
24 a221oi_2_Y_030:24 0.86168893
25 a221oi_2_Y_030:25 0.86168893
26 a221oi_2_Y_030:26 0.86168893
27 a221oi_2_Y_030:27 0.86168893
28 a221oi_2_Y_030:28 0.86168893
29 a221oi_2_Y_030:29 0.86168893
30 a221oi_2_Y_030:30 0.86168893
31 a221oi_2_Y_030:31 0.86168893
32 a221oi_2_Y_030:32 0.86168893
33 a221oi_2_Y_030:33 0.86168893
34 a221oi_2_Y_030:34 0.86168893
35 a221oi_2_Y_030:35 0.86168893
36 a221oi_2_Y_030:36 0.86168893
37 a221oi_2_Y_030:37 0.86168893
38 a221oi_2_Y_030:38 0.86168893
39 a221oi_2_Y_030:39 0.86168893
40 a221oi_2_Y_030:40 0.86168893
41 a221oi_2_Y_030:41 0.86168893
42 a221oi_2_Y_030:42 0.86168893
43 a221oi_2_Y_030:43 0.86168893
44 a221oi_2_Y_030:44 0.86168893
45 a221oi_2_Y_030:45 0.86168893
46 a221oi_2_Y_030:46 0.86168893
47 a221oi_2_Y_030:47 0.86168893
48 a221oi_2_Y_030:48 0.86168893
49 a221oi_2_Y_030:49 0.86168893
50 a221oi_2_Y_030:50 0.86168893
51 a221oi_2_Y_030:51 0.86168893
52 a221oi_2_Y_030:52 0.86168893
53 a221oi_2_Y_030:53 0.86168893
54 a221oi_2_Y_030:54 0.86168893
55 a221oi_2_Y_030:55 0.86168893
56 a221oi_2_Y_030:56 0.86168893
57 a221oi_2_Y_030:57 0.86168893
58 a221oi_2_Y_030:58 0.86168893
59 a221oi_2_Y_030:59 0.86168893
60 a221oi_2_Y_030:60 0.86168893
61 a221oi_2_Y_030:61 0.430844465
*RES
1 u0:Y a221oi_2_Y_030:1 0
2 a221oi_2_Y_030:1 a221oi_2_Y_030:2 739.950199
3 a221oi_2_Y_030:2 a221oi_2_Y_030:3 739.950199
4 a221oi_2_Y_030:3 a221oi_2_Y_030:4 739.950199
5 a221oi_2_Y_030:4 a221oi_2_Y_030:5 739.950199
6 a221oi_2_Y_030:5 a221oi_2_Y_030:6 739.950199
7 a221oi_2_Y_030:6 a221oi_2_Y_030:7 739.950199
8 a221oi_2_Y_030:7 a221oi_2_Y_030:8 739.950199
9 a221oi_2_Y_030:8 a221oi_2_Y_030:9 739.950199
10 a221oi_2_Y_030:9 a221oi_2_Y_030:10 739.950199
11 a221oi_2_Y_030:10 a221oi_2_Y_030:11 739.950199
12 a221oi_2_Y_030:11 a221oi_2_Y_030:12 739.950199
13 a221oi_2_Y_030:12 a221oi_2_Y_030:13 739.950199
14 a221oi_2_Y_030:13 a221oi_2_Y_030:14 739.950199
15 a221oi_2_Y_030:14 a221oi_2_Y_030:15 739.950199
16 a221oi_2_Y_030:15 a221oi_2_Y_030:16 739.950199
17 a221oi_2_Y_030:16 a221oi_2_Y_030:17 739.950199
18 a221oi_2_Y_030:17 a221oi_2_Y_030:18 739.950199
19 a221oi_2_Y_030:18 a221oi_2_Y_030:19 739.950199
20 a221oi_2_Y_030:19 a221oi_2_Y_030:20 739.950199
21 a221oi_2_Y_030:20 a221oi_2_Y_030:21 739.950199
22 a221oi_2_Y_030:21 a221oi_2_Y_030:22 739.950199
23 a221oi_2_Y_030:22 a221oi_2_Y_030:23 739.950199
24 a221oi_2_Y_030:23 a221oi_2_Y_030:24 739.950199
25 a221oi_2_Y_030:24 a221oi_2_Y_030:25 739.950199
26 a221oi_2_Y_030:25 a221oi_2_Y_030:26 739.950199
27 a221oi_2_Y_030:26 a221oi_2_Y_030:27 739.950199
28 a221oi_2_Y_030:27 a221oi_2_Y_030:28 739.950199
29 a221oi_2_Y_030:28 a221oi_2_Y_030:29 739.950199
30 a221oi_2_Y_030:29 a221oi_2_Y_030:30 739.950199
31 a221oi_2_Y_030:30 a221oi_2_Y_030:31 739.950199
32 a221oi_2_Y_030:31 u1:B 0
33 a221oi_2_Y_030:31 a221oi_2_Y_030:32 739.950199
34 a221oi_2_Y_030:32 a221oi_2_Y_030:33 739.950199
35 a221oi_2_Y_030:33 a221oi_2_Y_030:34 739.950199
36 a221oi_2_Y_030:34 a221oi_2_Y_030:35 739.950199
37 a221oi_2_Y_030:35 a221oi_2_Y_030:36 739.950199
38 a221oi_2_Y_030:36 a221oi_2_Y_030:37 739.950199
39 a221oi_2_Y_030:37 a221oi_2_Y_030:38 739.950199
40 a221oi_2_Y_030:38 a221oi_2_Y_030:39 739.950199
41 a221oi_2_Y_030:39 a221oi_2_Y_030:40 739.950199
42 a221oi_2_Y_030:40 a221oi_2_Y_030:41 739.950199
43 a221oi_2_Y_030:41 a221oi_2_Y_030:42 739.950199
44 a221oi_2_Y_030:42 a221oi_2_Y_030:43 739.950199
45 a221oi_2_Y_030:43 a221oi_2_Y_030:44 739.950199
46 a221oi_2_Y_030:44 a221oi_2_Y_030:45 739.950199
47 a221oi_2_Y_030:45 a221oi_2_Y_030:46 739.950199
48 a221oi_2_Y_030:46 a221oi_2_Y_030:47 739.950199
49 a221oi_2_Y_030:47 a221oi_2_Y_030:48 739.950199
50 a221oi_2_Y_030:48 a221oi_2_Y_030:49 739.950199
51 a221oi_2_Y_030:49 a221oi_2_Y_030:50 739.950199
52 a221oi_2_Y_030:50 a221oi_2_Y_030:51 739.950199
53 a221oi_2_Y_030:51 a221oi_2_Y_030:52 739.950199
54 a221oi_2_Y_030:52 a221oi_2_Y_030:53 739.950199
55 a221oi_2_Y_030:53 a221oi_2_Y_030:54 739.950199
56 a221oi_2_Y_030:54 a221oi_2_Y_030:55 739.950199
57 a221oi_2_Y_030:55 a221oi_2_Y_030:56 739.950199
58 a221oi_2_Y_030:56 a221oi_2_Y_030:57 739.950199
59 a221oi_2_Y_030:57 a221oi_2_Y_030:58 739.950199
60 a221oi_2_Y_030:58 a221oi_2_Y_030:59 739.950199
61 a221oi_2_Y_030:59 a221oi_2_Y_030:60 739.950199
62 a221oi_2_Y_030:60 a221oi_2_Y_030:61 739.950199
63 a221oi_2_Y_030:61 u2:B 0
*END
