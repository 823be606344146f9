// Written by abceff nets -seed 1
// Case net a221oi_2_Y_021: a221oi_2 Y driving a star of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_021"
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

*D_NET a221oi_2_Y_021 56.8183876
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand3_1
*CAP
1 a221oi_2_Y_021:1 1.67112905
2 a221oi_2_Y_021:2 0.835564523
3 a221oi_2_Y_021:3 0.835564523
4 a221oi_2_Y_021:4 0.835564523
5 a221oi_2_Y_021:5 0.835564523
6 a221oi_2_Y_021:6 0.835564523
7 a221oi_2_Y_021:7 0.835564523
8 a221oi_2_Y_021:8 0.835564523
9 a221oi_2_Y_021:9 0.835564523
10 a221oi_2_Y_021:10 0.835564523
11 a221oi_2_Y_021:11 0.835564523
12 a221oi_2_Y_021:12 0.835564523
13 a221oi_2_Y_021:13 0.835564523
14 a221oi_2_Y_021:14 0.835564523
15 a221oi_2_Y_021:15 0.835564523
16 a221oi_2_Y_021:16 0.835564523
17 a221oi_2_Y_021:17 0.835564523
18 a221oi_2_Y_021:18 0.417782262
19 a221oi_2_Y_021:19 0.835564523
20 a221oi_2_Y_021:20 0.835564523
21 a221oi_2_Y_021:21 0.835564523
22 a221oi_2_Y_021:22 0.835564523
23 a221oi_2_Y_021:23 0.835564523
24 a221oi_2_Y_021:24 0.835564523
25 a221oi_2_Y_021:25 0.835564523
26 a221oi_2_Y_021:26 0.835564523
27 a221oi_2_Y_021:27 0.835564523
28 a221oi_2_Y_021:28 0.835564523
29 a221oi_2_Y_021:29 0.835564523
30 a221oi_2_Y_021:30 0.835564523
31 a221oi_2_Y_021:31 0.835564523
32 a221oi_2_Y_021:32 0.835564523
33 a221oi_2_Y_021:33 0.835564523
34 a221oi_2_Y_021:34 0.835564523
35 a221oi_2_Y_021:35 0.417782262
36 a221oi_2_Y_021:36 0.835564523
37 a221oi_2_Y_021:37 0.835564523
38 a221oi_2_Y_021:38 0.835564523
39 a221oi_2_Y_021:39 0.835564523
40 a221oi_2_Y_021:40 0.835564523
41 a221oi_2_Y_021:41 0.835564523
42 a221oi_2_Y_021:42 0.835564523
43 a221oi_2_Y_021:43 0.835564523
44 a221oi_2_Y_021:44 0.835564523
45 a221oi_2_Y_021:45 0.835564523
46 a221oi_2_Y_021:46 0.835564523
47 a221oi_2_Y_021:47 0.835564523
48 a221oi_2_Y_021:48 0.835564523
49 a221oi_2_Y_021:49 0.835564523
50 a221oi_2_Y_021:50 0.835564523
51 a221oi_2_Y_021:51 0.835564523
52 a221oi_2_Y_021:52 0.417782262
53 a221oi_2_Y_021:53 0.835564523
54 a221oi_2_Y_021:54 0.835564523
55 a221oi_2_Y_021:55 0.835564523
56 a221oi_2_Y_021:56 0.835564523
57 a221oi_2_Y_021:57 0.835564523
58 a221oi_2_Y_021:58 0.835564523
59 a221oi_2_Y_021:59 0.835564523
60 a221oi_2_Y_021:60 0.835564523
61 a221oi_2_Y_021:61 0.835564523
62 a221oi_2_Y_021:62 0.835564523
63 a221oi_2_Y_021:63 0.835564523
64 a221oi_2_Y_021:64 0.835564523
65 a221oi_2_Y_021:65 0.835564523
66 a221oi_2_Y_021:66 0.835564523
67 a221oi_2_Y_021:67 0.835564523
68 a221oi_2_Y_021:68 0.835564523
69 a221oi_2_Y_021:69 0.417782262
*RES
1 u0:Y a221oi_2_Y_021:1 0
2 a221oi_2_Y_021:1 a221oi_2_Y_021:2 717.516628
3 a221oi_2_Y_021:2 a221oi_2_Y_021:3 717.516628
4 a221oi_2_Y_021:3 a221oi_2_Y_021:4 717.516628
5 a221oi_2_Y_021:4 a221oi_2_Y_021:5 717.516628
6 a221oi_2_Y_021:5 a221oi_2_Y_021:6 717.516628
7 a221oi_2_Y_021:6 a221oi_2_Y_021:7 717.516628
8 a221oi_2_Y_021:7 a221oi_2_Y_021:8 717.516628
9 a221oi_2_Y_021:8 a221oi_2_Y_021:9 717.516628
10 a221oi_2_Y_021:9 a221oi_2_Y_021:10 717.516628
11 a221oi_2_Y_021:10 a221oi_2_Y_021:11 717.516628
12 a221oi_2_Y_021:11 a221oi_2_Y_021:12 717.516628
13 a221oi_2_Y_021:12 a221oi_2_Y_021:13 717.516628
14 a221oi_2_Y_021:13 a221oi_2_Y_021:14 717.516628
15 a221oi_2_Y_021:14 a221oi_2_Y_021:15 717.516628
16 a221oi_2_Y_021:15 a221oi_2_Y_021:16 717.516628
17 a221oi_2_Y_021:16 a221oi_2_Y_021:17 717.516628
18 a221oi_2_Y_021:17 a221oi_2_Y_021:18 717.516628
19 a221oi_2_Y_021:18 u1:B 0
20 a221oi_2_Y_021:1 a221oi_2_Y_021:19 717.516628
21 a221oi_2_Y_021:19 a221oi_2_Y_021:20 717.516628
22 a221oi_2_Y_021:20 a221oi_2_Y_021:21 717.516628
23 a221oi_2_Y_021:21 a221oi_2_Y_021:22 717.516628
24 a221oi_2_Y_021:22 a221oi_2_Y_021:23 717.516628
25 a221oi_2_Y_021:23 a221oi_2_Y_021:24 717.516628
26 a221oi_2_Y_021:24 a221oi_2_Y_021:25 717.516628
27 a221oi_2_Y_021:25 a221oi_2_Y_021:26 717.516628
28 a221oi_2_Y_021:26 a221oi_2_Y_021:27 717.516628
29 a221oi_2_Y_021:27 a221oi_2_Y_021:28 717.516628
30 a221oi_2_Y_021:28 a221oi_2_Y_021:29 717.516628
31 a221oi_2_Y_021:29 a221oi_2_Y_021:30 717.516628
32 a221oi_2_Y_021:30 a221oi_2_Y_021:31 717.516628
33 a221oi_2_Y_021:31 a221oi_2_Y_021:32 717.516628
34 a221oi_2_Y_021:32 a221oi_2_Y_021:33 717.516628
35 a221oi_2_Y_021:33 a221oi_2_Y_021:34 717.516628
36 a221oi_2_Y_021:34 a221oi_2_Y_021:35 717.516628
37 a221oi_2_Y_021:35 u2:B 0
38 a221oi_2_Y_021:1 a221oi_2_Y_021:36 717.516628
39 a221oi_2_Y_021:36 a221oi_2_Y_021:37 717.516628
40 a221oi_2_Y_021:37 a221oi_2_Y_021:38 717.516628
41 a221oi_2_Y_021:38 a221oi_2_Y_021:39 717.516628
42 a221oi_2_Y_021:39 a221oi_2_Y_021:40 717.516628
43 a221oi_2_Y_021:40 a221oi_2_Y_021:41 717.516628
44 a221oi_2_Y_021:41 a221oi_2_Y_021:42 717.516628
45 a221oi_2_Y_021:42 a221oi_2_Y_021:43 717.516628
46 a221oi_2_Y_021:43 a221oi_2_Y_021:44 717.516628
47 a221oi_2_Y_021:44 a221oi_2_Y_021:45 717.516628
48 a221oi_2_Y_021:45 a221oi_2_Y_021:46 717.516628
49 a221oi_2_Y_021:46 a221oi_2_Y_021:47 717.516628
50 a221oi_2_Y_021:47 a221oi_2_Y_021:48 717.516628
51 a221oi_2_Y_021:48 a221oi_2_Y_021:49 717.516628
52 a221oi_2_Y_021:49 a221oi_2_Y_021:50 717.516628
53 a221oi_2_Y_021:50 a221oi_2_Y_021:51 717.516628
54 a221oi_2_Y_021:51 a221oi_2_Y_021:52 717.516628
55 a221oi_2_Y_021:52 u3:B 0
56 a221oi_2_Y_021:1 a221oi_2_Y_021:53 717.516628
57 a221oi_2_Y_021:53 a221oi_2_Y_021:54 717.516628
58 a221oi_2_Y_021:54 a221oi_2_Y_021:55 717.516628
59 a221oi_2_Y_021:55 a221oi_2_Y_021:56 717.516628
60 a221oi_2_Y_021:56 a221oi_2_Y_021:57 717.516628
61 a221oi_2_Y_021:57 a221oi_2_Y_021:58 717.516628
62 a221oi_2_Y_021:58 a221oi_2_Y_021:59 717.516628
63 a221oi_2_Y_021:59 a221oi_2_Y_021:60 717.516628
64 a221oi_2_Y_021:60 a221oi_2_Y_021:61 717.516628
65 a221oi_2_Y_021:61 a221oi_2_Y_021:62 717.516628
66 a221oi_2_Y_021:62 a221oi_2_Y_021:63 717.516628
67 a221oi_2_Y_021:63 a221oi_2_Y_021:64 717.516628
68 a221oi_2_Y_021:64 a221oi_2_Y_021:65 717.516628
69 a221oi_2_Y_021:65 a221oi_2_Y_021:66 717.516628
70 a221oi_2_Y_021:66 a221oi_2_Y_021:67 717.516628
71 a221oi_2_Y_021:67 a221oi_2_Y_021:68 717.516628
72 a221oi_2_Y_021:68 a221oi_2_Y_021:69 717.516628
73 a221oi_2_Y_021:69 u4:A 0
*END
