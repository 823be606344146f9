// Written by abceff nets -seed 1
// Case net fa_1_SUM_005: fa_1 SUM driving a comb of fanout 32 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_005"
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

*D_NET fa_1_SUM_005 30.0793611
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:C I *D sky130_fd_sc_hd__nand3_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:C I *D sky130_fd_sc_hd__nand3_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*I u9:B I *D sky130_fd_sc_hd__nand2_1
*I u10:A I *D sky130_fd_sc_hd__xnor2_1
*I u11:B I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__nand2_1
*I u13:A I *D sky130_fd_sc_hd__nand2_1
*I u14:A I *D sky130_fd_sc_hd__xnor2_1
*I u15:C I *D sky130_fd_sc_hd__nand3_1
*I u16:B I *D sky130_fd_sc_hd__nand2_1
*I u17:B I *D sky130_fd_sc_hd__xnor2_1
*I u18:B I *D sky130_fd_sc_hd__nand2_1
*I u19:B I *D sky130_fd_sc_hd__nand2_1
*I u20:A I *D sky130_fd_sc_hd__xnor2_1
*I u21:A I *D sky130_fd_sc_hd__xnor2_1
*I u22:B I *D sky130_fd_sc_hd__xnor2_1
*I u23:A I *D sky130_fd_sc_hd__xnor2_1
*I u24:A I *D sky130_fd_sc_hd__nand3_1
*I u25:B I *D sky130_fd_sc_hd__xnor2_1
*I u26:A I *D sky130_fd_sc_hd__xnor2_1
*I u27:A I *D sky130_fd_sc_hd__xnor2_1
*I u28:B I *D sky130_fd_sc_hd__xnor2_1
*I u29:B I *D sky130_fd_sc_hd__xnor2_1
*I u30:A I *D sky130_fd_sc_hd__nand2_1
*I u31:A I *D sky130_fd_sc_hd__nand2_1
*I u32:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_SUM_005:1 0.0522211131
2 fa_1_SUM_005:2 0.522211131
3 fa_1_SUM_005:3 0.417768904
4 fa_1_SUM_005:4 0.522211131
5 fa_1_SUM_005:5 0.417768904
6 fa_1_SUM_005:6 0.522211131
7 fa_1_SUM_005:7 0.417768904
8 fa_1_SUM_005:8 0.522211131
9 fa_1_SUM_005:9 0.417768904
10 fa_1_SUM_005:10 0.522211131
11 fa_1_SUM_005:11 0.417768904
12 fa_1_SUM_005:12 0.522211131
13 fa_1_SUM_005:13 0.417768904
14 fa_1_SUM_005:14 0.522211131
15 fa_1_SUM_005:15 0.417768904
16 fa_1_SUM_005:16 0.522211131
17 fa_1_SUM_005:17 0.417768904
18 fa_1_SUM_005:18 0.522211131
19 fa_1_SUM_005:19 0.417768904
20 fa_1_SUM_005:20 0.522211131
21 fa_1_SUM_005:21 0.417768904
22 fa_1_SUM_005:22 0.522211131
23 fa_1_SUM_005:23 0.417768904
24 fa_1_SUM_005:24 0.522211131
25 fa_1_SUM_005:25 0.417768904
26 fa_1_SUM_005:26 0.522211131
27 fa_1_SUM_005:27 0.417768904
28 fa_1_SUM_005:28 0.522211131
29 fa_1_SUM_005:29 0.417768904
30 fa_1_SUM_005:30 0.522211131
31 fa_1_SUM_005:31 0.417768904
32 fa_1_SUM_005:32 0.522211131
33 fa_1_SUM_005:33 0.417768904
34 fa_1_SUM_005:34 0.522211131
35 fa_1_SUM_005:35 0.417768904
36 fa_1_SUM_005:36 0.522211131
37 fa_1_SUM_005:37 0.417768904
38 fa_1_SUM_005:38 0.522211131
39 fa_1_SUM_005:39 0.417768904
40 fa_1_SUM_005:40 0.522211131
41 fa_1_SUM_005:41 0.417768904
42 fa_1_SUM_005:42 0.522211131
43 fa_1_SUM_005:43 0.417768904
44 fa_1_SUM_005:44 0.522211131
45 fa_1_SUM_005:45 0.417768904
46 fa_1_SUM_005:46 0.522211131
47 fa_1_SUM_005:47 0.417768904
48 fa_1_SUM_005:48 0.522211131
49 fa_1_SUM_005:49 0.417768904
50 fa_1_SUM_005:50 0.522211131
51 fa_1_SUM_005:51 0.417768904
52 fa_1_SUM_005:52 0.522211131
53 fa_1_SUM_005:53 0.417768904
54 fa_1_SUM_005:54 0.522211131
55 fa_1_SUM_005:55 0.417768904
56 fa_1_SUM_005:56 0.522211131
57 fa_1_SUM_005:57 0.417768904
58 fa_1_SUM_005:58 0.522211131
59 fa_1_SUM_005:59 0.417768904
60 fa_1_SUM_005:60 0.522211131
61 fa_1_SUM_005:61 0.417768904
62 fa_1_SUM_005:62 0.522211131
63 fa_1_SUM_005:63 0.417768904
64 fa_1_SUM_005:64 0.469990018
65 fa_1_SUM_005:65 0.417768904
*RES
1 u0:SUM fa_1_SUM_005:1 0
2 fa_1_SUM_005:1 fa_1_SUM_005:2 89.686711
3 fa_1_SUM_005:2 fa_1_SUM_005:3 717.493688
4 fa_1_SUM_005:3 u1:A 0
5 fa_1_SUM_005:2 fa_1_SUM_005:4 89.686711
6 fa_1_SUM_005:4 fa_1_SUM_005:5 717.493688
7 fa_1_SUM_005:5 u2:A 0
8 fa_1_SUM_005:4 fa_1_SUM_005:6 89.686711
9 fa_1_SUM_005:6 fa_1_SUM_005:7 717.493688
10 fa_1_SUM_005:7 u3:C 0
11 fa_1_SUM_005:6 fa_1_SUM_005:8 89.686711
12 fa_1_SUM_005:8 fa_1_SUM_005:9 717.493688
13 fa_1_SUM_005:9 u4:B 0
14 fa_1_SUM_005:8 fa_1_SUM_005:10 89.686711
15 fa_1_SUM_005:10 fa_1_SUM_005:11 717.493688
16 fa_1_SUM_005:11 u5:B 0
17 fa_1_SUM_005:10 fa_1_SUM_005:12 89.686711
18 fa_1_SUM_005:12 fa_1_SUM_005:13 717.493688
19 fa_1_SUM_005:13 u6:A 0
20 fa_1_SUM_005:12 fa_1_SUM_005:14 89.686711
21 fa_1_SUM_005:14 fa_1_SUM_005:15 717.493688
22 fa_1_SUM_005:15 u7:C 0
23 fa_1_SUM_005:14 fa_1_SUM_005:16 89.686711
24 fa_1_SUM_005:16 fa_1_SUM_005:17 717.493688
25 fa_1_SUM_005:17 u8:B 0
26 fa_1_SUM_005:16 fa_1_SUM_005:18 89.686711
27 fa_1_SUM_005:18 fa_1_SUM_005:19 717.493688
28 fa_1_SUM_005:19 u9:B 0
29 fa_1_SUM_005:18 fa_1_SUM_005:20 89.686711
30 fa_1_SUM_005:20 fa_1_SUM_005:21 717.493688
31 fa_1_SUM_005:21 u10:A 0
32 fa_1_SUM_005:20 fa_1_SUM_005:22 89.686711
33 fa_1_SUM_005:22 fa_1_SUM_005:23 717.493688
34 fa_1_SUM_005:23 u11:B 0
35 fa_1_SUM_005:22 fa_1_SUM_005:24 89.686711
36 fa_1_SUM_005:24 fa_1_SUM_005:25 717.493688
37 fa_1_SUM_005:25 u12:A 0
38 fa_1_SUM_005:24 fa_1_SUM_005:26 89.686711
39 fa_1_SUM_005:26 fa_1_SUM_005:27 717.493688
40 fa_1_SUM_005:27 u13:A 0
41 fa_1_SUM_005:26 fa_1_SUM_005:28 89.686711
42 fa_1_SUM_005:28 fa_1_SUM_005:29 717.493688
43 fa_1_SUM_005:29 u14:A 0
44 fa_1_SUM_005:28 fa_1_SUM_005:30 89.686711
45 fa_1_SUM_005:30 fa_1_SUM_005:31 717.493688
46 fa_1_SUM_005:31 u15:C 0
47 fa_1_SUM_005:30 fa_1_SUM_005:32 89.686711
48 fa_1_SUM_005:32 fa_1_SUM_005:33 717.493688
49 fa_1_SUM_005:33 u16:B 0
50 fa_1_SUM_005:32 fa_1_SUM_005:34 89.686711
51 fa_1_SUM_005:34 fa_1_SUM_005:35 717.493688
52 fa_1_SUM_005:35 u17:B 0
53 fa_1_SUM_005:34 fa_1_SUM_005:36 89.686711
54 fa_1_SUM_005:36 fa_1_SUM_005:37 717.493688
55 fa_1_SUM_005:37 u18:B 0
56 fa_1_SUM_005:36 fa_1_SUM_005:38 89.686711
57 fa_1_SUM_005:38 fa_1_SUM_005:39 717.493688
58 fa_1_SUM_005:39 u19:B 0
59 fa_1_SUM_005:38 fa_1_SUM_005:40 89.686711
60 fa_1_SUM_005:40 fa_1_SUM_005:41 717.493688
61 fa_1_SUM_005:41 u20:A 0
62 fa_1_SUM_005:40 fa_1_SUM_005:42 89.686711
63 fa_1_SUM_005:42 fa_1_SUM_005:43 717.493688
64 fa_1_SUM_005:43 u21:A 0
65 fa_1_SUM_005:42 fa_1_SUM_005:44 89.686711
66 fa_1_SUM_005:44 fa_1_SUM_005:45 717.493688
67 fa_1_SUM_005:45 u22:B 0
68 fa_1_SUM_005:44 fa_1_SUM_005:46 89.686711
69 fa_1_SUM_005:46 fa_1_SUM_005:47 717.493688
70 fa_1_SUM_005:47 u23:A 0
71 fa_1_SUM_005:46 fa_1_SUM_005:48 89.686711
72 fa_1_SUM_005:48 fa_1_SUM_005:49 717.493688
73 fa_1_SUM_005:49 u24:A 0
74 fa_1_SUM_005:48 fa_1_SUM_005:50 89.686711
75 fa_1_SUM_005:50 fa_1_SUM_005:51 717.493688
76 fa_1_SUM_005:51 u25:B 0
77 fa_1_SUM_005:50 fa_1_SUM_005:52 89.686711
78 fa_1_SUM_005:52 fa_1_SUM_005:53 717.493688
79 fa_1_SUM_005:53 u26:A 0
80 fa_1_SUM_005:52 fa_1_SUM_005:54 89.686711
81 fa_1_SUM_005:54 fa_1_SUM_005:55 717.493688
82 fa_1_SUM_005:55 u27:A 0
83 fa_1_SUM_005:54 fa_1_SUM_005:56 89.686711
84 fa_1_SUM_005:56 fa_1_SUM_005:57 717.493688
85 fa_1_SUM_005:57 u28:B 0
86 fa_1_SUM_005:56 fa_1_SUM_005:58 89.686711
87 fa_1_SUM_005:58 fa_1_SUM_005:59 717.493688
88 fa_1_SUM_005:59 u29:B 0
89 fa_1_SUM_005:58 fa_1_SUM_005:60 89.686711
90 fa_1_SUM_005:60 fa_1_SUM_005:61 717.493688
91 fa_1_SUM_005:61 u30:A 0
92 fa_1_SUM_005:60 fa_1_SUM_005:62 89.686711
93 fa_1_SUM_005:62 fa_1_SUM_005:63 717.493688
94 fa_1_SUM_005:63 u31:A 0
95 fa_1_SUM_005:62 fa_1_SUM_005:64 89.686711
96 fa_1_SUM_005:64 fa_1_SUM_005:65 717.493688
97 fa_1_SUM_005:65 u32:A 0
*END
