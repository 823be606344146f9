// Written by abceff nets -seed 1
// Case net nand2_1_Y_023: nand2_1 Y driving a htree of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_023"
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

*D_NET nand2_1_Y_023 26.4147548
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand3_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__nand3_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:B I *D sky130_fd_sc_hd__xnor2_1
*I u10:A I *D sky130_fd_sc_hd__xnor2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__xnor2_1
*I u13:B I *D sky130_fd_sc_hd__xnor2_1
*I u14:A I *D sky130_fd_sc_hd__xnor2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand2_1_Y_023:1 0.330184435
2 nand2_1_Y_023:2 0.660368869
3 nand2_1_Y_023:3 0.660368869
4 nand2_1_Y_023:4 0.660368869
5 nand2_1_Y_023:5 0.990553304
6 nand2_1_Y_023:6 0.660368869
7 nand2_1_Y_023:7 0.990553304
8 nand2_1_Y_023:8 0.660368869
9 nand2_1_Y_023:9 0.990553304
10 nand2_1_Y_023:10 0.990553304
11 nand2_1_Y_023:11 0.330184435
12 nand2_1_Y_023:12 0.330184435
13 nand2_1_Y_023:13 0.990553304
14 nand2_1_Y_023:14 0.330184435
15 nand2_1_Y_023:15 0.330184435
16 nand2_1_Y_023:16 0.660368869
17 nand2_1_Y_023:17 0.990553304
18 nand2_1_Y_023:18 0.990553304
19 nand2_1_Y_023:19 0.330184435
20 nand2_1_Y_023:20 0.330184435
21 nand2_1_Y_023:21 0.990553304
22 nand2_1_Y_023:22 0.330184435
23 nand2_1_Y_023:23 0.330184435
24 nand2_1_Y_023:24 0.660368869
25 nand2_1_Y_023:25 0.990553304
26 nand2_1_Y_023:26 0.660368869
27 nand2_1_Y_023:27 0.990553304
28 nand2_1_Y_023:28 0.990553304
29 nand2_1_Y_023:29 0.330184435
30 nand2_1_Y_023:30 0.330184435
31 nand2_1_Y_023:31 0.990553304
32 nand2_1_Y_023:32 0.330184435
33 nand2_1_Y_023:33 0.330184435
34 nand2_1_Y_023:34 0.660368869
35 nand2_1_Y_023:35 0.990553304
36 nand2_1_Y_023:36 0.990553304
37 nand2_1_Y_023:37 0.330184435
38 nand2_1_Y_023:38 0.330184435
39 nand2_1_Y_023:39 0.990553304
40 nand2_1_Y_023:40 0.330184435
41 nand2_1_Y_023:41 0.330184435
*RES
1 u0:Y nand2_1_Y_023:1 0
2 nand2_1_Y_023:1 nand2_1_Y_023:2 567.072478
3 nand2_1_Y_023:2 nand2_1_Y_023:3 567.072478
4 nand2_1_Y_023:3 nand2_1_Y_023:4 567.072478
5 nand2_1_Y_023:4 nand2_1_Y_023:5 567.072478
6 nand2_1_Y_023:5 nand2_1_Y_023:6 567.072478
7 nand2_1_Y_023:6 nand2_1_Y_023:7 567.072478
8 nand2_1_Y_023:7 nand2_1_Y_023:8 567.072478
9 nand2_1_Y_023:8 nand2_1_Y_023:9 567.072478
10 nand2_1_Y_023:9 nand2_1_Y_023:10 567.072478
11 nand2_1_Y_023:10 nand2_1_Y_023:11 567.072478
12 nand2_1_Y_023:11 u1:B 0
13 nand2_1_Y_023:10 nand2_1_Y_023:12 567.072478
14 nand2_1_Y_023:12 u2:A 0
15 nand2_1_Y_023:9 nand2_1_Y_023:13 567.072478
16 nand2_1_Y_023:13 nand2_1_Y_023:14 567.072478
17 nand2_1_Y_023:14 u3:A 0
18 nand2_1_Y_023:13 nand2_1_Y_023:15 567.072478
19 nand2_1_Y_023:15 u4:A 0
20 nand2_1_Y_023:7 nand2_1_Y_023:16 567.072478
21 nand2_1_Y_023:16 nand2_1_Y_023:17 567.072478
22 nand2_1_Y_023:17 nand2_1_Y_023:18 567.072478
23 nand2_1_Y_023:18 nand2_1_Y_023:19 567.072478
24 nand2_1_Y_023:19 u5:B 0
25 nand2_1_Y_023:18 nand2_1_Y_023:20 567.072478
26 nand2_1_Y_023:20 u6:A 0
27 nand2_1_Y_023:17 nand2_1_Y_023:21 567.072478
28 nand2_1_Y_023:21 nand2_1_Y_023:22 567.072478
29 nand2_1_Y_023:22 u7:A 0
30 nand2_1_Y_023:21 nand2_1_Y_023:23 567.072478
31 nand2_1_Y_023:23 u8:B 0
32 nand2_1_Y_023:5 nand2_1_Y_023:24 567.072478
33 nand2_1_Y_023:24 nand2_1_Y_023:25 567.072478
34 nand2_1_Y_023:25 nand2_1_Y_023:26 567.072478
35 nand2_1_Y_023:26 nand2_1_Y_023:27 567.072478
36 nand2_1_Y_023:27 nand2_1_Y_023:28 567.072478
37 nand2_1_Y_023:28 nand2_1_Y_023:29 567.072478
38 nand2_1_Y_023:29 u9:B 0
39 nand2_1_Y_023:28 nand2_1_Y_023:30 567.072478
40 nand2_1_Y_023:30 u10:A 0
41 nand2_1_Y_023:27 nand2_1_Y_023:31 567.072478
42 nand2_1_Y_023:31 nand2_1_Y_023:32 567.072478
43 nand2_1_Y_023:32 u11:A 0
44 nand2_1_Y_023:31 nand2_1_Y_023:33 567.072478
45 nand2_1_Y_023:33 u12:A 0
46 nand2_1_Y_023:25 nand2_1_Y_023:34 567.072478
47 nand2_1_Y_023:34 nand2_1_Y_023:35 567.072478
48 nand2_1_Y_023:35 nand2_1_Y_023:36 567.072478
49 nand2_1_Y_023:36 nand2_1_Y_023:37 567.072478
50 nand2_1_Y_023:37 u13:B 0
51 nand2_1_Y_023:36 nand2_1_Y_023:38 567.072478
52 nand2_1_Y_023:38 u14:A 0
53 nand2_1_Y_023:35 nand2_1_Y_023:39 567.072478
54 nand2_1_Y_023:39 nand2_1_Y_023:40 567.072478
55 nand2_1_Y_023:40 u15:A 0
56 nand2_1_Y_023:39 nand2_1_Y_023:41 567.072478
57 nand2_1_Y_023:41 u16:B 0
*END
