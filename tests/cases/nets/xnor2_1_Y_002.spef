// Written by abceff nets -seed 1
// Case net xnor2_1_Y_002: xnor2_1 Y driving a star of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_002"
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

*D_NET xnor2_1_Y_002 61.6054865
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 xnor2_1_Y_002:1 0.832506574
2 xnor2_1_Y_002:2 0.832506574
3 xnor2_1_Y_002:3 0.832506574
4 xnor2_1_Y_002:4 0.832506574
5 xnor2_1_Y_002:5 0.832506574
6 xnor2_1_Y_002:6 0.832506574
7 xnor2_1_Y_002:7 0.832506574
8 xnor2_1_Y_002:8 0.832506574
9 xnor2_1_Y_002:9 0.832506574
10 xnor2_1_Y_002:10 0.832506574
11 xnor2_1_Y_002:11 0.832506574
12 xnor2_1_Y_002:12 0.832506574
13 xnor2_1_Y_002:13 0.832506574
14 xnor2_1_Y_002:14 0.832506574
15 xnor2_1_Y_002:15 0.832506574
16 xnor2_1_Y_002:16 0.832506574
17 xnor2_1_Y_002:17 0.832506574
18 xnor2_1_Y_002:18 0.832506574
19 xnor2_1_Y_002:19 0.832506574
20 xnor2_1_Y_002:20 0.832506574
21 xnor2_1_Y_002:21 0.832506574
22 xnor2_1_Y_002:22 0.832506574
23 xnor2_1_Y_002:23 0.832506574
24 xnor2_1_Y_002:24 0.832506574
25 xnor2_1_Y_002:25 0.832506574
26 xnor2_1_Y_002:26 0.832506574
27 xnor2_1_Y_002:27 0.832506574
28 xnor2_1_Y_002:28 0.832506574
29 xnor2_1_Y_002:29 0.832506574
30 xnor2_1_Y_002:30 0.832506574
31 xnor2_1_Y_002:31 0.832506574
32 xnor2_1_Y_002:32 0.832506574
33 xnor2_1_Y_002:33 0.832506574
34 xnor2_1_Y_002:34 0.832506574
35 xnor2_1_Y_002:35 0.832506574
36 xnor2_1_Y_002:36 0.832506574
37 xnor2_1_Y_002:37 0.832506574
38 xnor2_1_Y_002:38 0.416253287
39 xnor2_1_Y_002:39 0.832506574
40 xnor2_1_Y_002:40 0.832506574
41 xnor2_1_Y_002:41 0.832506574
42 xnor2_1_Y_002:42 0.832506574
43 xnor2_1_Y_002:43 0.832506574
44 xnor2_1_Y_002:44 0.832506574
45 xnor2_1_Y_002:45 0.832506574
46 xnor2_1_Y_002:46 0.832506574
47 xnor2_1_Y_002:47 0.832506574
48 xnor2_1_Y_002:48 0.832506574
49 xnor2_1_Y_002:49 0.832506574
50 xnor2_1_Y_002:50 0.832506574
51 xnor2_1_Y_002:51 0.832506574
52 xnor2_1_Y_002:52 0.832506574
53 xnor2_1_Y_002:53 0.832506574
54 xnor2_1_Y_002:54 0.832506574
55 xnor2_1_Y_002:55 0.832506574
56 xnor2_1_Y_002:56 0.832506574
57 xnor2_1_Y_002:57 0.832506574
58 xnor2_1_Y_002:58 0.832506574
59 xnor2_1_Y_002:59 0.832506574
60 xnor2_1_Y_002:60 0.832506574
61 xnor2_1_Y_002:61 0.832506574
62 xnor2_1_Y_002:62 0.832506574
63 xnor2_1_Y_002:63 0.832506574
64 xnor2_1_Y_002:64 0.832506574
65 xnor2_1_Y_002:65 0.832506574
66 xnor2_1_Y_002:66 0.832506574
67 xnor2_1_Y_002:67 0.832506574
68 xnor2_1_Y_002:68 0.832506574
69 xnor2_1_Y_002:69 0.832506574
70 xnor2_1_Y_002:70 0.832506574
71 xnor2_1_Y_002:71 0.832506574
72 xnor2_1_Y_002:72 0.832506574
73 xnor2_1_Y_002:73 0.832506574
74 xnor2_1_Y_002:74 0.832506574
75 xnor2_1_Y_002:75 0.416253287
*RES
1 u0:Y xnor2_1_Y_002:1 0
2 xnor2_1_Y_002:1 xnor2_1_Y_002:2 8.77133984
3 xnor2_1_Y_002:2 xnor2_1_Y_002:3 8.77133984
4 xnor2_1_Y_002:3 xnor2_1_Y_002:4 8.77133984
5 xnor2_1_Y_002:4 xnor2_1_Y_002:5 8.77133984
6 xnor2_1_Y_002:5 xnor2_1_Y_002:6 8.77133984
7 xnor2_1_Y_002:6 xnor2_1_Y_002:7 8.77133984
8 xnor2_1_Y_002:7 xnor2_1_Y_002:8 8.77133984
9 xnor2_1_Y_002:8 xnor2_1_Y_002:9 8.77133984
10 xnor2_1_Y_002:9 xnor2_1_Y_002:10 8.77133984
11 xnor2_1_Y_002:10 xnor2_1_Y_002:11 8.77133984
12 xnor2_1_Y_002:11 xnor2_1_Y_002:12 8.77133984
13 xnor2_1_Y_002:12 xnor2_1_Y_002:13 8.77133984
14 xnor2_1_Y_002:13 xnor2_1_Y_002:14 8.77133984
15 xnor2_1_Y_002:14 xnor2_1_Y_002:15 8.77133984
16 xnor2_1_Y_002:15 xnor2_1_Y_002:16 8.77133984
17 xnor2_1_Y_002:16 xnor2_1_Y_002:17 8.77133984
18 xnor2_1_Y_002:17 xnor2_1_Y_002:18 8.77133984
19 xnor2_1_Y_002:18 xnor2_1_Y_002:19 8.77133984
20 xnor2_1_Y_002:19 xnor2_1_Y_002:20 8.77133984
21 xnor2_1_Y_002:20 xnor2_1_Y_002:21 8.77133984
22 xnor2_1_Y_002:21 xnor2_1_Y_002:22 8.77133984
23 xnor2_1_Y_002:22 xnor2_1_Y_002:23 8.77133984
24 xnor2_1_Y_002:23 xnor2_1_Y_002:24 8.77133984
25 xnor2_1_Y_002:24 xnor2_1_Y_002:25 8.77133984
26 xnor2_1_Y_002:25 xnor2_1_Y_002:26 8.77133984
27 xnor2_1_Y_002:26 xnor2_1_Y_002:27 8.77133984
28 xnor2_1_Y_002:27 xnor2_1_Y_002:28 8.77133984
29 xnor2_1_Y_002:28 xnor2_1_Y_002:29 8.77133984
30 xnor2_1_Y_002:29 xnor2_1_Y_002:30 8.77133984
31 xnor2_1_Y_002:30 xnor2_1_Y_002:31 8.77133984
32 xnor2_1_Y_002:31 xnor2_1_Y_002:32 8.77133984
33 xnor2_1_Y_002:32 xnor2_1_Y_002:33 8.77133984
34 xnor2_1_Y_002:33 xnor2_1_Y_002:34 8.77133984
35 xnor2_1_Y_002:34 xnor2_1_Y_002:35 8.77133984
36 xnor2_1_Y_002:35 xnor2_1_Y_002:36 8.77133984
37 xnor2_1_Y_002:36 xnor2_1_Y_002:37 8.77133984
38 xnor2_1_Y_002:37 xnor2_1_Y_002:38 8.77133984
39 xnor2_1_Y_002:38 u1:A 0
40 xnor2_1_Y_002:1 xnor2_1_Y_002:39 8.77133984
41 xnor2_1_Y_002:39 xnor2_1_Y_002:40 8.77133984
42 xnor2_1_Y_002:40 xnor2_1_Y_002:41 8.77133984
43 xnor2_1_Y_002:41 xnor2_1_Y_002:42 8.77133984
44 xnor2_1_Y_002:42 xnor2_1_Y_002:43 8.77133984
45 xnor2_1_Y_002:43 xnor2_1_Y_002:44 8.77133984
46 xnor2_1_Y_002:44 xnor2_1_Y_002:45 8.77133984
47 xnor2_1_Y_002:45 xnor2_1_Y_002:46 8.77133984
48 xnor2_1_Y_002:46 xnor2_1_Y_002:47 8.77133984
49 xnor2_1_Y_002:47 xnor2_1_Y_002:48 8.77133984
50 xnor2_1_Y_002:48 xnor2_1_Y_002:49 8.77133984
51 xnor2_1_Y_002:49 xnor2_1_Y_002:50 8.77133984
52 xnor2_1_Y_002:50 xnor2_1_Y_002:51 8.77133984
53 xnor2_1_Y_002:51 xnor2_1_Y_002:52 8.77133984
54 xnor2_1_Y_002:52 xnor2_1_Y_002:53 8.77133984
55 xnor2_1_Y_002:53 xnor2_1_Y_002:54 8.77133984
56 xnor2_1_Y_002:54 xnor2_1_Y_002:55 8.77133984
57 xnor2_1_Y_002:55 xnor2_1_Y_002:56 8.77133984
58 xnor2_1_Y_002:56 xnor2_1_Y_002:57 8.77133984
59 xnor2_1_Y_002:57 xnor2_1_Y_002:58 8.77133984
60 xnor2_1_Y_002:58 xnor2_1_Y_002:59 8.77133984
61 xnor2_1_Y_002:59 xnor2_1_Y_002:60 8.77133984
62 xnor2_1_Y_002:60 xnor2_1_Y_002:61 8.77133984
63 xnor2_1_Y_002:61 xnor2_1_Y_002:62 8.77133984
64 xnor2_1_Y_002:62 xnor2_1_Y_002:63 8.77133984
65 xnor2_1_Y_002:63 xnor2_1_Y_002:64 8.77133984
66 xnor2_1_Y_002:64 xnor2_1_Y_002:65 8.77133984
67 xnor2_1_Y_002:65 xnor2_1_Y_002:66 8.77133984
68 xnor2_1_Y_002:66 xnor2_1_Y_002:67 8.77133984
69 xnor2_1_Y_002:67 xnor2_1_Y_002:68 8.77133984
70 xnor2_1_Y_002:68 xnor2_1_Y_002:69 8.77133984
71 xnor2_1_Y_002:69 xnor2_1_Y_002:70 8.77133984
72 xnor2_1_Y_002:70 xnor2_1_Y_002:71 8.77133984
73 xnor2_1_Y_002:71 xnor2_1_Y_002:72 8.77133984
74 xnor2_1_Y_002:72 xnor2_1_Y_002:73 8.77133984
75 xnor2_1_Y_002:73 xnor2_1_Y_002:74 8.77133984
76 xnor2_1_Y_002:74 xnor2_1_Y_002:75 8.77133984
77 xnor2_1_Y_002:75 u2:B 0
*END
