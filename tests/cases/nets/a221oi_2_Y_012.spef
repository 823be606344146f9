// Written by abceff nets -seed 1
// Case net a221oi_2_Y_012: a221oi_2 Y driving a star of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_012"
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

*D_NET a221oi_2_Y_012 76.0087776
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_012:1 0.863736109
2 a221oi_2_Y_012:2 0.863736109
3 a221oi_2_Y_012:3 0.863736109
4 a221oi_2_Y_012:4 0.863736109
5 a221oi_2_Y_012:5 0.863736109
6 a221oi_2_Y_012:6 0.863736109
7 a221oi_2_Y_012:7 0.863736109
8 a221oi_2_Y_012:8 0.863736109
9 a221oi_2_Y_012:9 0.863736109
10 a221oi_2_Y_012:10 0.863736109
11 a221oi_2_Y_012:11 0.863736109
12 a221oi_2_Y_012:12 0.863736109
13 a221oi_2_Y_012:13 0.863736109
14 a221oi_2_Y_012:14 0.863736109
15 a221oi_2_Y_012:15 0.863736109
16 a221oi_2_Y_012:16 0.863736109
17 a221oi_2_Y_012:17 0.863736109
18 a221oi_2_Y_012:18 0.863736109
19 a221oi_2_Y_012:19 0.863736109
20 a221oi_2_Y_012:20 0.863736109
21 a221oi_2_Y_012:21 0.863736109
22 a221oi_2_Y_012:22 0.863736109
23 a221oi_2_Y_012:23 0.863736109
24 a221oi_2_Y_012:24 0.863736109
25 a221oi_2_Y_012:25 0.863736109
26 a221oi_2_Y_012:26 0.863736109
27 a221oi_2_Y_012:27 0.863736109
28 a221oi_2_Y_012:28 0.863736109
29 a221oi_2_Y_012:29 0.863736109
30 a221oi_2_Y_012:30 0.863736109
31 a221oi_2_Y_012:31 0.863736109
32 a221oi_2_Y_012:32 0.863736109
33 a221oi_2_Y_012:33 0.863736109
34 a221oi_2_Y_012:34 0.863736109
35 a221oi_2_Y_012:35 0.863736109
36 a221oi_2_Y_012:36 0.863736109
37 a221oi_2_Y_012:37 0.863736109
38 a221oi_2_Y_012:38 0.863736109
39 a221oi_2_Y_012:39 0.863736109
40 a221oi_2_Y_012:40 0.863736109
41 a221oi_2_Y_012:41 0.863736109
42 a221oi_2_Y_012:42 0.863736109
43 a221oi_2_Y_012:43 0.863736109
44 a221oi_2_Y_012:44 0.863736109
45 a221oi_2_Y_012:45 0.431868055
46 a221oi_2_Y_012:46 0.863736109
47 a221oi_2_Y_012:47 0.863736109
48 a221oi_2_Y_012:48 0.863736109
49 a221oi_2_Y_012:49 0.863736109
50 a221oi_2_Y_012:50 0.863736109
51 a221oi_2_Y_012:51 0.863736109
52 a221oi_2_Y_012:52 0.863736109
53 a221oi_2_Y_012:53 0.863736109
54 a221oi_2_Y_012:54 0.863736109
55 a221oi_2_Y_012:55 0.863736109
56 a221oi_2_Y_012:56 0.863736109
57 a221oi_2_Y_012:57 0.863736109
58 a221oi_2_Y_012:58 0.863736109
59 a221oi_2_Y_012:59 0.863736109
60 a221oi_2_Y_012:60 0.863736109
61 a221oi_2_Y_012:61 0.863736109
62 a221oi_2_Y_012:62 0.863736109
63 a221oi_2_Y_012:63 0.863736109
64 a221oi_2_Y_012:64 0.863736109
65 a221oi_2_Y_012:65 0.863736109
66 a221oi_2_Y_012:66 0.863736109
67 a221oi_2_Y_012:67 0.863736109
68 a221oi_2_Y_012:68 0.863736109
69 a221oi_2_Y_012:69 0.863736109
70 a221oi_2_Y_012:70 0.863736109
71 a221oi_2_Y_012:71 0.863736109
72 a221oi_2_Y_012:72 0.863736109
73 a221oi_2_Y_012:73 0.863736109
74 a221oi_2_Y_012:74 0.863736109
75 a221oi_2_Y_012:75 0.863736109
76 a221oi_2_Y_012:76 0.863736109
77 a221oi_2_Y_012:77 0.863736109
78 a221oi_2_Y_012:78 0.863736109
79 a221oi_2_Y_012:79 0.863736109
80 a221oi_2_Y_012:80 0.863736109
81 a221oi_2_Y_012:81 0.863736109
82 a221oi_2_Y_012:82 0.863736109
83 a221oi_2_Y_012:83 0.863736109
84 a221oi_2_Y_012:84 0.863736109
85 a221oi_2_Y_012:85 0.863736109
86 a221oi_2_Y_012:86 0.863736109
87 a221oi_2_Y_012:87 0.863736109
88 a221oi_2_Y_012:88 0.863736109
89 a221oi_2_Y_012:89 0.431868055
*RES
1 u0:Y a221oi_2_Y_012:1 0
2 a221oi_2_Y_012:1 a221oi_2_Y_012:2 741.708155
3 a221oi_2_Y_012:2 a221oi_2_Y_012:3 741.708155
4 a221oi_2_Y_012:3 a221oi_2_Y_012:4 741.708155
5 a221oi_2_Y_012:4 a221oi_2_Y_012:5 741.708155
6 a221oi_2_Y_012:5 a221oi_2_Y_012:6 741.708155
7 a221oi_2_Y_012:6 a221oi_2_Y_012:7 741.708155
8 a221oi_2_Y_012:7 a221oi_2_Y_012:8 741.708155
9 a221oi_2_Y_012:8 a221oi_2_Y_012:9 741.708155
10 a221oi_2_Y_012:9 a221oi_2_Y_012:10 741.708155
11 a221oi_2_Y_012:10 a221oi_2_Y_012:11 741.708155
12 a221oi_2_Y_012:11 a221oi_2_Y_012:12 741.708155
13 a221oi_2_Y_012:12 a221oi_2_Y_012:13 741.708155
14 a221oi_2_Y_012:13 a221oi_2_Y_012:14 741.708155
15 a221oi_2_Y_012:14 a221oi_2_Y_012:15 741.708155
16 a221oi_2_Y_012:15 a221oi_2_Y_012:16 741.708155
17 a221oi_2_Y_012:16 a221oi_2_Y_012:17 741.708155
18 a221oi_2_Y_012:17 a221oi_2_Y_012:18 741.708155
19 a221oi_2_Y_012:18 a221oi_2_Y_012:19 741.708155
20 a221oi_2_Y_012:19 a221oi_2_Y_012:20 741.708155
21 a221oi_2_Y_012:20 a221oi_2_Y_012:21 741.708155
22 a221oi_2_Y_012:21 a221oi_2_Y_012:22 741.708155
23 a221oi_2_Y_012:22 a221oi_2_Y_012:23 741.708155
24 a221oi_2_Y_012:23 a221oi_2_Y_012:24 741.708155
25 a221oi_2_Y_012:24 a221oi_2_Y_012:25 741.708155
26 a221oi_2_Y_012:25 a221oi_2_Y_012:26 741.708155
27 a221oi_2_Y_012:26 a221oi_2_Y_012:27 741.708155
28 a221oi_2_Y_012:27 a221oi_2_Y_012:28 741.708155
29 a221oi_2_Y_012:28 a221oi_2_Y_012:29 741.708155
30 a221oi_2_Y_012:29 a221oi_2_Y_012:30 741.708155
31 a221oi_2_Y_012:30 a221oi_2_Y_012:31 741.708155
32 a221oi_2_Y_012:31 a221oi_2_Y_012:32 741.708155
33 a221oi_2_Y_012:32 a221oi_2_Y_012:33 741.708155
34 a221oi_2_Y_012:33 a221oi_2_Y_012:34 741.708155
35 a221oi_2_Y_012:34 a221oi_2_Y_012:35 741.708155
36 a221oi_2_Y_012:35 a221oi_2_Y_012:36 741.708155
37 a221oi_2_Y_012:36 a221oi_2_Y_012:37 741.708155
38 a221oi_2_Y_012:37 a221oi_2_Y_012:38 741.708155
39 a221oi_2_Y_012:38 a221oi_2_Y_012:39 741.708155
40 a221oi_2_Y_012:39 a221oi_2_Y_012:40 741.708155
41 a221oi_2_Y_012:40 a221oi_2_Y_012:41 741.708155
42 a221oi_2_Y_012:41 a221oi_2_Y_012:42 741.708155
43 a221oi_2_Y_012:42 a221oi_2_Y_012:43 741.708155
44 a221oi_2_Y_012:43 a221oi_2_Y_012:44 741.708155
45 a221oi_2_Y_012:44 a221oi_2_Y_012:45 741.708155
46 a221oi_2_Y_012:45 u1:B 0
47 a221oi_2_Y_012:1 a221oi_2_Y_012:46 741.708155
48 a221oi_2_Y_012:46 a221oi_2_Y_012:47 741.708155
49 a221oi_2_Y_012:47 a221oi_2_Y_012:48 741.708155
50 a221oi_2_Y_012:48 a221oi_2_Y_012:49 741.708155
51 a221oi_2_Y_012:49 a221oi_2_Y_012:50 741.708155
52 a221oi_2_Y_012:50 a221oi_2_Y_012:51 741.708155
53 a221oi_2_Y_012:51 a221oi_2_Y_012:52 741.708155
54 a221oi_2_Y_012:52 a221oi_2_Y_012:53 741.708155
55 a221oi_2_Y_012:53 a221oi_2_Y_012:54 741.708155
56 a221oi_2_Y_012:54 a221oi_2_Y_012:55 741.708155
57 a221oi_2_Y_012:55 a221oi_2_Y_012:56 741.708155
58 a221oi_2_Y_012:56 a221oi_2_Y_012:57 741.708155
59 a221oi_2_Y_012:57 a221oi_2_Y_012:58 741.708155
60 a221oi_2_Y_012:58 a221oi_2_Y_012:59 741.708155
61 a221oi_2_Y_012:59 a221oi_2_Y_012:60 741.708155
62 a221oi_2_Y_012:60 a221oi_2_Y_012:61 741.708155
63 a221oi_2_Y_012:61 a221oi_2_Y_012:62 741.708155
64 a221oi_2_Y_012:62 a221oi_2_Y_012:63 741.708155
65 a221oi_2_Y_012:63 a221oi_2_Y_012:64 741.708155
66 a221oi_2_Y_012:64 a221oi_2_Y_012:65 741.708155
67 a221oi_2_Y_012:65 a221oi_2_Y_012:66 741.708155
68 a221oi_2_Y_012:66 a221oi_2_Y_012:67 741.708155
69 a221oi_2_Y_012:67 a221oi_2_Y_012:68 741.708155
70 a221oi_2_Y_012:68 a221oi_2_Y_012:69 741.708155
71 a221oi_2_Y_012:69 a221oi_2_Y_012:70 741.708155
72 a221oi_2_Y_012:70 a221oi_2_Y_012:71 741.708155
73 a221oi_2_Y_012:71 a221oi_2_Y_012:72 741.708155
74 a221oi_2_Y_012:72 a221oi_2_Y_012:73 741.708155
75 a221oi_2_Y_012:73 a221oi_2_Y_012:74 741.708155
76 a221oi_2_Y_012:74 a221oi_2_Y_012:75 741.708155
77 a221oi_2_Y_012:75 a221oi_2_Y_012:76 741.708155
78 a221oi_2_Y_012:76 a221oi_2_Y_012:77 741.708155
79 a221oi_2_Y_012:77 a221oi_2_Y_012:78 741.708155
80 a221oi_2_Y_012:78 a221oi_2_Y_012:79 741.708155
81 a221oi_2_Y_012:79 a221oi_2_Y_012:80 741.708155
82 a221oi_2_Y_012:80 a221oi_2_Y_012:81 741.708155
83 a221oi_2_Y_012:81 a221oi_2_Y_012:82 741.708155
84 a221oi_2_Y_012:82 a221oi_2_Y_012:83 741.708155
85 a221oi_2_Y_012:83 a221oi_2_Y_012:84 741.708155
86 a221oi_2_Y_012:84 a221oi_2_Y_012:85 741.708155
87 a221oi_2_Y_012:85 a221oi_2_Y_012:86 741.708155
88 a221oi_2_Y_012:86 a221oi_2_Y_012:87 741.708155
89 a221oi_2_Y_012:87 a221oi_2_Y_012:88 741.708155
90 a221oi_2_Y_012:88 a221oi_2_Y_012:89 741.708155
91 a221oi_2_Y_012:89 u2:A 0
*END
