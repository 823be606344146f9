// Written by abceff nets -seed 1
// Case net fa_1_COUT_016: fa_1 COUT driving a comb of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_016"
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

*D_NET fa_1_COUT_016 72.9606478
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_016:1 0.435585957
2 fa_1_COUT_016:2 0.871171914
3 fa_1_COUT_016:3 0.871171914
4 fa_1_COUT_016:4 0.871171914
5 fa_1_COUT_016:5 0.871171914
6 fa_1_COUT_016:6 0.871171914
7 fa_1_COUT_016:7 0.871171914
8 fa_1_COUT_016:8 0.871171914
9 fa_1_COUT_016:9 0.871171914
10 fa_1_COUT_016:10 0.871171914
11 fa_1_COUT_016:11 0.871171914
12 fa_1_COUT_016:12 0.871171914
13 fa_1_COUT_016:13 0.871171914
14 fa_1_COUT_016:14 0.871171914
15 fa_1_COUT_016:15 0.871171914
16 fa_1_COUT_016:16 0.871171914
17 fa_1_COUT_016:17 0.871171914
18 fa_1_COUT_016:18 0.871171914
19 fa_1_COUT_016:19 0.871171914
20 fa_1_COUT_016:20 0.871171914
21 fa_1_COUT_016:21 0.871171914
22 fa_1_COUT_016:22 0.871171914
23 fa_1_COUT_016:23 0.871171914
24 fa_1_COUT_016:24 0.871171914
25 fa_1_COUT_016:25 0.871171914
26 fa_1_COUT_016:26 0.871171914
27 fa_1_COUT_016:27 0.871171914
28 fa_1_COUT_016:28 0.871171914
29 fa_1_COUT_016:29 0.871171914
30 fa_1_COUT_016:30 0.871171914
31 fa_1_COUT_016:31 0.871171914
32 fa_1_COUT_016:32 0.871171914
33 fa_1_COUT_016:33 0.871171914
34 fa_1_COUT_016:34 0.871171914
35 fa_1_COUT_016:35 0.871171914
36 fa_1_COUT_016:36 0.871171914
37 fa_1_COUT_016:37 0.871171914
38 fa_1_COUT_016:38 0.871171914
39 fa_1_COUT_016:39 0.871171914
40 fa_1_COUT_016:40 0.871171914
41 fa_1_COUT_016:41 0.871171914
42 fa_1_COUT_016:42 0.871171914
43 fa_1_COUT_016:43 0.871171914
44 fa_1_COUT_016:44 0.871171914
45 fa_1_COUT_016:45 0.871171914
46 fa_1_COUT_016:46 0.871171914
47 fa_1_COUT_016:47 0.871171914
48 fa_1_COUT_016:48 0.871171914
49 fa_1_COUT_016:49 0.871171914
50 fa_1_COUT_016:50 0.871171914
51 fa_1_COUT_016:51 0.871171914
52 fa_1_COUT_016:52 0.871171914
53 fa_1_COUT_016:53 0.871171914
54 fa_1_COUT_016:54 0.871171914
55 fa_1_COUT_016:55 0.871171914
56 fa_1_COUT_016:56 0.871171914
57 fa_1_COUT_016:57 0.871171914
58 fa_1_COUT_016:58 0.871171914
59 fa_1_COUT_016:59 0.871171914
60 fa_1_COUT_016:60 0.871171914
61 fa_1_COUT_016:61 0.871171914
62 fa_1_COUT_016:62 0.871171914
63 fa_1_COUT_016:63 0.871171914
64 fa_1_COUT_016:64 0.871171914
65 fa_1_COUT_016:65 0.871171914
66 fa_1_COUT_016:66 0.871171914
67 fa_1_COUT_016:67 0.871171914
68 fa_1_COUT_016:68 0.864766238
69 fa_1_COUT_016:69 0.858360562
70 fa_1_COUT_016:70 0.858360562
71 fa_1_COUT_016:71 0.858360562
72 fa_1_COUT_016:72 0.858360562
73 fa_1_COUT_016:73 0.858360562
74 fa_1_COUT_016:74 0.858360562
75 fa_1_COUT_016:75 0.858360562
76 fa_1_COUT_016:76 0.858360562
77 fa_1_COUT_016:77 0.858360562
78 fa_1_COUT_016:78 0.858360562
79 fa_1_COUT_016:79 0.858360562
80 fa_1_COUT_016:80 0.858360562
81 fa_1_COUT_016:81 0.858360562
82 fa_1_COUT_016:82 0.858360562
83 fa_1_COUT_016:83 0.858360562
84 fa_1_COUT_016:84 0.858360562
85 fa_1_COUT_016:85 0.429180281
*RES
1 u0:COUT fa_1_COUT_016:1 0
2 fa_1_COUT_016:1 fa_1_COUT_016:2 748.093435
3 fa_1_COUT_016:2 fa_1_COUT_016:3 748.093435
4 fa_1_COUT_016:3 fa_1_COUT_016:4 748.093435
5 fa_1_COUT_016:4 fa_1_COUT_016:5 748.093435
6 fa_1_COUT_016:5 fa_1_COUT_016:6 748.093435
7 fa_1_COUT_016:6 fa_1_COUT_016:7 748.093435
8 fa_1_COUT_016:7 fa_1_COUT_016:8 748.093435
9 fa_1_COUT_016:8 fa_1_COUT_016:9 748.093435
10 fa_1_COUT_016:9 fa_1_COUT_016:10 748.093435
11 fa_1_COUT_016:10 fa_1_COUT_016:11 748.093435
12 fa_1_COUT_016:11 fa_1_COUT_016:12 748.093435
13 fa_1_COUT_016:12 fa_1_COUT_016:13 748.093435
14 fa_1_COUT_016:13 fa_1_COUT_016:14 748.093435
15 fa_1_COUT_016:14 fa_1_COUT_016:15 748.093435
16 fa_1_COUT_016:15 fa_1_COUT_016:16 748.093435
17 fa_1_COUT_016:16 fa_1_COUT_016:17 748.093435
18 fa_1_COUT_016:17 fa_1_COUT_016:18 748.093435
19 fa_1_COUT_016:18 fa_1_COUT_016:19 748.093435
20 fa_1_COUT_016:19 fa_1_COUT_016:20 748.093435
21 fa_1_COUT_016:20 fa_1_COUT_016:21 748.093435
22 fa_1_COUT_016:21 fa_1_COUT_016:22 748.093435
23 fa_1_COUT_016:22 fa_1_COUT_016:23 748.093435
24 fa_1_COUT_016:23 fa_1_COUT_016:24 748.093435
25 fa_1_COUT_016:24 fa_1_COUT_016:25 748.093435
26 fa_1_COUT_016:25 fa_1_COUT_016:26 748.093435
27 fa_1_COUT_016:26 fa_1_COUT_016:27 748.093435
28 fa_1_COUT_016:27 fa_1_COUT_016:28 748.093435
29 fa_1_COUT_016:28 fa_1_COUT_016:29 748.093435
30 fa_1_COUT_016:29 fa_1_COUT_016:30 748.093435
31 fa_1_COUT_016:30 fa_1_COUT_016:31 748.093435
32 fa_1_COUT_016:31 fa_1_COUT_016:32 748.093435
33 fa_1_COUT_016:32 fa_1_COUT_016:33 748.093435
34 fa_1_COUT_016:33 fa_1_COUT_016:34 748.093435
35 fa_1_COUT_016:34 fa_1_COUT_016:35 748.093435
36 fa_1_COUT_016:35 fa_1_COUT_016:36 748.093435
37 fa_1_COUT_016:36 fa_1_COUT_016:37 748.093435
38 fa_1_COUT_016:37 fa_1_COUT_016:38 748.093435
39 fa_1_COUT_016:38 fa_1_COUT_016:39 748.093435
40 fa_1_COUT_016:39 fa_1_COUT_016:40 748.093435
41 fa_1_COUT_016:40 fa_1_COUT_016:41 748.093435
42 fa_1_COUT_016:41 fa_1_COUT_016:42 748.093435
43 fa_1_COUT_016:42 fa_1_COUT_016:43 748.093435
44 fa_1_COUT_016:43 fa_1_COUT_016:44 748.093435
45 fa_1_COUT_016:44 fa_1_COUT_016:45 748.093435
46 fa_1_COUT_016:45 fa_1_COUT_016:46 748.093435
47 fa_1_COUT_016:46 fa_1_COUT_016:47 748.093435
48 fa_1_COUT_016:47 fa_1_COUT_016:48 748.093435
49 fa_1_COUT_016:48 fa_1_COUT_016:49 748.093435
50 fa_1_COUT_016:49 fa_1_COUT_016:50 748.093435
51 fa_1_COUT_016:50 fa_1_COUT_016:51 748.093435
52 fa_1_COUT_016:51 fa_1_COUT_016:52 748.093435
53 fa_1_COUT_016:52 fa_1_COUT_016:53 748.093435
54 fa_1_COUT_016:53 fa_1_COUT_016:54 748.093435
55 fa_1_COUT_016:54 fa_1_COUT_016:55 748.093435
56 fa_1_COUT_016:55 fa_1_COUT_016:56 748.093435
57 fa_1_COUT_016:56 fa_1_COUT_016:57 748.093435
58 fa_1_COUT_016:57 fa_1_COUT_016:58 748.093435
59 fa_1_COUT_016:58 fa_1_COUT_016:59 748.093435
60 fa_1_COUT_016:59 fa_1_COUT_016:60 748.093435
61 fa_1_COUT_016:60 fa_1_COUT_016:61 748.093435
62 fa_1_COUT_016:61 fa_1_COUT_016:62 748.093435
63 fa_1_COUT_016:62 fa_1_COUT_016:63 748.093435
64 fa_1_COUT_016:63 fa_1_COUT_016:64 748.093435
65 fa_1_COUT_016:64 fa_1_COUT_016:65 748.093435
66 fa_1_COUT_016:65 fa_1_COUT_016:66 748.093435
67 fa_1_COUT_016:66 fa_1_COUT_016:67 748.093435
68 fa_1_COUT_016:67 fa_1_COUT_016:68 748.093435
69 fa_1_COUT_016:68 fa_1_COUT_016:69 737.092061
70 fa_1_COUT_016:69 fa_1_COUT_016:70 737.092061
71 fa_1_COUT_016:70 fa_1_COUT_016:71 737.092061
72 fa_1_COUT_016:71 fa_1_COUT_016:72 737.092061
73 fa_1_COUT_016:72 fa_1_COUT_016:73 737.092061
74 fa_1_COUT_016:73 fa_1_COUT_016:74 737.092061
75 fa_1_COUT_016:74 fa_1_COUT_016:75 737.092061
76 fa_1_COUT_016:75 fa_1_COUT_016:76 737.092061
77 fa_1_COUT_016:76 fa_1_COUT_016:77 737.092061
78 fa_1_COUT_016:77 fa_1_COUT_016:78 737.092061
79 fa_1_COUT_016:78 fa_1_COUT_016:79 737.092061
80 fa_1_COUT_016:79 fa_1_COUT_016:80 737.092061
81 fa_1_COUT_016:80 fa_1_COUT_016:81 737.092061
82 fa_1_COUT_016:81 fa_1_COUT_016:82 737.092061
83 fa_1_COUT_016:82 fa_1_COUT_016:83 737.092061
84 fa_1_COUT_016:83 fa_1_COUT_016:84 737.092061
85 fa_1_COUT_016:84 fa_1_COUT_016:85 737.092061
86 fa_1_COUT_016:85 u1:B 0
*END
