// Written by abceff nets -seed 1
// Case net mux2i_4_Y_027: mux2i_4 Y driving a htree of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_027"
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

*D_NET mux2i_4_Y_027 41.8252344
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*I u9:B I *D sky130_fd_sc_hd__xnor2_1
*I u10:A I *D sky130_fd_sc_hd__nand2_1
*I u11:B I *D sky130_fd_sc_hd__nand2_1
*I u12:B I *D sky130_fd_sc_hd__xnor2_1
*I u13:A I *D sky130_fd_sc_hd__nand2_1
*I u14:A I *D sky130_fd_sc_hd__xnor2_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__nand3_1
*CAP
1 mux2i_4_Y_027:1 0.418252344
2 mux2i_4_Y_027:2 0.836504688
3 mux2i_4_Y_027:3 0.836504688
4 mux2i_4_Y_027:4 0.836504688
5 mux2i_4_Y_027:5 0.836504688
6 mux2i_4_Y_027:6 1.11533958
7 mux2i_4_Y_027:7 0.69708724
8 mux2i_4_Y_027:8 0.69708724
9 mux2i_4_Y_027:9 1.04563086
10 mux2i_4_Y_027:10 0.69708724
11 mux2i_4_Y_027:11 0.69708724
12 mux2i_4_Y_027:12 0.87135905
13 mux2i_4_Y_027:13 0.52281543
14 mux2i_4_Y_027:14 0.784223145
15 mux2i_4_Y_027:15 0.52281543
16 mux2i_4_Y_027:16 0.261407715
17 mux2i_4_Y_027:17 0.52281543
18 mux2i_4_Y_027:18 0.261407715
19 mux2i_4_Y_027:19 0.52281543
20 mux2i_4_Y_027:20 0.784223145
21 mux2i_4_Y_027:21 0.52281543
22 mux2i_4_Y_027:22 0.261407715
23 mux2i_4_Y_027:23 0.52281543
24 mux2i_4_Y_027:24 0.261407715
25 mux2i_4_Y_027:25 0.69708724
26 mux2i_4_Y_027:26 0.69708724
27 mux2i_4_Y_027:27 0.87135905
28 mux2i_4_Y_027:28 0.52281543
29 mux2i_4_Y_027:29 0.784223145
30 mux2i_4_Y_027:30 0.52281543
31 mux2i_4_Y_027:31 0.261407715
32 mux2i_4_Y_027:32 0.52281543
33 mux2i_4_Y_027:33 0.261407715
34 mux2i_4_Y_027:34 0.52281543
35 mux2i_4_Y_027:35 0.784223145
36 mux2i_4_Y_027:36 0.52281543
37 mux2i_4_Y_027:37 0.261407715
38 mux2i_4_Y_027:38 0.52281543
39 mux2i_4_Y_027:39 0.261407715
40 mux2i_4_Y_027:40 0.69708724
41 mux2i_4_Y_027:41 0.69708724
42 mux2i_4_Y_027:42 1.04563086
43 mux2i_4_Y_027:43 0.69708724
44 mux2i_4_Y_027:44 0.69708724
45 mux2i_4_Y_027:45 0.87135905
46 mux2i_4_Y_027:46 0.52281543
47 mux2i_4_Y_027:47 0.784223145
48 mux2i_4_Y_027:48 0.52281543
49 mux2i_4_Y_027:49 0.261407715
50 mux2i_4_Y_027:50 0.52281543
51 mux2i_4_Y_027:51 0.261407715
52 mux2i_4_Y_027:52 0.52281543
53 mux2i_4_Y_027:53 0.784223145
54 mux2i_4_Y_027:54 0.52281543
55 mux2i_4_Y_027:55 0.261407715
56 mux2i_4_Y_027:56 0.52281543
57 mux2i_4_Y_027:57 0.261407715
58 mux2i_4_Y_027:58 0.69708724
59 mux2i_4_Y_027:59 0.69708724
60 mux2i_4_Y_027:60 0.87135905
61 mux2i_4_Y_027:61 0.52281543
62 mux2i_4_Y_027:62 0.784223145
63 mux2i_4_Y_027:63 0.52281543
64 mux2i_4_Y_027:64 0.261407715
65 mux2i_4_Y_027:65 0.52281543
66 mux2i_4_Y_027:66 0.261407715
67 mux2i_4_Y_027:67 0.52281543
68 mux2i_4_Y_027:68 0.784223145
69 mux2i_4_Y_027:69 0.52281543
70 mux2i_4_Y_027:70 0.261407715
71 mux2i_4_Y_027:71 0.52281543
72 mux2i_4_Y_027:72 0.261407715
*RES
1 u0:Y mux2i_4_Y_027:1 0
2 mux2i_4_Y_027:1 mux2i_4_Y_027:2 718.323967
3 mux2i_4_Y_027:2 mux2i_4_Y_027:3 718.323967
4 mux2i_4_Y_027:3 mux2i_4_Y_027:4 718.323967
5 mux2i_4_Y_027:4 mux2i_4_Y_027:5 718.323967
6 mux2i_4_Y_027:5 mux2i_4_Y_027:6 718.323967
7 mux2i_4_Y_027:6 mux2i_4_Y_027:7 598.603306
8 mux2i_4_Y_027:7 mux2i_4_Y_027:8 598.603306
9 mux2i_4_Y_027:8 mux2i_4_Y_027:9 598.603306
10 mux2i_4_Y_027:9 mux2i_4_Y_027:10 598.603306
11 mux2i_4_Y_027:10 mux2i_4_Y_027:11 598.603306
12 mux2i_4_Y_027:11 mux2i_4_Y_027:12 598.603306
13 mux2i_4_Y_027:12 mux2i_4_Y_027:13 448.95248
14 mux2i_4_Y_027:13 mux2i_4_Y_027:14 448.95248
15 mux2i_4_Y_027:14 mux2i_4_Y_027:15 448.95248
16 mux2i_4_Y_027:15 mux2i_4_Y_027:16 448.95248
17 mux2i_4_Y_027:16 u1:B 0
18 mux2i_4_Y_027:14 mux2i_4_Y_027:17 448.95248
19 mux2i_4_Y_027:17 mux2i_4_Y_027:18 448.95248
20 mux2i_4_Y_027:18 u2:B 0
21 mux2i_4_Y_027:12 mux2i_4_Y_027:19 448.95248
22 mux2i_4_Y_027:19 mux2i_4_Y_027:20 448.95248
23 mux2i_4_Y_027:20 mux2i_4_Y_027:21 448.95248
24 mux2i_4_Y_027:21 mux2i_4_Y_027:22 448.95248
25 mux2i_4_Y_027:22 u3:A 0
26 mux2i_4_Y_027:20 mux2i_4_Y_027:23 448.95248
27 mux2i_4_Y_027:23 mux2i_4_Y_027:24 448.95248
28 mux2i_4_Y_027:24 u4:B 0
29 mux2i_4_Y_027:9 mux2i_4_Y_027:25 598.603306
30 mux2i_4_Y_027:25 mux2i_4_Y_027:26 598.603306
31 mux2i_4_Y_027:26 mux2i_4_Y_027:27 598.603306
32 mux2i_4_Y_027:27 mux2i_4_Y_027:28 448.95248
33 mux2i_4_Y_027:28 mux2i_4_Y_027:29 448.95248
34 mux2i_4_Y_027:29 mux2i_4_Y_027:30 448.95248
35 mux2i_4_Y_027:30 mux2i_4_Y_027:31 448.95248
36 mux2i_4_Y_027:31 u5:A 0
37 mux2i_4_Y_027:29 mux2i_4_Y_027:32 448.95248
38 mux2i_4_Y_027:32 mux2i_4_Y_027:33 448.95248
39 mux2i_4_Y_027:33 u6:B 0
40 mux2i_4_Y_027:27 mux2i_4_Y_027:34 448.95248
41 mux2i_4_Y_027:34 mux2i_4_Y_027:35 448.95248
42 mux2i_4_Y_027:35 mux2i_4_Y_027:36 448.95248
43 mux2i_4_Y_027:36 mux2i_4_Y_027:37 448.95248
44 mux2i_4_Y_027:37 u7:B 0
45 mux2i_4_Y_027:35 mux2i_4_Y_027:38 448.95248
46 mux2i_4_Y_027:38 mux2i_4_Y_027:39 448.95248
47 mux2i_4_Y_027:39 u8:A 0
48 mux2i_4_Y_027:6 mux2i_4_Y_027:40 598.603306
49 mux2i_4_Y_027:40 mux2i_4_Y_027:41 598.603306
50 mux2i_4_Y_027:41 mux2i_4_Y_027:42 598.603306
51 mux2i_4_Y_027:42 mux2i_4_Y_027:43 598.603306
52 mux2i_4_Y_027:43 mux2i_4_Y_027:44 598.603306
53 mux2i_4_Y_027:44 mux2i_4_Y_027:45 598.603306
54 mux2i_4_Y_027:45 mux2i_4_Y_027:46 448.95248
55 mux2i_4_Y_027:46 mux2i_4_Y_027:47 448.95248
56 mux2i_4_Y_027:47 mux2i_4_Y_027:48 448.95248
57 mux2i_4_Y_027:48 mux2i_4_Y_027:49 448.95248
58 mux2i_4_Y_027:49 u9:B 0
59 mux2i_4_Y_027:47 mux2i_4_Y_027:50 448.95248
60 mux2i_4_Y_027:50 mux2i_4_Y_027:51 448.95248
61 mux2i_4_Y_027:51 u10:A 0
62 mux2i_4_Y_027:45 mux2i_4_Y_027:52 448.95248
63 mux2i_4_Y_027:52 mux2i_4_Y_027:53 448.95248
64 mux2i_4_Y_027:53 mux2i_4_Y_027:54 448.95248
65 mux2i_4_Y_027:54 mux2i_4_Y_027:55 448.95248
66 mux2i_4_Y_027:55 u11:B 0
67 mux2i_4_Y_027:53 mux2i_4_Y_027:56 448.95248
68 mux2i_4_Y_027:56 mux2i_4_Y_027:57 448.95248
69 mux2i_4_Y_027:57 u12:B 0
70 mux2i_4_Y_027:42 mux2i_4_Y_027:58 598.603306
71 mux2i_4_Y_027:58 mux2i_4_Y_027:59 598.603306
72 mux2i_4_Y_027:59 mux2i_4_Y_027:60 598.603306
73 mux2i_4_Y_027:60 mux2i_4_Y_027:61 448.95248
74 mux2i_4_Y_027:61 mux2i_4_Y_027:62 448.95248
75 mux2i_4_Y_027:62 mux2i_4_Y_027:63 448.95248
76 mux2i_4_Y_027:63 mux2i_4_Y_027:64 448.95248
77 mux2i_4_Y_027:64 u13:A 0
78 mux2i_4_Y_027:62 mux2i_4_Y_027:65 448.95248
79 mux2i_4_Y_027:65 mux2i_4_Y_027:66 448.95248
80 mux2i_4_Y_027:66 u14:A 0
81 mux2i_4_Y_027:60 mux2i_4_Y_027:67 448.95248
82 mux2i_4_Y_027:67 mux2i_4_Y_027:68 448.95248
83 mux2i_4_Y_027:68 mux2i_4_Y_027:69 448.95248
84 mux2i_4_Y_027:69 mux2i_4_Y_027:70 448.95248
85 mux2i_4_Y_027:70 u15:B 0
86 mux2i_4_Y_027:68 mux2i_4_Y_027:71 448.95248
87 mux2i_4_Y_027:71 mux2i_4_Y_027:72 448.95248
88 mux2i_4_Y_027:72 u16:A 0
*END
