// Written by abceff nets -seed 1
// Case net fa_1_COUT_028: fa_1 COUT driving a chain of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_028"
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

*D_NET fa_1_COUT_028 60.8550146
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_COUT_028:1 0.422604268
2 fa_1_COUT_028:2 0.845208536
3 fa_1_COUT_028:3 0.845208536
4 fa_1_COUT_028:4 0.845208536
5 fa_1_COUT_028:5 0.845208536
6 fa_1_COUT_028:6 0.845208536
7 fa_1_COUT_028:7 0.845208536
8 fa_1_COUT_028:8 0.845208536
9 fa_1_COUT_028:9 0.845208536
10 fa_1_COUT_028:10 0.845208536
11 fa_1_COUT_028:11 0.845208536
12 fa_1_COUT_028:12 0.845208536
13 fa_1_COUT_028:13 0.845208536
14 fa_1_COUT_028:14 0.845208536
15 fa_1_COUT_028:15 0.845208536
16 fa_1_COUT_028:16 0.845208536
17 fa_1_COUT_028:17 0.845208536
18 fa_1_COUT_028:18 0.845208536
19 fa_1_COUT_028:19 0.845208536
20 fa_1_COUT_028:20 0.845208536
21 fa_1_COUT_028:21 0.845208536
22 fa_1_COUT_028:22 0.845208536
23 fa_1_COUT_028:23 0.845208536
24 fa_1_COUT_028:24 0.845208536
25 fa_1_COUT_028:25 0.845208536
26 fa_1_COUT_028:26 0.845208536
27 fa_1_COUT_028:27 0.845208536
28 fa_1_COUT_028:28 0.845208536
29 fa_1_COUT_028:29 0.845208536
30 fa_1_COUT_028:30 0.845208536
31 fa_1_COUT_028:31 0.845208536
32 fa_1_COUT_028:32 0.845208536
33 fa_1_COUT_028:33 0.845208536
34 fa_1_COUT_028:34 0.845208536
35 fa_1_COUT_028:35 0.845208536
36 fa_1_COUT_028:36 0.845208536
37 fa_1_COUT_028:37 0.845208536
38 fa_1_COUT_028:38 0.845208536
39 fa_1_COUT_028:39 0.845208536
40 fa_1_COUT_028:40 0.845208536
41 fa_1_COUT_028:41 0.845208536
42 fa_1_COUT_028:42 0.845208536
43 fa_1_COUT_028:43 0.845208536
44 fa_1_COUT_028:44 0.845208536
45 fa_1_COUT_028:45 0.845208536
46 fa_1_COUT_028:46 0.845208536
47 fa_1_COUT_028:47 0.845208536
48 fa_1_COUT_028:48 0.845208536
49 fa_1_COUT_028:49 0.845208536
50 fa_1_COUT_028:50 0.845208536
51 fa_1_COUT_028:51 0.845208536
52 fa_1_COUT_028:52 0.845208536
53 fa_1_COUT_028:53 0.845208536
54 fa_1_COUT_028:54 0.845208536
55 fa_1_COUT_028:55 0.845208536
56 fa_1_COUT_028:56 0.845208536
57 fa_1_COUT_028:57 0.845208536
58 fa_1_COUT_028:58 0.845208536
59 fa_1_COUT_028:59 0.845208536
60 fa_1_COUT_028:60 0.845208536
61 fa_1_COUT_028:61 0.845208536
62 fa_1_COUT_028:62 0.845208536
63 fa_1_COUT_028:63 0.845208536
64 fa_1_COUT_028:64 0.845208536
65 fa_1_COUT_028:65 0.845208536
66 fa_1_COUT_028:66 0.845208536
67 fa_1_COUT_028:67 0.845208536
68 fa_1_COUT_028:68 0.845208536
69 fa_1_COUT_028:69 0.845208536
70 fa_1_COUT_028:70 0.845208536
71 fa_1_COUT_028:71 0.845208536
72 fa_1_COUT_028:72 0.845208536
73 fa_1_COUT_028:73 0.422604268
*RES
1 u0:COUT fa_1_COUT_028:1 0
2 fa_1_COUT_028:1 fa_1_COUT_028:2 725.798143
3 fa_1_COUT_028:2 fa_1_COUT_028:3 725.798143
4 fa_1_COUT_028:3 fa_1_COUT_028:4 725.798143
5 fa_1_COUT_028:4 fa_1_COUT_028:5 725.798143
6 fa_1_COUT_028:5 fa_1_COUT_028:6 725.798143
7 fa_1_COUT_028:6 fa_1_COUT_028:7 725.798143
8 fa_1_COUT_028:7 fa_1_COUT_028:8 725.798143
9 fa_1_COUT_028:8 fa_1_COUT_028:9 725.798143
10 fa_1_COUT_028:9 fa_1_COUT_028:10 725.798143
11 fa_1_COUT_028:10 u1:A 0
12 fa_1_COUT_028:10 fa_1_COUT_028:11 725.798143
13 fa_1_COUT_028:11 fa_1_COUT_028:12 725.798143
14 fa_1_COUT_028:12 fa_1_COUT_028:13 725.798143
15 fa_1_COUT_028:13 fa_1_COUT_028:14 725.798143
16 fa_1_COUT_028:14 fa_1_COUT_028:15 725.798143
17 fa_1_COUT_028:15 fa_1_COUT_028:16 725.798143
18 fa_1_COUT_028:16 fa_1_COUT_028:17 725.798143
19 fa_1_COUT_028:17 fa_1_COUT_028:18 725.798143
20 fa_1_COUT_028:18 fa_1_COUT_028:19 725.798143
21 fa_1_COUT_028:19 u2:A 0
22 fa_1_COUT_028:19 fa_1_COUT_028:20 725.798143
23 fa_1_COUT_028:20 fa_1_COUT_028:21 725.798143
24 fa_1_COUT_028:21 fa_1_COUT_028:22 725.798143
25 fa_1_COUT_028:22 fa_1_COUT_028:23 725.798143
26 fa_1_COUT_028:23 fa_1_COUT_028:24 725.798143
27 fa_1_COUT_028:24 fa_1_COUT_028:25 725.798143
28 fa_1_COUT_028:25 fa_1_COUT_028:26 725.798143
29 fa_1_COUT_028:26 fa_1_COUT_028:27 725.798143
30 fa_1_COUT_028:27 fa_1_COUT_028:28 725.798143
31 fa_1_COUT_028:28 u3:A 0
32 fa_1_COUT_028:28 fa_1_COUT_028:29 725.798143
33 fa_1_COUT_028:29 fa_1_COUT_028:30 725.798143
34 fa_1_COUT_028:30 fa_1_COUT_028:31 725.798143
35 fa_1_COUT_028:31 fa_1_COUT_028:32 725.798143
36 fa_1_COUT_028:32 fa_1_COUT_028:33 725.798143
37 fa_1_COUT_028:33 fa_1_COUT_028:34 725.798143
38 fa_1_COUT_028:34 fa_1_COUT_028:35 725.798143
39 fa_1_COUT_028:35 fa_1_COUT_028:36 725.798143
40 fa_1_COUT_028:36 fa_1_COUT_028:37 725.798143
41 fa_1_COUT_028:37 u4:B 0
42 fa_1_COUT_028:37 fa_1_COUT_028:38 725.798143
43 fa_1_COUT_028:38 fa_1_COUT_028:39 725.798143
44 fa_1_COUT_028:39 fa_1_COUT_028:40 725.798143
45 fa_1_COUT_028:40 fa_1_COUT_028:41 725.798143
46 fa_1_COUT_028:41 fa_1_COUT_028:42 725.798143
47 fa_1_COUT_028:42 fa_1_COUT_028:43 725.798143
48 fa_1_COUT_028:43 fa_1_COUT_028:44 725.798143
49 fa_1_COUT_028:44 fa_1_COUT_028:45 725.798143
50 fa_1_COUT_028:45 fa_1_COUT_028:46 725.798143
51 fa_1_COUT_028:46 u5:B 0
52 fa_1_COUT_028:46 fa_1_COUT_028:47 725.798143
53 fa_1_COUT_028:47 fa_1_COUT_028:48 725.798143
54 fa_1_COUT_028:48 fa_1_COUT_028:49 725.798143
55 fa_1_COUT_028:49 fa_1_COUT_028:50 725.798143
56 fa_1_COUT_028:50 fa_1_COUT_028:51 725.798143
57 fa_1_COUT_028:51 fa_1_COUT_028:52 725.798143
58 fa_1_COUT_028:52 fa_1_COUT_028:53 725.798143
59 fa_1_COUT_028:53 fa_1_COUT_028:54 725.798143
60 fa_1_COUT_028:54 fa_1_COUT_028:55 725.798143
61 fa_1_COUT_028:55 u6:A 0
62 fa_1_COUT_028:55 fa_1_COUT_028:56 725.798143
63 fa_1_COUT_028:56 fa_1_COUT_028:57 725.798143
64 fa_1_COUT_028:57 fa_1_COUT_028:58 725.798143
65 fa_1_COUT_028:58 fa_1_COUT_028:59 725.798143
66 fa_1_COUT_028:59 fa_1_COUT_028:60 725.798143
67 fa_1_COUT_028:60 fa_1_COUT_028:61 725.798143
68 fa_1_COUT_028:61 fa_1_COUT_028:62 725.798143
69 fa_1_COUT_028:62 fa_1_COUT_028:63 725.798143
70 fa_1_COUT_028:63 fa_1_COUT_028:64 725.798143
71 fa_1_COUT_028:64 u7:B 0
72 fa_1_COUT_028:64 fa_1_COUT_028:65 725.798143
73 fa_1_COUT_028:65 fa_1_COUT_028:66 725.798143
74 fa_1_COUT_028:66 fa_1_COUT_028:67 725.798143
75 fa_1_COUT_028:67 fa_1_COUT_028:68 725.798143
76 fa_1_COUT_028:68 fa_1_COUT_028:69 725.798143
77 fa_1_COUT_028:69 fa_1_COUT_028:70 725.798143
78 fa_1_COUT_028:70 fa_1_COUT_028:71 725.798143
79 fa_1_COUT_028:71 fa_1_COUT_028:72 725.798143
80 fa_1_COUT_028:72 fa_1_COUT_028:73 725.798143
81 fa_1_COUT_028:73 u8:B 0
*END
