// Written by abceff nets -seed 1
// Case net fa_1_COUT_012: fa_1 COUT driving a star of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_012"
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

*D_NET fa_1_COUT_012 94.6663712
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_012:1 0.876540474
2 fa_1_COUT_012:2 0.876540474
3 fa_1_COUT_012:3 0.876540474
4 fa_1_COUT_012:4 0.876540474
5 fa_1_COUT_012:5 0.876540474
6 fa_1_COUT_012:6 0.876540474
7 fa_1_COUT_012:7 0.876540474
8 fa_1_COUT_012:8 0.876540474
9 fa_1_COUT_012:9 0.876540474
10 fa_1_COUT_012:10 0.876540474
11 fa_1_COUT_012:11 0.876540474
12 fa_1_COUT_012:12 0.876540474
13 fa_1_COUT_012:13 0.876540474
14 fa_1_COUT_012:14 0.876540474
15 fa_1_COUT_012:15 0.876540474
16 fa_1_COUT_012:16 0.876540474
17 fa_1_COUT_012:17 0.876540474
18 fa_1_COUT_012:18 0.876540474
19 fa_1_COUT_012:19 0.876540474
20 fa_1_COUT_012:20 0.876540474
21 fa_1_COUT_012:21 0.876540474
22 fa_1_COUT_012:22 0.876540474
23 fa_1_COUT_012:23 0.876540474
24 fa_1_COUT_012:24 0.876540474
25 fa_1_COUT_012:25 0.876540474
26 fa_1_COUT_012:26 0.876540474
27 fa_1_COUT_012:27 0.876540474
28 fa_1_COUT_012:28 0.876540474
29 fa_1_COUT_012:29 0.876540474
30 fa_1_COUT_012:30 0.876540474
31 fa_1_COUT_012:31 0.876540474
32 fa_1_COUT_012:32 0.876540474
33 fa_1_COUT_012:33 0.876540474
34 fa_1_COUT_012:34 0.876540474
35 fa_1_COUT_012:35 0.876540474
36 fa_1_COUT_012:36 0.876540474
37 fa_1_COUT_012:37 0.876540474
38 fa_1_COUT_012:38 0.876540474
39 fa_1_COUT_012:39 0.876540474
40 fa_1_COUT_012:40 0.876540474
41 fa_1_COUT_012:41 0.876540474
42 fa_1_COUT_012:42 0.876540474
43 fa_1_COUT_012:43 0.876540474
44 fa_1_COUT_012:44 0.876540474
45 fa_1_COUT_012:45 0.876540474
46 fa_1_COUT_012:46 0.876540474
47 fa_1_COUT_012:47 0.876540474
48 fa_1_COUT_012:48 0.876540474
49 fa_1_COUT_012:49 0.876540474
50 fa_1_COUT_012:50 0.876540474
51 fa_1_COUT_012:51 0.876540474
52 fa_1_COUT_012:52 0.876540474
53 fa_1_COUT_012:53 0.876540474
54 fa_1_COUT_012:54 0.876540474
55 fa_1_COUT_012:55 0.438270237
56 fa_1_COUT_012:56 0.876540474
57 fa_1_COUT_012:57 0.876540474
58 fa_1_COUT_012:58 0.876540474
59 fa_1_COUT_012:59 0.876540474
60 fa_1_COUT_012:60 0.876540474
61 fa_1_COUT_012:61 0.876540474
62 fa_1_COUT_012:62 0.876540474
63 fa_1_COUT_012:63 0.876540474
64 fa_1_COUT_012:64 0.876540474
65 fa_1_COUT_012:65 0.876540474
66 fa_1_COUT_012:66 0.876540474
67 fa_1_COUT_012:67 0.876540474
68 fa_1_COUT_012:68 0.876540474
69 fa_1_COUT_012:69 0.876540474
70 fa_1_COUT_012:70 0.876540474
71 fa_1_COUT_012:71 0.876540474
72 fa_1_COUT_012:72 0.876540474
73 fa_1_COUT_012:73 0.876540474
74 fa_1_COUT_012:74 0.876540474
75 fa_1_COUT_012:75 0.876540474
76 fa_1_COUT_012:76 0.876540474
77 fa_1_COUT_012:77 0.876540474
78 fa_1_COUT_012:78 0.876540474
79 fa_1_COUT_012:79 0.876540474
80 fa_1_COUT_012:80 0.876540474
81 fa_1_COUT_012:81 0.876540474
82 fa_1_COUT_012:82 0.876540474
83 fa_1_COUT_012:83 0.876540474
84 fa_1_COUT_012:84 0.876540474
85 fa_1_COUT_012:85 0.876540474
86 fa_1_COUT_012:86 0.876540474
87 fa_1_COUT_012:87 0.876540474
88 fa_1_COUT_012:88 0.876540474
89 fa_1_COUT_012:89 0.876540474
90 fa_1_COUT_012:90 0.876540474
91 fa_1_COUT_012:91 0.876540474
92 fa_1_COUT_012:92 0.876540474
93 fa_1_COUT_012:93 0.876540474
94 fa_1_COUT_012:94 0.876540474
95 fa_1_COUT_012:95 0.876540474
96 fa_1_COUT_012:96 0.876540474
97 fa_1_COUT_012:97 0.876540474
98 fa_1_COUT_012:98 0.876540474
99 fa_1_COUT_012:99 0.876540474
100 fa_1_COUT_012:100 0.876540474
101 fa_1_COUT_012:101 0.876540474
102 fa_1_COUT_012:102 0.876540474
103 fa_1_COUT_012:103 0.876540474
104 fa_1_COUT_012:104 0.876540474
105 fa_1_COUT_012:105 0.876540474
106 fa_1_COUT_012:106 0.876540474
107 fa_1_COUT_012:107 0.876540474
108 fa_1_COUT_012:108 0.876540474
109 fa_1_COUT_012:109 0.438270237
*RES
1 u0:COUT fa_1_COUT_012:1 0
2 fa_1_COUT_012:1 fa_1_COUT_012:2 752.703529
3 fa_1_COUT_012:2 fa_1_COUT_012:3 752.703529
4 fa_1_COUT_012:3 fa_1_COUT_012:4 752.703529
5 fa_1_COUT_012:4 fa_1_COUT_012:5 752.703529
6 fa_1_COUT_012:5 fa_1_COUT_012:6 752.703529
7 fa_1_COUT_012:6 fa_1_COUT_012:7 752.703529
8 fa_1_COUT_012:7 fa_1_COUT_012:8 752.703529
9 fa_1_COUT_012:8 fa_1_COUT_012:9 752.703529
10 fa_1_COUT_012:9 fa_1_COUT_012:10 752.703529
11 fa_1_COUT_012:10 fa_1_COUT_012:11 752.703529
12 fa_1_COUT_012:11 fa_1_COUT_012:12 752.703529
13 fa_1_COUT_012:12 fa_1_COUT_012:13 752.703529
14 fa_1_COUT_012:13 fa_1_COUT_012:14 752.703529
15 fa_1_COUT_012:14 fa_1_COUT_012:15 752.703529
16 fa_1_COUT_012:15 fa_1_COUT_012:16 752.703529
17 fa_1_COUT_012:16 fa_1_COUT_012:17 752.703529
18 fa_1_COUT_012:17 fa_1_COUT_012:18 752.703529
19 fa_1_COUT_012:18 fa_1_COUT_012:19 752.703529
20 fa_1_COUT_012:19 fa_1_COUT_012:20 752.703529
21 fa_1_COUT_012:20 fa_1_COUT_012:21 752.703529
22 fa_1_COUT_012:21 fa_1_COUT_012:22 752.703529
23 fa_1_COUT_012:22 fa_1_COUT_012:23 752.703529
24 fa_1_COUT_012:23 fa_1_COUT_012:24 752.703529
25 fa_1_COUT_012:24 fa_1_COUT_012:25 752.703529
26 fa_1_COUT_012:25 fa_1_COUT_012:26 752.703529
27 fa_1_COUT_012:26 fa_1_COUT_012:27 752.703529
28 fa_1_COUT_012:27 fa_1_COUT_012:28 752.703529
29 fa_1_COUT_012:28 fa_1_COUT_012:29 752.703529
30 fa_1_COUT_012:29 fa_1_COUT_012:30 752.703529
31 fa_1_COUT_012:30 fa_1_COUT_012:31 752.703529
32 fa_1_COUT_012:31 fa_1_COUT_012:32 752.703529
33 fa_1_COUT_012:32 fa_1_COUT_012:33 752.703529
34 fa_1_COUT_012:33 fa_1_COUT_012:34 752.703529
35 fa_1_COUT_012:34 fa_1_COUT_012:35 752.703529
36 fa_1_COUT_012:35 fa_1_COUT_012:36 752.703529
37 fa_1_COUT_012:36 fa_1_COUT_012:37 752.703529
38 fa_1_COUT_012:37 fa_1_COUT_012:38 752.703529
39 fa_1_COUT_012:38 fa_1_COUT_012:39 752.703529
40 fa_1_COUT_012:39 fa_1_COUT_012:40 752.703529
41 fa_1_COUT_012:40 fa_1_COUT_012:41 752.703529
42 fa_1_COUT_012:41 fa_1_COUT_012:42 752.703529
43 fa_1_COUT_012:42 fa_1_COUT_012:43 752.703529
44 fa_1_COUT_012:43 fa_1_COUT_012:44 752.703529
45 fa_1_COUT_012:44 fa_1_COUT_012:45 752.703529
46 fa_1_COUT_012:45 fa_1_COUT_012:46 752.703529
47 fa_1_COUT_012:46 fa_1_COUT_012:47 752.703529
48 fa_1_COUT_012:47 fa_1_COUT_012:48 752.703529
49 fa_1_COUT_012:48 fa_1_COUT_012:49 752.703529
50 fa_1_COUT_012:49 fa_1_COUT_012:50 752.703529
51 fa_1_COUT_012:50 fa_1_COUT_012:51 752.703529
52 fa_1_COUT_012:51 fa_1_COUT_012:52 752.703529
53 fa_1_COUT_012:52 fa_1_COUT_012:53 752.703529
54 fa_1_COUT_012:53 fa_1_COUT_012:54 752.703529
55 fa_1_COUT_012:54 fa_1_COUT_012:55 752.703529
56 fa_1_COUT_012:55 u1:B 0
57 fa_1_COUT_012:1 fa_1_COUT_012:56 752.703529
58 fa_1_COUT_012:56 fa_1_COUT_012:57 752.703529
59 fa_1_COUT_012:57 fa_1_COUT_012:58 752.703529
60 fa_1_COUT_012:58 fa_1_COUT_012:59 752.703529
61 fa_1_COUT_012:59 fa_1_COUT_012:60 752.703529
62 fa_1_COUT_012:60 fa_1_COUT_012:61 752.703529
63 fa_1_COUT_012:61 fa_1_COUT_012:62 752.703529
64 fa_1_COUT_012:62 fa_1_COUT_012:63 752.703529
65 fa_1_COUT_012:63 fa_1_COUT_012:64 752.703529
66 fa_1_COUT_012:64 fa_1_COUT_012:65 752.703529
67 fa_1_COUT_012:65 fa_1_COUT_012:66 752.703529
68 fa_1_COUT_012:66 fa_1_COUT_012:67 752.703529
69 fa_1_COUT_012:67 fa_1_COUT_012:68 752.703529
70 fa_1_COUT_012:68 fa_1_COUT_012:69 752.703529
71 fa_1_COUT_012:69 fa_1_COUT_012:70 752.703529
72 fa_1_COUT_012:70 fa_1_COUT_012:71 752.703529
73 fa_1_COUT_012:71 fa_1_COUT_012:72 752.703529
74 fa_1_COUT_012:72 fa_1_COUT_012:73 752.703529
75 fa_1_COUT_012:73 fa_1_COUT_012:74 752.703529
76 fa_1_COUT_012:74 fa_1_COUT_012:75 752.703529
77 fa_1_COUT_012:75 fa_1_COUT_012:76 752.703529
78 fa_1_COUT_012:76 fa_1_COUT_012:77 752.703529
79 fa_1_COUT_012:77 fa_1_COUT_012:78 752.703529
80 fa_1_COUT_012:78 fa_1_COUT_012:79 752.703529
81 fa_1_COUT_012:79 fa_1_COUT_012:80 752.703529
82 fa_1_COUT_012:80 fa_1_COUT_012:81 752.703529
83 fa_1_COUT_012:81 fa_1_COUT_012:82 752.703529
84 fa_1_COUT_012:82 fa_1_COUT_012:83 752.703529
85 fa_1_COUT_012:83 fa_1_COUT_012:84 752.703529
86 fa_1_COUT_012:84 fa_1_COUT_012:85 752.703529
87 fa_1_COUT_012:85 fa_1_COUT_012:86 752.703529
88 fa_1_COUT_012:86 fa_1_COUT_012:87 752.703529
89 fa_1_COUT_012:87 fa_1_COUT_012:88 752.703529
90 fa_1_COUT_012:88 fa_1_COUT_012:89 752.703529
91 fa_1_COUT_012:89 fa_1_COUT_012:90 752.703529
92 fa_1_COUT_012:90 fa_1_COUT_012:91 752.703529
93 fa_1_COUT_012:91 fa_1_COUT_012:92 752.703529
94 fa_1_COUT_012:92 fa_1_COUT_012:93 752.703529
95 fa_1_COUT_012:93 fa_1_COUT_012:94 752.703529
96 fa_1_COUT_012:94 fa_1_COUT_012:95 752.703529
97 fa_1_COUT_012:95 fa_1_COUT_012:96 752.703529
98 fa_1_COUT_012:96 fa_1_COUT_012:97 752.703529
99 fa_1_COUT_012:97 fa_1_COUT_012:98 752.703529
100 fa_1_COUT_012:98 fa_1_COUT_012:99 752.703529
101 fa_1_COUT_012:99 fa_1_COUT_012:100 752.703529
102 fa_1_COUT_012:100 fa_1_COUT_012:101 752.703529
103 fa_1_COUT_012:101 fa_1_COUT_012:102 752.703529
104 fa_1_COUT_012:102 fa_1_COUT_012:103 752.703529
105 fa_1_COUT_012:103 fa_1_COUT_012:104 752.703529
106 fa_1_COUT_012:104 fa_1_COUT_012:105 752.703529
107 fa_1_COUT_012:105 fa_1_COUT_012:106 752.703529
108 fa_1_COUT_012:106 fa_1_COUT_012:107 752.703529
109 fa_1_COUT_012:107 fa_1_COUT_012:108 752.703529
110 fa_1_COUT_012:108 fa_1_COUT_012:109 752.703529
111 fa_1_COUT_012:109 u2:A 0
*END
