// Written by abceff nets -seed 1
// Case net buf_1_X_026: buf_1 X driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_026"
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

*D_NET buf_1_X_026 69.0843932
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 buf_1_X_026:1 0.431777457
2 buf_1_X_026:2 0.863554915
3 buf_1_X_026:3 0.863554915
4 buf_1_X_026:4 0.863554915
5 buf_1_X_026:5 0.863554915
6 buf_1_X_026:6 0.863554915
7 buf_1_X_026:7 0.863554915
8 buf_1_X_026:8 0.863554915
9 buf_1_X_026:9 0.863554915
10 buf_1_X_026:10 0.863554915
11 buf_1_X_026:11 0.863554915
12 buf_1_X_026:12 0.863554915
13 buf_1_X_026:13 0.863554915
14 buf_1_X_026:14 0.863554915
15 buf_1_X_026:15 0.863554915
16 buf_1_X_026:16 0.863554915
17 buf_1_X_026:17 0.863554915
18 buf_1_X_026:18 0.863554915
19 buf_1_X_026:19 0.863554915
20 buf_1_X_026:20 0.863554915
21 buf_1_X_026:21 0.863554915
22 buf_1_X_026:22 0.863554915
23 buf_1_X_026:23 0.863554915
24 buf_1_X_026:24 0.863554915
25 buf_1_X_026:25 0.863554915
26 buf_1_X_026:26 0.863554915
27 buf_1_X_026:27 0.863554915
28 buf_1_X_026:28 0.863554915
29 buf_1_X_026:29 0.863554915
30 buf_1_X_026:30 0.863554915
31 buf_1_X_026:31 0.863554915
32 buf_1_X_026:32 0.863554915
33 buf_1_X_026:33 0.863554915
34 buf_1_X_026:34 0.863554915
35 buf_1_X_026:35 0.863554915
36 buf_1_X_026:36 0.863554915
37 buf_1_X_026:37 0.863554915
38 buf_1_X_026:38 0.863554915
39 buf_1_X_026:39 0.863554915
40 buf_1_X_026:40 0.863554915
41 buf_1_X_026:41 1.29533237
42 buf_1_X_026:42 0.863554915
43 buf_1_X_026:43 0.863554915
44 buf_1_X_026:44 0.863554915
45 buf_1_X_026:45 0.863554915
46 buf_1_X_026:46 0.863554915
47 buf_1_X_026:47 0.863554915
48 buf_1_X_026:48 0.863554915
49 buf_1_X_026:49 0.863554915
50 buf_1_X_026:50 0.863554915
51 buf_1_X_026:51 0.863554915
52 buf_1_X_026:52 0.863554915
53 buf_1_X_026:53 0.863554915
54 buf_1_X_026:54 0.863554915
55 buf_1_X_026:55 0.863554915
56 buf_1_X_026:56 0.863554915
57 buf_1_X_026:57 0.863554915
58 buf_1_X_026:58 0.863554915
59 buf_1_X_026:59 0.863554915
60 buf_1_X_026:60 0.863554915
61 buf_1_X_026:61 0.431777457
62 buf_1_X_026:62 0.863554915
63 buf_1_X_026:63 0.863554915
64 buf_1_X_026:64 0.863554915
65 buf_1_X_026:65 0.863554915
66 buf_1_X_026:66 0.863554915
67 buf_1_X_026:67 0.863554915
68 buf_1_X_026:68 0.863554915
69 buf_1_X_026:69 0.863554915
70 buf_1_X_026:70 0.863554915
71 buf_1_X_026:71 0.863554915
72 buf_1_X_026:72 0.863554915
73 buf_1_X_026:73 0.863554915
74 buf_1_X_026:74 0.863554915
75 buf_1_X_026:75 0.863554915
76 buf_1_X_026:76 0.863554915
77 buf_1_X_026:77 0.863554915
78 buf_1_X_026:78 0.863554915
79 buf_1_X_026:79 0.863554915
80 buf_1_X_026:80 0.863554915
81 buf_1_X_026:81 0.431777457
*RES
1 u0:X buf_1_X_026:1 0
2 buf_1_X_026:1 buf_1_X_026:2 741.552559
3 buf_1_X_026:2 buf_1_X_026:3 741.552559
4 buf_1_X_026:3 buf_1_X_026:4 741.552559
5 buf_1_X_026:4 buf_1_X_026:5 741.552559
6 buf_1_X_026:5 buf_1_X_026:6 741.552559
7 buf_1_X_026:6 buf_1_X_026:7 741.552559
8 buf_1_X_026:7 buf_1_X_026:8 741.552559
9 buf_1_X_026:8 buf_1_X_026:9 741.552559
10 buf_1_X_026:9 buf_1_X_026:10 741.552559
11 buf_1_X_026:10 buf_1_X_026:11 741.552559
12 buf_1_X_026:11 buf_1_X_026:12 741.552559
13 buf_1_X_026:12 buf_1_X_026:13 741.552559
14 buf_1_X_026:13 buf_1_X_026:14 741.552559
15 buf_1_X_026:14 buf_1_X_026:15 741.552559
16 buf_1_X_026:15 buf_1_X_026:16 741.552559
17 buf_1_X_026:16 buf_1_X_026:17 741.552559
18 buf_1_X_026:17 buf_1_X_026:18 741.552559
19 buf_1_X_026:18 buf_1_X_026:19 741.552559
20 buf_1_X_026:19 buf_1_X_026:20 741.552559
21 buf_1_X_026:20 buf_1_X_026:21 741.552559
22 buf_1_X_026:21 buf_1_X_026:22 741.552559
23 buf_1_X_026:22 buf_1_X_026:23 741.552559
24 buf_1_X_026:23 buf_1_X_026:24 741.552559
25 buf_1_X_026:24 buf_1_X_026:25 741.552559
26 buf_1_X_026:25 buf_1_X_026:26 741.552559
27 buf_1_X_026:26 buf_1_X_026:27 741.552559
28 buf_1_X_026:27 buf_1_X_026:28 741.552559
29 buf_1_X_026:28 buf_1_X_026:29 741.552559
30 buf_1_X_026:29 buf_1_X_026:30 741.552559
31 buf_1_X_026:30 buf_1_X_026:31 741.552559
32 buf_1_X_026:31 buf_1_X_026:32 741.552559
33 buf_1_X_026:32 buf_1_X_026:33 741.552559
34 buf_1_X_026:33 buf_1_X_026:34 741.552559
35 buf_1_X_026:34 buf_1_X_026:35 741.552559
36 buf_1_X_026:35 buf_1_X_026:36 741.552559
37 buf_1_X_026:36 buf_1_X_026:37 741.552559
38 buf_1_X_026:37 buf_1_X_026:38 741.552559
39 buf_1_X_026:38 buf_1_X_026:39 741.552559
40 buf_1_X_026:39 buf_1_X_026:40 741.552559
41 buf_1_X_026:40 buf_1_X_026:41 741.552559
42 buf_1_X_026:41 buf_1_X_026:42 741.552559
43 buf_1_X_026:42 buf_1_X_026:43 741.552559
44 buf_1_X_026:43 buf_1_X_026:44 741.552559
45 buf_1_X_026:44 buf_1_X_026:45 741.552559
46 buf_1_X_026:45 buf_1_X_026:46 741.552559
47 buf_1_X_026:46 buf_1_X_026:47 741.552559
48 buf_1_X_026:47 buf_1_X_026:48 741.552559
49 buf_1_X_026:48 buf_1_X_026:49 741.552559
50 buf_1_X_026:49 buf_1_X_026:50 741.552559
51 buf_1_X_026:50 buf_1_X_026:51 741.552559
52 buf_1_X_026:51 buf_1_X_026:52 741.552559
53 buf_1_X_026:52 buf_1_X_026:53 741.552559
54 buf_1_X_026:53 buf_1_X_026:54 741.552559
55 buf_1_X_026:54 buf_1_X_026:55 741.552559
56 buf_1_X_026:55 buf_1_X_026:56 741.552559
57 buf_1_X_026:56 buf_1_X_026:57 741.552559
58 buf_1_X_026:57 buf_1_X_026:58 741.552559
59 buf_1_X_026:58 buf_1_X_026:59 741.552559
60 buf_1_X_026:59 buf_1_X_026:60 741.552559
61 buf_1_X_026:60 buf_1_X_026:61 741.552559
62 buf_1_X_026:61 u1:A 0
63 buf_1_X_026:41 buf_1_X_026:62 741.552559
64 buf_1_X_026:62 buf_1_X_026:63 741.552559
65 buf_1_X_026:63 buf_1_X_026:64 741.552559
66 buf_1_X_026:64 buf_1_X_026:65 741.552559
67 buf_1_X_026:65 buf_1_X_026:66 741.552559
68 buf_1_X_026:66 buf_1_X_026:67 741.552559
69 buf_1_X_026:67 buf_1_X_026:68 741.552559
70 buf_1_X_026:68 buf_1_X_026:69 741.552559
71 buf_1_X_026:69 buf_1_X_026:70 741.552559
72 buf_1_X_026:70 buf_1_X_026:71 741.552559
73 buf_1_X_026:71 buf_1_X_026:72 741.552559
74 buf_1_X_026:72 buf_1_X_026:73 741.552559
75 buf_1_X_026:73 buf_1_X_026:74 741.552559
76 buf_1_X_026:74 buf_1_X_026:75 741.552559
77 buf_1_X_026:75 buf_1_X_026:76 741.552559
78 buf_1_X_026:76 buf_1_X_026:77 741.552559
79 buf_1_X_026:77 buf_1_X_026:78 741.552559
80 buf_1_X_026:78 buf_1_X_026:79 741.552559
81 buf_1_X_026:79 buf_1_X_026:80 741.552559
82 buf_1_X_026:80 buf_1_X_026:81 741.552559
83 buf_1_X_026:81 u2:A 0
*END
