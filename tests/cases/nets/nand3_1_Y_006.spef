// Written by abceff nets -seed 1
// Case net nand3_1_Y_006: nand3_1 Y driving a comb of fanout 32 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_006"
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

*D_NET nand3_1_Y_006 23.4727514
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:C I *D sky130_fd_sc_hd__nand3_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*I u9:B I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__nand3_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__nand2_1
*I u13:A I *D sky130_fd_sc_hd__xnor2_1
*I u14:B I *D sky130_fd_sc_hd__nand2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__nand2_1
*I u17:B I *D sky130_fd_sc_hd__xnor2_1
*I u18:B I *D sky130_fd_sc_hd__xnor2_1
*I u19:A I *D sky130_fd_sc_hd__nand2_1
*I u20:B I *D sky130_fd_sc_hd__nand2_1
*I u21:B I *D sky130_fd_sc_hd__nand2_1
*I u22:A I *D sky130_fd_sc_hd__nand2_1
*I u23:A I *D sky130_fd_sc_hd__nand3_1
*I u24:B I *D sky130_fd_sc_hd__xnor2_1
*I u25:C I *D sky130_fd_sc_hd__nand3_1
*I u26:A I *D sky130_fd_sc_hd__xnor2_1
*I u27:A I *D sky130_fd_sc_hd__xnor2_1
*I u28:A I *D sky130_fd_sc_hd__xnor2_1
*I u29:B I *D sky130_fd_sc_hd__nand2_1
*I u30:B I *D sky130_fd_sc_hd__xnor2_1
*I u31:A I *D sky130_fd_sc_hd__xnor2_1
*I u32:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand3_1_Y_006:1 0.0407513045
2 nand3_1_Y_006:2 0.407513045
3 nand3_1_Y_006:3 0.326010436
4 nand3_1_Y_006:4 0.407513045
5 nand3_1_Y_006:5 0.326010436
6 nand3_1_Y_006:6 0.407513045
7 nand3_1_Y_006:7 0.326010436
8 nand3_1_Y_006:8 0.407513045
9 nand3_1_Y_006:9 0.326010436
10 nand3_1_Y_006:10 0.407513045
11 nand3_1_Y_006:11 0.326010436
12 nand3_1_Y_006:12 0.407513045
13 nand3_1_Y_006:13 0.326010436
14 nand3_1_Y_006:14 0.407513045
15 nand3_1_Y_006:15 0.326010436
16 nand3_1_Y_006:16 0.407513045
17 nand3_1_Y_006:17 0.326010436
18 nand3_1_Y_006:18 0.407513045
19 nand3_1_Y_006:19 0.326010436
20 nand3_1_Y_006:20 0.407513045
21 nand3_1_Y_006:21 0.326010436
22 nand3_1_Y_006:22 0.407513045
23 nand3_1_Y_006:23 0.326010436
24 nand3_1_Y_006:24 0.407513045
25 nand3_1_Y_006:25 0.326010436
26 nand3_1_Y_006:26 0.407513045
27 nand3_1_Y_006:27 0.326010436
28 nand3_1_Y_006:28 0.407513045
29 nand3_1_Y_006:29 0.326010436
30 nand3_1_Y_006:30 0.407513045
31 nand3_1_Y_006:31 0.326010436
32 nand3_1_Y_006:32 0.407513045
33 nand3_1_Y_006:33 0.326010436
34 nand3_1_Y_006:34 0.407513045
35 nand3_1_Y_006:35 0.326010436
36 nand3_1_Y_006:36 0.407513045
37 nand3_1_Y_006:37 0.326010436
38 nand3_1_Y_006:38 0.407513045
39 nand3_1_Y_006:39 0.326010436
40 nand3_1_Y_006:40 0.407513045
41 nand3_1_Y_006:41 0.326010436
42 nand3_1_Y_006:42 0.407513045
43 nand3_1_Y_006:43 0.326010436
44 nand3_1_Y_006:44 0.407513045
45 nand3_1_Y_006:45 0.326010436
46 nand3_1_Y_006:46 0.407513045
47 nand3_1_Y_006:47 0.326010436
48 nand3_1_Y_006:48 0.407513045
49 nand3_1_Y_006:49 0.326010436
50 nand3_1_Y_006:50 0.407513045
51 nand3_1_Y_006:51 0.326010436
52 nand3_1_Y_006:52 0.407513045
53 nand3_1_Y_006:53 0.326010436
54 nand3_1_Y_006:54 0.407513045
55 nand3_1_Y_006:55 0.326010436
56 nand3_1_Y_006:56 0.407513045
57 nand3_1_Y_006:57 0.326010436
58 nand3_1_Y_006:58 0.407513045
59 nand3_1_Y_006:59 0.326010436
60 nand3_1_Y_006:60 0.407513045
61 nand3_1_Y_006:61 0.326010436
62 nand3_1_Y_006:62 0.407513045
63 nand3_1_Y_006:63 0.326010436
64 nand3_1_Y_006:64 0.366761741
65 nand3_1_Y_006:65 0.326010436
*RES
1 u0:Y nand3_1_Y_006:1 0
2 nand3_1_Y_006:1 nand3_1_Y_006:2 69.9879849
3 nand3_1_Y_006:2 nand3_1_Y_006:3 559.903879
4 nand3_1_Y_006:3 u1:A 0
5 nand3_1_Y_006:2 nand3_1_Y_006:4 69.9879849
6 nand3_1_Y_006:4 nand3_1_Y_006:5 559.903879
7 nand3_1_Y_006:5 u2:B 0
8 nand3_1_Y_006:4 nand3_1_Y_006:6 69.9879849
9 nand3_1_Y_006:6 nand3_1_Y_006:7 559.903879
10 nand3_1_Y_006:7 u3:A 0
11 nand3_1_Y_006:6 nand3_1_Y_006:8 69.9879849
12 nand3_1_Y_006:8 nand3_1_Y_006:9 559.903879
13 nand3_1_Y_006:9 u4:B 0
14 nand3_1_Y_006:8 nand3_1_Y_006:10 69.9879849
15 nand3_1_Y_006:10 nand3_1_Y_006:11 559.903879
16 nand3_1_Y_006:11 u5:B 0
17 nand3_1_Y_006:10 nand3_1_Y_006:12 69.9879849
18 nand3_1_Y_006:12 nand3_1_Y_006:13 559.903879
19 nand3_1_Y_006:13 u6:C 0
20 nand3_1_Y_006:12 nand3_1_Y_006:14 69.9879849
21 nand3_1_Y_006:14 nand3_1_Y_006:15 559.903879
22 nand3_1_Y_006:15 u7:B 0
23 nand3_1_Y_006:14 nand3_1_Y_006:16 69.9879849
24 nand3_1_Y_006:16 nand3_1_Y_006:17 559.903879
25 nand3_1_Y_006:17 u8:A 0
26 nand3_1_Y_006:16 nand3_1_Y_006:18 69.9879849
27 nand3_1_Y_006:18 nand3_1_Y_006:19 559.903879
28 nand3_1_Y_006:19 u9:B 0
29 nand3_1_Y_006:18 nand3_1_Y_006:20 69.9879849
30 nand3_1_Y_006:20 nand3_1_Y_006:21 559.903879
31 nand3_1_Y_006:21 u10:B 0
32 nand3_1_Y_006:20 nand3_1_Y_006:22 69.9879849
33 nand3_1_Y_006:22 nand3_1_Y_006:23 559.903879
34 nand3_1_Y_006:23 u11:A 0
35 nand3_1_Y_006:22 nand3_1_Y_006:24 69.9879849
36 nand3_1_Y_006:24 nand3_1_Y_006:25 559.903879
37 nand3_1_Y_006:25 u12:A 0
38 nand3_1_Y_006:24 nand3_1_Y_006:26 69.9879849
39 nand3_1_Y_006:26 nand3_1_Y_006:27 559.903879
40 nand3_1_Y_006:27 u13:A 0
41 nand3_1_Y_006:26 nand3_1_Y_006:28 69.9879849
42 nand3_1_Y_006:28 nand3_1_Y_006:29 559.903879
43 nand3_1_Y_006:29 u14:B 0
44 nand3_1_Y_006:28 nand3_1_Y_006:30 69.9879849
45 nand3_1_Y_006:30 nand3_1_Y_006:31 559.903879
46 nand3_1_Y_006:31 u15:A 0
47 nand3_1_Y_006:30 nand3_1_Y_006:32 69.9879849
48 nand3_1_Y_006:32 nand3_1_Y_006:33 559.903879
49 nand3_1_Y_006:33 u16:A 0
50 nand3_1_Y_006:32 nand3_1_Y_006:34 69.9879849
51 nand3_1_Y_006:34 nand3_1_Y_006:35 559.903879
52 nand3_1_Y_006:35 u17:B 0
53 nand3_1_Y_006:34 nand3_1_Y_006:36 69.9879849
54 nand3_1_Y_006:36 nand3_1_Y_006:37 559.903879
55 nand3_1_Y_006:37 u18:B 0
56 nand3_1_Y_006:36 nand3_1_Y_006:38 69.9879849
57 nand3_1_Y_006:38 nand3_1_Y_006:39 559.903879
58 nand3_1_Y_006:39 u19:A 0
59 nand3_1_Y_006:38 nand3_1_Y_006:40 69.9879849
60 nand3_1_Y_006:40 nand3_1_Y_006:41 559.903879
61 nand3_1_Y_006:41 u20:B 0
62 nand3_1_Y_006:40 nand3_1_Y_006:42 69.9879849
63 nand3_1_Y_006:42 nand3_1_Y_006:43 559.903879
64 nand3_1_Y_006:43 u21:B 0
65 nand3_1_Y_006:42 nand3_1_Y_006:44 69.9879849
66 nand3_1_Y_006:44 nand3_1_Y_006:45 559.903879
67 nand3_1_Y_006:45 u22:A 0
68 nand3_1_Y_006:44 nand3_1_Y_006:46 69.9879849
69 nand3_1_Y_006:46 nand3_1_Y_006:47 559.903879
70 nand3_1_Y_006:47 u23:A 0
71 nand3_1_Y_006:46 nand3_1_Y_006:48 69.9879849
72 nand3_1_Y_006:48 nand3_1_Y_006:49 559.903879
73 nand3_1_Y_006:49 u24:B 0
74 nand3_1_Y_006:48 nand3_1_Y_006:50 69.9879849
75 nand3_1_Y_006:50 nand3_1_Y_006:51 559.903879
76 nand3_1_Y_006:51 u25:C 0
77 nand3_1_Y_006:50 nand3_1_Y_006:52 69.9879849
78 nand3_1_Y_006:52 nand3_1_Y_006:53 559.903879
79 nand3_1_Y_006:53 u26:A 0
80 nand3_1_Y_006:52 nand3_1_Y_006:54 69.9879849
81 nand3_1_Y_006:54 nand3_1_Y_006:55 559.903879
82 nand3_1_Y_006:55 u27:A 0
83 nand3_1_Y_006:54 nand3_1_Y_006:56 69.9879849
84 nand3_1_Y_006:56 nand3_1_Y_006:57 559.903879
85 nand3_1_Y_006:57 u28:A 0
86 nand3_1_Y_006:56 nand3_1_Y_006:58 69.9879849
87 nand3_1_Y_006:58 nand3_1_Y_006:59 559.903879
88 nand3_1_Y_006:59 u29:B 0
89 nand3_1_Y_006:58 nand3_1_Y_006:60 69.9879849
90 nand3_1_Y_006:60 nand3_1_Y_006:61 559.903879
91 nand3_1_Y_006:61 u30:B 0
92 nand3_1_Y_006:60 nand3_1_Y_006:62 69.9879849
93 nand3_1_Y_006:62 nand3_1_Y_006:63 559.903879
94 nand3_1_Y_006:63 u31:A 0
95 nand3_1_Y_006:62 nand3_1_Y_006:64 69.9879849
96 nand3_1_Y_006:64 nand3_1_Y_006:65 559.903879
97 nand3_1_Y_006:65 u32:B 0
*END
