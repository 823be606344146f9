// Written by abceff nets -seed 1
// Case net inv_1_Y_028: inv_1 Y driving a htree of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_028"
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

*D_NET inv_1_Y_028 67.243916
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_028:1 0.431050743
2 inv_1_Y_028:2 0.862101487
3 inv_1_Y_028:3 0.862101487
4 inv_1_Y_028:4 0.862101487
5 inv_1_Y_028:5 0.862101487
6 inv_1_Y_028:6 0.862101487
7 inv_1_Y_028:7 0.862101487
8 inv_1_Y_028:8 0.862101487
9 inv_1_Y_028:9 0.862101487
10 inv_1_Y_028:10 0.862101487
11 inv_1_Y_028:11 0.862101487
12 inv_1_Y_028:12 0.862101487
13 inv_1_Y_028:13 0.862101487
14 inv_1_Y_028:14 1.23157355
15 inv_1_Y_028:15 0.800522809
16 inv_1_Y_028:16 0.800522809
17 inv_1_Y_028:17 0.800522809
18 inv_1_Y_028:18 0.800522809
19 inv_1_Y_028:19 0.800522809
20 inv_1_Y_028:20 0.800522809
21 inv_1_Y_028:21 1.20078421
22 inv_1_Y_028:22 0.800522809
23 inv_1_Y_028:23 0.800522809
24 inv_1_Y_028:24 0.800522809
25 inv_1_Y_028:25 0.800522809
26 inv_1_Y_028:26 0.800522809
27 inv_1_Y_028:27 0.800522809
28 inv_1_Y_028:28 1.10071886
29 inv_1_Y_028:29 0.700457458
30 inv_1_Y_028:30 0.700457458
31 inv_1_Y_028:31 0.700457458
32 inv_1_Y_028:32 0.350228729
33 inv_1_Y_028:33 0.700457458
34 inv_1_Y_028:34 0.700457458
35 inv_1_Y_028:35 0.700457458
36 inv_1_Y_028:36 0.350228729
37 inv_1_Y_028:37 0.800522809
38 inv_1_Y_028:38 0.800522809
39 inv_1_Y_028:39 0.800522809
40 inv_1_Y_028:40 0.800522809
41 inv_1_Y_028:41 0.800522809
42 inv_1_Y_028:42 0.800522809
43 inv_1_Y_028:43 1.10071886
44 inv_1_Y_028:44 0.700457458
45 inv_1_Y_028:45 0.700457458
46 inv_1_Y_028:46 0.700457458
47 inv_1_Y_028:47 0.350228729
48 inv_1_Y_028:48 0.700457458
49 inv_1_Y_028:49 0.700457458
50 inv_1_Y_028:50 0.700457458
51 inv_1_Y_028:51 0.350228729
52 inv_1_Y_028:52 0.800522809
53 inv_1_Y_028:53 0.800522809
54 inv_1_Y_028:54 0.800522809
55 inv_1_Y_028:55 0.800522809
56 inv_1_Y_028:56 0.800522809
57 inv_1_Y_028:57 0.800522809
58 inv_1_Y_028:58 1.20078421
59 inv_1_Y_028:59 0.800522809
60 inv_1_Y_028:60 0.800522809
61 inv_1_Y_028:61 0.800522809
62 inv_1_Y_028:62 0.800522809
63 inv_1_Y_028:63 0.800522809
64 inv_1_Y_028:64 0.800522809
65 inv_1_Y_028:65 1.10071886
66 inv_1_Y_028:66 0.700457458
67 inv_1_Y_028:67 0.700457458
68 inv_1_Y_028:68 0.700457458
69 inv_1_Y_028:69 0.350228729
70 inv_1_Y_028:70 0.700457458
71 inv_1_Y_028:71 0.700457458
72 inv_1_Y_028:72 0.700457458
73 inv_1_Y_028:73 0.350228729
74 inv_1_Y_028:74 0.800522809
75 inv_1_Y_028:75 0.800522809
76 inv_1_Y_028:76 0.800522809
77 inv_1_Y_028:77 0.800522809
78 inv_1_Y_028:78 0.800522809
79 inv_1_Y_028:79 0.800522809
80 inv_1_Y_028:80 1.10071886
81 inv_1_Y_028:81 0.700457458
82 inv_1_Y_028:82 0.700457458
83 inv_1_Y_028:83 0.700457458
84 inv_1_Y_028:84 0.350228729
85 inv_1_Y_028:85 0.700457458
86 inv_1_Y_028:86 0.700457458
87 inv_1_Y_028:87 0.700457458
88 inv_1_Y_028:88 0.350228729
*RES
1 u0:Y inv_1_Y_028:1 0
2 inv_1_Y_028:1 inv_1_Y_028:2 740.30447
3 inv_1_Y_028:2 inv_1_Y_028:3 740.30447
4 inv_1_Y_028:3 inv_1_Y_028:4 740.30447
5 inv_1_Y_028:4 inv_1_Y_028:5 740.30447
6 inv_1_Y_028:5 inv_1_Y_028:6 740.30447
7 inv_1_Y_028:6 inv_1_Y_028:7 740.30447
8 inv_1_Y_028:7 inv_1_Y_028:8 740.30447
9 inv_1_Y_028:8 inv_1_Y_028:9 740.30447
10 inv_1_Y_028:9 inv_1_Y_028:10 740.30447
11 inv_1_Y_028:10 inv_1_Y_028:11 740.30447
12 inv_1_Y_028:11 inv_1_Y_028:12 740.30447
13 inv_1_Y_028:12 inv_1_Y_028:13 740.30447
14 inv_1_Y_028:13 inv_1_Y_028:14 740.30447
15 inv_1_Y_028:14 inv_1_Y_028:15 687.42558
16 inv_1_Y_028:15 inv_1_Y_028:16 687.42558
17 inv_1_Y_028:16 inv_1_Y_028:17 687.42558
18 inv_1_Y_028:17 inv_1_Y_028:18 687.42558
19 inv_1_Y_028:18 inv_1_Y_028:19 687.42558
20 inv_1_Y_028:19 inv_1_Y_028:20 687.42558
21 inv_1_Y_028:20 inv_1_Y_028:21 687.42558
22 inv_1_Y_028:21 inv_1_Y_028:22 687.42558
23 inv_1_Y_028:22 inv_1_Y_028:23 687.42558
24 inv_1_Y_028:23 inv_1_Y_028:24 687.42558
25 inv_1_Y_028:24 inv_1_Y_028:25 687.42558
26 inv_1_Y_028:25 inv_1_Y_028:26 687.42558
27 inv_1_Y_028:26 inv_1_Y_028:27 687.42558
28 inv_1_Y_028:27 inv_1_Y_028:28 687.42558
29 inv_1_Y_028:28 inv_1_Y_028:29 601.497382
30 inv_1_Y_028:29 inv_1_Y_028:30 601.497382
31 inv_1_Y_028:30 inv_1_Y_028:31 601.497382
32 inv_1_Y_028:31 inv_1_Y_028:32 601.497382
33 inv_1_Y_028:32 u1:B 0
34 inv_1_Y_028:28 inv_1_Y_028:33 601.497382
35 inv_1_Y_028:33 inv_1_Y_028:34 601.497382
36 inv_1_Y_028:34 inv_1_Y_028:35 601.497382
37 inv_1_Y_028:35 inv_1_Y_028:36 601.497382
38 inv_1_Y_028:36 u2:B 0
39 inv_1_Y_028:21 inv_1_Y_028:37 687.42558
40 inv_1_Y_028:37 inv_1_Y_028:38 687.42558
41 inv_1_Y_028:38 inv_1_Y_028:39 687.42558
42 inv_1_Y_028:39 inv_1_Y_028:40 687.42558
43 inv_1_Y_028:40 inv_1_Y_028:41 687.42558
44 inv_1_Y_028:41 inv_1_Y_028:42 687.42558
45 inv_1_Y_028:42 inv_1_Y_028:43 687.42558
46 inv_1_Y_028:43 inv_1_Y_028:44 601.497382
47 inv_1_Y_028:44 inv_1_Y_028:45 601.497382
48 inv_1_Y_028:45 inv_1_Y_028:46 601.497382
49 inv_1_Y_028:46 inv_1_Y_028:47 601.497382
50 inv_1_Y_028:47 u3:B 0
51 inv_1_Y_028:43 inv_1_Y_028:48 601.497382
52 inv_1_Y_028:48 inv_1_Y_028:49 601.497382
53 inv_1_Y_028:49 inv_1_Y_028:50 601.497382
54 inv_1_Y_028:50 inv_1_Y_028:51 601.497382
55 inv_1_Y_028:51 u4:B 0
56 inv_1_Y_028:14 inv_1_Y_028:52 687.42558
57 inv_1_Y_028:52 inv_1_Y_028:53 687.42558
58 inv_1_Y_028:53 inv_1_Y_028:54 687.42558
59 inv_1_Y_028:54 inv_1_Y_028:55 687.42558
60 inv_1_Y_028:55 inv_1_Y_028:56 687.42558
61 inv_1_Y_028:56 inv_1_Y_028:57 687.42558
62 inv_1_Y_028:57 inv_1_Y_028:58 687.42558
63 inv_1_Y_028:58 inv_1_Y_028:59 687.42558
64 inv_1_Y_028:59 inv_1_Y_028:60 687.42558
65 inv_1_Y_028:60 inv_1_Y_028:61 687.42558
66 inv_1_Y_028:61 inv_1_Y_028:62 687.42558
67 inv_1_Y_028:62 inv_1_Y_028:63 687.42558
68 inv_1_Y_028:63 inv_1_Y_028:64 687.42558
69 inv_1_Y_028:64 inv_1_Y_028:65 687.42558
70 inv_1_Y_028:65 inv_1_Y_028:66 601.497382
71 inv_1_Y_028:66 inv_1_Y_028:67 601.497382
72 inv_1_Y_028:67 inv_1_Y_028:68 601.497382
73 inv_1_Y_028:68 inv_1_Y_028:69 601.497382
74 inv_1_Y_028:69 u5:A 0
75 inv_1_Y_028:65 inv_1_Y_028:70 601.497382
76 inv_1_Y_028:70 inv_1_Y_028:71 601.497382
77 inv_1_Y_028:71 inv_1_Y_028:72 601.497382
78 inv_1_Y_028:72 inv_1_Y_028:73 601.497382
79 inv_1_Y_028:73 u6:B 0
80 inv_1_Y_028:58 inv_1_Y_028:74 687.42558
81 inv_1_Y_028:74 inv_1_Y_028:75 687.42558
82 inv_1_Y_028:75 inv_1_Y_028:76 687.42558
83 inv_1_Y_028:76 inv_1_Y_028:77 687.42558
84 inv_1_Y_028:77 inv_1_Y_028:78 687.42558
85 inv_1_Y_028:78 inv_1_Y_028:79 687.42558
86 inv_1_Y_028:79 inv_1_Y_028:80 687.42558
87 inv_1_Y_028:80 inv_1_Y_028:81 601.497382
88 inv_1_Y_028:81 inv_1_Y_028:82 601.497382
89 inv_1_Y_028:82 inv_1_Y_028:83 601.497382
90 inv_1_Y_028:83 inv_1_Y_028:84 601.497382
91 inv_1_Y_028:84 u7:B 0
92 inv_1_Y_028:80 inv_1_Y_028:85 601.497382
93 inv_1_Y_028:85 inv_1_Y_028:86 601.497382
94 inv_1_Y_028:86 inv_1_Y_028:87 601.497382
95 inv_1_Y_028:87 inv_1_Y_028:88 601.497382
96 inv_1_Y_028:88 u8:A 0
*END
