// Written by abceff nets -seed 1
// Case net fa_1_SUM_024: fa_1 SUM driving a htree of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_024"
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

*D_NET fa_1_SUM_024 44.3214888
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__nand2_1
*I u6:A I *D sky130_fd_sc_hd__nand3_1
*I u7:A I *D sky130_fd_sc_hd__nand3_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*I u9:C I *D sky130_fd_sc_hd__nand3_1
*I u10:A I *D sky130_fd_sc_hd__nand3_1
*I u11:C I *D sky130_fd_sc_hd__nand3_1
*I u12:B I *D sky130_fd_sc_hd__nand2_1
*I u13:B I *D sky130_fd_sc_hd__nand3_1
*I u14:B I *D sky130_fd_sc_hd__nand2_1
*I u15:A I *D sky130_fd_sc_hd__nand2_1
*I u16:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_SUM_024:1 0.36934574
2 fa_1_SUM_024:2 0.738691479
3 fa_1_SUM_024:3 0.738691479
4 fa_1_SUM_024:4 0.738691479
5 fa_1_SUM_024:5 0.738691479
6 fa_1_SUM_024:6 0.738691479
7 fa_1_SUM_024:7 1.10803722
8 fa_1_SUM_024:8 0.738691479
9 fa_1_SUM_024:9 0.738691479
10 fa_1_SUM_024:10 1.10803722
11 fa_1_SUM_024:11 0.738691479
12 fa_1_SUM_024:12 0.738691479
13 fa_1_SUM_024:13 0.923364349
14 fa_1_SUM_024:14 0.55401861
15 fa_1_SUM_024:15 0.831027914
16 fa_1_SUM_024:16 0.55401861
17 fa_1_SUM_024:17 0.277009305
18 fa_1_SUM_024:18 0.55401861
19 fa_1_SUM_024:19 0.277009305
20 fa_1_SUM_024:20 0.55401861
21 fa_1_SUM_024:21 0.831027914
22 fa_1_SUM_024:22 0.55401861
23 fa_1_SUM_024:23 0.277009305
24 fa_1_SUM_024:24 0.55401861
25 fa_1_SUM_024:25 0.277009305
26 fa_1_SUM_024:26 0.738691479
27 fa_1_SUM_024:27 0.738691479
28 fa_1_SUM_024:28 0.923364349
29 fa_1_SUM_024:29 0.55401861
30 fa_1_SUM_024:30 0.831027914
31 fa_1_SUM_024:31 0.55401861
32 fa_1_SUM_024:32 0.277009305
33 fa_1_SUM_024:33 0.55401861
34 fa_1_SUM_024:34 0.277009305
35 fa_1_SUM_024:35 0.55401861
36 fa_1_SUM_024:36 0.831027914
37 fa_1_SUM_024:37 0.55401861
38 fa_1_SUM_024:38 0.277009305
39 fa_1_SUM_024:39 0.55401861
40 fa_1_SUM_024:40 0.277009305
41 fa_1_SUM_024:41 0.738691479
42 fa_1_SUM_024:42 0.738691479
43 fa_1_SUM_024:43 1.10803722
44 fa_1_SUM_024:44 0.738691479
45 fa_1_SUM_024:45 0.738691479
46 fa_1_SUM_024:46 0.923364349
47 fa_1_SUM_024:47 0.55401861
48 fa_1_SUM_024:48 0.831027914
49 fa_1_SUM_024:49 0.55401861
50 fa_1_SUM_024:50 0.277009305
51 fa_1_SUM_024:51 0.55401861
52 fa_1_SUM_024:52 0.277009305
53 fa_1_SUM_024:53 0.55401861
54 fa_1_SUM_024:54 0.831027914
55 fa_1_SUM_024:55 0.55401861
56 fa_1_SUM_024:56 0.277009305
57 fa_1_SUM_024:57 0.55401861
58 fa_1_SUM_024:58 0.277009305
59 fa_1_SUM_024:59 0.738691479
60 fa_1_SUM_024:60 0.738691479
61 fa_1_SUM_024:61 0.923364349
62 fa_1_SUM_024:62 0.55401861
63 fa_1_SUM_024:63 0.831027914
64 fa_1_SUM_024:64 0.55401861
65 fa_1_SUM_024:65 0.277009305
66 fa_1_SUM_024:66 0.55401861
67 fa_1_SUM_024:67 0.277009305
68 fa_1_SUM_024:68 0.55401861
69 fa_1_SUM_024:69 0.831027914
70 fa_1_SUM_024:70 0.55401861
71 fa_1_SUM_024:71 0.277009305
72 fa_1_SUM_024:72 0.55401861
73 fa_1_SUM_024:73 0.277009305
*RES
1 u0:SUM fa_1_SUM_024:1 0
2 fa_1_SUM_024:1 fa_1_SUM_024:2 634.329731
3 fa_1_SUM_024:2 fa_1_SUM_024:3 634.329731
4 fa_1_SUM_024:3 fa_1_SUM_024:4 634.329731
5 fa_1_SUM_024:4 fa_1_SUM_024:5 634.329731
6 fa_1_SUM_024:5 fa_1_SUM_024:6 634.329731
7 fa_1_SUM_024:6 fa_1_SUM_024:7 634.329731
8 fa_1_SUM_024:7 fa_1_SUM_024:8 634.329731
9 fa_1_SUM_024:8 fa_1_SUM_024:9 634.329731
10 fa_1_SUM_024:9 fa_1_SUM_024:10 634.329731
11 fa_1_SUM_024:10 fa_1_SUM_024:11 634.329731
12 fa_1_SUM_024:11 fa_1_SUM_024:12 634.329731
13 fa_1_SUM_024:12 fa_1_SUM_024:13 634.329731
14 fa_1_SUM_024:13 fa_1_SUM_024:14 475.747299
15 fa_1_SUM_024:14 fa_1_SUM_024:15 475.747299
16 fa_1_SUM_024:15 fa_1_SUM_024:16 475.747299
17 fa_1_SUM_024:16 fa_1_SUM_024:17 475.747299
18 fa_1_SUM_024:17 u1:A 0
19 fa_1_SUM_024:15 fa_1_SUM_024:18 475.747299
20 fa_1_SUM_024:18 fa_1_SUM_024:19 475.747299
21 fa_1_SUM_024:19 u2:B 0
22 fa_1_SUM_024:13 fa_1_SUM_024:20 475.747299
23 fa_1_SUM_024:20 fa_1_SUM_024:21 475.747299
24 fa_1_SUM_024:21 fa_1_SUM_024:22 475.747299
25 fa_1_SUM_024:22 fa_1_SUM_024:23 475.747299
26 fa_1_SUM_024:23 u3:A 0
27 fa_1_SUM_024:21 fa_1_SUM_024:24 475.747299
28 fa_1_SUM_024:24 fa_1_SUM_024:25 475.747299
29 fa_1_SUM_024:25 u4:A 0
30 fa_1_SUM_024:10 fa_1_SUM_024:26 634.329731
31 fa_1_SUM_024:26 fa_1_SUM_024:27 634.329731
32 fa_1_SUM_024:27 fa_1_SUM_024:28 634.329731
33 fa_1_SUM_024:28 fa_1_SUM_024:29 475.747299
34 fa_1_SUM_024:29 fa_1_SUM_024:30 475.747299
35 fa_1_SUM_024:30 fa_1_SUM_024:31 475.747299
36 fa_1_SUM_024:31 fa_1_SUM_024:32 475.747299
37 fa_1_SUM_024:32 u5:A 0
38 fa_1_SUM_024:30 fa_1_SUM_024:33 475.747299
39 fa_1_SUM_024:33 fa_1_SUM_024:34 475.747299
40 fa_1_SUM_024:34 u6:A 0
41 fa_1_SUM_024:28 fa_1_SUM_024:35 475.747299
42 fa_1_SUM_024:35 fa_1_SUM_024:36 475.747299
43 fa_1_SUM_024:36 fa_1_SUM_024:37 475.747299
44 fa_1_SUM_024:37 fa_1_SUM_024:38 475.747299
45 fa_1_SUM_024:38 u7:A 0
46 fa_1_SUM_024:36 fa_1_SUM_024:39 475.747299
47 fa_1_SUM_024:39 fa_1_SUM_024:40 475.747299
48 fa_1_SUM_024:40 u8:B 0
49 fa_1_SUM_024:7 fa_1_SUM_024:41 634.329731
50 fa_1_SUM_024:41 fa_1_SUM_024:42 634.329731
51 fa_1_SUM_024:42 fa_1_SUM_024:43 634.329731
52 fa_1_SUM_024:43 fa_1_SUM_024:44 634.329731
53 fa_1_SUM_024:44 fa_1_SUM_024:45 634.329731
54 fa_1_SUM_024:45 fa_1_SUM_024:46 634.329731
55 fa_1_SUM_024:46 fa_1_SUM_024:47 475.747299
56 fa_1_SUM_024:47 fa_1_SUM_024:48 475.747299
57 fa_1_SUM_024:48 fa_1_SUM_024:49 475.747299
58 fa_1_SUM_024:49 fa_1_SUM_024:50 475.747299
59 fa_1_SUM_024:50 u9:C 0
60 fa_1_SUM_024:48 fa_1_SUM_024:51 475.747299
61 fa_1_SUM_024:51 fa_1_SUM_024:52 475.747299
62 fa_1_SUM_024:52 u10:A 0
63 fa_1_SUM_024:46 fa_1_SUM_024:53 475.747299
64 fa_1_SUM_024:53 fa_1_SUM_024:54 475.747299
65 fa_1_SUM_024:54 fa_1_SUM_024:55 475.747299
66 fa_1_SUM_024:55 fa_1_SUM_024:56 475.747299
67 fa_1_SUM_024:56 u11:C 0
68 fa_1_SUM_024:54 fa_1_SUM_024:57 475.747299
69 fa_1_SUM_024:57 fa_1_SUM_024:58 475.747299
70 fa_1_SUM_024:58 u12:B 0
71 fa_1_SUM_024:43 fa_1_SUM_024:59 634.329731
72 fa_1_SUM_024:59 fa_1_SUM_024:60 634.329731
73 fa_1_SUM_024:60 fa_1_SUM_024:61 634.329731
74 fa_1_SUM_024:61 fa_1_SUM_024:62 475.747299
75 fa_1_SUM_024:62 fa_1_SUM_024:63 475.747299
76 fa_1_SUM_024:63 fa_1_SUM_024:64 475.747299
77 fa_1_SUM_024:64 fa_1_SUM_024:65 475.747299
78 fa_1_SUM_024:65 u13:B 0
79 fa_1_SUM_024:63 fa_1_SUM_024:66 475.747299
80 fa_1_SUM_024:66 fa_1_SUM_024:67 475.747299
81 fa_1_SUM_024:67 u14:B 0
82 fa_1_SUM_024:61 fa_1_SUM_024:68 475.747299
83 fa_1_SUM_024:68 fa_1_SUM_024:69 475.747299
84 fa_1_SUM_024:69 fa_1_SUM_024:70 475.747299
85 fa_1_SUM_024:70 fa_1_SUM_024:71 475.747299
86 fa_1_SUM_024:71 u15:A 0
87 fa_1_SUM_024:69 fa_1_SUM_024:72 475.747299
88 fa_1_SUM_024:72 fa_1_SUM_024:73 475.747299
89 fa_1_SUM_024:73 u16:A 0
*END
