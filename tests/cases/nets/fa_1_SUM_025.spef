// Written by abceff nets -seed 1
// Case net fa_1_SUM_025: fa_1 SUM driving a htree of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_025"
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

*D_NET fa_1_SUM_025 67.5463129
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__nand3_1
*I u2:C I *D sky130_fd_sc_hd__nand3_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__nand3_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_SUM_025:1 0.432989185
2 fa_1_SUM_025:2 0.86597837
3 fa_1_SUM_025:3 0.86597837
4 fa_1_SUM_025:4 0.86597837
5 fa_1_SUM_025:5 0.86597837
6 fa_1_SUM_025:6 0.86597837
7 fa_1_SUM_025:7 0.86597837
8 fa_1_SUM_025:8 0.86597837
9 fa_1_SUM_025:9 0.86597837
10 fa_1_SUM_025:10 0.86597837
11 fa_1_SUM_025:11 0.86597837
12 fa_1_SUM_025:12 0.86597837
13 fa_1_SUM_025:13 0.86597837
14 fa_1_SUM_025:14 1.23711196
15 fa_1_SUM_025:15 0.804122772
16 fa_1_SUM_025:16 0.804122772
17 fa_1_SUM_025:17 0.804122772
18 fa_1_SUM_025:18 0.804122772
19 fa_1_SUM_025:19 0.804122772
20 fa_1_SUM_025:20 0.804122772
21 fa_1_SUM_025:21 1.20618416
22 fa_1_SUM_025:22 0.804122772
23 fa_1_SUM_025:23 0.804122772
24 fa_1_SUM_025:24 0.804122772
25 fa_1_SUM_025:25 0.804122772
26 fa_1_SUM_025:26 0.804122772
27 fa_1_SUM_025:27 0.804122772
28 fa_1_SUM_025:28 1.10566881
29 fa_1_SUM_025:29 0.703607426
30 fa_1_SUM_025:30 0.703607426
31 fa_1_SUM_025:31 0.703607426
32 fa_1_SUM_025:32 0.351803713
33 fa_1_SUM_025:33 0.703607426
34 fa_1_SUM_025:34 0.703607426
35 fa_1_SUM_025:35 0.703607426
36 fa_1_SUM_025:36 0.351803713
37 fa_1_SUM_025:37 0.804122772
38 fa_1_SUM_025:38 0.804122772
39 fa_1_SUM_025:39 0.804122772
40 fa_1_SUM_025:40 0.804122772
41 fa_1_SUM_025:41 0.804122772
42 fa_1_SUM_025:42 0.804122772
43 fa_1_SUM_025:43 1.10566881
44 fa_1_SUM_025:44 0.703607426
45 fa_1_SUM_025:45 0.703607426
46 fa_1_SUM_025:46 0.703607426
47 fa_1_SUM_025:47 0.351803713
48 fa_1_SUM_025:48 0.703607426
49 fa_1_SUM_025:49 0.703607426
50 fa_1_SUM_025:50 0.703607426
51 fa_1_SUM_025:51 0.351803713
52 fa_1_SUM_025:52 0.804122772
53 fa_1_SUM_025:53 0.804122772
54 fa_1_SUM_025:54 0.804122772
55 fa_1_SUM_025:55 0.804122772
56 fa_1_SUM_025:56 0.804122772
57 fa_1_SUM_025:57 0.804122772
58 fa_1_SUM_025:58 1.20618416
59 fa_1_SUM_025:59 0.804122772
60 fa_1_SUM_025:60 0.804122772
61 fa_1_SUM_025:61 0.804122772
62 fa_1_SUM_025:62 0.804122772
63 fa_1_SUM_025:63 0.804122772
64 fa_1_SUM_025:64 0.804122772
65 fa_1_SUM_025:65 1.10566881
66 fa_1_SUM_025:66 0.703607426
67 fa_1_SUM_025:67 0.703607426
68 fa_1_SUM_025:68 0.703607426
69 fa_1_SUM_025:69 0.351803713
70 fa_1_SUM_025:70 0.703607426
71 fa_1_SUM_025:71 0.703607426
72 fa_1_SUM_025:72 0.703607426
73 fa_1_SUM_025:73 0.351803713
74 fa_1_SUM_025:74 0.804122772
75 fa_1_SUM_025:75 0.804122772
76 fa_1_SUM_025:76 0.804122772
77 fa_1_SUM_025:77 0.804122772
78 fa_1_SUM_025:78 0.804122772
79 fa_1_SUM_025:79 0.804122772
80 fa_1_SUM_025:80 1.10566881
81 fa_1_SUM_025:81 0.703607426
82 fa_1_SUM_025:82 0.703607426
83 fa_1_SUM_025:83 0.703607426
84 fa_1_SUM_025:84 0.351803713
85 fa_1_SUM_025:85 0.703607426
86 fa_1_SUM_025:86 0.703607426
87 fa_1_SUM_025:87 0.703607426
88 fa_1_SUM_025:88 0.351803713
*RES
1 u0:SUM fa_1_SUM_025:1 0
2 fa_1_SUM_025:1 fa_1_SUM_025:2 743.633631
3 fa_1_SUM_025:2 fa_1_SUM_025:3 743.633631
4 fa_1_SUM_025:3 fa_1_SUM_025:4 743.633631
5 fa_1_SUM_025:4 fa_1_SUM_025:5 743.633631
6 fa_1_SUM_025:5 fa_1_SUM_025:6 743.633631
7 fa_1_SUM_025:6 fa_1_SUM_025:7 743.633631
8 fa_1_SUM_025:7 fa_1_SUM_025:8 743.633631
9 fa_1_SUM_025:8 fa_1_SUM_025:9 743.633631
10 fa_1_SUM_025:9 fa_1_SUM_025:10 743.633631
11 fa_1_SUM_025:10 fa_1_SUM_025:11 743.633631
12 fa_1_SUM_025:11 fa_1_SUM_025:12 743.633631
13 fa_1_SUM_025:12 fa_1_SUM_025:13 743.633631
14 fa_1_SUM_025:13 fa_1_SUM_025:14 743.633631
15 fa_1_SUM_025:14 fa_1_SUM_025:15 690.516943
16 fa_1_SUM_025:15 fa_1_SUM_025:16 690.516943
17 fa_1_SUM_025:16 fa_1_SUM_025:17 690.516943
18 fa_1_SUM_025:17 fa_1_SUM_025:18 690.516943
19 fa_1_SUM_025:18 fa_1_SUM_025:19 690.516943
20 fa_1_SUM_025:19 fa_1_SUM_025:20 690.516943
21 fa_1_SUM_025:20 fa_1_SUM_025:21 690.516943
22 fa_1_SUM_025:21 fa_1_SUM_025:22 690.516943
23 fa_1_SUM_025:22 fa_1_SUM_025:23 690.516943
24 fa_1_SUM_025:23 fa_1_SUM_025:24 690.516943
25 fa_1_SUM_025:24 fa_1_SUM_025:25 690.516943
26 fa_1_SUM_025:25 fa_1_SUM_025:26 690.516943
27 fa_1_SUM_025:26 fa_1_SUM_025:27 690.516943
28 fa_1_SUM_025:27 fa_1_SUM_025:28 690.516943
29 fa_1_SUM_025:28 fa_1_SUM_025:29 604.202325
30 fa_1_SUM_025:29 fa_1_SUM_025:30 604.202325
31 fa_1_SUM_025:30 fa_1_SUM_025:31 604.202325
32 fa_1_SUM_025:31 fa_1_SUM_025:32 604.202325
33 fa_1_SUM_025:32 u1:A 0
34 fa_1_SUM_025:28 fa_1_SUM_025:33 604.202325
35 fa_1_SUM_025:33 fa_1_SUM_025:34 604.202325
36 fa_1_SUM_025:34 fa_1_SUM_025:35 604.202325
37 fa_1_SUM_025:35 fa_1_SUM_025:36 604.202325
38 fa_1_SUM_025:36 u2:C 0
39 fa_1_SUM_025:21 fa_1_SUM_025:37 690.516943
40 fa_1_SUM_025:37 fa_1_SUM_025:38 690.516943
41 fa_1_SUM_025:38 fa_1_SUM_025:39 690.516943
42 fa_1_SUM_025:39 fa_1_SUM_025:40 690.516943
43 fa_1_SUM_025:40 fa_1_SUM_025:41 690.516943
44 fa_1_SUM_025:41 fa_1_SUM_025:42 690.516943
45 fa_1_SUM_025:42 fa_1_SUM_025:43 690.516943
46 fa_1_SUM_025:43 fa_1_SUM_025:44 604.202325
47 fa_1_SUM_025:44 fa_1_SUM_025:45 604.202325
48 fa_1_SUM_025:45 fa_1_SUM_025:46 604.202325
49 fa_1_SUM_025:46 fa_1_SUM_025:47 604.202325
50 fa_1_SUM_025:47 u3:B 0
51 fa_1_SUM_025:43 fa_1_SUM_025:48 604.202325
52 fa_1_SUM_025:48 fa_1_SUM_025:49 604.202325
53 fa_1_SUM_025:49 fa_1_SUM_025:50 604.202325
54 fa_1_SUM_025:50 fa_1_SUM_025:51 604.202325
55 fa_1_SUM_025:51 u4:B 0
56 fa_1_SUM_025:14 fa_1_SUM_025:52 690.516943
57 fa_1_SUM_025:52 fa_1_SUM_025:53 690.516943
58 fa_1_SUM_025:53 fa_1_SUM_025:54 690.516943
59 fa_1_SUM_025:54 fa_1_SUM_025:55 690.516943
60 fa_1_SUM_025:55 fa_1_SUM_025:56 690.516943
61 fa_1_SUM_025:56 fa_1_SUM_025:57 690.516943
62 fa_1_SUM_025:57 fa_1_SUM_025:58 690.516943
63 fa_1_SUM_025:58 fa_1_SUM_025:59 690.516943
64 fa_1_SUM_025:59 fa_1_SUM_025:60 690.516943
65 fa_1_SUM_025:60 fa_1_SUM_025:61 690.516943
66 fa_1_SUM_025:61 fa_1_SUM_025:62 690.516943
67 fa_1_SUM_025:62 fa_1_SUM_025:63 690.516943
68 fa_1_SUM_025:63 fa_1_SUM_025:64 690.516943
69 fa_1_SUM_025:64 fa_1_SUM_025:65 690.516943
70 fa_1_SUM_025:65 fa_1_SUM_025:66 604.202325
71 fa_1_SUM_025:66 fa_1_SUM_025:67 604.202325
72 fa_1_SUM_025:67 fa_1_SUM_025:68 604.202325
73 fa_1_SUM_025:68 fa_1_SUM_025:69 604.202325
74 fa_1_SUM_025:69 u5:B 0
75 fa_1_SUM_025:65 fa_1_SUM_025:70 604.202325
76 fa_1_SUM_025:70 fa_1_SUM_025:71 604.202325
77 fa_1_SUM_025:71 fa_1_SUM_025:72 604.202325
78 fa_1_SUM_025:72 fa_1_SUM_025:73 604.202325
79 fa_1_SUM_025:73 u6:A 0
80 fa_1_SUM_025:58 fa_1_SUM_025:74 690.516943
81 fa_1_SUM_025:74 fa_1_SUM_025:75 690.516943
82 fa_1_SUM_025:75 fa_1_SUM_025:76 690.516943
83 fa_1_SUM_025:76 fa_1_SUM_025:77 690.516943
84 fa_1_SUM_025:77 fa_1_SUM_025:78 690.516943
85 fa_1_SUM_025:78 fa_1_SUM_025:79 690.516943
86 fa_1_SUM_025:79 fa_1_SUM_025:80 690.516943
87 fa_1_SUM_025:80 fa_1_SUM_025:81 604.202325
88 fa_1_SUM_025:81 fa_1_SUM_025:82 604.202325
89 fa_1_SUM_025:82 fa_1_SUM_025:83 604.202325
90 fa_1_SUM_025:83 fa_1_SUM_025:84 604.202325
91 fa_1_SUM_025:84 u7:A 0
92 fa_1_SUM_025:80 fa_1_SUM_025:85 604.202325
93 fa_1_SUM_025:85 fa_1_SUM_025:86 604.202325
94 fa_1_SUM_025:86 fa_1_SUM_025:87 604.202325
95 fa_1_SUM_025:87 fa_1_SUM_025:88 604.202325
96 fa_1_SUM_025:88 u8:A 0
*END
