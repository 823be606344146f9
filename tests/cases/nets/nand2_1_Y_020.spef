// Written by abceff nets -seed 1
// Case net nand2_1_Y_020: nand2_1 Y driving a htree of fanout 8 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_020"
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

*D_NET nand2_1_Y_020 59.7130568
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand2_1_Y_020:1 0.414674006
2 nand2_1_Y_020:2 0.829348011
3 nand2_1_Y_020:3 0.829348011
4 nand2_1_Y_020:4 0.829348011
5 nand2_1_Y_020:5 0.829348011
6 nand2_1_Y_020:6 0.829348011
7 nand2_1_Y_020:7 0.829348011
8 nand2_1_Y_020:8 0.829348011
9 nand2_1_Y_020:9 0.829348011
10 nand2_1_Y_020:10 0.829348011
11 nand2_1_Y_020:11 0.829348011
12 nand2_1_Y_020:12 0.829348011
13 nand2_1_Y_020:13 1.24402202
14 nand2_1_Y_020:14 0.829348011
15 nand2_1_Y_020:15 0.829348011
16 nand2_1_Y_020:16 0.829348011
17 nand2_1_Y_020:17 0.829348011
18 nand2_1_Y_020:18 0.829348011
19 nand2_1_Y_020:19 1.24402202
20 nand2_1_Y_020:20 0.829348011
21 nand2_1_Y_020:21 0.829348011
22 nand2_1_Y_020:22 0.829348011
23 nand2_1_Y_020:23 0.829348011
24 nand2_1_Y_020:24 0.829348011
25 nand2_1_Y_020:25 1.24402202
26 nand2_1_Y_020:26 0.829348011
27 nand2_1_Y_020:27 0.829348011
28 nand2_1_Y_020:28 0.414674006
29 nand2_1_Y_020:29 0.829348011
30 nand2_1_Y_020:30 0.829348011
31 nand2_1_Y_020:31 0.414674006
32 nand2_1_Y_020:32 0.829348011
33 nand2_1_Y_020:33 0.829348011
34 nand2_1_Y_020:34 0.829348011
35 nand2_1_Y_020:35 0.829348011
36 nand2_1_Y_020:36 0.829348011
37 nand2_1_Y_020:37 1.24402202
38 nand2_1_Y_020:38 0.829348011
39 nand2_1_Y_020:39 0.829348011
40 nand2_1_Y_020:40 0.414674006
41 nand2_1_Y_020:41 0.829348011
42 nand2_1_Y_020:42 0.829348011
43 nand2_1_Y_020:43 0.414674006
44 nand2_1_Y_020:44 0.829348011
45 nand2_1_Y_020:45 0.829348011
46 nand2_1_Y_020:46 0.829348011
47 nand2_1_Y_020:47 0.829348011
48 nand2_1_Y_020:48 0.829348011
49 nand2_1_Y_020:49 1.24402202
50 nand2_1_Y_020:50 0.829348011
51 nand2_1_Y_020:51 0.829348011
52 nand2_1_Y_020:52 0.829348011
53 nand2_1_Y_020:53 0.829348011
54 nand2_1_Y_020:54 0.829348011
55 nand2_1_Y_020:55 1.24402202
56 nand2_1_Y_020:56 0.829348011
57 nand2_1_Y_020:57 0.829348011
58 nand2_1_Y_020:58 0.414674006
59 nand2_1_Y_020:59 0.829348011
60 nand2_1_Y_020:60 0.829348011
61 nand2_1_Y_020:61 0.414674006
62 nand2_1_Y_020:62 0.829348011
63 nand2_1_Y_020:63 0.829348011
64 nand2_1_Y_020:64 0.829348011
65 nand2_1_Y_020:65 0.829348011
66 nand2_1_Y_020:66 0.829348011
67 nand2_1_Y_020:67 1.24402202
68 nand2_1_Y_020:68 0.829348011
69 nand2_1_Y_020:69 0.829348011
70 nand2_1_Y_020:70 0.414674006
71 nand2_1_Y_020:71 0.829348011
72 nand2_1_Y_020:72 0.829348011
73 nand2_1_Y_020:73 0.414674006
*RES
1 u0:Y nand2_1_Y_020:1 0
2 nand2_1_Y_020:1 nand2_1_Y_020:2 8.73806102
3 nand2_1_Y_020:2 nand2_1_Y_020:3 8.73806102
4 nand2_1_Y_020:3 nand2_1_Y_020:4 8.73806102
5 nand2_1_Y_020:4 nand2_1_Y_020:5 8.73806102
6 nand2_1_Y_020:5 nand2_1_Y_020:6 8.73806102
7 nand2_1_Y_020:6 nand2_1_Y_020:7 8.73806102
8 nand2_1_Y_020:7 nand2_1_Y_020:8 8.73806102
9 nand2_1_Y_020:8 nand2_1_Y_020:9 8.73806102
10 nand2_1_Y_020:9 nand2_1_Y_020:10 8.73806102
11 nand2_1_Y_020:10 nand2_1_Y_020:11 8.73806102
12 nand2_1_Y_020:11 nand2_1_Y_020:12 8.73806102
13 nand2_1_Y_020:12 nand2_1_Y_020:13 8.73806102
14 nand2_1_Y_020:13 nand2_1_Y_020:14 8.73806102
15 nand2_1_Y_020:14 nand2_1_Y_020:15 8.73806102
16 nand2_1_Y_020:15 nand2_1_Y_020:16 8.73806102
17 nand2_1_Y_020:16 nand2_1_Y_020:17 8.73806102
18 nand2_1_Y_020:17 nand2_1_Y_020:18 8.73806102
19 nand2_1_Y_020:18 nand2_1_Y_020:19 8.73806102
20 nand2_1_Y_020:19 nand2_1_Y_020:20 8.73806102
21 nand2_1_Y_020:20 nand2_1_Y_020:21 8.73806102
22 nand2_1_Y_020:21 nand2_1_Y_020:22 8.73806102
23 nand2_1_Y_020:22 nand2_1_Y_020:23 8.73806102
24 nand2_1_Y_020:23 nand2_1_Y_020:24 8.73806102
25 nand2_1_Y_020:24 nand2_1_Y_020:25 8.73806102
26 nand2_1_Y_020:25 nand2_1_Y_020:26 8.73806102
27 nand2_1_Y_020:26 nand2_1_Y_020:27 8.73806102
28 nand2_1_Y_020:27 nand2_1_Y_020:28 8.73806102
29 nand2_1_Y_020:28 u1:A 0
30 nand2_1_Y_020:25 nand2_1_Y_020:29 8.73806102
31 nand2_1_Y_020:29 nand2_1_Y_020:30 8.73806102
32 nand2_1_Y_020:30 nand2_1_Y_020:31 8.73806102
33 nand2_1_Y_020:31 u2:A 0
34 nand2_1_Y_020:19 nand2_1_Y_020:32 8.73806102
35 nand2_1_Y_020:32 nand2_1_Y_020:33 8.73806102
36 nand2_1_Y_020:33 nand2_1_Y_020:34 8.73806102
37 nand2_1_Y_020:34 nand2_1_Y_020:35 8.73806102
38 nand2_1_Y_020:35 nand2_1_Y_020:36 8.73806102
39 nand2_1_Y_020:36 nand2_1_Y_020:37 8.73806102
40 nand2_1_Y_020:37 nand2_1_Y_020:38 8.73806102
41 nand2_1_Y_020:38 nand2_1_Y_020:39 8.73806102
42 nand2_1_Y_020:39 nand2_1_Y_020:40 8.73806102
43 nand2_1_Y_020:40 u3:B 0
44 nand2_1_Y_020:37 nand2_1_Y_020:41 8.73806102
45 nand2_1_Y_020:41 nand2_1_Y_020:42 8.73806102
46 nand2_1_Y_020:42 nand2_1_Y_020:43 8.73806102
47 nand2_1_Y_020:43 u4:B 0
48 nand2_1_Y_020:13 nand2_1_Y_020:44 8.73806102
49 nand2_1_Y_020:44 nand2_1_Y_020:45 8.73806102
50 nand2_1_Y_020:45 nand2_1_Y_020:46 8.73806102
51 nand2_1_Y_020:46 nand2_1_Y_020:47 8.73806102
52 nand2_1_Y_020:47 nand2_1_Y_020:48 8.73806102
53 nand2_1_Y_020:48 nand2_1_Y_020:49 8.73806102
54 nand2_1_Y_020:49 nand2_1_Y_020:50 8.73806102
55 nand2_1_Y_020:50 nand2_1_Y_020:51 8.73806102
56 nand2_1_Y_020:51 nand2_1_Y_020:52 8.73806102
57 nand2_1_Y_020:52 nand2_1_Y_020:53 8.73806102
58 nand2_1_Y_020:53 nand2_1_Y_020:54 8.73806102
59 nand2_1_Y_020:54 nand2_1_Y_020:55 8.73806102
60 nand2_1_Y_020:55 nand2_1_Y_020:56 8.73806102
61 nand2_1_Y_020:56 nand2_1_Y_020:57 8.73806102
62 nand2_1_Y_020:57 nand2_1_Y_020:58 8.73806102
63 nand2_1_Y_020:58 u5:B 0
64 nand2_1_Y_020:55 nand2_1_Y_020:59 8.73806102
65 nand2_1_Y_020:59 nand2_1_Y_020:60 8.73806102
66 nand2_1_Y_020:60 nand2_1_Y_020:61 8.73806102
67 nand2_1_Y_020:61 u6:A 0
68 nand2_1_Y_020:49 nand2_1_Y_020:62 8.73806102
69 nand2_1_Y_020:62 nand2_1_Y_020:63 8.73806102
70 nand2_1_Y_020:63 nand2_1_Y_020:64 8.73806102
71 nand2_1_Y_020:64 nand2_1_Y_020:65 8.73806102
72 nand2_1_Y_020:65 nand2_1_Y_020:66 8.73806102
73 nand2_1_Y_020:66 nand2_1_Y_020:67 8.73806102
74 nand2_1_Y_020:67 nand2_1_Y_020:68 8.73806102
75 nand2_1_Y_020:68 nand2_1_Y_020:69 8.73806102
76 nand2_1_Y_020:69 nand2_1_Y_020:70 8.73806102
77 nand2_1_Y_020:70 u7:B 0
78 nand2_1_Y_020:67 nand2_1_Y_020:71 8.73806102
79 nand2_1_Y_020:71 nand2_1_Y_020:72 8.73806102
80 nand2_1_Y_020:72 nand2_1_Y_020:73 8.73806102
81 nand2_1_Y_020:73 u8:A 0
*END
