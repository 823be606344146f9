// Written by abceff nets -seed 1
// Case net nand2_1_Y_025: nand2_1 Y driving a chain of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_025"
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

*D_NET nand2_1_Y_025 62.5214599
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand2_1_Y_025:1 0.434176805
2 nand2_1_Y_025:2 0.868353609
3 nand2_1_Y_025:3 0.868353609
4 nand2_1_Y_025:4 0.868353609
5 nand2_1_Y_025:5 0.868353609
6 nand2_1_Y_025:6 0.868353609
7 nand2_1_Y_025:7 0.868353609
8 nand2_1_Y_025:8 0.868353609
9 nand2_1_Y_025:9 0.868353609
10 nand2_1_Y_025:10 0.868353609
11 nand2_1_Y_025:11 0.868353609
12 nand2_1_Y_025:12 0.868353609
13 nand2_1_Y_025:13 0.868353609
14 nand2_1_Y_025:14 0.868353609
15 nand2_1_Y_025:15 0.868353609
16 nand2_1_Y_025:16 0.868353609
17 nand2_1_Y_025:17 0.868353609
18 nand2_1_Y_025:18 0.868353609
19 nand2_1_Y_025:19 0.868353609
20 nand2_1_Y_025:20 0.868353609
21 nand2_1_Y_025:21 0.868353609
22 nand2_1_Y_025:22 0.868353609
23 nand2_1_Y_025:23 0.868353609
24 nand2_1_Y_025:24 0.868353609
25 nand2_1_Y_025:25 0.868353609
26 nand2_1_Y_025:26 0.868353609
27 nand2_1_Y_025:27 0.868353609
28 nand2_1_Y_025:28 0.868353609
29 nand2_1_Y_025:29 0.868353609
30 nand2_1_Y_025:30 0.868353609
31 nand2_1_Y_025:31 0.868353609
32 nand2_1_Y_025:32 0.868353609
33 nand2_1_Y_025:33 0.868353609
34 nand2_1_Y_025:34 0.868353609
35 nand2_1_Y_025:35 0.868353609
36 nand2_1_Y_025:36 0.868353609
37 nand2_1_Y_025:37 0.868353609
38 nand2_1_Y_025:38 0.868353609
39 nand2_1_Y_025:39 0.868353609
40 nand2_1_Y_025:40 0.868353609
41 nand2_1_Y_025:41 0.868353609
42 nand2_1_Y_025:42 0.868353609
43 nand2_1_Y_025:43 0.868353609
44 nand2_1_Y_025:44 0.868353609
45 nand2_1_Y_025:45 0.868353609
46 nand2_1_Y_025:46 0.868353609
47 nand2_1_Y_025:47 0.868353609
48 nand2_1_Y_025:48 0.868353609
49 nand2_1_Y_025:49 0.868353609
50 nand2_1_Y_025:50 0.868353609
51 nand2_1_Y_025:51 0.868353609
52 nand2_1_Y_025:52 0.868353609
53 nand2_1_Y_025:53 0.868353609
54 nand2_1_Y_025:54 0.868353609
55 nand2_1_Y_025:55 0.868353609
56 nand2_1_Y_025:56 0.868353609
57 nand2_1_Y_025:57 0.868353609
58 nand2_1_Y_025:58 0.868353609
59 nand2_1_Y_025:59 0.868353609
60 nand2_1_Y_025:60 0.868353609
61 nand2_1_Y_025:61 0.868353609
62 nand2_1_Y_025:62 0.868353609
63 nand2_1_Y_025:63 0.868353609
64 nand2_1_Y_025:64 0.868353609
65 nand2_1_Y_025:65 0.868353609
66 nand2_1_Y_025:66 0.868353609
67 nand2_1_Y_025:67 0.868353609
68 nand2_1_Y_025:68 0.868353609
69 nand2_1_Y_025:69 0.868353609
70 nand2_1_Y_025:70 0.868353609
71 nand2_1_Y_025:71 0.868353609
72 nand2_1_Y_025:72 0.868353609
73 nand2_1_Y_025:73 0.434176805
*RES
1 u0:Y nand2_1_Y_025:1 0
2 nand2_1_Y_025:1 nand2_1_Y_025:2 745.673298
3 nand2_1_Y_025:2 nand2_1_Y_025:3 745.673298
4 nand2_1_Y_025:3 nand2_1_Y_025:4 745.673298
5 nand2_1_Y_025:4 nand2_1_Y_025:5 745.673298
6 nand2_1_Y_025:5 nand2_1_Y_025:6 745.673298
7 nand2_1_Y_025:6 nand2_1_Y_025:7 745.673298
8 nand2_1_Y_025:7 nand2_1_Y_025:8 745.673298
9 nand2_1_Y_025:8 nand2_1_Y_025:9 745.673298
10 nand2_1_Y_025:9 nand2_1_Y_025:10 745.673298
11 nand2_1_Y_025:10 nand2_1_Y_025:11 745.673298
12 nand2_1_Y_025:11 nand2_1_Y_025:12 745.673298
13 nand2_1_Y_025:12 nand2_1_Y_025:13 745.673298
14 nand2_1_Y_025:13 nand2_1_Y_025:14 745.673298
15 nand2_1_Y_025:14 nand2_1_Y_025:15 745.673298
16 nand2_1_Y_025:15 nand2_1_Y_025:16 745.673298
17 nand2_1_Y_025:16 nand2_1_Y_025:17 745.673298
18 nand2_1_Y_025:17 nand2_1_Y_025:18 745.673298
19 nand2_1_Y_025:18 nand2_1_Y_025:19 745.673298
20 nand2_1_Y_025:19 u1:B 0
21 nand2_1_Y_025:19 nand2_1_Y_025:20 745.673298
22 nand2_1_Y_025:20 nand2_1_Y_025:21 745.673298
23 nand2_1_Y_025:21 nand2_1_Y_025:22 745.673298
24 nand2_1_Y_025:22 nand2_1_Y_025:23 745.673298
25 nand2_1_Y_025:23 nand2_1_Y_025:24 745.673298
26 nand2_1_Y_025:24 nand2_1_Y_025:25 745.673298
27 nand2_1_Y_025:25 nand2_1_Y_025:26 745.673298
28 nand2_1_Y_025:26 nand2_1_Y_025:27 745.673298
29 nand2_1_Y_025:27 nand2_1_Y_025:28 745.673298
30 nand2_1_Y_025:28 nand2_1_Y_025:29 745.673298
31 nand2_1_Y_025:29 nand2_1_Y_025:30 745.673298
32 nand2_1_Y_025:30 nand2_1_Y_025:31 745.673298
33 nand2_1_Y_025:31 nand2_1_Y_025:32 745.673298
34 nand2_1_Y_025:32 nand2_1_Y_025:33 745.673298
35 nand2_1_Y_025:33 nand2_1_Y_025:34 745.673298
36 nand2_1_Y_025:34 nand2_1_Y_025:35 745.673298
37 nand2_1_Y_025:35 nand2_1_Y_025:36 745.673298
38 nand2_1_Y_025:36 nand2_1_Y_025:37 745.673298
39 nand2_1_Y_025:37 u2:B 0
40 nand2_1_Y_025:37 nand2_1_Y_025:38 745.673298
41 nand2_1_Y_025:38 nand2_1_Y_025:39 745.673298
42 nand2_1_Y_025:39 nand2_1_Y_025:40 745.673298
43 nand2_1_Y_025:40 nand2_1_Y_025:41 745.673298
44 nand2_1_Y_025:41 nand2_1_Y_025:42 745.673298
45 nand2_1_Y_025:42 nand2_1_Y_025:43 745.673298
46 nand2_1_Y_025:43 nand2_1_Y_025:44 745.673298
47 nand2_1_Y_025:44 nand2_1_Y_025:45 745.673298
48 nand2_1_Y_025:45 nand2_1_Y_025:46 745.673298
49 nand2_1_Y_025:46 nand2_1_Y_025:47 745.673298
50 nand2_1_Y_025:47 nand2_1_Y_025:48 745.673298
51 nand2_1_Y_025:48 nand2_1_Y_025:49 745.673298
52 nand2_1_Y_025:49 nand2_1_Y_025:50 745.673298
53 nand2_1_Y_025:50 nand2_1_Y_025:51 745.673298
54 nand2_1_Y_025:51 nand2_1_Y_025:52 745.673298
55 nand2_1_Y_025:52 nand2_1_Y_025:53 745.673298
56 nand2_1_Y_025:53 nand2_1_Y_025:54 745.673298
57 nand2_1_Y_025:54 nand2_1_Y_025:55 745.673298
58 nand2_1_Y_025:55 u3:B 0
59 nand2_1_Y_025:55 nand2_1_Y_025:56 745.673298
60 nand2_1_Y_025:56 nand2_1_Y_025:57 745.673298
61 nand2_1_Y_025:57 nand2_1_Y_025:58 745.673298
62 nand2_1_Y_025:58 nand2_1_Y_025:59 745.673298
63 nand2_1_Y_025:59 nand2_1_Y_025:60 745.673298
64 nand2_1_Y_025:60 nand2_1_Y_025:61 745.673298
65 nand2_1_Y_025:61 nand2_1_Y_025:62 745.673298
66 nand2_1_Y_025:62 nand2_1_Y_025:63 745.673298
67 nand2_1_Y_025:63 nand2_1_Y_025:64 745.673298
68 nand2_1_Y_025:64 nand2_1_Y_025:65 745.673298
69 nand2_1_Y_025:65 nand2_1_Y_025:66 745.673298
70 nand2_1_Y_025:66 nand2_1_Y_025:67 745.673298
71 nand2_1_Y_025:67 nand2_1_Y_025:68 745.673298
72 nand2_1_Y_025:68 nand2_1_Y_025:69 745.673298
73 nand2_1_Y_025:69 nand2_1_Y_025:70 745.673298
74 nand2_1_Y_025:70 nand2_1_Y_025:71 745.673298
75 nand2_1_Y_025:71 nand2_1_Y_025:72 745.673298
76 nand2_1_Y_025:72 nand2_1_Y_025:73 745.673298
77 nand2_1_Y_025:73 u4:B 0
*END
