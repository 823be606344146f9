// Written by abceff nets -seed 1
// Case net inv_1_Y_029: inv_1 Y driving a chain of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_029"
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

*D_NET inv_1_Y_029 72.679626
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_029:1 0.41295242
2 inv_1_Y_029:2 0.825904841
3 inv_1_Y_029:3 0.825904841
4 inv_1_Y_029:4 0.825904841
5 inv_1_Y_029:5 0.825904841
6 inv_1_Y_029:6 0.825904841
7 inv_1_Y_029:7 0.825904841
8 inv_1_Y_029:8 0.825904841
9 inv_1_Y_029:9 0.825904841
10 inv_1_Y_029:10 0.825904841
11 inv_1_Y_029:11 0.825904841
12 inv_1_Y_029:12 0.825904841
13 inv_1_Y_029:13 0.825904841
14 inv_1_Y_029:14 0.825904841
15 inv_1_Y_029:15 0.825904841
16 inv_1_Y_029:16 0.825904841
17 inv_1_Y_029:17 0.825904841
18 inv_1_Y_029:18 0.825904841
19 inv_1_Y_029:19 0.825904841
20 inv_1_Y_029:20 0.825904841
21 inv_1_Y_029:21 0.825904841
22 inv_1_Y_029:22 0.825904841
23 inv_1_Y_029:23 0.825904841
24 inv_1_Y_029:24 0.825904841
25 inv_1_Y_029:25 0.825904841
26 inv_1_Y_029:26 0.825904841
27 inv_1_Y_029:27 0.825904841
28 inv_1_Y_029:28 0.825904841
29 inv_1_Y_029:29 0.825904841
30 inv_1_Y_029:30 0.825904841
31 inv_1_Y_029:31 0.825904841
32 inv_1_Y_029:32 0.825904841
33 inv_1_Y_029:33 0.825904841
34 inv_1_Y_029:34 0.825904841
35 inv_1_Y_029:35 0.825904841
36 inv_1_Y_029:36 0.825904841
37 inv_1_Y_029:37 0.825904841
38 inv_1_Y_029:38 0.825904841
39 inv_1_Y_029:39 0.825904841
40 inv_1_Y_029:40 0.825904841
41 inv_1_Y_029:41 0.825904841
42 inv_1_Y_029:42 0.825904841
43 inv_1_Y_029:43 0.825904841
44 inv_1_Y_029:44 0.825904841
45 inv_1_Y_029:45 0.825904841
46 inv_1_Y_029:46 0.825904841
47 inv_1_Y_029:47 0.825904841
48 inv_1_Y_029:48 0.825904841
49 inv_1_Y_029:49 0.825904841
50 inv_1_Y_029:50 0.825904841
51 inv_1_Y_029:51 0.825904841
52 inv_1_Y_029:52 0.825904841
53 inv_1_Y_029:53 0.825904841
54 inv_1_Y_029:54 0.825904841
55 inv_1_Y_029:55 0.825904841
56 inv_1_Y_029:56 0.825904841
57 inv_1_Y_029:57 0.825904841
58 inv_1_Y_029:58 0.825904841
59 inv_1_Y_029:59 0.825904841
60 inv_1_Y_029:60 0.825904841
61 inv_1_Y_029:61 0.825904841
62 inv_1_Y_029:62 0.825904841
63 inv_1_Y_029:63 0.825904841
64 inv_1_Y_029:64 0.825904841
65 inv_1_Y_029:65 0.825904841
66 inv_1_Y_029:66 0.825904841
67 inv_1_Y_029:67 0.825904841
68 inv_1_Y_029:68 0.825904841
69 inv_1_Y_029:69 0.825904841
70 inv_1_Y_029:70 0.825904841
71 inv_1_Y_029:71 0.825904841
72 inv_1_Y_029:72 0.825904841
73 inv_1_Y_029:73 0.825904841
74 inv_1_Y_029:74 0.825904841
75 inv_1_Y_029:75 0.825904841
76 inv_1_Y_029:76 0.825904841
77 inv_1_Y_029:77 0.825904841
78 inv_1_Y_029:78 0.825904841
79 inv_1_Y_029:79 0.825904841
80 inv_1_Y_029:80 0.825904841
81 inv_1_Y_029:81 0.825904841
82 inv_1_Y_029:82 0.825904841
83 inv_1_Y_029:83 0.825904841
84 inv_1_Y_029:84 0.825904841
85 inv_1_Y_029:85 0.825904841
86 inv_1_Y_029:86 0.825904841
87 inv_1_Y_029:87 0.825904841
88 inv_1_Y_029:88 0.825904841
89 inv_1_Y_029:89 0.41295242
*RES
1 u0:Y inv_1_Y_029:1 0
2 inv_1_Y_029:1 inv_1_Y_029:2 709.221658
3 inv_1_Y_029:2 inv_1_Y_029:3 709.221658
4 inv_1_Y_029:3 inv_1_Y_029:4 709.221658
5 inv_1_Y_029:4 inv_1_Y_029:5 709.221658
6 inv_1_Y_029:5 inv_1_Y_029:6 709.221658
7 inv_1_Y_029:6 inv_1_Y_029:7 709.221658
8 inv_1_Y_029:7 inv_1_Y_029:8 709.221658
9 inv_1_Y_029:8 inv_1_Y_029:9 709.221658
10 inv_1_Y_029:9 inv_1_Y_029:10 709.221658
11 inv_1_Y_029:10 inv_1_Y_029:11 709.221658
12 inv_1_Y_029:11 inv_1_Y_029:12 709.221658
13 inv_1_Y_029:12 u1:B 0
14 inv_1_Y_029:12 inv_1_Y_029:13 709.221658
15 inv_1_Y_029:13 inv_1_Y_029:14 709.221658
16 inv_1_Y_029:14 inv_1_Y_029:15 709.221658
17 inv_1_Y_029:15 inv_1_Y_029:16 709.221658
18 inv_1_Y_029:16 inv_1_Y_029:17 709.221658
19 inv_1_Y_029:17 inv_1_Y_029:18 709.221658
20 inv_1_Y_029:18 inv_1_Y_029:19 709.221658
21 inv_1_Y_029:19 inv_1_Y_029:20 709.221658
22 inv_1_Y_029:20 inv_1_Y_029:21 709.221658
23 inv_1_Y_029:21 inv_1_Y_029:22 709.221658
24 inv_1_Y_029:22 inv_1_Y_029:23 709.221658
25 inv_1_Y_029:23 u2:A 0
26 inv_1_Y_029:23 inv_1_Y_029:24 709.221658
27 inv_1_Y_029:24 inv_1_Y_029:25 709.221658
28 inv_1_Y_029:25 inv_1_Y_029:26 709.221658
29 inv_1_Y_029:26 inv_1_Y_029:27 709.221658
30 inv_1_Y_029:27 inv_1_Y_029:28 709.221658
31 inv_1_Y_029:28 inv_1_Y_029:29 709.221658
32 inv_1_Y_029:29 inv_1_Y_029:30 709.221658
33 inv_1_Y_029:30 inv_1_Y_029:31 709.221658
34 inv_1_Y_029:31 inv_1_Y_029:32 709.221658
35 inv_1_Y_029:32 inv_1_Y_029:33 709.221658
36 inv_1_Y_029:33 inv_1_Y_029:34 709.221658
37 inv_1_Y_029:34 u3:A 0
38 inv_1_Y_029:34 inv_1_Y_029:35 709.221658
39 inv_1_Y_029:35 inv_1_Y_029:36 709.221658
40 inv_1_Y_029:36 inv_1_Y_029:37 709.221658
41 inv_1_Y_029:37 inv_1_Y_029:38 709.221658
42 inv_1_Y_029:38 inv_1_Y_029:39 709.221658
43 inv_1_Y_029:39 inv_1_Y_029:40 709.221658
44 inv_1_Y_029:40 inv_1_Y_029:41 709.221658
45 inv_1_Y_029:41 inv_1_Y_029:42 709.221658
46 inv_1_Y_029:42 inv_1_Y_029:43 709.221658
47 inv_1_Y_029:43 inv_1_Y_029:44 709.221658
48 inv_1_Y_029:44 inv_1_Y_029:45 709.221658
49 inv_1_Y_029:45 u4:B 0
50 inv_1_Y_029:45 inv_1_Y_029:46 709.221658
51 inv_1_Y_029:46 inv_1_Y_029:47 709.221658
52 inv_1_Y_029:47 inv_1_Y_029:48 709.221658
53 inv_1_Y_029:48 inv_1_Y_029:49 709.221658
54 inv_1_Y_029:49 inv_1_Y_029:50 709.221658
55 inv_1_Y_029:50 inv_1_Y_029:51 709.221658
56 inv_1_Y_029:51 inv_1_Y_029:52 709.221658
57 inv_1_Y_029:52 inv_1_Y_029:53 709.221658
58 inv_1_Y_029:53 inv_1_Y_029:54 709.221658
59 inv_1_Y_029:54 inv_1_Y_029:55 709.221658
60 inv_1_Y_029:55 inv_1_Y_029:56 709.221658
61 inv_1_Y_029:56 u5:B 0
62 inv_1_Y_029:56 inv_1_Y_029:57 709.221658
63 inv_1_Y_029:57 inv_1_Y_029:58 709.221658
64 inv_1_Y_029:58 inv_1_Y_029:59 709.221658
65 inv_1_Y_029:59 inv_1_Y_029:60 709.221658
66 inv_1_Y_029:60 inv_1_Y_029:61 709.221658
67 inv_1_Y_029:61 inv_1_Y_029:62 709.221658
68 inv_1_Y_029:62 inv_1_Y_029:63 709.221658
69 inv_1_Y_029:63 inv_1_Y_029:64 709.221658
70 inv_1_Y_029:64 inv_1_Y_029:65 709.221658
71 inv_1_Y_029:65 inv_1_Y_029:66 709.221658
72 inv_1_Y_029:66 inv_1_Y_029:67 709.221658
73 inv_1_Y_029:67 u6:A 0
74 inv_1_Y_029:67 inv_1_Y_029:68 709.221658
75 inv_1_Y_029:68 inv_1_Y_029:69 709.221658
76 inv_1_Y_029:69 inv_1_Y_029:70 709.221658
77 inv_1_Y_029:70 inv_1_Y_029:71 709.221658
78 inv_1_Y_029:71 inv_1_Y_029:72 709.221658
79 inv_1_Y_029:72 inv_1_Y_029:73 709.221658
80 inv_1_Y_029:73 inv_1_Y_029:74 709.221658
81 inv_1_Y_029:74 inv_1_Y_029:75 709.221658
82 inv_1_Y_029:75 inv_1_Y_029:76 709.221658
83 inv_1_Y_029:76 inv_1_Y_029:77 709.221658
84 inv_1_Y_029:77 inv_1_Y_029:78 709.221658
85 inv_1_Y_029:78 u7:A 0
86 inv_1_Y_029:78 inv_1_Y_029:79 709.221658
87 inv_1_Y_029:79 inv_1_Y_029:80 709.221658
88 inv_1_Y_029:80 inv_1_Y_029:81 709.221658
89 inv_1_Y_029:81 inv_1_Y_029:82 709.221658
90 inv_1_Y_029:82 inv_1_Y_029:83 709.221658
91 inv_1_Y_029:83 inv_1_Y_029:84 709.221658
92 inv_1_Y_029:84 inv_1_Y_029:85 709.221658
93 inv_1_Y_029:85 inv_1_Y_029:86 709.221658
94 inv_1_Y_029:86 inv_1_Y_029:87 709.221658
95 inv_1_Y_029:87 inv_1_Y_029:88 709.221658
96 inv_1_Y_029:88 inv_1_Y_029:89 709.221658
97 inv_1_Y_029:89 u8:B 0
*END
