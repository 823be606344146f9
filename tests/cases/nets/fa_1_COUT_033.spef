// Written by abceff nets -seed 1
// Case net fa_1_COUT_033: fa_1 COUT driving a star of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_033"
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

*D_NET fa_1_COUT_033 70.668355
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_COUT_033:1 1.68257988
2 fa_1_COUT_033:2 0.84128994
3 fa_1_COUT_033:3 0.84128994
4 fa_1_COUT_033:4 0.84128994
5 fa_1_COUT_033:5 0.84128994
6 fa_1_COUT_033:6 0.84128994
7 fa_1_COUT_033:7 0.84128994
8 fa_1_COUT_033:8 0.84128994
9 fa_1_COUT_033:9 0.84128994
10 fa_1_COUT_033:10 0.84128994
11 fa_1_COUT_033:11 0.84128994
12 fa_1_COUT_033:12 0.84128994
13 fa_1_COUT_033:13 0.84128994
14 fa_1_COUT_033:14 0.84128994
15 fa_1_COUT_033:15 0.84128994
16 fa_1_COUT_033:16 0.84128994
17 fa_1_COUT_033:17 0.84128994
18 fa_1_COUT_033:18 0.84128994
19 fa_1_COUT_033:19 0.84128994
20 fa_1_COUT_033:20 0.84128994
21 fa_1_COUT_033:21 0.84128994
22 fa_1_COUT_033:22 0.42064497
23 fa_1_COUT_033:23 0.84128994
24 fa_1_COUT_033:24 0.84128994
25 fa_1_COUT_033:25 0.84128994
26 fa_1_COUT_033:26 0.84128994
27 fa_1_COUT_033:27 0.84128994
28 fa_1_COUT_033:28 0.84128994
29 fa_1_COUT_033:29 0.84128994
30 fa_1_COUT_033:30 0.84128994
31 fa_1_COUT_033:31 0.84128994
32 fa_1_COUT_033:32 0.84128994
33 fa_1_COUT_033:33 0.84128994
34 fa_1_COUT_033:34 0.84128994
35 fa_1_COUT_033:35 0.84128994
36 fa_1_COUT_033:36 0.84128994
37 fa_1_COUT_033:37 0.84128994
38 fa_1_COUT_033:38 0.84128994
39 fa_1_COUT_033:39 0.84128994
40 fa_1_COUT_033:40 0.84128994
41 fa_1_COUT_033:41 0.84128994
42 fa_1_COUT_033:42 0.84128994
43 fa_1_COUT_033:43 0.42064497
44 fa_1_COUT_033:44 0.84128994
45 fa_1_COUT_033:45 0.84128994
46 fa_1_COUT_033:46 0.84128994
47 fa_1_COUT_033:47 0.84128994
48 fa_1_COUT_033:48 0.84128994
49 fa_1_COUT_033:49 0.84128994
50 fa_1_COUT_033:50 0.84128994
51 fa_1_COUT_033:51 0.84128994
52 fa_1_COUT_033:52 0.84128994
53 fa_1_COUT_033:53 0.84128994
54 fa_1_COUT_033:54 0.84128994
55 fa_1_COUT_033:55 0.84128994
56 fa_1_COUT_033:56 0.84128994
57 fa_1_COUT_033:57 0.84128994
58 fa_1_COUT_033:58 0.84128994
59 fa_1_COUT_033:59 0.84128994
60 fa_1_COUT_033:60 0.84128994
61 fa_1_COUT_033:61 0.84128994
62 fa_1_COUT_033:62 0.84128994
63 fa_1_COUT_033:63 0.84128994
64 fa_1_COUT_033:64 0.42064497
65 fa_1_COUT_033:65 0.84128994
66 fa_1_COUT_033:66 0.84128994
67 fa_1_COUT_033:67 0.84128994
68 fa_1_COUT_033:68 0.84128994
69 fa_1_COUT_033:69 0.84128994
70 fa_1_COUT_033:70 0.84128994
71 fa_1_COUT_033:71 0.84128994
72 fa_1_COUT_033:72 0.84128994
73 fa_1_COUT_033:73 0.84128994
74 fa_1_COUT_033:74 0.84128994
75 fa_1_COUT_033:75 0.84128994
76 fa_1_COUT_033:76 0.84128994
77 fa_1_COUT_033:77 0.84128994
78 fa_1_COUT_033:78 0.84128994
79 fa_1_COUT_033:79 0.84128994
80 fa_1_COUT_033:80 0.84128994
81 fa_1_COUT_033:81 0.84128994
82 fa_1_COUT_033:82 0.84128994
83 fa_1_COUT_033:83 0.84128994
84 fa_1_COUT_033:84 0.84128994
85 fa_1_COUT_033:85 0.42064497
*RES
1 u0:COUT fa_1_COUT_033:1 0
2 fa_1_COUT_033:1 fa_1_COUT_033:2 722.433162
3 fa_1_COUT_033:2 fa_1_COUT_033:3 722.433162
4 fa_1_COUT_033:3 fa_1_COUT_033:4 722.433162
5 fa_1_COUT_033:4 fa_1_COUT_033:5 722.433162
6 fa_1_COUT_033:5 fa_1_COUT_033:6 722.433162
7 fa_1_COUT_033:6 fa_1_COUT_033:7 722.433162
8 fa_1_COUT_033:7 fa_1_COUT_033:8 722.433162
9 fa_1_COUT_033:8 fa_1_COUT_033:9 722.433162
10 fa_1_COUT_033:9 fa_1_COUT_033:10 722.433162
11 fa_1_COUT_033:10 fa_1_COUT_033:11 722.433162
12 fa_1_COUT_033:11 fa_1_COUT_033:12 722.433162
13 fa_1_COUT_033:12 fa_1_COUT_033:13 722.433162
14 fa_1_COUT_033:13 fa_1_COUT_033:14 722.433162
15 fa_1_COUT_033:14 fa_1_COUT_033:15 722.433162
16 fa_1_COUT_033:15 fa_1_COUT_033:16 722.433162
17 fa_1_COUT_033:16 fa_1_COUT_033:17 722.433162
18 fa_1_COUT_033:17 fa_1_COUT_033:18 722.433162
19 fa_1_COUT_033:18 fa_1_COUT_033:19 722.433162
20 fa_1_COUT_033:19 fa_1_COUT_033:20 722.433162
21 fa_1_COUT_033:20 fa_1_COUT_033:21 722.433162
22 fa_1_COUT_033:21 fa_1_COUT_033:22 722.433162
23 fa_1_COUT_033:22 u1:B 0
24 fa_1_COUT_033:1 fa_1_COUT_033:23 722.433162
25 fa_1_COUT_033:23 fa_1_COUT_033:24 722.433162
26 fa_1_COUT_033:24 fa_1_COUT_033:25 722.433162
27 fa_1_COUT_033:25 fa_1_COUT_033:26 722.433162
28 fa_1_COUT_033:26 fa_1_COUT_033:27 722.433162
29 fa_1_COUT_033:27 fa_1_COUT_033:28 722.433162
30 fa_1_COUT_033:28 fa_1_COUT_033:29 722.433162
31 fa_1_COUT_033:29 fa_1_COUT_033:30 722.433162
32 fa_1_COUT_033:30 fa_1_COUT_033:31 722.433162
33 fa_1_COUT_033:31 fa_1_COUT_033:32 722.433162
34 fa_1_COUT_033:32 fa_1_COUT_033:33 722.433162
35 fa_1_COUT_033:33 fa_1_COUT_033:34 722.433162
36 fa_1_COUT_033:34 fa_1_COUT_033:35 722.433162
37 fa_1_COUT_033:35 fa_1_COUT_033:36 722.433162
38 fa_1_COUT_033:36 fa_1_COUT_033:37 722.433162
39 fa_1_COUT_033:37 fa_1_COUT_033:38 722.433162
40 fa_1_COUT_033:38 fa_1_COUT_033:39 722.433162
41 fa_1_COUT_033:39 fa_1_COUT_033:40 722.433162
42 fa_1_COUT_033:40 fa_1_COUT_033:41 722.433162
43 fa_1_COUT_033:41 fa_1_COUT_033:42 722.433162
44 fa_1_COUT_033:42 fa_1_COUT_033:43 722.433162
45 fa_1_COUT_033:43 u2:B 0
46 fa_1_COUT_033:1 fa_1_COUT_033:44 722.433162
47 fa_1_COUT_033:44 fa_1_COUT_033:45 722.433162
48 fa_1_COUT_033:45 fa_1_COUT_033:46 722.433162
49 fa_1_COUT_033:46 fa_1_COUT_033:47 722.433162
50 fa_1_COUT_033:47 fa_1_COUT_033:48 722.433162
51 fa_1_COUT_033:48 fa_1_COUT_033:49 722.433162
52 fa_1_COUT_033:49 fa_1_COUT_033:50 722.433162
53 fa_1_COUT_033:50 fa_1_COUT_033:51 722.433162
54 fa_1_COUT_033:51 fa_1_COUT_033:52 722.433162
55 fa_1_COUT_033:52 fa_1_COUT_033:53 722.433162
56 fa_1_COUT_033:53 fa_1_COUT_033:54 722.433162
57 fa_1_COUT_033:54 fa_1_COUT_033:55 722.433162
58 fa_1_COUT_033:55 fa_1_COUT_033:56 722.433162
59 fa_1_COUT_033:56 fa_1_COUT_033:57 722.433162
60 fa_1_COUT_033:57 fa_1_COUT_033:58 722.433162
61 fa_1_COUT_033:58 fa_1_COUT_033:59 722.433162
62 fa_1_COUT_033:59 fa_1_COUT_033:60 722.433162
63 fa_1_COUT_033:60 fa_1_COUT_033:61 722.433162
64 fa_1_COUT_033:61 fa_1_COUT_033:62 722.433162
65 fa_1_COUT_033:62 fa_1_COUT_033:63 722.433162
66 fa_1_COUT_033:63 fa_1_COUT_033:64 722.433162
67 fa_1_COUT_033:64 u3:B 0
68 fa_1_COUT_033:1 fa_1_COUT_033:65 722.433162
69 fa_1_COUT_033:65 fa_1_COUT_033:66 722.433162
70 fa_1_COUT_033:66 fa_1_COUT_033:67 722.433162
71 fa_1_COUT_033:67 fa_1_COUT_033:68 722.433162
72 fa_1_COUT_033:68 fa_1_COUT_033:69 722.433162
73 fa_1_COUT_033:69 fa_1_COUT_033:70 722.433162
74 fa_1_COUT_033:70 fa_1_COUT_033:71 722.433162
75 fa_1_COUT_033:71 fa_1_COUT_033:72 722.433162
76 fa_1_COUT_033:72 fa_1_COUT_033:73 722.433162
77 fa_1_COUT_033:73 fa_1_COUT_033:74 722.433162
78 fa_1_COUT_033:74 fa_1_COUT_033:75 722.433162
79 fa_1_COUT_033:75 fa_1_COUT_033:76 722.433162
80 fa_1_COUT_033:76 fa_1_COUT_033:77 722.433162
81 fa_1_COUT_033:77 fa_1_COUT_033:78 722.433162
82 fa_1_COUT_033:78 fa_1_COUT_033:79 722.433162
83 fa_1_COUT_033:79 fa_1_COUT_033:80 722.433162
84 fa_1_COUT_033:80 fa_1_COUT_033:81 722.433162
85 fa_1_COUT_033:81 fa_1_COUT_033:82 722.433162
86 fa_1_COUT_033:82 fa_1_COUT_033:83 722.433162
87 fa_1_COUT_033:83 fa_1_COUT_033:84 722.433162
88 fa_1_COUT_033:84 fa_1_COUT_033:85 722.433162
89 fa_1_COUT_033:85 u4:B 0
*END
