// Written by abceff nets -seed 1
// Case net inv_1_Y_009: inv_1 Y driving a comb of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_009"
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

*D_NET inv_1_Y_009 89.0919815
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__nand3_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_009:1 0.37121659
2 inv_1_Y_009:2 0.742433179
3 inv_1_Y_009:3 0.742433179
4 inv_1_Y_009:4 0.742433179
5 inv_1_Y_009:5 0.742433179
6 inv_1_Y_009:6 1.15489606
7 inv_1_Y_009:7 0.824925755
8 inv_1_Y_009:8 0.824925755
9 inv_1_Y_009:9 0.824925755
10 inv_1_Y_009:10 0.824925755
11 inv_1_Y_009:11 0.824925755
12 inv_1_Y_009:12 0.824925755
13 inv_1_Y_009:13 0.824925755
14 inv_1_Y_009:14 0.824925755
15 inv_1_Y_009:15 0.412462877
16 inv_1_Y_009:16 0.742433179
17 inv_1_Y_009:17 0.742433179
18 inv_1_Y_009:18 0.742433179
19 inv_1_Y_009:19 0.742433179
20 inv_1_Y_009:20 1.15489606
21 inv_1_Y_009:21 0.824925755
22 inv_1_Y_009:22 0.824925755
23 inv_1_Y_009:23 0.824925755
24 inv_1_Y_009:24 0.824925755
25 inv_1_Y_009:25 0.824925755
26 inv_1_Y_009:26 0.824925755
27 inv_1_Y_009:27 0.824925755
28 inv_1_Y_009:28 0.824925755
29 inv_1_Y_009:29 0.412462877
30 inv_1_Y_009:30 0.742433179
31 inv_1_Y_009:31 0.742433179
32 inv_1_Y_009:32 0.742433179
33 inv_1_Y_009:33 0.742433179
34 inv_1_Y_009:34 1.15489606
35 inv_1_Y_009:35 0.824925755
36 inv_1_Y_009:36 0.824925755
37 inv_1_Y_009:37 0.824925755
38 inv_1_Y_009:38 0.824925755
39 inv_1_Y_009:39 0.824925755
40 inv_1_Y_009:40 0.824925755
41 inv_1_Y_009:41 0.824925755
42 inv_1_Y_009:42 0.824925755
43 inv_1_Y_009:43 0.412462877
44 inv_1_Y_009:44 0.742433179
45 inv_1_Y_009:45 0.742433179
46 inv_1_Y_009:46 0.742433179
47 inv_1_Y_009:47 0.742433179
48 inv_1_Y_009:48 1.15489606
49 inv_1_Y_009:49 0.824925755
50 inv_1_Y_009:50 0.824925755
51 inv_1_Y_009:51 0.824925755
52 inv_1_Y_009:52 0.824925755
53 inv_1_Y_009:53 0.824925755
54 inv_1_Y_009:54 0.824925755
55 inv_1_Y_009:55 0.824925755
56 inv_1_Y_009:56 0.824925755
57 inv_1_Y_009:57 0.412462877
58 inv_1_Y_009:58 0.742433179
59 inv_1_Y_009:59 0.742433179
60 inv_1_Y_009:60 0.742433179
61 inv_1_Y_009:61 0.742433179
62 inv_1_Y_009:62 1.15489606
63 inv_1_Y_009:63 0.824925755
64 inv_1_Y_009:64 0.824925755
65 inv_1_Y_009:65 0.824925755
66 inv_1_Y_009:66 0.824925755
67 inv_1_Y_009:67 0.824925755
68 inv_1_Y_009:68 0.824925755
69 inv_1_Y_009:69 0.824925755
70 inv_1_Y_009:70 0.824925755
71 inv_1_Y_009:71 0.412462877
72 inv_1_Y_009:72 0.742433179
73 inv_1_Y_009:73 0.742433179
74 inv_1_Y_009:74 0.742433179
75 inv_1_Y_009:75 0.742433179
76 inv_1_Y_009:76 1.15489606
77 inv_1_Y_009:77 0.824925755
78 inv_1_Y_009:78 0.824925755
79 inv_1_Y_009:79 0.824925755
80 inv_1_Y_009:80 0.824925755
81 inv_1_Y_009:81 0.824925755
82 inv_1_Y_009:82 0.824925755
83 inv_1_Y_009:83 0.824925755
84 inv_1_Y_009:84 0.824925755
85 inv_1_Y_009:85 0.412462877
86 inv_1_Y_009:86 0.742433179
87 inv_1_Y_009:87 0.742433179
88 inv_1_Y_009:88 0.742433179
89 inv_1_Y_009:89 0.742433179
90 inv_1_Y_009:90 1.15489606
91 inv_1_Y_009:91 0.824925755
92 inv_1_Y_009:92 0.824925755
93 inv_1_Y_009:93 0.824925755
94 inv_1_Y_009:94 0.824925755
95 inv_1_Y_009:95 0.824925755
96 inv_1_Y_009:96 0.824925755
97 inv_1_Y_009:97 0.824925755
98 inv_1_Y_009:98 0.824925755
99 inv_1_Y_009:99 0.412462877
100 inv_1_Y_009:100 0.742433179
101 inv_1_Y_009:101 0.742433179
102 inv_1_Y_009:102 0.742433179
103 inv_1_Y_009:103 0.742433179
104 inv_1_Y_009:104 0.783679467
105 inv_1_Y_009:105 0.824925755
106 inv_1_Y_009:106 0.824925755
107 inv_1_Y_009:107 0.824925755
108 inv_1_Y_009:108 0.824925755
109 inv_1_Y_009:109 0.824925755
110 inv_1_Y_009:110 0.824925755
111 inv_1_Y_009:111 0.824925755
112 inv_1_Y_009:112 0.824925755
113 inv_1_Y_009:113 0.412462877
*RES
1 u0:Y inv_1_Y_009:1 0
2 inv_1_Y_009:1 inv_1_Y_009:2 637.542807
3 inv_1_Y_009:2 inv_1_Y_009:3 637.542807
4 inv_1_Y_009:3 inv_1_Y_009:4 637.542807
5 inv_1_Y_009:4 inv_1_Y_009:5 637.542807
6 inv_1_Y_009:5 inv_1_Y_009:6 637.542807
7 inv_1_Y_009:6 inv_1_Y_009:7 708.380897
8 inv_1_Y_009:7 inv_1_Y_009:8 708.380897
9 inv_1_Y_009:8 inv_1_Y_009:9 708.380897
10 inv_1_Y_009:9 inv_1_Y_009:10 708.380897
11 inv_1_Y_009:10 inv_1_Y_009:11 708.380897
12 inv_1_Y_009:11 inv_1_Y_009:12 708.380897
13 inv_1_Y_009:12 inv_1_Y_009:13 708.380897
14 inv_1_Y_009:13 inv_1_Y_009:14 708.380897
15 inv_1_Y_009:14 inv_1_Y_009:15 708.380897
16 inv_1_Y_009:15 u1:B 0
17 inv_1_Y_009:6 inv_1_Y_009:16 637.542807
18 inv_1_Y_009:16 inv_1_Y_009:17 637.542807
19 inv_1_Y_009:17 inv_1_Y_009:18 637.542807
20 inv_1_Y_009:18 inv_1_Y_009:19 637.542807
21 inv_1_Y_009:19 inv_1_Y_009:20 637.542807
22 inv_1_Y_009:20 inv_1_Y_009:21 708.380897
23 inv_1_Y_009:21 inv_1_Y_009:22 708.380897
24 inv_1_Y_009:22 inv_1_Y_009:23 708.380897
25 inv_1_Y_009:23 inv_1_Y_009:24 708.380897
26 inv_1_Y_009:24 inv_1_Y_009:25 708.380897
27 inv_1_Y_009:25 inv_1_Y_009:26 708.380897
28 inv_1_Y_009:26 inv_1_Y_009:27 708.380897
29 inv_1_Y_009:27 inv_1_Y_009:28 708.380897
30 inv_1_Y_009:28 inv_1_Y_009:29 708.380897
31 inv_1_Y_009:29 u2:A 0
32 inv_1_Y_009:20 inv_1_Y_009:30 637.542807
33 inv_1_Y_009:30 inv_1_Y_009:31 637.542807
34 inv_1_Y_009:31 inv_1_Y_009:32 637.542807
35 inv_1_Y_009:32 inv_1_Y_009:33 637.542807
36 inv_1_Y_009:33 inv_1_Y_009:34 637.542807
37 inv_1_Y_009:34 inv_1_Y_009:35 708.380897
38 inv_1_Y_009:35 inv_1_Y_009:36 708.380897
39 inv_1_Y_009:36 inv_1_Y_009:37 708.380897
40 inv_1_Y_009:37 inv_1_Y_009:38 708.380897
41 inv_1_Y_009:38 inv_1_Y_009:39 708.380897
42 inv_1_Y_009:39 inv_1_Y_009:40 708.380897
43 inv_1_Y_009:40 inv_1_Y_009:41 708.380897
44 inv_1_Y_009:41 inv_1_Y_009:42 708.380897
45 inv_1_Y_009:42 inv_1_Y_009:43 708.380897
46 inv_1_Y_009:43 u3:B 0
47 inv_1_Y_009:34 inv_1_Y_009:44 637.542807
48 inv_1_Y_009:44 inv_1_Y_009:45 637.542807
49 inv_1_Y_009:45 inv_1_Y_009:46 637.542807
50 inv_1_Y_009:46 inv_1_Y_009:47 637.542807
51 inv_1_Y_009:47 inv_1_Y_009:48 637.542807
52 inv_1_Y_009:48 inv_1_Y_009:49 708.380897
53 inv_1_Y_009:49 inv_1_Y_009:50 708.380897
54 inv_1_Y_009:50 inv_1_Y_009:51 708.380897
55 inv_1_Y_009:51 inv_1_Y_009:52 708.380897
56 inv_1_Y_009:52 inv_1_Y_009:53 708.380897
57 inv_1_Y_009:53 inv_1_Y_009:54 708.380897
58 inv_1_Y_009:54 inv_1_Y_009:55 708.380897
59 inv_1_Y_009:55 inv_1_Y_009:56 708.380897
60 inv_1_Y_009:56 inv_1_Y_009:57 708.380897
61 inv_1_Y_009:57 u4:B 0
62 inv_1_Y_009:48 inv_1_Y_009:58 637.542807
63 inv_1_Y_009:58 inv_1_Y_009:59 637.542807
64 inv_1_Y_009:59 inv_1_Y_009:60 637.542807
65 inv_1_Y_009:60 inv_1_Y_009:61 637.542807
66 inv_1_Y_009:61 inv_1_Y_009:62 637.542807
67 inv_1_Y_009:62 inv_1_Y_009:63 708.380897
68 inv_1_Y_009:63 inv_1_Y_009:64 708.380897
69 inv_1_Y_009:64 inv_1_Y_009:65 708.380897
70 inv_1_Y_009:65 inv_1_Y_009:66 708.380897
71 inv_1_Y_009:66 inv_1_Y_009:67 708.380897
72 inv_1_Y_009:67 inv_1_Y_009:68 708.380897
73 inv_1_Y_009:68 inv_1_Y_009:69 708.380897
74 inv_1_Y_009:69 inv_1_Y_009:70 708.380897
75 inv_1_Y_009:70 inv_1_Y_009:71 708.380897
76 inv_1_Y_009:71 u5:A 0
77 inv_1_Y_009:62 inv_1_Y_009:72 637.542807
78 inv_1_Y_009:72 inv_1_Y_009:73 637.542807
79 inv_1_Y_009:73 inv_1_Y_009:74 637.542807
80 inv_1_Y_009:74 inv_1_Y_009:75 637.542807
81 inv_1_Y_009:75 inv_1_Y_009:76 637.542807
82 inv_1_Y_009:76 inv_1_Y_009:77 708.380897
83 inv_1_Y_009:77 inv_1_Y_009:78 708.380897
84 inv_1_Y_009:78 inv_1_Y_009:79 708.380897
85 inv_1_Y_009:79 inv_1_Y_009:80 708.380897
86 inv_1_Y_009:80 inv_1_Y_009:81 708.380897
87 inv_1_Y_009:81 inv_1_Y_009:82 708.380897
88 inv_1_Y_009:82 inv_1_Y_009:83 708.380897
89 inv_1_Y_009:83 inv_1_Y_009:84 708.380897
90 inv_1_Y_009:84 inv_1_Y_009:85 708.380897
91 inv_1_Y_009:85 u6:A 0
92 inv_1_Y_009:76 inv_1_Y_009:86 637.542807
93 inv_1_Y_009:86 inv_1_Y_009:87 637.542807
94 inv_1_Y_009:87 inv_1_Y_009:88 637.542807
95 inv_1_Y_009:88 inv_1_Y_009:89 637.542807
96 inv_1_Y_009:89 inv_1_Y_009:90 637.542807
97 inv_1_Y_009:90 inv_1_Y_009:91 708.380897
98 inv_1_Y_009:91 inv_1_Y_009:92 708.380897
99 inv_1_Y_009:92 inv_1_Y_009:93 708.380897
100 inv_1_Y_009:93 inv_1_Y_009:94 708.380897
101 inv_1_Y_009:94 inv_1_Y_009:95 708.380897
102 inv_1_Y_009:95 inv_1_Y_009:96 708.380897
103 inv_1_Y_009:96 inv_1_Y_009:97 708.380897
104 inv_1_Y_009:97 inv_1_Y_009:98 708.380897
105 inv_1_Y_009:98 inv_1_Y_009:99 708.380897
106 inv_1_Y_009:99 u7:A 0
107 inv_1_Y_009:90 inv_1_Y_009:100 637.542807
108 inv_1_Y_009:100 inv_1_Y_009:101 637.542807
109 inv_1_Y_009:101 inv_1_Y_009:102 637.542807
110 inv_1_Y_009:102 inv_1_Y_009:103 637.542807
111 inv_1_Y_009:103 inv_1_Y_009:104 637.542807
112 inv_1_Y_009:104 inv_1_Y_009:105 708.380897
113 inv_1_Y_009:105 inv_1_Y_009:106 708.380897
114 inv_1_Y_009:106 inv_1_Y_009:107 708.380897
115 inv_1_Y_009:107 inv_1_Y_009:108 708.380897
116 inv_1_Y_009:108 inv_1_Y_009:109 708.380897
117 inv_1_Y_009:109 inv_1_Y_009:110 708.380897
118 inv_1_Y_009:110 inv_1_Y_009:111 708.380897
119 inv_1_Y_009:111 inv_1_Y_009:112 708.380897
120 inv_1_Y_009:112 inv_1_Y_009:113 708.380897
121 inv_1_Y_009:113 u8:A 0
*END
