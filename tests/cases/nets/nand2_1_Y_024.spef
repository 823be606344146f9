// Written by abceff nets -seed 1
// Case net nand2_1_Y_024: nand2_1 Y driving a htree of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_024"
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

*D_NET nand2_1_Y_024 46.482416
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__nand3_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*I u9:A I *D sky130_fd_sc_hd__nand3_1
*I u10:A I *D sky130_fd_sc_hd__nand2_1
*I u11:B I *D sky130_fd_sc_hd__xnor2_1
*I u12:C I *D sky130_fd_sc_hd__nand3_1
*I u13:B I *D sky130_fd_sc_hd__xnor2_1
*I u14:B I *D sky130_fd_sc_hd__xnor2_1
*I u15:B I *D sky130_fd_sc_hd__nand2_1
*I u16:A I *D sky130_fd_sc_hd__nand3_1
*CAP
1 nand2_1_Y_024:1 0.387353467
2 nand2_1_Y_024:2 0.774706934
3 nand2_1_Y_024:3 0.774706934
4 nand2_1_Y_024:4 0.774706934
5 nand2_1_Y_024:5 0.774706934
6 nand2_1_Y_024:6 0.774706934
7 nand2_1_Y_024:7 1.1620604
8 nand2_1_Y_024:8 0.774706934
9 nand2_1_Y_024:9 0.774706934
10 nand2_1_Y_024:10 1.1620604
11 nand2_1_Y_024:11 0.774706934
12 nand2_1_Y_024:12 0.774706934
13 nand2_1_Y_024:13 0.968383667
14 nand2_1_Y_024:14 0.5810302
15 nand2_1_Y_024:15 0.8715453
16 nand2_1_Y_024:16 0.5810302
17 nand2_1_Y_024:17 0.2905151
18 nand2_1_Y_024:18 0.5810302
19 nand2_1_Y_024:19 0.2905151
20 nand2_1_Y_024:20 0.5810302
21 nand2_1_Y_024:21 0.8715453
22 nand2_1_Y_024:22 0.5810302
23 nand2_1_Y_024:23 0.2905151
24 nand2_1_Y_024:24 0.5810302
25 nand2_1_Y_024:25 0.2905151
26 nand2_1_Y_024:26 0.774706934
27 nand2_1_Y_024:27 0.774706934
28 nand2_1_Y_024:28 0.968383667
29 nand2_1_Y_024:29 0.5810302
30 nand2_1_Y_024:30 0.8715453
31 nand2_1_Y_024:31 0.5810302
32 nand2_1_Y_024:32 0.2905151
33 nand2_1_Y_024:33 0.5810302
34 nand2_1_Y_024:34 0.2905151
35 nand2_1_Y_024:35 0.5810302
36 nand2_1_Y_024:36 0.8715453
37 nand2_1_Y_024:37 0.5810302
38 nand2_1_Y_024:38 0.2905151
39 nand2_1_Y_024:39 0.5810302
40 nand2_1_Y_024:40 0.2905151
41 nand2_1_Y_024:41 0.774706934
42 nand2_1_Y_024:42 0.774706934
43 nand2_1_Y_024:43 1.1620604
44 nand2_1_Y_024:44 0.774706934
45 nand2_1_Y_024:45 0.774706934
46 nand2_1_Y_024:46 0.968383667
47 nand2_1_Y_024:47 0.5810302
48 nand2_1_Y_024:48 0.8715453
49 nand2_1_Y_024:49 0.5810302
50 nand2_1_Y_024:50 0.2905151
51 nand2_1_Y_024:51 0.5810302
52 nand2_1_Y_024:52 0.2905151
53 nand2_1_Y_024:53 0.5810302
54 nand2_1_Y_024:54 0.8715453
55 nand2_1_Y_024:55 0.5810302
56 nand2_1_Y_024:56 0.2905151
57 nand2_1_Y_024:57 0.5810302
58 nand2_1_Y_024:58 0.2905151
59 nand2_1_Y_024:59 0.774706934
60 nand2_1_Y_024:60 0.774706934
61 nand2_1_Y_024:61 0.968383667
62 nand2_1_Y_024:62 0.5810302
63 nand2_1_Y_024:63 0.8715453
64 nand2_1_Y_024:64 0.5810302
65 nand2_1_Y_024:65 0.2905151
66 nand2_1_Y_024:66 0.5810302
67 nand2_1_Y_024:67 0.2905151
68 nand2_1_Y_024:68 0.5810302
69 nand2_1_Y_024:69 0.8715453
70 nand2_1_Y_024:70 0.5810302
71 nand2_1_Y_024:71 0.2905151
72 nand2_1_Y_024:72 0.5810302
73 nand2_1_Y_024:73 0.2905151
*RES
1 u0:Y nand2_1_Y_024:1 0
2 nand2_1_Y_024:1 nand2_1_Y_024:2 665.256951
3 nand2_1_Y_024:2 nand2_1_Y_024:3 665.256951
4 nand2_1_Y_024:3 nand2_1_Y_024:4 665.256951
5 nand2_1_Y_024:4 nand2_1_Y_024:5 665.256951
6 nand2_1_Y_024:5 nand2_1_Y_024:6 665.256951
7 nand2_1_Y_024:6 nand2_1_Y_024:7 665.256951
8 nand2_1_Y_024:7 nand2_1_Y_024:8 665.256951
9 nand2_1_Y_024:8 nand2_1_Y_024:9 665.256951
10 nand2_1_Y_024:9 nand2_1_Y_024:10 665.256951
11 nand2_1_Y_024:10 nand2_1_Y_024:11 665.256951
12 nand2_1_Y_024:11 nand2_1_Y_024:12 665.256951
13 nand2_1_Y_024:12 nand2_1_Y_024:13 665.256951
14 nand2_1_Y_024:13 nand2_1_Y_024:14 498.942713
15 nand2_1_Y_024:14 nand2_1_Y_024:15 498.942713
16 nand2_1_Y_024:15 nand2_1_Y_024:16 498.942713
17 nand2_1_Y_024:16 nand2_1_Y_024:17 498.942713
18 nand2_1_Y_024:17 u1:A 0
19 nand2_1_Y_024:15 nand2_1_Y_024:18 498.942713
20 nand2_1_Y_024:18 nand2_1_Y_024:19 498.942713
21 nand2_1_Y_024:19 u2:A 0
22 nand2_1_Y_024:13 nand2_1_Y_024:20 498.942713
23 nand2_1_Y_024:20 nand2_1_Y_024:21 498.942713
24 nand2_1_Y_024:21 nand2_1_Y_024:22 498.942713
25 nand2_1_Y_024:22 nand2_1_Y_024:23 498.942713
26 nand2_1_Y_024:23 u3:B 0
27 nand2_1_Y_024:21 nand2_1_Y_024:24 498.942713
28 nand2_1_Y_024:24 nand2_1_Y_024:25 498.942713
29 nand2_1_Y_024:25 u4:A 0
30 nand2_1_Y_024:10 nand2_1_Y_024:26 665.256951
31 nand2_1_Y_024:26 nand2_1_Y_024:27 665.256951
32 nand2_1_Y_024:27 nand2_1_Y_024:28 665.256951
33 nand2_1_Y_024:28 nand2_1_Y_024:29 498.942713
34 nand2_1_Y_024:29 nand2_1_Y_024:30 498.942713
35 nand2_1_Y_024:30 nand2_1_Y_024:31 498.942713
36 nand2_1_Y_024:31 nand2_1_Y_024:32 498.942713
37 nand2_1_Y_024:32 u5:A 0
38 nand2_1_Y_024:30 nand2_1_Y_024:33 498.942713
39 nand2_1_Y_024:33 nand2_1_Y_024:34 498.942713
40 nand2_1_Y_024:34 u6:A 0
41 nand2_1_Y_024:28 nand2_1_Y_024:35 498.942713
42 nand2_1_Y_024:35 nand2_1_Y_024:36 498.942713
43 nand2_1_Y_024:36 nand2_1_Y_024:37 498.942713
44 nand2_1_Y_024:37 nand2_1_Y_024:38 498.942713
45 nand2_1_Y_024:38 u7:A 0
46 nand2_1_Y_024:36 nand2_1_Y_024:39 498.942713
47 nand2_1_Y_024:39 nand2_1_Y_024:40 498.942713
48 nand2_1_Y_024:40 u8:B 0
49 nand2_1_Y_024:7 nand2_1_Y_024:41 665.256951
50 nand2_1_Y_024:41 nand2_1_Y_024:42 665.256951
51 nand2_1_Y_024:42 nand2_1_Y_024:43 665.256951
52 nand2_1_Y_024:43 nand2_1_Y_024:44 665.256951
53 nand2_1_Y_024:44 nand2_1_Y_024:45 665.256951
54 nand2_1_Y_024:45 nand2_1_Y_024:46 665.256951
55 nand2_1_Y_024:46 nand2_1_Y_024:47 498.942713
56 nand2_1_Y_024:47 nand2_1_Y_024:48 498.942713
57 nand2_1_Y_024:48 nand2_1_Y_024:49 498.942713
58 nand2_1_Y_024:49 nand2_1_Y_024:50 498.942713
59 nand2_1_Y_024:50 u9:A 0
60 nand2_1_Y_024:48 nand2_1_Y_024:51 498.942713
61 nand2_1_Y_024:51 nand2_1_Y_024:52 498.942713
62 nand2_1_Y_024:52 u10:A 0
63 nand2_1_Y_024:46 nand2_1_Y_024:53 498.942713
64 nand2_1_Y_024:53 nand2_1_Y_024:54 498.942713
65 nand2_1_Y_024:54 nand2_1_Y_024:55 498.942713
66 nand2_1_Y_024:55 nand2_1_Y_024:56 498.942713
67 nand2_1_Y_024:56 u11:B 0
68 nand2_1_Y_024:54 nand2_1_Y_024:57 498.942713
69 nand2_1_Y_024:57 nand2_1_Y_024:58 498.942713
70 nand2_1_Y_024:58 u12:C 0
71 nand2_1_Y_024:43 nand2_1_Y_024:59 665.256951
72 nand2_1_Y_024:59 nand2_1_Y_024:60 665.256951
73 nand2_1_Y_024:60 nand2_1_Y_024:61 665.256951
74 nand2_1_Y_024:61 nand2_1_Y_024:62 498.942713
75 nand2_1_Y_024:62 nand2_1_Y_024:63 498.942713
76 nand2_1_Y_024:63 nand2_1_Y_024:64 498.942713
77 nand2_1_Y_024:64 nand2_1_Y_024:65 498.942713
78 nand2_1_Y_024:65 u13:B 0
79 nand2_1_Y_024:63 nand2_1_Y_024:66 498.942713
80 nand2_1_Y_024:66 nand2_1_Y_024:67 498.942713
81 nand2_1_Y_024:67 u14:B 0
82 nand2_1_Y_024:61 nand2_1_Y_024:68 498.942713
83 nand2_1_Y_024:68 nand2_1_Y_024:69 498.942713
84 nand2_1_Y_024:69 nand2_1_Y_024:70 498.942713
85 nand2_1_Y_024:70 nand2_1_Y_024:71 498.942713
86 nand2_1_Y_024:71 u15:B 0
87 nand2_1_Y_024:69 nand2_1_Y_024:72 498.942713
88 nand2_1_Y_024:72 nand2_1_Y_024:73 498.942713
89 nand2_1_Y_024:73 u16:A 0
*END
