// Written by abceff nets -seed 1
// Case net buf_1_X_016: buf_1 X driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_016"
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

*D_NET buf_1_X_016 80.6143648
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:B I *D sky130_fd_sc_hd__nand3_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 buf_1_X_016:1 0.438121548
2 buf_1_X_016:2 0.876243095
3 buf_1_X_016:3 0.876243095
4 buf_1_X_016:4 0.876243095
5 buf_1_X_016:5 0.876243095
6 buf_1_X_016:6 0.876243095
7 buf_1_X_016:7 0.876243095
8 buf_1_X_016:8 0.876243095
9 buf_1_X_016:9 0.876243095
10 buf_1_X_016:10 0.876243095
11 buf_1_X_016:11 0.876243095
12 buf_1_X_016:12 0.876243095
13 buf_1_X_016:13 0.876243095
14 buf_1_X_016:14 0.876243095
15 buf_1_X_016:15 0.876243095
16 buf_1_X_016:16 0.876243095
17 buf_1_X_016:17 0.876243095
18 buf_1_X_016:18 0.876243095
19 buf_1_X_016:19 0.876243095
20 buf_1_X_016:20 0.876243095
21 buf_1_X_016:21 0.876243095
22 buf_1_X_016:22 0.876243095
23 buf_1_X_016:23 0.876243095
24 buf_1_X_016:24 0.876243095
25 buf_1_X_016:25 0.876243095
26 buf_1_X_016:26 0.876243095
27 buf_1_X_016:27 0.876243095
28 buf_1_X_016:28 0.876243095
29 buf_1_X_016:29 0.876243095
30 buf_1_X_016:30 0.876243095
31 buf_1_X_016:31 0.876243095
32 buf_1_X_016:32 0.876243095
33 buf_1_X_016:33 0.876243095
34 buf_1_X_016:34 0.876243095
35 buf_1_X_016:35 0.876243095
36 buf_1_X_016:36 0.876243095
37 buf_1_X_016:37 0.876243095
38 buf_1_X_016:38 0.876243095
39 buf_1_X_016:39 0.876243095
40 buf_1_X_016:40 0.876243095
41 buf_1_X_016:41 0.876243095
42 buf_1_X_016:42 0.876243095
43 buf_1_X_016:43 0.876243095
44 buf_1_X_016:44 0.876243095
45 buf_1_X_016:45 0.876243095
46 buf_1_X_016:46 0.876243095
47 buf_1_X_016:47 0.876243095
48 buf_1_X_016:48 0.876243095
49 buf_1_X_016:49 0.876243095
50 buf_1_X_016:50 0.876243095
51 buf_1_X_016:51 0.876243095
52 buf_1_X_016:52 0.876243095
53 buf_1_X_016:53 0.876243095
54 buf_1_X_016:54 0.876243095
55 buf_1_X_016:55 0.876243095
56 buf_1_X_016:56 0.876243095
57 buf_1_X_016:57 0.876243095
58 buf_1_X_016:58 0.876243095
59 buf_1_X_016:59 0.876243095
60 buf_1_X_016:60 0.876243095
61 buf_1_X_016:61 0.876243095
62 buf_1_X_016:62 0.876243095
63 buf_1_X_016:63 0.876243095
64 buf_1_X_016:64 0.876243095
65 buf_1_X_016:65 0.876243095
66 buf_1_X_016:66 0.876243095
67 buf_1_X_016:67 0.876243095
68 buf_1_X_016:68 0.876243095
69 buf_1_X_016:69 0.876243095
70 buf_1_X_016:70 0.876243095
71 buf_1_X_016:71 0.876243095
72 buf_1_X_016:72 0.876243095
73 buf_1_X_016:73 0.876243095
74 buf_1_X_016:74 0.876243095
75 buf_1_X_016:75 0.876243095
76 buf_1_X_016:76 0.876243095
77 buf_1_X_016:77 0.876243095
78 buf_1_X_016:78 0.876243095
79 buf_1_X_016:79 0.876243095
80 buf_1_X_016:80 0.876243095
81 buf_1_X_016:81 0.876243095
82 buf_1_X_016:82 0.876243095
83 buf_1_X_016:83 0.876243095
84 buf_1_X_016:84 0.876243095
85 buf_1_X_016:85 0.876243095
86 buf_1_X_016:86 0.876243095
87 buf_1_X_016:87 0.876243095
88 buf_1_X_016:88 0.876243095
89 buf_1_X_016:89 0.876243095
90 buf_1_X_016:90 0.876243095
91 buf_1_X_016:91 0.876243095
92 buf_1_X_016:92 0.876243095
93 buf_1_X_016:93 0.438121548
*RES
1 u0:X buf_1_X_016:1 0
2 buf_1_X_016:1 buf_1_X_016:2 752.448164
3 buf_1_X_016:2 buf_1_X_016:3 752.448164
4 buf_1_X_016:3 buf_1_X_016:4 752.448164
5 buf_1_X_016:4 buf_1_X_016:5 752.448164
6 buf_1_X_016:5 buf_1_X_016:6 752.448164
7 buf_1_X_016:6 buf_1_X_016:7 752.448164
8 buf_1_X_016:7 buf_1_X_016:8 752.448164
9 buf_1_X_016:8 buf_1_X_016:9 752.448164
10 buf_1_X_016:9 buf_1_X_016:10 752.448164
11 buf_1_X_016:10 buf_1_X_016:11 752.448164
12 buf_1_X_016:11 buf_1_X_016:12 752.448164
13 buf_1_X_016:12 buf_1_X_016:13 752.448164
14 buf_1_X_016:13 buf_1_X_016:14 752.448164
15 buf_1_X_016:14 buf_1_X_016:15 752.448164
16 buf_1_X_016:15 buf_1_X_016:16 752.448164
17 buf_1_X_016:16 buf_1_X_016:17 752.448164
18 buf_1_X_016:17 buf_1_X_016:18 752.448164
19 buf_1_X_016:18 buf_1_X_016:19 752.448164
20 buf_1_X_016:19 buf_1_X_016:20 752.448164
21 buf_1_X_016:20 buf_1_X_016:21 752.448164
22 buf_1_X_016:21 buf_1_X_016:22 752.448164
23 buf_1_X_016:22 buf_1_X_016:23 752.448164
24 buf_1_X_016:23 buf_1_X_016:24 752.448164
25 buf_1_X_016:24 buf_1_X_016:25 752.448164
26 buf_1_X_016:25 buf_1_X_016:26 752.448164
27 buf_1_X_016:26 buf_1_X_016:27 752.448164
28 buf_1_X_016:27 buf_1_X_016:28 752.448164
29 buf_1_X_016:28 buf_1_X_016:29 752.448164
30 buf_1_X_016:29 buf_1_X_016:30 752.448164
31 buf_1_X_016:30 buf_1_X_016:31 752.448164
32 buf_1_X_016:31 buf_1_X_016:32 752.448164
33 buf_1_X_016:32 buf_1_X_016:33 752.448164
34 buf_1_X_016:33 buf_1_X_016:34 752.448164
35 buf_1_X_016:34 buf_1_X_016:35 752.448164
36 buf_1_X_016:35 buf_1_X_016:36 752.448164
37 buf_1_X_016:36 buf_1_X_016:37 752.448164
38 buf_1_X_016:37 buf_1_X_016:38 752.448164
39 buf_1_X_016:38 buf_1_X_016:39 752.448164
40 buf_1_X_016:39 buf_1_X_016:40 752.448164
41 buf_1_X_016:40 buf_1_X_016:41 752.448164
42 buf_1_X_016:41 buf_1_X_016:42 752.448164
43 buf_1_X_016:42 buf_1_X_016:43 752.448164
44 buf_1_X_016:43 buf_1_X_016:44 752.448164
45 buf_1_X_016:44 buf_1_X_016:45 752.448164
46 buf_1_X_016:45 buf_1_X_016:46 752.448164
47 buf_1_X_016:46 buf_1_X_016:47 752.448164
48 buf_1_X_016:47 u1:B 0
49 buf_1_X_016:47 buf_1_X_016:48 752.448164
50 buf_1_X_016:48 buf_1_X_016:49 752.448164
51 buf_1_X_016:49 buf_1_X_016:50 752.448164
52 buf_1_X_016:50 buf_1_X_016:51 752.448164
53 buf_1_X_016:51 buf_1_X_016:52 752.448164
54 buf_1_X_016:52 buf_1_X_016:53 752.448164
55 buf_1_X_016:53 buf_1_X_016:54 752.448164
56 buf_1_X_016:54 buf_1_X_016:55 752.448164
57 buf_1_X_016:55 buf_1_X_016:56 752.448164
58 buf_1_X_016:56 buf_1_X_016:57 752.448164
59 buf_1_X_016:57 buf_1_X_016:58 752.448164
60 buf_1_X_016:58 buf_1_X_016:59 752.448164
61 buf_1_X_016:59 buf_1_X_016:60 752.448164
62 buf_1_X_016:60 buf_1_X_016:61 752.448164
63 buf_1_X_016:61 buf_1_X_016:62 752.448164
64 buf_1_X_016:62 buf_1_X_016:63 752.448164
65 buf_1_X_016:63 buf_1_X_016:64 752.448164
66 buf_1_X_016:64 buf_1_X_016:65 752.448164
67 buf_1_X_016:65 buf_1_X_016:66 752.448164
68 buf_1_X_016:66 buf_1_X_016:67 752.448164
69 buf_1_X_016:67 buf_1_X_016:68 752.448164
70 buf_1_X_016:68 buf_1_X_016:69 752.448164
71 buf_1_X_016:69 buf_1_X_016:70 752.448164
72 buf_1_X_016:70 buf_1_X_016:71 752.448164
73 buf_1_X_016:71 buf_1_X_016:72 752.448164
74 buf_1_X_016:72 buf_1_X_016:73 752.448164
75 buf_1_X_016:73 buf_1_X_016:74 752.448164
76 buf_1_X_016:74 buf_1_X_016:75 752.448164
77 buf_1_X_016:75 buf_1_X_016:76 752.448164
78 buf_1_X_016:76 buf_1_X_016:77 752.448164
79 buf_1_X_016:77 buf_1_X_016:78 752.448164
80 buf_1_X_016:78 buf_1_X_016:79 752.448164
81 buf_1_X_016:79 buf_1_X_016:80 752.448164
82 buf_1_X_016:80 buf_1_X_016:81 752.448164
83 buf_1_X_016:81 buf_1_X_016:82 752.448164
84 buf_1_X_016:82 buf_1_X_016:83 752.448164
85 buf_1_X_016:83 buf_1_X_016:84 752.448164
86 buf_1_X_016:84 buf_1_X_016:85 752.448164
87 buf_1_X_016:85 buf_1_X_016:86 752.448164
88 buf_1_X_016:86 buf_1_X_016:87 752.448164
89 buf_1_X_016:87 buf_1_X_016:88 752.448164
90 buf_1_X_016:88 buf_1_X_016:89 752.448164
91 buf_1_X_016:89 buf_1_X_016:90 752.448164
92 buf_1_X_016:90 buf_1_X_016:91 752.448164
93 buf_1_X_016:91 buf_1_X_016:92 752.448164
94 buf_1_X_016:92 buf_1_X_016:93 752.448164
95 buf_1_X_016:93 u2:B 0
*END
