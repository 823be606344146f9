// Written by abceff nets -seed 1
// Case net fa_1_COUT_029: fa_1 COUT driving a chain of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_029"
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

*D_NET fa_1_COUT_029 80.5391929
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_029:1 0.437713005
2 fa_1_COUT_029:2 0.87542601
3 fa_1_COUT_029:3 0.87542601
4 fa_1_COUT_029:4 0.87542601
5 fa_1_COUT_029:5 0.87542601
6 fa_1_COUT_029:6 0.87542601
7 fa_1_COUT_029:7 0.87542601
8 fa_1_COUT_029:8 0.87542601
9 fa_1_COUT_029:9 0.87542601
10 fa_1_COUT_029:10 0.87542601
11 fa_1_COUT_029:11 0.87542601
12 fa_1_COUT_029:12 0.87542601
13 fa_1_COUT_029:13 0.87542601
14 fa_1_COUT_029:14 0.87542601
15 fa_1_COUT_029:15 0.87542601
16 fa_1_COUT_029:16 0.87542601
17 fa_1_COUT_029:17 0.87542601
18 fa_1_COUT_029:18 0.87542601
19 fa_1_COUT_029:19 0.87542601
20 fa_1_COUT_029:20 0.87542601
21 fa_1_COUT_029:21 0.87542601
22 fa_1_COUT_029:22 0.87542601
23 fa_1_COUT_029:23 0.87542601
24 fa_1_COUT_029:24 0.87542601
25 fa_1_COUT_029:25 0.87542601
26 fa_1_COUT_029:26 0.87542601
27 fa_1_COUT_029:27 0.87542601
28 fa_1_COUT_029:28 0.87542601
29 fa_1_COUT_029:29 0.87542601
30 fa_1_COUT_029:30 0.87542601
31 fa_1_COUT_029:31 0.87542601
32 fa_1_COUT_029:32 0.87542601
33 fa_1_COUT_029:33 0.87542601
34 fa_1_COUT_029:34 0.87542601
35 fa_1_COUT_029:35 0.87542601
36 fa_1_COUT_029:36 0.87542601
37 fa_1_COUT_029:37 0.87542601
38 fa_1_COUT_029:38 0.87542601
39 fa_1_COUT_029:39 0.87542601
40 fa_1_COUT_029:40 0.87542601
41 fa_1_COUT_029:41 0.87542601
42 fa_1_COUT_029:42 0.87542601
43 fa_1_COUT_029:43 0.87542601
44 fa_1_COUT_029:44 0.87542601
45 fa_1_COUT_029:45 0.87542601
46 fa_1_COUT_029:46 0.87542601
47 fa_1_COUT_029:47 0.87542601
48 fa_1_COUT_029:48 0.87542601
49 fa_1_COUT_029:49 0.87542601
50 fa_1_COUT_029:50 0.87542601
51 fa_1_COUT_029:51 0.87542601
52 fa_1_COUT_029:52 0.87542601
53 fa_1_COUT_029:53 0.87542601
54 fa_1_COUT_029:54 0.87542601
55 fa_1_COUT_029:55 0.87542601
56 fa_1_COUT_029:56 0.87542601
57 fa_1_COUT_029:57 0.87542601
58 fa_1_COUT_029:58 0.87542601
59 fa_1_COUT_029:59 0.87542601
60 fa_1_COUT_029:60 0.87542601
61 fa_1_COUT_029:61 0.87542601
62 fa_1_COUT_029:62 0.87542601
63 fa_1_COUT_029:63 0.87542601
64 fa_1_COUT_029:64 0.87542601
65 fa_1_COUT_029:65 0.87542601
66 fa_1_COUT_029:66 0.87542601
67 fa_1_COUT_029:67 0.87542601
68 fa_1_COUT_029:68 0.87542601
69 fa_1_COUT_029:69 0.87542601
70 fa_1_COUT_029:70 0.87542601
71 fa_1_COUT_029:71 0.87542601
72 fa_1_COUT_029:72 0.87542601
73 fa_1_COUT_029:73 0.87542601
74 fa_1_COUT_029:74 0.87542601
75 fa_1_COUT_029:75 0.87542601
76 fa_1_COUT_029:76 0.87542601
77 fa_1_COUT_029:77 0.87542601
78 fa_1_COUT_029:78 0.87542601
79 fa_1_COUT_029:79 0.87542601
80 fa_1_COUT_029:80 0.87542601
81 fa_1_COUT_029:81 0.87542601
82 fa_1_COUT_029:82 0.87542601
83 fa_1_COUT_029:83 0.87542601
84 fa_1_COUT_029:84 0.87542601
85 fa_1_COUT_029:85 0.87542601
86 fa_1_COUT_029:86 0.87542601
87 fa_1_COUT_029:87 0.87542601
88 fa_1_COUT_029:88 0.87542601
89 fa_1_COUT_029:89 0.87542601
90 fa_1_COUT_029:90 0.87542601
91 fa_1_COUT_029:91 0.87542601
92 fa_1_COUT_029:92 0.87542601
93 fa_1_COUT_029:93 0.437713005
*RES
1 u0:COUT fa_1_COUT_029:1 0
2 fa_1_COUT_029:1 fa_1_COUT_029:2 751.746516
3 fa_1_COUT_029:2 fa_1_COUT_029:3 751.746516
4 fa_1_COUT_029:3 fa_1_COUT_029:4 751.746516
5 fa_1_COUT_029:4 fa_1_COUT_029:5 751.746516
6 fa_1_COUT_029:5 fa_1_COUT_029:6 751.746516
7 fa_1_COUT_029:6 fa_1_COUT_029:7 751.746516
8 fa_1_COUT_029:7 fa_1_COUT_029:8 751.746516
9 fa_1_COUT_029:8 fa_1_COUT_029:9 751.746516
10 fa_1_COUT_029:9 fa_1_COUT_029:10 751.746516
11 fa_1_COUT_029:10 fa_1_COUT_029:11 751.746516
12 fa_1_COUT_029:11 fa_1_COUT_029:12 751.746516
13 fa_1_COUT_029:12 fa_1_COUT_029:13 751.746516
14 fa_1_COUT_029:13 fa_1_COUT_029:14 751.746516
15 fa_1_COUT_029:14 fa_1_COUT_029:15 751.746516
16 fa_1_COUT_029:15 fa_1_COUT_029:16 751.746516
17 fa_1_COUT_029:16 fa_1_COUT_029:17 751.746516
18 fa_1_COUT_029:17 fa_1_COUT_029:18 751.746516
19 fa_1_COUT_029:18 fa_1_COUT_029:19 751.746516
20 fa_1_COUT_029:19 fa_1_COUT_029:20 751.746516
21 fa_1_COUT_029:20 fa_1_COUT_029:21 751.746516
22 fa_1_COUT_029:21 fa_1_COUT_029:22 751.746516
23 fa_1_COUT_029:22 fa_1_COUT_029:23 751.746516
24 fa_1_COUT_029:23 fa_1_COUT_029:24 751.746516
25 fa_1_COUT_029:24 fa_1_COUT_029:25 751.746516
26 fa_1_COUT_029:25 fa_1_COUT_029:26 751.746516
27 fa_1_COUT_029:26 fa_1_COUT_029:27 751.746516
28 fa_1_COUT_029:27 fa_1_COUT_029:28 751.746516
29 fa_1_COUT_029:28 fa_1_COUT_029:29 751.746516
30 fa_1_COUT_029:29 fa_1_COUT_029:30 751.746516
31 fa_1_COUT_029:30 fa_1_COUT_029:31 751.746516
32 fa_1_COUT_029:31 fa_1_COUT_029:32 751.746516
33 fa_1_COUT_029:32 fa_1_COUT_029:33 751.746516
34 fa_1_COUT_029:33 fa_1_COUT_029:34 751.746516
35 fa_1_COUT_029:34 fa_1_COUT_029:35 751.746516
36 fa_1_COUT_029:35 fa_1_COUT_029:36 751.746516
37 fa_1_COUT_029:36 fa_1_COUT_029:37 751.746516
38 fa_1_COUT_029:37 fa_1_COUT_029:38 751.746516
39 fa_1_COUT_029:38 fa_1_COUT_029:39 751.746516
40 fa_1_COUT_029:39 fa_1_COUT_029:40 751.746516
41 fa_1_COUT_029:40 fa_1_COUT_029:41 751.746516
42 fa_1_COUT_029:41 fa_1_COUT_029:42 751.746516
43 fa_1_COUT_029:42 fa_1_COUT_029:43 751.746516
44 fa_1_COUT_029:43 fa_1_COUT_029:44 751.746516
45 fa_1_COUT_029:44 fa_1_COUT_029:45 751.746516
46 fa_1_COUT_029:45 fa_1_COUT_029:46 751.746516
47 fa_1_COUT_029:46 fa_1_COUT_029:47 751.746516
48 fa_1_COUT_029:47 fa_1_COUT_029:48 751.746516
49 fa_1_COUT_029:48 fa_1_COUT_029:49 751.746516
50 fa_1_COUT_029:49 fa_1_COUT_029:50 751.746516
51 fa_1_COUT_029:50 fa_1_COUT_029:51 751.746516
52 fa_1_COUT_029:51 fa_1_COUT_029:52 751.746516
53 fa_1_COUT_029:52 fa_1_COUT_029:53 751.746516
54 fa_1_COUT_029:53 fa_1_COUT_029:54 751.746516
55 fa_1_COUT_029:54 fa_1_COUT_029:55 751.746516
56 fa_1_COUT_029:55 fa_1_COUT_029:56 751.746516
57 fa_1_COUT_029:56 fa_1_COUT_029:57 751.746516
58 fa_1_COUT_029:57 fa_1_COUT_029:58 751.746516
59 fa_1_COUT_029:58 fa_1_COUT_029:59 751.746516
60 fa_1_COUT_029:59 fa_1_COUT_029:60 751.746516
61 fa_1_COUT_029:60 fa_1_COUT_029:61 751.746516
62 fa_1_COUT_029:61 fa_1_COUT_029:62 751.746516
63 fa_1_COUT_029:62 fa_1_COUT_029:63 751.746516
64 fa_1_COUT_029:63 fa_1_COUT_029:64 751.746516
65 fa_1_COUT_029:64 fa_1_COUT_029:65 751.746516
66 fa_1_COUT_029:65 fa_1_COUT_029:66 751.746516
67 fa_1_COUT_029:66 fa_1_COUT_029:67 751.746516
68 fa_1_COUT_029:67 fa_1_COUT_029:68 751.746516
69 fa_1_COUT_029:68 fa_1_COUT_029:69 751.746516
70 fa_1_COUT_029:69 fa_1_COUT_029:70 751.746516
71 fa_1_COUT_029:70 fa_1_COUT_029:71 751.746516
72 fa_1_COUT_029:71 fa_1_COUT_029:72 751.746516
73 fa_1_COUT_029:72 fa_1_COUT_029:73 751.746516
74 fa_1_COUT_029:73 fa_1_COUT_029:74 751.746516
75 fa_1_COUT_029:74 fa_1_COUT_029:75 751.746516
76 fa_1_COUT_029:75 fa_1_COUT_029:76 751.746516
77 fa_1_COUT_029:76 fa_1_COUT_029:77 751.746516
78 fa_1_COUT_029:77 fa_1_COUT_029:78 751.746516
79 fa_1_COUT_029:78 fa_1_COUT_029:79 751.746516
80 fa_1_COUT_029:79 fa_1_COUT_029:80 751.746516
81 fa_1_COUT_029:80 fa_1_COUT_029:81 751.746516
82 fa_1_COUT_029:81 fa_1_COUT_029:82 751.746516
83 fa_1_COUT_029:82 fa_1_COUT_029:83 751.746516
84 fa_1_COUT_029:83 fa_1_COUT_029:84 751.746516
85 fa_1_COUT_029:84 fa_1_COUT_029:85 751.746516
86 fa_1_COUT_029:85 fa_1_COUT_029:86 751.746516
87 fa_1_COUT_029:86 fa_1_COUT_029:87 751.746516
88 fa_1_COUT_029:87 fa_1_COUT_029:88 751.746516
89 fa_1_COUT_029:88 fa_1_COUT_029:89 751.746516
90 fa_1_COUT_029:89 fa_1_COUT_029:90 751.746516
91 fa_1_COUT_029:90 fa_1_COUT_029:91 751.746516
92 fa_1_COUT_029:91 fa_1_COUT_029:92 751.746516
93 fa_1_COUT_029:92 fa_1_COUT_029:93 751.746516
94 fa_1_COUT_029:93 u1:B 0
*END
