// Written by abceff nets -seed 1
// Case net fa_1_SUM_023: fa_1 SUM driving a htree of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_023"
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

*D_NET fa_1_SUM_023 88.9285696
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_SUM_023:1 0.419474385
2 fa_1_SUM_023:2 0.83894877
3 fa_1_SUM_023:3 0.83894877
4 fa_1_SUM_023:4 0.83894877
5 fa_1_SUM_023:5 0.83894877
6 fa_1_SUM_023:6 0.83894877
7 fa_1_SUM_023:7 0.83894877
8 fa_1_SUM_023:8 0.83894877
9 fa_1_SUM_023:9 0.83894877
10 fa_1_SUM_023:10 0.83894877
11 fa_1_SUM_023:11 0.83894877
12 fa_1_SUM_023:12 0.83894877
13 fa_1_SUM_023:13 0.83894877
14 fa_1_SUM_023:14 0.83894877
15 fa_1_SUM_023:15 0.83894877
16 fa_1_SUM_023:16 0.83894877
17 fa_1_SUM_023:17 0.83894877
18 fa_1_SUM_023:18 0.83894877
19 fa_1_SUM_023:19 0.83894877
20 fa_1_SUM_023:20 0.83894877
21 fa_1_SUM_023:21 0.83894877
22 fa_1_SUM_023:22 0.83894877
23 fa_1_SUM_023:23 0.83894877
24 fa_1_SUM_023:24 0.83894877
25 fa_1_SUM_023:25 0.83894877
26 fa_1_SUM_023:26 0.83894877
27 fa_1_SUM_023:27 0.83894877
28 fa_1_SUM_023:28 0.83894877
29 fa_1_SUM_023:29 0.83894877
30 fa_1_SUM_023:30 0.83894877
31 fa_1_SUM_023:31 0.83894877
32 fa_1_SUM_023:32 0.83894877
33 fa_1_SUM_023:33 0.83894877
34 fa_1_SUM_023:34 0.83894877
35 fa_1_SUM_023:35 0.83894877
36 fa_1_SUM_023:36 0.83894877
37 fa_1_SUM_023:37 0.83894877
38 fa_1_SUM_023:38 0.83894877
39 fa_1_SUM_023:39 0.83894877
40 fa_1_SUM_023:40 0.83894877
41 fa_1_SUM_023:41 0.83894877
42 fa_1_SUM_023:42 0.83894877
43 fa_1_SUM_023:43 0.83894877
44 fa_1_SUM_023:44 0.83894877
45 fa_1_SUM_023:45 0.83894877
46 fa_1_SUM_023:46 0.83894877
47 fa_1_SUM_023:47 0.83894877
48 fa_1_SUM_023:48 0.83894877
49 fa_1_SUM_023:49 0.83894877
50 fa_1_SUM_023:50 0.83894877
51 fa_1_SUM_023:51 0.83894877
52 fa_1_SUM_023:52 0.83894877
53 fa_1_SUM_023:53 0.83894877
54 fa_1_SUM_023:54 1.24288707
55 fa_1_SUM_023:55 0.823412681
56 fa_1_SUM_023:56 0.823412681
57 fa_1_SUM_023:57 0.823412681
58 fa_1_SUM_023:58 0.823412681
59 fa_1_SUM_023:59 0.823412681
60 fa_1_SUM_023:60 0.823412681
61 fa_1_SUM_023:61 0.823412681
62 fa_1_SUM_023:62 0.823412681
63 fa_1_SUM_023:63 0.823412681
64 fa_1_SUM_023:64 0.823412681
65 fa_1_SUM_023:65 0.823412681
66 fa_1_SUM_023:66 0.823412681
67 fa_1_SUM_023:67 0.823412681
68 fa_1_SUM_023:68 0.823412681
69 fa_1_SUM_023:69 0.823412681
70 fa_1_SUM_023:70 0.823412681
71 fa_1_SUM_023:71 0.823412681
72 fa_1_SUM_023:72 0.823412681
73 fa_1_SUM_023:73 0.823412681
74 fa_1_SUM_023:74 0.823412681
75 fa_1_SUM_023:75 0.823412681
76 fa_1_SUM_023:76 0.823412681
77 fa_1_SUM_023:77 0.823412681
78 fa_1_SUM_023:78 0.823412681
79 fa_1_SUM_023:79 0.823412681
80 fa_1_SUM_023:80 0.823412681
81 fa_1_SUM_023:81 0.411706341
82 fa_1_SUM_023:82 0.823412681
83 fa_1_SUM_023:83 0.823412681
84 fa_1_SUM_023:84 0.823412681
85 fa_1_SUM_023:85 0.823412681
86 fa_1_SUM_023:86 0.823412681
87 fa_1_SUM_023:87 0.823412681
88 fa_1_SUM_023:88 0.823412681
89 fa_1_SUM_023:89 0.823412681
90 fa_1_SUM_023:90 0.823412681
91 fa_1_SUM_023:91 0.823412681
92 fa_1_SUM_023:92 0.823412681
93 fa_1_SUM_023:93 0.823412681
94 fa_1_SUM_023:94 0.823412681
95 fa_1_SUM_023:95 0.823412681
96 fa_1_SUM_023:96 0.823412681
97 fa_1_SUM_023:97 0.823412681
98 fa_1_SUM_023:98 0.823412681
99 fa_1_SUM_023:99 0.823412681
100 fa_1_SUM_023:100 0.823412681
101 fa_1_SUM_023:101 0.823412681
102 fa_1_SUM_023:102 0.823412681
103 fa_1_SUM_023:103 0.823412681
104 fa_1_SUM_023:104 0.823412681
105 fa_1_SUM_023:105 0.823412681
106 fa_1_SUM_023:106 0.823412681
107 fa_1_SUM_023:107 0.823412681
108 fa_1_SUM_023:108 0.411706341
*RES
1 u0:SUM fa_1_SUM_023:1 0
2 fa_1_SUM_023:1 fa_1_SUM_023:2 8.8392152
3 fa_1_SUM_023:2 fa_1_SUM_023:3 8.8392152
4 fa_1_SUM_023:3 fa_1_SUM_023:4 8.8392152
5 fa_1_SUM_023:4 fa_1_SUM_023:5 8.8392152
6 fa_1_SUM_023:5 fa_1_SUM_023:6 8.8392152
7 fa_1_SUM_023:6 fa_1_SUM_023:7 8.8392152
8 fa_1_SUM_023:7 fa_1_SUM_023:8 8.8392152
9 fa_1_SUM_023:8 fa_1_SUM_023:9 8.8392152
10 fa_1_SUM_023:9 fa_1_SUM_023:10 8.8392152
11 fa_1_SUM_023:10 fa_1_SUM_023:11 8.8392152
12 fa_1_SUM_023:11 fa_1_SUM_023:12 8.8392152
13 fa_1_SUM_023:12 fa_1_SUM_023:13 8.8392152
14 fa_1_SUM_023:13 fa_1_SUM_023:14 8.8392152
15 fa_1_SUM_023:14 fa_1_SUM_023:15 8.8392152
16 fa_1_SUM_023:15 fa_1_SUM_023:16 8.8392152
17 fa_1_SUM_023:16 fa_1_SUM_023:17 8.8392152
18 fa_1_SUM_023:17 fa_1_SUM_023:18 8.8392152
19 fa_1_SUM_023:18 fa_1_SUM_023:19 8.8392152
20 fa_1_SUM_023:19 fa_1_SUM_023:20 8.8392152
21 fa_1_SUM_023:20 fa_1_SUM_023:21 8.8392152
22 fa_1_SUM_023:21 fa_1_SUM_023:22 8.8392152
23 fa_1_SUM_023:22 fa_1_SUM_023:23 8.8392152
24 fa_1_SUM_023:23 fa_1_SUM_023:24 8.8392152
25 fa_1_SUM_023:24 fa_1_SUM_023:25 8.8392152
26 fa_1_SUM_023:25 fa_1_SUM_023:26 8.8392152
27 fa_1_SUM_023:26 fa_1_SUM_023:27 8.8392152
28 fa_1_SUM_023:27 fa_1_SUM_023:28 8.8392152
29 fa_1_SUM_023:28 fa_1_SUM_023:29 8.8392152
30 fa_1_SUM_023:29 fa_1_SUM_023:30 8.8392152
31 fa_1_SUM_023:30 fa_1_SUM_023:31 8.8392152
32 fa_1_SUM_023:31 fa_1_SUM_023:32 8.8392152
33 fa_1_SUM_023:32 fa_1_SUM_023:33 8.8392152
34 fa_1_SUM_023:33 fa_1_SUM_023:34 8.8392152
35 fa_1_SUM_023:34 fa_1_SUM_023:35 8.8392152
36 fa_1_SUM_023:35 fa_1_SUM_023:36 8.8392152
37 fa_1_SUM_023:36 fa_1_SUM_023:37 8.8392152
38 fa_1_SUM_023:37 fa_1_SUM_023:38 8.8392152
39 fa_1_SUM_023:38 fa_1_SUM_023:39 8.8392152
40 fa_1_SUM_023:39 fa_1_SUM_023:40 8.8392152
41 fa_1_SUM_023:40 fa_1_SUM_023:41 8.8392152
42 fa_1_SUM_023:41 fa_1_SUM_023:42 8.8392152
43 fa_1_SUM_023:42 fa_1_SUM_023:43 8.8392152
44 fa_1_SUM_023:43 fa_1_SUM_023:44 8.8392152
45 fa_1_SUM_023:44 fa_1_SUM_023:45 8.8392152
46 fa_1_SUM_023:45 fa_1_SUM_023:46 8.8392152
47 fa_1_SUM_023:46 fa_1_SUM_023:47 8.8392152
48 fa_1_SUM_023:47 fa_1_SUM_023:48 8.8392152
49 fa_1_SUM_023:48 fa_1_SUM_023:49 8.8392152
50 fa_1_SUM_023:49 fa_1_SUM_023:50 8.8392152
51 fa_1_SUM_023:50 fa_1_SUM_023:51 8.8392152
52 fa_1_SUM_023:51 fa_1_SUM_023:52 8.8392152
53 fa_1_SUM_023:52 fa_1_SUM_023:53 8.8392152
54 fa_1_SUM_023:53 fa_1_SUM_023:54 8.8392152
55 fa_1_SUM_023:54 fa_1_SUM_023:55 8.67552603
56 fa_1_SUM_023:55 fa_1_SUM_023:56 8.67552603
57 fa_1_SUM_023:56 fa_1_SUM_023:57 8.67552603
58 fa_1_SUM_023:57 fa_1_SUM_023:58 8.67552603
59 fa_1_SUM_023:58 fa_1_SUM_023:59 8.67552603
60 fa_1_SUM_023:59 fa_1_SUM_023:60 8.67552603
61 fa_1_SUM_023:60 fa_1_SUM_023:61 8.67552603
62 fa_1_SUM_023:61 fa_1_SUM_023:62 8.67552603
63 fa_1_SUM_023:62 fa_1_SUM_023:63 8.67552603
64 fa_1_SUM_023:63 fa_1_SUM_023:64 8.67552603
65 fa_1_SUM_023:64 fa_1_SUM_023:65 8.67552603
66 fa_1_SUM_023:65 fa_1_SUM_023:66 8.67552603
67 fa_1_SUM_023:66 fa_1_SUM_023:67 8.67552603
68 fa_1_SUM_023:67 fa_1_SUM_023:68 8.67552603
69 fa_1_SUM_023:68 fa_1_SUM_023:69 8.67552603
70 fa_1_SUM_023:69 fa_1_SUM_023:70 8.67552603
71 fa_1_SUM_023:70 fa_1_SUM_023:71 8.67552603
72 fa_1_SUM_023:71 fa_1_SUM_023:72 8.67552603
73 fa_1_SUM_023:72 fa_1_SUM_023:73 8.67552603
74 fa_1_SUM_023:73 fa_1_SUM_023:74 8.67552603
75 fa_1_SUM_023:74 fa_1_SUM_023:75 8.67552603
76 fa_1_SUM_023:75 fa_1_SUM_023:76 8.67552603
77 fa_1_SUM_023:76 fa_1_SUM_023:77 8.67552603
78 fa_1_SUM_023:77 fa_1_SUM_023:78 8.67552603
79 fa_1_SUM_023:78 fa_1_SUM_023:79 8.67552603
80 fa_1_SUM_023:79 fa_1_SUM_023:80 8.67552603
81 fa_1_SUM_023:80 fa_1_SUM_023:81 8.67552603
82 fa_1_SUM_023:81 u1:B 0
83 fa_1_SUM_023:54 fa_1_SUM_023:82 8.67552603
84 fa_1_SUM_023:82 fa_1_SUM_023:83 8.67552603
85 fa_1_SUM_023:83 fa_1_SUM_023:84 8.67552603
86 fa_1_SUM_023:84 fa_1_SUM_023:85 8.67552603
87 fa_1_SUM_023:85 fa_1_SUM_023:86 8.67552603
88 fa_1_SUM_023:86 fa_1_SUM_023:87 8.67552603
89 fa_1_SUM_023:87 fa_1_SUM_023:88 8.67552603
90 fa_1_SUM_023:88 fa_1_SUM_023:89 8.67552603
91 fa_1_SUM_023:89 fa_1_SUM_023:90 8.67552603
92 fa_1_SUM_023:90 fa_1_SUM_023:91 8.67552603
93 fa_1_SUM_023:91 fa_1_SUM_023:92 8.67552603
94 fa_1_SUM_023:92 fa_1_SUM_023:93 8.67552603
95 fa_1_SUM_023:93 fa_1_SUM_023:94 8.67552603
96 fa_1_SUM_023:94 fa_1_SUM_023:95 8.67552603
97 fa_1_SUM_023:95 fa_1_SUM_023:96 8.67552603
98 fa_1_SUM_023:96 fa_1_SUM_023:97 8.67552603
99 fa_1_SUM_023:97 fa_1_SUM_023:98 8.67552603
100 fa_1_SUM_023:98 fa_1_SUM_023:99 8.67552603
101 fa_1_SUM_023:99 fa_1_SUM_023:100 8.67552603
102 fa_1_SUM_023:100 fa_1_SUM_023:101 8.67552603
103 fa_1_SUM_023:101 fa_1_SUM_023:102 8.67552603
104 fa_1_SUM_023:102 fa_1_SUM_023:103 8.67552603
105 fa_1_SUM_023:103 fa_1_SUM_023:104 8.67552603
106 fa_1_SUM_023:104 fa_1_SUM_023:105 8.67552603
107 fa_1_SUM_023:105 fa_1_SUM_023:106 8.67552603
108 fa_1_SUM_023:106 fa_1_SUM_023:107 8.67552603
109 fa_1_SUM_023:107 fa_1_SUM_023:108 8.67552603
110 fa_1_SUM_023:108 u2:B 0
*END
