// Written by abceff nets -seed 1
// Case net nand3_1_Y_018: nand3_1 Y driving a comb of fanout 8 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_018"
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

*D_NET nand3_1_Y_018 52.8849161
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand3_1_Y_018:1 0.367256362
2 nand3_1_Y_018:2 0.734512723
3 nand3_1_Y_018:3 0.734512723
4 nand3_1_Y_018:4 1.10176909
5 nand3_1_Y_018:5 0.734512723
6 nand3_1_Y_018:6 0.734512723
7 nand3_1_Y_018:7 0.734512723
8 nand3_1_Y_018:8 0.734512723
9 nand3_1_Y_018:9 0.734512723
10 nand3_1_Y_018:10 0.367256362
11 nand3_1_Y_018:11 0.734512723
12 nand3_1_Y_018:12 0.734512723
13 nand3_1_Y_018:13 1.10176909
14 nand3_1_Y_018:14 0.734512723
15 nand3_1_Y_018:15 0.734512723
16 nand3_1_Y_018:16 0.734512723
17 nand3_1_Y_018:17 0.734512723
18 nand3_1_Y_018:18 0.734512723
19 nand3_1_Y_018:19 0.367256362
20 nand3_1_Y_018:20 0.734512723
21 nand3_1_Y_018:21 0.734512723
22 nand3_1_Y_018:22 1.10176909
23 nand3_1_Y_018:23 0.734512723
24 nand3_1_Y_018:24 0.734512723
25 nand3_1_Y_018:25 0.734512723
26 nand3_1_Y_018:26 0.734512723
27 nand3_1_Y_018:27 0.734512723
28 nand3_1_Y_018:28 0.367256362
29 nand3_1_Y_018:29 0.734512723
30 nand3_1_Y_018:30 0.734512723
31 nand3_1_Y_018:31 1.10176909
32 nand3_1_Y_018:32 0.734512723
33 nand3_1_Y_018:33 0.734512723
34 nand3_1_Y_018:34 0.734512723
35 nand3_1_Y_018:35 0.734512723
36 nand3_1_Y_018:36 0.734512723
37 nand3_1_Y_018:37 0.367256362
38 nand3_1_Y_018:38 0.734512723
39 nand3_1_Y_018:39 0.734512723
40 nand3_1_Y_018:40 1.10176909
41 nand3_1_Y_018:41 0.734512723
42 nand3_1_Y_018:42 0.734512723
43 nand3_1_Y_018:43 0.734512723
44 nand3_1_Y_018:44 0.734512723
45 nand3_1_Y_018:45 0.734512723
46 nand3_1_Y_018:46 0.367256362
47 nand3_1_Y_018:47 0.734512723
48 nand3_1_Y_018:48 0.734512723
49 nand3_1_Y_018:49 1.10176909
50 nand3_1_Y_018:50 0.734512723
51 nand3_1_Y_018:51 0.734512723
52 nand3_1_Y_018:52 0.734512723
53 nand3_1_Y_018:53 0.734512723
54 nand3_1_Y_018:54 0.734512723
55 nand3_1_Y_018:55 0.367256362
56 nand3_1_Y_018:56 0.734512723
57 nand3_1_Y_018:57 0.734512723
58 nand3_1_Y_018:58 1.10176909
59 nand3_1_Y_018:59 0.734512723
60 nand3_1_Y_018:60 0.734512723
61 nand3_1_Y_018:61 0.734512723
62 nand3_1_Y_018:62 0.734512723
63 nand3_1_Y_018:63 0.734512723
64 nand3_1_Y_018:64 0.367256362
65 nand3_1_Y_018:65 0.734512723
66 nand3_1_Y_018:66 0.734512723
67 nand3_1_Y_018:67 0.734512723
68 nand3_1_Y_018:68 0.734512723
69 nand3_1_Y_018:69 0.734512723
70 nand3_1_Y_018:70 0.734512723
71 nand3_1_Y_018:71 0.734512723
72 nand3_1_Y_018:72 0.734512723
73 nand3_1_Y_018:73 0.367256362
*RES
1 u0:Y nand3_1_Y_018:1 0
2 nand3_1_Y_018:1 nand3_1_Y_018:2 8.41976619
3 nand3_1_Y_018:2 nand3_1_Y_018:3 8.41976619
4 nand3_1_Y_018:3 nand3_1_Y_018:4 8.41976619
5 nand3_1_Y_018:4 nand3_1_Y_018:5 8.41976619
6 nand3_1_Y_018:5 nand3_1_Y_018:6 8.41976619
7 nand3_1_Y_018:6 nand3_1_Y_018:7 8.41976619
8 nand3_1_Y_018:7 nand3_1_Y_018:8 8.41976619
9 nand3_1_Y_018:8 nand3_1_Y_018:9 8.41976619
10 nand3_1_Y_018:9 nand3_1_Y_018:10 8.41976619
11 nand3_1_Y_018:10 u1:B 0
12 nand3_1_Y_018:4 nand3_1_Y_018:11 8.41976619
13 nand3_1_Y_018:11 nand3_1_Y_018:12 8.41976619
14 nand3_1_Y_018:12 nand3_1_Y_018:13 8.41976619
15 nand3_1_Y_018:13 nand3_1_Y_018:14 8.41976619
16 nand3_1_Y_018:14 nand3_1_Y_018:15 8.41976619
17 nand3_1_Y_018:15 nand3_1_Y_018:16 8.41976619
18 nand3_1_Y_018:16 nand3_1_Y_018:17 8.41976619
19 nand3_1_Y_018:17 nand3_1_Y_018:18 8.41976619
20 nand3_1_Y_018:18 nand3_1_Y_018:19 8.41976619
21 nand3_1_Y_018:19 u2:B 0
22 nand3_1_Y_018:13 nand3_1_Y_018:20 8.41976619
23 nand3_1_Y_018:20 nand3_1_Y_018:21 8.41976619
24 nand3_1_Y_018:21 nand3_1_Y_018:22 8.41976619
25 nand3_1_Y_018:22 nand3_1_Y_018:23 8.41976619
26 nand3_1_Y_018:23 nand3_1_Y_018:24 8.41976619
27 nand3_1_Y_018:24 nand3_1_Y_018:25 8.41976619
28 nand3_1_Y_018:25 nand3_1_Y_018:26 8.41976619
29 nand3_1_Y_018:26 nand3_1_Y_018:27 8.41976619
30 nand3_1_Y_018:27 nand3_1_Y_018:28 8.41976619
31 nand3_1_Y_018:28 u3:B 0
32 nand3_1_Y_018:22 nand3_1_Y_018:29 8.41976619
33 nand3_1_Y_018:29 nand3_1_Y_018:30 8.41976619
34 nand3_1_Y_018:30 nand3_1_Y_018:31 8.41976619
35 nand3_1_Y_018:31 nand3_1_Y_018:32 8.41976619
36 nand3_1_Y_018:32 nand3_1_Y_018:33 8.41976619
37 nand3_1_Y_018:33 nand3_1_Y_018:34 8.41976619
38 nand3_1_Y_018:34 nand3_1_Y_018:35 8.41976619
39 nand3_1_Y_018:35 nand3_1_Y_018:36 8.41976619
40 nand3_1_Y_018:36 nand3_1_Y_018:37 8.41976619
41 nand3_1_Y_018:37 u4:A 0
42 nand3_1_Y_018:31 nand3_1_Y_018:38 8.41976619
43 nand3_1_Y_018:38 nand3_1_Y_018:39 8.41976619
44 nand3_1_Y_018:39 nand3_1_Y_018:40 8.41976619
45 nand3_1_Y_018:40 nand3_1_Y_018:41 8.41976619
46 nand3_1_Y_018:41 nand3_1_Y_018:42 8.41976619
47 nand3_1_Y_018:42 nand3_1_Y_018:43 8.41976619
48 nand3_1_Y_018:43 nand3_1_Y_018:44 8.41976619
49 nand3_1_Y_018:44 nand3_1_Y_018:45 8.41976619
50 nand3_1_Y_018:45 nand3_1_Y_018:46 8.41976619
51 nand3_1_Y_018:46 u5:B 0
52 nand3_1_Y_018:40 nand3_1_Y_018:47 8.41976619
53 nand3_1_Y_018:47 nand3_1_Y_018:48 8.41976619
54 nand3_1_Y_018:48 nand3_1_Y_018:49 8.41976619
55 nand3_1_Y_018:49 nand3_1_Y_018:50 8.41976619
56 nand3_1_Y_018:50 nand3_1_Y_018:51 8.41976619
57 nand3_1_Y_018:51 nand3_1_Y_018:52 8.41976619
58 nand3_1_Y_018:52 nand3_1_Y_018:53 8.41976619
59 nand3_1_Y_018:53 nand3_1_Y_018:54 8.41976619
60 nand3_1_Y_018:54 nand3_1_Y_018:55 8.41976619
61 nand3_1_Y_018:55 u6:A 0
62 nand3_1_Y_018:49 nand3_1_Y_018:56 8.41976619
63 nand3_1_Y_018:56 nand3_1_Y_018:57 8.41976619
64 nand3_1_Y_018:57 nand3_1_Y_018:58 8.41976619
65 nand3_1_Y_018:58 nand3_1_Y_018:59 8.41976619
66 nand3_1_Y_018:59 nand3_1_Y_018:60 8.41976619
67 nand3_1_Y_018:60 nand3_1_Y_018:61 8.41976619
68 nand3_1_Y_018:61 nand3_1_Y_018:62 8.41976619
69 nand3_1_Y_018:62 nand3_1_Y_018:63 8.41976619
70 nand3_1_Y_018:63 nand3_1_Y_018:64 8.41976619
71 nand3_1_Y_018:64 u7:B 0
72 nand3_1_Y_018:58 nand3_1_Y_018:65 8.41976619
73 nand3_1_Y_018:65 nand3_1_Y_018:66 8.41976619
74 nand3_1_Y_018:66 nand3_1_Y_018:67 8.41976619
75 nand3_1_Y_018:67 nand3_1_Y_018:68 8.41976619
76 nand3_1_Y_018:68 nand3_1_Y_018:69 8.41976619
77 nand3_1_Y_018:69 nand3_1_Y_018:70 8.41976619
78 nand3_1_Y_018:70 nand3_1_Y_018:71 8.41976619
79 nand3_1_Y_018:71 nand3_1_Y_018:72 8.41976619
80 nand3_1_Y_018:72 nand3_1_Y_018:73 8.41976619
81 nand3_1_Y_018:73 u8:B 0
*END
