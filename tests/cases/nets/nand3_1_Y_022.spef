// Written by abceff nets -seed 1
// Case net nand3_1_Y_022: nand3_1 Y driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_022"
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

*D_NET nand3_1_Y_022 74.9120304
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand3_1_Y_022:1 0.43553506
2 nand3_1_Y_022:2 0.871070121
3 nand3_1_Y_022:3 0.871070121
4 nand3_1_Y_022:4 0.871070121
5 nand3_1_Y_022:5 0.871070121
6 nand3_1_Y_022:6 0.871070121
7 nand3_1_Y_022:7 0.871070121
8 nand3_1_Y_022:8 0.871070121
9 nand3_1_Y_022:9 0.871070121
10 nand3_1_Y_022:10 0.871070121
11 nand3_1_Y_022:11 0.871070121
12 nand3_1_Y_022:12 0.871070121
13 nand3_1_Y_022:13 0.871070121
14 nand3_1_Y_022:14 0.871070121
15 nand3_1_Y_022:15 0.871070121
16 nand3_1_Y_022:16 0.871070121
17 nand3_1_Y_022:17 0.871070121
18 nand3_1_Y_022:18 0.871070121
19 nand3_1_Y_022:19 0.871070121
20 nand3_1_Y_022:20 0.871070121
21 nand3_1_Y_022:21 0.871070121
22 nand3_1_Y_022:22 0.871070121
23 nand3_1_Y_022:23 0.871070121
24 nand3_1_Y_022:24 0.871070121
25 nand3_1_Y_022:25 0.871070121
26 nand3_1_Y_022:26 0.871070121
27 nand3_1_Y_022:27 0.871070121
28 nand3_1_Y_022:28 0.871070121
29 nand3_1_Y_022:29 0.871070121
30 nand3_1_Y_022:30 0.871070121
31 nand3_1_Y_022:31 0.871070121
32 nand3_1_Y_022:32 0.871070121
33 nand3_1_Y_022:33 0.871070121
34 nand3_1_Y_022:34 0.871070121
35 nand3_1_Y_022:35 0.871070121
36 nand3_1_Y_022:36 0.871070121
37 nand3_1_Y_022:37 0.871070121
38 nand3_1_Y_022:38 0.871070121
39 nand3_1_Y_022:39 0.871070121
40 nand3_1_Y_022:40 0.871070121
41 nand3_1_Y_022:41 0.871070121
42 nand3_1_Y_022:42 0.871070121
43 nand3_1_Y_022:43 0.871070121
44 nand3_1_Y_022:44 1.28680813
45 nand3_1_Y_022:45 0.851273072
46 nand3_1_Y_022:46 0.851273072
47 nand3_1_Y_022:47 0.851273072
48 nand3_1_Y_022:48 0.851273072
49 nand3_1_Y_022:49 0.851273072
50 nand3_1_Y_022:50 0.851273072
51 nand3_1_Y_022:51 0.851273072
52 nand3_1_Y_022:52 0.851273072
53 nand3_1_Y_022:53 0.851273072
54 nand3_1_Y_022:54 0.851273072
55 nand3_1_Y_022:55 0.851273072
56 nand3_1_Y_022:56 0.851273072
57 nand3_1_Y_022:57 0.851273072
58 nand3_1_Y_022:58 0.851273072
59 nand3_1_Y_022:59 0.851273072
60 nand3_1_Y_022:60 0.851273072
61 nand3_1_Y_022:61 0.851273072
62 nand3_1_Y_022:62 0.851273072
63 nand3_1_Y_022:63 0.851273072
64 nand3_1_Y_022:64 0.851273072
65 nand3_1_Y_022:65 0.851273072
66 nand3_1_Y_022:66 0.425636536
67 nand3_1_Y_022:67 0.851273072
68 nand3_1_Y_022:68 0.851273072
69 nand3_1_Y_022:69 0.851273072
70 nand3_1_Y_022:70 0.851273072
71 nand3_1_Y_022:71 0.851273072
72 nand3_1_Y_022:72 0.851273072
73 nand3_1_Y_022:73 0.851273072
74 nand3_1_Y_022:74 0.851273072
75 nand3_1_Y_022:75 0.851273072
76 nand3_1_Y_022:76 0.851273072
77 nand3_1_Y_022:77 0.851273072
78 nand3_1_Y_022:78 0.851273072
79 nand3_1_Y_022:79 0.851273072
80 nand3_1_Y_022:80 0.851273072
81 nand3_1_Y_022:81 0.851273072
82 nand3_1_Y_022:82 0.851273072
83 nand3_1_Y_022:83 0.851273072
84 nand3_1_Y_022:84 0.851273072
85 nand3_1_Y_022:85 0.851273072
86 nand3_1_Y_022:86 0.851273072
87 nand3_1_Y_022:87 0.851273072
88 nand3_1_Y_022:88 0.425636536
*RES
1 u0:Y nand3_1_Y_022:1 0
2 nand3_1_Y_022:1 nand3_1_Y_022:2 748.006023
3 nand3_1_Y_022:2 nand3_1_Y_022:3 748.006023
4 nand3_1_Y_022:3 nand3_1_Y_022:4 748.006023
5 nand3_1_Y_022:4 nand3_1_Y_022:5 748.006023
6 nand3_1_Y_022:5 nand3_1_Y_022:6 748.006023
7 nand3_1_Y_022:6 nand3_1_Y_022:7 748.006023
8 nand3_1_Y_022:7 nand3_1_Y_022:8 748.006023
9 nand3_1_Y_022:8 nand3_1_Y_022:9 748.006023
10 nand3_1_Y_022:9 nand3_1_Y_022:10 748.006023
11 nand3_1_Y_022:10 nand3_1_Y_022:11 748.006023
12 nand3_1_Y_022:11 nand3_1_Y_022:12 748.006023
13 nand3_1_Y_022:12 nand3_1_Y_022:13 748.006023
14 nand3_1_Y_022:13 nand3_1_Y_022:14 748.006023
15 nand3_1_Y_022:14 nand3_1_Y_022:15 748.006023
16 nand3_1_Y_022:15 nand3_1_Y_022:16 748.006023
17 nand3_1_Y_022:16 nand3_1_Y_022:17 748.006023
18 nand3_1_Y_022:17 nand3_1_Y_022:18 748.006023
19 nand3_1_Y_022:18 nand3_1_Y_022:19 748.006023
20 nand3_1_Y_022:19 nand3_1_Y_022:20 748.006023
21 nand3_1_Y_022:20 nand3_1_Y_022:21 748.006023
22 nand3_1_Y_022:21 nand3_1_Y_022:22 748.006023
23 nand3_1_Y_022:22 nand3_1_Y_022:23 748.006023
24 nand3_1_Y_022:23 nand3_1_Y_022:24 748.006023
25 nand3_1_Y_022:24 nand3_1_Y_022:25 748.006023
26 nand3_1_Y_022:25 nand3_1_Y_022:26 748.006023
27 nand3_1_Y_022:26 nand3_1_Y_022:27 748.006023
28 nand3_1_Y_022:27 nand3_1_Y_022:28 748.006023
29 nand3_1_Y_022:28 nand3_1_Y_022:29 748.006023
30 nand3_1_Y_022:29 nand3_1_Y_022:30 748.006023
31 nand3_1_Y_022:30 nand3_1_Y_022:31 748.006023
32 nand3_1_Y_022:31 nand3_1_Y_022:32 748.006023
33 nand3_1_Y_022:32 nand3_1_Y_022:33 748.006023
34 nand3_1_Y_022:33 nand3_1_Y_022:34 748.006023
35 nand3_1_Y_022:34 nand3_1_Y_022:35 748.006023
36 nand3_1_Y_022:35 nand3_1_Y_022:36 748.006023
37 nand3_1_Y_022:36 nand3_1_Y_022:37 748.006023
38 nand3_1_Y_022:37 nand3_1_Y_022:38 748.006023
39 nand3_1_Y_022:38 nand3_1_Y_022:39 748.006023
40 nand3_1_Y_022:39 nand3_1_Y_022:40 748.006023
41 nand3_1_Y_022:40 nand3_1_Y_022:41 748.006023
42 nand3_1_Y_022:41 nand3_1_Y_022:42 748.006023
43 nand3_1_Y_022:42 nand3_1_Y_022:43 748.006023
44 nand3_1_Y_022:43 nand3_1_Y_022:44 748.006023
45 nand3_1_Y_022:44 nand3_1_Y_022:45 731.005886
46 nand3_1_Y_022:45 nand3_1_Y_022:46 731.005886
47 nand3_1_Y_022:46 nand3_1_Y_022:47 731.005886
48 nand3_1_Y_022:47 nand3_1_Y_022:48 731.005886
49 nand3_1_Y_022:48 nand3_1_Y_022:49 731.005886
50 nand3_1_Y_022:49 nand3_1_Y_022:50 731.005886
51 nand3_1_Y_022:50 nand3_1_Y_022:51 731.005886
52 nand3_1_Y_022:51 nand3_1_Y_022:52 731.005886
53 nand3_1_Y_022:52 nand3_1_Y_022:53 731.005886
54 nand3_1_Y_022:53 nand3_1_Y_022:54 731.005886
55 nand3_1_Y_022:54 nand3_1_Y_022:55 731.005886
56 nand3_1_Y_022:55 nand3_1_Y_022:56 731.005886
57 nand3_1_Y_022:56 nand3_1_Y_022:57 731.005886
58 nand3_1_Y_022:57 nand3_1_Y_022:58 731.005886
59 nand3_1_Y_022:58 nand3_1_Y_022:59 731.005886
60 nand3_1_Y_022:59 nand3_1_Y_022:60 731.005886
61 nand3_1_Y_022:60 nand3_1_Y_022:61 731.005886
62 nand3_1_Y_022:61 nand3_1_Y_022:62 731.005886
63 nand3_1_Y_022:62 nand3_1_Y_022:63 731.005886
64 nand3_1_Y_022:63 nand3_1_Y_022:64 731.005886
65 nand3_1_Y_022:64 nand3_1_Y_022:65 731.005886
66 nand3_1_Y_022:65 nand3_1_Y_022:66 731.005886
67 nand3_1_Y_022:66 u1:B 0
68 nand3_1_Y_022:44 nand3_1_Y_022:67 731.005886
69 nand3_1_Y_022:67 nand3_1_Y_022:68 731.005886
70 nand3_1_Y_022:68 nand3_1_Y_022:69 731.005886
71 nand3_1_Y_022:69 nand3_1_Y_022:70 731.005886
72 nand3_1_Y_022:70 nand3_1_Y_022:71 731.005886
73 nand3_1_Y_022:71 nand3_1_Y_022:72 731.005886
74 nand3_1_Y_022:72 nand3_1_Y_022:73 731.005886
75 nand3_1_Y_022:73 nand3_1_Y_022:74 731.005886
76 nand3_1_Y_022:74 nand3_1_Y_022:75 731.005886
77 nand3_1_Y_022:75 nand3_1_Y_022:76 731.005886
78 nand3_1_Y_022:76 nand3_1_Y_022:77 731.005886
79 nand3_1_Y_022:77 nand3_1_Y_022:78 731.005886
80 nand3_1_Y_022:78 nand3_1_Y_022:79 731.005886
81 nand3_1_Y_022:79 nand3_1_Y_022:80 731.005886
82 nand3_1_Y_022:80 nand3_1_Y_022:81 731.005886
83 nand3_1_Y_022:81 nand3_1_Y_022:82 731.005886
84 nand3_1_Y_022:82 nand3_1_Y_022:83 731.005886
85 nand3_1_Y_022:83 nand3_1_Y_022:84 731.005886
86 nand3_1_Y_022:84 nand3_1_Y_022:85 731.005886
87 nand3_1_Y_022:85 nand3_1_Y_022:86 731.005886
88 nand3_1_Y_022:86 nand3_1_Y_022:87 731.005886
89 nand3_1_Y_022:87 nand3_1_Y_022:88 731.005886
90 nand3_1_Y_022:88 u2:A 0
*END
