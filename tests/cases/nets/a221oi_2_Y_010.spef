// Written by abceff nets -seed 1
// Case net a221oi_2_Y_010: a221oi_2 Y driving a chain of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_010"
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

*D_NET a221oi_2_Y_010 72.8852236
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_010:1 0.433840616
2 a221oi_2_Y_010:2 0.867681233
3 a221oi_2_Y_010:3 0.867681233
4 a221oi_2_Y_010:4 0.867681233
5 a221oi_2_Y_010:5 0.867681233
6 a221oi_2_Y_010:6 0.867681233
7 a221oi_2_Y_010:7 0.867681233
8 a221oi_2_Y_010:8 0.867681233
9 a221oi_2_Y_010:9 0.867681233
10 a221oi_2_Y_010:10 0.867681233
11 a221oi_2_Y_010:11 0.867681233
12 a221oi_2_Y_010:12 0.867681233
13 a221oi_2_Y_010:13 0.867681233
14 a221oi_2_Y_010:14 0.867681233
15 a221oi_2_Y_010:15 0.867681233
16 a221oi_2_Y_010:16 0.867681233
17 a221oi_2_Y_010:17 0.867681233
18 a221oi_2_Y_010:18 0.867681233
19 a221oi_2_Y_010:19 0.867681233
20 a221oi_2_Y_010:20 0.867681233
21 a221oi_2_Y_010:21 0.867681233
22 a221oi_2_Y_010:22 0.867681233
23 a221oi_2_Y_010:23 0.867681233
24 a221oi_2_Y_010:24 0.867681233
25 a221oi_2_Y_010:25 0.867681233
26 a221oi_2_Y_010:26 0.867681233
27 a221oi_2_Y_010:27 0.867681233
28 a221oi_2_Y_010:28 0.867681233
29 a221oi_2_Y_010:29 0.867681233
30 a221oi_2_Y_010:30 0.867681233
31 a221oi_2_Y_010:31 0.867681233
32 a221oi_2_Y_010:32 0.867681233
33 a221oi_2_Y_010:33 0.867681233
34 a221oi_2_Y_010:34 0.867681233
35 a221oi_2_Y_010:35 0.867681233
36 a221oi_2_Y_010:36 0.867681233
37 a221oi_2_Y_010:37 0.867681233
38 a221oi_2_Y_010:38 0.867681233
39 a221oi_2_Y_010:39 0.867681233
40 a221oi_2_Y_010:40 0.867681233
41 a221oi_2_Y_010:41 0.867681233
42 a221oi_2_Y_010:42 0.867681233
43 a221oi_2_Y_010:43 0.867681233
44 a221oi_2_Y_010:44 0.867681233
45 a221oi_2_Y_010:45 0.867681233
46 a221oi_2_Y_010:46 0.867681233
47 a221oi_2_Y_010:47 0.867681233
48 a221oi_2_Y_010:48 0.867681233
49 a221oi_2_Y_010:49 0.867681233
50 a221oi_2_Y_010:50 0.867681233
51 a221oi_2_Y_010:51 0.867681233
52 a221oi_2_Y_010:52 0.867681233
53 a221oi_2_Y_010:53 0.867681233
54 a221oi_2_Y_010:54 0.867681233
55 a221oi_2_Y_010:55 0.867681233
56 a221oi_2_Y_010:56 0.867681233
57 a221oi_2_Y_010:57 0.867681233
58 a221oi_2_Y_010:58 0.867681233
59 a221oi_2_Y_010:59 0.867681233
60 a221oi_2_Y_010:60 0.867681233
61 a221oi_2_Y_010:61 0.867681233
62 a221oi_2_Y_010:62 0.867681233
63 a221oi_2_Y_010:63 0.867681233
64 a221oi_2_Y_010:64 0.867681233
65 a221oi_2_Y_010:65 0.867681233
66 a221oi_2_Y_010:66 0.867681233
67 a221oi_2_Y_010:67 0.867681233
68 a221oi_2_Y_010:68 0.867681233
69 a221oi_2_Y_010:69 0.867681233
70 a221oi_2_Y_010:70 0.867681233
71 a221oi_2_Y_010:71 0.867681233
72 a221oi_2_Y_010:72 0.867681233
73 a221oi_2_Y_010:73 0.867681233
74 a221oi_2_Y_010:74 0.867681233
75 a221oi_2_Y_010:75 0.867681233
76 a221oi_2_Y_010:76 0.867681233
77 a221oi_2_Y_010:77 0.867681233
78 a221oi_2_Y_010:78 0.867681233
79 a221oi_2_Y_010:79 0.867681233
80 a221oi_2_Y_010:80 0.867681233
81 a221oi_2_Y_010:81 0.867681233
82 a221oi_2_Y_010:82 0.867681233
83 a221oi_2_Y_010:83 0.867681233
84 a221oi_2_Y_010:84 0.867681233
85 a221oi_2_Y_010:85 0.433840616
*RES
1 u0:Y a221oi_2_Y_010:1 0
2 a221oi_2_Y_010:1 a221oi_2_Y_010:2 745.095914
3 a221oi_2_Y_010:2 a221oi_2_Y_010:3 745.095914
4 a221oi_2_Y_010:3 a221oi_2_Y_010:4 745.095914
5 a221oi_2_Y_010:4 a221oi_2_Y_010:5 745.095914
6 a221oi_2_Y_010:5 a221oi_2_Y_010:6 745.095914
7 a221oi_2_Y_010:6 a221oi_2_Y_010:7 745.095914
8 a221oi_2_Y_010:7 a221oi_2_Y_010:8 745.095914
9 a221oi_2_Y_010:8 a221oi_2_Y_010:9 745.095914
10 a221oi_2_Y_010:9 a221oi_2_Y_010:10 745.095914
11 a221oi_2_Y_010:10 a221oi_2_Y_010:11 745.095914
12 a221oi_2_Y_010:11 a221oi_2_Y_010:12 745.095914
13 a221oi_2_Y_010:12 a221oi_2_Y_010:13 745.095914
14 a221oi_2_Y_010:13 a221oi_2_Y_010:14 745.095914
15 a221oi_2_Y_010:14 a221oi_2_Y_010:15 745.095914
16 a221oi_2_Y_010:15 a221oi_2_Y_010:16 745.095914
17 a221oi_2_Y_010:16 a221oi_2_Y_010:17 745.095914
18 a221oi_2_Y_010:17 a221oi_2_Y_010:18 745.095914
19 a221oi_2_Y_010:18 a221oi_2_Y_010:19 745.095914
20 a221oi_2_Y_010:19 a221oi_2_Y_010:20 745.095914
21 a221oi_2_Y_010:20 a221oi_2_Y_010:21 745.095914
22 a221oi_2_Y_010:21 a221oi_2_Y_010:22 745.095914
23 a221oi_2_Y_010:22 a221oi_2_Y_010:23 745.095914
24 a221oi_2_Y_010:23 a221oi_2_Y_010:24 745.095914
25 a221oi_2_Y_010:24 a221oi_2_Y_010:25 745.095914
26 a221oi_2_Y_010:25 a221oi_2_Y_010:26 745.095914
27 a221oi_2_Y_010:26 a221oi_2_Y_010:27 745.095914
28 a221oi_2_Y_010:27 a221oi_2_Y_010:28 745.095914
29 a221oi_2_Y_010:28 a221oi_2_Y_010:29 745.095914
30 a221oi_2_Y_010:29 a221oi_2_Y_010:30 745.095914
31 a221oi_2_Y_010:30 a221oi_2_Y_010:31 745.095914
32 a221oi_2_Y_010:31 a221oi_2_Y_010:32 745.095914
33 a221oi_2_Y_010:32 a221oi_2_Y_010:33 745.095914
34 a221oi_2_Y_010:33 a221oi_2_Y_010:34 745.095914
35 a221oi_2_Y_010:34 a221oi_2_Y_010:35 745.095914
36 a221oi_2_Y_010:35 a221oi_2_Y_010:36 745.095914
37 a221oi_2_Y_010:36 a221oi_2_Y_010:37 745.095914
38 a221oi_2_Y_010:37 a221oi_2_Y_010:38 745.095914
39 a221oi_2_Y_010:38 a221oi_2_Y_010:39 745.095914
40 a221oi_2_Y_010:39 a221oi_2_Y_010:40 745.095914
41 a221oi_2_Y_010:40 a221oi_2_Y_010:41 745.095914
42 a221oi_2_Y_010:41 a221oi_2_Y_010:42 745.095914
43 a221oi_2_Y_010:42 a221oi_2_Y_010:43 745.095914
44 a221oi_2_Y_010:43 a221oi_2_Y_010:44 745.095914
45 a221oi_2_Y_010:44 a221oi_2_Y_010:45 745.095914
46 a221oi_2_Y_010:45 a221oi_2_Y_010:46 745.095914
47 a221oi_2_Y_010:46 a221oi_2_Y_010:47 745.095914
48 a221oi_2_Y_010:47 a221oi_2_Y_010:48 745.095914
49 a221oi_2_Y_010:48 a221oi_2_Y_010:49 745.095914
50 a221oi_2_Y_010:49 a221oi_2_Y_010:50 745.095914
51 a221oi_2_Y_010:50 a221oi_2_Y_010:51 745.095914
52 a221oi_2_Y_010:51 a221oi_2_Y_010:52 745.095914
53 a221oi_2_Y_010:52 a221oi_2_Y_010:53 745.095914
54 a221oi_2_Y_010:53 a221oi_2_Y_010:54 745.095914
55 a221oi_2_Y_010:54 a221oi_2_Y_010:55 745.095914
56 a221oi_2_Y_010:55 a221oi_2_Y_010:56 745.095914
57 a221oi_2_Y_010:56 a221oi_2_Y_010:57 745.095914
58 a221oi_2_Y_010:57 a221oi_2_Y_010:58 745.095914
59 a221oi_2_Y_010:58 a221oi_2_Y_010:59 745.095914
60 a221oi_2_Y_010:59 a221oi_2_Y_010:60 745.095914
61 a221oi_2_Y_010:60 a221oi_2_Y_010:61 745.095914
62 a221oi_2_Y_010:61 a221oi_2_Y_010:62 745.095914
63 a221oi_2_Y_010:62 a221oi_2_Y_010:63 745.095914
64 a221oi_2_Y_010:63 a221oi_2_Y_010:64 745.095914
65 a221oi_2_Y_010:64 a221oi_2_Y_010:65 745.095914
66 a221oi_2_Y_010:65 a221oi_2_Y_010:66 745.095914
67 a221oi_2_Y_010:66 a221oi_2_Y_010:67 745.095914
68 a221oi_2_Y_010:67 a221oi_2_Y_010:68 745.095914
69 a221oi_2_Y_010:68 a221oi_2_Y_010:69 745.095914
70 a221oi_2_Y_010:69 a221oi_2_Y_010:70 745.095914
71 a221oi_2_Y_010:70 a221oi_2_Y_010:71 745.095914
72 a221oi_2_Y_010:71 a221oi_2_Y_010:72 745.095914
73 a221oi_2_Y_010:72 a221oi_2_Y_010:73 745.095914
74 a221oi_2_Y_010:73 a221oi_2_Y_010:74 745.095914
75 a221oi_2_Y_010:74 a221oi_2_Y_010:75 745.095914
76 a221oi_2_Y_010:75 a221oi_2_Y_010:76 745.095914
77 a221oi_2_Y_010:76 a221oi_2_Y_010:77 745.095914
78 a221oi_2_Y_010:77 a221oi_2_Y_010:78 745.095914
79 a221oi_2_Y_010:78 a221oi_2_Y_010:79 745.095914
80 a221oi_2_Y_010:79 a221oi_2_Y_010:80 745.095914
81 a221oi_2_Y_010:80 a221oi_2_Y_010:81 745.095914
82 a221oi_2_Y_010:81 a221oi_2_Y_010:82 745.095914
83 a221oi_2_Y_010:82 a221oi_2_Y_010:83 745.095914
84 a221oi_2_Y_010:83 a221oi_2_Y_010:84 745.095914
85 a221oi_2_Y_010:84 a221oi_2_Y_010:85 745.095914
86 a221oi_2_Y_010:85 u1:A 0
*END
