// Written by abceff nets -seed 1
// Case net nand3_1_Y_012: nand3_1 Y driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_012"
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

*D_NET nand3_1_Y_012 29.5387038
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand3_1_Y_012:1 0.434392703
2 nand3_1_Y_012:2 0.868785406
3 nand3_1_Y_012:3 0.868785406
4 nand3_1_Y_012:4 0.868785406
5 nand3_1_Y_012:5 0.868785406
6 nand3_1_Y_012:6 0.868785406
7 nand3_1_Y_012:7 0.868785406
8 nand3_1_Y_012:8 0.868785406
9 nand3_1_Y_012:9 0.868785406
10 nand3_1_Y_012:10 0.868785406
11 nand3_1_Y_012:11 0.868785406
12 nand3_1_Y_012:12 0.868785406
13 nand3_1_Y_012:13 0.868785406
14 nand3_1_Y_012:14 0.868785406
15 nand3_1_Y_012:15 0.868785406
16 nand3_1_Y_012:16 0.868785406
17 nand3_1_Y_012:17 0.868785406
18 nand3_1_Y_012:18 1.25491225
19 nand3_1_Y_012:19 0.82051955
20 nand3_1_Y_012:20 0.82051955
21 nand3_1_Y_012:21 0.82051955
22 nand3_1_Y_012:22 0.82051955
23 nand3_1_Y_012:23 0.82051955
24 nand3_1_Y_012:24 0.82051955
25 nand3_1_Y_012:25 0.82051955
26 nand3_1_Y_012:26 0.82051955
27 nand3_1_Y_012:27 0.410259775
28 nand3_1_Y_012:28 0.82051955
29 nand3_1_Y_012:29 0.82051955
30 nand3_1_Y_012:30 0.82051955
31 nand3_1_Y_012:31 0.82051955
32 nand3_1_Y_012:32 0.82051955
33 nand3_1_Y_012:33 0.82051955
34 nand3_1_Y_012:34 0.82051955
35 nand3_1_Y_012:35 0.82051955
36 nand3_1_Y_012:36 0.410259775
*RES
1 u0:Y nand3_1_Y_012:1 0
2 nand3_1_Y_012:1 nand3_1_Y_012:2 746.044091
3 nand3_1_Y_012:2 nand3_1_Y_012:3 746.044091
4 nand3_1_Y_012:3 nand3_1_Y_012:4 746.044091
5 nand3_1_Y_012:4 nand3_1_Y_012:5 746.044091
6 nand3_1_Y_012:5 nand3_1_Y_012:6 746.044091
7 nand3_1_Y_012:6 nand3_1_Y_012:7 746.044091
8 nand3_1_Y_012:7 nand3_1_Y_012:8 746.044091
9 nand3_1_Y_012:8 nand3_1_Y_012:9 746.044091
10 nand3_1_Y_012:9 nand3_1_Y_012:10 746.044091
11 nand3_1_Y_012:10 nand3_1_Y_012:11 746.044091
12 nand3_1_Y_012:11 nand3_1_Y_012:12 746.044091
13 nand3_1_Y_012:12 nand3_1_Y_012:13 746.044091
14 nand3_1_Y_012:13 nand3_1_Y_012:14 746.044091
15 nand3_1_Y_012:14 nand3_1_Y_012:15 746.044091
16 nand3_1_Y_012:15 nand3_1_Y_012:16 746.044091
17 nand3_1_Y_012:16 nand3_1_Y_012:17 746.044091
18 nand3_1_Y_012:17 nand3_1_Y_012:18 746.044091
19 nand3_1_Y_012:18 nand3_1_Y_012:19 704.597197
20 nand3_1_Y_012:19 nand3_1_Y_012:20 704.597197
21 nand3_1_Y_012:20 nand3_1_Y_012:21 704.597197
22 nand3_1_Y_012:21 nand3_1_Y_012:22 704.597197
23 nand3_1_Y_012:22 nand3_1_Y_012:23 704.597197
24 nand3_1_Y_012:23 nand3_1_Y_012:24 704.597197
25 nand3_1_Y_012:24 nand3_1_Y_012:25 704.597197
26 nand3_1_Y_012:25 nand3_1_Y_012:26 704.597197
27 nand3_1_Y_012:26 nand3_1_Y_012:27 704.597197
28 nand3_1_Y_012:27 u1:A 0
29 nand3_1_Y_012:18 nand3_1_Y_012:28 704.597197
30 nand3_1_Y_012:28 nand3_1_Y_012:29 704.597197
31 nand3_1_Y_012:29 nand3_1_Y_012:30 704.597197
32 nand3_1_Y_012:30 nand3_1_Y_012:31 704.597197
33 nand3_1_Y_012:31 nand3_1_Y_012:32 704.597197
34 nand3_1_Y_012:32 nand3_1_Y_012:33 704.597197
35 nand3_1_Y_012:33 nand3_1_Y_012:34 704.597197
36 nand3_1_Y_012:34 nand3_1_Y_012:35 704.597197
37 nand3_1_Y_012:35 nand3_1_Y_012:36 704.597197
38 nand3_1_Y_012:36 u2:A 0
*END
