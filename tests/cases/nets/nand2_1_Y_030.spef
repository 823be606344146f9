// Written by abceff nets -seed 1
// Case net nand2_1_Y_030: nand2_1 Y driving a chain of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_030"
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

*D_NET nand2_1_Y_030 56.7517556
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand2_1_Y_030:1 0.394109414
2 nand2_1_Y_030:2 0.788218828
3 nand2_1_Y_030:3 0.788218828
4 nand2_1_Y_030:4 0.788218828
5 nand2_1_Y_030:5 0.788218828
6 nand2_1_Y_030:6 0.788218828
7 nand2_1_Y_030:7 0.788218828
8 nand2_1_Y_030:8 0.788218828
9 nand2_1_Y_030:9 0.788218828
10 nand2_1_Y_030:10 0.788218828
11 nand2_1_Y_030:11 0.788218828
12 nand2_1_Y_030:12 0.788218828
13 nand2_1_Y_030:13 0.788218828
14 nand2_1_Y_030:14 0.788218828
15 nand2_1_Y_030:15 0.788218828
16 nand2_1_Y_030:16 0.788218828
17 nand2_1_Y_030:17 0.788218828
18 nand2_1_Y_030:18 0.788218828
19 nand2_1_Y_030:19 0.788218828
20 nand2_1_Y_030:20 0.788218828
21 nand2_1_Y_030:21 0.788218828
22 nand2_1_Y_030:22 0.788218828
23 nand2_1_Y_030:23 0.788218828
24 nand2_1_Y_030:24 0.788218828
25 nand2_1_Y_030:25 0.788218828
26 nand2_1_Y_030:26 0.788218828
27 nand2_1_Y_030:27 0.788218828
28 nand2_1_Y_030:28 0.788218828
29 nand2_1_Y_030:29 0.788218828
30 nand2_1_Y_030:30 0.788218828
31 nand2_1_Y_030:31 0.788218828
32 nand2_1_Y_030:32 0.788218828
33 nand2_1_Y_030:33 0.788218828
34 nand2_1_Y_030:34 0.788218828
35 nand2_1_Y_030:35 0.788218828
36 nand2_1_Y_030:36 0.788218828
37 nand2_1_Y_030:37 0.788218828
38 nand2_1_Y_030:38 0.788218828
39 nand2_1_Y_030:39 0.788218828
40 nand2_1_Y_030:40 0.788218828
41 nand2_1_Y_030:41 0.788218828
42 nand2_1_Y_030:42 0.788218828
43 nand2_1_Y_030:43 0.788218828
44 nand2_1_Y_030:44 0.788218828
45 nand2_1_Y_030:45 0.788218828
46 nand2_1_Y_030:46 0.788218828
47 nand2_1_Y_030:47 0.788218828
48 nand2_1_Y_030:48 0.788218828
49 nand2_1_Y_030:49 0.788218828
50 nand2_1_Y_030:50 0.788218828
51 nand2_1_Y_030:51 0.788218828
52 nand2_1_Y_030:52 0.788218828
53 nand2_1_Y_030:53 0.788218828
54 nand2_1_Y_030:54 0.788218828
55 nand2_1_Y_030:55 0.788218828
56 nand2_1_Y_030:56 0.788218828
57 nand2_1_Y_030:57 0.788218828
58 nand2_1_Y_030:58 0.788218828
59 nand2_1_Y_030:59 0.788218828
60 nand2_1_Y_030:60 0.788218828
61 nand2_1_Y_030:61 0.788218828
62 nand2_1_Y_030:62 0.788218828
63 nand2_1_Y_030:63 0.788218828
64 nand2_1_Y_030:64 0.788218828
65 nand2_1_Y_030:65 0.788218828
66 nand2_1_Y_030:66 0.788218828
67 nand2_1_Y_030:67 0.788218828
68 nand2_1_Y_030:68 0.788218828
69 nand2_1_Y_030:69 0.788218828
70 nand2_1_Y_030:70 0.788218828
71 nand2_1_Y_030:71 0.788218828
72 nand2_1_Y_030:72 0.788218828
73 nand2_1_Y_030:73 0.394109414
*RES
1 u0:Y nand2_1_Y_030:1 0
2 nand2_1_Y_030:1 nand2_1_Y_030:2 676.859895
3 nand2_1_Y_030:2 nand2_1_Y_030:3 676.859895
4 nand2_1_Y_030:3 nand2_1_Y_030:4 676.859895
5 nand2_1_Y_030:4 nand2_1_Y_030:5 676.859895
6 nand2_1_Y_030:5 nand2_1_Y_030:6 676.859895
7 nand2_1_Y_030:6 nand2_1_Y_030:7 676.859895
8 nand2_1_Y_030:7 nand2_1_Y_030:8 676.859895
9 nand2_1_Y_030:8 nand2_1_Y_030:9 676.859895
10 nand2_1_Y_030:9 nand2_1_Y_030:10 676.859895
11 nand2_1_Y_030:10 u1:B 0
12 nand2_1_Y_030:10 nand2_1_Y_030:11 676.859895
13 nand2_1_Y_030:11 nand2_1_Y_030:12 676.859895
14 nand2_1_Y_030:12 nand2_1_Y_030:13 676.859895
15 nand2_1_Y_030:13 nand2_1_Y_030:14 676.859895
16 nand2_1_Y_030:14 nand2_1_Y_030:15 676.859895
17 nand2_1_Y_030:15 nand2_1_Y_030:16 676.859895
18 nand2_1_Y_030:16 nand2_1_Y_030:17 676.859895
19 nand2_1_Y_030:17 nand2_1_Y_030:18 676.859895
20 nand2_1_Y_030:18 nand2_1_Y_030:19 676.859895
21 nand2_1_Y_030:19 u2:A 0
22 nand2_1_Y_030:19 nand2_1_Y_030:20 676.859895
23 nand2_1_Y_030:20 nand2_1_Y_030:21 676.859895
24 nand2_1_Y_030:21 nand2_1_Y_030:22 676.859895
25 nand2_1_Y_030:22 nand2_1_Y_030:23 676.859895
26 nand2_1_Y_030:23 nand2_1_Y_030:24 676.859895
27 nand2_1_Y_030:24 nand2_1_Y_030:25 676.859895
28 nand2_1_Y_030:25 nand2_1_Y_030:26 676.859895
29 nand2_1_Y_030:26 nand2_1_Y_030:27 676.859895
30 nand2_1_Y_030:27 nand2_1_Y_030:28 676.859895
31 nand2_1_Y_030:28 u3:A 0
32 nand2_1_Y_030:28 nand2_1_Y_030:29 676.859895
33 nand2_1_Y_030:29 nand2_1_Y_030:30 676.859895
34 nand2_1_Y_030:30 nand2_1_Y_030:31 676.859895
35 nand2_1_Y_030:31 nand2_1_Y_030:32 676.859895
36 nand2_1_Y_030:32 nand2_1_Y_030:33 676.859895
37 nand2_1_Y_030:33 nand2_1_Y_030:34 676.859895
38 nand2_1_Y_030:34 nand2_1_Y_030:35 676.859895
39 nand2_1_Y_030:35 nand2_1_Y_030:36 676.859895
40 nand2_1_Y_030:36 nand2_1_Y_030:37 676.859895
41 nand2_1_Y_030:37 u4:A 0
42 nand2_1_Y_030:37 nand2_1_Y_030:38 676.859895
43 nand2_1_Y_030:38 nand2_1_Y_030:39 676.859895
44 nand2_1_Y_030:39 nand2_1_Y_030:40 676.859895
45 nand2_1_Y_030:40 nand2_1_Y_030:41 676.859895
46 nand2_1_Y_030:41 nand2_1_Y_030:42 676.859895
47 nand2_1_Y_030:42 nand2_1_Y_030:43 676.859895
48 nand2_1_Y_030:43 nand2_1_Y_030:44 676.859895
49 nand2_1_Y_030:44 nand2_1_Y_030:45 676.859895
50 nand2_1_Y_030:45 nand2_1_Y_030:46 676.859895
51 nand2_1_Y_030:46 u5:A 0
52 nand2_1_Y_030:46 nand2_1_Y_030:47 676.859895
53 nand2_1_Y_030:47 nand2_1_Y_030:48 676.859895
54 nand2_1_Y_030:48 nand2_1_Y_030:49 676.859895
55 nand2_1_Y_030:49 nand2_1_Y_030:50 676.859895
56 nand2_1_Y_030:50 nand2_1_Y_030:51 676.859895
57 nand2_1_Y_030:51 nand2_1_Y_030:52 676.859895
58 nand2_1_Y_030:52 nand2_1_Y_030:53 676.859895
59 nand2_1_Y_030:53 nand2_1_Y_030:54 676.859895
60 nand2_1_Y_030:54 nand2_1_Y_030:55 676.859895
61 nand2_1_Y_030:55 u6:B 0
62 nand2_1_Y_030:55 nand2_1_Y_030:56 676.859895
63 nand2_1_Y_030:56 nand2_1_Y_030:57 676.859895
64 nand2_1_Y_030:57 nand2_1_Y_030:58 676.859895
65 nand2_1_Y_030:58 nand2_1_Y_030:59 676.859895
66 nand2_1_Y_030:59 nand2_1_Y_030:60 676.859895
67 nand2_1_Y_030:60 nand2_1_Y_030:61 676.859895
68 nand2_1_Y_030:61 nand2_1_Y_030:62 676.859895
69 nand2_1_Y_030:62 nand2_1_Y_030:63 676.859895
70 nand2_1_Y_030:63 nand2_1_Y_030:64 676.859895
71 nand2_1_Y_030:64 u7:B 0
72 nand2_1_Y_030:64 nand2_1_Y_030:65 676.859895
73 nand2_1_Y_030:65 nand2_1_Y_030:66 676.859895
74 nand2_1_Y_030:66 nand2_1_Y_030:67 676.859895
75 nand2_1_Y_030:67 nand2_1_Y_030:68 676.859895
76 nand2_1_Y_030:68 nand2_1_Y_030:69 676.859895
77 nand2_1_Y_030:69 nand2_1_Y_030:70 676.859895
78 nand2_1_Y_030:70 nand2_1_Y_030:71 676.859895
79 nand2_1_Y_030:71 nand2_1_Y_030:72 676.859895
80 nand2_1_Y_030:72 nand2_1_Y_030:73 676.859895
81 nand2_1_Y_030:73 u8:A 0
*END
