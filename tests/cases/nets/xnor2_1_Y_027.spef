// Written by abceff nets -seed 1
// Case net xnor2_1_Y_027: xnor2_1 Y driving a comb of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_027"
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

*D_NET xnor2_1_Y_027 23.2063848
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 xnor2_1_Y_027:1 0.429747866
2 xnor2_1_Y_027:2 0.859495733
3 xnor2_1_Y_027:3 0.859495733
4 xnor2_1_Y_027:4 0.859495733
5 xnor2_1_Y_027:5 0.859495733
6 xnor2_1_Y_027:6 0.859495733
7 xnor2_1_Y_027:7 0.859495733
8 xnor2_1_Y_027:8 0.859495733
9 xnor2_1_Y_027:9 0.859495733
10 xnor2_1_Y_027:10 1.24626881
11 xnor2_1_Y_027:11 0.773546159
12 xnor2_1_Y_027:12 0.773546159
13 xnor2_1_Y_027:13 0.773546159
14 xnor2_1_Y_027:14 0.773546159
15 xnor2_1_Y_027:15 0.38677308
16 xnor2_1_Y_027:16 0.859495733
17 xnor2_1_Y_027:17 0.859495733
18 xnor2_1_Y_027:18 0.859495733
19 xnor2_1_Y_027:19 0.859495733
20 xnor2_1_Y_027:20 0.859495733
21 xnor2_1_Y_027:21 0.859495733
22 xnor2_1_Y_027:22 0.859495733
23 xnor2_1_Y_027:23 0.859495733
24 xnor2_1_Y_027:24 0.816520946
25 xnor2_1_Y_027:25 0.773546159
26 xnor2_1_Y_027:26 0.773546159
27 xnor2_1_Y_027:27 0.773546159
28 xnor2_1_Y_027:28 0.773546159
29 xnor2_1_Y_027:29 0.38677308
*RES
1 u0:Y xnor2_1_Y_027:1 0
2 xnor2_1_Y_027:1 xnor2_1_Y_027:2 738.066855
3 xnor2_1_Y_027:2 xnor2_1_Y_027:3 738.066855
4 xnor2_1_Y_027:3 xnor2_1_Y_027:4 738.066855
5 xnor2_1_Y_027:4 xnor2_1_Y_027:5 738.066855
6 xnor2_1_Y_027:5 xnor2_1_Y_027:6 738.066855
7 xnor2_1_Y_027:6 xnor2_1_Y_027:7 738.066855
8 xnor2_1_Y_027:7 xnor2_1_Y_027:8 738.066855
9 xnor2_1_Y_027:8 xnor2_1_Y_027:9 738.066855
10 xnor2_1_Y_027:9 xnor2_1_Y_027:10 738.066855
11 xnor2_1_Y_027:10 xnor2_1_Y_027:11 664.26017
12 xnor2_1_Y_027:11 xnor2_1_Y_027:12 664.26017
13 xnor2_1_Y_027:12 xnor2_1_Y_027:13 664.26017
14 xnor2_1_Y_027:13 xnor2_1_Y_027:14 664.26017
15 xnor2_1_Y_027:14 xnor2_1_Y_027:15 664.26017
16 xnor2_1_Y_027:15 u1:B 0
17 xnor2_1_Y_027:10 xnor2_1_Y_027:16 738.066855
18 xnor2_1_Y_027:16 xnor2_1_Y_027:17 738.066855
19 xnor2_1_Y_027:17 xnor2_1_Y_027:18 738.066855
20 xnor2_1_Y_027:18 xnor2_1_Y_027:19 738.066855
21 xnor2_1_Y_027:19 xnor2_1_Y_027:20 738.066855
22 xnor2_1_Y_027:20 xnor2_1_Y_027:21 738.066855
23 xnor2_1_Y_027:21 xnor2_1_Y_027:22 738.066855
24 xnor2_1_Y_027:22 xnor2_1_Y_027:23 738.066855
25 xnor2_1_Y_027:23 xnor2_1_Y_027:24 738.066855
26 xnor2_1_Y_027:24 xnor2_1_Y_027:25 664.26017
27 xnor2_1_Y_027:25 xnor2_1_Y_027:26 664.26017
28 xnor2_1_Y_027:26 xnor2_1_Y_027:27 664.26017
29 xnor2_1_Y_027:27 xnor2_1_Y_027:28 664.26017
30 xnor2_1_Y_027:28 xnor2_1_Y_027:29 664.26017
31 xnor2_1_Y_027:29 u2:B 0
*END
