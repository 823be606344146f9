// Written by abceff nets -seed 1
// Case net xnor2_1_Y_022: xnor2_1 Y driving a htree of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_022"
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

*D_NET xnor2_1_Y_022 28.37391
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 xnor2_1_Y_022:1 0.394082083
2 xnor2_1_Y_022:2 0.788164165
3 xnor2_1_Y_022:3 0.788164165
4 xnor2_1_Y_022:4 0.788164165
5 xnor2_1_Y_022:5 0.788164165
6 xnor2_1_Y_022:6 0.788164165
7 xnor2_1_Y_022:7 1.18224625
8 xnor2_1_Y_022:8 0.788164165
9 xnor2_1_Y_022:9 0.788164165
10 xnor2_1_Y_022:10 1.18224625
11 xnor2_1_Y_022:11 0.788164165
12 xnor2_1_Y_022:12 0.788164165
13 xnor2_1_Y_022:13 0.985205207
14 xnor2_1_Y_022:14 0.591123124
15 xnor2_1_Y_022:15 0.295561562
16 xnor2_1_Y_022:16 0.591123124
17 xnor2_1_Y_022:17 0.295561562
18 xnor2_1_Y_022:18 0.788164165
19 xnor2_1_Y_022:19 0.788164165
20 xnor2_1_Y_022:20 0.985205207
21 xnor2_1_Y_022:21 0.591123124
22 xnor2_1_Y_022:22 0.295561562
23 xnor2_1_Y_022:23 0.591123124
24 xnor2_1_Y_022:24 0.295561562
25 xnor2_1_Y_022:25 0.788164165
26 xnor2_1_Y_022:26 0.788164165
27 xnor2_1_Y_022:27 1.18224625
28 xnor2_1_Y_022:28 0.788164165
29 xnor2_1_Y_022:29 0.788164165
30 xnor2_1_Y_022:30 0.985205207
31 xnor2_1_Y_022:31 0.591123124
32 xnor2_1_Y_022:32 0.295561562
33 xnor2_1_Y_022:33 0.591123124
34 xnor2_1_Y_022:34 0.295561562
35 xnor2_1_Y_022:35 0.788164165
36 xnor2_1_Y_022:36 0.788164165
37 xnor2_1_Y_022:37 0.985205207
38 xnor2_1_Y_022:38 0.591123124
39 xnor2_1_Y_022:39 0.295561562
40 xnor2_1_Y_022:40 0.591123124
41 xnor2_1_Y_022:41 0.295561562
*RES
1 u0:Y xnor2_1_Y_022:1 0
2 xnor2_1_Y_022:1 xnor2_1_Y_022:2 676.812955
3 xnor2_1_Y_022:2 xnor2_1_Y_022:3 676.812955
4 xnor2_1_Y_022:3 xnor2_1_Y_022:4 676.812955
5 xnor2_1_Y_022:4 xnor2_1_Y_022:5 676.812955
6 xnor2_1_Y_022:5 xnor2_1_Y_022:6 676.812955
7 xnor2_1_Y_022:6 xnor2_1_Y_022:7 676.812955
8 xnor2_1_Y_022:7 xnor2_1_Y_022:8 676.812955
9 xnor2_1_Y_022:8 xnor2_1_Y_022:9 676.812955
10 xnor2_1_Y_022:9 xnor2_1_Y_022:10 676.812955
11 xnor2_1_Y_022:10 xnor2_1_Y_022:11 676.812955
12 xnor2_1_Y_022:11 xnor2_1_Y_022:12 676.812955
13 xnor2_1_Y_022:12 xnor2_1_Y_022:13 676.812955
14 xnor2_1_Y_022:13 xnor2_1_Y_022:14 507.609717
15 xnor2_1_Y_022:14 xnor2_1_Y_022:15 507.609717
16 xnor2_1_Y_022:15 u1:A 0
17 xnor2_1_Y_022:13 xnor2_1_Y_022:16 507.609717
18 xnor2_1_Y_022:16 xnor2_1_Y_022:17 507.609717
19 xnor2_1_Y_022:17 u2:A 0
20 xnor2_1_Y_022:10 xnor2_1_Y_022:18 676.812955
21 xnor2_1_Y_022:18 xnor2_1_Y_022:19 676.812955
22 xnor2_1_Y_022:19 xnor2_1_Y_022:20 676.812955
23 xnor2_1_Y_022:20 xnor2_1_Y_022:21 507.609717
24 xnor2_1_Y_022:21 xnor2_1_Y_022:22 507.609717
25 xnor2_1_Y_022:22 u3:B 0
26 xnor2_1_Y_022:20 xnor2_1_Y_022:23 507.609717
27 xnor2_1_Y_022:23 xnor2_1_Y_022:24 507.609717
28 xnor2_1_Y_022:24 u4:B 0
29 xnor2_1_Y_022:7 xnor2_1_Y_022:25 676.812955
30 xnor2_1_Y_022:25 xnor2_1_Y_022:26 676.812955
31 xnor2_1_Y_022:26 xnor2_1_Y_022:27 676.812955
32 xnor2_1_Y_022:27 xnor2_1_Y_022:28 676.812955
33 xnor2_1_Y_022:28 xnor2_1_Y_022:29 676.812955
34 xnor2_1_Y_022:29 xnor2_1_Y_022:30 676.812955
35 xnor2_1_Y_022:30 xnor2_1_Y_022:31 507.609717
36 xnor2_1_Y_022:31 xnor2_1_Y_022:32 507.609717
37 xnor2_1_Y_022:32 u5:B 0
38 xnor2_1_Y_022:30 xnor2_1_Y_022:33 507.609717
39 xnor2_1_Y_022:33 xnor2_1_Y_022:34 507.609717
40 xnor2_1_Y_022:34 u6:B 0
41 xnor2_1_Y_022:27 xnor2_1_Y_022:35 676.812955
42 xnor2_1_Y_022:35 xnor2_1_Y_022:36 676.812955
43 xnor2_1_Y_022:36 xnor2_1_Y_022:37 676.812955
44 xnor2_1_Y_022:37 xnor2_1_Y_022:38 507.609717
45 xnor2_1_Y_022:38 xnor2_1_Y_022:39 507.609717
46 xnor2_1_Y_022:39 u7:A 0
47 xnor2_1_Y_022:37 xnor2_1_Y_022:40 507.609717
48 xnor2_1_Y_022:40 xnor2_1_Y_022:41 507.609717
49 xnor2_1_Y_022:41 u8:B 0
*END
