// Written by abceff nets -seed 1
// Case net mux2i_4_Y_024: mux2i_4 Y driving a htree of fanout 35 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_024"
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

*D_NET mux2i_4_Y_024 70.4713096
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*I u9:A I *D sky130_fd_sc_hd__nand3_1
*I u10:B I *D sky130_fd_sc_hd__nand2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:B I *D sky130_fd_sc_hd__xnor2_1
*I u13:B I *D sky130_fd_sc_hd__xnor2_1
*I u14:A I *D sky130_fd_sc_hd__nand2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:B I *D sky130_fd_sc_hd__xnor2_1
*I u17:B I *D sky130_fd_sc_hd__xnor2_1
*I u18:B I *D sky130_fd_sc_hd__xnor2_1
*I u19:A I *D sky130_fd_sc_hd__xnor2_1
*I u20:A I *D sky130_fd_sc_hd__xnor2_1
*I u21:A I *D sky130_fd_sc_hd__nand2_1
*I u22:A I *D sky130_fd_sc_hd__xnor2_1
*I u23:B I *D sky130_fd_sc_hd__nand2_1
*I u24:B I *D sky130_fd_sc_hd__nand2_1
*I u25:A I *D sky130_fd_sc_hd__nand2_1
*I u26:A I *D sky130_fd_sc_hd__nand2_1
*I u27:B I *D sky130_fd_sc_hd__nand2_1
*I u28:B I *D sky130_fd_sc_hd__xnor2_1
*I u29:B I *D sky130_fd_sc_hd__nand2_1
*I u30:B I *D sky130_fd_sc_hd__xnor2_1
*I u31:B I *D sky130_fd_sc_hd__nand2_1
*I u32:B I *D sky130_fd_sc_hd__nand2_1
*I u33:B I *D sky130_fd_sc_hd__xnor2_1
*I u34:A I *D sky130_fd_sc_hd__xnor2_1
*I u35:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_024:1 0.398142992
2 mux2i_4_Y_024:2 0.796285984
3 mux2i_4_Y_024:3 0.796285984
4 mux2i_4_Y_024:4 0.796285984
5 mux2i_4_Y_024:5 0.796285984
6 mux2i_4_Y_024:6 0.796285984
7 mux2i_4_Y_024:7 1.19442898
8 mux2i_4_Y_024:8 0.796285984
9 mux2i_4_Y_024:9 0.796285984
10 mux2i_4_Y_024:10 1.19442898
11 mux2i_4_Y_024:11 0.796285984
12 mux2i_4_Y_024:12 0.796285984
13 mux2i_4_Y_024:13 0.99535748
14 mux2i_4_Y_024:14 0.597214488
15 mux2i_4_Y_024:15 0.895821732
16 mux2i_4_Y_024:16 0.597214488
17 mux2i_4_Y_024:17 0.895821732
18 mux2i_4_Y_024:18 0.895821732
19 mux2i_4_Y_024:19 0.298607244
20 mux2i_4_Y_024:20 0.298607244
21 mux2i_4_Y_024:21 0.298607244
22 mux2i_4_Y_024:22 0.597214488
23 mux2i_4_Y_024:23 0.895821732
24 mux2i_4_Y_024:24 0.298607244
25 mux2i_4_Y_024:25 0.298607244
26 mux2i_4_Y_024:26 0.597214488
27 mux2i_4_Y_024:27 0.895821732
28 mux2i_4_Y_024:28 0.597214488
29 mux2i_4_Y_024:29 0.895821732
30 mux2i_4_Y_024:30 0.298607244
31 mux2i_4_Y_024:31 0.298607244
32 mux2i_4_Y_024:32 0.597214488
33 mux2i_4_Y_024:33 0.895821732
34 mux2i_4_Y_024:34 0.298607244
35 mux2i_4_Y_024:35 0.298607244
36 mux2i_4_Y_024:36 0.796285984
37 mux2i_4_Y_024:37 0.796285984
38 mux2i_4_Y_024:38 0.99535748
39 mux2i_4_Y_024:39 0.597214488
40 mux2i_4_Y_024:40 0.895821732
41 mux2i_4_Y_024:41 0.597214488
42 mux2i_4_Y_024:42 0.895821732
43 mux2i_4_Y_024:43 0.895821732
44 mux2i_4_Y_024:44 0.298607244
45 mux2i_4_Y_024:45 0.298607244
46 mux2i_4_Y_024:46 0.298607244
47 mux2i_4_Y_024:47 0.597214488
48 mux2i_4_Y_024:48 0.895821732
49 mux2i_4_Y_024:49 0.298607244
50 mux2i_4_Y_024:50 0.298607244
51 mux2i_4_Y_024:51 0.597214488
52 mux2i_4_Y_024:52 0.895821732
53 mux2i_4_Y_024:53 0.597214488
54 mux2i_4_Y_024:54 0.895821732
55 mux2i_4_Y_024:55 0.298607244
56 mux2i_4_Y_024:56 0.298607244
57 mux2i_4_Y_024:57 0.597214488
58 mux2i_4_Y_024:58 0.895821732
59 mux2i_4_Y_024:59 0.298607244
60 mux2i_4_Y_024:60 0.298607244
61 mux2i_4_Y_024:61 0.796285984
62 mux2i_4_Y_024:62 0.796285984
63 mux2i_4_Y_024:63 1.19442898
64 mux2i_4_Y_024:64 0.796285984
65 mux2i_4_Y_024:65 0.796285984
66 mux2i_4_Y_024:66 0.99535748
67 mux2i_4_Y_024:67 0.597214488
68 mux2i_4_Y_024:68 0.895821732
69 mux2i_4_Y_024:69 0.597214488
70 mux2i_4_Y_024:70 0.895821732
71 mux2i_4_Y_024:71 0.895821732
72 mux2i_4_Y_024:72 0.298607244
73 mux2i_4_Y_024:73 0.298607244
74 mux2i_4_Y_024:74 0.298607244
75 mux2i_4_Y_024:75 0.597214488
76 mux2i_4_Y_024:76 0.895821732
77 mux2i_4_Y_024:77 0.298607244
78 mux2i_4_Y_024:78 0.298607244
79 mux2i_4_Y_024:79 0.597214488
80 mux2i_4_Y_024:80 0.895821732
81 mux2i_4_Y_024:81 0.597214488
82 mux2i_4_Y_024:82 0.895821732
83 mux2i_4_Y_024:83 0.298607244
84 mux2i_4_Y_024:84 0.298607244
85 mux2i_4_Y_024:85 0.597214488
86 mux2i_4_Y_024:86 0.895821732
87 mux2i_4_Y_024:87 0.298607244
88 mux2i_4_Y_024:88 0.298607244
89 mux2i_4_Y_024:89 0.796285984
90 mux2i_4_Y_024:90 0.796285984
91 mux2i_4_Y_024:91 0.99535748
92 mux2i_4_Y_024:92 0.597214488
93 mux2i_4_Y_024:93 0.895821732
94 mux2i_4_Y_024:94 0.597214488
95 mux2i_4_Y_024:95 0.895821732
96 mux2i_4_Y_024:96 0.298607244
97 mux2i_4_Y_024:97 0.298607244
98 mux2i_4_Y_024:98 0.597214488
99 mux2i_4_Y_024:99 0.895821732
100 mux2i_4_Y_024:100 0.298607244
101 mux2i_4_Y_024:101 0.298607244
102 mux2i_4_Y_024:102 0.597214488
103 mux2i_4_Y_024:103 0.895821732
104 mux2i_4_Y_024:104 0.597214488
105 mux2i_4_Y_024:105 0.895821732
106 mux2i_4_Y_024:106 0.298607244
107 mux2i_4_Y_024:107 0.298607244
108 mux2i_4_Y_024:108 0.597214488
109 mux2i_4_Y_024:109 0.895821732
110 mux2i_4_Y_024:110 0.298607244
111 mux2i_4_Y_024:111 0.298607244
*RES
1 u0:Y mux2i_4_Y_024:1 0
2 mux2i_4_Y_024:1 mux2i_4_Y_024:2 683.78733
3 mux2i_4_Y_024:2 mux2i_4_Y_024:3 683.78733
4 mux2i_4_Y_024:3 mux2i_4_Y_024:4 683.78733
5 mux2i_4_Y_024:4 mux2i_4_Y_024:5 683.78733
6 mux2i_4_Y_024:5 mux2i_4_Y_024:6 683.78733
7 mux2i_4_Y_024:6 mux2i_4_Y_024:7 683.78733
8 mux2i_4_Y_024:7 mux2i_4_Y_024:8 683.78733
9 mux2i_4_Y_024:8 mux2i_4_Y_024:9 683.78733
10 mux2i_4_Y_024:9 mux2i_4_Y_024:10 683.78733
11 mux2i_4_Y_024:10 mux2i_4_Y_024:11 683.78733
12 mux2i_4_Y_024:11 mux2i_4_Y_024:12 683.78733
13 mux2i_4_Y_024:12 mux2i_4_Y_024:13 683.78733
14 mux2i_4_Y_024:13 mux2i_4_Y_024:14 512.840497
15 mux2i_4_Y_024:14 mux2i_4_Y_024:15 512.840497
16 mux2i_4_Y_024:15 mux2i_4_Y_024:16 512.840497
17 mux2i_4_Y_024:16 mux2i_4_Y_024:17 512.840497
18 mux2i_4_Y_024:17 mux2i_4_Y_024:18 512.840497
19 mux2i_4_Y_024:18 mux2i_4_Y_024:19 512.840497
20 mux2i_4_Y_024:19 u1:A 0
21 mux2i_4_Y_024:18 mux2i_4_Y_024:20 512.840497
22 mux2i_4_Y_024:20 u2:A 0
23 mux2i_4_Y_024:17 mux2i_4_Y_024:21 512.840497
24 mux2i_4_Y_024:21 u3:B 0
25 mux2i_4_Y_024:15 mux2i_4_Y_024:22 512.840497
26 mux2i_4_Y_024:22 mux2i_4_Y_024:23 512.840497
27 mux2i_4_Y_024:23 mux2i_4_Y_024:24 512.840497
28 mux2i_4_Y_024:24 u4:A 0
29 mux2i_4_Y_024:23 mux2i_4_Y_024:25 512.840497
30 mux2i_4_Y_024:25 u5:A 0
31 mux2i_4_Y_024:13 mux2i_4_Y_024:26 512.840497
32 mux2i_4_Y_024:26 mux2i_4_Y_024:27 512.840497
33 mux2i_4_Y_024:27 mux2i_4_Y_024:28 512.840497
34 mux2i_4_Y_024:28 mux2i_4_Y_024:29 512.840497
35 mux2i_4_Y_024:29 mux2i_4_Y_024:30 512.840497
36 mux2i_4_Y_024:30 u6:B 0
37 mux2i_4_Y_024:29 mux2i_4_Y_024:31 512.840497
38 mux2i_4_Y_024:31 u7:A 0
39 mux2i_4_Y_024:27 mux2i_4_Y_024:32 512.840497
40 mux2i_4_Y_024:32 mux2i_4_Y_024:33 512.840497
41 mux2i_4_Y_024:33 mux2i_4_Y_024:34 512.840497
42 mux2i_4_Y_024:34 u8:B 0
43 mux2i_4_Y_024:33 mux2i_4_Y_024:35 512.840497
44 mux2i_4_Y_024:35 u9:A 0
45 mux2i_4_Y_024:10 mux2i_4_Y_024:36 683.78733
46 mux2i_4_Y_024:36 mux2i_4_Y_024:37 683.78733
47 mux2i_4_Y_024:37 mux2i_4_Y_024:38 683.78733
48 mux2i_4_Y_024:38 mux2i_4_Y_024:39 512.840497
49 mux2i_4_Y_024:39 mux2i_4_Y_024:40 512.840497
50 mux2i_4_Y_024:40 mux2i_4_Y_024:41 512.840497
51 mux2i_4_Y_024:41 mux2i_4_Y_024:42 512.840497
52 mux2i_4_Y_024:42 mux2i_4_Y_024:43 512.840497
53 mux2i_4_Y_024:43 mux2i_4_Y_024:44 512.840497
54 mux2i_4_Y_024:44 u10:B 0
55 mux2i_4_Y_024:43 mux2i_4_Y_024:45 512.840497
56 mux2i_4_Y_024:45 u11:A 0
57 mux2i_4_Y_024:42 mux2i_4_Y_024:46 512.840497
58 mux2i_4_Y_024:46 u12:B 0
59 mux2i_4_Y_024:40 mux2i_4_Y_024:47 512.840497
60 mux2i_4_Y_024:47 mux2i_4_Y_024:48 512.840497
61 mux2i_4_Y_024:48 mux2i_4_Y_024:49 512.840497
62 mux2i_4_Y_024:49 u13:B 0
63 mux2i_4_Y_024:48 mux2i_4_Y_024:50 512.840497
64 mux2i_4_Y_024:50 u14:A 0
65 mux2i_4_Y_024:38 mux2i_4_Y_024:51 512.840497
66 mux2i_4_Y_024:51 mux2i_4_Y_024:52 512.840497
67 mux2i_4_Y_024:52 mux2i_4_Y_024:53 512.840497
68 mux2i_4_Y_024:53 mux2i_4_Y_024:54 512.840497
69 mux2i_4_Y_024:54 mux2i_4_Y_024:55 512.840497
70 mux2i_4_Y_024:55 u15:A 0
71 mux2i_4_Y_024:54 mux2i_4_Y_024:56 512.840497
72 mux2i_4_Y_024:56 u16:B 0
73 mux2i_4_Y_024:52 mux2i_4_Y_024:57 512.840497
74 mux2i_4_Y_024:57 mux2i_4_Y_024:58 512.840497
75 mux2i_4_Y_024:58 mux2i_4_Y_024:59 512.840497
76 mux2i_4_Y_024:59 u17:B 0
77 mux2i_4_Y_024:58 mux2i_4_Y_024:60 512.840497
78 mux2i_4_Y_024:60 u18:B 0
79 mux2i_4_Y_024:7 mux2i_4_Y_024:61 683.78733
80 mux2i_4_Y_024:61 mux2i_4_Y_024:62 683.78733
81 mux2i_4_Y_024:62 mux2i_4_Y_024:63 683.78733
82 mux2i_4_Y_024:63 mux2i_4_Y_024:64 683.78733
83 mux2i_4_Y_024:64 mux2i_4_Y_024:65 683.78733
84 mux2i_4_Y_024:65 mux2i_4_Y_024:66 683.78733
85 mux2i_4_Y_024:66 mux2i_4_Y_024:67 512.840497
86 mux2i_4_Y_024:67 mux2i_4_Y_024:68 512.840497
87 mux2i_4_Y_024:68 mux2i_4_Y_024:69 512.840497
88 mux2i_4_Y_024:69 mux2i_4_Y_024:70 512.840497
89 mux2i_4_Y_024:70 mux2i_4_Y_024:71 512.840497
90 mux2i_4_Y_024:71 mux2i_4_Y_024:72 512.840497
91 mux2i_4_Y_024:72 u19:A 0
92 mux2i_4_Y_024:71 mux2i_4_Y_024:73 512.840497
93 mux2i_4_Y_024:73 u20:A 0
94 mux2i_4_Y_024:70 mux2i_4_Y_024:74 512.840497
95 mux2i_4_Y_024:74 u21:A 0
96 mux2i_4_Y_024:68 mux2i_4_Y_024:75 512.840497
97 mux2i_4_Y_024:75 mux2i_4_Y_024:76 512.840497
98 mux2i_4_Y_024:76 mux2i_4_Y_024:77 512.840497
99 mux2i_4_Y_024:77 u22:A 0
100 mux2i_4_Y_024:76 mux2i_4_Y_024:78 512.840497
101 mux2i_4_Y_024:78 u23:B 0
102 mux2i_4_Y_024:66 mux2i_4_Y_024:79 512.840497
103 mux2i_4_Y_024:79 mux2i_4_Y_024:80 512.840497
104 mux2i_4_Y_024:80 mux2i_4_Y_024:81 512.840497
105 mux2i_4_Y_024:81 mux2i_4_Y_024:82 512.840497
106 mux2i_4_Y_024:82 mux2i_4_Y_024:83 512.840497
107 mux2i_4_Y_024:83 u24:B 0
108 mux2i_4_Y_024:82 mux2i_4_Y_024:84 512.840497
109 mux2i_4_Y_024:84 u25:A 0
110 mux2i_4_Y_024:80 mux2i_4_Y_024:85 512.840497
111 mux2i_4_Y_024:85 mux2i_4_Y_024:86 512.840497
112 mux2i_4_Y_024:86 mux2i_4_Y_024:87 512.840497
113 mux2i_4_Y_024:87 u26:A 0
114 mux2i_4_Y_024:86 mux2i_4_Y_024:88 512.840497
115 mux2i_4_Y_024:88 u27:B 0
116 mux2i_4_Y_024:63 mux2i_4_Y_024:89 683.78733
117 mux2i_4_Y_024:89 mux2i_4_Y_024:90 683.78733
118 mux2i_4_Y_024:90 mux2i_4_Y_024:91 683.78733
119 mux2i_4_Y_024:91 mux2i_4_Y_024:92 512.840497
120 mux2i_4_Y_024:92 mux2i_4_Y_024:93 512.840497
121 mux2i_4_Y_024:93 mux2i_4_Y_024:94 512.840497
122 mux2i_4_Y_024:94 mux2i_4_Y_024:95 512.840497
123 mux2i_4_Y_024:95 mux2i_4_Y_024:96 512.840497
124 mux2i_4_Y_024:96 u28:B 0
125 mux2i_4_Y_024:95 mux2i_4_Y_024:97 512.840497
126 mux2i_4_Y_024:97 u29:B 0
127 mux2i_4_Y_024:93 mux2i_4_Y_024:98 512.840497
128 mux2i_4_Y_024:98 mux2i_4_Y_024:99 512.840497
129 mux2i_4_Y_024:99 mux2i_4_Y_024:100 512.840497
130 mux2i_4_Y_024:100 u30:B 0
131 mux2i_4_Y_024:99 mux2i_4_Y_024:101 512.840497
132 mux2i_4_Y_024:101 u31:B 0
133 mux2i_4_Y_024:91 mux2i_4_Y_024:102 512.840497
134 mux2i_4_Y_024:102 mux2i_4_Y_024:103 512.840497
135 mux2i_4_Y_024:103 mux2i_4_Y_024:104 512.840497
136 mux2i_4_Y_024:104 mux2i_4_Y_024:105 512.840497
137 mux2i_4_Y_024:105 mux2i_4_Y_024:106 512.840497
138 mux2i_4_Y_024:106 u32:B 0
139 mux2i_4_Y_024:105 mux2i_4_Y_024:107 512.840497
140 mux2i_4_Y_024:107 u33:B 0
141 mux2i_4_Y_024:103 mux2i_4_Y_024:108 512.840497
142 mux2i_4_Y_024:108 mux2i_4_Y_024:109 512.840497
143 mux2i_4_Y_024:109 mux2i_4_Y_024:110 512.840497
144 mux2i_4_Y_024:110 u34:A 0
145 mux2i_4_Y_024:109 mux2i_4_Y_024:111 512.840497
146 mux2i_4_Y_024:111 u35:A 0
*END
