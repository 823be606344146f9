// Written by abceff nets -seed 1
// Case net nand3_1_Y_025: nand3_1 Y driving a star of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_025"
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

*D_NET nand3_1_Y_025 74.1179283
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand3_1_Y_025:1 0.435987814
2 nand3_1_Y_025:2 0.871975627
3 nand3_1_Y_025:3 0.871975627
4 nand3_1_Y_025:4 0.871975627
5 nand3_1_Y_025:5 0.871975627
6 nand3_1_Y_025:6 0.871975627
7 nand3_1_Y_025:7 0.871975627
8 nand3_1_Y_025:8 0.871975627
9 nand3_1_Y_025:9 0.871975627
10 nand3_1_Y_025:10 0.871975627
11 nand3_1_Y_025:11 0.871975627
12 nand3_1_Y_025:12 0.871975627
13 nand3_1_Y_025:13 0.871975627
14 nand3_1_Y_025:14 0.871975627
15 nand3_1_Y_025:15 0.871975627
16 nand3_1_Y_025:16 0.871975627
17 nand3_1_Y_025:17 0.871975627
18 nand3_1_Y_025:18 0.871975627
19 nand3_1_Y_025:19 0.871975627
20 nand3_1_Y_025:20 0.871975627
21 nand3_1_Y_025:21 0.871975627
22 nand3_1_Y_025:22 0.871975627
23 nand3_1_Y_025:23 0.871975627
24 nand3_1_Y_025:24 0.871975627
25 nand3_1_Y_025:25 0.871975627
26 nand3_1_Y_025:26 0.871975627
27 nand3_1_Y_025:27 0.871975627
28 nand3_1_Y_025:28 0.871975627
29 nand3_1_Y_025:29 0.871975627
30 nand3_1_Y_025:30 0.871975627
31 nand3_1_Y_025:31 0.871975627
32 nand3_1_Y_025:32 0.871975627
33 nand3_1_Y_025:33 0.871975627
34 nand3_1_Y_025:34 0.871975627
35 nand3_1_Y_025:35 0.871975627
36 nand3_1_Y_025:36 0.871975627
37 nand3_1_Y_025:37 0.871975627
38 nand3_1_Y_025:38 0.871975627
39 nand3_1_Y_025:39 0.871975627
40 nand3_1_Y_025:40 0.871975627
41 nand3_1_Y_025:41 0.871975627
42 nand3_1_Y_025:42 0.871975627
43 nand3_1_Y_025:43 0.871975627
44 nand3_1_Y_025:44 0.871975627
45 nand3_1_Y_025:45 0.871975627
46 nand3_1_Y_025:46 0.871975627
47 nand3_1_Y_025:47 0.871975627
48 nand3_1_Y_025:48 0.871975627
49 nand3_1_Y_025:49 0.871975627
50 nand3_1_Y_025:50 0.871975627
51 nand3_1_Y_025:51 0.871975627
52 nand3_1_Y_025:52 0.871975627
53 nand3_1_Y_025:53 0.871975627
54 nand3_1_Y_025:54 0.871975627
55 nand3_1_Y_025:55 0.871975627
56 nand3_1_Y_025:56 0.871975627
57 nand3_1_Y_025:57 0.871975627
58 nand3_1_Y_025:58 0.871975627
59 nand3_1_Y_025:59 0.871975627
60 nand3_1_Y_025:60 0.871975627
61 nand3_1_Y_025:61 0.871975627
62 nand3_1_Y_025:62 0.871975627
63 nand3_1_Y_025:63 0.871975627
64 nand3_1_Y_025:64 0.871975627
65 nand3_1_Y_025:65 0.871975627
66 nand3_1_Y_025:66 0.871975627
67 nand3_1_Y_025:67 0.871975627
68 nand3_1_Y_025:68 0.871975627
69 nand3_1_Y_025:69 0.871975627
70 nand3_1_Y_025:70 0.871975627
71 nand3_1_Y_025:71 0.871975627
72 nand3_1_Y_025:72 0.871975627
73 nand3_1_Y_025:73 0.871975627
74 nand3_1_Y_025:74 0.871975627
75 nand3_1_Y_025:75 0.871975627
76 nand3_1_Y_025:76 0.871975627
77 nand3_1_Y_025:77 0.871975627
78 nand3_1_Y_025:78 0.871975627
79 nand3_1_Y_025:79 0.871975627
80 nand3_1_Y_025:80 0.871975627
81 nand3_1_Y_025:81 0.871975627
82 nand3_1_Y_025:82 0.871975627
83 nand3_1_Y_025:83 0.871975627
84 nand3_1_Y_025:84 0.871975627
85 nand3_1_Y_025:85 0.871975627
86 nand3_1_Y_025:86 0.435987814
*RES
1 u0:Y nand3_1_Y_025:1 0
2 nand3_1_Y_025:1 nand3_1_Y_025:2 748.7836
3 nand3_1_Y_025:2 nand3_1_Y_025:3 748.7836
4 nand3_1_Y_025:3 nand3_1_Y_025:4 748.7836
5 nand3_1_Y_025:4 nand3_1_Y_025:5 748.7836
6 nand3_1_Y_025:5 nand3_1_Y_025:6 748.7836
7 nand3_1_Y_025:6 nand3_1_Y_025:7 748.7836
8 nand3_1_Y_025:7 nand3_1_Y_025:8 748.7836
9 nand3_1_Y_025:8 nand3_1_Y_025:9 748.7836
10 nand3_1_Y_025:9 nand3_1_Y_025:10 748.7836
11 nand3_1_Y_025:10 nand3_1_Y_025:11 748.7836
12 nand3_1_Y_025:11 nand3_1_Y_025:12 748.7836
13 nand3_1_Y_025:12 nand3_1_Y_025:13 748.7836
14 nand3_1_Y_025:13 nand3_1_Y_025:14 748.7836
15 nand3_1_Y_025:14 nand3_1_Y_025:15 748.7836
16 nand3_1_Y_025:15 nand3_1_Y_025:16 748.7836
17 nand3_1_Y_025:16 nand3_1_Y_025:17 748.7836
18 nand3_1_Y_025:17 nand3_1_Y_025:18 748.7836
19 nand3_1_Y_025:18 nand3_1_Y_025:19 748.7836
20 nand3_1_Y_025:19 nand3_1_Y_025:20 748.7836
21 nand3_1_Y_025:20 nand3_1_Y_025:21 748.7836
22 nand3_1_Y_025:21 nand3_1_Y_025:22 748.7836
23 nand3_1_Y_025:22 nand3_1_Y_025:23 748.7836
24 nand3_1_Y_025:23 nand3_1_Y_025:24 748.7836
25 nand3_1_Y_025:24 nand3_1_Y_025:25 748.7836
26 nand3_1_Y_025:25 nand3_1_Y_025:26 748.7836
27 nand3_1_Y_025:26 nand3_1_Y_025:27 748.7836
28 nand3_1_Y_025:27 nand3_1_Y_025:28 748.7836
29 nand3_1_Y_025:28 nand3_1_Y_025:29 748.7836
30 nand3_1_Y_025:29 nand3_1_Y_025:30 748.7836
31 nand3_1_Y_025:30 nand3_1_Y_025:31 748.7836
32 nand3_1_Y_025:31 nand3_1_Y_025:32 748.7836
33 nand3_1_Y_025:32 nand3_1_Y_025:33 748.7836
34 nand3_1_Y_025:33 nand3_1_Y_025:34 748.7836
35 nand3_1_Y_025:34 nand3_1_Y_025:35 748.7836
36 nand3_1_Y_025:35 nand3_1_Y_025:36 748.7836
37 nand3_1_Y_025:36 nand3_1_Y_025:37 748.7836
38 nand3_1_Y_025:37 nand3_1_Y_025:38 748.7836
39 nand3_1_Y_025:38 nand3_1_Y_025:39 748.7836
40 nand3_1_Y_025:39 nand3_1_Y_025:40 748.7836
41 nand3_1_Y_025:40 nand3_1_Y_025:41 748.7836
42 nand3_1_Y_025:41 nand3_1_Y_025:42 748.7836
43 nand3_1_Y_025:42 nand3_1_Y_025:43 748.7836
44 nand3_1_Y_025:43 nand3_1_Y_025:44 748.7836
45 nand3_1_Y_025:44 nand3_1_Y_025:45 748.7836
46 nand3_1_Y_025:45 nand3_1_Y_025:46 748.7836
47 nand3_1_Y_025:46 nand3_1_Y_025:47 748.7836
48 nand3_1_Y_025:47 nand3_1_Y_025:48 748.7836
49 nand3_1_Y_025:48 nand3_1_Y_025:49 748.7836
50 nand3_1_Y_025:49 nand3_1_Y_025:50 748.7836
51 nand3_1_Y_025:50 nand3_1_Y_025:51 748.7836
52 nand3_1_Y_025:51 nand3_1_Y_025:52 748.7836
53 nand3_1_Y_025:52 nand3_1_Y_025:53 748.7836
54 nand3_1_Y_025:53 nand3_1_Y_025:54 748.7836
55 nand3_1_Y_025:54 nand3_1_Y_025:55 748.7836
56 nand3_1_Y_025:55 nand3_1_Y_025:56 748.7836
57 nand3_1_Y_025:56 nand3_1_Y_025:57 748.7836
58 nand3_1_Y_025:57 nand3_1_Y_025:58 748.7836
59 nand3_1_Y_025:58 nand3_1_Y_025:59 748.7836
60 nand3_1_Y_025:59 nand3_1_Y_025:60 748.7836
61 nand3_1_Y_025:60 nand3_1_Y_025:61 748.7836
62 nand3_1_Y_025:61 nand3_1_Y_025:62 748.7836
63 nand3_1_Y_025:62 nand3_1_Y_025:63 748.7836
64 nand3_1_Y_025:63 nand3_1_Y_025:64 748.7836
65 nand3_1_Y_025:64 nand3_1_Y_025:65 748.7836
66 nand3_1_Y_025:65 nand3_1_Y_025:66 748.7836
67 nand3_1_Y_025:66 nand3_1_Y_025:67 748.7836
68 nand3_1_Y_025:67 nand3_1_Y_025:68 748.7836
69 nand3_1_Y_025:68 nand3_1_Y_025:69 748.7836
70 nand3_1_Y_025:69 nand3_1_Y_025:70 748.7836
71 nand3_1_Y_025:70 nand3_1_Y_025:71 748.7836
72 nand3_1_Y_025:71 nand3_1_Y_025:72 748.7836
73 nand3_1_Y_025:72 nand3_1_Y_025:73 748.7836
74 nand3_1_Y_025:73 nand3_1_Y_025:74 748.7836
75 nand3_1_Y_025:74 nand3_1_Y_025:75 748.7836
76 nand3_1_Y_025:75 nand3_1_Y_025:76 748.7836
77 nand3_1_Y_025:76 nand3_1_Y_025:77 748.7836
78 nand3_1_Y_025:77 nand3_1_Y_025:78 748.7836
79 nand3_1_Y_025:78 nand3_1_Y_025:79 748.7836
80 nand3_1_Y_025:79 nand3_1_Y_025:80 748.7836
81 nand3_1_Y_025:80 nand3_1_Y_025:81 748.7836
82 nand3_1_Y_025:81 nand3_1_Y_025:82 748.7836
83 nand3_1_Y_025:82 nand3_1_Y_025:83 748.7836
84 nand3_1_Y_025:83 nand3_1_Y_025:84 748.7836
85 nand3_1_Y_025:84 nand3_1_Y_025:85 748.7836
86 nand3_1_Y_025:85 nand3_1_Y_025:86 748.7836
87 nand3_1_Y_025:86 u1:B 0
*END
