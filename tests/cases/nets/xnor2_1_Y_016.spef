// Written by abceff nets -seed 1
// Case net xnor2_1_Y_016: xnor2_1 Y driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_016"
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

*D_NET xnor2_1_Y_016 63.3456955
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 xnor2_1_Y_016:1 0.428011456
2 xnor2_1_Y_016:2 0.856022912
3 xnor2_1_Y_016:3 0.856022912
4 xnor2_1_Y_016:4 0.856022912
5 xnor2_1_Y_016:5 0.856022912
6 xnor2_1_Y_016:6 0.856022912
7 xnor2_1_Y_016:7 0.856022912
8 xnor2_1_Y_016:8 0.856022912
9 xnor2_1_Y_016:9 0.856022912
10 xnor2_1_Y_016:10 0.856022912
11 xnor2_1_Y_016:11 0.856022912
12 xnor2_1_Y_016:12 0.856022912
13 xnor2_1_Y_016:13 0.856022912
14 xnor2_1_Y_016:14 0.856022912
15 xnor2_1_Y_016:15 0.856022912
16 xnor2_1_Y_016:16 0.856022912
17 xnor2_1_Y_016:17 0.856022912
18 xnor2_1_Y_016:18 0.856022912
19 xnor2_1_Y_016:19 0.856022912
20 xnor2_1_Y_016:20 0.856022912
21 xnor2_1_Y_016:21 0.856022912
22 xnor2_1_Y_016:22 0.856022912
23 xnor2_1_Y_016:23 0.856022912
24 xnor2_1_Y_016:24 0.856022912
25 xnor2_1_Y_016:25 0.856022912
26 xnor2_1_Y_016:26 0.856022912
27 xnor2_1_Y_016:27 0.856022912
28 xnor2_1_Y_016:28 0.856022912
29 xnor2_1_Y_016:29 0.856022912
30 xnor2_1_Y_016:30 0.856022912
31 xnor2_1_Y_016:31 0.856022912
32 xnor2_1_Y_016:32 0.856022912
33 xnor2_1_Y_016:33 0.856022912
34 xnor2_1_Y_016:34 0.856022912
35 xnor2_1_Y_016:35 0.856022912
36 xnor2_1_Y_016:36 0.856022912
37 xnor2_1_Y_016:37 0.856022912
38 xnor2_1_Y_016:38 1.26150745
39 xnor2_1_Y_016:39 0.833495994
40 xnor2_1_Y_016:40 0.833495994
41 xnor2_1_Y_016:41 0.833495994
42 xnor2_1_Y_016:42 0.833495994
43 xnor2_1_Y_016:43 0.833495994
44 xnor2_1_Y_016:44 0.833495994
45 xnor2_1_Y_016:45 0.833495994
46 xnor2_1_Y_016:46 0.833495994
47 xnor2_1_Y_016:47 0.833495994
48 xnor2_1_Y_016:48 0.833495994
49 xnor2_1_Y_016:49 0.833495994
50 xnor2_1_Y_016:50 0.833495994
51 xnor2_1_Y_016:51 0.833495994
52 xnor2_1_Y_016:52 0.833495994
53 xnor2_1_Y_016:53 0.833495994
54 xnor2_1_Y_016:54 0.833495994
55 xnor2_1_Y_016:55 0.833495994
56 xnor2_1_Y_016:56 0.833495994
57 xnor2_1_Y_016:57 0.416747997
58 xnor2_1_Y_016:58 0.833495994
59 xnor2_1_Y_016:59 0.833495994
60 xnor2_1_Y_016:60 0.833495994
61 xnor2_1_Y_016:61 0.833495994
62 xnor2_1_Y_016:62 0.833495994
63 xnor2_1_Y_016:63 0.833495994
64 xnor2_1_Y_016:64 0.833495994
65 xnor2_1_Y_016:65 0.833495994
66 xnor2_1_Y_016:66 0.833495994
67 xnor2_1_Y_016:67 0.833495994
68 xnor2_1_Y_016:68 0.833495994
69 xnor2_1_Y_016:69 0.833495994
70 xnor2_1_Y_016:70 0.833495994
71 xnor2_1_Y_016:71 0.833495994
72 xnor2_1_Y_016:72 0.833495994
73 xnor2_1_Y_016:73 0.833495994
74 xnor2_1_Y_016:74 0.833495994
75 xnor2_1_Y_016:75 0.833495994
76 xnor2_1_Y_016:76 0.416747997
*RES
1 u0:Y xnor2_1_Y_016:1 0
2 xnor2_1_Y_016:1 xnor2_1_Y_016:2 735.084672
3 xnor2_1_Y_016:2 xnor2_1_Y_016:3 735.084672
4 xnor2_1_Y_016:3 xnor2_1_Y_016:4 735.084672
5 xnor2_1_Y_016:4 xnor2_1_Y_016:5 735.084672
6 xnor2_1_Y_016:5 xnor2_1_Y_016:6 735.084672
7 xnor2_1_Y_016:6 xnor2_1_Y_016:7 735.084672
8 xnor2_1_Y_016:7 xnor2_1_Y_016:8 735.084672
9 xnor2_1_Y_016:8 xnor2_1_Y_016:9 735.084672
10 xnor2_1_Y_016:9 xnor2_1_Y_016:10 735.084672
11 xnor2_1_Y_016:10 xnor2_1_Y_016:11 735.084672
12 xnor2_1_Y_016:11 xnor2_1_Y_016:12 735.084672
13 xnor2_1_Y_016:12 xnor2_1_Y_016:13 735.084672
14 xnor2_1_Y_016:13 xnor2_1_Y_016:14 735.084672
15 xnor2_1_Y_016:14 xnor2_1_Y_016:15 735.084672
16 xnor2_1_Y_016:15 xnor2_1_Y_016:16 735.084672
17 xnor2_1_Y_016:16 xnor2_1_Y_016:17 735.084672
18 xnor2_1_Y_016:17 xnor2_1_Y_016:18 735.084672
19 xnor2_1_Y_016:18 xnor2_1_Y_016:19 735.084672
20 xnor2_1_Y_016:19 xnor2_1_Y_016:20 735.084672
21 xnor2_1_Y_016:20 xnor2_1_Y_016:21 735.084672
22 xnor2_1_Y_016:21 xnor2_1_Y_016:22 735.084672
23 xnor2_1_Y_016:22 xnor2_1_Y_016:23 735.084672
24 xnor2_1_Y_016:23 xnor2_1_Y_016:24 735.084672
25 xnor2_1_Y_016:24 xnor2_1_Y_016:25 735.084672
26 xnor2_1_Y_016:25 xnor2_1_Y_016:26 735.084672
27 xnor2_1_Y_016:26 xnor2_1_Y_016:27 735.084672
28 xnor2_1_Y_016:27 xnor2_1_Y_016:28 735.084672
29 xnor2_1_Y_016:28 xnor2_1_Y_016:29 735.084672
30 xnor2_1_Y_016:29 xnor2_1_Y_016:30 735.084672
31 xnor2_1_Y_016:30 xnor2_1_Y_016:31 735.084672
32 xnor2_1_Y_016:31 xnor2_1_Y_016:32 735.084672
33 xnor2_1_Y_016:32 xnor2_1_Y_016:33 735.084672
34 xnor2_1_Y_016:33 xnor2_1_Y_016:34 735.084672
35 xnor2_1_Y_016:34 xnor2_1_Y_016:35 735.084672
36 xnor2_1_Y_016:35 xnor2_1_Y_016:36 735.084672
37 xnor2_1_Y_016:36 xnor2_1_Y_016:37 735.084672
38 xnor2_1_Y_016:37 xnor2_1_Y_016:38 735.084672
39 xnor2_1_Y_016:38 xnor2_1_Y_016:39 715.740339
40 xnor2_1_Y_016:39 xnor2_1_Y_016:40 715.740339
41 xnor2_1_Y_016:40 xnor2_1_Y_016:41 715.740339
42 xnor2_1_Y_016:41 xnor2_1_Y_016:42 715.740339
43 xnor2_1_Y_016:42 xnor2_1_Y_016:43 715.740339
44 xnor2_1_Y_016:43 xnor2_1_Y_016:44 715.740339
45 xnor2_1_Y_016:44 xnor2_1_Y_016:45 715.740339
46 xnor2_1_Y_016:45 xnor2_1_Y_016:46 715.740339
47 xnor2_1_Y_016:46 xnor2_1_Y_016:47 715.740339
48 xnor2_1_Y_016:47 xnor2_1_Y_016:48 715.740339
49 xnor2_1_Y_016:48 xnor2_1_Y_016:49 715.740339
50 xnor2_1_Y_016:49 xnor2_1_Y_016:50 715.740339
51 xnor2_1_Y_016:50 xnor2_1_Y_016:51 715.740339
52 xnor2_1_Y_016:51 xnor2_1_Y_016:52 715.740339
53 xnor2_1_Y_016:52 xnor2_1_Y_016:53 715.740339
54 xnor2_1_Y_016:53 xnor2_1_Y_016:54 715.740339
55 xnor2_1_Y_016:54 xnor2_1_Y_016:55 715.740339
56 xnor2_1_Y_016:55 xnor2_1_Y_016:56 715.740339
57 xnor2_1_Y_016:56 xnor2_1_Y_016:57 715.740339
58 xnor2_1_Y_016:57 u1:B 0
59 xnor2_1_Y_016:38 xnor2_1_Y_016:58 715.740339
60 xnor2_1_Y_016:58 xnor2_1_Y_016:59 715.740339
61 xnor2_1_Y_016:59 xnor2_1_Y_016:60 715.740339
62 xnor2_1_Y_016:60 xnor2_1_Y_016:61 715.740339
63 xnor2_1_Y_016:61 xnor2_1_Y_016:62 715.740339
64 xnor2_1_Y_016:62 xnor2_1_Y_016:63 715.740339
65 xnor2_1_Y_016:63 xnor2_1_Y_016:64 715.740339
66 xnor2_1_Y_016:64 xnor2_1_Y_016:65 715.740339
67 xnor2_1_Y_016:65 xnor2_1_Y_016:66 715.740339
68 xnor2_1_Y_016:66 xnor2_1_Y_016:67 715.740339
69 xnor2_1_Y_016:67 xnor2_1_Y_016:68 715.740339
70 xnor2_1_Y_016:68 xnor2_1_Y_016:69 715.740339
71 xnor2_1_Y_016:69 xnor2_1_Y_016:70 715.740339
72 xnor2_1_Y_016:70 xnor2_1_Y_016:71 715.740339
73 xnor2_1_Y_016:71 xnor2_1_Y_016:72 715.740339
74 xnor2_1_Y_016:72 xnor2_1_Y_016:73 715.740339
75 xnor2_1_Y_016:73 xnor2_1_Y_016:74 715.740339
76 xnor2_1_Y_016:74 xnor2_1_Y_016:75 715.740339
77 xnor2_1_Y_016:75 xnor2_1_Y_016:76 715.740339
78 xnor2_1_Y_016:76 u2:B 0
*END
