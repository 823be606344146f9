// Written by abceff nets -seed 1
// Case net xnor2_1_Y_010: xnor2_1 Y driving a htree of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_010"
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

*D_NET xnor2_1_Y_010 30.312033
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 xnor2_1_Y_010:1 0.421000458
2 xnor2_1_Y_010:2 0.842000915
3 xnor2_1_Y_010:3 0.842000915
4 xnor2_1_Y_010:4 0.842000915
5 xnor2_1_Y_010:5 0.842000915
6 xnor2_1_Y_010:6 0.842000915
7 xnor2_1_Y_010:7 1.26300137
8 xnor2_1_Y_010:8 0.842000915
9 xnor2_1_Y_010:9 0.842000915
10 xnor2_1_Y_010:10 1.26300137
11 xnor2_1_Y_010:11 0.842000915
12 xnor2_1_Y_010:12 0.842000915
13 xnor2_1_Y_010:13 1.05250114
14 xnor2_1_Y_010:14 0.631500686
15 xnor2_1_Y_010:15 0.315750343
16 xnor2_1_Y_010:16 0.631500686
17 xnor2_1_Y_010:17 0.315750343
18 xnor2_1_Y_010:18 0.842000915
19 xnor2_1_Y_010:19 0.842000915
20 xnor2_1_Y_010:20 1.05250114
21 xnor2_1_Y_010:21 0.631500686
22 xnor2_1_Y_010:22 0.315750343
23 xnor2_1_Y_010:23 0.631500686
24 xnor2_1_Y_010:24 0.315750343
25 xnor2_1_Y_010:25 0.842000915
26 xnor2_1_Y_010:26 0.842000915
27 xnor2_1_Y_010:27 1.26300137
28 xnor2_1_Y_010:28 0.842000915
29 xnor2_1_Y_010:29 0.842000915
30 xnor2_1_Y_010:30 1.05250114
31 xnor2_1_Y_010:31 0.631500686
32 xnor2_1_Y_010:32 0.315750343
33 xnor2_1_Y_010:33 0.631500686
34 xnor2_1_Y_010:34 0.315750343
35 xnor2_1_Y_010:35 0.842000915
36 xnor2_1_Y_010:36 0.842000915
37 xnor2_1_Y_010:37 1.05250114
38 xnor2_1_Y_010:38 0.631500686
39 xnor2_1_Y_010:39 0.315750343
40 xnor2_1_Y_010:40 0.631500686
41 xnor2_1_Y_010:41 0.315750343
*RES
1 u0:Y xnor2_1_Y_010:1 0
2 xnor2_1_Y_010:1 xnor2_1_Y_010:2 723.043692
3 xnor2_1_Y_010:2 xnor2_1_Y_010:3 723.043692
4 xnor2_1_Y_010:3 xnor2_1_Y_010:4 723.043692
5 xnor2_1_Y_010:4 xnor2_1_Y_010:5 723.043692
6 xnor2_1_Y_010:5 xnor2_1_Y_010:6 723.043692
7 xnor2_1_Y_010:6 xnor2_1_Y_010:7 723.043692
8 xnor2_1_Y_010:7 xnor2_1_Y_010:8 723.043692
9 xnor2_1_Y_010:8 xnor2_1_Y_010:9 723.043692
10 xnor2_1_Y_010:9 xnor2_1_Y_010:10 723.043692
11 xnor2_1_Y_010:10 xnor2_1_Y_010:11 723.043692
12 xnor2_1_Y_010:11 xnor2_1_Y_010:12 723.043692
13 xnor2_1_Y_010:12 xnor2_1_Y_010:13 723.043692
14 xnor2_1_Y_010:13 xnor2_1_Y_010:14 542.282769
15 xnor2_1_Y_010:14 xnor2_1_Y_010:15 542.282769
16 xnor2_1_Y_010:15 u1:A 0
17 xnor2_1_Y_010:13 xnor2_1_Y_010:16 542.282769
18 xnor2_1_Y_010:16 xnor2_1_Y_010:17 542.282769
19 xnor2_1_Y_010:17 u2:A 0
20 xnor2_1_Y_010:10 xnor2_1_Y_010:18 723.043692
21 xnor2_1_Y_010:18 xnor2_1_Y_010:19 723.043692
22 xnor2_1_Y_010:19 xnor2_1_Y_010:20 723.043692
23 xnor2_1_Y_010:20 xnor2_1_Y_010:21 542.282769
24 xnor2_1_Y_010:21 xnor2_1_Y_010:22 542.282769
25 xnor2_1_Y_010:22 u3:A 0
26 xnor2_1_Y_010:20 xnor2_1_Y_010:23 542.282769
27 xnor2_1_Y_010:23 xnor2_1_Y_010:24 542.282769
28 xnor2_1_Y_010:24 u4:B 0
29 xnor2_1_Y_010:7 xnor2_1_Y_010:25 723.043692
30 xnor2_1_Y_010:25 xnor2_1_Y_010:26 723.043692
31 xnor2_1_Y_010:26 xnor2_1_Y_010:27 723.043692
32 xnor2_1_Y_010:27 xnor2_1_Y_010:28 723.043692
33 xnor2_1_Y_010:28 xnor2_1_Y_010:29 723.043692
34 xnor2_1_Y_010:29 xnor2_1_Y_010:30 723.043692
35 xnor2_1_Y_010:30 xnor2_1_Y_010:31 542.282769
36 xnor2_1_Y_010:31 xnor2_1_Y_010:32 542.282769
37 xnor2_1_Y_010:32 u5:A 0
38 xnor2_1_Y_010:30 xnor2_1_Y_010:33 542.282769
39 xnor2_1_Y_010:33 xnor2_1_Y_010:34 542.282769
40 xnor2_1_Y_010:34 u6:A 0
41 xnor2_1_Y_010:27 xnor2_1_Y_010:35 723.043692
42 xnor2_1_Y_010:35 xnor2_1_Y_010:36 723.043692
43 xnor2_1_Y_010:36 xnor2_1_Y_010:37 723.043692
44 xnor2_1_Y_010:37 xnor2_1_Y_010:38 542.282769
45 xnor2_1_Y_010:38 xnor2_1_Y_010:39 542.282769
46 xnor2_1_Y_010:39 u7:B 0
47 xnor2_1_Y_010:37 xnor2_1_Y_010:40 542.282769
48 xnor2_1_Y_010:40 xnor2_1_Y_010:41 542.282769
49 xnor2_1_Y_010:41 u8:B 0
*END
