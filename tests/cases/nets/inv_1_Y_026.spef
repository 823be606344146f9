// Written by abceff nets -seed 1
// Case net inv_1_Y_026: inv_1 Y driving a chain of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_026"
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

*D_NET inv_1_Y_026 65.5275557
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_026:1 0.409547223
2 inv_1_Y_026:2 0.819094446
3 inv_1_Y_026:3 0.819094446
4 inv_1_Y_026:4 0.819094446
5 inv_1_Y_026:5 0.819094446
6 inv_1_Y_026:6 0.819094446
7 inv_1_Y_026:7 0.819094446
8 inv_1_Y_026:8 0.819094446
9 inv_1_Y_026:9 0.819094446
10 inv_1_Y_026:10 0.819094446
11 inv_1_Y_026:11 0.819094446
12 inv_1_Y_026:12 0.819094446
13 inv_1_Y_026:13 0.819094446
14 inv_1_Y_026:14 0.819094446
15 inv_1_Y_026:15 0.819094446
16 inv_1_Y_026:16 0.819094446
17 inv_1_Y_026:17 0.819094446
18 inv_1_Y_026:18 0.819094446
19 inv_1_Y_026:19 0.819094446
20 inv_1_Y_026:20 0.819094446
21 inv_1_Y_026:21 0.819094446
22 inv_1_Y_026:22 0.819094446
23 inv_1_Y_026:23 0.819094446
24 inv_1_Y_026:24 0.819094446
25 inv_1_Y_026:25 0.819094446
26 inv_1_Y_026:26 0.819094446
27 inv_1_Y_026:27 0.819094446
28 inv_1_Y_026:28 0.819094446
29 inv_1_Y_026:29 0.819094446
30 inv_1_Y_026:30 0.819094446
31 inv_1_Y_026:31 0.819094446
32 inv_1_Y_026:32 0.819094446
33 inv_1_Y_026:33 0.819094446
34 inv_1_Y_026:34 0.819094446
35 inv_1_Y_026:35 0.819094446
36 inv_1_Y_026:36 0.819094446
37 inv_1_Y_026:37 0.819094446
38 inv_1_Y_026:38 0.819094446
39 inv_1_Y_026:39 0.819094446
40 inv_1_Y_026:40 0.819094446
41 inv_1_Y_026:41 0.819094446
42 inv_1_Y_026:42 0.819094446
43 inv_1_Y_026:43 0.819094446
44 inv_1_Y_026:44 0.819094446
45 inv_1_Y_026:45 0.819094446
46 inv_1_Y_026:46 0.819094446
47 inv_1_Y_026:47 0.819094446
48 inv_1_Y_026:48 0.819094446
49 inv_1_Y_026:49 0.819094446
50 inv_1_Y_026:50 0.819094446
51 inv_1_Y_026:51 0.819094446
52 inv_1_Y_026:52 0.819094446
53 inv_1_Y_026:53 0.819094446
54 inv_1_Y_026:54 0.819094446
55 inv_1_Y_026:55 0.819094446
56 inv_1_Y_026:56 0.819094446
57 inv_1_Y_026:57 0.819094446
58 inv_1_Y_026:58 0.819094446
59 inv_1_Y_026:59 0.819094446
60 inv_1_Y_026:60 0.819094446
61 inv_1_Y_026:61 0.819094446
62 inv_1_Y_026:62 0.819094446
63 inv_1_Y_026:63 0.819094446
64 inv_1_Y_026:64 0.819094446
65 inv_1_Y_026:65 0.819094446
66 inv_1_Y_026:66 0.819094446
67 inv_1_Y_026:67 0.819094446
68 inv_1_Y_026:68 0.819094446
69 inv_1_Y_026:69 0.819094446
70 inv_1_Y_026:70 0.819094446
71 inv_1_Y_026:71 0.819094446
72 inv_1_Y_026:72 0.819094446
73 inv_1_Y_026:73 0.819094446
74 inv_1_Y_026:74 0.819094446
75 inv_1_Y_026:75 0.819094446
76 inv_1_Y_026:76 0.819094446
77 inv_1_Y_026:77 0.819094446
78 inv_1_Y_026:78 0.819094446
79 inv_1_Y_026:79 0.819094446
80 inv_1_Y_026:80 0.819094446
81 inv_1_Y_026:81 0.409547223
*RES
1 u0:Y inv_1_Y_026:1 0
2 inv_1_Y_026:1 inv_1_Y_026:2 703.373431
3 inv_1_Y_026:2 inv_1_Y_026:3 703.373431
4 inv_1_Y_026:3 inv_1_Y_026:4 703.373431
5 inv_1_Y_026:4 inv_1_Y_026:5 703.373431
6 inv_1_Y_026:5 inv_1_Y_026:6 703.373431
7 inv_1_Y_026:6 inv_1_Y_026:7 703.373431
8 inv_1_Y_026:7 inv_1_Y_026:8 703.373431
9 inv_1_Y_026:8 inv_1_Y_026:9 703.373431
10 inv_1_Y_026:9 inv_1_Y_026:10 703.373431
11 inv_1_Y_026:10 inv_1_Y_026:11 703.373431
12 inv_1_Y_026:11 u1:A 0
13 inv_1_Y_026:11 inv_1_Y_026:12 703.373431
14 inv_1_Y_026:12 inv_1_Y_026:13 703.373431
15 inv_1_Y_026:13 inv_1_Y_026:14 703.373431
16 inv_1_Y_026:14 inv_1_Y_026:15 703.373431
17 inv_1_Y_026:15 inv_1_Y_026:16 703.373431
18 inv_1_Y_026:16 inv_1_Y_026:17 703.373431
19 inv_1_Y_026:17 inv_1_Y_026:18 703.373431
20 inv_1_Y_026:18 inv_1_Y_026:19 703.373431
21 inv_1_Y_026:19 inv_1_Y_026:20 703.373431
22 inv_1_Y_026:20 inv_1_Y_026:21 703.373431
23 inv_1_Y_026:21 u2:B 0
24 inv_1_Y_026:21 inv_1_Y_026:22 703.373431
25 inv_1_Y_026:22 inv_1_Y_026:23 703.373431
26 inv_1_Y_026:23 inv_1_Y_026:24 703.373431
27 inv_1_Y_026:24 inv_1_Y_026:25 703.373431
28 inv_1_Y_026:25 inv_1_Y_026:26 703.373431
29 inv_1_Y_026:26 inv_1_Y_026:27 703.373431
30 inv_1_Y_026:27 inv_1_Y_026:28 703.373431
31 inv_1_Y_026:28 inv_1_Y_026:29 703.373431
32 inv_1_Y_026:29 inv_1_Y_026:30 703.373431
33 inv_1_Y_026:30 inv_1_Y_026:31 703.373431
34 inv_1_Y_026:31 u3:A 0
35 inv_1_Y_026:31 inv_1_Y_026:32 703.373431
36 inv_1_Y_026:32 inv_1_Y_026:33 703.373431
37 inv_1_Y_026:33 inv_1_Y_026:34 703.373431
38 inv_1_Y_026:34 inv_1_Y_026:35 703.373431
39 inv_1_Y_026:35 inv_1_Y_026:36 703.373431
40 inv_1_Y_026:36 inv_1_Y_026:37 703.373431
41 inv_1_Y_026:37 inv_1_Y_026:38 703.373431
42 inv_1_Y_026:38 inv_1_Y_026:39 703.373431
43 inv_1_Y_026:39 inv_1_Y_026:40 703.373431
44 inv_1_Y_026:40 inv_1_Y_026:41 703.373431
45 inv_1_Y_026:41 u4:B 0
46 inv_1_Y_026:41 inv_1_Y_026:42 703.373431
47 inv_1_Y_026:42 inv_1_Y_026:43 703.373431
48 inv_1_Y_026:43 inv_1_Y_026:44 703.373431
49 inv_1_Y_026:44 inv_1_Y_026:45 703.373431
50 inv_1_Y_026:45 inv_1_Y_026:46 703.373431
51 inv_1_Y_026:46 inv_1_Y_026:47 703.373431
52 inv_1_Y_026:47 inv_1_Y_026:48 703.373431
53 inv_1_Y_026:48 inv_1_Y_026:49 703.373431
54 inv_1_Y_026:49 inv_1_Y_026:50 703.373431
55 inv_1_Y_026:50 inv_1_Y_026:51 703.373431
56 inv_1_Y_026:51 u5:A 0
57 inv_1_Y_026:51 inv_1_Y_026:52 703.373431
58 inv_1_Y_026:52 inv_1_Y_026:53 703.373431
59 inv_1_Y_026:53 inv_1_Y_026:54 703.373431
60 inv_1_Y_026:54 inv_1_Y_026:55 703.373431
61 inv_1_Y_026:55 inv_1_Y_026:56 703.373431
62 inv_1_Y_026:56 inv_1_Y_026:57 703.373431
63 inv_1_Y_026:57 inv_1_Y_026:58 703.373431
64 inv_1_Y_026:58 inv_1_Y_026:59 703.373431
65 inv_1_Y_026:59 inv_1_Y_026:60 703.373431
66 inv_1_Y_026:60 inv_1_Y_026:61 703.373431
67 inv_1_Y_026:61 u6:B 0
68 inv_1_Y_026:61 inv_1_Y_026:62 703.373431
69 inv_1_Y_026:62 inv_1_Y_026:63 703.373431
70 inv_1_Y_026:63 inv_1_Y_026:64 703.373431
71 inv_1_Y_026:64 inv_1_Y_026:65 703.373431
72 inv_1_Y_026:65 inv_1_Y_026:66 703.373431
73 inv_1_Y_026:66 inv_1_Y_026:67 703.373431
74 inv_1_Y_026:67 inv_1_Y_026:68 703.373431
75 inv_1_Y_026:68 inv_1_Y_026:69 703.373431
76 inv_1_Y_026:69 inv_1_Y_026:70 703.373431
77 inv_1_Y_026:70 inv_1_Y_026:71 703.373431
78 inv_1_Y_026:71 u7:A 0
79 inv_1_Y_026:71 inv_1_Y_026:72 703.373431
80 inv_1_Y_026:72 inv_1_Y_026:73 703.373431
81 inv_1_Y_026:73 inv_1_Y_026:74 703.373431
82 inv_1_Y_026:74 inv_1_Y_026:75 703.373431
83 inv_1_Y_026:75 inv_1_Y_026:76 703.373431
84 inv_1_Y_026:76 inv_1_Y_026:77 703.373431
85 inv_1_Y_026:77 inv_1_Y_026:78 703.373431
86 inv_1_Y_026:78 inv_1_Y_026:79 703.373431
87 inv_1_Y_026:79 inv_1_Y_026:80 703.373431
88 inv_1_Y_026:80 inv_1_Y_026:81 703.373431
89 inv_1_Y_026:81 u8:B 0
*END
