// Written by abceff nets -seed 1
// Case net xnor2_1_Y_017: xnor2_1 Y driving a star of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_017"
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

*D_NET xnor2_1_Y_017 58.3930769
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 xnor2_1_Y_017:1 0.858721719
2 xnor2_1_Y_017:2 0.858721719
3 xnor2_1_Y_017:3 0.858721719
4 xnor2_1_Y_017:4 0.858721719
5 xnor2_1_Y_017:5 0.858721719
6 xnor2_1_Y_017:6 0.858721719
7 xnor2_1_Y_017:7 0.858721719
8 xnor2_1_Y_017:8 0.858721719
9 xnor2_1_Y_017:9 0.858721719
10 xnor2_1_Y_017:10 0.858721719
11 xnor2_1_Y_017:11 0.858721719
12 xnor2_1_Y_017:12 0.858721719
13 xnor2_1_Y_017:13 0.858721719
14 xnor2_1_Y_017:14 0.858721719
15 xnor2_1_Y_017:15 0.858721719
16 xnor2_1_Y_017:16 0.858721719
17 xnor2_1_Y_017:17 0.858721719
18 xnor2_1_Y_017:18 0.858721719
19 xnor2_1_Y_017:19 0.858721719
20 xnor2_1_Y_017:20 0.858721719
21 xnor2_1_Y_017:21 0.858721719
22 xnor2_1_Y_017:22 0.858721719
23 xnor2_1_Y_017:23 0.858721719
24 xnor2_1_Y_017:24 0.858721719
25 xnor2_1_Y_017:25 0.858721719
26 xnor2_1_Y_017:26 0.858721719
27 xnor2_1_Y_017:27 0.858721719
28 xnor2_1_Y_017:28 0.858721719
29 xnor2_1_Y_017:29 0.858721719
30 xnor2_1_Y_017:30 0.858721719
31 xnor2_1_Y_017:31 0.858721719
32 xnor2_1_Y_017:32 0.858721719
33 xnor2_1_Y_017:33 0.858721719
34 xnor2_1_Y_017:34 0.858721719
35 xnor2_1_Y_017:35 0.429360859
36 xnor2_1_Y_017:36 0.858721719
37 xnor2_1_Y_017:37 0.858721719
38 xnor2_1_Y_017:38 0.858721719
39 xnor2_1_Y_017:39 0.858721719
40 xnor2_1_Y_017:40 0.858721719
41 xnor2_1_Y_017:41 0.858721719
42 xnor2_1_Y_017:42 0.858721719
43 xnor2_1_Y_017:43 0.858721719
44 xnor2_1_Y_017:44 0.858721719
45 xnor2_1_Y_017:45 0.858721719
46 xnor2_1_Y_017:46 0.858721719
47 xnor2_1_Y_017:47 0.858721719
48 xnor2_1_Y_017:48 0.858721719
49 xnor2_1_Y_017:49 0.858721719
50 xnor2_1_Y_017:50 0.858721719
51 xnor2_1_Y_017:51 0.858721719
52 xnor2_1_Y_017:52 0.858721719
53 xnor2_1_Y_017:53 0.858721719
54 xnor2_1_Y_017:54 0.858721719
55 xnor2_1_Y_017:55 0.858721719
56 xnor2_1_Y_017:56 0.858721719
57 xnor2_1_Y_017:57 0.858721719
58 xnor2_1_Y_017:58 0.858721719
59 xnor2_1_Y_017:59 0.858721719
60 xnor2_1_Y_017:60 0.858721719
61 xnor2_1_Y_017:61 0.858721719
62 xnor2_1_Y_017:62 0.858721719
63 xnor2_1_Y_017:63 0.858721719
64 xnor2_1_Y_017:64 0.858721719
65 xnor2_1_Y_017:65 0.858721719
66 xnor2_1_Y_017:66 0.858721719
67 xnor2_1_Y_017:67 0.858721719
68 xnor2_1_Y_017:68 0.858721719
69 xnor2_1_Y_017:69 0.429360859
*RES
1 u0:Y xnor2_1_Y_017:1 0
2 xnor2_1_Y_017:1 xnor2_1_Y_017:2 737.402193
3 xnor2_1_Y_017:2 xnor2_1_Y_017:3 737.402193
4 xnor2_1_Y_017:3 xnor2_1_Y_017:4 737.402193
5 xnor2_1_Y_017:4 xnor2_1_Y_017:5 737.402193
6 xnor2_1_Y_017:5 xnor2_1_Y_017:6 737.402193
7 xnor2_1_Y_017:6 xnor2_1_Y_017:7 737.402193
8 xnor2_1_Y_017:7 xnor2_1_Y_017:8 737.402193
9 xnor2_1_Y_017:8 xnor2_1_Y_017:9 737.402193
10 xnor2_1_Y_017:9 xnor2_1_Y_017:10 737.402193
11 xnor2_1_Y_017:10 xnor2_1_Y_017:11 737.402193
12 xnor2_1_Y_017:11 xnor2_1_Y_017:12 737.402193
13 xnor2_1_Y_017:12 xnor2_1_Y_017:13 737.402193
14 xnor2_1_Y_017:13 xnor2_1_Y_017:14 737.402193
15 xnor2_1_Y_017:14 xnor2_1_Y_017:15 737.402193
16 xnor2_1_Y_017:15 xnor2_1_Y_017:16 737.402193
17 xnor2_1_Y_017:16 xnor2_1_Y_017:17 737.402193
18 xnor2_1_Y_017:17 xnor2_1_Y_017:18 737.402193
19 xnor2_1_Y_017:18 xnor2_1_Y_017:19 737.402193
20 xnor2_1_Y_017:19 xnor2_1_Y_017:20 737.402193
21 xnor2_1_Y_017:20 xnor2_1_Y_017:21 737.402193
22 xnor2_1_Y_017:21 xnor2_1_Y_017:22 737.402193
23 xnor2_1_Y_017:22 xnor2_1_Y_017:23 737.402193
24 xnor2_1_Y_017:23 xnor2_1_Y_017:24 737.402193
25 xnor2_1_Y_017:24 xnor2_1_Y_017:25 737.402193
26 xnor2_1_Y_017:25 xnor2_1_Y_017:26 737.402193
27 xnor2_1_Y_017:26 xnor2_1_Y_017:27 737.402193
28 xnor2_1_Y_017:27 xnor2_1_Y_017:28 737.402193
29 xnor2_1_Y_017:28 xnor2_1_Y_017:29 737.402193
30 xnor2_1_Y_017:29 xnor2_1_Y_017:30 737.402193
31 xnor2_1_Y_017:30 xnor2_1_Y_017:31 737.402193
32 xnor2_1_Y_017:31 xnor2_1_Y_017:32 737.402193
33 xnor2_1_Y_017:32 xnor2_1_Y_017:33 737.402193
34 xnor2_1_Y_017:33 xnor2_1_Y_017:34 737.402193
35 xnor2_1_Y_017:34 xnor2_1_Y_017:35 737.402193
36 xnor2_1_Y_017:35 u1:A 0
37 xnor2_1_Y_017:1 xnor2_1_Y_017:36 737.402193
38 xnor2_1_Y_017:36 xnor2_1_Y_017:37 737.402193
39 xnor2_1_Y_017:37 xnor2_1_Y_017:38 737.402193
40 xnor2_1_Y_017:38 xnor2_1_Y_017:39 737.402193
41 xnor2_1_Y_017:39 xnor2_1_Y_017:40 737.402193
42 xnor2_1_Y_017:40 xnor2_1_Y_017:41 737.402193
43 xnor2_1_Y_017:41 xnor2_1_Y_017:42 737.402193
44 xnor2_1_Y_017:42 xnor2_1_Y_017:43 737.402193
45 xnor2_1_Y_017:43 xnor2_1_Y_017:44 737.402193
46 xnor2_1_Y_017:44 xnor2_1_Y_017:45 737.402193
47 xnor2_1_Y_017:45 xnor2_1_Y_017:46 737.402193
48 xnor2_1_Y_017:46 xnor2_1_Y_017:47 737.402193
49 xnor2_1_Y_017:47 xnor2_1_Y_017:48 737.402193
50 xnor2_1_Y_017:48 xnor2_1_Y_017:49 737.402193
51 xnor2_1_Y_017:49 xnor2_1_Y_017:50 737.402193
52 xnor2_1_Y_017:50 xnor2_1_Y_017:51 737.402193
53 xnor2_1_Y_017:51 xnor2_1_Y_017:52 737.402193
54 xnor2_1_Y_017:52 xnor2_1_Y_017:53 737.402193
55 xnor2_1_Y_017:53 xnor2_1_Y_017:54 737.402193
56 xnor2_1_Y_017:54 xnor2_1_Y_017:55 737.402193
57 xnor2_1_Y_017:55 xnor2_1_Y_017:56 737.402193
58 xnor2_1_Y_017:56 xnor2_1_Y_017:57 737.402193
59 xnor2_1_Y_017:57 xnor2_1_Y_017:58 737.402193
60 xnor2_1_Y_017:58 xnor2_1_Y_017:59 737.402193
61 xnor2_1_Y_017:59 xnor2_1_Y_017:60 737.402193
62 xnor2_1_Y_017:60 xnor2_1_Y_017:61 737.402193
63 xnor2_1_Y_017:61 xnor2_1_Y_017:62 737.402193
64 xnor2_1_Y_017:62 xnor2_1_Y_017:63 737.402193
65 xnor2_1_Y_017:63 xnor2_1_Y_017:64 737.402193
66 xnor2_1_Y_017:64 xnor2_1_Y_017:65 737.402193
67 xnor2_1_Y_017:65 xnor2_1_Y_017:66 737.402193
68 xnor2_1_Y_017:66 xnor2_1_Y_017:67 737.402193
69 xnor2_1_Y_017:67 xnor2_1_Y_017:68 737.402193
70 xnor2_1_Y_017:68 xnor2_1_Y_017:69 737.402193
71 xnor2_1_Y_017:69 u2:B 0
*END
