// Written by abceff nets -seed 1
// Case net fa_1_COUT_026: fa_1 COUT driving a htree of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_026"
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

*D_NET fa_1_COUT_026 55.0958917
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*I u9:B I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__nand2_1
*I u11:B I *D sky130_fd_sc_hd__nand2_1
*I u12:B I *D sky130_fd_sc_hd__nand2_1
*I u13:A I *D sky130_fd_sc_hd__xnor2_1
*I u14:A I *D sky130_fd_sc_hd__nand3_1
*I u15:A I *D sky130_fd_sc_hd__nand3_1
*I u16:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_026:1 0.393542084
2 fa_1_COUT_026:2 0.787084168
3 fa_1_COUT_026:3 0.787084168
4 fa_1_COUT_026:4 0.787084168
5 fa_1_COUT_026:5 0.787084168
6 fa_1_COUT_026:6 0.787084168
7 fa_1_COUT_026:7 0.787084168
8 fa_1_COUT_026:8 1.08224073
9 fa_1_COUT_026:9 0.688698647
10 fa_1_COUT_026:10 0.688698647
11 fa_1_COUT_026:11 0.688698647
12 fa_1_COUT_026:12 1.03304797
13 fa_1_COUT_026:13 0.688698647
14 fa_1_COUT_026:14 0.688698647
15 fa_1_COUT_026:15 0.688698647
16 fa_1_COUT_026:16 1.03304797
17 fa_1_COUT_026:17 0.688698647
18 fa_1_COUT_026:18 1.03304797
19 fa_1_COUT_026:19 0.688698647
20 fa_1_COUT_026:20 0.344349323
21 fa_1_COUT_026:21 0.688698647
22 fa_1_COUT_026:22 0.344349323
23 fa_1_COUT_026:23 0.688698647
24 fa_1_COUT_026:24 1.03304797
25 fa_1_COUT_026:25 0.688698647
26 fa_1_COUT_026:26 0.344349323
27 fa_1_COUT_026:27 0.688698647
28 fa_1_COUT_026:28 0.344349323
29 fa_1_COUT_026:29 0.688698647
30 fa_1_COUT_026:30 0.688698647
31 fa_1_COUT_026:31 0.688698647
32 fa_1_COUT_026:32 1.03304797
33 fa_1_COUT_026:33 0.688698647
34 fa_1_COUT_026:34 1.03304797
35 fa_1_COUT_026:35 0.688698647
36 fa_1_COUT_026:36 0.344349323
37 fa_1_COUT_026:37 0.688698647
38 fa_1_COUT_026:38 0.344349323
39 fa_1_COUT_026:39 0.688698647
40 fa_1_COUT_026:40 1.03304797
41 fa_1_COUT_026:41 0.688698647
42 fa_1_COUT_026:42 0.344349323
43 fa_1_COUT_026:43 0.688698647
44 fa_1_COUT_026:44 0.344349323
45 fa_1_COUT_026:45 0.688698647
46 fa_1_COUT_026:46 0.688698647
47 fa_1_COUT_026:47 0.688698647
48 fa_1_COUT_026:48 1.03304797
49 fa_1_COUT_026:49 0.688698647
50 fa_1_COUT_026:50 0.688698647
51 fa_1_COUT_026:51 0.688698647
52 fa_1_COUT_026:52 1.03304797
53 fa_1_COUT_026:53 0.688698647
54 fa_1_COUT_026:54 1.03304797
55 fa_1_COUT_026:55 0.688698647
56 fa_1_COUT_026:56 0.344349323
57 fa_1_COUT_026:57 0.688698647
58 fa_1_COUT_026:58 0.344349323
59 fa_1_COUT_026:59 0.688698647
60 fa_1_COUT_026:60 1.03304797
61 fa_1_COUT_026:61 0.688698647
62 fa_1_COUT_026:62 0.344349323
63 fa_1_COUT_026:63 0.688698647
64 fa_1_COUT_026:64 0.344349323
65 fa_1_COUT_026:65 0.688698647
66 fa_1_COUT_026:66 0.688698647
67 fa_1_COUT_026:67 0.688698647
68 fa_1_COUT_026:68 1.03304797
69 fa_1_COUT_026:69 0.688698647
70 fa_1_COUT_026:70 1.03304797
71 fa_1_COUT_026:71 0.688698647
72 fa_1_COUT_026:72 0.344349323
73 fa_1_COUT_026:73 0.688698647
74 fa_1_COUT_026:74 0.344349323
75 fa_1_COUT_026:75 0.688698647
76 fa_1_COUT_026:76 1.03304797
77 fa_1_COUT_026:77 0.688698647
78 fa_1_COUT_026:78 0.344349323
79 fa_1_COUT_026:79 0.688698647
80 fa_1_COUT_026:80 0.344349323
*RES
1 u0:COUT fa_1_COUT_026:1 0
2 fa_1_COUT_026:1 fa_1_COUT_026:2 675.885539
3 fa_1_COUT_026:2 fa_1_COUT_026:3 675.885539
4 fa_1_COUT_026:3 fa_1_COUT_026:4 675.885539
5 fa_1_COUT_026:4 fa_1_COUT_026:5 675.885539
6 fa_1_COUT_026:5 fa_1_COUT_026:6 675.885539
7 fa_1_COUT_026:6 fa_1_COUT_026:7 675.885539
8 fa_1_COUT_026:7 fa_1_COUT_026:8 675.885539
9 fa_1_COUT_026:8 fa_1_COUT_026:9 591.399847
10 fa_1_COUT_026:9 fa_1_COUT_026:10 591.399847
11 fa_1_COUT_026:10 fa_1_COUT_026:11 591.399847
12 fa_1_COUT_026:11 fa_1_COUT_026:12 591.399847
13 fa_1_COUT_026:12 fa_1_COUT_026:13 591.399847
14 fa_1_COUT_026:13 fa_1_COUT_026:14 591.399847
15 fa_1_COUT_026:14 fa_1_COUT_026:15 591.399847
16 fa_1_COUT_026:15 fa_1_COUT_026:16 591.399847
17 fa_1_COUT_026:16 fa_1_COUT_026:17 591.399847
18 fa_1_COUT_026:17 fa_1_COUT_026:18 591.399847
19 fa_1_COUT_026:18 fa_1_COUT_026:19 591.399847
20 fa_1_COUT_026:19 fa_1_COUT_026:20 591.399847
21 fa_1_COUT_026:20 u1:A 0
22 fa_1_COUT_026:18 fa_1_COUT_026:21 591.399847
23 fa_1_COUT_026:21 fa_1_COUT_026:22 591.399847
24 fa_1_COUT_026:22 u2:A 0
25 fa_1_COUT_026:16 fa_1_COUT_026:23 591.399847
26 fa_1_COUT_026:23 fa_1_COUT_026:24 591.399847
27 fa_1_COUT_026:24 fa_1_COUT_026:25 591.399847
28 fa_1_COUT_026:25 fa_1_COUT_026:26 591.399847
29 fa_1_COUT_026:26 u3:B 0
30 fa_1_COUT_026:24 fa_1_COUT_026:27 591.399847
31 fa_1_COUT_026:27 fa_1_COUT_026:28 591.399847
32 fa_1_COUT_026:28 u4:A 0
33 fa_1_COUT_026:12 fa_1_COUT_026:29 591.399847
34 fa_1_COUT_026:29 fa_1_COUT_026:30 591.399847
35 fa_1_COUT_026:30 fa_1_COUT_026:31 591.399847
36 fa_1_COUT_026:31 fa_1_COUT_026:32 591.399847
37 fa_1_COUT_026:32 fa_1_COUT_026:33 591.399847
38 fa_1_COUT_026:33 fa_1_COUT_026:34 591.399847
39 fa_1_COUT_026:34 fa_1_COUT_026:35 591.399847
40 fa_1_COUT_026:35 fa_1_COUT_026:36 591.399847
41 fa_1_COUT_026:36 u5:B 0
42 fa_1_COUT_026:34 fa_1_COUT_026:37 591.399847
43 fa_1_COUT_026:37 fa_1_COUT_026:38 591.399847
44 fa_1_COUT_026:38 u6:A 0
45 fa_1_COUT_026:32 fa_1_COUT_026:39 591.399847
46 fa_1_COUT_026:39 fa_1_COUT_026:40 591.399847
47 fa_1_COUT_026:40 fa_1_COUT_026:41 591.399847
48 fa_1_COUT_026:41 fa_1_COUT_026:42 591.399847
49 fa_1_COUT_026:42 u7:B 0
50 fa_1_COUT_026:40 fa_1_COUT_026:43 591.399847
51 fa_1_COUT_026:43 fa_1_COUT_026:44 591.399847
52 fa_1_COUT_026:44 u8:A 0
53 fa_1_COUT_026:8 fa_1_COUT_026:45 591.399847
54 fa_1_COUT_026:45 fa_1_COUT_026:46 591.399847
55 fa_1_COUT_026:46 fa_1_COUT_026:47 591.399847
56 fa_1_COUT_026:47 fa_1_COUT_026:48 591.399847
57 fa_1_COUT_026:48 fa_1_COUT_026:49 591.399847
58 fa_1_COUT_026:49 fa_1_COUT_026:50 591.399847
59 fa_1_COUT_026:50 fa_1_COUT_026:51 591.399847
60 fa_1_COUT_026:51 fa_1_COUT_026:52 591.399847
61 fa_1_COUT_026:52 fa_1_COUT_026:53 591.399847
62 fa_1_COUT_026:53 fa_1_COUT_026:54 591.399847
63 fa_1_COUT_026:54 fa_1_COUT_026:55 591.399847
64 fa_1_COUT_026:55 fa_1_COUT_026:56 591.399847
65 fa_1_COUT_026:56 u9:B 0
66 fa_1_COUT_026:54 fa_1_COUT_026:57 591.399847
67 fa_1_COUT_026:57 fa_1_COUT_026:58 591.399847
68 fa_1_COUT_026:58 u10:B 0
69 fa_1_COUT_026:52 fa_1_COUT_026:59 591.399847
70 fa_1_COUT_026:59 fa_1_COUT_026:60 591.399847
71 fa_1_COUT_026:60 fa_1_COUT_026:61 591.399847
72 fa_1_COUT_026:61 fa_1_COUT_026:62 591.399847
73 fa_1_COUT_026:62 u11:B 0
74 fa_1_COUT_026:60 fa_1_COUT_026:63 591.399847
75 fa_1_COUT_026:63 fa_1_COUT_026:64 591.399847
76 fa_1_COUT_026:64 u12:B 0
77 fa_1_COUT_026:48 fa_1_COUT_026:65 591.399847
78 fa_1_COUT_026:65 fa_1_COUT_026:66 591.399847
79 fa_1_COUT_026:66 fa_1_COUT_026:67 591.399847
80 fa_1_COUT_026:67 fa_1_COUT_026:68 591.399847
81 fa_1_COUT_026:68 fa_1_COUT_026:69 591.399847
82 fa_1_COUT_026:69 fa_1_COUT_026:70 591.399847
83 fa_1_COUT_026:70 fa_1_COUT_026:71 591.399847
84 fa_1_COUT_026:71 fa_1_COUT_026:72 591.399847
85 fa_1_COUT_026:72 u13:A 0
86 fa_1_COUT_026:70 fa_1_COUT_026:73 591.399847
87 fa_1_COUT_026:73 fa_1_COUT_026:74 591.399847
88 fa_1_COUT_026:74 u14:A 0
89 fa_1_COUT_026:68 fa_1_COUT_026:75 591.399847
90 fa_1_COUT_026:75 fa_1_COUT_026:76 591.399847
91 fa_1_COUT_026:76 fa_1_COUT_026:77 591.399847
92 fa_1_COUT_026:77 fa_1_COUT_026:78 591.399847
93 fa_1_COUT_026:78 u15:A 0
94 fa_1_COUT_026:76 fa_1_COUT_026:79 591.399847
95 fa_1_COUT_026:79 fa_1_COUT_026:80 591.399847
96 fa_1_COUT_026:80 u16:B 0
*END
