// Written by abceff nets -seed 1
// Case net a221oi_2_Y_038: a221oi_2 Y driving a comb of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_038"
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

*D_NET a221oi_2_Y_038 27.1572034
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 a221oi_2_Y_038:1 0.434515254
2 a221oi_2_Y_038:2 0.869030508
3 a221oi_2_Y_038:3 0.869030508
4 a221oi_2_Y_038:4 0.869030508
5 a221oi_2_Y_038:5 0.869030508
6 a221oi_2_Y_038:6 0.869030508
7 a221oi_2_Y_038:7 0.869030508
8 a221oi_2_Y_038:8 0.869030508
9 a221oi_2_Y_038:9 0.869030508
10 a221oi_2_Y_038:10 0.869030508
11 a221oi_2_Y_038:11 0.869030508
12 a221oi_2_Y_038:12 0.869030508
13 a221oi_2_Y_038:13 0.869030508
14 a221oi_2_Y_038:14 0.869030508
15 a221oi_2_Y_038:15 0.869030508
16 a221oi_2_Y_038:16 0.869030508
17 a221oi_2_Y_038:17 0.869030508
18 a221oi_2_Y_038:18 0.869030508
19 a221oi_2_Y_038:19 0.869030508
20 a221oi_2_Y_038:20 0.869030508
21 a221oi_2_Y_038:21 0.869030508
22 a221oi_2_Y_038:22 0.869030508
23 a221oi_2_Y_038:23 0.869030508
24 a221oi_2_Y_038:24 0.869030508
25 a221oi_2_Y_038:25 0.869030508
26 a221oi_2_Y_038:26 0.822475302
27 a221oi_2_Y_038:27 0.775920096
28 a221oi_2_Y_038:28 0.775920096
29 a221oi_2_Y_038:29 0.775920096
30 a221oi_2_Y_038:30 0.775920096
31 a221oi_2_Y_038:31 0.775920096
32 a221oi_2_Y_038:32 0.775920096
33 a221oi_2_Y_038:33 0.387960048
*RES
1 u0:Y a221oi_2_Y_038:1 0
2 a221oi_2_Y_038:1 a221oi_2_Y_038:2 746.254565
3 a221oi_2_Y_038:2 a221oi_2_Y_038:3 746.254565
4 a221oi_2_Y_038:3 a221oi_2_Y_038:4 746.254565
5 a221oi_2_Y_038:4 a221oi_2_Y_038:5 746.254565
6 a221oi_2_Y_038:5 a221oi_2_Y_038:6 746.254565
7 a221oi_2_Y_038:6 a221oi_2_Y_038:7 746.254565
8 a221oi_2_Y_038:7 a221oi_2_Y_038:8 746.254565
9 a221oi_2_Y_038:8 a221oi_2_Y_038:9 746.254565
10 a221oi_2_Y_038:9 a221oi_2_Y_038:10 746.254565
11 a221oi_2_Y_038:10 a221oi_2_Y_038:11 746.254565
12 a221oi_2_Y_038:11 a221oi_2_Y_038:12 746.254565
13 a221oi_2_Y_038:12 a221oi_2_Y_038:13 746.254565
14 a221oi_2_Y_038:13 a221oi_2_Y_038:14 746.254565
15 a221oi_2_Y_038:14 a221oi_2_Y_038:15 746.254565
16 a221oi_2_Y_038:15 a221oi_2_Y_038:16 746.254565
17 a221oi_2_Y_038:16 a221oi_2_Y_038:17 746.254565
18 a221oi_2_Y_038:17 a221oi_2_Y_038:18 746.254565
19 a221oi_2_Y_038:18 a221oi_2_Y_038:19 746.254565
20 a221oi_2_Y_038:19 a221oi_2_Y_038:20 746.254565
21 a221oi_2_Y_038:20 a221oi_2_Y_038:21 746.254565
22 a221oi_2_Y_038:21 a221oi_2_Y_038:22 746.254565
23 a221oi_2_Y_038:22 a221oi_2_Y_038:23 746.254565
24 a221oi_2_Y_038:23 a221oi_2_Y_038:24 746.254565
25 a221oi_2_Y_038:24 a221oi_2_Y_038:25 746.254565
26 a221oi_2_Y_038:25 a221oi_2_Y_038:26 746.254565
27 a221oi_2_Y_038:26 a221oi_2_Y_038:27 666.298718
28 a221oi_2_Y_038:27 a221oi_2_Y_038:28 666.298718
29 a221oi_2_Y_038:28 a221oi_2_Y_038:29 666.298718
30 a221oi_2_Y_038:29 a221oi_2_Y_038:30 666.298718
31 a221oi_2_Y_038:30 a221oi_2_Y_038:31 666.298718
32 a221oi_2_Y_038:31 a221oi_2_Y_038:32 666.298718
33 a221oi_2_Y_038:32 a221oi_2_Y_038:33 666.298718
34 a221oi_2_Y_038:33 u1:B 0
*END
