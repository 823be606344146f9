// Written by abceff nets -seed 1
// Case net fa_1_SUM_032: fa_1 SUM driving a chain of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_032"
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

*D_NET fa_1_SUM_032 67.1468938
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_SUM_032:1 0.419668086
2 fa_1_SUM_032:2 0.839336173
3 fa_1_SUM_032:3 0.839336173
4 fa_1_SUM_032:4 0.839336173
5 fa_1_SUM_032:5 0.839336173
6 fa_1_SUM_032:6 0.839336173
7 fa_1_SUM_032:7 0.839336173
8 fa_1_SUM_032:8 0.839336173
9 fa_1_SUM_032:9 0.839336173
10 fa_1_SUM_032:10 0.839336173
11 fa_1_SUM_032:11 0.839336173
12 fa_1_SUM_032:12 0.839336173
13 fa_1_SUM_032:13 0.839336173
14 fa_1_SUM_032:14 0.839336173
15 fa_1_SUM_032:15 0.839336173
16 fa_1_SUM_032:16 0.839336173
17 fa_1_SUM_032:17 0.839336173
18 fa_1_SUM_032:18 0.839336173
19 fa_1_SUM_032:19 0.839336173
20 fa_1_SUM_032:20 0.839336173
21 fa_1_SUM_032:21 0.839336173
22 fa_1_SUM_032:22 0.839336173
23 fa_1_SUM_032:23 0.839336173
24 fa_1_SUM_032:24 0.839336173
25 fa_1_SUM_032:25 0.839336173
26 fa_1_SUM_032:26 0.839336173
27 fa_1_SUM_032:27 0.839336173
28 fa_1_SUM_032:28 0.839336173
29 fa_1_SUM_032:29 0.839336173
30 fa_1_SUM_032:30 0.839336173
31 fa_1_SUM_032:31 0.839336173
32 fa_1_SUM_032:32 0.839336173
33 fa_1_SUM_032:33 0.839336173
34 fa_1_SUM_032:34 0.839336173
35 fa_1_SUM_032:35 0.839336173
36 fa_1_SUM_032:36 0.839336173
37 fa_1_SUM_032:37 0.839336173
38 fa_1_SUM_032:38 0.839336173
39 fa_1_SUM_032:39 0.839336173
40 fa_1_SUM_032:40 0.839336173
41 fa_1_SUM_032:41 0.839336173
42 fa_1_SUM_032:42 0.839336173
43 fa_1_SUM_032:43 0.839336173
44 fa_1_SUM_032:44 0.839336173
45 fa_1_SUM_032:45 0.839336173
46 fa_1_SUM_032:46 0.839336173
47 fa_1_SUM_032:47 0.839336173
48 fa_1_SUM_032:48 0.839336173
49 fa_1_SUM_032:49 0.839336173
50 fa_1_SUM_032:50 0.839336173
51 fa_1_SUM_032:51 0.839336173
52 fa_1_SUM_032:52 0.839336173
53 fa_1_SUM_032:53 0.839336173
54 fa_1_SUM_032:54 0.839336173
55 fa_1_SUM_032:55 0.839336173
56 fa_1_SUM_032:56 0.839336173
57 fa_1_SUM_032:57 0.839336173
58 fa_1_SUM_032:58 0.839336173
59 fa_1_SUM_032:59 0.839336173
60 fa_1_SUM_032:60 0.839336173
61 fa_1_SUM_032:61 0.839336173
62 fa_1_SUM_032:62 0.839336173
63 fa_1_SUM_032:63 0.839336173
64 fa_1_SUM_032:64 0.839336173
65 fa_1_SUM_032:65 0.839336173
66 fa_1_SUM_032:66 0.839336173
67 fa_1_SUM_032:67 0.839336173
68 fa_1_SUM_032:68 0.839336173
69 fa_1_SUM_032:69 0.839336173
70 fa_1_SUM_032:70 0.839336173
71 fa_1_SUM_032:71 0.839336173
72 fa_1_SUM_032:72 0.839336173
73 fa_1_SUM_032:73 0.839336173
74 fa_1_SUM_032:74 0.839336173
75 fa_1_SUM_032:75 0.839336173
76 fa_1_SUM_032:76 0.839336173
77 fa_1_SUM_032:77 0.839336173
78 fa_1_SUM_032:78 0.839336173
79 fa_1_SUM_032:79 0.839336173
80 fa_1_SUM_032:80 0.839336173
81 fa_1_SUM_032:81 0.419668086
*RES
1 u0:SUM fa_1_SUM_032:1 0
2 fa_1_SUM_032:1 fa_1_SUM_032:2 720.755422
3 fa_1_SUM_032:2 fa_1_SUM_032:3 720.755422
4 fa_1_SUM_032:3 fa_1_SUM_032:4 720.755422
5 fa_1_SUM_032:4 fa_1_SUM_032:5 720.755422
6 fa_1_SUM_032:5 fa_1_SUM_032:6 720.755422
7 fa_1_SUM_032:6 fa_1_SUM_032:7 720.755422
8 fa_1_SUM_032:7 fa_1_SUM_032:8 720.755422
9 fa_1_SUM_032:8 fa_1_SUM_032:9 720.755422
10 fa_1_SUM_032:9 fa_1_SUM_032:10 720.755422
11 fa_1_SUM_032:10 fa_1_SUM_032:11 720.755422
12 fa_1_SUM_032:11 fa_1_SUM_032:12 720.755422
13 fa_1_SUM_032:12 fa_1_SUM_032:13 720.755422
14 fa_1_SUM_032:13 fa_1_SUM_032:14 720.755422
15 fa_1_SUM_032:14 fa_1_SUM_032:15 720.755422
16 fa_1_SUM_032:15 fa_1_SUM_032:16 720.755422
17 fa_1_SUM_032:16 fa_1_SUM_032:17 720.755422
18 fa_1_SUM_032:17 fa_1_SUM_032:18 720.755422
19 fa_1_SUM_032:18 fa_1_SUM_032:19 720.755422
20 fa_1_SUM_032:19 fa_1_SUM_032:20 720.755422
21 fa_1_SUM_032:20 fa_1_SUM_032:21 720.755422
22 fa_1_SUM_032:21 u1:A 0
23 fa_1_SUM_032:21 fa_1_SUM_032:22 720.755422
24 fa_1_SUM_032:22 fa_1_SUM_032:23 720.755422
25 fa_1_SUM_032:23 fa_1_SUM_032:24 720.755422
26 fa_1_SUM_032:24 fa_1_SUM_032:25 720.755422
27 fa_1_SUM_032:25 fa_1_SUM_032:26 720.755422
28 fa_1_SUM_032:26 fa_1_SUM_032:27 720.755422
29 fa_1_SUM_032:27 fa_1_SUM_032:28 720.755422
30 fa_1_SUM_032:28 fa_1_SUM_032:29 720.755422
31 fa_1_SUM_032:29 fa_1_SUM_032:30 720.755422
32 fa_1_SUM_032:30 fa_1_SUM_032:31 720.755422
33 fa_1_SUM_032:31 fa_1_SUM_032:32 720.755422
34 fa_1_SUM_032:32 fa_1_SUM_032:33 720.755422
35 fa_1_SUM_032:33 fa_1_SUM_032:34 720.755422
36 fa_1_SUM_032:34 fa_1_SUM_032:35 720.755422
37 fa_1_SUM_032:35 fa_1_SUM_032:36 720.755422
38 fa_1_SUM_032:36 fa_1_SUM_032:37 720.755422
39 fa_1_SUM_032:37 fa_1_SUM_032:38 720.755422
40 fa_1_SUM_032:38 fa_1_SUM_032:39 720.755422
41 fa_1_SUM_032:39 fa_1_SUM_032:40 720.755422
42 fa_1_SUM_032:40 fa_1_SUM_032:41 720.755422
43 fa_1_SUM_032:41 u2:B 0
44 fa_1_SUM_032:41 fa_1_SUM_032:42 720.755422
45 fa_1_SUM_032:42 fa_1_SUM_032:43 720.755422
46 fa_1_SUM_032:43 fa_1_SUM_032:44 720.755422
47 fa_1_SUM_032:44 fa_1_SUM_032:45 720.755422
48 fa_1_SUM_032:45 fa_1_SUM_032:46 720.755422
49 fa_1_SUM_032:46 fa_1_SUM_032:47 720.755422
50 fa_1_SUM_032:47 fa_1_SUM_032:48 720.755422
51 fa_1_SUM_032:48 fa_1_SUM_032:49 720.755422
52 fa_1_SUM_032:49 fa_1_SUM_032:50 720.755422
53 fa_1_SUM_032:50 fa_1_SUM_032:51 720.755422
54 fa_1_SUM_032:51 fa_1_SUM_032:52 720.755422
55 fa_1_SUM_032:52 fa_1_SUM_032:53 720.755422
56 fa_1_SUM_032:53 fa_1_SUM_032:54 720.755422
57 fa_1_SUM_032:54 fa_1_SUM_032:55 720.755422
58 fa_1_SUM_032:55 fa_1_SUM_032:56 720.755422
59 fa_1_SUM_032:56 fa_1_SUM_032:57 720.755422
60 fa_1_SUM_032:57 fa_1_SUM_032:58 720.755422
61 fa_1_SUM_032:58 fa_1_SUM_032:59 720.755422
62 fa_1_SUM_032:59 fa_1_SUM_032:60 720.755422
63 fa_1_SUM_032:60 fa_1_SUM_032:61 720.755422
64 fa_1_SUM_032:61 u3:B 0
65 fa_1_SUM_032:61 fa_1_SUM_032:62 720.755422
66 fa_1_SUM_032:62 fa_1_SUM_032:63 720.755422
67 fa_1_SUM_032:63 fa_1_SUM_032:64 720.755422
68 fa_1_SUM_032:64 fa_1_SUM_032:65 720.755422
69 fa_1_SUM_032:65 fa_1_SUM_032:66 720.755422
70 fa_1_SUM_032:66 fa_1_SUM_032:67 720.755422
71 fa_1_SUM_032:67 fa_1_SUM_032:68 720.755422
72 fa_1_SUM_032:68 fa_1_SUM_032:69 720.755422
73 fa_1_SUM_032:69 fa_1_SUM_032:70 720.755422
74 fa_1_SUM_032:70 fa_1_SUM_032:71 720.755422
75 fa_1_SUM_032:71 fa_1_SUM_032:72 720.755422
76 fa_1_SUM_032:72 fa_1_SUM_032:73 720.755422
77 fa_1_SUM_032:73 fa_1_SUM_032:74 720.755422
78 fa_1_SUM_032:74 fa_1_SUM_032:75 720.755422
79 fa_1_SUM_032:75 fa_1_SUM_032:76 720.755422
80 fa_1_SUM_032:76 fa_1_SUM_032:77 720.755422
81 fa_1_SUM_032:77 fa_1_SUM_032:78 720.755422
82 fa_1_SUM_032:78 fa_1_SUM_032:79 720.755422
83 fa_1_SUM_032:79 fa_1_SUM_032:80 720.755422
84 fa_1_SUM_032:80 fa_1_SUM_032:81 720.755422
85 fa_1_SUM_032:81 u4:B 0
*END
