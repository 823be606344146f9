// Written by abceff nets -seed 1
// Case net mux2i_4_Y_038: mux2i_4 Y driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_038"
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

*D_NET mux2i_4_Y_038 36.7533046
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_038:1 0.437539341
2 mux2i_4_Y_038:2 0.875078681
3 mux2i_4_Y_038:3 0.875078681
4 mux2i_4_Y_038:4 0.875078681
5 mux2i_4_Y_038:5 0.875078681
6 mux2i_4_Y_038:6 0.875078681
7 mux2i_4_Y_038:7 0.875078681
8 mux2i_4_Y_038:8 0.875078681
9 mux2i_4_Y_038:9 0.875078681
10 mux2i_4_Y_038:10 0.875078681
11 mux2i_4_Y_038:11 0.875078681
12 mux2i_4_Y_038:12 0.875078681
13 mux2i_4_Y_038:13 0.875078681
14 mux2i_4_Y_038:14 0.875078681
15 mux2i_4_Y_038:15 0.875078681
16 mux2i_4_Y_038:16 0.875078681
17 mux2i_4_Y_038:17 0.875078681
18 mux2i_4_Y_038:18 0.875078681
19 mux2i_4_Y_038:19 0.875078681
20 mux2i_4_Y_038:20 0.875078681
21 mux2i_4_Y_038:21 0.875078681
22 mux2i_4_Y_038:22 1.27284172
23 mux2i_4_Y_038:23 0.835302378
24 mux2i_4_Y_038:24 0.835302378
25 mux2i_4_Y_038:25 0.835302378
26 mux2i_4_Y_038:26 0.835302378
27 mux2i_4_Y_038:27 0.835302378
28 mux2i_4_Y_038:28 0.835302378
29 mux2i_4_Y_038:29 0.835302378
30 mux2i_4_Y_038:30 0.835302378
31 mux2i_4_Y_038:31 0.835302378
32 mux2i_4_Y_038:32 0.835302378
33 mux2i_4_Y_038:33 0.417651189
34 mux2i_4_Y_038:34 0.835302378
35 mux2i_4_Y_038:35 0.835302378
36 mux2i_4_Y_038:36 0.835302378
37 mux2i_4_Y_038:37 0.835302378
38 mux2i_4_Y_038:38 0.835302378
39 mux2i_4_Y_038:39 0.835302378
40 mux2i_4_Y_038:40 0.835302378
41 mux2i_4_Y_038:41 0.835302378
42 mux2i_4_Y_038:42 0.835302378
43 mux2i_4_Y_038:43 0.835302378
44 mux2i_4_Y_038:44 0.417651189
*RES
1 u0:Y mux2i_4_Y_038:1 0
2 mux2i_4_Y_038:1 mux2i_4_Y_038:2 751.448257
3 mux2i_4_Y_038:2 mux2i_4_Y_038:3 751.448257
4 mux2i_4_Y_038:3 mux2i_4_Y_038:4 751.448257
5 mux2i_4_Y_038:4 mux2i_4_Y_038:5 751.448257
6 mux2i_4_Y_038:5 mux2i_4_Y_038:6 751.448257
7 mux2i_4_Y_038:6 mux2i_4_Y_038:7 751.448257
8 mux2i_4_Y_038:7 mux2i_4_Y_038:8 751.448257
9 mux2i_4_Y_038:8 mux2i_4_Y_038:9 751.448257
10 mux2i_4_Y_038:9 mux2i_4_Y_038:10 751.448257
11 mux2i_4_Y_038:10 mux2i_4_Y_038:11 751.448257
12 mux2i_4_Y_038:11 mux2i_4_Y_038:12 751.448257
13 mux2i_4_Y_038:12 mux2i_4_Y_038:13 751.448257
14 mux2i_4_Y_038:13 mux2i_4_Y_038:14 751.448257
15 mux2i_4_Y_038:14 mux2i_4_Y_038:15 751.448257
16 mux2i_4_Y_038:15 mux2i_4_Y_038:16 751.448257
17 mux2i_4_Y_038:16 mux2i_4_Y_038:17 751.448257
18 mux2i_4_Y_038:17 mux2i_4_Y_038:18 751.448257
19 mux2i_4_Y_038:18 mux2i_4_Y_038:19 751.448257
20 mux2i_4_Y_038:19 mux2i_4_Y_038:20 751.448257
21 mux2i_4_Y_038:20 mux2i_4_Y_038:21 751.448257
22 mux2i_4_Y_038:21 mux2i_4_Y_038:22 751.448257
23 mux2i_4_Y_038:22 mux2i_4_Y_038:23 717.291518
24 mux2i_4_Y_038:23 mux2i_4_Y_038:24 717.291518
25 mux2i_4_Y_038:24 mux2i_4_Y_038:25 717.291518
26 mux2i_4_Y_038:25 mux2i_4_Y_038:26 717.291518
27 mux2i_4_Y_038:26 mux2i_4_Y_038:27 717.291518
28 mux2i_4_Y_038:27 mux2i_4_Y_038:28 717.291518
29 mux2i_4_Y_038:28 mux2i_4_Y_038:29 717.291518
30 mux2i_4_Y_038:29 mux2i_4_Y_038:30 717.291518
31 mux2i_4_Y_038:30 mux2i_4_Y_038:31 717.291518
32 mux2i_4_Y_038:31 mux2i_4_Y_038:32 717.291518
33 mux2i_4_Y_038:32 mux2i_4_Y_038:33 717.291518
34 mux2i_4_Y_038:33 u1:A 0
35 mux2i_4_Y_038:22 mux2i_4_Y_038:34 717.291518
36 mux2i_4_Y_038:34 mux2i_4_Y_038:35 717.291518
37 mux2i_4_Y_038:35 mux2i_4_Y_038:36 717.291518
38 mux2i_4_Y_038:36 mux2i_4_Y_038:37 717.291518
39 mux2i_4_Y_038:37 mux2i_4_Y_038:38 717.291518
40 mux2i_4_Y_038:38 mux2i_4_Y_038:39 717.291518
41 mux2i_4_Y_038:39 mux2i_4_Y_038:40 717.291518
42 mux2i_4_Y_038:40 mux2i_4_Y_038:41 717.291518
43 mux2i_4_Y_038:41 mux2i_4_Y_038:42 717.291518
44 mux2i_4_Y_038:42 mux2i_4_Y_038:43 717.291518
45 mux2i_4_Y_038:43 mux2i_4_Y_038:44 717.291518
46 mux2i_4_Y_038:44 u2:A 0
*END
