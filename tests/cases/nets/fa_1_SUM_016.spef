// Written by abceff nets -seed 1
// Case net fa_1_SUM_016: fa_1 SUM driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_016"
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

*D_NET fa_1_SUM_016 65.1437964
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_SUM_016:1 0.428577608
2 fa_1_SUM_016:2 0.857155216
3 fa_1_SUM_016:3 0.857155216
4 fa_1_SUM_016:4 0.857155216
5 fa_1_SUM_016:5 0.857155216
6 fa_1_SUM_016:6 0.857155216
7 fa_1_SUM_016:7 0.857155216
8 fa_1_SUM_016:8 0.857155216
9 fa_1_SUM_016:9 0.857155216
10 fa_1_SUM_016:10 0.857155216
11 fa_1_SUM_016:11 0.857155216
12 fa_1_SUM_016:12 0.857155216
13 fa_1_SUM_016:13 0.857155216
14 fa_1_SUM_016:14 0.857155216
15 fa_1_SUM_016:15 0.857155216
16 fa_1_SUM_016:16 0.857155216
17 fa_1_SUM_016:17 0.857155216
18 fa_1_SUM_016:18 0.857155216
19 fa_1_SUM_016:19 0.857155216
20 fa_1_SUM_016:20 0.857155216
21 fa_1_SUM_016:21 0.857155216
22 fa_1_SUM_016:22 0.857155216
23 fa_1_SUM_016:23 0.857155216
24 fa_1_SUM_016:24 0.857155216
25 fa_1_SUM_016:25 0.857155216
26 fa_1_SUM_016:26 0.857155216
27 fa_1_SUM_016:27 0.857155216
28 fa_1_SUM_016:28 0.857155216
29 fa_1_SUM_016:29 0.857155216
30 fa_1_SUM_016:30 0.857155216
31 fa_1_SUM_016:31 0.857155216
32 fa_1_SUM_016:32 0.857155216
33 fa_1_SUM_016:33 0.857155216
34 fa_1_SUM_016:34 0.857155216
35 fa_1_SUM_016:35 0.857155216
36 fa_1_SUM_016:36 0.857155216
37 fa_1_SUM_016:37 0.857155216
38 fa_1_SUM_016:38 0.857155216
39 fa_1_SUM_016:39 0.857155216
40 fa_1_SUM_016:40 0.857155216
41 fa_1_SUM_016:41 0.857155216
42 fa_1_SUM_016:42 0.857155216
43 fa_1_SUM_016:43 0.857155216
44 fa_1_SUM_016:44 0.857155216
45 fa_1_SUM_016:45 0.857155216
46 fa_1_SUM_016:46 0.857155216
47 fa_1_SUM_016:47 0.857155216
48 fa_1_SUM_016:48 0.857155216
49 fa_1_SUM_016:49 0.857155216
50 fa_1_SUM_016:50 0.857155216
51 fa_1_SUM_016:51 0.857155216
52 fa_1_SUM_016:52 0.857155216
53 fa_1_SUM_016:53 0.857155216
54 fa_1_SUM_016:54 0.857155216
55 fa_1_SUM_016:55 0.857155216
56 fa_1_SUM_016:56 0.857155216
57 fa_1_SUM_016:57 0.857155216
58 fa_1_SUM_016:58 0.857155216
59 fa_1_SUM_016:59 0.857155216
60 fa_1_SUM_016:60 0.857155216
61 fa_1_SUM_016:61 0.857155216
62 fa_1_SUM_016:62 0.857155216
63 fa_1_SUM_016:63 0.857155216
64 fa_1_SUM_016:64 0.857155216
65 fa_1_SUM_016:65 0.857155216
66 fa_1_SUM_016:66 0.857155216
67 fa_1_SUM_016:67 0.857155216
68 fa_1_SUM_016:68 0.857155216
69 fa_1_SUM_016:69 0.857155216
70 fa_1_SUM_016:70 0.857155216
71 fa_1_SUM_016:71 0.857155216
72 fa_1_SUM_016:72 0.857155216
73 fa_1_SUM_016:73 0.857155216
74 fa_1_SUM_016:74 0.857155216
75 fa_1_SUM_016:75 0.857155216
76 fa_1_SUM_016:76 0.857155216
77 fa_1_SUM_016:77 0.428577608
*RES
1 u0:SUM fa_1_SUM_016:1 0
2 fa_1_SUM_016:1 fa_1_SUM_016:2 736.057005
3 fa_1_SUM_016:2 fa_1_SUM_016:3 736.057005
4 fa_1_SUM_016:3 fa_1_SUM_016:4 736.057005
5 fa_1_SUM_016:4 fa_1_SUM_016:5 736.057005
6 fa_1_SUM_016:5 fa_1_SUM_016:6 736.057005
7 fa_1_SUM_016:6 fa_1_SUM_016:7 736.057005
8 fa_1_SUM_016:7 fa_1_SUM_016:8 736.057005
9 fa_1_SUM_016:8 fa_1_SUM_016:9 736.057005
10 fa_1_SUM_016:9 fa_1_SUM_016:10 736.057005
11 fa_1_SUM_016:10 fa_1_SUM_016:11 736.057005
12 fa_1_SUM_016:11 fa_1_SUM_016:12 736.057005
13 fa_1_SUM_016:12 fa_1_SUM_016:13 736.057005
14 fa_1_SUM_016:13 fa_1_SUM_016:14 736.057005
15 fa_1_SUM_016:14 fa_1_SUM_016:15 736.057005
16 fa_1_SUM_016:15 fa_1_SUM_016:16 736.057005
17 fa_1_SUM_016:16 fa_1_SUM_016:17 736.057005
18 fa_1_SUM_016:17 fa_1_SUM_016:18 736.057005
19 fa_1_SUM_016:18 fa_1_SUM_016:19 736.057005
20 fa_1_SUM_016:19 fa_1_SUM_016:20 736.057005
21 fa_1_SUM_016:20 fa_1_SUM_016:21 736.057005
22 fa_1_SUM_016:21 fa_1_SUM_016:22 736.057005
23 fa_1_SUM_016:22 fa_1_SUM_016:23 736.057005
24 fa_1_SUM_016:23 fa_1_SUM_016:24 736.057005
25 fa_1_SUM_016:24 fa_1_SUM_016:25 736.057005
26 fa_1_SUM_016:25 fa_1_SUM_016:26 736.057005
27 fa_1_SUM_016:26 fa_1_SUM_016:27 736.057005
28 fa_1_SUM_016:27 fa_1_SUM_016:28 736.057005
29 fa_1_SUM_016:28 fa_1_SUM_016:29 736.057005
30 fa_1_SUM_016:29 fa_1_SUM_016:30 736.057005
31 fa_1_SUM_016:30 fa_1_SUM_016:31 736.057005
32 fa_1_SUM_016:31 fa_1_SUM_016:32 736.057005
33 fa_1_SUM_016:32 fa_1_SUM_016:33 736.057005
34 fa_1_SUM_016:33 fa_1_SUM_016:34 736.057005
35 fa_1_SUM_016:34 fa_1_SUM_016:35 736.057005
36 fa_1_SUM_016:35 fa_1_SUM_016:36 736.057005
37 fa_1_SUM_016:36 fa_1_SUM_016:37 736.057005
38 fa_1_SUM_016:37 fa_1_SUM_016:38 736.057005
39 fa_1_SUM_016:38 fa_1_SUM_016:39 736.057005
40 fa_1_SUM_016:39 u1:B 0
41 fa_1_SUM_016:39 fa_1_SUM_016:40 736.057005
42 fa_1_SUM_016:40 fa_1_SUM_016:41 736.057005
43 fa_1_SUM_016:41 fa_1_SUM_016:42 736.057005
44 fa_1_SUM_016:42 fa_1_SUM_016:43 736.057005
45 fa_1_SUM_016:43 fa_1_SUM_016:44 736.057005
46 fa_1_SUM_016:44 fa_1_SUM_016:45 736.057005
47 fa_1_SUM_016:45 fa_1_SUM_016:46 736.057005
48 fa_1_SUM_016:46 fa_1_SUM_016:47 736.057005
49 fa_1_SUM_016:47 fa_1_SUM_016:48 736.057005
50 fa_1_SUM_016:48 fa_1_SUM_016:49 736.057005
51 fa_1_SUM_016:49 fa_1_SUM_016:50 736.057005
52 fa_1_SUM_016:50 fa_1_SUM_016:51 736.057005
53 fa_1_SUM_016:51 fa_1_SUM_016:52 736.057005
54 fa_1_SUM_016:52 fa_1_SUM_016:53 736.057005
55 fa_1_SUM_016:53 fa_1_SUM_016:54 736.057005
56 fa_1_SUM_016:54 fa_1_SUM_016:55 736.057005
57 fa_1_SUM_016:55 fa_1_SUM_016:56 736.057005
58 fa_1_SUM_016:56 fa_1_SUM_016:57 736.057005
59 fa_1_SUM_016:57 fa_1_SUM_016:58 736.057005
60 fa_1_SUM_016:58 fa_1_SUM_016:59 736.057005
61 fa_1_SUM_016:59 fa_1_SUM_016:60 736.057005
62 fa_1_SUM_016:60 fa_1_SUM_016:61 736.057005
63 fa_1_SUM_016:61 fa_1_SUM_016:62 736.057005
64 fa_1_SUM_016:62 fa_1_SUM_016:63 736.057005
65 fa_1_SUM_016:63 fa_1_SUM_016:64 736.057005
66 fa_1_SUM_016:64 fa_1_SUM_016:65 736.057005
67 fa_1_SUM_016:65 fa_1_SUM_016:66 736.057005
68 fa_1_SUM_016:66 fa_1_SUM_016:67 736.057005
69 fa_1_SUM_016:67 fa_1_SUM_016:68 736.057005
70 fa_1_SUM_016:68 fa_1_SUM_016:69 736.057005
71 fa_1_SUM_016:69 fa_1_SUM_016:70 736.057005
72 fa_1_SUM_016:70 fa_1_SUM_016:71 736.057005
73 fa_1_SUM_016:71 fa_1_SUM_016:72 736.057005
74 fa_1_SUM_016:72 fa_1_SUM_016:73 736.057005
75 fa_1_SUM_016:73 fa_1_SUM_016:74 736.057005
76 fa_1_SUM_016:74 fa_1_SUM_016:75 736.057005
77 fa_1_SUM_016:75 fa_1_SUM_016:76 736.057005
78 fa_1_SUM_016:76 fa_1_SUM_016:77 736.057005
79 fa_1_SUM_016:77 u2:A 0
*END
