// Written by abceff nets -seed 1
// Case net mux2i_4_Y_032: mux2i_4 Y driving a comb of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_032"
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

*D_NET mux2i_4_Y_032 78.3520976
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 mux2i_4_Y_032:1 0.435289431
2 mux2i_4_Y_032:2 0.870578863
3 mux2i_4_Y_032:3 0.870578863
4 mux2i_4_Y_032:4 0.870578863
5 mux2i_4_Y_032:5 0.870578863
6 mux2i_4_Y_032:6 0.870578863
7 mux2i_4_Y_032:7 0.870578863
8 mux2i_4_Y_032:8 0.870578863
9 mux2i_4_Y_032:9 0.870578863
10 mux2i_4_Y_032:10 0.870578863
11 mux2i_4_Y_032:11 0.870578863
12 mux2i_4_Y_032:12 0.870578863
13 mux2i_4_Y_032:13 0.870578863
14 mux2i_4_Y_032:14 0.870578863
15 mux2i_4_Y_032:15 0.870578863
16 mux2i_4_Y_032:16 0.870578863
17 mux2i_4_Y_032:17 0.870578863
18 mux2i_4_Y_032:18 0.870578863
19 mux2i_4_Y_032:19 0.870578863
20 mux2i_4_Y_032:20 0.870578863
21 mux2i_4_Y_032:21 0.870578863
22 mux2i_4_Y_032:22 0.870578863
23 mux2i_4_Y_032:23 0.870578863
24 mux2i_4_Y_032:24 0.870578863
25 mux2i_4_Y_032:25 0.870578863
26 mux2i_4_Y_032:26 0.870578863
27 mux2i_4_Y_032:27 0.870578863
28 mux2i_4_Y_032:28 0.870578863
29 mux2i_4_Y_032:29 0.870578863
30 mux2i_4_Y_032:30 0.870578863
31 mux2i_4_Y_032:31 1.30586829
32 mux2i_4_Y_032:32 0.870578863
33 mux2i_4_Y_032:33 0.870578863
34 mux2i_4_Y_032:34 0.870578863
35 mux2i_4_Y_032:35 0.870578863
36 mux2i_4_Y_032:36 0.870578863
37 mux2i_4_Y_032:37 0.870578863
38 mux2i_4_Y_032:38 0.870578863
39 mux2i_4_Y_032:39 0.870578863
40 mux2i_4_Y_032:40 0.870578863
41 mux2i_4_Y_032:41 0.870578863
42 mux2i_4_Y_032:42 0.870578863
43 mux2i_4_Y_032:43 0.870578863
44 mux2i_4_Y_032:44 0.870578863
45 mux2i_4_Y_032:45 0.870578863
46 mux2i_4_Y_032:46 0.435289431
47 mux2i_4_Y_032:47 0.870578863
48 mux2i_4_Y_032:48 0.870578863
49 mux2i_4_Y_032:49 0.870578863
50 mux2i_4_Y_032:50 0.870578863
51 mux2i_4_Y_032:51 0.870578863
52 mux2i_4_Y_032:52 0.870578863
53 mux2i_4_Y_032:53 0.870578863
54 mux2i_4_Y_032:54 0.870578863
55 mux2i_4_Y_032:55 0.870578863
56 mux2i_4_Y_032:56 0.870578863
57 mux2i_4_Y_032:57 0.870578863
58 mux2i_4_Y_032:58 0.870578863
59 mux2i_4_Y_032:59 0.870578863
60 mux2i_4_Y_032:60 0.870578863
61 mux2i_4_Y_032:61 0.870578863
62 mux2i_4_Y_032:62 0.870578863
63 mux2i_4_Y_032:63 0.870578863
64 mux2i_4_Y_032:64 0.870578863
65 mux2i_4_Y_032:65 0.870578863
66 mux2i_4_Y_032:66 0.870578863
67 mux2i_4_Y_032:67 0.870578863
68 mux2i_4_Y_032:68 0.870578863
69 mux2i_4_Y_032:69 0.870578863
70 mux2i_4_Y_032:70 0.870578863
71 mux2i_4_Y_032:71 0.870578863
72 mux2i_4_Y_032:72 0.870578863
73 mux2i_4_Y_032:73 0.870578863
74 mux2i_4_Y_032:74 0.870578863
75 mux2i_4_Y_032:75 0.870578863
76 mux2i_4_Y_032:76 0.870578863
77 mux2i_4_Y_032:77 0.870578863
78 mux2i_4_Y_032:78 0.870578863
79 mux2i_4_Y_032:79 0.870578863
80 mux2i_4_Y_032:80 0.870578863
81 mux2i_4_Y_032:81 0.870578863
82 mux2i_4_Y_032:82 0.870578863
83 mux2i_4_Y_032:83 0.870578863
84 mux2i_4_Y_032:84 0.870578863
85 mux2i_4_Y_032:85 0.870578863
86 mux2i_4_Y_032:86 0.870578863
87 mux2i_4_Y_032:87 0.870578863
88 mux2i_4_Y_032:88 0.870578863
89 mux2i_4_Y_032:89 0.870578863
90 mux2i_4_Y_032:90 0.870578863
91 mux2i_4_Y_032:91 0.435289431
*RES
1 u0:Y mux2i_4_Y_032:1 0
2 mux2i_4_Y_032:1 mux2i_4_Y_032:2 747.584169
3 mux2i_4_Y_032:2 mux2i_4_Y_032:3 747.584169
4 mux2i_4_Y_032:3 mux2i_4_Y_032:4 747.584169
5 mux2i_4_Y_032:4 mux2i_4_Y_032:5 747.584169
6 mux2i_4_Y_032:5 mux2i_4_Y_032:6 747.584169
7 mux2i_4_Y_032:6 mux2i_4_Y_032:7 747.584169
8 mux2i_4_Y_032:7 mux2i_4_Y_032:8 747.584169
9 mux2i_4_Y_032:8 mux2i_4_Y_032:9 747.584169
10 mux2i_4_Y_032:9 mux2i_4_Y_032:10 747.584169
11 mux2i_4_Y_032:10 mux2i_4_Y_032:11 747.584169
12 mux2i_4_Y_032:11 mux2i_4_Y_032:12 747.584169
13 mux2i_4_Y_032:12 mux2i_4_Y_032:13 747.584169
14 mux2i_4_Y_032:13 mux2i_4_Y_032:14 747.584169
15 mux2i_4_Y_032:14 mux2i_4_Y_032:15 747.584169
16 mux2i_4_Y_032:15 mux2i_4_Y_032:16 747.584169
17 mux2i_4_Y_032:16 mux2i_4_Y_032:17 747.584169
18 mux2i_4_Y_032:17 mux2i_4_Y_032:18 747.584169
19 mux2i_4_Y_032:18 mux2i_4_Y_032:19 747.584169
20 mux2i_4_Y_032:19 mux2i_4_Y_032:20 747.584169
21 mux2i_4_Y_032:20 mux2i_4_Y_032:21 747.584169
22 mux2i_4_Y_032:21 mux2i_4_Y_032:22 747.584169
23 mux2i_4_Y_032:22 mux2i_4_Y_032:23 747.584169
24 mux2i_4_Y_032:23 mux2i_4_Y_032:24 747.584169
25 mux2i_4_Y_032:24 mux2i_4_Y_032:25 747.584169
26 mux2i_4_Y_032:25 mux2i_4_Y_032:26 747.584169
27 mux2i_4_Y_032:26 mux2i_4_Y_032:27 747.584169
28 mux2i_4_Y_032:27 mux2i_4_Y_032:28 747.584169
29 mux2i_4_Y_032:28 mux2i_4_Y_032:29 747.584169
30 mux2i_4_Y_032:29 mux2i_4_Y_032:30 747.584169
31 mux2i_4_Y_032:30 mux2i_4_Y_032:31 747.584169
32 mux2i_4_Y_032:31 mux2i_4_Y_032:32 747.584169
33 mux2i_4_Y_032:32 mux2i_4_Y_032:33 747.584169
34 mux2i_4_Y_032:33 mux2i_4_Y_032:34 747.584169
35 mux2i_4_Y_032:34 mux2i_4_Y_032:35 747.584169
36 mux2i_4_Y_032:35 mux2i_4_Y_032:36 747.584169
37 mux2i_4_Y_032:36 mux2i_4_Y_032:37 747.584169
38 mux2i_4_Y_032:37 mux2i_4_Y_032:38 747.584169
39 mux2i_4_Y_032:38 mux2i_4_Y_032:39 747.584169
40 mux2i_4_Y_032:39 mux2i_4_Y_032:40 747.584169
41 mux2i_4_Y_032:40 mux2i_4_Y_032:41 747.584169
42 mux2i_4_Y_032:41 mux2i_4_Y_032:42 747.584169
43 mux2i_4_Y_032:42 mux2i_4_Y_032:43 747.584169
44 mux2i_4_Y_032:43 mux2i_4_Y_032:44 747.584169
45 mux2i_4_Y_032:44 mux2i_4_Y_032:45 747.584169
46 mux2i_4_Y_032:45 mux2i_4_Y_032:46 747.584169
47 mux2i_4_Y_032:46 u1:A 0
48 mux2i_4_Y_032:31 mux2i_4_Y_032:47 747.584169
49 mux2i_4_Y_032:47 mux2i_4_Y_032:48 747.584169
50 mux2i_4_Y_032:48 mux2i_4_Y_032:49 747.584169
51 mux2i_4_Y_032:49 mux2i_4_Y_032:50 747.584169
52 mux2i_4_Y_032:50 mux2i_4_Y_032:51 747.584169
53 mux2i_4_Y_032:51 mux2i_4_Y_032:52 747.584169
54 mux2i_4_Y_032:52 mux2i_4_Y_032:53 747.584169
55 mux2i_4_Y_032:53 mux2i_4_Y_032:54 747.584169
56 mux2i_4_Y_032:54 mux2i_4_Y_032:55 747.584169
57 mux2i_4_Y_032:55 mux2i_4_Y_032:56 747.584169
58 mux2i_4_Y_032:56 mux2i_4_Y_032:57 747.584169
59 mux2i_4_Y_032:57 mux2i_4_Y_032:58 747.584169
60 mux2i_4_Y_032:58 mux2i_4_Y_032:59 747.584169
61 mux2i_4_Y_032:59 mux2i_4_Y_032:60 747.584169
62 mux2i_4_Y_032:60 mux2i_4_Y_032:61 747.584169
63 mux2i_4_Y_032:61 mux2i_4_Y_032:62 747.584169
64 mux2i_4_Y_032:62 mux2i_4_Y_032:63 747.584169
65 mux2i_4_Y_032:63 mux2i_4_Y_032:64 747.584169
66 mux2i_4_Y_032:64 mux2i_4_Y_032:65 747.584169
67 mux2i_4_Y_032:65 mux2i_4_Y_032:66 747.584169
68 mux2i_4_Y_032:66 mux2i_4_Y_032:67 747.584169
69 mux2i_4_Y_032:67 mux2i_4_Y_032:68 747.584169
70 mux2i_4_Y_032:68 mux2i_4_Y_032:69 747.584169
71 mux2i_4_Y_032:69 mux2i_4_Y_032:70 747.584169
72 mux2i_4_Y_032:70 mux2i_4_Y_032:71 747.584169
73 mux2i_4_Y_032:71 mux2i_4_Y_032:72 747.584169
74 mux2i_4_Y_032:72 mux2i_4_Y_032:73 747.584169
75 mux2i_4_Y_032:73 mux2i_4_Y_032:74 747.584169
76 mux2i_4_Y_032:74 mux2i_4_Y_032:75 747.584169
77 mux2i_4_Y_032:75 mux2i_4_Y_032:76 747.584169
78 mux2i_4_Y_032:76 mux2i_4_Y_032:77 747.584169
79 mux2i_4_Y_032:77 mux2i_4_Y_032:78 747.584169
80 mux2i_4_Y_032:78 mux2i_4_Y_032:79 747.584169
81 mux2i_4_Y_032:79 mux2i_4_Y_032:80 747.584169
82 mux2i_4_Y_032:80 mux2i_4_Y_032:81 747.584169
83 mux2i_4_Y_032:81 mux2i_4_Y_032:82 747.584169
84 mux2i_4_Y_032:82 mux2i_4_Y_032:83 747.584169
85 mux2i_4_Y_032:83 mux2i_4_Y_032:84 747.584169
86 mux2i_4_Y_032:84 mux2i_4_Y_032:85 747.584169
87 mux2i_4_Y_032:85 mux2i_4_Y_032:86 747.584169
88 mux2i_4_Y_032:86 mux2i_4_Y_032:87 747.584169
89 mux2i_4_Y_032:87 mux2i_4_Y_032:88 747.584169
90 mux2i_4_Y_032:88 mux2i_4_Y_032:89 747.584169
91 mux2i_4_Y_032:89 mux2i_4_Y_032:90 747.584169
92 mux2i_4_Y_032:90 mux2i_4_Y_032:91 747.584169
93 mux2i_4_Y_032:91 u2:B 0
*END
