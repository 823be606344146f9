// Written by abceff nets -seed 1
// Case net a221oi_2_Y_022: a221oi_2 Y driving a star of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_022"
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

*D_NET a221oi_2_Y_022 61.3442412
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 a221oi_2_Y_022:1 1.7040067
2 a221oi_2_Y_022:2 0.85200335
3 a221oi_2_Y_022:3 0.85200335
4 a221oi_2_Y_022:4 0.85200335
5 a221oi_2_Y_022:5 0.85200335
6 a221oi_2_Y_022:6 0.85200335
7 a221oi_2_Y_022:7 0.85200335
8 a221oi_2_Y_022:8 0.85200335
9 a221oi_2_Y_022:9 0.85200335
10 a221oi_2_Y_022:10 0.85200335
11 a221oi_2_Y_022:11 0.85200335
12 a221oi_2_Y_022:12 0.85200335
13 a221oi_2_Y_022:13 0.85200335
14 a221oi_2_Y_022:14 0.85200335
15 a221oi_2_Y_022:15 0.85200335
16 a221oi_2_Y_022:16 0.85200335
17 a221oi_2_Y_022:17 0.85200335
18 a221oi_2_Y_022:18 0.85200335
19 a221oi_2_Y_022:19 0.426001675
20 a221oi_2_Y_022:20 0.85200335
21 a221oi_2_Y_022:21 0.85200335
22 a221oi_2_Y_022:22 0.85200335
23 a221oi_2_Y_022:23 0.85200335
24 a221oi_2_Y_022:24 0.85200335
25 a221oi_2_Y_022:25 0.85200335
26 a221oi_2_Y_022:26 0.85200335
27 a221oi_2_Y_022:27 0.85200335
28 a221oi_2_Y_022:28 0.85200335
29 a221oi_2_Y_022:29 0.85200335
30 a221oi_2_Y_022:30 0.85200335
31 a221oi_2_Y_022:31 0.85200335
32 a221oi_2_Y_022:32 0.85200335
33 a221oi_2_Y_022:33 0.85200335
34 a221oi_2_Y_022:34 0.85200335
35 a221oi_2_Y_022:35 0.85200335
36 a221oi_2_Y_022:36 0.85200335
37 a221oi_2_Y_022:37 0.426001675
38 a221oi_2_Y_022:38 0.85200335
39 a221oi_2_Y_022:39 0.85200335
40 a221oi_2_Y_022:40 0.85200335
41 a221oi_2_Y_022:41 0.85200335
42 a221oi_2_Y_022:42 0.85200335
43 a221oi_2_Y_022:43 0.85200335
44 a221oi_2_Y_022:44 0.85200335
45 a221oi_2_Y_022:45 0.85200335
46 a221oi_2_Y_022:46 0.85200335
47 a221oi_2_Y_022:47 0.85200335
48 a221oi_2_Y_022:48 0.85200335
49 a221oi_2_Y_022:49 0.85200335
50 a221oi_2_Y_022:50 0.85200335
51 a221oi_2_Y_022:51 0.85200335
52 a221oi_2_Y_022:52 0.85200335
53 a221oi_2_Y_022:53 0.85200335
54 a221oi_2_Y_022:54 0.85200335
55 a221oi_2_Y_022:55 0.426001675
56 a221oi_2_Y_022:56 0.85200335
57 a221oi_2_Y_022:57 0.85200335
58 a221oi_2_Y_022:58 0.85200335
59 a221oi_2_Y_022:59 0.85200335
60 a221oi_2_Y_022:60 0.85200335
61 a221oi_2_Y_022:61 0.85200335
62 a221oi_2_Y_022:62 0.85200335
63 a221oi_2_Y_022:63 0.85200335
64 a221oi_2_Y_022:64 0.85200335
65 a221oi_2_Y_022:65 0.85200335
66 a221oi_2_Y_022:66 0.85200335
67 a221oi_2_Y_022:67 0.85200335
68 a221oi_2_Y_022:68 0.85200335
69 a221oi_2_Y_022:69 0.85200335
70 a221oi_2_Y_022:70 0.85200335
71 a221oi_2_Y_022:71 0.85200335
72 a221oi_2_Y_022:72 0.85200335
73 a221oi_2_Y_022:73 0.426001675
*RES
1 u0:Y a221oi_2_Y_022:1 0
2 a221oi_2_Y_022:1 a221oi_2_Y_022:2 731.63299
3 a221oi_2_Y_022:2 a221oi_2_Y_022:3 731.63299
4 a221oi_2_Y_022:3 a221oi_2_Y_022:4 731.63299
5 a221oi_2_Y_022:4 a221oi_2_Y_022:5 731.63299
6 a221oi_2_Y_022:5 a221oi_2_Y_022:6 731.63299
7 a221oi_2_Y_022:6 a221oi_2_Y_022:7 731.63299
8 a221oi_2_Y_022:7 a221oi_2_Y_022:8 731.63299
9 a221oi_2_Y_022:8 a221oi_2_Y_022:9 731.63299
10 a221oi_2_Y_022:9 a221oi_2_Y_022:10 731.63299
11 a221oi_2_Y_022:10 a221oi_2_Y_022:11 731.63299
12 a221oi_2_Y_022:11 a221oi_2_Y_022:12 731.63299
13 a221oi_2_Y_022:12 a221oi_2_Y_022:13 731.63299
14 a221oi_2_Y_022:13 a221oi_2_Y_022:14 731.63299
15 a221oi_2_Y_022:14 a221oi_2_Y_022:15 731.63299
16 a221oi_2_Y_022:15 a221oi_2_Y_022:16 731.63299
17 a221oi_2_Y_022:16 a221oi_2_Y_022:17 731.63299
18 a221oi_2_Y_022:17 a221oi_2_Y_022:18 731.63299
19 a221oi_2_Y_022:18 a221oi_2_Y_022:19 731.63299
20 a221oi_2_Y_022:19 u1:A 0
21 a221oi_2_Y_022:1 a221oi_2_Y_022:20 731.63299
22 a221oi_2_Y_022:20 a221oi_2_Y_022:21 731.63299
23 a221oi_2_Y_022:21 a221oi_2_Y_022:22 731.63299
24 a221oi_2_Y_022:22 a221oi_2_Y_022:23 731.63299
25 a221oi_2_Y_022:23 a221oi_2_Y_022:24 731.63299
26 a221oi_2_Y_022:24 a221oi_2_Y_022:25 731.63299
27 a221oi_2_Y_022:25 a221oi_2_Y_022:26 731.63299
28 a221oi_2_Y_022:26 a221oi_2_Y_022:27 731.63299
29 a221oi_2_Y_022:27 a221oi_2_Y_022:28 731.63299
30 a221oi_2_Y_022:28 a221oi_2_Y_022:29 731.63299
31 a221oi_2_Y_022:29 a221oi_2_Y_022:30 731.63299
32 a221oi_2_Y_022:30 a221oi_2_Y_022:31 731.63299
33 a221oi_2_Y_022:31 a221oi_2_Y_022:32 731.63299
34 a221oi_2_Y_022:32 a221oi_2_Y_022:33 731.63299
35 a221oi_2_Y_022:33 a221oi_2_Y_022:34 731.63299
36 a221oi_2_Y_022:34 a221oi_2_Y_022:35 731.63299
37 a221oi_2_Y_022:35 a221oi_2_Y_022:36 731.63299
38 a221oi_2_Y_022:36 a221oi_2_Y_022:37 731.63299
39 a221oi_2_Y_022:37 u2:B 0
40 a221oi_2_Y_022:1 a221oi_2_Y_022:38 731.63299
41 a221oi_2_Y_022:38 a221oi_2_Y_022:39 731.63299
42 a221oi_2_Y_022:39 a221oi_2_Y_022:40 731.63299
43 a221oi_2_Y_022:40 a221oi_2_Y_022:41 731.63299
44 a221oi_2_Y_022:41 a221oi_2_Y_022:42 731.63299
45 a221oi_2_Y_022:42 a221oi_2_Y_022:43 731.63299
46 a221oi_2_Y_022:43 a221oi_2_Y_022:44 731.63299
47 a221oi_2_Y_022:44 a221oi_2_Y_022:45 731.63299
48 a221oi_2_Y_022:45 a221oi_2_Y_022:46 731.63299
49 a221oi_2_Y_022:46 a221oi_2_Y_022:47 731.63299
50 a221oi_2_Y_022:47 a221oi_2_Y_022:48 731.63299
51 a221oi_2_Y_022:48 a221oi_2_Y_022:49 731.63299
52 a221oi_2_Y_022:49 a221oi_2_Y_022:50 731.63299
53 a221oi_2_Y_022:50 a221oi_2_Y_022:51 731.63299
54 a221oi_2_Y_022:51 a221oi_2_Y_022:52 731.63299
55 a221oi_2_Y_022:52 a221oi_2_Y_022:53 731.63299
56 a221oi_2_Y_022:53 a221oi_2_Y_022:54 731.63299
57 a221oi_2_Y_022:54 a221oi_2_Y_022:55 731.63299
58 a221oi_2_Y_022:55 u3:B 0
59 a221oi_2_Y_022:1 a221oi_2_Y_022:56 731.63299
60 a221oi_2_Y_022:56 a221oi_2_Y_022:57 731.63299
61 a221oi_2_Y_022:57 a221oi_2_Y_022:58 731.63299
62 a221oi_2_Y_022:58 a221oi_2_Y_022:59 731.63299
63 a221oi_2_Y_022:59 a221oi_2_Y_022:60 731.63299
64 a221oi_2_Y_022:60 a221oi_2_Y_022:61 731.63299
65 a221oi_2_Y_022:61 a221oi_2_Y_022:62 731.63299
66 a221oi_2_Y_022:62 a221oi_2_Y_022:63 731.63299
67 a221oi_2_Y_022:63 a221oi_2_Y_022:64 731.63299
68 a221oi_2_Y_022:64 a221oi_2_Y_022:65 731.63299
69 a221oi_2_Y_022:65 a221oi_2_Y_022:66 731.63299
70 a221oi_2_Y_022:66 a221oi_2_Y_022:67 731.63299
71 a221oi_2_Y_022:67 a221oi_2_Y_022:68 731.63299
72 a221oi_2_Y_022:68 a221oi_2_Y_022:69 731.63299
73 a221oi_2_Y_022:69 a221oi_2_Y_022:70 731.63299
74 a221oi_2_Y_022:70 a221oi_2_Y_022:71 731.63299
75 a221oi_2_Y_022:71 a221oi_2_Y_022:72 731.63299
76 a221oi_2_Y_022:72 a221oi_2_Y_022:73 731.63299
77 a221oi_2_Y_022:73 u4:A 0
*END
