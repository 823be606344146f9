// Written by abceff nets -seed 1
// Case net a221oi_2_Y_006: a221oi_2 Y driving a htree of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_006"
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

*D_NET a221oi_2_Y_006 38.9299859
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__nand3_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*I u9:B I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__nand2_1
*I u11:B I *D sky130_fd_sc_hd__xnor2_1
*I u12:B I *D sky130_fd_sc_hd__xnor2_1
*I u13:A I *D sky130_fd_sc_hd__nand2_1
*I u14:B I *D sky130_fd_sc_hd__xnor2_1
*I u15:A I *D sky130_fd_sc_hd__nand2_1
*I u16:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_006:1 0.389299859
2 a221oi_2_Y_006:2 0.778599718
3 a221oi_2_Y_006:3 0.778599718
4 a221oi_2_Y_006:4 0.778599718
5 a221oi_2_Y_006:5 0.778599718
6 a221oi_2_Y_006:6 1.03813296
7 a221oi_2_Y_006:7 0.648833099
8 a221oi_2_Y_006:8 0.648833099
9 a221oi_2_Y_006:9 0.973249648
10 a221oi_2_Y_006:10 0.648833099
11 a221oi_2_Y_006:11 0.648833099
12 a221oi_2_Y_006:12 0.811041373
13 a221oi_2_Y_006:13 0.486624824
14 a221oi_2_Y_006:14 0.729937236
15 a221oi_2_Y_006:15 0.486624824
16 a221oi_2_Y_006:16 0.243312412
17 a221oi_2_Y_006:17 0.486624824
18 a221oi_2_Y_006:18 0.243312412
19 a221oi_2_Y_006:19 0.486624824
20 a221oi_2_Y_006:20 0.729937236
21 a221oi_2_Y_006:21 0.486624824
22 a221oi_2_Y_006:22 0.243312412
23 a221oi_2_Y_006:23 0.486624824
24 a221oi_2_Y_006:24 0.243312412
25 a221oi_2_Y_006:25 0.648833099
26 a221oi_2_Y_006:26 0.648833099
27 a221oi_2_Y_006:27 0.811041373
28 a221oi_2_Y_006:28 0.486624824
29 a221oi_2_Y_006:29 0.729937236
30 a221oi_2_Y_006:30 0.486624824
31 a221oi_2_Y_006:31 0.243312412
32 a221oi_2_Y_006:32 0.486624824
33 a221oi_2_Y_006:33 0.243312412
34 a221oi_2_Y_006:34 0.486624824
35 a221oi_2_Y_006:35 0.729937236
36 a221oi_2_Y_006:36 0.486624824
37 a221oi_2_Y_006:37 0.243312412
38 a221oi_2_Y_006:38 0.486624824
39 a221oi_2_Y_006:39 0.243312412
40 a221oi_2_Y_006:40 0.648833099
41 a221oi_2_Y_006:41 0.648833099
42 a221oi_2_Y_006:42 0.973249648
43 a221oi_2_Y_006:43 0.648833099
44 a221oi_2_Y_006:44 0.648833099
45 a221oi_2_Y_006:45 0.811041373
46 a221oi_2_Y_006:46 0.486624824
47 a221oi_2_Y_006:47 0.729937236
48 a221oi_2_Y_006:48 0.486624824
49 a221oi_2_Y_006:49 0.243312412
50 a221oi_2_Y_006:50 0.486624824
51 a221oi_2_Y_006:51 0.243312412
52 a221oi_2_Y_006:52 0.486624824
53 a221oi_2_Y_006:53 0.729937236
54 a221oi_2_Y_006:54 0.486624824
55 a221oi_2_Y_006:55 0.243312412
56 a221oi_2_Y_006:56 0.486624824
57 a221oi_2_Y_006:57 0.243312412
58 a221oi_2_Y_006:58 0.648833099
59 a221oi_2_Y_006:59 0.648833099
60 a221oi_2_Y_006:60 0.811041373
61 a221oi_2_Y_006:61 0.486624824
62 a221oi_2_Y_006:62 0.729937236
63 a221oi_2_Y_006:63 0.486624824
64 a221oi_2_Y_006:64 0.243312412
65 a221oi_2_Y_006:65 0.486624824
66 a221oi_2_Y_006:66 0.243312412
67 a221oi_2_Y_006:67 0.486624824
68 a221oi_2_Y_006:68 0.729937236
69 a221oi_2_Y_006:69 0.486624824
70 a221oi_2_Y_006:70 0.243312412
71 a221oi_2_Y_006:71 0.486624824
72 a221oi_2_Y_006:72 0.243312412
*RES
1 u0:Y a221oi_2_Y_006:1 0
2 a221oi_2_Y_006:1 a221oi_2_Y_006:2 668.599766
3 a221oi_2_Y_006:2 a221oi_2_Y_006:3 668.599766
4 a221oi_2_Y_006:3 a221oi_2_Y_006:4 668.599766
5 a221oi_2_Y_006:4 a221oi_2_Y_006:5 668.599766
6 a221oi_2_Y_006:5 a221oi_2_Y_006:6 668.599766
7 a221oi_2_Y_006:6 a221oi_2_Y_006:7 557.166472
8 a221oi_2_Y_006:7 a221oi_2_Y_006:8 557.166472
9 a221oi_2_Y_006:8 a221oi_2_Y_006:9 557.166472
10 a221oi_2_Y_006:9 a221oi_2_Y_006:10 557.166472
11 a221oi_2_Y_006:10 a221oi_2_Y_006:11 557.166472
12 a221oi_2_Y_006:11 a221oi_2_Y_006:12 557.166472
13 a221oi_2_Y_006:12 a221oi_2_Y_006:13 417.874854
14 a221oi_2_Y_006:13 a221oi_2_Y_006:14 417.874854
15 a221oi_2_Y_006:14 a221oi_2_Y_006:15 417.874854
16 a221oi_2_Y_006:15 a221oi_2_Y_006:16 417.874854
17 a221oi_2_Y_006:16 u1:A 0
18 a221oi_2_Y_006:14 a221oi_2_Y_006:17 417.874854
19 a221oi_2_Y_006:17 a221oi_2_Y_006:18 417.874854
20 a221oi_2_Y_006:18 u2:B 0
21 a221oi_2_Y_006:12 a221oi_2_Y_006:19 417.874854
22 a221oi_2_Y_006:19 a221oi_2_Y_006:20 417.874854
23 a221oi_2_Y_006:20 a221oi_2_Y_006:21 417.874854
24 a221oi_2_Y_006:21 a221oi_2_Y_006:22 417.874854
25 a221oi_2_Y_006:22 u3:B 0
26 a221oi_2_Y_006:20 a221oi_2_Y_006:23 417.874854
27 a221oi_2_Y_006:23 a221oi_2_Y_006:24 417.874854
28 a221oi_2_Y_006:24 u4:B 0
29 a221oi_2_Y_006:9 a221oi_2_Y_006:25 557.166472
30 a221oi_2_Y_006:25 a221oi_2_Y_006:26 557.166472
31 a221oi_2_Y_006:26 a221oi_2_Y_006:27 557.166472
32 a221oi_2_Y_006:27 a221oi_2_Y_006:28 417.874854
33 a221oi_2_Y_006:28 a221oi_2_Y_006:29 417.874854
34 a221oi_2_Y_006:29 a221oi_2_Y_006:30 417.874854
35 a221oi_2_Y_006:30 a221oi_2_Y_006:31 417.874854
36 a221oi_2_Y_006:31 u5:A 0
37 a221oi_2_Y_006:29 a221oi_2_Y_006:32 417.874854
38 a221oi_2_Y_006:32 a221oi_2_Y_006:33 417.874854
39 a221oi_2_Y_006:33 u6:A 0
40 a221oi_2_Y_006:27 a221oi_2_Y_006:34 417.874854
41 a221oi_2_Y_006:34 a221oi_2_Y_006:35 417.874854
42 a221oi_2_Y_006:35 a221oi_2_Y_006:36 417.874854
43 a221oi_2_Y_006:36 a221oi_2_Y_006:37 417.874854
44 a221oi_2_Y_006:37 u7:A 0
45 a221oi_2_Y_006:35 a221oi_2_Y_006:38 417.874854
46 a221oi_2_Y_006:38 a221oi_2_Y_006:39 417.874854
47 a221oi_2_Y_006:39 u8:B 0
48 a221oi_2_Y_006:6 a221oi_2_Y_006:40 557.166472
49 a221oi_2_Y_006:40 a221oi_2_Y_006:41 557.166472
50 a221oi_2_Y_006:41 a221oi_2_Y_006:42 557.166472
51 a221oi_2_Y_006:42 a221oi_2_Y_006:43 557.166472
52 a221oi_2_Y_006:43 a221oi_2_Y_006:44 557.166472
53 a221oi_2_Y_006:44 a221oi_2_Y_006:45 557.166472
54 a221oi_2_Y_006:45 a221oi_2_Y_006:46 417.874854
55 a221oi_2_Y_006:46 a221oi_2_Y_006:47 417.874854
56 a221oi_2_Y_006:47 a221oi_2_Y_006:48 417.874854
57 a221oi_2_Y_006:48 a221oi_2_Y_006:49 417.874854
58 a221oi_2_Y_006:49 u9:B 0
59 a221oi_2_Y_006:47 a221oi_2_Y_006:50 417.874854
60 a221oi_2_Y_006:50 a221oi_2_Y_006:51 417.874854
61 a221oi_2_Y_006:51 u10:B 0
62 a221oi_2_Y_006:45 a221oi_2_Y_006:52 417.874854
63 a221oi_2_Y_006:52 a221oi_2_Y_006:53 417.874854
64 a221oi_2_Y_006:53 a221oi_2_Y_006:54 417.874854
65 a221oi_2_Y_006:54 a221oi_2_Y_006:55 417.874854
66 a221oi_2_Y_006:55 u11:B 0
67 a221oi_2_Y_006:53 a221oi_2_Y_006:56 417.874854
68 a221oi_2_Y_006:56 a221oi_2_Y_006:57 417.874854
69 a221oi_2_Y_006:57 u12:B 0
70 a221oi_2_Y_006:42 a221oi_2_Y_006:58 557.166472
71 a221oi_2_Y_006:58 a221oi_2_Y_006:59 557.166472
72 a221oi_2_Y_006:59 a221oi_2_Y_006:60 557.166472
73 a221oi_2_Y_006:60 a221oi_2_Y_006:61 417.874854
74 a221oi_2_Y_006:61 a221oi_2_Y_006:62 417.874854
75 a221oi_2_Y_006:62 a221oi_2_Y_006:63 417.874854
76 a221oi_2_Y_006:63 a221oi_2_Y_006:64 417.874854
77 a221oi_2_Y_006:64 u13:A 0
78 a221oi_2_Y_006:62 a221oi_2_Y_006:65 417.874854
79 a221oi_2_Y_006:65 a221oi_2_Y_006:66 417.874854
80 a221oi_2_Y_006:66 u14:B 0
81 a221oi_2_Y_006:60 a221oi_2_Y_006:67 417.874854
82 a221oi_2_Y_006:67 a221oi_2_Y_006:68 417.874854
83 a221oi_2_Y_006:68 a221oi_2_Y_006:69 417.874854
84 a221oi_2_Y_006:69 a221oi_2_Y_006:70 417.874854
85 a221oi_2_Y_006:70 u15:A 0
86 a221oi_2_Y_006:68 a221oi_2_Y_006:71 417.874854
87 a221oi_2_Y_006:71 a221oi_2_Y_006:72 417.874854
88 a221oi_2_Y_006:72 u16:B 0
*END
