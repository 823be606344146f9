// Written by abceff nets -seed 1
// Case net mux2i_4_Y_004: mux2i_4 Y driving a comb of fanout 3 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_004"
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

*D_NET mux2i_4_Y_004 38.8431143
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 mux2i_4_Y_004:1 0.411038246
2 mux2i_4_Y_004:2 0.822076493
3 mux2i_4_Y_004:3 0.822076493
4 mux2i_4_Y_004:4 0.822076493
5 mux2i_4_Y_004:5 0.822076493
6 mux2i_4_Y_004:6 0.822076493
7 mux2i_4_Y_004:7 0.822076493
8 mux2i_4_Y_004:8 0.822076493
9 mux2i_4_Y_004:9 0.822076493
10 mux2i_4_Y_004:10 1.2184348
11 mux2i_4_Y_004:11 0.792716618
12 mux2i_4_Y_004:12 0.792716618
13 mux2i_4_Y_004:13 0.792716618
14 mux2i_4_Y_004:14 0.792716618
15 mux2i_4_Y_004:15 0.792716618
16 mux2i_4_Y_004:16 0.792716618
17 mux2i_4_Y_004:17 0.396358309
18 mux2i_4_Y_004:18 0.822076493
19 mux2i_4_Y_004:19 0.822076493
20 mux2i_4_Y_004:20 0.822076493
21 mux2i_4_Y_004:21 0.822076493
22 mux2i_4_Y_004:22 0.822076493
23 mux2i_4_Y_004:23 0.822076493
24 mux2i_4_Y_004:24 0.822076493
25 mux2i_4_Y_004:25 0.822076493
26 mux2i_4_Y_004:26 1.2184348
27 mux2i_4_Y_004:27 0.792716618
28 mux2i_4_Y_004:28 0.792716618
29 mux2i_4_Y_004:29 0.792716618
30 mux2i_4_Y_004:30 0.792716618
31 mux2i_4_Y_004:31 0.792716618
32 mux2i_4_Y_004:32 0.792716618
33 mux2i_4_Y_004:33 0.396358309
34 mux2i_4_Y_004:34 0.822076493
35 mux2i_4_Y_004:35 0.822076493
36 mux2i_4_Y_004:36 0.822076493
37 mux2i_4_Y_004:37 0.822076493
38 mux2i_4_Y_004:38 0.822076493
39 mux2i_4_Y_004:39 0.822076493
40 mux2i_4_Y_004:40 0.822076493
41 mux2i_4_Y_004:41 0.822076493
42 mux2i_4_Y_004:42 0.807396555
43 mux2i_4_Y_004:43 0.792716618
44 mux2i_4_Y_004:44 0.792716618
45 mux2i_4_Y_004:45 0.792716618
46 mux2i_4_Y_004:46 0.792716618
47 mux2i_4_Y_004:47 0.792716618
48 mux2i_4_Y_004:48 0.792716618
49 mux2i_4_Y_004:49 0.396358309
*RES
1 u0:Y mux2i_4_Y_004:1 0
2 mux2i_4_Y_004:1 mux2i_4_Y_004:2 8.66144787
3 mux2i_4_Y_004:2 mux2i_4_Y_004:3 8.66144787
4 mux2i_4_Y_004:3 mux2i_4_Y_004:4 8.66144787
5 mux2i_4_Y_004:4 mux2i_4_Y_004:5 8.66144787
6 mux2i_4_Y_004:5 mux2i_4_Y_004:6 8.66144787
7 mux2i_4_Y_004:6 mux2i_4_Y_004:7 8.66144787
8 mux2i_4_Y_004:7 mux2i_4_Y_004:8 8.66144787
9 mux2i_4_Y_004:8 mux2i_4_Y_004:9 8.66144787
10 mux2i_4_Y_004:9 mux2i_4_Y_004:10 8.66144787
11 mux2i_4_Y_004:10 mux2i_4_Y_004:11 8.35211044
12 mux2i_4_Y_004:11 mux2i_4_Y_004:12 8.35211044
13 mux2i_4_Y_004:12 mux2i_4_Y_004:13 8.35211044
14 mux2i_4_Y_004:13 mux2i_4_Y_004:14 8.35211044
15 mux2i_4_Y_004:14 mux2i_4_Y_004:15 8.35211044
16 mux2i_4_Y_004:15 mux2i_4_Y_004:16 8.35211044
17 mux2i_4_Y_004:16 mux2i_4_Y_004:17 8.35211044
18 mux2i_4_Y_004:17 u1:A 0
19 mux2i_4_Y_004:10 mux2i_4_Y_004:18 8.66144787
20 mux2i_4_Y_004:18 mux2i_4_Y_004:19 8.66144787
21 mux2i_4_Y_004:19 mux2i_4_Y_004:20 8.66144787
22 mux2i_4_Y_004:20 mux2i_4_Y_004:21 8.66144787
23 mux2i_4_Y_004:21 mux2i_4_Y_004:22 8.66144787
24 mux2i_4_Y_004:22 mux2i_4_Y_004:23 8.66144787
25 mux2i_4_Y_004:23 mux2i_4_Y_004:24 8.66144787
26 mux2i_4_Y_004:24 mux2i_4_Y_004:25 8.66144787
27 mux2i_4_Y_004:25 mux2i_4_Y_004:26 8.66144787
28 mux2i_4_Y_004:26 mux2i_4_Y_004:27 8.35211044
29 mux2i_4_Y_004:27 mux2i_4_Y_004:28 8.35211044
30 mux2i_4_Y_004:28 mux2i_4_Y_004:29 8.35211044
31 mux2i_4_Y_004:29 mux2i_4_Y_004:30 8.35211044
32 mux2i_4_Y_004:30 mux2i_4_Y_004:31 8.35211044
33 mux2i_4_Y_004:31 mux2i_4_Y_004:32 8.35211044
34 mux2i_4_Y_004:32 mux2i_4_Y_004:33 8.35211044
35 mux2i_4_Y_004:33 u2:B 0
36 mux2i_4_Y_004:26 mux2i_4_Y_004:34 8.66144787
37 mux2i_4_Y_004:34 mux2i_4_Y_004:35 8.66144787
38 mux2i_4_Y_004:35 mux2i_4_Y_004:36 8.66144787
39 mux2i_4_Y_004:36 mux2i_4_Y_004:37 8.66144787
40 mux2i_4_Y_004:37 mux2i_4_Y_004:38 8.66144787
41 mux2i_4_Y_004:38 mux2i_4_Y_004:39 8.66144787
42 mux2i_4_Y_004:39 mux2i_4_Y_004:40 8.66144787
43 mux2i_4_Y_004:40 mux2i_4_Y_004:41 8.66144787
44 mux2i_4_Y_004:41 mux2i_4_Y_004:42 8.66144787
45 mux2i_4_Y_004:42 mux2i_4_Y_004:43 8.35211044
46 mux2i_4_Y_004:43 mux2i_4_Y_004:44 8.35211044
47 mux2i_4_Y_004:44 mux2i_4_Y_004:45 8.35211044
48 mux2i_4_Y_004:45 mux2i_4_Y_004:46 8.35211044
49 mux2i_4_Y_004:46 mux2i_4_Y_004:47 8.35211044
50 mux2i_4_Y_004:47 mux2i_4_Y_004:48 8.35211044
51 mux2i_4_Y_004:48 mux2i_4_Y_004:49 8.35211044
52 mux2i_4_Y_004:49 u3:A 0
*END
