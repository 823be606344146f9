// Written by abceff nets -seed 1
// Case net nand2_1_Y_016: nand2_1 Y driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_016"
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

*D_NET nand2_1_Y_016 106.871859
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand2_1_Y_016:1 0.437999421
2 nand2_1_Y_016:2 0.875998842
3 nand2_1_Y_016:3 0.875998842
4 nand2_1_Y_016:4 0.875998842
5 nand2_1_Y_016:5 0.875998842
6 nand2_1_Y_016:6 0.875998842
7 nand2_1_Y_016:7 0.875998842
8 nand2_1_Y_016:8 0.875998842
9 nand2_1_Y_016:9 0.875998842
10 nand2_1_Y_016:10 0.875998842
11 nand2_1_Y_016:11 0.875998842
12 nand2_1_Y_016:12 0.875998842
13 nand2_1_Y_016:13 0.875998842
14 nand2_1_Y_016:14 0.875998842
15 nand2_1_Y_016:15 0.875998842
16 nand2_1_Y_016:16 0.875998842
17 nand2_1_Y_016:17 0.875998842
18 nand2_1_Y_016:18 0.875998842
19 nand2_1_Y_016:19 0.875998842
20 nand2_1_Y_016:20 0.875998842
21 nand2_1_Y_016:21 0.875998842
22 nand2_1_Y_016:22 0.875998842
23 nand2_1_Y_016:23 0.875998842
24 nand2_1_Y_016:24 0.875998842
25 nand2_1_Y_016:25 0.875998842
26 nand2_1_Y_016:26 0.875998842
27 nand2_1_Y_016:27 0.875998842
28 nand2_1_Y_016:28 0.875998842
29 nand2_1_Y_016:29 0.875998842
30 nand2_1_Y_016:30 0.875998842
31 nand2_1_Y_016:31 0.875998842
32 nand2_1_Y_016:32 0.875998842
33 nand2_1_Y_016:33 0.875998842
34 nand2_1_Y_016:34 0.875998842
35 nand2_1_Y_016:35 0.875998842
36 nand2_1_Y_016:36 0.875998842
37 nand2_1_Y_016:37 0.875998842
38 nand2_1_Y_016:38 0.875998842
39 nand2_1_Y_016:39 0.875998842
40 nand2_1_Y_016:40 0.875998842
41 nand2_1_Y_016:41 0.875998842
42 nand2_1_Y_016:42 0.875998842
43 nand2_1_Y_016:43 0.875998842
44 nand2_1_Y_016:44 0.875998842
45 nand2_1_Y_016:45 0.875998842
46 nand2_1_Y_016:46 0.875998842
47 nand2_1_Y_016:47 0.875998842
48 nand2_1_Y_016:48 0.875998842
49 nand2_1_Y_016:49 0.875998842
50 nand2_1_Y_016:50 0.875998842
51 nand2_1_Y_016:51 0.875998842
52 nand2_1_Y_016:52 0.875998842
53 nand2_1_Y_016:53 0.875998842
54 nand2_1_Y_016:54 0.875998842
55 nand2_1_Y_016:55 0.875998842
56 nand2_1_Y_016:56 0.875998842
57 nand2_1_Y_016:57 0.875998842
58 nand2_1_Y_016:58 0.875998842
59 nand2_1_Y_016:59 0.875998842
60 nand2_1_Y_016:60 0.875998842
61 nand2_1_Y_016:61 0.875998842
62 nand2_1_Y_016:62 1.29986925
63 nand2_1_Y_016:63 0.861869828
64 nand2_1_Y_016:64 0.861869828
65 nand2_1_Y_016:65 0.861869828
66 nand2_1_Y_016:66 0.861869828
67 nand2_1_Y_016:67 0.861869828
68 nand2_1_Y_016:68 0.861869828
69 nand2_1_Y_016:69 0.861869828
70 nand2_1_Y_016:70 0.861869828
71 nand2_1_Y_016:71 0.861869828
72 nand2_1_Y_016:72 0.861869828
73 nand2_1_Y_016:73 0.861869828
74 nand2_1_Y_016:74 0.861869828
75 nand2_1_Y_016:75 0.861869828
76 nand2_1_Y_016:76 0.861869828
77 nand2_1_Y_016:77 0.861869828
78 nand2_1_Y_016:78 0.861869828
79 nand2_1_Y_016:79 0.861869828
80 nand2_1_Y_016:80 0.861869828
81 nand2_1_Y_016:81 0.861869828
82 nand2_1_Y_016:82 0.861869828
83 nand2_1_Y_016:83 0.861869828
84 nand2_1_Y_016:84 0.861869828
85 nand2_1_Y_016:85 0.861869828
86 nand2_1_Y_016:86 0.861869828
87 nand2_1_Y_016:87 0.861869828
88 nand2_1_Y_016:88 0.861869828
89 nand2_1_Y_016:89 0.861869828
90 nand2_1_Y_016:90 0.861869828
91 nand2_1_Y_016:91 0.861869828
92 nand2_1_Y_016:92 0.861869828
93 nand2_1_Y_016:93 0.430934914
94 nand2_1_Y_016:94 0.861869828
95 nand2_1_Y_016:95 0.861869828
96 nand2_1_Y_016:96 0.861869828
97 nand2_1_Y_016:97 0.861869828
98 nand2_1_Y_016:98 0.861869828
99 nand2_1_Y_016:99 0.861869828
100 nand2_1_Y_016:100 0.861869828
101 nand2_1_Y_016:101 0.861869828
102 nand2_1_Y_016:102 0.861869828
103 nand2_1_Y_016:103 0.861869828
104 nand2_1_Y_016:104 0.861869828
105 nand2_1_Y_016:105 0.861869828
106 nand2_1_Y_016:106 0.861869828
107 nand2_1_Y_016:107 0.861869828
108 nand2_1_Y_016:108 0.861869828
109 nand2_1_Y_016:109 0.861869828
110 nand2_1_Y_016:110 0.861869828
111 nand2_1_Y_016:111 0.861869828
112 nand2_1_Y_016:112 0.861869828
113 nand2_1_Y_016:113 0.861869828
114 nand2_1_Y_016:114 0.861869828
115 nand2_1_Y_016:115 0.861869828
116 nand2_1_Y_016:116 0.861869828
117 nand2_1_Y_016:117 0.861869828
118 nand2_1_Y_016:118 0.861869828
119 nand2_1_Y_016:119 0.861869828
120 nand2_1_Y_016:120 0.861869828
121 nand2_1_Y_016:121 0.861869828
122 nand2_1_Y_016:122 0.861869828
123 nand2_1_Y_016:123 0.861869828
124 nand2_1_Y_016:124 0.430934914
*RES
1 u0:Y nand2_1_Y_016:1 0
2 nand2_1_Y_016:1 nand2_1_Y_016:2 752.238418
3 nand2_1_Y_016:2 nand2_1_Y_016:3 752.238418
4 nand2_1_Y_016:3 nand2_1_Y_016:4 752.238418
5 nand2_1_Y_016:4 nand2_1_Y_016:5 752.238418
6 nand2_1_Y_016:5 nand2_1_Y_016:6 752.238418
7 nand2_1_Y_016:6 nand2_1_Y_016:7 752.238418
8 nand2_1_Y_016:7 nand2_1_Y_016:8 752.238418
9 nand2_1_Y_016:8 nand2_1_Y_016:9 752.238418
10 nand2_1_Y_016:9 nand2_1_Y_016:10 752.238418
11 nand2_1_Y_016:10 nand2_1_Y_016:11 752.238418
12 nand2_1_Y_016:11 nand2_1_Y_016:12 752.238418
13 nand2_1_Y_016:12 nand2_1_Y_016:13 752.238418
14 nand2_1_Y_016:13 nand2_1_Y_016:14 752.238418
15 nand2_1_Y_016:14 nand2_1_Y_016:15 752.238418
16 nand2_1_Y_016:15 nand2_1_Y_016:16 752.238418
17 nand2_1_Y_016:16 nand2_1_Y_016:17 752.238418
18 nand2_1_Y_016:17 nand2_1_Y_016:18 752.238418
19 nand2_1_Y_016:18 nand2_1_Y_016:19 752.238418
20 nand2_1_Y_016:19 nand2_1_Y_016:20 752.238418
21 nand2_1_Y_016:20 nand2_1_Y_016:21 752.238418
22 nand2_1_Y_016:21 nand2_1_Y_016:22 752.238418
23 nand2_1_Y_016:22 nand2_1_Y_016:23 752.238418
24 nand2_1_Y_016:23 nand2_1_Y_016:24 752.238418
25 nand2_1_Y_016:24 nand2_1_Y_016:25 752.238418
26 nand2_1_Y_016:25 nand2_1_Y_016:26 752.238418
27 nand2_1_Y_016:26 nand2_1_Y_016:27 752.238418
28 nand2_1_Y_016:27 nand2_1_Y_016:28 752.238418
29 nand2_1_Y_016:28 nand2_1_Y_016:29 752.238418
30 nand2_1_Y_016:29 nand2_1_Y_016:30 752.238418
31 nand2_1_Y_016:30 nand2_1_Y_016:31 752.238418
32 nand2_1_Y_016:31 nand2_1_Y_016:32 752.238418
33 nand2_1_Y_016:32 nand2_1_Y_016:33 752.238418
34 nand2_1_Y_016:33 nand2_1_Y_016:34 752.238418
35 nand2_1_Y_016:34 nand2_1_Y_016:35 752.238418
36 nand2_1_Y_016:35 nand2_1_Y_016:36 752.238418
37 nand2_1_Y_016:36 nand2_1_Y_016:37 752.238418
38 nand2_1_Y_016:37 nand2_1_Y_016:38 752.238418
39 nand2_1_Y_016:38 nand2_1_Y_016:39 752.238418
40 nand2_1_Y_016:39 nand2_1_Y_016:40 752.238418
41 nand2_1_Y_016:40 nand2_1_Y_016:41 752.238418
42 nand2_1_Y_016:41 nand2_1_Y_016:42 752.238418
43 nand2_1_Y_016:42 nand2_1_Y_016:43 752.238418
44 nand2_1_Y_016:43 nand2_1_Y_016:44 752.238418
45 nand2_1_Y_016:44 nand2_1_Y_016:45 752.238418
46 nand2_1_Y_016:45 nand2_1_Y_016:46 752.238418
47 nand2_1_Y_016:46 nand2_1_Y_016:47 752.238418
48 nand2_1_Y_016:47 nand2_1_Y_016:48 752.238418
49 nand2_1_Y_016:48 nand2_1_Y_016:49 752.238418
50 nand2_1_Y_016:49 nand2_1_Y_016:50 752.238418
51 nand2_1_Y_016:50 nand2_1_Y_016:51 752.238418
52 nand2_1_Y_016:51 nand2_1_Y_016:52 752.238418
53 nand2_1_Y_016:52 nand2_1_Y_016:53 752.238418
54 nand2_1_Y_016:53 nand2_1_Y_016:54 752.238418
55 nand2_1_Y_016:54 nand2_1_Y_016:55 752.238418
56 nand2_1_Y_016:55 nand2_1_Y_016:56 752.238418
57 nand2_1_Y_016:56 nand2_1_Y_016:57 752.238418
58 nand2_1_Y_016:57 nand2_1_Y_016:58 752.238418
59 nand2_1_Y_016:58 nand2_1_Y_016:59 752.238418
60 nand2_1_Y_016:59 nand2_1_Y_016:60 752.238418
61 nand2_1_Y_016:60 nand2_1_Y_016:61 752.238418
62 nand2_1_Y_016:61 nand2_1_Y_016:62 752.238418
63 nand2_1_Y_016:62 nand2_1_Y_016:63 740.10554
64 nand2_1_Y_016:63 nand2_1_Y_016:64 740.10554
65 nand2_1_Y_016:64 nand2_1_Y_016:65 740.10554
66 nand2_1_Y_016:65 nand2_1_Y_016:66 740.10554
67 nand2_1_Y_016:66 nand2_1_Y_016:67 740.10554
68 nand2_1_Y_016:67 nand2_1_Y_016:68 740.10554
69 nand2_1_Y_016:68 nand2_1_Y_016:69 740.10554
70 nand2_1_Y_016:69 nand2_1_Y_016:70 740.10554
71 nand2_1_Y_016:70 nand2_1_Y_016:71 740.10554
72 nand2_1_Y_016:71 nand2_1_Y_016:72 740.10554
73 nand2_1_Y_016:72 nand2_1_Y_016:73 740.10554
74 nand2_1_Y_016:73 nand2_1_Y_016:74 740.10554
75 nand2_1_Y_016:74 nand2_1_Y_016:75 740.10554
76 nand2_1_Y_016:75 nand2_1_Y_016:76 740.10554
77 nand2_1_Y_016:76 nand2_1_Y_016:77 740.10554
78 nand2_1_Y_016:77 nand2_1_Y_016:78 740.10554
79 nand2_1_Y_016:78 nand2_1_Y_016:79 740.10554
80 nand2_1_Y_016:79 nand2_1_Y_016:80 740.10554
81 nand2_1_Y_016:80 nand2_1_Y_016:81 740.10554
82 nand2_1_Y_016:81 nand2_1_Y_016:82 740.10554
83 nand2_1_Y_016:82 nand2_1_Y_016:83 740.10554
84 nand2_1_Y_016:83 nand2_1_Y_016:84 740.10554
85 nand2_1_Y_016:84 nand2_1_Y_016:85 740.10554
86 nand2_1_Y_016:85 nand2_1_Y_016:86 740.10554
87 nand2_1_Y_016:86 nand2_1_Y_016:87 740.10554
88 nand2_1_Y_016:87 nand2_1_Y_016:88 740.10554
89 nand2_1_Y_016:88 nand2_1_Y_016:89 740.10554
90 nand2_1_Y_016:89 nand2_1_Y_016:90 740.10554
91 nand2_1_Y_016:90 nand2_1_Y_016:91 740.10554
92 nand2_1_Y_016:91 nand2_1_Y_016:92 740.10554
93 nand2_1_Y_016:92 nand2_1_Y_016:93 740.10554
94 nand2_1_Y_016:93 u1:A 0
95 nand2_1_Y_016:62 nand2_1_Y_016:94 740.10554
96 nand2_1_Y_016:94 nand2_1_Y_016:95 740.10554
97 nand2_1_Y_016:95 nand2_1_Y_016:96 740.10554
98 nand2_1_Y_016:96 nand2_1_Y_016:97 740.10554
99 nand2_1_Y_016:97 nand2_1_Y_016:98 740.10554
100 nand2_1_Y_016:98 nand2_1_Y_016:99 740.10554
101 nand2_1_Y_016:99 nand2_1_Y_016:100 740.10554
102 nand2_1_Y_016:100 nand2_1_Y_016:101 740.10554
103 nand2_1_Y_016:101 nand2_1_Y_016:102 740.10554
104 nand2_1_Y_016:102 nand2_1_Y_016:103 740.10554
105 nand2_1_Y_016:103 nand2_1_Y_016:104 740.10554
106 nand2_1_Y_016:104 nand2_1_Y_016:105 740.10554
107 nand2_1_Y_016:105 nand2_1_Y_016:106 740.10554
108 nand2_1_Y_016:106 nand2_1_Y_016:107 740.10554
109 nand2_1_Y_016:107 nand2_1_Y_016:108 740.10554
110 nand2_1_Y_016:108 nand2_1_Y_016:109 740.10554
111 nand2_1_Y_016:109 nand2_1_Y_016:110 740.10554
112 nand2_1_Y_016:110 nand2_1_Y_016:111 740.10554
113 nand2_1_Y_016:111 nand2_1_Y_016:112 740.10554
114 nand2_1_Y_016:112 nand2_1_Y_016:113 740.10554
115 nand2_1_Y_016:113 nand2_1_Y_016:114 740.10554
116 nand2_1_Y_016:114 nand2_1_Y_016:115 740.10554
117 nand2_1_Y_016:115 nand2_1_Y_016:116 740.10554
118 nand2_1_Y_016:116 nand2_1_Y_016:117 740.10554
119 nand2_1_Y_016:117 nand2_1_Y_016:118 740.10554
120 nand2_1_Y_016:118 nand2_1_Y_016:119 740.10554
121 nand2_1_Y_016:119 nand2_1_Y_016:120 740.10554
122 nand2_1_Y_016:120 nand2_1_Y_016:121 740.10554
123 nand2_1_Y_016:121 nand2_1_Y_016:122 740.10554
124 nand2_1_Y_016:122 nand2_1_Y_016:123 740.10554
125 nand2_1_Y_016:123 nand2_1_Y_016:124 740.10554
126 nand2_1_Y_016:124 u2:B 0
*END
