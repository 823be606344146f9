// Written by abceff nets -seed 1
// Case net nand2_1_Y_021: nand2_1 Y driving a htree of fanout 16 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_021"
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

*D_NET nand2_1_Y_021 50.7852026
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:A I *D sky130_fd_sc_hd__nand2_1
*I u9:A I *D sky130_fd_sc_hd__nand2_1
*I u10:A I *D sky130_fd_sc_hd__xnor2_1
*I u11:B I *D sky130_fd_sc_hd__nand2_1
*I u12:C I *D sky130_fd_sc_hd__nand3_1
*I u13:A I *D sky130_fd_sc_hd__xnor2_1
*I u14:A I *D sky130_fd_sc_hd__nand2_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand2_1_Y_021:1 0.423210021
2 nand2_1_Y_021:2 0.846420043
3 nand2_1_Y_021:3 0.846420043
4 nand2_1_Y_021:4 0.846420043
5 nand2_1_Y_021:5 0.846420043
6 nand2_1_Y_021:6 0.846420043
7 nand2_1_Y_021:7 1.26963006
8 nand2_1_Y_021:8 0.846420043
9 nand2_1_Y_021:9 0.846420043
10 nand2_1_Y_021:10 1.26963006
11 nand2_1_Y_021:11 0.846420043
12 nand2_1_Y_021:12 0.846420043
13 nand2_1_Y_021:13 1.05802505
14 nand2_1_Y_021:14 0.634815032
15 nand2_1_Y_021:15 0.952222548
16 nand2_1_Y_021:16 0.634815032
17 nand2_1_Y_021:17 0.317407516
18 nand2_1_Y_021:18 0.634815032
19 nand2_1_Y_021:19 0.317407516
20 nand2_1_Y_021:20 0.634815032
21 nand2_1_Y_021:21 0.952222548
22 nand2_1_Y_021:22 0.634815032
23 nand2_1_Y_021:23 0.317407516
24 nand2_1_Y_021:24 0.634815032
25 nand2_1_Y_021:25 0.317407516
26 nand2_1_Y_021:26 0.846420043
27 nand2_1_Y_021:27 0.846420043
28 nand2_1_Y_021:28 1.05802505
29 nand2_1_Y_021:29 0.634815032
30 nand2_1_Y_021:30 0.952222548
31 nand2_1_Y_021:31 0.634815032
32 nand2_1_Y_021:32 0.317407516
33 nand2_1_Y_021:33 0.634815032
34 nand2_1_Y_021:34 0.317407516
35 nand2_1_Y_021:35 0.634815032
36 nand2_1_Y_021:36 0.952222548
37 nand2_1_Y_021:37 0.634815032
38 nand2_1_Y_021:38 0.317407516
39 nand2_1_Y_021:39 0.634815032
40 nand2_1_Y_021:40 0.317407516
41 nand2_1_Y_021:41 0.846420043
42 nand2_1_Y_021:42 0.846420043
43 nand2_1_Y_021:43 1.26963006
44 nand2_1_Y_021:44 0.846420043
45 nand2_1_Y_021:45 0.846420043
46 nand2_1_Y_021:46 1.05802505
47 nand2_1_Y_021:47 0.634815032
48 nand2_1_Y_021:48 0.952222548
49 nand2_1_Y_021:49 0.634815032
50 nand2_1_Y_021:50 0.317407516
51 nand2_1_Y_021:51 0.634815032
52 nand2_1_Y_021:52 0.317407516
53 nand2_1_Y_021:53 0.634815032
54 nand2_1_Y_021:54 0.952222548
55 nand2_1_Y_021:55 0.634815032
56 nand2_1_Y_021:56 0.317407516
57 nand2_1_Y_021:57 0.634815032
58 nand2_1_Y_021:58 0.317407516
59 nand2_1_Y_021:59 0.846420043
60 nand2_1_Y_021:60 0.846420043
61 nand2_1_Y_021:61 1.05802505
62 nand2_1_Y_021:62 0.634815032
63 nand2_1_Y_021:63 0.952222548
64 nand2_1_Y_021:64 0.634815032
65 nand2_1_Y_021:65 0.317407516
66 nand2_1_Y_021:66 0.634815032
67 nand2_1_Y_021:67 0.317407516
68 nand2_1_Y_021:68 0.634815032
69 nand2_1_Y_021:69 0.952222548
70 nand2_1_Y_021:70 0.634815032
71 nand2_1_Y_021:71 0.317407516
72 nand2_1_Y_021:72 0.634815032
73 nand2_1_Y_021:73 0.317407516
*RES
1 u0:Y nand2_1_Y_021:1 0
2 nand2_1_Y_021:1 nand2_1_Y_021:2 8.91793298
3 nand2_1_Y_021:2 nand2_1_Y_021:3 8.91793298
4 nand2_1_Y_021:3 nand2_1_Y_021:4 8.91793298
5 nand2_1_Y_021:4 nand2_1_Y_021:5 8.91793298
6 nand2_1_Y_021:5 nand2_1_Y_021:6 8.91793298
7 nand2_1_Y_021:6 nand2_1_Y_021:7 8.91793298
8 nand2_1_Y_021:7 nand2_1_Y_021:8 8.91793298
9 nand2_1_Y_021:8 nand2_1_Y_021:9 8.91793298
10 nand2_1_Y_021:9 nand2_1_Y_021:10 8.91793298
11 nand2_1_Y_021:10 nand2_1_Y_021:11 8.91793298
12 nand2_1_Y_021:11 nand2_1_Y_021:12 8.91793298
13 nand2_1_Y_021:12 nand2_1_Y_021:13 8.91793298
14 nand2_1_Y_021:13 nand2_1_Y_021:14 6.68844974
15 nand2_1_Y_021:14 nand2_1_Y_021:15 6.68844974
16 nand2_1_Y_021:15 nand2_1_Y_021:16 6.68844974
17 nand2_1_Y_021:16 nand2_1_Y_021:17 6.68844974
18 nand2_1_Y_021:17 u1:A 0
19 nand2_1_Y_021:15 nand2_1_Y_021:18 6.68844974
20 nand2_1_Y_021:18 nand2_1_Y_021:19 6.68844974
21 nand2_1_Y_021:19 u2:A 0
22 nand2_1_Y_021:13 nand2_1_Y_021:20 6.68844974
23 nand2_1_Y_021:20 nand2_1_Y_021:21 6.68844974
24 nand2_1_Y_021:21 nand2_1_Y_021:22 6.68844974
25 nand2_1_Y_021:22 nand2_1_Y_021:23 6.68844974
26 nand2_1_Y_021:23 u3:B 0
27 nand2_1_Y_021:21 nand2_1_Y_021:24 6.68844974
28 nand2_1_Y_021:24 nand2_1_Y_021:25 6.68844974
29 nand2_1_Y_021:25 u4:B 0
30 nand2_1_Y_021:10 nand2_1_Y_021:26 8.91793298
31 nand2_1_Y_021:26 nand2_1_Y_021:27 8.91793298
32 nand2_1_Y_021:27 nand2_1_Y_021:28 8.91793298
33 nand2_1_Y_021:28 nand2_1_Y_021:29 6.68844974
34 nand2_1_Y_021:29 nand2_1_Y_021:30 6.68844974
35 nand2_1_Y_021:30 nand2_1_Y_021:31 6.68844974
36 nand2_1_Y_021:31 nand2_1_Y_021:32 6.68844974
37 nand2_1_Y_021:32 u5:B 0
38 nand2_1_Y_021:30 nand2_1_Y_021:33 6.68844974
39 nand2_1_Y_021:33 nand2_1_Y_021:34 6.68844974
40 nand2_1_Y_021:34 u6:A 0
41 nand2_1_Y_021:28 nand2_1_Y_021:35 6.68844974
42 nand2_1_Y_021:35 nand2_1_Y_021:36 6.68844974
43 nand2_1_Y_021:36 nand2_1_Y_021:37 6.68844974
44 nand2_1_Y_021:37 nand2_1_Y_021:38 6.68844974
45 nand2_1_Y_021:38 u7:B 0
46 nand2_1_Y_021:36 nand2_1_Y_021:39 6.68844974
47 nand2_1_Y_021:39 nand2_1_Y_021:40 6.68844974
48 nand2_1_Y_021:40 u8:A 0
49 nand2_1_Y_021:7 nand2_1_Y_021:41 8.91793298
50 nand2_1_Y_021:41 nand2_1_Y_021:42 8.91793298
51 nand2_1_Y_021:42 nand2_1_Y_021:43 8.91793298
52 nand2_1_Y_021:43 nand2_1_Y_021:44 8.91793298
53 nand2_1_Y_021:44 nand2_1_Y_021:45 8.91793298
54 nand2_1_Y_021:45 nand2_1_Y_021:46 8.91793298
55 nand2_1_Y_021:46 nand2_1_Y_021:47 6.68844974
56 nand2_1_Y_021:47 nand2_1_Y_021:48 6.68844974
57 nand2_1_Y_021:48 nand2_1_Y_021:49 6.68844974
58 nand2_1_Y_021:49 nand2_1_Y_021:50 6.68844974
59 nand2_1_Y_021:50 u9:A 0
60 nand2_1_Y_021:48 nand2_1_Y_021:51 6.68844974
61 nand2_1_Y_021:51 nand2_1_Y_021:52 6.68844974
62 nand2_1_Y_021:52 u10:A 0
63 nand2_1_Y_021:46 nand2_1_Y_021:53 6.68844974
64 nand2_1_Y_021:53 nand2_1_Y_021:54 6.68844974
65 nand2_1_Y_021:54 nand2_1_Y_021:55 6.68844974
66 nand2_1_Y_021:55 nand2_1_Y_021:56 6.68844974
67 nand2_1_Y_021:56 u11:B 0
68 nand2_1_Y_021:54 nand2_1_Y_021:57 6.68844974
69 nand2_1_Y_021:57 nand2_1_Y_021:58 6.68844974
70 nand2_1_Y_021:58 u12:C 0
71 nand2_1_Y_021:43 nand2_1_Y_021:59 8.91793298
72 nand2_1_Y_021:59 nand2_1_Y_021:60 8.91793298
73 nand2_1_Y_021:60 nand2_1_Y_021:61 8.91793298
74 nand2_1_Y_021:61 nand2_1_Y_021:62 6.68844974
75 nand2_1_Y_021:62 nand2_1_Y_021:63 6.68844974
76 nand2_1_Y_021:63 nand2_1_Y_021:64 6.68844974
77 nand2_1_Y_021:64 nand2_1_Y_021:65 6.68844974
78 nand2_1_Y_021:65 u13:A 0
79 nand2_1_Y_021:63 nand2_1_Y_021:66 6.68844974
80 nand2_1_Y_021:66 nand2_1_Y_021:67 6.68844974
81 nand2_1_Y_021:67 u14:A 0
82 nand2_1_Y_021:61 nand2_1_Y_021:68 6.68844974
83 nand2_1_Y_021:68 nand2_1_Y_021:69 6.68844974
84 nand2_1_Y_021:69 nand2_1_Y_021:70 6.68844974
85 nand2_1_Y_021:70 nand2_1_Y_021:71 6.68844974
86 nand2_1_Y_021:71 u15:B 0
87 nand2_1_Y_021:69 nand2_1_Y_021:72 6.68844974
88 nand2_1_Y_021:72 nand2_1_Y_021:73 6.68844974
89 nand2_1_Y_021:73 u16:B 0
*END
