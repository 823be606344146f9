// Written by abceff nets -seed 1
// Case net inv_1_Y_016: inv_1 Y driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_016"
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

*D_NET inv_1_Y_016 74.803168
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_016:1 0.43490214
2 inv_1_Y_016:2 0.86980428
3 inv_1_Y_016:3 0.86980428
4 inv_1_Y_016:4 0.86980428
5 inv_1_Y_016:5 0.86980428
6 inv_1_Y_016:6 0.86980428
7 inv_1_Y_016:7 0.86980428
8 inv_1_Y_016:8 0.86980428
9 inv_1_Y_016:9 0.86980428
10 inv_1_Y_016:10 0.86980428
11 inv_1_Y_016:11 0.86980428
12 inv_1_Y_016:12 0.86980428
13 inv_1_Y_016:13 0.86980428
14 inv_1_Y_016:14 0.86980428
15 inv_1_Y_016:15 0.86980428
16 inv_1_Y_016:16 0.86980428
17 inv_1_Y_016:17 0.86980428
18 inv_1_Y_016:18 0.86980428
19 inv_1_Y_016:19 0.86980428
20 inv_1_Y_016:20 0.86980428
21 inv_1_Y_016:21 0.86980428
22 inv_1_Y_016:22 0.86980428
23 inv_1_Y_016:23 0.86980428
24 inv_1_Y_016:24 0.86980428
25 inv_1_Y_016:25 0.86980428
26 inv_1_Y_016:26 0.86980428
27 inv_1_Y_016:27 0.86980428
28 inv_1_Y_016:28 0.86980428
29 inv_1_Y_016:29 0.86980428
30 inv_1_Y_016:30 0.86980428
31 inv_1_Y_016:31 0.86980428
32 inv_1_Y_016:32 0.86980428
33 inv_1_Y_016:33 0.86980428
34 inv_1_Y_016:34 0.86980428
35 inv_1_Y_016:35 0.86980428
36 inv_1_Y_016:36 0.86980428
37 inv_1_Y_016:37 0.86980428
38 inv_1_Y_016:38 0.86980428
39 inv_1_Y_016:39 0.86980428
40 inv_1_Y_016:40 0.86980428
41 inv_1_Y_016:41 0.86980428
42 inv_1_Y_016:42 0.86980428
43 inv_1_Y_016:43 0.86980428
44 inv_1_Y_016:44 0.86980428
45 inv_1_Y_016:45 0.86980428
46 inv_1_Y_016:46 0.86980428
47 inv_1_Y_016:47 0.86980428
48 inv_1_Y_016:48 0.86980428
49 inv_1_Y_016:49 0.86980428
50 inv_1_Y_016:50 0.86980428
51 inv_1_Y_016:51 0.86980428
52 inv_1_Y_016:52 0.86980428
53 inv_1_Y_016:53 0.86980428
54 inv_1_Y_016:54 0.86980428
55 inv_1_Y_016:55 0.86980428
56 inv_1_Y_016:56 0.86980428
57 inv_1_Y_016:57 0.86980428
58 inv_1_Y_016:58 0.86980428
59 inv_1_Y_016:59 0.86980428
60 inv_1_Y_016:60 0.86980428
61 inv_1_Y_016:61 0.86980428
62 inv_1_Y_016:62 0.86980428
63 inv_1_Y_016:63 0.86980428
64 inv_1_Y_016:64 0.86980428
65 inv_1_Y_016:65 0.86980428
66 inv_1_Y_016:66 0.86980428
67 inv_1_Y_016:67 0.86980428
68 inv_1_Y_016:68 0.86980428
69 inv_1_Y_016:69 0.86980428
70 inv_1_Y_016:70 0.86980428
71 inv_1_Y_016:71 0.86980428
72 inv_1_Y_016:72 0.86980428
73 inv_1_Y_016:73 0.86980428
74 inv_1_Y_016:74 0.86980428
75 inv_1_Y_016:75 0.86980428
76 inv_1_Y_016:76 0.86980428
77 inv_1_Y_016:77 0.86980428
78 inv_1_Y_016:78 0.86980428
79 inv_1_Y_016:79 0.86980428
80 inv_1_Y_016:80 0.86980428
81 inv_1_Y_016:81 0.86980428
82 inv_1_Y_016:82 0.86980428
83 inv_1_Y_016:83 0.86980428
84 inv_1_Y_016:84 0.86980428
85 inv_1_Y_016:85 0.86980428
86 inv_1_Y_016:86 0.86980428
87 inv_1_Y_016:87 0.43490214
*RES
1 u0:Y inv_1_Y_016:1 0
2 inv_1_Y_016:1 inv_1_Y_016:2 746.919019
3 inv_1_Y_016:2 inv_1_Y_016:3 746.919019
4 inv_1_Y_016:3 inv_1_Y_016:4 746.919019
5 inv_1_Y_016:4 inv_1_Y_016:5 746.919019
6 inv_1_Y_016:5 inv_1_Y_016:6 746.919019
7 inv_1_Y_016:6 inv_1_Y_016:7 746.919019
8 inv_1_Y_016:7 inv_1_Y_016:8 746.919019
9 inv_1_Y_016:8 inv_1_Y_016:9 746.919019
10 inv_1_Y_016:9 inv_1_Y_016:10 746.919019
11 inv_1_Y_016:10 inv_1_Y_016:11 746.919019
12 inv_1_Y_016:11 inv_1_Y_016:12 746.919019
13 inv_1_Y_016:12 inv_1_Y_016:13 746.919019
14 inv_1_Y_016:13 inv_1_Y_016:14 746.919019
15 inv_1_Y_016:14 inv_1_Y_016:15 746.919019
16 inv_1_Y_016:15 inv_1_Y_016:16 746.919019
17 inv_1_Y_016:16 inv_1_Y_016:17 746.919019
18 inv_1_Y_016:17 inv_1_Y_016:18 746.919019
19 inv_1_Y_016:18 inv_1_Y_016:19 746.919019
20 inv_1_Y_016:19 inv_1_Y_016:20 746.919019
21 inv_1_Y_016:20 inv_1_Y_016:21 746.919019
22 inv_1_Y_016:21 inv_1_Y_016:22 746.919019
23 inv_1_Y_016:22 inv_1_Y_016:23 746.919019
24 inv_1_Y_016:23 inv_1_Y_016:24 746.919019
25 inv_1_Y_016:24 inv_1_Y_016:25 746.919019
26 inv_1_Y_016:25 inv_1_Y_016:26 746.919019
27 inv_1_Y_016:26 inv_1_Y_016:27 746.919019
28 inv_1_Y_016:27 inv_1_Y_016:28 746.919019
29 inv_1_Y_016:28 inv_1_Y_016:29 746.919019
30 inv_1_Y_016:29 inv_1_Y_016:30 746.919019
31 inv_1_Y_016:30 inv_1_Y_016:31 746.919019
32 inv_1_Y_016:31 inv_1_Y_016:32 746.919019
33 inv_1_Y_016:32 inv_1_Y_016:33 746.919019
34 inv_1_Y_016:33 inv_1_Y_016:34 746.919019
35 inv_1_Y_016:34 inv_1_Y_016:35 746.919019
36 inv_1_Y_016:35 inv_1_Y_016:36 746.919019
37 inv_1_Y_016:36 inv_1_Y_016:37 746.919019
38 inv_1_Y_016:37 inv_1_Y_016:38 746.919019
39 inv_1_Y_016:38 inv_1_Y_016:39 746.919019
40 inv_1_Y_016:39 inv_1_Y_016:40 746.919019
41 inv_1_Y_016:40 inv_1_Y_016:41 746.919019
42 inv_1_Y_016:41 inv_1_Y_016:42 746.919019
43 inv_1_Y_016:42 inv_1_Y_016:43 746.919019
44 inv_1_Y_016:43 inv_1_Y_016:44 746.919019
45 inv_1_Y_016:44 u1:A 0
46 inv_1_Y_016:44 inv_1_Y_016:45 746.919019
47 inv_1_Y_016:45 inv_1_Y_016:46 746.919019
48 inv_1_Y_016:46 inv_1_Y_016:47 746.919019
49 inv_1_Y_016:47 inv_1_Y_016:48 746.919019
50 inv_1_Y_016:48 inv_1_Y_016:49 746.919019
51 inv_1_Y_016:49 inv_1_Y_016:50 746.919019
52 inv_1_Y_016:50 inv_1_Y_016:51 746.919019
53 inv_1_Y_016:51 inv_1_Y_016:52 746.919019
54 inv_1_Y_016:52 inv_1_Y_016:53 746.919019
55 inv_1_Y_016:53 inv_1_Y_016:54 746.919019
56 inv_1_Y_016:54 inv_1_Y_016:55 746.919019
57 inv_1_Y_016:55 inv_1_Y_016:56 746.919019
58 inv_1_Y_016:56 inv_1_Y_016:57 746.919019
59 inv_1_Y_016:57 inv_1_Y_016:58 746.919019
60 inv_1_Y_016:58 inv_1_Y_016:59 746.919019
61 inv_1_Y_016:59 inv_1_Y_016:60 746.919019
62 inv_1_Y_016:60 inv_1_Y_016:61 746.919019
63 inv_1_Y_016:61 inv_1_Y_016:62 746.919019
64 inv_1_Y_016:62 inv_1_Y_016:63 746.919019
65 inv_1_Y_016:63 inv_1_Y_016:64 746.919019
66 inv_1_Y_016:64 inv_1_Y_016:65 746.919019
67 inv_1_Y_016:65 inv_1_Y_016:66 746.919019
68 inv_1_Y_016:66 inv_1_Y_016:67 746.919019
69 inv_1_Y_016:67 inv_1_Y_016:68 746.919019
70 inv_1_Y_016:68 inv_1_Y_016:69 746.919019
71 inv_1_Y_016:69 inv_1_Y_016:70 746.919019
72 inv_1_Y_016:70 inv_1_Y_016:71 746.919019
73 inv_1_Y_016:71 inv_1_Y_016:72 746.919019
74 inv_1_Y_016:72 inv_1_Y_016:73 746.919019
75 inv_1_Y_016:73 inv_1_Y_016:74 746.919019
76 inv_1_Y_016:74 inv_1_Y_016:75 746.919019
77 inv_1_Y_016:75 inv_1_Y_016:76 746.919019
78 inv_1_Y_016:76 inv_1_Y_016:77 746.919019
79 inv_1_Y_016:77 inv_1_Y_016:78 746.919019
80 inv_1_Y_016:78 inv_1_Y_016:79 746.919019
81 inv_1_Y_016:79 inv_1_Y_016:80 746.919019
82 inv_1_Y_016:80 inv_1_Y_016:81 746.919019
83 inv_1_Y_016:81 inv_1_Y_016:82 746.919019
84 inv_1_Y_016:82 inv_1_Y_016:83 746.919019
85 inv_1_Y_016:83 inv_1_Y_016:84 746.919019
86 inv_1_Y_016:84 inv_1_Y_016:85 746.919019
87 inv_1_Y_016:85 inv_1_Y_016:86 746.919019
88 inv_1_Y_016:86 inv_1_Y_016:87 746.919019
89 inv_1_Y_016:87 u2:B 0
*END
