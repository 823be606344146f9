// Written by abceff nets -seed 1
// Case net xnor2_1_Y_014: xnor2_1 Y driving a htree of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_014"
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

*D_NET xnor2_1_Y_014 64.0522911
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 xnor2_1_Y_014:1 0.432785751
2 xnor2_1_Y_014:2 0.865571502
3 xnor2_1_Y_014:3 0.865571502
4 xnor2_1_Y_014:4 0.865571502
5 xnor2_1_Y_014:5 0.865571502
6 xnor2_1_Y_014:6 0.865571502
7 xnor2_1_Y_014:7 0.865571502
8 xnor2_1_Y_014:8 0.865571502
9 xnor2_1_Y_014:9 0.865571502
10 xnor2_1_Y_014:10 0.865571502
11 xnor2_1_Y_014:11 0.865571502
12 xnor2_1_Y_014:12 0.865571502
13 xnor2_1_Y_014:13 0.865571502
14 xnor2_1_Y_014:14 0.865571502
15 xnor2_1_Y_014:15 0.865571502
16 xnor2_1_Y_014:16 0.865571502
17 xnor2_1_Y_014:17 0.865571502
18 xnor2_1_Y_014:18 0.865571502
19 xnor2_1_Y_014:19 0.865571502
20 xnor2_1_Y_014:20 0.865571502
21 xnor2_1_Y_014:21 0.865571502
22 xnor2_1_Y_014:22 0.865571502
23 xnor2_1_Y_014:23 0.865571502
24 xnor2_1_Y_014:24 0.865571502
25 xnor2_1_Y_014:25 0.865571502
26 xnor2_1_Y_014:26 0.865571502
27 xnor2_1_Y_014:27 0.865571502
28 xnor2_1_Y_014:28 0.865571502
29 xnor2_1_Y_014:29 0.865571502
30 xnor2_1_Y_014:30 0.865571502
31 xnor2_1_Y_014:31 0.865571502
32 xnor2_1_Y_014:32 0.865571502
33 xnor2_1_Y_014:33 0.865571502
34 xnor2_1_Y_014:34 0.865571502
35 xnor2_1_Y_014:35 0.865571502
36 xnor2_1_Y_014:36 0.865571502
37 xnor2_1_Y_014:37 0.865571502
38 xnor2_1_Y_014:38 0.865571502
39 xnor2_1_Y_014:39 0.865571502
40 xnor2_1_Y_014:40 0.865571502
41 xnor2_1_Y_014:41 0.865571502
42 xnor2_1_Y_014:42 0.865571502
43 xnor2_1_Y_014:43 0.865571502
44 xnor2_1_Y_014:44 0.865571502
45 xnor2_1_Y_014:45 0.865571502
46 xnor2_1_Y_014:46 0.865571502
47 xnor2_1_Y_014:47 0.865571502
48 xnor2_1_Y_014:48 0.865571502
49 xnor2_1_Y_014:49 0.865571502
50 xnor2_1_Y_014:50 0.865571502
51 xnor2_1_Y_014:51 0.865571502
52 xnor2_1_Y_014:52 0.865571502
53 xnor2_1_Y_014:53 0.865571502
54 xnor2_1_Y_014:54 0.865571502
55 xnor2_1_Y_014:55 0.865571502
56 xnor2_1_Y_014:56 0.865571502
57 xnor2_1_Y_014:57 0.865571502
58 xnor2_1_Y_014:58 0.865571502
59 xnor2_1_Y_014:59 0.865571502
60 xnor2_1_Y_014:60 0.865571502
61 xnor2_1_Y_014:61 0.865571502
62 xnor2_1_Y_014:62 0.865571502
63 xnor2_1_Y_014:63 0.865571502
64 xnor2_1_Y_014:64 0.865571502
65 xnor2_1_Y_014:65 0.865571502
66 xnor2_1_Y_014:66 0.865571502
67 xnor2_1_Y_014:67 0.865571502
68 xnor2_1_Y_014:68 0.865571502
69 xnor2_1_Y_014:69 0.865571502
70 xnor2_1_Y_014:70 0.865571502
71 xnor2_1_Y_014:71 0.865571502
72 xnor2_1_Y_014:72 0.865571502
73 xnor2_1_Y_014:73 0.865571502
74 xnor2_1_Y_014:74 0.865571502
75 xnor2_1_Y_014:75 0.432785751
*RES
1 u0:Y xnor2_1_Y_014:1 0
2 xnor2_1_Y_014:1 xnor2_1_Y_014:2 743.284245
3 xnor2_1_Y_014:2 xnor2_1_Y_014:3 743.284245
4 xnor2_1_Y_014:3 xnor2_1_Y_014:4 743.284245
5 xnor2_1_Y_014:4 xnor2_1_Y_014:5 743.284245
6 xnor2_1_Y_014:5 xnor2_1_Y_014:6 743.284245
7 xnor2_1_Y_014:6 xnor2_1_Y_014:7 743.284245
8 xnor2_1_Y_014:7 xnor2_1_Y_014:8 743.284245
9 xnor2_1_Y_014:8 xnor2_1_Y_014:9 743.284245
10 xnor2_1_Y_014:9 xnor2_1_Y_014:10 743.284245
11 xnor2_1_Y_014:10 xnor2_1_Y_014:11 743.284245
12 xnor2_1_Y_014:11 xnor2_1_Y_014:12 743.284245
13 xnor2_1_Y_014:12 xnor2_1_Y_014:13 743.284245
14 xnor2_1_Y_014:13 xnor2_1_Y_014:14 743.284245
15 xnor2_1_Y_014:14 xnor2_1_Y_014:15 743.284245
16 xnor2_1_Y_014:15 xnor2_1_Y_014:16 743.284245
17 xnor2_1_Y_014:16 xnor2_1_Y_014:17 743.284245
18 xnor2_1_Y_014:17 xnor2_1_Y_014:18 743.284245
19 xnor2_1_Y_014:18 xnor2_1_Y_014:19 743.284245
20 xnor2_1_Y_014:19 xnor2_1_Y_014:20 743.284245
21 xnor2_1_Y_014:20 xnor2_1_Y_014:21 743.284245
22 xnor2_1_Y_014:21 xnor2_1_Y_014:22 743.284245
23 xnor2_1_Y_014:22 xnor2_1_Y_014:23 743.284245
24 xnor2_1_Y_014:23 xnor2_1_Y_014:24 743.284245
25 xnor2_1_Y_014:24 xnor2_1_Y_014:25 743.284245
26 xnor2_1_Y_014:25 xnor2_1_Y_014:26 743.284245
27 xnor2_1_Y_014:26 xnor2_1_Y_014:27 743.284245
28 xnor2_1_Y_014:27 xnor2_1_Y_014:28 743.284245
29 xnor2_1_Y_014:28 xnor2_1_Y_014:29 743.284245
30 xnor2_1_Y_014:29 xnor2_1_Y_014:30 743.284245
31 xnor2_1_Y_014:30 xnor2_1_Y_014:31 743.284245
32 xnor2_1_Y_014:31 xnor2_1_Y_014:32 743.284245
33 xnor2_1_Y_014:32 xnor2_1_Y_014:33 743.284245
34 xnor2_1_Y_014:33 xnor2_1_Y_014:34 743.284245
35 xnor2_1_Y_014:34 xnor2_1_Y_014:35 743.284245
36 xnor2_1_Y_014:35 xnor2_1_Y_014:36 743.284245
37 xnor2_1_Y_014:36 xnor2_1_Y_014:37 743.284245
38 xnor2_1_Y_014:37 xnor2_1_Y_014:38 743.284245
39 xnor2_1_Y_014:38 xnor2_1_Y_014:39 743.284245
40 xnor2_1_Y_014:39 xnor2_1_Y_014:40 743.284245
41 xnor2_1_Y_014:40 xnor2_1_Y_014:41 743.284245
42 xnor2_1_Y_014:41 xnor2_1_Y_014:42 743.284245
43 xnor2_1_Y_014:42 xnor2_1_Y_014:43 743.284245
44 xnor2_1_Y_014:43 xnor2_1_Y_014:44 743.284245
45 xnor2_1_Y_014:44 xnor2_1_Y_014:45 743.284245
46 xnor2_1_Y_014:45 xnor2_1_Y_014:46 743.284245
47 xnor2_1_Y_014:46 xnor2_1_Y_014:47 743.284245
48 xnor2_1_Y_014:47 xnor2_1_Y_014:48 743.284245
49 xnor2_1_Y_014:48 xnor2_1_Y_014:49 743.284245
50 xnor2_1_Y_014:49 xnor2_1_Y_014:50 743.284245
51 xnor2_1_Y_014:50 xnor2_1_Y_014:51 743.284245
52 xnor2_1_Y_014:51 xnor2_1_Y_014:52 743.284245
53 xnor2_1_Y_014:52 xnor2_1_Y_014:53 743.284245
54 xnor2_1_Y_014:53 xnor2_1_Y_014:54 743.284245
55 xnor2_1_Y_014:54 xnor2_1_Y_014:55 743.284245
56 xnor2_1_Y_014:55 xnor2_1_Y_014:56 743.284245
57 xnor2_1_Y_014:56 xnor2_1_Y_014:57 743.284245
58 xnor2_1_Y_014:57 xnor2_1_Y_014:58 743.284245
59 xnor2_1_Y_014:58 xnor2_1_Y_014:59 743.284245
60 xnor2_1_Y_014:59 xnor2_1_Y_014:60 743.284245
61 xnor2_1_Y_014:60 xnor2_1_Y_014:61 743.284245
62 xnor2_1_Y_014:61 xnor2_1_Y_014:62 743.284245
63 xnor2_1_Y_014:62 xnor2_1_Y_014:63 743.284245
64 xnor2_1_Y_014:63 xnor2_1_Y_014:64 743.284245
65 xnor2_1_Y_014:64 xnor2_1_Y_014:65 743.284245
66 xnor2_1_Y_014:65 xnor2_1_Y_014:66 743.284245
67 xnor2_1_Y_014:66 xnor2_1_Y_014:67 743.284245
68 xnor2_1_Y_014:67 xnor2_1_Y_014:68 743.284245
69 xnor2_1_Y_014:68 xnor2_1_Y_014:69 743.284245
70 xnor2_1_Y_014:69 xnor2_1_Y_014:70 743.284245
71 xnor2_1_Y_014:70 xnor2_1_Y_014:71 743.284245
72 xnor2_1_Y_014:71 xnor2_1_Y_014:72 743.284245
73 xnor2_1_Y_014:72 xnor2_1_Y_014:73 743.284245
74 xnor2_1_Y_014:73 xnor2_1_Y_014:74 743.284245
75 xnor2_1_Y_014:74 xnor2_1_Y_014:75 743.284245
76 xnor2_1_Y_014:75 u1:B 0
*END
