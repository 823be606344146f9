// Written by abceff nets -seed 1
// Case net nand2_1_Y_021: nand2_1 Y driving a star of fanout 8 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_021"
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

*D_NET nand2_1_Y_021 56.829004
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:C I *D sky130_fd_sc_hd__nand3_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__nand3_1
*CAP
1 nand2_1_Y_021:1 3.15716689
2 nand2_1_Y_021:2 0.789291722
3 nand2_1_Y_021:3 0.789291722
4 nand2_1_Y_021:4 0.789291722
5 nand2_1_Y_021:5 0.789291722
6 nand2_1_Y_021:6 0.789291722
7 nand2_1_Y_021:7 0.789291722
8 nand2_1_Y_021:8 0.789291722
9 nand2_1_Y_021:9 0.789291722
10 nand2_1_Y_021:10 0.394645861
11 nand2_1_Y_021:11 0.789291722
12 nand2_1_Y_021:12 0.789291722
13 nand2_1_Y_021:13 0.789291722
14 nand2_1_Y_021:14 0.789291722
15 nand2_1_Y_021:15 0.789291722
16 nand2_1_Y_021:16 0.789291722
17 nand2_1_Y_021:17 0.789291722
18 nand2_1_Y_021:18 0.789291722
19 nand2_1_Y_021:19 0.394645861
20 nand2_1_Y_021:20 0.789291722
21 nand2_1_Y_021:21 0.789291722
22 nand2_1_Y_021:22 0.789291722
23 nand2_1_Y_021:23 0.789291722
24 nand2_1_Y_021:24 0.789291722
25 nand2_1_Y_021:25 0.789291722
26 nand2_1_Y_021:26 0.789291722
27 nand2_1_Y_021:27 0.789291722
28 nand2_1_Y_021:28 0.394645861
29 nand2_1_Y_021:29 0.789291722
30 nand2_1_Y_021:30 0.789291722
31 nand2_1_Y_021:31 0.789291722
32 nand2_1_Y_021:32 0.789291722
33 nand2_1_Y_021:33 0.789291722
34 nand2_1_Y_021:34 0.789291722
35 nand2_1_Y_021:35 0.789291722
36 nand2_1_Y_021:36 0.789291722
37 nand2_1_Y_021:37 0.394645861
38 nand2_1_Y_021:38 0.789291722
39 nand2_1_Y_021:39 0.789291722
40 nand2_1_Y_021:40 0.789291722
41 nand2_1_Y_021:41 0.789291722
42 nand2_1_Y_021:42 0.789291722
43 nand2_1_Y_021:43 0.789291722
44 nand2_1_Y_021:44 0.789291722
45 nand2_1_Y_021:45 0.789291722
46 nand2_1_Y_021:46 0.394645861
47 nand2_1_Y_021:47 0.789291722
48 nand2_1_Y_021:48 0.789291722
49 nand2_1_Y_021:49 0.789291722
50 nand2_1_Y_021:50 0.789291722
51 nand2_1_Y_021:51 0.789291722
52 nand2_1_Y_021:52 0.789291722
53 nand2_1_Y_021:53 0.789291722
54 nand2_1_Y_021:54 0.789291722
55 nand2_1_Y_021:55 0.394645861
56 nand2_1_Y_021:56 0.789291722
57 nand2_1_Y_021:57 0.789291722
58 nand2_1_Y_021:58 0.789291722
59 nand2_1_Y_021:59 0.789291722
60 nand2_1_Y_021:60 0.789291722
61 nand2_1_Y_021:61 0.789291722
62 nand2_1_Y_021:62 0.789291722
63 nand2_1_Y_021:63 0.789291722
64 nand2_1_Y_021:64 0.394645861
65 nand2_1_Y_021:65 0.789291722
66 nand2_1_Y_021:66 0.789291722
67 nand2_1_Y_021:67 0.789291722
68 nand2_1_Y_021:68 0.789291722
69 nand2_1_Y_021:69 0.789291722
70 nand2_1_Y_021:70 0.789291722
71 nand2_1_Y_021:71 0.789291722
72 nand2_1_Y_021:72 0.789291722
73 nand2_1_Y_021:73 0.394645861
*RES
1 u0:Y nand2_1_Y_021:1 0
2 nand2_1_Y_021:1 nand2_1_Y_021:2 8.31602553
3 nand2_1_Y_021:2 nand2_1_Y_021:3 8.31602553
4 nand2_1_Y_021:3 nand2_1_Y_021:4 8.31602553
5 nand2_1_Y_021:4 nand2_1_Y_021:5 8.31602553
6 nand2_1_Y_021:5 nand2_1_Y_021:6 8.31602553
7 nand2_1_Y_021:6 nand2_1_Y_021:7 8.31602553
8 nand2_1_Y_021:7 nand2_1_Y_021:8 8.31602553
9 nand2_1_Y_021:8 nand2_1_Y_021:9 8.31602553
10 nand2_1_Y_021:9 nand2_1_Y_021:10 8.31602553
11 nand2_1_Y_021:10 u1:B 0
12 nand2_1_Y_021:1 nand2_1_Y_021:11 8.31602553
13 nand2_1_Y_021:11 nand2_1_Y_021:12 8.31602553
14 nand2_1_Y_021:12 nand2_1_Y_021:13 8.31602553
15 nand2_1_Y_021:13 nand2_1_Y_021:14 8.31602553
16 nand2_1_Y_021:14 nand2_1_Y_021:15 8.31602553
17 nand2_1_Y_021:15 nand2_1_Y_021:16 8.31602553
18 nand2_1_Y_021:16 nand2_1_Y_021:17 8.31602553
19 nand2_1_Y_021:17 nand2_1_Y_021:18 8.31602553
20 nand2_1_Y_021:18 nand2_1_Y_021:19 8.31602553
21 nand2_1_Y_021:19 u2:C 0
22 nand2_1_Y_021:1 nand2_1_Y_021:20 8.31602553
23 nand2_1_Y_021:20 nand2_1_Y_021:21 8.31602553
24 nand2_1_Y_021:21 nand2_1_Y_021:22 8.31602553
25 nand2_1_Y_021:22 nand2_1_Y_021:23 8.31602553
26 nand2_1_Y_021:23 nand2_1_Y_021:24 8.31602553
27 nand2_1_Y_021:24 nand2_1_Y_021:25 8.31602553
28 nand2_1_Y_021:25 nand2_1_Y_021:26 8.31602553
29 nand2_1_Y_021:26 nand2_1_Y_021:27 8.31602553
30 nand2_1_Y_021:27 nand2_1_Y_021:28 8.31602553
31 nand2_1_Y_021:28 u3:A 0
32 nand2_1_Y_021:1 nand2_1_Y_021:29 8.31602553
33 nand2_1_Y_021:29 nand2_1_Y_021:30 8.31602553
34 nand2_1_Y_021:30 nand2_1_Y_021:31 8.31602553
35 nand2_1_Y_021:31 nand2_1_Y_021:32 8.31602553
36 nand2_1_Y_021:32 nand2_1_Y_021:33 8.31602553
37 nand2_1_Y_021:33 nand2_1_Y_021:34 8.31602553
38 nand2_1_Y_021:34 nand2_1_Y_021:35 8.31602553
39 nand2_1_Y_021:35 nand2_1_Y_021:36 8.31602553
40 nand2_1_Y_021:36 nand2_1_Y_021:37 8.31602553
41 nand2_1_Y_021:37 u4:A 0
42 nand2_1_Y_021:1 nand2_1_Y_021:38 8.31602553
43 nand2_1_Y_021:38 nand2_1_Y_021:39 8.31602553
44 nand2_1_Y_021:39 nand2_1_Y_021:40 8.31602553
45 nand2_1_Y_021:40 nand2_1_Y_021:41 8.31602553
46 nand2_1_Y_021:41 nand2_1_Y_021:42 8.31602553
47 nand2_1_Y_021:42 nand2_1_Y_021:43 8.31602553
48 nand2_1_Y_021:43 nand2_1_Y_021:44 8.31602553
49 nand2_1_Y_021:44 nand2_1_Y_021:45 8.31602553
50 nand2_1_Y_021:45 nand2_1_Y_021:46 8.31602553
51 nand2_1_Y_021:46 u5:B 0
52 nand2_1_Y_021:1 nand2_1_Y_021:47 8.31602553
53 nand2_1_Y_021:47 nand2_1_Y_021:48 8.31602553
54 nand2_1_Y_021:48 nand2_1_Y_021:49 8.31602553
55 nand2_1_Y_021:49 nand2_1_Y_021:50 8.31602553
56 nand2_1_Y_021:50 nand2_1_Y_021:51 8.31602553
57 nand2_1_Y_021:51 nand2_1_Y_021:52 8.31602553
58 nand2_1_Y_021:52 nand2_1_Y_021:53 8.31602553
59 nand2_1_Y_021:53 nand2_1_Y_021:54 8.31602553
60 nand2_1_Y_021:54 nand2_1_Y_021:55 8.31602553
61 nand2_1_Y_021:55 u6:B 0
62 nand2_1_Y_021:1 nand2_1_Y_021:56 8.31602553
63 nand2_1_Y_021:56 nand2_1_Y_021:57 8.31602553
64 nand2_1_Y_021:57 nand2_1_Y_021:58 8.31602553
65 nand2_1_Y_021:58 nand2_1_Y_021:59 8.31602553
66 nand2_1_Y_021:59 nand2_1_Y_021:60 8.31602553
67 nand2_1_Y_021:60 nand2_1_Y_021:61 8.31602553
68 nand2_1_Y_021:61 nand2_1_Y_021:62 8.31602553
69 nand2_1_Y_021:62 nand2_1_Y_021:63 8.31602553
70 nand2_1_Y_021:63 nand2_1_Y_021:64 8.31602553
71 nand2_1_Y_021:64 u7:A 0
72 nand2_1_Y_021:1 nand2_1_Y_021:65 8.31602553
73 nand2_1_Y_021:65 nand2_1_Y_021:66 8.31602553
74 nand2_1_Y_021:66 nand2_1_Y_021:67 8.31602553
75 nand2_1_Y_021:67 nand2_1_Y_021:68 8.31602553
76 nand2_1_Y_021:68 nand2_1_Y_021:69 8.31602553
77 nand2_1_Y_021:69 nand2_1_Y_021:70 8.31602553
78 nand2_1_Y_021:70 nand2_1_Y_021:71 8.31602553
79 nand2_1_Y_021:71 nand2_1_Y_021:72 8.31602553
80 nand2_1_Y_021:72 nand2_1_Y_021:73 8.31602553
81 nand2_1_Y_021:73 u8:B 0
*END
