// Written by abceff nets -seed 1
// Case net nand2_1_Y_023: nand2_1 Y driving a htree of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_023"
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

*D_NET nand2_1_Y_023 13.6732698
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__nand3_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*I u9:A I *D sky130_fd_sc_hd__xnor2_1
*I u10:A I *D sky130_fd_sc_hd__xnor2_1
*I u11:B I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__xnor2_1
*I u13:A I *D sky130_fd_sc_hd__xnor2_1
*I u14:B I *D sky130_fd_sc_hd__nand2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand2_1_Y_023:1 0.341831746
2 nand2_1_Y_023:2 0.683663492
3 nand2_1_Y_023:3 1.02549524
4 nand2_1_Y_023:4 1.02549524
5 nand2_1_Y_023:5 0.683663492
6 nand2_1_Y_023:6 0.512747619
7 nand2_1_Y_023:7 0.170915873
8 nand2_1_Y_023:8 0.170915873
9 nand2_1_Y_023:9 0.512747619
10 nand2_1_Y_023:10 0.170915873
11 nand2_1_Y_023:11 0.170915873
12 nand2_1_Y_023:12 0.683663492
13 nand2_1_Y_023:13 0.512747619
14 nand2_1_Y_023:14 0.170915873
15 nand2_1_Y_023:15 0.170915873
16 nand2_1_Y_023:16 0.512747619
17 nand2_1_Y_023:17 0.170915873
18 nand2_1_Y_023:18 0.170915873
19 nand2_1_Y_023:19 1.02549524
20 nand2_1_Y_023:20 0.683663492
21 nand2_1_Y_023:21 0.512747619
22 nand2_1_Y_023:22 0.170915873
23 nand2_1_Y_023:23 0.170915873
24 nand2_1_Y_023:24 0.512747619
25 nand2_1_Y_023:25 0.170915873
26 nand2_1_Y_023:26 0.170915873
27 nand2_1_Y_023:27 0.683663492
28 nand2_1_Y_023:28 0.512747619
29 nand2_1_Y_023:29 0.170915873
30 nand2_1_Y_023:30 0.170915873
31 nand2_1_Y_023:31 0.512747619
32 nand2_1_Y_023:32 0.170915873
33 nand2_1_Y_023:33 0.170915873
*RES
1 u0:Y nand2_1_Y_023:1 0
2 nand2_1_Y_023:1 nand2_1_Y_023:2 587.076054
3 nand2_1_Y_023:2 nand2_1_Y_023:3 587.076054
4 nand2_1_Y_023:3 nand2_1_Y_023:4 587.076054
5 nand2_1_Y_023:4 nand2_1_Y_023:5 587.076054
6 nand2_1_Y_023:5 nand2_1_Y_023:6 293.538027
7 nand2_1_Y_023:6 nand2_1_Y_023:7 293.538027
8 nand2_1_Y_023:7 u1:A 0
9 nand2_1_Y_023:6 nand2_1_Y_023:8 293.538027
10 nand2_1_Y_023:8 u2:A 0
11 nand2_1_Y_023:5 nand2_1_Y_023:9 293.538027
12 nand2_1_Y_023:9 nand2_1_Y_023:10 293.538027
13 nand2_1_Y_023:10 u3:B 0
14 nand2_1_Y_023:9 nand2_1_Y_023:11 293.538027
15 nand2_1_Y_023:11 u4:A 0
16 nand2_1_Y_023:4 nand2_1_Y_023:12 587.076054
17 nand2_1_Y_023:12 nand2_1_Y_023:13 293.538027
18 nand2_1_Y_023:13 nand2_1_Y_023:14 293.538027
19 nand2_1_Y_023:14 u5:A 0
20 nand2_1_Y_023:13 nand2_1_Y_023:15 293.538027
21 nand2_1_Y_023:15 u6:B 0
22 nand2_1_Y_023:12 nand2_1_Y_023:16 293.538027
23 nand2_1_Y_023:16 nand2_1_Y_023:17 293.538027
24 nand2_1_Y_023:17 u7:B 0
25 nand2_1_Y_023:16 nand2_1_Y_023:18 293.538027
26 nand2_1_Y_023:18 u8:A 0
27 nand2_1_Y_023:3 nand2_1_Y_023:19 587.076054
28 nand2_1_Y_023:19 nand2_1_Y_023:20 587.076054
29 nand2_1_Y_023:20 nand2_1_Y_023:21 293.538027
30 nand2_1_Y_023:21 nand2_1_Y_023:22 293.538027
31 nand2_1_Y_023:22 u9:A 0
32 nand2_1_Y_023:21 nand2_1_Y_023:23 293.538027
33 nand2_1_Y_023:23 u10:A 0
34 nand2_1_Y_023:20 nand2_1_Y_023:24 293.538027
35 nand2_1_Y_023:24 nand2_1_Y_023:25 293.538027
36 nand2_1_Y_023:25 u11:B 0
37 nand2_1_Y_023:24 nand2_1_Y_023:26 293.538027
38 nand2_1_Y_023:26 u12:A 0
39 nand2_1_Y_023:19 nand2_1_Y_023:27 587.076054
40 nand2_1_Y_023:27 nand2_1_Y_023:28 293.538027
41 nand2_1_Y_023:28 nand2_1_Y_023:29 293.538027
42 nand2_1_Y_023:29 u13:A 0
43 nand2_1_Y_023:28 nand2_1_Y_023:30 293.538027
44 nand2_1_Y_023:30 u14:B 0
45 nand2_1_Y_023:27 nand2_1_Y_023:31 293.538027
46 nand2_1_Y_023:31 nand2_1_Y_023:32 293.538027
47 nand2_1_Y_023:32 u15:A 0
48 nand2_1_Y_023:31 nand2_1_Y_023:33 293.538027
49 nand2_1_Y_023:33 u16:B 0
*END
