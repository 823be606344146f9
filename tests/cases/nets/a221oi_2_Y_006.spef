// Written by abceff nets -seed 1
// Case net a221oi_2_Y_006: a221oi_2 Y driving a comb of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_006"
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

*D_NET a221oi_2_Y_006 53.5714434
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_006:1 0.372023912
2 a221oi_2_Y_006:2 0.744047825
3 a221oi_2_Y_006:3 0.744047825
4 a221oi_2_Y_006:4 1.11607174
5 a221oi_2_Y_006:5 0.744047825
6 a221oi_2_Y_006:6 0.744047825
7 a221oi_2_Y_006:7 0.744047825
8 a221oi_2_Y_006:8 0.744047825
9 a221oi_2_Y_006:9 0.744047825
10 a221oi_2_Y_006:10 0.372023912
11 a221oi_2_Y_006:11 0.744047825
12 a221oi_2_Y_006:12 0.744047825
13 a221oi_2_Y_006:13 1.11607174
14 a221oi_2_Y_006:14 0.744047825
15 a221oi_2_Y_006:15 0.744047825
16 a221oi_2_Y_006:16 0.744047825
17 a221oi_2_Y_006:17 0.744047825
18 a221oi_2_Y_006:18 0.744047825
19 a221oi_2_Y_006:19 0.372023912
20 a221oi_2_Y_006:20 0.744047825
21 a221oi_2_Y_006:21 0.744047825
22 a221oi_2_Y_006:22 1.11607174
23 a221oi_2_Y_006:23 0.744047825
24 a221oi_2_Y_006:24 0.744047825
25 a221oi_2_Y_006:25 0.744047825
26 a221oi_2_Y_006:26 0.744047825
27 a221oi_2_Y_006:27 0.744047825
28 a221oi_2_Y_006:28 0.372023912
29 a221oi_2_Y_006:29 0.744047825
30 a221oi_2_Y_006:30 0.744047825
31 a221oi_2_Y_006:31 1.11607174
32 a221oi_2_Y_006:32 0.744047825
33 a221oi_2_Y_006:33 0.744047825
34 a221oi_2_Y_006:34 0.744047825
35 a221oi_2_Y_006:35 0.744047825
36 a221oi_2_Y_006:36 0.744047825
37 a221oi_2_Y_006:37 0.372023912
38 a221oi_2_Y_006:38 0.744047825
39 a221oi_2_Y_006:39 0.744047825
40 a221oi_2_Y_006:40 1.11607174
41 a221oi_2_Y_006:41 0.744047825
42 a221oi_2_Y_006:42 0.744047825
43 a221oi_2_Y_006:43 0.744047825
44 a221oi_2_Y_006:44 0.744047825
45 a221oi_2_Y_006:45 0.744047825
46 a221oi_2_Y_006:46 0.372023912
47 a221oi_2_Y_006:47 0.744047825
48 a221oi_2_Y_006:48 0.744047825
49 a221oi_2_Y_006:49 1.11607174
50 a221oi_2_Y_006:50 0.744047825
51 a221oi_2_Y_006:51 0.744047825
52 a221oi_2_Y_006:52 0.744047825
53 a221oi_2_Y_006:53 0.744047825
54 a221oi_2_Y_006:54 0.744047825
55 a221oi_2_Y_006:55 0.372023912
56 a221oi_2_Y_006:56 0.744047825
57 a221oi_2_Y_006:57 0.744047825
58 a221oi_2_Y_006:58 1.11607174
59 a221oi_2_Y_006:59 0.744047825
60 a221oi_2_Y_006:60 0.744047825
61 a221oi_2_Y_006:61 0.744047825
62 a221oi_2_Y_006:62 0.744047825
63 a221oi_2_Y_006:63 0.744047825
64 a221oi_2_Y_006:64 0.372023912
65 a221oi_2_Y_006:65 0.744047825
66 a221oi_2_Y_006:66 0.744047825
67 a221oi_2_Y_006:67 0.744047825
68 a221oi_2_Y_006:68 0.744047825
69 a221oi_2_Y_006:69 0.744047825
70 a221oi_2_Y_006:70 0.744047825
71 a221oi_2_Y_006:71 0.744047825
72 a221oi_2_Y_006:72 0.744047825
73 a221oi_2_Y_006:73 0.372023912
*RES
1 u0:Y a221oi_2_Y_006:1 0
2 a221oi_2_Y_006:1 a221oi_2_Y_006:2 638.929336
3 a221oi_2_Y_006:2 a221oi_2_Y_006:3 638.929336
4 a221oi_2_Y_006:3 a221oi_2_Y_006:4 638.929336
5 a221oi_2_Y_006:4 a221oi_2_Y_006:5 638.929336
6 a221oi_2_Y_006:5 a221oi_2_Y_006:6 638.929336
7 a221oi_2_Y_006:6 a221oi_2_Y_006:7 638.929336
8 a221oi_2_Y_006:7 a221oi_2_Y_006:8 638.929336
9 a221oi_2_Y_006:8 a221oi_2_Y_006:9 638.929336
10 a221oi_2_Y_006:9 a221oi_2_Y_006:10 638.929336
11 a221oi_2_Y_006:10 u1:B 0
12 a221oi_2_Y_006:4 a221oi_2_Y_006:11 638.929336
13 a221oi_2_Y_006:11 a221oi_2_Y_006:12 638.929336
14 a221oi_2_Y_006:12 a221oi_2_Y_006:13 638.929336
15 a221oi_2_Y_006:13 a221oi_2_Y_006:14 638.929336
16 a221oi_2_Y_006:14 a221oi_2_Y_006:15 638.929336
17 a221oi_2_Y_006:15 a221oi_2_Y_006:16 638.929336
18 a221oi_2_Y_006:16 a221oi_2_Y_006:17 638.929336
19 a221oi_2_Y_006:17 a221oi_2_Y_006:18 638.929336
20 a221oi_2_Y_006:18 a221oi_2_Y_006:19 638.929336
21 a221oi_2_Y_006:19 u2:B 0
22 a221oi_2_Y_006:13 a221oi_2_Y_006:20 638.929336
23 a221oi_2_Y_006:20 a221oi_2_Y_006:21 638.929336
24 a221oi_2_Y_006:21 a221oi_2_Y_006:22 638.929336
25 a221oi_2_Y_006:22 a221oi_2_Y_006:23 638.929336
26 a221oi_2_Y_006:23 a221oi_2_Y_006:24 638.929336
27 a221oi_2_Y_006:24 a221oi_2_Y_006:25 638.929336
28 a221oi_2_Y_006:25 a221oi_2_Y_006:26 638.929336
29 a221oi_2_Y_006:26 a221oi_2_Y_006:27 638.929336
30 a221oi_2_Y_006:27 a221oi_2_Y_006:28 638.929336
31 a221oi_2_Y_006:28 u3:B 0
32 a221oi_2_Y_006:22 a221oi_2_Y_006:29 638.929336
33 a221oi_2_Y_006:29 a221oi_2_Y_006:30 638.929336
34 a221oi_2_Y_006:30 a221oi_2_Y_006:31 638.929336
35 a221oi_2_Y_006:31 a221oi_2_Y_006:32 638.929336
36 a221oi_2_Y_006:32 a221oi_2_Y_006:33 638.929336
37 a221oi_2_Y_006:33 a221oi_2_Y_006:34 638.929336
38 a221oi_2_Y_006:34 a221oi_2_Y_006:35 638.929336
39 a221oi_2_Y_006:35 a221oi_2_Y_006:36 638.929336
40 a221oi_2_Y_006:36 a221oi_2_Y_006:37 638.929336
41 a221oi_2_Y_006:37 u4:A 0
42 a221oi_2_Y_006:31 a221oi_2_Y_006:38 638.929336
43 a221oi_2_Y_006:38 a221oi_2_Y_006:39 638.929336
44 a221oi_2_Y_006:39 a221oi_2_Y_006:40 638.929336
45 a221oi_2_Y_006:40 a221oi_2_Y_006:41 638.929336
46 a221oi_2_Y_006:41 a221oi_2_Y_006:42 638.929336
47 a221oi_2_Y_006:42 a221oi_2_Y_006:43 638.929336
48 a221oi_2_Y_006:43 a221oi_2_Y_006:44 638.929336
49 a221oi_2_Y_006:44 a221oi_2_Y_006:45 638.929336
50 a221oi_2_Y_006:45 a221oi_2_Y_006:46 638.929336
51 a221oi_2_Y_006:46 u5:B 0
52 a221oi_2_Y_006:40 a221oi_2_Y_006:47 638.929336
53 a221oi_2_Y_006:47 a221oi_2_Y_006:48 638.929336
54 a221oi_2_Y_006:48 a221oi_2_Y_006:49 638.929336
55 a221oi_2_Y_006:49 a221oi_2_Y_006:50 638.929336
56 a221oi_2_Y_006:50 a221oi_2_Y_006:51 638.929336
57 a221oi_2_Y_006:51 a221oi_2_Y_006:52 638.929336
58 a221oi_2_Y_006:52 a221oi_2_Y_006:53 638.929336
59 a221oi_2_Y_006:53 a221oi_2_Y_006:54 638.929336
60 a221oi_2_Y_006:54 a221oi_2_Y_006:55 638.929336
61 a221oi_2_Y_006:55 u6:A 0
62 a221oi_2_Y_006:49 a221oi_2_Y_006:56 638.929336
63 a221oi_2_Y_006:56 a221oi_2_Y_006:57 638.929336
64 a221oi_2_Y_006:57 a221oi_2_Y_006:58 638.929336
65 a221oi_2_Y_006:58 a221oi_2_Y_006:59 638.929336
66 a221oi_2_Y_006:59 a221oi_2_Y_006:60 638.929336
67 a221oi_2_Y_006:60 a221oi_2_Y_006:61 638.929336
68 a221oi_2_Y_006:61 a221oi_2_Y_006:62 638.929336
69 a221oi_2_Y_006:62 a221oi_2_Y_006:63 638.929336
70 a221oi_2_Y_006:63 a221oi_2_Y_006:64 638.929336
71 a221oi_2_Y_006:64 u7:A 0
72 a221oi_2_Y_006:58 a221oi_2_Y_006:65 638.929336
73 a221oi_2_Y_006:65 a221oi_2_Y_006:66 638.929336
74 a221oi_2_Y_006:66 a221oi_2_Y_006:67 638.929336
75 a221oi_2_Y_006:67 a221oi_2_Y_006:68 638.929336
76 a221oi_2_Y_006:68 a221oi_2_Y_006:69 638.929336
77 a221oi_2_Y_006:69 a221oi_2_Y_006:70 638.929336
78 a221oi_2_Y_006:70 a221oi_2_Y_006:71 638.929336
79 a221oi_2_Y_006:71 a221oi_2_Y_006:72 638.929336
80 a221oi_2_Y_006:72 a221oi_2_Y_006:73 638.929336
81 a221oi_2_Y_006:73 u8:A 0
*END
