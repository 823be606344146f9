// Written by abceff nets -seed 1
// Case net clkbuf_8_X_022: clkbuf_8 X driving a chain of fanout 2 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "clkbuf_8_X_022"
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

*D_NET clkbuf_8_X_022 73.1006885
*CONN
*I u0:X O *D sky130_fd_sc_hd__clkbuf_8
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 clkbuf_8_X_022:1 0.388833449
2 clkbuf_8_X_022:2 0.777666899
3 clkbuf_8_X_022:3 0.777666899
4 clkbuf_8_X_022:4 0.777666899
5 clkbuf_8_X_022:5 0.777666899
6 clkbuf_8_X_022:6 0.777666899
7 clkbuf_8_X_022:7 0.777666899
8 clkbuf_8_X_022:8 0.777666899
9 clkbuf_8_X_022:9 0.777666899
10 clkbuf_8_X_022:10 0.777666899
11 clkbuf_8_X_022:11 0.777666899
12 clkbuf_8_X_022:12 0.777666899
13 clkbuf_8_X_022:13 0.777666899
14 clkbuf_8_X_022:14 0.777666899
15 clkbuf_8_X_022:15 0.777666899
16 clkbuf_8_X_022:16 0.777666899
17 clkbuf_8_X_022:17 0.777666899
18 clkbuf_8_X_022:18 0.777666899
19 clkbuf_8_X_022:19 0.777666899
20 clkbuf_8_X_022:20 0.777666899
21 clkbuf_8_X_022:21 0.777666899
22 clkbuf_8_X_022:22 0.777666899
23 clkbuf_8_X_022:23 0.777666899
24 clkbuf_8_X_022:24 0.777666899
25 clkbuf_8_X_022:25 0.777666899
26 clkbuf_8_X_022:26 0.777666899
27 clkbuf_8_X_022:27 0.777666899
28 clkbuf_8_X_022:28 0.777666899
29 clkbuf_8_X_022:29 0.777666899
30 clkbuf_8_X_022:30 0.777666899
31 clkbuf_8_X_022:31 0.777666899
32 clkbuf_8_X_022:32 0.777666899
33 clkbuf_8_X_022:33 0.777666899
34 clkbuf_8_X_022:34 0.777666899
35 clkbuf_8_X_022:35 0.777666899
36 clkbuf_8_X_022:36 0.777666899
37 clkbuf_8_X_022:37 0.777666899
38 clkbuf_8_X_022:38 0.777666899
39 clkbuf_8_X_022:39 0.777666899
40 clkbuf_8_X_022:40 0.777666899
41 clkbuf_8_X_022:41 0.777666899
42 clkbuf_8_X_022:42 0.777666899
43 clkbuf_8_X_022:43 0.777666899
44 clkbuf_8_X_022:44 0.777666899
45 clkbuf_8_X_022:45 0.777666899
46 clkbuf_8_X_022:46 0.777666899
47 clkbuf_8_X_022:47 0.777666899
48 clkbuf_8_X_022:48 0.777666899
49 clkbuf_8_X_022:49 0.777666899
50 clkbuf_8_X_022:50 0.777666899
51 clkbuf_8_X_022:51 0.777666899
52 clkbuf_8_X_022:52 0.777666899
53 clkbuf_8_X_022:53 0.777666899
54 clkbuf_8_X_022:54 0.777666899
55 clkbuf_8_X_022:55 0.777666899
56 clkbuf_8_X_022:56 0.777666899
57 clkbuf_8_X_022:57 0.777666899
58 clkbuf_8_X_022:58 0.777666899
59 clkbuf_8_X_022:59 0.777666899
60 clkbuf_8_X_022:60 0.777666899
61 clkbuf_8_X_022:61 0.777666899
62 clkbuf_8_X_022:62 0.777666899
63 clkbuf_8_X_022:63 0.777666899
64 clkbuf_8_X_022:64 0.777666899
65 clkbuf_8_X_022:65 0.777666899
66 clkbuf_8_X_022:66 0.777666899
67 clkbuf_8_X_022:67 0.777666899
68 clkbuf_8_X_022:68 0.777666899
69 clkbuf_8_X_022:69 0.777666899
70 clkbuf_8_X_022:70 0.777666899
71 clkbuf_8_X_022:71 0.777666899
72 clkbuf_8_X_022:72 0.777666899
73 clkbuf_8_X_022:73 0.777666899
74 clkbuf_8_X_022:74 0.777666899
75 clkbuf_8_X_022:75 0.777666899
76 clkbuf_8_X_022:76 0.777666899
77 clkbuf_8_X_022:77 0.777666899
78 clkbuf_8_X_022:78 0.777666899
79 clkbuf_8_X_022:79 0.777666899
80 clkbuf_8_X_022:80 0.777666899
81 clkbuf_8_X_022:81 0.777666899
82 clkbuf_8_X_022:82 0.777666899
83 clkbuf_8_X_022:83 0.777666899
84 clkbuf_8_X_022:84 0.777666899
85 clkbuf_8_X_022:85 0.777666899
86 clkbuf_8_X_022:86 0.777666899
87 clkbuf_8_X_022:87 0.777666899
88 clkbuf_8_X_022:88 0.777666899
89 clkbuf_8_X_022:89 0.777666899
90 clkbuf_8_X_022:90 0.777666899
91 clkbuf_8_X_022:91 0.777666899
92 clkbuf_8_X_022:92 0.777666899
93 clkbuf_8_X_022:93 0.777666899
94 clkbuf_8_X_022:94 0.777666899
95 clkbuf_8_X_022:95 0.388833449
*RES
1 u0:X clkbuf_8_X_022:1 0
2 clkbuf_8_X_022:1 clkbuf_8_X_022:2 8.91444525
3 clkbuf_8_X_022:2 clkbuf_8_X_022:3 8.91444525
4 clkbuf_8_X_022:3 clkbuf_8_X_022:4 8.91444525
5 clkbuf_8_X_022:4 clkbuf_8_X_022:5 8.91444525
6 clkbuf_8_X_022:5 clkbuf_8_X_022:6 8.91444525
7 clkbuf_8_X_022:6 clkbuf_8_X_022:7 8.91444525
8 clkbuf_8_X_022:7 clkbuf_8_X_022:8 8.91444525
9 clkbuf_8_X_022:8 clkbuf_8_X_022:9 8.91444525
10 clkbuf_8_X_022:9 clkbuf_8_X_022:10 8.91444525
11 clkbuf_8_X_022:10 clkbuf_8_X_022:11 8.91444525
12 clkbuf_8_X_022:11 clkbuf_8_X_022:12 8.91444525
13 clkbuf_8_X_022:12 clkbuf_8_X_022:13 8.91444525
14 clkbuf_8_X_022:13 clkbuf_8_X_022:14 8.91444525
15 clkbuf_8_X_022:14 clkbuf_8_X_022:15 8.91444525
16 clkbuf_8_X_022:15 clkbuf_8_X_022:16 8.91444525
17 clkbuf_8_X_022:16 clkbuf_8_X_022:17 8.91444525
18 clkbuf_8_X_022:17 clkbuf_8_X_022:18 8.91444525
19 clkbuf_8_X_022:18 clkbuf_8_X_022:19 8.91444525
20 clkbuf_8_X_022:19 clkbuf_8_X_022:20 8.91444525
21 clkbuf_8_X_022:20 clkbuf_8_X_022:21 8.91444525
22 clkbuf_8_X_022:21 clkbuf_8_X_022:22 8.91444525
23 clkbuf_8_X_022:22 clkbuf_8_X_022:23 8.91444525
24 clkbuf_8_X_022:23 clkbuf_8_X_022:24 8.91444525
25 clkbuf_8_X_022:24 clkbuf_8_X_022:25 8.91444525
26 clkbuf_8_X_022:25 clkbuf_8_X_022:26 8.91444525
27 clkbuf_8_X_022:26 clkbuf_8_X_022:27 8.91444525
28 clkbuf_8_X_022:27 clkbuf_8_X_022:28 8.91444525
29 clkbuf_8_X_022:28 clkbuf_8_X_022:29 8.91444525
30 clkbuf_8_X_022:29 clkbuf_8_X_022:30 8.91444525
31 clkbuf_8_X_022:30 clkbuf_8_X_022:31 8.91444525
32 clkbuf_8_X_022:31 clkbuf_8_X_022:32 8.91444525
33 clkbuf_8_X_022:32 clkbuf_8_X_022:33 8.91444525
34 clkbuf_8_X_022:33 clkbuf_8_X_022:34 8.91444525
35 clkbuf_8_X_022:34 clkbuf_8_X_022:35 8.91444525
36 clkbuf_8_X_022:35 clkbuf_8_X_022:36 8.91444525
37 clkbuf_8_X_022:36 clkbuf_8_X_022:37 8.91444525
38 clkbuf_8_X_022:37 clkbuf_8_X_022:38 8.91444525
39 clkbuf_8_X_022:38 clkbuf_8_X_022:39 8.91444525
40 clkbuf_8_X_022:39 clkbuf_8_X_022:40 8.91444525
41 clkbuf_8_X_022:40 clkbuf_8_X_022:41 8.91444525
42 clkbuf_8_X_022:41 clkbuf_8_X_022:42 8.91444525
43 clkbuf_8_X_022:42 clkbuf_8_X_022:43 8.91444525
44 clkbuf_8_X_022:43 clkbuf_8_X_022:44 8.91444525
45 clkbuf_8_X_022:44 clkbuf_8_X_022:45 8.91444525
46 clkbuf_8_X_022:45 clkbuf_8_X_022:46 8.91444525
47 clkbuf_8_X_022:46 clkbuf_8_X_022:47 8.91444525
48 clkbuf_8_X_022:47 clkbuf_8_X_022:48 8.91444525
49 clkbuf_8_X_022:48 u1:B 0
50 clkbuf_8_X_022:48 clkbuf_8_X_022:49 8.91444525
51 clkbuf_8_X_022:49 clkbuf_8_X_022:50 8.91444525
52 clkbuf_8_X_022:50 clkbuf_8_X_022:51 8.91444525
53 clkbuf_8_X_022:51 clkbuf_8_X_022:52 8.91444525
54 clkbuf_8_X_022:52 clkbuf_8_X_022:53 8.91444525
55 clkbuf_8_X_022:53 clkbuf_8_X_022:54 8.91444525
56 clkbuf_8_X_022:54 clkbuf_8_X_022:55 8.91444525
57 clkbuf_8_X_022:55 clkbuf_8_X_022:56 8.91444525
58 clkbuf_8_X_022:56 clkbuf_8_X_022:57 8.91444525
59 clkbuf_8_X_022:57 clkbuf_8_X_022:58 8.91444525
60 clkbuf_8_X_022:58 clkbuf_8_X_022:59 8.91444525
61 clkbuf_8_X_022:59 clkbuf_8_X_022:60 8.91444525
62 clkbuf_8_X_022:60 clkbuf_8_X_022:61 8.91444525
63 clkbuf_8_X_022:61 clkbuf_8_X_022:62 8.91444525
64 clkbuf_8_X_022:62 clkbuf_8_X_022:63 8.91444525
65 clkbuf_8_X_022:63 clkbuf_8_X_022:64 8.91444525
66 clkbuf_8_X_022:64 clkbuf_8_X_022:65 8.91444525
67 clkbuf_8_X_022:65 clkbuf_8_X_022:66 8.91444525
68 clkbuf_8_X_022:66 clkbuf_8_X_022:67 8.91444525
69 clkbuf_8_X_022:67 clkbuf_8_X_022:68 8.91444525
70 clkbuf_8_X_022:68 clkbuf_8_X_022:69 8.91444525
71 clkbuf_8_X_022:69 clkbuf_8_X_022:70 8.91444525
72 clkbuf_8_X_022:70 clkbuf_8_X_022:71 8.91444525
73 clkbuf_8_X_022:71 clkbuf_8_X_022:72 8.91444525
74 clkbuf_8_X_022:72 clkbuf_8_X_022:73 8.91444525
75 clkbuf_8_X_022:73 clkbuf_8_X_022:74 8.91444525
76 clkbuf_8_X_022:74 clkbuf_8_X_022:75 8.91444525
77 clkbuf_8_X_022:75 clkbuf_8_X_022:76 8.91444525
78 clkbuf_8_X_022:76 clkbuf_8_X_022:77 8.91444525
79 clkbuf_8_X_022:77 clkbuf_8_X_022:78 8.91444525
80 clkbuf_8_X_022:78 clkbuf_8_X_022:79 8.91444525
81 clkbuf_8_X_022:79 clkbuf_8_X_022:80 8.91444525
82 clkbuf_8_X_022:80 clkbuf_8_X_022:81 8.91444525
83 clkbuf_8_X_022:81 clkbuf_8_X_022:82 8.91444525
84 clkbuf_8_X_022:82 clkbuf_8_X_022:83 8.91444525
85 clkbuf_8_X_022:83 clkbuf_8_X_022:84 8.91444525
86 clkbuf_8_X_022:84 clkbuf_8_X_022:85 8.91444525
87 clkbuf_8_X_022:85 clkbuf_8_X_022:86 8.91444525
88 clkbuf_8_X_022:86 clkbuf_8_X_022:87 8.91444525
89 clkbuf_8_X_022:87 clkbuf_8_X_022:88 8.91444525
90 clkbuf_8_X_022:88 clkbuf_8_X_022:89 8.91444525
91 clkbuf_8_X_022:89 clkbuf_8_X_022:90 8.91444525
92 clkbuf_8_X_022:90 clkbuf_8_X_022:91 8.91444525
93 clkbuf_8_X_022:91 clkbuf_8_X_022:92 8.91444525
94 clkbuf_8_X_022:92 clkbuf_8_X_022:93 8.91444525
95 clkbuf_8_X_022:93 clkbuf_8_X_022:94 8.91444525
96 clkbuf_8_X_022:94 clkbuf_8_X_022:95 8.91444525
97 clkbuf_8_X_022:95 u2:B 0
*END
