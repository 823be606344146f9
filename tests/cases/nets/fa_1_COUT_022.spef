// Written by abceff nets -seed 1
// Case net fa_1_COUT_022: fa_1 COUT driving a htree of fanout 16 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_022"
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

*D_NET fa_1_COUT_022 42.9522053
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__nand3_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:A I *D sky130_fd_sc_hd__nand2_1
*I u10:A I *D sky130_fd_sc_hd__nand3_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__xnor2_1
*I u13:B I *D sky130_fd_sc_hd__nand3_1
*I u14:B I *D sky130_fd_sc_hd__nand2_1
*I u15:B I *D sky130_fd_sc_hd__nand2_1
*I u16:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_022:1 0.357935044
2 fa_1_COUT_022:2 0.715870088
3 fa_1_COUT_022:3 0.715870088
4 fa_1_COUT_022:4 0.715870088
5 fa_1_COUT_022:5 0.715870088
6 fa_1_COUT_022:6 0.715870088
7 fa_1_COUT_022:7 1.07380513
8 fa_1_COUT_022:8 0.715870088
9 fa_1_COUT_022:9 0.715870088
10 fa_1_COUT_022:10 1.07380513
11 fa_1_COUT_022:11 0.715870088
12 fa_1_COUT_022:12 0.715870088
13 fa_1_COUT_022:13 0.89483761
14 fa_1_COUT_022:14 0.536902566
15 fa_1_COUT_022:15 0.805353849
16 fa_1_COUT_022:16 0.536902566
17 fa_1_COUT_022:17 0.268451283
18 fa_1_COUT_022:18 0.536902566
19 fa_1_COUT_022:19 0.268451283
20 fa_1_COUT_022:20 0.536902566
21 fa_1_COUT_022:21 0.805353849
22 fa_1_COUT_022:22 0.536902566
23 fa_1_COUT_022:23 0.268451283
24 fa_1_COUT_022:24 0.536902566
25 fa_1_COUT_022:25 0.268451283
26 fa_1_COUT_022:26 0.715870088
27 fa_1_COUT_022:27 0.715870088
28 fa_1_COUT_022:28 0.89483761
29 fa_1_COUT_022:29 0.536902566
30 fa_1_COUT_022:30 0.805353849
31 fa_1_COUT_022:31 0.536902566
32 fa_1_COUT_022:32 0.268451283
33 fa_1_COUT_022:33 0.536902566
34 fa_1_COUT_022:34 0.268451283
35 fa_1_COUT_022:35 0.536902566
36 fa_1_COUT_022:36 0.805353849
37 fa_1_COUT_022:37 0.536902566
38 fa_1_COUT_022:38 0.268451283
39 fa_1_COUT_022:39 0.536902566
40 fa_1_COUT_022:40 0.268451283
41 fa_1_COUT_022:41 0.715870088
42 fa_1_COUT_022:42 0.715870088
43 fa_1_COUT_022:43 1.07380513
44 fa_1_COUT_022:44 0.715870088
45 fa_1_COUT_022:45 0.715870088
46 fa_1_COUT_022:46 0.89483761
47 fa_1_COUT_022:47 0.536902566
48 fa_1_COUT_022:48 0.805353849
49 fa_1_COUT_022:49 0.536902566
50 fa_1_COUT_022:50 0.268451283
51 fa_1_COUT_022:51 0.536902566
52 fa_1_COUT_022:52 0.268451283
53 fa_1_COUT_022:53 0.536902566
54 fa_1_COUT_022:54 0.805353849
55 fa_1_COUT_022:55 0.536902566
56 fa_1_COUT_022:56 0.268451283
57 fa_1_COUT_022:57 0.536902566
58 fa_1_COUT_022:58 0.268451283
59 fa_1_COUT_022:59 0.715870088
60 fa_1_COUT_022:60 0.715870088
61 fa_1_COUT_022:61 0.89483761
62 fa_1_COUT_022:62 0.536902566
63 fa_1_COUT_022:63 0.805353849
64 fa_1_COUT_022:64 0.536902566
65 fa_1_COUT_022:65 0.268451283
66 fa_1_COUT_022:66 0.536902566
67 fa_1_COUT_022:67 0.268451283
68 fa_1_COUT_022:68 0.536902566
69 fa_1_COUT_022:69 0.805353849
70 fa_1_COUT_022:70 0.536902566
71 fa_1_COUT_022:71 0.268451283
72 fa_1_COUT_022:72 0.536902566
73 fa_1_COUT_022:73 0.268451283
*RES
1 u0:COUT fa_1_COUT_022:1 0
2 fa_1_COUT_022:1 fa_1_COUT_022:2 7.54245074
3 fa_1_COUT_022:2 fa_1_COUT_022:3 7.54245074
4 fa_1_COUT_022:3 fa_1_COUT_022:4 7.54245074
5 fa_1_COUT_022:4 fa_1_COUT_022:5 7.54245074
6 fa_1_COUT_022:5 fa_1_COUT_022:6 7.54245074
7 fa_1_COUT_022:6 fa_1_COUT_022:7 7.54245074
8 fa_1_COUT_022:7 fa_1_COUT_022:8 7.54245074
9 fa_1_COUT_022:8 fa_1_COUT_022:9 7.54245074
10 fa_1_COUT_022:9 fa_1_COUT_022:10 7.54245074
11 fa_1_COUT_022:10 fa_1_COUT_022:11 7.54245074
12 fa_1_COUT_022:11 fa_1_COUT_022:12 7.54245074
13 fa_1_COUT_022:12 fa_1_COUT_022:13 7.54245074
14 fa_1_COUT_022:13 fa_1_COUT_022:14 5.65683805
15 fa_1_COUT_022:14 fa_1_COUT_022:15 5.65683805
16 fa_1_COUT_022:15 fa_1_COUT_022:16 5.65683805
17 fa_1_COUT_022:16 fa_1_COUT_022:17 5.65683805
18 fa_1_COUT_022:17 u1:B 0
19 fa_1_COUT_022:15 fa_1_COUT_022:18 5.65683805
20 fa_1_COUT_022:18 fa_1_COUT_022:19 5.65683805
21 fa_1_COUT_022:19 u2:B 0
22 fa_1_COUT_022:13 fa_1_COUT_022:20 5.65683805
23 fa_1_COUT_022:20 fa_1_COUT_022:21 5.65683805
24 fa_1_COUT_022:21 fa_1_COUT_022:22 5.65683805
25 fa_1_COUT_022:22 fa_1_COUT_022:23 5.65683805
26 fa_1_COUT_022:23 u3:B 0
27 fa_1_COUT_022:21 fa_1_COUT_022:24 5.65683805
28 fa_1_COUT_022:24 fa_1_COUT_022:25 5.65683805
29 fa_1_COUT_022:25 u4:A 0
30 fa_1_COUT_022:10 fa_1_COUT_022:26 7.54245074
31 fa_1_COUT_022:26 fa_1_COUT_022:27 7.54245074
32 fa_1_COUT_022:27 fa_1_COUT_022:28 7.54245074
33 fa_1_COUT_022:28 fa_1_COUT_022:29 5.65683805
34 fa_1_COUT_022:29 fa_1_COUT_022:30 5.65683805
35 fa_1_COUT_022:30 fa_1_COUT_022:31 5.65683805
36 fa_1_COUT_022:31 fa_1_COUT_022:32 5.65683805
37 fa_1_COUT_022:32 u5:B 0
38 fa_1_COUT_022:30 fa_1_COUT_022:33 5.65683805
39 fa_1_COUT_022:33 fa_1_COUT_022:34 5.65683805
40 fa_1_COUT_022:34 u6:B 0
41 fa_1_COUT_022:28 fa_1_COUT_022:35 5.65683805
42 fa_1_COUT_022:35 fa_1_COUT_022:36 5.65683805
43 fa_1_COUT_022:36 fa_1_COUT_022:37 5.65683805
44 fa_1_COUT_022:37 fa_1_COUT_022:38 5.65683805
45 fa_1_COUT_022:38 u7:A 0
46 fa_1_COUT_022:36 fa_1_COUT_022:39 5.65683805
47 fa_1_COUT_022:39 fa_1_COUT_022:40 5.65683805
48 fa_1_COUT_022:40 u8:B 0
49 fa_1_COUT_022:7 fa_1_COUT_022:41 7.54245074
50 fa_1_COUT_022:41 fa_1_COUT_022:42 7.54245074
51 fa_1_COUT_022:42 fa_1_COUT_022:43 7.54245074
52 fa_1_COUT_022:43 fa_1_COUT_022:44 7.54245074
53 fa_1_COUT_022:44 fa_1_COUT_022:45 7.54245074
54 fa_1_COUT_022:45 fa_1_COUT_022:46 7.54245074
55 fa_1_COUT_022:46 fa_1_COUT_022:47 5.65683805
56 fa_1_COUT_022:47 fa_1_COUT_022:48 5.65683805
57 fa_1_COUT_022:48 fa_1_COUT_022:49 5.65683805
58 fa_1_COUT_022:49 fa_1_COUT_022:50 5.65683805
59 fa_1_COUT_022:50 u9:A 0
60 fa_1_COUT_022:48 fa_1_COUT_022:51 5.65683805
61 fa_1_COUT_022:51 fa_1_COUT_022:52 5.65683805
62 fa_1_COUT_022:52 u10:A 0
63 fa_1_COUT_022:46 fa_1_COUT_022:53 5.65683805
64 fa_1_COUT_022:53 fa_1_COUT_022:54 5.65683805
65 fa_1_COUT_022:54 fa_1_COUT_022:55 5.65683805
66 fa_1_COUT_022:55 fa_1_COUT_022:56 5.65683805
67 fa_1_COUT_022:56 u11:A 0
68 fa_1_COUT_022:54 fa_1_COUT_022:57 5.65683805
69 fa_1_COUT_022:57 fa_1_COUT_022:58 5.65683805
70 fa_1_COUT_022:58 u12:A 0
71 fa_1_COUT_022:43 fa_1_COUT_022:59 7.54245074
72 fa_1_COUT_022:59 fa_1_COUT_022:60 7.54245074
73 fa_1_COUT_022:60 fa_1_COUT_022:61 7.54245074
74 fa_1_COUT_022:61 fa_1_COUT_022:62 5.65683805
75 fa_1_COUT_022:62 fa_1_COUT_022:63 5.65683805
76 fa_1_COUT_022:63 fa_1_COUT_022:64 5.65683805
77 fa_1_COUT_022:64 fa_1_COUT_022:65 5.65683805
78 fa_1_COUT_022:65 u13:B 0
79 fa_1_COUT_022:63 fa_1_COUT_022:66 5.65683805
80 fa_1_COUT_022:66 fa_1_COUT_022:67 5.65683805
81 fa_1_COUT_022:67 u14:B 0
82 fa_1_COUT_022:61 fa_1_COUT_022:68 5.65683805
83 fa_1_COUT_022:68 fa_1_COUT_022:69 5.65683805
84 fa_1_COUT_022:69 fa_1_COUT_022:70 5.65683805
85 fa_1_COUT_022:70 fa_1_COUT_022:71 5.65683805
86 fa_1_COUT_022:71 u15:B 0
87 fa_1_COUT_022:69 fa_1_COUT_022:72 5.65683805
88 fa_1_COUT_022:72 fa_1_COUT_022:73 5.65683805
89 fa_1_COUT_022:73 u16:A 0
*END
