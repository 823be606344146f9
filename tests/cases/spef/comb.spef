// written by tclsh8.6 tests/cases/spef/generate.tcl
// wire values from the kit's nom technology LEF; edit the generator, not this file
*SPEF "IEEE 1481-1998"
*DESIGN "comb"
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

*D_NET comb 11.2232604
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:A I *D sky130_fd_sc_hd__nand3_1
*I u2:B I *D sky130_fd_sc_hd__nand3_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__clkbuf_8
*I u5:A I *D sky130_fd_sc_hd__inv_1
*I u6:A I *D sky130_fd_sc_hd__buf_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:C I *D sky130_fd_sc_hd__nand3_1
*CAP
1 comb:1 0.263045166
2 comb:2 0.526090332
3 comb:3 0.701453776
4 comb:4 0.175363444
5 comb:5 0.526090332
6 comb:6 0.701453776
7 comb:7 0.175363444
8 comb:8 0.526090332
9 comb:9 0.701453776
10 comb:10 0.175363444
11 comb:11 0.526090332
12 comb:12 0.701453776
13 comb:13 0.175363444
14 comb:14 0.526090332
15 comb:15 0.701453776
16 comb:16 0.175363444
17 comb:17 0.526090332
18 comb:18 0.701453776
19 comb:19 0.175363444
20 comb:20 0.526090332
21 comb:21 0.701453776
22 comb:22 0.175363444
23 comb:23 0.526090332
24 comb:24 0.43840861
25 comb:25 0.175363444
*RES
1 u0:Y comb:1 0
2 comb:1 comb:2 451.764706
3 comb:2 comb:3 451.764706
4 comb:3 comb:4 301.176471
5 comb:4 u1:A 0
6 comb:3 comb:5 451.764706
7 comb:5 comb:6 451.764706
8 comb:6 comb:7 301.176471
9 comb:7 u2:B 0
10 comb:6 comb:8 451.764706
11 comb:8 comb:9 451.764706
12 comb:9 comb:10 301.176471
13 comb:10 u3:A 0
14 comb:9 comb:11 451.764706
15 comb:11 comb:12 451.764706
16 comb:12 comb:13 301.176471
17 comb:13 u4:A 0
18 comb:12 comb:14 451.764706
19 comb:14 comb:15 451.764706
20 comb:15 comb:16 301.176471
21 comb:16 u5:A 0
22 comb:15 comb:17 451.764706
23 comb:17 comb:18 451.764706
24 comb:18 comb:19 301.176471
25 comb:19 u6:A 0
26 comb:18 comb:20 451.764706
27 comb:20 comb:21 451.764706
28 comb:21 comb:22 301.176471
29 comb:22 u7:B 0
30 comb:21 comb:23 451.764706
31 comb:23 comb:24 451.764706
32 comb:24 comb:25 301.176471
33 comb:25 u8:C 0
*END
