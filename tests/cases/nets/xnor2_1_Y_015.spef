// Written by abceff nets -seed 1
// Case net xnor2_1_Y_015: xnor2_1 Y driving a star of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_015"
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

*D_NET xnor2_1_Y_015 54.7698478
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 xnor2_1_Y_015:1 0.434681332
2 xnor2_1_Y_015:2 0.869362664
3 xnor2_1_Y_015:3 0.869362664
4 xnor2_1_Y_015:4 0.869362664
5 xnor2_1_Y_015:5 0.869362664
6 xnor2_1_Y_015:6 0.869362664
7 xnor2_1_Y_015:7 0.869362664
8 xnor2_1_Y_015:8 0.869362664
9 xnor2_1_Y_015:9 0.869362664
10 xnor2_1_Y_015:10 0.869362664
11 xnor2_1_Y_015:11 0.869362664
12 xnor2_1_Y_015:12 0.869362664
13 xnor2_1_Y_015:13 0.869362664
14 xnor2_1_Y_015:14 0.869362664
15 xnor2_1_Y_015:15 0.869362664
16 xnor2_1_Y_015:16 0.869362664
17 xnor2_1_Y_015:17 0.869362664
18 xnor2_1_Y_015:18 0.869362664
19 xnor2_1_Y_015:19 0.869362664
20 xnor2_1_Y_015:20 0.869362664
21 xnor2_1_Y_015:21 0.869362664
22 xnor2_1_Y_015:22 0.869362664
23 xnor2_1_Y_015:23 0.869362664
24 xnor2_1_Y_015:24 0.869362664
25 xnor2_1_Y_015:25 0.869362664
26 xnor2_1_Y_015:26 0.869362664
27 xnor2_1_Y_015:27 0.869362664
28 xnor2_1_Y_015:28 0.869362664
29 xnor2_1_Y_015:29 0.869362664
30 xnor2_1_Y_015:30 0.869362664
31 xnor2_1_Y_015:31 0.869362664
32 xnor2_1_Y_015:32 0.869362664
33 xnor2_1_Y_015:33 0.869362664
34 xnor2_1_Y_015:34 0.869362664
35 xnor2_1_Y_015:35 0.869362664
36 xnor2_1_Y_015:36 0.869362664
37 xnor2_1_Y_015:37 0.869362664
38 xnor2_1_Y_015:38 0.869362664
39 xnor2_1_Y_015:39 0.869362664
40 xnor2_1_Y_015:40 0.869362664
41 xnor2_1_Y_015:41 0.869362664
42 xnor2_1_Y_015:42 0.869362664
43 xnor2_1_Y_015:43 0.869362664
44 xnor2_1_Y_015:44 0.869362664
45 xnor2_1_Y_015:45 0.869362664
46 xnor2_1_Y_015:46 0.869362664
47 xnor2_1_Y_015:47 0.869362664
48 xnor2_1_Y_015:48 0.869362664
49 xnor2_1_Y_015:49 0.869362664
50 xnor2_1_Y_015:50 0.869362664
51 xnor2_1_Y_015:51 0.869362664
52 xnor2_1_Y_015:52 0.869362664
53 xnor2_1_Y_015:53 0.869362664
54 xnor2_1_Y_015:54 0.869362664
55 xnor2_1_Y_015:55 0.869362664
56 xnor2_1_Y_015:56 0.869362664
57 xnor2_1_Y_015:57 0.869362664
58 xnor2_1_Y_015:58 0.869362664
59 xnor2_1_Y_015:59 0.869362664
60 xnor2_1_Y_015:60 0.869362664
61 xnor2_1_Y_015:61 0.869362664
62 xnor2_1_Y_015:62 0.869362664
63 xnor2_1_Y_015:63 0.869362664
64 xnor2_1_Y_015:64 0.434681332
*RES
1 u0:Y xnor2_1_Y_015:1 0
2 xnor2_1_Y_015:1 xnor2_1_Y_015:2 746.539794
3 xnor2_1_Y_015:2 xnor2_1_Y_015:3 746.539794
4 xnor2_1_Y_015:3 xnor2_1_Y_015:4 746.539794
5 xnor2_1_Y_015:4 xnor2_1_Y_015:5 746.539794
6 xnor2_1_Y_015:5 xnor2_1_Y_015:6 746.539794
7 xnor2_1_Y_015:6 xnor2_1_Y_015:7 746.539794
8 xnor2_1_Y_015:7 xnor2_1_Y_015:8 746.539794
9 xnor2_1_Y_015:8 xnor2_1_Y_015:9 746.539794
10 xnor2_1_Y_015:9 xnor2_1_Y_015:10 746.539794
11 xnor2_1_Y_015:10 xnor2_1_Y_015:11 746.539794
12 xnor2_1_Y_015:11 xnor2_1_Y_015:12 746.539794
13 xnor2_1_Y_015:12 xnor2_1_Y_015:13 746.539794
14 xnor2_1_Y_015:13 xnor2_1_Y_015:14 746.539794
15 xnor2_1_Y_015:14 xnor2_1_Y_015:15 746.539794
16 xnor2_1_Y_015:15 xnor2_1_Y_015:16 746.539794
17 xnor2_1_Y_015:16 xnor2_1_Y_015:17 746.539794
18 xnor2_1_Y_015:17 xnor2_1_Y_015:18 746.539794
19 xnor2_1_Y_015:18 xnor2_1_Y_015:19 746.539794
20 xnor2_1_Y_015:19 xnor2_1_Y_015:20 746.539794
21 xnor2_1_Y_015:20 xnor2_1_Y_015:21 746.539794
22 xnor2_1_Y_015:21 xnor2_1_Y_015:22 746.539794
23 xnor2_1_Y_015:22 xnor2_1_Y_015:23 746.539794
24 xnor2_1_Y_015:23 xnor2_1_Y_015:24 746.539794
25 xnor2_1_Y_015:24 xnor2_1_Y_015:25 746.539794
26 xnor2_1_Y_015:25 xnor2_1_Y_015:26 746.539794
27 xnor2_1_Y_015:26 xnor2_1_Y_015:27 746.539794
28 xnor2_1_Y_015:27 xnor2_1_Y_015:28 746.539794
29 xnor2_1_Y_015:28 xnor2_1_Y_015:29 746.539794
30 xnor2_1_Y_015:29 xnor2_1_Y_015:30 746.539794
31 xnor2_1_Y_015:30 xnor2_1_Y_015:31 746.539794
32 xnor2_1_Y_015:31 xnor2_1_Y_015:32 746.539794
33 xnor2_1_Y_015:32 xnor2_1_Y_015:33 746.539794
34 xnor2_1_Y_015:33 xnor2_1_Y_015:34 746.539794
35 xnor2_1_Y_015:34 xnor2_1_Y_015:35 746.539794
36 xnor2_1_Y_015:35 xnor2_1_Y_015:36 746.539794
37 xnor2_1_Y_015:36 xnor2_1_Y_015:37 746.539794
38 xnor2_1_Y_015:37 xnor2_1_Y_015:38 746.539794
39 xnor2_1_Y_015:38 xnor2_1_Y_015:39 746.539794
40 xnor2_1_Y_015:39 xnor2_1_Y_015:40 746.539794
41 xnor2_1_Y_015:40 xnor2_1_Y_015:41 746.539794
42 xnor2_1_Y_015:41 xnor2_1_Y_015:42 746.539794
43 xnor2_1_Y_015:42 xnor2_1_Y_015:43 746.539794
44 xnor2_1_Y_015:43 xnor2_1_Y_015:44 746.539794
45 xnor2_1_Y_015:44 xnor2_1_Y_015:45 746.539794
46 xnor2_1_Y_015:45 xnor2_1_Y_015:46 746.539794
47 xnor2_1_Y_015:46 xnor2_1_Y_015:47 746.539794
48 xnor2_1_Y_015:47 xnor2_1_Y_015:48 746.539794
49 xnor2_1_Y_015:48 xnor2_1_Y_015:49 746.539794
50 xnor2_1_Y_015:49 xnor2_1_Y_015:50 746.539794
51 xnor2_1_Y_015:50 xnor2_1_Y_015:51 746.539794
52 xnor2_1_Y_015:51 xnor2_1_Y_015:52 746.539794
53 xnor2_1_Y_015:52 xnor2_1_Y_015:53 746.539794
54 xnor2_1_Y_015:53 xnor2_1_Y_015:54 746.539794
55 xnor2_1_Y_015:54 xnor2_1_Y_015:55 746.539794
56 xnor2_1_Y_015:55 xnor2_1_Y_015:56 746.539794
57 xnor2_1_Y_015:56 xnor2_1_Y_015:57 746.539794
58 xnor2_1_Y_015:57 xnor2_1_Y_015:58 746.539794
59 xnor2_1_Y_015:58 xnor2_1_Y_015:59 746.539794
60 xnor2_1_Y_015:59 xnor2_1_Y_015:60 746.539794
61 xnor2_1_Y_015:60 xnor2_1_Y_015:61 746.539794
62 xnor2_1_Y_015:61 xnor2_1_Y_015:62 746.539794
63 xnor2_1_Y_015:62 xnor2_1_Y_015:63 746.539794
64 xnor2_1_Y_015:63 xnor2_1_Y_015:64 746.539794
65 xnor2_1_Y_015:64 u1:A 0
*END
