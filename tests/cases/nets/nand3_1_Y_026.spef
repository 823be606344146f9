// Written by abceff nets -seed 1
// Case net nand3_1_Y_026: nand3_1 Y driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_026"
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

*D_NET nand3_1_Y_026 71.8668873
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand3_1_Y_026:1 0.438212727
2 nand3_1_Y_026:2 0.876425455
3 nand3_1_Y_026:3 0.876425455
4 nand3_1_Y_026:4 0.876425455
5 nand3_1_Y_026:5 0.876425455
6 nand3_1_Y_026:6 0.876425455
7 nand3_1_Y_026:7 0.876425455
8 nand3_1_Y_026:8 0.876425455
9 nand3_1_Y_026:9 0.876425455
10 nand3_1_Y_026:10 0.876425455
11 nand3_1_Y_026:11 0.876425455
12 nand3_1_Y_026:12 0.876425455
13 nand3_1_Y_026:13 0.876425455
14 nand3_1_Y_026:14 0.876425455
15 nand3_1_Y_026:15 0.876425455
16 nand3_1_Y_026:16 0.876425455
17 nand3_1_Y_026:17 0.876425455
18 nand3_1_Y_026:18 0.876425455
19 nand3_1_Y_026:19 0.876425455
20 nand3_1_Y_026:20 0.876425455
21 nand3_1_Y_026:21 0.876425455
22 nand3_1_Y_026:22 0.876425455
23 nand3_1_Y_026:23 0.876425455
24 nand3_1_Y_026:24 0.876425455
25 nand3_1_Y_026:25 0.876425455
26 nand3_1_Y_026:26 0.876425455
27 nand3_1_Y_026:27 0.876425455
28 nand3_1_Y_026:28 0.876425455
29 nand3_1_Y_026:29 0.876425455
30 nand3_1_Y_026:30 0.876425455
31 nand3_1_Y_026:31 0.876425455
32 nand3_1_Y_026:32 0.876425455
33 nand3_1_Y_026:33 0.876425455
34 nand3_1_Y_026:34 0.876425455
35 nand3_1_Y_026:35 0.876425455
36 nand3_1_Y_026:36 0.876425455
37 nand3_1_Y_026:37 0.876425455
38 nand3_1_Y_026:38 0.876425455
39 nand3_1_Y_026:39 0.876425455
40 nand3_1_Y_026:40 0.876425455
41 nand3_1_Y_026:41 0.876425455
42 nand3_1_Y_026:42 0.876425455
43 nand3_1_Y_026:43 0.876425455
44 nand3_1_Y_026:44 0.876425455
45 nand3_1_Y_026:45 0.876425455
46 nand3_1_Y_026:46 0.876425455
47 nand3_1_Y_026:47 0.876425455
48 nand3_1_Y_026:48 0.876425455
49 nand3_1_Y_026:49 0.876425455
50 nand3_1_Y_026:50 0.876425455
51 nand3_1_Y_026:51 0.876425455
52 nand3_1_Y_026:52 0.876425455
53 nand3_1_Y_026:53 0.876425455
54 nand3_1_Y_026:54 0.876425455
55 nand3_1_Y_026:55 0.876425455
56 nand3_1_Y_026:56 0.876425455
57 nand3_1_Y_026:57 0.876425455
58 nand3_1_Y_026:58 0.876425455
59 nand3_1_Y_026:59 0.876425455
60 nand3_1_Y_026:60 0.876425455
61 nand3_1_Y_026:61 0.876425455
62 nand3_1_Y_026:62 0.876425455
63 nand3_1_Y_026:63 0.876425455
64 nand3_1_Y_026:64 0.876425455
65 nand3_1_Y_026:65 0.876425455
66 nand3_1_Y_026:66 0.876425455
67 nand3_1_Y_026:67 0.876425455
68 nand3_1_Y_026:68 0.876425455
69 nand3_1_Y_026:69 0.876425455
70 nand3_1_Y_026:70 0.876425455
71 nand3_1_Y_026:71 0.876425455
72 nand3_1_Y_026:72 0.876425455
73 nand3_1_Y_026:73 0.876425455
74 nand3_1_Y_026:74 0.876425455
75 nand3_1_Y_026:75 0.876425455
76 nand3_1_Y_026:76 0.876425455
77 nand3_1_Y_026:77 0.876425455
78 nand3_1_Y_026:78 0.876425455
79 nand3_1_Y_026:79 0.876425455
80 nand3_1_Y_026:80 0.876425455
81 nand3_1_Y_026:81 0.876425455
82 nand3_1_Y_026:82 0.876425455
83 nand3_1_Y_026:83 0.438212727
*RES
1 u0:Y nand3_1_Y_026:1 0
2 nand3_1_Y_026:1 nand3_1_Y_026:2 752.604759
3 nand3_1_Y_026:2 nand3_1_Y_026:3 752.604759
4 nand3_1_Y_026:3 nand3_1_Y_026:4 752.604759
5 nand3_1_Y_026:4 nand3_1_Y_026:5 752.604759
6 nand3_1_Y_026:5 nand3_1_Y_026:6 752.604759
7 nand3_1_Y_026:6 nand3_1_Y_026:7 752.604759
8 nand3_1_Y_026:7 nand3_1_Y_026:8 752.604759
9 nand3_1_Y_026:8 nand3_1_Y_026:9 752.604759
10 nand3_1_Y_026:9 nand3_1_Y_026:10 752.604759
11 nand3_1_Y_026:10 nand3_1_Y_026:11 752.604759
12 nand3_1_Y_026:11 nand3_1_Y_026:12 752.604759
13 nand3_1_Y_026:12 nand3_1_Y_026:13 752.604759
14 nand3_1_Y_026:13 nand3_1_Y_026:14 752.604759
15 nand3_1_Y_026:14 nand3_1_Y_026:15 752.604759
16 nand3_1_Y_026:15 nand3_1_Y_026:16 752.604759
17 nand3_1_Y_026:16 nand3_1_Y_026:17 752.604759
18 nand3_1_Y_026:17 nand3_1_Y_026:18 752.604759
19 nand3_1_Y_026:18 nand3_1_Y_026:19 752.604759
20 nand3_1_Y_026:19 nand3_1_Y_026:20 752.604759
21 nand3_1_Y_026:20 nand3_1_Y_026:21 752.604759
22 nand3_1_Y_026:21 nand3_1_Y_026:22 752.604759
23 nand3_1_Y_026:22 nand3_1_Y_026:23 752.604759
24 nand3_1_Y_026:23 nand3_1_Y_026:24 752.604759
25 nand3_1_Y_026:24 nand3_1_Y_026:25 752.604759
26 nand3_1_Y_026:25 nand3_1_Y_026:26 752.604759
27 nand3_1_Y_026:26 nand3_1_Y_026:27 752.604759
28 nand3_1_Y_026:27 nand3_1_Y_026:28 752.604759
29 nand3_1_Y_026:28 nand3_1_Y_026:29 752.604759
30 nand3_1_Y_026:29 nand3_1_Y_026:30 752.604759
31 nand3_1_Y_026:30 nand3_1_Y_026:31 752.604759
32 nand3_1_Y_026:31 nand3_1_Y_026:32 752.604759
33 nand3_1_Y_026:32 nand3_1_Y_026:33 752.604759
34 nand3_1_Y_026:33 nand3_1_Y_026:34 752.604759
35 nand3_1_Y_026:34 nand3_1_Y_026:35 752.604759
36 nand3_1_Y_026:35 nand3_1_Y_026:36 752.604759
37 nand3_1_Y_026:36 nand3_1_Y_026:37 752.604759
38 nand3_1_Y_026:37 nand3_1_Y_026:38 752.604759
39 nand3_1_Y_026:38 nand3_1_Y_026:39 752.604759
40 nand3_1_Y_026:39 nand3_1_Y_026:40 752.604759
41 nand3_1_Y_026:40 nand3_1_Y_026:41 752.604759
42 nand3_1_Y_026:41 nand3_1_Y_026:42 752.604759
43 nand3_1_Y_026:42 u1:A 0
44 nand3_1_Y_026:42 nand3_1_Y_026:43 752.604759
45 nand3_1_Y_026:43 nand3_1_Y_026:44 752.604759
46 nand3_1_Y_026:44 nand3_1_Y_026:45 752.604759
47 nand3_1_Y_026:45 nand3_1_Y_026:46 752.604759
48 nand3_1_Y_026:46 nand3_1_Y_026:47 752.604759
49 nand3_1_Y_026:47 nand3_1_Y_026:48 752.604759
50 nand3_1_Y_026:48 nand3_1_Y_026:49 752.604759
51 nand3_1_Y_026:49 nand3_1_Y_026:50 752.604759
52 nand3_1_Y_026:50 nand3_1_Y_026:51 752.604759
53 nand3_1_Y_026:51 nand3_1_Y_026:52 752.604759
54 nand3_1_Y_026:52 nand3_1_Y_026:53 752.604759
55 nand3_1_Y_026:53 nand3_1_Y_026:54 752.604759
56 nand3_1_Y_026:54 nand3_1_Y_026:55 752.604759
57 nand3_1_Y_026:55 nand3_1_Y_026:56 752.604759
58 nand3_1_Y_026:56 nand3_1_Y_026:57 752.604759
59 nand3_1_Y_026:57 nand3_1_Y_026:58 752.604759
60 nand3_1_Y_026:58 nand3_1_Y_026:59 752.604759
61 nand3_1_Y_026:59 nand3_1_Y_026:60 752.604759
62 nand3_1_Y_026:60 nand3_1_Y_026:61 752.604759
63 nand3_1_Y_026:61 nand3_1_Y_026:62 752.604759
64 nand3_1_Y_026:62 nand3_1_Y_026:63 752.604759
65 nand3_1_Y_026:63 nand3_1_Y_026:64 752.604759
66 nand3_1_Y_026:64 nand3_1_Y_026:65 752.604759
67 nand3_1_Y_026:65 nand3_1_Y_026:66 752.604759
68 nand3_1_Y_026:66 nand3_1_Y_026:67 752.604759
69 nand3_1_Y_026:67 nand3_1_Y_026:68 752.604759
70 nand3_1_Y_026:68 nand3_1_Y_026:69 752.604759
71 nand3_1_Y_026:69 nand3_1_Y_026:70 752.604759
72 nand3_1_Y_026:70 nand3_1_Y_026:71 752.604759
73 nand3_1_Y_026:71 nand3_1_Y_026:72 752.604759
74 nand3_1_Y_026:72 nand3_1_Y_026:73 752.604759
75 nand3_1_Y_026:73 nand3_1_Y_026:74 752.604759
76 nand3_1_Y_026:74 nand3_1_Y_026:75 752.604759
77 nand3_1_Y_026:75 nand3_1_Y_026:76 752.604759
78 nand3_1_Y_026:76 nand3_1_Y_026:77 752.604759
79 nand3_1_Y_026:77 nand3_1_Y_026:78 752.604759
80 nand3_1_Y_026:78 nand3_1_Y_026:79 752.604759
81 nand3_1_Y_026:79 nand3_1_Y_026:80 752.604759
82 nand3_1_Y_026:80 nand3_1_Y_026:81 752.604759
83 nand3_1_Y_026:81 nand3_1_Y_026:82 752.604759
84 nand3_1_Y_026:82 nand3_1_Y_026:83 752.604759
85 nand3_1_Y_026:83 u2:A 0
*END
