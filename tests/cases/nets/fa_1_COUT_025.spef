// Written by abceff nets -seed 1
// Case net fa_1_COUT_025: fa_1 COUT driving a comb of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_025"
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

*D_NET fa_1_COUT_025 33.5529653
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__nand3_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:A I *D sky130_fd_sc_hd__nand2_1
*I u10:A I *D sky130_fd_sc_hd__nand3_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__xnor2_1
*I u13:B I *D sky130_fd_sc_hd__nand3_1
*I u14:B I *D sky130_fd_sc_hd__nand2_1
*I u15:B I *D sky130_fd_sc_hd__nand2_1
*I u16:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_025:1 0.209706033
2 fa_1_COUT_025:2 0.838824132
3 fa_1_COUT_025:3 0.838824132
4 fa_1_COUT_025:4 0.419412066
5 fa_1_COUT_025:5 0.838824132
6 fa_1_COUT_025:6 0.838824132
7 fa_1_COUT_025:7 0.419412066
8 fa_1_COUT_025:8 0.838824132
9 fa_1_COUT_025:9 0.838824132
10 fa_1_COUT_025:10 0.419412066
11 fa_1_COUT_025:11 0.838824132
12 fa_1_COUT_025:12 0.838824132
13 fa_1_COUT_025:13 0.419412066
14 fa_1_COUT_025:14 0.838824132
15 fa_1_COUT_025:15 0.838824132
16 fa_1_COUT_025:16 0.419412066
17 fa_1_COUT_025:17 0.838824132
18 fa_1_COUT_025:18 0.838824132
19 fa_1_COUT_025:19 0.419412066
20 fa_1_COUT_025:20 0.838824132
21 fa_1_COUT_025:21 0.838824132
22 fa_1_COUT_025:22 0.419412066
23 fa_1_COUT_025:23 0.838824132
24 fa_1_COUT_025:24 0.838824132
25 fa_1_COUT_025:25 0.419412066
26 fa_1_COUT_025:26 0.838824132
27 fa_1_COUT_025:27 0.838824132
28 fa_1_COUT_025:28 0.419412066
29 fa_1_COUT_025:29 0.838824132
30 fa_1_COUT_025:30 0.838824132
31 fa_1_COUT_025:31 0.419412066
32 fa_1_COUT_025:32 0.838824132
33 fa_1_COUT_025:33 0.838824132
34 fa_1_COUT_025:34 0.419412066
35 fa_1_COUT_025:35 0.838824132
36 fa_1_COUT_025:36 0.838824132
37 fa_1_COUT_025:37 0.419412066
38 fa_1_COUT_025:38 0.838824132
39 fa_1_COUT_025:39 0.838824132
40 fa_1_COUT_025:40 0.419412066
41 fa_1_COUT_025:41 0.838824132
42 fa_1_COUT_025:42 0.838824132
43 fa_1_COUT_025:43 0.419412066
44 fa_1_COUT_025:44 0.838824132
45 fa_1_COUT_025:45 0.838824132
46 fa_1_COUT_025:46 0.419412066
47 fa_1_COUT_025:47 0.629118099
48 fa_1_COUT_025:48 0.838824132
49 fa_1_COUT_025:49 0.419412066
*RES
1 u0:COUT fa_1_COUT_025:1 0
2 fa_1_COUT_025:1 fa_1_COUT_025:2 360.157861
3 fa_1_COUT_025:2 fa_1_COUT_025:3 720.315722
4 fa_1_COUT_025:3 fa_1_COUT_025:4 720.315722
5 fa_1_COUT_025:4 u1:B 0
6 fa_1_COUT_025:2 fa_1_COUT_025:5 360.157861
7 fa_1_COUT_025:5 fa_1_COUT_025:6 720.315722
8 fa_1_COUT_025:6 fa_1_COUT_025:7 720.315722
9 fa_1_COUT_025:7 u2:B 0
10 fa_1_COUT_025:5 fa_1_COUT_025:8 360.157861
11 fa_1_COUT_025:8 fa_1_COUT_025:9 720.315722
12 fa_1_COUT_025:9 fa_1_COUT_025:10 720.315722
13 fa_1_COUT_025:10 u3:B 0
14 fa_1_COUT_025:8 fa_1_COUT_025:11 360.157861
15 fa_1_COUT_025:11 fa_1_COUT_025:12 720.315722
16 fa_1_COUT_025:12 fa_1_COUT_025:13 720.315722
17 fa_1_COUT_025:13 u4:A 0
18 fa_1_COUT_025:11 fa_1_COUT_025:14 360.157861
19 fa_1_COUT_025:14 fa_1_COUT_025:15 720.315722
20 fa_1_COUT_025:15 fa_1_COUT_025:16 720.315722
21 fa_1_COUT_025:16 u5:B 0
22 fa_1_COUT_025:14 fa_1_COUT_025:17 360.157861
23 fa_1_COUT_025:17 fa_1_COUT_025:18 720.315722
24 fa_1_COUT_025:18 fa_1_COUT_025:19 720.315722
25 fa_1_COUT_025:19 u6:B 0
26 fa_1_COUT_025:17 fa_1_COUT_025:20 360.157861
27 fa_1_COUT_025:20 fa_1_COUT_025:21 720.315722
28 fa_1_COUT_025:21 fa_1_COUT_025:22 720.315722
29 fa_1_COUT_025:22 u7:A 0
30 fa_1_COUT_025:20 fa_1_COUT_025:23 360.157861
31 fa_1_COUT_025:23 fa_1_COUT_025:24 720.315722
32 fa_1_COUT_025:24 fa_1_COUT_025:25 720.315722
33 fa_1_COUT_025:25 u8:B 0
34 fa_1_COUT_025:23 fa_1_COUT_025:26 360.157861
35 fa_1_COUT_025:26 fa_1_COUT_025:27 720.315722
36 fa_1_COUT_025:27 fa_1_COUT_025:28 720.315722
37 fa_1_COUT_025:28 u9:A 0
38 fa_1_COUT_025:26 fa_1_COUT_025:29 360.157861
39 fa_1_COUT_025:29 fa_1_COUT_025:30 720.315722
40 fa_1_COUT_025:30 fa_1_COUT_025:31 720.315722
41 fa_1_COUT_025:31 u10:A 0
42 fa_1_COUT_025:29 fa_1_COUT_025:32 360.157861
43 fa_1_COUT_025:32 fa_1_COUT_025:33 720.315722
44 fa_1_COUT_025:33 fa_1_COUT_025:34 720.315722
45 fa_1_COUT_025:34 u11:A 0
46 fa_1_COUT_025:32 fa_1_COUT_025:35 360.157861
47 fa_1_COUT_025:35 fa_1_COUT_025:36 720.315722
48 fa_1_COUT_025:36 fa_1_COUT_025:37 720.315722
49 fa_1_COUT_025:37 u12:A 0
50 fa_1_COUT_025:35 fa_1_COUT_025:38 360.157861
51 fa_1_COUT_025:38 fa_1_COUT_025:39 720.315722
52 fa_1_COUT_025:39 fa_1_COUT_025:40 720.315722
53 fa_1_COUT_025:40 u13:B 0
54 fa_1_COUT_025:38 fa_1_COUT_025:41 360.157861
55 fa_1_COUT_025:41 fa_1_COUT_025:42 720.315722
56 fa_1_COUT_025:42 fa_1_COUT_025:43 720.315722
57 fa_1_COUT_025:43 u14:B 0
58 fa_1_COUT_025:41 fa_1_COUT_025:44 360.157861
59 fa_1_COUT_025:44 fa_1_COUT_025:45 720.315722
60 fa_1_COUT_025:45 fa_1_COUT_025:46 720.315722
61 fa_1_COUT_025:46 u15:B 0
62 fa_1_COUT_025:44 fa_1_COUT_025:47 360.157861
63 fa_1_COUT_025:47 fa_1_COUT_025:48 720.315722
64 fa_1_COUT_025:48 fa_1_COUT_025:49 720.315722
65 fa_1_COUT_025:49 u16:A 0
*END
