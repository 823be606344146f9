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

*D_NET nand2_1_Y_021 41.8930754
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
1 nand2_1_Y_021:1 0.418930754
2 nand2_1_Y_021:2 0.837861508
3 nand2_1_Y_021:3 0.837861508
4 nand2_1_Y_021:4 0.837861508
5 nand2_1_Y_021:5 0.837861508
6 nand2_1_Y_021:6 1.11714868
7 nand2_1_Y_021:7 0.698217923
8 nand2_1_Y_021:8 0.698217923
9 nand2_1_Y_021:9 1.04732689
10 nand2_1_Y_021:10 0.698217923
11 nand2_1_Y_021:11 0.698217923
12 nand2_1_Y_021:12 0.872772404
13 nand2_1_Y_021:13 0.523663443
14 nand2_1_Y_021:14 0.785495164
15 nand2_1_Y_021:15 0.523663443
16 nand2_1_Y_021:16 0.261831721
17 nand2_1_Y_021:17 0.523663443
18 nand2_1_Y_021:18 0.261831721
19 nand2_1_Y_021:19 0.523663443
20 nand2_1_Y_021:20 0.785495164
21 nand2_1_Y_021:21 0.523663443
22 nand2_1_Y_021:22 0.261831721
23 nand2_1_Y_021:23 0.523663443
24 nand2_1_Y_021:24 0.261831721
25 nand2_1_Y_021:25 0.698217923
26 nand2_1_Y_021:26 0.698217923
27 nand2_1_Y_021:27 0.872772404
28 nand2_1_Y_021:28 0.523663443
29 nand2_1_Y_021:29 0.785495164
30 nand2_1_Y_021:30 0.523663443
31 nand2_1_Y_021:31 0.261831721
32 nand2_1_Y_021:32 0.523663443
33 nand2_1_Y_021:33 0.261831721
34 nand2_1_Y_021:34 0.523663443
35 nand2_1_Y_021:35 0.785495164
36 nand2_1_Y_021:36 0.523663443
37 nand2_1_Y_021:37 0.261831721
38 nand2_1_Y_021:38 0.523663443
39 nand2_1_Y_021:39 0.261831721
40 nand2_1_Y_021:40 0.698217923
41 nand2_1_Y_021:41 0.698217923
42 nand2_1_Y_021:42 1.04732689
43 nand2_1_Y_021:43 0.698217923
44 nand2_1_Y_021:44 0.698217923
45 nand2_1_Y_021:45 0.872772404
46 nand2_1_Y_021:46 0.523663443
47 nand2_1_Y_021:47 0.785495164
48 nand2_1_Y_021:48 0.523663443
49 nand2_1_Y_021:49 0.261831721
50 nand2_1_Y_021:50 0.523663443
51 nand2_1_Y_021:51 0.261831721
52 nand2_1_Y_021:52 0.523663443
53 nand2_1_Y_021:53 0.785495164
54 nand2_1_Y_021:54 0.523663443
55 nand2_1_Y_021:55 0.261831721
56 nand2_1_Y_021:56 0.523663443
57 nand2_1_Y_021:57 0.261831721
58 nand2_1_Y_021:58 0.698217923
59 nand2_1_Y_021:59 0.698217923
60 nand2_1_Y_021:60 0.872772404
61 nand2_1_Y_021:61 0.523663443
62 nand2_1_Y_021:62 0.785495164
63 nand2_1_Y_021:63 0.523663443
64 nand2_1_Y_021:64 0.261831721
65 nand2_1_Y_021:65 0.523663443
66 nand2_1_Y_021:66 0.261831721
67 nand2_1_Y_021:67 0.523663443
68 nand2_1_Y_021:68 0.785495164
69 nand2_1_Y_021:69 0.523663443
70 nand2_1_Y_021:70 0.261831721
71 nand2_1_Y_021:71 0.523663443
72 nand2_1_Y_021:72 0.261831721
*RES
1 u0:Y nand2_1_Y_021:1 0
2 nand2_1_Y_021:1 nand2_1_Y_021:2 8.82775975
3 nand2_1_Y_021:2 nand2_1_Y_021:3 8.82775975
4 nand2_1_Y_021:3 nand2_1_Y_021:4 8.82775975
5 nand2_1_Y_021:4 nand2_1_Y_021:5 8.82775975
6 nand2_1_Y_021:5 nand2_1_Y_021:6 8.82775975
7 nand2_1_Y_021:6 nand2_1_Y_021:7 7.35646645
8 nand2_1_Y_021:7 nand2_1_Y_021:8 7.35646645
9 nand2_1_Y_021:8 nand2_1_Y_021:9 7.35646645
10 nand2_1_Y_021:9 nand2_1_Y_021:10 7.35646645
11 nand2_1_Y_021:10 nand2_1_Y_021:11 7.35646645
12 nand2_1_Y_021:11 nand2_1_Y_021:12 7.35646645
13 nand2_1_Y_021:12 nand2_1_Y_021:13 5.51734984
14 nand2_1_Y_021:13 nand2_1_Y_021:14 5.51734984
15 nand2_1_Y_021:14 nand2_1_Y_021:15 5.51734984
16 nand2_1_Y_021:15 nand2_1_Y_021:16 5.51734984
17 nand2_1_Y_021:16 u1:A 0
18 nand2_1_Y_021:14 nand2_1_Y_021:17 5.51734984
19 nand2_1_Y_021:17 nand2_1_Y_021:18 5.51734984
20 nand2_1_Y_021:18 u2:A 0
21 nand2_1_Y_021:12 nand2_1_Y_021:19 5.51734984
22 nand2_1_Y_021:19 nand2_1_Y_021:20 5.51734984
23 nand2_1_Y_021:20 nand2_1_Y_021:21 5.51734984
24 nand2_1_Y_021:21 nand2_1_Y_021:22 5.51734984
25 nand2_1_Y_021:22 u3:B 0
26 nand2_1_Y_021:20 nand2_1_Y_021:23 5.51734984
27 nand2_1_Y_021:23 nand2_1_Y_021:24 5.51734984
28 nand2_1_Y_021:24 u4:B 0
29 nand2_1_Y_021:9 nand2_1_Y_021:25 7.35646645
30 nand2_1_Y_021:25 nand2_1_Y_021:26 7.35646645
31 nand2_1_Y_021:26 nand2_1_Y_021:27 7.35646645
32 nand2_1_Y_021:27 nand2_1_Y_021:28 5.51734984
33 nand2_1_Y_021:28 nand2_1_Y_021:29 5.51734984
34 nand2_1_Y_021:29 nand2_1_Y_021:30 5.51734984
35 nand2_1_Y_021:30 nand2_1_Y_021:31 5.51734984
36 nand2_1_Y_021:31 u5:B 0
37 nand2_1_Y_021:29 nand2_1_Y_021:32 5.51734984
38 nand2_1_Y_021:32 nand2_1_Y_021:33 5.51734984
39 nand2_1_Y_021:33 u6:A 0
40 nand2_1_Y_021:27 nand2_1_Y_021:34 5.51734984
41 nand2_1_Y_021:34 nand2_1_Y_021:35 5.51734984
42 nand2_1_Y_021:35 nand2_1_Y_021:36 5.51734984
43 nand2_1_Y_021:36 nand2_1_Y_021:37 5.51734984
44 nand2_1_Y_021:37 u7:B 0
45 nand2_1_Y_021:35 nand2_1_Y_021:38 5.51734984
46 nand2_1_Y_021:38 nand2_1_Y_021:39 5.51734984
47 nand2_1_Y_021:39 u8:A 0
48 nand2_1_Y_021:6 nand2_1_Y_021:40 7.35646645
49 nand2_1_Y_021:40 nand2_1_Y_021:41 7.35646645
50 nand2_1_Y_021:41 nand2_1_Y_021:42 7.35646645
51 nand2_1_Y_021:42 nand2_1_Y_021:43 7.35646645
52 nand2_1_Y_021:43 nand2_1_Y_021:44 7.35646645
53 nand2_1_Y_021:44 nand2_1_Y_021:45 7.35646645
54 nand2_1_Y_021:45 nand2_1_Y_021:46 5.51734984
55 nand2_1_Y_021:46 nand2_1_Y_021:47 5.51734984
56 nand2_1_Y_021:47 nand2_1_Y_021:48 5.51734984
57 nand2_1_Y_021:48 nand2_1_Y_021:49 5.51734984
58 nand2_1_Y_021:49 u9:A 0
59 nand2_1_Y_021:47 nand2_1_Y_021:50 5.51734984
60 nand2_1_Y_021:50 nand2_1_Y_021:51 5.51734984
61 nand2_1_Y_021:51 u10:A 0
62 nand2_1_Y_021:45 nand2_1_Y_021:52 5.51734984
63 nand2_1_Y_021:52 nand2_1_Y_021:53 5.51734984
64 nand2_1_Y_021:53 nand2_1_Y_021:54 5.51734984
65 nand2_1_Y_021:54 nand2_1_Y_021:55 5.51734984
66 nand2_1_Y_021:55 u11:B 0
67 nand2_1_Y_021:53 nand2_1_Y_021:56 5.51734984
68 nand2_1_Y_021:56 nand2_1_Y_021:57 5.51734984
69 nand2_1_Y_021:57 u12:C 0
70 nand2_1_Y_021:42 nand2_1_Y_021:58 7.35646645
71 nand2_1_Y_021:58 nand2_1_Y_021:59 7.35646645
72 nand2_1_Y_021:59 nand2_1_Y_021:60 7.35646645
73 nand2_1_Y_021:60 nand2_1_Y_021:61 5.51734984
74 nand2_1_Y_021:61 nand2_1_Y_021:62 5.51734984
75 nand2_1_Y_021:62 nand2_1_Y_021:63 5.51734984
76 nand2_1_Y_021:63 nand2_1_Y_021:64 5.51734984
77 nand2_1_Y_021:64 u13:A 0
78 nand2_1_Y_021:62 nand2_1_Y_021:65 5.51734984
79 nand2_1_Y_021:65 nand2_1_Y_021:66 5.51734984
80 nand2_1_Y_021:66 u14:A 0
81 nand2_1_Y_021:60 nand2_1_Y_021:67 5.51734984
82 nand2_1_Y_021:67 nand2_1_Y_021:68 5.51734984
83 nand2_1_Y_021:68 nand2_1_Y_021:69 5.51734984
84 nand2_1_Y_021:69 nand2_1_Y_021:70 5.51734984
85 nand2_1_Y_021:70 u15:B 0
86 nand2_1_Y_021:68 nand2_1_Y_021:71 5.51734984
87 nand2_1_Y_021:71 nand2_1_Y_021:72 5.51734984
88 nand2_1_Y_021:72 u16:B 0
*END
