// Written by abceff nets -seed 1
// Case net xnor2_1_Y_023: xnor2_1 Y driving a comb of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_023"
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

*D_NET xnor2_1_Y_023 29.5176769
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__nand3_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 xnor2_1_Y_023:1 0.368970961
2 xnor2_1_Y_023:2 0.737941923
3 xnor2_1_Y_023:3 0.737941923
4 xnor2_1_Y_023:4 0.737941923
5 xnor2_1_Y_023:5 0.737941923
6 xnor2_1_Y_023:6 1.10691288
7 xnor2_1_Y_023:7 0.737941923
8 xnor2_1_Y_023:8 0.737941923
9 xnor2_1_Y_023:9 0.737941923
10 xnor2_1_Y_023:10 0.737941923
11 xnor2_1_Y_023:11 0.368970961
12 xnor2_1_Y_023:12 0.737941923
13 xnor2_1_Y_023:13 0.737941923
14 xnor2_1_Y_023:14 0.737941923
15 xnor2_1_Y_023:15 0.737941923
16 xnor2_1_Y_023:16 1.10691288
17 xnor2_1_Y_023:17 0.737941923
18 xnor2_1_Y_023:18 0.737941923
19 xnor2_1_Y_023:19 0.737941923
20 xnor2_1_Y_023:20 0.737941923
21 xnor2_1_Y_023:21 0.368970961
22 xnor2_1_Y_023:22 0.737941923
23 xnor2_1_Y_023:23 0.737941923
24 xnor2_1_Y_023:24 0.737941923
25 xnor2_1_Y_023:25 0.737941923
26 xnor2_1_Y_023:26 1.10691288
27 xnor2_1_Y_023:27 0.737941923
28 xnor2_1_Y_023:28 0.737941923
29 xnor2_1_Y_023:29 0.737941923
30 xnor2_1_Y_023:30 0.737941923
31 xnor2_1_Y_023:31 0.368970961
32 xnor2_1_Y_023:32 0.737941923
33 xnor2_1_Y_023:33 0.737941923
34 xnor2_1_Y_023:34 0.737941923
35 xnor2_1_Y_023:35 0.737941923
36 xnor2_1_Y_023:36 0.737941923
37 xnor2_1_Y_023:37 0.737941923
38 xnor2_1_Y_023:38 0.737941923
39 xnor2_1_Y_023:39 0.737941923
40 xnor2_1_Y_023:40 0.737941923
41 xnor2_1_Y_023:41 0.368970961
*RES
1 u0:Y xnor2_1_Y_023:1 0
2 xnor2_1_Y_023:1 xnor2_1_Y_023:2 633.686071
3 xnor2_1_Y_023:2 xnor2_1_Y_023:3 633.686071
4 xnor2_1_Y_023:3 xnor2_1_Y_023:4 633.686071
5 xnor2_1_Y_023:4 xnor2_1_Y_023:5 633.686071
6 xnor2_1_Y_023:5 xnor2_1_Y_023:6 633.686071
7 xnor2_1_Y_023:6 xnor2_1_Y_023:7 633.686071
8 xnor2_1_Y_023:7 xnor2_1_Y_023:8 633.686071
9 xnor2_1_Y_023:8 xnor2_1_Y_023:9 633.686071
10 xnor2_1_Y_023:9 xnor2_1_Y_023:10 633.686071
11 xnor2_1_Y_023:10 xnor2_1_Y_023:11 633.686071
12 xnor2_1_Y_023:11 u1:B 0
13 xnor2_1_Y_023:6 xnor2_1_Y_023:12 633.686071
14 xnor2_1_Y_023:12 xnor2_1_Y_023:13 633.686071
15 xnor2_1_Y_023:13 xnor2_1_Y_023:14 633.686071
16 xnor2_1_Y_023:14 xnor2_1_Y_023:15 633.686071
17 xnor2_1_Y_023:15 xnor2_1_Y_023:16 633.686071
18 xnor2_1_Y_023:16 xnor2_1_Y_023:17 633.686071
19 xnor2_1_Y_023:17 xnor2_1_Y_023:18 633.686071
20 xnor2_1_Y_023:18 xnor2_1_Y_023:19 633.686071
21 xnor2_1_Y_023:19 xnor2_1_Y_023:20 633.686071
22 xnor2_1_Y_023:20 xnor2_1_Y_023:21 633.686071
23 xnor2_1_Y_023:21 u2:A 0
24 xnor2_1_Y_023:16 xnor2_1_Y_023:22 633.686071
25 xnor2_1_Y_023:22 xnor2_1_Y_023:23 633.686071
26 xnor2_1_Y_023:23 xnor2_1_Y_023:24 633.686071
27 xnor2_1_Y_023:24 xnor2_1_Y_023:25 633.686071
28 xnor2_1_Y_023:25 xnor2_1_Y_023:26 633.686071
29 xnor2_1_Y_023:26 xnor2_1_Y_023:27 633.686071
30 xnor2_1_Y_023:27 xnor2_1_Y_023:28 633.686071
31 xnor2_1_Y_023:28 xnor2_1_Y_023:29 633.686071
32 xnor2_1_Y_023:29 xnor2_1_Y_023:30 633.686071
33 xnor2_1_Y_023:30 xnor2_1_Y_023:31 633.686071
34 xnor2_1_Y_023:31 u3:A 0
35 xnor2_1_Y_023:26 xnor2_1_Y_023:32 633.686071
36 xnor2_1_Y_023:32 xnor2_1_Y_023:33 633.686071
37 xnor2_1_Y_023:33 xnor2_1_Y_023:34 633.686071
38 xnor2_1_Y_023:34 xnor2_1_Y_023:35 633.686071
39 xnor2_1_Y_023:35 xnor2_1_Y_023:36 633.686071
40 xnor2_1_Y_023:36 xnor2_1_Y_023:37 633.686071
41 xnor2_1_Y_023:37 xnor2_1_Y_023:38 633.686071
42 xnor2_1_Y_023:38 xnor2_1_Y_023:39 633.686071
43 xnor2_1_Y_023:39 xnor2_1_Y_023:40 633.686071
44 xnor2_1_Y_023:40 xnor2_1_Y_023:41 633.686071
45 xnor2_1_Y_023:41 u4:B 0
*END
