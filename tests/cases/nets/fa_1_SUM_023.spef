// Written by abceff nets -seed 1
// Case net fa_1_SUM_023: fa_1 SUM driving a comb of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_023"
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

*D_NET fa_1_SUM_023 44.1057889
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:C I *D sky130_fd_sc_hd__nand3_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:A I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__nand2_1
*I u11:B I *D sky130_fd_sc_hd__nand2_1
*I u12:B I *D sky130_fd_sc_hd__xnor2_1
*I u13:B I *D sky130_fd_sc_hd__nand2_1
*I u14:A I *D sky130_fd_sc_hd__nand3_1
*I u15:B I *D sky130_fd_sc_hd__nand2_1
*I u16:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_SUM_023:1 0.27566118
2 fa_1_SUM_023:2 0.918870601
3 fa_1_SUM_023:3 0.735096481
4 fa_1_SUM_023:4 0.735096481
5 fa_1_SUM_023:5 0.367548241
6 fa_1_SUM_023:6 0.918870601
7 fa_1_SUM_023:7 0.735096481
8 fa_1_SUM_023:8 0.735096481
9 fa_1_SUM_023:9 0.367548241
10 fa_1_SUM_023:10 0.918870601
11 fa_1_SUM_023:11 0.735096481
12 fa_1_SUM_023:12 0.735096481
13 fa_1_SUM_023:13 0.367548241
14 fa_1_SUM_023:14 0.918870601
15 fa_1_SUM_023:15 0.735096481
16 fa_1_SUM_023:16 0.735096481
17 fa_1_SUM_023:17 0.367548241
18 fa_1_SUM_023:18 0.918870601
19 fa_1_SUM_023:19 0.735096481
20 fa_1_SUM_023:20 0.735096481
21 fa_1_SUM_023:21 0.367548241
22 fa_1_SUM_023:22 0.918870601
23 fa_1_SUM_023:23 0.735096481
24 fa_1_SUM_023:24 0.735096481
25 fa_1_SUM_023:25 0.367548241
26 fa_1_SUM_023:26 0.918870601
27 fa_1_SUM_023:27 0.735096481
28 fa_1_SUM_023:28 0.735096481
29 fa_1_SUM_023:29 0.367548241
30 fa_1_SUM_023:30 0.918870601
31 fa_1_SUM_023:31 0.735096481
32 fa_1_SUM_023:32 0.735096481
33 fa_1_SUM_023:33 0.367548241
34 fa_1_SUM_023:34 0.918870601
35 fa_1_SUM_023:35 0.735096481
36 fa_1_SUM_023:36 0.735096481
37 fa_1_SUM_023:37 0.367548241
38 fa_1_SUM_023:38 0.918870601
39 fa_1_SUM_023:39 0.735096481
40 fa_1_SUM_023:40 0.735096481
41 fa_1_SUM_023:41 0.367548241
42 fa_1_SUM_023:42 0.918870601
43 fa_1_SUM_023:43 0.735096481
44 fa_1_SUM_023:44 0.735096481
45 fa_1_SUM_023:45 0.367548241
46 fa_1_SUM_023:46 0.918870601
47 fa_1_SUM_023:47 0.735096481
48 fa_1_SUM_023:48 0.735096481
49 fa_1_SUM_023:49 0.367548241
50 fa_1_SUM_023:50 0.918870601
51 fa_1_SUM_023:51 0.735096481
52 fa_1_SUM_023:52 0.735096481
53 fa_1_SUM_023:53 0.367548241
54 fa_1_SUM_023:54 0.918870601
55 fa_1_SUM_023:55 0.735096481
56 fa_1_SUM_023:56 0.735096481
57 fa_1_SUM_023:57 0.367548241
58 fa_1_SUM_023:58 0.918870601
59 fa_1_SUM_023:59 0.735096481
60 fa_1_SUM_023:60 0.735096481
61 fa_1_SUM_023:61 0.367548241
62 fa_1_SUM_023:62 0.643209421
63 fa_1_SUM_023:63 0.735096481
64 fa_1_SUM_023:64 0.735096481
65 fa_1_SUM_023:65 0.367548241
*RES
1 u0:SUM fa_1_SUM_023:1 0
2 fa_1_SUM_023:1 fa_1_SUM_023:2 473.431974
3 fa_1_SUM_023:2 fa_1_SUM_023:3 631.242631
4 fa_1_SUM_023:3 fa_1_SUM_023:4 631.242631
5 fa_1_SUM_023:4 fa_1_SUM_023:5 631.242631
6 fa_1_SUM_023:5 u1:C 0
7 fa_1_SUM_023:2 fa_1_SUM_023:6 473.431974
8 fa_1_SUM_023:6 fa_1_SUM_023:7 631.242631
9 fa_1_SUM_023:7 fa_1_SUM_023:8 631.242631
10 fa_1_SUM_023:8 fa_1_SUM_023:9 631.242631
11 fa_1_SUM_023:9 u2:A 0
12 fa_1_SUM_023:6 fa_1_SUM_023:10 473.431974
13 fa_1_SUM_023:10 fa_1_SUM_023:11 631.242631
14 fa_1_SUM_023:11 fa_1_SUM_023:12 631.242631
15 fa_1_SUM_023:12 fa_1_SUM_023:13 631.242631
16 fa_1_SUM_023:13 u3:B 0
17 fa_1_SUM_023:10 fa_1_SUM_023:14 473.431974
18 fa_1_SUM_023:14 fa_1_SUM_023:15 631.242631
19 fa_1_SUM_023:15 fa_1_SUM_023:16 631.242631
20 fa_1_SUM_023:16 fa_1_SUM_023:17 631.242631
21 fa_1_SUM_023:17 u4:B 0
22 fa_1_SUM_023:14 fa_1_SUM_023:18 473.431974
23 fa_1_SUM_023:18 fa_1_SUM_023:19 631.242631
24 fa_1_SUM_023:19 fa_1_SUM_023:20 631.242631
25 fa_1_SUM_023:20 fa_1_SUM_023:21 631.242631
26 fa_1_SUM_023:21 u5:A 0
27 fa_1_SUM_023:18 fa_1_SUM_023:22 473.431974
28 fa_1_SUM_023:22 fa_1_SUM_023:23 631.242631
29 fa_1_SUM_023:23 fa_1_SUM_023:24 631.242631
30 fa_1_SUM_023:24 fa_1_SUM_023:25 631.242631
31 fa_1_SUM_023:25 u6:A 0
32 fa_1_SUM_023:22 fa_1_SUM_023:26 473.431974
33 fa_1_SUM_023:26 fa_1_SUM_023:27 631.242631
34 fa_1_SUM_023:27 fa_1_SUM_023:28 631.242631
35 fa_1_SUM_023:28 fa_1_SUM_023:29 631.242631
36 fa_1_SUM_023:29 u7:A 0
37 fa_1_SUM_023:26 fa_1_SUM_023:30 473.431974
38 fa_1_SUM_023:30 fa_1_SUM_023:31 631.242631
39 fa_1_SUM_023:31 fa_1_SUM_023:32 631.242631
40 fa_1_SUM_023:32 fa_1_SUM_023:33 631.242631
41 fa_1_SUM_023:33 u8:B 0
42 fa_1_SUM_023:30 fa_1_SUM_023:34 473.431974
43 fa_1_SUM_023:34 fa_1_SUM_023:35 631.242631
44 fa_1_SUM_023:35 fa_1_SUM_023:36 631.242631
45 fa_1_SUM_023:36 fa_1_SUM_023:37 631.242631
46 fa_1_SUM_023:37 u9:A 0
47 fa_1_SUM_023:34 fa_1_SUM_023:38 473.431974
48 fa_1_SUM_023:38 fa_1_SUM_023:39 631.242631
49 fa_1_SUM_023:39 fa_1_SUM_023:40 631.242631
50 fa_1_SUM_023:40 fa_1_SUM_023:41 631.242631
51 fa_1_SUM_023:41 u10:B 0
52 fa_1_SUM_023:38 fa_1_SUM_023:42 473.431974
53 fa_1_SUM_023:42 fa_1_SUM_023:43 631.242631
54 fa_1_SUM_023:43 fa_1_SUM_023:44 631.242631
55 fa_1_SUM_023:44 fa_1_SUM_023:45 631.242631
56 fa_1_SUM_023:45 u11:B 0
57 fa_1_SUM_023:42 fa_1_SUM_023:46 473.431974
58 fa_1_SUM_023:46 fa_1_SUM_023:47 631.242631
59 fa_1_SUM_023:47 fa_1_SUM_023:48 631.242631
60 fa_1_SUM_023:48 fa_1_SUM_023:49 631.242631
61 fa_1_SUM_023:49 u12:B 0
62 fa_1_SUM_023:46 fa_1_SUM_023:50 473.431974
63 fa_1_SUM_023:50 fa_1_SUM_023:51 631.242631
64 fa_1_SUM_023:51 fa_1_SUM_023:52 631.242631
65 fa_1_SUM_023:52 fa_1_SUM_023:53 631.242631
66 fa_1_SUM_023:53 u13:B 0
67 fa_1_SUM_023:50 fa_1_SUM_023:54 473.431974
68 fa_1_SUM_023:54 fa_1_SUM_023:55 631.242631
69 fa_1_SUM_023:55 fa_1_SUM_023:56 631.242631
70 fa_1_SUM_023:56 fa_1_SUM_023:57 631.242631
71 fa_1_SUM_023:57 u14:A 0
72 fa_1_SUM_023:54 fa_1_SUM_023:58 473.431974
73 fa_1_SUM_023:58 fa_1_SUM_023:59 631.242631
74 fa_1_SUM_023:59 fa_1_SUM_023:60 631.242631
75 fa_1_SUM_023:60 fa_1_SUM_023:61 631.242631
76 fa_1_SUM_023:61 u15:B 0
77 fa_1_SUM_023:58 fa_1_SUM_023:62 473.431974
78 fa_1_SUM_023:62 fa_1_SUM_023:63 631.242631
79 fa_1_SUM_023:63 fa_1_SUM_023:64 631.242631
80 fa_1_SUM_023:64 fa_1_SUM_023:65 631.242631
81 fa_1_SUM_023:65 u16:A 0
*END
