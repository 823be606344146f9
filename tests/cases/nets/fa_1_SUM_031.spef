// Written by abceff nets -seed 1
// Case net fa_1_SUM_031: fa_1 SUM driving a star of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_031"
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

*D_NET fa_1_SUM_031 78.1046854
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand3_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_SUM_031:1 1.69792794
2 fa_1_SUM_031:2 0.848963971
3 fa_1_SUM_031:3 0.848963971
4 fa_1_SUM_031:4 0.848963971
5 fa_1_SUM_031:5 0.848963971
6 fa_1_SUM_031:6 0.848963971
7 fa_1_SUM_031:7 0.848963971
8 fa_1_SUM_031:8 0.848963971
9 fa_1_SUM_031:9 0.848963971
10 fa_1_SUM_031:10 0.848963971
11 fa_1_SUM_031:11 0.848963971
12 fa_1_SUM_031:12 0.848963971
13 fa_1_SUM_031:13 0.848963971
14 fa_1_SUM_031:14 0.848963971
15 fa_1_SUM_031:15 0.848963971
16 fa_1_SUM_031:16 0.848963971
17 fa_1_SUM_031:17 0.848963971
18 fa_1_SUM_031:18 0.848963971
19 fa_1_SUM_031:19 0.848963971
20 fa_1_SUM_031:20 0.848963971
21 fa_1_SUM_031:21 0.848963971
22 fa_1_SUM_031:22 0.848963971
23 fa_1_SUM_031:23 0.848963971
24 fa_1_SUM_031:24 0.424481986
25 fa_1_SUM_031:25 0.848963971
26 fa_1_SUM_031:26 0.848963971
27 fa_1_SUM_031:27 0.848963971
28 fa_1_SUM_031:28 0.848963971
29 fa_1_SUM_031:29 0.848963971
30 fa_1_SUM_031:30 0.848963971
31 fa_1_SUM_031:31 0.848963971
32 fa_1_SUM_031:32 0.848963971
33 fa_1_SUM_031:33 0.848963971
34 fa_1_SUM_031:34 0.848963971
35 fa_1_SUM_031:35 0.848963971
36 fa_1_SUM_031:36 0.848963971
37 fa_1_SUM_031:37 0.848963971
38 fa_1_SUM_031:38 0.848963971
39 fa_1_SUM_031:39 0.848963971
40 fa_1_SUM_031:40 0.848963971
41 fa_1_SUM_031:41 0.848963971
42 fa_1_SUM_031:42 0.848963971
43 fa_1_SUM_031:43 0.848963971
44 fa_1_SUM_031:44 0.848963971
45 fa_1_SUM_031:45 0.848963971
46 fa_1_SUM_031:46 0.848963971
47 fa_1_SUM_031:47 0.424481986
48 fa_1_SUM_031:48 0.848963971
49 fa_1_SUM_031:49 0.848963971
50 fa_1_SUM_031:50 0.848963971
51 fa_1_SUM_031:51 0.848963971
52 fa_1_SUM_031:52 0.848963971
53 fa_1_SUM_031:53 0.848963971
54 fa_1_SUM_031:54 0.848963971
55 fa_1_SUM_031:55 0.848963971
56 fa_1_SUM_031:56 0.848963971
57 fa_1_SUM_031:57 0.848963971
58 fa_1_SUM_031:58 0.848963971
59 fa_1_SUM_031:59 0.848963971
60 fa_1_SUM_031:60 0.848963971
61 fa_1_SUM_031:61 0.848963971
62 fa_1_SUM_031:62 0.848963971
63 fa_1_SUM_031:63 0.848963971
64 fa_1_SUM_031:64 0.848963971
65 fa_1_SUM_031:65 0.848963971
66 fa_1_SUM_031:66 0.848963971
67 fa_1_SUM_031:67 0.848963971
68 fa_1_SUM_031:68 0.848963971
69 fa_1_SUM_031:69 0.848963971
70 fa_1_SUM_031:70 0.424481986
71 fa_1_SUM_031:71 0.848963971
72 fa_1_SUM_031:72 0.848963971
73 fa_1_SUM_031:73 0.848963971
74 fa_1_SUM_031:74 0.848963971
75 fa_1_SUM_031:75 0.848963971
76 fa_1_SUM_031:76 0.848963971
77 fa_1_SUM_031:77 0.848963971
78 fa_1_SUM_031:78 0.848963971
79 fa_1_SUM_031:79 0.848963971
80 fa_1_SUM_031:80 0.848963971
81 fa_1_SUM_031:81 0.848963971
82 fa_1_SUM_031:82 0.848963971
83 fa_1_SUM_031:83 0.848963971
84 fa_1_SUM_031:84 0.848963971
85 fa_1_SUM_031:85 0.848963971
86 fa_1_SUM_031:86 0.848963971
87 fa_1_SUM_031:87 0.848963971
88 fa_1_SUM_031:88 0.848963971
89 fa_1_SUM_031:89 0.848963971
90 fa_1_SUM_031:90 0.848963971
91 fa_1_SUM_031:91 0.848963971
92 fa_1_SUM_031:92 0.848963971
93 fa_1_SUM_031:93 0.424481986
*RES
1 u0:SUM fa_1_SUM_031:1 0
2 fa_1_SUM_031:1 fa_1_SUM_031:2 729.023013
3 fa_1_SUM_031:2 fa_1_SUM_031:3 729.023013
4 fa_1_SUM_031:3 fa_1_SUM_031:4 729.023013
5 fa_1_SUM_031:4 fa_1_SUM_031:5 729.023013
6 fa_1_SUM_031:5 fa_1_SUM_031:6 729.023013
7 fa_1_SUM_031:6 fa_1_SUM_031:7 729.023013
8 fa_1_SUM_031:7 fa_1_SUM_031:8 729.023013
9 fa_1_SUM_031:8 fa_1_SUM_031:9 729.023013
10 fa_1_SUM_031:9 fa_1_SUM_031:10 729.023013
11 fa_1_SUM_031:10 fa_1_SUM_031:11 729.023013
12 fa_1_SUM_031:11 fa_1_SUM_031:12 729.023013
13 fa_1_SUM_031:12 fa_1_SUM_031:13 729.023013
14 fa_1_SUM_031:13 fa_1_SUM_031:14 729.023013
15 fa_1_SUM_031:14 fa_1_SUM_031:15 729.023013
16 fa_1_SUM_031:15 fa_1_SUM_031:16 729.023013
17 fa_1_SUM_031:16 fa_1_SUM_031:17 729.023013
18 fa_1_SUM_031:17 fa_1_SUM_031:18 729.023013
19 fa_1_SUM_031:18 fa_1_SUM_031:19 729.023013
20 fa_1_SUM_031:19 fa_1_SUM_031:20 729.023013
21 fa_1_SUM_031:20 fa_1_SUM_031:21 729.023013
22 fa_1_SUM_031:21 fa_1_SUM_031:22 729.023013
23 fa_1_SUM_031:22 fa_1_SUM_031:23 729.023013
24 fa_1_SUM_031:23 fa_1_SUM_031:24 729.023013
25 fa_1_SUM_031:24 u1:A 0
26 fa_1_SUM_031:1 fa_1_SUM_031:25 729.023013
27 fa_1_SUM_031:25 fa_1_SUM_031:26 729.023013
28 fa_1_SUM_031:26 fa_1_SUM_031:27 729.023013
29 fa_1_SUM_031:27 fa_1_SUM_031:28 729.023013
30 fa_1_SUM_031:28 fa_1_SUM_031:29 729.023013
31 fa_1_SUM_031:29 fa_1_SUM_031:30 729.023013
32 fa_1_SUM_031:30 fa_1_SUM_031:31 729.023013
33 fa_1_SUM_031:31 fa_1_SUM_031:32 729.023013
34 fa_1_SUM_031:32 fa_1_SUM_031:33 729.023013
35 fa_1_SUM_031:33 fa_1_SUM_031:34 729.023013
36 fa_1_SUM_031:34 fa_1_SUM_031:35 729.023013
37 fa_1_SUM_031:35 fa_1_SUM_031:36 729.023013
38 fa_1_SUM_031:36 fa_1_SUM_031:37 729.023013
39 fa_1_SUM_031:37 fa_1_SUM_031:38 729.023013
40 fa_1_SUM_031:38 fa_1_SUM_031:39 729.023013
41 fa_1_SUM_031:39 fa_1_SUM_031:40 729.023013
42 fa_1_SUM_031:40 fa_1_SUM_031:41 729.023013
43 fa_1_SUM_031:41 fa_1_SUM_031:42 729.023013
44 fa_1_SUM_031:42 fa_1_SUM_031:43 729.023013
45 fa_1_SUM_031:43 fa_1_SUM_031:44 729.023013
46 fa_1_SUM_031:44 fa_1_SUM_031:45 729.023013
47 fa_1_SUM_031:45 fa_1_SUM_031:46 729.023013
48 fa_1_SUM_031:46 fa_1_SUM_031:47 729.023013
49 fa_1_SUM_031:47 u2:B 0
50 fa_1_SUM_031:1 fa_1_SUM_031:48 729.023013
51 fa_1_SUM_031:48 fa_1_SUM_031:49 729.023013
52 fa_1_SUM_031:49 fa_1_SUM_031:50 729.023013
53 fa_1_SUM_031:50 fa_1_SUM_031:51 729.023013
54 fa_1_SUM_031:51 fa_1_SUM_031:52 729.023013
55 fa_1_SUM_031:52 fa_1_SUM_031:53 729.023013
56 fa_1_SUM_031:53 fa_1_SUM_031:54 729.023013
57 fa_1_SUM_031:54 fa_1_SUM_031:55 729.023013
58 fa_1_SUM_031:55 fa_1_SUM_031:56 729.023013
59 fa_1_SUM_031:56 fa_1_SUM_031:57 729.023013
60 fa_1_SUM_031:57 fa_1_SUM_031:58 729.023013
61 fa_1_SUM_031:58 fa_1_SUM_031:59 729.023013
62 fa_1_SUM_031:59 fa_1_SUM_031:60 729.023013
63 fa_1_SUM_031:60 fa_1_SUM_031:61 729.023013
64 fa_1_SUM_031:61 fa_1_SUM_031:62 729.023013
65 fa_1_SUM_031:62 fa_1_SUM_031:63 729.023013
66 fa_1_SUM_031:63 fa_1_SUM_031:64 729.023013
67 fa_1_SUM_031:64 fa_1_SUM_031:65 729.023013
68 fa_1_SUM_031:65 fa_1_SUM_031:66 729.023013
69 fa_1_SUM_031:66 fa_1_SUM_031:67 729.023013
70 fa_1_SUM_031:67 fa_1_SUM_031:68 729.023013
71 fa_1_SUM_031:68 fa_1_SUM_031:69 729.023013
72 fa_1_SUM_031:69 fa_1_SUM_031:70 729.023013
73 fa_1_SUM_031:70 u3:A 0
74 fa_1_SUM_031:1 fa_1_SUM_031:71 729.023013
75 fa_1_SUM_031:71 fa_1_SUM_031:72 729.023013
76 fa_1_SUM_031:72 fa_1_SUM_031:73 729.023013
77 fa_1_SUM_031:73 fa_1_SUM_031:74 729.023013
78 fa_1_SUM_031:74 fa_1_SUM_031:75 729.023013
79 fa_1_SUM_031:75 fa_1_SUM_031:76 729.023013
80 fa_1_SUM_031:76 fa_1_SUM_031:77 729.023013
81 fa_1_SUM_031:77 fa_1_SUM_031:78 729.023013
82 fa_1_SUM_031:78 fa_1_SUM_031:79 729.023013
83 fa_1_SUM_031:79 fa_1_SUM_031:80 729.023013
84 fa_1_SUM_031:80 fa_1_SUM_031:81 729.023013
85 fa_1_SUM_031:81 fa_1_SUM_031:82 729.023013
86 fa_1_SUM_031:82 fa_1_SUM_031:83 729.023013
87 fa_1_SUM_031:83 fa_1_SUM_031:84 729.023013
88 fa_1_SUM_031:84 fa_1_SUM_031:85 729.023013
89 fa_1_SUM_031:85 fa_1_SUM_031:86 729.023013
90 fa_1_SUM_031:86 fa_1_SUM_031:87 729.023013
91 fa_1_SUM_031:87 fa_1_SUM_031:88 729.023013
92 fa_1_SUM_031:88 fa_1_SUM_031:89 729.023013
93 fa_1_SUM_031:89 fa_1_SUM_031:90 729.023013
94 fa_1_SUM_031:90 fa_1_SUM_031:91 729.023013
95 fa_1_SUM_031:91 fa_1_SUM_031:92 729.023013
96 fa_1_SUM_031:92 fa_1_SUM_031:93 729.023013
97 fa_1_SUM_031:93 u4:A 0
*END
