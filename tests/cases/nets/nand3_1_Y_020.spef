// Written by abceff nets -seed 1
// Case net nand3_1_Y_020: nand3_1 Y driving a star of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_020"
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

*D_NET nand3_1_Y_020 61.3217609
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand3_1_Y_020:1 1.70338225
2 nand3_1_Y_020:2 0.851691123
3 nand3_1_Y_020:3 0.851691123
4 nand3_1_Y_020:4 0.851691123
5 nand3_1_Y_020:5 0.851691123
6 nand3_1_Y_020:6 0.851691123
7 nand3_1_Y_020:7 0.851691123
8 nand3_1_Y_020:8 0.851691123
9 nand3_1_Y_020:9 0.851691123
10 nand3_1_Y_020:10 0.851691123
11 nand3_1_Y_020:11 0.851691123
12 nand3_1_Y_020:12 0.851691123
13 nand3_1_Y_020:13 0.851691123
14 nand3_1_Y_020:14 0.851691123
15 nand3_1_Y_020:15 0.851691123
16 nand3_1_Y_020:16 0.851691123
17 nand3_1_Y_020:17 0.851691123
18 nand3_1_Y_020:18 0.851691123
19 nand3_1_Y_020:19 0.425845562
20 nand3_1_Y_020:20 0.851691123
21 nand3_1_Y_020:21 0.851691123
22 nand3_1_Y_020:22 0.851691123
23 nand3_1_Y_020:23 0.851691123
24 nand3_1_Y_020:24 0.851691123
25 nand3_1_Y_020:25 0.851691123
26 nand3_1_Y_020:26 0.851691123
27 nand3_1_Y_020:27 0.851691123
28 nand3_1_Y_020:28 0.851691123
29 nand3_1_Y_020:29 0.851691123
30 nand3_1_Y_020:30 0.851691123
31 nand3_1_Y_020:31 0.851691123
32 nand3_1_Y_020:32 0.851691123
33 nand3_1_Y_020:33 0.851691123
34 nand3_1_Y_020:34 0.851691123
35 nand3_1_Y_020:35 0.851691123
36 nand3_1_Y_020:36 0.851691123
37 nand3_1_Y_020:37 0.425845562
38 nand3_1_Y_020:38 0.851691123
39 nand3_1_Y_020:39 0.851691123
40 nand3_1_Y_020:40 0.851691123
41 nand3_1_Y_020:41 0.851691123
42 nand3_1_Y_020:42 0.851691123
43 nand3_1_Y_020:43 0.851691123
44 nand3_1_Y_020:44 0.851691123
45 nand3_1_Y_020:45 0.851691123
46 nand3_1_Y_020:46 0.851691123
47 nand3_1_Y_020:47 0.851691123
48 nand3_1_Y_020:48 0.851691123
49 nand3_1_Y_020:49 0.851691123
50 nand3_1_Y_020:50 0.851691123
51 nand3_1_Y_020:51 0.851691123
52 nand3_1_Y_020:52 0.851691123
53 nand3_1_Y_020:53 0.851691123
54 nand3_1_Y_020:54 0.851691123
55 nand3_1_Y_020:55 0.425845562
56 nand3_1_Y_020:56 0.851691123
57 nand3_1_Y_020:57 0.851691123
58 nand3_1_Y_020:58 0.851691123
59 nand3_1_Y_020:59 0.851691123
60 nand3_1_Y_020:60 0.851691123
61 nand3_1_Y_020:61 0.851691123
62 nand3_1_Y_020:62 0.851691123
63 nand3_1_Y_020:63 0.851691123
64 nand3_1_Y_020:64 0.851691123
65 nand3_1_Y_020:65 0.851691123
66 nand3_1_Y_020:66 0.851691123
67 nand3_1_Y_020:67 0.851691123
68 nand3_1_Y_020:68 0.851691123
69 nand3_1_Y_020:69 0.851691123
70 nand3_1_Y_020:70 0.851691123
71 nand3_1_Y_020:71 0.851691123
72 nand3_1_Y_020:72 0.851691123
73 nand3_1_Y_020:73 0.425845562
*RES
1 u0:Y nand3_1_Y_020:1 0
2 nand3_1_Y_020:1 nand3_1_Y_020:2 731.364875
3 nand3_1_Y_020:2 nand3_1_Y_020:3 731.364875
4 nand3_1_Y_020:3 nand3_1_Y_020:4 731.364875
5 nand3_1_Y_020:4 nand3_1_Y_020:5 731.364875
6 nand3_1_Y_020:5 nand3_1_Y_020:6 731.364875
7 nand3_1_Y_020:6 nand3_1_Y_020:7 731.364875
8 nand3_1_Y_020:7 nand3_1_Y_020:8 731.364875
9 nand3_1_Y_020:8 nand3_1_Y_020:9 731.364875
10 nand3_1_Y_020:9 nand3_1_Y_020:10 731.364875
11 nand3_1_Y_020:10 nand3_1_Y_020:11 731.364875
12 nand3_1_Y_020:11 nand3_1_Y_020:12 731.364875
13 nand3_1_Y_020:12 nand3_1_Y_020:13 731.364875
14 nand3_1_Y_020:13 nand3_1_Y_020:14 731.364875
15 nand3_1_Y_020:14 nand3_1_Y_020:15 731.364875
16 nand3_1_Y_020:15 nand3_1_Y_020:16 731.364875
17 nand3_1_Y_020:16 nand3_1_Y_020:17 731.364875
18 nand3_1_Y_020:17 nand3_1_Y_020:18 731.364875
19 nand3_1_Y_020:18 nand3_1_Y_020:19 731.364875
20 nand3_1_Y_020:19 u1:A 0
21 nand3_1_Y_020:1 nand3_1_Y_020:20 731.364875
22 nand3_1_Y_020:20 nand3_1_Y_020:21 731.364875
23 nand3_1_Y_020:21 nand3_1_Y_020:22 731.364875
24 nand3_1_Y_020:22 nand3_1_Y_020:23 731.364875
25 nand3_1_Y_020:23 nand3_1_Y_020:24 731.364875
26 nand3_1_Y_020:24 nand3_1_Y_020:25 731.364875
27 nand3_1_Y_020:25 nand3_1_Y_020:26 731.364875
28 nand3_1_Y_020:26 nand3_1_Y_020:27 731.364875
29 nand3_1_Y_020:27 nand3_1_Y_020:28 731.364875
30 nand3_1_Y_020:28 nand3_1_Y_020:29 731.364875
31 nand3_1_Y_020:29 nand3_1_Y_020:30 731.364875
32 nand3_1_Y_020:30 nand3_1_Y_020:31 731.364875
33 nand3_1_Y_020:31 nand3_1_Y_020:32 731.364875
34 nand3_1_Y_020:32 nand3_1_Y_020:33 731.364875
35 nand3_1_Y_020:33 nand3_1_Y_020:34 731.364875
36 nand3_1_Y_020:34 nand3_1_Y_020:35 731.364875
37 nand3_1_Y_020:35 nand3_1_Y_020:36 731.364875
38 nand3_1_Y_020:36 nand3_1_Y_020:37 731.364875
39 nand3_1_Y_020:37 u2:A 0
40 nand3_1_Y_020:1 nand3_1_Y_020:38 731.364875
41 nand3_1_Y_020:38 nand3_1_Y_020:39 731.364875
42 nand3_1_Y_020:39 nand3_1_Y_020:40 731.364875
43 nand3_1_Y_020:40 nand3_1_Y_020:41 731.364875
44 nand3_1_Y_020:41 nand3_1_Y_020:42 731.364875
45 nand3_1_Y_020:42 nand3_1_Y_020:43 731.364875
46 nand3_1_Y_020:43 nand3_1_Y_020:44 731.364875
47 nand3_1_Y_020:44 nand3_1_Y_020:45 731.364875
48 nand3_1_Y_020:45 nand3_1_Y_020:46 731.364875
49 nand3_1_Y_020:46 nand3_1_Y_020:47 731.364875
50 nand3_1_Y_020:47 nand3_1_Y_020:48 731.364875
51 nand3_1_Y_020:48 nand3_1_Y_020:49 731.364875
52 nand3_1_Y_020:49 nand3_1_Y_020:50 731.364875
53 nand3_1_Y_020:50 nand3_1_Y_020:51 731.364875
54 nand3_1_Y_020:51 nand3_1_Y_020:52 731.364875
55 nand3_1_Y_020:52 nand3_1_Y_020:53 731.364875
56 nand3_1_Y_020:53 nand3_1_Y_020:54 731.364875
57 nand3_1_Y_020:54 nand3_1_Y_020:55 731.364875
58 nand3_1_Y_020:55 u3:B 0
59 nand3_1_Y_020:1 nand3_1_Y_020:56 731.364875
60 nand3_1_Y_020:56 nand3_1_Y_020:57 731.364875
61 nand3_1_Y_020:57 nand3_1_Y_020:58 731.364875
62 nand3_1_Y_020:58 nand3_1_Y_020:59 731.364875
63 nand3_1_Y_020:59 nand3_1_Y_020:60 731.364875
64 nand3_1_Y_020:60 nand3_1_Y_020:61 731.364875
65 nand3_1_Y_020:61 nand3_1_Y_020:62 731.364875
66 nand3_1_Y_020:62 nand3_1_Y_020:63 731.364875
67 nand3_1_Y_020:63 nand3_1_Y_020:64 731.364875
68 nand3_1_Y_020:64 nand3_1_Y_020:65 731.364875
69 nand3_1_Y_020:65 nand3_1_Y_020:66 731.364875
70 nand3_1_Y_020:66 nand3_1_Y_020:67 731.364875
71 nand3_1_Y_020:67 nand3_1_Y_020:68 731.364875
72 nand3_1_Y_020:68 nand3_1_Y_020:69 731.364875
73 nand3_1_Y_020:69 nand3_1_Y_020:70 731.364875
74 nand3_1_Y_020:70 nand3_1_Y_020:71 731.364875
75 nand3_1_Y_020:71 nand3_1_Y_020:72 731.364875
76 nand3_1_Y_020:72 nand3_1_Y_020:73 731.364875
77 nand3_1_Y_020:73 u4:A 0
*END
