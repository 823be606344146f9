// Written by abceff nets -seed 1
// Case net inv_1_Y_033: inv_1 Y driving a comb of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_033"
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

*D_NET inv_1_Y_033 85.5497321
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:C I *D sky130_fd_sc_hd__nand3_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_033:1 0.411296789
2 inv_1_Y_033:2 0.822593578
3 inv_1_Y_033:3 0.822593578
4 inv_1_Y_033:4 0.822593578
5 inv_1_Y_033:5 0.822593578
6 inv_1_Y_033:6 0.822593578
7 inv_1_Y_033:7 0.822593578
8 inv_1_Y_033:8 0.822593578
9 inv_1_Y_033:9 0.822593578
10 inv_1_Y_033:10 0.822593578
11 inv_1_Y_033:11 0.822593578
12 inv_1_Y_033:12 0.822593578
13 inv_1_Y_033:13 0.822593578
14 inv_1_Y_033:14 1.23389037
15 inv_1_Y_033:15 0.822593578
16 inv_1_Y_033:16 0.822593578
17 inv_1_Y_033:17 0.822593578
18 inv_1_Y_033:18 0.822593578
19 inv_1_Y_033:19 0.822593578
20 inv_1_Y_033:20 0.822593578
21 inv_1_Y_033:21 0.822593578
22 inv_1_Y_033:22 0.822593578
23 inv_1_Y_033:23 0.822593578
24 inv_1_Y_033:24 0.822593578
25 inv_1_Y_033:25 0.822593578
26 inv_1_Y_033:26 0.822593578
27 inv_1_Y_033:27 0.411296789
28 inv_1_Y_033:28 0.822593578
29 inv_1_Y_033:29 0.822593578
30 inv_1_Y_033:30 0.822593578
31 inv_1_Y_033:31 0.822593578
32 inv_1_Y_033:32 0.822593578
33 inv_1_Y_033:33 0.822593578
34 inv_1_Y_033:34 0.822593578
35 inv_1_Y_033:35 0.822593578
36 inv_1_Y_033:36 0.822593578
37 inv_1_Y_033:37 0.822593578
38 inv_1_Y_033:38 0.822593578
39 inv_1_Y_033:39 0.822593578
40 inv_1_Y_033:40 1.23389037
41 inv_1_Y_033:41 0.822593578
42 inv_1_Y_033:42 0.822593578
43 inv_1_Y_033:43 0.822593578
44 inv_1_Y_033:44 0.822593578
45 inv_1_Y_033:45 0.822593578
46 inv_1_Y_033:46 0.822593578
47 inv_1_Y_033:47 0.822593578
48 inv_1_Y_033:48 0.822593578
49 inv_1_Y_033:49 0.822593578
50 inv_1_Y_033:50 0.822593578
51 inv_1_Y_033:51 0.822593578
52 inv_1_Y_033:52 0.822593578
53 inv_1_Y_033:53 0.411296789
54 inv_1_Y_033:54 0.822593578
55 inv_1_Y_033:55 0.822593578
56 inv_1_Y_033:56 0.822593578
57 inv_1_Y_033:57 0.822593578
58 inv_1_Y_033:58 0.822593578
59 inv_1_Y_033:59 0.822593578
60 inv_1_Y_033:60 0.822593578
61 inv_1_Y_033:61 0.822593578
62 inv_1_Y_033:62 0.822593578
63 inv_1_Y_033:63 0.822593578
64 inv_1_Y_033:64 0.822593578
65 inv_1_Y_033:65 0.822593578
66 inv_1_Y_033:66 1.23389037
67 inv_1_Y_033:67 0.822593578
68 inv_1_Y_033:68 0.822593578
69 inv_1_Y_033:69 0.822593578
70 inv_1_Y_033:70 0.822593578
71 inv_1_Y_033:71 0.822593578
72 inv_1_Y_033:72 0.822593578
73 inv_1_Y_033:73 0.822593578
74 inv_1_Y_033:74 0.822593578
75 inv_1_Y_033:75 0.822593578
76 inv_1_Y_033:76 0.822593578
77 inv_1_Y_033:77 0.822593578
78 inv_1_Y_033:78 0.822593578
79 inv_1_Y_033:79 0.411296789
80 inv_1_Y_033:80 0.822593578
81 inv_1_Y_033:81 0.822593578
82 inv_1_Y_033:82 0.822593578
83 inv_1_Y_033:83 0.822593578
84 inv_1_Y_033:84 0.822593578
85 inv_1_Y_033:85 0.822593578
86 inv_1_Y_033:86 0.822593578
87 inv_1_Y_033:87 0.822593578
88 inv_1_Y_033:88 0.822593578
89 inv_1_Y_033:89 0.822593578
90 inv_1_Y_033:90 0.822593578
91 inv_1_Y_033:91 0.822593578
92 inv_1_Y_033:92 0.822593578
93 inv_1_Y_033:93 0.822593578
94 inv_1_Y_033:94 0.822593578
95 inv_1_Y_033:95 0.822593578
96 inv_1_Y_033:96 0.822593578
97 inv_1_Y_033:97 0.822593578
98 inv_1_Y_033:98 0.822593578
99 inv_1_Y_033:99 0.822593578
100 inv_1_Y_033:100 0.822593578
101 inv_1_Y_033:101 0.822593578
102 inv_1_Y_033:102 0.822593578
103 inv_1_Y_033:103 0.822593578
104 inv_1_Y_033:104 0.822593578
105 inv_1_Y_033:105 0.411296789
*RES
1 u0:Y inv_1_Y_033:1 0
2 inv_1_Y_033:1 inv_1_Y_033:2 706.378208
3 inv_1_Y_033:2 inv_1_Y_033:3 706.378208
4 inv_1_Y_033:3 inv_1_Y_033:4 706.378208
5 inv_1_Y_033:4 inv_1_Y_033:5 706.378208
6 inv_1_Y_033:5 inv_1_Y_033:6 706.378208
7 inv_1_Y_033:6 inv_1_Y_033:7 706.378208
8 inv_1_Y_033:7 inv_1_Y_033:8 706.378208
9 inv_1_Y_033:8 inv_1_Y_033:9 706.378208
10 inv_1_Y_033:9 inv_1_Y_033:10 706.378208
11 inv_1_Y_033:10 inv_1_Y_033:11 706.378208
12 inv_1_Y_033:11 inv_1_Y_033:12 706.378208
13 inv_1_Y_033:12 inv_1_Y_033:13 706.378208
14 inv_1_Y_033:13 inv_1_Y_033:14 706.378208
15 inv_1_Y_033:14 inv_1_Y_033:15 706.378208
16 inv_1_Y_033:15 inv_1_Y_033:16 706.378208
17 inv_1_Y_033:16 inv_1_Y_033:17 706.378208
18 inv_1_Y_033:17 inv_1_Y_033:18 706.378208
19 inv_1_Y_033:18 inv_1_Y_033:19 706.378208
20 inv_1_Y_033:19 inv_1_Y_033:20 706.378208
21 inv_1_Y_033:20 inv_1_Y_033:21 706.378208
22 inv_1_Y_033:21 inv_1_Y_033:22 706.378208
23 inv_1_Y_033:22 inv_1_Y_033:23 706.378208
24 inv_1_Y_033:23 inv_1_Y_033:24 706.378208
25 inv_1_Y_033:24 inv_1_Y_033:25 706.378208
26 inv_1_Y_033:25 inv_1_Y_033:26 706.378208
27 inv_1_Y_033:26 inv_1_Y_033:27 706.378208
28 inv_1_Y_033:27 u1:B 0
29 inv_1_Y_033:14 inv_1_Y_033:28 706.378208
30 inv_1_Y_033:28 inv_1_Y_033:29 706.378208
31 inv_1_Y_033:29 inv_1_Y_033:30 706.378208
32 inv_1_Y_033:30 inv_1_Y_033:31 706.378208
33 inv_1_Y_033:31 inv_1_Y_033:32 706.378208
34 inv_1_Y_033:32 inv_1_Y_033:33 706.378208
35 inv_1_Y_033:33 inv_1_Y_033:34 706.378208
36 inv_1_Y_033:34 inv_1_Y_033:35 706.378208
37 inv_1_Y_033:35 inv_1_Y_033:36 706.378208
38 inv_1_Y_033:36 inv_1_Y_033:37 706.378208
39 inv_1_Y_033:37 inv_1_Y_033:38 706.378208
40 inv_1_Y_033:38 inv_1_Y_033:39 706.378208
41 inv_1_Y_033:39 inv_1_Y_033:40 706.378208
42 inv_1_Y_033:40 inv_1_Y_033:41 706.378208
43 inv_1_Y_033:41 inv_1_Y_033:42 706.378208
44 inv_1_Y_033:42 inv_1_Y_033:43 706.378208
45 inv_1_Y_033:43 inv_1_Y_033:44 706.378208
46 inv_1_Y_033:44 inv_1_Y_033:45 706.378208
47 inv_1_Y_033:45 inv_1_Y_033:46 706.378208
48 inv_1_Y_033:46 inv_1_Y_033:47 706.378208
49 inv_1_Y_033:47 inv_1_Y_033:48 706.378208
50 inv_1_Y_033:48 inv_1_Y_033:49 706.378208
51 inv_1_Y_033:49 inv_1_Y_033:50 706.378208
52 inv_1_Y_033:50 inv_1_Y_033:51 706.378208
53 inv_1_Y_033:51 inv_1_Y_033:52 706.378208
54 inv_1_Y_033:52 inv_1_Y_033:53 706.378208
55 inv_1_Y_033:53 u2:C 0
56 inv_1_Y_033:40 inv_1_Y_033:54 706.378208
57 inv_1_Y_033:54 inv_1_Y_033:55 706.378208
58 inv_1_Y_033:55 inv_1_Y_033:56 706.378208
59 inv_1_Y_033:56 inv_1_Y_033:57 706.378208
60 inv_1_Y_033:57 inv_1_Y_033:58 706.378208
61 inv_1_Y_033:58 inv_1_Y_033:59 706.378208
62 inv_1_Y_033:59 inv_1_Y_033:60 706.378208
63 inv_1_Y_033:60 inv_1_Y_033:61 706.378208
64 inv_1_Y_033:61 inv_1_Y_033:62 706.378208
65 inv_1_Y_033:62 inv_1_Y_033:63 706.378208
66 inv_1_Y_033:63 inv_1_Y_033:64 706.378208
67 inv_1_Y_033:64 inv_1_Y_033:65 706.378208
68 inv_1_Y_033:65 inv_1_Y_033:66 706.378208
69 inv_1_Y_033:66 inv_1_Y_033:67 706.378208
70 inv_1_Y_033:67 inv_1_Y_033:68 706.378208
71 inv_1_Y_033:68 inv_1_Y_033:69 706.378208
72 inv_1_Y_033:69 inv_1_Y_033:70 706.378208
73 inv_1_Y_033:70 inv_1_Y_033:71 706.378208
74 inv_1_Y_033:71 inv_1_Y_033:72 706.378208
75 inv_1_Y_033:72 inv_1_Y_033:73 706.378208
76 inv_1_Y_033:73 inv_1_Y_033:74 706.378208
77 inv_1_Y_033:74 inv_1_Y_033:75 706.378208
78 inv_1_Y_033:75 inv_1_Y_033:76 706.378208
79 inv_1_Y_033:76 inv_1_Y_033:77 706.378208
80 inv_1_Y_033:77 inv_1_Y_033:78 706.378208
81 inv_1_Y_033:78 inv_1_Y_033:79 706.378208
82 inv_1_Y_033:79 u3:B 0
83 inv_1_Y_033:66 inv_1_Y_033:80 706.378208
84 inv_1_Y_033:80 inv_1_Y_033:81 706.378208
85 inv_1_Y_033:81 inv_1_Y_033:82 706.378208
86 inv_1_Y_033:82 inv_1_Y_033:83 706.378208
87 inv_1_Y_033:83 inv_1_Y_033:84 706.378208
88 inv_1_Y_033:84 inv_1_Y_033:85 706.378208
89 inv_1_Y_033:85 inv_1_Y_033:86 706.378208
90 inv_1_Y_033:86 inv_1_Y_033:87 706.378208
91 inv_1_Y_033:87 inv_1_Y_033:88 706.378208
92 inv_1_Y_033:88 inv_1_Y_033:89 706.378208
93 inv_1_Y_033:89 inv_1_Y_033:90 706.378208
94 inv_1_Y_033:90 inv_1_Y_033:91 706.378208
95 inv_1_Y_033:91 inv_1_Y_033:92 706.378208
96 inv_1_Y_033:92 inv_1_Y_033:93 706.378208
97 inv_1_Y_033:93 inv_1_Y_033:94 706.378208
98 inv_1_Y_033:94 inv_1_Y_033:95 706.378208
99 inv_1_Y_033:95 inv_1_Y_033:96 706.378208
100 inv_1_Y_033:96 inv_1_Y_033:97 706.378208
101 inv_1_Y_033:97 inv_1_Y_033:98 706.378208
102 inv_1_Y_033:98 inv_1_Y_033:99 706.378208
103 inv_1_Y_033:99 inv_1_Y_033:100 706.378208
104 inv_1_Y_033:100 inv_1_Y_033:101 706.378208
105 inv_1_Y_033:101 inv_1_Y_033:102 706.378208
106 inv_1_Y_033:102 inv_1_Y_033:103 706.378208
107 inv_1_Y_033:103 inv_1_Y_033:104 706.378208
108 inv_1_Y_033:104 inv_1_Y_033:105 706.378208
109 inv_1_Y_033:105 u4:A 0
*END
