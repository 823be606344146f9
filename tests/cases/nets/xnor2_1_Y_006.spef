// Written by abceff nets -seed 1
// Case net xnor2_1_Y_006: xnor2_1 Y driving a htree of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_006"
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

*D_NET xnor2_1_Y_006 14.7830622
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__nand2_1
*I u9:A I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__xnor2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:B I *D sky130_fd_sc_hd__nand2_1
*I u13:B I *D sky130_fd_sc_hd__nand2_1
*I u14:A I *D sky130_fd_sc_hd__xnor2_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:C I *D sky130_fd_sc_hd__nand3_1
*CAP
1 xnor2_1_Y_006:1 0.369576556
2 xnor2_1_Y_006:2 0.739153112
3 xnor2_1_Y_006:3 1.10872967
4 xnor2_1_Y_006:4 1.10872967
5 xnor2_1_Y_006:5 0.739153112
6 xnor2_1_Y_006:6 0.554364834
7 xnor2_1_Y_006:7 0.184788278
8 xnor2_1_Y_006:8 0.184788278
9 xnor2_1_Y_006:9 0.554364834
10 xnor2_1_Y_006:10 0.184788278
11 xnor2_1_Y_006:11 0.184788278
12 xnor2_1_Y_006:12 0.739153112
13 xnor2_1_Y_006:13 0.554364834
14 xnor2_1_Y_006:14 0.184788278
15 xnor2_1_Y_006:15 0.184788278
16 xnor2_1_Y_006:16 0.554364834
17 xnor2_1_Y_006:17 0.184788278
18 xnor2_1_Y_006:18 0.184788278
19 xnor2_1_Y_006:19 1.10872967
20 xnor2_1_Y_006:20 0.739153112
21 xnor2_1_Y_006:21 0.554364834
22 xnor2_1_Y_006:22 0.184788278
23 xnor2_1_Y_006:23 0.184788278
24 xnor2_1_Y_006:24 0.554364834
25 xnor2_1_Y_006:25 0.184788278
26 xnor2_1_Y_006:26 0.184788278
27 xnor2_1_Y_006:27 0.739153112
28 xnor2_1_Y_006:28 0.554364834
29 xnor2_1_Y_006:29 0.184788278
30 xnor2_1_Y_006:30 0.184788278
31 xnor2_1_Y_006:31 0.554364834
32 xnor2_1_Y_006:32 0.184788278
33 xnor2_1_Y_006:33 0.184788278
*RES
1 u0:Y xnor2_1_Y_006:1 0
2 xnor2_1_Y_006:1 xnor2_1_Y_006:2 634.726145
3 xnor2_1_Y_006:2 xnor2_1_Y_006:3 634.726145
4 xnor2_1_Y_006:3 xnor2_1_Y_006:4 634.726145
5 xnor2_1_Y_006:4 xnor2_1_Y_006:5 634.726145
6 xnor2_1_Y_006:5 xnor2_1_Y_006:6 317.363073
7 xnor2_1_Y_006:6 xnor2_1_Y_006:7 317.363073
8 xnor2_1_Y_006:7 u1:B 0
9 xnor2_1_Y_006:6 xnor2_1_Y_006:8 317.363073
10 xnor2_1_Y_006:8 u2:A 0
11 xnor2_1_Y_006:5 xnor2_1_Y_006:9 317.363073
12 xnor2_1_Y_006:9 xnor2_1_Y_006:10 317.363073
13 xnor2_1_Y_006:10 u3:A 0
14 xnor2_1_Y_006:9 xnor2_1_Y_006:11 317.363073
15 xnor2_1_Y_006:11 u4:A 0
16 xnor2_1_Y_006:4 xnor2_1_Y_006:12 634.726145
17 xnor2_1_Y_006:12 xnor2_1_Y_006:13 317.363073
18 xnor2_1_Y_006:13 xnor2_1_Y_006:14 317.363073
19 xnor2_1_Y_006:14 u5:B 0
20 xnor2_1_Y_006:13 xnor2_1_Y_006:15 317.363073
21 xnor2_1_Y_006:15 u6:A 0
22 xnor2_1_Y_006:12 xnor2_1_Y_006:16 317.363073
23 xnor2_1_Y_006:16 xnor2_1_Y_006:17 317.363073
24 xnor2_1_Y_006:17 u7:B 0
25 xnor2_1_Y_006:16 xnor2_1_Y_006:18 317.363073
26 xnor2_1_Y_006:18 u8:A 0
27 xnor2_1_Y_006:3 xnor2_1_Y_006:19 634.726145
28 xnor2_1_Y_006:19 xnor2_1_Y_006:20 634.726145
29 xnor2_1_Y_006:20 xnor2_1_Y_006:21 317.363073
30 xnor2_1_Y_006:21 xnor2_1_Y_006:22 317.363073
31 xnor2_1_Y_006:22 u9:A 0
32 xnor2_1_Y_006:21 xnor2_1_Y_006:23 317.363073
33 xnor2_1_Y_006:23 u10:B 0
34 xnor2_1_Y_006:20 xnor2_1_Y_006:24 317.363073
35 xnor2_1_Y_006:24 xnor2_1_Y_006:25 317.363073
36 xnor2_1_Y_006:25 u11:A 0
37 xnor2_1_Y_006:24 xnor2_1_Y_006:26 317.363073
38 xnor2_1_Y_006:26 u12:B 0
39 xnor2_1_Y_006:19 xnor2_1_Y_006:27 634.726145
40 xnor2_1_Y_006:27 xnor2_1_Y_006:28 317.363073
41 xnor2_1_Y_006:28 xnor2_1_Y_006:29 317.363073
42 xnor2_1_Y_006:29 u13:B 0
43 xnor2_1_Y_006:28 xnor2_1_Y_006:30 317.363073
44 xnor2_1_Y_006:30 u14:A 0
45 xnor2_1_Y_006:27 xnor2_1_Y_006:31 317.363073
46 xnor2_1_Y_006:31 xnor2_1_Y_006:32 317.363073
47 xnor2_1_Y_006:32 u15:B 0
48 xnor2_1_Y_006:31 xnor2_1_Y_006:33 317.363073
49 xnor2_1_Y_006:33 u16:C 0
*END
