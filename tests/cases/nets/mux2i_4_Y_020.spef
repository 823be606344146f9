// Written by abceff nets -seed 1
// Case net mux2i_4_Y_020: mux2i_4 Y driving a comb of fanout 35 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_020"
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

*D_NET mux2i_4_Y_020 38.547858
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*I u9:B I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__xnor2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__xnor2_1
*I u13:B I *D sky130_fd_sc_hd__nand2_1
*I u14:B I *D sky130_fd_sc_hd__xnor2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:B I *D sky130_fd_sc_hd__nand2_1
*I u17:A I *D sky130_fd_sc_hd__nand2_1
*I u18:C I *D sky130_fd_sc_hd__nand3_1
*I u19:B I *D sky130_fd_sc_hd__nand2_1
*I u20:A I *D sky130_fd_sc_hd__nand3_1
*I u21:B I *D sky130_fd_sc_hd__nand3_1
*I u22:A I *D sky130_fd_sc_hd__nand2_1
*I u23:A I *D sky130_fd_sc_hd__xnor2_1
*I u24:A I *D sky130_fd_sc_hd__xnor2_1
*I u25:B I *D sky130_fd_sc_hd__xnor2_1
*I u26:B I *D sky130_fd_sc_hd__xnor2_1
*I u27:B I *D sky130_fd_sc_hd__nand2_1
*I u28:B I *D sky130_fd_sc_hd__xnor2_1
*I u29:A I *D sky130_fd_sc_hd__xnor2_1
*I u30:A I *D sky130_fd_sc_hd__nand2_1
*I u31:B I *D sky130_fd_sc_hd__nand2_1
*I u32:B I *D sky130_fd_sc_hd__nand2_1
*I u33:C I *D sky130_fd_sc_hd__nand3_1
*I u34:A I *D sky130_fd_sc_hd__nand2_1
*I u35:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_020:1 0.056480378
2 mux2i_4_Y_020:2 0.36006241
3 mux2i_4_Y_020:3 0.494203307
4 mux2i_4_Y_020:4 0.247101654
5 mux2i_4_Y_020:5 0.36006241
6 mux2i_4_Y_020:6 0.494203307
7 mux2i_4_Y_020:7 0.247101654
8 mux2i_4_Y_020:8 0.36006241
9 mux2i_4_Y_020:9 0.494203307
10 mux2i_4_Y_020:10 0.247101654
11 mux2i_4_Y_020:11 0.36006241
12 mux2i_4_Y_020:12 0.494203307
13 mux2i_4_Y_020:13 0.247101654
14 mux2i_4_Y_020:14 0.36006241
15 mux2i_4_Y_020:15 0.494203307
16 mux2i_4_Y_020:16 0.247101654
17 mux2i_4_Y_020:17 0.36006241
18 mux2i_4_Y_020:18 0.494203307
19 mux2i_4_Y_020:19 0.247101654
20 mux2i_4_Y_020:20 0.36006241
21 mux2i_4_Y_020:21 0.494203307
22 mux2i_4_Y_020:22 0.247101654
23 mux2i_4_Y_020:23 0.36006241
24 mux2i_4_Y_020:24 0.494203307
25 mux2i_4_Y_020:25 0.247101654
26 mux2i_4_Y_020:26 0.36006241
27 mux2i_4_Y_020:27 0.494203307
28 mux2i_4_Y_020:28 0.247101654
29 mux2i_4_Y_020:29 0.36006241
30 mux2i_4_Y_020:30 0.494203307
31 mux2i_4_Y_020:31 0.247101654
32 mux2i_4_Y_020:32 0.36006241
33 mux2i_4_Y_020:33 0.494203307
34 mux2i_4_Y_020:34 0.247101654
35 mux2i_4_Y_020:35 0.36006241
36 mux2i_4_Y_020:36 0.494203307
37 mux2i_4_Y_020:37 0.247101654
38 mux2i_4_Y_020:38 0.36006241
39 mux2i_4_Y_020:39 0.494203307
40 mux2i_4_Y_020:40 0.247101654
41 mux2i_4_Y_020:41 0.36006241
42 mux2i_4_Y_020:42 0.494203307
43 mux2i_4_Y_020:43 0.247101654
44 mux2i_4_Y_020:44 0.36006241
45 mux2i_4_Y_020:45 0.494203307
46 mux2i_4_Y_020:46 0.247101654
47 mux2i_4_Y_020:47 0.36006241
48 mux2i_4_Y_020:48 0.494203307
49 mux2i_4_Y_020:49 0.247101654
50 mux2i_4_Y_020:50 0.36006241
51 mux2i_4_Y_020:51 0.494203307
52 mux2i_4_Y_020:52 0.247101654
53 mux2i_4_Y_020:53 0.36006241
54 mux2i_4_Y_020:54 0.494203307
55 mux2i_4_Y_020:55 0.247101654
56 mux2i_4_Y_020:56 0.36006241
57 mux2i_4_Y_020:57 0.494203307
58 mux2i_4_Y_020:58 0.247101654
59 mux2i_4_Y_020:59 0.36006241
60 mux2i_4_Y_020:60 0.494203307
61 mux2i_4_Y_020:61 0.247101654
62 mux2i_4_Y_020:62 0.36006241
63 mux2i_4_Y_020:63 0.494203307
64 mux2i_4_Y_020:64 0.247101654
65 mux2i_4_Y_020:65 0.36006241
66 mux2i_4_Y_020:66 0.494203307
67 mux2i_4_Y_020:67 0.247101654
68 mux2i_4_Y_020:68 0.36006241
69 mux2i_4_Y_020:69 0.494203307
70 mux2i_4_Y_020:70 0.247101654
71 mux2i_4_Y_020:71 0.36006241
72 mux2i_4_Y_020:72 0.494203307
73 mux2i_4_Y_020:73 0.247101654
74 mux2i_4_Y_020:74 0.36006241
75 mux2i_4_Y_020:75 0.494203307
76 mux2i_4_Y_020:76 0.247101654
77 mux2i_4_Y_020:77 0.36006241
78 mux2i_4_Y_020:78 0.494203307
79 mux2i_4_Y_020:79 0.247101654
80 mux2i_4_Y_020:80 0.36006241
81 mux2i_4_Y_020:81 0.494203307
82 mux2i_4_Y_020:82 0.247101654
83 mux2i_4_Y_020:83 0.36006241
84 mux2i_4_Y_020:84 0.494203307
85 mux2i_4_Y_020:85 0.247101654
86 mux2i_4_Y_020:86 0.36006241
87 mux2i_4_Y_020:87 0.494203307
88 mux2i_4_Y_020:88 0.247101654
89 mux2i_4_Y_020:89 0.36006241
90 mux2i_4_Y_020:90 0.494203307
91 mux2i_4_Y_020:91 0.247101654
92 mux2i_4_Y_020:92 0.36006241
93 mux2i_4_Y_020:93 0.494203307
94 mux2i_4_Y_020:94 0.247101654
95 mux2i_4_Y_020:95 0.36006241
96 mux2i_4_Y_020:96 0.494203307
97 mux2i_4_Y_020:97 0.247101654
98 mux2i_4_Y_020:98 0.36006241
99 mux2i_4_Y_020:99 0.494203307
100 mux2i_4_Y_020:100 0.247101654
101 mux2i_4_Y_020:101 0.36006241
102 mux2i_4_Y_020:102 0.494203307
103 mux2i_4_Y_020:103 0.247101654
104 mux2i_4_Y_020:104 0.303582032
105 mux2i_4_Y_020:105 0.494203307
106 mux2i_4_Y_020:106 0.247101654
*RES
1 u0:Y mux2i_4_Y_020:1 0
2 mux2i_4_Y_020:1 mux2i_4_Y_020:2 97.0017497
3 mux2i_4_Y_020:2 mux2i_4_Y_020:3 424.382655
4 mux2i_4_Y_020:3 mux2i_4_Y_020:4 424.382655
5 mux2i_4_Y_020:4 u1:B 0
6 mux2i_4_Y_020:2 mux2i_4_Y_020:5 97.0017497
7 mux2i_4_Y_020:5 mux2i_4_Y_020:6 424.382655
8 mux2i_4_Y_020:6 mux2i_4_Y_020:7 424.382655
9 mux2i_4_Y_020:7 u2:B 0
10 mux2i_4_Y_020:5 mux2i_4_Y_020:8 97.0017497
11 mux2i_4_Y_020:8 mux2i_4_Y_020:9 424.382655
12 mux2i_4_Y_020:9 mux2i_4_Y_020:10 424.382655
13 mux2i_4_Y_020:10 u3:B 0
14 mux2i_4_Y_020:8 mux2i_4_Y_020:11 97.0017497
15 mux2i_4_Y_020:11 mux2i_4_Y_020:12 424.382655
16 mux2i_4_Y_020:12 mux2i_4_Y_020:13 424.382655
17 mux2i_4_Y_020:13 u4:B 0
18 mux2i_4_Y_020:11 mux2i_4_Y_020:14 97.0017497
19 mux2i_4_Y_020:14 mux2i_4_Y_020:15 424.382655
20 mux2i_4_Y_020:15 mux2i_4_Y_020:16 424.382655
21 mux2i_4_Y_020:16 u5:B 0
22 mux2i_4_Y_020:14 mux2i_4_Y_020:17 97.0017497
23 mux2i_4_Y_020:17 mux2i_4_Y_020:18 424.382655
24 mux2i_4_Y_020:18 mux2i_4_Y_020:19 424.382655
25 mux2i_4_Y_020:19 u6:B 0
26 mux2i_4_Y_020:17 mux2i_4_Y_020:20 97.0017497
27 mux2i_4_Y_020:20 mux2i_4_Y_020:21 424.382655
28 mux2i_4_Y_020:21 mux2i_4_Y_020:22 424.382655
29 mux2i_4_Y_020:22 u7:B 0
30 mux2i_4_Y_020:20 mux2i_4_Y_020:23 97.0017497
31 mux2i_4_Y_020:23 mux2i_4_Y_020:24 424.382655
32 mux2i_4_Y_020:24 mux2i_4_Y_020:25 424.382655
33 mux2i_4_Y_020:25 u8:B 0
34 mux2i_4_Y_020:23 mux2i_4_Y_020:26 97.0017497
35 mux2i_4_Y_020:26 mux2i_4_Y_020:27 424.382655
36 mux2i_4_Y_020:27 mux2i_4_Y_020:28 424.382655
37 mux2i_4_Y_020:28 u9:B 0
38 mux2i_4_Y_020:26 mux2i_4_Y_020:29 97.0017497
39 mux2i_4_Y_020:29 mux2i_4_Y_020:30 424.382655
40 mux2i_4_Y_020:30 mux2i_4_Y_020:31 424.382655
41 mux2i_4_Y_020:31 u10:B 0
42 mux2i_4_Y_020:29 mux2i_4_Y_020:32 97.0017497
43 mux2i_4_Y_020:32 mux2i_4_Y_020:33 424.382655
44 mux2i_4_Y_020:33 mux2i_4_Y_020:34 424.382655
45 mux2i_4_Y_020:34 u11:A 0
46 mux2i_4_Y_020:32 mux2i_4_Y_020:35 97.0017497
47 mux2i_4_Y_020:35 mux2i_4_Y_020:36 424.382655
48 mux2i_4_Y_020:36 mux2i_4_Y_020:37 424.382655
49 mux2i_4_Y_020:37 u12:A 0
50 mux2i_4_Y_020:35 mux2i_4_Y_020:38 97.0017497
51 mux2i_4_Y_020:38 mux2i_4_Y_020:39 424.382655
52 mux2i_4_Y_020:39 mux2i_4_Y_020:40 424.382655
53 mux2i_4_Y_020:40 u13:B 0
54 mux2i_4_Y_020:38 mux2i_4_Y_020:41 97.0017497
55 mux2i_4_Y_020:41 mux2i_4_Y_020:42 424.382655
56 mux2i_4_Y_020:42 mux2i_4_Y_020:43 424.382655
57 mux2i_4_Y_020:43 u14:B 0
58 mux2i_4_Y_020:41 mux2i_4_Y_020:44 97.0017497
59 mux2i_4_Y_020:44 mux2i_4_Y_020:45 424.382655
60 mux2i_4_Y_020:45 mux2i_4_Y_020:46 424.382655
61 mux2i_4_Y_020:46 u15:A 0
62 mux2i_4_Y_020:44 mux2i_4_Y_020:47 97.0017497
63 mux2i_4_Y_020:47 mux2i_4_Y_020:48 424.382655
64 mux2i_4_Y_020:48 mux2i_4_Y_020:49 424.382655
65 mux2i_4_Y_020:49 u16:B 0
66 mux2i_4_Y_020:47 mux2i_4_Y_020:50 97.0017497
67 mux2i_4_Y_020:50 mux2i_4_Y_020:51 424.382655
68 mux2i_4_Y_020:51 mux2i_4_Y_020:52 424.382655
69 mux2i_4_Y_020:52 u17:A 0
70 mux2i_4_Y_020:50 mux2i_4_Y_020:53 97.0017497
71 mux2i_4_Y_020:53 mux2i_4_Y_020:54 424.382655
72 mux2i_4_Y_020:54 mux2i_4_Y_020:55 424.382655
73 mux2i_4_Y_020:55 u18:C 0
74 mux2i_4_Y_020:53 mux2i_4_Y_020:56 97.0017497
75 mux2i_4_Y_020:56 mux2i_4_Y_020:57 424.382655
76 mux2i_4_Y_020:57 mux2i_4_Y_020:58 424.382655
77 mux2i_4_Y_020:58 u19:B 0
78 mux2i_4_Y_020:56 mux2i_4_Y_020:59 97.0017497
79 mux2i_4_Y_020:59 mux2i_4_Y_020:60 424.382655
80 mux2i_4_Y_020:60 mux2i_4_Y_020:61 424.382655
81 mux2i_4_Y_020:61 u20:A 0
82 mux2i_4_Y_020:59 mux2i_4_Y_020:62 97.0017497
83 mux2i_4_Y_020:62 mux2i_4_Y_020:63 424.382655
84 mux2i_4_Y_020:63 mux2i_4_Y_020:64 424.382655
85 mux2i_4_Y_020:64 u21:B 0
86 mux2i_4_Y_020:62 mux2i_4_Y_020:65 97.0017497
87 mux2i_4_Y_020:65 mux2i_4_Y_020:66 424.382655
88 mux2i_4_Y_020:66 mux2i_4_Y_020:67 424.382655
89 mux2i_4_Y_020:67 u22:A 0
90 mux2i_4_Y_020:65 mux2i_4_Y_020:68 97.0017497
91 mux2i_4_Y_020:68 mux2i_4_Y_020:69 424.382655
92 mux2i_4_Y_020:69 mux2i_4_Y_020:70 424.382655
93 mux2i_4_Y_020:70 u23:A 0
94 mux2i_4_Y_020:68 mux2i_4_Y_020:71 97.0017497
95 mux2i_4_Y_020:71 mux2i_4_Y_020:72 424.382655
96 mux2i_4_Y_020:72 mux2i_4_Y_020:73 424.382655
97 mux2i_4_Y_020:73 u24:A 0
98 mux2i_4_Y_020:71 mux2i_4_Y_020:74 97.0017497
99 mux2i_4_Y_020:74 mux2i_4_Y_020:75 424.382655
100 mux2i_4_Y_020:75 mux2i_4_Y_020:76 424.382655
101 mux2i_4_Y_020:76 u25:B 0
102 mux2i_4_Y_020:74 mux2i_4_Y_020:77 97.0017497
103 mux2i_4_Y_020:77 mux2i_4_Y_020:78 424.382655
104 mux2i_4_Y_020:78 mux2i_4_Y_020:79 424.382655
105 mux2i_4_Y_020:79 u26:B 0
106 mux2i_4_Y_020:77 mux2i_4_Y_020:80 97.0017497
107 mux2i_4_Y_020:80 mux2i_4_Y_020:81 424.382655
108 mux2i_4_Y_020:81 mux2i_4_Y_020:82 424.382655
109 mux2i_4_Y_020:82 u27:B 0
110 mux2i_4_Y_020:80 mux2i_4_Y_020:83 97.0017497
111 mux2i_4_Y_020:83 mux2i_4_Y_020:84 424.382655
112 mux2i_4_Y_020:84 mux2i_4_Y_020:85 424.382655
113 mux2i_4_Y_020:85 u28:B 0
114 mux2i_4_Y_020:83 mux2i_4_Y_020:86 97.0017497
115 mux2i_4_Y_020:86 mux2i_4_Y_020:87 424.382655
116 mux2i_4_Y_020:87 mux2i_4_Y_020:88 424.382655
117 mux2i_4_Y_020:88 u29:A 0
118 mux2i_4_Y_020:86 mux2i_4_Y_020:89 97.0017497
119 mux2i_4_Y_020:89 mux2i_4_Y_020:90 424.382655
120 mux2i_4_Y_020:90 mux2i_4_Y_020:91 424.382655
121 mux2i_4_Y_020:91 u30:A 0
122 mux2i_4_Y_020:89 mux2i_4_Y_020:92 97.0017497
123 mux2i_4_Y_020:92 mux2i_4_Y_020:93 424.382655
124 mux2i_4_Y_020:93 mux2i_4_Y_020:94 424.382655
125 mux2i_4_Y_020:94 u31:B 0
126 mux2i_4_Y_020:92 mux2i_4_Y_020:95 97.0017497
127 mux2i_4_Y_020:95 mux2i_4_Y_020:96 424.382655
128 mux2i_4_Y_020:96 mux2i_4_Y_020:97 424.382655
129 mux2i_4_Y_020:97 u32:B 0
130 mux2i_4_Y_020:95 mux2i_4_Y_020:98 97.0017497
131 mux2i_4_Y_020:98 mux2i_4_Y_020:99 424.382655
132 mux2i_4_Y_020:99 mux2i_4_Y_020:100 424.382655
133 mux2i_4_Y_020:100 u33:C 0
134 mux2i_4_Y_020:98 mux2i_4_Y_020:101 97.0017497
135 mux2i_4_Y_020:101 mux2i_4_Y_020:102 424.382655
136 mux2i_4_Y_020:102 mux2i_4_Y_020:103 424.382655
137 mux2i_4_Y_020:103 u34:A 0
138 mux2i_4_Y_020:101 mux2i_4_Y_020:104 97.0017497
139 mux2i_4_Y_020:104 mux2i_4_Y_020:105 424.382655
140 mux2i_4_Y_020:105 mux2i_4_Y_020:106 424.382655
141 mux2i_4_Y_020:106 u35:B 0
*END
