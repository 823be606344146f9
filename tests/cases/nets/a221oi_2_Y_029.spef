// Written by abceff nets -seed 1
// Case net a221oi_2_Y_029: a221oi_2 Y driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_029"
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

*D_NET a221oi_2_Y_029 51.5546269
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_029:1 0.42962189
2 a221oi_2_Y_029:2 0.859243781
3 a221oi_2_Y_029:3 0.859243781
4 a221oi_2_Y_029:4 0.859243781
5 a221oi_2_Y_029:5 0.859243781
6 a221oi_2_Y_029:6 0.859243781
7 a221oi_2_Y_029:7 0.859243781
8 a221oi_2_Y_029:8 0.859243781
9 a221oi_2_Y_029:9 0.859243781
10 a221oi_2_Y_029:10 0.859243781
11 a221oi_2_Y_029:11 0.859243781
12 a221oi_2_Y_029:12 0.859243781
13 a221oi_2_Y_029:13 0.859243781
14 a221oi_2_Y_029:14 0.859243781
15 a221oi_2_Y_029:15 0.859243781
16 a221oi_2_Y_029:16 0.859243781
17 a221oi_2_Y_029:17 0.859243781
18 a221oi_2_Y_029:18 0.859243781
19 a221oi_2_Y_029:19 0.859243781
20 a221oi_2_Y_029:20 0.859243781
21 a221oi_2_Y_029:21 0.859243781
22 a221oi_2_Y_029:22 0.859243781
23 a221oi_2_Y_029:23 0.859243781
24 a221oi_2_Y_029:24 0.859243781
25 a221oi_2_Y_029:25 0.859243781
26 a221oi_2_Y_029:26 0.859243781
27 a221oi_2_Y_029:27 0.859243781
28 a221oi_2_Y_029:28 0.859243781
29 a221oi_2_Y_029:29 0.859243781
30 a221oi_2_Y_029:30 0.859243781
31 a221oi_2_Y_029:31 1.28886567
32 a221oi_2_Y_029:32 0.859243781
33 a221oi_2_Y_029:33 0.859243781
34 a221oi_2_Y_029:34 0.859243781
35 a221oi_2_Y_029:35 0.859243781
36 a221oi_2_Y_029:36 0.859243781
37 a221oi_2_Y_029:37 0.859243781
38 a221oi_2_Y_029:38 0.859243781
39 a221oi_2_Y_029:39 0.859243781
40 a221oi_2_Y_029:40 0.859243781
41 a221oi_2_Y_029:41 0.859243781
42 a221oi_2_Y_029:42 0.859243781
43 a221oi_2_Y_029:43 0.859243781
44 a221oi_2_Y_029:44 0.859243781
45 a221oi_2_Y_029:45 0.859243781
46 a221oi_2_Y_029:46 0.42962189
47 a221oi_2_Y_029:47 0.859243781
48 a221oi_2_Y_029:48 0.859243781
49 a221oi_2_Y_029:49 0.859243781
50 a221oi_2_Y_029:50 0.859243781
51 a221oi_2_Y_029:51 0.859243781
52 a221oi_2_Y_029:52 0.859243781
53 a221oi_2_Y_029:53 0.859243781
54 a221oi_2_Y_029:54 0.859243781
55 a221oi_2_Y_029:55 0.859243781
56 a221oi_2_Y_029:56 0.859243781
57 a221oi_2_Y_029:57 0.859243781
58 a221oi_2_Y_029:58 0.859243781
59 a221oi_2_Y_029:59 0.859243781
60 a221oi_2_Y_029:60 0.859243781
61 a221oi_2_Y_029:61 0.42962189
*RES
1 u0:Y a221oi_2_Y_029:1 0
2 a221oi_2_Y_029:1 a221oi_2_Y_029:2 737.850499
3 a221oi_2_Y_029:2 a221oi_2_Y_029:3 737.850499
4 a221oi_2_Y_029:3 a221oi_2_Y_029:4 737.850499
5 a221oi_2_Y_029:4 a221oi_2_Y_029:5 737.850499
6 a221oi_2_Y_029:5 a221oi_2_Y_029:6 737.850499
7 a221oi_2_Y_029:6 a221oi_2_Y_029:7 737.850499
8 a221oi_2_Y_029:7 a221oi_2_Y_029:8 737.850499
9 a221oi_2_Y_029:8 a221oi_2_Y_029:9 737.850499
10 a221oi_2_Y_029:9 a221oi_2_Y_029:10 737.850499
11 a221oi_2_Y_029:10 a221oi_2_Y_029:11 737.850499
12 a221oi_2_Y_029:11 a221oi_2_Y_029:12 737.850499
13 a221oi_2_Y_029:12 a221oi_2_Y_029:13 737.850499
14 a221oi_2_Y_029:13 a221oi_2_Y_029:14 737.850499
15 a221oi_2_Y_029:14 a221oi_2_Y_029:15 737.850499
16 a221oi_2_Y_029:15 a221oi_2_Y_029:16 737.850499
17 a221oi_2_Y_029:16 a221oi_2_Y_029:17 737.850499
18 a221oi_2_Y_029:17 a221oi_2_Y_029:18 737.850499
19 a221oi_2_Y_029:18 a221oi_2_Y_029:19 737.850499
20 a221oi_2_Y_029:19 a221oi_2_Y_029:20 737.850499
21 a221oi_2_Y_029:20 a221oi_2_Y_029:21 737.850499
22 a221oi_2_Y_029:21 a221oi_2_Y_029:22 737.850499
23 a221oi_2_Y_029:22 a221oi_2_Y_029:23 737.850499
24 a221oi_2_Y_029:23 a221oi_2_Y_029:24 737.850499
25 a221oi_2_Y_029:24 a221oi_2_Y_029:25 737.850499
26 a221oi_2_Y_029:25 a221oi_2_Y_029:26 737.850499
27 a221oi_2_Y_029:26 a221oi_2_Y_029:27 737.850499
28 a221oi_2_Y_029:27 a221oi_2_Y_029:28 737.850499
29 a221oi_2_Y_029:28 a221oi_2_Y_029:29 737.850499
30 a221oi_2_Y_029:29 a221oi_2_Y_029:30 737.850499
31 a221oi_2_Y_029:30 a221oi_2_Y_029:31 737.850499
32 a221oi_2_Y_029:31 a221oi_2_Y_029:32 737.850499
33 a221oi_2_Y_029:32 a221oi_2_Y_029:33 737.850499
34 a221oi_2_Y_029:33 a221oi_2_Y_029:34 737.850499
35 a221oi_2_Y_029:34 a221oi_2_Y_029:35 737.850499
36 a221oi_2_Y_029:35 a221oi_2_Y_029:36 737.850499
37 a221oi_2_Y_029:36 a221oi_2_Y_029:37 737.850499
38 a221oi_2_Y_029:37 a221oi_2_Y_029:38 737.850499
39 a221oi_2_Y_029:38 a221oi_2_Y_029:39 737.850499
40 a221oi_2_Y_029:39 a221oi_2_Y_029:40 737.850499
41 a221oi_2_Y_029:40 a221oi_2_Y_029:41 737.850499
42 a221oi_2_Y_029:41 a221oi_2_Y_029:42 737.850499
43 a221oi_2_Y_029:42 a221oi_2_Y_029:43 737.850499
44 a221oi_2_Y_029:43 a221oi_2_Y_029:44 737.850499
45 a221oi_2_Y_029:44 a221oi_2_Y_029:45 737.850499
46 a221oi_2_Y_029:45 a221oi_2_Y_029:46 737.850499
47 a221oi_2_Y_029:46 u1:B 0
48 a221oi_2_Y_029:31 a221oi_2_Y_029:47 737.850499
49 a221oi_2_Y_029:47 a221oi_2_Y_029:48 737.850499
50 a221oi_2_Y_029:48 a221oi_2_Y_029:49 737.850499
51 a221oi_2_Y_029:49 a221oi_2_Y_029:50 737.850499
52 a221oi_2_Y_029:50 a221oi_2_Y_029:51 737.850499
53 a221oi_2_Y_029:51 a221oi_2_Y_029:52 737.850499
54 a221oi_2_Y_029:52 a221oi_2_Y_029:53 737.850499
55 a221oi_2_Y_029:53 a221oi_2_Y_029:54 737.850499
56 a221oi_2_Y_029:54 a221oi_2_Y_029:55 737.850499
57 a221oi_2_Y_029:55 a221oi_2_Y_029:56 737.850499
58 a221oi_2_Y_029:56 a221oi_2_Y_029:57 737.850499
59 a221oi_2_Y_029:57 a221oi_2_Y_029:58 737.850499
60 a221oi_2_Y_029:58 a221oi_2_Y_029:59 737.850499
61 a221oi_2_Y_029:59 a221oi_2_Y_029:60 737.850499
62 a221oi_2_Y_029:60 a221oi_2_Y_029:61 737.850499
63 a221oi_2_Y_029:61 u2:B 0
*END
