// Written by abceff nets -seed 1
// Case net mux2i_4_Y_025: mux2i_4 Y driving a htree of fanout 3 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_025"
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

*D_NET mux2i_4_Y_025 17.03053
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:C I *D sky130_fd_sc_hd__nand3_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_025:1 0.40548881
2 mux2i_4_Y_025:2 0.810977619
3 mux2i_4_Y_025:3 0.810977619
4 mux2i_4_Y_025:4 0.810977619
5 mux2i_4_Y_025:5 0.810977619
6 mux2i_4_Y_025:6 0.810977619
7 mux2i_4_Y_025:7 0.810977619
8 mux2i_4_Y_025:8 1.11509423
9 mux2i_4_Y_025:9 0.709605417
10 mux2i_4_Y_025:10 0.709605417
11 mux2i_4_Y_025:11 0.709605417
12 mux2i_4_Y_025:12 1.06440812
13 mux2i_4_Y_025:13 0.709605417
14 mux2i_4_Y_025:14 0.709605417
15 mux2i_4_Y_025:15 0.709605417
16 mux2i_4_Y_025:16 0.354802708
17 mux2i_4_Y_025:17 0.709605417
18 mux2i_4_Y_025:18 0.709605417
19 mux2i_4_Y_025:19 0.709605417
20 mux2i_4_Y_025:20 0.354802708
21 mux2i_4_Y_025:21 0.709605417
22 mux2i_4_Y_025:22 0.709605417
23 mux2i_4_Y_025:23 0.709605417
24 mux2i_4_Y_025:24 0.354802708
*RES
1 u0:Y mux2i_4_Y_025:1 0
2 mux2i_4_Y_025:1 mux2i_4_Y_025:2 696.403342
3 mux2i_4_Y_025:2 mux2i_4_Y_025:3 696.403342
4 mux2i_4_Y_025:3 mux2i_4_Y_025:4 696.403342
5 mux2i_4_Y_025:4 mux2i_4_Y_025:5 696.403342
6 mux2i_4_Y_025:5 mux2i_4_Y_025:6 696.403342
7 mux2i_4_Y_025:6 mux2i_4_Y_025:7 696.403342
8 mux2i_4_Y_025:7 mux2i_4_Y_025:8 696.403342
9 mux2i_4_Y_025:8 mux2i_4_Y_025:9 609.352924
10 mux2i_4_Y_025:9 mux2i_4_Y_025:10 609.352924
11 mux2i_4_Y_025:10 mux2i_4_Y_025:11 609.352924
12 mux2i_4_Y_025:11 mux2i_4_Y_025:12 609.352924
13 mux2i_4_Y_025:12 mux2i_4_Y_025:13 609.352924
14 mux2i_4_Y_025:13 mux2i_4_Y_025:14 609.352924
15 mux2i_4_Y_025:14 mux2i_4_Y_025:15 609.352924
16 mux2i_4_Y_025:15 mux2i_4_Y_025:16 609.352924
17 mux2i_4_Y_025:16 u1:B 0
18 mux2i_4_Y_025:12 mux2i_4_Y_025:17 609.352924
19 mux2i_4_Y_025:17 mux2i_4_Y_025:18 609.352924
20 mux2i_4_Y_025:18 mux2i_4_Y_025:19 609.352924
21 mux2i_4_Y_025:19 mux2i_4_Y_025:20 609.352924
22 mux2i_4_Y_025:20 u2:C 0
23 mux2i_4_Y_025:8 mux2i_4_Y_025:21 609.352924
24 mux2i_4_Y_025:21 mux2i_4_Y_025:22 609.352924
25 mux2i_4_Y_025:22 mux2i_4_Y_025:23 609.352924
26 mux2i_4_Y_025:23 mux2i_4_Y_025:24 609.352924
27 mux2i_4_Y_025:24 u3:A 0
*END
