// Written by abceff nets -seed 1
// Case net a221oi_2_Y_028: a221oi_2 Y driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_028"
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

*D_NET a221oi_2_Y_028 47.0450816
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_028:1 0.435602607
2 a221oi_2_Y_028:2 0.871205215
3 a221oi_2_Y_028:3 0.871205215
4 a221oi_2_Y_028:4 0.871205215
5 a221oi_2_Y_028:5 0.871205215
6 a221oi_2_Y_028:6 0.871205215
7 a221oi_2_Y_028:7 0.871205215
8 a221oi_2_Y_028:8 0.871205215
9 a221oi_2_Y_028:9 0.871205215
10 a221oi_2_Y_028:10 0.871205215
11 a221oi_2_Y_028:11 0.871205215
12 a221oi_2_Y_028:12 0.871205215
13 a221oi_2_Y_028:13 0.871205215
14 a221oi_2_Y_028:14 0.871205215
15 a221oi_2_Y_028:15 0.871205215
16 a221oi_2_Y_028:16 0.871205215
17 a221oi_2_Y_028:17 0.871205215
18 a221oi_2_Y_028:18 0.871205215
19 a221oi_2_Y_028:19 0.871205215
20 a221oi_2_Y_028:20 0.871205215
21 a221oi_2_Y_028:21 0.871205215
22 a221oi_2_Y_028:22 0.871205215
23 a221oi_2_Y_028:23 0.871205215
24 a221oi_2_Y_028:24 0.871205215
25 a221oi_2_Y_028:25 0.871205215
26 a221oi_2_Y_028:26 0.871205215
27 a221oi_2_Y_028:27 0.871205215
28 a221oi_2_Y_028:28 0.871205215
29 a221oi_2_Y_028:29 0.871205215
30 a221oi_2_Y_028:30 0.871205215
31 a221oi_2_Y_028:31 0.871205215
32 a221oi_2_Y_028:32 0.871205215
33 a221oi_2_Y_028:33 0.871205215
34 a221oi_2_Y_028:34 0.871205215
35 a221oi_2_Y_028:35 0.871205215
36 a221oi_2_Y_028:36 0.871205215
37 a221oi_2_Y_028:37 0.871205215
38 a221oi_2_Y_028:38 0.871205215
39 a221oi_2_Y_028:39 0.871205215
40 a221oi_2_Y_028:40 0.871205215
41 a221oi_2_Y_028:41 0.871205215
42 a221oi_2_Y_028:42 0.871205215
43 a221oi_2_Y_028:43 0.871205215
44 a221oi_2_Y_028:44 0.871205215
45 a221oi_2_Y_028:45 0.871205215
46 a221oi_2_Y_028:46 0.871205215
47 a221oi_2_Y_028:47 0.871205215
48 a221oi_2_Y_028:48 0.871205215
49 a221oi_2_Y_028:49 0.871205215
50 a221oi_2_Y_028:50 0.871205215
51 a221oi_2_Y_028:51 0.871205215
52 a221oi_2_Y_028:52 0.871205215
53 a221oi_2_Y_028:53 0.871205215
54 a221oi_2_Y_028:54 0.871205215
55 a221oi_2_Y_028:55 0.435602607
*RES
1 u0:Y a221oi_2_Y_028:1 0
2 a221oi_2_Y_028:1 a221oi_2_Y_028:2 748.122031
3 a221oi_2_Y_028:2 a221oi_2_Y_028:3 748.122031
4 a221oi_2_Y_028:3 a221oi_2_Y_028:4 748.122031
5 a221oi_2_Y_028:4 a221oi_2_Y_028:5 748.122031
6 a221oi_2_Y_028:5 a221oi_2_Y_028:6 748.122031
7 a221oi_2_Y_028:6 a221oi_2_Y_028:7 748.122031
8 a221oi_2_Y_028:7 a221oi_2_Y_028:8 748.122031
9 a221oi_2_Y_028:8 a221oi_2_Y_028:9 748.122031
10 a221oi_2_Y_028:9 a221oi_2_Y_028:10 748.122031
11 a221oi_2_Y_028:10 a221oi_2_Y_028:11 748.122031
12 a221oi_2_Y_028:11 a221oi_2_Y_028:12 748.122031
13 a221oi_2_Y_028:12 a221oi_2_Y_028:13 748.122031
14 a221oi_2_Y_028:13 a221oi_2_Y_028:14 748.122031
15 a221oi_2_Y_028:14 a221oi_2_Y_028:15 748.122031
16 a221oi_2_Y_028:15 a221oi_2_Y_028:16 748.122031
17 a221oi_2_Y_028:16 a221oi_2_Y_028:17 748.122031
18 a221oi_2_Y_028:17 a221oi_2_Y_028:18 748.122031
19 a221oi_2_Y_028:18 a221oi_2_Y_028:19 748.122031
20 a221oi_2_Y_028:19 a221oi_2_Y_028:20 748.122031
21 a221oi_2_Y_028:20 a221oi_2_Y_028:21 748.122031
22 a221oi_2_Y_028:21 a221oi_2_Y_028:22 748.122031
23 a221oi_2_Y_028:22 a221oi_2_Y_028:23 748.122031
24 a221oi_2_Y_028:23 a221oi_2_Y_028:24 748.122031
25 a221oi_2_Y_028:24 a221oi_2_Y_028:25 748.122031
26 a221oi_2_Y_028:25 a221oi_2_Y_028:26 748.122031
27 a221oi_2_Y_028:26 a221oi_2_Y_028:27 748.122031
28 a221oi_2_Y_028:27 a221oi_2_Y_028:28 748.122031
29 a221oi_2_Y_028:28 u1:A 0
30 a221oi_2_Y_028:28 a221oi_2_Y_028:29 748.122031
31 a221oi_2_Y_028:29 a221oi_2_Y_028:30 748.122031
32 a221oi_2_Y_028:30 a221oi_2_Y_028:31 748.122031
33 a221oi_2_Y_028:31 a221oi_2_Y_028:32 748.122031
34 a221oi_2_Y_028:32 a221oi_2_Y_028:33 748.122031
35 a221oi_2_Y_028:33 a221oi_2_Y_028:34 748.122031
36 a221oi_2_Y_028:34 a221oi_2_Y_028:35 748.122031
37 a221oi_2_Y_028:35 a221oi_2_Y_028:36 748.122031
38 a221oi_2_Y_028:36 a221oi_2_Y_028:37 748.122031
39 a221oi_2_Y_028:37 a221oi_2_Y_028:38 748.122031
40 a221oi_2_Y_028:38 a221oi_2_Y_028:39 748.122031
41 a221oi_2_Y_028:39 a221oi_2_Y_028:40 748.122031
42 a221oi_2_Y_028:40 a221oi_2_Y_028:41 748.122031
43 a221oi_2_Y_028:41 a221oi_2_Y_028:42 748.122031
44 a221oi_2_Y_028:42 a221oi_2_Y_028:43 748.122031
45 a221oi_2_Y_028:43 a221oi_2_Y_028:44 748.122031
46 a221oi_2_Y_028:44 a221oi_2_Y_028:45 748.122031
47 a221oi_2_Y_028:45 a221oi_2_Y_028:46 748.122031
48 a221oi_2_Y_028:46 a221oi_2_Y_028:47 748.122031
49 a221oi_2_Y_028:47 a221oi_2_Y_028:48 748.122031
50 a221oi_2_Y_028:48 a221oi_2_Y_028:49 748.122031
51 a221oi_2_Y_028:49 a221oi_2_Y_028:50 748.122031
52 a221oi_2_Y_028:50 a221oi_2_Y_028:51 748.122031
53 a221oi_2_Y_028:51 a221oi_2_Y_028:52 748.122031
54 a221oi_2_Y_028:52 a221oi_2_Y_028:53 748.122031
55 a221oi_2_Y_028:53 a221oi_2_Y_028:54 748.122031
56 a221oi_2_Y_028:54 a221oi_2_Y_028:55 748.122031
57 a221oi_2_Y_028:55 u2:A 0
*END
