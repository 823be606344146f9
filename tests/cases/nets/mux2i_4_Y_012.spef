// Written by abceff nets -seed 1
// Case net mux2i_4_Y_012: mux2i_4 Y driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_012"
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

*D_NET mux2i_4_Y_012 9.59949492
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 mux2i_4_Y_012:1 0.399978955
2 mux2i_4_Y_012:2 0.79995791
3 mux2i_4_Y_012:3 0.79995791
4 mux2i_4_Y_012:4 0.79995791
5 mux2i_4_Y_012:5 0.79995791
6 mux2i_4_Y_012:6 0.79995791
7 mux2i_4_Y_012:7 0.79995791
8 mux2i_4_Y_012:8 0.79995791
9 mux2i_4_Y_012:9 0.79995791
10 mux2i_4_Y_012:10 0.79995791
11 mux2i_4_Y_012:11 0.79995791
12 mux2i_4_Y_012:12 0.79995791
13 mux2i_4_Y_012:13 0.399978955
*RES
1 u0:Y mux2i_4_Y_012:1 0
2 mux2i_4_Y_012:1 mux2i_4_Y_012:2 686.940489
3 mux2i_4_Y_012:2 mux2i_4_Y_012:3 686.940489
4 mux2i_4_Y_012:3 mux2i_4_Y_012:4 686.940489
5 mux2i_4_Y_012:4 mux2i_4_Y_012:5 686.940489
6 mux2i_4_Y_012:5 mux2i_4_Y_012:6 686.940489
7 mux2i_4_Y_012:6 mux2i_4_Y_012:7 686.940489
8 mux2i_4_Y_012:7 u1:B 0
9 mux2i_4_Y_012:7 mux2i_4_Y_012:8 686.940489
10 mux2i_4_Y_012:8 mux2i_4_Y_012:9 686.940489
11 mux2i_4_Y_012:9 mux2i_4_Y_012:10 686.940489
12 mux2i_4_Y_012:10 mux2i_4_Y_012:11 686.940489
13 mux2i_4_Y_012:11 mux2i_4_Y_012:12 686.940489
14 mux2i_4_Y_012:12 mux2i_4_Y_012:13 686.940489
15 mux2i_4_Y_012:13 u2:A 0
*END
