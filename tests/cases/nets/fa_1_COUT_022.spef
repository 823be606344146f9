// Written by abceff nets -seed 1
// Case net fa_1_COUT_022: fa_1 COUT driving a comb of fanout 16 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_022"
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

*D_NET fa_1_COUT_022 22.5007565
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:A I *D sky130_fd_sc_hd__xnor2_1
*I u10:A I *D sky130_fd_sc_hd__xnor2_1
*I u11:A I *D sky130_fd_sc_hd__nand2_1
*I u12:A I *D sky130_fd_sc_hd__xnor2_1
*I u13:A I *D sky130_fd_sc_hd__xnor2_1
*I u14:B I *D sky130_fd_sc_hd__nand2_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_022:1 0.140629728
2 fa_1_COUT_022:2 0.562518912
3 fa_1_COUT_022:3 0.562518912
4 fa_1_COUT_022:4 0.281259456
5 fa_1_COUT_022:5 0.562518912
6 fa_1_COUT_022:6 0.562518912
7 fa_1_COUT_022:7 0.281259456
8 fa_1_COUT_022:8 0.562518912
9 fa_1_COUT_022:9 0.562518912
10 fa_1_COUT_022:10 0.281259456
11 fa_1_COUT_022:11 0.562518912
12 fa_1_COUT_022:12 0.562518912
13 fa_1_COUT_022:13 0.281259456
14 fa_1_COUT_022:14 0.562518912
15 fa_1_COUT_022:15 0.562518912
16 fa_1_COUT_022:16 0.281259456
17 fa_1_COUT_022:17 0.562518912
18 fa_1_COUT_022:18 0.562518912
19 fa_1_COUT_022:19 0.281259456
20 fa_1_COUT_022:20 0.562518912
21 fa_1_COUT_022:21 0.562518912
22 fa_1_COUT_022:22 0.281259456
23 fa_1_COUT_022:23 0.562518912
24 fa_1_COUT_022:24 0.562518912
25 fa_1_COUT_022:25 0.281259456
26 fa_1_COUT_022:26 0.562518912
27 fa_1_COUT_022:27 0.562518912
28 fa_1_COUT_022:28 0.281259456
29 fa_1_COUT_022:29 0.562518912
30 fa_1_COUT_022:30 0.562518912
31 fa_1_COUT_022:31 0.281259456
32 fa_1_COUT_022:32 0.562518912
33 fa_1_COUT_022:33 0.562518912
34 fa_1_COUT_022:34 0.281259456
35 fa_1_COUT_022:35 0.562518912
36 fa_1_COUT_022:36 0.562518912
37 fa_1_COUT_022:37 0.281259456
38 fa_1_COUT_022:38 0.562518912
39 fa_1_COUT_022:39 0.562518912
40 fa_1_COUT_022:40 0.281259456
41 fa_1_COUT_022:41 0.562518912
42 fa_1_COUT_022:42 0.562518912
43 fa_1_COUT_022:43 0.281259456
44 fa_1_COUT_022:44 0.562518912
45 fa_1_COUT_022:45 0.562518912
46 fa_1_COUT_022:46 0.281259456
47 fa_1_COUT_022:47 0.421889184
48 fa_1_COUT_022:48 0.562518912
49 fa_1_COUT_022:49 0.281259456
*RES
1 u0:COUT fa_1_COUT_022:1 0
2 fa_1_COUT_022:1 fa_1_COUT_022:2 3.22409508
3 fa_1_COUT_022:2 fa_1_COUT_022:3 6.44819016
4 fa_1_COUT_022:3 fa_1_COUT_022:4 6.44819016
5 fa_1_COUT_022:4 u1:B 0
6 fa_1_COUT_022:2 fa_1_COUT_022:5 3.22409508
7 fa_1_COUT_022:5 fa_1_COUT_022:6 6.44819016
8 fa_1_COUT_022:6 fa_1_COUT_022:7 6.44819016
9 fa_1_COUT_022:7 u2:B 0
10 fa_1_COUT_022:5 fa_1_COUT_022:8 3.22409508
11 fa_1_COUT_022:8 fa_1_COUT_022:9 6.44819016
12 fa_1_COUT_022:9 fa_1_COUT_022:10 6.44819016
13 fa_1_COUT_022:10 u3:B 0
14 fa_1_COUT_022:8 fa_1_COUT_022:11 3.22409508
15 fa_1_COUT_022:11 fa_1_COUT_022:12 6.44819016
16 fa_1_COUT_022:12 fa_1_COUT_022:13 6.44819016
17 fa_1_COUT_022:13 u4:A 0
18 fa_1_COUT_022:11 fa_1_COUT_022:14 3.22409508
19 fa_1_COUT_022:14 fa_1_COUT_022:15 6.44819016
20 fa_1_COUT_022:15 fa_1_COUT_022:16 6.44819016
21 fa_1_COUT_022:16 u5:A 0
22 fa_1_COUT_022:14 fa_1_COUT_022:17 3.22409508
23 fa_1_COUT_022:17 fa_1_COUT_022:18 6.44819016
24 fa_1_COUT_022:18 fa_1_COUT_022:19 6.44819016
25 fa_1_COUT_022:19 u6:B 0
26 fa_1_COUT_022:17 fa_1_COUT_022:20 3.22409508
27 fa_1_COUT_022:20 fa_1_COUT_022:21 6.44819016
28 fa_1_COUT_022:21 fa_1_COUT_022:22 6.44819016
29 fa_1_COUT_022:22 u7:A 0
30 fa_1_COUT_022:20 fa_1_COUT_022:23 3.22409508
31 fa_1_COUT_022:23 fa_1_COUT_022:24 6.44819016
32 fa_1_COUT_022:24 fa_1_COUT_022:25 6.44819016
33 fa_1_COUT_022:25 u8:B 0
34 fa_1_COUT_022:23 fa_1_COUT_022:26 3.22409508
35 fa_1_COUT_022:26 fa_1_COUT_022:27 6.44819016
36 fa_1_COUT_022:27 fa_1_COUT_022:28 6.44819016
37 fa_1_COUT_022:28 u9:A 0
38 fa_1_COUT_022:26 fa_1_COUT_022:29 3.22409508
39 fa_1_COUT_022:29 fa_1_COUT_022:30 6.44819016
40 fa_1_COUT_022:30 fa_1_COUT_022:31 6.44819016
41 fa_1_COUT_022:31 u10:A 0
42 fa_1_COUT_022:29 fa_1_COUT_022:32 3.22409508
43 fa_1_COUT_022:32 fa_1_COUT_022:33 6.44819016
44 fa_1_COUT_022:33 fa_1_COUT_022:34 6.44819016
45 fa_1_COUT_022:34 u11:A 0
46 fa_1_COUT_022:32 fa_1_COUT_022:35 3.22409508
47 fa_1_COUT_022:35 fa_1_COUT_022:36 6.44819016
48 fa_1_COUT_022:36 fa_1_COUT_022:37 6.44819016
49 fa_1_COUT_022:37 u12:A 0
50 fa_1_COUT_022:35 fa_1_COUT_022:38 3.22409508
51 fa_1_COUT_022:38 fa_1_COUT_022:39 6.44819016
52 fa_1_COUT_022:39 fa_1_COUT_022:40 6.44819016
53 fa_1_COUT_022:40 u13:A 0
54 fa_1_COUT_022:38 fa_1_COUT_022:41 3.22409508
55 fa_1_COUT_022:41 fa_1_COUT_022:42 6.44819016
56 fa_1_COUT_022:42 fa_1_COUT_022:43 6.44819016
57 fa_1_COUT_022:43 u14:B 0
58 fa_1_COUT_022:41 fa_1_COUT_022:44 3.22409508
59 fa_1_COUT_022:44 fa_1_COUT_022:45 6.44819016
60 fa_1_COUT_022:45 fa_1_COUT_022:46 6.44819016
61 fa_1_COUT_022:46 u15:B 0
62 fa_1_COUT_022:44 fa_1_COUT_022:47 3.22409508
63 fa_1_COUT_022:47 fa_1_COUT_022:48 6.44819016
64 fa_1_COUT_022:48 fa_1_COUT_022:49 6.44819016
65 fa_1_COUT_022:49 u16:B 0
*END
