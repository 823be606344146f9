// Written by abceff nets -seed 1
// Case net nand2_1_Y_025: nand2_1 Y driving a chain of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_025"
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

*D_NET nand2_1_Y_025 31.4896898
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*I u9:B I *D sky130_fd_sc_hd__xnor2_1
*I u10:A I *D sky130_fd_sc_hd__xnor2_1
*I u11:C I *D sky130_fd_sc_hd__nand3_1
*I u12:C I *D sky130_fd_sc_hd__nand3_1
*I u13:A I *D sky130_fd_sc_hd__xnor2_1
*I u14:B I *D sky130_fd_sc_hd__xnor2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand2_1_Y_025:1 0.328017602
2 nand2_1_Y_025:2 0.656035204
3 nand2_1_Y_025:3 0.656035204
4 nand2_1_Y_025:4 0.656035204
5 nand2_1_Y_025:5 0.656035204
6 nand2_1_Y_025:6 0.656035204
7 nand2_1_Y_025:7 0.656035204
8 nand2_1_Y_025:8 0.656035204
9 nand2_1_Y_025:9 0.656035204
10 nand2_1_Y_025:10 0.656035204
11 nand2_1_Y_025:11 0.656035204
12 nand2_1_Y_025:12 0.656035204
13 nand2_1_Y_025:13 0.656035204
14 nand2_1_Y_025:14 0.656035204
15 nand2_1_Y_025:15 0.656035204
16 nand2_1_Y_025:16 0.656035204
17 nand2_1_Y_025:17 0.656035204
18 nand2_1_Y_025:18 0.656035204
19 nand2_1_Y_025:19 0.656035204
20 nand2_1_Y_025:20 0.656035204
21 nand2_1_Y_025:21 0.656035204
22 nand2_1_Y_025:22 0.656035204
23 nand2_1_Y_025:23 0.656035204
24 nand2_1_Y_025:24 0.656035204
25 nand2_1_Y_025:25 0.656035204
26 nand2_1_Y_025:26 0.656035204
27 nand2_1_Y_025:27 0.656035204
28 nand2_1_Y_025:28 0.656035204
29 nand2_1_Y_025:29 0.656035204
30 nand2_1_Y_025:30 0.656035204
31 nand2_1_Y_025:31 0.656035204
32 nand2_1_Y_025:32 0.656035204
33 nand2_1_Y_025:33 0.656035204
34 nand2_1_Y_025:34 0.656035204
35 nand2_1_Y_025:35 0.656035204
36 nand2_1_Y_025:36 0.656035204
37 nand2_1_Y_025:37 0.656035204
38 nand2_1_Y_025:38 0.656035204
39 nand2_1_Y_025:39 0.656035204
40 nand2_1_Y_025:40 0.656035204
41 nand2_1_Y_025:41 0.656035204
42 nand2_1_Y_025:42 0.656035204
43 nand2_1_Y_025:43 0.656035204
44 nand2_1_Y_025:44 0.656035204
45 nand2_1_Y_025:45 0.656035204
46 nand2_1_Y_025:46 0.656035204
47 nand2_1_Y_025:47 0.656035204
48 nand2_1_Y_025:48 0.656035204
49 nand2_1_Y_025:49 0.328017602
*RES
1 u0:Y nand2_1_Y_025:1 0
2 nand2_1_Y_025:1 nand2_1_Y_025:2 563.351069
3 nand2_1_Y_025:2 nand2_1_Y_025:3 563.351069
4 nand2_1_Y_025:3 nand2_1_Y_025:4 563.351069
5 nand2_1_Y_025:4 u1:A 0
6 nand2_1_Y_025:4 nand2_1_Y_025:5 563.351069
7 nand2_1_Y_025:5 nand2_1_Y_025:6 563.351069
8 nand2_1_Y_025:6 nand2_1_Y_025:7 563.351069
9 nand2_1_Y_025:7 u2:B 0
10 nand2_1_Y_025:7 nand2_1_Y_025:8 563.351069
11 nand2_1_Y_025:8 nand2_1_Y_025:9 563.351069
12 nand2_1_Y_025:9 nand2_1_Y_025:10 563.351069
13 nand2_1_Y_025:10 u3:A 0
14 nand2_1_Y_025:10 nand2_1_Y_025:11 563.351069
15 nand2_1_Y_025:11 nand2_1_Y_025:12 563.351069
16 nand2_1_Y_025:12 nand2_1_Y_025:13 563.351069
17 nand2_1_Y_025:13 u4:A 0
18 nand2_1_Y_025:13 nand2_1_Y_025:14 563.351069
19 nand2_1_Y_025:14 nand2_1_Y_025:15 563.351069
20 nand2_1_Y_025:15 nand2_1_Y_025:16 563.351069
21 nand2_1_Y_025:16 u5:B 0
22 nand2_1_Y_025:16 nand2_1_Y_025:17 563.351069
23 nand2_1_Y_025:17 nand2_1_Y_025:18 563.351069
24 nand2_1_Y_025:18 nand2_1_Y_025:19 563.351069
25 nand2_1_Y_025:19 u6:A 0
26 nand2_1_Y_025:19 nand2_1_Y_025:20 563.351069
27 nand2_1_Y_025:20 nand2_1_Y_025:21 563.351069
28 nand2_1_Y_025:21 nand2_1_Y_025:22 563.351069
29 nand2_1_Y_025:22 u7:A 0
30 nand2_1_Y_025:22 nand2_1_Y_025:23 563.351069
31 nand2_1_Y_025:23 nand2_1_Y_025:24 563.351069
32 nand2_1_Y_025:24 nand2_1_Y_025:25 563.351069
33 nand2_1_Y_025:25 u8:B 0
34 nand2_1_Y_025:25 nand2_1_Y_025:26 563.351069
35 nand2_1_Y_025:26 nand2_1_Y_025:27 563.351069
36 nand2_1_Y_025:27 nand2_1_Y_025:28 563.351069
37 nand2_1_Y_025:28 u9:B 0
38 nand2_1_Y_025:28 nand2_1_Y_025:29 563.351069
39 nand2_1_Y_025:29 nand2_1_Y_025:30 563.351069
40 nand2_1_Y_025:30 nand2_1_Y_025:31 563.351069
41 nand2_1_Y_025:31 u10:A 0
42 nand2_1_Y_025:31 nand2_1_Y_025:32 563.351069
43 nand2_1_Y_025:32 nand2_1_Y_025:33 563.351069
44 nand2_1_Y_025:33 nand2_1_Y_025:34 563.351069
45 nand2_1_Y_025:34 u11:C 0
46 nand2_1_Y_025:34 nand2_1_Y_025:35 563.351069
47 nand2_1_Y_025:35 nand2_1_Y_025:36 563.351069
48 nand2_1_Y_025:36 nand2_1_Y_025:37 563.351069
49 nand2_1_Y_025:37 u12:C 0
50 nand2_1_Y_025:37 nand2_1_Y_025:38 563.351069
51 nand2_1_Y_025:38 nand2_1_Y_025:39 563.351069
52 nand2_1_Y_025:39 nand2_1_Y_025:40 563.351069
53 nand2_1_Y_025:40 u13:A 0
54 nand2_1_Y_025:40 nand2_1_Y_025:41 563.351069
55 nand2_1_Y_025:41 nand2_1_Y_025:42 563.351069
56 nand2_1_Y_025:42 nand2_1_Y_025:43 563.351069
57 nand2_1_Y_025:43 u14:B 0
58 nand2_1_Y_025:43 nand2_1_Y_025:44 563.351069
59 nand2_1_Y_025:44 nand2_1_Y_025:45 563.351069
60 nand2_1_Y_025:45 nand2_1_Y_025:46 563.351069
61 nand2_1_Y_025:46 u15:A 0
62 nand2_1_Y_025:46 nand2_1_Y_025:47 563.351069
63 nand2_1_Y_025:47 nand2_1_Y_025:48 563.351069
64 nand2_1_Y_025:48 nand2_1_Y_025:49 563.351069
65 nand2_1_Y_025:49 u16:A 0
*END
